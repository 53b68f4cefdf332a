# tapslice layout

source [file join [file dirname [info script]] draw.tcl]
set outdir [start_layout tapslice 47 build/layout/tapslice]

# Two rows mirrored about the shared vddd rail: row 0 (bottom) holds the I flip-flop and the p side,
# row 1 (top) the Q flip-flop and the n side. Heights below are local to a row, measured from its
# vss edge, um.
set tile_height 15.6
set row_height 7.8
set vss_rail_top 0.5
set vddd_rail_bottom 7.5
set ndiff_bottom 1.0
set pdiff_top 7.0
set nwell_bottom 4.1

# device columns, each with three Metal2 lanes (left contact, gate, right contact)
set column_x0 1.4
set column_pitch 1.5
set lane_offset 0.5

# Metal3 tracks of a row
set track_first 0.8
set track_pitch 0.52
set track_count 13

# reach of a via's metal beyond its centre, so that every landing has its 0.05 um end cap
set via_reach 0.15

# device columns of one row

# A device is {width gate left right} and a column is {nmos pmos}, with "-" for an empty place.
# Nets named vddd or vss tie to the rails. The procedures take the row's nets, so that both rows come
# from one description.
proc flipflop_columns {d clk q qb p} {
    return [list \
        [list [list 0.5 $d vss ${p}x] [list 1.0 $d ${p}pa vddd]] \
        [list [list 1.6 $clk ${p}nc vss] [list 1.0 $clk ${p}pa ${p}x]] \
        [list [list 1.6 $clk ${p}nb vss] [list 0.5 $clk vddd ${p}y]] \
        [list [list 1.6 ${p}x ${p}y ${p}nb] -] \
        [list [list 1.6 ${p}y ${p}nc ${p}s] [list 2.0 ${p}y vddd ${p}s]] \
        [list [list 0.15 sleep ${p}s vss] [list 2.4 ${p}s vddd $q]] \
        [list [list 2.4 ${p}s vss $q] [list 2.4 ${p}s vddd $q]] \
        [list [list 0.8 $q vss $qb] [list 1.6 $q vddd $qb]] \
        [list [list 0.8 $q vss $qb] [list 1.6 $q vddd $qb]] \
    ]
}

# complement pass gate, n and p in columns of their own because their gates tie to opposite rails
proc pass_columns {q t} {
    return [list [list [list 1.6 vddd $q $t] -] [list - [list 2.4 vss $q $t]]]
}

# idle inverter (row 0 only) and the NOR that forces the idle level while tap_en is low
proc idle_columns {inverter gate k} {
    if {$inverter} {
        set first [list [list 0.15 idle vss idle_b] [list 0.3 idle vddd idle_b]]
    } else {
        set first [list - -]
    }
    return [list $first \
        [list [list 0.15 $gate vss $k] [list 0.3 $gate ${k}0 vddd]] \
        [list [list 0.15 tap_en vss $k] [list 0.3 tap_en ${k}0 $k]] \
    ]
}

# one NAND2 per phase: phase device first, data device beside it
proc nand_columns {data a} {
    set columns {}
    for {set k 0} {$k < 4} {incr k} {
        set bit [lindex $data $k]
        lappend columns [list [list 1.8 p$k $a$k s$a$k] [list 1.8 p$k $a$k vddd]]
        lappend columns [list [list 1.8 $bit s$a$k vss] [list 0.45 $bit vddd $a$k]]
    }
    return $columns
}

# Split NAND4: the two stacks interleaved, so that both gates of a slot sit side by side and every
# slot's input runs the same length from its NAND2
proc combine_columns {a out t} {
    set up 2.0
    set down 2.0
    return [list \
        [list [list $down ${a}0 $out ${t}0] [list $up ${a}0 $out vddd]] \
        [list [list $down ${a}0 vss ${t}5] -] \
        [list [list $down ${a}1 ${t}0 ${t}1] [list $up ${a}1 vddd $out]] \
        [list [list $down ${a}1 ${t}5 ${t}4] -] \
        [list [list $down ${a}2 ${t}1 ${t}2] [list $up ${a}2 $out vddd]] \
        [list [list $down ${a}2 ${t}4 ${t}3] -] \
        [list [list $down ${a}3 ${t}2 vss] [list $up ${a}3 vddd $out]] \
        [list [list $down ${a}3 ${t}3 $out] -] \
    ]
}

# data or idle select, each 4 um pmos as two fingers
proc select_columns {in k pull push out} {
    return [list \
        [list [list 2.0 $in $push $out] [list 2.0 $in $pull vddd]] \
        [list - [list 2.0 $in vddd $pull]] \
        [list [list 2.0 tap_en $push vss] [list 2.0 tap_en vddd $pull]] \
        [list - [list 2.0 tap_en $pull vddd]] \
        [list [list 0.6 $k vss $out] [list 2.0 $k $pull $out]] \
        [list - [list 2.0 $k $out $pull]] \
    ]
}

# Three inverters to the output, with the crossing aligners driven from the other side. The
# first stage is two columns, the second two and the third five.
proc driver_columns {in first second out other_first other_second} {
    set columns [list \
        [list [list 1.0 $in vss $first] [list 2.0 $in vddd $first]] \
        [list [list 1.0 $in $first vss] [list 2.0 $in $first vddd]] \
        [list [list 0.8 $other_first vss $first] [list 1.6 $other_first vddd $first]] \
    ]
    for {set i 0} {$i < 2} {incr i} {
        lappend columns [list [list 1.2 $first vss $second] [list 2.4 $first vddd $second]]
    }
    lappend columns [list [list 1.2 $other_second vss $second] [list 2.4 $other_second vddd $second]]
    for {set i 0} {$i < 5} {incr i} {
        lappend columns [list [list 1.2 $second vss $out] [list 2.4 $second vddd $out]]
    }
    return $columns
}

set row_columns(0) [concat \
    [flipflop_columns di clk_i qi ib fi_] \
    [pass_columns qi i] \
    [nand_columns {i qb ib q} a] \
    [combine_columns a sp tc] \
    [idle_columns 1 idle_b kp] \
    [select_columns sp kp td0 td1 dp] \
    [driver_columns dp dp1 dp2 rfp dn1 dn2]]
set row_columns(1) [concat \
    [flipflop_columns dq clk_q qq qb fq_] \
    [pass_columns qq q] \
    [nand_columns {ib q i qb} e] \
    [combine_columns e sn tg] \
    [idle_columns 0 idle kn] \
    [select_columns sn kn th0 th1 dn] \
    [driver_columns dn dn1 dn2 rfn dp1 dp2]]
set column_count [llength $row_columns(0)]
if {[llength $row_columns(1)] != $column_count} {error "rows differ in length"}

proc column_x {column} {
    return [expr {$::column_x0 + $column * $::column_pitch}]
}

# vertical wires in Metal4: net, column it sits over, offset from that column, width, reach
# Nets that reach both edges abut in the stack, and "rows" nets join the two rows only. di and dq
# enter at the bottom edge and qi and qq leave at the top edge above them. Each data line crosses
# between the rows over the NAND2 of slot 0 (I) or slot 1 (Q), which keeps its two tracks short.
set verticals {
    di 0 -0.75 0.3 bottom
    qi 0 -0.75 0.3 top
    dq 0 0.25 0.3 bottom
    qq 0 0.25 0.3 top
    clk_i 1 0.25 0.4 both
    clk_q 2 0.25 0.4 both
    sleep 5 0.25 0.3 both
    i 12 0.25 0.3 rows
    ib 12 1.0 0.3 rows
    q 14 0.25 0.3 rows
    qb 14 1.0 0.3 rows
    p0 11 0.25 0.4 both
    p1 13 0.25 0.4 both
    p2 15 0.25 0.4 both
    p3 17 0.25 0.4 both
    idle 27 0.75 0.3 rows
    tap_en 32 0.25 0.3 both
    dp1 38 0.25 0.3 rows
    dn1 38 1.25 0.3 rows
    dp2 41 0.25 0.3 rows
    dn2 41 1.0 0.3 rows
}

# Supply straps in Metal4 over the output stages, where the current is. The vss strap keeps 0.9 um
# from dn2, as far as dp2 is from its nearest wire, so that both second stages carry the same load.
set strap_vss [list [expr {[column_x 42] + 0.55}] [expr {[column_x 43] + 1.0}]]
set strap_vddd [list [expr {[column_x 44] + 0.3}] [expr {[column_x 46] + 0.5}]]

# tile width: the columns and a margin
set tile_width [expr {[column_x [expr {$column_count - 1}]] + 1.4}]

# row geometry

# Convert a height within a row to the tile. Row 1 is row 0 mirrored about the tile's centre.
proc row_y {row local} {
    if {$row} {return [expr {$::tile_height - $local}]}
    return $local
}

proc row_box {layer row x1 y1 x2 y2} {
    set a [row_y $row $y1]
    set b [row_y $row $y2]
    draw_box $layer [expr {min($x1, $x2)}] [expr {min($a, $b)}] [expr {max($x1, $x2)}] [expr {max($a, $b)}]
}

# Cut one via on a 0.2 um wire crossing it. Both metals carry their end caps in the wires drawn.
proc cut_via {level x y} {
    draw_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# devices

set device_count 0
proc device_cell {kind width} {
    if {$kind eq "n"} {
        return [make_device sg13_lv_nmos w $width l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    return [make_device sg13_lv_pmos w $width l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
}

# Measure each generated device once: origin offset that puts its diffusion edge on the row's,
# contact column offset, and the height of its gate contact within the row.
proc device_geometry {kind width} {
    global geometry extent ndiff_bottom pdiff_top
    set key $kind$width
    if {[info exists geometry($key)]} {return $geometry($key)}
    set cell [device_cell $kind $width]
    set contact [layer_box $cell [expr {$kind eq "n" ? "ndc" : "pdc"}]]
    set contact_x [expr {[lindex $contact 2] - 0.08}]
    set gate [set extent($cell,polycont)]
    set gate_mid [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    if {$kind eq "n"} {
        set diffusion $extent($cell,ndiff)
        set origin [expr {$ndiff_bottom - [lindex $diffusion 1]}]
    } else {
        set diffusion $extent($cell,pdiff)
        set origin [expr {$pdiff_top - [lindex $diffusion 3]}]
    }
    set geometry($key) [list $cell $origin $contact_x [expr {$origin + $gate_mid}]]
    return $geometry($key)
}

# pins of a row: every contact or gate that is not a rail becomes a pin in its lane

set stubs {}
proc add_pin {row net x y} {
    global pins
    lappend pins($row) [list $net [format %.3f $x] $y]
}

foreach row {0 1} {
    set pins($row) {}
    set ties($row) {}
    for {set column 0} {$column < $column_count} {incr column} {
        set x [column_x $column]
        lassign [lindex $row_columns($row) $column] nspec pspec
        set shared [expr {$nspec ne "-" && $pspec ne "-" && [lindex $nspec 1] eq [lindex $pspec 1]}]
        foreach kind {n p} spec [list $nspec $pspec] {
            if {$spec eq "-"} continue
            lassign $spec width gate left right
            lassign [device_geometry $kind $width] cell origin contact_x gate_y
            set contact_y [expr {$kind eq "n" ? $ndiff_bottom + 0.15 : $pdiff_top - 0.15}]
            set via_y [expr {$kind eq "n" ? $gate_y + 0.3 : $gate_y - 0.3}]
            foreach net [list $left $right] side {-1 1} {
                if {$net ni {vddd vss}} {
                    add_pin $row $net [expr {$x + $side * $lane_offset}] $contact_y
                }
            }
            if {$gate in {vddd vss}} {
                lappend ties($row) [list $gate [format %.3f $x] $via_y]
            } elseif {!$shared || $kind eq "n"} {
                add_pin $row $gate $x $via_y
            }
        }
    }
}

# nets carried by the vertical wires, and the rows in which each needs a track
set vertical_x {}
foreach {net column offset width reach} $verticals {
    set x [expr {[column_x $column] + $offset}]
    dict set vertical_x $net $x
}

# track assignment

# A Metal2 stub runs from a pin to its net's track. Give each net the track nearest the mean height
# of its pins on which its Metal3 span clears the other spans and none of its stubs meets another
# net's stub in the same lane. The data inputs and outputs search from opposite edges, because their
# order along their shared wire is fixed. Nets that switch in antiphase never take neighbouring
# tracks where their spans overlap, because the coupling between them counts twice.
proc stub_span {y track_y} {
    global via_reach
    set low [expr {min($y, $track_y) - $via_reach}]
    set high [expr {max($y, $track_y) + $via_reach}]
    if {$high - $low < 0.8} {
        if {($low + $high) / 2.0 < 3.9} {set high [expr {$low + 0.8}]} else {set low [expr {$high - 0.8}]}
    }
    return [list $low $high]
}

proc track_y {track} {
    return [expr {$::track_first + $track * $::track_pitch}]
}

set net_order {
    0 {di low qi high}
    1 {dq high qq low}
}
set antiphase {
    {i ib} {q qb} {qi ib} {qq qb} {fi_s qi} {fq_s qq} {fi_y fi_s} {fq_y fq_s} {fi_x fi_y} {fq_x fq_y}
    {sp dp} {dp dp1} {dp1 dp2} {dp2 rfp} {sn dn} {dn dn1} {dn1 dn2} {dn2 rfn} {dp1 dn1} {dp2 dn2}
    {a0 a1} {a1 a2} {a2 a3} {a3 a0} {e0 e1} {e1 e2} {e2 e3} {e3 e0}
    {sp a0} {sp a1} {sp a2} {sp a3} {sn e0} {sn e1} {sn e2} {sn e3}
}

# The n side's nets in row 1 take exactly the tracks of their p side counterparts in row 0, so that
# both sides carry the same wire and the same neighbours, slot for slot. They are placed first.
set mirror {
    a0 e0 a1 e1 a2 e2 a3 e3 sa0 se0 sa1 se1 sa2 se2 sa3 se3
    tc0 tg0 tc1 tg1 tc2 tg2 tc3 tg3 tc4 tg4 tc5 tg5 sp sn
    kp kn kp0 kn0 idle_b idle td0 th0 td1 th1 dp dn dp1 dn1 dp2 dn2 rfp rfn dn1 dp1 dn2 dp2
    p0 p0 p1 p1 p2 p2 p3 p3 tap_en tap_en
}

# The data lines try for the mirrored track too, each slot's line in row 1 taking the track of the
# same slot's line in row 0, so that every NAND2 output has the same neighbour on both sides.
set data_mirror {i ib ib i q qb qb q}
proc antiphase {a b} {
    expr {[lsearch $::antiphase [list $a $b]] >= 0 || [lsearch $::antiphase [list $b $a]] >= 0}
}

set mirror_order {}
foreach row {0 1} {
    set lanes($row) {}
    foreach tie $ties($row) {
        lassign $tie net x y
        set rail [expr {$net eq "vss" ? 0.25 : $row_height}]
        dict lappend lanes($row) $x [list $net [expr {min($y, $rail) - $via_reach}] [expr {max($y, $rail) + $via_reach}]]
    }
    set byname {}
    foreach pin $pins($row) {
        dict lappend byname [lindex $pin 0] [lrange $pin 1 2]
    }
    foreach {net column offset width reach} $verticals {
        if {![dict exists $byname $net]} continue
        dict lappend byname $net [list [dict get $vertical_x $net] {}]
    }

    # longest spans first
    set spans {}
    dict for {net list} $byname {
        set xs {}
        set kinds {}
        foreach pin $list {
            lassign $pin x y
            lappend xs $x
            if {$y ne ""} {lappend kinds [expr {$y < 3.9 ? "n" : "p"}]}
        }
        set heights [lmap pin $list {lindex $pin 1}]
        set heights [lsearch -all -inline -not $heights {}]
        set mean [expr {[tcl::mathop::+ {*}$heights] / double([llength $heights])}]
        set x1 [expr {[::tcl::mathfunc::min {*}$xs] - $via_reach}]
        set x2 [expr {[::tcl::mathfunc::max {*}$xs] + $via_reach}]
        if {$x2 - $x1 < 0.8} {set x2 [expr {$x1 + 0.8}]}
        if {$net eq "rfp" || $net eq "rfn"} {set x2 $tile_width}
        lappend spans [list $net $x1 $x2 $mean]
    }
    set spans [lsort -real -decreasing -index 4 [lmap span $spans {
        linsert $span end [expr {[lindex $span 2] - [lindex $span 1]}]}]]

    # mirrored nets first, in row 0's order
    set first {}
    set rest {}
    foreach span $spans {
        set net [lindex $span 0]
        if {$row == 0 && [dict exists $mirror $net]} {
            lappend first $span
        } elseif {$row == 1 && $net in [dict values $mirror]} {
            lappend first $span
        } else {
            lappend rest $span
        }
    }
    if {$row == 1} {
        set first [lmap net $mirror_order {
            set found [lsearch -inline -index 0 $first [dict get $mirror $net]]
            if {$found eq ""} continue
            set found
        }]
        set data [lmap span $rest {if {[dict exists $data_mirror [lindex $span 0]]} {set span} else continue}]
        set rest [concat $data [lmap span $rest {if {[dict exists $data_mirror [lindex $span 0]]} continue else {set span}}]]
    }
    set spans [concat $first $rest]

    set segments($row) {}
    foreach span $spans {
        lassign $span net x1 x2 mean
        set order {}
        for {set track 0} {$track < $track_count} {incr track} {
            lappend order [list $track [expr {abs([track_y $track] - $mean)}]]
        }
        set order [lmap item [lsort -real -index 1 $order] {lindex $item 0}]
        if {$row == 1 && $net in [dict values $mirror]} {
            set order [list $mirror_track($net)]
        }
        if {$row == 1 && [dict exists $data_mirror $net]} {
            set preferred $track_of(0,[dict get $data_mirror $net])
            set order [linsert [lsearch -all -inline -not -exact $order $preferred] 0 $preferred]
        }
        if {[dict exists [dict get $net_order $row] $net]} {
            set order {}
            for {set track 0} {$track < $track_count} {incr track} {lappend order $track}
            if {[dict get [dict get $net_order $row] $net] eq "high"} {set order [lreverse $order]}
        }
        set chosen -1
        foreach track $order {
            set y [track_y $track]
            set free 1
            foreach other $segments($row) {
                lassign $other onet ox1 ox2 otrack
                if {$otrack == $track && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {set free 0; break}
                if {abs($otrack - $track) == 1 && $x1 < $ox2 && $ox1 < $x2 && [antiphase $net $onet]} {set free 0; break}
            }
            if {!$free} continue
            foreach pin [dict get $byname $net] {
                lassign $pin x py
                if {$py eq ""} continue
                lassign [stub_span $py $y] low high
                if {![dict exists $lanes($row) $x]} continue
                foreach stub [dict get $lanes($row) $x] {
                    lassign $stub snet slow shigh
                    if {$snet ne $net && $low < $shigh + 0.22 && $slow < $high + 0.22} {set free 0; break}
                }
                if {!$free} break
            }
            if {$free} {set chosen $track; break}
        }
        if {$chosen < 0} {error "row $row has no track for $net"}
        lappend segments($row) [list $net $x1 $x2 $chosen]
        set track_of($row,$net) $chosen
        if {$row == 0 && [dict exists $mirror $net]} {
            lappend mirror_order $net
            set mirror_track([dict get $mirror $net]) $chosen
        }
        foreach pin [dict get $byname $net] {
            lassign $pin x py
            if {$py eq ""} continue
            lassign [stub_span $py [track_y $chosen]] low high
            dict lappend lanes($row) $x [list $net $low $high]
        }
    }
    puts "tapslice: row $row uses [expr {[::tcl::mathfunc::max {*}[lmap s $segments($row) {lindex $s 3}]] + 1}] tracks"
}

# The data input must reach its track below the output's, as both use one wire position.
if {$track_of(0,di) >= $track_of(0,qi) || $track_of(1,dq) <= $track_of(1,qq)} {
    error "data input and output tracks out of order"
}

# top cell

load tapslice

# rails, ties and the well
foreach row {0 1} {
    row_box m1 $row 0 0 $tile_width $vss_rail_top
    row_box psd $row 0 0 $tile_width 0.44
    row_box psc $row 0.4 0.14 [expr {$tile_width - 0.4}] 0.3
    row_box m1 $row 0 $vddd_rail_bottom $tile_width $row_height
}
draw_box nsd 0.3 [expr {$row_height - 0.22}] [expr {$tile_width - 0.3}] [expr {$row_height + 0.22}]
draw_box nsc 0.5 [expr {$row_height - 0.08}] [expr {$tile_width - 0.5}] [expr {$row_height + 0.08}]
draw_box nwell 0 $nwell_bottom $tile_width [expr {$tile_height - $nwell_bottom}]

# devices, their rail ties, contact jogs and gate landings
foreach row {0 1} {
    for {set column 0} {$column < $column_count} {incr column} {
        set x [column_x $column]
        lassign [lindex $row_columns($row) $column] nspec pspec
        set shared [expr {$nspec ne "-" && $pspec ne "-" && [lindex $nspec 1] eq [lindex $pspec 1]}]
        set gate_heights {}
        foreach kind {n p} spec [list $nspec $pspec] {
            if {$spec eq "-"} continue
            lassign $spec width gate left right
            lassign [device_geometry $kind $width] cell origin contact_x gate_y
            if {$row} {
                place_cell $cell $x [row_y $row $origin] v
            } else {
                place_cell $cell $x $origin
            }
            lappend gate_heights $gate_y
            set contact_y [expr {$kind eq "n" ? $ndiff_bottom + 0.15 : $pdiff_top - 0.15}]
            set rail_y [expr {$kind eq "n" ? 0.25 : $row_height}]

            # contacts to the rail in Metal1, or out to the lane
            foreach net [list $left $right] side {-1 1} {
                set cx [expr {$x + $side * $contact_x}]
                if {$net in {vddd vss}} {
                    row_box m1 $row [expr {$cx - 0.13}] $rail_y [expr {$cx + 0.13}] $contact_y
                } else {
                    set lane [expr {$x + $side * $lane_offset}]
                    row_box m1 $row $cx [expr {$contact_y - 0.13}] [expr {$lane + $side * $via_reach}] [expr {$contact_y + 0.13}]
                    cut_via 1 $lane [row_y $row $contact_y]
                }
            }

            # Land the gate one step away from the diffusion. A shared gate is reached from the n
            # side, and the p side keeps the landing's metal for the least Metal1 area.
            set direction [expr {$kind eq "n" ? 1 : -1}]
            set via_y [expr {$gate_y + 0.3 * $direction}]
            row_box m1 $row [expr {$x - 0.13}] [expr {$gate_y - 0.08 * $direction}] [expr {$x + 0.13}] [expr {$via_y + $via_reach * $direction}]
            if {!$shared || $kind eq "n"} {cut_via 1 $x [row_y $row $via_y]}
        }

        # join a shared gate in poly
        if {$shared} {
            row_box poly $row [expr {$x - 0.065}] [lindex $gate_heights 0] [expr {$x + 0.065}] [lindex $gate_heights 1]
        }
    }
}

# Tie gates to a rail. A tie to vss runs on to the tile's edge, where it meets the next tile's.
foreach row {0 1} {
    foreach tie $ties($row) {
        lassign $tie net x y
        set rail [expr {$net eq "vss" ? 0.25 : $row_height}]
        set low [expr {$net eq "vss" ? 0 : min($y, $rail) - $via_reach}]
        row_box m2 $row [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {max($y, $rail) + $via_reach}]
        cut_via 1 $x [row_y $row $rail]
    }
}

# stubs in Metal2 and tracks in Metal3
foreach row {0 1} {
    dict for {x list} $lanes($row) {
        foreach stub $list {
            lassign $stub net low high
            if {$net in {vddd vss}} continue
            row_box m2 $row [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
            cut_via 2 $x [row_y $row [track_y $track_of($row,$net)]]
        }
    }
    foreach segment $segments($row) {
        lassign $segment net x1 x2 track
        set y [track_y $track]
        row_box m3 $row $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
}

# vertical wires and their landings on the tracks
set placed_x {}
foreach {net column offset width reach} $verticals {
    set x [dict get $vertical_x $net]
    set ys {}
    foreach row {0 1} {
        if {[info exists track_of($row,$net)]} {
            set y [row_y $row [track_y $track_of($row,$net)]]
            lappend ys $y
            cut_via 3 $x $y
        }
    }
    if {![llength $ys]} {error "$net has no track"}
    set low [expr {[::tcl::mathfunc::min {*}$ys] - $via_reach}]
    set high [expr {[::tcl::mathfunc::max {*}$ys] + $via_reach}]
    switch $reach {
        bottom {set low 0}
        top {set high $tile_height}
        both {set low 0; set high $tile_height}
    }
    set half [expr {$width / 2.0}]
    draw_box m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    lappend placed_x [list $net [expr {$x - $half}] [expr {$x + $half}] $low $high]
    switch $reach {
        bottom {label_port $net m4 [expr {$x - $half}] 0 [expr {$x + $half}] 0.5}
        top {label_port $net m4 [expr {$x - $half}] [expr {$tile_height - 0.5}] [expr {$x + $half}] $tile_height}
        both {label_port $net m4 [expr {$x - $half}] 0 [expr {$x + $half}] 0.5}
    }
}
label_port idle m4 [expr {[dict get $vertical_x idle] - 0.15}] [expr {$row_height - 0.25}] [expr {[dict get $vertical_x idle] + 0.15}] [expr {$row_height + 0.25}]

# check the spacing of the vertical wires against each other and the straps
lappend placed_x [list vss {*}$strap_vss 0 $tile_height] [list vddd {*}$strap_vddd 0 $tile_height]
foreach a $placed_x {
    foreach b $placed_x {
        lassign $a na ax1 ax2 ay1 ay2
        lassign $b nb bx1 bx2 by1 by2
        if {$na eq $nb || ($na in {di qi} && $nb in {di qi}) || ($na in {dq qq} && $nb in {dq qq})} continue
        if {$ax1 < $bx2 + 0.25 && $bx1 < $ax2 + 0.25 && $ay1 < $by2 + 0.25 && $by1 < $ay2 + 0.25} {
            error "Metal4 of $na meets $nb"
        }
    }
}

# Land each supply strap on its rails through a stack of vias. The landings on the vss rails run
# to the tile's edges, where they meet the next tile's.
foreach net {vss vddd} strap [list $strap_vss $strap_vddd] {
    lassign $strap x1 x2
    draw_box m4 $x1 0 $x2 $tile_height
    set rails [expr {$net eq "vss" ? [list 0.25 [expr {$tile_height - 0.25}]] : [list $row_height]}]
    foreach y $rails {
        set low [expr {$y < 1 ? 0 : $y - 0.15}]
        set high [expr {$y > $tile_height - 1 ? $tile_height : $y + 0.15}]
        foreach layer {m2 m3} {draw_box $layer $x1 $low $x2 $high}
        for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.6}]} {
            for {set level 1} {$level <= 3} {incr level} {cut_via $level $x $y}
        }
    }
    label_port $net m4 $x1 0 $x2 0.5
}

# outputs on the right edge
foreach row {0 1} net {rfp rfn} {
    set y [row_y $row [track_y $track_of($row,$net)]]
    label_port $net m3 [expr {$tile_width - 0.3}] [expr {$y - 0.1}] $tile_width [expr {$y + 0.1}]
}

# report the pins
puts "tapslice: tile [format %.2f $tile_width] x [format %.2f $tile_height] um"
foreach {net column offset width reach} $verticals {
    puts "tapslice: pin $net Metal4 x [format %.2f [dict get $vertical_x $net]] ($reach)"
}
foreach row {0 1} net {rfp rfn} {
    puts "tapslice: pin $net Metal3 right edge y [format %.2f [row_y $row [track_y $track_of($row,$net)]]]"
}
puts "tapslice: pin vss Metal4 x [format %.2f [lindex $strap_vss 0]] to [format %.2f [lindex $strap_vss 1]]"
puts "tapslice: pin vddd Metal4 x [format %.2f [lindex $strap_vddd 0]] to [format %.2f [lindex $strap_vddd 1]]"

# write

write_layout tapslice $outdir
quit -noprompt
