Design review
=============

The plan was reviewed twice before the circuits were drawn up, by reading and arithmetic
only. Each finding below is kept with its failing case, its severity, what was done about it
and the run that covers it. Findings DR-1 to DR-9 come from the first review and R2-1 and
R2-2 from the second. Figures quoted here are from schematic runs of this project, named by
testbench and corner.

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
       The model that takes min(SR_A1, I_A2/C_L) is not built yet.
     - settle at all five corners (function_typical met at 7.55 us; settle_time open, the
       rising 16-column step does not settle in 14 us at ss_3v0_m40 and ss_3v6_m40)
   * - DR-2
     - Breaking A2's loop at its sense input leaves a second, positive loop closed through Rz
       and A1OUT, and reads a good margin on a ringing buffer.
     - serious
     - A2's output drains have their own port A2OUT in ilmrefbuffer_open. The stability
       testbench breaks A2's loop there by Tian's method, so every A2 loop passes the break.
     - stability: booster_pm_deg (open: the testbench does not complete yet)
   * - DR-3
     - At 0 and 1 column A2 fires on a small step and overshoots past the opposite threshold,
       so that the other half wakes and a limit cycle follows.
     - serious
     - A2 is proportional beyond its dead zone, with a Miller capacitor from A2OUT to each
       output gate as its dominant pole, cross clamps and idle clamps on the idle half. The
       settle testbench runs 0, 1, 4 and 16 columns and reads the drain current of A2's idle
       output device after every event (opposite_charge_pc, limit 1 pC). The idle testbench
       turns SEL off to leave 0 columns.
     - settle (booster_opposite_charge, 0.12 pC worst), idle; stability (booster_pm_deg at 0
       to 16 columns) is open, the testbench does not complete yet
   * - DR-4
     - The trimmed offset over 30 seeds passes at the median but not at 3 sigma.
     - moderate
     - Input pairs of 200 um2 (NMOS) and 100 um2 (PMOS) per device. The trim testbench runs
       the production routine on 30 seeds.
     - trim: trimmed_mv, held_mv, range_margin_mv (open: no seed completes yet)
   * - DR-5
     - Unequal slope factors give the NMOS pair more gm than the PMOS pair, which costs phase
       margin at the top of the range and shrinks the trim step there.
     - moderate
     - The NMOS tail is 7/9 of the PMOS tail (the measured n_N/n_P). The stability testbench
       runs A1's loop at 0.3 V, at the current-switch point and at VDD-0.3 V.
     - stability: pm_deg at three levels (open: the testbench does not complete yet)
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
     - Not built yet. The core is not drawn yet. Once it is, settle and stability must run
       on the extracted buffer_core with schematic bias, trim DAC and switches at all five
       corners as binding rows, and the CI time table must carry the extra runs.
     - pending (extracted_rows)
