set pitch 0.5                  ;# M3 track pitch, so that vias on neighbouring tracks clear
set gap 0.8                    ;# between device boundaries in a row

# DRAWING HELPERS

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Cuts are drawn 0.2 um square, and the pads give the 0.05 um endcap along the wire.
proc via1 {x y} {
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m1 [expr {$x-0.145}] [expr {$y-0.105}] [expr {$x+0.145}] [expr {$y+0.105}]
    rect m2 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m2 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
    rect m3 [expr {$x-0.145}] [expr {$y-0.1}] [expr {$x+0.145}] [expr {$y+0.1}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m3 [expr {$x-0.145}] [expr {$y-0.1}] [expr {$x+0.145}] [expr {$y+0.1}]
    rect m4 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
}
proc via4 {x y} {
    rect via4 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m4 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
    rect m5 [expr {$x-0.145}] [expr {$y-0.1}] [expr {$x+0.145}] [expr {$y+0.1}]
}

proc gen {type args} {
    set p [dict merge [sg13g2::${type}_defaults] [dict create {*}$args]]
    set p [sg13g2::${type}_check $p]
    return [magic::gencell_makecell sg13g2::$type {*}$p]
}

proc label_at {cell name} {
    load $cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}

# DEVICES
# A device gets its gate contact on the side that faces its routing channel (side 1: channel above).
# Every terminal leaves as a Metal2 stub towards the channel, so stripes and stubs share one layer
# and never cross. Narrow devices get their own pads, and the 0.13 um switches move their
# source and drain vias sideways, because the kit's pads leave no room for a gate stub between them.

set stubs {}

proc device {name kind w l nf gate nets side} {
    global cell_of
    set small [expr {$w < 1.0}]
    set tiny [expr {$l < 0.2}]
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set args [list w $w l $l nf $nf guard 1 viagate 0 conn_gates [expr {$nf > 1}]]
    if {$small} {
        lappend args viasrc 0 viadrn 0 set_y_to_guard 1.2 topc [expr {$side > 0}] botc [expr {$side < 0}]
        if {$tiny} { lappend args set_x_to_guard 1.0 }
    }
    set cell [gen $type {*}$args]
    load $cell
    set fixed [property FIXED_BBOX]
    if {$nf == 1} {
        set sd [lsort -real -index 0 [list [label_at $cell S] [label_at $cell D]]]
    } else {
        lassign [label_at $cell D0] x0 y0
        lassign [label_at $cell S1] x1 y1
        set sd {}
        for {set k 0} {$k <= $nf} {incr k} { lappend sd [list [expr {$x0 + $k*($x1-$x0)}] $y0] }
    }
    set g [label_at $cell G]
    # the kit labels the upper gate contact, so take its mirror for a channel below
    if {[lindex $g 1] * $side < 0} { lset g 1 [expr {-[lindex $g 1]}] }
    set cell_of($name) [list $cell $fixed $sd $g $small $tiny]
}

# Places a device with its channel-side boundary on row_y and its left boundary on x.
proc place {name x row_y side} {
    global cell_of stubs placed
    lassign $cell_of($name) cell fixed sd g small tiny
    lassign $fixed fx1 fy1 fx2 fy2
    set ox [expr {$x - $fx1}]
    set oy [expr {$side > 0 ? $row_y - $fy2 : $row_y - $fy1}]
    load ribflo_ota
    box values [expr {$ox + $fx1}] [expr {$oy + $fy1}] [expr {$ox + $fx1}] [expr {$oy + $fy1}]
    getcell $cell
    identify $name
    set placed($name) [list $ox $oy [expr {$ox + $fx1}] [expr {$ox + $fx2}] $side]

    # gate pad and via
    lassign $g gx gy
    set gx [expr {$ox + $gx}]
    set gy [expr {$oy + $gy}]
    if {$small} {
        rect m1 [expr {$gx-0.22}] [expr {$gy-$side*0.08}] [expr {$gx+0.22}] [expr {$gy+$side*0.3}]
        set vy [expr {$gy + $side*0.15}]
    } else {
        rect m1 [expr {$gx-0.145}] [expr {$gy+$side*0.08}] [expr {$gx+0.145}] [expr {$gy-$side*0.13}]
        set vy [expr {$gy - $side*0.025}]
    }
    via1 $gx $vy
    lappend stubs [list $name gate $gx $vy $side]

    # source and drain pads and vias
    set k 0
    foreach point $sd {
        lassign $point lx ly
        set lx [expr {$ox + $lx}]
        set ly [expr {$oy + $ly}]
        if {$small} {
            set vx $lx
            if {$tiny} { set vx [expr {$lx + ($lx > $gx ? 0.45 : -0.45)}] }
            set inner [expr {$tiny ? ($lx > $gx ? $lx - 0.13 : $lx + 0.13) : ($lx > $gx ? $lx - 0.145 : $lx + 0.145)}]
            rect m1 $inner $ly [expr {$vx + ($vx > $gx ? 0.145 : -0.145)}] [expr {$ly - $side*0.405}]
            set vy [expr {$ly - $side*0.3}]
            via1 $vx $vy
            lappend stubs [list $name $k $vx $vy $side]
        } else {
            lappend stubs [list $name $k $lx $ly $side]
        }
        incr k
    }
}

# A row of devices from x0, with the Metal1 of neighbouring guard rings joined along the channel side.
proc row {names x0 row_y side} {
    global cell_of placed gap
    set x $x0
    set previous ""
    foreach name $names {
        lassign [lindex $cell_of($name) 1] fx1 fy1 fx2 fy2
        place $name $x $row_y $side
        if {$previous ne ""} {
            rect m1 [expr {$x - $gap - 0.08}] [expr {$row_y - 0.08}] [expr {$x + 0.08}] [expr {$row_y + 0.08}]
        }
        set previous $name
        set x [expr {$x + $fx2 - $fx1 + $gap}]
    }
    return [expr {$x - $gap}]
}

# Bulk tap on a ring, in the gap left of a device.
proc bulk {name net} {
    global placed stubs gap
    lassign $placed($name) ox oy left right side
    set x [expr {$left - $gap/2.0}]
    set y [row_line $name]
    rect m1 [expr {$left - $gap}] [expr {$y-0.145}] $left [expr {$y+0.145}]
    via1 $x $y
    lappend stubs [list bulk_$net $net $x $y $side]
}

proc row_line {name} {
    global placed cell_of
    lassign $placed($name) ox oy left right side
    lassign [lindex $cell_of($name) 1] fx1 fy1 fx2 fy2
    return [expr {$side > 0 ? $oy + $fy2 : $oy + $fy1}]
}

# NETLIST OF THE DRAWN DEVICES
# name kind w l nf gate {stripe nets, left to right} side

set tier_a_n {
    MSA1 n 14 5 2 VBN {MSA_1 FA MSA_1}
    MSB1 n 14 5 2 VBN {MSB_1 FB MSB_1}
    MSB2 n 14 5 2 VBN {MSB_2 MSB_1 MSB_2}
    MSA2 n 14 5 2 VBN {MSA_2 MSA_1 MSA_2}
    MSA3 n 14 5 2 VBN {MSA_3 MSA_2 MSA_3}
    MSB3 n 14 5 2 VBN {MSB_3 MSB_2 MSB_3}
    MSB4 n 14 5 2 VBN {MSB_4 MSB_3 MSB_4}
    MSA4 n 14 5 2 VBN {MSA_4 MSA_3 MSA_4}
    MSA5 n 14 5 2 VBN {MSA_5 MSA_4 MSA_5}
    MSB5 n 14 5 2 VBN {MSB_5 MSB_4 MSB_5}
    MSB6 n 14 5 2 VBN {VSS MSB_5 VSS}
    MSA6 n 14 5 2 VBN {VSS MSA_5 VSS}
}
set tier_a_quad {
    MDUML p 10 10 1 TAIL {TAIL TAIL}
    MINA1 p 10 10 2 INP {TAIL FA TAIL}
    MINB1 p 10 10 2 INN {TAIL FB TAIL}
    MINB2 p 10 10 2 INN {TAIL FB TAIL}
    MINA2 p 10 10 2 INP {TAIL FA TAIL}
    MDUMR p 10 10 1 TAIL {TAIL TAIL}
}
set tier_a_load {
    MLA  p 2 10 1 X   {VDDA LA}
    MPCA p 2 1  1 VCP {LA X}
    MPCB p 2 1  1 VCP {OUT LB}
    MLB  p 2 10 1 X   {LB VDDA}
}
set tier_b_p {
    MPDP p 0.5 0.5 1 PD  {VDDA PDB}
    MPBU p 0.3 0.5 1 PDB {VDDA IBIAS}
    MPCU p 0.3 0.5 1 PDB {VDDA VCP}
    MPXU p 0.3 0.5 1 PDB {VDDA X}
    MPB  p 1 4 8 IBIAS {VDDA IBIAS VDDA IBIAS VDDA IBIAS VDDA IBIAS VDDA}
    MPN  p 1 4 5 IBIAS {VDDA VBN VDDA VBN VDDA VBN}
    MRTA p 1 4 3 IBIAS {VDDA RA VDDA RA}
    MRDA p 1 4 1 VSS {VSS RA}
    MRBA p 5 2 1 FA  {RA GA}
    MRBB p 5 2 1 FB  {GB RB}
    MRDB p 1 4 1 VSS {RB VSS}
    MRTB p 1 4 3 IBIAS {RB VDDA RB VDDA}
    MPT  p 1 4 6 IBIAS {VDDA TAIL VDDA TAIL VDDA TAIL VDDA}
    MPCP p 1 10 1 VCP {VDDA VCP}
}
set tier_b_n {
    MPDN  n 0.15 0.13 1 PD {VSS PDB}
    MNBD  n 0.15 0.13 1 PD {VSS VBN}
    MGDA  n 0.15 0.13 1 PD {VSS GA}
    MGDB  n 0.15 0.13 1 PD {VSS GB}
    MNTD  n 0.15 0.13 1 PD {VSS TAIL}
    MNOD2 n 0.15 0.13 1 PD {VSS NOD}
    MNOD1 n 0.15 0.13 1 PD {NOD OUT}
    MRLA  n 1.5 5 1 VBN {VSS GA}
    MNCS  n 0.15 0.13 1 PDB {VSS NCP}
    MNCP  n 5 5 1 VBN {NCP VCP}
    MNCA  n 5 10 1 GA {X FA}
    MNCB  n 5 10 1 GB {FB OUT}
    MRLB  n 1.5 5 1 VBN {GB VSS}
    MBN1  n 14 5 2 VBN {MBN_1 VBN MBN_1}
    MBN2  n 14 5 2 VBN {MBN_2 MBN_1 MBN_2}
    MBN3  n 14 5 2 VBN {MBN_3 MBN_2 MBN_3}
    MBN4  n 14 5 2 VBN {MBN_4 MBN_3 MBN_4}
    MBN5  n 14 5 2 VBN {MBN_5 MBN_4 MBN_5}
    MBN6  n 14 5 2 VBN {VSS MBN_5 VSS}
}

# GENERATE
# Side 1 puts the channel above the row.

foreach {group side} {tier_a_n 1 tier_a_quad -1 tier_a_load -1 tier_b_p 1 tier_b_n -1} {
    set names {}
    foreach {name kind w l nf gate nets} [set $group] {
        device $name $kind $w $l $nf $gate $nets $side
        set net_of($name) [concat [list $gate] $nets]
        lappend names $name
    }
    set members($group) $names
}
load ribflo_ota

# PLACEMENT
# Tier A holds the folding sinks below channel A and the input quad and PMOS load above it.
# Tier B holds the bias, the NMOS cascodes with their boosters and the power-down switches.

proc height {names} {
    global cell_of
    set h 0
    foreach name $names {
        lassign [lindex $cell_of($name) 1] fx1 fy1 fx2 fy2
        set h [expr {max($h, $fy2 - $fy1)}]
    }
    return $h
}

set tracks_a {TAIL INP INN VDDA LA LB VCP X OUT   FA FB   VBN VSS MSA_1 MSA_2 MSA_3 MSA_4 MSA_5 MSB_1 MSB_2 MSB_3 MSB_4 MSB_5}
set tracks_b {NOD NCP OUT MBN_1 MBN_2 MBN_3 MBN_4 MBN_5   VSS FA FB GA GB PD PDB VBN TAIL VCP X   VDDA IBIAS RA RB}
set links {VSS VDDA OUT TAIL VBN VCP X FA FB}

set x_left 6.0
set shift_b_n 1.5             ;# keeps stubs of the two tier B rows apart
set y_na 0.0
set y_track_a [expr {$y_na + 1.2 + ([llength $tracks_a] - 1)*$pitch}]
set y_pa [expr {$y_track_a + 1.2}]
set top_pa [expr {$y_pa + [height [concat $members(tier_a_quad) $members(tier_a_load)]]}]
set y_pb [expr {$top_pa + 3.0 + [height $members(tier_b_p)]}]
set y_track_b [expr {$y_pb + 1.2 + ([llength $tracks_b] - 1)*$pitch}]
set y_nb [expr {$y_track_b + 1.2}]
set top_nb [expr {$y_nb + [height $members(tier_b_n)]}]

row $members(tier_a_n) $x_left $y_na 1
set right_quad [row $members(tier_a_quad) $x_left $y_pa -1]
row $members(tier_a_load) [expr {$right_quad + 3.0}] $y_pa -1
row $members(tier_b_p) $x_left $y_pb 1
row $members(tier_b_n) [expr {$x_left + $shift_b_n}] $y_nb -1

bulk MSA1 VSS
bulk MINA1 TAIL
bulk MPCA VDDA
bulk MPBU VDDA
bulk MNBD VSS

# one well over each PMOS group, to leave no gap between the devices' own wells
foreach group {tier_a_quad tier_a_load tier_b_p} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $members($group) {
        lassign $placed($name) ox oy
        lassign [lindex $cell_of($name) 1] fx1 fy1 fx2 fy2
        set x1 [expr {min($x1, $ox+$fx1)}]; set x2 [expr {max($x2, $ox+$fx2)}]
        set y1 [expr {min($y1, $oy+$fy1)}]; set y2 [expr {max($y2, $oy+$fy2)}]
    }
    rect nwell [expr {$x1-0.46}] [expr {$y1-0.46}] [expr {$x2+0.46}] [expr {$y2+0.46}]
}

# CHANNELS
# Each net has one Metal3 track per channel, listed top to bottom. Nets used by both rows sit
# in the middle of the list, so that only their stubs can meet, and those are checked below.

proc track_y {channel net} {
    global tracks_a tracks_b y_track_a y_track_b pitch
    set list [set tracks_$channel]
    set i [lsearch -exact $list $net]
    if {$i < 0} { error "net $net has no track in channel $channel" }
    return [expr {[set y_track_$channel] - $i*$pitch}]
}

proc channel_of {name} {
    global members
    foreach group {tier_a_n tier_a_quad tier_a_load} { if {[lsearch $members($group) $name] >= 0} { return a } }
    return b
}

set spans {}
foreach stub $stubs {
    lassign $stub name index x y side
    if {[string match bulk_* $name]} {
        set net $index
        set channel [expr {$y < $y_pb - 2.0 ? "a" : "b"}]
    } else {
        set nets $net_of($name)
        set net [expr {$index eq "gate" ? [lindex $nets 0] : [lindex $nets [expr {$index + 1}]]}]
        set channel [channel_of $name]
    }
    set ty [track_y $channel $net]
    rect m2 [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$ty - $side*0.145}]
    set near ""
    foreach other [expr {[info exists reach($channel,$net)] ? $reach($channel,$net) : {}}] {
        if {abs($other - $x) < 0.45} { set near $other }
    }
    if {$near eq ""} {
        via2 $x $ty
    } else {
        # a stub from the other row lands next to this one: share its via
        rect m2 [expr {min($x,$near)-0.1}] [expr {$ty-0.145}] [expr {max($x,$near)+0.1}] [expr {$ty+0.145}]
    }
    lappend spans [list $channel $net $x [expr {min($y,$ty)}] [expr {max($y,$ty)}]]
    lappend reach($channel,$net) $x
}

# stubs of different nets must not meet
set clashes 0
foreach first $spans {
    foreach second $spans {
        lassign $first c1 n1 x1 lo1 hi1
        lassign $second c2 n2 x2 lo2 hi2
        if {$c1 eq $c2 && $n1 ne $n2 && abs($x1-$x2) < 0.41 && $lo1 < $hi2 + 0.499 && $lo2 < $hi1 + 0.499 && "$x1$n1" < "$x2$n2"} {
            puts stderr "clash: $n1 at $x1 ($lo1..$hi1) and $n2 at $x2 ($lo2..$hi2)"
            incr clashes
        }
    }
}
if {$clashes} { error "$clashes stub clashes" }

# tracks, with the nets that join the two tiers carried to Metal4 lines at the left edge
set k 0
foreach net $links {
    set x_link($net) [expr {$x_left - 1.2 - $k*0.6}]
    incr k
}
foreach channel {a b} {
    foreach net [set tracks_$channel] {
        if {![info exists reach($channel,$net)]} { continue }
        set xs $reach($channel,$net)
        if {[info exists x_link($net)]} { lappend xs $x_link($net) }
        set ty [track_y $channel $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$ty-0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$ty+0.1}]
        if {[info exists x_link($net)]} { via3 $x_link($net) $ty }
    }
}
foreach net $links {
    set ys [list [track_y a $net] [track_y b $net]]
    rect m4 [expr {$x_link($net)-0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] [expr {$x_link($net)+0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
}

# FILTER CAPACITOR
# Two 58 um cap_cmim side by side over the transistors, with joined plates. The bottom plate
# (Metal5) is VSS and shields the circuit below. The top plate (TopMetal1) is OUT, which comes
# down through TopVia1 on a Metal5 island left of the plates. The tiers are taller than the plates,
# so the island sits above them and a TopMetal1 strip runs down to the plate's edge.

set cap [gen cap_cmim w 58 l 58 wmax 60 lmax 60]
load $cap
select top cell
lassign [box values] cx1 cy1 cx2 cy2
load ribflo_ota
set cap_w [expr {$cx2 - $cx1}]
set cap_x0 $x_left
set cap_y0 [expr {$y_na - [height $members(tier_a_n)] - 0.2}]
foreach {name dx} {CF1 0 CF2 1} {
    set x [expr {$cap_x0 + $dx*($cap_w + 2.0)}]
    box values $x $cap_y0 $x $cap_y0
    getcell $cap
    identify $name
}
set mid_y [expr {$cap_y0 + $cap_w/2.0}]
rect m5 [expr {$cap_x0 + $cap_w - 1.0}] [expr {$mid_y - 10}] [expr {$cap_x0 + $cap_w + 3.0}] [expr {$mid_y + 10}]
rect m6 [expr {$cap_x0 + $cap_w - 2.0}] [expr {$mid_y - 10}] [expr {$cap_x0 + $cap_w + 4.0}] [expr {$mid_y + 10}]

set vss_x $x_link(VSS)
set vss_y [track_y a VSS]
rect m5 [expr {$vss_x-0.145}] [expr {$vss_y-0.5}] [expr {$cap_x0 + 1.0}] [expr {$vss_y+0.5}]
via4 $vss_x $vss_y

set out_x $x_link(OUT)
set island_y [expr {$top_nb + 2.5}]
rect m4 [expr {$out_x-0.1}] [track_y b OUT] [expr {$out_x+0.1}] $island_y
rect m5 [expr {$out_x-0.9}] [expr {$island_y-0.9}] [expr {$out_x+0.9}] [expr {$island_y+0.9}]
via4 $out_x $island_y
rect via5 [expr {$out_x-0.31}] [expr {$island_y-0.31}] [expr {$out_x+0.31}] [expr {$island_y+0.31}]
set entry_y [expr {min($island_y, $cap_y0 + $cap_w - 4.0)}]
rect m6 [expr {$out_x-1.0}] [expr {$entry_y-1.0}] [expr {$out_x+1.0}] [expr {$island_y+1.0}]
rect m6 [expr {$out_x-1.0}] [expr {$entry_y-1.0}] [expr {$cap_x0 + 3.0}] [expr {$entry_y+1.0}]

# PORTS

proc port_label {name layer x y} {
    box values [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name c $layer
    port make
}
set port_index 0
foreach {name layer x y} [list \
    VDDA m4 $x_link(VDDA) [track_y a VDDA] \
    VSS m4 $x_link(VSS) [track_y a VSS] \
    PD m3 [expr {[tcl::mathfunc::min {*}$reach(b,PD)]}] [track_y b PD] \
    IBIAS m3 [expr {[tcl::mathfunc::min {*}$reach(b,IBIAS)]}] [track_y b IBIAS] \
    INP m3 [expr {[tcl::mathfunc::min {*}$reach(a,INP)]}] [track_y a INP] \
    INN m3 [expr {[tcl::mathfunc::min {*}$reach(a,INN)]}] [track_y a INN] \
    OUT m4 $x_link(OUT) [track_y a OUT]] {
    port_label $name $layer $x $y
    port index [incr port_index]
}

select top cell
puts "ribflo_ota: [box values]"
gds write build/gds/ribflo_ota.gds
quit -noprompt
