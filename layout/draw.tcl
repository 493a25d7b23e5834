# Drawing procedures for the Magic layout scripts

proc fmt {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}
proc sz {dev key} {dict get $::size $dev $key}

# Paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [fmt $xa]um [fmt $ya]um [fmt $xb]um [fmt $yb]um
    paint $layer
}

# Place a cell with its origin at x y
proc place {cell x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $cell child 0 0
}

# Draw vias from metal lo up to metal hi, centred at x y
proc stack {x y lo hi {s 0.3}} {
    for {set n $lo} {$n < $hi} {incr n} {
        set c [expr {$n == 5 ? max($s, 0.8) : $s}]
        set h [expr {$c / 2.0}]
        set p [expr {$h + 0.1}]
        rect m$n [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        if {$n == 5} {set p [expr {max($h + 0.35, 0.85)}]}
        rect m[expr {$n + 1}] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Fill a box with via arrays from metal lo up to metal hi, every level covering the box
# Magic cuts each via area into its array of cuts, and counts each cut's resistance.
# TopVia1 (via5) sits 0.35 um inside the box, for its TopMetal1 enclosure.
proc vias {x1 y1 x2 y2 lo hi} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    for {set n $lo} {$n < $hi} {incr n} {
        set inset [expr {$n == 5 ? 0.35 : 0.1}]
        set least [expr {$n == 5 ? 0.62 : 0.2}]
        if {$xb - $xa - 2 * $inset < $least || $yb - $ya - 2 * $inset < $least} {
            error "via box [fmt $xa] [fmt $ya] [fmt $xb] [fmt $yb] is too small for via$n"
        }
        rect m$n $xa $ya $xb $yb
        rect m[expr {$n + 1}] $xa $ya $xb $yb
        rect via$n [expr {$xa + $inset}] [expr {$ya + $inset}] [expr {$xb - $inset}] [expr {$yb - $inset}]
    }
}

# Fill a box with via arrays from metal lo up to metal hi, like vias, in pieces about step um
# across and gap um apart
# Magic's resistive extraction ties each via area to its metals at one node, so a single long
# area would carry a strap's current through one point.
proc rungs {x1 y1 x2 y2 lo hi {step 4.0} {gap 0.05}} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    for {set n $lo} {$n <= $hi} {incr n} {rect m$n $xa $ya $xb $yb}
    set nx [expr {max(1, int(round(($xb - $xa + $gap) / ($step + $gap))))}]
    set ny [expr {max(1, int(round(($yb - $ya + $gap) / ($step + $gap))))}]
    set px [expr {($xb - $xa - ($nx - 1) * $gap) / $nx}]
    set py [expr {($yb - $ya - ($ny - 1) * $gap) / $ny}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$xa + $i * ($px + $gap)}]
            set y [expr {$ya + $j * ($py + $gap)}]
            vias $x $y [expr {$x + $px}] [expr {$y + $py}] $lo $hi
        }
    }
}

# Widen the via2 bars of a net's strips inside a lane to two columns of cuts
# The pads keep their metal2 spacing only at a strip pitch of 0.64 um or more (a 0.26 um gate).
proc pads {row net x1 y1 x2 y2} {
    foreach x [dict get $row strips,$net] {
        if {$x < $x1 || $x > $x2} continue
        rect m2 [expr {$x - 0.31}] $y1 [expr {$x + 0.31}] $y2
        rect via2 [expr {$x - 0.31}] [expr {$y1 + 0.05}] [expr {$x + 0.31}] [expr {$y2 - 0.05}]
    }
}

# Lengthen a resistor head away from its body, with more rows of poly contacts and a via1 array
# The generator gives a head one row of poly contacts and one of via1, about 2 ohm at 5 um wide.
# The added cuts keep their spacing from the generator's own, which lie in another cell, and
# the via1 array keeps 0.29 um from its row (V1.b1). Returns the metal2 box of the whole head.
# wide widens the metals and the via1 array on each side beyond the contacts, for a strip too
# narrow to hold a via array.
proc terminal {box side reach {wide 0}} {
    lassign $box x1 y1 x2 y2
    if {$side eq "top"} {
        set edge [expr {$y1 - 0.055}]
        set dir 1
    } else {
        set edge [expr {$y2 + 0.055}]
        set dir -1
    }
    foreach {name depth} [list poly 0.3 end [expr {0.35 + $reach}] cut 0.48 cut_end [expr {0.28 + $reach}] \
                              metal 0.095 metal_end [expr {0.33 + $reach}] via 0.5 pad 0.055] {
        set y($name) [expr {$edge + $dir * $depth}]
    }
    rect poly [expr {$x1 - 0.07}] $y(poly) [expr {$x2 + 0.07}] $y(end)
    rect pc $x1 $y(cut) $x2 $y(cut_end)
    set x1 [expr {$x1 - $wide}]
    set x2 [expr {$x2 + $wide}]
    rect m1 $x1 $y(metal) $x2 $y(metal_end)
    vias $x1 $y(via) $x2 $y(metal_end) 1 2
    rect m2 $x1 $y(pad) $x2 $y(metal_end)
    list $x1 [expr {min($y(pad), $y(metal_end))}] $x2 [expr {max($y(pad), $y(metal_end))}]
}

# Widen a head's metal2 pad over the resistor body by reach, and fill it with vias from metal2 up to hi
proc pad {box side reach hi} {
    lassign $box x1 y1 x2 y2
    if {$side eq "top"} {set y1 [expr {$y1 - $reach}]} else {set y2 [expr {$y2 + $reach}]}
    vias $x1 $y1 $x2 $y2 2 $hi
    list $x1 $y1 $x2 $y2
}

# Count the cuts of one via level along a side of a via area
proc cuts {n side} {
    if {$n == 5} {return [expr {max(0, int(floor(($side - 0.2 + 0.42) / 0.84 + 1e-9)))}]}
    set pitch [expr {$side >= 1.42 ? 0.48 : 0.41}]
    expr {max(0, int(floor(($side - 0.01 + $pitch - 0.19) / $pitch + 1e-9)))}
}

# Draw a square via stack at x y whose every level has at most ohms, and return its half width
# A cut is 9 ohm from via1 to via4 and 2.2 ohm for TopVia1, in the kit's extraction rules.
proc array {x y lo hi ohms} {
    set half 0.15
    for {set n $lo} {$n < $hi} {incr n} {
        set each [expr {$n == 5 ? 2.2 : 9.0}]
        set need [expr {int(ceil($each / double($ohms) - 1e-9))}]
        set inset [expr {$n == 5 ? 0.35 : 0.1}]
        set side [expr {$n == 5 ? 0.62 : 0.2}]
        while {[cuts $n $side] ** 2 < $need} {set side [expr {$side + 0.05}]}
        set half [expr {max($half, $side / 2.0 + $inset)}]
    }
    if {$hi == 6} {set half [expr {max($half, 0.82)}]}
    vias [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $lo $hi
    return $half
}

# Label a port on a drawn metal shape
proc pin {name layer x y index} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
    port make $index
}

# Draw a tap ring of contacted diffusion
proc ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "n" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.34}] \
                            $x1 [expr {$y2 - 0.34}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.34}] $y2 \
                            [expr {$x2 - 0.34}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
    }
}

# Draw a row of finger groups {device fingers gate-side} centred on xc, diffusion centred on yc,
# each group contacting its gates at the top, the bottom or both
# The row reads the calling script's size and pins tables and its group_gap and lane_gap.
proc mos_row {kind xc yc groups lanes} {
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]

    # Measure the groups, and share the narrowest strip height among the metal3 lanes
    set total [expr {-$::group_gap}]
    set wmin 1e9
    foreach g $groups {
        lassign $g dev nf side
        set l [sz $dev l]
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set total [expr {$total + 2 * $half + $::group_gap}]
        set wmin [expr {min($wmin, [sz $dev w] / double([sz $dev ng]))}]
    }
    set reach [expr {$wmin / 2 - 0.135}]
    set count [llength $lanes]
    set height [expr {(2 * $reach - $::lane_gap * ($count - 1)) / $count}]

    # Place the groups and record strips and gates
    set row [dict create]
    set gates {}
    set runs {}
    set x [expr {$xc - $total / 2.0}]
    set top $yc
    set bottom $yc
    foreach g $groups {
        lassign $g dev nf side
        set l [sz $dev l]
        set w [expr {[sz $dev w] / double([sz $dev ng])}]
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        set cx [expr {$x + $half}]
        set topc [expr {$side in {top both}}]
        set botc [expr {$side in {bottom both}}]
        set d [dict get $::pins $dev d]
        set s [dict get $::pins $dev s]

        # Run metal2 on each strip only as far as its own lane, drains and sources from opposite
        # ends, so that neighbouring strips of the two nets never run side by side
        set span [expr {$w - 0.36}]
        set ld [lsearch $lanes $d]
        set ls [lsearch $lanes $s]
        set cover {}
        foreach lane_index [list $ld $ls] from_top [list [expr {$ld < $ls}] [expr {$ls < $ld}]] {
            if {$from_top} {
                set edge [expr {$reach - ($lane_index + 1) * $height - $lane_index * $::lane_gap - 0.2}]
                set part [expr {($span / 2 - $edge) / $span}]
                lappend cover -[expr {min(100, int(ceil($part * 100)) + 1)}]
            } else {
                set edge [expr {$reach - $lane_index * ($height + $::lane_gap) + 0.2}]
                set part [expr {($span / 2 + $edge) / $span}]
                lappend cover +[expr {min(100, int(ceil($part * 100)) + 1)}]
            }
        }
        set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
            topc $topc botc $botc conn_gates [expr {$nf > 1}] \
            viasrc [lindex $cover 0] viadrn [lindex $cover 1] guard 0 doports 0]

        # The generator centres a device on its poly, which reaches further on the contacted side
        set shift [expr {($botc - $topc) * 0.095}]
        place $cell $cx [expr {$yc - $shift}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $d : $s}]
            dict lappend row strips,$net [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        }
        set gnet [dict get $::pins $dev g]
        set ga [expr {$cx - ($nf - 1) * $pitch / 2.0 - 0.1}]
        set gb [expr {$cx + ($nf - 1) * $pitch / 2.0 + 0.1}]
        if {$topc} {
            set gy [expr {$yc + $w / 2 + 0.22}]
            lappend gates [list top $gnet $ga [expr {$gy - 0.1}] $gb [expr {$gy + 0.4}]]
            set top [expr {max($top, $gy + 0.4)}]
        } else {
            set top [expr {max($top, $yc + $w / 2 + 0.18)}]
        }
        if {$botc} {
            set gy [expr {$yc - $w / 2 - 0.22}]
            lappend gates [list bottom $gnet $ga [expr {$gy - 0.4}] $gb [expr {$gy + 0.1}]]
            set bottom [expr {min($bottom, $gy - 0.4)}]
        } else {
            set bottom [expr {min($bottom, $yc - $w / 2 - 0.18)}]
        }
        set x [expr {$x + 2 * $half + $::group_gap}]
    }

    # Strap the gates on metal2, one strap over each run of neighbouring groups that share a gate
    # net on one side
    # A net with one strap keeps it under strap,NET. Every strap of a net, with its side, is under
    # runs,NET.
    foreach side {top bottom} {
        set last ""
        foreach gate $gates {
            lassign $gate gside net a b c e
            if {$gside ne $side} continue
            if {$net eq $last} {
                lassign [lindex $runs end] - - pa pb pc pe
                lset runs end [list $side $net $pa $pb [expr {max($pc, $c)}] $pe]
            } else {
                lappend runs [list $side $net $a $b $c $e]
            }
            set last $net
        }
    }
    foreach run $runs {
        lassign $run side net a b c e
        rect m2 $a $b $c $e
        dict lappend row runs,$net [list $side $a $b $c $e]
    }
    foreach run $runs {
        lassign $run side net
        if {[llength [dict get $row runs,$net]] == 1} {
            dict set row strap,$net [lrange [lindex [dict get $row runs,$net] 0] 1 end]
        }
    }

    # Collect sources and drains in metal3 lanes, with a via2 on each strip of the lane's net
    set y2 [expr {$yc + $reach}]
    foreach net $lanes {
        set y1 [expr {$y2 - $height}]
        set xs [lsort -real [dict get $row strips,$net]]
        set xa [expr {[lindex $xs 0] - 0.1}]
        set xb [expr {[lindex $xs end] + 0.1}]
        rect m3 $xa $y1 $xb $y2

        # Cover each strip with metal2 across its lane, so that every via2 bar keeps its endcap
        # The generator ends a strip's metal2 where its via1 array ends, which can fall inside
        # an outer lane, and Magic sets the via2 cuts on a fixed grid (V2.c1).
        foreach xv $xs {
            rect m2 [expr {$xv - 0.1}] $y1 [expr {$xv + 0.1}] $y2
            rect via2 [expr {$xv - 0.1}] [expr {$y1 + 0.05}] [expr {$xv + 0.1}] [expr {$y2 - 0.05}]
        }
        dict set row lane,$net [list $xa $y1 $xb $y2]
        set y2 [expr {$y1 - $::lane_gap}]
    }

    # Surround the row with taps
    set x1 [expr {$xc - $total / 2.0 - 0.74}]
    set x2 [expr {$xc + $total / 2.0 + 0.74}]
    set y1 [expr {$bottom - 0.74}]
    set y2 [expr {$top + 0.74}]
    ring $kind $x1 $y1 $x2 $y2
    dict set row ring [list $x1 $y1 $x2 $y2]
    return $row
}

# Measure a row from its diffusion centre to the outside of its ring
proc row_half {dev} {
    set w [expr {[sz $dev w] / double([sz $dev ng])}]
    expr {$w / 2 + 0.62 + 0.74}
}

# Split a resistor into straight strips, joined at alternate ends by metal2, strip_pitch apart
# With reach, every head is lengthened by terminal, so that a join of two heads of a 0.5 um strip
# costs a few ohms instead of the generator's 48 ohm, and the head boxes returned are the whole
# terminals, their metals at least 0.6 um wide. y0 is then the bottom of the body less 0.35 um,
# as without.
proc bank {dev x0 y0 count {reach 0}} {
    set w [sz $dev w]
    set l [sz $dev l]
    set piece [expr {floor($l / double($count) * 100) / 100.0}]
    set last [expr {$l - ($count - 1) * $piece}]
    set half [expr {($w - 0.14) / 2}]
    set heads {}
    for {set i 0} {$i < $count} {incr i} {
        set len [expr {$i == $count - 1 ? $last : $piece}]
        set cell [magic::gencell_makecell sg13g2::rsil w $w l [format %.2f $len] \
            bar 0 guard 0 doports 0]
        set cx [expr {$x0 + $i * $::strip_pitch}]
        set cy [expr {$y0 + 0.35 + $len / 2}]
        place $cell $cx $cy
        set bottom [list [expr {$cx - $half}] [expr {$cy - $len / 2 - 0.345}] \
                         [expr {$cx + $half}] [expr {$cy - $len / 2 - 0.055}]]
        set top [list [expr {$cx - $half}] [expr {$cy + $len / 2 + 0.055}] \
                      [expr {$cx + $half}] [expr {$cy + $len / 2 + 0.345}]]
        if {$reach > 0} {
            set wide [expr {max(0.0, 0.3 - $half)}]
            set bottom [terminal $bottom bottom $reach $wide]
            set top [terminal $top top $reach $wide]
        }
        lappend heads [list $bottom $top]
    }

    # Join neighbours, at the bottom after even strips and at the top after odd ones
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2}]
        lassign [lindex $heads $i $end] a b c d
        lassign [lindex $heads [expr {$i + 1}] $end] e f g h
        rect m2 $a [expr {min($b, $f)}] $g [expr {max($d, $h)}]
    }

    # Return the free ends, first strip's top then last strip's open end
    set end [expr {$count % 2 ? 0 : 1}]
    return [list [lindex $heads 0 1] [lindex $heads end $end]]
}

# Count the fewest strips of a given parity that are no longer than longest
proc strips {dev longest parity} {
    set count [expr {int(ceil([sz $dev l] / double($longest)))}]
    if {$count % 2 != $parity} {incr count}
    return $count
}

# Find the centre of a box
proc centre {box} {
    lassign $box a b c d
    list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]
}

proc lane {row net} {dict get $row lane,$net}
proc strap {row net} {dict get $row strap,$net}
proc mid {a b} {expr {($a + $b) / 2.0}}

# Extend a lane on metal3 to x
proc reach {row net x} {
    lassign [lane $row $net] xa ya xb yb
    rect m3 [expr {min($xa, $x - 0.3)}] $ya [expr {max($xb, $x + 0.3)}] $yb
}

# Drop a via2 on a resistor head and return its centre
proc head {box} {
    lassign [centre $box] x y
    stack $x $y 2 3 0.2
    list $x $y
}

# Tie a lane to the ring below it
proc tie {x y} {stack $x $y 1 3}

# Tie a lane down at both ends of its row, and return the lane's centre line
proc ends {row net xa xb} {
    lassign [lane $row $net] - ya - yb
    set y [mid $ya $yb]
    foreach x [list $xa $xb] {
        reach $row $net $x
        tie $x $y
    }
    return $y
}

# Name an inner net on a drawn metal shape, without making it a port
proc tag {net layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $net c $layer
}

# Draw a row of finger groups {device fingers} centred on xc, with the tops of their diffusions
# level at ytop and every gate contacted at the top, and carry each source and drain strip down
# on metal2 to the metal3 bus of its net under the ring
# The buses are bus_width high and bus_gap apart, in the order given, and a net may have a bus
# with no strip on it, as a track. floor, when given, sets the lowest outer edge of the ring, so
# that rows of different fingers side by side share their bus heights. A group whose gate,
# source and drain are one net is a dummy, and its gate is tied to the ring on metal1.
proc bus_row {kind xc ytop groups buses {floor {}}} {
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]

    # Measure the groups
    set total [expr {-$::group_gap}]
    set bottom $ytop
    foreach g $groups {
        lassign $g dev nf
        set total [expr {$total + $nf * ([sz $dev l] + 0.38) + 0.3 + $::group_gap}]
        set w [expr {[sz $dev w] / double([sz $dev ng])}]
        set bottom [expr {min($bottom, $ytop - $w - 0.18)}]
    }
    set gy [expr {$ytop + 0.22}]
    set x1 [expr {$xc - $total / 2.0 - 0.74}]
    set x2 [expr {$xc + $total / 2.0 + 0.74}]
    set y1 [expr {$bottom - 0.74}]
    if {$floor ne "" && $floor < $y1} {set y1 $floor}
    set y2 [expr {$gy + 0.4 + 0.74}]

    # Place the buses
    set row [dict create ring [list $x1 $y1 $x2 $y2] gate_y $gy]
    set top [expr {$y1 - $::bus_gap}]
    foreach net $buses {
        set height [expr {[dict exists $::bus_widths $net] ? [dict get $::bus_widths $net] : $::bus_width}]
        rect m3 $x1 [expr {$top - $height}] $x2 $top
        dict set row bus,$net [list $x1 [expr {$top - $height}] $x2 $top]
        set top [expr {$top - $height - $::bus_gap}]
    }
    dict set row floor [expr {$top + $::bus_gap}]

    # Place the groups, and run each strip down to its bus
    set gates {}
    set x [expr {$xc - $total / 2.0}]
    foreach g $groups {
        lassign $g dev nf
        set l [sz $dev l]
        set w [expr {[sz $dev w] / double([sz $dev ng])}]
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        set cx [expr {$x + $half}]
        set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf topc 1 botc 0 \
            conn_gates [expr {$nf > 1}] viasrc +50 viadrn +50 guard 0 doports 0]
        place $cell $cx [expr {$ytop - $w / 2.0 + 0.095}]
        set d [dict get $::pins $dev d]
        set s [dict get $::pins $dev s]
        set gnet [dict get $::pins $dev g]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $d : $s}]
            set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            dict lappend row strips,$net $xs
            lassign [dict get $row bus,$net] - by1 - by2
            rect m2 [expr {$xs - 0.1}] $by1 [expr {$xs + 0.1}] [expr {$ytop - $w / 2.0}]
            rect via2 [expr {$xs - 0.1}] [expr {$by1 + 0.05}] [expr {$xs + 0.1}] [expr {$by2 - 0.05}]
        }
        set ga [expr {$cx - ($nf - 1) * $pitch / 2.0 - 0.1}]
        set gb [expr {$cx + ($nf - 1) * $pitch / 2.0 + 0.1}]
        lappend gates [list $gnet $ga $gb]
        if {$gnet eq $d && $gnet eq $s} {
            rect m1 [expr {$cx - 0.2}] $gy [expr {$cx + 0.2}] [expr {$y2 - 0.1}]
        }
        dict lappend row groups [list $dev $cx $nf]
        set x [expr {$x + 2 * $half + $::group_gap}]
    }

    # Strap the gates on metal2, one strap over each run of neighbouring groups on one gate net
    set runs {}
    set last ""
    foreach gate $gates {
        lassign $gate net a b
        if {$net eq $last} {
            lset runs end 2 $b
        } else {
            lappend runs [list $net $a $b]
        }
        set last $net
    }
    foreach run $runs {
        lassign $run net a b
        set box [list $a [expr {$gy - 0.1}] $b [expr {$gy + 0.4}]]
        rect m2 {*}$box
        dict lappend row runs,$net $box
    }

    ring $kind $x1 $y1 $x2 $y2
    return $row
}

# Draw metal3 rails above a bus row, in the order given from the ring up, and lift each gate strap
# of a rail's net on metal2 to it
proc rails {row nets} {
    lassign [dict get $row ring] x1 - x2 y2
    set bottom [expr {$y2 + $::bus_gap}]
    foreach net $nets {
        set height [expr {[dict exists $::bus_widths $net] ? [dict get $::bus_widths $net] : $::bus_width}]
        rect m3 $x1 $bottom $x2 [expr {$bottom + $height}]
        dict set row rail,$net [list $x1 $bottom $x2 [expr {$bottom + $height}]]
        set bottom [expr {$bottom + $height + $::bus_gap}]
    }
    foreach net $nets {
        if {![dict exists $row runs,$net]} continue
        lassign [dict get $row rail,$net] - ry1 - ry2
        foreach box [dict get $row runs,$net] {
            lassign $box a b c e
            set x [mid $a $c]
            rect m2 [expr {$x - 0.1}] $b [expr {$x + 0.1}] $ry2
            rect via2 [expr {$x - 0.1}] [expr {$ry1 + 0.05}] [expr {$x + 0.1}] [expr {$ry2 - 0.05}]
        }
    }
    dict set row ceiling [expr {$bottom - $::bus_gap}]
    return $row
}

# Tie the gate straps of a net to its bus on metal4, at the left end of each strap, and return
# the places of the metal4 ties
proc diode {row net} {
    lassign [dict get $row bus,$net] - by1 - by2
    set places {}
    foreach box [dict get $row runs,$net] {
        lassign $box a b c e
        set x [expr {max($a + 0.25, ($a + $c) / 2.0 - 0.6)}]
        set y [mid $b $e]
        stack $x $y 2 4
        rect m4 [expr {$x - 0.25}] [mid $by1 $by2] [expr {$x + 0.25}] $y
        stack $x [mid $by1 $by2] 3 4
        lappend places $x
    }
    return $places
}

# Tie the ring of a bus row at both lower corners to its first bus
proc tap {row net} {
    lassign [dict get $row ring] x1 y1 x2 -
    lassign [dict get $row bus,$net] - by1 - by2
    foreach x [list [expr {$x1 + 0.17}] [expr {$x2 - 0.17}]] {
        stack $x [expr {$y1 + 0.17}] 1 3
        rect m3 [expr {$x - 0.25}] $by1 [expr {$x + 0.25}] [expr {$y1 + 0.17}]
    }
}

# Generate a MIM device of the size table with its lower left corner at x y, and return the
# outline of its metal5 bottom plate
proc mim_at {dev x y} {
    if {[sz $dev w] * [sz $dev l] > $::mim_area_max} {error "$dev exceeds the largest MIM device"}
    set cell [magic::gencell_makecell sg13g2::cap_cmim w [sz $dev w] l [sz $dev l] doports 0]
    set width [expr {[sz $dev w] + 1.2}]
    set height [expr {[sz $dev l] + 1.2}]
    place $cell [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    list $x $y [expr {$x + $width}] [expr {$y + $height}]
}

# Take a MIM top plate down at x, below the outline box, to metal4 on a pad in the gap under it,
# and return the pad's box
# The topmetal1 tongue leaves the plate 0.8 um inside the outline. The pad keeps 0.6 um of
# metal5 from the bottom plate above it and 1.64 um of topmetal1 from a plate a gap below.
proc drop {box x} {
    lassign $box - y1 - -
    set py2 [expr {$y1 - 0.6}]
    set py1 [expr {$py2 - 1.64}]
    vias $x $py1 [expr {$x + 1.64}] $py2 4 6
    rect m6 $x $py1 [expr {$x + 1.64}] [expr {$y1 + 2.0}]
    list $x $py1 [expr {$x + 1.64}] $py2
}
