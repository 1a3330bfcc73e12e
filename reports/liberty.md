# Fresh lpflow Liberty

The library `build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib` holds the lpflow cells at the fresh state, characterised on the kit's plain netlists. It was written by the run `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 6aeca53, ngspice-45, 2 workers, 2026-12-21 07:51 UTC. The signoff figures below were read from report.json of the signoff run `lpflow_plain` in `build/signoff/lpflow_plain` (signoff 1.6c, verdict PASS). That run is dated 2026-12-21 08:07 UTC from the modification time of report.json, and it read this very library file (sha256 beginning 0a1935eb5f75). Grid sizes, refinement rounds, between-point errors and pin capacitances come from the library's JSON record. The per-arc medians against the kit were computed by `zigringvth liberty-report` from signoff's `models/reference.tt.csv`, not by signoff. A table lookup must agree with ngspice within 5 % or 2 ps, whichever is larger, and an error is given in percent of the ngspice value.

## Kit reference

Signoff's median of |own − kit| / kit over the kit's tt tables is 12.564 %, within the specification's bound of 25 % on plain netlists and within the project's goal of 15 %. Signoff's own words are "12.564 % (at most 25), the median of 1880 entries; sky130_fd_sc_hd__lpflow_inputiso0p_1 is furthest, at 17.6%". Over all 1880 rows of the CSV this command finds 12.564 %.

| cell | arc | rows | arc median (%) | cell median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 432 | 11.63 | 11.63 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 196 | 11.15 | 11.15 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 196 | 10.92 | 11.14 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 468 | 11.27 | 11.14 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 196 | 16.10 | 17.59 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 196 | 18.68 | 17.59 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 196 | 14.57 | 14.57 |

## Table lookups against ngspice

Signoff simulates every arc in ngspice at one point of the written grid and at one point between grid points, and looks the same point up in the table. Its checks.arcs section has the status pass, with the note "compared only roughly, so a tighter bound is the project's to prove: capacitance".

| cell | arc | table | grid point | between point |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | delay rise | 0.09 ps (0.09 %) | 0.00 ps (0.01 %) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | delay fall | 0.16 ps (0.04 %) | 0.10 ps (0.11 %) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | slew rise | 0.43 ps (0.60 %) | 0.03 ps (0.14 %) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | slew fall | 1.26 ps (0.36 %) | 0.27 ps (0.27 %) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | delay rise | 0.02 ps (0.01 %) | 3.52 ps (0.45 %) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | delay fall | 0.14 ps (0.05 %) | 7.16 ps (2.04 %) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | slew rise | 0.08 ps (0.35 %) | 3.34 ps (0.33 %) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | slew fall | 0.11 ps (0.39 %) | 1.50 ps (3.60 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | delay rise | 0.00 ps (0.00 %) | 0.21 ps (0.21 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | delay fall | 0.09 ps (0.03 %) | 0.56 ps (0.21 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | slew rise | 0.16 ps (0.45 %) | 0.07 ps (0.10 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | slew fall | 0.62 ps (0.22 %) | 0.57 ps (0.29 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | delay rise | 1.62 ps (0.77 %) | 1.40 ps (0.49 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | delay fall | 0.13 ps (0.07 %) | 0.04 ps (0.07 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | slew rise | 0.26 ps (0.13 %) | 0.18 ps (0.12 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | slew fall | 0.30 ps (0.16 %) | 0.08 ps (0.15 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | delay rise | 1.39 ps (0.25 %) | 0.78 ps (0.20 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | delay fall | 0.10 ps (0.05 %) | 0.68 ps (0.40 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | slew rise | 3.43 ps (0.50 %) | 2.14 ps (0.45 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | slew fall | 0.05 ps (0.24 %) | 0.10 ps (0.12 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | delay rise | 3.04 ps (0.20 %) | 0.25 ps (0.11 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | delay fall | 0.02 ps (0.02 %) | 1.84 ps (1.38 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | slew rise | 9.34 ps (0.52 %) | 0.67 ps (0.37 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | slew fall | 0.09 ps (0.34 %) | 0.20 ps (0.84 %) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | delay rise | 4.10 ps (0.34 %) | 3.77 ps (1.48 %) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | delay fall | 0.19 ps (0.02 %) | 1.09 ps (0.54 %) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | slew rise | 5.44 ps (0.37 %) | 0.07 ps (0.18 %) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | slew fall | 1.61 ps (0.27 %) | 0.55 ps (1.56 %) |

| cell | arc | worst lookup | error | share of the bound | signoff status |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | slew rise, grid point | 0.43 ps (0.60 %) | 12 % | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | slew fall, between point | 1.50 ps (3.60 %) | 72 % | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | slew rise, grid point | 0.16 ps (0.45 %) | 8 % | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | delay rise, grid point | 1.62 ps (0.77 %) | 15 % | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | slew rise, grid point | 3.43 ps (0.50 %) | 10 % | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | delay fall, between point | 1.84 ps (1.38 %) | 28 % | pass |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | delay rise, between point | 3.77 ps (1.48 %) | 30 % | pass |

## Grid refinement

Each arc starts on the kit's grid, and index values are added until bilinear lookup meets the bound at every between point (the edge midpoints and cell centres of the grid). The worst between-point error of each table is given in percent of the ngspice value and in ps.

| cell | arc | kit grid | written grid | rounds | between points | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 7x7 | 9x12 | 2 | 283 | 2.84 % (3.14 ps) | 3.34 % (3.25 ps) | 2.78 % (2.93 ps) | 2.81 % (1.28 ps) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 7x7 | 7x7 | 1 | 120 | 3.93 % (6.65 ps) | 2.28 % (8.58 ps) | 2.44 % (1.13 ps) | 3.17 % (1.32 ps) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 7x7 | 7x7 | 1 | 120 | 3.37 % (7.33 ps) | 2.27 % (11.38 ps) | 1.55 % (2.24 ps) | 6.00 % (1.18 ps) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 7x7 | 9x13 | 2 | 308 | 1.62 % (1.17 ps) | 3.51 % (1.40 ps) | 1.92 % (0.83 ps) | 2.94 % (1.77 ps) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 7x7 | 7x7 | 1 | 120 | 4.17 % (6.26 ps) | 2.15 % (10.41 ps) | 2.05 % (0.78 ps) | 2.79 % (1.29 ps) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 7x7 | 7x7 | 1 | 120 | 1.47 % (3.79 ps) | 3.13 % (3.89 ps) | 0.34 % (0.26 ps) | 0.44 % (0.36 ps) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 7x7 | 7x7 | 1 | 120 | 1.60 % (4.19 ps) | 1.57 % (5.94 ps) | 0.48 % (0.19 ps) | 1.22 % (0.43 ps) |

## Pin capacitance

Capacitance is the input charge over the swing, at the middle kit slew and the smallest kit load.

| cell | pin | rise (fF) | fall (fF) | signoff |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 2.452 | 2.452 | pass: capacitance is 2.452 fF; charge over swing in ngspice is 2.449 to 2.453 fF |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.709 | 1.709 | pass: capacitance is 1.709 fF; charge over swing in ngspice is 1.706 to 1.709 fF |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 2.056 | 2.056 | pass: capacitance is 2.056 fF; charge over swing in ngspice is 2.054 to 2.057 fF |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 8.099 | 8.099 | pass: capacitance is 8.099 fF; charge over swing in ngspice is 7.183 to 8.142 fF |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 1.065 | 1.052 | pass: capacitance is 1.059 fF; charge over swing in ngspice is 0.9361 to 1.065 fF |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 1.090 | 1.090 | pass: capacitance is 1.09 fF; charge over swing in ngspice is 1.089 to 1.09 fF |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A | 5.623 | 5.623 | pass: capacitance is 5.623 fF; charge over swing in ngspice is 5.618 to 5.623 fF |

## Left-out arcs

No arc or cell was left out of the library.
