# Run from build/layout with the kit's magicrc. Device sizes and nets come from cells/ccii.spice,
# so a size change there needs only a rerun. The rows below set the order of the pieces.

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic [file join $root cells ccii.spice]

# placement, left to right; a device named n times is drawn as n equal pieces
set top_row {
    crn crp
    mpn mrn m1n m2n m2n m1n
    mdn mdnr
    mk mkm mkm mk
    m3p m4p m4p m3p
    m3pr m4pr m4pr m3pr
    m6r m6 m8 m8 m6
    ipa ipar nb
    m6s
    cm1 cm2 cs1 cs2 cq1 cq2 cq3 cq4
}
set bottom_row {
    irn lim mpp
    mrp m1p m2p m2p m1p
    irp
    m3n m4n m4n m3n
    m3nr m4nr m4nr m3nr
    isn isnr
    mh mhm mhm mh
    m5r m5 m7 m7 m5
    ipb ipbr ipc
    ina inar mqd
    inb inbr mq
    iqs
    rs rsr rz
    cq5 cq6 cq7 cq8
}
set ports {vdd vss y x xf z vbn vbp rgn rgfn rgp rgfp cq cqf}

# drawing rules of this cell
set finger_max 5.0
set segment_max 40.0
set hole_margin 0.3
set gap {pw,pw 1.5 nw,nw 1.3 nw,sub 1.3 sub,nw 1.3 sub,sub 0.6}
set gap_other 2.0
set track_width 0.4
set rail_width 1.0
set track_space 0.3
set rails {vdd vss}

# schematic
# Lengths are drawn at their nominal value (tcf = 1), since tcf only restores the temperature
# coefficient that ngspice drops from res_xhigh_po.
proc evaluate {text} {
    set text [string map {\{ ( \} ) tcf 1.0} $text]
    return [expr double($text)]
}

proc read_schematic {path} {
    set devices [dict create]
    set inside 0
    set file [open $path]
    foreach line [split [read $file] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "ccii"} {set inside 1; continue}
        if {[lindex $words 0] eq ".ends"} {set inside 0}
        if {!$inside || ![string match x* [lindex $words 0]]} continue
        set name [string range [lindex $words 0] 1 end]
        set nets {}
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params $key [evaluate $value]
            } elseif {$model eq "" && [string match sky130_* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        dict set devices $name [dict create model $model nets $nets params $params]
    }
    close $file
    return $devices
}

# geometry helpers, in um
proc grid {value} {return [expr {round($value * 200.0) / 200.0}]}

proc at {x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${kind}_draw
}

# stacked vias need a larger metal3 landing for its minimum area
proc stack {x y} {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc probe {type x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    select clear
    select area $type
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {error "no $type found near ($x0, $y0)"}
    return [lmap value $found {expr {$value * 0.005}}]
}

proc cell_box {} {
    select top cell
    set found [lmap value [box values] {expr {$value * 0.005}}]
    select clear
    return $found
}

# mos piece: gate contacts on the pin side, one pin on every source and drain stripe
proc mos_piece {cell model w l nf nets} {
    lassign $nets drain gate source body
    load $cell -silent
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf topc 0 botc 1 guard 1 viagb 100 viagt 100]]
    sky130::${model}_draw $params
    set ring [lmap value [property FIXED_BBOX] {expr {$value * 0.005}}]
    lassign $ring ring_x0 ring_y0 ring_x1 ring_y1

    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set contact [expr {[string match *nfet* $model] ? "ndc" : "pdc"}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {lappend stripes [expr {($k - $nf / 2.0) * $pitch}]}
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {lappend fingers [expr {($k - ($nf - 1) / 2.0) * $pitch}]}
    set x [lindex $stripes 0]
    lassign [probe $contact [expr {$x - 0.01}] $ring_y0 [expr {$x + 0.01}] $ring_y1] - stripe_y0 - stripe_y1
    set x [lindex $fingers 0]
    lassign [probe m1 [expr {$x - 0.01}] [expr {$ring_y0 + 0.2}] [expr {$x + 0.01}] $stripe_y0] - gate_y0 - gate_y1
    set gate_y [expr {($gate_y0 + $gate_y1) / 2.0}]

    # gate bar across the fingers
    rect m1 [lindex $fingers 0] $gate_y0 [lindex $fingers end] $gate_y1

    # body tap ring to the gate (dtmos) or to the source stripes
    if {$body eq $gate} {
        foreach x $fingers {rect m1 [expr {$x - 0.15}] $ring_y0 [expr {$x + 0.15}] $gate_y}
    } elseif {$body eq $source} {
        for {set k 1} {$k <= $nf} {incr k 2} {
            set x [lindex $stripes $k]
            rect m1 [expr {$x - 0.115}] $stripe_y1 [expr {$x + 0.115}] $ring_y1
        }
    } else {
        error "$cell: body $body is neither the gate nor the source"
    }

    set pins {}
    set k 0
    foreach x $stripes {
        lappend pins [list $x [expr {$stripe_y0 + 0.2}] m1 [expr {$k % 2 ? $source : $drain}]]
        incr k
    }
    lappend pins [list [lindex $fingers 0] $gate_y m1 $gate]
    return $pins
}

# mim piece: both plates brought out on metal4 tabs below the bottom plate
# The draw procedure skips the generator's size check, so the kit's limits are checked here.
proc cap_piece {cell w l nets} {
    lassign $nets top bottom
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    foreach {size limit} [list $w [dict get $defaults wmax] $l [dict get $defaults lmax]] {
        if {$size > $limit} {error "$cell: $size um is over the generator's $limit um"}
    }
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge $defaults [list w $w l $l nx 1 ny 1]]
    lassign [cell_box] x0 y0 x1 y1
    lassign [probe m3 $x0 $y0 $x1 $y1] plate_x0 plate_y0 plate_x1 plate_y1
    lassign [probe m4 [expr {$plate_x0 + 1}] $y0 [expr {$plate_x0 + 2}] $y1] - top_y0 - -
    lassign [probe m4 [expr {$plate_x1 - 1.0}] $y0 $plate_x1 $y1] strip_x0 strip_y0 strip_x1 -
    set pin_y [expr {$plate_y0 - 1.7}]
    set top_x [expr {($plate_x0 + $strip_x0) / 2.0}]
    set strip_x [expr {($strip_x0 + $strip_x1) / 2.0}]
    rect m4 [expr {$top_x - 0.25}] [expr {$pin_y - 0.17}] [expr {$top_x + 0.25}] $top_y0
    rect m4 $strip_x0 [expr {$pin_y - 0.17}] $strip_x1 $strip_y0
    return [list [list $top_x $pin_y m4 $top] [list $strip_x $pin_y m4 $bottom]]
}

# res_xhigh_po piece: an even number of segments in series, both ends on the pin side
proc res_piece {cell w l nets} {
    global segment_max
    lassign $nets first last
    set count [expr {int(ceil($l / $segment_max))}]
    incr count [expr {$count % 2}]
    set length [expr {round($l / $count * 100.0) / 100.0}]
    if {abs($length * $count / $l - 1) > 0.002} {error "$cell: $count segments of $length um miss $l um"}
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
        [list w $w l $length nx $count guard 0]]
    lassign [cell_box] x0 y0 x1 y1

    # segment pitch is the width plus the generator's res_spacing
    set pitch [expr {$w + 0.48}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {lappend xs [expr {($k - ($count - 1) / 2.0) * $pitch}]}
    set x [lindex $xs 0]
    lassign [probe m1 [expr {$x - 0.01}] [expr {$length / 2.0}] [expr {$x + 0.01}] $y1] - top_y0 - top_y1
    lassign [probe m1 [expr {$x - 0.01}] $y0 [expr {$x + 0.01}] [expr {-$length / 2.0}]] - bottom_y0 - bottom_y1
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [expr {[lindex $xs $k] - 0.125}]
        set xb [expr {[lindex $xs [expr {$k + 1}]] + 0.125}]
        if {$k % 2 == 0} {rect m1 $xa $top_y0 $xb $top_y1} else {rect m1 $xa $bottom_y0 $xb $bottom_y1}
    }
    set pin_y [expr {$bottom_y0 + 0.2}]
    return [list [list [lindex $xs 0] $pin_y m1 $first] [list [lindex $xs end] $pin_y m1 $last]]
}

proc kind_of {device} {
    set model [dict get $device model]
    lassign [dict get $device nets] - gate - body
    switch -glob $model {
        *nfet* {return [expr {$body eq $gate ? "pw" : "sub"}]}
        *pfet* {return nw}
        *cap_mim* {return cap}
        *res_xhigh* {return res}
    }
    error "no piece for $model"
}

# draw the pieces
drc off
snap internal
set devices [read_schematic $schematic]
foreach name [concat $top_row $bottom_row] {dict incr count $name}
foreach name [dict keys $devices] {
    if {![dict exists $count $name]} {error "$name is not placed"}
}
foreach name [dict keys $count] {
    if {![dict exists $devices $name]} {error "$name is placed but not in the schematic"}
}

proc draw_piece {name index} {
    global devices count finger_max
    set device [dict get $devices $name]
    set params [dict get $device params]
    set nets [dict get $device nets]
    set cell ccii_${name}_$index
    switch [kind_of $device] {
        cap {set pins [cap_piece $cell [dict get $params w] [dict get $params l] $nets]}
        res {set pins [res_piece $cell [dict get $params w] [dict get $params l] $nets]}
        default {
            # fingers stay on a 10 nm width, so the generator keeps their edges on the 5 nm grid
            set width [expr {[dict get $params w] / [dict get $count $name]}]
            set nf [expr {int(ceil($width / $finger_max - 1e-9))}]
            set w [expr {round($width / $nf * 100.0) / 100.0}]
            if {abs($w * $nf / $width - 1) > 0.005} {error "$name: $nf fingers of $w um miss $width um"}
            set pins [mos_piece $cell [dict get $device model] $w [dict get $params l] $nf $nets]
        }
    }
    return [list $cell [cell_box] $pins [kind_of $device]]
}

# rows: the top row faces the channel with its bottom edge, the bottom row is mirrored
proc place_row {names flip} {
    global gap gap_other
    set placed {}
    set cursor 0.0
    set previous ""
    set used [dict create]
    foreach name $names {
        dict incr used $name
        lassign [draw_piece $name [dict get $used $name]] cell box pins kind
        lassign $box x0 y0 x1 y1
        if {$previous ne ""} {
            set key $previous,$kind
            set cursor [expr {$cursor + ([dict exists $gap $key] ? [dict get $gap $key] : $gap_other)}]
        }
        set origin_x [expr {round(($cursor - $x0) * 100.0) / 100.0}]
        set origin_y [expr {round(($flip ? $y0 : -$y0) * 100.0) / 100.0}]
        lappend placed [list $cell $origin_x $origin_y $box $pins $kind $name]
        set cursor [expr {$origin_x + $x1}]
        set previous $kind
    }
    return $placed
}

set top [place_row $top_row 0]
set bottom [place_row $bottom_row 1]

# pins in cell coordinates; the bottom row is shifted below the channel once its height is known
set pins_top {}
set pins_bottom {}
foreach piece $top {
    lassign $piece cell origin_x origin_y box pins
    foreach pin $pins {
        lassign $pin x y layer net
        lappend pins_top [list [expr {$origin_x + $x}] [expr {$origin_y + $y}] $layer $net]
    }
}

# deep n-well under the top row's dtmos nmos, one hole a piece
set holes {}
set hole_of [dict create]
set ended 0
foreach piece $top {
    lassign $piece cell origin_x origin_y box pins kind
    lassign $box x0 y0 x1 y1
    if {$kind eq "pw"} {
        if {$ended} {error "the p-well pieces of the top row are not side by side"}
        set hole [list [expr {$origin_x + $x0 - $hole_margin}] [expr {-$hole_margin}] \
            [expr {$origin_x + $x1 + $hole_margin}] [expr {$origin_y + $y1 + $hole_margin}]]
        lappend holes $hole
        dict set hole_of $cell $hole
    } elseif {[llength $holes]} {
        set ended 1
    }
}
set dnw_x0 [expr {[lindex $holes 0 0] - 1.03}]
set dnw_x1 [expr {[lindex $holes end 2] + 1.03}]
set dnw_y0 [expr {-$hole_margin - 1.03}]
set dnw_y1 [expr {[tcl::mathfunc::max {*}[lmap hole $holes {lindex $hole 3}]] + 1.03}]
set tap_y [expr {$dnw_y0 + 0.3}]
lappend pins_top [list [expr {$dnw_x0 + 0.6}] $tap_y m1 vdd]

set x_min [tcl::mathfunc::min {*}[lmap piece [concat $top $bottom] {expr {[lindex $piece 1] + [lindex $piece 3 0]}}]]
set x_max [tcl::mathfunc::max {*}[lmap piece [concat $top $bottom] {expr {[lindex $piece 1] + [lindex $piece 3 2]}}]]

foreach piece $bottom {
    lassign $piece cell origin_x origin_y box pins
    foreach pin $pins {
        lassign $pin x y layer net
        lappend pins_bottom [list [expr {$origin_x + $x}] [expr {$origin_y - $y}] $layer $net]
    }
}

# channel tracks: every net on metal3, packed by the left-edge rule, rails across the whole cell
set spans [dict create]
foreach pin [concat $pins_top $pins_bottom] {
    lassign $pin x - - net
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
foreach net $ports {
    if {![dict exists $spans $net]} {error "port $net has no pin"}
}

set tracks [list [list vdd]]
set ends [list $x_max]
set lefts [lmap net [dict keys $spans] {list [lindex [dict get $spans $net] 0] $net}]
foreach entry [lsort -real -index 0 $lefts] {
    set net [lindex $entry 1]
    if {$net in $rails} continue
    lassign [dict get $spans $net] left right
    set placed 0
    for {set k 1} {$k < [llength $tracks]} {incr k} {
        if {$left > [lindex $ends $k] + 1.0} {
            lset tracks $k [concat [lindex $tracks $k] $net]
            lset ends $k $right
            set placed 1
            break
        }
    }
    if {!$placed} {
        lappend tracks [list $net]
        lappend ends $right
    }
}
lappend tracks [list vss]
dict set spans vdd [list $x_min $x_max]
dict set spans vss [list $x_min $x_max]

set track_y [dict create]
set y [expr {$dnw_y0 - 0.4 - 0.6}]
set previous_half 0
foreach nets $tracks {
    set half [expr {([lindex $nets 0] in $rails ? $rail_width : $track_width) / 2.0}]
    set y [expr {$y - $previous_half - ($previous_half > 0 ? $track_space : 0) - $half}]
    foreach net $nets {dict set track_y $net [list $y $half]}
    set previous_half $half
}
set line_upper [expr {$y - $previous_half - $track_space - 0.25}]
set line_lower [expr {$line_upper - 0.9}]
set base_bottom [expr {$line_lower - 0.25 - 0.5}]

# top cell
load ccii -silent
box values 0 0 0 0
foreach piece $top {
    lassign $piece cell origin_x origin_y
    getcell $cell child 0 0 parent [expr {round($origin_x * 200)}] [expr {round($origin_y * 200)}]
}
foreach piece $bottom {
    lassign $piece cell origin_x origin_y
    getcell $cell v child 0 0 parent [expr {round($origin_x * 200)}] [expr {round(($base_bottom + $origin_y) * 200)}]
}
set pins_bottom [lmap pin $pins_bottom {lset pin 1 [expr {[lindex $pin 1] + $base_bottom}]}]

rect dnwell $dnw_x0 $dnw_y0 $dnw_x1 $dnw_y1
rect nwell [expr {$dnw_x0 - 0.4}] [expr {$dnw_y0 - 0.4}] [expr {$dnw_x1 + 0.4}] [expr {$dnw_y1 + 0.4}]
foreach hole $holes {
    at {*}$hole
    erase nwell
    paint pwell
}
at [expr {$dnw_x0 + 0.3}] [expr {$tap_y - 0.085}] [expr {$dnw_x1 - 0.3}] [expr {$tap_y + 0.085}]
paint li
paint nsd
box grow e -0.3um
box grow w -0.3um
paint nsc
sky130::mcon_draw

# rails and tracks
dict for {net place} $track_y {
    lassign $place y half
    lassign [dict get $spans $net] left right
    if {$net in $rails} {
        rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
    } else {
        rect m3 [expr {$left - 0.3}] [expr {$y - $half}] [expr {$right + 0.3}] [expr {$y + $half}]
    }
}

# straps: metal2 down from the top row, metal4 up from the bottom row
# Neighbouring pins of the bottom row change layer on two staggered lines, because their
# metal3 landings are wider than the closest pin pitch.
foreach pin $pins_top {
    lassign $pin x y layer net
    lassign [dict get $track_y $net] track
    if {$layer eq "m4"} {stack $x $y} else {via 1 $x $y}
    rect m2 [expr {$x - 0.14}] $track [expr {$x + 0.14}] $y
    via 2 $x $track
}
set order 0
foreach pin [lsort -real -index 0 $pins_bottom] {
    lassign $pin x y layer net
    lassign [dict get $track_y $net] track
    if {$layer eq "m4"} {
        rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track
    } else {
        set line [expr {$order % 2 ? $line_upper : $line_lower}]
        incr order
        via 1 $x $y
        rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $line
        stack $x $line
        rect m4 [expr {$x - 0.15}] $line [expr {$x + 0.15}] $track
    }
    via 3 $x $track
}

# ports on their tracks, in the order of the .subckt line
set index 1
foreach net $ports {
    lassign [dict get $track_y $net] y half
    lassign [dict get $spans $net] left
    at $left [expr {$y - $half}] [expr {$left + 0.3}] [expr {$y + $half}]
    label $net c m3
    port make $index
    incr index
}

# drawn wells, for the junction sizes of the schematic
set wells [open ccii_wells.txt w]
puts $wells "# piece well net width_um height_um area_um2 perimeter_um"
foreach piece [concat $top $bottom] {
    lassign $piece cell origin_x origin_y box pins kind name
    # the well is the device's body: drain gate source body
    set net [lindex [dict get $devices $name nets] 3]
    if {$kind eq "nw"} {
        lassign $box x0 y0 x1 y1
    } elseif {$kind eq "pw"} {
        lassign [dict get $hole_of $cell] x0 y0 x1 y1
    } else {
        continue
    }
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    puts $wells [format "%s %s %s %.3f %.3f %.2f %.2f" $cell [expr {$kind eq "nw" ? "nwell" : "pwell"}] \
        $net $width $height [expr {$width * $height}] [expr {2 * ($width + $height)}]]
}
close $wells

select top cell
lassign [cell_box] x0 y0 x1 y1
puts [format "ccii: %.2f um by %.2f um, %d tracks" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [llength $tracks]]
writeall force
gds write ccii.gds
quit -noprompt
