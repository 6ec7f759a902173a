# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lo_mixer.tcl
# Writes build/layout/lo_mixer.gds and the cells' .mag files beside it.

set root [pwd]
set out $root/build/layout
set placed [dict create]
file mkdir $out
cd $out

cellname create lo_mixer
load lo_mixer
catch {cellname delete (UNNAMED)}
select top cell
edit

# DEVICE PLACEMENT
# One instance from the kit's generator, its lower left corner at (x, y) in um; returns its right edge.
# MOS sizes are the schematic's total width and finger count.
proc mos {type inst wtot l nf x y {viagate 0}} {
    global placed
    dict set placed $inst [list $x $y $wtot $l $nf]
    box position $x $y
    magic::gencell sg13g2::$type $inst w [expr {$wtot / $nf}] l $l nf $nf guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate $viagate
    select cell $inst
    return [lindex [box values] 2]
}
proc mim {inst w l x y} {
    box position $x $y
    magic::gencell sg13g2::cap_cmim $inst w $w l $l
    select cell $inst
    return [lindex [box values] 2]
}
proc res {type inst w l x y} {
    box position $x $y
    magic::gencell sg13g2::$type $inst w $w l $l bar 0
    select cell $inst
    return [lindex [box values] 2]
}

# A row of MOS devices from a list of {type name W L NF}, 3.5 um apart (wells of different nets, NW.b1
# and NBL.c); returns the right edge.
proc mos_row {devices prefix x y} {
    foreach d $devices {
        lassign $d type name wtot l nf
        set x [expr {[mos $type $prefix$name $wtot $l $nf $x $y] + 3.5}]
    }
    return $x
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
    mos sg13_lv_nmos xmx_$first 48 0.13 24 $x0 0 100
    mos sg13_lv_nmos xmx_$second 48 0.13 24 [expr {$x0 + $width + 1.5}] 0 100
}
mos sg13_lv_nmos xmx_dum_l 48 0.13 24 [expr {16.0 - $width - 2.0}] 0
mos sg13_lv_nmos xmx_dum_r 48 0.13 24 [expr {$pitch * 4 + 16.0}] 0
set switch_right [expr {$pitch * 4 + 16.0 + $width + 4.0}]

# COUPLING CAPACITORS AND GATE RESISTORS
foreach k {0 1 2 3} {
    set xc [expr {$pitch * $k + 16.0 + $width + 0.75}]
    mim xmx_cc$k 23 23 [expr {$xc - 12.1}] 8
    res rhigh xmx_rg$k 1 2.9 [expr {$xc + 12.1 + 0.5}] 20
}

# SWITCH WIRING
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

# GATE BIAS
set bias {
    {sg13_lv_nmos ien 0.5 0.13 1} {sg13_lv_pmos iep 1 0.13 1}
    {sg13_lv_nmos mbd 4 2 1} {sg13_lv_nmos mbm 4 2 1}
    {sg13_lv_pmos mpd 8 2 2} {sg13_lv_pmos mpt 16 2 4} {sg13_lv_pmos mps 8 2 2}
    {sg13_lv_pmos mpb 96 2 24}
    {sg13_lv_pmos mp1 16 1 2} {sg13_lv_pmos mp2 16 1 2}
    {sg13_lv_nmos mn3 4 2 1} {sg13_lv_nmos mn4 4 2 1}
    {sg13_lv_nmos mk 20 0.5 4} {sg13_lv_nmos rep 40 0.13 20} {sg13_lv_nmos mcl 10 0.13 5}
}
set x [mos_row $bias xmx_ [expr {$switch_right + 6}] 0]
set x [mim xmx_ccm 18 18 [expr {$switch_right + 6}] 8]
set x [res rppd xmx_rz 1 4 [expr {$x + 3.5}] 20]
set x [res rppd xmx_rs 1 110 [expr {$x + 3.5}] 20]

# LOGEN: PHASES
set phase {
    {sg13_lv_nmos na1 10 0.13 5} {sg13_lv_nmos na2 10 0.13 5} {sg13_lv_pmos pa1 8 0.13 4}
    {sg13_lv_pmos pa2 1 0.13 1} {sg13_lv_nmos yn 12 0.13 6} {sg13_lv_pmos yp 24 0.13 12}
    {sg13_lv_nmos d1n 8 0.13 4} {sg13_lv_pmos d1p 16 0.13 8} {sg13_lv_nmos d2n 8 0.13 4}
    {sg13_lv_pmos d2p 16 0.13 8} {sg13_lv_nmos fa 36 0.13 18} {sg13_lv_nmos fb 36 0.13 18}
    {sg13_lv_pmos fc 2 0.13 1} {sg13_lv_pmos fd 24 0.13 12} {sg13_lv_nmos i3n 28 0.13 14}
    {sg13_lv_pmos i3p 56 0.13 28}
}
foreach k {0 1 2 3} {
    set y [expr {55 + 14 * $k}]
    set x [mos_row $phase xlo_xp${k}_ 0 $y]
    set x [res rppd xlo_xp${k}_dr 1 2.6 $x $y]
    mim xlo_xp${k}_dc 3.65 3.65 [expr {$x + 3.5}] $y
}

# LOGEN: DIVIDER AND CLOCKS
set latch {
    {sg13_lv_nmos md 6 0.13 3} {sg13_lv_nmos mc1 6 0.13 3} {sg13_lv_pmos pd 8 0.13 4}
    {sg13_lv_pmos pc1 8 0.13 4} {sg13_lv_nmos mdb 6 0.13 3} {sg13_lv_nmos mc2 6 0.13 3}
    {sg13_lv_pmos pdb 8 0.13 4} {sg13_lv_pmos pc2 8 0.13 4} {sg13_lv_pmos kp1 1 0.13 1}
    {sg13_lv_nmos kn1 0.5 0.13 1} {sg13_lv_pmos kp2 1 0.13 1} {sg13_lv_nmos kn2 0.5 0.13 1}
    {sg13_lv_nmos rst 2 0.13 1} {sg13_lv_nmos bqn 4 0.13 2} {sg13_lv_pmos bqp 8 0.13 4}
    {sg13_lv_nmos bbn 4 0.13 2} {sg13_lv_pmos bbp 8 0.13 4}
}
mos_row $latch xlo_xla_ 0 115
mos_row $latch xlo_xlb_ 0 129
set clocks {
    {sg13_lv_nmos enn 0.5 0.13 1} {sg13_lv_pmos enp 1 0.13 1}
    {sg13_lv_nmos bp1a 6 0.13 3} {sg13_lv_nmos bp1b 6 0.13 3} {sg13_lv_pmos bp1c 6 0.13 3}
    {sg13_lv_pmos bp1d 1 0.13 1} {sg13_lv_nmos bp2n 4 0.13 2} {sg13_lv_pmos bp2p 8 0.13 4}
    {sg13_lv_nmos bn1a 6 0.13 3} {sg13_lv_nmos bn1b 6 0.13 3} {sg13_lv_pmos bn1c 6 0.13 3}
    {sg13_lv_pmos bn1d 1 0.13 1} {sg13_lv_nmos bn2n 4 0.13 2} {sg13_lv_pmos bn2p 8 0.13 4}
    {sg13_lv_nmos sp1a 8 0.13 4} {sg13_lv_nmos sp1b 8 0.13 4} {sg13_lv_pmos sp1c 6 0.13 3}
    {sg13_lv_pmos sp1d 1 0.13 1} {sg13_lv_nmos sp2n 8 0.13 4} {sg13_lv_pmos sp2p 16 0.13 8}
    {sg13_lv_nmos sn1a 8 0.13 4} {sg13_lv_nmos sn1b 8 0.13 4} {sg13_lv_pmos sn1c 6 0.13 3}
    {sg13_lv_pmos sn1d 1 0.13 1} {sg13_lv_nmos sn2n 8 0.13 4} {sg13_lv_pmos sn2p 16 0.13 8}
}
mos_row $clocks xlo_x 0 143

# PORTS
# The other ports on metal5 along the top edge, labelled in the top cell.
select top cell
set top [lindex [box values] 3]
set x 0.0
foreach p {clkp clkn en vcm ibias vdd vss} {
    box $x [expr {$top + 4}] [expr {$x + 2}] [expr {$top + 6}]
    paint metal5
    label $p FreeSans 0.5 0 0 0 c metal5
    port make
    set x [expr {$x + 6}]
}

# GATE PADS
# A single 0.13 um finger's gate contact pad is under Metal1's minimum area (M1.d): widen both pads
# sideways, clear of the source and drain strips and of the guard ring. Pins are read from each
# generated cell's labels; the cell's FIXED_BBOX corner sits where it was placed.
writeall force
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
