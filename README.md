# iptherm

iptherm characterises IHP SG13G2 standard cells at supply and temperature corners that the kit does not ship. It runs ngspice in batch on the kit's own cell netlists and device models, measures the raw files with NumPy, and writes NLDM Liberty that OpenSTA and Yosys read. The units, thresholds, slew derate, `default_*` attributes (but the wire-load ones), footprints and starting index grids come from the kit's shipped typ_1p20V_25C library. Every table value comes from our own runs, each edge starting from the DC state of its input vector (a cell at rest).

A device study fits the threshold voltage and effective mobility of the kit's sg13_lv_nmos and sg13_lv_pmos against temperature, and finds the ZTC gate voltage of each channel length (reports/device.md).

Build steps 1 to 3, the device study, the crossover study, the analytic comparison, the timing flow through Yosys and OpenSTA, the path replay in ngspice and the k factors are in place. The seven cells of the release (sg13g2_inv_1, nand2_2, o21ai_1, a22oi_1, xnor2_1, mux2_1 and buf_8) are characterised at all twelve corners of the specification, and `lib/` holds the committed release. Everything else that the specification names stands in `signoff/pending`.

## Release and CI sample

| corners | library | made by |
|---|---|---|
| typ_1p20V_25C, typ_0p90V_125C, slow_1p08V_m40C | `build/lib` | `make all`, afresh on every CI run |
| all twelve | `lib/` (committed) | `make release`, whose run line heads each file |
| typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C with k factors | `lib/*_k.lib` (committed) | `make kfactors`; CI fits typ_1p20V_25C afresh into `build/lib` |

`signoff run` judges all twelve corners on every landing: the three fresh libraries and the nine committed ones. Its `[[rebuilt]]` entries hold the committed libraries of the three sampled corners to the fresh ones within 1%. `lib/misses.json` records the cells that the release left out, each of which stands in `signoff/pending` with its measured error. `python bench/ci.py` runs `.ci/run` on a fresh clone of HEAD with an empty HOME and `taskset -c 0,1`, and writes its wall time by phase into "CI time, measured" in `reports/bench.md`; that section names the commit it ran. At commit c773101 the run took 3,831 s (63.8 minutes, over the specification's 60): setup and tests 8.0, typ_1p20V_25C 9.3, typ_0p90V_125C 10.9, slow_1p08V_m40C 10.2, the crossover study 4.6, the typ_1p20V_25C k factor fit 8.1, the device study, the timing flow and the path replay 1.1 together, `signoff run` of `signoff/iptherm.toml` 8.5 and of `signoff/iptherm-k.toml` 3.0. The same bench on commit f38bda5, run next on the same machine, took 3,468 s (57.8 minutes), with the k factor fit at 5.2 and the k signoff run at 2.3 minutes. The three characterisation phases of that run took 20 to 34% longer than in the same bench at commit c52e9d3 (44.9 minutes in all), whose characterisation code f38bda5 and c773101 keep unchanged. Neither the design budget of 52 minutes nor the target of 40 is met, and `plan:part:ci_time` stands in `signoff/pending`. A verified table point (one slew and load of one side state, both edges, with the probes of its final grid) costs 0.264 CPU seconds over the three sampled corners in `bench/run.py` at commit 0a722c5, where half the old code's cost would be 0.13, and `plan:part:half_cost` stands in `signoff/pending`. The method notes give the profile and the levers measured. `make release` runs four corners side by side with two workers each (`RELEASE_JOBS`, `RELEASE_WORKERS`), resumes from `build/release/cache` after an interruption, and writes the same libraries apart from their run line.

## Fresh machine

Set up and run the main job (characterise the seven cells at the three sampled corners into `build/lib`, run the device study and the crossover study at tt into `build/device` and `build/crossover`, fit the typ_1p20V_25C k factors into `build/lib`, time every library through Yosys and OpenSTA into `build/timing`, and replay the worst paths in ngspice into `build/replay`):

    make all

Run the tests:

    make test

Both create `.venv` in the checkout on first use and install the packages that `pyproject.toml` lists (NumPy, SciPy, Matplotlib, pytest for the tests, and dask and distributed for `--scheduler` and its tests). PDK_ROOT defaults to /opt/pdk.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one thread per run |
| `signoff` | the project's sign-off: reads the Liberty in OpenSTA and Yosys and simulates it again |
| OpenSTA (`sta`), Yosys | called by `signoff` |
| ihp-sg13g2 under PDK_ROOT | netlists, models, `.spiceinit`, shipped Liberty header, LEF |

`signoff run signoff/iptherm.toml` judges the libraries, and `signoff run signoff/iptherm-k.toml` the three `_k` libraries at their nominals with the gate of their k factors. Only SIGNOFF PASS, the last line of each, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Command line

    python -m iptherm.cli characterize --corner typ_0p90V_125C [--cells sg13g2_nand2_2 ...]
    python -m iptherm.cli characterize --process tt --vdd 1.0 --temp 85

| option | meaning |
|---|---|
| `--corner` | a corner of `signoff/iptherm.limits.toml`, by name |
| `--process --vdd --temp` | any other corner (tt, ss, ff, sf or fs), in V and C; named as the kit names its corners (typ, slow, fast), and by the process letters for the skewed ones |
| `--cells` | cells to run; default the specification's seven |
| `--workers` | worker processes; default one per core |
| `--scheduler` | address of a Dask scheduler (`tcp://HOST:8786`) whose workers run the jobs in place of the local pool; refused with `--workers` |
| `--keep-raw` | keep the raw files in the run folders |
| `--points-per-deck` | transients that share one ngspice process and model load; default 192 |
| `--lib` | folder for the library; default `build/lib` |
| `--command`, `--commit` | what the library's run line names; default this command and the checkout's commit |

After `pip install .` the same command is `iptherm characterize`. A line per finished arc, with the counts done and left, goes to stderr. A library goes to `build/lib/iptherm_sg13g2_<corner>.lib`, written through a temporary file so that a killed run leaves the earlier library or none. A corner made from `--process --vdd --temp` is named with as many digits as its values need (typ_1p65V_25C and typ_1p651V_25C are two corners). Results per cell are kept in `build/results/<corner>` and merged, so a corner can be built one cell at a time. Each result carries the process, supply, temperature and a digest of the kit files that made it. An earlier result that differs from the run in any of them is run again and never merged, and a cell that fails in any step of a run loses its earlier result. An arc that still misses after refinement, even past the grid cap, takes its whole cell out of that corner's library, because OpenSTA drops the paths through an input that has no arc without a warning. The cell is printed as a row for `signoff/pending` (`iptherm:liberty:CELL/CORNER/present`) with its measured error, and the library's `comment` names it.

The following are refused with one line on stderr before anything runs:
- a supply that is not a positive number, or a temperature that is not a number
- a kit under `PDK_ROOT` that lacks a file iptherm reads: the typ_1p20V_25C Liberty, the Verilog and UDP models, LEF, netlist, `.spiceinit`, the model files that cornerMOSlv.lib includes, and the OSDI files that `.spiceinit` loads
- a cell that is not in the kit's netlist, or that is not a one-output combinational cell (three-state, sequential and bidirectional cells are told apart by the kit's Verilog model, as are tie cells, which have no input, and antenna, fill and decap cells, which have no output)
- a `--lib` or `--build` folder that cannot be written

A temperature outside -40 to 125 C, or a supply above 1.65 V, is flagged as model extrapolation on stderr when the run starts, in the library's `comment`, and in `build/results/<corner>/corner.json` and each cell's result. The supply limit is the highest `nom_voltage` of the kit's shipped Liberty files, and it is read from them on every run. A run that leaves no cell writes no library, removes the earlier library of that corner, and exits with status 1. A run that fails or leaves a cell out ends with a line that gives the corner's process, supply and temperature, and why it is flagged where it lies outside the models' range.

Ctrl-C (SIGINT) or SIGTERM ends the workers and their ngspice runs and prints one line with the corner and the number of jobs in the cache. The exit status is 130 or 143. Every file is written through a temporary file, so nothing is left half written, and the next run resumes from the cache.

| exit status | meaning |
|---|---|
| 0 | every cell asked for is in the library |
| 1 | refused input, a run that could not finish, or a run that left no cell; nothing is judged |
| 2 | bad options (argparse) |
| 3 | the library is written, but a cell asked for is left out |
| 130, 143 | stopped by SIGINT or SIGTERM; the cache holds every finished job |

`make libs`, `make device` and `make all` accept status 3 only when `python -m iptherm.pending`, run once at the end, finds every miss listed in `signoff/pending`.

### Dask cluster

`--scheduler` sends the jobs to the workers of a Dask distributed scheduler in place of the local pool. The jobs, decks and cache keys are the same, so the library is the same byte for byte. `tests/test_dask.py` checks this with a LocalCluster of two workers against `--workers 2` on sg13g2_inv_1 at typ_1p20V_25C. The scheduler and workers are started by the user, with the dashboard off and one thread per worker process:

    dask scheduler --no-dashboard
    dask worker tcp://HOST:8786 --nthreads 1 --nworkers 4 --no-dashboard
    python -m iptherm.cli characterize --corner typ_0p90V_125C --scheduler tcp://HOST:8786

Every machine of the cluster needs:
- the kit under the same PDK_ROOT
- the same ngspice at the same place on the PATH of the `characterize` command, because ngspice runs in that command's environment
- this checkout importable in the scheduler and the workers, at the same path (`PYTHONPATH`) or installed with `pip install '.[dask]'`, because the scheduler unpickles every job
- the build folder shared at the same path

Each worker process runs its decks in its own run folder, `build/run/worker-<host>-<pid>`. The workers write only there and into `build/failed`, and the `characterize` command alone writes the cache and the library. Before any job is sent the command checks the cluster, and refuses with one line on stderr and exit status 1 in these cases:

| refused | when |
|---|---|
| distributed is missing | `--scheduler` is given without the package |
| no scheduler answers | within Dask's connect timeout (`distributed.comm.timeouts.connect`, 30 s by default) |
| no worker | the scheduler has none |
| a worker with more than one thread | it would run two decks in one run folder |
| a node that cannot run iptherm | the scheduler or a worker cannot import it |
| another ngspice | a worker finds none, or another version, on that PATH |
| a file that a worker cannot read | a kit file, or a marker written into the build folder |

A failed deck is named with its path, as with the local pool. A job that the cluster loses (its workers died, or the scheduler went away) ends the run with status 1. Ctrl-C cancels the jobs that have not started. A deck that a worker has already started runs to its end and its result is dropped. Note that `dask scheduler --no-dashboard` still answers Dask's health and metrics routes on its HTTP port (8787 by default, moved with `--dashboard-address`).

`make release SCHEDULER=tcp://HOST:8786` passes `--scheduler` in place of `--workers $(RELEASE_WORKERS)`, with RELEASE_JOBS corners side by side as before. Without SCHEDULER nothing changes, and distributed is imported only when `--scheduler` is given.

### Device study

    python -m iptherm.cli device --process tt ss ff

| option | meaning |
|---|---|
| `--process` | process corners of cornerMOSlv.lib to study; default tt |
| `--bench` | print only the figures, as `name = value`, for the signoff bench |
| `--workers`, `--build` | as for `characterize` |

A kit file missing or a `--build` folder that cannot be written is refused as for `characterize`, before any run. Each process gives `build/device/<process>.json` with the extracted thresholds, mobilities, fitted laws and ZTC points, and the figures that the signoff rows hold. A length whose fitted law misses a check temperature is left out of that law and printed as a `plan:device:...` row for `signoff/pending`, with exit status 3. `make device-report` runs tt, ss and ff and writes `reports/device.md` and its plots through `python -m iptherm.devreport`.

### Crossover study

    python -m iptherm.cli crossover --process tt ss ff [--cells sg13g2_inv_1 ...] [--map]

| option | meaning |
|---|---|
| `--process` | process corners to study; default tt |
| `--cells` | cells to study; default the specification's seven |
| `--map` | also the crossover of sg13g2_inv_1 by sweep at every point of the kit's 7 by 7 grid |
| `--bench` | print only the figures, as `name = value`, for the signoff bench |
| `--workers`, `--build` | as for `characterize` |

Each arc is taken with the side state that is slowest at typ_1p20V_25C, at 0.0966 ns and the cell's third load index of the kit. The study finds where f(V) = d(V, 125 C) - d(V, -40 C) changes sign for the rise delay, the fall delay and their mean, by bisection and by a 10 mV sweep from 0.6 to 1.65 V, and writes `build/crossover/<process>.json`. A cell's crossover is that of its slowest arc. `python bench/crossover.py` times the study at tt on two cores, from an empty cache and from the cache, into "Crossover study" in `reports/bench.md`. A cell whose crossover the two methods do not both find is printed as an unmet row of `iptherm:spec:crossover_cells` for `signoff/pending`, with exit status 3. Any failed run fails the study with its deck named, and exit status 1.

### Analytic comparison

    python -m iptherm.cli analytic --process tt [--bench]

The comparison fits the inverter delay of equations 7 to 9 of "Performance variations in digital CMOS circuit technologies due to temperature" (section II) to sg13g2_inv_1, with one factor C_L/k per edge. kn, kp, Vtn(T) and Vtp(T) come from `build/device/<process>.json` at the widths and length that the kit's netlist gives the inverter, so the device study must run first. The delays are simulated at the crossover study's reference point from 0.8 to 1.5 V in 50 mV steps and at -40, 25 and 125 C. The result, with the errors, the implied C_L and the crossover of the fitted equations beside the simulated one, goes to `build/analytic/<process>.json`. A missing or damaged device result is refused in one line with exit status 1. `make analytic-report` writes `reports/analytic.md` and its plot through `python -m iptherm.anreport`.

### Timing flow

    python -m iptherm.timing [--libs LIB ...] [--multi LIB ...]

Yosys maps each design of `designs/` with every library written (`lib/` and `build/lib`, the `_k` libraries among them), and OpenSTA times the netlists at that library's corner, writes their SDF with six digits and reads it back in a second session. One more OpenSTA session loads the twelve libraries of `lib/` with `define_corners`, on netlists mapped with only the cells that every library holds, and its log names any cell excluded. The Tcl and Yosys scripts are in `flow/`, and the results go to `build/timing` (`summary.json`, the mapped netlists, reports, SDF and logs of each library).

| design | cells it reaches |
|---|---|
| `adder.v`, eight-bit ripple carry | inv_1, nand2_2, o21ai_1 and xnor2_1, chosen by abc |
| `comparator.v`, four bits with parity and a selected output | a22oi_1 and mux2_1 besides those, chosen by abc |
| `select.v`, two 16-bit words | mux2_1 and buf_8, instantiated, because abc rarely picks them; the buf_8 drives all sixteen S pins |

A library fails when it has an input without a timing arc (checked before any tool runs), when a tool exits non-zero or prints a warning or error that is not on the flow's known list, when a design leaves a cell unmapped or no design uses one of its cells, when any input to output pair moves by more than 1 ps on SDF read-back, or when a worst path or one of its stages differs by more than 1% from the Liberty tables at the slews and loads that the report prints. Where the kit ships the corner, the same netlists are timed with the kit's library beside ours. With `--bench` the command prints the figures of the `timing` bench of `signoff run`, and `make timing-report` writes `reports/timing.md`.

### Path replay

    python -m iptherm.cli replay [--libs LIB ...] [--new-corners] [--designs NAME ...] [--netlists FOLDER] [--bench]

Each design is mapped and timed with every library of `build/lib` (or those given), and the longest and the shortest path that OpenSTA reports are built again in ngspice from the kit's subcircuits, ports in `.subckt` order. The start input gets a ramp at the input transition, full swing over the slew times CornerRun's ramp per slew, and every side input of a cell on the path is tied to a level that sensitises it. The levels come from an input vector of the design that holds as many cells as it can in a sensitising state, the slowest such states for a longest path and the fastest for a shortest. OpenSTA times the same path again with those side inputs held by `set_case_analysis`, on a copy of the library whose pins with `when` groups keep only those, so that both take the same arcs. Each cell input on the path is a transistor instance, every other fanout pin of a net on the path is a capacitor at the library's rise or fall capacitance for the net's edge, and the output carries the STA load. The delay runs from the start input's threshold crossing to the end's, for the edge that OpenSTA reports, and its error against OpenSTA must stay within 10%. A second deck puts the real fanout cells on the path nets, held at the levels that the same vector gives after the edge, and its error is reported beside it without gating.

The decks, reports and `summary.json` go to `build/replay`, and the runs go through the engine's cache, so `signoff run` takes the replay of `make all` from `build/cache`. `--new-corners` adds the committed libraries of the six corners that the kit does not ship, as `make timing-report` does. `--netlists` replays netlists mapped already, in place of Yosys. A path that cannot be laid onto its netlist, a reported load that the library's pin capacitances do not sum to within 0.001 fF, an ngspice run that fails or an output that never crosses fails the command, with the deck named.

### k factors

    python -m iptherm.cli kfactor --corner typ_1p20V_25C [--cells ...] [--rungs-from LIB] [--lib FOLDER]
    python -m iptherm.cli kfactor --gate LIB ... [--bench]

OpenSTA derates every table of a cell by (1 + k_volt dV)(1 + k_temp dT) from the library's nominal supply and temperature when the cell names a `scaling_factors` group and the instance's operating conditions differ from nominal (`set_pvt`, `set_operating_conditions`). A fit runs every side state of every cell at one of the three process nominals (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C) and at the offsets of two ladders, temperature 1.25, 2.5, 5, 10, 20 and 40 C and supply 0.3125, 0.625, 1.25, 2.5, 5 and 10%, on the odd and even index points of the kit's 7 by 7 grid. The run at nominal also takes the gate's points on the nominal library's grids. At slow_1p08V_125C and fast_1p32V_m40C the temperature ladder runs towards the inside of -40 to 125 C only.

| step | rule |
|---|---|
| fit | per rung, cell and table, the k that minimises the worst error over the odd index points, every timing group and both offsets; the error is normalised to 5% or 2 ps of the direct run |
| range | the widest temperature rung, then the widest supply rung, at which for every cell and table the nominal table's own error at the gate's points and the errors of the two fits at the even index points sum to at most the bound; a cell over it at the smallest pair leaves first |
| library | `iptherm_sg13g2_CORNER_k.lib`: the nominal library's tables, a `scaling_factors` group per cell with the factors of the chosen rungs, and operating_conditions at the corners of the range beside the nominal one, which stays the default |
| checks | every k read back equals the fit; OpenSTA's `report_dcalc` under `set_pvt` at 0.9 V and 125 C equals the rule within 0.1% |
| gate | at the corners of the range, every timing table derated by the rule against direct runs at the kit's even index points and at the centres of the library's own grid cells in the first and the last interval of each axis and in the interval above each even index point, in every combination, within 5% or 2 ps |
| mapping | Yosys maps the designs of the timing flow with the library alone |

A cell that misses the range or the gate is left out of the `_k` library whole, because OpenSTA derates a cell without k factors by 1 without a word, and it is printed as a row `iptherm-k:liberty:CELL/CORNER/present` for `signoff/pending` with its error, with exit status 3. A library that Yosys cannot map once cells have left is not written, and stands as `iptherm-k:liberty:CORNER/present` with the first problem that Yosys reported. Power, capacitance and leakage carry no k factors. `make kfactors` fits the three nominals on the whole ladders from the committed nominal libraries into `lib/`, and `make kfactor-report` writes `reports/kfactors.md`. CI fits typ_1p20V_25C afresh at the committed library's rungs (`--rungs-from`) from the fresh nominal of `build/lib`, and `signoff run signoff/iptherm-k.toml` holds the committed library to it by `[[rebuilt]]` and runs the gate on all three committed `_k` libraries (`--gate`). The records go to `build/kfactor/<corner>.json`.

At the release run (`make kfactors` at commit 7ea808e, `reports/kfactors.md`) the range is 2.5 C and 0.3125% at typ_1p20V_25C, 2.5 C and 0.625% at slow_1p08V_125C, and 1.25 C and 0.3125% at fast_1p32V_m40C, each set by nand2_2. The nominal tables' own error at the gate's points takes 0.18 to 0.86 of the bound per cell, and leaves little room for the k rule. At fast_1p32V_m40C o21ai_1 misses even the smallest pair (1.25 of the bound, 0.56 of it between grid points), so that library holds six cells. The worst gate items are 0.81, 0.87 and 0.77 of the bound.

### Derating study

    python -m iptherm.cli derating [--record build/crossover/tt.json]

The study sets the two practices by which tools reach a corner without a library against our own re-characterisation there. Each `_k` library is derated by OpenSTA's rule to every other locked corner of its process (nine pairs). The tables of typ_1p20V_25C and typ_1p50V_25C are interpolated linearly in supply at 1.35 V against `lib/study/iptherm_sg13g2_typ_1p35V_25C.lib`, a study corner that no signoff row locks (`make study-corner`). Both are compared at the kit's 7 by 7 index points, which are grid points of every library of ours. The direction of temperature is judged per arc of the crossover study at 0.9, 1.2 and 1.5 V, and the worst max path of each design is timed by OpenSTA on the `_k` library under `set_pvt` and on the committed library of each target. The study runs in the release run (`make derating-report`), and the `derating` bench of `signoff/iptherm-k.toml` prints its figures from `reports/derating/figures.json` once the sha256 of every library that it read matches.

| figure (`make derating-report` at commit ff98965, `reports/derating.md`) | value |
|---|---|
| k derating, worst error over the nine pairs | 2758% (fast_1p32V_m40C to fast_1p65V_m40C, nand2_2 cell_rise at 1.263 ns and 1 fF) |
| k derating within the same supply, typ_1p20V_25C to typ_1p20V_m40C | worst 19.2%, 66.5 to 85.7% of points within 5% or 2 ps per cell |
| interpolation in supply at 1.35 V | worst 17.5%; 90 to 98% of each cell's points, and at least 74.5% of any one table's, within 5% or 2 ps |
| direction of temperature wrong | 96 of 144 arc, supply and slope entries: none at 0.9 V, every one at 1.2 and 1.5 V |
| worst max path under `set_pvt` | -73.0% (adder at fast_1p65V_m40C), 27 paths |

Every k_temp of cell_rise and cell_fall fitted at typ_1p20V_25C is negative. At 1.2 V, a little above the crossover, one table holds points of both slopes: inv_1 cell_rise at 1 fF falls with temperature and at 0.3 pF rises, and the minimax k lands on the falling side. Derating therefore makes every arc faster when hot at every supply, while our runs at the crossover study's reference points show the cells slow down when hot above their crossover, which lies between 0.96 and 1.11 V for every arc and slope. Interpolation between the shipped supplies holds far better than k derating across the kit's range.

The result cache in `build/cache` is keyed by deck hash and holds derived data only. Entries are written through a temporary file and renamed into place. An entry that cannot be read is named on stderr and run again.

## Layout

| path | contents |
|---|---|
| iptherm/kit.py | kit paths, corners, header conventions, load grids, LEF areas |
| iptherm/decks/ | SPICE deck templates |
| iptherm/engine.py | rendering, cache key, worker pool, ngspice runs |
| iptherm/raw.py, measure.py | raw reader and waveform measurement |
| iptherm/cells.py | ports, truth table, function, side states |
| iptherm/nldm.py, characterize.py | interpolation, grid refinement, the corner run |
| iptherm/liberty.py, libread.py | Liberty writer and reader |
| iptherm/powerbench.py | capacitance, leakage and energy against direct runs, a signoff bench |
| iptherm/device.py, devreport.py | device study (threshold, mobility, ZTC) and its report |
| iptherm/crossover.py | crossover study: reference states, bisection, sweep, the map |
| iptherm/analytic.py, anreport.py | equations 7 to 9 fitted to sg13g2_inv_1, and their report |
| iptherm/reporting.py | what the reports share: reading a result, tables, plots, the run line |
| iptherm/pending.py | the rules of the pending list |
| iptherm/timing.py, timingreport.py | the timing flow's job control and checks, and its report |
| iptherm/replay.py | the worst paths of every design replayed in ngspice |
| iptherm/kfit.py, kfactor.py, klib.py, kreport.py | the k factor fit and range, its runs and gate, the `_k` Liberty writer and OpenSTA check, and the report |
| iptherm/derating.py, derpaths.py, derreport.py | the derating study's library comparisons, its paths under `set_pvt`, and its report and bench |
| designs/, flow/ | Verilog designs, and the Yosys and OpenSTA Tcl of the timing flow and the replay |
| bench/ | benchmark of the characterisation, the timed CI run, and the deck offset against signoff |
| reports/ | committed reports, each naming its run |
| doc/ | method notes and the design review table |

## Make targets

| target | does |
|---|---|
| `setup` | `.venv` with the dependencies |
| `all` | the main job: `libs`, then `device`, `crossover` and the typ_1p20V_25C k factors, then the timing flow and the path replay |
| `libs` | every cell and corner built so far |
| `device` | the device study at tt |
| `crossover` | the crossover study at tt |
| `crossover-report` | the crossover study at tt with the inv_1 map, at ss and ff, and `reports/crossover.md` |
| `device-report` | the device study at tt, ss and ff, and `reports/device.md` |
| `analytic-report` | the device study and the analytic comparison at tt, and `reports/analytic.md` |
| `release` | every cell at every corner into `lib/`, on the Dask scheduler at SCHEDULER where it is given |
| `kfactors` | k factors at the three process nominals on the whole ladders into `lib/*_k.lib`, and `lib/k_misses.json` |
| `kfactor-report` | `reports/kfactors.md` from the records of `kfactors` |
| `study-corner` | the derating study's typ_1p35V_25C into `lib/study` |
| `derating-report` | the crossover study at tt, the derating study on the committed libraries, and `reports/derating.md` |
| `timing` | the timing flow on every library written, into `build/timing` |
| `replay` | the path replay on every library of `build/lib` into `build/replay`, and with `NEW_CORNERS=1` on `lib/` at the six new corners too |
| `timing-report` | `timing` and the replay at the new corners too, then `reports/timing.md` |
| `reference-report` | `reports/reference.md`, error histograms against the kit's tables from the last `signoff run` |
| `test` | unit tests and the second-simulation checks |
| `signoff` | `all`, then `signoff run` |
| `pending` | prints `signoff/pending` and checks its rules |
| `bench` | `bench/run.py`, which rewrites `reports/bench.md` and keeps the sections of the other benches |
| `ci-time` | `bench/ci.py`: `.ci/run` on a fresh clone on two cores, timed by phase into `reports/bench.md` |
