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
* A separate clkbuf_2 keeps the twelve flops' clock pins (about 22 fF) off ck.
xrck ck vssa vssa vdda vdda rck sky130_fd_sc_hd__clkbuf_2

* synchroniser and start
xs1 rck restart vssa vssa vdda vdda s1 sky130_fd_sc_hd__dfxtp_1
xs2 rck s1 vssa vssa vdda vdda s2 sky130_fd_sc_hd__dfxtp_1
xs3 rck s2 vssa vssa vdda vdda s3 sky130_fd_sc_hd__dfxtp_1
xstart s3 s2 vssa vssa vdda vdda start sky130_fd_sc_hd__and2b_1

* window
* A Johnson counter that starts from all zeros, fills with ones for 8 cycles, empties for 8 and
* stops, so the window (start, j1 or j8) lasts 16 cycles and the flops hold still between restarts.
* dfxtp_1, the smallest flop, is enough, with at most two gates before a flop.
xj1d j1 j8n start vssa vssa vdda vdda j1d sky130_fd_sc_hd__a21o_1
xj1 rck j1d vssa vssa vdda vdda j1 sky130_fd_sc_hd__dfxtp_1
xj2 rck j1 vssa vssa vdda vdda j2 sky130_fd_sc_hd__dfxtp_1
xj3 rck j2 vssa vssa vdda vdda j3 sky130_fd_sc_hd__dfxtp_1
xj4 rck j3 vssa vssa vdda vdda j4 sky130_fd_sc_hd__dfxtp_1
xj5 rck j4 vssa vssa vdda vdda j5 sky130_fd_sc_hd__dfxtp_1
xj6 rck j5 vssa vssa vdda vdda j6 sky130_fd_sc_hd__dfxtp_1
xj7 rck j6 vssa vssa vdda vdda j7 sky130_fd_sc_hd__dfxtp_1
xj8 rck j7 vssa vssa vdda vdda j8 j8n sky130_fd_sc_hd__dfxbp_1
xopen start j1 j8 vssa vssa vdda vdda openn sky130_fd_sc_hd__nor3_1
xhold rck openn vssa vssa vdda vdda holdn sky130_fd_sc_hd__dfxtp_1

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
