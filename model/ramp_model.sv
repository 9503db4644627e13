`timescale 1ns/1ps

module ramp_model (
    input  logic clk,
    input  logic rst_n,
    input  logic range_i,
    input  logic dir,
    input  real  vrefh,
    input  real  vrefl,
    output real  ramp,
    output logic cnt_en
);

    // column line, five sections of 100 ohm and 2 pf, as its elmore delay
    localparam real LINE_DELAY = 100.0 * (10.0 + 8.0 + 6.0 + 4.0 + 2.0) * 1e-12;
    localparam real HALF_CLOCK = 25e-9;
    localparam int  MAX_POINTS = 2048;
    localparam int  MAX_LEVELS = 8;
    localparam int  SCALARS = 21;
    localparam int  TABLES = 5;

    logic rst, steer, samp_top, samp_bot, xfer, az, drive, preset, slow, rising;
    logic rst_n_out, steer_n, samp_top_n, samp_bot_n, xfer_n, az_n, drive_n, preset_n, slow_n;

    sequencer phases (
        .clk, .rst_n, .range_i, .dir_i(dir),
        .rst, .steer, .samp_top, .samp_bot, .xfer, .az, .drive, .preset, .slow, .cnt_en,
        .rst_n_out, .steer_n, .samp_top_n, .samp_bot_n, .xfer_n, .az_n, .drive_n, .preset_n, .slow_n,
        .dir(rising), .dir_n()
    );

    // parameters from the block runs at the corner
    real c3_fast, c3_slow, cf, c2, c1, summing_parasitic;
    real ramp_vg1, ramp_a1n, cs_vg1, cs_a1n;
    real a2_offset, lag_fast, lag_slow;
    real vc_preset, vc_switch_step, vc_az_step;
    real a2_offset_rising, lag_fast_rising, lag_slow_rising;
    real vc_switch_step_rising, vc_az_step_rising;

    // tables on even grids, y over x at each of a few levels: the slope current into vg2 and the
    // mirror's current out of it over vc at each vg2 level, a2's input (vg2 less vref_h, or less
    // vref_l rising) over the ramp's distance from that reference at each of its levels, and the
    // share of cf's plate jump that the rising transfer keeps over vref_h, at one level
    localparam int SLOPE = 0, A2_INPUT = 1, MIRROR = 2, A2_INPUT_RISING = 3, PLATE = 4;
    int  table_levels [TABLES];
    int  table_points [TABLES];
    real table_level [TABLES][MAX_LEVELS];
    real table_x [TABLES][MAX_POINTS];
    real table_y [TABLES][MAX_LEVELS][MAX_POINTS];

    task automatic load_parameters(input string path);
        int file, found, scalars, tables, levels, points, index;
        string name, kind, rest;
        real number, level, x, y;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ramp_model: cannot open %s", path);
        scalars = 0;
        tables = 0;
        forever begin
            found = $fscanf(file, "%s", name);
            if (found != 1) break;
            if (name.substr(0, 0) == "#") begin
                found = $fgets(rest, file);
            end else if (name == "table") begin
                found = $fscanf(file, "%s %d %d", kind, levels, points);
                if (found != 3 || levels < 1 || levels > MAX_LEVELS || points < 2 || points > MAX_POINTS)
                    $fatal(1, "ramp_model: %s has an unusable table %s", path, kind);
                if (kind == "slope_current") index = SLOPE;
                else if (kind == "a2_input") index = A2_INPUT;
                else if (kind == "mirror_current") index = MIRROR;
                else if (kind == "a2_input_rising") index = A2_INPUT_RISING;
                else if (kind == "plate_residual") index = PLATE;
                else $fatal(1, "ramp_model: unknown table %s in %s", kind, path);
                table_levels[index] = levels;
                table_points[index] = points;
                for (int row = 0; row < levels; row++)
                    for (int point = 0; point < points; point++) begin
                        found = $fscanf(file, "%f %f %f", level, x, y);
                        if (found != 3) $fatal(1, "ramp_model: table %s of %s ends early", kind, path);
                        table_level[index][row] = level;
                        table_x[index][point] = x;
                        table_y[index][row][point] = y;
                    end
                tables++;
            end else begin
                found = $fscanf(file, "%f", number);
                if (found != 1) $fatal(1, "ramp_model: %s in %s has no value", name, path);
                if (name == "c3_fast") c3_fast = number;
                else if (name == "c3_slow") c3_slow = number;
                else if (name == "cf") cf = number;
                else if (name == "c2") c2 = number;
                else if (name == "c1") c1 = number;
                else if (name == "summing_parasitic") summing_parasitic = number;
                else if (name == "ramp_vg1") ramp_vg1 = number;
                else if (name == "ramp_a1n") ramp_a1n = number;
                else if (name == "cs_vg1") cs_vg1 = number;
                else if (name == "cs_a1n") cs_a1n = number;
                else if (name == "a2_offset") a2_offset = number;
                else if (name == "lag_fast") lag_fast = number;
                else if (name == "lag_slow") lag_slow = number;
                else if (name == "vc_preset") vc_preset = number;
                else if (name == "vc_switch_step") vc_switch_step = number;
                else if (name == "vc_az_step") vc_az_step = number;
                else if (name == "a2_offset_rising") a2_offset_rising = number;
                else if (name == "lag_fast_rising") lag_fast_rising = number;
                else if (name == "lag_slow_rising") lag_slow_rising = number;
                else if (name == "vc_switch_step_rising") vc_switch_step_rising = number;
                else if (name == "vc_az_step_rising") vc_az_step_rising = number;
                else $fatal(1, "ramp_model: unknown parameter %s in %s", name, path);
                scalars++;
            end
        end
        $fclose(file);
        if (scalars != SCALARS || tables != TABLES)
            $fatal(1, "ramp_model: %s holds %0d parameters and %0d tables, not %0d and %0d", path, scalars, tables,
                   SCALARS, TABLES);
    endtask

    // where x lies on an even grid, clamped to its ends, as index + share
    function automatic real position(input real x, input real first, input real next, input int count);
        real at;
        if (count < 2) return 0.0;
        at = (x - first) / (next - first);
        if (at < 0.0) at = 0.0;
        if (at > count - 1) at = count - 1;
        return at;
    endfunction

    function automatic int below(input real at, input int count);
        int index;
        index = $rtoi(at);
        if (index > count - 2) index = count - 2;
        if (index < 0) index = 0;
        return index;
    endfunction

    // a table at level and x, linear in each and clamped to its ends
    function automatic real lookup(input int index, input real at_level, input real at_x);
        real across, along, low, high;
        int level, point, levels, points;
        levels = table_levels[index];
        points = table_points[index];
        across = position(at_level, table_level[index][0], table_level[index][1], levels);
        along = position(at_x, table_x[index][0], table_x[index][1], points);
        point = below(along, points);
        along = along - point;
        level = below(across, levels);
        across = across - level;
        low = table_y[index][level][point] + along * (table_y[index][level][point + 1] - table_y[index][level][point]);
        if (levels < 2) return low;
        high = table_y[index][level + 1][point] + along * (table_y[index][level + 1][point + 1] - table_y[index][level + 1][point]);
        return low + across * (high - low);
    endfunction

    // the current that c3 integrates, into vg2 falling and out of it rising; a1's output
    // saturates at the tables' ends
    function automatic real slope_current(input real at_vg2, input real at_vc);
        return rising ? lookup(MIRROR, at_vg2, at_vc) : lookup(SLOPE, at_vg2, at_vc);
    endfunction

    // a2's input, vg2 less the reference it holds, with the ramp at level
    function automatic real a2_input(input real level);
        return rising ? lookup(A2_INPUT_RISING, vrefl, level - vrefl) : lookup(A2_INPUT, vrefh, vrefh - level);
    endfunction

    // VC's move per volt that the ramp falls. A1 holds a1n, so charge q on vg1 reaches VC as q/C2
    // and charge on a1n as q (C1 + C2 + Cp)/(C1 C2). In the fast range cs is the ramp as well.
    function automatic real coupling(input logic slow_range);
        real onto_vg1, onto_a1n;
        onto_vg1 = ramp_vg1 + (slow_range ? 0.0 : cs_vg1);
        onto_a1n = ramp_a1n + (slow_range ? 0.0 : cs_a1n);
        return onto_vg1 / c2 + onto_a1n * (c1 + c2 + summing_parasitic) / (c1 * c2);
    endfunction

    // loop state
    real vc;              // a1's output on the slope source's gate
    real ramp_start;      // where the ramp starts, the reference a2 holds plus its offset
    real charge;          // slope current's charge into c3 since the reset opened
    real delivered;       // that charge as a2 has taken it up
    real vg2;             // a2's inverting input
    real held;            // what cf holds against vcmi when its top plate leaves it
    real plate;           // cf's ramp-side plate while it is open, rising
    real jump;            // that plate's jump onto the held ramp
    real slope;           // ramp slope in the half clock just past, V/s
    real endpoint;        // far end at the falling edge of cnt_en
    real start_level;     // far end at the rising edge of cnt_en
    int  period;          // ramps since reset, counted at their steering edge
    event ended;          // fires with each end point

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "ramp_model: +params=FILE is missing");
        load_parameters(path);
        vc = vc_preset;
        plate = vrefh;
        jump = 0.0;
        ramp = vrefh + a2_offset;
        period = 0;
    end

    // The model steps at every clock edge, 1 ps after it, when the sequencer has settled. It first
    // integrates the half clock just past with the phases that held during it, then applies the
    // phase changes of this edge in the order in which the circuit's charges move.
    logic was_rst, was_steer, was_samp_top, was_samp_bot, was_xfer, was_az, was_cnt_en;
    initial {was_rst, was_steer, was_samp_top, was_samp_bot, was_xfer, was_az, was_cnt_en} = 7'b1111000;

    real c3, lag, decay, ramping_vc, current, previous, ideal, direction;
    always @(clk) begin
        #0.001;
        c3 = slow ? c3_slow : c3_fast;
        direction = rising ? 1.0 : -1.0;

        // ramp: while steered into vg2 the slope current charges c3 and vc follows the ramp's
        // coupling into the summing side. a2 takes the charge up a first-order lag behind, also
        // after the steering edge, and vg2 follows its finite gain. A negative lag is a lead, a
        // step of the current times a series resistance.
        if (!was_rst) begin
            current = 0.0;
            if (!was_steer) begin
                ramping_vc = vc + coupling(slow) * (ramp_start - ramp);
                vg2 = (rising ? vrefl : vrefh) + a2_input(ramp);
                current = slope_current(vg2, ramping_vc);
            end
            if (rising) lag = slow ? lag_slow_rising : lag_fast_rising;
            else lag = slow ? lag_slow : lag_fast;
            if (lag > 0.0) begin
                decay = $exp(-HALF_CLOCK / lag);
                delivered = charge + current * (HALF_CLOCK - lag) + (delivered - charge + current * lag) * decay;
            end else
                delivered = charge + current * (HALF_CLOCK - lag);
            charge = charge + current * HALF_CLOCK;
            previous = ramp;
            ideal = ramp_start + direction * delivered / c3;
            ramp = ideal + a2_input(ideal) - a2_input(ramp_start);
            slope = (ramp - previous) / HALF_CLOCK;
        end else
            slope = 0.0;

        if (was_rst || rst) begin
            ramp_start = rising ? vrefl + a2_offset_rising : vrefh + a2_offset;
            ramp = ramp_start;
            charge = 0.0;
            delivered = 0.0;
        end
        // the power-up reset steers the current away too, but ends no ramp
        if (steer && !was_steer && !was_rst) period++;

        // count window, seen at the far end of the line
        if (cnt_en && !was_cnt_en) start_level = ramp - slope * LINE_DELAY;
        if (!cnt_en && was_cnt_en) begin
            endpoint = ramp - slope * LINE_DELAY;
            -> ended;
        end

        // Charge transfer from cf onto c2, and what the switches leave. A falling ramp's cf holds
        // vref_l and meets the held ramp in transfer. A rising ramp's cf holds the held ramp and
        // meets vref_h, which turns the correction round.
        if (!rising && !samp_top && was_samp_top) held = vrefl;
        // The rising hold closes the plate onto the held ramp one clock before samp_bot opens, and
        // the charge of that jump has not all settled through samp_bot by then. The first rising
        // period's plate follows the ramp from the reset on, so it does not jump.
        if (rising && samp_top && !was_samp_top) jump = steer && !rst ? ramp - plate : 0.0;
        if (rising && !samp_bot && was_samp_bot) held = ramp - lookup(PLATE, 0.0, vrefh) * jump;
        if (xfer && !was_xfer) begin
            if (rising) begin
                vc = vc + cf / c2 * (held - vrefh) + vc_switch_step_rising;
                plate = vrefh;
            end
            else vc = vc + cf / c2 * (held - ramp) + vc_switch_step;
        end
        if (!az && was_az) vc = vc + (rising ? vc_az_step_rising : vc_az_step);
        if (preset) vc = vc_preset;
        if (vc < table_x[SLOPE][0]) vc = table_x[SLOPE][0];
        if (vc > table_x[SLOPE][table_points[SLOPE] - 1]) vc = table_x[SLOPE][table_points[SLOPE] - 1];

        {was_rst, was_steer, was_samp_top, was_samp_bot, was_xfer, was_az, was_cnt_en} =
            {rst, steer, samp_top, samp_bot, xfer, az, cnt_en};
    end

endmodule
