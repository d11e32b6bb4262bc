column_switch on-resistance and charge injection

VSUP vdd 0 {vdd}
.csparam supply={vdd}

* SELECT
* SEL is high from the start and falls at 3 us with a 10 ns edge.
VSEL sel_drv 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)

* SWITCHES AT THREE LEVELS
* Each line is driven through Rz from a stiff source; ITEST* load the column for on-resistance.
.subckt column_at line_src sel_drv vdd
RZ line_src line 2.5k
RSEL sel_drv sel 1k
XSW line col sel vdd 0 column_switch
CCOL col 0 30p
ITEST col 0 dc 0
.ends column_at

VLO lo 0 0.2
VMID mid 0 {vdd/2}
VHI hi 0 {vdd-0.2}
XLO lo sel_drv vdd column_at
XMID mid sel_drv vdd column_at
XHI hi sel_drv vdd column_at

.save v(xlo.col) v(xmid.col) v(xhi.col) v(xlo.line) v(xmid.line) v(xhi.line) v(sel_drv)

.control
set num_threads=1

* On-resistance from two operating points, 1 uA out of and into each column.
let ron_kohm = vector(4)
let drop = vector(3)
alter @i.xlo.itest[dc] = 1u
alter @i.xmid.itest[dc] = 1u
alter @i.xhi.itest[dc] = 1u
op
let drop[0] = v(xlo.line) - v(xlo.col)
let drop[1] = v(xmid.line) - v(xmid.col)
let drop[2] = v(xhi.line) - v(xhi.col)
alter @i.xlo.itest[dc] = -1u
alter @i.xmid.itest[dc] = -1u
alter @i.xhi.itest[dc] = -1u
op
let ron_kohm[0] = (drop[0] - v(xlo.line) + v(xlo.col))/2e-3
let ron_kohm[1] = (drop[1] - v(xmid.line) + v(xmid.col))/2e-3
let ron_kohm[2] = (drop[2] - v(xhi.line) + v(xhi.col))/2e-3

* Worst on-resistance over the whole range, 50 mV steps.
alter @i.xmid.itest[dc] = 1u
let stop = supply - 0.2
dc vmid 0.2 $&stop 0.05
let ron_kohm[3] = vecmax(v(xmid.line) - v(xmid.col))/1e-3
alter @i.xlo.itest[dc] = 0
alter @i.xmid.itest[dc] = 0
alter @i.xhi.itest[dc] = 0

* Column step from just before SEL falls to 1 us after.
tran 1n 4u
meas tran before_lo find v(xlo.col) at=2.99u
meas tran after_lo find v(xlo.col) at=4u
meas tran before_mid find v(xmid.col) at=2.99u
meas tran after_mid find v(xmid.col) at=4u
meas tran before_hi find v(xhi.col) at=2.99u
meas tran after_hi find v(xhi.col) at=4u

foreach k 0 1 2
  let ron = ron_kohm[$k]
  echo "ron_kohm = $&ron"
end
let ron = ron_kohm[3]
echo "ron_max_kohm = $&ron"
let inject = abs(after_lo - before_lo)*1e3
echo "inject_mv = $&inject"
let inject = abs(after_mid - before_mid)*1e3
echo "inject_mv = $&inject"
let inject = abs(after_hi - before_hi)*1e3
echo "inject_mv = $&inject"
.endc
.end
