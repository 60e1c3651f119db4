# ibdel

ibdel characterises the gates of inverter-based delay lines on the SkyWater 130 nm kit (sky130A) and writes their timing views. Every number comes from its own ngspice runs on the kit's device models. The runs are fitted to the stage model of a buffered delay line (Sensors for Critical Path Monitoring, section 7.4), one model for each threshold flavour and corner, and the Liberty tables are written from the fitted model rather than from the raw runs. The claim under test is that this model is accurate enough for static timing, so every written library is judged against fresh transistor-level runs.

A cell list (cells/cells.yaml) gives each gate kind with its function and its stages, each a restoring gate with pull-down and pull-up networks or a pass stage, and cells/flavours.yaml gives the device pair and corners of each flavour: svt, lvt and hvt at the three 1.8 V corners of the hd library, and g5v0d10v5 at the typical, slow and fast corners of the IO library's high supply. Device decks measure Rd = VDD/Isat and the gate, switching-gate and drain capacitance per width of every device at every corner. One ngspice deck for each cell and corner steps through every training, unseen and near-step point of every arc. The fit gives each arc its step terms (p, g and the step-response time q, h) and a slope term whose shape is fitted per flavour for each of four slope classes (restoring gates, pass stages, enable arcs and disable arcs). The flavour level predicts every arc but the disable arcs from the device figures and the cell list's sizes, stage by stage through equivalent inverters, with a and the slope terms fitted on the inverters, and its error is reported in the datasheet. A cell-consistency gate holds every pin capacitance within 10 percent of its prediction and every arc's g and p within a bound measured on the clean sample. An unseen-point gate holds each arc to the larger of 4.5 percent and 1.8 ps at a fixed set of 40 points that no fit has seen (the 28 points of the grid's edges and 12 inside it), and holds the fit's own residual at its 24 training points, the grid's corners among them, to the same bound. The Liberty writer adds index points until bilinear interpolation stays within 0.5 percent or 0.2 ps of the model. The same flow characterises six hd cells from the kit's own netlists with the hvt inverters' slope shapes, and signoff holds their tables against the kit's shipped ones (the kit sanity pass). doc/manual.rst is the reference manual.

## Set-up

| command | what it does |
|---|---|
| `make library` | builds every flavour and the kit cells at every corner (the main job), maps the test adder with every written library, runs `signoff run` on the three full configurations and draws the kit error histograms; `make review-library` then simulates every written table of the typical corners at its grid points and midpoints |
| `make test` | builds the fixed sample, runs the tests, maps the test adder with every written library, runs `signoff run` on the three sample configurations, draws the kit error histogram at tt_025C_1v80, and prints signoff/pending |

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
| build/reports/mapping.txt | the cells, area and warnings of the adder mapped with each written library |
| build/signoff/NAME/report.json | the sign-off report |
| build/reports/kit__CORNER.txt and build/figures/kit_errors__CORNER.png | median and worst error of each kit cell and table kind against the kit's tables, from signoff's reference table |

Results are cached in build/cache by the hash of the deck text, the content of every file it includes (read afresh for every batch) and the ngspice version, so a rebuild with nothing changed runs no simulation. The number of ngspice processes is IBDEL_JOBS where it is set, else OMP_NUM_THREADS, else the number of cores this process may run on (which taskset can lower).

## Status

`make library` builds the whole cell list (inv, buf, nand2, nor2, nand4, nor3, xor2, tgate and tgline1 to tgline4, each at drives 1, 2 and 4) in svt, lvt and hvt at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, in g5v0d10v5 at tt_025C_3v30, ss_100C_3v00 and ff_n40C_5v50, and the six kit cells at the three 1.8 V corners. It writes a library, a datasheet and a gate report for each flavour and corner. Every arc starts on a 6 by 4 training lattice and is refined on the nested 11 by 7 lattice with a correction of its own where its leave-one-out estimate passes half the gate bound (doc/manual.rst, Refinement). Each point is two transients, one an output edge, each from the operating point of the state before its edge (doc/manual.rst, Simulation). On the whole build every one of the 901 arcs was refined, so every arc was trained on 158 transients (79 points). The table gives the cells written and left out of the 36 of each flavour and corner (6 for the kit cells) and the worst point of each part of the gate over every cell of the run, written or not, as a share of the bound. signoff/pending names every left-out cell with its worst miss, its training count and its run, and reports/ holds the gate and training reports.

| flavour | corner | run | written | left out | worst edge | worst interior | worst training |
|---|---|---|---|---|---|---|---|
| svt | tt_025C_1v80 | f7d5fa7cd903 | 25 | 11 | 5.59 | 2.92 | 6.24 |
| svt | ss_100C_1v60 | 0165615fc007 | 20 | 16 | 9.33 | 7.08 | 9.09 |
| svt | ff_n40C_1v95 | 83206c68581a | 24 | 12 | 2.77 | 2.20 | 2.71 |
| lvt | tt_025C_1v80 | 1c220e47cb4e | 14 | 22 | 5.28 | 3.48 | 4.92 |
| lvt | ss_100C_1v60 | d08ffdcfcf58 | 14 | 22 | 76.12 | 15.14 | 12.54 |
| lvt | ff_n40C_1v95 | adf6b14f4c25 | 14 | 22 | 5.35 | 4.29 | 3.58 |
| hvt | tt_025C_1v80 | eec4d027407f | 20 | 16 | 4.64 | 4.12 | 5.12 |
| hvt | ss_100C_1v60 | 7876afd90571 | 25 | 11 | 5.53 | 3.48 | 2.77 |
| hvt | ff_n40C_1v95 | 722427c9cbec | 18 | 18 | 8.05 | 2.29 | 8.06 |
| g5v0d10v5 | tt_025C_3v30 | 95a747959ccf | 19 | 17 | 63.94 | 8.65 | 15.08 |
| g5v0d10v5 | ss_100C_3v00 | 666350653fd6 | 14 | 22 | 37.84 | 14.63 | 18.53 |
| g5v0d10v5 | ff_n40C_5v50 | 1f6dd6fff025 | 21 | 15 | 12.62 | 10.82 | 13.00 |
| kit | tt_025C_1v80 | 3924261092a3 | 4 | 2 | 2.94 | 1.30 | 3.18 |
| kit | ss_100C_1v60 | 54923ef44433 | 3 | 3 | 2.06 | 1.44 | 2.64 |
| kit | ff_n40C_1v95 | a850f2a76550 | 3 | 3 | 5.11 | 3.73 | 4.17 |

238 of the 450 cells are written: 135 before the refinement, 230 after it, seven more (svt and hvt nand4_2 and nand4_4, lvt inv_1, nand4_1 and nand4_2, all at ff_n40C_1v95) once the cell-consistency gate judged the stack form of the flavour level, and one more net since each edge has a transient of its own: seven came in (hvt tgline2_1 and tgline3_1 at tt_025C_1v80, tgline2_1 at ff_n40C_1v95, and tgline2_2, tgline2_4, tgline3_2 and tgline4_1 at ss_100C_1v60) and six went out (svt tgline2_4 and hvt tgline1_1 and tgline2_4 at tt_025C_1v80, hvt tgline1_4 and lvt xor2_2 and xor2_4 at ss_100C_1v60), each on a training point at 1.01 to 2.77 of the bound, the tglines on cell_fall at the slowest slew and smallest load. The misses that remain are the three-state arcs of every tgate cell (the disable edges at the smallest loads above all), the slowest slews at the lightest loads of the larger drives, and most of g5v0d10v5 at its slow corner. The largest figures are all tgate disable arcs at the smallest slews (lvt tgate_4 at ss_100C_1v60 and the g5v0d10v5 tgates), and every such cell is left out; a written cell is within 1.00 of the bound on every part by construction. Seven cells are not measured, because ngspice stops on them: six g5v0d10v5 kinds at ff_n40C_5v50 (nor2, nor3 and xor2 at drives 2 and 4) and svt nor2_2 at ss_100C_1v60, at one nested lattice node (cells/flavours.yaml, doc/manual.rst, Simulation). The fixed sample is every kind at drive 1, with inv and tgate also at drives 2 and 4, in every flavour at the typical corner of its supply, with the kit cells at tt_025C_1v80. samples/ holds the Liberty files of those of inv_1, nand4_1, nor2_1, tgate_1 and tgline4_1 that the gate keeps, the kit sample and the datasheet of each flavour at its typical corner (`make samples`).

The flavour level is reported in the chapter's form, the claim in its strict form, and in a stack form that takes the stack factor of a series stack and the gate-drain overlap of a drain whose gate sees the opposite edge, both measured per device, flavour and corner (doc/manual.rst, Flavour level). reports/flavour__FLAVOUR__CORNER.txt gives the median and worst error of each cell kind in both forms. At the typical corners the nand4 median is 22.4, 23.9, 20.9 and 18.8 percent in the chapter's form and 14.3, 14.2, 11.7 and 13.6 percent in the stack form (svt, lvt, hvt and g5v0d10v5), and the inverters' 4.3, 6.0, 3.4 and 3.3 against 5.6, 5.4, 4.7 and 5.3 percent; the worst point of every flavour and corner is a nand4 fall, 117 to 305 times the bound in the chapter's form and 79 to 194 times in the stack form. Neither form predicts the tables within the gate bound, and the written tables come from the arc level.

`make library` has run whole on this machine: the whole build uncached with one edge a transient simulated 119,869 first-lattice and 95,506 nested transients in 1,736.7 s and 1,472.9 s on six cores (58 min in all), and `make full` from its cache, the mapping, the three full sign-offs and the kit report then took 85 min on eight cores, of which 54 min were signoff's fault trials of library_1v8 (`make full` in a clean and in a patched copy for each fault). signoff signed library_1v8 OPEN (logic 174 of 174, arcs 2,702 of 2,702, faults 3 of 3, liberty open on listed cells only), library_g5v0d10v5 OPEN (logic 54 of 54, arcs 549 of 549) and library_kit OPEN (logic 10 of 10, arcs 291 of 291, reference 3 of 3). The exchange fault is caught in library_1v8: the patched build's read-back named every table of the six lvt and hvt libraries, ibdel_hvt__nor3_1/A cell_rise at ss_100C_1v60 among them. No tgate cell is written, so signoff has simulated no enable arc of the project yet. `.ci/run` passed on a clean clone of main (7f7b28a) pinned to two cores, nothing else running, in 3,008 s (50 min 8 s): over the 45 minutes that CI is given, within the specification's 60. Its sample simulated 19,563 first-lattice and 15,582 nested transients in 969 s and 665 s (533 s and 346 s for 11,445 and 9,063 two-edge transients at 1141ff5), its tests took 259 s (100 s) and signoff's fault trials 729 s (131 s), which now run the exchange entry's `make sample-lvt-hvt` on a clean and on a patched copy. The machine ran at about half its earlier speed in that session: the whole build's fit, which the decks do not change, took 204.6 s against 106 s on six cores, and the same batches of the old and the new decks take the same time within 10 percent side by side (doc/manual.rst, Simulation). An earlier run of 0eaa01d, with the library sign-off on the other six cores, took 3,214 s. `make review-library` found 0 of 41,480 values of the written typical-corner tables outside 5 percent or 2 ps at their grid points and cell midpoints, one edge a transient from the operating point (20,740 transients, reports/review__*).

The kit sanity pass characterises sky130_fd_sc_hd__inv_2, nand4_1, nor3_1, xor2_1, mux2i_1 and buf_8 from the kit's plain netlist with the hvt inverters' slope shapes. signoff's reference check passes at all three corners on the kit cells that the gate keeps, with a median error against the kit's tables of 8.29 percent at tt (inv_2, nand4_1, nor3_1 and mux2i_1, run 3924261092a3), 18.76 percent at ss (inv_2, nand4_1 and nor3_1, run 54923ef44433) and 13.53 percent at ff (inv_2, nand4_1 and mux2i_1, run a850f2a76550), against the specification's 25 percent for plain netlists. reports/kit__CORNER.txt gives the figures of each cell and table kind, and reports/kit_errors__CORNER.png the histograms. ABC cannot map with the kit libraries, whose kept cells hold no two-input gate, or with three of the own libraries (lvt at tt_025C_1v80 and ss_100C_1v60 and g5v0d10v5 at ss_100C_3v00), whose kept cells hold no inverter; signoff/pending names each. The exchange fault is caught by the build's read-back of every written library (doc/manual.rst, Liberty) in library_1v8; sample_1v8 holds no lvt or hvt nor3 cell at its typical corner, so its entry, which expects a nor3 line, stays open in signoff/pending.
