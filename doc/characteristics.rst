.. Written by mesrx/characteristics.py from spec/values.csv of the .ci/run of commit 4beac08 in a clean clone (997 s on 8 cores).

Min and max are over the corners of that run and their mismatch draws, typ is tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - Conversion gain at 61 GHz, homodyne
     - 17.24
     - 22.41
     - 26.18
     - dB
     - transistors, merged core extracted, other blocks schematic
   * - S11, 57 to 64 GHz, worst
     - -16.54
     - -15
     - -10.79
     - dB
     - transistors, merged core extracted, other blocks schematic
   * - Input P1dB at 61 GHz
     - -22.18
     - -19.96
     - -19
     - dBm
     - transistors, merged core extracted, other blocks schematic
   * - Input P1dB at 61 GHz, fast devices at 1.62 V and -20 C
     - -24.63
     - 
     - -24.63
     - dBm
     - transistors, merged core extracted, other blocks schematic
   * - DSB noise figure, estimate by Friis from .noise
     - 4.43
     - 5.939
     - 8.709
     - dB
     - model
   * - Model gain against transistors
     - 0.001
     - 0.043
     - 0.069
     - dB
     - model
   * - Supply power, LO running, tt
     - 32.72
     - 32.72
     - 32.72
     - mW
     - transistors, merged core extracted, other blocks schematic
   * - IF response at 50 MHz against DC
     - 0.1986
     - 0.308
     - 0.4531
     - dB
     - transistors, merged core extracted, other blocks schematic
   * - Rollett K of stage 1, 1 to 120 GHz, least
     - 108
     - 108
     - 115
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Highest HBT VCE, -10 dBm, LO at 57 and 64 GHz, both modes
     - 1.256
     - 1.349
     - 1.465
     - V
     - transistors, merged core extracted, other blocks schematic
   * - Bias start-up time
     - 0.0783
     - 0.2452
     - 0.3978
     - us
     - transistors, ptat_bias alone, merged core extracted, other blocks schematic
   * - Detector step, -30 dBm, worst phase
     - 44.58
     - 119.9
     - 140.1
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
   * - Senses wrong with the LO running, tt
     - 0
     - 0
     - 0
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Held detector level droop over 1 us
     - 0.017
     - 0.017
     - 0.14
     - mV
     - transistors, merged core extracted, other blocks schematic
   * - Senses wrong, each bias nominal, doubled and halved, LO tail dead
     - 0
     - 0
     - 0
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Senses wrong, sense 2 nominal, doubled and halved, 10 seeds
     - 0
     - 
     - 0
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Node X, LO off, 30 seeds
     - 0.4682
     - 0.5483
     - 0.5747
     - V
     - transistors, merged core extracted, other blocks schematic
   * - Pair collector-base margin, LO off, 30 seeds
     - -36.45
     - 58
     - 86.36
     - mV
     - transistors, merged core extracted, other blocks schematic
   * - Load drop sigma over mean, 30 seeds
     - 0.035
     - 
     - 0.03825
     - 
     - transistors, merged core extracted, other blocks schematic
   * - Pair base level sigma, 30 seeds
     - 0.01014
     - 
     - 0.01413
     - V
     - transistors, merged core extracted, other blocks schematic
   * - Cascode level sigma, 30 seeds
     - 0.004038
     - 
     - 0.006838
     - V
     - transistors, merged core extracted, other blocks schematic
   * - Q1 current against its law
     - -5.112
     - 0.02312
     - 5.169
     - %
     - transistors, merged core extracted, other blocks schematic
   * - Q1 current against its law, sigma of 30 seeds
     - 7.335
     - 
     - 8.228
     - %
     - transistors, merged core extracted, other blocks schematic
   * - IF DC offset, mean and 3 sigma of 30 seeds, tt (stretch)
     - -22.19
     - 
     - 25.49
     - mV
     - transistors, merged core extracted, other blocks schematic
   * - DSB noise figure, stretch limit
     - 4.43
     - 5.939
     - 8.709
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
     - 0.0331
     - 0.0331
     - 0.0331
     - ns
     - routed, OpenSTA
   * - Sequencer hold slack, slow, 5% derate
     - 0.0971
     - 0.0971
     - 0.0971
     - ns
     - routed, OpenSTA
   * - Sequencer setup slack, fast, 5% derate
     - 0.5071
     - 0.5071
     - 0.5071
     - ns
     - routed, OpenSTA
   * - Sequencer hold slack, fast, 5% derate
     - 0.0583
     - 0.0583
     - 0.0583
     - ns
     - routed, OpenSTA
   * - Sequencer routing violations
     - 0
     - 0
     - 0
     - 
     - routed
