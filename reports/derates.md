# Ageing derates

A derate scales a cell delay of the fresh library to an ageing state. It is the least-squares ratio Σ(aged·fresh)/Σ(fresh²) of the aged to the fresh delay of one arc and output edge, taken over the fresh table's points. A point is used only when its fresh delay is at least 10 % of its input slew and at least 5 ps, because below that the delay is a small difference of two edges. The range beside each derate gives the least and greatest ratio aged/fresh of a single point used. The derates were computed by the run `zigringvth flow --calibration-check sample`, zigringvth 0.1.0 at commit 01dd771, ngspice-45, 2 workers, 2026-12-21 20:38 UTC.

To time a design at a state with the fresh library, read the fresh library into OpenSTA and source the state's script `build/lib/derates/derate_STATE.tcl`. Each library cell gets the greatest derate of its arcs as -late and the least as -early. Note that OpenSTA keys `-rise` and `-fall` of a cell delay derate on the input edge, so the script places each output edge's derate on the input edge that causes it.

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
