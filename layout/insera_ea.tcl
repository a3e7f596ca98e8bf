# UNIT DEVICES
# Every device is built from single-finger units with the drain on the left, so all units of a
# row carry current the same way. Poly pad centres lie this far beyond the diffusion, from the
# generators' gate_to_polycont.
array set pad_offset {pfet 0.32 nfet 0.275}

proc unit {name device w l} {
    global pad_offset device_pad
    set device_pad($name) $pad_offset($device)
    load $name
    sky130::sky130_fd_pr__${device}_g5v0d10v5_draw \
        [dict merge [sky130::sky130_fd_pr__${device}_g5v0d10v5_defaults] \
        [list w $w l $l nf 1 guard 0]]
}

unit ea_pair pfet 10 2
unit ea_tail pfet 8 2
unit ea_load pfet 10 4
unit ea_pcas pfet 10 1
unit ea_sink nfet 10 10
unit ea_ncas nfet 10 1

load insera_ea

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
# Rows of equal width share a band, in which each net owns a metal 2 track over the diffusion.
# The band dict gives the track heights of each net and the gate nets strapped over the top
# pads. Other gates are strapped over the bottom pads. Roles give the drain, source and gate of
# each letter. A gate of "short" marks a dummy, whose gate is tied to its drain and source.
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
        } elseif {$gate in [dict get $band top]} {
            tap $gate [expr {$y + $pad}] $center horizontal
        } else {
            tap $gate [expr {$y - $pad}] $center horizontal
        }
        incr column
    }
    return [expr {$x + [string length $pattern] * $pitch}]
}

# GUARD RING
# A straight line of tap diffusion, contacts and metal 1, given by its centre line. A ring is four
# of them, and bars across a group keep every device within the 15 um latch-up reach of a tap.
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

proc ring {x1 y1 x2 y2 bars diff contact} {
    tapline $x1 $y1 $x1 $y2 $diff $contact
    tapline $x2 $y1 $x2 $y2 $diff $contact
    foreach y [concat $y1 $bars $y2] {
        tapline $x1 $y $x2 $y $diff $contact
    }
}

# ROLES
set dummy_p {D {VIN VIN short}}
set dummy_n {D {VSS VSS short}}
set pair {D {TAIL TAIL short} A {FA TAIL FB} B {CX TAIL VREF}}
set tail [dict merge $dummy_p {T {ITAIL VIN ITAIL} M {TAIL VIN ITAIL}}]
set load [dict merge $dummy_p {A {YA VIN XA} B {YB VIN XA}}]
set pcas [dict merge $dummy_p {A {XA YA VCASP} B {OUT YB VCASP}}]
set sink [dict merge $dummy_n {A {FA VSS ISINK} B {CX VSS ISINK} S {ISINK VSS ISINK}}]
set ncas [dict merge $dummy_n {A {XA FA VCASN} B {OUT CX VCASN}}]

# NMOS GROUP
# Four sink rows, 24 units in common centroid, with the NMOS cascodes beside the top row.
set left 2.0
set band_pitch 13.5
set sink_band {VSS {3.6 -3.6} XA 2.7 FA 1.8 ISINK 0 CX -1.8 OUT -2.7 top ISINK}
set y 0
set n_bars {}
foreach pattern {DABSSBAD DSBAABSD DSBAABSD DABSSBAD} {
    set right_n [row ea_sink $left $y 10 10 $pattern $sink_band $sink]
    lappend n_bars [expr {$y + $band_pitch / 2.0}]
    set y [expr {$y + $band_pitch}]
}
set y_ncas [expr {$y - $band_pitch}]
set right_n [row ea_ncas [expr {$right_n + 1.0}] $y_ncas 10 1 DABBAD $sink_band $ncas]

set n_bottom -7.5
set n_top [expr {$y_ncas + 7.5}]
set n_right [expr {$right_n + 1.5}]
ring 0 $n_bottom $n_right $n_top [lrange $n_bars 0 end-1] mvpsd mvpsc

# PMOS GROUPS
# The input pair sits in an n-well of its own, tied to TAIL, so no well junction couples VIN onto
# TAIL and both inputs when the bootstrap supply is recharged. Its two rows are BAAB under ABBA.
# The load mirror, the tail mirror and the load cascodes share the VIN well to its right, the load
# mirror in the lower band, the tail and the cascodes in the upper one. The wells are 3 um apart,
# beyond the spacing of two wells at different potentials.
set lower_band {VIN {3.6 -3.6} YA 2.7 FA 1.8 TAIL 0 CX -1.8 YB -2.7 top {FB XA}}
set upper_band {VIN {3.6 -3.6} ITAIL 2.7 FA 1.8 XA 0.9 TAIL 0 OUT -0.9 CX -1.8 YA -2.7 YB -4.5
    top {FB ITAIL VCASP}}
set p_bottom [expr {$n_top + 4.0}]
set y_lower [expr {$p_bottom + 7.5}]
set y_upper [expr {$y_lower + $band_pitch}]
set p_top [expr {$y_upper + 7.5}]
set p_bars [list [expr {$y_lower + $band_pitch / 2.0}]]

row ea_pair $left $y_lower 10 2 DBAABD $lower_band $pair
set right_pair [row ea_pair $left $y_upper 10 2 DABBAD $upper_band $pair]
set pair_right [expr {$right_pair + 1.5}]
ring 0 $p_bottom $pair_right $p_top $p_bars mvnsd mvnsc
rect nwell -1.0 [expr {$p_bottom - 1.0}] [expr {$pair_right + 1.0}] [expr {$p_top + 1.0}]

set vin_left [expr {$pair_right + 5.0}]
set right_load [row ea_load [expr {$vin_left + 2.0}] $y_lower 10 4 DABBAABBAD $lower_band $load]
set right_p [row ea_tail [expr {$vin_left + 2.0}] $y_upper 8 2 DMTMD $upper_band $tail]
set right_p [row ea_pcas [expr {$right_p + 1.0}] $y_upper 10 1 DABBAABBAD $upper_band $pcas]
set p_right [expr {max($right_load, $right_p) + 1.5}]
ring $vin_left $p_bottom $p_right $p_top $p_bars mvnsd mvnsc
rect nwell [expr {$vin_left - 1.0}] [expr {$p_bottom - 1.0}] [expr {$p_right + 1.0}] \
    [expr {$p_top + 1.0}]

# SPINES
# Rails end on the left side of their rings: VSS on the NMOS ring, VIN on the VIN well's ring,
# and TAIL also on the pair's ring. Every other net has a metal 3 spine, FB and VREF on the left
# and the rest on the right, away from them.
set top_edge [expr {$p_top + 2.0}]
set spine [dict create VIN $vin_left VSS 0 FB -2.5 VREF -3.5]
set x [expr {$n_right + 2.0}]
foreach net {OUT VCASN CX FA XA YA YB TAIL ITAIL ISINK VCASP} {
    dict set spine $net $x
    set x [expr {$x + 1.0}]
}

# TRACKS
set reach [dict create]
dict for {key xs} $taps {
    lassign $key net y
    if {$net eq "TAIL"} {
        lappend xs 0
        via1 0 $y vertical
    }
    if {[dict exists $spine $net]} {
        set end [dict get $spine $net]
        lappend xs $end
        if {$net eq "VIN" || $net eq "VSS"} {
            via1 $end $y vertical
        } else {
            via via2 $end $y 0.14
            dict lappend reach $net $y
        }
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

set ports {FB VREF OUT CX ITAIL ISINK VCASN VCASP}
dict for {net ys} $reach {
    set x [dict get $spine $net]
    if {$net in $ports} {lappend ys $top_edge}
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# PORTS
set index 1
foreach net {VIN VSS FB VREF OUT CX ITAIL ISINK VCASN VCASP} {
    if {$net eq "VIN"} {
        box [expr {$vin_left - 0.115}]um [expr {$p_top - 3.0}]um [expr {$vin_left + 0.115}]um \
            [expr {$p_top - 2.0}]um
        label VIN c metal1
    } elseif {$net eq "VSS"} {
        box -0.115um [expr {$n_top - 3.0}]um 0.115um [expr {$n_top - 2.0}]um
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
gds write build/layout/insera_ea.gds
quit -noprompt
