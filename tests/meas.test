package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl meas.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] meas-test-[pid]]
file mkdir $scratch
unset -nocomplain env(SIGNOFF_DIR)

# helpers

proc case {name} {
    file join $::cases $name
}

proc within_relative {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance*abs($value)}
}

proc within_absolute {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}

tcltest::customMatch relative within_relative
tcltest::customMatch absolute within_absolute

proc error_code {script} {
    if {[catch {uplevel 1 $script} result options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error, result $result"
}

proc sweep {name} {
    lassign [meas::read_table [case $name] {frequency hr hi}] freq real imaginary
    list $freq [meas::magnitude_db $real $imaginary]
}

proc band {name} {
    meas::bandpass {*}[sweep $name]
}

proc phase {name} {
    meas::phase_crossing {*}[meas::read_table [case $name] {frequency hr hi}]
}

proc record {name} {
    meas::read_table [case $name] {time iin iout}
}

proc expected {name} {
    dict get [meas::read_values [case expected.txt] {}] $name
}

# Peak gain of a Q = 1/2 biquad over its -0.5 dB frequency ratio, from 2x/(1 + x^2) = 10^(-0.5/20).
proc edge_ratio {} {
    set level [expr {10**(-0.5/20)}]
    expr {(1 + sqrt(1 - $level*$level))/$level}
}

proc run_post {script files} {
    set folder [file join $::scratch run[incr ::run_count]]
    file mkdir $folder
    foreach {source target} $files {
        file copy [case $source] [file join $folder $target]
    }
    set out [file join $folder stdout.txt]
    set err [file join $folder stderr.txt]
    set ::env(SIGNOFF_DIR) $folder
    set status 0
    try {
        exec [info nameofexecutable] [file join $::root tcl $script] > $out 2> $err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
    list $status [string trim [tcltest::viewFile $out]] [string trim [tcltest::viewFile $err]]
}

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

set run_count 0

# reading files

test read-1 {a sweep file gives three columns} -body {
    lmap column [meas::read_table [case ac_bandpass_2437_neg.dat] {frequency hr hi}] {llength $column}
} -result {81 81 81}

test read-2 {a missing file fails} -body {
    error_code {meas::read_table [case no_such_file.dat] {frequency hr hi}}
} -result {MEAS FILE}

test read-3 {a zero-length file fails} -setup {
    set path [file join $scratch empty.dat]
    close [open $path w]
} -body {
    error_code {meas::read_table $path {frequency hr hi}}
} -result {MEAS EMPTY}

test read-4 {a file holding only a comment fails} -body {
    error_code {meas::read_table [case ac_comment_only.dat] {frequency hr hi}}
} -result {MEAS EMPTY}

test read-5 {a header without rows fails} -body {
    error_code {meas::read_table [case ac_no_rows.dat] {frequency hr hi}}
} -result {MEAS EMPTY}

test read-6 {a different header fails} -body {
    error_code {meas::read_table [case ac_wrong_header.dat] {frequency hr hi}}
} -result {MEAS HEADER}

test read-7 {a short row fails and names its line} -body {
    meas::read_table [case ac_garbled.dat] {frequency hr hi}
} -returnCodes error -match glob -result {*ac_garbled.dat line 22: 2 fields, expected 3}

test read-8 {nan fails} -body {
    error_code {meas::read_table [case ac_text.dat] {frequency hr hi}}
} -result {MEAS NUMBER}

test read-9 {a word fails} -body {
    meas::read_table [case ac_word.dat] {frequency hr hi}
} -returnCodes error -match glob -result {*ac_word.dat line 22: "x1.5e-01" is not a number}

test read-10 {numbers are decimal and finite} -body {
    list [meas::number 010 test] [meas::number -.5e+1 test] \
        [error_code {meas::number 0x10 test}] [error_code {meas::number Inf test}] \
        [error_code {meas::number 1e999 test}] [error_code {meas::number 2meg test}]
} -result {10.0 -5.0 {MEAS NUMBER} {MEAS NUMBER} {MEAS NUMBER} {MEAS NUMBER}}

test values-1 {passives are read by name} -body {
    set values [meas::read_values [case passives_2500.dat] {r1 r2 c1 c2}]
    list [dict get $values r1] [dict get $values r2] [format %.5e [dict get $values c1]]
} -result {2000000.0 2000000.0 3.18310e-11}

test values-2 {a missing value fails} -body {
    meas::read_values [case passives_no_c2.dat] {r1 r2 c1 c2}
} -returnCodes error -match glob -result {*passives_no_c2.dat: no value for c2}

test values-3 {a SPICE suffix is not a number} -body {
    error_code {meas::read_values [case passives_text.dat] {r1 r2 c1 c2}}
} -result {MEAS NUMBER}

test values-4 {a line without = fails} -body {
    error_code {meas::read_values [case passives_garbled.dat] {r1 r2 c1 c2}}
} -result {MEAS GARBLED}

test values-5 {a missing file fails} -body {
    error_code {meas::read_values [case no_such_file.dat] {r1}}
} -result {MEAS FILE}

test values-6 {a name given twice fails} -setup {
    set path [file join $scratch twice.dat]
    tcltest::makeFile "r1 = 1\nr1 = 2" $path
} -body {
    error_code {meas::read_values $path {r1}}
} -result {MEAS DUPLICATE}

test values-7 {a zero-length file fails} -setup {
    set path [file join $scratch empty_values.dat]
    close [open $path w]
} -body {
    error_code {meas::read_values $path {freq settle}}
} -result {MEAS EMPTY}

# centre frequency and peak gain

test band-1 {f0 of a 2437 Hz biquad between sweep points} -body {
    dict get [band ac_bandpass_2437_neg.dat] f0
} -match relative -result {2437 0.005}

test band-2 {peak gain of 1/2} -body {
    dict get [band ac_bandpass_2437_neg.dat] peak_db
} -match absolute -result {-6.0206 0.05}

test band-3 {the opposite sign gives the same f0} -body {
    dict get [band ac_bandpass_2437_pos.dat] f0
} -match relative -result {2437 0.005}

test band-4 {the opposite sign gives the same gain} -body {
    dict get [band ac_bandpass_2437_pos.dat] peak_db
} -match absolute -result {-6.0206 0.05}

test band-5 {f0 of a 1183 Hz biquad with R1 C1 = 2 R2 C2} -body {
    dict get [band ac_bandpass_1183_neg.dat] f0
} -match relative -result {1183 0.005}

test band-6 {peak gain of 2/3} -body {
    dict get [band ac_bandpass_1183_neg.dat] peak_db
} -match absolute -result {-3.5218 0.05}

test band-7 {1183 Hz, opposite sign} -body {
    set result [band ac_bandpass_1183_pos.dat]
    list [within_relative {1183 0.005} [dict get $result f0]] \
        [within_absolute {-3.5218 0.05} [dict get $result peak_db]]
} -result {1 1}

test band-8 {lower -0.5 dB point of the 2437 Hz biquad} -body {
    dict get [band ac_bandpass_2437_neg.dat] low
} -match relative -result [list [expr {2437/[edge_ratio]}] 0.002]

test band-9 {upper -0.5 dB point of the 2437 Hz biquad} -body {
    dict get [band ac_bandpass_2437_neg.dat] high
} -match relative -result [list [expr {2437*[edge_ratio]}] 0.002]

# One more pole at f0 makes the two sides unequal. The high-pass case is the mirror image
# of the low-pass case in log f, so its edges swap roles.
foreach kind {high low} {
    test skew-$kind-1 "lower edge, extra $kind-side pole" -body {
        dict get [band ac_skew_$kind.dat] low
    } -match relative -result [list [expected skew_${kind}_low_hz] 0.002]

    test skew-$kind-2 "upper edge, extra $kind-side pole" -body {
        dict get [band ac_skew_$kind.dat] high
    } -match relative -result [list [expected skew_${kind}_high_hz] 0.002]

    test skew-$kind-3 "f0, extra $kind-side pole" -body {
        dict get [band ac_skew_$kind.dat] f0
    } -match relative -result [list [expected skew_${kind}_f0_hz] 0.002]

    test skew-$kind-4 "peak, extra $kind-side pole" -body {
        set result [band ac_skew_$kind.dat]
        list [within_absolute [list [expected skew_${kind}_peak_db] 0.01] [dict get $result peak_db]] \
            [within_relative [list [expected skew_${kind}_peak_hz] 0.005] [dict get $result peak_hz]]
    } -result {1 1}
}

test skew-5 {the skewed sides differ by more than the tolerance} -body {
    expr {abs(log([expected skew_high_peak_hz]/[expected skew_high_low_hz])
        - log([expected skew_high_high_hz]/[expected skew_high_peak_hz])) > 0.01}
} -result 1

test band-10 {two points fail} -body {
    error_code {band ac_two_points.dat}
} -result {MEAS POINTS}

test band-11 {frequencies out of order fail} -body {
    error_code {band ac_unordered.dat}
} -result {MEAS ORDER}

test band-12 {a peak at the sweep's end fails} -body {
    error_code {band ac_peak_at_end.dat}
} -result {MEAS PEAK}

test band-13 {no lower -0.5 dB point fails} -body {
    band ac_no_low_edge.dat
} -returnCodes error -match glob -result {*between 500 Hz and the peak}

test band-14 {no upper -0.5 dB point fails} -body {
    band ac_no_high_edge.dat
} -returnCodes error -match glob -result {*between the peak and *}

test band-15 {no edge gives its own code} -body {
    list [error_code {band ac_no_low_edge.dat}] [error_code {band ac_no_high_edge.dat}]
} -result {{MEAS EDGE} {MEAS EDGE}}

test band-16 {a zero response fails} -body {
    error_code {meas::magnitude_db {1 0 1} {0 0 1}}
} -result {MEAS ZERO}

# phase diagnostic

test phase-1 {2437 Hz is more than 1% from every sweep point} -body {
    set freq [lindex [meas::read_table [case ac_bandpass_2437_neg.dat] {frequency hr hi}] 0]
    expr {[tcl::mathfunc::min {*}[lmap f $freq {expr {abs($f/2437.0 - 1)}}]] > 0.01}
} -result 1

test phase-2 {crossing between points, negative H} -body {
    phase ac_bandpass_2437_neg.dat
} -match relative -result {2437 0.005}

test phase-3 {crossing between points, negative H with unequal time constants} -body {
    phase ac_bandpass_1183_neg.dat
} -match relative -result {1183 0.005}

test phase-4 {positive H has no crossing} -body {
    list [error_code {phase ac_bandpass_2437_pos.dat}] [error_code {phase ac_bandpass_1183_pos.dat}]
} -result {{MEAS NO_CROSSING} {MEAS NO_CROSSING}}

test phase-5 {the missing crossing is explained} -body {
    phase ac_bandpass_2437_pos.dat
} -returnCodes error -match glob -result {*without crossing 0 deg}

test phase-6 {a short sweep fails} -body {
    error_code {phase ac_two_points.dat}
} -result {MEAS POINTS}

# formula

test formula-1 {f0 of 2 MOhm and 31.8 pF} -body {
    meas::f0_formula 2e6 2e6 31.8e-12 31.8e-12
} -match relative -result {2502.5 0.0001}

test formula-2 {a zero capacitor fails} -body {
    error_code {meas::f0_formula 2e6 2e6 0 31.8e-12}
} -result {MEAS ARGUMENT}

test formula-3 {error in percent} -body {
    meas::error_pct 2437 2500
} -match absolute -result {2.52 1e-9}

# harmonic distortion

set thd [expr {100*sqrt(0.03**2 + 0.01**2)}]

test thd-1 {THD with a step that does not divide the period} -body {
    lassign [record tran_2437.dat] time input output
    meas::thd_pct [meas::harmonics $time $output 2437 3e-4]
} -match absolute -result [list $thd 0.002]

test thd-2 {harmonic amplitudes} -body {
    lassign [record tran_2437.dat] time input output
    lassign [meas::harmonics $time $output 2437 3e-4] first second third fourth
    list [within_relative {25e-9 5e-5} $first] [within_relative {0.75e-9 0.01} $second] \
        [within_relative {0.25e-9 0.01} $third] [expr {$fourth < 1e-13}]
} -result {1 1 1 1}

test thd-3 {gain from the fundamentals} -body {
    lassign [record tran_2437.dat] time input output
    expr {20*log10([lindex [meas::harmonics $time $output 2437 3e-4] 0]
        / [lindex [meas::harmonics $time $input 2437 3e-4] 0])}
} -match absolute -result {-6.0206 0.001}

test thd-4 {THD with a step that divides the period} -body {
    lassign [record tran_1250.dat] time input output
    meas::thd_pct [meas::harmonics $time $output 1250 4e-4]
} -match absolute -result [list $thd 0.002]

test thd-5 {the record may end exactly at the window's end} -body {
    lassign [record tran_1250.dat] time input output
    lindex [meas::harmonics $time $output 1250 4e-4] 0
} -match relative -result {25e-9 1e-4}

test thd-6 {a record short by one sample fails} -body {
    lassign [record tran_1250.dat] time input output
    error_code {meas::harmonics [lrange $time 0 end-1] [lrange $output 0 end-1] 1250 4e-4}
} -result {MEAS SHORT}

test thd-7 {a window past the record's end fails} -body {
    lassign [record tran_2437.dat] time input output
    meas::harmonics $time $output 2437 [expr {3e-4 + 0.8/2437}]
} -returnCodes error -match glob -result {the record ends at * s, short of 10 periods of 2437 Hz*}

test thd-8 {a window before the record's start fails} -body {
    lassign [record tran_1250.dat] time input output
    error_code {meas::harmonics [lrange $time 10 end] [lrange $output 10 end] 1250 4e-5 5}
} -result {MEAS SHORT}

test thd-9 {a part period is refused} -body {
    lassign [record tran_2437.dat] time input output
    list [error_code {meas::harmonics $time $output 2437 3e-4 9.5}] \
        [error_code {meas::harmonics $time $output 2437 3e-4 0}]
} -result {{MEAS ARGUMENT} {MEAS ARGUMENT}}

test thd-10 {a non-uniform step fails} -body {
    lassign [record tran_2437.dat] time input output
    lset time 100 [expr {[lindex $time 100] + 0.4e-6}]
    error_code {meas::harmonics $time $output 2437 3e-4}
} -result {MEAS STEP}

test thd-11 {time going back fails} -body {
    lassign [record tran_2437.dat] time input output
    set time [lreplace $time 100 101 [lindex $time 101] [lindex $time 100]]
    error_code {meas::harmonics $time $output 2437 3e-4}
} -result {MEAS ORDER}

test thd-12 {too few samples a period fails} -body {
    lassign [record tran_2437.dat] time input output
    set coarse {}
    set values {}
    for {set i 0} {$i < [llength $time]} {incr i 20} {
        lappend coarse [lindex $time $i]
        lappend values [lindex $output $i]
    }
    error_code {meas::harmonics $coarse $values 2437 3e-4}
} -result {MEAS STEP}

test thd-13 {no fundamental fails} -body {
    error_code {meas::thd_pct {0 1e-9 1e-9}}
} -result {MEAS ZERO}

test thd-14 {a missing record fails} -body {
    error_code {record no_such_file.dat}
} -result {MEAS FILE}

# post scripts

test post-ac-1 {figures of the 2437 Hz biquad against a 2500 Hz formula} -body {
    lassign [run_post post_ac.tcl {ac_bandpass_2437_neg.dat ac.dat passives_2500.dat passives.dat}] \
        status output
    set values [figures $output]
    list $status [dict keys $values] \
        [within_relative {2437 0.005} [dict get $values f0_hz]] \
        [within_absolute {-6.0206 0.05} [dict get $values peak_db]] \
        [within_absolute {2.52 0.5} [dict get $values f0_err_pct]] \
        [within_relative {2500 1e-5} [dict get $values f0_formula_hz]] \
        [within_relative {2437 0.005} [dict get $values f0_phase_hz]]
} -result {0 {f0_hz peak_db f0_err_pct f0_formula_hz f0_phase_hz} 1 1 1 1 1}

test post-ac-2 {without a phase crossing the figure is left out and a plain note given} -body {
    lassign [run_post post_ac.tcl {ac_bandpass_2437_pos.dat ac.dat passives_2500.dat passives.dat}] \
        status output
    set notes [lsearch -all -inline -not -regexp [split $output \n] {^\w+ = \S+$}]
    list $status [dict keys [figures $output]] [llength $notes] [string match *=* $notes]
} -result {0 {f0_hz peak_db f0_err_pct f0_formula_hz} 1 0}

test post-ac-3 {a missing passives file exits non-zero and prints no figure} -body {
    run_post post_ac.tcl {ac_bandpass_2437_neg.dat ac.dat}
} -match glob -result {1 {} {post_ac: *passives.dat: no such readable file}}

test post-ac-4 {a garbled sweep exits non-zero} -body {
    run_post post_ac.tcl {ac_garbled.dat ac.dat passives_2500.dat passives.dat}
} -match glob -result {1 {} {post_ac: *ac.dat line 22: 2 fields, expected 3}}

test post-ac-5 {a missing edge exits non-zero} -body {
    lrange [run_post post_ac.tcl {ac_no_high_edge.dat ac.dat passives_2500.dat passives.dat}] 0 1
} -result {1 {}}

test post-tran-1 {THD and gain of the 2437 Hz record} -body {
    lassign [run_post post_tran.tcl {tran_2437.dat tran.dat stim_2437.dat stim.dat}] status output
    set values [figures $output]
    list $status [dict keys $values] \
        [within_absolute [list $thd 0.002] [dict get $values thd_pct]] \
        [within_absolute {-6.0206 0.001} [dict get $values gain_db]]
} -result {0 {thd_pct gain_db} 1 1}

test post-tran-2 {a missing stimulus file exits non-zero} -body {
    run_post post_tran.tcl {tran_2437.dat tran.dat}
} -match glob -result {1 {} {post_tran: *stim.dat: no such readable file}}

test post-tran-3 {a record shorter than the window exits non-zero} -body {
    run_post post_tran.tcl {tran_2437.dat tran.dat stim_1250.dat stim.dat}
} -match glob -result {1 {} {post_tran: *short of 10 periods*}}

test post-1 {no run folder exits non-zero} -body {
    set status 0
    try {
        exec [info nameofexecutable] [file join $root tcl post_ac.tcl] 2>@1
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set status
} -result 1

# summary and exit status

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
