# CI time

CPU time of each testbench on one thread, taken from the run folders of one whole `signoff
run` of both configurations in a clean clone on an 8-core machine (commit a5288fd). A run's
time is the span from its deck to its last file, so it includes ngspice's start and the post
script. Every testbench runs the extracted core, and every testbench but the trim walk uses
ngspice's KLU solver.

| testbench | runs in CI | CPU per run | CPU in CI |
|---|---|---|---|
| layout, DRC, LVS and extraction of the core | 1 | under 1 min wall | under 1 min |
| settle | 5 corners | 122 s mean, 130 s max | 10 min |
| stability | 5 corners | three runs reached signoff's 30 minute limit, ss_3v0_m40 finished in 26 min | about 140 min |
| static | 5 corners | under 1 min | under 5 min |
| startup | 5 corners | 104 s mean, 107 s max | 9 min |
| trim | 30 seeds at tt | 441 s mean, 631 s max | 221 min |
| idle | 5 corners and 30 seeds at each | about 21 s | about 55 min |
| fault a2_offset_reversed | idle at 5 corners, core drawn again | 33 s wall | under 1 min |

The whole run took 53 minutes on 8 cores, against the aim of 30 (it was 86 at d6fa0d1). KLU
took the extracted core's operating point from 21 s to 8 s, which brought settle from 363 s
to 122 s a run and idle from 76 s to about 21 s. Two things still set the time:

- The trim seeds take 7 minutes each, and 30 of them are a third of the CPU time.
- Each stability case solves the whole buffer from scratch with gmin stepping. Alone, the tt
  run takes 15 minutes. Beside the trim seeds it took over 30, and the cold corners are
  slower still.
