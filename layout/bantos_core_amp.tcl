# BANTOS core amplifier layout

set top bantos_core_amp
set gds build/gds/$top.gds

# Device row, left to right: name type w l left gate right body.
# A wide device is split into parallel units, which LVS merges again.
set pmos_vddh {
    tail_a  p 24 4   t1   vbp    vddh vddh
    tail_b  p 24 4   t1   vbp    vddh vddh
    srcl    p 12 12  xl   vbp    vddh vddh
    srcr    p 12 12  xr   vbp    vddh vddh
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
    tiepr   p 0.42 2 pr   pdn_b  vnbias vnbias
}
set nmos_sub {
    casl     n 10 1  pl   vcn    fl   vss
    casr     n 10 1  pr   vcn    fr   vss
    sinkl    n 20 20 fl   pl     vss  vss
    sinkr    n 20 20 fr   pl     vss  vss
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
    {protr   n 10 1  mr   vnbias pr   pr}
    {csprot  n 1  1  cs   vnbias csb  csb}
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

# Draw one device cell with the kit's generator and find its terminals
proc mos_cell {type w l} {
    global geometry
    set name [string map {. p} "bantos_core_amp_${type}fet_w${w}_l${l}"]
    if {[info exists geometry($name)]} {return $name}
    set kind sky130_fd_pr__${type}fet_01v8
    load $name
    draw_units
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] \
        [list w $w l $l nf 1 topc 0 botc 1 viagt 100]]
    units microns
    set diffusion [expr {$type eq "p" ? "pdiff,pdc" : "ndiff,ndc"}]
    lassign [measure $diffusion -100 -100 100 100] dx0 dy0 dx1 dy1
    set half [expr {$l / 2.0}]
    set left [measure m1 $dx0 $dy0 -$half $dy1]
    set right [measure m1 $half $dy0 $dx1 $dy1]
    set gate [measure m1 -0.05 [expr {$dy0 - 3}] 0.05 $dy0]
    lassign [measure m1 -0.05 $dy1 0.05 [expr {$dy1 + 3}]] - ry0 - ry1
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

# Build every device cell first, so that the top cell is drawn in one pass
foreach group [list $pmos_vddh $pmos_own $nmos_sub {*}$nmos_iso] {
    foreach {name type w l left gate right body} $group {mos_cell $type $w $l}
}
foreach {name size top_net bottom_net} $caps {cap_cell $size}

load $top
units microns
set cursor 0
set stubs {}
set highest 0
set lowest 0

# Place one transistor at the cursor and wire its local straps
proc place_mos {name type w l left gate right body {gap 1.5}} {
    global geometry cursor stubs highest lowest
    set cell [mos_cell $type $w $l]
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
        rect m1 $lx0 $gy0 $xe [expr {$ly0 + 0.3}]
    } else {
        lappend stubs [list $gate [expr {($gx0 + $gx1) / 2}] [expr {($gy0 + $gy1) / 2}] down]
    }

    # Tie the well or p-well ring to the source, or bring it out on a tab
    if {$tab} {
        rect m1 [expr {$qx0 - 1.2}] $qy0 [expr {$qx0 + 0.2}] $qy1
        lappend stubs [list $body [expr {$qx0 - 0.9}] [expr {($qy0 + $qy1) / 2}] up]
    } else {
        rect m1 $rx0 [expr {$ry1 - 0.3}] $rx1 [expr {$qy0 + 0.1}]
    }

    if {$left ne $right} {
        lappend stubs [list $left [expr {($lx0 + $lx1) / 2}] [expr {$ly1 - 0.16}] up]
    }
    lappend stubs [list $right [expr {($rx0 + $rx1) / 2}] [expr {$ry1 - 0.16}] up]

    set cursor [expr {$x + [lindex $bbox 2]}]
    set highest [expr {max($highest, $qy1)}]
    set lowest [expr {min($lowest, [lindex $bbox 1], $gy0)}]
}

# Place transistors in substrate or in their n-wells
foreach group [list $pmos_vddh $pmos_own $nmos_sub] {
    foreach {name type w l left gate right body} $group {
        place_mos $name $type $w $l $left $gate $right $body
    }
    set cursor [expr {$cursor + 1.5}]
}

# Place the isolated NMOS groups, each in deep n-well with an n-well ring on vddh.
# The n-well must overlap the deep n-well by 0.4 um outside and 1.03 um inside.
set cursor [expr {$cursor + 4.5}]
foreach group $nmos_iso {
    set start $cursor
    foreach {name type w l left gate right body} $group {
        place_mos $name $type $w $l $left $gate $right $body 0.8
    }
    set x0 [expr {$start - 1.0}]
    set x1 [expr {$cursor + 1.8}]
    set y0 [expr {$lowest - 1.8}]
    set y1 [expr {$highest + 1.8}]
    rect dnwell $x0 $y0 $x1 $y1
    rect pwell [expr {$x0 + 1.03}] [expr {$y0 + 1.03}] [expr {$x1 - 1.03}] [expr {$y1 - 1.03}]
    rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y0 + 1.03}]
    rect nwell [expr {$x0 - 0.4}] [expr {$y1 - 1.03}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 1.03}] [expr {$y1 + 0.4}]
    rect nwell [expr {$x1 - 1.03}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]

    # Tap the ring at its top edge
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {$y1 - 0.3}]
    rect nsd [expr {$cx - 1.0}] [expr {$cy - 0.35}] [expr {$cx + 1.0}] [expr {$cy + 0.35}]
    rect nsc [expr {$cx - 0.8}] [expr {$cy - 0.085}] [expr {$cx + 0.8}] [expr {$cy + 0.085}]
    rect li [expr {$cx - 0.9}] [expr {$cy - 0.17}] [expr {$cx + 0.9}] [expr {$cy + 0.17}]
    rect mcon [expr {$cx - 0.6}] [expr {$cy - 0.085}] [expr {$cx + 0.6}] [expr {$cy + 0.085}]
    rect m1 [expr {$cx - 0.7}] [expr {$cy - 0.16}] [expr {$cx + 0.7}] [expr {$cy + 0.16}]
    lappend stubs [list vddh $cx $cy up]
    set cursor [expr {$x1 + 6.5 + 1.0}]
}

# Place the capacitors, each plate brought up on metal4 beside or above the plate
set cursor [expr {$cursor - 4.0}]
foreach {name size top_net bottom_net} $caps {
    set cell [cap_cell $size]
    lassign $geometry($cell) bbox plate bottom
    set x [expr {$cursor + 3.0 - [lindex $bbox 0]}]
    box values [um $x] 0um [um $x] 0um
    getcell $cell child 0 0 parent [um $x] 0um
    set y [expr {[lindex $bottom 3] + 2.0}]

    # Lead the top plate up from its middle
    set cx [expr {$x + ([lindex $plate 0] + [lindex $plate 2]) / 2}]
    rect m4 [expr {$cx - 0.6}] [expr {[lindex $plate 3] - 1.0}] [expr {$cx + 0.6}] [expr {$y + 0.3}]
    # Lead the bottom plate up from the kit's metal4 strip at its right
    set bx [expr {$x + [lindex $bottom 2] - 0.5}]
    rect m4 [expr {$bx - 0.25}] 0 [expr {$bx + 0.25}] [expr {$y + 0.3}]

    foreach {px net} [list $cx $top_net $bx $bottom_net] {
        square via3 $px $y 0.4
        rect m3 [expr {$px - 0.25}] [expr {$y - 0.25}] [expr {$px + 0.25}] [expr {$y + 1.05}]
        lappend stubs [list $net $px [expr {$y + 0.8}] up3]
    }
    set cursor [expr {$x + [lindex $bbox 2]}]
    set highest [expr {max($highest, $y + 1.2)}]
}

# Assign one routing track a net in the channel above and below the row
set up_nets {}
set down_nets {}
foreach stub $stubs {
    lassign $stub net x y dir
    if {$dir eq "down"} {
        if {$net ni $down_nets} {lappend down_nets $net}
    } elseif {$net ni $up_nets} {lappend up_nets $net}
}
if {"vbn" ni $up_nets} {lappend up_nets vbn}
set pitch 1.0
set top_base [expr {$highest + 3.0}]
set bottom_base [expr {$lowest - 3.0}]
foreach net $up_nets {set track_up($net) [expr {$top_base + $pitch * [lsearch $up_nets $net]}]}
foreach net $down_nets {set track_down($net) [expr {$bottom_base - $pitch * [lsearch $down_nets $net]}]}

# Run each stub on metal2 to its track
foreach stub $stubs {
    lassign $stub net x y dir
    if {$dir eq "down"} {
        set t $track_down($net)
        rect m2 [expr {$x - 0.13}] [expr {$t - 0.2}] [expr {$x + 0.13}] $y
    } else {
        set t $track_up($net)
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$t + 0.2}]
    }
    if {$dir eq "up3"} {square via2 $x $y 0.4} else {square via1 $x $y 0.32}
    square via2 $x $t 0.4
    lappend span($net,$dir) $x
}

# Join the two tracks of a net that has both, past the right end of the row
set link [expr {$cursor + 3.0}]
foreach net $down_nets {
    if {![info exists track_up($net)]} continue
    rect m2 [expr {$link - 0.13}] $track_down($net) [expr {$link + 0.13}] $track_up($net)
    square via2 $link $track_down($net) 0.4
    square via2 $link $track_up($net) 0.4
    lappend span($net,up) $link
    lappend span($net,down) $link
    set link [expr {$link + 1.0}]
}

# Draw the tracks on metal3
set left_end -3.0
# Give every track at least 1 um of length for the metal3 area rule
foreach net $up_nets {
    set xs [list $left_end [expr {$left_end + 1.0}]]
    foreach dir {up up3} {
        if {[info exists span($net,$dir)]} {lappend xs {*}$span($net,$dir)}
    }
    set t $track_up($net)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$t - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$t + 0.2}]
}
foreach net $down_nets {
    set xs [concat $span($net,down) $left_end]
    set t $track_down($net)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$t - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$t + 0.2}]
}

# Label the ports at the left end of their tracks
set index 1
foreach net $ports {
    set t [expr {[info exists track_up($net)] ? $track_up($net) : $track_down($net)}]
    box values [um [expr {$left_end - 0.2}]] [um [expr {$t - 0.2}]] [um [expr {$left_end + 0.2}]] [um [expr {$t + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

# Write the layout
select top cell
puts "bantos_core_amp: [llength $stubs] wires, box [select bbox] um"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
