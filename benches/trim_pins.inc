* trim code as pins, ramped with the supply
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
VT0 t0 0 PWL(0 0 50n {vdd*bit(trim_mag, 1)})
VT1 t1 0 PWL(0 0 50n {vdd*bit(trim_mag, 2)})
VT2 t2 0 PWL(0 0 50n {vdd*bit(trim_mag, 4)})
VT3 t3 0 PWL(0 0 50n {vdd*bit(trim_mag, 8)})
VT4 t4 0 PWL(0 0 50n {vdd*bit(trim_mag, 16)})
VT5 t5 0 PWL(0 0 50n {vdd*bit(trim_mag, 32)})
VT6 t6 0 PWL(0 0 50n {vdd*trim_sign})
