Crossings
=========

Sign-off runs the specification's three corners. Before they are taken as
closed, the shortest bench of each block runs once outside CI at the crossings
below, where one of the regulator's figures is at its worst. The sizing study
(``doc/ldo_sizing.rst``) already carries every crossing as a condition of its
own; the benches themselves are not run at them yet (``unbuilt:study/crossings``
in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 8 10 44

   * - Crossing
     - Transistors
     - Passives
     - VIN (V)
     - Temperature (C)
     - Why
   * - slow_cold
     - ss
     - wcs
     - 1.35
     - -40
     - the bias unit at its lowest, and the least headroom at the pair's tail
   * - fast_hot
     - ff
     - bcs
     - 1.35
     - 85
     - the largest bias unit at the low supply; the soft start's release is shortest
   * - fast_hot_high
     - ff
     - bcs
     - 1.6
     - 85
     - the largest bias unit and the smallest diode drops at the high supply: the
       quiescent current, X's ceiling and the ramp node's bottom are worst here
   * - ss_bcs
     - ss
     - bcs
     - 1.35
     - -40
     - passives against transistors; where a VGS/R bias would be worst
   * - ff_wcs
     - ff
     - wcs
     - 1.6
     - -40
     - passives against transistors; the lowest gain margin and bond-wire margin
