ilmrefbuffer idle current: booster and supply current at a settled output

.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

.param edge=10n start=10u
.param l0=0.2 l1={vdd/2} l2={vdd-0.2}

* SUPPLIES
* The run starts powered down (uic, every node at 0 V) and ramps up in 5 us. An operating
* point at zero supply left A2's replica gates on gates and capacitors alone, and at a few
* cold seeds ngspice found no solution and fell back to a transient.
VDD vdd 0 pwl(0 0 5u {vdd})
VDDB vddb 0 pwl(0 0 5u {vdd})
VSSB vssb 0 0

* GAMMA TAP
* Each 10 us level: ramp near the level in 1 us with the column on, step 0.2 V onto it at
* 3 us (A2 carries the step into the column), release the column at 7 us, read 9 to 10 us.
* The ramps take fewer time points than 1.25 V steps, and the 0.2 V steps still have A2
* carry charge into the column before each reading.
VTAP tap 0 pwl(0 {l0+0.2} {start+3u} {l0+0.2} {start+3u+edge} {l0}
+ {start+10u} {l0} {start+11u} {l1-0.2} {start+13u} {l1-0.2} {start+13u+edge} {l1}
+ {start+20u} {l1} {start+21u} {l2-0.2} {start+23u} {l2-0.2} {start+23u+edge} {l2})
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* COLUMN 15
VSEL1 s1 0 pwl(0 0 5u {vdd} {start+7u} {vdd} {start+7u+edge} 0
+ {start+10u} 0 {start+10u+edge} {vdd} {start+17u} {vdd} {start+17u+edge} 0
+ {start+20u} 0 {start+20u+edge} {vdd} {start+27u} {vdd} {start+27u+edge} 0)

* BUFFER
XDUT vin out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer
XLINE out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s1 vdd 0 column_line

.save i(vdd) i(vddb) i(vssb) v(out) v(tap)

.control
set num_threads=1
* Steps of 100 ns at most between the events, since every reading is a 1 us mean. With
* 200 ns, seed 23 at ss_3v0_m40 stopped with "timestep too small" during the supply ramp
* once A2's mirror ratios changed.
tran 10n 40u 0 100n uic
meas tran ivdd0 avg i(vdd) from=19u to=20u
meas tran ivddb0 avg i(vddb) from=19u to=20u
meas tran ivssb0 avg i(vssb) from=19u to=20u
meas tran ivdd1 avg i(vdd) from=29u to=30u
meas tran ivddb1 avg i(vddb) from=29u to=30u
meas tran ivssb1 avg i(vssb) from=29u to=30u
meas tran ivdd2 avg i(vdd) from=39u to=40u
meas tran ivddb2 avg i(vddb) from=39u to=40u
meas tran ivssb2 avg i(vssb) from=39u to=40u
let supply0 = -1e6*(ivdd0 + ivddb0)
let supply1 = -1e6*(ivdd1 + ivddb1)
let supply2 = -1e6*(ivdd2 + ivddb2)
let booster0 = 1e6*(abs(ivddb0) + abs(ivssb0) + abs(abs(ivddb0) - abs(ivssb0)))/2
let booster1 = 1e6*(abs(ivddb1) + abs(ivssb1) + abs(abs(ivddb1) - abs(ivssb1)))/2
let booster2 = 1e6*(abs(ivddb2) + abs(ivssb2) + abs(abs(ivddb2) - abs(ivssb2)))/2
echo "supply_ua = $&supply0"
echo "supply_ua = $&supply1"
echo "supply_ua = $&supply2"
echo "booster_ua = $&booster0"
echo "booster_ua = $&booster1"
echo "booster_ua = $&booster2"
.endc
.end
