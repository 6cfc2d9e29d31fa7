package require Tcl 8.6

namespace eval meas {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable pi [expr {acos(-1.0)}]
}

# input files

# Only decimal numbers are accepted, because Tcl reads 010 as octal and accepts Inf and NaN.
proc meas::number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text] || [scan $text %g value] != 1
            || !(abs($value) < Inf)} {
        throw {MEAS NUMBER} "$where: \"$text\" is not a number"
    }
    return $value
}

proc meas::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        throw {MEAS FILE} "$path: no such readable file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Lines starting with # are skipped, so generated test data can say where they come from.
proc meas::read_table {path columns} {
    set text [slurp $path]
    set width [llength $columns]
    set header {}
    set rows 0
    set number 0
    for {set column 0} {$column < $width} {incr column} {
        set data($column) {}
    }

    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        if {$header eq ""} {
            set header $fields
            if {$header ne $columns} {
                throw {MEAS HEADER} "$where: header \"[join $header]\", expected \"[join $columns]\""
            }
            continue
        }
        if {[llength $fields] != $width} {
            throw {MEAS GARBLED} "$where: [llength $fields] fields, expected $width"
        }
        set column 0
        foreach field $fields {
            lappend data($column) [number $field $where]
            incr column
        }
        incr rows
    }

    if {$header eq ""} {
        throw {MEAS EMPTY} "$path: empty, no header line"
    }
    if {$rows == 0} {
        throw {MEAS EMPTY} "$path: no data rows"
    }
    set result {}
    for {set column 0} {$column < $width} {incr column} {
        lappend result $data($column)
    }
    return $result
}

proc meas::read_values {path names} {
    set text [slurp $path]
    set values [dict create]
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name text]} {
            throw {MEAS GARBLED} "$where: \"$line\" is not of the form name = number"
        }
        if {[dict exists $values $name]} {
            throw {MEAS DUPLICATE} "$where: $name is given twice"
        }
        dict set values $name [number $text $where]
    }

    if {[dict size $values] == 0} {
        throw {MEAS EMPTY} "$path: no values"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            throw {MEAS MISSING} "$path: no value for $name"
        }
    }
    return $values
}

# frequency response

proc meas::check_sweep {freq args} {
    foreach other $args {
        if {[llength $other] != [llength $freq]} {
            throw {MEAS ARGUMENT} "[llength $freq] frequencies but [llength $other] values"
        }
    }
    if {[llength $freq] < 3} {
        throw {MEAS POINTS} "the sweep has [llength $freq] points, at least 3 are needed"
    }
    if {[lindex $freq 0] <= 0} {
        throw {MEAS ORDER} "the sweep starts at [lindex $freq 0] Hz, frequencies must be positive"
    }
    check_increasing $freq frequency point Hz
}

proc meas::check_increasing {values quantity item unit} {
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        if {$value <= $previous} {
            throw {MEAS ORDER} "$quantity not increasing at $item $index ($value $unit after $previous $unit)"
        }
        set previous $value
    }
}

proc meas::magnitude_db {real imaginary} {
    if {[llength $real] != [llength $imaginary]} {
        throw {MEAS ARGUMENT} "[llength $real] real parts but [llength $imaginary] imaginary parts"
    }
    set result {}
    foreach re $real im $imaginary {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            throw {MEAS ZERO} "zero response at point [llength $result]"
        }
        lappend result [expr {20*log10($magnitude)}]
    }
    return $result
}

proc meas::peak {freq db} {
    check_sweep $freq $db
    set top 0
    set index 0
    foreach value $db {
        if {$value > [lindex $db $top]} {
            set top $index
        }
        incr index
    }
    if {$top == 0 || $top == [llength $db] - 1} {
        throw {MEAS PEAK} "the largest |H| is at the end of the sweep ([lindex $freq $top] Hz), no peak lies inside it"
    }

    # parabola in log f through the three highest points
    set x [expr {log10([lindex $freq $top])}]
    set y [lindex $db $top]
    set below [expr {log10([lindex $freq $top-1]) - $x}]
    set above [expr {log10([lindex $freq $top+1]) - $x}]
    set rise_below [expr {[lindex $db $top-1] - $y}]
    set rise_above [expr {[lindex $db $top+1] - $y}]
    set denominator [expr {$below*$above*($below - $above)}]
    set a [expr {($rise_below*$above - $rise_above*$below)/$denominator}]
    set b [expr {($rise_above*$below*$below - $rise_below*$above*$above)/$denominator}]
    if {$a < 0} {
        set x [expr {$x - $b/(2*$a)}]
        set y [expr {$y - $b*$b/(4*$a)}]
    }
    return [dict create db $y hz [expr {10.0**$x}] index $top]
}

proc meas::edge {freq db start direction level} {
    set last [expr {[llength $freq] - 1}]
    for {set i [expr {$start + $direction}]} {$i >= 0 && $i <= $last} {incr i $direction} {
        if {[lindex $db $i] <= $level} {
            set j [expr {$i - $direction}]
            set xi [expr {log10([lindex $freq $i])}]
            set xj [expr {log10([lindex $freq $j])}]
            set yi [lindex $db $i]
            set yj [lindex $db $j]
            return [expr {10.0**($xj + ($level - $yj)*($xi - $xj)/($yi - $yj))}]
        }
    }
    return {}
}

proc meas::bandpass {freq db {drop 0.5}} {
    if {!($drop > 0)} {
        throw {MEAS ARGUMENT} "drop must be positive, not $drop"
    }
    set top [peak $freq $db]
    set index [dict get $top index]
    set level [expr {[dict get $top db] - $drop}]
    if {[lindex $db $index] <= $level} {
        throw {MEAS PEAK} "the sweep is too coarse to find the points $drop dB below the peak"
    }

    set low [edge $freq $db $index -1 $level]
    if {$low eq ""} {
        throw {MEAS EDGE} "|H| does not fall $drop dB below its peak between [format %g [lindex $freq 0]] Hz and the peak"
    }
    set high [edge $freq $db $index 1 $level]
    if {$high eq ""} {
        throw {MEAS EDGE} "|H| does not fall $drop dB below its peak between the peak and [format %g [lindex $freq end]] Hz"
    }

    return [dict create f0 [expr {sqrt($low*$high)}] low $low high $high \
        peak_db [dict get $top db] peak_hz [dict get $top hz]]
}

# Diagnostic only. The phase of -H is unwrapped from the lowest frequency, and the first
# crossing of 0 deg is returned. Without one, the error code is MEAS NO_CROSSING.
proc meas::phase_crossing {freq real imaginary} {
    variable pi
    check_sweep $freq $real $imaginary
    set phase {}
    foreach re $real im $imaginary {
        if {$re == 0 && $im == 0} {
            throw {MEAS ZERO} "zero response at point [llength $phase]"
        }
        set raw [expr {atan2(-$im, -$re)*180/$pi}]
        if {[llength $phase] == 0} {
            set unwrapped $raw
        } else {
            set step [expr {$raw - $previous}]
            set unwrapped [expr {$unwrapped + $step - 360*round($step/360)}]
        }
        set previous $raw
        lappend phase $unwrapped
    }

    set last_f {}
    foreach f $freq p $phase {
        if {$p == 0} {
            return $f
        }
        if {$last_f ne "" && $last_p*$p < 0} {
            set x0 [expr {log10($last_f)}]
            set x1 [expr {log10($f)}]
            return [expr {10.0**($x0 - $last_p*($x1 - $x0)/($p - $last_p))}]
        }
        set last_f $f
        set last_p $p
    }
    throw {MEAS NO_CROSSING} [format "the phase of -H, unwrapped from %g Hz, runs from %.1f to %.1f deg without crossing 0 deg" \
        [lindex $freq 0] [lindex $phase 0] [lindex $phase end]]
}

proc meas::f0_formula {r1 r2 c1 c2} {
    variable pi
    foreach value [list $r1 $r2 $c1 $c2] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            throw {MEAS ARGUMENT} "R and C must be positive numbers, not \"$value\""
        }
    }
    return [expr {1.0/(2*$pi*sqrt($r1*$r2*$c1*$c2))}]
}

proc meas::error_pct {measured reference} {
    if {!(abs($reference) > 0)} {
        throw {MEAS ARGUMENT} "no error against a reference of $reference"
    }
    return [expr {100.0*abs($measured - $reference)/abs($reference)}]
}

# sampled sine

# Times are printed with nine digits, so a linearized record is uniform only to that resolution.
proc meas::check_step {time} {
    check_increasing $time time sample s

    set first [lindex $time 0]
    set last [lindex $time end]
    set step [expr {($last - $first)/([llength $time] - 1)}]
    set tolerance [expr {1e-3*$step + 1e-8*max(abs($first), abs($last))}]
    set previous $first
    set index 0
    foreach t [lrange $time 1 end] {
        incr index
        if {abs($t - $previous - $step) > $tolerance} {
            throw {MEAS STEP} "time step not uniform at sample $index ($t s after $previous s, average step $step s)"
        }
        set previous $t
    }
    return $step
}

# Amplitudes of harmonics 1 to order over exactly `periods` periods of freq from start.
# The window is resampled by cubic interpolation onto a whole number of points a period,
# so no part period enters the DFT whatever the simulator's step. Where the step divides
# the period and start falls on a sample, the samples are used unchanged.
proc meas::harmonics {time values freq start {periods 10} {order 10}} {
    variable pi
    if {![string is entier -strict $periods] || $periods < 1} {
        throw {MEAS ARGUMENT} "periods must be a whole number of at least 1, not \"$periods\""
    }
    if {![string is entier -strict $order] || $order < 2} {
        throw {MEAS ARGUMENT} "order must be a whole number of at least 2, not \"$order\""
    }
    if {![string is double -strict $freq] || !($freq > 0 && $freq < Inf)} {
        throw {MEAS ARGUMENT} "frequency must be a positive number, not \"$freq\""
    }
    if {![string is double -strict $start] || !(abs($start) < Inf)} {
        throw {MEAS ARGUMENT} "window start must be a number, not \"$start\""
    }
    set count [llength $time]
    if {[llength $values] != $count} {
        throw {MEAS ARGUMENT} "$count times but [llength $values] values"
    }
    if {$count < 4} {
        throw {MEAS POINTS} "the record has $count samples, at least 4 are needed"
    }

    set step [check_step $time]
    set period [expr {1.0/$freq}]
    set stop [expr {$start + $periods*$period}]
    set first [lindex $time 0]
    set last [lindex $time end]
    set slack [expr {0.01*$step + 1e-6*max(abs($start), abs($stop))}]
    if {$first > $start + $slack} {
        throw {MEAS SHORT} "the record starts at $first s, after the window start at $start s"
    }
    if {$last < $stop - $slack} {
        throw {MEAS SHORT} "the record ends at $last s, short of $periods periods of $freq Hz from $start s (to $stop s)"
    }
    set ratio [expr {$period/$step}]
    if {$ratio < 4*$order} {
        throw {MEAS STEP} [format "time step %g s gives %.1f samples a period, too few for harmonic %d" $step $ratio $order]
    }

    # resample the window
    set points [expr {int(ceil($ratio - 1e-6))}]
    set total [expr {$periods*$points}]
    set samples {}
    for {set j 0} {$j < $total} {incr j} {
        set u [expr {($start + $j*$period/$points - $first)/$step}]
        set nearest [expr {round($u)}]
        if {abs($u - $nearest) < 1e-6} {
            set nearest [expr {min(max($nearest, 0), $count - 1)}]
            lappend samples [lindex $values $nearest]
            continue
        }
        set base [expr {min(max(int(floor($u)) - 1, 0), $count - 4)}]
        set s [expr {$u - $base}]
        lassign [lrange $values $base $base+3] v0 v1 v2 v3
        lappend samples [expr {
            -$v0*($s - 1)*($s - 2)*($s - 3)/6 + $v1*$s*($s - 2)*($s - 3)/2
            - $v2*$s*($s - 1)*($s - 3)/2 + $v3*$s*($s - 1)*($s - 2)/6}]
    }

    # dft at the harmonics
    for {set k 0} {$k < $points} {incr k} {
        lappend cosine [expr {cos(2*$pi*$k/$points)}]
        lappend sine [expr {sin(2*$pi*$k/$points)}]
    }
    set result {}
    for {set harmonic 1} {$harmonic <= $order} {incr harmonic} {
        set in_phase 0.0
        set quadrature 0.0
        set j 0
        foreach x $samples {
            set k [expr {($harmonic*$j) % $points}]
            set in_phase [expr {$in_phase + $x*[lindex $cosine $k]}]
            set quadrature [expr {$quadrature + $x*[lindex $sine $k]}]
            incr j
        }
        lappend result [expr {2*hypot($in_phase, $quadrature)/$total}]
    }
    return $result
}

proc meas::thd_pct {amplitudes} {
    if {[llength $amplitudes] < 2} {
        throw {MEAS ARGUMENT} "THD needs the fundamental and at least one harmonic"
    }
    set fundamental [lindex $amplitudes 0]
    if {!($fundamental > 0)} {
        throw {MEAS ZERO} "no fundamental in the record"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude*$amplitude}]
    }
    return [expr {100*sqrt($sum)/$fundamental}]
}

# post scripts

# Run a post script's procedure on the run folder and print its lines, or fail
# with nothing on stdout, so that signoff never reads half a result.
proc meas::post {name procedure} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "$name: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {$procedure $env(SIGNOFF_DIR)} lines]} {
        puts stderr "$name: $lines"
        exit 1
    }
    puts [join $lines \n]
}
