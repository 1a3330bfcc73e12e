# zigringvth

zigringvth infers the pMOS and nMOS threshold shifts (ΔVtp, ΔVtn) of a sky130 die from the frequencies of three ring oscillators, and writes Liberty for the sky130_fd_sc_hd lpflow kapwr clock and isolation cells at the fresh state and at each NBTI ageing state, with a per-arc derate table and OpenSTA derate scripts. Every number comes from ngspice runs that the tool drives itself through libngspice's shared API.

The three rings are built from sky130_fd_sc_hd__lpflow_clkinvkapwr_1. Each has 11 stages, and each stage is loaded by k = 10 base-size inverters. In the pMOS-scaled ring only the stage's pMOS devices are multiplied by m = 30, and in the nMOS-scaled ring only its nMOS device. The geometry study below chose k and m. From the frequencies F0, F1 and F2 the tool forms T0 = 1/(n·F0) and T12 = 1/(n·F1) − 1/(n·F2), and inverts the pair with a committed calibration. The calibration holds nested quadratic fits of T0 and T12 over a 9×9 grid of shifts from −100 mV to +100 mV, once over the whole grid (the single fit) and once over each half of it (the split fit). Newton's method with a uniqueness check solves for the shifts with both. The method follows section 3 of "A transistor threshold measurement method that uses no measuring instrument".

A reading is the pair of gate-series shifts at which the calibrated rings (tt models, 1.8 V, 25 °C, no mismatch) run at the measured frequencies. It is a die's own threshold shift only for a die whose thresholds alone differ from tt, read at 1.8 V and 25 °C. Read the rings at that supply and temperature, because the tool corrects for neither, and a small difference in either already reads as a shift about as large as the specification's 10 mV inversion limit. A die at or part-way to one of the kit's process corners is refused or read as another pair, because those corners also move mobility and saturation velocity, which the rings see and the inversion puts down to thresholds. Local mismatch of the rings' devices is not modelled. On silicon it moves one die's reading by several times the inversion limit, and the derates taken at it by more than the specification's 0.02, because each ring's frequency is set by small devices averaged over only 11 stages. None of the project's benches reads rings at another supply or temperature, at a process offset or with mismatch.

## Set-up

You need Rust (cargo), ngspice 45 with its shared library (libngspice.so in /usr/local/lib, or set NGSPICE_LIB_DIR when you build), Yosys and OpenSTA (`sta`) on PATH, and the sky130A PDK under $PDK_ROOT (default /opt/pdk). Sign-off needs the `signoff` command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off.

The kit's Liberty is read with the liberty-db crate, which is on crates.io under that name.

The error histograms are drawn with the plotters crate, built with its SVG backend only, so they need no font or graphics library.

Two commands do the whole set-up on a fresh machine:

```
cargo run --release -- flow      # the main job on the built-in configuration
bash tests/run.sh                # build, tests, flow and signoff, as CI runs them
```

The flow prints its progress per step and writes its reports under build/reports/. A killed run loses nothing, because every simulation result is cached under build/cache as it lands and the next run reads it back.

## Commands

| command | what it does |
|---|---|
| `zigringvth flow` | shift-method study, ring pilots, the calibration check on the whole grid (or with `--calibration-check sample` on nine grid points), acceptance run, then the Liberty of the fresh and every ageing state with the derates and the derates from ring-inferred shifts, and the Yosys mapping check of the fresh file |
| `zigringvth liberty` | DC logic check and characterisation of the lpflow cells at the fresh and every ageing state, a Liberty file per state, the derate table and two OpenSTA scripts per state (a bound for sign-off and the fitted derates for estimates), and the derate table from the shifts that the rings read at each state, with the derate slopes |
| `zigringvth compare-derates --netlist FILE` | compares the derates from ring-inferred shifts with the direct ones and prints `worst_abs_error`, after checking that the cell's netlist at every state of both tables carries that state's shifts |
| `zigringvth mapping --liberty FILE` | maps tests/cases/isolation.v onto a Liberty file with Yosys and proves the result sequentially equivalent to the source |
| `zigringvth latch-constraints --netlist FILE --corner STATE` | simulates the latch at every setup, hold and pulse width written in the Liberty file of a state (or of `--liberty FILE`) and prints `failures` and `worst_pushout_pct` |
| `zigringvth liberty-report` | writes reports/liberty.md from a signoff run of signoff/lpflow_plain.toml, with the latch tables' changes against the last report (`--previous FILE`, by default the report that it replaces) |
| `zigringvth calibrate` | simulates the ring grid and writes the calibration file named in the configuration |
| `zigringvth accept` | simulates the acceptance states and reads them against the committed calibration; prints `single_worst_dvtp_mv`, `single_worst_dvtn_mv`, `split_worst_dvtp_mv`, `split_worst_dvtn_mv` and `unsolved_states`, and writes its report, a JSON record and two histograms |
| `zigringvth accept --seed N` | the same with the off-grid states drawn from seed N in place of the configuration's, so you can read the monitor on states that entered no fit and chose nothing (the report and the JSON record name the seed) |
| `zigringvth invert --f0 F0 --f1 F1 --f2 F2` | infers (ΔVtp, ΔVtn) in mV from three measured frequencies in Hz, with the single and the split fit |
| `zigringvth inversion-report` | writes reports/inversion.md from a signoff run of signoff/rings.toml, with the planted faults |
| `zigringvth shift-study` | Id–Vg study of `delvto` against a gate-series source |
| `zigringvth convergence` | ring periods at the grid corners for three time steps |
| `zigringvth benchmark` | wall time of the ring grid with one worker and with every core, cell table points per core-second, and the runs, CPU time and constraint differences of the latch's searches by bisection over whole runs and by regula falsi over shorter runs |
| `zigringvth geometry` | the ring geometry study over k and m, the reach maps and the choice of k, m and span, with the inversion error limit that the derate slopes set (`--tolerance FILE`, default build/lib/derates/tolerance.json) |
| `zigringvth geometry-report --results FILE` | writes the geometry report and its figures again from a study record, without simulating (`--tolerance FILE` replaces the record's error limit, and the choice is checked again against it) |

Every simulating command takes `-j N` (default one worker per core), `--config FILE` (default the built-in flows/default.toml), `--build DIR` (default build) and `--no-cache`. A command that writes a report puts it in DIR/reports unless you name the file with `--report FILE`, and `zigringvth geometry` keeps its study record in DIR/geometry/study.json unless you give `--results FILE`.

`zigringvth flow` and `zigringvth liberty` also take `--ageing-a VALUE` (in V/s^(1/6)) and `--ageing-times LIST` (seconds, comma-separated, such as `1e5,1e7,3.15e8`), which replace the `a` and `times` of the configuration's `[ageing]` section. A non-positive a, a negative, zero or repeated time, or a value that is not a number is refused with an error that names the option, before anything is simulated.

Every ageing state must also be one that the rings can read. A state is refused when its ΔVtp is not a finite number, when ΔVtp lies outside the domain of the calibration that the configuration names (the calibrated grid widened by the guard band described below, −102 to +102 mV for the built-in calibration), or when its stress time is above 1e10 s. The error names the option or the `[ageing]` section at fault and gives the limit. The section is checked when the configuration is loaded, so a configuration whose calibration file cannot be read is refused with the file named. The built-in configuration reads its calibration from the current folder when the file is there, and otherwise uses the copy built into the binary. `zigringvth calibrate` writes the calibration and reads no ageing state, so a configuration for a new geometry may name a calibration file that does not exist yet.

`zigringvth invert` gives a die's threshold shifts only under the conditions of a reading in the opening section. It works from any folder, because the committed calibration of the built-in configuration is built into the binary. `--calibration FILE` reads another file, and `--config FILE` reads the calibration that the configuration names. The answer gives both fits and the half that the split fit used:

```
$ zigringvth invert --f0 1.893763e8 --f1 1.390621e8 --f2 2.753963e8
single_dvtp_mv = 28.785
single_dvtn_mv = 0.286
single_starts_outside = 0
split_half = upper
split_dvtp_mv = 29.492
split_dvtn_mv = -0.042
split_starts_outside = 0
```

These are the simulated frequencies of the acceptance state aged 1e7 s (ΔVtp = 29.356 mV, ΔVtn = 0) in reports/inversion.md.

An inversion that cannot be trusted is an error with the frequencies named. The domain of a reading is the calibrated grid widened by a guard band of 2 mV on every outer edge, because a die exactly on an edge can invert a fraction of a millivolt beyond it. The tool refuses a root beyond the guard band (it never extrapolates), and a Newton run that stops beyond it, converged or not, with an error that says the reading lies outside the calibrated domain and names the nearest edge. It also refuses a Newton run from the centre that does not converge in 50 iterations inside the domain, and a reading for which a start from one of the four corners converges inside the domain to a root more than 10 µV from the centre's. A corner start that leaves the domain, stops or converges outside it is not a second root of the calibration, because the fitted surfaces are only defined on the grid, so it does not fail the reading. `invert` prints how many corner starts ended that way (`single_starts_outside`, `split_starts_outside`).

When either fit refuses a reading, `invert` prints the answer of the other fit, if it has one, and exits with an error that gives each refusal on its own line. The split fit needs the single-fit root to choose its half, so a single-fit refusal always comes with a split-fit line saying that no half could be chosen. A Newton run that did not converge is reported with its last iterate, which is not a reading, and with how many of its steps were cut by the step limit of half the domain span. When the limit cut every step, as it does for frequencies far outside the calibration, the last iterate only shows how far the run was allowed to go:

```
$ zigringvth invert --f0 3e8 --f1 1.390621e8 --f2 2.753963e8
error: F0 = 3e8 Hz, F1 = 1.390621e8 Hz, F2 = 2.753963e8 Hz cannot be inverted with the built-in calibration:
single fit: The reading lies outside the calibrated domain: Newton's method did not converge in 50 iterations, and its last iterate ΔVtp = -204.0000 mV, ΔVtn = -108.4220 mV lies beyond the corner ΔVtp = -102.0 mV, ΔVtn = -102.0 mV. All 50 steps were cut by the step limit, so the last iterate is not a reading.
split fit: No half of the split fit can be chosen: the single fit, whose root chooses the half, refused the reading.
```

## Geometry study

`zigringvth geometry` chooses the ring geometry. It simulates the three rings for every k in {10, 20, 30} and m in {30, 40} (flows/geometry.toml) at the nominal voltage of the kit's tt Liberty header, which it reads from the header and never takes from a configuration. The base ring depends on k only, so the study has 15 ring kinds. Each geometry gets its own 9×9 grid over ±100 mV, its own single and split calibration, and the flow's 20 off-grid acceptance states. Every ring kind is also simulated on a wide 9×9 grid over ±250 mV, the reach map.

The contour angle is the angle between the gradients of T0 and T12, each divided by its own function's value, and a grid point is readable where the Jacobian determinant of (T0, T12) has the sign it has at (0, 0) and the angle is at least 20°. Angles and determinants on the simulated grids come from finite differences, not from a fit. The chosen k and m are those of the smallest ring area whose two fits solve every acceptance state and whose worst split-fit error is below the error limit. The limit is the smaller of the specification's 10 mV inversion limit and the inversion error that the derate table tolerates, which the Liberty step measures (see Derates from ring-inferred shifts below) and writes to build/lib/derates/tolerance.json, so the study needs a Liberty step first. The calibrated span of that geometry is then the widest of ±100, ±150, ±200 and ±250 mV whose own 9×9 grid is readable at every point and on which both fits read every acceptance state of that span within the same limit, so the study simulates those span grids too.

The study writes a record of every simulated period (build/geometry/study.json), the six calibrations under build/geometry/calibration/, and its report with an iso-line figure and the angle maps. `zigringvth geometry-report` rebuilds the report from a record and refuses a garbled record, one that lacks a geometry, or one that names no error limit. The study takes about 3,300 ring runs (25 min on 5 workers in the run that reports/geometry.md names) and runs outside CI. `zigringvth geometry-report --tolerance FILE` applies the error limit of a newer derate tolerance file to a record, and refuses it when the record's choice of k and m does not follow the rule under that limit. CI tests the study's fit, split and choice code in tests/geometry.rs without simulating, on the 5×5 sub-grid (every other row and column) of the periods stored in the committed calibration, because the split fit needs 5 rows. The 16 stored points that lie off the sub-grid's lines serve as its acceptance states. The reach and angle code runs on the nine points of the flow's calibration sample, read from the stored periods.

reports/geometry.md gives the figures of the committed run. k = 10 and m = 30 have the smallest area, 3,757 µm², and a worst split-fit error of 0.45 mV, well below the limit, so the flow uses them. No candidate span passes, because 8 of the 81 points of the ±100 mV grid fall below 20°, at fast pMOS and slow nMOS (least 14.7° at (−100, +100) mV). The flow keeps the ±100 mV grid, and signoff/pending lists the miss.

## Calibration

The calibration is a generated file under calibration/, whose header names the command and the run that made it. It holds the simulated periods of its grid (`periods`, in seconds, for the base, pMOS-scaled and nMOS-scaled ring at each of the 81 grid points), the single fit (`[t0]`, `[t12]`) and the split fit (`[split]`), whose halves cover grid rows 0 to 4 and 4 to 8 and share the row ΔVtp = 0 (`row = 4`). The periods are written in the shortest form that reads back to the same number, bit for bit. Every inversion reads the committed file, and a file without the split fit or the period table, or with a period table of the wrong shape, is refused.

`zigringvth flow` checks the committed calibration in one of two ways, selected with `--calibration-check`:

| check | rings simulated | requirement |
|---|---|---|
| `full` (default) | the whole 9×9 grid, 243 ring runs (about 13 min on two cores) | the calibration rebuilt from that grid into build/calibration/ and the committed one invert the grid's own frequencies within 0.1 mV of each other, with either fit |
| `sample` | the four corners, the four edge midpoints and the centre of the grid, 27 ring runs (about 1.5 min on two cores) | every simulated period within 1e-5 of the stored one (relative), and a refit of the stored periods equal to the committed coefficients within 1e-12 of each (relative) |

CI (tests/run.sh) runs the sample check. A change of the models, the decks or the ring rule moves every period, so the sample catches it without the whole grid. The refit runs the same fitting code as `zigringvth calibrate` and catches a period table that does not belong to the coefficients beside it. A failed check names the grid point and ring, or the coefficient, that missed. If you change the rings, the models or the ring rule on purpose, run `zigringvth calibrate` and commit the new file.

The split fit solves only the half that the single-fit root falls in, the upper half for ΔVtp ≥ 0, and there is no second hand-off. A half accepts a root up to one grid step (25 mV) across the shared row, because the fresh die sits on that row and the upper half's fit puts it at ΔVtp = −0.077 mV. `zigringvth calibrate` prints the largest gap between the halves along the shared row, and reports/inversion.md gives it too.

## How shifts are applied

A shift is applied by a voltage source in series with each gate: the internal pMOS gate is the external gate plus ΔVtp, and the internal nMOS gate is the external gate minus ΔVtn. The Id–Vg study in reports/shift_method.md shows that this source moves the constant-current and maximum-gm thresholds by the applied shift, and compares it with BSIM4 `delvto`. Note that the sky130 models already set a `delvto` inside each device subcircuit, so a `delvto` shift must be added to the kit's value and never written over it.

Device multipliers are written on the device lines of derived cells, never on an instance of a kit cell. ngspice 45 ignores `m=` on an instance of a cell whose devices are themselves subcircuits, so a load written that way would count as one inverter whatever k is.

## Ring frequency

The frequency is taken from rising crossings of vdd/2 at one stage output, received through libngspice's data callback and interpolated between accepted time points. The first 3 periods are discarded and the next 10 are averaged. The run is accepted when those 10 periods spread by less than 5e-4 of their mean, and otherwise extended period by period up to 40 periods, after which it fails with the state named. The maximum time step is 1/500 of the ring kind's fresh period. reports/ring_convergence.md gives the study at the grid corners that supports these numbers.

## Workers and cache

The flow starts one `zigringvth worker` process per core, each with its own libngspice, `set num_threads=1` and its own folder under build/run/. A worker loads a deck once and changes only the shift sources with `alter` between runs. Results are cached under build/cache by a SHA-256 of the deck, the alter commands, the measurement request, the contents of every included model file, the ngspice version, the tool version and the measurement code. The measurement code is a digest of src/sim/period.rs, edge.rs, probe.rs, job.rs, waveform.rs and session.rs that build.rs takes at build time. If you change any of these files, every result is simulated again, in your tree and in the copies that signoff makes for its faults. Entries are written to a temporary file and renamed, and a damaged entry is simulated again. Results do not depend on the worker count, which a test checks with one worker against two.

ngspice 45 can end a transient with "Timestep too small" when its steps land a few yoctoseconds short of a breakpoint or of the stop time, with the circuit itself well behaved. A slightly different step or breakpoint avoids it. A transient that fails this way is run once more with its largest step 3 % shorter, and a second failure fails the job.

When ngspice asks to exit during a job (a fatal error, or `quit`), that job fails with the exit request and ngspice's error lines, and the batch stops. The worker then ends, because ngspice cannot recover in that process, and the next batch starts new workers.

Every report and generated file names the run that made it in one line: the command, the tool version, the commit, the ngspice version, the worker count and the UTC date. The commit is the `git describe --always --dirty --abbrev=7` of the tree when the binary was built, so a binary built from uncommitted changes says `-dirty`, and one built outside a git checkout says so instead of naming a commit.

## Characterisation and Liberty

`zigringvth liberty` (step 5 of the flow) writes build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib for six cells, and then one file for each ageing state (see Ageing states below):

| cell | arcs | notes |
|---|---|---|
| lpflow_clkinvkapwr_1 | A→Y | KAPWR is backup_power and powers Y |
| lpflow_clkbufkapwr_2 | A→X | KAPWR is backup_power |
| lpflow_isobufsrc_4 | A→X, SLEEP→X | X = A & !SLEEP, is_isolation_cell, SLEEP is the enable pin |
| lpflow_inputiso0p_1 | A→X, SLEEP→X | X = !SLEEP & A, is_isolation_cell |
| lpflow_inputisolatch_1 | D→Q, SLEEP_B→Q, setup and hold of D to the falling SLEEP_B, SLEEP_B pulse width | latch, enable SLEEP_B, is_isolation_cell |
| lpflow_lsbuf_lh_isowell_4 | A→X | A swings to LOWLVPWR, X to VPWR; level-shifter attributes |

The kit's tt Liberty is read for its header (units, thresholds, slew derate, voltage_map, operating conditions and nominal values), for each cell's pins, pg_pins, functions and isolation or level-shifter attributes, and for the index grids of each cell's own delay tables. No table value is taken from it. The cells and the netlist source of each are listed in the `[liberty]` section of flows/default.toml.

Each cell netlist is written to build/tt/CELL.spice, and that file is both what the tool characterises and what signoff simulates. Before any table, the netlist is checked at DC through every input state against the cell's function, and a cell whose output is not within 10 % of a rail is refused with the failing state. The kit's plain SPICE of lpflow_lsbuf_lh_isowell_4 fails this check: its output nMOS stack ends on net a_424_82#, which never reaches VGND, so X sits at 0.43 V with A low. The kit's CDL connects that stack to VGND, so the plain netlist of this cell is taken from the CDL. Its M devices become calls of the kit's fet subcircuits with w, l and m kept, and the CDL's layout parameters (mult, sa, sb, sd, topography, area, perim) are dropped, as the kit's SPICE has none of them.

Every table point is two transients of decks/cell_arc.sp, one for each input edge. The input is a straight ramp whose 20 to 80 % time is the slew (the kit header's driver waveform and thresholds), the side inputs are held at the one state that lets the arc switch, and the output drives a capacitor. A worker loads each arc's deck once and changes only the pulse source and the load with `alter`. Each transient starts from the DC solution at the rail the input leaves, and the data callback ends it once the ramp is over and the output is within 2 % of its new rail. The point that gives the pin capacitance runs to its full settling time instead, because inner nodes still draw charge through the input after the output has settled. An output that does not start within 10 % of its rail, or has not settled by 1 ns + 1.5 ramps + 25 ns/pF × load after the ramp, is an error. Delays are taken at 50 % and slews from 20 to 80 %, as the header gives.

The points at the arc's fastest input slew run first, with a step of at most 2 ps (a tenth of the ramp when that is shorter), because a fast output edge after a slow input ramp reads up to 2 ps slow at a 10 ps step. Their output slews then set the step of every other point of the same or a larger load: a fifteenth of the faster of the input ramp and the output slew of the edge that the transient drives, never under the 2 ps rule. reports/benchmark.md compares every point of one arc with the 2 ps-step values of one transient over the whole settling time, and the benchmark fails when any value differs by more than 0.5 % or 0.2 ps.

Each arc starts from the kit cell's own index grid. The midpoint of every grid edge and the centre of every grid cell are then simulated too, and wherever the bilinear interpolation that OpenSTA uses misses that simulation by more than 3.5 % or 1.4 ps, whichever is larger, the interval is split and the new points are simulated. This repeats until no point misses, or up to 25 points on an axis or 4 rounds. The bound is tighter than signoff's 5 % or 2 ps, so that the step rule and the small differences between the characteriser's decks and signoff's fit inside signoff's bound. reports/liberty.md gives each arc's kit grid and written grid. Pin capacitance is the charge drawn through the input over its swing, rising and falling, at the middle slew and the smallest load of the kit grid. A test in tests/cells.rs simulates every input pin again in a separate `ngspice -b` run on build/tt/CELL.spice and integrates the input source's current with `.meas tran ... INTEG`. Each written rise_capacitance and fall_capacitance must agree with that run within 2 %.

### The isolation latch

lpflow_inputisolatch_1 is a latch that is open while SLEEP_B is high and holds D while it is low. It is written with the kit cell's latch group (`latch ("IQ","IQ_N")`, data_in D, enable SLEEP_B), Q's function IQ, SLEEP_B as a clock pin and the isolation enable pin, and D as the isolation data pin.

| arc | timing_type | how it is simulated |
|---|---|---|
| D→Q | combinational, positive_unate | as a combinational arc of decks/cell_arc.sp with SLEEP_B held high |
| SLEEP_B→Q | rising_edge, non_unate | decks/latch.sp in two runs: the latch stores 0, D rises while it is closed and SLEEP_B opens it (cell_rise), then the same with 1 and a falling D (cell_fall); each run ends once Q is within 2 % of its new rail and the storage node within 2 % of a rail; stepped as the table points are, by the pilot at the fastest SLEEP_B slew |
| D to SLEEP_B | setup_falling, hold_falling | rise_constraint and fall_constraint on the kit cell's 3×3 grid, index_1 the SLEEP_B slew and index_2 the D slew |
| SLEEP_B | min_pulse_width | rise_constraint over the kit cell's three SLEEP_B slews |

The DC logic check runs the open latch at DC (SLEEP_B high, Q = D) and the two stored states by a transient in which the latch stores a value and D then moves the other way, because a closed latch has two DC solutions. In decks/latch.sp D and SLEEP_B are piecewise-linear sources that each run reloads with `alter`, so one deck serves every sequence.

Setup and hold are signed offsets between the 50 % crossings of D and of the falling SLEEP_B, and either may be negative. Both are defined by what Q does, not by the point at which the latch stops working, because a latch closed near its balance point resolves slowly and the D→Q delay in the table would no longer hold. Q's settling time runs from the input's 50 % crossing until Q enters, and then stays within, 10 % of the new rail.

| constraint | sequence | rule |
|---|---|---|
| setup | the latch is open from the start, D moves before SLEEP_B falls, and D moves back once the latch has closed | the latest D arrival at which Q's D→Q delay and its settling time are each at most 10 % above their values with D settled long before |
| hold | D moves after SLEEP_B falls | the earliest D change at which Q stays within 10 % of the swing of the stored rail |
| pulse width | D moves while the latch is closed, SLEEP_B opens for one pulse, and D moves back once it has closed | the shortest pulse, between SLEEP_B's 50 % crossings, after which Q's SLEEP_B→Q delay and its settling time are each at most 10 % above their values for a wide pulse |

The settling time matters because a latch that closes on its data lets Q cross 50 % through the still-open path and only then resolves. At SLEEP_B and D slews of 0.01 ns the setup of a falling D was once written at 172.6 ps, by a rule that read the 50 % delay alone. In the whole-length second simulation of tests/cells.rs (run at commit 01dd771), D arriving 172.1 ps before SLEEP_B falls still gives a 50 % delay 1.1 % early, but Q never settles at the new rail, because the value is lost. The setup written now is 179.5 ps, where Q settles 3.8 % later than with D settled long before, and with D 2 ps later it settles 21.7 % later. The SLEEP_B→Q delay plays no part in setup, because with D settled long before, Q has switched before SLEEP_B falls.

Each constraint is searched over a window of ±(D ramp + SLEEP_B ramp + 1 ns), ramps being full-swing driver ramps (slew / 0.6). The runs start with their first ramp, and D's return in a setup run takes the fastest data ramp of the grid, because it only shows that the latch holds. Every search aims at 9.5 %, half a point inside the rule's 10 %, so that the bench below, which measures with code of its own, judges the written values at the rule itself. A run's margin is its figure less 9.5 %: the larger of the two push-outs (setup, pulse width), or Q's largest excursion from its stored rail in percent of the swing (hold). A figure above 20 %, and a run in which Q never switches or never settles, count as 20 %, because beyond twice the rule a figure says nothing of how far the edge is.

The bracket narrows on that margin by regula falsi in its Illinois form until it is 1 ps wide, and its passing end is written. Where the secant would land within 1 ps of an end, the run goes 1 ps inside that end, which closes a smooth bracket at once. Once a run neither halves the bracket nor halves the margin of the end it replaces, bisection finishes the search, because the hold margin jumps where Q is lost. A secant that lands at the root of a smooth margin can leave most of the bracket on the other side, but its margin is then near zero, so the margin test keeps it. src/charz/search.rs has the search and its tests on made-up margins.

Each search run ends through the data callback once the last move of D and SLEEP_B is over, the reference run's settling time and its 10 % allowance have passed, and Q and the storage node (the gate of Q's output stage) are within 2 % of a rail. A run must not end at the last move, because a passing hold run never moves Q and the disturbance reaches Q only after the D→Q delay, which at the fastest slews outlasts both ramps. Up to its end every run keeps the fine step, a tenth of its fastest ramp and at most 2 ps, because a 10 ps step missed a hold run's disturbance peak by enough to move the written hold past its rule. A run whose latch has not settled by the sequence's stop time (1 ns + 1.5 ramps + 25 ns/pF × load after the last move) is an error that names the point. The reference of setup and hold is the setup with D settled long before (the setup window's passing end), and that of the pulse width the widest pulse of its window. Each is run once at its whole length and shared by the searches that need it, in an aged state's narrow window too.

A window whose passing end fails, or whose failing end already passes, is an error that names the point, and no value is written for it. The pulse-width window starts at the narrowest pulse that still reaches both rails, one SLEEP_B ramp wide, because a narrower pulse is no longer a full driver waveform. Where that pulse already passes, it is the written width (at SLEEP_B slews of 0.5 and 1.5 ns). The written width is the greater of the two Q edges'. All searches run at the smallest load of the kit's Q tables, and all 42 of them step together, so each step is one batch for the workers. reports/benchmark.md compares the 42 constraints with those of bisection over runs at their whole length, and the benchmark fails when any differs by more than 1 ps. In its run at commit 01dd771 the fast search took 568 runs at 0.168 CPU seconds a run and bisection over whole runs 574 at 0.240, and no constraint differed by more than 0.69 ps. The regula falsi saves few runs, because most margins jump where Q is lost, so the shorter runs give nearly all of the gain.

`zigringvth latch-constraints --netlist FILE` is the bench that holds the written values to their rules. It reads the setup, hold and pulse-width tables from the written Liberty file, never from the characteriser, and simulates the latch at every written point (both D edges of setup and hold, both Q edges of the pulse width, 42 points) and at each reference, every sequence over its whole length. It takes Q's 50 % crossing and settling time, and a hold's excursion, from the waveforms with code of its own (src/liberty/latch_measure.rs), never with the characteriser's probes or judge, and judges each point at the rule's 10 % without a tolerance. It prints `failures` and `worst_pushout_pct`, the larger of the two push-outs at the worst setup or pulse-width point, and its report gives each point's delay push-out and settling push-out. signoff runs it with the netlist that it simulates, and a spec row holds `failures` at 0.

An arc that still misses after the last round is left out of the file, and a cell with no arc left is left out whole, which needs its own row beside the rows of its arcs. The step then reads signoff/pending and fails unless each left-out part stands in it, under the key that `signoff help models` gives, with its worst miss in the reason exactly as the step prints it (for example `15.00 % (30.00 ps)`).

| part | key in signoff/pending |
|---|---|
| cell | `lpflow_plain:liberty:CELL/STATE/present` |
| arc | `liberty:CELL/STATE/A-X` |

STATE is the state the file was written for, tt for the fresh one or the state's name (age_1e7s).

The arc key carries no configuration name, because signoff only notes a missing arc in a models library and a row under `lpflow_plain` would have nothing failing under it. When a row is missing or lacks the figure, the error names the key and gives the whole row to add. A missing or garbled signoff/pending fails the step even when nothing is left out. The step reads signoff/pending and signoff/derates.limits.toml before it simulates anything, so run it from the project's root.

The written file carries the kit header's values, pg_pin groups with the kit's pg_types, related_power_pin and related_ground_pin on every signal pin, function, power_down_function, area, cell_footprint, the isolation and level-shifter attributes, pin capacitances and the NLDM tables cell_rise, cell_fall, rise_transition and fall_transition with timing_sense. A JSON record beside it gives the DC states, the grids, the between-point errors, the capacitances and the latch tables with the figure each point was searched to.

A latch cell also carries the kit's latch group. Its data pin holds a setup_falling and a hold_falling group related to the enable, each with a rise_constraint and a fall_constraint over the enable slew (index_1) and the data slew (index_2), and its enable pin holds a min_pulse_width group whose rise_constraint runs over the enable slew only. Constraint values are signed offsets in ns, so a negative hold is written as it is. Delay tables use the templates zr_delay_RxC and constraint tables zr_constraint_RxC or zr_constraint_N. The writer fails when the tables and the kit's latch group name different pins, or when either is there without the other. `liberty::constraints::read_latch` reads the written latch back from a Liberty file for a bench that must judge the written values. A missing file, cell, latch group, timing group or table fails that read, as does a garbled table or two timing groups with one related pin and type.

The flow then maps tests/cases/isolation.v (an AND with a sleep input, a buffer, an inverter and a latch that holds the data while asleep) onto the written file with tcl/map_isolation.tcl. Yosys's dfflibmap places the latch on the file's latch cell, lpflow_inputisolatch_1, with an inverter on its SLEEP_B enable, and abc maps the logic. The cell names, level shifters and latch cells of the file are read with liberty-db, and a file that liberty-db can't read, that defines a cell twice or that has text after its library group fails the check. The check also fails unless the mapped netlist uses only cells of that file, holds one latch cell of the file for each latch that synthesis found, and Yosys proves it equivalent to the source. A file without a latch cell fails in dfflibmap. Level shifters are kept out of the mapping.

In the proof each cell behaves as the kit's functional Verilog says and never as the Liberty under test says, so a wrong function or latch group in the file is caught. The kit's latch model instantiates the UDP sky130_fd_sc_hd__udp_dlatch$lP, which Yosys cannot read, so tests/cases/udp_dlatch_lp.v stands in for it under the same name and port order. Because of the latch the proof is sequential. async2sync turns each latch into a register and a multiplexer, and `sat -tempinduct` proves the miter of source and netlist with both sides starting from zero. A counterexample in the base case fails the check with its signal table, and so does an induction that has not closed after 4 steps.

### Ageing states

The NBTI ageing of a die is modelled as ΔVtp(t) = a·t^(1/6) with ΔVtn = 0. The coefficient a and the stress times come from the `[ageing]` section of the configuration (a = 2 mV/s^(1/6) at 1e5, 1e7 and 3.15e8 s in flows/default.toml) or from the command-line options above. Each state is named by its stress time (age_1e5s, age_1e7s, age_3p15e8s), and the fresh state (t = 0) is always made.

For each state, the netlist of each cell is written to build/STATE/CELL.spice. It is the plain netlist of the fresh state (the kit's SPICE, or the CDL for the level shifter) with a voltage source in series with the gate of every pMOS, so that the internal gate is the external gate plus ΔVtp, as in the rings. An nMOS gets a source (internal gate = external gate − ΔVtn) only when ΔVtn is not zero. The subcircuit keeps its name and ports, and every device keeps its name and line apart from the gate node. The header comment gives the state and both shifts. The fresh netlist has no sources and is written as before, so its cached results stay valid.

Note that the shift is applied to every pMOS of a cell at once. In silicon a pMOS that is under stress for a smaller share of the time ages less, but duty-cycle-dependent ageing is not modelled, so every pMOS of a cell gets the full ΔVtp of its state.

Each state gets a Liberty file of its own, build/lib/aged/sky130_fd_sc_hd_lpflow__tt_025C_1v80__STATE.lib, with the library name sky130_fd_sc_hd_lpflow__tt_025C_1v80__STATE and a comment that gives a, t and both shifts. Its tables start from the fresh file's written grid, not the kit's, and are refined again to 3.5 % or 1.4 ps wherever the aged table misses between points, so an aged file can carry more points than the fresh one. The latch's aged setup and hold searches start from the fresh constraint with a window of ±0.1 ns around it (the pulse-width searches keep their whole window). A narrow window must still bracket the rule's edge, and one that does not is an error that names the point, never a value.

No file is written until every state is characterised and the derate table, both scripts of every state and the check of signoff/pending have been computed. The step then writes build/lib anew and swaps it for the old folder, so a step that fails leaves the earlier run's files as they were, and no library or script of a state that the configuration no longer names is left behind. The folder holds each library with its JSON record, a one-cell excerpt of each library's first cell under build/lib/samples/ (the committed copies under reports/ must equal them, signoff's `rebuilt` check), and the derate table and scripts under build/lib/derates/.

The derate of an arc at a state is one number for each output edge, the least-squares ratio Σ(aged·fresh)/Σ(fresh²) of its aged to its fresh delay. It is taken over the fresh table's points whose fresh delay is at least 10 % of the input slew and at least 5 ps (the floor), because below that the delay is a small difference of two edges and can turn negative once aged. The aged tables themselves keep every point. The table goes to build/lib/derates/derates.csv with one row per state, cell, arc and edge, giving the derate, the least and greatest per-point ratio above the floor and the number of points used. An arc with no point above the floor, a fresh point that the aged grid lacks, or an arc missing from an aged file is an error that names it. The flow also writes build/reports/derates.md, whose committed copy is reports/derates.md.

Two OpenSTA scripts are written for each state. Each lets you time a design at that state with the fresh library:

```
read_liberty build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib
source build/lib/derates/derate_age_3p15e8s.tcl
```

| script | -late and -early of a library cell and input edge | use |
|---|---|---|
| derate_STATE.tcl | the greatest and the least aged/fresh ratio of any table point above the floor, over the cell's arcs | sign-off |
| derate_STATE_fitted.tcl | the greatest and the least least-squares derate of the cell's arcs | estimates only |

A least-squares derate is an average, so the fitted script times some points early for setup and late for hold, and its header says that it is not for sign-off. The bound holds at every table point above the floor. A scalar cannot bound a delay that changes sign, so the points below the floor are not bounded, and the report gives each script's error there in ps. OpenSTA keys `-rise` and `-fall` of a cell delay derate on the arc's input edge, so each output edge's value is placed on the input edge that causes it (the same edge for a positive-unate arc, the other for a negative-unate one, both for a non-unate one). Arcs of one cell that share an input edge therefore share a value, and the bounding script's header lists each arc's own pessimism. Sourcing one script after the other replaces the first one's values. OpenSTA warns about a derate above 2.0, so the step refuses such a value and names the cell.

reports/derates.md gives, per state, the bound's greatest pessimism and the fitted script's greatest optimism against the aged tables above the floor, in percent of the aged delay, and both scripts' largest error below it, with the arc and table point of each. Before the new files replace the old ones, the step also times a chain of six clkinvkapwr_1 at a 1.0 ns input slew and 0.05 pF in OpenSTA, with each aged library and with the fresh library and each script, and the report gives each script's latest and earliest arrival against the aged library's. The tests hold the written files to these rules with code of their own. tests/derate_bounds.rs reads the fresh and aged Liberty and both scripts, checks every point above the floor against `-early` and `-late` (and that the check fails with the two swapped), and recomputes each arc's error below the floor against the report. tests/sta.rs reads the fresh library with every script in `sta` and fails on any warning, and times the same chain with a netlist and commands of its own. The bound's late arrival must not be earlier than the aged library's, nor its early arrival later, and the report's chain figures must agree with the test's own to their printed digits.

### Derates from ring-inferred shifts

A user will know a die's shifts only from its rings, so the Liberty step also builds the derate table from the shifts that the rings report. The specification's 0.02 between these derates and the direct ones is checked here only for rings without mismatch read at the calibration's conditions (see the opening section). It simulates the three rings at every ageing state (the acceptance run has already cached them) and reads them with both fits against the committed calibration. The split fit's shifts are the inferred state, and a state that the split fit cannot read is an error. The cells are characterised again at each inferred state, with gate-series sources on the pMOS and, because an inferred ΔVtn is small but not zero, on the nMOS devices (build/STATE_inferred/CELL.spice). Every written arc is simulated on exactly the grid that the state's own file holds, with no refinement and no constraint search, and each point is stepped as the direct state's was. The derate table is then computed from these tables as the direct one is and goes to build/lib/derates/inferred.csv, under the direct states' names and with the inferred shifts in its shift columns.

The step also characterises the last state once more with ΔVtn raised by 10 mV (build/STATE_dvtn/, table build/lib/derates/dvtn_probe.csv). The slope of each arc's derate per mV of ΔVtp is the steepest secant between neighbouring direct states, counted from the fresh library (derate 1 at 0 mV), and the slope per mV of ΔVtn is the probe's step. An inversion error of ε in both shifts moves a derate by about ε·(|slope ΔVtp| + |slope ΔVtn|), so the step writes the error that keeps the steepest arc within the specification's 0.02 to build/lib/derates/tolerance.json, with the slopes in build/lib/derates/slopes.csv. The limit is read from signoff/derates.limits.toml. reports/derates.md gives, per state, the applied shifts and both fits' readings, the inferred derates beside the direct ones with their largest difference, the change of the bound's per-point extremes (reported and not judged), the slopes and the tolerated error.

The three inferred states and the probe took 102 s of the Liberty step on two cores in the clean-clone CI run at c81e59f (25 s for each state and 26 s for the probe), against 5 min in the budget of the architecture document.

tests/inferred.rs works on the written tables with code of its own. It interpolates the inverter's direct derates in ΔVtp by hand at the inferred state of age_1e7s and requires the inferred derate of each edge to agree within 0.002, a tenth of the limit, while the two edges differ by more than that. It recomputes the inverter's two slopes from the direct and probe tables and requires their senses (ΔVtp slows the rising output, ΔVtn the falling one), recomputes the tolerated error from the slope table, and holds the report's largest difference to the bench's figure and the report's bound change to its own.

tests/aged.rs checks on lpflow_clkbufkapwr_2 and on the CDL level shifter that the device count is unchanged and that each pMOS gate has exactly one source. It then simulates the output pMOS of the aged lpflow_clkbufkapwr_2 at ΔVtp = 52 mV at DC, and compares its drain current with that of the same device alone at the same terminal voltages, with the gate raised by ΔVtp. The two must agree within 0.1 %. With the gate lowered by ΔVtp instead, the current differs by about 15 %, so a source of the wrong sign fails the test.

## Sign-off

signoff/rings.toml configures `signoff` for the ring monitor. It includes signoff/rings.limits.toml, a copy of the specification's locked limits that must never be edited (copy it again from the specification's lock folder when the lock changes). Its only bench, `inversion`, is the acceptance run, which writes its report and JSON record into the signoff run folder. CI runs `signoff run signoff/rings.toml` whole and fails unless it ends in SIGNOFF PASS or in SIGNOFF OPEN on rows of signoff/pending. Only a run whose last line is SIGNOFF PASS is signed off.

The configuration plants three faults, each a patch under tests/faults/ that signoff applies to a copy of the project before it rebuilds the tool and runs the bench again. Each must fail an inversion row.

| fault | patch | row it fails |
|---|---|---|
| F1 | f1_exchanged_frequencies.patch: F1 and F2 exchanged where T12 is formed | inversion_unsolved |
| F2 | f2_stage_count.patch: the base ring built with 13 stages | inversion_unsolved |
| F3 | f3_long_scaled_device.patch: the scaled nMOS of one stage of the nMOS-scaled ring at twice its length | inversion_single_dvtn |

A fault run copies build/cache, so it simulates again only the rings whose decks the patch changes, and it reads them against the committed calibration, just as a faulty die is read against a good calibration. After a signoff run, `zigringvth inversion-report` writes reports/inversion.md from its folder build/signoff/rings, with the figures that each fault moved.

signoff/lpflow_plain.toml configures `signoff` for the Liberty files on plain netlists. It includes signoff/lpflow_plain.limits.toml from the specification's lock, lists the six cells, names the fresh file as the `lib` of the tt corner, adds one corner for each ageing state of flows/default.toml (tt models, 1.8 V, 25 C, the state's file, and `unlike_kit` with the reason, because the kit ships no aged tables), and sets each cell's netlist to the file characterised (`netlist = "build/{corner}/{cell}.spice"`, so an aged corner simulates the netlist with the gate sources). A test holds the corners to the states of the built-in configuration. signoff reads the file with OpenSTA and Yosys, runs its own logic check, simulates every table at a grid point and a between point, and compares the delays and slews with the kit's tables (a median of at most 25 % on plain netlists; the project's goal is 15 %). signoff also simulates the latch at one point of each setup, hold and pulse-width table and 30 % short of it. The bench `latch_constraints` runs `zigringvth latch-constraints` on signoff's netlist of each corner with that corner's library, and the spec row `latch_constraints` requires its `failures` to be 0. The `rebuilt` check holds every committed sample under reports/ to the one the flow has just written. A cell or arc left out of the file must stand in signoff/pending as described above. Two faults patch the Liberty writer, and each build writes the libraries again from the cached runs, so nothing is simulated:

| fault | patch | check it fails |
|---|---|---|
| F4 | f4_load_index_scaled.patch: the last load index of every table scaled by 1000 | arcs |
| F5 | f5_isobufsrc_rise_fall_swapped.patch: rise and fall exchanged on the A→X arc of isobufsrc_4 | arcs |

A third fault, F6 (f6_pmos_shift_reversed.patch), reverses the sign of the pMOS gate source in the aged netlist writer. No signoff check would catch it, because the aged Liberty and the netlist that signoff simulates would agree. Its entry therefore runs the polarity test of tests/aged.rs, which must fail on the patched copy with the message that the aged cell's pMOS and the device alone at the raised gate draw different currents.

A fourth fault, F7 (f7_settling_ignored.patch), makes the characteriser judge a setup or pulse-width run by Q's 50 % delay alone. Its own searches would then write setups at which Q crosses in time but settles late or loses the data. Its entry runs `a_found_setup_settles_by_the_benchs_own_measurement` of tests/latch.rs, which searches the setup of falling D at SLEEP_B and D slews of 0.01 ns and judges the found value with the bench's own measurement over a whole run, and which must fail on the patched copy with the message that the bench's own measurement fails the setup.

signoff/derates.toml configures `signoff` for the derates from ring-inferred shifts. It includes signoff/derates.limits.toml from the specification's lock, whose row `derates_inferred` holds `derates.worst_abs_error` to 0.02, and sets `no_liberty`, because the tables are judged here and signoff/lpflow_plain.toml judges the libraries. Its bench `derates` runs `zigringvth compare-derates`, which reads build/lib/derates/derates.csv and inferred.csv with code of its own, pairs every derate by state, cell, arc and edge, and prints the largest |inferred − direct| difference as `worst_abs_error` (where it lies goes to the log). A missing file, a state, arc or edge that one table lacks, or a garbled row is an error. signoff hands the bench the fresh netlist of clkinvkapwr_1 (`netlist = "build/{corner}/{cell}.spice"`), and the bench requires that cell's netlist at every state of both tables to be that circuit with gate sources at exactly the shifts that the table gives the state. A Liberty step that characterised the inferred states at the applied shifts would otherwise pass with an error of 0. Its fault F8 (f8_inferred_edges_exchanged.patch) writes the inferred table with rise and fall exchanged, so that the bench pairs each inferred derate with the direct derate of the other output edge. Its build runs the Liberty step again from the cached runs, and it must fail `derates_inferred` (0.0966 against the limit of 0.02 in the clean-clone CI run at c81e59f, where the clean worst was 0.00025). CI runs this configuration after signoff/lpflow_plain.toml, on the tables of the flow that tests/run.sh has just run.

After a signoff run, `zigringvth liberty-report` writes reports/liberty.md from build/signoff/lpflow_plain and the fresh library's record. Note that report.json gives a bench figure only as `spec.ROW`, under the name of the [[spec]] row that holds it to its limit. The report therefore finds the rows on `latch_constraints.failures` and `latch_constraints.worst_pushout_pct` in the configuration that the run names (signoff/lpflow_plain.toml and the files it includes, relative to `--project`) and says plainly when no row names a figure or report.json lacks its value.

signoff/pending lists every part of the requirements that is not built yet, one row each. CI prints it and fails if an accuracy check stands in it.

The release profile builds incrementally, so a rebuild in the project's own folder after a small change takes seconds. signoff builds each fault in a copy of the project at a new path, and rustc discards its incremental state when the working folder differs, so each fault copy compiles the crate in full (its dependencies come ready from the copied target folder).

## Source layout

The source tree has one folder for each part of the method, and a module imports only from parts below its own: sim, kit and report know nothing of rings or cells, and no step imports the flow.

| folder | contents |
|---|---|
| src/sim/ | libngspice session, worker pool, job kinds, result cache, deck rendering, the period, edge and probe measurements that run inside a worker (a probe run can end through the data callback once its nodes sit at their rails), waveform crossings and settling |
| src/kit/ | kit paths and netlists, device polarity from the model name, the kit's tt Liberty reader |
| src/report/ | run line, file writing, Markdown tables, median and worst, histograms |
| src/monitor/ | rings, shift sources and the shift study, fits, calibration, inversion, states, the ring grid, acceptance, convergence and the inversion report |
| src/charz/ | cell plans and netlists with the gate sources of a state, DC logic check, characterisation, the latch's sequences and constraint searches, the bracket search, grid refinement, tables |
| src/geometry/ | the geometry study, its record, choice rules, orthogonality and reach, figures and report |
| src/liberty/ | Liberty writer and reader of written constraints, the flow's Liberty step for every state, derates and their OpenSTA scripts, the latch constraint bench and its own waveform measurement, Yosys mapping check, Liberty report |
| src/inferred/ | the rings read at each ageing state, the cells characterised at the inferred shifts on the written grids, the inferred derate table, the derate slopes and the error they tolerate, the `derates` bench with its own table and netlist readers, and the report section |
| src/sta/ | OpenSTA runs and the inverter chain of the derates report |
| src/benchmark/ | ring grid and cell table benchmarks |
| src/config.rs, src/setup.rs | the configuration, and the set-up that the commands share |
| src/flow.rs, src/main.rs | the flow's steps and the command line |

A new measurement is a request and result type in src/sim/ and a variant of `Measure` in src/sim/job.rs. The pool runs it without change.

## Reports

| report | contents |
|---|---|
| reports/shift_method.md | threshold error of each shift method, the strong-inversion caveat |
| reports/ring_convergence.md | period spread and step bias at the grid corners |
| reports/inversion.md | per-state inversion errors of both fits, error histograms (reports/inversion_single.svg, reports/inversion_split.svg) and the planted faults, from a signoff run |
| reports/benchmark.md | ring grid wall time with one worker and with every core, cell table points per core-second against fresh ngspice processes, and the latch's constraint searches by bisection over whole runs and by regula falsi over shorter runs |
| reports/liberty.md | per cell and arc, the kit median error and signoff's grid and between-point errors, the refined grids and the pin capacitances, the written setup, hold and pulse width of each latch with their figures and the latch_constraints bench figures, and signoff's items of the ageing corners, from a signoff run |
| reports/derates.md | the derate of every arc and edge at each ageing state, how much slower each arc is at the end of life, both derate scripts' errors against the aged tables, the inverter chain in OpenSTA, the derates from ring-inferred shifts against the direct ones, and the derate slopes with the inversion error they tolerate |
| reports/*.sample.lib | the first cell of the fresh and of each aged file, cut by the flow |
| reports/geometry.md | orthogonality, inversion error and area of the six geometries, reach maps, candidate spans and the choice, with reports/geometry_iso_lines.svg and reports/geometry_angles.svg |

Each report names the command and the run that made it.
