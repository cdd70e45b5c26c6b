# ---------------------------------------------------------------------------
# veslo_core.tcl   Magic layout of the Veslo core leaves
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Shared preamble
# ---------------------------------------------------------------------------
set out_dir build/layout
file mkdir $out_dir

# Rectangle in um, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Via stack from metal1 up to the named top contact
proc stack {top x1 y1 x2 y2} {
    foreach via {via1 via2 via3 via4 via5} {
        rect $via $x1 $y1 $x2 $y2
        if {$via eq $top} break
    }
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# Port label on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc write_cell {cell} {
    global out_dir
    select top cell
    gds write $out_dir/$cell.gds
}

# Common-centroid order of one block, outermost slot first. Each slot takes
# the side whose distances from the row centre sum lower so far.
proc centroid_order {count start} {
    set order {}
    set sum_p 0.0
    set sum_n 0.0
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set distance [expr {$start + $k + 0.5}]
        if {$sum_p <= $sum_n} {
            lappend order p
            set sum_p [expr {$sum_p + $distance}]
        } else {
            lappend order n
            set sum_n [expr {$sum_n + $distance}]
        }
    }
    return $order
}

# ---------------------------------------------------------------------------
# veslo_pair
# ---------------------------------------------------------------------------
proc veslo_pair {} {

    # Unit counts per side
    set nu 24
    set nr 3

    # Row of units along x; the gate centre line is y = 0
    set pitch       3.2
    set col_drain   {-1.245 0.415}
    set col_source  {-0.415 1.245}
    set strip_half  0.2
    set contact_end 3.93
    set strip_start 3.95

    # Distances from the row axis, mirrored on the south side
    set tab         4.14
    set gate_low    4.6
    set gate_high   6.6
    set tap_low     7.1
    set tap_high    7.9
    set tank_low    8.5
    set tank_high   13.5
    set src_low     14.1
    set src_high    17.1
    set rep_low     17.7
    set rep_high    18.7
    set srcr_low    19.3
    set srcr_high   20.3
    set line_rs     22.7
    set vss_low     24.5
    set vss_high    25.5
    set line_rsr    27.5
    set vctrl_low   30.0
    set vctrl_high  31.0

    # Kit devices
    set unit [magic::gencell_makecell sg13g2::sg13_hv_nmos \
        w 8 l 0.45 nf 3 topc 1 botc 0 conn_gates 1 viagate 0 guard 0 doports 0] ;# schematic unit, 24 um in 8 um fingers
    set rsil [magic::gencell_makecell sg13g2::rsil \
        w 2 l 56 bar 0 guard 0 vias 0 doports 0]                                ;# one Rs unit of 200 ohm
    set rppd [magic::gencell_makecell sg13g2::rppd \
        w 1 l 19 bar 0 guard 0 vias 0 doports 0]                                ;# Rb of 5 kohm
    set mim  [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 doports 0] ;# Cc of 2 pF

    cellname create veslo_pair
    load veslo_pair

    # Row order: dummy, pair block, replica block, then the same reversed
    # with the sides exchanged, so that the row has point symmetry
    set left [concat d [centroid_order $nu $nr] \
        [lmap side [centroid_order $nr 0] {string cat r $side}]]
    set right [lreverse [string map {p n n p rp rn rn rp d D} $left]]
    set row [concat $left $right]
    set count [llength $row]
    set half [expr {($count - 1) * $pitch / 2.0}]
    set edge [expr {$half + 1.4}]

    # Places of Cc, Rb, Rs and RSR along x
    set plate       [expr {$edge + 5.0 + 18.85}]
    set rb_x        [expr {$plate + 18.85 + 2.5}]
    set loop_x      [expr {$rb_x + 3.0}]
    set length      57.7
    set line_end    [expr {2 * $length}]
    set ground_end  [expr {$line_end + 2.8}]
    set rsr_end     28.2
    set replica_end [expr {$nr * $pitch + 1.2}]

    # Units
    set index [dict create]
    for {set slot 0} {$slot < $count} {incr slot} {
        set kind [lindex $row $slot]
        set x [expr {$slot * $pitch - $half}]
        set prefix [dict get {p MP n MN rp MRP rn MRN d MD D MD} $kind]
        set name ${prefix}_[expr {[dict incr index $prefix; dict get $index $prefix] - 1}]

        # p side gates on the north line, n side gates on the south line
        if {$kind in {p rp D}} {
            place $unit $name $x 0.095
            set sign 1
        } else {
            place $unit $name $x -0.095 v
            set sign -1
        }

        # Dummy: gate, drain and source tied to the substrate tap
        if {$kind in {d D}} {
            rect m1 [expr {$x - 1.3}] [expr {-$sign * $contact_end}] [expr {$x + 1.3}] [expr {$sign * $tap_low}]
            continue
        }

        # Gate tab onto its side's gate line
        rect m1 [expr {$x - 1.245}] [expr {$sign * $tab}] [expr {$x + 1.245}] [expr {$sign * $gate_low}]

        # Drain and source strips up to their buses
        if {$kind in {p n}} {
            set buses [list $tank_low $tank_high $src_low $src_high]
        } else {
            set buses [list $rep_low $rep_high $srcr_low $srcr_high]
        }
        foreach columns [list $col_drain $col_source] {low high} $buses {
            foreach column $columns {
                set x1 [expr {$x + $column - $strip_half}]
                set x2 [expr {$x + $column + $strip_half}]
                rect m2 $x1 [expr {$sign * $strip_start}] $x2 [expr {$sign * $high}]
                rect via2 $x1 [expr {$sign * ($low + 0.1)}] $x2 [expr {$sign * ($high - 0.1)}]
            }
        }
    }

    # Lines and buses of both sides, the south side mirrored
    foreach sign {1 -1} {

        # Gate line, from its Rb over the end dummy to the far end unit
        set far [expr {$sign * ($half - $pitch + 1.245)}]
        rect m1 [expr {-$sign * ($rb_x + 1.4)}] [expr {$sign * $gate_low}] $far [expr {$sign * $gate_high}]

        # Substrate tap along the row
        rect hvpsd [expr {-$line_end - 0.8}] [expr {$sign * ($tap_low - 0.1)}] \
            [expr {$line_end + 0.8}] [expr {$sign * ($tap_high + 0.1)}]
        rect hvpsc [expr {-$line_end - 0.6}] [expr {$sign * $tap_low}] \
            [expr {$line_end + 0.6}] [expr {$sign * $tap_high}]

        # Tank bus, from the row's far end onto its Cc bottom plate
        rect m3 [expr {-$sign * $edge}] [expr {$sign * $tank_low}] \
            [expr {$sign * ($plate + 15.0)}] [expr {$sign * $tank_high}]

        # Source and replica buses
        rect m3 -$edge [expr {$sign * $src_low}] $edge [expr {$sign * $src_high}]
        rect m3 -$replica_end [expr {$sign * $rep_low}] $replica_end [expr {$sign * $rep_high}]
        set west [expr {$sign > 0 ? -$rsr_end - 1.1 : -$replica_end}]
        rect m3 $west [expr {$sign * $srcr_low}] $replica_end [expr {$sign * $srcr_high}]

        # Ground bus
        rect m1 -$ground_end [expr {$sign * $vss_low}] $ground_end [expr {$sign * $vss_high}]
    }

    # Ground buses of the two sides joined beyond the row ends
    foreach x [list [expr {-$ground_end + 0.6}] [expr {$ground_end - 0.6}]] {
        rect m2 [expr {$x - 0.5}] -$vss_high [expr {$x + 0.5}] $vss_high
        foreach sign {1 -1} {
            rect via1 [expr {$x - 0.4}] [expr {$sign * ($vss_low + 0.1)}] \
                [expr {$x + 0.4}] [expr {$sign * ($vss_high - 0.1)}]
        }
    }

    # Source and replica buses of the two sides joined over the row
    foreach x {-70 -30 30 70} {
        rect m4 [expr {$x - 1}] -$src_high [expr {$x + 1}] $src_high
        foreach sign {1 -1} {
            rect via3 [expr {$x - 0.9}] [expr {$sign * ($src_low + 0.2)}] \
                [expr {$x + 0.9}] [expr {$sign * ($src_high - 0.2)}]
        }
    }
    foreach x {-1.5 1.5} low [list $rep_low $srcr_low] high [list $rep_high $srcr_high] {
        rect m4 [expr {$x - 0.6}] -$high [expr {$x + 0.6}] $high
        foreach sign {1 -1} {
            rect via3 [expr {$x - 0.5}] [expr {$sign * ($low + 0.1)}] \
                [expr {$x + 0.5}] [expr {$sign * ($high - 0.1)}]
        }
    }

    # Rs, four units on each side, ends alternating between vss and src
    foreach sign {1 -1} first {0 4} {
        set y [expr {$sign * $line_rs}]
        for {set k 0} {$k < 4} {incr k} {
            place $rsil RS_[expr {$first + $k}] [expr {($k - 1.5) * $length}] $y 90
        }
        foreach k {-2 -1 0 1 2} net {vss src vss src vss} {
            set x [expr {$k * $length}]
            rect m1 [expr {$x - 0.8}] [expr {$y - 0.98}] [expr {$x + 0.8}] [expr {$y + 0.98}]
            if {$net eq "vss"} {
                rect m1 [expr {$x - 0.8}] $y [expr {$x + 0.8}] [expr {$sign * $vss_low}]
            } else {
                stack via2 [expr {$x - 0.5}] [expr {$y - 0.7}] [expr {$x + 0.5}] [expr {$y + 0.7}]
                rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$sign * $src_high}]
            }
        }

        # End nodes of the line also tie the substrate tap
        foreach x [list -$line_end $line_end] {
            rect m1 [expr {$x - 0.8}] $y [expr {$x + 0.8}] [expr {$sign * $tap_low}]
        }
    }

    # RSR on its own line north of the ground bus
    set y $line_rsr
    place $rsil RSR 0 $y 90
    set x [expr {-$rsr_end}]
    rect m1 [expr {$x - 1.2}] [expr {$y - 0.98}] [expr {$x + 0.1}] [expr {$y + 0.98}]
    stack via2 [expr {$x - 1.1}] [expr {$y - 0.7}] [expr {$x - 0.1}] [expr {$y + 0.7}]
    rect m3 [expr {$x - 1.1}] $srcr_high [expr {$x - 0.1}] $y
    set x $rsr_end
    rect m1 [expr {$x - 0.1}] $vss_high [expr {$x + 1.2}] [expr {$y + 0.98}]

    # Cc1 on the west end, Cc2 on the east end, top plates on the gates
    foreach sign {1 -1} name {CC1 CC2} {
        set xc [expr {-$sign * $plate}]
        place $mim $name $xc 0
        set x1 [expr {-$sign * ($edge + 1.5)}]
        set x2 [expr {-$sign * ($edge + 3.5)}]
        set y1 [expr {$sign * $gate_low}]
        set y2 [expr {$sign * $gate_high}]
        stack via5 $x1 $y1 $x2 $y2
        rect m6 [expr {$x1 + $sign * 0.5}] [expr {$y1 - $sign * 0.5}] \
            [expr {$xc + $sign * 10.0}] [expr {$y2 + $sign * 0.5}]

        # Bottom plate from the opposite tank bus below it
        set y1 [expr {-$sign * ($tank_low + 0.5)}]
        set y2 [expr {-$sign * ($tank_high - 0.5)}]
        rect via3 [expr {$xc - 14.0}] $y1 [expr {$xc + 14.0}] $y2
        rect via4 [expr {$xc - 14.0}] $y1 [expr {$xc + 14.0}] $y2
    }

    # Rb1 and Rb2 beyond the Cc, joined to vctrl by a metal4 loop
    set contact 9.78
    set extblock {}
    foreach sign {1 -1} name {RB1 RB2} {
        set x [expr {-$sign * $rb_x}]
        set y [expr {$sign * (($gate_low + $gate_high) / 2.0 + $contact)}]
        place $rppd $name $x $y
        lappend extblock [expr {$x - 0.68}] [expr {$y - 10.11}] [expr {$x + 0.68}] [expr {$y + 10.11}]
        set y1 [expr {$y + $sign * $contact}]
        set y2 [expr {$y1 + $sign * 1.9}]
        rect m1 [expr {$x - 0.48}] $y1 [expr {$x + 0.48}] $y2
        rect m1 [expr {$x - 0.6}] [expr {$y2 - $sign * 1.2}] [expr {$x + 0.6}] $y2
        stack via3 [expr {$x - 0.6}] [expr {$y2 - $sign * 1.2}] [expr {$x + 0.6}] $y2
        rect m4 [expr {$x - 0.6}] $y2 [expr {$x + 0.6}] [expr {$sign * $vctrl_high}]
        rect m4 [expr {$x - 0.6}] [expr {$sign * $vctrl_low}] $loop_x [expr {$sign * $vctrl_high}]
    }
    rect m4 [expr {$loop_x - 1.0}] -$vctrl_high $loop_x $vctrl_high

    # Magic writes no EXTBlock over rppd, so it goes in as a mask hint
    property MASKHINTS_EXTBLOCK $extblock

    # Ports
    pin tank_p m3 -40 $tank_low -38 $tank_high
    pin tank_n m3 38 -$tank_high 40 -$tank_low
    pin g_p    m1 -40 $gate_low -38 $gate_high
    pin g_n    m1 38 -$gate_high 40 -$gate_low
    pin vctrl  m4 -10 $vctrl_low -8 $vctrl_high
    pin rep    m3 -4 $rep_low -3 $rep_high
    pin vss    m1 -40 $vss_low -38 $vss_high

    write_cell veslo_pair
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
if {[catch veslo_pair]} {puts stderr $::errorInfo}
quit -noprompt
