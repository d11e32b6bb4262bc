# CI time

CPU time of each testbench on one thread, taken from the run folders of one whole `.ci/run`
in a clean clone on an 8-core machine (the run of the commit that adds this note, started
21:55 UTC on 2026-12-21). A run's time is the span from its deck to its last file, so it
includes ngspice's start and the post script. These replace the plan's estimates.

| testbench | runs in CI | CPU per run | CPU in CI | plan's estimate per run |
|---|---|---|---|---|
| settle | 5 corners | 128 s mean, 173 s max | 11 min | 330 s |
| stability | 5 corners | stopped at the 30 minute limit | 150 min | 150 s |
| static | 5 corners | 74 s mean, 216 s max | 6 min | 20 s |
| idle | 5 corners and 30 seeds at each | 22 s mean, 35 s max | 57 min | 10 s |
| startup | 5 corners | 35 s mean, 51 s max | 3 min | 90 s |
| trim | 30 seeds at tt | 108 s mean, 157 s max (each stops at a failed operating point) | 54 min | 90 s |
| fault a2_offset_reversed | idle at 5 corners | about 22 s | 2 min | |

The Python tests take under a second. The whole CI run took 37 minutes on 8 cores, set by the
stability runs, which reach signoff's 30 minute limit per run. The stability testbench is the
one to shorten first: every operating point costs 2 to 10 s of gmin stepping, and a failed one
costs about 2 minutes before ngspice gives up. The plan's layout chain and second fault are not
built yet.
