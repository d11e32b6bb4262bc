ilmrefbuffer steady load: full-scale steps with a DC bench current at OUT, 16 and 0 columns

.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

.param lo=0.3 hi={vdd-0.3} edge=10n
.param start=15u
.param load=20u       $ bench current magnitude
.param direction=1    $ +1 sources into OUT, -1 sinks from OUT

* SUPPLIES
* Every pass starts powered down (uic, every node at 0 V) and ramps up in 5 us, so it
* needs no DC operating point. Steps begin at start.
VDD vdd 0 pwl(0 0 5u {vdd})
VDDB vddb 0 pwl(0 0 5u {vdd})
VSSB vssb 0 0

* GAMMA TAP
* Steps 16 us apart from start+2 us: up and down at 16 columns, then up and down at 0 columns.
VTAP tap 0 pwl(0 {lo} {start+2u} {lo} {start+2u+edge} {hi}
+ {start+18u} {hi} {start+18u+edge} {lo} {start+34u} {lo} {start+34u+edge} {hi}
+ {start+50u} {hi} {start+50u+edge} {lo})
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* SELECT
* Every column is on from power-up and all are released 1.5 us before the first 0-column step.
VSEL sel 0 pwl(0 0 5u {vdd} {start+32.5u} {vdd} {start+32.5u+edge} 0)

* BENCH LOAD
* The load waits for the supply ramp, because a current sunk from an unpowered OUT would
* pull the line below ground.
ILOAD 0 out pwl(0 0 5u 0 10u {direction*load})

* BUFFER
XDUT vin a1out a1out a2out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open
VA2 a2out out 0

* LINE
XLINE out sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel vdd 0 column_line

.save v(vdd) v(tap) v(sel) v(out) v(xline.n4) v(xline.col15) i(va2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SOURCED LOAD
tran 10n 80u 0 50n uic
let a2_current = i(va2)
wrdata steady_load_source.txt v(vdd) v(tap) v(sel) v(out) v(xline.n4) v(xline.col15) a2_current

* SUNK LOAD
alterparam direction=-1
reset
tran 10n 80u 0 50n uic
let a2_current = i(va2)
wrdata steady_load_sink.txt v(vdd) v(tap) v(sel) v(out) v(xline.n4) v(xline.col15) a2_current
.endc
.end
