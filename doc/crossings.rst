.. ---------------------------------------------------------------------------
.. crossings.rst   bandgap benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

.. Written by `make crossings` through benches/bandgap/crossings_report.py. Do not edit.

======================================
Bandgap at the crossings of the ranges
======================================

1 Runs
======

The dc and tran benches of the bandgap were run once on its schematic at the crossings that the supply, temperature and resistor ranges allow beside the locked corners, by `make crossings` at commit 0a5aa59. The runs use ``signoff sim`` with benches/bandgap/crossings.toml, which lies outside signoff/, so CI neither runs them nor judges them. VREF is taken at the temperature of each crossing, so the vref row of 330 mV to 370 mV at 27 C applies as written only at the last two. Those two run the process and resistor sections of the locked corners ss_cold_resbcs and ff_hot_reswcs at 3.3 V and 27 C, so their VREF differs from that of those corners only by the line regulation. The start-up row allows 50 us.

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
     - 350.87
     - 10.55
     - 5.65
     - holds
   * - ss_cold_high
     - ss, 3.6 V, -40 C, res and cap wcs
     - 348.37
     - 6.70
     - 5.23
     - holds
   * - ff_hot_low
     - ff, 2.7 V, 120 C, res and cap bcs
     - 353.46
     - 16.41
     - 5.84
     - holds
   * - ss_res_bcs
     - ss, 3.3 V, 27 C, res and cap bcs
     - 352.06
     - 10.56
     - 4.23
     - holds
   * - ff_res_wcs
     - ff, 3.3 V, 27 C, res and cap wcs
     - 347.25
     - 10.49
     - 7.37
     - holds

