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
xlp ipump ipump vdb vdb sky130_fd_pr__pfet_01v8 L=4 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xla iamp iamp vdb vdb sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwr iring vssa 3f

* control voltage through the loop filter's zero resistor and C2
vctl vsrc vssa dc 0.5
rctl vsrc vctrl 20k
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

* retimer on p2 with d held low through the divider output resistance, divider input and detector input as loads
vd dsrc vssa dc 0
rd dsrc dret 1k
xretime p2 dret ckbuf fb vdda vssa retime
cdiv ckbuf vssa 10f
cpfd fb vssa 5f

.option klu
.csparam vsup = {vdd}

.control
shell rm -f bands.txt drift.txt
let half = vsup / 2
let fmid = 0
let fswitch = 0
let fref = 0

* every band at 1.2, 0.85 and 0.5 V in code order, and band 0 at 1.1 V where a band's reach ends
* Each run restarts from the supply ramp, and the ring's own bias settles to 0.1 % in
* about 30, 45 and 65 ns at vctrl 1.2, 0.85 and 0.5 V. The period is measured over six
* cycles from 25, 35 or 45 ns, which puts no band more than 0.13 % off a measure from
* 45 ns (tt). Bands get slower in code order, so the next run's stop time allows 9
* periods of the band just measured, at least 7 of the next band (up to 23 % slower at
* 0.5 V), and its time step is a fiftieth of that period. The
* first band at each vctrl takes its step from band 0 at the vctrl before, which is
* higher and so faster.
let fzero = 1.67
foreach vc 1.2 1.1 0.85 0.5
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
  let last = 15
  if $vc = 1.1
    let last = 0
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
              if $vc = 0.85
                let fmid = freq
              end
            end
            let tstop = settle + 2e-9 + 9 / (1e9 * freq)
            let tmax = 1 / (50e9 * freq)

            * one line per band for the post script
            echo "band $&band vctrl $vc f_ghz $&freq" >> bands.txt
            destroy all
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
.endc
.end
