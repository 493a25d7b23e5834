# lna_buffer layout

# Device sizes of the schematic (um)
set size {
    Mb  {w 240 l 0.13 ng 48}
    Mbs {w 100 l 0.26 ng 20}
    Cb  {w 42  l 42}
    Rbb {w 0.5 l 84}
}

# Transistor terminals
set pins {
    Mb  {d vdd   g bg  s rfout}
    Mbs {d rfout g bbn s vss}
}

# Spacings (um)
set group_gap 0.6
set lane_gap 0.65
set strip_pitch 1.0
set cap_gap 1.5
set margin 0.5

# Longest resistor strip (um)
set strip_max 30.0

# Largest MIM device (um2, rule MIM.g)
set mim_area_max 5625.0

set out build/layout/lna_buffer.gds

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) lna_buffer
load lna_buffer

# Generate the capacitor
if {[sz Cb w] * [sz Cb l] > $mim_area_max} {error "Cb exceeds the largest MIM device"}
set cb_cell [magic::gencell_makecell sg13g2::cap_cmim w [sz Cb w] l [sz Cb l] doports 0]
set cb_width [expr {[sz Cb w] + 1.2}]
set cb_height [expr {[sz Cb l] + 1.2}]

# Lay out Rbb in a column on the left, Cb right of it, and the row of Mb and Mbs under Cb
set rbb_x [expr {$margin + [sz Rbb w] / 2}]
set rbb_count [strips Rbb $strip_max 1]
set cb_x [expr {$rbb_x + ($rbb_count - 1) * $strip_pitch + [sz Rbb w] / 2 + $cap_gap}]
set row_x [expr {$cb_x + $cb_width / 2}]
set row_y [expr {$margin + 1.5 + [row_half Mbs]}]
set row [mos_row n $row_x $row_y [list [list Mb [sz Mb ng] top] [list Mbs [sz Mbs ng] bottom]] \
    {vdd rfout vss}]
lassign [dict get $row ring] ring_x1 ring_y1 ring_x2 ring_y2
if {$ring_x1 < $cb_x || $ring_x2 > $cb_x + $cb_width} {error "the transistor row is wider than Cb"}
set cb_y [expr {$ring_y2 + $cap_gap}]
place $cb_cell [expr {$cb_x + $cb_width / 2}] [expr {$cb_y + $cb_height / 2}]
set right [expr {$cb_x + $cb_width + $margin}]
set top [expr {$cb_y + $cb_height + $margin}]

lassign [lane $row vdd] vdd_x1 vdd_y1 vdd_x2 vdd_y2
lassign [lane $row rfout] rf_x1 rf_y1 rf_x2 rf_y2
lassign [lane $row vss] vss_x1 vss_y1 vss_x2 vss_y2

# Start Rbb level with the Mb gate strap, so that its lower end joins the strap on metal2
lassign [strap $row bg] bg_x1 bg_y1 bg_x2 bg_y2
set rbb_y [expr {$bg_y1 - 0.1}]
lassign [bank Rbb $rbb_x $rbb_y $rbb_count] rbb_vbb rbb_bg
lassign $rbb_bg hx1 hy1 hx2 hy2
rect m2 $hx1 $bg_y1 $bg_x1 $bg_y2
rect m2 $hx1 $hy1 $hx2 $bg_y2

# Lift the Mb gate strap on via arrays along its length to topmetal1, and run that into the
# Cb top plate
# The arrays start above the strap, away from the vdd lane, and stay 0.6 um clear of the
# bottom plate, which fills metal5 under the whole device.
set lift_y1 [expr {$bg_y2 + 0.3}]
set lift_y2 [expr {$cb_y - 0.6}]
rect m2 $bg_x1 $bg_y1 $bg_x2 $lift_y2
rungs $bg_x1 $lift_y1 $bg_x2 $lift_y2 2 6
rect m6 $bg_x1 $lift_y1 $bg_x2 [expr {$cb_y + 2.0}]

# Bring vbb out from the upper end of Rbb
lassign [head $rbb_vbb] vbb_x vbb_y
rect m3 [expr {$vbb_x - 0.3}] $vbb_y [expr {$vbb_x + 0.3}] [expr {$vbb_y + 1.5}]

# Bring g out from the Cb bottom plate on metal5
set g_x [expr {$cb_x + 4.0}]
rect m5 [expr {$g_x - 1.0}] [expr {$top - 4.0}] [expr {$g_x + 1.0}] $top

# Lift the rfout lane onto metal4 along its length, and run both out to the right edge
rungs $rf_x1 $rf_y1 $right $rf_y2 3 4

# Keep the vdd and vss straps back from the rfout side of their lanes
# Their edges beside the rfout strap would add to rfout's capacitance into the mixer.
set pull 0.4

# Lift the vdd lane onto metal4 and metal5, and run it out to the left edge beside the row
set vdd_edge [expr {$rf_x1 - 0.5}]
rungs 0 $vss_y1 [expr {$vdd_edge - 0.3}] $vdd_y2 3 5
foreach layer {m3 m4 m5} {
    rect $layer [expr {$vdd_edge - 0.5}] [expr {$vdd_y1 + $pull}] $vdd_x1 $vdd_y2
}
rungs $vdd_x1 [expr {$vdd_y1 + $pull}] $vdd_x2 $vdd_y2 3 5

# Give every vss strip two columns of via2 cuts in its lane
pads $row vss $vss_x1 $vss_y1 $vss_x2 $vss_y2

# Tie vss to the ring along the bottom edge of Mbs
vias $vss_x1 [expr {$ring_y1 - 0.08}] $vss_x2 [expr {$ring_y1 + 0.42}] 1 3

# Fill metal3 to metal5 from the vss lane down to the bottom edge, over the Mbs gate strap
rect m3 [expr {$vss_x1 - 0.3}] 0 [expr {$vss_x2 + 0.3}] $vss_y2
rungs $vss_x1 0 $vss_x2 [expr {$vss_y2 - $pull}] 3 5

# Bring bbn out from the Mbs gate strap on metal2, right of the ring and down to the bottom edge
lassign [strap $row bbn] bbn_x1 bbn_y1 bbn_x2 bbn_y2
set bbn_x [expr {$ring_x2 + 0.8}]
rect m2 $bbn_x2 $bbn_y1 [expr {$bbn_x + 0.3}] $bbn_y2
rect m2 [expr {$bbn_x - 0.3}] 0 [expr {$bbn_x + 0.3}] $bbn_y2

# Label the ports in schematic order
pin g m5 $g_x [expr {$top - 1.0}] 1
pin rfout m4 [expr {$right - 0.5}] [mid $rf_y1 $rf_y2] 2
pin vbb m3 $vbb_x [expr {$vbb_y + 1.0}] 3
pin bbn m2 $bbn_x 0.5 4
pin vdd m5 0.5 [mid $vss_y1 $vdd_y2] 5
pin vss m5 [mid $vss_x1 $vss_x2] 0.5 6

gds write $out
quit -noprompt
