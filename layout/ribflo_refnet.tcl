units microns
drc off
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/gds/ribflo_refnet.gds"}]
set ports {VDDA VSS PD IIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 PH1 PH1B PH2 PH2B VP VN}

set track_pitch 0.5
set shared_pitch 1.6             ;# room for a shield line between tracks
set track_margin 0.8
set trunk_pitch 0.6
set row_gap 0.6

# HELPERS
# Every coordinate is snapped to the 5 nm grid first. A cut square that rounds to 0.195 um gets no
# cut in Magic's GDS, so squares are centred on the grid and keep their full size.
proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }

proc um {value} { return [format %.3fum [snap $value]] }

proc rect {layer x0 y0 x1 y1} {
    if {$::dry} return
    box [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
        [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set x [snap $x]
    set y [snap $y]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Generated cells, once for each size, with their box and label points
proc device {type args} {
    set key "$type $args"
    if {![info exists ::cells($key)]} {
        set cell [magic::gencell_makecell sg13g2::$type {*}$args]
        load $cell
        select top cell
        set info [dict create cell $cell box [box values]]
        foreach label {D S G} {
            box 0 0 0 0
            if {![catch {goto $label}]} { dict set info $label [lrange [box values] 0 1] }
        }
        set ::cells($key) $info
    }
    return $::cells($key)
}

proc extent {x0 y0 x1 y1} {
    set ::row_box [list [expr {min([lindex $::row_box 0], $x0)}] [expr {min([lindex $::row_box 1], $y0)}] \
                        [expr {max([lindex $::row_box 2], $x1)}] [expr {max([lindex $::row_box 3], $y1)}]]
}

# A terminal is routed straight up or down to its net's track, on Metal2 (or Metal4 from a plate)
proc term {net x y dir {layer m2}} {
    lappend ::row_terms [list $net [snap $x] [snap [expr {$y + $::row_y}]] $dir $layer]
}

proc place {info x y} {
    set y [expr {$y + $::row_y}]
    lassign [dict get $info box] x0 y0 x1 y1
    extent [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    if {$::dry} return
    box [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $info cell] child 0 0
}

# MOS with drain and source routed up and the gate down, or the other way in a flipped row. The
# gate contact is moved out to 0.4 um from the channel, because the generator's 0.22 um leaves
# Metal1 and Via1 of a 0.15 um device too close to its drain and source contacts.
proc mos {type w l x d g s} {
    if {$::flip} {
        set info [device $type w $w l $l nf 1 topc 1 botc 0 gate_to_polycont 0.4]
        lassign {down up -0.3 0.1} sd gate below above
    } else {
        set info [device $type w $w l $l nf 1 topc 0 gate_to_polycont 0.4]
        lassign {up down -0.1 0.3} sd gate below above
    }
    place $info $x 0
    foreach {pin net dir} [list D $d $sd S $s $sd G $g $gate] {
        lassign [dict get $info $pin] px py
        set px [expr {$x + $px}]
        if {$pin ne "G"} {
            rect m1 [expr {$px - 0.15}] [expr {$py + $::row_y + $below}] [expr {$px + 0.15}] [expr {$py + $::row_y + $above}]
        }
        term $net $px $py $dir
    }
    return $info
}

proc nmos {x d g s {w 0.15} {l 0.13}} { mos sg13_lv_nmos $w $l $x $d $g $s }
proc pmos {x d g s {w 0.3} {l 1}} { mos sg13_lv_pmos $w $l $x $d $g $s }

# Substrate and well ties, with a Metal2 pad for the terminal
proc tap {kind x net {dir ""}} {
    if {$dir eq ""} { set dir [expr {$::flip ? "down" : "up"}] }
    set y [expr {$::row_y}]
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    rect $diff [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    square $contact $x $y 0.16
    square m1 $x $y 0.36
    square via1 $x $y 0.2
    square m2 $x $y 0.4
    extent [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    term $net $x 0 $dir
}

proc nwell_over {margin} {
    lassign $::row_box x0 y0 x1 y1
    rect nwell [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
}

# Plate terminals: the bottom plate drops through Via4, the top plate goes over TopMetal1 to a
# Metal5 landing beside the plate, so that both leave on Metal4
proc bottom_term {net x y dir} {
    square via4 $x [expr {$y + $::row_y}] 0.2
    square m4 $x [expr {$y + $::row_y}] 0.4
    term $net $x $y $dir m4
}

# TopVia1 and Via4 sit side by side on the landing, because Magic does not stack them.
proc landing {x y} {
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.5}] [expr {$x + 0.8}] [expr {$y + 0.5}]
    square via5 [expr {$x - 0.35}] $y 0.62
    square via4 [expr {$x + 0.5}] $y 0.2
    square m4 [expr {$x + 0.5}] $y 0.4
    return [expr {$x + 0.5}]
}

proc top_term {net cx x y dir} {
    set yy [expr {$y + $::row_y}]
    rect m6 $cx [expr {$yy - 0.82}] [expr {$x + 0.82}] [expr {$yy + 0.82}]
    set xt [landing $x $yy]
    extent [expr {$x - 0.82}] [expr {$yy - 0.82}] [expr {$x + 0.82}] [expr {$yy + 0.82}]
    term $net $xt $y $dir m4
}

# One MIM with its top plate to the right and its bottom plate tapped below
proc mim {x w l top bottom topdir bottomdir} {
    set info [device cap_cmim w $w l $l]
    place $info $x 0
    set hx [expr {$w / 2.0 + 0.6}]
    set hy [expr {$l / 2.0 + 0.6}]
    top_term $top $x [expr {$x + $hx + 1.25}] 0 $topdir
    bottom_term $bottom [expr {$x + $hx - 0.4}] [expr {-$hy + 0.4}] $bottomdir
    return [expr {$hx + 2.1}]
}

# ROWS
proc mirror_row {d g s {w 2.5} {l 24} {body VDDA} {count 1}} {
    tap ntap 0 $body
    set pitch [expr {$l + 2.6}]
    for {set i 0} {$i < $count} {incr i} {
        mos sg13_lv_pmos $w $l [expr {2.0 + $l / 2.0 + 1.0 + $i * $pitch}] $d $g $s
    }
    tap ntap [expr {$count * $pitch + 2.6}] $body
    nwell_over 0.4
}

proc rows {} {
    set result {}
    # REFERENCE RESISTOR
    lappend result resistor
    # MIRROR, COMMON CENTROID IN Y
    foreach {name drain} {md VDDA p XP n XN n XN p XP i X0 p XP n XN n XN p XP md VDDA} {
        lappend result [list mirror $drain]
    }
    lappend result cascode_i cascode_n cascode_p logic_p logic_n misc_n cvn slices_2 array slices_1
    return $result
}

proc draw_row {kind} {
    switch -- [lindex $kind 0] {
        resistor {
            set pitch 9.0
            set x 4.0
            set bars {{rppd 2.9 390 dummy} {rhigh 5 75.2 dummy} {rhigh 5 75.2 rh}}
            for {set i 0} {$i < 8} {incr i} { lappend bars [list rppd 2.9 390 rp$i] }
            lappend bars {rppd 2.9 390 dummy}
            set xs {}
            foreach bar $bars {
                lassign $bar type w l name
                set info [device $type w $w l $l bar 0 guard 0]
                place $info $x 0
                set top [expr {$l / 2.0 + 0.28}]
                dict set xs $name [list $x $top]
                if {$name eq "dummy"} {
                    term VSS $x $top up
                    term VSS $x -$top down
                }
                set x [expr {$x + $pitch}]
            }
            lassign [dict get $xs rh] xr topr
            term VP $xr $topr up
            # Series chain over the bar ends: rhigh, then the rppd segments top and bottom in turn
            set y [expr {$::row_y}]
            lassign [dict get $xs rp0] x0 topp
            square via2 $xr [expr {$y - $topr}] 0.2
            rect m3 [expr {$xr - 0.15}] [expr {$y - $topr - 0.15}] [expr {$x0 + 0.15}] [expr {$y - $topr + 0.15}]
            rect m3 [expr {$x0 - 0.15}] [expr {$y - $topp - 0.15}] [expr {$x0 + 0.15}] [expr {$y - $topr + 0.15}]
            square via2 $x0 [expr {$y - $topp}] 0.2
            for {set i 0} {$i < 7} {incr i} {
                lassign [dict get $xs rp$i] xa
                lassign [dict get $xs rp[expr {$i + 1}]] xb
                set yy [expr {$i % 2 == 0 ? $y + $topp : $y - $topp}]
                rect m2 $xa [expr {$yy - 0.3}] $xb [expr {$yy + 0.3}]
            }
            lassign [dict get $xs rp7] x7
            term VSS $x7 -$topp down
        }
        mirror {
            set drain [lindex $kind 1]
            mirror_row $drain [expr {$drain eq "VDDA" ? "VDDA" : "IIN"}] VDDA
        }
        cascode_i { mirror_row IIN IIN X0 6 1 X0 1 }
        cascode_n { mirror_row VN IIN XN 6 1 XN 4 }
        cascode_p { mirror_row VP IIN XP 6 1 XP 4 }
        logic_p {
            tap ntap 0 VDDA
            set x 2.0
            for {set k 0} {$k < 7} {incr k} { pmos $x TRIM${k}B TRIM$k VDDA; set x [expr {$x + 2.6}] }
            pmos $x PDB PD VDDA; set x [expr {$x + 2.6}]
            pmos $x IIN PDB VDDA
            tap ntap [expr {$x + 2.0}] VDDA
            nwell_over 0.4
        }
        logic_n {
            tap ptap 0 VSS
            set x 1.6
            for {set k 0} {$k < 7} {incr k} {
                nmos $x TRIM${k}B TRIM$k IB${k}_n; set x [expr {$x + 1.4}]
                nmos $x IB${k}_n TRIM$k VSS; set x [expr {$x + 1.4}]
            }
            nmos $x PDB PD IPD_n; set x [expr {$x + 1.4}]
            nmos $x IPD_n PD VSS; set x [expr {$x + 1.4}]
            tap ptap $x VSS
        }
        misc_n {
            tap ptap 0 VSS
            set x 1.6
            foreach {d g s} {VN PD DNM DNM PD VSS VP PD DPM DPM PD VSS VN PH1B VN VN PH2B VN VP VSS VSS VP VSS VSS} {
                nmos $x $d $g $s; set x [expr {$x + 1.4}]
            }
            tap ptap $x VSS; set x [expr {$x + 1.2}]
            for {set i 0} {$i < 8} {incr i} { nmos $x VP VSS LPM; set x [expr {$x + 1.4}] }
            for {set i 0} {$i < 8} {incr i} { nmos $x LPM VSS VSS; set x [expr {$x + 1.4}] }
            tap ptap $x VSS
        }
        slices_1 - slices_2 {
            # Drains and sources face the array, so that S and the bit nets meet its plates in one
            # channel. Bit 0 and its series unit sit over the column of bit 0, bits 1 to 3 over theirs.
            set s [string index [lindex $kind 0] end]
            set ::flip [expr {$s == 1}]
            set dir [expr {$s == 1 ? "down" : "up"}]
            set x [expr {[column_of $s b] - 9.0}]
            tap ptap $x VSS
            set x [expr {$x + 1.4}]
            mim $x 1.14 1.23 B0S${s}_B VSS $dir $dir
            set x [expr {$x + 4.9}]
            if {$s == 1} { set phases {PH1 PH2} } else { set phases {PH2 PH1} }
            for {set k 0} {$k < 7} {incr k} {
                set b B${k}S${s}
                if {$k == 1} {
                    nmos $x VN [lindex $phases 0] S$s; set x [expr {$x + 1.4}]
                    nmos $x S$s [lindex $phases 1] VSS; set x [expr {$x + 1.4}]
                    nmos $x S$s PD DS${s}M; set x [expr {$x + 1.4}]
                    nmos $x DS${s}M PD VSS; set x [expr {$x + 1.4}]
                    set x [expr {max($x, [column_of $s a] - 9.0)}]
                }
                if {$k % 2 == 1} { tap ptap $x VSS; set x [expr {$x + 1.2}] }
                nmos $x S$s TRIM${k}B ${b}_FM; set x [expr {$x + 1.4}]
                nmos $x ${b}_FM TRIM${k}B ${b}_B; set x [expr {$x + 1.4}]
                nmos $x ${b}_B TRIM$k ${b}_GM; set x [expr {$x + 1.4}]
                nmos $x ${b}_GM TRIM$k VSS; set x [expr {$x + 1.4}]
                nmos $x S$s TRIM$k S$s 0.15 0.49; set x [expr {$x + 1.8}]
            }
            tap ptap $x VSS
            set ::flip 0
        }
        cvn {
            set x 21.1
            set x [expr {$x + [mim $x 41 41 VN VSS up down] + 21.1 + 2.5}]
            mim $x 41 41 VN VSS up down
        }
        array { unit_array }
    }
}

# UNIT ARRAY
# Columns of unit MIMs between a dummy column on each side. A column carries one side's top plate
# on TopMetal1 and one bottom plate on Metal5 (a bit, or VSS for the fixed part). S1 leaves at the
# top and S2 at the bottom, and every column ends in dummy units whose plates are shorted through
# TopVia1.
set mixed_fixed 0
set edge_fixed 3                ;# C_S stays near 407 fF at code 64 with the channel shields
set cb0_length 3.36             ;# bit 0 at 1/64 of bit 6 with the drawn B0 wiring
set cb1_length 2.96             ;# bit 1 at 2/64 of bit 6 with the drawn B1 wiring
set bit5_spare 1                ;# bit 5 came out 2 fF long with 24 units
set column_pitch 4.4
set row_pitch 2.7
set array_x0 3.0

# Sides of the left half of the array, mirrored into the right half. S1 and S2 columns come in
# groups, so that few TopMetal1 stripes of opposite sides run side by side; those boundaries get a
# wider gap. The columns of each side are paired about the middle, trim bits inside, fixed part
# outside. Kinds: a bit (6, 5, 4), the fixed part (f, and e at the edges, which is shorter), bits 3
# to 1 (a), bit 0 with fixed units (b).
set half_sides {1 1 2 2 2 2 1 1 1 1 2 2 1 2}
set side_gap 4.0

proc column_plan {} {
    set sides [concat $::half_sides [lreverse $::half_sides]]
    set n [llength $::half_sides]
    set result {}
    set count {0 0 0}
    foreach side $sides {
        set j [lindex $count $side]
        lset count $side [expr {$j + 1}]
        set ring [expr {$j < $n / 2 ? $n / 2 - 1 - $j : $j - $n / 2}]
        set low [expr {$j < $n / 2}]
        switch -- $ring {
            0 { set kind [expr {($side == 1) == $low ? 4 : "a"}] }
            1 { set kind 5 }
            2 - 3 { set kind 6 }
            4 { set kind [expr {$low ? "b" : "f"}] }
            default { set kind [expr {$ring == $n / 2 - 1 ? "e" : "f"}] }
        }
        lappend result [list $side $kind]
    }
    return $result
}

# Column centres, dummies included, with the wider gap where the side or the bit changes
proc column_positions {} {
    set plan [column_plan]
    set columns [expr {[llength $plan] + 2}]
    set x $::array_x0
    set xs [list $x]
    for {set c 1} {$c < $columns} {incr c} {
        set x [expr {$x + $::column_pitch}]
        if {$c >= 2 && $c <= $columns - 2} {
            lassign [lindex $plan [expr {$c - 1}]] side kind
            lassign [lindex $plan [expr {$c - 2}]] other_side other_kind
            set plates [expr {$kind ni {f e b} && $other_kind ni {f e b} && $kind ne $other_kind}]
            if {$side != $other_side || $plates} { set x [expr {$x + $::side_gap}] }
        }
        lappend xs $x
    }
    return $xs
}

proc column_of {side kind} {
    set xs [column_positions]
    set c 1
    foreach item [column_plan] {
        if {$item eq [list $side $kind]} { return [lindex $xs $c] }
        incr c
    }
    error "no column $kind on side $side"
}

proc unit_array {} {
    global column_pitch row_pitch array_x0
    set px $column_pitch
    set py $row_pitch
    set rows 14
    set plan [column_plan]
    set columns [expr {[llength $plan] + 2}]
    set unit [device cap_cmim w 1.14 l 1.23]
    set y0 [expr {$::row_y + 3.0}]
    set x0 $array_x0
    set top [expr {$y0 + ($rows - 1) * $py}]
    set ext_top [expr {$top + 1.215 + 1.0}]
    set ext_bottom [expr {$y0 - 1.215 - 1.0}]
    set bus1 [expr {$ext_top + 1.64 + 0.82}]
    set bus2 [expr {$ext_bottom - 1.64 - 0.82}]
    set xl [expr {$x0 - 0.82}]
    set xs [column_positions]
    set xr [expr {[lindex $xs end] + 0.82}]
    rect m6 $xl [expr {$bus1 - 0.82}] $xr [expr {$bus1 + 0.82}]
    rect m6 $xl [expr {$bus2 - 0.82}] $xr [expr {$bus2 + 0.82}]
    extent [expr {$xl - 1.0}] [expr {$bus2 - 1.0}] [expr {$xr + 1.0}] [expr {$bus1 + 1.0}]
    set rel [expr {$::row_y}]
    array set fives {1 0 2 0}

    # bus landings in the gap nearest the middle that no bit stub uses
    set half [expr {$columns / 2}]
    for {set c [expr {$half - 1}]} {$c > 1} {incr c -1} {
        if {[lindex $plan [expr {$c - 1}] 1] ne "a" && [lindex $plan [expr {$c - 2}] 1] ne "a"} break
    }
    set middle [expr {([lindex $xs $c] + [lindex $xs [expr {$c - 1}]]) / 2.0}]
    foreach {net bus dir} [list S1 $bus1 up S2 $bus2 down] {
        set xt [landing $middle $bus]
        term $net $xt [expr {$bus - $rel}] $dir m4
    }

    # VSS fences on Metal5 beside every column, joined above the top dummies and through the dummy
    # columns, so that each bit plate sees the same neighbour whatever the next column holds
    rect m5 [lindex $xs 0] [expr {$ext_top + 0.5}] [lindex $xs end] [expr {$ext_top + 0.9}]
    for {set c 1} {$c < $columns - 1} {incr c} {
        foreach side {-1 1} {
            set xf [expr {[lindex $xs $c] + $side * 2.2}]
            rect m5 [expr {$xf - 0.2}] $ext_bottom [expr {$xf + 0.2}] [expr {$ext_top + 0.9}]
        }
    }

    for {set c 0} {$c < $columns} {incr c} {
        set x [lindex $xs $c]
        set dummy [expr {$c == 0 || $c == $columns - 1}]
        if {!$dummy} {
            lassign [lindex $plan [expr {$c - 1}]] s bit
        } else {
            lassign {0 d} s bit
        }
        foreach r [expr {$dummy ? [lsearch -all [lrepeat $rows x] x] : [list 0 13]}] {
            if {!$::dry} {
                box [um $x] [um [expr {$y0 + $r * $py}]] [um $x] [um [expr {$y0 + $r * $py}]]
                getcell [dict get $unit cell] child 0 0
            }
        }
        if {$dummy} {
            rect m5 [expr {$x - 1.17}] $ext_bottom [expr {$x + 1.17}] [expr {$ext_top + 0.9}]
            rect m6 [expr {$x - 0.82}] $ext_bottom [expr {$x + 0.82}] [expr {$top + 0.82}]
            square via5 $x [expr {$ext_bottom + 0.7}] 0.62
            square via4 [expr {$x + 0.6}] [expr {$ext_bottom + 0.3}] 0.2
            square m4 [expr {$x + 0.6}] [expr {$ext_bottom + 0.3}] 0.4
            term VSS [expr {$x + 0.6}] [expr {$ext_bottom + 0.3 - $rel}] down m4
            continue
        }
        set dir [expr {$s == 1 ? "up" : "down"}]

        # top plate stripe and the two shorted dummies
        if {$s == 1} {
            rect m6 [expr {$x - 0.82}] $ext_bottom [expr {$x + 0.82}] $bus1
        } else {
            rect m6 [expr {$x - 0.82}] $bus2 [expr {$x + 0.82}] $ext_top
        }
        # The first bit 5 column of each side ends in one more dummy at its far end.
        set spare 0
        if {$bit == 5 && [incr fives($s)] == 1} { set spare $::bit5_spare }
        set low [expr {$s == 1 ? $spare : 0}]
        set high [expr {$s == 2 ? $spare : 0}]
        rect m5 [expr {$x - 1.17}] $ext_bottom [expr {$x + 1.17}] [expr {$y0 + $low * $py + 1.215}]
        rect m5 [expr {$x - 1.17}] [expr {$top - $high * $py - 1.215}] [expr {$x + 1.17}] $ext_top
        for {set i 1} {$i <= $spare} {incr i} {
            set yc [expr {$y0 + ($s == 1 ? $i : 13 - $i) * $py}]
            if {!$::dry} {
                box [um $x] [um $yc] [um $x] [um $yc]
                getcell [dict get $unit cell] child 0 0
            }
        }
        square via5 $x [expr {$ext_bottom + 0.7}] 0.62
        square via5 $x [expr {$ext_top - 0.7}] 0.62

        # Bottom plate islands as {net bottom top exit}, drawn for S1 and mirrored for S2. An island
        # leaves at the near end (towards its own slice row), at the far end (VSS), or up a gap
        # beside the column, so that no bit net runs under another bit's plate.
        set first [expr {$y0 + $py}]
        set last [expr {$y0 + 12 * $py}]
        set units {}
        set special {}
        set islands {}
        switch -- $bit {
            f - e {
                set count [expr {$bit eq "e" ? $::edge_fixed : 12}]
                for {set r 1} {$r <= $count} {incr r} { lappend units $r }
                lappend islands [list VSS $first [expr {$y0 + $count * $py}] far]
            }
            a {
                # Bit 2 has four units, because its node loses about 2 fF to ground wiring and
                # switch junctions whatever its size.
                for {set r 3} {$r <= 12} {incr r} { lappend units $r }
                lappend islands [list B3S${s}_B [expr {$y0 + 7 * $py}] $last near]
                lappend islands [list B2S${s}_B [expr {$y0 + 3 * $py}] [expr {$y0 + 6 * $py}] left]
                set bottom [expr {$first - 1.215}]
                lappend islands [list B1S${s}_B $bottom [expr {$bottom + $::cb1_length + 1.2}] right raw]
                lappend special [list $::cb1_length [expr {$bottom + $::cb1_length / 2.0 + 0.6}]]
            }
            b {
                for {set r 1} {$r <= $::mixed_fixed} {incr r} { lappend units $r }
                if {$::mixed_fixed > 0} {
                    lappend islands [list VSS $first [expr {$y0 + $::mixed_fixed * $py}] far]
                }
                set top_edge [expr {$last + 1.215}]
                lappend islands [list B0S${s}_B [expr {$top_edge - $::cb0_length - 1.2}] $top_edge near raw]
                lappend special [list $::cb0_length [expr {$top_edge - $::cb0_length / 2.0 - 0.6}]]
            }
            default {
                for {set r [expr {1 + $spare}]} {$r <= 12} {incr r} { lappend units $r }
                lappend islands [list B${bit}S${s}_B [expr {$y0 + (1 + $spare) * $py}] $last near]
            }
        }
        set mid [expr {($first + $last) / 2.0}]
        foreach r $units {
            set yc [expr {$y0 + $r * $py}]
            if {$s == 2} { set yc [expr {2 * $mid - $yc}] }
            if {!$::dry} {
                box [um $x] [um $yc] [um $x] [um $yc]
                getcell [dict get $unit cell] child 0 0
            }
        }
        foreach item $special {
            lassign $item l yc
            if {$s == 2} { set yc [expr {2 * $mid - $yc}] }
            set info [device cap_cmim w 1.14 l $l]
            if {!$::dry} {
                box [um $x] [um $yc] [um $x] [um $yc]
                getcell [dict get $info cell] child 0 0
            }
        }
        foreach island $islands {
            lassign $island net ya yb exit raw
            if {$raw eq ""} {
                set ya [expr {$ya - 1.215}]
                set yb [expr {$yb + 1.215}]
            }
            set near_top [expr {$exit ne "far"}]
            if {$s == 2} {
                lassign [list [expr {2 * $mid - $yb}] [expr {2 * $mid - $ya}]] ya yb
                set near_top [expr {!$near_top}]
            }
            rect m5 [expr {$x - 1.17}] $ya [expr {$x + 1.17}] $yb
            set yv [expr {$near_top ? $yb - 0.25 : $ya + 0.25}]
            set out [expr {$near_top ? "up" : "down"}]
            switch -- $exit {
                left - right {
                    set sign [expr {$exit eq "left" ? -1 : 1}]
                    set xv [expr {$x + $sign * 0.7}]
                    # Down the middle of the wide gap, because beside the fence the line coupled
                    # 0.04 fF/um into the bit 3 plate.
                    set xg [expr {$x + $sign * ($::column_pitch + $::side_gap) / 2.0}]
                    square via4 $xv $yv 0.2
                    rect m4 [expr {$xv - $sign * 0.2}] [expr {$yv - 0.2}] [expr {$xg + $sign * 0.1}] [expr {$yv + 0.2}]
                    term $net $xg [expr {$yv - $rel}] $out m4
                }
                default {
                    square via4 $x $yv 0.2
                    square m4 $x $yv 0.4
                    term $net $x [expr {$yv - $rel}] $out m4
                }
            }
        }
    }
}

# CHANNELS AND TRUNKS
# Each row has a channel of Metal3 tracks above and below it; the array shares its channels with the
# two slice rows. A channel holds the terminals of its near row and, when shared, of its far row.
proc trunk_plan {channels} {
    set seen [dict create]
    set index 0
    foreach channel $channels {
        foreach t [concat {*}[lrange $channel 0 1]] { dict set seen [lindex $t 0] $index 1 }
        incr index
    }
    set nets $::ports
    foreach net [lsort [dict keys $seen]] {
        if {[dict size [dict get $seen $net]] > 1 && [lsearch $nets $net] < 0} { lappend nets $net }
    }
    set ::trunk_x [dict create]
    set i 0
    foreach net $nets {
        dict set ::trunk_x $net [expr {-3.0 - $i * $::trunk_pitch}]
        incr i
    }
}

# Left-edge track assignment in three groups: nets of the near row only, nets of both rows, nets of
# the far row only. Short verticals then keep the inner nodes of a switch stack off the bit nets.
proc assign_tracks {near far} {
    set spans [dict create]
    set group [dict create]
    foreach {terms side} [list $near 1 $far 2] {
        foreach t $terms {
            lassign $t net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
                dict set group $net [expr {[dict get $group $net] | $side}]
            } else {
                dict set spans $net [list $x $x]
                dict set group $net $side
            }
        }
    }
    foreach net [dict keys $spans] {
        if {[dict exists $::trunk_x $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [dict get $::trunk_x $net] $b]
        }
    }
    set track [dict create]
    set first 0
    foreach wanted {1 3 2} {
        set order [lsort -real -index 1 [lmap net [lsort [dict keys $spans]] {
            expr {[dict get $group $net] == $wanted ? [list $net {*}[dict get $spans $net]] : [continue]}}]]
        set ends {}
        foreach item $order {
            lassign $item net a b
            set b [expr {max($b, $a + 0.6)}]
            set placed -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] < $a - 0.5} { set placed $k; break }
            }
            if {$placed < 0} { lappend ends $b; set placed [expr {[llength $ends] - 1}] } else { lset ends $placed $b }
            dict set track $net [list [expr {$first + $placed}] $a $b]
        }
        incr first [llength $ends]
    }
    return [list $track $first]
}

# Trim bit of a plate or stack node
proc bit_of {net} {
    if {[regexp {^B(\d)S\d_(B|FM|GM)$} $net -> bit]} { return $bit }
    return ""
}

# Shield lines on Metal3 halfway between neighbouring tracks of a shared channel, wherever a bit
# net runs beside a net of another bit. Coupling between two bit nodes counts only while one of the
# two bits is on, so it bends the code curve. The lines are tied to the channel's own S net rather
# than VSS, because a bit gains weight by its capacitance to S and loses it by its capacitance to
# VSS. With VSS, the long bit 4 and 5 tracks lost 2 to 4 fF. A line covers only the stretch the two
# tracks share and drops to the S track on Metal2, at an x that no Metal2 terminal uses.
proc shields {track terms base sign pitch} {
    set by_track [dict create]
    dict for {net item} $track {
        lassign $item k a b
        dict lappend by_track $k [list $net $a $b]
    }
    set tie [expr {[dict exists $track S1] ? "S1" : "S2"}]
    set tie_k [lindex [dict get $track $tie] 0]
    dict for {k items} $by_track {
        if {![dict exists $by_track [expr {$k + 1}]]} continue
        set spans {}
        foreach one $items {
            lassign $one net1 a1 b1
            foreach two [dict get $by_track [expr {$k + 1}]] {
                lassign $two net2 a2 b2
                set bit1 [bit_of $net1]
                set bit2 [bit_of $net2]
                if {$bit1 eq $bit2 || "VSS" in [list $net1 $net2] || $tie in [list $net1 $net2]} continue
                if {![string match *_B $net1] && ![string match *_B $net2]} continue
                set lo [expr {max($a1, $a2) - 0.3}]
                set hi [expr {min($b1, $b2) + 0.3}]
                if {$hi > $lo} { lappend spans [list $lo $hi] }
            }
        }
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span lo hi
            if {[llength $merged] && $lo <= [lindex $merged end 1] + 0.5} {
                lset merged end 1 [expr {max($hi, [lindex $merged end 1])}]
            } else {
                lappend merged [list $lo $hi]
            }
        }
        set ty [snap [expr {$base + $sign * ($k + 0.5) * $pitch}]]
        set tv [snap [expr {$base + $sign * $tie_k * $pitch}]]
        foreach span $merged {
            lassign $span lo hi
            if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
            set xc ""
            for {set x [snap [expr {$lo + 0.2}]]} {$x <= $hi + 3.0} {set x [expr {$x + 0.05}]} {
                set free 1
                foreach t $terms {
                    lassign $t tnet tx ty0 tdir layer
                    if {$layer ne "m2" || abs($tx - $x) >= 0.5} continue
                    lassign [dict get $track $tnet] tk
                    set tt [expr {$base + $sign * $tk * $pitch}]
                    if {max($ty0, $tt) > min($ty, $tv) - 0.4 && min($ty0, $tt) < max($ty, $tv) + 0.4} { set free 0; break }
                }
                if {$free} { set xc $x; break }
            }
            if {$xc eq ""} { error "no free Metal2 drop for the shield at $ty" }
            set hi [expr {max($hi, $xc + 0.2)}]
            rect m3 [expr {$lo - 0.15}] [expr {$ty - 0.1}] [expr {$hi + 0.15}] [expr {$ty + 0.1}]
            square via2 $xc $ty 0.2
            rect m2 [expr {$xc - 0.1}] [expr {min($ty, $tv) - 0.15}] [expr {$xc + 0.1}] [expr {max($ty, $tv) + 0.15}]
            square via2 $xc $tv 0.2
        }
    }
}

proc route {channels} {
    set trunk_y [dict create]
    foreach channel $channels {
        lassign $channel near far base sign pitch shielded
        lassign [assign_tracks $near $far] track
        set terms [concat $near $far]
        if {$shielded} { shields $track $terms $base $sign $pitch }
        foreach net [dict keys $track] {
            lassign [dict get $track $net] k a b
            set ty [snap [expr {$base + $sign * $k * $pitch}]]
            rect m3 [expr {$a - 0.15}] [expr {$ty - 0.1}] [expr {$b + 0.15}] [expr {$ty + 0.1}]
            if {[dict exists $::trunk_x $net]} {
                set tx [dict get $::trunk_x $net]
                square via2 $tx $ty 0.2
                dict lappend trunk_y $net $ty
            }
            foreach t $terms {
                lassign $t tnet x y tdir layer
                if {$tnet ne $net} continue
                set reach [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
                if {$layer eq "m2"} {
                    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $reach
                    square via2 $x $ty 0.2
                } else {
                    rect m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $reach
                    square via3 $x $ty 0.2
                }
            }
        }
    }
    foreach net [dict keys $trunk_y] {
        set ys [dict get $trunk_y $net]
        set tx [dict get $::trunk_x $net]
        set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        if {$yb - $ya < 1.0} { set yb [expr {$ya + 1.0}] }
        rect m2 [expr {$tx - 0.1}] $ya [expr {$tx + 0.1}] $yb
        dict set ::trunks $net [list $tx $ya $yb]
    }
}

# BUILD
# A dry pass finds each row's box and terminals, so that its channels can be sized before drawing.
proc shared {kind} { return [expr {[lindex $kind 0] in {slices_2 array}}] }

proc split_terms {terms} {
    set up {}
    set down {}
    foreach t $terms {
        if {[lindex $t 3] eq "up"} { lappend up $t } else { lappend down $t }
    }
    return [list $up $down]
}

# Channels in order from the bottom as {near far}, for a list of rows' terminals
proc channel_terms {row_list row_terms} {
    set channels {}
    set count [llength $row_list]
    for {set index 0} {$index < $count} {incr index} {
        lassign [split_terms [lindex $row_terms $index]] up down
        if {$index == 0 || ![shared [lindex $row_list [expr {$index - 1}]]]} {
            lappend channels [list $down {}]
        }
        if {[shared [lindex $row_list $index]]} {
            lassign [split_terms [lindex $row_terms [expr {$index + 1}]]] next_up next_down
            lappend channels [list $up $next_down]
        } else {
            lappend channels [list $up {}]
        }
    }
    return $channels
}

proc build {} {
    global row_y row_box row_terms dry row_gap track_margin track_pitch flip
    set flip 0
    set row_list [rows]
    set boxes {}
    set all_terms {}
    set dry 1
    foreach kind $row_list {
        set row_y 0
        set row_box {1e9 1e9 -1e9 -1e9}
        set row_terms {}
        draw_row $kind
        lappend boxes $row_box
        lappend all_terms $row_terms
    }
    load ribflo_refnet
    set dry_channels [channel_terms $row_list $all_terms]
    trunk_plan $dry_channels
    set heights [lmap channel $dry_channels {lindex [assign_tracks {*}$channel] 1}]

    # rows from the bottom, each after its channel below
    set y 0
    set dry 0
    set channel 0
    set real_terms {}
    set bases {}
    set count [llength $row_list]
    for {set index 0} {$index < $count} {incr index} {
        set kind [lindex $row_list $index]
        set box [lindex $boxes $index]
        set joined_below [expr {$index > 0 && [shared [lindex $row_list [expr {$index - 1}]]]}]
        if {$joined_below} {
            set down 0
        } else {
            set down [expr {2 * $track_margin + [lindex $heights $channel] * $track_pitch}]
            incr channel
        }
        set row_y [snap [expr {$y + $down - [lindex $box 1]}]]
        set row_box {1e9 1e9 -1e9 -1e9}
        set row_terms {}
        draw_row $kind
        lappend real_terms $row_terms
        lassign $row_box bx0 by0 bx1 by1
        if {!$joined_below} { lappend bases [list [expr {$by0 - $track_margin}] -1 $track_pitch 0] }
        set pitch [expr {[shared $kind] ? $::shared_pitch : $track_pitch}]
        lappend bases [list [expr {$by1 + $track_margin}] 1 $pitch [shared $kind]]
        set up [expr {2 * $track_margin + [lindex $heights $channel] * $pitch}]
        incr channel
        set y [expr {$by1 + $up + ([shared $kind] ? 0 : $row_gap)}]
    }
    set channels {}
    foreach terms [channel_terms $row_list $real_terms] base $bases {
        lappend channels [concat $terms $base]
    }
    route $channels
}

set trunks [dict create]
load ribflo_refnet
build

# PORTS
set index 1
foreach net $ports {
    lassign [dict get $trunks $net] x ya yb
    box [um [expr {$x - 0.1}]] [um $ya] [um [expr {$x + 0.1}]] [um [expr {$ya + 0.4}]]
    label $net FreeSans 0.2 0 0 0 c metal2
    port make $index
    incr index
}

select top cell
puts "area_um2 [expr {[lindex [box values] 2] - [lindex [box values] 0]}] x [expr {[lindex [box values] 3] - [lindex [box values] 1]}]"
gds write $out
quit -noprompt
