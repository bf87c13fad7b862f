Detector verdicts under mismatch
================================

The detector's no-tone output rests on the ratio of two detector HBT
instances to two reference instances, each with its own area draw, so a
healthy part's rest level and step move with its seed. The comparator
verdicts under 10 fixed seeds are locked at tt only. ``make mismatch`` runs
the detector bench under 10 seeds at slow_hot, fast_cold and slow_cold
through ``benches/mismatch.toml``, whose one row allows no wrong verdict.
Thirty-three runs took 250 CPU minutes with eight at a time (``time`` of
``make mismatch``), far past what CI has, so the row lives outside
``signoff/``.

Results
-------

Commit 1d12410, every corner with all ten seeds, ``make mismatch`` (one
command, eight runs at a time). Each row covers the nominal part and its ten
seeds. The verdicts are read 5 ns after the tone starts. The tone margin is
the comparator node less the low edge at that read, the no-tone margin the
low edge less the held level at the same time in the run without the tone,
and the rest level is the detector output before the tone. The seeds draw
other values than in earlier records of this page, because the netlist's
devices changed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong verdicts
     - Least step, mV
     - Least tone margin, mV
     - Least WIN_OK with the tone, of VDDD
     - Least no-tone margin, mV
     - Rest level, V
   * - slow_hot
     - 0
     - 31.8
     - 16.1
     - 0.513 (seed 4)
     - 14.4
     - 0.574 to 1.126
   * - fast_cold
     - 0
     - 108.9
     - 93.9
     - 0.999
     - 11.6
     - 0.739 to 1.355
   * - slow_cold
     - 0
     - 105.8
     - 88.1
     - 0.995
     - 13.7
     - 0.615 to 1.141

Every verdict is right, so the row is met. The closest case is seed 4 at
slow_hot: its node stands 18.5 mV over the low edge at the read, and WIN_OK
has just crossed half of VDDD (0.513 of it), while seeds with smaller
margins (16.1 mV, seed 9) read 0.698. The detector's rest level still spans
about 0.55 V at each corner, because it rests on the ratio of two detector
instances to two references.
