* Circuit of the model testbench's transistor events: full-scale steps and line changes at 16
* columns. benches/model.py includes it after the corner's models and cells.
.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

.param lo=0.3 hi={vdd-0.3} edge=10n
.param start=15u

* SUPPLIES
* The run starts powered down (uic) and ramps up in 5 us, so it needs no operating point.
VDD vdd 0 pwl(0 0 5u {vdd})
VDDB vddb 0 pwl(0 0 5u {vdd})
VSSB vssb 0 0

* GAMMA TAP
* Rising step at start+2u, falling step at start+18u, both at 16 columns. The columns are
* then switched off for the 0-column moves at start+33u and start+65u, and switched on at
* start+50u and start+82u as line changes.
VTAP tap 0 pwl(0 {lo} {start+2u} {lo} {start+2u+edge} {hi}
+ {start+18u} {hi} {start+18u+edge} {lo}
+ {start+33u} {lo} {start+33u+edge} {hi}
+ {start+65u} {hi} {start+65u+edge} {lo})
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* SELECT
VSEL sel 0 pwl(0 0 5u {vdd} {start+32u} {vdd} {start+32u+edge} 0
+ {start+50u} 0 {start+50u+edge} {vdd} {start+64u} {vdd} {start+64u+edge} 0
+ {start+82u} 0 {start+82u+edge} {vdd})

* BUFFER
XDUT vin a1out a1out a2out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open
VA2 a2out out 0

* LINE
XLINE out sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel vdd 0 column_line

.save v(vdd) v(tap) v(sel) v(a1out) v(out) v(xline.col15) i(va2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 113u 0 50n uic
let a2_current = i(va2)
linearize v(vdd) v(tap) v(sel) v(a1out) v(out) v(xline.col15) a2_current
wrdata model_settle.txt v(vdd) v(tap) v(sel) v(a1out) v(out) v(xline.col15) a2_current
.endc
