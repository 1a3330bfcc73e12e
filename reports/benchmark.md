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

The worker way uses one `zigringvth worker` with the cache off, which loads the arc deck once and alters the input pulse and the load between points, as the characteriser does. The include-set way starts one `ngspice -b` process per point on a deck of its own, with the worker's model include set, the point's pulse and load written into the source and capacitor lines, and `meas` commands for the delays and slews at the thresholds of the worker's measurement. The full-library way runs the same decks with `.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt` in place of the include set.

Each way ran over every point before the next way started, and only one simulating process ran at a time, with `num_threads` set to 1. The decks were built and written before the timer started. The rate in points per core-second is the point count over the wall time of the way, because one core was busy throughout. The CPU time is that of the worker or child processes, read from the operating system after they ended. A CPU time below the wall time means that the processes waited for a core or for the disk. The worker speed-up is the worker's rate over the rate of the way.

| way | points | wall time (s) | CPU time (s) | points per core-second | worker speed-up |
|---|---|---|---|---|---|
| worker | 49 | 32.3 | 32.3 | 1.518 | 1.0 |
| include set | 49 | 44.9 | 44.7 | 1.092 | 1.4 |
| full library | 49 | 530.9 | 528.7 | 0.092 | 16.4 |

The child-process ways simulate the same netlist and models as the worker, so their delays are a second simulation of the worker's. The run fails if any cell_rise or cell_fall differs from the worker's by more than 1 %. The worst relative differences from the worker over the 49 points were:

| way | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) |
|---|---|---|---|---|
| include set | 4.3e-5 at (0.282311 ns, 0.254527 pF) | 4.5e-5 at (0.0230506 ns, 0.00141285 pF) | 3.3e-5 at (0.650743 ns, 0.254527 pF) | 4.3e-5 at (0.0531329 ns, 0.0900753 pF) |
| full library | 4.3e-5 at (0.282311 ns, 0.254527 pF) | 4.5e-5 at (0.0230506 ns, 0.00141285 pF) | 3.3e-5 at (0.650743 ns, 0.254527 pF) | 4.3e-5 at (0.0531329 ns, 0.0900753 pF) |

The one-minute load average of the machine was 1.31 before the worker started and 1.00 after the last child ended. The load average decays over about a minute, so it also carries work that ended just before the run. The child processes ran `ngspice -b` of ngspice-45 from the PATH. You can time this part alone with `zigringvth benchmark --part cells`, which keeps the ring section of the report.

Run:

- `zigringvth benchmark --part cells -j 1 --build /tmp/zr/bench4 --report reports/benchmark.md`, zigringvth 0.1.0 at commit 77b0e6f, ngspice-45, 1 worker, 2026-12-21 03:09 UTC
