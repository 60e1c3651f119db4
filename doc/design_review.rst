Design review
=============

The plan was reviewed by reading before any design work, given only the requirements and the plan, and its deciding numbers were settled with short ngspice runs on the kit's combined models at tt and 25 C. A second review of the plan and the specification added four cases (S1 to S4), found by reading and not by simulation. A third review of the changed plan added five (T1 to T5), also by reading, a fourth five more (U1 to U5), with U6 from a review case of the whole build, and a fifth five (V1 to V5) against the parts not built yet. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names its row in signoff/pending.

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
     - tests/test_cells.py (test_short_lvt_pfet_is_refused), tests/test_kit.py (lvt refusal, bin edges), tests/test_devices.py (the bins of every device of every flavour, lvt pfet at 0.15 um refused through the device deck). The lvt libraries at the three 1.8 V corners are built by ``make library``. The exchange fault is built (tests/faults/lvt_hvt_exchange.patch, in which the Liberty writer takes the parameter set of the other flavour) as a ``[[fault]]`` of sample_1v8 and library_1v8, and the build's read-back check must name the exchanged nor3 tables (U4). lvt nor3_1 at tt_025C_1v80 is left out on the sample build (signoff/pending, run dd5f6603d688), so the sample's lvt library carries no nor3 arc.
   * - DR2
     - The disable arc of the pass stage never crosses a delay threshold when Z drives a capacitor alone, so the measure fails.
     - blocks the mission
     - A 100 kohm resistor from Z to the opposite rail beside the load, and the delay to a change of Z of 10 percent of the supply from the level held at the edge (decks/disable_point.sp). The arc is fitted with the common arc form in a disable class of its own (R6), not with a form of its own. The second simulation is tests/test_side_states.py (a resistor element and a plain source, the grid's middle slew, the smallest and largest load, both edges, within 5 percent or 2 ps on svt tgate_1), and signoff does not simulate disable arcs.
     - tests/test_spice.py (the disable set-up at both levels of A, and a run of the tgate's enable, disable and off points), tests/test_effort.py (the side state of each disable edge), and the unseen-point gate. The three-state views are written, but the tgate cells currently fail the unseen-point gate on their enable and disable arcs and are left out (signoff/pending).
   * - DR3
     - Lone pass-stage arcs summed by OpenSTA were 7 to 37 percent short of the whole chain.
     - breaks a gate
     - The tgline cell, a buffer with N pass stages timed as one arc (N = 1 to 4). Each arc is fitted with the common arc form in the pass class, and the datasheet fits the wire terms of equation 7.6 across N (g linear and p quadratic in N; svt tt residuals 0.024 in g and 0.072 in p, run e32540ebf381).
     - tests/test_tgline_chain.py (buf_1, tglineN_1 and buf_1 in ngspice against the written table within 5 percent or 2 ps, N = 1 to 4, svt at tt_025C_1v80), tests/test_datasheet.py (the chain terms recovered from known coefficients), tests/test_cells.py (the tgline3 chain), and the unseen-point gate on the tgline arcs. hvt tgline2_1 and tgline3_1 at tt_025C_1v80 are left out on their training points (signoff/pending, run 0f85c470fa8e), and hvt tgline1_1 and tgline4_1 are written. The timed-path gate on the pass-gate path is not built yet: ibdel:path:pass-gate.
   * - DR4
     - A pass stage fitted with the inverters' slope shape missed by 9.6 percent on its own training points.
     - blocks the mission
     - Four slope classes with their own shapes (R5). The restoring class is fitted on inv_1, inv_2 and inv_4, and the pass class on the tgate A arcs at drives 1, 2 and 4 and the tgline arcs at drive 1.
     - The unseen-point gate on the pass-stage and tgline arcs, and tests/test_cells.py (the tgate's class and grid). No unit test covers the choice of class for each arc. lvt tgate_2 is left out on its A cell_rise (+9.99 percent, 2.22 of the bound, run dd5f6603d688).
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
     - The tgate has its own input buffer of two inverters, so that A is a gate input and the table holds the buffer's delay with the pass resistance. An inv, tgate and heavy-load path is to join the timed-path gate.
     - tests/test_cells.py (the tgate's pass devices and netlist), and the timed-path gate on the tgate_load path (an inverter driving an enabled tgate into 50 fF, ibdel/paths.py). It is built where a tgate is written. The whole build writes none, so every flavour and corner names the path in signoff/pending (ibdel:path:tgate_load:...).
   * - S2
     - A slope term that follows exp(−x) can absorb half of the step delay, so τ, p and a could be wrong by a factor of 2 while every table passes.
     - wrong figure
     - Two near-step runs per arc take part in every fit, weighed like every other point (R28). A test compares the fitted step delay with a separate near-step simulation. The flavour level fits a on the inverters' step lines and gives τ from the device figures beside the arc-level τ.
     - tests/test_second_simulation.py (step delay, FO4 chain against τ·(p + 4g), nand4 g against the ratio of delay slopes), and the datasheet, where the two τ of each flavour and corner stand side by side.
   * - S3
     - The disable delay is R·C·ln(1/0.9) once the pass devices are off, so it depends on load, and a form linear in slew alone gives one value for every load.
     - wrong table
     - The disable arc is fitted with the common arc form, whose step line and bow carry the load, over the whole load range in a disable class of its own (R6). tests/test_side_states.py simulates it again at the smallest and largest loads.
     - The unseen-point gate alone, whose 40 points per arc hold the grid's edges (the smallest and largest load among them) and 12 interior points in both halves of the load range, because signoff does not simulate disable arcs. Every tgate cell is left out at every corner in the whole build (signoff/pending).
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
     - The unseen set holds the grid's edges (every edge point but the corners and the midpoints of the end intervals, 28 points) beside 12 interior points, and the training residual is held to the same bound, so the corners are judged too. ``ibdel review`` repeats this review on every written table.
     - Closed at the typical corners. ``make review-library`` on the whole build (runs e71f9c2be83a, 7386cc4ce5e6, d43a32972aa0 and bfe6b4a365d5, reports/review__FLAVOUR__CORNER.txt) judged 18,700 written values of 39 cells (55 arcs) at the grid points and cell midpoints and found 2 outside, both between grid points (R19), none on a grid point or an edge. The slow and fast corners were not reviewed.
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
     - The manual now names both sources. Cg switching (R7) is built and serves the pin capacitance and the inner loads of a cell. The chapter's form keeps Cd held, as the claim. The stack form (T5) adds the overlap, read at the operating point with the channel off, to Cd on a drain whose gate sees the opposite edge; it does not close the gap on the inverters, whose median error it raises at every flavour but lvt, because a is refitted with the larger parasitic (reports/flavour__*).
     - doc/manual.rst, Flavour level; tests/test_devices.py (the overlap by hand).

Review of the cell-list changes
-------------------------------

Building the whole cell list changed the slope classes, the disable form and the pin-capacitance prediction from the architecture, and signoff found one miss that the unseen-point gate passes. The failing cases are from the sample builds (svt at tt_025C_1v80, run d7fe70bb6b42 before the three-state lattice grew and e32540ebf381 after) where a row names no other run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R5
     - The enable arcs fitted in the pass class. The enable delay is not monotonic in slew. It first rises and then falls, because Z starts to move through the nfet before EN reaches its threshold, and the pass class's shapes do not follow that.
     - breaks a gate
     - Four slope classes instead of two, each with its own shapes for each edge and table: restoring gates (inv_1, inv_2, inv_4), pass stages (the tgate A arcs at drives 1, 2 and 4 and the tgline arcs at drive 1, so that the sample and the full library fit the same shapes), enable arcs and disable arcs (each on the tgate arcs of that type at drives 1, 2 and 4). Every class keeps the common arc form.
     - The unseen-point gate on the enable arcs, and tests/test_effort.py (the enable arc's side states and points). The enable and disable arcs also train on 10 slews by 6 loads instead of 6 by 4, which took the svt tgate arcs from up to 11.97 times the bound (run d7fe70bb6b42) to up to 1.32 times (run e32540ebf381). Open: every tgate cell still misses, svt tgate_1 on its enable rise_transition by 1.13 times the bound, tgate_2 on its enable cell_rise by 1.04 and tgate_4 on its disable cell_fall by 1.32.
   * - R6
     - The disable form linear in slew and load that the architecture planned. At the smallest load the disable delay falls by about 60 ps over the slew range and is negative at 1.5 ns for the rise, which neither a bilinear form nor the pass class follows.
     - wrong table
     - The disable arc uses the common arc form in the disable class, trained on 10 slews by 6 loads. tests/test_side_states.py holds the svt tgate_1 model to a separate simulation at the smallest and largest loads.
     - The unseen-point gate alone, because signoff does not simulate disable arcs. Open: every tgate cell at the typical corners is left out (signoff/pending), the g5v0d10v5 ones on a disable arc by 5.95 to 32.46 times the bound at the fastest slew and a load near 1 fF (run ceba282576cf), the 1.8 V ones on a disable, enable or A arc by 1.04 to 2.22 times (runs e32540ebf381, dd5f6603d688 and 389d5e6e2dd5).
   * - R7
     - The pin capacitance predicted from the gate widths times Cg is 5 to 15 percent low on the inv_1 and nand4_1 A pins and 9 to 11 percent high on the xor2_1 A pin, past or near the 10 percent of the cell-consistency gate. With Cg switching on every device the xor2_1 A pin is 14 to 29 percent high (runs e32540ebf381, dd5f6603d688, 389d5e6e2dd5 and ceba282576cf).
     - breaks a gate
     - Cg switching is measured at the device level. Each device on the pin counts Cg, less its channel where the channel never forms, plus or minus one gate-drain overlap (Cg switching less Cg) as its drain swings against or with the gate. An inner stack node swings as its stage output, and a pass device counts Cg. The largest over the pin's side states is taken, as in the measurement.
     - The cell-consistency gate in every build, the nand4_series_length fault, tests/test_devices.py (Cg switching against the input charge of inv_1 within 1 percent), and tests/test_flavour.py (the prediction on the buf_1 input equals Cg switching, and the xor2 A pin is worked out device by device at both side states). No test works out a stacked pin device by device.
   * - R8
     - signoff's off-grid point on svt tgline1_1, A to X fall at 10.87 ps and 137.7 fF, gives 761.8 ps in the table against 693.5 ps in ngspice (+9.8 percent), while the cell's 12 unseen points pass at 0.86 of the bound.
     - breaks a gate
     - None yet. The cell is left out by a signoff/pending row whose reason begins "left out: signoff arcs miss", which the unseen-point gate accepts for a cell that passes it. The unseen set does not cover the heavy-load, fast-slew corner of the pass-stage tables. This is the open item of R1.
     - Closed with the refined tables. Built in a copy without the row (svt at tt_025C_1v80, run 25ec38cca93b), the refined cell passed its gate (worst fall_transition 0.49 of the bound), the grid review found 0 of 340 of its values outside, and ``signoff run signoff/sample_1v8.toml --only arcs`` passed every item of its A to X arc, on and between grid points (delay fall 68.16 ps against 68.16 ps, between grid points 138.0 ps against 138.3 ps). The row was removed, and the sample's arcs check judges the cell on every landing. tests/test_tgline_chain.py now reads its table (N = 1). tests/test_checks.py covers a listed signoff miss.

Review of the kit sanity pass
-----------------------------

The kit sanity pass and the repairs that came with it were reviewed in the same way. The failing cases are from the kit runs 248404262842 (tt_025C_1v80), 12f443fe29ff (ss_100C_1v60) and 62f4c55e804e (ff_n40C_1v95), and from signoff's runs of sample_kit and library_kit on them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - sky130_fd_sc_hd__buf_8 on the hvt inverters' slope shapes misses its unseen points at every corner, worst on A cell_rise at tt (+18.47 percent, +75.37 ps at 2.189 ns and 0.262 pF, 4.10 times the bound) and on its training points too (2.93 times). Its grid reaches 5 ns and 5 pF, and its two stages of unequal size do not follow one inverter's shape over that range. A trial with a free shift in the delay table took the tt cell_rise to 1.74 times the bound and the xor2_1 miss below from 1.24 to 1.70 times, and was not kept.
     - breaks a gate
     - None yet. buf_8 is left out at the three corners with its error (signoff/pending). A shape class of its own for two-stage cells would depart from the hvt inverters' shapes that the kit pass is meant to test.
     - The unseen-point gate, and signoff's liberty check, which lists the absent cell against its row.
   * - R10
     - sky130_fd_sc_hd__xor2_1 misses on B[!A], the arc through the inner nor2 stage, on cell_fall at tt (−5.57 percent, −15.99 ps, 1.24 times) and ss (1.43 times) and on cell_rise at ff (1.29 times). ibdel's own hvt xor2_1 misses on A[!B] in the same way (1.12 times, run 389d5e6e2dd5). At ff nor3_1 misses on C rise_transition by 1.06 times.
     - breaks a gate
     - None yet. The cells are left out where they miss and listed with their error. The second simulation of the side states uses the fitted model of xor2_1, which the build writes to build/fit whether or not the cell is kept.
     - The unseen-point gate, and tests/test_kitcells.py, which holds the model of A[B] and A[!B] at the grid's middle point to a deck of its own within 5 percent or 2 ps (−1.25 to +0.43 percent at run 248404262842) and checks that the two groups differ by more than that bound.
   * - R11
     - ABC stops on the kit libraries (status B) with the adder of tests/cases, because the cells that pass the gate (inv_2, nand4_1, nor3_1, mux2i_1) give its genlib reader no buffer and no two-input gate.
     - breaks a gate
     - ``make mapping`` maps every library and accepts the failure of a library that signoff/pending names as ``ibdel:mapping:LIBRARY`` (R17 thinned six own libraries the same way), while a listed library that maps fails.
     - tests/test_mapping.py (a listed library, a listed library that maps), signoff/pending.
   * - R12
     - An included model file that is rewritten within one run at the same size and time stamp kept its old hash, because file hashes were cached by path, modification time and size, so a changed model could be served from the cache.
     - wrong figure
     - Each included file is read and hashed whenever a batch key is made. The model files of one corner hash in about 5 ms, against 0.1 s or more for one transient.
     - tests/test_spice.py (test_same_size_and_time_stamp_changes_key), which fails on the cached hash.

Third review of the plan (T1 to T5)
-----------------------------------

A third review of the plan, by reading, raised five cases against the unseen set with the grid's edges, the refinement of arcs on their own training points, the transient budget and the stack form. The plan was changed for each before the work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A correction whose basis sums to one puts back the constant that the zero-intercept fault removes, so the fault passes the gate on a refined arc.
     - breaks a gate
     - The correction is multiplied by the input slew and held orthogonal, over the lattice and weighted as the fit weighs, to the constant, the load term and the slope terms (s·f, s·u·f, s, s·u). It vanishes at the near-step runs, so the step line is the effort fit's alone (doc/manual.rst, Refinement).
     - tests/test_refine.py (a lattice short by a constant gets no correction, the correction's cosine with each effort term below 1e-8, the correction zero on an arc that the class shape fits), and the zero_intercept ``[[fault]]``, whose patch now holds p at zero in the refined flow too and which signoff's faults check runs on the sample: in the clean-clone CI run on two cores the fault build stopped with 'FAIL ibdel_svt__inv_1: unseen-point miss', so the fault is caught.
   * - T2
     - A log-spaced lattice lands on the kit slews and loads of the geometric hd grid and trains on fixed unseen points; the refinement steps did not fit their caps.
     - breaks a gate
     - Lattice nodes within a tenth of a kit interval of an unseen point move by a quarter of the lattice spacing toward the grid's middle (R15 adds the fallback where that is not enough). One nested step: every arc starts on 6 by 4 (26 points), and a refined arc takes the 11 by 7 lattice that keeps the first lattice's placed nodes and adds 53 (79 points against the cap of 80). A point was one transient on a combinational arc and two on a three-state arc, caps 80 and 160 transients; since U6 every point is two transients, one an output edge, and the cap is 160 transients for every arc. A refinement past its cap stops with the arc's name.
     - tests/test_lattice.py walks the 6 by 4 and 11 by 7 lattices of the arcs of every kind and drive of the cell list (one flavour each, the flavours in turn) and of the kit cells, which covers every hd grid that they use. tests/test_refine.py counts the reuse and the caps.
   * - T3
     - The edge points and the refinement add about 10 to 15 minutes to CI on two cores, and a refined cell passes the 400-point batch.
     - breaks the CI time limit
     - A cell whose points pass 400 is split into batches that keep each arc whole, and a refined cell runs its nested lattice in a second batch. The leave-one-out estimate is taken to first order from the fit's own derivatives, and the fit uses analytic derivatives of the table model, which made the svt restoring class's shape fit 3.5 times faster (13.2 s to 3.7 s on one core), so the fault trials' refits cost less than before.
     - tests/test_pipeline.py (the split). ``.ci/run`` on a clean clone pinned to two cores took 1,156 s in all: 408 s for the sample's first lattices (11,445 transients), 298 s for its nested lattices (9,063 transients), 40 s and 29 s for the fit and refit, 119 s for the tests and 167 s for signoff's fault trials.
   * - T4
     - The grid corners are training nodes that no gate judged.
     - breaks a gate
     - The final fit's residual at every lattice point, the corners among them, is held to the gate bound and reported apart from the unseen points.
     - tests/test_checks.py (a training corner just past and just inside the bound), the unseen-point reports.
   * - T5
     - A Cd taken from a transient with the gate swinging measures channel current, and the stack factor would replace the chapter's form in silence.
     - wrong figure
     - The overlap is read from the model at the operating point of a device with its channel off and its drain at VDD, and is added to Cd held only on a node that swings against the gate of a device on it. The stack factor I_1/I_n comes from an operating point of n series devices. The chapter's form stays the claim and is fitted and reported in full; the stack form is a second, labelled column beside it in the datasheet, and the cell-consistency gate alone takes it (doc/manual.rst, Flavour level).
     - tests/test_devices.py (the overlap against BSIM4's overlap from the model's cgdo, cf and cgdl read with showmod, within 1 percent; the stack factor at n = 2 against a separate .op deck of two series devices, within 1 percent; half, double and the other device fail), tests/test_flavour.py (each form's resistance and overlap on nand4, nor3 and inv by hand), tests/test_second_simulation.py (the nand4_1 A fall G of the stack form against the cell's near-step delay slope, which tells it from the chapter's form), tests/test_datasheet.py (both columns).

Review of the edge gate and the whole build
-------------------------------------------

The repair of the gate (the edge part of the unseen set, the training residual), the mapping step and the first build of the whole cell list at every corner were reviewed in the same way. The runs are those of the whole build (reports/).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - ``make test`` hung in tests/test_mapping.py when TERM was unset, as in a clean CI shell. Yosys waits for readline in yosys-abc to echo each command, and a terminal-less readline scrolls the ``source`` line of a TMPDIR longer than about 35 characters past 80 columns, so the echo never came. A ~/.inputrc that rebinds the line end does the same.
     - breaks CI on every landing
     - Yosys and yosys-abc run with COLUMNS=1000, TERM=dumb, INPUTRC=/dev/null and a new TMPDIR under /tmp, each in a session of its own that a time-out kills whole.
     - tests/test_mapping.py (test_mapping_finishes_without_a_terminal, with a 100-character TMPDIR and with a rebinding .inputrc, each in a subprocess with TERM removed; both hung to their 120 s limit on the old code).
   * - R14
     - The g5v0d10v5 transients at ff_n40C_5v50 that took about 25 s did so in ngspice's own step control on fast edges, not in the length or step of the set-up (1,334 to 4,652 steps a point). The near-step fall of nand2_2 into 0.296 pF took 27 ps steps after a 1.2 ps edge and stopped with a time step too small, and near-step ramps of 1 to 3 ps stopped or stalled nor2, nor3 and nand4 stacks at 5.5 V and nor2_2, nor2_4 and nor3_2 at 3.3 V.
     - blocks the mission
     - The largest step is at most four ramps where the step count allows, the g5v0d10v5 near-step slew is at least 6 ps, and every transient's stop over step is held to 11,000. Six kinds at ff_n40C_5v50 (the pfet stacks of nor2, nor3 and xor2 at drives 2 and 4) still stop or stall at the grid's smallest slew, so cells/flavours.yaml names them as unmeasured and signoff/pending lists them.
     - tests/test_spice.py (the step count just inside and past its limit, the edge step and its yield to the count, every point of real batches within the count), tests/test_cells.py (the unmeasured table), tests/test_checks.py (an unmeasured cell needs its row).
   * - R15
     - A quarter of the lattice spacing is 0.17 kit intervals on the 10-slew lattice, so a node can pass a close point and still meet it. An interior point drawn next to a grid corner made the corner meet it, and a moved node could land on another point.
     - blocks the mission
     - Interior points keep a tenth of an interval off the grid's edges, and a node whose move still meets a point moves the other way or along its other axis. The nearest point it meets decides, so the order of the points does not matter.
     - tests/test_lattice.py.
   * - R16
     - A row of signoff/pending that leaves out a missing cell also hid any later regression of the same cell, so a fault on a listed cell (the zero-intercept fault on ibdel_svt__inv_1, which now misses at an edge point) would be absorbed.
     - breaks a gate
     - A listed cell whose worst miss exceeds the share in its row by more than 0.01 of the bound fails the build, with every miss printed.
     - tests/test_checks.py (test_listed_miss_may_not_grow, test_listed_consistency_miss_may_not_grow), and the zero_intercept and nand4_series_length faults.
   * - R17
     - The first whole build with the repaired gate (runs e71f9c2be83a to 37270756c751, reports/) leaves out most cells. svt inv_2 cell_fall at 1.5 ns and 1.476 fF is 3.70 ps high on a 2.29 ps delay (2.06 times the bound), and the same edge (slowest slew, lightest loads) takes out every buf, most inverters and nand2 in the 1.8 V flavours. nor3 and xor2 miss on their rise_transition at the smallest load, and the three-state and g5v0d10v5 arcs by up to 101.68 times on the disable edges. On the inv_1 grid the training lattice holds only 0.0005, 0.0058 and 0.0156 pF below 0.18 pF on the slowest slew once its edge nodes move off the unseen points.
     - blocks the mission
     - The refinement of each arc on its own training points (doc/manual.rst, Refinement). On the refined whole build 230 of 450 cells are written against 135, svt inv_2 among them, and every left-out cell is listed with its worst miss and training count.
     - The unseen-point and training gate in every build, signoff/pending, README (Status).
   * - R18
     - ibdel_lvt__xor2_1 at ss_100C_1v60 passed the gate, and the Liberty writer then stopped the whole build, because its A fall_transition bends within 0.3 percent of the smallest load and needs more than 64 load points to stay within the interpolation allowance. The step-response time t(C) of such an arc nears zero at the grid's first load.
     - breaks the main job
     - A table that needs more than 64 points on an axis is a miss of its cell (a table miss), found for every cell before the gate and listed like any other miss, so the build goes on and the cell is left out.
     - tests/test_pipeline.py (the table miss by hand, a cell with a table miss needs its row).
   * - R19
     - ``make review-library`` found ibdel_hvt__nand4_2 D cell_fall 5.83 percent low (40.73 ps against 43.25 ps, 1.17 times the specification's bound) at 0.988 ns and 2.237 fF, and 5.24 percent low at 0.988 ns and 6.076 fF, both log midpoints between grid points in the second slowest slew interval. Its 40 unseen and 24 training points pass (run d43a32972aa0).
     - breaks a gate
     - The refinement (nested lattice and correction). The grid review of the refined tables, built in a copy without the row (hvt at tt_025C_1v80), found 0 of 1,700 values of hvt nand4_2 outside, and its gate passes (worst D cell_fall 0.90 of the bound). The row was removed.
     - ``make review-library`` on the refined whole build with the row removed (0 of 41,820 values outside, hvt 0 of 12,920, reports/review__*), and the review of the copy.
   * - R20
     - With ibdel_svt__inv_1 listed in signoff/pending, the clean ``make gate-svt`` prints the cell's misses as ``left out`` lines, so the zero_intercept fault's message, ``unseen-point miss ibdel_svt__inv_1/A``, appeared without the fault, and signoff's faults check refused the entry (library_1v8, make library).
     - breaks CI on every landing
     - The faults' messages name the gate's failure lines, ``FAIL ibdel_svt__inv_1: unseen-point miss ibdel_svt__inv_1/A`` and ``FAIL ibdel_svt__nand4_1: cell-consistency miss ibdel_svt__nand4_1/B pin capacitance``, which a listed cell prints only when its miss has grown past its row (R16).
     - The faults check of every configuration; the patched ``make gate-svt`` printed the zero_intercept line twice and failed (204 findings), and the patched nand4 run printed its line (4.38 of the bound against the listed 1.09).
   * - R21
     - The lvt and hvt exchange fault cannot show on a written NOR3 arc. At the typical corner no lvt or hvt nor3 cell is written, and in the full build the table check, which judges the tables the writer would write, refuses the exchanged parameter sets first (hvt tgate_4 and hvt xor2_1 at ss_100C_1v60 with the lvt models before the refinement, lvt tgline2_1 A fall_transition at 30.60 times the allowed error after it, library_1v8 of ``make library``), so signoff sees a failed build and no catch.
     - costs a figure
     - The read-back check of the fourth review's U4: every written library against the model of its own flavour and corner, outside the writer, and a run whose gate fails still writes the cells that passed, so the read-back judges them. The full configuration expects the read-back line of hvt nor3_1 at ss_100C_1v60, where that cell is written. At the typical corner no lvt or hvt nor3 cell is written, so sample_1v8 cannot catch the fault on a nor3 table and signoff/pending says so.
     - The lvt_hvt_exchange ``[[fault]]`` of library_1v8 (``make library``), and signoff/pending (``sample_1v8:faults:lvt_hvt_exchange``).
   * - R22
     - With the three-state arcs on the 6 by 4 lattice, the disable class's slope shape took any value in knot intervals that only the smallest slews at the largest loads reach, because a class point weighs in proportion to its slew. The svt fall delay shape was −10,024 at an argument of −7.35, tgate_2 EN[disable] cell_fall missed by 270 times the bound at its edge point (10 ps, 0.19 pF), and its table needed 1,300 times the allowed interpolation error (svt at tt_025C_1v80, run 03ed44e57899).
     - wrong figure
     - A penalty on the second differences of every class shape's coefficients, 1e-4 of the mean weight of one coefficient's column. The same arc's worst point is then 6.24 times the bound, and the restoring and pass cells' results hardly move on the same runs.
     - tests/test_refine.py (a lightly weighed interval follows its neighbours, which fails without the penalty; dense data are followed within 0.02).
   * - R23
     - The planner kept one list of arcs for each cell name and wrote it again at every corner, so the arcs of every corner but the last were the same objects. Harmless while an arc held its plan only, it made the refinement of the first corner look like a second refinement at the next (``ibdel_svt__inv_1/A: is refined already``).
     - breaks the main job
     - The arcs are kept by corner and cell.
     - The whole build, which refines every corner of every cell, and tests/test_pipeline.py (the cell of each batch list over two corners).
   * - R24
     - ngspice stopped with a time step too small at the start of the input ramp of one nested node of svt nor2_2 at ss_100C_1v60 (0.909 ns, 1.28 fF), on the A and the B arc. No other nested transient of the whole build failed.
     - blocks the mission
     - None in the method. cells/flavours.yaml names the cell as unmeasured at that corner and signoff/pending lists it as not measured, as for the g5v0d10v5 kinds at ff_n40C_5v50 (R14).
     - tests/test_cells.py (the unmeasured table), tests/test_checks.py (an unmeasured cell needs its row).
   * - R25
     - Every tgate cell misses after the refinement: the disable arcs by 2.4 to 76 times the bound at the smallest slews and loads, the enable arcs by 2.2 to 12 times at the slowest slew or the smallest load. The disable class's shape, and the three terms of a correction held orthogonal to six effort terms, cannot follow how the 10 percent change of Z turns with the slew there. No three-state table is written, so signoff has simulated no enable arc of the project.
     - costs a figure
     - Partly: the disable delay and slew at Z's last crossing (U2) bring the disable arcs to 1.05 to 6.46 times the bound on the whole build with it; the enable arcs still miss by 1.21 to 12.26, and every tgate stays listed with its worst miss and training count. With the correction's second basis (doc/manual.rst, Refinement) hvt tgate_1 at ss_100C_1v60 was written until R27, and signoff's arcs check simulated its enable arc at a grid point and between grid points for both edges, delay and slew, and passed all 8 items (EN rise to Z fall 165.7 ps in the table against 166.6 ps in ngspice), with its A arc and pin capacitances; it names three_state_disable among the entry types it does not simulate, so the disable tables are judged by the unseen-point gate alone (signoff/pending, tool row). A second simulation of svt tgate_1 at a point of neither set (0.17 ns, 11 fF) agrees with both fitted models (disable fall 215.59 against 215.87 ps, 204.13 before the last crossing), and the disable fall at the smallest load against a resistor of its own agrees too (86.05 against 85.42 ps, 78.77 before).
     - tests/test_side_states.py (the enable and disable models pass at their points; the disable rise at the arc's worst training point, 55.81 against 52.59 ps, and both written tables are listed misses), signoff/pending.
   * - R26
     - The first fit of an arc is not stable under a change in the last bit of its inputs. A rounding change of the chapter's Elmore sum, which moves the near-step slew of a plan by one unit in the last place, moved the leave-one-out estimate of lvt tgline4_4 A at ff_n40C_1v95 from 3.12 to 0.47 of the bound, so that arc went unrefined (26 transients, worst unseen 0.74 against 0.30) in a build with the same decks. Runs on different core counts also differ in the sixth digit of some written values (lvt tgline4_1 fall_transition in the committed sample).
     - costs a figure
     - The conductance keeps the operation order of the chapter's form, so the whole build reproduces the refined build's fits and refinement decisions exactly; the ill-conditioned first fit itself is not mended. signoff's rebuilt check holds the sample within 1 percent, which the sixth-digit change passes.
     - Found by comparing the training reports of two whole builds from the same cached decks, and seen again in the whole build of README, Status, where the pass class's fall_transition shapes at ff_n40C_1v95 moved on another machine and lvt tgline3_4 went out (doc/manual.rst, Build history); no test holds it yet.
   * - R27
     - hvt tgate_1 EN[disable] cell_rise at ss_100C_1v60 was 2.08 ps short at an unjudged grid point (53.13 ps, 1.335 fF).
     - wrong figure
     - Disable arcs are judged at every grid point off both lattices; the cell is left out.
     - tests/test_side_states.py, tests/test_lattice.py
   * - R28
     - The manual said near-step runs pin the step terms; they weigh like other points, and svt inv_1 rise's line lies 1.16 ps below.
     - wrong figure
     - Manual and S2 reworded: p is the fitted line's intercept over τ.
     - run 8a287d0a1ca7

Fourth review of the plan (U1 to U6)
------------------------------------

A fourth review read the plan and its changes for the paths, the OpenSTA bridge, specify and SDF and the next step of the fit, with the built code, the kit's tables and OpenSTA's source, and ran no flow; it raised U1 to U5. A review case of the whole build raised U6. The plan was changed for each before the work. Rows whose part is not built yet name the part of the plan and its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The write_path_spice replay is not the circuit OpenSTA timed: the deck carries no port load (about -7 / -5 percent on a 200 ps svt path), no .temp (ngspice at 27 C, about +11 / -6.5 percent a stage at ss_100C_1v60), and the subcircuit scan never copies a wrapper that a cell's first device line calls.
     - breaks a gate
     - The output load is a capacitor on the output node in the SPEF and in the transistor netlist, with set_load 0; the model file handed over ends with the corner's .temp; every X call of the written deck is checked, a missing wrapper appended from ibdel's own file, and a call still undefined fails.
     - tests/test_paths.py (the same capacitance on ``out`` in the SPEF and in the transistor netlist, and OpenSTA's arrival with set_load 0 following the transient between two loads), tests/test_replay.py (the model file ends with the corner's .temp, and a nand4_1 stage at ss_100C_1v60 replayed at 27 C is 4.7 percent faster; the path inv_2 into inv_1, whose nfet wrappers write_path_spice left out, replays with them appended; a call that no file defines fails), and the replay gate, which holds the 39 paths of the whole build within 4.65 percent of the replayed decks, themselves within 0.008 percent of the paths' transients (doc/manual.rst, Delay-line paths).
   * - U2
     - A disable delay taken at Z's first crossing of the 10 percent level jumps between the coupled step of EN and the release (g5v0d10v5 tgate_1 EN[disable] cell_fall: 6.2 ps measured against 67.8 ps modelled at 10 ps and 1.3 fF), so no smooth form can be densified and gated at once.
     - breaks a gate
     - The disable delay and slew at Z's last crossing, stated in the Liberty header; a disable form built from the release; where the surface still jumps it is reported and the arc stays out.
     - The last crossing is built (decks/disable_point.sp, the Liberty header): tests/test_spice.py draws a Z waveform that dips past 10 percent and returns before its release, and the measure gives the release; one that never releases fails. On the whole build with it (README, Status) the worst disable table of a tgate cell lies at 1.05 to 6.46 times the bound, against 2.4 to 76 before. The disable form built from the release is not: measured, it missed by more than the class shape (doc/manual.rst, Where the form misses), so the row ibdel:form:disable stays in signoff/pending, every tgate stands there on its own miss, and tests/test_side_states.py holds the disable model at its second-simulation points as a listed miss.
   * - U3
     - Specify and SDF choose a delay by the output's transition; an inverting svt nand4 path of 5 stages written by input edge would put Icarus's arrival about 23 percent off for a correct model.
     - wrong figure
     - Specify values, IOPATH entries and their comparisons are keyed by the output transition.
     - tests/test_specify.py plays back a three-stage svt nand4 path, whose two sums differ by 27 percent, in Icarus: with the values in place both edges lie within 10 percent of the transient, and with the two values swapped both fail; an IOPATH entry is held to the written table of its own output transition. The whole build's 39 paths play back within 5.07 percent (doc/manual.rst, Delay-line paths).
   * - U4
     - The exchange fault's named catcher read the patched parameter set: the table check densifies each table against the model it was written from, through the look-up that the patch changes, and stopped the fault's build only because one exchanged lvt tgline2_1 table needed more than 64 load points.
     - breaks a gate
     - A read-back check outside the writer (ibdel/readback.py): every written library is read back with the review's Liberty reader and each table compared, entry by entry, with the model in the fit file of the flavour and corner in the library's own name, within the writer's rounding (2e-5 of the value or 1 fs); every table that differs is named, and the build fails. Both 1.8 V exchange entries now run the remake and expect the read-back line of their nor3 cell.
     - tests/test_readback.py (two exchanged tables named in both orders of the fit, a table just inside and just past the rounding limit, an arc without a group and a group without an arc, a garbled or missing table, a missing or wrong fit and library name), and the lvt_hvt_exchange ``[[fault]]`` entries: in the sign-off of ``make library`` the patched ``make full`` named every table of the six lvt and hvt libraries, ibdel_hvt__nor3_1/A cell_rise at ss_100C_1v60 among them, and library_1v8's faults check passed 3 of 3. sample_1v8 holds no lvt or hvt nor3 cell at tt_025C_1v80, so its entry stays open (signoff/pending).
   * - U5
     - report_dcalc prints both xor2 ``when`` groups of a pin as two edges without their conditions, so a check of the group in use has nothing to read.
     - breaks a gate
     - The group in use is taken from report_disabled_edges and matched to report_dcalc's edges by arc sense.
     - tests/test_dcalc.py runs OpenSTA on inv_1, xor2_1 and nand2_1 with B tied low and high: each run picks its own group (``!B`` positive_unate, ``B`` negative_unate), and the other run's group fails; every xor2 stage of the whole build's adder paths passes the same check (ibdel/paths.py ``dcalc_worst``). OpenSTA still passes on the larger driver slew of the two groups to the next stage (doc/manual.rst, Delay-line paths).
   * - U6
     - The arc decks took the second output edge in the same transient as the first, so a series stack's inner nodes started from the state the first edge left. svt nor3_1 C cell_rise at 59 ps and 7.49 fF was 117.1 ps in the table, 117.7 ps in ngspice after a toggle and 124.9 ps from the operating point; on the gcd design mapped with the svt library, OpenSTA's arrival over 22 stages was 5.2 percent short of the transistor-level transient.
     - wrong figure
     - Each output edge of a combinational point is a transient of its own, from the DC operating point with the switching input at its level before the edge (decks/arc_point.sp); the time and step rules follow the single edge. Enable and disable points were one edge a transient already; the capacitance points keep both swings in one transient, because a pin's charge is taken from one settled level to the other.
     - tests/test_spice.py (every transient of a combinational point holds one input edge, its source at the level before the edge from time zero), tests/test_second_simulation.py (svt nor3_1 C cell_rise at 59 ps and 7.49 fF against a separate deck started at the operating point, and the value after a toggle outside the bound of it; nor3_1 B cell_rise at the review draw's point), and the timed-path gate, which holds 39 paths of the whole build within 4.65 percent of their transients (README, Status). On the whole build with one edge a transient the written svt nor3_1 C cell_rise is 123.60 ps at 59 ps and 7.49 fF against 124.91 ps from the operating point (-1.05 percent, 117.1 ps and -6.2 percent before), -0.25 and -0.69 percent at 53 ps, 0.5 fF and 23 ps, 1.08 fF (-8.8 and -10.0 percent before), and the B cell_rise -0.08 percent at 25.6 ps and 2.33 fF (-5.15 percent before).

Fifth review of the plan (V1 to V5)
-----------------------------------

A fifth review read the plan's new parts for the wire-length sweep and the sensitivity study, the supply figures, the benchmark, the cluster executor and the next release, with the built code and its own ngspice decks on an svt line of drive-4 inverters and met2 pi sections at tt (a 53.1 ps input ramp) and on one IHP device. The plan was changed for each before the work. None of these parts is built yet, so each row names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A drawn-width step is not the width of equation 7.8. On the 10 um line (7 stages) the drawn-width S_w is −0.096 / −0.086 against about −0.05 from equation 7.24, and S_Rd from width reads 1.046 / 1.038 where 1−η is 0.998, a false finding above 1.
     - wrong figure
     - S_w is a 2 percent step of the instance multiplier m, which scales current and capacitance together, and the drawn-width slope is reported as a figure of its own.
     - Not built yet: ibdel:study:sensitivity.
   * - V2
     - S_Rd from a supply step does not measure S_Rd. On the same line d ln D / d ln VDD is −1.56 / −1.51 against −1.00 to −1.48 for d ln Rd / d ln VDD, so the converted S_Rd lies between 1.02 and 1.56 against a true 0.998.
     - wrong figure
     - The second simulation of S_Rd from width is 1−η, taken from transients with the wire resistance shorted; the supply slope is reported and not converted.
     - Not built yet: ibdel:study:sensitivity.
   * - V3
     - The chapter's 10 to 560 um gives no RC share on this kit: with drive-4 svt inverters on met2 η is 0.002 at 10 um and 0.102 / 0.093 at 560 um, so 1/(1+γ) stays within the identity's own 2 percent.
     - costs a figure
     - The longest segment is the length at which the model's η reaches 0.5 at the typical corner (about 4 to 5 mm), in eight equal ratios from 10 um. A line whose slews leave the written tables' range is not timed by OpenSTA and stands in signoff/pending with its slew.
     - Not built yet: ibdel:path:wire-length-sweep.
   * - V4
     - IHP devices would be written a million times too large. The netlist writer writes bare sizes, right for sky130 only because its models set ``.option scale=1.0u``, and sg13_lv_nmos at 1.2 V gives 1.94 A at w=1 l=0.13 with no error from ngspice.
     - blocks the mission
     - The size unit, the size range and the process-to-section map are facts of each kit with named sources, and both PSP OSDI files are loaded as the kit's .spiceinit does.
     - Not built yet: ibdel:flavour:sg13g2 (next release).
   * - V5
     - The cache key misses nested includes, the OSDI binary and a cluster worker's ngspice: batch_key hashes the deck's own .include lines only, so an edited nested parameter file would serve stale results.
     - wrong figure
     - The key hashes the whole include tree and every OSDI file's content, workers return their ngspice version, and only the submitter reads and writes the cache.
     - Not built yet: no cluster executor is built, and the nested includes of the sky130 model files, which the kit installs read-only, are not hashed today; ibdel:flavour:sg13g2.
