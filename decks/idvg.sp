* zigringvth Id-Vg sweep: pfet_01v8_hvt and nfet_01v8, {method}
{models}
{cells}
{shift_sources}
Vdd vdd 0 dc {vdd}
Vg g 0 dc 0

* one device of each kind per drain voltage, sources and bulks at the rails
vp_low p_low 0 dc {p_low_drain}
vp_high p_high 0 dc {p_high_drain}
vn_low n_low 0 dc {n_low_drain}
vn_high n_high 0 dc {n_high_drain}
Xp_low p_low g vdd vdd {pfet}
Xp_high p_high g vdd vdd {pfet}
Xn_low n_low g 0 0 {nfet}
Xn_high n_high g 0 0 {nfet}

.save v(g) i(vp_low) i(vp_high) i(vn_low) i(vn_high) {probes}
.end
