`timescale 1ns/1ns
// d_cosim's Icarus shim reports an error whenever ngspice steps back by more than one precision
// tick, and ngspice does step back by up to a fraction of a nanosecond after some events, so the
// precision is one nanosecond. The logic has no delay finer than that.

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic range_i,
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
    output logic slow_n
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

    // range synchroniser
    logic [1:0] range_sync;
    logic       range_synced;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) range_sync <= 2'b00;
        else         range_sync <= {range_sync[0], range_i};

    assign range_synced = range_sync[1];

    // period state
    logic       starting;
    logic [9:0] count;
    logic       range_now;
    logic       range_next;
    logic [5:0] az_count;
    logic       az_cycle;

    logic [9:0] steer_clock, period_clocks;
    assign steer_clock   = range_now ? SLOW_STEER  : FAST_STEER;
    assign period_clocks = range_now ? SLOW_PERIOD : FAST_PERIOD;

    // count and range after the coming rising edge
    logic [9:0] next_count;
    logic       next_range;

    always_comb begin
        if (starting) begin
            next_range = range_synced;
            next_count = (range_synced ? SLOW_STEER : FAST_STEER) + 10'd4;
        end else if (count == period_clocks - 10'd1) begin
            next_range = range_next;
            next_count = 10'd0;
        end else begin
            next_range = range_now;
            next_count = count + 10'd1;
        end
    end

    logic [9:0] next_steer, next_period;
    assign next_steer  = next_range ? SLOW_STEER  : FAST_STEER;
    assign next_period = next_range ? SLOW_PERIOD : FAST_PERIOD;

    // range and auto-zero decision at S + 4
    logic take_range, az_due;
    assign take_range = next_count == next_steer + 10'd4;
    assign az_due     = starting || range_synced != next_range || az_count == 6'd0;

    // Outputs that change on both clock edges are the AND of a rising-edge flop and a falling-edge flop.
    // The two never switch at the same instant, so the gate cannot glitch.
    logic rst_pos, rst_neg;
    logic cnt_en_pos, cnt_en_neg;
    logic samp_top_pos, samp_top_neg;
    logic xfer_pos, xfer_neg;

    assign rst      = rst_pos & rst_neg;
    assign cnt_en   = cnt_en_pos & cnt_en_neg;
    assign samp_top = samp_top_pos & samp_top_neg;
    assign xfer     = xfer_pos & xfer_neg;

    // complements for the level shifters' second inputs
    assign rst_n_out  = !rst;
    assign steer_n    = !steer;
    assign samp_top_n = !samp_top;
    assign samp_bot_n = !samp_bot;
    assign xfer_n     = !xfer;
    assign az_n       = !az;
    assign drive_n    = !drive;
    assign preset_n   = !preset;
    assign slow_n     = !slow;

    // rising edge
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            starting     <= 1'b1;
            count        <= 10'd0;
            range_now    <= 1'b0;
            range_next   <= 1'b0;
            az_count     <= AZ_PRESET;
            az_cycle     <= 1'b1;
            slow         <= 1'b0;
            preset       <= 1'b1;
            drive        <= 1'b0;
            rst_pos      <= 1'b1;
            cnt_en_pos   <= 1'b0;
            steer        <= 1'b0;
            samp_top_pos <= 1'b1;
            xfer_pos     <= 1'b0;
        end else begin
            starting  <= 1'b0;
            count     <= next_count;
            range_now <= next_range;
            preset    <= 1'b0;

            if (take_range) begin
                range_next <= range_synced;
                slow       <= range_synced;
                az_cycle   <= az_due;
                az_count   <= az_count + 6'd1;
            end

            drive <= !((take_range ? az_due : az_cycle)
                       && next_count >= next_steer + 10'd4 && next_count <= next_period - 10'd3);

            rst_pos      <= next_count >= next_steer + 10'd3;
            // The slow window closes at the steering edge itself: half a clock of held ramp inside it
            // would bend the endpoint fit by more than 2 LSB, while the far end lags by under 0.5 mV.
            cnt_en_pos   <= next_range ? next_count < next_steer : next_count <= next_steer;
            // The current returns to vg2 at the edge that opens the reset switch. Returned earlier,
            // it flowed through that switch and left C3 charged by its drop.
            steer        <= next_count >= next_steer;
            samp_top_pos <= !(next_count == next_steer + 10'd1 || next_count == next_steer + 10'd2);
            xfer_pos     <= next_count == next_steer + 10'd1 || next_count == next_steer + 10'd2;
        end

    // falling edge, from the first rising edge after release
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            az           <= 1'b1;
            samp_bot     <= 1'b1;
            rst_neg      <= 1'b1;
            cnt_en_neg   <= 1'b1;
            samp_top_neg <= 1'b1;
            xfer_neg     <= 1'b0;
        end else if (!starting) begin
            az           <= az_cycle && count >= steer_clock + 10'd4 && count <= period_clocks - 10'd4;
            samp_bot     <= !(count >= steer_clock && count <= steer_clock + 10'd2);
            rst_neg      <= count >= steer_clock + 10'd3;
            // the slow window opens half a clock after the reset switch, once a2 has taken the ramp
            cnt_en_neg   <= count != steer_clock && !(range_next && count == period_clocks - 10'd1);
            samp_top_neg <= !(count == steer_clock + 10'd1 || count == steer_clock + 10'd2);
            xfer_neg     <= count == steer_clock + 10'd1 || count == steer_clock + 10'd2;
        end

endmodule
