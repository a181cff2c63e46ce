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
     - R3, R4 (rppd segments), two dummies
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

The units of M2 are drawn at 0.6 um and M1 at 1 um since commit 0a5aa59, so that the threshold difference of the pair cancels most of the threshold spread of M3 (section 14). Sections 3 to 13 give the figures of the design with equal lengths, each with the run that made it, and section 14 gives those of the present design beside them.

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
     - R2 sets dVBG/dT to zero at 27 C at mos_tt, from the parabola through the table temperatures, with the rppd temperature law of the calibration runs and the divider load in the node equation I = I3 + VBG / (R3 + R4). The divider takes a tenth of the branch current.
   * - Divider ratio
     - R3 and R4 are the segment counts that centre VREF on the middle of the highest and lowest VREF predicted at the seven locked corners at 27 C.
   * - Mirrors and amplifier
     - The mirror, sink and pair units are set by their gm/ID at 1 uA. The PMOS cascode diode is the narrowest fraction of the mirror unit, and the NMOS stack the fewest sink units, that keep every cascoded device saturated with 50 mV to spare at every corner. The DC gain is the gm of the pair times the resistance at GATE, where the two cascoded sides stand in parallel with the drain-to-bulk conductance of MNC1 and MPC1. It must reach 56 dB and the output range must cover the gate line at every corner.
   * - Start-up
     - RSU carries 0.5 uA at 3.3 V, and MSD copies the M3 current with enough fingers that it releases at 0.4 of that current at mos_tt. The release fraction must stay below 0.8 at every corner.
   * - CC
     - 5 pF of cmim in square units of at most 40 um a side.

3 Sized devices
===============

The sizes below were written by ``make all`` at commit 49fda05. Only the divider has changed since, when it was centred over seven corners at commit 3f6a16f, and its counts are those of that commit.

.. list-table::
   :header-rows: 1
   :widths: 30 20 14 12 24

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers or units
   * - M1, each unit of M2
     - sg13_hv_nmos
     - 50
     - 1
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
     - 2 fingers, tail 2 units
   * - MBP
     - sg13_hv_pmos
     - 1.35
     - 4
     - 1
   * - MI1, MI2
     - sg13_hv_pmos
     - 19.7
     - 2
     - 2 fingers
   * - MN, MNC, MNB, MNS, MNCB2
     - sg13_hv_nmos
     - 1.75
     - 4
     - 1, sinks 2 units
   * - MNCB1
     - sg13_hv_nmos
     - 3.5
     - 4
     - 2 fingers
   * - MSD
     - sg13_hv_nmos
     - 180
     - 2
     - 18 fingers
   * - MSU
     - sg13_hv_nmos
     - 1
     - 1
     - 1

The resistors and the capacitor of the same run are given in the table below, each at res_typ or cap_typ and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Element
     - Unit
     - Count
     - Value
   * - R1
     - rppd 1 um x 21.61 um
     - 13
     - 73.1 kOhm
   * - R2
     - same unit
     - 53
     - 298.0 kOhm
   * - R3, R4
     - rppd 0.5 um x 50 um
     - 166, 140
     - 4.24 MOhm, 3.57 MOhm
   * - RSU
     - rhigh 0.5 um x 50 um
     - 41
     - 6.65 MOhm
   * - CC
     - cap_cmim 33.35 um x 33.35 um
     - 3
     - 5.0 pF

4 Predictions at the locked corners
===================================

The sizing writes its predictions for each corner to sizing.json. Those of commit 3f6a16f are listed below, each at the corner's own temperature and supply, VREF also at 27 C for the vref row.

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
     - 350.32
     - 350.32
     - 1.00
     - 98.6
     - 0.99 < 2.54 < 2.89
     - 0.33
     - 10.5
   * - ss_cold
     - 368.42
     - 367.75
     - 0.70
     - 98.9
     - 1.00 < 1.85 < 2.39
     - 0.25
     - 7.3
   * - ff_hot
     - 331.32
     - 330.18
     - 1.48
     - 87.1
     - 1.00 < 2.96 < 3.03
     - 0.41
     - 15.7
   * - ss_cold_resbcs
     - 372.47
     - 370.73
     - 0.86
     - 98.8
     - 1.03 < 1.83 < 2.36
     - 0.34
     - 9.1
   * - ff_hot_reswcs
     - 327.54
     - 325.22
     - 1.21
     - 87.8
     - 0.95 < 2.98 < 3.08
     - 0.30
     - 12.6
   * - sf
     - 360.33
     - 360.33
     - 1.00
     - 98.9
     - 1.01 < 2.56 < 2.89
     - 0.33
     - 10.5
   * - fs
     - 339.79
     - 339.79
     - 1.00
     - 98.3
     - 0.96 < 2.51 < 2.89
     - 0.33
     - 10.5

The least gm/ID of the core diodes is 20.06 per volt (M3 at ff_hot). The seven locked corners span 44.9 mV of VREF at 27 C around a centre of 350.00 mV, which is more than the window of 40 mV. The prediction therefore misses the row by 2.5 mV at ss_cold_resbcs and by 2.5 mV at ff_hot_reswcs, the two corners where the resistor section runs against the transistor section, as DR4 expects. The crossings ss with res bcs and ff with res wcs at 27 C and 3.3 V give the same VREF as those two corners. The residual slope of VBG at mos_tt and 27 C is +8.2 uV/K after R2 is rounded to an odd count.

The Gain column above was written from the cascode figures of the tables alone. At ff_hot and ff_hot_reswcs MNC1 has 2.3 V across it, and the current that impact ionisation drives from its drain into the substrate leaves GATE without passing through the cascode. Run alone at its ff_hot bias, MNC1 puts 0.18 nA into its bulk, with a slope of 1.1 nS against the 0.56 nS of the whole NMOS side from the cascode figures. The tables hold this current only within ID, so the sizing runs MNC1 and MPC1 alone at their bias at each corner, drives the drain at 1 Hz and sets the real part of the bulk current in parallel with GATE.

tests/test_amplifier.py holds the gain at each locked corner within 3 dB of ngspice, with the loop broken at the pair gates and the gates of MPT, MPB1 and MPB2 held at the closed-loop gate line. The table below gives the prediction without and with the bulk current against that run, on the design of commit 0c70366.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Without bulk (dB)
     - With bulk (dB)
     - Held bias (dB)
   * - tt
     - 98.64
     - 96.39
     - 97.37
   * - ss_cold
     - 98.96
     - 98.96
     - 98.66
   * - ff_hot
     - 86.88
     - 79.24
     - 81.88
   * - ss_cold_resbcs
     - 98.88
     - 98.88
     - 98.33
   * - ff_hot_reswcs
     - 87.59
     - 77.73
     - 79.71
   * - sf
     - 98.96
     - 96.44
     - 97.36
   * - fs
     - 98.30
     - 96.27
     - 97.28

The prediction now lies between 2.6 dB below and 0.6 dB above the run. It falls furthest below at ff_hot, where MI1 and MPC1 sit near 0.3 V, between the VDS rows of 0.2 V and 0.4 V, and the tables give them up to three times the gds of the model at that bias.

With the bias lines left on GATE, MPT, MPB1 and MPB2 feed GATE back in phase and cancel nearly all of its conductance, so the gain in place reads 142 dB at tt and says little of the amplifier. At ss_cold and ss_cold_resbcs they cancel more than all of it, and GATE follows the input in phase, 0.13 rad and 0.08 rad at 1 mHz against pi in the held runs. The test therefore also holds the phase of each held run within 0.1 rad of pi.

5 Predicted against simulated VREF
==================================

``make check`` runs the emitted netlist of the cell closed loop in ngspice at each locked corner, starting itself, and holds the predictions to 2 mV of VREF and 10 % of IDD. The table below gives its run at commit 3f6a16f.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Predicted VREF at 27 C (mV)
     - Simulated VREF at 27 C (mV)
     - Predicted IDD (uA)
     - Simulated IDD (uA)
   * - tt
     - 350.32
     - 350.02
     - 10.50
     - 10.55
   * - ss_cold
     - 368.42
     - 368.14
     - 7.31
     - 7.34
   * - ff_hot
     - 331.32
     - 331.13
     - 15.70
     - 15.81
   * - ss_cold_resbcs
     - 372.47
     - 372.12
     - 9.08
     - 9.12
   * - ff_hot_reswcs
     - 327.54
     - 327.26
     - 12.64
     - 12.72
   * - sf
     - 360.33
     - 360.00
     - 10.53
     - 10.58
   * - fs
     - 339.79
     - 339.53
     - 10.47
     - 10.52

These are operating points of the schematic without mismatch, not the sign-off benches, which sections 8 and 10 report.

6 Operating-point check
=======================

The same command holds every predicted ID and gm within 10 % of an ngspice operating point at mos_tt, 27 C and 3.3 V, with the gate line held by a source at the predicted VDD minus the VSG of MP1 in place of the amplifier. Devices predicted in saturation are held on ID and gm. The start-up sense MSD sits in triode by design and is held on ID alone, because its gm is no design figure. The switch MSU is predicted off and must carry less than 1 nA. The dummies are tied off and not compared.

In the run at commit 3f6a16f all 42 devices held. The largest misses were those of the narrow cascode diode MBP, -4.2 % in ID and -4.7 % in gm. MSD carried 0.494 uA against 0.496 uA predicted, and MSU 4 fA.

7 Symbolic model
================

seawall.symbolic writes VREF and dVREF/dT as sympy expressions. The branch current is n UT ln N / R1(T), each resistor follows a quadratic temperature law from the calibration runs, VGS3 is expanded to first order in temperature and in the M3 current, and the node equation at VBG carries the divider load. The sizing writes the figures of the model at tt and ff_hot, expanded at each corner's temperature. ``make check`` evaluates the model and holds it within 2 mV of the closed-loop run. The results of commit 3f6a16f are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Symbolic VREF (mV)
     - Simulated VREF (mV)
     - Symbolic dVREF/dT (uV/K)
   * - tt
     - 350.32
     - 350.02
     - +1.4
   * - ff_hot
     - 330.18
     - 330.31
     - -22.9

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

Before the whole block was laid out, ``signoff run`` held every row on the schematic through the items ROW/schematic. The figures of ``.ci/run`` on a clean clone at commit 03448ba, the last run on the schematic, are given below, each at the five corners that the lock held then.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 12 12 12

   * - Row and limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - vref, 330 to 370
     - mV
     - 350.20
     - 368.33
     - 331.29
     - 360.18
     - 339.70
   * - drift, at most 12
     - mV
     - 1.69
     - 2.60
     - 1.77
     - 1.81
     - 1.58
   * - line, at most 5
     - mV
     - 0.009
     - 0.005
     - 0.016
     - 0.008
     - 0.010
   * - psrr, at least 50
     - dB
     - 89.8
     - 89.8
     - 81.0
     - 89.8
     - 89.7
   * - idd, at most 30
     - uA
     - 10.60
     - 7.45
     - 15.81
     - 10.63
     - 10.58
   * - startup, at most 50
     - us
     - 4.16
     - 7.07
     - 4.61
     - 5.43
     - 3.70
   * - psrr_1meg, at least 30 (stretch)
     - dB
     - 69.0
     - 69.4
     - 68.4
     - 69.0
     - 69.0
   * - digital_noise, at most 5 (stretch)
     - mV
     - 1.62
     - 1.46
     - 1.44
     - 1.49
     - 1.45

The mismatch stretch row gave a sigma of VREF of 7.56 mV over its 30 fixed-seed samples at tt, against 10 mV. Every binding row was met on the schematic at every corner. The least margin was that of the vref row at ff_hot, 1.3 mV.

The VREF that the sizing predicts at 27 C is set against the dc bench of the same run in the table below. The prediction lies above the bench by 0.2 mV to 0.33 mV at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Predicted (mV)
     - dc bench (mV)
     - Difference (mV)
   * - tt
     - 350.50
     - 350.20
     - +0.29
   * - ss_cold
     - 368.61
     - 368.33
     - +0.28
   * - ff_hot
     - 331.49
     - 331.29
     - +0.20
   * - sf
     - 360.51
     - 360.18
     - +0.33
   * - fs
     - 339.97
     - 339.70
     - +0.26

The planted fault diode_ratio_one, M2 drawn as one unit, raised the drift to 90.0 mV at ss_cold in the same run, so ``signoff run`` counted it as caught.

The temp bench runs at a reltol of 1e-5, as the decks of the Verilog-A model do. Its cost and gain were measured with ``signoff sim signoff/bandgap.toml temp --corner tt`` on the tree that made the change, once at the default reltol of 1e-3 and once at 1e-5, each on the schematic and on Magic's extraction. The table below gives the two settings side by side.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Netlist at tt
     - Drift at 1e-3
     - Drift at 1e-5
     - Largest step, 1e-3 and 1e-5
   * - schematic
     - 0.91405 mV
     - 0.91495 mV
     - 190.2 uV and 195.7 uV
   * - extraction
     - 0.91807 mV
     - 0.92283 mV
     - 194.4 uV and 199.9 uV

The largest step between two points 5 C apart lies at -40 C in every run and follows the slope of VREF, not the solver. At the default setting every point lay 3.9 uV to 5.5 uV below the tight run. The tight setting took about 7 % more Newton iterations and no measurable extra time in these runs.

9 Layout
========

The cell ``bandgap`` is laid out whole from SG13_dev PCells by the floorplan of src/seawall/layout/block.py, which KLayout runs. It places the core cell ``bandgap_core`` as a subcell and draws every other device as single-finger units, so that a device of two fingers is two units side by side. The rows and columns of the floorplan are listed in the table below, from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Place
     - Contents
   * - left column
     - the core with its ptap ring on VSS around the diode array and its resistors, then a row of NMOS sinks, cascodes, biases and the start-up switch MSU, a row of the 18 units of the start-up sense MSD, the input pair as MI1 MI2 MI2 MI1 with a dummy at each end in its own n-well tied to TAIL, and inside an ntap ring on VDD three PMOS rows, the mirrors on the gate line, the cascodes on VCP and the load with MBP, each device's two units mirrored about the middle of its row between end dummies
   * - between the columns
     - two buses of Metal4 columns, one a net, the left one for the left column and the right one for the right column, joined above both columns by bridge tracks for the nets that both use
   * - right column
     - the divider in four rows of unit rppd segments with a dummy at each end of each row, the start-up pull-up of 41 rhigh segments with its dummies, and the three cmim units of CC

Each row has a channel of Metal3 tracks above it, one a net, and every terminal reaches its track on a Metal2 stub. The columns of each bus follow the supply side first, then VSS, then the ground side, and the nodes of high impedance (VA, VB, NCTAT, VBG, VREF and the divider junctions) last, so that VSS shields them from VDD. A run of ``signoff`` on the same layout with the columns in the order of their names, before commit 09066cc, gave a least PSRR of 54.9 dB at ss_cold and 35.9 dB at 1 MHz, against 62.2 dB and 51.0 dB in the table of section 10. The ports VDD, VSS and VREF are labelled on the pin and the text datatype of their Metal4 columns, and GATE and VBG are labelled beside them on the drawing datatype for probing, so that they make no ports. Every end dummy of a row or bank is an instance of the cell's instance list, MDS, MDE, MDI, MDP, MDC and MDL for the MOS rows, RD4 for the divider banks and RDSU for the pull-up, and the floorplan draws each from there and refuses a dummy that is missing or not shorted to its bulk net. The netlist therefore holds the 22 dummies that the layout draws beside the core, and both sides hold 500 devices. The core reaches the start-up sense through its CTAT node, which its drop runs up to the top edge of the core without a port.

The placement pieces in src/seawall/layout/pieces.py serve any block: a single-finger MOS unit with its gate brought up, a row of units with end dummies and a bulk tap, a bank of unit resistor segments in columns strapped end to end, the channel of tracks and the bus of columns. The checks of ``.ci/run`` on a clean clone at commit 09066cc gave the figures of the table below for both cells.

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
     - 473 devices and 3 ports match
     - 96 devices and 4 ports match
   * - pex
     - 4248 fF and 3063 resistors of wiring
     - 420.1 fF and 1313 resistors of wiring
   * - lef
     - 312.24 um by 330.05 um, 3 pins, all metal covered
     - 144.12 um by 97.88 um, 4 pins, all metal covered
   * - guard ring (``make check``)
     - closed ptap ring on VSS around the 28 diode cells
     - the same ring, in the core itself

The bounding box of the block is 103,055 um2 against the 40,000 um2 of the stretch row, which therefore misses and stays listed. The divider of 8 MOhm in rppd segments 0.5 um wide takes about 20,000 um2 by itself, and neither the floorplan nor the core is compacted yet. The core still leaves empty area above and below its row of M3 units, and the left column leaves empty area above the PMOS ring.

10 Rows after extraction
========================

Every row is held by ``signoff run`` on the netlist that the R and C extraction of the layout gives. The table below sets the figures of ``.ci/run`` on a clean clone at commit 09066cc, on the extracted netlist, above those of the schematic of section 8 (commit 03448ba), at the five corners that the lock held then.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 13 13 13 13

   * - Row and limit
     - Netlist
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - vref, 330 to 370 mV
     - extracted
     - 350.51
     - 368.60
     - 331.64
     - 360.49
     - 340.01
   * -
     - schematic
     - 350.20
     - 368.33
     - 331.29
     - 360.18
     - 339.70
   * - drift, at most 12 mV
     - extracted
     - 1.58
     - 2.50
     - 1.87
     - 1.70
     - 1.47
   * -
     - schematic
     - 1.69
     - 2.60
     - 1.77
     - 1.81
     - 1.58
   * - line, at most 5 mV
     - extracted
     - 0.006
     - 0.004
     - 0.010
     - 0.006
     - 0.007
   * -
     - schematic
     - 0.009
     - 0.005
     - 0.016
     - 0.008
     - 0.010
   * - psrr, at least 50 dB
     - extracted
     - 63.0
     - 62.2
     - 63.5
     - 63.0
     - 62.9
   * -
     - schematic
     - 89.8
     - 89.8
     - 81.0
     - 89.8
     - 89.7
   * - idd, at most 30 uA
     - extracted
     - 10.60
     - 7.45
     - 15.79
     - 10.63
     - 10.57
   * -
     - schematic
     - 10.60
     - 7.45
     - 15.81
     - 10.63
     - 10.58
   * - startup, at most 50 us
     - extracted
     - 7.01
     - 9.20
     - 4.92
     - 7.28
     - 6.73
   * -
     - schematic
     - 4.16
     - 7.07
     - 4.61
     - 5.43
     - 3.70
   * - psrr_1meg, at least 30 dB (stretch)
     - extracted
     - 51.5
     - 51.0
     - 52.2
     - 51.4
     - 51.5
   * -
     - schematic
     - 69.0
     - 69.4
     - 68.4
     - 69.0
     - 69.0
   * - digital_noise, at most 5 mV (stretch)
     - extracted
     - 1.45
     - 1.30
     - 1.28
     - 1.32
     - 1.29
   * -
     - schematic
     - 1.62
     - 1.46
     - 1.44
     - 1.49
     - 1.45

The mismatch stretch row gave a sigma of 7.28 mV over its 30 samples on the extracted netlist. Every binding row is met after extraction at every corner. The least margins are those of the vref row at ff_hot, 1.6 mV, and of the psrr row, 12.2 dB at ss_cold. Extraction costs 17 dB to 27 dB of PSRR, through the coupling of the wiring to VDD that section 9 describes, and it lengthens the start-up by up to 3.0 us.

In the same run the planted fault diode_ratio_one raised the drift to 90.0 mV at ss_cold, and startup_device_open, which leaves the drain of MSU unconnected in the layout, held VREF outside its band until the stop time of 100 us at every corner. Both count as caught.


11 Rows at seven corners
========================

The locked limits now hold two more corners, ss_cold_resbcs and ff_hot_reswcs, where the resistor section runs against the transistor section at the temperature extremes, and the divider is centred over all seven (section 4). The table below gives the figures of ``.ci/run`` on a clean clone at commit 1fbfd18, on two cores, each on the netlist that the R and C extraction of the layout gives.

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
   * - vref, 330 to 370 mV
     - 350.33
     - 368.41
     - 331.47
     - 372.46
     - 327.53
     - 360.30
     - 339.84
   * - drift, at most 12 mV
     - 1.58
     - 2.50
     - 1.87
     - 1.64
     - 2.00
     - 1.70
     - 1.47
   * - line, at most 5 mV
     - 0.006
     - 0.003
     - 0.010
     - 0.002
     - 0.016
     - 0.006
     - 0.007
   * - psrr, at least 50 dB
     - 62.9
     - 62.2
     - 63.5
     - 63.5
     - 62.2
     - 63.0
     - 62.9
   * - idd, at most 30 uA
     - 10.60
     - 7.45
     - 15.79
     - 9.29
     - 12.72
     - 10.63
     - 10.57
   * - startup, at most 50 us
     - 7.40
     - 9.60
     - 5.59
     - 7.15
     - 8.09
     - 7.63
     - 7.17
   * - psrr_1meg, at least 30 dB (stretch)
     - 51.2
     - 50.8
     - 51.8
     - 52.8
     - 49.6
     - 51.1
     - 51.2
   * - digital_noise, at most 5 mV (stretch)
     - 1.45
     - 1.30
     - 1.28
     - 1.30
     - 1.28
     - 1.33
     - 1.29

VREF leaves the window at the two new corners, by 2.46 mV at ss_cold_resbcs and by 2.47 mV at ff_hot_reswcs, so the vref row stays open in signoff/pending with these figures. The spread of 44.9 mV over the seven corners exceeds the window of 40 mV, so no centring of the divider alone can bring both inside, as DR4 expects. Every other binding row is met at all seven corners. The least margins are those of the psrr row, 12.2 dB at ss_cold, and of the start-up row, 40.4 us at ss_cold. The mismatch stretch row gave a sigma of 6.54 mV over its 30 samples at tt.

In the same run the planted fault diode_ratio_one raised the drift to 89.9 mV at ss_cold, and startup_device_open held VREF outside its band until the stop time of 100 us at every corner. Both count as caught. The whole job took 26 min 34 s on two cores, of which ``signoff run`` took 1,232 s.

12 KLayout extraction
=====================

``make extract`` extracts R and C of both laid-out cells with the 2.5D engine of klayout-pex 0.11.1, with the MIM capacitors kept as devices, and converts each netlist into build/bandgap/CELL.kpex.spice. The table below sets its netlists beside the netlists of Magic's extraction that ``signoff`` simulates, both counted and summed from the build of ``.ci/run`` on a clean clone at commit 1fcfefa. That run simulates the KLayout extraction of bandgap_core, so Magic's extraction of that cell is taken from the run at commit cd6e21d, whose layouts are the same.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Figure
     - bandgap_core, klayout-pex
     - bandgap_core, Magic
     - bandgap, klayout-pex
     - bandgap, Magic
   * - devices
     - 232
     - 232
     - 673
     - 673
   * - resistors
     - 13,328
     - 1,381
     - 22,667
     - 3,490
   * - capacitors
     - 10,101
     - 457
     - 29,201
     - 4,689
   * - sum of capacitance
     - 231 fF
     - 420 fF
     - 1,919 fF
     - 4,291 fF
   * - extraction time on two cores
     - 120 s
     - 
     - 164 s
     - 

``signoff`` takes the KLayout extraction of bandgap_core, and signoff/bandgap.toml names it there. It refuses that of bandgap, whose 1,919 fF of wiring lie under half of the 4,291 fF that it finds in Magic's, so the rows of section 11 stay measured on Magic's extraction of the whole block. ``signoff sim`` refuses the KLayout netlist of bandgap for the same reason.

The ten nets of the whole block with the most capacitance in Magic's extraction, VSS aside, are listed in the table below, each as the sum of every capacitor on any of its nodes. klayout-pex names only the nets that carry a text label. The other five were paired through the point that the name of a Magic node carries, in units of 5 nm, which was looked up on the conducting layers of klayout-pex's own LVS database, and their klayout-pex numbers are given in brackets.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - klayout-pex (fF)
     - Magic (fF)
   * - VDD
     - 255.4
     - 349.0
   * - GATE
     - 159.4
     - 209.3
   * - NCTAT
     - 114.7 ($198)
     - 174.8
   * - VCP
     - 110.3 ($287)
     - 162.6
   * - VBG
     - 121.5
     - 130.4
   * - VB
     - 116.2
     - 129.9
   * - VA
     - 103.5
     - 120.6
   * - K
     - 110.8 ($199)
     - 120.5
   * - X2
     - 94.2 ($291)
     - 113.5
   * - TAIL
     - 90.2 ($200)
     - 104.2

Magic gives these nets 7 % to 52 % more, which does not make the factor of 2.2. The gap lies in the poly resistors. Magic gives each junction of two segments of the divider, R1, R2 and the pull-up two nodes of about 3.8 fF each, 2,876 fF over its 833 nodes, while klayout-pex gives each junction 0.40 fF in its median. A hand calculation with the kit's poly values of Magic's extraction rules, 87.4 aF/um2 over the area and 44.5 aF/um along the edge, gives 6.7 fF for two half-segments of 0.5 um x 50 um, close to Magic's 7.6 fF a junction, so Magic counts the resistor body as wiring. The kit's rppd model already holds that body capacitance to its bulk, about 2.4 fF at each end of a 50 um segment from its ca and cp, so Magic's netlist holds it twice. klayout-pex leaves the body to the model and counts the Metal1 strap, whose median in the layout is 0.62 um2 with 4.72 um of edge, 0.21 fF to the substrate at 35.0 aF/um2 and 39.6 aF/um, to which it adds the coupling to the neighbouring straps. Set against klayout-pex's junctions, the double count comes to about 2.7 pF, more than the whole gap of 2.4 pF. Since the ten nets of the table lie higher in Magic as well, klayout-pex must hold more than Magic somewhere else, and that part has not been traced.

On VREF the capacitance of its metal to the substrate alone, from its drawn area and perimeter on each layer and the same per-area and per-edge values, is 21.4 fF, against 29.3 fF from klayout-pex and 32.0 fF from Magic, each of which adds the coupling to the neighbouring columns. Both tools lie within a factor of 1.5 of the hand figure there, and on the resistor junctions klayout-pex is the one that agrees with the kit's model. The refusal therefore rests mostly on capacitance that the rppd model holds already, and no layout change is made to pass it. seawall:klayout_extraction stays in signoff/pending with a reason that starts with tool:, and the closed loop below stands in for the rows.

``make kpex-corners`` runs the closed loop of ``make check`` on the KLayout netlist of the whole block at every locked corner, in place of the rows that ``signoff sim`` refuses to run on it. Its figures in the same CI run are set beside the dc bench on Magic's extraction in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - VREF at 27 C, KLayout (mV)
     - VREF at 27 C, Magic (mV)
     - VREF at the corner, KLayout (mV)
     - IDD at the corner, KLayout (uA)
   * - tt
     - 350.47
     - 350.33
     - 350.47
     - 10.54
   * - ss_cold
     - 368.54
     - 368.41
     - 367.73
     - 7.33
   * - ff_hot
     - 331.62
     - 331.47
     - 330.97
     - 15.78
   * - ss_cold_resbcs
     - 372.62
     - 372.46
     - 370.94
     - 9.11
   * - ff_hot_reswcs
     - 327.66
     - 327.53
     - 325.74
     - 12.71
   * - sf
     - 360.44
     - 360.30
     - 360.44
     - 10.57
   * - fs
     - 339.97
     - 339.84
     - 339.97
     - 10.51

On the KLayout netlist VREF lies 0.13 mV to 0.16 mV above the dc bench on Magic's at every corner, and it leaves the window at ss_cold_resbcs and ff_hot_reswcs as on Magic's. The closed loop took 127 s for the seven corners in that run. Drift, line, PSRR, start-up and mismatch have not been run on the KLayout netlist, since only ``signoff`` runs their benches.

13 Sensitivities of VREF
========================

This section gives the figures of the design before the attempts of section 14, with the units of M2 as long as M1. Section 14 gives the share of each quantity for the present design.

The sizing writes the sensitivities of VREF at tt and 27 C to sizing.json, taken from the sympy model of section 7 with the figures of the tables. Each is set in the table below beside a dc run of the emitted netlist at tt, closed loop, in which that one quantity is moved by an ideal element that stays in the test deck. The figures are those of the sizing and of tests/test_sensitivities.py on the build of commit 053d358.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 15 15

   * - Quantity
     - Sensitivity
     - Step
     - Predicted (mV)
     - Simulated (mV)
   * - threshold of M3
     - 0.439 V/V
     - +1 mV
     - +0.439
     - +0.438
   * - rppd sheet, through the branch current
     - -30.6 mV per unit
     - +2 % of R1 and R2
     - -0.612
     - -0.683
   * - rppd sheet, through the divider load
     - +14.5 mV per unit
     - +2 % of R3 and R4
     - +0.291
     - +0.285
   * - slope factor of the pair
     - +109 mV per unit
     - 
     - 
     - 
   * - amplifier offset across R1
     - 2.03 V/V
     - +1 mV
     - +2.031
     - +2.083

The slope factor enters only through the voltage n UT ln N across R1, so an offset across R1 is a change of the slope factor by the offset over UT ln N, and the offset run checks the slope factor's term as well. The sheet through the branch current is checked with a series resistor of 2 % at the top of R1 and R2, which keeps the ratio of the two, and the divider load with 2 % on R3 and R4, which keeps the divider ratio. Each dc run agrees with the model within 12 %.

The spread of 44.93 mV between ss_cold_resbcs (372.47 mV) and ff_hot_reswcs (327.54 mV) at 27 C is made up as in the table below. Each line sets one group of figures of the low corner to those of the high corner alone, in the sympy model. The threshold of M3 is taken as its VGS at the low corner's current, so that the share of the current stays with the resistors.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Step from ff_hot_reswcs to ss_cold_resbcs
     - Share of the spread (mV)
   * - threshold of M3
     - +90.0 mV of VGS3
     - +39.49
   * - rppd sheet, through the branch current
     - sheet 0.820 times as large
     - +6.02
   * - rppd sheet, through the divider load
     - sheet 0.819 times as large
     - -2.97
   * - slope factor of the pair
     - +0.0234
     - +2.56
   * - sum
     - 
     - +45.09

The threshold of M3 makes nearly nine tenths of the spread, and the opposed resistor section adds 6.0 mV through the branch current, of which the divider load takes back 3.0 mV. Setting the resistor section against the process section is what moves the two new corners past the locked ones. The sum exceeds the spread by 0.16 mV, the part that the groups share. Recentring the divider moves every corner alike and cannot shrink the spread, so an attempt that keeps the topology has to weaken the path by which the threshold of M3 reaches VREF, or let another term cancel part of it.


14 Attempts on the spread of VREF
=================================

Section 13 shows that the threshold of M3 makes nearly nine tenths of the spread of VREF, and that recentring cannot help. Three design changes that keep the topology of section 1 were therefore built through the sizing, each by one field of specs/bandgap.py on the tool of commit 22dfc2e, with ``make all`` in a copy of its own. Each was measured on two cores of its own by ``signoff sim signoff/bandgap.toml dc temp tran --schematic -j 2`` on the schematic and by ``signoff run signoff/bandgap.toml -j 2`` on the R and C extraction of its layout. The attempts are listed in the table below.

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

The predicted VREF of the sizing, the dc bench on the schematic and the dc bench after extraction are set out at each locked corner in the table below, all at 27 C and in mV. The design before the attempts is that of section 11, whose figures come from ``.ci/run`` at commit 1fbfd18.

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

The fit of ``make views WORKERS=4`` at commit d220c6b, for the block with the units of M2 at 0.6 um, is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Largest miss of its runs, bound
   * - VREF at 25 C and 3.3 V
     - 350.892 mV
     - 0.25 uV, 10 uV
   * - supply current at 25 C and 3.3 V
     - 10.488 uA
     - 0.003 %, 0.5 %
   * - PSRR at low frequency, first pole
     - 97.99 dB, 3527 Hz
     - 0.01 dB, 2 dB
   * - start level
     - 1.22 V
     - 
   * - delay and time constant at 3.3 V
     - 1.000 us, 0.918 us
     - 0.9 % of the settling time, 5 %

``make model-check`` loads the .osdi with ``pre_osdi`` and runs it and the netlist on the same decks at 27 C and at 2.85 V and 3.45 V, which the fit did not use, with the temperature sweep from -40 C to 120 C in steps of 10 C. It refuses an .osdi that is not the one that ``make model`` compiled from the .va, and it writes build/bandgap/model_check.json. The table below sets the model beside the transistor-level block in the run of ``make model-check WORKERS=4`` at commit d220c6b.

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
     - 350.876 mV
     - 350.876 mV
     - 1 mV
   * -
     - 3.45 V
     - 350.871 mV
     - 350.871 mV
     - 1 mV
   * - slope from -40 C to 120 C
     - 2.85 V
     - 0.758 uV/K
     - 0.763 uV/K
     - 10 %
   * -
     - 3.45 V
     - 0.758 uV/K
     - 0.746 uV/K
     - 10 %
   * - supply current at 27 C
     - 2.85 V
     - 10.470 uA
     - 10.469 uA
     - 5 %
   * -
     - 3.45 V
     - 10.575 uA
     - 10.575 uA
     - 5 %
   * - supply current at 120 C
     - 2.85 V
     - 13.540 uA
     - 13.522 uA
     - 5 %
   * - PSRR at 10 kHz
     - 2.85 V
     - 88.93 dB
     - 88.96 dB
     - 3 dB
   * -
     - 3.45 V
     - 86.74 dB
     - 86.65 dB
     - 3 dB
   * - settling time
     - 2.85 V
     - 6.73 us
     - 6.73 us
     - 20 %
   * -
     - 3.45 V
     - 5.28 us
     - 5.21 us
     - 20 %

Every figure holds. The largest relative misses are 1.6 % of the slope and 1.2 % of the settling time at 3.45 V, and 0.13 % of the supply current at 120 C and 2.85 V. The slope of this block is near zero, so its limit of 10 % is a small absolute figure, 0.08 uV/K, and a block whose mean slope came still closer to zero would fail the check rather than pass it falsely. The model reproduces the block at tt only, with no process or resistor corner and no mismatch. ``make model-check`` took 9 s on four cores in that run, and on the earlier block with equal lengths ``make model`` took 11 s and ``make model-check`` 15 s on two.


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

The sensitivities come from the sizing's own small-signal equations of the closed loop at tt, not from dc runs. The amplifier holds VA plus its input offset equal to VB, so an offset reaches VREF through the net loop resistance R1 + 1/g2 - 1/g1, 66.19 kOhm, and through the impedance at VBG, R2 + 1/g3 in parallel with the divider, 376.9 kOhm. This gives 2.450 V/V, the offset sensitivity of the sympy model to four digits. A current error at a folding node is referred to the input through the transconductance of the pair, a mirror error enters as a current into VA, VB or VBG, and a resistor enters through R1 in the loop, through R2 in the CTAT branch and through the ratio of the divider. A threshold term is counted as a shift of the gate, and a mobility, width or length term as a relative change of the drain current. The start-up is off in normal operation and draws no current from the core, so its line carries a sensitivity of zero.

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
     - 1.871 mV a side
     - +2.453, -2.453 V/V
     - 6.540
     - 68.1 %
   * - M1 against M2
     - 0.990 mV (M1), 0.452 mV (M2)
     - -2.434, +2.419 V/V
     - 2.664
     - 11.3 %
   * - input pair MI1 and MI2
     - 0.717 mV a side
     - +2.450, -2.450 V/V
     - 2.509
     - 10.0 %
   * - mirrors MP1 to MP3
     - 0.556 mV each
     - -1.069, +3.009, -1.940 V/V
     - 2.099
     - 7.0 %
   * - amplifier loads MPL1 and MPL2
     - 0.556 mV a side
     - +1.834, -1.834 V/V
     - 1.457
     - 3.4 %
   * - R1 against R2
     - 0.092 % (R1), 0.041 % (R2)
     - -168.5, +131.1 mV per unit
     - 0.199
     - 0.06 %
   * - M3
     - 0.434 mV
     - -0.410 V/V
     - 0.179
     - 0.05 %
   * - R3 against R4
     - 0.022 % (R3), 0.025 % (R4)
     - -190.9, +207.0 mV per unit
     - 0.093
     - 0.01 %
   * - start-up MSU and MSD
     - 2.475 mV (MSU), 0.369 mV (MSD)
     - 0
     - 0
     - 0
   * - sum
     -
     -
     - 7.923
     -

The sinks are the largest line, as Seawall sizer architecture, section 4.4, expects, and with M1, M2 and the input pair made perfect 7.03 mV would remain. The tail, the cascodes and the bias devices reach VREF only through cascoded or common paths and are not lines of the budget.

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

The run of ``make budget-check WORKERS=4`` on a build from commit a24b680 with the budget's sources added is given in the table below, with the ratio of each run to its budget. The time of a sample hold is the wall time of its 300 runs on four cores, and that of a ten-sigma hold the sum of its two runs, each on one core.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 10 12

   * - Hold
     - Budget (mV)
     - Run (mV)
     - Ratio
     - Time (s)
   * - sum, 300 samples
     - 7.923
     - 7.901
     - 0.997
     - 73
   * - sinks alone, 300 samples
     - 6.540
     - 6.480
     - 0.991
     - 84
   * - amplifier sinks, ten sigma
     - 6.540
     - 6.737
     - 1.030
     - 1.7
   * - M1 against M2, ten sigma
     - 2.664
     - 2.662
     - 0.999
     - 2.7
   * - input pair, ten sigma
     - 2.509
     - 2.507
     - 0.999
     - 3.0
   * - mirrors, ten sigma
     - 2.099
     - 2.094
     - 0.998
     - 2.9
   * - amplifier loads, ten sigma
     - 1.457
     - 1.479
     - 1.015
     - 2.7

Every hold is met. The first 30 samples of the same run give 7.485 mV on the schematic, and the 30 samples of the last sign-off run gave 7.56 mV on the extraction (section 14), both inside the 13 % standard error of a 30-sample sigma. Ten sigma of the sinks moves VREF from 278.1 mV to 412.8 mV, and the run still lies within 3 % of the linear line. The lines R1 against R2, M3, R3 against R4 and the start-up lie below 2 % of the variance and are listed as computed and not run. The whole target took 161 s on four cores, 414 s of processor time, and adds nothing to CI.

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
     - 373.3 fF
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
     - 4.13 GOhm
   * - dominant pole, load-mirror pole and zero
     - p1, p2, z
     - 6.11 Hz, 5.10 MHz, 9.26 MHz

The unity-gain frequency is found by bisection of the magnitude of T on a log scale, and the phase margin is 180 deg less the lag of the two poles and the zero there. A net loop resistance at or below zero, which would make the loop positive, and a figure that is not a finite number above zero are refused with the corner at fault.

The table below sets the probe beside the prediction at every locked corner. The runs were made with ``make all`` and ``make check`` on the tree of commit a24b680 with the changes of this section, which leave bandgap.spice and bandgap_core.spice byte-identical to those of views/bandgap/ and the layouts unchanged under strmcmp.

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
     - 95.37 dB
     - 94.37 dB
     - 316.9 kHz
     - 318.8 kHz
     - 81.1 deg
     - 84.5 deg
   * - ss_cold
     - 96.06 dB
     - 96.28 dB
     - 234.8 kHz
     - 234.8 kHz
     - 82.3 deg
     - 85.2 deg
   * - ff_hot
     - 80.08 dB
     - 77.37 dB
     - 387.9 kHz
     - 388.1 kHz
     - 79.7 deg
     - 83.7 deg
   * - ss_cold_resbcs
     - 95.11 dB
     - 95.63 dB
     - 253.3 kHz
     - 254.4 kHz
     - 82.5 deg
     - 85.4 deg
   * - ff_hot_reswcs
     - 78.54 dB
     - 76.49 dB
     - 362.3 kHz
     - 362.7 kHz
     - 79.4 deg
     - 83.4 deg
   * - sf
     - 95.10 dB
     - 94.15 dB
     - 296.5 kHz
     - 298.2 kHz
     - 81.1 deg
     - 84.5 deg
   * - fs
     - 95.50 dB
     - 94.46 dB
     - 334.8 kHz
     - 336.6 kHz
     - 81.0 deg
     - 84.4 deg

The check holds the prediction at tt within 20 % of the unity-gain frequency and 10 deg of the phase margin, and it passes there with 0.6 % and 3.4 deg. At the other corners the figures are recorded in checks.json and printed, not held. The prediction finds the unity-gain frequency within 0.6 % at every corner and reads the margin 2.9 deg to 4.0 deg high. The model leaves out the poles at VA, NPAIR and the cascode nodes PL1 and PL2, each of which adds lag of this kind. Its DC gain lies between 2.7 dB below and 0.5 dB above the probe, much as the amplifier gain of section 4 lies against its held-bias runs. The least margin is 79.4 deg at ff_hot_reswcs, so no corner lies below 45 deg. The figure of predicted.loop_unity_hz in sizing.json, which takes CC alone and R1 alone, reads 418.1 kHz at tt, 32 % above the probe.

Which path of the loop is positive was found by holding one pair gate at its operating point. The gate of MI1 or MI2 is moved to a net joined to its input by a choke of 1e12 H and held to ground by 1e6 F, so it keeps its dc bias and stands still from far below the sweep upwards. The runs were made at tt by ``PYTHONPATH=src python -m seawall.loop build/bandgap`` on the same build, and their results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Input held
     - Loop gain at 0.1 mHz
     - Phase
     - Loop
   * - VA, the gate of MI1
     - 99.18 dB
     - 0.0 deg
     - negative
   * - VB, the gate of MI2
     - 90.17 dB
     - 180.0 deg
     - positive

The path through M1 and MI1, which reaches MNC1 without the load mirror, is therefore the positive loop, and the path through R1, M2, MI2 and the load mirror is the negative one. The two gains, 90,990 and 32,250, stand in a ratio of 2.82, as (R1 + 1/gm2) gm1 does with the terms at tt, and their difference of 58,740, or 95.38 dB, is the loop gain of the whole loop to within 0.01 dB.

The loop section adds 12.8 s to ``seawall check bandgap`` on one core, which took 33.5 s in all, and the drain runs add 0.5 s to the sizing. tests/test_loop.py holds the bounds of the comparison, the pick of the least margin, the refusal of a garbled probe output, the double-injection formula on a loop whose return ratio is known in closed form and in ngspice, and the prediction against a hand calculation. The loop is measured on the schematic only, because the extracted netlist is flat and offers no branch for the probe.
