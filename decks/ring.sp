* zigringvth {kind} ring: {stages} stages of clkinvkapwr_1, {sizes}
{models}
{cells}
{shift_sources}
Vdd vdd 0 dc {vdd}
{instances}
.ic {initial}
.save v(s0)
.end
