`timescale 1ns/1ns
// d_cosim's Icarus shim reports an error whenever ngspice steps back by more than one precision
// tick, and ngspice does step back by up to a fraction of a nanosecond after some events, so the
// precision is one nanosecond. The logic has no delay finer than that.

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic range_i,
    input  logic dir_i,
    output logic rst,
    output logic steer,
    output logic samp_top,
    output logic samp_bot,
    output logic xfer,
    output logic az,
    output logic drive,
    output logic preset,
    output logic slow,
    output logic cnt_en,
    output logic rst_n_out,
    output logic steer_n,
    output logic samp_top_n,
    output logic samp_bot_n,
    output logic xfer_n,
    output logic az_n,
    output logic drive_n,
    output logic preset_n,
    output logic slow_n,
    output logic dir,
    output logic dir_n
);

    localparam logic [9:0] FAST_STEER  = 10'd30;
    localparam logic [9:0] FAST_PERIOD = 10'd40;
    localparam logic [9:0] SLOW_STEER  = 10'd720;
    localparam logic [9:0] SLOW_PERIOD = 10'd800;

    // puts the counter auto-zero in the reset after period 2
    localparam logic [5:0] AZ_PRESET = 6'd62;

    // The reset is copied through always_comb, which runs once at time zero.
    // Without it a simulator that starts with rst_n already low sees no edge and leaves every flop unknown.
    logic arst_n;
    always_comb arst_n = rst_n;

    // reset release
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) release_sync <= 2'b00;
        else         release_sync <= {release_sync[0], 1'b1};

    assign run_n = release_sync[1];

    // range and direction synchronisers
    logic [1:0] range_sync, dir_sync;
    logic       range_synced, dir_synced;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            range_sync <= 2'b00;
            dir_sync   <= 2'b00;
        end else begin
            range_sync <= {range_sync[0], range_i};
            dir_sync   <= {dir_sync[0], dir_i};
        end

    assign range_synced = range_sync[1];
    assign dir_synced   = dir_sync[1];

    // period state
    logic       starting;
    logic [9:0] count;
    logic       range_now;
    logic       range_next;
    logic       dir_now;
    logic       dir_next;
    // the first rising period after a falling one or after a release
    logic       first_rising_now;
    logic       first_rising_next;
    logic [5:0] az_count;
    logic       az_cycle;

    // The rising order's hold takes one clock more, so its transfer, reset closing and decision come
    // one clock later than the falling order's. The transfer's first rising edge is S + 1 or S + 2.
    logic [9:0] steer_clock, period_clocks, transfer_clock;
    assign steer_clock    = range_now ? SLOW_STEER  : FAST_STEER;
    assign period_clocks  = range_now ? SLOW_PERIOD : FAST_PERIOD;
    assign transfer_clock = steer_clock + (dir_now ? 10'd2 : 10'd1);

    // count, range and direction after the coming rising edge
    logic [9:0] next_count;
    logic       next_range, next_dir, next_first_rising;

    always_comb begin
        if (starting) begin
            next_range        = range_synced;
            next_dir          = dir_synced;
            next_first_rising = dir_synced;
            next_count        = (range_synced ? SLOW_STEER : FAST_STEER) + (dir_synced ? 10'd5 : 10'd4);
        end else if (count == period_clocks - 10'd1) begin
            next_range        = range_next;
            next_dir          = dir_next;
            next_first_rising = first_rising_next;
            next_count        = 10'd0;
        end else begin
            next_range        = range_now;
            next_dir          = dir_now;
            next_first_rising = first_rising_now;
            next_count        = count + 10'd1;
        end
    end

    logic [9:0] next_steer, next_period, next_transfer_clock;
    assign next_steer          = next_range ? SLOW_STEER  : FAST_STEER;
    assign next_period         = next_range ? SLOW_PERIOD : FAST_PERIOD;
    assign next_transfer_clock = next_steer + (next_dir ? 10'd2 : 10'd1);

    // range, direction and auto-zero decision at S + 4 falling, S + 5 rising. A direction change
    // alone needs no auto-zero, because VC and the loop gain are the same in both directions.
    logic take_range, az_due;
    assign take_range = next_count == next_transfer_clock + 10'd3;
    assign az_due     = starting || range_synced != next_range || az_count == 6'd0;

    // Outputs that change on both clock edges are the AND of a rising-edge flop and a falling-edge
    // flop, and their complements the OR of the same flops' complements. The two flops never switch
    // at the same instant, so the gates cannot glitch.
    logic rst_pos, rst_neg, rst_pos_n, rst_neg_n;
    logic samp_top_pos, samp_top_neg, samp_top_pos_n, samp_top_neg_n;
    logic xfer_pos, xfer_neg, xfer_pos_n, xfer_neg_n;
    logic cnt_en_pos, cnt_en_neg;

    assign rst        = rst_pos & rst_neg;
    assign rst_n_out  = rst_pos_n | rst_neg_n;
    assign samp_top   = samp_top_pos & samp_top_neg;
    assign samp_top_n = samp_top_pos_n | samp_top_neg_n;
    assign xfer       = xfer_pos & xfer_neg;
    assign xfer_n     = xfer_pos_n | xfer_neg_n;
    assign cnt_en     = cnt_en_pos & cnt_en_neg;

    // next state of the rising-edge phases
    logic slow_d, dir_d, drive_d, rst_pos_d, cnt_en_pos_d, steer_d, samp_top_pos_d, xfer_pos_d;

    always_comb begin
        slow_d         = take_range ? range_synced : range_next;
        dir_d          = take_range ? dir_synced : dir_next;
        drive_d        = !((take_range ? az_due : az_cycle)
                           && next_count >= next_transfer_clock + 10'd3 && next_count <= next_period - 10'd3);
        rst_pos_d      = next_count >= next_steer + 10'd3;
        // The slow window closes at the steering edge itself: half a clock of held ramp inside it
        // would bend the endpoint fit by more than 2 LSB, while the far end lags by under 0.5 mV.
        cnt_en_pos_d   = next_range ? next_count < next_steer : next_count <= next_steer;
        // The current returns to vg2 as the ramp starts, never while the reset switch is closed.
        // Returned earlier, it flowed through that switch and left C3 charged by its drop.
        steer_d        = next_count >= next_steer;
        xfer_pos_d     = next_count == next_transfer_clock || next_count == next_transfer_clock + 10'd1;

        // Cf's bottom plate stays on VREFL through a falling ramp and is left open through a rising
        // one. From the decision on, samp_top follows the direction that the dir lines now carry.
        if (next_count >= next_transfer_clock + 10'd3) samp_top_pos_d = !dir_d;
        else if (next_dir)                             samp_top_pos_d = next_count < next_steer + 10'd2;
        else                                           samp_top_pos_d = !xfer_pos_d;
    end

    // next state of the falling-edge phases, held until the first rising edge after release
    logic az_d, samp_bot_d, rst_neg_d, cnt_en_neg_d, samp_top_neg_d, xfer_neg_d;

    always_comb begin
        az_d           = az_cycle && count >= transfer_clock + 10'd3 && count <= period_clocks - 10'd4;
        samp_bot_d     = !(count >= transfer_clock - 10'd1 && count <= transfer_clock + 10'd1);
        // Ahead of a falling fast ramp the reset switch opens half a clock early, so that its charge has
        // settled when the count window opens with the ramp. A rising ramp keeps the opening at its
        // start, where that charge moves the ramp its own way.
        rst_neg_d      = count >= transfer_clock + 10'd2 && !(count == period_clocks - 10'd1 && !range_next && !dir_next);
        // the slow window opens half a clock after the ramp starts, once a2 has taken it
        cnt_en_neg_d   = count != steer_clock && !(range_next && count == period_clocks - 10'd1);
        xfer_neg_d     = count == transfer_clock || count == transfer_clock + 10'd1;

        // samp_top closes for a rising hold at S + 0.5 through this flop, which stays set through the
        // reset. Ahead of a rising period it clears at the last half clock, so that the rising-edge
        // flop can set again at the period's start while samp_top stays open. The first rising
        // period after a falling one or after a release finds Cf's bottom plate at VREFL, 1.3 V below
        // the held ramp, which does not settle in one clock. That period keeps this flop set, so
        // samp_top closes as the reset switch opens and the plate follows the ramp up.
        if (count == period_clocks - 10'd1) samp_top_neg_d = !dir_next || first_rising_next;
        else if (dir_now)                   samp_top_neg_d = count >= steer_clock || first_rising_now;
        else                                samp_top_neg_d = !xfer_neg_d;

        // While starting, the flops take again the reset values that they still hold. Their own
        // outputs would do as well, but no output line should also feed logic.
        if (starting) {az_d, samp_bot_d, rst_neg_d, cnt_en_neg_d, samp_top_neg_d, xfer_neg_d} = 6'b111110;
    end

    // period state, rising edge
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            starting          <= 1'b1;
            count             <= 10'd0;
            range_now         <= 1'b0;
            range_next        <= 1'b0;
            dir_now           <= 1'b0;
            dir_next          <= 1'b0;
            first_rising_now  <= 1'b0;
            first_rising_next <= 1'b0;
            az_count          <= AZ_PRESET;
            az_cycle          <= 1'b1;
            cnt_en_pos        <= 1'b0;
        end else begin
            starting         <= 1'b0;
            count            <= next_count;
            range_now        <= next_range;
            dir_now          <= next_dir;
            first_rising_now <= next_first_rising;
            cnt_en_pos       <= cnt_en_pos_d;

            if (take_range) begin
                range_next        <= range_synced;
                dir_next          <= dir_synced;
                first_rising_next <= dir_synced && (starting || !dir_now);
                az_cycle          <= az_due;
                az_count          <= az_count + 6'd1;
            end
        end

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) cnt_en_neg <= 1'b1;
        else        cnt_en_neg <= cnt_en_neg_d;

    // phase lines, each with its complement from the same flop
    logic clk_n;
    assign clk_n = !clk;

    phase_flop #(0) slow_flop         (clk, run_n, slow_d, slow, slow_n);
    phase_flop #(0) dir_flop          (clk, run_n, dir_d, dir, dir_n);
    phase_flop #(1) preset_flop       (clk, run_n, 1'b0, preset, preset_n);
    phase_flop #(0) drive_flop        (clk, run_n, drive_d, drive, drive_n);
    phase_flop #(0) steer_flop        (clk, run_n, steer_d, steer, steer_n);
    phase_flop #(1) rst_pos_flop      (clk, run_n, rst_pos_d, rst_pos, rst_pos_n);
    phase_flop #(1) samp_top_pos_flop (clk, run_n, samp_top_pos_d, samp_top_pos, samp_top_pos_n);
    phase_flop #(0) xfer_pos_flop     (clk, run_n, xfer_pos_d, xfer_pos, xfer_pos_n);

    phase_flop #(1) az_flop           (clk_n, run_n, az_d, az, az_n);
    phase_flop #(1) samp_bot_flop     (clk_n, run_n, samp_bot_d, samp_bot, samp_bot_n);
    phase_flop #(1) rst_neg_flop      (clk_n, run_n, rst_neg_d, rst_neg, rst_neg_n);
    phase_flop #(1) samp_top_neg_flop (clk_n, run_n, samp_top_neg_d, samp_top_neg, samp_top_neg_n);
    phase_flop #(0) xfer_neg_flop     (clk_n, run_n, xfer_neg_d, xfer_neg, xfer_neg_n);

endmodule

// Q and Q_N of one of the kit's flops drive a phase line and its complement, so both switch on the
// same clock edge with no further gate. The cell is instantiated for synthesis, which would otherwise
// map onto the kit's flop without Q_N and make the complement with an inverter. That flop has a
// reset and no set, so a line that resets high is stored inverted.
module phase_flop #(parameter bit RESET_VALUE = 1'b0) (
    input  logic clock,
    input  logic reset_n,
    input  logic d,
    output logic line,
    output logic line_n
);

`ifdef SYNTHESIS
    if (RESET_VALUE) begin : inverted
        sg13g2_dfrbp_1 flop (.CLK(clock), .RESET_B(reset_n), .D(!d), .Q(line_n), .Q_N(line));
    end else begin : direct
        sg13g2_dfrbp_1 flop (.CLK(clock), .RESET_B(reset_n), .D(d), .Q(line), .Q_N(line_n));
    end
`else
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) line <= RESET_VALUE;
        else          line <= d;

    assign line_n = !line;
`endif

endmodule
