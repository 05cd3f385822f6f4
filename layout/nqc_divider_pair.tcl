# coordinates are internal units of 5 nm, devices from the kit's own generators
units internal
snap internal
drc off
set root [pwd]
# cells are rebuilt from nothing, since load would read an earlier run back
file delete -force build/layout
file mkdir build/layout build/gds
cd build/layout

set pitch 180
set gap 280
set pad 100

proc um {value} { return [expr {int(round($value * 200.0))}] }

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

# row of devices, every terminal raised to a drop on metal3

proc row_start {x} {
    global cursor drops rowtop placed contacts
    set cursor $x
    set drops {}
    set rowtop 0
    set placed {}
    set contacts {}
}

proc place {cell width_needed} {
    global cursor gap geometry
    lassign $geometry($cell,extent) x1 y1 x2 y2
    lassign $geometry($cell,bbox) bx1 by1 bx2 by2
    set half [expr {max(($x2 - $x1) / 2, $width_needed / 2)}]
    set centre [expr {$cursor + $half}]
    getcell $cell child 0 0 parent $centre [expr {-$by1}]
    set cursor [expr {$centre + $half + $gap}]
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
    global geometry
    lassign $geometry($cell,bbox) bx1 by1 bx2 by2
    global contacts
    rect locali [expr {$ox+$bx1}] -17 [expr {$ox+$bx2}] 17
    lappend contacts [list viali [expr {$ox+$bx1+20}] -17 [expr {$ox+$bx2-20}] 17]
}

proc mos {type w l nf nets {body rail}} {
    global pitch geometry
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

    # drop positions
    if {$single} {
        set x_sd [expr {$ox - $pitch}]
        set x_g $ox
        set x_b [expr {$ox + $pitch}]
    } else {
        set x_s [expr {$ox - $pitch}]
        set x_g $ox
        set x_d [expr {$ox + $pitch}]
        set x_b [expr {$ox + 2 * $pitch}]
    }

    # source and drain
    set ylo [expr {$oy + [lindex $strips 0 1]}]
    set yhi [expr {$oy + [lindex $strips 0 2]}]
    if {$nf == 1 && !$single} {
        set xs [expr {$ox + [lindex $strips 0 0]}]
        set xd [expr {$ox + [lindex $strips 1 0]}]
        set ym [expr {($ylo + $yhi) / 2}]
        rect metal1 $x_s [expr {$ym-23}] $xs [expr {$ym+23}]
        rect metal1 $xd [expr {$ym-23}] $x_d [expr {$ym+23}]
        stack $x_s $ym 1 3
        stack $x_d $ym 1 3
        drop $source $x_s $ym
        drop $drain $x_d $ym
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
                    set xc [expr {$ox + [lindex $s 0]}]
                    contact via1 $xc $y 32
                    set xmin [expr {min($xmin, $xc)}]
                    set xmax [expr {max($xmax, $xc)}]
                }
                incr index
            }
            rect metal2 [expr {$xmin-50}] [expr {$y-40}] [expr {$xmax+50}] [expr {$y+40}]
            stack $x_drop $y 2 3
            drop $net $x_drop $y
        }
    }

    # gate bars, the bottom one joined on the left when the generator alternates contacts
    set bar_top [expr {$oy + [lindex $top 0 1]}]
    set xmin [expr {$x_g - 50}]
    set xmax [expr {$x_g + 50}]
    foreach p $top {
        set xmin [expr {min($xmin, $ox + [lindex $p 0] - 29)}]
        set xmax [expr {max($xmax, $ox + [lindex $p 0] + 29)}]
    }
    if {[llength $bottom] > 0} {
        set bar_bottom [expr {$oy + [lindex $bottom 0 1]}]
        set side2 [expr {$ox + [lindex $strips 0 0] - 32 - 30}]
        set side1 [expr {$side2 - 40}]
        set bmax $side2
        foreach p $bottom { set bmax [expr {max($bmax, $ox + [lindex $p 0] + 29)}] }
        rect metal1 $side1 [expr {$bar_bottom-23}] $bmax [expr {$bar_bottom+23}]
        rect metal1 $side1 [expr {$bar_bottom-23}] $side2 [expr {$bar_top+23}]
        set xmin [expr {min($xmin, $side1)}]
    }
    rect metal1 $xmin [expr {$bar_top-23}] $xmax [expr {$bar_top+23}]
    set y_g [expr {$bar_top + 70}]
    stack $x_g $y_g 1 3
    drop $gate $x_g $y_g

    # body
    lassign $geometry($cell,bbox) bx1 by1 bx2 by2
    if {$body eq "rail"} {
        ring_to_rail $cell $ox
    } else {
        set y_ring [expr {$oy + $by2}]
        if {$x_b > $ox + $bx2 - 60} {
            rect locali [expr {$ox+$bx2-17}] [expr {$y_ring-17}] [expr {$x_b+25}] [expr {$y_ring+17}]
        }
        rect locali [expr {$x_b-25}] [expr {$y_ring-25}] [expr {$x_b+25}] [expr {$y_ring+25}]
        stack $x_b $y_ring 0 3
        drop $body $x_b $y_ring
    }
}

# resistor, upright; the lower terminal turns right on metal2 to clear the upper drop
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
    set x_right [expr {$ox + $pitch}]
    rect metal2 $ox [expr {$y_low-50}] $x_right [expr {$y_low+50}]
    stack $x_right $y_low 2 3
    drop $lower $x_right $y_low
    ring_to_rail $cell $ox
}

# varactor: gate on top, n-well taps joined by the generator's metal1 and taken right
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
    set x_w [expr {$ox + $pitch}]
    rect metal1 $ox [expr {$oy-50}] $x_w [expr {$oy+50}]
    stack $x_w $oy 1 3
    drop $well $x_w $oy

    # the generator leaves the gate contact within 0.15 um of the well edge (varac.5)
    lassign [lindex [layer_rects $cell nwell] 0] x1 y1 x2 y2
    set poly_top $y2
    foreach r [layer_rects $cell poly] { set poly_top [expr {max($poly_top, [lindex $r 3] + 30)}] }
    rect nwell [expr {$ox+$x1}] [expr {$oy+$y1}] [expr {$ox+$x2}] [expr {$oy+$poly_top}]
}

# rail tap to the vss track
proc rail_tap {} {
    global cursor gap pitch
    set x [expr {$cursor + $pitch}]
    stack $x 0 1 3
    drop vss $x 0
    set cursor [expr {$x + $pitch + $gap}]
}

# mims in a row above the channel: both plates leave downwards, the top plate through metal4
proc mim {side nets} {
    global cursor gap mims geometry
    set cell [device nqc_dev_mim_[string map {. p} $side] sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
    lassign $geometry($cell,extent) x1 y1 x2 y2
    set ox [expr {$cursor - $x1}]
    set cursor [expr {$ox + $x2 + 2 * $gap}]
    lappend mims [list $cell $ox $nets]
}

proc place_mims {base a_drops} {
    global mims geometry pitch pad
    set b_drops {}
    foreach item $mims {
        lassign $item cell ox nets
        lassign $nets top_net bottom_net
        lassign $geometry($cell,extent) x1 y1 x2 y2
        set oy [expr {$base - $y1}]
        getcell $cell child 0 0 parent $ox $oy
        set cx1 1000000
        set cx2 -1000000
        set cy1 1000000
        foreach r [layer_rects $cell mimcap] {
            lassign $r a b c d
            set cx1 [expr {min($cx1,$a)}]
            set cx2 [expr {max($cx2,$c)}]
            set cy1 [expr {min($cy1,$b)}]
        }
        set y_t [expr {$base - [um 2.0]}]
        set centre [expr {$ox + ($cx1 + $cx2) / 2}]
        set x_bottom [free_x [expr {$ox+$x1+60}] [expr {$ox+$x2-60}] [expr {$ox+$x2-100}] $bottom_net $a_drops {}]
        set x_top [free_x [expr {$ox+$x1-200}] [expr {$x_bottom-[um 1.8]}] $centre $top_net $a_drops {}]
        set x_anchor [expr {max($ox+$cx1+60, min($ox+$cx2-60, $x_top))}]
        rect metal4 [expr {$x_anchor-50}] [expr {$oy+$cy1+60}] [expr {$x_anchor+50}] $y_t
        rect metal4 [expr {$x_anchor-50}] [expr {$y_t-50}] [expr {$x_top+50}] [expr {$y_t+50}]
        stack $x_top $y_t 2 4
        lappend b_drops [list $top_net $x_top $y_t]
        rect metal3 [expr {$x_bottom-50}] [expr {$oy+$y1+20}] [expr {$x_bottom+50}] $y_t
        stack $x_bottom $y_t 2 3
        lappend b_drops [list $bottom_net $x_bottom $y_t]
    }
    return $b_drops
}

# a place on a plate's lower edge whose via stack clears every metal3 drop rising past its track
proc free_x {xmin xmax prefer net a_drops avoid} {
    global pitch track_y
    set best ""
    for {set x $xmin} {$x <= $xmax} {incr x 10} {
        if {$avoid ne "" && abs($x - $avoid) < $pitch} { continue }
        set clear 1
        foreach d $a_drops {
            lassign $d n xa ya
            if {abs($xa - $x) < 170 && $track_y($net) < $track_y($n) + 170} { set clear 0; break }
        }
        if {$clear && ($best eq "" || abs($x - $prefer) < abs($best - $prefer))} { set best $x }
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

# one coarse bit: switch, the inverse of its bit, and the two plate returns
proc bank {bit} {
    global nfet pfet
    lassign [dict get {9 {4 4} 8 {4 2} 7 {4 1} 6 {2 1}} $bit] w nf
    mos $pfet 1 0.15 1 [list tb$bit t$bit vdd] vdd
    mos $nfet 0.5 0.15 1 [list tb$bit t$bit vss]
    resistor 21.54 [list a$bit tb$bit] xhigh
    mos $nfet $w 0.15 $nf [list a$bit t$bit b$bit]
    resistor 21.54 [list b$bit tb$bit] xhigh
}

proc varactors {side order} {
    foreach bit $order {
        lassign [dict get {5 {8 1} 4 {4 1} 3 {2 1} 2 {1 1} 1 {1 0.5} 0 {1 0.25}} $bit] w l
        varactor $w $l [list t$bit s_$side]
    }
}

# half cell, one divider
set current nqc_ilfd
load $current
row_start [um 2]
rail_tap
resistor 21 {vbc g}
resistor 27 {sc vss}
bank 9
bank 8
varactors p {0 1 2 3 4 5}

# the halves mirror about the tail, p left and n right, in place of a common-centroid interleave:
# out_p and out_n then never share a stretch of track and each runs half the row, which took
# about 60 fF off every tank node; the colpitts pfets keep an n-well each on their tank node
mos $nfet_lvt 2 0.5 4 {wb out_p wb}
mos $pfet_lvt 21 0.5 10 {out_p s_p out_p} out_p
mos $nfet_lvt 21 0.5 10 {sc s_p sc}
mos $nfet 5 0.15 8 {out_p vdd s_p}
mos $nfet_lvt 4 0.15 4 {s_p g t}
mos $nfet 11 0.5 10 {t vbn vss}
mos $nfet_lvt 4 0.15 4 {s_n g t}
mos $nfet 5 0.15 8 {out_n vdd s_n}
mos $nfet_lvt 21 0.5 10 {sc s_n sc}
mos $pfet_lvt 21 0.5 10 {out_n s_n out_n} out_n
mos $nfet_lvt 2 0.5 4 {wb out_n wb}

varactors n {5 4 3 2 1 0}
bank 7
bank 6

# 81 um of plate-bias resistor drawn as three 27 um pieces in series
resistor 27 {vdd wr1}
resistor 27 {wr1 wr2}
resistor 27 {wr2 wb}
resistor 27 {wb vss}
rail_tap
set row_end $cursor
rect metal1 [um 1] -69 $row_end 29
set a_drops $drops

# tank nets lowest, so that their drops end first, with a spare micron around them
set order {{s_p s_n} - {out_p out_n} - t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 tb9 tb8 tb7 tb6 wr1 wr2 wb sc
    vbn vbc vdd g t a9 b9 a8 b8 a7 b7 a6 b6 vss inj}
set widths [dict create vdd 300 vss 300 t 200]
set channel_top [tracks [expr {$rowtop + [um 1]}] $order $widths]

# mims above the channel, each tank node's bank over its own half
set mims {}
set mim_list {
    8.58 {out_p a9} 6.07 {out_p a8} 4.29 {out_p a7} 3.03 {out_p a6} 3.873 {out_p vss}
    22 {t vss} 10 {inj g} 22 {t vss}
    3.873 {out_n vss} 3.03 {out_n b6} 4.29 {out_n b7} 6.07 {out_n b8} 8.58 {out_n b9}
}
set cursor 0
foreach {side nets} $mim_list { mim $side $nets }
set shift [expr {($row_end - $cursor) / 2}]
set moved {}
foreach item $mims { lset item 1 [expr {[lindex $item 1] + $shift}]; lappend moved $item }
set mims $moved
set b_drops [place_mims [expr {$channel_top + [um 3]}] $a_drops]
channel $a_drops $b_drops $order {vdd vss vbn vbc inj t9 t8 t7 t6 t5 t4 t3 t2 t1 t0} {} 0 ""
flush_contacts
save nqc_ilfd
array set half_y [array get track_y]
array set half_w [array get track_w]
array set half_x [array get track_x]

# enable and bias mirror
set current nqc_divider_bias
load $current
row_start [um 2]
array unset track_y
array unset track_w
array unset track_x
rail_tap
mos $nfet 0.42 0.15 1 {en_b en vss}
mos $pfet 0.84 0.15 1 {en_b en vdd} vdd
mos $pfet 4 0.5 1 {ib ib vdd} vdd
mos $pfet 8 0.5 1 {pm ib vdd} vdd
mos $pfet 2 0.15 1 {vbc en_b pm} vdd
resistor 2 {vbc vbn}
mos $nfet 2 0.5 1 {vbn vbn vss}
mos $nfet 0.42 0.15 1 {vbn en_b vss}
rail_tap
set bias_end $cursor
rect metal1 [um 1] -69 $bias_end 29
set bias_order {en_b pm ib en vbn vbc vdd vss}
set bias_top [tracks [expr {$rowtop + [um 1]}] $bias_order [dict create vdd 300 vss 300]]
channel $drops {} $bias_order {en ib} {vdd vss vbn vbc} 0 [expr {$bias_end + [um 1]}]
flush_contacts
save nqc_divider_bias

# top: q mirrors i about the x axis
set current nqc_divider_pair
load $current
set contacts {}
set lift [um 2]
getcell nqc_ilfd child 0 0 parent 0 $lift
getcell nqc_ilfd v child 0 0 parent 0 [expr {-$lift}]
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

# ports
proc port_label {name layer x y} {
    box [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    paint $layer
    label $name c $layer
    port make
}
foreach {net i q} {inj inj_i inj_q out_p i_p q_p out_n i_n q_n
        t9 trim_i9 trim_q9 t8 trim_i8 trim_q8 t7 trim_i7 trim_q7 t6 trim_i6 trim_q6 t5 trim_i5 trim_q5
        t4 trim_i4 trim_q4 t3 trim_i3 trim_q3 t2 trim_i2 trim_q2 t1 trim_i1 trim_q1 t0 trim_i0 trim_q0} {
    set x [expr {[lindex $half_x($net) 0] + 40}]
    if {[string match t* $net] || $net eq "inj"} {
        foreach y [list [expr {$lift + $half_y($net)}] [expr {-$lift - $half_y($net)}]] {
            rect metal4 $edge [expr {$y - 50}] 0 [expr {$y + 50}]
        }
        set x [expr {$edge + 40}]
    }
    port_label $i metal4 $x [expr {$lift + $half_y($net)}]
    port_label $q metal4 $x [expr {-$lift - $half_y($net)}]
}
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
