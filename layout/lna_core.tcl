# lna_core layout

# Device sizes of the schematic (um)
set size {
    Mn1  {w 100 l 0.13 ng 20}
    Mn1r {w 10  l 0.13 ng 2}
    Mp1  {w 200 l 0.13 ng 40}
    Mp1r {w 20  l 0.13 ng 4}
    Mf   {w 80  l 0.13 ng 16}
    Mfs  {w 96  l 0.26 ng 16}
    Mgr  {w 27.5 l 0.13 ng 5}
    Cp   {w 58  l 58}
    Cf   {w 84  l 42 ny 2}
    Cg   {w 36  l 36}
    Rgp  {w 0.5 l 700}
    Rgf  {w 0.5 l 700}
    Rb   {w 0.5 l 210}
    Rf   {w 2   l 60}
    Rgr  {w 0.5 l 75}
    Rsr  {w 0.5 l 14.29}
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
set group_gap 0.6
set row_gap 2.0
set lane_gap 0.4
set strip_pitch 1.0
set cap_gap 4.0
set bus_pitch 1.0

# Largest MIM device (um2, rule MIM.g)
set mim_area_max 5625.0

set out build/layout/lna_core.gds

source [file join [file dirname [info script]] draw.tcl]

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

# Generate the capacitors, each a column of ny MIM devices with joined plates
foreach c {Cp Cf Cg} {
    set pieces [expr {[dict exists $size $c ny] ? [sz $c ny] : 1}]
    if {[sz $c w] * [sz $c l] > $mim_area_max} {error "$c exceeds the largest MIM device"}
    set cell($c) [magic::gencell_makecell sg13g2::cap_cmim w [sz $c w] l [sz $c l] \
        ny $pieces doports 0]
    set width($c) [expr {[sz $c w] + 1.2}]
    set height($c) [expr {$pieces * ([sz $c l] + 1.2) + ($pieces - 1) * 0.6}]
}

# Lay out a bus channel at the bottom, resistors and transistors above it, Cp and Cf on top
set bus_top [expr {4 * $bus_pitch}]
set tier [expr {$bus_top + 0.5}]
set cg_y [expr {$tier + 0.5}]
set cap_y [expr {$cg_y + $height(Cg) + 2.0}]
set longest [expr {$cap_y - 2.0 - $tier - 0.7}]
set cf_x [expr {$width(Cp) + $cap_gap}]
set gap_x [expr {$width(Cp) + $cap_gap / 2}]

# Stack the rows under the capacitor gap, Mn1 with Mn1r on top, then Mp1 with Mp1r, then Mgr, Mfs and Mf
set n1_y [expr {$cap_y - 1.2 - [row_half Mn1]}]
set p_y [expr {$n1_y - [row_half Mn1] - $row_gap - 0.35 - [row_half Mp1]}]
set n2_half [expr {max([row_half Mgr], [row_half Mfs], [row_half Mf])}]
set n2_y [expr {$p_y - [row_half Mp1] - 0.35 - $row_gap - $n2_half}]
if {$n2_y - $n2_half < $tier + 4} {error "transistor rows do not fit under the capacitors"}

set n1 [mos_row n $gap_x $n1_y [centroid Mn1 Mn1r top bottom] {vss x xr}]
set p [mos_row p $gap_x $p_y [centroid Mp1 Mp1r top bottom] {vloc vrep xr x}]
set n2 [mos_row n $gap_x $n2_y [list [list Mgr [sz Mgr ng] top] [list Mfs [sz Mfs ng] bottom] \
    [list Mf [sz Mf ng] top]] {vloc fs vss gr sr}]

# Place the capacitors, with a channel of vertical metal4 between the rows and Cg
place $cell(Cp) [expr {$width(Cp) / 2}] [expr {$cap_y + $height(Cp) / 2}]
place $cell(Cf) [expr {$cf_x + $width(Cf) / 2}] [expr {$cap_y + $height(Cf) / 2}]
lassign [dict get $p ring] p_x1 p_y1 p_x2 p_y2
lassign [dict get $n1 ring] - - r1_right -
lassign [dict get $n2 ring] - - r2_right -
set block_right [expr {max($p_x2 + 0.35, $r1_right, $r2_right)}]
set vloc_x [expr {$block_right + 1.0}]
set fs_x [expr {$block_right + 2.5}]
set spine_x [expr {$block_right + 4.0}]
set cg_x [expr {$spine_x + 1.6}]
place $cell(Cg) [expr {$cg_x + $width(Cg) / 2}] [expr {$cg_y + $height(Cg) / 2}]

# Pack Rgp, Rgr, Rsr and Rb against the rows on the left, Rgf right of Cg and Rf right of Cf
set spine_xr [expr {$p_x1 - 0.35 - 1.5}]
# An odd strip count puts a resistor's ends at top and bottom, an even one both at the top
set left {Rgp 1 2.0 Rgr 1 1.5 Rsr 1 2.0 Rb 0 2.0}
set x [expr {$spine_xr - 2.0}]
foreach {dev parity space} $left {
    set count($dev) [strips $dev $longest $parity]
}
foreach {space parity dev} [lreverse $left] {
    set x [expr {$x - [sz $dev w] / 2 - ($count($dev) - 1) * $strip_pitch}]
    set start($dev) $x
    set x [expr {$x - [sz $dev w] / 2 - $space}]
}
if {$start(Rgp) < 0.5 + [sz Rgp w] / 2} {error "left resistor column does not fit under Cp"}
lassign [bank Rgp $start(Rgp) $tier $count(Rgp)] rgp_gp rgp_vgp
lassign [bank Rgr $start(Rgr) $tier $count(Rgr)] rgr_vrep rgr_gr
lassign [bank Rsr $start(Rsr) $tier $count(Rsr)] rsr_sr rsr_vss
lassign [bank Rb $start(Rb) $tier $count(Rb)] rb_rfin rb_x
set rf_x [expr {$cf_x + $width(Cf) + 1.0 + [sz Rf w] / 2}]
lassign [bank Rf $rf_x $tier 1] rf_fcf rf_fs
set count(Rgf) [strips Rgf $longest 1]
set x [expr {$cg_x + $width(Cg) + 1.5 + [sz Rgf w] / 2}]
if {$x + $count(Rgf) * $strip_pitch > $rf_x - [sz Rf w] / 2 - 1.0} {
    set x [expr {$rf_x + [sz Rf w] / 2 + 1.5 + [sz Rgf w] / 2}]
}
lassign [bank Rgf $x $tier $count(Rgf)] rgf_gf rgf_vloc

# Wire rfin to the Mn1 gates, the Cp and Cf bottom plates and Rb
lassign [strap $n1 rfin] xa ya xb yb
set run_y [expr {$cap_y - 0.9}]
stack $gap_x [mid $ya $yb] 2 4
stack $gap_x $run_y 3 5
rect m4 [expr {$gap_x - 0.25}] [mid $ya $yb] [expr {$gap_x + 0.25}] $run_y
rect m5 [expr {$width(Cp) - 1.0}] [expr {$cap_y - 1.4}] [expr {$cf_x + 1.0}] [expr {$cap_y + 3.0}]
lassign [head $rb_rfin] hx hy
rect m3 $hx [expr {$run_y - 0.25}] $gap_x [expr {$run_y + 0.25}]
riser $hx $hy $run_y

# Wire x to the Mn1 and Mp1 drains, the Cg bottom plate and Rb
reach $n1 x $spine_x
reach $p x $spine_x
lassign [lane $n1 x] - n1x_a - n1x_b
lassign [lane $p x] - px_a - px_b
set top_x [mid $n1x_a $n1x_b]
riser $spine_x [mid $px_a $px_b] $top_x
stack $spine_x $top_x 4 5
rect m5 [expr {$spine_x - 0.5}] [expr {$top_x - 0.5}] [expr {$cg_x + 1.0}] [expr {$top_x + 0.5}]
lassign [head $rb_x] hx hy
reach $n1 x $hx
link $hx $hy $top_x

# Wire gp to the Mp1 gates, the Cp top plate and Rgp
# Place the vias to the top plate below the edge of Cp and reach in on topmetal1, because the
# bottom plate fills metal5 under the whole device.
lassign [strap $p gp] xa ya xb yb
set gp_x [expr {$xa + 0.5}]
set gp_y [expr {$cap_y - 1.1}]
stack $gp_x [mid $ya $yb] 2 4
rect m4 [expr {$gp_x - 0.25}] [mid $ya $yb] [expr {$gp_x + 0.25}] $gp_y
stack $gp_x $gp_y 4 6
rect m6 [expr {$gp_x - 0.85}] $gp_y [expr {$gp_x + 0.85}] [expr {$cap_y + 2.0}]
lassign [head $rgp_gp] hx hy
stack $hx $hy 3 6
rect m6 [expr {$hx - 0.85}] $hy [expr {$hx + 0.85}] [expr {$cap_y + 2.0}]

# Wire xr to the Mn1r gates and the Mn1r and Mp1r drains
lassign [strap $n1 xr] xa ya xb yb
rect m2 $spine_xr $ya $xb $yb
stack $spine_xr [mid $ya $yb] 2 4
reach $n1 xr $spine_xr
reach $p xr $spine_xr
lassign [lane $n1 xr] - ya - yb
set xr_high [mid $ya $yb]
lassign [lane $p xr] - ya - yb
riser $spine_xr [mid $ya $yb] $xr_high

# Bring vbg down from the Mgr gates, left of the xr spine
lassign [strap $n2 vbg] xa ya xb yb
set vbg_x [expr {$spine_xr - 0.9}]
set vbg_top [mid $ya $yb]
set vbg_low [expr {[lindex [dict get $n2 ring] 1] - 1.0}]
rect m2 $vbg_x $ya $xb $yb
stack $vbg_x $vbg_top 2 4
rect m4 [expr {$vbg_x - 0.25}] $vbg_low [expr {$vbg_x + 0.25}] $vbg_top

# Wire vgp to the Mp1r gates and Rgp along the bus
lassign [dict get $n2 ring] r2x1
set vgp_x [expr {min($p_x1 + 2.5, $r2x1 - 1.0)}]
if {$vgp_x < $spine_xr + 1.0} {error "no room for the vgp riser"}
lassign [strap $p vgp] xa ya xb yb
rect m2 [expr {$vgp_x - 0.3}] $ya $xb $yb
stack $vgp_x [mid $ya $yb] 2 3
set bus_vgp [expr {0.5 * $bus_pitch}]
riser $vgp_x $bus_vgp [mid $ya $yb]
lassign [head $rgp_vgp] hx hy
riser $hx $bus_vgp $hy
rect m3 $hx [expr {$bus_vgp - 0.3}] $vgp_x [expr {$bus_vgp + 0.3}]

# Wire vrep to the Mp1r sources and Rgr
lassign [head $rgr_vrep] hx hy
reach $p vrep $hx
lassign [lane $p vrep] - ya - yb
link $hx $hy [mid $ya $yb]
set vrep_label [list [expr {$hx + 1.0}] [mid $ya $yb]]

# Wire gr and sr to Mgr and to Rgr and Rsr
lassign [head $rgr_gr] hx hy
reach $n2 gr $hx
lassign [lane $n2 gr] - ya - yb
link $hx $hy [mid $ya $yb]
lassign [head $rsr_sr] hx hy
reach $n2 sr $hx
lassign [lane $n2 sr] - ya - yb
link $hx $hy [mid $ya $yb]

# Wire vss to the Mn1, Mn1r and Mfs sources, both rings and Rsr
lassign [dict get $n1 ring] r1x1 r1y1 r1x2 r1y2
lassign [dict get $n2 ring] r2x1 r2y1 r2x2 r2y2
set n1_vss [ends $n1 vss [expr {$r1x1 + 0.17}] [expr {$r1x2 - 0.17}]]
lassign [lane $n2 vss] - ya - yb
reach $n2 vss [expr {$r2x1 + 0.17}]
tie [expr {$r2x1 + 0.17}] [mid $ya $yb]
set low [expr {$r2y1 + 0.9}]
stack [expr {$r2x2 - 0.17}] $low 1 4
stack [expr {$r1x2 - 0.17}] $n1_vss 3 4
set jog [expr {$r2y2 + 0.6}]
rect m4 [expr {$r1x2 - 0.42}] $jog [expr {$r1x2 + 0.08}] $n1_vss
rect m4 [expr {$r2x2 - 0.42}] [expr {$jog - 0.25}] [expr {$r1x2 + 0.08}] [expr {$jog + 0.25}]
rect m4 [expr {$r2x2 - 0.42}] $low [expr {$r2x2 + 0.08}] $jog
set bus_vss [expr {1.5 * $bus_pitch}]
set vss_x [expr {$r2x1 + 1.2}]
stack $vss_x [expr {$r2y1 + 0.17}] 1 3
riser $vss_x $bus_vss [expr {$r2y1 + 0.17}]
lassign [head $rsr_vss] hx hy
riser $hx $bus_vss $hy
rect m3 $hx [expr {$bus_vss - 0.3}] $vss_x [expr {$bus_vss + 0.3}]

# Wire vloc to the Mp1 sources, the Mf drain, the n-well ring and Rgf
set p_vloc [ends $p vloc [expr {$p_x1 + 0.17}] [expr {$p_x2 - 0.17}]]
set bus_vloc [expr {3.5 * $bus_pitch}]
reach $n2 vloc $vloc_x
reach $p vloc $vloc_x
lassign [lane $n2 vloc] - ya - yb
stack $vloc_x [mid $ya $yb] 3 4
riser $vloc_x $bus_vloc $p_vloc
lassign [head $rgf_vloc] hx hy
riser $hx $bus_vloc $hy
rect m3 $vloc_x [expr {$bus_vloc - 0.3}] $hx [expr {$bus_vloc + 0.3}]

# Wire fs to the Mf source, the Mfs drain and Rf
set bus_fs [expr {2.5 * $bus_pitch}]
reach $n2 fs $fs_x
lassign [lane $n2 fs] - ya - yb
riser $fs_x $bus_fs [mid $ya $yb]
lassign [head $rf_fs] hx hy
riser $hx $bus_fs $hy
rect m3 $fs_x [expr {$bus_fs - 0.3}] $hx [expr {$bus_fs + 0.3}]

# Wire fcf from Rf to the Cf top plate
lassign [head $rf_fcf] hx hy
stack $hx $hy 3 6
rect m6 [expr {$cf_x + $width(Cf) - 2.0}] [expr {$hy - 0.85}] [expr {$hx + 0.85}] [expr {$hy + 0.85}]

# Wire gf to the Mf gates, the Cg top plate and Rgf, vias clear of the bottom plate
lassign [strap $n2 gf] xa ya xb yb
set gf_x [expr {$xb - 0.3}]
set gf_y [mid $ya $yb]
set drop_x [expr {$cg_x - 1.1}]
stack $gf_x $gf_y 2 5
rect m5 [expr {$gf_x - 0.25}] [expr {$ya - 0.05}] $drop_x [expr {$yb + 0.05}]
stack $drop_x $gf_y 5 6
rect m6 [expr {$drop_x - 0.85}] [expr {$gf_y - 0.85}] [expr {$cg_x + 2.0}] [expr {$gf_y + 0.85}]
lassign [head $rgf_gf] hx hy
stack $hx $hy 3 6
rect m6 [expr {$cg_x + $width(Cg) - 2.0}] [expr {$hy - 3.0}] [expr {$hx + 0.85}] [expr {$hy + 0.85}]

# Bring fbn out from the Mfs gates
lassign [strap $n2 fbn] xa ya xb yb
set fbn_x [mid $xa $xb]
stack $fbn_x [mid $ya $yb] 2 4
set fbn_y [expr {$r2y1 - 1.5}]
rect m4 [expr {$fbn_x - 0.25}] $fbn_y [expr {$fbn_x + 0.25}] [mid $ya $yb]

# Label the ports in schematic order
pin rfin m5 [expr {$width(Cp) + 1.8}] [expr {$cap_y + 1.8}] 1
pin x m5 [mid $spine_x $cg_x] $top_x 2
pin vloc m3 [expr {$vloc_x + 5.0}] $bus_vloc 3
pin vrep m3 {*}$vrep_label 4
pin vgp m3 [expr {$vgp_x - 3.0}] $bus_vgp 5
pin fbn m4 $fbn_x [expr {$fbn_y + 0.3}] 6
pin vbg m4 $vbg_x [expr {$vbg_low + 0.3}] 7
pin vss m3 [expr {$vss_x - 3.0}] $bus_vss 8

gds write $out
quit -noprompt
