# Design failures

Each failure met while building the buffer, with its cause and its fix. Rows still missed after
three recorded attempts stay in signoff/pending with their best figure.

## Bias generator and trim DAC

- **Bias current 18 % low.** The first degeneration resistor (rppd, l = 200 um) gave 0.82 uA
  instead of 1 uA at tt. Shortened to l = 169 um.
- **IBN mismatch sigma of 4.8 %.** The PMOS mirror of the beta multiplier was 4 um x 4 um.
  Enlarged to 8 um x 8 um, which gives 3.6 % over five samples.
- **Charge injection of 2.3 mV from the column switch.** The first gate was NMOS 8 um and PMOS
  16 um. Reduced to 4 um and 6 um, which keeps the step under 0.7 mV with Ron still below 2 kohm.
- **Testbench deck errors.** ngspice does not expand `$var` when a `.` follows it in a name,
  `{vdd}` inside `.control` reaches ngspice as a bare word, and vectors named like nodes shadow
  them. The block testbenches unroll their loops, read the supply through `.csparam` and use
  distinct vector names.

- **Bias alone found no operating point at the cold corners.** With only A1's two bias
  diodes as its load, bias_gen failed gmin stepping, source stepping and the transient
  fallback at ss_3v0_m40, ff at 3.6 V and -40 C, and ss with bcs passives at -40 C, with the
  trouble at VBP. Its transient testbenches had never shown this, since they start from a
  supply ramp. An ideal degeneration resistor converged, and so did any small change of the
  start-up, so the failure was marginal rather than a second state. The start-up sink XMSS
  was halved (10 um, 0.5 uA, still three times the pull-up chain), and the bias then found
  its operating point at all nine corners and crossings.

## Main amplifier

- **Output quiescent current rose from 23 to 110 uA with VIN.** DIBL in the NMOS output
  device at L = 0.5 um, and the summing branch current dropped in the NMOS input region.
  The device went to L = 1 um, and the NMOS pair's current is added back at the upper folding
  nodes.
- **gm 18 % high in the NMOS region with a 7/8 tail.** The mirror's Vds error. The tail is
  7/9 of the PMOS tail with L = 6 um.
- **Slew rate of 0.6 to 0.7 V/us without help,** as the design review predicted. The slew
  boost was added.
- **Boost held off for about 1 us.** Large weak-inversion reference mirrors decay slowly.
  Small mirror devices now.
- **Boost held off during the rising step** by the tail ramp coupling through the sense
  drains' junctions (about 8 nA, times 16 in the reference mirror). The ratio went down to 8.
- **Boost stayed on after the input crossed,** because nothing turned the nodes fed from the
  other pair off. Each boost node now gets both pairs' comparisons.
- **34 mA of shoot-through on the falling step.** The boost drove one output gate only and
  the Miller capacitor dragged the other. Each boost output drives both gates now.
- **Output pinned at the rail by a 150 uA boost** from the tail discharge on the falling
  step. Limiters hold the boost near 50 uA.

- **Whole-buffer operating point stalls on false states.** Under gmin stepping the 1 uA bias
  nodes collapse, VCP sags to 0.7 to 0.9 V and the current switch hands the tail to the NMOS
  pair with the input near 2 V, a false branch on which the loop gain changes sign. The VCP
  branch now carries 2 uA through a four times stiffer diode (A1 supply 34.7 to 36.3 uA at tt).
  Keepers of 5 to 10 nA on the diodes that an idle pair leaves without current made A1 alone
  converge at every corner, but cut the rising slew rate to 1.9 V/us through the boost's
  1:1000 gain, so they were taken out again. The whole buffer still fails its operating point
  in some cases (see signoff/pending).

- **Slew boost rebuilt.** The 1:1000 boost mirror turned on after about 145 ns at tt and
  223 ns at ss_3v0_m40, turned off late (216 mV rising and 298 mV falling overshoot at 0
  columns) and left its sense diodes on leakage. Sense fingers now feed small PMOS rectifier
  pairs that conduct beyond a 4:1 ratio of the pair's sides (about 50 mV), followed by a
  three-stage driver, with keepers of 10 to 200 nA on every node. With the PTAT bias scaled
  in, the boost acts within 56 to 124 ns at every corner and the overshoot is 29 to 91 mV.
- **Sense fingers wired to nodes resting at VSS ran backwards** whenever the NMOS tail was on
  and dumped tail current into the node. A sense finger's drain must land near the opposite
  rail.
- **A strong downward boost whose gate rests at VDD on a keeper derived from IBP** stalled
  gmin stepping. The keeper's gate went to VSS, which does not depend on the bias.
- **A limiter run in triode** acted as a resistor. The drivers now give several times the
  limiter current.

## Booster

- **Phase margin of 28 degrees at 1.5 mA.** The weak-inversion sensors had too much gain.
  Sensors are W/L = 5 (10/2 um) and the Miller capacitors 5 pF.
- **Idle half turned on by its own Miller current,** about 200 uA the wrong way. Idle clamps
  and cross clamps hold the idle half's gate at its rail.
- **60 uA of crowbar current in inverter-driven clamps.** Replaced by current-starved clamp
  nodes.
- **A2 shut off at 250 mV of input** after a replica gate sat clamped at a rail and was
  lifted by its capacitor. A spare replica unit now pulls the gate back.
- **Phase margin of 26 degrees without the capacitors on the INN-following gates.** The
  capacitors were restored alongside the boost.
- **Runs stopped with "timestep too small" at node vin, or lost their operating point,**
  in ways that moved with every small change: the 10 ms supply ramp at ss_3v0_m40 and
  ff_3v6_105, the 10 us ramp at tt once 30 fF were added to A2, and the static sweep at tt
  after A1's VCP change. Removing A2's replica boost (a spare replica unit whose x6 mirror
  drove a 2 um pull-down on the replica gate) cleared every one of these cases, while
  removing the cross clamps, the gate capacitors or A1's slew boost cleared none. The replica
  boost was a high-gain loop with no pole of its own that switched the replica gate like a
  relay, so it was taken out. The cost is settling: the rising full-scale step into 16
  columns went from 4.9 to 7.5 us at tt, since a replica gate left at a rail by a large step
  now returns at its own 10 nA. A current-limited pull (a linear loop with a defined pole)
  is the planned way back to the faster figure.
- **Replica gate left at a rail after a full-scale step.** The 2 pF gate capacitors held
  the clipped charge, so the sensor stayed off for tens of microseconds and the rising
  16-column step took 8.6 us on a2_step at tt. The capacitors are now about the size of the
  gate (9 um x 9 um), so a clipped gate trails its input and its own replica diode pulls it
  back. a2_step now gives 3.68 and 3.97 us at tt (schematic).
- **rppd resistors inside A2 stopped the whole buffer's operating point with NaN,** both as
  sensor degeneration and as a Miller zero resistor that carries no DC current, while ideal
  resistors in the same place converged. They were replaced by MOS transmission gates.
- **Diode-connected output gates relax as C nUT/t after an event,** about 4 uA of output
  1 us later, which overshot at the cold corners. A fast idle clamp (small YP and YN nodes,
  25 nA pull) fixed it. A linear idle clamp of about 10 uA let 10 to 14 pC of opposite charge
  through at 0 columns, so the clamp stays switch-like.
- **Weak-inversion mirrors at L = 0.5 um were off by up to 2.4 times from DIBL,** and the
  output mirror went into triode at OUT = 0.3 V. The outputs are L = 1 um now and the
  low-range sink gain was raised.
- **A 1:500 output mirror was unstable,** and a turn-off detector gave near-zero margin at
  10 uA. Both were dropped for a 1:100 mirror.

- **Rising 16-column step 8.6 us at ss_3v0_m40 on the extracted core** (5.8 us on the
  schematic, both from signoff sim settle on the circuit of 75e470e). The line arrived within 3 us, but A2 went on sourcing 10 to 35 uA for another
  2.5 us and the line overshot by 20 mV, which then decayed through Rz. A2's output gate GP
  relaxed through its diode and the 10.8 pF Miller capacitor as C nUT/t until the idle clamp
  came back, and the clamp's node YP, with about 40 fF of wiring on the extracted core, was
  pulled down by only 25 nA. YP's pull-down is now 100 nA. It carries no current at idle,
  so booster_idle_current is unchanged (0.217 uA at ff_3v6_105). The same change on YN cost
  the sink loop 3 degrees at 10 uA (47.3 against 50.2 degrees at tt, 16 columns), presumably
  because YN then lies nearer the clamp's threshold at 10 uA (not probed), so YN keeps 25 nA.

## Drawn core

- **Miller capacitor top plate left open.** On the larger cmim PCells the TopMetal1 plate
  sits 0.47 um inside the MIM edge, so a tab drawn to the MIM edge missed it (LVS) and broke
  MIM.e and TM1.b. The script reads the plate box from the PCell now.
- **Tap strip contact past its Metal1** (Cnt.h, M1.c). The contact loop is shorter.
- **Wiring of 4 pF from trunks at the left edge.** Trunks now run near the middle of each
  net's straps and rows are packed first-fit, which gave 3.06 pF of wiring and 88600 um2.
- **A2's 10.8 pF Miller capacitors broke MIM.g,** which allows at most 5625 um2 a device.
  Each is two devices in the schematic now.
- **The extraction slowed the 16-column step** from 4.63 us (schematic) to 6.76 us at tt. A2's
  request nodes carry 25 to 51 fF of wiring, and its loop margin moves with them.

- **The planted fault stopped the layout script.** The floor plan named A2's replica and
  sensor devices one by one, and the fault moves three units from replica to sensor under
  new names, so `make layout` stopped on its own check of unknown names and CI's fault check
  failed. The floor plan now takes each matched group by its common gate net, with the
  sensors spread among the replicas. The core drawn for the design is unchanged.

## Testbenches and integration

- **Whole-buffer operating point still fails in some cases.** Every from-scratch operating
  point of the whole buffer needs dynamic gmin stepping, since the first Newton attempt gives
  NaN in every node, in passing cases too. Of 42 schematic cases a corner (tap at 0.3 V, the
  switch point and VDD-0.3 V, 0 and 16 columns, bench currents up to 1.5 mA at OUT), 41 pass
  at tt, 42 at ss_3v0_m40, ss_3v6_m40 and ff_3v6_105, and 39 at ss_3v0_105. Which cases fail
  moves with any small edit (Rz's body, Rz in two pieces, the bias start-up's sizes, ideal
  resistors in place of both rppd, clamp diodes across Rz), so no single node or device was
  found. bias_gen alone shows the same first NaN, which goes away when its start-up kick
  device is widened or its pull-up chain shortened. The kit's PSP and r3_cmc models have no
  step limiting, and an rppd's conductance falls to zero beyond about 1e5 V, so unlimited
  Newton steps are suspected. Nine of the thirteen failures seen were at the tap at VDD-0.9 V,
  A1's current-switch point, which is the next place to look. Not mended (see
  signoff/pending).
- **The planted fault was not caught once the core was extracted.** The fault patches A2's
  netlist, but every testbench simulated the layout drawn before the patch, so the whole run
  at d6fa0d1 ended `SIGNOFF FAIL` on the fault check. The fault's entry now runs `make layout`
  in the patched copy, and a one-corner check of it passes.
- **Block testbenches of A1 and A2 lost their subcircuits** once the core was listed as drawn,
  since signoff then supplies only the extracted core. They include amp_a1.sp or booster_a2.sp
  themselves now.
- **ngspice's .param has no round().** The static testbench uses floor(x + 0.5).
- **The idle testbench's 6.5 us levels were too short at the cold corners.** The reading at
  0.2 V fell on the line still settling after power-up and gave 1.66 uA at ss_3v0_m40, against
  0.074 uA with 10 us levels. The shorter run saved no CPU time, so the 10 us levels are back.

- **Opposite-half charge of 4 to 27 pC at every step.** The first figure integrated A2's
  output current of the wrong sign, which counts the Miller capacitors' displacement current
  (5 pF times the step). The settle testbench now integrates the drain current of A2's idle
  output device, which reads about 1e-4 pC.
- **DC operating point of the whole buffer fails at VIN = VDD-0.3 V,** and needs 1,500
  gmin-stepping iterations at 0.3 V. The transient testbenches now start powered down with a
  5 us supply ramp, so none depends on a DC operating point.
- **Transient stopped with "timestep too small" at node vin** at ss_3v6_m40 and ss_3v0_m40.
  The tap node had only the input pairs' gates and 20 kohm. The testbenches now model 1 pF of
  tap wiring, a conservative estimate for a resistor-string tap, and the run completes.
- **A supply-ramp SEL edge counted as a settle event.** The settle figures now take events
  only after VDD is up.
- **Interactive ngspice commands are case-sensitive.** `dc VTAP` found no source in pipe
  mode, while batch decks are lower-cased. The trim testbench uses lower-case names.
- **A single 2.7 V DC step of the tap did not converge** in the trim testbench. The readings
  now come from the ends of a 0.1 V sweep.
- **ngspice solves the operating point again for every `ac`.** Tian's two injections cost two
  operating points a case, so the stability testbench now carries them on two copies of the
  buffer in one AC run. `@source[i]` after an `ac` does not return the DC current, so the
  bench servo that holds A2 at its target current records the target instead.
- **Trim readings stopped at the first code in every seed.** The new trim testbench walks the
  code, tap and supply along one DC path. A behavioural supply defeated ngspice's source
  stepping, because the bench source that drives it is swept, not ramped, so supply and tap
  are now a plain source in series with a behavioural step. A whole code step flips several
  pins at once, so the walk moves the code in quarter steps.
- **Stability testbench at 24 s a case.** Each `alterparam` and `reset` re-read the kit's
  model files. The testbench now changes its sources with `alter`, and each case costs two
  operating points.
- **Stability testbench column counter never advanced.** Its loop tested the select name
  with `if $select ne none`, which ngspice reads as a comparison of two vectors that do not
  exist, so no column was ever switched on and every case ran at 0 columns. A2's cases also
  ran at 0 columns, where the two-point current correction left A2 at 3 uA instead of 10 uA.
  The fix (a spare first source and numeric counters) is not made yet, so the testbench in
  CI is still the faulty one and both stability rows stay open.
- **Stability runs reach signoff's 30 minute limit.** Each case costs two to six operating
  points of 2 to 10 s, and a failed one about 2 minutes before ngspice gives up.
- **Trim testbench stops in every seed.** Each code's DC sweep starts its operating point
  from scratch, and one of the 32 fails in every seed. Walking the supply and the tap along
  one DC path (so that no point starts from scratch) was tried and was too slow, because
  ngspice still fell back to gmin stepping at points of that path.
- **Operating point resting on leakage in A1's current switch.** With the tap below the NMOS
  pair's threshold, the PMOS pair takes the whole tail, the switch branch SWD carries no
  current, and TAILN, SWD and SWX were held only by leakage. The operating point then moved
  by up to 1.1 V when a 1e15 ohm or a 1e13 ohm shunt was put on every node, and ngspice's
  search failed at the last step of gmin stepping. Fix: a 10 nA keeper on SWD (XKSW).
  Shown by comparing the operating point with the two shunts over 0.2 V to VDD-0.2 V at
  ss, 3.0 V, -40 C and ss, 3.0 V, 105 C on the schematic core: no node moves by more than
  10 mV after the fix.
- **Bias start-up lost along the gmin path at ss, 3.0 V, 105 C.** The four-device pull-up
  chain of the start-up had inner nodes that carried only 0.09 uA, so the shunts that gmin
  stepping adds took its current, the start-up let go with the core at a third of its
  current, and the search jumped between two branches. Fix: one 0.3/200 um pull-up with no
  inner nodes, same current. Schematic core after both fixes, 1 column, tap in 0.1 V steps
  from 0.2 V to VDD-0.2 V: every operating point found without the transient fallback at
  tt, ss_3v0_m40, ss_3v6_m40, ss_3v0_105 and ff_3v6_105 (one by source stepping, at 1.9 V
  at ss_3v0_105, the rest by gmin stepping). The extracted core and the benches are not
  rerun yet with these fixes.
- **Start-up ramps stopped with "timestep too small" at node vin.** On the 10 ms ramp the
  start-up pull-up fires at about 0.6 V of supply and moves VBP by 0.2 V within
  microseconds, and on the 10 us ramp at ss_3v6_m40 A1's folding nodes swing by 1.8 V for
  about 100 ns. The maximum steps were 20 us and 200 ns. They are 1 us and 50 ns now, and both
  ramps and the dip complete at all five corners.
- **Operating points of the extracted core took 21 s each** with ngspice's default solver.
  KLU takes 8 s for the same point, so the configuration selects it for every testbench.
  Under KLU the trim walk's gmin steps print singular-matrix warnings, which the trim
  session refuses, so the trim testbench keeps the sparse solver.
- **Transient fallback at a few stability cases.** At tt two of 87 cases (A1 at the
  current-switch point with 7 columns, A2 sinking 10 uA at 8 columns) fell back to a
  transient, and after the clamp change above 31 did. The fallback state of the A2 case was
  wrong by construction, since the bench servo has a 1e6 s time constant, and it printed
  180 degrees. With a 1e15 ohm or a 1e13 ohm shunt on every node both cases converge by gmin
  stepping, no node moves by more than 0.5 mV between the two, and the A2 case holds
  9.99998 uA. The schematic core falls back at the same points, and a tap moved by a few
  microvolts converges, so no node rests on leakage there. The stability testbench now sets
  rshunt to 1e15 ohm.
- **Trim seed 24 stops in its code walk.** In the whole run at a5288fd the walk of the 32
  codes at 27 C needed gmin stepping at 46 points and the transient fallback at one, and then
  failed at a point where gmin stepping, source stepping and the fallback all failed. The
  other 29 seeds complete. Every restart was at a code step inside a whole code, never at a
  tap or supply move. The trim DAC's bit inverters switch at about 0.41 VDD and turn their
  unit current over within some 30 mV of pin voltage, and a quarter step moves a pin by
  0.8 V, straight across that point, from where Newton iteration does not follow even with
  itl2 at 1000. A 1e15 ohm shunt on every node and eighth or sixteenth steps did not mend
  it. Fix: the middle half of each code step is taken in steps of 1/32, and each walk starts
  one tap step short of its first reading, so that no reading is a point solved from
  scratch. All 30 seeds complete in about 50 s each instead of 7 minutes, and the 29 that
  completed before give the same codes and figures (run by hand from the folders of the
  whole run at a5288fd, extracted core).
- **Idle testbench fell back to a transient operating point** at seeds 1, 21 and 24 of both
  ss -40 C corners in the same run. The point is the one at zero supply, where A2's replica
  gates touch only gates and capacitors, and KLU called them singular. A 1e15 ohm shunt on
  every node cleared those seeds but seed 2 then fell back. Fix: the idle, settle and
  start-up testbenches start with uic, every node at 0 V, which is the state a real
  powered-down part starts from, so they need no operating point. Idle at seed 2 of
  ss_3v0_m40 gives the same figures within 0.01 uA of supply current, and settle at
  ss_3v6_m40 and ss_3v0_m40 and startup at ss_3v0_m40 and ff_3v6_105 the same figures as
  before (signoff sim, extracted core).
- **Stability runs grew to 6 to 11 GB each** in the whole run at db22910 (ngspice's own
  warnings in the run logs). ngspice kept every node of all 87 AC plots, and five such runs
  beside the trim seeds exceeded the machine's 24 GB. The testbench now
  saves only the break nodes and currents and destroys each case's plot once it is written.
  A run at tt then stays at about 110 MB and takes 13 minutes alone (signoff sim, extracted
  core).
- **Stability cases still fell back to a transient at ss_3v0_m40** (11 of 87, whole run at
  db22910 and signoff sim of the same circuit, extracted core; the nodes below come from
  single operating points of that corner's deck). Dynamic gmin
  stepping stalled at about 5.4e-7 S, where the buffer's state under the added conductance
  jumps between branches. The fallback ended unsettled, with A2's clamp node YN at 1.05 V
  instead of at VDDB and OUT 2.5 mV off, so those figures were void, and the A2 cases'
  bench servo cannot settle in a transient at all. More Newton iterations per step (itl2 at
  200), reltol at 1e-3, the sparse solver and other shunts did not help, and one gmin step
  ratio for every case only moved the failures to other cases. Fix: the stability
  testbench drives ngspice through its pipe mode, as the trim testbench does, throws away
  any attempt in which ngspice fell back to a transient, and solves the case again with the
  next gmin step ratio from a fixed list. It prints each case that needed another ratio.
  The trim testbench does the same for a whole walk.
- **Opposite-half charge of 1.60 pC at ss_3v0_m40 and 1.10 pC at ff_3v6_105.** Split into
  A2's two Miller capacitors and its output devices, the charge on the worst event (rising
  0-column step at ss_3v0_m40) was 1.08 pC through the source capacitor, 0.47 pC through the
  sink capacitor and 0.14 pC through the output devices, so the sink output was not
  conducting. Once the source sensor had released its clamp late in the rise, CP sat at VDDB
  plus the zero resistor's drop, and the rest of the rise pushed GP about 70 mV above VDDB,
  where nothing holds it, since XMPD is off in that direction. The clamp's return 0.8 us
  after the line had arrived put 10.8 pF times that step into the line. Falling events are
  the mirror case on GN. XMYN at 100 nA or 50 nA cost the sink loop 2.9 or 1.5 degrees at tt
  and would not have reached the source capacitor's share. Plate clamps alone left 0.89 pC
  on a 1-column line change, and a clamp that returned below about 1 uA of output latched
  the 10 uA source case off. Fix: each idle clamp also clamps its capacitor's plate (XCLPC,
  XCLNC), XDTP draws about 12.5 nA from a GP near VDDB so that a released GP stays just
  below it, and XRMN is 1.3 um long, which gives the sink loop about 1 degree. The worst
  opposite charge is 0.28 pC (ss_3v0_105), and the 0-column overshoot about doubles to
  106 mV at ff_3v6_105, since the relaxing plate had damped the end of the step (signoff sim
  settle at all five corners, extracted core).
- **A2's loop had no phase margin sourcing 10 uA at ff_3v6_105** (-22 to -56 degrees, loop
  gain 46.9 at DC), once the stability testbench first completed there. XMYP, YP's
  pull-down, had gone from 25 to 100 nA (155 nA at ff 105 C) without XPYP, so the source
  clamp needed about four times the excess current to let go and still held GP up to about
  11 uA of output. Between, it regulated GP as an inner loop. XNZ1 and XNZ2 four times
  wider stopped the settle transient at ss_3v6_m40 with "timestep too small". Fix: XPYP is
  x30 (x20 and x40 were run too), so the clamp lets go at about 5.5 uA, and the case gives
  91 and 77 degrees at 0 and 16 columns. Rising events settle 0.3 to 0.95 us later, since
  the old clamp had cut a sourcing tail after the overshoot, and settle_time is 7.92 us at
  ss_3v6_m40 (signoff sim settle at all five corners, stability at ff_3v6_105, extracted
  core).
- **A2's loop at 27.8 degrees sinking 10 uA at ss_3v6_m40** (16 columns, 46 at 0 columns)
  and 49.3 at ff_3v6_105. The sink half's DC loop gain at 10 uA is 11.2 there against 6.1
  at tt, while the line's pole at 16 columns stays where it is. XMYN at 50 or 100 nA cost
  1.5 or 2.9 degrees at tt, and XRMN at 1.3 um gained about 1 degree. Not mended: it needs
  less sensor gain near the dead zone or a lower crossover for the sink half, each of which
  slows the falling steps that set settle_time. booster_phase_margin stays open.
- **Third attempt at the sink loop: its Miller capacitors doubled** (XCMNC and XCMND added,
  21.6 pF in all). The schematic core with estimated wire loads goes from 48.5 to 61.4 degrees
  at ss_3v6_m40, XRMN at 2.6 um alone gives 55.3 and both together 57.3 (signoff sim stability
  --schematic at ss_3v6_m40). Drawn and extracted, the doubled capacitors give 46.6 degrees
  against 27.8, still short, and the core grows to 101956 um2 and its quiescent current to
  60.5 uA at ff_3v6_105 against the core's 60 uA row (signoff sim stability at ss_3v6_m40 and
  signoff run on the core's configuration, extracted). Not kept. The 20 degrees between the
  schematic and the drawn core point at the wiring of A2's sink gate, which the rework of
  A2's gate drive has to take in. booster_phase_margin stays open after three attempts.
- **The layout fault stopped a settle run instead of failing a row.** With A2's PMOS rows at
  the far end of the core, the patched copy's settle run at ss_3v6_m40 ended with "timestep
  too small" once the clamps had changed (CI run of de9b2ae), and signoff does not count a
  run that stops. The fault now draws those rows just above A2's capacitors and Rz instead,
  which misses 8 us at four corners and completes at all five.
- **Stability runs of 13 to 15 minutes a corner** (CI run of 5b4f815 on the review's machine,
  where three corners passed signoff's 30-minute limit). Each of the 87 cases spent about 9 s
  of dynamic gmin stepping before an AC sweep of 1 s. Warm starts across groups were tried
  first, from one group's nodesets to the next group's first case: only A2 at 10 uA reached
  100 uA by Newton iteration, and every change of tap level or of A2's direction fell back to
  gmin stepping, which cost more than a fresh start. Fix: nodesets within a group (see
  RW-6 in the design review). All 87 cases at tt, ss_3v0_m40 and ss_3v6_m40 agree with the
  old testbench within 3e-5 degrees (signoff sim of both versions, extracted core). Eight A1
  cases at level 3 of ss_3v6_m40 still need gmin stepping, which starts from the nodesets,
  and none the transient fallback (CI run of 851d99c and signoff sim).
- **Two planted faults were lost to a race in the kit's PCell loader** (clean-clone CI of
  64262ea, exit 2). The kit's library writes each preprocessed PCell module to the temporary
  folder under a fixed name (via_stack_code_pre.py) and deletes it once loaded, and signoff
  builds the three faults' layouts side by side, so one KLayout run deleted the file that
  another was about to load. The fault builds failed, which signoff rightly counts as no
  catch. The run of db0013b had passed by luck with the same files. Fix: `make layout` gives
  KLayout a temporary folder of its own under build/layout/, which the loader takes through
  TMPDIR.
- **The trim walk was not made cheaper.** KLU in place of the sparse solver gave the same
  figures in 48 s against 50 s at tt, and code steps of 1/16 in place of 1/32 took 43 s.
  Both leave the cost in the device evaluations of each DC point, so the walk is unchanged
  (signoff sim trim at tt, no mismatch, extracted core).
- **A2's margin at tt was given as 51.2 degrees** in the README and the open list. The
  stability testbench as it stood on 5b4f815 gives 51.105 degrees (signoff sim tt, extracted
  core), as the new one does, so the figure is corrected to 51.1 rather than changed.

## A2's gate drive and loop

The design review of the drawn buffer found that A2 turns off late and overshoots the tap,
and that its loop had no margin figure away from VDD-0.3 V. The runs below are on the
extracted core with the schematic bias, trim DAC and switches (`signoff sim` at one corner)
unless they say block testbench. The block testbench is a copy of A2's step testbench with
its inner nodes saved, schematic A2 and a stand-in A1 of 3 V/us through 100 ohm.

- **The overshoot comes from the charge on A2's Miller capacitor.** At the end of an action
  each 10.8 pF capacitor holds C_M V_GS, about 6 to 7 pC. Returned through the output
  mirror's diode, it keeps A2 pushing 10 to 20 uA past the tap for microseconds (the gate
  voltage falls as 1/t). Returned at once by the idle clamp, it is a kick of 6 to 7 pC into
  the line, about 13 mV at 16 columns and 40 to 100 mV at 1 to 4 columns. On the 16-column
  steps the late kick even helps, since it arrives while the column is still 10 to 15 mV
  short. overshoot_loaded stays open after the three attempts below.
- **First attempt: a tracking pull on each output gate.** A copy of the output mirror's
  diode current was compared with 1.3 times copies of its input mirrors, and the excess was
  mirrored about 30 times onto the gate, with the clamp's excess copies limited to 50 nA and
  YN's pull-up at 100 nA. In the block testbench the 16-column steps at ss_3v6_m40 ended 2.5
  and 0 mV past the tap (10.7 and 7.1 before) and settled in 4.6 us. Extracted, the 1- and
  4-column falling events still overshot by 36 to 69 mV (the clamp's kick), the worst settle
  time at ss_3v6_m40 was 7.85 us, and A2's loop sinking 10 uA there fell to -95 degrees. The
  diode's copy sits near VDDB and carries 2.3 times its share by DIBL even at L = 2 um, while
  the input copies sit in triode, so the pull was on at the operating point. model_agreement
  went to 31 %. Not kept.
- **Second attempt: a switched zero resistor.** The zero resistor opened through two
  inverters as the idle clamp returned, so that the Miller capacitor kept its charge, and its
  plate was clamped only while the other half conducted (3 nA keeper otherwise). In the block
  testbench every sinking event ended within 4 mV and the worst sourcing event at 18.7 mV
  (tt, 4 columns). Extracted, the rising 16-column step at tt took 8.66 us with 27.6 mV of
  overshoot, the settle transient at ss_3v6_m40 stopped with "timestep too small" and the
  stability testbench found no operating point for A1 at level 1. Not kept.
- **Third attempt: the clamp's copies limited alone** (50 nA, YN at 100 nA). In the block
  testbench the falling 16-column step at ss_3v6_m40 ended 2.3 mV past the tap and settled
  in 3.8 us instead of 5.0, but the same step at tt took 5.16 us instead of 3.93, because the
  kick that had finished its tail came earlier. Not kept.
- What remains is a compensation that stores no charge at the output gates, for example a
  Miller capacitor into the low-impedance source of a cascode on each gate, with the idle
  state of that node defined. That is a new A2 output stage, not a repair.
- **A2's loop at VDD/2 had 14.4 degrees at ss_3v6_m40** once the stability testbench ran
  A2 at three levels (27.8 at VDD-0.3 V, 35.6 sourcing at 0.3 V). At VDD/2 both ranges of a
  half conduct and their gains add. In the folded paths (sink high range, source low range)
  the excess went through a x1 mirror into a middle node that fed a x12 mirror, so the
  middle node carried the excess alone on about 13 units of gate and its pole sat near
  1 MHz. Moving the gain into the first mirror raised it step by step (worst case at
  ss_3v6_m40, sinking 10 uA at 16 columns):

  | first and second mirror | VDD-0.3 V | VDD/2 |
  |---|---|---|
  | x1, x12 (L = 0.5 um) | 27.8 | 17.7 |
  | x2, x6 (second mirror 1 um) | 37.8 | not run |
  | x3, x4 | 47.5 | 33.2 |
  | x4, x3 | 56.9 | 39.2 |
  | x4, x3, single-fold mirrors x10 and x9 | 55.6 | 48.1 (48.8 sourcing) |
  | x4, x3, single-fold mirrors x8 and x7 | 55.4 | 51.0 |

  The last row met booster_phase_margin at ss_3v6_m40, ff_3v6_105 (63.0) and ss_3v0_m40
  (69.6), but its falling 16-column step settled in 7.996 us at ss_3v6_m40 and the model
  testbench's A2 transfer needed the transient fallback at every point, so the one before it
  is kept (7.69 us there, model_agreement 3.6 % at tt). booster_phase_margin stays open at
  48.1 degrees.
- **The model's trim sweep needed the transient fallback** at -40 C with the new mirrors
  (model testbench at tt), where the other testbenches retry with the next gmin step ratio.
  Fix: the model testbench throws such an attempt away and retries in the same order as the
  trim testbench, and prints each retry.
- **The core's idle testbench stopped at ss_3v0_m40** with "timestep too small" at the node
  of A1's PMOS bias current, 1.6 us into the 1 us rise of the bench's bias currents, once
  A2's mirror ratios changed (first CI run of a366a22, core configuration). Fix: steps of
  5 ns at most, which gives 40.07 uA there against 40.14 uA for the old A2 (signoff sim
  core_idle, extracted core).
- **One idle seed stopped during the supply ramp.** Seed 23 at ss_3v0_m40 of the idle
  testbench ended with "timestep too small" at 3.9 us with the new mirrors (CI run of
  f170816), which left booster_idle_current_mismatch without a figure. Fix: steps of 100 ns
  at most instead of 200 ns, which gives 0.104 uA for that seed and costs the idle runs about
  half again (24 s a run against 16 s, CI run of 8fbe7d7).
- **A steady load of 20 uA makes A2 oscillate.** With 20 uA sourced into OUT at 16 columns,
  A1 carries it through Rz and A1OUT - OUT sits at A2's dead zone, and the sink half switches
  on and off with a period of about 11 us (25.8 mV peak to peak at the column, tt). It holds
  within 1 mV at 10 uA (A2 stays off) and at 60 uA and above (A2 conducts throughout). Not
  mended yet. steady_load_ripple stays open.

## Model

- **A model that stops A2 at its dead zone is a third short.** With A2 stopped as soon as
  A1OUT - OUT falls inside the dead zone, the line closes from the hand-off with the Rz C_L
  tail alone, and the four 16-column events at tt come out at 3.62 to 4.05 us against 5.45 to
  6.27 us on the transistors (34 to 38 % short). The transistors show A2 still pushing 10 to
  60 uA past the tap while its output gate discharges through its mirror diode, until its
  idle clamp returns 1.75 us (sourcing) or 2.2 us (sinking) later. Fix: the model carries
  A2's current as a state that falls as dI/dt = -I^2/q below its DC transfer, with q and the
  clamp delay read from A2's block testbench, which brings every event within 5.4 % at tt
  (model testbench on a035101).
- **The gate charge differs between the block testbench and the event.** A2's block
  testbench holds OUT at the tap after the release and gives q = 36 pC sourcing, while the
  16-column rising step, whose line swings 20 to 30 mV past the tap, shows about 21 pC (the
  slope of 1/I from 2 to 3 us after the step, model testbench at tt). The
  model keeps the block's figure, so it is not fitted to the event it is judged on.
