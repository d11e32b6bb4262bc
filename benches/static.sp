ilmrefbuffer static error: DC sweep of the tap over 0.2 V to VDD-0.2 V, one column on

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
VT1 trimhi 0 {vdd}
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 trimhi 10k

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
dc VTAP 0.2 $&stop 0.05
let points = length(v(tap))
let expected = floor((stop - 0.2)/0.05 + 0.5) + 1
if points ne expected
  echo "static: sweep has $&points points, expected $&expected"
  quit 1
end
let err = v(xline.col15) - v(tap)
let error_mv = 1000*(vecmax(err) - vecmin(err))/2
let middle = floor((@VDD[dc]/2 - 0.2)/0.05 + 0.5)
let offset_mv = 1000*err[middle]
let booster_net_na = 1e9*vecmax(abs(i(va2)))
echo "error_mv = $&error_mv"
echo "offset_mv = $&offset_mv"
echo "booster_net_na = $&booster_net_na"
.endc
.end
