* zigringvth {cell}: pMOS {device} of the aged cell at DC
{models}
* netlist {path}, with a 0 V source in series with the drain of {device}
{netlist}
{supplies}
{inputs}
{instance}
.end
