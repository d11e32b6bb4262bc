bias_gen outputs into diode loads

VSUP vdd 0 pwl(0 0 10u {vdd})
XBIAS ibp ibn ibt iba vdd 0 bias_gen

* LOADS
* Receiving diodes as in amp_a1, trim_dac and booster_a2, each through an ammeter.
VMP ibp_l ibp 0
XLP ibp_l ibp_l vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
VMN ibn ibn_l 0
XLN ibn_l ibn_l 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
VMT ibt_l ibt 0
XLT ibt_l ibt_l vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
VMA iba iba_l 0
XLA iba_l iba_l 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

.save i(vsup) i(vmp) i(vmn) i(vmt) i(vma) @n.xbias.xmsu.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 20n 200u

* SETTLED CURRENTS
meas tran ip avg i(vmp) from=180u to=200u
meas tran in avg i(vmn) from=180u to=200u
meas tran it avg i(vmt) from=180u to=200u
meas tran ia avg i(vma) from=180u to=200u
meas tran is avg i(vsup) from=180u to=200u
meas tran isu avg @n.xbias.xmsu.nsg13_hv_nmos[ids] from=180u to=200u
if ( ip = 0 or in = 0 or it = 0 or ia = 0 or is = 0 )
  echo "bias_gen: a measure failed"
  quit 1
end
let ibp_ua = ip*1e6
let ibn_ua = in*1e6
let ibt_ua = it*1e6
let iba_ua = ia*1e6
let supply_ua = -is*1e6
let startup_branch_ua = abs(isu)*1e6
echo "ibp_ua = $&ibp_ua"
echo "ibn_ua = $&ibn_ua"
echo "ibt_ua = $&ibt_ua"
echo "iba_ua = $&iba_ua"
echo "supply_ua = $&supply_ua"
echo "startup_branch_ua = $&startup_branch_ua"
.endc
.end
