# Draws column_core from the kit's device generators into build/column_core.mag and build/column_core.gds.

file mkdir build
cd build
snap internal

# Magic loads a cell from disk when a .mag of its name exists, so start from none
set cells {column_core nswitch_top nswitch_bot pswitch_bot nmirror ncascode namp pload mim10}
foreach cell $cells {
    file delete -force $cell.mag
}

# DRAWING HELPERS
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The generators centre the bounding box, not the channel, so each device cell records its
# channel centre and is placed by that point.
set anchor [dict create]

proc place {cell x y} {
    global anchor
    lassign [dict get $anchor $cell] ax ay
    box values 0 0 0 0
    getcell $cell child [um $ax] [um $ay] parent [um $x] [um $y]
}

# Ports take the schematic's order; any other label only names a net for probing.
set port_order {col_cd col_amp col_cg ref_cd can_cd bias_cd vb vbp vcn}
for {set i 0} {$i < 16} {incr i} { lappend port_order act$i }
for {set i 0} {$i < 16} {incr i} { lappend port_order wl$i }
lappend port_order wbl wblb vdd vss

proc tag {name layer x1 y1 x2 y2} {
    global port_order
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    set index [lsearch -exact $port_order $name]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# DEVICE CELLS
# Every device is drawn once in its own cell and placed by instance, so all mirror devices are one
# geometry in one orientation.
proc device {name type channel settings} {
    global anchor
    load $name
    set p [sky130::${type}_defaults]
    dict set p guard 0
    foreach {key value} $settings {
        dict set p $key $value
    }
    units internal
    sky130::${type}_draw $p
    units microns
    select top cell
    select area $channel
    lassign [select bbox] x1 y1 x2 y2
    units internal
    dict set anchor $name [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    select clear
    save $name
}

set mirror_l 3.2
device nswitch_top sky130_fd_pr__nfet_01v8 nmos {botc 0}
device nswitch_bot sky130_fd_pr__nfet_01v8 nmos {topc 0}
device pswitch_bot sky130_fd_pr__pfet_01v8 pmos {topc 0}
device nmirror sky130_fd_pr__nfet_01v8 nmos [list w 2.5 l $mirror_l botc 0]
device ncascode sky130_fd_pr__nfet_01v8 nmos {w 4 l 0.5 nf 2 topc 0}
device namp sky130_fd_pr__nfet_01v8_lvt nmoslvt {w 7 l 1 nf 2 botc 0}
device pload sky130_fd_pr__pfet_01v8 pmos {w 2 l 2 botc 0}
dict set anchor mim10 {0 0}

load mim10
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 10
dict set p l 10
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
save mim10

load column_core

# FLOORPLAN
# One row of 36 slices at 4.8 um. Bias and reference stacks sit in equal halves at both ends, so
# their centroid is the centroid of the 16 cells, and a dummy mirror closes each end.
set pitch 4.8
set slices {}
lappend slices dummy
foreach i {0 1 2 3} { lappend slices [list bias $i] }
foreach i {0 1 2 3} { lappend slices [list ref $i] }
lappend slices keep
for {set i 0} {$i < 16} {incr i} { lappend slices [list cell $i] }
lappend slices cancel
foreach i {4 5 6 7} { lappend slices [list ref $i] }
foreach i {4 5 6 7} { lappend slices [list bias $i] }
lappend slices dummy
set last [expr {[llength $slices] - 1}]
set row_end [expr {[llength $slices] * $pitch}]

# Rows of the slice, in um
set y_mirror 2.9
set y_switch 5.6
set y_latch_n 10.4
set y_latch_p 13.0

# Buses along the row
set bl_y {6.6 7.0}
set rbl_y {7.3 7.7}
set bbl_y {8.05 8.45}
set vss_y {8.81 9.19}
set vdd_y {13.71 14.09}
set wbl_y {15.31 15.69}
set wblb_y {16.01 16.39}

# SUBSTRATE TAP AND VSS RAIL
rect psd 0.2 0.55 [expr {$row_end - 0.2}] 1.05
rect psc 0.4 0.7 [expr {$row_end - 0.4}] 0.9
rect locali 0.3 0.62 [expr {$row_end - 0.3}] 0.98
rect mcon 0.5 0.7 [expr {$row_end - 0.5}] 0.9
rect metal1 0.2 0.5 [expr {$row_end - 0.2}] 1.1

# MIRROR ROW
proc mirror {x} {
    global y_mirror
    place nmirror [expr {$x + 2.2}] $y_mirror
}

proc dummy_slice {x} {
    global y_mirror
    mirror $x
    # source, drain and gate all on vss
    rect metal1 [expr {$x + 0.34}] 0.5 [expr {$x + 0.57}] [expr {$y_mirror - 1.25}]
    rect metal1 [expr {$x + 3.83}] 0.5 [expr {$x + 4.06}] [expr {$y_mirror - 1.25}]
    rect metal1 [expr {$x + 0.62}] [expr {$y_mirror + 1.41}] [expr {$x + 3.78}] [expr {$y_mirror + 1.82}]
    via1 [expr {$x + 1.2}] [expr {$y_mirror + 1.63}]
    rect metal2 [expr {$x + 1.01}] 0.61 [expr {$x + 1.39}] [expr {$y_mirror + 1.63}]
    via1 [expr {$x + 1.2}] 0.8
}

# One read stack: mirror, weight switch and activation switch. The activation drain rises on metal2
# to the height top, where its line runs.
proc stack {x top} {
    global y_mirror y_switch
    mirror $x
    rect metal1 [expr {$x + 0.34}] 0.5 [expr {$x + 0.57}] [expr {$y_mirror - 1.25}]

    # tail
    via1 [expr {$x + 3.99}] [expr {$y_mirror + 0.9}]
    place nswitch_top [expr {$x + 4.21}] $y_switch
    via1 [expr {$x + 3.915}] $y_switch
    rect metal2 [expr {$x + 3.725}] [expr {$y_mirror + 0.71}] [expr {$x + 4.18}] [expr {$y_switch + 0.19}]

    # mid
    place nswitch_top [expr {$x + 5.31}] $y_switch
    rect metal1 [expr {$x + 4.315}] [expr {$y_switch - 0.21}] [expr {$x + 5.205}] [expr {$y_switch + 0.21}]

    # activation drain up to its line
    via1 [expr {$x + 5.625}] $y_switch
    rect metal2 [expr {$x + 5.435}] [expr {$y_switch - 0.19}] [expr {$x + 5.815}] $top
}

# Replica stack: both switches held on from vdd
proc replica_slice {x top {riser 4.21}} {
    global y_switch vdd_y
    stack $x $top
    rect metal1 [expr {$x + 4.065}] [expr {$y_switch + 0.37}] [expr {$x + 5.455}] [expr {$y_switch + 0.6}]
    rect metal1 [expr {$x + $riser - 0.115}] [expr {$y_switch + 0.37}] [expr {$x + $riser + 0.115}] [lindex $vdd_y 1]
    via1 [expr {$x + $riser}] [expr {([lindex $vdd_y 0] + [lindex $vdd_y 1]) / 2}]
}

# BIT CELL
# 6T latch above its read stack. Inverters face each other, q and qb leave on metal2 at the outer
# sides and cross over the facing gate lines at two heights.
proc cell_slice {x index} {
    global y_switch y_latch_n y_latch_p bl_y vss_y vdd_y wbl_y wblb_y
    stack $x [lindex $bl_y 1]
    set yn $y_latch_n
    set yp $y_latch_p

    # activation gate pad, enlarged for area
    rect metal1 [expr {$x + 5.165}] [expr {$y_switch + 0.37}] [expr {$x + 5.455}] [expr {$y_switch + 0.85}]
    tag act$index metal1 [expr {$x + 5.2}] [expr {$y_switch + 0.5}] [expr {$x + 5.42}] [expr {$y_switch + 0.7}]

    # latch devices
    place nswitch_bot [expr {$x + 3.5}] $yn
    place nswitch_top [expr {$x + 4.8}] $yn
    place nswitch_top [expr {$x + 6.0}] $yn
    place nswitch_bot [expr {$x + 7.1}] $yn
    place pswitch_bot [expr {$x + 4.8}] $yp
    place pswitch_bot [expr {$x + 6.0}] $yp

    # q and qb
    rect metal1 [expr {$x + 3.605}] [expr {$yn - 0.21}] [expr {$x + 4.695}] [expr {$yn + 0.21}]
    rect metal1 [expr {$x + 6.105}] [expr {$yn - 0.21}] [expr {$x + 6.995}] [expr {$yn + 0.21}]
    tag xcell${index}_q metal1 [expr {$x + 3.62}] [expr {$yn - 0.15}] [expr {$x + 3.8}] [expr {$yn + 0.15}]
    tag xcell${index}_qb metal1 [expr {$x + 6.82}] [expr {$yn - 0.15}] [expr {$x + 6.98}] [expr {$yn + 0.15}]
    rect metal1 [expr {$x + 4.01}] [expr {$yp - 0.19}] [expr {$x + 4.695}] [expr {$yp + 0.19}]
    rect metal1 [expr {$x + 6.105}] [expr {$yp - 0.19}] [expr {$x + 6.79}] [expr {$yp + 0.19}]
    via1 [expr {$x + 4.2}] $yn
    via1 [expr {$x + 4.2}] $yp
    via1 [expr {$x + 6.6}] $yn
    via1 [expr {$x + 6.6}] $yp
    rect metal2 [expr {$x + 4.01}] [expr {$yn - 0.19}] [expr {$x + 4.39}] [expr {$yp + 0.19}]
    rect metal2 [expr {$x + 6.41}] [expr {$yn - 0.19}] [expr {$x + 6.79}] [expr {$yp + 0.19}]

    # gate lines and the crossing
    rect metal1 [expr {$x + 4.655}] [expr {$yn + 0.37}] [expr {$x + 4.945}] [expr {$yp - 0.415}]
    rect metal1 [expr {$x + 5.855}] [expr {$yn + 0.37}] [expr {$x + 6.145}] [expr {$yp - 0.415}]
    via1 [expr {$x + 6.0}] 11.34
    rect metal2 [expr {$x + 4.01}] 11.15 [expr {$x + 6.19}] 11.53
    via1 [expr {$x + 4.8}] 11.94
    rect metal2 [expr {$x + 4.61}] 11.75 [expr {$x + 6.79}] 12.13

    # q down to the weight switch
    rect metal1 [expr {$x + 4.095}] [expr {$y_switch + 0.37}] [expr {$x + 4.325}] [expr {$yn + 0.21}]
    rect metal1 [expr {$x + 4.065}] [expr {$y_switch + 0.37}] [expr {$x + 4.355}] [expr {$y_switch + 0.6}]

    # word line
    via1 [expr {$x + 3.5}] [expr {$yn - 0.56}]
    via1 [expr {$x + 7.1}] [expr {$yn - 0.56}]
    rect metal1 [expr {$x + 3.355}] [expr {$yn - 0.6}] [expr {$x + 3.645}] [expr {$yn - 0.37}]
    rect metal1 [expr {$x + 6.955}] [expr {$yn - 0.6}] [expr {$x + 7.245}] [expr {$yn - 0.37}]
    rect metal2 [expr {$x + 3.31}] [expr {$yn - 0.75}] [expr {$x + 7.29}] [expr {$yn - 0.37}]
    tag wl$index metal1 [expr {$x + 3.4}] [expr {$yn - 0.7}] [expr {$x + 3.6}] [expr {$yn - 0.42}]

    # vss of the latch
    rect metal1 [expr {$x + 4.905}] [lindex $vss_y 0] [expr {$x + 5.135}] [expr {$yn - 0.21}]
    rect metal1 [expr {$x + 5.665}] [lindex $vss_y 0] [expr {$x + 5.895}] [expr {$yn - 0.21}]
    via1 [expr {$x + 5.02}] 9.0
    via1 [expr {$x + 5.78}] 9.0

    # vdd of the latch and the well tap
    rect metal1 [expr {$x + 4.905}] [expr {$yp + 0.21}] [expr {$x + 5.135}] 14.85
    rect metal1 [expr {$x + 5.665}] [expr {$yp + 0.21}] [expr {$x + 5.895}] 14.85
    via1 [expr {$x + 5.02}] 13.9
    via1 [expr {$x + 5.78}] 13.9
    rect nsd [expr {$x + 4.9}] 14.35 [expr {$x + 5.9}] 14.85
    rect nsc [expr {$x + 5.0}] 14.5 [expr {$x + 5.8}] 14.7
    rect locali [expr {$x + 4.95}] 14.42 [expr {$x + 5.85}] 14.78
    rect mcon [expr {$x + 5.1}] 14.51 [expr {$x + 5.7}] 14.69
    rect metal1 [expr {$x + 4.83}] 14.35 [expr {$x + 5.97}] 14.85

    # write bitlines
    rect metal1 [expr {$x + 3.165}] [expr {$yn + 0.21}] [expr {$x + 3.395}] [lindex $wbl_y 1]
    via1 [expr {$x + 3.28}] 15.5
    rect metal1 [expr {$x + 7.205}] [expr {$yn + 0.21}] [expr {$x + 7.435}] [lindex $wblb_y 1]
    via1 [expr {$x + 7.32}] 16.2
}

# Cancel slice: a replica stack whose drain goes to the cancel cascode above it
proc cancel_slice {x} {
    replica_slice $x 11.2 5.3
    set c [expr {$x + 4.0}]
    place ncascode $c 12.0
    rect metal2 [expr {$c - 0.19}] 10.82 [expr {$x + 5.815}] 11.2
    via1 $c 11.01
    rect metal1 [expr {$c - 0.625}] 9.61 [expr {$c + 0.625}] 9.84
    tag vcn metal1 [expr {$c - 0.5}] 9.65 [expr {$c + 0.5}] 9.8
    rect metal1 [expr {$c - 0.905}] 14.0 [expr {$c - 0.675}] 14.6
    rect metal1 [expr {$c + 0.675}] 14.0 [expr {$c + 0.905}] 14.6
    rect metal1 [expr {$c - 0.905}] 14.37 [expr {$c + 0.905}] 14.6
    tag can_cd metal1 [expr {$c - 0.5}] 14.4 [expr {$c + 0.5}] 14.55
}

# PLACE THE SLICES
for {set s 0} {$s <= $last} {incr s} {
    set x [expr {$s * $pitch}]
    set kind [lindex [lindex $slices $s] 0]
    switch $kind {
        dummy  { dummy_slice $x }
        bias   { replica_slice $x [lindex $bbl_y 1]; via2 [expr {$x + 5.625}] [expr {[lindex $bbl_y 0] + 0.2}] }
        ref    { replica_slice $x [lindex $rbl_y 1]; via2 [expr {$x + 5.625}] [expr {[lindex $rbl_y 0] + 0.2}] }
        keep   { replica_slice $x [lindex $bl_y 1]; set keep_x $x }
        cell   { cell_slice $x [lindex [lindex $slices $s] 1]; set last_cell_x $x }
        cancel { cancel_slice $x }
    }
}

# LINES ALONG THE ROW
set x1 $pitch
set x34 [expr {($last - 1) * $pitch}]

# vb, one gate line over every mirror but the dummies
rect metal1 [expr {$x1 + 0.62}] [expr {$y_mirror + 1.41}] [expr {$x34 + 3.78}] [expr {$y_mirror + 1.64}]
tag vb metal1 [expr {$x1 + 1.0}] [expr {$y_mirror + 1.45}] [expr {$x1 + 2.0}] [expr {$y_mirror + 1.6}]

# bitline on metal2 from the keep-alive to the last cell
rect metal2 [expr {$keep_x + 5.435}] [lindex $bl_y 0] [expr {$last_cell_x + 5.815}] [lindex $bl_y 1]
tag bl metal2 [expr {$keep_x + 6.0}] [lindex $bl_y 0] [expr {$keep_x + 7.0}] [lindex $bl_y 1]

# reference and bias lines on metal3, whole row
rect metal3 [expr {$pitch * 5 + 5.425}] [lindex $rbl_y 0] [expr {$pitch * 30 + 5.825}] [lindex $rbl_y 1]
rect metal3 [expr {$pitch * 1 + 5.425}] [lindex $bbl_y 0] [expr {$pitch * 34 + 5.825}] [lindex $bbl_y 1]
tag rbl metal3 [expr {$pitch * 5 + 6.0}] [lindex $rbl_y 0] [expr {$pitch * 5 + 7.0}] [lindex $rbl_y 1]
tag bbl metal3 [expr {$pitch * 1 + 6.0}] [lindex $bbl_y 0] [expr {$pitch * 1 + 7.0}] [lindex $bbl_y 1]

# latch vss on metal2, down to the tap rail in the keep-alive slice
rect metal2 [expr {$keep_x + 1.8}] [lindex $vss_y 0] [expr {$last_cell_x + 5.97}] [lindex $vss_y 1]
rect metal2 [expr {$keep_x + 1.8}] 0.61 [expr {$keep_x + 2.2}] [lindex $vss_y 1]
via1 [expr {$keep_x + 2.0}] 0.8
tag vss metal1 2.0 0.6 3.0 1.0

# vdd on metal2, whole row
rect metal2 [expr {$x1 + 4.02}] [lindex $vdd_y 0] [expr {$x34 + 4.4}] [lindex $vdd_y 1]
tag vdd metal2 [expr {$x1 + 6.0}] [lindex $vdd_y 0] [expr {$x1 + 7.0}] [lindex $vdd_y 1]

# latch well over the 16 cells
set first_cell_x [expr {$keep_x + $pitch}]
rect nwell [expr {$first_cell_x + 3.0}] 12.2 [expr {$last_cell_x + 6.6}] 15.05

# write bitlines on metal2
rect metal2 [expr {$first_cell_x + 3.09}] [lindex $wbl_y 0] [expr {$last_cell_x + 3.47}] [lindex $wbl_y 1]
rect metal2 [expr {$first_cell_x + 7.13}] [lindex $wblb_y 0] [expr {$last_cell_x + 7.51}] [lindex $wblb_y 1]
tag wbl metal2 [expr {$first_cell_x + 4.0}] [lindex $wbl_y 0] [expr {$first_cell_x + 5.0}] [lindex $wbl_y 1]
tag wblb metal2 [expr {$first_cell_x + 8.0}] [lindex $wblb_y 0] [expr {$first_cell_x + 9.0}] [lindex $wblb_y 1]

# CLAMPS
# Side by side under the cells. Each: cascode (bitline on its centre diffusion), amplifier,
# load and its 10 x 10 um MIM, whose bottom plate goes to vss.
proc clamp {cx cd_name amp_name cg_name tied} {
    # cascode
    place ncascode [expr {$cx + 2.0}] -4.0
    rect metal1 [expr {$cx + 1.375}] -6.39 [expr {$cx + 2.625}] -6.16
    rect metal1 [expr {$cx + 1.095}] -2.0 [expr {$cx + 1.325}] -1.0
    rect metal1 [expr {$cx + 2.675}] -2.0 [expr {$cx + 2.905}] -1.0
    rect metal1 [expr {$cx + 1.095}] -1.23 [expr {$cx + 2.905}] -1.0
    via1 [expr {$cx + 2.0}] -3.0
    rect metal2 [expr {$cx + 1.81}] -3.19 [expr {$cx + 2.19}] -1.48
    rect metal2 [expr {$cx + 1.81}] -1.88 [expr {$cx + 5.44}] -1.48

    # amplifier
    place namp [expr {$cx + 6.0}] -5.75
    rect metal1 [expr {$cx + 4.875}] -2.06 [expr {$cx + 7.125}] -1.86
    via1 [expr {$cx + 5.25}] -1.87
    via1 [expr {$cx + 6.0}] -5.0
    rect metal1 [expr {$cx + 4.595}] -9.85 [expr {$cx + 4.825}] -9.25
    rect metal1 [expr {$cx + 7.175}] -9.85 [expr {$cx + 7.405}] -9.25
    rect metal1 [expr {$cx + 4.595}] -9.85 [expr {$cx + 7.405}] -9.55
    via1 [expr {$cx + 7.33}] -2.7
    rect metal2 [expr {$cx + 7.14}] -2.89 [expr {$cx + 7.52}] 0.99
    via1 [expr {$cx + 7.33}] 0.8

    # load
    place pload [expr {$cx + 10.5}] -5.0
    via1 [expr {$cx + 9.35}] -5.0
    rect metal2 [expr {$cx + 5.81}] -5.19 [expr {$cx + 9.54}] -4.81
    rect metal1 [expr {$cx + 10.31}] -3.765 [expr {$cx + 10.69}] -3.385
    via1 [expr {$cx + 10.5}] -3.575
    rect nwell [expr {$cx + 8.9}] -6.6 [expr {$cx + 12.85}] -3.0
    rect nsd [expr {$cx + 12.1}] -5.5 [expr {$cx + 12.6}] -4.5
    rect nsc [expr {$cx + 12.2}] -5.35 [expr {$cx + 12.5}] -4.65
    rect locali [expr {$cx + 12.15}] -5.45 [expr {$cx + 12.55}] -4.55
    rect mcon [expr {$cx + 12.265}] -5.3 [expr {$cx + 12.435}] -4.7
    rect metal1 [expr {$cx + 11.53}] -5.3 [expr {$cx + 12.6}] -4.7
    rect metal1 [expr {$cx + 12.16}] -7.54 [expr {$cx + 12.54}] -4.5
    via1 [expr {$cx + 12.35}] -7.35
    via2 [expr {$cx + 12.35}] -7.35

    # compensation
    place mim10 [expr {$cx + 6.5}] -16.5
    rect metal2 [expr {$cx + 5.81}] -9.99 [expr {$cx + 6.19}] -4.81
    via2 [expr {$cx + 6.0}] -9.75
    via3 [expr {$cx + 6.0}] -9.75
    rect metal4 [expr {$cx + 5.75}] -11.8 [expr {$cx + 6.25}] -9.5
    rect metal3 [expr {$cx + 0.9}] -11.4 [expr {$cx + 1.5}] -10.3
    via2 [expr {$cx + 1.2}] -10.5
    via1 [expr {$cx + 1.2}] -10.5
    rect metal1 [expr {$cx + 1.01}] -10.69 [expr {$cx + 4.9}] -10.31
    rect metal1 [expr {$cx + 4.595}] -10.69 [expr {$cx + 4.9}] -9.55

    # cascode gate: a port of its own, or tied to the amplifier output
    if {$tied} {
        via1 [expr {$cx + 2.0}] -6.41
        rect metal2 [expr {$cx + 1.81}] -6.6 [expr {$cx + 6.19}] -6.22
    }

    tag $cd_name metal1 [expr {$cx + 1.5}] -1.2 [expr {$cx + 2.5}] -1.03
    if {!$tied} {
        tag $amp_name metal2 [expr {$cx + 7.0}] -5.15 [expr {$cx + 8.0}] -4.85
        tag $cg_name metal1 [expr {$cx + 1.5}] -6.35 [expr {$cx + 2.5}] -6.2
    }
}

set clamp_x {46.0 60.0 74.0}
lassign $clamp_x cx_col cx_ref cx_bias
clamp $cx_col col_cd col_amp col_cg 0
clamp $cx_ref ref_cd ref_amp {} 1
clamp $cx_bias bias_cd bias_amp {} 1

# bitline, reference and bias lines down to their clamps
set bl_drop [expr {$first_cell_x + 2.0}]
rect metal2 [expr {$bl_drop - 0.2}] -1.88 [expr {$bl_drop + 0.2}] [lindex $bl_y 1]
set rbl_drop [expr {$cx_ref + 3.5}]
rect metal3 [expr {$rbl_drop - 0.2}] -1.88 [expr {$rbl_drop + 0.2}] [lindex $rbl_y 1]
via2 $rbl_drop -1.68
set bbl_drop [expr {$cx_bias + 3.5}]
via3 $bbl_drop [expr {([lindex $bbl_y 0] + [lindex $bbl_y 1]) / 2}]
rect metal4 [expr {$bbl_drop - 0.22}] -1.9 [expr {$bbl_drop + 0.22}] [lindex $bbl_y 1]
via3 $bbl_drop -1.68
via2 $bbl_drop -1.68

# clamp bias and supply
rect metal2 [expr {$cx_col + 10.31}] -3.765 [expr {$cx_bias + 10.69}] -3.385
tag vbp metal2 [expr {$cx_col + 11.0}] -3.73 [expr {$cx_col + 12.0}] -3.42
set vdd_drop [expr {$keep_x + 0.8}]
via2 $vdd_drop [expr {([lindex $vdd_y 0] + [lindex $vdd_y 1]) / 2}]
via3 $vdd_drop [expr {([lindex $vdd_y 0] + [lindex $vdd_y 1]) / 2}]
rect metal4 [expr {$vdd_drop - 0.22}] -7.57 [expr {$vdd_drop + 0.22}] [lindex $vdd_y 1]
via3 $vdd_drop -7.35
rect metal3 [expr {$vdd_drop - 0.22}] -7.6 [expr {$cx_bias + 12.57}] -7.1

# OUTPUT
select top cell
save column_core
gds write column_core.gds
quit -noprompt
