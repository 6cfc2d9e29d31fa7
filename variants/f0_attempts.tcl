# usage: tclsh variants/f0_attempts.tcl ?attempt ...?

set root [file normalize [file join [file dirname [info script]] ..]]
set attempts [dict create \
    drawn {} \
    capacitor_centred variants/capacitor_centred.patch \
    rnet_compensated variants/rnet_compensated.patch]
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set names [expr {$argc > 0 ? $argv : [dict keys $attempts]}]

set out [file join $root build variants]
file mkdir $out
set log [open [file join $out f0_attempts.log] w]

proc say {log line} {
    puts $line
    puts $log $line
    flush $log
}

# signoff sim exits non-zero when a row is missed, so a run counts as failed only
# when signoff did not finish or a run gave no value
proc simulate {log name command} {
    say $log "$name: [join $command]"
    catch {exec {*}$command 2>@1} output
    foreach line [split $output \n] {
        if {[regexp {^(ac_[ab] |row )} $line]} { say $log "$name: $line" }
    }
    if {![string match "*Not a sign-off.*" $output] || [string match "*not measured*" $output]} {
        say $log $output
        error "$name: a run failed"
    }
}

foreach name $names {
    if {![dict exists $attempts $name]} { error "unknown attempt $name" }
    set copy [file join $out $name]
    file delete -force $copy
    file mkdir $copy

    # copy of the tracked and new files, then the variant's patch
    cd $root
    foreach file [exec git ls-files --cached --others --exclude-standard] {
        file mkdir [file join $copy [file dirname $file]]
        file copy -force $file [file join $copy $file]
    }
    # the drawn conveyor and its extraction (make extracted), which no variant changes
    foreach built {build/layout build/extracted_own} {
        if {![file isdirectory $built]} { error "$built is missing: run make extracted first" }
        file mkdir [file join $copy build]
        file copy -force $built [file join $copy $built]
    }
    set patch [dict get $attempts $name]
    if {$patch ne ""} {
        exec patch -p1 -s -d $copy -i [file join $root $patch]
    }

    cd $copy
    simulate $log $name [list $signoff sim signoff/pocalis.toml ac_a ac_b \
        --corner tt,slow,fast --samples 0 -j 3 --out [file join $copy out corners]]
    simulate $log $name [list $signoff sim signoff/pocalis.toml ac_a ac_b \
        --corner slow --samples 40 -j 3 --out [file join $copy out mismatch]]
}
close $log
