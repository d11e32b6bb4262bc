* Circuit of the output-noise testbench: the buffer as a follower at code 16 with the tap at
* VDD/2, at 16 and at 0 columns. The caller includes it after the corner's models and cells.
.include circuits/ilmrefbuffer.sp
.include benches/column_line.sp

* SOLVER
* ngspice runs no noise analysis under KLU, so the deck returns to the sparse solver.
.option sparse

.param tap={vdd/2}   $ a later .param line overrides it

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0

* GAMMA TAP
VTAP tap 0 dc {tap} ac 1
RTAP tap vin 20k
CTAP vin 0 1p   $ estimate of the tap's wiring to the resistor string

* TRIM CODE 16
RT0 t0 0 10k
RT1 t1 0 10k
RT2 t2 0 10k
RT3 t3 0 10k
RT4 t4 vdd 10k

* SELECT
VSEL sel 0 {vdd}

* BUFFER
* The follower is closed here as in ilmrefbuffer, so that A1OUT is a node of the bench.
XDUT vin a1out a1out out out t0 t1 t2 t3 t4 vdd vddb 0 vssb ilmrefbuffer_open

* LINE
XLINE out sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel vdd 0 column_line

* RZ SHADOW
* A 1 Gohm resistor across Rz sees the same transfer to the output as Rz's own noise
* current. Its output noise scaled by sqrt(1G/Rz) gives Rz's thermal share without naming
* Rz's instance, which the layout extraction renames.
RSHADOW a1out out 1G

* RPPD CHECK
* An isolated copy of Rz driven by a noiseless current source. Its output noise density
* must equal sqrt(4kTR), with R read as the transfer from ICHECK.
ICHECK 0 check dc 0 ac 1
XCHECK check 0 0 rppd w=4u l=37.5u b=0 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RPPD CHECK
noise v(check) icheck lin 1 1k 1k
set check_plot = $curplot
let rppd_resistance = onoise_spectrum / inoise_spectrum
let rppd_density = onoise_spectrum
let rppd_thermal_density = sqrt(4 * boltz * ($temp + 273.15) * rppd_resistance)
let rppd_noise_ratio = rppd_density / rppd_thermal_density
print rppd_resistance rppd_density rppd_thermal_density rppd_noise_ratio

* 16 COLUMNS AT THE COLUMN END
noise v(xline.col15) vtap dec 20 1 100meg 1
let onoise_total_col15 = onoise_total
let rz_output_noise = onoise_total_rshadow * sqrt(1e9 / {$check_plot}.rppd_resistance)
let rz_noise_share = (rz_output_noise / onoise_total)^2
let rtap_noise_share = (onoise_total_rtap / onoise_total)^2
print onoise_total_col15 rz_output_noise rz_noise_share rtap_noise_share
setplot previous
set col15_plot = $curplot

* 16 COLUMNS AT OUT
noise v(out) vtap dec 20 1 100meg
let onoise_total_out = onoise_total
print onoise_total_out
setplot previous
set out_plot = $curplot

* 0 COLUMNS AT OUT
alter vsel dc=0
noise v(out) vtap dec 20 1 100meg
let onoise_total_unloaded = onoise_total
print onoise_total_unloaded
setplot previous
set unloaded_plot = $curplot

* DENSITY TABLE
setplot $col15_plot
let onoise_col15 = onoise_spectrum
let inoise_col15 = inoise_spectrum
let rz_onoise_col15 = onoise_rshadow * sqrt(1e9 / {$check_plot}.rppd_resistance)
let onoise_out = {$out_plot}.onoise_spectrum
let inoise_out = {$out_plot}.inoise_spectrum
let onoise_unloaded = {$unloaded_plot}.onoise_spectrum
let inoise_unloaded = {$unloaded_plot}.inoise_spectrum
wrdata noise.txt onoise_col15 inoise_col15 onoise_out inoise_out onoise_unloaded inoise_unloaded rz_onoise_col15
.endc
