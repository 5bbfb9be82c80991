Design failures and measurements
================================

Each entry gives what failed, its cause and the fix, with the run that showed it. Figures are
from the schematic unless an entry says otherwise. Runs named ``benches/...`` can be repeated
from the project. Scratch decks of a block alone are described closely enough to rebuild them.

Element temperature coefficients
--------------------------------

Measured with ``benches/res_tempco.sp`` (``.dc temp -40 85``, 1 uA into each element, referred to
27 C) before the string and the ladder were proportioned.

.. list-table::
   :header-rows: 1

   * - Corner
     - res_high_po w=0.35 l=0.5
     - Head share
     - Segment tc1
     - Body tc1
     - res_generic_po w=0.4 l=20
     - tc1
   * - tt, res typical
     - 1460.8 ohm
     - 0.491
     - +258.2 ppm/K (tc2 0.62 ppm/K²)
     - +507.5 ppm/K (tc2 1.22 ppm/K²)
     - 2802 ohm
     - +891.6 ppm/K (tc2 0.84 ppm/K²)
   * - ss, res high
     - 1607.8 ohm
     - 0.491
     - +258.3 ppm/K
     -
     - 3453 ohm
     - +891.6 ppm/K
   * - ff, res low
     - 1298.1 ohm
     - 0.495
     - +256.3 ppm/K
     -
     - 2301 ohm
     - +891.6 ppm/K

The res_high_po heads carry no temperature coefficient, so a minimum-length segment has about half
the body's coefficient. The res_generic_po share spreads by about 18% over the resistor corners,
against 11% for res_high_po.

Comparator delay
----------------

The first comparator had 8 um input devices, 2 um mirror loads and a 1 um gain device at
L = 0.5 um, with a 5 uA gain stage. On a 7.7 V/us ramp crossing 0.47 V with 5 fF of load its
delay was 2.1 to 2.9 ns over the three corners and -40 to 85 C, against the 1.5 ns that the plan
gives the comparator, latch and switches together. The first-stage output crossed the gain
device's threshold 1.7 ns before the ramp reached the threshold and the gain stage then needed
another 2 ns, so the delay sat in the slew of the first node. The node's capacitance was cut
(4 um input devices, 0.42 um loads) and the gain stage was raised to 10 uA.

A gain device of L = 0.15 um against loads of L = 0.5 um then tripped before the pair balanced.
Its systematic offset moved with process, so the delay ran from -1.0 ns at ff_hot, 85 C, to
+3.4 ns at ss_cold, 85 C. The gain device now equals the load device (0.42/0.25 um) at half the
tail current, which gives 1.5 to 1.9 ns at tt and 1.4 to 2.2 ns over the three corners from -40 to
85 C (scratch deck: the comparator alone with PB from a 5 uA pfet diode). The delay still exceeds
the 1.5 ns budget. It rises by 0.3 to 0.4 ns from -40 to 85 C, which lowers the frequency by about
0.3% over the range, and the threshold ladder takes it into account.

Multi-finger binning
--------------------

ngspice picks a BSIM4 bin from the total width unless ``wnflag`` is set, while the kit's bins
hold finger widths. The DAC's groups (pfet_01v8 w=3.36 nf=8 l=8, for example) fell outside their
bin and stopped with negative saturation velocity. The option ``wnflag=1`` is now set for every
simulation, in the project's model header and in the ``[spice]`` options of
``signoff/thevix.toml``. A ``.option`` line inside a cell file is dropped by the sign-off
netlister, so the option must never live there.

V-to-I converter
----------------

These failures were met while the converter and the DAC were designed with their own decks at tt,
ss_cold and ff_hot. The loop figures are from ``benches/loop.py``.

- An nfet_01v8 of l=20 um as the load of a parking replica stops ngspice at ss (negative
  channel-length modulation in its bin). The replicas are loaded by res_high_po instead.
- The loop first had a phase margin of -46 deg with crossover at 14 MHz. The string stage's
  gain was near 13 and the nulling resistor too small. The string device became
  pfet_01v8_lvt w=4 l=2 for a lower gain, the Miller capacitor 3.2 pF and the nulling
  resistor a 55 um res_high_po. The margins are now 92 to 107 deg and 14.6 to 19.5 dB.
- Start-up from EN took 1.95 us at ss_cold. The parking replica was a long NMOS that carried
  almost nothing at ss_cold, so PG parked 0.45 V high and the loop then slewed the Miller
  capacitor at 0.3 V/us. The second stage also fought the replica, and the string top rested
  at VDD, so the op-amp first drove the wrong way. The replica now has a resistor load, the
  second stage has an EN header, the string switch sits at the top with the string top held at
  VSS, and the bias mirror is short so that its gate line charges in 0.1 us. The string current
  now settles to 1% in 0.36 us at ss_cold.
- The charging current fell by 1.8% between 1.62 and 1.98 V, because the standard-Vt string
  switch had only 1 V of gate drive. A pfet_01v8_lvt switch brings this to 0.4%.

Charging current against temperature
------------------------------------

The string current over the threshold was set to rise by +50 ppm/K, to cancel the comparator
delay. The charging current over the threshold rose by +155 to +260 ppm/K instead. The copy of
the string current feeds a cascoded NMOS mirror whose input falls by 55 mV from -40 to 85 C, while
the string's own drain stays at 1.03 V, and the short low-Vt devices near the edge of saturation
follow that drain voltage. The oscillator at code 32 (tt, 1.8 V) then moved by -1.10% at -40 C
and +0.28% at 85 C from 7.98 MHz at 27 C.

The threshold coefficient was changed to match. A first try put res_high_po body into half of the
ladder's upper leg, which gave -0.37% and -0.25% at tt, but the ladder then tracked the resistor
corners less well. The untrimmed spread widened, and the trim coverage at N = 210 fell to 4.0%.
The lower leg now holds four minimum segments and one 40 um res_high_po, so its coefficient rises
from +258 to about +470 ppm/K while both legs keep their corner behaviour. The ladder's
coefficient is -219 ppm/K against -329 ppm/K before, and the oscillator at code 32 moves by
-0.51% at -40 C and -0.40% at 85 C (tt, 1.8 V, scratch runs of ``benches/osc.py``'s deck).

Trim range and step
-------------------

With N_out = N_ref = 145 the untrimmed oscillator at 27 C and 1.8 V ran from 5.58 to 11.24 MHz
at tt, 4.72 to 9.48 MHz at ss_cold and 6.91 to 13.93 MHz at ff_hot (codes 0 and 63). The margins
were 15 to 19%, and the nominal current step was 1.13 to 1.17%, above the 0.9% of the step row.
The fixed parts were raised to N = 210, which narrows the range to about 1.66 to 1. Codes 0 and
63 then gave 5.19 and 8.62 MHz at ss_cold and 7.63 and 12.70 MHz at ff_hot, a ratio of 1.130
between the two extremes, or 6.1% of margin at each end once centred. The ramp capacitors were
raised by 1.5% (w = l = 22.37 um) to centre it. The nominal step is then about 0.82%.

Test node against the checker window
------------------------------------

The checker's taps sit at 0.255 and 0.345 of VREF. With a test load of 38 minimum res_high_po
segments the test node sat at 0.263 to 0.277 V over tt, ss and ff from -40 to 85 C (nominal, no
mismatch), 8 mV above the low tap at ss, 1.62 V, -40 C. The load was proportioned to the string
before the comparator, CLK and feed resistors were added, which pull the node down. The load now
has 45 segments, and the node sits at 0.291 to 0.307 V over the same runs (``make bist`` with one
run each, ``python3 -m thevix.plain benches/bist.sp``). Over 30 mismatch seeds at ss, 1.62 V and
-40, 27 and 85 C it spreads from 0.267 to 0.318 V, and FLAG stayed low in all 90 runs (res and
cap typical; the signed-off ss_cold corner adds the high resistor and capacitor corner).

DAC steps with mismatch
-----------------------

The trim bench sweeps the DAC's 64 codes with 10 fixed mismatch seeds. At tt the nominal steps are
0.805 to 0.821%, and over the seeds they spread from 0.451 to 1.363%
(``signoff sim signoff/thevix.toml trim --corner tt``), so the DAC stays monotonic but its largest
step misses the 0.9% that the project's ``trim_step_mismatch`` row asks with mismatch. The worst
step is the 31 to 32 carry: every group switches, and a ratio DAC moves both its output and its
diode side, so one unit's error counts twice.

Attempt 1: unit W and L both doubled (0.84/16 um, four times the area, the same overdrive). A
scratch DAC sweep with 10 seeds at tt gave 0.595 to 1.102% against 0.397 to 1.377% for the same
seeds with the present unit. The spread halves, as the area predicts, but a step of 0.9% would
need about fifty times the present unit area by the same scaling; that was not simulated. A
segmented DAC with unary upper bits, which makes the carry steps smaller, is the next attempt.
The unit is left as it was and the row stays open in ``signoff/pending``.
The largest mismatch step bounds the trimmed error from step size alone to about 0.7%, inside the
1% of the trimmed frequency row.

Self-test coverage
------------------

``make faultscan`` (tt, 27 C, 1.8 V, schematic, code 32, 45-segment test load) found 155 of the
core's 472 faults, 32.8% against the 50% of ``coverage_typical``; the same scan under
``signoff sim signoff/thevix.toml faultscan --corner tt``, in ngspice's HSPICE-compatible mode,
found 156 (33.1%). The table is from the ``make faultscan`` run. The list holds 62 MOS, the two
ramp capacitors, the 45 test-load segments and the three feed resistors. By class:

.. list-table::
   :header-rows: 1

   * - Part
     - Shorts found
     - Source and drain opens found
     - Gate opens found
   * - comparator A (10 MOS)
     - 14 of 30
     - 8 of 20
     - 0 of 10
   * - comparator B (10 MOS)
     - 9 of 30
     - 6 of 20
     - 0 of 10
   * - latch, drive, clock buffer, test switches (40 MOS)
     - 49 of 120
     - 10 of 80
     - 0 of 40
   * - DAC steering switches (2 MOS)
     - 5 of 6
     - 2 of 4
     - 0 of 2
   * - ramp capacitors
     - 1 of 2
     - 0 of 2
     -
   * - test load (45 segments)
     - 0 of 45
     - 45 of 45
     -
   * - feed resistors (3)
     - 3 of 3
     - 3 of 3
     -

Causes, from the same run's per-fault table (``build/make/faultscan_tt/faultscan/faults.txt``):

- A 10 Mohm gate open carries no DC current, so none of the 62 can move a static level.
- A source or drain open of a device that carries no DC current leaves its node where it was.
  In the test state only the comparators' amplifiers and the feed paths carry current.
- In the test state the latch's q is held low twice, by qb and by the TEST reset. Every fault of
  the reset NAND, the TEST inverter and the four-input NOR that makes q (72 faults) is hidden by
  the other path.
- Comparator B sees ramp B at VSS against a 0.47 V threshold, so only a fault that flips it by
  that much shows.
- A short of a test-load segment moves the node by 1/45, inside the window.

Attempt 1 (in the circuit now): the comparator outputs and CLK, low when fault-free, feed the test
node through 400 kohm each in test mode. Their six resistor faults are all found, and the
comparator faults that flip an output now show at the test node.

Analysis for attempt 2: the node ranking of the same run gives the test node 33.5% and the best
node, comparator A's first stage, 35.8%. A greedy choice of further nodes to feed into the test
node, taking any node that moves by 0.6 V, reaches 38.8% after five nodes
(q_top, comparator B's mirror, sn, SB_N, q_mid). More feeds therefore cannot reach 50% in this
single static state. The next attempt must change the test state itself: a latch whose test
state is held by one path only, and ramp B on the test node beside ramp A, so that comparator B
stands at the same operating point as comparator A. The row stays open in ``signoff/pending``.

Operating points of the fault scan
----------------------------------

In the same run the operating point failed for 2 core faults and 66 converter and DAC faults
(shorts that stop the bias). The bench solved the failures again by transients of 2.5 and 5 us
from zero, which took about 13 s of CPU a fault at 2.5 us and over 30 s at 5 us (the 5 us
session was stopped after 36 min), so the retries alone took far longer than the operating
points of all the faults (12 min of CPU). The core's failed faults are still solved again; a
converter or DAC fault whose operating point fails now counts as undetected, and the report lists
it by name. The two core faults (comparator A's input g-s short and comparator B's source g-d
short) were still moving after 5 us and count as undetected.

Trim step at ss_cold
--------------------

``signoff sim signoff/thevix.toml trim --corner ss_cold`` gave steps of 0.766 to 0.977%, against
0.805 to 0.821% at tt and 0.622 to 0.867% at ff_hot, so ``trim_step`` (0.9%) is missed at
ss_cold. A scratch DAC sweep at ss with the high resistor corner shows the pattern: every step
that switches in one more group instance than it switches out (code 0 to 1) is 0.77%, and every
carry is larger, up to 0.977% from 31 to 32.

The cause is in the kit's corner models. Single devices biased alike at ss, 27 C
(VSG = 1.01 V, VSD = 0.36 V, l = 8 um, 0.42 um fingers) give a current per finger of 1.000,
1.027, 1.053 and 1.055 for 1, 2, 32 and 210 fingers; at ff the same ratios are 1.000, 0.972,
0.946 and 0.944, and at tt they agree within 0.002%. The corner's shift thus depends on the
device's total width, so each group instance carries a fixed offset of about 5.5% of a unit at
ss and -5.6% at ff, and the step error follows the number of instances that a code change moves.
The offset falls with the finger width: 3.0% for 1 um fingers and 1.6% for 2 um fingers
(l = 8 and 16 um).

No fix is in the circuit yet. A unit of two 0.42 um fingers at l = 16 um would halve the offset
in units and bring the 31 to 32 step to about 0.90% (estimate from the figures above, not
simulated); wider fingers at the same current density multiply the DAC's gate area, which
the start-up rows must then absorb. The row stays open in ``signoff/pending``.

Fault scan under sign-off
-------------------------

The fault scan ran at tt from ``make faultscan`` but stopped at every corner under
``signoff sim``: in the HSPICE-compatible mode that the sign-off runs set, ngspice found no model
bin for the DAC's fixed part written flat as ``w=88.2 l=8 nf=210``, while the same device with
its parameters in braces, or inside the DAC's subcircuit, is binned by its finger width as
intended (a one-device deck at tt gives 210 times the single-finger current either way). The
flattened netlist now writes every device parameter in braces, and names flattened instances with
``__`` in place of the dots that ngspice uses for its own hierarchy.

In the CI run of commit b625e9b the scan at ss_cold (-40 C, 1.62 V) lost the operating point of
71 core faults, against 1 at tt and 1 at ff_hot. After the transients of 2.5 and 5 us, 54 of them
were still moving, all with FLAG at the supply at the end, and count as undetected, so the
stretch row ``coverage_every_corner`` reads 18.6% at ss_cold against 33.1% at tt and 34.1% at
ff_hot. The cause is not yet known; the still-moving solutions suggest that these faults leave
the oscillator running in test mode at that corner. The transients at ss_cold took about 20 min,
most of the CI run's 35 min.

The search bench keeps every node of the whole macro in memory (about 2.7 GB a run in the same
CI run) because its deck has no ``save`` line; the figures are unaffected, and the deck should
save only CLK, DONE, the code outputs and VDD.

Two-phase self-test state
-------------------------

The single static state of the first cut found 33.1% of the core list at tt (attempt 1, above).
The attempts below were scanned with ``benches/faultscan.py`` on the core faults at tt, 27 C and
1.8 V, each phase's operating points read against the checker's taps. Each added device adds six
faults to the list, so every figure is on the list as it stood.

- Attempt 2: a second phase selected by PHASE (TRIM_IN0) that mirrors the first. Phase b sets the
  latch through qb, loads ramp b through a second test switch and discharges ramp a, and CLK's
  feed gives way to clk_n's. 260 of 570 faults, 45.6%. Nearly every latch device still hid its
  source and drain opens, because a node left on a 10 Mohm open keeps its level when nothing
  loads it, and every comparator sat at the same output level in both phases.
- Attempt 3: about 1 Mohm from each logic node to the line (PHASE or its complement) that sits at
  the node's other level in both phases, and the fail-safe checker below. 339 of 600, 56.5%. The
  same state at ss_cold lost the operating point of 73 faults (next section).
- Attempt 4: the comparator that watches the loaded ramp masked from the latch, so that no single
  fault can make the test state oscillate. 336 of 624, 53.8% at tt and 51.4% at ss_cold, with
  six power-up transients at ss_cold.
- Attempt 5 (in the circuit now): the idle ramp is no longer discharged but pulled to VDD, so
  each comparator is read high in one phase and low in the other, with the complements sn and
  cmpb_n fed to the node where their comparator is high. 394 of 698, 56.4% at tt, 56.9% at
  ss_cold and 57.0% at ff_hot, 54.0% at tt with the node at least 25 mV outside the window.

The first version of attempt 5 kept the feed from the loaded ramp's own comparator. On a
fault-free power-up in ``benches/bist.sp`` the node then settled at 0.55 V with FLAG high,
because a high comparator output fed the node, the node is the ramp, and the ramp held the
comparator high. That feed became a 50 kohm sink switched by the comparator's output, which can
only pull the node down, and the test load went from 45 to 37 segments to restore the level.

The 16 logic test loads cost supply current and speed in normal operation. At tt the supply
current at code 63 rose from 99.5 to 124.7 uA (``signoff sim signoff/thevix.toml supply --corner
tt``), partly static current through the loads and partly their body capacitance, and code 32
slowed from 7.850 to 7.813 MHz (``make osc CORNER=tt``), which the trim takes up.

Operating points of the fault scan at ss_cold
---------------------------------------------

The 71 core faults whose operating point failed at ss_cold in the first cut (73 with the state of
attempt 3) were the 45 test-load opens, faults that flip comparator b, and faults of the clock
buffer. Each lifts the loaded ramp past the threshold or moves the latch against the test reset.
The latch is set-dominant, so the set won, the discharge switch emptied the loaded ramp, the
comparator fell and the test reset took the latch back: the faulty test state oscillated and had
no operating point. At tt Newton's method still found the unstable equilibrium, at -40 C it did
not, and the transients of 2.5 and 5 us then ran for 20 min. In each phase the comparator that
watches the loaded ramp is now masked from the latch by one series nmos and one parallel pmos
(``xqb_nm`` and ``xqb_pm`` in phase a, ``xq_nm`` and ``xq_pm`` in phase b), so such a fault
leaves the latch where the test state put it. The loaded ramp can still ring: with one test-load
segment open in phase a, a 4 us transient at tt (phase a scan deck, ``tran 1n 4u uic``, without
KLU) shows comparator a and its 50 kohm sink holding the node at the threshold, CMPA swinging
from rail to rail and the node between 0.437 and 0.465 V, while the latch stays reset and FLAG
stays at 1.8 V, because the node never comes within 73 mV of the upper tap.

A core fault whose operating point still fails is run as a power-up transient of 4 us, all nodes
from zero, and decided as a tester reads FLAG over the last microsecond: steadily high is
detected, steadily low or toggling is not, each listed by name in the scan's report. At most 24
such transients run in each phase. The scan of attempt 5 needed 20 of them at tt, 13 at ss_cold
and 3 at ff_hot.

Fail-safe checker
-----------------

The checker's comparators drove ``below`` and ``above`` high through PB-fed sources, and FLAG was
their OR. A comparator tail's gate-source short puts PB at VDD, both sources turn off, both
outputs fall and FLAG read a pass (``benches/failsafe.sp`` with the first cut's checker:
``flag_lost_bias = 0``, PB at 1.80 V, tt). The comparators now drive pass signals, high when the
node is above VL and below VH, each held against a 700 kohm pull-down by its PB-fed source, and
FLAG is asserted unless both pass. With PB lost the pass signals fall and FLAG rises
(``flag_lost_bias = 1`` at tt). The project's row ``checker_failsafe`` holds this at every corner.

DAC groups of unit instances
----------------------------

The group offset found under Trim step at ss_cold is written into the kit's pfet_01v8 subcircuit.
Its threshold shift is the corner's value times (0.028 · 7/w + 0.972), where w is the instance's
total width in um, and times two factors that stay within 1% of one for these devices. A 0.42 um
single finger takes 1.44 times the corner's value and a device of 210 such fingers 0.97 times. The
corner's value is 10 mV at ss and ff and 37 mV at sf and fs, so a unit and a 210-finger device part
by about 4.8 mV at ss and ff and by 17.6 mV at sf and fs.

Each switched group was first made of 2^k instances of the unit (pfet_01v8 w=0.42 l=8, one
finger), typed out by a script. Each fixed part is one unit-wide device copied n_out or n_ref times
by ``m=``, with ``mult=`` set to the same count because the kit divides the mismatch draw by the
square root of mult. Every device of the DAC then takes the unit's corner shift, and a fixed part
keeps the mismatch of one device of its whole area, as before. The groups are now written the same
way, one unit-wide device with ``m=`` and ``mult=`` of 2^k, which takes the same corner shift as
2^k instances and the same mismatch spread, and adds no device to the simulation. ngspice keeps ``m=`` on the kit
device in both its default and its HSPICE-compatible mode (a one-device deck at fs gives exactly
210 times the unit's current), and a dropped ``m=`` would take the fixed parts to one unit each,
which no trim row could pass.

Current steps of the DAC alone, from a scratch copy of the trim bench's sweep deck with each DAC
(27 C, 1.8 V, resistors high at ss and low at ff, typical otherwise), before the d ln f / d ln I
factor:

.. list-table::
   :header-rows: 1

   * - Process
     - Groups and fixed parts scaled by nf (before)
     - Groups of unit instances, fixed parts w=88.2 nf=210
     - Groups of unit instances, fixed parts of unit copies (now)
   * - tt
     - 0.828 to 0.844%
     - 0.828 to 0.844%
     - 0.828 to 0.844%
   * - ss
     - 0.787 to 1.004%
     - 0.790 to 0.807%
     - 0.828 to 0.844%
   * - ff
     - 0.640 to 0.894%
     - 0.869 to 0.891%
     - 0.828 to 0.844%
   * - sf
     - 0.673 to 1.492%
     - 0.688 to 0.708%
     - 0.828 to 0.844%
   * - fs
     - 0.134 to 1.033%
     - 0.979 to 1.022%
     - 0.827 to 0.844%

With the groups alone made of units, the fixed parts' current per unit moves against the groups'
at each corner, which widens every step at fs and ff and narrows it at sf and ss. The copies by
``m=`` remove that and add no device to the simulation.

The new fixed parts moved the code-63 current at ss by +0.10% and the code-0 current at ff by
+0.12%, and ``signoff sim`` with w = l = 22.395 um gave ``trim_coverage`` 6.22% at ss_cold and
5.90% at ff_hot. The ramp capacitors are now w = l = 22.41 um (1.018 pF nominal, 0.36% above the
22.37 um of before), which evens the two ends. Figures from
``signoff sim signoff/thevix.toml trim --corner X``, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Steps between adjacent codes
     - 0.805 to 0.821%
     - 0.805 to 0.822%
     - 0.804 to 0.819%
   * - Steps 0 to 1 and 62 to 63
     -
     -
     - 0.819% and 0.819%
   * - Range below and above mid-code
     - 22.85% and 28.40%
     - 22.86% and 28.40%
     - 22.81% and 28.33%
   * - Reach past 8 MHz
     - 24.43%
     - 6.09% (code 63, 8.487 MHz)
     - 6.02% (code 0, 7.518 MHz)
   * - Trimmed code and frequency
     - 35, 8.028 MHz
     - 56, 8.019 MHz
     - 8, 8.026 MHz
   * - Steps with mismatch, 10 seeds
     - 0.483 to 1.182%
     - 0.492 to 1.170%
     - 0.479 to 1.185%
   * - Trimmed error bound from the worst step
     - 0.589%
     - 0.583%
     - 0.591%

These figures were taken with the latch of the first cut. The two-phase test state slowed code 32
by about 0.5%, which took the reach past 8 MHz at ss_cold down to 5.35% (code 63, 8.428 MHz) and
up to 6.35% at ff_hot (code 0, 7.492 MHz). The capacitors are now w = l = 22.35 um, and the same
command gives 5.86% at ss_cold (8.469 MHz at code 63, trimmed code 56 at 8.005 MHz) and 5.88% at
ff_hot (7.530 MHz at code 0, trimmed code 7 at 7.972 MHz). The steps are unchanged, 0.801 to
0.817% at ss_cold and 0.800 to 0.816% at ff_hot, since they are ratios of the DAC's currents.

At ff_hot the end steps were the largest before, 0.867% at 0 to 1. The steps at ff_hot are from the
bench's nominal sweep (``ichg.txt`` in the run's ``trim/dac`` folder) with its d ln f / d ln I of
0.971. The first edge stays where it was: ``signoff sim signoff/thevix.toml startup --corner X``
gives 0.512 us at ss_cold and 0.536 us at ff_hot (0.539 us before).

The crossings ran once with the final DAC (``make trim CORNER=sf`` and ``make trim CORNER=fs``,
27 C, 1.8 V, typical resistors and capacitors):

.. list-table::
   :header-rows: 1

   * - Figure
     - sf
     - fs
   * - Steps between adjacent codes
     - 0.808 to 0.824%
     - 0.794 to 0.810%
   * - Range below and above mid-code
     - 22.92% and 28.53%
     - 22.60% and 27.91%
   * - Reach past 8 MHz
     - 24.85%
     - 24.59%
   * - Trimmed code and frequency
     - 35, 7.991 MHz
     - 35, 7.980 MHz
   * - Steps with mismatch, 10 seeds
     - 0.483 to 1.499%
     - 0.479 to 1.464%
   * - Trimmed error bound
     - 0.746%
     - 0.729%

Both crossings meet every trim row except the project's own ``trim_step_mismatch``, which every
corner misses (next section). With the old DAC, ``make trim CORNER=fs`` gave a smallest step of
-0.27% with mismatch, and it is now 0.479%.

The 57 further group instances cost CPU. One oscillator run at tt, code 32 (benches/osc.py's deck
with each DAC, five runs each, alternated, shortest taken) took 18.1 s of ngspice CPU before and
21.9 s now. The DAC sweep of the trim bench now decodes the code bits from one swept source in a
``.dc`` analysis, where it ran 64 separate operating points before, so each code starts from the
solution of the one below. A sweep at tt then takes 3.6 s of CPU instead of 13.7 s, and its steps
agree with the old method within 0.0003 of a percentage point. ``make trim CORNER=tt``, run side by
side with the old bench on the old DAC, took 243 s of CPU against 274 s. The machine was shared
with other runs (load average 5 to 11), which moved single CPU times by up to 50%.

DAC steps with mismatch, attempts 2 and 3
-----------------------------------------

A step moves units from the reference side to the output side, and its error in units is the
mismatch of the units that it moves. The 31 to 32 carry moves 63 units, so its error is
sqrt(63) = 7.9 unit sigmas, while the end steps move one.

Attempt 2 is the unit-instance DAC of the previous section, in which every unit of a group draws
its own mismatch. ``signoff sim signoff/thevix.toml trim --corner X`` gives largest steps of 1.182%
at tt, 1.170% at ss_cold and 1.185% at ff_hot, against 1.363%, 1.517% and 1.188% before. The
spread itself is unchanged, since 2^k unit draws add up to the sigma of one device of 2^k units,
and only the draws differ. A scratch sweep of the DAC alone over seeds 1 to 10 at tt (27 C, 1.8 V,
current steps) gives 0.50 to 1.53%. Over its 630 steps the unit sigma is 0.0425 of a step when
each step's variance is counted as the number of units that it moves, and the ten 31 to 32 carries
have an rms error of 0.346 of a step against sqrt(63) · 0.0425 = 0.337.

Attempt 3 is a larger unit at the same W/L in the same scratch sweep: four times the area (w=0.84,
l=16) and sixteen times (w=1.68, two l=16 devices in series). The unit sigma falls to 0.0220 and
0.0113 of a step, 0.52 and 0.27 of the present one against the 0.50 and 0.25 that the area predicts,
and the largest current steps are 1.189% and 0.924%. The four-times unit takes the present draws
scaled by about one half, so the draws can be scaled further. With tt's d ln f / d ln I of 0.973 the
largest frequency step of the ten seeds reaches 0.9% at 52 times the present unit area (56 from the
four-times draws). The sixteen-times unit came to 0.90% in frequency only because its 31 to 32
carries drew small errors (rms 0.049 of a step against 0.090 from its sigma).

The larger unit loads PD. The admittance of PD at 100 kHz (1 A of AC current into PD in the sweep
deck at code 32, tt) gives 6.5 pF and 92 uS for the
present unit, a time constant of 71 ns, and 100 pF with the same 92 uS for the sixteen-times unit,
1.08 us. The enable case of ``benches/startup.py`` at tt with the scratch DAC gives a first edge at
0.487 us for the present unit and 1.745 us for the sixteen-times unit, against the 2 us of
``first_edge``. At 52 times the area PD carries about 340 pF with a time constant near 3.7 us, so
the first edge cannot come within 2 us. A segmented DAC with unary upper bits, the next attempt
named under attempt 1, is not open, because the specification names a binary-weighted DAC.

With the groups written as ``m=`` copies of the unit, each group draws one mismatch value for its
whole area, so the draws of the 10 seeds changed while their spread did not. The CI run of commit
994ac7d gives largest steps of 0.991% at tt, 0.985% at ss_cold and 0.992% at ff_hot, smallest
steps of 0.345 to 0.365%, and a trimmed error bound of at most 0.495%.

The row is out of reach by area and stays open in ``signoff/pending``. The trim bench prints
``trimmed_error_bound_pct`` beside the mismatch steps: the largest trimmed-frequency error that the
worst step leaves when the search keeps the nearer of two codes, (sqrt(1 + s/100) - 1) x 100 for a
step of s%, about half the step. It is 0.589% at tt, 0.583% at ss_cold and 0.591% at ff_hot, inside
the 1% of ``trimmed_frequency``.

Test node against the fault-free spread
---------------------------------------

With the 37-segment load of attempt 5 and taps at 0.2525 and 0.3407 V, ``make bist CORNER=ff``
flagged 8 of 90 fault-free runs at 85 C, with the node up to 0.350 V. The load went to 36 segments
and the taps to 0.259 and 0.371 of VREF (0.2541 and 0.3640 V at tt), and the 270 runs of
``signoff sim signoff/thevix.toml bist --corner X`` at the three corners then spread the node from
0.268 to 0.344 V with no flag. The scan at tt fell to 379 of 696 (54.5%), because the 14 opens of a
feed, its switch or comparator b's complement now put the node at 0.346 to 0.348 V, inside the
fault-free spread. A lost 400 kohm feed lifted the node by only 47 mV.

Attempt 6, in the circuit now: feeds of 134 um res_high_po (about 134 kohm by the kit's model, first
taken as 200 kohm) and a 57-segment load, which keep the node at
0.299 V in phase a and 0.303 V in phase b at tt, and lift it to about 0.41 V when a feed is lost.
The 270 fault-free runs spread the node from 0.267 to 0.342 V with no flag, and the scan at tt gives
417 of 738 (56.5%), 410 (55.6%) with the node at least 25 mV outside the window
(``signoff sim signoff/thevix.toml faultscan --corner tt``). The 21 further segments add 21 opens,
which are detected, and 21 shorts, which no DC level shows. The supply current at code 63 is
124.5 uA and the first edge 0.489 us at tt.

CPU time of the fault scan
--------------------------

``option klu`` in the scan's sessions solved a trial set of operating points about 30% faster, but
with the kit's HSPICE-compatible mode the fault-free operating point of the whole scan deck fails
with it, as do 144 to 159 of the 323 faults of each session, and the scan ends with an error
(``signoff sim signoff/thevix.toml faultscan --corner tt``, 1292 s of CPU spent). The sessions use
the default solver again.

Every session held the fault elements of the whole list, 1284 of them at tt, and each open adds a
node, so each session solved about 1000 nodes for 400 in the circuit. Each session now carries only
the elements of its own faults. With the 36-segment state and all elements the scan at tt took
2017 s of CPU, and 124 operating points failed, 74 of them in the converter. With attempt 6 and its
own elements a session, the same command took 1358 s, and 4 operating points failed, all in the
converter, whose coverage rose from 31.7 to 42.1% as its faults solved. The two runs differ also by
the feeds and the 21 segments, which add 42 faults to the list.

Eight sessions instead of four, each with half as many elements, took the scan at ff_hot from
836 s to 768 s of CPU with the same figures (57.2%, ``signoff sim signoff/thevix.toml faultscan
--corner ff_hot``).

Search deck
-----------

The search bench runs the whole macro with the trim logic for the length of a 32-cycle search, and
it is the largest CPU item of CI. The deck now saves only CLK, DONE, the code outputs and VDD,
where it kept every node, which took the largest memory of a run from 2.7 GB to 0.37 GB. At tt,
with the unit-instance DAC, the 36-segment test load and a 150 us stop
(``signoff sim signoff/thevix.toml search --corner tt -j 1``):

.. list-table::
   :header-rows: 1

   * - Step ceiling
     - Code after DONE
     - Frequency error after DONE
     - Timepoints
     - CPU time
   * - 1 ns
     - 35
     - -0.148%
     -
     - 41.0 min
   * - 2 ns
     - 35
     - -0.099%
     - 252,375
     - 35.7 min
   * - 4 ns
     - 36
     - +0.677%
     -
     - 35.5 min

A repeat of the 1 ns and 2 ns runs took 32.8 and 31.8 min, so single CPU times on the shared
machine vary by up to 20%. The edges of the ramps, latch and logic set most time steps, and a 4 ns
ceiling moved the count across a decision. The deck runs at 2 ns. ngspice holds trtol at 1 in any
deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in the log), so the
``trtol=7`` line of the search deck has no effect. ``set xtrtol=7`` does loosen it, and cut the CPU
at tt from 26.5 to 9.1 min, but the search then chose code 33 and read CLK about 1.2% fast, so it
is not used. DONE rises 138.0 us into the run at tt, ss_cold and ff_hot alike. TRIM_START now
rises at 2 us instead of 3 us, and the run stops at 142 us, 4 us after DONE, since CLK is counted
from 1 us after DONE (a stop at 145 us instead of 150 us moved the figure by under 0.003 points).
With the DAC groups as ``m=`` copies and the 57-segment load, the deck took 21.7 min of CPU at tt
(code 35, +0.397%) and 20.4 min at ff_hot (code 7, -0.378%) when run alone.

On the extracted core the deck took 21.5 to 22.7 min of CPU in CI, where it sets the wall time,
and CI ran 30 min 4 s. The deck's ``trtol=7`` line, which had no effect, is replaced by ngspice's
KLU solver. The first 20 us of the tt search deck of that CI run took 117 s of CPU with KLU against
164 s with the default solver, run side by side, and CLK's mean period over its last 10 us differed
by 0.003% (scratch copies of the run's deck, the same 158 edges).
With KLU the deck took 14.9 to 16.1 min of CPU, and CI ran 23 min 15 s and 124.2 CPU-minutes
(commit 096935f, where the fault scan with the low-vt comparator loads gave 56.369% at tt).

CPU time of the benches
-----------------------

The self-test bench ran with a 10 ns time step. Three mismatch seeds at -40 and 85 C, tt
(``python3 -m thevix.plain`` on copies of ``benches/bist.sp``), gave the test node within 0.06 mV
of the 10 ns figures with a 20 ns step and within 1.8 mV with 50 ns, for 21.5, 18.7 and 15.6 s of
CPU. The bench now steps at 20 ns, and it reads phase a 1.9 us after test entry and phase b 2 us
after the phase change, where it read at 2.9 and 3 us. In the 90 runs at tt the node moves by at
most 1.9 mV in the last 0.5 us before each read, and FLAG stays low in all of them, for 162 s of
CPU (``signoff sim signoff/thevix.toml bist --corner tt``).

The DAC groups as ``m=`` copies of the unit, in place of 2^k instances, took one oscillator run at
code 32, tt (``python3 benches/osc.py --process tt --code 32``, both DACs side by side) from 27.6 s
to 22.0 s of CPU, at 7.8259 and 7.8260 MHz. The trim bench's nominal steps stayed at 0.801 to
0.817% (``signoff sim signoff/thevix.toml trim --corner tt``).

The start-up bench reads edge times against 2 us, and it now takes the search deck's truncation
(trtol=7). At tt (``signoff sim signoff/thevix.toml startup --corner tt``) the first edge after EN
stayed at 0.489 us (0.4891 and 0.4885 us), the restart after test at 0.214 us, and the CPU time went from
263 s (trtol=1, unit-instance DAC) to 122 s.

``.ci/run`` on a clean clone of commit 994ac7d, with an empty HOME on 8 cores, passed (SIGNOFF OPEN
with every failure listed) in 37 min 39 s and 173.0 CPU-minutes, while other simulations shared
the machine. Its three search runs started 12.6 min into the run and each took about 28 min of
CPU, against 21.7 min for the same deck alone at tt. The search bench is now listed first so that
it starts first, though the runs are queued in the order of the specification's rows, and the
fault scan runs in 16 sessions. The oscillator runs of the trim and drift benches were tried at
trtol=7. At tt it put code 0 and 63 only 0.03% and 0.06% above the trtol=1 frequencies, for 18.4
and 21.7 s of CPU against 27.3 and 32.1 s, but the CI run of commit 396e450 showed it lifting the
frequency at ff_hot by about 0.7% (code 0 at 7.582 MHz against 7.530 MHz), which took the reach
past 8 MHz there from 5.88% to 5.23%. The oscillator runs are back at trtol=1. That run passed
in 33 min 57 s and 157.2 CPU-minutes, with another simulation on the machine throughout, so
CI stays above its 30 min and 150 CPU-minute budget. The three search runs, about 27 min of CPU
each under that load and queued behind the other rows, set both figures. The run of commit
9888ba3, alone on the machine, passed in 31 min 32 s and 151.8 CPU-minutes, still just over both.

Looser settings were tried on the first 12 us of the search deck at the three corners, one run
each with ngspice on one thread, against the same deck with a 1 ns ceiling at trtol=1. The 2 ns
ceiling in use read CLK 0.017 to 0.030% fast. A looser truncation through xtrtol kept CLK within
0.1% of the reference at every corner with xtrtol=2 at 1 and 1.5 ns and xtrtol=3 at 1 ns, for 2 to
28% less CPU, and moved it by 0.7 to 1.7% at ff_hot in the settings that saved more (xtrtol=2 and 3
at 2 ns, 3 at 1.5 ns, 5 and 7 at 1 ns). The same
12 us without the trim logic, and so at trtol=7, took a third of the CPU, with as many steps as the
xtrtol=7 run. The cost therefore lies in the steps that trtol=1 takes at each edge of the ramps,
comparators, latch and kit cells, not in the co-simulation. ngspice's ``bypass`` option ran the
whole search at tt (142 us) in 15.4 min of CPU at the same code, against 18.8 min for the 140 us
deck without it, but it moved the trim bench's
oscillator runs by up to 0.18% (code 35 at 8.0143 against 8.0287 MHz) and the fault scan's
coverage at tt from 56.5 to 59.6%, as some faults settled at other operating points. Neither
setting is used.

Every operating point of the fault scan passes through ngspice's dynamic gmin stepping, 666
iterations for the median solution and 811 on average (one session at tt, 85 solutions in 31 s of
CPU). Newton iterations before the stepping, true gmin stepping in five steps and source stepping
all took more iterations. Node sets from the fault-free solution cut the median to 13 and the
session from 69,000 to 21,000 iterations, but one fault in it then settled at another operating
point and no longer raised the flag, so every fault is still solved from the start.

The oscillator runs of the trim and drift benches were cut to read the periods from 1.2 to 2.5 us,
where they read from 1.5 to 3 us. On the 27 oscillator waveforms of the CI run of commit 9888ba3
(all three corners, the trim codes and the drift points) windows from 1.2 us to 2.2 or 2.4 us moved
the frequency by at most 0.0045%, while a window from 1.0 us moved it by up to 0.019%, at ss and
85 C, where the bias still creeps. At tt (``signoff sim signoff/thevix.toml BENCH --corner tt -j 1``) the trim bench took
179 s of CPU and the drift bench 232 s for its four points, with the same code and every figure
within 0.003 points. TRIM_START now rises at 1 us and the search stops at 140 us, 3 us after the
count of CLK begins, which took 1126 s at tt (code 35, +0.403%). The fault scan runs one session at
a time in its slot, where three scans of two processes each shared the cores with the three search
runs. At tt it took 812 s with the same figures (56.5%, four faults run as transients).

A 1.3 us window holds 6.6 periods of code 0 at ss_cold (5.10 MHz), so it could count only five
whole periods against the six that the measurement requires, depending on where the edges fall.
The runs now stop at 2.7 us, so that 1.5 us holds six whole periods down to 5 MHz, as it did
before, and a test runs a 5 MHz clock through the measurement.

``.ci/run`` on a clean clone of commit 86a28af, with an empty HOME on 8 cores and no other
simulation on the machine, passed (SIGNOFF OPEN with every failure listed) in 23 min 35 s and
122.0 CPU-minutes. The three search runs started 4.4 min into the signoff run, where they had
started at 6.1 min, and each took 19.0 min of CPU. In the run of 9888ba3, when three two-process
fault scans shared the cores with them, they ran for 24 to 25 min. The searches chose code 35 at tt
(+0.403%), 57 at ss_cold (-0.261%) and 8 at ff_hot (+0.446%). At ff_hot codes 7 and 8 lie 0.36%
below and 0.45% above 8 MHz, 127.5 and 128.6 counts in a 32-cycle window, so the whole counts
that the final comparison reads depend on where the windows fall against CLK. Moving TRIM_START by
1 us moved them, and the comparison now keeps code 8 where it kept code 7.

The run of commit 960f009, with the 2.7 us stop, passed on a clean clone in a temporary folder
with an empty HOME in 23 min 25 s and 121.2 CPU-minutes, with the same codes as the run of
86a28af and the trim and drift figures within 0.004 points of it.

The converter's and DAC's faults are scanned at the typical process only. Without them the scan at
ff_hot took 514 s of CPU against 768 s, with the core's figures unchanged.

Crossings
---------

The shortest bench of each block ran once, outside CI, at crossings of the specification's
process, passive, temperature and supply ranges that the three signed-off corners leave out. Every
figure below is from the schematic at commit 87b7496, one run each, with ngspice on one thread.
The benches were called standalone from the project root, each under ``/usr/bin/time -f "%U s
user"``, with RUN a run folder outside the project::

   python3 benches/loop.py --process P --temp T --vdd V --res R --cap C --out RUN
   python3 benches/osc.py --process P --temp T --vdd V --res R --cap C --code N --out RUN
   python3 benches/startup.py --process P --temp T --vdd V --res R --cap C --out RUN
   python3 -m thevix.plain benches/bist.sp --process P --temps T --vdd V --res R --cap C --seeds 30 --flag flag --out RUN
   python3 -m thevix.plain benches/failsafe.sp --process P --temps T --vdd V --res R --cap C --out RUN
   python3 benches/trim.py --process P --temp 27 --vdd 1.8 --res typical --cap typical --out RUN
   python3 benches/faultscan.py --process P --temp 27 --vdd 1.8 --res typical --cap typical --out RUN
   python3 benches/drift.py --process P --temp T --vdd V --res typical --cap typical --out RUN

The benches of these crossings took 125.5 min of CPU in all, and the scratch runs of the
diagnosis below took another 8.7 min.

Passives against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slow transistors, cold, at low supply, were run with the low resistor and capacitor corner, and
fast transistors, hot, at low supply, with the high one. The limits are those of the rows named.
The oscillator rows hold 27 C and 1.8 V, and the frequencies at these temperatures carry no row
of their own. Whether codes 0 and 63 still bracket 8 MHz is taken up in the next section.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - ss, -40 C, 1.62 V, res and cap low
     - ff, 85 C, 1.62 V, res and cap high
   * - Phase margin, codes 0 and 63 (loop.py)
     - ``loop_phase_margin``, at least 45 deg
     - 86.46 deg, met
     - 86.57 deg, met
   * - Gain margin, codes 0 and 63
     - ``loop_gain_margin``, at least 10 dB
     - 19.45 dB, met
     - 22.79 dB, met
   * - Unity-gain frequency of the loop
     - none
     - 2.253 MHz
     - 0.968 MHz
   * - String and charging current settled to 1% after EN
     - none
     - 0.234 and 0.374 us
     - 0.582 and 0.717 us
   * - Frequency at codes 0, 32 and 63 (osc.py)
     - none at this temperature and supply
     - 8.212, 10.604 and 13.549 MHz
     - 4.604, 5.962 and 7.648 MHz
   * - Codes 0 and 63 bracket 8 MHz
     - ``trim_coverage`` at 27 C and 1.8 V
     - no, code 0 is 2.65% above
     - no, code 63 is 4.40% below
   * - First settled edge after EN and after a supply ramp (startup.py)
     - ``first_edge``, at most 2 us
     - 0.498 and 0.114 us, met
     - 0.726 and 0.421 us, met
   * - Bias settled to 1% after EN and after a supply ramp
     - ``bias_startup``, at most 2 us
     - 0.234 and 0.025 us, met
     - 0.581 and 0.208 us, met
   * - First settled edge after TEST falls, phase a and phase b
     - ``restart_after_test``, at most 2 us
     - 0.112 and 0.159 us, met
     - 0.193 and 0.277 us, met
   * - Self-test flag, fault-free, 30 mismatch seeds (bist.sp)
     - ``selftest_false_flag``, at most 0
     - 0 in 30 runs, met
     - 0 in 30 runs, met
   * - Test node over the 30 seeds, phase a and phase b
     - none
     - 0.2650 to 0.3070 V and 0.2667 to 0.3080 V
     - 0.3143 to 0.3539 V and 0.3165 to 0.3508 V
   * - Checker taps VL and VH over VREF
     - none
     - 0.2592 and 0.3711
     - 0.2587 and 0.3705
   * - Flag with PB shorted to VDD (failsafe.sp)
     - ``checker_failsafe``, at least 1
     - 1, PB at 1.620 V, met
     - 1, PB at 1.620 V, met
   * - Flag with the bias intact, and the test node
     - none
     - 0 at 0.2853 V
     - 0 at 0.3346 V
   * - CPU time: loop, osc at three codes, startup, bist, failsafe
     - none
     - 5.9, 121.5, 244.3, 125.6 and 7.1 s
     - 7.7, 71.9, 171.6, 128.6 and 6.0 s

The margins are the same at codes 0 and 63 because the DAC hangs off the converter's PD output,
outside its loop. The tap ratios are from a scratch deck of the checker alone (VREF of 1.0 V behind
1 kohm, CHK_EN high, PB at VDD - 0.9 V, one operating point). FLAG stayed low, but the fault-free
test node comes close to a tap at both crossings. VREF at the pin is below 1.0 V, so the lowest
node of the slow crossing clears VL by more than 5.8 mV. With VREF near the 0.982 V of the fault
scan's fault-free solution at sf (its window is 0.2540 to 0.3639 V), the lowest node clears VL by
about 10 mV and the highest node of the fast crossing clears VH by about 10 mV. These two
clearances are estimates, since the bench does not print the taps.

Trim reach at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The untrimmed spread is wider at the two crossings than at ss_cold and ff_hot. At 27 C and 1.8 V
(``benches/osc.py`` with the same process and passives), code 0 runs at 8.315 MHz with slow
transistors and low passives, 3.93% above 8 MHz, and code 63 runs at 7.666 MHz with fast
transistors and high passives, 4.17% below. No code then reaches 8 MHz. ``trimmed_frequency``
(7.92 to 8.08 MHz) cannot be met at either crossing, and ``trim_coverage`` (at least 5%) reads
-3.93% and -4.17%. ``trim_range_down`` and ``trim_range_up`` still hold: 22.54% and 27.77% for
the slow crossing, 22.90% and 28.49% for the fast one, with code 32 from the scratch deck below.

The frequency is set by the charging current over the ramp capacitor and the threshold VTH. A
scratch copy of the trim bench's DAC sweep, run at the corner itself with VTH written out, and a
copy of the oscillator deck of ``benches/osc.py`` at code 32 that also writes ramp A and VTH, split
the period at 27 C and 1.8 V. The time from the ramp crossing VTH to the end of the half period
(comparator, latch and discharge) is listed as the delay:

.. list-table::
   :header-rows: 1

   * - Process and passives
     - Current at code 32
     - VTH
     - Frequency at code 32
     - Delay
   * - tt, typical
     - 7.950 uA
     - 0.4668 V
     - 7.825 MHz
     - 2.60 ns
   * - ss, high (as ss_cold)
     - 7.082 uA
     - 0.4398 V
     - 6.599 MHz
     - 3.17 ns
   * - ff, low (as ff_hot)
     - 9.090 uA
     - 0.4840 V
     - 9.724 MHz
     - 2.12 ns
   * - ss, low
     - 9.197 uA
     - 0.4369 V
     - 10.734 MHz
     - 2.65 ns
   * - ff, high
     - 7.014 uA
     - 0.4872 V
     - 5.966 MHz
     - 2.50 ns

The current follows the passive corner and hardly the process, while VTH falls by about 6% at ss
and rises by about 4% at ff against tt. VTH comes from the converter's threshold ladder, whose
upper leg is res_generic_po (w = 0.4 um) and whose lower leg is mostly res_high_po (w = 0.35 um).
In the kit both resistor models take their effective width from the poly CD offset sw_polycd,
which the FET corner sets: +5.5 nm at ss, -5.5 nm at ff and zero at tt, sf and fs. The offset
narrows res_generic_po and widens res_high_po, and the two legs move apart. The ladder alone at
27 C, typical passives, one operating point with VREF at 1.0 V, gives:

.. list-table::
   :header-rows: 1

   * - Process
     - VTH over VREF
     - res_high_po w=0.35 l=0.5
     - res_generic_po w=0.4 l=20
   * - tt
     - 0.4715
     - 1460.8 ohm
     - 2802.3 ohm
   * - ss
     - 0.4472
     - 1420.5 ohm
     - 2993.8 ohm
   * - ff
     - 0.4952
     - 1503.5 ohm
     - 2633.9 ohm
   * - sf and fs
     - 0.4714 and 0.4715
     - 1460.8 ohm
     - 2802.3 ohm

With sw_polycd set to zero in a copy of the kit's ss and ff FET parameters, the ratio is 0.4715
and 0.4714 and both resistors take their tt values. The offset accounts for the whole shift.
The signed-off corners pair slow transistors with high passives and fast transistors with low
ones, so the ladder's shift there works against the RC corner and hides about 10% of the spread.
At code 32 the spread is 1.474 between ss_cold and ff_hot and 1.799 between the two crossings.

The ramp capacitors and the fixed parts were centred on ss_cold and ff_hot, which are not the
extremes of frequency. A ladder whose two legs follow the poly CD alike would remove most of the
shift, for example wider bodies in both legs (a 2 um res_generic_po moves by about 1.1% and a
1 um res_high_po by about 1.1% for the same offset, from the model's width terms, not simulated).
Note that the remaining spread is still wide for the DAC. Taking the process and passive factors
as independent, the spread without the ladder's shift is about the geometric mean of 1.474 and
1.799, 1.63 (an estimate, not simulated). Reaching 5% past 8 MHz at both ends needs f(63)/f(0)
of at least 1.105 times the spread, about 1.80, which is a mean step of 0.94% over 63 codes
against the 0.9% of ``trim_step``. The DAC gives 1.650 and 1.667 at the two crossings.

Transistors against each other
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench and the fault scan ran at sf and fs, 27 C and 1.8 V, typical passives. The trimmed
frequency is at the code of the bench's binary search on transistors, since no model exists yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - sf
     - fs
   * - Trimmed code and frequency (trim.py)
     - ``trimmed_frequency``, 7.92 to 8.08 MHz
     - 35, 7.989 MHz, met
     - 35, 7.990 MHz, met
   * - Frequency at codes 0, 32 and 63
     - none
     - 6.018, 7.799 and 10.010 MHz
     - 6.045, 7.803 and 9.969 MHz
   * - Range below mid-code
     - ``trim_range_down``, at least 20%
     - 22.84%, met
     - 22.53%, met
   * - Range above mid-code
     - ``trim_range_up``, at least 20%
     - 28.35%, met
     - 27.75%, met
   * - Reach past 8 MHz
     - ``trim_coverage``, at least 5%
     - 24.78%, met
     - 24.44%, met
   * - Smallest and largest step
     - ``trim_monotonic``, at least 0, and ``trim_step``, at most 0.9%
     - 0.804% and 0.820%, met
     - 0.791% and 0.807%, met
   * - Smallest and largest step, 10 mismatch seeds
     - ``trim_monotonic_mismatch``, at least 0, and ``trim_step_mismatch``, at most 0.9%
     - 0.480%, met, and 1.491%, missed
     - 0.477%, met, and 1.458%, missed
   * - Trimmed error bound from the worst step
     - none
     - 0.743%
     - 0.726%
   * - d ln f / d ln I
     - none
     - 0.972
     - 0.956
   * - Core coverage by FLAG (faultscan.py)
     - ``coverage_every_corner``, stretch, at least 75%
     - 51.4% (358 of 696), missed (stretch)
     - 54.7% (381 of 696), missed (stretch)
   * - Detected in phase a, added by phase b
     - none
     - 235 and 123
     - 237 and 144
   * - Core coverage with the node 25 mV outside the window
     - none
     - 49.3%
     - 54.5%
   * - Converter and DAC coverage, phase a only
     - none
     - 32.8% and 26.2%
     - 37.6% and 26.2%
   * - Solutions failed and counted undetected, power-up transients run
     - none
     - 51 and 48
     - 18 and 8
   * - CPU time: trim and fault scan
     - none
     - 404.6 and 2095.0 s
     - 360.8 and 1302.7 s

``coverage_typical`` (at least 50%) binds tt alone and is not held at sf or fs. The mismatch
step is open in ``signoff/pending`` at every corner (DAC steps with mismatch, above).

Operating points of the fault scan at sf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At sf the operating point failed for 37 core faults in phase a and for 117 of the 461 core faults
that phase b reads, against 5 and 3 at fs. In each phase 24 of them ran as power-up transients, as
the bench allows, and 13 stayed undecided in phase a and 93 in phase b. All of the 93 are latch
faults, and 18 of them are gate opens. A 10 Mohm gate open carries no DC current and cannot move the
solution, so these are failures of the solver (source stepping failed) rather than of the circuit.
The report lists 10 core faults, those left undecided in phase a and not flagged in phase b. A fault
that was solved and undetected in phase a but failed in phase b keeps its phase a result and does
not appear in the report's list of failed solutions, so the 93 undecided in phase b are counted
undetected without being named. The 51.4% at sf is therefore a lower bound. The per-fault table
beside the run (``faultscan/faults.txt``) shows them as ``failed`` in the phase b column.

Both causes are mended in the circuit and bench now in the project. The scan's sessions each carry
only their own fault elements, so each solves a matrix about half as large, and the report lists
a failed solution of either phase by name. With the 57-segment load and 134 kohm feeds of attempt 6
the same commands (``python3 benches/faultscan.py --process sf`` and ``--process fs``, 27 C,
1.8 V, typical passives) give 56.8% (419 of 738) at sf and 57.0% (421 of 738) at fs, 55.7% and
56.0% with the node 25 mV outside the window. One solution failed at each, in the converter, and
4 and 0 core faults ran as power-up transients. The converter's coverage is 42.6% and 42.3% and
the DAC's 26.2% at both. The two scans took 962 and 840 s of CPU.

Drift at sf and fs
~~~~~~~~~~~~~~~~~~

Each run trims by the bench's binary search at 27 C and 1.8 V and then reads the same code at the
run's temperature and supply. Both processes trimmed to code 35, at 7.989 MHz (sf) and 7.990 MHz
(fs). The rows are ``drift_after_trim`` (within 3.5%) and ``drift_stretch`` (within 2%).

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature
     - Supply
     - Frequency
     - Drift
     - Rows
     - CPU time
   * - sf
     - -40 C
     - 1.62 V
     - 7.886 MHz
     - -1.294%
     - both met
     - 325.3 s
   * - sf
     - -40 C
     - 1.98 V
     - 7.942 MHz
     - -0.598%
     - both met
     - 317.3 s
   * - sf
     - 85 C
     - 1.62 V
     - 8.009 MHz
     - +0.246%
     - both met
     - 298.4 s
   * - sf
     - 85 C
     - 1.98 V
     - 7.985 MHz
     - -0.051%
     - both met
     - 292.1 s
   * - fs
     - -40 C
     - 1.62 V
     - 7.856 MHz
     - -1.683%
     - both met
     - 309.8 s
   * - fs
     - -40 C
     - 1.98 V
     - 8.033 MHz
     - +0.544%
     - both met
     - 309.2 s
   * - fs
     - 85 C
     - 1.62 V
     - 7.924 MHz
     - -0.831%
     - both met
     - 306.3 s
   * - fs
     - 85 C
     - 1.98 V
     - 8.101 MHz
     - +1.389%
     - both met
     - 318.1 s

At fs the frequency rises by 2.2% from 1.62 to 1.98 V at either temperature, against +0.7% at
-40 C and -0.3% at 85 C at sf. The same scratch split at -40 C and code 32 shows where. The
current and VTH move by under 0.4%, while the delay falls from 3.75 ns at 1.62 V to 2.57 ns at
1.98 V at fs, against 2.64 and 2.17 ns at sf. The PMOS are slow at fs and the comparators have PMOS
input pairs, which is the likely cause. The delay was not split further. The worst drift, -1.68%
at fs, -40 C and 1.62 V, is the crossing closest to the stretch limit.

Drawn core
----------

The core is drawn by ``layout/thevix_comparator.tcl``, ``layout/thevix_latch.tcl`` and
``layout/thevix_core.tcl`` in Magic with the kit's device generators, and is listed whole as the
leaf ``thevix_core``, so every bench of ``signoff/thevix.toml`` simulates the core that the same
run extracts. ``signoff/core.toml`` checks the three cells by DRC in KLayout and Magic and by LVS.
Four schematic changes came with the layout:

- The two steering switches moved from the DAC into the latch, so the drawn core holds every ramp
  switch and the DAC's output (ICHG) is a core port. The DAC sweep and the loop bench load the DAC
  with a copy of the steering switch. The fault list and the coverage at tt stayed at 417 of 738,
  56.504% (``signoff sim signoff/thevix.toml faultscan --corner tt --schematic``).
- The estimated wire loads of the core and the latch (20 fF on each ramp, 2 to 10 fF on the latch
  nodes, VTH and TNODE) are gone. Ideal capacitors fail LVS, and the extraction supplies the wiring.
- The 57 test-load segments are 0.51 um long instead of 0.5 um. Magic's full rules read the kit
  generator's 0.5 um res_high_po body as 0.34 um and flag every segment under P+poly.1a (57
  errors), while the KLayout deck passes it. The test node moved from 0.2994 to 0.3003 V at tt
  (``failsafe`` bench, schematic).
- The comparator's NMOS mirror and gain devices are now nfet_01v8_lvt, and its input devices are
  described as two 2 um halves (nf=2), as drawn. See below.

Layout errors met on the way, each found by ``signoff run signoff/core.toml --only drc,lvs`` and
fixed in the script:

- A via landing in the comparator left a 0.025 um notch beside a met1 track (1 error in KLayout,
  3 in Magic). The track was widened.
- LVS drops a dummy only when its four terminals share one net, so the comparator's dummies,
  first drawn in the pair's diffusion with source and drain on a pair node, counted as devices.
  They now stand apart with every terminal on VDD.
- Vias of one net on neighbouring latch columns, 0.35 um apart, broke met2 spacing (66 errors in
  Magic, 11 in KLayout, and later 26 and 12). They are joined in met2.
- A via3 stacked on a via2 gave 125 Magic errors, because Magic does not stack those contacts in
  one cell. The via3 now sits 0.45 um along its landing.
- Magic 8.3.629 drops the RPM layer of a res_high_po cell that it writes to GDS a second time in
  one session, and the core's GDS then extracted the latch's resistors as res_generic_po. Each GDS
  is now written by a Magic session of its own.

The first extraction put 58.8 fF on each ramp. A lone generated cap_mim_m3_1 of 22.35 um already
extracts 44.5 fF between its plates beside the device itself. Magic's rules count met4 over met3
inside the capacitor at 84 aF/um2, although the MIM plate between them shields it, so that part
was counted twice. The top plates are now contacted by a met4 strip (ccov 10) instead of a full
met4 cover, and each ramp carried 28.05 and 26.19 fF of wiring with 22.35 um capacitors, of which
about 7 fF is still that overlap (``signoff extract signoff/core.toml thevix_core``, summed Cw lines).

The loop delay, from one ramp crossing VTH to the other ramp's start (``benches/core.sp``, then
with 8 uA and 0.4715 V), was 5.94 ns on that extraction against 2.63 ns on the schematic. Runs of the extracted netlist with
groups of its wiring capacitors removed (scratch decks of ``benches/core.sp`` at tt) split the
excess: the latch's nets 1.9 ns, the comparators' inner nets 0.87 ns, the rest about 0.8 ns with
no wiring at all giving 2.39 ns. The latch's logic nets carried 20 to 40 fF each, mostly coupling
between neighbours of one 21-track channel across its 94 um width, on near-minimum gates. The
latch was re-placed in loop order with short split tracks and each hold resistor under its node,
which cut q from 39.6 to 14.3 fF, sn from 35.6 to 9.9 fF and sa_n from 31.6 to 6.8 fF (cell
alone). The delay fell to 4.28 ns. One intermediate version was 0.42 ns slower although every loop
net was lighter, because ramp A had picked up 2.2 fF of coupling to CLK, whose falling edge kicked
the ramp down by about 3.7 mV at its start. The ramp wires now keep off the clock's track.

With the extracted core, the self-test raised a false flag at tt, 85 C, in one of 90 mismatch
runs: phase a's node read 0.240 V against about 0.30 V. Comparator A's output sat at 1.45 V with
its input at 0.255 V and VTH at 0.457 V. The NMOS diode needed 0.82 V at 85 C, which put both
input devices in triode, so the stage lost its gain and the sink of the test node closed a loop at
that level. The kit's models follow the finger width, so the schematic's single 4 um input
devices did not behave as the drawn 2 um halves: the same schematic with 2 um halves also flagged
(1 of 30 at 85 C, ``bist`` with ``--schematic --at temp=85``), and two 4 um halves a side still
flagged. Low-vt mirror and gain devices lower the diode by about 0.1 V and
cleared it (30 of 30 at 85 C on the schematic, 90 of 90 at tt on the extraction), with the
schematic delay at 2.52 ns. The extracted delay is now 4.04 ns, with the bench's present 7.95 uA
and 0.4668 V.

The ramp capacitors were sized for equal reach at ss_cold and ff_hot with 20 fF of estimated
wiring and the schematic delay. On the first extraction, code 63 reached only 7.888 MHz at ss_cold
and ``trimmed_frequency`` missed there. They are now 21.77 um a side (0.96 pF), which gives a
reach of 6.48% at ss_cold and 5.57% at ff_hot on the extraction (``trim`` bench at each corner).

Schematic against extraction at tt, both with 21.77 um capacitors and low-vt comparator loads
(``signoff sim signoff/core.toml core --corner tt`` and ``signoff sim signoff/thevix.toml trim``
and ``drift --corner tt``, with and without ``--schematic``). The core bench then fed VTH through
21 kohm. The converter's ladder measures 24.8 kohm at tt (its resistors alone, 1 uA into VTH), so
the bench now uses 25 kohm, which moved the extracted half period to 63.603 ns and the delay to
4.037 ns (``signoff sim signoff/core.toml core --corner tt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Half period, 7.95 uA and 0.4668 V
     - 59.451 ns
     - 63.598 ns
   * - Loop delay, 7.95 uA and 0.4668 V
     - 2.52 ns
     - 4.04 ns
   * - Frequency at code 32, 27 C, 1.8 V
     - 8.4283 MHz
     - 7.8796 MHz
   * - Trimmed code and frequency
     - 25, 7.9680 MHz
     - 34, 8.0054 MHz
   * - Drift at -40 C, 1.62 V
     - -0.873%
     - -0.721%
   * - Drift at -40 C, 1.98 V
     - -0.105%
     - +0.148%
   * - Drift at 85 C, 1.62 V
     - -0.201%
     - -0.579%
   * - Drift at 85 C, 1.98 V
     - -0.303%
     - -0.478%

The extraction lowers the frequency by 6.5% at code 32, of which the ramps' 27 fF of wiring gives
about 2.6% and the longer loop delay most of the rest. It moves the drift by 0.38 points at most,
hot at 1.62 V, where the 1.5 ns that the latch's wiring and the comparators' inner nets add to the
loop delay slows further. On the extraction the worst drift over the three corners is -1.04%
(ss_cold, 85 C, 1.62 V), against -1.14% on the schematic in the last run before the core was
drawn, so the threshold ladder was left as it is.

Spread over mismatch
--------------------

Before the comparator and the converter were resized, the untrimmed frequency at code 32 (tt, 27 C,
1.8 V, schematic) spread over mismatch seeds 1 to 10 with a standard deviation of 5.49% of ln f
about its nominal 8.4146 MHz. The shares of the blocks come from a scratch script that runs the
oscillator deck of ``benches/osc.py`` over the same seeds with the kit's mismatch switched off by a
``.param mismatch_factor=0`` line in the definition of every leaf block but the one under test. A
parameter set in a parent reaches its children, so the core's two capacitors and the converter's
resistors are switched through wrapper subcircuits instead. Each figure is the standard deviation of
ln f over the ten seeds with mismatch in that part alone:

.. list-table::
   :header-rows: 1

   * - Part
     - Before (commit 10a27cf)
     - Now
   * - every block
     - 5.49%
     - 1.78%
   * - comparators
     - 3.31%
     - 0.76%
   * - converter transistors
     - 2.68%
     - 0.91%
   * - converter resistors (string, threshold ladder, bias and replica loads)
     - 0.75%
     - 1.10%
   * - DAC
     - 0.33%
     - 0.31%
   * - latch
     - 0.02%
     - not run again
   * - ramp capacitors
     - 0.01%
     - not run again

Before, the shares added in quadrature to 4.35% against the 5.49% of the whole, and now to 1.65%
against 1.78%, with ten seeds each. The comparators and the converter were resized (Comparator
mismatch, Converter mismatch). The resistors' share rose because the only resistor change in the
converter returned the threshold ladder's lower leg to 32 minimum segments, whose heads match worse
than the 40.2 um body that they replace (Charging current against temperature, after the copy was
matched). That is the likely cause, not split further. The resistors now set the largest share.

On the re-drawn and extracted core, code 32 at tt runs at 7.8595 MHz without mismatch and from
7.5665 to 8.0199 MHz over seeds 1 to 10, a standard deviation of 1.73% of ln f. The ten seeds
average 0.96% below the nominal run, and the schematic's ten 0.15% below it. The runs used the
cells of a ``signoff sim`` run (its ``cells.spice``, which holds the extracted core) with the
project's model header (``python3 -m thevix.kit --corner tt --seed S``) and the oscillator runs of
``thevix/oscillator.py``, from a scratch script.

Re-drawn core
-------------

The comparator grew from 17.7 x 7.85 um to 19.8 x 13.35 um and the latch shrank from 94.0 x 150.4 um
to 94.0 x 50.745 um. ``layout/thevix_core.tcl`` now places every track above the latch from the
latch's height and the capacitors' side. The comparators stand 2 um apart about the core's middle,
with their tops 1.48 um above the capacitors as before. The core is 112.5 x 82.6 um, 9292.5 um²
where it was 20585 um² (``signoff run signoff/core.toml``, ``thevix_core.area_um2``). Two faults of
the first build, both found by ``signoff run signoff/core.toml --only drc,lvs``, were fixed in the
scripts:

- The comparator's VSS port sat at x = 3.4 to 4.0 um of the cell, so its riser down to the plate
  strap ran on the latch's CMPA riser, and LVS found CMPA and CMPB on VSS. Both supply ports of the
  comparator are now on its rail pads at the left end (x = 0.6 to 1.2 um).
- Comparator A's VDD riser, at the cell's right end at first, stood 0.19 um from the VTH port's
  met4 (2 KLayout and 15 Magic met4.2 errors).

With 21.77 um capacitors the trim bench on the re-drawn core gave a reach past 8 MHz of 1.96% at
ss_cold (code 63 at 8.157 MHz) and 13.01% at ff_hot (code 0 at 6.959 MHz), since the resized
comparator and converter narrowed the spread between the two extremes
(``signoff sim signoff/thevix.toml trim --corner X``). Both ends reach equally far when both
frequencies rise by the square root of 64 MHz² over their product, 6.2%. Scaled for that with the
loop delay held fixed, the capacitors are now 21.05 um a side (about 0.90 pF), and the same command
gives 8.09% at ss_cold (code 63 at 8.647 MHz, trimmed code 53 at 7.997 MHz) and 7.78% at ff_hot
(code 0 at 7.378 MHz, trimmed code 10 at 7.988 MHz).

``benches/core.sp`` feeds the core the DAC's code-32 current and VTH at tt. With the matched copy
these are 7.75 uA and 0.4665 V (a scratch copy of the trim bench's DAC sweep at tt that also writes
VTH), where they were 7.95 uA and 0.4668 V, and the bench now uses them. It gives a half period of
63.69 ns and a loop delay of 4.91 ns at tt (``signoff sim signoff/core.toml core --corner tt``),
against 63.60 and 4.04 ns on the last core. The larger comparator accounts for the longer delay.

Reach over mismatch
-------------------

The rows ``trim_reach_up_mismatch`` (code 63 at ss_cold) and ``trim_reach_down_mismatch`` (code 0 at
ff_hot) each run one oscillator at one code for each of ten mismatch seeds, at 27 C and 1.8 V on the
extracted core (``benches/reach.py``). At the last core's 21.77 um capacitors, before the comparator
and converter were resized, seed 1 put code 63 at ss_cold only 0.63% past 8 MHz
(``signoff sim signoff/thevix.toml reach_up reach_down --samples 2``). Now the code-63 reach at
ss_cold runs from 3.41% (seed 7) to 9.78%, and the code-0 reach at ff_hot from 6.33% (seed 5) to
11.51% (``signoff sim signoff/thevix.toml reach_up reach_down``), against the rows' 1%.

Drift over mismatch
-------------------

Drift after a trim at 27 C and 1.8 V, on the re-drawn and extracted core, nominal and over mismatch
seeds 1 to 10 at each corner's process and passives. For each corner and seed one search at 27 C and
1.8 V picked the code (the search of ``thevix/oscillator.py``, as the drift bench does), and that
code then ran at the four ends of temperature and supply (scratch script, the cells of a
``signoff sim`` run, the project's model header with the seed):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code, nominal and seeds
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 34; 32 to 39
     - +0.30%; -0.00 to +0.55%
     - +1.31%; +1.03 to +1.57%
     - -1.06%; -1.43 to -0.90%
     - -0.68%; -0.93 to -0.57%
   * - ss_cold
     - 53; 51 to 58
     - -0.06%; -0.40 to +0.20%
     - +1.11%; +0.73 to +1.33%
     - -1.26%; -1.56 to -1.07%
     - -0.54%; -0.76 to -0.35%
   * - ff_hot
     - 10; 8 to 15
     - +0.47%; +0.27 to +0.77%
     - +1.35%; +1.15 to +1.66%
     - -0.79%; -1.33 to -0.58%
     - -0.84%; -1.15 to -0.75%

Every point stays within the 2% of ``drift_stretch``. The seeds widen the nominal figure by at most
0.54 points (ff_hot, 85 C, 1.62 V). The last record, on the schematic before the repairs, gave
-2.05% for one seed at ss, -40 C and 1.62 V against -1.17% nominal. At -40 C the frequency now rises
by 0.9 to 1.2% from 1.62 to 1.98 V at the three corners, where the same step gave 0.87% at tt on the
last core.

Comparator mismatch
-------------------

Over mismatch seeds 1 to 10 at tt, 27 C, 1.8 V and code 32 (schematic), the comparators alone spread
the untrimmed frequency with a sigma of 3.31% of ln f, more than half of the 5.49% of the whole
macro. The share was split between the comparator's devices by scratch copies of the cell in which
every device outside one group stood in a wrapper subcircuit with ``.param mismatch_factor=0``, each
run by the seed script of Spread over mismatch above with mismatch on in the comparator alone. A copy
with every device wrapped gave 0.00%, and the nominal frequency of each copy was the cell's own
8.41462 MHz.

.. list-table::
   :header-rows: 1

   * - Group
     - Before
     - After
   * - Input pair (xinp, xinn)
     - 1.34%
     - 0.68%
   * - Mirror loads (xdiode, xmirror)
     - 2.52%
     - 0.57%
   * - Gain device (xgain)
     - 0.52%
     - 0.09%
   * - Tail, gain-stage source, output inverter, hold device
     - 0.06%
     - 0.03%
   * - Whole comparator
     - 3.31%
     - 0.99%

The cause was the mirror loads. At 0.42/0.25 um (0.105 um2, 17 mV of threshold sigma each) their
gm was 0.91 of the pair's at the trip point, so their offset reached the input almost whole
(operating point of the comparator alone at tt, PB from a 4.5 uA pfet diode, both inputs at
0.4668 V). The first stage's gain was only 5.8, because the pair's l=0.35 gave it a low output
resistance, and that let the gain device add 0.52%.

The input pair is now six 2 um fingers a side at l=0.5 (6 um2 a device) and the loads and gain
device are nfet_01v8_lvt 0.84/0.84 um. The loads' gm is 0.54 of the pair's and the first stage's
gain 12.8. Candidates were compared by that operating point, the core bench's delay at tt and a DC
sweep at 85 C with one input at 0.25 V, before the shares of the chosen ones were run:

- A pair at l=1 (four fingers a side) was 0.8 ns slower in the core bench than at l=0.5, and put
  4.4 mV of ripple on VTH against 1.5 mV.
- A pair at l=0.35 (six fingers a side) held its tail about 0.1 V lower, nearer the mirror's diode.
- Larger loads set the delay. Loads of 1/1 um alone, with the old pair, added 0.8 ns.
- Standard-vt loads matched worse than their 3.4 mV·um predicts. With 1/0.5 um and 1.5/0.5 um
  loads the comparator's share was 1.58% and 1.52% against an estimate of 1.0%. The kit's
  nfet_01v8 carries its mismatch draw inside ``swx_vth``, which its ``delvto`` multiplies by the
  device's size terms, (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999) with w and l in um.
  That is 1.45 at 0.84 um square and 1.51 at 1/0.5 um, so the coefficient is 4.9 and 5.1 mV·um
  there. nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt add their draw outside the size terms.

Figures before and after, schematic, from the commands named in each row (before: the cell of
commit 10a27cf; after: commit 093d34e). The osc runs are ``python3 benches/osc.py --process P
--temp T --vdd V --code 32 --out RUNDIR``, with the passives of the process (high at ss, low at ff).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Comparator share of sigma(ln f), tt, seeds 1 to 10 (seed script, comparator alone)
     - 3.31%
     - 0.99%
   * - Loop delay, ``signoff sim signoff/core.toml core --corner tt --schematic``
     - 2.52 ns
     - 3.31 ns
   * - Loop delay, same at ss_cold and ff_hot
     - 3.08 and 2.22 ns
     - 3.80 and 3.12 ns
   * - Half period, tt, ss_cold, ff_hot (same runs)
     - 59.45, 66.95, 52.59 ns
     - 61.25, 68.23, 54.84 ns
   * - Mean ramp capacitance from 20 to 440 mV, tt, ss_cold, ff_hot (scratch copy of the core
       bench that also times the ramp)
     - 970.1, 1088.6, 857.8 fF
     - 986.5, 1097.5, 880.2 fF
   * - Same at tt, -40 C and 85 C (``--at temp=``)
     - 968.6 and 971.2 fF
     - 978.2 and 992.5 fF
   * - VTH ripple in the oscillator, tt, code 32, peak to peak after 1.2 us (scratch copy of
       osc.py's deck saving VTH)
     - 0.71 mV
     - 1.78 mV
   * - Frequency at code 32, ss, -40 C, 1.62 V
     - 6.9889 MHz
     - 6.8614 MHz (-1.84%)
   * - Frequency at code 32, tt, 27 C, 1.8 V
     - 8.4146 MHz
     - 8.1668 MHz (-2.99%)
   * - Frequency at code 32, ff, 85 C, 1.98 V
     - 10.4541 MHz
     - 10.0117 MHz (-4.32%)
   * - Code 32 at tt from its 27 C, 1.8 V value: -40 C and 85 C at 1.8 V
     - -0.51% and -0.48%
     - +0.20% and -0.86%
   * - Same at 27 C: 1.62 V and 1.98 V
     - -0.13% and +0.29%
     - -0.12% and +0.35%
   * - Same at -40 C: 1.62 V and 1.98 V
     - -0.94% and -0.15%
     - -0.30% and +0.63%
   * - Same at 85 C: 1.62 V and 1.98 V
     - -0.20% and -0.27%
     - -0.56% and -0.68%
   * - Code 32 at ss (high passives) from its 27 C, 1.8 V value, at -40 C with 1.62 and 1.98 V and
       at 85 C with 1.62 and 1.98 V
     - -1.18%, -0.28%, -0.44%, -0.14%
     - -0.69%, +0.25%, -0.62%, -0.47%
   * - Self-test flag, ``python3 -m thevix.plain benches/bist.sp --process P --temps -40 27 85
       --seeds 30 --flag flag --out RUNDIR``, tt, ss, ff
     - 0 of 90 each
     - 0 of 90 each
   * - Test node over those runs, phase a and phase b, tt
     - 0.272 to 0.327 V, 0.275 to 0.331 V
     - 0.272 to 0.327 V, 0.275 to 0.330 V
   * - Same at ss
     - 0.265 to 0.320 V, 0.269 to 0.325 V
     - 0.265 to 0.320 V, 0.269 to 0.325 V
   * - Same at ff
     - 0.277 to 0.345 V, 0.280 to 0.346 V
     - 0.277 to 0.345 V, 0.281 to 0.346 V
   * - ``python3 benches/faultscan.py --process tt --out RUNDIR``: coverage_pct and
       margin_coverage_pct
     - 56.5% and 55.6% (as recorded)
     - 56.504% and 55.556% (417 of 738)

The larger pair adds gate capacitance to each ramp: 16 fF at tt, 9 fF at ss_cold and 22 fF at
ff_hot, and 10 fF at -40 C against 21 fF at 85 C at tt. The part that grows when hot is the likely
cause of the new temperature slope at tt (the loop delay itself rose by 0.42 ns from -40 to 85 C,
as before, 0.41 ns), since the delay alone did not change its slope. This was not split further.
At tt the code-32 frequency now falls by about 1.1% from -40 to 85 C instead of staying flat, and
the threshold ladder, which was proportioned for the old comparator, no longer cancels that.
At ss with high passives every drift point stays within 0.7%.

The frequency at code 32 fell by 1.84% at ss_cold and by 4.32% at ff_hot, so the spread between
the two extremes narrowed by 2.5%. That adds reach at both ends once the ramp capacitors are
re-centred. Until then code 63 at ss_cold reaches about 1.8 points less past 8 MHz on the
schematic, and about 2.6 points less by the extracted comparator's half period below.

The comparator drawn and extracted alone (Magic, wiring capacitance, in the schematic core of a
scratch copy of the core bench, ``signoff sim`` with ``--schematic``) gave a loop delay of 3.30,
3.87 and 3.10 ns before and 4.31, 4.84 and 4.21 ns after, and half periods of 60.35, 67.84 and
53.58 ns before and 62.68, 69.64 and 56.35 ns after (tt, ss_cold, ff_hot). On the extracted core,
which stood at 63.60 ns, the ``core_half_period`` row (at most 64.4 ns) would then read about
65.9 ns, an estimate, so the ramp capacitors must be re-centred before that row and
``trim_coverage`` can pass.

Comparator layout
-----------------

The comparator is 19.8 x 13.3 um. The pair's twelve fingers stand in one diffusion as
ABBAABBAABBA with a dummy at each end, the tail and gain-stage source keep their common-centroid
row above the pair, and the three 0.84 um loads stand alike under the pair. Errors met on the way,
each found by ``signoff run --only drc,lvs`` of a scratch configuration of kind analog that lists
the comparator alone, and fixed in the script:

- Via landings on the gate lines, 0.26 um wide on a 0.23 um riser, left a 0.105 um notch above the
  gate contacts (26 errors in KLayout, 98 in Magic). The gate lines now sit 0.2 um higher.
- The gate contact of a 0.84 um nfet is 0.8 um wide and ends 0.05 um from its drain column, so a
  drain cannot leave upward on met1 (4 errors in KLayout, 20 in Magic). The drains of the mirror
  and of the gain device are taken up in met2.

The cell no longer fitted the slot that ``layout/thevix_core.tcl`` gave it (17.7 x 7.85 um), and
``make layout`` stopped at the core ("xcmp_a spans 37.65 169.3 57.45 182.65, outside its slot"). At
the old 20 um pitch the two cells' n-wells would have stood 0.2 um apart. The core was re-planned
for it (Re-drawn core, above).

Converter current with EN low
-----------------------------

With EN, TEST and CHK_EN low, TRIM_IN0 low and code 63, the converter drew 16.85 uA at tt, 11.76 uA
at ss_cold and 23.65 uA at ff_hot, out of 43.14, 33.76 and 56.21 uA for the analog macro. The
half-current copy conducted with pg parked, about 10.6 uA at tt into ``xcopy_off``, and the two
parking replicas drew about 6 uA (2.39 uA in the pg replica and 3.67 uA in the PD replica at tt).
The figures are from a scratch deck of ``thevix_analog`` (schematic core) with 0 V sources in the
converter's VDD and VREF feeds, pins driven through 500 ohm, VREF through 1 kohm, a transient to
6 us with a 2 ns step and currents averaged from 4 to 6 us.

The copy now has a series switch at its drain, ``xcopy_on``, the string switch at half width. A
first version with both switches 0.35 um long leaked 0.85 uA through the string switch and
0.57 uA through the copy switch at ff_hot, since each sits with VDD on its source and its gate and
its drain held at VSS. Both switches are now 1 um long (8/1 um and 4/1 um), which leaks 15 and
8 nA at ff_hot and drops 87 mV at ss_cold, where the string device keeps 0.21 V above its
saturation voltage. The charging current moves by -0.18% from 1.62 to 1.98 V at tt, against
-0.41% before.

Parking replicas of lower current
---------------------------------

The replicas were scaled to carry about a twelfth and a twentieth of their current. The PD
replica is three DAC units (``w=1.26 l=8 nf=3``) on 4.2 Mohm, at the 58 nA a unit of the 64-unit
replica carried, and parks PD within 4 mV of where that one did. The pg replica was at the minimum
width, so its width over length was cut instead:

- 16 devices of 0.42/2 um in series, one gate, on 4.8 Mohm (same density as before) parked pg
  27 to 45 mV low at the three corners, since each device of the stack sees a small drain voltage
  and so loses the drain-induced lowering of its threshold.
- One 0.42/20 um device at the same density (3.0 Mohm) parked pg 31 to 37 mV low, for the same
  reason and the longer device's own threshold.
- One 0.42/20 um device on 3.6 Mohm, at 0.84 of that density, parks pg within 13 mV. It is in
  the circuit now.

Scratch decks of a diode-connected replica and its res_high_po load alone (one operating point at
each corner) sized them. The figures below are from the disabled-current deck above:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt now
     - ss_cold before
     - ss_cold now
     - ff_hot before
     - ff_hot now
   * - Converter current, VDD and VREF
     - 16.85 uA
     - 0.375 uA
     - 11.76 uA
     - 0.246 uA
     - 23.65 uA
     - 0.582 uA
   * - pg and stage1 parked
     - 0.7176 V
     - 0.7171 V
     - 0.5034 V
     - 0.4986 V
     - 0.9160 V
     - 0.9292 V
   * - PD parked
     - 0.7350 V
     - 0.7323 V
     - 0.5226 V
     - 0.5191 V
     - 0.9578 V
     - 0.9610 V
   * - Analog macro, VDD pin
     - 43.14 uA
     - 26.67 uA
     - 33.76 uA
     - 22.25 uA
     - 56.21 uA
     - 33.14 uA

At tt the replicas take 0.200 and 0.175 uA of the 0.375 uA. The rest of the macro's current is the
latch's test loads (15.9 uA into the PHASE pin at tt). The replicas' loads add 7.8 mm of
minimum-width res_high_po (13 segments of 600 um) in place of 0.5 mm.

Converter mismatch
------------------

The converter's transistors gave 2.68% of the frequency sigma at tt (the seed script of Spread over
mismatch above, mismatch on in the converter's transistors alone, seeds 1 to 10, schematic, 8.4146 MHz
nominal).
The split is from the charging current at code 32, tt, over seeds 1 to 40. The scratch deck is
the trim bench's DAC sweep deck at one code (converter, DAC, kit buffers, steering switch, ramp A
held at 0.3 V), with ``.param mismatch_factor=0`` in the converter and the DAC and the chosen
converter devices wrapped in subcircuits that set it back to 1:

.. list-table::
   :header-rows: 1

   * - Devices
     - Sigma of the charging current, before
     - Now
   * - all converter transistors
     - 2.62%
     - 0.96%
   * - copy and string device (``xcopy``, ``xstring``)
     - 1.72%
     - 0.61%
   * - mirror mains (``xmain_in``, ``xmain_pd``)
     - 1.86%
     - 0.62%
   * - mirror cascodes (``xcasc_in``, ``xcasc_pd``)
     - 0.02%
     - 0.03%
   * - op-amp input pair
     - 0.29%
     - 0.29%
   * - op-amp loads
     - 0.19%
     - 0.19%
   * - PC diode (``xpc``)
     - 0.000%
     - 0.000%
   * - string and copy switches
     - 0.004%
     - 0.003%
   * - the rest (bias, second stage, PB and PC branches, foot)
     - 0.02%
     - 0.02%

The op-amp's offset moved the string top by 3.46 mV (sigma), 0.35% of VREF. The mains were in
moderate inversion (gm/I 13.7 /V at 8/2 um), so their 16 um2 each gave more than the copy pair.
The mains are now 16/6 um (96 um2, gm/I 12 /V at tt) with the PB and PC mains at the same length,
and ``xrc`` is 31 um, which keeps the mains' drains at 0.19 to 0.22 V and the PB cascode 65 mV
above its saturation voltage at ss_cold. The string device is 12/6 um in two fingers and the copy
one such finger (6/6 um), the same W/L as before. With the matched drains the copy carries 0.500
of the string current, where it carried 0.513. The seed script now gives 0.91% (nominal 8.2155 MHz).

The gate area on pg went from 12 to 108 um2 and on the mirror's gate line from 46 to 274 um2.
The first edge after enable at ss_cold came 0.23 us later, because the mirror's gate line charges
from VSS after enable. Loop figures from ``signoff sim signoff/thevix.toml loop --corner X``
(schematic, codes 0 and 63 alike), start-up figures from ``signoff sim signoff/thevix.toml startup
--corner X`` (extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before, now
     - ss_cold before, now
     - ff_hot before, now
   * - Phase margin
     - 99.1, 78.3 deg
     - 107.4, 86.6 deg
     - 92.4, 71.9 deg
   * - Gain margin
     - 17.5, 21.0 dB
     - 14.6, 19.1 dB
     - 19.5, 21.6 dB
   * - Unity-gain frequency
     - 1.92, 1.90 MHz
     - 1.98, 2.03 MHz
     - 2.00, 1.96 MHz
   * - First settled edge after enable
     - 0.491, 0.556 us
     - 0.513, 0.739 us
     - 0.536, 0.507 us
   * - First settled edge after a supply ramp
     - 0.239, 0.178 us
     - 0.151, 0.247 us
     - 0.162, 0.163 us
   * - Bias settled to 1%, worse of enable and ramp
     - 0.153, 0.246 us
     - 0.356, 0.342 us
     - 0.194, 0.230 us
   * - First settled edge after TEST falls, worse phase
     - 0.215, 0.221 us
     - 0.255, 0.258 us
     - 0.170, 0.179 us

The planted fault ``tests/faults/nulling_resistor_short.patch`` was regenerated against the new
file. On a patched copy ``benches/loop.py`` gives -79.2, -88.2 and -69.0 deg at tt, ss_cold and
ff_hot.

Charging current against temperature, after the copy was matched
----------------------------------------------------------------

The copy's old current ratio rose with temperature (the short low-Vt devices followed the copy's
drain voltage, see Charging current against temperature), and the threshold ladder had been
proportioned with that rise. With the copy matched, the charging current follows the string. Code
32 at tt, 1.8 V, one operating point of the DAC-sweep deck:

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 27 C
     - 85 C
   * - Charging current before
     - 7.9888 uA
     - 7.9497 uA
     - 7.8608 uA
   * - Charging current, matched copy
     - 7.8732 uA
     - 7.7528 uA
     - 7.6203 uA
   * - VTH, old ladder
     - 0.47403 V
     - 0.46680 V
     - 0.46156 V
   * - Charging current over VTH from 27 C, before
     - -1.04%
     -
     - +0.00%
   * - The same, matched copy and old ladder
     - +0.01%
     -
     - -0.60%
   * - VTH, lower leg of 32 minimum segments
     - 0.47673 V
     - 0.46649 V
     - 0.45790 V
   * - Charging current over VTH from 27 C, now
     - -0.63%
     -
     - +0.14%

The lower leg of the ladder is back to minimum segments (32 of them, no 40.2 um body), whose heads
carry no temperature coefficient, so VTH moves by about -320 ppm/K and the charging current over
VTH stays within 0.45% of its earlier course. Drift after a trim at 27 C and 1.8 V, on the
schematic (the search and oscillator runs of ``benches/drift.py``, one trim and four rows a
process, scratch script):

.. list-table::
   :header-rows: 1

   * - Process
     - Code before and now
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 26, 29
     - -0.940, -0.539%
     - -0.187, +0.218%
     - -0.162, -0.383%
     - -0.260, -0.074%
   * - ss, high passives
     - 47, 49
     - -1.174, -0.742%
     - -0.198, +0.293%
     - -0.552, -0.784%
     - -0.165, +0.021%
   * - ff, low passives
     - 0, 3
     - -0.742, -0.413%
     - -0.183, +0.129%
     - +0.362, +0.175%
     - -0.277, -0.070%

At ff code 0 ran at 8.102 MHz before, so that trim was at the end of the range on the schematic.

Frequency and trim after the converter change
---------------------------------------------

The copy's ratio had also moved with the corner (its drain voltage differed from the string's by
56 mV at ss_cold, 85 mV at tt and 112 mV at ff_hot), so the charging current fell by 2.5% at tt, 0% at
ss_cold and 4.2% at ff_hot. Code 32, ``python3 benches/osc.py``, schematic: 8.4146 to 8.2155 MHz
at tt, 6.9889 to 6.9514 MHz at ss_cold, 10.4541 to 10.0702 MHz at ff_hot. On the extracted core
(``signoff sim signoff/thevix.toml trim --corner X``) the reach past 8 MHz went from 6.48 to 5.27%
at ss_cold (code 63 at 8.421 MHz) and from 5.57 to 9.34% at ff_hot (code 0 at 7.253 MHz), so the
ramp capacitors can be re-centred for a narrower spread.

DAC steps with mismatch follow the draw order
---------------------------------------------

The same trim runs gave largest steps with mismatch of 1.046% at ss_cold, 1.057% at ff_hot and
1.055% at tt, against 0.975, 0.980 and 0.980% before. The DAC is unchanged. One unconnected
nfet_01v8 added to the old converter moved the DAC sweep's largest step for seed 2 from 0.990 to
1.102% and for seed 3 from 0.970 to 1.129% (scratch copy of the trim bench's sweep, tt), because
every device ahead of the DAC in the netlist takes its own draws from the seeded sequence. The
ten seeds therefore sample other DAC draws whenever a block ahead of it gains a device, and the
worst of ten moves with them.

Switched test holds
-------------------

The 16 res_high_po hold loads of the latch (w = 0.35 um, l = 672 um, 0.67 Mohm at tt by the kit's
model) stayed connected outside test mode. At tt and code 63 the supply current was 124.4 uA with
PHASE low and 112.6 uA with PHASE high, and with EN low the macro drew 43.2 and 22.2 uA (schematic,
scratch copies of ``benches/supply.sp`` with the phase source at either level and of the same deck
with EN held low, run by ``python3 -m thevix.plain DECK --process tt``). Each hold must conduct in
test mode only, and every device that does so adds six faults to the core list, so each arrangement
was counted by the fault scan before one was drawn. The counts used a scratch copy of
``benches/faultscan.py`` that skips the converter and DAC faults, at tt, 27 C and 1.8 V on the
schematic (``python3 benches/faultscan.py --process tt``). The first row repeats the committed
circuit with the same copy.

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
   * - nfet_01v8 0.42/4 um, gate TEST
     - 802
     - 439
     - 54.74%
     - 53.37%
   * - nfet_01v8_lvt 0.42/8 um, gate TEST
     - 802
     - 443
     - 55.24%
     - 53.99%
   * - nfet_01v8_lvt 0.42/4 um, gate TEST
     - 802
     - 441
     - 54.99%
     - 53.99%
   * - nfet_01v8_lvt 0.42/20 um, gate TEST
     - 802
     - 437
     - 54.49%
     - 53.74%
   * - nfet_01v8_lvt, 0.42/20 um on ``sa_n``, ``sb_n``, ``sn`` and ``clk_n`` and 0.42/8 um on the
       rest (built)
     - 802
     - 443
     - 55.24%
     - 53.74%

The switched resistors miss the 52% that the choice required. A switch that is on in both phases
shows little of its own: of its 6 faults the gate-drain short (TEST on the node) was found for all 16
and the gate-source short for 2. A resistor short behind the switch now leaves the node on the
switch's drive, so 6 of the 16 resistor shorts found before were lost, and the switch passes a high
level only to VDD minus its threshold, which lost the six opens named below on ``sa_n``, ``sb_n`` and
``testa``.

A TEST-gated nmos in place of each resistor shows its drain-source short, its short from TEST to the
node and, for the 14 holds on PHASE or its complement, its short from TEST to that line (46 of 96
faults). It passes a high level only to VDD minus its threshold. With the standard 0.42/8 um device
(0.95 V at tt and 0.76 V at ss_cold, 10 Mohm load, a scratch deck of the device alone) ten drain and
source opens that the resistors showed were lost, those of the nmos pull-downs of ``disa``,
``disb``, ``sa_n``, ``sb_n`` and ``testa``. The low-vt device passes about 1.06 V at tt (0.86 V at
ss_cold) and shows the four opens on the discharge gates again. The six on ``sa_n``, ``sb_n`` and
``testa`` stay lost at that level. A 4 um device gains nothing, and a 20 um one (about 1.0 V at tt)
loses the discharge gates' opens again.

A pfet pull-up gated by ``testa_n`` or ``testb_n`` beside the three nodes whose opens stay lost
would win back those six faults less its own undetectable ones (estimate from the scan above, about
+0.25 points, not counted). It would need an n-well in the bank and was not pursued.

Test node at ff_hot with 8 um holds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every hold a low-vt 0.42/8 um device, the ``bist`` bench flagged 1 of 90 fault-free runs at
ff_hot (85 C, seed 8, phase b) on a scratch extraction of the core with the new latch
(``signoff sim signoff/thevix.toml bist --corner ff_hot``). On the schematic the same corner gave
no flag but put phase b's node at up to 0.358 V against an upper tap near 0.363 V
(``signoff sim signoff/thevix.toml bist --corner ff_hot --schematic``). Single runs of
``benches/bist.sp`` at ff, 85 C, 1.98 V and low passives (schematic, no mismatch) show the rise:

.. list-table::
   :header-rows: 1

   * - Holds
     - Node, phase a
     - Node, phase b
   * - res_high_po 0.35/672 um (before)
     - 0.3265 V
     - 0.3309 V
   * - nfet_01v8 0.42/8 um
     - 0.3321 V
     - 0.3405 V
   * - nfet_01v8_lvt 0.42/8 um
     - 0.3348 V
     - 0.3446 V
   * - nfet_01v8_lvt 0.42/20 um
     - 0.3282 V
     - 0.3325 V
   * - 20 um on ``sa_n``, ``sb_n``, ``sn``, ``clk_n``, 8 um on the rest (built)
     - 0.3288 V
     - 0.3330 V

Putting back one 8 um hold at a time among 20 um ones found the cause. The holds on ``sb_n`` and
``sa_n`` raise the node by 6.4 mV in phase a and b, those on ``sn`` and ``clk_n`` by 4.2 and 3.7 mV
in phase b, and each of the others by under 1 mV. The hold pulls the idle steering gate down (``sb_n``
at 1.943 V against 1.969 V with the resistors in phase a), and that switch then passes 0.79 uA from
the idle ramp, which sits at VDD, into the charging current, against 0.58 uA with the resistors.
On ``sn`` and ``clk_n`` the hold lifts the low level of an output that feeds the node. Those four
holds are now 20 um long (about 3.8 uA at tt, near the resistors' current), and the count stays at
443 of 802.

Long nfet_01v8 at ss
~~~~~~~~~~~~~~~~~~~~

A scratch ``.dc`` sweep of the drain of a lone nfet_01v8 of w = 0.42 um, l = 20 um, gate at VDD,
stops at ss (-40 and 85 C) with an invalid model, as the converter's parking replica did. The same
device at l = 8 um, which lies in the same 8 to 20.2 um bin, and nfet_01v8_lvt at l = 4, 8 and
20 um sweep at tt, ss and ff at both temperature ends with a positive output conductance
throughout. The holds use nfet_01v8_lvt at l = 8 and 20 um.

Latch bank
~~~~~~~~~~

The bank under the latch's rows is now placed and routed by ``layout/thevix_latch.tcl`` itself:
the 16 holds dealt to three rows, the four feeds and two sinks turned to lie along the bank, and the
test load in two rows. Every wire that rises from the bank stands on a multiple of 0.7 um and every
drop from the logic rows on an odd multiple of 0.35 um, and the tracks are assigned left edge first.
The first build gave 36 Magic and 6 KLayout met2 spacing errors where a hold's wire and the drop of
the same net stood 0.35 um apart with their vias on one track. Those vias are now joined in met2,
and ``signoff run`` of a scratch configuration listing only ``thevix_latch`` (kind analog) gives
zero DRC errors in both tools and an LVS match.

The sign-off LVS compares resistor lengths after series merging: a feed described as l = 120 um
against a drawn 134 um failed. Each feed is therefore drawn as four strips of 33.5 um, as long as
the schematic's device in total. The six further heads of the drawn feeds add about 2% (137.2
against 134.3 kohm at tt, from the kit's model), which the extraction carries and the schematic
does not.

Start-up bench on the schematic latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/thevix.toml startup --corner tt --schematic -j 2`` stopped with "periods
still move at the end of the record" once the holds were switched, and on the final latch it gave
2.572 us after TEST falls and 1.340 us after a supply ramp, so ``restart_after_test`` read as missed.
The CLK records held runt pulses, and periods near 30 and 147 ns among the 118 ns ones. The bench runs
its transients with trtol=7 and a 1 ns step ceiling (``deck.COARSE_OPTIONS``). The kit's
res_high_po model puts half of its poly-to-substrate capacitance on each end, so every 672 um hold
had loaded its logic node, and the schematic latch's nodes are now lighter. The enable case with no
holds at all shows the runts as well, the latch with the resistors does not, and the same deck with
trtol=1 and a 0.1 ns ceiling runs at 118.29 ns from the fifth period on without a runt (scratch
decks at tt). The runts come from the step control, not from the circuit. A scratch copy of
``benches/startup.py`` with ``deck.TRAN_OPTIONS`` (trtol=1) in place of the coarse options gives, at
tt on the schematic (``python3 startup.py --process tt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Resistor holds
     - Switched holds
   * - First good edge after enable
     - 0.568 us
     - 0.563 us
   * - First good edge after a supply ramp
     - 0.203 us
     - 0.167 us
   * - Bias settled after enable
     - 0.150 us
     - 0.150 us
   * - First good edge after TEST falls (``test_exit_edge_us``), worse phase
     - 0.199 us
     - 0.198 us

The extracted core carries its wiring on these nodes. The bench as committed, run on a scratch
extraction of the core with the new latch, gives 0.489 us after enable and 0.215 us after TEST falls at
tt (``signoff sim signoff/thevix.toml startup --corner tt``).

Figures of the switched holds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before is commit 10a27cf, after is the latch of commit 99c5487 (the layout of 48aea82 is the same
GDS). Schematic unless a row says extracted. The extracted rows come from a scratch copy of the core's
script with every height moved down by the 99.655 um that the latch lost, with the old comparator,
converter and 21.77 um capacitors. The core as committed is under Re-drawn core above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Command, corner
     - Before
     - After
   * - Supply current at code 63, PHASE low and high
     - scratch copies of ``benches/supply.sp`` by ``python3 -m thevix.plain``, tt
     - 124.4 and 112.6 uA
     - 99.8 and 99.8 uA
   * - Supply current at code 63, extracted
     - ``signoff sim signoff/thevix.toml supply --corner tt``
     - 127.7 uA (CI run of 096935f)
     - 104.1 uA
   * - Current with EN low, PHASE low and high
     - scratch deck, EN held low, 2 to 3 us average, tt
     - 43.2 and 22.2 uA
     - 16.9 and 16.9 uA
   * - Code 32
     - ``python3 benches/osc.py --process tt --code 32``
     - 8.4146 MHz
     - 8.4556 MHz
   * - Coverage of the core list (25 mV past the window)
     - ``signoff sim signoff/thevix.toml faultscan --corner X --schematic -j 2``
     - 56.37% at tt (416 of 738)
     - 55.24% (53.74%) at tt, 53.37% (52.62%) at ss_cold, 55.99% (55.74%) at ff_hot, of 802
   * - Converter and DAC coverage, phase a
     - the same, tt
     - 43.1% and 26.2% (README)
     - 43.1% and 26.2%
   * - Fault-free flags, 30 seeds at -40, 27 and 85 C, node range over both phases
     - ``python3 -m thevix.plain benches/bist.sp --process P --temps -40 27 85 --seeds 30 --flag flag``
     - 0 of 90 each; 0.272 to 0.331 V (tt), 0.265 to 0.325 V (ss), 0.277 to 0.346 V (ff)
     - 0 of 90 each; 0.273 to 0.331 V (tt), 0.266 to 0.325 V (ss), 0.278 to 0.347 V (ff)
   * - Fault-free flags, extracted
     - ``signoff sim signoff/thevix.toml bist --corner X``
     - 0 (CI run of 096935f)
     - 0 of 90 at tt, ss_cold and ff_hot; node up to 0.349 V at ff_hot
   * - Ramp half period, extracted
     - ``signoff sim signoff/core.toml core --corner tt``
     - 63.603 ns
     - 63.573 ns
   * - Latch and core outlines
     - ``make layout``
     - 94.0 x 150.4 um, core 112.5 x 182.95 um
     - 94.0 x 50.745 um, core 112.5 x 83.295 um (scratch script)

Supply and disabled current, every pin counted
----------------------------------------------

``benches/supply.sp`` read the current of the VDD source alone, while the pins were driven by ideal
sources through 500 ohm, so current into PHASE through the test holds went uncounted. It now drives
EN, TEST, PHASE, CHK_EN and the six code pins through kit buffers (sky130_fd_sc_hd__buf_1) on the
measured supply, adds the current of the VREF source, and runs one 20 us transient: disabled from
power-up with PHASE low and then high, running at code 63 with PHASE high and then low, and disabled
again. ``disabled_current`` (at most 1 uA) holds the three disabled readings and ``supply_current``
the two running ones. ``tests/test_supply_deck.py`` runs the deck's measurements on known currents.

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - Before the repairs (commit 4965837)
     - Now
   * - Running at code 63, PHASE low and high
     - 137.5 and 137.4 uA
     - 110.9 and 110.9 uA
   * - Of which VREF
     - 9.93 uA
     - 9.94 uA
   * - Disabled from power-up, PHASE low and high
     - 42.8 and 29.9 uA
     - 0.379 and 0.380 uA
   * - Disabled after running, PHASE low
     - 42.8 uA
     - 0.396 uA

Both from ``signoff sim signoff/thevix.toml supply --corner tt`` on the extracted core. The VREF
current was never part of the supply figure before, so the first cut's 99.5 uA compares with the
110.9 uA less 9.9 uA. The converter carries 0.375 uA of the disabled current (Converter current
with EN low), and the rest is leakage.

Self-test at the crossings
--------------------------

The self-test bench ran again at the crossings of the last record, 30 mismatch seeds each, on the
re-drawn and extracted core (``benches/bist.sp`` with the cells of a ``signoff sim`` run and the
project's model header, scratch script). The bench now prints the checker's taps and the node's
distance from the nearer tap in either phase (``tap_clearance_mv``).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.62 V, res and cap low
     - ff, 85 C, 1.62 V, res and cap high
   * - Flag raised
     - 0 of 30
     - 0 of 30
   * - Node, phase a and phase b
     - 0.2810 to 0.2984 V, 0.2858 to 0.3043 V
     - 0.3180 to 0.3335 V, 0.3176 to 0.3379 V
   * - VL and VH over the seeds
     - 0.2519 to 0.2549 V, 0.3613 to 0.3660 V
     - 0.2530 to 0.2560 V, 0.3630 to 0.3675 V
   * - Nearest approach to VL, to VH
     - 29.2 mV, 59.9 mV
     - 63.6 mV, 27.1 mV

The last record estimated about 10 mV at both crossings from taps that the bench did not print. Before
the repairs the nearest approach at tt was 22.6 mV (-40 C), and on the re-drawn core it is 26.7 mV at
ff_hot (-40 C) (``signoff sim signoff/thevix.toml bist --corner X``, ``tap_clearance_mv``).

The trim's reach at these crossings (Crossings, Trim reach at the passive crossings) was run again on
the extracted core at 27 C and 1.8 V: code 0 runs at 8.389 MHz with slow transistors and low
passives, 4.86% above 8 MHz, and code 63 at 7.612 MHz with fast transistors and high passives, 4.85%
below. No code reaches 8 MHz at either crossing, as before (8.315 and 7.666 MHz on the schematic).

Checker header and pull-downs
-----------------------------

The checker's size comments gave the header's drop as under 5 mV and the fail-safe pull-downs as
700 kohm. In the self-test state of ``benches/bist.sp`` (both phases, schematic, before the
converter was resized) the header drops
13.5 mV at tt, 14.3 mV at ss_cold and 13.8 mV at ff_hot, and a pull-down (res_high_po 0.35 x 470 um)
carries 1 V as 469, 501 and 427 kohm (scratch copy of the deck). The comments now say so.

Bench changes
-------------

- ``benches/bist.sp`` read phase b at 4 us, the run's last point. A measure at the run's own end
  failed in a test deck whose last step fell short of it ("out of interval"), and then the flag was
  never computed. The run now ends at 4.02 us with the reads where they were.
  ``tests/test_bist_deck.py`` runs the deck's measurements on known waveforms.
- The oscillator runs of the trim, drift and reach benches read periods from 1.2 to 2.2 us, where
  they read to 2.7 us, and a code too slow for six periods there (code 0 near 5.4 MHz at ss_cold) is
  run again, long enough for eight. The last record found windows from 1.2 to 2.2 us within 0.0045%
  of longer ones. Code 0 at ss with high passives gave 5.461617 MHz after the second run, the same
  as one run to 2.7 us. At tt, code 32, ngspice took 6.9 s to 1.2 us and 15.1 s to 2.7 us on the
  schematic, so a run to 2.2 us takes about 18% less than one to 2.7 us at that rate.
- ``make signoff-tt`` runs every bench of ``signoff/thevix.toml`` at tt in one ``signoff sim``
  call on the machine's cores. It ran them one call each under ``set -e``, so the first bench with
  a missed row stopped the rest.

Converter coverage after the repairs
------------------------------------

The fault scan at tt reads the converter's and the DAC's faults in phase a as extra figures, which
no row binds. The converter's coverage fell from 43.1% to 35.7% (164 of 460), and the DAC's rose from
26.2% to 27.6% (``signoff sim signoff/thevix.toml faultscan --corner tt``). The converter's list grew
by 78 faults, from the threshold ladder's 28 further minimum segments, the replicas' longer loads and
the copy's switch, while its detections stayed at about 164. The ladder's lower leg and the
replicas' loads carry 90 resistor faults, and none of them moves the test node.

With them the scan at tt took 1058 s of CPU. They are a third of the solutions that the scan runs
at tt (670 of 1987), so ``benches/faultscan.py`` now reads them only with ``--extras``, which
``make faultscan`` passes and the sign-off run does not. CI's scan reads the core's faults alone. The core's
coverage in the same run is 55.2% (443 of 802), 54.0% with the node 25 mV past the window, with 12
faults run as power-up transients.

CPU time of CI on the repaired core
-----------------------------------

``.ci/run`` on a clean clone of commit 15b0a1e, with an empty HOME on 8 cores and nothing else
running, passed (SIGNOFF PASS for ``signoff/core.toml``, SIGNOFF OPEN for ``signoff/thevix.toml``
with every failure listed) in 31 min 59 s and 174.9 CPU-minutes, over both budgets. The ngspice CPU
of the command benches, summed over their runs (each bench's ``command.log``):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - All
   * - search
     - 22.5 min
     - 23.2 min
     - 22.1 min
     - 67.7 min
   * - faultscan (core faults only)
     - 16.2 min
     - 15.0 min
     - 12.5 min
     - 43.7 min
   * - drift, four points
     - 4.8 min
     - 7.0 min
     - 5.2 min
     - 17.0 min
   * - trim
     - 4.1 min
     - 4.5 min
     - 3.6 min
     - 12.3 min
   * - startup
     - 2.6 min
     - 2.4 min
     - 2.8 min
     - 7.8 min
   * - reach_up and reach_down, 10 samples each
     -
     - 3.8 min
     - 3.5 min
     - 7.3 min

The 270 runs of the self-test bench, the supply, fail-safe and loop benches, ``signoff/core.toml``
and the build take the rest. The three search runs started 6.6 min into the sign-off of
``signoff/thevix.toml``, behind the runs of the rows before them, and each took about 23 min. Run
alone at tt under ``make signoff-tt`` the same search took 17.5 min, and a profile of its first 20 us
with the converter or the core of before in place of the present ones took within 4% of the present
one, so the circuit changes of this round do not account for the difference. It is CPU time that
grows when eight simulations share the machine.

Each saving below was measured against the present circuit before it was taken:

- Oscillator runs (trim, drift and reach benches) with the KLU solver: code 32 at tt, code 63 at
  ss_cold and code 0 at ff_hot took 18.4, 13.4 and 15.5 s of CPU against 21.0, 23.3 and 23.8 s,
  with the frequency within 0.0035% (7.859814 against 7.859540 MHz at tt), on the extracted core.
- The start-up bench with KLU: 111.6 s at ss_cold and 123.9 s at ff_hot (``signoff sim
  signoff/thevix.toml startup --corner X``), against 144 and 167 s in CI, with every figure within
  4 ns. At tt the first edge after enable read 0.670 us without KLU and 0.545 us with it. A
  scratch run of the enable case at trtol=1 gives 0.549 us, so the 0.670 us was an artefact of the
  coarse step.
- The supply bench and the core bench with KLU: 110.92 against 110.90 uA, and the half period
  unchanged at 63.688 ns.
- The search with device bypass beside KLU: over its first 40 us, 217, 187 and 209 s of CPU at tt,
  ss_cold and ff_hot against 295, 280 and 286 s, with CLK's mean frequency within 0.045% in each
  10 us stretch (scratch copies of the CI run's decks). Bypass moved the trim bench's oscillator
  runs by up to 0.18% in an earlier record (Search deck), so it stays out of every other bench.
- The fault scan's sessions with KLU: one session of 51 faults at tt took 21.6 s against 27.0 s with
  the same verdict for every fault, and solved one operating point that the default solver failed.
- Tried and not taken: the search with ``set xtrtol=2`` and a 1.5 ns ceiling saved 6 to 18% and read
  CLK 0.05 to 0.2% fast. Node sets from the fault-free solution in the fault scan's sessions cut one
  session's CPU by 36% (56% with KLU), with the same verdicts in that session, but an earlier record
  found one fault that then settled at another operating point (CPU time of the benches), so every
  fault is still solved from the start.

With KLU the scan gave the same coverage at the three corners as in that CI run, 55.237% at tt,
53.242% at ss_cold and 55.985% at ff_hot, for 713, 674 and 602 s of CPU on a machine shared with
three other simulations (``signoff sim signoff/thevix.toml faultscan --corner X``), with 12, 3 and 8
faults run as power-up transients against 13, 2 and 7.
