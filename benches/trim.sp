* Circuit of the trim testbench. benches/trim.py includes it after the corner's models and
* cells and after its own walk sources, and drives it through ngspice's pipe mode.
.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* CODE DECODER
* The code arrives as a voltage and is split into five pin levels, so that a DC sweep can
* step the code and start each point from the last.
BB0 b0 0 v=v(vdd)*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
BB1 b1 0 v=v(vdd)*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))
BB2 b2 0 v=v(vdd)*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))
BB3 b3 0 v=v(vdd)*(floor((floor(v(code)+0.5))/8) - 2*floor((floor(v(code)+0.5))/16))
BB4 b4 0 v=v(vdd)*(floor((floor(v(code)+0.5))/16) - 2*floor((floor(v(code)+0.5))/32))
RB0 b0 t0 10k
RB1 b1 t1 10k
RB2 b2 t2 10k
RB3 b3 t3 10k
RB4 b4 t4 10k

* GAMMA TAP
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* COLUMN 15 ON
BSEL s1 0 v=v(vdd)

XDUT vin out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer
XLINE out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s1 vdd 0 column_line
