# CI time

CPU time of each testbench on one thread, taken from the run folders of one whole `signoff
run` of both configurations in a clean clone on an 8-core machine (commit de9b2ae). A run's
time is the span from its deck to its last file, so it includes ngspice's start and the post
script. Every testbench runs the extracted core, and every testbench but the trim walk uses
ngspice's KLU solver.

| testbench | runs in CI | CPU per run | CPU in CI |
|---|---|---|---|
| layout, DRC, LVS and extraction of the core | 1 | under 1 min wall | under 1 min |
| settle | 5 corners | 96 s mean, 102 s max | 8 min |
| stability | 5 corners | 785 s mean, 918 s max | 65 min |
| static | 5 corners | 6 s | under 1 min |
| startup | 5 corners | 98 s mean, 100 s max | 8 min |
| trim | 30 seeds at tt | 75 s mean, 279 s max | 38 min |
| idle | 5 corners and 30 seeds at each | 27 s mean, 39 s max | 70 min |
| faults a2_offset_reversed and a2_pmos_above_caps | idle and settle at 5 corners, core drawn again | 144 s wall for both | about 12 min |

The whole run took 29 minutes on 8 cores, against the aim of 30 (53 at a5288fd and 86 at
d6fa0d1), and so did the runs of 63adbfb and 762c2f5, whose fault checks took 212 s and
202 s. Two changes made most of the difference:

- The trim walk had restarted from scratch at most code steps, where a quarter step moved a
  DAC pin across its inverter's switching point. With the middle of each code step taken in
  steps of 1/32 a seed takes about 75 s in CI instead of 7 minutes.
- The stability testbench kept every node of its 87 AC plots, 6 to 11 GB a run, and five such
  runs beside the trim seeds exceeded the machine's memory. It keeps only its probes now,
  about 110 MB, and its slowest corner took 15 minutes.

The stability corners are now the longest single runs, so the whole run cannot finish in
less than about 16 minutes however many cores it has.
