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
vin, the header connects vin to vck, and the cold ring starts on vck. Its first phase edge comes within
tens of microseconds. The doublers lift vstore through the output blocker, which closes once the
catch-up comparator sees the fourth stage above vstore (unbiased at a low store, it closes at once).
Once vstore is a PMOS threshold above the first stage, the clock path changes to the warm ring on the
boosted rail vb, taken from the first stage. v_ok and stop stay low while vstore is low, so a
discharged store never holds the clock.

**Bursts and skipping.** v_ok rises at the rising trip near 1.20 V and enables the boost converter,
whose load the benches model as 24 nA more. Near 1.45 V the stop comparator cuts vb, which stops the
rings, the logic and the drivers and leaves both phases at vck. The blocker opens while stopped, so the
store does not leak back into the cascade. When vstore falls below the stop trip's falling threshold,
vb returns, the warm ring restarts from an unpowered rail, and the blocker closes again once the fourth
stage has caught up with vstore. The pump therefore runs in bursts whose rate follows the load.

**Hand-over.** Once the boost converter runs, it raises pwr_off from its 1.2 V domain. pwr_off turns
the header off and cuts the first stage from vb, which leaves the rings, clkgen and the drivers
unpowered, and the blocker opens. The detector holds v_ok high while pwr_off is high, because the boost
converter may hold vstore at 1.2 V, below the falling trip of a legal die.

**Hand-back.** When pwr_off falls, the header reconnects vck and the clock restarts. The blocker
stays open until the catch-up comparator sees the fourth stage at vstore again, so the store is not
dumped into a cascade that relaxed during a long hand-over. A weak pull-down inside ring7 holds pwr_off
low while the 1.2 V domain is off.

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
capacitors of its switches on k1, k1b, k2 and k2b. It runs from two rails.

- vck is vin through the power-off header, a pfet_01v8_lvt whose gate is pwr_off. It supplies the
  sources of the final phase PMOS only, so the bottom plates swing from 0 to vck. Its decoupling
  (14.4 pF of MIM) supplies the phase edges.
- vb is the boosted rail. While the store is low (cold) it is vck. Once vstore is a PMOS threshold
  above the pump's first stage s1 (warm), it is s1, about twice vin, through a PMOS that pwr_off cuts.
  The change-over is a comparator on vstore with hysteresis (cold_n, warm_n, warm), and the selector's
  two PMOS are driven from opposite domains so that neither side is left without gate drive. A stop
  switch between the selector and vb cuts vb while stop is high, so the rings, the window logic, the
  pre-drivers and the boosted clocks are unpowered between bursts, and both phases rest at vck with no
  path to vss. Every restart is therefore a start from an unpowered rail.

Two rings share one set of taps. The cold ring is seven plain inverters on vck, slowed by a small MIM
capacitor on each node so that its half period stays well above the driver chain's delay. It runs the
clock while vb is still vck, during a cold start from 0 V. The warm ring is seven current-starved
inverters on vb. Its starving devices are mirrored from a reference current set by a poly resistor
(res_xhigh_po) from vb, which spreads far less over the corners than a subthreshold current would. The
same bias line (nbias) also biases the pump's catch-up comparator. A NAND select, supplied from vb,
passes taps 0, 1, 2 and 6 of whichever ring is selected.

clkgen builds its four windows on vb, each the NOR of one tap and the complement of another, so that
all eight edges pass the same gates. In units of one ring stage, with a period of 14, ph1 is high over
[1, 7) and ph2 over [8, 14), which leaves one stage of dead time at each edge at every corner. k1 is
high over [2, 6) and k2 over [9, 13), one stage inside their phase at both ends. Each phase is driven
through a pre-driver and a driver on vb, and the final NMOS and PMOS have their gates swinging from 0
to vb, so the off PMOS sits a boost above its source. Every gate is static CMOS with both devices on
their own rail, so no body is forward biased and no gate relies on one device type being the stronger.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Description
   * - ring7
     - vin, vss, pwr_off, stop, vstore
     - input, ground, power-off control, stop from the detector, store (supplies the stop buffer and the
       warm comparator)
   * - ring7
     - boost
     - the pump's first stage output, source of vb once warm
   * - ring7
     - vck, vb
     - clock rail and boosted rail (outputs)
   * - ring7
     - n0, n1, n2, n6
     - taps 0, 1, 2 and 6 of the selected ring
   * - ring7
     - nbias
     - bias line of the warm ring, shared with the pump's catch-up comparator
   * - clkgen
     - vlog, vb, vck
     - window logic supply, pre-driver supply and final-driver source; vlog and vb are tied in cspump
   * - clkgen
     - ph1, ph2, k1, k1b, k2, k2b
     - phases and boosted clocks to the pump

Temperature coefficient of the bias resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice drops res_xhigh_po's temperature coefficient. ring7.sp scales the resistor's length by the
kit's tc1 = -1.47e-3 - 5e-7 x rs and tc2 = 2.7e-6 (tnom 25 C) at the global parameter xhigh_temp. Every
deck that includes ring7 sets it from the simulation temperature before its first analysis, through
benches/xhigh.sp.

