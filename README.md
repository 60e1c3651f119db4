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
| build/datasheet/datasheet__FLAVOUR__CORNER.txt and .json | device, flavour and arc parameters with the flavour-level and unseen-point errors |
| build/figures/residuals__FLAVOUR.png | training and unseen residuals of every arc and corner of the flavour |
| build/fit/FLAVOUR__CORNER.json | fitted parameters and every measured point |
| build/reports/unseen__FLAVOUR__CORNER.txt | worst edge, interior and training error of every arc and table, with the arc's leave-one-out estimate and training count |
| build/reports/training__FLAVOUR__CORNER.txt | arcs, refined arcs, and the mean and largest training transients per arc of each cell kind |
| build/reports/misses__FLAVOUR__CORNER.txt | every cell that misses a gate, with the reason its signoff/pending row needs |
| build/reports/review__FLAVOUR__CORNER.txt | every written table against ngspice at its grid points and their midpoints (`ibdel review`) |
| build/reports/mapping.txt | the cells, area and warnings of the adder mapped with each written library |
| build/signoff/NAME/report.json | the sign-off report |
| build/reports/kit__CORNER.txt and build/figures/kit_errors__CORNER.png | median and worst error of each kit cell and table kind against the kit's tables, from signoff's reference table |

Results are cached in build/cache by the hash of the deck text, the content of every file it includes (read afresh for every batch) and the ngspice version, so a rebuild with nothing changed runs no simulation. The number of ngspice processes is IBDEL_JOBS where it is set, else OMP_NUM_THREADS, else the number of cores this process may run on (which taskset can lower).

## Status

`make library` builds the whole cell list (inv, buf, nand2, nor2, nand4, nor3, xor2, tgate and tgline1 to tgline4, each at drives 1, 2 and 4) in svt, lvt and hvt at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, in g5v0d10v5 at tt_025C_3v30, ss_100C_3v00 and ff_n40C_5v50, and the six kit cells at the three 1.8 V corners. It writes a library, a datasheet and a gate report for each flavour and corner, and it runs to its end. The gate now judges the grid's edges and the training points, and most cells miss there, so most are left out. The table gives the cells written and left out of the 36 of each flavour and corner (6 for the kit cells) and the worst point of each part of the gate over every cell of the run, written or not, as a share of the bound. signoff/pending names every left-out cell with its worst miss and run, and reports/ holds the gate reports.

| flavour | corner | run | written | left out | worst edge | worst interior | worst training |
|---|---|---|---|---|---|---|---|
| svt | tt_025C_1v80 | e71f9c2be83a | 7 | 29 | 2.47 | 1.38 | 1.74 |
| svt | ss_100C_1v60 | 5ae9045b8ec3 | 13 | 23 | 3.54 | 3.01 | 2.04 |
| svt | ff_n40C_1v95 | 11c5fe20a69f | 14 | 22 | 10.63 | 5.56 | 2.68 |
| lvt | tt_025C_1v80 | 7386cc4ce5e6 | 12 | 24 | 5.58 | 4.02 | 3.30 |
| lvt | ss_100C_1v60 | e4d53b5d5cdb | 8 | 28 | 24.30 | 8.61 | 15.89 |
| lvt | ff_n40C_1v95 | b691679eb031 | 3 | 33 | 4.59 | 4.44 | 4.61 |
| hvt | tt_025C_1v80 | d43a32972aa0 | 12 | 24 | 12.77 | 3.71 | 13.54 |
| hvt | ss_100C_1v60 | 6b45a1b4f4a9 | 19 | 17 | 2.89 | 1.63 | 2.84 |
| hvt | ff_n40C_1v95 | 7c4ce6362258 | 13 | 23 | 4.19 | 2.69 | 3.52 |
| g5v0d10v5 | tt_025C_3v30 | bfe6b4a365d5 | 8 | 28 | 101.68 | 30.61 | 16.95 |
| g5v0d10v5 | ss_100C_3v00 | cf16d4be5dc2 | 9 | 27 | 38.14 | 15.30 | 17.07 |
| g5v0d10v5 | ff_n40C_5v50 | ea7373ccaa85 | 13 | 23 | 11.34 | 8.08 | 14.47 |
| kit | tt_025C_1v80 | 333a3bf38294 | 1 | 5 | 10.96 | 4.95 | 2.67 |
| kit | ss_100C_1v60 | 28ab221c15af | 3 | 3 | 4.26 | 1.80 | 1.95 |
| kit | ff_n40C_1v95 | 37270756c751 | 1 | 5 | 7.06 | 3.69 | 3.86 |

`make library` has run whole on this machine (62 min 44 s on six cores, every transient from the cache of the whole build, which took 1,774 s and 669 s of simulation on five and three workers). signoff then signed library_g5v0d10v5 and library_kit OPEN, with only listed items open, and library_1v8 FAILED on its faults check alone, because the zero_intercept message also appeared in a clean run. With the faults' new messages and the grid review's row, `make full` and `signoff run signoff/library_1v8.toml` again gave SIGNOFF OPEN (logic 100 of 100, arcs 1,461 of 1,461, faults 2 of 3 with the exchange fault listed, liberty open on listed cells only). `bash .ci/run` on a clean clone with an empty HOME, no TERM and two cores took 2,432 s, and every sample configuration signs OPEN.

The misses fall mostly on the edges: at the slowest slew with the lightest loads, where a delay of a few picoseconds rides on a 1.5 ns input ramp and 2 ps is 0.13 percent of the ramp, and at the smallest load for the nor3 and xor2 slews. `make review-library` simulated every written table of the typical corners at its 49 grid points and 36 cell midpoints (reports/review__FLAVOUR__CORNER.txt) and found 2 of 18,700 values outside the specification's 5 percent or 2 ps, both on ibdel_hvt__nand4_2 between grid points, which is therefore left out too. Six g5v0d10v5 kinds at ff_n40C_5v50 (nor2, nor3 and xor2 at drives 2 and 4) are not measured, because ngspice stops or stalls on their fast edges there (cells/flavours.yaml, doc/manual.rst, Simulation). The fixed sample is every kind at drive 1, with inv and tgate also at drives 2 and 4, in every flavour at the typical corner of its supply, with the kit cells at tt_025C_1v80. samples/ holds the Liberty files of those of inv_1, nand4_1, nor2_1, xor2_1, tgate_1 and tgline4_1 that the gate keeps, the kit sample and the datasheet of each flavour at its typical corner (`make samples`).

The kit sanity pass characterises sky130_fd_sc_hd__inv_2, nand4_1, nor3_1, xor2_1, mux2i_1 and buf_8 from the kit's plain netlist with the hvt inverters' slope shapes. signoff's reference check passes at all three corners on the kit cells that the gate keeps, with a median error against the kit's tables of 9.12 percent at tt (mux2i_1 alone, run 333a3bf38294), 21.75 percent at ss (mux2i_1, nand4_1 and nor3_1, run 28ab221c15af) and 13.80 percent at ff (inv_2 alone, run 37270756c751), against the specification's 25 percent for plain netlists. reports/kit__CORNER.txt gives the figures of each cell and table kind, and reports/kit_errors__CORNER.png the histograms. ABC cannot map with the kit libraries or with six of the own libraries, whose kept cells hold no inverter (signoff/pending names each). The exchange fault cannot be caught while the lvt and hvt nor3 cells are left out, and signoff/pending says so.
