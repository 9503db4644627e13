`timescale 1ns/1ps

module ramp_model (
    input  logic clk,
    input  logic rst_n,
    input  logic range_i,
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

    logic rst, steer, samp_top, samp_bot, xfer, az, drive, preset, slow;
    logic rst_n_out, steer_n, samp_top_n, samp_bot_n, xfer_n, az_n, drive_n, preset_n, slow_n;

    sequencer phases (
        .clk, .rst_n, .range_i,
        .rst, .steer, .samp_top, .samp_bot, .xfer, .az, .drive, .preset, .slow, .cnt_en,
        .rst_n_out, .steer_n, .samp_top_n, .samp_bot_n, .xfer_n, .az_n, .drive_n, .preset_n, .slow_n
    );

    // parameters from the block runs at the corner
    real c3_fast, c3_slow, cf, c2, ramp_to_summing;
    real a2_offset, vc_preset, vc_switch_step, vc_az_step;
    int  levels, points;
    real table_vrefh [MAX_LEVELS];
    real table_vc [MAX_POINTS];
    real table_current [MAX_LEVELS][MAX_POINTS];

    task automatic load_parameters(input string path);
        int file, found;
        string name;
        real number;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ramp_model: cannot open %s", path);
        repeat (9) begin
            found = $fscanf(file, "%s %f\n", name, number);
            if (found != 2) $fatal(1, "ramp_model: %s is garbled", path);
            if (name == "c3_fast") c3_fast = number;
            else if (name == "c3_slow") c3_slow = number;
            else if (name == "cf") cf = number;
            else if (name == "c2") c2 = number;
            else if (name == "ramp_to_summing") ramp_to_summing = number;
            else if (name == "a2_offset") a2_offset = number;
            else if (name == "vc_preset") vc_preset = number;
            else if (name == "vc_switch_step") vc_switch_step = number;
            else if (name == "vc_az_step") vc_az_step = number;
            else $fatal(1, "ramp_model: unknown parameter %s", name);
        end
        found = $fscanf(file, "slope_table %d %d\n", levels, points);
        if (found != 2 || levels > MAX_LEVELS || points > MAX_POINTS || points < 2)
            $fatal(1, "ramp_model: %s has no usable slope table", path);
        for (int level = 0; level < levels; level++)
            for (int point = 0; point < points; point++) begin
                real level_vrefh, point_vc, point_current;
                found = $fscanf(file, "%f %f %f\n", level_vrefh, point_vc, point_current);
                if (found != 3) $fatal(1, "ramp_model: slope table of %s ends early", path);
                table_current[level][point] = point_current;
                table_vrefh[level] = level_vrefh;
                table_vc[point] = point_vc;
            end
        $fclose(file);
    endtask

    // nearest tabulated vref_h, chosen as each ramp starts
    int level;
    function automatic int nearest_level(input real at_vrefh);
        int found = 0;
        for (int other = 1; other < levels; other++)
            if ($abs(table_vrefh[other] - at_vrefh) < $abs(table_vrefh[found] - at_vrefh)) found = other;
        return found;
    endfunction

    // slope current at gate voltage vc; the table's vc steps are even
    real share;
    int  point;
    // a1's output saturates at the table's ends
    function real slope_current(input real vc);
        if (vc < table_vc[0]) vc = table_vc[0];
        if (vc > table_vc[points - 1]) vc = table_vc[points - 1];
        point = $rtoi((vc - table_vc[0]) / (table_vc[1] - table_vc[0]));
        if (point > points - 2) point = points - 2;
        share = (vc - table_vc[point]) / (table_vc[point + 1] - table_vc[point]);
        slope_current = table_current[level][point] + share * (table_current[level][point + 1] - table_current[level][point]);
    endfunction

    // loop state
    real vc;              // a1's output on the slope source's gate
    real ramp_top;        // where the ramp starts, vref_h plus a2's offset
    real held;            // ramp at the steering edge
    real sampled_vrefl;   // what cf holds when it leaves vref_l
    real slope;           // ramp slope in the half clock just past, V/s
    real endpoint;        // far end at the falling edge of cnt_en
    real start_level;     // far end at the rising edge of cnt_en
    int  period;          // periods since reset, counted at the steering edge
    event ended;          // fires with each end point

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "ramp_model: +params=FILE is missing");
        load_parameters(path);
        vc = vc_preset;
        ramp = vrefh + a2_offset;
        period = 0;
    end

    // The model steps at every clock edge, 1 ps after it, when the sequencer has settled. It first
    // integrates the half clock just past with the phases that held during it, then applies the
    // phase changes of this edge in the order in which the circuit's charges move.
    logic was_rst, was_steer, was_samp_top, was_xfer, was_az, was_cnt_en;
    initial {was_rst, was_steer, was_samp_top, was_xfer, was_az, was_cnt_en} = 6'b110000;

    real c3, ramping_vc, current;
    always @(clk) begin
        #0.001;
        c3 = slow ? c3_slow : c3_fast;

        // ramp: current into c3, with vc pulled by the ramp's coupling into the summing node
        if (!was_rst && !was_steer) begin
            ramping_vc = vc + ramp_to_summing / c2 * (ramp_top - ramp);
            current = slope_current(ramping_vc);
            slope = -current / c3;
            ramp = ramp + slope * HALF_CLOCK;
        end else
            slope = 0.0;

        if (was_rst || rst) begin
            ramp_top = vrefh + a2_offset;
            ramp = ramp_top;
            level = nearest_level(vrefh);
        end
        if (steer && !was_steer) begin
            held = ramp;
            period++;
        end

        // count window, seen at the far end of the line
        if (cnt_en && !was_cnt_en) start_level = ramp - slope * LINE_DELAY;
        if (!cnt_en && was_cnt_en) begin
            endpoint = ramp - slope * LINE_DELAY;
            -> ended;
        end

        // charge transfer from cf onto c2, and what the switches leave
        if (!samp_top && was_samp_top) sampled_vrefl = vrefl;
        if (xfer && !was_xfer) vc = vc + cf / c2 * (sampled_vrefl - held) + vc_switch_step;
        if (!az && was_az) vc = vc + vc_az_step;
        if (preset) vc = vc_preset;
        if (vc < table_vc[0]) vc = table_vc[0];
        if (vc > table_vc[points - 1]) vc = table_vc[points - 1];

        {was_rst, was_steer, was_samp_top, was_xfer, was_az, was_cnt_en} = {rst, steer, samp_top, xfer, az, cnt_en};
    end

endmodule
