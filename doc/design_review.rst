Design review
=============

The plan was reviewed twice before the circuits were drawn up, by reading and arithmetic
only, then the first transistor-level buffer was reviewed from its runs, and the revised plan
once more by reading. Each finding below is kept with its failing case, its severity, what
was done about it and the run that covers it. Findings DR-1 to DR-9 come from the first
review, R2-1 and R2-2 from the second, RV-1 to RV-7 from the review of the first buffer,
RP-1 to RP-5 from the review of the revised plan and RW-1 to RW-6 from the review of the drawn and
extracted buffer. Figures for DR-1 to R2-2 are from schematic
runs. Figures for RV-1 to RP-5 are from runs of the extracted core with the schematic bias,
trim DAC and switches (`signoff sim` on the commit that switched in the extracted core), unless
a row says schematic or names a later run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A full-scale step into 16 columns at ss, 3.6 V, -40 C takes 7.2 to 8.6 us, because the
       input step moves at A1's weak-inversion slew rate (0.6 to 0.9 V/us).
     - serious
     - A1 has a slew boost that adds tail current only beyond about 80 mV of input, so it is
       off at balance. The settle testbench runs in CI at every corner, ss_3v6_m40 included.
       The Python model moves the line at min(SR_A1, I_A2/C_L) while A2 conducts, with A1's
       slew rate (3.55 V/us at tt) from its block testbench.
     - settle at all five corners on the extracted core (settle_time met, 7.92 us at
       ss_3v6_m40 on the falling 16-column step, CI run of 851d99c); model: model_agreement
       (5.38 % at worst at tt, and within 13.3 % at every corner, model testbench on a035101)
   * - DR-2
     - Breaking A2's loop at its sense input leaves a second, positive loop closed through Rz
       and A1OUT, and reads a good margin on a ringing buffer.
     - serious
     - A2's output drains have their own port A2OUT in ilmrefbuffer_open. The stability
       testbench breaks A2's loop there by Tian's method, so every A2 loop passes the break.
     - stability: booster_pm_deg (open at 10 uA, sourcing at ff_3v6_105 and sinking at
       ss_3v6_m40)
   * - DR-3
     - At 0 and 1 column A2 fires on a small step and overshoots past the opposite threshold,
       so that the other half wakes and a limit cycle follows.
     - serious
     - A2 is proportional beyond its dead zone, with a Miller capacitor and zero resistor
       from A2OUT to each output gate as its dominant pole, and a feed-forward idle clamp on
       each half. The settle testbench runs 0, 1, 4 and 16 columns and reads the charge at
       A2OUT against each event once the line has settled (opposite_charge_pc, limit 1 pC).
       The idle testbench turns SEL off to leave 0 columns.
     - settle (booster_opposite_charge, 0.28 pC at worst over the five corners after each
       idle clamp also clamps its capacitor's plate, signoff sim on the extracted core), idle;
       stability (booster_pm_deg at 0 to 16 columns, open)
   * - DR-4
     - The trimmed offset over 30 seeds passes at the median but not at 3 sigma.
     - moderate
     - Input pairs of 200 um2 (NMOS) and 100 um2 (PMOS) per device. The trim testbench runs
       the production routine on 30 seeds.
     - trim: trimmed_mv, held_mv, range_margin_mv over 30 seeds (1.36 mV, 1.71 mV and 12.3 mV
       of reach over all 30 seeds in the CI run of de9b2ae)
   * - DR-5
     - Unequal slope factors give the NMOS pair more gm than the PMOS pair, which costs phase
       margin at the top of the range and shrinks the trim step there.
     - moderate
     - The NMOS tail is 7/9 of the PMOS tail (the measured n_N/n_P). The stability testbench
       runs A1's loop at 0.3 V, at the current-switch point and at VDD-0.3 V.
     - stability: pm_deg at three levels (68.8 degrees or more at tt)
   * - DR-6
     - A signed start-up time reads negative, and a zero-current state after a dip or a
       start-up branch that stays on is never shown.
     - moderate
     - startup_us is max(0, ...). The startup testbench has the 10 us and 10 ms ramps and the
       dip to 1.0 V, and reads the start-up device's drain current after each.
     - startup: startup_us, startup_branch_ua (project row, 0.1 uA)
   * - DR-7
     - A2's net leakage, which changes sign with the output level, returns through Rz and
       breaks the static error before the idle-current row notices.
     - moderate
     - The static testbench reads A2's net DC current into OUT through an ammeter at A2OUT.
     - static: error_mv, booster_net_na
   * - DR-8
     - CI runs past 30 minutes once layout and faults are added.
     - moderate
     - The idle testbench runs one column, then none, about 10 us a level. Each testbench's CPU
       time is measured and the CI time table is kept in the CI notes.
     - one whole CI run, timed
   * - DR-9
     - "Current in A2" read as A2's output stage alone.
     - moderate
     - All of A2, sensing and reference included, runs from VDDB and VSSB alone, and
       booster_ua is the larger of the two currents.
     - idle: booster_ua
   * - R2-1
     - A start-up triggered through a capacitor never starts on the 10 ms ramp, the column
       stays at its own final value of 0 V, and the start-up time reads 0 us.
     - serious
     - The start-up senses the zero-current state at DC through an always-on pull-up, so it
       restarts on any ramp. The startup testbench calls a case unsettled, and prints the
       whole window after the ramp, when the column ends farther than 10 mV from the tap.
     - startup: startup_us
   * - R2-2
     - Settling and phase margin bind on the extracted core at every corner, but the rows are
       judged on the schematic, so wiring capacitance in A1 could hide a missed margin.
     - serious
     - The core is drawn (layout/buffer_core.py) and buffer_core is listed with its layout in
       the models configuration, so every testbench runs its extraction (capacitance only).
       The extraction slowed the 16-column step at tt from 4.63 us (schematic) to 6.76 us.
     - settle and stability on the extracted core at all five corners
   * - RV-1
     - The whole buffer's operating point fails from scratch in cases that differ only in
       load, voids the static sweep at ss_3v0_m40, every trim sample and the stability runs.
     - serious
     - Mended in the circuit for the static testbench. A2 was redesigned with no cross or
       idle-clamp loop, A1's boost got keepers on every node, and off columns have 1 Gohm
       returns. Two causes were then found by solving each point with a 1e15 ohm and a 1e13
       ohm shunt on every node and listing the nodes that moved: A1's current-switch branch
       (SWD, SWX, TAILN) rested on leakage whenever the PMOS pair took the whole tail, and
       bias_gen's four-device start-up chain lost its current to the gmin-stepping shunts at
       ss, 3.0 V, 105 C. A 10 nA keeper on SWD and a one-device pull-up mend both (see the
       design failures). The schematic core then finds every point from 0.2 V to VDD-0.2 V
       in 0.1 V steps at all five corners without the transient fallback, and the static
       testbench on the extracted core gives hysteresis_mv of 1.1e-05 mV at tt, 6.5e-05 mV
       at ss_3v0_m40, 6.1e-05 mV at ss_3v6_m40, 3.2e-06 mV at ss_3v0_105 and 4.0e-06 mV at
       ff_3v6_105 with no fallback note (signoff sim, one
       corner each, no mismatch). At ss_3v0_m40 the stability testbench still fell back in 11
       of 87 cases, where dynamic gmin stepping stalled at about 5.4e-7 S and the fallback
       ended unsettled (A2's clamp node YN at 1.05 V instead of VDDB). No shunt, tolerance or
       single gmin step ratio mended every case. The stability testbench now drives ngspice
       through its pipe mode, throws away an attempt that fell back and solves the case again
       with the next gmin step ratio of a fixed list. It completes all 87 cases at each of the
       five corners, one case at ss_3v0_m40 needing a second ratio. The trim walk takes the
       middle of each code step in steps of 1/32, where the DAC's inverters switch, so all 30
       seeds complete, and it retries a walk the same way (seed 11 at -40 C). The idle, settle
       and start-up testbenches start powered down with uic and need no operating point
       (signoff sim, one corner each, and the trim seeds by hand from the folders of the whole
       run at a5288fd). In the CI run of de9b2ae no testbench carried a fallback note, and no
       stability case needed a second ratio, while three trim walks did.
     - static (hysteresis_mv, a project row), stability, trim, idle
   * - RV-2
     - phase_margin and booster_phase_margin have figures at 0 columns only.
     - serious
     - The stability testbench counts with numbers, carries Tian's two injections on two
       copies of the buffer so each case costs one operating point, and its figures script
       refuses a case set that is not exactly 51 A1 and 36 A2 cases. With A2 replaced by a
       stub, A1's loop gave 69.2 degrees or more over all 51 cases at tt (schematic). With A2
       in and the extracted core, all 87 cases complete at every corner (signoff sim, one
       corner each). A1 gives 68.2 degrees or more (ff_3v6_105). A2 misses the row at
       ff_3v6_105 sourcing 10 uA (-22 to -56 degrees, where its source idle clamp is half
       released) and at ss_3v6_m40 sinking 10 uA (26.9 to 44.6 degrees), and gives 50.2
       degrees at tt.
     - stability at every corner; booster_phase_margin is open
   * - RV-3
     - The rising 16-column step at the cold ss corners settles in about 10 us, because A2's
       sense reference is left at a rail and A1's boost and A2's drive fall with the PTAT
       bias.
     - serious
     - A2's replica gates couple to their input through capacitors the size of the gate, so a
       clipped gate trails its input and is pulled back by its own replica. A1's boost acts
       within 56 to 124 ns at every corner and its limiters are sized for -40 C. The
       16-column step now settles in 6.76 us at tt and 8.25 us at ss_3v0_m40 on the extracted
       core (4.63 us at tt on the schematic). After the line had arrived, A2's source half
       went on sourcing for 2.5 us at ss_3v0_m40, because its idle clamp's node YP was pulled
       down by 25 nA through 40 fF of wiring. With 100 nA there the rising 16-column step
       settles in 6.84 us at ss_3v6_m40 and 6.75 us at ss_3v0_m40, and the falling one in 7.88
       and 7.71 us (signoff sim settle on the circuit of a5288fd, extracted core; the whole
       run at a5288fd gave the same 7.88 us). Scaling the source clamp's pull-up for A2's phase
       margin later gave some of this back: the worst event is 7.92 us at ss_3v6_m40 in the
       CI run of de9b2ae. The 6.4 us aim is met at tt and ff_3v6_105 only.
     - settle at every corner (settle_time met at all five, 7.92 us worst)
   * - RV-4
     - At 0 columns the full-scale step overshoots by 0.18 V rising and 0.25 V falling.
     - moderate
     - A1's boost turns off as the error falls below about 50 mV. The settle testbench prints
       overshoot_mv for each 0-column step: 2.7 to 29.9 mV at tt and 3.9 to 13.5 mV at
       ss_3v0_m40.
     - settle: overshoot_mv
   * - RV-5
     - The 10 ms supply ramp stops with "timestep too small" at ss_3v0_m40 and ff_3v6_105.
     - moderate
     - The ramps stopped with "timestep too small" where the start-up pull-up fires and where
       A1's folding nodes swing, events of tens of nanoseconds to microseconds that the 20 us
       and 200 ns maximum steps skipped over. With 1 us and 50 ns both ramps and the dip
       complete at all five corners, and bias_startup and startup_branch_current are met.
     - startup at every corner
   * - RV-6
     - CI took 31 minutes, 30 of them in stability runs at signoff's time limit.
     - moderate
     - Stability costs one operating point a case, the idle testbench is shorter, the trim
       testbench walks one DC path, and every testbench but the trim walk uses KLU. The
       stability testbench keeps only its probes, and the trim walk no longer restarts at
       every code. The whole CI run of de9b2ae took 29 minutes on 8 cores (53 at a5288fd and
       86 at d6fa0d1), against the aim of 30.
     - one whole CI run, timed
   * - RV-7
     - The layout fault planned in the input pairs' centroid can move no figure.
     - moderate
     - The layout fault (tests/faults/a2_pmos_above_caps.patch) is a reordering of the script's floor
       plan that draws A2's PMOS rows above its Miller capacitors and Rz instead of below
       them, so that every net between A2's PMOS and NMOS devices runs past those rows. LVS
       and DRC pass it (area 103211 um2). For the first form of the fault, the rows at the far
       end of the core, lumped estimates of the longer wires on A2's request nodes had dropped
       booster_pm_deg at ff_3v6_105 from 61 to 47 degrees. On the extracted core the settle testbench misses 8 us in 14 of 16 events at ss_3v6_m40, 9 at
       ss_3v0_m40, 4 at ss_3v0_105 and 2 at tt (signoff sim settle on the patched copy of
       de9b2ae). The first form broke the settle transient at ss_3v6_m40 with "timestep too
       small" once the clamps had changed, and signoff does not count a run that stops as a
       catch.
     - faults: a2_pmos_above_caps
   * - RP-1
     - With about 1 uA at the edge of A2's dead zone the hand-off to A1's share through Rz lies
       near 130 mV, so the tail to 5 mV takes 3.8 to 4.5 us.
     - serious
     - A2 is proportional past its dead zone through degenerated sensors: 14 to 35 uA at 40 mV
       and 40 to 94 uA at 60 mV at tt, dead zone 25 to 30 mV and hand-off at 31 to 43 mV
       (schematic, a2_idle).
     - a2_idle: dead_zone_mv, handoff_mv; settle at every corner; model: the model integrates
       C_L dV/dt = -(I_A2(dV) + dV/Rz) with I_A2 from A2's DC transfer on its block testbench
       (hand-off at 37.5 and 42.4 mV at tt), and model_agreement holds at 5.38 % (model
       testbench at tt on a035101)
   * - RP-2
     - The trim testbench would take at least 740 s a sample, and the plan's CI table 32
       minutes.
     - serious
     - The trim testbench lays its readings and ranges on one walk of a swept bench source,
       so only the first point of each temperature starts from scratch. After the RV-1 fixes
       a seed took about 7 minutes, nearly all of it in restarts where a quarter code step
       crossed a DAC inverter's switching point. With the middle of each code step taken in
       steps of 1/32 a seed takes about 50 s, and all 30 complete.
     - trim over 30 seeds, one whole CI run, timed
   * - RP-3
     - LVS of the core: A2's NMOS bodies on VSSB cannot be drawn in the common substrate.
     - serious
     - booster_a2 takes a VSS port for its NMOS bodies, with sources and sensing on VSSB. The
       drawn core passes LVS. a2_idle prints the body current (body_na, 0.09 to 1.13 nA at tt
       and ff_3v6_105, schematic).
     - buffer_core: lvs; a2_idle
   * - RP-4
     - The fallback layout fault (Rz short) never reaches a row, since LVS stops it first.
     - serious
     - See RV-7.
     - faults: a2_pmos_above_caps
   * - RP-5
     - settle.sp probes a device inside A2 by instance name, which extraction renumbers.
     - serious
     - A2's current is read through an ammeter at A2OUT, a port, and opposite_charge_pc is the
       charge at that port against the event once the line is inside its settling band. No
       testbench probes a device inside buffer_core.
     - settle on the extracted core
   * - RW-1
     - Falling 16-column step at ss_3v6_m40 (7.92 us): after the slew A2 goes on sinking 10
       to 20 uA past the tap until its clamp returns at 5.3 us, and every event at 4 and 16
       columns ends 17 to 51 mV past the tap at every corner. A2 turns on 0.6 to 0.8 us after
       the event at the cold corners.
     - serious
     - Not mended. Each output gate holds 6 to 7 pC on its Miller capacitor at the end of an
       action, which reaches the line either slowly through the mirror diode (the lingering
       current) or at once when the clamp returns (a kick of 13 mV at 16 columns and 40 to
       100 mV at 1 to 4 columns). Three recorded attempts (a tracking pull on each gate, a
       zero-resistor switch that keeps the charge off the line, limited clamp copies) each
       traded the overshoot against settle_time, the loop margin or a solvable operating
       point (doc/failures.md). The settle testbench prints overshoot_mv for every event and
       overshoot_loaded_mv for the events at 4 and 16 columns, which the project row
       overshoot_loaded holds at 5 mV. The row is open.
     - settle at every corner (overshoot_loaded 41.2 mV at ff_3v6_105 and 34.3 mV at tt, open; settle_time 7.75 us at ss_3v0_m40, met, CI run of
       8fbe7d7)
   * - RW-2
     - booster_phase_margin 27.8 degrees at ss_3v6_m40 sinking 10 uA at 16 columns, and no
       figure for A2's loop at 0.3 V or VDD/2.
     - serious
     - The stability testbench runs A2 at 0.3 V, VDD/2 and VDD-0.3 V, both directions, at
       10 uA, 100 uA and 1.5 mA (A2 carries 1.5 mA at every level), 0 to 16 columns, 159
       cases a corner from seven scratch solves. The three levels showed 14.4 degrees at VDD/2,
       where both ranges of a half add. The folded paths now put their gain in the first
       mirror (x4, then x3 through a 1 um mirror), so their middle node carries four times the
       excess, and the single-fold mirrors that add to them near VDD/2 are x10 and x9 instead
       of x15.6 and x12. The worst case went from 27.8 to 55.6 degrees at VDD-0.3 V and from
       17.7 to 48.1 at VDD/2 (ss_3v6_m40). A step further met the row there but left
       settle_time at 7.996 us, so it was not kept. The row is open.
     - stability at every corner (booster_pm_deg 48.1 degrees at ss_3v6_m40, 59.8 to 66.7 at the other corners, CI run of 8fbe7d7); the steps in
       doc/failures.md (signoff sim stability at ss_3v6_m40)
   * - RW-3
     - A2's port carries 4 to 76 pC against every full-scale step while the line slews, which
       booster_opposite_charge does not count.
     - moderate
     - The settle testbench prints slewing_opposite_charge_pc for every event, from the event
       to the column's first entry into its band, and the README reports it. It is the current
       of the idle half's Miller capacitor, whose plate the clamp holds at the rail. It was not
       reduced, since the capacitor is the dominant pole of A2's loop at 0 columns and RW-2
       left no margin to give.
     - settle at every corner (slewing_opposite_charge_pc up to 77.8 pC at ss_3v6_m40 and 58 to 64 pC on the 0-column steps at tt, CI run of 8fbe7d7)
   * - RW-4
     - A2's 10 uA loop is judged without mismatch and not at ff with 3.6 V and -40 C.
     - moderate
     - `make booster-seeds` runs A2's 10 uA cases at every level and column count over 30
       seeds at tt and ss_3v6_m40 and lists the failing seeds in doc/booster_seeds.md. A2's
       loop misses badly under mismatch at ss_3v6_m40, which is on the open list. The
       crossings run the stability testbench at ff_3v6_m40. There A1's loop at VDD-0.3 V has
       a negative DC loop gain, so that crossing has no phase_margin figure, and A2 reads 6.0
       degrees at VDD/2 (on the circuit before the mirror change). Both are on the open list.
     - booster-seeds on a366a22 (6 of 30 seeds under 50 degrees at tt, worst 33.9; 25 of 30
       at ss_3v6_m40, worst 9.3; open); crossings (doc/crossings.md)
   * - RW-5
     - A steady load of more than about V_dz/Rz at OUT holds A2 in its region of least
       margin.
     - moderate
     - The steady_load testbench steps the tap with 20 uA sourced into OUT and with 20 uA sunk,
       at 16 and 0 columns, and prints ripple_mv (column end, peak to peak from 10 to 12 us
       after each step), which the project row steady_load_ripple holds at 1 mV at tt and
       ss_3v6_m40. At 20 uA sourced the sink half switches on and off with a period of about
       11 us. The ripple holds at 10 uA and at 60 uA and above at tt, and the datasheet gives
       that band. The row is open.
     - steady_load at tt and ss_3v6_m40 (ripple_mv 9.44 mV at tt and 5.25 mV at ss_3v6_m40, open, CI run of 8fbe7d7)
   * - RW-6
     - The .ci/run of 5b4f815 took 58 minutes and 326 CPU minutes on another 8-core machine
       and ended SIGNOFF FAIL, since the stability testbench passed signoff's 30-minute limit
       for one command at tt, ss_3v0_m40 and ss_3v6_m40. On the developers' machine the same
       runs take 13 to 15 minutes.
     - serious
     - Each of the 87 cases a corner was solved from scratch by dynamic gmin stepping, about
       9 s of a 10 s case. The testbench now solves the first case of each of its nine groups
       (a tap level for A1, a target current for A2) from scratch and starts the other cases
       of the group from that point's nodesets, which ngspice finishes by Newton iteration in
       about 1 s a case, the AC sweep included. A case whose Newton iteration fails goes on to
       gmin stepping, whose first step still holds the nodesets, and is printed (eight A1
       cases at level 3 of ss_3v6_m40). All 87 cases at tt, ss_3v0_m40 and ss_3v6_m40 give
       the phase margins of the old testbench within 3e-5 degrees, those eight within 1.1e-7
       (signoff sim of both versions, extracted core), and a corner takes 3.5 to 5 minutes
       instead of 12.5 to 15. The groups
       stay in one command, because signoff takes each row's figure from the one testbench of
       that name and refuses two testbenches of one name. The idle testbench ramps between its
       levels and takes steps of up to 200 ns between events, which moves booster_ua by at
       most 0.1 % (signoff sim idle of both versions at tt, ss_3v0_m40 and ff_3v6_105,
       extracted core). The whole .ci/run of 851d99c in a clean
       clone with an empty HOME took 17.8 minutes and 123 CPU minutes on the session's 8-core
       machine, the longest run 292 s (stability at ss_3v6_m40). Every figure of the results
       table came out as the README gave it from the run of 762c2f5, but A2's margin at tt,
       51.1 degrees against 51.2, which the old testbench also gives on 5b4f815 (51.105,
       signoff sim tt).
     - one whole CI run, timed (doc/ci_time.md)
