// d_cosim wrapper: vlnggen reorders ports, so the logic sees one input and one output vector.
// d_cosim maps its first digital node to the most significant bit.
module element_control_cosim (
    input  logic [13:0] in_vector,
    output logic [2:0]  out_vector
);

    logic       clk;
    logic       rst_n;
    logic       strobe;
    logic [3:0] addr;
    logic [3:0] id;
    logic [2:0] data;
    logic [1:0] phase;
    logic       enable;

    assign {clk, rst_n, strobe, addr, id, data} = in_vector;
    assign out_vector = {phase, enable};

    element_control control (
        .clk    (clk),
        .rst_n  (rst_n),
        .strobe (strobe),
        .addr   (addr),
        .id     (id),
        .data   (data),
        .phase  (phase),
        .enable (enable)
    );

endmodule
