# lna_core layout

# Device sizes of the schematic (um)
set size {
    Mn1    {w 100 l 0.13 ng 20}
    Mn1r   {w 10  l 0.13 ng 2}
    Mp1    {w 200 l 0.13 ng 40}
    Mp1r   {w 20  l 0.13 ng 4}
    Mf     {w 80  l 0.13 ng 16}
    Mfs    {w 96  l 0.26 ng 16}
    Mgr    {w 27.5 l 0.13 ng 5}
    Cp     {w 58  l 58}
    Cf     {w 84  l 42 ny 2}
    Cg     {w 36  l 36}
    Cdec1  {w 66  l 58}
    Cdec2  {w 41  l 46}
    Cdec3  {w 19  l 36}
    Cdec4  {w 14  l 18}
    Rgp    {w 0.5 l 700}
    Rgf    {w 0.5 l 700}
    Rb     {w 0.5 l 210}
    Rf     {w 2   l 60}
    Rgr    {w 0.5 l 75}
    Rsr    {w 0.5 l 14.29}
    Rsense {w 0.5 l 10}
}

# Transistor terminals
set pins {
    Mn1  {d x    g rfin s vss}
    Mn1r {d xr   g xr   s vss}
    Mp1  {d x    g gp   s vloc}
    Mp1r {d xr   g vgp  s vrep}
    Mf   {d vloc g gf   s fs}
    Mfs  {d fs   g fbn  s vss}
    Mgr  {d gr   g vbg  s sr}
}

# Spacings (um)
set margin 0.5
set group_gap 0.6
set row_gap 1.5
set lane_gap 0.4
set strip_pitch 1.0
set cap_gap 1.0

# Gap between the MIM edges of Cp and Cf, which holds rfin, gp and Rf, and between Cg and Cp,
# which holds the gp join to the Cp top plate (um)
set gap_mim 5.8
set join_gap 3.3

# Largest MIM device (um2, rule MIM.g)
set mim_area_max 5625.0

set out build/layout/lna_core.gds

source [file join [file dirname [info script]] draw.tcl]

# Drawing procedures to share

# Add rows of contacts and via1 cuts beyond a resistor head, on the side dir (1 up, -1 down)
# A wide strip's single row of poly contacts is most of its end resistance. The extra row sits on
# poly added past the head, so the resistor body keeps its length.
proc end_row {box dir {rows 1}} {
    lassign $box x1 y1 x2 y2
    set edge [expr {$dir > 0 ? $y2 : $y1}]
    for {set r 1} {$r < $rows} {incr r} {
        end_row [list $x1 [expr {$y1 + $dir * 0.45 * $r}] $x2 [expr {$y2 + $dir * 0.45 * $r}]] $dir
    }
    rect poly [expr {$x1 - 0.07}] $edge [expr {$x2 + 0.07}] [expr {$edge + $dir * 0.45}]
    rect m1 [expr {$x1 - 0.05}] [expr {$edge - $dir * 0.245}] [expr {$x2 + 0.05}] [expr {$edge + $dir * 0.43}]
    rect m2 $x1 [expr {$edge - $dir * 0.29}] $x2 [expr {$edge + $dir * 0.45}]
    foreach {type a b} {pc 0.12 0.38 via1 0.17 0.4} {
        set ya [expr {min($edge + $dir * $a, $edge + $dir * $b)}]
        set yb [expr {max($edge + $dir * $a, $edge + $dir * $b)}]
        box [fmt $x1]um [fmt $ya]um [fmt $x2]um [fmt $yb]um
        paint $type
    }
}

# Generate a MIM device of the size table and place its lower left corner at x y
# Return the outline of its metal5 bottom plate.
proc mim {dev x y} {
    set pieces [expr {[dict exists $::size $dev ny] ? [sz $dev ny] : 1}]
    if {[sz $dev w] * [sz $dev l] > $::mim_area_max} {error "$dev exceeds the largest MIM device"}
    set cell [magic::gencell_makecell sg13g2::cap_cmim w [sz $dev w] l [sz $dev l] \
        ny $pieces doports 0]
    set width [expr {[sz $dev w] + 1.2}]
    set height [expr {$pieces * ([sz $dev l] + 1.2) + ($pieces - 1) * 0.6}]
    place $cell [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    list $x $y [expr {$x + $width}] [expr {$y + $height}]
}

# Split a main and replica pair into a common-centroid row, outer main groups even
proc centroid {main replica mside rside} {
    set m [sz $main ng]
    set r [sz $replica ng]
    set outer [expr {2 * ($m / 8)}]
    if {$r % 2} {
        set inner [expr {($m - 2 * $outer) / 2}]
        set rest [expr {$m - 2 * $outer - $inner}]
        set plan [list $main $outer $replica [expr {$r / 2}] $main $inner \
                       $replica 1 $main $rest $replica [expr {$r / 2}] $main $outer]
    } else {
        set plan [list $main $outer $replica [expr {$r / 2}] $main \
                       [expr {$m - 2 * $outer}] $replica [expr {$r / 2}] $main $outer]
    }
    set groups {}
    foreach {dev nf} $plan {
        if {$nf > 0} {
            lappend groups [list $dev $nf [expr {$dev eq $main ? $mside : $rside}]]
        }
    }
    return $groups
}

# Check that main and replica fingers match
foreach {main replica} {Mn1 Mn1r Mp1 Mp1r} {
    set wm [expr {[sz $main w] / double([sz $main ng])}]
    set wr [expr {[sz $replica w] / double([sz $replica ng])}]
    if {abs($wm - $wr) > 1e-6 || [sz $main l] != [sz $replica l]} {
        error "$main and $replica fingers differ"
    }
}

cellname rename (UNNAMED) lna_core
load lna_core

# Floorplan
# Cp and Cf sit at the top with rfin, gp and Rf in the gap between them, and Cg with Cdec3
# under Cp. The rows stand under the gap from the bottom edge: Mn1 with Mn1r, Mp1 with Mp1r,
# then Mf with Mfs. Cdec2 covers the resistors left of the rows and Cdec1 those right of them,
# up to Cf, and Cdec4 fills the corner between the gap, Cdec1 and Cf.
set mim_edge [expr {$margin + [sz Cp w] + 0.6}]
set gap_x [expr {$mim_edge + $gap_mim / 2}]
set cf_x [expr {$mim_edge + $gap_mim - 0.6}]
set right [expr {$cf_x + [sz Cf w] + 1.2 + $margin}]
set cdec2_top [expr {$margin + [sz Cdec2 l] + 1.2}]
set cg_y [expr {$cdec2_top + $cap_gap}]
set cp_y [expr {$cg_y + [sz Cg l] + 1.2 + $join_gap}]
set top [expr {$cp_y + [sz Cp l] + 1.2 + $margin}]
set cf_y [expr {$top - $margin - 2 * ([sz Cf l] + 1.2) - 0.6}]
set cdec1_x [expr {$right - $margin - [sz Cdec1 w] - 1.2}]

set cp_box [mim Cp $margin $cp_y]
set cf_box [mim Cf $cf_x $cf_y]
set cg_box [mim Cg [expr {$mim_edge + 0.6 - [sz Cg w] - 1.2}] $cg_y]
set cdec1_box [mim Cdec1 $cdec1_x $margin]
set cdec2_box [mim Cdec2 $margin $margin]
set cdec3_box [mim Cdec3 $margin $cg_y]
if {[lindex $cdec3_box 2] + $cap_gap > [lindex $cg_box 0]} {error "Cdec3 runs into Cg"}
if {[lindex $cdec1_box 3] + $cap_gap > $cf_y} {error "Cdec1 runs into Cf"}

# Rows
set n1_y [expr {0.8 + [row_half Mn1]}]
set n1 [mos_row n $gap_x $n1_y [centroid Mn1 Mn1r bottom top] {x xr vss}]
lassign [dict get $n1 ring] n1_x1 n1_y1 n1_x2 n1_y2
set p_y [expr {$n1_y2 + $row_gap + 0.35 + [row_half Mp1]}]
set p [mos_row p $gap_x $p_y [centroid Mp1 Mp1r top bottom] {vloc vrep xr x}]
lassign [dict get $p ring] p_x1 p_y1 p_x2 p_y2
set f_y [expr {$p_y2 + 0.35 + $row_gap + [sz Mfs w] / [sz Mfs ng] / 2.0 + 0.18 + 0.74}]
set f [mos_row n $gap_x $f_y [list [list Mf [sz Mf ng] top] [list Mfs [sz Mfs ng] top]] \
    {fs vss vloc}]
lassign [dict get $f ring] f_x1 f_y1 f_x2 f_y2
set well_x1 [expr {$p_x1 - 0.35}]
set well_x2 [expr {$p_x2 + 0.35}]
if {[lindex $cdec2_box 2] > $well_x1 - 4.8} {error "no room left of the rows"}
if {$cdec1_x < $well_x2 + 4.8} {error "no room right of the rows"}

# Wire rfin on metal2 and metal3 under the Mn1 gate strap, out to the bottom edge, and up a
# topmetal1 riser over the rows to metal5 in the gap, which joins the Cp and Cf bottom plates
# The port sits on metal2, so that the gate current reaches it through no via.
lassign [strap $n1 rfin] rfin_x1 - rfin_x2 rfin_y2
rect m2 $rfin_x1 0.0 $rfin_x2 $rfin_y2
rect m3 $rfin_x1 0.0 $rfin_x2 $rfin_y2
rungs [expr {$rfin_x1 + 0.1}] 0.3 [expr {$rfin_x2 - 0.1}] [expr {$rfin_y2 - 0.1}] 2 3 3.0 0.6
set riser_x1 [expr {$gap_x - 1.5}]
set riser_x2 [expr {$gap_x + 1.5}]
set riser_top [expr {$f_y2 + 1.8}]
rungs [expr {$rfin_x1 + 1.2}] 0.15 [expr {$rfin_x2 - 1.2}] 1.95 3 6 4.0 0.6
rect m6 $riser_x1 0.15 $riser_x2 $riser_top
vias $riser_x1 [expr {$riser_top - 3.0}] $riser_x2 $riser_top 5 6
set gap_m5_x1 [expr {$mim_edge + 2.3}]
set gap_m5_x2 [expr {$cf_x + 0.6}]
rect m5 $gap_m5_x1 [expr {$riser_top - 3.0}] $gap_m5_x2 [expr {$cp_y + 1.3}]
rect m5 [expr {$mim_edge - 0.6}] $cp_y $gap_m5_x2 [expr {$cp_y + 1.3}]

# Wire x from the Mn1 and Mp1 drain lanes, strapped on metal4 and joined at both ends, down to the
# bottom edge right of the rows, and up a metal5 riser left of the rows to the Cg bottom plate
lassign [lane $n1 x] nx_x1 nx_y1 nx_x2 nx_y2
lassign [lane $p x] px_x1 px_y1 px_x2 px_y2
set x_right [expr {$well_x2 + 0.75}]
set x_drop [expr {$x_right - 4.0}]
set x_low [expr {$n1_y2 + 0.4}]
set xg_x1 $px_x1
set xg_x2 [expr {$px_x1 + 2.0}]
set xr_x1 [expr {$xg_x2 + 0.6}]
set xr_x2 [expr {$xr_x1 + 1.0}]
set xs_x1 [expr {$xr_x2 + 0.6}]

# Strap the lanes and the drop, clear of the xr riser left of the rows
rect m3 $nx_x2 $nx_y1 $x_right $nx_y2
rect m3 $px_x2 $px_y1 $x_right $px_y2
rungs $nx_x1 $nx_y1 $nx_x2 $nx_y2 3 4 3.0 0.6
rungs $xs_x1 $px_y1 [expr {$x_drop - 0.4}] $px_y2 3 4 3.0 0.6
rect m4 $xs_x1 $px_y1 $x_drop $px_y2
rungs $x_drop 0.0 $x_right $px_y2 3 5 3.0 0.6
rungs $xs_x1 $px_y1 $x_drop $px_y2 4 5 3.0 0.6
rungs $nx_x1 $nx_y1 $x_drop $nx_y2 4 5 3.0 0.6
rect m4 $nx_x1 $nx_y1 [expr {$nx_x1 + 1.0}] $px_y2

# Rise to the Cg bottom plate from the left end of the Mp1 drain lane
rect m3 $xg_x1 $x_low $xg_x2 $px_y2
vias $xg_x1 [expr {$x_low + 0.1}] $xg_x2 [expr {$px_y2 - 0.1}] 3 5
rect m5 $xg_x1 [expr {$x_low + 0.1}] $xg_x2 [expr {[lindex $cg_box 1] + 0.6}]

# Wire vss from the Mn1 source lane down the left side to the bottom edge, with the Mfs source
# lane on a second drop further out, and tie both to the rings and to the Cdec2 and Cdec1 bottom
# plates
lassign [lane $n1 vss] ns_x1 ns_y1 ns_x2 ns_y2
lassign [lane $f vss] fv_x1 fv_y1 fv_x2 fv_y2
set vss_in [expr {$n1_x1 - 3.7}]
set vss_out2 [expr {$well_x1 - 0.45}]
set vss_out1 [expr {$vss_out2 - 3.0}]
rect m3 $vss_in 0.0 $ns_x1 $ns_y2
rungs $vss_out1 0.1 $vss_in $ns_y2 3 4 3.0 0.6
rect m3 $vss_out1 $fv_y1 $fv_x2 $fv_y2
rungs $vss_out1 0.1 $vss_out2 [expr {$fv_y2 - 0.1}] 3 4 3.0 0.6
rungs $vss_out2 $fv_y1 [expr {$cdec1_x - 0.8}] $fv_y2 3 4 3.0 0.6
set fv_y3 [expr {$fv_y2 + 2.3}]
rect m4 $vss_out1 $fv_y1 $fv_x1 $fv_y3
rect m3 $vss_out1 $fv_y1 [expr {$f_x1 - 0.3}] $fv_y3
vias $vss_out1 $fv_y1 $vss_out2 $fv_y3 3 4
rungs $vss_in 0.1 $ns_x1 $ns_y2 3 4 3.0 0.6
rungs $ns_x1 $ns_y1 $ns_x2 $ns_y2 3 4 3.0 0.6
foreach y {2.2 3.0} {tie [expr {$n1_x1 + 0.17}] $y}
tie [expr {$f_x1 + 0.17}] [mid $fv_y1 $fv_y2]
tie [expr {$f_x2 - 0.17}] [mid $fv_y1 $fv_y2]
lassign $cdec2_box - - c2_x2 -
foreach y {1.0 10.0} {
    vias $vss_out1 $y $vss_out2 [expr {$y + 3.0}] 3 5
    rect m5 [expr {$c2_x2 - 0.6}] $y $vss_out2 [expr {$y + 3.0}]
}
set vss_dr [expr {$cdec1_x - 2.4}]
rect m3 $fv_x2 $fv_y1 [expr {$cdec1_x - 0.8}] $fv_y2
vias $vss_dr [expr {$fv_y1 - 0.6}] [expr {$cdec1_x - 0.8}] [expr {$fv_y2 + 0.6}] 3 5
rect m5 $vss_dr [expr {$fv_y1 - 0.6}] [expr {$cdec1_x + 0.6}] [expr {$fv_y2 + 0.6}]

# Wire vloc from the Mp1 source and Mf drain lanes, strapped up to a metal5 plate between them and
# lifted to topmetal1 either side of the rfin riser, into the top plates of Cdec2 and Cdec1
# The port sits on topmetal1 at the foot of Cdec1, whose top plate carries vloc up to the rows.
lassign [lane $p vloc] pv_x1 pv_y1 pv_x2 pv_y2
lassign [lane $f vloc] fl_x1 fl_y1 fl_x2 fl_y2
rect m3 [expr {$p_x1 - 0.08}] $pv_y1 [expr {$p_x2 + 0.08}] $pv_y2
foreach x [list [expr {$p_x1 + 0.17}] [expr {$p_x2 - 0.17}]] {stack $x [mid $pv_y1 $pv_y2] 1 3}
set vloc_x1 [expr {$xg_x2 + 0.6}]
rungs [expr {$p_x1 - 0.08}] $pv_y1 [expr {$p_x2 + 0.08}] $pv_y2 3 4 3.0 0.6
rungs $vloc_x1 $pv_y1 [expr {$p_x2 + 0.08}] $pv_y2 4 5 3.0 0.6
rungs $fl_x1 $fl_y1 $fl_x2 $fl_y2 3 5 3.0 0.6
set vloc_y1 [expr {$pv_y1 + 0.1}]
set vloc_y2 [expr {$fl_y2 - 0.1}]
rect m5 $vloc_x1 $pv_y1 [expr {$p_x2 + 0.08}] $fl_y2
set tm_left [expr {$riser_x1 - 1.64}]
set tm_right [expr {$riser_x2 + 1.64}]
vias $vloc_x1 $vloc_y1 $tm_left $vloc_y2 5 6
vias $tm_right $vloc_y1 [expr {$p_x2 + 0.08}] $vloc_y2 5 6
rect m6 [expr {$c2_x2 - 1.8}] $vloc_y1 $tm_left $vloc_y2
rect m6 $tm_right $vloc_y1 [expr {$cdec1_x + 1.8}] $vloc_y2
set vloc_pin_x [expr {$cdec1_x + 4.0}]
rect m6 [expr {$cdec1_x + 1.0}] 0.0 [expr {$cdec1_x + 7.0}] 2.0

# Wire gp on metal2 and metal3 along the Mp1 gate strap, out to a riser right of the rows, on metal5
# under the vloc bridge and topmetal1 above it, and on topmetal1 up the gap to the Cp top plate
lassign [strap $p gp] gp_x1 gp_y1 gp_x2 gp_y2
set gp_y3 [expr {$gp_y1 + 1.75}]
set gp_riser1 [expr {$well_x2 + 0.55}]
set gp_riser2 [expr {$gp_riser1 + 2.5}]
rect m2 $gp_x1 $gp_y1 $gp_riser2 $gp_y3
rect m3 $gp_x1 [expr {$gp_y1 + 0.45}] $gp_riser2 $gp_y3
rungs [expr {$gp_x1 + 0.1}] [expr {$gp_y1 + 0.45}] [expr {$gp_riser1 - 0.2}] $gp_y3 2 3 3.0 0.6
set gp_low [expr {$px_y2 + 0.75}]
set gp_high [expr {$fv_y1 - 0.7}]
rect m3 $gp_riser1 $gp_low $gp_riser2 $gp_high
vias $gp_riser1 $gp_low $gp_riser2 $gp_high 3 5
set gp_turn [expr {$riser_top + 1.7}]
set gp_turn2 [expr {$gp_turn + 3.5}]
set gp_lift [expr {$fv_y2 + 1.3}]
rect m5 $gp_riser1 $gp_low $gp_riser2 [expr {$gp_lift + 3.0}]
vias $gp_riser1 $gp_lift [expr {$cdec1_x - 0.85}] [expr {$gp_lift + 3.0}] 5 6
rect m6 $gp_riser1 $gp_lift [expr {$cdec1_x - 0.85}] $gp_turn2
set gp_tm1 [expr {$mim_edge + 2.66}]
set gp_tm2 [expr {$gp_tm1 + 1.64}]
rect m6 $gp_tm1 $gp_turn [expr {$cdec1_x - 0.85}] $gp_turn2
set gp_join [expr {$cp_y + 0.7}]
rect m6 $gp_tm1 $gp_turn $gp_tm2 [expr {$gp_join + 1.64}]
rect m6 [expr {$mim_edge - 2.0}] $gp_join $gp_tm2 [expr {$gp_join + 1.64}]

# Wire gf from the Mf gate strap up a wide stack above the row, and on topmetal1 to the Cg top plate
lassign [strap $f gf] gf_x1 gf_y1 gf_x2 gf_y2
set gf_top [expr {$f_y2 + 2.0}]
rect m2 $gf_x1 $gf_y1 $gf_x2 $gf_top
set gf_pad2 [expr {$tm_left - 0.1}]
vias [expr {$gf_x1 + 0.1}] [expr {$gf_y2 + 0.2}] $gf_pad2 $gf_top 2 6
rect m6 [expr {$gf_x1 + 0.1}] [expr {$gf_y2 + 0.2}] [expr {$gf_x1 + 4.1}] [expr {[lindex $cg_box 1] + 1.8}]

# Wire fs from the top lane of the Mf and Mfs row up to the lower end of Rf in the gap
set rf_top_y [expr {$gp_join + 1.64 + 1.64 + 1.2}]
set rf_y0 [expr {$rf_top_y - 0.2 - [sz Rf l] - 0.35}]
lassign [bank Rf $gap_x $rf_y0 1] rf_fcf rf_fs
end_row $rf_fs -1 2
end_row $rf_fcf 1 2
lassign [lane $f fs] fs_x1 fs_y1 fs_x2 fs_y2
lassign $rf_fs - - - fs_head
rect m3 [expr {$gap_x - 2.0}] $fs_y1 [expr {$gap_x + 2.0}] [expr {$fs_head - 0.3}]
set fs_low [expr {$gf_top + 0.4}]
rect m2 [expr {$gap_x - 2.0}] $fs_low [expr {$gap_x + 2.0}] $fs_head
vias [expr {$gap_x - 2.0}] $fs_low [expr {$gap_x + 2.0}] [expr {$fs_head - 0.4}] 2 3

# Wire fcf from the upper end of Rf on a stack in the gap to the Cf top plate
vias [expr {$gap_x - 1.4}] [expr {$rf_top_y - 1.2}] [expr {$gap_x + 1.4}] [expr {$rf_top_y + 1.2}] 2 6
rect m6 [expr {$gap_x - 1.4}] [expr {$rf_top_y - 1.2}] [expr {$cf_x + 1.6}] [expr {$rf_top_y + 1.2}]

# Wire xr from the Mn1r drain lane and gate strap to the Mp1r drain lane on metal4, left of the rows
lassign [lane $n1 xr] nr_x1 nr_y1 - nr_y2
lassign [strap $n1 xr] sr_x1 sr_y1 - sr_y2
lassign [lane $p xr] pr_x1 pr_y1 - pr_y2
rect m3 $xr_x1 $nr_y1 $nr_x1 $nr_y2
rect m2 $xr_x1 $sr_y1 $sr_x1 $sr_y2
rect m3 $xr_x1 $pr_y1 $pr_x1 $pr_y2
rect m4 $xr_x1 $nr_y1 $xr_x2 $pr_y2
vias $xr_x1 $nr_y1 $xr_x2 $nr_y2 3 4
vias $xr_x1 $pr_y1 $xr_x2 $pr_y2 3 4
vias $xr_x1 [expr {[mid $sr_y1 $sr_y2] - 0.5}] $xr_x2 [expr {[mid $sr_y1 $sr_y2] + 0.5}] 2 4

# Resistors right of the rows under Cdec1: Rb, Rgp, then Rgr with Mgr and Rsr for the replica
set res_y [expr {$margin + 0.6}]
set rb_x [expr {$cdec1_x + 1.9}]
set rb_count [strips Rb 44.0 1]
lassign [bank Rb $rb_x $res_y $rb_count] rb_x_end rb_rfin
set rgp_x [expr {$rb_x + $rb_count + 2.0}]
set rgp_count [strips Rgp 48.0 1]
lassign [bank Rgp $rgp_x $res_y $rgp_count] rgp_gp rgp_vgp
set rgr_x [expr {$rgp_x + $rgp_count + 2.0}]
set rgr_count [strips Rgr 24.0 1]
lassign [bank Rgr $rgr_x $res_y $rgr_count] rgr_gr rgr_vrep
set mgr_x [expr {$rgr_x + $rgr_count + 3.5}]
set mgr_y [expr {$res_y + 0.6 + [row_half Mgr]}]
set mgr [mos_row n $mgr_x $mgr_y [list [list Mgr [sz Mgr ng] top]] {gr sr}]
lassign [dict get $mgr ring] mg_x1 mg_y1 mg_x2 mg_y2
set rsr_x [expr {$mg_x2 + 2.5}]
lassign [bank Rsr $rsr_x $res_y 1] rsr_sr rsr_vss

# Wire rfin along the bottom on metal2 to Rb
lassign [head $rb_rfin] hx hy
rect m2 $rfin_x2 0.2 [expr {$hx + 0.3}] 0.8
rect m2 [expr {$hx - 0.3}] 0.2 [expr {$hx + 0.3}] $hy

# Wire x from the upper end of Rb down to the x drop
lassign [head $rb_x_end] hx hy
set xb_x [expr {$rb_x - 0.9}]
set xb_y [expr {$px_y1 - 1.6}]
rect m3 [expr {$xb_x - 0.3}] $xb_y [expr {$hx + 0.3}] $hy
rect m3 [expr {$xb_x - 0.3}] [expr {$hy - 0.3}] [expr {$hx + 0.3}] [expr {$hy + 0.3}]
rect m3 $x_drop [expr {$xb_y - 0.3}] $xb_x [expr {$xb_y + 0.3}]

# Wire gp from the first Rgp strip down to the gp strap on metal2
lassign [head $rgp_gp] hx hy
set gpr_x [expr {$rgp_x - 0.8}]
rect m2 [expr {$gpr_x - 0.2}] [expr {$gp_y3 - 0.6}] [expr {$hx + 0.2}] [expr {$hy + 0.2}]
rect m2 [expr {$gpr_x - 0.2}] [expr {$hy - 0.2}] [expr {$hx + 0.2}] [expr {$hy + 0.2}]
rect m2 $gp_riser2 [expr {$gp_y3 - 0.6}] $gpr_x $gp_y3
rect m2 [expr {$gpr_x - 0.2}] [expr {$gp_y3 - 0.6}] $gpr_x [expr {$hy + 0.2}]

# Wire vgp from the Mp1r gate strap, under the rows' gap, to the last Rgp strip and the bottom edge
lassign [strap $p vgp] vg_x1 vg_y1 vg_x2 vg_y2
lassign [head $rgp_vgp] hx hy
set vg_y [expr {$n1_y2 + 0.7}]
rect m2 [expr {$vg_x2 - 0.5}] [expr {$vg_y - 0.25}] $vg_x2 $vg_y2
rect m2 [expr {$vg_x2 - 0.5}] [expr {$vg_y - 0.25}] [expr {$hx + 0.3}] [expr {$vg_y + 0.25}]
rect m2 [expr {$hx - 0.3}] 0.0 [expr {$hx + 0.3}] [expr {$vg_y + 0.25}]

# Wire vrep from the Mp1r source lane, right under the gp stack, to Rgr and the bottom edge
lassign [lane $p vrep] - vr_y1 vr_x2 vr_y2
lassign [head $rgr_vrep] hx hy
set vr_y [mid $vr_y1 $vr_y2]
set vr_out [expr {$well_x2 - 0.1}]
rect m3 $vr_x2 $vr_y1 [expr {$vr_out + 0.25}] $vr_y2
stack $vr_out $vr_y 2 3
rect m2 [expr {$vr_out - 0.25}] [expr {$vr_y - 0.25}] [expr {$hx + 0.3}] [expr {$vr_y + 0.25}]
rect m2 [expr {$hx - 0.3}] 0.0 [expr {$hx + 0.3}] [expr {max($hy, $vr_y + 0.25)}]

# Wire gr and sr of the replica gain stage, and its ring, Rsr and vbg
lassign [head $rgr_gr] hx hy
lassign [lane $mgr gr] ga_x1 ga_y1 ga_x2 ga_y2
reach $mgr gr $hx
link $hx $hy [mid $ga_y1 $ga_y2]
lassign [head $rsr_sr] hx hy
lassign [lane $mgr sr] sa_x1 sa_y1 sa_x2 sa_y2
reach $mgr sr $hx
link $hx $hy [mid $sa_y1 $sa_y2]
lassign [head $rsr_vss] hx hy
rect m2 [expr {$hx - 0.3}] [expr {$margin + 0.1}] [expr {$hx + 0.3}] $hy
stack $hx [expr {$margin + 0.3}] 2 5
stack [expr {$mg_x2 - 0.17}] [expr {$mg_y1 + 0.17}] 1 2
rect m2 [expr {$mg_x2 - 0.42}] [expr {$margin + 0.1}] [expr {$hx + 0.3}] [expr {$mg_y1 + 0.42}]
lassign [strap $mgr vbg] vb_x1 vb_y1 vb_x2 vb_y2
set vbg_x [expr {$mg_x1 - 0.8}]
rect m2 $vbg_x $vb_y1 $vb_x1 $vb_y2
rect m2 $vbg_x 0.0 [expr {$vbg_x + 0.6}] $vb_y2

# Bring fbn from the Mfs gate strap to the right edge on metal4
lassign [strap $f fbn] fb_x1 fb_y1 fb_x2 fb_y2
set fbn_y [expr {$fb_y1 + 0.5}]
vias [expr {$fb_x2 - 1.2}] $fb_y1 $fb_x2 [expr {$fb_y1 + 1.0}] 2 4
rect m4 [expr {$fb_x2 - 1.2}] $fb_y1 $right [expr {$fb_y1 + 1.0}]

# Resistors left of the rows under Cdec2: Rgf, and Rsense beside the vss drop
set rgf_count [strips Rgf 40.0 1]
set rgf_x [expr {[lindex $cdec2_box 2] - 2.2 - ($rgf_count - 1) * $strip_pitch}]
lassign [bank Rgf $rgf_x [expr {$res_y + 6.0}] $rgf_count] rgf_gf rgf_vloc
set rs_x [expr {[lindex $cdec2_box 2] + 0.9}]
lassign [bank Rsense $rs_x [expr {$pv_y1 + 0.4 - [sz Rsense l] - 0.9}] 1] rs_vloc rs_vsense

# Wire gf from the first Rgf strip to the gf stack on metal3
lassign [head $rgf_gf] hx hy
set gfr_y [expr {$gf_top - 0.7}]
rect m3 [expr {$hx - 0.3}] $gfr_y [expr {$gf_x1 + 0.5}] [expr {$gfr_y + 0.6}]
rect m3 [expr {$hx - 0.3}] $gfr_y [expr {$hx + 0.3}] $hy

# Wire vloc from the last Rgf strip and the upper end of Rsense to the Mp1 source lane
lassign [head $rgf_vloc] hx hy
lassign [head $rs_vloc] sx sy
set vl_x [expr {$hx + 1.1}]
rect m2 [expr {$hx - 0.3}] [expr {$hy - 0.3}] [expr {$vl_x + 0.3}] [expr {$hy + 0.3}]
rect m2 [expr {$vl_x - 0.3}] [expr {$hy - 0.3}] [expr {$vl_x + 0.3}] [expr {$sy + 0.3}]
rect m2 [expr {$vl_x - 0.3}] [expr {$sy - 0.3}] [expr {$p_x1 + 0.42}] [expr {$sy + 0.3}]

# Bring vsense out to the bottom edge from the lower end of Rsense
lassign [head $rs_vsense] sx sy
rect m2 [expr {$sx - 0.3}] 0.0 [expr {$sx + 0.3}] $sy

# Join the plates of Cdec3 to those of Cdec2 below it
lassign $cdec3_box c3_x1 c3_y1 c3_x2 -
rect m5 $c3_x1 [expr {$cdec2_top - 0.6}] $c3_x2 [expr {$c3_y1 + 0.6}]
rect m6 [expr {$c3_x1 + 0.8}] [expr {$cdec2_top - 1.8}] [expr {$c3_x2 - 0.8}] [expr {$c3_y1 + 1.8}]

# Place Cdec4 right of the gap under Cf, and join its plates to those of Cdec1
set c4_x [expr {$gap_m5_x2 + 0.6}]
set c4_y [expr {$cf_y - $cap_gap - [sz Cdec4 l] - 1.2}]
if {$c4_y + 0.8 < $gp_turn2 + 1.64} {error "Cdec4 runs into the gp turn"}
lassign [mim Cdec4 $c4_x $c4_y] - - c4_x2 c4_y2
if {$c4_x2 + $cap_gap > $cdec1_x} {error "Cdec4 runs into Cdec1"}
rect m5 [expr {$c4_x2 - 0.6}] [expr {$c4_y + 2.0}] [expr {$cdec1_x + 0.6}] [expr {$c4_y2 - 2.0}]
rect m6 [expr {$c4_x2 - 1.2}] [expr {$c4_y + 3.0}] [expr {$cdec1_x + 1.2}] [expr {$c4_y2 - 3.0}]

# Label the ports in schematic order
pin rfin m2 $gap_x 0.3 1
pin x m3 [expr {$x_right - 1.0}] 0.3 2
pin vloc m6 $vloc_pin_x 0.5 3
pin vrep m2 [lindex [head $rgr_vrep] 0] 0.3 4
pin vgp m2 [lindex [head $rgp_vgp] 0] 0.3 5
pin fbn m4 [expr {$right - 0.3}] $fbn_y 6
pin vbg m2 [expr {$vbg_x + 0.3}] 0.3 7
pin vss m3 [mid $vss_in $ns_x1] 0.3 8
pin vsense m2 $sx 0.3 9

gds write $out
quit -noprompt
