ibdel reference manual
======================

Design
------

ibdel characterises the gates of inverter-based delay lines on the SkyWater 130 nm kit and writes Liberty from a fitted stage model. The model is the buffered delay-line stage of Sensors for Critical Path Monitoring, section 7.4 (equation 7.6). For a gate driving a lumped load the wire terms vanish and the step-input delay is a·(Rd/w)·(Cpar + C), which is the logical-effort form τ·(p + g·C/Cin). Every number comes from ngspice runs of the project's own netlists on the kit's device models.

Data moves through these stages, each a module of the package:

========  ==================================  ==============================================  ================
stage     reads                               writes                                          module
========  ==================================  ==============================================  ================
kit       kit Liberty headers, models, LEF    thresholds, grids, corners, model cards, bins   ibdel/kit.py
cells     cells/cells.yaml, flavours.yaml     one subcircuit for each cell                    ibdel/cells.py
simulate  decks/, netlists                    measured points, cached by deck hash            ibdel/spice.py
fit       measured points                     slope shapes, arc models, parameters            ibdel/effort.py
gate      arc models, unseen points           the unseen-point verdict                        ibdel/checks.py
views     arc models, kit grids               Liberty                                         ibdel/liberty.py
========  ==================================  ==============================================  ================

``ibdel build --flavour F --corner C --cells KIND_DRIVE ...`` runs every stage. ``ibdel cells``, ``simulate``, ``fit`` and ``gate`` stop after that stage. ``ibdel pending`` prints signoff/pending and fails when a row puts an accuracy check on it, and ``ibdel config`` writes a signoff configuration from the same arguments.

Kit facts
---------

No kit fact is typed into the code. A missing file, key or unreadable value stops the stage with a message that names the file and the key.

=========================================  ====================================================================
fact                                       source
=========================================  ====================================================================
thresholds, slew derate, units, waveform   header of sky130_fd_sc_hd__tt_025C_1v80.lib
index grids                                first cell_rise table of the hd cell of the same kind and drive
corners, process factor, supply span       nom_voltage, nom_temperature and nom_process of the hd Liberty files
device models                              the corner's section of libs.tech/combined/sky130.lib.spice
device size ranges                         lmin, lmax, wmin and wmax of each device's model bins
site size for the area estimate            SITE unithd of sky130_fd_sc_hd__nom.tlef
=========================================  ====================================================================

The section of sky130.lib.spice is copied into each deck as its parameter and include lines, because loading it with ``.lib`` costs seconds per deck.

Cells
-----

A cell is named ``ibdel_FLAVOUR__KIND_DRIVE`` and its ports follow the hd order: inputs, VGND, VNB, VPB, VPWR, output. cells/cells.yaml gives the unit widths at drive 1 (nfet 0.65 um, pfet 1.0 um), each kind's function and its networks from the output to the rail. A series chain is widened by its height, and drive 2 and 4 multiply every width. Each device carries drain and source areas and perimeters from a drain extent of 0.26 um, so that junction capacitance is part of the stage.

=========  ===========  =========  =========
flavour    nfet         pfet       lengths
=========  ===========  =========  =========
svt        nfet_01v8    pfet_01v8  0.15 um
=========  ===========  =========  =========

cells/flavours.yaml already holds lvt, hvt and g5v0d10v5, which are not characterised yet. The writer refuses a length or width that no model bin of the device holds, and names the device (pfet_01v8_lvt at 0.15 um is the case that must be refused).

Simulation
----------

decks/arc.sp is the deck of one cell at one corner. It loads the models once and steps through every point in a ``.control`` loop, changing the input sources and the load with ``alter``. decks/arc_point.sp measures one point: the switching input ramps up and later down, the side inputs sit at the non-controlling level, and the delay and slew of both output edges are measured at the kit's thresholds. decks/cap_point.sp measures a pin capacitance by charge over swing, as the integral of the source current over the rising and over the falling ramp divided by VDD.

The input is a straight ramp whose 20 to 80 percent time, divided by slew_derate_from_library, is the index slew. Each ramp is followed by 0.5 ns plus 60 ns per pF of load divided by the drive before the next edge, and the largest time step is one percent of a tenth of the ramp plus 10 ns per pF of load plus 10 ps. With this step the measured delay and slew of inv_1 agreed within 0.11 percent with a run at a ten times finer step.

A batch holds every point of one cell at one corner (at most 400). It runs in its own folder build/runs/KEY with its own .spiceinit (``ngbehavior=hsa``, one thread) and the netlist copied in and included by name. KEY is the sha256 of the deck text, the run-folder files, the content of every included model file and the ngspice version, so a copy of the project hits the same cache. A batch that prints an ngspice error, a failed measure or an unparsed value raises an error naming the deck and the point. Batches run in a pool of IBDEL_JOBS workers where it is set, else OMP_NUM_THREADS, else the cores.

Stage model and fit
-------------------

Each table of an arc (delay and slew of each output edge) is fitted with

    T(s, C) = P + G·C + s·[a(u) + k(u)·f(ln(s/t(C)) − m(u))],    t(C) = Q + H·C

where s is the input slew, C the load and u = ln(C/Cmin)/ln(Cmax/Cmin) the position of the load on the hd grid. a, k and m are linear in u. The first two terms are the step response, and f is the slope shape of the stage class, a cubic B-spline with eight coefficients. Beyond the range of its training points the shape continues in a straight line with its end slope, because holding the end value put a kink into the tables that no check point could bound. The delay table has no shift (m = 0). The slew table ties t(C) to its own step line (Q, H equal P, G) and fits its shift.

The slope shapes of the restoring class are fitted per flavour, edge and table on inv_1, inv_2 and inv_4, in four rounds that alternate between the shape and the inverters' own terms. Every arc is then fitted alone with the flavour's shape. The flavour's τ is the mean of G·Cin over the inverters' delay tables, and the arc's parameters follow from it: p = P/τ, g = G·Cin/τ, q = Q/τ and h = H·Cin/τ, where Cin is the mean of the measured rise and fall capacitance of the related pin.

The architecture planned a single slope scale for each arc with the flavour's shape. On the sample run that left the slew tables of nand4_1 outside the gate, so the scale and an offset vary with the load's log position, and the slew tables fit a shift of the slope argument. The step terms are fitted with the rest and not fixed from the near-step runs alone. Fixing them put the nand4_1 delay tables outside the gate, because the step delay of the stack is not quite linear in the load.

Each arc has these ngspice transients, each of which gives both output edges:

==========  ======  ====================================================================
set         points  placement
==========  ======  ====================================================================
training    24      6 slews by 4 loads, log-spaced over the hd grid
near-step   2       input slew 0.5 ps at the smallest and largest load of the grid
unseen      12      two in each slew interval of the hd grid, one in each half of the
                    load range, log-uniform in the cell, seeded by the arc's name
==========  ======  ====================================================================

The near-step runs take part in every fit. They pin the step terms, so that the split between τ·p and the slope term is fixed by data. tests/test_second_simulation.py compares the step delay of inv_1 at a middle load with a separate near-step simulation.

Unseen-point gate
-----------------

The gate compares each arc's model with the unseen points, for delay and slew of both edges, and judges the worst point. An arc passes when that error is at most the larger of 4.5 percent and 1.8 ps. This is the specification's direct-SPICE bound (5 percent or 2 ps) less the 0.5 percent or 0.2 ps that table interpolation may add. A cell is left out of the library only where signoff/pending holds a row ``NAME:liberty:CELL/CORNER/present`` with its measured error. An unlisted miss fails the build, and so does a listed cell that passes. build/reports/unseen__FLAVOUR__CORNER.txt gives the worst unseen and training point of every table.

Liberty
-------

Each library holds one flavour at one corner and is named ``ibdel_FLAVOUR__CORNER.lib``. The header copies the kit's units, thresholds, slew derate and driver waveform, with the corner's operating conditions, and a comment names the command and the run. Each cell has pg_pin groups, an area estimate, input capacitances (rise, fall and their mean), the function and one timing group per related pin with the four NLDM tables.

Every table is the model evaluated on the hd grid of the same kind and drive, with points added until bilinear interpolation is within 0.5 percent or 0.2 ps of the model at every check point of the table. The check points are the eighths of each interval along each axis and the 49 interior points they span in each cell. Midpoints alone were not enough: on the sample run an inv_4 fall delay table that passed at every midpoint missed by 1.2 times the allowance near its largest slew and smallest load. Each interval of the hd grid is cut into equal parts, one more at a time wherever a check point inside it fails, and each table carries its own index.

The area estimate counts finger columns of the drive-1 widths on the wider side, adds two, and multiplies by the unithd site. It is an estimate for placement and is stated as such in the header.

Sign-off
--------

signoff/common.toml holds kind, kit and the ``[[fault]]`` entries. signoff/sample_1v8.toml includes it and lists exactly the sample's cells at tt_025C_1v80. It is generated by ``make configs`` from the sample list in the Makefile. signoff judges the Liberty reading, logic, arcs at grid and off-grid points and the planted faults. The project writes no check that signoff already makes.

==============  ==================================  ========================================================
fault           patch                               caught by
==============  ==================================  ========================================================
zero_intercept  tests/faults/zero_intercept.patch   ``make gate``, whose unseen-point gate names the missed arc
==============  ==================================  ========================================================

signoff/pending is the one list of unmet figures. Rows keyed ``ibdel:...`` are the project's own and name the parts, flavours, corners, cells, drives, paths, faults, views, figures and studies not built yet. ``ibdel pending`` fails when a row names an accuracy check, other than a left-out cell's present row.
