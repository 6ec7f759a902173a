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
    {mim cc 18 18 1.0 {bo cz}} {rppd rz 1 28 1 {cz vu vss}} {rppd rs 1 110 1 {vfb vu vss}}
}
set bias_map {en en vdd vdd vss vss vcm vcm ibias ibias vb vb}
set mirror_row [row $mirror xmx_ $bias_map [expr {$switch_right + 6}] 0]
set bias_row [row $bias xmx_ $bias_map [expr {$switch_right + 6}] 19]

# LOGEN PLACEMENT
# Five levels 25 um apart, each an NMOS row, a channel of Metal4 tracks and a PMOS row above it: the
# four phase gates on the right, the divider level in the middle. The devices have no rings of their
# own and sit side by side; each row has its tap strip, each PMOS row one well. Every net of a level
# runs on one track of its channel, so no wire leaves its block but the spines' nets.
set level_y0 40.0
set level_h 25.0
set phase_x 79.2
set cdev [dict create]

# One device without a ring, centred in its slot of whole 1.2 um steps; returns the slot's right edge.
# The escapes of an NMOS row sit on x = 0.6 + 1.2 i, those of a PMOS row on x = 1.2 i, so that drops
# from the two rows never share an x in the channel between them.
proc cmos {type inst wtot l nf x yc terminals} {
    global placed dev cdev
    set wf [expr {double($wtot) / $nf}]
    set w [expr {0.81 + 0.51 * ($nf - 1) + ([string match *pmos $type] ? 0.62 : 0.0)}]
    set m [expr {max(3, int(ceil(($w + 0.8) / 1.2 - 1e-9)))}]
    set x0 [expr {$x + ($m * 1.2 - $w) / 2.0}]
    set y0 [expr {$yc - ($wf + 0.74) / 2.0}]
    dict set placed $inst [list $x0 $y0 $wtot $l $nf]
    dict set dev $inst [list cmos $x0 $y0 $terminals]
    # The generator names its cells by a weak hash of their parameters, and draws into the cell of that
    # name if it exists: kn1 (1 um, one finger) and na2 (2 um, five fingers) met, so the width's text
    # changes until the name is new or holds this very device.
    foreach text [list $wf [format %g $wf] [format %.2f $wf] [format %.3f $wf]] {
        set options [list w $text l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
        set p [dict merge [sg13g2::${type}_defaults] [dict create {*}$options]]
        catch {set p [sg13g2::${type}_check $p]}
        set name ${type}_[magic::get_gencell_hash [dict remove $p gencell]]
        if {[cellname list exists $name] eq "0"} {
            break
        }
        set old [cellname list property $name parameters]
        if {[dict get $old w] == $wf && [dict get $old nf] == $nf && [dict get $old l] == $l
                && [dict get $old guard] == 0} {
            break
        }
        set name ""
    }
    if {$name eq ""} {
        error "$inst: no free cell name"
    }
    box position $x0 $y0
    magic::gencell sg13g2::$type $inst {*}$options
    select cell $inst
    set points {}
    for {set j 0} {$j < $m} {incr j} {
        lappend points [expr {$x + 0.6 + 1.2 * $j}]
    }
    dict set cdev $inst $points
    return [expr {$x + $m * 1.2}]
}
# A row of such devices from {type name w l nf terminals}, after a 1.2 um slot for the tap strip's
# drop; nets named in map are global, the others get the prefix. Returns {instances right}.
proc crow {devices prefix map x yc} {
    set insts {}
    set x [expr {$x + 1.2}]
    foreach d $devices {
        lassign $d type name w l nf terminals
        set terminals [lmap n $terminals {expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"}}]
        set x [cmos $type $prefix$name $w $l $nf $x $yc $terminals]
        lappend insts $prefix$name
    }
    return [list $insts $x]
}

set latch_n {
    {sg13_lv_nmos rst 4 0.13 2 {m rst vss vss}} {sg13_lv_nmos mc1 12 0.13 6 {t1 ck vss vss}}
    {sg13_lv_nmos md 12 0.13 6 {mb d t1 vss}} {sg13_lv_nmos kn2 2 0.13 1 {mb m vss vss}}
    {sg13_lv_nmos kn1 2 0.13 1 {m mb vss vss}} {sg13_lv_nmos mdb 12 0.13 6 {m db t2 vss}}
    {sg13_lv_nmos mc2 12 0.13 6 {t2 ck vss vss}} {sg13_lv_nmos bqn 10 0.13 5 {q mb vss vss}}
    {sg13_lv_nmos bbn 10 0.13 5 {qb m vss vss}}
}
set latch_p {
    {sg13_lv_pmos pc1 18 0.13 9 {u1 ckb vdd vdd}} {sg13_lv_pmos pd 18 0.13 9 {mb d u1 vdd}}
    {sg13_lv_pmos kp2 6 0.13 3 {mb m vdd vdd}} {sg13_lv_pmos kp1 6 0.13 3 {m mb vdd vdd}}
    {sg13_lv_pmos pdb 18 0.13 9 {m db u2 vdd}} {sg13_lv_pmos pc2 18 0.13 9 {u2 ckb vdd vdd}}
    {sg13_lv_pmos bqp 18 0.13 9 {q mb vdd vdd}} {sg13_lv_pmos bbp 18 0.13 9 {qb m vdd vdd}}
}
set phase_n {
    {sg13_lv_nmos na2 10 0.13 5 {n1 sel vss vss}} {sg13_lv_nmos na1 10 0.13 5 {x ck n1 vss}}
    {sg13_lv_nmos yn 10 0.13 5 {y x vss vss}} {sg13_lv_nmos d1n 12 0.13 6 {yb y vss vss}}
    {sg13_lv_nmos d2n 16 0.13 8 {yd yr vss vss}} {sg13_lv_nmos fa 36 0.13 18 {zn yd n2 vss}}
    {sg13_lv_nmos fb 36 0.13 18 {n2 y vss vss}} {sg13_lv_nmos i3n 24 0.13 12 {lo zn vss vss}}
}
set phase_p {
    {sg13_lv_pmos pa2 1 0.13 1 {x sel vdd vdd}} {sg13_lv_pmos pa1 8 0.13 4 {x ck vdd vdd}}
    {sg13_lv_pmos yp 20 0.13 10 {y x vdd vdd}} {sg13_lv_pmos d1p 4 0.13 2 {yb y vdd vdd}}
    {sg13_lv_pmos d2p 12 0.13 6 {yd yr vdd vdd}} {sg13_lv_pmos fc 2 0.13 1 {zn yd vdd vdd}}
    {sg13_lv_pmos fd 28 0.13 14 {zn y vdd vdd}} {sg13_lv_pmos i3p 32 0.13 16 {lo zn vdd vdd}}
}
set latch_clock_n {
    {sg13_lv_nmos bp1b 12 0.13 6 {n1p en vss vss}} {sg13_lv_nmos bp1a 12 0.13 6 {ckpb clkp n1p vss}}
    {sg13_lv_nmos bp2n 10 0.13 5 {ckp ckpb vss vss}} {sg13_lv_nmos bn2n 10 0.13 5 {ckn cknb vss vss}}
    {sg13_lv_nmos bn1a 12 0.13 6 {cknb clkn n1n vss}} {sg13_lv_nmos bn1b 12 0.13 6 {n1n en vss vss}}
}
set latch_clock_p {
    {sg13_lv_pmos bp1d 1 0.13 1 {ckpb en vdd vdd}} {sg13_lv_pmos bp1c 12 0.13 6 {ckpb clkp vdd vdd}}
    {sg13_lv_pmos bp2p 18 0.13 9 {ckp ckpb vdd vdd}} {sg13_lv_pmos bn2p 18 0.13 9 {ckn cknb vdd vdd}}
    {sg13_lv_pmos bn1c 12 0.13 6 {cknb clkn vdd vdd}} {sg13_lv_pmos bn1d 1 0.13 1 {cknb en vdd vdd}}
}
set phase_clock_n {
    {sg13_lv_nmos sp1b 8 0.13 4 {m1p en vss vss}} {sg13_lv_nmos sp1a 8 0.13 4 {ckpsb clkp m1p vss}}
    {sg13_lv_nmos sp2n 8 0.13 4 {ckps ckpsb vss vss}} {sg13_lv_nmos sn2n 8 0.13 4 {ckns cknsb vss vss}}
    {sg13_lv_nmos sn1a 8 0.13 4 {cknsb clkn m1n vss}} {sg13_lv_nmos sn1b 8 0.13 4 {m1n en vss vss}}
}
set phase_clock_p {
    {sg13_lv_pmos sp1d 1 0.13 1 {ckpsb en vdd vdd}} {sg13_lv_pmos sp1c 6 0.13 3 {ckpsb clkp vdd vdd}}
    {sg13_lv_pmos sp2p 16 0.13 8 {ckps ckpsb vdd vdd}} {sg13_lv_pmos sn2p 16 0.13 8 {ckns cknsb vdd vdd}}
    {sg13_lv_pmos sn1c 6 0.13 3 {cknsb clkn vdd vdd}} {sg13_lv_pmos sn1d 1 0.13 1 {cknsb en vdd vdd}}
}
set logen_map {vdd vdd vss vss en en enb enb ckp ckp ckpb ckpb ckn ckn cknb cknb ckps ckps ckns ckns
    clkp clkp clkn clkn a a ab ab b b bb bb}

# Level geometry, from the level's base: tap strip, NMOS row, channel, PMOS row, tap strip and well.
proc level_y {k} {
    global level_y0 level_h
    set yb [expr {$level_y0 + $level_h * $k}]
    set top [expr {$yb + $level_h - 6.7}]
    return [dict create base $yb nmos [expr {$yb + 2.27}] bottom [expr {$yb + 4.3}] top $top \
        pmos [expr {$top + 2.67}] ntap [expr {$top + 5.14}] well [expr {$top + 5.84}]]
}

# A block is an NMOS row and a PMOS row from one x, both after their tap slots; returns the x where
# the next block may start.
proc block {k prefix map nrow prow x} {
    global level_rows
    set ly [level_y $k]
    lassign [crow $nrow $prefix $map $x [dict get $ly nmos]] ninsts nright
    lassign [crow $prow $prefix $map [expr {$x - 0.6}] [dict get $ly pmos]] pinsts pright
    lappend level_rows($k) [list n $x $nright $ninsts] [list p [expr {$x - 0.6}] $pright $pinsts]
    return [expr {1.2 * ceil(max($nright, $pright + 0.6) / 1.2 - 1e-9)}]
}
proc block_width {nrow prow} {
    set widths {}
    foreach devices [list $nrow $prow] {
        set x 1.2
        foreach d $devices {
            lassign $d type name w l nf
            set w [expr {0.81 + 0.51 * ($nf - 1) + ([string match *pmos $type] ? 0.62 : 0.0)}]
            set x [expr {$x + 1.2 * max(3, int(ceil(($w + 0.8) / 1.2 - 1e-9)))}]
        }
        lappend widths $x
    }
    return [expr {1.2 * ceil(max([lindex $widths 0], [lindex $widths 1] - 0.6) / 1.2 - 1e-9)}]
}

# The divider level, between the phase gates of lo1 and lo2: the latch clocks of A, latch A, latch B
# mirrored, the latch clocks of B, so that each latch's outputs face the other latch and the spines
# down to the phase gates, and every clock and internal node of the divider stays in one channel.
set latch_a [dict merge $logen_map {ck ckp ckb ckpb d bb db b rst enb q a qb ab}]
set latch_b [dict merge $logen_map {ck ckn ckb cknb d a db ab rst enb q b qb bb}]
set latch_a_n [concat [lrange $latch_n 1 end] [list [lindex $latch_n 0]] \
    {{sg13_lv_nmos enn 0.5 0.13 1 {enb en vss vss}}}]
set latch_a_p [concat $latch_p {{sg13_lv_pmos enp 1 0.13 1 {enb en vdd vdd}}}]
set latch_b_n [concat [list [lindex $latch_n 0]] [lreverse [lrange $latch_n 1 end]]]
set latch_b_p [lreverse $latch_p]
set divider_level 2
set boundary 76.8
set x [expr {$boundary - [block_width $latch_a_n $latch_a_p] \
    - [block_width [lrange $latch_clock_n 0 2] [lrange $latch_clock_p 0 2]]}]
set x [block $divider_level xlo_x $logen_map [lrange $latch_clock_n 0 2] [lrange $latch_clock_p 0 2] $x]
set x [block $divider_level xlo_xla_ $latch_a $latch_a_n $latch_a_p $x]
set x [block $divider_level xlo_xlb_ $latch_b $latch_b_n $latch_b_p $x]
block $divider_level xlo_x $logen_map [lrange $latch_clock_n 3 5] [lrange $latch_clock_p 3 5] $x

# Phase clocks beside lo1's phase gate, ending at the spines.
block 1 xlo_x $logen_map $phase_clock_n $phase_clock_p [expr {$boundary - [block_width $phase_clock_n $phase_clock_p]}]

# Phase gates: lo0 = clkp.Bb, lo1 = clkn.A, lo2 = clkp.B, lo3 = clkn.Ab. The start-delay resistor ends
# the NMOS row past the PMOS row's end, so that its drops (off the escape grid) meet no PMOS drop; its
# MIM sits past the PMOS row, above the channel.
set phase_level {0 1 3 4}
foreach k {0 1 2 3} ck {ckps ckns ckps ckns} sel {bb a b ab} {
    set map [dict merge $logen_map [dict create ck $ck sel $sel lo lo$k]]
    set p xlo_xp${k}_
    set level [lindex $phase_level $k]
    set ly [level_y $level]
    lassign [crow $phase_n $p $map $phase_x [dict get $ly nmos]] ninsts nright
    lassign [crow $phase_p $p $map [expr {$phase_x - 0.6}] [dict get $ly pmos]] pinsts pright
    set xr [expr {max($nright, $pright) + 1.2}]
    res rppd ${p}dr 1 1.1 $xr [expr {[dict get $ly base] + 0.9}] [list ${p}yb ${p}yr vss]
    lappend ninsts ${p}dr
    mim ${p}dc 3.65 3.65 [expr {$xr + 5.0}] [expr {[dict get $ly top] + 1.0}] [list ${p}yr vss]
    lappend pinsts ${p}dc
    lappend level_rows($level) [list n $phase_x $nright $ninsts] [list p [expr {$phase_x - 0.6}] $pright $pinsts]
}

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
    # a device without a ring has no FIXED_BBOX: its paint's bounding box is the one placed
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text all bx1 by1 bx2 by2]} {
        lassign {1e9 1e9 -1e9 -1e9} bx1 by1 bx2 by2
        set skip 1
        foreach line [split $text \n] {
            if {[regexp {^<< (\S+) >>} $line all layer]} {
                set skip [expr {$layer eq "checkpaint"}]
            } elseif {!$skip && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line all x1 y1 x2 y2]} {
                lassign [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]] bx1 by1 bx2 by2
            }
        }
    }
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
# Metal5 columns left of the core: vdd and vss 8 um wide for logen's 8 mA (typ, 10 mA at the fast
# corners), the others 0.6 um. Logen's own spines are placed with its routes.
set spine [dict create vss {-6.0 8.0} vdd {-15.5 8.0}]
foreach {net x} {en -21.0 clkp -27.0 clkn -30.0 vb -63.0} {
    dict set spine $net [list $x 0.6]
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
# A compact device's escapes: Metal2 bars over its gate contacts, its drains and its sources, each
# bar reaching its own point of the slot's grid, where a via lands the drop onto Metal3. One finger:
# drain to the left point, source to the right one, gate in the middle.
proc cmos_escapes {inst} {
    global dev cdev
    lassign [lindex [dict get $dev $inst] 3] d g s
    set grid [dict get $cdev $inst]
    set q [geometry $inst]
    dict with q {}
    set yc $dy
    set contacts [expr {[dict exists $q ndiffc] ? [dict get $q ndiffc] : [dict get $q pdiffc]}]
    set cols [lsort -real -unique [lmap r $contacts {expr {round(100 * ($dx + ([lindex $r 0] + [lindex $r 2]) / 2.0)) / 100.0}}]]
    set gx1 1e9
    set gx2 -1e9
    foreach r $polycont {
        if {[lindex $r 1] > 0} {
            set yg [expr {$dy + ([lindex $r 1] + [lindex $r 3]) / 2.0}]
            set gx1 [expr {min($gx1, $dx + [lindex $r 0])}]
            set gx2 [expr {max($gx2, $dx + [lindex $r 2])}]
        } elseif {[llength $cols] == 2} {
            # a lone finger's lower gate via gets a Metal2 pad of minimum area
            set xv [expr {$dx + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
            set yv [expr {$dy + ([lindex $r 1] + [lindex $r 3]) / 2.0}]
            rect metal2 [expr {$xv - 0.36}] [expr {$yv - 0.1}] [expr {$xv + 0.36}] [expr {$yv + 0.1}]
        }
    }
    set n [llength $grid]
    if {[llength $cols] == 2} {
        lassign [list [lindex $grid 0] [lindex $grid [expr {$n / 2}]] [lindex $grid end]] xd xg xs
    } else {
        lassign [list [lindex $grid 0] [lindex $grid 1] [lindex $grid 2]] xd xg xs
    }
    set points {}

    # gate
    rect metal2 [expr {min($gx1 - 0.2, $xg - 0.36)}] [expr {$yg - 0.15}] [expr {max($gx2 + 0.2, $xg + 0.36)}] [expr {$yg + 0.15}]
    cut via2 $xg $yg
    lappend points $g $xg $yg

    # drain and source
    set half [expr {([lindex $contacts 0 3] - [lindex $contacts 0 1]) / 2.0}]
    if {[llength $cols] == 2} {
        lassign $cols c0 c1
        if {$half < 0.3} {
            lassign {0.12 0.08 0.1 0.1 0.125} vout vin vh bh bend
        } else {
            lassign {0.11 0.11 0.13 0.15 0.11} vout vin vh bh bend
        }
        rect via1 [expr {$c0 - $vout}] [expr {$yc - $vh}] [expr {$c0 + $vin}] [expr {$yc + $vh}]
        rect metal2 [expr {$xd - 0.15}] [expr {$yc - $bh}] [expr {$c0 + $bend}] [expr {$yc + $bh}]
        cut via2 $xd $yc
        rect via1 [expr {$c1 - $vin}] [expr {$yc - $vh}] [expr {$c1 + $vout}] [expr {$yc + $vh}]
        rect metal2 [expr {$c1 - $bend}] [expr {$yc - $bh}] [expr {$xs + 0.15}] [expr {$yc + $bh}]
        cut via2 $xs $yc
        lappend points $d $xd $yc $s $xs $yc
    } else {
        set ydd [expr {$yc + 0.5}]
        set yss [expr {$yc - 0.5}]
        set k 0
        foreach c $cols {
            set yv [expr {$k % 2 == 0 ? $ydd : $yss}]
            rect via1 [expr {$c - 0.11}] [expr {$yv - 0.15}] [expr {$c + 0.11}] [expr {$yv + 0.15}]
            incr k
        }
        set even [lmap {c0 c1} $cols {set c0}]
        set odd [lmap {c0 c1} $cols {set c1}]
        set odd [lsearch -all -inline -not $odd {}]
        rect metal2 [expr {min([lindex $even 0] - 0.16, $xd - 0.15)}] [expr {$ydd - 0.15}] \
            [expr {max([lindex $even end] + 0.16, $xd + 0.15)}] [expr {$ydd + 0.15}]
        rect metal2 [expr {min([lindex $odd 0] - 0.16, $xs - 0.15)}] [expr {$yss - 0.15}] \
            [expr {max([lindex $odd end] + 0.16, $xs + 0.15)}] [expr {$yss + 0.15}]
        cut via2 $xd $ydd
        cut via2 $xs $yss
        lappend points $d $xd $ydd $s $xs $yss
    }
    return $points
}

# Tap strips: a substrate strip under each NMOS row, an n-well strip over each PMOS row, each joined
# to its supply track by a drop from the row's first slot.
proc tap_strip {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
    rect $diff $x1 $y $x2 [expr {$y + 0.3}]
    rect ${diff}cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    rect metal1 $x1 $y $x2 [expr {$y + 0.3}]
    cut {via1 via2} [expr {$x1 + 0.6}] [expr {$y + 0.15}]
    return [list [expr {$kind eq "n" ? "vss" : "vdd"}] [expr {$x1 + 0.6}] [expr {$y + 0.15}]]
}

# A level's channel: vss at the bottom and vdd at the top, 1.2 um wide; the LO phase on the first
# signal track, at one height in every level; each other net on the free 0.3 um track (0.9 um pitch)
# nearest the median height of its escapes, most escapes first, nets sharing a track at least 1 um
# apart. A net with a spine runs its track out to it.
proc route_level {k lo xc stub} {
    global level_rows spine spans
    set ly [level_y $k]
    set bottom [dict get $ly bottom]
    set top [dict get $ly top]
    set points {}
    set plates {}
    foreach r $level_rows($k) {
        lassign $r kind x1 x2 insts
        if {$kind eq "n"} {
            lappend points {*}[tap_strip n $x1 $x2 [dict get $ly base]]
        } else {
            lappend points {*}[tap_strip p $x1 $x2 [dict get $ly ntap]]
            rect nwell [expr {$x1 - 0.6}] [expr {[dict get $ly pmos] - 2.3}] [expr {$x2 + 0.6}] [dict get $ly well]
        }
        foreach inst $insts {
            set type [lindex [dict get $::dev $inst] 0]
            lappend points {*}[${type}_escapes $inst]
            if {$type eq "mim"} {
                set q [geometry $inst]
                lappend plates [lindex [dict get $::dev $inst] 3 0] \
                    [expr {([dict get $q left] + [dict get $q right]) / 2.0}] \
                    [expr {([dict get $q bottom] + [dict get $q top]) / 2.0}]
            }
        }
    }

    # reaches of each net
    set xs [dict create]
    foreach {net x y} [concat $points $plates] {
        dict lappend xs $net $x
    }
    if {$lo ne ""} {
        dict lappend xs $lo $xc
    }
    set span [dict create]
    dict for {net list} $xs {
        if {[dict exists $spine $net]} {
            lassign [dict get $spine $net] sx sw
            lappend list [expr {$sx - $sw / 2.0 + 0.15}] [expr {$sx + $sw / 2.0 - 0.15}]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$list] - 0.15}]
        dict set span $net [list $x1 [expr {max([tcl::mathfunc::max {*}$list] + 0.15, $x1 + 1.0)}]]
    }

    # tracks
    set first [expr {$bottom + 1.2 + 0.75}]
    set slots [expr {int(floor(($top - $bottom - 2.4 - 1.5) / 0.9)) + 1}]
    set used [dict create]
    set track [dict create vss [list [expr {$bottom + 0.6}] 1.2] vdd [list [expr {$top - 0.6}] 1.2]]
    if {$lo ne ""} {
        dict set used 0 [list [dict get $span $lo]]
        dict set track $lo [list $first 0.3]
    }
    set ys [dict create]
    foreach {net x y} [concat $points $plates] {
        dict lappend ys $net $y
    }
    set order [lsort -integer -decreasing -index 1 [lmap net [dict keys $span] {list $net [llength [dict get $ys $net]]}]]
    foreach item $order {
        set net [lindex $item 0]
        if {[dict exists $track $net]} {
            continue
        }
        lassign [dict get $span $net] x1 x2
        set list [lsort -real [dict get $ys $net]]
        set ideal [expr {([lindex $list [expr {([llength $list] - 1) / 2}]] + [lindex $list [expr {[llength $list] / 2}]]) / 2.0}]
        set best ""
        for {set i 0} {$i < $slots} {incr i} {
            set free 1
            if {[dict exists $used $i]} {
                foreach u [dict get $used $i] {
                    if {$x1 < [lindex $u 1] + 1.0 && $x2 > [lindex $u 0] - 1.0} {
                        set free 0
                    }
                }
            }
            set d [expr {abs($first + 0.9 * $i - $ideal)}]
            if {$free && ($best eq "" || $d < $dbest)} {
                lassign [list $i $d] best dbest
            }
        }
        if {$best eq ""} {
            error "level $k: no track left for $net"
        }
        dict lappend used $best [list $x1 $x2]
        dict set track $net [list [expr {$first + 0.9 * $best}] 0.3]
    }

    # drops
    foreach {net x y} $points {
        lassign [dict get $track $net] yt
        rect metal3 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}]
        cut via3 $x $yt
    }
    foreach {net x y} $plates {
        lassign [dict get $track $net] yt
        rect metal6 [expr {$x - 0.9}] [expr {min($y, $yt) - 0.9}] [expr {$x + 0.9}] [expr {max($y, $yt) + 0.9}]
        rect via5 [expr {$x - 0.45}] [expr {$yt - 0.45}] [expr {$x + 0.45}] [expr {$yt + 0.45}]
        cut via4 $x $yt
    }
    dict for {net t} $track {
        lassign $t yt w
        lassign [dict get $span $net] x1 x2
        set y1 [expr {$yt - $w / 2.0}]
        set y2 [expr {$yt + $w / 2.0}]
        rect metal4 $x1 $y1 $x2 $y2
        if {[dict exists $spine $net]} {
            lassign [dict get $spine $net] sx sw
            dict lappend spans $net $y1 $y2
            vias via4 [expr {$sx - $sw / 2.0}] $y1 [expr {$sx + $sw / 2.0}] $y2
        }
    }

    # the LO strap
    if {$lo eq ""} {
        return
    }
    lassign [dict get $track $lo] yt
    rect metal6 [expr {$xc - 1.0}] 20.1 [expr {$xc + 1.0}] [expr {$yt + 0.9 + $stub}]
    rect via5 [expr {$xc - 0.45}] [expr {$yt - 0.45}] [expr {$xc + 0.45}] [expr {$yt + 0.45}]
    cut via4 $xc $yt
    lassign [dict get $span $lo] x1 x2
    set metal4 [expr {$x2 - 0.15 - $xc}]
    set top1 [expr {$yt - 20.1 + $stub}]
    puts [format "%s route: Metal4 %.1f um, TopMetal1 %.1f um, %.1f um in all" $lo $metal4 $top1 [expr {$metal4 + $top1}]]
}

# The LO straps sit at one offset from the coupling MIMs' centres, the first in 0.5 um steps that
# keeps every start-delay MIM (and its TopMetal1) 4.4 um clear of the straps passing its level.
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

# Spines of the nets shared between levels, 2.5 um apart from the divider's boundary leftwards and
# clear of the LO straps' vias: the divider outputs and the phase clocks. They pass over the devices
# of the levels between.
set x [expr {$boundary + 3.7}]
foreach net {ckns ckps ab b a bb} {
    foreach j {0 1 2 3} {
        set xc [expr {$pitch * $j + 16.0 + $width + 0.75 + $strap}]
        if {abs($x - $xc) < 2.0} {
            set x [expr {$xc - 2.0}]
        }
    }
    dict set spine $net [list $x 0.6]
    set x [expr {$x - 2.5}]
}

# The divider level lifts lo2 and lo3 by one more level, so lo0 and lo1 get as much TopMetal1 again
# as a dead end above their tracks, which keeps the four routes equal.
set lift [tcl::mathfunc::max {*}[lmap k $phase_level j {0 1 2 3} {expr {$level_h * $k - $pitch * $j}}]]
foreach k {0 1 2 3 4} {
    set j [lsearch $phase_level $k]
    if {$j < 0} {
        route_level $k "" 0 0
    } else {
        route_level $k lo$j [expr {$pitch * $j + 16.0 + $width + 0.75 + $strap}] \
            [expr {$lift - ($level_h * $k - $pitch * $j)}]
    }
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
# generated cell's labels.
proc pin {inst name} {
    set q [geometry $inst]
    lassign [dict get $q label_$name] lx ly
    return [list [expr {[dict get $q dx] + $lx}] [expr {[dict get $q dy] + $ly}]]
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
