Design review
=============

These findings come from the design review of the plan, which worked concrete cases through it with short ngspice runs on the kit's netlists. Each finding below gives its failing case, its severity, the fix (or the reason for none) and the test or run that covers it. A part that a later step builds is named as such. Findings R2-1 to R2-3 come from a second reading of the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - lpflow_clkinvkapwr_8 A to Y from 0.9 V to 0.8 V at 25 C: the delay ratio runs from 1.28 to 2.76 across the table, so one ratio per arc leaves 37% on cell_fall and 45% on cell_rise.
     - serious
     - Each grid point is scaled on its own. The first rule, ln T linear in ln G(V) of the compact form, missed at slow input ramps (R5-2), and DR-17 replaced it by similarity in the arc's summed device g.
     - The unseen-points check at tt_125C_0v80 and tt_125C_0v82 in CI.
   * - DR-2
     - ``alterparam`` followed by ``reset`` ran at 27 C with the deck's supply and printed no error.
     - serious
     - Every change between runs is an ``alter``, and ``option temp`` comes before each analysis. A run fails unless ngspice reports the requested temperature, the supply nodes read back the corner supply and the load capacitor holds its value.
     - Session tests ``ReportsTemperatureAndSupplySetBetweenRuns``, ``TemperatureMismatchFailsTheRun`` and ``SupplyMismatchFailsTheRun``.
   * - DR-3
     - tt and ss sweeps rendered the same deck, and tt_025C_0v90 and tt_125C_0v90 hashed alike.
     - serious
     - The cache key is the SHA-256 of the rendered deck, the model section, every ``alter`` and ``option`` line in order, the analysis, the ngspice version and the kit's commits. Entries are written under a temporary name and renamed.
     - ``CacheKey.ChangesWithEachPartOfTheRunState`` (process, temperature, supply, slew, load, window, edge, gmin, versions) and ``Cache.InterruptedWriteLeavesNoEntry``.
   * - DR-4
     - At the default gmin the floor of lpflow_clkinvkapwr_8 with A high is 10.94 pA against 0.143 pA at gmin = 1e-18, and it grows with supply.
     - serious
     - Leakage, capacitance and device runs use gmin = 1e-15. Each leakage state is run again at 1e-18 and must agree within 1% or 0.1 pA times the supply, and each device run within 1% or 0.01 pA at every point. Every pg pin's V times I is summed. The device model's floor is a conductance times V_DS. signoff's ``[spice] options`` sets the same gmin.
     - The leakage job and the device stage of every CI run, and ``SecondSimulation.LeakageAgainstTransientAverage``.
   * - DR-5
     - The hvt pfet's local slope factor runs from 1.34 at 1 pA to 3.16 at 1 uA, so one EKV law misses by 2 to 4 times.
     - serious
     - Two regions in the device model. One n per device from the steepest weak-inversion slope serves the leakage law, and V_T, I_s and n_on are fitted per temperature over the V_GS window of the anchor supplies.
     - The device-fit check of every CI run, printed per device, process and temperature in reports/devices.md.
   * - DR-6
     - Three full corners of six cells came to 5,650 transients, and a 1 ps step over a 430 ns window costs 20 to 50 s a run.
     - serious
     - Windows come from pilot runs, the step limit is the window over 1000 points, and CI runs a fixed sample of cells.
     - The stage times that ``.ci/run`` prints.
   * - DR-7
     - Three runs of 40,000 points grew a session by 31 MB.
     - serious at fine steps
     - Only the needed vectors are saved, and ``destroy all`` follows each run.
     - ``Session.MemoryStaysFlatOverOneHundredRuns``.
   * - DR-8
     - The plain netlist of lpflow_inputiso1p_1 misses the 25% kit median at ss_n40C_1v28.
     - serious
     - None in the characteriser, which reads no table of the kit's, only its grids, thresholds and driver waveform. The cell is left out of that corner's library and listed with its measured median (28.8%). lpflow_clkinvkapwr_8 measures 20.2%.
     - signoff's reference check in CI and the pending row of the cell.
   * - DR-9
     - A plain operating point of lpflow_inputisolatch_1 settles at Q = !D.
     - minor
     - A state that the operating point cannot reach (the enable low and Q equal to D) runs on a deck whose ``.nodeset`` on the latch's storage nodes (a_629_21# and a_476_47#) steers it there, and every state's outputs are checked before its leakage is taken. A transient does not serve, because its supply current rings by hundreds of nanowatts under the trapezoidal method and its internal nodes take microseconds to settle.
     - ``LatchLeakage.StoredStateAgainstTransientAverage`` (the held state against a 20 µs transient under gear in plain ngspice, 35.19 against 34.56 pW at tt_125C_0v80) and ``LatchLeakage.OtherStoredValueFailsTheStateCheck``.
   * - DR-10
     - With one job per cell and corner, the latch held 47% of a corner's runs.
     - minor
     - A job is one (cell, corner, arc), and leakage is a job of its own.
     - The CI log's progress lines, one per job.
   * - DR-11
     - Anchors 0.2 V apart predict 0.80 V with a worst error of 7.6%.
     - serious
     - Anchors 0.1 V apart near threshold (tt_125C_0v75 and tt_125C_0v85 in CI).
     - The unseen-points check at tt_125C_0v80 in CI.
   * - R2-1
     - The slew axis is copied from a 1.8 V library, so near-threshold transitions run past its last slew and OpenSTA extrapolates. The CI run showed it at ss_n40C_1v28 itself: lpflow_inputiso1p_1 reaches 6.4 ns into 96 fF against a last slew of 5 ns.
     - serious
     - Every shipped index is kept, and slews are appended at the axis's own last ratio until the last one reaches the corner's greatest output transition. The timed-path check is to run at every released corner with light and heavy loads, a later step.
     - ``Windows.AppendedSlewsReachTheGreatestTransition`` and the CI run, which appends 14.09 ns.
   * - R2-2
     - A swapped setup edge would pass, because constraints are only compared roughly by signoff and the held-out runs share the bisection code.
     - serious
     - A separately written latch deck shows the latch passing its criterion just on the safe side of each written constraint and failing just past it (DR-14).
     - ``LatchCheck.WrittenSetupAndHoldBracket`` and ``LatchCheck.WrittenPulseWidthBrackets``.
   * - R2-3
     - A scaled cell that misses its held-out runs would stay in the library, because verification runs after writing.
     - serious
     - Scaled libraries are to be written to a staging folder, checked there and published without the cells the pending list leaves out, an unlisted miss failing the run. Direct libraries already leave out the cells that the pending list names, and signoff fails on an unlisted miss.
     - The pending row of tt_125C_0v80, and for direct corners the CI run.

Two further findings came from the first CI runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Measuring both edges in one transient let the second edge start from the first edge's history. lpflow_inputiso1p_1 SLEEP to X fall at 10 ps and 16.7 fF measured 1255 ps against 1272 ps from the operating point, because the node between the series pfets was left near a threshold voltage.
     - serious
     - Each run holds one edge and starts from the DC operating point.
     - signoff's arcs check at grid points in CI.
   * - R3-2
     - The shipped grid of lpflow_clkinvkapwr_8 misses between points: fall_transition at 1.2 ns and 40.8 fF read 219 ps from the table against 230.6 ps from ngspice.
     - serious
     - Points are inserted where the lookup at a cell's centre misses half of the unseen-points bound, along the axis whose edge midpoints miss, in at most three rounds.
     - signoff's arcs check between points in CI, and the worst centre that each arc job logs.

Probes of the device sweeps, run while the device stage was built, gave four more findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - DIBL at V_GS = 0 is not linear in V_DS. For nfet_01v8 at W = 0.42 um, tt, 125 C, σ between neighbouring V_DS values falls from 0.083 (0.2 to 0.5 V) to 0.046 (1.0 to 1.3 V). In a probe, a σ taken from sweeps at 0.2 and 0.8 V put the model's leakage 7% off at 0.5 V and 20% off at 1.3 V.
     - serious
     - The two sweeps sit at V_DS = 0.6 and 1.0 V, around the supplies the scaled corners use, and the leakage law is checked at 0.7, 0.8 and 0.9 V, which no sweep uses.
     - The leakage-law check of every CI run.
   * - R4-2
     - An EKV fit over V_GS = 0.70 to 0.90 V cannot tell V_T from I_s where the window lies in weak inversion. The hvt pfet at W = 0.42 um, tt, -40 C came out with V_T = 3.19 V and I_s = 4.9e12 A at a fit error of 0.9%, because in weak inversion only I_s·exp(-V_T/(n_on·U_T)) is fixed by the data.
     - serious
     - A fit is decided only where IC at the window's top reaches 1. An undecided fit gives no IC at its temperature, and stands on the list of unmet figures with its IC.
     - The device-fit check, and the rows ``device:ekv:...`` of signoff/pending.
   * - R4-3
     - The kit's models give a kink in ln I_D near one V_GS per temperature (0.27 V at 25 C), where a point-to-point slope gives n = 1.37 between neighbours of 1.41, so the steepest slope lands on the kink.
     - moderate
     - The local slope is a least-squares line over 60 mV of V_GS.
     - ``DeviceFit`` tests and the n column of reports/devices.md.
   * - R4-4
     - The weak-inversion law with one n, over the points whose local slope factor stays within 5% of the steepest, misses by up to 9.9% (ss nfet_01v8 at W = 0.42 um, 125 C), because n drifts inside so wide a window.
     - moderate
     - The weak-inversion window holds the points within 3% of the steepest slope factor, which gives at most 6.1% over the CI plan's devices. The bound stays 10%.
     - The device-fit check of every CI run.

The scaled corner brought four more findings, from its first runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - Anchors characterised one by one get different grids: the appended slews follow each anchor's own greatest transition, and refinement adds different points at each.
     - serious
     - The anchors of one process and temperature share one grid. Slews are appended for the lowest anchor, and each refinement round joins the points that any anchor proposes to every anchor's grid.
     - ``Windows.AnchorsJoinTheirProposalsIntoOneGrid``, ``spare-corner scale``, which refuses anchors whose grids differ, and the grid sizes of the CI run.
   * - DR-13
     - Small jobs pay the 8 s model load hundreds of times.
     - serious
     - A worker keeps its session and is given the further jobs of its deck, one deck per cell and process, so the models are loaded once per worker and deck. A worker that must take another deck is ended and a new one started, because a further circuit in one libngspice session loads more slowly (15.4 s for the second against 6.0 s for the first).
     - ``Sessions.ModelsLoadOncePerWorkerAndProcess``, the ``Pool.Session*`` tests, and ``scripts/bench_characterise.sh``, whose figures on the CI plan are given in the Characterisation method, section Job control.
   * - DR-14
     - The independent latch check judges storage, while the bisection judges a 10% push-out.
     - serious
     - The latch deck judges the measurement's own criterion: setup passes when Q settles at the new data within 110% of its delay through the open latch, and hold passes when Q never crosses its threshold toward the new data and ends at the stored value, both judged long after the last edge, so that a glitch that recovers is not read as a loss.
     - ``LatchCheck.WrittenSetupAndHoldBracket``, a plain ngspice deck under tests/cases/decks written apart from the measurement code, at one grid point of each setup and hold table for each data edge, and ``LatchCheck.WrittenPulseWidthBrackets``, a second such deck that sets the stored value by its own preceding edges, at the first slew of the pulse width table for both data levels.
   * - DR-15
     - A refinement cell is not a closed set of points, because a load inserted for one cell is needed at every slew.
     - moderate
     - Refinement is decided per arc once all its rows are in, in steps that each wait for the one before. An inserted load is one job over every slew, and an inserted slew is one row job.
     - ``Refinement.InsertedLoadLandsAtEverySlew``, ``Refinement.InsertedSlewIsOneRowOverEveryLoad``, ``Refinement.NextRoundWaitsForTheOneBefore`` and ``SharedJobs.TablesEqualThoseOfOneJobPerArc``.
   * - DR-16
     - A flat job list cannot hold jobs that exist only after simulation.
     - moderate
     - ``--emit-jobs`` is to write one wave at a time. Built in a later step.
     - The ``--emit-jobs`` step, a later step.
   * - DR-17
     - Similarity lookups read the lower anchor past its last slew and the upper anchor before its first (lpflow_clkinvkapwr_8 cell_rise at tt_125C: g(0.75)/g(0.80) = 1.47 and g(0.85)/g(0.80) = 0.72). If the scaled corner kept a grid extended for them, its new end rows would read outside again, round after round, until the slew limit stopped the run.
     - serious
     - The scaled corners and their held-out runs keep the anchor set's grid from before the extension. The anchors alone get extra rows, computed once from the set's greatest and least ratio, counted apart from the appended-slew limit and refined at that anchor alone. A lookup still outside fails the scale stage with the point named.
     - ``ScaledCorner.AnchorRowsFollowTheHandDevices``, ``ScaledCorner.LookupPastTheAnchorRowsNamesThePoint``, ``MeasureTable.IndicesAboveReachTheScaledEnd``, ``MeasureTable.IndicesBelowReachTheScaledStart``, ``MeasureTable.AddedIndicesPastTheLimitOrOnGarbledAxesFail``, and the CI run's counts of rows added.
   * - R5-1
     - The limit of three appended slews stops the 0.75 V anchor at 125 °C, whose transitions reach 31.2 ns against a shipped axis ending at 1.5 ns with a ratio of 2.3, and a direct tt_025C_0v80 corner, which reaches 172 ns.
     - serious
     - The limit is 16 appended slews, sized for a 0.6 V corner at -40 °C (doc/method.rst gives the count and its reason).
     - ``Windows.AppendedSlewLimitFitsALowSupplyCornerAndFailsPastIt``, the CI run, which appends four, and the case tests/cases/plans/tt_025C_0v80.toml.
   * - R5-4
     - Index values carried float noise (0.32519549999999997) and tables printed 17 digits, so the printed index was not exactly the one simulated.
     - minor
     - Added and appended index values are rounded to seven significant digits before they are simulated, indices are printed to seven and table entries to six.
     - ``LibertyWriter.PrintedIndexIsTheSimulatedOne`` and ``LibertyWriter.TablesRoundTripToSixDigitsOnExactIndices``.
   * - R5-2
     - At the slowest input ramps and the lightest load the delay is a small part of the ramp, and ln T bends over 0.75 to 0.85 V. lpflow_clkinvkapwr_8 A to Y cell_rise at 36.35 ns and 1.2 fF measures 3.87, 2.91 and 1.48 ns at 0.75, 0.80 and 0.85 V. ln G(V) of the compact form puts 0.80 V at 0.6 of the way in ln T where the runs put it at 0.3, so the scaled entry is 14.76% low.
     - serious
     - Each entry is scaled by similarity in the arc's summed device g (DR-17): the anchors' own tables are read at the slew rescaled by g_arc and joined in ln g_arc. In the CI run of 2026-12-20 the same entry is 4.02% low at tt_125C_0v80, the worst of cell_rise there, and every combinational cell holds at both held-out supplies.
     - The unseen-points check at tt_125C_0v80 and tt_125C_0v82 (reports/verify_tt_125C_0v80.md, reports/verify_tt_125C_0v82.md).
   * - R5-3
     - With b non-negative the compact form cannot follow a delay that falls as the input slows, as lpflow_clkinvkapwr_8's cell_rise does at 0.85 V and slow ramps, so its fit misses the anchor tables by 44.7% in the median.
     - moderate
     - None needed for the scaled tables, which use only the form's dependence on V at each point and are anchored to the runs at both supplies. The error is reported in the explanation and not gated.
     - reports/explain_tt_125C.md.

The input edges recorded from a driver cell brought six more findings, from their first runs at tt_125C_0v75, ss_n40C_1v28 and the anchors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - The driver driven by its own recorded edge (a fixed point of the chain) made the stage pairs worse than the driver driven by a straight ramp: buf_inv at tt_125C_0v75 missed by 11.14% against 9.58%, because the driver's slower input tail sharpens the end of its output.
     - moderate
     - The driver's input is the header's straight ramp of the row's slew, one pass.
     - The choice of the stimulus in the Characterisation method, section Input edges.
   * - R6-2
     - A recorded edge takes 3 to 6 slews to come within 0.1% of its rail, so the latch bisection's bracket, sized from whole edges, reached 81 ns at 5 ns slews and needed more than 16 steps of 1 ps. Six setup and hold points at ss_n40C_1v28 failed.
     - serious
     - The bracket counts each edge to 95% of its swing. The edges still run whole in every trial.
     - ``RecordedEdge.TimeToAShare`` and the CI run's constraint tables.
   * - R6-3
     - The charge over a whole recorded edge of 42.35 ns outlasted the output's window of 84.7 ns at tt_125C_0v75, and the run failed reading the current past the trace's end.
     - moderate
     - The whole-edge charge stops at the window's end.
     - The CI run's tables at tt_125C_0v75.
   * - R6-4
     - ngspice ignores ``m=`` on a subcircuit instance (the driver's edge into 20 fF is the same at m = 1 and 0.1), so the driver cannot be sized by a multiplier.
     - moderate
     - A capacitor beside the pin sets the slew. It dilutes the pin's Miller charge against a weak driver with no other load, which leaves buf_inv the worst stage pair.
     - The stage pairs in reports/stage_pairs.md.
   * - R6-5
     - Leakage held a falling edge a little off its rail, so the last recorded share (within 0.1% of the rail) was never passed and the record failed.
     - moderate
     - The swing runs from the pin's value before the edge to its value at the window's end, and the window doubles until the pin has settled within 1% of its rail.
     - ``RecordedEdge.BadTracesFail`` and ``SecondSimulation.DriverRecordAtItsEndSlews``.
   * - R6-6
     - The anchors' extra rows of the latch's setup, hold and pulse-width tables reach 1.4 ps and 0.2 ps at tt_125C_0v85, because they follow each axis's own end ratio (50 for the pulse width). A ramp table extrapolates there without a word, and a recorded edge would have been extrapolated the same way.
     - moderate
     - The record runs from 0.156 ps, doubling to 163.84 ns, and a recorded edge holds no slew outside its rows: a run that asks for one fails with the slew named.
     - ``DriverRecordFile.RoundTrip``, which asks just past either end.

The CI budget brought one finding of the design review and two more from the CI run of commit 87ce687 and probes of its latch trials.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-19
     - Refinement runs every cell centre and the pilots add two runs a row, so a 25 × 17 grid costs about 2.0 runs a table transient with no waste, and six cells at the anchors and two held-out supplies come to at least 23,000 runs, about 30 minutes of 2 cores for characterisation alone. On top of that floor the run paid model loads, keys asked again within the run, and two fault copies that rebuilt the whole program.
     - serious
     - The budget is 50 minutes on 2 cores, with 60 as the hard limit. The step limit follows the output edge by breakpoints where the pilots saw it. A job asks the cache at most once a key and takes the rest from its memory, and the pilots of a slew are handed to the later jobs of the arc. The latch's stored-value leakage shares the session key of its stored-state arcs. The fault copies rebuild through ccache, so that only the patched file compiles, as it does in a worktree; in the clean-clone CI run of afe7d7b every compile in the copies missed, most likely because ccache hashes the locale, which CI's build under ``env -i`` lacks (signoff/pending, row ci:time). Test decks load the model section alone. The CI sample keeps six cells at every corner. The budget is not met yet (signoff/pending, row ci:time).
     - The clean-clone CI runs pinned to 2 cores before and after, with their stage times in the Characterisation method, section CI budget, and ``JobKeys.*``, ``Memory.*`` and ``HandedPilots.SameFiguresWithoutAskingTheCache``.
   * - R7-1
     - A latch trial ran its whole window at a step limit of the window over 2,000, and the settling tail, 20 early delays long so that a glitch that recovers is not read as a loss, took most of its 2,200 time points. The constraint trials were 70% of every time point the CI run simulated.
     - serious
     - The race, up to three early delays after the last edge, keeps that step limit through breakpoints four such steps apart, and the tail past it runs at the window over 200. A race that fills the window, or needs more breakpoints than the sources hold, keeps the fine limit throughout. The open-latch trial and the pulse-width trials are unchanged. At the five points of the setup table's worst cell at tt_125C_0v85 (rising D, enable transitions 0.07125 and 0.1019 ns, data transitions 0.0253 and 0.0406 ns), a trial took 818 to 873 time points against 2,208 to 2,240, four of the five bisected values are equal to the bit, and the centre moved from 71.09 to 72.03 ps, less than one bisection step. The race's steps are not the same as before, though: between breakpoints ngspice may step past the old limit, up to about two and a half of its steps. In the clean-clone CI runs before and after the change, the 3 × 3 setup and hold tables at ss_n40C_1v28, whose transitions reach 5 ns, moved by up to 16 ps (0.7%, setup of a rising D at an enable transition of 0.01 ns and a data transition of 5 ns) and by 10 ps where the setup is near 0.25 ns (4%, enable 2.5 ns, data 5 ns). No run with a finer step has shown which of the two lies nearer the converged value, so the change is listed (signoff/pending, row method:latch_trial_steps). The latch is in no library of the CI plan.
     - ``LatchSteps.*``, ``LatchCheck.WrittenSetupAndHoldBracket``, which the ss_n40C_1v28 values pass, and the constraint tables of the CI run.
   * - R7-2
     - The latch's leakage at a stored value ran on a session key of its own, one job of four runs that cost a model load of about 7 s at each corner.
     - minor
     - It takes the session key of the arcs' stored states, whose deck is the same.
     - The model loads by process and worker in build/runs/stats.jsonl, printed by ``scripts/bench_characterise.sh``.

One more finding concerns the documents alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - The README did not say the libraries describe the plain netlists, and took samples/tt_125C_0v80/ for a staged library.
     - moderate
     - The README's first paragraph says so; the sample is a copy of the library.
     - Nothing; documents only.
