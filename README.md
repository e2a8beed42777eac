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

Figures from the signoff run inside .ci/run on a fresh clone of commit 4c2a420 with an empty HOME, 2026-12-22, 8 cores (whole CI 949 s, spec check 878 s, verdict SIGNOFF OPEN for cspump and SIGNOFF PASS for ccvd_pump).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Settled vstore at 0.30 V input, 25 nA, v_ok high | at least 1.27 |  | V |  |  |  | not measured | extracted core |
| v_ok rises at 0.30 V input (1 when it does) | at least 1 | 0 |  | slow vdd=0.3 | 0 | 1 | missed on the schematic | extracted core |
| v_ok falls after rising, at 0.30 V input (count) | at most 0 | 1 |  | tt vdd=0.3 | 0 | 1 | missed on the schematic | extracted core |
| vstore after a cold start from 0 V at 0.30 V input, 25 nA, typical | at least 1.27 |  | V |  |  |  | not measured | extracted core |
| v_ok rises in a cold start from 0 V, typical (1 when it does) | at least 1 | 1 |  | tt vdd=0.3 | 1 | 1 | met on the schematic | extracted core |
| Efficiency at 0.35 V input and 25 nA, typical | at least 30 | 20.96 | % | tt vdd=0.35 | 20.96 | 20.96 | missed on the schematic | extracted core |
| Efficiency at 0.35 V input and 25 nA, slow, 0 and 70 C | at least 25 |  | % |  |  |  | not measured | extracted core |
| Efficiency at 0.35 V input and 25 nA, fast (reported) | no limit | 12.253 | % | fast vdd=0.35 | 12.253 | 12.253 | measured on the schematic (stretch) | extracted core |
| Efficiency at 0.35 V input and 25 nA, typical (stretch) | at least 45 | 20.96 | % | tt vdd=0.35 | 20.96 | 20.96 | missed on the schematic (stretch) | extracted core |
| v_ok rising threshold after a 27 C trim, worst distance from 1.20 V over 0 to 70 C and input | at most 50 | 39.413 | mV | slow sample 4 | 6.122 | 39.413 | met on the schematic | schematic |
| v_ok hysteresis, least over 0 to 70 C and input | at least 40 | 52.004 | mV | fast sample 6 | 52.004 | 81.484 | met on the schematic | schematic |
| v_ok hysteresis, greatest over 0 to 70 C and input | at most 90 | 85.047 | mV | slow sample 8 | 60.032 | 85.047 | met on the schematic | schematic |
| v_ok rising threshold before trim at 27 C, mean and 3 sigma (reported) | no limit | 1.1005 | V | tt, 3sigma of 10 samples | 1.0916 | 1.339 | measured on the schematic (stretch) | schematic |
| Highest v_ok while vstore ramps slowly from 0 to 1.0 V | at most 0.1 | 0.0058031 | V | slow | 0.00018369 | 0.0058031 | met on the schematic | schematic |
| Highest v_ok while vstore ramps slowly from 0 to 1.0 V, mismatch at typical | at most 0.1 | 0.0022189 | V | tt sample 3 | 0.0012711 | 0.0022189 | met on the schematic | schematic |
| v_ok delay after vstore steps from 0 to 1.30 V | at most 1000 | 342.9 | us | slow | 86.018 | 342.9 | met on the schematic | schematic |
| Highest v_ok after vstore steps from 0 to 1.0 V | at most 0.1 | 0.0091071 | V | slow | 0.0059217 | 0.0091071 | met on the schematic | schematic |
| First clock edge reaching 90% of vin after a step to 0.30 V | at most 100 | 34.988 | us | slow vdd=0.3 | 6.6332 | 34.988 | met on the schematic | extracted core |
| Input current magnitude, pwr_off high, 0.35 V input, vstore held at 1.2 V | at most 5 | 0.039479 | nA | fast vdd=0.35 | 0.039479 | 0.039479 | met on the schematic | extracted core |
| Ring, non-overlap logic and detector power at 0.35 V, no load | at most 30 | 22.904 | nW | tt vdd=0.35 | 22.904 | 22.904 | met on the schematic | extracted core |
| Cold start from 0 V to v_ok, 1 nF storage, 0.30 V input (model) | at most 80 |  | ms |  |  |  | not measured | not built |
| Cold start from 0 V to v_ok, 1 nF storage, 0.30 V input (model, stretch) | at most 15 |  | ms |  |  |  | not measured (stretch) | not built |
| Settled vstore, model against transistors, 0.35 V input, 25 nA | at most 30 |  | mV |  |  |  | not measured | not built |
| Failed checks of the hand-over sequencer's self-checking bench | at most 0 |  |  |  |  |  | not measured | not built |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured | not built |
| Setup slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Setup slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Violations after detailed routing | at most 0 |  |  |  |  |  | not measured | not built |
| Peak vstore in regulation, 0.38 V input, 25 nA | at most 1.9 | 1.4953 | V | fast vdd=0.38 | 1.4953 | 1.4953 | met on the schematic | extracted core |
| v_ok falls after rising at 0.35 V input with 50 and 80 nA load (count) | at most 0 | 0 |  | tt load=5e-08 vdd=0.35 | 0 | 0 | met on the schematic | extracted core |
| Efficiency bench at 50 and 80 nA ends settled with v_ok high (1 when it does) | at least 1 | 0 |  | tt load=8e-08 vdd=0.35 | 0 | 1 | missed on the schematic | extracted core |
| vstore's drop when pwr_off falls after the cascade has relaxed, 20 pF store | at most 50 | 87.21 | mV | fast vdd=0.3 | 87.21 | 87.21 | missed on the schematic | extracted core |
| v_ok falls after the hand-back (count, reported) | no limit | 0 |  | fast vdd=0.3 | 0 | 0 | measured on the schematic (stretch) | extracted core |
| Largest voltage across any two terminals of any device, regulated run | at most 1.95 | 1.9394 | V | fast vdd=0.38 | 1.6897 | 1.9394 | met on the schematic | extracted core |
| Forward current of every MOS source and drain junction while the clock runs, regulated, ss 70 C | at most 20 | 0.96092 | nA | slow temp=70 vdd=0.35 | 0.96092 | 0.96092 | met on the schematic | extracted core |
| First clock edge reaching 90% of vin after a step to 0.30 V, pwr_off held low by the powered 1.2 V domain | at most 100 | 32.053 | us | slow domain_on=1 vdd=0.3 | 6.6303 | 32.053 | met on the schematic | extracted core |
| Ring frequency on the loaded vck, 0.30 V input | at least 25 | 4.7799 | kHz | slow | 4.7799 | 4.7799 | missed on the schematic | extracted core |
| Ring frequency at 0.38 V input | at most 10000 | 33.408 | kHz | fast | 33.408 | 33.408 | met on the schematic | extracted core |
| Non-overlap dead time, least of both edges, share of the half period | at least 5 | 16.038 | % | tt | 16.038 | 32.341 | met on the schematic | extracted core |
| Non-overlap dead time, greatest of both edges, share of the half period | at most 15 | 85.788 | % | slow | 18.286 | 85.788 | missed on the schematic | extracted core |
| Non-overlap dead time, least of both edges, mismatch at typical | at least 5 | 12.993 | % | tt sample 9 | 12.993 | 16.824 | met on the schematic | extracted core |
| Non-overlap dead time, greatest of both edges, mismatch at typical | at most 15 | 25.354 | % | tt sample 4 | 17.931 | 25.354 | missed on the schematic | extracted core |
| Phase edge, 10 to 90% of vck, share of the half period, 0.30 V input | at most 5 |  | % |  |  |  | not measured | extracted core |
| Delay from the tap edge that opens or closes a phase window to the phase edge, share of the half period, 0.30 V input | at most 5 |  | % |  |  |  | not measured | extracted core |
| Least margin of a boosted clock inside its phase's fully-high part, over the longest phase edge | at least 1 |  |  |  |  |  | not measured | extracted core |
| Mean drop from vin to vck while the pump delivers into 1.4 V, 0.30 V input | at most 3 | 1.8087 | mV | slow | 1.8087 | 1.8087 | met on the schematic | extracted core |
| Input current magnitude while stopped, vstore held at 1.45 V, 0.35 V input | at most 5 | 4.1932 | nA | fast temp=70 vdd=0.35 | 4.1932 | 4.1932 | met on the schematic | extracted core |
| Current from vstore at 1.45 V into the pump and the clock path while stopped, 70 C | at most 2 | 3.5404 | nA | fast temp=70 vdd=0.35 | 0.25721 | 3.5404 | missed on the schematic | extracted core |
| Input current while running into a store at 1.4 V, 0.30 V input | at most 2.5 |  | uA |  |  |  | not measured | extracted core |
| Input current with the rails powered and the ring held, store at 1.4 V, 0.30 V input | at most 0.3 | 0.045992 | uA | fast vdd=0.3 | 0.045992 | 0.045992 | met on the schematic | extracted core |
| First full phase edge after stop falls, from unpowered rails, 0.35 V input | at most 130 |  | us |  |  |  | not measured | extracted core |
| ring7's net power (inputs less what it hands to clkgen) and the non-overlap logic's power from vlog, free-running on the pump | at most 8 | 14.315 | nW | tt | 14.315 | 14.315 | missed on the schematic | extracted core |
| v_ok while pwr_off is high and vstore is held at 1.2 V, falling trip above 1.2 V | at least 1 | 1.2 | V | fast vdd=0.35 vhi=1.08 | 1.2 | 1.2 | met on the schematic | extracted core |
| Input current magnitude, pwr_off at 1.08 V, vstore held at 1.2 V | at most 5 | 0.038628 | nA | fast vdd=0.35 vhi=1.08 | 0.038628 | 0.038628 | met on the schematic | extracted core |
| v_ok rises as vstore ramps from 0 to 1.45 V in 80 ms (1 when it does) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic |
| v_ok rises on the 80 ms ramp, mismatch at typical | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | schematic |
| Largest v_ok while vstore falls from 1.0 to 0 V at 0.3 V/ms | at most 0.1 | 0.0016323 | V | slow | 0.00034374 | 0.0016323 | met on the schematic | schematic |
| Largest stop while vstore falls from 1.0 to 0 V at 0.3 V/ms | at most 0.1 | 0.011093 | V | slow | 0.0016687 | 0.011093 | met on the schematic | schematic |
| Largest v_ok while vstore falls from 1.0 to 0 V at 1 V/s | at most 0.1 | 0.021628 | V | slow | 8.3718e-05 | 0.021628 | met on the schematic | schematic |
| Largest stop while vstore falls from 1.0 to 0 V at 1 V/s | at most 0.1 | 0.018351 | V | slow | 8.0481e-05 | 0.018351 | met on the schematic | schematic |
| Largest v_ok while vstore falls from 1.0 to 0 V at 0.3 V/ms, mismatch | at most 0.1 | 0.001712 | V | tt sample 10 | 0.00026719 | 0.001712 | met on the schematic | schematic |
| Largest stop while vstore falls from 1.0 to 0 V at 0.3 V/ms, mismatch | at most 0.1 | 0.012121 | V | slow sample 8 | 0.0012307 | 0.012121 | met on the schematic | schematic |
| Largest v_ok while vstore falls from 1.0 to 0 V at 1 V/s, mismatch | at most 0.1 | 0.027498 | V | slow sample 3 | 5.9463e-05 | 0.027498 | met on the schematic | schematic |
| Largest stop while vstore falls from 1.0 to 0 V at 1 V/s, mismatch | at most 0.1 | 0.019495 | V | slow sample 2 | 5.0795e-05 | 0.019495 | met on the schematic | schematic |
| stop delay after vstore falls through stop's falling trip at 0.3 V/ms | at most 50 | 36.78 | us | tt | 20.14 | 36.78 | met on the schematic | schematic |
| v_ok delay after vstore falls through v_ok's falling trip at 0.3 V/ms (200 us is 60 mV of vstore) | at most 200 | 106.89 | us | slow | 50.46 | 106.89 | met on the schematic | schematic |
| Detector supply current, vstore held at 1.5 V, v_ok and stop high | at most 3 | 2.4848 | nA | tt | 2.4848 | 2.4848 | met on the schematic | schematic |
| Settle bench ends with its mean moving less than 2 mV between the last two windows (1 when it does) | at least 1 |  |  |  |  |  | not measured | extracted core |
| Efficiency bench ends settled over whole regulation cycles (1 when it does) | at least 1 | 1 |  | tt vdd=0.35 | 1 | 1 | met on the schematic | extracted core |
| Wakeup bench ends settled (1 when it does) | at least 1 |  |  |  |  |  | not measured | extracted core |
| v_ok falls after rising, in regulation at 0.35 V input (count) | at most 0 | 0 |  | tt vdd=0.35 | 0 | 0 | met on the schematic | extracted core |
| v_ok falls after rising, in regulation at 0.35 V input, slow, 0 and 70 C (count) | at most 0 | 2 |  | slow temp=0 vdd=0.35 | 0 | 2 | missed on the schematic | extracted core |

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

`.ci/run` installs what CI needs into a virtual environment and calls `make test`. On a fresh clone of 4c2a420 with an empty HOME it passed in 949 s (16 minutes) on 8 cores, and the spec check took 878 s of it (the CI run of d96103c took 40 minutes). The cold start from 0 V (wakeup) is the longest single run. Bench times are in the table of benches below, from the file times of each run's folder.

## Ports

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vin | input, supply | 0.30 to 0.38 V | rectified harvester output |
| vss | ground | | substrate and return |
| vstore | output, supply | 0 to 1.9 V | storage node; storage capacitor and load outside |
| v_ok | output | vstore | high while vstore is above the rising threshold, held high while pwr_off is high |
| pwr_off | input | 1.2 V | high stops the pump; 3.6 pF to vss and a weak pull-down inside |
| trim[2:0] | input, static | vstore | detector trim code, strapped to vstore or vss (pins trim2, trim1, trim0) |

Code 4 (trim2 high) is the untrimmed centre code; trips rise with the code, about 22 mV a step.

## Blocks

| Block | File | Contents |
|---|---|---|
| ring7 | cells/ring7.sp | power-off header, pwr_off capacitor and pull-down, stop buffer on vstore, boosted rail vb (first-stage switch, warm comparator, selector, stop switch), cold ring on vck, poly-biased starved warm ring on vb, tap select |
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
20 pF, 1 nA and 24 nA enabled by v_ok, and strap trim through 100 kΩ (benches/harness.sp). They drive
pwr_off through 10 kΩ (benches/pwroff_driven.sp), except the start bench, which leaves pwr_off to the
1.2 V domain's own driver (the kit's sky130_fd_sc_hd__inv_1) and 20 fF of route. That domain is
unpowered in a cold start, and the row first_edge_driven powers it with its input high. Benches that start near steady state preset vstore to 1.15 V, each stage
output to its proportional share, and the detector's latches to the state that a rising supply leaves
(benches/preset.sp). Each whole-circuit transient measures the ring's period, runs a set number of
periods, and ends on a settling test over whole regulation cycles, or whole clock cycles where the
pump does not skip (scripts/whole.py).

| Bench | Deck | Figures | Longest run, 4c2a420 |
|---|---|---|---|
| settle | benches/settle.sp | settled vstore at 0.30 V, v_ok rise and falls, burst input current, 60 periods and 3 ms | 218 s (tt) |
| effic | benches/effic.sp | efficiency at 0.35 V and 25 nA over whole cycles, peak vstore, restart after stop, 60 periods and 3 ms | 258 s (tt) |
| effload | benches/effload.sp | the effic bench at 50 and 80 nA | 249 s (tt, 50 nA) |
| start | benches/start.sp | first full phase edge after the input step, 1.2 V domain unpowered or powered, and pwr_off's peak | 21 s (fast, domain powered) |
| offleak | benches/offleak.sp | input current and v_ok with pwr_off high and vstore held at 1.2 V | 3 s |
| ctrlpow | benches/ctrlpow.sp | ring, logic and detector power at 0.35 V with no load, over the last 40 whole regulation cycles | 283 s (tt) |
| handback | benches/handback.sp | vstore's drop when pwr_off falls after a long hand-over | 130 s (fast) |
| stress | scripts/stress.py run (benches/stress.sp) | largest voltage across any device, junction forward bias and current | 130 s (fast) |
| wakeup | benches/wakeup.sp | cold start from 0 V at 0.30 V input, 350 periods | 504 s (tt) |
| ring, ringrun | benches/ring.sp, ringrun.sp (scripts/ring.py) | ring frequency, dead time, edges, chain delay, k nesting, header drop, held, stopped and restart figures on the extracted pump; ringrun the running part for mismatch | 103 s, 43 s |
| pump | benches/pump.sp | the extracted pump alone on driven phases (signoff/ccvd_pump.toml) | in the ccvd_pump run |
| detector | scripts/trim_search.py | trim search at 27 C, trips at 0, 27 and 70 C with the pump's ripple, every ramp at 10 V/s | 57 s a sample, 30 samples |
| ramp, rampslow, detstep | benches/ramp.sp, rampslow.sp, detstep.sp | v_ok on slow ramps, detector start-up and stop's rising delay | 26 s |
| fall | benches/fall.sp | falling trips at 1 V/s, v_ok and stop delays at 0.3 V/ms, outputs below 1.0 V at both rates, detector current at 1.5 V | 28 s a run, 33 runs |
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
