buffer_core quiescent current as a follower, drawn and extracted core alone

.param ramp=5u

* SUPPLIES
* Supplies and input ramp from zero, so the run needs no DC operating point.
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VDDB vddb 0 pwl(0 0 {ramp} {vdd})
VSSB vssb 0 0
VIN vin 0 pwl(0 0 {ramp} {vdd/2})

* BIAS AND TRIM CURRENTS
* Code 16 of the trim DAC, as in the A1 testbench. The currents start once the supplies are up,
* because 1 uA pulled from A1's PMOS diode at 1.5 V of supply stopped ngspice at ss_3v0_m40.
IBP ib_a1p 0 pwl(0 0 {ramp} 0 {ramp+1u} 1u)
IBN 0 ib_a1n pwl(0 0 {ramp} 0 {ramp+1u} 1u)
IBA 0 ib_a2 pwl(0 0 {ramp} 0 {ramp+1u} 20n)
ITA 0 trima pwl(0 0 {ramp} 0 {ramp+1u} 480n)
ITB 0 trimb pwl(0 0 {ramp} 0 {ramp+1u} 450n)

* CORE
XDUT vin a1out a1out out out trima trimb ib_a1p ib_a1n ib_a2 vdd vddb 0 vssb buffer_core
CL out 0 40p

.save i(vdd) i(vddb) v(out) v(vin)

.control
set num_threads=1
* Steps of 5 ns at most, since the bias currents' 1 us rise stopped ngspice with "timestep
* too small" at ss_3v0_m40 once A2's mirror ratios changed.
tran 20n 12u 0 5n
meas tran ivdd avg i(vdd) from=11u to=12u
meas tran vout avg v(out) from=11u to=12u
let core_ua = abs(ivdd)*1e6
let offset = abs(vout - v(vin)[length(v(vin))-1])*1000
echo "core_ua = $&core_ua"
echo "follower_error_mv = $&offset"
.endc
.end
