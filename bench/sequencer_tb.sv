`timescale 1ns/1ps

module sequencer_tb;

    localparam real HALF = 25.0;
    localparam real CLOCK = 50.0;
    localparam real SETTLE = 2.0;
    localparam real TOLERANCE = 1.0;
    localparam real TIME_LIMIT = 20.0e6;

    localparam int FAST_STEER = 30;
    localparam int FAST_PERIOD = 40;
    localparam int SLOW_STEER = 720;
    localparam int SLOW_PERIOD = 800;
    localparam int AZ_FIRST = 2;
    localparam int AZ_EVERY = 64;

    localparam int RST = 0;
    localparam int STEER = 1;
    localparam int SAMP_TOP = 2;
    localparam int SAMP_BOT = 3;
    localparam int XFER = 4;
    localparam int AZ = 5;
    localparam int DRIVE = 6;
    localparam int PRESET = 7;
    localparam int SLOW = 8;
    localparam int DIR = 9;
    localparam int CNT_EN = 10;
    localparam int PHASES = 11;

    // reset state, indexed as above
    localparam logic [PHASES-1:0] RESET_STATE = 11'b000_1010_1101;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_i = 1'b0;
    logic dir = 1'b0;
    real vrefh = 2.3;
    real vrefl = 1.0;
    real ramp;
    logic cnt_en;

    ramp_model dut (.clk, .rst_n, .range_i, .dir, .vrefh, .vrefl, .ramp, .cnt_en);

    // the clock holds its level while clock_stopped is set
    bit clock_stopped = 0;
    always #(HALF) if (!clock_stopped) clk = !clk;

    wire [PHASES-1:0] phase = {dut.phases.cnt_en, dut.phases.dir, dut.phases.slow, dut.phases.preset, dut.phases.drive,
                               dut.phases.az, dut.phases.xfer, dut.phases.samp_bot, dut.phases.samp_top,
                               dut.phases.steer, dut.phases.rst};
    wire [PHASES-2:0] complement = {dut.phases.dir_n, dut.phases.slow_n, dut.phases.preset_n, dut.phases.drive_n, dut.phases.az_n,
                                    dut.phases.xfer_n, dut.phases.samp_bot_n, dut.phases.samp_top_n,
                                    dut.phases.steer_n, dut.phases.rst_n_out};

    function automatic string name_of(input int index);
        case (index)
            RST:      return "rst";
            STEER:    return "steer";
            SAMP_TOP: return "samp_top";
            SAMP_BOT: return "samp_bot";
            XFER:     return "xfer";
            AZ:       return "az";
            DRIVE:    return "drive";
            PRESET:   return "preset";
            SLOW:     return "slow";
            DIR:      return "dir";
            default:  return "cnt_en";
        endcase
    endfunction

    function automatic int steer_of(input bit slow_range);
        return slow_range ? SLOW_STEER : FAST_STEER;
    endfunction

    function automatic int period_of(input bit slow_range);
        return slow_range ? SLOW_PERIOD : FAST_PERIOD;
    endfunction

    function automatic string range_name(input bit slow_range);
        return slow_range ? "slow" : "fast";
    endfunction

    function automatic string order_name(input bit rising);
        return rising ? "rising" : "falling";
    endfunction

    function automatic bit near(input realtime actual, input realtime wanted);
        return actual > wanted - TOLERANCE && actual < wanted + TOLERANCE;
    endfunction

    // failures
    int failures = 0;
    bit finished = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        else if (failures == 41)
            $display("further failures are counted but not printed");
    endtask

    task automatic finish_bench;
        if (!finished) begin
            finished = 1;
            $display("failures = %0d", failures);
            $finish;
        end
    endtask

    initial begin
        #(TIME_LIMIT);
        fail("time limit reached before the sequence ended");
        finish_bench;
    end

    // reference timing, from the position in the period, the range and the auto-zero decision
    bit running = 0;
    bit powerup = 0;
    int release_edges = 0;
    int count = 0;
    bit range_now = 0;
    bit range_next = 0;
    bit dir_now = 0;
    bit dir_next = 0;
    // the first rising period after a falling one or after a release, whose Cf bottom plate
    // follows the ramp from the period's start
    bit first_now = 0;
    bit first_next = 0;
    bit az_now = 0;
    int resets = 0;
    bit range_seen_1 = 0;
    bit range_seen_2 = 0;
    bit dir_seen_1 = 0;
    bit dir_seen_2 = 0;
    realtime start_edge = 0.0;

    // counts indexed by range, then by direction
    int periods [2][2] = '{'{0, 0}, '{0, 0}};
    int changes_to_slow = 0;
    int changes_to_fast = 0;
    int changes_of_direction [2][2] = '{'{0, 0}, '{0, 0}};
    int changes_together = 0;
    int az_expected = 0;
    int az_by_count [2] = '{0, 0};
    int az_seen = 0;

    realtime asserted_at = -1.0e9;

    always @(negedge rst_n) begin
        running = 0;
        release_edges = 0;
        asserted_at = $realtime;
    end

    // range_i and dir pass two-flop synchronisers, so the decision at S + 4 (falling) or S + 5
    // (rising) takes the values of edge S + 2 or S + 3
    always @(posedge clk) begin : reference
        bit taken, dir_taken, counted;
        taken = range_seen_2;
        range_seen_2 = range_seen_1;
        range_seen_1 = range_i;
        dir_taken = dir_seen_2;
        dir_seen_2 = dir_seen_1;
        dir_seen_1 = dir;

        if (rst_n && !running) begin
            release_edges++;
            if (release_edges == 3) begin
                running = 1;
                powerup = 1;
                range_now = taken;
                range_next = taken;
                dir_now = dir_taken;
                dir_next = dir_taken;
                first_now = dir_taken;
                first_next = dir_taken;
                count = steer_of(taken) + 4 + dir_taken;
                az_now = 1;
                resets = 0;
                start_edge = $realtime;
            end
        end else if (running) begin
            if (count == period_of(range_now) - 1) begin
                count = 0;
                range_now = range_next;
                dir_now = dir_next;
                first_now = first_next;
                powerup = 0;
                periods[range_now][dir_now]++;
            end else begin
                count++;
            end

            if (count == steer_of(range_now) + 4 + dir_now) begin
                resets++;
                counted = resets >= AZ_FIRST && (resets - AZ_FIRST) % AZ_EVERY == 0;
                az_now = counted || taken != range_now;
                if (counted) az_by_count[dir_now]++;
                if (az_now) az_expected++;
                if (taken && !range_now) changes_to_slow++;
                if (!taken && range_now) changes_to_fast++;
                if (dir_taken != dir_now) changes_of_direction[taken][dir_taken]++;
                if (dir_taken != dir_now && taken != range_now) changes_together++;
                range_next = taken;
                dir_next = dir_taken;
                first_next = dir_taken && !dir_now;
            end
        end
    end

    // The rising order's transfer, reset and decision come one clock (late) later than the falling
    // order's, and from the decision on samp_top follows the direction on the dir lines. In the
    // first rising period after a falling one or a release, samp_top closes as the ramp starts.
    // Ahead of a falling fast period rst opens half a clock before the period starts.
    function automatic logic [PHASES-1:0] expected(input int half_clock);
        int steer_half, period_half, late;
        logic [PHASES-1:0] value;

        if (!running) return RESET_STATE;

        steer_half = 2 * steer_of(range_now);
        period_half = 2 * period_of(range_now);
        late = dir_now ? 2 : 0;
        value[RST]      = half_clock >= steer_half + 7 + late
                          && !(half_clock == period_half - 1 && !range_next && !dir_next);
        value[STEER]    = half_clock >= steer_half;
        if (half_clock >= steer_half + 8 + late)
            value[SAMP_TOP] = !dir_next;
        else if (dir_now)
            value[SAMP_TOP] = (first_now || half_clock >= steer_half + 1) && half_clock <= steer_half + 3;
        else
            value[SAMP_TOP] = !(half_clock >= steer_half + 2 && half_clock <= steer_half + 6);
        value[SAMP_BOT] = !(half_clock >= steer_half + 1 + late && half_clock <= steer_half + 6 + late);
        value[XFER]     = half_clock >= steer_half + 3 + late && half_clock <= steer_half + 5 + late;
        value[AZ]       = az_now && half_clock <= period_half - 6 && (powerup || half_clock >= steer_half + 9 + late);
        value[DRIVE]    = !(az_now && half_clock >= steer_half + 8 + late && half_clock <= period_half - 5);
        value[PRESET]   = 1'b0;
        value[SLOW]     = half_clock >= steer_half + 8 + late ? range_next : range_now;
        value[DIR]      = half_clock >= steer_half + 8 + late ? dir_next : dir_now;
        value[CNT_EN]   = range_now ? half_clock >= 1 && half_clock <= steer_half - 1 : half_clock <= steer_half;
        return value;
    endfunction

    // every output against the reference, in the middle of each half clock
    logic [PHASES-1:0] reported = '0;

    function automatic string position(input int half_clock);
        string text;
        text = $sformatf("clock %0d", half_clock / 2);
        if (half_clock % 2) text = {text, ".5"};
        text = {text, " of a ", range_name(range_now), " ", order_name(dir_now), " period"};
        if (powerup) text = {text, " before period 1"};
        return text;
    endfunction

    always @(clk) begin : sample
        int half_clock;
        logic [PHASES-1:0] wanted;

        #(HALF / 2);
        half_clock = 2 * count + (clk ? 0 : 1);
        if (running && half_clock == 0) reported = '0;
        wanted = expected(half_clock);
        for (int index = 0; index < PHASES; index++)
            if (phase[index] !== wanted[index] && !reported[index]) begin
                reported[index] = 1;
                if (running)
                    fail($sformatf("%s is %b, expected %b at %s",
                                   name_of(index), phase[index], wanted[index], position(half_clock)));
                else
                    fail($sformatf("%s is %b in reset, where it must be %b",
                                   name_of(index), phase[index], wanted[index]));
            end
        if (!running) reported = '0;
    end

    // each line's last change, so that a phase and its complement must switch at one instant
    realtime phase_changed_at [PHASES-1];
    realtime complement_changed_at [PHASES-1];

    for (genvar index = 0; index < PHASES - 1; index++) begin : lines
        initial begin
            phase_changed_at[index] = 0.0;
            complement_changed_at[index] = 0.0;
        end
        always @(phase[index]) phase_changed_at[index] = $realtime;
        always @(complement[index]) complement_changed_at[index] = $realtime;
    end

    // edges, each taken once the outputs have settled
    logic [PHASES-1:0] settled = RESET_STATE;
    realtime rise_at [PHASES];
    realtime fall_at [PHASES];
    realtime period_start = 0.0;
    realtime slow_changed = -1.0e9;
    realtime dir_changed = -1.0e9;
    bit period_open = 0;
    bit period_range = 0;

    initial
        for (int index = 0; index < PHASES; index++) begin
            rise_at[index] = -1.0e9;
            fall_at[index] = -1.0e9;
        end

    // The gap holds in reset as well, except at the instant at which RST_N falls, where xfer and
    // drive open as the switches of the reset state close (datasheet, Timing).
    task automatic apart(input int first, input int second, input realtime now);
        if (phase[first] === 1'b1 && phase[second] === 1'b1)
            fail($sformatf("%s and %s are on together", name_of(first), name_of(second)));
        else if (now != asserted_at && rise_at[first] == now && now - fall_at[second] < HALF - TOLERANCE)
            fail($sformatf("%s closed %0.1f ns after %s opened, less than half a clock",
                           name_of(first), now - fall_at[second], name_of(second)));
        else if (now != asserted_at && rise_at[second] == now && now - fall_at[first] < HALF - TOLERANCE)
            fail($sformatf("%s closed %0.1f ns after %s opened, less than half a clock",
                           name_of(second), now - fall_at[first], name_of(first)));
    endtask

    task automatic check_edges(input realtime now);
        logic [PHASES-1:0] rose, fell;

        if ($isunknown(phase) || $isunknown(complement) || $isunknown(cnt_en)) begin
            fail($sformatf("unknown output: phases %b, complements %b", phase, complement));
            settled = phase;
            return;
        end
        for (int index = 0; index < PHASES - 1; index++)
            if (complement[index] !== !phase[index])
                fail($sformatf("the complement of %s is wrong", name_of(index)));
            else if (phase_changed_at[index] != complement_changed_at[index])
                fail($sformatf("the complement of %s switched %0.1f ns after it", name_of(index),
                               complement_changed_at[index] - phase_changed_at[index]));
        if (cnt_en !== phase[CNT_EN])
            fail("the CNT_EN pin differs from the sequencer's cnt_en");

        rose = phase & ~settled;
        fell = ~phase & settled;
        for (int index = 0; index < PHASES; index++) begin
            if (rose[index]) rise_at[index] = now;
            if (fell[index]) fall_at[index] = now;
        end
        settled = phase;

        // switch pairs that short two nodes of the core when both are on
        apart(SAMP_TOP, XFER, now);
        apart(SAMP_BOT, XFER, now);
        apart(RST, XFER, now);
        apart(AZ, XFER, now);
        apart(AZ, DRIVE, now);
        apart(PRESET, DRIVE, now);
        apart(PRESET, XFER, now);

        if (!rst_n || !running) return;

        // slope current back to vg2 as the reset switch opens, or half a clock after it ahead of a
        // falling fast ramp
        if (phase[RST] && !phase[STEER])
            fail("steer returned the slope current to vg2 while rst is closed");
        if (fell[STEER] && !near(now - fall_at[RST], phase[SLOW] || phase[DIR] ? 0.0 : HALF))
            fail($sformatf("rst opened %0.1f ns before the ramp of a %s %s period started", now - fall_at[RST],
                           range_name(phase[SLOW]), order_name(phase[DIR])));

        // in the hold, samp_bot opens ahead of samp_top in both orders
        if (fell[SAMP_TOP] && !phase[RST] && (phase[SAMP_BOT] || now - fall_at[SAMP_BOT] < HALF - TOLERANCE))
            fail("samp_top opened before samp_bot or less than half a clock after it");

        // rising order: Cf's bottom plate reaches the ramp only while it is held, except in the
        // first rising period after a falling one or a release, where it follows the ramp from
        // the start
        if (phase[DIR] && phase[SAMP_TOP] && !phase[STEER] && !first_now)
            fail("samp_top is on in the rising order while the ramp runs");
        if (phase[DIR] && first_now && !phase[RST] && !phase[STEER] && !phase[SAMP_TOP])
            fail("samp_top is open in the ramp of the first rising period");
        if (phase[DIR] && rose[SAMP_TOP] && now - rise_at[STEER] < HALF - TOLERANCE)
            fail("samp_top closed less than half a clock after the steering edge in the rising order");

        // range switch and direction lines move only inside a reset
        if (rose[SLOW] || fell[SLOW]) begin
            slow_changed = now;
            if (!phase[RST] || now - rise_at[RST] < HALF - TOLERANCE)
                fail("slow changed outside a reset or less than half a clock after rst closed");
        end
        if (rose[DIR] || fell[DIR]) begin
            dir_changed = now;
            if (!phase[RST] || now - rise_at[RST] < HALF - TOLERANCE)
                fail("dir changed outside a reset or less than half a clock after rst closed");
        end

        if (fell[RST]) begin
            if (slow_changed > rise_at[RST] && now - slow_changed < HALF - TOLERANCE)
                fail("rst opened less than half a clock after slow changed");
            if (dir_changed > rise_at[RST] && now - dir_changed < HALF - TOLERANCE)
                fail("rst opened less than half a clock after dir changed");
        end

        // a period starts as the slope current returns to vg2
        if (fell[STEER]) begin
            if (period_open) begin
                if (!near(now - period_start, CLOCK * period_of(period_range)))
                    fail($sformatf("%s period lasted %0.1f ns", range_name(period_range), now - period_start));
            end else if (!near(now - start_edge,
                               CLOCK * (period_of(phase[SLOW]) - steer_of(phase[SLOW]) - 4 - phase[DIR])))
                fail($sformatf("period 1 started %0.1f ns after the sequencer left its reset state", now - start_edge));
            period_open = 1;
            period_start = now;
            period_range = phase[SLOW];
        end

        if (!period_open) return;

        // ramp window and count window
        if (rose[STEER] && !near(now - period_start, CLOCK * steer_of(period_range)))
            fail($sformatf("%s ramp window lasted %0.1f ns", range_name(period_range), now - period_start));
        if (rose[CNT_EN] && !near(now - period_start, period_range ? HALF : 0.0))
            fail($sformatf("cnt_en rose %0.1f ns after the ramp started in the %s range",
                           now - period_start, range_name(period_range)));
        if (fell[CNT_EN] && !near(now - rise_at[STEER], period_range ? 0.0 : HALF))
            fail($sformatf("cnt_en fell %0.1f ns after the steering edge in the %s range",
                           now - rise_at[STEER], range_name(period_range)));
        if (rose[AZ]) az_seen++;
    endtask

    always @(negedge rst_n) period_open = 0;

    always @(phase or complement or cnt_en) begin : edges
        realtime changed;
        changed = $realtime;
        #(SETTLE);
        check_edges(changed);
    end

    // stimulus
    int seed = 11;

    function automatic int pick(input int low, input int high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    task automatic wait_periods(input int periods);
        repeat (periods) @(negedge dut.phases.rst);
    endtask

    // asserted and released away from the clock edges
    task automatic pulse_reset(input string where, input real low_ns);
        rst_n = 0;
        #1;
        if (phase !== RESET_STATE || complement !== ~RESET_STATE[PHASES-2:0])
            fail($sformatf("outputs did not go to their reset state at once when RST_N fell %s", where));
        #(low_ns);
        @(posedge clk);
        #(7);
        rst_n = 1;
    endtask

    // the synchroniser takes RANGE and DIR at S + 2 of a falling period and S + 3 of a rising one
    task automatic around_sampling(input bit toggle_range, input bit toggle_dir);
        @(posedge dut.phases.steer);
        #((2 + dut.phases.dir) * CLOCK - 1);
        if (toggle_range) range_i = !range_i;
        if (toggle_dir) dir = !dir;
        @(posedge dut.phases.steer);
        #((2 + dut.phases.dir) * CLOCK + 1);
        if (toggle_range) range_i = !range_i;
        if (toggle_dir) dir = !dir;
        wait_periods(2);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up in the fast range, through three counter auto-zeros
        #(213);
        rst_n = 1;
        wait_periods(132);

        // range toggled at random points, mostly mid-ramp
        repeat (50) begin
            #(pick(100, 60000) + 0.3);
            range_i = !range_i;
        end

        // toggled just before and just after the synchroniser takes it
        repeat (2) around_sampling(1, 0);

        // direction toggled at random points, alone and together with the range
        repeat (40) begin
            #(pick(100, 60000) + 0.3);
            dir = !dir;
        end
        repeat (40) begin
            #(pick(100, 60000) + 0.3);
            dir = !dir;
            range_i = !range_i;
        end

        // both toggled around the sampling edge of each order in each range
        for (int order = 0; order < 4; order++) begin
            range_i = order[1];
            dir = order[0];
            wait_periods(3);
            around_sampling(0, 1);
            around_sampling(1, 1);
        end

        // the same events in the falling order, then in the rising order
        for (int order = 0; order < 2; order++) begin
            dir = order;

            // a counter auto-zero in the slow range
            range_i = 1;
            wait_periods(68);

            // reset in mid-ramp, slow, and the start that follows
            wait_periods(1);
            #(pick(2, 700) * CLOCK + 12.0);
            pulse_reset("in a slow ramp", 180);
            wait_periods(3);

            // reset in mid-ramp, fast, with a range and direction change pending
            range_i = 0;
            wait_periods(3);
            #(pick(2, 27) * CLOCK + 12.0);
            range_i = 1;
            dir = !order;
            #(3);
            pulse_reset("in a fast ramp", 320);
            range_i = 0;
            dir = order;
            wait_periods(4);

            // reset in the charge transfer and in the auto-zero
            @(posedge dut.phases.xfer);
            #(12);
            pulse_reset("in the transfer", 90);
            wait_periods(3);
            @(posedge dut.phases.az);
            #(37);
            pulse_reset("in the auto-zero", 90);

            // reset again before period 1, between release and start and in the power-up reset
            @(posedge clk);
            #(30);
            pulse_reset("between release and start", 10);
            repeat (3) @(posedge clk);
            #(12);
            pulse_reset("in the power-up reset", 10);
            wait_periods(3);

            // a 4 ns pulse in a ramp
            #(pick(2, 27) * CLOCK + 17.0);
            rst_n = 0;
            #(4);
            rst_n = 1;
            wait_periods(3);

            // RST_N asserted and released while the clock is stopped in a ramp, low and then high
            for (int level = 0; level < 2; level++) begin
                #(pick(2, 27) * CLOCK + 12.0);
                if (clk !== level) @(clk);
                #(5);
                clock_stopped = 1;
                #(300);
                rst_n = 0;
                #(1);
                if (phase !== RESET_STATE || complement !== ~RESET_STATE[PHASES-2:0])
                    fail("outputs did not go to their reset state at once when RST_N fell with the clock stopped");
                #(400);
                rst_n = 1;
                #(500);
                if (phase !== RESET_STATE || complement !== ~RESET_STATE[PHASES-2:0])
                    fail("outputs left their reset state after RST_N rose with the clock stopped");
                clock_stopped = 0;
                wait_periods(3);
            end
        end

        // what the sequence must have reached
        $display("periods fast falling %0d, fast rising %0d, slow falling %0d, slow rising %0d",
                 periods[0][0], periods[0][1], periods[1][0], periods[1][1]);
        $display("direction changes into fast falling %0d, fast rising %0d, slow falling %0d, slow rising %0d",
                 changes_of_direction[0][0], changes_of_direction[0][1],
                 changes_of_direction[1][0], changes_of_direction[1][1]);
        $display("range changes %0d to slow and %0d to fast, %0d together with the direction",
                 changes_to_slow, changes_to_fast, changes_together);
        $display("counted auto-zeros %0d falling and %0d rising", az_by_count[0], az_by_count[1]);
        for (int range = 0; range < 2; range++)
            for (int rising = 0; rising < 2; rising++) begin
                if (periods[range][rising] < (range ? 60 : 120))
                    fail($sformatf("only %0d %s %s periods ran", periods[range][rising],
                                   range_name(range), order_name(rising)));
                if (changes_of_direction[range][rising] < 4)
                    fail($sformatf("only %0d changes to the %s order into a %s period",
                                   changes_of_direction[range][rising], order_name(rising), range_name(range)));
            end
        if (changes_to_slow < 8 || changes_to_fast < 8)
            fail($sformatf("only %0d range changes to slow and %0d to fast", changes_to_slow, changes_to_fast));
        if (changes_together < 8)
            fail($sformatf("only %0d changes of range and direction at one decision", changes_together));
        if (az_by_count[0] < 4 || az_by_count[1] < 2)
            fail($sformatf("only %0d auto-zeros from the reset count in the falling order and %0d in the rising",
                           az_by_count[0], az_by_count[1]));
        if (az_seen != az_expected)
            fail($sformatf("%0d auto-zeros outside power-up where %0d were expected", az_seen, az_expected));

        finish_bench;
    end

endmodule
