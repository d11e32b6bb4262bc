A1 loop gain, follower broken at INN by a series voltage injection

* The core is listed as drawn, so its amplifier comes in here for the block testbench.
.include circuits/amp_a1.sp

.param vswitch={vdd-0.9}

* one follower: bias and trim at code 16, Rz and the line load
.subckt a1_case VDD VIN params: cload=10p
RS VIN INP 20k
XA1 INP INN OUT TRIMA TRIMB IBP IBN VDD 0 amp_a1
IBP IBP 0 1u
IBN 0 IBN 1u
ITA 0 TRIMA 480n
ITB 0 TRIMB 450n
VINJ INN OUT dc 0 ac 1
XRZ OUT LINE 0 rppd w=4u l=37.5u b=0
CL LINE 0 {cload}
.ends a1_case

VDD vdd 0 {vdd}
VLOW vlow 0 0.3
VMID vmid 0 {vswitch}
VTOP vtop 0 {vdd-0.3}

XL1 vdd vlow a1_case cload=10p
XL2 vdd vlow a1_case cload=40p
XL3 vdd vlow a1_case cload=130p
XL4 vdd vlow a1_case cload=490p
XM1 vdd vmid a1_case cload=10p
XM2 vdd vmid a1_case cload=40p
XM3 vdd vmid a1_case cload=130p
XM4 vdd vmid a1_case cload=490p
XT1 vdd vtop a1_case cload=10p
XT2 vdd vtop a1_case cload=40p
XT3 vdd vtop a1_case cload=130p
XT4 vdd vtop a1_case cload=490p

.save xl1.out xl1.inn xl2.out xl2.inn xl3.out xl3.inn xl4.out xl4.inn
.save xm1.out xm1.inn xm2.out xm2.inn xm3.out xm3.inn xm4.out xm4.inn
.save xt1.out xt1.inn xt2.out xt2.inn xt3.out xt3.inn xt4.out xt4.inn

.control
set num_threads=1
ac dec 40 100 1g
let failed = 0
foreach case xl1 xl2 xl3 xl4 xm1 xm2 xm3 xm4 xt1 xt2 xt3 xt4
  let loop = -v({$case}.out)/v({$case}.inn)
  let loopdb = db(loop)
  let loopph = cph(loop)*180/pi
  let ugb = 0
  let phase = 0
  meas ac ugb when loopdb=0 fall=1
  meas ac phase find loopph when loopdb=0 fall=1
  if ugb > 0
    let pm = 180 + phase
    let ugbmhz = ugb/1e6
    echo "pm_deg = $&pm"
    echo "ugb_mhz = $&ugbmhz"
  else
    let failed = failed + 1
  end
end
if failed > 0
  echo "a1_loop: $&failed cases without a crossover"
end
.endc
.end
