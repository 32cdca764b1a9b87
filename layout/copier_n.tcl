# copier_n layout

# Copier 1 is drawn at x = -u and copier 2 at x = +u, mirrored about x = 0.
# The input switches sit in the middle of the switch row, drawn with side 1.
set side 1

set nfet sky130::sky130_fd_pr__nfet_01v8_lvt
set pfet sky130::sky130_fd_pr__pfet_01v8_lvt

# Levels of the channel between the switch row and the core row
# The memory gate bar runs just clear of the gate switch rings. Its taps run beside
# the switch side taps, and at 3.0 um they coupled 0.4 fF of the output swing into mg.
set MG 2.45
set S 5.5
set GS 6.1
set DMP 6.7
set BUSN 7.3
set BUSP 7.9
set X 8.5
set XG 9.1
set VSS 9.7
set PD 10.3
set VBP 10.9
set PAD 11.55
set CORE 12.2

# Levels above the core row and below the switch row
set CG 20.5
set VSS_TOP 21.1
set VDD_TOP 21.7
set DMP_TOP 22.3
set MIM_VIA 22.9
set MIM_Y 24.5
set VSS_RAIL -1.2
set VDD_RAIL -2.0
set G_LINE -2.6
set GB_LINE -3.2
set PORT_Y -3.6

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

# Paint a rectangle given in mirrored copier coordinates
proc rect {layer u1 y1 u2 y2} {
    global side
    set x1 [grid [expr {$side * $u1}]]
    set x2 [grid [expr {$side * $u2}]]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    set y1 [grid $y1]
    set y2 [grid $y2]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer u1 u2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer $u1 [expr {$y - $half}] $u2 [expr {$y + $half}]
}

proc vwire {layer u y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$u - $half}] $y1 [expr {$u + $half}] $y2
}

proc square {layer u y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

proc via1 {u y} {
    square metal1 $u $y 0.32
    square metal2 $u $y 0.32
    square via1 $u $y 0.26
}

proc via2 {u y} {
    square metal2 $u $y 0.4
    square metal3 $u $y 0.4
    square via2 $u $y 0.28
}

proc via3 {u y} {
    square metal3 $u $y 0.4
    square metal4 $u $y 0.4
    square via3 $u $y 0.32
}

# Name the ring side toward smaller u (in) or larger u (out) as l or r
proc ring_side {where} {
    global side
    return [expr {($where eq "in") == ($side > 0) ? "l" : "r"}]
}

# Gencell options: metal contacts on the tie side, and no tap contacts on a
# side that abuts a taller ring, whose contacts would be too close to these
proc ring_options {tie bare} {
    set options {}
    if {$tie ne ""} { lappend options viag[ring_side $tie] 100 }
    if {$bare ne ""} { lappend options g[ring_side $bare]c 0 }
    return $options
}

# Place a transistor by the centre of its guard ring and the bottom of the ring.
# gate down puts the gate contacts below the channel and the drains above it.
# cover under 100 keeps first metal only at the stripe ends that the taps leave from.
proc mos {name model w l nf u yb gate {tie ""} {bare ""} {cover 100}} {
    global dev side
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.57}]
    set p [string match *pfet* $model]
    set height [expr {$w + ($p ? 1.31 : 1.26)}]
    if {$gate eq "down"} {
        set options {topc 0 botc 1}
        set sy0 [expr {$yb + ($p ? 0.835 : 0.785)}]
        set gy [expr {$yb + ($p ? 0.515 : 0.51)}]
    } else {
        set options {topc 1 botc 0}
        set sy0 [expr {$yb + 0.475}]
        set gy [expr {$yb + $height - ($p ? 0.515 : 0.51)}]
    }
    if {$cover < 100} {
        set end [expr {$gate eq "down" ? "-" : "+"}]
        lappend options viasrc $end$cover viadrn $end$cover
    }
    set x [grid [expr {$side * $u - $half}]]
    box ${x}um ${yb}um ${x}um ${yb}um
    magic::gencell $model $name w $w l $l nf $nf guard 1 {*}$options {*}[ring_options $tie $bare]

    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$u + ($k - $nf / 2.0) * $pitch}]
    }
    set gate_half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set g0 [expr {[lindex $stripes 0] + $pitch / 2.0 - $gate_half}]
    set g1 [expr {[lindex $stripes end] - $pitch / 2.0 + $gate_half}]
    dict set dev $name [dict create u $u half $half yb $yb height $height \
        stripes $stripes sy0 $sy0 sy1 [expr {$sy0 + $w}] gy $gy gate $gate]

    # join the gate contacts of every finger
    hwire metal1 $g0 $g1 $gy 0.23
}

# Vertical poly resistor, first terminal at the bottom
proc res {name w l u yb {tie ""} {extra ""}} {
    global dev side
    set half 0.73
    set hh [expr {$l / 2.0 + 2.715}]
    set x [grid [expr {$side * $u - $half}]]
    box ${x}um ${yb}um ${x}um ${yb}um
    magic::gencell sky130::sky130_fd_pr__res_generic_po $name w $w l $l guard 1 {*}$extra {*}[ring_options $tie ""]
    set cy [expr {$yb + $hh}]
    dict set dev $name [dict create u $u half $half yb $yb height [expr {2 * $hh}] \
        bottom [list [expr {$cy - $l / 2.0 - 2.13}] [expr {$cy - $l / 2.0 - 0.025}]] \
        top [list [expr {$cy + $l / 2.0 + 0.025}] [expr {$cy + $l / 2.0 + 2.13}]]]
}

proc get {name key} {
    global dev
    return [dict get $dev $name $key]
}

# Run drain or source stripe k out of its device to level y, with a via to metal2.
# Start inside the stripe, since a partly covered stripe's metal stops short of
# the diffusion edge.
proc tap {name k y {via 1}} {
    set u [lindex [get $name stripes] $k]
    if {[get $name gate] eq "down"} {
        vwire metal1 $u [expr {[get $name sy1] - 0.2}] $y 0.23
    } else {
        vwire metal1 $u $y [expr {[get $name sy0] + 0.2}] 0.23
    }
    if {$via} { via1 $u $y }
}

# Run the gate strap at u out to level y, with a via to metal2
proc gate {name u y {via 1}} {
    vwire metal1 $u [get $name gy] $y 0.3
    if {$via} { via1 $u $y }
}

# Run a guard ring's contact column at its in or out side to level y
proc tie {name where y} {
    set u [get $name u]
    set edge [expr {$where eq "in" ? $u - [get $name half] : $u + [get $name half]}]
    vwire metal1 $edge [expr {[get $name yb] + [get $name height] / 2.0}] $y 0.23
    via1 $edge $y
}

proc mim {name w l u y} {
    global side
    set half [expr {$w / 2.0 + 0.93}]
    box [grid [expr {$side * $u - $half}]]um [grid [expr {$y - $l / 2.0 - 0.2}]]um \
        [grid [expr {$side * $u - $half}]]um [grid [expr {$y - $l / 2.0 - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$side < 0} {
        select cell $name
        sideways
        select clear
    }
}

proc label_at {text layer u y} {
    global side
    set x [grid [expr {$side * $u}]]
    set y [grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# Draw one copier on the current side; out is its output net (sns or out2)
proc copier {k out} {
    global nfet pfet MG S GS DMP BUSN BUSP X XG VSS PD VBP PAD CORE
    global CG VSS_TOP VDD_TOP DMP_TOP MIM_VIA MIM_Y VSS_RAIL VDD_RAIL G_LINE GB_LINE PORT_Y

    # place the switch row, gates facing the phase ports
    mos xsn$k $nfet 3 0.35 2 15.58 0 down in
    mos xon$k $nfet 3 0.35 2 18.0 0 down
    mos xdn$k $nfet 3 0.35 1 20.1 0 down
    mos xdp$k sky130::sky130_fd_pr__pfet_01v8 3 0.35 2 23.4 0 down in
    mos xop$k $pfet 3 0.35 4 26.46 0 down
    mos xsp$k $pfet 3 0.35 4 30.16 0 down
    # Give the gate switch stripes one metal contact each. The memory gate stripe
    # faces the switch side stripe, and full metal couples the output swing onto it.
    mos xgsp$k $pfet 1 0.35 1 32.9 0 down "" in 1
    mos xgdp$k $pfet 0.52 0.35 1 34.68 0 down "" in 1
    mos xgdn$k $nfet 0.46 0.35 1 37.66 0 down "" out 1
    mos xgsn$k $nfet 1 0.35 1 39.44 0 down out "" 1

    # place the core row
    mos xdd$k $pfet 4 1 8 6.53 $CORE down in
    mos xld$k $pfet 2 4 1 14.975 $CORE down "" in
    res xrs$k 0.33 1 19.42 $CORE in {lmin 1}
    res xrg$k 0.33 2 22.28 $CORE in
    mos xpd$k sky130::sky130_fd_pr__nfet_01v8 0.42 0.15 1 24.8 $CORE down in out
    mos xamp$k $nfet 4 1 4 28.74 $CORE down
    mos xcas$k $nfet 4 0.5 2 33.25 $CORE up
    mos xmem$k $nfet 3 2 2 37.47 $CORE up "" in

    # place the capacitors above
    mim xcc$k 7 7 5.43 [expr {$MIM_Y + 3.7}]
    mim xcm$k 24 24 27.67 [expr {$MIM_Y + 12.2}]

    # connect the sample, output and dump switches
    foreach {name stripes net} [list \
        xsn$k {0 2} $S xsn$k {1} $BUSN xon$k {0 2} $S xon$k {1} $BUSP \
        xdn$k {0} $S xdn$k {1} $DMP xdp$k {0 2} $S xdp$k {1} $DMP \
        xop$k {0 2 4} $S xop$k {1 3} $BUSP xsp$k {0 2 4} $S xsp$k {1 3} $BUSN] {
        foreach stripe $stripes { tap $name $stripe $net }
    }
    hwire metal2 14.94 33.25 $S
    hwire metal2 8.46 23.4 $DMP
    label_at $out metal2 21.3 $S

    # gather the memory gate above the gate switch and its dummies
    foreach {name stripe} [list xgsp$k 1 xgdp$k 0 xgdp$k 1 xgdn$k 0 xgdn$k 1 xgsn$k 0] {
        tap $name $stripe [expr {$MG + 0.115}] 0
    }
    hwire metal1 33.105 39.235 $MG 0.23
    tap xgsp$k 0 $BUSP
    via1 32.58 $GS
    hwire metal2 19.42 32.58 $GS
    label_at gs$k metal2 30.0 $GS

    # Leave the far switch side on metal2 at once, away from the memory gate taps, and
    # join it on the bus_p track.
    set low [expr {[get xgsn$k sy1] + 0.05}]
    tap xgsn$k 1 $low
    vwire metal2 39.76 $low $BUSP 0.32
    hwire metal2 32.58 39.76 $BUSP

    # lift the memory gate to the memory transistor and the capacitor top plate
    via1 36.17 $MG
    via2 36.17 $MG
    vwire metal3 36.17 $MG $MIM_VIA
    via1 36.17 [get xmem$k gy]
    via2 36.17 [get xmem$k gy]
    via3 36.17 $MIM_VIA
    vwire metal4 36.17 [expr {$MIM_VIA - 0.2}] [expr {$MIM_Y + 0.7}] 0.5
    label_at mg$k metal3 36.17 14.0

    # drive the switch gates from the phase ports below
    foreach {name port} [list xsn$k s$k xon$k o$k xdn$k d$k xdp$k d${k}b \
            xop$k o${k}b xsp$k s${k}b] {
        gate $name [get $name u] $PORT_Y 0
        label_at $port metal1 [get $name u] [expr {$PORT_Y + 0.15}]
    }
    gate xgsn$k 39.44 $G_LINE
    gate xgdp$k 34.68 $G_LINE
    hwire metal2 34.68 39.44 $G_LINE
    label_at g$k metal2 37.0 $G_LINE
    gate xgsp$k 32.9 $GB_LINE
    gate xgdn$k 37.66 $GB_LINE
    hwire metal2 32.9 37.66 $GB_LINE
    label_at g${k}b metal2 35.5 $GB_LINE

    # tie the switch row wells
    tie xsn$k in $VSS_RAIL
    tie xdp$k in $VDD_RAIL
    tie xgsn$k out $VSS_RAIL

    # connect the dump diode, its gate rides the dump riser
    foreach stripe {0 2 4 6 8} { tap xdd$k $stripe $VDD_TOP }
    foreach stripe {1 3 5 7} { tap xdd$k $stripe $DMP_TOP }
    hwire metal2 2.66 10.40 $DMP_TOP
    via1 8.46 [get xdd$k gy]
    via2 8.46 [get xdd$k gy]
    vwire metal3 8.46 $DMP $DMP_TOP
    via2 8.46 $DMP
    via2 8.46 $DMP_TOP

    # connect the amplifier load and the power-down clamp
    tap xld$k 0 $VDD_TOP
    tap xld$k 1 $CG
    gate xld$k 14.975 $VBP
    tap xpd$k 0 $CG
    tap xpd$k 1 $VSS_TOP
    gate xpd$k 24.8 $PD

    # connect the regulating amplifier
    foreach stripe {0 2 4} { tap xamp$k $stripe $VSS_TOP }
    foreach stripe {1 3} { tap xamp$k $stripe $CG }
    gate xamp$k 26.805 $XG

    # connect the cascode, its drain drops to the output bar
    tap xcas$k 0 $X
    tap xcas$k 2 $X
    tap xcas$k 1 $PAD
    via2 33.25 $PAD
    vwire metal3 33.25 $S $PAD
    via2 33.25 $S
    gate xcas$k 33.25 $CG

    # shield the memory gate riser from the output riser
    vwire metal3 34.7 [expr {$MG + 1.2}] 17.5
    via2 34.7 $VSS

    # connect the memory transistor
    tap xmem$k 0 $VSS
    tap xmem$k 1 $X
    tap xmem$k 2 $VSS
    hwire metal2 22.28 37.47 $X
    label_at x$k metal2 30.0 $X

    # connect the series resistor between the gate switch and the output
    set bottom [get xrs$k bottom]
    vwire metal1 19.42 $PAD [lindex $bottom 1] 0.23
    via1 19.42 $PAD
    via2 19.42 $PAD
    vwire metal3 19.42 $GS $PAD
    via2 19.42 $GS
    set top [expr {[lindex [get xrs$k top] 0] + 1.0}]
    via1 19.42 $top
    hwire metal2 19.42 20.5 $top
    via2 20.5 $top
    vwire metal3 20.5 $S $top
    via2 20.5 $S

    # connect the amplifier gate resistor
    set bottom [get xrg$k bottom]
    vwire metal1 22.28 $X [lindex $bottom 1] 0.23
    via1 22.28 $X
    set top [expr {[lindex [get xrg$k top] 0] + 1.0}]
    via1 22.28 $top
    hwire metal2 22.28 23.4 $top
    via2 23.4 $top
    vwire metal3 23.4 $XG $top
    via2 23.4 $XG
    hwire metal2 23.4 26.805 $XG
    label_at xg$k metal2 25.0 $XG

    # tie the core row wells and the resistor rings
    tie xdd$k in $VDD_TOP
    tie xpd$k in $VSS_TOP
    tie xrs$k in $VSS_TOP
    tie xrg$k in $VSS_TOP

    # bars above the core row
    hwire metal2 5.0 33.25 $CG
    label_at cg$k metal2 20.0 $CG

    # connect the capacitor plates
    via3 5.0 $MIM_VIA
    vwire metal4 5.0 [expr {$MIM_VIA - 0.2}] [expr {$MIM_Y + 0.7}] 0.5
    vwire metal3 5.0 $CG $MIM_VIA
    via2 5.0 $CG
    foreach u {1.8 20.0} {
        vwire metal3 $u $VSS_TOP [expr {$MIM_Y + 0.1}] 0.5
        via2 $u $VSS_TOP
    }

    # outer ground column, shields the memory gate side and feeds the plates
    vwire metal3 41.0 $VSS_RAIL [expr {$MIM_Y + 0.5}] 0.5
    rect metal3 40.4 $MIM_Y 41.25 [expr {$MIM_Y + 0.5}]
    via2 41.0 $VSS_RAIL
    via2 41.0 $VSS
}

# Input switches to bus_n and to the dump, with the dump diode
proc inputs {} {
    global nfet pfet S GS BUSN VSS VSS_RAIL VDD_RAIL PORT_Y
    mos xid_p $pfet 3 0.35 2 -6.45 0 down in
    mos xin_p $pfet 3 0.35 2 -4.03 0 down
    mos xin_n $nfet 3 0.35 1 -0.73 0 down in
    mos xid_n $nfet 3 0.35 1 1.05 0 down
    mos xidd $nfet 3 2 2 4.8 0 down

    foreach {name stripes net} [list \
        xid_p {0 2} $S xid_p {1} $GS xin_p {0 2} $S xin_p {1} $BUSN \
        xin_n {0} $S xin_n {1} $BUSN xid_n {0} $S xid_n {1} $GS \
        xidd {0 2} $VSS xidd {1} $GS] {
        foreach stripe $stripes { tap $name $stripe $net }
    }
    hwire metal2 -7.09 0.73 $S
    label_at iin metal2 -3.0 $S

    # the dump diode's gate leaves its ring on the right
    hwire metal1 6.9 8.315 [get xidd gy] 0.23
    vwire metal1 8.2 [get xidd gy] $GS 0.23
    via1 8.2 $GS
    hwire metal2 -6.45 8.2 $GS
    label_at idump metal2 3.0 $GS

    foreach {name port} {xid_p idb xin_p inb xin_n in xid_n id} {
        gate $name [get $name u] $PORT_Y 0
        label_at $port metal1 [get $name u] [expr {$PORT_Y + 0.15}]
    }
    tie xid_p in $VDD_RAIL
    tie xin_n in $VSS_RAIL
}

cellname rename (UNNAMED) copier_n

set side -1
copier 1 sns
set side 1
copier 2 out2
inputs

# shared lines across both copiers
hwire metal2 -30.8 30.8 $BUSN
label_at bus_n metal2 -12.0 $BUSN
hwire metal2 -27.1 27.1 $BUSP
label_at bus_p metal2 -12.0 $BUSP
hwire metal2 -41.0 41.0 $VSS
hwire metal2 -24.8 24.8 $PD
label_at pd metal2 -12.0 $PD
hwire metal2 -14.975 14.975 $VBP
label_at vbp metal2 -12.0 $VBP
hwire metal2 -31.48 31.48 $VSS_TOP
hwire metal2 -12.83 12.83 $VDD_TOP

# supply rails under the switch row and the centre supply column
hwire metal2 -41.25 41.25 $VSS_RAIL 0.5
hwire metal2 -41.25 41.25 $VDD_RAIL 0.5
label_at vss metal2 -40.0 $VSS_RAIL
label_at vdd metal2 -40.0 $VDD_RAIL
vwire metal3 0 $VDD_RAIL $VDD_TOP 0.5

# merge the two dump diode wells across the centre, they are too close to stand apart
rect nwell -1.1 [expr {$CORE - 0.265}] 1.1 [expr {$CORE + 5.575}]
via2 0 $VDD_RAIL
via2 0 $VDD_TOP

select top cell
file mkdir build/gds
gds write build/gds/copier_n.gds
puts "layout: wrote build/gds/copier_n.gds"
quit -noprompt
