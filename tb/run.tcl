# runs from the project root, as signoff starts its command benches

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] logic]
} else {
    set work [file join $root build logic]
}

proc stop {message {log ""}} {
    if {$log ne "" && [file exists $log]} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-24 end] \n]
    }
    puts stderr "logic: $message"
    exit 1
}

proc compile {name sources} {
    global work
    set log [file join $work $name.compile.log]
    if {[catch {exec iverilog -g2012 -o [file join $work $name.vvp] {*}$sources >& $log}]} {
        stop "$name does not compile" $log
    }
}

# the simulation must end by itself and print its summary line exactly once
proc simulate {name seconds figure} {
    global work
    set log [file join $work $name.log]
    if {[catch {exec timeout $seconds vvp -n [file join $work $name.vvp] >& $log} result]} {
        stop "$name crashed or timed out ($result)" $log
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $text]
    if {[llength $values] != 2} {
        stop "$name printed no single '$figure' line" $log
    }
    return [lindex $values 1]
}

file mkdir $work
foreach name {bench reset reset_unreset} {
    file delete [file join $work $name.vvp] [file join $work $name.log] [file join $work $name.compile.log]
}
file delete [file join $work range_ctl_unreset.sv]

set design rtl/range_ctl.sv
set model model/pocalis_bpf.sv
foreach needed [list $design $model tb/range_ctl_tb.sv tb/range_ctl_reset_tb.sv] {
    if {![file exists $needed]} { stop "$needed is missing" }
}

# self-checking bench around the channel model
compile bench [list tb/range_ctl_tb.sv $design $model]
set failures [simulate bench 900 failures]

# reset test
compile reset [list tb/range_ctl_reset_tb.sv $design]
set reset_x [simulate reset 120 reset_x]

# the reset test must see a range register left out of the reset
set handle [open $design]
set text [read $handle]
close $handle
if {[regsub -all {\n[ \t]*rng[ \t]*<=[ \t]*1'b0;} $text "" unreset] != 1} {
    stop "the reset of rng was not found in $design, so the reset test cannot be checked"
}
set variant [file join $work range_ctl_unreset.sv]
set handle [open $variant w]
puts -nonewline $handle $unreset
close $handle
compile reset_unreset [list tb/range_ctl_reset_tb.sv $variant]
if {[simulate reset_unreset 120 reset_x] == 0} {
    stop "the reset test did not see rng left out of the reset" [file join $work reset_unreset.log]
}

puts "failures = $failures"
puts "reset_x = $reset_x"
