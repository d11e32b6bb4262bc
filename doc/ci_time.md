# CI time

CPU time of each testbench on one thread, taken from the run folders of one whole `signoff
run` of both configurations in a clean clone on an 8-core machine (commit d6fa0d1). A run's
time is the span from its deck to its last file, so it includes ngspice's start and the post
script. Every testbench runs the extracted core.

| testbench | runs in CI | CPU per run | CPU in CI |
|---|---|---|---|
| layout, DRC, LVS and extraction of the core | 1 | 40 s wall | under 1 min |
| settle | 5 corners | 363 s mean, 434 s max | 30 min |
| stability | 5 corners | 1623 s mean, 1798 s max (three reach signoff's 30 minute limit) | 135 min |
| static | 5 corners | 417 s mean, 1329 s max (the transient fallback at the cold corners) | 35 min |
| startup | 5 corners | 116 s mean, 148 s max | 10 min |
| trim | 30 seeds at tt | 358 s mean, 754 s max (each stops at a failed operating point) | 149 min |
| idle | 5 corners and 30 seeds at each | 76 s mean, 118 s max | 197 min |
| fault a2_offset_reversed | idle at 5 corners | 70 s in all (the core was not drawn again in this run, see the README) | 1 min |

The whole run took 86 minutes on 8 cores (about 600 CPU minutes), against the aim of 30. Three things set it:

- The extracted core is about four times slower to simulate than the schematic (idle went
  from 16 s to about 74 s a run), since its netlist holds every finger, dummy and about 620
  wiring capacitors.
- Operating points that fail cost minutes each in the stability and trim testbenches before
  ngspice gives up, and the stability runs at three corners reach the 30 minute limit.
- The trim testbench runs 30 seeds that each stop at a failed operating point.

Once the whole buffer finds its operating points from scratch, stability and trim should
fall to a few minutes a run. The idle testbench is the next to shorten, since 155 runs of the
extracted core cost more than three CPU hours.
