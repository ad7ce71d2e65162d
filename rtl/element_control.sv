module element_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [3:0] addr,
    input  logic [3:0] id,
    input  logic [2:0] data,
    output logic [1:0] phase,
    output logic       enable
);

    // reset synchroniser: asserted at once, released on a clock edge
    logic [1:0] reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // phase and enable register
    always_ff @(posedge clk or negedge reset_sync[1]) begin
        if (!reset_sync[1]) begin
            phase  <= 2'b00;
            enable <= 1'b0;
        end else if (strobe && addr == id) begin
            phase  <= data[1:0];
            enable <= data[2];
        end
    end

endmodule
