// ----------------------------------------------------------------------------
// model_tb.sv -- enrollment and use of one model instance
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    localparam real HALF_NS = 500.0;

    real         vdda = 1.2;
    real         vdd  = 1.2;
    real         vss  = 0.0;
    logic        clk  = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        enroll = 1'b0;
    logic [63:0] mask_in = '0;
    logic        pd;
    logic [5:0]  addr;
    logic        macro_bit;
    logic [63:0] key;
    logic [63:0] mask;
    logic        busy;
    logic        done;

    sanctum_key_model macro (
        .VDDA(vdda), .VDD(vdd), .VSS(vss), .CLK(clk), .PD(pd), .ADDR(addr), .BIT(macro_bit)
    );

    sk_averager averager (
        .clk(clk), .rst_n(rst_n), .start(start), .enroll(enroll), .mask_in(mask_in),
        .pd(pd), .addr(addr), .bit_in(macro_bit), .key(key), .mask(mask), .busy(busy), .done(done)
    );

    always #(HALF_NS) clk = ~clk;

    task automatic go_to(int point);
        vdda = macro.point_vdd[point];
        vdd  = macro.point_vdd[point];
        macro.temperature = macro.point_temp[point];
        #1;
    endtask

    // One read: start on a falling edge, wait for done
    task automatic read(logic mode, logic [63:0] stored);
        @(posedge clk);
        enroll  = mode;
        mask_in = stored;
        start   = 1'b1;
        @(posedge clk);
        start = 1'b0;
        wait (done === 1'b1 && busy === 1'b0);
    endtask

    initial begin
        int          reads;
        logic [63:0] enrolled_key;
        logic [63:0] enrolled_mask;

        if (!$value$plusargs("reads=%d", reads))
            reads = 1;

        #1;
        for (int point = 0; point < 5; point++) begin
            go_to(point);
            $display("point %0d %f %f %f", point, macro.point_vdd[point], macro.point_temp[point],
                     macro.noise_mv());
            for (int index = 0; index < 64; index++)
                $display("offset %0d %0d %f", point, index, macro.offset_mv(index));
        end

        // Enrollment at point 0, then use at the others
        go_to(0);
        #(4 * HALF_NS) rst_n = 1'b1;
        read(1'b1, '0);
        enrolled_key  = key;
        enrolled_mask = mask;
        $display("enroll %h %h", enrolled_key, enrolled_mask);

        for (int point = 1; point < 5; point++) begin
            go_to(point);
            for (int count = 0; count < reads; count++) begin
                read(1'b0, enrolled_mask);
                $display("use %0d %0d %h %h", point, count, key, mask);
            end
        end
        $display("end");
        $finish;
    end

endmodule
