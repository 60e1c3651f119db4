# ibdel

ibdel characterises the gates of inverter-based delay lines on the SkyWater 130 nm kit (sky130A) and writes their timing views. Every number comes from its own ngspice runs on the kit's device models. The runs are fitted to the stage model of a buffered delay line (Sensors for Critical Path Monitoring, section 7.4), one model for each threshold flavour and corner, and the Liberty tables are written from the fitted model rather than from the raw runs. The claim under test is that this model is accurate enough for static timing, so every written library is judged against fresh transistor-level runs.

A cell list (cells/cells.yaml) gives each gate kind with its function and its pull-down and pull-up networks, and cells/flavours.yaml gives the device pair and corners of each flavour. The netlist writer builds one subcircuit for each cell, flavour and drive and refuses any size outside the device's model bins. One ngspice deck for each cell and corner steps through every training, unseen and near-step point of every arc. The fit gives each arc its step terms (p, g and the step-response time q, h) and a slope term whose shape is fitted per flavour on the inverters. An unseen-point gate holds each arc to the larger of 4.5 percent and 1.8 ps at 12 points that no fit has seen, and the Liberty writer adds index points until bilinear interpolation stays within 0.5 percent or 0.2 ps of the model. doc/manual.rst is the reference manual.

## Set-up

| command | what it does |
|---|---|
| `make library` | builds the library (the main job) and runs `signoff run` on it |
| `make test` | builds the fixed sample, runs the tests and `signoff run` on the sample configuration, and prints signoff/pending |

Both create a virtual environment under build/venv on first use and install numpy, scipy, PyYAML, liberty-parser and pytest into it. The pip cache and matplotlib's configuration are kept under build/. `bash .ci/run` is what CI runs: it checks the machine's tools, runs `make test` and prints its own elapsed time.

The machine must provide ngspice, OpenSTA (`sta`), Yosys, GNU make, patch and the kit under `$PDK_ROOT/$PDK`. The project's sign-off is the machine's `signoff` command, configured in signoff/. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

After `make library` the written files are:

| path | content |
|---|---|
| build/lib/ibdel_FLAVOUR__CORNER.lib | the Liberty library of one flavour at one corner |
| build/netlists/CELL.sp | the subcircuit that was characterised and that signoff simulates |
| build/fit/FLAVOUR__CORNER.json | fitted parameters and every measured point |
| build/reports/unseen__FLAVOUR__CORNER.txt | worst unseen and training error of every arc and table |
| build/signoff/NAME/report.json | the sign-off report |

Results are cached in build/cache by the hash of the deck text, the content of every file it includes and the ngspice version, so a rebuild with nothing changed runs no simulation. The number of ngspice processes is IBDEL_JOBS where it is set, else OMP_NUM_THREADS, else the number of cores.

## Status

The first slice is built: the svt flavour at tt_025C_1v80 with inv_1, inv_2, inv_4 and nand4_1. samples/ibdel_svt__tt_025C_1v80.lib is a copy of that build's library (`make samples`, run 8915d8bb5422, 273 ngspice transients), and reports/unseen__svt__tt_025C_1v80.txt gives its unseen and training errors. On that run the worst unseen point of every arc is within the gate, the worst being 0.88 of the bound (inv_2 fall transition, 3.9 percent or 4.2 ps). `signoff run signoff/sample_1v8.toml` on the same build ends in SIGNOFF PASS. signoff/pending lists every part of the specification that is not built yet.
