ring oscillator bands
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

* control voltage with the loop filter's C2
* 1 kOhm in place of the filter's 20 kOhm zero resistor lets the supply ramp's kick on vctrl
* settle in about 1 ns instead of 24 ns. At the ring's frequencies C2 sets the node's impedance,
* and band 0 and band 15 settle to the same frequency with either resistor (within 0.01 %).
vctl vsrc vssa dc 0.85
rctl vsrc vctrl 1k
cctl vctrl vssa 1.2p

* band bits, each with a pulse in series that stays at 0 V except in the drift runs
vb0 b0 bp0 dc 0
vb1 b1 bp1 dc 0
vb2 b2 bp2 dc 0
vb3 b3 bp3 dc 0
vp0 bp0 vssa pulse(0 0 20n 100p 100p 1 2)
vp1 bp1 vssa pulse(0 0 20n 100p 100p 1 2)
vp2 bp2 vssa pulse(0 0 20n 100p 100p 1 2)
vp3 bp3 vssa pulse(0 0 20n 100p 100p 1 2)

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

* mid-rail holds on p1 and p2 for the AC run of the bank
* Each hold connects through 1e15 Ohm in the transient runs and through 1 Ohm in the AC run.
* p2 is held as well, because with p1 alone held the operating point can leave all three
* stages in their high-gain region (ss), and p1's own inverter then returns the AC around the
* ring: the hold's current read -106 fF at ss.
vhold hold vssa dc {vdd/2} ac 1
rhold hold p1 1e15
vheld held vssa dc {vdd/2}
rheld held p2 1e15

.option klu
.csparam vsup = {vdd}

.control
shell rm -f bands.txt drift.txt offcap.txt
let half = vsup / 2
let fmid = 0
let fswitch = 0
let fref = 0
let freq = 0
let again = 0
let tries = 0
let fzero = 0
let tmax = 0
let tstop = 0
let settle = 0
let last = 0
let band = 0
let ta = 0
let tb = 0

* band 0 at 1.1 V, then every band at the reach ends and the search level, in code order
* Each run restarts from the supply ramp. The frequency is taken over three cycles from 25 ns at
* vctrl 1.1 V, 30 ns at 1.0 and 0.85 V and 40 ns at 0.7 V. At 1.1, 0.85 and 0.65 V the bias cell had
* recovered from the ring's power-up by then to within 0.14, 0.22 and 0.31 % of the frequency at 120
* ns (band 0 and band 15, worst of tt, ss and ff, on a ring with a larger bank). 1.0 and 0.7 V take
* the wait of the level below them; their settling was not measured. Bands get slower in code order
* and as vctrl falls, so each run takes its time step, a fiftieth of a period, from the band measured
* before it, and stops 5.5 of its periods and 0.2 ns after the settling time, or 7 periods for the
* first band at a level. The first run has no band before it: it steps as for 3 GHz and stops 7 ns
* after the settling time. A run with fewer than 50 steps a cycle, or too short for three cycles,
* repeats with the step or the stop time that it needs.
foreach vc 1.1 1.0 0.85 0.7
  alter vctl dc = $vc
  let settle = 40e-9
  if $vc > 0.8
    let settle = 30e-9
  end
  if $vc > 1.0
    let settle = 25e-9
  end
  let last = 15
  if $vc = 1.1
    let last = 0
  end
  if fzero = 0
    let tmax = 1 / (50e9 * 3)
    let tstop = settle + 7e-9
  else
    let tmax = 1 / (50e9 * fzero)
    let tstop = settle + 0.2e-9 + 7 / (1e9 * fzero)
  end
  let band = -1
  foreach k3 0 1
    foreach k2 0 1
      foreach k1 0 1
        foreach k0 0 1
          let band = band + 1
          if band < last + 1
            alter vb0 dc = $k0 * vsup
            alter vb1 dc = $k1 * vsup
            alter vb2 dc = $k2 * vsup
            alter vb3 dc = $k3 * vsup
            let again = 1
            let tries = 0
            while again > 0
              let tries = tries + 1
              set stop = "$&tstop"
              set step = "$&tmax"
              tran 10p $stop 0 $step

              * period over three cycles on p1
              let ta = -1
              let tb = -1
              meas tran ta when v(p1)=half rise=1 td=$&settle
              meas tran tb when v(p1)=half rise=4 td=$&settle
              let again = 0
              if ta < 0 or tb < 0
                if tries > 2
                  echo "band $&band vctrl $vc f_ghz failed" >> bands.txt
                  quit 1
                end
                echo "band $&band vctrl $vc: fewer than three cycles by $stop, running longer"
                let tstop = settle + 2 * (tstop - settle)
                let again = 1
              else
                let freq = 3 / (tb - ta) / 1e9
                if freq * tmax * 50e9 > 1.001
                  if tries > 2
                    echo "band $&band vctrl $vc f_ghz failed" >> bands.txt
                    quit 1
                  end
                  echo "band $&band vctrl $vc: $&freq GHz needs a finer step, running again"
                  let tmax = 1 / (50e9 * freq)
                  let again = 1
                end
              end
              destroy all
            end
            if band = 0
              let fzero = freq
              if $vc = 0.85
                let fmid = freq
              end
            end
            let tstop = settle + 0.2e-9 + 5.5 / (1e9 * freq)
            let tmax = 1 / (50e9 * freq)

            * one line per band for the post script
            echo "band $&band vctrl $vc f_ghz $&freq" >> bands.txt
          end
        end
      end
    end
  end
end

* drift of band 0 after all four bank switches turn off, at vctrl 0.85 V
* Band 15 runs from the supply ramp and its bits fall at 20 ns. The reference is band 0 from
* the supply ramp. Both are measured over the same whole cycles, about 30 ns of them from
* 120 ns, 100 ns after the change, when the plates of a sound bank have long settled. Both
* runs take the same step, 20 to a cycle of band 0. That step reads band 0 about 0.4 % low
* at ff against 30 steps, and the error cancels to 0.006 % in the difference.
alter vctl dc = 0.85
let tmax = 1 / (20e9 * fmid)
let cycles = floor(30 * fmid)
let last = cycles + 1
let low = -vsup
set stop = 155n
set step = "$&tmax"
foreach switched 1 0
  let high = $switched * vsup
  let fall = $switched * low
  alter vb0 dc = high
  alter vb1 dc = high
  alter vb2 dc = high
  alter vb3 dc = high
  alter @vp0[pulse] = [ 0 $&fall 20e-9 1e-10 1e-10 1 2 ]
  alter @vp1[pulse] = [ 0 $&fall 20e-9 1e-10 1e-10 1 2 ]
  alter @vp2[pulse] = [ 0 $&fall 20e-9 1e-10 1e-10 1 2 ]
  alter @vp3[pulse] = [ 0 $&fall 20e-9 1e-10 1e-10 1 2 ]
  tran 10p $stop 0 $step

  * frequency over whole cycles from 120 ns
  let ta = -1
  let tb = -1
  meas tran ta when v(p1)=half rise=1 td=120n
  meas tran tb when v(p1)=half rise=$&last td=120n
  if ta < 0 or tb < 0
    echo "drift switched $switched failed" >> drift.txt
    quit 1
  end
  let freq = cycles / (tb - ta) / 1e9
  if $switched = 1
    let fswitch = freq
  else
    let fref = freq
  end
  destroy all
end
echo "drift band 0 from 15 vctrl 0.85 f_ghz $&fswitch ref_ghz $&fref" >> drift.txt

* bank off-capacitance at the search level
* p1 is held at mid-rail through 1 Ohm with 1 V of AC at 1 GHz and p2 at mid-rail with none, so
* the ring stands at an operating point. Each run writes the capacitance of p1, Im(Y)/w, and its
* quadrature part, -Re(Y)/w, with every switch off and with one bit on at a time, and the
* all-off run writes each bit's plate (sw10 to sw13, the bank of p1) against p1. The operating
* point takes the supply's DC value.
alter vdd dc = vsup
alter vctl dc = 0.85
alter rhold = 1
alter rheld = 1
alter @vp0[pulse] = [ 0 0 20e-9 1e-10 1e-10 1 2 ]
alter @vp1[pulse] = [ 0 0 20e-9 1e-10 1e-10 1 2 ]
alter @vp2[pulse] = [ 0 0 20e-9 1e-10 1e-10 1 2 ]
alter @vp3[pulse] = [ 0 0 20e-9 1e-10 1e-10 1 2 ]
let omega = 2 * pi * 1e9
let cnode = 0
let cquad = 0
let pswing = 0
let heldswing = 0
let kre = 0
let kim = 0
foreach on -1 0 1 2 3
  set label = $on
  if $on < 0
    set label = none
  end
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = 0
  if $on = 0
    alter vb0 dc = vsup
  end
  if $on = 1
    alter vb1 dc = vsup
  end
  if $on = 2
    alter vb2 dc = vsup
  end
  if $on = 3
    alter vb3 dc = vsup
  end
  ac lin 1 1e9 1e9

  * capacitance of p1 from the hold's current, with both holds checked
  let cnode = -1
  let pswing = 0
  let heldswing = 1
  let pswing = mag(v(p1))
  let heldswing = mag(v(p2))
  let cnode = 1e15 * imag(-i(vhold) / v(p1)) / omega
  let cquad = 1e15 * real(i(vhold) / v(p1)) / omega
  if pswing < 0.99 or heldswing > 0.01 or cnode <= 0
    echo "p1 on $label c_ff failed" >> offcap.txt
    quit 1
  end
  echo "p1 on $label c_ff $&cnode cq_ff $&cquad" >> offcap.txt

  * plate over p1 with every switch off
  if $on < 0
    foreach bit 0 1 2 3
      let kre = -1
      let kre = real(v(xring.sw1$bit) / v(p1))
      let kim = imag(v(xring.sw1$bit) / v(p1))
      if kre <= 0
        echo "sw $bit k_re failed" >> offcap.txt
        quit 1
      end
      echo "sw $bit k_re $&kre k_im $&kim" >> offcap.txt
    end
  end
  destroy all
end
* report the run's CPU time, read from /proc since ngspice has no vector for it
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); pid = os.getppid(); pid = pid if stat(pid)[0].endswith('(ngspice') else int(stat(pid)[1].split()[1]); fields = stat(pid)[1].split(); print('cpu_s = %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')), flush=True)"
.endc
.end
