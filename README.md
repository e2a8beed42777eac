# cspump: cold-start charge pump for SKY130

cspump lifts a thermoelectric harvester's rectified 0.30 to 0.38 V onto a storage node and asserts
v_ok for the main boost converter of the SKY130 battery-less sensor-radio SoC once the node passes
1.20 V. It stops when the boost converter raises pwr_off. The pump is a four-stage cascade of
cross-coupled voltage doublers with precharge diodes, clocked by seven-stage ring oscillators that
run from the input and, once the store is up, from the pump's own first stage, and regulated by pulse
skipping: a MOS-only detector supplied from the storage node stops the clock above about 1.45 V. Every block is hand-written SPICE on the
SKY130 transistors and MIM capacitors, and the storage capacitor lies outside the macro.

```
 vin ─┬──────────── ccvd_pump (4 doublers, 4 precharge diodes, output blocker) ──┬── vstore
      │                        ▲ ph1   ▲ ph2                    ▲ pwr_off          │
      ├─ ring7 (header, rings, vb) ─ clkgen (windows, drivers)                      │
      │    ▲ pwr_off   ▲ stop                                                      │
      │                └──────────── vdet (reference, divider, two trips) ─────────┴── v_ok
      │                                      ▲ trim[2:0]   ▲ pwr_off
 vss ─┴
```

This is the second cut. The clock path was rebuilt for the slow and fast corners (a cold ring on the
input, a current-starved warm ring on the boosted first stage, one ring stage of dead time, the
clock rails cut while stopped), the detector was rebuilt for a fast falling path and defined outputs
at low supply, and the pump core is drawn in Magic and simulated extracted. Rows that are not met
stand in signoff/pending with their figures and the attempts recorded in doc/failures.rst.

![ccvd_pump layout](doc/ccvd_pump_layout.png)

## Results

Every row whose bench includes the pump simulates the extracted ccvd_pump with the schematics of
the other blocks (transistor netlists with junction areas and estimated wire loads); the detector's
own benches simulate its schematic alone. The Netlist column says which. signoff's Status column
reads "on the schematic" wherever any block of the run is a schematic. Status "met" or "missed" is
against the specification's limit, or the project's own row where the row is not in the
specification. Every row that is missed or not measured stands in signoff/pending with its reason.
The model, the sequencer and its flow are not built yet.

<!-- results: written by scripts/results_table.py -->

Figures from the signoff run inside .ci/run on a fresh clone of commit 89c8955, 2026-12-20, 8 cores (spec check 1023 s, verdict SIGNOFF OPEN); every figure is from the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled vstore at 0.30 V input, 25 nA, v_ok high | at least 1.27 | 0.87544 | V | slow vdd=0.3 | 0.87544 | 1.3335 | missed on the schematic |
| v_ok rises at 0.30 V input (1 when it does) | at least 1 | 0 |  | fast vdd=0.3 | 0 | 1 | missed on the schematic |
| v_ok falls after rising, at 0.30 V input (count) | at most 0 | 2 |  | slow vdd=0.3 | 0 | 2 | missed on the schematic |
| vstore after a cold start from 0 V at 0.30 V input, 25 nA, typical | at least 1.27 | 1.3336 | V | tt vdd=0.3 | 1.3336 | 1.3336 | met on the schematic |
| v_ok rises in a cold start from 0 V, typical (1 when it does) | at least 1 | 1 |  | tt vdd=0.3 | 1 | 1 | met on the schematic |
| Efficiency at 0.35 V input and 25 nA, typical | at least 30 | 24.623 | % | tt vdd=0.35 | 24.623 | 24.623 | missed on the schematic |
| Efficiency at 0.35 V input and 25 nA, slow, 0 and 70 C | at least 25 | 13.507 | % | slow temp=70 vdd=0.35 | 13.507 | 25.719 | missed on the schematic |
| Efficiency at 0.35 V input and 25 nA, fast (reported) | no limit | 1.826 | % | fast vdd=0.35 | 1.826 | 1.826 | measured on the schematic (stretch) |
| Efficiency at 0.35 V input and 25 nA, typical (stretch) | at least 45 | 24.623 | % | tt vdd=0.35 | 24.623 | 24.623 | missed on the schematic (stretch) |
| v_ok rising threshold after a 27 C trim, worst distance from 1.20 V over 0 to 70 C and input | at most 50 | 43.389 | mV | slow sample 4 | 6.478 | 43.389 | met on the schematic |
| v_ok hysteresis, least over 0 to 70 C and input | at least 40 | 46.082 | mV | fast sample 8 | 46.082 | 57.153 | met on the schematic |
| v_ok hysteresis, greatest over 0 to 70 C and input | at most 90 | 120.2 | mV | slow sample 7 | 55.377 | 120.2 | missed on the schematic |
| v_ok rising threshold before trim at 27 C, mean and 3 sigma (reported) | no limit | 1.1469 | V | tt, 3sigma of 10 samples | 1.1436 | 1.2693 | measured on the schematic (stretch) |
| Highest v_ok while vstore ramps slowly from 0 to 1.0 V | at most 0.1 |  | V |  |  |  | not measured |
| Highest v_ok while vstore ramps slowly from 0 to 1.0 V, mismatch at typical | at most 0.1 | 0.018037 | V | tt sample 4 | 0.0080092 | 0.018037 | met on the schematic |
| v_ok delay after vstore steps from 0 to 1.30 V | at most 1000 |  | us |  |  |  | not measured |
| Highest v_ok after vstore steps from 0 to 1.0 V | at most 0.1 |  | V |  |  |  | not measured |
| First clock edge reaching 90% of vin after a step to 0.30 V | at most 100 | 34.516 | us | slow vdd=0.3 | 1.2195 | 34.516 | met on the schematic |
| Input current magnitude, pwr_off high, 0.35 V input, vstore held at 1.2 V | at most 5 | 0.098154 | nA | fast vdd=0.35 | 0.098154 | 0.098154 | met on the schematic |
| Ring, non-overlap logic and detector power at 0.35 V, no load | at most 30 | 6.5508 | nW | tt vdd=0.35 | 6.5508 | 6.5508 | met on the schematic |
| Cold start from 0 V to v_ok, 1 nF storage, 0.30 V input (model) | at most 80 |  | ms |  |  |  | not measured |
| Cold start from 0 V to v_ok, 1 nF storage, 0.30 V input (model, stretch) | at most 15 |  | ms |  |  |  | not measured (stretch) |
| Settled vstore, model against transistors, 0.35 V input, 25 nA | at most 30 |  | mV |  |  |  | not measured |
| Failed checks of the hand-over sequencer's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Ring frequency on the loaded vck, 0.30 V input | at least 25 | 14.776 | kHz | slow vdd=0.3 | 14.776 | 14.776 | missed on the schematic |
| Ring frequency at 0.38 V input | at most 10000 | 1012.2 | kHz | fast vdd=0.38 | 1012.2 | 1012.2 | met on the schematic |
| Non-overlap dead time, least of both edges, share of the half period | at least 5 | 11.084 | % | fast | 11.084 | 30.772 | met on the schematic |
| Peak vstore in regulation, 0.38 V input, 25 nA | at most 1.9 | 1.3352 | V | fast vdd=0.38 | 1.3352 | 1.3352 | met on the schematic |
| v_ok while pwr_off is high and vstore is held at 1.2 V, falling trip above 1.2 V | at least 1 | 1.1985 | V | slow vdd=0.35 vhi=1.08 | 1.1985 | 1.1999 | met on the schematic |
| Input current magnitude, pwr_off at 1.08 V, vstore held at 1.2 V | at most 5 | 0.097884 | nA | fast vdd=0.35 vhi=1.08 | 0.097884 | 0.097884 | met on the schematic |
| v_ok rises as vstore ramps from 0 to 1.45 V in 80 ms (1 when it does) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| v_ok rises on the 80 ms ramp, mismatch at typical | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| Settle bench ends with its mean moving less than 2 mV between the last two windows (1 when it does) | at least 1 | 0 |  | slow vdd=0.3 | 0 | 1 | missed on the schematic |
| Efficiency bench ends settled over whole regulation cycles (1 when it does) | at least 1 | 1 |  | tt vdd=0.35 | 1 | 1 | met on the schematic |
| Wakeup bench ends settled (1 when it does) | at least 1 | 1 |  | tt vdd=0.3 | 1 | 1 | met on the schematic |

<!-- end of results -->

## Quick start

The project needs ngspice 45, the SKY130 PDK under PDK_ROOT, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command installed on this machine, which judges every row. Only a run whose
last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all on
the pending list.

| Command | What it does |
|---|---|
| `make sim` | the main job: a cold start from 0 V at 0.30 V input, typical corner (wakeup bench) |
| `make test` | the unit tests of the scripts, the pump core's layout, then `signoff run` on signoff/ccvd_pump.toml and signoff/cspump.toml |
| `make BENCH CORNER=slow` | one bench at one corner while designing (settle, effic, effload, start, offleak, ctrlpow, handback, stress, wakeup, ring, pump, detector, ramp, rampslow, detstep, fall, detector_rate, ringrun) |
| `make layout` | draws ccvd_pump with layout/ccvd_pump.tcl into build/layout |
| `make layout-png` | redraws doc/ccvd_pump_layout.png from that layout |
| `make loss` | the loss budget of doc/design.rst (outside sign-off) |
| `make crossings` | each block's shortest bench at the crossed corners of signoff/crossings.toml (outside sign-off) |
| `make devices-table` | rewrites doc/devices.rst from the devices bench |

`.ci/run` installs what CI needs into a virtual environment and calls `make test`. The whole run took about 22 minutes on 8 cores, most of it the slow-corner settle and effic runs; bench times are in the table of benches below.

## Ports

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vin | input, supply | 0.30 to 0.38 V | rectified harvester output |
| vss | ground | | substrate and return |
| vstore | output, supply | 0 to 1.9 V | storage node; storage capacitor and load outside |
| v_ok | output | vstore | high while vstore is above the rising threshold, held high while pwr_off is high |
| pwr_off | input | 1.2 V | high stops the pump; weak pull-down inside |
| trim[2:0] | input, static | vstore | detector trim code, strapped to vstore or vss (pins trim2, trim1, trim0) |

Code 4 (trim2 high) is the untrimmed centre code; trips rise with the code, about 22 mV a step.

## Blocks

| Block | File | Contents |
|---|---|---|
| ring7 | cells/ring7.sp | power-off header, pwr_off pull-down, stop buffer on vstore, boosted rail vb (first-stage switch, warm comparator, selector, stop switch), cold ring on vck, poly-biased starved warm ring on vb, tap select |
| clkgen | cells/clkgen.sp | NOR windows for the phases and the boosted clocks from four ring taps, phase drivers (PMOS source on vck, gates on vb), k-clock drivers |
| ccvd_pump | cells/ccvd_pump.sp | four CCVD stages with 50 pF MIM flying capacitors and bootstrapped switches, precharge diodes, output blocker with its catch-up comparator |
| vdet | cells/vdet.sp | native-device reference, beta-multiplier bias, ratioed divider of dynamic-threshold units, v_ok and stop comparators with current hysteresis, trim, start-up hold, pwr_off hold |
| cspump | cells/cspump.sp | wiring of the four blocks |

The device table (doc/devices.rst) decided the device choices. In this PDK the short nfet_01v8_lvt
is the weak device at 0.30 V (0.0094 nA per square at ss 0 C, against 4.85 for pfet_01v8_lvt at
L 0.35), and a plain L 0.35 PMOS leaks more when off at ff 70 C than it drives on at ss 0 C. The
second cut therefore drives the switches' and the final drivers' gates from the boosted rail vb
rather than forward-biasing bodies, and every body sits on its own rail. The pump's NMOS pairs sit in
isolated p-wells over a deep n-well per stage.

## Benches

Whole-circuit benches drive vin from an ideal step behind 10 kΩ with a 1 µs edge, load vstore with
20 pF, 1 nA and 24 nA enabled by v_ok, drive pwr_off through 10 kΩ and strap trim through 100 kΩ
(benches/harness.sp). Benches that start near steady state preset vstore to 1.15 V, each stage
output to its proportional share, and the detector's latches to the state that a rising supply leaves
(benches/preset.sp). Each whole-circuit transient measures the ring's period, runs a set number of
periods, and ends on a settling test over whole regulation cycles, or whole clock cycles where the
pump does not skip (scripts/whole.py).

| Bench | Deck | Figures | Longest run in CI |
|---|---|---|---|
| settle | benches/settle.sp | settled vstore at 0.30 V, v_ok rise and falls, 300 periods | 616 s (slow) |
| effic | benches/effic.sp | efficiency at 0.35 V and 25 nA over whole regulation cycles, peak vstore, 1500 periods | 847 s (slow, 0 C) |
| start | benches/start.sp | first phase edge reaching 90% of the vin pin after the input step | 20 s (fast) |
| offleak | benches/offleak.sp | input current and v_ok with pwr_off high and vstore held at 1.2 V | 2 s |
| ctrlpow | benches/ctrlpow.sp | ring, non-overlap logic and detector power at 0.35 V with no load | 202 s (tt) |
| wakeup | benches/wakeup.sp | cold start from 0 V at 0.30 V input | 317 s (tt) |
| ring | benches/ring.sp | ring frequency, dead time, phase edges, chain delay, k nesting, header drop, held-ring, stopped and restart figures on the real pump (scripts/ring.py) | 297 s (slow, 0.30 V) |
| pump | benches/pump.sp | the pump alone on ideal phases: output, efficiency, power-off and idle leakage | not in CI (no row) |
| detector | scripts/trim_search.py | trim search at 27 C, trips at 0, 27 and 70 C with the ripple of 0.30 and 0.38 V input, every ramp at 10 V/s | about 2 min a sample, 30 samples |
| ramp, rampslow, detstep | benches/ramp.sp, rampslow.sp, detstep.sp | v_ok on slow ramps, detector start-up and stop's rising delay | 2 s |
| fall | benches/fall.sp | falling trips at 1 V/s, v_ok and stop delays at 0.3 V/ms, outputs below 1.0 V at both rates, detector current at 1.5 V | about 1 min a run, 33 runs |
| detector_rate | scripts/trim_search.py --rate-check | the detector bench, then every ramp at half its rate on the same die | not in CI (no row) |

The start bench takes 90% of the vin pin, which sags while the precharge diodes charge the stages,
and also prints the time to 90% of the source step (first_edge_step_us) where it is reached.

## Documents

| Document | Contents |
|---|---|
| doc/design.rst | how the design works, the loss budget, the clock path, the detector and the crossings |
| doc/devices.rst | device table, generated by scripts/device_table.py |
| doc/design_review.rst | the review findings of the plan and of the first cut, their fixes and the runs that cover them |
| doc/failures.rst | design failures met so far, with cause and fix |
| signoff/pending | every row, part and fault not met or not built, with its reason |

The reference thesis, "Fully Integrated Ultra Low Voltage Cold Start System for Thermal Energy
Harvesting" (S.M. thesis, MIT, 2016), sections 4.2.2 to 4.2.4, describes a similar cascade.
