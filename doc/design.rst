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
tens of microseconds, with pwr_off undriven as it is while the 1.2 V domain is off (see below). The
doublers lift vstore through the output blocker, which closes once the catch-up comparator sees the
fourth stage above vstore (unbiased at a low store, it closes at once).
Once vstore is a PMOS threshold above the first stage, the clock path changes to the warm ring on the
boosted rail vb, taken from the first stage. v_ok and stop stay low while vstore is low, so a
discharged store never holds the clock.

**Bursts and skipping.** v_ok rises at the rising trip near 1.20 V and enables the boost converter,
whose load the benches model as 24 nA more. Near 1.45 V the stop comparator cuts vb, which stops the
rings, the logic and the drivers and leaves both phases at vck. The blocker opens while stopped, so the
store does not leak back into the cascade. When vstore falls below the stop trip's falling threshold,
vb returns, the warm ring restarts from an unpowered rail, and the blocker closes again once the fourth
stage has caught up with vstore. The catch-up comparator's output slews through the middle after each
restart, so the inverter that reads it has a weak plain-vt pull-up that passes little from the store
meanwhile. The pump therefore runs in bursts whose rate follows the load. stop falls a few tens of
microseconds after vstore passes that threshold (see Detector).

**Hand-over.** Once the boost converter runs, it raises pwr_off from its 1.2 V domain. pwr_off turns
the header off and cuts the first stage from vb, which leaves the rings, clkgen and the drivers
unpowered, and the blocker opens. The detector holds v_ok high while pwr_off is high, because the boost
converter may hold vstore at 1.2 V, below the falling trip of a legal die.

**Hand-back.** When pwr_off falls, the header reconnects vck and the clock restarts. The blocker
stays open until the catch-up comparator sees the fourth stage at vstore again, so the store is not
dumped into a cascade that relaxed during a long hand-over.

**pwr_off while the 1.2 V domain is off.** The boost converter that powers the 1.2 V domain waits for
v_ok, so nothing drives pwr_off during a cold start. The input step couples pwr_off up through the
header's gate by about 80% of the step, and ring7's weak pull-down from vin sinks almost nothing at
ss 0 C and 0.30 V. A 3.6 pF MIM capacitor from pwr_off to vss inside ring7 therefore takes that
coupling, and the pull-down only holds pwr_off against leakage afterwards. The start bench leaves
pwr_off to the unpowered domain's own driver (rows first_edge and, with the domain powered,
first_edge_driven).

**Trim.** trim2 to trim0 are strapped per die to vstore or vss. Code 4 is the untrimmed centre, and
both trips rise with the code, about 22 mV a step. The whole-circuit benches strap code 4 through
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
benches/clock_meters.sp, at a maximum time step of 10 ns. Halving the step moved the total by 5.7%
on commit 32a411d (a scratch copy of the deck at 5 ns), within the standard error of a 40-cycle mean,
so 40 cycles do not show whether the step moves it by less than 2%. It runs until stop has fallen 42 times after 0.5 ms, and its figures are means over the
last 40 whole regulation cycles, each from one rise of stop past 80% of vstore to the next. Single
cycles differ by up to a factor of three, so a shorter window is a sample rather than the mean.
ring7's power is its input from vin, s1 and vstore less what it passes to clkgen on vck and vb. The
figures below come from ``signoff sim signoff/cspump.toml ctrlpow --corner tt --at vdd=0.35`` on
commit 32a411d, over 40 cycles from 1.02 to 4.46 ms.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (nW)
   * - ring7, net of what it passes to clkgen (vin, s1 and vstore)
     - 12.8
   * - of which from vstore (stop buffer, warm detection)
     - 6.1
   * - clkgen window logic (vlog)
     - 3.4
   * - detector
     - 7.1
   * - total (limit 30 at typical)
     - 23.2

ring7 takes 24.1 nW from s1 on its boost input. What it passes on vb to clkgen's pre-drivers and
boosted clocks is driver power and is not in this total; the window logic's share is the row above.
In that run the clock ran for 44% of the time and a regulation cycle lasted 86 us on average. Single
cycles ranged from 13.2 to 39.3 nW; the standard error of the total, from that spread over 40
cycles, is 1.5 nW (p_ctrl_sem_nw), under the margin of 6.8 nW to the limit.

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
  path to vss. Every restart is therefore a start from an unpowered rail. The switch's gate
  (stop_gate) is driven from stop by a buffer on vstore, and a 0.29 pF MIM from stop_gate to stop
  holds it against the kick of the switch while vin steps up. stop sits at vss through a cold start,
  and on every stop edge it moves stop_gate with it at once. The buffer's second stage is weak (L 8),
  so that it only completes the swing and does not draw charge from vstore against the capacitor
  while its first stage switches.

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

A start from a discharged store is slow. While vb equals vck the pump's switches are kicked by only
about 0.3 V, and the store gains about 100 mV/ms on 20 pF until the warm ring takes over near 0.5 V
(2.75 ms at tt and 0.30 V). The first stage then sits at 0.35 to 0.45 V, so the warm ring is slow
and the store reaches 1.2 V only after about 11 ms (wakeup bench). The ring bench starts from the
preset cascade for this reason.

With the store high and s1 near 0 V, warm takes vb from s1 and the cold ring is cut, so the clock
cannot start (0.05 V on s1 and vb at ff 70 C and 0.38 V). The dead times follow the warm ring's
rising and falling stage delays and the driver chain, and the phases sag by 12 to 28% of vck while
the switches conduct, so the dead-time maximum, the k nesting and, at the slow corner, the ring
frequency and the phase edge are missed (doc/failures.rst).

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
first stage's output drives a small nmos against a load of bias units (eight for stop, four for
v_ok). On a falling input that nmos pulls the second stage down exponentially, so the falling edge,
which releases the clock, does not wait for a bias-limited slew. The hysteresis is a share f of the
tail current that is switched onto the first stage's output while the comparator reads below. The
rising trip lies above the falling one by n·Ut·ln((1 + f)/(1 − f)) at the tap, with f = 2/9 for v_ok
and 2/32 for stop. Because it is a ratio of like devices and acts at once, it does not grow with the
bias or the ramp rate.

**Output stages.** The second stages rise slowly through their bias-limited loads, and the store sits
at stop's trip all through regulation, so no inverter may conduct freely while its input sits
between the rails. The second stage drives a small lvt nmos that pulls the next node (stb, v_okb)
down at once as soon as it passes that nmos's threshold, some tenths of a volt; that node's pull-up,
used only when the store falls, draws from a short pmos limiter on the bias, 32 units' worth, so
that inverter passes no more than the limiter. The final inverters pair a plain-vt pmos with an lvt
nmos. stb carries no capacitor and crosses their overlap in well under a microsecond, so stop rises
within about one clock edge of the store passing its trip and falls as fast, and the stop inverters
in ring7 and the pump, which see every edge of stop, pass little current (doc/failures.rst). v_okb
keeps a capacitor to vstore that holds v_ok low through a supply edge; v_ok falls only in a
brown-out. The limiter is a short device of that W/L, because 128 to 256 um² of unit gates loaded
the bias lines and slowed the start-up. holdb, which follows the slowly falling hold, pulls up
through a limiter of eight units' W/L for the same reason.

**Start-up and low supply.** The flag su compares a quarter of the reference current with a copy of
the diode, and is high until vref is within about n·Ut·ln2 of its level. While su is high, vref is
pulled up from vstore so that it settles from above, and the bias is kicked. The signal hold follows
su and falls some tens of microseconds after it, through a bias-limited nmos. While hold is high,
both second stages are clamped low and both output stages are gated low. A series nmos on a divider
tap raises su again when vstore falls below about half a volt. While hold is high, v_ok's inner node
is pulled up from vstore past its limiter, and v_ok and stop are each pulled down by an nmos on hold,
so at very low vstore, where the reference and the bias have gone, the outputs still sit near vss. A
discharged store therefore never holds the clock.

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
the supply current, and ramped down to 0 V at 1 V/s and at 0.3 V/ms. The falling trips come from the
ramp at 1 V/s, where 100 us of delay moves a trip by 0.1 mV. A delay runs from vstore passing that
trip, on the same sample, to the output crossing half of vstore at 0.3 V/ms.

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
   * - falling trips at 0.1 V/s, v_ok and stop (V), as committed in e2fdc0f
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

In the detector bench on the detector as it is now (``signoff sim signoff/cspump.toml detector`` on
562c704), the lowest stop rising trip at the chosen code is 1.303 V (slow sample 8, code 0), about
100 mV above the 1.20 V to which v_ok is trimmed. v_ok falls at least 52 mV below its rising trip
and stop about 20 mV below its own, so v_ok's falling trip stays more than 100 mV under stop's and
v_ok does not fall while the pump regulates.

The figures above were made on the detector as committed in e2fdc0f, with the falling trips from a
third ramp at 0.1 V/s. Since then the output stages have been rebuilt twice (Output stages above and
doc/failures.rst), holdb pulls up through a limiter, the falling trips come from the 1 V/s ramp, and
the detector bench's ripple follows the second cut's ring. The README's results table gives every row's figure from the
CI run of the commit that it names.

Crossings
---------

Each block's shortest bench was run once where process, temperature, input and passives pull apart,
with the corners of signoff/crossings.toml (``make crossings``, outside sign-off). ss_cold is ss at
0 C and 0.30 V with resistors and capacitors high, ff_hot_low is ff at 70 C and 0.30 V with them
low, ss_rc_low is ss at 0 C and 0.30 V with resistors and capacitors low, and ff_rc_high is ff at
70 C and 0.38 V with them high. The pump bench simulates the extracted core.

The pump figures come from ``signoff sim signoff/crossings.toml pump --corner
ss_cold,ff_hot_low,ss_rc_low,ff_rc_high`` on the pump as drawn in commit 8dbeddc, which is the pump
of every later commit. The ring figures come from the same command for the ring bench on ring7 with
the matched-length bias diodes and the six-device stop_gate chain, before the last two changes for
the stopped store loss, which move only the stopped figures (doc/failures.rst). The detector
figures come from the same command for detstep on the detector of commit b31a0b2.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - Limit of the block's row
   * - pump output at 28 nA (V)
     - 1.409
     - 1.465
     - 1.368
     - 1.877 (0.38 V)
     - at least 1.30
   * - ring frequency (kHz)
     - 10.2
     - 31.9
     - 3.66
     - 24.5
     - at least 25 at slow
   * - dead time, least and greatest (% of the half period)
     - 16.7, 20.3
     - 17.1, 23.8
     - 23.1, 52.8
     - 18.7, 23.0
     - 5 to 15
   * - phase edge (% of the half period)
     - 44.6
     - 1.2
     - none, ph1 never reaches 90%
     - 0.78
     - at most 5 at slow
   * - mean vb while running (V)
     - 0.45
     - 0.51
     - 0.37
     - 0.58
     -
   * - input current while running into 1.4 V (uA)
     - 0.037
     - 0.34
     - 0.048
     - 1.36
     - at most 2.5 at fast, 0.30 V
   * - input current while stopped (nA)
     - 0.61
     - 2.81
     - 0.87
     - 5.67
     - at most 5 at fast, 0.35 V
   * - store loss into pump and clock path while stopped (nA)
     - 0.04
     - 5.37
     - 0.04
     - 7.76
     - at most 2 at 70 C
   * - restart to the first full phase edge (us)
     - 10.6
     - 4.7
     - 88.9
     - 3.8
     - at most 130 at slow, 0.35 V
   * - v_ok delay after vstore steps from 0 to 1.30 V (us)
     - 802
     - 195
     - 922
     - 206
     - at most 1000
   * - highest v_ok after vstore steps from 0 to 1.0 V (V)
     - 0.021
     - 0.015
     - 0.021
     - 0.015
     - at most 0.1

The pump and the detector hold their rows at every crossing. The clock path stops working properly with resistors and
capacitors low at ss 0 C: the first stage, and so vb, settles at 0.37 V, the warm ring runs at
3.7 kHz and ph1 never reaches 90% of vck. This is the slow corner's failure (boosted clocks too low
at ss 0 C, doc/failures.rst) made worse by smaller flying capacitors, and it stays in
signoff/pending with that row. At ff_rc_high the stopped input current and the store loss exceed the
fast corner's figures by about 35 and 13%.
