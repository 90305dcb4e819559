# Ring oscillator and MIM bank layout

set out [expr {[info exists ::env(RING_GDS)] ? $::env(RING_GDS) : "build/layout/ring.gds"}]

drc off
load ring -silent
units internal
snap internal

# Device sizes in um: finger height, length and fingers; a size changes here only
set size(tail_p) {4.0 0.5 16}   ;# M9 M17 M25, 64/0.5
set size(tail_n) {4.0 0.5 8}    ;# M12 M20 M28, 32/0.5
set size(inv_p) {3.0 0.15 2}    ;# M10 M18 M26, 8/0.15
set size(inv_n) {1.5 0.15 2}    ;# M11 M19 M27, 4/0.15
set size(dummy_p) {2.0 0.15 1}  ;# M33, 2/0.15
set size(dummy_n) {1.0 0.15 1}  ;# M34, 1/0.15
set size(m1) {2.0 1.0 1}        ;# 2/1
set size(m2) {2.0 1.0 1}        ;# 2/1
set size(m3) {3.0 1.0 1}        ;# 3/1 low Vt
set size(m4) {4.0 1.0 2}        ;# 8/1 low Vt
set size(m5) {4.0 1.0 2}        ;# 8/1 low Vt
set size(m6) {2.0 0.5 2}        ;# 4/0.5
set size(m7) {2.0 0.5 2}        ;# 4/0.5
set size(m8) {4.0 0.5 2}        ;# 8/0.5
set size(m51) {0.42 2.0 1}      ;# 0.42/2
set size(m52) {1.68 0.15 4}     ;# 6.72/0.15, drawn in 4 fingers
set size(driver) {0.42 0.15 1}  ;# M35 to M50, 0.42/0.15
set r1_length 3.0
# Bank of bits 0 to 3: MIM sides W (x) and L (y), and the switch widths
set mim {{1.35 1.35} {1.35 2.7} {2.7 2.7} {2.7 5.4}}
set switch_width {0.84 0.84 1.68 3.36}

# Paint LAYER over the rectangle X1 Y1 X2 Y2, in um
proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Wires of width WD centred on a line
proc hw {layer y x1 x2 {wd 0.32}} { r $layer $x1 [expr {$y - $wd / 2}] $x2 [expr {$y + $wd / 2}] }
proc vw {layer x y1 y2 {wd 0.23}} { r $layer [expr {$x - $wd / 2}] $y1 [expr {$x + $wd / 2}] $y2 }

# Vias centred on X Y with their metal pads
proc v1 {x y} {
    r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    r m2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    r m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Width of the diffusion of NF fingers of length L
proc span {l nf} { expr {$nf * ($l + 0.29) + 0.29} }

# Transistor NAME of TYPE (nfet, nfetlvt, pfet, pfetlvt), NF fingers each W tall and L long, its diffusion's
# lower left corner at X Y. Columns of source and drain, 0.29 um wide as the schematic's ad and as assume,
# alternate from column 0 (a source) and carry contacts up to metal 1. The fingers join in a poly bar above
# the diffusion (BAR top) or below it (bot), with the gate's contact pad past the right end (PAD r), past
# the left end (l) or at the bar's middle (c).
# Leaves the x of column i in ::col(NAME,i), the diffusion's bottom, top and right end in ::yb(NAME),
# ::yt(NAME) and ::xr(NAME), and the gate pad's centre in ::padx(NAME) ::pady(NAME).
proc mos {name type x y w l nf bar {pad r}} {
    set d [expr {[string index $type 0] eq "n" ? "ndiff" : "pdiff"}]
    set pitch [expr {$l + 0.29}]
    set xr [expr {$x + [span $l $nf]}]
    set yt [expr {$y + $w}]
    r $d $x $y $xr $yt
    if {$bar eq "top"} {
        set b0 [expr {$yt + 0.17}]
        set b1 [expr {$yt + 0.50}]
    } else {
        set b0 [expr {$y - 0.50}]
        set b1 [expr {$y - 0.17}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x + 0.29 + $i * $pitch}]
        r $type $g $y [expr {$g + $l}] $yt
        r poly $g [expr {min($y - 0.13, $b0)}] [expr {$g + $l}] $y
        r poly $g $yt [expr {$g + $l}] [expr {max($yt + 0.13, $b1)}]
    }
    set py [expr {($b0 + $b1) / 2}]
    switch $pad {
        r {
            set px [expr {$xr + 0.4}]
            r poly [expr {$x + 0.29}] $b0 [expr {$px + 0.135}] $b1
        }
        l {
            set px [expr {$x - 0.4}]
            r poly [expr {$px - 0.135}] $b0 [expr {$xr - 0.29}] $b1
        }
        c {
            set px [expr {($x + $xr) / 2}]
            r poly [expr {$x + 0.29}] $b0 [expr {$xr - 0.29}] $b1
        }
    }
    r li [expr {$px - 0.165}] [expr {$py - 0.085}] [expr {$px + 0.165}] [expr {$py + 0.085}]
    r pc [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
    r mcon [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
    r m1 [expr {$px - 0.16}] [expr {$py - 0.14}] [expr {$px + 0.16}] [expr {$py + 0.14}]
    set mw [expr {$l >= 0.3 ? 0.195 : 0.115}]
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$x + $i * $pitch + 0.145}]
        set ::col($name,$i) $c
        r li [expr {$c - 0.085}] [expr {$y - 0.02}] [expr {$c + 0.085}] [expr {$yt + 0.02}]
        r ${d}c [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$yt - 0.06}]
        r mcon [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$yt - 0.06}]
        r m1 [expr {$c - $mw}] $y [expr {$c + $mw}] $yt
    }
    set ::yb($name) $y
    set ::yt($name) $yt
    set ::xr($name) $xr
    set ::padx($name) $px
    set ::pady($name) $py
}
# Left end of the next device in a row after NAME, whose gate pad stands right of it
proc after {name} { expr {$::padx($name) + 0.62} }

# Place the rows, bottom up: MIM row, bank switches, select lines, vssa rail, NMOS row, channel of
# metal 2 tracks, PMOS row in one n-well, vdda rail. R1, the bias mirror and the bank drivers stand left
# of the three stages. R1 alone comes from the kit's device generator.
set yn 1.0        ;# NMOS diffusion bottom
set yp 10.4       ;# PMOS diffusion bottom
set tnb 6.0       ;# channel tracks
set ta 6.9
set tb 7.8
set tc 8.7
set tpb 9.6
set mimgap 1.48   ;# between capacitors: capm.11 from each other's bottom plate

# Height of band select line sg$B
proc sgy {b} { expr {-0.55 - 0.55 * $b} }
# Bank switches' diffusion bottom, clear of the lowest select line; top edge of the MIM row below them
set ysw [expr {[sgy 3] - 0.22 - [tcl::mathfunc::max {*}$switch_width]}]
set ymim [expr {$ysw - 0.7}]
set ytab [expr {$ymim + 0.34}]

# Column I of transistor NAME down to the vssa rail (NMOS) or up to the vdda rail (PMOS)
proc to_vss {name i} { vw m1 $::col($name,$i) 0.5 $::yb($name) }
proc to_vdd {name i} { vw m1 $::col($name,$i) $::yt($name) 14.9 }
# Column I of NAME to the NMOS or PMOS gate pad's height and across to the pad: a diode
proc diode {name i} {
    vw m1 $::col($name,$i) [expr {min($::pady($name), $::yb($name))}] [expr {max($::pady($name), $::yt($name))}]
    r m1 [expr {$::col($name,$i) - 0.115}] [expr {$::pady($name) - 0.14}] $::padx($name) [expr {$::pady($name) + 0.14}]
}
# Step from metal 1 at X Y up to metal 3 just right of it
proc m1_to_m3 {x y} {
    v1 $x $y
    hw m2 $y [expr {$x - 0.16}] [expr {$x + 0.75}]
    v2 [expr {$x + 0.5}] $y
}
# A vertical metal 1 line at X from Y0 to the track at Y1, with a via onto the track
proc drop {x y0 y1} {
    vw m1 $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]
    v1 $x $y1
}
# From metal 2 at X Y up to metal 4 at X + 0.6
proc m2_to_m4 {x y} {
    v2 $x $y
    hw m3 $y $x [expr {$x + 0.6}] 0.5
    v3 [expr {$x + 0.6}] $y
}

# --- Bias mirror -------------------------------------------------------------------------------------
# R1 at the left end, then the NMOS M3 (the control transconductor, source on R1), M6 diode on nbias,
# M7 its mirror to pbias and M52 the off-level diode; over them the PMOS M1 diode on iring, M2 its mirror
# to nbias, M4 diode on pvi, M5 its mirror, M8 diode on pbias and M51 the off-level source
set xl 0.0
set xr1 1.0
set x [expr {$xr1 + 2.5}]
foreach {n type} {m3 nfetlvt m6 nfet m7 nfet m52 nfet} {
    mos $n $type $x $yn {*}$size($n) top
    set x [after $n]
}
set x [expr {$xr1 + 2.5}]
foreach {n type} {m1 pfet m2 pfet m4 pfetlvt m5 pfetlvt m8 pfet m51 pfet} {
    mos $n $type $x $yp {*}$size($n) bot
    set x [after $n]
}
foreach n {m1 m2 m4 m5 m8 m51} {
    for {set i 0} {$i <= [lindex $size($n) 2]} {incr i 2} { to_vdd $n $i }
}
diode m1 1
drop $::padx(m1) $::pady(m1) $tc
drop $::padx(m2) $::pady(m2) $tc
drop $::col(m2,1) $::yb(m2) $tnb
diode m4 1
drop $::padx(m4) $::pady(m4) $tb
drop $::padx(m5) $::pady(m5) $tb
drop $::col(m5,1) $::yb(m5) $tnb
diode m8 1
drop $::padx(m8) $::pady(m8) $tpb
drop $::padx(m51) $::pady(m51) $tpb
drop $::col(m51,1) $::yb(m51) $ta
drop $::col(m3,1) $::yt(m3) $tb
vw m1 $::padx(m3) $::pady(m3) 5.7
foreach n {m6 m7 m52} {
    for {set i 0} {$i <= [lindex $size($n) 2]} {incr i 2} { to_vss $n $i }
}
diode m6 1
drop $::col(m6,1) $::pady(m6) $tnb
drop $::padx(m7) $::pady(m7) $tnb
drop $::col(m7,1) $::yt(m7) $tpb
set ym52 [expr {$::pady(m52) + 0.585}]
vw m1 $::col(m52,1) $::yt(m52) $ym52
vw m1 $::col(m52,3) $::yt(m52) $ym52
r m1 [expr {$::col(m52,1) - 0.115}] [expr {$ym52 - 0.2}] [expr {$::padx(m52) + 0.16}] [expr {$ym52 + 0.1}]
vw m1 $::padx(m52) $::pady(m52) [expr {$ym52 + 0.1}] 0.32
drop $::col(m52,3) $ym52 $ta
# R1, high-sheet poly from M3's source to vssa, drawn by the kit's generator upright; its top contact
# stays at y -3.0 to -0.9 for any length and its bottom one spans yr1 + (0.03 to 2.135)
set yr1 [expr {-5.0 - $r1_length}]
box [format %.3fum $xr1] [format %.3fum $yr1] [format %.3fum $xr1] [format %.3fum $yr1]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r1 w 0.35 l $r1_length guard 0
v1 $::col(m3,0) 2.0
vw m2 $::col(m3,0) -1.2 2.0 0.32
v1 $::col(m3,0) -1.2
hw m1 -1.2 $xr1 [expr {$::col(m3,0) + 0.16}]
vw m1 [expr {$xr1 - 0.5}] [expr {$yr1 + 1.1}] 0.5 0.3
hw m1 [expr {$yr1 + 1.1}] [expr {$xr1 - 0.65}] [expr {$xr1 + 0.3}]

# --- Bank drivers ------------------------------------------------------------------------------------
# Bit b: an inverter from b$b to nb$b, then one from nb$b to sg$b whose NMOS source is voff, the level that
# keeps an off switch's gate just below its source
set xdrv [expr {max([after m51], [after m52]) + 0.4}]
for {set b 0} {$b < 4} {incr b} {
    set x [expr {$xdrv + 3.6 * $b}]
    mos dp$b pfet $x $yp {*}$size(driver) bot
    mos dn$b nfet $x $yn {*}$size(driver) top
    mos ep$b pfet [expr {$x + 1.8}] $yp {*}$size(driver) bot
    mos en$b nfet [expr {$x + 1.8}] $yn {*}$size(driver) top
    to_vdd dp$b 0
    to_vss dn$b 0
    to_vdd ep$b 0
    # first inverter: gate line is the port b$b, output line is nb$b
    vw m1 $::padx(dn$b) $::pady(dn$b) $::pady(dp$b) 0.24
    vw m1 $::col(dn$b,1) $::yt(dn$b) $::yb(dp$b)
    # second inverter: gate line from nb$b on track b, output line sg$b
    vw m1 $::padx(en$b) $::pady(en$b) $::pady(ep$b) 0.24
    vw m1 $::col(en$b,1) $::yt(en$b) $::yb(ep$b)
    v1 $::col(dn$b,1) $tb
    v1 $::padx(en$b) $tb
    hw m2 $tb [expr {$::col(dn$b,1) - 0.16}] [expr {$::padx(en$b) + 0.16}]
    # voff on track a from the second inverter's NMOS source
    drop $::col(en$b,0) $::yt(en$b) $ta
    # sg$b down to its select line on metal 3
    set sx $::col(en$b,1)
    m1_to_m3 $sx $tc
    vw m3 [expr {$sx + 0.5}] [sgy $b] $tc 0.5
    v2 [expr {$sx + 0.5}] [sgy $b]
    set sgx($b) [expr {$sx + 0.5}]
}
hw m2 $ta [expr {min($::col(m51,1), $::col(m52,3)) - 0.16}] [expr {$::col(en3,0) + 0.16}]

# --- Stages ------------------------------------------------------------------------------------------
# Stage k stands over its bank, one bank's width apart. The inverters sit where the stages meet, so
# each node's track is short: stage 1's at its right end, stage 3's at its left end, stage 2's midway
# between them with its tails split on either side. p1 and p2 then run equally long on track a, and p3
# runs back twice as far on track c, clear of them by one track, past the dummy on p3.
lassign $size(tail_p) tpw tpl tpn
lassign $size(tail_n) tnw tnl tnn
lassign $size(inv_p) ipw ipl ipn
lassign $size(inv_n) inw inl inn
set bankw [expr {4 * $mimgap}]
foreach c $mim { set bankw [expr {$bankw + [lindex $c 0]}] }
# A stage is as wide as its bank, or as its tail with the inverter, the next stage's split tail and
# the dummy beside it
set pitch [expr {max($bankw + 0.1, [span $tpl $tpn] + 5.7)}]
set xs1 [expr {[after ep3] + 0.5}]
set xs [list $xs1 [expr {$xs1 + $pitch}] [expr {$xs1 + 2 * $pitch}]]
set xi1 [expr {$xs1 + 1.0 + [span $tpl $tpn] + 0.4}]
set xi3 [expr {[lindex $xs 2] + 0.9}]
set xi2 [expr {($xi1 + $xi3) / 2}]
set half_p [expr {$tpn / 2}]
set half_n [expr {$tnn / 2}]
set right2 [expr {$xi2 + [span $ipl $ipn] + 0.4}]
set right3 [expr {$xi3 + [span $ipl $ipn] + 0.4}]
foreach {s inv pad} [list 1 $xi1 r 2 $xi2 l 3 $xi3 l] {
    mos ip$s pfet $inv $yp $ipw $ipl $ipn bot $pad
    mos in$s nfet $inv [expr {$yn + $tnw - $inw}] $inw $inl $inn top $pad
    # Output line from the NMOS drain to the PMOS drain, gate line from pad to pad
    vw m1 $::col(in$s,1) $::yt(in$s) $::yb(ip$s)
    vw m1 $::padx(in$s) $::pady(in$s) $::pady(ip$s) 0.24
    set pstrap($s) {}
    set nstrap($s) {}
    for {set i 0} {$i <= $ipn} {incr i 2} { lappend pstrap($s) $::col(ip$s,$i) }
    for {set i 0} {$i <= $inn} {incr i 2} { lappend nstrap($s) $::col(in$s,$i) }
}
# Tails: stage, PMOS and NMOS names, their fingers and their left ends
foreach {s p n pn nn xp xn} [list \
        1 tp1 tn1 $tpn $tnn [expr {$xs1 + 1.0}] [expr {$xi1 - 0.4 - [span $tnl $tnn]}] \
        2 tp2a tn2a $half_p $half_n [expr {$xi2 - 0.8 - [span $tpl $half_p]}] [expr {$xi2 - 0.8 - [span $tnl $half_n]}] \
        2 tp2b tn2b [expr {$tpn - $half_p}] [expr {$tnn - $half_n}] $right2 $right2 \
        3 tp3 tn3 $tpn $tnn $right3 $right3] {
    mos $p pfet $xp $yp $tpw $tpl $pn bot c
    mos $n nfet $xn $yn $tnw $tnl $nn top c
    for {set i 0} {$i <= $pn} {incr i 2} { to_vdd $p $i }
    for {set i 0} {$i <= $nn} {incr i 2} { to_vss $n $i }
    for {set i 1} {$i <= $pn} {incr i 2} { lappend pstrap($s) $::col($p,$i) }
    for {set i 1} {$i <= $nn} {incr i 2} { lappend nstrap($s) $::col($n,$i) }
    drop $::padx($n) $::pady($n) $tnb
    drop $::padx($p) $::pady($p) $tpb
}
# Drains of the tails to the inverter's sources, on metal 2 over the devices
foreach s {1 2 3} {
    foreach {strap y} [list $pstrap($s) 12.4 $nstrap($s) [expr {$yn + $tnw - $inw / 2}]] {
        foreach c $strap { v1 $c $y }
        hw m2 $y [expr {[tcl::mathfunc::min {*}$strap] - 0.16}] [expr {[tcl::mathfunc::max {*}$strap] + 0.16}]
    }
}
# Dummy inverter on p3: p3 sees the load that p1 sees from the output buffer
set xd [expr {$::xr(tp2b) + 0.5}]
mos dp pfet $xd $yp {*}$size(dummy_p) bot
mos dn nfet $xd [expr {$yn + $tnw - [lindex $size(dummy_n) 0]}] {*}$size(dummy_n) top
to_vdd dp 0
to_vss dn 0
vw m1 $::col(dn,1) $::yt(dn) $::yb(dp)
vw m1 $::padx(dn) $::pady(dn) $::pady(dp) 0.24
# Node tracks
set o1 $::col(in1,1)
set o2 $::col(in2,1)
set o3 $::col(in3,1)
foreach {x y} [list $o1 $ta $::padx(in2) $ta $o2 $ta $::padx(in3) $ta \
        $o3 $tc $::padx(in1) $tc $::padx(dn) $tc] {
    v1 $x $y
}
hw m2 $ta [expr {$o1 - 0.16}] [expr {$::padx(in2) + 0.16}]
hw m2 $ta [expr {$o2 - 0.16}] [expr {$::padx(in3) + 0.16}]
hw m2 $tc [expr {$::padx(in1) - 0.16}] [expr {$o3 + 0.16}]
# Bias tracks on to the last stage
set xlast [expr {max($::padx(tn3), $::padx(tp3)) + 0.16}]
hw m2 $tnb [expr {min($::col(m2,1), $::col(m6,1), $::padx(m7)) - 0.16}] $xlast
hw m2 $tpb [expr {min($::col(m7,1), $::padx(m8)) - 0.16}] $xlast
hw m2 $tb [expr {$::col(m3,1) - 0.16}] [expr {$::padx(m5) + 0.16}]
hw m2 $tc [expr {$::padx(m1) - 0.16}] [expr {$::padx(m2) + 0.16}]

# --- Banks -------------------------------------------------------------------------------------------
# Bit b's MIM (W x L) under stage k, its bottom plate on metal 3 with a tab above the plate for the
# switch and its top plate on metal 4. Each switch stands on the tab with its drain at the bottom, so
# the plate's wiring is short and stays clear of the select lines above it.
set mimtop {}
for {set k 0} {$k < 3} {incr k} {
    set s [expr {$k + 1}]
    set cx [expr {[lindex $xs $k] + 0.2}]
    set b 0
    foreach c $mim sw $switch_width {
        lassign $c cw cl
        set c1 [expr {$cx + $cw}]
        r m3 [expr {$cx - 0.14}] [expr {$ymim - $cl - 0.14}] [expr {$c1 + 0.14}] [expr {$ymim + 0.14}]
        r mimcap $cx [expr {$ymim - $cl}] $c1 $ymim
        r mimcc [expr {$cx + 0.2}] [expr {$ymim - $cl + 0.2}] [expr {$c1 - 0.2}] [expr {$ymim - 0.2}]
        r m4 $cx [expr {$ymim - $cl}] $c1 $ymim
        mos sw$s$b nfet [expr {$cx - 0.3}] $ysw $sw 0.15 1 top
        vw m1 $::col(sw$s$b,0) $::yt(sw$s$b) 0.5
        set dx $::col(sw$s$b,1)
        vw m1 $dx $ytab $::yb(sw$s$b)
        m1_to_m3 $dx $ytab
        drop $::padx(sw$s$b) $::pady(sw$s$b) [sgy $b]
        set cx [expr {$c1 + $mimgap}]
        incr b
    }
    # Top plates joined along the row's top edge
    set x0 [expr {[lindex $xs $k] + 0.2}]
    set x1 [expr {$cx - $mimgap}]
    r m4 $x0 [expr {$ymim - 0.5}] $x1 $ymim
    lappend mimtop $x1
}
# Select lines, from the drivers to the last switch
for {set b 0} {$b < 4} {incr b} {
    hw m2 [sgy $b] [expr {$sgx($b) - 0.25}] [expr {$::padx(sw3$b) + 0.16}]
}
# Node drops on metal 4 to the top plates, each in a column free of devices: p1 at its bank's right end,
# p2 over its bank's bit 3 short of the dummy, p3 at its bank's left end beside stage 3's output. A bank
# narrower than its stage ends short of p1's track, so p1's drop jogs right above the switches.
set yj [expr {$ymim + 1.0}]
foreach {y xp xm} [list \
        $ta [expr {[lindex $mimtop 0] - 0.6}] [expr {max([lindex $mimtop 0] - 0.6, $o1 + 1.3)}] \
        $ta [expr {[lindex $mimtop 1] - [lindex $mim 3 0] / 2}] [expr {[lindex $mimtop 1] - [lindex $mim 3 0] / 2}] \
        $tc [expr {$o3 + 0.6}] [expr {$o3 + 0.6}]] {
    m2_to_m4 [expr {$xm - 0.6}] $y
    if {$xm > $xp} {
        vw m4 $xp [expr {$ymim - 0.36}] [expr {$yj + 0.3}] 0.6
        hw m4 $yj [expr {$xp - 0.3}] [expr {$xm + 0.3}] 0.6
        vw m4 $xm [expr {$yj - 0.3}] $y 0.6
    } else {
        vw m4 $xm [expr {$ymim - 0.36}] $y 0.6
    }
}

# --- Rails and wells ---------------------------------------------------------------------------------
set xh [expr {max([lindex $mimtop 2] + 0.3, $::xr(tp3) + 0.5)}]
# vssa: substrate tap under a metal 1 rail; it ties the p-substrate of every NMOS and of the resistor
r psubdiff $xl 0.1 $xh 0.6
r li $xl 0.1 $xh 0.6
r psubdiffcont [expr {$xl + 0.2}] 0.265 [expr {$xh - 0.2}] 0.435
r mcon [expr {$xl + 0.2}] 0.265 [expr {$xh - 0.2}] 0.435
r m1 $xl 0.0 $xh 0.7
# vdda: n-well tap under a metal 1 rail; one n-well holds every PMOS
r nwell [expr {$xl - 0.4}] 9.55 [expr {$xh + 0.4}] 15.8
r nsubdiff $xl 14.8 $xh 15.3
r li $xl 14.8 $xh 15.3
r nsubdiffcont [expr {$xl + 0.2}] 14.965 [expr {$xh - 0.2}] 15.135
r mcon [expr {$xl + 0.2}] 14.965 [expr {$xh - 0.2}] 15.135
r m1 $xl 14.7 $xh 15.4

# --- Ports, labelled on metal in the top cell, in the schematic's order --------------------------------
set xmid [expr {($xl + $xh) / 2}]
set ports [list \
    vctrl [list m1 $::padx(m3) 5.6] \
    iring [list m2 [expr {($::padx(m1) + $::padx(m2)) / 2}] $tc] \
    b0 [list m1 $::padx(dn0) 5.0] b1 [list m1 $::padx(dn1) 5.0] \
    b2 [list m1 $::padx(dn2) 5.0] b3 [list m1 $::padx(dn3) 5.0] \
    p1 [list m2 [expr {($o1 + $::padx(in2)) / 2}] $ta] p2 [list m2 [expr {($o2 + $::padx(in3)) / 2}] $ta] \
    vdda [list m1 $xmid 15.35] vssa [list m1 $xmid 0.05]]
proc mark {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}
set idx 1
foreach {name where} $ports {
    mark $name {*}$where
    port make $idx
    incr idx
}
# Inner nets named as in the schematic, for probes and the extracted netlist
foreach {name layer x y} [list p3 m2 [expr {$::padx(in1) + 1.0}] $tc nbias m2 [expr {$xs1 - 0.5}] $tnb \
        pbias m2 [expr {$xs1 - 0.5}] $tpb pvi m2 [expr {$::padx(m4) + 1.0}] $tb voff m2 [expr {$xdrv - 0.2}] $ta] {
    mark $name $layer $x $y
}

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
