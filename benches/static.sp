ilmrefbuffer static error: DC sweep of the tap over 0.2 V to VDD-0.2 V, one column on

.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
* One swept bench source walks the tap from 0.2 V up to VDD-0.2 V and back down in 50 mV
* steps, so that every point continues from the last and a second state would show.
.param steps={floor((vdd-0.4)/0.05+0.5)}
VSWEEP walk 0 0
BTAP tap 0 v=pwl(v(walk), 0, 0.2, {steps}, {vdd-0.2}, {2*steps}, 0.2)
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE
* Code 16 unless a run sets trim_code (the crossings run codes 0 and 31).
.param trim_code=16
VB0 b0 0 {vdd*(floor(trim_code) - 2*floor(trim_code/2))}
VB1 b1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
VB2 b2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
VB3 b3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
VB4 b4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
RT0 b0 t0 10k
RT1 b1 t1 10k
RT2 b2 t2 10k
RT3 b3 t3 10k
RT4 b4 t4 10k

* COLUMN 15 ON
VSEL1 s1 0 {vdd}

* BUFFER
* A2OUT reaches OUT through an ammeter, so that the booster's net DC current can be read.
XDUT vin a1out a1out a2out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open
VA2 a2out out 0

XLINE out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s1 vdd 0 column_line

.control
set num_threads=1
let stop = @VDD[dc] - 0.2
let steps = floor((stop - 0.2)/0.05 + 0.5)
let last = 2*steps
dc VSWEEP 0 $&last 1
let points = length(v(tap))
if points ne last + 1
  echo "static: sweep has $&points points, expected $&last + 1"
  quit 1
end
let err = v(xline.col15) - v(tap)
let up = err[0,steps]
let down = err[steps,last]
let down_reversed = down
let k = 0
while k le steps
  let down_reversed[k] = down[steps - k]
  let k = k + 1
end
let error_mv = 1000*(vecmax(up) - vecmin(up))/2
let middle = floor((@VDD[dc]/2 - 0.2)/0.05 + 0.5)
let offset_mv = 1000*up[middle]
let hysteresis_mv = 1000*vecmax(abs(up - down_reversed))
let booster_net_na = 1e9*vecmax(abs(i(va2)))
echo "error_mv = $&error_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "booster_net_na = $&booster_net_na"
.endc
.end
