bias_gen start-up from supply ramps and a dip

* SUPPLIES
VFAST vfast 0 pwl(0 0 10u {vdd})
VSLOW vslow 0 pwl(0 0 10m {vdd})
VDIP vdip 0 pwl(0 0 10u {vdd} 1m {vdd} 1.001m 1.0 1.021m 1.0 1.022m {vdd})

* DUTS AND LOADS
.subckt bias_loaded ibn vdd
XBIAS ibp ibn ibt iba vdd 0 bias_gen
XLP ibp ibp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XLT ibt ibt vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XLA iba iba 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends bias_loaded

XFAST ibn_fast vfast bias_loaded
VMFAST ibn_fast lfast 0
XLFAST lfast lfast 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XSLOW ibn_slow vslow bias_loaded
VMSLOW ibn_slow lslow 0
XLSLOW lslow lslow 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XDIP ibn_dip vdip bias_loaded
VMDIP ibn_dip ldip 0
XLDIP ldip ldip 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.save i(vmfast) i(vmslow) i(vmdip)
.save @n.xfast.xbias.xmsu.nsg13_hv_nmos[ids] @n.xslow.xbias.xmsu.nsg13_hv_nmos[ids] @n.xdip.xbias.xmsu.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 100n 10.3m 0 2u

* Settled IBN is the mean of the last 100 us; start-up ends at the last sample
* outside 1 % of it, counted from the end of the supply edge.

meas tran ifinal_fast avg i(vmfast) from=10.2m to=10.3m
meas tran isu_fast avg @n.xfast.xbias.xmsu.nsg13_hv_nmos[ids] from=10.2m to=10.3m
if ( ifinal_fast = 0 )
  echo "bias_startup: settled current of fast not measured"
  quit 1
end
let outside = abs(i(vmfast) - ifinal_fast) gt 0.01*abs(ifinal_fast)
let startup_us = (vecmax(time*outside) - 10u)*1e6
if ( startup_us < 0 )
  let startup_us = 0
end
let startup_branch_ua = abs(isu_fast)*1e6
echo "startup_us = $&startup_us"
echo "startup_branch_ua = $&startup_branch_ua"

meas tran ifinal_slow avg i(vmslow) from=10.2m to=10.3m
meas tran isu_slow avg @n.xslow.xbias.xmsu.nsg13_hv_nmos[ids] from=10.2m to=10.3m
if ( ifinal_slow = 0 )
  echo "bias_startup: settled current of slow not measured"
  quit 1
end
let outside = abs(i(vmslow) - ifinal_slow) gt 0.01*abs(ifinal_slow)
let startup_us = (vecmax(time*outside) - 10m)*1e6
if ( startup_us < 0 )
  let startup_us = 0
end
let startup_branch_ua = abs(isu_slow)*1e6
echo "startup_us = $&startup_us"
echo "startup_branch_ua = $&startup_branch_ua"

meas tran ifinal_dip avg i(vmdip) from=10.2m to=10.3m
meas tran isu_dip avg @n.xdip.xbias.xmsu.nsg13_hv_nmos[ids] from=10.2m to=10.3m
if ( ifinal_dip = 0 )
  echo "bias_startup: settled current of dip not measured"
  quit 1
end
let outside = abs(i(vmdip) - ifinal_dip) gt 0.01*abs(ifinal_dip)
let startup_us = (vecmax(time*outside) - 1.022m)*1e6
if ( startup_us < 0 )
  let startup_us = 0
end
let startup_branch_ua = abs(isu_dip)*1e6
echo "startup_us = $&startup_us"
echo "startup_branch_ua = $&startup_branch_ua"
.endc
.end
