# In-band noise estimate of the modulator from the terms of the noise budget
source [file join [file dirname [info script]] textfile.tcl]
package require Tcl 8.6

namespace eval noise {
    variable keys {temp_c vref white_nv fc_mhz cswitch_pf cs_pf cf_pf cl_pf}

    # fixed terms of the budget
    variable boltzmann 1.380649e-23
    variable osr 128
    variable inputPeak 250e-15
    variable quantizationDbc -85.0
    variable leakageDbc -90.0
}

# Reads the key and value lines that the ota bench writes.
proc noise::read_terms {path} {
    variable keys

    set terms [textfile::read_numbers $path {noise term file} $keys]

    foreach key $keys {
        if {![dict exists $terms $key]} {
            error "$path: no $key"
        }
    }
    return $terms
}

# Takes the terms (temp_c, vref, white_nv, fc_mhz, cswitch_pf, cs_pf, cf_pf, cl_pf) and returns the
# estimate sndr_db with each noise term in dBc of the -6 dBFS signal: ktc_dbc, released_dbc, ota_dbc,
# quantization_dbc and leakage_dbc. Charges are differential, one clock cycle, in band.
proc noise::estimate {terms} {
    variable keys
    variable boltzmann
    variable osr
    variable inputPeak
    variable quantizationDbc
    variable leakageDbc

    foreach key $keys {
        if {![dict exists $terms $key]} {
            error "no $key"
        }
        set value [dict get $terms $key]
        if {![string is double -strict $value]} {
            error "$key is not a number"
        }
        if {$key ne "temp_c" && $value <= 0} {
            error "$key must be positive"
        }
    }
    dict with terms {}
    if {$temp_c <= -273.15} {
        error "temp_c is below absolute zero"
    }

    set kT [expr {$boltzmann * ($temp_c + 273.15)}]
    set cSwitch [expr {$cswitch_pf * 1e-12}]
    set cSum [expr {$cs_pf * 1e-12}]
    set cFeedback [expr {$cf_pf * 1e-12}]
    set cLoad [expr {$cl_pf * 1e-12}]
    set vn [expr {$white_nv * 1e-9}]
    set fc [expr {$fc_mhz * 1e6}]

    # signal: the sine and the carrier each halve the power
    set signal [expr {pow(2.0 * $inputPeak * $vref, 2) / 4.0}]

    # 2kTC a side, two sides
    set ktc [expr {2.0 * 2.0 * $kT * $cSwitch / $osr}]

    # released pair: kT of beta*Cs in series with C_L a side, two sides, first difference
    set beta [expr {$cFeedback / ($cFeedback + $cSum)}]
    set cReleased [expr {$beta * $cSum * $cLoad / ($cLoad + $beta * $cSum)}]
    set released [expr {2.0 * 2.0 * $kT * $cReleased / $osr}]

    # OTA noise over the closed loop's noise bandwidth, first difference
    set ota [expr {2.0 * $cSum * $cSum * $vn * $vn * (acos(-1) / 2.0) * $fc / $osr}]

    set quantization [expr {$signal * pow(10.0, $quantizationDbc / 10.0)}]
    set leakage [expr {$signal * pow(10.0, $leakageDbc / 10.0)}]

    set total [expr {$ktc + $released + $ota + $quantization + $leakage}]
    set result [dict create sndr_db [expr {10.0 * log10($signal / $total)}]]
    foreach {name power} [list ktc $ktc released $released ota $ota \
            quantization $quantization leakage $leakage] {
        dict set result ${name}_dbc [expr {10.0 * log10($power / $signal)}]
    }
    return $result
}

# Figures of one run folder
proc noise::run {folder} {
    estimate [read_terms [file join $folder noise.par]]
}
