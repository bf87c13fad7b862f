Detector verdicts under mismatch
================================

The detector's no-tone output rests on the ratio of two detector HBT
instances to two reference instances, each with its own area draw, so a
healthy part's rest level and step move with its seed. The comparator
verdicts under 10 fixed seeds are locked at tt only. ``make mismatch`` runs
the detector bench under 10 seeds at slow_hot, fast_cold and slow_cold
through ``benches/mismatch.toml``, whose one row allows no wrong verdict.
Thirty-three runs of 380 to 530 s each (file times, one thread a run) take
about 250 CPU minutes, far past what CI has, so the row lives outside
``signoff/``.

Results
-------

Commit 4684005, with the detector as signed off, one command a corner::

   signoff sim benches/mismatch.toml detector --corner CORNER -j 3 --out build/mismatch/CORNER

fast_cold ran with ``-j 2`` and was stopped after seed 7, and slow_cold ran
with ``--samples 2``, for lack of time. Each row covers the nominal part and
the seeds that ran. The no-tone margin is the low edge less the held level
on the comparator node, and the rest level is the detector output before
the tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seeds run
     - Wrong verdicts
     - Least step, mV
     - Least no-tone margin, mV
     - Rest level, V
   * - slow_hot
     - 1 to 10
     - 1 (seed 4)
     - 24.8
     - 23.7
     - 0.469 to 0.998
   * - fast_cold
     - 1 to 7
     - 1 (seed 4)
     - 257.2
     - 25.3
     - 0.602 to 1.166
   * - slow_cold
     - 1 and 2
     - 0
     - 125.0
     - 23.0
     - 0.723 to 0.922

At slow_hot, seed 4 rests at 0.47 V against 0.85 V for the nominal part,
and its 24.8 mV step leaves the node below the low edge at the read, so the
tone reads as absent. Every other seed gave 35.4 mV or more and read right.
At fast_cold the same seed rests at 0.60 V, its step passes the
high edge, and the limiter brings the node back inside only after about
7 ns, so WIN_OK is still rising at the read (0.51 V against a 0.54 V
threshold). The row is therefore not met at either corner, and the
detector's part of the mismatch finding in the design review stays open.
Seeds 8 to 10 at fast_cold and 3 to 10 at slow_cold did not run.
