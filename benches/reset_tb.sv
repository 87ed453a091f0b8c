// ----------------------------------------------------------------------------
// reset_tb.sv -- unknown sk_averager outputs around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_NS     = 500.0;
    localparam int  READ_CYCLES = 1000;

    logic        clk     = 1'b0;
    logic        running = 1'b0;
    logic        rst_n;
    logic        start   = 1'b0;
    logic        enroll  = 1'b0;
    logic [63:0] mask_in = '0;
    logic        bit_in  = 1'b0;
    logic        pd, busy, done;
    logic [5:0]  addr;
    logic [63:0] key, mask;

    always begin
        #(HALF_NS);
        if (running)
            clk = ~clk;
    end

    sk_averager averager (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .enroll  (enroll),
        .mask_in (mask_in),
        .pd      (pd),
        .addr    (addr),
        .bit_in  (bit_in),
        .key     (key),
        .mask    (mask),
        .busy    (busy),
        .done    (done)
    );

    // Legal bit_in from a 16-bit LFSR while the clock runs
    logic [15:0] lfsr = 16'hace1;

    always @(posedge clk) begin
        lfsr   <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bit_in <= lfsr[0];
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int unknown_outputs = 0;
    int checks          = 0;

    task automatic check(string when);
        logic [5:0] unknown;
        unknown = {^pd === 1'bx, ^addr === 1'bx, ^key === 1'bx,
                   ^mask === 1'bx, ^busy === 1'bx, ^done === 1'bx};
        checks++;
        for (int output_index = 0; output_index < 6; output_index++)
            unknown_outputs += unknown[output_index];
        if (unknown != '0)
            $display("%0t ns, %s: unknown pd %b addr %b key %b mask %b busy %b done %b",
                     $time, when, unknown[5], unknown[4], unknown[3], unknown[2],
                     unknown[1], unknown[0]);
    endtask

    task automatic cycles(int count, string when);
        repeat (count) begin
            @(posedge clk);
            check(when);
        end
    endtask

    task automatic pulse_start(logic enrolling);
        @(posedge clk);
        start  <= 1'b1;
        enroll <= enrolling;
        @(posedge clk);
        start  <= 1'b0;
    endtask

    task automatic stop_clock(logic level);
        wait (clk === level);
        running = 1'b0;
        #(HALF_NS / 2);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // rst_n is left unknown until it is asserted, as at power-up, so that
    // the assertion is an edge for the asynchronous reset.
    initial begin
        #10 rst_n = 1'b0;
        #10 check("reset, clock stopped low");
        #10 rst_n = 1'b1;
        #10 check("released, clock stopped low");

        running = 1'b1;
        cycles(8, "released, clock running");
        pulse_start(1'b1);
        cycles(100, "enrollment");

        stop_clock(1'b1);
        check("enrollment, clock stopped high");
        rst_n = 1'b0;
        #10 check("reset, clock stopped high");
        #10 rst_n = 1'b1;
        #10 check("released, clock stopped high");

        running = 1'b1;
        mask_in = 64'h0123_4567_89ab_cdef;
        pulse_start(1'b0);
        cycles(300, "read in use");
        #(HALF_NS / 3) rst_n = 1'b0;
        cycles(5, "reset, clock running");
        #(HALF_NS / 3) rst_n = 1'b1;
        cycles(8, "released, clock running");

        pulse_start(1'b1);
        cycles(READ_CYCLES, "enrollment after reset");
        pulse_start(1'b0);
        cycles(READ_CYCLES, "read in use after reset");

        stop_clock(1'b0);
        rst_n = 1'b0;
        #10 check("reset after reads, clock stopped low");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
