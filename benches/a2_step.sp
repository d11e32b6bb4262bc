booster_a2 full-scale steps from a stand-in A1 through Rz into 0, 1 and 16 columns

* The core is listed as drawn, so its booster comes in here for the block testbench.
.include circuits/booster_a2.sp

.param ncol=1
.param rcol={3k/max(ncol, 1e-3)} ccol={30p*max(ncol, 1e-3)}
.param lo=0.3 hi={vdd-0.3} ramp={(vdd-0.6)/3e6}
.param rise=1u fall=12u

* SUPPLIES AND BIAS
* IB_A2 stands in for bias_gen's PTAT output, 50 nA at 27 C.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0
BIBA vdd iba i=50n*(temper + 273.15)/300.15

* A1 STAND-IN
* 3 V/us edges through 100 ohm.
VA1 a1 0 pwl(0 {lo} {rise} {lo} {rise+ramp} {hi} {fall} {hi} {fall+ramp} {lo})
RA1 a1 a1out 100

* CORE
XRZ a1out out 0 rppd w=4u l=37.5u b=0
XA2 a1out out a2o iba vddb vssb 0 booster_a2
VA2 a2o out 0

* LINE
CL0 out 0 2.5p        $ estimate
RL1 out l1 250        $ estimate
CL1 l1 0 5p           $ estimate
RL2 l1 far 250        $ estimate
CL2 far 0 2.5p        $ estimate
RCOL far col {rcol}   $ estimate
CCOL col 0 {ccol}

.save v(a1out) v(out) v(far) v(col) i(VA2) i(VDDB) i(VSSB) v(xa2.cp) v(xa2.cn)

.control
set num_threads=1
foreach n 0 1 16
  alterparam ncol=$n
  reset
  tran 2n 23u 0 10n
  if $n = 0
    let vline = v(far)
  else
    let vline = v(col)
  end
  let ia2 = i(va2)

  * settled levels, last microsecond before each following event
  meas tran vhi avg vline from=11u to=12u
  meas tran vlo avg vline from=22u to=23u
  meas tran ihi_p avg i(vddb) from=11u to=12u
  meas tran ihi_n avg i(vssb) from=11u to=12u
  meas tran ilo_p avg i(vddb) from=22u to=23u
  meas tran ilo_n avg i(vssb) from=22u to=23u

  * settling within 5 mV, from the start of each edge
  let erise = abs(vline - vhi)*(time gt 1u)*(time lt 12u)
  let efall = abs(vline - vlo)*(time gt 12u)
  meas tran tsr when erise=5m cross=last
  meas tran tsf when efall=5m cross=last

  * output devices' current
  * The current of A2's two Miller capacitors (10.85 pF each) is taken off the pin current,
  * since an idle half's capacitor alone carries about 15 uA while the line slews.
  let idev = ia2 + 10.85e-12*(deriv(v(out) - v(xa2.cp)) + deriv(v(out) - v(xa2.cn)))

  * peak current and A2 turn-on (10 uA)
  meas tran pkr max idev from=1u to=12u
  meas tran pkf min idev from=12u to=23u
  if $n > 1
    meas tran tonr when idev=10u rise=1 td=1u
    meas tran tonf when idev=-10u fall=1 td=12u
  end

  * charge of the half that opposes each edge
  let qsink = -idev*(idev lt 0)
  let qsource = idev*(idev gt 0)
  meas tran qr integ qsink from=1u to=12u
  meas tran qf integ qsource from=12u to=23u

  let settle_us = (tsr - 1u)*1e6
  print settle_us
  let settle_us = (tsf - 12u)*1e6
  print settle_us
  let peak_ma = pkr*1e3
  print peak_ma
  let peak_ma = -pkf*1e3
  print peak_ma
  if $n > 1
    let on_us = (tonr - 1u)*1e6
    print on_us
    let on_us = (tonf - 12u)*1e6
    print on_us
  end
  let idle_ua = max(max(abs(ihi_p), abs(ihi_n)), max(abs(ilo_p), abs(ilo_n)))*1e6
  print idle_ua
  let opposite_charge_pc = qr*1e12
  print opposite_charge_pc
  let opposite_charge_pc = qf*1e12
  print opposite_charge_pc
  echo "case ncol=$n"
end
.endc
.end
