# Ring geometry study

The study repeats the ring grid for every k in [10, 20, 30] and every m in [30, 40] at 1.8 V, the nominal voltage (nom_voltage in the header of sky130_fd_sc_hd__tt_025C_1v80.lib). The base ring depends on k only, so 15 ring kinds were simulated. Each geometry has its own 9×9 grid from -100 to 100 mV in both shifts, its own single and split calibration, and the 20 off-grid acceptance states that the flow draws with its seed 126905431962416, read against that calibration.

## Choice

The study chose k = 10, m = 30. The rule takes the smallest ring area among the geometries whose calibration on the ±100 mV grid passes its Jacobian sign check, whose two fits solve all 20 acceptance states, and whose worst split-fit error is below 9.2 mV. That limit is the smaller of the specification's 10 mV inversion limit and the 9.2 mV in both shifts that the derate table tolerates: an inversion error that large moves the steepest derate by the 0.02 that the specification allows between derates from inferred and from applied shifts. The tolerance comes from the derate slopes of the run `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit c81e59f, ngspice-45, 2 workers, 2026-12-22 02:03 UTC (build/lib/derates/tolerance.json). Readability does not enter the choice of k and m. It decides the calibrated span of the chosen geometry.

- k = 10, m = 30: 3757 µm², worst split-fit error 0.45 mV, chosen.
- k = 10, m = 40: 4583 µm², worst split-fit error 0.52 mV, eligible, but larger (4583 µm² against 3757 µm²).
- k = 20, m = 30: 4996 µm², worst split-fit error 0.46 mV, eligible, but larger (4996 µm² against 3757 µm²).
- k = 20, m = 40: 5822 µm², worst split-fit error 0.53 mV, eligible, but larger (5822 µm² against 3757 µm²).
- k = 30, m = 30: 6235 µm², worst split-fit error 0.46 mV, eligible, but larger (6235 µm² against 3757 µm²).
- k = 30, m = 40: 7061 µm², worst split-fit error 0.54 mV, eligible, but larger (7061 µm² against 3757 µm²).

Note that the rule does not weigh orthogonality. The chosen geometry has a median angle of 36.8° and propagated errors of 1.31 mV (ΔVtp) and 0.77 mV (ΔVtn), while k = 30, m = 30 has the largest median angle, 50.2°, with 1.22 mV and 0.80 mV, at 6235 µm².

No candidate span of k = 10, m = 30 passes. The narrowest, ±100 mV, fails because 8 of its 81 grid points are unreadable, with the least angle 14.7° at (-100, 100) mV. The flow keeps the narrowest candidate as its grid, and the miss is listed as an open item.

## Orthogonality and inversion error

The contour angle is the angle between the gradients of T0 and T12, each divided by its own function's value, folded into 0° to 90°. Here it is taken from the single fit's gradients at every grid point. The propagated error is the largest shift error at any grid point when each of the three ring periods is off by up to 1e-4 of itself, with the worst signs, through the single fit's Jacobian. The inversion errors are the worst over the acceptance states, and a grid point is readable as defined under Reach below. The ring area counts every stage and load cell at the kit's 3.7536 µm² for clkinvkapwr_1, with a scaled stage counted as m cells.

| k | m | ring area (µm²) | least angle (°) | median angle (°) | propagated ΔVtp (mV) | propagated ΔVtn (mV) | single ΔVtp (mV) | single ΔVtn (mV) | split ΔVtp (mV) | split ΔVtn (mV) | unsolved | readable grid points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 30 | 3757 | 12.4 | 36.8 | 1.31 | 0.77 | 1.33 | 0.81 | 0.27 | 0.45 | 0 of 20 | 73 of 81 |
| 10 | 40 | 4583 | 9.4 | 31.8 | 1.65 | 0.99 | 1.57 | 1.01 | 0.36 | 0.52 | 0 of 20 | 64 of 81 |
| 20 | 30 | 4996 | 15.0 | 44.4 | 1.20 | 0.79 | 1.28 | 0.86 | 0.29 | 0.46 | 0 of 20 | 78 of 81 |
| 20 | 40 | 5822 | 11.3 | 38.5 | 1.52 | 1.04 | 1.54 | 1.01 | 0.38 | 0.53 | 0 of 20 | 72 of 81 |
| 30 | 30 | 6235 | 16.7 | 50.2 | 1.22 | 0.80 | 1.35 | 0.92 | 0.31 | 0.46 | 0 of 20 | 80 of 81 |
| 30 | 40 | 7061 | 12.6 | 43.7 | 1.57 | 1.09 | 1.56 | 1.07 | 0.40 | 0.54 | 0 of 20 | 77 of 81 |

## Reach

The three rings of every geometry were also simulated on a wide 9×9 grid from -250 to 250 mV. The angle and the Jacobian determinant of (T0, T12) come from the simulated surfaces by finite differences (central inside the grid, second order one-sided on its edges), not from a fit. A point is readable where the determinant has the sign it has at (0, 0) and the angle is at least 20°. In the maps below, `low` marks an angle under that limit and `sign` a determinant of the other sign. The wide map's step does not sample the edges of every candidate span, so each span is judged on its own grid in the next section.

| k | m | angle at (0, 0) (°) | least angle (°) | readable points | sign changes |
|---|---|---|---|---|---|
| 10 | 30 | 36.4 | 0.1 | 51 of 81 | 10 |
| 10 | 40 | 31.9 | 0.4 | 49 of 81 | 11 |
| 20 | 30 | 43.9 | 0.8 | 56 of 81 | 9 |
| 20 | 40 | 38.0 | 0.3 | 51 of 81 | 11 |
| 30 | 30 | 49.7 | 0.2 | 58 of 81 | 9 |
| 30 | 40 | 43.1 | 0.7 | 52 of 81 | 11 |

Along ΔVtn = 0 of the wide map of k = 20, m = 30, the angle is 1.3° at -250.0 mV, 8.5° at -187.5 mV, 18.5° at -125.0 mV, 30.2° at -62.5 mV, 43.9° at 0.0 mV, 59.9° at 62.5 mV, 77.6° at 125.0 mV, 84.3° at 187.5 mV, 68.8° at 250.0 mV. The determinant differs in sign from its sign at (0, 0) at (-250.0, -250.0) mV, (-250.0, -187.5) mV, (-250.0, -125.0) mV, (-250.0, -62.5) mV, (-250.0, 0.0) mV, (-250.0, 62.5) mV, (-250.0, 125.0) mV, (-250.0, 187.5) mV, (-250.0, 250.0) mV. The probe before the study saw 44° at (0, 0), less than 10° for ΔVtp ≤ −187 mV and a sign change at ΔVtp = −250 mV.

### Reach of k = 10, m = 30

| ΔVtp \ ΔVtn (mV) | -250.0 | -187.5 | -125.0 | -62.5 | 0.0 | 62.5 | 125.0 | 187.5 | 250.0 |
|---|---|---|---|---|---|---|---|---|---|
| -250.0 | 4 sign | 2 sign | 1 sign | 1 sign | 1 sign | 2 sign | 4 sign | 5 sign | 6 sign |
| -187.5 | 7 low | 8 low | 9 low | 8 low | 7 low | 5 low | 3 low | 2 low | 0 sign |
| -125.0 | 18 low | 19 low | 19 low | 17 low | 15 low | 13 low | 11 low | 8 low | 6 low |
| -62.5 | 31 | 31 | 30 | 28 | 25 | 22 | 19 low | 16 low | 13 low |
| 0.0 | 47 | 45 | 43 | 40 | 36 | 33 | 29 | 25 | 21 |
| 62.5 | 67 | 63 | 59 | 54 | 50 | 45 | 40 | 35 | 30 |
| 125.0 | 90 | 83 | 77 | 71 | 65 | 59 | 53 | 46 | 41 |
| 187.5 | 66 | 76 | 84 | 89 | 82 | 75 | 68 | 60 | 53 |
| 250.0 | 47 | 58 | 67 | 75 | 82 | 90 | 82 | 74 | 66 |

### Reach of k = 10, m = 40

| ΔVtp \ ΔVtn (mV) | -250.0 | -187.5 | -125.0 | -62.5 | 0.0 | 62.5 | 125.0 | 187.5 | 250.0 |
|---|---|---|---|---|---|---|---|---|---|
| -250.0 | 7 sign | 5 sign | 4 sign | 4 sign | 4 sign | 5 sign | 6 sign | 7 sign | 8 sign |
| -187.5 | 2 low | 4 low | 5 low | 5 low | 4 low | 3 low | 1 low | 0 sign | 2 sign |
| -125.0 | 12 low | 14 low | 14 low | 13 low | 12 low | 10 low | 8 low | 6 low | 4 low |
| -62.5 | 23 | 25 | 24 | 23 | 21 | 19 low | 16 low | 13 low | 11 low |
| 0.0 | 37 | 38 | 37 | 35 | 32 | 29 | 25 | 22 | 18 low |
| 62.5 | 55 | 54 | 51 | 48 | 45 | 41 | 36 | 32 | 27 |
| 125.0 | 78 | 73 | 69 | 64 | 59 | 54 | 49 | 43 | 38 |
| 187.5 | 76 | 84 | 89 | 82 | 76 | 70 | 63 | 56 | 50 |
| 250.0 | 54 | 65 | 73 | 81 | 88 | 85 | 77 | 70 | 62 |

### Reach of k = 20, m = 30

| ΔVtp \ ΔVtn (mV) | -250.0 | -187.5 | -125.0 | -62.5 | 0.0 | 62.5 | 125.0 | 187.5 | 250.0 |
|---|---|---|---|---|---|---|---|---|---|
| -250.0 | 10 sign | 5 sign | 2 sign | 1 sign | 1 sign | 2 sign | 4 sign | 5 sign | 6 sign |
| -187.5 | 4 low | 9 low | 10 low | 10 low | 8 low | 7 low | 5 low | 3 low | 1 low |
| -125.0 | 21 | 24 | 23 | 21 | 19 low | 16 low | 13 low | 10 low | 8 low |
| -62.5 | 43 | 41 | 38 | 34 | 30 | 26 | 23 | 19 low | 16 low |
| 0.0 | 71 | 62 | 55 | 49 | 44 | 39 | 34 | 29 | 25 |
| 62.5 | 81 | 85 | 75 | 67 | 60 | 53 | 47 | 41 | 35 |
| 125.0 | 58 | 73 | 84 | 86 | 78 | 70 | 62 | 54 | 47 |
| 187.5 | 40 | 54 | 65 | 75 | 84 | 87 | 78 | 69 | 61 |
| 250.0 | 28 | 40 | 50 | 60 | 69 | 78 | 87 | 83 | 75 |

### Reach of k = 20, m = 40

| ΔVtp \ ΔVtn (mV) | -250.0 | -187.5 | -125.0 | -62.5 | 0.0 | 62.5 | 125.0 | 187.5 | 250.0 |
|---|---|---|---|---|---|---|---|---|---|
| -250.0 | 13 sign | 9 sign | 6 sign | 5 sign | 4 sign | 5 sign | 6 sign | 7 sign | 8 sign |
| -187.5 | 2 sign | 3 low | 5 low | 5 low | 5 low | 4 low | 2 low | 0 low | 1 sign |
| -125.0 | 11 low | 15 low | 17 low | 16 low | 14 low | 12 low | 10 low | 8 low | 5 low |
| -62.5 | 28 | 31 | 30 | 28 | 25 | 22 | 19 low | 16 low | 13 low |
| 0.0 | 52 | 50 | 46 | 42 | 38 | 34 | 30 | 26 | 22 |
| 62.5 | 83 | 73 | 66 | 59 | 53 | 48 | 43 | 37 | 32 |
| 125.0 | 68 | 82 | 87 | 78 | 71 | 64 | 57 | 50 | 44 |
| 187.5 | 46 | 60 | 72 | 82 | 89 | 81 | 73 | 65 | 57 |
| 250.0 | 32 | 44 | 55 | 65 | 74 | 83 | 88 | 79 | 70 |

### Reach of k = 30, m = 30

| ΔVtp \ ΔVtn (mV) | -250.0 | -187.5 | -125.0 | -62.5 | 0.0 | 62.5 | 125.0 | 187.5 | 250.0 |
|---|---|---|---|---|---|---|---|---|---|
| -250.0 | 17 sign | 8 sign | 4 sign | 2 sign | 2 sign | 3 sign | 4 sign | 5 sign | 6 sign |
| -187.5 | 0 low | 9 low | 11 low | 11 low | 10 low | 7 low | 5 low | 3 low | 1 low |
| -125.0 | 26 | 29 | 27 | 24 | 21 | 18 low | 15 low | 12 low | 9 low |
| -62.5 | 64 | 53 | 46 | 39 | 34 | 30 | 25 | 21 | 18 low |
| 0.0 | 81 | 78 | 66 | 57 | 50 | 44 | 38 | 33 | 28 |
| 62.5 | 58 | 78 | 87 | 76 | 67 | 60 | 52 | 45 | 39 |
| 125.0 | 42 | 59 | 72 | 84 | 86 | 77 | 68 | 59 | 52 |
| 187.5 | 30 | 43 | 55 | 66 | 76 | 86 | 85 | 75 | 66 |
| 250.0 | 21 | 32 | 42 | 52 | 61 | 71 | 81 | 89 | 80 |

### Reach of k = 30, m = 40

| ΔVtp \ ΔVtn (mV) | -250.0 | -187.5 | -125.0 | -62.5 | 0.0 | 62.5 | 125.0 | 187.5 | 250.0 |
|---|---|---|---|---|---|---|---|---|---|
| -250.0 | 21 sign | 13 sign | 9 sign | 6 sign | 5 sign | 5 sign | 6 sign | 7 sign | 8 sign |
| -187.5 | 7 sign | 1 low | 5 low | 6 low | 6 low | 4 low | 2 low | 1 low | 1 sign |
| -125.0 | 10 low | 18 low | 19 low | 18 low | 16 low | 14 low | 11 low | 9 low | 6 low |
| -62.5 | 37 | 39 | 36 | 33 | 29 | 25 | 21 | 18 low | 15 low |
| 0.0 | 78 | 65 | 56 | 49 | 43 | 38 | 33 | 29 | 24 |
| 62.5 | 67 | 88 | 78 | 68 | 60 | 54 | 47 | 41 | 35 |
| 125.0 | 46 | 65 | 80 | 89 | 79 | 71 | 63 | 55 | 48 |
| 187.5 | 32 | 47 | 60 | 71 | 82 | 89 | 80 | 70 | 62 |
| 250.0 | 22 | 35 | 46 | 56 | 66 | 75 | 85 | 85 | 76 |

## Calibrated span of k = 10, m = 30

Each candidate span has its own 9×9 grid, calibration and 20 acceptance states drawn with the flow's seed. A span passes when every point of its grid is readable by the rule above, its calibration passes its Jacobian sign check, and both fits invert every acceptance state within 9.2 mV. The column of corner starts counts the solved states for which a Newton start at a corner of either fit left the domain or ended outside it. Such a start does not fail the uniqueness check, and the rule before this study refused every one of those states.

| span | least angle (°) | readable grid points | calibration check | single ΔVtp (mV) | single ΔVtn (mV) | split ΔVtp (mV) | split ΔVtn (mV) | unsolved | solved with a corner start outside | passes |
|---|---|---|---|---|---|---|---|---|---|---|
| ±100 mV | 14.7 | 73 of 81 | passes | 1.33 | 0.81 | 0.27 | 0.45 | 0 of 20 | 0 | no |
| ±150 mV | 6.4 | 62 of 81 | passes | 5.90 | 3.45 | 1.19 | 1.78 | 0 of 20 | 7 | no |
| ±200 mV | 0.5 | 56 of 81 | fails | unsolved | unsolved | unsolved | unsolved | 20 of 20 | 0 | no |
| ±250 mV | 0.1 | 51 of 81 | fails | unsolved | unsolved | unsolved | unsolved | 20 of 20 | 0 | no |

### Angles on the ±100 mV grid

| ΔVtp \ ΔVtn (mV) | -100.0 | -75.0 | -50.0 | -25.0 | 0.0 | 25.0 | 50.0 | 75.0 | 100.0 |
|---|---|---|---|---|---|---|---|---|---|
| -100.0 | 22 | 21 | 20 | 19 low | 19 low | 18 low | 17 low | 16 low | 15 low |
| -75.0 | 26 | 26 | 25 | 24 | 23 | 22 | 21 | 19 low | 18 low |
| -50.0 | 31 | 30 | 29 | 28 | 27 | 26 | 25 | 23 | 22 |
| -25.0 | 36 | 35 | 34 | 33 | 31 | 30 | 29 | 27 | 26 |
| 0.0 | 41 | 40 | 39 | 37 | 36 | 35 | 33 | 32 | 30 |
| 25.0 | 47 | 46 | 44 | 43 | 41 | 40 | 38 | 36 | 35 |
| 50.0 | 53 | 52 | 50 | 48 | 47 | 45 | 43 | 41 | 39 |
| 75.0 | 60 | 58 | 56 | 54 | 52 | 50 | 48 | 46 | 44 |
| 100.0 | 66 | 64 | 62 | 60 | 58 | 56 | 54 | 51 | 49 |

### Angles on the ±150 mV grid

| ΔVtp \ ΔVtn (mV) | -150.0 | -112.5 | -75.0 | -37.5 | 0.0 | 37.5 | 75.0 | 112.5 | 150.0 |
|---|---|---|---|---|---|---|---|---|---|
| -150.0 | 14 low | 14 low | 13 low | 12 low | 11 low | 10 low | 9 low | 8 low | 6 low |
| -112.5 | 21 | 20 | 19 low | 18 low | 17 low | 16 low | 14 low | 13 low | 11 low |
| -75.0 | 28 | 27 | 26 | 24 | 23 | 21 | 19 low | 18 low | 16 low |
| -37.5 | 35 | 34 | 33 | 31 | 29 | 27 | 25 | 23 | 21 |
| 0.0 | 44 | 42 | 40 | 38 | 36 | 34 | 32 | 29 | 27 |
| 37.5 | 53 | 51 | 49 | 46 | 44 | 41 | 39 | 36 | 33 |
| 75.0 | 64 | 61 | 58 | 55 | 52 | 49 | 46 | 43 | 40 |
| 112.5 | 75 | 71 | 68 | 65 | 61 | 58 | 55 | 51 | 48 |
| 150.0 | 86 | 82 | 78 | 74 | 71 | 67 | 63 | 59 | 55 |

### Angles on the ±200 mV grid

| ΔVtp \ ΔVtn (mV) | -200.0 | -150.0 | -100.0 | -50.0 | 0.0 | 50.0 | 100.0 | 150.0 | 200.0 |
|---|---|---|---|---|---|---|---|---|---|
| -200.0 | 5 low | 6 low | 6 low | 6 low | 5 low | 4 low | 2 low | 1 low | 0 sign |
| -150.0 | 14 low | 14 low | 14 low | 13 low | 12 low | 10 low | 8 low | 7 low | 5 low |
| -100.0 | 23 | 23 | 22 | 21 | 19 low | 17 low | 15 low | 13 low | 11 low |
| -50.0 | 34 | 33 | 31 | 29 | 27 | 25 | 22 | 19 low | 17 low |
| 0.0 | 46 | 44 | 42 | 39 | 36 | 33 | 30 | 27 | 24 |
| 50.0 | 60 | 57 | 53 | 50 | 47 | 43 | 39 | 36 | 32 |
| 100.0 | 76 | 71 | 67 | 63 | 58 | 54 | 50 | 45 | 41 |
| 150.0 | 87 | 87 | 82 | 76 | 71 | 66 | 61 | 56 | 51 |
| 200.0 | 71 | 78 | 85 | 90 | 84 | 78 | 72 | 66 | 61 |

### Angles on the ±250 mV grid

| ΔVtp \ ΔVtn (mV) | -250.0 | -187.5 | -125.0 | -62.5 | 0.0 | 62.5 | 125.0 | 187.5 | 250.0 |
|---|---|---|---|---|---|---|---|---|---|
| -250.0 | 4 sign | 2 sign | 1 sign | 1 sign | 1 sign | 2 sign | 4 sign | 5 sign | 6 sign |
| -187.5 | 7 low | 8 low | 9 low | 8 low | 7 low | 5 low | 3 low | 2 low | 0 sign |
| -125.0 | 18 low | 19 low | 19 low | 17 low | 15 low | 13 low | 11 low | 8 low | 6 low |
| -62.5 | 31 | 31 | 30 | 28 | 25 | 22 | 19 low | 16 low | 13 low |
| 0.0 | 47 | 45 | 43 | 40 | 36 | 33 | 29 | 25 | 21 |
| 62.5 | 67 | 63 | 59 | 54 | 50 | 45 | 40 | 35 | 30 |
| 125.0 | 90 | 83 | 77 | 71 | 65 | 59 | 53 | 46 | 41 |
| 187.5 | 66 | 76 | 84 | 89 | 82 | 75 | 68 | 60 | 53 |
| 250.0 | 47 | 58 | 67 | 75 | 82 | 90 | 82 | 74 | 66 |

## Comparison with the 45 nm results

"A transistor threshold measurement method that uses no measuring instrument" (section 3.4) found the contours of k = 10 too close to parallel at 45 nm and 1.4 V, good orthogonality from k = 20, and chose k = 20 for its smaller area. With the split fit it reached errors under 5 mV at m = 40 (section 3.6). Here the greatest median angle is 36.8° for k = 10 and 44.4° for k = 20, so orthogonality grows with k as it did there. The worst split-fit errors of all geometries lie between 0.45 and 0.54 mV, and the smallest error of each k comes with m = 30 at k = 10, m = 30 at k = 20, m = 30 at k = 30. These simulated rings carry no measurement noise, which is why the error rule alone does not penalise the flatter angles of k = 10 (the propagated errors above show what noise would do). The comparison is for orientation only and gates nothing, because the process, the supply and the threshold ranges differ.

## Figures

![Iso-lines of T0 and T12 of k = 10, m = 30 over the wide map](geometry_iso_lines.svg)

![Angle maps of every geometry over the wide map](geometry_angles.svg)

## Run

The figures come from the run `zigringvth geometry -j 5 --build /tmp/zr-geo --results /tmp/zr-geo/geometry/study.json --report /tmp/zr-geo/reports/geometry.md`, zigringvth 0.1.0 at commit f65023a, ngspice-45, 5 workers, 2026-12-22 01:43 UTC. It took 1505 s of wall time on 5 workers. It simulated 3255 ring runs (42315 periods, discarded ones included) and read 0 from the cache. The core time per simulated period (wall time times workers over periods simulated, so start-up and idle tails included) was 0.178 s. The study record of that run holds every simulated period, and this file and its figures are generated from it, by `zigringvth geometry` at the end of the run or by `zigringvth geometry-report` later. The study ran with another error limit, and `zigringvth geometry-report --tolerance` applied the one above to its record afterwards, after checking that the record's choice of k and m follows the rule under it.
