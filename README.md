# thevix

thevix is a trimmed 8 MHz RC relaxation oscillator hard macro for SKY130. It gives a
microcontroller its system clock, held within 1% after one trim at 27 C, and carries a DC
self-test that a production tester reads before trimming. A V-to-I converter forces the 1.0 V
reference across a poly resistor string, a 6-bit PMOS ratio DAC scales a copy of that current, and
the result charges two 1 pF MIM ramp capacitors in turn. Each ramp is compared with a threshold
taken from the same reference, so the reference cancels to first order. A successive-approximation
search sets the DAC code against the tester's reference clock. In test mode the oscillator stands
still and a power-gated window checker reads one DC node.

```
 VREF ─┬──────────────────────────────┬──────────────┬───────────────┐
       │                              │ threshold    │               │ ladder
 ┌─────▼──────────┐  PD   ┌───────────▼─┐  ICHG  ┌───▼────────────┐ ┌▼──────────────────┐
 │ V-to-I          ├──────►│ trim DAC    ├───────►│ ramp core       │ │ window checker     │
 │ Miller op-amp,  │  PC   │ 6-bit ratio │ steered│ 2 x 1 pF MIM,   │ │ pass gate, two     ├─► FLAG
 │ PMOS, R string  ├──────►│ PMOS mirror │ A or B │ 2 comparators,  │ │ comparators, power │
 └─────┬──────────┘       └──────▲──────┘        │ SR latch, switch├─► CLK           gate│
       │ PB (comparator tails)   │ CODE[5:0]     └───▲────────────┘ └▲──────────────────┘
       └─────────────────────────┼───────────────────┘ test node ────┘
                          ┌──────┴────────┐
 REFCLK, TRIM_START ─────►│ trim logic     │◄── CLK
 TRIM_IN[5:0] ───────────►│ SAR, counters  ├──► TRIM_OUT[5:0], DONE
                          └───────────────┘
```

## Results

Figures from `.ci/run` on a clean clone of commit 960f009 (2026-12-25, verdict SIGNOFF OPEN,
23 min 25 s on 8 cores, 121.2 CPU-minutes), copied from that run's `build/signoff/thevix/spec/table.md`
with a Source column added. Every figure comes from transistor-level simulation of the schematic;
no model and no extracted layout exist yet, so the two rows that the specification binds to the
extracted core are met on the schematic only. Rows marked missed or not measured stand in
`signoff/pending` with their reasons. The same run's fault scan at tt gives the converter's and
the DAC's coverage as extra figures, 43.1% and 26.2%, read in phase a only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Trimmed frequency at the model's chosen code, 1.8 V, 27 C, extracted core | at least 7.92, at most 8.08 | 8.0288 | MHz | tt temp=27 vdd=1.8 | 7.9713 | 8.0288 | met on the schematic | schematic |
| Frequency change from the 27 C, 1.8 V value at the code trimmed there, extracted core | at least -3.5, at most 3.5 | -1.1375 | % | ss_cold temp=-40 vdd=1.62 | -1.1375 | 0.26293 | met on the schematic | schematic |
| Drift after trim, stretch goal | at least -2, at most 2 | -1.1375 | % | ss_cold temp=-40 vdd=1.62 | -1.1375 | 0.26293 | met on the schematic (stretch) | schematic |
| Trim range below mid-code, (1 - f(0)/f(32)) x 100 | at least 20 | 22.741 | % | ff_hot temp=27 vdd=1.8 | 22.741 | 22.762 | met on the schematic | schematic |
| Trim range above mid-code, (f(63)/f(32) - 1) x 100 | at least 20 | 28.181 | % | ff_hot temp=27 vdd=1.8 | 28.181 | 28.232 | met on the schematic | schematic |
| Reach past 8 MHz at this corner, the smaller of (f(63)/8 MHz - 1) and (1 - f(0)/8 MHz), x 100 | at least 5 | 5.8723 | % | ss_cold temp=27 vdd=1.8 | 5.8723 | 24.324 | met on the schematic | schematic |
| Smallest frequency step between adjacent codes | at least 0 | 0.80036 | % | ff_hot temp=27 vdd=1.8 | 0.80036 | 0.80129 | met on the schematic | schematic |
| Largest frequency step between adjacent codes | at most 0.9 | 0.81734 | % | tt temp=27 vdd=1.8 | 0.81622 | 0.81734 | met on the schematic | schematic |
| Supply current, oscillating at the highest code, checker off, logic idle | at most 140 | 124.48 | uA | tt | 124.48 | 124.48 | met on the schematic | schematic |
| Time from enable to the first edge whose period is within 2% of the final period | at most 2 | 0.52443 | us | ff_hot | 0.48854 | 0.52443 | met on the schematic | schematic |
| Time for the self-biased reference current to settle within 1% of its final value, from enable and from a supply ramp | at most 2 | 0.35696 | us | ss_cold | 0.15225 | 0.35696 | met on the schematic | schematic |
| Phase margin of the V-to-I loop at the lowest and highest codes | at least 45 | 92.428 | deg | ff_hot | 92.428 | 107.42 | met on the schematic | schematic |
| Gain margin of the V-to-I loop at the lowest and highest codes | at least 10 | 14.576 | dB | ss_cold | 14.576 | 19.472 | met on the schematic | schematic |
| Self-test flag on the fault-free circuit in test mode, 30 mismatch seeds | at most 0 | 0 |  | tt temp=-40 sample 1 | 0 | 0 | met on the schematic | schematic |
| Share of the oscillator's fault list that raises the self-test flag, schematic | at least 50 | 56.504 | % | tt | 56.504 | 56.504 | met on the schematic | schematic |
| Fault coverage at every corner, stretch goal | at least 75 | 56.369 | % | ss_cold | 56.369 | 57.182 | missed on the schematic (stretch) | schematic |
| Frequency error after a 32-cycle trim search, whole circuit with the trim logic | at least -3, at most 3 | 0.40308 | % | tt | 0.40308 | 0.40308 | met on the schematic | schematic |
| Frequency error after a 32-cycle trim search, whole circuit with the trim logic | at least -3, at most 3 | 0.44613 | % | ff_hot | -0.26123 | 0.44613 | met on the schematic | schematic |
| Model frequency against transistors at codes 0, 16, 32, 48, 63 and the chosen code | at least -0.3, at most 0.3 |  | % |  |  |  | not measured | none, not built yet |
| Failed checks of the self-checking trim logic bench | at most 0 |  |  |  |  |  | not measured | none, not built yet |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured | none, not built yet |
| Worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured | none, not built yet |
| Worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured | none, not built yet |
| Routing and design-rule violations of the routed trim logic | at most 0 |  |  |  |  |  | not measured | none, not built yet |
| Time from TEST falling to the first edge whose period is within 2% of final | at most 2 | 0.25605 | us | ss_cold | 0.16782 | 0.25605 | met on the schematic | schematic |
| Smallest step between adjacent codes, worst of 10 mismatch seeds of the DAC sweep | at least 0 | 0.34554 | % | ff_hot temp=27 vdd=1.8 | 0.34554 | 0.36505 | met on the schematic | schematic |
| Largest step between adjacent codes, worst of 10 mismatch seeds of the DAC sweep | at most 0.9 | 0.9919 | % | ff_hot temp=27 vdd=1.8 | 0.98461 | 0.9919 | missed on the schematic | schematic |
| Self-test flag with PB shorted to VDD, as by a comparator tail's gate-source short | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic |
| Self-test flag with EN low and TEST and CHK_EN high, the tester's read that the checker can flag | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic |

## Self-test

With EN, TEST and CHK_EN high the oscillator stands still at code 32 and the window checker reads
the test node, where the steered ramp charges into a resistor load matched to the string. TRIM_IN0
selects the test phase, and the tester reads FLAG once in each:

| TRIM_IN0 | Phase | Latch | Ramp A | Ramp B |
|---|---|---|---|---|
| 0 | a | reset | on the test load | pulled to VDD |
| 1 | b | set | pulled to VDD | on the test load |

FLAG low in both phases is a pass. FLAG is also asserted when the checker's comparators lose
their bias, and that is read first: with TEST and CHK_EN high and EN low the converter parks PB at
VDD, so FLAG must read high, which shows that the checker is powered and can flag. The procedure at
27 C is:

1. TEST and CHK_EN high, EN low: FLAG must be high.
2. EN high, TRIM_IN0 low (phase a): FLAG must be low 3 us after EN rises.
3. TRIM_IN0 high (phase b): FLAG must be low 3 us after TRIM_IN0 changes.
4. TEST and CHK_EN low, the trim search, then a frequency check at the searched code.

The benches hold these reads: `failsafe` (step 1 and a lost bias), `bist` (steps 2 and 3 on the
fault-free circuit, read 1.9 us after test entry and 2 us after the phase change) and `faultscan`
(the coverage of steps 2 and 3).

## Getting started

The kit (`$PDK_ROOT/sky130A`), ngspice, Icarus Verilog, Magic and `signoff` must be installed. `signoff`
is the project's sign-off tool. Its last line gives the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the main job, every bench at the typical corner:

    make signoff-tt

Pass the tests:

    make test

`.ci/run` installs what it needs, runs `make test`, builds the logic, draws and extracts the core
and runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`, its wall time and the CPU time of
itself and every child process, in minutes.

## Make targets

| Target | What it does |
|---|---|
| `make osc CORNER=ss TEMP=-40 CODE=32` | oscillator frequency at one code, any kit corner (tt, ss, ff, sf, fs) and temperature from -40 to 85 C |
| `make trim CORNER=ff` | trim range, coverage and step figures at 27 C and 1.8 V |
| `make faultscan` | fault coverage of the self-test over both phases, its report and node ranking in `build/faultscan/` and the per-fault table beside the run |
| `make bist CORNER=sf SEEDS=30` | self-test flag on the fault-free circuit in both phases over mismatch seeds and temperature |
| `make drift CORNER=ss TEMP=85 VDD=1.62` | drift from the 27 C, 1.8 V trim |
| `make layout` | GDS of the comparator, the latch and the core in `build/layout/`, drawn by Magic with the kit's device generators |
| `make extract` | flat netlist of the drawn core with its wiring capacitance, `build/layout/thevix_core.spice` |
| `make layout-plot` | `doc/thevix_core_layout.png` from the built core |
| `make datasheet` | not built yet |

A wrong corner, a temperature outside -40 to 85 C, a code outside 0 to 63 or a seed count below 1
stops with a message and a non-zero exit, and writes nothing.

The `osc`, `trim`, `drift`, `faultscan` and `bist` targets simulate the schematic, whose core has
no wiring, so their frequencies run about 7% above the extracted core's at tt. The sign-off
benches simulate the core as extracted from `build/layout` in the same run.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file as SPICE subcircuits, and the core, analog and top levels |
| `rtl/` | trim logic in SystemVerilog |
| `benches/` | ngspice decks and command benches run by `signoff` |
| `thevix/` | measurement and deck code in Python, tested in `tests/` |
| `layout/` | Magic scripts that draw the core's cells, the extraction script and the layout plot |
| `signoff/` | sign-off configurations (`thevix.toml` for the macro's rows, `core.toml` for the drawn core), the locked limits and the list of open items |
| `doc/` | design review, failure notes and the plot of the drawn core (`thevix_core_layout.png`, made by `make layout-plot`) |
