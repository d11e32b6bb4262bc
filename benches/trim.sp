* Circuit of the trim testbench. benches/trim.py includes it after the corner's models and
* cells and after its own walk sources, and drives it through ngspice's pipe mode.
.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* CODE DECODER
* The code arrives as a voltage and is split into five pin levels, so that a DC sweep can
* step the code and start each point from the last. Between whole codes the pins move
* linearly, which lets the walk change the code in small steps.
BB0 b0 0 v=v(vdd)*((floor((floor(v(code)))/1) - 2*floor((floor(v(code)))/2)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/1) - 2*floor((floor(v(code))+1)/2)) - (floor((floor(v(code)))/1) - 2*floor((floor(v(code)))/2))))
BB1 b1 0 v=v(vdd)*((floor((floor(v(code)))/2) - 2*floor((floor(v(code)))/4)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/2) - 2*floor((floor(v(code))+1)/4)) - (floor((floor(v(code)))/2) - 2*floor((floor(v(code)))/4))))
BB2 b2 0 v=v(vdd)*((floor((floor(v(code)))/4) - 2*floor((floor(v(code)))/8)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/4) - 2*floor((floor(v(code))+1)/8)) - (floor((floor(v(code)))/4) - 2*floor((floor(v(code)))/8))))
BB3 b3 0 v=v(vdd)*((floor((floor(v(code)))/8) - 2*floor((floor(v(code)))/16)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/8) - 2*floor((floor(v(code))+1)/16)) - (floor((floor(v(code)))/8) - 2*floor((floor(v(code)))/16))))
BB4 b4 0 v=v(vdd)*((floor((floor(v(code)))/16) - 2*floor((floor(v(code)))/32)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/16) - 2*floor((floor(v(code))+1)/32)) - (floor((floor(v(code)))/16) - 2*floor((floor(v(code)))/32))))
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
