# lna_gain layout

# Device sizes of the schematic (um)
set size {
    Mg  {w 275 l 0.13 ng 50}
    Rg  {w 5   l 75}
    Rs  {w 5   l 14.29}
    Cs  {w 45  l 45}
    Cc  {w 52  l 52}
    Rbg {w 0.5 l 35.7}
}

# Transistor terminals
set pins {
    Mg {d g g gb s s}
}

# Spacings (um)
set group_gap 0.6
set lane_gap 0.4
set strip_pitch 1.0
set wide_pitch 7.0
set res_gap 1.5
set cap_gap 1.5
set margin 0.5

# Largest MIM device (um2, rule MIM.g)
set mim_area_max 5625.0

set out build/layout/lna_gain.gds

source [file join [file dirname [info script]] draw.tcl]

# Drop a row of via2 stacks along a resistor head, so that a wide strip takes its full width
proc contacts {box} {
    lassign $box x1 y1 x2 y2
    set y [mid $y1 $y2]
    set count [expr {max(1, int(floor(($x2 - $x1 - 0.4) / 0.65)) + 1)}]
    set step [expr {$count > 1 ? ($x2 - $x1 - 0.4) / ($count - 1) : 0}]
    for {set i 0} {$i < $count} {incr i} {
        stack [expr {$x1 + 0.2 + $i * $step}] $y 2 3 0.2
    }
    list [mid $x1 $x2] $y
}

cellname rename (UNNAMED) lna_gain
load lna_gain

# Generate the capacitors
foreach c {Cc Cs} {
    if {[sz $c w] * [sz $c l] > $mim_area_max} {error "$c exceeds the largest MIM device"}
    set cell($c) [magic::gencell_makecell sg13g2::cap_cmim w [sz $c w] l [sz $c l] doports 0]
    set width($c) [expr {[sz $c w] + 1.2}]
    set height($c) [expr {[sz $c l] + 1.2}]
}

# Set the row so that the upper lane, s, is level with the top of Rs standing on the margin
set finger [expr {[sz Mg w] / double([sz Mg ng])}]
set reach [expr {$finger / 2.0 - 0.135}]
set s_offset [expr {($reach + $lane_gap / 2.0) / 2.0}]
set row_y [expr {$margin + [sz Rs l] + 0.55 - $s_offset}]
set ring_top [expr {$row_y + [row_half Mg]}]
set cap_y [expr {$ring_top + $cap_gap}]
set cap_top [expr {$cap_y + max($height(Cc), $height(Cs))}]

# Lay out Cc on the left, a column of Rg beside it, then Cs with the Mg row and Rs under it
set strip_pitch $wide_pitch
set rg_count [strips Rg [expr {$cap_top - $margin - 0.7}] 1]
set cc_x $margin
set rg_x [expr {$cc_x + $width(Cc) + $res_gap + [sz Rg w] / 2.0}]
set rg_right [expr {$rg_x + ($rg_count - 1) * $strip_pitch + [sz Rg w] / 2.0}]
set cs_x [expr {$rg_right + $res_gap}]
set row_width [expr {[sz Mg ng] * ([sz Mg l] + 0.38) + 0.3 + 1.48}]
set row [mos_row n [expr {$cs_x + $row_width / 2.0}] $row_y [list [list Mg [sz Mg ng] top]] {s g}]
lassign [dict get $row ring] ring_x1 ring_y1 ring_x2 ring_y2
if {$ring_x1 < $rg_right + $res_gap - 0.01} {error "the Mg row runs into the Rg column"}
set rs_x [expr {$ring_x2 + $res_gap + [sz Rs w] / 2.0}]
set riser_x [expr {$rs_x + [sz Rs w] / 2.0 + 1.0}]
place $cell(Cc) [expr {$cc_x + $width(Cc) / 2.0}] [expr {$cap_y + $height(Cc) / 2.0}]
place $cell(Cs) [expr {$cs_x + $width(Cs) / 2.0}] [expr {$cap_y + $height(Cs) / 2.0}]
set top [expr {max($cap_top, $margin + [sz Rg l] + 0.7) + $margin}]

# Draw Rg up the column, Rs from the s lane down to the margin, and Rbg under Cc
lassign [bank Rg $rg_x $margin $rg_count] rg_vloc rg_g
lassign [lane $row s] - s_y1 - s_y2
set s_y [mid $s_y1 $s_y2]
lassign [bank Rs $rs_x [expr {$s_y - [sz Rs l] - 0.55}] 1] rs_s rs_vss
lassign [strap $row gb] gb_x1 gb_y1 gb_x2 gb_y2
set gb_y [mid $gb_y1 $gb_y2]
set strip_pitch 1.0
set rbg_count [strips Rbg [expr {$gb_y - $margin - 0.55}] 0]
set rbg_piece [expr {floor([sz Rbg l] / double($rbg_count) * 100) / 100.0}]
set rbg_x [expr {$rg_x - [sz Rg w] / 2.0 - $res_gap - [sz Rbg w] / 2.0 - ($rbg_count - 1) * $strip_pitch}]
lassign [bank Rbg $rbg_x [expr {$gb_y - $rbg_piece - 0.55}] $rbg_count] rbg_vbg rbg_gb

# Wire gb from the Mg gate strap across the Rg column to the Rbg head, and up to the Cc top plate
# The vias to the top plate sit below Cc and reach in on topmetal1, because the bottom plate
# fills metal5 under the whole device.
lassign $rbg_gb hx1 hy1 hx2 hy2
rect m2 $hx1 [expr {min($hy1, $gb_y1)}] $gb_x1 [expr {max($hy2, $gb_y2)}]
set gb_via [expr {$rg_right - [sz Rg w] / 2.0}]
stack $gb_via $gb_y 2 6
set plate_x [expr {$cc_x + $width(Cc) - 1.0}]
rect m6 [expr {$plate_x - 2.0}] [expr {$gb_y - 0.85}] [expr {$gb_via + 0.85}] [expr {$gb_y + 0.85}]
rect m6 [expr {$plate_x - 2.0}] [expr {$gb_y - 0.85}] $plate_x [expr {$cap_y + 2.5}]

# Wire s from the lane to the Rs head and, on three stacks, up to the Cs top plate
reach $row s [expr {$rs_x + [sz Rs w] / 2.0 - 0.3}]
contacts $rs_s
set s_vias [list [expr {$rs_x - 1.6}] $rs_x [expr {$rs_x + 1.6}]]
foreach x $s_vias {stack $x $s_y 3 6}
rect m4 [expr {$rs_x - 1.85}] [expr {$s_y - 0.25}] [expr {$rs_x + 1.85}] [expr {$s_y + 0.25}]
rect m5 [expr {$rs_x - 2.1}] [expr {$s_y - 0.5}] [expr {$rs_x + 2.1}] [expr {$s_y + 0.5}]
rect m6 [expr {$rs_x - 2.45}] [expr {$s_y - 0.85}] [expr {$rs_x + 2.45}] [expr {$cap_y + 2.5}]

# Wire g from the lane across the ring to the foot of the Rg column, wide, and out at the bottom
lassign [lane $row g] - g_y1 - g_y2
reach $row g [expr {$rg_right - [sz Rg w] / 2.0}]
lassign $rg_g hx1 hy1 hx2 hy2
lassign [contacts $rg_g] g_x
rect m3 $hx1 0 $hx2 $g_y2

# Bring vloc out from the head of the Rg column at the top
lassign $rg_vloc hx1 hy1 hx2 hy2
lassign [contacts $rg_vloc] vloc_x
rect m3 $hx1 $hy1 $hx2 $top

# Run a vss bus along the bottom from the ring to the foot of Rs
lassign $rs_vss hx1 hy1 hx2 hy2
contacts $rs_vss
set bus_x1 [expr {$ring_x2 - 5.0}]
rect m3 $bus_x1 0 [expr {$riser_x + 0.5}] [expr {$margin + 0.6}]
foreach x [list [expr {$ring_x2 - 0.17}] [expr {$ring_x2 - 2.5}] [expr {$ring_x2 - 4.5}]] {
    set y [expr {$ring_y1 + 0.17}]
    stack $x $y 1 3
    rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $y
}

# Tie the Cs bottom plate to vss from the bus, past Rs, and from the top of the ring
stack $riser_x [expr {$margin + 0.3}] 3 4
set plate_y [expr {$cap_y - 0.8}]
rect m4 [expr {$riser_x - 0.5}] [expr {$margin + 0.3}] [expr {$riser_x + 0.5}] $plate_y
stack $riser_x $plate_y 4 5
rect m5 [expr {$riser_x - 0.5}] $plate_y [expr {$riser_x + 0.5}] [expr {$cap_y + 1.0}]
set ring_tie_y [expr {$ring_y2 - 0.17}]
foreach x [list [expr {$ring_x1 + 4.0}] [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {$ring_x2 - 2.0}]] {
    stack $x $ring_tie_y 1 5
    rect m5 [expr {$x - 0.5}] $ring_tie_y [expr {$x + 0.5}] [expr {$cap_y + 1.0}]
}

# Bring vbg out to the left edge from the first Rbg head
lassign [head $rbg_vbg] vbg_x vbg_y
rect m3 0 [expr {$vbg_y - 0.3}] $vbg_x [expr {$vbg_y + 0.3}]

# Bring x out to the left edge from the Cc bottom plate
set x_y [expr {$cap_y + $height(Cc) / 2.0}]
rect m5 0 [expr {$x_y - 1.0}] [expr {$cc_x + 1.0}] [expr {$x_y + 1.0}]

# Label the ports in schematic order, and name the inner nets s and gb
pin x m5 0.5 $x_y 1
pin g m3 $g_x 0.5 2
pin vloc m3 $vloc_x [expr {$top - 0.3}] 3
pin vbg m3 0.5 $vbg_y 4
pin vss m3 [expr {$bus_x1 + 0.5}] 0.5 5
tag s m3 [expr {$ring_x2 - 1.0}] $s_y
tag gb m2 [expr {$gb_x1 + 1.0}] $gb_y

gds write $out
quit -noprompt
