# chopamp_rfb layout generator

# Magic stays at its prompt after a script error, so every error ends the run here.
proc fail {message} {
    puts stderr "chopamp_rfb: $message"
    exit 1
}

# parameters from pirto layout-params
if {[catch {source $env(PIRTO_PARAMS)} message]} {
    fail $message
}
set out $env(PIRTO_OUT)

# array pitch, head pads of the kit's unit and routing tracks, in um
set unit_width $rfb(unit_width_um)
set unit_height [expr {$rfb(unit_length_um) + 4.16}]
set pitch_x [expr {$unit_width + 0.48}]
set pitch_y [expr {$unit_height + 1.0}]
set pad_x1 0.02
set pad_x2 [expr {$unit_width - 0.02}]
set pad_inset 0.06
set pad_length 2.045
set track_a 0.8
set track_b 1.8
set track_pin 2.8
set ring_gap 3.8
set ring_side_gap 2.5
set ring_width 1.2
set pin_reach 2.0

set rows $rfb(rows)
set per_string $rfb(columns_per_string)
set centre $per_string
set last_column [expr {2 * $per_string}]

# Metal3 lines in the centre column, as x ranges from its left edge. The
# lines that carry the R1 current are wide, because 15 Ohm of wire and vias
# in series with R1 already moves the gain by 0.04 dB.
array set centre_line {
    VINP {0.15 3.0} SUMP {0.15 1.75} VSS {2.3 2.9} SUMM {3.4 5.58} VINM {3.4 5.58}
}

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc column_x {column} {
    global pitch_x
    return [expr {($column + 1) * $pitch_x}]
}

proc column_mid {column} {
    global unit_width
    return [expr {[column_x $column] + $unit_width / 2.0}]
}

proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

# y range of a unit's head pad, side is top or bottom
proc pad_range {row side} {
    global unit_height pad_inset pad_length
    set y [row_y $row]
    if {$side eq "bottom"} {
        return [list [expr {$y + $pad_inset}] [expr {$y + $pad_inset + $pad_length}]]
    }
    return [list [expr {$y + $unit_height - $pad_inset - $pad_length}] \
        [expr {$y + $unit_height - $pad_inset}]]
}

proc pad_mid {row side} {
    lassign [pad_range $row $side] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# y of a margin track, counted outwards from the outer pad edge
proc margin_y {side offset} {
    global rows
    if {$side eq "top"} {
        return [expr {[lindex [pad_range [expr {$rows - 1}] top] 1] + $offset}]
    }
    return [expr {[lindex [pad_range 0 bottom] 0] - $offset}]
}

# Vias are painted 0.15 um inside their metal, because Magic places the cuts
# with too little metal2 enclosure when via and metal are the same box.
proc via_stack {x1 y1 x2 y2 top_layer} {
    set vx1 [expr {$x1 + 0.15}]
    set vy1 [expr {$y1 + 0.15}]
    set vx2 [expr {$x2 - 0.15}]
    set vy2 [expr {$y2 - 0.15}]
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 $vx1 $vy1 $vx2 $vy2
    if {$top_layer eq "metal3"} {
        rect metal3 $x1 $y1 $x2 $y2
        rect via2 $vx1 $vy1 $vx2 $vy2
    }
}

proc via_square {x y top_layer} {
    via_stack [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}] $top_layer
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {
        lassign [list $x2 $x1] x1 x2
    }
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc make_unit_cell {} {
    global rfb
    box 0 0 0 0
    magic::gencell sky130::$rfb(unit) scratch_unit w $rfb(unit_width_um) l $rfb(unit_length_um) \
        m 1 nx 1 guard 0 full_metal 1
    set unit [lindex [cellname list children chopamp_rfb] 0]
    select cell scratch_unit
    delete
    return $unit
}

# role of each slot: P or M for the R2 strings, R1P, R1M or dummy
proc slot_role {row column} {
    global centre last_column rows
    if {$column < 0 || $column > $last_column} {
        return dummy
    }
    if {$column == $centre} {
        if {$row == $rows / 2 - 1} {
            return R1P
        }
        if {$row == $rows / 2 + 1} {
            return R1M
        }
        return dummy
    }
    if {$column % 2 == 0} {
        return P
    }
    return M
}

proc place_units {unit} {
    global rows last_column
    for {set row 0} {$row < $rows} {incr row} {
        for {set column -1} {$column <= $last_column + 1} {incr column} {
            box [fmt [column_x $column]]um [fmt [row_y $row]]um \
                [fmt [column_x $column]]um [fmt [row_y $row]]um
            getcell $unit
            identify unit_r${row}_c[expr {$column + 1}]
        }
    }
}

# column order of each R2 string, P from the left and M from the right
proc string_columns {name} {
    global per_string centre last_column
    set columns {}
    if {$name eq "P"} {
        for {set column 0} {$column <= $last_column} {incr column 2} {
            if {$column != $centre} {
                lappend columns $column
            }
        }
        return $columns
    }
    for {set column [expr {$last_column - 1}]} {$column > 0} {incr column -2} {
        lappend columns $column
    }
    return $columns
}

# side where a string leaves its k-th column, P entering at the top and M at the bottom
proc exit_side {name index} {
    set odd [expr {$index % 2}]
    if {$name eq "P"} {
        return [expr {$odd ? "top" : "bottom"}]
    }
    return [expr {$odd ? "bottom" : "top"}]
}

proc strap_columns {links} {
    global rows last_column pad_x1 pad_x2 unit_height pad_inset
    for {set column 0} {$column <= $last_column} {incr column} {
        set role [slot_role 0 $column]
        if {$role ne "P" && $role ne "M"} {
            continue
        }
        set x [column_x $column]
        for {set row 0} {$row < $rows - 1} {incr row} {
            set y1 [lindex [pad_range $row top] 0]
            set y2 [lindex [pad_range [expr {$row + 1}] bottom] 1]
            rect metal1 [expr {$x + $pad_x1}] $y1 [expr {$x + $pad_x2}] $y2
            set gap1 [expr {[row_y $row] + $unit_height - $pad_inset}]
            set gap2 [expr {[row_y [expr {$row + 1}]] + $pad_inset}]
            puts $links [format "R2%s\t%d\t%d\t%s\t%s\t%s\t%s" $role $column $row \
                [fmt [expr {$x + $pad_x1}]] [fmt $gap1] [fmt [expr {$x + $pad_x2}]] [fmt $gap2]]
        }
    }
}

# link one column of a string to the next across a margin
proc link_columns {name from to side} {
    global rows track_a track_b
    set row [expr {$side eq "top" ? $rows - 1 : 0}]
    set pad_y [pad_mid $row $side]
    set edge [lindex [pad_range $row $side] [expr {$side eq "top" ? 1 : 0}]]
    if {$name eq "P"} {
        set y [margin_y $side $track_a]
        foreach column [list $from $to] {
            vertical metal1 [column_mid $column] $edge $y 0.8
        }
        horizontal metal1 $y [column_mid $from] [column_mid $to] 0.5
        return
    }
    set y [margin_y $side $track_b]
    foreach column [list $from $to] {
        via_square [column_mid $column] $pad_y metal2
        vertical metal2 [column_mid $column] $pad_y $y 0.6
    }
    horizontal metal2 $y [column_mid $from] [column_mid $to] 0.5
}

proc route_strings {} {
    foreach name {P M} {
        set columns [string_columns $name]
        for {set index 0} {$index < [llength $columns] - 1} {incr index} {
            link_columns $name [lindex $columns $index] [lindex $columns [expr {$index + 1}]] \
                [exit_side $name $index]
        }
    }
}

proc ring_box {} {
    global last_column unit_width ring_gap ring_side_gap
    set x1 [expr {[column_x -1] - $ring_side_gap}]
    set x2 [expr {[column_x [expr {$last_column + 1}]] + $unit_width + $ring_side_gap}]
    return [list $x1 [margin_y bottom $ring_gap] $x2 [margin_y top $ring_gap]]
}

# metal3 line from a head pad to a margin track or past the ring
proc pin_line {x row side y_end} {
    via_square $x [pad_mid $row $side] metal3
    vertical metal3 $x [pad_mid $row $side] $y_end 0.6
}

# wide metal3 line in the centre column, with a via array over the head pad
proc centre_line {name row side y_end} {
    global centre centre_line
    lassign $centre_line($name) offset1 offset2
    set x1 [expr {[column_x $centre] + $offset1}]
    set x2 [expr {[column_x $centre] + $offset2}]
    set y [pad_mid $row $side]
    via_stack $x1 [expr {$y - 0.75}] $x2 [expr {$y + 0.75}] metal3
    if {$y_end < $y} {
        rect metal3 $x1 $y_end $x2 $y
    } else {
        rect metal3 $x1 $y $x2 $y_end
    }
    return [list [expr {($x1 + $x2) / 2.0}] $y]
}

proc route_centre_column {} {
    global rows centre centre_line track_pin ring_gap ring_width pin_reach pad_x1
    set x [column_x $centre]
    set below [expr {$rows / 2 - 1}]
    set middle [expr {$rows / 2}]
    set above [expr {$rows / 2 + 1}]
    set pin_top [margin_y top [expr {$ring_gap + $ring_width + $pin_reach}]]
    set pin_bottom [margin_y bottom [expr {$ring_gap + $ring_width + $pin_reach}]]
    set ring_top [margin_y top [expr {$ring_gap + $ring_width / 2.0}]]

    # input units R1
    centre_line VINP $below bottom $pin_bottom
    centre_line SUMP $below top [expr {[margin_y top $track_pin] + 0.3}]
    centre_line SUMM $above bottom [expr {[margin_y bottom $track_pin] - 0.3}]
    centre_line VINM $above top $pin_top

    # dummies below R1P, tied down to the ring
    set strap_x1 [expr {$x + $pad_x1}]
    set strap_x2 [expr {$x + $pad_x1 + 1.0}]
    set y_top [lindex [pad_range [expr {$below - 1}] top] 1]
    rect metal1 $strap_x1 [margin_y bottom [expr {$ring_gap + 0.2}]] $strap_x2 $y_top

    # dummy between R1P and R1M, and dummies above R1M, tied up to the ring
    rect metal1 $strap_x1 [lindex [pad_range $middle bottom] 0] $strap_x2 \
        [lindex [pad_range $middle top] 1]
    rect metal1 $strap_x1 [lindex [pad_range [expr {$above + 1}] bottom] 0] $strap_x2 \
        [lindex [pad_range [expr {$rows - 1}] top] 1]
    centre_line VSS $middle top $ring_top
    lassign $centre_line(VSS) offset1 offset2
    set vss_x [expr {$x + ($offset1 + $offset2) / 2.0}]
    via_square $vss_x [pad_mid [expr {$rows - 1}] top] metal3
    via_square $vss_x $ring_top metal3
}

# summing nodes to the first column of each string, outputs from the last
proc route_pins {} {
    global centre centre_line track_pin ring_gap ring_width pin_reach rows
    set x [column_x $centre]
    set pin_top [margin_y top [expr {$ring_gap + $ring_width + $pin_reach}]]
    set pin_bottom [margin_y bottom [expr {$ring_gap + $ring_width + $pin_reach}]]
    set top_row [expr {$rows - 1}]

    set first_p [lindex [string_columns P] 0]
    set y [margin_y top $track_pin]
    lassign $centre_line(SUMP) offset1 offset2
    horizontal metal3 $y [expr {$x + $offset1 + 0.3}] [column_mid $first_p] 0.6
    pin_line [column_mid $first_p] $top_row top $y

    set first_m [lindex [string_columns M] 0]
    set y [margin_y bottom $track_pin]
    lassign $centre_line(SUMM) offset1 offset2
    horizontal metal3 $y [expr {$x + $offset2 - 0.3}] [column_mid $first_m] 0.6
    pin_line [column_mid $first_m] 0 bottom $y

    pin_line [column_mid [lindex [string_columns P] end]] $top_row top $pin_top
    pin_line [column_mid [lindex [string_columns M] end]] 0 bottom $pin_bottom
}

proc tie_end_dummies {} {
    global last_column ring_gap
    foreach column [list -1 [expr {$last_column + 1}]] {
        vertical metal1 [column_mid $column] [margin_y bottom [expr {$ring_gap + 0.2}]] \
            [margin_y top [expr {$ring_gap + 0.2}]] 1.0
    }
}

proc draw_guard_ring {} {
    global ring_width
    lassign [ring_box] x1 y1 x2 y2
    set outer [list [expr {$x1 - $ring_width}] [expr {$y1 - $ring_width}] \
        [expr {$x2 + $ring_width}] [expr {$y2 + $ring_width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]]
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        rect psd $sx1 $sy1 $sx2 $sy2
        rect locali $sx1 $sy1 $sx2 $sy2
        rect metal1 $sx1 $sy1 $sx2 $sy2
    }

    # contacts in the middle of each side
    set inset [expr {($ring_width - 0.4) / 2.0}]
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        set cx1 [expr {$sx1 + $inset}]
        set cy1 [expr {$sy1 + $inset}]
        set cx2 [expr {$sx2 - $inset}]
        set cy2 [expr {$sy2 - $inset}]
        rect psc $cx1 $cy1 $cx2 $cy2
        rect mcon $cx1 $cy1 $cx2 $cy2
    }
}

proc label_box {name layer x y index} {
    box [fmt [expr {$x - 0.3}]]um [fmt [expr {$y - 0.3}]]um [fmt [expr {$x + 0.3}]]um [fmt [expr {$y + 0.3}]]um
    label $name c $layer
    port make $index
}

proc centre_mid {name} {
    global centre centre_line
    lassign $centre_line($name) offset1 offset2
    return [expr {[column_x $centre] + ($offset1 + $offset2) / 2.0}]
}

# Ports in the schematic's order. SUMP and SUMM are labelled on the R1 head,
# so that the wire to the string counts in R2, where it is 100 times less
# visible than in R1; the amplifier input lands there from metal4.
proc label_pins {} {
    global ring_gap ring_width pin_reach rows
    set reach [expr {$ring_gap + $ring_width + $pin_reach - 0.3}]
    set top [margin_y top $reach]
    set bottom [margin_y bottom $reach]
    label_box VINP metal3 [centre_mid VINP] $bottom 1
    label_box VINM metal3 [centre_mid VINM] $top 2
    label_box SUMP metal3 [centre_mid SUMP] [pad_mid [expr {$rows / 2 - 1}] top] 3
    label_box SUMM metal3 [centre_mid SUMM] [pad_mid [expr {$rows / 2 + 1}] bottom] 4
    label_box OUTP metal3 [column_mid [lindex [string_columns M] end]] $bottom 5
    label_box OUTM metal3 [column_mid [lindex [string_columns P] end]] $top 6

    lassign [ring_box] x1 y1 x2 y2
    label_box VSS metal1 [expr {$x1 - $ring_width / 2.0}] [expr {($y1 + $y2) / 2.0}] 7
}

proc build_layout {} {
    global out
    load chopamp_rfb -force
    set unit [make_unit_cell]
    place_units $unit

    set links [open [file join $out chopamp_rfb.links.tsv] w]
    puts $links "# chopamp_rfb inner straps, written by layout/chopamp_rfb.tcl"
    puts $links "# string\tcolumn\trow below\tgap x1\tgap y1\tgap x2\tgap y2 (um)"
    strap_columns $links
    close $links

    route_strings
    route_centre_column
    route_pins
    tie_end_dummies
    draw_guard_ring
    label_pins

    select top cell
    set size [box size]
    cd $out
    save chopamp_rfb
    writeall force
    gds write chopamp_rfb.gds
    puts [format "chopamp_rfb: wrote chopamp_rfb.gds, %.2f um x %.2f um" \
        [expr {[lindex $size 0] * [cif scale out]}] \
        [expr {[lindex $size 1] * [cif scale out]}]]
}

if {[catch build_layout message]} {
    fail $message
}
quit -noprompt
