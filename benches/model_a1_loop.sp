* Circuit of the model testbench's A1 loop: the macro as a follower into 16 columns, with A1's
* loop broken between A1OUT and FB by a series voltage injection. benches/model.py includes it
* after the corner's models and cells.
.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
VTAP tap 0 {vdd/2}
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* BUFFER
XDUT vin fb a1out out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open
VINJ fb a1out dc 0 ac 1

* LINE
VSEL sel 0 {vdd}
XLINE out sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel vdd 0 column_line

.save v(a1out) v(fb) v(out) v(vin)
