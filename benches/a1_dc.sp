A1 static error, offset, open-loop gain and trim step as a follower

* The core is listed as drawn, so its amplifier comes in here for the block testbench.
.include circuits/amp_a1.sp

* one follower: bias, trim currents, Rz and a one-column line
.subckt a1_follower VDD VIN OUT params: itrima=480n itrimb=450n
RS VIN INP 20k
XA1 INP OUT OUT TRIMA TRIMB IBP IBN VDD 0 amp_a1
IBP IBP 0 1u
IBN 0 IBN 1u
ITA 0 TRIMA {itrima}
ITB 0 TRIMB {itrimb}
XRZ OUT LINE 0 rppd w=4u l=37.5u b=0
CL LINE 0 40p
.ends a1_follower

VDD vdd 0 {vdd}

* input in 50 mV steps from 0.2 V, held at VDD-0.2 V past the end of the range
VSTEP step 0 0
BIN vin 0 v = min(0.2 + 0.05*v(step), {vdd-0.2})

XCODE16 vdd vin out16 a1_follower
XCODE15 vdd vin out15 a1_follower itrima=450n itrimb=480n

* open-loop gain at mid-range by a series injection at INN
VMID vmid 0 {vdd/2}
RSG vmid inpg 20k
XA1G inpg inng outg trimag trimbg ibpg ibng vdd 0 amp_a1
IBPG ibpg 0 1u
IBNG 0 ibng 1u
ITAG 0 trimag 480n
ITBG 0 trimbg 450n
VINJ inng outg dc 0 ac 1
XRZG outg lineg 0 rppd w=4u l=37.5u b=0
CLG lineg 0 40p

.save vin out16 out15 vdd outg inng

.control
set num_threads=1
op
let vmid = v(vdd)/2
let nsteps = floor((v(vdd) - 0.4)/0.05 + 1e-6)
set vmid = $&vmid

dc vstep 0 $&nsteps 1
let err = (v(out16) - v(vin))*1000
let err15 = (v(out15) - v(vin))*1000
let spread = (vecmax(err) - vecmin(err))/2
let offset = -1e9
let offset15 = -1e9
meas dc offset find err when vin=$vmid
meas dc offset15 find err15 when vin=$vmid
if offset > -1e6 and offset15 > -1e6
  let step = offset - offset15
  echo "offset_mv = $&offset"
  echo "error_mv = $&spread"
  echo "trim_step_mv = $&step"
end

ac dec 10 0.1 10
let loopgain = -v(outg)/v(inng)
let gain = 0
meas ac gain find vdb(loopgain) at=1

if gain > 0
  echo "gain_db = $&gain"
end
.endc
.end
