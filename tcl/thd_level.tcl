# THD against input level on transistors: tran_a and tran_b at each corner and level, run by
# signoff sim, gathered into records/thd_level.txt with the input range at 5% THD.
#   tclsh tcl/thd_level.tcl [-d] [JOBS]    -d gathers the runs already under build/thd_level

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval thd {
    variable corners {tt slow fast}
    variable levels {100 150 200 300}
    variable limit 5.0
}

# Figures of the runs from signoff's values.csv, as a dict keyed by {corner range level} holding
# thd_pct, gain_db and the netlist. Every corner, range and level must be there exactly once.
proc thd::read_values {path} {
    variable corners
    variable levels
    set lines [split [string trim [meas::slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        throw {MEAS HEADER} "$path: header \"[lindex $lines 0]\", expected \"row,where,value,unit,netlist\""
    }
    set figures [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        set where "$path line $number"
        if {[llength $fields] != 5} {
            throw {MEAS GARBLED} "$where: [llength $fields] fields, expected 5"
        }
        lassign $fields row place value unit netlist
        if {![regexp {^(thd|tran_gain)_([ab])$} $row -> quantity range]} {
            continue
        }
        if {![regexp {^(\S+) in_pp=([0-9.]+)n$} $place -> corner level]} {
            throw {MEAS GARBLED} "$where: \"$place\" is no corner and in_pp level"
        }
        set level [meas::number $level $where]
        if {$level == round($level)} {
            set level [expr {int($level)}]
        }
        set name [expr {$quantity eq "thd" ? "thd_pct" : "gain_db"}]
        set key [list $corner $range $level]
        if {[dict exists $figures $key $name]} {
            throw {MEAS GARBLED} "$where: $row at $place is given twice"
        }
        dict set figures $key $name [meas::number $value $where]
        dict set figures $key netlist $netlist
    }
    foreach corner $corners {
        foreach range {a b} {
            foreach level $levels {
                foreach name {thd_pct gain_db} {
                    if {![dict exists $figures [list $corner $range $level] $name]} {
                        throw {MEAS MISSING} "$path: no $name for range [string toupper $range] at $corner, $level nA pp"
                    }
                }
            }
        }
    }
    return $figures
}

# Largest input level whose THD stays at the limit or below, with THD taken as a power of the
# level between the two levels that bracket the limit. Returns {level how}, how being
# "interpolated", "above" (the limit is not reached at the highest level, which is returned)
# or "below" (the lowest level already exceeds it, which is returned).
proc thd::input_range {levels thds limit} {
    if {[llength $levels] != [llength $thds] || [llength $levels] < 2} {
        throw {MEAS POINTS} "input range: [llength $levels] levels and [llength $thds] THD values, at least 2 of each are needed"
    }
    meas::check_increasing $levels level input nA
    foreach thd $thds {
        if {!($thd > 0)} {
            throw {MEAS NUMBER} "input range: THD $thd % is not positive"
        }
    }
    if {[lindex $thds 0] > $limit} {
        return [list [lindex $levels 0] below]
    }
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set high [lindex $thds $k]
        if {$high > $limit} {
            set low [lindex $thds $k-1]
            set l0 [lindex $levels $k-1]
            set l1 [lindex $levels $k]
            set exponent [expr {log(double($high)/$low)/log(double($l1)/$l0)}]
            return [list [expr {$l0*(double($limit)/$low)**(1.0/$exponent)}] interpolated]
        }
    }
    list [lindex $levels end] above
}

proc thd::write_record {path figures command} {
    variable corners
    variable levels
    variable limit
    set netlists [lsort -unique [lmap {key value} $figures {dict get $value netlist}]]
    set channel [open $path w]
    puts $channel "# written by make thd-level (tcl/thd_level.tcl), from $command"
    puts $channel "# transistors: the extracted conveyor of make extracted with the netlists of the blocks not drawn (signoff counts the rows as: [join $netlists {, }])"
    puts $channel "corner range input_pp_na thd_pct gain_db"
    foreach corner $corners {
        foreach range {a b} {
            foreach level $levels {
                set values [dict get $figures [list $corner $range $level]]
                puts $channel [format "%s %s %d %.4g %.4g" $corner $range $level \
                    [dict get $values thd_pct] [dict get $values gain_db]]
            }
        }
    }
    puts $channel "# input range: largest input at f0 for $limit% THD, THD taken as a power of the level between the two levels around $limit%"
    puts $channel "# corner range input_pp_na how"
    foreach corner $corners {
        foreach range {a b} {
            set thds [lmap level $levels {dict get $figures [list $corner $range $level] thd_pct}]
            lassign [input_range $levels $thds $limit] level how
            puts $channel [format "# %s %s %.0f %s" $corner $range $level $how]
        }
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set fresh 1
    if {[lindex $argv 0] eq "-d"} {
        set fresh 0
        set argv [lrange $argv 1 end]
    }
    set jobs [expr {[llength $argv] ? [lindex $argv 0] : 2}]
    set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
    set at [join [lmap level $thd::levels {format %dn $level}] ,]
    set command "signoff sim signoff/pocalis.toml tran_a tran_b --corner [join $thd::corners ,] --samples 0 --at in_pp=$at"
    if {$fresh} {
        file delete -force build/thd_level
        file mkdir build/thd_level
        puts "thd-level: $command -j $jobs --out build/thd_level"
        # a row that misses its limit makes signoff exit non-zero; the figures are checked below
        catch {exec $signoff sim signoff/pocalis.toml tran_a tran_b --corner [join $thd::corners ,] \
            --samples 0 --at in_pp=$at -j $jobs --out build/thd_level > build/thd_level.log 2>@1}
    }
    if {[catch {thd::read_values build/thd_level/spec/values.csv} figures]} {
        puts stderr "thd-level: $figures (see build/thd_level.log)"
        exit 1
    }
    if {[catch {thd::write_record records/thd_level.txt $figures $command} message]} {
        puts stderr "thd-level: $message"
        exit 1
    }
    puts [meas::slurp records/thd_level.txt]
}
