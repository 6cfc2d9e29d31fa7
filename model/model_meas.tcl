package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl meas.tcl]

namespace eval model {
    variable pi [expr {acos(-1.0)}]
}

# Complex gain at each tone of a record written by the model's testbench in tones mode
# (frequency time iin iout). Input and output are each fitted with a cos + b sin + c by least
# squares, so a window that holds no whole number of samples leaks nothing into the result.
proc model::tone_gains {path} {
    variable pi
    lassign [meas::read_table $path {frequency time iin iout}] frequency time input output
    set groups [dict create]
    foreach f $frequency t $time x $input y $output {
        dict lappend groups $f [list $t $x $y]
    }
    set freq {}
    set real {}
    set imaginary {}
    foreach f [dict keys $groups] {
        set rows [dict get $groups $f]
        if {[llength $rows] < 16} {
            throw {MEAS POINTS} "$path: [llength $rows] samples at $f Hz, at least 16 are needed"
        }
        set times [lmap row $rows {lindex $row 0}]
        set in [phasor $times [lmap row $rows {lindex $row 1}] $f]
        set out [phasor $times [lmap row $rows {lindex $row 2}] $f]
        lassign $in ar ai
        lassign $out br bi
        set norm [expr {$ar*$ar + $ai*$ai}]
        if {!($norm > 0)} {
            throw {MEAS ZERO} "$path: no input at $f Hz"
        }
        lappend freq $f
        lappend real [expr {($br*$ar + $bi*$ai)/$norm}]
        lappend imaginary [expr {($bi*$ar - $br*$ai)/$norm}]
    }
    if {[llength $freq] == 0} {
        throw {MEAS EMPTY} "$path: no tones"
    }
    meas::check_increasing $freq frequency tone Hz
    list $freq $real $imaginary
}

# Phasor {re im} of the tone at freq in samples y(t), from y = a cos + b sin + c.
proc model::phasor {time values freq} {
    variable pi
    foreach name {cc cs c1 ss s1 n yc ys y1} {
        set $name 0.0
    }
    foreach t $time y $values {
        set c [expr {cos(2*$pi*$freq*$t)}]
        set s [expr {sin(2*$pi*$freq*$t)}]
        set cc [expr {$cc + $c*$c}]
        set cs [expr {$cs + $c*$s}]
        set c1 [expr {$c1 + $c}]
        set ss [expr {$ss + $s*$s}]
        set s1 [expr {$s1 + $s}]
        set n [expr {$n + 1}]
        set yc [expr {$yc + $y*$c}]
        set ys [expr {$ys + $y*$s}]
        set y1 [expr {$y1 + $y}]
    }
    lassign [solve3 [list $cc $cs $c1 $cs $ss $s1 $c1 $s1 $n] [list $yc $ys $y1]] a b
    list $a [expr {-$b}]
}

proc model::solve3 {m v} {
    lassign $m a b c d e f g h i
    set det [expr {$a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g)}]
    if {$det == 0} {
        throw {MEAS SINGULAR} "singular fit, the window holds too little of the tone"
    }
    set result {}
    foreach column {0 1 2} {
        set copy $m
        foreach row {0 1 2} {
            lset copy [expr {3*$row + $column}] [lindex $v $row]
        }
        lassign $copy a b c d e f g h i
        lappend result [expr {($a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g))/$det}]
    }
    return $result
}

# RMS of model minus reference over RMS of the reference, in percent, on the reference's
# samples from start to stop. The model's record is interpolated linearly and must cover
# the window.
proc model::rms_error_pct {reference_time reference model_time model start stop} {
    foreach {name list} [list "reference" $reference "model" $model] {
        if {[llength $list] < 2} {
            throw {MEAS POINTS} "the $name record has [llength $list] samples"
        }
    }
    if {[llength $reference_time] != [llength $reference] || [llength $model_time] != [llength $model]} {
        throw {MEAS ARGUMENT} "times and values differ in length"
    }
    if {!($stop > $start)} {
        throw {MEAS ARGUMENT} "the window from $start s to $stop s is empty"
    }
    meas::check_increasing $reference_time time sample s
    meas::check_increasing $model_time time sample s
    foreach {name time} [list reference $reference_time model $model_time] {
        set slack [expr {1e-6*($stop - $start)}]
        if {[lindex $time 0] > $start + $slack || [lindex $time end] < $stop - $slack} {
            throw {MEAS SHORT} "the $name record runs from [lindex $time 0] s to [lindex $time end] s, short of the window from $start s to $stop s"
        }
    }

    set error 0.0
    set power 0.0
    set count 0
    set j 0
    set last [expr {[llength $model_time] - 1}]
    foreach t $reference_time r $reference {
        if {$t < $start || $t > $stop} {
            continue
        }
        while {$j < $last - 1 && [lindex $model_time $j+1] < $t} {
            incr j
        }
        set t0 [lindex $model_time $j]
        set t1 [lindex $model_time $j+1]
        set u [expr {max(0.0, min(1.0, ($t - $t0)/($t1 - $t0)))}]
        set m [expr {[lindex $model $j] + $u*([lindex $model $j+1] - [lindex $model $j])}]
        set error [expr {$error + ($m - $r)**2}]
        set power [expr {$power + $r*$r}]
        incr count
    }
    if {$count < 16} {
        throw {MEAS POINTS} "$count reference samples in the window, at least 16 are needed"
    }
    if {!($power > 0)} {
        throw {MEAS ZERO} "the reference is zero in the window"
    }
    expr {100*sqrt($error/$power)}
}

# parameter files of the model: name value, one a line

proc model::write_parameters {path values header} {
    set channel [open $path w]
    puts $channel "# $header"
    dict for {name value} $values {
        if {[catch {meas::number [format %.9g $value] $name}]} {
            close $channel
            file delete $path
            throw {MEAS NUMBER} "$name = \"$value\" is not a number"
        }
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

proc model::read_parameters {path} {
    set values [dict create]
    set number 0
    foreach line [split [meas::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$} $line -> name text]} {
            throw {MEAS GARBLED} "$path line $number: \"$line\" is not a name and a number"
        }
        dict set values $name [meas::number $text "$path line $number"]
    }
    if {[dict size $values] == 0} {
        throw {MEAS EMPTY} "$path: no parameters"
    }
    return $values
}

# Least-squares fit of (b0 + b1 s + ... + bn s^n)/(1 + d1 s + ... + dm s^m) to a complex
# response, by Sanathanan-Koerner iteration: each pass solves the linearised problem weighted
# by the last denominator. Returns {b0 .. bn} {d1 .. dm} in seconds.
proc model::fit_rational {freq real imaginary numerator denominator {passes 12}} {
    variable pi
    set count [llength $freq]
    set unknowns [expr {$numerator + 1 + $denominator}]
    if {[llength $real] != $count || [llength $imaginary] != $count} {
        throw {MEAS ARGUMENT} "fit: [llength $freq] frequencies, [llength $real] and [llength $imaginary] values"
    }
    if {2*$count < 2*$unknowns} {
        throw {MEAS POINTS} "fit: $count frequencies for $unknowns coefficients"
    }
    # frequencies scaled to their geometric mean keep the columns of similar size
    set log_sum 0.0
    foreach f $freq {
        set log_sum [expr {$log_sum + log($f)}]
    }
    set scale [expr {2*$pi*exp($log_sum/$count)}]
    set weights [lrepeat $count {1.0 0.0}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set rows {}
        set targets {}
        foreach f $freq hr $real hi $imaginary weight $weights {
            set w [expr {2*$pi*$f/$scale}]
            lassign $weight qr qi
            set norm [expr {$qr*$qr + $qi*$qi}]
            set row_re {}
            set row_im {}
            # s^k = (jw)^k
            for {set k 0} {$k <= max($numerator, $denominator)} {incr k} {
                set power [expr {$w**$k}]
                switch [expr {$k % 4}] {
                    0 {set sr $power; set si 0.0}
                    1 {set sr 0.0; set si $power}
                    2 {set sr [expr {-$power}]; set si 0.0}
                    3 {set sr 0.0; set si [expr {-$power}]}
                }
                set powers($k) [list $sr $si]
            }
            set columns {}
            for {set k 0} {$k <= $numerator} {incr k} {
                lappend columns $powers($k)
            }
            for {set k 1} {$k <= $denominator} {incr k} {
                lassign $powers($k) sr si
                lappend columns [list [expr {-($hr*$sr - $hi*$si)}] [expr {-($hr*$si + $hi*$sr)}]]
            }
            foreach column $columns {
                lassign $column cr ci
                lappend row_re [expr {($cr*$qr + $ci*$qi)/$norm}]
                lappend row_im [expr {($ci*$qr - $cr*$qi)/$norm}]
            }
            lappend rows $row_re $row_im
            lappend targets [expr {($hr*$qr + $hi*$qi)/$norm}] [expr {($hi*$qr - $hr*$qi)/$norm}]
        }
        set solution [least_squares $rows $targets]
        set weights {}
        foreach f $freq {
            set w [expr {2*$pi*$f/$scale}]
            set qr 1.0
            set qi 0.0
            for {set k 1} {$k <= $denominator} {incr k} {
                set d [lindex $solution [expr {$numerator + $k}]]
                switch [expr {$k % 4}] {
                    1 {set qi [expr {$qi + $d*$w**$k}]}
                    2 {set qr [expr {$qr - $d*$w**$k}]}
                    3 {set qi [expr {$qi - $d*$w**$k}]}
                    0 {set qr [expr {$qr + $d*$w**$k}]}
                }
            }
            lappend weights [list $qr $qi]
        }
    }
    set b {}
    for {set k 0} {$k <= $numerator} {incr k} {
        lappend b [expr {[lindex $solution $k]/$scale**$k}]
    }
    set d {}
    for {set k 1} {$k <= $denominator} {incr k} {
        lappend d [expr {[lindex $solution [expr {$numerator + $k}]]/$scale**$k}]
    }
    foreach value [concat $b $d] {
        if {!(abs($value) < Inf)} {
            throw {MEAS FIT} "fit: coefficient $value is not finite"
        }
    }
    list $b $d
}

# Solution of the overdetermined rows x = targets by the normal equations, each column scaled
# to unit size first.
proc model::least_squares {rows targets} {
    set n [llength [lindex $rows 0]]
    set sizes [lrepeat $n 0.0]
    foreach row $rows {
        set j 0
        foreach value $row {
            lset sizes $j [expr {max([lindex $sizes $j], abs($value))}]
            incr j
        }
    }
    foreach size $sizes {
        if {!($size > 0)} {
            throw {MEAS SINGULAR} "least squares: a column is zero"
        }
    }
    set matrix [lrepeat $n [lrepeat [expr {$n + 1}] 0.0]]
    foreach row $rows target $targets {
        set scaled [lmap value $row size $sizes {expr {$value/$size}}]
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $scaled $i]
            for {set j 0} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $ri*[lindex $scaled $j]}]
            }
            lset matrix $i $n [expr {[lindex $matrix $i $n] + $ri*$target}]
        }
    }
    # gaussian elimination with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set i [expr {$col + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $i
            }
        }
        if {!(abs([lindex $matrix $pivot $col]) > 1e-300)} {
            throw {MEAS SINGULAR} "least squares: singular normal equations"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$col + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $col]/[lindex $matrix $col $col]}]
            for {set j $col} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor*[lindex $matrix $col $j]}]
            }
        }
    }
    set solution [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j]*[lindex $solution $j]}]
        }
        lset solution $i [expr {$sum/[lindex $matrix $i $i]}]
    }
    lmap value $solution size $sizes {expr {$value/$size}}
}

# A gain k (1 + n1 s)/(1 + d1 s + d2 s^2) fitted to a response. The second-order form is kept
# when both its poles lie in the left half plane, otherwise the first-order one. Returns
# {k n1 d1 d2}.
proc model::fit_section {freq real imaginary name} {
    lassign [fit_rational $freq $real $imaginary 1 2] b d
    lassign $b b0 b1
    lassign $d d1 d2
    if {!($d1 > 0 && $d2 > 0)} {
        lassign [fit_rational $freq $real $imaginary 1 1] b d
        lassign $b b0 b1
        set d1 [lindex $d 0]
        set d2 0.0
        if {!($d1 > 0)} {
            throw {MEAS FIT} "$name: neither fit has its poles in the left half plane"
        }
    }
    if {!($b0 != 0)} {
        throw {MEAS FIT} "$name: the fitted gain is zero"
    }
    list $b0 [expr {$b1/$b0}] $d1 $d2
}

# r + s l/(1 + s l/rl), a resistance in series with an inductance shunted by rl, fitted to an
# impedance. Returns {r l rl}.
proc model::fit_inductive {freq real imaginary name} {
    lassign [fit_rational $freq $real $imaginary 1 1] b d
    lassign $b b0 b1
    set tau [lindex $d 0]
    set inductance [expr {$b1 - $b0*$tau}]
    if {!($tau > 0) || !($inductance > 0) || !($b0 >= 0)} {
        throw {MEAS FIT} "$name: r $b0 ohm, l $inductance H, l/rl $tau s is no inductive port"
    }
    list $b0 $inductance [expr {$inductance/$tau}]
}

# g + s c/(1 + s r c), a conductance beside a capacitance with its series resistance, fitted to
# an admittance. Returns {g c r}.
proc model::fit_miller {freq real imaginary name} {
    lassign [fit_rational $freq $real $imaginary 1 1] b d
    lassign $b b0 b1
    set tau [lindex $d 0]
    set capacitance [expr {$b1 - $b0*$tau}]
    if {!($tau > 0) || !($capacitance > 0)} {
        throw {MEAS FIT} "$name: g $b0 S, c $capacitance F, r c $tau s is no miller branch"
    }
    list $b0 $capacitance [expr {$tau/$capacitance}]
}
