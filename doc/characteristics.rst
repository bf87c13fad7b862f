.. Written by mesrx/characteristics.py from spec/values.csv of the .ci/run of commit 5fd5bae in a clean clone (1664 s on 8 cores).

Min and max are over the five corners of that run and their mismatch draws, typ is tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - Conversion gain at 61 GHz, homodyne
     - 16.65
     - 22.1
     - 25.95
     - dB
     - transistors, merged core extracted, other blocks schematic
   * - S11, 57 to 64 GHz, worst
     - -19.24
     - -19.24
     - -11.68
     - dB
     - transistors, merged core extracted, other blocks schematic
   * - Input P1dB at 61 GHz
     - -22.15
     - -19.94
     - -19
     - dBm
     - transistors, merged core extracted, other blocks schematic
   * - DSB noise figure, estimate by Friis from .noise
     - 4.614
     - 6.132
     - 8.971
     - dB
     - model
   * - Model gain against transistors
     - 0.08
     - 0.132
     - 0.208
     - dB
     - model
   * - Supply power, LO running, tt
     - 36.16
     - 36.16
     - 36.16
     - mW
     - transistors, merged core extracted, other blocks schematic
   * - IF response at 50 MHz against DC
     - 0.1641
     - 0.2876
     - 0.4535
     - dB
     - transistors, merged core extracted, other blocks schematic
   * - Rollett K of stage 1, 1 to 120 GHz, least
     - 107.8
     - 107.8
     - 118.3
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Highest HBT VCE, -19 dBm, LO at 57 and 64 GHz, both modes
     - 1.296
     - 1.332
     - 1.439
     - V
     - transistors, merged core extracted, other blocks schematic
   * - Bias start-up time
     - 0.2432
     - 0.3977
     - 0.5013
     - us
     - transistors, ptat_bias alone, merged core extracted, other blocks schematic
   * - Detector step, -30 dBm, worst phase
     - 36.78
     - 159.2
     - 276.7
     - mV
     - transistors, merged core extracted, other blocks schematic
   * - Comparator verdicts wrong
     - 0
     - 0
     - 0
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Comparator verdicts wrong, 10 seeds at tt
     - 0
     - 0
     - 0
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Self-test verdicts wrong, with the sequencer
     - 0
     - 0
     - 0
     - 
     - transistors and RTL, merged core extracted, other blocks schematic
   * - Held detector level droop over 1 us
     - 0.306
     - 0.325
     - 0.4
     - mV
     - transistors, merged core extracted, other blocks schematic
   * - Senses wrong, each bias nominal, doubled and halved
     - 0
     - 0
     - 0
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Node X, LO off, 30 seeds
     - 0.476
     - 0.4995
     - 0.5656
     - V
     - transistors, merged core extracted, other blocks schematic
   * - Pair collector-base margin, LO off, 30 seeds
     - -22.92
     - 118.8
     - 159.6
     - mV
     - transistors, merged core extracted, other blocks schematic
   * - Load drop sigma over mean, 30 seeds
     - 0.03028
     - 
     - 0.03361
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Pair base level sigma, 30 seeds
     - 0.01232
     - 
     - 0.01869
     - V
     - transistors, merged core extracted, other blocks schematic
   * - Cascode level sigma, 30 seeds
     - 0.01186
     - 
     - 0.01733
     - V
     - transistors, merged core extracted, other blocks schematic
   * - IF DC offset, mean and 3 sigma of 30 seeds, tt (stretch)
     - -29.81
     - 
     - 29.67
     - mV
     - transistors, merged core extracted, other blocks schematic
   * - DSB noise figure, stretch limit
     - 4.614
     - 6.132
     - 8.971
     - dB
     - model
   * - Sequencer testbench checks failed
     - 0
     - 0
     - 0
     - 
     - RTL, Icarus
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - 0
     - 
     - RTL, Icarus
   * - Sequencer setup slack, slow, 5% derate
     - 0.0236
     - 0.0236
     - 0.0236
     - ns
     - routed, OpenSTA
   * - Sequencer hold slack, slow, 5% derate
     - 0.0918
     - 0.0918
     - 0.0918
     - ns
     - routed, OpenSTA
   * - Sequencer setup slack, fast, 5% derate
     - 0.5019
     - 0.5019
     - 0.5019
     - ns
     - routed, OpenSTA
   * - Sequencer hold slack, fast, 5% derate
     - 0.0548
     - 0.0548
     - 0.0548
     - ns
     - routed, OpenSTA
   * - Sequencer routing violations
     - 0
     - 0
     - 0
     - 
     - routed
