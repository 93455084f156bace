Crossings
=========

The sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and heat. The crossings pair them the other way round and set the kit's resistor and capacitor corners against the transistors, so that a block which depends on the usual pairing is caught. Each crossing lies inside the specification's ranges (1.08 to 1.32 V, -20 to 85 C).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - VDD
     - Temperature
   * - ss_cold_high
     - ss
     - typical
     - 1.32 V
     - -20 C
   * - ff_hot_low
     - ff
     - typical
     - 1.08 V
     - 85 C
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08 V
     - -20 C
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.32 V
     - 85 C

Benches
-------

``make crossings`` runs each block's shortest bench once at each crossing through ``signoff sim`` on the configuration ``records/crossings.toml``, with no mismatch samples. That configuration is kept out of CI and has no limit rows, so the figures below are recorded, not judged.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - What runs
   * - snm
     - bitcell
     - read and hold butterflies
   * - split
     - sense slice, slice drive, control, decoders and registers on a full column
     - bitline split at sense enable and the offset bisection, one sample without mismatch
   * - write
     - the same column
     - write margin of 1 and of 0, one sample without mismatch
   * - access
     - whole macro
     - three reads of the far row, two of them timed
   * - wake
     - sleep controller in the whole macro
     - the four release runs only, since the bench is given a search corner that no crossing matches

Results
-------

The figures are from one run of ``make crossings`` on commit 3b50ef8 (2026-12-25, the records run). They predate the drawn array and the repaired, redrawn slice, and have not been run again on them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read / hold SNM
     - Split at sense enable, bitlines / amplifier
     - Write margin
     - Read access
     - Wake release runs
   * - ss_cold_high
     - 328.4 / 548.6 mV
     - 227.0 / 157.0 mV
     - 676 ps
     - 0.770 ns
     - 0 spurious, 0 access errors
   * - ff_hot_low
     - 218.5 / 396.0 mV
     - 157.8 / 127.0 mV
     - 712 ps
     - 0.841 ns
     - 0 spurious, 0 access errors
   * - ss_bcs_cold
     - 271.8 / 471.8 mV
     - 195.5 / 144.7 mV
     - 1029 ps
     - 1.321 ns
     - 0 spurious, 0 access errors
   * - ff_wcs_hot
     - 250.0 / 457.7 mV
     - 178.6 / 139.9 mV
     - 532 ps
     - 0.586 ns
     - 0 spurious, 0 access errors

No block stopped working at a crossing. The smallest split at sense enable, 157.8 mV on the bitlines at ff_hot_low, is below the 170 mV of the sign-off corners but still about twenty offset sigmas, taking the 8 mV sigma of the split bench's mismatch samples. The access deck's split on the far slice at the same crossing was 146.4 mV.

Not run
-------

No mismatch samples were drawn, the wake time was not searched, and the march, energy, sleep and sleep entry benches were not run at the crossings.
