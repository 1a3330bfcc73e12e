# Fresh lpflow Liberty

The library `build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib` holds the lpflow cells at the fresh state, characterised on the kit's plain netlists. It was written by the run `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 01dd771, ngspice-45, 2 workers, 2026-12-21 20:31 UTC. The signoff figures below were read from report.json of the signoff run `lpflow_plain` in `build/signoff/lpflow_plain` (signoff 1.6c, verdict PASS). That run is dated 2026-12-21 20:55 UTC from the modification time of report.json, and it read this very library file (sha256 beginning a8365f33159d). Grid sizes, refinement rounds, between-point errors and pin capacitances come from the library's JSON record. The per-arc medians against the kit were computed by `zigringvth liberty-report` from signoff's `models/reference.tt.csv`, not by signoff. A table lookup must agree with ngspice within 5 % or 2 ps, whichever is larger, and an error is given in percent of the ngspice value.

## Kit reference

Signoff's median of |own − kit| / kit over the kit's tt tables is 13.136 %, within the specification's bound of 25 % on plain netlists and within the project's goal of 15 %. Signoff's own words are "13.136 % (at most 25), the median of 2732 entries; sky130_fd_sc_hd__lpflow_inputiso0p_1 is furthest, at 17.6%". Over all 2732 rows of the CSV this command finds 13.136 %.

| cell | arc | rows | arc median (%) | cell median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 572 | 11.46 | 11.46 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 320 | 13.71 | 13.71 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 196 | 10.84 | 11.39 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 572 | 11.62 | 11.39 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 288 | 16.48 | 17.62 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 196 | 18.70 | 17.62 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 196 | 13.86 | 15.44 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 196 | 19.50 | 15.44 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 196 | 14.57 | 14.57 |

## Table lookups against ngspice

Signoff simulates every arc in ngspice at one point of the written grid and at one point between grid points, and looks the same point up in the table. Its checks.arcs section has the status pass, with the note "compared only roughly, so a tighter bound is the project's to prove: setup, hold, pulse, capacitance".

| cell | arc | table | grid point | between point |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | delay rise | 4.83 ps (0.54 %) | 0.00 ps (0.01 %) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | delay fall | 0.20 ps (0.12 %) | 0.10 ps (0.11 %) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | slew rise | 4.73 ps (0.39 %) | 0.03 ps (0.14 %) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | slew fall | 0.62 ps (0.40 %) | 0.26 ps (0.27 %) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | delay rise | 0.00 ps (0.00 %) | 1.45 ps (0.45 %) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | delay fall | 0.14 ps (0.04 %) | 2.23 ps (0.71 %) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | slew rise | 0.14 ps (0.48 %) | 0.93 ps (0.26 %) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | slew fall | 0.11 ps (0.29 %) | 0.48 ps (1.22 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | delay rise | 0.00 ps (0.00 %) | 0.22 ps (0.22 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | delay fall | 0.10 ps (0.03 %) | 0.56 ps (0.21 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | slew rise | 0.14 ps (0.40 %) | 0.06 ps (0.10 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | slew fall | 0.61 ps (0.22 %) | 0.57 ps (0.29 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | delay rise | 0.04 ps (0.02 %) | 2.79 ps (0.53 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | delay fall | 0.06 ps (0.03 %) | 0.04 ps (0.08 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | slew rise | 0.16 ps (0.09 %) | 2.67 ps (0.89 %) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | slew fall | 0.27 ps (0.14 %) | 0.08 ps (0.13 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | delay rise | 0.34 ps (0.13 %) | 0.42 ps (0.36 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | delay fall | 0.09 ps (0.04 %) | 0.39 ps (0.08 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | slew rise | 1.21 ps (0.46 %) | 0.10 ps (0.13 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | slew fall | 0.15 ps (0.57 %) | 1.48 ps (0.30 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | delay rise | 7.31 ps (0.47 %) | 0.23 ps (0.10 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | delay fall | 0.02 ps (0.02 %) | 1.84 ps (1.38 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | slew rise | 8.71 ps (0.49 %) | 0.66 ps (0.36 %) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | slew fall | 0.09 ps (0.34 %) | 0.20 ps (0.84 %) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | delay rise | 0.03 ps (0.04 %) | 4.44 ps (2.33 %) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | delay fall | 0.01 ps (0.00 %) | 2.65 ps (0.33 %) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | slew rise | 0.02 ps (0.09 %) | 0.10 ps (0.32 %) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | slew fall | 0.26 ps (0.32 %) | 1.58 ps (0.32 %) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | delay rise | 0.07 ps (0.04 %) | 0.70 ps (0.07 %) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | delay fall | 0.81 ps (0.30 %) | 1.35 ps (0.20 %) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | slew rise | 0.09 ps (0.17 %) | 5.88 ps (0.50 %) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | slew fall | 0.05 ps (0.11 %) | 1.21 ps (0.25 %) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | delay rise | 2.99 ps (0.25 %) | 3.75 ps (1.47 %) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | delay fall | 3.84 ps (0.45 %) | 1.09 ps (0.54 %) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | slew rise | 5.42 ps (0.37 %) | 0.09 ps (0.24 %) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | slew fall | 1.01 ps (0.17 %) | 0.53 ps (1.50 %) |

| cell | arc | worst lookup | error | share of the bound | signoff status |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | delay rise, grid point | 4.83 ps (0.54 %) | 11 % | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | slew fall, between point | 0.48 ps (1.22 %) | 24 % | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | slew rise, grid point | 0.14 ps (0.40 %) | 7 % | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | slew rise, between point | 2.67 ps (0.89 %) | 18 % | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | slew rise, grid point | 1.21 ps (0.46 %) | 9 % | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | delay fall, between point | 1.84 ps (1.38 %) | 28 % | pass |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | delay rise, between point | 4.44 ps (2.33 %) | 47 % | pass |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | slew rise, between point | 5.88 ps (0.50 %) | 10 % | pass |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | delay rise, between point | 3.75 ps (1.47 %) | 29 % | pass |

## Grid refinement

Each arc starts on the kit's grid, and index values are added until bilinear lookup meets the bound at every between point (the edge midpoints and cell centres of the grid). The worst between-point error of each table is given in percent of the ngspice value and in ps.

| cell | arc | kit grid | written grid | rounds | between points | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 7x7 | 11x13 | 2 | 382 | 1.84 % (6.71 ps) | 2.37 % (1.06 ps) | 1.94 % (0.71 ps) | 3.16 % (0.81 ps) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 7x7 | 8x10 | 2 | 205 | 2.82 % (3.61 ps) | 2.01 % (4.49 ps) | 2.29 % (3.12 ps) | 1.76 % (1.69 ps) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 7x7 | 7x7 | 1 | 120 | 3.37 % (7.33 ps) | 2.27 % (11.38 ps) | 1.66 % (2.41 ps) | 6.00 % (1.18 ps) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 7x7 | 11x13 | 2 | 382 | 1.23 % (4.44 ps) | 3.29 % (1.30 ps) | 1.43 % (0.50 ps) | 2.72 % (0.71 ps) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 7x7 | 8x9 | 2 | 183 | 2.75 % (3.58 ps) | 2.04 % (6.38 ps) | 1.30 % (1.14 ps) | 4.61 % (0.93 ps) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 7x7 | 7x7 | 1 | 120 | 1.47 % (3.79 ps) | 3.13 % (3.89 ps) | 0.40 % (0.30 ps) | 0.50 % (0.41 ps) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 7x7 | 7x7 | 1 | 120 | 3.21 % (7.77 ps) | 1.63 % (9.59 ps) | 1.90 % (0.80 ps) | 2.44 % (1.57 ps) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 7x7 | 7x7 | 1 | 120 | 2.39 % (5.08 ps) | 1.99 % (6.88 ps) | 0.69 % (0.28 ps) | 2.22 % (1.16 ps) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 7x7 | 7x7 | 1 | 120 | 1.60 % (4.19 ps) | 1.57 % (5.93 ps) | 0.55 % (0.21 ps) | 1.18 % (0.42 ps) |

## Pin capacitance

Capacitance is the input charge over the swing, at the middle kit slew and the smallest kit load.

| cell | pin | rise (fF) | fall (fF) | signoff |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 2.452 | 2.452 | pass: capacitance is 2.452 fF; charge over swing in ngspice is 2.449 to 2.453 fF |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.709 | 1.709 | pass: capacitance is 1.709 fF; charge over swing in ngspice is 1.706 to 1.709 fF |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 2.056 | 2.056 | pass: capacitance is 2.056 fF; charge over swing in ngspice is 2.054 to 2.057 fF |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 8.099 | 8.147 | pass: capacitance is 8.123 fF; charge over swing in ngspice is 7.183 to 8.142 fF |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 1.065 | 1.052 | pass: capacitance is 1.059 fF; charge over swing in ngspice is 0.9361 to 1.065 fF |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 1.090 | 1.090 | pass: capacitance is 1.09 fF; charge over swing in ngspice is 1.089 to 1.09 fF |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.287 | 1.281 | pass: capacitance is 1.284 fF; charge over swing in ngspice is 1.187 to 1.286 fF |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 1.235 | 1.235 | pass: capacitance is 1.235 fF; charge over swing in ngspice is 1.234 to 1.235 fF |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A | 5.623 | 5.623 | pass: capacitance is 5.623 fF; charge over swing in ngspice is 5.618 to 5.623 fF |

## Latch constraints

Setup and hold are signed offsets from the 50 % crossing of the falling enable to that of the data, so a negative hold lets the data change before the enable falls. Rows are the enable slew and columns the data slew. The values were read back from the written library and equal the record's to the 7 written decimals. Beside each value is the figure its search ended on, taken from the library's JSON record.

Setup is the latest data arrival at which the output still takes the new value with its 50 % delay and its settling time each at most 10 % above those of a reference run, in which the data settled long before. The settling time runs from the data's 50 % crossing until the output enters, and then stays within, 10 % of the new rail. The enable-to-output delay plays no part in setup, because in the reference run the output switches before the enable falls. The setup figure is the larger of the two push-outs in percent. Hold is the earliest data change after the enable falls at which the output stays within 10 % of the swing of its stored rail, and its figure is the output's largest excursion in percent of the swing. The pulse width is the shortest enable high pulse after which the output holds the new value with its enable-to-output delay and its settling time each at most 10 % above those after a wide pulse, and its figure is the larger of the two push-outs. Every search aims at 9.5 %, half a point inside the rule, so that the bench below can judge the written values at 10 % without a tolerance. It narrows its bracket to 1 ps and writes the passing end.

### sky130_fd_sc_hd__lpflow_inputisolatch_1

#### Setup, D rising (setup_falling rise_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | 14.6 ps (9.19 %) | 121.3 ps (9.00 %) | 183.5 ps (9.41 %) |
| 0.5 | -147.5 ps (7.89 %) | -54.0 ps (8.94 %) | 8.9 ps (9.39 %) |
| 1.5 | -323.6 ps (8.90 %) | -243.2 ps (9.44 %) | -184.5 ps (9.10 %) |

#### Setup, D falling (setup_falling fall_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | 179.5 ps (3.80 %) | 340.3 ps (9.02 %) | 578.3 ps (9.44 %) |
| 0.5 | 94.8 ps (9.35 %) | 241.1 ps (9.40 %) | 474.7 ps (4.71 %) |
| 1.5 | 49.6 ps (9.44 %) | 159.5 ps (9.43 %) | 356.3 ps (9.44 %) |

#### Hold, D rising (hold_falling rise_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | 4.9 ps (8.14 %) | -90.8 ps (9.06 %) | -138.9 ps (9.45 %) |
| 0.5 | 163.3 ps (8.85 %) | 80.6 ps (8.65 %) | 33.7 ps (9.11 %) |
| 1.5 | 339.5 ps (7.23 %) | 268.5 ps (8.68 %) | 225.7 ps (9.03 %) |

#### Hold, D falling (hold_falling fall_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | -131.9 ps (9.35 %) | -287.8 ps (9.01 %) | -510.1 ps (9.39 %) |
| 0.5 | -41.6 ps (9.42 %) | -191.2 ps (9.19 %) | -403.8 ps (9.27 %) |
| 1.5 | 50.5 ps (8.86 %) | -80.7 ps (9.28 %) | -283.3 ps (9.45 %) |

#### Pulse width of SLEEP_B (min_pulse_width)

| SLEEP_B slew (ns) | width (ps) | figure (%) | output edge that sets it |
|---|---|---|---|
| 0.01 | 173.5 | 3.58 | falling |
| 0.5 | 833.3 | 0.00 | rising |
| 1.5 | 2500.0 | 0.00 | rising |

### Bench figures

The latch_constraints bench simulates the latch at every written setup, hold and pulse width over the sequence's whole length, and it measures the output's crossing and settling from the waveform with its own code. signoff holds a bench figure to its limit through a [[spec]] row of `./signoff/lpflow_plain.toml` or of a file it includes, and report.json gives the figure under the row's name.

| figure | spec row | value | signoff |
|---|---|---|---|
| latch_constraints.failures | latch_constraints | 0 | pass: 0 (at most 0) at tt; 4 values from 0 to 0 |
| latch_constraints.worst_pushout_pct | latch_pushout | 9.487 | pass: 9.487 % (at most 10) at age_1e5s; 4 values from 9.442 to 9.487 |

### signoff's constraint checks

signoff simulates one point of each setup, hold and pulse-width table, where the cell must work, and a point 30 % short of it, where it must be disturbed.

| cell | check | signoff |
|---|---|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup SLEEP_B-D fall | pass: the table gives 94.84 ps at slews SLEEP_B 500 ps, D 10 ps; the cell works at 101.1 ps and is disturbed at 53.18 ps |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup SLEEP_B-D rise | pass: the table gives -147.5 ps at slews SLEEP_B 500 ps, D 10 ps; the cell works at -140.1 ps and is disturbed at -191.7 ps |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold SLEEP_B-D fall | pass: the table gives -287.8 ps at slews SLEEP_B 10 ps, D 500 ps; the cell works at -273.4 ps and is disturbed at -374.2 ps |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold SLEEP_B-D rise | pass: the table gives 163.3 ps at slews SLEEP_B 500 ps, D 10 ps; the cell works at 171.5 ps and is disturbed at 114.3 ps |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | pulse SLEEP_B-SLEEP_B rise | pass: the table gives 173.5 ps at slews SLEEP_B 10 ps; the cell works at 182.2 ps and is disturbed at 121.4 ps |

### Constraints against the kit

The kit's constraints are defined in their own way, so signoff compares them but judges nothing. The differences are the written value less the kit's, from signoff's reference CSV.

| cell | pins | timing_type | table | points | median of the size (ps) | largest difference (ps) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-D | setup_falling | fall_constraint | 9 | 121.0 | -156.0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-D | setup_falling | rise_constraint | 9 | 18.4 | -36.8 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-D | hold_falling | fall_constraint | 9 | 64.8 | +77.2 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-D | hold_falling | rise_constraint | 9 | 22.4 | +70.0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-SLEEP_B | min_pulse_width | rise_constraint | 3 | 0.0 | -138.0 |

### Changes against the last report

Each cell gives the value of the last report, read from `reports/liberty.md`, then the new value and the change, in ps and rounded to 0.1 ps as in the tables above. The largest change is +20.9 ps, in sky130_fd_sc_hd__lpflow_inputisolatch_1 setup, D falling (setup_falling fall_constraint) at SLEEP_B 1.5 ns and D 0.5 ns.

#### sky130_fd_sc_hd__lpflow_inputisolatch_1 setup, D rising (setup_falling rise_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | 5.0 → 14.6 (+9.6) | 110.2 → 121.3 (+11.1) | 171.7 → 183.5 (+11.8) |
| 0.5 | -152.7 → -147.5 (+5.2) | -63.2 → -54.0 (+9.2) | -2.1 → 8.9 (+11.0) |
| 1.5 | -325.4 → -323.6 (+1.8) | -252.3 → -243.2 (+9.1) | -195.6 → -184.5 (+11.1) |

#### sky130_fd_sc_hd__lpflow_inputisolatch_1 setup, D falling (setup_falling fall_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | 172.6 → 179.5 (+6.9) | 333.3 → 340.3 (+7.0) | 572.7 → 578.3 (+5.6) |
| 0.5 | 79.5 → 94.8 (+15.3) | 229.8 → 241.1 (+11.3) | 459.7 → 474.7 (+15.0) |
| 1.5 | 37.8 → 49.6 (+11.8) | 138.6 → 159.5 (+20.9) | 338.4 → 356.3 (+17.9) |

#### sky130_fd_sc_hd__lpflow_inputisolatch_1 hold, D rising (hold_falling rise_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | 4.5 → 4.9 (+0.4) | -91.2 → -90.8 (+0.4) | -139.1 → -138.9 (+0.2) |
| 0.5 | 163.5 → 163.3 (-0.2) | 80.1 → 80.6 (+0.5) | 32.8 → 33.7 (+0.9) |
| 1.5 | 339.1 → 339.5 (+0.4) | 268.2 → 268.5 (+0.3) | 224.9 → 225.7 (+0.8) |

#### sky130_fd_sc_hd__lpflow_inputisolatch_1 hold, D falling (hold_falling fall_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | -132.7 → -131.9 (+0.8) | -289.1 → -287.8 (+1.3) | -510.8 → -510.1 (+0.7) |
| 0.5 | -41.6 → -41.6 (0.0) | -192.1 → -191.2 (+0.9) | -405.2 → -403.8 (+1.4) |
| 1.5 | 49.8 → 50.5 (+0.7) | -81.5 → -80.7 (+0.8) | -284.2 → -283.3 (+0.9) |

#### sky130_fd_sc_hd__lpflow_inputisolatch_1 pulse width of SLEEP_B (min_pulse_width)

| SLEEP_B slew (ns) | width (ps) |
|---|---|
| 0.01 | 167.0 → 173.5 (+6.5) |
| 0.5 | 833.3 → 833.3 (0.0) |
| 1.5 | 2500.0 → 2500.0 (0.0) |

## Ageing corners

signoff judges each aged library on the aged netlists of its corner, at one grid point and one between point of every table, as it does the fresh one. The kit ships no aged tables, so these corners have no kit median. Each row gives the corner's items and its lookup with the largest error against the bound of 5 % or 2 ps.

| corner | items passed | worst lookup |
|---|---|---|
| age_1e5s | 86 of 86 | sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X delay rise, between point: 4.31 ps (2.53 %) |
| age_1e7s | 86 of 86 | sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X delay rise, between point: 7.03 ps (3.38 %) |
| age_3p15e8s | 86 of 86 | sky130_fd_sc_hd__lpflow_inputisolatch_1 D-Q delay rise, between point: 8.02 ps (3.28 %) |

## Left-out arcs

No arc or cell was left out of the library.
