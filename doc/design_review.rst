Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corners. A second review of the plan and the
specification added cases 11 to 13. Each row gives the failing case, its
severity, what was done about it, and the run that covers it. A bench named
here is a bench of ``signoff/mesrx.toml``, run at every corner of the
specification by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A PTAT current in Q3 scales the load drop with absolute temperature, to
       0.186 V at -20 C, and the input P1dB at fast_cold falls to -26 dBm.
     - serious
     - Q3's current no longer follows temperature or the bias core. Its
       reference is fed from VCC through rsil with rsil in parallel, so the
       load drop is about 0.22 V at 1.62 V and grows with VCC, which holds
       the pair's headroom at the low supply and leaves swing at the high
       one.
     - compression and homodyne benches, all five corners
   * - 2
     - VCAS and VBSW offsets made by a PTAT current swing from 0.42 to 0.72 V,
       costing Q3 its VCE cold and the pair its VCB hot.
     - serious
     - Both offsets come from the temperature-flat current in rppd on a VBE
       (shunt regulators). Over every process corner at -20, 27 and 85 C the
       offsets stay within 590 to 610 mV and 486 to 515 mV.
     - headroom bench (vce_max, least VCB printed beside it)
   * - 3
     - Each npn13G2 instance has its own 10% area mismatch, so a detector
       judged against a replica gives a wrong verdict on a third of dice.
     - serious
     - The detector is judged against its own held no-tone level. Matched
       HBTs are separate instances.
     - comparator_verdict_mismatch (10 seeds), detector bench; the verdict
       with the tone is still wrong at fast_cold, where the step overshoots
       the window (pending)
   * - 4
     - A tap of a few fF leaves 8 to 11 mV at the detector base at slow_hot,
       too little for a 20 mV step.
     - serious
     - A 96 fF tap passes over 90% of the stage-1 swing; the detector's load
       drop is over 0.45 V.
     - detector_step at every corner
   * - 5
     - The worst of four quarter-turn tone phases is not the worst phase.
     - moderate
     - The detector bench fits a + b cos(theta - theta0) to the four steps,
       reports a - b, and runs a fifth tone at the fitted worst phase for the
       verdict.
     - detector bench; pytest case with the leakage at 45 degrees
   * - 6
     - A window made from the bias core's own current moves with a doubled
       core, which then passes.
     - moderate
     - The window edges come from an rppd divider of VCC.
     - planted fault still to come (listed as pending)
   * - 7
     - TEST_OUT on the comparator node slows the node to 7.5 ns or more.
     - moderate
     - TEST_OUT has its own buffer; the benches load it with 10 pF.
     - detector and selftest benches
   * - 8
     - VDDD was no corner parameter, and the crossed supplies were never
       simulated.
     - moderate
     - vddd is a parameter of every corner, crossed at slow_hot and
       fast_cold.
     - detector and selftest benches at those corners
   * - 9
     - Single-instance IF followers alone give about 11 mV of 3-sigma offset.
     - moderate
     - Followers, pair and mirrors are built from separate instances.
     - if_offset stretch row, 30 seeds; missed at 3 sigma (-29.0 to 27.5
       mV), listed in the pending list
   * - 10
     - The run-time budget left out the faults and the mismatch runs, and
       assumed 60 devices.
     - moderate
     - The cost per time step of the whole channel is measured and recorded
       in the design notes; the benches use the simulator's default
       tolerances.
     - CI wall time of each landing
   * - 11
     - The sequencer judged the detector a fixed count after TONE_REQ, so a
       tester whose tone arrives late latches a good part as failed.
     - serious
     - After TONE_REQ the sequencer waits for a second STROBE meaning the
       tone is present, then counts and samples; a missing strobe times out
       as a fail after 2048 cycles. The held level may droop at most 3 mV
       over 1 us (the project's row hold_droop). The lean test block droops
       3.8 to 10.9 mV over 1 us, so that part is still open and pending.
     - selftest bench with the tone 2.5 ns after TONE_REQ and the strobe
       2 ns later; hold_droop row of the detector bench
   * - 12
     - The start-up row measured settling to the ramp's own final value, so a
       core that never starts settled at once on its leakage.
     - serious
     - The final value comes from a live operating point at the same corner,
       which must lie within 25% of the designed PTAT current; a ramp that
       never comes within 5% of it prints 1000 us.
     - startup bench; planted fault without the start-up device
   * - 13
     - VCE was never checked in test mode, where a comparator input HBT can
       see 1.6 V at 1.98 V.
     - moderate
     - The headroom bench adds a test-mode segment through all four mux
       channels, which also gives both comparator states, and reports the
       highest VCE of both modes.
     - headroom bench, vce_max_test and vce_max
