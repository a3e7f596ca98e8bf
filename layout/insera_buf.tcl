# UNIT DEVICES
# Poly pad centres lie this far beyond the diffusion, from the generators' gate_to_polycont.
array set pad_offset {pfet 0.32 nfet 0.275}

proc unit {name device w l} {
    global pad_offset device_pad
    set device_pad($name) $pad_offset($device)
    load $name
    sky130::sky130_fd_pr__${device}_g5v0d10v5_draw \
        [dict merge [sky130::sky130_fd_pr__${device}_g5v0d10v5_defaults] \
        [list w $w l $l nf 1 guard 0]]
}

unit buf_mirror pfet 10 1
unit buf_follower pfet 10 0.5
unit buf_hold pfet 2 0.5
unit buf_switch nfet 10 0.5
unit buf_inverter nfet 2 0.5

# C1B is one 20 x 20 unit, as in the schematic.
foreach {name size} {buf_c1a 10 buf_c1b 20} {
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
}

load insera_buf

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via1 needs metal 1 0.03 um past two opposite edges, which the 0.23 um strips and pads lack,
# so each gets a small metal 1 patch along the strip or pad.
proc via1 {x y along} {
    via via1 $x $y 0.13
    if {$along eq "vertical"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

# Every via onto a track is listed under its net and height; the tracks are drawn at the end.
set taps [dict create]
proc tap {net y x along} {
    global taps
    via1 $x $y $along
    dict lappend taps [list $net $y] $x
}

# ROW OF UNITS
# Each unit has its drain on the left. Roles give the drain, source and gate of each letter, and
# a gate of "short" is a dummy with its gate tied to its drain and source over the top pad.
proc row {cell x y w l pattern band roles} {
    global device_pad
    set pitch [expr {$l + 1.2}]
    set strip [expr {$l / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + $device_pad($cell)}]
    set column 0
    foreach letter [split $pattern ""] {
        set center [expr {$x + ($column + 0.5) * $pitch}]
        box ${center}um ${y}um ${center}um ${y}um
        getcell $cell child 0 0
        lassign [dict get $roles $letter] drain source gate
        foreach offset [dict get $band $drain] {
            tap $drain [expr {$y + $offset}] [expr {$center - $strip}] vertical
        }
        foreach offset [dict get $band $source] {
            tap $source [expr {$y + $offset}] [expr {$center + $strip}] vertical
        }
        if {$gate eq "short"} {
            rect metal1 [expr {$center - $strip - 0.115}] [expr {$y + $w / 2.0 - 0.3}] \
                [expr {$center + $strip + 0.115}] [expr {$y + $pad + 0.115}]
        } elseif {[dict get $band top] eq $gate} {
            tap $gate [expr {$y + $pad}] $center horizontal
        } else {
            tap $gate [expr {$y - $pad}] $center horizontal
        }
        incr column
    }
    return [expr {$x + [string length $pattern] * $pitch}]
}

# GUARD RINGS
# A straight line of tap diffusion, contacts and metal 1, given by its centre line.
proc tapline {x1 y1 x2 y2 diff contact} {
    rect $diff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    if {$x1 == $x2} {
        set cut [list [expr {$x1 - 0.085}] [expr {$y1 + 0.6}] [expr {$x2 + 0.085}] [expr {$y2 - 0.6}]]
    } else {
        set cut [list [expr {$x1 + 0.6}] [expr {$y1 - 0.085}] [expr {$x2 - 0.6}] [expr {$y2 + 0.085}]]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
}

proc ring {x1 y1 x2 y2 diff contact} {
    tapline $x1 $y1 $x1 $y2 $diff $contact
    tapline $x2 $y1 $x2 $y2 $diff $contact
    tapline $x1 $y1 $x2 $y1 $diff $contact
    tapline $x1 $y2 $x2 $y2 $diff $contact
}

# ROLES AND BANDS
# A band gives the track heights of each net and the gate nets on the top and bottom pads.
set switches {W {SFD VSS GATE_EN} F {SFDH SFD RANGE_HI}}
set inverter_n {N {RANGE_LO VSS RANGE_HI}}
set mirror {D {VIN VIN short} A {IFOL VIN IFOL} B {DRV VIN IFOL}}
set hold {H {OUT VIN GATE_EN}}
set inverter_p {P {RANGE_LO VIN RANGE_HI}}
set range {R {C1BOT VIN RANGE_LO}}
set follower {D {DRV DRV short} S {SFD DRV OUT} H {SFDH DRV OUT}}

set switch_band {VSS {3.6 -3.6} SFD 1.8 SFDH -1.8 top GATE_EN bottom RANGE_HI}
set inverter_n_band {VSS 0.55 RANGE_LO -0.55 top RANGE_HI bottom RANGE_HI}
set mirror_band {VIN {3.6 -3.6} IFOL 1.8 DRV -1.8 top IFOL bottom IFOL}
set hold_band {VIN 0.55 OUT -0.55 top GATE_EN bottom GATE_EN}
set inverter_p_band {VIN 0.55 RANGE_LO -0.55 top RANGE_HI bottom RANGE_HI}
set range_band {VIN {3.6 -3.6} C1BOT 0 top RANGE_LO bottom RANGE_LO}
set follower_band {DRV {3.6 -3.6} SFD 0 SFDH 1.8 top OUT bottom OUT}

set left 2.0

# SWITCH AND RANGE INVERTER
# MSW, MFR and MRIN in the substrate, in their own VSS ring.
set y_switch 0
set right [row buf_switch $left $y_switch 10 0.5 WF $switch_band $switches]
set right [row buf_inverter [expr {$right + 1.0}] $y_switch 2 0.5 N $inverter_n_band $inverter_n]
set n_right [expr {$right + 1.5}]
set n_top [expr {$y_switch + 7.5}]
ring 0 [expr {$y_switch - 7.5}] $n_right $n_top mvpsd mvpsc
foreach offset {3.6 -3.6 0.55} {
    tap VSS [expr {$y_switch + $offset}] 0 vertical
}

# MIRROR, HOLD DEVICE, RANGE INVERTER AND RANGE SWITCH IN THE VIN WELL
# MFD (A) and MFS (B) in common centroid with a dummy at each end, MOP, MRIP and the two MRS
# fingers on rows of their own above.
set p_bottom [expr {$n_top + 4.0}]
set y_mirror [expr {$p_bottom + 7.5}]
set y_hold [expr {$y_mirror + 8.0}]
set y_inverter [expr {$y_hold + 4.0}]
set y_range [expr {$y_inverter + 8.0}]
set p_top [expr {$y_range + 7.5}]
set p_right [expr {[row buf_mirror $left $y_mirror 10 1 DABBAD $mirror_band $mirror] + 1.5}]
row buf_hold $left $y_hold 2 0.5 H $hold_band $hold
row buf_hold $left $y_inverter 2 0.5 P $inverter_p_band $inverter_p
row buf_follower $left $y_range 10 0.5 RR $range_band $range
ring 0 $p_bottom $p_right $p_top mvnsd mvnsc
rect nwell -1.0 [expr {$p_bottom - 1.0}] [expr {$p_right + 1.0}] [expr {$p_top + 1.0}]
foreach y [list [expr {$y_mirror + 3.6}] [expr {$y_mirror - 3.6}] [expr {$y_hold + 0.55}] \
        [expr {$y_inverter + 0.55}] [expr {$y_range + 3.6}] [expr {$y_range - 3.6}]] {
    tap VIN $y 0 vertical
}

# FOLLOWER IN ITS OWN WELL
# MSF (S) and MSFH (H) have their body at their source, so the well and ring are on DRV, 3 um from
# the VIN well.
set d_bottom [expr {$p_top + 5.0}]
set y_follower [expr {$d_bottom + 7.5}]
set d_top [expr {$y_follower + 7.5}]
set d_right [expr {[row buf_follower $left $y_follower 10 0.5 DSSHHD $follower_band $follower] + 1.5}]
ring 0 $d_bottom $d_right $d_top mvnsd mvnsc
rect nwell -1.0 [expr {$d_bottom - 1.0}] [expr {$d_right + 1.0}] [expr {$d_top + 1.0}]
foreach offset {3.6 -3.6} {
    tap DRV [expr {$y_follower + $offset}] 0 vertical
}

# SPINES
# One metal 3 spine a net to the right of the wells. VIN and C1BOT are last, next to C1A and C1B.
set top_edge [expr {$d_top + 2.0}]
set x [expr {max($n_right, $p_right, $d_right) + 2.0}]
set spine [dict create]
foreach net {GATE_EN RANGE_HI RANGE_LO IFOL SFD SFDH DRV OUT VIN C1BOT} {
    dict set spine $net $x
    set x [expr {$x + 1.0}]
}

# C1 UNITS
# Left plate edges line up, C1A at the bottom next to the VSS ring and C1B above it.
set ring_bottom -10.5
set mim_left [expr {[dict get $spine C1BOT] + 3.0}]
set x_c1a [expr {$mim_left + 5.93}]
set y_c1a [expr {$ring_bottom + 1.5 + 5.2}]
set x_c1b [expr {$mim_left + 10.93}]
set y_c1b [expr {$y_c1a + 5.2 + 2.0 + 10.2}]
box ${x_c1a}um ${y_c1a}um ${x_c1a}um ${y_c1a}um
getcell buf_c1a child 0 0
box ${x_c1b}um ${y_c1b}um ${x_c1b}um ${y_c1b}um
getcell buf_c1b child 0 0

# TRACKS
set reach [dict create]
dict for {key xs} $taps {
    lassign $key net y
    if {[dict exists $spine $net]} {
        lappend xs [dict get $spine $net]
        via via2 [dict get $spine $net] $y 0.14
        dict lappend reach $net $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

# C1 WIRING
# OUT runs on metal 4 down the left of both units, with a 2 um stub into each top plate. The stubs
# are kept short because metal 4 over the plate edge adds to C1. C1BOT joins the C1B plate and VIN
# the C1A plate on metal 3. The C1BOT spine ends above C1A, so the VIN stub passes below it.
set y_out [expr {$y_c1b + 5.0}]
set x_out [dict get $spine OUT]
dict lappend reach OUT $y_out
via via3 $x_out $y_out 0.2
rect metal4 [expr {$x_out - 0.2}] [expr {$y_out - 0.5}] [expr {$mim_left - 1.0}] [expr {$y_out + 0.5}]
rect metal4 [expr {$mim_left - 2.0}] [expr {$y_c1a - 1.0}] [expr {$mim_left - 1.0}] [expr {$y_out + 0.5}]
foreach y [list $y_c1a $y_c1b] {
    rect metal4 [expr {$mim_left - 2.0}] [expr {$y - 1.0}] [expr {$mim_left + 1.4}] [expr {$y + 1.0}]
}

set x_bottom [dict get $spine C1BOT]
set y_bottom [expr {$y_c1b - 5.0}]
dict lappend reach C1BOT $y_bottom
rect metal3 [expr {$x_bottom - 0.2}] [expr {$y_bottom - 0.5}] [expr {$mim_left + 0.5}] [expr {$y_bottom + 0.5}]

set x_vin [dict get $spine VIN]
dict lappend reach VIN $y_c1a
rect metal3 [expr {$x_vin - 0.2}] [expr {$y_c1a - 0.5}] [expr {$mim_left + 0.5}] [expr {$y_c1a + 0.5}]

# METAL 3 SPINES
set ports {OUT DRV IFOL GATE_EN RANGE_HI}
dict for {net ys} $reach {
    set x [dict get $spine $net]
    if {$net in $ports} {lappend ys $top_edge}
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# BLOCK GUARD RING
# A VSS ring around everything, joined to the switch ring on metal 1.
set ring_right [expr {$x_c1b + 10.93 + 2.0}]
set ring_top [expr {$top_edge + 2.5}]
ring -4.0 $ring_bottom $ring_right $ring_top mvpsd mvpsc
rect metal1 -4.0 [expr {$y_switch - 0.5}] 0 [expr {$y_switch + 0.5}]

# PORTS
set index 1
foreach net {VIN VSS OUT DRV IFOL GATE_EN RANGE_HI} {
    if {$net eq "VIN"} {
        box -0.115um [expr {$p_top - 3.0}]um 0.115um [expr {$p_top - 2.0}]um
        label VIN c metal1
    } elseif {$net eq "VSS"} {
        box -4.115um [expr {$ring_top - 6.0}]um -3.885um [expr {$ring_top - 5.0}]um
        label VSS c metal1
    } else {
        set x [dict get $spine $net]
        box [expr {$x - 0.2}]um [expr {$top_edge - 0.6}]um [expr {$x + 0.2}]um ${top_edge}um
        label $net c metal3
    }
    port make $index
    incr index
}

# OUTPUT
select top cell
gds write build/layout/insera_buf.gds
quit -noprompt
