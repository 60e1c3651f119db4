Design review
=============

The plan was reviewed by reading before any design work, given only the requirements and the plan, and its deciding numbers were settled with short ngspice runs on the kit's combined models at tt and 25 C. A second review of the plan and the specification added four cases (S1 to S4), found by reading and not by simulation. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - ibdel_lvt__nor3_1 draws pfet_01v8_lvt at 0.15 um, and the first deck stops because no model bin holds that length.
     - blocks the mission
     - Each device has its own length in cells/flavours.yaml (pfet_01v8_lvt at 0.35 um). The kit module reads every device's bins, and the netlist writer refuses a size outside them with the device's name.
     - tests/test_cells.py (test_short_lvt_pfet_is_refused), tests/test_kit.py (lvt refusal, bin edges), tests/test_devices.py (the bins of every device of every flavour, lvt pfet at 0.15 um refused through the device deck). The lvt libraries at the three 1.8 V corners are built by ``make library``. The exchange fault comes with the nor3 cell (ibdel:fault:lvt-hvt-exchange).
   * - DR2
     - The disable arc of the pass stage never crosses a delay threshold when Z drives a capacitor alone, so the measure fails.
     - blocks the mission
     - A resistor from Z to the opposite rail and a 10 percent change of Z, with its own fitted form and a second simulation.
     - Not built yet: ibdel:cell:tgate.
   * - DR3
     - Lone pass-stage arcs summed by OpenSTA were 7 to 37 percent short of the whole chain.
     - breaks a gate
     - The tgline cell, a buffer with N pass stages timed as one arc.
     - Not built yet: ibdel:cell:tgline, ibdel:path:pass-gate.
   * - DR4
     - A pass stage fitted with the inverters' slope shape missed by 9.6 percent on its own training points.
     - blocks the mission
     - Two stage classes with their own slope shapes. The restoring class is built, and its shapes are fitted on the inverters.
     - Not built yet for pass stages: ibdel:cell:tgate.
   * - DR5
     - Configurations that list cells and corners the CI sample does not build fail on every landing.
     - breaks CI
     - A sample and a full configuration for each corner group (sample_1v8, sample_g5v0d10v5, library_1v8, library_g5v0d10v5), generated from the Makefile's lists and including signoff/common.toml. CI runs the sample ones whole and ``make library`` the full ones.
     - tests/test_configs.py (each configuration regenerates from the Makefile, the sample configurations cover exactly the sample build), every CI run, and ``make library``.
   * - DR6
     - A model 4.6 percent off, plus 0.9 percent of interpolation between grid points, fails signoff's off-grid check.
     - breaks a gate
     - The gate holds the model to 4.5 percent or 1.8 ps, and the writer densifies each table until interpolation is within 0.5 percent or 0.2 ps at every midpoint. The unseen points are two in each slew interval.
     - tests/test_checks.py (just past 4.5 percent and 1.8 ps), tests/test_liberty.py (off the grid in both axes and in the last interval), tests/test_effort.py (placement), signoff arcs on the sample.
   * - DR7
     - Forcing p to zero made arcs miss, the build left their cells out by itself, and the gate passed.
     - breaks a gate
     - A cell is left out only where signoff/pending lists it with its error. An unlisted miss fails, and so does a listed cell that passes.
     - tests/test_checks.py, and the zero_intercept fault run by signoff.
   * - DR8
     - Loading the models with .lib took 7 to 11 s for each batch.
     - costs CI minutes
     - The corner's section is written into each deck as include lines, and one deck holds every point of one cell.
     - tests/test_kit.py (model cards), the CI time printed by .ci/run.
   * - DR9
     - Fault copies missed the cache because decks named the netlist by its absolute path, and the pool ignored the cores signoff allots.
     - breaks the CI time limit
     - Decks name no path inside the project, and the pool takes IBDEL_JOBS, else OMP_NUM_THREADS, else the cores.
     - tests/test_spice.py (moved project hits the cache, pool size order).
   * - DR10
     - The supply-sweep figures have no model between corners.
     - costs a figure
     - Device decks and the flavour fit run at each sweep supply.
     - Not built yet: ibdel:figure:vdd-sweep.
   * - S1
     - An inv_1 drives an enabled lone tgate_1 with 50 fF on Z. The table, measured from an ideal source, omits the driver's share of the load charged through the channel, and the timed-path gate, which times only tglines, never sees it.
     - breaks a gate
     - The rule is placed on the tgate row: the pass stage gets its own input buffer so that A is a gate input, and an inv, tgate and heavy-load path joins the timed-path gate.
     - Not built yet: ibdel:cell:tgate, ibdel:path:pass-gate.
   * - S2
     - A slope term that follows exp(−x) can absorb half of the step delay, so τ, p and a could be wrong by a factor of 2 while every table passes.
     - wrong figure
     - Two near-step runs per arc take part in every fit and pin the step terms. A test compares the fitted step delay with a separate near-step simulation. The flavour level fits a on the inverters' step lines and gives τ from the device figures beside the arc-level τ.
     - tests/test_second_simulation.py (step delay, FO4 chain against τ·(p + 4g), nand4 g against the ratio of delay slopes), and the datasheet, where the two τ of each flavour and corner stand side by side.
   * - S3
     - The disable delay is R·C·ln(1/0.9) once the pass devices are off, so it depends on load, and a form linear in slew alone gives one value for every load.
     - wrong table
     - The rule is placed on the tgate row: the disable form gets a load term, fitted over the load range and compared with second simulations at the smallest and largest loads.
     - Not built yet: ibdel:cell:tgate.
   * - S4
     - A gate written from a 5 percent or 2 ps bound passes a model 4.9 percent off, and interpolation can take the table past the specification.
     - breaks a gate
     - None needed: the gate already holds the model to 4.5 percent or 1.8 ps.
     - tests/test_checks.py (just past 4.5 percent and 1.8 ps).
