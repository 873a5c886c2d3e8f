# BANTOS core amplifier layout

set top bantos_core_amp
set gds build/gds/$top.gds

# Devices, left to right in their rows: name type w l left gate right body.
# A wide device is split into parallel units, which LVS merges again. The input pair, the
# sources and the sinks are laid out as common-centroid rows of units.
set pmos_vddh {
    tail_a  p 24 4   t1   vbp    vddh vddh
    tail_b  p 24 4   t1   vbp    vddh vddh
    srcl_a  p 6  12  xl   vbp    vddh vddh
    srcr_a  p 6  12  xr   vbp    vddh vddh
    srcr_b  p 6  12  xr   vbp    vddh vddh
    srcl_b  p 6  12  xl   vbp    vddh vddh
    vcns    p 8  4   xv   vbp    vddh vddh
    clampg  p 1  0.5 vg   pdp_b  vddh vddh
    casur_a p 20 1   vg   vpbias xr   vddh
    casur_b p 20 1   vg   vpbias xr   vddh
}
set pmos_own {
    tailp_a p 20 2   t2   vpcas  t1   t1
    tailp_b p 20 2   t2   vpcas  t1   t1
    tailq_a p 20 2   cs   inm    t2   t2
    tailq_b p 20 2   cs   inm    t2   t2
    dummy_l p 25 10  cs   cs     cs   cs
    inp_1   p 25 10  fl   inp    cs   cs
    inm_1   p 25 10  fr   inm    cs   cs
    inm_2   p 25 10  fr   inm    cs   cs
    inp_2   p 25 10  fl   inp    cs   cs
    inp_3   p 25 10  fl   inp    cs   cs
    inm_3   p 25 10  fr   inm    cs   cs
    inm_4   p 25 10  fr   inm    cs   cs
    inp_4   p 25 10  fl   inp    cs   cs
    dummy_r p 25 10  cs   cs     cs   cs
    casul_a p 20 1   tl   vpbias xl   xl
    casul_b p 20 1   tl   vpbias xl   xl
    foldcl  p 1  4   vss  vss    fl   fl
    foldcr  p 1  4   vss  vss    fr   fr
    vcnp    p 4  1   mv   vpcas  xv   xv
    vcnl    p 4  1   vcn  vss    mv   mv
}
set nmos_sub {
    casl     n 10 1  pl   vcn    fl   vss
    casr     n 10 1  pr   vcn    fr   vss
    sinkl_a  n 10 20 fl   pl     vss  vss
    sinkr_a  n 10 20 fr   pl     vss  vss
    sinkr_b  n 10 20 fr   pl     vss  vss
    sinkl_b  n 10 20 fl   pl     vss  vss
    vcnd     n 1  20 vcn  vcn    vss  vss
    clampm   n 1  1  pl   pdn    vss  vss
    clampc   n 1  1  vcn  pdn    vss  vss
    csclamp  n 1  1  csb  pdn    vss  vss
}
# Each group below sits in a p-well of its own over deep n-well, because its bodies are not vss.
set nmos_iso {
    {shiftl1 n 10 1  tl   tl     sl   sl}
    {shiftl2 n 10 1  sl   sl     ml   ml}
    {shiftr  n 10 1  vg   vg     mr   mr}
    {protl   n 10 1  ml   pdn_b  pl   pl}
    {protr   n 10 1  mr   vnbias pr   pr
     tiepr   n 0.42 2 vnbias pdn pr   pr}
    {csprot  n 1  1  cs   vnbias csb  csb}
    {tailh   n 1  1  t2   vpcas  vpcas vpcas}
    {tiet1   n 0.42 2 t1  pdp    vpbias vpbias
     tiexl   n 0.42 2 xl  pdp    vpbias vpbias
     tiexv   n 0.42 2 xv  pdp    vpbias vpbias}
}
# Capacitors: name size top bottom
set caps {
    comp 32 vg vddh
    cxv  16 xv vpbias
    ct1  17 t1 vpbias
    cxl  24 xl vpbias
}
set ports {vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn inp inm vg}

# Geometry helpers, in microns
proc um {v} {return [format %.3fum $v]}
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc measure {layers x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select clear
    select area $layers
    set b [select bbox]
    select clear
    return $b
}

# Give the generators the units they were written for
proc draw_units {} {
    units default
    snap lambda
    box 0 0 0 0
}

# Draw one device cell with the kit's generator and find its terminals.
# In the upper row (side 1) the gate contact is below the channel and the ring's metal above it,
# and in the lower row (side -1) the other way round.
proc mos_cell {type w l side} {
    global geometry
    set name [string map {. p - m} "bantos_core_amp_${type}fet_w${w}_l${l}_${side}"]
    if {[info exists geometry($name)]} {return $name}
    set kind sky130_fd_pr__${type}fet_01v8
    set contacts [expr {$side > 0 ? {topc 0 botc 1 viagt 100 viagb 0} : {topc 1 botc 0 viagt 0 viagb 100}}]
    load $name
    draw_units
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] [list w $w l $l nf 1] $contacts]
    units microns
    set diffusion [expr {$type eq "p" ? "pdiff,pdc" : "ndiff,ndc"}]
    lassign [measure $diffusion -100 -100 100 100] dx0 dy0 dx1 dy1
    set half [expr {$l / 2.0}]
    set left [measure m1 $dx0 $dy0 -$half $dy1]
    set right [measure m1 $half $dy0 $dx1 $dy1]
    if {$side > 0} {
        set gate [measure m1 -0.05 [expr {$dy0 - 3}] 0.05 $dy0]
        lassign [measure m1 -0.05 $dy1 0.05 [expr {$dy1 + 3}]] - ry0 - ry1
    } else {
        set gate [measure m1 -0.05 $dy1 0.05 [expr {$dy1 + 3}]]
        lassign [measure m1 -0.05 [expr {$dy0 - 3}] 0.05 $dy0] - ry0 - ry1
    }
    set ring [measure m1 -100 $ry0 100 $ry1]
    select top cell
    set bbox [select bbox]
    select clear
    set geometry($name) [list $bbox $left $right $gate $ring]
    return $name
}

proc cap_cell {size} {
    global geometry
    set name "bantos_core_amp_cap_${size}"
    if {[info exists geometry($name)]} {return $name}
    load $name
    draw_units
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $size l $size]]
    units microns
    set plate [measure mimcap -100 -100 100 100]
    set bottom [measure m3 -100 -100 100 100]
    select top cell
    set geometry($name) [list [select bbox] $plate $bottom]
    select clear
    return $name
}

# Place one transistor at the cursor and wire its local straps. Its drain, source and body
# leave toward the row's outer channel, its gate toward the inner one.
proc place_mos {side name type w l left gate right body {gap 1.5}} {
    global geometry cursor stubs extent
    set cell [mos_cell $type $w $l $side]
    lassign $geometry($cell) bbox leftm1 rightm1 gatem1 ring
    set tab [expr {$body ne $right}]
    set x [expr {$cursor + $gap + ($tab ? 1.2 : 0) - [lindex $bbox 0]}]
    box values [um $x] 0um [um $x] 0um
    getcell $cell child 0 0 parent [um $x] 0um

    lassign $leftm1 lx0 ly0 lx1 ly1
    lassign $rightm1 rx0 ry0 rx1 ry1
    lassign $gatem1 gx0 gy0 gx1 gy1
    lassign $ring qx0 qy0 qx1 qy1
    foreach v {lx0 lx1 rx0 rx1 gx0 gx1 qx0 qx1} {set $v [expr {[set $v] + $x}]}

    # Join gate to drain for diodes and dummies
    if {$gate eq $left} {
        set xe [expr {$right eq $left ? $rx1 : $gx0 + 0.3}]
        if {$side > 0} {
            rect m1 $lx0 $gy0 $xe [expr {$ly0 + 0.3}]
        } else {
            rect m1 $lx0 [expr {$ly1 - 0.3}] $xe $gy1
        }
    } else {
        lappend stubs [list $gate [expr {($gx0 + $gx1) / 2}] [expr {($gy0 + $gy1) / 2}] inner]
    }

    # Tie the well or p-well ring to the source, or bring it out on a tab
    if {$tab} {
        rect m1 [expr {$qx0 - 1.2}] $qy0 [expr {$qx0 + 0.2}] $qy1
        lappend stubs [list $body [expr {$qx0 - 0.9}] [expr {($qy0 + $qy1) / 2}] outer]
    } elseif {$side > 0} {
        rect m1 $rx0 [expr {$ry1 - 0.3}] $rx1 [expr {$qy0 + 0.1}]
    } else {
        rect m1 $rx0 [expr {$qy1 - 0.1}] $rx1 [expr {$ry0 + 0.3}]
    }

    # Land the drain and source at the strap end that faces the outer channel
    set end [expr {$side > 0 ? $ly1 - 0.16 : $ly0 + 0.16}]
    if {$left ne $right} {
        lappend stubs [list $left [expr {($lx0 + $lx1) / 2}] $end outer]
    }
    lappend stubs [list $right [expr {($rx0 + $rx1) / 2}] $end outer]

    set cursor [expr {$x + [lindex $bbox 2]}]
    lassign $extent y0 y1
    set extent [list [expr {min($y0, [lindex $bbox 1])}] [expr {max($y1, [lindex $bbox 3])}]]
}

# Draw one row of devices into its own cell and return its wires still to be routed
proc draw_row {cell side groups isolated capacitors} {
    global geometry cursor stubs extent
    load $cell
    units microns
    set cursor 0
    set stubs {}

    # Place transistors in substrate or in their n-wells
    foreach group $groups {
        set extent {0 0}
        foreach {name type w l left gate right body} $group {
            place_mos $side $name $type $w $l $left $gate $right $body
        }
        set cursor [expr {$cursor + 1.5}]
    }

    # Place the isolated NMOS groups, each in deep n-well with an n-well ring on vddh.
    # The n-well must overlap the deep n-well by 0.4 um outside and 1.03 um inside,
    # and a deep n-well keeps 6.3 um from the next and 4.5 um from any other n-well.
    if {[llength $isolated]} {set cursor [expr {$cursor + 4.5}]}
    foreach group $isolated {
        set start $cursor
        set extent {0 0}
        foreach {name type w l left gate right body} $group {
            place_mos $side $name $type $w $l $left $gate $right $body 0.8
        }
        lassign $extent y0 y1
        set x0 [expr {$start - 1.0}]
        set x1 [expr {$cursor + 1.8}]
        set y0 [expr {$y0 - 1.8}]
        set y1 [expr {$y1 + 1.8}]
        rect dnwell $x0 $y0 $x1 $y1
        rect pwell [expr {$x0 + 1.03}] [expr {$y0 + 1.03}] [expr {$x1 - 1.03}] [expr {$y1 - 1.03}]
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y0 + 1.03}]
        rect nwell [expr {$x0 - 0.4}] [expr {$y1 - 1.03}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 1.03}] [expr {$y1 + 0.4}]
        rect nwell [expr {$x1 - 1.03}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]

        # Tap the ring on its outer edge
        set cx [expr {($x0 + $x1) / 2}]
        set cy [expr {$side > 0 ? $y1 - 0.3 : $y0 + 0.3}]
        rect nsd [expr {$cx - 1.0}] [expr {$cy - 0.35}] [expr {$cx + 1.0}] [expr {$cy + 0.35}]
        rect nsc [expr {$cx - 0.8}] [expr {$cy - 0.085}] [expr {$cx + 0.8}] [expr {$cy + 0.085}]
        rect li [expr {$cx - 0.9}] [expr {$cy - 0.17}] [expr {$cx + 0.9}] [expr {$cy + 0.17}]
        rect mcon [expr {$cx - 0.6}] [expr {$cy - 0.085}] [expr {$cx + 0.6}] [expr {$cy + 0.085}]
        rect m1 [expr {$cx - 0.7}] [expr {$cy - 0.16}] [expr {$cx + 0.7}] [expr {$cy + 0.16}]
        lappend stubs [list vddh $cx $cy outer]
        set cursor [expr {$x1 + 6.5 + 1.0}]
    }

    # Place the capacitors, both plates led up on metal4 toward the inner channel
    if {[llength $isolated]} {set cursor [expr {$cursor - 4.0}]}
    foreach {name size top_net bottom_net} $capacitors {
        set cell [cap_cell $size]
        lassign $geometry($cell) bbox plate bottom
        set x [expr {$cursor + 3.0 - [lindex $bbox 0]}]
        box values [um $x] 0um [um $x] 0um
        getcell $cell child 0 0 parent [um $x] 0um
        set y [expr {[lindex $bottom 3] + 2.0}]

        # Lead the top plate from its middle and the bottom plate from the kit's strip at its right
        set cx [expr {$x + ([lindex $plate 0] + [lindex $plate 2]) / 2}]
        rect m4 [expr {$cx - 0.6}] [expr {[lindex $plate 3] - 1.0}] [expr {$cx + 0.6}] [expr {$y + 0.3}]
        set bx [expr {$x + [lindex $bottom 2] - 0.26}]
        rect m4 [expr {$bx - 0.24}] 0 [expr {$bx + 0.24}] [expr {$y + 0.3}]

        # Step down to metal2 above the plate, 1.34 um clear of the MIM layer
        foreach {px net} [list $cx $top_net $bx $bottom_net] {
            square via3 $px $y 0.4
            rect m3 [expr {$px - 0.25}] [expr {$y - 0.25}] [expr {$px + 0.25}] [expr {$y + 1.05}]
            lappend stubs [list $net $px [expr {$y + 0.8}] inner3]
        }
        set cursor [expr {$x + [lindex $bbox 2]}]
    }

    select top cell
    set bbox [select bbox]
    select clear
    return [list $bbox $stubs]
}

# Build every device cell first, so that each row is drawn in one pass
foreach group [list $pmos_vddh $pmos_own] {
    foreach {name type w l left gate right body} $group {mos_cell $type $w $l 1}
}
foreach group [list $nmos_sub {*}$nmos_iso] {
    foreach {name type w l left gate right body} $group {mos_cell $type $w $l -1}
}
foreach {name size top_net bottom_net} $caps {cap_cell $size}

# Draw the PMOS row and the NMOS and capacitor row
lassign [draw_row ${top}_pmos 1 [list $pmos_vddh $pmos_own] {} {}] pmos_box pmos_stubs
lassign [draw_row ${top}_nmos -1 [list $nmos_sub] $nmos_iso $caps] nmos_box nmos_stubs

# Give each net one track in each channel it uses: above the PMOS row for its drains, below
# it for its gates, above the NMOS row for its gates and the capacitors, below it for its drains
set pitch 0.8
set clearance 2.5
set channels {top pmos_gate nmos_gate bottom}
foreach channel $channels {set nets($channel) {}}
foreach {row stubs} [list pmos $pmos_stubs nmos $nmos_stubs] {
    foreach stub $stubs {
        lassign $stub net x y dir
        set channel [expr {$dir eq "outer" ? ($row eq "pmos" ? "top" : "bottom") : "${row}_gate"}]
        if {$net ni $nets($channel)} {lappend nets($channel) $net}
    }
}

# Give a port that no device uses (vbn) a track of its own for its label
foreach net $ports {
    set used 0
    foreach channel $channels {if {$net in $nets($channel)} {set used 1}}
    if {!$used} {lappend nets(top) $net}
}

# Stack the channels and the NMOS row below the PMOS row
proc channel_span {names} {expr {$::pitch * ([llength $names] - 1)}}

set base(top) [expr {[lindex $pmos_box 3] + $clearance}]
set step(top) 1
set base(pmos_gate) [expr {[lindex $pmos_box 1] - $clearance}]
set step(pmos_gate) -1
set nmos_gate_top [expr {$base(pmos_gate) - [channel_span $nets(pmos_gate)] - 1.5}]
set base(nmos_gate) [expr {$nmos_gate_top - [channel_span $nets(nmos_gate)]}]
set step(nmos_gate) 1
set nmos_y [expr {$base(nmos_gate) - $clearance - [lindex $nmos_box 3]}]
set base(bottom) [expr {$nmos_y + [lindex $nmos_box 1] - $clearance}]
set step(bottom) -1
foreach channel $channels {
    foreach net $nets($channel) {
        set track($channel,$net) [expr {$base($channel) + $step($channel) * $pitch * [lsearch $nets($channel) $net]}]
    }
}

# Place both rows in the top cell
load $top
units microns
box values 0um 0um 0um 0um
getcell ${top}_pmos child 0 0 parent 0um 0um
box values 0um [um $nmos_y] 0um [um $nmos_y]
getcell ${top}_nmos child 0 0 parent 0um [um $nmos_y]

# Run each wire on metal2 to its track
foreach {row stubs offset} [list pmos $pmos_stubs 0 nmos $nmos_stubs $nmos_y] {
    foreach stub $stubs {
        lassign $stub net x y dir
        set y [expr {$y + $offset}]
        set channel [expr {$dir eq "outer" ? ($row eq "pmos" ? "top" : "bottom") : "${row}_gate"}]
        set t $track($channel,$net)
        set reach [expr {$t > $y ? $t + 0.2 : $t - 0.2}]
        rect m2 [expr {$x - 0.13}] [expr {min($y, $reach)}] [expr {$x + 0.13}] [expr {max($y, $reach)}]
        if {$dir eq "inner3"} {square via2 $x $y 0.4} else {square via1 $x $y 0.32}
        square via2 $x $t 0.4
        lappend span($channel,$net) $x
    }
}

# Join the tracks of a net on whichever side of both rows is nearer to its wires
set left_end -3.0
set middle [expr {max([lindex $pmos_box 2], [lindex $nmos_box 2]) / 2}]
set right_link [expr {2 * $middle + 3.0}]
set left_link [expr {$left_end - 1.5}]
set all_nets {}
foreach channel $channels {
    foreach net $nets($channel) {if {$net ni $all_nets} {lappend all_nets $net}}
}
foreach net $all_nets {
    set ys {}
    set xs {}
    foreach channel $channels {
        if {![info exists track($channel,$net)]} continue
        lappend ys $track($channel,$net) $channel
        if {[info exists span($channel,$net)]} {lappend xs {*}$span($channel,$net)}
    }
    if {[llength $ys] < 4} continue
    if {[tcl::mathop::+ {*}$xs] / [llength $xs] < $middle} {
        set link $left_link
        set left_link [expr {$left_link - 1.0}]
    } else {
        set link $right_link
        set right_link [expr {$right_link + 1.0}]
    }
    set levels [dict keys $ys]
    rect m2 [expr {$link - 0.13}] [tcl::mathfunc::min {*}$levels] [expr {$link + 0.13}] [tcl::mathfunc::max {*}$levels]
    foreach {t channel} $ys {
        square via2 $link $t 0.4
        lappend span($channel,$net) $link
    }
}

# Draw the tracks on metal3, a port's from the left end where it is labelled.
# Each is at least 1 um long for the metal3 area rule.
foreach channel $channels {
    foreach net $nets($channel) {
        set xs [expr {[info exists span($channel,$net)] ? $span($channel,$net) : $left_end}]
        if {$net in $ports} {lappend xs $left_end}
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs], $x0 + 1.0)}]
        set t $track($channel,$net)
        rect m3 [expr {$x0 - 0.2}] [expr {$t - 0.2}] [expr {$x1 + 0.2}] [expr {$t + 0.2}]
    }
}

# Label the ports at the left end of their first track
set index 1
foreach net $ports {
    foreach channel $channels {
        if {[info exists track($channel,$net)]} {set t $track($channel,$net); break}
    }
    box values [um [expr {$left_end - 0.2}]] [um [expr {$t - 0.2}]] [um [expr {$left_end + 0.2}]] [um [expr {$t + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

# Write the layout
select top cell
puts "bantos_core_amp: [llength $pmos_stubs] + [llength $nmos_stubs] wires, box [select bbox] um"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
