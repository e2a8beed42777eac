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
stop trip's falling threshold, so it runs in bursts whose rate follows the load. stop falls a few tens
of microseconds after vstore passes that threshold (see Detector).

**Hand-over.** Once the boost converter runs, it raises pwr_off from its 1.2 V domain. pwr_off turns
the header off, which leaves the ring, clkgen and the drivers unpowered, and a buffer supplied from
vstore opens the output blocker. The detector holds v_ok high while pwr_off is high, because the boost
converter may hold vstore at 1.2 V, below the falling trip of a legal die.

**Hand-back.** When pwr_off falls, the header reconnects vck, the ring restarts from an unpowered
rail, and the blocker closes. A weak pull-down inside ring7 holds pwr_off low while the 1.2 V domain is
off. In the first cut the blocker closes at once, whatever stage 4 holds.

**Trim.** trim2 to trim0 are strapped per die to vstore or vss. Code 4 is the untrimmed centre, and
both trips rise with the code, about 22 mV a step. The whole-circuit benches strap code 4 through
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

The ring bench (benches/ring.sp) drives the real pump with the store held at 1.4 V (1.45 V while
stopped) and the stages preset to their share of it, steps vin from 0 behind 10 kΩ, measures four
periods, holds the ring for ten periods to measure leakage, stops for at least 300 us and restarts.
Leakage is the input current while a 0.2 uA sink holds one ring node low, with the rails powered and
the clock not switching.

All figures below are from the schematic, made by
``signoff sim signoff/cspump.toml ring --corner slow,tt,fast -j 3 --samples 0``. The slow column is
ss 0 C at 0.30 V, typical is tt 27 C at 0.35 V, and fast is ff 70 C at 0.38 V unless a row names
another input. Shares are of the half period. No mismatch samples were run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Typical
     - Fast
     - Limit
   * - Ring frequency (kHz)
     - 27.2
     - 138.9
     - 326.3 (279.3 at 0.30 V)
     - at least 25 at slow, at most 10000 at fast
   * - Dead time, least and greatest (%)
     - 16.1, 16.9
     - 7.4, 9.4
     - 2.1, 4.0 (5.2, 5.3 at 0.30 V)
     - 5 to 15
   * - Phase edge, 10 to 90% (%)
     - 18.8
     - 2.5
     - 3.0
     - at most 5 at slow
   * - Chain delay (%)
     - 13.1
     - 3.8
     - 4.8
     - at most 5 at slow
   * - Least k margin over the longest phase edge
     - -0.07
     - 6.3
     - 1.16 (-0.03 at 0.30 V)
     - at least 1
   * - Header drop, vin to vck (mV)
     - 7.0
     - 2.8
     - 0.8
     - at most 3 at slow
   * - Mean vb while running (V)
     - 0.50
     - 0.57
     - 0.54
     -
   * - Input current running into 1.4 V (uA)
     - 0.11
     - 1.81
     - 3.64 (1.27 at 0.30 V)
     - at most 2.5 at fast, 0.30 V
   * - Input current with the ring held (uA)
     - 0.008
     - 1.64
     - 3.59 (1.83 at 0.30 V)
     - at most 0.3 at fast, 0.30 V
   * - Ring, bias and logic power from vb (nW)
     - 2.8
     - 19.8
     - 137
     - at most 8 at typical
   * - Input current while stopped (nA)
     - 0.010
     - 0.089
     - 0.16 (0.11 at 0.35 V)
     - at most 5 at fast, 0.35 V
   * - Current from vstore at 1.45 V while stopped (nA)
     - 0.02 (0.26 at 70 C, 0.35 V)
     - 0.23
     - 5.3 (4.58 at 0.35 V)
     - at most 2 at 70 C
   * - Restart to the first full phase edge (us)
     - 68.8 (23.4 at 0.35 V, not boosted)
     - 2.6
     - 0.67
     - at most 130 at slow, 0.35 V

At ss 0 C and 0.35 V, started from the preset cascade, vb stayed at vck (0.346 V) and the ring ran at
8.2 kHz with overlapping phases, so every timing figure of that run is void. With the ring held, s1 is
no longer pumped, vb sinks towards vck and the final pmos leak, which is most of the held-ring current
at tt and ff.

Limits and open items
~~~~~~~~~~~~~~~~~~~~~

A start from a discharged store does not work. While vb equals vck the final pmos of each phase has
its gate at its source, and at tt and ff 70 C it leaks more than the final nmos can pull down; the
pump's switches, kicked by only about 0.25 V, do not lift s1 far enough to boost vb either. The
bench therefore starts from the preset cascade, and its first-edge figure (first_edge_preset_us) is
not the cold-start figure of the start bench. doc/failures.rst records the attempts.

Detector
--------

vdet (cells/vdet.sp) is supplied from vstore alone. It compares two taps of a ratioed divider of
vstore with a MOS reference vref. Tap d5 drives the v_ok comparator, which rises at 1.20 V after
trim, and tap d4 drives the stop comparator, which rises near 1.45 V. Both comparators run from one
bias, and a start-up block keeps both outputs low until the reference and the bias have settled.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vstore, vss
     - supply
     - storage node and ground
   * - trim2, trim1, trim0
     - input, static
     - trim code, strapped to vstore or vss
   * - pwr_off
     - input, 1.2 V domain
     - holds v_ok high while high
   * - v_ok
     - output, vstore domain
     - high above the v_ok trip
   * - stop
     - output, vstore domain
     - high above the stop trip, holds the ring

**Reference.** A native nfet_05v0_nvt at zero vgs feeds a thick-oxide diode, and their size ratio
sets the temperature coefficient. vref sits at 0.34 to 0.35 V at every corner. The diode's
conductance is only about 0.4 nS at ss 0 C, and the input pairs couple their moving tail nodes into
vref, so a 0.29 pF MIM holds vref to vss. vref has no coupling to vstore.

**Bias.** A beta multiplier sets the comparator current. Its resistor is a chain of 28 long
pfet_01v8_lvt in triode with their gates on vss, so the current follows mobility and the gate drive
of vstore instead of a threshold. The comparator tails and the hysteresis units hang from the
resistor's bottom node, and the current about doubles from 1.14 to 1.45 V of vstore. A native device
at zero vgs feeds the multiplier a small current, so it cannot rest at zero current.

**Divider and trim.** The divider is a stack of dynamic-threshold nfet_01v8_lvt units, each in its
own p-well, with equal MIM capacitors across the units to hold the ratio on fast edges and on the
pump's ripple. The three trim pins switch elements of four trim units in and out. A unit of k
elements moves the trips by n·Ut·ln(k/2), about 22 mV a code, and both trips move together. Code 4
is the untrimmed centre.

**Comparators and hysteresis.** Each comparator is a pfet_01v8_lvt input pair on an nmos mirror. The
first stage's output drives a small nmos against a load of bias units. On a falling input that nmos
pulls the second stage down exponentially, so the falling edge, which releases the clock, does not
wait for a bias-limited slew. The hysteresis is a share f of the tail current that is switched onto
the first stage's output while the comparator reads below. The rising trip lies above the falling
one by n·Ut·ln((1 + f)/(1 − f)) at the tap, with f = 2/9 for v_ok and 2/32 for stop. Because it is a
ratio of like devices and acts at once, it does not grow with the bias or the ramp rate.

**Start-up and low supply.** The flag su compares a quarter of the reference current with a copy of
the diode, and is high until vref is within about n·Ut·ln2 of its level. While su is high, vref is
pulled up from vstore so that it settles from above, and the bias is kicked. The signal hold follows
su and falls some tens of microseconds after it, through a bias-limited nmos. While hold is high,
both second stages are clamped low and both output stages are gated low. A series nmos on a divider
tap raises su again when vstore falls below about half a volt. Both output inverters have a weak
L 4 pull-up, so at very low vstore, where the reference and the bias have gone, the outputs still
sit near vss. A discharged store therefore never holds the clock.

**Power-off hold.** While pwr_off is high, v_ok is held high, because the boost converter may hold
vstore at 1.2 V, below the falling trip of a legal die. The pmos that pwr_off cuts is L 2, since
pwr_off (1.08 to 1.32 V) may sit below vstore.

**Loads.** The benches load v_ok with 20 fF and stop with ring7's input inverter on vstore (about
15 fF of gate), from benches/detload.sp. The cell carries an estimated 2 fF on each comparator node
and 30 fF of route on stop.

Trips and delays
~~~~~~~~~~~~~~~~

The trips and the hysteresis are static characteristics. The detector bench (scripts/trim_search.py)
holds vstore for 20 ms below the trips, so that vref settles from above, and then ramps through every
trip at 10 V/s, which lies within the rates of the application (1 V/s for 1 nA on 1 nF, up to
0.3 V/ms on 20 pF). The code search ramps through the rising trips of all eight codes at 27 C and keeps
the code nearest 1.20 V. The trimmed trips are then measured at 0, 27 and 70 C with the pump's ripple
at 0.30 and 0.38 V input. The detector_rate bench repeats every ramp at 5 V/s on the same die and
code.

The comparators' delays are taken separately by the fall bench (benches/fall.sp). vstore is driven
through 1 kΩ onto 20 pF, brought up to 1.65 V so that v_ok and stop are both high, held at 1.5 V for
the supply current, and ramped down to 0 V at three rates. The falling trips come from the ramp at
0.1 V/s, where 100 us of delay moves a trip by 10 uV. A delay runs from vstore passing that trip, on
the same sample, to the output crossing half of vstore at 0.3 V/ms and at 1 V/s.

Figures
~~~~~~~

All figures are from the schematic. The detector bench's are at the trimmed code, and the others
at code 4, except where code 7 is named. A single figure is the corner without mismatch, a range is
the least and the greatest of the ten fixed-seed samples of that corner, and a figure with a range
in parentheses gives both. The slow corner is ss 0 C and the fast corner is ff 70 C.

Each figure was made by ``signoff sim signoff/cspump.toml BENCH -j 2``, with BENCH from the last
column, which runs the corners and samples of that bench's rows. detector_rate has no row and was
made by ``signoff sim signoff/cspump.toml detector_rate --corner tt,slow,fast -j 1``.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure
     - tt
     - slow
     - fast
     - Bench
   * - v_ok trip after a 27 C trim, worst distance from 1.20 V over 0 to 70 C and both inputs (mV, limit 50)
     - 6.6 to 24.0
     - 21.5 to 39.8
     - 4.5 to 13.5
     - detector
   * - v_ok hysteresis, least and greatest over 0 to 70 C and both inputs (mV, limits 40 and 90)
     - 57.2 to 78.1
     - 56.5 to 78.5
     - 56.6 to 78.4
     - detector
   * - v_ok rising trip before trim, code 4, 27 C, mean and sigma of the samples (V)
     - 1.218, 0.026
     - 1.209, 0.026
     - 1.224, 0.027
     - detector
   * - stop rising trip at the chosen code, 27 C (V)
     - 1.393 to 1.565
     - 1.401 to 1.553
     - 1.398 to 1.574
     - detector
   * - largest move of any trip with every ramp at 5 V/s instead of 10 V/s (mV, limit 5)
     - 1.5
     - 1.5
     - 1.5
     - detector_rate
   * - falling trips at 0.1 V/s, v_ok and stop (V)
     - 1.149, 1.444
     - 1.113, 1.400
     - 1.146, 1.447
     - fall
   * - stop delay after its falling trip at 0.3 V/ms (us, limit 50)
     - 41.2 (34.1 to 45.6)
     - 30.5 (24.4 to 36.6)
     - 20.9 (7.4 to 22.4)
     - fall
   * - v_ok delay after its falling trip at 0.3 V/ms (us, limit 200)
     - 100.8 (86.9 to 115.1)
     - 103.7 (84.9 to 121.9)
     - 52.1 (46.9 to 56.6)
     - fall
   * - highest v_ok and stop while vstore falls from 1.0 to 0 V, 0.3 V/ms and 1 V/s, every sample (V, limit 0.1)
     - 0.004
     - 0.008
     - 0.019
     - fall
   * - supply current, vstore held at 1.5 V (nA, limit 3 at tt)
     - 2.49 (2.16 to 2.96)
     - 1.40 (1.08 to 1.86)
     - 16.3 (15.4 to 17.5)
     - fall
   * - supply current at 1.9 V (nA)
     - 3.82
     - 2.06
     - 25.2
     - detstep
   * - v_ok delay after a step of vstore from 0 to 1.30 V (us, limit 1000)
     - 366
     - 599
     - 119
     - detstep
   * - highest v_ok after a step to 1.0 V (V, limit 0.1)
     - 0.019
     - 0.021
     - 0.015
     - detstep
   * - highest stop after steps to 1.0 and 1.30 V (V)
     - 0.029
     - 0.032
     - 0.024
     - detstep
   * - stop delay after a step of vstore from 1.38 to 1.52 V (us)
     - 174
     - 241
     - 212
     - detstep
   * - v_ok over vstore with pwr_off at 1.08 and 1.32 V, vstore held at 1.2 and 1.1 V, code 7
     - 1.000
     - 1.000
     - 1.000
     - detstep
   * - highest v_ok while vstore ramps from 0 to 1.0 V in 10 ms (V, limit 0.1)
     - 0.003 (0.002 to 0.004)
     - 0.004
     - 0.016
     - ramp
   * - v_ok rising trip on the 80 ms ramp to 1.20 V (V)
     - 1.209 (1.160 to 1.248)
     - 1.181
     - 1.215
     - rampslow

At the same code, stop rises at least 194 mV above v_ok on every sample of the detector runs (codes 0
to 7, 27 C). v_ok falls at least 56 mV below its rising trip and stop about 20 mV below its own, so
v_ok's falling trip stays more than 200 mV under stop's and v_ok does not fall while the pump
regulates.

At 1 V/s a delay of 1 ms is 1 mV of vstore, which is within the settling of the static trip, so the
1 V/s delays (vok_delay_slow_us and stop_delay_slow_us) scatter around zero and carry no row.
