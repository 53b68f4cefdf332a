# clkbuf layout

source [file join [file dirname [info script]] draw.tcl]
set outdir [start_layout clkbuf 41 build/layout/clkbuf]

# Each chain is a strip drawn along x, vss rail at y = 0 and vddd rail at y = strip_height, and is
# placed turned a quarter left, so that its output end faces the slices at the top.

# strip cross-section, um
set strip_height 8.0
set ndiff_top 2.22
set pdiff_bottom 4.02
set nwell_bottom 3.71
set column_pitch 1.56
set first_column 3.2
set strip_end [expr {$first_column + 17 * $column_pitch + 1.0}]
set rail_overhang 2.8

# gate stubs: via1 beside each gate contact, in the column's own channel to the right
set stub_offset 0.77
set nstub_y 2.57
set pstub_y 3.67

# Metal3 tracks 0.3 um wide, local heights: four below the gap, one in it, six above
set out_tracks {4.3 4.85 5.4 5.95 6.5 7.05}

# Metal4 crossings, local x: four near the inputs (each switching line between two static
# ones), the enable links, and the gate buses g1 g3 and g0 g2 between vddd shields
set cross_ph2 0.5
set cross_clk_en 1.05
set cross_ph2b 1.6
set cross_en_r 2.15

proc column_x {index} {
    return [expr {$::first_column + ($index - 1) * $::column_pitch}]
}

set cross_en [column_x 7]
set cross_g [list]
foreach offset {1.7 3.1 5.9 7.3} {lappend cross_g [expr {[column_x 9] + $offset}]}
set cross_shield [list]
foreach offset {0.3 4.5 8.7} {lappend cross_shield [expr {[column_x 9] + $offset}]}

# devices

# Measure a generated device: diffusion, gate contact and the two source/drain contacts, in um.
proc measure_device {cell side} {
    global geometry
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $diff
    set geometry($cell,diff) [select bbox]
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area polycont
    set geometry($cell,contact) [select bbox]
    select clear
    box values ${x1}um ${y1}um 0um ${y2}um
    select area ${diff}c
    set geometry($cell,left) [select bbox]
    select clear
    box values 0um ${y1}um ${x2}um ${y2}um
    select area ${diff}c
    set geometry($cell,right) [select bbox]
    select clear
    load $::scratch_cell
}

# Return the cell of an nmos (contact on top) or a pmos (contact below, or none), and measure it
# once. The generator's own vias would leave small Metal2 islands on every tied terminal, so each
# line draws its own.
proc device {side width contact} {
    global geometry
    if {$side eq "n"} {
        set cell [make_device sg13_lv_nmos w $width l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    } else {
        set cell [make_device sg13_lv_pmos w $width l 0.13 nf 1 topc 0 botc $contact viasrc 0 viadrn 0 viagate 0]
    }
    if {![info exists geometry($cell,diff)]} {measure_device $cell $side}
    return $cell
}

set device_count 0

# drawing the strips

# Place one device with its diffusion against the gap; returns its two source/drain contacts
# {x bottom top}. The wiring in the gap expects the gate contact 0.22 um beyond the diffusion.
proc place_device {side width contact x} {
    global geometry ndiff_top pdiff_bottom current_strip
    set cell [device $side $width $contact]
    load $current_strip
    lassign $geometry($cell,diff) dx1 dy1 dx2 dy2
    if {$side eq "n"} {
        set y [expr {$ndiff_top - $dy2}]
        set expected [expr {$ndiff_top + 0.22}]
    } else {
        set y [expr {$pdiff_bottom - $dy1}]
        set expected [expr {$pdiff_bottom - 0.22}]
    }
    if {$side eq "n" || $contact} {
        lassign $geometry($cell,contact) gx1 gy1 gx2 gy2
        if {abs($y + ($gy1 + $gy2) / 2.0 - $expected) > 0.003} {
            error "$cell: gate contact at [expr {$y + ($gy1 + $gy2) / 2.0}] um, expected $expected um"
        }
    }
    place_cell $cell $x $y
    set terminals {}
    foreach end {left right} {
        lassign $geometry($cell,$end) cx1 cy1 cx2 cy2
        lappend terminals [list [expr {$x + ($cx1 + $cx2) / 2.0}] [expr {$y + $cy1}] [expr {$y + $cy2}]]
    }
    return $terminals
}

# Join one source or drain to its rail in Metal1.
proc tie_to_rail {terminal rail} {
    lassign $terminal x y1 y2
    if {$rail eq "vss"} {
        draw_box m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y1 + 0.1}]
    } else {
        draw_box m1 [expr {$x - 0.13}] [expr {$y2 - 0.1}] [expr {$x + 0.13}] $::strip_height
    }
}

# Draw a gate stub: Metal1 from the contact to a via1 in the column's channel.
proc gate_stub {x side} {
    global stub_offset nstub_y pstub_y
    set sx [expr {$x + $stub_offset}]
    if {$side eq "n"} {
        draw_box m1 [expr {$x - 0.13}] 2.42 [expr {$sx - 0.15}] 2.58
        draw_via 1 $sx $nstub_y
        return [list $sx $nstub_y]
    }
    draw_box m1 [expr {$x - 0.13}] 3.66 [expr {$sx - 0.15}] 3.82
    draw_via 1 $sx $pstub_y
    return [list $sx $pstub_y]
}

# Run Metal2 from a via1 up or down to a track and drop a via2 there. A short riser is as wide as
# its landings, because two landings closer than a spacing would leave a notch between them.
proc riser {x y height} {
    set half [expr {abs($height - $y) < 0.55 ? 0.15 : 0.1}]
    draw_box m2 [expr {$x - $half}] [expr {min($y, $height)}] [expr {$x + $half}] [expr {max($y, $height)}]
    draw_via 2 $x $height
}

# Draw a strip from its columns. Each column is {index style n_width n_left n_right p_width p_left
# p_right gate}. Style j joins both gates in poly, n and p have one device alone, and c and f are
# the latch's two columns whose gates cross: the pmos gate of c is the nmos gate of f in poly, and
# the nmos gate of c is the pmos gate of f in Metal1. tracks gives each net its heights, reach the
# span that a net's track must cover beyond its own connections, and solid the net whose tracks
# merge into one plate.
proc draw_strip {cell columns tracks reach {solid ""}} {
    global strip_height ndiff_top pdiff_bottom nwell_bottom rail_overhang strip_end current_strip
    set current_strip $cell
    load $cell
    array unset lines
    array unset stubs
    set previous {}

    foreach column $columns {
        lassign $column index style nw nl nr pw pl pr gate
        set x [column_x $index]
        set nterm {}
        set pterm {}

        # devices and gate poly
        if {$style ne "p"} {
            set nterm [place_device n $nw 1 $x]
        }
        if {$style ne "n"} {
            set pcontact [expr {$style in {p f} ? 1 : 0}]
            set pterm [place_device p $pw $pcontact $x]
        }
        if {$style eq "j"} {
            draw_box poly [expr {$x - 0.065}] 2.44 [expr {$x + 0.065}] [expr {$pdiff_bottom - 0.1}]
        }
        if {$style eq "c"} {
            set cross_x $x
        }
        if {$style eq "f"} {
            draw_box poly [expr {$cross_x - 0.065}] 3.15 [expr {$cross_x + 0.065}] [expr {$pdiff_bottom - 0.1}]
            draw_box poly [expr {$cross_x - 0.065}] 3.15 [expr {$x + 0.065}] 3.28
            draw_box poly [expr {$x - 0.065}] 2.44 [expr {$x + 0.065}] 3.28
            draw_box m1 [expr {$cross_x + 0.6}] 2.42 [expr {$cross_x + 0.8}] 3.88
            draw_box m1 [expr {$cross_x + 0.6}] 3.72 [expr {$x + 0.13}] 3.88
        }

        # gate stub
        if {$style eq "p"} {
            lappend stubs($gate) [gate_stub $x p]
        } else {
            lappend stubs($gate) [gate_stub $x n]
        }

        # series nodes joined to the column before in a Metal1 plate, which then needs no line
        set plated {}
        if {$previous ne "" && [lindex $previous 4] == $index - 1} {
            lassign $previous before_n before_p before_nr before_pr
            foreach here [list [lindex $nterm 0] [lindex $pterm 0]] there [list $before_n $before_p] net [list $nl $pl] net_before [list $before_nr $before_pr] {
                if {$here eq "" || $there eq "" || $net ne $net_before || $net in {vss vddd}} continue
                lassign $here hx hy1 hy2
                lassign $there tx ty1 ty2
                draw_box m1 $tx [expr {min($hy1, $ty1)}] $hx [expr {max($hy2, $ty2)}]
                lappend plated $here
            }
        }
        set previous [list [lindex $nterm 1] [lindex $pterm 1] $nr $pr $index]

        # sources and drains: rails, or lines up to the tracks. Each line's via1 keeps clear of the
        # gate contacts beside the gap.
        set sides [concat [expr {$nterm eq "" ? {} : {n n}}] [expr {$pterm eq "" ? {} : {p p}}]]
        set nets [concat [expr {$nterm eq "" ? {} : [list $nl $nr]}] [expr {$pterm eq "" ? {} : [list $pl $pr]}]]
        foreach terminal [concat $nterm $pterm] net $nets side $sides {
            if {$net in {vss vddd}} {
                tie_to_rail $terminal $net
            } elseif {$terminal ni $plated} {
                lassign $terminal tx ty1 ty2
                set ty [expr {($ty1 + $ty2) / 2.0}]
                if {$side eq "n"} {
                    set ty [expr {min($ty, $ndiff_top - 0.19)}]
                } else {
                    set ty [expr {max($ty, $pdiff_bottom + 0.19)}]
                }
                lappend lines($net) [list $tx $ty]
            }
        }
    }

    # lines and stubs to the tracks, then the tracks
    foreach {net heights} $tracks {
        set xs {}
        if {[dict exists $reach $net]} {set xs [dict get $reach $net]}
        set points {}
        if {[info exists lines($net)]} {
            foreach terminal $lines($net) {
                draw_via 1 {*}$terminal
                lappend points $terminal
            }
        }
        if {[info exists stubs($net)]} {set points [concat $points $stubs($net)]}
        foreach height $heights {
            foreach point $points {
                lassign $point x y
                riser $x $y $height
                lappend xs $x
            }
        }
        if {$xs eq ""} {error "$cell: net $net has no connection"}
        set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$net eq $solid} {
            draw_box m3 $x1 [expr {[lindex $heights 0] - 0.15}] $x2 [expr {[lindex $heights end] + 0.15}]
        } else {
            set half [expr {$net in $::narrow_nets ? 0.1 : 0.15}]
            foreach height $heights {
                draw_box m3 $x1 [expr {$height - $half}] $x2 [expr {$height + $half}]
            }
        }
    }

    # rails, ties and well
    set x1 [expr {-$rail_overhang}]
    set x2 [expr {$strip_end + $rail_overhang}]
    draw_box m1 $x1 -0.3 $x2 0.3
    draw_box psd $x1 -0.22 $x2 0.22
    draw_box psc [expr {$x1 + 0.3}] -0.08 [expr {$x2 - 0.3}] 0.08
    draw_box m1 $x1 [expr {$strip_height - 0.3}] $x2 [expr {$strip_height + 0.3}]
    draw_box nsd [expr {$x1 + 0.3}] [expr {$strip_height - 0.22}] [expr {$x2 - 0.3}] [expr {$strip_height + 0.22}]
    draw_box nsc [expr {$x1 + 0.5}] [expr {$strip_height - 0.08}] [expr {$x2 - 0.5}] [expr {$strip_height + 0.08}]
    draw_box nwell $x1 $nwell_bottom $x2 [expr {$strip_height + 0.5}]
}

# strips

# Latch columns, shared by the phase strips and the retiming latch: input stack, the crossed
# input and keeper gates, keeper, clear and the latch's output inverter.
proc latch_columns {ph phb enable_in cleared enable_out} {
    return [list \
        [list 2 j 0.4 vss lna 0.8 vddd lpa $enable_in] \
        [list 3 c 0.4 lna $cleared 0.8 lpa $cleared $phb] \
        [list 4 f 0.15 $cleared lnb 0.3 $cleared lpb $ph] \
        [list 5 j 0.15 lnb vss 0.3 lpb vddd $enable_out] \
        [list 6 p 0 {} {} 1.0 vddd $cleared clk_en] \
        [list 7 j 0.6 $enable_out vss 1.2 $enable_out vddd $cleared]]
}

# phase strip: ph_b inverter, enable latch, NAND2, five-stage buffer
set phase_columns [concat \
    [list [list 1 j 0.3 phb vss 0.6 phb vddd ph]] \
    [latch_columns ph phb enp lb en] \
    [list \
        [list 8 j 1.2 vss gs 1.2 vddd g en] \
        [list 9 j 1.2 gs g 1.2 g vddd ph] \
        [list 10 j 0.5 b1 vss 1.0 b1 vddd g] \
        [list 11 j 0.5 b2 vss 1.0 b2 vddd b1] \
        [list 12 j 0.7 b3 vss 1.4 b3 vddd b2] \
        [list 13 j 1.0 b4 vss 2.0 b4 vddd b3] \
        [list 14 j 1.0 b4 vss 2.0 b4 vddd b3]]]
for {set index 15} {$index <= 18} {incr index} {
    lappend phase_columns [list $index j 1.5 out vss 3.0 out vddd b4]
}
set phase_tracks [list ph 0.5 phb 1.05 lb 2.15 g 3.12 en 4.3 enp 5.4 clk_en 6.5 \
    b1 1.05 b2 1.6 b3 1.05 b4 1.6 out $out_tracks]
set phase_reach [list ph 0 phb $cross_ph2b en $cross_en enp [list $cross_en_r $cross_en] \
    clk_en $cross_clk_en g $cross_g out $strip_end]

# clock strip: NAND2 of two gated phases with its nmos stack split in reversed halves, two drivers
set clock_columns [list \
    [list 6 j 0.7 vss cis 1.4 vddd c1 gb] \
    [list 7 j 0.7 cis c1 1.4 c1 vddd ga] \
    [list 8 n 0.7 c1 cit 0 {} {} gb] \
    [list 9 n 0.7 cit vss 0 {} {} ga] \
    [list 10 j 1.0 c2 vss 2.0 c2 vddd c1] \
    [list 11 j 1.0 c2 vss 2.0 c2 vddd c1]]
for {set index 15} {$index <= 18} {incr index} {
    lappend clock_columns [list $index j 1.5 out vss 3.0 out vddd c2]
}
set clock_tracks [list ga 5.4 gb 5.95 c1 3.12 c2 1.05 out $out_tracks]
set clock_reach [list ga [concat [expr {[column_x 6] + $stub_offset}] $cross_g] gb $cross_g out $strip_end]

# retiming latch and sleep buffer: ph2_b takes the place of ph and ph2 that of ph_b
set misc_columns [concat [latch_columns ph2b ph2 clk_en lr en_r] [list \
    [list 16 j 0.15 s1 vss 0.3 s1 vddd clk_en] \
    [list 17 j 0.3 s2 vss 0.6 s2 vddd s1] \
    [list 18 j 0.8 out vss 1.5 out vddd s2]]]
set misc_tracks [list ph2b 0.5 ph2 1.05 lr 2.15 en_r 4.3 clk_en 6.5 s1 1.05 s2 1.6 out $out_tracks]
set misc_reach [list ph2b $cross_ph2b ph2 $cross_ph2 en_r $cross_en_r clk_en 0 out $strip_end]

# Narrow the tracks of the gate nets and the buffers' inner nodes, whose own load is small.
set narrow_nets {g ga gb b1 b2 b3 b4 c1 c2}
draw_strip clkbuf_phase $phase_columns $phase_tracks $phase_reach out
draw_strip clkbuf_clock $clock_columns $clock_tracks $clock_reach out
draw_strip clkbuf_misc $misc_columns $misc_tracks $misc_reach out

# top cell

load clkbuf

# strips left to right: clk_q, the four phases, clk_i, then the retiming latch and sleep buffer
set strip_pitch 9.2
set strips {clkbuf_clock clkbuf_phase clkbuf_phase clkbuf_phase clkbuf_phase clkbuf_clock clkbuf_misc}
set base_x [expr {$strip_height + 1.0}]
set base_y 3.2
set index 0
foreach strip $strips {
    set strip_x($index) [expr {$base_x + $index * $strip_pitch}]
    place_cell $strip $strip_x($index) $base_y 270
    incr index
}
set strip_count $index
set phase_strip {1 2 3 4}
set clock_q 0
set clock_i 5
set misc 6

# top-cell point of a strip's local point
proc top_x {strip y} {return [expr {$::strip_x($strip) - $y}]}
proc top_y {x} {return [expr {$::base_y + $x}]}

# Metal4 crossings: each joins the listed tracks {strip height} along one local x
proc crossing {x landings {span ""} {half 0.15}} {
    set y [top_y $x]
    set xs {}
    foreach landing $landings {
        lassign $landing strip height
        set point [top_x $strip $height]
        draw_via 3 $point $y
        lappend xs $point
    }
    if {$span ne ""} {
        draw_box m4 [lindex $span 0] [expr {$y - $half}] [lindex $span 1] [expr {$y + $half}]
    } else {
        draw_box m4 [expr {[::tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - $half}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + $half}]
    }
}

# Gate buses, thin and far apart, because each g node drives its own chain as well. They are cut
# to the length of the longest, g2, so that every g node carries the same wire. A gate bus beside
# the bus of the next phase would slow both edges that meet at their slot boundary, so g1 runs
# beside g3 and g0 beside g2, each pair between vddd shields.
set bus_length [expr {[top_x 3 3.12] - [top_x $clock_q 5.95]}]
foreach x $cross_g landings [list \
    [list [list 2 3.12] [list $clock_i 5.4]] \
    [list [list 4 3.12] [list $clock_i 5.95]] \
    [list [list 1 3.12] [list $clock_q 5.4]] \
    [list [list 3 3.12] [list $clock_q 5.95]]] {
    lassign [lindex $landings 1] strip height
    set end [top_x $strip $height]
    if {$strip == $clock_q} {
        set span [list $end [expr {$end + $bus_length}]]
    } else {
        set span [list [expr {$end - $bus_length}] $end]
    }
    crossing $x $landings $span 0.1
}
foreach x $cross_shield {
    set y [top_y $x]
    draw_box m4 [expr {[top_x $clock_q $strip_height] - 0.2}] [expr {$y - 0.1}] [expr {[top_x $clock_i 5.4] + 0.2}] [expr {$y + 0.1}]
    for {set strip $clock_q} {$strip <= $clock_i} {incr strip} {
        draw_stack 1 3 [top_x $strip $strip_height] $y
        draw_via 3 [top_x $strip $strip_height] $y
    }
}

# enable chain, retiming latch to phase 0, then phase to phase
crossing $cross_en_r [list [list $misc 4.3] [list 1 5.4]]
foreach strip {1 2 3} {
    crossing $cross_en [list [list $strip 4.3] [list [expr {$strip + 1}] 5.4]]
}

# clk_en to every latch, ph2 and ph2_b to the retiming latch
set landings [list [list $misc 6.5]]
foreach strip $phase_strip {lappend landings [list $strip 6.5]}
crossing $cross_clk_en $landings
crossing $cross_ph2 [list [list 3 0.5] [list $misc 1.05]]
crossing $cross_ph2b [list [list 3 1.05] [list $misc 0.5]]

# supply straps across the rail ends, vss outer and vddd inner, at both ends
set left_edge [expr {[top_x 0 $strip_height] - 1.0}]
set right_edge [expr {$strip_x([expr {$strip_count - 1}]) + 1.0}]
foreach {net local} [list vss -2.2 vddd -1.0 vddd [expr {$strip_end + 1.0}] vss [expr {$strip_end + 2.2}]] {
    set y [top_y $local]
    draw_box m2 $left_edge [expr {$y - 0.4}] $right_edge [expr {$y + 0.4}]
    for {set strip 0} {$strip < $strip_count} {incr strip} {
        set x [top_x $strip [expr {$net eq "vss" ? 0 : $strip_height}]]
        draw_via 1 $x [expr {$y - 0.25}]
        draw_via 1 $x [expr {$y + 0.25}]
    }
}
label_port vss m2 $left_edge [expr {[top_y -2.2] - 0.4}] [expr {$left_edge + 1}] [expr {[top_y -2.2] + 0.4}]
label_port vddd m2 $left_edge [expr {[top_y -1.0] - 0.4}] [expr {$left_edge + 1}] [expr {[top_y -1.0] + 0.4}]

# inputs leave through the bottom edge in Metal3
foreach strip $phase_strip phase {0 1 2 3} {
    set x [top_x $strip 0.5]
    draw_box m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [top_y 0.1]
    label_port ph$phase m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}
set x [top_x $misc 6.5]
draw_box m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [top_y 0.1]
label_port clk_en m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5

# outputs

# The tap slices' Metal4 tracks, x within a tile. Each output leaves the top edge straight below
# its track, in Metal4 like the track.
set slice_tracks {clk_i 3.15 clk_q 4.65 sleep 9.15 p0 18.15 p1 21.15 p2 24.15 p3 27.15}

# Each driver's plate carries a riser in Metal4 up to the fan above the supply straps, where a
# Metal5 line runs across to the output's own track.
set out_middle [expr {([lindex $out_tracks 0] + [lindex $out_tracks end]) / 2.0}]
foreach strip {0 1 2 3 4 5 6} name {clk_q p0 p1 p2 p3 clk_i sleep} {
    set riser($name) [top_x $strip $out_middle]
}

# Place the column so that the midpoint of the two clock risers stands over the midpoint of the
# two clock tracks. clk_q then runs right and clk_i left by the same length.
set slice_left [expr {($riser(clk_q) + $riser(clk_i) - [dict get $slice_tracks clk_q] - [dict get $slice_tracks clk_i]) / 2.0}]
set slice_left [expr {round($slice_left / 0.005) * 0.005}]
dict for {name x} $slice_tracks {
    set target($name) [expr {$slice_left + $x}]
}

# Pad the shorter lines of each matched group to its longest with a stub beyond the riser, so that
# every phase line carries the same wire and so do both clocks.
foreach group {{p0 p1 p2 p3} {clk_i clk_q} {sleep}} {
    set longest 0
    foreach name $group {
        set longest [expr {max($longest, abs($target($name) - $riser($name)))}]
    }
    foreach name $group {
        set stub($name) [expr {$longest - abs($target($name) - $riser($name))}]
    }
}

# Fan levels bottom to top, each between two vss shields. A riser that stands near another line's
# track must end below that track's level: clk_i's riser under p3's and p3's under p0's.
set fan_order {clk_i p3 p2 p1 p0 clk_q sleep}
set line_width 0.4
set shield_width 0.3

# Keep 0.5 um to the shields. At 0.35 um each phase line carried 2.2 fF more.
set fan_gap 0.5
set level_pitch [expr {$shield_width + $line_width + 2 * $fan_gap}]
set fan_bottom [expr {[top_y [expr {$strip_end + 2.2}]] + 0.4}]
proc shield_y {index} {
    return [expr {$::fan_bottom + 0.5 + $index * $::level_pitch}]
}
set index 0
foreach name $fan_order {
    set level($name) [expr {[shield_y $index] + $level_pitch / 2.0}]
    incr index
}
set shield_count [expr {$index + 1}]
set block_top [expr {[shield_y [expr {$shield_count - 1}]] + $shield_width / 2.0 + 0.5}]

# Draw each line: vias from the plate, riser, Metal5 run with its stub, and the vertical to the top
# edge. Each corner carries two via4 on a short Metal4 foot along the run.
set plate_top [top_y [expr {$strip_end + 0.15}]]
set half [expr {$line_width / 2.0}]
set metal4 {}
foreach name $fan_order {
    set x $riser($name)
    set t $target($name)
    set y $level($name)
    set direction [expr {$t >= $x ? 1 : -1}]
    set foot [expr {0.41 * $direction}]

    foreach offset {0.3 0.71 1.12} {
        draw_via 3 $x [expr {$plate_top - $offset}]
    }
    set riser_bottom [expr {$plate_top - 1.27}]
    draw_box m4 [expr {$x - $half}] $riser_bottom [expr {$x + $half}] [expr {$y + $half}]
    lappend metal4 [list $name [expr {$x - $half}] $riser_bottom [expr {$x + $half}] [expr {$y + $half}]]

    draw_box m4 [expr {$t - $half}] [expr {$y - $half}] [expr {$t + $half}] $block_top
    lappend metal4 [list $name [expr {$t - $half}] [expr {$y - $half}] [expr {$t + $half}] $block_top]

    foreach corner [list $x [expr {$t - $foot}]] {
        set x1 [expr {min($corner, $corner + $foot) - $half}]
        set x2 [expr {max($corner, $corner + $foot) + $half}]
        draw_box m4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        lappend metal4 [list $name $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        draw_via 4 $corner $y
        draw_via 4 [expr {$corner + $foot}] $y
    }

    set far [expr {$x - $direction * $stub($name)}]
    draw_box m5 [expr {min($far, $t) - $half}] [expr {$y - $half}] [expr {max($far, $t) + $half}] [expr {$y + $half}]
    label_port $name m4 [expr {$t - $half}] [expr {$block_top - 0.5}] [expr {$t + $half}] $block_top
}

# Tie the shields to the upper vss strap through a spine in Metal4 at each side.
set strap_y [top_y [expr {$strip_end + 2.2}]]
set spines [list [expr {$left_edge + 0.5}] [expr {$right_edge - 0.5}]]
foreach x $spines {
    draw_stack 2 4 $x $strap_y
    set top [expr {[shield_y [expr {$shield_count - 1}]] + $shield_width / 2.0}]
    draw_box m4 [expr {$x - 0.2}] [expr {$strap_y - 0.2}] [expr {$x + 0.2}] $top
    lappend metal4 [list vss [expr {$x - 0.2}] [expr {$strap_y - 0.2}] [expr {$x + 0.2}] $top]
}
for {set index 0} {$index < $shield_count} {incr index} {
    set y [shield_y $index]
    draw_box m5 [expr {[lindex $spines 0] - 0.2}] [expr {$y - $shield_width / 2.0}] [expr {[lindex $spines 1] + 0.2}] [expr {$y + $shield_width / 2.0}]
    foreach x $spines {draw_via 4 $x $y}
}

# check the Metal4 of different nets against each other
foreach a $metal4 {
    foreach b $metal4 {
        lassign $a na ax1 ay1 ax2 ay2
        lassign $b nb bx1 by1 bx2 by2
        if {$na eq $nb} continue
        if {$ax1 < $bx2 + 0.25 && $bx1 < $ax2 + 0.25 && $ay1 < $by2 + 0.25 && $by1 < $ay2 + 0.25} {
            error "Metal4 of $na meets $nb"
        }
    }
}

# report the outputs and the placement
puts "clkbuf: slice column's left edge at x [format %.3f $slice_left]"
foreach name $fan_order {
    puts "clkbuf: pin $name Metal4 top edge x [format %.3f $target($name)], run [format %.2f [expr {abs($target($name) - $riser($name))}]] um, stub [format %.2f $stub($name)] um"
}

# write

write_layout clkbuf $outdir
quit -noprompt
