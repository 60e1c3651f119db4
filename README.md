# ibdel

ibdel characterises the gates of inverter-based delay lines on the SkyWater 130 nm kit (sky130A) and writes their timing views. Every number comes from its own ngspice runs on the kit's device models. The runs are fitted to the stage model of a buffered delay line (Sensors for Critical Path Monitoring, section 7.4), one model for each threshold flavour and corner, and the Liberty tables are written from the fitted model rather than from the raw runs. The claim under test is that this model is accurate enough for static timing, so every written library is judged against fresh transistor-level runs.

A cell list (cells/cells.yaml) gives each gate kind with its function and its stages, each a restoring gate with pull-down and pull-up networks or a pass stage, and cells/flavours.yaml gives the device pair and corners of each flavour: svt, lvt and hvt at the three 1.8 V corners of the hd library, and g5v0d10v5 at the typical, slow and fast corners of the IO library's high supply. Device decks measure Rd = VDD/Isat and the gate, switching-gate and drain capacitance per width of every device at every corner. One ngspice deck for each cell and corner steps through every training, unseen and near-step point of every arc. The fit gives each arc its step terms (p, g and the step-response time q, h) and a slope term whose shape is fitted per flavour for each of four slope classes (restoring gates, pass stages, enable arcs and disable arcs). The flavour level predicts every arc but the disable arcs from the device figures and the cell list's sizes, stage by stage through equivalent inverters, with a and the slope terms fitted on the inverters, and its error is reported in the datasheet. A cell-consistency gate holds every pin capacitance within 10 percent of its prediction and every arc's g and p within a bound measured on the clean sample. An unseen-point gate holds each arc to the larger of 4.5 percent and 1.8 ps at a fixed set of 40 points that no fit has seen (the 28 points of the grid's edges and 12 inside it), and holds the fit's own residual at its 24 training points, the grid's corners among them, to the same bound. The Liberty writer adds index points until bilinear interpolation stays within 0.5 percent or 0.2 ps of the model. The same flow characterises six hd cells from the kit's own netlists with the hvt inverters' slope shapes, and signoff holds their tables against the kit's shipped ones (the kit sanity pass). doc/manual.rst is the reference manual.

## Set-up

| command | what it does |
|---|---|
| `make library` | builds every flavour and the kit cells at every corner (the main job), times every delay-line path that the written libraries can build with OpenSTA against its transient and against the replay of its write_path_spice deck, and plays back its specify module and SDF, maps the test adder with every written library, runs `signoff run` on the three full configurations and draws the kit error histograms; `make review-library` then simulates every written table of the typical corners at its grid points and midpoints |
| `make test` | builds the fixed sample, runs the tests, times the sample's delay-line paths, maps the test adder with every written library, runs `signoff run` on the three sample configurations, draws the kit error histogram at tt_025C_1v80, and prints signoff/pending |

Both create a virtual environment under build/venv on first use and install numpy, scipy, PyYAML, liberty-parser, matplotlib and pytest into it. The pip cache and matplotlib's configuration are kept under build/. `bash .ci/run` is what CI runs: it checks the machine's tools, runs `make test` and prints its own elapsed time.

The machine must provide ngspice, OpenSTA (`sta`), Yosys with yosys-abc, Icarus Verilog (`iverilog` and `vvp`, which read the kit cells' functions from the kit's Verilog), GNU make, patch and the kit under `$PDK_ROOT/$PDK`. The project's sign-off is the machine's `signoff` command, configured in signoff/. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

After a build the written files are:

| path | content |
|---|---|
| build/lib/ibdel_FLAVOUR__CORNER.lib | the Liberty library of one flavour at one corner |
| build/lib/ibdel_kit__CORNER.lib | the kit cells at one corner, under their kit names |
| build/netlists/CELL.sp | the subcircuit that was characterised and that signoff simulates |
| build/datasheet/datasheet__FLAVOUR__CORNER.txt and .json | device figures with the stack factors and both drain capacitances, the flavour level in both forms, and arc parameters with the flavour-level and unseen-point errors |
| build/figures/residuals__FLAVOUR.png | training and unseen residuals of every arc and corner of the flavour |
| build/fit/FLAVOUR__CORNER.json | fitted parameters and every measured point |
| build/reports/unseen__FLAVOUR__CORNER.txt | worst edge, interior and training error of every arc and table, with the arc's leave-one-out estimate and training count |
| build/reports/training__FLAVOUR__CORNER.txt | arcs, refined arcs, and the mean and largest training transients per arc of each cell kind |
| build/reports/flavour__FLAVOUR__CORNER.txt | the flavour level of each cell kind in the chapter's and the stack form, their worst points and g and p, and the cells the cell-consistency gate leaves out |
| build/reports/misses__FLAVOUR__CORNER.txt | every cell that misses a gate, with the reason its signoff/pending row needs |
| build/reports/review__FLAVOUR__CORNER.txt | every written table against ngspice at its grid points and their midpoints (`ibdel review`) |
| build/paths/FLAVOUR__CORNER/KIND_path.v, .spef, .sp, _specify.v and .sdf | each delay-line path of a library: the netlist of its cells, its SPEF, its transistor netlist, its specify module and its SDF |
| build/reports/paths__FLAVOUR__CORNER.txt | each path's cells, stages and wires; the transient, OpenSTA's arrival, the replay, the specify block's arrival in Icarus, OpenSTA's arrival with the SDF, the tables' sum and both flavour-level sums of both input edges; the worst report_dcalc arc; the paths not built |
| build/reports/mapping.txt | the cells, area and warnings of the adder mapped with each written library |
| build/signoff/NAME/report.json | the sign-off report |
| build/reports/kit__CORNER.txt and build/figures/kit_errors__CORNER.png | median and worst error of each kit cell and table kind against the kit's tables, from signoff's reference table |

Results are cached in build/cache by the hash of the deck text, the content of every file it includes (read afresh for every batch) and the ngspice version, so a rebuild with nothing changed runs no simulation. The number of ngspice processes is IBDEL_JOBS where it is set, else OMP_NUM_THREADS, else the number of cores this process may run on (which taskset can lower).

## Status

`make library` builds the whole cell list (inv, buf, nand2, nor2, nand4, nor3, xor2, tgate and tgline1 to tgline4, each at drives 1, 2 and 4) in svt, lvt and hvt at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, in g5v0d10v5 at tt_025C_3v30, ss_100C_3v00 and ff_n40C_5v50, and the six kit cells at the three 1.8 V corners. The table gives the run of each flavour and corner in the present whole build, the cells written and left out of the 36 of each flavour and corner (6 for the kit cells), and the worst point of each part of the gate over every cell of the run, written or not, as a share of the bound. A written cell is within 1.00 of the bound on every part, so the larger figures belong to left-out cells.

| flavour | corner | run | written | left out | worst edge | worst interior | worst training |
|---|---|---|---|---|---|---|---|
| svt | tt_025C_1v80 | 7269347afc5a | 25 | 11 | 1.56 | 2.09 | 1.44 |
| svt | ss_100C_1v60 | 5adbf81641d2 | 20 | 16 | 2.95 | 2.33 | 2.68 |
| svt | ff_n40C_1v95 | b1fb9e48ebb9 | 25 | 11 | 2.53 | 2.08 | 1.92 |
| lvt | tt_025C_1v80 | 30cb7b1fcf98 | 17 | 19 | 5.05 | 3.25 | 4.69 |
| lvt | ss_100C_1v60 | e36480dc474b | 16 | 20 | 6.46 | 2.39 | 2.91 |
| lvt | ff_n40C_1v95 | dbd202db262b | 15 | 21 | 4.20 | 4.34 | 3.49 |
| hvt | tt_025C_1v80 | fe76c4bdc665 | 21 | 15 | 4.74 | 4.12 | 4.28 |
| hvt | ss_100C_1v60 | 68b2f0407bd4 | 28 | 8 | 5.53 | 2.18 | 2.87 |
| hvt | ff_n40C_1v95 | 33a37575ba8f | 21 | 15 | 2.49 | 2.29 | 3.40 |
| g5v0d10v5 | tt_025C_3v30 | 24a8c212e826 | 20 | 16 | 11.00 | 1.56 | 10.97 |
| g5v0d10v5 | ss_100C_3v00 | 8422c5f2579a | 16 | 20 | 10.92 | 1.33 | 10.87 |
| g5v0d10v5 | ff_n40C_5v50 | c4419c32cc84 | 21 | 15 | 12.26 | 2.59 | 9.99 |
| kit | tt_025C_1v80 | db9ddf0ed953 | 4 | 2 | 2.94 | 1.71 | 3.18 |
| kit | ss_100C_1v60 | d725a5d199d1 | 3 | 3 | 2.15 | 1.47 | 2.47 |
| kit | ff_n40C_1v95 | f2692b101a5c | 4 | 2 | 7.42 | 1.71 | 2.59 |

256 of the 450 cells are written, hvt tgate_1 at ss_100C_1v60 the one tgate among them; signoff's arcs check simulates its enable arc but no disable arc (signoff/pending). signoff/pending names every left-out cell with its worst miss, its training count and its run, and reports/ holds the gate and training reports. ABC cannot map with the kit libraries, whose kept cells hold no AND2, NAND2, OR2 or NOR2, or with lvt at tt_025C_1v80 and ss_100C_1v60 and g5v0d10v5 at ss_100C_3v00, whose kept cells hold no inverter, and signoff/pending names each. The fixed sample of `make test` is every kind at drive 1, with inv and tgate also at drives 2 and 4, in every flavour at the typical corner of its supply, with the kit cells at tt_025C_1v80. samples/ holds the Liberty files of the cells among inv_1, nand4_1, nor2_1, tgate_1 and tgline4_1 that the gate keeps, the kit sample and the datasheet of each flavour at its typical corner (`make samples`). The misses that remain are described in doc/manual.rst, Where the form misses, and the history of the builds in doc/manual.rst, Build history.

Every written library of a flavour gets the delay-line paths that its cells can make (doc/manual.rst, Delay-line paths): an adder mix of xor2, nand2 and nor2, buffers joined by 200 um of met2, tgline2 cells in series, nand4 and nor3 chains driven on one input, and an inverter driving a tgate into 50 fF, each sized to about 200 ps at the typical corner. OpenSTA times each path with its SPEF, and its arrival must lie within 10 percent of a transient of the path's transistor netlist for both input edges. In the whole build of the table above, 39 of the 72 paths are built and every one passes, within 4.65 percent (hvt nand4 at ff_n40C_1v95); the first tgate path, hvt at ss_100C_1v60, is within 1.32 percent. The deck that OpenSTA's write_path_spice writes for each path is replayed in ngspice and held to the arrival in the same way, and agrees with the path's own transient within 0.008 percent; report_dcalc's delay and slew of every stage lie within 0.72 percent of the arc-level model, against the 5 percent or 2 ps allowed. Each path's specify module, played back by Icarus Verilog, and its SDF, read by OpenSTA, are written from the arc-level model and held to the transient in the same way, within 5.07 percent. The flavour level's path sum (equation 7.7) misses the transient by a median of 7.9 percent in the chapter's form and 7.7 percent in the stack form, worst on the pass-gate and nand4 paths (doc/manual.rst, Delay-line paths). A path whose kind the library lacks stands in signoff/pending with the missing kind. reports/paths__FLAVOUR__CORNER.txt gives every path and edge, and samples/ holds the svt wire path (Verilog, SPEF, specify module and SDF, written by `ibdel paths`).

| flavour | corner | paths built | not built | worst error (%) |
|---|---|---|---|---|
| svt | tt_025C_1v80 | 5 | tgate_load | -3.82 |
| svt | ss_100C_1v60 | 4 | nor3, tgate_load | -2.51 |
| svt | ff_n40C_1v95 | 4 | nor3, tgate_load | +4.00 |
| lvt | tt_025C_1v80 | 3 | adder, nor3, tgate_load | -3.93 |
| lvt | ss_100C_1v60 | 2 | adder, nand4, nor3, tgate_load | -3.25 |
| lvt | ff_n40C_1v95 | 2 | adder, wire, nor3, tgate_load | -4.01 |
| hvt | tt_025C_1v80 | 4 | nor3, tgate_load | +2.88 |
| hvt | ss_100C_1v60 | 5 | wire | -3.88 |
| hvt | ff_n40C_1v95 | 4 | wire, tgate_load | +4.65 |
| g5v0d10v5 | tt_025C_3v30 | 2 | adder, nand4, nor3, tgate_load | -2.06 |
| g5v0d10v5 | ss_100C_3v00 | 2 | adder, nand4, nor3, tgate_load | -2.18 |
| g5v0d10v5 | ff_n40C_5v50 | 2 | adder, nand4, nor3, tgate_load | +1.12 |

The flavour level is the claim. It is reported in the chapter's form, the claim in its strict form, and in a stack form that takes the stack factor of a series stack and the gate-drain overlap of a drain whose gate sees the opposite edge, both measured per device, flavour and corner (doc/manual.rst, Flavour level). In the runs of the table at the typical corners the nand4 median error is 22.4, 23.9, 20.9 and 18.8 percent in the chapter's form and 14.3, 14.2, 11.7 and 13.6 percent in the stack form (svt, lvt, hvt and g5v0d10v5), and the inverters' is 4.3, 6.0, 3.4 and 3.3 against 5.6, 5.4, 4.7 and 5.3 percent. The worst point of every flavour and corner is a nand4 fall, 117 to 305 times the bound in the chapter's form and 79 to 194 times in the stack form. Neither form predicts the tables within the gate bound, and the written tables come from the arc level.

The kit sanity pass characterises sky130_fd_sc_hd__inv_2, nand4_1, nor3_1, xor2_1, mux2i_1 and buf_8 from the kit's plain netlist with the hvt inverters' slope shapes. signoff's reference check passes at all three corners on the kit cells that the gate keeps, with a median error against the kit's tables of 8.23 percent at tt (run db9ddf0ed953), 18.79 percent at ss (run d725a5d199d1) and 13.10 percent at ff (run f2692b101a5c), against the specification's 25 percent for plain netlists (doc/manual.rst, Kit sanity pass).

`make library` has run whole on this machine. Uncached, the whole build of the table simulated 119,869 first-lattice and 95,506 nested transients in 1,149.1 s and 968.1 s on seven cores, and from its cache, with the correction's second basis, `make library` took 764 s on six cores, of which 209 s were the fault trials of library_1v8 (doc/manual.rst, Build history). With the delay-line paths, `make library` at b628386 took 991 s from the cache on four cores, and `make paths` alone on its libraries 40 s on six cores at 9d70346, uncached (doc/manual.rst, Build history). `.ci/run` passed on a clean clone of main (b628386) pinned to two cores, in a bare environment, in 2,546 s, while that `make library` ran on four other cores of the machine.
