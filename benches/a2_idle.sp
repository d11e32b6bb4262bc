booster_a2 current at a settled output, line at 0.2 V, VDD/2 and VDD-0.2 V

.param sel=1
.param level={sel == 0 ? 0.2 : sel == 1 ? vdd/2 : vdd-0.2}
.param start={sel == 2 ? level-0.2 : level+0.2}

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0
IBA vdd iba 20n

* A1 STAND-IN
* A 0.2 V step that A2 carries into one column, then 5 us settled.
VA1 a1 0 pwl(0 {start} 0.5u {start} 0.6u {level})
RA1 a1 a1out 100

* CORE
XRZ a1out out 0 rppd w=4u l=37.5u b=0
XA2 a1out out a2o iba vddb vssb booster_a2
VA2 a2o out 0

* LINE AND ONE COLUMN
CL0 out 0 2.5p        $ estimate
RL1 out l1 250        $ estimate
CL1 l1 0 5p           $ estimate
RL2 l1 far 250        $ estimate
CL2 far 0 2.5p        $ estimate
RCOL far col 3k       $ estimate
CCOL col 0 30p

.save v(out) i(VA2) i(VDDB) i(VSSB)

.control
set num_threads=1
foreach s 0 1 2
  alterparam sel=$s
  reset
  tran 5n 6u 0 20n
  meas tran ip avg i(vddb) from=5u to=6u
  meas tran in avg i(vssb) from=5u to=6u
  meas tran inet avg i(va2) from=5u to=6u
  meas tran vline avg v(out) from=5u to=6u
  let booster_ua = max(abs(ip), abs(in))*1e6
  let booster_net_na = abs(inet)*1e9
  echo "case sel=$s line=$&vline"
  print booster_ua booster_net_na
end
.endc
.end
