mesrx receive channel, I path
=============================

mesrx turns a 57 to 64 GHz radar echo into a differential IF from DC to 50 MHz.
It is the I path of a direct-conversion FMCW receiver on IHP SG13G2. The LNA's
second stage, Q3, is also the mixer's transconductor: its collector current
feeds the emitters of an npn13G2 switching pair directly, so the channel has no
separate mixer input stage. Emitter followers drive the IF into 1 kohm and
1 pF. A PTAT generator biases every block, and a test block with a
SystemVerilog sequencer lets a production tester check the channel at DC.

Block diagram
-------------

::

    RFIN --[lna_stage1]--+--[merged_mixer: Q3, switching pair, rsil loads]--[if_buffer]-- IFP, IFN
      50 ohm   cascode   |           ^ LO, AC coupled onto the pair's bases at VBSW
                         |      [lo_buffer] <-- LOP, LON at 61 GHz, 50 ohm a side
                         +--[detector]---+ (held no-tone level)
    [ptat_bias] -- senses ---------------+--[analog_mux]--+-- test buffer -- TEST_OUT
                                         |                +--[window_comparator]-- WIN_OK --[selftest]-- PASS, DONE, TONE_REQ
                                         +-- SEL, HOLD <------------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - in
     - single-ended RF, 50 ohm, 57 to 64 GHz
   * - LOP, LON
     - in
     - differential LO at the RF frequency, 0 dBm available into 50 ohm a side
   * - IFP, IFN
     - out
     - differential IF, DC to 50 MHz, into 1 kohm and 1 pF
   * - TEST_OUT
     - out
     - buffered mux output, read at DC by the tester (10 pF in the testbenches)
   * - TEST_EN, STROBE, RST_N, CLK
     - in
     - test mode, tester strobe, reset and clock, VDDD levels
   * - PASS, DONE, TONE_REQ
     - out
     - latched self-test result, sequence finished, request for the tester's tone, VDDD levels
   * - VCC, VDDD, GND
     - supply
     - 1.62 to 1.98 V analog, 1.08 to 1.32 V logic, ground

Operating conditions
--------------------

Every figure below holds at the five corners of the sign-off configuration.
The HBT rating below holds while VCC and VDDD rise together from 0 V in 2 us
or longer (highest VCE 1.443 V, at slow_hot). A faster ramp puts up to the
full VCC across the switching pair, whose collectors follow VCC before its
bases are biased: a 1 us ramp takes it to 1.81 V at fast_hot (``make ramp``
and a 1 us run of the same bench, circuits of commit 5e1f428).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS, HBT, resistors, capacitors
     - VCC, V
     - VDDD, V
     - Temperature, C
   * - tt
     - typical
     - 1.80
     - 1.20
     - 27
   * - slow_cold
     - ss, wcs, wcs, wcs
     - 1.62
     - 1.08
     - -20
   * - slow_hot
     - ss, wcs, bcs, wcs
     - 1.62
     - 1.32
     - 85
   * - fast_cold
     - ff, bcs, wcs, bcs
     - 1.98
     - 1.08
     - -20
   * - fast_hot
     - ff, bcs, bcs, bcs
     - 1.98
     - 1.32
     - 85

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rating
     - Condition
   * - Available RF power at RFIN
     - -10 dBm
     - any of the five corners, LO running from 57 to 64 GHz, receive or test
       mode
   * - HBT collector-emitter voltage
     - 1.5 V
     - held by design up to the RF rating above

Up to -10 dBm at RFIN no HBT of the channel exceeds 1.5 V between collector
and emitter while the LO runs. The headroom testbench drives -10 dBm with its
phase stepped in quarter turns, with the LO at each band edge, through receive
mode and then each test-mode channel, and reads the terminal voltages of all
54 HBTs. It reads these peaks at a 1 ps step. At 0.5 ps the LO buffer's
peak at fast_hot rose from 1.464 to 1.496 V (decks of the CI run of commit
ada2ba3), so the rating is not yet shown
at a converged step. An LO switched on while -10 dBm is already present takes
the LO buffer over 1.5 V at fast_hot as its amplitude rises. A single-chip radar's
own transmit leakage can reach this level.

Electrical characteristics
--------------------------

Conversion gain is a voltage gain: the differential IF amplitude over the
available RF amplitude at RFIN, the peak voltage of the available power across
50 ohm. It is measured homodyne: RF and LO at 61 GHz, the RF phase stepped in
quarter turns, and the IF DC swing read over the last 10 of 200 LO cycles of
each phase. Transistor figures come from ngspice with the merged core as
extracted from its layout and the other blocks as schematics with estimated
wire loads. The noise figure is the model's estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient.

.. include:: characteristics.rst

The model (``mesrx/model.py``) is a cascade of three blocks, each
characterised on its own testbench at the corner. Stage 1 is a two-port from
an S-parameter run between 50 ohm ports, with nothing on its output. The
merged stage, with the detector tap that shares rf1, is driven at rf1 from
50 ohm with stage 1 cut away and the LO running, at three RF phases a third of
a turn apart. That run gives its conversion gain from rf1 and its input
reflection. The IF buffer is a gain with one pole. Stage 1's gain to rf1 is
its two-port loaded by the merged stage's reflection, so the cascade predicts
the channel's gain rather than repeating it.

The noise adds the RF part from .noise at 61 GHz (stage 1, Q3 and its bias)
and the IF part from .noise over 1 to 50 MHz with the pair at its crossing.
The pair's own share of the IF part is weighted by the time the LO spends near
its crossings: noise at the pair's bases goes with the mean of sech^4 of the
LO over 2 V_T, and the pair's collector shot noise with the mean of sech^2.
Noise of the LO path near 61 GHz moves node X, and the current into X's
capacitance is switched to the IF. It enters as the noise current into the LO
tank from .noise (common mode of lop and lon, pair frozen), times the
tank-to-IF transimpedance from a run with a test current at 61 GHz and the LO
running, from both sidebands. Harmonic folding of Q3's and the RF path's
noise is left out (estimated at 0.003 of noise factor).

Bias
----

ptat_bias derives every current from one delta-VBE core. The LO buffer's tail
follows the core's PTAT current. Q1, the IF followers, the detector and the
test block take a temperature-flat current, and Q1 carries 4.75 mA at tt,
below the fT peak that the slow HBT model puts near 1.7 mA an emitter at
85 C. Every current is scaled by the corner's rppd. Q3's current is fed from
VCC through rsil, so the merged stage's load drop grows with VCC. The cascode
base sits 0.1 V below VCC, and the pair's base level rises about 0.1 V from
1.62 to 1.98 V.

Test mode
---------

With TEST_EN high, a rising STROBE starts a sequence. The sequencer steps SEL
through the LO sense and the two bias senses, then holds the detector's no-tone
level and asks for the tester's tone. PASS is latched high only if every channel
was in the window.

.. list-table::
   :header-rows: 1

   * - SEL
     - Channel
     - In window when
   * - 0
     - PTAT core current into rhigh and rppd, passed by a PMOS on the LO
       buffer's tail node
     - the LO buffer's tail sinks its current and the core runs at its own
       current
   * - 1
     - stage-1 bias line current into rhigh and rppd
     - stage 1 is biased
   * - 2
     - merged stage's load drop against a replica of Q3 and its feed
     - Q3 carries its designed current
   * - 3
     - detector output less its held no-tone level, shifted 12 mV down
     - the tone's step carries it above the low edge

The window's edges come from an rppd divider of VCC, at 0.72 and 1.42 of a
nominal sense, independent of the bias core. A dead or doubled core therefore
falls outside it.

In test mode 20 uA is pushed into the LO buffer's tail node. A working tail sinks
it, and the node stays a VBE below the pair's bases (0.65 V at tt, 0.82 V with
the LO running, in a scratch run). A dead tail lets the node rise to near the supply, and once it
passes 0.75 of the switched test supply the PMOS in sense 0's path turns off and
the sense falls to 0 V. The LO lowers sense 0 by 44 mV at tt through the PMOS's
headroom (sense and sense_lo benches), and the channel may be judged with the LO
on or off.

Sense 2 is a divider of VCC at the window's middle fraction, moved by the
difference of two drain currents of an NMOS pair whose inputs are the IF common
mode and the replica's drop. Its level for a healthy Q3 therefore moves with the
window's edges, and the pair's tail current sets only the gain.

Timing, in cycles of CLK (1 ns in the testbenches):

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
   * - STROBE synchroniser, to the start of the sequence (SEL 0)
     - 3
   * - each sense, settling then the WIN_OK synchroniser
     - 8 + 2
   * - detector tracking before HOLD
     - 8
   * - HOLD before TONE_REQ
     - 2
   * - waiting for the tester's second STROBE (tone present)
     - up to 2048, then DONE with PASS low
   * - tone settling then the WIN_OK synchroniser, to DONE
     - 6 + 2

Further strobes are ignored until DONE. RST_N low or TEST_EN low clears every
output at once. The tester's tone is -30 dBm at 61 GHz with the LO running, and
may arrive up to 1 us after TONE_REQ.

Layout
------

The drawn core holds Q3 (four instances on one degenerated emitter) and its
bias reference side by side, the switching pair as an A B B A cross with a
dummy at each end, the interdigitated rsil loads with their dummies, the IF
filter capacitors and the pair's base resistors. It is drawn by one Magic Tcl
script from the kit's device cells, passes the kit's DRC deck and the
project's check of space beside wide metal (which also measures notches) with
no error, matches its schematic in LVS, and its extracted netlist (capacitance only) is
simulated in every channel testbench. The coils stay outside.

.. image:: merged_mixer_layout.png

Main curves
-----------

The curves are drawn by ``mesrx/sweeps_report.py`` from the runs of
``make sweeps``, whose table and failures are in ``sweeps.rst``.

.. image:: gain_s11.png

.. image:: compression.png

.. image:: noise.png

.. image:: selftest.png
