# UNIT CELL
load insera_cc_unit
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11}]

load insera_cc

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# UNIT GEOMETRY
# Offsets from the unit's origin, as the generator draws it: metal 3 plate, top plate metal 4,
# and the metal 4 strip over the via3 column that brings the bottom plate up on the right.
set plate_x 6.43
set plate_y 5.7
set top_left -6.035
set top_right 4.575
set top_y 5.305
set strip_left 5.93
set strip_right 6.41
set strip_y 5.64

# ARRAY OF 6 COLUMNS AND 4 ROWS
# Rows 1 and 2, columns 1 to 4 are Cc and the outer ring is dummies. The middle channel is
# wider because the CX strap runs along it.
set pitch_x 14.06
set channel 1.2
set middle 3.0
set row_y [list 0 [expr {2 * $plate_y + $channel}] \
    [expr {4 * $plate_y + $channel + $middle}] [expr {6 * $plate_y + 2 * $channel + $middle}]]

proc unit_x {column} {
    return [expr {$::plate_x + $column * $::pitch_x}]
}
proc unit_y {row} {
    return [expr {$::plate_y + [lindex $::row_y $row]}]
}

set index 0
set dummy 0
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        box ${x}um ${y}um ${x}um ${y}um
        getcell insera_cc_unit child 0 0
        if {$row == 0 || $row == 3 || $column == 0 || $column == 5} {
            identify D$dummy
            incr dummy

            # dummy top plate shorted to its own bottom plate strip
            rect metal4 [expr {$x + $top_right - 0.1}] [expr {$y - $top_y}] \
                [expr {$x + $strip_left + 0.1}] [expr {$y + $top_y}]
        } else {
            identify C$index
            incr index
        }
    }
}

# PLATES
# The bottom plate (metal 3) faces the substrate and is on VOUT, as in the schematic, so its
# parasitic lands on the output next to 2 nF. The top plate is on CX, the cascode source, where
# capacitance to ground would pull down the CX pole of the inner loop. CX stays on metal 4 and
# away from the VOUT metal 3, since any overlap adds to Cc and eats into the wiring allowance.

set right [expr {[unit_x 5] + $plate_x}]
set bottom_channel [expr {[lindex $row_y 1] - $channel}]
set middle_channel [expr {[lindex $row_y 2] - $middle}]
set top_channel [expr {[lindex $row_y 3] - $channel}]

# VOUT STRAPS ON METAL 3
foreach low [list $bottom_channel $top_channel] {
    rect metal3 0 $low $right [expr {$low + $channel}]
}
rect metal3 $right $bottom_channel [expr {$right + 2.0}] [expr {$top_channel + $channel}]

# VOUT STRIPS JOINED ON METAL 4
# Across the outer channels, and across the middle one beyond the end of the CX strap.
for {set column 0} {$column < 6} {incr column} {
    set x [unit_x $column]
    set pairs {0 1 2 3}
    if {$column == 5} {
        set pairs {0 1 1 2 2 3}
    }
    foreach {lower upper} $pairs {
        rect metal4 [expr {$x + $strip_left}] [expr {[unit_y $lower] + $strip_y - 0.1}] \
            [expr {$x + $strip_right}] [expr {[unit_y $upper] - $strip_y + 0.1}]
    }
}

# CX STRAP ON METAL 4
# 1 um wide along the middle channel, out to the west edge, with a 2 um stub to each top plate.
set strap_low [expr {$middle_channel + 1.0}]
set strap_high [expr {$middle_channel + 2.0}]
rect metal4 0 $strap_low [expr {[unit_x 4] + $top_right}] $strap_high
for {set column 1} {$column < 5} {incr column} {
    set centre [expr {[unit_x $column] + ($top_left + $top_right) / 2.0}]
    rect metal4 [expr {$centre - 1.0}] [expr {[unit_y 1] + $top_y - 0.1}] \
        [expr {$centre + 1.0}] [expr {[unit_y 2] - $top_y + 0.1}]
}

# PORTS
set label_y [expr {$middle_channel + $middle / 2.0}]
box ${right}um [expr {$label_y - 1.0}]um [expr {$right + 2.0}]um [expr {$label_y + 1.0}]um
label VOUT c metal3
port make 1
box 0um ${strap_low}um 1um ${strap_high}um
label CX c metal4
port make 2

# OUTPUT
select top cell
gds write build/layout/insera_cc.gds
quit -noprompt
