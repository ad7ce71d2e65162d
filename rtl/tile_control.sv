module tile_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [3:0] addr,
    input  logic [2:0] data,
    input  logic [1:0] tile_id,
    input  logic       broadcast,
    input  logic       update,
    output logic [1:0] phase0,
    output logic [1:0] phase1,
    output logic [1:0] phase2,
    output logic [1:0] phase3,
    output logic       enable0,
    output logic       enable1,
    output logic       enable2,
    output logic       enable3
);

    localparam int CHANNELS = 4;

    logic [CHANNELS-1:0][1:0] shadow_phase;
    logic [CHANNELS-1:0]      shadow_enable;
    logic [CHANNELS-1:0][1:0] working_phase;
    logic [CHANNELS-1:0]      working_enable;

    // shadow registers
    // a broadcast replaces only addr[1:0] by each channel's own number and keeps addr[3:2],
    // so it loads the four channels of the addressed tile and nothing in another tile
    for (genvar c = 0; c < CHANNELS; c++) begin : channel
        localparam logic [1:0] NUMBER = 2'(c);

        element_control shadow (
            .clk    (clk),
            .rst_n  (rst_n),
            .strobe (strobe),
            .addr   (broadcast ? {addr[3:2], NUMBER} : addr),
            .id     ({tile_id, NUMBER}),
            .data   (data),
            .phase  (shadow_phase[c]),
            .enable (shadow_enable[c])
        );
    end

    // reset synchroniser
    // the same two stages as in element_control, so the working registers leave reset on the
    // same edge as the shadows; two named flops rather than a vector keep verilator's SYNCASYNCNET quiet
    logic reset_meta;
    logic reset_release;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta    <= 1'b0;
            reset_release <= 1'b0;
        end else begin
            reset_meta    <= 1'b1;
            reset_release <= reset_meta;
        end
    end

    // working registers
    always_ff @(posedge clk or negedge reset_release) begin
        if (!reset_release) begin
            working_phase  <= '0;
            working_enable <= '0;
        end else if (update) begin
            working_phase  <= shadow_phase;
            working_enable <= shadow_enable;
        end
    end

    assign {phase3, phase2, phase1, phase0}     = working_phase;
    assign {enable3, enable2, enable1, enable0} = working_enable;

endmodule
