# Ring oscillator and MIM bank layout

set out [expr {[info exists ::env(RING_GDS)] ? $::env(RING_GDS) : "build/layout/ring.gds"}]

drc off
load ring -silent
units internal
snap internal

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

# Transistor NAME of TYPE (nfet, nfetlvt, pfet, pfetlvt), NF fingers each W tall and L long, its diffusion's
# lower left corner at X Y. Columns of source and drain, 0.29 um wide as the schematic's ad and as assume,
# alternate from column 0 (a source) and carry contacts up to metal 1. The fingers join in a poly bar above
# the diffusion (BAR top) or below it (bot), with the gate's contact pad past the right end (PAD r) or
# at the bar's middle (PAD c).
# Leaves the x of column i in ::col(NAME,i), the diffusion's bottom and top in ::yb(NAME) and ::yt(NAME)
# and the gate pad's centre in ::padx(NAME) ::pady(NAME).
proc mos {name type x y w l nf bar {pad r}} {
    set d [expr {[string index $type 0] eq "n" ? "ndiff" : "pdiff"}]
    set pitch [expr {$l + 0.29}]
    set xr [expr {$x + $nf * $pitch + 0.29}]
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
    if {$pad eq "r"} {
        set px [expr {$xr + 0.4}]
        r poly [expr {$x + 0.29}] $b0 [expr {$px + 0.135}] $b1
    } else {
        set px [expr {($x + $xr) / 2}]
        r poly [expr {$x + 0.29}] $b0 [expr {$xr - 0.29}] $b1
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
    set ::padx($name) $px
    set ::pady($name) $py
}

# Place the rows, bottom up: MIM row, select lines, bank switches, vssa rail, NMOS row, channel of
# metal 2 tracks, PMOS row in one n-well, vdda rail. The drivers and the bias mirror stand left of
# the three stages. R1 alone comes from the kit's device generator.
set yn 1.0        ;# NMOS diffusion bottom
set yp 10.4       ;# PMOS diffusion bottom
set ys -0.3       ;# bank switch diffusion top
set tnb 6.0       ;# channel tracks
set ta 6.9
set tb 7.8
set tc 8.7
set tpb 9.6
set ymim -5.64    ;# top edge of the MIM row's capacitors
set xl -37.0      ;# cell's left and right ends
set xh 37.4

# Column I of transistor NAME down to the vssa rail (NMOS) or up to the vdda rail (PMOS)
proc to_vss {name i} { vw m1 $::col($name,$i) 0.5 $::yb($name) }
proc to_vdd {name i} { vw m1 $::col($name,$i) $::yt($name) 14.9 }
# Column I of NAME to the NMOS or PMOS gate pad's height and across to the pad: a diode
proc diode {name i} {
    vw m1 $::col($name,$i) [expr {min($::pady($name), $::yb($name))}] [expr {max($::pady($name), $::yt($name))}]
    r m1 [expr {$::col($name,$i) - 0.115}] [expr {$::pady($name) - 0.14}] $::padx($name) [expr {$::pady($name) + 0.14}]
}
# Height of band select line sg$B
proc sgy {b} { expr {-2.9 - 0.55 * $b} }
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

# --- Rails and wells ---------------------------------------------------------------------------------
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

# --- Stages ------------------------------------------------------------------------------------------
# Stage k's node is p$k; its inverter's input is the node before it. The node's track runs from the
# stage's output line to the next stage's gate line, and past its own metal 4 drop at x0 + 9.8.
set track [list $ta $tb $tc]
set bits {{0.42 0.2 1.1 1.1} {0.42 2.78 1.1 2.2} {0.84 5.36 2.2 2.2} {1.68 9.04 2.2 4.4}}
for {set k 0} {$k < 3} {incr k} {
    set x0 [expr {12.6 * $k}]
    set s [expr {$k + 1}]
    # Tail PMOS, 32/0.5 in 8 fingers of 4 um; L 0.5 for its output resistance
    mos tp$s pfet $x0 $yp 4.0 0.5 8 bot c
    # Tail NMOS, 16/0.5 in 4 fingers of 4 um
    mos tn$s nfet [expr {$x0 + 2.0}] $yn 4.0 0.5 4 top c
    # Inverter, 4/0.15 and 2/0.15: minimum length for speed
    mos ip$s pfet [expr {$x0 + 7.0}] $yp 4.0 0.15 1 bot
    mos in$s nfet [expr {$x0 + 7.0}] $yn 2.0 0.15 1 top
    foreach i {0 2 4 6 8} { to_vdd tp$s $i }
    foreach i {0 2 4} { to_vss tn$s $i }
    # Drains of the tails to the inverter's sources, on metal 2 over the devices
    foreach i {1 3 5 7} { v1 $::col(tp$s,$i) 12.4 }
    v1 $::col(ip$s,0) 12.4
    hw m2 12.4 [expr {$::col(tp$s,1) - 0.16}] [expr {$::col(ip$s,0) + 0.16}]
    foreach i {1 3} { v1 $::col(tn$s,$i) 2.0 }
    v1 $::col(in$s,0) 2.0
    hw m2 2.0 [expr {$::col(tn$s,1) - 0.16}] [expr {$::col(in$s,0) + 0.16}]
    # Tail gates to nbias and pbias
    drop $::padx(tn$s) $::pady(tn$s) $tnb
    drop $::padx(tp$s) $::pady(tp$s) $tpb
    # Output line from the NMOS drain to the PMOS drain, gate line from pad to pad
    set ox $::col(in$s,1)
    vw m1 $ox $::yt(in$s) $::yb(ip$s)
    vw m1 $::padx(in$s) $::pady(in$s) $::pady(ip$s) 0.24
    set ty [lindex $track $k]
    set tprev [lindex $track [expr {($k + 2) % 3}]]
    v1 $ox $ty
    v1 $::padx(in$s) $tprev
    # Node drop to the MIM plate: metal 2 track, metal 3, metal 4 down
    set xd [expr {$x0 + 9.8}]
    v2 $xd $ty
    v3 [expr {$xd + 0.6}] $ty
    hw m3 $ty $xd [expr {$xd + 0.6}] 0.5
    vw m4 [expr {$xd + 0.6}] -6.0 $ty 0.6

    # Bank: bit b's MIM (W x L) with its bottom plate on metal 3, a tab above the plate for the switch
    # and its top plate on metal 4. Switch widths scale with the capacitor.
    set b 0
    foreach bit $bits {
        lassign $bit sw cx cw cl
        set cx [expr {$x0 + $cx}]
        set c1 [expr {$cx + $cw}]
        r m3 [expr {$cx - 0.14}] [expr {$ymim - $cl - 0.14}] [expr {$c1 + 0.14}] [expr {$ymim + 0.14}]
        r mimcap $cx [expr {$ymim - $cl}] $c1 $ymim
        r mimcc [expr {$cx + 0.2}] [expr {$ymim - $cl + 0.2}] [expr {$c1 - 0.2}] [expr {$ymim - 0.2}]
        r m4 $cx [expr {$ymim - $cl}] $c1 $ymim
        # Switch: minimum length, its drain column over the tab
        set xs [expr {$cx - 0.3}]
        mos sw$s$b nfet $xs [expr {$ys - $sw}] $sw 0.15 1 bot
        vw m1 $::col(sw$s$b,0) $::yt(sw$s$b) 0.5
        set dx $::col(sw$s$b,1)
        vw m1 $dx -5.3 $::yb(sw$s$b)
        m1_to_m3 $dx -5.3
        r m3 [expr {$dx + 0.25}] -5.55 [expr {$dx + 0.75}] [expr {$ymim + 0.14}]
        drop $::padx(sw$s$b) $::pady(sw$s$b) [sgy $b]
        incr b
    }
    # Top plates joined along the row's top edge
    r m4 [expr {$x0 + 0.2}] [expr {$ymim - 0.5}] [expr {$x0 + 11.24}] $ymim
}
# Node tracks: p1 from stage 1's output to stage 2's gate, p2 on to stage 3, p3 back to stage 1 and on
# to the dummy load
hw m2 $ta [expr {$::col(in1,1) - 0.16}] [expr {$::padx(in2) + 0.16}]
hw m2 $tb [expr {$::col(in2,1) - 0.16}] [expr {$::padx(in3) + 0.16}]
# Dummy inverter on p3, 2/0.15 and 1/0.15: p3 sees the load that p1 sees from the output buffer
mos dp pfet 35.7 $yp 2.0 0.15 1 bot
mos dn nfet 35.7 $yn 1.0 0.15 1 top
to_vdd dp 0
to_vss dn 0
vw m1 $::col(dn,1) $::yt(dn) $::yb(dp)
vw m1 $::padx(dn) $::pady(dn) $::pady(dp) 0.24
v1 $::padx(dn) $tc
hw m2 $tc [expr {$::padx(in1) - 0.16}] [expr {$::padx(dn) + 0.16}]

# Band select lines, from the drivers at the left to the last switch
for {set b 0} {$b < 4} {incr b} {
    hw m2 [sgy $b] -35.0 [expr {$::padx(sw3$b) + 0.16}]
}

# --- Bias mirror -------------------------------------------------------------------------------------
# PMOS: M1 diode on iring and M2 its mirror to nbias, 2/1; M4 diode on pvi and M5 its mirror, 8/1 low-Vt
# in 2 fingers; M8 diode on pbias, 4/0.5; M51 the off-level source, 0.42/2
mos m1 pfet -20.0 $yp 2.0 1.0 1 bot
mos m2 pfet -17.4 $yp 2.0 1.0 1 bot
mos m4 pfetlvt -14.8 $yp 4.0 1.0 2 bot
mos m5 pfetlvt -10.9 $yp 4.0 1.0 2 bot
mos m8 pfet -7.0 $yp 4.0 0.5 1 bot
mos m51 pfet -4.9 $yp 0.42 2.0 1 bot
foreach n {m1 m2 m8 m51} { to_vdd $n 0 }
foreach n {m4 m5} { to_vdd $n 0; to_vdd $n 2 }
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
# NMOS: M3 the control transconductor, 4/1 low-Vt, source on R1; M6 diode on nbias and M7 its mirror to
# pbias, 2/0.5; M52 the off-level diode, 6.72/0.15 in 4 fingers
mos m3 nfetlvt -20.0 $yn 4.0 1.0 1 top
mos m6 nfet -17.0 $yn 2.0 0.5 1 top
mos m7 nfet -14.6 $yn 2.0 0.5 1 top
mos m52 nfet -12.6 $yn 1.68 0.15 4 top
drop $::col(m3,1) $::yt(m3) $tb
vw m1 $::padx(m3) $::pady(m3) 5.7
to_vss m6 0
to_vss m7 0
diode m6 1
drop $::col(m6,1) $::pady(m6) $tnb
drop $::padx(m7) $::pady(m7) $tnb
drop $::col(m7,1) $::yt(m7) $tpb
foreach i {0 2 4} { to_vss m52 $i }
vw m1 $::col(m52,1) $::yt(m52) 3.6
vw m1 $::col(m52,3) $::yt(m52) 3.6
r m1 [expr {$::col(m52,1) - 0.115}] 3.4 [expr {$::padx(m52) + 0.16}] 3.7
vw m1 $::padx(m52) $::pady(m52) 3.7 0.32
drop $::col(m52,3) 3.6 $ta
# R1, 3.5/0.35 high-sheet poly, from M3's source to vssa; drawn by the kit's generator, upright
box -22.5um -8.5um -22.5um -8.5um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r1 w 0.35 l 3.5 guard 0
# its top contact spans y -2.5 to -0.4 and its bottom one y -8.5 + (0.03 to 2.135)
v1 $::col(m3,0) 2.0
vw m2 $::col(m3,0) -1.2 2.0 0.32
v1 $::col(m3,0) -1.2
hw m1 -1.2 -22.5 [expr {$::col(m3,0) + 0.16}]
vw m1 -23.0 -7.8 0.5 0.3
hw m1 -7.8 -23.15 -22.2
# Tracks of the bias nets: nbias and pbias run on to the last stage
hw m2 $tnb [expr {$::col(m2,1) - 0.16}] [expr {$::padx(tn3) + 0.16}]
hw m2 $tpb [expr {$::col(m7,1) - 0.16}] [expr {$::padx(tp3) + 0.16}]
hw m2 $tb [expr {$::col(m3,1) - 0.16}] [expr {$::padx(m5) + 0.16}]
hw m2 $tc [expr {$::padx(m1) - 0.16}] [expr {$::padx(m2) + 0.16}]

# --- Bank drivers ------------------------------------------------------------------------------------
# Bit b: an inverter from b$b to nb$b, then one from nb$b to sg$b whose NMOS source is voff, the level that
# keeps an off switch's gate just below its source. All 0.42/0.15, the minimum.
for {set b 0} {$b < 4} {incr b} {
    set x [expr {-35.0 + 3.6 * $b}]
    mos dp$b pfet $x $yp 0.42 0.15 1 bot
    mos dn$b nfet $x $yn 0.42 0.15 1 top
    mos ep$b pfet [expr {$x + 1.8}] $yp 0.42 0.15 1 bot
    mos en$b nfet [expr {$x + 1.8}] $yn 0.42 0.15 1 top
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
}
hw m2 $ta [expr {$::col(en0,0) - 0.16}] [expr {$::col(m51,1) + 0.16}]

# --- Ports, labelled on metal in the top cell, in the schematic's order --------------------------------
set ports [list \
    vctrl [list m1 $::padx(m3) 5.6] \
    iring [list m2 [expr {($::padx(m1) + $::padx(m2)) / 2}] $tc] \
    b0 [list m1 $::padx(dn0) 5.0] b1 [list m1 $::padx(dn1) 5.0] \
    b2 [list m1 $::padx(dn2) 5.0] b3 [list m1 $::padx(dn3) 5.0] \
    p1 [list m2 [expr {$::col(in1,1) + 1.0}] $ta] p2 [list m2 [expr {$::col(in2,1) + 1.0}] $tb] \
    vdda [list m1 0 15.35] vssa [list m1 0 0.05]]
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
foreach {name layer x y} [list p3 m2 [expr {$::padx(in1) + 1.0}] $tc nbias m2 -1.0 $tnb pbias m2 -1.0 $tpb \
        pvi m2 [expr {$::padx(m4) + 1.0}] $tb voff m2 -4.0 $ta] {
    mark $name $layer $x $y
}

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
