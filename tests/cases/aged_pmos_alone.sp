* zigringvth {cell}: pMOS {device} alone at DC, gate at {gate} V
{models}
Vd d 0 dc {drain}
Vg g 0 dc {gate}
Vs s 0 dc {source}
Vb b 0 dc {bulk}

* 0 V source in series with the drain, as in the cell
vzr_meter d zr_drain dc 0
{device} zr_drain g s b {model} {params}
.end
