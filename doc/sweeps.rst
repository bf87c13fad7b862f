Sweeps
======

This page is written by ``make sweeps`` (``mesrx/sweeps_report.py``) from the
runs in ``build/sweeps``, reported at commit 5ed1b3e. The model takes its parameters
from the block benches at each corner, on the extracted core, and the merged stage's
compression from a run that drives rf1 alone at five levels. Transistor points
are the compression bench's own homodyne runs at -40, -25, -22 and -19 dBm.
Model P1dB takes stage 1 as linear, so it reads high where stage 1 compresses
first. The noise figure is the model's estimate by Friis from .noise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, model, dB
     - Gain at -40 dBm, transistors, dB
     - P1dB, model, dBm
     - P1dB, transistors, dBm
     - DSB NF, model estimate, dB
     - IF pole, transistors, MHz
   * - tt
     - 21.987
     - 22.07
     - -18.07
     - -19.94
     - 6.132
     - 448.3
   * - slow_hot
     - 16.451
     - 16.61
     - -14.88
     - -19.13
     - 8.971
     - 418.0
   * - fast_cold
     - 25.891
     - 25.91
     - -21.02
     - -22.15
     - 4.614
     - 469.5

Failed runs
-----------

None of the runs failed.

Plots
-----

.. image:: gain_s11.png
.. image:: compression.png
.. image:: noise.png
.. image:: selftest.png
