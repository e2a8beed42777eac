Design
======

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
