# ibdel

ibdel characterises the gates of inverter-based delay lines on the SkyWater 130 nm kit (sky130A) and writes their timing views. Every number comes from its own ngspice runs on the kit's device models. The runs are fitted to the stage model of a buffered delay line (Sensors for Critical Path Monitoring, section 7.4), one model for each threshold flavour and corner, and the Liberty tables are written from the fitted model rather than from the raw runs. The claim under test is that this model is accurate enough for static timing, so every written library is judged against fresh transistor-level runs.

A cell list (cells/cells.yaml) gives each gate kind with its function and its stages, each a restoring gate with pull-down and pull-up networks or a pass stage, and cells/flavours.yaml gives the device pair and corners of each flavour: svt, lvt and hvt at the three 1.8 V corners of the hd library, and g5v0d10v5 at the typical, slow and fast corners of the IO library's high supply. Device decks measure Rd = VDD/Isat and the gate, switching-gate and drain capacitance per width of every device at every corner. One ngspice deck for each cell and corner steps through every training, unseen and near-step point of every arc. The fit gives each arc its step terms (p, g and the step-response time q, h) and a slope term whose shape is fitted per flavour for each of four slope classes (restoring gates, pass stages, enable arcs and disable arcs). The flavour level predicts every arc but the disable arcs from the device figures and the cell list's sizes, stage by stage through equivalent inverters, with a and the slope terms fitted on the inverters, and its error is reported in the datasheet. A cell-consistency gate holds every pin capacitance within 10 percent of its prediction and every arc's g and p within a bound measured on the clean sample. An unseen-point gate holds each arc to the larger of 4.5 percent and 1.8 ps at 12 points that no fit has seen, and the Liberty writer adds index points until bilinear interpolation stays within 0.5 percent or 0.2 ps of the model. The same flow characterises six hd cells from the kit's own netlists with the hvt inverters' slope shapes, and signoff holds their tables against the kit's shipped ones (the kit sanity pass). doc/manual.rst is the reference manual.

## Set-up

| command | what it does |
|---|---|
| `make library` | builds every flavour and the kit cells at every corner (the main job), maps the test adder with every written library but the kit's, runs `signoff run` on the three full configurations and draws the kit error histograms |
| `make test` | builds the fixed sample, runs the tests, maps the test adder with every written library but the kit's, runs `signoff run` on the three sample configurations, draws the kit error histogram at tt_025C_1v80, and prints signoff/pending |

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
| build/reports/unseen__FLAVOUR__CORNER.txt | worst unseen and training error of every arc and table |
| build/reports/mapping.txt | the cells, area and warnings of the adder mapped with each written library |
| build/signoff/NAME/report.json | the sign-off report |
| build/reports/kit__CORNER.txt and build/figures/kit_errors__CORNER.png | median and worst error of each kit cell and table kind against the kit's tables, from signoff's reference table |

Results are cached in build/cache by the hash of the deck text, the content of every file it includes (read afresh for every batch) and the ngspice version, so a rebuild with nothing changed runs no simulation. The number of ngspice processes is IBDEL_JOBS where it is set, else OMP_NUM_THREADS, else the number of cores this process may run on (which taskset can lower).

## Status

Built: the cell kinds inv, buf, nand2, nor2, nand4, nor3, xor2, tgate (three-state, with enable and disable arcs) and tgline1 to tgline4, each at drives 1, 2 and 4, with the device level, the flavour level, the unseen-point and cell-consistency gates, a datasheet for each flavour and corner and a residual figure for each flavour. `make library` builds them in svt, lvt and hvt at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and in g5v0d10v5 at tt_025C_3v30, ss_100C_3v00 and ff_n40C_5v50. The whole cell list has been built once in svt, lvt and hvt at the three 1.8 V corners, with the kit cells, in one command (its simulations took 463 s and its fits 233 s on six cores). It found 129 cells at drives 2 and 4 or at the slow and fast corners outside the unseen-point bound and ten nand4 and nor3 cells outside the cell-consistency bound, mostly at ff, whose rows are not written yet, so `make library` still fails its gates there. The row ibdel:library:whole-cell-list in signoff/pending says so, and g5v0d10v5 at its slow and fast corners has not been measured, because its drive-4 transients at ff_n40C_5v50 take about 25 s each. The fixed sample is every kind at drive 1, with inv and tgate also at drives 2 and 4, in every flavour at the typical corner of its supply. `make test` also maps a 4-bit adder with every written library through Yosys and ABC. samples/ holds the Liberty files of those of inv_1, nand4_1, xor2_1 and tgate_1 that the gate keeps and the datasheet of each flavour at its typical corner (`make samples`).

Many cells are left out of the sample build's libraries (runs e32540ebf381 for svt, dd5f6603d688 for lvt, 389d5e6e2dd5 for hvt and ceba282576cf for g5v0d10v5), among them every tgate cell, five on a disable arc, three on an enable arc and four on the A arc. Each stands in signoff/pending with its error and run. The three-state views are written, but the tgate cells currently fail the unseen-point gate on their enable and disable arcs, and signoff does not simulate disable arcs. svt tgline1_1 passes its unseen points and is left out because signoff's off-grid point found its A to X fall 9.8 percent high at 10.87 ps and 137.7 fF (run d7fe70bb6b42), which the design review keeps as R8.

The kit sanity pass characterises sky130_fd_sc_hd__inv_2, nand4_1, nor3_1, xor2_1, mux2i_1 and buf_8 from the kit's plain netlist, with the hvt inverters' slope shapes, at tt_025C_1v80 in the sample and at ss_100C_1v60 and ff_n40C_1v95 as well in the full library. signoff's reference check passes at all three corners, with a median error against the kit's tables of 8.32 percent at tt (run 248404262842), 20.57 percent at ss (run 12f443fe29ff) and 13.31 percent at ff (run 62f4c55e804e), against the specification's 25 percent for plain netlists. reports/kit__CORNER.txt gives the figures of each cell and table kind, and reports/kit_errors__CORNER.png the histograms. buf_8 and xor2_1 miss the unseen-point gate at every corner, and nor3_1 at ff, so they are left out and listed in signoff/pending with their error. Because the kit cells that pass include no buffer and no two-input gate, ABC cannot map with the kit libraries, and `make mapping` leaves them out (also listed). samples/ibdel_kit__tt_025C_1v80.lib holds inv_2 and mux2i_1.

reports/ holds the gate report of every flavour and corner and the residual figure of every flavour. Those of svt, lvt, hvt and the kit cells are from that build of the whole cell list at the 1.8 V corners, and those of g5v0d10v5 from the full build of the earlier cell list (inv_1, inv_2, inv_4 and nand4_1). The worst unseen point of each flavour and corner, as a share of the gate bound, counts the cells that the sample leaves out as well (reports/unseen__FLAVOUR__CORNER.txt, whose first line names the run):

| flavour | tt | ss | ff |
|---|---|---|---|
| svt | 1.74 (b82f80898e97) | 2.05 (f8cce7bf2f36) | 3.50 (538b49aa13a5) |
| lvt | 4.28 (3c32b6823a0e) | 8.51 (99340e1e0f72) | 11.72 (f108285428d8) |
| hvt | 2.31 (a8136637d113) | 1.75 (dc83b2f05322) | 3.45 (f5f6b1c37888) |
| g5v0d10v5 | 0.97 (cdbca8bf41ea) | 1.02 for inv_4, which was left out (4ea3b1992f8c) | 0.97 (91b29a34d6d0) |

On the build of the earlier cell list ibdel_g5v0d10v5__inv_4 at ss_100C_3v00 missed on its rise_transition table (−4.60 percent, −2.25 ps at 0.128 ns and 1.03 fF) and was left out, and `signoff run` gave SIGNOFF PASS for sample_1v8, sample_g5v0d10v5 and library_1v8, and SIGNOFF OPEN for library_g5v0d10v5 because of that cell. signoff/pending holds no row for that cell now, so the full build fails at that corner if the miss remains. signoff/pending lists every part of the specification not built yet. A review of the method (the design review, R1) simulated every arc on the hd grid and between its points and found 42 of 28,560 values, at svt ff and at every lvt and g5v0d10v5 corner, outside the specification's 5 percent or 2 ps although the unseen-point gate passes them. The gate's fixed point set is the open item.
