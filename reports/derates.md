# Ageing derates

A derate scales a cell delay of the fresh library to an ageing state. It is the least-squares ratio Σ(aged·fresh)/Σ(fresh²) of the aged to the fresh delay of one arc and output edge, taken over the fresh table's points. A point is used only when its fresh delay is at least 10 % of its input slew and at least 5 ps, because below that the delay is a small difference of two edges. The range beside each derate gives the least and greatest ratio aged/fresh of a single point used. The table goes to `build/lib/derates/derates.csv`, and the derates were computed by the run `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit c81e59f, ngspice-45, 2 workers, 2026-12-22 02:03 UTC.

## age_1e5s

t = 1e5 s, ΔVtp = 13.6 mV, ΔVtn = 0.0 mV.

| cell | arc | rise derate | fall derate | rise range | fall range | points (rise / fall) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 1.0192 | 0.9997 | 1.0137..1.0746 | 0.9802..1.0000 | 143 / 131 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 1.0150 | 1.0139 | 0.9927..1.0181 | 1.0009..1.0374 | 79 / 80 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 1.0187 | 1.0187 | 1.0013..1.0214 | 1.0047..1.0287 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 1.0233 | 0.9991 | 1.0163..1.0475 | 0.9879..0.9998 | 143 / 120 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 1.0164 | 1.0152 | 1.0002..1.0181 | 1.0022..1.0290 | 70 / 72 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 1.0199 | 1.0021 | 1.0116..1.0307 | 0.9946..1.0113 | 49 / 45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 1.0152 | 1.0149 | 1.0005..1.0176 | 1.0059..1.0296 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 1.0154 | 1.0067 | 0.9967..1.0174 | 1.0023..1.0145 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 1.0146 | 1.0153 | 0.9964..1.0174 | 1.0043..1.0332 | 49 / 49 |

## age_1e7s

t = 1e7 s, ΔVtp = 29.4 mV, ΔVtn = 0.0 mV.

| cell | arc | rise derate | fall derate | rise range | fall range | points (rise / fall) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 1.0419 | 0.9995 | 1.0297..1.1621 | 0.9590..0.9999 | 143 / 131 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 1.0335 | 1.0302 | 0.9861..1.0399 | 1.0020..1.0814 | 79 / 80 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 1.0409 | 1.0405 | 1.0038..1.0474 | 1.0103..1.0622 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 1.0511 | 0.9981 | 1.0357..1.1048 | 0.9747..0.9996 | 143 / 120 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 1.0361 | 1.0330 | 1.0019..1.0399 | 1.0049..1.0631 | 70 / 72 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 1.0433 | 1.0048 | 1.0253..1.0670 | 0.9894..1.0249 | 49 / 45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 1.0338 | 1.0326 | 1.0017..1.0388 | 1.0130..1.0644 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 1.0342 | 1.0150 | 0.9942..1.0384 | 1.0054..1.0320 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 1.0337 | 1.0336 | 0.9933..1.0428 | 1.0094..1.0724 | 49 / 49 |

## age_3p15e8s

t = 3.15e8 s, ΔVtp = 52.2 mV, ΔVtn = 0.0 mV.

| cell | arc | rise derate | fall derate | rise range | fall range | points (rise / fall) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 1.0761 | 0.9992 | 1.0530..1.2920 | 0.9317..0.9998 | 143 / 131 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 1.0623 | 1.0544 | 0.9802..1.0736 | 1.0037..1.1465 | 79 / 80 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 1.0759 | 1.0726 | 1.0093..1.0874 | 1.0191..1.1119 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 1.0934 | 0.9968 | 1.0652..1.1921 | 0.9564..0.9993 | 143 / 120 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 1.0665 | 1.0592 | 1.0068..1.0736 | 1.0091..1.1136 | 70 / 72 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 1.0800 | 1.0091 | 1.0461..1.1213 | 0.9843..1.0459 | 49 / 45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 1.0624 | 1.0591 | 1.0048..1.0716 | 1.0239..1.1162 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 1.0631 | 1.0280 | 0.9926..1.0708 | 1.0108..1.0589 | 49 / 49 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 1.0602 | 1.0619 | 0.9905..1.0706 | 1.0174..1.1307 | 49 / 49 |

## End of life

At the last state, age_3p15e8s (t = 3.15e8 s, ΔVtp = 52.2 mV, ΔVtn = 0.0 mV), each arc is slower than fresh by the percentages below. A negative figure means the arc has become faster.

| cell | arc | rise slower (%) | fall slower (%) |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 7.61 | -0.08 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 6.23 | 5.44 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 7.59 | 7.26 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 9.34 | -0.32 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 6.65 | 5.92 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 8.00 | 0.91 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 6.24 | 5.91 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 6.31 | 2.80 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 6.02 | 6.19 |

## Derate scripts

Two OpenSTA scripts are written for each state, both for the fresh library.

| script | -late and -early of a library cell and input edge | use |
|---|---|---|
| `build/lib/derates/derate_STATE.tcl` | greatest and least aged/fresh ratio of a table point above the floor, over the cell's arcs | sign-off |
| `build/lib/derates/derate_STATE_fitted.tcl` | greatest and least least-squares derate of the cell's arcs | estimates only |

To time a design at a state, read the fresh library into OpenSTA and source one of the two scripts. Sourcing one after the other replaces the first one's values. OpenSTA keys `-rise` and `-fall` of a cell delay derate on the arc's input edge, so each output edge's value is placed on the input edge that causes it, and arcs of one cell that share an input edge share a value. The bound holds at every table point above the floor (at least 10 % of the input slew and 5 ps), so its figures below are pessimism only. The least-squares derate is an average, so the fitted script times some points on the unsafe side, later than the aged delay with -early or earlier with -late, and its figures are that optimism. Both are given in percent of the aged delay. A scalar cannot bound a delay that changes sign, so below the floor each script's error is given in ps as the derated fresh delay less the aged one, the error of largest magnitude on each side.

| state | bound pessimism, -late / -early (%) | fitted optimism, -late / -early (%) | points above / below the floor | bound below the floor, -late / -early (ps) | fitted below the floor, -late / -early (ps) |
|---|---|---|---|---|---|
| age_1e5s | 6.01 / 5.67 | 5.16 / 2.25 | 1324 / 42 | +5.8 / +5.4 | +5.8 / +5.8 |
| age_1e7s | 12.86 / 11.40 | 10.34 / 4.81 | 1324 / 42 | +12.2 / +11.5 | +12.2 / +12.2 |
| age_3p15e8s | 22.69 / 18.49 | 16.71 / 8.38 | 1324 / 42 | +21.0 / +19.8 | +21.0 / +21.0 |

Each figure above is found at this arc, output edge and table point (input slew, load):

| state | figure | value | arc and output edge | point (slew, load) |
|---|---|---|---|---|
| age_1e5s | bound pessimism, -late (%) | 6.01 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (0.0230506 ns, 0.000923625 pF) |
| age_1e5s | bound pessimism, -early (%) | 5.67 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (1.5 ns, 0.0005 pF) |
| age_1e5s | fitted optimism, -late (%) | 5.16 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (1.5 ns, 0.0005 pF) |
| age_1e5s | fitted optimism, -early (%) | 2.25 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X rise | (1.5 ns, 0.000968595 pF) |
| age_1e5s | bound below the floor, -late (ps) | +5.8 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_1e5s | bound below the floor, -early (ps) | +5.4 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_1e5s | fitted below the floor, -late (ps) | +5.8 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_1e5s | fitted below the floor, -early (ps) | +5.8 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_1e7s | bound pessimism, -late (%) | 12.86 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (0.0230506 ns, 0.000923625 pF) |
| age_1e7s | bound pessimism, -early (%) | 11.40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (1.5 ns, 0.0005 pF) |
| age_1e7s | fitted optimism, -late (%) | 10.34 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (1.5 ns, 0.0005 pF) |
| age_1e7s | fitted optimism, -early (%) | 4.81 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X rise | (1.5 ns, 0.000968595 pF) |
| age_1e7s | bound below the floor, -late (ps) | +12.2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_1e7s | bound below the floor, -early (ps) | +11.5 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_1e7s | fitted below the floor, -late (ps) | +12.2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_1e7s | fitted below the floor, -early (ps) | +12.2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_3p15e8s | bound pessimism, -late (%) | 22.69 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (0.0230506 ns, 0.0005 pF) |
| age_3p15e8s | bound pessimism, -early (%) | 18.49 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (1.5 ns, 0.0005 pF) |
| age_3p15e8s | fitted optimism, -late (%) | 16.71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y rise | (1.5 ns, 0.0005 pF) |
| age_3p15e8s | fitted optimism, -early (%) | 8.38 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X rise | (1.5 ns, 0.000968595 pF) |
| age_3p15e8s | bound below the floor, -late (ps) | +21.0 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_3p15e8s | bound below the floor, -early (ps) | +19.8 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_3p15e8s | fitted below the floor, -late (ps) | +21.0 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |
| age_3p15e8s | fitted below the floor, -early (ps) | +21.0 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y fall | (1.5 ns, 0.0005 pF) |

### Scripts of age_1e5s

| cell | arc | output edge | points above / below | bound pessimism, -late / -early (%) | fitted optimism, -late / -early (%) | bound below, -late / -early (ps) | fitted below, -late / -early (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | rise | 143 / 0 | 6.01 / 5.67 | 5.16 / 0.54 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | fall | 131 / 12 | 2.02 / 1.98 | 0.02 / 2.00 | +5.8 / +5.4 | +5.8 / +5.8 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | rise | 79 / 1 | 2.56 / 2.49 | 0.31 / 2.25 | +3.9 / +0.1 | +3.4 / +3.4 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | fall | 80 / 0 | 3.65 / 3.52 | 2.27 / 1.30 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | rise | 49 / 0 | 2.01 / 3.28 | 0.27 / -0.22 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | fall | 49 / 0 | 4.26 / 2.33 | 0.52 / 1.39 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | rise | 143 / 0 | 3.07 / 4.09 | 2.31 / 0.23 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | fall | 120 / 23 | 3.39 / 1.19 | -1.88 / 1.13 | +4.6 / +3.8 | +4.3 / +3.7 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | rise | 70 / 2 | 1.78 / 2.31 | 0.17 / 0.19 | +2.6 / -0.8 | +2.4 / +0.4 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | fall | 72 / 0 | 2.84 / 2.60 | 0.89 / 1.29 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | rise | 49 / 0 | 1.89 / 2.76 | 1.05 / 0.36 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | fall | 45 / 4 | 2.37 / 1.66 | -0.50 / 0.76 | +3.8 / +0.7 | +3.6 / +1.5 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | rise | 49 / 0 | 1.71 / 2.05 | 0.21 / 0.63 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | fall | 49 / 0 | 2.36 / 2.30 | 1.42 / 0.90 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | rise | 49 / 0 | 2.09 / 2.03 | 0.19 / 1.00 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | fall | 49 / 0 | 1.53 / 1.75 | -0.09 / 0.44 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | rise | 49 / 0 | 2.10 / 2.06 | 0.27 / 1.83 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | fall | 49 / 0 | 2.88 / 2.80 | 1.74 / 1.09 | none / none | none / none |

### Scripts of age_1e7s

| cell | arc | output edge | points above / below | bound pessimism, -late / -early (%) | fitted optimism, -late / -early (%) | bound below, -late / -early (ps) | fitted below, -late / -early (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | rise | 143 / 0 | 12.86 / 11.40 | 10.34 / 1.19 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | fall | 131 / 12 | 4.26 / 4.09 | 0.04 / 4.22 | +12.2 / +11.5 | +12.2 / +12.2 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | rise | 79 / 1 | 5.45 / 5.17 | 0.61 / 4.81 | +8.1 / +0.3 | +7.2 / +7.2 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | fall | 80 / 0 | 7.92 / 7.34 | 4.73 / 2.81 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | rise | 49 / 0 | 4.34 / 6.94 | 0.61 / -0.57 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | fall | 49 / 0 | 9.35 / 4.89 | 1.05 / 2.98 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | rise | 143 / 0 | 6.67 / 8.55 | 4.85 / 0.46 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | fall | 120 / 23 | 7.45 / 2.49 | -4.13 / 2.40 | +10.0 / +8.1 | +9.2 / +7.9 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | rise | 70 / 2 | 3.80 / 4.86 | 0.37 / 0.29 | +5.6 / -1.8 | +5.1 / +0.6 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | fall | 72 / 0 | 6.17 / 5.47 | 1.86 / 2.79 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | rise | 49 / 0 | 4.06 / 5.82 | 2.22 / 0.75 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | fall | 45 / 4 | 5.11 / 3.47 | -1.08 / 1.55 | +8.1 / +1.4 | +7.6 / +3.0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | rise | 49 / 0 | 3.70 / 4.30 | 0.45 / 1.32 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | fall | 49 / 0 | 5.08 / 4.83 | 2.98 / 1.94 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | rise | 49 / 0 | 4.49 / 4.27 | 0.41 / 2.10 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | fall | 49 / 0 | 3.33 / 3.67 | -0.21 / 0.95 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | rise | 49 / 0 | 4.99 / 4.75 | 0.87 / 4.07 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | fall | 49 / 0 | 6.24 / 5.87 | 3.62 / 2.39 | none / none | none / none |

### Scripts of age_3p15e8s

| cell | arc | output edge | points above / below | bound pessimism, -late / -early (%) | fitted optimism, -late / -early (%) | bound below, -late / -early (ps) | fitted below, -late / -early (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | rise | 143 / 0 | 22.69 / 18.49 | 16.71 / 2.19 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | fall | 131 / 12 | 7.32 / 6.82 | 0.07 / 7.25 | +21.0 / +19.8 | +21.0 / +21.0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | rise | 79 / 1 | 9.53 / 8.70 | 1.05 / 8.38 | +14.1 / +0.4 | +12.5 / +12.5 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | fall | 80 / 0 | 14.24 / 12.46 | 8.03 / 5.06 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | rise | 49 / 0 | 7.74 / 12.05 | 1.06 / -1.25 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | fall | 49 / 0 | 16.98 / 8.34 | 1.66 / 5.25 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | rise | 143 / 0 | 11.91 / 14.51 | 8.28 / 0.69 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | fall | 120 / 23 | 13.70 / 4.29 | -7.67 / 4.21 | +17.9 / +14.0 | +16.4 / +13.7 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | rise | 70 / 2 | 6.63 / 8.32 | 0.66 / 0.22 | +9.8 / -3.2 | +8.8 / +0.6 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | fall | 72 / 0 | 11.12 / 9.38 | 3.02 / 4.97 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | rise | 49 / 0 | 7.19 / 10.01 | 3.69 / 1.25 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | fall | 45 / 4 | 9.07 / 5.89 | -1.97 / 2.52 | +14.2 / +2.2 | +13.2 / +4.9 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | rise | 49 / 0 | 6.64 / 7.37 | 0.79 / 2.30 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | fall | 49 / 0 | 9.01 / 8.26 | 5.11 / 3.44 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | rise | 49 / 0 | 7.95 / 7.30 | 0.72 / 3.56 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | fall | 49 / 0 | 6.01 / 6.26 | -0.40 / 1.70 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | rise | 49 / 0 | 8.09 / 7.48 | 0.97 / 7.03 | none / none | none / none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | fall | 49 / 0 | 11.13 / 10.02 | 6.09 / 4.37 | none / none | none / none |

## Inverter chain in OpenSTA

A chain of 6 sky130_fd_sc_hd__lpflow_clkinvkapwr_1 with a 1 ns input slew and a 0.05 pF load on its output is timed by OpenSTA with each aged library, and with the fresh library and each script. Each script's arrival is given against the aged library's, as the latest arrival (-late) and the earliest (-early). A positive late figure and a negative early figure are pessimistic. With the fresh library a rising input arrives at 499.6 ps and a falling input at 630.6 ps.

| state | input | aged library, late / early (ps) | bound, late / early (%) | fitted, late / early (%) |
|---|---|---|---|---|
| age_1e5s | rising | 503.6 / 503.6 | +4.13 / -0.55 | +0.47 / +0.47 |
| age_1e5s | falling | 641.6 / 641.6 | +1.36 / -2.28 | -0.94 / -0.94 |
| age_1e7s | rising | 508.6 / 508.6 | +8.83 / -1.18 | +0.95 / +0.95 |
| age_1e7s | falling | 654.5 / 654.5 | +2.90 / -4.74 | -1.98 / -1.98 |
| age_3p15e8s | rising | 516.8 / 516.8 | +15.48 / -2.11 | +1.56 / +1.56 |
| age_3p15e8s | falling | 673.5 / 673.5 | +5.09 / -8.00 | -3.42 / -3.42 |

## Derates from ring-inferred shifts

The three rings are simulated at every ageing state and read against the committed calibration calibration/sky130_tt_1v80_n11_k10_m30.toml. The cells are characterised again at the split fit's shifts, with gate-series sources on the pMOS and the nMOS devices, on the grids that the state's own library holds, and the derates are computed from those tables as the direct ones are. The inferred table goes to `build/lib/derates/inferred.csv`. The specification holds the largest |inferred − direct| derate to 0.02 (row derates_inferred of signoff/derates.limits.toml), which the bench `derates` of signoff/derates.toml judges from the two files.

| state | applied ΔVtp (mV) | applied ΔVtn (mV) | single ΔVtp (mV) | single ΔVtn (mV) | split half | inferred ΔVtp (mV) | inferred ΔVtn (mV) |
|---|---|---|---|---|---|---|---|
| age_1e5s | +13.626 | +0.000 | +13.339 | +0.157 | upper | +13.750 | -0.039 |
| age_1e7s | +29.356 | +0.000 | +28.785 | +0.286 | upper | +29.492 | -0.042 |
| age_3p15e8s | +52.169 | +0.000 | +51.470 | +0.339 | upper | +52.152 | +0.028 |

The largest difference is 0.00025, at state age_1e7s, sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP->X, rise edge (inferred 1.05139, direct 1.05114), in the run `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit c81e59f, ngspice-45, 2 workers, 2026-12-22 02:03 UTC. The bound's greatest and least per-point ratios, which the sign-off scripts use, move by up to 0.00087 (state age_1e7s, sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y, rise edge). That figure is reported and not judged.

### age_1e5s

| cell | arc | rise direct | rise inferred | fall direct | fall inferred | largest difference | bound difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 1.0192 | 1.0194 | 0.9997 | 0.9997 | 0.00018 | 0.00079 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 1.0150 | 1.0151 | 1.0139 | 1.0140 | 0.00011 | 0.00035 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 1.0187 | 1.0188 | 1.0187 | 1.0188 | 0.00016 | 0.00026 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 1.0233 | 1.0235 | 0.9991 | 0.9990 | 0.00022 | 0.00047 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 1.0164 | 1.0165 | 1.0152 | 1.0153 | 0.00013 | 0.00032 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 1.0199 | 1.0200 | 1.0021 | 1.0021 | 0.00018 | 0.00030 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 1.0152 | 1.0153 | 1.0149 | 1.0151 | 0.00012 | 0.00027 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 1.0154 | 1.0156 | 1.0067 | 1.0067 | 0.00012 | 0.00027 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 1.0146 | 1.0148 | 1.0153 | 1.0154 | 0.00012 | 0.00031 |

### age_1e7s

| cell | arc | rise direct | rise inferred | fall direct | fall inferred | largest difference | bound difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 1.0419 | 1.0421 | 0.9995 | 0.9994 | 0.00020 | 0.00087 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 1.0335 | 1.0337 | 1.0302 | 1.0303 | 0.00014 | 0.00039 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 1.0409 | 1.0411 | 1.0405 | 1.0406 | 0.00018 | 0.00029 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 1.0511 | 1.0514 | 0.9981 | 0.9980 | 0.00025 | 0.00054 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 1.0361 | 1.0362 | 1.0330 | 1.0331 | 0.00015 | 0.00033 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 1.0433 | 1.0435 | 1.0048 | 1.0047 | 0.00020 | 0.00034 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 1.0338 | 1.0340 | 1.0326 | 1.0328 | 0.00014 | 0.00030 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 1.0342 | 1.0343 | 1.0150 | 1.0150 | 0.00014 | 0.00028 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 1.0337 | 1.0338 | 1.0336 | 1.0337 | 0.00015 | 0.00034 |

### age_3p15e8s

| cell | arc | rise direct | rise inferred | fall direct | fall inferred | largest difference | bound difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 1.0761 | 1.0761 | 0.9992 | 0.9992 | 0.00003 | 0.00023 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 1.0623 | 1.0623 | 1.0544 | 1.0544 | 0.00000 | 0.00022 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | 1.0759 | 1.0759 | 1.0726 | 1.0726 | 0.00002 | 0.00016 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | 1.0934 | 1.0933 | 0.9968 | 0.9968 | 0.00006 | 0.00024 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 1.0665 | 1.0665 | 1.0592 | 1.0592 | 0.00001 | 0.00023 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 1.0800 | 1.0800 | 1.0091 | 1.0091 | 0.00004 | 0.00019 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 1.0624 | 1.0624 | 1.0591 | 1.0591 | 0.00001 | 0.00015 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | 1.0631 | 1.0631 | 1.0280 | 1.0280 | 0.00003 | 0.00018 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | 1.0602 | 1.0602 | 1.0619 | 1.0618 | 0.00001 | 0.00013 |

## Derate slopes

The slope per mV of ΔVtp is the steepest secant of the derate between neighbouring direct states, counted from the fresh library (derate 1 at 0 mV). The slope per mV of ΔVtn comes from one more characterisation of age_3p15e8s on its own grids with ΔVtn = +10.0 mV and ΔVtp = 52.2 mV. An inversion error of ε in both shifts moves a derate by about ε times the sum of the two slopes' magnitudes, so the last column is the error that keeps that arc within 0.02.

| cell | arc | edge | per mV of ΔVtp | ΔVtp interval (mV) | per mV of ΔVtn | tolerated error (mV) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | rise | +0.00150 | 29.4 to 52.2 | -0.00003 | 13.1 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | fall | -0.00002 | 0.0 to 13.6 | +0.00123 | 16.1 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | rise | +0.00126 | 29.4 to 52.2 | +0.00071 | 10.1 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | fall | +0.00106 | 29.4 to 52.2 | +0.00057 | 12.2 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | rise | +0.00153 | 29.4 to 52.2 | +0.00058 | 9.4 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X | fall | +0.00141 | 29.4 to 52.2 | +0.00033 | 11.5 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | rise | +0.00185 | 29.4 to 52.2 | -0.00002 | 10.7 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X | fall | -0.00007 | 0.0 to 13.6 | +0.00210 | 9.2 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | rise | +0.00134 | 29.4 to 52.2 | +0.00057 | 10.5 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | fall | +0.00115 | 29.4 to 52.2 | +0.00041 | 12.9 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | rise | +0.00161 | 29.4 to 52.2 | +0.00001 | 12.4 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | fall | +0.00019 | 29.4 to 52.2 | +0.00159 | 11.2 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | rise | +0.00125 | 29.4 to 52.2 | +0.00055 | 11.1 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | fall | +0.00116 | 29.4 to 52.2 | +0.00051 | 12.0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | rise | +0.00127 | 29.4 to 52.2 | +0.00050 | 11.3 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | fall | +0.00057 | 29.4 to 52.2 | +0.00137 | 10.3 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | rise | +0.00121 | 13.6 to 29.4 | +0.00066 | 10.7 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A->X | fall | +0.00124 | 29.4 to 52.2 | +0.00055 | 11.2 |

The derate table tolerates an inversion error of 9.2 mV in both shifts, set by sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP->X (fall edge, -0.00007 per mV of ΔVtp and +0.00210 per mV of ΔVtn), or 10.8 mV in ΔVtp alone and 9.5 mV in ΔVtn alone. `build/lib/derates/tolerance.json` holds the figure for the geometry study.
