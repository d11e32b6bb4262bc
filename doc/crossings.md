# Crossings outside CI

CI runs the five corners of the specification. The crossings below were run once with
`make crossings` (benches/crossings.toml adds their corners to the project's configuration),
on the extracted core with the schematic bias, trim DAC and switches. Circuits were the same
in every run. The system testbenches static and idle and the block testbenches bias_startup,
trim_dac and column_switch ran at commit ac7a8e5. a1_loop, a1_slew, a2_idle and a2_step ran at
commit 4611f4e, since before it they no longer found A1 and A2 once the core was listed as
drawn. The idle testbench of the first run had 6.5 us levels, which commit 86a8dad lengthened
again to 10 us.

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ff_3v0_105 | ff | 3.0 V | 105 C | bcs |
| ff_3v6_m40 | ff | 3.6 V | -40 C | bcs |
| ss_3v0_m40_bcs | ss | 3.0 V | -40 C | bcs |
| ff_3v6_105_wcs | ff | 3.6 V | 105 C | wcs |

## Results

| testbench | ff_3v0_105 | ff_3v6_m40 | ss_3v0_m40_bcs | ff_3v6_105_wcs |
|---|---|---|---|---|
| static, error_mv | 0.110 | 0.083 | no operating point | 0.101 |
| static, hysteresis_mv | 0.00024 | 0.000035 | no operating point | 0.000010 |
| idle, supply_ua | 55.6 to 65.2 | 39.4 to 49.0 | 36.4 to 43.9 | 46.0 to 54.6 |
| idle, booster_ua | 0.15 to 0.21 | 0.13 to 0.17 | 0.13 to 0.16 | 0.14 to 0.20 |
| a1_loop, pm_deg (schematic) | 64.4 to 79.6 | 67.0 to 78.8 | 66.2 to 79.0 | 68.8 to 81.1 |
| a1_slew, slew_v_per_us (schematic) | 3.82 to 3.87 | 3.58 to 3.79 | 3.00 to 3.67 | 3.09 to 3.46 |
| a1_slew, overshoot_mv (schematic) | 72.9 to 84.2 | 52.0 to 89.8 | 53.9 to 96.0 | 46.6 to 71.7 |
| a2_idle, booster_ua (schematic) | 0.14 to 0.19 | 0.09 to 0.12 | 0.08 to 0.12 | 0.15 to 0.19 |
| a2_idle, dead_zone_mv (schematic) | 36.2 to 39.2 | 17.3 to 21.3 | 19.5 to 25.3 | 33.2 to 37.1 |
| a2_idle, handoff_mv (schematic) | 44.7 to 59.3 | 19.4 to 28.4 | 24.4 to 33.1 | 39.2 to 53.7 |
| a2_step, settle_us (schematic) | 1.90 to 5.40 | 1.37 to 4.00 | 2.14 to 4.02 | 2.45 to 5.33 |
| bias_startup, startup_us | 0 to 0.48 | 0 to 0.51 | 0 to 0.56 | 0 to 0.58 |
| trim_dac, dnl_lsb | 0.0016 | 0.0010 | 0.0014 | 0.0012 |
| column_switch, ron_max_kohm | 1.29 | 0.80 | 1.71 | 1.00 |

At trim codes 0 and 31 (tt) the static testbench gives an error of 0.524 and 0.500 mV and an
offset of -15.65 and +15.17 mV, with a hysteresis of 0.0003 mV, and needs no transient
fallback. The stability testbench at codes 0 and 31 ran at commit e56c52f (`signoff sim
signoff/ilmrefbuffer.toml static stability --corner tt --at trim_code=N`, the same as
`make crossings`). It completes all 87 cases at both codes, 14 of them at code 0 and 5 at
code 31 solved with a second gmin step ratio after ngspice fell back to a transient.

| trim code | pm_deg (A1) | booster_pm_deg (A2) | static error_mv |
|---|---|---|---|
| 0 | 70.1 to 79.2 | 50.5 to 142.5 | 0.519 |
| 31 | 68.9 to 79.2 | 49.8 to 142.2 | 0.502 |

## Stability at ff_3v6_m40

The stability testbench ran once at ff_3v6_m40 through benches/crossings.toml (`signoff sim
benches/crossings.toml stability --corner ff_3v6_m40`, as `make crossings` runs it), at commit
040ace0 on the extracted core. It prints no figure. A1's loop at VDD-0.3 V has a negative loop
gain at DC (-4.8e6 at 1 mHz, at 0 and at 16 columns), which the testbench refuses as positive
feedback. An operating point solved from scratch at that tap lies within 0.2 mV of the sweep's
seed and gives the same loop gain, so the seeding is not the cause.

The other 142 cases completed. Their margins below were taken from that run's waveforms with
the testbench's own loop gain and margin functions.

| loop | level | direction | worst pm_deg | case |
|---|---|---|---|---|
| A1 | 0.3 V, VDD-0.9 V | | 64.8 | VDD-0.9 V, 0 columns |
| A2 | 0.3 V | source | 26.3 | 10 uA, 16 columns |
| A2 | 0.3 V | sink | 68.7 | 100 uA, 4 columns |
| A2 | VDD/2 | source | 8.4 | 10 uA, 16 columns |
| A2 | VDD/2 | sink | 6.0 | 10 uA, 16 columns |
| A2 | VDD-0.3 V | source | 55.0 | 10 uA, 16 columns |
| A2 | VDD-0.3 V | sink | 14.9 | 10 uA, 16 columns |

## What they show

- The static testbench's operating point fails at ss_3v0_m40_bcs as it does at ss_3v0_m40.
  Both stand under the whole buffer's operating point in signoff/pending.
- A2's dead zone falls to 17.3 mV at ff_3v6_m40 and 19.5 mV at ss_3v0_m40_bcs, below the
  plan's 20 mV floor, while A2's idle current stays at 0.12 uA or less there. This case is
  kept in signoff/pending under booster_dead_zone.
- Quiescent current reaches 65.2 uA at ff_3v0_105. The quiescent row binds at tt only, so this
  is recorded, not judged.
- A2's loop gives 49.8 degrees at code 31 (tt, sinking 10 uA at 16 columns), just under the
  50 degree row. It is listed under booster_phase_margin in signoff/pending with the corners
  that miss the row.
- A1's loop at VDD-0.3 V has positive feedback at DC at ff_3v6_m40, so the stability
  testbench stops there. A2's loop at 10 uA keeps 6.0 degrees at VDD/2 and 14.9 degrees at
  VDD-0.3 V, sinking into 16 columns.
- Every other block works at every crossing.
