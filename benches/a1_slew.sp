A1 slew rate into Rz and 16 columns, overshoot at 0 columns, and quiescent supply current

* The core is listed as drawn, so its amplifier comes in here for the block testbench.
.include circuits/amp_a1.sp

.param vlow=0.3 vhigh={vdd-0.3}

VDD vdd 0 {vdd}
VIN vin 0 pwl(0 {vlow} 2u {vlow} 2.01u {vhigh} 10u {vhigh} 10.01u {vlow})
RS vin inp 20k

XA1 inp out out trima trimb ibp ibn vdd 0 amp_a1
IBP ibp 0 1u
IBN 0 ibn 1u
ITA 0 trima 480n
ITB 0 trimb 450n
XRZ out line 0 rppd w=4u l=37.5u b=0
CL line 0 490p

* bare line
RSB vin inpb 20k
XA1B inpb outb outb trimab trimbb ibpb ibnb vdd 0 amp_a1
IBPB ibpb 0 1u
IBNB 0 ibnb 1u
ITAB 0 trimab 480n
ITBB 0 trimbb 450n
XRZB outb lineb 0 rppd w=4u l=37.5u b=0
CLB lineb 0 10p

.save out line vin outb i(vdd)

.control
set num_threads=1
tran 2n 18u

* the IBP reference currents flow from VDD through each A1 and are not counted
let supply = (-i(vdd)*1e6 - 2)/2
meas tran supply_avg avg supply from=1u to=2u

meas tran vlo find v(vin) at=1u
meas tran vhi find v(vin) at=9u
let vstep = vhi - vlo
let v20 = vlo + 0.2*vstep
let v80 = vlo + 0.8*vstep
meas tran tr20 when v(out)=$&v20 rise=1
meas tran tr80 when v(out)=$&v80 rise=1
meas tran tf80 when v(out)=$&v80 fall=1
meas tran tf20 when v(out)=$&v20 fall=1

let rise = 0.6*vstep/(tr80 - tr20)/1e6
let fall = 0.6*vstep/(tf20 - tf80)/1e6
echo "slew_v_per_us = $&rise"
echo "slew_v_per_us = $&fall"
meas tran peak max v(outb) from=2u to=10u
meas tran trough min v(outb) from=10u to=18u
let over = 1000*abs(peak - vhi)
let under = 1000*abs(vlo - trough)
echo "overshoot_mv = $&over"
echo "overshoot_mv = $&under"
echo "supply_ua = $&supply_avg"
.endc
.end
