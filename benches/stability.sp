* Circuit of the stability testbench: A1's loop broken at FB, A2's loop broken at A2OUT, by
* Tian's method. benches/stability.py includes it after the corner's models and cells and
* runs every case through ngspice's pipe mode.
.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* SOLVER
* A 1e15 ohm shunt on every node carries at most 3.6 fA, and the operating point moves by
* less than 0.5 mV from 1e15 to 1e13 ohm. No case converges by Newton iteration from
* scratch, so benches/stability.py sends the first case of each group straight to gmin
* stepping (option noopiter) and starts the others from its nodesets.
.option rshunt=1e15

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
VTAP tap 0 0.3

* TRIM CODE
* benches/stability.py sets trim_code (16, or 0 and 31 in the crossings).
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
