// balpix counter for d_cosim

// d_cosim maps its first listed input and output nodes to the most significant
// bits, so the nodes must be given as [clk rst_n stop] and [q7 ... q0].
module counter_cosim (
    input  logic [2:0] digital_in,
    output logic [7:0] digital_out
);

    counter core (
        .clk  (digital_in[2]),
        .rst_n(digital_in[1]),
        .stop (digital_in[0]),
        .q    (digital_out)
    );

endmodule
