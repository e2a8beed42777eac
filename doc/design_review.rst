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
