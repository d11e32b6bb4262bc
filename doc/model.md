# Python model

The model (ilmrefbuffer/model.py) gives the buffer's settling against column count, its offset
before and after trim, the drift of the trimmed offset with the 27 C code held, the gain error
and the output noise. It takes its parameters at each corner from block testbenches that the
model testbench (benches/model.py) runs on the same netlists as every other testbench: the
extracted core with the schematic bias, trim DAC and switches, except where a section below
says that a block is the schematic A1. The same run simulates the four 16-column events on the
transistors, and `model_agreement` judges the model's settling time against them at tt.

## Block testbenches

| block | circuit | what the model takes from it |
|---|---|---|
| A2 (model_a2.sp) | the macro as a follower with OUT held by the bench | DC transfer I_A2(A1OUT - OUT), sourcing at VDD-0.3 V and sinking at 0.3 V, 2 mV steps to 1 V; from a 0.5 V step and a 1 us ramp back: dead time, time to half current, gate charge q, clamp delay |
| A1 loop (model_a1_loop.sp) | the macro at VDD/2 into 16 columns, A1's loop broken at FB | open-loop gain at 0.1 Hz, unity-gain frequency, phase margin |
| A1 slewing (model_a1_slew.sp) | the macro on the bare line with A2's output held by the bench | slew rate between 20 % and 80 % of 0.3 V to VDD-0.3 V each way, delay before the ramp |
| passives (model_line.sp) | Rz alone, a selection switch at each end of the range, the line at 0 and 16 columns | Rz, the worse switch on-resistance, line and column capacitance (AC at 10 kHz) |
| A1 offset (model_offset.sp) | the schematic A1 as a follower at 0.3 V and VDD-0.3 V | device areas and gm of the input pairs, folding loads XM9/XM10 and summing sources XM5/XM6 |
| trim (model_trim.sp) | the macro at codes 16 and 15 on one tap, swept 0.2 V to VDD-0.2 V at -40, 27 and 105 C | the trim step and its temperature coefficient, the systematic offset and its spread over the range |
| noise (model_noise.sp) | the macro at VDD/2 into 16 columns, `.noise` with the sparse solver | output noise density at the column end from 1 Hz to 100 MHz |

The noise run checks that the rppd resistors make noise. A copy of Rz gives exactly 4kTR
(ratio 1.0000007 at tt), and a 1 Gohm resistor across the core's Rz shows that Rz gives 1.2 %
of the output noise power at the column end.

## Settling

The settling model integrates the line in 2 ns steps over a 14 us window and measures it as
the settle testbench does (the last exit from 5 mV of the window's final mean). Its phases are
those that the transistors show:

- A1OUT starts after A1's delay and moves at SR_A1, then closes with A1's own time constant
  1/(2 pi UGB).
- A2 turns on after its dead time and rises towards its DC transfer I_A2(dV) with a first-order
  lag. While it carries its DC current, OUT moves at min(SR_A1, I_A2/C_L).
- When the DC transfer falls below what A2 carries, its output gate discharges through its
  mirror diode, so dI/dt = -I^2/q with q = n U_T C_gate K. A2 therefore goes on pushing the
  line past the tap for a while after A1OUT - OUT falls inside the dead zone.
- A2's idle clamp returns a fixed delay after that release and stops A2.
- The line closes from wherever it was left with C_L dV/dt = -(I_A2(dV) + dV/Rz), which is the
  Rz C_L tail once A2 is idle. C_L is the line capacitance plus 30 pF for each column, and
  each column hangs on OUT through the switch's on-resistance.

A line change needs no A1 slewing. OUT starts at the new level with the columns at the old
one, so the first thing that happens is charge sharing through the switches.

At tt the parameters are 3.55 V/us of A1 slewing each way, 1.11 MHz unity-gain frequency at
16 columns, a dead zone of 27.0 mV sourcing and 26.5 mV sinking, a hand-off at 39.7 and
56.6 mV, gate charges of 34 and 22 pC, clamp delays of 2.0 us each way, Rz of 2.45 kohm and
0.85 kohm of switch resistance (the model testbench of the CI run of 8fbe7d7, extracted core).

| 16-column event at tt | model | transistors | error |
|---|---|---|---|
| step, 0.3 V to 3.0 V | 6.20 us | 6.34 us | 2.3 % |
| step, 3.0 V to 0.3 V | 5.86 us | 5.92 us | 1.0 % |
| line change, rising | 5.94 us | 5.78 us | 2.8 % |
| line change, falling | 5.60 us | 5.81 us | 3.6 % |

The limit is 15 % on each event. The gate discharge and the clamp delay are worth about 2 us
at 16 columns. The same parameters with A2 stopped as soon as its input falls inside the dead
zone give 3.95, 4.05, 3.62 and 3.75 us for the four events, 34 to 38 % short of the
transistors, because the line then closes from the hand-off with the Rz C_L tail alone.

## Offset, gain error and noise

- Offset before trim: the active input pair of each region (0.3 V uses the PMOS pair,
  VDD-0.3 V the NMOS pair), plus the folding loads and summing sources scaled by their gm over
  the input device's gm, each pair at sqrt(2) A_VT / sqrt(W L) with the kit's 7 mV um (NMOS)
  and 4.5 mV um (PMOS). Reported at 3 sigma in the worse region, plus the systematic offset
  and its spread over the range.
- Offset after trim: one code corrects both regions, so what is left is half the difference
  of the two regions' offsets (both pairs, and the shared devices by half the difference of
  their gm ratios), at 3 sigma, plus half a trim step and the systematic spread over the range.
- Held offset: the correction made at 27 C scales with the trim step at -40 and 105 C, and
  the systematic offset moves by its own drift. Supply is not swept by the model, since each
  corner runs at its own supply.
- Gain error: 1/(1 + A) from A1's open-loop gain, and the error that it adds across 0.2 V to
  VDD-0.2 V.
- Output noise: the density from `.noise` squared and integrated from 1 Hz to 100 MHz. The
  buffer's own roll-off at the column end sets the effective bandwidth. This is an estimate,
  since ngspice has no noise in transient and no periodic noise analysis.

| figure at tt | model | transistors, for comparison |
|---|---|---|
| offset before trim, 3 sigma | 3.95 mV | trim testbench, 30 seeds: see the datasheet |
| offset after trim, 3 sigma | 2.02 mV | 1.36 mV worst of 30 seeds |
| held offset, 3 sigma | 3.22 mV | 1.71 mV worst of 30 seeds |
| trim step | 0.965 mV, +3565 ppm/K | |
| gain error | 6.7 ppm, 0.020 mV over the range | |
| output noise, 1 Hz to 100 MHz | 24.5 uV rms, 131 nV/sqrt(Hz) at 1 kHz | |

The model's offsets are 3-sigma estimates, so they sit above the worst of 30 seeds, as they
should. The transistor figures are from the trim testbench in the CI run of 851d99c.

## Under the planted cascode slip

The circuit fault a1_vcn_diode_wide draws A1's VCN reference diode at the bias diode's size,
which leaves the folding mirror XM9/XM10 in triode. static_error catches it at every corner
(2.3 to 4.4 mV against 1.5 mV, signoff sim static on the patched and redrawn core). The model
testbench on the patched core at tt moves as follows (signoff sim model on a035101 with the
patch applied and the core drawn again):

| model figure at tt | as designed | with the slip |
|---|---|---|
| A1 open-loop gain, VDD/2 | 103.4 dB | 79.8 dB |
| gain error | 6.7 ppm, 0.020 mV | 103 ppm, 0.298 mV |
| A1 unity-gain frequency, 16 columns | 1.11 MHz | 0.35 MHz |
| offset before trim, 3 sigma | 3.95 mV | 10.8 mV |
| offset after trim, 3 sigma | 2.02 mV | 4.89 mV |
| held offset, 3 sigma | 3.22 mV | 10.1 mV |
| output noise, 1 Hz to 100 MHz | 24.5 uV | 68.9 uV |
| settling at 16 columns, worst event | 6.02 us | 6.56 us |

The model still agrees with the transistors on the patched core (7.3 % at worst), so the
slip shows in its figures and not as a broken model.
