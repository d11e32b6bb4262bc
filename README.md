# ilmrefbuffer

ilmrefbuffer is a trimmed gamma reference buffer for the source driver of a TFT-LCD panel, on
IHP SG13G2 with sg13_hv devices only. It drives one gamma tap onto the reference line of the
driver, which reaches 0 to 16 columns of 30 pF each through the DAC's own transmission-gate
selection switches, so its load runs from nothing to 480 pF. Its target is to settle a
full-scale step within 5 mV in 8 us from 3.0 to 3.6 V and -40 to 105 C, with a trimmed offset
within 3 mV and 60 uA of quiescent current. The table below says which of these figures the
design reaches today and at which corners.

The buffer follows Section 3 of *New Charge-Recycling Structure and Driving Scheme for TFT-LCD
Source-Driver IC Application* (Lu, Hsu, Liao and Chen). A single rppd resistor Rz at the output
of the main amplifier A1 keeps it stable at every column count, and a class-B booster A2 with a
deliberately built-in offset sits across Rz. A2 supplies the slewing current and turns itself
off near the final value, so it adds nothing to the quiescent current or the static error.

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

## Results

Figures are from one whole `.ci/run` (both configurations) in a clean clone with an empty HOME
at commit 8fbe7d7, over the five corners of the specification (tt; ss at 3.0 V and -40 C, 3.6 V
and -40 C, 3.0 V and 105 C; ff at 3.6 V and 105 C) and 30 fixed mismatch seeds where a row asks
for them. The core (A1, A2 and Rz) is drawn, so every testbench runs its extracted netlist
(capacitance only) with the schematic bias, trim DAC and switches. The margin is taken
against the limit at the worst corner.

| row | limit | figure, worst corner | margin | from | status |
|---|---|---|---|---|---|
| function_typical, 16 events from 0 to 16 columns at tt | 8 us | 6.34 us | 21 % | extracted | met |
| settle_time, the same at every corner, without mismatch | 8 us | 7.75 us at ss_3v0_m40 (rising 16-column step); 7.69 us at ss_3v6_m40 | 3.2 % | extracted | met |
| settle_time_stretch | 5 us | 7.75 us at ss_3v0_m40 | | extracted | stretch, missed |
| overshoot_loaded (project row), column end past the tap at 4 and 16 columns | 5 mV | 41.2 mV at ff_3v6_105; 34.3 mV at tt | | extracted | open |
| phase_margin, A1's loop, 51 cases a corner | 50 deg | 65.2 deg at ff_3v6_105 | 30 % | extracted | met |
| booster_phase_margin, A2's loop at 0.3 V, VDD/2 and VDD-0.3 V, 108 cases a corner | 50 deg | 48.1 deg at ss_3v6_m40 (sinking 10 uA, 16 columns, VDD/2); 59.8 at ff_3v6_105; 61.7 at tt | | extracted | open |
| bias_startup | 20 us | 11.19 us at ss_3v0_m40 | 44 % | extracted | met |
| startup_branch_current (project row) | 0.1 uA | 1.6e-06 uA at ff_3v6_105 | 99 % | extracted | met |
| static_error | 1.5 mV | 0.097 mV at ff_3v6_105 | 94 % | extracted | met |
| static_hysteresis (project row) | 0.05 mV | 6.5e-05 mV at ss_3v0_m40 | 99 % | extracted | met |
| trimmed_offset, 30 seeds at tt | 3 mV | 1.72 mV (seed 30) | 43 % | extracted | met |
| trimmed_offset_stretch | 1.5 mV | 1.72 mV (seed 30) | | extracted | stretch, missed |
| held_offset, 30 seeds | 5 mV | 1.73 mV (seed 30) | 65 % | extracted | met |
| trim_range, 30 seeds at tt | 0 mV | 12.1 mV of reach (seed 5) | | extracted | met |
| quiescent_current, tt | 60 uA | 49.1 uA | 18 % | extracted | met |
| booster_idle_current, every corner | 0.5 uA | 0.254 uA at ff_3v6_105 | 49 % | extracted | met |
| booster_idle_current_mismatch, 30 seeds, every corner | 0.5 uA | 0.273 uA at ff_3v6_105, seed 8 | 45 % | extracted | met |
| booster_opposite_charge (project row), from the settling band on | 1 pC | 0.61 pC at ff_3v6_105 | 39 % | extracted | met |
| slewing_opposite_charge_pc (reported), from the event to the band | | 77.8 pC at ss_3v6_m40 (0-column steps 58 to 64 pC at tt) | | extracted | reported |
| steady_load_ripple (project row), 20 uA steady load, tt and ss_3v6_m40 | 1 mV | 9.44 mV at tt; 5.25 mV at ss_3v6_m40 | | extracted | open |
| model_agreement, 16 columns at tt, each of four events | 15 % | 3.57 % (falling line change) | 76 % | model against extracted | met |
| core_area (drawn core's own row) | 106000 um2 | 93251 um2 | 12.0 % | layout | met |
| core_quiescent (drawn core's own row), VDD current alone, follower at VDD/2, with the bias and trim currents fixed in the testbench at every corner (1 uA each way to A1, 20 nA to A2, code 16) | 60 uA | 42.8 uA at ff_3v6_105; the chip's own bias rises with temperature, so with it the core draws more there (the datasheet gives the whole buffer with its bias at that corner) | 29 % | extracted | met |

The drawn core has zero DRC errors and matches its schematic in LVS. No testbench of that run
needed ngspice's transient fallback for a figure; the stability, trim and model testbenches
throw away an attempt that fell back and solve it again with another gmin step ratio, and print
each such case. The stability testbench runs A1 at three levels and A2 at 0.3 V, VDD/2 and
VDD-0.3 V, each group started from a DC sweep of its tap or held current. The three planted
faults are drawn again from the patched files, and signoff's fault check passed: A2's reversed
built-in offset is caught by booster_idle_current, A1's VCN reference diode drawn at the bias
diode's size by static_error, and the layout slip of tests/faults/a2_pmos_above_caps.patch (A2's
PMOS rows drawn above its capacitors and Rz, which LVS and DRC pass) by settle_time. The run
ended `SIGNOFF OPEN`, with every failing item in signoff/pending (doc/ci_time.md gives its
time). Only `SIGNOFF PASS` is signed off, and this design is not: booster_phase_margin misses
at VDD/2 at ss_3v6_m40, A2 overshoots the tap at 4 and 16 columns, and a steady load of 15 to
40 uA makes A2 switch on and off. Note that settle_time, without mismatch, holds by 3 % at the
cold slow corners. With mismatch, some parts take longer than 8 us to settle a full-scale
16-column step at the cold slow corners (ss_3v0_m40 and ss_3v6_m40).
doc/datasheet.md gives every figure with minimum, typical and maximum over the corners.
doc/failures.md has the details, and doc/crossings.md the corners that CI does not run.

## Blocks

| file | subcircuit | contents |
|---|---|---|
| circuits/amp_a1.sp | amp_a1 | rail-to-rail folded-cascode amplifier with a current switch, class-AB output, Miller compensation and slew boost |
| circuits/booster_a2.sp | booster_a2 | class-B booster with a dead zone of about 25 to 37 mV and proportional drive past it, wholly on VDDB and VSSB |
| circuits/buffer_core.sp | buffer_core | A1, A2 and Rz, the drawn core (layout/buffer_core.py) |
| circuits/bias_gen.sp | bias_gen | weak-inversion beta multiplier with a DC-sensing start-up and current outputs |
| circuits/trim_dac.sp | trim_dac | 5-bit binary current steering into A1's folding nodes, about 1 mV a step |
| circuits/column_switch.sp | column_switch | the DAC's transmission gate with its own inverter |
| circuits/ilmrefbuffer.sp | ilmrefbuffer_open, ilmrefbuffer | core, bias and trim wired; the macro ties FB to A1OUT and A2OUT to OUT |

## Ports

| port | dir | description |
|---|---|---|
| VIN | in | gamma tap, 0.2 V to VDD-0.2 V, up to 20 kohm of source resistance |
| OUT | out | reference line to the selection switches |
| T0 to T4 | in | trim code, static CMOS levels of VDD, code 16 is the middle |
| VDD | supply | 3.0 to 3.6 V, for A1, the bias and the trim DAC |
| VDDB, VSSB | supply | A2 alone, tied to VDD and VSS on chip |
| VSS | ground | ground and substrate |

## Getting started

The project needs ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`
and `signoff`, the project's sign-off command (read `signoff help`). Only `SIGNOFF PASS` on the last line of a
`signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in
signoff/pending, which the test run prints.

Each of the two commands below does its own set-up on a fresh machine (a Python environment
under build/ from requirements.txt, and the drawn core in build/layout/):

```
make settle        # the main testbench, full-scale steps and line changes at the typical corner
make test          # the Python tests, signoff run on signoff/buffer_core.toml and signoff/ilmrefbuffer.toml, the open items
```

`make BENCH CORNER=NAME` runs any testbench at one corner without mismatch (settle, steady_load,
stability, static, idle, startup, trim, model, and the block testbenches a1_loop, a1_dc, a1_slew, a2_step,
a2_idle, a2_loop, bias_gen, bias_startup, trim_dac, column_switch). `make layout` writes the
core's GDS from layout/buffer_core.py, and `make crossings` runs the block testbenches at the
corners that CI does not run, the stability testbench at ff 3.6 V -40 C, and the static and
stability testbenches at trim codes 0 and 31. `make booster-seeds` runs A2's 10 uA stability
cases over 30 mismatch seeds at tt and ss_3v6_m40 into doc/booster_seeds.md.

## Trim

The production trim routine is `ilmrefbuffer.trim`. The tester reads the output offset at
0.3 V and VDD-0.3 V for each of the 32 codes at 27 C, and the routine keeps the code whose
worse offset of the two is smallest. A missing, duplicated, non-numeric or out-of-range
reading is refused with a message. The trim testbench runs the same routine on each mismatch
sample inside one ngspice process, with every reading on one DC walk of the code, the tap and
the supply.

## Model and test

The Python model (ilmrefbuffer/model.py) gives the settling against column count, the offset
before and after trim, its drift with the 27 C code held, the gain error and the output noise.
The model testbench (`make model`) takes its parameters from block testbenches on the same
netlists at the chosen corner, and runs the four 16-column settle events on the transistors
for model_agreement. `make -j5 model-tables` runs it at the five corners and writes the
datasheet's tables under doc/tables/, and `make plots SIGNOFF_RUN=...` draws the datasheet's
plots from a signoff run. The production test sequence around the trim routine is
`python -m ilmrefbuffer.tester RECORD...`.

## Documents

- doc/datasheet.md, the datasheet, with each figure's kind and run
- doc/model.md, the model's equations, its block testbenches and its agreement
- doc/tester.md, the production test sequence and its bins

- doc/design_review.rst, the findings of the design review and the runs that cover them
- doc/failures.md, the design failures met so far, with cause and fix
- doc/ci_time.md, the CPU time of each testbench and of a whole CI run
- doc/crossings.md, the corners and trim codes that CI does not run
- doc/booster_seeds.md, A2's 10 uA loop over 30 mismatch seeds
- doc/plots/buffer_core_layout.png, the drawn core (drawn by layout/plot_layout.py)
