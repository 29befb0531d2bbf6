Rectifier standing output, attempt 1: larger units
==================================================

The rectifier's narrow and wide devices were drawn from larger units with
the 10:1 split kept, and the summed standing output of seven rectifiers at
zero input was read against its nominal value over mismatch samples at tt
(one operating point of 60 to 120 rectifiers, and the rect_standing bench).

.. list-table::
   :header-rows: 1

   * - Unit W/L
     - Input capacitance a side
     - Sigma of the sum of seven
   * - 0.2/0.13 um, as drawn
     - 2.6 fF
     - 9.8 mV
   * - 0.2/0.3 um
     - 3.9 fF
     - 4.7 mV
   * - 0.8/0.8 um
     - 26 fF
     - 2.2 mV
   * - 1.5/1.5 um
     - 78 fF
     - 1.2 mV

The row asks for 2 mV over 16 samples, which needs a sigma near 0.8 mV and
over 100 fF a side. The chain's bandwidth allows the 2.6 fF of the drawn
cell, so the larger units were not kept.
