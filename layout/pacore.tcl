# pacore layout

source [file join [file dirname [info script]] draw.tcl]
set outdir [start_layout pacore 20 build/layout]

# unit and array pitch, um
set unit_width 7.6
set unit_height 7.8
set columns 10
set rows 12
set gate_x 6.4
set cap_x 2.6
set cap_y 3.9

# device heights inside a row, um
set ndiff_bottom 0.72
set pdiff_bottom 2.84
set nwell_bottom 2.53

# tap-line tracks in Metal3, local heights within a row
set track_first 0.6
set track_pitch 0.5
set track_count 11

# floorplan, um
set supply_vss_x {1.0 3.0}
set supply_vdda_x {3.6 5.6}
set trunk_pitch 0.6
set decap_gap 10.0

# tap weights and first-stage slices: n finger, p finger, slice count (sums as in pacore.sp)
set weight {0 1 3 5 7 8 7 5 3 1}
set stage_slices {
    1 {1.4 3.5 1} 2 {1.2 3 3} 3 {1.2 3 5} 4 {1.4 3.5 6} 5 {1.4 3.5 6}
    6 {1.4 3.5 6} 7 {1.2 3 5} 8 {1.2 3 3} 9 {1.4 3.5 1}
}

# The first stages stand left of the array, p side outer and n side inner, each as wide as the
# most slices at the 1.6 um slice pitch; the 21 tap trunks follow, then the array.
set slice_pitch 1.6
set most_slices 0
foreach {tap sizes} $stage_slices {set most_slices [expr {max($most_slices, [lindex $sizes 2])}]}
set stage_span [expr {$slice_pitch * ($most_slices + 1)}]
set stage_x [list 7.4 [expr {7.4 + $stage_span}]]
set trunk_x0 [expr {7.4 + 2 * $stage_span - 1.0}]
set array_x [expr {$trunk_x0 + 12.6}]

# p-side placement: column (0 3 4 7 of the active block), row, tap. Every tap is point
# symmetric about the centre except the single units of odd taps, which pair tap k with
# tap 10-k next to the centre. The n side takes the neighbouring column of each p unit.
set p_pairs {
    {0 0 4} {0 1 6} {0 2 5} {0 3 3} {0 4 4} {0 5 6} {0 6 7} {0 7 5} {0 8 2} {0 9 8}
    {3 0 5} {3 1 4} {3 2 6} {3 7 3} {3 8 7} {3 9 5}
}
set p_singles {{3 4 1 9} {3 5 2 8} {3 3 3 7} {3 6 4 6}}
set n_column {1 0 3 2 5 4 7 6}

# devices

set device_count 0
set cap_unit [make_device cap_cmim w 4 l 4]
set cap_decap [make_device cap_cmim w 50 l 50 wmax 50 lmax 50]
set nmos_unit [make_device sg13_lv_nmos w 1.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
set pmos_unit [make_device sg13_lv_pmos w 4 l 0.13 nf 1 topc 0 botc 0 viasrc 0 viadrn 100 viagate 0]

# inverter slice

# Draw an inverter on one poly line at gate_x: n below, p above, drains joined in Metal2.
# The generator centres a device on its contacts, not on its diffusion, so each is placed by
# its measured diffusion. Returns the height of the gate contact.
proc draw_inverter {nmos pmos nwidth pwidth {gate_x ""}} {
    if {$gate_x eq ""} {set gate_x $::gate_x}
    global ndiff_bottom pdiff_bottom unit_height extent track_first track_pitch track_count
    set ndiff $extent($nmos,ndiff)
    set contact $extent($nmos,polycont)
    set pdiff $extent($pmos,pdiff)
    set ny [expr {$ndiff_bottom - [lindex $ndiff 1]}]
    set py [expr {$pdiff_bottom - [lindex $pdiff 1]}]
    place_cell $nmos $gate_x $ny
    place_cell $pmos $gate_x $py
    set ntop [expr {$ndiff_bottom + $nwidth}]
    set ptop [expr {$pdiff_bottom + $pwidth}]
    set gate_y [expr {$ny + ([lindex $contact 1] + [lindex $contact 3]) / 2.0}]

    # join the gates in poly
    draw_box poly [expr {$gate_x - 0.065}] [expr {$gate_y + 0.05}] [expr {$gate_x + 0.065}] [expr {$pdiff_bottom - 0.05}]

    # tie the sources to the rails
    set sx [expr {$gate_x + 0.255}]
    draw_box m1 [expr {$sx - 0.13}] 0 [expr {$sx + 0.13}] [expr {$ndiff_bottom + 0.2}]
    draw_box m1 [expr {$sx - 0.13}] [expr {$ptop - 0.2}] [expr {$sx + 0.13}] $unit_height

    # join the drains; the n drain gets Metal1 below its diffusion for the least area
    set dx [expr {$gate_x - 0.255}]
    draw_box m1 [expr {$dx - 0.13}] [expr {$ndiff_bottom - 0.17}] [expr {$dx + 0.13}] [expr {$ntop - 0.07}]
    set track_top [expr {$track_first + ($track_count - 1) * $track_pitch + 0.15}]
    draw_box m2 [expr {$dx - 0.1}] [expr {$ndiff_bottom + 0.07}] [expr {$dx + 0.1}] [expr {max($ptop - 0.07, $track_top)}]
    return $gate_y
}

# unit cells

# active unit: driver beside its capacitor, bottom plate reached through Metal2 to Metal5. The
# driver is three slices as in cells/pacore.sp, the second and third at the slice pitch to the
# left, under the capacitor's Metal5 plate, so that the unit keeps its width.
set unit_slices 3
load pacore_unit
for {set i 0} {$i < $unit_slices} {incr i} {
    set unit_gate_y [draw_inverter $nmos_unit $pmos_unit 1.5 4.0 [expr {$gate_x - $slice_pitch * $i}]]
}
place_cell $cap_unit $cap_x $cap_y
set stack_x [expr {$gate_x - 0.255}]
set stack_y 6.3
draw_box m2 [expr {$stack_x - 0.1}] 5.0 [expr {$stack_x + 0.1}] [expr {$stack_y + 0.15}]
draw_box m5 [expr {$cap_x + 2.6}] 5.9 [expr {$stack_x + 0.2}] [expr {$cap_y + 2.6}]
draw_stack 2 5 $stack_x $stack_y

# the slices' drains joined in Metal3 above the tap-line tracks
set slice_left [expr {$stack_x - $slice_pitch * ($unit_slices - 1)}]
for {set i 1} {$i < $unit_slices} {incr i} {draw_via 2 [expr {$stack_x - $slice_pitch * $i}] $stack_y 0.4}
draw_box m3 [expr {$slice_left - 0.2}] [expr {$stack_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$stack_y + 0.2}]

# gate pad from the leftmost slice out to the jumper column
set jumper_x 7.15
draw_box m1 [expr {$gate_x - $slice_pitch * ($unit_slices - 1) - 0.13}] [expr {$unit_gate_y - 0.105}] [expr {$jumper_x + 0.15}] [expr {$unit_gate_y + 0.105}]
draw_via 1 $jumper_x $unit_gate_y

# top plate up to TopMetal2
draw_box via6 [expr {$cap_x - 0.95}] [expr {$cap_y - 0.95}] [expr {$cap_x + 0.95}] [expr {$cap_y + 0.95}]

# dummy unit: both plates to vss through the Metal5 tab and the rail below
load pacore_dummy
place_cell $cap_unit $cap_x $cap_y
draw_box m5 [expr {$cap_x + 2.6}] 5.9 [expr {$stack_x + 0.2}] [expr {$cap_y + 2.6}]
draw_box m5 [expr {$cap_x + 2.6}] [expr {$cap_y - 2.6}] 7.2 3.6
draw_box m6 4.0 2.1 6.74 3.9
draw_box via5 5.79 2.69 6.41 3.31
draw_stack 1 5 $stack_x $stack_y
draw_box m1 [expr {$stack_x - 0.15}] 0 [expr {$stack_x + 0.15}] $stack_y

# first-stage slices, one cell per tap size
foreach {tap sizes} $stage_slices {
    lassign $sizes nwidth pwidth count
    set cell pacore_stage$tap
    if {[lsearch [cellname list allcells] $cell] >= 0} continue
    set nmos [make_device sg13_lv_nmos w $nwidth l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
    set pmos [make_device sg13_lv_pmos w $pwidth l 0.13 nf 1 topc 0 botc 0 viasrc 0 viadrn 100 viagate 0]
    load pacore_slice$tap
    set stage_gate_y($tap) [draw_inverter $nmos $pmos $nwidth $pwidth]
    load $cell
    for {set i 0} {$i < $count} {incr i} {
        place_cell pacore_slice$tap [expr {$slice_pitch * $i}] 0
    }
    set first [expr {$gate_x - 0.8}]
    set last [expr {$gate_x + $slice_pitch * ($count - 1)}]
    draw_box m1 $first [expr {$stage_gate_y($tap) - 0.105}] $last [expr {$stage_gate_y($tap) + 0.105}]
    draw_via 1 $first $stage_gate_y($tap)
}

# decoupling

load pacore_decap
set decap_pitch 51.8
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        place_cell $cap_decap [expr {25.6 + $i * $decap_pitch}] [expr {25.6 + $j * $decap_pitch}]
    }
}

# bridge the plates: Metal5 (vss) and TopMetal1 (vdda)
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set x [expr {25.6 + $i * $decap_pitch}]
        set y [expr {51.2 + $j * $decap_pitch}]
        draw_box m5 [expr {$x - 5}] $y [expr {$x + 5}] [expr {$y + 0.6}]
        draw_box m6 [expr {$x - 5}] [expr {$y - 0.8}] [expr {$x + 5}] [expr {$y + 1.4}]
        set x [expr {51.2 + $j * $decap_pitch}]
        set y [expr {25.6 + $i * $decap_pitch}]
        draw_box m5 $x [expr {$y - 5}] [expr {$x + 0.6}] [expr {$y + 5}]
        draw_box m6 [expr {$x - 0.8}] [expr {$y - 5}] [expr {$x + 1.4}] [expr {$y + 5}]
    }
}

# placement plan

# slot(column,row) of the active block holds {side tap}
foreach pair $p_pairs {
    lassign $pair column row tap
    set slot($column,$row) [list p $tap]
    set slot([expr {7 - $column}],[expr {9 - $row}]) [list p $tap]
}
foreach single $p_singles {
    lassign $single column row tap mirror_tap
    set slot($column,$row) [list p $tap]
    set slot([expr {7 - $column}],[expr {9 - $row}]) [list p $mirror_tap]
}
foreach key [array names slot] {
    lassign [split $key ,] column row
    lassign $slot($key) side tap
    if {$side eq "p"} {
        set slot([lindex $n_column $column],$row) [list n $tap]
    }
}

# check the counts against the tap weights
foreach side {p n} {
    for {set tap 1} {$tap <= 9} {incr tap} {set units($side$tap) 0}
}
foreach key [array names slot] {
    lassign $slot($key) side tap
    incr units($side$tap)
}
foreach side {p n} {
    for {set tap 1} {$tap <= 9} {incr tap} {
        if {$units($side$tap) != [lindex $weight $tap]} {
            error "tap $tap, $side side: $units($side$tap) units, expected [lindex $weight $tap]"
        }
    }
}

proc row_base {row} {
    global unit_height
    return [expr {$row * $unit_height}]
}

# Convert a height within a row to the layout, flipping odd rows about their centre.
proc row_y {row local} {
    global unit_height
    if {$row % 2} {
        return [expr {($row + 1) * $unit_height - $local}]
    }
    return [expr {$row * $unit_height + $local}]
}

proc place_in_row {cell x row} {
    global unit_height
    if {$row % 2} {
        place_cell $cell $x [expr {($row + 1) * $unit_height}] v
    } else {
        place_cell $cell $x [expr {$row * $unit_height}]
    }
}

proc column_x {column} {
    global array_x unit_width
    return [expr {$array_x + $column * $unit_width}]
}

# Group the trunks by side, three pitches apart, because a p line beside the n line of its own
# tap switches in antiphase and doubles its coupling.
for {set tap 1} {$tap <= 9} {incr tap} {
    set trunk_of(dp$tap) [expr {$trunk_x0 + ($tap - 1) * $trunk_pitch}]
    set trunk_of(dn$tap) [expr {$trunk_x0 + ($tap + 11) * $trunk_pitch}]
}

# top cell

load pacore
set array_right [column_x $columns]
set left_edge 0.0
set supply_right_vdda [list [expr {$array_right + 1.5}] [expr {$array_right + 3.5}]]
set supply_right_vss [list [expr {$array_right + 4.5}] [expr {$array_right + 6.5}]]
set decap_x [expr {$array_right + $decap_gap}]
set array_top [expr {$rows * $unit_height}]
set rail_right [lindex $supply_right_vss 1]

# rails, ties and wells along every row
for {set rail 0} {$rail <= $rows} {incr rail} {
    set y [expr {$rail * $unit_height}]
    draw_box m1 $left_edge [expr {$y - 0.3}] $rail_right [expr {$y + 0.3}]
    if {$rail % 2} {
        draw_box nsd [expr {$left_edge + 0.3}] [expr {$y - 0.22}] [expr {$rail_right - 0.3}] [expr {$y + 0.22}]
        draw_box nsc [expr {$left_edge + 0.5}] [expr {$y - 0.08}] [expr {$rail_right - 0.5}] [expr {$y + 0.08}]
        draw_box nwell $left_edge [expr {$y - $unit_height + $nwell_bottom}] $rail_right [expr {$y + $unit_height - $nwell_bottom}]
    } else {
        draw_box psd $left_edge [expr {$y - 0.22}] $rail_right [expr {$y + 0.22}]
        draw_box psc [expr {$left_edge + 0.3}] [expr {$y - 0.08}] [expr {$rail_right - 0.3}] [expr {$y + 0.08}]
    }
}

# supply trunks at both ends of the rows
foreach {net xs} [list vss $supply_vss_x vdda $supply_vdda_x vss $supply_right_vss vdda $supply_right_vdda] {
    lassign $xs x1 x2
    draw_box m2 $x1 -0.3 $x2 [expr {$array_top + 0.3}]
    for {set rail [expr {$net eq "vss" ? 0 : 1}]} {$rail <= $rows} {incr rail 2} {
        set y [expr {$rail * $unit_height}]
        for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
            draw_via 1 $x $y
        }
    }
}
label_port vss m2 [lindex $supply_vss_x 0] 0 [lindex $supply_vss_x 1] 2
label_port vdda m2 [lindex $supply_vdda_x 0] [expr {$unit_height - 1}] [lindex $supply_vdda_x 1] [expr {$unit_height + 1}]

# units and dummies
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set active [expr {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1}]
        place_in_row [expr {$active ? "pacore_unit" : "pacore_dummy"}] [column_x $column] $row
    }
}

# first stages: tap k in row k, p side outer and n side inner
set segments {}
for {set tap 1} {$tap <= 9} {incr tap} {
    set row $tap
    foreach side {p n} x [list [lindex $stage_x 0] [lindex $stage_x 1]] {
        set x0 [expr {$x - $gate_x + 0.8}]
        place_in_row pacore_stage$tap $x0 $row
        set net d$side$tap
        set drains {}
        for {set i 0} {$i < [lindex [dict get $stage_slices $tap] 2]} {incr i} {
            lappend drains [expr {$x0 + $gate_x - 0.255 + $slice_pitch * $i}]
        }
        set stage_drains($net) $drains
        set stage_row($net) $row
        set input_x [expr {$x0 + $gate_x - 0.8}]
        lappend segments [list $row rf$side$tap $left_edge $input_x $input_x gate $tap]
    }
}

# unit gates and the spans of the tap lines in each row
for {set row 1} {$row < $rows - 1} {incr row} {
    set lines {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        lassign $slot([expr {$column - 1}],[expr {$row - 1}]) side tap
        set net d$side$tap
        set jumper [expr {[column_x $column] + $jumper_x}]
        dict lappend lines $net $jumper
    }
    foreach net [array names stage_row] {
        if {$stage_row($net) == $row && ![dict exists $lines $net]} {dict set lines $net {}}
    }
    dict for {net jumpers} $lines {
        set xs [concat $jumpers $trunk_of($net)]
        if {[info exists stage_row($net)] && $stage_row($net) == $row} {
            set xs [concat $xs $stage_drains($net)]
        }
        lappend segments [list $row $net [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs] $jumpers unit 0]
    }
}

# Give each segment the first free track of its row: p lines from the bottom of the band and
# n lines from the top, so that they meet only in the middle.
set placed {}
foreach segment [lsort -index 2 -real $segments] {
    lassign $segment row net x1 x2
    set order {}
    for {set track 0} {$track < $track_count} {incr track} {lappend order $track}
    if {[string match {[dr]*n[0-9]} $net]} {set order [lreverse $order]}
    set chosen -1
    foreach track $order {
        set free 1
        foreach other $placed {
            lassign $other orow onet ox1 ox2 ojump okind otap otrack
            if {$orow == $row && $otrack == $track && $x1 < $ox2 + 1.0 && $ox1 < $x2 + 1.0} {set free 0; break}
        }
        if {$free} {set chosen $track; break}
    }
    if {$chosen < 0} {error "row $row has no free track for $net"}
    lappend placed [concat $segment $chosen]
}

# draw the tap lines, gate jumpers and first-stage outputs
foreach segment $placed {
    lassign $segment row net x1 x2 jumpers kind tap track
    set local [expr {$track_first + $track * $track_pitch}]
    set y [row_y $row $local]
    draw_box m3 [expr {$x1 - 0.15}] [expr {$y - 0.1}] [expr {$x2 + 0.15}] [expr {$y + 0.1}]
    if {$kind eq "gate"} {
        set x $jumpers
        set gate_y [row_y $row $stage_gate_y($tap)]
        draw_box m2 [expr {$x - 0.15}] [expr {min($y, $gate_y) - 0.25}] [expr {$x + 0.15}] [expr {max($y, $gate_y) + 0.25}]
        draw_via 2 $x $y
        label_port $net m3 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.3}] [expr {$y + 0.1}]
        continue
    }
    set gate_y [row_y $row $unit_gate_y]
    foreach x $jumpers {
        draw_box m2 [expr {$x - 0.15}] [expr {min($y, $gate_y) - 0.25}] [expr {$x + 0.15}] [expr {max($y, $gate_y) + 0.25}]
        draw_via 2 $x $y
    }
    if {[info exists stage_row($net)] && $stage_row($net) == $row} {
        foreach x $stage_drains($net) {draw_via 2 $x $y}
    }
    draw_via 3 $trunk_of($net) $y
    lappend trunk_ys($net) $y
}

# tap trunks in Metal4
foreach net [array names trunk_ys] {
    set x $trunk_of($net)
    set ys [lsort -real $trunk_ys($net)]
    draw_box m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# outputs in TopMetal2: p columns rise to outp, n columns fall to outn
set bus_width 5.0
set outp_y [expr {$array_top + 3.0}]
set outn_y -3.0
for {set column 1} {$column < $columns - 1} {incr column} {
    lassign $slot([expr {$column - 1}],0) side tap
    set x [expr {[column_x $column] + $cap_x}]
    if {$side eq "p"} {
        draw_box m7 [expr {$x - 1.5}] [expr {[row_y 1 $cap_y] - 1.5}] [expr {$x + 1.5}] $outp_y
    } else {
        draw_box m7 [expr {$x - 1.5}] $outn_y [expr {$x + 1.5}] [expr {[row_y [expr {$rows - 2}] $cap_y] + 1.5}]
    }
}
set bus_left [expr {[column_x 1] + $cap_x - 1.5}]
set bus_right [expr {[column_x [expr {$columns - 2}]] + $cap_x + 1.5}]
draw_box m7 $bus_left $outp_y $bus_right [expr {$outp_y + $bus_width}]
draw_box m7 $bus_left [expr {$outn_y - $bus_width}] $bus_right $outn_y

# decoupling beside the array, centred on it
set decap_y [expr {$array_top / 2.0 - 2 * $decap_pitch + 0.3}]
place_cell pacore_decap $decap_x $decap_y
set block_bottom [expr {$decap_y - 0.5}]
set block_top [expr {$decap_y + 4 * $decap_pitch + 0.5}]

# decoupling to the right-hand trunks: vss in Metal5, vdda in TopMetal1
lassign $supply_right_vss x1 x2
draw_box m5 $x1 0 [expr {$decap_x + 1}] $array_top
lassign $supply_right_vdda v1 v2
draw_box m6 $v1 0 [expr {$decap_x + 1.5}] $array_top
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($row + 0.5) * $unit_height}]
    foreach x [list [expr {$x1 + 0.5}] [expr {$x1 + 1.5}]] {draw_stack 2 5 $x $y}
    set x [expr {($v1 + $v2) / 2.0}]
    draw_stack 2 5 $x $y
    draw_box m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    draw_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# outputs leave through the top and bottom edges at the array's centre
set centre_x [expr {([column_x 1] + [column_x [expr {$columns - 2}]]) / 2.0 + $cap_x}]
draw_box m7 [expr {$centre_x - 2.5}] $outp_y [expr {$centre_x + 2.5}] $block_top
draw_box m7 [expr {$centre_x - 2.5}] $block_bottom [expr {$centre_x + 2.5}] $outn_y
label_port outp m7 [expr {$centre_x - 2.5}] [expr {$block_top - 3}] [expr {$centre_x + 2.5}] $block_top
label_port outn m7 [expr {$centre_x - 2.5}] $block_bottom [expr {$centre_x + 2.5}] [expr {$block_bottom + 3}]

# write

write_layout pacore $outdir

# abstract for integration, with the whole block as obstruction around the pins
lef write $outdir/pacore.lef -hide
quit -noprompt
