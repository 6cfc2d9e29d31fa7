# Long records on the model alone.
#   tclsh model/records.tcl thd PARAMETERS FOLDER       THD at f0 against input level, both ranges
#   tclsh model/records.tcl spectrum PARAMETERS FOLDER  output spectrum of the multi-tone input
# PARAMETERS is a characterised parameter file (model/characterise.tcl writes pocalis_bpf.par).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_meas.tcl]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

if {$argc != 3 || [lindex $argv 0] ni {thd spectrum}} {
    fail "usage: tclsh model/records.tcl thd|spectrum PARAMETERS FOLDER"
}
lassign $argv mode parameters folder
set parameters [file normalize $parameters]
set folder [file normalize $folder]
file mkdir $folder
cd $folder

proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        fail "[lindex $args 0] failed ($message), see [file join [pwd] $log]"
    }
    if {[regexp -nocase -line {^.*(error|fatal).*$} [meas::slurp $log] line]} {
        fail "[lindex $args 0]: $line"
    }
}

if {[catch {model::read_parameters $parameters} values]} {
    fail $values
}
set sources [list [file join $root model pocalis_bpf.sv] [file join $root model pocalis_bpf_tb.sv]]
run_logged iverilog.log iverilog -g2012 -DPARAM_FILE=\"$parameters\" -o model.vvp {*}$sources
set pi [expr {acos(-1.0)}]

# centre frequency of the model's own equations
proc centre {values range} {
    dict with values {}
    set c1 [expr {($range eq "b" ? $c1_b : $c1_a) + $cz1 + $cy2}]
    set c2 [expr {$range eq "b" ? $c2_b : $c2_a}]
    set r1eff [expr {1/(1/$r1 + $gz1 + $gy2)}]
    expr {1/(2*$::pi*sqrt($r1eff*$c1*($r2 + $rx2)*$c2))}
}

if {$mode eq "thd"} {
    set channel [open thd.dat w]
    puts $channel "# model/records.tcl thd on $parameters"
    puts $channel "range freq input_pp_na thd_pct gain_db"
    foreach range {a b} {
        set freq [expr {round([centre $values $range])}]
        set tones [open tones.dat w]
        puts $tones "frequency\n$freq"
        close $tones
        foreach pp {10 20 50 100 200 300 500 700 1000 1500 2000} {
            set out tone_${range}_$pp.dat
            run_logged tone.log vvp -n model.vvp +tones=tones.dat +out=$out +amp=[expr {$pp*0.5e-9}] \
                +settle=3e-3 +record=[expr {21.0/$freq}] +rng=[expr {$range eq "b"}]
            lassign [meas::read_table $out {frequency time iin iout}] - time input output
            set start [lindex $time 0]
            set out_harmonics [meas::harmonics $time $output $freq $start 20 10]
            set in_harmonics [meas::harmonics $time $input $freq $start 20 2]
            set line [format "%s %d %g %.4g %.4g" $range $freq $pp [meas::thd_pct $out_harmonics] \
                [expr {20*log10([lindex $out_harmonics 0]/[lindex $in_harmonics 0])}]]
            puts $channel $line
            puts $line
            file delete $out
        }
    }
    close $channel
} else {
    if {[catch {exec tclsh [file join $root tests cases make_multitone.tcl] $folder} message]} {
        fail "multi-tone input: $message"
    }
    # 25 periods of the 10 ms record from its last period: the first 8 settle, the next 16 are
    # analysed, and the last gives the window its closing samples
    lassign [meas::read_table multitone.dat {time iin}] time input
    set window [meas::read_values multitone_window.dat {start stop}]
    set period [expr {[dict get $window stop] - [dict get $window start]}]
    set first [lsearch -sorted -real -bisect $time [dict get $window start]]
    set step [expr {[lindex $time 1] - [lindex $time 0]}]
    set points [expr {round($period/$step)}]
    set one [lrange $input $first [expr {$first + $points - 1}]]
    set stim [open long.dat w]
    puts $stim "time iin"
    for {set k 0} {$k < 25} {incr k} {
        set j 0
        foreach value $one {
            puts $stim [format "%.9e %.9e" [expr {($k*$points + $j)*$step}] $value]
            incr j
        }
    }
    close $stim
    foreach range {a b} {
        run_logged long_$range.log vvp -n model.vvp +stim=long.dat +out=long_$range.dat +rng=[expr {$range eq "b"}]
        lassign [meas::read_table long_$range.dat {time iin iout}] mtime minput moutput
        # every multiple of the record's 100 Hz grid to 10 kHz, over the last 16 periods
        set begin [expr {8*$period}]
        if {[catch {
            set input_bins [meas::harmonics $mtime $minput [expr {1/$period}] $begin 16 100]
            set output_bins [meas::harmonics $mtime $moutput [expr {1/$period}] $begin 16 100]
        } message]} {
            fail "spectrum of range $range: $message"
        }
        set channel [open spectrum_$range.dat w]
        puts $channel "# model/records.tcl spectrum on $parameters, 16 periods from $begin s"
        puts $channel "frequency input output"
        set bin 0
        foreach input_amplitude $input_bins output_amplitude $output_bins {
            incr bin
            puts $channel [format "%.1f %.6e %.6e" [expr {$bin/$period}] $input_amplitude $output_amplitude]
        }
        close $channel
        puts "spectrum_$range.dat written"
    }
}
