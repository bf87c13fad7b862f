Design notes
============

Each entry is a failure met while designing the first whole channel, with its
cause and its fix. Figures marked *scratch run* come from decks outside the
repository (the RF path with the real bias but without the test block, or with
bench current sources in place of the bias block); every other figure names the
bench of ``signoff/mesrx.toml`` that made it.

Bias and mirrors
----------------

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

Headroom
--------

LO buffer at the limit
   In the first signoff run the LO buffer's pair reached 1.497 V VCE at
   fast_hot, 3 mV under the limit; it is met, with no margin to spare.

IF followers near breakdown at 1.98 V
   With the load drop growing with VCC, an IF follower's VCE is the load drop
   plus a VBE plus the swing, and the headroom bench gave 1.488 V at
   fast_cold, with 12 mV to spare. A shared 50 ohm collector resistor drops
   0.15 V at the followers' 3 mA, which the low-supply corners can spare.

Test block
----------

HV PMOS comparators too slow
   The first comparators had HV PMOS inputs at a gm/Id of 4 to 7, so a 10 mV
   overdrive took over 6 ns. The inputs became npn pairs behind matched PMOS
   followers.

Held level disturbed when channel 3 connected
   Charge left on the comparator node by the previous channel passed through
   the hold capacitor, and the detector output relaxed with a 13 ns time
   constant. Channel 3 now tracks on its own string and joins the held node
   only after hold.

Level shifter outputs overlapped
   At slow_hot the level-shifted selects overlapped for about 2 ns and turned
   on every mux channel at once. Each complement is taken from the buffered
   output.

A doubled sense read inside the window
   At 1.62 V a doubled sense saturated the comparator inputs and read inside
   the window. The collector drops were rebalanced.

Detector step overshoots the window at fast_cold
   The lean test block's detector has more gain than the window is wide. At
   fast_cold the detector bench measured a 485 mV step at the worst phase, the
   comparator node passed the window's high edge, and the tone read as out of
   window. The step needs a clamp or less gain at the fast corners; the row
   stays pending until then.

Held level droops
   The lean test block's held level moved 3.8 to 10.9 mV over 1 us with no
   LO or RF (detector bench, all corners), against the project's 3 mV row.
   The first test block held within 0.12 mV in its block bench, so the leakage
   path added by the lean redesign is the cause to find; the row stays pending.

Logic and co-simulation
-----------------------

Co-simulation vector order
   d_cosim maps the first node of a vector to its top bit, so a list written
   from bit 0 fed the clock into the top input and the outputs never moved.
   Both vectors in ``benches/sequencer.inc`` run from the top bit down.

Comparisons in ngspice control scripts
   ``>`` in a ``.control`` section is an output redirect, so ``let x = a > b``
   wrote a file and returned a voltage. The decks compare with ``gt``.

Measurement code
----------------

Truncated raw files read without complaint
   spicelib opens a truncated binary raw file and fails only when a vector is
   read, gives a bare TypeError for a file cut inside its header, and accepts
   bytes past the end. ``mesrx.rawfile`` turns every spicelib error into its
   own, and checks each binary plot's size against the points and variables
   its header claims.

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
   shared the machine's eight cores. The plan had budgeted 1.5 ms. The 95 ns
   selftest bench costs about 20 CPU minutes a corner and is the longest run of
   CI.

VBIC junction voltages understate VCE
   The kit's VBIC reports vbe and vbc at the internal junctions, which at 1 mA
   puts VCE 0.15 V below its terminal value. The headroom bench takes terminal
   voltages instead, from the cells' netlists flattened to ngspice's node names.

Tight tolerances tripled run time
   ``method=gear reltol=1e-4`` took three times the time points of the
   defaults on the RF path, and the IF reading moved by 0.4%. The channel
   benches use the defaults with a 0.5 ps step ceiling; only the start-up
   bench keeps gear for its MOS-heavy ramp.
