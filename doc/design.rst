Design
======

cspump lifts the rectified output of a thermoelectric harvester, 0.30 to 0.38 V on vin, onto the
storage node vstore and asserts v_ok for the main boost converter once vstore passes 1.20 V. A
seven-stage ring oscillator (ring7) runs from vin through a power-off header onto the clock rail vck.
The clock generator (clkgen) turns its output into two non-overlapping phases, ph1 and ph2, which drive
the bottom plates of four cross-coupled voltage doublers (ccvd_pump). The detector (vdet) is supplied
from vstore and compares a ratioed divider of vstore with a MOS reference, which gives v_ok and the
stop signal that holds the ring.

Normal operation
----------------

**Start.** When vin appears with pwr_off low, the precharge diodes lift every stage output to about
vin, the header connects vin to vck, and the ring starts on its own supply. The first phase edge comes
within tens of microseconds, and the doublers then lift vstore towards five times vin through the output
blocker, which is on while pwr_off is low. v_ok and stop stay low while vstore is low, so a discharged
store never holds the clock.

**Bursts and skipping.** v_ok rises at the rising trip near 1.20 V and enables the boost converter,
whose load the benches model as 24 nA more. Near 1.45 V the stop comparator holds the ring through a
synchroniser that lets it stop only between pulses. The pump then skips until vstore falls below the
stop trip's falling threshold, so it runs in bursts whose rate follows the load. The stop comparator of
the first cut is slow (about 120 us at tt), and with 20 pF of storage vstore is a sawtooth whose peak
lies well above the trip.

**Hand-over.** Once the boost converter runs, it raises pwr_off from its 1.2 V domain. pwr_off turns
the header off, which leaves the ring, clkgen and the drivers unpowered, and a buffer supplied from
vstore opens the output blocker. The detector holds v_ok high while pwr_off is high, because the boost
converter may hold vstore at 1.2 V, below the falling trip of a legal die.

**Hand-back.** When pwr_off falls, the header reconnects vck, the ring restarts from an unpowered
rail, and the blocker closes. A weak pull-down inside ring7 holds pwr_off low while the 1.2 V domain is
off. In the first cut the blocker closes at once, whatever stage 4 holds.

**Trim.** trim2 to trim0 are strapped per die to vstore or vss. Code 4 is the untrimmed centre, and
both trips rise with the code, about 24 mV a step. The whole-circuit benches strap code 4 through
benches/trim.sp, except offleak, which uses code 7, the highest falling trip.

Loss budget
-----------

The loss decks hold vstore with a source, run the four blocks with an ammeter on every supply branch
between them, and show where the input current goes. They are diagnostics outside the sign-off run,
made by ``make loss``, and the tables below are its output for the first cut's cells (commit 4af7740).
The block wiring is in benches/loss_blocks.sp and the deck in benches/loss.sp. scripts/loss.py makes
the probe lists from the cells that the wiring places, the figures of each run and the tables. The
wiring file is the part to adapt for a new cut.

Each condition is run twice. With the clock stopped, stop is driven high through 10 kΩ from the start,
vstore is held at 1.45 V, and the figures are means over the last quarter of a 1 ms run. With the clock
running, stop is low, vstore is held at 1.25 V, and the figures are means over the last 20 whole clock
cycles of 40. vin comes from the condition's voltage through 10 kΩ, and the process corners carry their
own resistor and capacitor corners (ss with high, ff with low). The detector's stop output drives a
5 fF load in place of the ring.

The items are taken as follows.

* The ring's input ammeter carries the ring, clkgen's logic and the drivers, so the ring's own figure
  is that current less the other two.
* The junction current of a dynamic-threshold device (body on gate) is the sum of BSIM4's ibs and ibd
  for that device, read with ``--schematic`` from device probes such as
  ``@m.xpump.xn1a.msky130_fd_pr__nfet_01v8_lvt[ibs]``. ngspice 45 answers id, vds, ibs, ibd, isub and
  igidl for these devices. The terminal currents of ``.option savecurrents`` (ib, ig, is) stay empty.
* Reversion is the current that the pump's switches carry from the output side back towards vin. BSIM4
  gives id as a magnitude, so its direction is taken from vds, which ngspice signs by device type.
* Backflow is the reverse part of the current from the pump into vstore.
* The parasitic bipolars are not in the netlists. The deck biases the kit's sky130_fd_pr__npn_05v5
  (1 um² emitter) and sky130_fd_pr__pnp_05v5 (11.56 um² emitter) at a forward bias of the input
  voltage, beside a dynamic-threshold NMOS and PMOS with 5.8 um² of junction at the same bias. The
  estimate scales each block's junction current by the ratio of collector current to junction current
  for equal areas. The bound multiplies each block's junction current by the bipolar's current gain,
  as if all junction current were base current.

The junction rows name the instances of benches/loss_blocks.sp (xring is ring7, xclk is clkgen, xpump
is ccvd_pump and xdet is vdet).

First cut, clock stopped
~~~~~~~~~~~~~~~~~~~~~~~~

nA unless noted                                        tt 27 C 0.35 V  ss 0 C 0.30 V  ss 70 C 0.35 V  ff 70 C 0.30 V  ff 70 C 0.35 V
vin pin (mV)                                           350             300            347             281             327
clock rail vck (mV)                                    350             300            347             280             326
vstore held at (V)                                     1.45            1.45           1.45            1.45            1.45
input current, total                                   32.3            0.265          288             1941            2326
input current, change from the quarter before (%)      -0.00268        -9.55          0.00296         0.000803        0.00189
ring, header and stop synchroniser                     2.79            0.0342         33.5            123             151
non-overlap logic                                      2.9             0.0394         58.9            65.3            94.6
drivers                                                27.3            0.215          205             1836            2157
pump input (stage 1 and precharge diodes)              -0.629          -0.0242        -9.12           -83.1           -77.6
net current into vstore                                -0.744          -0.0277        -11.2           -83.9           -80.2
backflow from vstore (reverse part)                    0.987           0.0277         11.2            83.9            80.2
detector, from vstore                                  2.8             0.295          9.65            43              43
switches, reverse current (reversion)                  5.1             0.158          63              641             610
junctions of dynamic-threshold devices, xclk           10.5            0.147          237             43.5            157
junctions of dynamic-threshold devices, xdet           0.0211          0.00644        1.1             1.16            1.16
junctions of dynamic-threshold devices, xpump          0.988           0.0829         36.8            53              39.2
junctions of dynamic-threshold devices, xring          1.26            0.0201         32.1            5.46            19.3
parasitic bipolars, kit model scaled to the junctions  0.159           0.0429         5.91            2.28            6.25
parasitic bipolars, bound at the kit's current gain    21.8            0.234          3300            668             2317
npn collector against n+ junction current, same area   0.0123          0.172          0.0186          0.0205          0.0278
pnp collector against p+ junction current, same area   0.0333          0.00421        0.0714          0.0634          0.098
npn current gain                                       1.72            0.941          10.8            6.55            10.8
pnp current gain                                       1.1             0.0263         6.27            4.33            6.77

First cut, clock running
~~~~~~~~~~~~~~~~~~~~~~~~

nA unless noted                                         tt 27 C 0.35 V  ss 0 C 0.30 V  ss 70 C 0.35 V  ff 70 C 0.30 V  ff 70 C 0.35 V
vin pin (mV)                                            329             299            328             267             292
clock rail vck (mV)                                     325             294            323             265             290
vstore held at (V)                                      1.25            1.25           1.25            1.25            1.25
efficiency at the held vstore (%)                       39              25.4           33.4            -21.1           -1.1
input current, total                                    2124            73.1           2224            3335            5792
ring, header and stop synchroniser                      46.8            2.48           69              142             201
non-overlap logic                                       35.9            1.64           53.7            208             271
drivers                                                 1799            63.9           1864            3132            5229
drivers beyond the pumped charge (stages x net output)  934             46.2           1089            3728            5288
pump input (stage 1 and precharge diodes)               242             5.04           238             -147            90.6
net current into vstore                                 216             4.45           194             -149            -14.8
backflow from vstore (reverse part)                     46.6            6.48           35.7            149             110
detector, from vstore                                   2.06            0.215          7.27            32.7            32.7
switches, forward current                               1945            48.9           1878            176             1523
switches, reverse current (reversion)                   115             10.9           132             1353            1167
reversion, share of forward (%)                         5.91            22.2           7.01            767             76.6
junctions of dynamic-threshold devices, xclk            4.81            0.123          126             23.7            49.4
junctions of dynamic-threshold devices, xdet            0.0159          0.00559        0.802           0.844           0.844
junctions of dynamic-threshold devices, xpump           0.827           0.0213         28              10.8            16
junctions of dynamic-threshold devices, xring           0.474           0.0154         13.4            2.62            5.35
parasitic bipolars, kit model scaled to the junctions   0.0777          0.0277         3.3             0.81            2.09
parasitic bipolars, bound at the kit's current gain     10.5            0.152          1801            248             765
npn collector against n+ junction current, same area    0.0123          0.172          0.0186          0.0205          0.0278
pnp collector against p+ junction current, same area    0.0333          0.00421        0.0714          0.0634          0.098
npn current gain                                        1.72            0.941          10.8            6.55            10.8
pnp current gain                                        1.1             0.0263         6.27            4.33            6.77

Summary
~~~~~~~

At typical, while running, the drivers take 1.80 of the 2.12 uA from vin, and 0.93 uA of that is
beyond the charge that the four stages pump: bottom-plate parasitics, switch gates and crowbar current.
Between bursts the clock path still draws 32 nA, 27 nA of it through the drivers.

At ss 0 C and 0.30 V the switches carry 22% of their forward current backwards, and only 4.4 nA
reaches a store held at 1.25 V.

At ss 70 C and 0.35 V the junctions of the dynamic-threshold devices draw 168 nA while running and
307 nA while stopped, most of it in clkgen (126 and 237 nA).

At ff 70 C the stopped drivers leak 1.84 uA at 0.30 V and 2.16 uA at 0.35 V. Running, the clock path
draws 3.5 and 5.7 uA, which pulls vin 33 and 58 mV below the source, and the pump takes charge back
from a store held at 1.25 V (149 and 15 nA). The detector alone draws 33 to 43 nA from vstore there.

The parasitic bipolars add at most 6 nA when the kit's models are scaled to the junctions. At the
kit's current gain, as if every junction current were base current, the bound reaches 1.8 uA running
and 3.3 uA stopped at ss 70 C, so the junction currents themselves must stay small.
Clock path
----------

The clock path (ring7 and clkgen) drives the pump's bottom plates on ph1 and ph2 and the bootstrap
capacitors of its switches on k1, k1b, k2 and k2b. It has three rails, all derived from vin:

- vck is vin through the power-off header (gate on pwr_off) and the stop header (gate on stop,
  buffered on vstore). It supplies only the sources of the final phase pmos, so the bottom plates
  swing from 0 to vck. The 14 pF decoupling sits between the two headers and is never discharged by
  a stop.
- vb is the higher of vck and s1, the pump's first stage output. s1 passes two headers cut by pwr_off
  and by stop. A comparison of s1 with vck switches the vck side of the selector off once s1 is about
  0.2 V above vck, because a plain cross-coupled selector has no gate drive while both inputs are
  equal. The ring, the logic, the k drivers and the gates of the final phase drivers run on vb.
- While stop or pwr_off is high both vck and vb are unpowered, and every restart is a start from
  unpowered rails.

The ring has seven stages. Each is a starved inverter followed by two plain inverters, so that the
next stage sees a sharp edge. The starved inverter's nmos limiter has its gate on vck and its source
on a degeneration resistor (res_xhigh_po) shared by all seven stages, since only one stage falls at a
time. Its pmos limiter is mirrored from a replica of the nmos limiter at a quarter of the current.
The ring's current therefore follows vck and the resistor, not vb.

The logic takes ring taps two stages apart. ph1 is high from c3 delayed by the dead time to the fall
of c3, and ph2 is the mirror. The dead time comes from two starved stages at twice the ring's current,
so it follows the same limited current, and each edge passes one pmos-limited and one nmos-limited
transition. k1 is high from the rise of c5 to the fall of b2, which nests it one ring stage inside
each end of the ph1 window; k2 is the mirror. k1b and k2b are the inverses of k1 and k2, one inverter
later.

The final phase drivers have their pmos source on vck and their gates swinging from 0 to vb, so the
off pmos sits 0.2 to 0.4 V above its source. Every gate is static CMOS, and no body is forward
biased.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Description
   * - ring7
     - vin, vss, pwr_off, stop, vstore
     - input, ground, power-off control, stop from the detector, store (supplies the stop buffer)
   * - ring7
     - s1
     - pump stage 1 output, source of vb
   * - ring7
     - vck, vb
     - clock rail and boosted rail (outputs)
   * - ring7
     - vring
     - supply of the ring and its bias, tied to vb outside (apart for measurement)
   * - ring7
     - c2, b2, c3, b3, c5, b5, db, dc
     - ring taps (c ends a stage, b is its inverse) and the delayed tap c3 (db) and its inverse (dc)
   * - clkgen
     - vb, vbd
     - logic supply and driver supply, both tied to vb outside
   * - clkgen
     - ph1, ph2, k1, k1b, k2, k2b
     - phases and boosted clocks to the pump

Temperature coefficient of the limiter resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice drops res_xhigh_po's temperature coefficient. ring7.sp scales the resistor lengths by the
kit's tc1 = -1.47e-3 - 5e-7 x rs and tc2 = 2.7e-6 (tnom 25 C) at the global parameter xhigh_temp. Every
deck that includes ring7 must set it from the simulation temperature before its first analysis:

.. code-block:: text

   alterparam xhigh_temp = $temp
   reset

Figures
~~~~~~~

The ring bench (benches/ring.sp) connects ring7, clkgen and the pump as in the top cell. vin steps
from 0 behind 10 kΩ, stop is driven from the vstore domain through 10 kΩ, and the store is held at
1.4 V through 1 kΩ (1.45 V while stopped). The stages, vb and the boost reservoir are preset to their
share of the store and the run starts with uic (doc/failures.rst). After 12 period guesses of
settling the ring runs until ph1 has risen sixteen times. A 50 nA sink on the warm ring's last stage
then holds the ring for ten periods with the rails powered, and stop is raised for 300 us or thirty
periods, whichever is longer, before a restart. scripts/ring.py takes the figures from the waves.

The running figures come from the last eight periods before the hold. Dead time is taken from a
phase's fall through half of vck to the other phase's nearest rise. A phase edge runs from the 10%
crossing to the first 90% crossing after it (rising) or from the last 90% crossing to the 10%
crossing (falling), so a phase that sags while high keeps its edges. The chain delay runs from the
tap edge that opens or closes a window (n0 and n1 against half of vb) to the phase's half level. The
k nesting margin is the least of: k on (10% of vb) and kb low (90%) after the phase has risen
through 90% of vck and after the other phase has fallen through 10%, and k off and kb high before
the phase first falls through 90%. It is given over the longest edge. p_logic_nw is ring7's net
power (its inputs less what it hands to clkgen on vck and vb) plus clkgen's logic supply.

All figures below are from ``signoff sim signoff/cspump.toml ring --corner C --samples 0`` with the
pump from its layout. Slow is ss 0 C at 0.30 V, typical tt 27 C at 0.35 V, and fast ff 70 C at 0.38 V
unless the row names another input. Shares are of the half period.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Typical
     - Fast
     - Limit
   * - Ring frequency (kHz)
     - 10.2 (17.0 at 0.35 V)
     - 31.4
     - 33.5
     - at least 25 at slow, at most 10000 at fast
   * - Dead time, least and greatest (%)
     - 14.8, 23.1
     - 9.4, 24.4
     - 0.05, 33.8
     - 5 to 15
   * - Phase edge, 10 to 90% (%)
     - 40.8
     - 1.7
     - 1.0 (1.2 at 0.30 V)
     - at most 5 at slow
   * - Lowest phase level while high (% of vck)
     - 87.9
     - 84.4
     - 80.1
     -
   * - Chain delay (%)
     - 14.4
     - 1.3
     - 0.6 (0.9 at 0.30 V)
     - at most 5 at slow
   * - Least k margin over the longest phase edge
     - -0.93
     - -21.3
     - -56.8
     - at least 1
   * - Header drop, vin to vck (mV)
     - 0.90
     - 0.34
     - 0.15
     - at most 3 at slow
   * - Mean vb while running (V)
     - 0.45
     - 0.58
     - 0.58
     -
   * - Input current running into 1.4 V (uA)
     - 0.037
     - 0.56
     - 1.36 (0.33 at 0.30 V)
     -
   * - Input current with the ring held (uA)
     - 0.002
     - 0.005
     - 0.061 (0.047 at 0.30 V)
     - at most 0.3 at fast, 0.30 V
   * - ring7 and logic power (nW)
     - 2.3
     - 13.5
     - 43.7
     - at most 8 at typical
   * - Input current while stopped (nA)
     - 0.58
     - 4.4
     - 5.5 (4.2 at 0.35 V)
     - at most 5 at fast, 0.35 V
   * - Current from vstore at 1.45 V while stopped (nA)
     - 0.04 (0.59 at 70 C, 0.35 V)
     - 0.51
     - 8.5 (6.8 at 0.35 V)
     - at most 2 at 70 C
   * - Restart to the first full phase edge (us)
     - 11.5
     - 2.3
     - 4.3
     -

At ss 0 C and 0.35 V, ph1 rose to only 54% of vck (0.19 of 0.35 V) while ph2 swung fully, so the
edge, chain and nesting figures of that run are missing and its greatest dead time (84%) is void.
Ten mismatch samples at typical (``--samples 10``, fixed seed) gave least dead times of 5.8 to 14.3%
and greatest of 17.3 to 31.6%, with the ring at 22.6 to 45.2 kHz. No sample overlapped its phases.
The burst current and the restart are judged on the whole-circuit benches (settle and effic); the
ring bench prints them for comparison.

Limits and open items
~~~~~~~~~~~~~~~~~~~~~

A start from a discharged store does not work. While vb equals vck the final pmos of each phase has
its gate at its source, and at tt and ff 70 C it leaks more than the final nmos can pull down; the
pump's switches, kicked by only about 0.25 V, do not lift s1 far enough to boost vb either. The
ring bench therefore starts from the preset cascade. doc/failures.rst records the attempts.

With the store high and s1 near 0 V, warm takes vb from s1 and the cold ring is cut, so the clock
cannot start (0.05 V on s1 and vb at ff 70 C and 0.38 V). The dead times follow the warm ring's
unequal rising and falling stage delays, and the phases sag by 12 to 28% of vck while the switches
conduct, so the dead-time maximum, the k nesting and, at the slow corner, the ring frequency and the
phase edge are missed (doc/failures.rst).
