* Circuit of the model testbench's trim block: the macro at codes 16 and 15 side by side, both
* as followers on the same tap, so that their difference is one trim step and code 16 alone
* gives the systematic offset. benches/model.py includes it after the corner's models and cells.
.include circuits/ilmrefbuffer.sp

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
VTAP tap 0 {vdd/2}
RTAP tap vin 20k

* CODE 16
R16A a0 0 10k
R16B a1 0 10k
R16C a2 0 10k
R16D a3 0 10k
R16E a4 vdd 10k
X16 vin out16 a0 a1 a2 a3 a4 vdd vddb 0 vssb ilmrefbuffer
C16 out16 0 40p

* CODE 15
R15A b0 vdd 10k
R15B b1 vdd 10k
R15C b2 vdd 10k
R15D b3 vdd 10k
R15E b4 0 10k
X15 vin out15 b0 b1 b2 b3 b4 vdd vddb 0 vssb ilmrefbuffer
C15 out15 0 40p

.save v(vin) v(out16) v(out15)
