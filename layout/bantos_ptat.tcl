# BANTOS PTAT core layout

set top bantos_ptat
set gds build/gds/$top.gds

# Convert microns to Magic's grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Paint rectangles
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one level up to another
# Metal3 pads are 0.5 um wide, because a lone 0.4 um pad in a stack to metal4 is under the
# 0.24 um2 minimum area of metal3.
proc stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set cuts {
        li {mcon 0.17 locali 0.17 metal1 0.32}
        m1 {via1 0.26 metal1 0.32 metal2 0.32}
        m2 {via2 0.28 metal2 0.40 metal3 0.50}
        m3 {via3 0.32 metal3 0.50 metal4 0.40}
    }
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        lassign [dict get $cuts [lindex $levels $i]] cut size lower lower_size upper upper_size
        square $lower $x $y $lower_size
        square $upper $x $y $upper_size
        square $cut $x $y $size
    }
}

# Generate device cells
# The kit's draw procedures paint at the origin of the cell being edited, whatever the box, so
# each device variant gets a cell of its own and is placed as an instance.
proc device {name generator params} {
    puts "generating $name"
    cellname create $name
    load $name
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
}

proc instance {name x y} {
    load $::top
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
    select clear
}

# Route through channels
# A channel holds one metal3 track for each net. A device reaches its track with a vertical
# stub, metal2 from the transistor row and metal4 from the blocks above and below it.
set tracks [dict create]
set spans [dict create]
set stubs {}

proc channel {name bottom nets} {
    set i 0
    foreach net $nets {
        dict set ::tracks $name $net [expr {$bottom + $i * 1.0}]
        incr i
    }
}

proc stub {channel_name net x y layer} {
    set track_y [dict get $::tracks $channel_name $net]
    set low [expr {min($y, $track_y)}]
    set high [expr {max($y, $track_y)}]
    set half [expr {$layer eq "metal2" ? 0.16 : 0.2}]
    rect $layer [expr {$x - $half}] [expr {$low - 0.2}] [expr {$x + $half}] [expr {$high + 0.2}]
    if {$layer eq "metal2"} {
        stack $x $track_y m2 m3
    } else {
        stack $x $track_y m3 m4
    }

    set key "$channel_name $net"
    if {[dict exists $::spans $key]} {
        lassign [dict get $::spans $key] left right
        dict set ::spans $key [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set ::spans $key [list $x $x]
    }

    # Report stubs of two nets that would touch
    set clearance [expr {$layer eq "metal2" ? 0.55 : 0.75}]
    foreach other $::stubs {
        lassign $other other_net other_x other_low other_high other_layer
        if {$other_layer eq $layer && $other_net ne $net && abs($other_x - $x) < $clearance
                && $low < $other_high && $high > $other_low} {
            puts "route clash: $net and $other_net at x $x"
        }
    }
    lappend ::stubs [list $net $x $low $high $layer]
}

# Draw the tracks once every stub is known
# Tracks are as wide as the via pads on them, which leaves no notch between two pads.
proc draw_tracks {} {
    dict for {key span} $::spans {
        lassign $key channel_name net
        lassign $span left right
        set y [dict get $::tracks $channel_name $net]
        rect metal3 [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {$right + 0.25}] [expr {$y + 0.25}]
    }
}

# Generate the devices
device ptat_mb sky130_fd_pr__pfet_01v8 {w 10 l 10 nf 2}
device ptat_mp sky130_fd_pr__pfet_01v8 {w 5 l 2 nf 2}
device ptat_mst sky130_fd_pr__pfet_01v8 {w 0.42 l 2 nf 1}
device ptat_mt sky130_fd_pr__nfet_01v8 {w 0.42 l 2 nf 1}
device ptat_ms sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 1}
device ptat_msw sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 1}
device ptat_mss sky130_fd_pr__nfet_01v8 {w 1 l 1 nf 1}
device ptat_mc sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 1}
device ptat_msm sky130_fd_pr__pfet_01v8 {w 1 l 4 nf 1}
device ptat_msq sky130_fd_pr__pfet_01v8 {w 1 l 2 nf 1}
device ptat_msu sky130_fd_pr__pfet_01v8 {w 0.42 l 8 nf 1}
device ptat_msk sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1}
device ptat_rdeg sky130_fd_pr__res_high_po_2p85 {w 2.85 l 38 nx 53}
device ptat_r1 sky130_fd_pr__res_high_po_2p85 {w 2.85 l 38 nx 5}
device ptat_c50 sky130_fd_pr__cap_mim_m3_1 {w 50 l 50}
device ptat_c22 sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}
device ptat_c8 sky130_fd_pr__cap_mim_m3_1 {w 8 l 8}

# Transistor cells: type, fingers, length, finger width
# The generator keeps its gate contacts at both ends of the fingers. Column k (source or drain)
# then lies at (k - fingers / 2) * (l + 0.29) from the centre, and the lower gate contact strip
# 0.32 um (pfet) or 0.275 um (nfet) below the diffusion.
set shapes {
    ptat_mb  {p 2 10 10}
    ptat_mp  {p 2 2 5}
    ptat_mst {p 1 2 0.42}
    ptat_mt  {n 1 2 0.42}
    ptat_ms  {n 1 1 2}
    ptat_msw {n 1 1 0.42}
    ptat_mss {n 1 1 1}
    ptat_mc  {n 1 4 1}
    ptat_msm {p 1 4 1}
    ptat_msq {p 1 2 1}
    ptat_msu {p 1 8 0.42}
    ptat_msk {n 1 8 0.42}
}

load $top

# Define the channels
set row_y 95.0
channel lower 56.0 {sm1 sm2 sk sg vss vddh va vb drn1 drn2 drn3 mid1 mid2 mid3 vptat vg vpcas vpcas2 pdp
    pdn_b vnbias vpbias tie1 tie2 tie3 su0 su1 su2 su3}
channel upper 104.0 {src1 src2 src3 vddh vss}

# Place and route one transistor
# Every column and the gate get a via to metal2 at mid height. Column 0 is a source, and local
# interconnect ties it to the guard ring, which is the body. Every transistor here has its body
# on its source.
proc transistor {cell x y columns gate {up {}}} {
    lassign [dict get $::shapes $cell] type fingers length finger_width
    instance $cell $x $y
    set pitch [expr {$length + 0.29}]
    set edge [expr {$fingers * $pitch / 2.0}]
    set guard [expr {$edge + 0.655}]
    set strip [expr {$finger_width / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]

    # Tie the outer sources to the guard ring
    rect locali [expr {$x - $guard}] [expr {$y - 0.1}] [expr {$x - $edge}] [expr {$y + 0.1}]
    if {$fingers % 2 == 0} {
        rect locali [expr {$x + $edge}] [expr {$y - 0.1}] [expr {$x + $guard}] [expr {$y + 0.1}]
    }

    # Route the columns
    set k 0
    foreach net $columns {
        set column_x [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        stack $column_x $y m1 m2
        stub [expr {$net in $up ? "upper" : "lower"}] $net $column_x $y metal2
        incr k
    }

    # Join the gate strips and route the gate
    set gate_y [expr {$y - $strip}]
    set half [expr {$edge - 0.165}]
    rect metal1 [expr {$x - $half}] [expr {$gate_y - 0.115}] [expr {$x + $half}] [expr {$gate_y + 0.115}]
    set gate_x [expr {$x - ($fingers / 2.0 - 0.5) * $pitch}]
    stack $gate_x $gate_y m1 m2
    stub lower $gate $gate_x $gate_y metal2
}

# Place the branch devices between two dummies
# Each branch device is two halves of 20/10 in wells of their own, in the order 1 2 3 3 2 1, so
# that the three share one centroid.
puts "placing transistors"
set x 14.0
foreach branch {0 1 2 3 3 2 1 0} {
    if {$branch == 0} {
        transistor ptat_mb $x $row_y {vddh vddh vddh} vddh
    } else {
        transistor ptat_mb $x $row_y [list src$branch drn$branch src$branch] vg src$branch
    }
    set x [expr {$x + 25.0}]
}

# Place the protection, catch, start-up tie and start-up release devices
foreach {cell x columns gate} {
    ptat_mp 232 {drn1 mid1 drn1} vpcas
    ptat_mp 241 {drn2 mid2 drn2} vpcas
    ptat_mp 250 {drn3 mid3 drn3} vpcas
    ptat_mp 259 {mid1 va mid1} vpcas2
    ptat_mp 268 {mid2 vb mid2} vpcas2
    ptat_mp 277 {mid3 vptat mid3} vpcas2
    ptat_mc 288 {vss va} vss
    ptat_mc 296 {vss vb} vss
    ptat_mst 305 {vnbias su2} pdn_b
    ptat_msm 313.5 {vddh sm1} vg
    ptat_msq 322 {sm1 sm2} vpbias
    ptat_msq 329.5 {sm2 sk} vpcas
    ptat_msu 340 {vpbias sg} sk
    ptat_msk 353.5 {vss sk} sk
    ptat_msk 367 {vss sg} sk
} {
    transistor $cell $x $row_y $columns $gate
}

# Place the isolated p-wells
# Each pocket is deep n-well under its devices, ringed by n-well that overlaps the deep n-well
# edge by 0.5 um outside and 1.2 um inside (the rule asks 0.4 and 1.03), with an n+ tap on vddh.
# Magic leaves p-well over deep n-well out of the substrate, so the generator's p-well and guard
# ring become the body node.
puts "placing isolated p-wells"
set pocket_left 379.0
foreach group {
    {{ptat_mt {tie1 drn1} pdp}}
    {{ptat_mt {tie2 drn2} pdp}}
    {{ptat_mt {tie3 drn3} pdp}}
    {{ptat_ms {su0 vg} vg}}
    {{ptat_ms {su1 su0} su0}}
    {{ptat_ms {su2 su1} vnbias}}
    {{ptat_msw {su3 su2} pdn_b}}
    {{ptat_mss {vptat su3} sg}}
    {{ptat_mt {vpbias tie1} vg} {ptat_mt {vpbias tie2} vg} {ptat_mt {vpbias tie3} vg} {ptat_mt {vpbias sm1} vg}}
} {
    set width -1.0
    set height 0.0
    foreach member $group {
        lassign [dict get $shapes [lindex $member 0]] type fingers length finger_width
        set width [expr {$width + $fingers * ($length + 0.29) + 2.31}]
        set height [expr {max($height, $finger_width / 2.0 + 0.87)}]
    }
    set left [expr {$pocket_left + 2.3}]
    foreach member $group {
        lassign $member cell columns gate
        lassign [dict get $shapes $cell] type fingers length finger_width
        set half [expr {$fingers * ($length + 0.29) / 2.0 + 0.655}]
        transistor $cell [expr {$left + $half}] $row_y $columns $gate
        set left [expr {$left + 2.0 * $half + 1.0}]
    }

    # Draw the deep n-well, its ring and the ring's tap
    load $top
    set x1 $pocket_left
    set x2 [expr {$pocket_left + $width + 4.6}]
    set y1 [expr {$row_y - $height - 2.3}]
    set y2 [expr {$row_y + $height + 2.3}]
    rect dnwell $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y1 + 1.2}]
    rect nwell [expr {$x1 - 0.5}] [expr {$y2 - 1.2}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x1 + 1.2}] [expr {$y2 + 0.5}]
    rect nwell [expr {$x2 - 1.2}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    set tap_x [expr {$x2 - 0.35}]
    set tap_y [expr {$y1 + 0.35}]
    square nsubdiff $tap_x $tap_y 0.6
    square nsubdiffcont $tap_x $tap_y 0.17
    square locali $tap_x $tap_y 0.33
    stack $tap_x $tap_y li m2
    stub lower vddh $tap_x $tap_y metal2
    set pocket_left [expr {$x2 + 6.5}]
}

# Place the degeneration strings
# The three strings interleave unit by unit between two dummies. Unit k of string s sits at
# position 1 + 3k + s, and each string's links run on a metal2 line of its own across the heads.
puts "placing degeneration strings"
set strings_x 115.0
set strings_y 134.0
set unit_pitch 3.33
instance ptat_rdeg $strings_x $strings_y

proc string_head {position side} {
    set x [expr {$::strings_x + ($position - 26) * $::unit_pitch}]
    set y [expr {$side eq "top" ? $::strings_y + 18.975 : $::strings_y - 21.02}]
    return [list $x $y]
}

for {set s 0} {$s < 3} {incr s} {
    set line [expr {0.35 + 0.6725 * $s}]
    for {set k 0} {$k < 16} {incr k} {
        set side [expr {$k % 2 == 0 ? "bottom" : "top"}]
        lassign [string_head [expr {1 + 3 * $k + $s}] $side] x_from y
        lassign [string_head [expr {4 + 3 * $k + $s}] $side] x_to y
        set y [expr {$y + $line}]
        stack $x_from $y m1 m2
        stack $x_to $y m1 m2
        rect metal2 $x_from [expr {$y - 0.2}] $x_to [expr {$y + 0.2}]
    }

    # Route the string ends
    lassign [string_head [expr {1 + $s}] top] x y
    stack $x [expr {$y + 1.0}] m1 m4
    stub upper vddh $x [expr {$y + 1.0}] metal4
    lassign [string_head [expr {49 + $s}] bottom] x y
    stack $x [expr {$y + 1.0}] m1 m4
    stub upper src[expr {$s + 1}] $x [expr {$y + 1.0}] metal4
}

# Tie the dummies and the guard ring to vss
foreach position {0 52} {
    lassign [string_head $position top] x y_top
    lassign [string_head $position bottom] x y_bottom
    stack $x [expr {$y_top + 1.0}] m1 m4
    stack $x [expr {$y_bottom + 1.0}] m1 m4
    stub upper vss $x [expr {$y_top + 1.0}] metal4
}
set guard_x [expr {$strings_x - 53 * $unit_pitch / 2.0 - 0.325}]
set guard_y [expr {$strings_y - 21.645}]
stack $guard_x $guard_y li m1
rect metal1 [expr {$guard_x - 0.16}] [expr {$guard_y - 1.0}] [expr {$guard_x + 0.16}] $guard_y
stack $guard_x [expr {$guard_y - 0.9}] m1 m4
stub upper vss $guard_x [expr {$guard_y - 0.9}] metal4

# Link the supplies of both channels
foreach {net x} {vddh -6.0 vss -4.0} {
    stub lower $net $x [dict get $tracks upper $net] metal4
    stub upper $net $x [dict get $tracks upper $net] metal4
}

# Place the bipolar array
# Q1 is the centre of a 3x3 array of single devices, ringed by dummies with emitter, base and
# collector on vss. Local interconnect joins each base ring to the collector ring.
puts "placing bipolar array"
set pnp_pitch 6.44
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$i * $pnp_pitch}]
        set y [expr {$j * $pnp_pitch}]
        load $top
        box [um $x] [um $y] [um $x] [um $y]
        sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
        select clear
        rect locali [expr {$x + 3.2}] [expr {$y + 0.13}] [expr {$x + 3.5}] [expr {$y + 1.305}]
        set emitter_x [expr {$x + 3.35}]
        set emitter_y [expr {$y + 3.35}]
        if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
            rect metal1 [expr {$x + 3.19}] [expr {$y + 0.965}] [expr {$x + 3.51}] [expr {$y + 2.0}]
            square mcon $emitter_x [expr {$y + 1.125}] 0.17
        } elseif {$i == 2 && $j == 2} {
            stack $emitter_x $emitter_y m1 m3
        } else {
            stack $emitter_x $emitter_y m1 m2
        }
    }
}

# Join the Q2 emitters in a metal2 ring
set ring_low [expr {$pnp_pitch + 3.35}]
set ring_high [expr {3 * $pnp_pitch + 3.35}]
foreach {x1 y1 x2 y2} [list $ring_low $ring_low $ring_high $ring_low \
        $ring_low $ring_high $ring_high $ring_high \
        $ring_low $ring_low $ring_low $ring_high \
        $ring_high $ring_low $ring_high $ring_high] {
    rect metal2 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

# Route Q1 out on metal3
set centre [expr {2 * $pnp_pitch + 3.35}]
set va_x 35.3
rect metal3 [expr {$centre - 0.25}] [expr {$centre - 0.25}] [expr {$va_x + 0.25}] [expr {$centre + 0.25}]
stack $va_x $centre m3 m4
stub lower va $va_x $centre metal4

# Tie the collector ring to vss
set ring_top [expr {4 * $pnp_pitch + 6.4825}]
stack 1.0 $ring_top li m1
rect metal1 0.84 $ring_top 1.16 [expr {$ring_top + 0.9}]
stack 1.0 [expr {$ring_top + 0.9}] m1 m4
stub lower vss 1.0 [expr {$ring_top + 0.9}] metal4

# Place R1 beside the array
# Three units in series between two dummies: vb enters at the top of the first unit and q2e
# leaves at the bottom of the third.
puts "placing R1"
set r1_x 47.0
set r1_y 22.0
instance ptat_r1 $r1_x $r1_y

proc r1_head {position side} {
    set x [expr {$::r1_x + ($position - 2) * $::unit_pitch}]
    set y [expr {$side eq "top" ? $::r1_y + 18.975 : $::r1_y - 21.02}]
    return [list $x $y]
}

# Link the units on metal1
foreach {from to side} {1 2 bottom 2 3 top} {
    lassign [r1_head $from $side] x_from y
    lassign [r1_head $to $side] x_to y
    rect metal1 $x_from $y $x_to [expr {$y + 2.045}]
}

# Route vb and q2e
lassign [r1_head 1 top] x y
stack $x [expr {$y + 1.0}] m1 m4
stub lower vb $x [expr {$y + 1.0}] metal4
lassign [r1_head 3 bottom] x y
stack $x [expr {$y + 1.0}] m1 m2
rect metal2 [expr {$ring_high - 0.2}] [expr {$ring_low - 0.2}] [expr {$x + 0.2}] [expr {$ring_low + 0.2}]
rect metal2 [expr {$x - 0.2}] [expr {$y + 0.8}] [expr {$x + 0.2}] [expr {$ring_low + 0.2}]

# Tie the dummies and the guard ring to vss
foreach position {0 4} {
    lassign [r1_head $position top] x y_top
    lassign [r1_head $position bottom] x y_bottom
    stack $x [expr {$y_top + 1.0}] m1 m4
    stack $x [expr {$y_bottom + 1.0}] m1 m4
    stub lower vss $x [expr {$y_bottom + 1.0}] metal4
}
set guard_x [expr {$r1_x - 5 * $unit_pitch / 2.0 - 0.325}]
set guard_y [expr {$r1_y - 21.645}]
stack $guard_x $guard_y li m1
rect metal1 [expr {$guard_x - 0.16}] $guard_y [expr {$guard_x + 0.16}] [expr {$guard_y + 1.0}]
stack $guard_x [expr {$guard_y + 0.9}] m1 m4
stub lower vss $guard_x [expr {$guard_y + 0.9}] metal4

# Place the capacitors in a row
# Cell, centre, top plate net, bottom plate net, top plate edge, bottom plate strip and its edge.
# The top plate is metal4, and the bottom plate reaches metal4 through the kit's via3 strip on
# the right.
puts "placing capacitors"
foreach {cell x y plate bottom plate_edge strip strip_edge} {
    ptat_c50 84 26 va vss 24.805 25.67 25.14
    ptat_c50 139 26 vb vss 24.805 25.67 25.14
    ptat_c22 180 40 drn1 vpbias 10.805 11.67 11.14
    ptat_c22 207 40 drn2 vpbias 10.805 11.67 11.14
    ptat_c22 234 40 drn3 vpbias 10.805 11.67 11.14
    ptat_c8 254 47 su1 su2 3.805 4.67 4.14
} {
    instance $cell $x $y
    stub lower $plate $x [expr {$y + $plate_edge - 0.3}] metal4
    stub lower $bottom [expr {$x + $strip}] [expr {$y + $strip_edge - 0.3}] metal4
}

# Draw the tracks and the two unused ports
load $top
draw_tracks
set y [expr {[dict get $tracks lower su3] + 2.0}]
foreach net {pdn pdp_b} x {-6.0 -4.0} {
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    dict set spans "lower $net" [list $x $x]
    dict set tracks lower $net $y
}

# Label the ports at the left end of their tracks
set index 1
foreach net {vddh vss vnbias vpbias vpcas vpcas2 pdn pdn_b pdp pdp_b vg va vb vptat} {
    set y [dict get $tracks lower $net]
    set x [lindex [dict get $spans "lower $net"] 0]
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

# Write the layout
select top cell
file mkdir [file dirname $gds]
gds write $gds
puts "wrote $gds"
quit -noprompt
