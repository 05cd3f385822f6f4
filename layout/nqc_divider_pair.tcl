# coordinates are internal units of 5 nm, devices from the kit's own generators
units internal
snap internal
drc off
set root [pwd]
# cells are rebuilt from nothing, since load would read an earlier run back
file delete -force build/layout
file mkdir build/layout build/gds
cd build/layout

# device sizes, as in spice/nqc_divider_pair.spice: total width, length and fingers.
# The lower devices and the tail are drawn as two halves each, so their finger counts must
# be even.
set size(lower) {16 0.15 4}
set size(cascode) {40 0.15 8}
set size(colpitts) {210 0.5 10}
set size(source_cap) {210 0.5 10}
set size(tail) {110 0.5 10}
set size(fixed_cap) {27 0.5 10}
set size(coupling) 10
set size(tail_cap) 22
set size(load_cap) 2
set size(gate_bias) 21
set size(source_bias) 27
set size(well_bias) 27
set size(plate_return) 21.54
# each coarse bit's inverse: pfet and nfet width, length; its antenna diode: width, length
set size(inverter) {1 0.5 0.15}
set size(diode) {0.45 0.45}
# coarse bits: mim side, then width, length and fingers of the bit's switch
set size(coarse) {9 {7.18 16 0.15 4} 8 {5.08 8 0.15 2} 7 {3.59 4 0.15 1} 6 {2.54 2 0.15 1}}
# fine bits: varactor width and length
set size(fine) {5 {8 1} 4 {4 1} 3 {2 1} 2 {1 1} 1 {1 0.5} 0 {1 0.25}}
# enable and bias mirror: width, length
set size(enable_n) {0.42 0.15}
set size(enable_p) {0.84 0.15}
set size(mirror_in) {4 0.5}
set size(mirror_out) {8 0.5}
set size(mirror_switch) {2 0.15}
set size(mirror_diode) {2 0.5}
set size(mirror_off) {0.42 0.15}
set size(mirror_resistor) 2

set pitch 180
set gap 280
set pad 100

proc um {value} { return [expr {int(round($value * 200.0))}] }

# width of one finger, written as the generator's cell names expect
proc finger {w nf} { return [format %g [expr {$w / double($nf)}]] }

# device cells

proc device {cell type params} {
    global geometry current
    if {[info exists geometry($cell,bbox)]} { return $cell }
    load $cell -silent
    box 0 0 0 0
    set values [sky130::${type}_defaults]
    foreach {key value} $params { dict set values $key $value }
    sky130::${type}_draw $values
    save $cell
    set layer ""
    set extent {}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend geometry($cell,$layer) [list $x1 $y1 $x2 $y2]
            if {$layer ne "checkpaint"} {
                if {$extent eq {}} { set extent [list $x1 $y1 $x2 $y2] }
                lassign $extent a b c d
                set extent [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
            }
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set geometry($cell,bbox) [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    set geometry($cell,extent) $extent
    if {![info exists geometry($cell,bbox)]} { set geometry($cell,bbox) $extent }
    load $current
    return $cell
}

proc layer_rects {cell layer} {
    global geometry
    if {[info exists geometry($cell,$layer)]} { return $geometry($cell,$layer) }
    return {}
}

proc mim_cell {side} {
    return [device nqc_dev_mim_[string map {. p} $side] sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
}

# painting, contacts last so that later metal never covers a cut

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc contact {type x y half} {
    global contacts
    lappend contacts [list $type [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]]
}

proc flush_contacts {} {
    global contacts
    foreach item $contacts {
        lassign $item type x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        paint $type
    }
    set contacts {}
}

set metals {locali metal1 metal2 metal3 metal4}
set cuts {{viali 17} {via1 32} {via2 32} {via3 36}}

proc stack {x y from to} {
    global metals cuts pad
    set half [expr {$pad / 2}]
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals $level] [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
        if {$level < $to} {
            lassign [lindex $cuts $level] type size
            contact $type $x $y $size
        }
    }
}

# row of devices, every terminal raised to a drop on metal3. The row grows from the tank's
# axis at x = 0 outwards, left with direction -1 and right with +1, and the left side's cells
# are flipped (flip -1), so that the two sides are drawn as exact mirror images.

proc row_start {} {
    global cursor drops rowtop contacts direction row_left row_right flip column_y column_drops
    set cursor 0
    set column_y ""
    set column_drops ""
    set direction 1
    set flip 1
    set drops {}
    set rowtop 0
    set contacts {}
    set row_left 0
    set row_right 0
}

proc side_start {dir} {
    global cursor direction axis_half gap flip
    set direction $dir
    set flip $dir
    set cursor [expr {$dir * ($axis_half + $gap)}]
}

proc place {cell width_needed} {
    global cursor gap geometry direction row_left row_right flip column_y
    lassign $geometry($cell,extent) x1 y1 x2 y2
    lassign $geometry($cell,bbox) bx1 by1 bx2 by2
    # a cell of the switch column sits on the axis at column_y
    if {$column_y ne ""} {
        getcell $cell child 0 0 parent 0 [expr {$column_y - $by1}]
        return [list 0 [expr {$column_y - $by1}]]
    }
    set half [expr {max(($x2 - $x1) / 2, $width_needed / 2)}]
    set centre [expr {$cursor + $direction * $half}]
    if {$flip < 0} {
        getcell $cell h child 0 0 parent $centre [expr {-$by1}]
    } else {
        getcell $cell child 0 0 parent $centre [expr {-$by1}]
    }
    set cursor [expr {$centre + $direction * ($half + $gap)}]
    set row_left [expr {min($row_left, $centre - $half)}]
    set row_right [expr {max($row_right, $centre + $half)}]
    return [list $centre [expr {-$by1}]]
}

proc drop {net x y} {
    global drops rowtop pad
    lappend drops [list $net $x $y]
    set rowtop [expr {max($rowtop, $y + $pad / 2)}]
}

proc raise_top {cell ox oy} {
    global rowtop geometry
    lassign $geometry($cell,extent) x1 y1 x2 y2
    set rowtop [expr {max($rowtop, $oy + $y2)}]
}

# the ring's bottom side sits on the vss rail at y = 0
proc ring_to_rail {cell ox} {
    global geometry contacts
    lassign $geometry($cell,bbox) bx1 by1 bx2 by2
    set x1 [at $ox $bx1]
    set x2 [at $ox $bx2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect locali $x1 -17 $x2 17
    lappend contacts [list viali [expr {$x1+20}] -17 [expr {$x2-20}] 17]
}

# a cell's own x, placed at ox on the current side
proc at {ox x} {
    global flip
    return [expr {$ox + $flip * $x}]
}

# transistor with every finger w wide, as the generator counts it
proc mos {type w l nf nets {body rail}} {
    global pitch geometry column_drops
    lassign $nets drain gate source
    set params [list w $w l $l nf $nf botc 0]
    set cell [device [string map {sky130_fd_pr__ "" . p} nqc_dev_${type}_w${w}_l${l}_nf$nf] $type $params]
    set strips {}
    set top {}
    set bottom {}
    set half_w [expr {[um $w] / 2}]
    foreach r [layer_rects $cell viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1+$x2)/2}]
        set yc [expr {($y1+$y2)/2}]
        if {abs($yc) < $half_w} {
            lappend strips [list $xc $y1 $y2]
        } elseif {$yc > 0} {
            lappend top [list $xc $yc]
        } else {
            lappend bottom [list $xc $yc]
        }
    }
    set strips [lsort -integer -index 0 $strips]
    set top [lsort -integer -index 0 $top]
    set single [expr {$drain eq $source}]
    set slots [expr {$single ? 2 : 3}]
    if {$body ne "rail"} { incr slots }
    set width [expr {($slots + 1) * $pitch}]
    lassign [place $cell $width] ox oy
    raise_top $cell $ox $oy

    # drop positions, in the cell's own x
    set x_g 0
    if {$single} {
        set x_sd [expr {-$pitch}]
        set x_b $pitch
    } else {
        set x_s [expr {-$pitch}]
        set x_d $pitch
        set x_b [expr {2 * $pitch}]
    }
    if {$column_drops ne ""} { lassign $column_drops x_s x_d x_g }

    # source and drain
    set ylo [expr {$oy + [lindex $strips 0 1]}]
    set yhi [expr {$oy + [lindex $strips 0 2]}]
    if {$nf == 1 && !$single} {
        set xs [lindex $strips 0 0]
        set xd [lindex $strips 1 0]
        set ym [expr {($ylo + $yhi) / 2}]
        rect metal1 [at $ox $x_s] [expr {$ym-23}] [at $ox $xs] [expr {$ym+23}]
        rect metal1 [at $ox $xd] [expr {$ym-23}] [at $ox $x_d] [expr {$ym+23}]
        stack [at $ox $x_s] $ym 1 3
        stack [at $ox $x_d] $ym 1 3
        drop $source [at $ox $x_s] $ym
        drop $drain [at $ox $x_d] $ym
    } else {
        if {$single} {
            set straps [list [list $drain [expr {$ylo + 70}] all $x_sd]]
        } else {
            set straps [list [list $source [expr {$ylo + 70}] even $x_s] [list $drain [expr {$yhi - 70}] odd $x_d]]
        }
        foreach strap $straps {
            lassign $strap net y which x_drop
            set xmin $x_drop
            set xmax $x_drop
            set index 0
            foreach s $strips {
                if {$which eq "all" || ($which eq "even") == ($index % 2 == 0)} {
                    set xc [lindex $s 0]
                    contact via1 [at $ox $xc] $y 32
                    set xmin [expr {min($xmin, $xc)}]
                    set xmax [expr {max($xmax, $xc)}]
                }
                incr index
            }
            rect metal2 [at $ox [expr {$xmin-50}]] [expr {$y-40}] [at $ox [expr {$xmax+50}]] [expr {$y+40}]
            stack [at $ox $x_drop] $y 2 3
            drop $net [at $ox $x_drop] $y
        }
    }

    # gate bars, the bottom one joined on the left when the generator alternates contacts
    set bar_top [expr {$oy + [lindex $top 0 1]}]
    set xmin [expr {$x_g - 50}]
    set xmax [expr {$x_g + 50}]
    foreach p $top {
        set xmin [expr {min($xmin, [lindex $p 0] - 29)}]
        set xmax [expr {max($xmax, [lindex $p 0] + 29)}]
    }
    if {[llength $bottom] > 0} {
        set bar_bottom [expr {$oy + [lindex $bottom 0 1]}]
        set side2 [expr {[lindex $strips 0 0] - 32 - 30}]
        set side1 [expr {$side2 - 40}]
        set bmax $side2
        foreach p $bottom { set bmax [expr {max($bmax, [lindex $p 0] + 29)}] }
        rect metal1 [at $ox $side1] [expr {$bar_bottom-23}] [at $ox $bmax] [expr {$bar_bottom+23}]
        rect metal1 [at $ox $side1] [expr {$bar_bottom-23}] [at $ox $side2] [expr {$bar_top+23}]
        set xmin [expr {min($xmin, $side1)}]
    }
    rect metal1 [at $ox $xmin] [expr {$bar_top-23}] [at $ox $xmax] [expr {$bar_top+23}]
    set y_g [expr {$bar_top + 70}]
    stack [at $ox $x_g] $y_g 1 3
    drop $gate [at $ox $x_g] $y_g

    # body
    lassign $geometry($cell,bbox) bx1 by1 bx2 by2
    if {$body eq "rail"} {
        ring_to_rail $cell $ox
    } elseif {$body ne "ring"} {
        set y_ring [expr {$oy + $by2}]
        if {$x_b > $bx2 - 60} {
            rect locali [at $ox [expr {$bx2-17}]] [expr {$y_ring-17}] [at $ox [expr {$x_b+25}]] [expr {$y_ring+17}]
        }
        rect locali [at $ox [expr {$x_b-25}]] [expr {$y_ring-25}] [at $ox [expr {$x_b+25}]] [expr {$y_ring+25}]
        stack [at $ox $x_b] $y_ring 0 3
        drop $body [at $ox $x_b] $y_ring
    }
    return $cell
}

# one device of a pair drawn as two halves: width, length and fingers of the whole device
proc half_mos {type dims nets {body rail}} {
    lassign $dims w l nf
    mos $type [finger $w $nf] $l [expr {$nf / 2}] $nets $body
}

# resistor, upright; the lower terminal turns outwards on metal2 to clear the upper drop
proc resistor {l ends {kind high}} {
    global pitch
    lassign $ends upper lower
    set cell [device nqc_dev_res_${kind}_po_l[string map {. p} $l] sky130_fd_pr__res_${kind}_po_0p35 [list w 0.35 l $l]]
    lassign [place $cell [expr {3 * $pitch}]] ox oy
    raise_top $cell $ox $oy
    set contacts_y {}
    foreach r [layer_rects $cell viali] {
        lassign $r x1 y1 x2 y2
        lappend contacts_y [expr {($y1+$y2)/2}]
    }
    set contacts_y [lsort -integer $contacts_y]
    set y_low [expr {$oy + [lindex $contacts_y 0]}]
    set y_high [expr {$oy + [lindex $contacts_y end]}]
    stack $ox $y_high 1 3
    drop $upper $ox $y_high
    stack $ox $y_low 1 2
    set x_right [at $ox $pitch]
    rect metal2 $ox [expr {$y_low-50}] $x_right [expr {$y_low+50}]
    stack $x_right $y_low 2 3
    drop $lower $x_right $y_low
    ring_to_rail $cell $ox
    return $ox
}

# varactor: gate on top, n-well taps joined by the generator's metal1 and taken outwards
proc varactor {w l nets} {
    global pitch
    lassign $nets gate well
    set cell [device nqc_dev_var_w[string map {. p} $w]_l[string map {. p} $l] sky130_fd_pr__cap_var_lvt [list w $w l $l guard 0 botc 0]]
    lassign [place $cell [expr {3 * $pitch}]] ox oy
    raise_top $cell $ox $oy
    set y_gate 0
    foreach r [layer_rects $cell viali] {
        lassign $r x1 y1 x2 y2
        set y_gate [expr {max($y_gate, ($y1+$y2)/2)}]
    }
    set y_g [expr {$oy + $y_gate + 70}]
    stack $ox $y_g 1 3
    drop $gate $ox $y_g
    set x_w [at $ox $pitch]
    rect metal1 $ox [expr {$oy-50}] $x_w [expr {$oy+50}]
    stack $x_w $oy 1 3
    drop $well $x_w $oy

    # the generator leaves the gate contact within 0.15 um of the well edge (varac.5)
    lassign [lindex [layer_rects $cell nwell] 0] x1 y1 x2 y2
    set poly_top $y2
    foreach r [layer_rects $cell poly] { set poly_top [expr {max($poly_top, [lindex $r 3] + 30)}] }
    rect nwell [at $ox $x1] [expr {$oy+$y1}] [at $ox $x2] [expr {$oy+$poly_top}]
}

# antenna diode, n+ in the substrate; its p-tap ring goes to the rail
proc diode {net} {
    global pitch size
    lassign $size(diode) w l
    set cell [device nqc_dev_diode_w[string map {. p} $w]_l[string map {. p} $l] sky130_fd_pr__diode_pw2nd_05v5 [list w $w l $l]]
    lassign [place $cell [expr {2 * $pitch}]] ox oy
    raise_top $cell $ox $oy
    stack $ox $oy 1 3
    drop $net $ox $oy
    set ring_bottom -1
    foreach r [layer_rects $cell psubdiff] { set ring_bottom [expr {$ring_bottom < 0 ? [lindex $r 3] : min($ring_bottom, [lindex $r 3])}] }
    rect locali [at $ox 60] -17 [at $ox 140] [expr {$oy+$ring_bottom}]
}

# rail tap to the vss track
proc rail_tap {} {
    global cursor gap pitch direction row_left row_right
    set x [expr {$cursor + $direction * $pitch}]
    stack $x 0 1 3
    drop vss $x 0
    set cursor [expr {$x + $direction * ($pitch + $gap)}]
    set row_left [expr {min($row_left, $x - $pitch)}]
    set row_right [expr {max($row_right, $x + $pitch)}]
}

# mims in a row above the channel, each centred at a given x: both plates leave downwards,
# the top plate through metal4; the coupling mim's top plate leaves upwards as the port
proc mim {side x nets flip {prefer ""}} {
    global mims geometry
    set cell [mim_cell $side]
    lassign $geometry($cell,extent) x1 y1 x2 y2
    lappend mims [list $cell [expr {$x - $flip * ($x1 + $x2) / 2}] $nets $flip $prefer]
}

proc span {ox flip a b} {
    set one [expr {$ox + $flip * $a}]
    set two [expr {$ox + $flip * $b}]
    return [list [expr {min($one,$two)}] [expr {max($one,$two)}]]
}

proc place_mims {base a_drops} {
    global mims geometry pitch pad port_up
    set b_drops {}
    set top 0
    foreach item $mims {
        lassign $item cell ox nets flip prefer
        lassign $nets top_net bottom_net
        lassign $geometry($cell,extent) x1 y1 x2 y2
        set oy [expr {$base - $y1}]
        set top [expr {max($top, $oy + $y2)}]
        if {$flip < 0} {
            getcell $cell h child 0 0 parent $ox $oy
        } else {
            getcell $cell child 0 0 parent $ox $oy
        }
        set cx1 1000000
        set cx2 -1000000
        set cy1 1000000
        set cy2 -1000000
        foreach r [layer_rects $cell mimcap] {
            lassign $r a b c d
            set cx1 [expr {min($cx1,$a)}]
            set cx2 [expr {max($cx2,$c)}]
            set cy1 [expr {min($cy1,$b)}]
            set cy2 [expr {max($cy2,$d)}]
        }
        set y_t [expr {$base - [um 2.0]}]
        lassign [span $ox $flip $x1 $x2] lo hi
        lassign [span $ox $flip $cx1 $cx2] cap_lo cap_hi
        set centre [expr {($cap_lo + $cap_hi) / 2}]
        if {$prefer eq ""} { set prefer [expr {$flip > 0 ? $hi - 100 : $lo + 100}] }
        set x_bottom [free_x [expr {$lo+60}] [expr {$hi-60}] $prefer $bottom_net $a_drops {}]
        rect metal3 [expr {$x_bottom-50}] [expr {$oy+$y1+20}] [expr {$x_bottom+50}] $y_t
        stack $x_bottom $y_t 2 3
        lappend b_drops [list $bottom_net $x_bottom $y_t]
        if {$top_net eq "inj"} {
            lappend port_up [list $top_net $centre [expr {$oy + $cy2 - 60}]]
            continue
        }
        set x_top [free_x [expr {$lo-200}] [expr {$hi+200}] $centre $top_net $a_drops $x_bottom]
        set x_anchor [expr {max($cap_lo+60, min($cap_hi-60, $x_top))}]
        rect metal4 [expr {$x_anchor-50}] [expr {$oy+$cy1+60}] [expr {$x_anchor+50}] $y_t
        rect metal4 [expr {min($x_anchor,$x_top)-50}] [expr {$y_t-50}] [expr {max($x_anchor,$x_top)+50}] [expr {$y_t+50}]
        stack $x_top $y_t 2 4
        lappend b_drops [list $top_net $x_top $y_t]
    }
    return [list $b_drops $top]
}

# a place on a plate's lower edge whose via stack clears every metal3 drop rising past its
# track, and the other plate's stack; a drop of the same net may share its place exactly
proc free_x {xmin xmax prefer net a_drops avoid} {
    global pitch track_y
    set best ""
    for {set x $xmin} {$x <= $xmax} {incr x 10} {
        if {$avoid ne "" && abs($x - $avoid) < [um 1.8]} { continue }
        set clear 1
        foreach d $a_drops {
            lassign $d n xa ya
            if {$n eq $net && $xa == $x} { continue }
            if {abs($xa - $x) < 170 && $track_y($net) < $track_y($n) + 170} { set clear 0; break }
        }
        if {$clear && ($best eq "" || abs($x - $prefer) < abs($best - $prefer)
                || abs($x - $prefer) == abs($best - $prefer) && abs($x) < abs($best))} { set best $x }
    }
    if {$best eq ""} { error "no free place for $net between $xmin and $xmax" }
    return $best
}

# channel: one metal4 track a net, metal3 rising from below, metal2 falling from above
proc tracks {base order widths} {
    global track_y track_w
    set y $base
    foreach row $order {
        if {$row eq "-"} { set y [expr {$y + 200}]; continue }
        set w 100
        foreach net $row {
            if {[dict exists $widths $net]} { set w [expr {max($w, [dict get $widths $net])}] }
        }
        foreach net $row {
            set track_w($net) $w
            set track_y($net) [expr {$y + $w / 2}]
        }
        set y [expr {$y + $w + 80}]
    }
    return $y
}

proc channel {a_drops b_drops order left_ports right_ports xleft xright} {
    global track_y track_w track_x
    foreach net [concat {*}[lsearch -all -inline -not -exact $order -]] {
        set xs {}
        foreach d [concat $a_drops $b_drops] {
            if {[lindex $d 0] eq $net} { lappend xs [lindex $d 1] }
        }
        if {$xs eq {}} { error "net $net has no drop" }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 50}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 50}]
        if {[lsearch $left_ports $net] >= 0} { set x1 $xleft }
        if {[lsearch $right_ports $net] >= 0} { set x2 $xright }
        set half [expr {$track_w($net) / 2}]
        rect metal4 $x1 [expr {$track_y($net) - $half}] $x2 [expr {$track_y($net) + $half}]
        set track_x($net) [list $x1 $x2]
    }
    foreach row $order {
        foreach first $row {
            foreach second $row {
                if {$first ne $second && [lindex $track_x($first) 0] <= [lindex $track_x($second) 0]
                        && [lindex $track_x($first) 1] + 60 > [lindex $track_x($second) 0]} {
                    error "$first and $second overlap on one track"
                }
            }
        }
    }
    foreach d $a_drops {
        lassign $d net x y
        if {![info exists track_y($net)]} { error "net $net has no track" }
        rect metal3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$track_y($net)+50}]
        contact via3 $x $track_y($net) 36
    }
    foreach d $b_drops {
        lassign $d net x y
        rect metal2 [expr {$x-50}] [expr {$track_y($net)-50}] [expr {$x+50}] [expr {$y+50}]
        stack $x $track_y($net) 2 4
    }
}

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

# one coarse plate: its return to the bit's inverse, with its mim centred over it
proc coarse_plate {bit own} {
    global size cursor direction gap geometry
    lassign [dict get $size(coarse) $bit] side w l nf
    set plate [expr {$own eq "p" ? "a$bit" : "b$bit"}]
    set start $cursor
    set x_resistor [resistor $size(plate_return) [list $plate tb$bit] xhigh]
    set cell [mim_cell $side]
    lassign $geometry($cell,extent) x1 y1 x2 y2
    set block [expr {max(abs($cursor - $start), $x2 - $x1 + 2 * $gap)}]
    set cursor [expr {$start + $direction * $block}]
    mim $side [expr {$start + $direction * $block / 2}] [list out_$own $plate] $direction $x_resistor
}

# the coarse switches stacked on the axis, bit 9 lowest, each with its plates leaving to the
# left (a) and right (b) at mirror places, so that a bit's two plates are drawn alike; the
# lower a switch, the further out its drops, so that they rise clear of the switches above.
# Their guard rings are joined in the gaps on both sides.
proc switch_column {} {
    global size nfet pitch pad geometry column_y column_drops axis_half gap
    set gates [list [expr {5 * $pitch}] [expr {-5 * $pitch}] [expr {6 * $pitch}] [expr {-6 * $pitch}]]
    set y 0
    set below ""
    set index 0
    foreach bit {9 8 7 6} {
        lassign [dict get $size(coarse) $bit] side w l nf
        set reach [expr {(4 - $index) * $pitch}]
        set column_y $y
        set column_drops [list [expr {-$reach}] $reach [lindex $gates $index]]
        set cell [mos $nfet [finger $w $nf] $l $nf [list b$bit t$bit a$bit] [expr {$index == 0 ? "rail" : "ring"}]]
        lassign $geometry($cell,bbox) bx1 by1 bx2 by2
        if {$below ne ""} {
            lassign $below top half
            set x [expr {min($half, $bx2)}]
            foreach side_x [list [expr {-$x}] $x] {
                rect locali [expr {$side_x-17}] [expr {$top-17}] [expr {$side_x+17}] [expr {$y+17}]
            }
        }
        set below [list [expr {$y + $by2 - $by1}] $bx2]
        set y [expr {$y + $by2 - $by1 + [um 1.2]}]
        incr index
    }
    set column_y ""
    set column_drops ""
    set axis_half [expr {6 * $pitch + $pad}]
}

# the bit's inverse drives only the two plate returns. The diode and both gates are joined on
# metal2 just over the row, because each rises alone to the trim track on metal4 and a gate
# would otherwise see its metal3 drop etched with no diode on it.
proc inverse {bit} {
    global nfet pfet size drops rowtop
    lassign $size(inverter) wp wn l
    set first [llength $drops]
    diode t$bit
    mos $pfet $wp $l 1 [list tb$bit t$bit vdd] vdd
    mos $nfet $wn $l 1 [list tb$bit t$bit vss]
    set xs {}
    set top 0
    foreach item [lrange $drops $first end] {
        lassign $item net x y
        set top [expr {max($top, $y)}]
        if {$net eq "t$bit"} { lappend xs $x }
    }
    set y [expr {$top + 200}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 50}] [expr {$y-50}] [expr {[tcl::mathfunc::max {*}$xs] + 50}] [expr {$y+50}]
    foreach x $xs { contact via2 $x $y 32 }
    set rowtop [expr {max($rowtop, $y + 50)}]
}

# one side of a divider from the axis out. The lower devices are interdigitated across the
# axis (p n, tail, gate bias, switches, source bias, tail, p n), so each side holds half of
# both. The half across
# the axis reaches its source node through a link track (s_p.link, s_n.link), which keeps
# s_p and s_n on one shared track as the mirror needs. The cascodes and colpitts pfets mirror
# beside them: interdigitated too, they ran each tank node across the other half and added
# about 40 fF to it.
proc side {own} {
    global nfet nfet_lvt pfet_lvt size centre_half gap cursor direction drops link_x
    set other [expr {$own eq "p" ? "n" : "p"}]
    if {$own eq "p"} {
        resistor $size(gate_bias) {g vbc}
    } else {
        resistor $size(source_bias) {sc vss}
    }
    half_mos $nfet $size(tail) {t vbn vss}
    half_mos $nfet_lvt $size(lower) [list s_$other.link g t]
    set first [llength $drops]
    half_mos $nfet_lvt $size(lower) [list s_$own g t]
    foreach item [lrange $drops $first end] {
        if {[lindex $item 0] eq "s_$own"} { set link_x($own) [lindex $item 1] }
    }
    lassign $size(colpitts) w l nf
    mos $pfet_lvt [finger $w $nf] $l $nf [list out_$own s_$own out_$own] out_$own
    lassign $size(cascode) w l nf
    mos $nfet [finger $w $nf] $l $nf [list out_$own vdd s_$own]
    lassign $size(source_cap) w l nf
    mos $nfet_lvt [finger $w $nf] $l $nf [list sc s_$own sc]
    lassign $size(fixed_cap) w l nf
    mos $nfet_lvt [finger $w $nf] $l $nf [list wb out_$own wb]

    # the bank starts clear of the mims over the core
    if {abs($cursor) < $centre_half + $gap} { set cursor [expr {$direction * ($centre_half + $gap)}] }
    foreach bit {6 7 8 9} { coarse_plate $bit $own }
    foreach bit {5 4 3 2 1 0} {
        lassign [dict get $size(fine) $bit] w l
        varactor $w $l [list t$bit s_$own]
    }
    foreach bit [expr {$own eq "p" ? {8 9} : {7 6}}] { inverse $bit }

    # 81 um of plate-bias resistor drawn as three pieces in series
    if {$own eq "p"} {
        resistor $size(well_bias) {wr2 wr1}
        resistor $size(well_bias) {wr1 vdd}
    } else {
        resistor $size(well_bias) {wr2 wb}
        resistor $size(well_bias) {wb vss}
    }
    rail_tap
}

# mims over the core: coupling capacitor on the axis, tail and load capacitors beside it
proc centre_mims {} {
    global size geometry gap centre_half
    set cells [list [mim_cell $size(coupling)] [mim_cell $size(tail_cap)] [mim_cell $size(load_cap)]]
    set widths {}
    foreach cell $cells {
        lassign $geometry($cell,extent) x1 y1 x2 y2
        lappend widths [expr {$x2 - $x1}]
    }
    lassign $widths coupling tail load
    mim $size(coupling) 0 {inj g} 1 0
    set x_tail [expr {$coupling / 2 + 2 * $gap + $tail / 2}]
    set x_load [expr {$x_tail + $tail / 2 + 2 * $gap + $load / 2}]
    mim $size(tail_cap) [expr {-$x_tail}] {t vss} -1
    mim $size(tail_cap) $x_tail {t vss} 1
    mim $size(load_cap) [expr {-$x_load}] {out_p vss} -1
    mim $size(load_cap) $x_load {out_n vss} 1
    set centre_half [expr {$x_load + $load / 2}]
}

# half cell, one divider
set current nqc_ilfd
load $current
row_start
set mims {}
set port_up {}
centre_mims
switch_column
side_start -1
side p
side_start 1
side n
set row_left [expr {$row_left - [um 1]}]
set row_right [expr {$row_right + [um 1]}]
rect metal1 $row_left -69 $row_right 29
set a_drops $drops

# tank nets lowest, so that their drops end first, then two spare microns, the gate node and
# the plates, with the supplies further up
set order {{s_p s_n} {out_p out_n} s_p.link s_n.link - - g {a6 b6} {a7 b7} {a8 b8} {a9 b9} vss vdd t - t0 t1 t2 t3 t4 t5
    t6 t7 t8 t9 tb9 tb8 tb7 tb6 wr1 wr2 wb sc vbn vbc}
set widths [dict create vdd 300 vss 300 t 200]
set channel_top [tracks [expr {$rowtop + [um 1]}] $order $widths]

foreach own {p n} {
    lappend a_drops [list s_$own.link $link_x($own) $track_y(s_$own)]
    contact via3 $link_x($own) $track_y(s_$own) 36
}

lassign [place_mims [expr {$channel_top + [um 3]}] $a_drops] b_drops mim_top
set cell_top [expr {$mim_top + [um 1]}]
foreach item $port_up {
    lassign $item net x y
    rect metal4 [expr {$x-50}] $y [expr {$x+50}] $cell_top
}
channel $a_drops $b_drops $order {vdd vss vbn vbc t9 t8 t7 t6 t5 t4 t3 t2 t1 t0} {} $row_left ""
flush_contacts
save nqc_ilfd
array set half_y [array get track_y]
array set half_w [array get track_w]
array set half_x [array get track_x]
set half_left $row_left
set half_right $row_right
set inj_x [lindex $port_up 0 1]

# enable and bias mirror
set current nqc_divider_bias
load $current
row_start
set cursor [um 2]
array unset track_y
array unset track_w
array unset track_x
rail_tap
mos $nfet {*}$size(enable_n) 1 {en_b en vss}
mos $pfet {*}$size(enable_p) 1 {en_b en vdd} vdd
mos $pfet {*}$size(mirror_in) 1 {ib ib vdd} vdd
mos $pfet {*}$size(mirror_out) 1 {pm ib vdd} vdd
mos $pfet {*}$size(mirror_switch) 1 {vbc en_b pm} vdd
resistor $size(mirror_resistor) {vbc vbn}
mos $nfet {*}$size(mirror_diode) 1 {vbn vbn vss}
mos $nfet {*}$size(mirror_off) 1 {vbn en_b vss}
rail_tap
set bias_end $cursor
rect metal1 [um 1] -69 $bias_end 29
set bias_order {en_b pm ib en vbn vbc vdd vss}
set bias_top [tracks [expr {$rowtop + [um 1]}] $bias_order [dict create vdd 300 vss 300]]
channel $drops {} $bias_order {en ib} {vdd vss vbn vbc} 0 [expr {$bias_end + [um 1]}]
flush_contacts
save nqc_divider_bias

# top: q mirrors i about the x axis, with a contacted substrate strip between them
set current nqc_divider_pair
load $current
set contacts {}
set lift [um 3]
set shift [expr {-$half_left}]
getcell nqc_ilfd child 0 0 parent $shift $lift
getcell nqc_ilfd v child 0 0 parent $shift [expr {-$lift}]
set strap_x [dict create vss [um -2] vdd [um -3.5] vbc [um -5] vbn [um -6]]
set strap_w [dict create vss 200 vdd 200 vbc 100 vbn 100]
set bias_x [expr {[um -8] - $bias_end - [um 1]}]
set bias_y [expr {-$bias_top / 2}]
getcell nqc_divider_bias child 0 0 parent $bias_x $bias_y
set edge [expr {$bias_x - [um 1]}]

foreach net {vss vdd vbc vbn} {
    set x [dict get $strap_x $net]
    set half [expr {[dict get $strap_w $net] / 2}]
    set ys [list [expr {$lift + $half_y($net)}] [expr {-$lift - $half_y($net)}] [expr {$bias_y + $track_y($net)}]]
    rect metal3 [expr {$x-$half}] [expr {[tcl::mathfunc::min {*}$ys] - 150}] [expr {$x+$half}] [expr {[tcl::mathfunc::max {*}$ys] + 150}]
    foreach y [lrange $ys 0 1] {
        rect metal4 [expr {$x-$half}] [expr {$y - $half_w($net)/2}] 0 [expr {$y + $half_w($net)/2}]
        contact via3 $x $y 36
    }
    set y [lindex $ys 2]
    rect metal4 [expr {$bias_x + $bias_end}] [expr {$y - $track_w($net)/2}] [expr {$x+$half}] [expr {$y + $track_w($net)/2}]
    contact via3 $x $y 36
}

# substrate strip on the axis between the two dividers, tied to the vss strap
set strip_left [expr {[dict get $strap_x vss] - 50}]
set strip_right [expr {$shift + $half_right}]
rect psubstratepdiff $strip_left -50 $strip_right 50
rect locali $strip_left -50 $strip_right 50
rect metal1 $strip_left -50 $strip_right 50
lappend contacts [list psubstratepcontact [expr {$strip_left + 50}] -17 [expr {$strip_right - 50}] 17]
lappend contacts [list viali [expr {$strip_left + 50}] -17 [expr {$strip_right - 50}] 17]
stack [dict get $strap_x vss] 0 1 3

# ports
proc port_label {name layer x y} {
    box [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    paint $layer
    label $name c $layer
    port make
}
foreach {net i q} {out_p i_p q_p out_n i_n q_n
        t9 trim_i9 trim_q9 t8 trim_i8 trim_q8 t7 trim_i7 trim_q7 t6 trim_i6 trim_q6 t5 trim_i5 trim_q5
        t4 trim_i4 trim_q4 t3 trim_i3 trim_q3 t2 trim_i2 trim_q2 t1 trim_i1 trim_q1 t0 trim_i0 trim_q0} {
    set x [expr {$shift + [lindex $half_x($net) 0] + 40}]
    if {[string match t* $net]} {
        foreach y [list [expr {$lift + $half_y($net)}] [expr {-$lift - $half_y($net)}]] {
            rect metal4 $edge [expr {$y - 50}] 0 [expr {$y + 50}]
        }
        set x [expr {$edge + 40}]
    }
    port_label $i metal4 $x [expr {$lift + $half_y($net)}]
    port_label $q metal4 $x [expr {-$lift - $half_y($net)}]
}
port_label inj_i metal4 [expr {$shift + $inj_x}] [expr {$lift + $cell_top - 40}]
port_label inj_q metal4 [expr {$shift + $inj_x}] [expr {-$lift - $cell_top + 40}]
foreach net {en ib} {
    set y [expr {$bias_y + $track_y($net)}]
    rect metal4 $edge [expr {$y - 50}] $bias_x [expr {$y + 50}]
    port_label $net metal4 [expr {$edge + 40}] $y
}
port_label vdd metal3 [dict get $strap_x vdd] [expr {$bias_y + $track_y(vdd)}]
port_label vss metal3 [dict get $strap_x vss] [expr {$bias_y + $track_y(vss)}]
flush_contacts
save nqc_divider_pair

select top cell
puts "nqc_divider_pair bbox [box values]"
gds write $root/build/gds/nqc_divider_pair.gds
quit -noprompt
