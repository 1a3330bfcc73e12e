* zigringvth {cell}: latch with piecewise-linear data and enable, one sequence a run
{models}
* netlist {path}
{netlist}
{supplies}
V{data} {data} 0 pwl(0 0 1 0)
V{enable} {enable} 0 pwl(0 0 1 0)
{instance}
Cload {output} 0 1f
.save v({data}) v({enable}) v({output}) v({storage}) i(v{data}) i(v{enable})
.end
