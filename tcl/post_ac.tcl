source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc run {folder} {
    lassign [meas::read_table [file join $folder ac.dat] {frequency hr hi}] freq real imaginary
    set band [meas::bandpass $freq [meas::magnitude_db $real $imaginary]]
    set passives [meas::read_values [file join $folder passives.dat] {r1 r2 c1 c2}]
    set formula [meas::f0_formula {*}[lmap name {r1 r2 c1 c2} {dict get $passives $name}]]
    set f0 [dict get $band f0]

    set lines [list \
        [format "f0_hz = %.6g" $f0] \
        [format "peak_db = %.6g" [dict get $band peak_db]] \
        [format "f0_err_pct = %.6g" [meas::error_pct $f0 $formula]] \
        [format "f0_formula_hz = %.6g" $formula]]

    # the phase crossing is a diagnostic and may be absent
    try {
        lappend lines [format "f0_phase_hz = %.6g" [meas::phase_crossing $freq $real $imaginary]]
    } trap {MEAS NO_CROSSING} message {
        lappend lines "note: $message, so f0_phase_hz is not printed"
    }
    return $lines
}

meas::post post_ac run
