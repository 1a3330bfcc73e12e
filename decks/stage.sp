* zigringvth stage delay: clkinvkapwr_1 driving {loads}
{models}
{cells}
{shift_sources}
Vdd vdd 0 dc {vdd}
Vin in 0 pulse(0 {vdd} 100p {edge} {edge} 1.5n 3n)
Xdrive in vdd 0 0 vdd vdd a {stage}
Xdut a vdd 0 0 vdd vdd y {stage}
{instances}
.save v(a) v(y)
.end
