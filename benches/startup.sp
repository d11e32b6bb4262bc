ilmrefbuffer start-up: supply ramps of 10 us and 10 ms, and a dip to 1.0 V

.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

.param ramp=10u dipped=1
.param low={dipped > 0.5 ? 1.0 : vdd}

* SUPPLIES
* Both runs start powered down (uic, every node at 0 V), as a real supply does.
* First run: a 10 us ramp, then a dip to 1.0 V that ends 72 us after the ramp.
* Second run: a 10 ms ramp, with the dip left out.
VDD vdd 0 pwl(0 0 {ramp} {vdd} {ramp+50u} {vdd} {ramp+51u} {low} {ramp+71u} {low} {ramp+72u} {vdd})
VDDB vddb 0 pwl(0 0 {ramp} {vdd} {ramp+50u} {vdd} {ramp+51u} {low} {ramp+71u} {low} {ramp+72u} {vdd})
VSSB vssb 0 0

* GAMMA TAP
* A divider of VDD at 0.7 VDD with 20 kohm of source resistance.
RTOP vdd vin 28.57k
RBOT vin 0 66.67k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16, PINS FOLLOW VDD
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* BUFFER AND 16 COLUMNS
XDUT vin out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer
XLINE out vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 column_line

.save v(vdd) v(vin) v(xline.col15) @n.xdut.xopen.xbias.xmsu.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 130u 0 50n uic
let startup_branch = @n.xdut.xopen.xbias.xmsu.nsg13_hv_nmos[ids]
wrdata startup_fast.txt v(vdd) v(vin) v(xline.col15) startup_branch
alterparam ramp=10m
alterparam dipped=0
reset
tran 1u 10.05m 0 1u uic
let startup_branch = @n.xdut.xopen.xbias.xmsu.nsg13_hv_nmos[ids]
wrdata startup_slow.txt v(vdd) v(vin) v(xline.col15) startup_branch
.endc
.end
