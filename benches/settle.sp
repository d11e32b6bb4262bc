ilmrefbuffer settling: full-scale steps and line changes at 0, 1, 4 and 16 columns

.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

.param lo=0.3 hi={vdd-0.3} edge=10n

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
* Steps at events 1, 3, 4, 6, 7, 8, 11, 13, 14 and 15. Events come 16 us apart from 2 us.
VTAP tap 0 pwl(0 {lo} 2u {lo} {2u+edge} {hi}
+ 34u {hi} {34u+edge} {lo} 50u {lo} {50u+edge} {hi}
+ 82u {hi} {82u+edge} {lo} 98u {lo} {98u+edge} {hi}
+ 114u {hi} {114u+edge} {lo}
+ 162u {lo} {162u+edge} {hi}
+ 194u {hi} {194u+edge} {lo} 210u {lo} {210u+edge} {hi}
+ 226u {hi} {226u+edge} {lo})
RTAP tap vin 20k

* TRIM CODE 16
VT1 trimhi 0 {vdd}
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 trimhi 10k

* SELECT GROUPS
* Column 15 alone, columns 11 to 14, and columns 0 to 10. All start on so that every
* column sits at the low level, and are released at 0.5 us.
VSEL1 s1 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+edge} 0
+ 18u 0 {18u+edge} {vdd} 64.5u {vdd} {64.5u+edge} 0
+ 130u 0 {130u+edge} {vdd} 144.5u {vdd} {144.5u+edge} 0
+ 178u 0 {178u+edge} {vdd} 224.5u {vdd} {224.5u+edge} 0
+ 242u 0 {242u+edge} {vdd})
VSEL4 s4 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+edge} 0
+ 66u 0 {66u+edge} {vdd} 112.5u {vdd} {112.5u+edge} 0
+ 146u 0 {146u+edge} {vdd} 160.5u {vdd} {160.5u+edge} 0
+ 178u 0 {178u+edge} {vdd} 224.5u {vdd} {224.5u+edge} 0
+ 242u 0 {242u+edge} {vdd})
VSEL11 s11 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+edge} 0
+ 178u 0 {178u+edge} {vdd} 224.5u {vdd} {224.5u+edge} 0
+ 242u 0 {242u+edge} {vdd})

* BUFFER
XDUT vin out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer

* LINE
XLINE out s11 s11 s11 s11 s11 s11 s11 s11 s11 s11 s11 s4 s4 s4 s4 s1 vdd 0 column_line

* Drain currents of A2's two output devices, to see whether the idle half conducts.
.save v(tap) v(s1) v(s4) v(s11) v(xline.n4) v(xline.col14) v(xline.col15) @n.xdut.xopen.xcore.xa2.xmpo.nsg13_hv_pmos[ids] @n.xdut.xopen.xcore.xa2.xmno.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 258u 0 50n
let a2_source = @n.xdut.xopen.xcore.xa2.xmpo.nsg13_hv_pmos[ids]
let a2_sink = @n.xdut.xopen.xcore.xa2.xmno.nsg13_hv_nmos[ids]
linearize v(tap) v(s1) v(s4) v(s11) v(xline.n4) v(xline.col14) v(xline.col15) a2_source a2_sink
wrdata settle.txt v(tap) v(s1) v(s4) v(s11) v(xline.n4) v(xline.col14) v(xline.col15) a2_source a2_sink
.endc
.end
