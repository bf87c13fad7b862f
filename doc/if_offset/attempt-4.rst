IF offset, attempt 4: current bleed into node X
===============================================

A resistor from VCC to node X supplies part of Q3's collector current, so the
switching pair carries less DC current. The offset that the pair's and the LO
buffer's duty-cycle error make is that error times the pair's DC current in
the loads, while Q3's transconductance, which sets the conversion gain, stays
as it was. The attempts before it all added instances.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Change
     - ``xrbleed vcc x gnd rsil w=1u l=149u`` (1 kohm) in the merged stage,
       about 1.27 mA at tt with node X at 0.529 V, half of Q3's 2.47 mA
   * - Seeds
     - 30 at tt, for the change and for the design without it
   * - IF offset, with the bleed
     - sigma 7.92 mV, mean and 3 sigma from -22.38 to +25.13 mV
   * - IF offset, without
     - sigma 10.39 mV, mean and 3 sigma from -31.32 to +31.05 mV
   * - Run
     - offset bench at tt with 30 seeds, schematic core (``--schematic``),
       scratch copy of the project for both

rsil was chosen because Q3's reference is fed from VCC through rsil too, so
the bleed follows Q3's current over the resistor corners and VCC. It still
takes a larger share at the low supply, where Q3's current falls faster. The
added resistor changes the mismatch draws of the seeds, so the two sets of 30
are not paired (their correlation is -0.16).

Other rows
----------

Each figure below is from one bench at one corner on the schematic core, in
scratch copies with and without the bleed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - With the bleed
     - Without
     - Limit
   * - Conversion gain, homodyne
     - slow_hot
     - 16.42 dB
     - 16.91 dB
     - at least 15 dB
   * - Input P1dB, compression
     - fast_cold
     - -24.74 dBm
     - -23.05 dBm
     - at least -25 dBm
   * - Input P1dB, compression
     - slow_cold
     - -24.88 dBm
     - -22.09 dBm
     - at least -25 dBm
   * - Highest VCE, headroom
     - fast_cold
     - 1.515 V (pair, Q4)
     - 1.462 V (pair, Q5)
     - at most 1.5 V
   * - Load drop sigma over mean, bias, 30 seeds
     - tt, slow_cold, slow_hot
     - 0.065, 0.106, 0.071
     - 0.032, 0.036, 0.035
     - at most 0.05
   * - Node X, least of 30 seeds, bias
     - tt, slow_cold, slow_hot
     - 0.504 V
     - 0.473 V
     - at least 0.45 V
   * - Pair collector-base margin, least of 30 seeds, bias
     - tt, slow_cold, slow_hot
     - 114.6 mV
     - -36.5 mV
     - at least -50 mV
   * - Wrong sense verdicts, sense
     - tt
     - 1 (sense 2 nominal at 0.099 V, window from 0.215 V)
     - not run
     - at most 0

The load drop with the LO off fell to about half at every corner (bias bench,
nominal, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - With the bleed, mV
     - Without, mV
   * - tt
     - 164.5
     - 327.5
   * - slow_cold
     - 70.7
     - 209.3
   * - slow_hot
     - 127.6
     - 263.9
   * - fast_cold
     - 206.3
     - 394.8
   * - fast_hot
     - 269.4
     - 455.8

Result
------

The offset missed 10 mV at 3 sigma by a wide margin. The bleed leaves the IF
followers' share untouched, and with one block's mismatch at a time the
followers alone gave 5.2 mV rms (6 seeds, scratch runs), above the 3.3 mV
sigma that the row needs. The bleed also broke three rows: the highest VCE
at fast_cold, because the smaller load drop lifts the pair's collectors; the
load drop spread, because Q3's mismatch now acts on half the drop; and sense
2, whose replica still expects the full drop. P1dB kept only 0.12 dB to its
limit at slow_cold, where the bleed takes about two thirds of Q3's current.

The bleed was not drawn and is not in the circuit. Node X's extracted
capacitance was therefore not measured, and the noise estimate and the
headroom bench at fast_hot were not run with it.
