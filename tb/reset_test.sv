`timescale 1ns / 1ps

module reset_test;

    localparam int HALF_PERIOD_NS = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       strobe = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [3:0] id = 4'd5;
    logic [2:0] data = 3'd0;
    logic [1:0] phase;
    logic       enable;

    element_control dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .strobe (strobe),
        .addr   (addr),
        .id     (id),
        .data   (data),
        .phase  (phase),
        .enable (enable)
    );

    always #HALF_PERIOD_NS clk = ~clk;

    int  checks = 0;
    int  failures = 0;
    bit  reset_seen = 1'b0;

    // an unknown output always fails, and a held reset must read all zeros
    // each output is tested on its own because icarus 13 can report a known concatenation as unknown
    task automatic sample(input bit must_be_clear);
        checks++;
        if ($isunknown(phase) || $isunknown(enable)) begin
            failures++;
            $display("unknown output at %0d ns: phase %b, enable %b", $time, phase, enable);
        end else if (must_be_clear && {enable, phase} != 3'b000) begin
            failures++;
            $display("output not cleared at %0d ns: phase %0d, enable %0d", $time, phase, enable);
        end
    endtask

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #1 sample(1'b1);
    end

    always @(posedge clk) begin
        if (reset_seen)
            #1 sample(!rst_n);
    end

    task automatic write(input logic [3:0] target, input logic [2:0] word);
        @(negedge clk);
        strobe = 1'b1;
        addr   = target;
        data   = word;
        @(negedge clk);
        strobe = 1'b0;
    endtask

    task automatic some_writes();
        for (int word = 1; word < 8; word++) begin
            write(id, 3'(word));
            write(id ^ 4'd8, ~3'(word));
        end
    endtask

    // assert with a nonblocking write, so the register processes are waiting for the edge at time zero
    initial begin
        rst_n <= 1'b0;
        #47 rst_n = 1'b1;
        some_writes();

        // mid-run, across two edges
        @(posedge clk);
        #6 rst_n = 1'b0;
        #43 rst_n = 1'b1;
        some_writes();

        // between two edges, with strobe held high
        strobe = 1'b1;
        addr   = id;
        data   = 3'b110;
        @(posedge clk);
        #4 rst_n = 1'b0;
        #9 rst_n = 1'b1;
        @(negedge clk);
        strobe = 1'b0;
        some_writes();

        @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
