# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lo_mixer.tcl
# Writes build/layout/lo_mixer.gds and the cells' .mag files beside it.

set root [pwd]
set out $root/build/layout
set placed [dict create]
set dev [dict create]
set chan [dict create]
set reach [dict create]
set spans [dict create]
file mkdir $out
cd $out

cellname create lo_mixer
load lo_mixer
catch {cellname delete (UNNAMED)}
select top cell
edit

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}
# Vias 0.3 um square; a stack's middle metals get 0.3 x 0.52 um pads for their minimum area.
proc cut {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    if {[llength $layers] > 1} {
        set first [expr {[string index [lindex $layers 0] end] - 1}]
        set last [expr {[string index [lindex $layers end] end] - 2}]
        foreach layer [lrange {metal2 metal3 metal4 metal5} $first $last] {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.26}]
        }
    }
}
# An array of 0.3 um vias on a 0.6 um pitch filling a rectangle; a stack's middle metals cover it.
proc vias {layers x1 y1 x2 y2} {
    if {[llength $layers] > 1} {
        set first [expr {[string index [lindex $layers 0] end] - 1}]
        set last [expr {[string index [lindex $layers end] end] - 2}]
        foreach layer [lrange {metal2 metal3 metal4 metal5} $first $last] {
            rect $layer $x1 $y1 $x2 $y2
        }
    }
    for {set x [expr {$x1 + 0.15}]} {$x + 0.15 <= $x2 + 1e-6} {set x [expr {$x + 0.6}]} {
        for {set y [expr {$y1 + 0.15}]} {$y + 0.15 <= $y2 + 1e-6} {set y [expr {$y + 0.6}]} {
            foreach layer $layers {
                rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
        }
    }
}
proc pin_label {net layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net FreeSans 0.4 0 0 0 c $layer
    port make
}

# DEVICE PLACEMENT
# One instance from the kit's generator, its lower left corner at (x, y) in um; returns its right edge.
# MOS sizes are the schematic's total width and finger count; terminals are the nets it is wired to
# (d g s b, r1 r2 b, or top bottom).
proc mos {type inst wtot l nf x y {terminals {}}} {
    global placed dev
    dict set placed $inst [list $x $y $wtot $l $nf]
    dict set dev $inst [list mos $x $y $terminals]
    box position $x $y
    magic::gencell sg13g2::$type $inst w [expr {$wtot / $nf}] l $l nf $nf guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 100
    select cell $inst
    return [lindex [box values] 2]
}
proc mim {inst w l x y {terminals {}}} {
    global dev
    dict set dev $inst [list mim $x $y $terminals]
    box position $x $y
    magic::gencell sg13g2::cap_cmim $inst w $w l $l
    select cell $inst
    return [lindex [box values] 2]
}
proc res {type inst w l x y {terminals {}}} {
    global dev
    dict set dev $inst [list res $x $y $terminals]
    box position $x $y
    magic::gencell sg13g2::$type $inst w $w l $l bar 0
    select cell $inst
    return [lindex [box values] 2]
}

# A row of devices from a list of {type name w l nf terminals}, 3.5 um apart (wells of different nets,
# NW.b1 and NBL.c), their bottoms at y; a MIM's nf is the extra space on its left. Nets named in map are global; the others get the prefix.
# Returns the instances.
proc row {devices prefix map x y} {
    set insts {}
    foreach d $devices {
        lassign $d type name w l nf terminals
        set terminals [lmap n $terminals {expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"}}]
        set inst $prefix$name
        switch -glob -- $type {
            sg13_* {set right [mos $type $inst $w $l $nf $x $y $terminals]}
            rppd - rhigh {set right [res $type $inst $w $l $x $y $terminals]}
            mim {
                set x [expr {$x + $nf}]
                set right [mim $inst $w $l $x $y $terminals]
            }
        }
        lappend insts $inst
        set x [expr {$right + 3.5}]
    }
    return $insts
}

# MIXER SWITCHES
# Four matched pairs, each phase's switch to rfp beside its switch to rfn, the pairs in phase order
# on a 30 um pitch with a dummy at each end; the n switches are mirrored in the second half so that
# p and n share one centroid. Each coupling MIM sits over its own pair, so the four gate routes are
# equal and straight.
set pitch 30.0
set width 13.26
foreach {k first second} {0 s0p s0n 1 s1p s1n 2 s2n s2p 3 s3n s3p} {
    set x0 [expr {$pitch * $k + 16.0}]
    mos sg13_lv_nmos xmx_$first 48 0.13 24 $x0 0
    mos sg13_lv_nmos xmx_$second 48 0.13 24 [expr {$x0 + $width + 1.5}] 0
}
mos sg13_lv_nmos xdum_l 48 0.13 24 [expr {16.0 - $width - 2.0}] 0 {vss vss vss vss}
mos sg13_lv_nmos xdum_r 48 0.13 24 [expr {$pitch * 4 + 16.0}] 0 {vss vss vss vss}
set switch_right [expr {$pitch * 4 + 16.0 + $width + 4.0}]

# COUPLING CAPACITORS AND GATE RESISTORS
foreach k {0 1 2 3} {
    set xc [expr {$pitch * $k + 16.0 + $width + 0.75}]
    mim xmx_cc$k 23 23 [expr {$xc - 12.1}] 8
    res rhigh xmx_rg$k 1 2.9 [expr {$xc + 12.1 + 0.5}] 20
}

# GATE BIAS
# Two rows right of the switch array: the mirror below, the OTA, replica and passives above it.
set mirror {
    {sg13_lv_nmos ien 0.5 0.13 1 {enb en vss vss}} {sg13_lv_pmos iep 1 0.13 1 {enb en vdd vdd}}
    {sg13_lv_nmos mbd 4 2 1 {ibias ibias vss vss}} {sg13_lv_nmos mbm 4 2 1 {pg ibias vss vss}}
    {sg13_lv_pmos mpd 8 2 2 {pg pg vdd vdd}} {sg13_lv_pmos mpt 16 2 4 {tail pg vdd vdd}}
    {sg13_lv_pmos mps 8 2 2 {vfb pg vdd vdd}} {sg13_lv_pmos mpb 96 2 24 {vb pg vdd vdd}}
}
set bias {
    {sg13_lv_pmos mp1 16 1 2 {bd vfb tail tail}} {sg13_lv_pmos mp2 16 1 2 {bo vcm tail tail}}
    {sg13_lv_nmos mn3 4 2 1 {bd bd vss vss}} {sg13_lv_nmos mn4 4 2 1 {bo bd vss vss}}
    {sg13_lv_nmos mk 20 0.5 4 {vu bo vss vss}} {sg13_lv_nmos rep 40 0.13 20 {vb vb vu vss}}
    {sg13_lv_nmos mcl 10 0.13 5 {vb enb vss vss}}
    {mim cc 18 18 1.0 {bo cz}} {rppd rz 1 16 1 {cz vu vss}} {rppd rs 1 110 1 {vfb vu vss}}
}
set bias_map {en en vdd vdd vss vss vcm vcm ibias ibias vb vb}
set mirror_row [row $mirror xmx_ $bias_map [expr {$switch_right + 6}] 0]
set bias_row [row $bias xmx_ $bias_map [expr {$switch_right + 6}] 19]

# LOGEN: PHASES
# Each row is 9 um right of the one below, so that its LO route (Metal4 from the driver to its MIM's
# column, then TopMetal1 down to the MIM) is as long as the others: 21 um more TopMetal1, 21 um less
# Metal4 a row.
set phase {
    {sg13_lv_nmos na2 10 0.13 5 {n1 sel vss vss}} {sg13_lv_nmos na1 10 0.13 5 {x ck n1 vss}}
    {sg13_lv_pmos pa1 8 0.13 4 {x ck vdd vdd}} {sg13_lv_pmos pa2 1 0.13 1 {x sel vdd vdd}}
    {sg13_lv_nmos yn 10 0.13 5 {y x vss vss}} {sg13_lv_pmos yp 20 0.13 10 {y x vdd vdd}}
    {sg13_lv_nmos d1n 12 0.13 6 {yb y vss vss}} {sg13_lv_pmos d1p 4 0.13 2 {yb y vdd vdd}}
    {rppd dr 1 1.3 1 {yb yr vss}} {mim dc 3.65 3.65 0.5 {yr vss}}
    {sg13_lv_nmos d2n 16 0.13 8 {yd yr vss vss}} {sg13_lv_pmos d2p 12 0.13 6 {yd yr vdd vdd}}
    {sg13_lv_nmos fa 36 0.13 18 {zn yd n2 vss}} {sg13_lv_nmos fb 36 0.13 18 {n2 y vss vss}}
    {sg13_lv_pmos fc 2 0.13 1 {zn yd vdd vdd}} {sg13_lv_pmos fd 28 0.13 14 {zn y vdd vdd}}
    {sg13_lv_nmos i3n 24 0.13 12 {lo zn vss vss}} {sg13_lv_pmos i3p 32 0.13 16 {lo zn vdd vdd}}
}
set logen_map {vdd vdd vss vss en en enb enb ckp ckp ckpb ckpb ckn ckn cknb cknb ckps ckps ckns ckns
    clkp clkp clkn clkn a a ab ab b b bb bb}
set phase_y {55 76 97 118}
foreach k {0 1 2 3} ck {ckps ckns ckps ckns} sel {bb a b ab} {
    set map [dict merge $logen_map [dict create ck $ck sel $sel lo lo$k]]
    set phase_row($k) [row $phase xlo_xp${k}_ $map [expr {1.0 + 9.0 * $k}] [lindex $phase_y $k]]
}

# LOGEN: DIVIDER AND CLOCKS
# The reset devices lead both latch rows, with the en inverter beside the first, to keep enb short:
# routed through the clock row, its 85 fF let the reset release 0.5 ns after the clocks started and
# the divider locked with all four outputs high (extracted core, typ).
set latch {
    {sg13_lv_nmos rst 2 0.13 1 {m rst vss vss}}
    {sg13_lv_nmos md 6 0.13 3 {mb d t1 vss}} {sg13_lv_nmos mc1 6 0.13 3 {t1 ck vss vss}}
    {sg13_lv_pmos pd 8 0.13 4 {mb d u1 vdd}} {sg13_lv_pmos pc1 8 0.13 4 {u1 ckb vdd vdd}}
    {sg13_lv_nmos mdb 6 0.13 3 {m db t2 vss}} {sg13_lv_nmos mc2 6 0.13 3 {t2 ck vss vss}}
    {sg13_lv_pmos pdb 8 0.13 4 {m db u2 vdd}} {sg13_lv_pmos pc2 8 0.13 4 {u2 ckb vdd vdd}}
    {sg13_lv_pmos kp1 3 0.13 1 {m mb vdd vdd}} {sg13_lv_nmos kn1 1 0.13 1 {m mb vss vss}}
    {sg13_lv_pmos kp2 3 0.13 1 {mb m vdd vdd}} {sg13_lv_nmos kn2 1 0.13 1 {mb m vss vss}}
    {sg13_lv_nmos bqn 4 0.13 2 {q mb vss vss}} {sg13_lv_pmos bqp 8 0.13 4 {q mb vdd vdd}}
    {sg13_lv_nmos bbn 4 0.13 2 {qb m vss vss}} {sg13_lv_pmos bbp 8 0.13 4 {qb m vdd vdd}}
}
set latch_y {139 162}
set map [dict merge $logen_map {ck ckp ckb ckpb d bb db b rst enb q a qb ab}]
set enable {{sg13_lv_nmos enn 0.5 0.13 1 {enb en vss vss}} {sg13_lv_pmos enp 1 0.13 1 {enb en vdd vdd}}}
set latch_row(a) [row [concat $enable $latch] xlo_xla_ $map 1 [lindex $latch_y 0]]
set map [dict merge $logen_map {ck ckn ckb cknb d a db ab rst enb q b qb bb}]
set latch_row(b) [row $latch xlo_xlb_ $map 1 [lindex $latch_y 1]]
set clocks {
    {sg13_lv_nmos bp1a 6 0.13 3 {ckpb clkp n1p vss}} {sg13_lv_nmos bp1b 6 0.13 3 {n1p en vss vss}}
    {sg13_lv_pmos bp1c 6 0.13 3 {ckpb clkp vdd vdd}} {sg13_lv_pmos bp1d 1 0.13 1 {ckpb en vdd vdd}}
    {sg13_lv_nmos bp2n 4 0.13 2 {ckp ckpb vss vss}} {sg13_lv_pmos bp2p 8 0.13 4 {ckp ckpb vdd vdd}}
    {sg13_lv_nmos bn1a 6 0.13 3 {cknb clkn n1n vss}} {sg13_lv_nmos bn1b 6 0.13 3 {n1n en vss vss}}
    {sg13_lv_pmos bn1c 6 0.13 3 {cknb clkn vdd vdd}} {sg13_lv_pmos bn1d 1 0.13 1 {cknb en vdd vdd}}
    {sg13_lv_nmos bn2n 4 0.13 2 {ckn cknb vss vss}} {sg13_lv_pmos bn2p 8 0.13 4 {ckn cknb vdd vdd}}
    {sg13_lv_nmos sp1a 8 0.13 4 {ckpsb clkp m1p vss}} {sg13_lv_nmos sp1b 8 0.13 4 {m1p en vss vss}}
    {sg13_lv_pmos sp1c 6 0.13 3 {ckpsb clkp vdd vdd}} {sg13_lv_pmos sp1d 1 0.13 1 {ckpsb en vdd vdd}}
    {sg13_lv_nmos sp2n 8 0.13 4 {ckps ckpsb vss vss}} {sg13_lv_pmos sp2p 16 0.13 8 {ckps ckpsb vdd vdd}}
    {sg13_lv_nmos sn1a 8 0.13 4 {cknsb clkn m1n vss}} {sg13_lv_nmos sn1b 8 0.13 4 {m1n en vss vss}}
    {sg13_lv_pmos sn1c 6 0.13 3 {cknsb clkn vdd vdd}} {sg13_lv_pmos sn1d 1 0.13 1 {cknsb en vdd vdd}}
    {sg13_lv_nmos sn2n 8 0.13 4 {ckns cknsb vss vss}} {sg13_lv_pmos sn2p 16 0.13 8 {ckns cknsb vdd vdd}}
}
set clock_y 185
set clock_row [row $clocks xlo_x $logen_map 1 $clock_y]

# DEVICE GEOMETRY
# Read back from each generated cell: its FIXED_BBOX, rectangles by layer and label positions, in um
# of the cell, whose FIXED_BBOX corner sits where it was placed.
writeall force
proc geometry {inst} {
    global out dev
    set f [open $out/[instance list celldef $inst].mag]
    set text [read $f]
    close $f
    set s [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text all bx1 by1 bx2 by2
    lassign [dict get $dev $inst] kind x y
    set g [dict create dx [expr {$x - $bx1 * $s}] dy [expr {$y - $by1 * $s}] \
        left $x right [expr {$x + ($bx2 - $bx1) * $s}] bottom $y top [expr {$y + ($by2 - $by1) * $s}]]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line all layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line all x1 y1 x2 y2]} {
            dict lappend g $layer [list [expr {$x1 * $s}] [expr {$y1 * $s}] [expr {$x2 * $s}] [expr {$y2 * $s}]]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line all lx ly name]} {
            dict set g label_$name [list [expr {$lx * $s}] [expr {$ly * $s}]]
        }
    }
    return $g
}

# ESCAPES
# Each terminal is brought out on Metal2 beside its device to a via onto Metal3, from where a vertical
# Metal3 wire reaches its net's track; each returns {net x y} triples. A MOS: gate bar to the left,
# body ring by a Metal1 strip to the left; drains (even columns) and sources (odd columns) on two Metal2
# bars to the right, or for one finger the drain to the left and the source to the right.
proc mos_escapes {inst} {
    global dev
    lassign [lindex [dict get $dev $inst] 3] d g s b
    set q [geometry $inst]
    dict with q {}
    set yc $dy
    set contacts [expr {[dict exists $q ndiffc] ? [dict get $q ndiffc] : [dict get $q pdiffc]}]
    set cols [lsort -real -unique [lmap r $contacts {expr {round(100 * ($dx + ([lindex $r 0] + [lindex $r 2]) / 2.0)) / 100.0}}]]
    set gx2 -1e9
    foreach r $polycont {
        if {[lindex $r 1] > 0} {
            set yg [expr {$dy + ([lindex $r 1] + [lindex $r 3]) / 2.0}]
            set gx2 [expr {max($gx2, $dx + [lindex $r 2])}]
        }
    }
    set points {}

    # gate; the generator's via on a lone finger's lower gate pad gets a Metal2 pad of minimum area
    if {[llength $cols] == 2} {
        foreach r $polycont {
            if {[lindex $r 3] < 0} {
                set xv [expr {$dx + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
                set yv [expr {$dy + ([lindex $r 1] + [lindex $r 3]) / 2.0}]
                rect metal2 [expr {$xv - 0.36}] [expr {$yv - 0.1}] [expr {$xv + 0.36}] [expr {$yv + 0.1}]
            }
        }
    }
    rect metal2 [expr {$left - 0.7}] [expr {$yg - 0.1}] [expr {$gx2 + 0.05}] [expr {$yg + 0.1}]
    rect metal2 [expr {$left - 0.7}] [expr {$yg - 0.1}] [expr {$left - 0.4}] [expr {$yg + 0.35}]
    cut via2 [expr {$left - 0.55}] [expr {$yg + 0.2}]
    lappend points $g [expr {$left - 0.55}] [expr {$yg + 0.2}]

    # drain and source
    set half [expr {([lindex $contacts 0 3] - [lindex $contacts 0 1]) / 2.0}]
    if {[llength $cols] == 2} {
        lassign $cols c0 c1
        if {$half < 0.3} {
            # 0.5 um finger: the gate vias' Metal2 endcaps leave 0.2 um for the drain and source bars,
            # so their vias move 0.02 um outwards and the bars end 0.05 um past them (M2.b, M2.c1)
            lassign {0.12 0.08 0.1 0.1 0.125} vout vin vh bh bend
        } else {
            lassign {0.11 0.11 0.13 0.15 0.11} vout vin vh bh bend
        }
        rect via1 [expr {$c0 - $vout}] [expr {$yc - $vh}] [expr {$c0 + $vin}] [expr {$yc + $vh}]
        rect metal2 [expr {$left - 1.3}] [expr {$yc - $bh}] [expr {$c0 + $bend}] [expr {$yc + $bh}]
        cut via2 [expr {$left - 1.15}] $yc
        lappend points $d [expr {$left - 1.15}] $yc
        rect via1 [expr {$c1 - $vin}] [expr {$yc - $vh}] [expr {$c1 + $vout}] [expr {$yc + $vh}]
        rect metal2 [expr {$c1 - $bend}] [expr {$yc - $bh}] [expr {$right + 0.7}] [expr {$yc + $bh}]
        cut via2 [expr {$right + 0.55}] $yc
        lappend points $s [expr {$right + 0.55}] $yc
        set xb [expr {$left - 1.75}]
    } else {
        set ydd [expr {$yc + 0.5}]
        set yss [expr {$yc - 0.5}]
        set k 0
        foreach c $cols {
            set yv [expr {$k % 2 == 0 ? $ydd : $yss}]
            rect via1 [expr {$c - 0.11}] [expr {$yv - 0.15}] [expr {$c + 0.11}] [expr {$yv + 0.15}]
            incr k
        }
        rect metal2 [expr {[lindex $cols 0] - 0.16}] [expr {$ydd - 0.15}] [expr {$right + 0.7}] [expr {$ydd + 0.15}]
        cut via2 [expr {$right + 0.55}] $ydd
        lappend points $d [expr {$right + 0.55}] $ydd
        rect metal2 [expr {[lindex $cols 1] - 0.16}] [expr {$yss - 0.15}] [expr {$right + 1.3}] [expr {$yss + 0.15}]
        cut via2 [expr {$right + 1.15}] $yss
        lappend points $s [expr {$right + 1.15}] $yss
        set xb [expr {$left - 1.15}]
    }

    # body
    rect metal1 [expr {$xb - 0.15}] [expr {$yc - 0.15}] [expr {$left + 0.05}] [expr {$yc + 0.15}]
    cut {via1 via2} $xb $yc
    lappend points $b $xb $yc
    return $points
}
# A resistor: both heads on Metal2 to the right, the body ring to the left.
proc res_escapes {inst} {
    global dev
    lassign [lindex [dict get $dev $inst] 3] r1 r2 b
    set q [geometry $inst]
    dict with q {}
    set points {}
    foreach {name net xe} [list R1 $r1 0.55 R2 $r2 1.15] {
        lassign [dict get $q label_$name] lx ly
        set xh [expr {$dx + $lx}]
        set yh [expr {$dy + $ly}]
        rect metal2 [expr {$xh - 0.43}] [expr {$yh - 0.15}] [expr {$right + $xe + 0.15}] [expr {$yh + 0.15}]
        cut via2 [expr {$right + $xe}] $yh
        lappend points $net [expr {$right + $xe}] $yh
    }
    rect metal1 [expr {$left - 0.7}] [expr {$dy - 0.15}] [expr {$left + 0.05}] [expr {$dy + 0.15}]
    cut {via1 via2} [expr {$left - 0.55}] $dy
    lappend points $b [expr {$left - 0.55}] $dy
    return $points
}
# A MIM: the bottom plate (Metal5) out to the right; the top plate is reached from its track (drop).
proc mim_escapes {inst} {
    global dev
    lassign [lindex [dict get $dev $inst] 3] t bt
    set q [geometry $inst]
    dict with q {}
    set ym [expr {($bottom + $top) / 2.0}]
    rect metal5 [expr {$right - 0.3}] [expr {$ym - 0.3}] [expr {$right + 0.85}] [expr {$ym + 0.3}]
    cut {via3 via4} [expr {$right + 0.55}] $ym
    return [list $bt [expr {$right + 0.55}] $ym]
}
proc escapes {inst} {
    global dev
    return [[lindex [dict get $dev $inst] 0]_escapes $inst]
}

# CHANNELS
# A channel holds one Metal4 track a net, stacked from y0 in direction dir (1 up, -1 down) 0.6 um
# apart against crosstalk; tracks are {net width}. Each escape reaches its track on Metal3; a net with a spine runs its track out to
# the spine, a Metal5 column left of the core.
proc channel {name y0 dir tracks} {
    global chan
    set y $y0
    foreach t $tracks {
        lassign $t net w
        set yt [expr {$y + $dir * $w / 2.0}]
        dict set chan $name $net [list $yt $w]
        set y [expr {$y + $dir * ($w + 0.6)}]
    }
}
proc drop {name insts} {
    global chan reach dev
    foreach inst $insts {
        foreach {net xe ye} [escapes $inst] {
            if {![dict exists $chan $name $net]} {
                error "$inst: net $net has no track in channel $name"
            }
            lassign [dict get $chan $name $net] yt w
            rect metal3 [expr {$xe - 0.15}] [expr {min($ye, $yt) - 0.15}] [expr {$xe + 0.15}] [expr {max($ye, $yt) + 0.15}]
            cut via3 $xe $yt
            dict lappend reach $name,$net $xe
        }
        # a MIM's top plate: TopMetal1 from its centre straight over its track, down through TopVia1
        if {[lindex [dict get $dev $inst] 0] eq "mim"} {
            set net [lindex [dict get $dev $inst] 3 0]
            set q [geometry $inst]
            set xm [expr {([dict get $q left] + [dict get $q right]) / 2.0}]
            set ym [expr {([dict get $q bottom] + [dict get $q top]) / 2.0}]
            lassign [dict get $chan $name $net] yt
            rect metal6 [expr {$xm - 0.9}] [expr {min($ym, $yt) - 0.9}] [expr {$xm + 0.9}] [expr {max($ym, $yt) + 0.9}]
            rect via5 [expr {$xm - 0.45}] [expr {$yt - 0.45}] [expr {$xm + 0.45}] [expr {$yt + 0.45}]
            cut via4 $xm $yt
            dict lappend reach $name,$net $xm
        }
    }
}
proc tracks {name {spines 1}} {
    global chan reach spine spans
    dict for {net t} [dict get $chan $name] {
        lassign $t yt w
        if {![dict exists $reach $name,$net]} {
            error "channel $name: track $net reaches nothing"
        }
        set xs [dict get $reach $name,$net]
        set y1 [expr {$yt - $w / 2.0}]
        set y2 [expr {$yt + $w / 2.0}]
        if {$spines && [dict exists $spine $net]} {
            lassign [dict get $spine $net] sx sw
            lappend xs [expr {$sx - $sw / 2.0 + 0.15}] [expr {$sx + $sw / 2.0 - 0.15}]
            dict lappend spans $net $y1 $y2
            vias via4 [expr {$sx - $sw / 2.0}] $y1 [expr {$sx + $sw / 2.0}] $y2
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        rect metal4 $x1 $y1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 1.0)}] $y2
    }
}

# SPINES
# vdd and vss 8 um wide for logen's 8 mA (typ, 10 mA at the fast corners), the others 0.6 um on a
# 3 um pitch: at 1.2 um the complementary spines (a and ab, b and bb) coupled 30 fF over their length
# and the divider locked with both outputs high.
set spine [dict create vss {-6.0 8.0} vdd {-15.5 8.0}]
set x -21.0
foreach net {en enb clkp clkn ckp ckpb ckn cknb ckps ckns a ab b bb vb} {
    dict set spine $net [list $x 0.6]
    set x [expr {$x - 3.0}]
}

# SWITCH WIRING
# Fingers at a 0.51 um pitch about the cell's centre (6.63 um, 1.59 um from its corner): drains on
# the even columns, sources on the odd ones. Each switch gets an M2 bar over its drains (towards its
# RF bus) and one over its sources; three via stacks join the drain bar to its RF bus on Metal5, two
# Metal3 straps take the source bar down to its input track on Metal4, and a Metal3 strap takes the
# gate bar straight up to its MIM's bottom plate.
set track {ip -1.5 in -2.5 qp -3.5 qn -4.5}
proc switch_wire {inst rf input} {
    global placed track
    lassign [dict get $placed $inst] x y
    set ox [expr {$x + 6.63}]
    set oy [expr {$y + 1.59}]
    set yrf [expr {$rf eq "rfp" ? $oy + 0.5 : $oy - 0.5}]
    set yin [expr {$rf eq "rfp" ? $oy - 0.5 : $oy + 0.5}]
    for {set k 0} {$k <= 24} {incr k} {
        set xk [expr {$ox - 6.12 + 0.51 * $k}]
        set yk [expr {$k % 2 == 0 ? $yrf : $yin}]
        rect via1 [expr {$xk - 0.13}] [expr {$yk - 0.15}] [expr {$xk + 0.13}] [expr {$yk + 0.15}]
    }
    rect metal2 [expr {$ox - 6.25}] [expr {$yrf - 0.15}] [expr {$ox + 6.25}] [expr {$yrf + 0.15}]
    rect metal2 [expr {$ox - 5.74}] [expr {$yin - 0.15}] [expr {$ox + 5.74}] [expr {$yin + 0.15}]
    foreach k {4 12 20} {
        cut {via2 via3 via4} [expr {$ox - 6.12 + 0.51 * $k}] $yrf
    }
    set yt [dict get $track $input]
    foreach k {7 17} {
        set xk [expr {$ox - 6.12 + 0.51 * $k}]
        cut via2 $xk $yin
        rect metal3 [expr {$xk - 0.15}] [expr {$yt - 0.15}] [expr {$xk + 0.15}] [expr {$yin + 0.15}]
        cut via3 $xk $yt
    }
    rect metal2 [expr {$ox - 6.0}] [expr {$oy + 1.075}] [expr {$ox + 6.0}] [expr {$oy + 1.365}]
    set xg [expr {$ox - 0.255}]
    cut via2 $xg [expr {$oy + 1.22}]
    rect metal3 [expr {$xg - 0.15}] [expr {$oy + 1.07}] [expr {$xg + 0.15}] 8.65
    cut {via3 via4} $xg 8.5
}
foreach {inst rf input} {s0p rfp ip s0n rfn in s1p rfp qp s1n rfn qn s2p rfp in s2n rfn ip s3p rfp qn s3n rfn qp} {
    switch_wire xmx_$inst $rf $input
}

# RF BUSES AND INPUT TRACKS
set left 16.0
set right [expr {$pitch * 3 + 16.0 + 2 * $width + 1.5}]
rect metal5 $left 1.79 $right 2.39
rect metal5 $left 0.79 $right 1.39
foreach {net yt} $track {
    rect metal4 $left [expr {$yt - 0.25}] $right [expr {$yt + 0.25}]
}
foreach {net x1 y1 x2 y2 layer} [list rfp $left 1.79 [expr {$left + 1}] 2.39 metal5 \
        rfn $left 0.79 [expr {$left + 1}] 1.39 metal5 \
        ip $left -1.75 [expr {$left + 1}] -1.25 metal4 in $left -2.75 [expr {$left + 1}] -2.25 metal4 \
        qp $left -3.75 [expr {$left + 1}] -3.25 metal4 qn $left -4.75 [expr {$left + 1}] -4.25 metal4] {
    box $x1 $y1 $x2 $y2
    label $net FreeSans 0.4 0 0 0 c $layer
    port make
}

# SWITCH RINGS AND DUMMIES
# A Metal1 rail under the row joins the switches' rings and runs out to the vss spine; every terminal
# of the two dummies drops onto it.
# The rail stays 0.6 um below the rings and meets each at its corners, so that the rings' lower edges
# keep their narrow width next to the gate bars (M1.e).
rect metal1 -9.8 -1.2 $switch_right -0.6
vias {via1 via2 via3 via4} -9.7 -1.2 -2.3 -0.6
foreach inst [dict keys $placed] {
    if {[string match xmx_s* $inst] || [string match xdum_* $inst]} {
        lassign [dict get $placed $inst] x
        rect metal1 $x -0.6 [expr {$x + 0.3}] 0.0
        rect metal1 [expr {$x + $width - 0.3}] -0.6 [expr {$x + $width}] 0.0
    }
}
foreach inst {xdum_l xdum_r} {
    foreach {net xe ye} [escapes $inst] {
        rect metal3 [expr {$xe - 0.15}] -1.05 [expr {$xe + 0.15}] [expr {$ye + 0.15}]
        cut {via1 via2} $xe -0.9
    }
}
dict set spans vss -1.2 -0.6

# GATE BIAS ROUTES
# Gate resistors: the head at each gate steps up to Metal5 and joins its MIM's bottom plate; the vb
# head and the body ring rise on Metal3 to a channel above the coupling MIMs.
channel mx 33.85 1 {{vb 0.3} {vss 1.0}}
foreach k {0 1 2 3} {
    set inst xmx_rg$k
    set q [geometry $inst]
    dict with q {}
    set xc [expr {$pitch * $k + 16.0 + $width + 0.75}]
    lassign $label_R2 lx ly
    set xh [expr {$dx + $lx}]
    set y2 [expr {$dy + $ly}]
    cut {via2 via3 via4} $xh $y2
    rect metal5 [expr {$xc + 11.6}] [expr {$y2 - 0.3}] [expr {$xh + 0.15}] [expr {$y2 + 0.3}]
    lassign $label_R1 lx ly
    set y1 [expr {$dy + $ly}]
    cut via2 $xh $y1
    lassign [dict get $chan mx vb] yt
    rect metal3 [expr {$xh - 0.15}] [expr {$y1 - 0.15}] [expr {$xh + 0.15}] [expr {$yt + 0.15}]
    cut via3 $xh $yt
    dict lappend reach mx,vb $xh
    rect metal1 [expr {$right - 0.05}] [expr {$dy - 0.15}] [expr {$right + 0.7}] [expr {$dy + 0.15}]
    set xb [expr {$right + 0.55}]
    cut {via1 via2} $xb $dy
    lassign [dict get $chan mx vss] yt
    rect metal3 [expr {$xb - 0.15}] [expr {$dy - 0.15}] [expr {$xb + 0.15}] [expr {$yt + 0.15}]
    cut via3 $xb $yt
    dict lappend reach mx,vss $xb
}
tracks mx

# Bias rows: each channel lies below its row, the mirror's clear of the switch array's input tracks.
# The upper channel stays local (it would cross the coupling MIMs' gate straps on its way to the
# spines): its shared nets step down to the lower one on Metal3 right of both rows.
channel bias -6.5 -1 {{vss 1.0} {vdd 1.0} {en 0.3} {xmx_enb 0.3} {ibias 0.3} {xmx_pg 0.3} {xmx_tail 0.3}
    {xmx_vfb 0.3} {vb 0.3}}
channel upper 17.5 -1 {{vss 1.0} {xmx_tail 0.3} {xmx_vfb 0.3} {xmx_bd 0.3} {xmx_bo 0.3} {vcm 0.3}
    {xmx_vu 0.3} {vb 0.3} {xmx_enb 0.3} {xmx_cz 0.3}}
drop bias $mirror_row
drop upper $bias_row
set x 0.0
foreach inst [concat $mirror_row $bias_row] {
    set x [expr {max($x, [dict get [geometry $inst] right] + 2.5)}]
}
foreach net {vss xmx_tail xmx_vfb vb xmx_enb} {
    set y1 [lindex [dict get $chan bias $net] 0]
    set y2 [lindex [dict get $chan upper $net] 0]
    rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    cut via3 $x $y1
    cut via3 $x $y2
    dict lappend reach bias,$net $x
    dict lappend reach upper,$net $x
    set x [expr {$x + 1.0}]
}
tracks bias
tracks upper 0

# LOGEN ROUTES
# One channel above each row. Each LO phase leaves its driver on its own track and reaches the top
# plate of its coupling MIM on a TopMetal1 strap. The straps sit at one offset from the MIMs' centres,
# the first in 0.5 um steps that keeps every start-delay MIM (and its TopMetal1) 1.64 um clear of the
# straps passing its row.
set strap ""
foreach offset {0 0.5 -0.5 1 -1 1.5 -1.5 2 -2 2.5 -2.5 3 -3 3.5 -3.5 4 -4 4.5 -4.5 5 -5 5.5 -5.5 6 -6} {
    set clear 1
    foreach k {0 1 2 3} {
        set q [geometry xlo_xp${k}_dc]
        set xm [expr {([dict get $q left] + [dict get $q right]) / 2.0}]
        foreach j {0 1 2 3} {
            if {$j >= $k && abs($xm - ($pitch * $j + 16.0 + $width + 0.75 + $offset)) < 4.4} {
                set clear 0
            }
        }
    }
    if {$clear} {
        set strap $offset
        break
    }
}
if {$strap eq ""} {
    error "no LO strap offset clears the start-delay MIMs"
}
foreach k {0 1 2 3} {
    set p xlo_xp${k}_
    set y0 [expr {[lindex $phase_y $k] + 6.0}]
    set ck [expr {$k % 2 ? "ckns" : "ckps"}]
    set sel [lindex {bb a b ab} $k]
    channel p$k $y0 1 [list {vss 2.0} {vdd 2.0} "$ck 0.3" "$sel 0.3" "lo$k 0.3" "${p}x 0.3" "${p}n1 0.3" \
        "${p}y 0.3" "${p}yb 0.3" "${p}yr 0.3" "${p}yd 0.3" "${p}zn 0.3" "${p}n2 0.3"]
    drop p$k $phase_row($k)
    set xc [expr {$pitch * $k + 16.0 + $width + 0.75 + $strap}]
    lassign [dict get $chan p$k lo$k] yt
    rect metal6 [expr {$xc - 1.0}] 20.1 [expr {$xc + 1.0}] [expr {$yt + 0.9}]
    rect via5 [expr {$xc - 0.45}] [expr {$yt - 0.45}] [expr {$xc + 0.45}] [expr {$yt + 0.45}]
    cut via4 $xc $yt
    dict lappend reach p$k,lo$k $xc
    tracks p$k
    set metal4 [expr {[tcl::mathfunc::max {*}[dict get $reach p$k,lo$k]] - $xc}]
    puts [format "lo%d route: Metal4 %.1f um, TopMetal1 %.1f um, %.1f um in all" $k $metal4 [expr {$yt - 20.1}] \
        [expr {$metal4 + $yt - 20.1}]]
}
foreach half {a b} y [list [lindex $latch_y 0] [lindex $latch_y 1]] {
    set p xlo_xl${half}_
    set nets [expr {$half eq "a" ? {ckp ckpb bb b a ab} : {ckn cknb a ab b bb}}]
    set list [list {vss 2.0} {vdd 2.0} {enb 0.3}]
    if {$half eq "a"} {
        lappend list {en 0.3}
    }
    foreach n $nets {
        lappend list "$n 0.3"
    }
    foreach n {mb t1 u1 m t2 u2} {
        lappend list "$p$n 0.3"
    }
    channel l$half [expr {$y + 6.0}] 1 $list
    drop l$half $latch_row($half)
    tracks l$half
}
set list [list {vss 2.0} {vdd 2.0}]
foreach n {en clkp clkn ckpb ckp cknb ckn ckps ckns xlo_xn1p xlo_xn1n xlo_xckpsb xlo_xm1p xlo_xcknsb xlo_xm1n} {
    lappend list "$n 0.3"
}
channel ck [expr {$clock_y + 6.0}] 1 $list
drop ck $clock_row
tracks ck

# LOGEN GUARD RING
# A substrate tap ring around the generator, on vss through the spine at its left side where no
# Metal4 track crosses (within the rows).
proc tap_ring {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 [expr {$y1 + 0.3}]
    rect psubdiff $x1 [expr {$y2 - 0.3}] $x2 $y2
    rect psubdiff $x1 $y1 [expr {$x1 + 0.3}] $y2
    rect psubdiff [expr {$x2 - 0.3}] $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.23}]
    rect psubdiffcont [expr {$x1 + 0.07}] [expr {$y2 - 0.23}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect psubdiffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x1 + 0.23}] [expr {$y2 - 0.07}]
    rect psubdiffcont [expr {$x2 - 0.23}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect metal1 $a $b $c $d
    }
}
set logen_right 0.0
foreach inst [concat $phase_row(0) $phase_row(1) $phase_row(2) $phase_row(3) $latch_row(a) $latch_row(b) $clock_row] {
    set logen_right [expr {max($logen_right, [dict get [geometry $inst] right])}]
}
set ring_top [expr {[lindex [dict get $chan ck xlo_xm1n] 0] + 1.5}]
tap_ring -2.6 53.0 [expr {$logen_right + 3.0}] $ring_top
foreach y [concat $phase_y $latch_y $clock_y] {
    rect metal1 -2.9 [expr {$y + 0.5}] -2.3 [expr {$y + 3.5}]
    vias {via1 via2 via3 via4} -2.9 [expr {$y + 0.5}] -2.3 [expr {$y + 3.5}]
    dict lappend spans vss [expr {$y + 0.5}] [expr {$y + 3.5}]
}

# SPINE COLUMNS AND PORTS
dict for {net ys} $spans {
    lassign [dict get $spine $net] sx sw
    rect metal5 [expr {$sx - $sw / 2.0}] [tcl::mathfunc::min {*}$ys] [expr {$sx + $sw / 2.0}] [tcl::mathfunc::max {*}$ys]
}
foreach net {vdd vss en clkp clkn} {
    lassign [dict get $spine $net] sx
    set ys [dict get $spans $net]
    pin_label $net metal5 $sx [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
}
foreach {net name} {vcm upper ibias bias} {
    lassign [dict get $chan $name $net] yt
    pin_label $net metal4 [tcl::mathfunc::max {*}[dict get $reach $name,$net]] $yt
}

# GATE PADS
# A single 0.13 um finger's gate contact pad is under Metal1's minimum area (M1.d): widen both pads
# sideways, clear of the source and drain strips and of the guard ring. Pins are read from each
# generated cell's labels; the cell's FIXED_BBOX corner sits where it was placed.
proc pin {inst name} {
    global placed out
    lassign [dict get $placed $inst] x y
    set f [open $out/[instance list celldef $inst].mag]
    set text [read $f]
    close $f
    regexp {string FIXED_BBOX (-?\d+) (-?\d+)} $text all bx by
    regexp "rlabel \\S+ (-?\\d+) (-?\\d+) \\S+ \\S+ \\S+ $name\n" $text all lx ly
    return [list [expr {$x + ($lx - $bx) * 0.005}] [expr {$y + ($ly - $by) * 0.005}]]
}
dict for {inst d} $placed {
    lassign $d x y wtot l nf
    if {$nf == 1 && $l < 0.2} {
        lassign [pin $inst G] gx gy
        set sign [expr {$gy > [lindex [pin $inst S] 1] ? 1 : -1}]
        foreach s [list $sign [expr {-$sign}]] {
            set yc [expr {[lindex [pin $inst S] 1] + $s * abs($gy - [lindex [pin $inst S] 1])}]
            box [expr {$gx - 0.475}] [expr {$yc - 0.08}] [expr {$gx + 0.475}] [expr {$yc + 0.08}]
            paint metal1
        }
    }
}

# OUTPUT
select top cell
puts "lo_mixer: bounding box [box values] um"
writeall force
gds write $out/lo_mixer.gds
quit -noprompt
