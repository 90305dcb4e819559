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
* A rising restart opens a hold window of 16 or 17 ck cycles, whatever the input does after it, so a
* restart left high never stops the divider. In the window the first cell stops at the end of its
* cycle (out high), where every cell is in its start state and the register is no longer clocked,
* and at the ck edge after the window the divider counts a fresh cycle of the registered modulus.
* Sixteen cycles hold the longest cycle (15) with a cycle to spare. Only the first cell's bit is
* gated, and it is forced high in the window, so that the stopped cell's first stage holds low and
* the release may come in either clock phase. The other bits and the third cell's enable keep their
* direct paths from the register, whose timing sets the divider's top speed.

* restart clock pair
* Two inverters keep the restart flops' clock gates off ck. Each phase drives five flops, four
* gates each, and rck is twice as strong as rckn, which drives rck too, so that the two phases
* overlap by little more than one inverter delay.
xck1 rckn ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2 rckn ck vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xck3 rck rckn vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck4 rck rckn vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 ad=0.38 as=0.38 pd=3.18 ps=3.18

* synchroniser
* A low restart clears the three flops at once, so their state at DC is defined. A rising restart
* is then shifted in on ck, and a falling one only clears flops that have no start to give.
* restart inverter, smallest size for the six clear devices it drives
xrn restartn restart vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn2 restartn restart vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 rck rckn restart s1 s1n restartn restart vdda vssa divider_sync
xs2 rck rckn s1 s2 s2n restartn restart vdda vssa divider_sync
xs3 rck rckn s2 s3 s3n restartn restart vdda vssa divider_sync

* start and hold
* start is high for the one cycle after a rising restart. The hold flop then holds until the
* count's last stage falls, and it is the only loop of the restart, so the restart has no
* unclocked latch for the operating point to settle in.
xstart s2n s3 vssa vssa vdda vdda start sky130_fd_sc_hd__nor2_1
* The flop's own node feeds back, ahead of the inverter, because start falls on the same edge
* that sets the hold and the gap shows on holdd while the master is closed.
xholdd holds t4 start vssa vssa vdda vdda holdd sky130_fd_sc_hd__a21oi_1
xhold rck rckn holdd holdn holds holdm vdda vssa divider_flop

* hold drives the count's eleven gates, so it comes from an inverter rather than the flop's own node.
xhi hold holdn vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi2 hold holdn vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88

* window count
* A ripple down count of five toggle stages, preset to 30 (t0 low, the rest high) while the hold
* is off. Each stage toggles as its clock rises, so t4 falls about five flop delays after the
* 15th ck edge of the hold, and the hold ends on the 16th or, where the ripple takes longer than
* a period, on the 17th.
xt0 rck rckn t0 d0 hold holdn vdda vssa divider_first
xt1 t0 d0 t1 d1 hold holdn vdda vssa divider_count
xt2 t1 d1 t2 d2 hold holdn vdda vssa divider_count
xt3 t2 d2 t3 d3 hold holdn vdda vssa divider_count
xt4 t3 d3 t4 d4 hold holdn vdda vssa divider_count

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

* Static flip-flop on a shared clock pair, rising edge
.subckt divider_flop ck ckn d q qn m vdda vssa

* master, open while ck is low
xm1 d ckn m vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 d ck m vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3 mn m vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm4 mn m vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* master feedback, on while ck is high
* The long device of each stack leaves it a third of the clear and preset devices, which must
* override it. The clocked devices stay short to keep the clock load down.
xm5 mp mn vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 m ckn mp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm7 m ck mm vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 mm mn vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, open while ck is high
xs1 mn ck qn vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 mn ckn qn vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output
* q clocks the next count stage or drives the hold gates, so it is stronger than mn.
xs3 q qn vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 q qn vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88

* slave feedback, on while ck is low
xs5 sp q vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 qn ck sp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 qn ckn sm vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 sm q vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* Synchroniser flop, cleared while clearn is high and clear low
.subckt divider_sync ck ckn d q qn clearn clear vdda vssa
xflop ck ckn d q qn m vdda vssa divider_flop

* clear
* Each device overrides only a clocked feedback inverter of the smallest size, or a data input
* that is low already while the restart is low.
xc1 m clearn vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2 qn clear vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* First stage of the window count, held low while run is low
.subckt divider_first ck ckn q d run stop vdda vssa
xd q stop vssa vssa vdda vdda d sky130_fd_sc_hd__nor2_1
xflop ck ckn d q qn m vdda vssa divider_flop

* preset
* Both latches are cleared while the count is stopped, so the stage has one state at DC. Each
* device overrides only a clocked feedback inverter of the smallest size.
xp1 m stop vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 qn run vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* Later stage of the window count, held high while run is low
.subckt divider_count ck ckn q d run stop vdda vssa
xd q run vssa vssa vdda vdda d sky130_fd_sc_hd__nand2_1
xflop ck ckn d q qn m vdda vssa divider_flop

* preset, as in divider_first
xp1 m run vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 qn stop vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
