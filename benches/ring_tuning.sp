ring tuning curves
* supplies and bias
vdd vdda 0 pwl(0 0 1n {vdd})
vss vssa 0 0
ibias iring vssa pwl(0 0 1n 10u)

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

* retimer on p2 with d held low through the divider output resistance, divider input and detector input as loads
vd dsrc vssa dc 0
rd dsrc dret 1k
xretime p2 dret ckbuf fb vdda vssa retime
cdiv ckbuf vssa 10f
cpfd fb vssa 5f

.csparam vsup = {vdd}

.control
shell rm -f bands.txt
let half = vsup / 2

* every band at each vctrl, in code order
* Each run restarts from the supply ramp, and the bias takes up to 45 ns to settle
* at vctrl 0.5 V, so the period is measured after that. The next stop time allows
* 18 periods of the band just measured, and the time step is a fiftieth of its period.
foreach vc 0.5 0.6 0.7 0.75 0.85 0.95 1.05 1.2
  alter vctl dc = $vc
  set tstop = 95e-9
  set tmax = 10e-12
  foreach k3 0 1
    foreach k2 0 1
      foreach k1 0 1
        foreach k0 0 1
          let band = 8*$k3 + 4*$k2 + 2*$k1 + $k0
          alter vb0 dc = $k0 * vsup
          alter vb1 dc = $k1 * vsup
          alter vb2 dc = $k2 * vsup
          alter vb3 dc = $k3 * vsup
          tran 10p $tstop 0 $tmax

          * period over six cycles on p1
          meas tran ta when v(p1)=half rise=3 td=45n
          meas tran tb when v(p1)=half rise=9 td=45n
          let freq = 6 / (tb - ta) / 1e9
          let tnext = 47e-9 + 18 / (1e9 * freq)
          set tstop = "$&tnext"
          let tstep = 1 / (50e9 * freq)
          set tmax = "$&tstep"

          * one line per band for the post script
          echo "band $&band vctrl $vc f_ghz $&freq" >> bands.txt
          destroy all
        end
      end
    end
  end
end
.endc
.end
