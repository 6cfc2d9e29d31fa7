# usage: tclsh variants/channel_5k.tcl ?--schematic?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root variants project_copy.tcl]
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set schematic [expr {"--schematic" in $argv}]

set out [file join $root build variants]
file mkdir $out
set log [open [file join $out channel_5k.log] w]

proc say {log line} {
    puts $line
    puts $log $line
    flush $log
}

# copy of the project, then the half bank
set copy [file join $out channel_5k]
project_copy $root $copy [expr {!$schematic}]
exec patch -p1 -s -d $copy -i [file join $root variants capbank_half_units.patch]

# signoff sim exits non-zero when a row is missed, so a run counts as failed only
# when signoff did not finish or a bench printed no figures
cd $copy
set command [list $signoff sim signoff/pocalis.toml ac_a tran_a --corner tt,slow,fast \
    --samples 0 -j 3 --out [file join $copy out]]
if {$schematic} { lappend command --schematic }
say $log "channel_5k: [join $command]"
catch {exec {*}$command 2>@1} output
set printed 0
foreach line [split $output \n] {
    if {[regexp {^(ac_a|tran_a) (tt|slow|fast):} $line]} {
        say $log "channel_5k: $line"
        incr printed
    }
}
close $log
if {![string match "*Not a sign-off.*" $output] || $printed != 6} {
    puts $output
    error "channel_5k: a run failed ($printed of 6 benches printed)"
}
