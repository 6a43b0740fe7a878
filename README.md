# spare-corner

spare-corner re-characterises the sky130_fd_sc_hd low-power (lpflow) cells at supplies and temperatures that the kit does not ship. It runs ngspice through libngspice on the kit's own transistor netlists and device models, measures delay, slew, power, leakage and input capacitance, and writes Liberty that OpenSTA and Yosys read. Every figure in a written library comes from the project's own ngspice runs, the input edges too, which a cell of the library gives each input. Only the index grids, thresholds, units and templates are read from the shipped library of the same process, and no table is copied. The libraries describe the kit's plain netlists, which hold no junction areas or wiring capacitance, and not the laid-out cells: a design timed with them is timed without the cells' junction and wiring capacitance and without their junction leakage. Libraries of extracted netlists are not built yet (signoff/pending, row build:extracted_netlists).

The CI plan characterises the six lpflow cells of the specification (inputiso1p_1, inputiso0n_1, isobufsrc_4, clkbufkapwr_2, clkinvkapwr_8 and the isolation latch inputisolatch_1) at ss_n40C_1v28, the lowest shipped corner, and at the anchors tt_125C_0v75 and tt_125C_0v85. Before that it extracts the parameters of "Design Considerations for Logic Operating in the IC=1 Regime" (section II) for every device flavour and width of the six lpflow cells, at tt and ss and at -40, 25 and 125 °C, and checks the fits and the leakage law. From the anchors and the device model it scales the tables to tt_125C_0v80 and tt_125C_0v82, two supplies it never simulates before their scaled libraries are written, and then checks both against direct runs there. signoff/pending lists every figure not met and every part that is not built yet.

## Getting started

Two commands do all of the set-up on a fresh machine of this kind. Each installs the Debian packages it needs, builds with CMake and then runs.

| command | what it does |
|---|---|
| `scripts/run.sh` | builds and runs the main job on the default plan, plans/ci.toml |
| `scripts/test.sh` | builds and runs the GoogleTest suite, one test a process and as many at once as there are cores (the command that `.ci/run` calls) |

`scripts/run.sh PLAN --jobs N` runs another plan with N worker processes (default: the number of cores). The build goes to build/release through ccache, whose cache is kept in build/ccache, and everything the job writes goes under build/. The main job runs these stages in order, and each can be run alone as `build/release/spare-corner STAGE PLAN`:

| stage | what it does |
|---|---|
| devices | DC sweeps and fits of every device, the device-fit and leakage-law checks |
| characterise | direct and anchor corners from ngspice |
| fit | the compact form per arc and table from the anchor tables |
| scale | the scaled corners' tables, with no simulator run |
| explain | IC, shares of delay and the limiting device per arc and supply |
| liberty | one library per corner |
| verify | direct runs at each scaled corner after its library is written, and the unseen-points and leakage checks |

`scripts/error_histograms.py build/verify/CORNER.csv` then draws one histogram per arc class. After the main job, `build/release/spare-corner paths PLAN` times the chains of tests/cases/path in OpenSTA against ngspice at every corner, with SDF written and read back, and `scripts/map_check.sh build/lib/*/*.lib` maps the designs of tests/cases/map with every library. CI runs both.

Each worker keeps one ngspice session and is given the jobs of one cell at one process, so that the device models are loaded once per worker and deck. A job is a slew row of one arc, an inserted load over every slew, or the test points of one refinement step, so the longest arc does not hold up its corner. `scripts/bench_characterise.sh` runs the CI plan from an empty cache and prints the runs, the answers from the jobs' memory, the model loads by process and by worker, core-seconds and worker use, and then the cost of one run against one `ngspice -b` deck of the same point. It is a benchmark and asserts nothing of speed, but a job that asks the cache twice for one key fails the run and with it the benchmark. `scripts/bench_characterise.py --build DIR --pool-only` prints the pool figures of a build folder that has already run.

The project needs these tools where the machine has them:

| tool | used for |
|---|---|
| ngspice 45 and libngspice (/usr/local) | every simulation, one session per worker process |
| sky130A in $PDK_ROOT (default /opt/pdk) | device models (libs.tech/combined), cell netlists, LEF areas and the shipped Liberty headers |
| `signoff` | the project's sign-off; read `signoff help` |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, timed paths and SDF, and mapping |

The Debian packages are cmake, g++, ccache, pkg-config, libeigen3-dev, nlohmann-json3-dev, libtomlplusplus-dev (for plan and cell files), libssl-dev (SHA-256 of the cache keys), libgtest-dev and python3-matplotlib (for scripts/error_histograms.py). Every package that the specification names is served.

## What the main job writes

| path | contents |
|---|---|
| build/devices/PROCESS/NAME.json | device parameters over the extraction temperatures (NAME such as nfet_01v8_0p42) |
| build/devices/PROCESS/NAME.sweeps.csv, NAME.leakage.csv | the DC runs the fit used, and the direct leakage runs it is checked against |
| build/reports/devices.md | the device table, copied to reports/devices.md |
| build/tables/CORNER/CELL.json | characterised or scaled tables of one cell at one corner |
| build/model/PROCESS_TEMP.json | compact fits of an anchor set |
| build/verify/CORNER.csv, CORNER_CLASS.png | a scaled corner against direct runs, and the histograms |
| build/reports/verify_CORNER.md, explain_PROCESS_TEMP.md | copied to reports/ |
| build/lib/CORNER/spare_corner_CORNER.lib | the corner's library |
| build/paths/paths.csv, build/reports/paths.md | timed paths against ngspice, the report copied to reports/ |
| build/cache/HASH.json | measured figures of each ngspice run, under the SHA-256 of the run's whole state, with that state |
| build/jobs/CORNER/CELL/ | job files and their results |
| build/runs/wN/ | each worker's run folder, with its log (worker-K.log), its ngspice output, and the deck of a failed job |
| build/runs/stats.jsonl | one line per corner or anchor set: jobs, runs, answers from the cache and from the jobs' memory, model loads by process and by worker slot, worker starts by slot, busy core-seconds and pool wall time |

A run whose key is in the cache is not simulated again, so a second `scripts/run.sh` takes seconds. A failed run is never cached, and its job fails with the deck, the ngspice message and the run folder named. samples/ss_n40C_1v28/ holds a copy of the CI library of the lowest shipped corner, and samples/tt_125C_0v80/ a copy of the first scaled corner's library. signoff holds both equal to the ones just built.

## Sign-off

`signoff run signoff/spare_corner.toml` signs off the libraries. It reads them in OpenSTA and Yosys, simulates the arcs again on and between grid points, and compares the median error against the kit's tables at ss_n40C_1v28. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of unmet figures and of parts not built yet.

A cell whose model misses at a corner is left out of that corner's library while a row `spare_corner:liberty:CELL/CORNER/present` names it, with its measured figure, and a whole corner while a row `spare_corner:liberty:CORNER/present` does. A device fit that misses, or an EKV fit that cannot tell V_T and I_s apart, is not used while a row `device:ekv:PROCESS/NAME/TEMP` (or `device:weak:...`) names it. The leakage law is an accuracy gate and can never be listed. `build/release/spare-corner pending` prints the list and fails if an accuracy gate stands on it.

signoff's fault runs plant the two faults of the specification, a thermal voltage frozen at 25 °C and a negated σ, as patches under tests/faults/. Each copy rebuilds the program into build/fault and reruns the device stage from the cached DC runs, and must fail on values. The copy's build/ccache holds the objects of the original build, and the command prints ccache's statistics. In the clean-clone CI runs of commits afe7d7b, 4e76772 and f0b7e44 every compile in the copies missed that cache, so each copy rebuilt the whole program (signoff/pending, row ci:time).

## Further reading

| document | contents |
|---|---|
| doc/method.rst | benches, measurements, windows, grids, the device model and the cache |
| reports/devices.md | device parameters, fit errors and leakage errors of the CI plan |
| reports/verify_tt_125C_0v80.md, reports/verify_tt_125C_0v82.md | each scaled corner against direct runs, per arc class |
| reports/explain_tt_125C.md | why the CI cells slow down between 0.75 and 0.85 V at 125 °C |
| reports/paths.md | each chain, edge, load and corner in OpenSTA against ngspice |
| doc/design_review.rst | the design review's findings, their fixes and the tests and runs that cover them |
