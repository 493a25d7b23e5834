# lna_dac layout

# Device sizes of the schematic (um)
set size {
    Mref  {w 20   l 2    ng 10}
    Mnpb  {w 20   l 2    ng 10}
    Mpb   {w 20   l 1    ng 4}
    Mdf   {w 2    l 2    ng 1}
    Md0   {w 2    l 2    ng 1}
    Md1   {w 2    l 2    ng 1}
    Md2   {w 2    l 2    ng 1}
    Md3   {w 2    l 2    ng 1}
    Sd0   {w 2    l 0.13 ng 1}
    Sd1   {w 2    l 0.13 ng 1}
    Sd2   {w 2    l 0.13 ng 1}
    Sd3   {w 2    l 0.13 ng 1}
    Mpd   {w 128  l 1    ng 16}
    Mpi   {w 920  l 1    ng 115}
    Mff   {w 2    l 2    ng 1}
    Mf0   {w 2    l 2    ng 1}
    Mf1   {w 2    l 2    ng 1}
    Mf2   {w 2    l 2    ng 1}
    Sf0   {w 2    l 0.13 ng 1}
    Sf1   {w 2    l 0.13 ng 1}
    Sf2   {w 2    l 0.13 ng 1}
    Mpf   {w 8    l 1    ng 2}
    Mpf2  {w 4.5  l 1    ng 2}
    Mfd   {w 4    l 0.26 ng 1}
    Mpbb  {w 40   l 1    ng 8}
    Mbd   {w 5    l 0.26 ng 1}
    Mpvb  {w 20   l 1    ng 4}
    Mbr   {w 6    l 0.13 ng 1}
    Mlev  {w 20   l 1    ng 4}
    Mpga  {w 4    l 1    ng 1}
    Mga   {w 1    l 2    ng 1}
    Mgb   {w 10   l 2    ng 4}
    Mgs   {w 4    l 2    ng 2}
    Met   {w 40   l 2    ng 20}
    Me1   {w 4    l 0.5  ng 2}
    Me2   {w 4    l 0.5  ng 2}
    Me3   {w 40   l 0.5  ng 8}
    Me4   {w 40   l 0.5  ng 8}
    Mh    {w 3000 l 0.4  ng 300}
    Mpg   {w 416  l 1    ng 52}
    Mgd   {w 27.5 l 0.13 ng 5}
    Mdn   {w 2    l 2    ng 1}
    Mdp   {w 16   l 1    ng 2}
    Rlp   {w 0.5  l 350}
    Rdrop {w 0.5  l 57.1}
    Rsd   {w 0.5  l 12.85}
    Crep  {w 40   l 40}
    Cfbn  {w 30   l 30}
    Cbbn  {w 30   l 30}
    Cvgp  {w 40   l 40}
    Cvbg  {w 58   l 58}
    Cvbb1 {w 70   l 70}
    Cvbb2 {w 70   l 70}
    Cvbb3 {w 70   l 70}
    Cvbb4 {w 70   l 70}
    Clp1  {w 70   l 70}
    Clp2  {w 70   l 70}
    Clp3  {w 70   l 70}
    Clp4  {w 70   l 70}
    Cc1   {w 82   l 41}
    Cc2   {w 82   l 41}
    Cloc1 {w 80   l 64}
    Cloc2 {w 80   l 64}
    Cloc3 {w 80   l 64}
    Cloc4 {w 80   l 64}
    Cloc5 {w 80   l 64}
}

# Transistor terminals
# Mdn and Mdp are the dummies at the ends of the unit arrays and of the mirror rows.
set pins {
    Mref {d iref g iref s vss}
    Mnpb {d pb   g iref s vss}
    Mpb  {d pb   g pb   s vdd}
    Mdf  {d pd   g iref s vss}
    Md0  {d d0   g iref s vss}
    Md1  {d d1   g iref s vss}
    Md2  {d d2   g iref s vss}
    Md3  {d d3   g iref s vss}
    Sd0  {d pd   g dac0 s d0}
    Sd1  {d pd   g dac1 s d1}
    Sd2  {d pd   g dac2 s d2}
    Sd3  {d pd   g dac3 s d3}
    Mpd  {d pd   g pd   s vdd}
    Mpi  {d vrep g pd   s vdd}
    Mff  {d pf   g iref s vss}
    Mf0  {d f0   g iref s vss}
    Mf1  {d f1   g iref s vss}
    Mf2  {d f2   g iref s vss}
    Sf0  {d pf   g fb0  s f0}
    Sf1  {d pf   g fb1  s f1}
    Sf2  {d pf   g fb2  s f2}
    Mpf  {d pf   g pf   s vdd}
    Mpf2 {d fbn  g pf   s vdd}
    Mfd  {d fbn  g fbn  s vss}
    Mpbb {d bbn  g pb   s vdd}
    Mbd  {d bbn  g bbn  s vss}
    Mpvb {d vbb  g pb   s vdd}
    Mbr  {d vbb  g vbb  s lev}
    Mlev {d lev  g lev  s vss}
    Mpga {d ga   g pb   s vdd}
    Mga  {d ga   g ga   s vss}
    Mgb  {d vdd  g ga   s vgp}
    Mgs  {d vgp  g iref s vss}
    Met  {d tail g iref s vss}
    Me1  {d e1   g vsense s tail}
    Me2  {d hg   g vf   s tail}
    Me3  {d e1   g e1   s vdd}
    Me4  {d hg   g e1   s vdd}
    Mh   {d vloc g hg   s vdd}
    Mpg  {d vbgd g pd   s vdd}
    Mgd  {d vbg  g vbg  s sgd}
    Mdn  {d vss  g vss  s vss}
    Mdp  {d vdd  g vdd  s vdd}
}

# Spacings (um)
set margin 0.5
set group_gap 0.6
set lane_gap 0.4
set bus_width 0.5
set bus_gap 0.35
set row_gap 1.5
set strip_pitch 1.0
set mim_gap 2.0
set pad_gap 3.5
set column_gap 0.6

# Wider buses and tracks (um)
set bus_widths {vss 1.0 vdd 1.6 vbg 1.0 sgd 1.0 vbgd 1.5}

# Width of the strip on the west edge that holds the vrep and vdd straps of the mirrors (um)
set west 16.0

# Pitch of the header's gate drops onto the hg rail (um)
set drop_pitch 20.0

# Longest resistor strip (um), unless the tracks of the bias row leave less, and the length added
# to each of its heads for rows of contacts
set strip_max 36.0
set res_reach 1.5

# Widest metal5 without slits (um, rule Slt.c is 30), the widest bridge between bottom plates,
# and the slits in the vss plate
set plate_max 28.0
set bridge_max 20.0
set slit 1.0
set dash 20.0
set slit_bridge 4.0

# Widest pitch of the metal3 lines that join the MIMs of a grid row to their columns (um)
set line_pitch_max 8.0

# Largest MIM device (um2, rule MIM.g)
set mim_area_max 5625.0

set out build/layout/lna_dac.gds

source [file join [file dirname [info script]] draw.tcl]

# Drawing procedures of this cell

# Measure a bus row or a transistor row from the outside of its ring to the outside
proc width {groups} {
    set total [expr {-$::group_gap}]
    foreach g $groups {
        lassign $g dev nf
        set total [expr {$total + $nf * ([sz $dev l] + 0.38) + 0.3 + $::group_gap}]
    }
    expr {$total + 1.48}
}

# Find the diffusion top of a bus row whose lowest bus starts at base, and the ring bottom
proc lift {base groups buses} {
    set y $base
    foreach net $buses {
        set height [expr {[dict exists $::bus_widths $net] ? [dict get $::bus_widths $net] : $::bus_width}]
        set y [expr {$y + $height + $::bus_gap}]
    }
    set finger 0
    foreach g $groups {
        lassign $g dev
        set finger [expr {max($finger, [sz $dev w] / double([sz $dev ng]))}]
    }
    list [expr {$y + 0.92 + $finger}] $y
}

# Give a net its metal4 column in the channel on the east side
proc column {net {wide 0.6}} {
    if {![dict exists $::columns $net]} {
        dict set ::columns $net [list $::channel_x [expr {$::channel_x + $wide}] 1e9 -1e9]
        set ::channel_x [expr {$::channel_x + $wide + $::column_gap}]
    }
    dict get $::columns $net
}

# Run a metal3 line from x to the column of its net, and join it there with a via3 array
proc attach {net x y1 y2} {
    lassign [column $net] cx1 cx2 lo hi
    rect m3 $x $y1 $cx2 $y2
    vias $cx1 $y1 $cx2 $y2 3 4
    dict set ::columns $net [list $cx1 $cx2 [expr {min($lo, $y1)}] [expr {max($hi, $y2)}]]
}

# Attach a bus or rail box of a row to the column of its net
proc join_box {net box} {
    lassign $box x1 y1 - y2
    attach $net $x1 $y1 $y2
}

# Stretch a column to y
proc stretch {net y} {
    lassign [column $net] cx1 cx2 lo hi
    dict set ::columns $net [list $cx1 $cx2 [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
}

# Join a bus of a row to the metal5 over it on rungs along its length, clear of the metal4 ties
# at the places given
proc sink {box {places {}}} {
    lassign $box x1 y1 x2 y2
    set a $x1
    foreach x [concat [lsort -real $places] [list [expr {$x2 + 0.8}]]] {
        set b [expr {$x - 0.8}]
        if {$b - $a > 1.0} {rungs $a $y1 $b $y2 3 5}
        set a [expr {max($a, $x + 0.8)}]
    }
}

# Interleave a common-centroid row of unit groups from its half, centre outward, and its centre unit
proc centroid {half centre} {
    set left {}
    foreach dev [lreverse $half] {lappend left [list $dev 1]}
    set right {}
    foreach dev $half {lappend right [list $dev 1]}
    concat $left [list [list $centre 1]] $right
}

cellname rename (UNNAMED) lna_dac
load lna_dac

# Check the unit sizes of the current DACs
foreach dev {Mref Mdf Md0 Md1 Md2 Md3 Mff Mf0 Mf1 Mf2 Mdn} {
    if {[sz $dev w] / double([sz $dev ng]) != 2.0 || [sz $dev l] != 2} {error "$dev is not a 2 um unit"}
}

# Arrange the groups
# The DAC rows mirror each bit about the centre unit, with the fixed part and the reference among
# the bits. The mirror rows split Mpd, Mpi and Mpg alike between two symmetric rows of 8 um fingers.
set dac_half {Md3 Mref Md2 Mdf Md3 Md1 Mref Mdf Md3 Md2 Mref Mdf Md3 Mref Mdf}
set dac_groups [concat [list {Mdn 1}] [centroid $dac_half Md0] [list {Mdn 1}] \
    [list {Sd0 1} {Sd1 2} {Sd2 4} {Sd3 8}]]
set fb_half {Mf2 Mff Mf1 Mref Mf2 Mff}
set fb_groups [concat [list {Mdn 1}] [centroid $fb_half Mf0] [list {Mdn 1}] \
    [list {Sf0 1} {Sf1 2} {Sf2 4}]]
set pbias_groups {{Mpb 4} {Mpvb 4} {Mpbb 8} {Mpga 1} {Mpf 2} {Mpf2 2}}
set nbias_groups {{Mgd 5} {Mnpb 10} {Mgs 2} {Mga 1} {Mgb 4} {Mlev 4} {Mbr 1} {Mfd 1} {Mbd 1}}
set ea_p_groups {{Me3 2} {Me4 4} {Me3 4} {Me4 4} {Me3 2}}
set ea_n_groups {{Me1 1} {Me2 2} {Me1 1} {Met 20}}
set mirror_a {Mdp 2 Mpi 10 Mpd 2 Mpg 7 Mpi 9 Mpd 2 Mpg 6 Mpi 19 Mpg 6 Mpd 2 Mpi 9 Mpg 7 Mpd 2 Mpi 10 Mdp 2}
set mirror_b {Mdp 2 Mpi 10 Mpd 2 Mpg 7 Mpi 9 Mpd 2 Mpg 6 Mpi 20 Mpg 6 Mpd 2 Mpi 9 Mpg 7 Mpd 2 Mpi 10 Mdp 2}
foreach name {mirror_a mirror_b} {
    set groups {}
    foreach {dev nf} [set $name] {lappend groups [list $dev $nf top]}
    set $name $groups
}
set count [dict create]
foreach g [concat $mirror_a $mirror_b $dac_groups $fb_groups] {
    lassign $g dev nf
    dict incr count $dev $nf
}
foreach dev {Mpd Mpi Mpg Mref} {
    if {[dict get $count $dev] != [sz $dev ng]} {error "$dev has [dict get $count $dev] fingers drawn"}
}
foreach {dev units} {Mdf 8 Md0 1 Md1 2 Md2 4 Md3 8 Mff 4 Mf0 1 Mf1 2 Mf2 4} {
    if {[dict get $count $dev] != $units} {error "$dev has [dict get $count $dev] units drawn"}
}

# Floorplan
# The header lies along the north edge, over the mirror rows and the error amplifier on the west
# and Cc1 and Cc2 on the east. The MIM grid fills the middle, the bias rows and the DACs stand
# along the south edge with the resistors west of them, and the channel on the east side holds
# the metal4 columns that join them.
set grid_cols 4
set col_pitch [expr {[sz Cloc1 w] + 1.2 + $mim_gap}]
set grid_x2 [expr {$margin + $grid_cols * $col_pitch - $mim_gap}]
set north_x [expr {$west + 1.0}]
set mirror_x2 [expr {$north_x + max([width $mirror_a], [width $mirror_b])}]
set hg_x [expr {$mirror_x2 + 1.0}]
set cc_x [expr {$hg_x + 2.5}]
set cc_x2 [expr {$cc_x + 2 * ([sz Cc1 w] + 1.2) + $mim_gap}]
set channel_x [expr {max($grid_x2, $cc_x2) + 1.5}]
set columns [dict create]
column vbgd 3.0
foreach net {out_vbb out_fbn out_bbn vgp vbg} {column $net 2.0}
foreach net {iref dac0 dac1 dac2 dac3 fb0 fb1 fb2 pd pf pb ga vgp vbb fbn bbn out_vbb out_fbn out_bbn vbg vbgd vf vrep} {
    column $net
}
column vdd 2.0
column vloc 2.0
set right [expr {$channel_x + $margin}]

# Place the follower DAC row on the south edge, then the main DAC row and the bias rows above it
set rows_x [expr {$margin + 27.0}]
set fb_buses {vss iref pf f0 f1 f2}
lassign [lift 1.0 $fb_groups $fb_buses] ytop floor
set fb [bus_row n [expr {$rows_x + [width $fb_groups] / 2.0}] $ytop $fb_groups $fb_buses $floor]
set fb [rails $fb {iref fb0 fb1 fb2}]
set dac_buses {vss iref pd d0 d1 d2 d3}
lassign [lift [expr {[dict get $fb ceiling] + $row_gap}] $dac_groups $dac_buses] ytop floor
set dac [bus_row n [expr {$rows_x + [width $dac_groups] / 2.0}] $ytop $dac_groups $dac_buses $floor]
set dac [rails $dac {iref dac0 dac1 dac2 dac3}]
# vbb, fbn and bbn come down from the p-channel row through the channel and along their buses
# to their diodes, so each leaves on a track of its own (out_NET) that joins its bus at the diode
# and carries no current, to a column of its own that holds its MIMs and its port.
set nbias_buses {vss pb vgp ga vdd lev vbb fbn bbn out_vbb out_fbn out_bbn vbg sgd vbgd vf vrsense}
lassign [lift [expr {[dict get $dac ceiling] + $row_gap}] $nbias_groups $nbias_buses] ytop floor
set nbias [bus_row n [expr {$rows_x + [width $nbias_groups] / 2.0}] $ytop $nbias_groups $nbias_buses $floor]
set nbias [rails $nbias {iref}]
set pbias_buses {vdd pb vbb bbn ga pf fbn}
lassign [lift [expr {[dict get $nbias ceiling] + $row_gap}] $pbias_groups $pbias_buses] ytop floor
set pbias [bus_row p [expr {$rows_x + [width $pbias_groups] / 2.0}] $ytop $pbias_groups $pbias_buses $floor]
set south_top [expr {[lindex [dict get $pbias ring] 3] + 0.35}]

# Tie the rings, and close the diode-connected devices on metal4
tap $fb vss
tap $dac vss
tap $nbias vss
tap $pbias vdd
set ties {}
foreach net {ga lev vbb fbn bbn vbg} {
    set tie($net) [diode $nbias $net]
    lappend ties {*}$tie($net)
}

# Carry the ties of vbb, fbn and bbn on down to their output tracks
foreach net {vbb fbn bbn} {
    set x [lindex $tie($net) 0]
    lassign [dict get $nbias bus,$net] - by1 - by2
    lassign [dict get $nbias bus,out_$net] - oy1 - oy2
    rect m4 [expr {$x - 0.25}] $oy1 [expr {$x + 0.25}] [mid $by1 $by2]
    vias [expr {$x - 0.25}] $oy1 [expr {$x + 0.25}] $oy2 3 4
}
foreach net {pb pf} {diode $pbias $net}

# Join the DAC rows' gates, drains and codes to their columns, with iref and the codes down to
# the south edge
foreach row [list $fb $dac] {
    join_box iref [dict get $row bus,iref]
    join_box iref [dict get $row rail,iref]
}
join_box pd [dict get $dac bus,pd]
join_box pf [dict get $fb bus,pf]
foreach net {dac0 dac1 dac2 dac3} {join_box $net [dict get $dac rail,$net]}
foreach net {fb0 fb1 fb2} {join_box $net [dict get $fb rail,$net]}
foreach net {iref dac0 dac1 dac2 dac3 fb0 fb1 fb2} {stretch $net 0}

# Join the bias rows to their columns
join_box iref [dict get $nbias rail,iref]
foreach net {pb vgp ga vdd vbb fbn bbn out_vbb out_fbn out_bbn vbg vbgd vf} {
    join_box $net [dict get $nbias bus,$net]
}
foreach net {vdd pb vbb bbn ga pf fbn} {join_box $net [dict get $pbias bus,$net]}

# Draw the resistors west of the rows, Rlp first, then Rdrop and Rsd, each head lengthened by
# res_reach
# Rdrop has an even count of strips, so that both its ends, which carry Mpg's current, are at the
# top beside the tracks. Rsd stands with its top just under the lowest track, so that Mgd's
# current climbs a few um from it to sgd, and its foot drops into the vss plate.
set res_x [expr {$margin + 1.0}]
set res_y [expr {1.0 + $res_reach}]
set lowest [lindex [dict get $nbias bus,[lindex $nbias_buses end]] 1]
set strip_max [expr {min($strip_max, $lowest - 1.0 - $res_y - 0.7 - $res_reach)}]
set rlp_count [strips Rlp $strip_max 0]
lassign [bank Rlp $res_x $res_y $rlp_count $res_reach] rlp_vrsense rlp_vf
set rdrop_x [expr {$res_x + $rlp_count + 1.0}]
set rdrop_count [strips Rdrop $strip_max 0]
lassign [bank Rdrop $rdrop_x $res_y $rdrop_count $res_reach] rdrop_vbgd rdrop_vbg
set rsd_x [expr {$rdrop_x + $rdrop_count + 1.5}]
set rsd_y [expr {$lowest - 1.0 - $res_reach - 0.35 - [sz Rsd l] - 0.35}]
lassign [bank Rsd $rsd_x $rsd_y 1 $res_reach] rsd_sgd rsd_vss
if {$rsd_x + 2.0 > $rows_x - 0.74} {error "the resistors run into the rows"}

# Take each resistor end up to its track in the bias row on metal4, through via arrays that fill
# its head
foreach {box net wide} [list $rlp_vrsense vrsense 0.5 $rlp_vf vf 0.5 $rdrop_vbgd vbgd 0.5 \
                            $rdrop_vbg vbg 0.5 $rsd_sgd sgd 1.0] {
    lassign $box hx1 hy1 hx2 hy2
    lassign [centre $box] x y
    lassign [dict get $nbias bus,$net] bx1 by1 - by2
    if {$hy2 > [lindex [dict get $nbias bus,vrsense] 1] - 0.5} {error "the $net head runs into the tracks"}
    vias $hx1 $hy1 $hx2 $hy2 2 4
    rect m4 [expr {$x - $wide / 2.0}] $hy1 [expr {$x + $wide / 2.0}] $by2
    vias [expr {$x - $wide / 2.0}] $by1 [expr {$x + $wide / 2.0}] $by2 3 4
    rect m3 [expr {$x - $wide / 2.0}] $by1 $bx1 $by2
}
lassign $rsd_vss hx1 hy1 hx2 hy2
vias $hx1 $hy1 $hx2 $hy2 2 5

# Bring vrsense out to the east edge on its track
lassign [dict get $nbias bus,vrsense] - vrs_y1 - vrs_y2
rect m3 $rows_x $vrs_y1 $right $vrs_y2

# Join the vss buses to the plate over the south band
sink [dict get $fb bus,vss]
sink [dict get $dac bus,vss]
sink [dict get $nbias bus,vss] $ties

# Place the MIM grid
# Each row's MIMs stand on its bottom edge. Every top plate drops to metal4 in the gap under its
# MIM, and each net of a row runs east on one metal3 line under the row.
set grid {
    {Cvbb4 Cvbg Crep Cvgp Cfbn Cbbn}
    {Clp4 Cvbb1 Cvbb2 Cvbb3}
    {Clp1 Clp2 Clp3 Cloc5}
    {Cloc1 Cloc2 Cloc3 Cloc4}
}
set top_nets {Cvbb vbb Cvbg vbg Crep vrep Cvgp vgp Cfbn fbn Cbbn bbn Clp vf Cloc vloc}
set y [expr {$south_top + $pad_gap}]
set boxes [dict create]
set grid_rows {}
foreach row $grid {
    set x $margin
    set height 0
    set placed {}
    foreach dev $row {
        if {[llength $row] == $grid_cols} {
            set x [expr {$margin + [llength $placed] * $col_pitch}]
        }
        set box [mim_at $dev $x $y]
        dict set boxes $dev $box
        lappend placed $dev
        set x [expr {[lindex $box 2] + $mim_gap}]
        set height [expr {max($height, [lindex $box 3] - $y)}]
    }
    lappend grid_rows [list $y [expr {$y + $height}] $placed]
    set y [expr {$y + $height + $pad_gap}]
}
set grid_top [expr {$y - $pad_gap}]

# Drop each top plate and run its net east under the row, on a metal3 line as wide as the row
# leaves, so that the MIM decouples its bias net at RF through a few ohms and not through the
# 50 to 80 ohm of a 0.6 um line
foreach grid_row $grid_rows {
    lassign $grid_row row_y1 row_y2 placed
    set nets {}
    foreach dev $placed {
        set net [string map $top_nets [string trimright $dev 0123456789]]
        if {$net ni $nets} {lappend nets $net}
    }
    set pitch [expr {min($line_pitch_max, ($row_y2 - $row_y1 - 6.0) / [llength $nets])}]
    set height [expr {$pitch - 0.6}]
    set attached {}
    foreach dev $placed {
        set net [string map $top_nets [string trimright $dev 0123456789]]
        set line_y [expr {$row_y1 + 3.0 + $pitch * [lsearch $nets $net]}]
        lassign [dict get $boxes $dev] x1
        lassign [drop [dict get $boxes $dev] [expr {$x1 + 2.0}]] px1 py1 px2 py2
        rect m4 [expr {$px1 + 0.2}] $py2 [expr {$px1 + 1.44}] [expr {$line_y + $height}]
        vias [expr {$px1 + 0.2}] $line_y [expr {$px1 + 1.44}] [expr {$line_y + $height}] 3 4
        if {$net ni $attached} {
            lappend attached $net
            set column_net [expr {$net in {vbb fbn bbn} ? "out_$net" : $net}]
            attach $column_net [expr {$px1 + 0.2}] $line_y [expr {$line_y + $height}]
        }
    }
}

# Join the bottom plates across the gaps between neighbours in a row and between rows, clear of
# the drops
foreach grid_row $grid_rows {
    lassign $grid_row row_y1 row_y2 placed
    foreach a [lrange $placed 0 end-1] b [lrange $placed 1 end] {
        lassign [dict get $boxes $a] - ay1 ax2 ay2
        lassign [dict get $boxes $b] bx1 by1 - by2
        rect m5 [expr {$ax2 - 1.0}] [expr {max($ay1, $by1)}] [expr {$bx1 + 1.0}] [expr {min($ay2, $by2)}]
    }
}
foreach lower [lrange $grid_rows 0 end-1] upper [lrange $grid_rows 1 end] {
    foreach u [lindex $upper 2] {
        lassign [dict get $boxes $u] ux1 uy1 ux2
        foreach l [lindex $lower 2] {
            lassign [dict get $boxes $l] lx1 - lx2 ly2
            set a [expr {max($ux1 + 5.0, $lx1 + 1.0)}]
            set b [expr {min($ux2 - 2.0, $lx2 - 1.0, $a + $bridge_max)}]
            if {$b - $a > 4.0} {rect m5 $a [expr {$ly2 - 1.0}] $b [expr {$uy1 + 1.0}]}
        }
    }
}

# Cover the south band with the vss plate, joined to the lowest grid row clear of its drops
# The plate is slit in dashes along the middle of each row's ring, where it holds no vias, and
# across the middle of any strip still wider than rule Slt.c allows, clear of the vss buses and
# Rsd's foot, which the plate takes through vias.
set plate_top [expr {$south_top - 0.1}]
rect m5 0 0 $right $plate_top
set slits {}
foreach row [list $fb $dac $nbias $pbias] {
    lassign [dict get $row ring] - y1 - y2
    lappend slits [mid $y1 $y2]
}
set edges [lsort -real [concat 0 $slits $plate_top]]
foreach y1 [lrange $edges 0 end-1] y2 [lrange $edges 1 end] {
    if {$y2 - $y1 > $plate_max} {
        set y [mid $y1 $y2]
        foreach box [list [dict get $fb bus,vss] [dict get $dac bus,vss] [dict get $nbias bus,vss] $rsd_vss] {
            lassign $box - b1 - b2
            if {$y > $b1 - $slit && $y < $b2 + $slit} {error "a slit of the vss plate crosses its vias"}
        }
        lappend slits $y
    }
}
foreach y $slits {
    for {set x 2.0} {$x < $right - 4.0} {set x [expr {$x + $dash + $slit_bridge}]} {
        box [fmt $x]um [fmt [expr {$y - $slit / 2.0}]]um [fmt [expr {min($x + $dash, $right - 2.0)}]]um \
            [fmt [expr {$y + $slit / 2.0}]]um
        erase m5
    }
}
set edges [lsort -real [concat 0 $slits $plate_top]]
foreach y1 [lrange $edges 0 end-1] y2 [lrange $edges 1 end] {
    if {$y2 - $y1 > $plate_max} {error "a strip of the vss plate is [fmt [expr {$y2 - $y1}]] um wide"}
}
foreach dev [lindex $grid_rows 0 2] {
    lassign [dict get $boxes $dev] x1 y1 x2
    for {set x [expr {$x1 + 5.0}]} {$x < $x2 - 4.0} {set x [expr {$x + $bridge_max + 2.0}]} {
        rect m5 $x [expr {$plate_top - 1.0}] [expr {min($x + $bridge_max, $x2 - 2.0)}] [expr {$y1 + 1.0}]
    }
}

# Place the error amplifier over the grid on the west, n-channel row first
set ea_n_buses {vss tail e1 hg}
lassign [lift [expr {$grid_top + 2.0}] $ea_n_groups $ea_n_buses] ytop floor
set ea_n [bus_row n [expr {$north_x + [width $ea_n_groups] / 2.0}] $ytop $ea_n_groups $ea_n_buses $floor]
set ea_n [rails $ea_n {vsense vf iref}]
set ea_p_buses {vdd e1 hg}
lassign [lift [expr {[dict get $ea_n ceiling] + $row_gap}] $ea_p_groups $ea_p_buses] ytop floor
set ea_p [bus_row p [expr {$north_x + [width $ea_p_groups] / 2.0}] $ytop $ea_p_groups $ea_p_buses $floor]
tap $ea_n vss
tap $ea_p vdd
diode $ea_p e1

# Join e1 and hg between the two rows on metal4 east of the rings
set ea_x2 [expr {max([lindex [dict get $ea_n ring] 2], [lindex [dict get $ea_p ring] 2])}]
foreach net {e1 hg} x [list [expr {$ea_x2 + 1.0}] $hg_x] {
    foreach row [list $ea_n $ea_p] {
        lassign [dict get $row bus,$net] bx1 by1 - by2
        rect m3 $bx1 $by1 [expr {$x + 0.6}] $by2
        vias $x $by1 [expr {$x + 0.6}] $by2 3 4
    }
    lassign [dict get $ea_n bus,$net] - low
    lassign [dict get $ea_p bus,$net] - - - high
    rect m4 $x $low [expr {$x + 0.6}] $high
}

# Join the amplifier's inputs and its tail current gate, and bring vsense out at the east edge
join_box vf [dict get $ea_n rail,vf]
join_box iref [dict get $ea_n rail,iref]
lassign [dict get $ea_n rail,vsense] vs_x1 vs_y1 - vs_y2
rect m3 $vs_x1 $vs_y1 $right $vs_y2

# Tie the n-channel row's vss bus down to the Cloc1 bottom plate on metal5
lassign [dict get $ea_n bus,vss] vx1 vy1 - vy2
sink [dict get $ea_n bus,vss]
rect m5 $vx1 [expr {$grid_top - 1.0}] [expr {$vx1 + 2.0}] $vy2

# Place the mirror rows over the amplifier, row B first
set lane_gap 0.35
set finger [expr {[sz Mpi w] / double([sz Mpi ng])}]
set mirror_half [expr {$finger / 2.0 + 0.18 + 0.74}]
set b_y [expr {[lindex [dict get $ea_p ring] 3] + 0.35 + 1.5 + $mirror_half}]
set mb [mos_row p [expr {$north_x + [width $mirror_b] / 2.0}] $b_y $mirror_b {pd vdd vbgd vrep}]
set a_y [expr {[lindex [dict get $mb ring] 3] + 0.7 + 2.0 + 1.5 + $mirror_half}]
set ma [mos_row p [expr {$north_x + [width $mirror_a] / 2.0}] $a_y $mirror_a {pd vdd vbgd vrep}]
set lane_gap 0.4

# Strap each mirror row's vdd lane up to topmetal1 and west to the vdd strap on the west strip,
# tie its ring and dummy gates to vdd, and take vrep west on metal4 to its strap
set vdd_x1 [expr {$margin + 4.0}]
set vdd_x2 [expr {$west - 1.0}]
set vrep_x1 $margin
set vrep_x2 [expr {$margin + 3.0}]
foreach row [list $mb $ma] {
    lassign [dict get $row ring] rx1 ry1 rx2 ry2
    lassign [lane $row vdd] lx1 ly1 lx2 ly2
    ends $row vdd [expr {$rx1 + 0.17}] [expr {$rx2 - 0.17}]
    rungs $lx1 $ly1 $lx2 $ly2 3 6
    rect m6 $vdd_x1 [expr {$ly1 - 0.2}] $lx2 [expr {$ly2 + 0.2}]
    foreach box [dict get $row runs,vdd] {
        lassign $box - a b c e
        rect m1 [expr {[mid $a $c] - 0.2}] $b [expr {[mid $a $c] + 0.2}] [expr {$ry2 - 0.1}]
    }
    lassign [lane $row vrep] qx1 qy1 qx2 qy2
    rungs $qx1 $qy1 $qx2 $qy2 3 4
    rect m4 $vrep_x1 $qy1 $qx1 $qy2
    attach vrep $qx2 $qy1 $qy2
    foreach net {pd vbgd} {
        lassign [lane $row $net] nx1 ny1 nx2 ny2
        attach $net $nx2 $ny1 $ny2
    }

    # Lift the pd gate strap over the ring to a line above it
    lassign [strap $row pd] ga gb gc ge
    set line_y [expr {$ry2 + 0.5}]
    set x [mid $ga $gc]
    rect m2 [expr {$x - 0.1}] $gb [expr {$x + 0.1}] [expr {$line_y + 0.5}]
    rect via2 [expr {$x - 0.1}] [expr {$line_y + 0.05}] [expr {$x + 0.1}] [expr {$line_y + 0.45}]
    attach pd [expr {$x - 0.3}] $line_y [expr {$line_y + 0.5}]
}

# Join the amplifier's vdd bus to the vdd strap
lassign [dict get $ea_p bus,vdd] ex1 ey1 - ey2
rect m3 $vdd_x1 $ey1 $ex1 $ey2
vias $vdd_x1 $ey1 [expr {$vdd_x1 + 2.0}] $ey2 3 6

# Place the header along the north edge over an hg rail on topmetal1
lassign [dict get $ma ring] - - ma_x2 ma_y2
set rail_y1 [expr {$ma_y2 + 0.5 + 1.64 + 1.0}]
set rail_y2 [expr {$rail_y1 + 2.0}]
set header_y [expr {$rail_y2 + 0.3 + [sz Mh w] / [sz Mh ng] / 2.0 + 0.62 + 0.74}]
set header [mos_row p [expr {$north_x + [width {{Mh 300}}] / 2.0}] $header_y {{Mh 300 bottom}} {vloc vdd}]
lassign [dict get $header ring] hx1 hy1 hx2 hy2
set top [expr {$hy2 + 0.35 + 1.0}]

# Drop the header's gate strap across its ring onto the hg rail at intervals
lassign [strap $header hg] sa sb sc se
rect m6 [expr {$north_x + 1.0}] $rail_y1 $cc_x2 $rail_y2
for {set x [expr {$sa + 1.0}]} {$x < $sc - 2.0} {set x [expr {$x + $drop_pitch}]} {
    rect m2 $x $rail_y1 [expr {$x + 2.0}] $se
    vias $x $rail_y1 [expr {$x + 2.0}] $rail_y2 2 6
}

# Lift hg from the amplifier on its metal4 column onto the rail
rect m4 $hg_x [lindex [dict get $ea_p bus,hg] 1] [expr {$hg_x + 0.6}] $rail_y1
vias [expr {$hg_x - 0.6}] $rail_y1 [expr {$hg_x + 1.2}] $rail_y2 4 6

# Place Cc1 and Cc2 under the rail, east of the mirrors, and run the rail into their top plates
set cc_y2 [expr {$rail_y1 - 1.64 - 0.2}]
set cc_y1 [expr {$cc_y2 - [sz Cc1 l] - 1.2}]
if {$cc_y1 < $grid_top + 2.0} {error "Cc runs into the grid"}
set cc1 [mim_at Cc1 $cc_x $cc_y1]
set cc2 [mim_at Cc2 [expr {[lindex $cc1 2] + $mim_gap}] $cc_y1]
foreach box [list $cc1 $cc2] {
    lassign $box x1 - x2 y2
    rect m6 [expr {$x1 + 10.0}] [expr {$y2 - 3.0}] [expr {$x2 - 10.0}] $rail_y1
}
rect m5 [expr {[lindex $cc1 2] - 1.0}] [expr {$cc_y1 + 1.0}] [expr {[lindex $cc2 0] + 1.0}] [expr {$cc_y2 - 1.0}]

# Strap the header's vdd lane up to topmetal1, and cover the row with a topmetal1 plate from the
# lane to the north edge, joined to the vdd strap on the west strip
lassign [lane $header vdd] dx1 dy1 dx2 dy2
lassign [lane $header vloc] lx1 ly1 lx2 ly2
ends $header vdd [expr {$hx1 + 0.17}] [expr {$hx2 - 0.17}]
rungs $dx1 $dy1 $dx2 $dy2 3 6
rect m6 $vdd_x1 $dy1 $cc_x2 $top
rect m6 $vdd_x1 $ey1 $vdd_x2 $top

# Strap the vloc lane on metal4 and metal5 up to the north edge, and east to its column
rungs $lx1 $ly1 $lx2 $ly2 3 5
rect m4 $lx1 $ly1 $lx2 $top
rect m5 $lx1 $ly1 $lx2 $top
lassign [column vloc] vl_x1 vl_x2
rect m4 $lx2 [expr {$ly2 - 2.0}] $vl_x2 $top
rect m5 $lx2 [expr {$ly2 - 2.0}] $vl_x2 $top
stretch vloc $top

# Join the Cc bottom plates to the vdd plate over the east end of the header, and to the vdd column
set tongue_x [expr {[lindex $cc2 2] - 6.0}]
rect m5 $tongue_x [expr {$cc_y2 - 1.0}] [expr {$tongue_x + 3.0}] [expr {$dy2 + 0.5}]
vias $tongue_x [expr {$dy1 + 0.2}] [expr {$tongue_x + 3.0}] [expr {$dy2 + 0.5}] 5 6
lassign [column vdd] vd_x1 vd_x2
set tongue_y [expr {$cc_y1 + 10.0}]
rect m5 [expr {[lindex $cc2 2] - 1.0}] $tongue_y $vd_x2 [expr {$tongue_y + 3.0}]
vias $vd_x1 $tongue_y $vd_x2 [expr {$tongue_y + 3.0}] 4 5
stretch vdd [expr {$tongue_y + 3.0}]

# Take vrep up its strap on the west strip to the north edge
rect m4 $vrep_x1 [lindex [lane $mb vrep] 1] $vrep_x2 $top

# Draw the channel's columns
dict for {net box} $columns {
    lassign $box x1 x2 lo hi
    if {$hi > $lo} {rect m4 $x1 $lo $x2 $hi}
}

# Bring the bias outputs out at the east edge on their buses or output tracks
set outs {vgp vgp fbn out_fbn vbb out_vbb bbn out_bbn vbg vbg}
foreach {net bus} $outs {
    lassign [dict get $nbias bus,$bus] - by1 - by2
    rect m3 [lindex [column $bus] 0] $by1 $right $by2
}

# Label the ports in schematic order
pin vdd m6 [mid $vdd_x1 $vdd_x2] [expr {$top - 0.5}] 1
pin vss m5 [expr {$rows_x + 10.0}] 0.5 2
set index 3
foreach net {iref dac0 dac1 dac2 dac3 fb0 fb1 fb2} {
    lassign [column $net] x1 x2
    pin $net m4 [mid $x1 $x2] 0.3 $index
    incr index
}
pin vrep m4 [mid $vrep_x1 $vrep_x2] [expr {$top - 0.5}] 11
pin vloc m5 [mid $lx1 $lx2] [expr {$top - 0.5}] 12
pin vsense m3 [expr {$right - 0.3}] [mid $vs_y1 $vs_y2] 13
set index 14
foreach {net bus} $outs {
    lassign [dict get $nbias bus,$bus] - by1 - by2
    pin $net m3 [expr {$right - 0.3}] [mid $by1 $by2] $index
    incr index
}
pin vrsense m3 [expr {$right - 0.3}] [mid $vrs_y1 $vrs_y2] 19

gds write $out
quit -noprompt
