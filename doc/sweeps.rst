Sweeps
======

This page is written by ``make sweeps`` (``mesrx/sweeps_report.py``) from the
runs in ``build/sweeps``, reported at commit 8f4b117. The model takes its parameters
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
     - 22.470
     - 22.36
     - -17.35
     - -19.96
     - 5.939
     - 443.4
   * - slow_hot
     - 17.219
     - 17.16
     - -15.01
     - -19.00
     - 8.709
     - 413.6
   * - fast_cold
     - 26.262
     - 26.14
     - -19.91
     - -22.18
     - 4.430
     - 464.7

Failed runs
-----------

None of the runs failed.

Plots
-----

.. image:: gain_s11.png
.. image:: compression.png
.. image:: noise.png
.. image:: selftest.png
