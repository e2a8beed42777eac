# cspump: cold-start charge pump for SKY130

cspump lifts a thermoelectric harvester's rectified 0.30 to 0.38 V onto a storage node and asserts
v_ok for the main boost converter of the SKY130 battery-less sensor-radio SoC once the node passes
1.20 V. It stops when the boost converter raises pwr_off. The pump is a four-stage cascade of
cross-coupled voltage doublers with precharge diodes, clocked by a seven-stage ring oscillator that
runs from the input itself, and regulated by pulse skipping: a MOS-only detector supplied from the
storage node holds the ring (stop) above about 1.45 V. Every block is hand-written SPICE on the
SKY130 transistors and MIM capacitors, and the storage capacitor lies outside the macro.

```
 vin ─┬──────────── ccvd_pump (4 doublers, 4 precharge diodes, output blocker) ──┬── vstore
      │                        ▲ ph1   ▲ ph2                    ▲ pwr_off          │
      ├─ ring7 (header, ring) ─ck─ clkgen (non-overlap, drivers)                    │
      │    ▲ pwr_off   ▲ stop                                                      │
      │                └──────────── vdet (reference, divider, two trips) ─────────┴── v_ok
      │                                      ▲ trim[2:0]   ▲ pwr_off
 vss ─┴
```

This is a first cut: the whole circuit works from 0 V at the typical corner, and every transistor
row of the specification has its bench. Several rows are not met yet at the slow and fast corners;
they stand in signoff/pending with their figures.

## Results

Every figure below is from the schematic (transistor netlists with junction areas and estimated wire
loads); nothing is drawn or extracted yet, and the model is not built. Status "met" or "missed" is
against the specification's limit, or the project's own row where the row is not in the
specification.

<!-- results: written by scripts/results_table.py -->
<!-- end of results -->

## Quick start

The project needs ngspice 45, the SKY130 PDK under PDK_ROOT, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command installed on this machine, which judges every row. Only a run whose
last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all on
the pending list.

| Command | What it does |
|---|---|
| `make sim` | the main job: a cold start from 0 V at 0.30 V input, typical corner (wakeup bench) |
| `make test` | the unit tests of the scripts, then `signoff run signoff/cspump.toml` |
| `make BENCH CORNER=slow` | one bench at one corner while designing (settle, effic, start, offleak, ctrlpow, wakeup, ring, pump, detector, ramp, rampslow, detstep) |
| `make devices-table` | rewrites doc/devices.rst from the devices bench |

`.ci/run` installs what CI needs into a virtual environment and calls `make test`.

## Ports

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vin | input, supply | 0.30 to 0.38 V | rectified harvester output |
| vss | ground | | substrate and return |
| vstore | output, supply | 0 to 1.9 V | storage node; storage capacitor and load outside |
| v_ok | output | vstore | high while vstore is above the rising threshold, held high while pwr_off is high |
| pwr_off | input | 1.2 V | high stops the pump; weak pull-down inside |
| trim[2:0] | input, static | vstore | detector trim code, strapped to vstore or vss (pins trim2, trim1, trim0) |

Code 4 (trim2 high) is the untrimmed centre code; trips rise with the code, about 24 mV a step.

## Blocks

| Block | File | Contents |
|---|---|---|
| ring7 | cells/ring7.sp | power-off header, pwr_off pull-down, vck decoupling, stop synchroniser, seven-stage ring with a gated first stage, clock buffer |
| clkgen | cells/clkgen.sp | clock inverse, two NOR gates that wait for the other phase to fall, two-stage drivers |
| ccvd_pump | cells/ccvd_pump.sp | four CCVD stages with 51 pF MIM flying capacitors, precharge diodes, output blocker and its gate control |
| vdet | cells/vdet.sp | native-device reference, ratioed divider of dynamic-threshold units, v_ok and stop comparators with hysteresis, trim, pwr_off hold |
| cspump | cells/cspump.sp | wiring of the four blocks |

The device table (doc/devices.rst) decided the device choices. In this PDK the short nfet_01v8_lvt
is the weak device at 0.30 V (0.0094 nA per square at ss 0 C, against 4.85 for pfet_01v8_lvt at
L 0.35), and a plain L 0.35 PMOS leaks more when off at ff 70 C than it drives on at ss 0 C. The
switches, drivers and logic therefore use dynamic-threshold devices (body on gate, in a well of its
own): NMOS in isolated p-wells over deep n-well, and PMOS in the pump and the ring. The pump's CCVD
PMOS are dynamic-threshold at L 0.5, in place of a boosted gate swing. No forward
body bias from a separate supply is used.

## Benches

Whole-circuit benches drive vin from an ideal step behind 10 kΩ with a 1 µs edge, load vstore with
20 pF, 1 nA and 24 nA enabled by v_ok, drive pwr_off through 10 kΩ and strap trim through 100 kΩ
(benches/harness.sp). Benches that start near steady state preset vstore to 1.15 V, each stage
output to its proportional share, and the detector's latches to the state that a rising supply leaves
(benches/preset.sp). Each whole-circuit transient measures the ring's period, runs a set number of
periods, and ends on a settling test over whole regulation cycles, or whole clock cycles where the
pump does not skip (scripts/whole.py).

| Bench | Deck | Figures |
|---|---|---|
| settle | benches/settle.sp | settled vstore at 0.30 V, v_ok rise and falls, 300 periods |
| effic | benches/effic.sp | efficiency at 0.35 V and 25 nA over whole regulation cycles, peak vstore, 1500 periods |
| start | benches/start.sp | first phase edge reaching 90% of the vin pin after the input step |
| offleak | benches/offleak.sp | input current and v_ok with pwr_off high and vstore held at 1.2 V |
| ctrlpow | benches/ctrlpow.sp | ring, non-overlap logic and detector power at 0.35 V with no load |
| wakeup | benches/wakeup.sp | cold start from 0 V at 0.30 V input |
| ring | benches/ring.sp | ring frequency, dead time, header drop, stop test, on the real pump |
| pump | benches/pump.sp | the pump alone on ideal phases: output, efficiency, power-off and idle leakage |
| detector | scripts/trim_search.py | trim search at 27 C, trips at 0, 27 and 70 C with the ripple of 0.30 and 0.38 V input |
| ramp, rampslow, detstep | benches/ramp.sp, rampslow.sp, detstep.sp | v_ok on slow ramps, detector start-up and stop delay |

The start bench takes 90% of the vin pin, which sags while the precharge diodes charge the stages,
and also prints the time to 90% of the source step (first_edge_step_us) where it is reached.

## Documents

| Document | Contents |
|---|---|
| doc/devices.rst | device table, generated by scripts/device_table.py |
| doc/design_review.rst | the plan's review findings, their fixes and the runs that cover them |
| doc/failures.rst | design failures met so far, with cause and fix |
| signoff/pending | every row, part and fault not met or not built, with its reason |

The reference thesis, "Fully Integrated Ultra Low Voltage Cold Start System for Thermal Energy
Harvesting" (S.M. thesis, MIT, 2016), sections 4.2.2 to 4.2.4, describes a similar cascade.
