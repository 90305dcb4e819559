* Multi-modulus divider

.subckt divider ck m0 m1 m2 m3 restart out vdda vssa

* Three 2/3 cells
x1 ck mod2 c0 en1 f1 out vdda vssa div23
x2 f1 mod3 p1 vdda f2 mod2 vdda vssa div23
x3 f2 vdda p2 p3 f3 mod3 vdda vssa div23

* Modulus register
* The word is loaded when the second cell signals the end of a cycle, one input period before out,
* so every cell reads the same word. The cells read their bits from one to four periods after out,
* which is when a register clocked by the retimed output changes them.
xload mod2 vssa vssa vdda vdda load sky130_fd_sc_hd__buf_1
xr0 load m0 vssa vssa vdda vdda p0 sky130_fd_sc_hd__dfxtp_1
xr1 load m1 vssa vssa vdda vdda p1 sky130_fd_sc_hd__dfxtp_1
xr2 load m2 vssa vssa vdda vdda p2 sky130_fd_sc_hd__dfxtp_1
xr3 load m3 vssa vssa vdda vdda p3 sky130_fd_sc_hd__dfxtp_1

* Range extension
* With m3 low the third cell is held, through its en input, with q low and its modulus output high.
* That is the state it has at the start of a cycle, so the second cell sees modin high while the
* third cell is bypassed, and the first cycle after m3 rises counts right.

* Restart
* A rising restart opens a hold window of 16 ck cycles, whatever the input does after it, so a
* restart left high never stops the divider. In the window the first cell stops at the end of its
* cycle (out high), where every cell is in its start state and the register is no longer clocked,
* and at the ck edge after the window the divider counts a fresh cycle of the registered modulus.
* Sixteen cycles hold the longest cycle (15) with a cycle to spare. Only the first cell's bit is
* gated, and it is forced high in the window, so that the stopped cell's first stage holds low and
* the release may come in either clock phase. The other bits and the third cell's enable keep their
* direct paths from the register, whose timing sets the divider's top speed.

* restart clock
* A separate clkbuf_2 keeps the restart flops' clock gates off ck.
xrck ck vssa vssa vdda vdda rck sky130_fd_sc_hd__clkbuf_2

* synchroniser
* TSPC flops invert, so s1n and s3n are the inverse of the restart one and three cycles late.
xs1 rck restart s1n vdda vssa divider_flop
xs2 rck s1n s2 vdda vssa divider_flop
xs3 rck s2 s3n vdda vssa divider_flop

* window latch
* startn falls for the one cycle after a rising restart and sets the latch. The counter's last
* stage falls after 16 ck cycles and clears it.
xstart s2 s3n vssa vssa vdda vdda startn sky130_fd_sc_hd__nand2_1
xset startn idle vssa vssa vdda vdda window sky130_fd_sc_hd__nand2_1
xclear t4 window vssa vssa vdda vdda idle sky130_fd_sc_hd__nand2_1

* window count
* A ripple count of five toggle stages, held high while the latch is clear. Every stage toggles on
* its clock's rise, so from all high t4 falls exactly on the 16th ck edge.
xt0 rck t0 idle vdda vssa divider_toggle
xt1 t0 t1 idle vdda vssa divider_toggle
xt2 t1 t2 idle vdda vssa divider_toggle
xt3 t2 t3 idle vdda vssa divider_toggle
xt4 t3 t4 idle vdda vssa divider_toggle

* hold flop
* The hold drives the first cell's bit and enable, so it is a static dfxtp_1. A TSPC output dips
* at every clock edge that keeps it high, and the dip would reach the first cell.
xhold rck idle vssa vssa vdda vdda holdn sky130_fd_sc_hd__dfxtp_1

* forced bit and the stop of the first cell
* The first cell's enable may fall at any time in its high phase, because its evaluation has
* already happened, and rise at any time, because its first stage holds low while it is stopped.
* The bit passes an inv_1 and a nand2 from the register: with an or2b (two stages) the first cell
* read a falling bit late at ss on the fastest ring and cut cycles after a 7 and an 11. The
* register's own inverted output (dfxbp_1) saved the inverter, but then the operating point of a
* ring deck with the whole divider found no solution at ff.
xg0n p0 vssa vssa vdda vdda p0n sky130_fd_sc_hd__inv_1
xg0 p0n holdn vssa vssa vdda vdda c0 sky130_fd_sc_hd__nand2_1
xstop holdn out vssa vssa vdda vdda en1 sky130_fd_sc_hd__nand2b_1

* Wire loads
Cw1 f3 vssa 1f
Cw2 load vssa 3f
Cw3 c0 vssa 2f
Cw4 p3 vssa 2f
Cw5 rck vssa 3f

.ends

* TSPC flip-flop with an inverted output
.subckt divider_flop ck d qn vdda vssa

* input stage, open while ck is low
* 1 um p devices pass d within half a ring period at ss; the n device only pulls x low.
xp1 a d vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x ck a vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x d vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharged stage
* A 1 um stack discharges y early in the high phase, which keeps the output's dip short when it
* stays high; the precharge has the whole low phase and is small.
xp3 y ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn2 y x b vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 b ck vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* sized for one gate and a short wire
xp4 qn y vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 qn ck c vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn5 c y vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends

* TSPC toggle stage with a keeper, held high while set is high
.subckt divider_toggle ck q set vdda vssa

* input stage, as in divider_flop
xp1 a q vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x ck a vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x q vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharged stage with the set device
* Set discharges y beside the data device, so the output stays high while the clock runs or
* stands high. It has the whole high phase for that and is small.
xp3 y ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn2 y x b vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 y set b vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn3 b ck vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* The output clocks the next stage (four gates), so it is larger than divider_flop's, which
* keeps that clock's edges sharp.
xp4 q y vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn4 q ck c vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 c y vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper
* While ck is low, x is the inverse of q, and this weak inverter holds q. Without it q floats
* with ck low, and the operating point of the loop and top decks found no solution. L=1 keeps it
* about a tenth of the output stage, which overrides it at each toggle.
xp7 q x vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn7 q x vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
