# Ring period convergence

Each ring kind was simulated at the four corners of the shift grid for 40 periods, with the maximum time step set to 1/200, 1/500 and 1/1000 of the kind's fresh period. The table gives the spread of the first window of 10 periods after 3 discarded ones, the smallest spread of any later window, the number of periods the rule (spread below 5e-4) needs, and the accepted mean period against the 1/1000 run's, in parts per million.

| ring | ΔVtp (mV) | ΔVtn (mV) | step | first spread | least spread | periods to accept | mean vs P/1000 (ppm) |
|---|---|---|---|---|---|---|---|
| base | -100 | -100 | P/200 | 1.7e-4 | 1.7e-4 | 13 | +874 |
| base | -100 | -100 | P/500 | 4.5e-5 | 3.6e-5 | 13 | +103 |
| base | -100 | -100 | P/1000 | 3.2e-6 | 1.1e-7 | 13 | +0 |
| base | -100 | +100 | P/200 | 6.0e-5 | 5.1e-5 | 13 | +557 |
| base | -100 | +100 | P/500 | 2.9e-5 | 2.5e-5 | 13 | +66 |
| base | -100 | +100 | P/1000 | 2.6e-5 | 2.3e-5 | 13 | +0 |
| base | +100 | -100 | P/200 | 3.0e-4 | 1.5e-4 | 13 | +600 |
| base | +100 | -100 | P/500 | 2.0e-4 | 1.7e-4 | 13 | +72 |
| base | +100 | -100 | P/1000 | 5.6e-5 | 5.5e-5 | 13 | +0 |
| base | +100 | +100 | P/200 | 5.1e-5 | 4.8e-5 | 13 | +417 |
| base | +100 | +100 | P/500 | 4.8e-5 | 4.0e-5 | 13 | +56 |
| base | +100 | +100 | P/1000 | 7.7e-6 | 7.4e-6 | 13 | +0 |
| pmos-scaled | -100 | -100 | P/200 | 1.5e-4 | 1.2e-4 | 13 | -218 |
| pmos-scaled | -100 | -100 | P/500 | 3.7e-6 | 2.9e-6 | 13 | -6 |
| pmos-scaled | -100 | -100 | P/1000 | 5.8e-6 | 5.2e-6 | 13 | +0 |
| pmos-scaled | -100 | +100 | P/200 | 7.6e-5 | 6.2e-5 | 13 | -663 |
| pmos-scaled | -100 | +100 | P/500 | 9.2e-6 | 4.2e-6 | 13 | -53 |
| pmos-scaled | -100 | +100 | P/1000 | 3.6e-6 | 1.4e-6 | 13 | +0 |
| pmos-scaled | +100 | -100 | P/200 | 2.1e-4 | 1.5e-4 | 13 | -406 |
| pmos-scaled | +100 | -100 | P/500 | 2.3e-5 | 2.2e-5 | 13 | -36 |
| pmos-scaled | +100 | -100 | P/1000 | 3.1e-6 | 1.7e-6 | 13 | +0 |
| pmos-scaled | +100 | +100 | P/200 | 5.3e-5 | 4.7e-5 | 13 | -763 |
| pmos-scaled | +100 | +100 | P/500 | 1.7e-5 | 6.6e-6 | 13 | -96 |
| pmos-scaled | +100 | +100 | P/1000 | 3.6e-6 | 3.1e-6 | 13 | +0 |
| nmos-scaled | -100 | -100 | P/200 | 5.3e-4 | 5.0e-4 | 30 | +271 |
| nmos-scaled | -100 | -100 | P/500 | 5.0e-6 | 2.1e-6 | 13 | +48 |
| nmos-scaled | -100 | -100 | P/1000 | 1.9e-6 | 1.3e-6 | 13 | +0 |
| nmos-scaled | -100 | +100 | P/200 | 1.2e-4 | 1.2e-4 | 13 | -72 |
| nmos-scaled | -100 | +100 | P/500 | 1.9e-5 | 1.8e-5 | 13 | +6 |
| nmos-scaled | -100 | +100 | P/1000 | 4.2e-6 | 1.7e-6 | 13 | +0 |
| nmos-scaled | +100 | -100 | P/200 | 8.6e-5 | 2.1e-5 | 13 | -132 |
| nmos-scaled | +100 | -100 | P/500 | 1.2e-5 | 1.0e-5 | 13 | -1 |
| nmos-scaled | +100 | -100 | P/1000 | 5.3e-6 | 3.5e-6 | 13 | +0 |
| nmos-scaled | +100 | +100 | P/200 | 1.7e-4 | 1.5e-4 | 13 | -188 |
| nmos-scaled | +100 | +100 | P/500 | 1.7e-5 | 1.4e-5 | 13 | -8 |
| nmos-scaled | +100 | +100 | P/1000 | 4.5e-6 | 3.1e-6 | 13 | +0 |

## Summary by step

| step | worst first spread | cases accepted at 13 periods | most periods to accept | largest mean offset (ppm) |
|---|---|---|---|---|
| P/200 | 5.3e-4 | 11 of 12 | 30 | 874 |
| P/500 | 2.0e-4 | 12 of 12 | 13 | 103 |
| P/1000 | 5.6e-5 | 12 of 12 | 13 | 0 |

Run: `zigringvth convergence --report reports/ring_convergence.md`, zigringvth 0.1.0 at commit f801477-dirty, ngspice-45, 8 workers, 2026-12-20 16:58 UTC
