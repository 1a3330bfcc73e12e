# Threshold inversion

The rings (11 stages, k = 10, m = 30, 1.8 V) were simulated at 20 off-grid states and at the named states, and each state was read against the committed calibration `calibration/sky130_tt_1v80_n11_k10_m30.toml` with the single nested quadratic fit and with the two-piece split fit. The split fit solves only the half that the single-fit root falls in, the upper half from ΔVtp = 0 mV up. The off-grid states never enter either fit. They were drawn with the built-in seed 126905431962416, and the same 20 states took part in the choice of the ring geometry, because the geometry study's choice rule reads the inversion error over them. The specification's limit is 10 mV on each shift for each fit, and no state may be left unsolved.

| figure | value |
|---|---|
| single_worst_dvtp_mv | 1.327 mV |
| single_worst_dvtn_mv | 0.814 mV |
| split_worst_dvtp_mv | 0.272 mV |
| split_worst_dvtn_mv | 0.452 mV |
| unsolved_states | 0 |

On the shared row ΔVtp = 0 mV the two halves differ by at most 18.5 fs in T0 and 20.4 fs in T12 over the ΔVtn span.

## Single fit

| state | true ΔVtp (mV) | true ΔVtn (mV) | last interval | inferred ΔVtp (mV) | inferred ΔVtn (mV) | error ΔVtp (mV) | error ΔVtn (mV) |
|---|---|---|---|---|---|---|---|
| random 01 | -64.546 | +55.779 | no | -63.270 | +54.965 | +1.277 | -0.814 |
| random 02 | +81.562 | +61.771 | yes | +81.430 | +61.574 | -0.132 | -0.198 |
| random 03 | +12.274 | -63.436 | no | +11.886 | -62.946 | -0.388 | +0.490 |
| random 04 | +46.257 | +27.303 | no | +45.607 | +27.395 | -0.650 | +0.092 |
| random 05 | +82.634 | +86.612 | yes | +82.490 | +86.663 | -0.144 | +0.051 |
| random 06 | +12.716 | +89.857 | yes | +12.428 | +90.024 | -0.288 | +0.167 |
| random 07 | -52.013 | +65.723 | no | -50.686 | +64.942 | +1.327 | -0.780 |
| random 08 | -35.588 | -34.581 | no | -34.750 | -34.747 | +0.837 | -0.166 |
| random 09 | -37.821 | -53.202 | no | -36.971 | -53.346 | +0.850 | -0.144 |
| random 10 | -47.741 | +85.183 | yes | -46.540 | +84.660 | +1.201 | -0.523 |
| random 11 | +65.077 | +47.961 | no | +64.563 | +47.901 | -0.514 | -0.061 |
| random 12 | -21.961 | -77.167 | yes | -21.404 | -77.337 | +0.557 | -0.171 |
| random 13 | +44.194 | -22.302 | no | +43.439 | -21.735 | -0.754 | +0.567 |
| random 14 | -43.786 | -20.789 | no | -42.748 | -21.124 | +1.038 | -0.335 |
| random 15 | -37.402 | -46.073 | no | -36.563 | -46.208 | +0.839 | -0.135 |
| random 16 | -46.584 | -88.804 | yes | -45.387 | -89.574 | +1.197 | -0.770 |
| random 17 | -41.800 | +67.238 | no | -40.607 | +66.527 | +1.194 | -0.712 |
| random 18 | +65.376 | +62.375 | no | +64.850 | +62.340 | -0.526 | -0.036 |
| random 19 | +77.258 | -84.722 | yes | +76.946 | -84.544 | -0.311 | +0.178 |
| random 20 | -37.929 | -80.302 | yes | -36.978 | -80.749 | +0.951 | -0.446 |
| fresh | +0.000 | +0.000 | no | +0.047 | -0.001 | +0.047 | -0.001 |
| aged 1.000e5 s | +13.626 | +0.000 | no | +13.339 | +0.157 | -0.287 | +0.157 |
| aged 1.000e7 s | +29.356 | +0.000 | no | +28.785 | +0.286 | -0.571 | +0.286 |
| aged 3.150e8 s | +52.169 | +0.000 | no | +51.470 | +0.339 | -0.699 | +0.339 |

## Split fit

| state | true ΔVtp (mV) | true ΔVtn (mV) | last interval | half | inferred ΔVtp (mV) | inferred ΔVtn (mV) | error ΔVtp (mV) | error ΔVtn (mV) |
|---|---|---|---|---|---|---|---|---|
| random 01 | -64.546 | +55.779 | no | lower | -64.286 | +55.416 | +0.261 | -0.363 |
| random 02 | +81.562 | +61.771 | yes | upper | +81.498 | +61.548 | -0.064 | -0.224 |
| random 03 | +12.274 | -63.436 | no | upper | +12.251 | -63.147 | -0.023 | +0.290 |
| random 04 | +46.257 | +27.303 | no | upper | +46.340 | +27.078 | +0.082 | -0.224 |
| random 05 | +82.634 | +86.612 | yes | upper | +82.528 | +86.650 | -0.106 | +0.038 |
| random 06 | +12.716 | +89.857 | yes | upper | +12.814 | +89.870 | +0.098 | +0.013 |
| random 07 | -52.013 | +65.723 | no | lower | -51.897 | +65.466 | +0.116 | -0.257 |
| random 08 | -35.588 | -34.581 | no | lower | -35.836 | -34.191 | -0.248 | +0.390 |
| random 09 | -37.821 | -53.202 | no | lower | -38.087 | -52.750 | -0.267 | +0.452 |
| random 10 | -47.741 | +85.183 | yes | lower | -47.764 | +85.171 | -0.023 | -0.011 |
| random 11 | +65.077 | +47.961 | no | upper | +65.045 | +47.705 | -0.033 | -0.257 |
| random 12 | -21.961 | -77.167 | yes | lower | -22.190 | -76.897 | -0.229 | +0.269 |
| random 13 | +44.194 | -22.302 | no | upper | +44.183 | -22.094 | -0.011 | +0.208 |
| random 14 | -43.786 | -20.789 | no | lower | -43.924 | -20.535 | -0.138 | +0.254 |
| random 15 | -37.402 | -46.073 | no | lower | -37.674 | -45.624 | -0.272 | +0.449 |
| random 16 | -46.584 | -88.804 | yes | lower | -46.573 | -88.885 | +0.011 | -0.081 |
| random 17 | -41.800 | +67.238 | no | lower | -41.790 | +67.033 | +0.010 | -0.205 |
| random 18 | +65.376 | +62.375 | no | upper | +65.326 | +62.152 | -0.050 | -0.224 |
| random 19 | +77.258 | -84.722 | yes | upper | +77.143 | -84.654 | -0.115 | +0.069 |
| random 20 | -37.929 | -80.302 | yes | lower | -38.096 | -80.114 | -0.167 | +0.188 |
| fresh | +0.000 | +0.000 | no | upper | -0.077 | +0.048 | -0.077 | +0.048 |
| aged 1.000e5 s | +13.626 | +0.000 | no | upper | +13.750 | -0.039 | +0.124 | -0.039 |
| aged 1.000e7 s | +29.356 | +0.000 | no | upper | +29.492 | -0.042 | +0.136 | -0.042 |
| aged 3.150e8 s | +52.169 | +0.000 | no | upper | +52.152 | +0.028 | -0.017 | +0.028 |

The named states lie on ΔVtn = 0 and are not part of the worst figures, which cover the off-grid states only. A state counts in unsolved_states when either fit leaves it unsolved.

## Error histograms

Counts of the off-grid states by inversion error, in bins of 0.25 mV. A value on a bin edge counts in the bin above it.

| error (mV) | single ΔVtp | single ΔVtn | split ΔVtp | split ΔVtn |
|---|---|---|---|---|
| [-1.00, -0.75) | 1 | 3 | 0 | 0 |
| [-0.75, -0.50) | 3 | 2 | 0 | 0 |
| [-0.50, -0.25) | 3 | 2 | 2 | 3 |
| [-0.25, +0.00) | 2 | 7 | 12 | 6 |
| [+0.00, +0.25) | 0 | 4 | 5 | 5 |
| [+0.25, +0.50) | 0 | 1 | 1 | 6 |
| [+0.50, +0.75) | 1 | 1 | 0 | 0 |
| [+0.75, +1.00) | 4 | 0 | 0 | 0 |
| [+1.00, +1.25) | 4 | 0 | 0 | 0 |
| [+1.25, +1.50) | 2 | 0 | 0 | 0 |

![single fit](inversion_single.svg)
![split fit](inversion_split.svg)

## Planted faults

Each fault is a patch under tests/faults/. The signoff run applied it to a copy of the project, rebuilt the tool, simulated again only the rings that the patch changes and read every acceptance state against the committed calibration. The figures before the arrow come from the same signoff run without the fault, in mV except for unsolved_states.

| fault | planted bug | signoff | unsolved_states | single_worst_dvtp_mv | single_worst_dvtn_mv | split_worst_dvtp_mv | split_worst_dvtn_mv |
|---|---|---|---|---|---|---|---|
| f1_exchanged_frequencies | Deliberate test bug (fault F1): the pMOS-scaled and nMOS-scaled ring frequencies F1 and F2 are exchanged where T12 is formed, so T12 = 1/(n·F2) − 1/(n·F1). | pass: caught by spec:inversion_unsolved: 24 states (at most 0) at tt | 0 → 24 | 1.327 mV → none solved | 0.814 mV → none solved | 0.272 mV → none solved | 0.452 mV → none solved |
| f2_stage_count | Deliberate test bug (fault F2): the base ring is built with two stages more than the geometry and the calibration give it, so its period is read with the wrong stage count. | pass: caught by spec:inversion_unsolved: 24 states (at most 0) at tt | 0 → 24 | 1.327 mV → none solved | 0.814 mV → none solved | 0.272 mV → none solved | 0.452 mV → none solved |
| f3_long_scaled_device | Deliberate test bug (fault F3): in the nMOS-scaled ring, the m-scaled nMOS of the first stage is drawn with twice the kit's length (0.30 um for 0.15 um). | pass: caught by spec:inversion_single_dvtn: 25.8073 mV (at most 10) at tt | 0 → 4 | 1.327 → 30.214 (+28.887) | 0.814 → 25.807 (+24.994) | 0.272 → 29.124 (+28.851) | 0.452 → 25.593 (+25.142) |

The table below shows each fault at the off-grid state with |ΔVtp − ΔVtn| above 30 mV that it moved most.

| fault | state | ΔVtp − ΔVtn (mV) | true | clean single fit | faulted single fit | faulted split fit |
|---|---|---|---|---|---|---|
| f1_exchanged_frequencies | random 01 | -120.325 | (-64.546, +55.779) mV | (-63.270, +54.965) mV | unsolved: The reading lies outside the calibrated domain: Newton's method did not converge in 50 iterations, and its last iterate ΔVtp = 414.2026 mV, ΔVtn = -192.0468 mV lies beyond the corner ΔVtp = +102.0 mV, ΔVtn = -102.0 mV. All 50 steps were cut by the step limit, so the last iterate is not a reading. | unsolved: No half of the split fit can be chosen: the single fit, whose root chooses the half, refused the reading. |
| f2_stage_count | random 01 | -120.325 | (-64.546, +55.779) mV | (-63.270, +54.965) mV | unsolved: The reading lies outside the calibrated domain: its root ΔVtp = 194.0277 mV, ΔVtn = 63.1063 mV is beyond the edge ΔVtp = +102.0 mV. | unsolved: No half of the split fit can be chosen: the single fit, whose root chooses the half, refused the reading. |
| f3_long_scaled_device | random 12 | +55.205 | (-21.961, -77.167) mV | (-21.404, -77.337) mV | unsolved: The reading lies outside the calibrated domain: its root ΔVtp = 5.0815 mV, ΔVtn = -104.3500 mV is beyond the edge ΔVtn = -102.0 mV. | unsolved: No half of the split fit can be chosen: the single fit, whose root chooses the half, refused the reading. |

Signoff: `signoff run` of configuration rings, signoff 1.6c, verdict PASS, read from build/signoff/rings by `zigringvth inversion-report`

Acceptance run: `zigringvth accept --netlist /tmp/ci4/build/signoff/rings/spec/inversion/tt/cells.spice --report /tmp/ci4/build/signoff/rings/spec/inversion/tt/inversion.md`, zigringvth 0.1.0 at commit 833b007, ngspice-45, 2 workers, 2026-12-21 15:33 UTC
