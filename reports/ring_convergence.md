# Ring period convergence

Each ring kind of the geometry k = 10, m = 30 (11 stages, 1.8 V) was simulated at the four corners of the shift grid for 40 periods, with the maximum time step set to 1/200, 1/500 and 1/1000 of the kind's fresh period. The table gives the spread of the first window of 10 periods after 3 discarded ones, the smallest spread of any later window, the number of periods the rule (spread below 5e-4) needs, and the accepted mean period against the 1/1000 run's, in parts per million.

| ring | ΔVtp (mV) | ΔVtn (mV) | step | first spread | least spread | periods to accept | mean vs P/1000 (ppm) |
|---|---|---|---|---|---|---|---|
| base | -100 | -100 | P/200 | 1.2e-4 | 1.1e-4 | 13 | +817 |
| base | -100 | -100 | P/500 | 5.8e-5 | 4.9e-5 | 13 | +98 |
| base | -100 | -100 | P/1000 | 1.8e-5 | 1.6e-5 | 13 | +0 |
| base | -100 | +100 | P/200 | 1.4e-4 | 1.1e-4 | 13 | +550 |
| base | -100 | +100 | P/500 | 6.8e-6 | 4.2e-6 | 13 | +66 |
| base | -100 | +100 | P/1000 | 5.6e-6 | 4.9e-6 | 13 | +0 |
| base | +100 | -100 | P/200 | 4.9e-4 | 3.3e-4 | 13 | +572 |
| base | +100 | -100 | P/500 | 3.8e-5 | 1.2e-5 | 13 | +66 |
| base | +100 | -100 | P/1000 | 5.1e-6 | 3.9e-6 | 13 | +0 |
| base | +100 | +100 | P/200 | 1.7e-4 | 1.7e-4 | 13 | +404 |
| base | +100 | +100 | P/500 | 3.6e-5 | 3.5e-5 | 13 | +47 |
| base | +100 | +100 | P/1000 | 2.7e-5 | 2.0e-5 | 13 | +0 |
| pmos-scaled | -100 | -100 | P/200 | 3.2e-4 | 3.1e-4 | 13 | -967 |
| pmos-scaled | -100 | -100 | P/500 | 6.7e-5 | 6.2e-5 | 13 | -85 |
| pmos-scaled | -100 | -100 | P/1000 | 9.8e-6 | 6.8e-6 | 13 | +0 |
| pmos-scaled | -100 | +100 | P/200 | 2.3e-4 | 2.3e-4 | 13 | -1187 |
| pmos-scaled | -100 | +100 | P/500 | 9.6e-6 | 9.6e-6 | 13 | -134 |
| pmos-scaled | -100 | +100 | P/1000 | 5.9e-7 | 5.9e-7 | 13 | +0 |
| pmos-scaled | +100 | -100 | P/200 | 2.7e-4 | 1.9e-4 | 13 | -855 |
| pmos-scaled | +100 | -100 | P/500 | 3.5e-5 | 2.8e-5 | 13 | -95 |
| pmos-scaled | +100 | -100 | P/1000 | 4.9e-6 | 4.4e-6 | 13 | +0 |
| pmos-scaled | +100 | +100 | P/200 | 3.7e-5 | 4.6e-6 | 13 | -1085 |
| pmos-scaled | +100 | +100 | P/500 | 3.4e-6 | 2.0e-6 | 13 | -134 |
| pmos-scaled | +100 | +100 | P/1000 | 5.5e-6 | 3.7e-6 | 13 | +0 |
| nmos-scaled | -100 | -100 | P/200 | 4.3e-4 | 4.1e-4 | 13 | -84 |
| nmos-scaled | -100 | -100 | P/500 | 1.1e-5 | 1.1e-5 | 13 | +8 |
| nmos-scaled | -100 | -100 | P/1000 | 4.0e-6 | 3.9e-6 | 13 | +0 |
| nmos-scaled | -100 | +100 | P/200 | 1.1e-4 | 1.0e-4 | 13 | -409 |
| nmos-scaled | -100 | +100 | P/500 | 1.4e-5 | 1.1e-5 | 13 | -36 |
| nmos-scaled | -100 | +100 | P/1000 | 1.3e-5 | 1.2e-5 | 13 | +0 |
| nmos-scaled | +100 | -100 | P/200 | 1.4e-4 | 7.7e-5 | 13 | -451 |
| nmos-scaled | +100 | -100 | P/500 | 5.8e-5 | 5.3e-5 | 13 | -52 |
| nmos-scaled | +100 | -100 | P/1000 | 2.6e-5 | 2.0e-5 | 13 | +0 |
| nmos-scaled | +100 | +100 | P/200 | 5.3e-4 | 3.5e-4 | 23 | -479 |
| nmos-scaled | +100 | +100 | P/500 | 2.8e-5 | 2.4e-5 | 13 | -48 |
| nmos-scaled | +100 | +100 | P/1000 | 1.2e-5 | 7.5e-6 | 13 | +0 |

## Summary by step

| step | worst first spread | cases accepted at 13 periods | most periods to accept | largest mean offset (ppm) |
|---|---|---|---|---|
| P/200 | 5.3e-4 | 11 of 12 | 23 | 1187 |
| P/500 | 6.7e-5 | 12 of 12 | 13 | 134 |
| P/1000 | 2.7e-5 | 12 of 12 | 13 | 0 |

Run: `zigringvth convergence --build /tmp/zr/conv --report reports/ring_convergence.md`, zigringvth 0.1.0 at commit dbe3008, ngspice-45, 8 workers, 2026-12-20 22:42 UTC
