ring tuning curves
* supplies
vdd vdda 0 pwl(0 0 1n {vdd})
vbias vdb 0 {vdd}
vss vssa 0 0

* bias cell on iring, with the pump's and amplifier's input diodes on its other outputs
* The bias cell runs from its own copy of the supply, on from the operating point, because after
* a supply ramp its start-up takes 60 to 150 ns. The ring's supply still ramps, so every band
* starts as at power-up, with the bottom plates of the off bank capacitors riding up with it.
xbias ipump iring iamp vdb vssa bias
xlp ipump ipump vdb vdb sky130_fd_pr__pfet_01v8 L=4 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xla iamp iamp vdb vdb sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwr iring vssa 3f

* control voltage through the loop filter's zero resistor and C2
vctl vsrc vssa dc 0.5
rctl vsrc vctrl 20k
cctl vctrl vssa 1.2p

* band bits
vb0 b0 vssa dc 0
vb1 b1 vssa dc 0
vb2 b2 vssa dc 0
vb3 b3 vssa dc 0

* ring with the output buffer on p1
xring vctrl iring b0 b1 b2 b3 p1 p2 vdda vssa ring
xout p1 out vdda vssa outbuf
cload out vssa 500f

* route loads of p1 and p2
* 5 fF each stands for about 50 um of metal 2 from the ring's pins to the output buffer and to
* the retimer, until the top level is drawn.
cwp1 p1 vssa 5f
cwp2 p2 vssa 5f

* retimer on p2 with d held low through the divider output resistance, divider input and detector input as loads
vd dsrc vssa dc 0
rd dsrc dret 1k
xretime p2 dret ckbuf fb vdda vssa retime
cdiv ckbuf vssa 10f
cpfd fb vssa 5f

.option klu
.csparam vsup = {vdd}

.control
shell rm -f bands.txt
let half = vsup / 2

* every band at each vctrl, in code order
* Each run restarts from the supply ramp, and the ring's own bias settles to 0.1 % in
* about 30, 45 and 65 ns at vctrl 1.2, 0.85 and 0.5 V. The period is measured over six
* cycles from 25 ns above 1 V, 35 ns above 0.8 V and 45 ns below. Bands get slower in
* code order, so the next run's stop time allows 11 periods of the band just measured and
* its time step is a fiftieth of that period. The first band at each vctrl takes its step
* from band 0 at the vctrl before, which is higher and so faster.
let fzero = 1.67
foreach vc 1.2 1.05 0.95 0.85 0.75 0.7 0.6 0.5
  alter vctl dc = $vc
  let tmax = 1 / (50e9 * fzero)
  let settle = 45e-9
  if $vc > 0.8
    let settle = 35e-9
  end
  if $vc > 1.0
    let settle = 25e-9
  end
  let tstop = settle + 2e-9 + 25 / (1e9 * fzero)
  let band = -1
  foreach k3 0 1
    foreach k2 0 1
      foreach k1 0 1
        foreach k0 0 1
          let band = band + 1
          alter vb0 dc = $k0 * vsup
          alter vb1 dc = $k1 * vsup
          alter vb2 dc = $k2 * vsup
          alter vb3 dc = $k3 * vsup
          set stop = "$&tstop"
          set step = "$&tmax"
          tran 10p $stop 0 $step

          * period over six cycles on p1
          let ta = -1
          let tb = -1
          meas tran ta when v(p1)=half rise=1 td=$&settle
          meas tran tb when v(p1)=half rise=7 td=$&settle
          if ta < 0 or tb < 0
            echo "band $&band vctrl $vc f_ghz failed" >> bands.txt
            quit 1
          end
          let freq = 6 / (tb - ta) / 1e9
          if band = 0
            let fzero = freq
          end
          let tstop = settle + 2e-9 + 11 / (1e9 * freq)
          let tmax = 1 / (50e9 * freq)

          * one line per band for the post script
          echo "band $&band vctrl $vc f_ghz $&freq" >> bands.txt
          destroy all
        end
      end
    end
  end
end
* report the run's CPU time, read from /proc since ngspice has no vector for it
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); pid = os.getppid(); pid = pid if stat(pid)[0].endswith('(ngspice') else int(stat(pid)[1].split()[1]); fields = stat(pid)[1].split(); print('cpu_s = %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')), flush=True)"
.endc
.end
