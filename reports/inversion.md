# Threshold inversion

The rings (11 stages, k = 20, m = 30, 1.8 V) were simulated at 20 off-grid states and at the named states, and each state was read against the committed calibration `calibration/sky130_tt_1v80_n11_k20_m30.toml` with the single nested quadratic fit and with the two-piece split fit. The split fit solves only the half that the single-fit root falls in, the upper half from ΔVtp = 0 mV up. The off-grid states never enter either fit. The specification's limit is 10 mV on each shift for each fit, and no state may be left unsolved.

| figure | value |
|---|---|
| single_worst_dvtp_mv | 1.281 mV |
| single_worst_dvtn_mv | 0.859 mV |
| split_worst_dvtp_mv | 0.293 mV |
| split_worst_dvtn_mv | 0.455 mV |
| unsolved_states | 0 |

On the shared row ΔVtp = 0 mV the two halves differ by at most 35.3 fs in T0 and 32.1 fs in T12 over the ΔVtn span.

## Single fit

| state | true ΔVtp (mV) | true ΔVtn (mV) | last interval | inferred ΔVtp (mV) | inferred ΔVtn (mV) | error ΔVtp (mV) | error ΔVtn (mV) |
|---|---|---|---|---|---|---|---|
| random 01 | -64.546 | +55.779 | no | -63.303 | +54.978 | +1.243 | -0.801 |
| random 02 | +81.562 | +61.771 | yes | +81.444 | +61.576 | -0.118 | -0.196 |
| random 03 | +12.274 | -63.436 | no | +11.869 | -62.938 | -0.404 | +0.498 |
| random 04 | +46.257 | +27.303 | no | +45.608 | +27.425 | -0.649 | +0.122 |
| random 05 | +82.634 | +86.612 | yes | +82.498 | +86.654 | -0.136 | +0.042 |
| random 06 | +12.716 | +89.857 | yes | +12.427 | +90.022 | -0.290 | +0.165 |
| random 07 | -52.013 | +65.723 | no | -50.732 | +64.960 | +1.281 | -0.763 |
| random 08 | -35.588 | -34.581 | no | -34.720 | -34.799 | +0.868 | -0.217 |
| random 09 | -37.821 | -53.202 | no | -36.945 | -53.408 | +0.876 | -0.206 |
| random 10 | -47.741 | +85.183 | yes | -46.581 | +84.678 | +1.160 | -0.504 |
| random 11 | +65.077 | +47.961 | no | +64.587 | +47.910 | -0.491 | -0.051 |
| random 12 | -21.961 | -77.167 | yes | -21.368 | -77.390 | +0.593 | -0.224 |
| random 13 | +44.194 | -22.302 | no | +43.427 | -21.716 | -0.767 | +0.587 |
| random 14 | -43.786 | -20.789 | no | -42.740 | -21.176 | +1.046 | -0.388 |
| random 15 | -37.402 | -46.073 | no | -36.551 | -46.256 | +0.851 | -0.183 |
| random 16 | -46.584 | -88.804 | yes | -45.304 | -89.663 | +1.280 | -0.859 |
| random 17 | -41.800 | +67.238 | no | -40.650 | +66.551 | +1.150 | -0.687 |
| random 18 | +65.376 | +62.375 | no | +64.872 | +62.349 | -0.505 | -0.027 |
| random 19 | +77.258 | -84.722 | yes | +76.911 | -84.500 | -0.347 | +0.222 |
| random 20 | -37.929 | -80.302 | yes | -36.916 | -80.830 | +1.014 | -0.527 |
| fresh | +0.000 | +0.000 | no | +0.040 | +0.004 | +0.040 | +0.004 |
| aged 1.000e5 s | +13.626 | +0.000 | no | +13.335 | +0.175 | -0.291 | +0.175 |
| aged 1.000e7 s | +29.356 | +0.000 | no | +28.779 | +0.310 | -0.577 | +0.310 |
| aged 3.150e8 s | +52.169 | +0.000 | no | +51.481 | +0.351 | -0.689 | +0.351 |

## Split fit

| state | true ΔVtp (mV) | true ΔVtn (mV) | last interval | half | inferred ΔVtp (mV) | inferred ΔVtn (mV) | error ΔVtp (mV) | error ΔVtn (mV) |
|---|---|---|---|---|---|---|---|---|
| random 01 | -64.546 | +55.779 | no | lower | -64.290 | +55.427 | +0.256 | -0.352 |
| random 02 | +81.562 | +61.771 | yes | upper | +81.509 | +61.551 | -0.053 | -0.220 |
| random 03 | +12.274 | -63.436 | no | upper | +12.247 | -63.163 | -0.026 | +0.273 |
| random 04 | +46.257 | +27.303 | no | upper | +46.330 | +27.098 | +0.073 | -0.205 |
| random 05 | +82.634 | +86.612 | yes | upper | +82.534 | +86.642 | -0.100 | +0.030 |
| random 06 | +12.716 | +89.857 | yes | upper | +12.795 | +89.873 | +0.079 | +0.016 |
| random 07 | -52.013 | +65.723 | no | lower | -51.902 | +65.477 | +0.111 | -0.245 |
| random 08 | -35.588 | -34.581 | no | lower | -35.829 | -34.196 | -0.241 | +0.385 |
| random 09 | -37.821 | -53.202 | no | lower | -38.099 | -52.753 | -0.278 | +0.449 |
| random 10 | -47.741 | +85.183 | yes | lower | -47.752 | +85.173 | -0.011 | -0.010 |
| random 11 | +65.077 | +47.961 | no | upper | +65.057 | +47.712 | -0.020 | -0.249 |
| random 12 | -21.961 | -77.167 | yes | lower | -22.188 | -76.899 | -0.227 | +0.268 |
| random 13 | +44.194 | -22.302 | no | upper | +44.177 | -22.105 | -0.017 | +0.197 |
| random 14 | -43.786 | -20.789 | no | lower | -43.934 | -20.545 | -0.148 | +0.243 |
| random 15 | -37.402 | -46.073 | no | lower | -37.695 | -45.618 | -0.293 | +0.455 |
| random 16 | -46.584 | -88.804 | yes | lower | -46.563 | -88.885 | +0.021 | -0.080 |
| random 17 | -41.800 | +67.238 | no | lower | -41.794 | +67.051 | +0.007 | -0.187 |
| random 18 | +65.376 | +62.375 | no | upper | +65.334 | +62.162 | -0.042 | -0.213 |
| random 19 | +77.258 | -84.722 | yes | upper | +77.116 | -84.626 | -0.141 | +0.097 |
| random 20 | -37.929 | -80.302 | yes | lower | -38.091 | -80.118 | -0.162 | +0.184 |
| fresh | +0.000 | +0.000 | no | upper | -0.080 | +0.052 | -0.080 | +0.052 |
| aged 1.000e5 s | +13.626 | +0.000 | no | upper | +13.747 | -0.034 | +0.121 | -0.034 |
| aged 1.000e7 s | +29.356 | +0.000 | no | upper | +29.485 | -0.039 | +0.129 | -0.039 |
| aged 3.150e8 s | +52.169 | +0.000 | no | upper | +52.161 | +0.020 | -0.008 | +0.020 |

The named states lie on ΔVtn = 0 and are not part of the worst figures, which cover the off-grid states only. A state counts in unsolved_states when either fit leaves it unsolved.

## Error histograms

Counts of the off-grid states by inversion error, in bins of 0.25 mV. A value on a bin edge counts in the bin above it.

| error (mV) | single ΔVtp | single ΔVtn | split ΔVtp | split ΔVtn |
|---|---|---|---|---|
| [-1.00, -0.75) | 1 | 3 | 0 | 0 |
| [-0.75, -0.50) | 2 | 3 | 0 | 0 |
| [-0.50, -0.25) | 4 | 1 | 2 | 1 |
| [-0.25, +0.00) | 2 | 7 | 12 | 8 |
| [+0.00, +0.25) | 0 | 4 | 5 | 6 |
| [+0.25, +0.50) | 0 | 1 | 1 | 5 |
| [+0.50, +0.75) | 1 | 1 | 0 | 0 |
| [+0.75, +1.00) | 3 | 0 | 0 | 0 |
| [+1.00, +1.25) | 5 | 0 | 0 | 0 |
| [+1.25, +1.50) | 2 | 0 | 0 | 0 |

![single fit](inversion_single.svg)
![split fit](inversion_split.svg)

## Planted faults

Each fault is a patch under tests/faults/. The signoff run applied it to a copy of the project, rebuilt the tool, simulated again only the rings that the patch changes and read every acceptance state against the committed calibration. The figures before the arrow come from the same signoff run without the fault, in mV except for unsolved_states.

| fault | planted bug | signoff | unsolved_states | single_worst_dvtp_mv | single_worst_dvtn_mv | split_worst_dvtp_mv | split_worst_dvtn_mv |
|---|---|---|---|---|---|---|---|
| f1_exchanged_frequencies | Deliberate test bug (fault F1): the pMOS-scaled and nMOS-scaled ring frequencies F1 and F2 are exchanged where T12 is formed, so T12 = 1/(n·F2) − 1/(n·F1). | pass: caught by spec:inversion_unsolved: 24 states (at most 0) at tt | 0 → 24 | 1.281 mV → none solved | 0.859 mV → none solved | 0.293 mV → none solved | 0.455 mV → none solved |
| f2_stage_count | Deliberate test bug (fault F2): the base ring is built with two stages more than the geometry and the calibration give it, so its period is read with the wrong stage count. | pass: caught by spec:inversion_unsolved: 24 states (at most 0) at tt | 0 → 24 | 1.281 mV → none solved | 0.859 mV → none solved | 0.293 mV → none solved | 0.455 mV → none solved |
| f3_long_scaled_device | Deliberate test bug (fault F3): in the nMOS-scaled ring, the m-scaled nMOS of the first stage is drawn with twice the kit's length (0.30 um for 0.15 um). | pass: caught by spec:inversion_single_dvtn: 22.5328 mV (at most 10) at tt | 0 → 3 | 1.281 → 24.355 (+23.074) | 0.859 → 22.533 (+21.674) | 0.293 → 23.207 (+22.914) | 0.455 → 22.479 (+22.024) |

The table below shows each fault at the off-grid state with |ΔVtp − ΔVtn| above 30 mV that it moved most.

| fault | state | ΔVtp − ΔVtn (mV) | true | clean single fit | faulted single fit | faulted split fit |
|---|---|---|---|---|---|---|
| f1_exchanged_frequencies | random 01 | -120.325 | (-64.546, +55.779) mV | (-63.303, +54.978) mV | unsolved: The reading lies outside the calibrated domain: Newton's method stopped without converging at ΔVtp = 376.8573 mV, ΔVtn = -192.0745 mV, beyond the corner ΔVtp = +102.0 mV, ΔVtn = -102.0 mV. | unsolved: no half is chosen without a single-fit root |
| f2_stage_count | random 01 | -120.325 | (-64.546, +55.779) mV | (-63.303, +54.978) mV | unsolved: The reading lies outside the calibrated domain: its root ΔVtp = 170.5714 mV, ΔVtn = 89.2043 mV is beyond the edge ΔVtp = +102.0 mV. | unsolved: no half is chosen without a single-fit root |
| f3_long_scaled_device | random 16 | +42.221 | (-46.584, -88.804) mV | (-45.304, -89.663) mV | unsolved: The reading lies outside the calibrated domain: its root ΔVtp = -18.7376 mV, ΔVtn = -115.6532 mV is beyond the edge ΔVtn = -102.0 mV. | unsolved: no half is chosen without a single-fit root |

Signoff: `signoff run` of configuration rings, signoff 1.6c, verdict PASS, read from build/signoff/rings by `zigringvth inversion-report`

Acceptance run: `zigringvth accept --netlist /tmp/zr/ci/build/signoff/rings/spec/inversion/tt/cells.spice --report /tmp/zr/ci/build/signoff/rings/spec/inversion/tt/inversion.md`, zigringvth 0.1.0 at commit e141fe7, ngspice-45, 8 workers, 2026-12-20 20:06 UTC
