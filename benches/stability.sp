ilmrefbuffer stability: A1's loop broken at FB, A2's loop broken at A2OUT, by Tian's method

.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
VTAP tap 0 0.3
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
VT1 trimhi 0 {vdd}
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 trimhi 10k

* SELECT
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

* BUFFER WITH BOTH LOOPS OPENED FOR INJECTION
* Each break is a zero-volt source from the driving side to the driven side, with a current
* injected into the driving side. Only one break is excited at a time.
XDUT vin fb a1out a2out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open
VBREAKA fb a1out dc 0 ac 0
IBREAKA 0 a1out dc 0 ac 0
VBREAKB out a2out dc 0 ac 0
IBREAKB 0 a2out dc 0 ac 0
ILOAD out 0 0

XLINE out s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vdd 0 column_line

.control
set num_threads=1
* A failed operating point leaves the previous plot current. The run stops there, since
* every later case would cost minutes and the run is void anyway.
set wr_singlescale
set wr_vecnames
set appendwrite
let supply = @VDD[dc]
let level1 = 0.3
let level2 = supply - 0.9
let level3 = supply - 0.3

* A1 LOOP
* Columns are switched on one by one from the far end. The middle level is A1's current-switch point.
foreach level 1 2 3
  if $level = 1
    alter VTAP dc=$&level1
  end
  if $level = 2
    alter VTAP dc=$&level2
  end
  if $level = 3
    alter VTAP dc=$&level3
  end
  foreach select VSEL15 VSEL14 VSEL13 VSEL12 VSEL11 VSEL10 VSEL9 VSEL8 VSEL7 VSEL6 VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0
    alter $select dc=0
  end
  set columns = 0
  foreach select none VSEL15 VSEL14 VSEL13 VSEL12 VSEL11 VSEL10 VSEL9 VSEL8 VSEL7 VSEL6 VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0
    if $select ne none
      alter $select dc=$&supply
      let next = $columns + 1
      set columns = "$&next"
    end
    alter @VBREAKA[acmag]=1
    alter @IBREAKA[acmag]=0
    set before = "$curplot"
    ac dec 20 10 1g
    if $curplot eq $before
      echo "stability: no operating point at level $level, $columns columns"
      quit
    end
    let loop = 1 + 0*real(frequency)
    let case_level = $level + 0*real(frequency)
    let case_ncol = $columns + 0*real(frequency)
    let case_iload = 0*real(frequency)
    let va_re = real(v(a1out))
    let va_im = imag(v(a1out))
    let vb_re = real(v(fb))
    let vb_im = imag(v(fb))
    wrdata stability_voltage.txt loop case_level case_ncol case_iload va_re va_im vb_re vb_im
    alter @VBREAKA[acmag]=0
    alter @IBREAKA[acmag]=1
    set before = "$curplot"
    ac dec 20 10 1g
    if $curplot eq $before
      echo "stability: no operating point at level $level, $columns columns"
      quit
    end
    let ib_re = -real(i(VBREAKA))
    let ib_im = -imag(i(VBREAKA))
    wrdata stability_current.txt ib_re ib_im
    alter @IBREAKA[acmag]=0
  end
end

* A2 LOOP
* At 0, 1, 2, 4, 8 and 16 columns, A2 is kept conducting by a bench current. A second operating
* point corrects the bench current so that A2 itself carries the target, because the dead zone
* lets A1 carry the first few microamperes through Rz. The tap sits at VDD-0.3 V, because at
* the switch point the operating point with a load current does not converge in ngspice.
alter VTAP dc=$&level3
foreach target 10u -10u 100u -100u 1.5m -1.5m
  foreach select VSEL15 VSEL14 VSEL13 VSEL12 VSEL11 VSEL10 VSEL9 VSEL8 VSEL7 VSEL6 VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0
    alter $select dc=0
  end
  set columns = 0
  foreach select none VSEL15 VSEL14 VSEL13 VSEL12 VSEL11 VSEL10 VSEL9 VSEL8 VSEL7 VSEL6 VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0
    if $select ne none
      alter $select dc=$&supply
      let next = $columns + 1
      set columns = "$&next"
    end
    if $columns = 0 or $columns = 1 or $columns = 2 or $columns = 4 or $columns = 8 or $columns = 16
      alter ILOAD dc=$target
      op
      let carried = -i(VBREAKB)
      let next = 2*$target - carried
      set drive = "$&next"
      alter ILOAD dc=$drive
      op
      let carried = -i(VBREAKB)
      set carried = "$&carried"
      alter @VBREAKB[acmag]=1
      alter @IBREAKB[acmag]=0
      set before = "$curplot"
    ac dec 20 10 1g
    if $curplot eq $before
      echo "stability: no operating point at level $level, $columns columns"
      quit
    end
      let loop = 2 + 0*real(frequency)
      let case_level = 3 + 0*real(frequency)
      let case_ncol = $columns + 0*real(frequency)
      let case_iload = $carried + 0*real(frequency)
      let va_re = real(v(a2out))
      let va_im = imag(v(a2out))
      let vb_re = real(v(out))
      let vb_im = imag(v(out))
      wrdata stability_voltage.txt loop case_level case_ncol case_iload va_re va_im vb_re vb_im
      alter @VBREAKB[acmag]=0
      alter @IBREAKB[acmag]=1
      set before = "$curplot"
    ac dec 20 10 1g
    if $curplot eq $before
      echo "stability: no operating point at level $level, $columns columns"
      quit
    end
      let ib_re = -real(i(VBREAKB))
      let ib_im = -imag(i(VBREAKB))
      wrdata stability_current.txt ib_re ib_im
      alter @IBREAKB[acmag]=0
    end
  end
end
alter ILOAD dc=0
.endc
.end
