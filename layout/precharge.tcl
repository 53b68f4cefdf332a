# precharge layout

source [file join [file dirname [info script]] draw.tcl]
set outdir [start_layout precharge 31 build/layout/precharge]

# resistor bank: strip pitch, bottom of every body, and the heads' offset from a body's end, um
set strip_pitch 1.0
set body_bottom 1.9
set head_offset 0.28

# segment lengths, um (the sums are the schematic's 86, 108 and 309 um)
set divider_segment 21.5
set isolation_segment 27.0
set isolation_count 4
set keeper_segment 28.09
set keeper_count 11

# rails and edges, um
set bottom_rail_y 0.5
set row_rail_y 32.3
set edge_x 22.6
set block_left -22.9
set block_right 22.9

# transistor row, um: n diffusions rest on ndiff_bottom, p diffusions hang from pdiff_top
set ndiff_bottom [expr {$row_rail_y + 0.72}]
set pdiff_top 42.8
set vddd_rail_y 43.52
set nwell_bottom 38.3
set block_top 44.2
set gate_reach 0.9

# control tracks in Metal3 between the n and p devices
set track_y [dict create pre_en 35.9 div_en 36.5 divb 37.1 preb 37.7]

# corridors in Metal3 above the resistor bank
set mid_corridor_y [expr {$body_bottom + $keeper_segment + $head_offset}]
set gate_corridor_y 31.0

# device columns of the row
set gate_x 7.0
set switch_x -3.6
set div_inverter_x -1.2
set pre_inverter_x 1.2

# devices

set device_count 0
set rhigh_divider [make_device rhigh w 0.5 l $divider_segment bar 0 guard 0 vias 0]
set rhigh_isolation [make_device rhigh w 0.5 l $isolation_segment bar 0 guard 0 vias 0]
set rhigh_keeper [make_device rhigh w 0.5 l $keeper_segment bar 0 guard 0 vias 0]
set cap_mid [make_device cap_cmim w 12 l 12]
set cap_gate [make_device cap_cmim w 8 l 8]
set nmos_gate [make_device sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 0]
set pmos_gate [make_device sg13_lv_pmos w 4 l 0.13 nf 1 topc 0 botc 1 viasrc 100 viadrn 100 viagate 0]
set nmos_inverter [make_device sg13_lv_nmos w 0.3 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set pmos_inverter [make_device sg13_lv_pmos w 0.6 l 0.13 nf 1 topc 0 botc 0 viasrc 0 viadrn 100 viagate 0]
set nmos_switch [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 100 viadrn 0 viagate 0]
set pmos_switch [make_device sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 100 viagate 0]

load precharge

# placement helpers

# Return the column of strip index of a bank, counted outwards from the divider; the p side is
# on the left.
proc bank_x {index side} {
    return [mirror [expr {($index + 0.5) * $::strip_pitch}] $side]
}

# Place a resistor strip with its body's lower end on body_bottom.
proc place_strip {cell x length} {
    place_cell $cell $x [expr {$::body_bottom + $length / 2.0}]
}

proc head_y {length end} {
    if {$end eq "bottom"} {return [expr {$::body_bottom - $::head_offset}]}
    return [expr {$::body_bottom + $length + $::head_offset}]
}

# Join two heads at the same height in Metal1.
proc link_heads {x1 x2 y} {
    draw_box m1 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.15}]
}

# Join two heads over others in Metal2.
proc bridge_heads {x1 x2 y} {
    draw_via 1 $x1 $y
    draw_via 1 $x2 $y
    draw_box m2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

# Tie a dummy strip's heads to the rails above and below.
proc tie_dummy {x length} {
    set low [head_y $length bottom]
    set high [head_y $length top]
    draw_box m1 [expr {$x - 0.15}] $::bottom_rail_y [expr {$x + 0.15}] [expr {$low + 0.15}]
    draw_box m1 [expr {$x - 0.15}] [expr {$high - 0.15}] [expr {$x + 0.15}] $::row_rail_y
}

# Draw a serpentine of strips at the given columns, entering at the bottom of the first, and
# return the end at which it leaves.
proc serpentine {cell length columns} {
    set end top
    set previous ""
    foreach x $columns {
        place_strip $cell $x $length
        if {$previous ne ""} {
            link_heads $previous $x [head_y $length $end]
            set end [expr {$end eq "top" ? "bottom" : "top"}]
        }
        set previous $x
    }
    return $end
}

proc mirror {x side} {
    return [expr {$side eq "p" ? -$x : $x}]
}

# rails and ring

proc draw_ptap_rail {y} {
    draw_box m1 $::block_left [expr {$y - 0.3}] $::block_right [expr {$y + 0.3}]
    draw_box psd [expr {$::block_left + 0.3}] [expr {$y - 0.22}] [expr {$::block_right - 0.3}] [expr {$y + 0.22}]
    draw_box psc [expr {$::block_left + 0.5}] [expr {$y - 0.08}] [expr {$::block_right - 0.5}] [expr {$y + 0.08}]
}
draw_ptap_rail $bottom_rail_y
draw_ptap_rail $row_rail_y
foreach x [list -$edge_x $edge_x] {
    draw_box m1 [expr {$x - 0.3}] $bottom_rail_y [expr {$x + 0.3}] $row_rail_y
}

draw_box m1 $block_left [expr {$vddd_rail_y - 0.3}] $block_right [expr {$vddd_rail_y + 0.3}]
draw_box nsd [expr {$block_left + 0.3}] [expr {$vddd_rail_y - 0.22}] [expr {$block_right - 0.3}] [expr {$vddd_rail_y + 0.22}]
draw_box nsc [expr {$block_left + 0.5}] [expr {$vddd_rail_y - 0.08}] [expr {$block_right - 0.5}] [expr {$vddd_rail_y + 0.08}]
draw_box nwell $block_left $nwell_bottom $block_right $block_top

# divider

# The halves alternate in pairs (top half t, bottom half b: t b b t t b b t) between two dummies,
# so that both share one centroid. The top half runs 1 4 5 8 and the bottom half 7 6 3 2, counted
# from the left dummy, and mid is the top heads of 7 and 8.
set divider_x {}
for {set position 0} {$position < 10} {incr position} {
    set x [expr {($position - 4.5) * $strip_pitch}]
    lappend divider_x $x
    place_strip $rhigh_divider $x $divider_segment
}
set divider_low [head_y $divider_segment bottom]
set divider_high [head_y $divider_segment top]
proc divider_column {position} {return [lindex $::divider_x $position]}

bridge_heads [divider_column 1] [divider_column 4] $divider_low
link_heads [divider_column 4] [divider_column 5] $divider_high
bridge_heads [divider_column 5] [divider_column 8] $divider_low
link_heads [divider_column 7] [divider_column 8] $divider_high
link_heads [divider_column 7] [divider_column 6] $divider_low
bridge_heads [divider_column 6] [divider_column 3] $divider_high
link_heads [divider_column 3] [divider_column 2] $divider_low
tie_dummy [divider_column 0] $divider_segment
tie_dummy [divider_column 9] $divider_segment

# isolation and keeper serpentines, p side on the left and n side mirrored

# bank columns outwards from the divider: dummy, keeper, isolation, dummy
set keeper_first 6
set isolation_first [expr {$keeper_first + $keeper_count}]
set bank_last [expr {$isolation_first + $isolation_count}]
foreach side {p n} {
    set columns {}
    for {set i [expr {$bank_last - 1}]} {$i >= $isolation_first} {incr i -1} {lappend columns [bank_x $i $side]}
    set isolation_end [serpentine $rhigh_isolation $isolation_segment $columns]
    set isolation_last [lindex $columns end]
    set output_x($side) [lindex $columns 0]

    set columns {}
    for {set i [expr {$isolation_first - 1}]} {$i >= $keeper_first} {incr i -1} {lappend columns [bank_x $i $side]}
    set keeper_end [serpentine $rhigh_keeper $keeper_segment $columns]
    set keeper_last [lindex $columns end]
    if {$isolation_end ne "bottom" || $keeper_end ne "top"} {
        error "serpentines leave at $isolation_end and $keeper_end, expected bottom and top"
    }

    # gate-side node: the isolation's last bottom head meets the keeper's first
    set node_x($side) [expr {($isolation_last + [lindex $columns 0]) / 2.0}]
    link_heads $isolation_last [lindex $columns 0] [head_y $keeper_segment bottom]

    # keeper's far end on the mid corridor
    draw_stack 1 3 $keeper_last $mid_corridor_y

    # dummies at both ends of the bank
    place_strip $rhigh_isolation [bank_x $bank_last $side] $isolation_segment
    tie_dummy [bank_x $bank_last $side] $isolation_segment
    place_strip $rhigh_keeper [bank_x [expr {$keeper_first - 1}] $side] $keeper_segment
    tie_dummy [bank_x [expr {$keeper_first - 1}] $side] $keeper_segment
}

# mid corridor from keeper to keeper, with the divider's mid
set keeper_inner [bank_x $keeper_first n]
draw_box m3 [expr {-$keeper_inner - 0.2}] [expr {$mid_corridor_y - 0.15}] [expr {$keeper_inner + 0.2}] [expr {$mid_corridor_y + 0.15}]
set mid_x [expr {([divider_column 7] + [divider_column 8]) / 2.0}]
draw_via 1 $mid_x $divider_high
draw_box m2 [expr {$mid_x - 0.1}] $divider_high [expr {$mid_x + 0.1}] $mid_corridor_y
draw_via 2 $mid_x $mid_corridor_y

# outputs: the first isolation head down to the bottom edge in Metal2
foreach side {p n} name {outp outn} {
    set x $output_x($side)
    set y [head_y $isolation_segment bottom]
    draw_via 1 $x $y
    draw_box m2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y + 0.15}]
    label_port $name m2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}

# gate-side nodes: Metal2 up the bank to the corridor in Metal3
foreach side {p n} {
    set x $node_x($side)
    set y [head_y $keeper_segment bottom]
    draw_via 1 $x $y
    draw_box m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $gate_corridor_y
    draw_via 2 $x $gate_corridor_y
    set device_x [expr {[mirror $gate_x $side] + [mirror 0.255 $side]}]
    draw_box m3 [expr {min($x, $device_x) - 0.15}] [expr {$gate_corridor_y - 0.15}] [expr {max($x, $device_x) + 0.15}] [expr {$gate_corridor_y + 0.15}]
    draw_via 2 $device_x $gate_corridor_y
}

# transistor row

# Place an n device on ndiff_bottom and a p device under pdiff_top at column x, and return the
# heights of their gate contacts, the top of the n diffusion and the bottom of the p diffusion.
proc place_pair {nmos pmos x} {
    global extent ndiff_bottom pdiff_top
    set nshift [expr {$ndiff_bottom - [lindex $extent($nmos,ndiff) 1]}]
    set pshift [expr {$pdiff_top - [lindex $extent($pmos,pdiff) 3]}]
    place_cell $nmos $x $nshift
    place_cell $pmos $x $pshift
    set ngate ""
    set pgate ""
    if {[info exists extent($nmos,polycont)]} {
        set contact $extent($nmos,polycont)
        set ngate [expr {$nshift + ([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
    }
    if {[info exists extent($pmos,polycont)]} {
        set contact $extent($pmos,polycont)
        set pgate [expr {$pshift + ([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
    }
    return [list $ngate $pgate [expr {$ndiff_bottom + [lindex $extent($nmos,ndiff) 3] - [lindex $extent($nmos,ndiff) 1]}] [expr {$pdiff_top - [lindex $extent($pmos,pdiff) 3] + [lindex $extent($pmos,pdiff) 1]}]]
}

# Bring a gate contact out sideways in Metal1 to a via at x + reach, then run Metal2 to a height.
proc gate_out {x gate_y reach to_y} {
    set via_x [expr {$x + $reach}]
    draw_box m1 [expr {min($x, $via_x) - 0.13}] [expr {$gate_y - 0.105}] [expr {max($x, $via_x) + 0.13}] [expr {$gate_y + 0.105}]
    draw_via 1 $via_x $gate_y
    draw_box m2 [expr {$via_x - 0.1}] [expr {min($gate_y, $to_y)}] [expr {$via_x + 0.1}] [expr {max($gate_y, $to_y)}]
    return $via_x
}

proc track {net x} {
    draw_via 2 $x [dict get $::track_y $net]
}

# Tie a source strip to its rail in Metal1.
proc tie_source {x from_y rail_y} {
    draw_box m1 [expr {$x - 0.13}] [expr {min($from_y, $rail_y)}] [expr {$x + 0.13}] [expr {max($from_y, $rail_y)}]
}

# transmission gates: gate-side node outside, mid inside, mirrored
foreach side {p n} {
    set x [mirror $gate_x $side]
    lassign [place_pair $nmos_gate $pmos_gate $x] ngate pgate ntop pbottom
    set outer [expr {$x + [mirror 0.255 $side]}]
    set inner [expr {$x - [mirror 0.255 $side]}]
    draw_box m2 [expr {$outer - 0.1}] $gate_corridor_y [expr {$outer + 0.1}] [expr {$pbottom + 0.3}]
    draw_box m2 [expr {$inner - 0.1}] $mid_corridor_y [expr {$inner + 0.1}] [expr {$pbottom + 0.3}]
    set via_x [gate_out $x $ngate [expr {-[mirror $gate_reach $side]}] [dict get $track_y pre_en]]
    track pre_en $via_x
    set via_x [gate_out $x $pgate [mirror $gate_reach $side] [dict get $track_y preb]]
    track preb $via_x
}

# inverters: drain on the left in Metal2, source to the rails on the right, gates joined in poly
foreach {x input output} [list $div_inverter_x div_en divb $pre_inverter_x pre_en preb] {
    lassign [place_pair $nmos_inverter $pmos_inverter $x] ngate pgate ntop pbottom
    draw_box poly [expr {$x - 0.065}] [expr {$ngate + 0.05}] [expr {$x + 0.065}] [expr {$pbottom - 0.05}]
    tie_source [expr {$x + 0.255}] [expr {$ndiff_bottom + 0.2}] $row_rail_y
    tie_source [expr {$x + 0.255}] [expr {$pdiff_top - 0.2}] $vddd_rail_y

    # The small n drain takes its via below the gate contact, on Metal1 extended under the
    # diffusion, because the generator's drain via grows the Metal1 too close to that contact.
    set dx [expr {$x - 0.255}]
    draw_box m1 [expr {$dx - 0.13}] [expr {$ndiff_bottom - 0.2}] [expr {$dx + 0.13}] [expr {$ntop - 0.07}]
    draw_via 1 $dx $ndiff_bottom
    draw_box m2 [expr {$dx - 0.1}] $ndiff_bottom [expr {$dx + 0.1}] $pdiff_top
    track $output [expr {$x - 0.255}]
    set via_x [gate_out $x $ngate $gate_reach [dict get $track_y $input]]
    track $input $via_x
    set input_x($input) $via_x
}

# divider switches: separate gates, the n drain on the right and the p drain on the left
lassign [place_pair $nmos_switch $pmos_switch $switch_x] ngate pgate ntop pbottom
tie_source [expr {$switch_x - 0.255}] [expr {$ndiff_bottom + 0.2}] $row_rail_y
tie_source [expr {$switch_x + 0.255}] [expr {$pdiff_top - 0.2}] $vddd_rail_y
set via_x [gate_out $switch_x $ngate $gate_reach [dict get $track_y div_en]]
track div_en $via_x
set input_x(div_en) $via_x
set via_x [gate_out $switch_x $pgate [expr {-$gate_reach}] [dict get $track_y divb]]
track divb $via_x

# control tracks, each from its leftmost via to its rightmost
set track_span [dict create \
    pre_en [list [expr {-$gate_x + $gate_reach}] [expr {$gate_x - $gate_reach}]] \
    preb [list [expr {-$gate_x - $gate_reach}] [expr {$gate_x + $gate_reach}]] \
    div_en [list [expr {$switch_x + $gate_reach}] [expr {$div_inverter_x + $gate_reach}]] \
    divb [list [expr {$switch_x - $gate_reach}] [expr {$div_inverter_x - 0.255}]]]
dict for {net span} $track_span {
    set y [dict get $track_y $net]
    draw_box m3 [expr {[lindex $span 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $span 1] + 0.15}] [expr {$y + 0.15}]
}

# divider's top and bottom from the switches' drains, jogging to their heads below the row
set top_x [expr {$switch_x - 0.255}]
set bottom_x [expr {$switch_x + 0.255}]
set top_jog_y 25.0
set bottom_jog_y 26.0
foreach {x jog_y position to_y} [list $top_x $top_jog_y 1 $pdiff_top $bottom_x $bottom_jog_y 2 [expr {$ndiff_bottom + 0.5}]] {
    set head_x [divider_column $position]
    draw_box m2 [expr {$x - 0.1}] $jog_y [expr {$x + 0.1}] $to_y
    draw_box m2 [expr {min($x, $head_x) - 0.1}] [expr {$jog_y - 0.15}] [expr {max($x, $head_x) + 0.1}] [expr {$jog_y + 0.15}]
    draw_box m2 [expr {$head_x - 0.1}] $divider_high [expr {$head_x + 0.1}] [expr {$jog_y + 0.15}]
    draw_via 1 $head_x $divider_high
}

# capacitors over the bank: gate-side filters over the keepers, mid over the divider
set cap_y 16.0
set cap_mid_y 12.0
place_cell $cap_mid 0 $cap_mid_y
foreach side {p n} {
    set x [mirror 11.5 $side]
    place_cell $cap_gate $x $cap_y

    # bottom plates joined in Metal5 and taken to the row's vss rail
    draw_box m5 [expr {min($x, 0)}] [expr {$cap_y - 2}] [expr {max($x, 0)}] [expr {$cap_y - 1}]
    set tie_x [mirror 12.0 $side]
    draw_box m5 [expr {$tie_x - 0.5}] $cap_y [expr {$tie_x + 0.5}] [expr {$row_rail_y + 0.2}]
    draw_stack 1 5 $tie_x $row_rail_y

    # top plate to the gate-side node through TopMetal1
    set node $node_x($side)
    draw_stack 2 5 $node $cap_y
    draw_box m5 [expr {$node - 0.5}] [expr {$cap_y - 0.5}] [expr {$node + 0.5}] [expr {$cap_y + 0.5}]
    draw_box via5 [expr {$node - 0.31}] [expr {$cap_y - 0.31}] [expr {$node + 0.31}] [expr {$cap_y + 0.31}]
    draw_box m6 [expr {min($node, $x) - 0.8}] [expr {$cap_y - 1.0}] [expr {max($node, $x) + 0.8}] [expr {$cap_y + 1.0}]
}

# mid capacitor's top plate up to the mid corridor
draw_stack 3 5 0 $mid_corridor_y
draw_box m5 -0.5 [expr {$mid_corridor_y - 0.5}] 0.5 [expr {$mid_corridor_y + 0.5}]
draw_box via5 -0.31 [expr {$mid_corridor_y - 0.31}] 0.31 [expr {$mid_corridor_y + 0.31}]
draw_box m6 -1.0 $cap_mid_y 1.0 [expr {$mid_corridor_y + 1.0}]

# ports

foreach {net x} [list pre_en $input_x(pre_en) div_en $input_x(div_en)] {
    draw_box m2 [expr {$x - 0.15}] [dict get $track_y $net] [expr {$x + 0.15}] $block_top
    label_port $net m2 [expr {$x - 0.15}] [expr {$block_top - 0.5}] [expr {$x + 0.15}] $block_top
}
set vss_x -10.0
draw_via 1 $vss_x $row_rail_y
draw_box m2 [expr {$vss_x - 0.25}] $row_rail_y [expr {$vss_x + 0.25}] $block_top
label_port vss m2 [expr {$vss_x - 0.25}] [expr {$block_top - 0.5}] [expr {$vss_x + 0.25}] $block_top
label_port vddd m1 8.0 [expr {$vddd_rail_y - 0.3}] 10.0 [expr {$vddd_rail_y + 0.3}]

# write

write_layout precharge $outdir
quit -noprompt
