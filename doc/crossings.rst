.. ---------------------------------------------------------------------------
.. crossings.rst   bandgap benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

.. Written by `make crossings` through benches/bandgap/crossings_report.py. Do not edit.

======================================
Bandgap at the crossings of the ranges
======================================

1 Runs
======

The dc and tran benches of the bandgap were run once on its schematic at the crossings that the supply, temperature and resistor ranges allow beyond the five locked corners, by `make crossings` at commit c35d0ff. The runs use ``signoff sim`` with benches/bandgap/crossings.toml, which lies outside signoff/, so CI neither runs them nor judges them. VREF is taken at the temperature of each crossing, so the vref row of 330 mV to 370 mV at 27 C applies as written only at the last two. The start-up row allows 50 us.

2 Results
=========

The figures of that run are listed below, the typical corner first as the reference.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 12 20

   * - Corner
     - Condition
     - VREF (mV)
     - IDD (uA)
     - Settling (us)
     - Rows
   * - tt
     - tt, 3.3 V, 27 C, res and cap typ
     - 350.20
     - 10.55
     - 4.90
     - holds
   * - ss_cold_high
     - ss, 3.6 V, -40 C, res and cap wcs
     - 367.61
     - 7.45
     - 5.26
     - holds
   * - ff_hot_low
     - ff, 2.7 V, 120 C, res and cap bcs
     - 330.50
     - 15.55
     - 3.44
     - holds
   * - ss_res_bcs
     - ss, 3.3 V, 27 C, res and cap bcs
     - 372.31
     - 11.91
     - 3.80
     - misses vref
   * - ff_res_wcs
     - ff, 3.3 V, 27 C, res and cap wcs
     - 327.44
     - 9.48
     - 4.55
     - misses vref

