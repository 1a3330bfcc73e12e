// Latch primitive stand-in

// The kit's functional model of lpflow_inputisolatch_1 instantiates the UDP
// sky130_fd_sc_hd__udp_dlatch$lP, and Yosys cannot read a `primitive`. This
// module takes its exact name and port order (Q, D, GATE) so that the kit's
// model elaborates. It covers the rows with known inputs only: the latch
// passes D while GATE is high and holds while GATE is low.
module sky130_fd_sc_hd__udp_dlatch$lP (
    output reg Q,
    input      D,
    input      GATE
);

    always @*
        if (GATE)
            Q = D;

endmodule
