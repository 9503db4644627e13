`timescale 1ns/1ps

module model_runs;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_i = 1'b0;
    logic dir = 1'b0;
    real  vrefh = 2.3;
    real  vrefl = 1.0;
    real  ramp;
    logic cnt_en;

    ramp_model dut (.clk, .rst_n, .range_i, .dir, .vrefh, .vrefl, .ramp, .cnt_en);

    // references, range and direction from a schedule of corners, linear between them
    localparam int MAX_ROWS = 8192;
    real schedule_time [MAX_ROWS];
    real schedule_vrefh [MAX_ROWS];
    real schedule_vrefl [MAX_ROWS];
    int  schedule_range [MAX_ROWS];
    int  schedule_dir [MAX_ROWS];
    int  rows;
    real stop_ns;
    int  ramp_period;
    int  endpoints_file, ramp_file;

    initial begin
        string path;
        int file, found;
        if (!$value$plusargs("schedule=%s", path)) $fatal(1, "model_runs: +schedule=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_runs: cannot open %s", path);
        rows = 0;
        while (!$feof(file) && rows < MAX_ROWS) begin
            found = $fscanf(file, "%f %f %f %d %d\n", schedule_time[rows], schedule_vrefh[rows],
                            schedule_vrefl[rows], schedule_range[rows], schedule_dir[rows]);
            if (found == 5) rows++;
            else if (found != -1) $fatal(1, "model_runs: line %0d of %s is garbled", rows + 1, path);
        end
        $fclose(file);
        if (rows < 1) $fatal(1, "model_runs: %s is empty", path);
        stop_ns = schedule_time[rows - 1];
        if (!$value$plusargs("ramp_period=%d", ramp_period)) ramp_period = -1;
        range_i = schedule_range[0] != 0;
        dir = schedule_dir[0] != 0;
        vrefh = schedule_vrefh[0];
        vrefl = schedule_vrefl[0];
        endpoints_file = $fopen("endpoints.txt", "w");
        ramp_file = $fopen("ramp.txt", "w");
    end

    // the clock's rising edges fall half a period after each 50 ns boundary, as in the transistor benches
    always #25 clk = !clk;
    initial #2000 rst_n = 1'b1;

    // references follow the schedule at every edge of a clock that falls inside a change
    int row = 0;
    always @(posedge clk or negedge clk) begin
        real share;
        if ($realtime >= stop_ns) begin
            $fclose(endpoints_file);
            $fclose(ramp_file);
            $finish;
        end
        if (row + 1 < rows && schedule_time[row + 1] <= $realtime) begin
            while (row + 1 < rows && schedule_time[row + 1] <= $realtime) row++;
            range_i = schedule_range[row] != 0;
            dir = schedule_dir[row] != 0;
            vrefh = schedule_vrefh[row];
            vrefl = schedule_vrefl[row];
        end
        if (row + 1 < rows && (schedule_vrefh[row + 1] != schedule_vrefh[row] || schedule_vrefl[row + 1] != schedule_vrefl[row])) begin
            share = ($realtime - schedule_time[row]) / (schedule_time[row + 1] - schedule_time[row]);
            vrefh = schedule_vrefh[row] + share * (schedule_vrefh[row + 1] - schedule_vrefh[row]);
            vrefl = schedule_vrefl[row] + share * (schedule_vrefl[row + 1] - schedule_vrefl[row]);
        end
    end

    // one line for each end point: period, time in ns, range, references and far-end levels in volts
    always @(dut.ended)
        $fwrite(endpoints_file, "%0d %.3f %0d %.6f %.6f %.9f %.9f\n", dut.period, $realtime, dut.slow,
                vrefh, vrefl, dut.endpoint, dut.start_level);

    // the ramp at every clock edge around one period, for its linearity and its count window
    initial begin
        #1;
        if (ramp_period > 0)
            forever @(clk) begin
                #0.002;
                if (dut.period == ramp_period - 1 || dut.period == ramp_period)
                    $fwrite(ramp_file, "%.3f %.9f %0d\n", $realtime, ramp, cnt_en);
            end
    end

endmodule
