# ibdel

ibdel characterises the gates of inverter-based delay lines on the SkyWater 130 nm kit (sky130A) from its own ngspice runs and writes their Liberty, specify and SDF views. The runs are fitted to the stage model of a buffered delay line (Sensors for Critical Path Monitoring, section 7.4), one model for each threshold flavour and corner, and the tables are written from the fitted model. Each written library is judged against fresh transistor-level runs, and a cell whose model misses is left out and listed with its error in signoff/pending.

cells/cells.yaml holds the gate kinds (inv, buf, nand2, nor2, nand4, nor3, xor2, tgate and tgline1 to tgline4, each at drives 1, 2 and 4), and cells/flavours.yaml the device pair and corners of each flavour: svt, lvt and hvt at the three 1.8 V corners of the hd library, and g5v0d10v5 at the three corners of the IO library's high supply. Six hd cells are also characterised from the kit's own netlists and held against the kit's tables. doc/manual.rst is the reference manual.

## Set-up

| command | what it does |
|---|---|
| `make library` | the main job: builds every flavour and the kit cells at every corner, times every delay-line path that the written libraries can build, maps the test adder with every written library, runs `signoff run` on the three full configurations and draws the kit error histograms |
| `make test` | builds the fixed sample, runs the tests, times the sample's delay-line paths, maps the test adder, runs `signoff run` on the three sample configurations, draws the kit error histogram at tt_025C_1v80 and prints signoff/pending |

Both install numpy, scipy, PyYAML, liberty-parser, matplotlib and pytest into build/venv on first use. CI runs `bash .ci/run`, which checks the tools and runs `make test`. The machine must provide ngspice, OpenSTA (`sta`), Yosys with yosys-abc, Icarus Verilog (`iverilog` and `vvp`), GNU make, patch and the kit under `$PDK_ROOT/$PDK`.

The project's sign-off is the machine's `signoff` command, which the project needs, configured in signoff/. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. signoff/pending is the one list of unmet figures. While it holds a row, every configuration ends `SIGNOFF OPEN` at best and nothing is released.

Results are cached in build/cache by the hash of each deck, its included files and the ngspice version. IBDEL_JOBS sets the number of ngspice processes, which is otherwise the cores this process may run on.

## What a build writes

| path | content |
|---|---|
| build/lib/ibdel_FLAVOUR__CORNER.lib | the Liberty library of one flavour at one corner |
| build/lib/ibdel_kit__CORNER.lib | the kit cells at one corner, under their kit names |
| build/netlists/CELL.sp | the subcircuit that was characterised and that signoff simulates |
| build/datasheet/datasheet__FLAVOUR__CORNER.txt and .json | device figures, the flavour level and every arc's g, p and errors |
| build/fit/FLAVOUR__CORNER.json | fitted parameters and every measured point |
| build/figures/residuals__FLAVOUR.png | training and unseen residuals of every arc and corner of the flavour |
| build/reports/unseen__FLAVOUR__CORNER.txt | worst edge, interior and training point of every table, with the gate's verdict |
| build/reports/training__FLAVOUR__CORNER.txt | arcs, refined arcs and training transients of each cell kind |
| build/reports/flavour__FLAVOUR__CORNER.txt | the flavour level of each cell kind in the chapter's and the stack form |
| build/reports/misses__FLAVOUR__CORNER.txt | every cell that misses a gate, with its signoff/pending reason |
| build/paths/FLAVOUR__CORNER/ | each delay-line path's Verilog, SPEF, transistor netlist, specify module and SDF |
| build/reports/paths__FLAVOUR__CORNER.txt | each path's arrivals in OpenSTA, its write_path_spice replay, Icarus and SDF against its transient |
| build/reports/mapping.txt | the cells, area and warnings of the adder mapped with each written library |
| build/reports/kit__CORNER.txt and build/figures/kit_errors__CORNER.png | error of each kit cell and table kind against the kit's tables |
| build/signoff/NAME/report.json | the sign-off report |

`make review-library` simulates every written table of the typical corners at its grid points and midpoints. `make samples` fills samples/, and reports/ holds the whole build's reports.

## Status

The whole build of `make library` on this machine gives, for each flavour and corner, the cells written and left out of 36 (6 kit cells), the worst gate point over every cell of the run as a share of the bound (a written cell is within 1.00), and the delay-line paths built with the worst error of OpenSTA's arrival against the transient (10 percent allowed).

| flavour | corner | run | written | left out | worst share | paths built | worst path error (%) |
|---|---|---|---|---|---|---|---|
| svt | tt_025C_1v80 | 8a287d0a1ca7 | 25 | 11 | 2.09 | 5 of 6 | -3.82 |
| svt | ss_100C_1v60 | abccd45c7a40 | 20 | 16 | 2.95 | 4 of 6 | -2.51 |
| svt | ff_n40C_1v95 | 2a68662d1cdf | 25 | 11 | 2.53 | 4 of 6 | +4.00 |
| lvt | tt_025C_1v80 | 3784fee74688 | 17 | 19 | 5.05 | 3 of 6 | -3.93 |
| lvt | ss_100C_1v60 | d985e8d6a8bf | 16 | 20 | 6.46 | 2 of 6 | -3.25 |
| lvt | ff_n40C_1v95 | 76e58a24988f | 14 | 22 | 4.34 | 2 of 6 | -4.01 |
| hvt | tt_025C_1v80 | 486e9e36c10b | 21 | 15 | 4.74 | 4 of 6 | +2.88 |
| hvt | ss_100C_1v60 | d0bee68a5eea | 27 | 9 | 5.53 | 4 of 6 | -3.88 |
| hvt | ff_n40C_1v95 | c9fe6f050357 | 21 | 15 | 3.40 | 4 of 6 | +4.65 |
| g5v0d10v5 | tt_025C_3v30 | ce7dcaa141d9 | 20 | 16 | 11.00 | 2 of 6 | -2.06 |
| g5v0d10v5 | ss_100C_3v00 | 597332ce9b36 | 16 | 20 | 10.92 | 2 of 6 | -2.18 |
| g5v0d10v5 | ff_n40C_5v50 | 005cccb73d63 | 21 | 15 | 12.26 | 2 of 6 | +1.12 |
| kit | tt_025C_1v80 | db9ddf0ed953 | 4 | 2 | 3.18 | | |
| kit | ss_100C_1v60 | d725a5d199d1 | 3 | 3 | 2.47 | | |
| kit | ff_n40C_1v95 | f2692b101a5c | 4 | 2 | 7.42 | | |

254 of the 450 cells are written and no tgate cell is among them, so signoff's arcs check simulates no three-state arc of the project. A disable arc is judged at every grid point that its lattices do not hold as well, because signoff re-simulates no disable table, and that leaves hvt tgate_1 at ss_100C_1v60 out (1.13 of the bound at 53.13 ps and 1.335 fF). Every built path passes its gates, and a path kind that a library lacks stands in signoff/pending. The kit cells kept by the gate pass signoff's reference check at all three corners, against the specification's 25 percent median for plain netlists. ABC cannot map the kit libraries, nor lvt at tt_025C_1v80 and ss_100C_1v60 and g5v0d10v5 at ss_100C_3v00, which keep no inverter (signoff/pending). In `make library` the three full configurations end `SIGNOFF OPEN` on listed rows only.

The remaining misses, the flavour level, the path and kit figures and the build and CI times are in doc/manual.rst.
