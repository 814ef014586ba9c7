# Magic batch script: draws the mixer core (cells/mixer_core.sp) into build/layout/.
# Devices come from the kit's generators. Every device terminal drops on met3 to a
# horizontal met2 track of its net, so a block is a row of devices over its tracks;
# only the switches reach P and their banks on stacked metal of their own.

# Run from the project's root; Magic saves cells by name in the working folder.
# Cells left there by an earlier run would be loaded and drawn over, so they go.
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag] mixer_core.gds
snap internal

# ---------------------------------------------------------------- drawing helpers
proc f {v} { format %.3fum [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}

# contact of size w x h centred on x y, with both metals around it
proc via {cut below above x y w h {pad 0.06}} {
    rect $below [expr {$x-$w/2-$pad}] [expr {$y-$h/2-$pad}] [expr {$x+$w/2+$pad}] [expr {$y+$h/2+$pad}]
    rect $above [expr {$x-$w/2-$pad}] [expr {$y-$h/2-$pad}] [expr {$x+$w/2+$pad}] [expr {$y+$h/2+$pad}]
    rect $cut [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]
}

# A long contact is drawn as a row of short ones, because Magic's resistance
# extraction joins the two metals of one contact at a single point: one long
# contact would carry all of its current through its middle.
proc vias {cut below above x1 y1 x2 y2 {pad 0.065} {step 1.0} {gap 0.3}} {
    rect $below [expr {$x1-$pad}] [expr {$y1-$pad}] [expr {$x2+$pad}] [expr {$y2+$pad}]
    rect $above [expr {$x1-$pad}] [expr {$y1-$pad}] [expr {$x2+$pad}] [expr {$y2+$pad}]
    set along [expr {$x2 - $x1 >= $y2 - $y1}]
    set len [expr {$along ? $x2 - $x1 : $y2 - $y1}]
    set n [expr {max(1, int(($len + $gap) / ($step + $gap)))}]
    set piece [expr {($len - ($n - 1)*$gap) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {($along ? $x1 : $y1) + $i*($piece + $gap)}]
        if {$along} {
            rect $cut $a $y1 [expr {$a + $piece}] $y2
        } else {
            rect $cut $x1 $a $x2 [expr {$a + $piece}]
        }
    }
}

# The generators draw at the origin of the cell being edited, so each device size
# gets a cell of its own, placed centred on x y.
proc gen {device x y params} {
    global current
    set name [string map {. p - m} [join [list [string range $device 14 end] {*}[dict values $params]] _]]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box 0 0 0 0
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
        save $name
        load $current -silent
    }
    box 0 0 0 0
    getcell $name child 0 0 parent [f $x] [f $y]
}

proc edit {name} {
    global current
    set current $name
    load $name -silent
}

proc label_on {name layer x y} {
    box [f [expr {$x-0.1}]] [f [expr {$y-0.1}]] [f [expr {$x+0.1}]] [f [expr {$y+0.1}]]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- tracks
# track(net) is {y width}; the row's devices record where their risers land.
proc tracks {y0 dir list} {
    global track landing
    array unset track
    array unset landing
    set y $y0
    foreach {net width} $list {
        set track($net) [list [expr {$y + $dir*$width/2}] $width]
        set landing($net) {}
        set y [expr {$y + $dir*($width + 0.7)}]
    }
    return $y
}

proc riser_width {net} {
    switch -glob $net {
        bb* {return 1.4}
        bank1 - ph - vss - vdd {return 1.0}
        default {return 0.4}
    }
}

# met3 from a met2 terminal at x y down or up to the net's track
proc drop {net x y {h 0.4}} {
    global track landing
    lassign $track($net) ty tw
    set w [riser_width $net]
    via via2 m2 m3 $x $y [expr {$w - 0.12}] [expr {max(0.28, $h - 0.12)}]
    rect m3 [expr {$x-$w/2}] $y [expr {$x+$w/2}] $ty
    via via2 m2 m3 $x $ty [expr {$w - 0.12}] [expr {max(0.28, $tw - 0.2)}]
    lappend landing($net) $x
}

proc draw_tracks {{extend {}}} {
    global track landing
    foreach net [array names track] {
        lassign $track($net) y w
        if {[llength $landing($net)] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$landing($net)] - 1.5}]
        set x2 [expr {[tcl::mathfunc::max {*}$landing($net)] + 1.5}]
        if {[dict exists $extend $net]} {
            set x1 [expr {min($x1, [tcl::mathfunc::min {*}[dict get $extend $net]])}]
            set x2 [expr {max($x2, [tcl::mathfunc::max {*}[dict get $extend $net]])}]
        }
        rect m2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]
    }
}

# ---------------------------------------------------------------- one MOSFET
# Fingers stand vertical. Outer source/drain stripes join on a met2 bar in the
# upper half, inner ones on a bar in the lower half; both bars leave to the right.
# The gate contacts, interleaved top and bottom at l = 0.15, join on met1 bars that
# meet on met2 left of the guard ring. dir is -1 when the tracks lie below the row.
proc mos {x device w l nf outer gate inner body y dir} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set p [string match *pfet* $device]
    set pitch [expr {$l < 0.5 ? $l + 0.33 : $l + 0.29}]
    set diff [expr {$nf*$pitch/2 + 0.145}]
    set ring [expr {$diff + 0.51}]
    set g1 [expr {$w/2 + ($p ? 0.205 : 0.16)}]
    set r1 [expr {$w/2 + ($p ? 0.715 : 0.67)}]
    set pad [expr {max($l/2 - 0.02, 0.145)}]
    set wg [riser_width $gate]
    set wo [riser_width $outer]
    set wi [riser_width $inner]
    set xg [expr {$x + 0.06 + $wg/2}]
    set xc [expr {$xg + $wg/2 + 0.7 + $ring}]
    set xo [expr {$xc + $ring + 0.7 + $wo/2}]
    set xi [expr {$xo + $wo/2 + 0.6 + $wi/2}]

    gen sky130_fd_pr__$device $xc $y [list w $w l $l nf $nf guard 1 viagb 100 viagt 100 viagl 0 viagr 0]

    # gate bars and their join
    set xf0 [expr {$xc - ($nf-1)*$pitch/2}]
    set xf1 [expr {$xc + ($nf-1)*$pitch/2}]
    foreach s {1 -1} {
        set yb [expr {$y + $s*($g1 + 0.115)}]
        rect m1 $xg [expr {$yb-0.115}] [expr {$xf1+$pad}] [expr {$yb+0.115}]
        via via1 m1 m2 $xg $yb 0.26 0.26 0.1
    }
    rect m2 [expr {$xg-0.2}] [expr {$y-$g1-0.3}] [expr {$xg+0.2}] [expr {$y+$g1+0.3}]

    # source/drain bars
    set b1 [expr {$w >= 2 ? 0.3 : 0.12}]
    set b2 [expr {$w >= 2 ? $w/2 - 0.15 : $w/2 - 0.04}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$xc + ($j - $nf/2.0)*$pitch}]
        set s [expr {$j % 2 ? -1 : 1}]
        set ya [expr {$y + $s*$b1}]
        set yb [expr {$y + $s*$b2}]
        rect m1 [expr {$xs-0.16}] $ya [expr {$xs+0.16}] $yb
        rect via1 [expr {$xs-0.13}] [expr {($ya+$yb)/2 - ($b2-$b1)/2 + 0.04}] [expr {$xs+0.13}] [expr {($ya+$yb)/2 + ($b2-$b1)/2 - 0.04}]
    }
    set xl [expr {$xc - $nf*$pitch/2 - 0.2}]
    rect m2 $xl [expr {$y+$b1+0.02}] [expr {$xo+$wo/2+0.06}] [expr {$y+$b2-0.02}]
    rect m2 $xl [expr {$y-$b1-0.02}] [expr {$xi+$wi/2+0.06}] [expr {$y-$b2+0.02}]

    # body tap on the ring side that faces the tracks
    set yr [expr {$y + $dir*($r1 + 0.115)}]
    via via1 m1 m2 $xc $yr 0.26 0.26 0.06
    rect m2 [expr {$xc-0.19}] [expr {$yr-0.19}] [expr {$xc+0.85}] [expr {$yr+0.19}]

    drop $gate $xg $y
    drop $outer $xo [expr {$y + ($b1+$b2)/2}] [expr {$b2-$b1-0.04}]
    drop $inner $xi [expr {$y - ($b1+$b2)/2}] [expr {$b2-$b1-0.04}]
    drop $body [expr {$xc+0.6}] $yr 0.38
    return [list [expr {$xi + $wi/2 + 0.06}] $xo $xi]
}

# high-resistance poly, vertical; one end drops straight, the other jogs right
proc res {x l lower upper y} {
    set l [expr {double($l)}]
    set xc [expr {$x + 0.8}]
    gen sky130_fd_pr__res_high_po_0p35 $xc $y [list l $l guard 0]
    set e [expr {$l/2 + 1.0}]
    foreach {s net dx} [list -1 $lower 0 1 $upper 1.6] {
        set ye [expr {$y + $s*$e}]
        rect m1 [expr {$xc-0.19}] [expr {$ye-0.9}] [expr {$xc+0.19}] [expr {$ye+0.9}]
        via via1 m1 m2 $xc $ye 0.26 1.4 0.06
        set yd [expr {$ye + ($s < 0 ? -1.2 : 0)}]
        rect m2 [expr {$xc-0.2}] $ye [expr {$xc+$dx+0.2}] [expr {$ye+0.2}]
        rect m2 [expr {$xc+$dx-0.2}] [expr {min($ye,$yd)-0.2}] [expr {$xc+$dx+0.2}] [expr {max($ye,$yd)+0.2}]
        drop $net [expr {$xc+$dx}] $yd
    }
    return [expr {$xc + 2.5}]
}

# ---------------------------------------------------------------- the switch
# The switch sits in the slice's inner corner, under the tracks. Its P stripes join
# on a met2 bar in the lower half, its bb stripes on one in the upper half, as in
# mos, but each bar carries met3 and met4 over it: P leaves to the left towards the
# hub, bb rises on a met4 strap over the tracks into the bank plane. The gate bars
# meet on the right, where the gate and body drop to their tracks.
proc mixer_switch {x y} {
    set w 3.5
    set nf 20
    set pitch 0.48
    set ring [expr {$nf*$pitch/2 + 0.655}]
    set xc [expr {$x + $ring}]
    set xf0 [expr {$xc - ($nf-1)*$pitch/2}]
    set xl [expr {$xc - $nf*$pitch/2 - 0.2}]
    set xr [expr {$xc + $nf*$pitch/2 + 0.2}]
    set xg [expr {$xc + $ring + 0.9}]
    set g1 [expr {$w/2 + 0.16}]
    set b1 0.3
    set b2 [expr {$w/2 - 0.15}]

    gen sky130_fd_pr__nfet_01v8_lvt $xc $y [list w $w l 0.15 nf $nf guard 1 viagb 100 viagt 100 viagl 0 viagr 0]

    # gate bars and their join
    foreach s {1 -1} {
        set yb [expr {$y + $s*($g1 + 0.115)}]
        rect m1 [expr {$xf0 - 0.145}] [expr {$yb-0.115}] $xg [expr {$yb+0.115}]
        via via1 m1 m2 $xg $yb 0.26 0.26 0.1
    }
    rect m2 [expr {$xg-0.2}] [expr {$y-$g1-0.3}] [expr {$xg+0.2}] [expr {$y+$g1+0.3}]

    # stripes, bb on even ones above, P on odd ones below
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$xc + ($j - $nf/2.0)*$pitch}]
        set s [expr {$j % 2 ? -1 : 1}]
        rect m1 [expr {$xs-0.16}] [expr {$y + $s*$b1}] [expr {$xs+0.16}] [expr {$y + $s*$b2}]
        rect via1 [expr {$xs-0.13}] [expr {$y + $s*($b1+0.04)}] [expr {$xs+0.13}] [expr {$y + $s*($b2-0.04)}]
    }

    # bars with met3 and met4 over them
    foreach {x1 s} [list 0 -1 $xl 1] {
        set ya [expr {$y + $s*($b1+0.02)}]
        set yb [expr {$y + $s*($b2-0.02)}]
        rect m2 $x1 [expr {min($ya,$yb)}] $xr [expr {max($ya,$yb)}]
        vias via2 m2 m3 [expr {$x1+0.12}] [expr {min($ya,$yb)+0.06}] [expr {$xr-0.12}] [expr {max($ya,$yb)-0.06}] 0.06
        vias via3 m3 m4 [expr {$x1+0.13}] [expr {min($ya,$yb)+0.065}] [expr {$xr-0.13}] [expr {max($ya,$yb)-0.065}]
    }

    # body tap on the ring's upper side
    set yr [expr {$y + $w/2 + 0.785}]
    via via1 m1 m2 $xc $yr 0.26 0.26 0.06
    rect m2 [expr {$xc-0.19}] [expr {$yr-0.19}] [expr {$xc+0.85}] [expr {$yr+0.19}]

    drop ph $xg $y
    drop vss [expr {$xc+0.6}] $yr 0.38

    # The hub arm spans P's bar and the gate bar below it, 1.8 um, because P's bar
    # alone is only 1.3 um tall on the short fingers.
    return [list [expr {$y-$g1-0.23}] [expr {$y-$b1-0.02}] $xg [expr {$y+$b1+0.02}]]
}

# ---------------------------------------------------------------- one slice
# Unit pitch of the kit's MIM array; capacitor grid of 10 by 11, its corner at
# column 0, row 0 next to the switch. Bank 5 takes columns 0-4 of rows 0-2, bank 1
# the rest but the last four units of row 10.
set pitch_x 33.06
set pitch_y 31.6
set cols 10

proc slice {} {
    global pitch_x pitch_y cols slice_track track landing
    edit mixer_core_slice
    set ysw 4.7
    tracks [expr {$ysw + 5.6}] 1 {vss 2.0 vdd 2.0 vcm 0.6 pre 0.6 bw_sel 0.6 lob 0.8 ph 1.2 bb 2.0 bank1 1.5}
    array set slice_track [array get track]
    set top [expr {[lindex $track(bank1) 0] + 0.75}]
    set y [expr {$top + 17.0}]

    # switch below the tracks, nearest P
    lassign [mixer_switch 0.5 $ysw] p_low p_high xgate ybb0

    # switch to its bank on a met4 strap over the tracks, tied to the bb track too
    lassign $track(bb) ybb
    rect m4 0.5 $ybb0 [expr {$xgate + 1.0}] [expr {$ybb - 0.9}]
    via via2 m2 m3 6.25 $ybb 3.8 1.6
    via via3 m3 m4 6.25 $ybb 3.8 1.6 0.08
    lappend landing(bb) 6.25

    # drivers, precharge, resistors and select switch in the row above the tracks
    set x 10.0
    set bbdrops {}
    set x [expr {[lindex [mos $x nfet_01v8 6 0.15 6 vss lob ph vss $y -1] 0] + 1.5}]
    set x [expr {[lindex [mos $x pfet_01v8 6 0.15 12 vdd lob ph vdd $y -1] 0] + 1.5}]
    set x [expr {[lindex [mos $x nfet_01v8 5 0.15 2 vcm pre bb vss $y -1] 0] + 1.5}]
    set x [expr {[res $x 21 vcm bb $y] + 1.5}]
    lassign [mos $x nfet_01v8 5 0.15 10 bb bw_sel bank1 vss $y -1] x xo
    lappend bbdrops $xo
    set x [expr {max($x + 1.5, 5*$pitch_x + 4.0)}]
    lassign [mos $x nfet_01v8 5 0.15 2 bank1 pre vcm vss $y -1] x xb1
    set x [expr {[res [expr {$x+1.5}] 21 vcm bank1 $y] + 1.5}]

    # tracks; the shared ones leave at x = 0 towards the channel
    set xs_right [expr {$cols*$pitch_x + 1.0}]
    set exits {}
    foreach net {vss vdd vcm pre bw_sel lob} { dict set exits $net 0 }
    dict set exits vss [list 0 $xs_right]
    draw_tracks $exits

    # caps: bottom plates on one met3 sheet, top plates under met4 planes
    set y0 [expr {$y + 16.5}]
    set cy0 [expr {$y0 + 2.0 + 15.0}]
    rect m3 1.0 $y0 $xs_right [expr {$cy0 + 10*$pitch_y + 16.0}]
    proc array_at {c r nx ny} [string map [list CX 16.5 CY $cy0 PX $pitch_x PY $pitch_y] {
        gen sky130_fd_pr__cap_mim_m3_1 [expr {CX + 0.73 + ($c + ($nx-1)/2.0)*PX}] [expr {CY + ($r + ($ny-1)/2.0)*PY}] \
            [list w 30 l 30 nx $nx ny $ny ccov 20 bconnect 0 tconnect 0]
    }]
    array_at 0 0 5 3
    array_at 5 0 5 3
    array_at 0 3 10 7
    array_at 0 10 6 1

    # Top plates join on met4: a strip down each column and a bar in the gap above
    # each unit, both kept clear of the kit's bottom-plate contact at each unit's
    # right edge, which sits on met4 too.
    set bank {}
    foreach {c0 r0 nx ny net} {0 0 5 3 bb 5 0 5 3 bank1 0 3 10 7 bank1 0 10 6 1 bank1} {
        for {set c $c0} {$c < $c0 + $nx} {incr c} {
            for {set r $r0} {$r < $r0 + $ny} {incr r} { dict set bank $c,$r $net }
        }
    }
    dict for {unit net} $bank {
        lassign [split $unit ,] c r
        foreach {dc dr} {-1 0 1 0 0 -1} {
            set key [expr {$c+$dc}],[expr {$r+$dr}]
            set same($dc,$dr) [expr {[dict exists $bank $key] && [dict get $bank $key] eq $net}]
        }
        set xc [expr {16.5 + $c*$pitch_x}]
        set yc [expr {$cy0 + $r*$pitch_y}]
        set ylo [expr {$same(0,-1) || $r == 0 ? $yc - 15.8 : $yc - 14.8}]
        rect m4 [expr {$xc-3.0}] $ylo [expr {$xc+3.0}] [expr {$yc+16.1}]
        set xl [expr {$same(-1,0) ? $xc - $pitch_x/2 : $xc - 3.0}]
        set xr [expr {$same(1,0) ? $xc + $pitch_x/2 : $xc + 3.0}]
        rect m4 $xl [expr {$yc+15.5}] $xr [expr {$yc+16.1}]
    }
    lassign $track(bb) ybb
    lassign $track(bank1) yb1
    rect m4 1.5 [expr {$ybb - 1.0}] [expr {16.5 + 4*$pitch_x + 15.0}] [expr {$cy0 - 15.6}]
    rect m4 [expr {16.5 + 5*$pitch_x - 15.0}] [expr {$yb1 - 0.75}] [expr {16.5 + 9*$pitch_x + 15.0}] [expr {$cy0 - 15.6}]

    # bank taps from met3 risers, between the top track and the row
    set yv [expr {$top + 1.2}]
    foreach xb $bbdrops { via via3 m3 m4 $xb $yv 0.8 0.8 0.08 }
    via via3 m3 m4 $xb1 $yv 0.4 0.8 0.08

    # bottom-plate sheet to vss at both ends of the strip
    lassign $track(vss) yvss
    foreach xu [list 2.0 [expr {$xs_right - 1.5}]] {
        rect m3 [expr {$xu-1.0}] $yvss [expr {$xu+1.0}] [expr {$y0 + 1.0}]
        via via2 m2 m3 $xu $yvss 1.8 1.6
    }
    save mixer_core_slice
    return [list $y0 [expr {$cy0 + 10*$pitch_y + 16.0}] $cy0 $p_low $p_high]
}

# ---------------------------------------------------------------- centring row
# Pair devices split in halves mirrored about the replica; sinks likewise about
# their reference. Dummies close both ends of each group.
proc centre {xleft ytop} {
    global track
    set y0 [tracks $ytop -1 {vdd 2.0 vss 2.0 vcm 0.6 bb0 0.8 bb1 0.8 bb2 0.8 bb3 0.8 ibgm 0.6 en 0.6 enb 0.6 tailq 1.0 taili 1.0 tailr 0.6 nsink 0.6}]
    set y [expr {$y0 - 11.0}]
    set x $xleft
    set rows {
        pfet_01v8     2  0.15 1  enb  en   vdd  vdd
        pfet_01v8     5  1    4  ibgm ibgm vdd  vdd
        pfet_01v8     1  0.15 1  ibgm en   vdd  vdd
        pfet_01v8     6  1    8  tailq ibgm vdd vdd
        pfet_01v8     6  1    4  tailr ibgm vdd vdd
        pfet_01v8_lvt 10 1    2  vdd  vdd  vdd  vdd
        pfet_01v8_lvt 10  1   10 bb0  bb3  tailq tailq
        pfet_01v8_lvt 10  1   10 bb2  bb1  tailq tailq
        pfet_01v8_lvt 10  1   10 bb3  bb2  taili taili
        pfet_01v8_lvt 10  1   10 bb1  bb0  taili taili
        pfet_01v8_lvt 10  1   20 nsink vcm tailr tailr
        pfet_01v8_lvt 10  1   10 bb1  bb0  taili taili
        pfet_01v8_lvt 10  1   10 bb3  bb2  taili taili
        pfet_01v8_lvt 10  1   10 bb2  bb1  tailq tailq
        pfet_01v8_lvt 10  1   10 bb0  bb3  tailq tailq
        pfet_01v8_lvt 10 1    2  vdd  vdd  vdd  vdd
        pfet_01v8     6  1    8  taili ibgm vdd vdd
        nfet_01v8     1  0.15 1  enb  en   vss  vss
        nfet_01v8     1  0.15 1  nsink enb vss  vss
        nfet_01v8_lvt 6  4    1  vss  vss  vss  vss
        nfet_01v8_lvt 6  4    1  bb0  nsink vss vss
        nfet_01v8_lvt 6  4    1  bb1  nsink vss vss
        nfet_01v8_lvt 6  4    1  bb2  nsink vss vss
        nfet_01v8_lvt 6  4    1  bb3  nsink vss vss
        nfet_01v8_lvt 5.95 4  1  nsink nsink vss vss
        nfet_01v8_lvt 5.95 4  1  nsink nsink vss vss
        nfet_01v8_lvt 6  4    1  bb3  nsink vss vss
        nfet_01v8_lvt 6  4    1  bb2  nsink vss vss
        nfet_01v8_lvt 6  4    1  bb1  nsink vss vss
        nfet_01v8_lvt 6  4    1  bb0  nsink vss vss
        nfet_01v8_lvt 6  4    1  vss  vss  vss  vss
    }
    foreach {device w l nf outer gate inner body} $rows {
        set x [expr {[lindex [mos $x $device $w $l $nf $outer $gate $inner $body $y 1] 0] + 1.6}]
    }
    return [list $x [expr {$y - 8.0}]]
}

# ---------------------------------------------------------------- top cell
# Slices sit in the four quadrants around P, mirror images of slice 0, with
# their switches at the inner corner: every branch to P has the same length.
lassign [slice] ysheet ytop cy0 p_low p_high
array set track [array get slice_track]
set v 10.0
set c 1.0
edit mixer_core
set quadrant {0 {0 1 1} 1 {h -1 1} 2 {180 -1 -1} 3 {v 1 -1}}
dict for {k q} $quadrant {
    lassign $q orient sx sy
    box 0 0 0 0
    getcell mixer_core_slice $orient child 0 0 parent [f [expr {$sx*$v}]] [f [expr {$sy*$c}]]
}

# each slice's shared tracks run on into the channel, where met3 risers join
# the top and bottom pairs; the vss riser is the wide middle one
set riser {vss {0 4.0} vdd {3.5 2.0} vcm {-3.0 0.6} pre {5.4 0.6} bw_sel {-4.4 0.6}}
dict for {k q} $quadrant {
    lassign $q orient sx sy
    foreach net [dict keys $riser] {
        lassign $track($net) ty tw
        set yt [expr {$sy*($c + $ty)}]
        rect m2 0 [expr {$yt-$tw/2}] [expr {$sx*$v}] [expr {$yt+$tw/2}]
    }
}
set ybottom [expr {-$c - $ytop - 6.0}]
dict for {net r} $riser {
    lassign $r xr wr
    lassign $track($net) ty tw
    foreach s {1 -1} {
        via via2 m2 m3 $xr [expr {$s*($c + $ty)}] [expr {$wr-0.12}] [expr {$tw-0.2}]
    }
    set y1 [expr {$net eq "vss" ? $c + $ytop : $c + $ty}]
    set y2 [expr {$net in {vss vdd vcm} ? $ybottom : -($c + $ty)}]
    rect m3 [expr {$xr-$wr/2}] $y1 [expr {$xr+$wr/2}] $y2
    label_on $net m3 $xr 0
}

# P hub: an arm of met4 and met5 from each switch's P plates to a bar on the
# axis, the port in its middle
set yp1 [expr {$c + $p_low}]
set yp2 [expr {$c + $p_high}]
dict for {k q} $quadrant {
    lassign $q orient sx sy
    set ya [expr {$sy*$yp1}]
    set yb [expr {$sy*$yp2}]
    rect m4 0 $ya [expr {$sx*($v + 1.0)}] $yb
    rect m5 0 $ya [expr {$sx*($v + 0.5)}] $yb
    set xa [expr {$sx*2.0}]
    set xb [expr {$sx*($v + 0.18)}]
    vias via4 m4 m5 [expr {min($xa,$xb)}] [expr {min($ya,$yb)+0.32}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)-0.32}] 0.32 2.0 0.6
}
foreach layer {m4 m5} { rect $layer -1.6 -$yp2 1.6 $yp2 }
vias via4 m4 m5 -1.28 [expr {0.32-$yp2}] 1.28 [expr {$yp2-0.32}] 0.32 2.0 0.6
label_on p m4 0 0

# vss spine on met4 and met5 over the channel, clear of the hub, and met3 strips
# that join it to the bottom-plate sheets along bank 5
foreach s {1 -1} {
    set yend [expr {$s*($c + $ytop)}]
    set y4 [expr {$s*($yp2 + 0.5)}]
    set y5 [expr {$s*($yp2 + 1.7)}]
    rect m4 -9.5 $y4 9.5 $yend
    rect m5 -9.5 $y5 9.5 $yend
    vias via3 m3 m4 -1.87 [expr {min($y4,$yend)+0.1}] 1.87 [expr {max($y4,$yend)-0.1}] 0.065 2.0
    vias via4 m4 m5 -9.15 [expr {min($y5,$yend)+0.35}] 9.15 [expr {max($y5,$yend)-0.35}] 0.32 2.0 0.6
    set ys1 [expr {$s*($c + $ysheet)}]
    foreach sx {1 -1} {
        rect m3 [expr {$sx*5.5}] $ys1 [expr {$sx*11.5}] $yend
        vias via3 m3 m4 [expr {min($sx*5.7,$sx*9.3)}] [expr {min($ys1,$yend)+0.1}] [expr {max($sx*5.7,$sx*9.3)}] [expr {max($ys1,$yend)-0.1}] 0.065 2.0
    }
}

# per-slice nets, labelled where they are reached from the top cell
lassign $track(lob) ylob
lassign $track(ph) yph
lassign $track(bank1) yb1
dict for {k q} $quadrant {
    lassign $q orient sx sy
    set yl [expr {$sy*($c + $ylob)}]
    rect m2 [expr {$sx*1.0}] [expr {$yl-0.4}] [expr {$sx*$v}] [expr {$yl+0.4}]
    label_on lob$k m2 [expr {$sx*1.2}] $yl
    set xin [expr {$sx*($v + 30.0)}]
    rect m2 [expr {$xin-0.2}] [expr {$sy*($c + $yph)-0.2}] [expr {$xin+0.2}] [expr {$sy*($c + $yph)+0.2}]
    label_on ph$k m2 $xin [expr {$sy*($c + $yph)}]
    set xin [expr {$sx*($v + 100.0)}]
    rect m2 [expr {$xin-0.2}] [expr {$sy*($c + $yb1)-0.2}] [expr {$xin+0.2}] [expr {$sy*($c + $yb1)+0.2}]
    label_on cb1_$k m2 $xin [expr {$sy*($c + $yb1)}]
}

# centring row below the bottom slices, its tracks facing up
lassign [centre -180.0 $ybottom] xend ylow
foreach net {vss vdd vcm} {
    lassign [dict get $riser $net] xr wr
    lassign $track($net) ty tw
    rect m3 [expr {$xr-$wr/2}] $ybottom [expr {$xr+$wr/2}] $ty
    via via2 m2 m3 $xr $ty [expr {$wr-0.12}] [expr {$tw-0.2}]
}
draw_tracks [dict create vdd {3.5} vss {0} vcm {-3.0} en {-180} ibgm {-180}]
label_on en m2 -179.5 [lindex $track(en) 0]
label_on ibgm m2 -179.5 [lindex $track(ibgm) 0]

# banks to the centring row on met5, each strap from the row's riser nearest
# the middle of its bank 5 plane
set ycb5 [expr {$c + $cy0 + $pitch_y}]
set column [expr {$v + 16.5 + 3*$pitch_x}]
set strap [list bb0 [list 1 1 $column] bb1 [list -1 1 -$column] bb2 [list -1 -1 [expr {2*$pitch_x - $column}]] bb3 [list 1 -1 [expr {$column - 2*$pitch_x}]]]
set ystack [expr {[lindex [lsort -real [lmap n [array names track] {lindex $track($n) 0}]] 0] - 2.5}]
dict for {net s} $strap {
    lassign $s sx sy target
    set best {}
    foreach xr $landing($net) {
        if {$best eq {} || abs($xr - $target) < abs($best - $target)} { set best $xr }
    }
    via via3 m3 m4 $best $ystack 0.8 0.8 0.3
    via via4 m4 m5 $best $ystack 1.18 1.18 0.22
    set yb [expr {$sy*$ycb5}]
    via via4 m4 m5 $target $yb 1.18 1.18 0.22
    rect m5 [expr {$best-0.8}] $ystack [expr {$best+0.8}] [expr {$yb+0.8}]
    rect m5 [expr {min($best,$target)-0.8}] [expr {$yb-0.8}] [expr {max($best,$target)+0.8}] [expr {$yb+0.8}]
    label_on $net m5 $best [expr {$ystack + 5.0}]
}

select top cell
save mixer_core
gds write mixer_core.gds
puts "mixer_core: [box values] (internal units)"
quit -noprompt
