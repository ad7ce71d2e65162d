// d_cosim wrapper: vlnggen reorders ports, so the logic sees one input and one output vector.
// d_cosim maps its first digital node to the most significant bit, and the vectors read in node order:
// in  clk rst_n strobe addr3 addr2 addr1 addr0 data2 data1 data0 tile_id1 tile_id0 broadcast update
// out invert0 sel_q0 enable0 invert1 sel_q1 enable1 invert2 sel_q2 enable2 invert3 sel_q3 enable3
module tile_control_cosim (
    input  logic [13:0] in_vector,
    output logic [11:0] out_vector
);

    logic       clk;
    logic       rst_n;
    logic       strobe;
    logic [3:0] addr;
    logic [2:0] data;
    logic [1:0] tile_id;
    logic       broadcast;
    logic       update;
    logic [1:0] phase0;
    logic [1:0] phase1;
    logic [1:0] phase2;
    logic [1:0] phase3;
    logic       enable0;
    logic       enable1;
    logic       enable2;
    logic       enable3;

    assign {clk, rst_n, strobe, addr, data, tile_id, broadcast, update} = in_vector;
    assign out_vector = {phase0, enable0, phase1, enable1, phase2, enable2, phase3, enable3};

    tile_control control (
        .clk       (clk),
        .rst_n     (rst_n),
        .strobe    (strobe),
        .addr      (addr),
        .data      (data),
        .tile_id   (tile_id),
        .broadcast (broadcast),
        .update    (update),
        .phase0    (phase0),
        .phase1    (phase1),
        .phase2    (phase2),
        .phase3    (phase3),
        .enable0   (enable0),
        .enable1   (enable1),
        .enable2   (enable2),
        .enable3   (enable3)
    );

endmodule
