# Threshold inversion

The rings (11 stages, k = 20, m = 30, 1.8 V) were simulated at 20 off-grid states and at the named states, and each state was read against the committed calibration `calibration/sky130_tt_1v80_n11_k20_m30.toml` with the single nested quadratic fit and Newton's method. The off-grid states never enter the fit. The specification's limit is 10 mV on each shift.

| figure | value |
|---|---|
| single_worst_dvtp_mv | 1.281 mV |
| single_worst_dvtn_mv | 0.859 mV |
| unsolved_states | 0 |

## States

| state | true ΔVtp (mV) | true ΔVtn (mV) | last interval | inferred ΔVtp (mV) | inferred ΔVtn (mV) | error ΔVtp (mV) | error ΔVtn (mV) |
|---|---|---|---|---|---|---|---|
| random 01 | -64.55 | +55.78 | no | -63.303 | +54.978 | +1.243 | -0.801 |
| random 02 | +81.56 | +61.77 | yes | +81.444 | +61.576 | -0.118 | -0.196 |
| random 03 | +12.27 | -63.44 | no | +11.869 | -62.938 | -0.404 | +0.498 |
| random 04 | +46.26 | +27.30 | no | +45.608 | +27.425 | -0.649 | +0.122 |
| random 05 | +82.63 | +86.61 | yes | +82.498 | +86.654 | -0.136 | +0.042 |
| random 06 | +12.72 | +89.86 | yes | +12.427 | +90.022 | -0.290 | +0.165 |
| random 07 | -52.01 | +65.72 | no | -50.732 | +64.960 | +1.281 | -0.763 |
| random 08 | -35.59 | -34.58 | no | -34.720 | -34.799 | +0.868 | -0.217 |
| random 09 | -37.82 | -53.20 | no | -36.945 | -53.408 | +0.876 | -0.206 |
| random 10 | -47.74 | +85.18 | yes | -46.581 | +84.678 | +1.160 | -0.504 |
| random 11 | +65.08 | +47.96 | no | +64.587 | +47.910 | -0.491 | -0.051 |
| random 12 | -21.96 | -77.17 | yes | -21.368 | -77.390 | +0.593 | -0.224 |
| random 13 | +44.19 | -22.30 | no | +43.427 | -21.716 | -0.767 | +0.587 |
| random 14 | -43.79 | -20.79 | no | -42.740 | -21.176 | +1.046 | -0.388 |
| random 15 | -37.40 | -46.07 | no | -36.551 | -46.256 | +0.851 | -0.183 |
| random 16 | -46.58 | -88.80 | yes | -45.304 | -89.663 | +1.280 | -0.859 |
| random 17 | -41.80 | +67.24 | no | -40.650 | +66.551 | +1.150 | -0.687 |
| random 18 | +65.38 | +62.38 | no | +64.872 | +62.349 | -0.505 | -0.027 |
| random 19 | +77.26 | -84.72 | yes | +76.911 | -84.500 | -0.347 | +0.222 |
| random 20 | -37.93 | -80.30 | yes | -36.916 | -80.830 | +1.014 | -0.527 |
| fresh | +0.00 | +0.00 | no | +0.040 | +0.004 | +0.040 | +0.004 |
| aged 1.000e5 s | +13.63 | +0.00 | no | +13.335 | +0.175 | -0.291 | +0.175 |
| aged 1.000e7 s | +29.36 | +0.00 | no | +28.779 | +0.310 | -0.577 | +0.310 |
| aged 3.150e8 s | +52.17 | +0.00 | no | +51.481 | +0.351 | -0.689 | +0.351 |

The named states lie on ΔVtn = 0 and are not part of the worst figures, which cover the off-grid states only. Every state counts in unsolved_states.

Run: `zigringvth accept --report reports/inversion.md`, zigringvth 0.1.0 at commit b7d98bb, ngspice-45, 8 workers, 2026-12-20 16:59 UTC
