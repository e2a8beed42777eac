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
made by ``make loss``. The block wiring is in benches/loss_blocks.sp, which places ring7 and clkgen
through benches/clock_meters.sp, and the deck is benches/loss.sp. scripts/loss.py makes the probe
lists from the cells that the wiring places, the figures of each run and the tables. The wiring files
are the part to adapt for a new cut.

Each condition is run twice. With the clock stopped, stop is driven high through 10 kΩ, vstore is held
at 1.45 V, and the figures are means over the last quarter of a 1 ms run. With the clock running, stop
is low, vstore is held at 1.25 V, and the figures are means over the last 20 whole cycles of ph1 out of
40. vin comes from the condition's voltage through 10 kΩ, and the process corners carry their own
resistor and capacitor corners (ss with high, ff with low). The detector's stop output drives 16 fF,
the gates of ring7's and the pump's stop inverters, in place of the blocks.

.. list-table::
   :header-rows: 1

   * - Ammeter
     - Branch
     - Carries
   * - vmin
     - vin pin
     - the whole input current
   * - vmring
     - ring7 vin
     - power-off header, cold ring, vck decoupling, and the final drivers through vck
   * - vmboost
     - ring7 boost, from s1
     - the reservoir on s1, and vb once warm is high (warm ring, bias, tap select, clkgen's vlog and vb)
   * - vmrstore
     - ring7 vstore
     - stop buffer and warm detection
   * - vmlogic
     - clkgen vlog, from vb
     - window logic
   * - vmpre
     - clkgen vb
     - pre-drivers, final drivers' gates and the boosted clocks
   * - vmdrv
     - clkgen vck
     - final phase drivers (bottom plates)
   * - vmpump, vmout
     - ccvd_pump vin and vstore
     - stage 1 switches and precharge diodes, net current into vstore
   * - vmdet
     - vdet vstore
     - detector

The items are taken as follows.

* ring7 passes vck and vb on to clkgen, so its own figure is its vin and boost currents less clkgen's
  vlog, vb and vck currents. Its current from vstore is a row of its own.
* ring7's boost current is charge that stage 1 delivers to s1, so it is already part of the pump input
  and of the final drivers' current, and it is not added to the total. Stage 1 takes that charge
  twice from vin, once through its switch and once through its bottom plate, so the table gives its
  cost at the input as twice the boost current and, while running, that cost's share of the input
  current. While stopped, s1's charge comes from the flying capacitors and is made up in the next
  burst at the same cost.
* The final drivers' excess is their current less four times the net output current and less the
  boost current, the charge that the bottom plates must move in an ideal cascade.
* The junction current of a device is the sum of BSIM4's ibs and ibd wherever they are forward
  biased (positive in both types), read with ``--schematic`` from device probes such as
  ``@m.xpump.xn1a.msky130_fd_pr__nfet_01v8_lvt[ibs]``, for every MOS of every block including its
  subcircuits. ngspice 45 answers id, vds, ibs, ibd, isub and igidl for these devices. The terminal
  currents of ``.option savecurrents`` (ib, ig, is) stay empty.
* Reversion is the current that the pump's switches carry from the output side back towards vin. BSIM4
  gives id as a magnitude, so its direction is taken from vds, which ngspice signs by device type.
* Backflow is the reverse part of the current from the pump into vstore.
* The parasitic bipolars are not in the netlists. The deck biases the kit's sky130_fd_pr__npn_05v5
  (1 um² emitter) and sky130_fd_pr__pnp_05v5 (11.56 um² emitter) at a forward bias of the input
  voltage, beside an NMOS and a PMOS with 5.8 um² of junction at the same bias. The estimate scales
  each block's junction current by the ratio of collector current to junction current for equal
  areas. The bound multiplies each block's junction current by the bipolar's current gain, as if all
  junction current were base current.

The junction rows name the instances of benches/loss_blocks.sp (xring is ring7, xclk is clkgen, xpump
is ccvd_pump and xdet is vdet).

The tables below were made by ``make loss`` on the cells of commit 9528bff, with LOSS_SIM set to run
one simulation at a time (``-j 1``).

Second cut, clock stopped
~~~~~~~~~~~~~~~~~~~~~~~~~

=====================================================  ==============  =============  ==============  ==============  ==============
nA unless noted                                        tt 27 C 0.35 V  ss 0 C 0.30 V  ss 70 C 0.35 V  ff 70 C 0.30 V  ff 70 C 0.35 V
=====================================================  ==============  =============  ==============  ==============  ==============
vin pin (mV)                                           350             300            350             300             350
clock rail vck (mV)                                    350             300            350             300             350
boosted rail vb (mV)                                   9.45            8.52           4.13            0.157           0.267
first stage s1 (mV)                                    667             581            677             598             688
warm ring selected (% of the window)                   100             100            100             100             100
vstore held at (V)                                     1.45            1.45           1.45            1.45            1.45
input current, total                                   0.446           0.0532         0.959           3.83            5.22
input current, change from the quarter before (%)      -34.8           -15.7          -17.7           -6.09           -12.5
pump input (stage 1 switches and precharge diodes)     0.00727         0.00147        0.0102          -0.00478        -0.0031
clock path input (ring7 vin)                           0.438           0.0517         0.949           3.83            5.22
boosted rail, taken from s1 (ring7 boost)              0.203           0.00144        0.168           0.00459         0.0037
boosted rail, cost at the input (2 x s1 current)       0.407           0.00288        0.337           0.00917         0.0074
ring7, net of what it passes to clkgen                 0.202           0.00433        0.153           0.00328         0.00191
non-overlap logic (clkgen vlog)                        0.00345         0.000129       0.00453         0.0012          0.00203
pre-drivers and boosted clocks (clkgen vb)             -0.00178        -0.00116       0.0103          3.14e-05        -1.5e-05
final drivers (clkgen vck)                             0.438           0.0499         0.95            3.83            5.22
net current into vstore                                -0.0222         -0.0117        -0.0239         -2.59           -2.53
backflow from vstore (reverse part)                    0.0446          0.0117         0.0383          2.59            2.53
ring7, from vstore (stop buffer, warm detection)       0.483           0.0292         0.564           2.88            4.27
detector, from vstore                                  2.8             0.295          9.65            43              43
switches, reverse current (reversion)                  0.00183         0.00106        0.0111          0.294           0.227
forward-biased junctions, xclk                         2.44e-05        0.000145       1.23e-05        6.12e-07        1.03e-06
forward-biased junctions, xdet                         0.0211          0.00644        1.1             1.16            1.16
forward-biased junctions, xpump                        0.00424         0.000914       0.00905         0.000495        0.000745
forward-biased junctions, xring                        1.08e-10        7.34e-12       1.3e-09         7.07e-10        1.16e-11
parasitic bipolars, kit model scaled to the junctions  0.000317        0.00122        0.0207          0.0238          0.0323
parasitic bipolars, bound at the kit's current gain    0.0436          0.00669        12              7.62            12.5
npn collector against n+ junction current, same area   0.0123          0.172          0.0186          0.0205          0.0278
pnp collector against p+ junction current, same area   0.0333          0.00421        0.0714          0.0634          0.098
npn current gain                                       1.72            0.941          10.8            6.55            10.8
pnp current gain                                       1.1             0.0263         6.27            4.33            6.77
=====================================================  ==============  =============  ==============  ==============  ==============

Second cut, clock running
~~~~~~~~~~~~~~~~~~~~~~~~~

=====================================================  ==============  =============  ==============  ==============  ==============
nA unless noted                                        tt 27 C 0.35 V  ss 0 C 0.30 V  ss 70 C 0.35 V  ff 70 C 0.30 V  ff 70 C 0.35 V
=====================================================  ==============  =============  ==============  ==============  ==============
vin pin (mV)                                           342             300            343             294             337
clock rail vck (mV)                                    342             299            343             294             337
boosted rail vb (mV)                                   560             515            563             490             532
first stage s1 (mV)                                    560             516            564             490             533
warm ring selected (% of the window)                   100             100            100             100             100
vstore held at (V)                                     1.25            1.25           1.25            1.25            1.25
efficiency at the held vstore (%)                      65.5            -164           59.5            43.6            58.6
input current, total                                   760             33.4           685             607             1279
pump input (stage 1 switches and precharge diodes)     175             16.6           165             154             295
clock path input (ring7 vin)                           586             16.8           520             452             985
boosted rail, taken from s1 (ring7 boost)              38.9            17             48.6            85.3            97.8
boosted rail, cost at the input (2 x s1 current)       77.7            33.9           97.1            171             196
boosted rail, share of the input current (%)           10.2            102            14.2            28.1            15.3
ring7, net of what it passes to clkgen                 12.1            5.47           13              27.8            34.2
non-overlap logic (clkgen vlog)                        7.37            3.14           9.5             15.8            17.3
pre-drivers and boosted clocks (clkgen vb)             19.4            8.36           26.1            41.7            46.3
final drivers (clkgen vck)                             586             16.8           520             452             985
final drivers beyond the pumped charge                 26.7            52.3           41.2            128             136
net current into vstore                                130             -13.1          108             59.8            188
backflow from vstore (reverse part)                    5.43            13.2           7.54            11              7.64
ring7, from vstore (stop buffer, warm detection)       0.261           0.0184         0.361           3.62            4.25
detector, from vstore                                  2.06            0.215          7.64            32.7            32.7
switches, forward current                              1163            40.7           1027            797             1848
switches, reverse current (reversion)                  0.844           9.63           1.43            75.4            77.1
reversion, share of forward (%)                        0.0726          23.7           0.139           9.46            4.17
forward-biased junctions, xclk                         1.71e-05        4.18e-05       0.000235        0.000121        0.000124
forward-biased junctions, xdet                         0.0159          0.00559        0.83            0.844           0.844
forward-biased junctions, xpump                        0.000543        0.000404       0.00395         0.00143         0.00515
forward-biased junctions, xring                        7.16e-05        1.16e-05       0.00019         0.000134        0.000284
parasitic bipolars, kit model scaled to the junctions  0.000212        0.00102        0.0157          0.0173          0.0237
parasitic bipolars, bound at the kit's current gain    0.0283          0.00558        8.55            5.54            9.13
npn collector against n+ junction current, same area   0.0123          0.172          0.0187          0.0205          0.0278
pnp collector against p+ junction current, same area   0.0333          0.00421        0.0714          0.0634          0.098
npn current gain                                       1.72            0.941          10.3            6.55            10.8
pnp current gain                                       1.1             0.0263         6.27            4.33            6.77
=====================================================  ==============  =============  ==============  ==============  ==============

Summary
~~~~~~~

At typical, while running, the final drivers take 586 of the 760 nA from vin, and 27 nA of that is
beyond the charge that the four stages pump and the charge taken from s1. ring7 takes 38.9 nA from s1
for vb. clkgen's pre-drivers and boosted clocks use 19.4 nA of it, the window logic 7.4 nA, and the
warm ring, its bias and the tap select 12.1 nA. Counted twice, that charge is 10% of the input current.
The efficiency into a store held at 1.25 V is 65.5%, and reversion is 0.07% of the forward current.
While stopped, vin supplies 0.45 nA, still falling by a third from one quarter of the run to the next,
and vstore supplies the detector (2.8 nA) and ring7's stop buffer and warm detection (0.48 nA).

At ss 0 C and 0.30 V, s1 and vb reach only 0.52 V. The switches carry 24% of their forward current
backwards, and the pump takes 13 nA back from a store held at 1.25 V. ring7 takes 17 nA from s1, which
counted twice exceeds the whole input current of 33 nA. The factor of two assumes an ideal doubler and
overstates the cost where s1 reaches only 1.7 times vin.

At ff 70 C the clock path draws 452 and 985 nA while running at 0.30 and 0.35 V, and the final drivers
move 128 and 136 nA beyond the pumped charge. vb takes 85 and 98 nA from s1, 28% and 15% of the input
current when counted twice. While stopped, the final drivers leak 3.8 and 5.2 nA from vck, and vstore
loses 2.6 and 2.5 nA back through the pump and 2.9 and 4.3 nA into ring7, beside the detector's 43 nA.

Forward-biased junctions draw at most 1.2 nA in any run, nearly all of it in the detector, and the
parasitic bipolar bound at the kit's current gain stays below 13 nA.

Control power
~~~~~~~~~~~~~

The ctrlpow bench (benches/ctrlpow.sp) runs the four blocks as in the top cell with no load from the
preset cascade, with the clock path's branches and the detector on the ammeters of
benches/clock_meters.sp. Its figures are means over the last regulation cycle, from one rise of stop
past 80% of vstore to the next. ring7's power is its input from vin, s1 and vstore less what it passes
to clkgen on vck and vb. The figures below were made by
``signoff sim signoff/cspump.toml ctrlpow --corner tt --at vdd=0.35``.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (nW)
   * - ring7, vin less the final drivers' vck
     - 0.42
   * - ring7, s1 less clkgen's vb and vlog
     - 5.35
   * - ring7, from vstore
     - 32.6
   * - clkgen window logic (vlog)
     - 2.99
   * - detector
     - 2.44
   * - total (limit 30 at typical)
     - 43.8

The cycle lasts 1.73 ms and is not a regulated one. The detector's stop sits between 0.40 and 0.50 V
while vstore falls from 1.51 to 0.69 V, ring7's stop buffer conducts from vstore throughout, and 32.2
nW of ring7's power from vstore falls in that part of the cycle. doc/failures.rst records the run.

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
