* zigringvth {cell}: DC logic check, one input state a run
{models}
* netlist {path}
{netlist}
{supplies}
{inputs}
{instance}
.end
