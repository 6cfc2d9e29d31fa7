package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl thd_level.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thd-level-test-[pid]]
file mkdir $scratch

proc within_relative {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance*abs($value)}
}
tcltest::customMatch relative within_relative

proc error_code {script} {
    if {[catch {uplevel 1 $script} result options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error, result $result"
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A values file with THD = 0.1 * corner factor * level/100 squared, A at twice B, and the gain
# of range A at -5.5 dB and of B at -6 dB. The rows of other benches are left in.
proc values_text {{skip ""}} {
    set text "row,where,value,unit,netlist\n"
    append text "ac_a,tt,2577,Hz,schematic\n"
    foreach corner {tt slow fast} factor {1 4 2} {
        foreach range {a b} scale {2 1} gain {-5.5 -6} {
            foreach level {100 150 200 300} {
                set thd [expr {0.1*$factor*$scale*($level/100.0)**2}]
                if {"thd_$range $corner $level" ne $skip} {
                    append text "thd_$range,$corner in_pp=${level}n,$thd,%,schematic\n"
                }
                append text "tran_gain_$range,$corner in_pp=${level}n,$gain,dB,schematic\n"
            }
        }
    }
    return $text
}

# input range

test range-1 {a square law crossing 5% between two levels} -body {
    lindex [thd::input_range {100 150 200 300 400} {0.5 1.125 2 4.5 8} 5] 0
} -match relative -result [list [expr {100*sqrt(10)}] 1e-9]

test range-2 {the crossing is said to be interpolated} -body {
    lindex [thd::input_range {100 150 200 300 400} {0.5 1.125 2 4.5 8} 5] 1
} -result interpolated

test range-3 {a linear law crossing 5% between the first two levels} -body {
    lindex [thd::input_range {100 150 200} {4 6 8} 5] 0
} -match relative -result {125 1e-9}

test range-4 {no crossing up to the highest level} -body {
    thd::input_range {100 150 200 300} {0.5 1 2 4.9} 5
} -result {300 above}

test range-5 {the lowest level already above the limit} -body {
    thd::input_range {100 150 200 300} {5.1 8 12 20} 5
} -result {100 below}

test range-6 {levels out of order fail} -body {
    error_code {thd::input_range {100 200 150 300} {1 2 3 6} 5}
} -result {MEAS ORDER}

test range-7 {a THD of zero fails} -body {
    error_code {thd::input_range {100 150 200 300} {0 1 2 6} 5}
} -result {MEAS NUMBER}

test range-8 {levels and THD of different length fail} -body {
    error_code {thd::input_range {100 150 200 300} {1 2 6} 5}
} -result {MEAS POINTS}

# values of the runs

test values-1 {the THD of slow range A at 300 nA} -body {
    dict get [thd::read_values [write_file good.csv [values_text]]] {slow a 300} thd_pct
} -match relative -result {7.2 1e-9}

test values-2 {the gain of fast range B at 150 nA} -body {
    dict get [thd::read_values [write_file good.csv [values_text]]] {fast b 150} gain_db
} -result -6.0

test values-3 {input ranges of every corner from the record} -body {
    set figures [thd::read_values [write_file good.csv [values_text]]]
    set path [file join $scratch record.txt]
    thd::write_record $path $figures "test"
    regexp -all -inline -line {^# (?:tt|slow|fast) [ab] .*$} [meas::slurp $path]
} -result {{# tt a 300 above} {# tt b 300 above} {# slow a 250 interpolated} {# slow b 300 above} {# fast a 300 above} {# fast b 300 above}}

test values-4 {the record starts with the target that wrote it} -body {
    set figures [thd::read_values [write_file good.csv [values_text]]]
    set path [file join $scratch record.txt]
    thd::write_record $path $figures "test"
    lindex [split [meas::slurp $path] \n] 0
} -match glob -result {# written by make thd-level *}

test values-5 {a missing level fails} -body {
    error_code {thd::read_values [write_file missing.csv [values_text "thd_b slow 200"]]}
} -result {MEAS MISSING}

test values-6 {a level given twice fails} -body {
    error_code {thd::read_values [write_file twice.csv "[values_text]thd_a,tt in_pp=100n,0.2,%,schematic\n"]}
} -result {MEAS GARBLED}

test values-7 {a garbled line fails} -body {
    error_code {thd::read_values [write_file garbled.csv "[values_text]thd_a,tt in_pp=100n\n"]}
} -result {MEAS GARBLED}

test values-8 {a value that is no number fails} -body {
    error_code {thd::read_values [write_file word.csv [string map {thd_a,tt\ in_pp=100n,0.2 thd_a,tt\ in_pp=100n,high} [values_text]]]}
} -result {MEAS NUMBER}

test values-9 {a wrong header fails} -body {
    error_code {thd::read_values [write_file header.csv "row,value\n"]}
} -result {MEAS HEADER}

test values-10 {a missing file fails} -body {
    error_code {thd::read_values [file join $scratch no_such.csv]}
} -result {MEAS FILE}

file delete -force $scratch
tcltest::cleanupTests
