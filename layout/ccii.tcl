# Run from build/layout with the kit's magicrc. Device sizes and nets come from cells/ccii.spice,
# so a size change there needs only a rerun. The lists below set the order of the pieces.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set schematic [file join $root cells ccii.spice]

# placement, left to right; a device named n times is drawn as n equal pieces, a resistor as n
# pieces in series, and the p-well pieces of a row come first, over the deep n-well
# battery sets, each with its replica and return mirror in common centroid, and the pairs
set battery_row {
    ipa ipar nb nb ipar ipa
    m1n m2n mrn m2n m1n
    ipb ipbr ipc ipc ipbr ipb
    m1p m2p mrp m2p m1p
    ina inar mqd mqd inar ina
}
set battery_caps {cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8}

# output stages and the mirrors into a and z, below the first channel
set output_row {
    mpn
    mk mkm mkmz mkmz mkm mk
    m6 m8 m6r m8 m6
    m6s
    m3n m4n m4nz m4nz m4n m3n
    isn isnr
    m5 m7 m5r m7 m5
    iqs
}

# pair loads and the regulators, back to back with the output row above the second channel
set input_row {
    m3p m4p m4pz m4pz m4p m3p
    m3pr m4pr m4pr m3pr
    mdn mdnr
    cln
    m3nr m4nr m4nr m3nr
    irn lkn cgn isn_r
    irp cgp isp_r clp
}

# resistors, the p pass device and the last battery set, below the second channel
set resistor_row {
    rs rsr rsr rs rz
    mpp
    inb inbr mq mq inbr inb
}
set resistor_caps {cs1 cs2 cm1 cm2 crn crp}

set ports {vdd vss y x xf z vbn vbp rgn rgfn rgp rgfp cq cqf}

# drawing rules of this cell
set finger_max {battery 20.0 small 5.0 resistor 20.0 caps 0}
set segment_max 25.0
set hole_margin 0.3
set dnw_margin 1.03
# deep n-well edge to the box of any piece outside it, for the 4.5 um to another n-well
set dnw_gap 4.6
set gap {pw,pw 1.5 nw,nw 1.3 nw,sub 1.3 sub,nw 1.3 sub,sub 0.6}
set gap_other 2.0
set row_gap 2.0
set cap_clearance 1.0
set through_pitch 0.8

drc off
snap internal
set devices [read_schematic $schematic ccii]
set placed_names [concat $battery_row $battery_caps $output_row $input_row $resistor_row $resistor_caps]
foreach name $placed_names {dict incr count $name}
foreach name [dict keys $devices] {
    if {![dict exists $count $name]} {error "$name is not placed"}
}
foreach name [dict keys $count] {
    if {![dict exists $devices $name]} {error "$name is placed but not in the schematic"}
}

proc draw_piece {name index row} {
    global devices count finger_max segment_max
    set device [dict get $devices $name]
    set params [dict get $device params]
    set nets [dict get $device nets]
    set cell ccii_${name}_$index
    set pieces [dict get $count $name]
    switch [kind_of $device] {
        cap {
            if {$pieces > 1} {error "$name: a capacitor is one piece"}
            set pins [cap_piece $cell [dict get $params w] [dict get $params l] $nets]
        }
        res {
            # pieces in series, joined on their own tracks
            set ends [lrange $nets 0 1]
            if {$index > 1} {lset ends 0 $name.[expr {$index - 1}]}
            if {$index < $pieces} {lset ends 1 $name.$index}
            set pins [res_piece $cell [dict get $params w] [expr {[dict get $params l] / $pieces}] \
                $segment_max $ends]
        }
        default {
            # Fingers stay on a 10 nm width, so the generator keeps their edges on the 5 nm grid.
            # They may pass the row's maximum by 5%, so that a device a few percent wider than
            # its mirror partner keeps the partner's finger count.
            set width [expr {[dict get $params w] / $pieces}]
            set nf [expr {int(ceil($width / [dict get $finger_max $row] / 1.05 - 1e-9))}]
            set w [expr {round($width / $nf * 100.0) / 100.0}]
            if {abs($w * $nf / $width - 1) > 0.005} {error "$name: $nf fingers of $w um miss $width um"}
            set pins [mos_piece $cell [dict get $device model] $w [dict get $params l] $nf $nets]
        }
    }
    return [dict create cell $cell box [cell_box] pins $pins kind [kind_of $device] name $name]
}

# pieces in cell coordinates; a flipped piece is mirrored so that its pins face up
proc piece_box {piece} {
    lassign [dict get $piece box] x0 y0 x1 y1
    set x [dict get $piece x]
    set y [dict get $piece y]
    if {[dict get $piece flip]} {
        return [list [expr {$x + $x0}] [expr {$y - $y1}] [expr {$x + $x1}] [expr {$y - $y0}]]
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc piece_pins {piece} {
    set x [dict get $piece x]
    set y [dict get $piece y]
    set sign [expr {[dict get $piece flip] ? -1 : 1}]
    lmap pin [dict get $piece pins] {
        lassign $pin pin_x pin_y layer net
        list [expr {$x + $pin_x}] [expr {$y + $sign * $pin_y}] $layer $net
    }
}

proc row_pins {pieces} {concat {*}[lmap piece $pieces {piece_pins $piece}]}

proc pin_xs {pieces} {
    concat {*}[lmap piece $pieces {lmap pin [dict get $piece pins] {expr {[dict get $piece x] + [lindex $pin 0]}}}]
}

proc net_list {pieces} {
    lsort -unique [concat {*}[lmap piece $pieces {lmap pin [dict get $piece pins] {lindex $pin 3}}]]
}

proc height {pieces} {
    tcl::mathfunc::max {*}[lmap piece $pieces {lassign [dict get $piece box] - y0 - y1; expr {$y1 - $y0}}]
}

# rows: x from the left, then the pin edge of the row at y
proc place_row {names row} {
    global gap gap_other
    set placed {}
    set cursor 0.0
    set previous ""
    set used [dict create]
    foreach name $names {
        dict incr used $name
        set piece [draw_piece $name [dict get $used $name] $row]
        lassign [dict get $piece box] x0 - x1
        set kind [dict get $piece kind]
        if {$previous ne ""} {
            set key $previous,$kind
            set cursor [expr {$cursor + ([dict exists $gap $key] ? [dict get $gap $key] : $gap_other)}]
        }
        dict set piece x [expr {round(($cursor - $x0) * 100.0) / 100.0}]
        lappend placed $piece
        set cursor [expr {[dict get $piece x] + $x1}]
        set previous $kind
    }
    return $placed
}

proc set_edge {pieces edge flip} {
    lmap piece $pieces {
        lassign [dict get $piece box] - y0
        dict set piece flip $flip
        dict set piece y [grid [expr {$flip ? $edge + $y0 : $edge - $y0}]]
        set piece
    }
}

# end of the deep n-well over the p-well pieces at the start of a row
proc dnw_end {pieces} {
    global hole_margin dnw_margin
    set end ""
    set ended 0
    foreach piece $pieces {
        if {[dict get $piece kind] eq "pw"} {
            if {$ended} {error "[dict get $piece cell] is a p-well piece after other pieces"}
            set end [expr {[dict get $piece x] + [lindex [dict get $piece box] 2] + $hole_margin + $dnw_margin}]
        } else {
            set ended 1
        }
    }
    return $end
}

# the pieces outside the deep n-well start dnw_gap beyond it
proc clear_dnw {pieces end} {
    global dnw_gap
    if {$end eq ""} {return $pieces}
    set shift ""
    lmap piece $pieces {
        if {[dict get $piece kind] ne "pw"} {
            if {$shift eq ""} {
                set left [expr {[dict get $piece x] + [lindex [dict get $piece box] 0]}]
                set shift [expr {max(0.0, ceil(($end + $dnw_gap - $left) * 100.0) / 100.0)}]
            }
            dict set piece x [expr {[dict get $piece x] + $shift}]
        }
        set piece
    }
}

# capacitors over a row, left to right, each moved until its tabs clear the row's pins
proc place_caps {names under} {
    global cap_clearance gap_other
    set taken [pin_xs $under]
    set cursor [tcl::mathfunc::min {*}[lmap piece $under {lindex [piece_box $piece] 0}]]
    set placed {}
    foreach name $names {
        set piece [draw_piece $name 1 caps]
        lassign [dict get $piece box] x0 - x1
        set x [expr {$cursor - $x0}]
        for {set step 0} {$step < 100} {incr step} {
            set near 0
            foreach pin [dict get $piece pins] {
                foreach other $taken {
                    if {abs($x + [lindex $pin 0] - $other) < $cap_clearance} {set near 1}
                }
            }
            if {!$near} break
            set x [expr {$x + 0.1}]
        }
        if {$near} {error "$name: no place clear of the pins below"}
        dict set piece x [expr {round($x * 100.0) / 100.0}]
        lappend placed $piece
        set cursor [expr {[dict get $piece x] + $x1 + $gap_other}]
    }
    return $placed
}

# draw the pieces
set battery [place_row $battery_row battery]
set output [place_row $output_row small]
set input [place_row $input_row small]
set resistors [place_row $resistor_row resistor]
foreach piece $resistors {
    if {[dict get $piece kind] eq "pw"} {error "[dict get $piece cell]: no deep n-well in the resistor row"}
}

# one deep n-well: the p-well pieces of the output and input rows, and up across the first
# channel to those of the battery row
set battery_end [dnw_end $battery]
set small_end [tcl::mathfunc::max {*}[concat [dnw_end $output] [dnw_end $input]]]
set battery [clear_dnw $battery $battery_end]
set output [clear_dnw $output [tcl::mathfunc::max {*}[concat $small_end $battery_end]]]
set input [clear_dnw $input [tcl::mathfunc::max {*}[concat $small_end $battery_end]]]

set battery_caps [place_caps $battery_caps [set_edge $battery 0 0]]
set resistor_caps [place_caps $resistor_caps [set_edge $resistors 0 1]]

set pieces_x [concat $battery $battery_caps $output $input $resistors $resistor_caps]
set x_min [tcl::mathfunc::min {*}[lmap piece $pieces_x {expr {[dict get $piece x] + [lindex [dict get $piece box] 0]}}]]
set x_max [tcl::mathfunc::max {*}[lmap piece $pieces_x {expr {[dict get $piece x] + [lindex [dict get $piece box] 2]}}]]
set dnw_x0 [expr {$x_min - $hole_margin - $dnw_margin}]
set tap_x [expr {$dnw_x0 + 0.6}]

# A net of both channels crosses the output and input rows on a metal4 feedthrough, clear of
# the metal4 straps that rise from the output and resistor rows.
set spans_first [spans_of [concat [row_pins [set_edge $battery 0 0]] [row_pins [set_edge $battery_caps 0 0]] \
    [row_pins [set_edge $output 0 1]] [list [list $tap_x 0 m1 vdd]]]]
set spans_second [spans_of [concat [row_pins [set_edge $input 0 0]] [row_pins [set_edge $resistors 0 1]] \
    [row_pins [set_edge $resistor_caps 0 1]]]]
set blocked [concat [pin_xs $output] $tap_x [pin_xs $resistors] [pin_xs $resistor_caps]]
set shared {}
dict for {net span} $spans_first {
    if {![dict exists $spans_second $net]} continue
    lassign $span left_first right_first
    lassign [dict get $spans_second $net] left_second right_second
    set left [expr {max($left_first, $left_second)}]
    set right [expr {min($right_first, $right_second)}]
    lappend shared [list $net [expr {$right - $left}] [expr {($left + $right) / 2.0}]]
}
set through [dict create]
foreach entry [lsort -real -index 1 $shared] {
    lassign $entry net - middle
    if {$net in {vdd vss}} {set middle [expr {($x_min + $x_max) / 2.0}]}
    set near 1
    for {set k 0} {$k < 4000} {incr k} {
        set x [expr {$middle + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.1}]
        if {$x < $x_min + 1.0 || $x > $x_max - 1.0} continue
        set near 0
        foreach other [concat $blocked [dict values $through]] {
            if {abs($x - $other) < $through_pitch} {set near 1; break}
        }
        if {!$near} break
    }
    if {$near} {error "$net: no place for a feedthrough"}
    dict set through $net [expr {round($x * 100.0) / 100.0}]
}
set through_pins [lmap {net x} $through {list $x 0 m4 $net}]

# first channel, below the battery row
set battery [set_edge $battery 0 0]
set battery_caps [set_edge $battery_caps 0 0]
set upper_first [concat [row_pins $battery] [row_pins $battery_caps]]
set lower_first [concat [row_pins [set_edge $output 0 1]] [list [list $tap_x 0 m1 vdd]]]
lassign [pack_tracks [concat $upper_first $lower_first $through_pins] $x_min $x_max] tracks_first spans_first
lassign [place_tracks $tracks_first -0.6] track_first line_upper_first line_lower_first base_first

# The deep n-well's top edge over the output row must stay dnw_gap below the battery row.
set base_first [expr {min($base_first, -$dnw_gap - $dnw_margin - $hole_margin)}]
set output [set_edge $output $base_first 1]
set lower_first [row_pins $output]

set base_input [expr {$base_first - [height $output] - $row_gap - [height $input]}]
set input [set_edge $input $base_input 0]

# second channel, above the resistor row
set upper_second [row_pins $input]
set lower_second [concat [row_pins [set_edge $resistors 0 1]] [row_pins [set_edge $resistor_caps 0 1]]]
lassign [pack_tracks [concat $upper_second $lower_second $through_pins] $x_min $x_max] tracks_second spans_second
lassign [place_tracks $tracks_second [expr {$base_input - 0.6}]] track_second line_upper_second line_lower_second base_second
set resistors [set_edge $resistors $base_second 1]
set resistor_caps [set_edge $resistor_caps $base_second 1]
set lower_second [concat [row_pins $resistors] [row_pins $resistor_caps]]

# deep n-well: holes grown from the pieces, one rectangle over the two small rows and one over the
# battery row's p-well pieces, joined across the first channel
set holes [dict create]
foreach piece [concat $battery $output $input] {
    if {[dict get $piece kind] ne "pw"} continue
    lassign [piece_box $piece] x0 y0 x1 y1
    dict set holes [dict get $piece cell] [list [expr {$x0 - $hole_margin}] [expr {$y0 - $hole_margin}] \
        [expr {$x1 + $hole_margin}] [expr {$y1 + $hole_margin}]]
}
set small_holes [lmap piece [concat $output $input] {
    if {[dict get $piece kind] ne "pw"} continue
    dict get $holes [dict get $piece cell]
}]
set battery_holes [lmap piece $battery {
    if {[dict get $piece kind] ne "pw"} continue
    dict get $holes [dict get $piece cell]
}]
set dnw_small [list $dnw_x0 \
    [expr {[tcl::mathfunc::min {*}[lmap hole $small_holes {lindex $hole 1}]] - $dnw_margin}] \
    $small_end \
    [expr {[tcl::mathfunc::max {*}[lmap hole $small_holes {lindex $hole 3}]] + $dnw_margin}]]
set dnw_areas [list $dnw_small]
if {[llength $battery_holes]} {
    lappend dnw_areas [list $dnw_x0 [expr {[lindex $dnw_small 3] - 2.0}] $battery_end \
        [expr {[tcl::mathfunc::max {*}[lmap hole $battery_holes {lindex $hole 3}]] + $dnw_margin}]]
}
set tap_y [expr {[lindex $dnw_small 3] - 0.3}]
lappend lower_first [list $tap_x $tap_y m1 vdd]

# top cell
load ccii -silent
box values 0 0 0 0
foreach piece [concat $battery $battery_caps $output $input $resistors $resistor_caps] {
    set origin [list [expr {round([dict get $piece x] * 200)}] [expr {round([dict get $piece y] * 200)}]]
    if {[dict get $piece flip]} {
        getcell [dict get $piece cell] v child 0 0 parent {*}$origin
    } else {
        getcell [dict get $piece cell] child 0 0 parent {*}$origin
    }
}

foreach area $dnw_areas {
    lassign $area x0 y0 x1 y1
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
}
dict for {cell hole} $holes {
    at {*}$hole
    erase nwell
    paint pwell
}
at [expr {$dnw_x0 + 0.3}] [expr {$tap_y - 0.085}] [expr {$small_end - 0.3}] [expr {$tap_y + 0.085}]
paint li
paint nsd
box grow e -0.3um
box grow w -0.3um
paint nsc
sky130::mcon_draw

# channels and feedthroughs
draw_channel $upper_first $lower_first $spans_first $track_first $line_upper_first $line_lower_first
draw_channel $upper_second $lower_second $spans_second $track_second $line_upper_second $line_lower_second
dict for {net x} $through {
    set y_first [lindex [dict get $track_first $net] 0]
    set y_second [lindex [dict get $track_second $net] 0]
    rect m4 [expr {$x - 0.2}] $y_second [expr {$x + 0.2}] $y_first
    via 3 $x $y_first
    via 3 $x $y_second
}

# ports on their tracks, in the order of the .subckt line
set index 1
foreach net $ports {
    if {[dict exists $track_first $net]} {
        lassign [dict get $track_first $net] y half
        lassign [dict get $spans_first $net] left
    } elseif {[dict exists $track_second $net]} {
        lassign [dict get $track_second $net] y half
        lassign [dict get $spans_second $net] left
    } else {
        error "port $net has no pin"
    }
    at $left [expr {$y - $half}] [expr {$left + 0.3}] [expr {$y + $half}]
    label $net c m3
    port make $index
    incr index
}

# drawn wells, for the junction sizes of the schematic
set wells [open ccii_wells.txt w]
puts $wells "# piece well net width_um height_um area_um2 perimeter_um"
foreach piece [concat $battery $output $input $resistors] {
    set cell [dict get $piece cell]
    # the well is the device's body: drain gate source body
    set net [lindex [dict get $devices [dict get $piece name] nets] 3]
    switch [dict get $piece kind] {
        nw {lassign [dict get $piece box] x0 y0 x1 y1}
        pw {lassign [dict get $holes $cell] x0 y0 x1 y1}
        default continue
    }
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    puts $wells [format "%s %s %s %.3f %.3f %.2f %.2f" $cell [expr {[dict get $piece kind] eq "nw" ? "nwell" : "pwell"}] \
        $net $width $height [expr {$width * $height}] [expr {2 * ($width + $height)}]]
}
close $wells

select top cell
lassign [cell_box] x0 y0 x1 y1
puts [format "ccii: %.2f um by %.2f um, %d and %d tracks" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [llength $tracks_first] [llength $tracks_second]]
writeall force
gds write ccii.gds
quit -noprompt
