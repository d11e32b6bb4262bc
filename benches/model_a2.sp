* Circuit of the model testbench's A2 block: the macro as a follower, with OUT held by the bench
* instead of a line, so that A1OUT - OUT and A2's current are set and read directly.
* benches/model.py includes it after the corner's models and cells.
.include circuits/ilmrefbuffer.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
VTAP tap 0 0.3
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* BUFFER
XDUT vin a1out a1out a2out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open
VA2 a2out out 0

* OUT HOLD
* OUT sits at the tap level plus VSHIFT (swept at DC) plus VSCALE times the move below. The
* move steps by 1 at 2 us (10 ns edge), which A2 must turn on for, and returns in a 1 us ramp
* from 5 us, which releases A2 from a large current.
VLEVEL level 0 0.3
VSHIFT shift 0 0
VSCALE scale 0 0
VMOVE move 0 pwl(0 0 2u 0 2.01u 1 5u 1 6u 0)
BHOLD hold 0 v = v(level) + v(shift) + v(scale)*v(move)
RHOLD hold out 1

.save v(a1out) v(out) i(va2)
