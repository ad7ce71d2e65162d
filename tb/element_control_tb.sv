`timescale 1ns / 1ps

module element_control_tb;

    localparam int HALF_PERIOD_NS = 10;
    localparam int SEED = 4242;
    localparam int RANDOM_CYCLES = 20000;
    localparam int PRINT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       strobe = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [3:0] id = 4'd0;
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

    // reference model
    // a write is taken only once two rising edges have passed with rst_n high
    logic [1:0] expected_phase;
    logic       expected_enable;
    int         edges_released;
    bit         model_started;

    int seed = SEED;
    int checks;
    int failures;

    task automatic compare();
        checks++;
        if (phase !== expected_phase || enable !== expected_enable) begin
            failures++;
            if (failures <= PRINT_LIMIT)
                $display("mismatch at %0d ns: phase %0d expected %0d, enable %0d expected %0d",
                         $time, phase, expected_phase, enable, expected_enable);
            if (failures == PRINT_LIMIT)
                $display("further mismatches are counted but not printed");
        end
    endtask

    always @(negedge rst_n) begin
        expected_phase  = 2'd0;
        expected_enable = 1'b0;
        edges_released  = 0;
        model_started   = 1'b1;
        #1 compare();
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            edges_released = 0;
        end else begin
            if (edges_released >= 2 && strobe && addr == id) begin
                expected_phase  = data[1:0];
                expected_enable = data[2];
            end
            if (edges_released < 2)
                edges_released++;
        end
        if (model_started)
            #1 compare();
    end

    // stimulus helpers
    // inputs change on the falling edge, half a period away from the sampling edge
    task automatic cycle(input logic write, input logic [3:0] target, input logic [3:0] own,
                         input logic [2:0] word);
        @(negedge clk);
        strobe = write;
        addr   = target;
        id     = own;
        data   = word;
    endtask

    task automatic idle(input int count);
        repeat (count) cycle(1'b0, addr, id, data);
    endtask

    // assert_ns counts from a rising edge, and both ends of the pulse must stay 2 ns clear of
    // a rising edge, so that no check after an edge or an assertion overlaps another
    task automatic reset_pulse(input int assert_ns, input int width_ns);
        @(posedge clk);
        #(assert_ns) rst_n = 1'b0;
        #(width_ns) rst_n = 1'b1;
    endtask

    // directed parts
    task automatic every_word(input logic [3:0] own);
        for (int word = 0; word < 8; word++) begin
            cycle(1'b1, own, own, 3'(word));
            cycle(1'b0, own, own, ~3'(word));
        end
        for (int word = 7; word >= 0; word--)
            cycle(1'b1, own, own, 3'(word));
        idle(1);
    endtask

    task automatic every_other_address(input logic [3:0] own);
        logic [2:0] held;
        held = 3'(own) ^ 3'b101;
        cycle(1'b1, own, own, held);
        for (int target = 0; target < 16; target++)
            if (4'(target) != own)
                cycle(1'b1, 4'(target), own, ~held);
        idle(1);
    endtask

    task automatic held_strobe(input logic [3:0] own);
        for (int step = 0; step < 6; step++)
            cycle(1'b1, own, own, 3'(step * 3 + 1));
        for (int step = 0; step < 5; step++)
            cycle(1'b1, own ^ 4'(step + 1), own, 3'(step));
        for (int step = 0; step < 8; step++)
            cycle(1'b1, step[0] ? own : ~own, own, 3'(7 - step));
        idle(1);
    endtask

    task automatic no_strobe(input logic [3:0] own);
        cycle(1'b1, own, own, 3'b110);
        for (int step = 0; step < 16; step++)
            cycle(1'b0, step[0] ? own : 4'(step), own, 3'(step));

        // inputs also move inside the clock phases
        for (int step = 0; step < 8; step++) begin
            @(posedge clk);
            #3 addr = own;
            data = 3'(step);
            #5 addr = ~own;
            #4 data = ~3'(step);
            #5 addr = own;
        end
        idle(1);
    endtask

    task automatic mid_run_reset(input int assert_ns, input int width_ns, input logic [3:0] own);
        cycle(1'b1, own, own, 3'b111);
        cycle(1'b1, own, own, 3'b101);
        reset_pulse(assert_ns, width_ns);
        for (int step = 0; step < 4; step++)
            cycle(1'b1, own, own, 3'(step + 2));
        idle(1);
    endtask

    // seeded random writes
    task automatic random_run();
        logic [3:0] own;
        logic [3:0] target;
        int         assert_ns;
        int         width_ns;
        int         taken;
        int         resets;
        taken  = 0;
        resets = 0;
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            own = 4'($urandom_range(15));
            case ($urandom_range(9))
                0, 1, 2, 3: target = own;
                4, 5:       target = own ^ (4'd1 << $urandom_range(3));
                default:    target = 4'($urandom_range(15));
            endcase
            cycle(1'($urandom_range(1)), target, own, 3'($urandom_range(7)));
            if (strobe && addr == id)
                taken++;

            // roughly one reset in a hundred cycles, released at any safe phase
            if ($urandom_range(99) == 0) begin
                assert_ns = 2 + $urandom_range(16);
                do
                    width_ns = 1 + $urandom_range(69);
                while ((assert_ns + width_ns) % 20 < 2 || (assert_ns + width_ns) % 20 > 18);
                reset_pulse(assert_ns, width_ns);
                resets++;
            end
        end
        $display("random run: %0d cycles, %0d strobes with addr equal to id, %0d resets",
                 RANDOM_CYCLES, taken, resets);
    endtask

    initial begin
        void'($urandom(seed));
        checks   = 0;
        failures = 0;

        // reset from the start, released at three phases
        #2 rst_n = 1'b0;
        #45 rst_n = 1'b1;
        cycle(1'b1, 4'd3, 4'd3, 3'b111);
        idle(3);
        reset_pulse(4, 23);
        cycle(1'b1, 4'd3, 4'd3, 3'b011);
        cycle(1'b1, 4'd3, 4'd3, 3'b100);
        cycle(1'b1, 4'd3, 4'd3, 3'b010);
        cycle(1'b1, 4'd3, 4'd3, 3'b001);
        reset_pulse(16, 22);
        idle(4);

        for (int own = 0; own < 16; own += 5)
            every_word(4'(own));

        for (int own = 0; own < 16; own++)
            every_other_address(4'(own));

        for (int own = 1; own < 16; own += 7)
            held_strobe(4'(own));

        for (int own = 2; own < 16; own += 6)
            no_strobe(4'(own));

        // between edges, across one, two and three edges, released on either clock phase
        mid_run_reset(4, 4, 4'd6);
        mid_run_reset(10, 8, 4'd6);
        mid_run_reset(2, 1, 4'd9);
        mid_run_reset(16, 27, 4'd9);
        mid_run_reset(7, 30, 4'd12);
        mid_run_reset(13, 54, 4'd12);
        mid_run_reset(18, 12, 4'd0);
        mid_run_reset(5, 65, 4'd15);

        random_run();
        idle(2);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
