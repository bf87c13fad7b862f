Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corners (cases 1 to 10). A second review of the
plan and the specification added cases S1 to S3, and a review of the first
whole channel, with short runs on its netlists, added cases 11 to 18, and a
review of the signed-off channel cases 19 to 25 and 32, and a review of
the repaired channel cases R1 to R4. Each row
gives the failing case, its severity, what was done about it, and the run that
covers it. A bench named here is a bench of ``signoff/mesrx.toml`` or
``signoff/core.toml``, run at the corners of its rows by ``signoff run``.

Review of the plan
------------------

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
     - comparator_verdict_mismatch (10 seeds), detector bench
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
     - planted fault halved_core_resistor, which fails sense_verdicts
       through the sense bench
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
     - if_offset stretch row, 30 seeds; still missed at 3 sigma, with the
       switching pair its largest contributor (design notes), listed in the
       pending list
   * - 10
     - The run-time budget left out the faults and the mismatch runs, and
       assumed 60 devices.
     - moderate
     - The cost per time step of the whole channel is measured and recorded
       in the design notes; the benches use the simulator's default
       tolerances.
     - CI wall time of each landing

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The sequencer judged the detector a fixed count after TONE_REQ, so a
       tester whose tone arrives late latches a good part as failed.
     - serious
     - After TONE_REQ the sequencer waits for a second STROBE meaning the
       tone is present, then counts and samples; a missing strobe times out
       as a fail after 2048 cycles. The held level may droop at most 3 mV
       over 1 us (the project's row hold_droop), which it meets.
     - selftest bench with the tone 0.5 ns after TONE_REQ and the strobe
       0.5 ns later; hold_droop row of the detector bench
   * - S2
     - The start-up row measured settling to the ramp's own final value, so a
       core that never starts settled at once on its leakage.
     - serious
     - The final value comes from a live operating point at the same corner,
       which must lie within 25% of the designed PTAT current; a ramp that
       never comes within 5% of it prints 1000 us.
     - startup bench; planted fault without the start-up device
   * - S3
     - VCE was never checked in test mode, where a comparator input HBT can
       see 1.6 V at 1.98 V.
     - moderate
     - The headroom bench adds a test-mode segment through all four mux
       channels, which also gives both comparator states, and reports the
       highest VCE of both modes.
     - headroom bench, vce_max_test and vce_max

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Q3, Q1 and the flat-current split each compared one npn13G2 instance
       with one other. Under 20 seeds the load drop spread from 277 to
       467 mV at tt, vbsw and vcas had 32 to 59 mV sigma, and node X fell to
       0.37 V at slow_hot.
     - serious
     - Q3 is four instances on one degenerated emitter against a reference
       of two degenerated instances, and Q1 three against one, each with
       50 mV across its emitter resistor. The level regulators carry
       r_top times (VBE/r_bottom plus a PTAT pull), with no difference of
       two large currents in them.
     - bias bench with 30 seeds at tt, slow_cold and slow_hot (rows
       bias_load_drop_spread, bias_switch_level_spread,
       bias_cascode_level_spread, bias_node_x, bias_pair_headroom); worst
       seeds rerun through homodyne at slow_hot and compression at slow_cold
       and fast_cold (design notes)
   * - 12
     - The detector bench read the no-tone verdict 0.45 ns after HOLD, before
       the comparator or the pull-up on WIN_OK could move, so a held level
       inside the window still counted as right; the droop was printed as a
       magnitude.
     - serious
     - The bench holds at 8 ns and reads both verdicts 5 ns after the tone
       starts, the no-tone verdict at that time in a run without the tone,
       and the no-tone verdict again 1 us later. The droop keeps its sign. A
       copy with the held level tied to the middle of the window gave two
       wrong verdicts at tt.
     - detector bench, rows comparator_verdict, comparator_verdict_mismatch
       and hold_droop
   * - 13
     - Senses 1 and 2 copied the mirror references' VBE, so a doubled or
       halved stage-1 or merged-stage current stayed inside the window, and
       an open Q3 emitter left sense 2 at nominal.
     - serious
     - Senses 0 and 1 are copies of the core's and the stage-1 line's PTAT
       current into rhigh and rppd, which hold them within about 4% over the
       corners. Sense 2 compares the load drop with a replica of Q3 and its
       feed.
     - sense bench (row sense_verdicts), which doubles and halves each bias
       in a copy of the netlist; planted fault halved_core_resistor
   * - 14
     - VCE was checked at -25 dBm only. At -19 dBm the IF follower reached
       1.540 V at fast_cold.
     - serious
     - The headroom bench drives -19 dBm, the top of the compression sweep,
       in quarter-turn phase steps, with the LO at 57, 61 and 64 GHz, through
       receive and test mode. It showed 1.554 V in the LO buffer at 64 GHz and
       1.551 V in an IF follower. The LO tail went from 2.5 to 2.0 mA and the
       followers' collector resistor from 50 to 100 ohm.
     - headroom bench, rows hbt_vce_max (both modes, three LO frequencies)
   * - 15
     - CI took about 55 minutes. A time point of the channel cost 5.6 ms,
       and the selftest bench about 18 CPU minutes a corner.
     - serious
     - A profile put about half of every time point in the test block's MOS
       (design notes). The channel benches run with a 1 ps step ceiling,
       which moved the homodyne gain by 0.10 dB at tt. The headroom bench
       keeps the LO's band edges, the selftest sequence runs without the LO,
       and the two configurations run side by side. The planted faults aim
       at short benches: start-up, the sense bench, LVS and the Icarus bench.
       The model's fault reruns the model bench, whose homodyne runs its
       four phases side by side.
     - CI wall time, 1664 s in a clean clone of commit 5fd5bae (design notes)
   * - 16
     - ``make typ`` needed numpy and spicelib, which only the CI script
       installed.
     - moderate
     - The Makefile installs ``requirements.txt`` before any target that runs
       Python, and the CI script calls the Makefile.
     - ``make typ`` in a fresh clone with an empty virtual environment first
       on the path
   * - 17
     - The MOS of lo_buffer and if_buffer had no junction areas.
     - minor
     - ad, as, pd and ps on every MOS, for fingers with 0.48 um shared and
       0.34 um end diffusions.
     - netlists
   * - 18
     - A drawn core adds capacitance on node X, which must stay near the
       schematic's 20 fF for the pair to hand over at each LO crossing.
     - moderate
     - Each pair emitter drops straight onto the Q3 collector below it, and
       the pair's base risers leave X on higher metal. X carries 6.96 fF of
       extracted capacitance, 3.80 fF of it the npn13G2 cell's own metal,
       against 3 fF of estimated wiring.
     - ``signoff extract signoff/core.toml merged_mixer``; every channel
       bench simulates the extracted core

Review of the signed-off channel
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - The model's gain agreement could not fail on stage 1 or on the merged
       stage. Both stage-1 factors came from the same circuit and cancelled
       (1.00000002 at slow_hot), so the model repeated the fixture's own
       homodyne.
     - serious
     - Each block has its own testbench: stage 1 a two-port with nothing on
       its output, the merged stage driven at rf1 from 50 ohm with stage 1
       cut away, which gives its conversion and input reflection. Stage 1's
       two-port is loaded by that reflection. The model lands within
       0.05 dB of the transistors at every corner.
     - model bench at every corner, row model_gain_agreement; pytest cases
       in which a stage-1 or merged-stage gain off by a known factor moves
       the model's gain by that factor
   * - 20
     - The noise estimate left out noise of the LO path near 61 GHz, which
       moves node X and is switched to the IF.
     - moderate
     - The LO path's term: the noise current into the tank (common mode of
       lop and lon, pair frozen) times the tank-to-IF transimpedance from a
       run, over both sidebands. Harmonic folding (0.003 of noise factor)
       stays out. The estimate at slow_hot was 9.08 dB, past the stretch
       row, and is 8.66 dB with Q1's current designed for 85 C.
     - model bench at every corner, rows noise_figure and
       noise_figure_stretch
   * - 21
     - The sequencer samples WIN_OK four cycles after SEL, but the sense
       bench read at 9.9 ns. At the sequencer's time every doubled or halved
       bias read inside the window at slow_cold and slow_hot, and a whole
       sequence with Q3's current halved latched PASS at slow_cold.
     - serious
     - Faster selects and sense 2 node, and SETTLE_CYCLES from 4 to 8. The
       sense bench reads 7.7 ns after SEL, from the RTL's count and the
       selftest bench's clock.
     - sense_verdicts at every corner; fault long_q3_reference_feed
   * - 22
     - A dead LO buffer passed the self-test, because no channel depended on
       the LO buffer, and sense 0 repeated sense 1.
     - serious
     - Sense 0 passes the core current through a PMOS on the LO tail node,
       into which 20 uA is pushed in test mode; a dead tail turns it away.
     - sense_verdicts (tail gate on ground) at every corner;
       sense_verdicts_lo with the LO running at tt; one self-test sequence
       with the LO at tt in ``make sweeps`` (0 wrong)
   * - 23
     - Verdicts under mismatch were checked only at tt. Sense 2 spread by
       45 mV sigma at fast_cold against a 0.475 V edge, and the detector
       read the tone as absent on 6 of 10 parts at slow_hot.
     - serious
     - Sense 2 is a current difference on a divider at the window's middle,
       with two replica instances a side. The detector is unchanged. Four
       detector instances against eight references cut the ratio's sigma
       from 10% to 6.1%, but the larger load on rf1 took the slow_hot step
       from 40.4 to 34.9 mV and a seed still read the tone as absent.
     - sense_verdicts_mismatch at slow_hot, slow_cold and fast_cold; the
       detector's verdicts under 10 seeds at those corners (``make
       mismatch``, outside CI), none wrong since the comparator and the
       limiter were made faster (case R1)
   * - 24
     - The droop run stopped at 1.010 us and the detector bench read at
       1.016 us; ``np.interp`` returned the last sample.
     - minor
     - The droop run lasts 20 ns past its read, and one reader in
       ``mesrx.rawfile`` fails on a time outside the record.
     - detector bench; pytest reads past the end
   * - 25
     - A STROBE already high when TEST_EN rises started a sequence without
       an edge.
     - minor
     - The strobe synchroniser and its edge stages reset to one, so only a
       rise after the release starts a sequence. Synthesis maps them to
       reset flops with inverters, and the slow corner's setup slack stayed
       at 27 ps (flow bench).
     - selftest_rtl bench, STROBE held high through the release of TEST_EN
       and of RST_N, then a fall and a rise
   * - 32
     - The largest input is not the compression bench's -19 dBm: transmit
       leakage reaches -10 dBm. There an IF follower reached 1.611 V of VCE
       at fast_cold and 1.541 V at fast_hot, and Q2 1.518 V in test mode.
     - serious
     - The followers' collector resistor is 150 ohm and each IF node has a
       diode clamp from VCC. vcas sits 0.1 V below VCC, so Q2's VCE no
       longer grows with the supply. vbsw rises 0.12 V from 1.62 to 1.98 V,
       which holds node X up under the pair at Q3's current peaks. Highest
       VCE at -10 dBm: 1.454 V (pair, fast_cold, LO at 64 GHz). The
       datasheet states -10 dBm as the absolute maximum input.
     - headroom bench at -10 dBm, LO at 57 and 64 GHz, receive and test
       mode, every corner (row hbt_vce_max)

Review of the repaired channel
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Read 5 ns after the tone, the verdict was wrong at slow_hot and
       fast_cold.
     - serious
     - The join turns on as the clamp releases, and the comparator and the
       limiter run faster.
     - detector bench at every corner
   * - R2
     - Fast devices at 1.62 V and -20 C compressed 1 dB below -25 dBm.
     - serious
     - Q3 carries 12% more current at 1.62 V, and vbsw sits 20 mV lower
       there to keep the pair's headroom.
     - signoff/crossed.toml, compression bench
   * - R3
     - The datasheet showed an older commit's figures, left conversion gain's
       kind, the supply ramp and the LO condition of the -10 dBm rating
       unstated.
     - moderate
     - Tables written from the final CI run, and the three conditions stated.
     - ``make ramp``; the CI run named in the tables
   * - R4
     - The tail band joined the IF capacitors' Metal5 plates, leaving a
       0.36 um notch beside 27 um wide metal where Mn.f asks 0.6 um. The
       kit's deck does not measure a notch under that rule.
     - serious
     - The plates stand 0.66 um apart.
     - ``make wide-space``, run by ``make test``
