# CI time

CPU time of each testbench on one thread, taken from the run folders of one whole `.ci/run`
in a clean clone with an empty HOME on the session's 8-core machine (commit db0013b). A run's
time is the span from its deck to its last file, so it includes ngspice's start and the post
script. Every testbench runs the extracted core, and every testbench but the trim walk and the
model's noise run uses ngspice's KLU solver. For the first few minutes of that run, other
simulations shared the machine, which shows in the settle runs (136 s against 99 s in the run
of 851d99c).

| testbench | runs in CI | CPU per run | CPU in CI |
|---|---|---|---|
| layout, DRC, LVS and extraction of the core | 1 | under 1 min wall | under 1 min |
| settle | 5 corners | 136 s mean, 142 s max | 11.3 min |
| stability | 5 corners | 236 s mean, 322 s max (ss_3v6_m40) | 19.6 min |
| static | 5 corners | 6 s | 0.5 min |
| startup | 5 corners | 89 s mean, 92 s max | 7.4 min |
| trim | 30 seeds at tt | 58 s mean, 224 s max (seed 2) | 29.2 min |
| idle | 5 corners and 30 seeds at each | 16 s mean, 19 s max | 42.3 min |
| model | tt | 194 s | 3.2 min |
| fault a2_offset_reversed | idle at 5 corners, core drawn again | 18 s mean | 1.5 min |
| fault a2_pmos_above_caps | settle at 5 corners, core drawn again | 90 s mean | 7.5 min |
| fault a1_vcn_diode_wide | static at 5 corners, core drawn again | 24 s mean, 91 s max (ss_3v0_m40) | 2.0 min |

The whole `.ci/run` took 21.9 minutes on 8 cores and 118 CPU minutes (user time of the whole
command, 7099 s), against the aims of 30 minutes and 120 CPU minutes. The longest single run
is the stability testbench at ss_3v6_m40, 322 s, under a fifth of signoff's 30-minute limit
for one command. The run of 851d99c, without the model testbench and the third fault, took
17.8 minutes and 123 CPU minutes, and the run at 5b4f815 took 29 minutes and 203 CPU
minutes, 65 of them in stability runs of up to 15 minutes.

The model testbench runs at tt alone in CI, since model_agreement is judged there. At the
other four corners it is a make target (`make -j5 model-tables`, 18 CPU minutes for all
five), whose results are the datasheet's model tables.

- The stability testbench solved each of its 87 cases from scratch, about 9 s of dynamic gmin
  stepping against 1 s for the AC sweep. It now solves the first case of each of its nine
  groups (a tap level or an A2 current) from scratch and starts the rest from that point's
  nodesets, so it takes 3.5 to 5 minutes a corner instead of 13 to 15.
- The idle testbench moves between its levels by 1 us ramps instead of 1.25 V steps, and takes
  steps of up to 200 ns between events instead of 50 ns. A run takes 17 s instead of 21 s
  alone (ngspice on the decks of `signoff sim` idle at tt of both versions, extracted core),
  and 18 s instead of 27 s in CI. Its cost is now almost all at the power-up and the
  events of each level, which are what it shows.

The stability groups stay in one command, because signoff takes each row's figure from the
one testbench that bears the row's name and refuses two testbenches of one name.
Adding A2's cases at three levels would bring the stability testbench to about 21 groups and
159 cases, which by the rates above is about 8 minutes at tt and 10 at ss_3v6_m40, more than a
third of the limit. Those cases need fewer scratch points before they are added (for example
one for each level, shared by its currents where Newton iteration reaches them).
