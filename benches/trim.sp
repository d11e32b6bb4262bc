* Circuit of the trim testbench. benches/trim.py includes it after the corner's models and
* cells, and drives it through ngspice's pipe mode. It has no analysis of its own.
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

* TRIM PINS
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 {vdd}
RB0 b0 t0 10k
RB1 b1 t1 10k
RB2 b2 t2 10k
RB3 b3 t3 10k
RB4 b4 t4 10k

* COLUMN 15 ON
VSEL1 s1 0 {vdd}

XDUT vin out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer
XLINE out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s1 vdd 0 column_line
