Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by
hand from the kit's model parameters. A second review of the plan and the specification added two cases
(S1, S2). The table keeps each fault, its severity, the fix, and the run that covers it. Figures named
in the last column come from the runs listed in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Fast, 70 C, pwr_off high, 0.35 V input, vstore held at 1.2 V. With the clock unpowered every
       doubler latches, and the chain of half-on switches leaks from vstore into vin, 0.17 to 1 uA.
     - critical
     - A long, narrow pfet_01v8_lvt blocks stage 4 from vstore. Its n-well is on vstore, and its gate is
       at vss while pwr_off is low and at vstore while pwr_off is high, from two inverters supplied by
       vstore.
     - offleak, rows iin_off and iin_off_low_hi
   * - DR2
     - Typical, 0.35 V, 25 nA. One clock edge lifts 20 pF by 130 to 180 mV and the stop comparator needs
       several cycles, so vstore is a sawtooth with a mean near 1.5 V and a peak near 1.9 V at 0.38 V.
     - major
     - Means over whole regulation cycles. Every device on vstore is a 1.8 V device rated to 1.95 V. The
       model carries one charge packet an edge and the measured stop delay.
     - effic (eff_pct, vpeak_v, row vstore_peak), detstep (stop_delay_us); model not built yet
   * - DR3
     - Slow, 0 C, 0.30 V. The header drop counts four times, the source five times, and the ring slows
       on the loaded vck, so the settled output fell to 1267 to 1290 mV.
     - major
     - Header sized for 3 mV, ring at least 25 kHz on the loaded vck, f·C_f at least 1 uS, figure taken
       as the mean over whole cycles.
     - settle at slow (row vout_settled), ring (row ring_f_slow)
   * - DR4
     - Slow, 0 C, 0.30 V. The non-overlap gates and the driver taper add 60 to 70 us, so the first edge
       came at 121 to 160 us.
     - major
     - Both are in the first-edge budget, and the ring target is 25 kHz on the loaded vck.
     - start at slow (row first_edge)
   * - DR5
     - The specified start puts vstore at 1.15 V, inside v_ok's hysteresis band, so the latch and the
       reference would be set by the operating-point solver.
     - major
     - The settle, effic and ctrlpow benches preset the detector to the state that a rising supply
       leaves (benches/preset.sp). The reference's own start is shown by detstep and rampslow.
     - settle (row vok_rises), detstep (row det_startup)
   * - DR6
     - A legal die trimmed to 1.25 V rising with 40 mV hysteresis falls at 1.21 V, so v_ok drops when
       the boost converter holds vstore at 1.2 V.
     - major
     - v_ok is held high while pwr_off is high.
     - offleak (row vok_offleak); the hand-over case of the logic bench is not built yet
   * - DR7
     - The sequencer was powered by the converter that it enabled, so nothing would sample v_ok.
     - major
     - v_ok enables the boost converter directly, and the sequencer drives pwr_off only.
     - not built yet (handover bench)
   * - DR8
     - At the fast corner a fixed 3 ms transient is thousands of clock cycles.
     - major
     - Each whole-circuit transient measures the ring's period, runs a set number of periods, and ends
       on a settling test.
     - the bench times in the README
   * - DR9
     - The weak LVT device at 0.30 V could leave the ring below 25 kHz and the switches short of 28 nA
       at the slow corner.
     - major
     - The device table was made first. In this kit the weak device is the short NMOS, not the PMOS, so
       the switches and drivers use long or dynamic-threshold NMOS.
     - doc/devices.rst, start and settle at slow
   * - S1
     - With 1 nF storage vstore rises over 3 to 80 ms, and a self-biased reference can stay in its
       zero-current state on such a ramp. No row of the plan required v_ok to rise on a slow ramp.
     - major
     - The reference is a native device at zero gate voltage feeding a diode-connected device, which has
       no zero-current state. The rampslow bench ramps vstore at the slowest cold-start rate to above the
       highest untrimmed trip and requires v_ok to rise.
     - rampslow (rows vok_slow_ramp and vok_slow_ramp_mismatch)
   * - S2
     - The power-off bench held vstore at 1.2 V with pwr_off at 1.32 V only, so a missing v_ok hold or a
       blocker gate driven by pwr_off alone passed. With pwr_off at 1.08 V such a gate leaks about 20
       times its budget.
     - major
     - The blocker gate follows vstore, not pwr_off. The offleak bench runs with pwr_off at 1.08 and
       1.32 V and trim code 7, whose falling trip lies above 1.2 V.
     - offleak (rows vok_offleak and iin_off_low_hi)

First cut
---------

The first cut was reviewed from its netlists, benches and scripts and from diagnostic decks that held
vstore with a source and put an ammeter on each block (FR1 to FR8). The plan's rules for closing the
corners were then reviewed by working cases by hand from the device table and the kit's model cards
(CR1 to CR6). Figures of the second cut are in the README's results table and in doc/design.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR1
     - ff 70 C, 0.35 V, vstore held at 1.25 V. The clock path drew 2.40 uA with the ring stopped, most
       of it the off current of the W 60 final PMOS, and 5.5 uA running, so vin sagged 58 mV behind
       10 kΩ and the pump's net output was negative.
     - critical
     - stop cuts the boosted rail vb, so the rings, the window logic and the pre-drivers are unpowered
       while stopped. The final PMOS is W 20 with its gate boosted above its source, and the warm ring
       is current-starved from a poly resistor.
     - ring (rows iin_stopped, iin_leak, p_ring_logic, header_drop), settle (row iin_burst), loss
       budget in doc/design.rst
   * - FR2
     - ss 0 C, 0.30 V, vstore held at 1.27 V. Each doubler conducted backwards for about 14 us of every
       32.6 us half period through slow edges and a 30% dead time, so the net output was 1 to 2 nA.
     - critical
     - The dead time is one ring stage, taken by matched NOR windows from the same ring, so it is 1/7
       of the half period at every corner. The switches' gates swing on the boosted rail.
     - ring (rows dead_time, dead_time_max and their mismatch rows, phase_edge, chain_delay), settle
       at slow (row vout_settled, pending)
   * - FR3
     - ss 70 C, 0.35 V. The forward-biased bodies of the dynamic-threshold drivers and switches drew
       300 nA idle and 1.87 uA running against 88 nA delivered.
     - major
     - The clock path has no dynamic-threshold device and no forward-biased body. The pump's junctions
       are bounded by a forward-bias row and counted in the loss budget.
     - stress (row junction_forward), loss budget
   * - FR4
     - Every dynamic-threshold device was a parasitic bipolar that the netlists left out, and the deep
       n-well nets of the clock path had no names.
     - major
     - The clock path's bodies sit on their rails. The pump's parasitic bipolars are bounded by a stated
       figure from the loss budget, and each stage's NMOS pair sits in its own deep n-well in the layout.
     - loss budget (bipolar bound), ccvd_pump LVS
   * - FR5
     - ff, 0.30 V. The first-edge figure came from a phase that powered up high with vck inside the
       input ramp, so the row could not fail there.
     - major
     - A first edge is a phase swinging from below 10% to above 90% of the settled vin. Test cases cover
       a phase that powers up high and a swapped edge.
     - start (row first_edge), tests/test_whole_rules.py
   * - FR6
     - settle and effic gave figures without checking that v_ok, and so the 24 nA load, was on, and the
       settling windows of ten clock cycles were 20 us at fast.
     - major
     - No figure unless v_ok is high over both windows that the figure uses, and windows of at least
       200 us of whole clock or regulation cycles.
     - settle, effic (rows settle_settled, effic_settled), tests/test_whole_rules.py
   * - FR7
     - ctrlpow strapped trim code 0, make dropped each goal's input, the README's figures came from an
       older commit, and vdet's comparator nodes had no wire loads.
     - minor
     - Every bench takes the trim code from benches/trim.sp, each make goal has its own input, the
       results table names the commit of its run, and vdet carries wire loads on its comparator nodes
       and on the stop route.
     - ctrlpow (row p_control), README results table
   * - FR8
     - ss 0 C, 0.30 V: v_ok stayed high while vstore collapsed from 1.17 to 0.25 V under the load it had
       enabled. tt with 50 or 80 nA: stop stayed high while the store emptied.
     - critical
     - The detector's outputs fall within a bounded delay of their falling trips and are held low while
       vstore is below about 1.0 V or the reference and bias have not started.
     - fall (rows fall_vok_low, fall_stop_low and their slow-ramp and mismatch rows, stop_fall_delay,
       vok_fall_delay), effload at 50 and 80 nA (rows load_vok_held, load_settled), effic (rows
       vok_held_regulation, vok_held_regulation_slow)
   * - CR1
     - No final driver met the edge, leakage and body budgets together at both corners.
     - critical
     - The final drivers' gates swing from the boosted rail, the rail is cut while stopped, and the
       burst budget counts leakage apart.
     - settle (row iin_burst), ring (rows iin_leak, iin_stopped)
   * - CR2
     - The ring could not spread less than 20 to 141 times from ss 0 C to ff 70 C.
     - major
     - The burst input current is bounded instead of the spread. The warm ring's current is set by a poly
       resistor, which spreads less than the transistors.
     - ring (rows ring_f_slow, ring_f_fast), settle (row iin_burst)
   * - CR3
     - ff 70 C. After a long hand-over stage 4 relaxes towards vin, and a blocker that closes at once
       dumps vstore into the cascade.
     - major
     - The hand-back bench holds pwr_off high until the cascade has relaxed, then drops it, and the
       vstore drop has a row.
     - handback (rows handback_drop, handback_vok)
   * - CR4
     - ss 0 C, 0.35 V, 20 pF, 28 nA. vstore falls 1.4 mV/us, so the stop path and the restart have
       about 130 us, where the first cut's stop path took nearly 1 ms.
     - major
     - A fast falling path in the detector and a restart from unpowered rails within the budget.
     - effic at slow (row restart), fall (row stop_fall_delay)
   * - CR5
     - Boosting the bottom plates would lift the open-circuit output to 3.04 V at 0.38 V.
     - major
     - The boost drives gates only, and every device's largest terminal voltage has a row.
     - stress (row device_stress), effic at fast (row vstore_peak)
   * - CR6
     - The 2 nA vstore budget could not include the 3 nA detector, and the first-edge budget's driver
       taper contradicted the 1 us chain.
     - minor
     - The stopped vstore loss is measured without the detector, and the first-edge budget counts the
       chain as measured.
     - ring (row vstore_loss_stopped), start (row first_edge)

Second cut
----------

Findings on the second cut, each shown by a bench case that the project's own benches had not run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - ss 0 C, 0.30 V, 1.2 V domain unpowered. The input step lifts pwr_off to 249 mV through the
       header's gate, and no phase edge comes.
     - critical
     - 3.6 pF from pwr_off to vss in ring7.
     - start (rows first_edge, first_edge_driven)
   * - SR2
     - tt, 0.35 V, no load. Over 40 regulation cycles the control power is 33.4 nW, not the 27.1 nW of
       one cycle.
     - major
     - stop_gate's holding capacitor on stop, and a weak pull-up after the catch-up comparator.
     - ctrlpow (row p_control)
   * - SR3
     - tt, 0.35 V, no load, 10 ns time step: the control power is 31.8 nW, not 22.9 nW as at 0.1 us.
     - major
     - ctrlpow at 10 ns; a weak second stage in ring7's stop buffer.
     - ctrlpow (row p_control)
