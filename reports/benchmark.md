# Ring grid benchmark

The ring grid of the geometry k = 10, m = 30, 11 stages (81 states, three rings each) was simulated with the cache off, first with one worker and then with one worker per core. The ring pilots ran before the timer started. The time per period is the wall time times the worker count over every period simulated, discarded ones included, so it also carries the start-up before the first crossing and the model load of each worker.

| workers | ring runs | periods | wall time (s) | core time per run (s) | core time per period (s) |
|---|---|---|---|---|---|
| 1 | 243 | 3159 | 1417 | 5.83 | 0.448 |
| 8 | 243 | 3159 | 185 | 6.08 | 0.468 |

Runs:

- `zigringvth benchmark --build /tmp/zr/bench --report reports/benchmark.md`, zigringvth 0.1.0 at commit 5204758, ngspice-45, 1 worker, 2026-12-20 23:28 UTC
- `zigringvth benchmark --build /tmp/zr/bench --report reports/benchmark.md`, zigringvth 0.1.0 at commit 5204758, ngspice-45, 8 workers, 2026-12-20 23:32 UTC
