Design review
=============

The plan of quasibandgap was reviewed before design work by reviewers who had only the specification, its limits and the plan. They worked concrete cases through it by reading and calculation against the kit's npn13G2, rhigh and MOS data, and reported only faults they could show. The plan was fixed before the first circuit. A second reading of the plan added two cases (DR8 and DR9). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Typical, 27 C. The plan took VBE1 = 0.67 V, but the kit's npn13G2 gives about 0.59 V at the planned current, so VREF came out near 0.563 V, beyond the top trim code, with a box TC near 125 ppm/C.
     - Design point restated from the kit's law (VBE1 0.69, 0.58 and 0.48 V at -40, 27 and 85 C), R2/R1 = 288/18 units and R3 tap 168 units at code 1000, both set on the TC bench at typical.
     - rows vref_typical, vref_corners, tc
   * - DR2
     - serious
     - Core loop at slow_cold with a weak-inversion mirror: the second-stage pole sat at the crossover, and the path through node A adds a right-half-plane zero, for 24 to 33 deg of margin.
     - Strong-inversion mirror (10/25 um units), compensation checked at slow_cold with the real PG load, node-A capacitor that keeps the node-A time constant above node B's.
     - row loop_phase_margin at every corner
   * - DR3
     - serious
     - Start-up at slow_cold with a 2 mV adverse offset: a release at 30 % of I_M leaves the core in the dead zone, held there by the op-amp near VREF = 0.18 V. Rows without mismatch would not see it.
     - The start-up senses copies of the Q1 junction current (eight npn13G2 on node A) and keeps pulling PG down until they outrun a 25 to 35 nA pull-up.
     - rows startup and wakeup, project row wakeup_mismatch (30 samples at typical and slow_cold)
   * - DR4
     - serious
     - Power-down at fast_hot: long-L NMOS devices have the lowest threshold in this kit, so a long sink with VDD across it leaks of order 100 nA.
     - Minimum-L NMOS footers and pull-downs, 1 um PMOS headers (a minimum-L PMOS leaks 4 nA/um at fast_hot), every path that holds VDD in power-down switched.
     - row powerdown_current at fast_hot
   * - DR5
     - serious
     - VREF spread at typical: weak-inversion mirror units of 60 um2, an offset gain of 3.8, and missing terms gave 4.25 % at 3 sigma.
     - Mirror in strong inversion with 250 um2 units (10/25 um, widened for headroom at 1.08 V), Q1 of 32 instances, input pair of 160 um2 each, resistor units of 24 um2 whose ratios average over many units.
     - row vref_spread (30 samples); 300 samples by ``make spread300``
   * - DR6
     - moderate
     - Trim at an untrimmed error of -4.5 % with 0.58 % steps left 0.35 % after the top code, more than half a step. The plan's additive arithmetic was wrong.
     - Multiplicative coverage, R3 built from identical units so that each step is a count ratio at every corner.
     - rows trim_step, trim_cover
   * - DR7
     - moderate
     - Typical over -40 to 85 C: M4's drain sits at 0.6 V while M2's moves from 0.69 to 0.48 V. With an Early voltage of 20 V this moves VREF by 6 mV, more than the whole box at 50 ppm/C.
     - Mirror L of 25 um, which gives an Early voltage of 80 to 120 V over the corners (scratch gds runs of one unit).
     - row tc at every corner
   * - DR8
     - serious
     - The wake-up row timed settling to VREF's own final value. A core that stays off after PD falls reads 0 V and counts as settled at once, and one stuck at half current passes too.
     - The wakeup bench runs, sleeps and wakes. The value before sleep is the final value, VREF must fall below 0.1 V in sleep, and the run fails unless VREF returns to within 0.5 % of the value before sleep.
     - row wakeup, project row wakeup_mismatch, planted fault startup_weak_kick (the kick's node-A injection drawn 3/5 um instead of 18/5 um, which wakes the core in 29.6 us at slow_cold and 18.4 us at typical on the schematic, while the 10 ms startup row passes), tests of ``qbg.wakeup``
   * - DR9
     - moderate
     - The coverage formula measured the error from V_mid, half a step below the untrimmed code 1000. A die at -4.4 % at code 1000 is left 0.42 % low by the top code, more than half a step, while the formula reported 4.57 % coverage.
     - The tap order is reversed so that code 1000 selects 168 of 176 units, and the coverage formula uses V(1000) in both ratios. From the unit counts, the string covers 4.83 % low and 4.66 % high, with a step of 0.595 %.
     - rows trim_step, trim_cover, project row trim_cover_low (the side of the case), tests of ``qbg.trim``

Revision after the first circuit
--------------------------------

The first circuit met most rows at its three corners on the schematic. A review of it before the core was drawn reported seven faults, each with a case that it could show. The fixes below are in the design, and the last column names the run or check that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV1
     - serious
     - Typical, PD falls: the start-up kick pulled PG to 0.38 V, 0.23 V below its operating value, M4 drove T0 to 1.16 V and VREF peaked at 1.16 V, then the core loop rang before it settled at 15 us. A 20 us supply ramp with PD low gave 1.05 V, with the buffer running before its bias was complete. The wake-up row times settling only, so it passed.
     - The kick sinks at most eight replica currents from PG and fades as PG reaches a replica of the operating point, node A is fed while the kick acts so that the op-amp does not wind up, and the buffer is held inside itself (N1 high, tail off, output low) by a timer that counts only while the core carries current. VREF now peaks at 0.600 to 0.623 V after PD falls and on the supply ramp (wakeup and powerup benches, schematic, every corner).
     - project rows wakeup_peak and powerup_peak at every corner, rows wakeup and wakeup_mismatch, planted fault startup_weak_kick
   * - RV2
     - serious
     - fast_hot: no loop or buffer margin was measured, because Newton never declares convergence with hbt_bcs at 85 C and AC after the transient fallback is wrong. Nodesets picked by the supply voltage also stopped Newton at slow_cold and 1.32 V.
     - Both loop gains are measured in a transient at every corner, from sine tones injected by voltage and by current at the loop cut (Tian's method), each response taken from its products with sine and cosine over whole periods. It agrees with the AC analysis within 0.12 deg at typical and slow_cold on the extracted core (runs/tian.txt). The supply-keyed nodesets are gone, and each operating-point deck takes its guesses from its own power-up transient.
     - rows loop_phase_margin and buffer_phase_margin at every corner, ``make tian``, tests of ``qbg.phasor``, crossings run
   * - RV3
     - serious
     - Line regulation at fast_hot, 5.39 mV/V: the ratio I(M4) / I(M2) carried about 1.1 mV of the 1.29 mV, because M4 sat near the edge of saturation with T0 0.14 V above node B.
     - Every mirror output has the same low-voltage cascode, and the mirror is drawn in half units of 9/25 um (1.8 times the old width a unit). The ratio now changes by 0.005 % from 1.08 to 1.32 V, and the line bench gives 2.48 mV/V at fast_hot.
     - row line_regulation at every corner, crossings run
   * - RV4
     - serious
     - Wake-up with 30 mismatch samples: 0.5 V of PG swing times 12 pF over the 0.45 uA tail is 13 us of Miller slew against the 6 us budgeted, and a wider mirror compensated by a larger Cc would have given 20 to 22 us.
     - The cascoded mirror is compensated without a larger Cc (still 12 pF). The bounded kick now moves PG, so the op-amp only trims it, and wake-up settles in 12.8 us at typical and 15.4 us at slow_cold, 16.1 us for the worst of 30 samples (wakeup bench, schematic). The Miller slew itself is still about 16 us, over its 10 us cap, and stays in signoff/pending.
     - rows wakeup and wakeup_mismatch; the Miller slew cap is open
   * - RV5
     - moderate
     - The mirror row as planned (M1 3, M2 1, M3 2, M4 1 units, a half-unit bias, the header) could not be common-centroid.
     - Half units, M1 6, M2 2, M3 4, M4 2 and the buffer bias 1 at the centre, 15 slots in a mirrored order with dummies at both ends, the cascodes in their own row in the same order, the header outside the rows.
     - LVS of qbg_core, core_vcore on the extracted core, layout tests of the mirror
   * - RV6
     - moderate
     - Resistor strings interleaved by columns would have made a 2 by 361 array, about 1.4 mm long.
     - One two-dimensional array of 17 by 44 units in a ring of dummies, 152 by 193 um, each string split into two halves placed point-symmetric about the centre.
     - layout tests of the resistor array, drawn area, unit count of the extracted core
   * - RV7
     - moderate
     - LVS merges series resistors and accepts 1 %, so R2B drawn 2 units short or one R3 segment unit missing would pass it while moving the TC by about 9 ppm/C or VREF by 0.6 %.
     - The project's own count of the rhigh units of every string and tap segment in the extracted netlist, compared exactly with the netlist writer's counts, and a 'tool:' row in signoff/pending for what LVS cannot see.
     - ``make layoutcheck`` in CI, tests of ``qbg.unitcount``

Review of the drawn core and the error model
--------------------------------------------

The circuit, the drawn core and the error model were read again after the core was drawn, when every row of the specification was met. The netlists were read beside wake-up and power-up waveforms at the corners, and the error model with mutations applied to a copy. Each finding below was kept only after it was checked against a run or a file. The last column gives whether the fix is in the design yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 24 22 9

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - CR1
     - serious
     - fast_hot, PD falls: the op-amp's second stage pulls against the kick (D2 near 0.89 V), so PG stands at 0.860 V, against 0.817 V in operation, when the kick lets go. VCORE dips from 0.581 to 0.447 V, and most of the 12.9 us wake-up is the recovery from that dip.
     - The op-amp is held neutral (D2 tied to D1) while the kick acts, and the kick's replica lands PG near its final value. The buffer is held through a count that starts when the kick lets go and is released onto a ramp, so what is left of the recovery does not reach VREF (design note on the wake-up and the output hold).
     - project rows wakeup_overshoot, powerup_overshoot and vcore_hold (wakeup and powerup benches), rows wakeup and wakeup_mismatch
     - fixed
   * - CR2
     - serious
     - fast_hot: the buffer's hold timer is charged by a copy of IB, so it ends earliest where the loop is slowest, 3.8 us after PD falls and at the bottom of the dip. VREF overshoots its final value by 1.9 %, and by 3.7 % in one mismatch sample. After a PD pulse of 200 ns the partly discharged core is overdriven and the buffer is released into it.
     - One count in qbg_pdctl, from the start-up's release, charged by a long PMOS with VDD across its gate, 5.8 to 6.8 us at the three corners. Every PD pulse, however short, is stretched to an internal power-down of about 1 us that discharges nodes A and B and re-arms the start-up and the count.
     - project rows wakeup_overshoot and powerup_overshoot and the rows of the pdpulse bench (50 ns to 10 us), at every corner
     - fixed
   * - CR3
     - serious
     - slow_cold, -30 C, 1.20 V: the operating point of the model's buffer block came from the transient fallback, and the model took an offset of -2.64 mV from it. The predicted VREF was 2.6 mV off, and the model's grid record gave a line regulation of 9.56 mV/V.
     - Block runs whose operating point did not converge are refused, and every term is bounded and smooth over temperature.
     - tests of the refusal and of the bounds in tests/test_model.py, model bench at every corner
     - fixed
   * - CR4
     - serious
     - A flipped sign of the buffer offset, an inverted M4 ratio error, a tap one unit low and a halved unit resistance each passed all 370 tests, because the core's tests used no offsets and exact ratios.
     - Known-answer tests with non-zero terms of both signs.
     - known-answer tests in tests/test_model.py, each of the listed mutations failing a test in runs/model_mutations.txt
     - fixed
   * - CR5
     - moderate
     - fast_hot: the model gives 0.75 mV/V of line regulation, against 2.98 mV/V from the transistors (line bench).
     - The missing term is found and modelled.
     - project row model_line (model bench, every corner)
     - fixed

Review of the third revision: the wake-up and loss of supply
-----------------------------------------------------------

The landed circuit was read again after the wake-up repair had been built and taken back: its stopped power-up transients were traced to the repair's own release edge, and supply dips were found to replay the short PD pulse. The revision that followed was read by one reviewer with the specification, the locked rows, the plan, the netlists and the design note on the wake-up, by reading and calculation, and each finding was checked against the netlists and the recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 24 22 9

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - WR1
     - serious
     - A count long enough for the fast_hot core (VCORE 1.4 % high 10 us after PD falls, about 11 us of count) is about 10 us at slow_cold, where the wake-up took 18.5 us and the worst sample would pass 20 us.
     - The count is 5.8 to 6.8 us at the three corners. The buffer follows a release ramp after the count, slow enough that it reaches VCORE after the fast_hot core's swing. The faster loop at fast_hot that was tried is in the design note, with why it was not kept.
     - rows wakeup and wakeup_mismatch, project rows wakeup_overshoot and vcore_hold
     - fixed
   * - WR2
     - not kept
     - The reviewer read a count that drives its current into its clamp all through power-down. In the built repair that PMOS has its gate on PD_BUF and a series PMOS on the kick signal, so it is off whenever the count is held.
     - None needed. The count, the one-shot and the release ramp are in the leakage table of the design note on the power-down leakage.
     - row powerdown_current
     - not a fault
   * - WR3
     - serious
     - A PD pulse shorter than about 0.5 us re-arms the precharge and the count but leaves node A charged, so the next kick is cut short; the repair gave 7.5 % overshoot after 50 ns at fast_hot.
     - Any PD pulse starts an internal power-down of about 1 us (the one-shot YD in qbg_pdctl), which discharges nodes A and B through two short NMOS in series each and sets the op-amp neutral. Node F is left to its resistor, because it is not a port of the drawn core.
     - project rows pdpulse_settle and pdpulse_overshoot at pulses of 50 ns, 0.5, 1, 2 and 10 us
     - fixed
   * - WR4
     - serious
     - At slow_cold the core's mirror leaves saturation below about 0.97 V; a detector tripping at 0.9 V would leave the hold released through a dip to 0.92 V.
     - The supply detector qbg_por holds the count while it reads low, and its trip after the release starts the one-shot. A bench dips the supply while the macro runs.
     - project rows brownout_settle and brownout_overshoot (brownout bench)
     - see signoff/pending
   * - WR5
     - serious
     - A programmed die whose TRIM pins read another code would step the tree at the release if the fuse read were latched at the hold's end.
     - Not built yet: the fuse trim is later work. The count's ramp TM is the hold's side of an early latch point.
     - the fuse trim's rows, when built
     - open
   * - WR6
     - moderate
     - PD2 falling while the macro runs would switch the second buffer on with a 10 ns edge and no hold.
     - Not built yet: the second output is later work. The release ramp RB and the follower release of the buffer are the pattern for it.
     - the second output's rows, when built
     - open
   * - WR7
     - moderate
     - A 0.05 us cap on every power-up transient puts about 200,000 steps on the 10 ms ramp.
     - The short transients that power up, release, pulse or dip, and the whole-macro power-ups of the tc and model benches, have a largest step of 0.05 us. The 10 ms ramp keeps its 2 us step, checked against 0.05 us on a 1 ms ramp at each corner.
     - runs/startupstep.txt (make startupstep)
     - see signoff/pending
