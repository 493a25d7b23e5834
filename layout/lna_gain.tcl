# lna_gain layout

# Device sizes of the schematic (um)
set size {
    Mg  {w 275 l 0.13 ng 50}
    Rg  {w 5   l 67.5}
    Rs  {w 5   l 14.29}
    Cs  {w 57.5 l 57.5}
    Cc  {w 52  l 52}
    Rbg {w 0.5 l 62.5}
}

# Transistor terminals
set pins {
    Mg {d g g gb s s}
}

# Spacings (um)
set group_gap 0.6
set lane_gap 0.4
set strip_pitch 1.0
set res_gap 1.5
set cap_gap 1.5
set margin 0.5

# Contacted poly added beyond each head of Rg and Rs (um)
# Rs has the shorter heads, because their resistance adds to its 20 ohm. With heads as long as
# those of Rg, the extracted stage falls below its 0.5 dB gain rise at ff_hot (0.49 dB).
set rg_reach 2.0
set rs_reach 1.2

# Metal2 pads reach this far over the body from each lengthened head, for more via2 cuts (um)
set pad_reach 2.0

# Largest MIM device (um2, rule MIM.g)
set mim_area_max 5625.0

set out build/layout/lna_gain.gds

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) lna_gain
load lna_gain

# Generate the capacitors
foreach c {Cc Cs} {
    if {[sz $c w] * [sz $c l] > $mim_area_max} {error "$c exceeds the largest MIM device"}
    set cell($c) [magic::gencell_makecell sg13g2::cap_cmim w [sz $c w] l [sz $c l] doports 0]
    set width($c) [expr {[sz $c w] + 1.2}]
    set height($c) [expr {[sz $c l] + 1.2}]
}

# Stand Rs on the margin, and set the row so that its source lane is level with the upper head of Rs
set rs_top [expr {$margin + 0.35 + $rs_reach + [sz Rs l]}]
set s_y [expr {$rs_top + (0.385 + $rs_reach) / 2.0}]
set finger [expr {[sz Mg w] / double([sz Mg ng])}]
set reach [expr {$finger / 2.0 - 0.135}]
set s_offset [expr {($reach + $lane_gap / 2.0) / 2.0}]
set row_y [expr {$s_y - $s_offset}]
set ring_top [expr {$row_y + [row_half Mg]}]
set cap_y [expr {$ring_top + $cap_gap}]

# Lay out Cc on the left, Rg as one strip beside it, then the Mg row under Cs, and Rs
set cc_x $margin
set rg_x [expr {$cc_x + $width(Cc) + $res_gap + [sz Rg w] / 2.0}]
set rg_x1 [expr {$rg_x - [sz Rg w] / 2.0}]
set rg_x2 [expr {$rg_x + [sz Rg w] / 2.0}]
set cs_x [expr {$rg_x2 + $res_gap}]
set row_width [expr {[sz Mg ng] * ([sz Mg l] + 0.38) + 0.3 + 1.48}]
set row [mos_row n [expr {$cs_x + $row_width / 2.0}] $row_y [list [list Mg [sz Mg ng] top]] {s g}]
lassign [dict get $row ring] ring_x1 ring_y1 ring_x2 ring_y2
set rs_x [expr {$ring_x2 + $res_gap + [sz Rs w] / 2.0}]
set rs_x1 [expr {$rs_x - [sz Rs w] / 2.0}]
set rs_x2 [expr {$rs_x + [sz Rs w] / 2.0}]
set cs_x2 [expr {$cs_x + $width(Cs)}]
place $cell(Cc) [expr {$cc_x + $width(Cc) / 2.0}] [expr {$cap_y + $height(Cc) / 2.0}]
place $cell(Cs) [expr {$cs_x + $width(Cs) / 2.0}] [expr {$cap_y + $height(Cs) / 2.0}]

# Draw Rg and Rs, each with both heads lengthened
set strip_pitch 1.0
lassign [bank Rg $rg_x [expr {$margin + $rg_reach}] 1] rg_top rg_bottom
set rg_vloc [terminal $rg_top top $rg_reach]
set rg_g [terminal $rg_bottom bottom $rg_reach]
lassign [bank Rs $rs_x [expr {$margin + $rs_reach}] 1] rs_head rs_foot
set rs_s [terminal $rs_head top $rs_reach]
set rs_vss [terminal $rs_foot bottom $rs_reach]
set top [expr {[lindex $rg_vloc 3] + $margin}]

# Draw Rbg under Cc in an odd count of strips, right to left, so that gb is the top of the first
# and vbg the foot of the last
lassign [lane $row s] s_x1 s_y1 s_x2 s_y2
lassign [lane $row g] g_x1 g_y1 g_x2 g_y2
lassign [strap $row gb] gb_x1 gb_y1 gb_x2 gb_y2
set rbg_count 5
set rbg_piece [expr {floor([sz Rbg l] / double($rbg_count) * 100) / 100.0}]
set rbg_x [expr {$rg_x1 - $res_gap - [sz Rbg w] / 2.0}]
set strip_pitch -1.0
lassign [bank Rbg $rbg_x [expr {$gb_y1 - $rbg_piece - 0.35}] $rbg_count] rbg_gb rbg_vbg
set strip_pitch 1.0

# Lift the s lane onto metal4, metal5 and topmetal1 along its whole length, out over the Rs head,
# and up into the Cs top plate past the end of the row
# The straps cover the upper 1.7 um of the lane only, to keep them 1.1 um from the g strap.
pad $rs_s top $pad_reach 3
vias $s_x1 [expr {$s_y2 - 1.7}] $rs_x2 $s_y2 3 6
set plate_y [expr {$cap_y + 2.5}]
rect m6 $rs_x1 $s_y1 $rs_x2 $plate_y

# Lift the g lane onto metal4, and take it left across the ring and down over Rg to its foot
set g_pad [pad $rg_g bottom $pad_reach 4]
vias $rg_x1 $g_y1 $g_x2 $g_y2 3 4
vias $rg_x1 [lindex $g_pad 3] $rg_x2 $g_y2 3 4
rect m3 $rg_x1 0 $rg_x2 [expr {[lindex $g_pad 1] + 0.5}]
rect m4 $rg_x1 0 $rg_x2 [expr {[lindex $g_pad 1] + 0.5}]

# Bring vloc out at the top edge from the upper Rg head
set vloc_pad [pad $rg_vloc top $pad_reach 4]
rect m3 $rg_x1 [lindex $vloc_pad 3] $rg_x2 $top
rect m4 $rg_x1 [lindex $vloc_pad 3] $rg_x2 $top

# Thicken the gate strap into a band on metal2 and metal3 over the top of the ring, from the Rbg
# head to the far end of the row
set band_y1 $gb_y1
set band_y2 [expr {$ring_top + 0.5}]
lassign $rbg_gb hx1 hy1 hx2 hy2
rect m2 $hx1 $band_y1 $gb_x2 $band_y2
vias [expr {$hx2 + 0.3}] $band_y1 $gb_x2 $band_y2 2 3

# Rise onto topmetal1 above Rg and reach the Cc top plate
# Topmetal1 keeps 1.64 um from the Cs top plate, which starts 0.8 um inside the device.
set tower_x2 [expr {$cs_x + 0.8 - 1.7}]
set tower_y2 [expr {$cap_y + 1.0}]
vias $rg_x1 $band_y1 $tower_x2 $tower_y2 2 6
set plate_x [expr {$cc_x + $width(Cc) - 0.8}]
rect m6 [expr {$plate_x - 2.5}] $band_y1 $tower_x2 [expr {$cap_y + 3.0}]

# Run vss from the foot of Rs on metal5 to the Cs bottom plate past the end of Rs
# The last strip reaches back over the plate's edge, so that a wider Rs still meets it.
set vss_pad [pad $rs_vss bottom $pad_reach 5]
set vss_x1 [expr {$rs_x2 + 1.0}]
set vss_x2 [expr {max($cs_x2, $vss_x1 + 5.0)}]
rect m5 $rs_x1 0 $vss_x2 [lindex $vss_pad 3]
rect m5 $vss_x1 0 $vss_x2 [expr {$cap_y + 2.0}]
rect m5 [expr {$cs_x2 - 2.0}] [expr {$cap_y + 0.6}] $vss_x2 [expr {$cap_y + 2.0}]

# Tie the bottom of the ring to the foot of Rs on a metal3 bus
rect m3 [expr {$ring_x1 + 4.0}] $margin $rs_x [expr {$margin + 1.0}]
set tie_y [expr {$ring_y1 + 0.17}]
foreach x [list [expr {$ring_x1 + 4.5}] [mid $ring_x1 $ring_x2] [expr {$ring_x2 - 1.0}]] {
    stack $x $tie_y 1 3
    rect m3 [expr {$x - 0.3}] $margin [expr {$x + 0.3}] $tie_y
}

# Bring vbg out at the bottom edge from the foot of the last Rbg strip
lassign [head $rbg_vbg] vbg_x vbg_y
rect m3 [expr {$vbg_x - 0.3}] 0 [expr {$vbg_x + 0.3}] $vbg_y

# Bring x out to the left edge from the Cc bottom plate
set x_y [expr {$cap_y + $height(Cc) / 2.0}]
rect m5 0 [expr {$x_y - 1.0}] [expr {$cc_x + 1.0}] [expr {$x_y + 1.0}]

# Label the ports in schematic order, and name the inner nets s and gb
pin x m5 0.5 $x_y 1
pin g m4 $rg_x 0.25 2
pin vloc m4 $rg_x [expr {$top - 0.25}] 3
pin vbg m3 $vbg_x 0.25 4
pin vss m5 [mid $vss_x1 $vss_x2] 0.25 5
tag s m3 [expr {$s_x2 - 1.0}] [mid $s_y1 $s_y2]
tag gb m2 [expr {$gb_x1 + 1.0}] [mid $gb_y1 $gb_y2]

gds write $out
quit -noprompt
