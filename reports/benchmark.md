# Benchmark

## Ring grid

The ring grid of the geometry k = 10, m = 30, 11 stages (81 states, three rings each) was simulated with the cache off, first with one worker and then with one worker per core. The ring pilots ran before the timer started. The time per period is the wall time times the worker count over every period simulated, discarded ones included, so it also carries the start-up before the first crossing and the model load of each worker.

| workers | ring runs | periods | wall time (s) | core time per run (s) | core time per period (s) |
|---|---|---|---|---|---|
| 1 | 243 | 3159 | 1417 | 5.83 | 0.448 |
| 8 | 243 | 3159 | 185 | 6.08 | 0.468 |

Runs:

- `zigringvth benchmark --build /tmp/zr/bench --report reports/benchmark.md`, zigringvth 0.1.0 at commit 5204758, ngspice-45, 1 worker, 2026-12-20 23:28 UTC
- `zigringvth benchmark --build /tmp/zr/bench --report reports/benchmark.md`, zigringvth 0.1.0 at commit 5204758, ngspice-45, 8 workers, 2026-12-20 23:32 UTC

## Cell tables

The arc A->X of sky130_fd_sc_hd__lpflow_isobufsrc_4 (SLEEP=0) was simulated at every point of the kit grid, 7 input slews (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns) by 7 loads (0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527 pF), 49 points in all, in three ways.

The worker way uses one `zigringvth worker` with the cache off, which loads the arc deck once and runs each point as the characteriser does. A point is two transients, one for each input edge, and each ends once the ramp is over and the output is within 2 % of its rail. The points at the fastest input slew run first with a step of at most 2 ps, and their output slews set the step of every other point at the same or a larger load, a fifteenth of the faster of the input ramp and that output slew, never under the 2 ps rule. The include-set way starts one `ngspice -b` process per point on a deck of its own, with the worker's model include set, both input edges in one transient at a step of at most 2 ps, each followed by the whole settling time that the worker allows, and `meas` commands for the delays and slews at the thresholds of the worker's measurement. Its values are the 2 ps-step values. The full-library way runs the same decks with `.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt` in place of the include set.

Each way ran over every point before the next way started, and only one simulating process ran at a time, with `num_threads` set to 1. The decks were built and written before the timer started. The rate in points per core-second is the point count over the wall time of the way, because one core was busy throughout. The CPU time is that of the worker or child processes, read from the operating system after they ended. A CPU time below the wall time means that the processes waited for a core or for the disk. The worker speed-up is the worker's rate over the rate of the way.

| way | points | wall time (s) | CPU time (s) | points per core-second | worker speed-up |
|---|---|---|---|---|---|
| worker | 49 | 4.5 | 3.4 | 10.882 | 1.0 |
| include set | 49 | 19.5 | 19.5 | 2.512 | 4.3 |
| full library | 49 | 230.0 | 229.9 | 0.213 | 51.1 |

The child-process ways simulate the same netlist and models as the worker at the 2 ps step, so their values are a second simulation of the worker's. The run fails if any value of the four tables differs from theirs by more than 0.5 % or 0.2 ps. The worst relative differences from the worker over the 49 points were:

| way | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) |
|---|---|---|---|---|
| include set | 1.6e-1 at (1.5 ns, 0.254527 pF) | 2.0e-2 at (0.0531329 ns, 0.0900753 pF) | 1.6e-1 at (1.5 ns, 0.0318771 pF) | 1.9e-1 at (0.650743 ns, 0.0900753 pF) |
| full library | 1.6e-1 at (1.5 ns, 0.254527 pF) | 2.0e-2 at (0.0531329 ns, 0.0900753 pF) | 1.6e-1 at (1.5 ns, 0.0318771 pF) | 1.9e-1 at (0.650743 ns, 0.0900753 pF) |

The one-minute load average of the machine was 1.93 before the worker started and 2.69 after the last child ended. The load average decays over about a minute, so it also carries work that ended just before the run. The child processes ran `ngspice -b` of ngspice-45 from the PATH. You can time this part alone with `zigringvth benchmark --part cells`, which keeps the ring section of the report.

The 42 constraint searches of sky130_fd_sc_hd__lpflow_inputisolatch_1 were run twice with the cache off and 2 workers: setup and hold of both D edges on the 3×3 constraint grid, and SLEEP_B pulse width of both output edges at 3 SLEEP_B slews, each over its whole window. Both searches judge a run by the same rule and aim at 9.5 %, and both hold every transient to the fine step, a tenth of the fastest ramp and at most 2 ps. The reference search bisects to 1 ps over runs at their whole length. The fast search narrows the bracket by regula falsi in its Illinois form, falls back to bisection once a run neither halves the bracket nor halves the margin of the end it replaces, and ends each run once the last move is over, the reference run's settling time and its 10 % allowance have passed, and Q and the storage node sit within 2 % of a rail. The runs include the window ends and the shared reference runs. The CPU time is that of the worker processes, read after each search ended, and the time per run is the CPU time over the runs.

| search | searches | runs | wall time (s) | CPU time (s) | CPU time per run (s) |
|---|---|---|---|---|---|
| bisection, whole runs | 42 | 574 | 70.0 | 137.7 | 0.240 |
| regula falsi, shorter runs | 42 | 568 | 52.2 | 95.3 | 0.168 |

The table below gives, for each kind, the fast search's value minus the reference search's at the point where it is largest in magnitude. Of the 42 points, 17 differ by more than 0.25 ps, 3 by more than 0.5 ps and 0 by more than 1 ps. The benchmark fails when any point differs by more than 1 ps, or when a search fails in either way.

| kind | points | fast − reference (ps) | point |
|---|---|---|---|
| setup | 18 | -0.43 | setup of falling D at SLEEP_B 1.5 ns, D 1.5 ns |
| hold | 18 | -0.69 | hold of rising D at SLEEP_B 0.01 ns, D 1.5 ns |
| pulse width | 6 | +0.20 | SLEEP_B pulse width, output rising at SLEEP_B 0.01 ns, D 0.01 ns |
| all | 42 | -0.69 | hold of rising D at SLEEP_B 0.01 ns, D 1.5 ns |

Run:

- `zigringvth benchmark --part cells -j 2 --build /tmp/zr/bench2 --report reports/benchmark.md`, zigringvth 0.1.0 at commit 01dd771, ngspice-45, 1 worker, 2026-12-21 20:32 UTC
