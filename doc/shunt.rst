.. ---------------------------------------------------------------------------
.. shunt.rst   sizing record of the shunt regulator module
.. ---------------------------------------------------------------------------

=====================================
Shunt regulator module sizing record
=====================================

1 Design
========

The module is the shunt regulator of *Design and preliminary results of a shunt voltage regulator for a HV-CMOS sensor in a 150 nm process*, section 2.3, sized for 10 mA per module as in *Shunt Regulator in TJ180 technology* (Seawall sizer architecture, section 5). An input current flows into VOUT, and an sg13_hv_nmos shunt device sinks what the module does not use. The bandgap of the project is supplied from VOUT and gives VREF. The divider R5, R6 of 59 and 7 unit rppd segments returns VOUT divided by G = 66 / 7 = 9.4286 to a PMOS-input error amplifier, which drives the shunt gates. A Miller capacitor CM from VOUT to the gate line compensates the loop over the whole load range. Until the bandgap runs, a hold pulls the gate line low and a clamp of two NMOS diodes drives it from VOUT, and both are released once the module is ready.

The module is specified in specs/shunt.py, sized by seawall.sizing.shunt and written as the cell shunt, which instantiates the cell bandgap. It is held at netlist level in this step, and its layout follows in a later one. The ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Node
   * - VOUT
     - input current and regulated output, the supply of the bandgap and of every device of the module
   * - VSS
     - ground
   * - GDRV
     - amplifier output with CM, the clamp and the hold, one side of the loop break
   * - GSH
     - the shunt gates alone, the other side of the loop break

GDRV and GSH are joined at the level above. The loop bench places a Tian probe between them, and every other bench joins them with a 0 V source.

The devices are listed in the table below with the sizes that the sizing writes for specs/shunt.py.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Device
     - Size
     - Role
   * - MSH_1 to MSH_27
     - 100/0.45 um, 10 fingers each
     - shunt device, near gm/ID of 22 per volt at 1 mA and tt
   * - R5, R6
     - 59 and 7 segments of 2/20 um rppd
     - feedback divider, with the ready tap TAPH 15 segments above VSS
   * - MEA1, MEA2
     - 60/8 um sg13_hv_pmos
     - input pair in the n-well on VOUT, so that the body effect lifts the amplifier's ceiling
   * - MEN1, MEN2
     - 80/8 um sg13_hv_nmos
     - load mirror of the pair
   * - MPT
     - 1/8 um sg13_hv_pmos
     - tail, one unit against the 37 of MB3
   * - RB, MB1 to MB3
     - 31 segments of 0.5/50 um rhigh
     - bias of about 0.5 uA from VOUT, mirrored to the PMOS reference MB3
   * - MR1, MR2 and MQ1, MQ2
     - 4/2 um sg13_hv_pmos, MQ1 8/2 um
     - ready once TAPH is above VREF, that is VOUT above about 1.55 V, and once VREF is above n UT ln 32
   * - MIN, MIN1, MPU, MIP2, MIN2
     - 2/1 um and 1/8 um
     - NRDY falls when both conditions hold, and RDY is its inverse
   * - RH, MHD, MH, MHK
     - one 0.5/50 um rhigh segment, 2/8 um
     - hold: a copy of the RH current pulls the gate line low until RDY shorts MHD
   * - MD1, MD2, MCS
     - 8/1 um diodes, 2/1 um switch
     - clamp from VOUT into the gate line until NRDY falls
   * - CM_1 to CM_9
     - 38.5 um cmim squares, 20.0 pF in all
     - Miller capacitor, top plate on GDRV

2 Sizing
========

The sizing writes the equations of section 5 of the architecture as code at the seven locked corners.

- The divider takes the fewest lower units that make G a whole count of units, 7, and R5 the rest, 59.
- The shunt device is drawn from the gm/ID target at 1 mA less the module's own current at tt. Its VGS at 10 mA must lie 0.1 V below the amplifier's ceiling, the tail voltage less the pair's saturation voltage, at every corner. At ss_cold 0.81 V stands against a ceiling of 1.58 V.
- The tail current is the least that keeps the predicted phase margin at 10 uF and 1 mA above 90 deg less atan(0.7), 55 deg, at every corner. It is set by the ratio of MB3 to MPT, 37, so that it follows the bias current from rhigh, which varies by a factor of 2.5 over the corners.
- The phase margin is predicted at all fourteen points of the stability row by a two-node model broken at the shunt gates. Its return ratio takes both the path through the divider and the amplifier and the local path through CM, with the amplifier's gm and output conductance, the shunt's gm and gate capacitance, the conductance at VOUT and the load. A margin below 45 deg at any point is refused.
- The amplifier's DC gain must reach 300 at both ends of the current range at every corner.
- The regulation budget is written line by line, each refused past its own limit and their sum past 33 mV. The static line is G times the swing of the gate from the mirror balance divided by the gain, the load line the change of that term from 1 mA to 10 mA, the offset line G times the input offset sigma from the kit's mismatch coefficients, and the divider line VOUT times the sigma of G from the rppd sheet mismatch. The random lines count at 4 sigma.
- The clamp level at both ends of the current range must lie 0.1 V above the ready level and 0.1 V below 3.6 V at every corner.

The mismatch coefficients are read from the kit's model files. They are sg13g2_hv_nmos_delvto_mm = 7 mV um, sg13g2_hv_pmos_delvto_mm = 4.5 mV um and the factuo_mm of both in sg13g2_moshv_mismatch.lib, and smm_rsh = 1.5 % um of the rppd subcircuit in resistors_mod_mismatch.lib, each divided by the square root of the drawn area.

3 Budget and regulation
=======================

The lines of the budget at their worst corner, as sized, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Line
     - Predicted
     - Limit
     - Note
   * - static
     - 2.48 mV
     - 4 mV
     - ff_hot_reswcs, gain 1037
   * - load
     - 1.68 mV
     - 5 mV
     - ff_hot_reswcs
   * - offset
     - 4.51 mV sigma
     - 4.71 mV sigma
     - 0.478 mV sigma at the input
   * - divider
     - 2.80 mV sigma
     -
     - 0.085 % sigma of G
   * - sum
     - 25.4 mV
     - 33 mV
     - random lines at 4 sigma

In the sign-off run of ``.ci/run`` at commit 097ce41, on the schematic, the regulation bench swept the input current from 1 mA to 10 mA in steps of 0.25 mA. The table below gives, at each corner, the predicted static and load lines beside the measured deviation and the swept change of VOUT.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Static
     - Load
     - Sum
     - Regulation
     - Swept change
   * - tt
     - 0.83 mV
     - 0.61 mV
     - 1.44 mV
     - 0.042 %, 1.40 mV
     - 0.587 mV
   * - ss_cold
     - 0.70 mV
     - 0.51 mV
     - 1.21 mV
     - 0.036 %
     - 0.495 mV
   * - ff_hot
     - 1.79 mV
     - 1.32 mV
     - 3.11 mV
     - 0.149 %
     - 1.215 mV
   * - ss_cold_resbcs
     - 0.66 mV
     - 0.52 mV
     - 1.18 mV
     - 0.035 %
     - 0.505 mV
   * - ff_hot_reswcs
     - 2.48 mV
     - 1.68 mV
     - 4.16 mV
     - 0.212 %, 6.96 mV
     - 1.483 mV
   * - sf
     - 0.88 mV
     - 0.64 mV
     - 1.52 mV
     - 0.044 %
     - 0.598 mV
   * - fs
     - 0.78 mV
     - 0.61 mV
     - 1.39 mV
     - 0.041 %
     - 0.581 mV

At 27 C the lines hold the measurement within 0.1 mV. At 120 C the deviation exceeds the lines by up to 2.8 mV. The budget leaves out the leakage of the hold and clamp devices into the gate line, which grows at 120 C, and that leakage was not measured here. The change of VREF over the sweep stays below 0.1 uV at every corner. On the 30 fixed-seed mismatch samples at tt the regulation figure reached 0.368 % at most, with a mean of 0.157 % and a sigma of 0.107 %, 3.5 mV, against the 5.3 mV sigma of the two random lines.

4 Loop
======

The loop bench breaks the loop between GDRV and GSH with a Tian probe and gives the DC loop gain, the last unity crossing and the phase margin there. In the same run the least margin of the 98 points was 51.3 deg at ff_hot, 10 uF and 1 mA, and every point at 10 pF to 1 uF lay between 85 deg and 94 deg. The table below gives the two ends of the row beside the two-node model.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Corner
     - 10 uF, 1 mA predicted
     - 10 uF, 1 mA measured
     - 10 pF, 10 mA predicted
     - 10 pF, 10 mA measured
   * - tt
     - 65.3 deg
     - 64.5 deg
     - 91.6 deg
     - 86.5 deg
   * - ss_cold
     - 71.3 deg
     - 72.6 deg
     - 91.6 deg
     - 85.8 deg
   * - ff_hot
     - 55.6 deg
     - 51.3 deg
     - 91.7 deg
     - 87.3 deg
   * - ss_cold_resbcs
     - 62.0 deg
     - 63.2 deg
     - 91.6 deg
     - 85.8 deg
   * - ff_hot_reswcs
     - 66.1 deg
     - 61.6 deg
     - 91.7 deg
     - 87.2 deg
   * - sf
     - 65.4 deg
     - 64.6 deg
     - 91.6 deg
     - 86.5 deg
   * - fs
     - 65.3 deg
     - 64.5 deg
     - 91.6 deg
     - 86.4 deg

At 10 uF the output pole lies below the main crossing near 300 Hz, so the margin is that of the gate-line pole against the output pole. At 10 pF the local path through CM crosses near 1 GHz with one pole. The main loop there crosses at gm beta / CM of the error amplifier, 166 Hz at tt, and the right-half-plane zero gm/CM of the shunt lies at 0.88 GHz at 10 mA. The sizing refuses a zero less than ten times the main crossing at any corner, and its least ratio for specs/shunt.py is 3.5 million at ff_hot (tests/test_shunt_sizing.py, the check_zero cases). The model leaves out the drain junction of the shunt device, which adds to the load at 1 GHz, so its crossing there lies 23 % above the measured 1.019 GHz at tt.

``make check`` runs the loop bench at tt at both ends and holds the margin within 10 deg of the model at both and the crossing within 20 % at 10 uF. It also takes the loop gain at 1 mA and 10 mA, 80.57 dB and 79.36 dB, with the model's open-loop resistance at VOUT, integrates Rol / (1 + T) as a power of the current, and holds that prediction of the load line, 0.646 mV, within 20 % of the swept 0.587 mV.

5 Start-up
==========

Until VREF is valid and VOUT has passed about 1.55 V the hold sinks a copy of the RH current, about 16 uA at 3.3 V, from the gate line, which the error amplifier cannot overcome with its tail of 14 nA. Through CM the gate line then follows VOUT, so VOUT rises at the hold current over CM until the clamp conducts, between 2.0 V at ff_hot_reswcs and 3.1 V at ss_cold_resbcs by the sizing. Once ready, the error amplifier slews VOUT to its set point at its tail current over CM, about 0.7 V a millisecond.

The start-up bench steps the input current from 0 to 1 mA and to 10 mA in 1 us into 10 pF and 10 uF, at ss_cold and ff_hot. Its two stretch rows are held as goals, a peak of VOUT of at most 3.6 V and a final VOUT within 1 % of G times VREF. In the same run the highest peak was 3.553 V at ss_cold, 10 uF and 1 mA, where VOUT overshoots because the error amplifier has pulled the gate line to ground during the 33 ms that the input current takes to charge 10 uF. The final values lay within 0.15 % at every case. With the bandgap of the attempts on its area (Bandgap sizing record, section 18) the bench integrates by Gear's method, for the reason of section 7. ``signoff sim signoff/shunt.toml startup --schematic`` on the build of commit 2d2e4d6 then gave a highest peak of 3.550 V, again at ss_cold, 10 uF and 1 mA, and final values within 0.15 %.

6 Operating point
=================

``make check`` in that run held the closed module at tt and 27 C at 1 mA and 10 mA to the predicted ID and gm of the bias, the amplifier and the shunt unit within 10 %, and the hold and clamp devices below 1 nA. All 22 device points held. The shunt unit carried 34.0 uA against 34.8 uA predicted at 1 mA and 361 uA against 368 uA at 10 mA.

7 Simulation of the module
==========================

Newton finds the working point of the module only from close by, because the ready logic has states that hold at the wrong VOUT as well. ``seawall nodesets shunt`` therefore starts the module in ngspice from zero with 1 mA into 10 pF at ss_cold, tt and ff_hot, sweeps each on to 10 mA and writes the voltages of every transistor net as nodesets into build/shunt/shunt.nodesets.spice. The benches include that file, whose values the corner's vdd and the bench's input current pick. A plain operating point from zero, which the design review asks for, lands in the wrong state and is not run.

The bandgap's start under a supply that rises over more than about 100 us stops ngspice with a timestep too small, also for the bandgap alone with an ideal ramp, unless the step stays under about 200 ns. The start-up bench and the runs of the nodesets therefore carry a train of breakpoints over the first 100 us and hold the step at 1 us or below over the charge of 10 uF at ss_cold. With the bandgap of commit 86bb509 the trapezoidal rule still lost its step, to 6e-19 s, at VOUT near 1.53 V in the cold run at 10 uF and 10 mA, so the start-up bench integrates by Gear's method. On the build of commit 2d2e4d6 the seven runs that the trapezoidal rule finished give the same peak and final value by either method to within 0.0001 V and 0.001 %, and the cold run at 10 uF and 10 mA gave the same figures by Gear's method and by the trapezoidal rule with the default solver in place of KLU.

8 Not yet done
==============

The module has no layout, so drc, lvs, pex and lef have nothing to judge, and the three binding rows stay open in signoff/pending after extraction while they are met on the schematic. The start-up is held at ss_cold and ff_hot only, and the budget does not carry the leakage into the gate line at 120 C.
