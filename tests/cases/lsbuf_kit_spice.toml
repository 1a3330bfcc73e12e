# Level shifter netlist that the DC logic check must refuse, and the input state it must name

cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
netlist = "kit-spice"
state = "A=0"
reason = "in the kit's SPICE the nMOS stack below X never reaches VGND, so X cannot be pulled low"
