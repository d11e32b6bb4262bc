ilmrefbuffer stability: A1's loop broken at FB, A2's loop broken at A2OUT, by Tian's method

.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* SOLVER
* Each case solves the whole buffer from scratch. At a few exact points gmin stepping missed
* the solution and ngspice fell back to a transient, while a 1e-15 S shunt on any one node
* converged. A 1e15 ohm shunt on every node carries at most 3.6 fA, and the operating point
* moves by less than 0.5 mV from 1e15 to 1e13 ohm.
.option rshunt=1e15

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
VTAP tap 0 0.3

* TRIM CODE
* Code 16 unless a run sets trim_code (the crossings run codes 0 and 31).
.param trim_code=16
VT1 trimhi 0 {vdd}

* SELECT
* VSPARE drives nothing. It stands first in the select list, so that the first pass of
* each sweep runs at 0 columns.
VSPARE spare 0 0
RSPARE spare 0 1k
VSEL15 s15 0 0
VSEL14 s14 0 0
VSEL13 s13 0 0
VSEL12 s12 0 0
VSEL11 s11 0 0
VSEL10 s10 0 0
VSEL9 s9 0 0
VSEL8 s8 0 0
VSEL7 s7 0 0
VSEL6 s6 0 0
VSEL5 s5 0 0
VSEL4 s4 0 0
VSEL3 s3 0 0
VSEL2 s2 0 0
VSEL1 s1 0 0
VSEL0 s0 0 0

* A2 CURRENT HOLD
* In A2's cases a bench current at OUT holds A2 at the target current VTARGET. A servo
* with a 1e6 s time constant sets it, so that it is exact at the operating point and open
* at AC. VHOLD is 0 in A1's cases.
VTARGET target 0 0
VHOLD hold 0 0

.subckt probed tap trimhi target hold vdd vddb vssb
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string
VB0 b0 0 {vdd*(floor(trim_code) - 2*floor(trim_code/2))}
VB1 b1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
VB2 b2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
VB3 b3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
VB4 b4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
RT0 t0 b0 10k
RT1 t1 b1 10k
RT2 t2 b2 10k
RT3 t3 b3 10k
RT4 t4 b4 10k
XDUT vin fb a1out a2out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open

* Each break is a zero-volt source from the driving side to the driven side, with a
* current injected into the driving side. The two copies carry the two injections.
VBREAKA fb a1out dc 0 ac 0
IBREAKA 0 a1out dc 0 ac 0
VBREAKB out a2out dc 0 ac 0
IBREAKB 0 a2out dc 0 ac 0
BERROR servo 0 i=v(hold)*(-i(VBREAKB) - v(target))
RSERVO servo 0 1e6
CSERVO servo 0 1
BLOAD out 0 i=v(hold)*v(servo)
XLINE out s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vdd 0 column_line
.ends probed

XV tap trimhi target hold vdd vddb vssb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 probed
XI tap trimhi target hold vdd vddb vssb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 probed


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let supply = @VDD[dc]
let level1 = 0.3
let level2 = supply - 0.9
let level3 = supply - 0.3
let failed = 0
let cases = 0
set previous = none

* A1 LOOP
* Columns are switched on one at a time from the far end. The middle level is A1's
* current-switch point.
alter @v.xv.vbreaka[acmag]=1
alter @i.xi.ibreaka[acmag]=1
let level = 1
while level <= 3
  if level = 1
    alter VTAP dc=$&level1
  end
  if level = 2
    alter VTAP dc=$&level2
  end
  if level = 3
    alter VTAP dc=$&level3
  end
  foreach select VSEL15 VSEL14 VSEL13 VSEL12 VSEL11 VSEL10 VSEL9 VSEL8 VSEL7 VSEL6 VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0
    alter $select dc=0
  end
  let columns = -1
  foreach select VSPARE VSEL15 VSEL14 VSEL13 VSEL12 VSEL11 VSEL10 VSEL9 VSEL8 VSEL7 VSEL6 VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0
    alter $select dc=$&supply
    let columns = columns + 1
    ac dec 20 10 1g
    strcmp same "$curplot" "$previous"
    if $same = 0
      echo "stability: no operating point for A1 at level $&level, $&columns columns"
      quit 1
    end
    set previous = "$curplot"
    let loop = 1 + 0*real(frequency)
    let case_level = level + 0*real(frequency)
    let case_ncol = columns + 0*real(frequency)
    let case_iload = 0*real(frequency)
    let va_re = real(v(xv.a1out))
    let va_im = imag(v(xv.a1out))
    let vb_re = real(v(xv.fb))
    let vb_im = imag(v(xv.fb))
    wrdata stability_voltage.txt loop case_level case_ncol case_iload va_re va_im vb_re vb_im
    let ib_re = -real(i(v.xi.vbreaka))
    let ib_im = -imag(i(v.xi.vbreaka))
    wrdata stability_current.txt ib_re ib_im
    let cases = cases + 1
  end
  let level = level + 1
end
alter VSPARE dc=0
alter @v.xv.vbreaka[acmag]=0
alter @i.xi.ibreaka[acmag]=0

* A2 LOOP
* A2 is held conducting at each target current at 0, 1, 2, 4, 8 and 16 columns, with the
* tap at VDD-0.3 V. The servo holds the target exactly wherever the operating point
* converges, so the target is written as A2's current.
alter @v.xv.vbreakb[acmag]=1
alter @i.xi.ibreakb[acmag]=1
alter VTAP dc=$&level3
alter VHOLD dc=1
foreach target 10e-6 -10e-6 100e-6 -100e-6 1.5e-3 -1.5e-3
  alter VTARGET dc=$target
  foreach select VSEL15 VSEL14 VSEL13 VSEL12 VSEL11 VSEL10 VSEL9 VSEL8 VSEL7 VSEL6 VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0
    alter $select dc=0
  end
  let columns = -1
  foreach select VSPARE VSEL15 VSEL14 VSEL13 VSEL12 VSEL11 VSEL10 VSEL9 VSEL8 VSEL7 VSEL6 VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0
    alter $select dc=$&supply
    let columns = columns + 1
    let wanted = 0
    foreach count 0 1 2 4 8 16
      if columns = $count
        let wanted = 1
      end
    end
    if wanted = 1
      ac dec 20 10 1g
      strcmp same "$curplot" "$previous"
      if $same = 0
        echo "stability: no operating point for A2 at $target, $&columns columns"
        quit 1
      end
      set previous = "$curplot"
      let loop = 2 + 0*real(frequency)
      let case_level = 3 + 0*real(frequency)
      let case_ncol = columns + 0*real(frequency)
      let case_iload = $target + 0*real(frequency)
      let va_re = real(v(xv.a2out))
      let va_im = imag(v(xv.a2out))
      let vb_re = real(v(xv.out))
      let vb_im = imag(v(xv.out))
      wrdata stability_voltage.txt loop case_level case_ncol case_iload va_re va_im vb_re vb_im
      let ib_re = -real(i(v.xi.vbreakb))
      let ib_im = -imag(i(v.xi.vbreakb))
      wrdata stability_current.txt ib_re ib_im
      let cases = cases + 1
    end
  end
end
echo "stability: $&cases cases"
.endc
.end
