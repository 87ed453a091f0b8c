// ----------------------------------------------------------------------------
// bit_path.v -- averager ports with one falling-edge register pair
// ----------------------------------------------------------------------------

module sk_averager (clk, rst_n, start, enroll, mask_in, pd, addr, bit_in, key, mask, busy, done);
    input        clk;
    input        rst_n;
    input        start;
    input        enroll;
    input  [1:0] mask_in;
    output       pd;
    output [5:0] addr;
    input        bit_in;
    output [1:0] key;
    output [1:0] mask;
    output       busy;
    output       done;

    wire clock_n;
    wire sample;
    wire count;

    sg13g2_inv_1    clock_inverter (.A(clk), .Y(clock_n));
    sg13g2_buf_1    bit_buffer     (.A(bit_in), .X(sample));
    sg13g2_dfrbpq_1 count_reg      (.CLK(clock_n), .D(sample), .RESET_B(rst_n), .Q(count));
    sg13g2_dfrbpq_1 addr_reg       (.CLK(clock_n), .D(count), .RESET_B(rst_n), .Q(addr[0]));
endmodule
