* A made-up latch cell whose output never leaves VGND: Q is an inverter with its input tied to VPWR, and D and
* SLEEP_B only load two gates. The constraint searches must refuse it and name the point.
.subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 D SLEEP_B VGND VNB VPB VPWR Q
X0 Q VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Q VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VGND SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
