.. ---------------------------------------------------------------------------
.. design_review.rst   findings of the design review and their coverage
.. ---------------------------------------------------------------------------

===================================
Seawall sizer design review record
===================================

1 Scope
=======

This record is the project's account of the findings of the plan's design review (Seawall sizer design review, section 2). For each finding it gives the severity, the fix that the project carries and the test or run that covers the fix now. Where that test or run is not built yet, the record says so and names the later step that brings it. The figures of the failing cases are those of the design review itself.

The bandgap is the all-MOS reference of *Design and preliminary results of a shunt voltage regulator for a HV-CMOS sensor in a 150 nm process*, section 2.2, ported to sg13_hv devices, and the shunt module is the one of section 2.3 of the same paper (Seawall sizer architecture, sections 4 and 5).

2 Findings
==========

The findings DR1 to DR7 are listed in the table below, most serious first. DR8 and DR9 follow in section 3, DR10 to DR12 in section 4 and DR13 to DR17 in section 5. Tests are named by their pytest node under tests/.

.. list-table::
   :header-rows: 1
   :widths: 5 15 7 24 24 25

   * - ID
     - Title
     - Severity
     - Failing case
     - Fix
     - Coverage now
   * - DR1
     - Bandgap amplifier cannot reach the mirror gates
     - critical
     - A PMOS pair with an NMOS mirror load tops out near 1.3 V while the mirror gate line has to sit near 2.55 V, so the loop never closes and VREF and idd both leave their limits.
     - A PMOS-input folded cascode drives the gate line from its PMOS cascode side, with the input pair in its own n-well. The tables reach VSB = 2.4 V, and the sizing refuses an output range that misses VDD minus VSG at ss_cold and ff_hot. The shunt device is sized 0.1 V below the error amplifier ceiling.
     - Partly built. The gm/ID tables sweep VSB up to 2.4 V, and a lookup just outside any axis raises an error naming the axis and the value (tests/test_tables.py::test_lookup_just_outside_raises, test_gm_id_above_the_curve_raises). The bandgap amplifier is a PMOS-input folded cascode with its output on the PMOS cascode side and its pair in its own n-well (tests/test_instances.py::test_input_pair_sits_in_its_own_well). The sizing refuses an output range that misses the gate line and a gain below 56 dB at any corner (tests/test_sizing.py::test_output_range_bound, test_gain_bound, test_sizing_refuses_a_gain_bound_just_past_its_least_corner, test_sizing_refuses_a_mirror_that_cannot_stay_saturated, test_every_corner_holds_its_bounds). ``make check`` holds MP1 and every other device within 10 % of the ngspice operating point at tt with the amplifier output held, and runs the closed loop at ss_cold and ff_hot (Bandgap sizing record, sections 5 and 6). The dc bench of ``signoff run`` holds VREF after extraction at every locked corner, ss_cold and ff_hot among them (Bandgap sizing record, section 10). For the shunt module the error amplifier's pair sits in the n-well on VOUT, which lifts its ceiling to 1.58 V at ss_cold, and the sizing refuses a shunt VGS at 10 mA less than 0.1 V below that ceiling at any corner (tests/test_shunt_sizing.py::test_gate_just_past_the_ceiling_fails). ``make check`` holds the amplifier and the shunt device within 10 % of the ngspice operating point at 1 mA and 10 mA (Shunt regulator module sizing record, section 6).
   * - DR2
     - Shunt loop has no compensation over 10 pF to 10 uF
     - critical
     - As the load runs from 10 pF to 10 uF the output pole sweeps across the gate pole, and half of the fourteen load and current points fall below 45 degrees of phase margin.
     - A Miller capacitor of about 20 pF from VOUT to the shunt gate, the error amplifier gm sized at 10 uF and 1 mA, the right-half-plane zero checked at 10 pF and 10 mA, and a loop-gain probe in series with the shunt gate terminal so that every loop is broken.
     - Built on the schematic. CM is 20.0 pF of cmim from VOUT to GDRV, the tail current is sized at 10 uF and 1 mA for 55 deg at every corner, the right-half-plane zero is written at every point and refused below ten times the main crossing at 10 pF and 10 mA (tests/test_shunt_sizing.py::test_zero_just_past_the_spread_fails), and the two-node model predicts the margin at all fourteen points and refuses one below 45 deg (tests/test_shunt_sizing.py). The loop bench puts a Tian probe between GDRV and GSH, and ``signoff run`` in ``.ci/run`` at commit 097ce41 measures all 98 points on the schematic with a least margin of 51.3 deg at ff_hot, 10 uF and 1 mA. ``make check`` holds the two ends of the row within 10 deg of the model at tt in that run, 64.5 deg against 65.3 deg and 86.5 deg against 91.6 deg (Shunt regulator module sizing record, section 4). The row stays open after extraction until the module is laid out.
   * - DR3
     - Shunt module has a wrong stable state at start-up
     - critical
     - Until the bandgap runs VREF is zero, so the error amplifier turns the shunt fully on and holds VOUT near 1.2 V, where the bandgap cannot start.
     - A clamp of sg13_hv_nmos diodes drives the shunt gate from VOUT until the bandgap reports ready, and the error amplifier output is held low until then.
     - Built on the schematic. A hold pulls the gate line low and a stack of two sg13_hv_nmos diodes drives it from VOUT until RDY, which needs VREF above n UT ln 32 and VOUT above about 1.55 V. The sizing places the clamp 0.1 V above that level and 0.1 V below 3.6 V at every corner. The start-up bench steps the input current from 0 to 1 mA and to 10 mA in 1 us into 10 pF and 10 uF at ss_cold and ff_hot, and its goals hold the peak at 3.553 V at most and the final VOUT within 0.15 % of its set point in ``.ci/run`` at commit 097ce41 (Shunt regulator module sizing record, section 5). An operating point from zero is not run, because Newton lands in the wrong state of the ready logic. The benches start from nodesets of the state that the module reaches by its own start (Shunt regulator module sizing record, section 7).
   * - DR4
     - VREF window is nearly filled by process spread
     - critical
     - The threshold spread alone moves VREF by about 20 mV each way after the divider, so the locked corners keep about 2 mV of margin and the crossings ss with res bcs and ff with res wcs fall outside 330 mV to 370 mV.
     - The budget carries every term. The divider ratio is centred on the mid-point of the predicted corner extremes, M3 takes the length with the least corner spread, and the row stays untrimmed. The two crossings stay listed as open until a design change recovers them.
     - Built. The sizing predicts VREF at every locked corner and at the two crossings from the gm/ID tables, centres the divider on the middle of the corner extremes, and gives M3 the length of least VGS spread over the process sections (tests/test_sizing.py::test_vref_is_centred_on_the_locked_corners, test_middle_takes_both_extremes_in_any_order, test_m3_takes_the_length_of_least_spread). The dc bench of ``signoff run`` measures VREF at every locked corner on the schematic, and the prediction lies within 0.33 mV of it at each (Bandgap sizing record, section 8). The crossings were first run outside CI by ``make crossings`` at commit 3f6a16f and missed as this finding expected, 372.12 mV at ss with res bcs and 327.27 mV at ff with res wcs. The sizing writes the sensitivities of VREF, each held against a dc run with that one quantity moved (tests/test_sensitivities.py::test_sensitivity_against_a_moved_dc_run), and before the attempts the threshold of M3 made 39.5 mV of the 44.9 mV spread over the seven locked corners, where VREF left the window at ss_cold_resbcs and ff_hot_reswcs (Bandgap sizing record, sections 11 and 13). Of three design changes that keep the topology, the units of M2 drawn at 0.6 um against 1 um for M1 make the pair difference fall at the slow corners as VGS3 rises. VREF then lies between 347.53 mV and 352.35 mV after extraction at all seven corners, no sample of 30 leaves the window at the sections of any extreme corner, and the row has left signoff/pending (Bandgap sizing record, section 14). ``make crossings`` at commit 0a5aa59 holds every row at the crossings, VREF being 352.06 mV at ss with res bcs and 347.25 mV at ff with res wcs (Bandgap at the crossings of the ranges, section 2).
   * - DR5
     - Output divider loads VBG and is too large at 100 nA
     - major
     - At 100 nA a divider that takes a tenth of the branch current needs 80 MOhm, which costs about 109,000 um2 and gives VREF a time constant of 142 us against the 50 us start-up row.
     - The branch current rises to about 1 uA with the diodes widened to stay in weak inversion, the divider comes down to about 8 MOhm, and the node equation I = I3 + VBG / (R3 + R4) is carried in the sizing and in the symbolic model.
     - The node equation with the divider load is carried in the sizing and in the symbolic model (tests/test_sizing.py::test_divider_load_in_node_equation, tests/test_symbolic.py::test_vbg_at_one_point). The emitted core with ideal mirrors matches the predicted VBG within 2 mV at -40 C, 27 C and 120 C (tests/test_sizing.py::test_vbg_against_core_simulation). The weak inversion bound is covered by tests/test_sizing.py::test_weak_inversion_bound. ``make check`` holds M3 and every other device to its predicted operating point, and the symbolic model within 2 mV of ngspice at tt and ff_hot (Bandgap sizing record, sections 6 and 7).
   * - DR6
     - Compensation capacitor on VSS lets the core start alone and kills PSRR
     - major
     - With CC from the gate line to VSS, a 1 us supply ramp leaves the mirrors hard on so that the core starts without its start-up device, and the fixed gate line lets PSRR at 10 kHz fall to between 22 dB and 37 dB.
     - CC sits between VDD and the gate line, the amplifier keeps a DC gain of at least 56 dB at every corner after extraction, and the start-up pulls the gate line down against CC. The gate line is labelled in the top cell.
     - Built. CC sits between the gate line and VDD, and the start-up switch MSU pulls the gate line down (tests/test_instances.py::test_gate_line_reaches_every_mirror_gate). The gain bound of 56 dB at every corner is covered by tests/test_sizing.py::test_gain_bound and test_sizing_refuses_a_gain_bound_just_past_its_least_corner. The predicted gain, which counts the drain-to-bulk current of the output cascodes, is held within 3 dB of an ac run of the amplifier with its bias lines held at each of the seven locked corners, with the phase of each run within 0.1 rad of pi, and the predicted release fraction and unity-gain frequency are held against the start-up and the loop (tests/test_amplifier.py). On the design of commit 0c70366 the prediction lay between 2.6 dB below and 0.6 dB above those runs (Bandgap sizing record, section 4). The gain of the amplifier in place, where the gate line also drives MPT, MPB1 and MPB2, came out at 142.9 dB there and is kept as a listed miss (tests/test_amplifier.py::test_dc_gain_against_the_amplifier_in_place). In ``signoff run`` the tran bench on the clean schematic settles within 7.1 us at every locked corner, and the ac bench gives a least PSRR to 10 kHz of 89.8 dB at tt and 81.1 dB at ff_hot (Bandgap sizing record, section 8). On a copy whose netlist lacks MSU the same tran bench at tt prints its stop time (tests/test_faults.py::test_tran_bench_sees_a_missing_startup_switch). After extraction ``signoff run`` gives a least PSRR of 62.2 dB and a start-up within 9.2 us at every corner of that run, and 62.2 dB and 9.6 us over the seven corners of the run at commit 1fbfd18 (Bandgap sizing record, section 11), and on the copy whose layout leaves MSU unconnected the start-up row reads 100 us at every corner (Bandgap sizing record, section 10).
   * - DR7
     - Planted faults as planned cannot be caught
     - major
     - A fault written into the specification either crashes the build or is undone by the sizing, and a settle time taken against the run's own final value passes a core that never started.
     - Each fault patches the instance writer after sizing or the layout writer, and its entry rebuilds the views in the faulted copy. The regulation bench uses the specified G = 9.4286, and the start-up bench settles against the working operating point.
     - Built for the bandgap. The diode_ratio_one patch acts on the instance writer after sizing, and its entry rebuilds netlist, layout and LEF through ``make views-build`` (tests/test_faults.py::test_diode_ratio_one_reaches_netlist_and_layout). The whole cell takes over the core's instances, so the patch reaches its netlist too, and ``signoff run`` catches it on the drift row, 90.0 mV at ss_cold against 2.6 mV on the clean schematic. The tran bench settles against the working operating point found with a nodeset on the gate line and prints the stop time when VREF never enters the 1 % band (tests/test_faults.py::test_tran_bench_sees_a_missing_startup_switch). The startup_device_open patch leaves the drain stub of MSU out of the layout while the netlist keeps the device (tests/test_faults.py::test_startup_device_open_reaches_the_layout_only), its entry rebuilds the views in the copy, and ``signoff run`` catches it on the start-up row at every corner. The divider_resistor_halved patch draws every R5 segment at half length in the instance writer (tests/test_shunt_checks.py::test_divider_resistor_halved_reaches_the_netlist), its entry rebuilds the netlist and the nodesets in the copy, and ``signoff run`` catches it on the regulation row. The regulation bench holds VOUT against 9.4286 times the VREF at 1 mA.

3 Second review of the plan
===========================

A second review of the plan found the two cases below. Both were found by reading the plan, neither was simulated, and both stand against the plan as written. The rule that the project now carries for each is given in the table below with its status.

.. list-table::
   :header-rows: 1
   :widths: 8 22 45 25

   * - Case
     - Row at risk
     - Rule now carried
     - Status
   * - 1
     - shunt regulation
     - An offset budget of about 1 mV sigma for the error amplifier, and an own check that holds the regulation row over mismatch samples.
     - Built on the schematic. The sizing refuses an input offset above 0.5 mV sigma, and the regulation_mismatch row holds the regulation figure on 30 fixed-seed samples at tt, 0.368 % at most in ``.ci/run`` at commit 097ce41. The row stays open after extraction until the module is laid out.
   * - 2
     - shunt regulation and stability
     - The module is laid out in this release with 10 mA routes and the divider sensing VOUT at its pin, and both shunt rows are held on the extracted netlist with DRC and LVS.
     - Not built yet. The module has no layout, so drc, lvs, pex and lef have nothing to judge, and the shunt rows stay open after extraction in signoff/pending.

3.1 Error amplifier offset
--------------------------

The plan measures the regulation row at each corner without mismatch, so the row can pass while the offset of the error amplifier alone breaks the 1 % limit. A 1 % band is 33 mV at VOUT, and the divider gain of 9.43 brings it down to about 3.5 mV at the amplifier input. With an offset of 2.5 mV sigma that margin is only 1.4 sigma, and about one die in six would miss the row. An offset of about 1 mV sigma puts the margin near 3.5 sigma. The module is now sized for 0.5 mV sigma, 0.478 mV by the sizing, and the regulation_mismatch row holds the regulation figure on 30 fixed-seed samples with that offset included.

3.2 Metal between the output pin and the divider
------------------------------------------------

The plan sized the shunt module at netlist level only, where the wiring between the VOUT pin and the divider tap does not exist. About 4 ohm of metal on that path adds about 36 mV to VOUT between 1 mA and 10 mA, which is 1.1 % of 3.3 V and by itself more than the regulation row allows. The module is therefore to be laid out in this release, with routes that carry 10 mA and with the divider taking its sense directly at the VOUT pin, and both shunt rows are judged on the extracted netlist of a layout that passes DRC and LVS.

4 Review of the changed shunt plan
==================================

The fixes of DR8 and DR9 changed the shunt plan, and one more review of the changed parts found the three cases below (Seawall sizer design review, section 4). The module is built at netlist level, so the parts of the fixes that concern its netlist and its benches are covered, and the parts that concern its layout wait for it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - ID
     - Title
     - Severity
     - Fix that the project will carry
     - Status
   * - DR10
     - Regulation budget spends the 1 % twice and leaves out the divider
     - critical
     - One budget for the deviation at every current, with a static line of 4 mV at a DC gain of at least 300, a load line of 5 mV, an offset of 0.5 mV sigma and a divider of 2 um by 20 um units, the random lines counted at 4 sigma. The sizing writes each line and refuses a sum above 33 mV.
     - Built. The sizing writes the static, load, offset and divider lines and refuses each past its own limit and their sum past 33 mV (tests/test_shunt_sizing.py, the check_budget cases). For specs/shunt.py they are 2.48 mV, 1.68 mV, 4.51 mV sigma and 2.80 mV sigma, 25.4 mV in all. ``signoff run`` in ``.ci/run`` at commit 097ce41 gives a worst regulation of 0.212 % over the seven corners and 0.368 % over 30 samples on the schematic (Shunt regulator module sizing record, section 3).
   * - DR11
     - Loop-gain probe has no place in the extracted netlist
     - major
     - The loop break is two ports, GDRV and GSH, drawn apart and labelled in the top cell. The loop bench puts its probe between them and the other benches join them with a 0 V source.
     - Built at netlist level. GDRV and GSH are ports of the cell, the loop bench places its Tian probe between them and the other benches join them with a 0 V source. Drawing them apart and labelling them comes with the layout, open under shunt:spec:stability.
   * - DR12
     - Kelvin sense covers VOUT but not ground, and the bench cannot see a ground error
     - major
     - A star ground at the VSS pin, with the shunt source on its own track and the bandgap ground, the foot of R6 and the amplifier return on another. The regulation bench holds VOUT against 9.4286 times the VREF at 1 mA and prints the change of VREF over the sweep.
     - The bench part is built. The regulation bench holds VOUT against 9.4286 times the VREF at 1 mA and prints the change of VREF over the sweep, below 0.1 uV at every corner on the schematic in that run. The star ground and its test variant with 0.5 ohm shared come with the layout, open under shunt:spec:regulation.

5 Review of the loop, mismatch and area plan
============================================

A review of the loop bench, the mismatch budget and the area plan of the bandgap found five cases, DR13 to DR17 (Seawall sizer design review, DR13 to DR17). The review gives them no severity. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 34 40

   * - ID
     - Title
     - Fix that the project carries
     - Status
   * - DR13
     - An overshoot of VREF cannot show the loop's phase margin
     - VA and VB are labelled in the top cell as probe nets, like GATE and VBG. The step bench benches/bandgap/step.sp steps 5 nA into the gate line and prints the overshoot of v(VB) - v(VA) in per cent of its step, and the row loop_overshoot of signoff/bandgap.toml holds it to at most 28 %, the least overshoot that a margin of 45 degrees gives at any locked corner.
     - Built on the schematic and the extraction. A Tian probe between the drains of MNC1 and MPC1 and the rest of the gate line gives a margin of 77.3 deg (ff_hot_reswcs) to 81.2 deg (ss_cold_resbcs) at the seven locked corners on the build of commit 86bb509, and the step bench gives an overshoot under 0.0001 % at every one of them, on the schematic and after extraction. With capacitance added on X2 until the probe reads 45 deg, the step bench gives 28.3 % (ss_cold_resbcs) to 30.1 % (ff_hot_reswcs), and halving the step moves the figure by less than 0.2 % of itself. The planted fault loop_mirror_capacitor adds two MIM units of the size of a CC unit, 3.35 pF in all, from X2 to VDD in the instance writer and the layout writer (tests/test_faults.py::test_loop_mirror_capacitor_reaches_netlist_and_layout). It takes the margin to between 42.0 deg and 42.8 deg and the overshoot to between 32.3 % and 35.9 % on the schematic of the design before the attempts on the area, and to between 34.8 % and 38.9 % after extraction in the sign-off run of commit 86bb509, and the step bench at tt tells it from the clean netlist (tests/test_faults.py::test_step_bench_sees_a_capacitor_on_the_load_mirror). With the row made binding in a copy of the configuration, ``signoff run`` caught the fault on the row at all seven corners. The review's 4 pF and 30 deg do not go together on this loop. At tt, 4 pF takes 44 deg off the margin, and a loss of 30 deg takes about 2.5 pF, which leaves a margin of 50 deg that the row passes. The sign-off command plants a fault on binding rows only, so the entry waited for the row to become binding (DR17).
   * - DR14
     - The budget's largest line is the amplifier sinks, not the diodes
     - The sizing writes the sigma of VREF at tt as lines, one a device group, each the kit's mismatch coefficient of the group's devices at their size, read from sg13g2_moshv_mismatch.lib and resistors_mod_mismatch.lib and named in the record, times the sensitivity of VREF to the group. The sinks MN1 and MN2 are the first line and the first place to spend area.
     - Built. On the design before the attempts on the area the sizing gave 6.54 mV for the sinks, 68 % of the variance, and on the present design 3.36 mV, 40 %, then M1 against M2 at 2.77 mV and the mirrors at 2.18 mV (tests/test_budget.py::test_largest_line_in_either_order, test_stand_in_coefficients_reach_their_lines). ``make budget-check``, run outside CI on the build of commit 86bb509, gave 3.35 mV on 300 fixed-seed samples at tt with mismatch on the sinks alone (Bandgap sizing record, section 16). The attempts on the area spent part of the area saved on sinks of 8 um instead of 4 um, which brought the line to 3.37 mV and the sum from 7.92 mV to 5.30 mV at commit 8ed0232 (Bandgap sizing record, section 18).
   * - DR15
     - A budget held against 30 samples is decided by the seeds
     - The sum is held within 20 % of a fixed-seed 300-sample dc run at tt on the schematic, with the 30-sample figure of the sign-off run beside it. Each line above 2 % of the variance is held by dc runs that move its group by ten sigma at a reltol of 1e-5, and the smaller lines are listed as computed and not run.
     - Built as ``make budget-check``, which stays out of CI for its run time. In its run on the build of commit 86bb509 the sum of 5.30 mV met 5.28 mV on 300 samples, and the sinks, M1 against M2, the mirrors, the loads and the pair met their ten-sigma runs within 1.2 %. R3 against R4, R1 against R2, M3 and the start-up lie under 2 % and were not run (Bandgap sizing record, section 16). The bounds are held by tests/test_budget.py::test_sum_against_the_sample_sigma, test_sample_sigma_at_085_of_the_budget_passes and test_line_against_its_moved_runs. One line run at the default and at the tight reltol, which the review asks for, has not been run.
   * - DR16
     - The two-pole prediction leaves out the gate line's capacitance
     - The dominant pole takes CC and every gate and drain on the gate line, the loop transconductance the net loop resistance R1 + 1/gm2 - 1/gm1, and the second pole sits at the load mirror with its right-half-plane zero.
     - Built. ``make check`` runs the Tian probe at the seven locked corners and holds the prediction at tt within 20 % in frequency and 10 deg in phase. On the build of commit 86bb509 the probe gave 316.1 kHz and 79.4 deg at tt against 318.9 kHz and 84.4 deg predicted, and a least margin of 77.3 deg at ff_hot_reswcs (Bandgap sizing record, section 17). With VB held the loop reads 97.0 dB at 180 deg, so the path through M1 and MI1 is the positive loop, and with VA held 106.0 dB at 0 deg (tests/test_loop.py::test_prediction_against_a_hand_calculation, test_gate_line_capacitance_against_a_hand_sum, test_check_fails_on_a_miss_at_the_typical_corner).
   * - DR17
     - A missed loop corner has no legal pending row
     - The row loop_overshoot lands with stretch = true and becomes binding in the commit whose sign-off run shows it met at all seven corners.
     - Built. The row stood in signoff/bandgap.toml outside the locked file with stretch = true in commit 5cc3b21, whose sign-off run printed it and let it gate nothing. After extraction the step bench gives an overshoot under 0.0001 % at each of the seven corners, against the bound of 28 %. From the commit after it the row is binding and the fault loop_mirror_capacitor is planted in every sign-off run, where it must fail the row (DR13).
