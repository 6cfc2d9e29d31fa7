# Long record on the model alone.
#   tclsh model/records.tcl spectrum PARAMETERS FOLDER  output spectrum of the multi-tone input
# PARAMETERS is a characterised parameter file (model/characterise.tcl writes pocalis_bpf.par).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_meas.tcl]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

if {$argc != 3 || [lindex $argv 0] ne "spectrum"} {
    fail "usage: tclsh model/records.tcl spectrum PARAMETERS FOLDER"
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
