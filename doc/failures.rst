Design failures
===============

Each entry is a failure met while building the first cut of the whole modulator, with its cause and
the fix. All were seen on the schematic in ngspice.

Modulator and benches
---------------------

Summing nodes walked to -0.3 V after reset
   The summing nodes have no DC path, so their common mode follows the output common mode once reset
   is released. The CMFB had not settled yet and pulled both outputs from 1.18 V to 0.6 V over the next
   ten cycles, which took SUMP and SUMN below ground. Reset now also holds both resonator outputs at VCM
   and lasts 16 clock cycles, long enough for the CMFB to settle first.

Replica capacitor sources cost time points every cycle
   The pulse that measures C_DAC in the bench repeated every 400 ns, which is not a multiple of the
   clock period, so its edges walked through the cycle and added time points everywhere. It is now a
   single step.

Transient stops with "timestep too small" at clock edges (open)
   The whole-modulator transient stops with "timestep too small, trouble with node vdd" at a CLK
   edge, after 6 to 280 cycles depending on the settings. No single block causes it: emptying res2
   let one 40-cycle run finish, but emptying other parts, replacing the kit resistors, adding 1 fF to
   every logic net, a smooth clock without breakpoints, gmin, itl4, tighter or looser tolerances and
   both integration methods each only moved the failure to another edge. Three changes made the runs
   longer and stay in the design or bench: PMOS sources instead of kit resistors from VDD in the OTA,
   estimated wire loads on CLK and RST_N, and KLU with a 2 ns step ceiling in the modulator bench. With
   all of them, three of the four conversions of a clean-clone ``signoff run`` completed, and the
   ``mod`` run at typ stopped at cycle 120. Its rows stay pending until this is solved.

Decision latch flipped with no comparator event
   With reltol = 1e-3 a large time step landed in the other state of the comparator's SR latch as the
   decision register opened onto it, so the DAC fed back the wrong sign and res2 ran away. The benches
   keep reltol = 1e-4 with Gear integration.

DAC plate node went to -0.44 V
   The summing-side plate of each DAC capacitor was reset on P1 only, so it floated in the gaps while the
   drive plate moved at the P1 rising edge. It now sits on VSS whenever P2 is off.

Clock generator
---------------

Non-overlap delay node kicked past the rails
   A long-channel inverter with only gate load set the gap, and the Miller charge of the NOR gate it
   drives kicked the node 0.6 V beyond the rails. A 20 fF capacitor on the node with a 2 um channel now
   sets the gap (2.2 to 3.8 ns over the corners in the ``phases`` bench).

Windows closed before P1 had fallen
   A NAND of P1_N closed the windows slightly early. The gap flag is now P1 or P2 or CLK, and the
   counter is clocked from it through two inverters, so the counter moves only after the windows close.

Comparator held its last decision
   A NAND latch straight on the StrongARM outputs loaded them unequally depending on the held decision,
   so 1 mV could not flip it. Inverter buffers and a NOR latch fixed it, and 10 uV now resolves.

Plate glitches at the P1 edge
   DRV and the new register value arrived 0.4 ns apart and gave 0.2 V glitches on the DAC plates. The
   register now runs on DRV and the plate multiplexer takes the DRV-high value from the held master.

Dynamic DAC master drooped
   The master node lost 0.245 V over P1 at fast and 85 C. It has a weak static keeper now.

OTA and bias
------------

Wide single fingers collapsed the current
   PSP fingers wider than about 15 um are outside the model's range and gave collapsed currents.
   Fingers stay at 10 um or less.

OTA gain near 51 dB at fast
   With the inputs at VSS, the input PMOS has only about 0.2 V across it, and this kit's NMOS has a high
   output conductance at low drain voltage. A double NMOS cascode starved the inputs, and a regulated
   (boosted) cascode brought the gain to 63.7 dB.

Bench resistor hid a gain loss
   A 1 GOhm resistor on the summing node plus gate leakage lifted the inputs by 0.23 V at fast, which
   gave headroom that the resonator does not have. The bench now uses 10 MOhm.

Static CMFB error of 1 to 4 mV
   Mirror drain voltages did not match, and the refresh switches dumped charge on the switched
   capacitor. A replica cascode chain, minimum switches, 1 pF and 0.5 pF capacitors and a transmission
   gate on the VCM refresh fixed both.

Operating point of the OTA benches failed
   The CMFB node has no DC path, so gmin and source stepping failed and ngspice fell back to a transient
   operating point that ignored .ic. The benches now start from zero (uic) with a supply ramp and a reset
   of the summing nodes, and the small-signal runs hold the CMFB node at the level found by a transient.

Bias current spread
   Drain-induced barrier lowering in the mirror gave -22 / +29 % over the corners. Cascodes and an rsil
   resistor brought it to -17 / +22 %.

Start-up device half on
   The start-up pull-down was too weak and left the injector partly on. A 40 um long inverter load and a
   4 um by 0.5 um pull-down fixed it.

Trim array and measurement
--------------------------

Charge sum of the trim bench was wrong
   Summing saved source currents missed up to 2 fF on the fast plate edges. Each holding source now
   feeds a current-controlled source into a 1 pF bench capacitor, so the simulator integrates the charge.

Empty table read as a missing code
   Tcl splits an empty file into no lines. Both readers check for an empty file first.
