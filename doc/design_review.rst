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

Review of the method changes
----------------------------

The changes made while building every flavour and corner (the bow of the step response, twelve spline coefficients, deck timing and near-step ramp from the device level, the equivalent-inverter Elmore sum) were reviewed in the same way, by reading the specification and the manual and working cases through the built results and fresh ngspice runs. The runs are those of the full build (the run names in reports/).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Every arc at the 12 flavour corners was simulated on the hd grid and the log midpoints between its points (28,560 values, none a fit point). 42 values in 23 tables miss the larger of 5 percent and 2 ps, 25 of them written grid entries and 19 on a table edge, at svt ff, every lvt corner and every g5v0d10v5 corner. The worst is g5v0d10v5 inv_2 cell_fall at ss_100C_3v00, 1.5 ns and 1.476 fF, 27.90 ps in the model against 23.68 ps in ngspice (2.11 times the bound). Every gate report passes, because 12 random unseen points per arc rarely reach a table edge.
     - breaks a gate
     - Not built yet. The gate should hold a fixed set that includes the grid's edges and last intervals. The 40-transient budget per arc does not cover the 49 grid points, so the set and the budget must be chosen together.
     - Open. Named in this table and in the closing note of the work; signoff's own arcs check, which draws fewer points, passed on the same libraries.
   * - R2
     - The near-step runs do not pin p exactly. Against separate 0.5 ps runs, p of nand4_1 A is −7.9 percent (hvt rise at ss_100C_1v60), +11 percent (g5v0d10v5 fall at ff_n40C_5v50) and +4.3 percent with the 5.6 ps ramp (g5v0d10v5 rise at tt_025C_3v30). The g5v0d10v5 inverters at ff sit up to 2.04 ps under their step line at the smallest load, and G of inv_4 rise comes out 3.5 percent low. g stays within 0.5 percent.
     - wrong figure
     - Not built yet: a 0.5 ps ramp wherever ngspice converges (it failed only on g5v0d10v5 nand4_1 D at ff), or two ramps extrapolated to zero.
     - tests/test_second_simulation.py holds the svt inv_1 step delay within 3 percent. The datasheet's p carries this error for the cases above.
   * - R3
     - g5v0d10v5 nand4_1 D cell_rise at ff_n40C_5v50 and 1.5 ns falls from 776.96 to 773.60 ps between 0.50 and 1.15 fF in the model, while ngspice rises from 768.67 to 773.53 ps. lvt inv_4 rise_transition at ff dips 8.6 ps where ngspice dips 1.5 ps. Both stay inside the bound.
     - cosmetic
     - None yet. A check that written delay tables do not fall with load would catch it.
     - Open.
   * - R4
     - The flavour level's error was put down to the stack and the pin capacitance alone. The inverters themselves do not fit one factor: their measured P/G is 1.73 to 3.15 fF against E/R of 0.76 to 1.08 fF, at every corner, because Cd is measured with the gate held at its rail and misses the gate-drain overlap that the output swing doubles.
     - wrong figure
     - The manual now names both sources. Measuring Cd with the gate swinging against the drain is not built yet.
     - doc/manual.rst, Flavour level.

