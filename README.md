# thevix

thevix is a trimmed 8 MHz RC relaxation oscillator hard macro for SKY130. It gives a
microcontroller its system clock, held within 1% after one trim at 27 C, and carries a DC
self-test that a production tester reads before trimming. A V-to-I converter forces the 1.0 V
reference across a poly resistor string, a 6-bit PMOS ratio DAC scales a copy of that current, and
the result charges two 0.96 pF MIM ramp capacitors in turn. Each ramp is compared with a threshold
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

Figures from `.ci/run` on a clean clone of commit cb56fd4 (2026-12-26, with an empty HOME on 8
cores, 30 min 08 s and 161.5 CPU-minutes, over the 30 minutes and 150 CPU-minutes that CI is held
to, as `signoff/pending` lists), copied from that run's `build/signoff/thevix/spec/table.md` with a
Source column added. The commit that copied them changed only documents and `signoff/pending`. The
verdict was SIGNOFF OPEN for `signoff/thevix.toml`, with every failure listed in `signoff/pending`,
and SIGNOFF PASS for `signoff/core.toml`. Every figure comes from transistor-level simulation. The
benches of the ramp core simulate the core as extracted from its layout in the same run, with wiring
capacitance, and the converter, DAC and checker as schematics. signoff prints these rows as "met on
the schematic", while each run's netlist holds `thevix_core` as "extracted by Magic" (read in the
trim, drift, supply, startup, bist, failsafe, search and reach runs). The loop bench holds the
converter and the DAC alone. The fault scan reads the schematic core, as its row asks. CI's scan
reads the core's fault list alone, and `make faultscan` adds the converter's and the DAC's faults,
which no row binds.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Trimmed frequency at the model's chosen code, 1.8 V, 27 C, extracted core | at least 7.92, at most 8.08 | 7.9836 | MHz | tt temp=27 vdd=1.8 | 7.9836 | 7.9966 | met on the schematic | extracted core, other blocks schematic |
| Frequency change from the 27 C, 1.8 V value at the code trimmed there, extracted core | at least -3.5, at most 3.5 | 1.3521 | % | ff_hot temp=-40 vdd=1.98 | -1.2611 | 1.3521 | met on the schematic | extracted core, other blocks schematic |
| Drift after trim, stretch goal | at least -2, at most 2 | 1.3521 | % | ff_hot temp=-40 vdd=1.98 | -1.2611 | 1.3521 | met on the schematic (stretch) | extracted core, other blocks schematic |
| Trim range below mid-code, (1 - f(0)/f(32)) x 100 | at least 20 | 22.227 | % | ff_hot temp=27 vdd=1.8 | 22.227 | 22.314 | met on the schematic | extracted core, other blocks schematic |
| Trim range above mid-code, (f(63)/f(32) - 1) x 100 | at least 20 | 27.229 | % | ff_hot temp=27 vdd=1.8 | 27.229 | 27.341 | met on the schematic | extracted core, other blocks schematic |
| Reach past 8 MHz at this corner, the smaller of (f(63)/8 MHz - 1) and (1 - f(0)/8 MHz), x 100 | at least 5 | 7.7817 | % | ff_hot temp=27 vdd=1.8 | 7.7817 | 23.642 | met on the schematic | extracted core, other blocks schematic |
| Smallest frequency step between adjacent codes | at least 0 | 0.77782 | % | ff_hot temp=27 vdd=1.8 | 0.77782 | 0.78079 | met on the schematic | extracted core, other blocks schematic |
| Largest frequency step between adjacent codes | at most 0.9 | 0.7967 | % | ss_cold temp=27 vdd=1.8 | 0.79357 | 0.7967 | met on the schematic | extracted core, other blocks schematic |
| Supply current, oscillating at the highest code, checker off, logic idle | at most 140 | 110.92 | uA | tt | 110.87 | 110.92 | met on the schematic | extracted core, other blocks schematic |
| Time from enable to the first edge whose period is within 2% of the final period | at most 2 | 0.72346 | us | ss_cold | 0.50336 | 0.72346 | met on the schematic | extracted core, other blocks schematic |
| Time for the self-biased reference current to settle within 1% of its final value, from enable and from a supply ramp | at most 2 | 0.3405 | us | ss_cold | 0.23011 | 0.3405 | met on the schematic | extracted core, other blocks schematic |
| Phase margin of the V-to-I loop at the lowest and highest codes | at least 45 | 71.904 | deg | ff_hot | 71.904 | 86.603 | met on the schematic | schematic |
| Gain margin of the V-to-I loop at the lowest and highest codes | at least 10 | 19.131 | dB | ss_cold | 19.131 | 21.616 | met on the schematic | schematic |
| Self-test flag on the fault-free circuit in test mode, 30 mismatch seeds | at most 0 | 0 |  | tt temp=-40 sample 1 | 0 | 0 | met on the schematic | extracted core, other blocks schematic |
| Share of the oscillator's fault list that raises the self-test flag, schematic | at least 50 | 55.237 | % | tt | 55.237 | 55.237 | met on the schematic | schematic |
| Fault coverage at every corner, stretch goal | at least 75 | 53.242 | % | ss_cold | 53.242 | 55.985 | missed on the schematic (stretch) | schematic |
| Frequency error after a 32-cycle trim search, whole circuit with the trim logic | at least -3, at most 3 | -0.2921 | % | tt | -0.2921 | -0.2921 | met on the schematic | extracted core, other blocks schematic, logic in Icarus |
| Frequency error after a 32-cycle trim search, whole circuit with the trim logic | at least -3, at most 3 | 0.66915 | % | ff_hot | -0.2921 | 0.66915 | met on the schematic | extracted core, other blocks schematic, logic in Icarus |
| Model frequency against transistors at codes 0, 16, 32, 48, 63 and the chosen code | at least -0.3, at most 0.3 |  | % |  |  |  | not measured | none, not built yet |
| Failed checks of the self-checking trim logic bench | at most 0 |  |  |  |  |  | not measured | none, not built yet |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured | none, not built yet |
| Worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured | none, not built yet |
| Worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured | none, not built yet |
| Routing and design-rule violations of the routed trim logic | at most 0 |  |  |  |  |  | not measured | none, not built yet |
| Time from TEST falling to the first edge whose period is within 2% of final | at most 2 | 0.25055 | us | ss_cold | 0.17636 | 0.25055 | met on the schematic | extracted core, other blocks schematic |
| Smallest step between adjacent codes, worst of 10 mismatch seeds of the DAC sweep | at least 0 | 0.5502 | % | ff_hot temp=27 vdd=1.8 | 0.5502 | 0.56391 | met on the schematic | extracted core, other blocks schematic |
| Largest step between adjacent codes, worst of 10 mismatch seeds of the DAC sweep | at most 0.9 | 1.0391 | % | ff_hot temp=27 vdd=1.8 | 1.0305 | 1.0391 | missed on the schematic | extracted core, other blocks schematic |
| Self-test flag with PB shorted to VDD, as by a comparator tail's gate-source short | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted core, other blocks schematic |
| Self-test flag with EN low and TEST and CHK_EN high, the tester's read that the checker can flag | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted core, other blocks schematic |
| Reach of code 63 past 8 MHz, (f(63)/8 MHz - 1) x 100, each of 10 mismatch seeds, extracted core | at least 1 | 3.4211 | % | ss_cold temp=27 vdd=1.8 sample 7 | 3.4211 | 9.7856 | met on the schematic | extracted core, other blocks schematic |
| Reach of code 0 below 8 MHz, (1 - f(0)/8 MHz) x 100, each of 10 mismatch seeds, extracted core | at least 1 | 6.332 | % | ff_hot temp=27 vdd=1.8 sample 5 | 6.332 | 11.518 | met on the schematic | extracted core, other blocks schematic |
| Current into every pin with EN, TEST and CHK_EN low, from a transient, from power-up at both PHASE levels and after running | at most 1 | 0.39607 | uA | tt | 0.37949 | 0.39607 | met on the schematic | extracted core, other blocks schematic |

The drawn core's own configuration gives, in the same run, zero DRC errors in KLayout and Magic, an
LVS match for the comparator, the latch and the core, and this row:

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| Ramp half period with the DAC's code-32 current (7.75 uA) and VTH (0.4665 V) of the typical corner, extracted core | at least 60.6, at most 64.4 | 63.688 | ns | tt | met | extracted core |

The layout of the core (112.5 x 82.6 um, 9292.5 um²) is in `doc/thevix_core_layout.png`. The two
ramp capacitors stand side by side at the top with the comparators between them. The latch fills
the lower part, with its switches and logic in the upper rows and the test holds, feeds, sinks and
test load in the bank below them.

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
4. TEST and CHK_EN low, WIN_LONG high (512-cycle windows) and a 2 MHz REFCLK, the trim search, then a
   frequency check at the searched code. The search trims CLK to four times REFCLK.

The benches hold these reads: `failsafe` (step 1 and a lost bias), `bist` (steps 2 and 3 on the
fault-free circuit, read 1.9 us after test entry and 2 us after the phase change) and `faultscan`
(the coverage of steps 2 and 3).

## Getting started

The kit (`$PDK_ROOT/sky130A`), ngspice, Icarus Verilog, Magic and `signoff` must be installed. `signoff`
is the project's sign-off tool. Its last line gives the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the main job, every bench of `signoff/thevix.toml` at the typical corner in one `signoff sim`
call on all cores (`JOBS=N` sets fewer), so that a missed row in one bench does not stop the others:

    make signoff-tt

It builds the logic and the layout first. On a clean clone with an empty HOME it took 19 min 22 s
on 8 cores and 56 CPU-minutes (commit a2de3a3), most of it in the search bench. signoff's last
lines list every row. The target fails when `signoff sim` does, which it does while a row is
missed or not measured, as the rows in `signoff/pending` are.

Pass the tests:

    make test

`.ci/run` installs what it needs, runs `make test`, builds the logic, draws and extracts the core
and runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`, its
wall time and the CPU time of itself and every child process, in minutes.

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
no wiring, so their frequencies run about 8.5% above the extracted core's at tt (code 32 at 8.532
against 7.860 MHz). The sign-off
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
