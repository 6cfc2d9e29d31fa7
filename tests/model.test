package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_meas.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch
set pi [expr {acos(-1.0)}]

# helpers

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

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A biquad with a1 a2 = 0.72, r1 c1 = 50 us, r2 c2 = 40 us and r1 c2 = 20 us:
# f0 = 1/(2 pi sqrt(50 us 40 us)), peak gain 0.72*20/(50 + 40). Range B doubles both capacitors.
set biquad {
a1 0.9
a1_n1 0
a1_d1 0
a1_d2 0
f2 1
f2_n1 0
f2_d1 0
f2_d2 0
a2 0.8
a2_n1 0
a2_d1 0
a2_d2 0
r1 1e6
gz1 0
gy2 0
cz1 0
cy2 0
c1_a 50e-12
c1_b 100e-12
r2 2e6
c2_a 20e-12
c2_b 40e-12
rx2 0
lx2 0
rl2 0
gx2 0
cm2 0
rz2 0
ioff 0
sample_hz 500e3
}
set biquad_f0 [expr {1/(2*$pi*sqrt(50e-6*40e-6))}]
set biquad_db [expr {20*log10(0.72*20/90.0)}]

# Compiles the model and its testbench, with the parameter file if one is given.
proc build {name {parameters ""}} {
    set image [file join $::scratch $name.vvp]
    set sources [list [file join $::root model pocalis_bpf.sv] [file join $::root model pocalis_bpf_tb.sv]]
    set define [expr {$parameters eq "" ? {} : [list -DPARAM_FILE=\"$parameters\"]}]
    exec iverilog -g2012 {*}$define -o $image {*}$sources 2>@1
    return $image
}

# Runs an image on tones and returns its output file; any error or fatal message fails.
proc run_tones {image frequencies args} {
    set tones [write_file tones-[incr ::run_count].dat "frequency\n[join $frequencies \n]\n"]
    set out [file join $::scratch out-$::run_count.dat]
    set log [exec vvp -n $image +tones=$tones +out=$out {*}$args 2>@1]
    if {[regexp -nocase {error|fatal} $log]} {
        error $log
    }
    return $out
}

proc sweep_frequencies {} {
    for {set k 0} {$k <= 80} {incr k} {
        lappend result [expr {500*10**($k/50.0)}]
    }
    return $result
}

proc band {image args} {
    lassign [model::tone_gains [run_tones $image [sweep_frequencies] {*}$args]] freq real imaginary
    meas::bandpass $freq [meas::magnitude_db $real $imaginary]
}

# phase of -iout/iin at one frequency, in degrees
proc phase_at {image f args} {
    lassign [model::tone_gains [run_tones $image [list $f] {*}$args]] - real imaginary
    expr {atan2(-[lindex $imaginary 0], -[lindex $real 0])*180/$::pi}
}

set run_count 0
set biquad_file [write_file biquad.par $biquad]
set biquad_image [build biquad $biquad_file]
set nominal_image [build nominal]

# the model against the formula

test biquad-1 {f0 of a known biquad, range A} -body {
    dict get [band $biquad_image] f0
} -match relative -result [list $biquad_f0 0.005]

test biquad-2 {peak gain of a known biquad, range A} -body {
    dict get [band $biquad_image] peak_db
} -match absolute -result [list $biquad_db 0.05]

test biquad-3 {range B halves f0} -body {
    dict get [band $biquad_image +rng=1] f0
} -match relative -result [list [expr {$biquad_f0/2}] 0.005]

test biquad-4 {range B keeps the gain} -body {
    dict get [band $biquad_image +rng=1] peak_db
} -match absolute -result [list $biquad_db 0.05]

test biquad-5 {-iout/iin is in phase at f0} -body {
    phase_at $biquad_image $biquad_f0
} -match absolute -result {0 1}

test biquad-6 {-iout/iin leads by 90 deg far below f0} -body {
    phase_at $biquad_image [expr {$biquad_f0/30}]
} -match absolute -result {86.2 1}

test nominal-1 {without a parameter file f0 is that of 2 Mohm and 31.8 pF} -body {
    dict get [band $nominal_image] f0
} -match relative -result [list [expr {1/(2*$pi*2e6*31.8e-12)}] 0.005]

test nominal-2 {without a parameter file the peak gain is 1/2} -body {
    dict get [band $nominal_image] peak_db
} -match absolute -result {-6.0206 0.05}

test nominal-3 {without a parameter file range B is at half the frequency} -body {
    dict get [band $nominal_image +rng=1] f0
} -match relative -result [list [expr {1/(4*$pi*2e6*31.8e-12)}] 0.005]

# every term of the characterised model against the closed form

set full {
a1 0.9
a1_n1 20e-6
a1_d1 10e-6
a1_d2 5e-11
f2 0.95
f2_n1 5e-6
f2_d1 12e-6
f2_d2 4e-11
a2 0.8
a2_n1 6e-6
a2_d1 4e-6
a2_d2 0
r1 1e6
gz1 30e-9
gy2 20e-9
cz1 1e-12
cy2 2e-12
c1_a 50e-12
c1_b 100e-12
r2 2e6
c2_a 20e-12
c2_b 40e-12
rx2 100e3
lx2 20
rl2 1e6
gx2 20e-9
cm2 3e-12
rz2 1e6
ioff 0
sample_hz 500e3
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]
}

proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# iout/iin = -a1 f2 (a2 + yo zl)/(yp (zx + zl)), zl = r2 + 1/(s c2)
proc closed_form {text f range} {
    foreach {name value} $text {
        set $name $value
    }
    set w [expr {2*$::pi*$f}]
    foreach name {a1 f2 a2} {
        set k [set $name]
        set gain($name) [complex_divide [list $k [expr {$k*[set ${name}_n1]*$w}]] \
            [list [expr {1 - [set ${name}_d2]*$w*$w}] [expr {[set ${name}_d1]*$w}]]]
    }
    set c1 [set c1_$range]
    set c2 [set c2_$range]
    set yp [list [expr {1.0/$r1 + $gz1 + $gy2}] [expr {$w*($c1 + $cz1 + $cy2)}]]
    set zl [list $r2 [expr {-1.0/($w*$c2)}]]
    set zx [complex_add [list $rx2 0.0] [complex_divide [list 0.0 [expr {$w*$lx2}]] [list 1.0 [expr {$w*$lx2/$rl2}]]]]
    set yo [complex_add [list $gx2 0.0] [complex_divide [list 0.0 [expr {$w*$cm2}]] [list 1.0 [expr {$w*$rz2*$cm2}]]]]
    set output [complex_multiply $gain(f2) [complex_divide [complex_add $gain(a2) [complex_multiply $yo $zl]] [complex_add $zx $zl]]]
    set h [complex_multiply [complex_divide $gain(a1) $yp] $output]
    list [expr {-[lindex $h 0]}] [expr {-[lindex $h 1]}]
}

# complex difference of the model from the closed form, in percent of the closed form
proc closed_form_error {image text f range} {
    set flag [expr {$range eq "b" ? "+rng=1" : "+rng=0"}]
    lassign [model::tone_gains [run_tones $image [list $f] $flag]] - real imaginary
    lassign [closed_form $text $f $range] hr hi
    expr {100*hypot([lindex $real 0] - $hr, [lindex $imaginary 0] - $hi)/hypot($hr, $hi)}
}

set full_image [build full [write_file full.par $full]]

# Doubling or negating any one term moves the response by 0.7% or more at these frequencies.
test full-1 {every term, range A near f0} -body {
    closed_form_error $full_image $full 2500 a
} -match absolute -result {0 0.2}

test full-2 {every term, range A above f0} -body {
    closed_form_error $full_image $full 6000 a
} -match absolute -result {0 0.2}

test full-3 {every term, range B} -body {
    closed_form_error $full_image $full 1500 b
} -match absolute -result {0 0.2}

# fits of the block responses

proc synthetic {freq numerator denominator} {
    set real {}
    set imaginary {}
    foreach f $freq {
        set s [list 0.0 [expr {2*$::pi*$f}]]
        foreach name {numerator denominator} {
            set sum {0.0 0.0}
            set power {1.0 0.0}
            foreach coefficient [set $name] {
                set sum [complex_add $sum [list [expr {$coefficient*[lindex $power 0]}] [expr {$coefficient*[lindex $power 1]}]]]
                set power [complex_multiply $power $s]
            }
            set value($name) $sum
        }
        lassign [complex_divide $value(numerator) $value(denominator)] re im
        lappend real $re
        lappend imaginary $im
    }
    list $real $imaginary
}

set fit_freq {}
for {set k 0} {$k <= 46} {incr k} {
    lappend fit_freq [expr {100*10**($k/20.0)}]
}

test fit-1 {a second-order section is recovered} -body {
    lassign [synthetic $fit_freq [list 0.97 [expr {0.97*8e-6}]] {1 6e-6 9e-12}] re im
    lmap value [model::fit_section $fit_freq $re $im test] {format %.4g $value}
} -result {0.97 8e-06 6e-06 9e-12}

test fit-2 {an inductive port is recovered} -body {
    # r + s l/(1 + s l/rl) with r 40 kohm, l 4 H, rl 1 Mohm
    lassign [synthetic $fit_freq [list 40e3 [expr {40e3*4e-6 + 4}]] {1 4e-6}] re im
    lmap value [model::fit_inductive $fit_freq $re $im test] {format %.4g $value}
} -result {4e+04 4 1e+06}

test fit-3 {a miller branch is recovered} -body {
    # g + s c/(1 + s r c) with g 11 nS, c 3 pF, r 1.5 Mohm
    lassign [synthetic $fit_freq [list 11e-9 [expr {11e-9*4.5e-6 + 3e-12}]] {1 4.5e-6}] re im
    lmap value [model::fit_miller $fit_freq $re $im test] {format %.4g $value}
} -result {1.1e-08 3e-12 1.5e+06}

test fit-4 {a response with a pole in the right half plane is refused} -body {
    lassign [synthetic $fit_freq {1} {1 -1e-5}] re im
    error_code {model::fit_section $fit_freq $re $im test}
} -result {MEAS FIT}

# parameter files that must stop the model

proc fatal_message {text} {
    set path [write_file bad-[incr ::run_count].par $text]
    set image [build bad-$::run_count $path]
    catch {exec vvp -n $image +tones=[write_file one.dat "frequency\n1000\n"] +out=[file join $::scratch bad.dat] 2>@1} log
    regexp -nocase {fatal[^\n]*} $log line
    return [expr {[info exists line] ? $line : "no fatal message: $log"}]
}

test file-1 {a missing parameter file stops the model} -body {
    set image [build missing [file join $scratch no_such.par]]
    catch {exec vvp -n $image +tones=[write_file one.dat "frequency\n1000\n"] +out=[file join $scratch bad.dat] 2>@1} log
    regexp -nocase {fatal} $log
} -result 1

test file-2 {an unknown name stops the model} -body {
    fatal_message "$biquad\nq2 1\n"
} -match glob -result {*unknown parameter q2*}

test file-3 {a missing parameter stops the model} -body {
    fatal_message [regsub -line {^ioff 0$} $biquad ""]
} -match glob -result {*29 parameters, expected 30*}

test file-4 {a value that is no number stops the model} -body {
    fatal_message [regsub -line {^r1 1e6$} $biquad "r1 big"]
} -match glob -result {*is not a name and a number*}

test file-5 {trailing text stops the model} -body {
    fatal_message [regsub -line {^r1 1e6$} $biquad "r1 1e6 ohm"]
} -match glob -result {*is not a name and a number*}

test file-6 {a pole in the right half plane stops the model} -body {
    fatal_message [regsub -line {^a2_d1 0$} [regsub -line {^a2_d2 0$} $biquad "a2_d2 -1e-11"] "a2_d1 1e-6"]
} -match glob -result {*right half plane*}

# unknown range

# Runs the nominal model on a 1 kHz tone and returns the number of $error messages, of NaN
# outputs and of numeric outputs after 1 ms.
proc unknown_range {args} {
    set tones [write_file tones-[incr ::run_count].dat "frequency\n1000\n"]
    set out [file join $::scratch unknown-$::run_count.dat]
    catch {exec vvp -n $::nominal_image +tones=$tones +out=$out +settle=0 +record=2e-3 {*}$args 2>@1} log
    set errors [regexp -all -line {^ERROR:.*rng is} $log]
    set nan 0
    set numeric 0
    foreach line [lrange [split [meas::slurp $out] \n] 1 end] {
        if {[llength $line] != 4} {
            continue
        }
        set value [lindex $line 3]
        if {[string is double -strict $value] && $value == $value} {
            if {[lindex $line 1] > 1e-3} {
                incr numeric
            }
        } elseif {[string match -nocase *nan* $value]} {
            incr nan
        }
    }
    list $errors [expr {$nan > 0}] [expr {$numeric > 0}]
}

test unknown-1 {rng at x: one error and a NaN output} -body {
    unknown_range +rng=x
} -result {1 1 0}

test unknown-2 {rng at z: one error and a NaN output} -body {
    unknown_range +rng=z
} -result {1 1 0}

test unknown-3 {rng known from 1 ms: one error, then numbers again} -body {
    unknown_range +rng=x +known=0.8e-3
} -result {1 1 1}

test unknown-4 {rng at 0: no error and no NaN} -body {
    unknown_range +rng=0
} -result {0 0 1}

# tone fit

proc tone_record {name rows} {
    set text "# test record\nfrequency time iin iout\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    write_file $name $text
}

test tones-1 {a known gain and phase, with an offset, from a window of no whole number of samples} -body {
    set rows {}
    for {set j 0} {$j < 337} {incr j} {
        set t [expr {1e-3 + $j*3e-6}]
        lappend rows [list 1000.0 $t [expr {sin(2*$pi*1000*$t)}] \
            [expr {2e-9 + 0.5*sin(2*$pi*1000*$t + $pi/6)}]]
    }
    lassign [model::tone_gains [tone_record known.dat $rows]] f re im
    list [format %.4f [expr {hypot($re, $im)}]] [format %.3f [expr {atan2($im, $re)*180/$pi}]]
} -result {0.5000 30.000}

test tones-2 {a missing record fails} -body {
    error_code {model::tone_gains [file join $scratch no_such.dat]}
} -result {MEAS FILE}

test tones-3 {a short row fails} -body {
    error_code {model::tone_gains [tone_record short.dat {{1000.0 0.001 0.5 0.2} {1000.0 0.002 0.5}}]}
} -result {MEAS GARBLED}

test tones-4 {a tone with too few samples fails} -body {
    error_code {model::tone_gains [tone_record few.dat {{1000.0 0.001 0.5 0.2} {1000.0 0.002 0.5 0.1}}]}
} -result {MEAS POINTS}

# rms error

test rms-1 {a model 10% above a ramp, sampled on another grid} -body {
    set time {}
    set reference {}
    for {set j 0} {$j <= 100} {incr j} {
        lappend time [expr {$j*1e-5}]
        lappend reference [expr {$j*1e-5}]
    }
    set model_time {}
    set model {}
    for {set j 0} {$j <= 70} {incr j} {
        lappend model_time [expr {$j*1.5e-5}]
        lappend model [expr {1.1*$j*1.5e-5}]
    }
    model::rms_error_pct $time $reference $model_time $model 2e-4 9e-4
} -match absolute -result {10.0 1e-9}

test rms-2 {a sine against itself shifted by a quarter period} -body {
    set time {}
    set reference {}
    set model {}
    for {set j 0} {$j <= 1000} {incr j} {
        set t [expr {$j*1e-5}]
        lappend time $t
        lappend reference [expr {sin(2*$pi*1000*$t)}]
        lappend model [expr {cos(2*$pi*1000*$t)}]
    }
    model::rms_error_pct $time $reference $time $model 0 0.00999
} -match absolute -result [list [expr {100*sqrt(2)}] 1e-6]

test rms-3 {an empty model record fails} -body {
    error_code {model::rms_error_pct {0 1 2} {1 2 3} {} {} 0 2}
} -result {MEAS POINTS}

test rms-4 {a model record short of the window fails} -body {
    error_code {model::rms_error_pct {0 1 2 3} {1 2 3 4} {0 1} {1 2} 0 3}
} -result {MEAS SHORT}

test rms-5 {a zero reference fails} -body {
    set time {}
    for {set j 0} {$j < 20} {incr j} {
        lappend time $j
    }
    set zeros [lrepeat 20 0.0]
    error_code {model::rms_error_pct $time $zeros $time $zeros 0 19}
} -result {MEAS ZERO}

test rms-6 {times that run backwards fail} -body {
    error_code {model::rms_error_pct {0 2 1 3} {1 2 3 4} {0 1 2 3} {1 2 3 4} 0 3}
} -result {MEAS ORDER}

test rms-7 {lists of different length fail} -body {
    error_code {model::rms_error_pct {0 1 2 3} {1 2 3} {0 1 2 3} {1 2 3 4} 0 3}
} -result {MEAS ARGUMENT}

# parameter files written and read by the characterisation

test values-1 {parameters are written and read back} -body {
    set path [file join $scratch written.par]
    model::write_parameters $path [dict create a1 0.97 r1 2e6] "test"
    model::read_parameters $path
} -result {a1 0.97 r1 2000000.0}

test values-2 {a value that is no number is not written} -body {
    set path [file join $scratch unwritten.par]
    list [error_code {model::write_parameters $path [dict create a1 nan] "test"}] [file exists $path]
} -result {{MEAS NUMBER} 0}

test values-3 {a garbled parameter line fails} -body {
    error_code {model::read_parameters [write_file garbled.par "a1 0.97\nr1 = 2e6\n"]}
} -result {MEAS GARBLED}

test values-4 {a missing parameter file fails} -body {
    error_code {model::read_parameters [file join $scratch no_such.par]}
} -result {MEAS FILE}

# linearity

test linear-1 {the gain at 2 uA peak to peak is that at 20 nA} -body {
    set gains {}
    foreach amplitude {10e-9 1e-6} {
        lassign [model::tone_gains [run_tones $biquad_image [list $biquad_f0] +amp=$amplitude]] - real imaginary
        lappend gains [expr {hypot([lindex $real 0], [lindex $imaginary 0])}]
    }
    expr {[lindex $gains 1]/[lindex $gains 0] - 1}
} -match absolute -result {0 1e-9}

file delete -force $scratch
tcltest::cleanupTests
