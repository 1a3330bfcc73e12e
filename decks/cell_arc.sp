* zigringvth {cell}: {arc} with {side}, both output edges at one table point a run
{models}
* netlist {path}
{netlist}
{supplies}
Vin {input} 0 pulse(0 {swing} 20p 10p 10p 1n 100n)
{side_inputs}
{instance}
Cload {output} 0 1f
.save v({input}) v({output}) i(vin)
.end
