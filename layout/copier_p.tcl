# PMOS copier pair layout

drc off
snap internal
load copier_p
puts "copier_p: drawing"

# Copier 1 is the mirror image of copier 2 about x = 0. Inside a copier,
# u is the distance from that axis and every shape goes through side.
set side 1
set device [dict create]
set pins [dict create]

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

proc set_box {u1 y1 u2 y2} {
    global side
    set x1 [expr {$side * $u1}]
    set x2 [expr {$side * $u2}]
    box [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
}

proc rect {layer u1 y1 u2 y2} {
    set_box $u1 $y1 $u2 $y2
    paint $layer
}

# Draw a straight wire whose ends overlap what they meet
proc wire {layer u1 y1 u2 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($u1, $u2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($u1, $u2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc pad {layer u y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

# Draw a contact with its landing pads
proc via {kind u y} {
    switch $kind {
        mcon { pad li $u $y 0.29; pad m1 $u $y 0.29; pad mcon $u $y 0.17 }
        via1 { pad m1 $u $y 0.32; pad m2 $u $y 0.32; pad via1 $u $y 0.26 }
        via2 { pad m2 $u $y 0.37; pad m3 $u $y 0.5; pad via2 $u $y 0.28 }
        via3 { pad m3 $u $y 0.5; pad m4 $u $y 0.5; pad via3 $u $y 0.32 }
    }
}

# Generate a kit device in a cell of its own. Magic names a generated cell by a
# hash of its parameters that collides often, and then draws the new device into
# the old cell, so each cell is renamed after its instance at once.
proc device {model name args} {
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    cellname rename [instance list celldef $name] copier_p_$name
}

proc tag {name layer u y {port 0}} {
    set_box [expr {$u - 0.05}] [expr {$y - 0.05}] [expr {$u + 0.05}] [expr {$y + 0.05}]
    label $name center $layer
    if {$port} { port make }
}

# Place a transistor in its guard ring, lower-left ring corner at (u, y)
proc mos {name model u y w l nf gate {bare {}} {extra {}}} {
    global side device
    set pmos [string match *pfet* $model]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 1.14}]
    set height [expr {$w + ($pmos ? 1.31 : 1.26)}]
    set x [expr {$side > 0 ? $u : -$u - $width}]
    box [internal $x] [internal $y] [internal $x] [internal $y]
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
        set sign -1
    } else {
        set contacts {topc 0 botc 1}
        set sign 1
    }

    # leave out ring contacts on sides where another ring lays its own off pitch
    set inner [expr {$side > 0 ? "glc" : "grc"}]
    set outer [expr {$side > 0 ? "grc" : "glc"}]
    foreach edge $bare {
        lappend contacts [dict get [list inner $inner outer $outer top gtc bottom gbc] $edge] 0
    }
    device $model $name w $w l $l nf $nf {*}$contacts {*}$extra guard 1

    # record the strips and gate contacts in the copier frame
    set centre [expr {$u + $width / 2.0}]
    set middle [expr {$y + $height / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$centre + ($k - $nf / 2.0) * $pitch}]
    }
    set reach [expr {$pmos ? 0.515 : 0.51}]
    set gate_y [expr {$sign > 0 ? $y + $reach : $y + $height - $reach}]
    set strip_y [expr {$middle + $sign * ($pmos ? 0.18 : 0.155)}]
    set first [expr {$centre - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$centre + ($nf - 1) * $pitch / 2.0}]
    dict set device $name [dict create strips $strips centre $centre \
        gate_y $gate_y strip_y $strip_y contact_y [expr {$strip_y + $w / 2.0 - 0.24}] \
        first $first last $last \
        left $u right [expr {$u + $width}] bottom $y top [expr {$y + $height}]]
    return [expr {$u + $width}]
}

proc get {name key} {
    global device
    return [dict get $device $name $key]
}

proc strip {name k} {
    return [lindex [get $name strips] $k]
}

# Join all gate contacts of a device
proc gate_bar {name} {
    wire m1 [get $name first] [get $name gate_y] [get $name last] [get $name gate_y]
}

# Run a strip up or down on metal 1 and drop a via onto a metal 2 track
proc riser {name k y} {
    set u [strip $name $k]
    wire m1 $u [get $name strip_y] $u $y
    via via1 $u $y
}

# Take a gate down below the switch row and on to the bottom edge
proc phase {name net {stop 0.0}} {
    set u [get $name centre]
    gate_bar $name
    wire m1 $u [get $name gate_y] $u 3.9
    via via1 $u 3.9
    wire m2 $u 3.9 $u $stop 0.32
    if {$stop == 0.0} {
        global side pins
        dict set pins $net [expr {$side * $u}]
    }
}

proc copier {index direction out} {
    global side
    set side $direction
    set dmp dmp$index

    # switch row, gates down toward the phase pins
    set row 4.5
    set u [mos xdd$index nfet_01v8_lvt 0.6 $row 3 2 2 top]
    set u [mos xdn$index nfet_01v8_lvt $u $row 3 0.35 1 bottom]
    set u [mos xon$index nfet_01v8_lvt $u $row 3 0.35 2 bottom]
    set u [mos xsn$index nfet_01v8_lvt $u $row 3 0.35 2 bottom]
    set u [mos xdp$index pfet_01v8_lvt [expr {$u + 1.0}] $row 3 0.35 2 bottom]
    set u [mos xop$index pfet_01v8_lvt $u $row 3 0.35 4 bottom]
    set u [mos xsp$index pfet_01v8_lvt $u $row 3 0.35 4 bottom]
    set u [mos xgdp$index pfet_01v8_lvt $u $row 0.9 0.35 1 bottom {inner outer}]

    # Keep one metal contact at the top of each gate switch strip. A full column
    # of metal beside the other strip couples the gs step into mg.
    set u [mos xgsp$index pfet_01v8_lvt $u $row 2 0.35 1 bottom {} {viadrn -10 viasrc -10}]
    set u [mos xgsn$index nfet_01v8_lvt [expr {$u + 1.0}] $row 2 0.35 1 bottom {} {viadrn -10 viasrc -10}]
    set edge [mos xgdn$index nfet_01v8_lvt $u $row 0.95 0.35 1 bottom inner]

    # phase pins
    phase xdn$index d$index
    phase xon$index o$index
    phase xsn$index s$index
    phase xdp$index d${index}b
    phase xop$index o${index}b
    phase xsp$index s${index}b
    phase xgsp$index g${index}b
    phase xgdp$index g$index 1.8
    phase xgdn$index g${index}b 1.0
    phase xgsn$index g$index
    wire m1 [get xgdp$index centre] 1.8 [get xgsn$index centre] 1.8
    via via1 [get xgdp$index centre] 1.8
    via via1 [get xgsn$index centre] 1.8
    wire m1 [get xgsp$index centre] 1.0 [get xgdn$index centre] 1.0
    via via1 [get xgsp$index centre] 1.0
    via via1 [get xgdn$index centre] 1.0

    # fill the well notch over the short dummy
    rect nwell [get xgdp$index left] [get xgdp$index top] [get xgdp$index right] [expr {[get xgsp$index top] + 0.265}]

    # shield the first dummy strip from the bus_p strip beside it
    set shield [get xgdp$index left]
    foreach y {5.0 6.0} { via mcon $shield $y }
    wire m1 $shield 5.0 $shield 8.3

    # tie the switch rings to the rails
    foreach u [list [get xdn$index left] [get xsn$index left] [get xgsn$index left]] {
        via mcon $u $row
        wire m1 $u $row $u 3.0 0.29
    }
    foreach u [list [get xop$index left] [get xsp$index left]] {
        via mcon $u $row
        wire m1 $u $row $u 3.95
        via via1 $u 3.95
        wire m2 $u 3.95 $u 3.0 0.32
        via via2 $u 3.0
    }

    # dump diode, gate to drain, sources to vss
    gate_bar xdd$index
    wire m1 [strip xdd$index 1] [get xdd$index strip_y] [strip xdd$index 1] [get xdd$index gate_y]
    foreach k {0 2} {
        wire m1 [strip xdd$index $k] [get xdd$index strip_y] [strip xdd$index $k] 3.0
    }
    set centre [get xdd$index centre]
    wire m1 $centre [get xdd$index gate_y] $centre 9.6
    via via1 $centre 9.6

    # channel tracks: dmp, bus_n, bus_p and the copier output
    riser xdn$index 0 9.6
    riser xdn$index 1 14.1
    foreach k {0 2} { riser xon$index $k 10.5; riser xsn$index $k 11.4; riser xdp$index $k 9.6 }
    foreach k {1} { riser xon$index $k 14.1; riser xsn$index $k 14.1; riser xdp$index $k 14.1 }
    foreach k {0 2 4} { riser xop$index $k 10.5; riser xsp$index $k 11.4 }
    foreach k {1 3} { riser xop$index $k 14.1; riser xsp$index $k 14.1 }
    wire m2 $centre 9.6 [strip xdp$index 2] 9.6 0.32
    wire m2 0 10.5 [strip xop$index 4] 10.5 0.32
    wire m2 0 11.4 [strip xsp$index 4] 11.4 0.32

    # gate switch group: gs strips face each other across the well gap
    set corridor [expr {$edge + 0.97}]
    set gap [expr {([get xgsp$index right] + [get xgsn$index left]) / 2.0}]
    set bridge 8.2
    set crossing 9.6
    set exit 7.0

    # join the gs strips just above the rings
    set gs_p [strip xgsp$index 1]
    set gs_n [strip xgsn$index 0]
    wire m1 $gs_p [get xgsp$index contact_y] $gs_p $bridge
    wire m1 $gs_n [get xgsn$index contact_y] $gs_n $bridge
    wire m1 $gs_p $bridge $gs_n $bridge

    # sample resistor standing on the gs bridge, top end on the output track
    set rs [expr {$side > 0 ? $gap - 0.165 : -$gap - 0.165}]
    box [internal $rs] [internal [expr {$bridge - 0.12}]] [internal $rs] [internal [expr {$bridge - 0.12}]]
    device res_generic_po xrs$index w 0.33 l 1 lmin 1 guard 0
    via via1 $gap 13.1
    wire m2 $gap 13.1 $gap 14.1 0.32
    wire m2 [strip xdn$index 1] 14.1 $gap 14.1 0.32

    # shield the output track from the memory gate bar above
    wire m2 [strip xsp$index 0] 15.0 [expr {$edge + 0.02}] 15.0 0.32
    via via2 [expr {$edge + 0.02}] 15.0

    # Take mg off each switch at the top of its far strip and straight over to
    # the dummy, so that no mg metal runs beside a gs strip.
    wire m1 [strip xgsp$index 0] [get xgsp$index contact_y] [strip xgdp$index 1] [get xgsp$index contact_y]
    wire m1 [strip xgsn$index 1] [get xgsn$index contact_y] [strip xgdn$index 0] [get xgsn$index contact_y]
    foreach k {0 1} { riser xgdp$index $k $exit; riser xgdn$index $k $exit }
    wire m2 [strip xgdp$index 0] $exit [strip xgdp$index 1] $exit 0.32
    wire m2 [strip xgdn$index 0] $exit $corridor $exit 0.32
    via via2 $corridor $exit

    # cross the gs side on metal 3 above a vdd plate
    set left [get xgdp$index centre]
    wire m2 $left $exit $left $crossing 0.32
    via via2 $left $crossing
    wire m3 $left $crossing $corridor $crossing 0.3
    rect m2 [expr {$left + 0.45}] [expr {$crossing - 0.4}] [expr {$edge + 0.2}] [expr {$crossing + 0.4}]
    wire m2 [expr {$edge + 0.02}] $crossing [expr {$edge + 0.02}] 10.5 0.37
    via via2 [expr {$edge + 0.02}] 10.5

    # core: cascode and memory, then the two amplifier halves
    set lower 16.0
    set upper [expr {$lower + 5.31}]
    set u [mos xcas$index pfet_01v8_lvt [expr {$edge - 22.08}] $lower 4 0.5 12 top top]
    mos xmem$index pfet_01v8_lvt $u $lower 4 1 8 bottom top
    set u [mos xampa$index pfet_01v8_lvt [expr {$edge - 22.92}] $upper 4 1 8 bottom]
    mos xampb$index pfet_01v8_lvt $u $upper 4 1 8 bottom
    set x_track [expr {[get xmem$index strip_y] + 0.72}]
    set low_track [expr {[get xmem$index strip_y] - 1.08}]
    set cg_track [expr {[get xampa$index strip_y] - 0.9}]
    set vdd_track [expr {[get xampa$index strip_y] + 0.9}]

    # x: memory drain, cascode source, gate resistor
    for {set k 0} {$k <= 12} {incr k 2} { riser xcas$index $k $x_track }
    for {set k 1} {$k <= 7} {incr k 2} { riser xmem$index $k $x_track }
    wire m2 8.0 $x_track [strip xmem$index 7] $x_track 0.32
    wire m2 8.0 $x_track 8.0 19.3 0.32
    via via1 8.0 19.3

    # cascode drain to the output track
    for {set k 1} {$k <= 11} {incr k 2} { riser xcas$index $k $low_track }
    wire m2 9.3 $low_track [strip xcas$index 11] $low_track 0.32
    wire m2 9.3 14.1 9.3 $low_track 0.32

    # memory source and ring to vdd
    for {set k 0} {$k <= 8} {incr k 2} { riser xmem$index $k $low_track }
    wire m2 [strip xmem$index 0] $low_track [expr {$edge + 0.02}] $low_track 0.32
    via via2 [expr {$edge + 0.02}] $low_track
    wire m1 [strip xmem$index 8] $low_track $edge $low_track
    via mcon $edge $low_track

    # memory gate out to the shielded corridor
    gate_bar xmem$index
    wire m1 [get xmem$index last] [get xmem$index gate_y] $corridor [get xmem$index gate_y]
    via via1 $corridor [get xmem$index gate_y]
    wire m2 $corridor [get xmem$index gate_y] $corridor 15.95 0.32
    via via2 $corridor 15.95

    # amplifier: sources to vdd, drains to cg, gates to xg
    for {set k 0} {$k <= 8} {incr k 2} { riser xampa$index $k $vdd_track; riser xampb$index $k $vdd_track }
    for {set k 1} {$k <= 7} {incr k 2} { riser xampa$index $k $cg_track; riser xampb$index $k $cg_track }
    wire m2 [strip xampa$index 0] $vdd_track [expr {$edge + 0.02}] $vdd_track 0.32
    via via2 [expr {$edge + 0.02}] $vdd_track
    wire m1 [strip xampb$index 8] $vdd_track $edge $vdd_track
    via mcon $edge $vdd_track
    wire m2 7.95 $cg_track [strip xampb$index 7] $cg_track 0.32
    wire m1 8.0 [get xampa$index gate_y] [get xampb$index last] [get xampa$index gate_y]
    gate_bar xcas$index
    wire m1 3.86 [get xcas$index gate_y] [get xcas$index last] [get xcas$index gate_y]
    via via1 12.0 [get xcas$index gate_y]
    wire m2 12.0 [get xcas$index gate_y] 12.0 $cg_track 0.32

    # gate resistor from x to xg
    set rg [expr {$side > 0 ? 7.835 : -8.165}]
    box [internal $rg] [internal 17.55] [internal $rg] [internal 17.55]
    device res_generic_po xrg$index w 0.33 l 2 guard 0

    # power-down clamp beside the amplifier
    mos xpd$index pfet_01v8 7.38 [expr {$upper + 5.31 - 2.15}] 0.84 0.15 1 top outer
    wire m2 7.95 $cg_track 7.95 25.4 0.32
    via via1 7.95 25.4
    wire m1 8.39 25.4 8.96 25.4
    via mcon 8.96 25.4
    via via1 8.17 [get xpd$index gate_y]
    wire m2 0 [get xpd$index gate_y] 8.17 [get xpd$index gate_y] 0.32

    # load transistor on the shared vss spine
    mos xld$index nfet_01v8 1.0 17.2 2 2 1 bottom
    riser xld$index 1 [get xcas$index gate_y]
    wire m1 [strip xld$index 0] 18.9 1.0 18.9
    via mcon 1.0 18.9
    via via1 [strip xld$index 0] 18.9
    wire m2 0.6 18.9 [strip xld$index 0] 18.9 0.32
    via via2 0.6 18.9
    wire m3 0 18.9 0.6 18.9 0.5
    wire m1 0 [get xld$index gate_y] [get xld$index centre] [get xld$index gate_y]

    # memory capacitor, top plate toward the corridor
    set mim [expr {$side > 0 ? 5.29 : -32.15}]
    box [internal $mim] [internal 27.2] [internal $mim] [internal 27.2]
    device cap_mim_m3_1 xcm$index w 25 l 25
    if {$side > 0} { select cell xcm$index; sideways }

    # Climb to metal 4 below the plate: metal 3 of any other net keeps 1.2 um
    # from the bottom plate, and Magic wants 1.34 um to the cap layer.
    wire m4 31.5 28.5 $corridor 28.5 0.5
    wire m4 $corridor 25.6 $corridor 28.5 0.5
    via via3 $corridor 25.6

    # corridor between vdd shields
    wire m3 $corridor $exit $corridor 25.6 0.5
    wire m3 [expr {$edge + 0.02}] 10.5 [expr {$edge + 0.02}] 27.3 0.5
    set spine [expr {$corridor + 1.0}]
    wire m3 $spine 3.0 $spine 29.6 0.5
    rect m3 32.0 29.3 [expr {$spine + 0.25}] 29.9

    # inner nets that benches probe
    tag mg$index m3 $corridor 20.0
    tag x$index m2 8.0 $x_track
    tag xg$index m1 8.5 [get xampa$index gate_y]
    tag cg$index m2 9.0 $cg_track
    tag gs$index m1 [expr {($gs_p + $gap) / 2.0}] $bridge
    if {$out ne "sns"} { tag $out m2 12.0 14.1 }
    set side 1
    return $spine
}

copier 1 -1 sns
set spine [copier 2 1 out2]

# rails and the shared vss spine
set reach [expr {$spine + 0.25}]
wire m1 -$reach 3.0 $reach 3.0 0.6
wire m3 -$reach 3.0 $reach 3.0 0.6
wire m1 0 3.0 0 4.0
via via1 0 4.0
via via2 0 4.6
wire m2 0 4.0 0 4.6 0.32
wire m3 0 4.6 0 18.9 0.6

# ports in schematic order
tag vdd m3 0 3.0 1
tag vss m1 -5.0 3.0 1
tag bus_n m2 0 10.5 1
tag bus_p m2 0 11.4 1
tag sns m2 -12.0 14.1 1
tag vbn m1 0 [get xld2 gate_y] 1
foreach index {1 2} {
    foreach phase {g gb s sb o ob d db} {
        set net [string index $phase 0]$index[string range $phase 1 end]
        tag $net m2 [dict get $pins $net] 0.2 1
    }
}
tag pdb m2 0 [get xpd2 gate_y] 1

puts "copier_p: writing build/gds/copier_p.gds"
select top cell
gds write build/gds/copier_p.gds
quit -noprompt
