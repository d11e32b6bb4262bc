* Circuit of the model testbench's A1 slewing: the macro as a follower on the bare line, with
* A2's output held by the bench so that A1OUT moves on A1's own current alone.
* benches/model.py includes it after the corner's models and cells.
.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
* 0.3 V to VDD-0.3 V at 2 us and back at 10 us, 10 ns edges.
VTAP tap 0 pwl(0 0.3 2u 0.3 2.01u {vdd-0.3} 10u {vdd-0.3} 10.01u 0.3)
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* BUFFER
XDUT vin a1out a1out a2hold out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open
VA2HOLD a2hold 0 {vdd/2}

* LINE
VSEL sel 0 0
XLINE out sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel vdd 0 column_line

.save v(a1out) v(out) v(vin)
