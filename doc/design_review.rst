Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner
and by recomputing its budgets. Each finding below held for the plan and was fixed there. The
last column names the bench or run that covers it. A second reading of the plan added four cases,
listed after the first twelve, a reading of the first cut's netlists added seven more, a reading of
the two-phase test state eight more, and a reading of the drawn core eight more.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the latch forced and both ramps clamped to VSS, the ramps sit at a few tens of
       millivolts and a DAC of unit instances fills the fault list with faults that move no node.
       The expected coverage is 4 to 25% against 50%.
     - serious
     - The fault list is the core's. DAC groups are single scaled devices. Test mode charges ramp A
       into a res_high_po test load, so one ratiometric node sees the capacitor, the switches and
       the comparator inputs. The comparator and clock outputs feed that node through 400 kohm.
     - ``faultscan`` bench (``coverage_typical``) and its node ranking in ``build/faultscan``
   * - 2
     - With equal fixed parts of 160 units and a fixed comparator delay, code 0 at ff_hot reaches
       only 4.4% below 8 MHz against the 5% margin.
     - serious
     - Fixed parts near 145 units, set from the simulated spread at codes 0, 32 and 63, with the
       typical code placed for equal margins at the two extreme corners.
     - ``trim`` bench (``trim_coverage``) at every corner
   * - 3
     - Both poly bodies and the comparator delay lower the frequency when hot. The signed sum at
       ss, 85 C and 1.62 V is about -3.8% against 3.5%.
     - serious
     - Head-dominated res_high_po segments in the string, a res_generic_po share, and a threshold
       ladder whose upper leg is res_generic_po, so the threshold falls when hot.
     - ``benches/res_tempco.sp`` element sweeps, ``drift`` bench at every corner
   * - 4
     - PG rests at VDD and the DAC gate must then slew, so the first good edge at ss_cold comes
       2.2 to 3.1 us after enable.
     - serious
     - PG and PD are parked near their operating voltages while disabled, and the DAC is a few
       scaled devices.
     - ``startup`` bench at every corner, ss_cold included
   * - 5
     - A switch passing 1.0 V at the top of the checker ladder is nearly off at 1.62 V and -40 C,
       so the taps fall and FLAG rises on a good part.
     - serious
     - The ladder switch is an NMOS at the foot, driven to VDD.
     - ``bist`` bench at ss_cold, 30 seeds
   * - 6
     - Five-transistor stages with pfet_01v8 loads leave the input pair without headroom at
       ss_cold.
     - serious
     - pfet_01v8_lvt loads in the converter, and PMOS low-Vt input pairs in the comparators.
     - ``loop`` and ``trim`` benches at ss_cold
   * - 7
     - Plain Miller compensation puts the right-half-plane zero below crossover.
     - moderate
     - Nulling resistor in series with the Miller capacitor, sized at ss_cold.
     - ``loop`` bench at every corner
   * - 8
     - DONE dropped the searched code, so the clock returned to TRIM_IN.
     - moderate
     - The searched code stays on the DAC after DONE until TRIM_START or RST_N.
     - ``search`` bench
   * - 9
     - A search started right after EN, left by a mode change or run with a slow reference
       misreads its count.
     - moderate
     - First window 2 us after TRIM_START, abort without DONE on EN low, TEST high, a saturated
       count or a lost reference, and a saturating counter.
     - logic bench, not built yet (listed in ``signoff/pending``)
   * - 10
     - One constant delay misses the 0.3% model agreement, because the comparator delay depends
       on the ramp slope.
     - moderate
     - Delay fitted as a function of slope from comparator runs on three slopes.
     - ``model_agreement``, not built yet (listed in ``signoff/pending``)
   * - 11
     - The supply budget missed the DAC diode side, and an uncascoded bias mirror adds about
       0.9% of supply drift.
     - moderate
     - Budget re-summed, cascoded mirror and DAC output.
     - ``supply`` and ``drift`` benches
   * - 12
     - A DAC of unit instances makes one search corner take 8 to 27 minutes.
     - moderate
     - DAC built from a few scaled devices, and the search bench timed at one corner before it
       was committed.
     - CI wall time printed by ``.ci/run``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A test load slightly above the string's value puts both ramps above threshold in test
       mode. A NOR latch then holds both outputs low, both ramps charge to VDD when TEST falls,
       and CLK never starts.
     - serious
     - The latch is set-dominant, so ramp A is discharged whenever both comparators are high.
       Test mode resets the latch and holds ramp B discharged, and the test node sits near 0.6 of
       the threshold.
     - ``startup`` bench: the project's row ``restart_after_test`` (``test_exit_edge_us``) and
       the supply ramp with EN high
   * - 14
     - In a static test state no single node sees half of the core's faults, because the
       comparator and latch outputs are hidden from the ramp node.
     - serious
     - Two complementary test phases, selected by PHASE (TRIM_IN0) while TEST is high, with the
       idle ramp pulled to VDD so that each comparator is read at both output levels, the
       comparator that watches the loaded ramp masked from the latch, outputs that are low in each
       phase fed into the test node, and 1 Mohm loads on the logic nodes. The count below gives
       56.4% at tt.
     - ``faultscan`` bench (``coverage_typical``, ``margin_coverage_pct``)
   * - 15
     - The 31 to 32 code step of the DAC can be negative or 2.5% with a 5% unit mismatch, and no
       bench runs the DAC with mismatch.
     - serious
     - The trim bench sweeps the 64 codes with 10 fixed mismatch seeds and prints the worst
       steps, held by the project's rows ``trim_monotonic_mismatch`` (met) and
       ``trim_step_mismatch`` (1.36% at tt against 0.9%, open).
     - ``trim`` bench (``min_step_mismatch_pct``, ``max_step_mismatch_pct``)
   * - 16
     - Trimmed frequency and drift bind the extracted core, but a schematic run can pass them
       while the drawn core misses.
     - moderate
     - These two rows stay open until the core is drawn and extracted. The range and step rows
       stay on the schematic.
     - ``signoff/pending`` rows for the drawn core

Third review
------------

Held on the first cut's netlists and failure notes, partly by re-running them at corners and
faults that CI does not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Gate opens, capacitor opens and test-load segment shorts never show at DC, and in one static
       state a gate device shows at most half of its faults, so one state cannot reach 55%.
     - serious
     - The two-phase state counted below, built after its count and confirmed by the scan at tt,
       ss_cold and ff_hot.
     - ``faultscan`` bench at every corner, the count below
   * - 18
     - The whole core's ground return cannot be the sensed current: 60 uA into the 65.7 kohm test
       load is about 4 V.
     - serious
     - No return is summed. Discharge, capacitors and logic stay on VSS. Only the charging current
       and the small feeds of outputs that are low in each phase reach the test node.
     - ``faultscan``, ``startup`` and ``drift`` benches
   * - 19
     - A tail's gate-source short puts PB at VDD, the checker's comparators lose their bias and
       FLAG reads a pass.
     - serious
     - The checker's comparators drive pass signals that PB-fed sources hold high against
       700 kohm pull-downs, and FLAG is asserted unless both pass, so a lost bias reads as a flag.
     - ``failsafe`` bench, the project's row ``checker_failsafe``
   * - 20
     - A lost comparator feed put the test node 1 mV past the upper tap, while the fault-free node
       spreads by about 25 mV over mismatch.
     - serious
     - The scan prints, beside the coverage, the share of faults that land at least 25 mV outside
       the window (55.6% at tt). The feeds of the loaded ramp's comparator became 50 kohm sinks, so
       a flipped comparator pulls the node far below the window.
     - ``faultscan`` bench (``margin_coverage_pct``)
   * - 21
     - The kit's corner shift depends on a device's finger count, so the binary DAC's carries step
       further at the skewed corners.
     - serious
     - Switched groups and fixed parts built as copies of one unit-wide device (``m=`` with a
       matching ``mult=``), so every DAC device takes the unit's corner shift, and the ramp
       capacitors re-centred.
     - ``trim`` bench at every corner, crossings at sf and fs
   * - 22
     - The step row with mismatch is out of reach by area.
     - moderate
     - Three recorded attempts; the row stays unmet with its best figure and the trimmed error that
       the worst step allows.
     - ``trim`` bench (``trimmed_error_bound_pct``)
   * - 23
     - A second phase doubles the scan.
     - moderate
     - The second phase runs only on the faults that the first one missed, and failed operating
       points are retried by count, at most 24 power-up transients a phase.
     - CI wall time and CPU time printed by ``.ci/run``

Fourth review
-------------

A reading of the two-phase test state, its count and the checker, with three short runs where
reading could not settle a case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With KLU in the scan's sessions, the fault-free operating point fails in the
       HSPICE-compatible mode, and about half of the faulty ones with it, so the scan gives no
       count.
     - serious
     - KLU removed from the sessions. A session whose fault-free solution fails ends the scan with
       an error.
     - ``faultscan`` bench at every corner
   * - 25
     - Moving the window to the fault-free spread of the 36-segment load left 14 lost-feed faults
       at 0.346 to 0.348 V, inside the spread, so they flag in some parts only.
     - serious
     - Feeds of about 200 kohm and a 57-segment load, so that a lost feed lifts the node about
       0.1 V. The count below is on this list.
     - ``faultscan`` bench (``margin_coverage_pct``), ``bist`` bench
   * - 26
     - With one test-load segment open the test state is not static. Comparator a and its sink
       hold the node at the threshold and CMPA swings from rail to rail.
     - minor
     - None needed. The node stays far above the upper tap and FLAG stays high, so the detection
       holds. The note on the scan at ss_cold says so.
     - ``faultscan`` bench, power-up transients read by FLAG
   * - 27
     - With CHK_EN low, its pin open or its inverter failed, FLAG is held low and reads as a pass.
     - serious
     - The procedure reads FLAG first with EN low, where the converter parks PB at VDD and a live
       checker must flag.
     - ``failsafe`` bench, the project's row ``checker_alive``
   * - 28
     - The procedure gave no wait before FLAG is read.
     - moderate
     - The procedure reads FLAG 3 us after test entry and after each change of TRIM_IN0, as
       ``bist`` does.
     - ``bist`` bench
   * - 29
     - With EN, TEST and CHK_EN low the macro draws 43 uA, about 18 uA of it through the logic
       test loads.
     - moderate
     - Not fixed then, because the specification sets no current with EN low. Fixed under findings
       33 and 34: the holds conduct only with TEST high.
     - ``supply`` bench, the project's row ``disabled_current``
   * - 30
     - At a change of TRIM_IN0, ``testb_n`` leads ``testa`` by one gate, so VDD reaches the test
       node briefly through ``xpull_a`` and ``xtest_sw``.
     - minor
     - None needed. The glitch ends within a gate delay, and FLAG is read 3 us later.
     - ``bist`` bench
   * - 31
     - A bias fault that leaves PB with less than about 1.3 uA puts the checker's pass signals
       near mid-rail, so FLAG is undefined.
     - minor
     - None. Such a fault is counted as detected only when FLAG reads steadily high.
     - ``faultscan`` bench

The review also found no fault counted from a node that the checker does not read, no positive
loop through the loaded ramp, and the phase decode, masking, pull-ups, feeds and sinks as the
table below gives them.

Fifth review
------------

Held on the drawn and extracted core, its netlists and failure notes, partly by runs outside CI:
oscillator runs over mismatch seeds on the schematic and on the extracted core, drift over seeds,
the current with EN low and re-injected faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Mismatch spreads the untrimmed frequency (sigma 5.8% at tt) past the trim's spare reach (5.57% at
       ff_hot and 6.48% at ss_cold). One seed puts code 0 at 8.417 MHz at ff_hot and another code 63 at
       7.682 MHz at ss_cold, so those parts cannot be trimmed.
     - serious
     - Comparator pair and loads and the converter's copy and mirror sized for matching, ramp
       capacitors re-centred on the re-extracted core. The sigma at tt is 1.73% on the extracted core.
     - ``trim_reach_up_mismatch`` and ``trim_reach_down_mismatch``, 10 seeds each; failure notes,
       Spread over mismatch
   * - 33
     - With EN low the macro draws 43.2 uA (30.2 uA with TRIM_IN0 high).
     - serious
     - Series switch on the converter's copy, parking replicas at a twelfth and a twentieth of their
       current, test holds that conduct only with TEST high.
     - ``disabled_current``, every pin counted; ``first_edge`` and ``bias_startup``
   * - 34
     - The 16 hold loads draw current, slow code 32 and fill two-thirds of the core in normal operation.
     - serious
     - Low-vt nmos holds gated by TEST in place of the resistors, chosen by a count of three
       arrangements (table below); the latch shrank from 150.4 to 50.7 um in height.
     - ``coverage_typical``, ``supply_current`` at both PHASE levels, ``disabled_current``
   * - 35
     - Both trim ends at two corners over 10 seeds is 40 oscillator runs, more than the CPU budget holds.
     - serious
     - One row a corner at the end that binds there (code 63 at ss_cold, code 0 at ff_hot), one seed a
       sample, one run each, 20 runs in all.
     - CI CPU time printed by ``.ci/run``
   * - 36
     - A larger comparator moves the half period and the trim's centre.
     - serious
     - Ramp capacitors re-centred for equal reach at ss_cold and ff_hot after the comparator and the
       latch were final, 21.05 um a side, on one extraction round before CI.
     - ``core_half_period``, ``trim_coverage``
   * - 37
     - Drift widens over mismatch (-2.05% for one seed at ss, -40 C, 1.62 V against -1.17% nominal).
     - moderate
     - Recorded outside CI over 10 seeds at the four ends of each corner: -1.56 to +1.66%.
     - failure notes, Drift over mismatch
   * - 38
     - Size comments that the kit's model contradicts: hold loads, fail-safe pull-downs, feeds, the
       checker's header drop.
     - moderate
     - Comments corrected (holds replaced, pull-downs about 470 kohm, feeds about 134 kohm), the header's
       drop measured at 13.5 to 14.3 mV.
     - reading; failure notes, Checker header and pull-downs
   * - 39
     - A 10 Mohm open into a 1 pF ramp takes about 10 us to settle, so the scan's DC verdict and a
       tester's read 2 us after test entry can differ (seen only in the safe direction).
     - moderate
     - Noted. The procedure states its read times.
     - the self-test procedure in ``README.md``
   * - 40
     - The README's results predated the repairs, so its drift read at most +0.20% where CI now gives
       +1.35% (ff_hot, -40 C, 1.98 V).
     - moderate
     - Results replaced by the table of the CI run of cb56fd4.
     - ``README.md``, Results

Self-test state and its count
-----------------------------

TEST forces code 32. PHASE selects which ramp is loaded, and the tester reads FLAG once in each
phase with the same window.

.. list-table::
   :header-rows: 1

   * - Node
     - Phase a (PHASE low)
     - Phase b (PHASE high)
   * - latch
     - reset by ``rst``, q low
     - set through qb by ``testb``, q high
   * - ramp a
     - steered, on the test load through ``xtest_sw``
     - discharge off, pulled to VDD by ``xpull_a``
   * - ramp b
     - discharge off, pulled to VDD by ``xpull_b``
     - steered, on the test load through ``xtest_swb``
   * - comparator a
     - low, masked from the latch, sinks the node through 40 kohm if it rises
     - high, its complement sn fed to the node
   * - comparator b
     - high, its complement fed to the node
     - low, masked from the latch, sinks the node through 40 kohm if it rises
   * - feeds into the node (134 kohm)
     - CLK, comparator b's complement
     - clk_n, sn
   * - test node
     - 0.299 V at tt
     - 0.303 V at tt

Each logic node has a hold to the line (PHASE, its complement, or VDD for the two discharge gates)
that sits at the node's other level in both phases, so a node left on a 10 Mohm open is pulled to
the wrong level. A hold is a low-vt nmos of 0.42/8 um (0.42/20 um on ``sa_n``, ``sb_n``, ``sn`` and
``clk_n``) whose gate is TEST, so it conducts in test mode only. It passes a high level to about
1.06 V at tt. The loaded ramp's comparator is masked from the latch because
a fault that lifts the loaded ramp past the threshold would otherwise flip the latch, discharge
the ramp and oscillate. A feed from that comparator's own output was tried first and closed a
loop through the ramp that held the node at 0.55 V on a fault-free power-up, so it became a sink.

The count is the scan of every core fault in phase a, then of the faults that phase a missed in
phase b, with the watched node read against the checker's taps (0.2541 and 0.3640 V at tt). The
per-fault table, with the node and FLAG in each phase, is written by the bench to
``build/signoff/.../faultscan/faults.txt``. By block, at tt, 27 C and 1.8 V, on the schematic
(``signoff sim signoff/thevix.toml faultscan --corner tt``, the circuit of commit a16380a). The
latch and reset row holds the set and reset gates, and the drive row the qbn, sa_n and sb_n gates,
the discharge nor gates and the discharge switches:

.. list-table::
   :header-rows: 1

   * - Block
     - Faults
     - Phase a
     - Phase b adds
     - Detected
     - 25 mV past the window
     - Gate and capacitor opens

   * - comparator a
     - 60
     - 22
     - 10
     - 32
     - 29
     - 10

   * - comparator b
     - 60
     - 17
     - 15
     - 32
     - 29
     - 10

   * - ramp capacitors
     - 4
     - 2
     - 0
     - 2
     - 2
     - 2

   * - steering switches
     - 12
     - 6
     - 4
     - 10
     - 10
     - 2

   * - test decode
     - 84
     - 34
     - 22
     - 56
     - 56
     - 14

   * - latch and reset
     - 144
     - 27
     - 38
     - 65
     - 65
     - 24

   * - switch and discharge drive
     - 108
     - 40
     - 23
     - 63
     - 59
     - 18

   * - clock buffer
     - 24
     - 12
     - 5
     - 17
     - 17
     - 4

   * - test switches and pulls
     - 24
     - 11
     - 5
     - 16
     - 16
     - 4

   * - feeds, sinks and comparator b's complement
     - 72
     - 29
     - 18
     - 47
     - 47
     - 10

   * - test holds
     - 96
     - 30
     - 16
     - 46
     - 46
     - 16

   * - test load segments
     - 114
     - 57
     - 0
     - 57
     - 57
     - 0

   * - total
     - 802
     - 287
     - 156
     - 443 (55.2%)
     - 433 (54.0%)
     - 114

The 16 test holds were resistors of 672 um until the switched holds were counted (Test holds that
conduct in test mode only, below). Those 32 faults gave 16 detections, and the 96 faults of the nmos
holds give 46. The ceiling is set by the 114 gate and capacitor opens, the 57 segment shorts and the
opens of the holds, which no DC level can show, and by the devices whose gates no phase changes:
each comparator's tail and gain-stage source (PB), its threshold input (VTH) and its disable pull-up
(EN), the latch's EN devices (``xrst_pa``, ``xrst_na``, ``xqbn_pb``, ``xqbn_nb``), the decode's
TEST devices (``xtan_pa``, ``xtan_na``, ``xtbn_pa``, ``xtbn_na``) and the holds, whose gate is TEST.
A device that is always on can show only its opens and gate shorts, and one that is always off only
its drain-source and gate shorts.

Test holds that conduct in test mode only
------------------------------------------

The 16 hold resistors drew current and slowed the clock in normal operation (finding 34). Each
arrangement that conducts in test mode only was counted by the fault scan on the schematic at tt
before one was drawn, with the rest of the core as it then stood, and the choice required 52% of the
arrangement's own list. Skipping the converter's and DAC's faults, the scan gave:

.. list-table::
   :header-rows: 1

   * - Holds
     - Faults
     - Detected
     - Coverage
     - 25 mV past the window
   * - res_high_po 0.35/672 um, always connected (before)
     - 738
     - 416
     - 56.37%
     - 55.42%
   * - the same resistors behind a minimum nmos switch on the node side, gate TEST
     - 834
     - 423
     - 50.72%
     - 49.64%
   * - nfet_01v8 0.42/8 um in place of each resistor, gate TEST
     - 802
     - 439
     - 54.74%
     - 53.99%
   * - nfet_01v8_lvt 0.42/8 um, gate TEST
     - 802
     - 443
     - 55.24%
     - 53.99%
   * - nfet_01v8_lvt, 0.42/20 um on ``sa_n``, ``sb_n``, ``sn`` and ``clk_n`` and 0.42/8 um on the
       rest (built)
     - 802
     - 443
     - 55.24%
     - 53.74%

The switched resistors miss 52%: a switch that is on in both phases shows only its gate-drain short
and, on two holds, its gate-source short, and it passes a high level only to VDD less its
threshold. The low-vt nmos passes about 1.06 V at tt, which the discharge gates need to show their
pull-down opens. The four 20 um holds keep the fault-free test node at ff_hot where the resistors
left it (failure notes, Switched test holds). With the comparator and converter as they then
stood, the built holds gave 53.4% at ss_cold and 56.0% at ff_hot on the schematic.
