IF offset, attempt 3: followers, LO buffer pair and tail
========================================================

Attempt 2's followers were kept, the LO buffer's pair was built from three
separate instances a side, and the LO tail was raised to 3 mA.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Change
     - eight follower instances a side, three LO buffer pair instances a side
       and a 3 mA LO tail
   * - Seeds
     - 12 at tt, for the change and for the design without it
   * - IF offset sigma
     - 9.45 mV, against 9.98 mV without the change
   * - Run
     - offset bench at tt with 12 seeds, schematic core
   * - Highest VCE
     - 1.611 V at fast_hot (headroom bench), against the 1.5 V limit

The larger LO swing lands on the LO buffer's own pair, which broke the
headroom limit, and the offset still missed. The change was not kept.
