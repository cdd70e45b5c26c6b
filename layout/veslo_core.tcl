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
        w 1.66 l 56 bar 0 guard 0 vias 0 doports 0]                             ;# one Rs unit of 240 ohm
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
# veslo_bias
# ---------------------------------------------------------------------------
proc veslo_bias {} {

    # Each line is a device of the schematic, which gives the reason for its
    # size, as name, kit device, total w and l in um, fingers, parts, drain,
    # gate and source. The parts of a device are placed apart for matching.
    set devices {
        MR   lv_pmos  640    1     64  2  iref   nref   vdd
        MB   lv_pmos  170.6  1     18  2  ibias  nref   vdd
        MCF  lv_pmos  100    1     10  2  ncopy  nref   vdd
        MAL  lv_pmos  480    1     48  2  vctrl  nref   vdd
        MQF  lv_pmos  80     1     8   2  qa     nref   vdd
        MQD  lv_pmos  20     1     2   2  ntat   ntat   vdd
        MCT  lv_pmos  20     1     2   2  ncopy  ntat   vdd
        MF1  lv_pmos  330    0.3   33  3  rep    rep    vdd
        MF2  lv_pmos  110    0.3   11  2  sum    rep    vdd
        MD1  lv_pmos  5      0.3   1   1  det    rep    vdd
        MEP  lv_pmos  2      0.13  1   1  enb    en     vdd
        MTP  lv_pmos  2      0.13  1   1  nref   enb    iref
        MPU  lv_pmos  2      0.13  1   1  nref   en     vdd
        MI1  lv_pmos  2      0.13  1   1  db     det    vdd
        MS1  lv_pmos  1      0.13  1   1  stg    en     vdd
        MS2  lv_pmos  1      0.13  1   1  stg    db     vdd
        MS5  lv_pmos  2      0.13  1   1  start  stg    vdd
        MST  lv_pmos  10     0.13  1   1  vctrl  stg    vdd
        MHP  lv_pmos  10     0.13  1   1  sum    stg    ncopy
        MND  lv_nmos  20     4     2   1  ncopy  ncopy  vss
        MCS  lv_nmos  44.5   4     5   2  sum    ncopy  vss
        MD2  lv_nmos  1      4     1   1  det    ncopy  vss
        MA   lv_nmos  18     1     2   1  vctrl  sum    vss
        MQ1  lv_nmos  10     0.5   1   1  qa     qa     vss
        MQ2  lv_nmos  160    0.5   16  2  ntat   qa     qs
        MEN  lv_nmos  1      0.13  1   1  enb    en     vss
        MTN  lv_nmos  2      0.13  1   1  nref   en     iref
        MDR  lv_nmos  1      0.13  1   1  det    enb    vss
        MI2  lv_nmos  1      0.13  1   1  db     det    vss
        MS3  lv_nmos  1      0.13  1   1  stg    db     mid
        MS4  lv_nmos  1      0.13  1   1  mid    en     vss
        MS6  lv_nmos  1      0.13  1   1  start  stg    vss
        MHN  lv_nmos  10     0.13  1   1  sum    start  ncopy
        MCV  lv_nmos  2      0.13  1   1  vctrl  enb    vss
        MCM  lv_nmos  2      0.13  1   1  sum    enb    vss
        MCP  hv_nmos  1      0.45  1   1  g_p    enb    vss
        MCN  hv_nmos  1      0.45  1   1  g_n    enb    vss
    }

    # Rows from west to east, each name taking the next part of its device.
    # Every mirror of nref and ntat is mirrored about the centre of the first
    # row, the fold interleaves MF2 between the thirds of MF1, and MCS
    # flanks MND.
    #
    # The start logic and its detector MD1 and MD2 sit at the west ends, so
    # that their buses stay a few um long. Its 1 um devices are slowed by
    # every fF, and full-length buses delayed the end of the start phase.
    set rows {
        vdd {MQD MCT MQF MB MCF MAL MR MR MAL MCF MB MQF MCT MQD}
        vdd {MTP MI1 MD1 MEP MPU MS1 MS2 MS5 MST MHP MF1 MF2 MF1 MF2 MF1}
        vss {MCP MCN MCV MCM MDR MEN MTN MD2 MI2 MS3 MS4 MS6 MHN MCS MND MCS MA MQ2 MQ1 MQ2}
    }

    # Spine of metal4 columns west of the rows, one per net
    set nets {vdd vss en iref vctrl rep g_p g_n ibias
              nref ntat qa qs ncopy sum}
    set column_pitch 1.4
    set row_start    [expr {[llength $nets] * $column_pitch + 2.0}]

    # Start logic columns over its own devices, in um east of the row start.
    # They stand at least 4 um apart, since columns at the spine pitch gave
    # each of these nets several fF to its neighbours.
    set local {enb 2.2 det 6.6 db 11.0 stg 15.4 mid 20.2 start 24.2}

    # Bus pitch, device gap and the space between rows
    set bus_pitch   1.4
    set bus_half    0.4
    set supply_half 1.2
    set device_gap  0.6
    set oxide_gap   3.0
    set row_gap     3.0

    cellname create veslo_bias
    load veslo_bias

    # Column x of each net, and the points each column must reach
    set column [dict create]
    set reach  [dict create]
    foreach net $nets {
        dict set column $net [expr {[dict size $column] * $column_pitch + 0.4}]
        dict set reach $net {}
    }
    dict for {net offset} $local {
        dict set column $net [expr {$row_start + $offset}]
        dict set reach $net {}
    }

    # Device records, fingers rounded to 10 nm, and the next part of each
    set info [dict create]
    foreach {name kind w l nf parts d g s} $devices {
        set finger [expr {round(double($w) / $nf * 100.0) / 100.0}]
        set counts {}
        for {set k 0} {$k < $parts} {incr k} {
            lappend counts [expr {($nf * ($k + 1)) / $parts - ($nf * $k) / $parts}]
        }
        dict set info $name [dict create kind $kind finger $finger l $l counts $counts d $d g $g s $s]
    }
    set next [dict create]

    # Rows
    set top 0.0
    foreach {supply order} $rows {

        # Buses: drains and gates north, sources south, the supply last
        set north {}
        set south {}
        set stubs [dict create]
        set height 0.0
        foreach name $order {
            set device [dict get $info $name]
            set counts [dict get $device counts]
            foreach net [list [dict get $device d] [dict get $device g]] {
                if {$net ni $north} {lappend north $net}
                dict incr stubs $net [expr {[tcl::mathop::+ {*}$counts] / [llength $counts]}]
            }
            set net [dict get $device s]
            if {$net ni $south && $net ne $supply} {lappend south $net}
            set height [expr {max($height, [dict get $device finger])}]
        }

        # North tracks nearest the devices for the start logic and sum, whose
        # speed their stubs' load sets, then for the nets with the most stubs.
        # This also keeps en off the track beside enb, which en would kick.
        set near {}
        set far  {}
        foreach net $north {
            if {[dict exists $local $net] || $net eq "sum"} {
                lappend near $net
            } else {
                lappend far [list $net [dict get $stubs $net]]
            }
        }
        set north [concat $near [lmap pair [lsort -integer -decreasing -index 1 $far] {lindex $pair 0}]]
        set nwell [expr {[string match *pmos [dict get $info [lindex $order 0] kind]]}]

        set reach_north [expr {$height / 2.0 + 1.5 + ([llength $north] - 1) * $bus_pitch + $bus_half}]
        set y0 [expr {$top - $reach_north}]
        set bus_y [dict create]
        foreach net $north k [lsearch -all $north *] {
            dict set bus_y n$net [expr {$y0 + $height / 2.0 + 1.5 + $k * $bus_pitch}]
        }
        foreach net $south k [lsearch -all $south *] {
            dict set bus_y s$net [expr {$y0 - $height / 2.0 - 1.5 - $k * $bus_pitch}]
        }
        set supply_y [expr {$y0 - $height / 2.0 - 1.5 - [llength $south] * $bus_pitch - $supply_half + $bus_half}]

        # Segments along the row
        set x $row_start
        set previous ""
        set taps {}
        set bus_x {}
        foreach name $order {
            set device [dict get $info $name]
            dict incr next $name
            set part [expr {[dict get $next $name] - 1}]
            set nf [lindex [dict get $device counts] $part]
            set kind [dict get $device kind]
            set w [dict get $device finger]
            set l [dict get $device l]
            set pitch [expr {$l + 0.38}]
            set half [expr {$nf * $pitch / 2.0 + 0.15}]

            if {$previous ne "" && $previous ne $kind} {
                set x [expr {$x + $oxide_gap}]
            } elseif {$previous ne ""} {
                set x [expr {$x + $device_gap}]
            }
            if {$previous ne $kind} {lappend taps $kind $x $x}
            set previous $kind
            set xc [expr {$x + $half}]
            set x [expr {$x + 2 * $half}]
            lset taps end $x

            set cell [magic::gencell_makecell sg13g2::sg13_$kind \
                w $w l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0 guard 0 doports 0]
            set yd [expr {$y0 + ($height - $w) / 2.0}]
            place $cell ${name}_$part $xc [expr {$yd + 0.095}]

            # Gate tab over the contact line
            set first [expr {$xc - $nf * $pitch / 2.0}]
            set last  [expr {$xc + $nf * $pitch / 2.0}]
            set tab [expr {$yd + $w / 2.0}]
            rect m1 [expr {$first - 0.25}] [expr {$tab + 0.14}] [expr {$last + 0.25}] [expr {$tab + 0.74}]

            # Drains north, sources south, gate stubs north at the sources
            for {set k 0} {$k <= $nf} {incr k} {
                set xk [expr {$first + $k * $pitch}]
                set x1 [expr {$xk - 0.1}]
                set x2 [expr {$xk + 0.1}]
                if {$k % 2} {
                    set yb [dict get $bus_y n[dict get $device d]]
                    rect m2 $x1 [expr {$tab - 0.03}] $x2 [expr {$yb + 0.35}]
                    rect via2 $x1 [expr {$yb - 0.3}] $x2 [expr {$yb + 0.3}]
                    lappend bus_x n[dict get $device d] $x1 $x2
                    continue
                }
                set net [dict get $device s]
                if {$net eq $supply} {
                    set yb [expr {$supply_y + 0.7}]
                } else {
                    set yb [dict get $bus_y s$net]
                    lappend bus_x s$net $x1 $x2
                }
                rect m2 $x1 [expr {$yb - 0.35}] $x2 [expr {$yd - $w / 2.0 + 0.03}]
                rect via2 $x1 [expr {$yb - 0.3}] $x2 [expr {$yb + 0.3}]
                lappend bus_x n[dict get $device g] $x1 $x2
                set yb [dict get $bus_y n[dict get $device g]]
                rect via1 $x1 [expr {$tab + 0.44}] $x2 [expr {$tab + 0.64}]
                rect m2 $x1 [expr {$tab + 0.39}] $x2 [expr {$yb + 0.35}]
                rect via2 $x1 [expr {$yb - 0.3}] $x2 [expr {$yb + 0.3}]
            }
        }

        # Buses from their column to their last via, the supply bus to the row end
        set span [dict create]
        foreach {key x1 x2} $bus_x {
            if {![dict exists $span $key]} {dict set span $key [list $x1 $x2]}
            lassign [dict get $span $key] west east
            dict set span $key [list [expr {min($west, $x1)}] [expr {max($east, $x2)}]]
        }
        dict for {key y} $bus_y {
            set net [string range $key 1 end]
            set xs [dict get $column $net]
            lassign [dict get $span $key] west east
            set west [expr {min($west - 0.3, $xs - 0.4)}]
            set east [expr {max($east + 0.3, $xs + 0.4)}]
            rect m3 $west [expr {$y - $bus_half}] $east [expr {$y + $bus_half}]
            dict lappend reach $net $y via3
        }
        set xs [dict get $column $supply]
        rect m3 [expr {$xs - 0.4}] [expr {$supply_y - $supply_half}] $x [expr {$supply_y + $supply_half}]
        dict lappend reach $supply $supply_y via3

        # Well ties under the supply bus, with via stacks every 10 um
        set tap_low  [expr {$supply_y - $supply_half + 0.2}]
        set tap_high [expr {$supply_y - 0.2}]
        foreach {kind x1 x2} $taps {
            set diffusion [dict get {lv_pmos nsd lv_nmos psd hv_nmos hvpsd} $kind]
            set contact   [dict get {lv_pmos nsc lv_nmos psc hv_nmos hvpsc} $kind]
            rect $diffusion $x1 [expr {$tap_low - 0.1}] $x2 [expr {$tap_high + 0.1}]
            rect $contact [expr {$x1 + 0.2}] $tap_low [expr {$x2 - 0.2}] $tap_high
            for {set xv [expr {$x1 + 0.5}]} {$xv < $x2 - 1.0} {set xv [expr {$xv + 10.0}]} {
                stack via2 $xv $tap_low [expr {$xv + 0.6}] $tap_high
            }
        }
        set bottom [expr {$supply_y - $supply_half}]
        if {$nwell} {
            rect nwell [expr {$row_start - 0.5}] [expr {$y0 + $height / 2.0 + 1.0}] [expr {$x + 0.5}] [expr {$bottom - 0.4}]
        }
        set top [expr {$bottom - $row_gap}]
    }

    # Passives south of the rows: CREP, RQ, RZ, then CB
    set crep [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26 doports 0]    ;# CREP of 1 pF
    set cb   [magic::gencell_makecell sg13g2::cap_cmim w 100 l 25 doports 0]   ;# Cb of 3.75 pF, a 28 ns zero with RZ
    set rq   [magic::gencell_makecell sg13g2::rppd w 1 l 30 bar 0 guard 0 vias 0 doports 0] ;# RQ of 8 kohm
    set rz   [magic::gencell_makecell sg13g2::rppd w 1 l 28 bar 0 guard 0 vias 0 doports 0] ;# RZ of 7.5 kohm

    set yc [expr {$top - 55.0}]
    set x_crep [expr {$row_start + 6.0 + 13.6}]
    set x_rq   [expr {$x_crep + 13.6 + 6.0}]
    set x_rz   [expr {$x_rq + 6.0}]
    set x_cb   [expr {$x_rz + 8.0 + 50.6}]
    set y_crep [expr {$yc + 30.0}]
    set y_rq   [expr {$yc + 3.0}]
    place $crep CREP $x_crep $y_crep
    place $cb   CB   $x_cb   $yc
    place $rq   RQ   $x_rq   $y_rq
    place $rz   RZ   $x_rz   $yc
    set extblock {}
    foreach {x y half length} [list $x_rq $y_rq 0.5 15.0 $x_rz $yc 0.5 14.0] {
        lappend extblock [expr {$x - $half - 0.18}] [expr {$y - $length - 0.61}] [expr {$x + $half + 0.18}] [expr {$y + $length + 0.61}]
    }
    property MASKHINTS_EXTBLOCK $extblock

    # Metal5 straps from the spine onto the plates, TopMetal1 for a top plate
    foreach {net layer y x2} [list rep m5 [expr {$y_crep - 6.0}] [expr {$x_crep - 5.0}] \
                                   vdd m6 [expr {$y_crep + 6.0}] [expr {$x_crep + 5.0}] \
                                   vctrl m5 [expr {$yc - 10.0}]  [expr {$x_cb - 40.0}]] {
        set xs [dict get $column $net]
        set end [expr {$layer eq "m5" ? $x2 : $xs + 4.0}]
        rect m5 [expr {$xs - 0.4}] [expr {$y - 1.0}] $end [expr {$y + 1.0}]
        if {$layer eq "m6"} {
            rect via5 [expr {$end - 2.0}] [expr {$y - 0.8}] [expr {$end - 0.4}] [expr {$y + 0.8}]
            rect m6 [expr {$end - 2.5}] [expr {$y - 1.5}] $x2 [expr {$y + 1.5}]
        }
        dict lappend reach $net $y via4
    }

    # Resistor heads: metal3 straps to the spine, RZ's low end to Cb's top plate
    foreach {x y sign half length net} [list $x_rq $y_rq 1 0.5 15.0 qs  $x_rq $y_rq -1 0.5 15.0 vss  $x_rz $yc 1 0.5 14.0 sum] {
        set y1 [expr {$y + $sign * ($length + 0.2)}]
        set y2 [expr {$y + $sign * ($length + 1.6)}]
        rect m1 [expr {$x - $half + 0.02}] $y1 [expr {$x + $half - 0.02}] $y2
        rect m1 [expr {$x - 0.5}] [expr {$y2 - $sign * 1.0}] [expr {$x + 0.5}] $y2
        stack via2 [expr {$x - 0.5}] [expr {$y2 - $sign * 1.0}] [expr {$x + 0.5}] $y2
        set xs [dict get $column $net]
        set ym [expr {$y2 - $sign * 0.5}]
        rect m3 [expr {$xs - 0.4}] [expr {$ym - 0.5}] [expr {$x + 0.5}] [expr {$ym + 0.5}]
        dict lappend reach $net $ym via3
    }
    set y1 [expr {$yc - 14.2}]
    set y2 [expr {$yc - 17.0}]
    rect m1 [expr {$x_rz - 0.48}] $y1 [expr {$x_rz + 0.48}] $y2
    rect m1 [expr {$x_rz - 1.0}] [expr {$y2 + 2.0}] [expr {$x_rz + 1.0}] $y2
    stack via5 [expr {$x_rz - 1.0}] [expr {$y2 + 2.0}] [expr {$x_rz + 1.0}] $y2
    rect m6 [expr {$x_rz - 1.5}] [expr {$y2 + 2.5}] [expr {$x_cb - 35.0}] [expr {$y2 - 0.5}]

    # TopMetal1 from RZ's strap onto Cb's top plate
    rect m6 [expr {$x_cb - 45.0}] [expr {$yc - 17.5}] [expr {$x_cb - 35.0}] [expr {$yc + 10.0}]

    # Spine and start logic columns with a via3 onto each bus and strap
    foreach net [dict keys $column] {
        set xs [dict get $column $net]
        set ys [dict keys [dict get $reach $net]]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 1.2}]
        rect m4 [expr {$xs - 0.4}] [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] [expr {$xs + 0.4}] $high
        dict for {y via} [dict get $reach $net] {
            rect $via [expr {$xs - 0.3}] [expr {$y - 0.3}] [expr {$xs + 0.3}] [expr {$y + 0.3}]
        }
        # Ports, and labels naming the internal nets
        if {$net in {vdd vss en iref vctrl rep g_p g_n ibias}} {
            pin $net m4 [expr {$xs - 0.4}] [expr {$high - 0.8}] [expr {$xs + 0.4}] $high
        } else {
            box values [expr {$xs - 0.4}]um [expr {$high - 0.8}]um [expr {$xs + 0.4}]um ${high}um
            label $net c m4
        }
    }

    # Label of Cb's top plate on its TopMetal1 strap from RZ
    box values [expr {$x_rz + 2.0}]um [expr {$y2 - 0.5}]um [expr {$x_rz + 4.0}]um [expr {$y2 + 2.5}]um
    label cbt c m6

    write_cell veslo_bias
}

# ---------------------------------------------------------------------------
# veslo_bank
# ---------------------------------------------------------------------------
proc veslo_bank {} {

    # Side of each fixed MIM, CFp and CFn
    set fixed_side  12.3

    # Columns along x: tank_p plates, a channel, switches, b channel,
    # tank_n plates, mirrored about the switches. The gate spines run
    # under the a channel and the vss spine under the b channel.
    set width       60.4
    set unit        7.35
    set plate       [expr {$unit + 1.2}]
    set channel     [expr {$plate + 0.85}]
    set spine_pitch 1.6
    set spine_half  0.15
    set centre      [expr {$width / 2.0}]

    # Rows of one unit each, heights from the row's base. The switch lies
    # on its side, its six fingers along x and its seven strips stacked at
    # strip_pitch about the row's middle.
    set pitch       8.7
    set finger      13.0
    set tap_low     0.2
    set tap_high    1.0
    set tap_half    [expr {$finger / 2.0 + 0.95}]
    set device      4.35
    set strip_pitch 0.83
    set strip_via   1.2
    set gate_bar    [expr {$device + 2.0}]
    set gate_x      [expr {$centre - $finger / 2.0 - 0.05}]
    set bus_half    0.2
    set plate_top   3.475

    # Low bias resistors below the rows, drivers below them
    set head_top    -2.0
    set head        35.28
    set bias_top    -74.0
    set jog_top     -79.0
    set line_pitch  1.0
    set driver_x    19.0
    set driver_step 2.8
    set driver_p    -86.5
    set driver_n    [expr {$driver_p - 3.63}]
    set driver_gap  [expr {$driver_p - 2.065}]
    set supply_line [expr {$driver_p + 1.15}]

    # Kit devices
    set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos \
        w $finger l 0.45 nf 6 topc 1 botc 0 conn_gates 1 viagate 0 \
        viasrc 0 viadrn 0 diffcov 30 guard 0 doports 0]               ;# 78 um unit in six 13 um fingers, ratio over 3.1
    set mim    [magic::gencell_makecell sg13g2::cap_cmim \
        w $unit l $unit doports 0]                                   ;# unit of 82 fF, binary steps
    set fixed  [magic::gencell_makecell sg13g2::cap_cmim \
        w $fixed_side l $fixed_side doports 0]                       ;# fixed half, centres code 16
    set rppd   [magic::gencell_makecell sg13g2::rppd \
        w 0.5 l 70 bar 0 guard 0 vias 0 doports 0]                   ;# 30 kohm, code-0 loss far below the tank's
    set pmos   [magic::gencell_makecell sg13g2::sg13_lv_pmos \
        w 2 l 0.13 nf 1 guard 0 doports 0]                           ;# minimum, drives a virtual ground
    set nmos   [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w 1 l 0.13 nf 1 guard 0 doports 0]                           ;# minimum, drives a virtual ground
    set chain  [magic::gencell_makecell sg13g2::rppd \
        w 0.5 l 50 bar 0 guard 0 vias 0 doports 0]                   ;# six in series, 3.6 uA at 1.08 V
    set pass   [magic::gencell_makecell sg13g2::sg13_lv_pmos \
        w 8 l 0.3 nf 1 topc 0 botc 1 guard 0 doports 0]              ;# 10 mV drop at 1.08 V
    set mirror [magic::gencell_makecell sg13g2::sg13_lv_pmos \
        w 2 l 4 nf 1 topc 0 botc 1 guard 0 doports 0]                ;# long 1:1 copy of the sense current
    set start_p [magic::gencell_makecell sg13g2::sg13_lv_pmos \
        w 0.5 l 2 nf 1 topc 0 botc 1 guard 0 doports 0]              ;# weak, leaks little
    set start_n [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w 0.5 l 0.5 nf 1 topc 1 botc 0 guard 0 doports 0]            ;# small, a pull-down only
    set sense  [magic::gencell_makecell sg13g2::sg13_hv_nmos \
        w 0.5 l 4 nf 1 topc 1 botc 0 guard 0 doports 0]              ;# near its zero-TC current at 1.08 V
    set long   [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w 1 l 12 nf 1 topc 1 botc 0 guard 0 doports 0]               ;# 3:1 mirror, long so the drain level hardly counts
    set miller [magic::gencell_makecell sg13g2::cap_cmim \
        w 10 l 10 doports 0]                                         ;# damps the loop at code 0
    set hold   [magic::gencell_makecell sg13g2::cap_cmim \
        w 20 l 20 doports 0]                                         ;# holds the supply at RF

    cellname create veslo_bank
    load veslo_bank

    # Bits from the bottom row up, the LSB nearest the resistors; the
    # MSB's stacks sit nearest the switches, where its 16 buses are shortest
    set rows {}
    for {set bit 0} {$bit < 5} {incr bit} {
        for {set k 0} {$k < (1 << $bit)} {incr k} {
            lappend rows [list $bit $k]
        }
    }
    set row_count [llength $rows]
    set rows_top  [expr {$row_count * $pitch}]
    foreach bit {0 1 2 3 4} {
        set xa($bit) [expr {$channel + 0.5 + $bit * $spine_pitch}]
        set xb($bit) [expr {$width - $xa($bit)}]
        set xg($bit) [expr {$xa($bit) + $spine_pitch / 2.0}]
        set top_row($bit) -1
    }
    set xp [expr {$plate / 2.0}]
    set xn [expr {$width - $xp}]
    set vss_low  [expr {$xb(2) - $spine_pitch / 2.0 - 0.2}]
    set vss_high [expr {$vss_low + 0.4}]

    # Unit rows
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $rows $r] bit k
        set base [expr {$r * $pitch}]
        set top_row($bit) $r
        set y_mid [expr {$base + $pitch / 2.0}]
        set y_dev [expr {$base + $device}]

        # MIMs, top plates on a and b, bottom plates in the tank columns
        place $mim CP${bit}_$k $xp $y_mid
        place $mim CN${bit}_$k $xn $y_mid
        place $switch MS${bit}_$k $centre $y_dev 270

        # Strips to a and b, alternating per row so that a and b carry the
        # outer strips equally within every bit above the LSB. Each strip
        # rises to metal2 at one via only, a strips on the west bar and b
        # strips on the east bar, so that a and b metal never face along
        # the strips.
        set a_low  1e9
        set a_high -1e9
        set b_low  1e9
        set b_high -1e9
        for {set i 0} {$i < 7} {incr i} {
            set y [expr {$y_dev + ($i - 3) * $strip_pitch}]
            if {($i + $r) % 2 == 0} {
                set x [expr {$centre - $strip_via}]
                set a_low [expr {min($a_low, $y)}]
                set a_high [expr {max($a_high, $y)}]
            } else {
                set x [expr {$centre + $strip_via}]
                set b_low [expr {min($b_low, $y)}]
                set b_high [expr {max($b_high, $y)}]
            }
            rect via1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
        }
        set xw [expr {$centre - $strip_via}]
        set xe [expr {$centre + $strip_via}]
        rect m2 [expr {$xw - 0.15}] [expr {$a_low - 0.13}] [expr {$xw + 0.15}] [expr {$a_high + 0.13}]
        rect m2 [expr {$xe - 0.15}] [expr {$b_low - 0.13}] [expr {$xe + 0.15}] [expr {$b_high + 0.13}]
        rect via2 [expr {$xw - 0.15}] [expr {$y_dev - 0.15}] [expr {$xw + 0.15}] [expr {$y_dev + 0.15}]
        rect via2 [expr {$xe - 0.15}] [expr {$y_dev - 0.15}] [expr {$xe + 0.15}] [expr {$y_dev + 0.15}]

        # Buses a and b, west and east from the bars onto their stacks
        rect m3 [expr {$xa($bit) - 0.5}] [expr {$y_dev - $bus_half}] [expr {$xw + 0.15}] [expr {$y_dev + $bus_half}]
        rect m3 [expr {$xe - 0.15}] [expr {$y_dev - $bus_half}] [expr {$xb($bit) + 0.5}] [expr {$y_dev + $bus_half}]
        foreach x [list $xa($bit) $xb($bit)] {
            foreach via {via3 via4 via5} {
                rect $via [expr {$x - 0.5}] [expr {$y_dev - 0.5}] [expr {$x + 0.5}] [expr {$y_dev + 0.5}]
            }
        }

        # TopMetal1 straps from the top plates over the stacks
        set edge [expr {$xp + $plate_top - 0.5}]
        rect m6 $edge [expr {$y_dev - 1.0}] [expr {$xa($bit) + 1.0}] [expr {$y_dev + 1.0}]
        set edge [expr {$xn - $plate_top + 0.5}]
        rect m6 [expr {$xb($bit) - 1.0}] [expr {$y_dev - 1.0}] $edge [expr {$y_dev + 1.0}]

        # Gate contact column out to its bit's spine
        rect m1 [expr {$xg($bit) - 0.2}] [expr {$base + $gate_bar - 0.08}] \
            $gate_x [expr {$base + $gate_bar + 0.08}]
        rect via1 [expr {$xg($bit) - 0.2}] [expr {$base + $gate_bar - 0.2}] \
            [expr {$xg($bit) + 0.2}] [expr {$base + $gate_bar + 0.2}]

        # Substrate tap of the row, tied to the vss spine
        rect hvpsd [expr {$centre - $tap_half}] [expr {$base + $tap_low}] [expr {$centre + $tap_half}] [expr {$base + $tap_high}]
        rect hvpsc [expr {$centre - $tap_half + 0.2}] [expr {$base + $tap_low + 0.1}] [expr {$centre + $tap_half - 0.2}] [expr {$base + $tap_high - 0.1}]
        rect m1 [expr {$centre - $tap_half + 0.2}] [expr {$base + $tap_low + 0.1}] $vss_high [expr {$base + $tap_high - 0.1}]
    }

    # Tank columns, the bottom plates merged over the whole row stack
    rect m5 0 [expr {$pitch / 2.0 - $plate / 2.0}] $plate $rows_top
    rect m5 [expr {$width - $plate}] [expr {$pitch / 2.0 - $plate / 2.0}] $width $rows_top

    # Vss spine under the b channel
    rect m1 $vss_low [expr {$driver_n - 1.9}] $vss_high [expr {$rows_top - $pitch + $tap_high - 0.1}]

    # Bias resistors. Those of bits 0 to 2 hang below the rows under their
    # spines. Those of bits 3 and 4 lie in the channel beside their own rows,
    # so that a3, a4, b3 and b4 run no spine down the lower bits, and their
    # bias lines take the freed tracks instead.
    set extblock {}
    foreach bit {0 1 2 3 4} {
        set first [expr {((1 << $bit) - 1) * $pitch}]
        set last [expr {$top_row($bit) * $pitch}]
        set y_bias [expr {$bias_top - $bit * $line_pitch}]
        foreach side {a b} name {RP RN} {
            set x_spine [set x${side}($bit)]
            if {$bit < 3} {
                set x $x_spine
                set y_top $head_top
            } else {
                set x [set x${side}([expr {$bit - 2}])]
                set y_top [expr {$first + 0.6 + 2 * $head}]
            }
            set y_res [expr {$y_top - $head}]
            set y_foot [expr {$y_res - $head}]
            place $rppd $name$bit $x $y_res
            lappend extblock [expr {$x - 0.43}] [expr {$y_res - 35.61}] [expr {$x + 0.43}] [expr {$y_res + 35.61}]

            # Upper end onto the spine of a or b
            rect m1 [expr {$x - 0.3}] [expr {$y_top - 0.08}] [expr {$x + 0.3}] [expr {$y_top + 0.9}]
            stack via3 [expr {$x - 0.3}] [expr {$y_top + 0.3}] [expr {$x + 0.3}] [expr {$y_top + 0.9}]
            rect m4 $x [expr {$y_top + 0.3}] $x_spine [expr {$y_top + 0.9}]
            set spine_low [expr {$bit < 3 ? $y_top + 0.3 : $first + $device - 0.5}]
            set spine_high [expr {max($last + $device + 0.5, $y_top + 0.9)}]
            rect m4 [expr {$x_spine - $spine_half}] $spine_low [expr {$x_spine + $spine_half}] $spine_high

            # Lower end to the bias line, for bits 3 and 4 over a metal4 track
            if {$bit < 3} {
                rect m1 [expr {$x - 0.3}] [expr {$y_bias - 0.3}] [expr {$x + 0.3}] [expr {$y_foot + 0.08}]
                stack via2 [expr {$x - 0.3}] [expr {$y_bias - 0.3}] [expr {$x + 0.3}] [expr {$y_bias + 0.3}]
            } else {
                set y_jog [expr {$y_foot - 0.6}]
                rect m1 [expr {$x - 0.3}] [expr {$y_jog - 0.3}] [expr {$x + 0.3}] [expr {$y_foot + 0.08}]
                stack via2 [expr {$x - 0.3}] [expr {$y_jog - 0.3}] [expr {$x + 0.3}] [expr {$y_jog + 0.3}]
                rect m3 $x [expr {$y_jog - 0.2}] $x_spine [expr {$y_jog + 0.2}]
                rect via3 [expr {$x_spine - 0.3}] [expr {$y_jog - 0.2}] [expr {$x_spine + 0.3}] [expr {$y_jog + 0.2}]
                rect m4 [expr {$x_spine - $spine_half}] [expr {$y_bias - 0.2}] [expr {$x_spine + $spine_half}] [expr {$y_jog + 0.2}]
                rect via3 [expr {$x_spine - 0.3}] [expr {$y_bias - 0.2}] [expr {$x_spine + 0.3}] [expr {$y_bias + 0.2}]
            }
        }
        rect m3 [expr {$xa($bit) - 0.3}] [expr {$y_bias - 0.2}] [expr {$xb($bit) + 0.3}] [expr {$y_bias + 0.2}]
    }

    # Gate supply chain: six rppd of 50 um on their sides below the
    # drivers, joined end to end so that both of its ends come out east
    set reg_top   [expr {$driver_n - 5.0}]
    set res_pitch 1.6
    set res_head  25.28
    set west_end  [expr {$centre - $res_head}]
    set east_end  [expr {$centre + $res_head}]
    set lane_sense     53.0
    set lane_start     54.0
    set lane_control   55.0
    set lane_reference 56.0
    set lane_supply    57.0
    for {set k 0} {$k < 6} {incr k} {
        set y [expr {$reg_top - $k * $res_pitch}]
        place $chain RR$k $centre $y 90
        lappend extblock [expr {$centre - 25.61}] [expr {$y - 0.43}] [expr {$centre + 25.61}] [expr {$y + 0.43}]
    }
    foreach k {0 2 4} {
        set y0 [expr {$reg_top - $k * $res_pitch}]
        set y1 [expr {$y0 - $res_pitch}]
        rect m1 [expr {$west_end - 0.18}] [expr {$y1 - 0.23}] [expr {$west_end + 0.18}] [expr {$y0 + 0.23}]
    }
    foreach k {1 3} {
        set y0 [expr {$reg_top - $k * $res_pitch}]
        set y1 [expr {$y0 - $res_pitch}]
        rect m1 [expr {$east_end - 0.18}] [expr {$y1 - 0.23}] [expr {$east_end + 0.18}] [expr {$y0 + 0.23}]
    }
    set y_first $reg_top
    set y_last  [expr {$reg_top - 5 * $res_pitch}]
    rect m1 [expr {$east_end - 0.18}] [expr {$y_first - 0.23}] [expr {$lane_supply + 0.3}] [expr {$y_first + 0.23}]
    rect via1 $lane_supply [expr {$y_first - 0.15}] [expr {$lane_supply + 0.3}] [expr {$y_first + 0.15}]
    rect m1 [expr {$east_end - 0.18}] [expr {$y_last - 0.23}] [expr {$lane_reference + 0.3}] [expr {$y_last + 0.23}]
    rect via1 $lane_reference [expr {$y_last - 0.15}] [expr {$lane_reference + 0.3}] [expr {$y_last + 0.15}]

    # Magic writes no EXTBlock over rppd, so it goes in as a mask hint
    property MASKHINTS_EXTBLOCK $extblock

    # Drivers, two inverters a bit: code to bias, bias to gate. The second
    # inverter's source takes the gate supply on a metal3 line instead of
    # the vdd rail.
    for {set j 0} {$j < 10} {incr j} {
        set c [expr {$driver_x + $j * $driver_step}]
        set yp $driver_p
        set yn $driver_n
        place $pmos MP[expr {1 + $j % 2}][expr {$j / 2}] $c $yp
        place $nmos MN[expr {1 + $j % 2}][expr {$j / 2}] $c $yn

        # Sources to the rails, drains joined on the east leg
        rect m1 [expr {$c - 0.9}] [expr {$yp + 0.5}] [expr {$c - 0.125}] [expr {$yp + 0.93}]
        if {$j % 2 == 0} {
            rect m1 [expr {$c - 0.9}] [expr {$yp + 0.5}] [expr {$c - 0.6}] [expr {$yp + 1.8}]
        } else {
            rect m1 [expr {$c - 0.9}] [expr {$yp + 0.5}] [expr {$c - 0.6}] [expr {$supply_line + 0.25}]
            stack via2 [expr {$c - 0.9}] [expr {$supply_line - 0.25}] [expr {$c - 0.6}] [expr {$supply_line + 0.25}]
        }
        rect m1 [expr {$c - 0.9}] [expr {$yn - 0.43}] [expr {$c - 0.125}] $yn
        rect m1 [expr {$c - 0.9}] [expr {$yn - 1.3}] [expr {$c - 0.6}] $yn
        rect m1 [expr {$c + 0.125}] [expr {$yp - 0.93}] [expr {$c + 0.9}] [expr {$yp - 0.5}]
        rect m1 [expr {$c + 0.125}] $yn [expr {$c + 0.9}] [expr {$yn + 0.43}]
        rect m1 [expr {$c + 0.6}] $yn [expr {$c + 0.9}] [expr {$yp - 0.5}]

        # Gates joined between the devices. The outer gate pads are
        # lengthened on metal2, because alone they miss its minimum area.
        rect m2 [expr {$c - 0.1}] [expr {$yn + 0.575}] [expr {$c + 0.1}] [expr {$yp - 1.075}]
        rect m2 [expr {$c - 0.1}] [expr {$yp + 1.075}] [expr {$c + 0.1}] [expr {$yp + 1.9}]
        rect m2 [expr {$c - 0.1}] [expr {$yn - 1.7}] [expr {$c + 0.1}] [expr {$yn - 0.575}]

        # Input stub: the code port, or the previous inverter's output
        if {$j % 2 == 0} {
            rect m2 [expr {$c - 1.3}] [expr {$driver_gap - 0.15}] [expr {$c + 0.1}] [expr {$driver_gap + 0.15}]
        } else {
            rect m2 [expr {$c - $driver_step + 0.6}] [expr {$driver_gap - 0.15}] [expr {$c + 0.1}] [expr {$driver_gap + 0.15}]
        }

        # Output leg up to metal4
        set x [expr {$c + 0.75}]
        stack via3 [expr {$x - 0.3}] [expr {$driver_gap - 0.3}] [expr {$x + 0.3}] [expr {$driver_gap + 0.3}]
    }

    # Rails and their taps
    set rail_west [expr {$driver_x - 1.4}]
    set rail_east [expr {$driver_x + 9 * $driver_step + 1.4}]
    rect nwell [expr {$rail_west - 0.4}] [expr {$driver_p - 1.5}] [expr {$rail_east + 0.4}] [expr {$driver_p + 2.9}]
    rect nsd $rail_west [expr {$driver_p + 1.7}] $rail_east [expr {$driver_p + 2.5}]
    rect nsc [expr {$rail_west + 0.2}] [expr {$driver_p + 1.8}] [expr {$rail_east - 0.2}] [expr {$driver_p + 2.4}]
    rect m1 $rail_west [expr {$driver_p + 1.8}] $rail_east [expr {$driver_p + 2.4}]
    rect psd $rail_west [expr {$driver_n - 2.0}] [expr {$rail_east + 0.2}] [expr {$driver_n - 1.2}]
    rect psc [expr {$rail_west + 0.2}] [expr {$driver_n - 1.9}] [expr {$rail_east}] [expr {$driver_n - 1.3}]
    rect m1 $rail_west [expr {$driver_n - 1.9}] $vss_high [expr {$driver_n - 1.3}]
    rect m3 [expr {$rail_west - 2.0}] [expr {$supply_line - 0.2}] [expr {$lane_supply + 0.3}] [expr {$supply_line + 0.2}]

    # Bias lines down to the first inverter, gate spines to the second
    foreach bit {0 1 2 3 4} {
        set y_bias [expr {$bias_top - $bit * $line_pitch}]
        set y_jog [expr {$jog_top - $bit * $line_pitch}]
        set x1 [expr {$driver_x + 2 * $bit * $driver_step + 0.75}]
        set x2 [expr {$x1 + $driver_step}]
        rect via3 [expr {$x1 - 0.3}] [expr {$y_bias - 0.2}] [expr {$x1 + 0.3}] [expr {$y_bias + 0.2}]
        rect m4 [expr {$x1 - 0.3}] [expr {$driver_gap - 0.3}] [expr {$x1 + 0.3}] [expr {$y_bias + 0.2}]

        set last [expr {$top_row($bit) * $pitch + $gate_bar + 0.2}]
        rect m2 [expr {$xg($bit) - 0.15}] [expr {$y_jog - 0.2}] [expr {$xg($bit) + 0.15}] $last
        rect via2 [expr {$xg($bit) - 0.2}] [expr {$y_jog - 0.2}] [expr {$xg($bit) + 0.2}] [expr {$y_jog + 0.2}]
        rect m3 [expr {$xg($bit) - 0.2}] [expr {$y_jog - 0.2}] [expr {$x2 + 0.3}] [expr {$y_jog + 0.2}]
        rect via3 [expr {$x2 - 0.3}] [expr {$y_jog - 0.2}] [expr {$x2 + 0.3}] [expr {$y_jog + 0.2}]
        rect m4 [expr {$x2 - 0.3}] [expr {$driver_gap - 0.3}] [expr {$x2 + 0.3}] [expr {$y_jog + 0.2}]
    }

    # ---------------------------------------------------------------------
    # Gate supply
    # ---------------------------------------------------------------------
    # The regulator lies below the chain: pmos row in its well, nmos row,
    # then the two MIMs. Each net runs on metal3 tracks above, between and
    # below the rows, and the tracks of one net meet on a metal2 lane east
    # of the devices.
    set top_supply  [expr {$reg_top - 9.77}]
    set top_control [expr {$reg_top - 10.57}]
    set top_start   [expr {$reg_top - 11.37}]
    set ntap        [expr {$reg_top - 12.47}]
    set pmos_top    [expr {$reg_top - 13.67}]
    set mid_control   [expr {$reg_top - 23.67}]
    set mid_sense     [expr {$reg_top - 24.47}]
    set mid_supply    [expr {$reg_top - 25.27}]
    set mid_start     [expr {$reg_top - 26.07}]
    set mid_reference [expr {$reg_top - 26.87}]
    set nmos_small  [expr {$reg_top - 28.37}]
    set nmos_sense  [expr {$reg_top - 28.47}]
    set nmos_long   [expr {$reg_top - 34.21}]
    set low_sense   [expr {$reg_top - 29.87}]
    set low_start   [expr {$reg_top - 30.67}]
    set low_control [expr {$reg_top - 31.47}]
    set vss_bus     [expr {$reg_top - 41.87}]
    set long_x      {15.0 17.6 20.2 22.8}

    # Devices
    place $pass   MR1 3.5  [expr {$pmos_top - 4.095}]
    place $start_p MR7 7.5 [expr {$pmos_top - 0.345}]
    place $mirror MR3 19.5 [expr {$pmos_top - 1.095}]
    place $mirror MR4 26.0 [expr {$pmos_top - 1.095}]
    place $start_n MR8 2.5 $nmos_small
    place $start_n MR9 5.0 $nmos_small
    place $sense  MR2 10.5 $nmos_sense
    foreach x $long_x name {MR6 MR5_0 MR5_1 MR5_2} {
        place $long $name $x $nmos_long 90
    }
    place $miller CR1 35.0 [expr {$reg_top - 49.87}]
    place $hold   CR2 12.0 [expr {$reg_top - 55.37}]

    # Well, its tap and the vdd lane from the driver rail
    rect nwell 0.5 [expr {$reg_top - 23.07}] 30.0 [expr {$ntap + 0.8}]
    rect nsd 1.0 [expr {$ntap - 0.4}] 29.5 [expr {$ntap + 0.4}]
    rect nsc 1.2 [expr {$ntap - 0.3}] 29.3 [expr {$ntap + 0.3}]
    rect m1 1.2 [expr {$ntap - 0.3}] 29.3 [expr {$ntap + 0.3}]
    rect m1 15.85 [expr {$driver_p + 1.8}] $rail_west [expr {$driver_p + 2.4}]
    rect via1 15.9 [expr {$driver_p + 1.95}] 16.2 [expr {$driver_p + 2.25}]
    rect m2 15.9 [expr {$ntap - 0.25}] 16.2 [expr {$driver_p + 2.25}]
    rect via1 15.9 [expr {$ntap - 0.25}] 16.2 [expr {$ntap + 0.25}]

    # Pmos sources up to the tap
    foreach x {3.03 6.16 17.16 23.66} {
        rect m1 $x [expr {$pmos_top - 0.3}] [expr {$x + 0.3}] [expr {$ntap + 0.3}]
    }

    # Pmos drains up to the top tracks, the sense diode's drain onto its gate
    foreach x {3.74 8.59 28.09} y [list $top_supply $top_start $top_control] drop {1.0 0.3 1.0} {
        rect m2 $x [expr {$pmos_top - $drop}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.05}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
    rect m2 6.21 [expr {$pmos_top - 0.3}] 6.41 [expr {$pmos_top + 0.4}]
    rect m2 21.2 [expr {$pmos_top - 2.365}] 21.79 [expr {$pmos_top - 1.9}]

    # Gates down to the middle tracks
    foreach x {3.5 7.5 19.5 26.0} y_pad [list [expr {$pmos_top - 8.08}] [expr {$pmos_top - 0.6}] \
        [expr {$pmos_top - 2.1}] [expr {$pmos_top - 2.1}]] y [list $mid_control $mid_supply $mid_sense $mid_sense] {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $y_pad
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    # Nmos gates up to the middle tracks
    foreach x {2.5 5.0 10.5} y [list $mid_supply $mid_start $mid_supply] {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$nmos_small + 0.4}]
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    # Nmos drains down to the low tracks, sources to the vss bus
    foreach x {12.59 2.84 5.34} y [list $low_sense $low_start $low_control] {
        rect m2 $x [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$nmos_small - 0.05}]
        rect via2 [expr {$x - 0.05}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
    foreach x {8.21 1.96 4.46} {
        rect m2 $x [expr {$vss_bus - 0.15}] [expr {$x + 0.2}] [expr {$nmos_small - 0.05}]
        rect via1 [expr {$x - 0.05}] [expr {$vss_bus - 0.15}] [expr {$x + 0.25}] [expr {$vss_bus + 0.15}]
    }

    # Long mirror: gates joined across, MR5 drains onto their gates, sources
    # down to the bus
    set long_top    [expr {$nmos_long + 6.19}]
    set long_bottom [expr {$nmos_long - 6.19}]
    rect m2 [expr {[lindex $long_x 0] + 0.48}] [expr {$nmos_long - 0.15}] \
        [expr {[lindex $long_x end] + 0.77}] [expr {$nmos_long + 0.15}]
    foreach x $long_x y [list $mid_control $mid_reference $mid_reference $mid_reference] {
        rect m2 [expr {$x - 0.4}] [expr {$long_top - 0.1}] [expr {$x - 0.1}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x - 0.1}] [expr {$y + 0.15}]
        rect m2 [expr {$x - 0.5}] [expr {$vss_bus - 0.15}] [expr {$x + 0.3}] [expr {$long_bottom + 0.1}]
        rect via1 [expr {$x - 0.5}] [expr {$vss_bus - 0.15}] [expr {$x + 0.3}] [expr {$vss_bus + 0.15}]
    }
    foreach x [lrange $long_x 1 end] {
        rect m2 [expr {$x + 0.3}] [expr {$long_top - 0.6}] [expr {$x + 0.77}] [expr {$long_top + 0.1}]
    }

    # Tracks, each out to its net's lane
    foreach y [list $top_supply $top_control $top_start \
                    $mid_control $mid_sense $mid_supply $mid_start $mid_reference \
                    $low_sense $low_start $low_control] \
            x0 {3.69 28.04 8.54 3.35 19.35 2.35 4.85 17.2 12.54 2.79 5.29} \
            lane [list $lane_supply $lane_control $lane_start \
                       $lane_control $lane_sense $lane_supply $lane_start $lane_reference \
                       $lane_sense $lane_start $lane_control] {
        rect m3 $x0 [expr {$y - 0.2}] [expr {$lane + 0.3}] [expr {$y + 0.2}]
        rect via2 $lane [expr {$y - 0.15}] [expr {$lane + 0.3}] [expr {$y + 0.15}]
    }

    # Lanes
    rect m2 $lane_sense [expr {$low_sense - 0.15}] [expr {$lane_sense + 0.3}] [expr {$mid_sense + 0.15}]
    rect m2 $lane_start [expr {$low_start - 0.15}] [expr {$lane_start + 0.3}] [expr {$top_start + 0.15}]
    rect m2 $lane_control [expr {$reg_top - 47.37}] [expr {$lane_control + 0.3}] [expr {$top_control + 0.15}]
    rect m2 $lane_reference [expr {$mid_reference - 0.15}] [expr {$lane_reference + 0.3}] [expr {$y_last + 0.15}]
    rect m2 $lane_supply [expr {$reg_top - 60.37}] [expr {$lane_supply + 0.3}] [expr {$supply_line + 0.15}]
    rect via2 $lane_supply [expr {$supply_line - 0.15}] [expr {$lane_supply + 0.3}] [expr {$supply_line + 0.15}]

    # Vss bus and its lane from the vss spine
    rect psd 1.0 [expr {$vss_bus - 0.6}] 46.9 [expr {$vss_bus + 0.6}]
    rect psc 1.2 [expr {$vss_bus - 0.4}] 46.7 [expr {$vss_bus + 0.4}]
    rect m1 1.0 [expr {$vss_bus - 0.5}] 46.9 [expr {$vss_bus + 0.5}]
    rect m2 $vss_low [expr {$vss_bus - 0.15}] $vss_high [expr {$driver_n - 1.45}]
    rect via1 $vss_low [expr {$driver_n - 1.85}] $vss_high [expr {$driver_n - 1.45}]
    rect via1 $vss_low [expr {$vss_bus - 0.15}] $vss_high [expr {$vss_bus + 0.15}]

    # MIMs: the hold MIM's bottom plate to the bus and its top plate to the
    # supply lane, the Miller MIM's bottom plate to the supply lane and its
    # top plate to the control lane
    rect m5 10.0 [expr {$vss_bus + 0.4}] 11.5 [expr {$reg_top - 45.37}]
    stack via4 10.1 [expr {$vss_bus - 0.4}] 11.4 [expr {$vss_bus + 0.4}]
    rect m6 21.3 [expr {$reg_top - 60.87}] [expr {$lane_supply + 1.0}] [expr {$reg_top - 58.87}]
    stack via5 [expr {$lane_supply - 0.35}] [expr {$reg_top - 60.37}] [expr {$lane_supply + 0.65}] [expr {$reg_top - 59.37}]
    rect m5 40.5 [expr {$reg_top - 50.47}] [expr {$lane_supply + 0.65}] [expr {$reg_top - 49.27}]
    stack via4 [expr {$lane_supply - 0.35}] [expr {$reg_top - 50.37}] [expr {$lane_supply + 0.65}] [expr {$reg_top - 49.37}]
    rect m6 39.3 [expr {$reg_top - 47.87}] [expr {$lane_control + 1.0}] [expr {$reg_top - 45.87}]
    stack via5 [expr {$lane_control - 0.35}] [expr {$reg_top - 47.37}] [expr {$lane_control + 0.65}] [expr {$reg_top - 46.37}]

    # Fixed MIMs above the rows, CFp on tank_p and CFn on tank_n
    set fixed_plate [expr {$fixed_side / 2.0 + 0.6}]
    set fixed_top   [expr {$fixed_side / 2.0 - 0.2}]
    set yc [expr {$rows_top - $pitch / 2.0 + $plate_top + 1.8 + $fixed_top}]
    set xcp $fixed_plate
    set xcn [expr {$width - $fixed_plate}]
    place $fixed CFp $xcp $yc
    place $fixed CFn $xcn $yc
    rect m5 0 [expr {$rows_top - 0.2}] $plate $yc
    rect m5 [expr {$width - $plate}] [expr {$rows_top - 0.2}] $width $yc

    # Each fixed top plate crosses to the other tank on a metal5 tab beside
    # the other fixed MIM. The two straps pass at different heights.
    set y_up [expr {$yc + $fixed_top - 1.5}]
    set y_down [expr {$yc - $fixed_top + 1.5}]
    set land_n [expr {$xcn - $fixed_plate - 3.0}]
    set land_p [expr {$xcp + $fixed_plate + 3.0}]
    rect m5 [expr {$land_n - 0.6}] [expr {$y_up - 0.6}] [expr {$xcn - $fixed_plate + 0.1}] [expr {$y_up + 0.6}]
    rect via5 [expr {$land_n - 0.5}] [expr {$y_up - 0.5}] [expr {$land_n + 0.5}] [expr {$y_up + 0.5}]
    rect m6 [expr {$xcp + $fixed_top - 0.5}] [expr {$y_up - 1.0}] [expr {$land_n + 1.0}] [expr {$y_up + 1.0}]
    rect m5 [expr {$xcp + $fixed_plate - 0.1}] [expr {$y_down - 0.6}] [expr {$land_p + 0.6}] [expr {$y_down + 0.6}]
    rect via5 [expr {$land_p - 0.5}] [expr {$y_down - 0.5}] [expr {$land_p + 0.5}] [expr {$y_down + 0.5}]
    rect m6 [expr {$land_p - 1.0}] [expr {$y_down - 1.0}] [expr {$xcn - $fixed_top + 0.5}] [expr {$y_down + 1.0}]

    # Net labels
    # Every internal net carries the schematic's name, so that the merged
    # extraction keeps it and the whole-IP runs can save its nodes.
    set labels {}
    foreach bit {0 1 2 3 4} {
        set y_dev [expr {((1 << $bit) - 1) * $pitch + $device}]
        lappend labels a$bit    m3 [expr {$xa($bit) + 1.0}] $y_dev
        lappend labels b$bit    m3 [expr {$xb($bit) - 1.0}] $y_dev
        lappend labels gate$bit m2 $xg($bit) [expr {$y_dev - $device + $gate_bar - 1.0}]
        lappend labels bias$bit m3 $centre [expr {$bias_top - $bit * $line_pitch}]
    }
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$k % 2 == 0 ? $west_end : $east_end}]
        lappend labels chain[expr {$k + 1}] m1 $x [expr {$reg_top - ($k + 0.5) * $res_pitch}]
    }
    foreach name  {sense       start       control       reference       gate_supply} \
            lane  [list $lane_sense $lane_start $lane_control $lane_reference $lane_supply] \
            depth {27.17       21.0        20.0          17.4            20.0} {
        lappend labels $name m2 [expr {$lane + 0.15}] [expr {$reg_top - $depth}]
    }
    foreach {name layer x y} $labels {
        box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        label $name c $layer
    }

    # Ports
    set y [expr {$rows_top / 2.0}]
    pin tank_p m5 1.0 $y 7.0 [expr {$y + 2.0}]
    pin tank_n m5 [expr {$width - 7.0}] $y [expr {$width - 1.0}] [expr {$y + 2.0}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set c [expr {$driver_x + 2 * $bit * $driver_step}]
        pin code$bit m2 [expr {$c - 1.3}] [expr {$driver_gap - 0.15}] [expr {$c - 0.5}] [expr {$driver_gap + 0.15}]
    }
    pin vdd m1 $rail_west [expr {$driver_p + 1.8}] [expr {$rail_west + 2.0}] [expr {$driver_p + 2.4}]
    pin vss m1 $rail_west [expr {$driver_n - 1.9}] [expr {$rail_west + 2.0}] [expr {$driver_n - 1.3}]

    write_cell veslo_bank
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
foreach cell {veslo_pair veslo_bias veslo_bank} {
    if {[catch $cell]} {puts stderr $::errorInfo}
}
quit -noprompt
