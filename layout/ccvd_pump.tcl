# ccvd_pump: four doubler stages, precharge diodes, output blocker and its control.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccvd_pump.tcl
# writes build/layout/ccvd_pump.gds and the cells' .mag files under build/layout/

# sizes, as in cells/ccvd_pump.sp
set fly_nx 2
set fly_ny 14
set sw_n {2 0.5}
set sw_p {4 0.5}
set restore {0.42 0.5}
set boot_n 6
set boot_p 8
set diode {0.42 2}

set out build/layout
file mkdir $out
cd $out

# drawing helpers, in um
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc sq {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
proc hwire {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc mcon {x y} { sq mcon $x $y 0.085; sq metal1 $x $y 0.145 }
proc via1 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
proc via2 {x y} { sq metal2 $x $y 0.25; sq metal3 $x $y 0.25; sq via2 $x $y 0.14 }
proc via3 {x y} { sq metal3 $x $y 0.25; sq metal4 $x $y 0.25; sq via3 $x $y 0.16 }
proc pin {name layer x y} {
    sq $layer $x $y 0.14
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
proc moveby {name dx dy} {
    select cell $name
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
    select clear
}
proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# a kit device centred on (x, y) and flattened into the cell being drawn; the
# generator puts its fixed bounding box at the box corner
proc device {name type w l x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1 {*}$args
    set fb [cellname list property [instance list celldef $name] FIXED_BBOX]
    moveby $name [expr {$x + [lindex $fb 0] * 0.005}] [expr {$y + [lindex $fb 1] * 0.005}]
    select cell $name
    flatten -doinplace
    select clear
}

# mos with its gate contact on one side (up = top): the strips run the other
# way to their tracks and the gate runs to its track. With one gate contact
# the channel sits 0.155 um off the ring's centre, away from the contact.
# Returns the strips' x spans and the ring's corner contact point.
proc mos {name type w l x y up left_y right_y gate_y} {
    if {$up} {
        device $name $type $w $l $x $y botc 0 topc 1
        set s -1
    } else {
        device $name $type $w $l $x $y botc 1 topc 0
        set s 1
    }
    set sl [expr {$x - $l/2.0 - 0.26}]
    set sr [expr {$x - $l/2.0 - 0.03}]
    set dl [expr {$x + $l/2.0 + 0.03}]
    set dr [expr {$x + $l/2.0 + 0.26}]
    # strip end toward the tracks, and the gate contact's edge
    set yend [expr {$y + $s * ($w/2.0 + 0.155)}]
    set ygate [expr {$y - $s * ($w/2.0 + 0.005)}]
    foreach {x1 x2 ty} [list $sl $sr $left_y $dl $dr $right_y] {
        if {$ty eq ""} continue
        rect metal1 $x1 [expr {min($ty, $yend) - 0.15}] $x2 [expr {max($ty, $yend) + 0.15}]
        via1 [expr {($x1 + $x2)/2}] $ty
    }
    if {$gate_y ne ""} {
        vwire metal1 $x [expr {min($ygate, $gate_y) - 0.15}] [expr {max($ygate, $gate_y) + 0.15}] 0.23
        via1 $x $gate_y
    }
    # corner of the ring (plain local interconnect) on the strips' side
    set xg [expr {$x - $l/2.0 - 0.715}]
    set yg [expr {$y + $s * ($w/2.0 + 0.39)}]
    return [list $sl $sr $xg $yg]
}
# tie the ring to the left strip: body on source
proc tie {geom} {
    lassign $geom sl sr xg yg
    sq mcon $xg $yg 0.085
    sq metal1 $xg $yg 0.145
    hwire metal1 $yg [expr {$xg - 0.145}] $sr 0.29
}
# connect a net's tracks with a vertical metal1 at x
proc connect {x ys} {
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire metal1 $x [expr {$y1 - 0.15}] [expr {$y2 + 0.15}]
    foreach y $ys { via1 $x $y }
}

# one doubler stage: input L on the left half of the rail track, output H on
# its right half, so that stages join by abutment
proc draw_stage {} {
    global sw_n sw_p restore boot_n boot_p diode fly_nx fly_ny S
    load pump_stage -silent

    # bottom tracks (metal2), gate tracks above the devices, boosted clock lines;
    # gate nodes kicked in the same window move in opposite directions, so they
    # never run on adjacent tracks
    array set T {topa 6.0 topb 5.4 gna 4.8 gnb 4.2 gpb 3.6 gpa 3.0 lh 2.4 vin 1.8 vss 1.2}
    array set G {gna 15.8 gnb 16.4 gpb 17.0 gpa 17.6 vin 18.2}
    array set K {k1 19.4 k1b 20.0 k2 20.6 k2b 21.2}
    set W $S(width)
    set yc 11.0
    lassign $sw_n wn ln
    lassign $sw_p wp lp
    lassign $restore wr lr

    # nmos switches and restore pair, bodies on L, in the stage's deep n-well
    foreach {name w l x drain gate} [list \
            na $wn $ln 4 topa gna  rna $wr $lr 7 gna gnb \
            rnb $wr $lr 10 gnb gna  nb $wn $ln 13 topb gnb] {
        tie [mos $name nfet_01v8_lvt $w $l $x $yc 1 $T(lh) $T($drain) $G($gate)]
    }
    set dnw {0.6 6.0 16.8 16.4}
    box [um [lindex $dnw 0]] [um [lindex $dnw 1]] [um [lindex $dnw 2]] [um [lindex $dnw 3]]
    sky130::deep_nwell_draw
    # the deep n-well's ring to H
    set xr [expr {[lindex $dnw 2] + 0.03}]
    sq mcon $xr 9.0 0.085
    sq metal1 $xr 9.0 0.145
    hwire metal1 9.0 [expr {$xr - 0.145}] 18.15
    connect 18.0 [list $T(lh)]
    vwire metal1 18.0 $T(lh) 9.15

    # pmos switches and restore pair, bodies on H, in one n-well
    foreach {name w l x drain gate} [list \
            pa $wp $lp 23 topa gpa  rpa $wr $lr 26 gpa gpb \
            rpb $wr $lr 29 gpb gpa  pb $wp $lp 32 topb gpb] {
        tie [mos $name pfet_01v8_lvt $w $l $x $yc 1 $T(lh) $T($drain) $G($gate)]
    }
    rect nwell 21.77 7.5 33.23 14.6

    # precharge diode on the substrate: gate and drain on vin, source on H, ring on vss
    lassign $diode wd ld
    lassign [mos dd nfet_01v8_lvt $wd $ld 39 $yc 1 $T(lh) $T(vin) $G(vin)] sl sr xg yg
    sq mcon $xg $yc 0.085
    sq metal1 $xg $yc 0.145
    vwire metal1 $xg [expr {$T(vss) - 0.15}] $yc 0.29
    via1 $xg $T(vss)

    # tracks; the gate nodes' tracks only span their own group
    foreach n {gna gnb} {
        hwire metal2 $T($n) 3.0 20.3
        hwire metal2 $G($n) 0.4 20.3
    }
    foreach n {gpa gpb} {
        hwire metal2 $T($n) 21.6 38.1
        hwire metal2 $G($n) 21.6 38.1
    }
    hwire metal2 $T(lh) 0.0 17.0
    hwire metal2 $T(lh) 17.6 $W
    hwire metal2 $T(vin) 0.0 $W
    hwire metal2 $T(vss) 0.0 $W
    hwire metal2 $G(vin) 38.4 43.0
    foreach n {k1 k1b k2 k2b} { hwire metal2 $K($n) 0.0 $W }
    connect 19.4 [list $T(gna) $G(gna)]
    connect 20.0 [list $T(gnb) $G(gnb)]
    connect 34.3 [list $T(gpa) $G(gpa)]
    connect 34.9 [list $T(gpb) $G(gpb)]
    connect 42.5 [list $T(vin) $G(vin)]

    # bootstrap capacitors: bottom plate (metal3) down to its k line, top plate
    # (metal4) out to the left and down to its gate track
    foreach {name side xl net kline} [list bna $boot_n 2.4 gna k2  bnb $boot_n 13.4 gnb k1 \
            bpa $boot_p 26.4 gpa k1b  bpb $boot_p 39.4 gpb k2b] {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny 1
        lassign [bbox $name] x1 y1 x2 y2
        moveby $name [expr {$xl - $x1}] [expr {22.0 - $y1}]
        lassign [bbox $name] x1 y1 x2 y2
        set ym [expr {($y1 + $y2)/2}]
        set xm [expr {$x1 + $side/2.0}]
        vwire metal3 $xm [expr {$K($kline) - 0.25}] [expr {$y1 + 0.3}] 0.5
        via2 $xm $K($kline)
        set xs [expr {$x1 - 1.6}]
        hwire metal4 $ym $xs [expr {$x1 + 1.0}] 0.6
        via3 $xs $ym
        via2 $xs $ym
        via1 $xs $ym
        vwire metal1 $xs [expr {$G($net) - 0.15}] $ym
        via1 $xs $G($net)
    }

    # flying capacitors, two identical unit arrays side by side; in a 2 x 14
    # array each column's top plates meet on a metal4 strap at x -17.26 or
    # 15.80 and its bottom plates on a metal4 strip at x -0.86 or 32.20 (cell
    # coordinates), both stubbed out past the array's ends
    set base 36.0
    foreach {name xl} {ca 1.0 cb 68.0} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 30 l 30 nx $fly_nx ny $fly_ny
        lassign [bbox $name] x1 y1 x2 y2
        moveby $name [expr {$xl - $x1}] [expr {$base - $y1}]
    }
    # top plates joined under each array and dropped to the switch tracks
    foreach {name net xdrop} {ca topa 51.0 cb topb 53.0} {
        lassign [bbox $name] x1 y1 x2 y2
        set ox [expr {$x1 + 32.46}]
        set xs {}
        foreach c {-17.26 15.80} {
            set x [expr {$ox + $c}]
            lappend xs $x
            vwire metal4 $x 34.0 [expr {$y1 + 0.05}] 0.52
        }
        hwire metal4 34.5 [expr {min([lindex $xs 0], $xdrop) - 0.26}] [expr {max([lindex $xs end], $xdrop) + 0.26}] 1.0
        vwire metal4 $xdrop [expr {$T($net) - 0.25}] 35.0 0.5
        via3 $xdrop $T($net)
        via2 $xdrop $T($net)
        hwire metal2 $T($net) 3.0 [expr {$xdrop + 0.25}]
    }
    # bottom plates joined over each array: ph1 on metal4, ph2 on metal3
    lassign [bbox ca] x1 y1 x2 ytop
    set S(ph1) [expr {$ytop + 1.9}]
    set S(ph2) [expr {$ytop + 0.8}]
    hwire metal4 $S(ph1) 0.0 $W 0.6
    hwire metal3 $S(ph2) 0.0 $W 0.4
    foreach c {-0.86 32.20} {
        vwire metal4 [expr {$x1 + 32.46 + $c}] [expr {$ytop - 0.05}] [expr {$S(ph1) + 0.3}] 0.52
    }
    lassign [bbox cb] x1 y1 x2 ytop
    foreach c {-0.86 32.20} {
        set x [expr {$x1 + 32.46 + $c}]
        vwire metal4 $x [expr {$ytop - 0.05}] [expr {$S(ph2) + 0.25}] 0.52
        via3 $x $S(ph2)
    }
    set S(height) [expr {$S(ph1) + 0.6}]
    select top cell
    lassign [box values] x1 y1
    set S(x1) [expr {$x1 * 0.005}]
    set S(y1) [expr {$y1 * 0.005}]
    array set S [list lh $T(lh) vin $T(vin) vss $T(vss) k1 $K(k1) k1b $K(k1b) k2 $K(k2) k2b $K(k2b)]
    writeall force
}

# output blocker and its control, supplied from vstore: an nmos row (strips
# down, gates up) under a pmos row (strips up, gates down) with the gate
# tracks between them
proc draw_control {} {
    global C
    load pump_control -silent
    set yn 10.0
    set yp 20.5
    # nmos strip tracks, gate tracks, pmos strip tracks
    set nets_n {vss off_n stop_n run_n rnx run behind closed block_gate cgs cg ahs ahead}
    set nets_g {pwr_off stop off_n stop_n run_n run ahead behind closed block_gate cg nbias}
    set nets_p {vstore off_n stop_n run_n run behind clx closed block_gate cg ahead s4}
    set y 0.6
    foreach n $nets_n { set N($n) $y; set y [expr {$y + 0.6}] }
    set y 12.0
    foreach n $nets_g { set G($n) $y; set y [expr {$y + 0.6}] }
    set y 23.2
    foreach n $nets_p { set P($n) $y; set y [expr {$y + 0.6}] }

    # name l w x left right gate ; bodies on vss
    set x 2.5
    set nrow {
        offn 1 0.42 vss off_n pwr_off
        stpn 1 0.42 vss stop_n stop
        rnn2 1 0.42 vss rnx off_n
        rnn1 1 0.42 rnx run_n stop_n
        runn 1 0.42 vss run run_n
        bhn 1 0.42 vss behind ahead
        cln1 1 0.42 vss closed run_n
        cln2 1 0.42 vss closed behind
        bgn 1 0.42 vss block_gate closed
        cs2 4 0.42 vss cgs nbias
        ce2 1 0.42 cgs cg run
        cs1 4 0.42 vss ahs nbias
        ce1 1 0.42 ahs ahead run
        crs 1 0.42 vss ahead run_n
    }
    set xn {}
    foreach {name l w left right gate} $nrow {
        set x [expr {$x + $l/2.0 + 1.0}]
        lappend xn $x
        set g [mos x$name nfet_01v8_lvt $w $l $x $yn 1 $N($left) $N($right) $G($gate)]
        if {$left eq "vss"} { tie $g } else {
            lassign $g sl sr xg yg
            sq mcon $xg $yg 0.085
            sq metal1 $xg $yg 0.145
            vwire metal1 $xg [expr {$N(vss) - 0.15}] $yg 0.29
            via1 $xg $N(vss)
        }
        set x [expr {$x + $l/2.0 + 1.2}]
    }
    set xend_n $x

    # pmos row, n-well on vstore; the comparator's s4-side device has its own well
    set x 2.5
    set prow {
        offp 4 0.42 vstore off_n pwr_off
        stpp 1 0.42 vstore stop_n stop
        rnp1 1 0.42 vstore run_n stop_n
        rnp2 1 0.42 vstore run_n off_n
        runp 1 0.42 vstore run run_n
        bhp 4 0.42 vstore behind ahead
        clp1 1 0.42 vstore clx run_n
        clp2 1 0.42 clx closed behind
        bgp 1 0.42 vstore block_gate closed
        cm2 1 2 vstore cg cg
        block 4 0.42 vstore s4 block_gate
    }
    # plain vt where the netlist has it
    set plain {bhp}
    foreach {name l w left right gate} $prow {
        set type [expr {$name in $plain ? "pfet_01v8" : "pfet_01v8_lvt"}]
        set x [expr {$x + $l/2.0 + 1.0}]
        # the gate wires of both rows meet the gate tracks from opposite sides,
        # so a pmos never sits over an nmos gate
        while {[llength [lmap v $xn {expr {abs($v - $x) < 0.7 ? 1 : [continue]}}]]} {
            set x [expr {$x + 0.2}]
        }
        set g [mos x$name $type $w $l $x $yp 0 $P($left) $P($right) $G($gate)]
        if {$left eq "vstore"} { tie $g }
        set x [expr {$x + $l/2.0 + 1.2}]
    }
    set xwell $x
    rect nwell 1.0 [expr {$yp - 2.5}] [expr {$xwell - 0.2}] [expr {$yp + 2.5}]
    # s4-side comparator device in its own well, body on its source
    set x [expr {$xwell + 3.0}]
    set g [mos xcm1 pfet_01v8_lvt 1 1 $x $yp 0 $P(s4) $P(ahead) $G(cg)]
    tie $g
    set x [expr {$x + 0.5 + 1.2}]
    set xend [expr {max($x, $xend_n) + 0.5}]

    # tracks and their joins at the right
    foreach n $nets_n { hwire metal2 $N($n) 1.0 [expr {$xend + 8.0}] }
    foreach n $nets_g { hwire metal2 $G($n) 1.0 [expr {$xend + 8.0}] }
    foreach n $nets_p { hwire metal2 $P($n) 1.0 [expr {$xend + 8.0}] }
    set x [expr {$xend + 0.5}]
    foreach n {off_n stop_n run_n run behind closed block_gate cg ahead} {
        set ys {}
        foreach y [list [array get N $n] [array get G $n] [array get P $n]] {
            if {[llength $y]} { lappend ys [lindex $y 1] }
        }
        connect $x $ys
        set x [expr {$x + 0.6}]
    }
    set C(width) [expr {$xend + 8.5}]
    set C(height) [expr {$P(s4) + 0.6}]
    select top cell
    lassign [box values] x1 y1
    set C(x1) [expr {$x1 * 0.005}]
    set C(y1) [expr {$y1 * 0.005}]
    array set C [list vss $N(vss) vstore $P(vstore) s4 $P(s4) pwr_off $G(pwr_off) stop $G(stop) nbias $G(nbias)]
    writeall force
}

array set S {width 134.0}
draw_stage
draw_control

# top cell: four stages by abutment, the control block at the right
load ccvd_pump -silent
# place a cell with its own origin at (x, y)
proc place {cell name x y x1 y1} {
    box 0 0 0 0
    getcell $cell
    identify $name
    lassign [bbox $name] bx by
    moveby $name [expr {$x + $x1 - $bx}] [expr {$y + $y1 - $by}]
}
for {set k 1} {$k <= 4} {incr k} {
    place pump_stage stage$k [expr {($k - 1) * $S(width)}] 0 $S(x1) $S(y1)
}
set xc [expr {4 * $S(width) + 2.0}]
place pump_control control $xc 0 $C(x1) $C(y1)

# stage 1 takes vin as its input
connect 0.5 [list $S(lh) $S(vin)]
# s4 along the stage rail into the control block's s4 track, vss into its vss track
set x4 [expr {4 * $S(width)}]
hwire metal2 $S(lh) [expr {$x4 - 0.2}] [expr {$xc - 1.04}]
connect [expr {$xc - 1.2}] [list $S(lh) $C(s4)]
hwire metal2 $C(s4) [expr {$xc - 1.36}] [expr {$xc + 1.2}]
hwire metal2 $S(vss) [expr {$x4 - 0.2}] [expr {$xc - 0.44}]
connect [expr {$xc - 0.6}] [list $S(vss) $C(vss)]
hwire metal2 $C(vss) [expr {$xc - 0.76}] [expr {$xc + 1.2}]

# ports, labelled on metal
pin vin metal2 0.2 $S(vin)
pin vss metal2 0.2 $S(vss)
pin k1 metal2 0.2 $S(k1)
pin k1b metal2 0.2 $S(k1b)
pin k2 metal2 0.2 $S(k2)
pin k2b metal2 0.2 $S(k2b)
pin ph1 metal4 0.2 $S(ph1)
pin ph2 metal3 0.2 $S(ph2)
pin s1 metal2 [expr {$S(width) + 0.3}] $S(lh)
pin s2 metal2 [expr {2 * $S(width) + 0.3}] $S(lh)
foreach n {vstore pwr_off stop nbias} {
    pin $n metal2 [expr {$xc + $C(width) - 1.0}] $C($n)
}

select top cell
expand
drc check
drc catchup
puts "drc count: [drc list count total]"
foreach item [drc listall why] { puts $item }
writeall force
gds write ccvd_pump.gds
quit -noprompt
