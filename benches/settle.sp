ilmrefbuffer settling: full-scale steps and line changes at 0, 1, 4 and 16 columns

.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

.param lo=0.3 hi={vdd-0.3} edge=10n
.param start=15u

* SUPPLIES
* Every run starts powered down (uic, every node at 0 V) and ramps up in 5 us, so it
* needs no DC operating point. Events begin at start.
VDD vdd 0 pwl(0 0 5u {vdd})
VDDB vddb 0 pwl(0 0 5u {vdd})
VSSB vssb 0 0

* GAMMA TAP
* Steps at events 1, 3, 4, 6, 7, 8, 11, 13, 14 and 15. Events come 16 us apart from start+2 us.
VTAP tap 0 pwl(0 {lo} {start+2u} {lo} {start+2u+edge} {hi}
+ {start+34u} {hi} {start+34u+edge} {lo} {start+50u} {lo} {start+50u+edge} {hi}
+ {start+82u} {hi} {start+82u+edge} {lo} {start+98u} {lo} {start+98u+edge} {hi}
+ {start+114u} {hi} {start+114u+edge} {lo}
+ {start+162u} {lo} {start+162u+edge} {hi}
+ {start+194u} {hi} {start+194u+edge} {lo} {start+210u} {lo} {start+210u+edge} {hi}
+ {start+226u} {hi} {start+226u+edge} {lo})
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* SELECT GROUPS
* Column 15 alone, columns 11 to 14, and columns 0 to 10. All start on, so that every
* column sits at the low level, and are released at start+0.5 us.
VSEL1 s1 0 pwl(0 0 5u {vdd} {start+0.5u} {vdd} {start+0.5u+edge} 0
+ {start+18u} 0 {start+18u+edge} {vdd} {start+64.5u} {vdd} {start+64.5u+edge} 0
+ {start+130u} 0 {start+130u+edge} {vdd} {start+144.5u} {vdd} {start+144.5u+edge} 0
+ {start+178u} 0 {start+178u+edge} {vdd} {start+224.5u} {vdd} {start+224.5u+edge} 0
+ {start+242u} 0 {start+242u+edge} {vdd})
VSEL4 s4 0 pwl(0 0 5u {vdd} {start+0.5u} {vdd} {start+0.5u+edge} 0
+ {start+66u} 0 {start+66u+edge} {vdd} {start+112.5u} {vdd} {start+112.5u+edge} 0
+ {start+146u} 0 {start+146u+edge} {vdd} {start+160.5u} {vdd} {start+160.5u+edge} 0
+ {start+178u} 0 {start+178u+edge} {vdd} {start+224.5u} {vdd} {start+224.5u+edge} 0
+ {start+242u} 0 {start+242u+edge} {vdd})
VSEL11 s11 0 pwl(0 0 5u {vdd} {start+0.5u} {vdd} {start+0.5u+edge} 0
+ {start+178u} 0 {start+178u+edge} {vdd} {start+224.5u} {vdd} {start+224.5u+edge} 0
+ {start+242u} 0 {start+242u+edge} {vdd})

* BUFFER
* A2OUT reaches OUT through an ammeter, so that A2's current is read at its port.
XDUT vin a1out a1out a2out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open
VA2 a2out out 0

* LINE
XLINE out s11 s11 s11 s11 s11 s11 s11 s11 s11 s11 s11 s4 s4 s4 s4 s1 vdd 0 column_line

.save v(vdd) v(tap) v(s1) v(s4) v(s11) v(out) v(xline.n4) v(xline.col14) v(xline.col15) i(va2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 273u 0 50n uic
let a2_current = i(va2)
linearize v(vdd) v(tap) v(s1) v(s4) v(s11) v(out) v(xline.n4) v(xline.col14) v(xline.col15) a2_current
wrdata settle.txt v(vdd) v(tap) v(s1) v(s4) v(s11) v(out) v(xline.n4) v(xline.col14) v(xline.col15) a2_current
.endc
.end
