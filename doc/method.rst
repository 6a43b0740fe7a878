Characterisation method
=======================

spare-corner characterises each cell of a plan at each direct corner with ngspice, driven through libngspice. A pool of worker processes runs the work as jobs, each a share of one arc's points at one corner (a slew row, an inserted load over every slew, or the test points of one refinement step) or one cell's leakage states. Each worker holds one ngspice session with ``OMP_NUM_THREADS=1`` and ``set num_threads=1`` and works in its own run folder (build/runs/wN). It loads ``libs.tech/combined/sky130.lib.spice`` with the cell's deck at its first run that needs ngspice and keeps that session for every further job of the same deck, which is one per cell and process, whatever the arc, supply or temperature. A latch's leakage at a stored value runs on the deck of the arcs' stored states, so it takes the same session key. A worker that must take another deck is ended and a new one started, because libngspice takes longer for each further circuit of a session. In one libngspice process on this machine (2026-12-20), the tt deck of lpflow_clkinvkapwr_8 loaded in 6.0 s, and then the tt deck of lpflow_inputiso1p_1 in 15.4 s, again in 23.2 s and, after ``remcirc``, in 30.4 s. An idle worker changes its deck only for a deck with more jobs waiting than workers holding it, because a load takes longer than most jobs. A failed job ends its worker, so a session is never reused after an error.

SIGINT, SIGTERM or SIGHUP to the run ends every worker and the run, with the status 128 plus the signal, and a worker ends with its parent (PR_SET_PDEATHSIG). Every finished run stays in the cache, whose entries are written whole or not at all, so a rerun resumes where the run stopped. Each cache entry also holds the run's state (deck, alter and option lines, and the analysis), so that a run can be repeated in ``ngspice -b`` outside the kit (``scripts/bench_characterise.sh`` does so for a sample).

Cell files
----------

Each cell of a plan has a file cells/CELL.toml with its pg pins, pins, output functions, arcs and leakage states, read from the kit's netlist of the cell. Its pins must be exactly the netlist's ports. An arc's timing_sense must be the one its function gives, and an arc from an input that the function does not read is refused, because no side state sensitises it. Only the side states that sensitise an arc are measured (for lpflow_isobufsrc_4, A to X at SLEEP low and SLEEP to X at A high).

An isolation cell marks its data pin and its enable pins, and its output carries ``isolation_enable_condition``, the enable level at which the output is clamped (``SLEEP`` for lpflow_inputiso1p_1 and lpflow_isobufsrc_4, ``!SLEEP_B`` for lpflow_inputiso0n_1). The condition is checked against the function over every input state: while it holds the output must not depend on the data pin, and while it does not the output must equal the data pin. A file whose condition has the other polarity is refused with the state that breaks it. The library carries ``is_isolation_cell``, ``isolation_cell_data_pin``, ``isolation_cell_enable_pin`` and the condition. A cell on KAPWR (lpflow_clkinvkapwr_8 and lpflow_clkbufkapwr_2) is ``always_on``, with KAPWR as its ``backup_power`` pg pin and the related power pin of its signal pins.

Benches
-------

The decks in decks/ are plain ngspice with a title line and ``{name}`` fields. Each instantiates the kit's netlist of the cell and gives every pg pin its own source, so that its current can be summed.

.. list-table::
   :header-rows: 1

   * - Deck
     - Sources
     - Used for
   * - decks/cell.sp
     - pg pins, a source with a DC value and a piecewise-linear vector on every input, ``cload`` on the output, all at 0 until altered
     - delay, slew, internal power and input capacitance (the switching input's vector holds the edge, the side inputs' vectors hold their level), and leakage per ``when`` state (the DC values)
   * - decks/driver.sp
     - the same, but the recorded input has no source: the plan's driver cell drives it, its own input a piecewise-linear source ``vdrive``, with the capacitor ``cdrive`` beside the pin
     - the recorded input edges (see Input edges)

Power pins (primary_power, backup_power and nwell, so KAPWR too) sit at the corner supply, and ground pins at 0 V. Between runs, the session changes the temperature with ``option temp``, the sources and the load with ``alter`` only, and it never uses ``alterparam``. A run fails on any error line from ngspice, when ngspice reports another temperature than the corner's, when a supply node or an input does not read back its level, or when the load capacitor does not hold its value. Only the vectors a measurement needs are saved, and ``destroy all`` follows every run.

Timing and power
----------------

The thresholds, the slew derate and the templates come from the shipped library of the same process, nearest in supply and then in temperature. Each run holds one input edge, the pin's recorded edge at the run's slew (see Input edges), and starts from the DC operating point. A plan that names no driver takes the header's driver waveform, a straight ramp, for every pin. Both input edges are run at every table point under every side state that sensitises the arc, and each table entry holds the slowest side state.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - delay
     - input threshold crossing to output threshold crossing, interpolated between time points
   * - transition
     - lower to upper slew threshold of the output, divided by ``slew_derate_from_library``
   * - internal power
     - energy from every pg pin over the window, less half the load's C·V² (the header's ``switching_power_split_model``) and less the window times the DC leakage of the input state after the edge, taken from the cell's leakage runs. The supply current at the end of a transient rings by about a microwatt from one time step to the next, so it is not used as the leakage
   * - input capacitance
     - charge into the pin while its edge passes between the lower and the upper slew threshold, over the swing between them, at the middle slew of the shipped axis and the lightest load, the greatest over side states and arcs; ``capacitance`` is the mean of rise and fall

The window of a point comes from pilot runs of the same slew and edge at the lightest and the heaviest load. A pilot doubles its window until the output settles within 2% of its rail, starting from four durations of the input edge, so that a point's window does not depend on the job it runs in. A point's window is the smallest power-of-two multiple of the slew that holds 1.5 times its settling time, interpolated in load between the two pilots, and the step limit is the window over 1000 points. A point fails unless the output ends within 1% of its rail.

The step limit alone leaves one or two time points on a fast output edge under a slow input ramp, and the measured transition then depends on where the samples fall. So each pilot also records where its output left its starting rail (the last sample inside the 2% band) and its raw 20 to 80% transition. Over the stretch in which the pilots saw the output move, interpolated in load between them and carried one pilot step past their last sample outside the final band, breakpoints force a time point at least every 1/50 of the transition interpolated at the point's load. They are the vertices of four dummy PWL sources at 0 V in decks/cell.sp, at most 400 a source. Where the step limit is already as fine, no breakpoint is placed. A stretch that needs more than 1600 gets none, and the run's step limit is their spacing instead. Note that ngspice cuts its step after every breakpoint, so each costs four or five time points. Every transient on the cell deck sets all four sources, because ``alter`` persists within a session while the cache key holds only a run's own lines, and a run without breakpoints resets them. libngspice drops a command of 1024 characters or more without a word, and an alter of more than 498 PWL vertices, so a long command is sent through a sourced script and a source never holds more than 400.

Input edges
-----------

Near threshold a cell driven by another cell's output switches later than under a straight ramp of the same 20 to 80% time, because the real edge approaches its rail slowly and the drive current follows the gate voltage exponentially. The cell's own Miller charge also bends the edge of its driver while it switches. So every input of a plan with a ``driver`` is characterised with edges that a cell of the library gives it. In the CI plan the driver is lpflow_clkinvkapwr_8.

At each direct and anchor corner the driver record (build/drivers/CORNER.json) holds, for every input pin of every cell and both edges, one edge per slew of a fixed axis, from 0.156 ps doubling to 163.84 ns (21 rows), so that the anchors' extra rows lie inside it (the pulse-width axis's end ratio of 50 takes them down to 0.2 ps). A slew outside the record fails the run. Each edge comes from decks/driver.sp. The driver's input is the header's straight ramp of the row's slew, its output drives the pin, the cell's other inputs sit at the first side state of the pin's first arc, and its output carries the lightest load of that arc's shipped axis, where the cell's Miller charge bends the edge most. The capacitor ``cdrive`` beside the pin is searched, by secant and then false position, until the pin's 20 to 80% time lies within 0.5% of the row's slew, in at most 16 runs. The edge is then read at 25 shares of its swing (the slew thresholds among them), from where it last passes each share for good, so that a kick past its starting rail and any ringing leave the times increasing, and scaled to put the thresholds exactly one slew apart. The swing runs from the pin's value before the edge to its value at the window's end, and the last share is taken within 0.1% of that end. Where the driver with no capacitor is already slower than the row's slew, its own edge stands in, scaled to the slew, and the record marks the row as not reached. In the CI run of 2026-12-21 that holds for the rows up to 0.01 to 0.08 ns at ss_n40C_1v28, depending on the pin, and up to 0.08 to 0.16 ns at tt_125C_0v75.

A run takes the pin's edge at its slew by linear interpolation between the record's rows, as a lookup of the library's own waveform does. The library carries every edge it was characterised with: one ``normalized_driver_waveform`` group per pin and edge (named CELL_PIN_rise and CELL_PIN_fall) and ``driver_waveform_rise`` and ``driver_waveform_fall`` on each input. signoff's arcs check takes these per pin and slew (its decks show the recorded shape), so its ``[models] waveform``, which holds one shape for every corner, is left unset. Its capacitance check takes the charge over the whole swing, which lpflow_clkinvkapwr_8's falling A exceeds by a factor of 1.39 at ss_n40C_1v28 (14.6 fF against 10.5 fF), so signoff/spare_corner.toml declares the definition under ``[models] differs``. The hand calculation ``ThresholdCapacitance.HandCalculation`` and the plain transient deck of ``SecondSimulation.InputCapacitanceAgainstAcSweep`` stand for it.

Input capacitance is the charge between the slew thresholds over the swing between them. OpenSTA takes a pin's capacitance as a linear load on its driver, whose own tables give the delay and the transition between those thresholds, so the charge that the pin draws while its driver's output crosses them is what sets those figures. The charge over the whole edge counts the Miller charge that a slow tail lets in after the upper threshold, which does not delay the driver's crossing (lpflow_clkinvkapwr_8 at tt_125C_0v75 reads 10.9 fF between the thresholds and 14.3 to 14.6 fF over the whole edge). The plan key ``pin_capacitance = "swing"`` takes the whole edge instead, and both are measured in every run.

Each scaled corner's record is made by the same similarity as its tables, in g of the driver's arc to the recorded edge: each anchor's edge at slew·g(V_a)/g(V*), its times divided by that ratio, the two joined linearly in ln g. Only rows that both anchors' records hold are kept.

The stimulus was chosen on tests/cases/path/stage_pairs.toml at tt_125C_0v75, on a plan of lpflow_clkinvkapwr_8, lpflow_clkbufkapwr_2 and lpflow_isobufsrc_4 at that corner alone, and then judged at the other corners, on the CI chains and on the held-out chain. The table gives the worst error of OpenSTA against ngspice over the stage pairs' eight rows.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Worst row of the stage pairs
     - two_inverters, rise and fall
   * - the header's straight ramp, charge over the swing (CI run of 2026-12-20)
     - 14.26% (two_inverters, input fall, OpenSTA fast)
     - 8.44%, 14.26%
   * - driver record, the driver itself driven by its own recorded edge, charge between the thresholds (commit 0a94922)
     - 11.14% (buf_inv, input rise)
     - 0.70%, 2.70%
   * - driver record, the driver driven by the straight ramp, charge between the thresholds (the chosen one)
     - 9.58% (buf_inv, input rise, OpenSTA fast)
     - 1.51%, 0.04%
   * - the same record, charge over the whole edge
     - 9.85% (two_inverters, input rise, OpenSTA slow)
     - 9.85%, 8.56%

The plan of the three cells above served only this choice. On the whole CI plan of 2026-12-21 (reports/stage_pairs.md) the chosen stimulus gives a worst stage pair of 4.02% at ss_n40C_1v28 (two_inverters), 9.40% at tt_125C_0v75, 7.94% at tt_125C_0v85, 9.35% at tt_125C_0v80 and 8.94% at tt_125C_0v82, each time buf_inv with its input rising and OpenSTA fast. The weakest pair is buf_inv. Its lpflow_clkbufkapwr_2 drives the large input of lpflow_clkinvkapwr_8 with no other load, and that pin's Miller charge stretches the buffer's edge to 1.35 ns in ngspice, where OpenSTA, with the pin as a linear 10.8 fF, gives 1.19 ns. The record's edge for that pin comes from a strong driver with a capacitor beside the pin, which dilutes the Miller charge, so the inverter switches earlier under it than under the buffer's own edge.

Index grids
-----------

Each arc starts from the shipped index grid of its cell. Two rules add points, and both keep every shipped index.

* When an output transition of any cell at the corner passes the last slew of an axis, slews are appended at the axis's own last ratio until the last one reaches it. At most 16 slews are appended, so that a 0.6 V corner at -40 °C fits. One ngspice transient of lpflow_clkinvkapwr_8, with its input falling at the heaviest load of the grid, gave the transition there: 0.31 ms at tt into 1.42 pF, which needs 15 slews from 1.5 ns at the tt_025C_1v80 axis's ratio of 2.31, and 1.31 ms at ss into 0.70 pF, which needs 13 from 5 ns at ss_n40C_1v28's ratio of 2.82. Past that count the run fails with the greatest transition named. Every appended or added index value is rounded to the seven significant digits that the library prints before it is simulated, so each entry is the value at its printed index. Table entries are printed to six significant digits.
* Where the bilinear lookup at the centre of a table cell misses the simulated delay or transition by more than half the unseen-points bound of spec/accuracy.toml (so 2.5% or 1 ps), the cell is split along the axis whose edge midpoints miss by more than half of that, or along both when neither does. An arc may take three such rounds, and fails if it still misses. A latch's setup, hold and pulse-width table may take six, because its shipped grid's first interval runs from 0.01 to 0.5 ns while a setup or hold bends within 0.1 ns of its lowest transition, and each round halves a cell. Centres and edge midpoints are rounded to seven digits as every added index is, so the runs at them are the very points that an inserted index asks for, and none is run twice.

The refinement of an arc is decided once every point of its grid is in, and it runs in steps, each of which waits for the one before: the grid's rows, the centre of every cell, the edge midpoints of the cells whose centre misses, and then the decision. An inserted slew is one row job over every load, and an inserted load is one job over every slew, so a table stays a full grid. Every arc of a corner moves through its steps on its own, so the pool stays busy while the longest arc refines. Slews are appended only once the grids of every arc are in, because the greatest transition is taken over the whole corner.

Leakage
-------

Leakage is the sum of V·I over every pg pin at a DC operating point with the inputs at each ``when`` state, at gmin = 1e-15. The outputs must sit at the function's level. Each state is run again at gmin = 1e-18, and the two must agree within 1% or 0.1 pA times the supply. ``cell_leakage_power`` is the mean of the states.

Latch
-----

lpflow_inputisolatch_1 is transparent while SLEEP_B is high and stores when SLEEP_B falls. Its cell file holds a ``[latch]`` table (variables IQ and IQ_N, data_in D, enable SLEEP_B, and the netlist nodes a_629_21# and a_476_47# that hold IQ and IQ_N), and Q's function is IQ. The library carries the ``latch`` group, ``clock : true`` on SLEEP_B and ``clock : false`` on D.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
   * - D to Q, combinational, positive_unate
     - the arc bench with SLEEP_B high, both edges of D
   * - SLEEP_B to Q, rising_edge, non_unate
     - the arc bench from the operating point with SLEEP_B low, which holds Q = !D, and D at either level; the start value of Q is checked before the edge, and only the rising edge of SLEEP_B is run
   * - setup_falling and hold_falling of D
     - bisection of D's offset from SLEEP_B's falling 50% point, on the shipped 3 × 3 constraint grid (SLEEP_B transition by D transition), at the lightest load of D to Q
   * - min_pulse_width of SLEEP_B
     - bisection of a high pulse's width between its 50% points, once for each data level with the latch storing the other through ``.nodeset``, the wider of the two
   * - leakage in six states
     - operating points; a state the operating point cannot reach runs on a deck with ``.nodeset`` on the storage nodes
   * - fall capacitance of SLEEP_B
     - its falling edge run on its own, because no arc runs it

Setup passes when Q settles at the new data and its delay from D's 50% point is at most 110% of its delay through the open latch. Hold passes when Q never crosses its threshold toward the new data and ends at the stored value. Both are judged at least 20 delays through the open latch after the last edge, so that a glitch that recovers is not read as a loss of the stored value. The pulse passes when Q ends at the data. A bisection checks its bracket first (the data edge two open-latch delays and both ramps clear of the enable on either side), halves until the step is under 1 ps, and fails when the bracket does not hold or needs more than 16 steps. A point that a refinement adds inside a table is handed the lookup of the points around it, and its bisection starts from a bracket of 30 ps or 15% of that value on either side, whichever is wider, where that bracket holds. This saves about a third of the trials, and a narrow bracket that does not hold falls back to the wide one. A pulse cannot be narrower than one full swing of its ramps, so a latch that already stores at that width is given that width. Constraints are written under ``rise_constraint`` for D rising and ``fall_constraint`` for D falling, and may be negative.

In the CI run of 2026-12-20 the latch is in the tt_125C_0v85 library and in no other. Its kit median at ss_n40C_1v28 keeps it out of that corner. With the step limit at the output edge its SLEEP_B to Q arc holds the lookup target between points at both anchors in the first round, and its setup, hold and pulse-width tables hold theirs after five, five and three rounds of added points (tt_125C_0v75 is left out as a whole on timed paths). At both scaled corners its D to Q and SLEEP_B to Q arcs hold the unseen-points bound, and its hold constraint misses it, so it stays out of them (signoff/pending).

Anchors and scaled corners
--------------------------

A plan names direct corners, anchor corners and scaled corners. Anchors are direct corners too, and the anchors of one process and temperature share one grid, because each entry of a scaled table needs a partner at every anchor. The slews are appended for the lowest anchor, which is the slowest. Refinement is then decided on every anchor at once. Each anchor's arc job proposes the points its own lookups need, and the union joins every anchor's grid, in at most three rounds. A scaled corner lies between the anchor below and the anchor above its supply, and its tables use their grid.

``spare-corner fit`` fits the compact form of "Design Considerations for Logic Operating in the IC=1 Regime", section II, equation (1), to each timing table of each arc:

    T = b·slew + Σ k_fit·(C_stage + C_load share)·g_stage(V)

The stages come from the cell file. Each stage inverts, so the last stage drives the table's output edge and each stage before it drives the other edge, the pfet for a rising output and the nfet for a falling one. A unate arc names one chain for both edges. The latch's SLEEP_B to Q arc is non_unate and only ever sees SLEEP_B rise, so its cell file names a chain per output edge: four stages to a rising Q (a_27_47#, a_193_47#, then the clocked inverter's pull-down of a_476_47#, then the output inverter) and three to a falling Q, where the clocked inverter's pull-up is opened by a_27_47# alone. g(V) = V/(IC·I_s) comes from the device model at the corner's temperature. Only the last stage carries the load. The coefficients are non-negative least squares in the relative error over five points of each anchor's table (the four corners and the centre). The points of one supply fix only one combination of the terms that do not scale with slew or load, so a chain with more than two stages and more stages than anchors takes one coefficient for all the stages before the last, on the sum of their g. The error over the whole anchor tables is reported in build/model/PROCESS_TEMP.json and in the explanation, and is not gated.

``spare-corner scale`` scales each timing entry on its own, by similarity in the arc's time constant. g_arc(V) is the sum of g(V) over the arc's stage devices for the table's output edge. Measured in units of g_arc, with the input slew in the same unit, a table keeps nearly the same shape from one supply to the next. So the entry at slew S and load C of the scaled supply V* is taken from each anchor a as T_a(S·r_a, C)/r_a, with r_a = g_arc(V_a)/g_arc(V*), by the bilinear lookup of the anchor's own table, and the two estimates are joined linearly in ln g_arc. Loads are not rescaled, and transitions scale the same way. The rule has no fitted constant. The compact form stays for the explanation.

The lookups read the lower anchor above its slews and the upper anchor below them (at tt_125C, r = 1.47 and 0.72 for lpflow_clkinvkapwr_8's cell_rise at 0.80 V). So the anchors alone get extra rows. They are computed once from the set's greatest ratio over every arc, edge and scaled supply, at its lower anchors, and its least, at its upper ones. Slews are appended above the set's grid at the lower anchor and prepended below it at the upper one, at the axis's own end ratio, and the rows are then refined at that anchor alone like any other part of its grid. They are counted apart from the appended-slew limit, at most 8 at either end. The scaled corners and their held-out runs keep the set's grid as it stood before the extra rows, which the anchors' table files name as ``set_index_1`` and ``set_index_2``. A lookup that still falls outside an anchor's table fails the scale stage with the cell, table, anchor and point named. Nothing is extrapolated.

The latch's setup and hold tables are refined at the anchors like the delay tables, on one grid for every anchor: where the lookup at a cell's centre misses the direct bisection by more than half the unseen-points bound (1 ps or 2.5%), the cell is split. Every shipped index stays. They are scaled by the same similarity, in g_arc of the D to Q arc for the output edge that the data edge stores, with both transitions rescaled, and joined linearly in g_arc, not in its logarithm, because they can be negative. The pulse-width table is refined along its one axis, scaled by similarity in g_arc of the SLEEP_B to Q arc summed over both output edges, and floored by the width that the pin's own edges take: the rising edge whole, then the falling edge to its 50% point (for a straight ramp, the slew over 0.6 for 20 to 80% thresholds). The extra rows of a constraint table run along both transitions. At the direct corner ss_n40C_1v28 the constraint and pulse tables stay on the shipped grids.

The leakage of each state is linear in ln P against ln of V·I_leak(V) of the output stage's off device. Internal energy and input capacitance are linear in V. A cell whose stage devices have an IC at the scaled supply outside the range their EKV fits declare is not written, and the run fails unless signoff/pending leaves the cell out of that corner. The scale stage runs no simulator.

``spare-corner verify`` runs only after every library is written. On every arc of every cell it simulates eight points of the scaled grid at both input edges: the first, middle and last grid point, the centres of the first and the middle grid cell, and the centres of the cells in the last interval of the slew axis, of the load axis and of both. The latch's setup and hold are bisected at the same places of their tables, for both data edges, and its pulse width at the first, middle and last slew and the centres of the first, middle and last intervals. A place that a small axis gives twice is taken once. The bilinear lookup of the scaled table at each point is compared with the direct run in build/verify/CORNER.csv, and the worst point of each class is held to 5% or 2 ps. The classes are cell_rise, cell_fall, rise_transition and fall_transition of the combinational arcs, latch_data_arc and latch_enable_arc for the latch's D to Q and SLEEP_B to Q arcs, and constraint. The report gives the constraint class's errors in ps, because a setup or hold can lie near zero. A cell that misses must be left out of that corner by signoff/pending, or the run fails and the scaled library is removed. Each scaled leakage state is held to a direct operating point within 10% or 1 pA. ``scripts/error_histograms.py build/verify/CORNER.csv`` draws one histogram per class, and ``spare-corner explain`` reports, per arc and supply, the IC of each stage's device, the shares of the input ramp, the cell and the load at the table's centre, and the limiting device.

Timed paths, SDF and mapping
----------------------------

``spare-corner paths PLAN`` times each chain of tests/cases/path/paths.toml at every corner of the plan. A chain is flat structural Verilog of the kit's cells with named connections, and pins tied to 1'b0 or 1'b1. OpenSTA (sta/path.tcl) reads the corner's library and the chain, holds the case inputs, sets the input transition and puts the same load on every net that a cell drives, and reports the arrival at the output for each input edge. Because OpenSTA finds no unclocked path through the latch even while its enable is held, every chain is timed from a virtual clock with zero input and output delay. The same chain runs in ngspice from the kit's netlists (decks/path.sp), every power and well pin at the corner supply, the input shaped by the library's waveform of the one pin it drives at the same transition, and the same load on every driven net. Each input edge is one transient from the DC operating point, in a window that doubles until the output settles at the other rail, at most six times. The arrival runs from the input's to the output's threshold crossing, and it must lie within 10% of the ngspice arrival. A miss fails the run unless signoff/pending leaves the corner out, in which case the chain is timed on a library staged under build/paths/CORNER and never published, so that the error stays measured. A chain whose cells a library leaves out is not timed there, and the report says so. It must then stand in signoff/pending as ``paths:CHAIN/CORNER``, or ``paths:CHAIN`` for every corner, and such a row fails the run once the chain is timed there. The report and the check file take the paths file's name (build/reports/paths.md, build/paths/paths.csv).

You can give a chain loads of its own on some of its nets with ``net_loads``, a table of nets and loads in pF (for example ``net_loads = { n2 = 0.004, out = 0.012 }``). Each named net then takes its own load in OpenSTA and in ngspice, and every other net that a cell drives keeps the row's load from ``loads``. A named net must be declared in the chain's Verilog and driven by a cell output, and its load must be a positive number. Otherwise the paths file is refused with its line named. The load column of the report and the check file stays the row's load. The report lists the nets and loads of each chain that carries its own, and the check file gives them in its last column. A chain may also take rows of its own with ``loads``, in place of the file's. The chain held_out carries a different load on each of its six nets and one row of its own. It took no part in the choice of the characterisation stimulus and is kept to judge it. It is timed with the CI chains of tests/cases/path/paths.toml, and tests/cases/path/held_out.toml holds it alone.

OpenSTA writes SDF of every chain, corner and load, and reads it back onto the chain. Any warning or error fails the run. ``StaSdf.*`` compares one IOPATH of the written SDF with the bilinear lookup of the cell's own table at the slew and load that OpenSTA reports for that stage.

``scripts/map_check.sh LIB...`` maps the designs of tests/cases/map/ with each library: ``synth``, ``dfflibmap -liberty`` and ``abc -liberty``. The mapped netlist must hold only that library's cells, and Yosys's equivalence check proves it equal to the design, with each latch turned into a register by ``async2sync`` on both sides. A library that lacks a cell a design needs, such as the latch, or that holds no inverter, on which ABC's mapper stops (tt_125C_0v80 without lpflow_clkinvkapwr_8), is reported on a line of its own, and any other failure fails the run.

Near threshold the straight ramp of the header left every chain fast in OpenSTA: in the CI run of 2026-12-20, kapwr_chain missed by 10.97% at tt_125C_0v75, 10.43% at tt_125C_0v80 and 10.14% at tt_125C_0v82, and two lpflow_clkinvkapwr_8 in series were 14.3% fast at tt_125C_0v75, although each cell alone agreed within 0.3%. With the input edges of the driver record (see Input edges), ``spare-corner paths plans/ci.toml`` of 2026-12-21 times every chain within 5.06% at every CI corner. The worst is kapwr_chain with 1 fF on each stage and its input rising, 4.96% at tt_125C_0v75, 4.19% at tt_125C_0v85, 5.06% at tt_125C_0v80 and 4.83% at tt_125C_0v82, and 1.85% at ss_n40C_1v28. The held-out chain, which took no part in the choice, is within 4.16% at every corner. signoff's arcs check then leaves lpflow_clkinvkapwr_8 out of tt_125C_0v80 (see Results of the CI plan), so reports/paths.md, written after that, times no chain there but the ones without it.

Device model
------------

The device stage extracts the parameters of "Design Considerations for Logic Operating in the IC=1 Regime", section II, for every flavour and width that the cells of the plan's ``[devices]`` table use. In the CI plan these are the six lpflow cells, which hold sky130_fd_pr__nfet_01v8 (W 0.42 and 0.65 um), sky130_fd_pr__pfet_01v8_hvt (W 0.42, 0.55, 0.64 and 1.0 um) and sky130_fd_pr__special_nfet_01v8 (W 0.36 um), all at L = 0.15 um, sized as the kit's netlists size them. decks/device_dc.sp holds every device of a process behind its own drain probe. The pfets see the mirror image of the nfets' drives below ground, so one sweep of the gate source serves them all. Each process runs in one worker with one session, and each run is made at gmin = 1e-15 and again at 1e-18. The two must agree at every point within 1% or 0.01 pA.

Each device is swept in I_D against V_GS from 0 to 1.0 V in 5 mV steps, at V_DS = 0.6 and 1.0 V and at -40, 25 and 125 °C. U_T is k·T/q at the run's temperature. The parameters come from these sweeps as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Parameter
     - Extraction
     - Used for
   * - n
     - The least local slope factor 1/(U_T · d ln I_D/dV_GS) of the 1.0 V sweep at each temperature, with the slope regressed over 60 mV of V_GS, averaged over the temperatures. One value per device.
     - the weak-inversion law
   * - σ
     - The V_GS shift between the two sweeps at the current of the steepest point, over the 0.4 V step of V_DS.
     - leakage and IC
   * - V_T, I_s, n_on
     - Least squares in ln I_D of the EKV interpolation I_s·ln²(1 + exp((V_GS − V_T + σ·V_DS)/(2·n_on·U_T))) on the 1.0 V sweep over V_GS = 0.70 to 0.90 V, which holds the tt_125C anchors (0.75 and 0.85 V) with 0.05 V on each side. Levenberg-Marquardt from several starting thresholds.
     - IC and delay
   * - V_T,wi
     - Least squares in ln I_D of I_s·exp((V_GS + σ·V_DS − V_T,wi)/(n·U_T)) over both sweeps, where the local slope factor stays within 3% of the steepest.
     - leakage
   * - G_floor
     - The V_GS = 0 current of both sweeps that the weak-inversion law does not carry, as a conductance through the origin. It can be negative where the law runs slightly high.
     - leakage

An EKV fit decides V_T and I_s apart only where its window reaches moderate inversion. Where IC at the window's top stays under 1, the fit is marked undecided and gives no IC at that temperature. Its leakage law still holds, because the weak-inversion law depends on I_s·exp(−V_T,wi/(n·U_T)) alone. Between and beyond the extraction temperatures the parameters are interpolated linearly in temperature, I_s and that prefactor in ln, and a temperature outside -40 to 125 °C is reported as an extrapolation of the models.

From these the model gives IC(V) at V_GS = V_DS = V (equation (4) solved for IC), g(V) = V/(IC·I_s) (equation (1)), I_leak(V) = I_s·exp((σ·V − V_T,wi)/(n·U_T)) + G_floor·V (equation (6)) and EOP (equation (5)).

Two checks take their bounds from spec/accuracy.toml. The device-fit check holds the EKV fit over its window and the weak-inversion law over its window to 10% in I_D. A device whose fit misses, or whose EKV fit is undecided, is not used at that temperature and stands on signoff/pending under ``device:ekv:PROCESS/NAME/TEMP`` or ``device:weak:...`` with its figure. The leakage-law check compares the model's leakage at V_GS = 0 with direct operating points at V_DS = 0.7, 0.8 and 0.9 V, which no sweep uses, to 10% or 1 pA, whichever is larger, at every process and temperature. It is an accuracy gate, so a miss fails the run and can never be listed. At 25 °C and below the channel leakage of a device is under 1 pA, so the 1 pA term bounds the check there.

Job control
-----------

``scripts/bench_characterise.sh`` runs the CI plan from an empty cache and reads the pool's figures from build/runs/stats.jsonl. Worker use is the jobs' busy core-seconds over the pool's wall time times the workers. Both runs below were made on this machine (8 cores) with ``--jobs 8`` on 2026-12-20, on the CI plan as it stood then with lpflow_clkinvkapwr_8 and lpflow_inputiso1p_1, before the change at commit 9868e7b (one job per arc and corner, each a new process, the figures read from its log) and after it with the benchmark.

.. list-table::
   :header-rows: 1

   * - Figure
     - One job per arc
     - Row jobs, kept sessions
   * - jobs
     - 43
     - 611
   * - model loads
     - at most 43, one per job process
     - 46
   * - distinct ngspice runs
     - 10,290
     - 11,539
   * - busy core-seconds
     - 1,274.5
     - 1,273.0
   * - ss_n40C_1v28, wall
     - 179.6 s
     - 73.2 s
   * - tt 125 °C anchors, wall
     - 422.6 s
     - 120.0 s
   * - whole run, wall
     - 621.4 s
     - 209.8 s
   * - worker use
     - 25.6% over the whole run
     - 76.3% over the pool's 208.6 s (60.4% at ss_n40C_1v28, 91.0% at the anchors)

The tables of every corner, and the check file of the scaled corner, are equal bit for bit in the two runs. The 1,249 further runs are pilots. A pilot now starts at four ramp durations in every job, rather than at the settling time of a quicker slew piloted earlier in the same job, so that a point's window does not depend on the job it runs in. At ss_n40C_1v28 the pool is idle while the last rows of the shipped grid and of the appended slews finish, because slews are appended only once every arc's grid is in.

The benchmark also counts the time points of every transient it simulated, by kind, from the cache entries. The two runs below were made on this machine with ``--jobs 6`` on cores 2 to 7 (``taskset -c 2-7``) on 2026-12-20, on the whole CI plan: before the step limit at the output edge (commit da836a2, which added only the count) and after it, with the similarity scaling, the anchors' extra rows, the refined latch tables and the second held-out supply (commit 8c2dc12). Other work ran on cores 0 and 1 during both, so the seconds are a guide and the counts are exact.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - table-point transients, time points a run
     - 22,039, 1,079
     - 21,430, 1,232
   * - pilots, time points a run
     - 9,318, 230
     - 10,544, 230
   * - constraint bisection trials, time points a run
     - 1,794, 2,027
     - 36,094, 2,026
   * - pulse-width trials
     - 322
     - 898
   * - time points of every transient
     - 30.2 million
     - 103.8 million
   * - ngspice runs simulated, model loads
     - 33,725, 185
     - 69,252, 157
   * - busy core-seconds (ss_n40C_1v28, anchors, held-out runs)
     - 1,860, 5,245, 306
     - 1,334, 14,780, 741
   * - whole run, wall
     - 1,328.5 s
     - 2,889.6 s

The step limit at the output edge costs 14% more time points a table point (1,232 against 1,079), and the breakpoints are left out wherever the window's own step is already as fine. The cost that grew is the latch's setup and hold: refined at both anchors to 1 ps or 2.5% between points, and extended past the set's grid along both transitions, they take 36,094 bisection trials of about 2,000 time points each, 70% of every time point the run simulates. Of the anchors' 59,760 simulated runs, 9,766 are latch trials and 1,968 arc runs on the rows past the set's grid, and 25,444 are latch trials on the set's grid. A bisection inside a table starts from the lookup of its neighbours: at the point that the test ``LatchConstraint.HintNarrowsTheBracketAndFindsTheSameValue`` runs, it took two bracket trials and 6 steps against 12 steps from the wide bracket.

CI on a clean clone with an empty HOME took 76.5 minutes pinned to 2 cores (``taskset -c 0,1``) at commit f4a2f1c, with other work on the remaining cores: tests 1,273 s, devices 7 s, characterise 2,775 s, paths 82 s, signoff 445 s. At commit 05a57f0 it took 56.3 minutes on all 8 cores: tests 279 s, devices 8 s, characterise 2,527 s, paths 64 s, signoff 486 s. That run was not repeated on 2 cores, and by its busy core-seconds it would take over 2 hours there, past the specification's 60 minutes (signoff/pending, row ci:time).

In the CI run of commit 87ce687 every worker process loaded one deck and kept it to its end, 243 model loads in 243 worker starts, and each session key stood for one deck. ss_n40C_1v28 paid 72 loads for 20 session keys and the tt 125 °C anchors 122 for 25. By the circuit titles and the start and end times of the ngspice logs, which do not tell a latch's stored-value decks from its plain deck, most loads past the first of a deck were taken while another worker still held that deck (50 at ss_n40C_1v28, 87 at the anchors), for a deck with more jobs waiting than workers holding it. The rest (6 and 19) loaded a deck again after its last worker had been ended for another deck with more jobs waiting. Six of the loads, and two at each held-out supply, were the latch's leakage at a stored value, one job of four runs on its own session key, which now shares the key of the arcs' stored states. The pool's figures in build/runs/stats.jsonl count the loads by process and by worker slot, and ``scripts/bench_characterise.sh`` prints them with the loads a worker start.

The same benchmark then repeated a fixed sample of the runs, the first table points by cache key, each as its own ``ngspice -b`` deck. A deck took 4.8 s on average (4 decks, 4.4 to 5.2 s), nearly all of it the model load, against 0.110 busy core-seconds per run in the pool, 44 times less.

CI budget
---------

CI must end within 60 minutes on a machine of 2 cores, and the plan aims at 50. Two clean clones with an empty HOME ran ``CI=true bash .ci/run`` pinned to 2 cores on 2026-12-21, while other work used the remaining cores: commit ecb0f25 on cores 0 and 1 before the changes below, and commit afe7d7b on cores 2 and 3 after them. The second run was stopped in the anchors' fourth latch refinement round, after 4,150 s of that stage, to free its cores for the CI run of the final commit, so its later stages were not measured. A third clean clone of afe7d7b ran pinned to 4 cores at the same time, and its pool figures stand in the second table.

.. list-table::
   :header-rows: 1

   * - Stage
     - ecb0f25
     - afe7d7b
   * - tests (build, then ctest)
     - 1,171 s (ctest 778 s)
     - 1,560 s (ctest 1,151 s)
   * - devices
     - 11 s
     - 8 s
   * - characterise, ss_n40C_1v28
     - 922 s
     - 769 s
   * - characterise, tt 125 °C anchors
     - 9,038 s
     - stopped after 4,150 s, in round 4 of 6 (4 cores: 3,449 s)
   * - characterise, held-out supplies
     - 336 s
     - not reached (4 cores: 140 s)
   * - paths and mapping
     - 157 s
     - not reached (4 cores: 83 s)
   * - signoff (fault copies)
     - 647 s (616 s)
     - not reached (4 cores: 958 s, 941 s)
   * - whole run
     - 12,343 s (205.7 min)
     - not measured (4 cores: 5,980 s)

The pool figures of the two runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - ecb0f25, 2 cores
     - afe7d7b, 4 cores
   * - busy core-seconds (ss_n40C_1v28, anchors, held-out supplies)
     - 1,766, 17,913, 658
     - 3,302, 13,379, 548
   * - model loads (ss_n40C_1v28, anchors, held-out supplies)
     - 38, 90, 26
     - 43, 94, 27
   * - ngspice runs at the anchors, and runs a table transient
     - 72,763, 5.5
     - 81,091, 6.1
   * - answers from the cache, from the jobs' memory
     - 19,489, 0
     - 4,761, 17,876
   * - latch constraint trials at the anchors, time points a trial
     - 49,092, 2,187
     - 57,420, 1,094

A table transient is a table point's run: 13,320 at the anchors in both runs. Every table of the five cells other than the latch, the driver records and the compact model file are equal byte for byte between the two runs at every corner. The latch's constraint tables differ, because its trials took a coarser tail (design review R7-1), and its anchor grids grew by two related transitions and up to two constrained ones, which is why the anchors took more runs. The latch is in no library of the CI plan.

Busy core-seconds are not comparable between the two runs: on this machine a process's CPU time grows by up to several times when all cores are busy, and the 4-core run shared the machine with both 2-core runs, so its 1,766 against 3,302 core-seconds at ss_n40C_1v28 come from the same 7,003 and 7,006 runs. The counts of runs, time points and loads are exact.

The tests stage grew because ctest's longest test, ``LatchCheck.WrittenSetupAndHoldBracket``, now runs its four bisections in one worker and took 933 s of the 1,151, while ctest's CPU time fell. The fault copies were meant to compile only the patched file through ccache, and in a worktree they did (40 of 41 translation units were cache hits in each copy). In the clean-clone CI run of afe7d7b on 4 cores every compile in the copies missed (0 of 51 in the clean copy), so the fault stage took 941 s. ccache hashes the locale variables (LANG and the LC_ ones), and CI's own build under ``env -i`` has none: a build of the same tree into a new folder, through the cache that CI's build had filled, missed 11 of 11 with LANG=C.UTF-8 set and hit 50 of 50 with LANG and LC_ALL unset. The fault runs most likely see a set locale, which was not checked. The build and the fault commands must run with the same locale, which is not done yet.

What is left is listed (signoff/pending, row ci:time). A model load reads every file of sky130.lib.spice once for each of its 19 sections, about 5.5 s of CPU, where the section's own lines take 0.2 s, and a deck of the tests that includes only those lines gives the same figures to 15 digits (``ModelSection.SameFiguresAsTheLibraryLine``). The latch's refined setup and hold and the driver record, about 2,100 runs a corner in 20 jobs of about 45 s each, are the other large costs.

Cache
-----

The measured figures of each run are stored in build/cache under the SHA-256 of the run's whole state as text: the rendered deck, the model section, every ``alter`` and ``option`` line in order, the analysis line, the ngspice version and the kit's cell library and device commits. An entry is written under a temporary name and renamed. A run whose key is stored is not simulated again, and a garbled entry fails the job with the file named.

A job asks the cache at most once for each key. Every run it asked is kept in the job's memory as its cache entry holds it, so a run asked again within the job is answered from there with the same figures. The ends of a hinted bisection's narrow bracket, which the bisection then tries again, and the narrowest pulse of a pulse-width search are such runs. The pilots of a slew are handed on to the later jobs of the same arc: an arc job's output carries the key and figures of every pilot run it asked, and the parent puts those of a job's slews, side states and pilot loads into its spec under ``memory``, a list of ``{"key": ..., "figures": ...}`` entries. An inserted load over every slew, and a row at a slew that a centre or edge step already ran, then take their pilots from memory. A garbled entry fails the job with its field named (for example ``memory[2].key``), and a handed run that lacks a figure the bench needs fails with its key named.

Each job output counts its answers as ``runs`` (simulated), ``cached``, ``from_memory`` and ``handed`` (distinct handed runs taken), and names each key once in ``keys``. The parent fails a job whose runs and cache answers are more than its keys not handed over, because that job asked the cache twice for one key, and also one whose counts fall short of its keys.

In the CI run of commit 87ce687, from an empty cache, 19,489 of the 102,285 runs that jobs asked for were answered from the cache, each one that the same job or an earlier job of the run had asked for. A table point was never asked twice, because a refinement step asks only for points that its table does not hold yet.

.. list-table::
   :header-rows: 1

   * - Run asked again
     - Answers
     - Now
   * - pilots, by an inserted load over every slew
     - 6,413
     - handed on
   * - pilots, by a later step's row or point at a slew that a centre or edge step ran
     - 3,107
     - handed on
   * - a hinted bisection's bracket ends, tried again by the bisection
     - 6,944
     - job memory
   * - the narrowest pulse, tried again by the pulse-width bisection
     - 36
     - job memory
   * - the open-latch trial, by the setup and the hold job of one point
     - 1,858
     - cache
   * - a latch trial at mirrored offsets (setup at x is the transient of hold at −x)
     - 1,131
     - cache

The last two are asked by jobs of two tables that run side by side, so neither holds the other's runs when its spec is written, and they are still answered from the cache. The CI plan was run twice more on 2026-12-21 with ``--jobs 3`` on cores 2 to 7, each into its own build folder holding a copy of the same full cache, once at commit ecb0f25 and once with the job memory. Every figure came from the cache in both runs, so the counts below are the asks, and the tables, libraries, reports and check files of the two runs are equal byte for byte.

.. list-table::
   :header-rows: 1

   * - Pool run
     - Distinct runs
     - Cache asks before
     - Cache asks after
     - From memory after (handed on)
   * - ss_n40C_1v28
     - 7,003
     - 8,047
     - 7,199
     - 848 (846)
   * - tt 125 °C anchors
     - 72,763
     - 91,104
     - 75,462
     - 15,642 (8,674)
   * - tt_125C_0v80 and tt_125C_0v82 direct points
     - 2,967
     - 3,071
     - 3,061
     - 10 (0)

Results of the CI plan
----------------------

These figures come from ``spare-corner run plans/ci.toml`` of 2026-12-21, the first run with the input edges of the driver record, and from signoff's reference check. The tables at ss_n40C_1v28 rest on 7,003 distinct ngspice runs, the driver record and the latch's constraint and pulse bisections among them. signoff's reference check names the cell furthest from the kit and its median, so each cell's median below was taken on a library that holds that cell alone: write the library with ``build/release/spare-corner liberty PLAN --pending /dev/null`` from a plan of that cell at ss_n40C_1v28, and run ``signoff run CONFIG --only reference`` on a configuration whose ``cells`` names the one cell. The medians under the straight ramp come from the CI run of 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Cell at ss_n40C_1v28
     - Kit median, straight ramp
     - Kit median, driver record
     - In the library
   * - lpflow_clkinvkapwr_8
     - 20.3%
     - 16.9%
     - yes
   * - lpflow_clkbufkapwr_2
     - 17.7%
     - 13.4%
     - yes
   * - lpflow_isobufsrc_4
     - 20.1%
     - 18.0%
     - yes
   * - lpflow_inputiso1p_1
     - 28.8%
     - 25.7%
     - no, over the specification's 25%
   * - lpflow_inputiso0n_1
     - 26.4%
     - 21.6%
     - yes
   * - lpflow_inputisolatch_1
     - 30.1%
     - 29.3%
     - no, over the specification's 25%

Nothing in the stimulus was chosen toward the kit's tables. The two cells that miss run fast on the falling output, as under the ramp, and signoff reports the latch's constraints 26% from the kit's at the median and does not judge them. The plain netlists hold no wiring capacitance, and the extracted netlists of a later step may close the gap.

The device stage of the same CI plan ran 60 DC runs (2 processes, 3 temperatures, two sweeps and three leakage points at two gmin values) in one worker per process. reports/devices.md holds every parameter. Its worst figures over the 7 devices and both processes are these, against the bound of 10% for the fits and 10% or 1 pA for the leakage law.

.. list-table::
   :header-rows: 1

   * - Temperature
     - EKV fit (decided)
     - Weak-inversion law
     - Leakage law
     - Undecided EKV fits
   * - -40 °C
     - 3.2%
     - 5.8%
     - 16.5%, 0.0018 pA (the 1 pA term holds)
     - 8, every hvt pfet at tt and ss
   * - 25 °C
     - 0.7%
     - 5.8%
     - 16.3%, 0.0018 pA (the 1 pA term holds)
     - 8, every hvt pfet at tt and ss
   * - 125 °C
     - 0.6%
     - 6.1%
     - 1.1%, 0.14 pA
     - none

The planted faults were caught on values in signoff's fault runs. With U_T frozen at 25 °C the weak-inversion law missed at 34 device temperatures by 12.9% to 279%. With σ negated it missed at 42 by 23% to 82%, and the leakage law missed at 8 points at 125 °C by 10.0% to 34.3%.

The scaled corners tt_125C_0v80 and tt_125C_0v82 of the CI run were made from the anchors tt_125C_0v75 and tt_125C_0v85, whose set grids they keep. The set's greatest ratio g_arc(V_a)/g_arc(V*) is 1.893, at tt_125C_0v75, and its least 0.678, at tt_125C_0v85. The CI log prints each table's grid at every anchor.

The anchors' tables rest on 40,866 and 31,897 distinct ngspice runs, and the scaled corners' on none. With the recorded edges the latch's setup table no longer meets its refinement target at the anchors within six rounds (1.88 ps against 1.78 ps at tt_125C_0v85, while each bisection stops at a step under 1 ps), so the latch is left out of both anchors' libraries and listed. reports/verify_tt_125C_0v80.md and reports/verify_tt_125C_0v82.md give the check against the 1,505 and about as many distinct direct runs made after each library was written.

.. list-table::
   :header-rows: 1

   * - Class
     - Worst error at tt_125C_0v80
     - Median
     - Worst error at tt_125C_0v82
     - Median
   * - cell_rise
     - 3.90%
     - 0.89%
     - 4.08%
     - 0.83%
   * - cell_fall
     - 2.45%
     - 0.66%
     - 2.36%
     - 0.66%
   * - rise_transition
     - 1.27%
     - 0.30%
     - 1.27%
     - 0.22%
   * - fall_transition
     - 1.57%
     - 0.65%
     - 1.60%
     - 0.65%
   * - latch_data_arc
     - 1.82%
     - 0.60%
     - 1.92%
     - 0.48%
   * - latch_enable_arc
     - 4.96%
     - 0.52%
     - 4.43%
     - 0.42%
   * - constraint
     - 12.36 ps (misses)
     - 8.64 ps
     - 10.71 ps (misses)
     - 7.22 ps

The worst point of every combinational class lies in the last interval of the slew axis (36.35 ns), the scaled entry low, and every combinational cell holds the bound at both supplies. The latch's arcs hold it too. Its hold of a rising D misses: similarity in g_arc of the D to Q arc, joined linearly in g_arc, puts it 12.4 ps above the direct bisection at 0.80 V (-0.1398 ns against -0.1522 ns at 1.375 ns and 1.25 ns) and 10.7 ps at 0.82 V. So the latch is left out of both scaled libraries and stands in signoff/pending with that error.

With every timed path within the bound, tt_125C_0v75, tt_125C_0v80 and tt_125C_0v82 are written, each without the latch. signoff's arcs check of 2026-12-21 found the scaled fall_transition of lpflow_clkinvkapwr_8 5.2% above ngspice at a point between the grid's points at tt_125C_0v80 (191.8 ps against 182.4 ps at 242.4 ps and 9.155 fF), a place the unseen-points check does not run, so that cell is left out of tt_125C_0v80 too and listed. samples/tt_125C_0v80/ holds the library of tt_125C_0v80, held equal to the one just built.

The plan tests/cases/plans/tt_025C_0v80.toml holds lpflow_clkinvkapwr_8 at a direct corner below 1 V. ``spare-corner run tests/cases/plans/tt_025C_0v80.toml --jobs 4`` of 2026-12-20 measured a greatest transition of 172.2 ns on the shipped tt_025C_1v80 axis, appended six slews (3.457586, 7.969934, 18.37116, 42.34658, 97.6113 and 224.9997 ns) and refined the grid to 27 × 16 in two rounds. It took 2,408 ngspice runs and 288 s on 4 workers, and OpenSTA and Yosys read the library with no warning.
