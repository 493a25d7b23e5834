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
    Rb     {w 0.5 l 315}
    Rf     {w 2   l 60}
    Rgr    {w 0.5 l 67.5}
    Rsr    {w 0.5 l 14.29}
    Rsense {w 0.5 l 10}
    Rrsense {w 0.5 l 10}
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

# Gap between the MIM edges of Cp and Cf, which holds Rf (um)
set gap_mim 5.8

# Room between Cg and the Mf and Mfs ring for the gf stack, and above the Mp1 row for the gp stacks (um)
set gf_room 2.3
set gp_room 1.4

# Pitch of the ring ties that hold the row bodies on vss and vloc (um)
set tie_pitch 1.5

# Contacted poly added below the lower head of Rf (um)
set rf_reach 3.0

# Stacks from the Mp1 gate strap to the Cp top plate
set gp_stacks 5

# Rows of poly contacts at each end of Rgr and Rsr
# The replica's source path should be ten times that of the gain stage, about 22 ohm. Each row at
# Rsr takes about 2 ohm off it, and with three rows the replica drew too little (a ratio of 10.03).
set rgr_rows 4
set rsr_rows 4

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

# Measure a row of finger groups from the outside of its ring to the outside
proc span {groups} {
    set total [expr {-$::group_gap}]
    foreach g $groups {
        lassign $g dev nf
        set total [expr {$total + $nf * ([sz $dev l] + 0.38) + 0.3 + $::group_gap}]
    }
    expr {$total + 1.48}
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
# Cp and Cf sit at the top with Rf in the gap between them. The rows stand under Cp against the
# gap, Mp1 with Mp1r below Cp, then Mn1 with Mn1r level with the foot of Cf, then Mf with Mfs
# above Cg. Cdec3 and Cdec2 cover the bias resistors and the replica gain stage on the left,
# Cdec4 sits under Cg, and Cdec1 fills the corner under Cf.
set mim_edge [expr {$margin + [sz Cp w] + 0.6}]
set gap_x [expr {$mim_edge + $gap_mim / 2}]
set cf_x [expr {$mim_edge + $gap_mim - 0.6}]
set right [expr {$cf_x + [sz Cf w] + 1.2 + $margin}]
set cdec1_x [expr {$right - $margin - [sz Cdec1 w] - 1.2}]
set cdec2_top [expr {$margin + [sz Cdec2 l] + 1.2}]
set cdec3_y [expr {$cdec2_top + $cap_gap}]
set cdec4_top [expr {$margin + [sz Cdec4 l] + 1.2}]
set cg_y [expr {$cdec4_top + $cap_gap}]
set cg_top [expr {$cg_y + [sz Cg l] + 1.2}]
set cg_x [expr {$margin + [sz Cdec2 w] + 1.2 + $cap_gap + 0.2}]

# Rows, right-justified against Rf
set row_right [expr {$gap_x - [sz Rf w] / 2.0 - 1.2}]
set f_groups [list [list Mf [sz Mf ng] bottom] [list Mfs [sz Mfs ng] bottom]]
set n1_groups [centroid Mn1 Mn1r both top]
set p_groups [centroid Mp1 Mp1r top bottom]
set f_y [expr {$cg_top + $gf_room + [sz Mfs w] / [sz Mfs ng] / 2.0 + 0.62 + 0.74}]
set f [mos_row n [expr {$row_right - [span $f_groups] / 2.0}] $f_y $f_groups {vss vloc fs}]
lassign [dict get $f ring] f_x1 f_y1 f_x2 f_y2
set n1_y [expr {$f_y2 + $row_gap + [row_half Mn1]}]
set n1 [mos_row n [expr {$row_right - [span $n1_groups] / 2.0}] $n1_y $n1_groups {xr x vss}]
lassign [dict get $n1 ring] n1_x1 n1_y1 n1_x2 n1_y2
set p_y [expr {$n1_y2 + $row_gap + 0.35 + [row_half Mp1]}]
set p [mos_row p [expr {$row_right - [span $p_groups] / 2.0}] $p_y $p_groups {vrep vloc xr x}]
lassign [dict get $p ring] p_x1 p_y1 p_x2 p_y2
set well_x1 [expr {$p_x1 - 0.35}]
set well_y2 [expr {$p_y2 + 0.35}]

# Capacitors
set cp_y [expr {$well_y2 + $gp_room}]
set top [expr {$cp_y + [sz Cp l] + 1.2 + $margin}]
set cf_y [expr {$top - $margin - 2 * ([sz Cf l] + 1.2) - 0.6}]
set cp_box [mim Cp $margin $cp_y]
set cf_box [mim Cf $cf_x $cf_y]
set cg_box [mim Cg $cg_x $cg_y]
set cdec1_box [mim Cdec1 $cdec1_x $margin]
set cdec2_box [mim Cdec2 $margin $margin]
set cdec3_box [mim Cdec3 $margin $cdec3_y]
set cdec4_box [mim Cdec4 $cg_x $margin]
lassign $cg_box - - cg_x2 -
if {$cg_x2 + $cap_gap > $cdec1_x} {error "Cg runs into Cdec1"}
if {$cg_top + $cap_gap > $cf_y && $cg_x2 > $cf_x} {error "Cg runs into Cf"}
if {[lindex $cdec1_box 3] + $cap_gap > $cf_y} {error "Cdec1 runs into Cf"}
if {$n1_y2 < $cf_y + 4.0} {error "the Mn1 row does not reach the foot of Cf"}
set strip_x1 [expr {[lindex $cdec3_box 2] + $cap_gap}]
set strip_x2 [expr {$well_x1 - 0.3}]

# Wire rfin from both Mn1 gate straps, joined at both ends of the row, to a plate across the gap
# onto the Cf ring
# The top straps lie between the Mn1r gates, so they join on a bar over the ring. The lower strap
# stays clear of its side of the ring, whose ties hold the Mn1 body on vss.
set rfin_x0 [expr {$n1_x1 - 0.9}]
set rfin_x1 [expr {$n1_x2 + 0.4}]
set rfin_x2 [expr {$cf_x - 0.4}]
set bar_y1 [expr {$n1_y2 - 0.5}]
set bar_y2 [expr {$p_y1 - 0.35 - 0.6}]
foreach run [dict get $n1 runs,rfin] {
    lassign $run side x1 y1 x2 y2
    if {$side eq "top"} {
        rect m2 $x1 $y1 $x2 $bar_y2
    } else {
        set low_y1 $y1
        set low_y2 $y2
    }
}
set low_y0 [expr {$n1_y1 - 0.5}]
rect m2 $rfin_x0 $bar_y1 $rfin_x2 $bar_y2
rungs $rfin_x0 $bar_y1 $rfin_x2 $bar_y2 2 3 3.0
rect m2 $rfin_x0 $low_y1 $rfin_x2 $low_y2
rect m2 $rfin_x0 $low_y1 [expr {$rfin_x0 + 0.5}] $bar_y2
rect m2 [expr {$n1_x2 + 0.3}] $low_y0 $rfin_x2 $low_y2
rect m3 $rfin_x1 $low_y0 $rfin_x2 $bar_y2
rungs $rfin_x1 $low_y0 $rfin_x2 $low_y2 2 3
rungs $rfin_x1 $low_y0 $rfin_x2 $bar_y2 3 5 3.0
rect m5 $rfin_x1 $low_y0 [expr {$cf_x + 0.6}] $bar_y2

# Widen the Cf ring up the gap to the join with Cp, so that the Cp current has a short path
rect m5 [expr {$rfin_x1 + 0.8}] $bar_y2 [expr {$cf_x + 0.6}] [expr {$cp_y + 0.6}]

# Join the Cp and Cf bottom plates across the top of the gap
rect m5 [expr {$mim_edge - 0.6}] $cp_y [expr {$cf_x + 0.6}] [expr {$cp_y + 1.3}]

# Tie the Mn1r gates to their drains
foreach run [dict get $n1 runs,xr] drain [lsort -real [dict get $n1 strips,xr]] {
    lassign $run - x1 y1 x2 y2
    rect m2 [expr {min($x1, $drain - 0.1)}] [expr {[lindex [lane $n1 xr] 3] - 0.3}] \
        [expr {max($x2, $drain + 0.1)}] $y2
}

# Wire gp from the Mp1 gate strap on stacks over the ring up to the Cp top plate
lassign [strap $p gp] gp_x1 gp_y1 gp_x2 gp_y2
set gp_y4 [expr {$cp_y + 0.8 - 1.64}]
set gp_y3 [expr {$gp_y4 - 1.64}]
set gp_step [expr {($gp_x2 - $gp_x1 - 2.2) / ($gp_stacks - 1)}]
for {set i 0} {$i < $gp_stacks} {incr i} {
    set x [expr {$gp_x1 + 1.1 + $i * $gp_step}]
    rect m2 [expr {$x - 1.1}] $gp_y1 [expr {$x + 1.1}] $gp_y4
    vias [expr {$x - 1.1}] $gp_y3 [expr {$x + 1.1}] $gp_y4 2 6
    rect m6 [expr {$x - 1.1}] $gp_y3 [expr {$x + 1.1}] [expr {$cp_y + 2.0}]
}

# Wire x from the Mp1 drain lane down a metal5 column left of the Mn1 and Mf rows to the Cg bottom
# plate, joining the Mn1 drain lane on the way
# The two drain lanes meet only at the column, so that no x strap runs beside an rfin or gp strap.
set xr_x [expr {[lindex [lsort -real [dict get $n1 strips,xr]] 0] - 0.2}]
lassign [lane $p x] px_x1 px_y1 px_x2 px_y2
lassign [lane $n1 x] nx_x1 nx_y1 nx_x2 nx_y2
set x_col2 [expr {$f_x1 - 0.8}]
set x_col1 [expr {$x_col2 - 2.5}]
set x_foot [expr {$cg_top - 3.5}]
rect m3 $x_col1 $nx_y1 $nx_x2 $nx_y2
rect m4 $x_col1 $px_y1 $px_x2 $px_y2
rungs $x_col1 $nx_y1 $x_col2 $px_y2 3 5 3.0
rungs [expr {$x_col2 + 0.05}] $px_y1 $px_x2 $px_y2 3 4 3.0
rect m5 $x_col1 $x_foot $x_col2 $nx_y1
rect m5 $x_col1 $x_foot [expr {$cg_x + 0.6}] [expr {$x_foot + 2.5}]

# Strap the Mn1 drain lane on metal4 along its upper part only, away from the vss plate below
set nx_y0 [expr {$nx_y2 - 0.8}]
rect m4 $x_col1 $nx_y0 $nx_x2 $nx_y2
rungs [expr {$x_col2 + 0.05}] $nx_y0 $nx_x2 $nx_y2 3 4 3.0

# Wire xr from the Mn1r drain lane up to the Mp1r drain lane on metal5, over the x straps
lassign [lane $n1 xr] - nr_y1 - nr_y2
lassign [lane $p xr] - pr_y1 - pr_y2
array $xr_x [mid $nr_y1 $nr_y2] 3 5 4.5
array $xr_x [mid $pr_y1 $pr_y2] 3 5 4.5
rect m5 [expr {$xr_x - 0.25}] [mid $nr_y1 $nr_y2] [expr {$xr_x + 0.25}] [mid $pr_y1 $pr_y2]

# Wire vss from the Mn1 source lane to the Mfs source lane on a plate, tie both rings, and take the
# Mfs lane out to the Cdec3 bottom plate
lassign [lane $n1 vss] ns_x1 ns_y1 ns_x2 ns_y2
lassign [lane $f vss] fv_x1 fv_y1 fv_x2 fv_y2
rungs $fv_x1 $fv_y1 $fv_x2 $fv_y2 3 5 3.0
rungs $ns_x1 $ns_y1 $ns_x2 $ns_y2 3 5 3.0
rect m5 $ns_x1 [expr {$f_y2 - 0.5}] $fv_x2 $ns_y2
rect m5 $fv_x1 $fv_y1 $fv_x2 $ns_y2
foreach x [list [expr {$n1_x1 + 0.17}] [expr {$n1_x2 - 0.17}]] {tie $x [mid $ns_y1 $ns_y2]}

# Tie the facing sides of the Mn1 and Mf rings up to the plate, so that the Mn1 body sits on vss
for {set x [expr {$ns_x1 + 0.5}]} {$x < $ns_x2 - 0.3} {set x [expr {$x + $tie_pitch}]} {
    stack $x [expr {$n1_y1 + 0.17}] 1 5
}
for {set x [expr {$fv_x1 + 0.5}]} {$x < $fv_x2 - 0.3} {set x [expr {$x + $tie_pitch}]} {
    stack $x [expr {$f_y2 - 0.17}] 1 5
}
reach $f vss $strip_x1
foreach x [list [expr {$f_x1 + 0.17}] [expr {$f_x2 - 0.17}]] {tie $x [mid $fv_y1 $fv_y2]}
set vrep_x1 [expr {$strip_x1 + 0.3}]
set vrep_x2 [expr {$vrep_x1 + 1.6}]
set vss_x1 [expr {$vrep_x2 + 0.6}]
set vss_x2 [expr {$vss_x1 + 2.0}]
rungs $vss_x2 $fv_y1 $fv_x1 $fv_y2 3 4 3.0
rungs $vss_x1 $fv_y1 $vss_x2 $fv_y2 3 5
rect m5 [expr {[lindex $cdec3_box 2] - 0.6}] $fv_y1 $vss_x2 $fv_y2

# Wire vloc from the Mp1 source lane and the Mf drain lane to stacks left of the rows, joined by a
# topmetal1 plate over the strip that reaches the Cdec3 top plate
lassign [lane $p vloc] pv_x1 pv_y1 pv_x2 pv_y2
lassign [lane $f vloc] fl_x1 fl_y1 fl_x2 fl_y2
set vloc_x1 [expr {$vss_x2 + 0.4}]
set vloc_x2 $strip_x2
set pv_low [expr {$pr_y2 - 0.3}]
rungs $pv_x1 $pv_y1 $pv_x2 $pv_y2 3 5 3.0
set pv_top [expr {$gp_y3 - 1.0}]
rect m4 $vloc_x1 $pv_y1 $pv_x2 $pv_top
rect m5 $vloc_x1 $pv_y1 $pv_x2 $pv_top
reach $p vloc $vloc_x1
rungs $vloc_x1 [expr {$pv_y2 - 2.5}] $vloc_x2 $pv_y2 3 6
foreach x [list [expr {$p_x1 + 0.17}] [expr {$p_x2 - 0.17}]] {stack $x [mid $pv_y1 $pv_y2] 1 3}

# Tie the right side of the Mp1 ring up to a metal5 strip off the vloc strap, so that the n-well
# sits on vloc
set well_tie_x [expr {$p_x2 - 0.17}]
rect m5 [expr {$pv_x2 - 0.2}] [expr {$p_y1 + 0.6}] [expr {$well_tie_x + 0.4}] $pv_top
for {set y [expr {$p_y1 + 0.9}]} {$y < $pv_y1 - 0.4} {set y [expr {$y + $tie_pitch}]} {
    stack $well_tie_x $y 1 5
}
reach $f vloc $vloc_x1
rungs $fl_x1 $fl_y1 $fl_x2 $fl_y2 3 4 3.0
rect m4 $vloc_x1 $fl_y1 $fl_x1 $fl_y2
rungs [expr {$vloc_x2 + 0.05}] $fl_y1 $fl_x1 $fl_y2 3 4 3.0
set fl_low [expr {$fl_y2 - 2.5}]
rungs $vloc_x1 $fl_low $vloc_x2 $fl_y2 3 6
set strip_low [expr {$cdec3_y + 0.4}]
rect m6 [expr {[lindex $cdec3_box 2] - 1.6}] $strip_low $vloc_x2 $pv_y2

# Wire fs from the Mf and Mfs lane to the lower end of Rf in the gap
lassign [lane $f fs] fs_x1 fs_y1 fs_x2 fs_y2
set rf_y0 [expr {[mid $fs_y1 $fs_y2] - 0.15}]
lassign [bank Rf $gap_x $rf_y0 1] rf_fcf rf_fs
set rf_fs [terminal $rf_fs bottom $rf_reach]
end_row $rf_fcf 1 2
lassign $rf_fs fsh_x1 fsh_y1 fsh_x2 -
reach $f fs $fsh_x2
vias $fsh_x1 $fsh_y1 $fsh_x2 $fs_y2 2 3
rungs [lindex [lane $f vss] 0] $fs_y1 $fsh_x2 $fs_y2 3 4 3.0

# Wire fcf from the upper end of Rf on a stack in the gap to the Cf top plate
lassign $rf_fcf - - - rf_top_y
vias [expr {$gap_x - 1.4}] [expr {$rf_top_y - 1.2}] [expr {$gap_x + 1.4}] [expr {$rf_top_y + 1.2}] 2 6
rect m6 [expr {$gap_x - 1.4}] [expr {$rf_top_y - 1.2}] [expr {$cf_x + 1.6}] [expr {$rf_top_y + 1.2}]

# Wire gf from the Mf gate strap on a stack over the ring down to the Cg top plate
lassign [strap $f gf] gf_x1 gf_y1 gf_x2 gf_y2
set gf_low [expr {$cg_top + 0.6}]
set gf_high [expr {$gf_low + 2.2}]
set gf_x0 [expr {$cg_x + 0.8}]
rect m2 $gf_x1 $gf_low $gf_x2 $gf_y2
rungs $gf_x1 $gf_low $gf_x2 $gf_high 2 5 3.0
vias $gf_x1 $gf_low $gf_x2 $gf_high 5 6
rect m6 $gf_x0 [expr {$cg_top - 1.0}] $gf_x2 $gf_high

# Bring vrep from the Mp1r source lane out to the left
lassign [lane $p vrep] vr_x1 vr_y1 vr_x2 vr_y2
set vrep_y [mid $vr_y1 $vr_y2]
reach $p vrep [expr {$vrep_x1 + 0.5}]
vias $vrep_x1 $vr_y1 $vrep_x2 $vr_y2 3 4

# Resistors on the left under Cdec3 and Cdec2: Rgp and Rb reach up between Cdec3 and Cp, Rgf and
# the replica gain stage lie under Cdec2
set heads_y [expr {[lindex $cdec3_box 3] + 0.6}]
set rgp_count [strips Rgp 72.0 0]
set rgp_x [expr {$margin + 0.75}]
set rgp_y [expr {$heads_y - 0.35 - [sz Rgp l] / $rgp_count}]
lassign [bank Rgp $rgp_x $rgp_y $rgp_count] rgp_gp rgp_vgp
set rb_count [strips Rb 44.0 1]
set rb_x [expr {$rgp_x + $rgp_count + 1.5}]
set rb_y [expr {$heads_y - 0.35 - [sz Rb l] / $rb_count}]
lassign [bank Rb $rb_x $rb_y $rb_count] rb_rfin rb_x_end
set rgf_count [strips Rgf 46.0 0]
set rgf_x [expr {[lindex $cdec2_box 2] - 2.2 - ($rgf_count - 1) * $strip_pitch}]
set rgf_y [expr {$cdec2_top - 1.6 - 0.35 - [sz Rgf l] / $rgf_count}]
lassign [bank Rgf $rgf_x $rgf_y $rgf_count] rgf_vloc rgf_gf

# Wire gp from the first Rgp strip on a stack up to the Cp top plate
# The stack clears the heads of the other strips, whose metal2 joins lie below it.
lassign $rgp_gp a - c d
set gps_y1 [expr {$d + 0.26}]
set gps_y2 [expr {$gps_y1 + 1.4}]
rect m2 $a $d $c $gps_y1
vias [expr {$a - 0.3}] $gps_y1 [expr {$a + 1.9}] $gps_y2 2 6
rect m6 [expr {$a - 0.3}] $gps_y1 [expr {$a + 1.9}] [expr {$cp_y + 2.0}]

# Wire vgp from the last Rgp strip down to a line under Cdec3, out along the Mp1 ring to the Mp1r gates
lassign [strap $p vgp] vg_x1 vg_y1 vg_x2 vg_y2
set vgp_y [mid $vg_y1 $vg_y2]
lassign [head $rgp_vgp] hx hy
rect m2 [expr {$hx - 0.3}] [expr {$vgp_y - 0.25}] [expr {$hx + 0.3}] $hy
rect m2 [expr {$hx - 0.3}] [expr {$vgp_y - 0.25}] $vg_x1 [expr {$vgp_y + 0.25}]

# Wire rfin from the upper end of Rb up to the Cp bottom plate
lassign [head $rb_rfin] hx hy
set rbs_y1 [expr {[lindex $cdec3_box 3] + 0.4}]
vias [expr {$hx - 0.6}] $rbs_y1 [expr {$hx + 0.6}] [expr {$rbs_y1 + 1.0}] 2 5
rect m2 [expr {$hx - 0.3}] $hy [expr {$hx + 0.3}] $rbs_y1
rect m5 [expr {$hx - 0.6}] $rbs_y1 [expr {$hx + 0.6}] [expr {$cp_y + 0.3}]

# Wire x from the lower end of Rb along the gap between Cdec2 and Cdec3 to the foot of the x column
lassign [head $rb_x_end] hx hy
set xw_y [mid $cdec2_top $cdec3_y]
rect m2 [expr {$hx - 0.3}] $hy [expr {$hx + 0.3}] [expr {$xw_y + 0.2}]
rect m2 [expr {$hx - 0.3}] [expr {$xw_y - 0.2}] [expr {$x_col1 + 1.0}] [expr {$xw_y + 0.2}]
rect m2 [expr {$x_col1 + 0.2}] [expr {$xw_y - 0.2}] [expr {$x_col1 + 1.0}] [expr {$x_foot + 0.9}]
vias [expr {$x_col1 + 0.1}] [expr {$x_foot + 0.1}] [expr {$x_col1 + 1.1}] [expr {$x_foot + 1.1}] 2 5

# Wire gf from the last Rgf strip up to the Mf gate strap
lassign [head $rgf_gf] hx hy
rect m2 [expr {$hx - 0.3}] [expr {$hy - 0.3}] [expr {$hx + 0.3}] $gf_y2

# Wire vloc from the first Rgf strip on metal3 up to the strip, and on a stack to its plate
lassign [head $rgf_vloc] hx hy
set rgfs_y [expr {$cdec3_y + 1.0}]
rect m3 [expr {$hx - 0.3}] $hy [expr {$hx + 0.3}] [expr {$rgfs_y + 0.3}]
rect m3 [expr {$hx - 0.3}] [expr {$rgfs_y - 0.3}] $vloc_x2 [expr {$rgfs_y + 0.3}]
vias $vloc_x1 [expr {$rgfs_y - 0.7}] $vloc_x2 [expr {$rgfs_y + 0.7}] 3 6

# Rsense stands in the strip under the vloc stack, and vsense leaves from its lower end
set rs_x [expr {$vss_x1 + 0.5}]
lassign [bank Rsense $rs_x [expr {$pv_low - 0.7 - [sz Rsense l] - 0.35}] 1] rs_vloc rs_vsense
lassign [head $rs_vloc] sx sy
rect m3 [expr {$sx - 0.3}] [expr {$sy - 0.3}] $vloc_x2 $pv_y2

# Stand Rrsense left of Rsense, with vrsense at its lower end
set rr_x [expr {$rs_x - $strip_pitch}]
lassign [bank Rrsense $rr_x [expr {$pv_low - 0.7 - [sz Rrsense l] - 0.35}] 1] rr_vrep rr_vrsense

# Wire vrep from the upper end of Rrsense on metal2 past the lanes, then on a metal3 line above
# the Mp1r source lane down onto its first source strip
# The lane carries the replica current to the left, so the line joins it only over the
# replica's sources and runs clear of it elsewhere. That keeps the lane's drop out of vrsense.
set line_y1 [expr {$vr_y2 + 0.25}]
set line_y2 [expr {$gp_y3 - 0.25}]
if {$line_y2 - $line_y1 < 0.2} {error "no room for the vrsense line above the vrep lane"}
lassign $rr_vrep a - c d
rect m2 $a $d $c [expr {$line_y1 + 0.4}]
stack $rr_x [expr {$line_y1 + 0.2}] 2 3 0.2
rect m3 $rr_x $line_y1 [expr {$vr_x1 + 0.3}] $line_y2
rect m3 $vr_x1 [expr {$vr_y2 - 0.3}] [expr {$vr_x1 + 0.3}] $line_y2

# Replica gain stage under Cdec2: Rgr hangs from vrep above the Mgr row, and Rsr stands beside the
# row with its lower end on the Cdec2 bottom plate
set rgr_count [strips Rgr 16.0 1]
set rgr_x [expr {$rb_x}]
set rgr_y [expr {$rb_y - 2.0 - 0.35 - [sz Rgr l] / $rgr_count - 0.7}]
lassign [bank Rgr $rgr_x $rgr_y $rgr_count] rgr_vrep rgr_gr
set mgr_x [expr {$rgr_x + ($rgr_count - 1) * $strip_pitch / 2.0}]
set mgr_y [expr {$rgr_y - 0.45 * $rgr_rows - 1.6 - [row_half Mgr]}]
set mgr [mos_row n $mgr_x $mgr_y [list [list Mgr [sz Mgr ng] top]] {gr sr}]
lassign [dict get $mgr ring] mg_x1 mg_y1 mg_x2 mg_y2
set rsr_x [expr {$mg_x2 + 1.5}]
lassign [lane $mgr sr] sa_x1 sa_y1 sa_x2 sa_y2
lassign [bank Rsr $rsr_x [expr {[mid $sa_y1 $sa_y2] - 0.55 - [sz Rsr l]}] 1] rsr_sr rsr_vss

# Wire vrep down the strip on metal4, and under Cdec2 to the upper end of Rgr
end_row $rgr_vrep 1 $rgr_rows
lassign $rgr_vrep a - c d
set vrep_top [expr {$d + $rgr_rows * 0.45}]
set vrep_y1 [expr {$d + 0.4}]
vias [expr {$a - 0.3}] $vrep_y1 [expr {$a + 0.7}] $vrep_top 2 4
rect m4 [expr {$a - 0.3}] $vrep_y1 $vrep_x2 $vrep_top
rect m4 $vrep_x1 $vrep_y1 $vrep_x2 $vr_y2

# Wire gr from the lower end of Rgr to the Mgr drain lane
end_row $rgr_gr -1 $rgr_rows
lassign $rgr_gr a b c -
lassign [lane $mgr gr] ga_x1 ga_y1 ga_x2 ga_y2
set gr_low [expr {$b - $rgr_rows * 0.45}]
vias [expr {$a - 0.2}] $gr_low [expr {$c + 0.2}] [expr {$b - 0.4}] 2 3
rect m3 $ga_x1 $ga_y1 [expr {$c + 0.2}] $ga_y2
rect m3 [expr {$a - 0.2}] $ga_y1 [expr {$c + 0.2}] $gr_low

# Wire sr from the upper end of Rsr to the Mgr source lane
end_row $rsr_sr 1 $rsr_rows
lassign $rsr_sr a b c d
vias [expr {$a - 0.7}] $sa_y1 [expr {$c + 0.7}] $sa_y2 2 3
rect m3 $sa_x1 $sa_y1 [expr {$c + 0.7}] $sa_y2

# Tie the lower end of Rsr and the Mgr ring to the Cdec2 bottom plate through its ring
end_row $rsr_vss -1 $rsr_rows
lassign $rsr_vss a b c d
set rsr_low [expr {$b - $rsr_rows * 0.45}]
vias [expr {$a - 0.7}] $rsr_low [expr {$c + 0.7}] [expr {$b - 0.4}] 2 4
rect m4 [expr {$a - 0.7}] $margin [expr {$c + 0.7}] [expr {$b - 0.4}]
stack [expr {$mg_x1 + 1.0}] [expr {$mg_y1 + 0.17}] 1 4
rect m4 [expr {$mg_x1 + 0.75}] $margin [expr {$mg_x1 + 1.25}] [expr {$mg_y1 + 0.17}]
vias [expr {$mg_x1 + 0.5}] $margin [expr {$c + 0.2}] [expr {$margin + 0.6}] 4 5

# Join the plates of Cdec3 to those of Cdec2 below it, Cdec4 to Cdec2 beside it, and Cdec1 to Cdec4
lassign $cdec3_box c3_x1 c3_y1 c3_x2 -
rect m5 $c3_x1 [expr {$cdec2_top - 0.6}] $c3_x2 [expr {$c3_y1 + 0.6}]
rect m6 [expr {$c3_x1 + 0.8}] [expr {$cdec2_top - 1.8}] [expr {$c3_x2 - 0.8}] [expr {$c3_y1 + 1.8}]
lassign $cdec4_box c4_x1 c4_y1 c4_x2 c4_y2
lassign $cdec1_box c1_x1
rect m5 [expr {[lindex $cdec2_box 2] - 0.6}] [expr {$c4_y1 + 2.0}] [expr {$c4_x1 + 0.6}] [expr {$c4_y2 - 2.0}]
rect m6 [expr {[lindex $cdec2_box 2] - 1.2}] [expr {$c4_y1 + 3.0}] [expr {$c4_x1 + 1.2}] [expr {$c4_y2 - 3.0}]
rect m5 [expr {$c4_x2 - 0.6}] [expr {$c4_y1 + 2.0}] [expr {$c1_x1 + 0.6}] [expr {$c4_y2 - 2.0}]
rect m6 [expr {$c4_x2 - 1.2}] [expr {$c4_y1 + 3.0}] [expr {$c1_x1 + 1.2}] [expr {$c4_y2 - 3.0}]

# Label the ports in schematic order
pin rfin m5 [mid $rfin_x1 $rfin_x2] [mid $low_y0 $bar_y2] 1
pin x m4 [expr {$x_col2 + 2.0}] [mid $px_y1 $px_y2] 2
pin vloc m5 [expr {$pv_x1 + 7.0}] [mid $pv_y1 $pv_y2] 3
pin vrep m3 [mid $vr_x1 $vr_x2] $vrep_y 4
pin vgp m2 [expr {$strip_x1 + 1.0}] $vgp_y 5
pin fbn m2 [mid [lindex [strap $f fbn] 0] [lindex [strap $f fbn] 2]] [lindex [strap $f fbn] 1] 6
pin vbg m2 [mid [lindex [strap $mgr vbg] 0] [lindex [strap $mgr vbg] 2]] [lindex [strap $mgr vbg] 3] 7
pin vss m5 [mid $ns_x1 $ns_x2] [mid $ns_y1 $ns_y2] 8
lassign [head $rs_vsense] sx sy
pin vsense m2 $sx $sy 9
lassign [head $rr_vrsense] sx sy
pin vrsense m2 $sx $sy 10

gds write $out
quit -noprompt
