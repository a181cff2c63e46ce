.. ---------------------------------------------------------------------------
.. tables.rst   gm/ID tables of the sg13_hv devices
.. ---------------------------------------------------------------------------

===============================
gm/ID tables of sg13_hv devices
===============================

1 Design
========

The sizing takes its device figures from tables that the tool sweeps itself in ngspice, not from the kit's documentation. Both thick-oxide devices, sg13_hv_nmos and sg13_hv_pmos, are swept at every process section of cornerMOShv.lib (mos_tt, mos_ss, mos_ff, mos_sf and mos_fs) and at -40 C, 27 C and 120 C. The stage is ``seawall tables``, which writes build/tables/ and is run by ``make tables`` before every build. The tables are rebuilt in CI and never committed.

Each device, section and temperature is one deck, so the full grid is 30 decks. A deck holds the six lengths of the device side by side, each with its own drain source, and steps VGS in a DC sweep for each VDS and VSB. Every deck runs in its own folder under build/tables/runs/, with the kit's .spiceinit copied beside it and PDK=ihp-sg13g2 set. The decks set ``num_threads=1``, because ngspice otherwise evaluates the OSDI models on two threads, and the decks are spread over one worker a core (``--workers`` sets the count).

2 Grid
======

The swept axes are those of the plan (Seawall sizer architecture, section 3), listed in the table below. The pmos is swept with its source at ground and every voltage negated, and its table holds the magnitudes VSG, VSD and VBS.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Axis
     - Values
   * - L, sg13_hv_nmos
     - 0.45, 0.6, 1, 2, 4 and 8 um
   * - L, sg13_hv_pmos
     - 0.4, 0.6, 1, 2, 4 and 8 um
   * - W
     - 10 um in one finger, all figures stored per um of width
   * - VGS
     - 0 V to 3.3 V in 25 mV steps, 133 points
   * - VDS
     - 0.1, 0.2, 0.4, 0.8, 1.6 and 3.3 V
   * - VSB
     - 0, 0.4, 0.8, 1.6 and 2.4 V
   * - Section
     - mos_tt, mos_ss, mos_ff, mos_sf and mos_fs
   * - Temperature
     - -40 C, 27 C and 120 C

The grid holds 359,100 points for each device and 718,200 in all.

3 Stored figures
================

Each point stores the five figures of the table below, in one file a device (build/tables/sg13_hv_nmos.npz and sg13_hv_pmos.npz) with the axes in the order section, temperature, length, VSB, VDS and VGS.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Figure
     - Unit
     - Source
   * - id
     - A/um
     - current of the drain source, so junction leakage is included
   * - gm
     - S/um
     - operating-point output gm of the PSP instance
   * - gds
     - S/um
     - operating-point output gds of the PSP instance
   * - cgg
     - F/um
     - operating-point output cgg of the PSP instance
   * - vth
     - V
     - operating-point output vth of the PSP instance

A sweep file is read line by line. A missing file, a header other than the expected columns, a row that does not hold every column as a finite number, a row count other than 133, gate voltages off the grid, or a drain current or gds that is not positive fails the build with the file and line named.

4 Manifest and rebuild
======================

build/tables/manifest.json records what the tables depend on. It holds the kit's name and its version as the kit states it (the first release heading of its change log, ``[Unreleased] - 2024-10-14`` on this machine), the ngspice version, the SHA-256 of cornerMOShv.lib and of every file that it includes, of each compiled model that .spiceinit loads and of .spiceinit itself, the grid, and the SHA-256 of each table file.

``seawall tables`` and every stage that sizes compare the recorded manifest with the kit and grid as they are now. Tables whose manifest differs, or whose manifest cannot be read, are swept again and never reused. The old manifest is removed before the sweep, so a failed sweep leaves no table that could be loaded. A missing model file, a crashed ngspice run or an unparsed line fails the build with a message that names it. Loading checks each table file against its recorded hash and shape, so a garbled or truncated file fails with its name.

5 Lookup
========

``seawall.tables.load_tables`` returns one ``DeviceTable`` a device, with the queries of the table below. Lengths are given in metres and temperatures in degrees Celsius.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Query
     - Returns
   * - ``at(corner, temperature, length, vgs, vds, vsb)``
     - id, gm, gds and cgg per um, gm/ID and vth at one bias point
   * - ``diode(corner, temperature, length, density, vsb)``
     - the bias point of a diode-connected device (VDS = VGS) at a current per um
   * - ``vgs_at(corner, temperature, length, density, vds, vsb)``
     - the VGS that draws a current per um at a fixed VDS
   * - ``density_at(corner, temperature, length, gm_id, vds, vsb)``
     - the current per um at a gm/ID, on the falling side of the gm/ID curve

Between grid points the drain current and gds are interpolated as logarithms and gm as gm/ID. Neighbours on the temperature, length, VSB and VDS axes are read at equal overdrive, each at VGS plus its own VTH less the blended VTH. Length is placed by its logarithm and VSB by the square root of 0.85 V plus VSB, in which VTH runs nearly straight. A straight interpolation at equal VGS mixes weak and moderate inversion between neighbours whose VTH differs, which misplaces ID near VTH by far more than the errors of section 6.

A lookup outside the grid raises ``GridError``, which names the device, the axis and the value with the span of the axis. This holds for temperature, length, VSB, VDS and VGS, for a gm/ID above the falling side of its curve and for a current density outside the diode curve. An unknown section raises with the sections that exist.

6 Accuracy
==========

On grid points a lookup returns the stored value. The stored figures at mos_ss and 120 C, L = 1 um, VDS = 1.6 V and VSB = 0.4 V agree with a separate ngspice operating point of the same device at 20 um in two fingers within 1 % in ID, gm, gds and cgg, for both devices (tests/test_tables.py::test_point_against_operating_point_at_another_width).

Off the grid, ten points placed between grid values on every axis are held against separate operating points, with ID and gm within 15 % and gds within a factor of 2 (tests/test_tables.py::test_interpolation_against_operating_point). The table below gives the errors of those points as measured at commit 094ae74 against the swept tables of that commit. The worst point lies between the two shortest pmos lengths and between two VSB values in weak inversion.

.. list-table::
   :header-rows: 1
   :widths: 8 10 7 8 8 8 8 11 10 10 10

   * - Device
     - Section
     - T (C)
     - L (um)
     - VGS (V)
     - VDS (V)
     - VSB (V)
     - ID/W (A/um)
     - ID error
     - gm error
     - gds ratio
   * - pmos
     - mos_sf
     - 27
     - 0.421
     - 0.785
     - 3.209
     - 1.185
     - 1.22e-09
     - +14.5 %
     - +14.2 %
     - 1.14
   * - pmos
     - mos_ff
     - -40
     - 7.158
     - 1.2
     - 2.576
     - 1.296
     - 1.38e-08
     - -3.6 %
     - -2.3 %
     - 1.91
   * - pmos
     - mos_tt
     - -40
     - 1.177
     - 0.743
     - 2.018
     - 0.225
     - 4.81e-09
     - +1.4 %
     - +0.5 %
     - 1.11
   * - pmos
     - mos_ff
     - -40
     - 1.308
     - 1.98
     - 0.744
     - 2.258
     - 3.94e-06
     - +0.3 %
     - -1.3 %
     - 1.28
   * - pmos
     - mos_ss
     - 90
     - 1.494
     - 0.824
     - 2.366
     - 0.999
     - 2.68e-10
     - -3.2 %
     - -2.3 %
     - 1.28
   * - nmos
     - mos_tt
     - 27
     - 0.662
     - 0.746
     - 0.751
     - 0.967
     - 1.06e-08
     - +7.4 %
     - +5.9 %
     - 1.07
   * - nmos
     - mos_tt
     - 120
     - 0.752
     - 0.746
     - 0.119
     - 0.951
     - 6.58e-08
     - +5.9 %
     - +4.2 %
     - 1.22
   * - nmos
     - mos_ff
     - 27
     - 1.958
     - 1.693
     - 0.573
     - 1.807
     - 1.41e-05
     - -4.2 %
     - -8.4 %
     - 1.10
   * - nmos
     - mos_fs
     - 0
     - 0.8
     - 1.2
     - 2.0
     - 0.6
     - 1.55e-05
     - +2.8 %
     - +1.4 %
     - 1.15
   * - nmos
     - mos_ss
     - -10
     - 3
     - 0.9
     - 1.2
     - 0.2
     - 5.85e-07
     - -0.6 %
     - -0.5 %
     - 1.05

gds is the weakest figure between VDS points, because it falls by an order of magnitude across the saturation knee between 0.4 V and 0.8 V. A design that needs gds at a VDS off the grid should take it from an operating point of its own.

From 10 pA/um to 10 uA/um the stored gm/ID agrees with the slope of ln ID against VGS within 3 % for both devices at -40 C and 120 C (tests/test_tables.py::test_gm_id_is_the_slope_of_log_current). Below about 0.3 pA/um the kit model's gm parts from that slope, and gm/ID shows a false step at 27 C and -40 C, up to 47 per volt at -40 C. The falling side of gm/ID that ``density_at`` uses is therefore taken back from the top of the VGS sweep, and the charts start at 1 pA/um.

The first-cut sizing reads VGS, its slope and the slope factor of the core diodes from these tables. Its VGS of M1 and M3 lie within 1 mV, and their slopes within 3 %, of an ngspice run of the drawn 40 um diodes at 17 C, 27 C and 37 C (tests/test_sizing.py::test_diode_vgs_and_slope_against_operating_points). The slopes are taken from a parabola through the three table temperatures.

7 Run time
==========

The times below were measured at commit 094ae74 on this machine, which has 8 cores, with three runs of each command. Each line names the command of the run.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Run
     - Points
     - Time
     - Rate
   * - ``seawall tables --force --workers 8``
     - 718,200
     - 2.4 s to 3.1 s
     - about 260,000 points/s
   * - ``seawall tables --force --workers 2``
     - 718,200
     - 7.1 s to 7.7 s
     - about 97,000 points/s
   * - ``taskset -c 0,1 seawall tables --force --workers 2``
     - 718,200
     - 6.6 s to 7.1 s
     - about 105,000 points/s

The swept decks are compared with one ngspice run a point by ``seawall table-rate``, which sweeps one subset in one deck and then runs the first 40 of its points one deck each, on one core. The subset is sg13_hv_nmos at mos_tt and 27 C, L = 2 um, VDS = 0.8 V and VSB = 0 V, over the 133 gate voltages. Each rate is the count of points over the time of its own runs, and a count of single runs below 1 or beyond the 133 gate voltages is refused (tests/test_tables.py::test_point_rate_against_a_scripted_clock, test_point_rate_count_outside_the_sweep_refused). Its three runs at commit 094ae74 gave the figures of the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Method
     - Points
     - Time
     - Rate
   * - one deck, one DC sweep
     - 133
     - 0.05 s to 0.07 s
     - 1,900 to 2,600 points/s
   * - one ngspice run a point
     - 40
     - 1.88 s to 1.91 s
     - 21 points/s

A run a point spends nearly all of its time starting ngspice and loading the models, so at 21 points/s the full grid would take about 9.5 hours on one core. The one-deck rate of the subset is itself held down by that start-up, and the full decks, with six devices and 30 sweeps each, reach about 50,000 points/s on each worker.

8 Charts
========

``make plot-tables`` writes gm/ID and gm/gds against ID/W for both devices at the three temperatures to build/tables/plots/, at mos_tt with VDS = 0.8 V and VSB = 0 V, for the shortest length, 2 um and 8 um. The chart of sg13_hv_nmos below was written by that command from the tables of commit 094ae74 and copied to doc/figures/. Its generator, seawall.plot, is named in its foot line and in its PNG metadata.

.. image:: figures/gm_id_sg13_hv_nmos.png
   :alt: gm/ID and gm/gds of sg13_hv_nmos against ID/W at three temperatures
