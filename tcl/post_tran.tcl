source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc run {folder} {
    lassign [meas::read_table [file join $folder tran.dat] {time iin iout}] time input output
    set stimulus [meas::read_values [file join $folder stim.dat] {freq settle}]
    set freq [dict get $stimulus freq]
    set settle [dict get $stimulus settle]

    set output_harmonics [meas::harmonics $time $output $freq $settle]
    set input_harmonics [meas::harmonics $time $input $freq $settle]
    set fundamental [lindex $input_harmonics 0]
    if {!($fundamental > 0)} {
        throw {MEAS ZERO} "no input current at $freq Hz"
    }
    set thd [meas::thd_pct $output_harmonics]
    set gain [expr {20*log10([lindex $output_harmonics 0]/$fundamental)}]
    return [list [format "thd_pct = %.6g" $thd] [format "gain_db = %.6g" $gain]]
}

meas::post post_tran run
