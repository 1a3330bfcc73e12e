# Ring period convergence

Each ring kind was simulated at the four corners of the shift grid for 40 periods, with the maximum time step set to 1/200, 1/500 and 1/1000 of the kind's fresh period. The table gives the spread of the first window of 10 periods after 3 discarded ones, the smallest spread of any later window, the number of periods the rule (spread below 5e-4) needs, and the accepted mean period against the 1/1000 run's, in parts per million.

| ring | ΔVtp (mV) | ΔVtn (mV) | step | first spread | least spread | periods to accept | mean vs P/1000 (ppm) |
|---|---|---|---|---|---|---|---|
| base | -100 | -100 | P/200 | 3.0e-4 | 2.6e-4 | 13 | +857 |
| base | -100 | -100 | P/500 | 1.0e-4 | 7.0e-5 | 13 | +105 |
| base | -100 | -100 | P/1000 | 5.9e-6 | 5.3e-6 | 13 | +0 |
| base | -100 | +100 | P/200 | 2.4e-4 | 2.4e-4 | 13 | +561 |
| base | -100 | +100 | P/500 | 4.8e-5 | 4.8e-5 | 13 | +69 |
| base | -100 | +100 | P/1000 | 2.6e-5 | 2.5e-5 | 13 | +0 |
| base | +100 | -100 | P/200 | 5.8e-4 | 4.6e-4 | 29 | +551 |
| base | +100 | -100 | P/500 | 2.1e-4 | 1.9e-4 | 13 | +62 |
| base | +100 | -100 | P/1000 | 2.7e-5 | 1.4e-5 | 13 | +0 |
| base | +100 | +100 | P/200 | 2.5e-5 | 7.2e-6 | 13 | +424 |
| base | +100 | +100 | P/500 | 5.6e-5 | 5.1e-5 | 13 | +54 |
| base | +100 | +100 | P/1000 | 1.1e-5 | 7.9e-6 | 13 | +0 |
| pmos-scaled | -100 | -100 | P/200 | 1.8e-4 | 1.8e-4 | 13 | -207 |
| pmos-scaled | -100 | -100 | P/500 | 1.6e-5 | 1.5e-5 | 13 | -7 |
| pmos-scaled | -100 | -100 | P/1000 | 1.0e-5 | 9.9e-6 | 13 | +0 |
| pmos-scaled | -100 | +100 | P/200 | 6.9e-5 | 6.2e-5 | 13 | -634 |
| pmos-scaled | -100 | +100 | P/500 | 6.7e-6 | 5.0e-6 | 13 | -48 |
| pmos-scaled | -100 | +100 | P/1000 | 1.6e-6 | 9.9e-7 | 13 | +0 |
| pmos-scaled | +100 | -100 | P/200 | 1.4e-4 | 1.3e-4 | 13 | -380 |
| pmos-scaled | +100 | -100 | P/500 | 2.2e-5 | 1.4e-5 | 13 | -37 |
| pmos-scaled | +100 | -100 | P/1000 | 1.6e-6 | 1.1e-6 | 13 | +0 |
| pmos-scaled | +100 | +100 | P/200 | 5.8e-6 | 1.7e-6 | 13 | -758 |
| pmos-scaled | +100 | +100 | P/500 | 1.4e-5 | 9.1e-6 | 13 | -92 |
| pmos-scaled | +100 | +100 | P/1000 | 3.8e-6 | 3.6e-6 | 13 | +0 |
| nmos-scaled | -100 | -100 | P/200 | 2.7e-4 | 2.4e-4 | 13 | +298 |
| nmos-scaled | -100 | -100 | P/500 | 6.9e-6 | 6.3e-7 | 13 | +49 |
| nmos-scaled | -100 | -100 | P/1000 | 2.1e-6 | 5.1e-7 | 13 | +0 |
| nmos-scaled | -100 | +100 | P/200 | 2.2e-4 | 1.4e-4 | 13 | -53 |
| nmos-scaled | -100 | +100 | P/500 | 2.1e-5 | 2.0e-5 | 13 | +8 |
| nmos-scaled | -100 | +100 | P/1000 | 1.0e-5 | 9.4e-6 | 13 | +0 |
| nmos-scaled | +100 | -100 | P/200 | 1.8e-4 | 1.7e-4 | 13 | -170 |
| nmos-scaled | +100 | -100 | P/500 | 1.7e-5 | 1.7e-5 | 13 | -2 |
| nmos-scaled | +100 | -100 | P/1000 | 2.3e-6 | 1.6e-6 | 13 | +0 |
| nmos-scaled | +100 | +100 | P/200 | 2.6e-4 | 2.4e-4 | 13 | -172 |
| nmos-scaled | +100 | +100 | P/500 | 6.3e-6 | 2.2e-6 | 13 | -1 |
| nmos-scaled | +100 | +100 | P/1000 | 3.9e-6 | 1.8e-6 | 13 | +0 |

## Summary by step

| step | worst first spread | cases accepted at 13 periods | most periods to accept | largest mean offset (ppm) |
|---|---|---|---|---|
| P/200 | 5.8e-4 | 11 of 12 | 29 | 857 |
| P/500 | 2.1e-4 | 12 of 12 | 13 | 105 |
| P/1000 | 2.7e-5 | 12 of 12 | 13 | 0 |

Run: `zigringvth convergence -j 6 --report reports/ring_convergence.md`, zigringvth 0.1.0 at commit 64c660e, ngspice-45, 6 workers, 2026-12-20 16:45 UTC
