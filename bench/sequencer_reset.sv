`timescale 1ns/1ps

module sequencer_reset;

    localparam real HALF = 25.0;
    localparam real CLOCK = 50.0;
    localparam int OUTPUTS = 21;
    localparam int FAST_STEER = 30;
    localparam int FAST_PERIOD = 40;
    localparam int SLOW_STEER = 720;
    localparam int SLOW_PERIOD = 800;

    // clocks from the release of RST_N to the start of period 1, one fewer in the rising order
    function automatic int first_of(input bit slow_range, input bit rising);
        return slow_range ? 3 + SLOW_PERIOD - SLOW_STEER - 4 - rising : 3 + FAST_PERIOD - FAST_STEER - 4 - rising;
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_i = 1'b0;
    logic dir_i = 1'b0;

    wire rst, steer, samp_top, samp_bot, xfer, az, drive, preset, slow, cnt_en;
    wire rst_n_out, steer_n, samp_top_n, samp_bot_n, xfer_n, az_n, drive_n, preset_n, slow_n;
    wire dir, dir_n;

    sequencer dut (
        .clk, .rst_n, .range_i, .dir_i,
        .rst, .steer, .samp_top, .samp_bot, .xfer, .az, .drive, .preset, .slow, .cnt_en,
        .rst_n_out, .steer_n, .samp_top_n, .samp_bot_n, .xfer_n, .az_n, .drive_n, .preset_n, .slow_n,
        .dir, .dir_n
    );

    always #(HALF) clk = !clk;

    wire [OUTPUTS-1:0] outputs = {dir_n, dir, slow_n, preset_n, drive_n, az_n, xfer_n, samp_bot_n, samp_top_n, steer_n, rst_n_out,
                                  cnt_en, slow, preset, drive, az, xfer, samp_bot, samp_top, steer, rst};

    function automatic string name_of(input int index);
        case (index)
            0:  return "rst";
            1:  return "steer";
            2:  return "samp_top";
            3:  return "samp_bot";
            4:  return "xfer";
            5:  return "az";
            6:  return "drive";
            7:  return "preset";
            8:  return "slow";
            9:  return "cnt_en";
            10: return "rst_n_out";
            11: return "steer_n";
            12: return "samp_top_n";
            13: return "samp_bot_n";
            14: return "xfer_n";
            15: return "az_n";
            16: return "drive_n";
            17: return "preset_n";
            18: return "slow_n";
            19: return "dir";
            default: return "dir_n";
        endcase
    endfunction

    int unknown_outputs = 0;
    int resets = 0;

    task automatic check_known(input string when);
        if (!$isunknown(outputs)) return;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index])) begin
                unknown_outputs++;
                if (unknown_outputs <= 40)
                    $display("%s is %b %s, at %0.1f ns", name_of(index), outputs[index], when, $realtime);
            end
    endtask

    // every half clock, whatever the reset is doing
    always @(clk) begin
        #(HALF / 2);
        if ($isunknown(outputs)) check_known("in the middle of a half clock");
    end

    // where each assertion landed, by direction
    bit hit_fast [2][FAST_PERIOD][2];
    bit hit_slow [2][SLOW_PERIOD][2];
    int hit_release = 0;
    int hit_start = 0;
    int hit_range_change = 0;
    int hit_dir_change = 0;
    int hit_counted_az = 0;

    task automatic note_state;
        bit decided;
        if (!dut.run_n) hit_release++;
        else if (dut.starting) hit_start++;
        else begin
            if (dut.range_now) hit_slow[dut.dir_now][dut.count][clk] = 1;
            else hit_fast[dut.dir_now][dut.count][clk] = 1;
            decided = dut.count >= dut.transfer_clock + 3;
            if (decided && dut.dir_next != dut.dir_now) hit_dir_change++;
            if (decided && dut.range_next != dut.range_now) hit_range_change++;
            else if (decided && dut.az_cycle && dut.az_count == 6'd1) hit_counted_az++;
        end
    endtask

    // Each run releases RST_N 7 ns after a rising edge and asserts it again a number of half clocks
    // later, plus an offset. Range and direction can be changed once in the run. An assertion on a
    // clock edge itself races the flops in simulation, so it is left out of the counts of where
    // assertions landed.
    task automatic run(input bit start_range, input bit start_dir, input int half_clocks, input real offset,
                       input int change_clock, input bit range_to, input bit dir_to);
        real assert_at, change_at;
        assert_at = 18.0 + HALF * half_clocks + offset;
        change_at = change_clock >= 0 ? 18.0 + CLOCK * change_clock + 5.0 : 1.0e12;

        range_i = start_range;
        dir_i = start_dir;
        @(posedge clk);
        #(7);
        rst_n = 1;
        if (change_at < assert_at) begin
            #(change_at);
            range_i = range_to;
            dir_i = dir_to;
            #(assert_at - change_at);
        end else
            #(assert_at);

        if (offset != 0.0) note_state;
        rst_n = 0;
        resets++;
        #(1);
        check_known("1 ns after RST_N fell");
        #(HALF * (1 + half_clocks % 3));
        check_known("with RST_N held low");
    endtask

    function automatic real offset_of(input int half_clocks);
        case (half_clocks % 3)
            0:       return 3.0;
            1:       return 12.5;
            default: return 22.0;
        endcase
    endfunction

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // from time zero with RST_N low, before the first clock edge
        #(1);
        check_known("before the first clock edge");
        #(100);

        for (int rising = 0; rising < 2; rising++) begin
            int fast_first, slow_first;
            fast_first = first_of(0, rising);
            slow_first = first_of(1, rising);

            // fast range: release, start, periods 1 to 3 and the counted auto-zero after period 2,
            // then the same on the clock edges
            for (int half_clocks = 0; half_clocks < 2 * (fast_first + 3 * FAST_PERIOD); half_clocks++)
                run(0, rising, half_clocks, offset_of(half_clocks), -1, 0, rising);
            for (int half_clocks = 0; half_clocks < 2 * (fast_first + 3 * FAST_PERIOD); half_clocks++)
                run(0, rising, half_clocks, 0.0, -1, 0, rising);

            // slow range: release, start and every count of period 1
            for (int half_clocks = 0; half_clocks < 2 * (slow_first + SLOW_PERIOD + 2); half_clocks++)
                run(1, rising, half_clocks, offset_of(half_clocks), -1, 0, rising);

            // fast to slow in the reset after period 1, then into slow period 2, first with the
            // direction kept and then with it changed as well
            for (int turn = 0; turn < 2; turn++)
                for (int half_clocks = 2 * (fast_first + FAST_STEER); half_clocks < 2 * (fast_first + FAST_PERIOD + 60); half_clocks++)
                    run(0, rising, half_clocks, offset_of(half_clocks), fast_first + 10, 1, rising ^ turn);

            // slow to fast in the reset after period 1, then into fast period 2
            for (int half_clocks = 2 * (slow_first + SLOW_STEER); half_clocks < 2 * (slow_first + SLOW_PERIOD + 30); half_clocks++)
                run(1, rising, half_clocks, offset_of(half_clocks), slow_first + 100, 0, rising);

            // direction changed alone in the reset after period 1, in each range
            for (int half_clocks = 2 * (fast_first + FAST_STEER); half_clocks < 2 * (fast_first + 2 * FAST_PERIOD + 4); half_clocks++)
                run(0, rising, half_clocks, offset_of(half_clocks), fast_first + 10, 0, !rising);
            for (int half_clocks = 2 * (slow_first + SLOW_STEER); half_clocks < 2 * (slow_first + SLOW_PERIOD + 30); half_clocks++)
                run(1, rising, half_clocks, offset_of(half_clocks), slow_first + 100, 1, !rising);

            // around the counted auto-zero after period 66
            for (int half_clocks = 2 * (fast_first + 65 * FAST_PERIOD + FAST_STEER);
                 half_clocks < 2 * (fast_first + 66 * FAST_PERIOD + 4); half_clocks++)
                run(0, rising, half_clocks, offset_of(half_clocks), -1, 0, rising);
        end

        // RST_N fell at each count of each range and direction at both clock levels, and in each
        // named event
        for (int rising = 0; rising < 2; rising++)
            for (int count = 0; count < SLOW_PERIOD; count++)
                for (int level = 0; level < 2; level++) begin
                    if (count < FAST_PERIOD && !hit_fast[rising][count][level])
                        $fatal(1, "no reset asserted at fast count %0d with dir %0d and the clock at %0d", count, rising, level);
                    if (!hit_slow[rising][count][level])
                        $fatal(1, "no reset asserted at slow count %0d with dir %0d and the clock at %0d", count, rising, level);
                end
        if (hit_release == 0 || hit_start == 0 || hit_range_change == 0 || hit_dir_change == 0 || hit_counted_az == 0)
            $fatal(1, "resets missed a state: %0d in release, %0d at start, %0d in a range change, %0d in a direction change, %0d in a counted auto-zero",
                   hit_release, hit_start, hit_range_change, hit_dir_change, hit_counted_az);

        $display("%0d resets: %0d in release, %0d at start, %0d in a range change, %0d in a direction change, %0d in a counted auto-zero",
                 resets, hit_release, hit_start, hit_range_change, hit_dir_change, hit_counted_az);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
