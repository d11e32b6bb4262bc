booster_a2 current at a settled output, line at 0.2 V, VDD/2 and VDD-0.2 V, and its DC transfer

* The core is listed as drawn, so its booster comes in here for the block testbench.
.include circuits/booster_a2.sp

.param sel=1
.param level={sel == 0 ? 0.2 : sel == 1 ? vdd/2 : vdd-0.2}
.param start={sel == 2 ? level-0.2 : level+0.2}

* SUPPLIES AND BIAS
* IB_A2 stands in for bias_gen's PTAT output, 50 nA at 27 C.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0
VBODY body 0 0
BIBA vdd iba i=50n*(temper + 273.15)/300.15

* A1 STAND-IN
* A 0.2 V step that A2 carries into one column, then 5 us settled.
VA1 a1 0 pwl(0 {start} 0.5u {start} 0.6u {level})
RA1 a1 a1out 100

* CORE
* INN reaches the line through an ammeter too, since A2's sensing draws its own current there.
XRZ a1out out 0 rppd w=4u l=37.5u b=0
XA2 a1out inn a2o iba vddb vssb body booster_a2
VA2 a2o out 0
VINN out inn 0

* LINE AND ONE COLUMN
CL0 out 0 2.5p        $ estimate
RL1 out l1 250        $ estimate
CL1 l1 0 5p           $ estimate
RL2 l1 far 250        $ estimate
CL2 far 0 2.5p        $ estimate
RCOL far col 3k       $ estimate
CCOL col 0 30p

* TRANSFER COPY
* A second copy on its own supplies, with OUT held and A1OUT swept, so that its current
* leaves the idle figures alone.
VDDT vddt 0 {vdd}
BIBT vddt ibt i=50n*(temper + 273.15)/300.15
VTN tinn 0 {level}
VTP tinp tinn 0
XT tinp tinn tout ibt vddt 0 0 booster_a2
VTO tout tinn 0

.save v(out) v(tinp) v(tinn) i(VA2) i(VINN) i(VDDB) i(VSSB) i(VBODY) i(VTO)

.control
set num_threads=1
foreach s 0 1 2
  alterparam sel=$s
  reset

  * idle current
  tran 5n 6u 0 20n
  meas tran ip avg i(vddb) from=5u to=6u
  meas tran in avg i(vssb) from=5u to=6u
  meas tran ibody avg i(vbody) from=5u to=6u
  meas tran iout avg i(va2) from=5u to=6u
  meas tran isense avg i(vinn) from=5u to=6u
  meas tran vline avg v(out) from=5u to=6u
  let booster_ua = max(abs(ip), abs(in))*1e6
  let booster_net_na = abs(iout + isense)*1e9
  let body_na = abs(ibody)*1e9
  echo "case sel=$s line=$&vline"
  print booster_ua booster_net_na body_na

  * DC transfer at 0.3 V, VDD/2 and VDD-0.3 V, and the drive at 1 V from VDD/2
  * The copy's current out of OUT is taken against A1OUT - OUT, positive when sourcing.
  if $s = 0
    alter vtn dc = 0.3
  end
  if $s = 2
    let top = @VDD[dc] - 0.3
    alter vtn dc = $&top
  end
  dc vtp -0.2 0.2 0.001
  let isrc = i(vto)
  let dv = v(tinp) - v(tinn)
  let share_source = isrc - dv/2.5k
  let share_sink = dv/2.5k - isrc
  meas dc dzp when isrc=1u rise=1
  meas dc dzn when isrc=-1u rise=1
  meas dc hp when share_source=0 rise=1 from=0.005
  meas dc hn when share_sink=0 fall=1
  meas dc ip40 find isrc at=0.04
  meas dc in40 find isrc at=-0.04
  meas dc ip60 find isrc at=0.06
  meas dc in60 find isrc at=-0.06
  meas dc ip100 find isrc at=0.1
  meas dc in100 find isrc at=-0.1
  let dead_zone_mv = dzp*1000
  let handoff_mv = hp*1000
  let a2_ua_at_40mv = ip40*1e6
  let a2_ua_at_60mv = ip60*1e6
  let a2_ua_at_100mv = ip100*1e6
  echo "transfer sel=$s sourcing"
  print dead_zone_mv handoff_mv a2_ua_at_40mv a2_ua_at_60mv a2_ua_at_100mv
  let dead_zone_mv = -dzn*1000
  let handoff_mv = -hn*1000
  let a2_ua_at_40mv = -in40*1e6
  let a2_ua_at_60mv = -in60*1e6
  let a2_ua_at_100mv = -in100*1e6
  echo "transfer sel=$s sinking"
  print dead_zone_mv handoff_mv a2_ua_at_40mv a2_ua_at_60mv a2_ua_at_100mv
  if $s = 1
    dc vtp -1 1 0.01
    let isrc = i(vto)
    meas dc ip1000 find isrc at=1
    meas dc in1000 find isrc at=-1
    let a2_ma_at_1v = ip1000*1e3
    print a2_ma_at_1v
    let a2_ma_at_1v = -in1000*1e3
    print a2_ma_at_1v
  end
end
.endc
.end
