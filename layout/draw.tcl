# Drawing procedures shared by the layout scripts

# Each script calls start_layout first, which also names scratch_cell, the cell in which
# make_device generates devices.

# Fix Magic's seed, which names the generated cells, so that every run writes the same GDS, and
# return the output folder, made from the project root.
proc start_layout {top seed folder} {
    random seed $seed
    drc off
    snap internal
    set ::scratch_cell ${top}_scratch
    file mkdir $folder
    return [file normalize $folder]
}

# Write every cell into the output folder and the top cell as GDS.
proc write_layout {top outdir} {
    load $top
    select top cell
    puts "$top: [box values]"
    cellname delete $::scratch_cell
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} {cellname filepath $cell $outdir}
    }
    writeall force
    gds write $outdir/$top.gds
}

proc draw_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place_cell {name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orient child 0 0 parent ${x}um ${y}um
    }
}

# Paint one via with a square landing on both metals; Magic cuts 0.19 um inside the 0.2 um box.
# A landing that no wire extends must be 0.4 um for the least metal area.
proc draw_via {level x y {pad 0.3}} {
    set lower [list 0 m1 m2 m3 m4]
    set upper [list 0 m2 m3 m4 m5]
    set half [expr {$pad / 2.0}]
    draw_box [lindex $lower $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw_box [lindex $upper $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw_stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        draw_via $level $x $y 0.4
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Return the bounding box of one layer in a generated device, in um, and go back to the
# scratch cell.
proc layer_box {cell layer} {
    load $cell
    select top cell
    set whole [box values]
    select clear
    box values {*}$whole
    select area $layer
    set found [select bbox]
    select clear
    load $::scratch_cell
    return $found
}

# Generate one device in a scratch cell and return the name of its cell.
proc make_device {device args} {
    global device_count device_cell extent
    set key "$device $args"
    if {[info exists device_cell($key)]} {return $device_cell($key)}
    incr device_count
    load $::scratch_cell
    box values 0 0 0 0
    set before [cellname list children $::scratch_cell]
    magic::gencell sg13g2::$device device$device_count {*}$args
    foreach child [cellname list children $::scratch_cell] {
        if {[lsearch $before $child] < 0} {
            set device_cell($key) $child
            foreach layer {ndiff pdiff polycont} {
                catch {set extent($child,$layer) [layer_box $child $layer]}
            }
            return $child
        }
    }
    error "no cell generated for $device $args"
}
