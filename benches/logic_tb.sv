// ----------------------------------------------------------------------------
// logic_tb.sv -- sk_averager on the macro model, self-checking
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb #(
    parameter int SEED = 52817
);

    localparam int  CELLS       = 64;
    localparam int  DEVICES     = 64;
    localparam int  POINTS      = 5;
    localparam int  SWEEPS      = 15;
    localparam int  WAKE_CYCLES = 20;
    localparam int  READS       = 3 * POINTS;
    localparam real HALF_NS     = 500.0;
    localparam real WAKE_NS     = 20000.0;
    localparam real VMIN        = 1.08;
    localparam real VMAX        = 1.32;
    localparam real SLACK       = 0.001;
    localparam real TOLERANCE   = 1.0e-9;
    localparam int  REPORTED    = 20;

    // ------------------------------------------------------------------------
    // Macro model and averager
    // ------------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        start   = 1'b0;
    logic        enroll  = 1'b0;
    logic [63:0] mask_in = '0;
    logic        pd, busy, done, bit_out;
    logic [5:0]  addr;
    logic [63:0] key, mask;
    real         vdda = 1.2;
    real         vdd  = 1.2;
    real         vss  = 0.0;

    always #(HALF_NS) clk = ~clk;

    // Icarus cannot hand a string parameter down to an instance, so the
    // model and the reference both take their files from +sk_parameters and
    // +sk_mismatch.
    sanctum_key_model #(.SEED(SEED)) macro (
        .VDDA (vdda),
        .VDD  (vdd),
        .VSS  (vss),
        .CLK  (clk),
        .PD   (pd),
        .ADDR (addr),
        .BIT  (bit_out)
    );

    sk_averager averager (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .enroll  (enroll),
        .mask_in (mask_in),
        .pd      (pd),
        .addr    (addr),
        .bit_in  (bit_out),
        .key     (key),
        .mask    (mask),
        .busy    (busy),
        .done    (done)
    );

    // ------------------------------------------------------------------------
    // Reference offsets
    // ------------------------------------------------------------------------

    int  devices;
    real point_vdd   [POINTS];
    real point_temp  [POINTS];
    real v0          [POINTS];
    real noise       [POINTS];
    real sensitivity [POINTS][DEVICES];
    real shift       [CELLS][DEVICES];
    real offset_at   [POINTS][CELLS];
    real share       [POINTS];
    real offset_now  [CELLS];
    real noise_now;
    int  inner_point = -1;

    function automatic string file_name(string plusarg);
        string name;
        if (!$value$plusargs({plusarg, "=%s"}, name))
            $fatal(1, "logic_tb: no +%s", plusarg);
        return name;
    endfunction

    task automatic read_files();
        int    file, point, device, index;
        string line, keyword;
        real   value [4];

        file = $fopen(file_name("sk_parameters"), "r");
        if (file == 0)
            $fatal(1, "logic_tb: cannot open the parameter file");
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", keyword) != 1)
                continue;
            if (keyword == "devices")
                void'($sscanf(line, "%s %d", keyword, devices));
            else if (keyword == "point"
                     && $sscanf(line, "%s %d %f %f %f %f", keyword, point,
                                value[0], value[1], value[2], value[3]) == 6) begin
                point_vdd[point]  = value[0];
                point_temp[point] = value[1];
                v0[point]         = value[2];
                noise[point]      = value[3];
            end else if (keyword == "sensitivity"
                         && $sscanf(line, "%s %d %d %f", keyword, point, device, value[0]) == 4)
                sensitivity[point][device] = value[0];
        end
        $fclose(file);

        file = $fopen(file_name("sk_mismatch"), "r");
        if (file == 0)
            $fatal(1, "logic_tb: cannot open the mismatch file");
        while ($fgets(line, file))
            if ($sscanf(line, "%s %d %d %f", keyword, index, device, value[0]) == 4
                && keyword == "shift")
                shift[index][device] = value[0];
        $fclose(file);

        for (point = 0; point < POINTS; point++)
            for (index = 0; index < CELLS; index++) begin
                offset_at[point][index] = v0[point];
                for (device = 0; device < devices; device++)
                    offset_at[point][index] += sensitivity[point][device] * shift[index][device];
            end
    endtask

    // Shares at a supply and temperature
    // The corners are taken in order of angle around the inner point, and
    // each triangle of two neighbours and the inner point is solved by
    // Cramer's rule.
    task automatic weigh(input real supply, input real celsius);
        real x [POINTS], y [POINTS], angle [POINTS];
        real low_v, high_v, low_t, high_t, px, py, ax, ay, bx, by, determinant, a, b;
        int  inner, ring [4], count, swap;

        low_v = point_vdd[0]; high_v = point_vdd[0];
        low_t = point_temp[0]; high_t = point_temp[0];
        for (int point = 1; point < POINTS; point++) begin
            low_v  = point_vdd[point]  < low_v  ? point_vdd[point]  : low_v;
            high_v = point_vdd[point]  > high_v ? point_vdd[point]  : high_v;
            low_t  = point_temp[point] < low_t  ? point_temp[point] : low_t;
            high_t = point_temp[point] > high_t ? point_temp[point] : high_t;
        end
        inner = -1;
        count = 0;
        for (int point = 0; point < POINTS; point++) begin
            x[point] = (point_vdd[point] - low_v) / (high_v - low_v);
            y[point] = (point_temp[point] - low_t) / (high_t - low_t);
            share[point] = 0.0;
            if (point_vdd[point] != low_v && point_vdd[point] != high_v
                || point_temp[point] != low_t && point_temp[point] != high_t)
                inner = point;
            else if (count < 4)
                ring[count++] = point;
        end
        if (inner < 0 || count != 4)
            $fatal(1, "logic_tb: the points are not a box and one inner point");
        inner_point = inner;

        for (int point = 0; point < POINTS; point++)
            angle[point] = $atan2(y[point] - y[inner], x[point] - x[inner]);
        for (int pass = 0; pass < 3; pass++)
            for (int k = 0; k < 3; k++)
                if (angle[ring[k]] > angle[ring[k + 1]]) begin
                    swap = ring[k]; ring[k] = ring[k + 1]; ring[k + 1] = swap;
                end

        px = (supply - low_v) / (high_v - low_v);
        py = (celsius - low_t) / (high_t - low_t);
        px = px < 0.0 ? 0.0 : px > 1.0 ? 1.0 : px;
        py = py < 0.0 ? 0.0 : py > 1.0 ? 1.0 : py;
        for (int k = 0; k < 4; k++) begin
            ax = x[ring[k]] - x[inner];           ay = y[ring[k]] - y[inner];
            bx = x[ring[(k + 1) % 4]] - x[inner]; by = y[ring[(k + 1) % 4]] - y[inner];
            determinant = ax * by - ay * bx;
            a = ((px - x[inner]) * by - (py - y[inner]) * bx) / determinant;
            b = (ax * (py - y[inner]) - ay * (px - x[inner])) / determinant;
            if (a >= -1.0e-12 && b >= -1.0e-12 && a + b <= 1.0 + 1.0e-12) begin
                share[ring[k]]           = a;
                share[ring[(k + 1) % 4]] = b;
                share[inner]             = 1.0 - a - b;
                break;
            end
        end

        noise_now = 0.0;
        for (int point = 0; point < POINTS; point++)
            noise_now += share[point] * noise[point];
        for (int index = 0; index < CELLS; index++) begin
            offset_now[index] = 0.0;
            for (int point = 0; point < POINTS; point++)
                offset_now[index] += share[point] * offset_at[point][index];
        end
    endtask

    function automatic logic supplied();
        return vdda >= VMIN - SLACK && vdda <= VMAX + SLACK
            && vdd >= VMIN - SLACK && vdd <= VMAX + SLACK
            && vss > -SLACK && vss < SLACK;
    endfunction

    // ------------------------------------------------------------------------
    // Failure tally
    // ------------------------------------------------------------------------

    int failures        = 0;
    int reported        = 0;
    int wrong_pd        = 0;
    int wrong_addr      = 0;
    int wrong_busy      = 0;
    int wrong_done      = 0;
    int wrong_key       = 0;
    int wrong_mask      = 0;
    int wrong_bit       = 0;
    int unknown_reads   = 0;
    int model_offsets   = 0;
    int changed_keys    = 0;
    int missing         = 0;
    int compared_cycles = 0;

    task automatic report(string what);
        if (reported < REPORTED)
            $display("mismatch at %.1f us: %s", $realtime / 1000.0, what);
        reported++;
    endtask

    function automatic int ones(logic [63:0] value);
        int total = 0;
        for (int index = 0; index < 64; index++)
            total += value[index] === 1'b1;
        return total;
    endfunction

    // ------------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------------

    int               seed;
    int               phase = -1;
    int               reads_done = 0;
    realtime          lowered;
    logic             expect_pd   = 1'b1;
    logic [5:0]       expect_addr = '0;
    logic             expect_busy = 1'b0;
    logic             expect_done = 1'b0;
    logic [63:0]      expect_key  = '0;
    logic [63:0]      expect_mask = '0;
    logic             taken_enroll;
    logic [63:0]      taken_mask;
    logic [CELLS-1:0] predicted;
    logic [CELLS-1:0] predicted_known;
    int               tally [CELLS];
    logic [CELLS-1:0] tally_known;
    logic             checking = 1'b0;

    // Coverage
    int histogram [16];
    int masked_votes    = 0;
    int threshold_votes = 0;

    // The model draws one z on every rising edge, whatever PD is, so the
    // reference draws on the same edges from the same seed and predicts the
    // read of the cell that the averager should address.
    always @(posedge clk) begin : prediction
        real z;
        z = $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (expect_pd === 1'b0) begin
            if ($realtime - lowered < WAKE_NS || !supplied())
                predicted_known[expect_addr] = 1'b0;
            else begin
                predicted[expect_addr]       = offset_now[expect_addr] + noise_now * z > 0.0;
                predicted_known[expect_addr] = 1'b1;
            end
        end

        if (checking) begin
            compared_cycles++;
            if (pd !== expect_pd) begin
                wrong_pd++;
                report($sformatf("pd %b, expected %b", pd, expect_pd));
            end
            if (addr !== expect_addr) begin
                wrong_addr++;
                report($sformatf("addr %0d, expected %0d", addr, expect_addr));
            end
            if (busy !== expect_busy) begin
                wrong_busy++;
                report($sformatf("busy %b, expected %b", busy, expect_busy));
            end
            if (done !== expect_done) begin
                wrong_done++;
                report($sformatf("done %b, expected %b", done, expect_done));
            end
            if (key !== expect_key) begin
                wrong_key++;
                report($sformatf("key %h, expected %h", key, expect_key));
            end
            if (mask !== expect_mask) begin
                wrong_mask++;
                report($sformatf("mask %h, expected %h", mask, expect_mask));
            end
        end
    end

    always @(negedge clk or negedge rst_n) begin : sequence_step
        int  sample, index;
        logic vote, steady;
        if (!rst_n) begin
            phase       = -1;
            expect_pd   = 1'b1;
            expect_addr = '0;
            expect_busy = 1'b0;
            expect_done = 1'b0;
            expect_key  = '0;
            expect_mask = '0;
        end else if (phase < 0) begin
            if (start === 1'b1) begin
                phase           = 0;
                taken_enroll    = enroll;
                taken_mask      = mask_in;
                lowered         = $realtime;
                predicted_known = '0;
                tally_known     = '1;
                for (index = 0; index < CELLS; index++)
                    tally[index] = 0;
                expect_pd   = 1'b0;
                expect_addr = '0;
                expect_busy = 1'b1;
                expect_done = 1'b0;
                expect_key  = '0;
                expect_mask = '0;
            end
        end else begin
            phase++;
            if (phase > WAKE_CYCLES && phase <= WAKE_CYCLES + SWEEPS * CELLS) begin
                sample = phase - WAKE_CYCLES - 1;
                index  = sample % CELLS;
                if (!predicted_known[index]) begin
                    unknown_reads++;
                    tally_known[index] = 1'b0;
                    report($sformatf("read of cell %0d is unknown", index));
                end else begin
                    if (bit_out !== predicted[index]) begin
                        wrong_bit++;
                        report($sformatf("bit %b of cell %0d, expected %b", bit_out, index, predicted[index]));
                    end
                    tally[index] += predicted[index];
                end
                expect_addr = 6'((index + 1) % CELLS);
                if (sample == SWEEPS * CELLS - 1) begin
                    expect_pd       = 1'b1;
                    predicted_known = '0;
                end
            end else if (phase > WAKE_CYCLES + SWEEPS * CELLS) begin
                for (index = 0; index < CELLS; index++) begin
                    if (!tally_known[index]) begin
                        expect_key[index]  = 1'bx;
                        expect_mask[index] = 1'bx;
                        continue;
                    end
                    vote   = tally[index] >= 8;
                    steady = tally[index] == 0 || tally[index] == SWEEPS;
                    expect_key[index]  = vote & (taken_enroll ? steady : taken_mask[index]);
                    expect_mask[index] = steady;
                    histogram[tally[index]]++;
                    if (!taken_enroll && vote && steady && taken_mask[index] === 1'b0)
                        masked_votes++;
                    if (!taken_enroll && (tally[index] == 7 || tally[index] == 8)
                        && taken_mask[index] === 1'b1)
                        threshold_votes++;
                end
                expect_busy = 1'b0;
                expect_done = 1'b1;
                phase       = -1;
                reads_done++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic set_point(int point);
        vdda = point_vdd[point];
        vdd  = point_vdd[point];
        macro.temperature = point_temp[point];
        weigh(vdda, point_temp[point]);
        #1;
        check_model($sformatf("point %0d", point));
    endtask

    task automatic check_model(string where);
        real error, worst;
        worst = $abs(macro.noise_mv() - noise_now);
        for (int index = 0; index < CELLS; index++) begin
            error = $abs(macro.offset_mv(index) - offset_now[index]);
            worst = error > worst ? error : worst;
        end
        if (worst > TOLERANCE) begin
            model_offsets++;
            report($sformatf("model offset or noise at %s is %g mV off the reference", where, worst));
        end
    endtask

    // Enroll and mask_in are turned over once start has been taken, so that
    // a read that samples them late is caught.
    task automatic measure(input logic enrolling, input logic [63:0] given,
                           output logic [63:0] key_read, output logic [63:0] mask_read);
        int finished;
        finished = reads_done;
        @(posedge clk);
        start   <= 1'b1;
        enroll  <= enrolling;
        mask_in <= given;
        @(posedge clk);
        start   <= 1'b0;
        enroll  <= !enrolling;
        mask_in <= ~given;
        while (reads_done == finished)
            @(posedge clk);
        repeat (3) @(posedge clk);
        key_read  = key;
        mask_read = mask;
    endtask

    // The last read at a point clears every second enrolled key bit and sets
    // every unsteady cell, so that the masking and the votes at counts 7 and
    // 8 both reach the key.
    function automatic logic [63:0] thinned(logic [63:0] enrolled_key);
        logic [63:0] value;
        logic        clear;
        value = '1;
        clear = 1'b1;
        for (int index = 0; index < 64; index++)
            if (enrolled_key[index] === 1'b1) begin
                if (clear)
                    value[index] = 1'b0;
                clear = !clear;
            end
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        logic [63:0] enrolled_key, enrolled_mask, used_key, used_mask, thinned_mask;
        real         centre_v, centre_t;
        int          centres;

        centres = 0;
        if (!$value$plusargs("sk_seed=%d", seed))
            seed = SEED;
        for (int count = 0; count < 16; count++)
            histogram[count] = 0;
        read_files();
        weigh(point_vdd[0], point_temp[0]);
        $display("seed %0d, %0d devices", seed, devices);

        // Model against the reference at the centres of the four triangles
        #1;
        for (int first = 0; first < POINTS; first++)
            for (int second = first + 1; second < POINTS; second++)
                if (first != inner_point && second != inner_point
                    && (point_vdd[first] == point_vdd[second]
                        || point_temp[first] == point_temp[second])) begin
                    centre_v = (point_vdd[first] + point_vdd[second] + point_vdd[inner_point]) / 3.0;
                    centre_t = (point_temp[first] + point_temp[second] + point_temp[inner_point]) / 3.0;
                    vdda = centre_v;
                    macro.temperature = centre_t;
                    weigh(centre_v, centre_t);
                    #1;
                    check_model($sformatf("%.3f V, %.1f C", centre_v, centre_t));
                    centres++;
                end
        if (centres != 4)
            model_offsets++;

        #100 rst_n = 1'b0;
        checking = 1'b1;
        repeat (3) @(posedge clk);
        #200 rst_n = 1'b1;

        for (int point = 0; point < POINTS; point++) begin
            set_point(point);
            repeat (4) @(posedge clk);

            measure(1'b1, '1, enrolled_key, enrolled_mask);
            measure(1'b0, enrolled_mask, used_key, used_mask);
            if (used_key !== enrolled_key) begin
                changed_keys++;
                report($sformatf("key in use %h, enrolled %h", used_key, enrolled_key));
            end
            thinned_mask = thinned(enrolled_key);
            measure(1'b0, thinned_mask, used_key, used_mask);
            $display("point %0d (%.2f V, %.1f C): key %h, mask %h, %0d key bits of %0d steady",
                     point, vdda, macro.temperature, enrolled_key, enrolled_mask,
                     ones(enrolled_key), ones(enrolled_mask));
        end
        checking = 1'b0;

        if (reads_done != READS)
            missing++;
        foreach (histogram[count])
            $display("cells at count %2d: %0d", count, histogram[count]);
        if (histogram[0] == 0 || histogram[7] == 0 || histogram[8] == 0 || histogram[15] == 0)
            missing++;
        if (masked_votes == 0)
            missing++;
        if (threshold_votes == 0)
            missing++;

        failures = wrong_pd + wrong_addr + wrong_busy + wrong_done + wrong_key + wrong_mask
                 + wrong_bit + unknown_reads + model_offsets + changed_keys + missing;
        $display("compared cycles %0d, reads %0d of %0d", compared_cycles, reads_done, READS);
        $display("wrong pd %0d, addr %0d, busy %0d, done %0d, key %0d, mask %0d, bit %0d",
                 wrong_pd, wrong_addr, wrong_busy, wrong_done, wrong_key, wrong_mask, wrong_bit);
        $display("unknown reads %0d, model offsets %0d, changed keys %0d, missing coverage %0d",
                 unknown_reads, model_offsets, changed_keys, missing);
        $display("count_0 = %0d", histogram[0]);
        $display("count_7 = %0d", histogram[7]);
        $display("count_8 = %0d", histogram[8]);
        $display("count_15 = %0d", histogram[15]);
        $display("masked_votes = %0d", masked_votes);
        $display("threshold_votes = %0d", threshold_votes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
