ibdel reference manual
======================

Design
------

ibdel characterises the gates of inverter-based delay lines on the SkyWater 130 nm kit and writes Liberty from a fitted stage model. The model is the buffered delay-line stage of Sensors for Critical Path Monitoring, section 7.4 (equation 7.6). For a gate driving a lumped load the wire terms vanish and the step-input delay is a·(Rd/w)·(Cpar + C), which is the logical-effort form τ·(p + g·C/Cin). Every number comes from ngspice runs of the project's own netlists on the kit's device models.

The fit has three levels. The device level measures Rd, Cg and Cd per width of each device. The flavour level predicts every arc from those figures and the cell list's sizes, with a and the slope terms fitted on the inverters, and reports its error. The arc level refits the few effort parameters of each arc on its own runs and writes the Liberty tables.

Data moves through these stages, each a module of the package:

========  ==================================  ==============================================  ================
stage     reads                               writes                                          module
========  ==================================  ==============================================  ================
kit       kit Liberty headers, models, LEF    thresholds, grids, corners, model cards, bins   ibdel/kit.py
cells     cells/cells.yaml, flavours.yaml     one subcircuit for each cell                    ibdel/cells.py
devices   decks/device*.sp                    Rd, Cg and Cd per width of each device          ibdel/devices.py
simulate  decks/, netlists                    measured points, cached by deck hash            ibdel/spice.py
fit       measured points                     slope shapes, arc models, parameters            ibdel/effort.py
flavour   device figures, cell list, fits     a, τ, β and the prediction of every arc         ibdel/flavour.py
gate      arc models, unseen points           the unseen-point verdict                        ibdel/checks.py
views     arc models, kit grids               Liberty, datasheet, residual histograms         ibdel/liberty.py,
                                                                                              ibdel/datasheet.py,
                                                                                              ibdel/plots.py
========  ==================================  ==============================================  ================

``ibdel build --flavour F ... --corner C ... --cells KIND_DRIVE ...`` runs every stage for each flavour at each given corner that cells/flavours.yaml lists for it. A flavour that gets no corner, or a corner that no flavour lists, stops the command. Every batch of every flavour and corner runs in one process pool. ``ibdel cells``, ``simulate``, ``fit`` and ``gate`` stop after that stage. ``ibdel pending`` prints signoff/pending and fails when a row puts an accuracy check on it, and ``ibdel config`` writes a signoff configuration from the same arguments.

Kit facts
---------

No kit fact is typed into the code. A missing file, key or unreadable value stops the stage with a message that names the file and the key.

=========================================  ====================================================================
fact                                       source
=========================================  ====================================================================
thresholds, slew derate, units, waveform   header of sky130_fd_sc_hd__tt_025C_1v80.lib
index grids                                first cell_rise table of the hd cell of the same kind and drive
corners of the 1.8 V flavours              nom_voltage, nom_temperature, nom_process and the operating
                                           conditions' name of the hd Liberty files
corners of the g5v0d10v5 flavour           the sky130_fd_io__top_gpiov2 Liberty file of the same process
                                           (both halves of its name), temperature and VDDIO: the VDDIO
                                           entry of voltage_map, nom_temperature, nom_process and the
                                           operating conditions' name
device models                              the corner's section of libs.tech/combined/sky130.lib.spice
device size ranges                         lmin, lmax, wmin and wmax of each device's model bins
site size for the area estimate            SITE unithd of sky130_fd_sc_hd__nom.tlef
=========================================  ====================================================================

The section of sky130.lib.spice is copied into each deck as its parameter and include lines, because loading it with ``.lib`` costs seconds per deck.

Cells
-----

A cell is named ``ibdel_FLAVOUR__KIND_DRIVE`` and its ports follow the hd order: inputs, VGND, VNB, VPB, VPWR, output. cells/cells.yaml gives the unit widths at drive 1 (nfet 0.65 um, pfet 1.0 um), each kind's function and its networks from the output to the rail. A series chain is widened by its height, and drive 2 and 4 multiply every width. Each device carries drain and source areas and perimeters from a drain extent of 0.26 um, so that junction capacitance is part of the stage.

==========  ==============  ==============  ============  ============  ======================================
flavour     nfet            pfet            nfet length   pfet length   corners
==========  ==============  ==============  ============  ============  ======================================
svt         nfet_01v8       pfet_01v8       0.15 um       0.15 um       tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95
lvt         nfet_01v8_lvt   pfet_01v8_lvt   0.15 um       0.35 um       tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95
hvt         nfet_01v8       pfet_01v8_hvt   0.15 um       0.15 um       tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95
g5v0d10v5   nfet_g5v0d10v5  pfet_g5v0d10v5  0.5 um        0.5 um        tt_025C_3v30, ss_100C_3v00, ff_n40C_5v50
==========  ==============  ==============  ============  ============  ======================================

The writer refuses a length or width that no model bin of the device holds, and names the device (pfet_01v8_lvt at 0.15 um is the case that must be refused). Every flavour uses the hd grid of the same kind and drive and the thresholds of the hd tt header.

Simulation
----------

decks/arc.sp is the deck of one cell at one corner. It loads the models once and steps through every point in a ``.control`` loop, changing the input sources and the load with ``alter``. decks/arc_point.sp measures one point: the switching input ramps up and later down, the side inputs sit at the non-controlling level, and the delay and slew of both output edges are measured at the kit's thresholds. decks/cap_point.sp measures a pin capacitance by charge over swing, as the integral of the source current over the rising and over the falling ramp divided by VDD.

The input is a straight ramp whose 20 to 80 percent time, divided by slew_derate_from_library, is the index slew. The time scale of each point follows the cell's slowest pull path from the device level, the Elmore time T = R·C + E of the path with the largest step delay at the largest load (R its resistance, E its parasitic sum, every node counted as switching). Each ramp is followed by 0.5 ns plus 10·T before the next edge, and the largest time step is one percent of a tenth of the ramp plus 1.5·T plus 10 ps. A fixed rule (60 ns per pF of load divided by the drive) left the slowest g5v0d10v5 measures out of interval. tests/test_second_simulation.py checks one unseen point of inv_1 against a separate deck at a 0.1 ps step within 1 percent.

A batch holds every point of one cell at one corner (at most 400). It runs in its own folder build/runs/KEY with its own .spiceinit (``ngbehavior=hsa``, one thread) and the netlist copied in and included by name. KEY is the sha256 of the deck text, the run-folder files, the content of every included model file and the ngspice version, so a copy of the project hits the same cache. A batch that prints an ngspice error, a failed measure or an unparsed value raises an error naming the deck and the point. Batches run in a pool of IBDEL_JOBS workers where it is set, else OMP_NUM_THREADS, else the cores.

Stage model and fit
-------------------

Each table of an arc (delay and slew of each output edge) is fitted with

    T(s, C) = P + G·C + b(u)·u·(1 − u) + s·[a(u) + k(u)·f(ln(s/t(C)) − m(u))],    t(C) = Q + H·C

where s is the input slew, C the load and u = ln(C/Cmin)/ln(Cmax/Cmin) the position of the load on the hd grid. a, k, m and b are linear in u. The first three terms are the step response, and f is the slope shape of the stage class, a cubic B-spline with twelve coefficients. The bow b vanishes at the grid's end loads, where the near-step runs tie the line P + G·C, and lets the step delay depart from that line in between. The g5v0d10v5 stage is the reason: its step delay rose 16.7 ns per pF between the two lightest lattice loads and 11.1 ns per pF between the two heaviest (nand4_1 A rise at tt_025C_3v30, run cdbca8bf41ea), which a straight line missed by up to 1.8 times the gate bound. t(C) may not fall with the load. A fit of the g5v0d10v5 nand4_1 at ss_100C_3v00 once drove it to zero at the largest load, which put a pole into the table. Beyond the range of its training points the shape continues in a straight line with its end slope, because holding the end value put a kink into the tables that no check point could bound. The delay table has no shift (m = 0). The slew table ties t(C) to its own step line (Q, H equal P, G) and fits its shift.

The slope shapes of the restoring class are fitted per flavour, edge and table on inv_1, inv_2 and inv_4, in four rounds that alternate between the shape and the inverters' own terms. Every arc is then fitted alone with the flavour's shape, in stages that free the offset, then the bow (and for slew tables the shift first). The flavour's τ is the mean of G·Cin over the inverters' delay tables, and the arc's parameters follow from it: p = P/τ, g = G·Cin/τ, q = Q/τ and h = H·Cin/τ, where Cin is the mean of the measured rise and fall capacitance of the related pin.

The architecture planned a single slope scale for each arc with the flavour's shape. On the sample run that left the slew tables of nand4_1 outside the gate, so the scale and an offset vary with the load's log position, and the slew tables fit a shift of the slope argument. The step terms are fitted with the rest and not fixed from the near-step runs alone. Fixing them put the nand4_1 delay tables outside the gate, because the step delay of the stack is not quite linear in the load. Twelve spline coefficients and the bow brought the lvt flavour (pfet at 0.35 um) and the g5v0d10v5 flavour inside the gate, where eight coefficients and a straight step line had missed on the same ngspice runs by up to 1.31 times the bound (lvt, inv_2 cell_fall at ff_n40C_1v95, run c210d6a80413) and 2.34 times (g5v0d10v5, nand4_1 A cell_rise at ff_n40C_5v50, run 91b29a34d6d0).

Each arc has these ngspice transients, each of which gives both output edges:

==========  ======  ====================================================================
set         points  placement
==========  ======  ====================================================================
training    24      6 slews by 4 loads, log-spaced over the hd grid
near-step   2       input slew 0.5 ps, or 2 percent of the slowest path's E where that is
                    longer, at the smallest and largest load of the grid
unseen      12      two in each slew interval of the hd grid, one in each half of the
                    load range, log-uniform in the cell, seeded by the arc's name
==========  ======  ====================================================================

The near-step ramp grows with the cell because a 0.8 ps edge on the g5v0d10v5 nand4 couples its stack's inner node 0.9 V below ground, and ngspice stops with a time step too small. A one-teraohm shunt on every node (rshunt) let that run converge in one case but made ngspice loop in tiny steps in another, so no shunt is used. The near-step runs take part in every fit. They pin the step terms, so that the split between τ·p and the slope term is fixed by data. tests/test_second_simulation.py compares the step delay of inv_1 at a middle load with a separate near-step simulation.

Device level
------------

decks/device.sp measures both devices of a flavour at one corner, each at its flavour's length and the unit width of its side, with drain and source areas from the same drain extent as the cells. One transient serves three set-ups per device.

=====  ====================================================================================================
figure set-up
=====  ====================================================================================================
Rd     VDD/Isat times the width, with Isat the drain current at abs(Vgs) = abs(Vds) = VDD (section 7.4)
Cg     charge over swing of the gate, ramped over the full supply with source, drain and bulk on the rail
Cd     charge over swing of the drain, ramped over the full supply with the gate held off
=====  ====================================================================================================

Rd is checked against a separate single-point operating-point deck within 1 percent, and Cg against the model's oxide capacitance times the gate length. The measured Cg must lie between half of Cox·L plus the model's overlap and fringe capacitance (cgso, cgdo, cgsl, cgdl, twice cf and cgbo·L/W) and Cox·L plus the same, because the inversion charge over a full swing is at most the oxide's and depletion below threshold takes at most half of it. The intrinsic share measured on the typical corners runs from 0.53 (lvt nfet) to 0.80 (lvt pfet).

Flavour level
-------------

Each arc is reduced to an equivalent inverter from the cell list's sizes and the device figures. For each output edge the conducting devices after the edge form a resistor network, each device Rd/w, with both rails grounded. The path resistance R is the output's transfer resistance to itself, and the parasitic sum E is the Elmore sum of the transfer resistance to each node times its drain capacitance (Cd times the widths of the drains and sources on it). A node that already sat at the final rail before the edge carries no charge and is left out, so the inner nodes of a nand4 stack count when its bottom input switches and not when its top input does. The pin capacitance is the gate widths on the pin times Cg.

The step delay is a·(R·C + E), which is equation 7.6 without wire terms, and the step slew is k·(R·C + E). a and k are fitted per output edge on the step lines of the flavour's inverters (drives 1, 2 and 4) by least squares on the relative error over the grid loads. The slope terms of the arc model (scale and offset for delay, scale, offset and shift for slew, each linear in the load's log position) are then fitted once on the inverters' training and near-step points with the flavour's own slope shapes, and every arc is predicted with them.

==============  ========================================================================================
figure          definition
==============  ========================================================================================
β               pfet over nfet width of the unit inverter (cells/cells.yaml)
a               step-delay factor of each output edge
τ (devices)     a·R·Cin of the unit inverter for each edge, R = Rd/w of the edge's device, which is
                a·(Rd/w)·w(β+1)·Cg for equal gate capacitances, and its mean over the edges
τ (arc level)   mean of G·Cin over the inverters' delay tables, the τ against which every arc's g and p
                are given
p (unit inv)    E/(R·Cin) of inv_1
==============  ========================================================================================

This is the specification's claim in its strict form, and its error is reported for every arc and table, over the arc's training and unseen points, as the worst share of the gate bound and the median absolute percentage. The flavour level is not a gate. Two departures from the chapter's model show in it. The inverters themselves do not fit one factor a, because their measured intercept over slope (P/G, 1.73 to 3.15 fF over the 12 flavour corners) is two to three times E/R from the drain capacitance (0.76 to 1.08 fF). Cd is measured with the gate held at its rail and so misses the gate-drain overlap that the opposite input swing doubles. The fitted a therefore trades the intercept against the slope. Rd at full saturation also makes a series stack look slower than it is, because its lower devices conduct at a small drain voltage, which puts G of the nand4 fall edges 71 to 113 percent high. The pin capacitance does not enter the predicted delay. The measured pin capacitance of a switching gate exceeds the gate widths times Cg by about 10 percent, for the same overlap. The datasheet gives the flavour-level error as a share of the gate bound and as a median, because percentages of delays near zero run into thousands.

Datasheet
---------

build/datasheet/datasheet__FLAVOUR__CORNER.txt (with a .json of the same figures) is written for every flavour and corner whose gate passes. It names the command and the run, and gives Isat, Rd, Cg and Cd per width of both devices, β, a and the slew factor, τ from the devices and from the arc level, p of the unit inverter, g and p of every arc and edge, the unseen-point error and the flavour-level error of every table, and every pin capacitance against its prediction. The datasheets of the typical corners are copied to samples/ by ``make samples``.

tests/test_second_simulation.py compares two datasheet figures with separate decks on the sample build. The ratio of the nand4_1 A and inv_1 g of each edge must agree within 10 percent with the ratio of their delay slopes per unit of load times pin capacitance, measured at 5 and 50 fF with a near-step input. The FO4 stage delay of a chain of inv_1 (each stage driving four copies, whose outputs carry four pin capacitances) must lie between 1.0 and 1.6 times τ·(p + 4g) of inv_1, the mean of both edges, because the chain's own ramps add the slope term to the step response. Both tests also fail a figure twice or half as large, and the g test fails swapped edges. Note that τ·(p + 4g) does not depend on how τ is chosen, so the FO4 test checks the step line of the inverter and not τ alone.

Residual histograms
-------------------

build/figures/residuals__FLAVOUR.png shows, for every arc, table and corner of the flavour built in one command, the model error at every training and at every unseen point as a share of the gate bound, stacked by corner, with the bound marked. It names the command and the runs. A corner with no points or an error that is not finite stops the figure with a message that names the corner.

Unseen-point gate
-----------------

The gate compares each arc's model with the unseen points, for delay and slew of both edges, and judges the worst point. An arc passes when that error is at most the larger of 4.5 percent and 1.8 ps. This is the specification's direct-SPICE bound (5 percent or 2 ps) less the 0.5 percent or 0.2 ps that table interpolation may add. A cell is left out of the library only where signoff/pending holds a row ``NAME:liberty:CELL/CORNER/present`` with its measured error. An unlisted miss fails the build, and so does a listed cell that passes. build/reports/unseen__FLAVOUR__CORNER.txt gives the worst unseen and training point of every table.

Liberty
-------

Each library holds one flavour at one corner and is named ``ibdel_FLAVOUR__CORNER.lib``. The header copies the kit's units, thresholds, slew derate and driver waveform, with the corner's operating conditions, and a comment names the command and the run. Each cell has pg_pin groups, an area estimate, input capacitances (rise, fall and their mean), the function and one timing group per related pin with the four NLDM tables.

Every table is the model evaluated on the hd grid of the same kind and drive, with points added until bilinear interpolation is within 0.5 percent or 0.2 ps of the model at every check point of the table. The check points are the eighths of each interval along each axis and the 49 interior points they span in each cell. Midpoints alone were not enough: on the sample run an inv_4 fall delay table that passed at every midpoint missed by 1.2 times the allowance near its largest slew and smallest load. Each interval of the hd grid is cut into equal parts, one more at a time wherever a check point inside it fails, and each table carries its own index.

``ibdel build --sample KIND_DRIVE ...`` also writes build/lib/sample/ibdel_FLAVOUR__CORNER.lib with the named cells only, because a committed Liberty sample must stay under 200 kB and a library of the four cells of one flavour reached 208 kB (lvt at tt_025C_1v80, run 812bb48ce939). ``make samples`` commits inv_1 and nand4_1 of every flavour at its typical corner, and the sample configurations name them under ``[[rebuilt]]``.

The area estimate counts finger columns of the drive-1 widths on the wider side, adds two, and multiplies by the unithd site. It is an estimate for placement and is stated as such in the header.

Sign-off
--------

signoff/common.toml holds kind, kit and the ``[[fault]]`` entries. Two configurations include it for each group of flavours that shares corners, the 1.8 V group (svt, lvt, hvt) and g5v0d10v5. sample_1v8.toml and sample_g5v0d10v5.toml list the sample cells at the typical corner of each supply and name the committed sample libraries under ``[[rebuilt]]``. CI runs them whole. library_1v8.toml and library_g5v0d10v5.toml list the same cells at all three corners of each supply, and ``make library`` runs them whole. All four are generated by ``make configs`` from the lists in the Makefile, and a test regenerates them and compares. signoff judges the Liberty reading, logic, arcs at grid and off-grid points and the planted faults. The project writes no check that signoff already makes.

==============  ==================================  ========================================================
fault           patch                               caught by
==============  ==================================  ========================================================
zero_intercept  tests/faults/zero_intercept.patch   ``make gate``, whose unseen-point gate names the missed arc
==============  ==================================  ========================================================

signoff/pending is the one list of unmet figures. Rows keyed ``ibdel:...`` are the project's own and name the parts, cells, drives, paths, faults, views, figures and studies not built yet, and a left-out cell stands there as ``NAME:liberty:CELL/CORNER/present`` with its measured error. ``ibdel pending`` fails when a row names an accuracy check, other than a left-out cell's present row.
