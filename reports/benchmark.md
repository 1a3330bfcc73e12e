# Ring grid benchmark

The ring grid (81 states, three rings each) was simulated with the cache off, first with one worker and then with one worker per core. The ring pilots ran before the timer started. The time per period is the wall time times the worker count over every period simulated, discarded ones included, so it also carries the start-up before the first crossing and the model load of each worker.

| workers | ring runs | periods | wall time (s) | core time per run (s) | core time per period (s) |
|---|---|---|---|---|---|
| 1 | 243 | 3159 | 1007 | 4.15 | 0.319 |
| 8 | 243 | 3159 | 129 | 4.25 | 0.327 |

Runs:

- `zigringvth benchmark --build /tmp/bench --report reports/benchmark.md`, zigringvth 0.1.0 at commit 3a8b4b3-dirty, ngspice-45, 1 workers, 2026-12-20 17:27 UTC
- `zigringvth benchmark --build /tmp/bench --report reports/benchmark.md`, zigringvth 0.1.0 at commit 3a8b4b3-dirty, ngspice-45, 8 workers, 2026-12-20 17:29 UTC
