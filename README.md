<!--
README.md   seawall sizer for the SG13G2 3.3 V domain
-->

# Seawall sizer

## 1 Design

Seawall sizes and lays out analog blocks for the 3.3 V (sg13_hv) domain of the IHP SG13G2 process kit. It reads a typed specification of a block, sizes the block from its design equations with device figures from gm/ID tables that it sweeps itself in ngspice, and writes the netlist and the layout from one instance list a cell, so that both show the same devices. The LEF abstract is then taken from the layout. The views are judged by the sign-off command `signoff`, which runs the kit's DRC and LVS, extracts parasitics and holds each row of the specification over the corners.

The first block is the all-MOS bandgap reference of *Design and preliminary results of a shunt voltage regulator for a HV-CMOS sensor in a 150 nm process*, section 2.2, ported to sg13_hv devices. Two diode-connected sg13_hv_nmos at a size ratio of N = 8 set a PTAT current of about 1 uA through R1, and the same current through R2 adds a PTAT voltage to the VGS of a third diode M3. In this kit the sum VBG has zero slope near 795 mV rather than near 350 mV, so the port to sg13_hv adds a ratio divider R3, R4 that takes VREF = 350 mV from VBG (Seawall sizer architecture, section 4.1). The block is specified in specs/bandgap.py.

The gm/ID tables hold ID, gm, gds, cgg and VTH per um of width of sg13_hv_nmos and sg13_hv_pmos at every process section of cornerMOShv.lib, at -40 C, 27 C and 120 C, over the grid of the plan (Seawall sizer architecture, section 3). They are swept into build/tables/ before every build, rebuilt whenever the kit, its model files or the grid change, and never committed. Their grid, lookup, accuracy and run time are described in gm/ID tables of sg13_hv devices.

The sizing works at the seven locked corners of signoff/bandgap.limits.toml. It widens the diodes until gm/ID stays above 20 per volt at every corner, gives M3 the length whose VGS moves least over the process sections, draws R1 from the pair difference of the tables, sets R2 for zero dVBG/dT at 27 C with the divider load in the node equation, and centres the divider on the middle of the highest and lowest VREF that it predicts at the corners. Around the core it sizes cascoded PMOS mirrors, a PMOS-input folded cascode that drives the gate line, the cascode biases, a start-up that compares a copy of the M3 current with a pull-up current, and CC from the gate line to VDD. A sizing that misses a bound is refused with the bound and the corner named. The sizing also writes the sensitivities of VREF at tt to the threshold of M3, the rppd sheet, the slope factor of the pair and the amplifier offset, and the share of each in the spread over the corners. The poly resistors are calibrated by short ngspice runs, because the tables hold only the MOS devices. The sizing, its predictions and its checks are described in the Bandgap sizing record.

Two cells are written. The core, bandgap_core, is laid out. M1 sits at the centre of a 3 x 3 common-centroid array with the eight units of M2 around it and a ring of 16 dummy diodes outside. M3 lies between two dummies, and R1 and R2 are chains of unit rppd segments with a dummy segment at each end. A ptap guard ring on VSS surrounds the whole cell. The ports of the core are labelled on metal and listed in the table below.

| Port | Node |
|---|---|
| VA  | drain and gate of M1, held equal to VB by the amplifier |
| VB  | top of R1, whose foot is the M2 array |
| VBG | top of R2, whose foot is M3, the bandgap voltage before the divider |
| VSS | ground, the guard ring and every dummy device |

The whole block, bandgap, has the ports VDD, VSS and VREF, and the gate line GATE, VBG, VA and VB are labelled in its top cell for probing. Its layout places the core as a subcell and, above it, the other devices in rows of single-finger units, the NMOS sinks, biases and start-up switch, then inside an ntap ring on VDD the interdigitated PMOS mirrors and, side by side, the cascodes and the amplifier load. The three MIM units of CC stand over the PMOS rows. A second column holds the divider R3, R4 in one bank of rhigh segments, the start-up pull-up, the start-up sense and the input pair as ABBA in its own n-well on TAIL. Each row has a channel of Metal3 tracks above it, every terminal reaches its track on a Metal2 stub, and a Metal4 bus for each column joins the tracks of one net, with the nodes of high impedance placed away from VDD behind VSS. The placement pieces sit in src/seawall/layout/pieces.py and each cell has one floorplan there (Bandgap sizing record, section 9). The layout writer records the outline of every piece under its group, and `seawall area bandgap` measures each group on the GDS, the core, the divider, the rows, the start-up, CC, the wiring and the empty area, and writes that table into section 9 of the record with `make area`. The block measures 316.52 um by 185.24 um, 58,632 um2, after the three attempts of section 18 of the record.

The benches under benches/bandgap/ measure the rows of the specification on the cell bandgap. `signoff run` holds every row on the R and C extraction of the layout at the seven locked corners, and every binding row is met there. The units of M2 are drawn at 0.6 um against 1 um for M1, so the threshold difference of the pair falls at the slow corners as VGS3 rises, and VREF stays between 347.5 mV and 352.4 mV over all seven corners after extraction, where equal lengths spread it over 45 mV. Three design changes were built and measured to that end, and the record of each stands in the Bandgap sizing record, section 14. `make crossings` runs the dc and tran benches once at the crossings beside the locked corners and writes the crossings report to doc/, outside CI.

The second block is the shunt regulator module of the same paper, section 2.3, sized for 10 mA per module and specified in specs/shunt.py. An input current flows into VOUT, a divider of 59 and 7 unit rppd segments returns VOUT divided by G = 9.4286 to a PMOS-input error amplifier, and the amplifier drives an sg13_hv_nmos shunt device of 27 units that sinks what the module does not use. The bandgap cell is supplied from VOUT and gives VREF. A 20 pF Miller capacitor from VOUT to the gate line holds the loop stable from 10 pF to 10 uF, and until VREF is valid and VOUT has passed about 1.55 V a hold pulls the gate line low while two NMOS diodes clamp VOUT into it. The sizing draws the tail current of the amplifier from the 10 uF, 1 mA end, predicts the phase margin at the fourteen points of the stability row from a two-node model, writes the regulation budget line by line and refuses a sum above 33 mV. The cell shunt has the ports VOUT, VSS, GDRV and GSH, the last two being the two sides of the loop break, which the level above joins. It is held at netlist level in this step, and its layout follows later. Newton finds its working point only from close by, so `make all` starts the module in ngspice at a cold, a typical and a hot corner and writes the nodesets that the benches under benches/shunt/ include. The module, its predictions and its runs are described in the Shunt regulator module sizing record.

`make check` holds the sized block against ngspice and its layouts against their guard ring and their netlists. Every predicted ID and gm must lie within 10 % of an operating point at mos_tt, 27 C and 3.3 V, the predicted VREF and supply current within 2 mV and 10 % of a closed-loop run at every locked corner, and the sympy model of VREF within 2 mV of that run at tt and ff_hot. In the GDS of each laid-out cell a closed ptap ring on VSS must surround the diode array, and the cell must match its own netlist in the kit's KLayout LVS deck. It writes build/bandgap/checks.json and fails when any of these misses. For the shunt module it holds the predicted ID and gm within 10 % of the closed module at tt, 1 mA and 10 mA, the phase margin of the loop bench within 10 deg of the two-node model at 10 uF, 1 mA and at 10 pF, 10 mA, with the unity crossing within 20 % at 10 uF, and the load line that the loop gain predicts within 20 % of the swept one. It writes build/shunt/checks.json.

The KLayout LVS, also run alone by `seawall lvs bandgap` or `make lvs`, hands the kit's run_lvs.py the GDS of each laid-out cell and an LVS form of its netlist, build/bandgap/lvs/CELL.lvs.spice. The form is written from the same instances as the netlist, with the M, R and C lines that the deck's reader turns into devices, because the deck makes an empty subcircuit of every X line. Every device that a layout draws stands in its instance list, the dummies of the rows and resistor banks included, so that both sides hold the same devices. Ports are labelled on the text datatype of their metal as well as on the pin datatype, since the deck takes port names only from text, and the probed nets GATE and VBG keep labels on the drawing datatype, which make no ports. Both cells match in deep mode, where the deck flattens the core into the whole cell because the whole cell's netlist holds the core's devices directly, so no cell needs a flat run. In deep mode the deck keeps a device whose terminals all sit on one net, so the LVS form keeps the shorted dummies too. run_lvs.py exits with 0 after a mismatch, so the verdict is read from the .lvsdb through KLayout's Python API and from the deck's log, and a cell passes only when both report a match and the runner exited with 0. checks.json records for each cell the mode, the devices of the schematic, the combined devices, nets and pins that matched, and the run time, which was 3.4 s for bandgap_core and 4.2 s for bandgap in `.ci/run` at commit 59e297a.

`make model` writes the Verilog-A view of the block, build/bandgap/bandgap.va, from figures that it measures itself with ngspice on the netlist at mos_tt and res_typ. VREF and the supply current are fitted against temperature and supply, the PSRR is given by its low-frequency value and its first pole, and the start-up by the supply level at which the block starts and the delay and settling after VDD crosses it. The header of the .va names the runs, each deck with its points, and states how closely the fit meets them, and a fit that misses its runs by more than its bound is refused with the figure named. The coefficients are rounded so that the file is the same from run to run. openvaf compiles it for a generic x86-64 into bandgap.osdi, and views/bandgap/bandgap.va is compared with the built one at sign-off. `make model-check` loads the .osdi in ngspice and holds it against the netlist on the same decks at 27 C, 2.85 V and 3.45 V, which the fit did not use. The model's VREF must lie within 1 mV of the netlist's, its slope from -40 C to 120 C within 10 %, its supply current within 5 %, its PSRR at 10 kHz within 3 dB and its settling time within 20 %. It writes build/bandgap/model_check.json and fails when any of these misses or when the model cannot be run (Bandgap sizing record, section 15).

`make extract` runs klayout-pex 0.11.1 on each laid-out cell with its 2.5D engine in RC mode and the MIM capacitors kept as devices, and seawall.extraction converts each netlist into build/bandgap/CELL.kpex.spice. klayout-pex needs Python 3.12 or later, so the Makefile installs it on first use into an environment of its own, .kpex/, on python3.13. The converted netlist has the cell's ports in the schematic's order, the kit devices with their parameters, and the probed nets GATE and VBG under their own names. klayout-pex names a net only from a text label and then makes it a port, so it reads a copy of the GDS with the probe labels on the text datatype too, and the conversion takes them out of the port list again. signoff takes the KLayout extraction of bandgap_core, which signoff/bandgap.toml names, and each planted fault extracts that cell again in its copy. Since the divider is drawn in rhigh it takes that of bandgap as well, and a whole run with it named met every binding row (Bandgap sizing record, section 12). signoff/bandgap.toml still has signoff extract bandgap with Magic, because on the KLayout netlist the ripple bench takes about 17 minutes a corner, which would take the sign-off run past the hour of CI on two cores, and signoff refuses the netlist of the planted layout fault startup_device_open as not an extraction of the cell. `make kpex-corners` runs the closed loop of `make check` on the KLayout netlist of the whole block at every locked corner in CI and prints VREF and the supply current, gating nothing.

`make datasheet` writes the datasheet of the bandgap, doc/datasheets/bandgap.md, from the sign-off run in build/signoff/bandgap and the build/bandgap/checks.json of `make check`. It gives every row of the specification with its limit, its value at tt, its worst value over the corners and the corner of the worst, reading the values of each corner from the run's spec/values.csv and the status of each row from its spec/table.md, and a row that the run did not measure is printed as not measured. The stretch rows, the own checks with their verdicts, the checks of the run, the items of signoff/pending that bear on the block and the commit and command of the run follow. Two figures beside it draw VREF against temperature and against the supply at each corner. Their curves come from new ngspice runs of the decks that the run left for its temp and line benches, with the run's own netlist, which is Magic's R and C extraction of the layout, and each of these runs must print the same drift or line figure as the run did. A run whose committed inputs differ from its commit, a missing file or field, or a spec/table.md that gives another worst value is refused with the file named, and the datasheet and its figures are moved into place only when all of them are whole. `.ci/run` writes the datasheet of its own run into build/datasheets/ after the sign-off runs and fails when it cannot, so the committed one is never overwritten there.

`make record` writes the tables of the Bandgap sizing record, sections 3 to 13, from the present build and the sign-off run in build/signoff/bandgap. It reads the sizing.json and checks.json of build/bandgap/, the run's report, values and Magic netlist, the KLayout netlists of `make extract` and the kpex_corners.json that `make kpex-corners` writes. Each generated table stands with the sentence that introduces it, which names the commit of the run, between the comment lines `.. generated by seawall record: begin NAME` and `.. generated by seawall record: end NAME`, and the text around them is written by hand. The commit is found as the datasheet finds it, and every build file that the run read must still be the one in build/. A missing file or field, a value that is not a finite number or a run of another commit is refused with the file and the field named, and the record is moved into place only when every block could be written. `COMMIT` names the commit of an older run once the tree has moved on.

## 2 Set-up

A fresh machine needs the tools of the table below on PATH and the process kit ihp-sg13g2 under $PDK_ROOT, which defaults to /opt/pdk.

| Tool | Used for |
|---|---|
| python3 3.11 or later | the package and its tests |
| ngspice               | the gm/ID tables, the resistor calibration, the own checks and the benches |
| python3.13 with venv  | the environment of klayout-pex, which needs Python 3.12 or later |
| klayout               | the layout, run as `klayout -zz -r` with the kit's SG13_dev PCells |
| make                  | the targets of section 5 |
| patch                 | the planted faults |
| signoff               | the sign-off runs of section 3 |
| openvaf               | the compiled Verilog-A model, an OSDI library that ngspice loads |

Two commands then build and test the project.

```
make all
make test
```

`make all` runs the main job. It creates .venv on first use, installs the package into it, sweeps the gm/ID tables into build/tables/ unless they are current, and builds the bandgap views from specs/bandgap.py under build/bandgap/. `make check` then holds them against ngspice. The sweep uses one worker a core, and `make all WORKERS=2` sets another count. `make test` runs the pytest suite in the same .venv with one pytest-xdist worker a core. Each test file stays on one worker, so that its fixtures are built once, while the planted faults of the own checks go to the workers one by one, and the swept tables and the built case are shared by every worker. The Python packages klayout, numpy, matplotlib and sympy come from PyPI and are installed into .venv with the package, and pytest with pytest-xdist for the tests. klayout-pex is not one of them, since it needs a newer Python than the package and lives in .kpex/ on python3.13.

Every KLayout run that loads the kit's PCells gets a temporary folder of its own, because the kit's PCell library writes its preprocessed modules to fixed names in the temporary folder and two runs started together would delete each other's files.

The CI job .ci/run does the same on a clean machine. It installs whichever of ngspice, klayout, make, patch and python3 is missing with apt, and python3.13 with its venv module where they are missing, builds every view from source, runs `make extract`, `make check` and `make test`, runs `signoff run` on every configuration under signoff/, side by side, writes the datasheet of the bandgap run into build/datasheets/ and prints signoff/pending. It stops at once when `signoff` or `openvaf` is missing, because it cannot install either. After `make check` it runs `make model` and `make model-check`.

## 3 Sign-off

The project needs the tool `signoff` and does not ship it. The bandgap is judged by the command below.

```
signoff run signoff/bandgap.toml
```

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN is not signed off, and what is still open is listed in signoff/pending with the reason for each row.

The locked limits under signoff/ are exact copies of the specification of each block and are never edited. A target in specs/bandgap.py that is looser than its locked row is refused before anything is built. The list signoff/pending only narrows, and a row leaves it once its check passes.

On this tree, `signoff run signoff/bandgap.toml` ends in SIGNOFF PASS, as it did in `.ci/run` at commit 67dadff and in the sign-off run of commit 86bb509 that the sizing record and the datasheet describe. DRC, LVS, extraction with wire resistance, the LEF checks and the rebuilt views pass for both cells, and in the run of attempt 3 on the area (Bandgap sizing record, section 18) signoff's LVS matched 266 devices and 3 ports of the whole block, as the KLayout LVS of `make check` did. Every binding row is met after extraction at all seven corners, and the three planted faults are caught. The stretch row of area is missed, and it stays in signoff/pending with the project items not yet built, so the project is not released.

The shunt module is judged by `signoff run signoff/shunt.toml`, which ends in SIGNOFF OPEN. The module has no layout yet, so drc, lvs, pex and lef have nothing to judge, and the three binding rows are measured on the schematic only, where all three are met. They stay open in signoff/pending until the layout is extracted. The start-up at ss_cold and ff_hot is held by two goals on stretch rows of signoff/shunt.toml, the planted fault divider_resistor_halved is caught on the regulation row, and the committed netlist equals the built one.

## 4 Repository

The repository is laid out as in the table below.

| Path | Holds |
|---|---|
| src/seawall/     | the package, with the stages spec, tables, calibration, core, sizing, instances, netlist, lef and checks, the shunt module's checks of shunt_checks and its nodesets of working_point, the guard ring check of guard_ring, the KLayout LVS of lvs, the sympy model of symbolic, the Verilog-A model of veriloga with its check in model_check, the charts of plot, the datasheet of datasheet and the generated tables of the sizing record in record |
| src/seawall/layout/ | the layout writers that KLayout runs: drawing primitives, placement pieces and one floorplan a cell |
| specs/           | one specification module a block |
| benches/         | the ngspice benches of each block under benches/NAME/ |
| signoff/         | the sign-off configurations, the locked limits copies and the pending list |
| views/           | committed small views of each block, the netlists, the LEF and the Verilog-A model, compared with the built ones at sign-off |
| doc/             | the design review record, the description of the gm/ID tables with one of their charts, the bandgap sizing record, the shunt regulator module sizing record, the crossings report, and the datasheets under doc/datasheets/ |
| tests/           | the pytest tests |
| tests/cases/     | inputs written for the tests, such as the refused specifications, a sizing case, a stand-in for run_lvs.py, a stand-in sign-off run for the datasheet and a stand-in build, run and sizing record for seawall record |
| tests/fixtures/  | files taken from elsewhere, the LVS section of a signoff report.json whose device counts the KLayout LVS is compared with, and the report, tables and checks.json of a bandgap sign-off run that the datasheet reads |
| tests/faults/    | the planted fault patches, diode_ratio_one and divider_resistor_halved on the instance writer, startup_device_open and loop_mirror_capacitor on the layout writer, the faults of the own checks under tests/faults/checks/, and a patch that the tests apply to check the tran bench |
| Makefile         | the targets of section 5 |
| .ci/run          | the CI job |

## 5 Makefile targets

The Makefile offers the targets in the table below. Each writes only under build/ unless the table says otherwise.

| Target | Action |
|---|---|
| all         | sweeps the tables unless current, sizes the bandgap from specs/bandgap.py and writes every view, then runs shunt, creating .venv on first use |
| shunt       | sizes the shunt module from specs/shunt.py, writes its netlist and the nodesets of its working point into build/shunt/ |
| shunt-views-build | writes the module's netlist and nodesets again from an existing sizing.json, the rebuild step of its planted fault |
| tables      | sweeps the gm/ID tables into build/tables/ unless they are current |
| plot-tables | draws gm/ID and gm/gds of both devices against ID/W into build/tables/plots/ |
| table-rate  | times one swept deck against one ngspice run a point on a small subset |
| size        | writes build/bandgap/sizing.json, sweeping the tables first unless they are current |
| netlist     | writes the SPICE netlist of each cell from sizing.json |
| layout      | writes the GDS of each laid-out cell through KLayout |
| lef         | writes the LEF abstract of each laid-out cell from its GDS |
| views-build | runs netlist, layout and lef on an existing sizing.json, the rebuild step of the planted faults |
| check       | holds the sized bandgap against ngspice, runs the KLayout LVS and writes build/bandgap/checks.json, then holds the shunt module and writes build/shunt/checks.json |
| lvs         | runs the KLayout LVS of each laid-out cell alone |
| extract     | extracts R and C of each laid-out cell with klayout-pex into build/bandgap/CELL.kpex.spice, installing klayout-pex into .kpex/ on first use |
| kpex-corners | prints VREF and the supply current of the whole block's KLayout extraction at every locked corner and writes them to build/bandgap/kpex_corners.json |
| extract-signed | extracts again only the cells whose KLayout extraction signoff takes, the step that follows views-build in the planted faults |
| crossings   | runs the dc and tran benches at the crossings beside the locked corners and writes doc/crossings.rst, outside CI |
| views       | runs all and model and copies the built SPICE, LEF and Verilog-A into views/bandgap/ and the shunt netlist into views/shunt/ |
| model       | fits the Verilog-A model to ngspice runs of the netlist and compiles it with openvaf into build/bandgap/bandgap.osdi |
| model-check | holds the compiled model against the netlist in ngspice and writes build/bandgap/model_check.json |
| test        | runs the pytest suite |
| signoff     | runs `signoff run` on signoff/bandgap.toml and signoff/shunt.toml |
| datasheet   | writes doc/datasheets/bandgap.md and its two figures from the sign-off run in build/signoff/bandgap, or into the folder that DATASHEETS names |
| record      | rewrites the generated tables of doc/bandgap.rst from the build and the sign-off run in build/signoff/bandgap |
| area        | measures each group of the floorplan on the built GDS and rewrites the area table of doc/bandgap.rst, with COMMIT naming the commit of an older layout |
| clean       | removes build/ |
