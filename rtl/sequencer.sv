// SOAVE-STIM sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic        phi1,
    input  logic        phi2,
    input  logic        rstb,
    input  logic [13:0] n_pin,
    input  logic [3:0]  code_pin,
    output logic [64:1] sel,
    output logic        park,
    output logic        drive,
    output logic        trk1,
    output logic        trk2,
    output logic        share,
    output logic        trk1_late,
    output logic        trk2_late,
    output logic        share_late,
    output logic        share_done,
    output logic [3:0]  code
);

    localparam logic [6:0] START = 7'd32;
    localparam logic [6:0] CREST = 7'd0;
    localparam logic [6:0] TROUGH = 7'd64;
    localparam logic [6:0] SHARE = 7'd65;
    localparam logic [6:0] DUMP = 7'd66;
    localparam logic [6:0] TRACK = 7'd96;
    localparam logic [5:0] WAKE_PARK = 6'd40;
    localparam logic [5:0] CODE_PARK = 6'd8;

    // Keep OUT undriven for 25 clocks after reset. The synchronizers need the
    // first 4 to accept N and CODE and the 5th loads them, so these clocks
    // come out of the settling of the bias and VDACQ, 20 clocks in place of
    // 24, and the wake-up park and stepping start on clocks 26 and 66 as
    // with a load on the first clock.
    localparam logic [4:0] WAKE_UNDRIVEN = 5'd25;
    localparam logic [4:0] WAKE_FILL = 5'd3;
    localparam logic [4:0] WAKE_LOAD = WAKE_UNDRIVEN - WAKE_FILL - 5'd1;

    // Step state, advanced on phi1
    logic [6:0]  position;
    logic [13:0] count;
    logic [13:0] length;
    logic [5:0]  park_left;
    logic [4:0]  undriven_left;
    logic        code_epoch;

    // Pin synchronizers, the sample before, and the accepted values
    logic [13:0] n_first, n_second, n_previous, n_accepted;
    logic [3:0]  code_first, code_second, code_previous, code_accepted;

    // Compare samples only once two synchronized ones exist, from the 4th clock
    wire synchronized = (undriven_left <= WAKE_UNDRIVEN - WAKE_FILL);

    // Synchronize N and CODE, two flops on phi1
    always_ff @(posedge phi1 or negedge rstb) begin
        if (!rstb) begin
            n_first <= '0;
            n_second <= '0;
            n_previous <= '0;
            n_accepted <= 14'd1;
            code_first <= '0;
            code_second <= '0;
            code_previous <= '0;
            code_accepted <= 4'd7;
        end else begin
            n_first <= n_pin;
            n_second <= n_first;
            n_previous <= n_second;
            code_first <= code_pin;
            code_second <= code_first;
            code_previous <= code_second;

            // Accept a value only when two successive samples agree. The pins
            // have no relation to CLK, so a value that changes bit by bit
            // across an edge leaves one sample with old and new bits mixed,
            // and the next sample differs from it.
            if (synchronized && n_second == n_previous) n_accepted <= n_second;
            if (synchronized && code_second == code_previous) code_accepted <= code_second;
        end
    end

    wire [13:0] step_clocks = (length == 14'd0) ? 14'd1 : length;
    wire        last_clock = !park && (count == step_clocks - 14'd1);
    wire [6:0]  next_position = position + 7'd1;
    wire        mean_crossing = (next_position == START) || (next_position == TRACK);

    // Index rises from the crest to the trough and falls after it
    wire rising = (next_position != CREST) && (next_position <= TROUGH);

    always_ff @(posedge phi1 or negedge rstb) begin
        if (!rstb) begin
            position <= START;
            sel <= '0;
            count <= '0;
            length <= 14'd1;
            code <= 4'd7;
            park <= 1'b1;
            drive <= 1'b0;
            undriven_left <= WAKE_UNDRIVEN;
            park_left <= WAKE_PARK;
            code_epoch <= 1'b0;
        end else if (!drive) begin
            // Keep OUT high impedance while the synchronizers fill and the bias and VDACQ settle
            undriven_left <= undriven_left - 5'd1;
            if (undriven_left == 5'd1) drive <= 1'b1;

            // Load the accepted N and CODE before the wake-up park is counted
            if (undriven_left == WAKE_LOAD) begin
                length <= n_accepted;
                code <= code_accepted;
            end
        end else if (park) begin
            park_left <= park_left - 6'd1;
            if (park_left == 6'd1) park <= 1'b0;

            // Walk the array from index 0 to 32, one cell a clock, while the
            // integrator holds OUT, so that no top plate moves while OUT is undriven
            if (!sel[32]) sel <= {sel[63:1], 1'b1};
        end else if (last_clock) begin
            count <= '0;
            position <= next_position;

            // Shift the thermometer by one, so that only one cell sees an edge
            sel <= rising ? {sel[63:1], 1'b1} : {1'b0, sel[64:2]};

            // Apply a new N at the crest
            if (next_position == CREST) length <= n_accepted;

            // Apply a new CODE where the output passes its mean, under a short park
            if (mean_crossing && code_accepted != code) begin
                code <= code_accepted;
                park <= 1'b1;
                park_left <= CODE_PARK;
                code_epoch <= !code_epoch;
            end
        end else begin
            count <= count + 14'd1;
        end
    end

    // DC-loop strobes, moved on phi2 only
    logic tracked;
    logic seen_epoch;
    logic park_tracking;

    always_ff @(posedge phi2 or negedge rstb) begin
        if (!rstb) begin
            trk1 <= 1'b0;
            trk2 <= 1'b0;
            share <= 1'b0;
            tracked <= 1'b0;
            seen_epoch <= 1'b0;
            park_tracking <= 1'b0;
        end else begin
            share <= 1'b0;

            // Forget samples that straddle a CODE change
            if (seen_epoch != code_epoch) begin
                seen_epoch <= code_epoch;
                tracked <= 1'b0;
            end

            if (park && !drive) begin
                // Keep both CUs off OUT while it is undriven after a reset.
                // Their plates may sit far from OUT after a long power-down,
                // and OUT has nothing to hold it against their charge.
                trk1 <= 1'b0;
                trk2 <= 1'b0;
            end else if (park) begin
                // Hold both CUs on OUT while it sits at the mean, so that the
                // first tracking after a park does not pull OUT from a stale level
                trk1 <= 1'b1;
                trk2 <= 1'b1;
                park_tracking <= 1'b1;
            end else if (park_tracking) begin
                // Leave park tracking, or go on as the tracking of p = 96
                park_tracking <= 1'b0;
                trk1 <= (position == TRACK);
                trk2 <= (position == TRACK);
                if (position == TRACK) tracked <= 1'b1;
            end else begin
                if (position == TRACK && !trk1) begin
                    trk1 <= 1'b1;
                    trk2 <= 1'b1;
                    tracked <= 1'b1;
                end
                if (position == CREST && last_clock) trk1 <= 1'b0;
                if (position == TROUGH && last_clock) trk2 <= 1'b0;

                // Share only samples that both CUs took in this run
                if (position == SHARE && tracked && !trk1 && !trk2 && seen_epoch == code_epoch) share <= 1'b1;
                if (position == DUMP) tracked <= 1'b0;
            end
        end
    end

    // Late copies of the DC-loop strobes, half a clock behind on phi1.
    // They time dc_loop's OUT-side track switches and the share against the
    // phi2 edges of the strobes, with no delay cell in the analog block.
    always_ff @(posedge phi1 or negedge rstb) begin
        if (!rstb) begin
            trk1_late <= 1'b0;
            trk2_late <= 1'b0;
            share_late <= 1'b0;
        end else begin
            trk1_late <= trk1;
            trk2_late <= trk2;
            share_late <= share;
        end
    end

    // End of the share window, half a clock after share_late.
    // dc_loop holds its bottom plates on VDACL and CT off VG while share,
    // share_late or share_done is high. share_late overlaps both of the
    // others, so the window has no gap at the phi2 edge where share falls,
    // and CT returns to VG on the phi2 edge a clock after share falls, away
    // from the array's steps on phi1.
    always_ff @(posedge phi2 or negedge rstb) begin
        if (!rstb) share_done <= 1'b0;
        else share_done <= share_late;
    end

endmodule
