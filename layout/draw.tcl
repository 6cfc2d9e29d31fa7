# procedures shared by the block scripts in layout/, lengths in um

# schematic
# Lengths are drawn at their nominal value (tcf = 1), since tcf only restores the temperature
# coefficient that ngspice drops from res_xhigh_po.
proc evaluate {text} {
    set text [string map {\{ ( \} ) tcf 1.0} $text]
    return [expr double($text)]
}

proc read_schematic {path cell} {
    set devices [dict create]
    set inside 0
    set file [open $path]
    foreach line [split [read $file] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {set inside 1; continue}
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
    if {![dict size $devices]} {error "no device of $cell in $path"}
    return $devices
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

# geometry
proc grid {value} {return [expr {round($value * 200.0) / 200.0}]}

proc at {x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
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

# Each piece is drawn in a cell of its own with its pins on its lower edge. A pin is
# {x y layer net} in the piece's coordinates.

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
    # Below a 1.2 um pitch the gate pin would crowd the stripe pins, so it moves a pin pitch
    # right of the last stripe, and one tie to the ring replaces the tie a finger, whose loops
    # would enclose less than the minimum metal1 hole.
    set gate_x [lindex $fingers 0]
    set ties $fingers
    if {$pitch < 1.2} {
        set gate_x [expr {[lindex $stripes end] + 0.65}]
        set ties [list $gate_x]
    }
    rect m1 [lindex $fingers 0] $gate_y0 [expr {max([lindex $fingers end], $gate_x + 0.2)}] $gate_y1

    # body tap ring to the gate (dtmos) or to the source stripes
    if {$body eq $gate} {
        foreach x $ties {rect m1 [expr {$x - 0.15}] [expr {$ring_y0 - 0.115}] [expr {$x + 0.15}] $gate_y}
    } elseif {$body eq $source} {
        for {set k 1} {$k <= $nf} {incr k 2} {
            set x [lindex $stripes $k]
            rect m1 [expr {$x - 0.115}] $stripe_y1 [expr {$x + 0.115}] $ring_y1
        }
    }

    set pins {}
    set k 0
    foreach x $stripes {
        lappend pins [list $x [expr {$stripe_y0 + 0.2}] m1 [expr {$k % 2 ? $source : $drain}]]
        incr k
    }
    lappend pins [list $gate_x $gate_y m1 $gate]

    # a body of its own: a pin on the lower side of the ring, a pin pitch left of the first stripe
    if {$body ne $gate && $body ne $source} {
        set x [expr {[lindex $stripes 0] - 0.65}]
        rect m1 [expr {$x - 0.2}] [expr {$ring_y0 - 0.115}] [lindex $stripes 0] [expr {$ring_y0 + 0.115}]
        lappend pins [list $x $ring_y0 m1 $body]
    }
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
proc res_piece {cell w l segment_max nets} {
    lassign $nets first last
    set count [expr {int(ceil($l / $segment_max - 1e-9))}]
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

# channel
# Pins are {x y layer net} in cell coordinates; upper pins reach their tracks on metal2, lower
# pins on metal4. Each net gets one metal3 track, packed by the left-edge rule, and vdd and vss
# are rails along the upper and lower edges.
proc spans_of {pins} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin x - - net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] left right
            dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

proc pack_tracks {pins x_min x_max} {
    set spans [spans_of $pins]
    set tracks [list [list vdd]]
    set ends [list $x_max]
    set lefts [lmap net [dict keys $spans] {list [lindex [dict get $spans $net] 0] $net}]
    foreach entry [lsort -real -index 0 $lefts] {
        set net [lindex $entry 1]
        if {$net in {vdd vss}} continue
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
    foreach rail {vdd vss} {
        set span [list $x_min $x_max]
        if {[dict exists $spans $rail]} {set span [concat $span [dict get $spans $rail]]}
        dict set spans $rail [list [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]]
    }
    return [list $tracks $spans]
}

# track heights below the upper edge y_top; returns the track of each net and the y of the
# lower row's pin edge
proc place_tracks {tracks y_top} {
    set track_width 0.4
    set rail_width 1.0
    set track_space 0.3
    set track_y [dict create]
    set y $y_top
    set previous_half 0
    foreach nets $tracks {
        set half [expr {([lindex $nets 0] in {vdd vss} ? $rail_width : $track_width) / 2.0}]
        set y [expr {$y - $previous_half - ($previous_half > 0 ? $track_space : 0) - $half}]
        foreach net $nets {dict set track_y $net [list $y $half]}
        set previous_half $half
    }
    set line_upper [expr {$y - $previous_half - $track_space - 0.25}]
    set line_lower [expr {$line_upper - 0.9}]
    return [list $track_y $line_upper $line_lower [expr {$line_lower - 0.25 - 0.5}]]
}

proc draw_channel {upper lower spans track_y line_upper line_lower} {
    dict for {net place} $track_y {
        lassign $place y half
        lassign [dict get $spans $net] left right
        if {$net in {vdd vss}} {
            rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        } else {
            rect m3 [expr {$left - 0.3}] [expr {$y - $half}] [expr {$right + 0.3}] [expr {$y + $half}]
        }
    }

    # Neighbouring lower pins change layer on two staggered lines, because their metal3
    # landings are wider than the closest pin pitch.
    foreach pin $upper {
        lassign $pin x y layer net
        lassign [dict get $track_y $net] track
        if {$layer eq "m4"} {stack $x $y} else {via 1 $x $y}
        rect m2 [expr {$x - 0.14}] $track [expr {$x + 0.14}] $y
        via 2 $x $track
    }
    set order 0
    foreach pin [lsort -real -index 0 $lower] {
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
}
