IF offset, attempt 2: eight follower instances
==============================================

Each IF follower was built from eight separate npn13G2 instances a side, to
average the followers' VBE error.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Change
     - eight follower instances a side
   * - Seeds
     - 12 at tt, for the change and for the design without it
   * - IF offset sigma
     - 9.82 mV, against 9.98 mV without the change
   * - Run
     - offset bench at tt with 12 seeds, schematic core

With one block's mismatch at a time the followers had given 5.2 mV rms (6
seeds, scratch runs). The row needs a sigma of about 3.3 mV, so the attempt
missed, and the change was not kept.
