# CI time

CPU time of each testbench on one thread, taken from the run folders of one whole `.ci/run`
in a clean clone with an empty HOME on the session's 8-core machine (commit 8fbe7d7). A run's
time is the span from its deck to its last file, so it includes ngspice's start and the post
script. Every testbench runs the extracted core, and every testbench but the trim walk and the
model's noise run uses ngspice's KLU solver. During that run two other jobs shared the machine
for a few minutes each (six steady-load decks of one minute while the testbenches ran, and
the start of the seed run of A2's loop during the fault check), so the figures below are
somewhat high.

| testbench | runs in CI | CPU per run | CPU in CI |
|---|---|---|---|
| layout, DRC, LVS and extraction of the core | 1 | under 1 min wall | under 1 min |
| settle | 5 corners | 172 s mean, 184 s max (ss_3v6_m40) | 14.4 min |
| steady_load | tt and ss_3v6_m40 | 89 s | 3.0 min |
| stability, 159 cases a corner | 5 corners | 487 s mean, 527 s max (tt) | 40.6 min |
| static | 5 corners | 7 s | 0.6 min |
| startup | 5 corners | 144 s mean, 174 s max (ss_3v0_m40) | 12.0 min |
| trim | 30 seeds at tt | 52 s mean, 70 s max (seed 4) | 26.0 min |
| idle | 5 corners and 30 seeds at each | 24 s mean, 43 s max | 62.9 min |
| model | tt | 302 s | 5.0 min |
| fault a2_offset_reversed | idle at 5 corners, core drawn again | 30 s mean | 2.5 min |
| fault a2_pmos_above_caps | settle at 5 corners, core drawn again | 115 s mean | 9.6 min |
| fault a1_vcn_diode_wide | static at 5 corners, core drawn again | 73 s mean, 327 s max | 6.1 min |

The whole `.ci/run` took 31.2 minutes on 8 cores and 174 CPU minutes (user time of the whole
command), against the aims of 30 minutes and 120 CPU minutes, so it is over both. The run of
db0013b took 21.9 minutes and 118 CPU minutes. The growth is the stability testbench, which now
runs A2 at three tap levels (159 cases a corner against 87, 40.6 CPU minutes against 19.6),
the idle testbench, whose steps are now 100 ns at most (62.9 CPU minutes against 42.3), and
the new steady-load testbench. The longest single run is the stability testbench at tt,
527 s, under a third of signoff's 30-minute limit for one command.

- The stability testbench starts every group from a DC sweep of its tap (A1) or of its held
  current (A2, one sweep for each level and direction), seven scratch solves in all, and
  solves each case from those nodesets. It stays one command, because signoff takes each
  row's figure from the one testbench that bears the row's name.
- The idle testbench's 30 seeds at five corners are the largest item. Cutting its samples
  would need a change of the locked row, so the cost stays, and a later machine of 2 cores
  would take about 87 minutes for the whole run.
- `make booster-seeds` (A2's 10 uA cases over 30 seeds at tt and ss_3v6_m40) is a recorded
  make target outside CI, about 75 CPU minutes.

The model testbench runs at tt alone in CI, since model_agreement is judged there. At the
other four corners it is a make target (`make -j5 model-tables`, 18 CPU minutes for all
five), whose results are the datasheet's model tables.

Earlier steps that the figures above rest on:

- The stability testbench once solved each case from scratch, about 9 s of dynamic gmin
  stepping against 1 s for the AC sweep, 13 to 15 minutes a corner for 87 cases.
- The idle testbench moves between its levels by 1 us ramps instead of 1.25 V steps, and
  its cost is almost all at the power-up and the events of each level, which are what it
  shows.
