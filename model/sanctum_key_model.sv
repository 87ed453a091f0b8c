// ----------------------------------------------------------------------------
// sanctum_key_model.sv -- real-number model of the key macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sanctum_key_model #(
    parameter string PARAMETERS = "",
    parameter string MISMATCH   = "",
    parameter int    SEED       = 1,
    parameter real   WAKE_NS    = 20000.0,
    parameter real   EVAL_NS    = 250.0
) (
    input  real        VDDA,
    input  real        VDD,
    input  real        VSS,
    input  logic       CLK,
    input  logic       PD,
    input  logic [5:0] ADDR,
    output logic       BIT
);

    localparam int  CELLS   = 64;
    localparam int  DEVICES = 64;
    localparam int  POINTS  = 5;
    localparam real VMIN    = 1.08;
    localparam real VMAX    = 1.32;
    localparam real SLACK   = 0.001;

    // Die temperature in C, set by the testbench
    real temperature = 27.0;

    // Parameters at each (supply, temperature) point, in mV
    int  devices;
    int  points;
    real point_vdd   [POINTS];
    real point_temp  [POINTS];
    real v0          [POINTS];
    real noise       [POINTS];
    real sensitivity [POINTS][DEVICES];

    // Threshold shift of each device of each cell, mV
    real  shift [CELLS][DEVICES];
    logic given [CELLS][DEVICES];

    // Offset of each cell at each point, mV
    real offset_at [POINTS][CELLS];

    // Share of each point at the present supply and temperature
    real share [POINTS];

    logic [CELLS-1:0] q;
    int               seed;
    realtime          released;

    // ------------------------------------------------------------------------
    // Files
    // ------------------------------------------------------------------------

    function automatic string file_name(string plusarg, string fallback);
        string name;
        if (!$value$plusargs({plusarg, "=%s"}, name))
            name = fallback;
        if (name == "")
            $fatal(1, "sanctum_key_model: no file given for +%s", plusarg);
        return name;
    endfunction

    task automatic read_parameters(string name);
        int    file, found, point, device;
        string line, keyword;
        real   value, value2, value3, value4;

        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "sanctum_key_model: cannot open %s", name);
        devices = 0;
        points  = 0;
        for (point = 0; point < POINTS; point++)
            for (device = 0; device < DEVICES; device++)
                sensitivity[point][device] = 1.0e99;

        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", keyword) != 1 || keyword.substr(0, 0) == "#")
                continue;
            if (keyword == "devices") begin
                found = $sscanf(line, "%s %d", keyword, devices);
                if (found != 2 || devices < 1 || devices > DEVICES)
                    $fatal(1, "sanctum_key_model: %s: bad line: %s", name, line);
            end else if (keyword == "point") begin
                found = $sscanf(line, "%s %d %f %f %f %f", keyword, point, value, value2, value3, value4);
                if (found != 6 || point != points || point >= POINTS)
                    $fatal(1, "sanctum_key_model: %s: bad line: %s", name, line);
                point_vdd[point]  = value;
                point_temp[point] = value2;
                v0[point]         = value3;
                noise[point]      = value4;
                points++;
            end else if (keyword == "sensitivity") begin
                found = $sscanf(line, "%s %d %d %f", keyword, point, device, value);
                if (found != 4 || point < 0 || point >= points || device < 0 || device >= devices)
                    $fatal(1, "sanctum_key_model: %s: bad line: %s", name, line);
                sensitivity[point][device] = value;
            end else if (keyword != "device") begin
                $fatal(1, "sanctum_key_model: %s: unknown line: %s", name, line);
            end
        end
        $fclose(file);

        if (points != POINTS)
            $fatal(1, "sanctum_key_model: %s holds %0d points, not %0d", name, points, POINTS);
        for (point = 0; point < POINTS; point++)
            for (device = 0; device < devices; device++)
                if (sensitivity[point][device] > 1.0e98)
                    $fatal(1, "sanctum_key_model: %s has no sensitivity of device %0d at point %0d",
                           name, device, point);
    endtask

    task automatic read_mismatch(string name);
        int    file, found, index, device, count;
        string line, keyword;
        real   value;

        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "sanctum_key_model: cannot open %s", name);
        count = 0;
        for (index = 0; index < CELLS; index++)
            for (device = 0; device < DEVICES; device++)
                given[index][device] = 1'b0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", keyword) != 1 || keyword.substr(0, 0) == "#")
                continue;
            found = $sscanf(line, "%s %d %d %f", keyword, index, device, value);
            if (keyword != "shift" || found != 4 || index < 0 || index >= CELLS
                || device < 0 || device >= devices)
                $fatal(1, "sanctum_key_model: %s: bad line: %s", name, line);
            if (given[index][device])
                $fatal(1, "sanctum_key_model: %s: cell %0d device %0d given twice", name, index, device);
            given[index][device] = 1'b1;
            shift[index][device] = value;
            count++;
        end
        $fclose(file);
        if (count != CELLS * devices)
            $fatal(1, "sanctum_key_model: %s holds %0d shifts, not %0d", name, count, CELLS * devices);
    endtask

    // ------------------------------------------------------------------------
    // Offset and noise
    // ------------------------------------------------------------------------

    // Vos(p) = V0(p) + sum over devices of S_i(p) dVt_i
    task automatic offsets_at_points();
        for (int point = 0; point < POINTS; point++)
            for (int index = 0; index < CELLS; index++) begin
                offset_at[point][index] = v0[point];
                for (int device = 0; device < devices; device++)
                    offset_at[point][index] += sensitivity[point][device] * shift[index][device];
            end
    endtask

    // Interpolation weights
    // The five points are the corners of the (supply, temperature) box and
    // one point inside it. The box is cut into four triangles that meet at
    // the inner point, and each value is linear within its triangle.
    task automatic interpolate(input real vdd, input real temp);
        real x [POINTS], y [POINTS];
        real vlow, vhigh, tlow, thigh, px, py;
        real denominator, a, b, c;
        int  inner, corner [4], order [4], count, first, second;

        vlow = point_vdd[0]; vhigh = point_vdd[0];
        tlow = point_temp[0]; thigh = point_temp[0];
        for (int point = 1; point < POINTS; point++) begin
            if (point_vdd[point] < vlow)   vlow  = point_vdd[point];
            if (point_vdd[point] > vhigh)  vhigh = point_vdd[point];
            if (point_temp[point] < tlow)  tlow  = point_temp[point];
            if (point_temp[point] > thigh) thigh = point_temp[point];
        end
        for (int point = 0; point < POINTS; point++) begin
            x[point] = (point_vdd[point] - vlow) / (vhigh - vlow);
            y[point] = (point_temp[point] - tlow) / (thigh - tlow);
            share[point] = 0.0;
        end

        // Inner point, and the corners counter-clockwise from (0, 0)
        inner = -1;
        count = 0;
        for (int point = 0; point < POINTS; point++) begin
            if ((x[point] == 0.0 || x[point] == 1.0) && (y[point] == 0.0 || y[point] == 1.0))
                corner[count++] = point;
            else
                inner = point;
        end
        if (inner < 0 || count != 4)
            $fatal(1, "sanctum_key_model: the points are not a box and one inner point");
        for (int k = 0; k < 4; k++) begin
            if (x[corner[k]] == 0.0 && y[corner[k]] == 0.0) order[0] = corner[k];
            if (x[corner[k]] == 1.0 && y[corner[k]] == 0.0) order[1] = corner[k];
            if (x[corner[k]] == 1.0 && y[corner[k]] == 1.0) order[2] = corner[k];
            if (x[corner[k]] == 0.0 && y[corner[k]] == 1.0) order[3] = corner[k];
        end

        px = (vdd - vlow) / (vhigh - vlow);
        py = (temp - tlow) / (thigh - tlow);
        px = px < 0.0 ? 0.0 : px > 1.0 ? 1.0 : px;
        py = py < 0.0 ? 0.0 : py > 1.0 ? 1.0 : py;

        for (int side = 0; side < 4; side++) begin
            first  = order[side];
            second = order[(side + 1) % 4];
            denominator = (y[second] - y[inner]) * (x[first] - x[inner])
                        + (x[inner] - x[second]) * (y[first] - y[inner]);
            a = ((y[second] - y[inner]) * (px - x[inner]) + (x[inner] - x[second]) * (py - y[inner]))
                / denominator;
            b = ((y[inner] - y[first]) * (px - x[inner]) + (x[first] - x[inner]) * (py - y[inner]))
                / denominator;
            c = 1.0 - a - b;
            if (a >= -1.0e-9 && b >= -1.0e-9 && c >= -1.0e-9) begin
                share[first]  = a;
                share[second] = b;
                share[inner]  = c;
                return;
            end
        end
        $fatal(1, "sanctum_key_model: no triangle holds (%f V, %f C)", vdd, temp);
    endtask

    function automatic real offset_mv(int index);
        real value;
        value = 0.0;
        for (int point = 0; point < POINTS; point++)
            value += share[point] * offset_at[point][index];
        return value;
    endfunction

    function automatic real noise_mv();
        real value;
        value = 0.0;
        for (int point = 0; point < POINTS; point++)
            value += share[point] * noise[point];
        return value;
    endfunction

    always @(VDDA or temperature)
        if (points == POINTS)
            interpolate(VDDA, temperature);

    function automatic logic supplied();
        return VDDA >= VMIN - SLACK && VDDA <= VMAX + SLACK
            && VDD >= VMIN - SLACK && VDD <= VMAX + SLACK
            && VSS > -SLACK && VSS < SLACK;
    endfunction

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    initial begin
        int plusarg_seed;
        read_parameters(file_name("sk_parameters", PARAMETERS));
        read_mismatch(file_name("sk_mismatch", MISMATCH));
        offsets_at_points();
        interpolate(VDDA, temperature);
        seed = $value$plusargs("sk_seed=%d", plusarg_seed) ? plusarg_seed : SEED;
        q = 'x;
        released = 0;
    end

    always @(PD)
        if (PD !== 1'b0)
            q = 'x;
        else
            released = $realtime;

    // A read is Vos + sigma_n z > 0, with z a seeded standard normal number.
    // A read before the wake-up time or off the supply range is unknown, and
    // an unknown address leaves every cell unknown.
    always @(posedge CLK) begin : read
        int   index;
        real  z;
        logic value;
        z = $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (PD === 1'b0) begin
            if (^ADDR === 1'bx) begin
                q = 'x;
            end else begin
                index = ADDR;
                if (!supplied() || $realtime - released < WAKE_NS)
                    value = 1'bx;
                else
                    value = offset_mv(index) + noise_mv() * z > 0.0;
                fork
                    decide(index, value);
                join_none
            end
        end
    end

    // Power-down within the evaluation drops the decision
    task automatic decide(int index, logic value);
        #(EVAL_NS);
        if (PD === 1'b0)
            q[index] = value;
    endtask

    assign BIT = PD === 1'b1 ? 1'b0 : PD === 1'b0 ? q[ADDR] : 1'bx;

endmodule
