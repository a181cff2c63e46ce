.. ---------------------------------------------------------------------------
.. bandgap.rst   sizing of the all-MOS bandgap reference
.. ---------------------------------------------------------------------------

=======================
Bandgap sizing record
=======================

1 Design
========

The cell ``bandgap`` is the all-MOS reference of *Design and preliminary results of a shunt voltage regulator for a HV-CMOS sensor in a 150 nm process*, section 2.2, ported to the sg13_hv devices with a ratio divider on its output (Seawall sizer architecture, section 4.1). Its ports are VDD, VSS and VREF. The core is the cell ``bandgap_core``, whose instances the whole cell takes over unchanged, so that the signed-off core layout and the whole netlist show the same devices.

The blocks of the cell are listed in the table below. Every PMOS current source takes its gate from the gate line GATE, which the amplifier drives, so the block biases itself from the core current.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Block
     - Devices
     - Role
   * - Core
     - M1, M2 (8 units), M3, R1, R2
     - PTAT current through R1, VBG = VGS3 + I3 R2
   * - Divider
     - R3, R4 (rhigh segments), two dummies
     - VREF = VBG R4 / (R3 + R4)
   * - Mirrors
     - MP1 to MP3 with cascodes MC1 to MC3
     - equal currents into VA, VB and VBG
   * - Amplifier
     - tail MPT with MCT, pair MI1 and MI2 in their own n-well, sinks MN1 and MN2, cascodes MNC1 and MNC2, load MPL1 and MPL2 with MPC1 and MPC2
     - PMOS-input folded cascode, output on the PMOS cascode side at GATE
   * - Biases
     - MPB1 with MNB (sink gate VBN), MPB2 with MCB2 into MNCB1 over MNCB2 (NMOS cascode gate VCN), MNS into MBP (PMOS cascode gate VCP)
     - cascode and sink gates, all from the gate line
   * - Start-up
     - RSU (rhigh segments), MSD, MSU
     - MSD copies the M3 current against the pull-up RSU, and MSU pulls GATE down while the copy is below the pull-up current
   * - Compensation
     - CC (cmim units), GATE to VDD
     - dominant pole of the loop, gate line following VDD

The units of M2 are drawn at 0.6 um and M1 at 1 um since commit 0a5aa59, so that the threshold difference of the pair cancels most of the threshold spread of M3 (section 14). The tables of sections 3 to 13 and the sentences that introduce them are written by ``seawall record`` from the build and the sign-off run of the present design, and each names the commit of that run. Section 14 gives the figures of the earlier designs of the spread beside those of the design that they led to, and section 18 those of the three attempts on the area. The divider R3, R4 is drawn in rhigh and the sinks MN1 and MN2 are 8 um long since attempt 1 of section 18, and the floorplan of section 9 is that of its attempt 3.

2 Sizing
========

``seawall size`` sizes every device from the gm/ID tables (gm/ID tables of sg13_hv devices) at the seven locked corners of signoff/bandgap.limits.toml, in the steps of the table below. Each step is refused with a message naming the bound and the corner when it cannot meet its bound.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - Rule
   * - Diodes
     - M1 and each unit of M2 get the fewest 10 um fingers at L = 1 um that keep gm/ID above 20 per volt at every corner, at the currents that the core equations give there. M3 is sized the same way at every length of the tables, and it takes the length whose VGS moves least over the five process sections at 27 C.
   * - R1
     - R1 carries the difference of the pair VGS from the tables at 1 uA, drawn as 13 rppd segments.
   * - R2 and divider
     - R2 sets dVBG/dT to zero at 27 C at mos_tt, from the parabola through the table temperatures, with the temperature laws of rppd and of the divider's resistor, rhigh in specs/bandgap.py, from the calibration runs and the divider load in the node equation I = I3 + VBG / (R3 + R4). The divider takes a tenth of the branch current.
   * - Divider ratio
     - R3 and R4 are the segment counts that centre VREF on the middle of the highest and lowest VREF predicted at the seven locked corners at 27 C. The totals tried lie at most 8 segments and at most 5 % from the count at the divider's share, so that its current stays within about 5 % of a tenth.
   * - Mirrors and amplifier
     - The mirror, sink and pair units are set by their gm/ID at 1 uA. The PMOS cascode diode is the narrowest fraction of the mirror unit, and the NMOS stack the fewest sink units, that keep every cascoded device saturated with 50 mV to spare at every corner. The DC gain is the gm of the pair times the resistance at GATE, where the two cascoded sides stand in parallel with the drain-to-bulk conductance of MNC1 and MPC1. It must reach 56 dB and the output range must cover the gate line at every corner.
   * - Start-up
     - RSU carries 0.5 uA at 3.3 V, and MSD copies the M3 current with enough fingers that it releases at 0.4 of that current at mos_tt. The release fraction must stay below 0.8 at every corner.
   * - CC
     - 5 pF of cmim in square units of at most 40 um a side.

3 Sized devices
===============

.. generated by seawall record: begin devices

The devices below are those of the sizing of commit 86bb509, written by ``make all``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 14 12 24

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers or units
   * - M1
     - sg13_hv_nmos
     - 50
     - 1
     - 5 fingers
   * - each unit of M2
     - sg13_hv_nmos
     - 50
     - 0.6
     - 5 fingers, M2 8 units
   * - M3
     - sg13_hv_nmos
     - 130
     - 2
     - 13 fingers
   * - MP, MC, MPT, MCT, MPL, MPC, MPB, MCB2
     - sg13_hv_pmos
     - 16.35
     - 4
     - 2 fingers, MPT and MCT 2 units each
   * - MBP
     - sg13_hv_pmos
     - 1.35
     - 4
     - 1 finger
   * - MI1, MI2
     - sg13_hv_pmos
     - 40.9
     - 4
     - 5 fingers
   * - MN, MNC, MNB, MNS, MNCB2
     - sg13_hv_nmos
     - 3.55
     - 8
     - 1 finger, MN1 and MN2 2 units each
   * - MNCB1
     - sg13_hv_nmos
     - 7.1
     - 8
     - 2 fingers
   * - MSD
     - sg13_hv_nmos
     - 180
     - 2
     - 18 fingers
   * - MSU
     - sg13_hv_nmos
     - 1
     - 8
     - 1 finger

.. generated by seawall record: end devices

.. generated by seawall record: begin resistors

The resistors and the capacitor of the sizing of commit 86bb509 are given in the table below, each at res_typ or cap_typ and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Element
     - Unit
     - Count
     - Value
   * - R1
     - rppd 1 um x 20.31 um
     - 13
     - 68.7 kOhm
   * - R2
     - same unit
     - 73
     - 386.0 kOhm
   * - R3, R4
     - rhigh 0.5 um x 50 um
     - 31, 22
     - 5.03 MOhm, 3.57 MOhm
   * - RSU
     - rhigh 0.5 um x 50 um
     - 41
     - 6.65 MOhm
   * - CC
     - cap_cmim 33.35 um x 33.35 um
     - 3
     - 5.0 pF

.. generated by seawall record: end resistors

4 Predictions at the locked corners
===================================

The sizing writes its predictions for each corner to sizing.json.

.. generated by seawall record: begin predictions

The predictions of the sizing of commit 86bb509 are listed below, each at the corner's own temperature and supply, VREF also at 27 C for the vref row.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 12 14 10 10

   * - Corner
     - VREF at 27 C (mV)
     - VREF (mV)
     - Branch (uA)
     - Gain (dB)
     - Gate line in range (V)
     - Release
     - IDD (uA)
   * - tt
     - 350.77
     - 350.77
     - 1.00
     - 102.2
     - 0.98 < 2.54 < 2.89
     - 0.33
     - 10.5
   * - ss_cold
     - 348.27
     - 348.70
     - 0.63
     - 108.6
     - 0.98 < 1.85 < 2.40
     - 0.27
     - 6.6
   * - ff_hot
     - 349.17
     - 349.56
     - 1.57
     - 80.9
     - 1.01 < 2.95 < 3.02
     - 0.41
     - 16.5
   * - ss_cold_resbcs
     - 347.24
     - 347.22
     - 0.77
     - 109.0
     - 1.01 < 1.84 < 2.38
     - 0.39
     - 8.2
   * - ff_hot_reswcs
     - 350.47
     - 351.25
     - 1.28
     - 79.0
     - 0.95 < 2.97 < 3.06
     - 0.29
     - 13.3
   * - sf
     - 349.64
     - 349.64
     - 0.94
     - 102.0
     - 0.99 < 2.57 < 2.90
     - 0.35
     - 9.9
   * - fs
     - 350.57
     - 350.57
     - 1.05
     - 102.3
     - 0.96 < 2.51 < 2.88
     - 0.31
     - 11.0

The least gm/ID of the core diodes is 20.03 per volt, that of M1 at ff_hot. VREF at 27 C spans 3.54 mV over the seven locked corners, from 347.24 mV at ss_cold_resbcs to 350.77 mV at tt, around a centre of 349.01 mV, and every corner lies inside the window of the vref row, 330 mV to 370 mV. At 27 C and 3.3 V the crossings give ff with res wcs 350.47 mV and ss with res bcs 347.24 mV. The residual slope of VBG at mos_tt and 27 C is +5.2 uV/K after R2 is rounded to a whole count.

.. generated by seawall record: end predictions

The Gain column counts the current that impact ionisation drives from the drain of each output cascode into the substrate. At ff_hot and ff_hot_reswcs MNC1 holds most of the supply across it, and that current leaves GATE without passing through the cascode. The tables hold this current only within ID, so the sizing runs MNC1 and MPC1 alone at their bias at each corner, drives the drain at 1 Hz and sets the real part of the bulk current in parallel with GATE.

tests/test_amplifier.py holds the gain at each locked corner within 3 dB of ngspice, with the loop broken at the pair gates and the gates of MPT, MPB1 and MPB2 held at the closed-loop gate line. The prediction counts the drain-to-bulk current of the output cascodes. The table below gives it against that run on the build of commit 86bb509.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Predicted (dB)
     - Held bias (dB)
   * - tt
     - 102.23
     - 104.20
   * - ss_cold
     - 108.60
     - 110.83
   * - ff_hot
     - 80.92
     - 82.86
   * - ss_cold_resbcs
     - 108.95
     - 110.49
   * - ff_hot_reswcs
     - 78.98
     - 80.34
   * - sf
     - 102.00
     - 103.80
   * - fs
     - 102.33
     - 104.44

The prediction lies between 1.4 dB and 2.2 dB below the run at every corner, inside the 3 dB that the test allows for the interpolation of the tables between their VDS rows, 0.2 V apart.

With the bias lines left on GATE, MPT, MPB1 and MPB2 feed GATE back in phase and cancel nearly all of its conductance, so the gain in place reads 139 dB at tt and says little of the amplifier. At ss_cold_resbcs they cancel more than all of it, and GATE follows the input in phase, 0.42 rad at 1 mHz against pi in the held runs. The test therefore also holds the phase of each held run within 0.1 rad of pi.

5 Predicted against simulated VREF
==================================

``make check`` runs the emitted netlist of the cell closed loop in ngspice at each locked corner, starting itself, and holds the predictions to 2 mV of VREF and 10 % of IDD.

.. generated by seawall record: begin closed-loop

The table below gives the run of ``make check`` on the build of commit 86bb509.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Predicted VREF at 27 C (mV)
     - Simulated VREF at 27 C (mV)
     - Predicted IDD (uA)
     - Simulated IDD (uA)
   * - tt
     - 350.77
     - 350.41
     - 10.50
     - 10.54
   * - ss_cold
     - 348.27
     - 348.11
     - 6.57
     - 6.58
   * - ff_hot
     - 349.17
     - 349.01
     - 16.55
     - 16.65
   * - ss_cold_resbcs
     - 347.24
     - 346.82
     - 8.19
     - 8.21
   * - ff_hot_reswcs
     - 350.47
     - 350.16
     - 13.32
     - 13.40
   * - sf
     - 349.64
     - 349.24
     - 9.92
     - 9.96
   * - fs
     - 350.57
     - 350.28
     - 11.03
     - 11.07

The prediction less the simulated VREF runs from +0.16 mV at ss_cold to +0.41 mV at ss_cold_resbcs.

.. generated by seawall record: end closed-loop

These are operating points of the schematic without mismatch, not the sign-off benches, which sections 10 and 11 report.

6 Operating-point check
=======================

The same command holds every predicted ID and gm within 10 % of an ngspice operating point at mos_tt, 27 C and 3.3 V, with the gate line held by a source at the predicted VDD minus the VSG of MP1 in place of the amplifier. Devices predicted in saturation are held on ID and gm. The start-up sense MSD sits in triode by design and is held on ID alone, because its gm is no design figure. The switch MSU is predicted off and must carry less than 1 nA. The dummies are tied off and not compared.

.. generated by seawall record: begin operating-point

The operating point of ``make check`` on the build of commit 86bb509 is summed up in the table below, each miss being the prediction over the simulated figure less one.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - devices within 10 % of ngspice
     - 42 of 42
   * - largest miss in ID, in saturation
     - MPC1, -3.8 %
   * - largest miss in gm, in saturation
     - MBP, -3.9 %
   * - MSD in triode, ID predicted and simulated
     - 0.496 uA and 0.494 uA
   * - MSU off, simulated ID
     - 4 fA

.. generated by seawall record: end operating-point

7 Symbolic model
================

seawall.symbolic writes VREF and dVREF/dT as sympy expressions. The branch current is n UT ln N / R1(T), each resistor follows a quadratic temperature law from the calibration runs, VGS3 is expanded to first order in temperature and in the M3 current, and the node equation at VBG carries the divider load. The sizing writes the figures of the model at tt and ff_hot, expanded at each corner's temperature. ``make check`` evaluates the model and holds it within 2 mV of the closed-loop run.

.. generated by seawall record: begin symbolic

The results of ``make check`` on the build of commit 86bb509 are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Symbolic VREF (mV)
     - Simulated VREF (mV)
     - Symbolic dVREF/dT (uV/K)
   * - tt
     - 350.77
     - 350.41
     - -13.5
   * - ff_hot
     - 349.56
     - 349.86
     - +21.2

.. generated by seawall record: end symbolic

The model is evaluated only where its laws hold. It refuses a diode ratio of 1 or less, a divider fraction k of 1 or more, a negative g3, a resistance, current, slope factor or divider fraction that is not above zero, a parameter that is not a finite number, a temperature at or below -273.15 C, and temperature coefficients that take a resistance or the slope factor to zero or below at the temperature asked. Each refusal names the parameter.

8 Benches on the schematic
==========================

The benches under benches/bandgap/ each instantiate the cell ``bandgap``, feed it from the corner supply and print their figures in the units of the locked rows. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Bench
     - Figures
     - Condition
   * - dc
     - vref_mv, idd_ua
     - operating point at the corner, at 27 C for the vref row and at 3.6 V for the idd row
   * - temp
     - drift_mv
     - span of VREF over a DC sweep from -40 C to 120 C in steps of 5 C
   * - line
     - line_mv
     - span of VREF over a DC sweep of VDD from 2.7 V to 3.6 V in steps of 50 mV
   * - ac
     - psrr_db, psrr_1meg_db
     - least PSRR of VREF from 1 Hz to 10 kHz, and PSRR at 1 MHz
   * - tran
     - settle_us
     - VDD ramped from 0 V in 1 us, settling into 1 % of the working operating point found with a nodeset on the gate line, the stop time of 100 us when VREF never settles
   * - ripple
     - excursion_mv
     - peak-to-peak VREF against ground from 200 ns to 600 ns while 16 sg13g2_buf_4 of the kit toggle at 100 MHz from their own 1.2 V supply and return through the bandgap's ground pin, which reaches ground through 2 ohm
   * - step
     - overshoot_pct
     - overshoot of VB - VA after a 5 nA step into the gate line, in per cent of its step

``signoff run`` holds every row on the netlist that the R and C extraction of the layout gives, and sections 10 and 11 give its figures. On the schematic the benches run only while designing, by ``signoff sim signoff/bandgap.toml BENCH --schematic``, whose figures are not kept here. The closed loop of ``make check`` stands for the schematic in sections 5 and 10.

The temp bench runs at a reltol of 1e-5, as the decks of the Verilog-A model do. Set against the default reltol of 1e-3 with ``signoff sim signoff/bandgap.toml temp --corner tt``, on the schematic and on Magic's extraction, the tight setting moved the drift by less than the resolution of the row and took no measurable extra time. The largest step between two points 5 C apart lies at -40 C in every such run and follows the slope of VREF, not the solver.

9 Layout
========

The cell ``bandgap`` is laid out whole from SG13_dev PCells by the floorplan of src/seawall/layout/block.py, which KLayout runs. It places the core cell ``bandgap_core`` as a subcell and draws every other device as single-finger units, so that a device of two fingers is two units side by side. The rows and columns of the floorplan are listed in the table below, from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Place
     - Contents
   * - left column
     - the core with its ptap ring on VSS around the diode array and its resistors, then a row of NMOS sinks, cascodes, biases and the start-up switch MSU, and inside an ntap ring on VDD two PMOS rows, the mirrors on the gate line below and the cascodes on VCP with the load row of MPL1, MPL2 and MBP beside them, each device's two units mirrored about the middle of its row between end dummies
   * - over the PMOS rows
     - the three MIM units of CC, whose plates reach the GATE and VDD columns of the left bus on Metal5 straps
   * - between the columns
     - two buses of Metal4 columns, one a net, the left one for the left column and the right one for the right column, joined above both columns by bridge tracks for the nets that both use
   * - right column
     - the divider R3, R4 in one bank of unit rhigh segments with a dummy at each end, the start-up pull-up of rhigh segments with its dummies, a row of the units of the start-up sense MSD, and the input pair as MI1 MI2 MI2 MI1 with a dummy at each end in its own n-well tied to TAIL

Each row has a channel of Metal3 tracks above it, one a net, and every terminal reaches its track on a Metal2 stub. The columns of each bus follow the supply side first, then VSS, then the ground side, and the nodes of high impedance (VA, VB, NCTAT, VBG, VREF and the divider junctions) last, so that VSS shields them from VDD. An earlier floorplan set the columns in the order of their names, and a run of ``signoff`` on it gave a lower PSRR at 10 kHz and a much lower one at 1 MHz. The ports VDD, VSS and VREF are labelled on the pin and the text datatype of their Metal4 columns, and GATE, VBG, VA and VB are labelled beside them on the drawing datatype for probing, so that they make no ports. Every end dummy of a row or bank is an instance of the cell's instance list, MDS, MDE, MDI, MDP, MDC and MDL for the MOS rows, RD4 for the divider banks and RDSU for the pull-up, and the floorplan draws each from there and refuses a dummy that is missing or not shorted to its bulk net. The netlist therefore holds every dummy that the layout draws beside the core, and both sides hold the same devices, as the lvs row of the table below counts. The core reaches the start-up sense in the right column through its CTAT node, which its drop runs up to the top edge of the core without a port.

The placement pieces in src/seawall/layout/pieces.py serve any block: a single-finger MOS unit with its gate brought up, a row of units with end dummies and a bulk tap, a bank of unit resistor segments in columns strapped end to end, the channel of tracks and the bus of columns.

.. generated by seawall record: begin layout-checks

The checks of the sign-off run at commit 86bb509 and the guard ring of ``make check`` gave the figures of the table below for both cells.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Check
     - bandgap
     - bandgap_core
   * - drc
     - no violation
     - no violation
   * - lvs
     - 261 devices and 3 ports match
     - 116 devices and 4 ports match
   * - pex
     - 2475 fF and 2636 resistors of wiring
     - 254.2 fF and 12956 resistors of wiring
   * - lef
     - 316.52 by 185.24 um, 3 pins, 0 pieces of metal under no PIN or OBS
     - 181.6 by 96.58 um, 4 pins, 0 pieces of metal under no PIN or OBS
   * - guard ring (``make check``)
     - closed ptap ring on VSS around the 28 diode cells
     - closed ptap ring on VSS around the 28 diode cells

The bounding box of the block is 58,632 um2 against at most 40,000 um2 of the stretch row area, so the block misses it and stays listed.

.. generated by seawall record: end layout-checks

``seawall area bandgap`` measures the groups of the floorplan on the GDS. The layout writer records the outline of every piece that it draws under its group in build/bandgap/bandgap.groups.json, and the command takes the union of each group's outlines inside the bounding box of the cell. A piece that lies over another group counts once, for the group drawn first in the order of the table below, so CC over the PMOS rows counts as the rows, and the area that no group covers is empty. ``make area`` writes the table into this record.

.. generated by seawall area: begin

The table below gives the area of each group of the cell ``bandgap`` at commit 86bb509, measured by ``seawall area`` on its GDS of 316.52 um by 185.24 um, 58,632 um2. A box shared by two groups counts once, under the group listed first.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Group
     - Area (um2)
     - Share
   * - Core cell
     - 17,539
     - 29.9%
   * - Divider R3 and R4
     - 4,472
     - 7.6%
   * - Mirror and amplifier rows
     - 9,124
     - 15.6%
   * - Start-up pull-up and sense
     - 4,422
     - 7.5%
   * - CC
     - 0
     - 0.0%
   * - Wiring channels and buses
     - 10,195
     - 17.4%
   * - Empty
     - 12,879
     - 22.0%

.. generated by seawall area: end

The core is the largest group. Its rppd chains of R1 and R2 run along the bottom of the cell and set its width of 182 um, while the diode array and the row of M3 leave empty space at its right end. The wiring channels and the two buses take the next share, and most of the empty area lies above the right column and beside the core, where the height of the left column and the width of the core leave it.

10 Rows after extraction
========================

Every row is held by ``signoff run`` on the netlist that the R and C extraction of the layout gives, and VREF is the row that the closed loop of ``make check`` also runs on the schematic.

.. generated by seawall record: begin after-extraction

The table below sets VREF at 27 C that the sizing predicts and that the closed loop of ``make check`` gives on the schematic beside the dc bench of the sign-off run at commit 86bb509, which runs on the netlist that the R and C extraction of the layout gives.

.. list-table::
   :header-rows: 1
   :widths: 20 18 22 22 18

   * - Corner
     - Predicted (mV)
     - Schematic, closed loop (mV)
     - Extraction, dc bench (mV)
     - Extraction less schematic (mV)
   * - tt
     - 350.77
     - 350.41
     - 350.62
     - +0.21
   * - ss_cold
     - 348.27
     - 348.11
     - 348.28
     - +0.17
   * - ff_hot
     - 349.17
     - 349.01
     - 349.27
     - +0.26
   * - ss_cold_resbcs
     - 347.24
     - 346.82
     - 347.03
     - +0.20
   * - ff_hot_reswcs
     - 350.47
     - 350.16
     - 350.37
     - +0.21
   * - sf
     - 349.64
     - 349.24
     - 349.44
     - +0.20
   * - fs
     - 350.57
     - 350.28
     - 350.50
     - +0.22

The dc bench after extraction less the closed loop on the schematic runs from +0.17 mV at ss_cold to +0.26 mV at ff_hot.

.. generated by seawall record: end after-extraction

The extraction adds the wiring capacitance, whose coupling to VDD section 9 describes, and the resistance of the straps. Its cost in PSRR and start-up time shows only against runs of the benches on the schematic, which the sign-off run does not make.

11 Rows at seven corners
========================

The locked limits hold seven corners. Among them ss_cold_resbcs and ff_hot_reswcs set the resistor section against the transistor section at the temperature extremes, and the divider is centred over all seven (section 4).

.. generated by seawall record: begin corner-rows

The table below gives the figures of the sign-off run at commit 86bb509 at every locked corner, each on the netlist that the R and C extraction of the layout gives.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Row and limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_resbcs
     - ff_hot_reswcs
     - sf
     - fs
   * - vref, 330 mV to 370 mV
     - 350.62
     - 348.28
     - 349.27
     - 347.03
     - 350.37
     - 349.44
     - 350.50
   * - drift, at most 12 mV
     - 1.17
     - 3.70
     - 2.59
     - 3.75
     - 2.90
     - 2.33
     - 1.39
   * - line, at most 5 mV
     - 0.010
     - 0.005
     - 0.014
     - 0.004
     - 0.022
     - 0.008
     - 0.011
   * - psrr, at least 50 dB
     - 63.0
     - 61.3
     - 64.3
     - 62.8
     - 62.7
     - 62.6
     - 63.3
   * - idd, at most 30 uA
     - 10.58
     - 6.68
     - 16.64
     - 8.37
     - 13.39
     - 10.00
     - 11.12
   * - startup, at most 50 us
     - 4.64
     - 6.53
     - 3.50
     - 5.02
     - 4.30
     - 4.71
     - 4.55
   * - psrr_1meg, at least 30 dB (stretch)
     - 42.1
     - 49.0
     - 36.8
     - 42.2
     - 40.9
     - 42.4
     - 41.9
   * - digital_noise, at most 5 mV (stretch)
     - 1.39
     - 1.24
     - 1.24
     - 1.25
     - 1.23
     - 1.27
     - 1.24
   * - loop_overshoot, at most 28 %
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0

.. generated by seawall record: end corner-rows

.. generated by seawall record: begin worst-rows

The worst value of each row over the locked corners in the sign-off run at commit 86bb509 is given in the table below with the corner where it falls and its margin to the limit.

.. list-table::
   :header-rows: 1
   :widths: 24 20 16 16 14 10

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
     - Status
   * - vref
     - 330 mV to 370 mV
     - 347.03 mV
     - ss_cold_resbcs
     - 17.03 mV
     - met
   * - drift
     - at most 12 mV
     - 3.75 mV
     - ss_cold_resbcs
     - 8.25 mV
     - met
   * - line
     - at most 5 mV
     - 0.022 mV
     - ff_hot_reswcs
     - 4.978 mV
     - met
   * - psrr
     - at least 50 dB
     - 61.3 dB
     - ss_cold
     - 11.3 dB
     - met
   * - idd
     - at most 30 uA
     - 16.64 uA
     - ff_hot
     - 13.36 uA
     - met
   * - startup
     - at most 50 us
     - 6.53 us
     - ss_cold
     - 43.47 us
     - met
   * - psrr_1meg (stretch)
     - at least 30 dB
     - 36.8 dB
     - ff_hot
     - 6.8 dB
     - met
   * - digital_noise (stretch)
     - at most 5 mV
     - 1.39 mV
     - tt
     - 3.61 mV
     - met
   * - loop_overshoot
     - at most 28 %
     - 0.0 %
     - fs
     - 28.0 %
     - met

Every binding row is met at all the locked corners. The mismatch stretch row gives a sigma of VREF of 4.6 mV over its 30 samples at tt, against at most 10 mV, and the run ends PASS.

.. generated by seawall record: end worst-rows

The sign-off run builds each planted fault in a copy of its own and counts it as caught when the row that the fault names fails. Of the faults, diode_ratio_one draws M2 as one unit, startup_device_open leaves the drain of MSU unconnected in the layout, and loop_mirror_capacitor plants a capacitor on the load mirror.

.. generated by seawall record: begin faults

The planted faults of the sign-off run at commit 86bb509 are given in the table below, each with the row that signoff holds it by.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Fault
     - Status
     - Result
   * - diode_ratio_one
     - caught
     - spec:drift: 79.77738 mV (at most 12) at ss_cold; 7 values from 59.497 to 79.777, 7 outside
   * - loop_mirror_capacitor
     - caught
     - spec:loop_overshoot: 38.93924 % (at most 28) at ff_hot_reswcs; 7 values from 34.8 to 38.939, 7 outside
   * - startup_device_open
     - caught
     - spec:startup: 100 us (at most 50) at tt; 7 values from 100 to 100, 7 outside

.. generated by seawall record: end faults

12 KLayout extraction
=====================

``make extract`` extracts R and C of both laid-out cells with the 2.5D engine of klayout-pex 0.11.1, with the MIM capacitors kept as devices, and converts each netlist into build/bandgap/CELL.kpex.spice. The sign-off run of CI simulates the KLayout extraction of bandgap_core and Magic's extraction of bandgap, so Magic's netlist of the core is not in that run.

.. generated by seawall record: begin netlists

The table below counts and sums the netlists of ``make extract`` on the build of commit 86bb509 beside Magic's netlist of the whole block from the sign-off run of that commit.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - bandgap_core, klayout-pex
     - bandgap, klayout-pex
     - bandgap, Magic
   * - devices
     - 252
     - 440
     - 440
   * - resistors
     - 12,956
     - 22,201
     - 2,822
   * - capacitors
     - 9,576
     - 29,060
     - 2,402
   * - sum of capacitance
     - 254 fF
     - 1,548 fF
     - 2,475 fF

klayout-pex finds 63 % of the capacitance that Magic finds in the whole block.

.. generated by seawall record: end netlists

``signoff`` takes the KLayout extraction of bandgap_core, and signoff/bandgap.toml names it there. It refused that of bandgap while the divider was drawn in rppd, when the wiring capacitance of klayout-pex lay under half of what Magic found. With the divider in rhigh the two lie closer, and ``signoff`` takes the KLayout extraction of the whole block as well, as the run at the end of this section shows.

klayout-pex names only the nets that carry a text label, and Magic's netlist in the run names each net after the schematic, so the labelled nets are the ones that the two can be set against without pairing their nodes by hand.

.. generated by seawall record: begin nets

The nets that both extractions of the whole block name are listed in the table below for the build and the sign-off run of commit 86bb509, VSS aside, each with the sum of every capacitor on any of its nodes.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - klayout-pex (fF)
     - Magic (fF)
     - Magic over klayout-pex
   * - VDD
     - 268.2
     - 349.4
     - 1.30
   * - GATE
     - 154.4
     - 200.1
     - 1.30
   * - VBG
     - 105.2
     - 112.4
     - 1.07
   * - VB
     - 107.8
     - 128.2
     - 1.19
   * - VA
     - 99.9
     - 125.3
     - 1.25
   * - VREF
     - 25.8
     - 27.8
     - 1.08

Magic gives these nets from 1.07 times (VBG) to 1.30 times (VDD) the capacitance that klayout-pex gives them, against 1.60 times over the whole block.

.. generated by seawall record: end nets

The named nets alone do not make the factor of the whole block, and the gap lies in the poly resistors. Magic gives each junction of two segments of R1, R2, the divider and the pull-up two nodes of a few fF each, while klayout-pex gives each junction well under one fF. A hand calculation with the kit's poly values of Magic's extraction rules, 87.4 aF/um2 over the area and 44.5 aF/um along the edge, gives 6.7 fF for two half-segments of 0.5 um x 50 um, close to what Magic gives a junction, so Magic counts the resistor body as wiring. The kit's rppd model already holds that body capacitance to its bulk, about 2.4 fF at each end of a 50 um segment from its ca and cp, so Magic's netlist holds it twice. klayout-pex leaves the body to the model and counts the Metal1 strap. The divider in rhigh has 53 segments, where one of rppd needed 323, which took most of those junctions out of the block.

``make kpex-corners`` runs the closed loop of ``make check`` on the KLayout netlist of the whole block at every locked corner in CI, where the rows are judged on Magic's extraction, and writes build/bandgap/kpex_corners.json.

.. generated by seawall record: begin extracted-corners

The closed loop of ``make kpex-corners`` on the build of commit 86bb509 is set beside the dc bench on Magic's extraction in the sign-off run of that commit in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - VREF at 27 C, KLayout (mV)
     - VREF at 27 C, Magic (mV)
     - VREF at the corner, KLayout (mV)
     - IDD at the corner, KLayout (uA)
   * - tt
     - 350.69
     - 350.62
     - 350.69
     - 10.53
   * - ss_cold
     - 348.34
     - 348.28
     - 348.41
     - 6.58
   * - ff_hot
     - 349.35
     - 349.27
     - 350.26
     - 16.63
   * - ss_cold_resbcs
     - 347.09
     - 347.03
     - 347.07
     - 8.20
   * - ff_hot_reswcs
     - 350.44
     - 350.37
     - 351.65
     - 13.38
   * - sf
     - 349.51
     - 349.44
     - 349.51
     - 9.95
   * - fs
     - 350.57
     - 350.50
     - 350.57
     - 11.06

VREF at 27 C on the KLayout netlist less that on Magic's runs from +0.06 mV at ss_cold to +0.08 mV at ff_hot, and on the KLayout netlist it stays inside the window of the vref row at every corner.

.. generated by seawall record: end extracted-corners

A whole ``signoff run`` of attempt 3 of section 18, commit 47fe753, was made with build/bandgap/bandgap.kpex.spice named as the extraction of bandgap in a copy of signoff/bandgap.toml, and with bandgap among the cells that the planted faults extract again. ``signoff`` took it. Its pex check passed on 1553 fF and 22,216 resistors of wiring, against 2508 fF and 2,646 resistors in Magic's netlist of the same layout. The worst figure of each row on both netlists, from that run and from the run of attempt 3 on Magic's extraction, is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Row
     - Magic's extraction
     - KLayout extraction
   * - vref
     - 347.65 mV, ss_cold_resbcs
     - 347.72 mV, ss_cold_resbcs
   * - drift
     - 3.41 mV, ff_hot_reswcs
     - 3.42 mV, ff_hot_reswcs
   * - line
     - 0.022 mV, ff_hot_reswcs
     - 0.024 mV, ff_hot_reswcs
   * - psrr
     - 61.2 dB, ss_cold
     - 62.1 dB, ss_cold
   * - idd
     - 16.64 uA, ff_hot at 3.6 V
     - 16.63 uA, ff_hot at 3.6 V
   * - startup
     - 6.82 us, ss_cold
     - 7.20 us, ss_cold
   * - loop_overshoot
     - 0.0 %, ff_hot
     - 0.0 %, sf
   * - psrr_1meg, stretch
     - 38.1 dB, ff_hot
     - 39.2 dB, ff_hot
   * - mismatch, stretch
     - 5.06 mV, 30 samples at tt
     - 5.39 mV, 30 samples at tt
   * - digital_noise, stretch
     - 1.40 mV, tt
     - 1.40 mV, tt

Every binding row is met on the KLayout netlist at the seven locked corners, and the worst figures of the two netlists lie within 0.07 mV of VREF, 0.01 mV of drift and 0.4 us of start-up of each other. Two results of the run keep the configuration of CI on Magic's extraction of bandgap. The ripple bench took 880 s to 1,070 s a corner on the KLayout netlist against about 145 s on Magic's, and the whole run 5,067 s against 899 s on two cores, which would take CI past its hour. And ``signoff`` refused the KLayout netlist of the planted fault startup_device_open as not an extraction of the cell, since the open drain of MSU leaves 26 nets in the layout against 25 in the schematic, so that fault gave no value instead of failing its row, while on Magic's extraction of the same faulted layout it fails the row. seawall:klayout_extraction stays in signoff/pending with a reason that starts with tool:, for that refusal.

13 Sensitivities of VREF
========================

The sizing writes the sensitivities of VREF at tt and 27 C to sizing.json, taken from the sympy model of section 7 with the figures of the tables. tests/test_sensitivities.py holds each against a dc run of the emitted netlist at tt, closed loop, in which that one quantity is moved by an ideal element that stays in the test deck.

.. generated by seawall record: begin sensitivities

The sensitivities of VREF at tt and 27 C that the sizing of commit 86bb509 writes are given in the table below, each with the change of VREF that it predicts for the step of the moved dc run.

.. list-table::
   :header-rows: 1
   :widths: 34 24 20 22

   * - Quantity
     - Sensitivity
     - Step
     - Predicted (mV)
   * - threshold of M3
     - 0.395 V/V
     - +1 mV
     - +0.395
   * - sheet of R1 and R2, through the branch current
     - -37.6 mV per unit
     - +2 % of R1 and R2
     - -0.751
   * - sheet of R3 and R4, through the divider load
     - +16.6 mV per unit
     - +2 % of R3 and R4
     - +0.332
   * - pair difference, n0
     - +137.1 mV per unit
     -
     -
   * - amplifier offset across R1
     - 2.549 V/V
     - +1 mV
     - +2.549

.. generated by seawall record: end sensitivities

With M2 shorter than M1 the figure n0, the pair difference over UT ln N, holds the threshold difference of the two as well as the slope factor. It enters only through the voltage n0 UT ln N across R1, so an offset across R1 is a change of n0 by the offset over UT ln N, and the offset run checks the term of n0 as well. The sheet through the branch current is checked with a series resistor of 2 % at the top of R1 and R2, which keeps the ratio of the two, and the divider load with 2 % on R3 and R4, which keeps the divider ratio.

The spread of VREF at 27 C between the two locked corners of highest and lowest VREF is made up in the sympy model. Each line of the table below sets one group of figures of the low corner to those of the high corner alone. The threshold of M3 is taken as its VGS at the low corner's current, so that the share of the current stays with the resistors.

.. generated by seawall record: begin spread

The spread of 3.54 mV between tt (350.77 mV) and ss_cold_resbcs (347.24 mV) at 27 C in the sizing of commit 86bb509 is made up as in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Step from ss_cold_resbcs to tt
     - Share of the spread (mV)
   * - threshold of M3
     - -43.5 mV of VGS3
     - -17.04
   * - sheet of R1 and R2, through the branch current
     - sheet 1.109 times as large
     - -4.22
   * - sheet of R3 and R4, through the divider load
     - sheet 1.332 times as large
     - +5.02
   * - pair difference, n0
     - +0.143
     - +19.81
   * - sum
     -
     - +3.56

The sum exceeds the spread of the model by 0.02 mV, the part that the groups share.

.. generated by seawall record: end spread

Recentring the divider moves every corner alike and cannot shrink the spread, which is therefore set by how closely the pair difference cancels the threshold of M3. Section 14 traces how the lengths of the pair were chosen to that end.


14 Attempts on the spread of VREF
=================================

With the units of M2 as long as M1, the threshold of M3 made 39.49 mV of the spread of 44.93 mV between ss_cold_resbcs and ff_hot_reswcs, by the method of section 13, and recentring could not help. Three design changes that keep the topology of section 1 were therefore built through the sizing, each by one field of specs/bandgap.py on the tool of commit 22dfc2e, with ``make all`` in a copy of its own. Each was measured on two cores of its own by ``signoff sim signoff/bandgap.toml dc temp tran --schematic -j 2`` on the schematic and by ``signoff run signoff/bandgap.toml -j 2`` on the R and C extraction of its layout. The attempts are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Attempt
     - Change
     - Aim
   * - 1
     - divider_share 0.1 to 0.2
     - The divider load takes back part of the resistor term through the branch current (section 13), so a larger share should take back more.
   * - 2
     - large_length 1 um to 0.45 um
     - The pair difference across R1 holds the threshold difference of M1 and M2. A short M2, whose threshold moves more over the process sections, makes the PTAT term fall at the slow corners where VGS3 rises.
   * - 3
     - large_length 1 um to 0.6 um
     - The same as attempt 2 at the next length of the tables, where the predicted spread is smallest.

The predicted VREF of the sizing, the dc bench on the schematic and the dc bench after extraction are set out at each locked corner in the table below, all at 27 C and in mV. The design before the attempts is the one with equal lengths, whose figures come from ``.ci/run`` at commit 1fbfd18.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 10 12 12 10 10

   * - Design
     - Source
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_resbcs
     - ff_hot_reswcs
     - sf
     - fs
   * - before
     - extraction
     - 350.33
     - 368.41
     - 331.47
     - 372.46
     - 327.53
     - 360.30
     - 339.84
   * - 1
     - predicted
     - 350.48
     - 368.75
     - 331.28
     - 372.81
     - 327.51
     - 360.58
     - 339.87
   * - 
     - schematic
     - 350.18
     - 368.48
     - 331.10
     - 372.45
     - 327.23
     - 360.24
     - 339.60
   * - 
     - extraction
     - 350.48
     - 368.74
     - 331.43
     - 372.78
     - 327.50
     - 360.54
     - 339.89
   * - 2
     - predicted
     - 352.38
     - 313.22
     - 386.95
     - 316.07
     - 383.81
     - 333.65
     - 368.83
   * - 
     - schematic
     - 352.06
     - 313.10
     - 386.61
     - 315.88
     - 383.64
     - 333.34
     - 368.59
   * - 
     - extraction
     - 352.29
     - 313.26
     - 386.93
     - 316.08
     - 383.90
     - 333.55
     - 368.85
   * - 3
     - predicted
     - 351.23
     - 348.10
     - 351.55
     - 352.46
     - 347.53
     - 350.80
     - 350.33
   * - 
     - schematic
     - 350.87
     - 347.95
     - 351.38
     - 352.06
     - 347.23
     - 350.41
     - 350.04
   * - 
     - extraction
     - 351.17
     - 348.19
     - 351.75
     - 352.35
     - 347.53
     - 350.69
     - 350.35

The other rows after extraction are given in the table below as the worst value over the seven corners, with the area of the whole cell that signoff measures.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 14 12 12 12

   * - Design
     - VREF spread (mV)
     - drift (mV)
     - psrr (dB)
     - idd (uA)
     - startup (us)
     - mismatch (mV)
     - area (um2)
   * - before
     - 44.93
     - 2.50
     - 62.2
     - 15.79
     - 9.60
     - 6.54
     - 104,111
   * - 1
     - 45.28
     - 4.04
     - 63.0
     - 15.79
     - 6.25
     - 6.85
     - 96,662
   * - 2
     - 73.67
     - 9.46
     - 59.5
     - 16.74
     - 14.93
     - 6.80
     - 134,964
   * - 3
     - 4.82
     - 4.28
     - 59.5
     - 16.65
     - 9.85
     - 7.56
     - 114,633

Attempt 1 was dropped. The larger divider current lowers R2 and raises the divider ratio from 0.458 to 0.485, and the threshold term grows with the ratio by as much as the resistor term shrinks, so the spread stayed at 45.3 mV. The sensitivities of section 13 hold the sizing fixed and could not show this.

Attempt 2 was dropped. The short M2 overturns the spread, which reaches 73.7 mV with VREF low at the slow corners and high at the fast ones, and it costs drift, start-up time and area. In its run signoff also refused the KLayout extraction of bandgap_core, whose 265.7 fF of wiring lay under half of the 633.1 fF that Magic found, so that attempt was measured on Magic's extraction alone.

Attempt 3 is the design. VREF lies between 347.53 mV and 352.35 mV after extraction at all seven corners, 17.5 mV inside either limit, and every other row is met. The price is 1.8 mV more drift, 2.7 dB less PSRR and 10,522 um2 more area, since R2 grows from 53 to 67 segments and the divider from 306 to 323. The sizing predicted each corner within 0.4 mV of the schematic.

The spread of 4.93 mV that the sympy model gives for the design is made up as in the table below, by the method of section 13. With M2 shorter than M1 the figure n0, the pair difference over UT ln N, holds the threshold difference of the two as well as the slope factor.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Step from ff_hot_reswcs to ss_cold_resbcs
     - Share of the spread (mV)
   * - threshold of M3
     - +89.5 mV of VGS3
     - +36.77
   * - rppd sheet, through the branch current
     - sheet 0.820 times as large
     - +7.48
   * - rppd sheet, through the divider load
     - sheet 0.819 times as large
     - -3.43
   * - pair difference, n0
     - -0.274
     - -35.45
   * - sum
     - 
     - +5.37

The pair difference of the short M2 also moves with the branch current, because its slope factor differs from that of M1. The sympy model therefore carries the pair difference to first order in the current, through q = d(VGS1 - VGS2)/dI, about 2.5 kOhm at tt. Without that term the sheet sensitivity through the branch current came out at -31.1 mV per unit, against -36.7 mV per unit from the moved dc run of tests/test_sensitivities.py, and with it the model gives -37.3 mV per unit.

The sensitivities of the design at tt and 27 C are set in the table below beside the moved dc runs of tests/test_sensitivities.py, which were run on the build of commit 0a5aa59 as in section 13. Each run agrees with the model within 2 %.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 15 15

   * - Quantity
     - Sensitivity
     - Step
     - Predicted (mV)
     - Simulated (mV)
   * - threshold of M3
     - 0.411 V/V
     - +1 mV
     - +0.411
     - +0.409
   * - rppd sheet, through the branch current
     - -37.3 mV per unit
     - +2 % of R1 and R2
     - -0.747
     - -0.734
   * - rppd sheet, through the divider load
     - +16.1 mV per unit
     - +2 % of R3 and R4
     - +0.321
     - +0.315
   * - pair difference, n0
     - +132 mV per unit
     - 
     - 
     - 
   * - amplifier offset across R1
     - 2.45 V/V
     - +1 mV
     - +2.450
     - +2.444

VREF of the design was run at the process and resistor sections of each extreme corner at 27 C over the 30 fixed-seed mismatch samples of signoff, by ``signoff sim signoff/bandgap.toml dc --samples 30 --corner CORNER --at temp=27 -j 2`` on the extraction of attempt 3, outside the gating run. The counts are given in the table below. No sample leaves the window at any of them, where 14 of 30 left it at the sections of ff_hot and 9 of 30 at those of ss_cold before the attempts.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Sections
     - Least (mV)
     - Greatest (mV)
     - Sigma (mV)
     - Outside the window
   * - tt
     - 335.59
     - 364.50
     - 7.56
     - 0 of 30
   * - ss_cold
     - 332.20
     - 362.00
     - 7.72
     - 0 of 30
   * - ff_hot
     - 336.49
     - 364.73
     - 7.45
     - 0 of 30
   * - ss_cold_resbcs
     - 336.73
     - 366.01
     - 7.63
     - 0 of 30
   * - ff_hot_reswcs
     - 331.89
     - 360.64
     - 7.54
     - 0 of 30

The least sample sits 1.9 mV above the lower limit at ff_hot_reswcs, so mismatch, not process, now sets the margin of the vref row. The row passes at every corner after extraction and has left signoff/pending.


15 Verilog-A model
==================

``make model`` fits a Verilog-A model of the cell ``bandgap`` to ngspice runs of its netlist at mos_tt, res_typ and cap_typ, writes it to build/bandgap/bandgap.va and compiles it with openvaf for a generic x86-64 into build/bandgap/bandgap.osdi. The module ``bandgap`` has the ports VDD, VSS and VREF of the cell. Its runs are listed in the table below, and the header of the .va names the same runs with their decks.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Run
     - Condition
     - Figures taken
   * - temp_3v30
     - dc temp from -45 C to 125 C in steps of 10 C at 3.3 V
     - VREF and supply current against temperature
   * - line_25c
     - dc VDD from 2.7 V to 3.6 V in steps of 0.1 V at 25 C
     - VREF and supply current against supply
   * - ac_3v30
     - ac from 1 Hz to 10 kHz, 20 points a decade, at 3.3 V and 25 C
     - PSRR at low frequency and its first pole
   * - level_25c
     - dc VDD from 0 V to 3.6 V in steps of 10 mV at 25 C
     - supply from which VREF stays within 1 % of its value at 3.3 V
   * - tran_2v70, tran_3v30, tran_3v60
     - VDD ramped from 0 V in 1 us, as benches/bandgap/tran.sp, at 27 C
     - delay and time constant of the start-up after that supply level

VREF is a polynomial of fifth order in temperature and fourth order in supply, and the supply current one of fourth and second order. Their slope against supply at 3.3 V is the low-frequency gain of ac_3v30, and a term in the time derivative of VDD places the first pole of the PSRR. After VDD crosses the start level an internal node counts the time, and VREF stays at zero for the delay and then settles exponentially with the time constant, both linear in VDD. An operating point finds the block started. The dc and ac runs set reltol to 1e-5, because at the default of 1e-3 VREF over a temperature sweep jumps by up to 0.1 mV from point to point and the fitted slope would follow that noise. The start-up at 25 C and 3.6 V stopped on a timestep too small, so the tran runs keep the 27 C of the benches. Every coefficient is rounded, so that the .va is the same from run to run, and a fit that misses its own runs by more than its bound is refused with the figure named.

The fit of ``make model`` on the build of commit 86bb509 is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Largest miss of its runs, bound
   * - VREF at 25 C and 3.3 V
     - 350.430 mV
     - 0.21 uV, 10 uV
   * - supply current at 25 C and 3.3 V
     - 10.477 uA
     - 0.003 %, 0.5 %
   * - PSRR at low frequency, first pole
     - 97.18 dB, 3740 Hz
     - 0.00 dB, 2 dB
   * - start level
     - 1.24 V
     - 
   * - delay and time constant at 3.3 V
     - 2.252 us, 0.309 us
     - 0.38 % of the settling time, 5 %

``make model-check`` loads the .osdi with ``pre_osdi`` and runs it and the netlist on the same decks at 27 C and at 2.85 V and 3.45 V, which the fit did not use, with the temperature sweep from -40 C to 120 C in steps of 10 C. It refuses an .osdi that is not the one that ``make model`` compiled from the .va, and it writes build/bandgap/model_check.json. The table below sets the model beside the transistor-level block in the run of ``make model-check WORKERS=2`` on the build of commit 86bb509.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure
     - VDD
     - Model
     - Transistor level
     - Limit of the miss
   * - VREF at 27 C
     - 2.85 V
     - 350.411 mV
     - 350.411 mV
     - 1 mV
   * -
     - 3.45 V
     - 350.406 mV
     - 350.406 mV
     - 1 mV
   * - slope from -40 C to 120 C
     - 2.85 V
     - -1.422 uV/K
     - -1.417 uV/K
     - 10 %
   * -
     - 3.45 V
     - -1.422 uV/K
     - -1.434 uV/K
     - 10 %
   * - supply current at 27 C
     - 2.85 V
     - 10.463 uA
     - 10.463 uA
     - 5 %
   * -
     - 3.45 V
     - 10.563 uA
     - 10.563 uA
     - 5 %
   * - supply current at 120 C
     - 2.85 V
     - 13.535 uA
     - 13.517 uA
     - 5 %
   * - PSRR at 10 kHz
     - 2.85 V
     - 88.64 dB
     - 88.68 dB
     - 3 dB
   * -
     - 3.45 V
     - 86.23 dB
     - 86.11 dB
     - 3 dB
   * - settling time
     - 2.85 V
     - 4.28 us
     - 4.25 us
     - 20 %
   * -
     - 3.45 V
     - 4.03 us
     - 3.98 us
     - 20 %

Every figure holds. The largest relative misses are 1.1 % of the settling time and 0.8 % of the slope at 3.45 V, and 0.13 % of the supply current at 120 C and 2.85 V. The slope of this block is near zero, so its limit of 10 % is a small absolute figure, 0.14 uV/K, and a block whose mean slope came still closer to zero would fail the check rather than pass it falsely. The model reproduces the block at tt only, with no process or resistor corner and no mismatch. In the same copy ``make model`` took 16 s and ``make model-check`` 5 s on two cores.


16 Mismatch budget of VREF
==========================

The sizing writes the sigma of VREF at tt and 27 C into sizing.json under the key ``mismatch``, one line a device group. Each line holds one term for every device side and every mismatch parameter of the kit, and each term is the kit's coefficient scaled to the size of that side times the sensitivity of VREF to it. A line is the root sum of squares of its terms, and the budget is the root sum of squares of its lines. The netlist and the layout do not read the record, and ``make netlist`` gives views/bandgap/bandgap.spice and bandgap_core.spice byte for byte with it in place.

16.1 Coefficients
-----------------

The coefficients are read from the kit's model files, and each term names its file and parameter. They are listed in the table below. The threshold and mobility terms fall with the square root of the gate area of a side, the width and length terms with its width and length, and a side of several like instances, such as the two sink units on F1 or the eight units of M2, is divided once more by the square root of their count.

.. list-table::
   :header-rows: 1
   :widths: 30 38 16 16

   * - File
     - Parameter
     - nmos
     - pmos
   * - sg13g2_moshv_mismatch.lib
     - sg13g2_hv_KIND_delvto_mm, threshold
     - 7 mV um
     - 4.5 mV um
   * - sg13g2_moshv_mismatch.lib
     - sg13g2_hv_KIND_factuo_mm, mobility
     - 0.5 % um
     - 0.4 % um
   * - sg13g2_moshv_mismatch.lib
     - sg13g2_hv_KIND_dw_mm and _dl_mm, width and length
     - 3 nm
     - 3 nm
   * - resistors_mod_mismatch.lib
     - smm_rsh of rppd, sheet
     - 1.5 % um
     -
   * - resistors_mod_mismatch.lib
     - smm_w and smm_l of rppd, width and length
     - 0.01 um^1.5
     -

The reader of these files lies in seawall.sizing.common, and the shunt sizing takes its offset and divider coefficients from the same reader, with its sizing.json unchanged byte for byte.

16.2 Sensitivities
------------------

The sensitivities come from the sizing's own small-signal equations of the closed loop at tt, not from dc runs. The amplifier holds VA plus its input offset equal to VB, so an offset reaches VREF through the net loop resistance R1 + 1/g2 - 1/g1, 66.19 kOhm, and through the impedance at VBG, R2 + 1/g3 in parallel with the divider, 406.4 kOhm. This gives 2.549 V/V. A current error at a folding node is referred to the input through the transconductance of the pair, a mirror error enters as a current into VA, VB or VBG, and a resistor enters through R1 in the loop, through R2 in the CTAT branch and through the ratio of the divider. A threshold term is counted as a shift of the gate, and a mobility, width or length term as a relative change of the drain current. The start-up is off in normal operation and draws no current from the core, so its line carries a sensitivity of zero.

16.3 Lines
----------

The lines at tt are given in the table below, largest first. The coefficient column gives the threshold sigma of each side at its size, or the sheet sigma of each resistor, and the sensitivity column the sensitivity of VREF to it. The mobility, width and length terms add at most 2 % to the variance of a MOS line, and the width term of rppd adds a third to a half to that of a resistor line.

.. list-table::
   :header-rows: 1
   :widths: 24 28 24 12 12

   * - Line
     - Coefficient at size
     - Sensitivity
     - Value (mV)
     - Variance
   * - amplifier sinks MN1 and MN2
     - 0.929 mV a side
     - +2.541, -2.541 V/V
     - 3.364
     - 40.2 %
   * - M1 against M2
     - 0.990 mV (M1), 0.452 mV (M2)
     - -2.532, +2.516 V/V
     - 2.772
     - 27.3 %
   * - mirrors MP1 to MP3
     - 0.556 mV each
     - -1.112, +3.130, -2.018 V/V
     - 2.183
     - 16.9 %
   * - amplifier loads MPL1 and MPL2
     - 0.556 mV a side
     - +1.907, -1.907 V/V
     - 1.515
     - 8.2 %
   * - input pair MI1 and MI2
     - 0.352 mV a side
     - +2.549, -2.549 V/V
     - 1.281
     - 5.8 %
   * - R3 against R4
     - 0.180 % (R3), 0.213 % (R4)
     - -195.5, +212.1 mV per unit
     - 0.595
     - 1.3 %
   * - R1 against R2
     - 0.092 % (R1), 0.039 % (R2)
     - -175.3, +137.7 mV per unit
     - 0.206
     - 0.15 %
   * - M3
     - 0.434 mV
     - -0.394 V/V
     - 0.173
     - 0.11 %
   * - start-up MSU and MSD
     - 2.475 mV (MSU), 0.369 mV (MSD)
     - 0
     - 0
     - 0
   * - sum
     -
     -
     - 5.304
     -

The sinks are the largest line, as Seawall sizer architecture, section 4.4, expects, and with M1, M2 and the input pair made perfect 4.33 mV would remain. The tail, the cascodes and the bias devices reach VREF only through cascoded or common paths and are not lines of the budget.

16.4 Budget against runs
------------------------

``make budget-check`` holds the record against runs with seawall.budget, and writes build/bandgap/budget.json. It is not part of ``make check`` or of CI. The holds are the ones of the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Hold
     - Rule
   * - sum
     - within 20 % of the sigma of VREF over 300 fixed-seed samples of ``signoff sim signoff/bandgap.toml dc --corner tt --schematic --samples 300``, read sample by sample from the run logs
   * - line
     - each line above 2 % of the variance within 20 % of half the VREF step between dc runs of the closed loop that move its group up and down by ten sigma, at reltol 1e-5
   * - sinks alone
     - the sink line within 20 % of the sigma of 300 own samples at tt, seeds 1 to 300, with the kit's mismatch sections and mismatch on the sinks alone

A ten-sigma run moves every term of a line along the line's own direction, each by ten sigma times its share of the line, so that a linear VREF steps by ten times the line. A threshold is moved by a dc source in series with the gate of each instance, a current by the width of each instance and a resistance by the length of each segment. The kit switches mismatch per device through the instance parameter mm_ok of its MOS and resistor subcircuits, so the sinks-alone decks set mm_ok=0 on every other MOS device and resistor of the netlist. A run that fails, a missing or garbled run log, a sample missing from the count or a record whose line is not the sum of its terms fails the check.

The run of ``make budget-check WORKERS=2`` on the build of commit 86bb509 is given in the table below, with the ratio of each run to its budget. The time of a sample hold is the wall time of its 300 runs on two cores, and that of a ten-sigma hold the sum of its two runs, each on one core.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 10 12

   * - Hold
     - Budget (mV)
     - Run (mV)
     - Ratio
     - Time (s)
   * - sum, 300 samples
     - 5.304
     - 5.275
     - 1.006
     - 53
   * - sinks alone, 300 samples
     - 3.364
     - 3.347
     - 1.005
     - 36
   * - amplifier sinks, ten sigma
     - 3.364
     - 3.361
     - 0.999
     - 0.5
   * - M1 against M2, ten sigma
     - 2.772
     - 2.769
     - 0.999
     - 0.5
   * - mirrors, ten sigma
     - 2.183
     - 2.178
     - 0.998
     - 0.5
   * - amplifier loads, ten sigma
     - 1.515
     - 1.533
     - 1.012
     - 0.5
   * - input pair, ten sigma
     - 1.281
     - 1.279
     - 0.998
     - 0.5

Every hold is met. The first 30 samples of the same run give 4.81 mV on the schematic, and the 30 samples of the sign-off run of that commit gave 4.58 mV on the extraction, both inside the 13 % standard error of a 30-sample sigma. Ten sigma of the sinks moves VREF from 315.8 mV to 383.0 mV, and the run still lies within 0.2 % of the linear line. The lines R3 against R4, R1 against R2, M3 and the start-up lie below 2 % of the variance and are listed as computed and not run. The whole target took 91 s on two cores and adds nothing to CI.

17 Loop gain
============

The bandgap loop runs from the gate line through MP1 and MP2 into both inputs of the amplifier and returns to the gate line at the amplifier output. ``make check`` breaks it at that output with a Tian probe on the schematic at each of the seven locked corners, and the sizing predicts the same figures from a two-pole model. The devices on either side of the probe are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Side of the probe
     - Devices
   * - AOUT, the amplifier output
     - drains of MNC1 and MPC1, the output cascodes of the folded cascode
   * - GATE, the rest of the gate line
     - gates of MP1 to MP3, of the tail sources MPT_1 and MPT_2 and of the bias devices MPB1 and MPB2, the capacitor CC and the drain of the start-up switch MSU

src/seawall/loop.py builds each deck from the body of build/bandgap/bandgap.spice with the two output drains moved to AOUT. A 0 V source from GATE to AOUT keeps the loop closed at dc, so ngspice finds the closed-loop operating point from the nodeset of the gate line, and an ac current source into GATE gives the second injection. Two ac runs from 0.1 mHz to 1 GHz at 20 points a decade inject first a voltage and then a current, and the loop gain follows from the four probe vectors by Tian's double-injection formula. Both input paths of the amplifier and the feedback of the bias devices on GATE therefore lie inside the loop gain. Each corner is one ngspice run with one thread.

The DC loop gain is read at 0.1 mHz and must stay within 0.1 dB over the lowest decade. The unity-gain frequency is the first fall of the loop gain through 0 dB, and the phase margin is 180 deg plus its phase there. A probe output that is missing, holds a line that is not a row of nine numbers or holds a number that is not finite fails the check with the line at fault, and so do a loop whose phase at 0.1 mHz lies 90 deg or more from zero and a loop that never falls through unity.

The sizing writes loop_gain_db, loop_unity_hz and phase_margin_deg under each corner of sizing.json, and the terms that give them under the corner's loop entry. A rise of the gate line lowers the mirror current into both inputs, which moves VB by R1 + 1/gm2 and VA by 1/gm1 times the change, and the amplifier output follows the difference. The loop gain is therefore

   T(s) = T0 (1 - s/z) / ((1 + s/p1) (1 + s/p2)),   T0 = gm(MI) gm(MP) (R1 + 1/gm2 - 1/gm1) Rout,

with p1 = 1 / (2 pi Rout Cgate) and p2 = gm(MPL) / (2 pi CX2). Only the VB path passes the load mirror MPL1 and MPL2, so the pole at X2 acts on one term of the difference, which gives a right-half-plane zero at z = p2 (R1 + 1/gm2 - 1/gm1) gm1. Rout is the output resistance of the amplifier of section 4 with the bulk current of its output cascodes. Cgate holds CC at the corner's capacitor section, the cgg of the seven PMOS gates on the gate line from the tables at their bias, and the drains of MNC1, MPC1 and MSU. CX2 holds the gates of MPL1 and MPL2 and the drains of MNC2 and MPC2. The tables hold cgg but no drain capacitance, so the sizing runs each of these drains alone at its corner bias, drives it at 1 Hz and takes the capacitance from the imaginary part of its current. CC takes the cmim area term of the section (0.9, 1.0 or 1.1 times 1.5 fF/um2) and the sidewall term of 40 aF/um, which no section scales. The terms at tt are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term at tt
     - Symbol
     - Value
   * - CC at cap_typ
     -
     - 5.021 pF
   * - seven PMOS gates on the gate line
     -
     - 1.284 pF
   * - drains of MNC1, MPC1 and MSU
     -
     - 6.9 fF
   * - gate line
     - Cgate
     - 6.312 pF
   * - gates of MPL1 and MPL2 with the drains of MNC2 and MPC2
     - CX2
     - 374.4 fF
   * - R1, 1/gm2 and 1/gm1
     -
     - 68.74 kOhm, 33.91 kOhm, 36.46 kOhm
   * - net loop resistance
     - R1 + 1/gm2 - 1/gm1
     - 66.19 kOhm
   * - gm of MI, MP and MPL
     -
     - 15.99 uS, 11.96 uS, 11.96 uS
   * - output resistance of the amplifier
     - Rout
     - 8.09 GOhm
   * - dominant pole, load-mirror pole and zero
     - p1, p2, z
     - 3.12 Hz, 5.09 MHz, 9.23 MHz

The unity-gain frequency is found by bisection of the magnitude of T on a log scale, and the phase margin is 180 deg less the lag of the two poles and the zero there. A net loop resistance at or below zero, which would make the loop positive, and a figure that is not a finite number above zero are refused with the corner at fault.

The table below sets the probe beside the prediction at every locked corner. The runs were made by ``make check`` on the build of commit 86bb509.

.. list-table::
   :header-rows: 1
   :widths: 19 13 13 14 14 13 14

   * - Corner
     - DC gain, probe
     - DC gain, predicted
     - Unity, probe
     - Unity, predicted
     - Margin, probe
     - Margin, predicted
   * - tt
     - 102.20 dB
     - 100.21 dB
     - 316.1 kHz
     - 318.9 kHz
     - 79.4 deg
     - 84.4 deg
   * - ss_cold
     - 108.23 dB
     - 105.92 dB
     - 234.7 kHz
     - 235.2 kHz
     - 80.9 deg
     - 85.2 deg
   * - ff_hot
     - 81.05 dB
     - 79.04 dB
     - 387.2 kHz
     - 388.4 kHz
     - 77.8 deg
     - 83.6 deg
   * - ss_cold_resbcs
     - 107.28 dB
     - 105.69 dB
     - 253.3 kHz
     - 254.7 kHz
     - 81.2 deg
     - 85.4 deg
   * - ff_hot_reswcs
     - 79.17 dB
     - 77.74 dB
     - 361.2 kHz
     - 362.8 kHz
     - 77.3 deg
     - 83.4 deg
   * - sf
     - 101.54 dB
     - 99.71 dB
     - 295.7 kHz
     - 298.3 kHz
     - 79.5 deg
     - 84.5 deg
   * - fs
     - 102.66 dB
     - 100.52 dB
     - 333.8 kHz
     - 336.7 kHz
     - 79.2 deg
     - 84.4 deg

The check holds the prediction at tt within 20 % of the unity-gain frequency and 10 deg of the phase margin, and it passes there with 0.9 % and 5.0 deg. At the other corners the figures are recorded in checks.json and printed, not held. The prediction finds the unity-gain frequency within 0.9 % at every corner and reads the margin 4.2 deg to 6.1 deg high. The model leaves out the poles at VA, NPAIR and the cascode nodes PL1 and PL2, each of which adds lag of this kind. Its DC gain lies between 2.3 dB and 1.4 dB below the probe, much as the amplifier gain of section 4 lies against its held-bias runs. The least margin is 77.3 deg at ff_hot_reswcs, so no corner lies below 45 deg. The figure of predicted.loop_unity_hz in sizing.json, which takes CC alone and R1 alone, reads 418.3 kHz at tt, 32 % above the probe.

Which path of the loop is positive was found by holding one pair gate at its operating point. The gate of MI1 or MI2 is moved to a net joined to its input by a choke of 1e12 H and held to ground by 1e6 F, so it keeps its dc bias and stands still from far below the sweep upwards. The runs were made at tt by ``PYTHONPATH=src python -m seawall.loop build/bandgap`` on the same build, and their results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Input held
     - Loop gain at 0.1 mHz
     - Phase
     - Loop
   * - VA, the gate of MI1
     - 106.01 dB
     - 0.0 deg
     - negative
   * - VB, the gate of MI2
     - 97.00 dB
     - 180.0 deg
     - positive

The path through M1 and MI1, which reaches MNC1 without the load mirror, is therefore the positive loop, and the path through R1, M2, MI2 and the load mirror is the negative one. The two gains, 199,760 and 70,795, stand in a ratio of 2.82, as (R1 + 1/gm2) gm1 does with the terms at tt, and their difference of 128,965, or 102.21 dB, is the loop gain of the whole loop to within 0.01 dB.

The loop section adds 12.8 s to ``seawall check bandgap`` on one core, which took 33.5 s in all, and the drain runs add 0.5 s to the sizing. tests/test_loop.py holds the bounds of the comparison, the pick of the least margin, the refusal of a garbled probe output, the double-injection formula on a loop whose return ratio is known in closed form and in ngspice, and the prediction against a hand calculation. The loop is measured on the schematic only, because the extracted netlist is flat and offers no branch for the probe.


18 Attempts on the area
=======================

The design of commit 67dadff measured 347.32 um by 330.05 um, 114,633 um2, against at most 40,000 um2 of the stretch row area. Its divider of rppd segments filled about 29,000 um2 in four banks, its right column and the region above its PMOS ring stood largely empty, and the mismatch budget of section 16 gave the amplifier sinks MN1 and MN2 68 % of the variance of VREF. The aim of the attempts below was an area of at most 40,000 um2 and a sigma of VREF over mismatch of at most a third of the least corner margin of VREF, with every binding row met after extraction at the seven locked corners and no loss of sigma.

Each attempt was built through the sizing and the layout writers from specs/bandgap.py in a copy of its own, by ``make all``, ``make extract`` and ``make model``, and measured there by a whole ``signoff run signoff/bandgap.toml`` on two cores of its own while other runs shared the machine. The sigma of VREF on 300 samples comes from ``signoff sim signoff/bandgap.toml dc --samples 300 --corner tt --at temp=27 -j 2`` on Magic's extraction in the same copy, with signoff's default seed, and the loop figures from ``make check`` there. The changes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 39 39

   * - Attempt
     - Commit
     - Change
     - Reason
   * - 1
     - 8ed0232
     - The divider R3, R4 is drawn in rhigh, the new field divider_model of the spec, with 34 and 24 segments of 0.5 um by 50 um in one bank. The sinks MN1 and MN2 are 8 um long instead of 4 um and the input pair 4 um instead of 2 um.
     - rhigh has about five times the sheet of rppd, and the ratio of like units keeps its larger spread and temperature law off VREF, while the sizing calibrates the divider and its load current on the rhigh model. The area saved was spent on the two largest lines of the budget.
   * - 2
     - ca06655
     - The start-up sense row and the input pair move from the left column into the right one, above the divider and the pull-up.
     - The left column stood about 100 um higher than the right one, and its height set that of the cell.
   * - 3
     - 4150207, 78beeed and 47fe753
     - The load row stands beside the cascode row inside the PMOS ring, and the three units of CC stand over the PMOS rows, their plates strapped on Metal5 to the GATE and VDD columns of the left bus.
     - CC filled a band of the right column of its own, and the load row a band of the ring, while both rows left most of their width empty.

The area and the sigma of VREF of each design are given in the table below. The budget is that of the sizing at tt, and the least margin is the distance of the worst VREF after extraction from its window.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 14 12 12 12

   * - Design
     - Bounding box (um)
     - Area (um2)
     - Budget (mV)
     - 30 samples (mV)
     - 300 samples (mV)
     - Least margin over 3 (mV)
   * - before
     - 347.32 by 330.05
     - 114,633
     - 7.923
     - 7.56
     - 7.83
     - 5.84
   * - 1
     - 333.87 by 236.16
     - 78,845
     - 5.302
     - 4.86
     - 5.25
     - 5.88
   * - 2
     - 339.87 by 204.41
     - 69,473
     - 5.302
     - 6.16
     - 5.72
     - 5.89
   * - 3
     - 324.52 by 185.24
     - 60,114
     - 5.302
     - 5.06
     - 5.49
     - 5.88

The layouts of attempts 2 and 3 carry the sizing of attempt 1, so their budget is the same and their samples differ only in the draws that signoff assigns to the devices in netlist order. The sinks remain the largest line of the budget of attempt 1 with 3.365 mV, ahead of M1 against M2 with 2.772 mV, the mirrors with 2.184 mV, the amplifier loads with 1.515 mV and the input pair with 1.282 mV.

The worst figure of every binding row after extraction and the corner where it falls are given in the table below. The design before the attempts is that of the sign-off run at commit 4289caa.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Row
     - Before
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - vref
     - 347.53 mV, ff_hot_reswcs
     - 347.65 mV, ss_cold_resbcs
     - 347.66 mV, ss_cold_resbcs
     - 347.65 mV, ss_cold_resbcs
   * - drift
     - 4.28 mV, ff_hot
     - 3.41 mV, ff_hot_reswcs
     - 3.42 mV, ff_hot_reswcs
     - 3.41 mV, ff_hot_reswcs
   * - line
     - 0.020 mV, ff_hot_reswcs
     - 0.022 mV, ff_hot_reswcs
     - 0.022 mV, ff_hot_reswcs
     - 0.022 mV, ff_hot_reswcs
   * - psrr
     - 59.5 dB, ss_cold
     - 58.8 dB, ss_cold
     - 60.2 dB, ss_cold
     - 61.2 dB, ss_cold
   * - idd
     - 16.65 uA, ff_hot at 3.6 V
     - 16.64 uA, ff_hot at 3.6 V
     - 16.64 uA, ff_hot at 3.6 V
     - 16.64 uA, ff_hot at 3.6 V
   * - startup
     - 9.85 us, ss_cold
     - 7.14 us, ss_cold
     - 6.86 us, ss_cold
     - 6.82 us, ss_cold
   * - loop_overshoot
     - 0.0 %, sf
     - 0.0 %, tt
     - 0.0 %, tt
     - 0.0 %, ff_hot
   * - psrr_1meg, stretch
     - 47.7 dB, ff_hot_reswcs
     - 37.0 dB, ff_hot
     - 37.9 dB, ff_hot
     - 38.1 dB, ff_hot
   * - digital_noise, stretch
     - 1.45 mV, tt
     - 1.40 mV, tt
     - 1.40 mV, tt
     - 1.40 mV, tt

Every binding row is met at every locked corner in each attempt. The step bench of the loop row settles without a measurable overshoot in each, where 28 % is the bound. On the schematic the Tian probe of ``make check`` gives the same loop for all three attempts, whose sizing is the same, 102.20 dB, 316.1 kHz and 79.4 deg at tt and a least margin of 77.3 deg at ff_hot_reswcs, against 95.37 dB, 316.9 kHz and 81.1 deg at tt before. The longer sinks raise the output resistance of the amplifier and so the loop gain, while CC and the gate line, and with them the crossing, stay as they were. The PSRR at 1 MHz falls by about 10 dB with the rhigh divider, which holds less capacitance from VREF to the substrate than the rppd one, and stays more than 6 dB above its bound. No run has isolated that cause.

The run of attempt 2 planted the two layout faults of the floorplan before it, whose patches no longer applied to its floorplan, so it ended in SIGNOFF FAIL on the faults check while every other check passed. The runs of attempts 1 and 3 ended in SIGNOFF PASS with all three faults caught, in attempt 3 with patches rewritten for its floorplan, diode_ratio_one at 79.50 mV of drift, loop_mirror_capacitor at 38.9 % of overshoot at ff_hot_reswcs and startup_device_open at 100 us. The sign-off runs took 968 s, 796 s and 899 s, and each 300-sample run took about 240 s on two cores.

Attempt 3 was kept, with one change of the sizing that followed it. A divider of rhigh has so few segments that the eight either side of its count, which the search for the best centre tried, span a sixth of its current. The search had taken a total of 58 segments where the share of a tenth asked for about 52, so the divider drew 0.090 of the branch current, and tests/test_sizing.py::test_divider_load_in_node_equation refused that on the case of the present specification. From commit 86bb509 the totals tried stay within 5 % of the count at the share, and the sizing takes 31 and 22 segments, 0.098 of the branch current. That design is the present one. Its figures from the sign-off run of commit 86bb509 are given in the table below beside those of attempt 3.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Attempt 3
     - Present design
   * - bounding box
     - 324.52 by 185.24 um, 60,114 um2
     - 316.52 by 185.24 um, 58,632 um2
   * - budget, 30 and 300 samples
     - 5.302, 5.06 and 5.49 mV
     - 5.304, 4.58 and 5.26 mV
   * - vref
     - 347.65 mV, ss_cold_resbcs
     - 347.03 mV, ss_cold_resbcs
   * - drift
     - 3.41 mV, ff_hot_reswcs
     - 3.75 mV, ss_cold_resbcs
   * - line
     - 0.022 mV, ff_hot_reswcs
     - 0.022 mV, ff_hot_reswcs
   * - psrr
     - 61.2 dB, ss_cold
     - 61.3 dB, ss_cold
   * - idd
     - 16.64 uA, ff_hot at 3.6 V
     - 16.64 uA, ff_hot at 3.6 V
   * - startup
     - 6.82 us, ss_cold
     - 6.53 us, ss_cold
   * - loop_overshoot
     - 0.0 %, ff_hot
     - 0.0 %, fs
   * - psrr_1meg, stretch
     - 38.1 dB, ff_hot
     - 36.8 dB, ff_hot
   * - digital_noise, stretch
     - 1.40 mV, tt
     - 1.39 mV, tt

The present design meets every binding row and the loop row after extraction, and its least margin of VREF is 17.03 mV, so the aim for the sigma is 5.68 mV, which its 5.26 mV on 300 samples meets, against 7.83 mV for the design before the attempts. It takes 51 % of the area of the design before the attempts.

The area row is missed by 18,632 um2, and the area table of section 9 shows why. The core cell alone takes 17,539 um2, since its rppd chains of R1 and R2 run along its bottom edge and set its width of 182 um, the wiring channels and buses take 10,195 um2, and 12,879 um2 stay empty beside the core and above the right column, where the height of the left column and the width of the core leave them. Meeting 40,000 um2 would take a core whose chains are folded beside its diode array, and a left column split in two so that both columns stand as high as the core is wide. Neither was tried in these attempts, so the row stays open in signoff/pending with the figure of the present design.
