IF offset, attempt 1: twice the instances
=========================================

The switching pair, the LO buffer and the IF followers were each built from
twice as many separate npn13G2 instances. The kit draws every instance's area
on its own, so more instances a side average the area error down.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Change
     - twice the instances in the pair, the LO buffer and the followers
   * - Seeds
     - 12 at tt, for the change and for the design without it
   * - IF offset sigma
     - 6.1 mV, against 10.0 mV without the change
   * - Run
     - offset bench at tt with 12 seeds

The row needs a sigma of about 3.3 mV (10 mV at 3 sigma), so the attempt
missed. The added instances load node X and the LO tank, whose capacitance
sets how fast the pair hands over at 61 GHz, and the change was not kept.
