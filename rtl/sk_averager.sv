// ----------------------------------------------------------------------------
// sk_averager.sv -- majority vote of 15 macro sweeps
// ----------------------------------------------------------------------------

module sk_averager #(
    parameter int WAKE_CYCLES = 20
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        enroll,
    input  logic [63:0] mask_in,
    output logic        pd,
    output logic [5:0]  addr,
    input  logic        bit_in,
    output logic [63:0] key,
    output logic [63:0] mask,
    output logic        busy,
    output logic        done
);

    localparam int CELLS  = 64;
    localparam int SWEEPS = 15;

    // The wake counter is five bits wide
    if (WAKE_CYCLES < 1 || WAKE_CYCLES > 32) begin : wake_range
        $error("sk_averager: WAKE_CYCLES must lie within 1 to 32");
    end

    typedef enum logic [1:0] {IDLE, WAKE, READ, VOTE} state_t;

    state_t             state;
    logic [4:0]         wake;
    logic [3:0]         sweep;
    logic [CELLS-1:0][3:0] count;
    logic               enrolling;
    logic [CELLS-1:0]   mask_held;

    // Votes
    logic [CELLS-1:0] vote;
    logic [CELLS-1:0] steady;

    for (genvar index = 0; index < CELLS; index++) begin : votes
        assign vote[index]   = count[index][3];
        assign steady[index] = count[index] == 4'd0 || count[index] == 4'd15;
    end

    // Sequence
    // Every register moves on the falling edge, where the macro is sampled
    // and its address may change; the addressed cell decides in the high phase.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            pd        <= 1'b1;
            addr      <= '0;
            wake      <= '0;
            sweep     <= '0;
            count     <= '0;
            enrolling <= 1'b0;
            mask_held <= '0;
            key       <= '0;
            mask      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    state     <= WAKE;
                    pd        <= 1'b0;
                    addr      <= '0;
                    wake      <= 5'(WAKE_CYCLES - 1);
                    sweep     <= '0;
                    count     <= '0;
                    enrolling <= enroll;
                    mask_held <= mask_in;
                    key       <= '0;
                    mask      <= '0;
                    busy      <= 1'b1;
                    done      <= 1'b0;
                end

                WAKE: begin
                    if (wake == '0)
                        state <= READ;
                    else
                        wake <= wake - 5'd1;
                end

                READ: begin
                    count[addr] <= count[addr] + 4'(bit_in);
                    addr        <= addr + 6'd1;
                    if (addr == 6'(CELLS - 1)) begin
                        if (sweep == 4'(SWEEPS - 1)) begin
                            state <= VOTE;
                            pd    <= 1'b1;
                        end else begin
                            sweep <= sweep + 4'd1;
                        end
                    end
                end

                // At enrollment the key holds only steady bits, so that it
                // equals the key that the stored mask gives in use.
                VOTE: begin
                    state <= IDLE;
                    key   <= vote & (enrolling ? steady : mask_held);
                    mask  <= steady;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
