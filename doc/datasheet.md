# ilmrefbuffer datasheet

ilmrefbuffer is a trimmed gamma reference buffer for the source driver of a TFT-LCD panel, on
IHP SG13G2 with sg13_hv devices only. It drives one gamma tap onto the driver's reference line,
which reaches 0 to 16 columns of 30 pF through the DAC's own transmission-gate selection
switches. A two-stage class-AB amplifier A1 with a rail-to-rail input follows the tap and
drives the line through a single rppd resistor Rz, which keeps A1 stable from no load to
480 pF. A class-B booster A2 across Rz supplies the slewing current beyond a built-in dead
zone of about 26 mV and turns itself off near the final value. A 5-bit current DAC into A1's
folding nodes trims the offset at test. The bias is a self-biased beta multiplier with its
start-up.

```
                     A1OUT           Rz (rppd)              OUT
VIN ──►(+) A1 ──────────┬────────────/\/\/\/──────────┬──────────┬──► column_switch ──┤├ 30 pF  (x16, SEL[15:0])
  ┌──►(-)               │                             │ A2OUT    │
  └──── FB ─────────────┤                             │          │
                        └──►(+) A2, class B ──────────┘          │
                            (-) ◄────────────────────────────────┘
     trim_dac ── TRIMA, TRIMB ──► A1's lower folding nodes    (TRIM[4:0] pins)
     bias_gen ── IB_* currents ──► A1, A2, trim_dac           (A2 on VDDB and VSSB alone)
```

## Ports

| port | dir | description |
|---|---|---|
| VIN | in | gamma tap, 0.2 V to VDD-0.2 V, up to 20 kohm of source resistance |
| OUT | out | reference line to the selection switches |
| T0 to T4 | in | trim code, static CMOS levels of VDD, code 16 is the middle |
| VDD | supply | A1, the bias and the trim DAC |
| VDDB, VSSB | supply | A2 alone, tied to VDD and VSS on chip, kept apart for its current spikes and for test |
| VSS | ground | ground and substrate |

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| VDD (= VDDB) | 3.0 | 3.6 | V |
| junction temperature | -40 | 105 | C |
| VIN | 0.2 | VDD-0.2 | V |
| tap source resistance | | 20 | kohm |
| load | 0 | 16 | columns of 30 pF, each through its selection switch |
| trim code | 0 | 31 | |

## Electrical characteristics

Each figure says where it comes from: **extracted** (the core's extracted netlist, capacitance
only, with the schematic bias, trim DAC and switches), or **model** (the Python model with
parameters from its block testbenches at the same corner). Extracted figures are from the CI
run of 8fbe7d7, a whole `signoff run` in a clean clone, over the five corners below. Model
figures at tt are from that run's model testbench. The model's figures at the other corners
and its tables are from `make -j5 model-tables` on a035101, before A2's mirror ratios changed,
and were not run again on this circuit. Minimum and maximum are over the five corners, and typical is tt.
Figures with 30 seeds are over the fixed mismatch seeds 1 to 30 at tt.

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| ss_3v0_m40 | ss | 3.0 V | -40 C | wcs |
| ss_3v6_m40 | ss | 3.6 V | -40 C | wcs |
| ss_3v0_105 | ss | 3.0 V | 105 C | wcs |
| ff_3v6_105 | ff | 3.6 V | 105 C | bcs |

### Dynamic

| parameter | conditions | min | typ | max | unit | limit | from |
|---|---|---|---|---|---|---|---|
| settling time to 5 mV at the column end | 0.3 V to VDD-0.3 V and back, and line changes, at 0, 1, 4 and 16 columns, worst event, no mismatch | 5.28 (ff_3v6_105) | 6.34 | 7.75 (ss_3v0_m40) | us | 8 | extracted |
| the same, 0 columns | steps, worst event, no mismatch | 1.97 (ff_3v6_105) | 2.73 | 4.04 (ss_3v6_m40) | us | 8 | extracted |
| the same, 16 columns | steps and line changes, worst event, no mismatch | 5.28 | 6.34 | 7.75 | us | 8 | extracted |
| column end past the tap | every event at 4 and 16 columns, worst | 27.8 (ss_3v0_105) | 34.3 | 41.2 (ff_3v6_105) | mV | 5 | extracted, **missed** |
| the same, every event | 0 to 16 columns, worst | 42.0 (ss_3v0_m40) | 59.8 | 94.8 (ff_3v6_105) | mV | | extracted |
| settling time at 16 columns | worst of the four events | 5.38 | 6.20 | 7.17 | us | | model (tt from 8fbe7d7, others from a035101) |
| model against transistors | 16 columns, each of the four events | 0.97 | 3.57 (worst at tt) | | % | 15 at tt | model and extracted |
| A1 phase margin | 0 to 16 columns at 0.3 V, VDD-0.9 V and VDD-0.3 V, worst case | 65.2 (ff_3v6_105) | 66.0 | | deg | 50 | extracted |
| A2 phase margin | 0 to 16 columns, 10 uA to 1.5 mA each way, tap at 0.3 V, VDD/2 and VDD-0.3 V, worst case | 48.1 (ss_3v6_m40) | 61.7 | | deg | 50 | extracted, **missed** |
| A1 unity-gain frequency | 16 columns, VDD/2 | | 1.11 | | MHz | | extracted block |
| A1 slew rate | bare line, 20 % to 80 % | | 3.55 | | V/us | | extracted block |
| A2 dead zone | A1OUT - OUT for 1 uA, each way | | 26.5, 27.0 | | mV | | extracted block |
| A2 current at 1 V | each way | | 3.5, 4.8 | | mA | | extracted block |
| charge that A2 conducts against an event | every settle event, from the settling band on | | 0.21 | 0.61 (ff_3v6_105) | pC | 1 | extracted |
| the same while the line slews | every settle event, from the event to the band | | 64 | 77.8 (ss_3v6_m40) | pC | | extracted |
| ripple under a steady load | 20 uA sourced or sunk at OUT, 16 and 0 columns, 10 to 12 us after a full-scale step | | 9.44 | 5.25 (ss_3v6_m40) | mV | 1 at tt and ss_3v6_m40 | extracted, **missed** |
| start-up | supply ramps of 10 us and 10 ms, dip to 1 V, column 16 within 5 mV after the ramp | | 8.2 | 11.2 (ss_3v0_m40) | us | 20 | extracted |

Settling time grows with the column count, mostly through the Rz C_L tail that closes the line
after A2 lets go. The model's worst event at each count, in us:

| columns | 0 | 1 | 2 | 4 | 8 | 12 | 16 |
|---|---|---|---|---|---|---|---|
| tt | 3.08 | 3.28 | 3.48 | 3.94 | 4.76 | 5.47 | 6.01 |
| ss_3v0_m40 | 4.28 | 4.53 | 4.74 | 5.12 | 5.84 | 6.47 | 6.98 |
| ss_3v6_m40 | 4.50 | 4.74 | 4.94 | 5.32 | 6.03 | 6.67 | 7.16 |
| ss_3v0_105 | 1.59 | 3.69 | 3.96 | 4.47 | 5.55 | 6.48 | 7.17 |
| ff_3v6_105 | 2.06 | 2.55 | 2.75 | 3.21 | 4.11 | 4.83 | 5.38 |

The model is judged at 16 columns, where it lies within 15 % of the transistors at every
corner. At few columns it is less close. It reads 1.6 us at 0 columns at ss_3v0_105 against
2.9 us on the transistors, and it is 10 to 13 % fast at the cold slow corners, where the
transistors' A1 and A2 start more slowly than the block testbenches show.

### Static

| parameter | conditions | min | typ | max | unit | limit | from |
|---|---|---|---|---|---|---|---|
| static error | half the spread of VOUT-VIN from 0.2 V to VDD-0.2 V, code 16, no mismatch | 0.065 | 0.073 | 0.097 (ff_3v6_105) | mV | 1.5 | extracted |
| hysteresis | tap swept up and back down | | 1.1e-05 | 6.5e-05 | mV | 0.05 | extracted |
| offset before trim | worst \|VOUT-VIN\| over 0.2 V to VDD-0.2 V at code 16, 30 seeds | | 1.29 mean, 0.64 sigma | 2.87 | mV | inside the trim range | extracted |
| offset after trim | the same at the chosen code, 27 C, 30 seeds | | 0.68 mean, 0.31 sigma | 1.72 | mV | 3 | extracted |
| held offset | the 27 C code, 3.0 to 3.6 V and -40 to 105 C, 30 seeds | | 0.94 mean, 0.31 sigma | 1.73 | mV | 5 | extracted |
| trim reach left | how far the untrimmed offset lies inside codes 0 and 31, 30 seeds | 12.1 | 13.9 mean | | mV | 0 | extracted |
| chosen code | 30 seeds | 13 | | 18 | | | extracted |
| offset before trim | 3 sigma, worse input region, with the systematic part | 3.61 | 3.95 | 4.29 | mV | | model |
| offset after trim | 3 sigma | 1.99 | 2.02 | 2.05 | mV | 3 | model |
| held offset | 3 sigma, -40 to 105 C at the corner's supply | 3.10 | 3.22 | 3.42 | mV | 5 | model |
| trim step | code 15 to 16, 27 C | 0.963 | 0.965 | 0.969 | mV | | extracted block |
| trim step temperature coefficient | -40 to 105 C | | 3565 | | ppm/K | | extracted block |
| gain error | 1/(1 + A1's open-loop gain) | 5.4 | 6.7 | 9.3 | ppm | | model |

The systematic offset at code 16 without mismatch, over the input range and temperature at each
corner, is in the model's offset table (offset_range.csv, below).

### Supply current and noise

| parameter | conditions | min | typ | max | unit | limit | from |
|---|---|---|---|---|---|---|---|
| quiescent current | VDD plus VDDB, buffer and bias, settled, at 0.2 V, VDD/2 and VDD-0.2 V, tt | 41.0 | 42.3 | 49.1 | uA | 60 | extracted |
| the same at ff_3v6_105 | the same levels; the bias rises with temperature | 57.7 | | 68.6 | uA | | extracted (signoff sim idle at ff_3v6_105 on 2f7145d) |
| A2 current at a settled output | leakage included, at 0.2 V, VDD/2 and VDD-0.2 V | 0.100 | 0.187 (worst level) | 0.254 (ff_3v6_105) | uA | 0.5 | extracted |
| the same, 30 seeds | every corner | | | 0.273 (ff_3v6_105, seed 8) | uA | 0.5 | extracted |
| output noise density | column end, 16 columns, tap at VDD/2, 1 kHz / 10 kHz / 100 kHz | | 131 / 54 / 32 | | nV/sqrt(Hz) | | extracted `.noise`, estimate |
| output noise | the density integrated from 1 Hz to 100 MHz, 16 columns | | 24.5 | | uV rms | | model on extracted `.noise`, estimate |

The noise is an estimate from `.noise` at tt without KLU, since ngspice's devices are silent in
transient. Flicker noise dominates below a few kHz. Rz gives 1.2 % of the output noise power,
and its rppd noise was checked against 4kTR in the same run.

## Open items

- A2's loop misses its 50-degree margin at VDD/2 at ss_3v6_m40: 48.1 degrees sinking 10 uA
  into 16 columns and 48.8 sourcing, where both of a half's ranges conduct. Every other
  corner has 59.8 degrees or more. The design is not signed off while this stands.
- After each event at 4 and 16 columns the column end goes 20 to 41 mV past the tap before it
  closes, against the project's 5 mV. The charge on A2's Miller capacitors causes it.
- A steady load at OUT of 15 to 40 uA makes A2 switch on and off (9.4 mV peak to peak at tt
  with 20 uA). The ripple stays within 1 mV with no load, with 10 uA, and with 60 uA or more at
  tt, so the largest steady load for a quiet line is 10 uA.
- settle_time holds by 3 % at the cold slow corners (7.75 us at ss_3v0_m40, no mismatch), and
  the 5 us stretch target is missed. With mismatch, some parts take longer than 8 us to settle
  a full-scale 16-column step at the cold slow corners (ss_3v0_m40 and ss_3v6_m40).

## Trim and test

The trim code is chosen once per part at test, at 27 C and 3.3 V. The production routine reads
VOUT-VIN at 0.3 V and VDD-0.3 V at all 32 codes and keeps the code whose worse reading of the
two is smallest (ties go to the smaller sum, then to the code nearer 16). The code is then
written to the chip's trim register, which drives T0 to T4.

The production test sequence wraps this routine. It checks the supply current (25 to 60 uA),
takes the 64 offset readings, picks the code, checks that zero lies between the offsets of
codes 0 and 31 at both levels, and verifies the trimmed offset at 0.2 V, VDD/2 and VDD-0.2 V
against the 3 mV limit. Each part lands in one bin:

| bin | name |
|---|---|
| 1 | pass |
| 2 | supply current |
| 3 | beyond trim range |
| 4 | trimmed offset |
| 5 | tester fault (a reading missing, repeated, garbled or out of range) |

The record format and the reason for each limit are in the production test sequence note.

## Plots

The plots are drawn by doc/make_plots.py from the CI run of 8fbe7d7 and from the model tables
above (the model curves from a035101).

![16-column step](plots/settle_16col.png)

![Settling against column count](plots/settle_vs_columns.png)

![A1 phase margin](plots/phase_margin.png)

![Offset before and after trim](plots/trim_offsets.png)

![Drawn core](plots/buffer_core_layout.png)

## Tables

Generated by benches/model_tables.py from the model testbench runs (`make -j5 model-tables`):

- tables/settle_model.csv: the model's settling time for each event at 0 to 16 columns, every corner
- tables/offset_model.csv: the model's offsets, trim step and gain error at every corner
- tables/offset_range.csv: the systematic offset at code 16 over the input range at -40, 27 and 105 C, every corner
- tables/noise_tt.csv: the output noise density at the column end, tt
