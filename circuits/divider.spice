* Multi-modulus divider

.subckt divider ck m0 m1 m2 m3 out vdda vssa

* Three 2/3 cells
x1 ck mod2 p0 vdda f1 out vdda vssa div23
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

* Wire loads
Cw1 f3 vssa 1f
Cw2 load vssa 3f
Cw3 p0 vssa 2f
Cw4 p3 vssa 2f

.ends
