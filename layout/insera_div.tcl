# DEVICES
load insera_div_row
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 10.4 nx 39 guard 0}]
load insera_div_sw
sky130::sky130_fd_pr__nfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] {w 10 l 0.5}]
load insera_div_cff
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7.4 l 8.6}]
load insera_div

# GEOMETRY
# Column c sits at x = 0.83 c and row r at y = 16.56 r. Channel k is the gap below row k. Its
# metal2 tracks t = 0, 1, 2 lie 0.6 um apart, counted upward, or downward in channel 0.
proc um {value} {format %.3fum $value}
proc col {c} {expr {0.83 * $c}}
proc row {r} {expr {16.56 * $r}}
proc pad {r side} {expr {[row $r] + ($side eq "T" ? 6.2 : -6.2)}}
proc track {channel t} {
    if {$channel == 0} {return [expr {-7.98 - 0.6 * $t}]}
    expr {[row [expr {$channel - 1}]] + 7.98 + 0.6 * $t}
}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {type x y} {
    lassign [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type] below above
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $type [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# SERPENTINE STRAPS
# A run of units in one row, entered at the top (T) or bottom (B) end of its first unit.
proc run {r from to side} {
    set step [expr {$to >= $from ? 1 : -1}]
    for {set c $from} {$c != $to} {incr c $step} {
        set side [expr {$side eq "T" ? "B" : "T"}]
        set y [pad $r $side]
        rect metal1 [expr {[col $c] - 0.125}] [expr {$y - 0.2}] [expr {[col [expr {$c + $step}]] + 0.125}] [expr {$y + 0.2}]
    }
}

# CHANNEL TRACKS
# Joins unit ends {row column side} and bare x positions on one metal2 track.
proc link {channel t args} {
    set y [track $channel $t]
    set xs {}
    foreach item $args {
        if {[llength $item] == 3} {
            lassign $item r c side
            set x [col $c]
            rect metal1 [expr {$x - 0.125}] [pad $r $side] [expr {$x + 0.125}] $y
            via via1 $x $y
        } else {
            set x $item
        }
        lappend xs $x
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}
proc riser {x channel1 t1 channel2 t2} {
    via via2 $x [track $channel1 $t1]
    via via2 $x [track $channel2 $t2]
    rect metal3 [expr {$x - 0.15}] [track $channel1 $t1] [expr {$x + 0.15}] [track $channel2 $t2]
}

# RESISTOR ARRAY
# Three rows of 37 units between end dummies, with a dummy at the centre (18, 1). Every group
# has its centroid on that centre unit: RH holds the units (27, 0) and (9, 2), RB the rest of the
# four corner blocks of rows 0 and 2, RM the units (18, 0), (17, 1) and (19, 2), and RT all the
# rest. A linear gradient in x or y then shifts every group by the same fraction, so FB/VOUT,
# PGT/VOUT and PGH/VOUT hold to first order.
foreach r {0 1 2} {place insera_div_row [col 18] [row $r]}

# RT from VOUT to PGT, 67 units
run 0 26 19 T
run 0 17 10 T
run 1 0 16 B
run 1 19 36 T
run 2 26 20 B
run 2 10 18 B
link 1 0 {0 19 T} {0 17 T}
link 1 0 {0 10 T} {1 0 B}
link 2 0 {1 16 T} {1 19 T}
link 2 0 {1 36 T} {2 26 B}
link 3 1 {2 20 T} [col 13]
link 2 0 [col 13] {2 10 B}
riser [col 13] 3 1 2 0

# RM from PGT to FB, 3 units
link 2 1 {2 19 B} {1 17 T}
link 1 1 {1 17 B} {0 18 T}

# FB TAP
# FB joins the last RM unit to the first RH unit and runs on to CFF and the right edge.
link 0 0 {0 18 B} {0 27 B} 43.1

# RH from FB to PGH, 2 units
link 1 1 {0 27 T} [col 27]
riser [col 27] 1 1 2 2
link 2 2 [col 27] {2 9 B}

# RB from PGH to the switch, 38 units
# The first run starts at the second RH unit, whose top end is PGH.
run 2 9 0 B
run 0 9 0 B
run 0 28 36 T
run 2 27 36 T
link 2 0 {2 0 B} -1.8
riser -1.8 0 1 2 0
link 0 1 {0 0 B} -1.8
link 0 1 {0 36 B} {0 9 B}
link 1 1 {0 28 T} [col 28]
riser [col 28] 1 1 3 0
link 3 0 [col 28] {2 27 T}

# DUMMIES
# End dummies strap to the ring on the left and to a VSS bar on the right. The centre dummy is
# bridged on metal2 over its own body and taken up to the top ring on metal3.
foreach r {0 1 2} {
    foreach side {T B} {
        set y [pad $r $side]
        rect metal1 -2.6 [expr {$y - 0.2}] [expr {[col -1] + 0.125}] [expr {$y + 0.2}]
        rect metal1 [expr {[col 37] - 0.125}] [expr {$y - 0.2}] 31.6 [expr {$y + 0.2}]
    }
}
rect metal1 31.6 -9.7 32.2 43.3
via via1 [col 18] [pad 1 T]
via via1 [col 18] [pad 1 B]
rect metal2 [expr {[col 18] - 0.15}] [pad 1 B] [expr {[col 18] + 0.15}] [pad 1 T]
via via2 [col 18] [row 1]
via via2 [col 18] 43.6
via via1 [col 18] 43.6
rect metal3 [expr {[col 18] - 0.15}] [row 1] [expr {[col 18] + 0.15}] 43.6

# SWITCH
# MSW drain takes DB from the top channel, its source and guard go to the VSS bar.
set xsw 35.0
set ysw 30.0
place insera_div_sw $xsw $ysw
link 3 0 {2 36 T} [expr {$xsw + 0.395}]
rect metal2 [expr {$xsw + 0.245}] [track 3 0] [expr {$xsw + 0.545}] [expr {$ysw + 4.6}]
via via1 [expr {$xsw + 0.395}] [expr {$ysw + 4.6}]
rect metal1 32.2 [expr {$ysw - 0.3}] [expr {$xsw - 0.28}] [expr {$ysw + 0.3}]
rect mcon [expr {$xsw - 1.15}] [expr {$ysw - 0.2}] [expr {$xsw - 0.98}] [expr {$ysw + 0.2}]
rect metal1 [expr {$xsw - 0.23}] [expr {$ysw - 5.25}] [expr {$xsw + 0.23}] [expr {$ysw - 6.0}]
via via1 $xsw [expr {$ysw - 5.9}]
rect metal2 $xsw [expr {$ysw - 6.05}] 43.3 [expr {$ysw - 5.75}]

# FEED-FORWARD CAPACITOR
# The MIM's top plate (metal4) is FB, its bottom plate (metal3) VOUT.
set xcff 38.85
place insera_div_cff $xcff -1.55
via via2 35.0 [track 0 0]
via via3 35.0 [track 0 0]
rect metal3 34.7 [expr {[track 0 0] - 0.3}] 35.3 [expr {[track 0 0] + 0.3}]
rect metal4 34.8 [track 0 0] 35.2 -2.3
link 1 0 {0 26 T} 43.1
via via2 35.0 [track 1 0]
rect metal3 34.85 2.8 35.15 [track 1 0]

# PGT AND PGH TAPS
# Each is taken up to the top edge on metal3.
rect metal1 [col 18] [expr {[pad 2 T] - 0.2}] [col 19] [expr {[pad 2 T] + 0.2}]
foreach c {19 9} {
    rect metal1 [expr {[col $c] - 0.125}] [pad 2 T] [expr {[col $c] + 0.125}] [track 3 2]
    via via1 [col $c] [track 3 2]
    via via2 [col $c] [track 3 2]
    rect metal3 [expr {[col $c] - 0.15}] [track 3 2] [expr {[col $c] + 0.15}] 43.9
}

# SUBSTRATE RING
foreach {x1 y1 x2 y2} {-3.2 -10.3 43.3 -9.7  -3.2 43.3 43.3 43.9  -3.2 -10.3 -2.6 43.9  42.7 -10.3 43.3 43.9} {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {-2.985 -10.085 43.085 -9.915  -2.985 43.515 43.085 43.685  -2.985 -10.085 -2.815 43.685  42.915 -10.085 43.085 43.685} {
    rect psc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

# PORTS
foreach {name layer x1 y1 x2 y2} [list \
        VOUT metal2 42.8 [expr {[track 1 0] - 0.15}] 43.3 [expr {[track 1 0] + 0.15}] \
        FB metal2 42.8 [expr {[track 0 0] - 0.15}] 43.3 [expr {[track 0 0] + 0.15}] \
        PGT metal3 [expr {[col 19] - 0.15}] 43.4 [expr {[col 19] + 0.15}] 43.9 \
        PGH metal3 [expr {[col 9] - 0.15}] 43.4 [expr {[col 9] + 0.15}] 43.9 \
        VSS metal1 -3.2 10.0 -2.6 10.6 \
        BIAS_EN metal2 42.8 [expr {$ysw - 6.05}] 43.3 [expr {$ysw - 5.75}]] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

gds write build/layout/insera_div.gds
quit -noprompt
