Design notes
============

Each entry is a failure met while designing the channel, with its cause and
its fix. Figures marked *scratch run* come from decks outside the repository
(copies of a bench with one thing changed, the RF path without the test block,
or bench current sources in place of the bias block); every other figure names
the bench of ``signoff/mesrx.toml`` or ``signoff/core.toml`` that made it.

Bias and mirrors
----------------

Bias ratios rested on single instances
   Q3 against its reference, Q1 against its reference and the flat-current
   split each compared one npn13G2 instance with one other, and the kit draws
   every instance's area on its own (10% sigma). The load drop of the merged
   stage spread from 277 to 467 mV at tt under 20 seeds. Q3 is now four
   instances on one emitter resistor (18 ohm rsil, 50 mV, bypassed by 1 pF),
   its reference two instances on 72 ohm each, and Q1 three instances on
   8.3 ohm (bypassed by 2 pF) against a reference on 25 ohm. The bias bench
   (lo off, 30 seeds) gives a load-drop sigma of 11.0, 7.8 and 9.3 mV at tt,
   slow_cold and slow_hot, 3.4 to 3.7% of the mean. The worst seeds then gave
   17.0 dB of conversion gain at slow_hot (seed 22) and an input P1dB of
   -23.4 dBm at slow_cold and -24.2 dBm at fast_cold (seed 27), in scratch
   copies of the homodyne and compression benches with that seed's mismatch.

Level offsets were a difference of two currents
   vcas and vbsw took their offset over a VBE from the flat current, which is
   23.6 uA of PTAT less a copy of 20 uA of PTAT less VBE/R. A few percent of
   mismatch in either large current moved the small difference by about 10%,
   and the levels spread with 32 to 59 mV sigma. Each shunt regulator now
   carries r_top times (VBE/r_bottom plus a 20 uA PTAT pull) in its top
   resistor: a resistor ratio, the shunt device's own VBE and one NMOS mirror.
   The bias bench (30 seeds) gives a vbsw sigma of 15, 12 and 19 mV and a vcas
   sigma of 17, 12 and 18 mV at tt, slow_cold and slow_hot, and HBT mismatch
   alone accounts for nearly all of it (scratch runs with one device family's
   mismatch at a time, 12 seeds at tt). The flat current still biases the IF
   followers, the detector and the test block, whose currents tolerate its
   spread.

New level regulators sat low
   The first cut sized r_top for 0.5 and 0.6 V over the shunt VBE, but the
   shunt devices run at about 33 uA an emitter, far below the pair's density,
   so vbsw sat 120 mV below the old level and node X fell to 0.38 V at tt
   (bias bench). r_top now gives 0.59 and 0.72 V, the old levels plus the
   50 mV that Q1's emitter resistor takes.

Stacked beta helper in the stage-1 mirror
   An emitter-follower beta helper on the stage-1 reference put the reference
   node at two VBE plus an IR drop, 1.67 V at tt, which cannot fit a 1.62 V
   supply at -20 C. The reference is now a plain diode fed through a base
   resistor twenty times the one at Q1's base, so both base-current drops are
   equal.

Stage-1 current drifted with temperature
   Q1 (Nx=3, 6 mA) was mirrored from a 0.3 mA Nx=1 reference through an emitter
   resistor. Q1 heats itself by about 16 K against 3 K in the reference, so Q1
   carried 6.0 mA at slow_hot and 8.0 mA at fast_cold with a PTAT reference
   (scratch run). The reference is now density-matched, Nx=1 at 2 mA against
   Q1's Nx=3 at 6 mA, and both heat alike. Q1 then follows the PTAT law
   (5.5, 6.7 and 4.5 mA at tt, slow_hot and fast_cold, scratch run).

Large output mirror slowed start-up
   Raising ilna to 2 mA hung 200 PMOS units on the core's gate line. The
   start-up bench gave 2.5 us at slow_cold against the 2 us limit. A 100 uA
   relay with its own diode now drives the large mirror, and the core sees ten
   units. The start-up bench gives 0.31 us at tt, 0.39 us at slow_cold and
   0.31 us at fast_hot.

Flat current rose with temperature
   Heavy emitter degeneration (5 kohm) made the VBE/R branch far less CTAT than
   a VBE, and the flat current rose 8.6% from -20 to 85 C. Cutting it to
   1.3 kohm and the PTAT share to 3.6 uA left 0.3% over temperature at tt.

Sense sink in avalanche
   An HBT isense sink at 1.98 V sat with its collector at VCC, past the 1.5 V
   VCE limit, and rose 6%. An HV NMOS sink replaced it, holding within 1.7%.

Shunt regulators near breakdown
   The vcas and vbsw shunt HBTs reached 1.52 V VCE at slow_cold with their
   collectors on the level node. Collector resistors of 1 and 2 kohm hold them
   to 1.25 V.

No room for a follower on vcas
   vcas sits 0.1 V below VCC at slow_cold, so an emitter follower or a two-HBT
   VBE/R loop cannot drive it. Both levels are shunt regulators fed from a PMOS
   line, driven from the PTAT core, so the one start-up device covers the whole
   cell. vcas is taken from a VBE at 1 mA an emitter rather than 2 mA; it sits
   45 mV lower than planned and Q1 gets about 0.55 V VCE.

Gain and compression
--------------------

First cut had too much gain
   The first channel gave 22.8 dB of conversion gain at tt (scratch run), while
   the 0.22 V load drop allows about 19.5 dB before the input P1dB falls below
   -25 dBm. The stage-1 tank was loaded harder. Q3's inductive degeneration
   makes its input look resistive, so the merged stage loads the tank and a
   larger parallel resistor barely changed the gain; 60 ohm did.

Gain spread over corners
   With every resistor rppd, conversion gain ran from 11.2 dB at slow_hot to
   23.0 dB at fast_cold (scratch run). Most of it is fT: at its operating point
   Q1 reaches about 420 GHz at fast_cold and 215 GHz at slow_hot, and the
   slow model's transit time moves the input resonance from 62 to 50 GHz hot.
   Three attempts were made.

   1. A density-matched stage-1 reference (above) took out the bias drift but
      left the spread as it was (11.1 to 22.6 dB, scratch run).
   2. The tank resistor and the IF loads became rsil, whose +3100 ppm/K
      cancels its own process spread at these corners (it stays within 3% of
      nominal at all five), where rppd moves 10% in the wrong direction for
      gain. Q3's reference is fed from VCC through a resistor, so the load drop
      grows with VCC - VBE. The spread fell to 12.6 to 21.7 dB (scratch run).
   3. A resistor across Q3's reference diode makes the load drop rise from
      0.22 V at 1.62 V to about 0.45 V at 1.98 V, which lets the fast corners
      carry more gain before compression, and R_L rose to 267 ohm. A stronger
      LO drive with an rsil tank resistor lifted the slow corners. Conversion
      gain at -40 dBm then ran from 15.6 dB at slow_hot to 26.9 dB at
      fast_cold, with 0.4 dB of compression at -25 dBm at fast_cold (scratch
      run).

Offset current broke slow_hot
   An intermediate version fed Q3's reference through rppd less a flat sink
   current. At slow_hot the rppd corner is low, the load drop grew to 0.31 V
   and the IF node fell to the pair's base level, so the gain stayed at
   11.7 dB. Feeding the reference through rsil alone, with the shunt resistor
   above, keeps the IF node above the pair bases at every corner.

Too much LO drove Q3 into saturation
   A 3 mA LO tail gave 0.48 V of LO amplitude on the pair bases at fast_cold.
   Near each crossing both bases sat near 1.0 V, node X fell to 0.14 V and Q3
   saturated, which compressed the gain by 1.75 dB at -25 dBm. The tail went
   back to 2.5 mA with an rsil tank resistor, and X stays at 0.45 V or more.

Compression at fast devices and 1.62 V
   Fast devices at 1.62 V and -20 C, a crossing that the five corners leave
   out, gave an input P1dB of -25.03 dBm (compression bench of
   signoff/crossed.toml). The pair's collectors sat 23 mV below its bases
   there with the LO off, but that was not the cause: 27 mV more of that
   headroom, taken from node X by a longer supply pull on vbsw, gave
   -25.00 dBm, and 50 mV more with X left alone moved no level's gain by more
   than 0.05 dB (scratch copies of the bench). Neither 50 mV more VCE for Q1
   nor 5% more stage-1 current helped. The gain is 24.4 dB there, and at
   -25 dBm Q3's RF current reaches its bias: the pair's conversion of Q3's
   current falls 0.55 dB and stage 1's output 0.45 dB. Q3's current sets it;
   7.5% more gave -24.78 dBm and 15% more -24.65 dBm (scratch copies). Q3's
   reference is now fed through 525 ohm with a 2.75 kohm shunt, which gives
   12% more current at 1.62 V and the same at 1.98 V, and vbsw sits about
   20 mV lower at 1.62 V (a 35.5 kohm bottom resistor and a 28 kohm supply
   pull), so the pair keeps its headroom under the larger drop. The P1dB is
   then -24.63 dBm at that crossing, and -22.16 dBm or better at the five
   corners and the seven other crossings. The load sense's replica takes the
   new feed and shunt at sixteen times, and its load went from 3.35 to
   3.58 kohm, because the lighter shunt leaves the replica's low-density
   reference less extra current; sense 2 then sits within 15 mV of where it
   was at every corner (sense bench).

Headroom
--------

LO buffer at the limit
   In the first signoff run the LO buffer's pair reached 1.497 V VCE at
   fast_hot, 3 mV under the limit; it is met, with no margin to spare.

LO buffer overdrove the pair at 64 GHz
   With the headroom bench at -19 dBm and the LO at 57, 61 and 64 GHz, the LO
   buffer's xq7a reached 1.554 V at fast_hot with the LO at 64 GHz, where the
   fast capacitors move its tank's peak. The pair bases saw 0.84 V peak to
   peak against 0.4 V planned. The tail went from 2.5 to 2.1 mA, which gave
   1.473 V. With the extracted core the pair bases load the tank differently,
   and a rehearsal of CI gave 1.503 V there, so the tail is now 2.0 mA:
   1.476 V (headroom bench, fast_hot).

IF follower at the top of the compression sweep
   At -19 dBm, fast_cold, LO at 57 GHz, the IF node dipped to 1.14 V and the
   follower xq9a reached 1.551 V. The shared collector resistor went from 50
   to 100 ohm, which gave 1.466 V. At 1.62 V the followers keep about 0.5 V of
   VCE at the top of the IF swing.

IF followers near breakdown at 1.98 V
   With the load drop growing with VCC, an IF follower's VCE is the load drop
   plus a VBE plus the swing, and the headroom bench gave 1.488 V at
   fast_cold, with 12 mV to spare. A shared 50 ohm collector resistor drops
   0.15 V at the followers' 3 mA, which the low-supply corners can spare.

Followers, pair and cascode past 1.5 V at -10 dBm
   A single-chip radar's transmit leakage reaches -10 dBm at the receiver. At
   that input, with the LO at 57 and 64 GHz, an IF follower reached 1.631 V of
   VCE at fast_cold and 1.576 V at fast_hot in receive mode, and Q2 1.520 V in
   test mode at fast_cold (headroom bench at -10 dBm, fast_cold and fast_hot).
   One IF node then sits about 1.1 V below VCC, because the pair steers nearly
   all of Q3's rectified current to one side, and the other rises to VCC.

   - The followers' shared collector resistor went from 100 to 150 ohm, and
     each IF node has a clamp, an npn13G2 diode from VCC, that conducts once
     the node is a VBE below VCC, beyond the swing at 1 dB compression.
   - vcas no longer sits at a fixed level above ground but a fixed 0.1 V
     below VCC (a flat current in rppd from VCC), so Q2's VCE stays near a
     VBE plus 0.1 V at every supply. Q1 gains VCE at the high supply instead.
   - With the followers held, the pair became the highest device, 1.583 V at
     fast_cold with the LO at 64 GHz, where the off side's IF node reaches
     1.93 V and node X dips to 0.35 V at Q3's current peaks. vbsw now has a
     third pull that grows with VCC, so it rises by 0.12 V at fast_cold and
     6 mV at slow_hot (bias bench), which lifts X with it. A first cut of that
     pull, with a PMOS and an NMOS diode in series so that it started near
     1.6 V, turned on far more cold than hot and lowered vbsw by 79 mV at
     slow_hot, where node X then fell under its 0.45 V row (bias bench with
     30 seeds); the kept pull is a resistor into an NMOS diode beside the two
     PTAT pulls, with the divider's top resistor cut from 12.6 to 9.9 kohm.

   At -10 dBm the default trapezoidal integration stopped runs with "timestep
   too small" in the switching pair at a 20 ps phase turn (fast_cold, 64 GHz)
   and in Q1 and the pair at a select edge (slow_hot and fast_hot, 57 GHz).
   The headroom deck now uses gear integration, which ran the failing
   fast_cold deck through in about the same time (scratch copy), and turns
   the RF phase over 0.1 ns.

Headroom peaks not confirmed at half the step
   The headroom bench integrates with gear at a 1 ps ceiling, which damps the
   61 GHz tanks a little each step. Its 64 GHz deck at fast_hot, rerun at a
   0.5 ps ceiling, read the LO buffer's xq7a at 1.4964 V over the receive
   window against 1.4644 V at 1 ps, and 1.4512 against 1.4308 V in the test
   window up to 9.9 ns, then stopped with "timestep too small" in Q1 at the
   10 ns select edge (copy of the CI run's deck of commit ada2ba3). The
   hbt_vce_max row passes at 1 ps, but the peak is not shown converged, and
   at 0.5 ps the LO buffer keeps only 4 mV under 1.5 V. No fix was made: it
   needs both a step that runs through the select edges and a lower LO
   buffer VCE at fast_hot, and it stands in ``signoff/pending``.

Test block
----------

HV PMOS comparators too slow
   The first comparators had HV PMOS inputs at a gm/Id of 4 to 7, so a 10 mV
   overdrive took over 6 ns. The inputs became npn pairs behind matched PMOS
   followers.

Held level disturbed when channel 3 connected
   Charge left on the comparator node by the previous channel passed through
   the hold capacitor, and the detector output relaxed with a 13 ns time
   constant. Channel 3's leg waits at the clamp level on a switch of its own
   and joins the held node only after hold.

Level shifter outputs overlapped
   At slow_hot the level-shifted selects overlapped for about 2 ns and turned
   on every mux channel at once. Each complement is taken from the buffered
   output.

A doubled sense read inside the window
   At 1.62 V a doubled sense saturated the comparator inputs and read inside
   the window. The collector drops were rebalanced.

Held level judged too early
   The detector bench read the no-tone verdict 0.45 ns after HOLD, before the
   comparator or the pull-up on WIN_OK could move, and took the droop from
   0.1 ns after HOLD, inside the 5 ns dip while the tracking leg joins the held
   node. That dip was the 3.8 to 10.9 mV once reported as droop. The LO starts
   with each run and its leakage lifts the detector output by about 0.15 V
   with a time constant near 2 ns, so a level held at 3 ns kept rising. The
   bench then held at 8 ns and read both verdicts 8 ns after their event, and
   reads the no-tone verdict again 1 us later in the droop run (the entry
   Verdicts read 5 ns after the tone gives today's reads). The droop keeps its
   sign. A copy of the channel
   with the held level tied to the middle of the window gave two wrong
   verdicts and a no-tone margin of -96 mV (detector bench, tt, run once
   outside CI), so the bench catches a held level inside the window.

Detector step overshoots the window at fast_cold
   The detector is driven far past square law at fast_cold (its current rises
   by about 80% with the tone), and its step reached 0.51 V against a window
   0.27 V wide. Less gain cannot hold slow_hot above 20 mV. Once the held
   node reaches limit_ref, a tap near the middle of the window, an amplifier
   now sinks current from the detector output and holds the node there. A
   first limiter sank the held node itself, and its overshoot took charge off
   the hold capacitor and left the level at 0.15 V, below the window (detector
   cell alone with a 61 GHz source, fast_cold, scratch run). The output node
   keeps no charge, so a limiter on it may overshoot and recover.

Hold capacitor loaded the window divider
   With a 0.7 pF hold capacitor, the output's settling current flowed into
   clamp_ref while tracking and lifted the divider by 38 mV at fast_cold, so
   the level was held 6 mV inside the window (detector bench, fast_cold,
   scratch run). The hold capacitor is 0.34 pF.

Detector step small at slow_hot
   Read from a settled held level, the step at slow_hot was 23 mV on the
   comparator node, and the comparator took over 4 ns to decide with 9 mV of
   overdrive (detector bench, slow_hot, scratch runs). Two detector instances
   at 100 uA in all, with an NMOS sink that takes 0.5 mA of the 0.8 mA output
   current, let the load rise to 3.3 kohm at a 1 V rest level, and the step is
   39 mV (detector bench, slow_hot). With the held level 25 mV below the low
   edge the tone still read out of window at slow_hot, so the shift went to
   20 mV at tt. With the extracted core and a 2.0 mA LO tail the step at
   slow_hot was 35.6 mV, and the node ended too close to the edge for the
   comparator to decide within 8 ns (detector bench, slow_hot), so the
   divider's shift went down. Charge from the hold edge then added about
   13 mV, for a no-tone margin of 25 mV at tt, slow_hot and fast_hot
   (detector bench, commit 4684005).

Detector rest level under mismatch
   The detector output rests at eight times the detector current less the
   0.5 mA sink, on 3.3 kohm, so the 10% sigma of the ratio of two detector
   instances to two references moves the rest level by about 0.26 V a
   sigma, and a rest level far from about 0.8 V costs step. Under 10 seeds
   at slow_hot the step ranged from 24.8 to 48.0 mV, and seed 4, resting at
   0.47 V against 0.85 V for the nominal part, read the tone as absent
   (detector bench, slow_hot, commit 4684005). With the held level 24 mV
   below the low edge, every other seed gave 35.4 mV or more and read right,
   and 33.9 mV read as absent in the trial below. At fast_cold the same seed rests at 0.60 V, its step passes the
   high edge, and the limiter brings the node back inside only after about
   7 ns, so WIN_OK was still rising at the read (detector bench, fast_cold,
   commit 4684005).

Detector with four instances against eight
   Emitter resistors would cut the rectified step unless bypassed for the
   whole read, which takes hundreds of pF, and every added detector
   instance loads rf1, whose 140 pH tank resonates about 49 fF at 61 GHz.
   Four detector instances at 50 uA in all against eight references at
   100 uA, with a 1:16 PMOS mirror and the tap grown from 96 to 122 fF, cut
   the ratio's sigma from 10% to 6.1%. rf1 then saw 18.7 fF and 0.89 mS
   where it saw 11.1 fF and 0.67 mS (detector cell alone, .ac at 61 GHz, tt,
   scratch runs). The channel gain fell from 22.40 to 22.08 dB at tt and from
   17.19 to 16.75 dB at slow_hot (homodyne bench, commit 3729b79 against a
   scratch copy of 616ec72). The nominal step at slow_hot fell from 40.4 to
   34.9 mV, and seed 1 read the tone as absent with a 33.9 mV step (detector
   bench, slow_hot, commit f1021ce, stopped after 3 of 11 runs). A 1:20
   mirror with a 0.75 mA sink gave no more step (34.5 mV nominal) and seed 1
   still failed with 33.9 mV (scratch copy). The cell went back to two
   instances against two.

Verdicts read 5 ns after the tone
   The specification reads the detector step and the comparator's verdict
   5 ns after the tone starts, and the bench read both verdicts 8 ns after
   their event. Read at 5 ns, the nominal part at slow_hot gave a 44.4 mV
   step with the node 14.6 mV above the low edge and WIN_OK at 0.058 of
   VDDD, so the tone read as absent (detector bench, slow_hot, commit
   41f6e5b, which reads at 5 ns). Three causes added up. The hold edge left
   the held level 25 to 28 mV under the low edge where 12 mV was designed.
   By 2 ns after HOLD the held node had moved 14 mV down at slow_hot and
   24 mV at fast_cold, from the clamp's charge, the join, whose gate rose
   through a 50 kohm pull-up for about 2 ns, and the leg's tracking string,
   9 to 20 mV under the clamp level, and it kept moving while the tone
   arrived. The low-edge comparator
   (40 uA stages, 20 kohm preamplifier loads, 50 kohm on WIN_OK) took
   6.0 ns after the node crossed the edge to resolve 10 mV. At fast_cold the
   limiter's 40 uA tail took 2 ns to bring its 80 um sink to threshold, and
   the node passed the high edge by 77 mV (scratch runs of the bench's decks
   with the changes below one at a time; the comparator alone with a 2 ns
   input ramp at slow_hot).

   The join's gate now comes from an inverter on the test supply and the leg
   waits at the clamp level itself, so the held level settles within 1 ns of
   HOLD, 13 to 15 mV under the low edge at every corner, with the shift
   resistor at 0.45 um (12 mV at tt). A dummy switch on the held node driven
   with the join was tried and over-corrected at 1.98 V, leaving 3 mV of
   no-tone margin at fast_cold, and was not kept. The comparator's stages run
   at 120 uA with 6.7 kohm preamplifier loads, and WIN_OK is pulled up through
   25 kohm: 10 mV now takes 3.7 ns after the edge in the same fixture, and
   the low edge's offset is 3.1 mV sigma under 20 seeds at tt against 2.5 mV
   before (comparator alone, DC sweep, scratch runs). The limiter's tail is
   120 uA and its sink 20 um, so the fast_cold node stays under the high
   edge. Twice the detector current on a 1:4 mirror, to speed the mirror's
   Miller-loaded input, lost 8 mV of step at slow_hot and was not kept, and
   holding at 6 ns to shorten the bench left 7 mV of no-tone margin at
   fast_cold. Detector bench at every corner on commit d7f4035: no wrong
   verdict, least step 42.2 mV with the node 26.4 mV over the low edge and
   WIN_OK at 0.93 of VDDD at slow_hot, no-tone margin 13.9 to 14.8 mV, droop
   at most 0.14 mV. Under 10 seeds at tt no verdict was wrong and the no-tone
   margin ran from 13.4 to 15.8 mV (same bench with its samples). With the
   phase fitted on the detector current (next entry) and Q3's larger current
   at 1.62 V (commit 1d12410), the least step is 44.6 mV at slow_hot, with the
   node 28.9 mV over the low edge and WIN_OK at 0.95 of VDDD, and the no-tone
   margin 14.3 to 14.8 mV (detector bench at every corner). Its tone and quiet
   runs at slow_hot with a 0.5 ps ceiling gave a 46.5 mV step, the node
   31.1 mV over the low edge and a no-tone margin of 14.3 mV, so the 1 ps
   ceiling reads the tone about 2 mV low (copies of the CI run's decks of
   commit ada2ba3). Under 10 seeds at
   slow_hot, fast_cold and slow_cold no verdict is wrong; the closest, seed
   4 at slow_hot, reads WIN_OK at 0.513 of VDDD with its node 18.5 mV over
   the low edge (``make mismatch`` on commit 1d12410, ``doc/mismatch.rst``).

Phase fit read the output's settling
   The bench fitted the tone's phase on the detector output at the end of
   each 2 ns phase segment, and that node's time constant is near 2 ns, so
   each reading still carried the segments before it. At slow_hot the four
   readings rose 44, 67, 75 and 84 mV with the phase, which the fit took for
   a leakage of a quarter of the step, while the detector instances' own
   collector current rose 4.95, 5.31, 5.04 and 5.69 uA, settled within
   0.2 ns of each phase change (detector bench at slow_hot on the circuits
   of commit 5e1f428, before and after the change below). The phase is now
   fitted on that current,
   averaged over the last 10 LO periods of 0.6 ns segments, and the leakage
   it finds is 3% to 4% of the step at every corner. The four-phase run is
   6 ns shorter.

Senses followed the mirror references
   Sense 1 was a VBE copy through an emitter resistor (0.387 V nominal,
   0.574 V doubled and 0.278 V halved against a 0.195 to 0.426 V window at
   tt), and sense 2, a divided load drop, stayed inside the window doubled and
   halved. Senses 0 and 1 are now copies of the core's and the stage-1 line's
   PTAT current, and sense 2 compares the load drop with a replica of Q3 and
   its feed at a sixteenth of the current, whose drop runs 1.24 to 1.30 times
   the load drop over the corners, so its load is scaled by 1/1.27. An NMOS
   pair on the test supply puts its output in the middle of the window when
   the drops agree. The sense bench changes each bias by exactly two: the
   core resistor, the stage-1 line's diode, and Q3's area with its emitter
   resistor (eight instances and half the resistor, or two and twice), found
   by the nets the devices join.

PTAT senses pinched the window at crossed corners
   A PTAT current in rppd spans 0.84 to 1.19 of nominal over temperature, and
   the window, a fraction of VCC, moves 10% the other way at the crossed
   supply corners. With the sense in rppd alone, a halved sense at slow_hot
   read 0.179 V against a 0.193 V edge and still counted as in the window
   10 ns after select, and at fast_cold a healthy sense sat 16 mV above the
   low edge (sense bench). The sense resistor is now 60% rhigh and 40% rppd.
   rhigh's -2300 ppm/K takes most of the PTAT slope out, and its process
   spread partly follows the core's rppd, so senses 0 and 1 read 0.300 to
   0.322 V at every corner, the halved ones at most 0.164 V against low edges
   of 0.193 V or more, and the doubled ones at least 0.58 V against high edges
   of 0.473 V or less (sense bench, every corner).

Mux node slower than the sequencer's wait
   The sense node was 7.5 kohm behind two series switches 4 um wide, into the
   comparator and buffer gates, a time constant near 3 ns at slow_hot, while
   the sequencer reads 6 ns after select. The switches are 12 um wide and the
   sense resistors 3.75 kohm at 80 uA.

Stage-1 bias low at slow_hot
   The stage-1 relay's feed device has 0.25 V across it at slow_hot, because
   the relay's NMOS diode needs 1.37 V of gate drive at 100 uA, so Q1 carries
   6.4 mA where the PTAT law gives 7.3 (bias bench, slow_hot). Eight times
   wider relay devices gave Q1 its 7.3 mA, and the conversion gain at
   slow_hot fell from 16.4 to 14.1 dB, because Q1 then runs past its fT peak
   at 0.5 V of VCE (homodyne bench, slow_hot, and a scratch copy with the old
   relay). The relay was left as it was, so the stage-1 current at slow_hot is
   about 12% under its PTAT value; sense 1 follows the relay's line and reads
   that low, still well inside the window. The next entry replaces this
   accident with a designed law.

Stage-1 current designed for 85 C
   An npn13G2 emitter at 85 C with the slow HBT model reaches its highest fT,
   about 217 GHz, near 1.7 mA at 0.55 V of VCE, and falls fast past it: at
   0.45 V it gives 204 GHz at 1.4 mA and 145 GHz at 2.2 mA (scratch AC runs of
   h21 of one instance). The voltage gain from the channel input to Q3's base
   at 61 GHz, slow_hot, with Q1's current set by the output mirror's ratio, was
   5.54, 5.48, 5.36, 5.06, 4.32 and 2.80 dB at 4.8, 5.4, 5.9, 6.4, 6.9 and
   7.3 mA (scratch AC runs of the channel). Q1 must therefore carry less at
   85 C than the PTAT law gives, and a slow part's rppd raises every bias
   current by a further 11%.

   Three laws were tried with the same AC reading under the 30 seeds of the
   bias bench at slow_hot (scratch copies of its decks):

   1. A second PTAT copy met a flat sink and the excess was mirrored out of the
      relay, so the relay carried the lesser of PTAT and flat, with the knee
      at 10 C. Q1 took 5.98 mA at slow_hot, but its current spread with 12.5%
      sigma, because the flat generator rests on single split and difference
      HBTs, and the worst seed lost 4.3 dB (0.79 dB against 3.55 dB for the
      old relay's worst seed). Most of the spread is HBT area (8% of the 10%
      with only the HBT draws, scratch runs of 12 seeds).
   2. The same clamp with its knee near 0 C: the worst seed gave 3.90 dB.
   3. Q1 copies the flat line itself, and the flat generator's split and
      difference devices are four instances each, which cut Q1's spread to
      8.3% at tt. Every seed then gave 5.03 to 5.92 dB.

   The third is kept. Q1 carries 4.75 mA at tt, flat over temperature within
   4% at tt (scratch sweep from -20 to 85 C), and scaled by the corner's rppd
   like every other bias current. The bias bench compares it with that law,
   reading the corner's rppd from a copy of the core resistor, and rows
   stage1_current_law and stage1_current_law_spread hold it within 8% at every
   corner and within 10% sigma under 30 seeds. The homodyne at slow_hot rose
   from 16.65 to 17.17 dB, and the model's noise estimate there fell from
   9.08 to 8.66 dB (homodyne and model benches at slow_hot). The start-up
   bench probed the stage-1 branch as its PTAT current; it now probes the LO
   branch, which is still PTAT.

Sense 1 out of its window once stage 1 was flat
   Sense 1 copies the stage-1 line into a resistor that is 60% rhigh, whose
   -2300 ppm/K took the PTAT slope out. With a flat line that resistor gave
   the sense a slope of its own, and at fast_hot the nominal sense read
   0.224 V against a 0.236 V low edge and the doubled one 0.441 V against a
   0.473 V high edge (sense bench, fast_hot). Sense 1 is now 4.45 kohm of
   rppd alone.

Sense bench read later than the sequencer
   The sense bench read WIN_OK 9.9 ns after SEL, while the sequencer samples
   it four cycles after SEL changes. Read at that time less 0.3 ns for the
   sequencer's gates, every doubled or halved stage-1 and merged-stage bias
   still read inside the window at slow_cold and slow_hot (four wrong verdicts
   at each, sense bench). The selects' 50 kohm pull-ups took about 3 ns to turn
   a pass switch on at slow_cold, sense 2's node sat behind 16.8 kohm and
   settled over about 5 ns, and the low-edge comparator took up to 6.4 ns from
   SEL to decide on 15 to 30 mV of overdrive (sense bench with a 12-cycle count
   at slow_cold and slow_hot, scratch runs). Each select now drives its
   switches through two inverters on the test supply after a 20 kohm level
   shifter, sense 2 leaves its node through 4.2 kohm, and SETTLE_CYCLES went
   from 4 to 8, so WIN_OK is sampled 7.7 ns after SEL at the channel. The sense
   bench takes the count from the RTL and the clock period from the selftest
   bench, and its reads fail on a time outside the record.

Test supply switch dropped 72 mV
   The 40 um PMOS that switches the test supply dropped 72 mV at slow_cold,
   which left sense 2's NMOS pair in triode (scratch run of the sense bench's
   nominal case). It is 160 um wide. The detector's tracking string then hung
   on the same supply, and with this and the other test-block changes the least
   step went from 36.8 to 35.9 mV at slow_hot and the largest from 276.7 to
   298.6 mV at fast_cold, the no-tone margin stays 24 to 27 mV and the droop
   at most 0.38 mV (detector bench, every corner).

Sense 2 spread with the test current
   With the pair's output still a mirrored current into a resistor, sense 2
   spread from 0.217 to 0.360 V under 10 seeds at slow_hot (sense bench,
   scratch). Most of it came from the pair's tail, a copy of the flat test current, which varied by
   about 11% from seed to seed and set the output level directly (node
   voltages of each seed, slow_hot, scratch). The pair's drain currents are
   now taken as a difference onto a divider of the test supply at the window's
   middle fraction, so the tail sets only the gain, which 0.5 kohm of source
   degeneration holds near two. The pair runs in weak inversion with a PMOS
   diode on each side, so both drains sit at the same level with 0.24 V of
   headroom at slow_cold. The replica and its reference are two instances a
   side, each with its own emitter resistor. A first try with four a side at
   the same current put the replica at a sixteenth of the reference's density,
   and its drop then tracked the load drop only within 1.26 to 1.37 over the
   corners (sense bench, tt, slow_cold and fast_cold, scratch). Under 10 seeds
   sense 2 now reads 0.231 to 0.314 V at slow_hot (24 mV sigma), 0.241 to
   0.319 V at slow_cold and 0.326 to 0.440 V at fast_cold (34 mV sigma), and
   the halved case at most 0.160 V against low edges of 0.191 V or more
   (sense_mismatch bench). The healthy level sits 28 mV above the window's
   middle at fast_cold and 15 mV below it at slow_hot (sense bench), because
   the replica's drop grows a few percent less than the load drop with VCC,
   so three sigma at fast_cold reaches the high edge.

Dead LO buffer passed the self-test
   No channel depended on the LO buffer, so a channel with a dead LO tail
   latched PASS. Sense 0 now passes the core's current to its resistor through
   a PMOS on the LO buffer's tail node, and 20 uA is pushed into that node in
   test mode. A working tail sinks it, and the node sits at 0.65 V at tt, 0.82
   V with the LO (scratch run). A dead one lets the pushed current lift the
   node past 0.75 of the test supply, where a second PMOS takes the core
   current; with the tail device's gate on ground, sense 0 reads 0 V at every
   corner (sense bench). Two earlier attempts
   compared the tail node with a replica's emitter through a degenerated PMOS
   pair. With a gain low enough for the 0.18 V that the LO adds to the tail
   node, the pair's own tail ran out of headroom once a dead LO steered it,
   and the dead case read 0.439 V against a 0.430 V high edge at tt and 0.382
   V against 0.386 V at slow_cold (sense bench, scratch); PMOS followers ahead
   of an NMOS pair clipped at the test supply instead. With the LO running,
   sense 0 reads 0.266 V at tt against a 0.219 V low edge (sense_lo bench, tt)
   and 0.284 V against 0.243 V at fast_hot (sense_lo bench, fast_hot, run once
   outside CI). The senses with the LO cost 259 CPU s at tt, against 1073
   CPU s once taken by two sequences with the LO at the shorter settling count,
   and the detector bench judges the tone with the LO at every corner, so CI
   runs the senses with the LO (sense_lo bench at tt). One self-test sequence
   with the LO and the tone runs in ``make sweeps`` (``benches/selftest_lo.sp``,
   row selftest_sequence_lo of ``benches/sweeps.toml``): at tt it latched PASS
   and DONE with TONE_REQ at 48.5 ns, 0 wrong verdicts, in about 16 CPU
   minutes (``signoff sim benches/sweeps.toml selftest_lo --corner tt``).

Layout
------

The merged core is drawn by ``layout/merged_mixer.tcl`` from the kit's fixed
npn13G2 and its KLayout PCells (``layout/devices.py``). Figures below come
from ``signoff run signoff/core.toml`` and from ``signoff extract`` of the
same layout.

Emitter network loaded by the MIM plate
   The bottom plate of xce3 puts about 11 fF from e3 to the substrate, and e3d
   gains about 8 fF, across the 50 pH emitter coil. This raises Q3's
   degeneration at 61 GHz. With only these loads added to the schematic, the
   core bench fell from 13.46 to 12.67 dB at tt and from 15.10 to 14.17 dB at
   fast_cold, and slow_hot did not move (scratch copies of core_homodyne). The
   kit's cap_cmim model has no plate parasitic, so nothing is counted twice.
   The channel keeps every gain row with the extracted core (22.1 dB at tt,
   16.6 dB at slow_hot, homodyne bench), so the capacitor and the coil were
   left as they are.

X coupled to the pair bases
   Base risers on Metal2 ran 0.25 um beside the drops of node X, and X carried
   8.3 fF, 2.7 fF of it to bp and bn. The bases now go straight up to Metal3,
   the drops are narrower and end higher above Q3's emitter pads, and bn
   leaves on Metal4. X carries 6.96 fF, of which 3.80 fF is the npn13G2 cell's
   own metal (the eight HBTs extracted alone) and about 3.2 fF the wiring,
   against 3 fF estimated. Raising X from 3 to 7 fF in the schematic cost
   0.05 dB at tt. The remaining imbalance (0.91 fF to bp, 0.75 fF to bn) gives
   about 1.4 mV of IF offset at tt that the schematic does not show.

Taps on the HBT rings
   Contacts drawn on the npn13G2 rings failed Cnt.c and npnG2.e (contact
   within 0.27 um of TRANS). The substrate taps are separate strips outside
   the rings.

MIM top plate inset
   The PCell insets TopMetal1 by a size-dependent amount (0.4 um on the 26 um
   capacitor, none on the 10 um one). Pins on the plate failed Pin.g and
   straps failed TM1.a. Straps now reach 2 um inside the plate, and pins sit
   on Metal6 drawn in the top cell.

Ground only through the substrate
   The right tap rail reached the gnd port only through the substrate, which
   LVS refuses. A Metal5 band under the IF capacitors and a Metal1 line under
   the emitter row join the rails.

Segment lengths off the grid
   Tcl integer division cut 57/2 to 28 um, which LVS caught on xrref. Lengths
   are computed in floating point and rounded to the 5 nm grid, because 170/6
   gave off-grid EXTBlock and PolyRes shapes.

Space between the IF capacitors' plates
   The Metal5 bottom plates of xcfn and xcfp are 27.2 um wide, and the tail
   band joins them along their lower edge, so the space between them is a
   notch within one shape. Mn.f asks 0.6 um beside metal wider than 10 um over
   a run of more than 10 um, and the plates stand 0.66 um apart. The kit's
   deck checks M1.e, M1.f, Mn.e and Mn.f as a separation between the metal and
   its wide part, which does not measure a notch, so ``make wide-space``
   (``mesrx/wide_space.py``) checks those four rules on the core's Metal1 to
   Metal5 with notches included.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at crossings of the
specification's ranges that the locked corners leave out, through a scratch
configuration that adds these corners to ``signoff/mesrx.toml``. Nothing
failed in those runs. The runs were made on the circuit as it
stood during this work: the RF benches before the LO tail went from 2.1 to
2.0 mA, the sense and detector benches before the detector's shift went from
20 to 12 mV. Those two changes were not rerun at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Crossing
     - Benches
     - Least margin
   * - slow and cold at 1.98 V (ss, wcs, 1.98 V, -20 C)
     - bias, startup, stability, sparam, ifac, homodyne, sense
     - 21.06 dB of gain, S11 -16.5 dB, all senses right
   * - fast and hot at 1.62 V (ff, bcs, 1.62 V, 85 C)
     - the same
     - start-up 0.43 us, 23.5 dB of gain
   * - fast and cold at 1.62 V (ff, bcs, 1.62 V, -20 C)
     - the same
     - S11 -11.6 dB, 25.4 dB of gain
   * - slow and hot at 1.98 V (ss, wcs, 1.98 V, 85 C)
     - the same
     - S11 -10.5 dB, 16.25 dB of gain
   * - slow transistors, fast passives, cold (ss, hbt wcs, res and cap bcs,
       1.62 V, -20 C)
     - the same, and detector
     - 15.7 dB of gain, the least of any corner run; detector step 89 mV
   * - fast transistors, slow passives, hot (ff, hbt bcs, res and cap wcs,
       1.98 V, 85 C)
     - the same, and compression, headroom, detector
     - VCE 1.488 V in the LO buffer, input P1dB -22.0 dBm, no-tone margin
       20 mV
   * - fast transistors, slow passives, cold (ff, hbt bcs, res and cap wcs,
       1.98 V, -20 C)
     - compression, headroom, sense
     - input P1dB -21.96 dBm, VCE 1.436 V

The compression bench was later run at fast devices, 1.62 V and -20 C, a
crossing that the table above leaves out, and failed (entry Compression at
fast devices and 1.62 V). That crossing is now the one row of
``signoff/crossed.toml``, which CI runs. ``make crossings`` runs the
compression bench at all eight crossings of the supply and temperature
ranges with typical, slow and fast devices that the five corners leave out
(``benches/crossings.toml``, device corners of slow_cold or fast_cold when
cold and of slow_hot or fast_hot when hot). On the circuits of commit
5e1f428 it gave an input P1dB of -24.63 dBm at fast devices, 1.62 V and
-20 C, and -21.20 dBm or better at the other seven (-19 dBm, the top of the
sweep, where the gain never fell by 1 dB).

Noise
-----

Pair base resistors dominated the noise at the LO crossings
   The first model run put the double-sideband estimate at 10.66 dB at
   slow_hot, against 11 dB, with 4 kohm from VBSW to each pair base. At IF
   frequencies nothing but that resistor holds a base, because the LO arrives
   through 0.15 pF, so its thermal noise and the base shot noise through it
   reach the IF with the pair's full gain whenever the LO crosses zero. At tt
   they made 85% of the IF output noise with the pair balanced (.noise summary
   of the model bench). At 1 kohm the estimate fell to 9.16 dB at slow_hot
   with the schematic core, and to 8.97 dB with the core redrawn and
   extracted (model bench at every corner), while the LO at the bases fell
   from 0.60 to 0.55 V there (extracted core). The pair's bias drop and the core's gain improved with it, since
   the pair's base current now drops less across its resistor.

A time-average weight for the crossing noise
   The first estimate weighted the pair's crossing noise by the share of each
   LO period in which the pair is between 10% and 90% steered (15% at tt).
   That takes the full crossing gain over the whole window. The pair's
   transconductance follows sech^2 of the LO over 2 V_T, so base noise is
   weighted by the mean of sech^4 (4.9% at tt) and the pair's collector shot
   noise by the mean of sech^2 (7.4%).

LO path noise near 61 GHz
   The estimate left out noise of the LO path near the LO frequency. Noise at
   the LO tank moves node X at 61 GHz, and the current into X's capacitance
   is switched to the IF with the rest of Q3's current. The pair is
   symmetric, so a current into lon reaches the IF as the same current into
   lop does (50 uA at slow_hot gave 67.9 ohm at 252.3 degrees into lop and
   68.0 ohm at 251.4 degrees into lon, scratch runs of the model's deck), and
   only the sum of the two counts. The model bench takes the noise current
   into the tank from .noise at the common mode of lop and lon with the pair
   frozen, and the tank-to-IF transimpedance from a run of the merged stage
   with a 50 uA test current at 61 GHz into lop and the LO running, and
   counts both sidebands. At slow_hot the tank carries 28.9 pA/sqrt(Hz),
   about the collector shot noise of the LO buffer's tail current, the
   transimpedance to the IF output is 67.9 ohm with the extracted core, and
   the term adds 2.78 nV/sqrt(Hz) at the IF and 0.41 to the noise factor
   (model bench at slow_hot). The estimate there was 9.08 dB, against 8.85 dB
   from the same run's figures without the term, so the 9 dB stretch row was
   missed until Q1's current was designed for 85 C (stage-1 entry under Bias
   and mirrors), which brought slow_hot to 8.66 dB (model bench at every
   corner). Harmonic folding of Q3's and the RF path's noise was put at
   0.003 of noise factor in the review of the signed-off channel and stays
   out; it was not recomputed.

IF offset
---------

The IF offset misses its stretch limit
   The IF DC offset with the LO running is 9.9 mV sigma over 30 seeds at tt,
   so 3 sigma is about 30 mV against 10 mV (offset bench, core with 1 kohm
   base resistors). With one block's mismatch at a time the switching pair
   gave 7.6 mV rms, the LO buffer 6.0 and the IF followers 5.2 (6 seeds each,
   scratch runs). Four attempts were made at tt, each recorded in a page of
   its own: ``doc/if_offset/attempt-1.rst``, ``attempt-2.rst``,
   ``attempt-3.rst`` and ``attempt-4.rst``.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Seeds
        - Sigma, mV
        - Against
      * - 1
        - twice the instances in the pair, the LO buffer and the followers
        - 12
        - 6.1
        - 10.0
      * - 2
        - eight follower instances a side
        - 12
        - 9.82
        - 9.98
      * - 3
        - as 2, with three LO buffer pair instances a side and a 3 mA tail
        - 12
        - 9.45
        - 9.98
      * - 4
        - 1 kohm rsil from VCC into node X, half of Q3's current at tt
        - 30
        - 7.92
        - 10.39

   Attempts 2 to 4 used the schematic core. Attempt 3 raised the highest VCE
   to 1.611 V at fast_hot (headroom bench), past the 1.5 V limit, because the
   larger LO swing lands on the LO buffer's own pair. Each npn13G2 instance
   draws its area alone at 10%, so a sigma of 3.3 mV needs several times the
   instances in the pair and the LO buffer. Their capacitance at node X and on
   the LO tank sets how fast the pair hands over at 61 GHz, so none of these
   was kept.

   Attempt 4 added no instance. The bleed cuts the pair's DC current, and so
   the offset of the pair's and the LO buffer's duty-cycle error, without
   cutting Q3's transconductance. Its 3 sigma figure was +25.13 mV against
   -31.32 mV without it (offset bench at tt, 30 seeds each, scratch copies),
   because the followers' share is left as it was. With half the load drop,
   the pair reached 1.515 V VCE at fast_cold (headroom bench), the load drop
   spread rose to 0.106 sigma over mean at slow_cold (bias bench, 30 seeds),
   and sense 2 read 0.099 V against a window from 0.215 V at tt (sense bench),
   all on the schematic core. The bleed was not drawn or kept, and the row
   stays unmet, with the kept design's figure.

Logic and co-simulation
-----------------------

Co-simulation vector order
   d_cosim maps the first node of a vector to its top bit, so a list written
   from bit 0 fed the clock into the top input and the outputs never moved.
   Both vectors in ``benches/sequencer.inc`` run from the top bit down.

Sequencer at 1 ns on the slow corner
   The first sequencer counted every wait on one 11-bit counter and compared
   it with each state's end. Through the kit's stock flow at the channel's
   1 ns clock, the slow corner (1.08 V, 125 C, 5% derate) missed setup by
   1.128 ns: the compare took five gate levels, about 2.1 ns. The sequence
   from the strobe to the tone request is now a one-hot shift chain, the tone
   timeout an 11-bit Galois LFSR whose end is matched two cycles early, and
   each decision that can be known a cycle ahead is registered, with busy
   registers repeated (kept through synthesis). An Icarus comparison with the
   first RTL over random strobes, windows and resets, for the default
   parameters and nine other sets, found no cycle that differed (scratch
   testbench). The slow corner then missed by 12 ps with a 50 ps setup
   uncertainty in the constraints. A copy of the tone-wait register for the
   end decisions made it 56 ps and was not kept. The constraints now hold the
   5% derate of the specification and a 20 ps hold uncertainty, and no setup
   uncertainty, because the clock is the tester's and no on-chip source adds
   jitter to it.

Strobe high at the release started a sequence
   The strobe synchroniser and its edge stages were cleared to zero, so a
   STROBE already high when TEST_EN or RST_N rose looked like a rise and
   started a sequence. They now reset to one, and a sequence needs the strobe
   to fall and rise after the release. The sequencer's Icarus bench holds
   STROBE high through both releases and checks that nothing starts for 40
   cycles, then that one good sequence follows a fall and a rise. Yosys maps
   the ten set flops to reset flops with an inverter at D and Q. The critical
   path stays from the tone wait to the SEL stop, off the strobe, and the
   slow corner's setup slack went from 23.6 to 27 ps (flow bench, both
   versions), with hold 99.5 ps slow and 57.9 ps fast and no routing
   violation.

Channel self-test started no sequence after the strobe fix
   The channel's self-test decks raised STROBE at 4.05 ns, 0.75 ns after the
   reset's release reached the sequencer on the 3.3 ns clock edge. With the
   edge stages reset to one, the first sample after the release already read
   high, so no rise was seen, TONE_REQ never rose and a sequence with the LO
   latched neither PASS nor DONE (a 62 ns run at tt, 935 CPU s lost). The
   decks now raise the first strobe at 6 ns, a clock edge after the release,
   and every later tester event moves 2 ns with it (selftest bench at tt:
   TONE_REQ at 48.5 ns, 0 wrong verdicts). The first run of the sequence with
   the LO then left out the tester's strobe that answers TONE_REQ, so the
   sequencer never timed the tone; the deck now has it.

Comparisons in ngspice control scripts
   ``>`` in a ``.control`` section is an output redirect, so ``let x = a > b``
   wrote a file and returned a voltage. The decks compare with ``gt``.

Measurement code
----------------

The model's gain agreement compared the channel with itself
   The merged stage's conversion was the IF swing of a run driven at the
   channel input, divided by the AC gain to rf1 of the same circuit, and the
   cascade multiplied it by stage 1's gain from S-parameters of that circuit
   with the merged stage on rf1. The two stage-1 factors cancelled (they
   agreed to 1.00000002 at slow_hot), so model_gain_agreement compared the
   channel with a near copy of itself and could not fail on stage 1 or on the
   merged stage. Each block now has its own testbench at the corner. Stage 1
   is a two-port between 50 ohm ports with nothing on its output. The merged
   stage, with the detector tap that shares rf1, is driven at rf1 from 50 ohm
   with stage 1 cut away and the LO running, which gives its conversion from
   rf1 and its input reflection. The cascade loads stage 1's two-port with
   that reflection. The table gives the result at each corner (model bench,
   extracted core, on the circuit before Q1's current was designed for 85 C;
   with that change the differences are 0.005 to 0.064 dB, model bench at
   every corner).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Stage 1 to rf1, dB
        - Merged stage from rf1, dB
        - IF buffer, dB
        - Model, dB
        - Transistors, dB
        - Difference, dB
        - Noise figure, dB
      * - tt
        - 9.528
        - 13.447
        - -0.808
        - 22.167
        - 22.122
        - 0.044
        - 6.087
      * - slow_hot
        - 5.295
        - 12.493
        - -1.137
        - 16.651
        - 16.694
        - 0.043
        - 9.084
      * - fast_cold
        - 12.285
        - 14.352
        - -0.623
        - 26.015
        - 25.967
        - 0.048
        - 4.523
      * - fast_hot
        - 10.691
        - 14.342
        - -0.761
        - 24.272
        - 24.223
        - 0.049
        - 5.975
      * - slow_cold
        - 7.928
        - 12.174
        - -0.895
        - 19.208
        - 19.216
        - 0.008
        - 6.530

   Stage 1's gain is to rf1 from the available source voltage, with the
   merged stage's reflection as its load. The merged stage's input at 61 GHz
   is 24 to 27 ohm in series with 44 to 62 ohm of capacitive reactance over
   the corners. The transistor figure is the channel's homodyne at three
   phases a third of a turn apart. The benches leave out the test block's
   load sense on the pair's collectors, which the channel's homodyne
   includes. With the
   planted fault that draws stage 1's load resistor at a tenth of its length,
   the model gave 8.11 dB against the transistors' 7.85 dB at tt, and its
   noise figure 16.60 dB (model bench on a scratch copy with the fault
   applied).

The model's fixture left out the channel's wire loads
   The LO at the pair's bases read 0.449 V at tt in the model's fixture
   (model bench of commit 0a48d90) against 0.498 V in the channel (scratch
   copy of the homodyne bench with the bases saved), because the fixture lacked the estimated wire loads that
   the channel adds on its own lines, 4 fF each on lop and lon among them. A
   low LO overstates the time the pair spends near its crossings, and with it
   the crossing noise. The model's benches now add the channel's wire loads,
   and the merged stage's own bench reads 0.498 V at tt.

A small tank reading behind a large one
   The first merged-stage run drove rf1 for three segments and then injected
   20 uA into lop for three more. The IF was still settling from the drive
   when the tank segments were read (the first of them moved 0.42 mV in its
   last 0.5 ns, against a tank response of 1.2 mV), and the transimpedance
   read 440 ohm 0.6 ns into the segments and 60.7 ohm at 2 ns (scratch
   reading of a model bench run at tt). The test current now has a run of
   its own at 50 uA, beside the drive's. With the current first in the run,
   20 and 100 uA gave 59.2 and 60.3 ohm at tt (scratch runs), so the reading
   is linear at these levels.

Truncated raw files read without complaint
   spicelib opens a truncated binary raw file and fails only when a vector is
   read, gives a bare TypeError for a file cut inside its header, and accepts
   bytes past the end. ``mesrx.rawfile`` turns every spicelib error into its
   own, and checks each binary plot's size against the points and variables
   its header claims.

Device noise lines of Verilog-A models
   In a .noise summary ngspice prints each PSP and r3_cmc device with a line
   of its own whose value belongs to another line (an rsil in a scratch deck
   printed 7.1e-7 V on its device line against 4.5e-7 V from its named parts
   and from 4kTR). The model bench keeps only the named parts of each device,
   such as ``_ic`` or ``_body thermal noise``, and fails unless they add up to
   the printed total within 2%.

The project root inside an included file
   The sweeps run the self-test bench's own deck with the corner's models and
   cells put in. Its include file for the sequencer names the d_cosim object
   under $ROOT, which the sign-off tool fills in for its own runs only, so
   ngspice found no object, the sequencer never moved and the sweep at tt
   failed (``make sweeps`` of commit 36ae762). Derived decks now read the
   bench's own include files in, with $ROOT filled.

Reads past the end of a run
   The hold-droop deck stopped at 1.010 us and the detector bench read its
   late verdict and the droop at 1.016 us, where ``np.interp`` returned the
   last sample without complaint. Every read of the detector and sense benches
   now goes through ``mesrx.rawfile.sample``, which fails on a time outside the
   record, and the droop run lasts 20 ns past its read. The reader then failed
   the detector bench at every corner, because the four-phase run stopped at
   16.5 ns, exactly at its last read, and the sum of the read time came out a
   rounding step later. That run now lasts 0.1 ns past its last read, as the
   fifth tone's run already did.

Saving every node
   The first headroom deck wrote every vector, 525 MB for 14 ns, and its post
   script was killed. The headroom bench now flattens the cells' netlists,
   saves only the terminal nets of the 52 HBTs and runs ngspice itself.

Simulation
----------

Test block cost
   The first test block had about 215 MOS and 20 HBT for its level shifters,
   decoder and comparators. Every whole-channel bench simulates it, and a time
   point of the channel cost about 16 ms against about 2 ms for the RF path and
   bias, so a 13 ns homodyne run took about 7 minutes and CI would have needed
   about two hours. The test block was redrawn with resistor-load level
   shifters, a tree of pass switches and MOS copies merged with ``m``, at about
   50 devices.

Cost of a time point
   With the lean test block, ngspice took 147.6 s of CPU for 26266 time points
   (91349 iterations) of the homodyne bench at tt, 5.6 ms a time point, run
   with ``rusage all`` on a copy of the bench while eight other simulations
   shared the machine's eight cores. The plan had budgeted 1.5 ms.

VBIC junction voltages understate VCE
   The kit's VBIC reports vbe and vbc at the internal junctions, which at 1 mA
   puts VCE 0.15 V below its terminal value. The headroom bench takes terminal
   voltages instead, from the cells' netlists flattened to ngspice's node names.

Tight tolerances tripled run time
   ``method=gear reltol=1e-4`` took three times the time points of the
   defaults on the RF path, and the IF reading moved by 0.4%. The channel
   benches use the defaults with a step ceiling; only the start-up bench keeps
   gear for its MOS-heavy ramp.

Where a time point goes
   ngspice spends about 78% of a channel transient loading devices. A 2 ns
   slice of the homodyne bench at tt took 22.6 s with the whole channel and
   11.9 s without the test block, about 10 us for each PSP MOS and iteration
   (scratch copies of the bench, 3.5 iterations a time point). The channel
   has 84 MOS, 53 of them in the test block and 30 in ptat_bias, so the test
   block costs about half of every time point even in receive mode, spread
   over many devices with none standing out. Device bypass made no
   difference.

Step ceiling of 0.5 ps
   At 1 ps the homodyne bench at tt took 13147 time points against 26266 and
   its gain moved from 22.970 to 22.868 dB (0.10 dB); 0.7 ps gave 22.910 dB
   (scratch copies of the bench). Every channel bench now runs at 1 ps, except
   where its tone is off for long stretches. A 2 ps ceiling in the detector
   bench saved only 16% of CPU, moved the output step by 4% and stopped with
   "timestep too small" at slow_hot, so it keeps 1 ps.

Self-test sequence with the LO running
   The 85 ns sequence with the LO running took 1073 s of CPU at tt and 1441 s
   at fast_cold, and latched a fail at fast_cold (selftest bench, before the
   sense resistor took rhigh). That run saved no waveform, so the channel that
   failed was not found; the PTAT sense then sat only 16 mV above the low edge
   there (sense bench). Five corners of it alone came to about
   100 CPU minutes, far past what CI can hold. The selftest bench now runs the
   sequence without the LO and with a 10 ps ceiling, so the steps grow
   outside the tone: 181 s at fast_cold with the right verdicts (scratch copy
   of the bench). The detector bench keeps the LO running and reads both
   verdicts when the sequencer would sample them.

Compression at three phases a level
   Each level of the compression bench held the RF at four quarter-turn
   phases, 16 segments of 120 LO cycles. Three phases a third of a turn apart
   fix the same fit (a + b cos(theta - theta0)), so the bench now runs 12
   segments, 23.6 ns against 31.5 ns. At fast_cold the P1dB moved from
   -22.08 to -22.15 dBm and no level's gain by more than 0.07 dB (compression
   bench, both versions).

Headroom at three LO frequencies
   The headroom bench ran -19 dBm with the LO at 57, 61 and 64 GHz. The
   highest VCE rose steadily toward a band edge in every case (the LO buffer
   at fast_hot gave 1.463, 1.508 and 1.554 V; an IF follower at fast_cold
   gave 1.551 and 1.491 V at 57 and 61 GHz, before the fixes above), so the
   bench keeps the two band edges and drops 61 GHz.

The model's fault at the end of CI
   The first ``.ci/run`` with the model (commit 4fc2a6c, clean clone, empty
   HOME) took 1900 s against a 30 minute budget, though both configurations
   ended SIGNOFF PASS. The planted faults run after every bench, two runs at a
   time each, and the model's fault reran the model bench at five corners:
   423 s at the end with two cores busy, 133 to 180 s a run, most of it the
   channel's 13 ns homodyne. The model bench now starts the homodyne as four
   runs side by side, one for each quarter-turn phase held from the start for
   200 LO cycles (the reading of the homodyne bench's first phase), while the
   block benches run. The channel gain moved from 22.104 to 22.118 dB at tt and
   from 16.648 to 16.659 dB at slow_hot, and a model bench run took 44 s with
   two corners at once (``signoff sim ... model``).

The model's own blocks at the old cost
   The merged stage's own bench and the tank's test current take two runs of
   6 ns of the model's fixture where the old model had one. To hold the
   bench's cost, the model's copy of the channel's homodyne runs three phases
   a third of a turn apart instead of four quarter turns, read with the fit
   of the compression bench. The channel gain at tt moved from 22.118 to
   22.122 dB. At slow_hot a homodyne phase took 31.7 s of CPU, the rf1
   drive and the tank run 33.7 and 35.0 s, and the small-signal run 4.0 s,
   against 33.3 s for the old conversion run and 4.6 s for the old
   small-signal run (scratch copies of the bench's decks, one core each, two
   at a time). The runs add up to 169 s against 166 s before. Both merged
   stage runs start beside the homodyne, so the longest chain is still one
   run of about 35 s.

Run time of CI
   One ``.ci/run`` in a clean clone of commit 5fd5bae, with an empty HOME,
   took 1664 s of wall time on 8 cores, against a 30 minute budget: 1505 s
   for the benches and 144 s for the planted faults, which the sign-off tool
   runs after them. ``core.toml`` ran beside ``mesrx.toml`` and passed within
   its first 3 minutes. The table gives each bench's time in that run, summed
   over its runs from their files' times. Each ngspice run is one thread, but
   the model bench runs up to five at once and the flow uses two cores, and
   the machine held more runs than cores while they ran, so these sums are
   upper bounds of CPU time.

   The last ``.ci/run``, of commit 316535d in a clean clone with an empty
   HOME, took 1545 s (1409 s for the benches, 119 s for the faults). Both
   configurations ended SIGNOFF PASS and every figure in spec/values.csv
   equalled that of the 5fd5bae run above.

   .. list-table::
      :header-rows: 1
      :widths: 30 12 22 22

      * - Bench
        - Runs
        - At tt, s
        - All runs, min
      * - detector
        - 15
        - 309
        - 79.8
      * - model
        - 5
        - 225
        - 32.1
      * - compression
        - 5
        - 335
        - 28.6
      * - headroom
        - 5
        - 204
        - 19.7
      * - selftest
        - 5
        - 203
        - 15.9
      * - offset
        - 30
        - about 30 each
        - 15.0
      * - homodyne
        - 5
        - 153
        - 14.6
      * - bias
        - 90
        - a few each
        - 3.5
      * - flow
        - 1
        - 136
        - 2.3
      * - sense
        - 5
        - 10
        - 1.0
      * - power
        - 1
        - 50
        - 0.8
      * - startup, sparam, stability, ifac, selftest_rtl
        - 21
        - 4 or less each
        - 0.7

Run of CI after the review's repairs
   One ``.ci/run`` in a clean clone of commit 873a212, with an empty HOME,
   took 2039 s of wall time on 8 cores, over the 30-minute budget, and ended
   SIGNOFF PASS for ``core.toml`` and SIGNOFF FAIL for ``mesrx.toml``. Each
   failure was a fault of the change, found by that run:

   - The LO buffer gained a port for the LO sense, and the fixtures of the
     stability, IF response and model benches still placed it with the old
     ports, so those benches did not run. Both fixtures now pass the tail
     node.
   - At fast_cold the homodyne, S-parameter and compression decks found no
     operating point (gmin stepping stopped at a singular matrix at an rhigh
     of the test block, then source stepping failed), and so did one case of
     the sense bench at slow_cold under the planted fault long_q3_reference_feed.
     The channel decks now put a 1 Tohm shunt on every node, as the bias deck
     already did; the S-parameter deck then ran at fast_cold (S11 -10.79 dB,
     unchanged).
   - In test mode, selecting sense 2 kicked the load sense's replica node up
     through the gate-drain capacitance of its 200 um NMOS, and the replica
     HBT's collector followed it: 1.664 V of VCE at tt and 1.787 V at
     fast_cold (headroom bench, -10 dBm). The replica's collector drop went
     from 3 to 7 kohm, which leaves its current and the replica node as they
     were and lowers its VCE by about 0.4 V.

   With the model's fixture unable to run, the noise figure row had no value,
   so the planted fault short_stage1_load could catch nothing in that run.
   The benches took, summed over their runs from the files' times with every
   core busy: detector 15 runs, headroom 5, model 5, compression 5, selftest
   5, offset 30, homodyne 5, sense, sense_lo and sense_mismatch 36, bias 90,
   and the short benches; the spec group took 1915 s and the faults 106 s.
   No whole CI run was made after these fixes. The benches that failed were
   run again one at a time on commit 199d889: stability, IF response and
   S-parameters at every corner (S11 -10.79 dB at fast_cold, K at least 108,
   IF response at most 0.47 dB), the model at tt and fast_cold (noise
   estimate 5.92 and 4.43 dB, gain error 0.041 and 0.068 dB), the homodyne at
   fast_cold (26.23 dB), compression at fast_cold and tt (-22.08 and
   -20.07 dBm), power (33.6 mW at tt), the sense bench at every corner (0
   wrong) and the headroom bench at tt, fast_cold, fast_hot and slow_hot
   (1.351, 1.458, 1.466 and 1.340 V; the pair at fast_cold with the LO at
   64 GHz and the LO buffer at fast_hot are the highest, the replica no
   longer). Later runs on commit 88d47f9 gave the model at slow_hot,
   slow_cold and fast_hot (noise estimate 8.66 dB at slow_hot, gain error at
   most 0.043 dB), the homodyne at tt, slow_hot, slow_cold and fast_hot
   (17.19 dB at slow_hot), compression at slow_hot, slow_cold and fast_hot
   (-20.82 dBm at slow_cold), the offset deck at four corners and under 30
   seeds at tt (-30.44 mV at 3 sigma, as in the CI run), and the sense
   benches with the LO and under mismatch (0 wrong). The planted fault long_q3_reference_feed, applied to a scratch
   copy with its layout rebuilt, failed sense_verdicts at tt and slow_cold as
   it must.

   The CI run is over its budget even without the model bench, which adds
   about 15 CPU minutes and its planted fault about 15 more. Summed file
   times per bench in that run: selftest 98 CPU minutes (995 s at tt, against
   203 s before the settle count went to 8 cycles, a rise that the longer
   sequence explains only in part), detector 96, headroom 49 (520 s at tt
   with gear integration), offset 20, compression 19, homodyne 13, bias 6,
   sense_lo 5, sense_mismatch 4, flow 2.5, the rest under 2 each.

Run of CI for the detector and compression repairs
   One ``.ci/run`` in a clean clone of commit ada2ba3, with an empty HOME and
   the three configurations side by side, took 2603 s of wall time on 8
   cores, and ``time`` of the whole run gave 308 minutes of user and 2.3 of
   system CPU. ``core.toml``, ``crossed.toml`` and ``mesrx.toml`` all ended
   SIGNOFF PASS, the last with 34 of 34 rows and 5 of 5 planted faults. The
   run misses the 25-minute aim on 8 cores by 18 minutes, and a 2-core
   machine would need about 155 minutes, past CI's 120.

   The table gives each bench's CPU from ``time`` of ``signoff sim`` at tt
   (one corner, no seeds) while three to five other runs shared the machine,
   and the runs that CI makes of it. CPU grows by about a fifth when every
   core is busy, as it is in CI: the 33 detector runs of ``make mismatch``,
   eight at a time, took 455 s each.

   .. list-table::
      :header-rows: 1

      * - Bench
        - CPU at tt, s
        - Runs in CI
      * - detector
        - 386
        - 15 (5 corners, 10 seeds at tt)
      * - headroom
        - 626
        - 5
      * - selftest
        - 288 (1440 for the five corners)
        - 5
      * - model
        - about 230 (21 minutes for the five corners with the short benches)
        - 6 (5 corners, the planted fault at tt)
      * - compression
        - 273
        - 6 (5 corners, and 333 s at the crossing of ``crossed.toml``)
      * - homodyne
        - 166 (832 for the five corners)
        - 5
      * - offset
        - 44
        - 30 seeds at tt
      * - sense_lo
        - 288
        - 1
      * - sense_mismatch
        - 9 a seed (270 for 30)
        - 30
      * - sense
        - 24 (120 for the five corners)
        - 5, and 10 under two planted faults
      * - bias
        - 6
        - 95 (5 corners, 30 seeds at three corners)
      * - flow
        - 217
        - 1
      * - startup, stability, ifac, sparam, power, selftest_rtl
        - under 20 each
        - 22

   The rows locked by the specification alone (the detector at five corners
   and ten seeds, headroom, self-test, model, compression, homodyne and the
   offset's 30 seeds) take about 260 of the 310 CPU minutes. Three changes
   made here cut the run: the detector's phase fit on the collector current
   (6 ns less of each four-phase run), the planted stage-1 load fault aimed
   at a noise row of tt alone (one model bench rather than five), and the
   no-tone verdict read in the quiet start of the four-phase run rather than
   before a late tone. A 2 ps step ceiling before the tone in the detector's
   tone run halved its points but moved the step at tt from 119.9 to
   140.3 mV (scratch copy of the run), so the ceiling stays at 1 ps.
   Trapezoidal integration in place of gear took 24% less CPU over the first
   3 ns of the headroom run at tt, but the bench keeps gear, which the -10 dBm
   runs needed to converge.

Run of CI with the IF capacitors moved apart
   One ``.ci/run`` in a clean clone of commit 4beac08, with an empty HOME and
   the three configurations side by side, took 997 s of wall time on 8 cores,
   and ``time`` of the whole run gave 120.8 minutes of user and 1.1 of system
   CPU. All three configurations ended SIGNOFF PASS, ``mesrx.toml`` with 34 of
   34 rows and 5 of 5 planted faults, and ``make wide-space`` found no error.
   The run is within the 25 minutes and 200 CPU minutes that CI is given, and
   on a 2-core machine it would take about 61 minutes, within CI's 120.
   A later ``.ci/run`` in a fresh clone of commit 15136fe, whose changes
   against 4beac08 are documents, the pending list and the check's code, took
   955 s of wall time and 117.2 minutes of user and 1.0 of system CPU, with
   the same verdicts and the same figures.

   The table gives each bench's CPU (user and system) from ``time`` of
   ``signoff sim signoff/mesrx.toml BENCH --corner tt --samples 0 -j 1`` in
   that clone after the CI run, eight benches at a time. Every bench took 30
   to 62% of the CPU of the measurements above, most of them 35 to 45%, and
   the OpenROAD flow 40% although its design did not change, so the earlier
   figures reflect a slower or busier machine and not the circuits.

   .. list-table::
      :header-rows: 1

      * - Bench
        - CPU at tt, s
        - Runs in CI
      * - headroom
        - 224
        - 5
      * - detector
        - 135
        - 15 (5 corners, 10 seeds at tt)
      * - sense_lo
        - 118
        - 1
      * - selftest
        - 113
        - 5
      * - compression
        - 101
        - 6 (5 corners, and the crossing of ``crossed.toml``)
      * - flow
        - 86
        - 1
      * - model
        - 68
        - 6 (5 corners, the planted fault at tt)
      * - homodyne
        - 54
        - 5
      * - offset
        - 21
        - 30 seeds at tt
      * - power
        - 17
        - 1
      * - sense
        - 11
        - 5, and 10 under two planted faults
      * - sense_mismatch
        - 6
        - 30
      * - bias, startup, stability, sparam, ifac, selftest_rtl
        - 2 to 4 each
        - 95 for bias (5 corners, 30 seeds at three corners), 22 for the others

Operating point of one mismatch draw
   In the CI run above, seed 28 of the bias bench at slow_cold found no
   operating point (gmin and source stepping both failed, and the five bias
   rows reported no value for it). The bias deck sets gmin to 1e-15 and raises
   the DC iteration limits; that seed then gives a load drop of 212.7 mV, and
   seven other seeds at tt, slow_cold and slow_hot gave the same figures as
   before to the last digit (scratch copies of their decks). In the last CI
   run, of commit 563d609, seed 20 at slow_cold failed the same way instead,
   so the five bias rows stood in the pending list.

   The log of seed 20 showed a singular matrix at the internal emitter of the
   extracted core's dummy HBTs, whose every terminal is on gnd, and a NaN from
   the self-heating limiter, at -20 C. A shunt of 1 Tohm from every node to
   ground (``rshunt``) with the default gmin let that seed converge, and all 90
   draws at tt, slow_cold and slow_hot then found their operating point
   (``signoff sim ... bias --samples 30`` at each corner). The worst figures of
   tt and slow_hot were the same as before to the last digit.
