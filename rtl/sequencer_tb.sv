// Sequencer and model self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

    logic        phi1 = 0, phi2 = 0, rstb = 1;
    logic [13:0] n_pin = 14'd1;
    logic [3:0]  code_pin = 4'd7;
    logic [64:1] sel;
    logic        park, drive, trk1, trk2, share;
    logic        trk1_late, trk2_late, share_late, share_done;
    logic [3:0]  code;

    int failures = 0;
    int unknown = 0;
    int clocks = 0;

    sequencer dut (.*);

    // Generator model with its own sequencer, powered down until its phases
    logic        clk = 0, pd = 1;
    logic [13:0] model_n = 14'd1;
    logic [3:0]  model_code = 4'd7;
    real         out;
    logic        driven;

    soave_stim_model model (.clk(clk), .pd(pd), .n(model_n), .code(model_code), .out(out), .driven(driven));

    // Two-phase clock at 1.28 MHz
    task automatic clock_once();
        #5 phi1 = 1;
        #380 phi1 = 0;
        #5 phi2 = 1;
        #380 phi2 = 0;
        clocks++;
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("FAIL at clock %0d: %s", clocks, what);
        end
    endtask

    function automatic int ones(input logic [64:1] bits);
        int total = 0;
        for (int i = 1; i <= 64; i++) total += bits[i];
        return total;
    endfunction

    // Reject an unknown bit too, which the comparison below would let pass
    function automatic bit thermometer(input logic [64:1] bits);
        if ($isunknown(bits)) return 0;
        for (int i = 2; i <= 64; i++) if (bits[i] && !bits[i-1]) return 0;
        return 1;
    endfunction

    task automatic count_unknown(input string when);
        if ((^{sel, park, drive, trk1, trk2, share, trk1_late, trk2_late, share_late, share_done, code}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN output %s at clock %0d: sel %h park %b drive %b trk %b%b share %b late %b%b%b done %b code %b", when, clocks,
                     sel, park, drive, trk1, trk2, share, trk1_late, trk2_late, share_late, share_done, code);
        end
    endtask

    // Take the strobes at each phi1 edge as the late strobes' reference.
    // The strobes move on phi2 only, so they are steady at a phi1 edge.
    logic [2:0] late_expected = '0;
    bit         late_known = 0;

    always @(posedge phi1 or negedge rstb) begin
        if (!rstb) begin
            late_known = 0;
        end else begin
            late_expected = {trk1, trk2, share};
            late_known = 1;
        end
    end

    // Check the late strobes in the middle of each phase, low in reset
    always @(negedge phi1 or negedge phi2) begin
        if (!rstb || !late_known)
            check({trk1_late, trk2_late, share_late} === 3'b000,
                  $sformatf("late strobes %b in reset or before the first phi1 edge", {trk1_late, trk2_late, share_late}));
        else
            check({trk1_late, trk2_late, share_late} === late_expected,
                  $sformatf("late strobes %b, expected %b from the strobes at the last phi1 edge",
                            {trk1_late, trk2_late, share_late}, late_expected));
    end

    // Take share_late at each phi2 edge as share_done's reference.
    // share_late moves on phi1 only, so it is steady at a phi2 edge.
    logic done_expected = 0;
    bit   done_known = 0;

    always @(posedge phi2 or negedge rstb) begin
        if (!rstb) begin
            done_known = 0;
        end else begin
            done_expected = share_late;
            done_known = 1;
        end
    end

    // Check share_done at the end of each phase, low in reset
    always @(negedge phi1 or negedge phi2) begin
        if (!rstb || !done_known)
            check(share_done === 1'b0, $sformatf("share_done %b in reset or before the first phi2 edge", share_done));
        else
            check(share_done === done_expected,
                  $sformatf("share_done %b, expected %b from share_late at the last phi2 edge", share_done, done_expected));
    end

    // Follow the DC loop's share window edge by edge. The bottom plates go
    // to VDACL and CT leaves VG with share at a phi2 edge, the top plates
    // join (share_late) at the next phi1 edge and leave at a phi1 edge as
    // many clocks later as share lasts, and the window closes at the phi2
    // edge after that. Nothing else may move a DC-loop strobe, park or CODE
    // inside the window.
    int         phase_edges = 0;
    int         window_opened = 0, share_fell = 0, plates_joined = 0, plates_left = 0;
    int         windows = 0;
    bit         window_before = 0, share_before = 0, plates_before = 0;
    logic [3:0] window_code;

    always @(posedge phi1 or posedge phi2 or negedge rstb) begin
        bit at_phi1, window_now;
        if (!rstb) begin
            window_before = 0;
            share_before = 0;
            plates_before = 0;
        end else begin
            at_phi1 = phi1;
            phase_edges++;

            // Read the outputs after the flops have moved
            #1;
            window_now = share || share_late || share_done;

            if (window_now && !window_before) begin
                check(!at_phi1 && share && !share_late && !share_done, "the share window opened other than with share at a phi2 edge");
                window_opened = phase_edges;
                window_code = code;
            end
            if (!share && share_before) begin
                check(!at_phi1, "share fell at a phi1 edge");
                share_fell = phase_edges;
            end
            if (share_late && !plates_before) begin
                check(at_phi1 && window_before && phase_edges == window_opened + 1,
                      "the top plates did not join at the phi1 edge after the window opened");
                plates_joined = phase_edges;
            end
            if (!share_late && plates_before) begin
                check(at_phi1 && phase_edges == share_fell + 1 && phase_edges - plates_joined >= 2,
                      $sformatf("the top plates left %0d phase edges after they joined and %0d after share fell, not a whole clock or more and 1",
                                phase_edges - plates_joined, phase_edges - share_fell));
                plates_left = phase_edges;
            end
            if (!window_now && window_before) begin
                check(!at_phi1 && phase_edges == plates_left + 1,
                      $sformatf("the share window closed %0d phase edges after the top plates left, not at the next phi2 edge",
                                phase_edges - plates_left));
                windows++;
            end

            // Keep tracking, park and CODE still inside the window
            if (window_now || window_before)
                check(!trk1 && !trk2 && !park && code === window_code,
                      $sformatf("trk %b%b park %b code %0d inside the share window", trk1, trk2, park, code));

            window_before = window_now;
            share_before = share;
            plates_before = share_late;
        end
    end

    // Reference index of position p
    function automatic int index_of(input int p);
        return (p <= 64) ? p : 128 - p;
    endfunction

    // Corrupt the state in power-down, then run two clocks in reset as the synchronizer does
    task automatic wake(input int n_value, input int code_value);
        int parked = 0;
        int settled = 0;
        #100 rstb = 0;
        n_pin = 14'bx;
        code_pin = 4'bx;
        force dut.position = 7'bx;
        force dut.count = 14'bx;
        force dut.park = 1'bx;
        force dut.drive = 1'bx;
        #100 release dut.position;
        release dut.count;
        release dut.park;
        release dut.drive;
        n_pin = 14'(n_value);
        code_pin = 4'(code_value);
        clock_once();
        clock_once();
        count_unknown("in reset");
        check(ones(sel) == 0 && park && !drive && !trk1 && !trk2 && !share, "reset state is not k = 0 in park with OUT undriven");
        check(!trk1_late && !trk2_late && !share_late && !share_done, "a late strobe or share_done is high in reset");
        #100 rstb = 1;

        // Hold OUT undriven while the bias and VDACQ settle
        while (!drive && settled < 100) begin
            check(park, "no park while OUT is undriven");
            check(ones(sel) == 0, "the array moved while OUT is undriven");
            check(!trk1 && !trk2, "a CU tracks OUT while OUT is undriven");
            clock_once();
            settled++;
        end
        check(settled == 25, $sformatf("OUT undriven for %0d clocks, not 1 + 24", settled));

        // Park with the integrator driving OUT
        while (park && parked < 100) begin
            check(drive, "drive fell during the wake-up park");
            check(thermometer(sel) && ones(sel) == ((parked < 32) ? parked : 32),
                  $sformatf("index %0d in clock %0d of the wake-up park", ones(sel), parked));
            check(trk1 && trk2, "the CUs do not track OUT during the wake-up park");
            clock_once();
            parked++;
        end
        count_unknown("after reset");
        check(parked == 40, $sformatf("wake-up park lasted %0d clocks, not 40", parked));
        check(ones(sel) == 32, "the wake-up park ended away from index 32");
        check(code == 4'(code_value), "CODE was not taken from the pins at wake-up");
    endtask

    // Step through periods and compare with the reference sequence
    task automatic run_periods(input int periods, input int n_value);
        int steps = (n_value == 0) ? 1 : n_value;
        int p = 32;
        int tracked = 0;
        int shares = 0;
        for (int step = 0; step < periods * 128; step++) begin
            for (int c = 0; c < steps; c++) begin
                check(thermometer(sel), "sel is no thermometer");
                check(ones(sel) == index_of(p), $sformatf("index %0d, expected %0d (p = %0d)", ones(sel), index_of(p), p));
                check(!park, "park during stepping");
                if (p == 96) tracked = 1;
                check(share == (p == 65 && tracked == 1), $sformatf("share is %0b at p = %0d", share, p));
                check(share_late == (tracked == 1 && ((p == 65 && c > 0) || (p == 66 && c == 0))),
                      $sformatf("share_late is %0b at p = %0d, clock %0d of the step", share_late, p, c));
                check(share_done == share_late, $sformatf("share_done is %0b, share_late %0b at the end of a clock", share_done, share_late));
                check(trk1 == ((p >= 96 && tracked == 1) || (p == 0 && c < steps - 1)),
                      $sformatf("trk1 is %0b at p = %0d, clock %0d of the step", trk1, p, c));
                check(trk2 == (tracked == 1 && (p >= 96 || p < 64 || (p == 64 && c < steps - 1))),
                      $sformatf("trk2 is %0b at p = %0d, clock %0d of the step", trk2, p, c));
                if (p == 65 && share) shares++;
                clock_once();
            end
            p = (p + 1) % 128;
        end
        if (periods >= 2) check(shares > 0, "no share in two periods");
    endtask

    // Change CODE and check that it lands at a mean crossing under an 8-clock park
    task automatic code_change(input int code_value);
        int waited = 0;
        int parked = 0;
        code_pin = 4'(code_value);
        while (!park && waited < 300) begin
            clock_once();
            waited++;
        end
        check(park, "no park after a CODE change");
        check(ones(sel) == 32, $sformatf("CODE park at index %0d, not at the mean", ones(sel)));
        check(code == 4'(code_value), "CODE not applied with its park");
        while (park && parked < 100) begin
            check(drive, "OUT left undriven in a CODE park");
            clock_once();
            parked++;
        end
        check(parked == 8, $sformatf("CODE park lasted %0d clocks, not 8", parked));
    endtask

    // Pin value with the bits of mask already new
    function automatic logic [13:0] mixed(input logic [13:0] old_value, input logic [13:0] new_value, input logic [13:0] mask);
        return (new_value & mask) | (old_value & ~mask);
    endfunction

    // Edges after the first group that the pins need to reach their new value
    function automatic int skew_edges(input logic [13:0] first, input logic [13:0] second, input logic [13:0] changed);
        if ((first & changed) == changed) return 0;
        if (((first | second) & changed) == changed) return 1;
        return 2;
    endfunction

    // Change CODE bit by bit at N = 1, the bits of first landing on one phi1
    // edge, those of second on the next and the rest on the one after, with
    // the first edge lead clocks before a mean crossing. The synchronizers
    // accept the new CODE three edges after the pins reach it, so it is
    // applied at this crossing only if that comes at least one edge later.
    // Only the old or the new CODE may ever be accepted or applied.
    task automatic skewed_code(input int old_value, input int new_value, input logic [3:0] first, input logic [3:0] second, input int lead);
        logic [3:0] old_code = 4'(old_value);
        logic [3:0] new_code = 4'(new_value);
        int settled = skew_edges(14'(first), 14'(second), 14'(old_code ^ new_code));
        int expected = (lead >= settled + 4) ? lead : lead + 64;
        int applied = -1;
        int parked = 0;
        bit mixed_seen = 0;
        check(code == old_code && code_pin == old_code, $sformatf("CODE %0d before a skewed change from %0d", code, old_value));

        // Run to lead clocks before a mean crossing, the crossing's edge leaving p = 31 or 95
        while (park || (dut.position + lead) % 64 != 31) clock_once();

        for (int c = 0; c < expected + 12; c++) begin
            if (c == 0) code_pin = 4'(mixed(14'(old_code), 14'(new_code), 14'(first)));
            if (c == 1) code_pin = 4'(mixed(14'(old_code), 14'(new_code), 14'(first | second)));
            if (c == 2) code_pin = new_code;
            if (code_pin != old_code && code_pin != new_code) mixed_seen = 1;
            clock_once();
            count_unknown("in a skewed CODE change");
            check(code === old_code || code === new_code, $sformatf("CODE %b applied in a change from %b to %b", code, old_code, new_code));
            check(dut.code_accepted === old_code || dut.code_accepted === new_code,
                  $sformatf("CODE %b accepted in a change from %b to %b", dut.code_accepted, old_code, new_code));
            if (applied < 0 && code === new_code) applied = c;
            if (park) parked++;
        end
        check(mixed_seen, "no mixed CODE on the pins");
        check(applied == expected, $sformatf("CODE %0d applied at edge %0d after the skew began, not %0d", new_value, applied, expected));
        check(parked == 8, $sformatf("%0d park clocks after a skewed CODE change, not 8", parked));
        check(ones(sel) == index_of(dut.position) && thermometer(sel), "the array left its sequence after a skewed CODE change");
    endtask

    // Wake at N = 1, set N to old_value as stepping begins, and change it
    // bit by bit as skewed_code does, lead clocks before the first crest. The
    // crest takes the new N only if the synchronizers accepted it an edge
    // before, and the first step after the crest lasts exactly the N taken.
    task automatic skewed_n(input int old_value, input int new_value, input logic [13:0] first, input logic [13:0] second, input int lead);
        logic [13:0] old_n = 14'(old_value);
        logic [13:0] new_n = 14'(new_value);
        int settled = skew_edges(first, second, old_n ^ new_n);
        logic [13:0] taken = (lead >= settled + 4) ? new_n : old_n;
        int step_length = 0;
        int index;
        bit mixed_seen = 0;
        wake(1, 7);
        n_pin = old_n;

        // Run to lead clocks before the crest, whose edge leaves p = 127
        while ((dut.position + lead) % 128 != 127) begin
            clock_once();
            check(dut.length == 14'd1, $sformatf("N %0d applied before the crest", dut.length));
        end
        check(dut.n_accepted === old_n, $sformatf("N %0d accepted before the skewed change, not %0d", dut.n_accepted, old_value));

        for (int c = 0; c <= lead; c++) begin
            if (c == 0) n_pin = mixed(old_n, new_n, first);
            if (c == 1) n_pin = mixed(old_n, new_n, first | second);
            if (c == 2) n_pin = new_n;
            if (n_pin != old_n && n_pin != new_n) mixed_seen = 1;
            clock_once();
            count_unknown("in a skewed N change");
            check(dut.n_accepted === old_n || dut.n_accepted === new_n,
                  $sformatf("N %h accepted in a change from %h to %h", dut.n_accepted, old_n, new_n));
        end
        n_pin = new_n;
        check(mixed_seen || lead < 2, "no mixed N on the pins");
        check(ones(sel) == 0 && dut.position == 0, "the skewed N change did not end at the crest");
        check(dut.length === taken, $sformatf("N %h taken at the crest, not %h", dut.length, taken));

        // Time the first step after the crest
        index = ones(sel);
        while (ones(sel) == index && step_length < 20000) begin
            clock_once();
            step_length++;
            check(dut.n_accepted === old_n || dut.n_accepted === new_n,
                  $sformatf("N %h accepted after a change from %h to %h", dut.n_accepted, old_n, new_n));
        end
        count_unknown("after a skewed N change");
        check(step_length == int'(taken), $sformatf("first step after the crest lasted %0d clocks, not %0d", step_length, taken));
    endtask

    // Drive N and CODE unknown across a crest and both mean crossings at
    // N = 1, then set them. Nothing unknown may reach the outputs, nothing
    // may be applied while they are unknown, and the set values must land at
    // the next crossing and crest.
    task automatic unknown_pins(input int n_value, input int code_value);
        logic [3:0] old_code = code;
        int code_applied = -1;
        int n_applied = -1;
        n_pin = 14'bx;
        code_pin = 4'bx;
        for (int c = 0; c < 160; c++) begin
            clock_once();
            count_unknown("with N and CODE unknown");
            check(!park, "a park while N and CODE are unknown");
            check(code === old_code && dut.length === 14'd1, $sformatf("CODE %b or N %h applied while the pins are unknown", code, dut.length));
        end

        n_pin = 14'(n_value);
        code_pin = 4'(code_value);
        for (int c = 0; c < 256 && (code_applied < 0 || n_applied < 0); c++) begin
            clock_once();
            count_unknown("after N and CODE were unknown");
            if (code_applied < 0 && code === 4'(code_value)) code_applied = c;
            if (n_applied < 0 && dut.length === 14'(n_value)) n_applied = c;
        end
        check(code_applied >= 0 && n_applied >= 0, "N or CODE not applied after the pins were unknown");
        check(ones(sel) == index_of(dut.position) && thermometer(sel), "the array left its sequence after the pins were unknown");
    endtask

    // Model stepping state
    localparam real TOLERANCE = 10e-6;
    int  model_position = 32;
    int  model_length = 1;
    bit  model_tracked = 0;
    int  model_shares = 0;
    bit  model_dump_due = 0;
    int  model_dump_wait = 0;
    real model_shift = 0.0;
    real amplitude;

    // One 1.28 MHz clock of the model, ending 200 ns into phi2, after the
    // DC-loop switches of that clock have moved
    task automatic model_clock();
        #190.625 clk = 1;
        #390.625 clk = 0;
        #200 clocks++;
    endtask

    function automatic real park_level(input int code_value);
        return model.dac_base + model.dac_step * code_value + model.offset;
    endfunction

    function automatic bit near(input real value, input real expected);
        return value == value && value - expected <= TOLERANCE && expected - value <= TOLERANCE;
    endfunction

    task automatic count_model_unknown(input string when);
        if ((^{model.sel, model.park, model.drive, model.trk1, model.trk2, model.share, model.share_done, model.code_latched, driven}) === 1'bx
            || out != out) begin
            unknown++;
            $display("UNKNOWN model output %s at clock %0d: sel %h park %b drive %b trk %b%b share %b code %b driven %b out %f",
                     when, clocks, model.sel, model.park, model.drive, model.trk1, model.trk2, model.share,
                     model.code_latched, driven, out);
        end
    endtask

    // Amplitude C0 (VB - VA) / (CF + Ctotal / gain), with C0 half the array
    function automatic real model_amplitude();
        real array = 0.0;
        for (int i = 1; i <= 64; i++) array += model.weight[i];
        return array / 2.0 * (model.v_high - model.v_low)
               / (model.feedback_capacitance + (array + model.feedback_capacitance + model.vg_capacitance) / model.gain);
    endfunction

    // Check the power-down state, OUT undriven and the sequencer in reset
    task automatic check_powered_down(input string when);
        check(driven === 1'b0, $sformatf("OUT driven %s", when));
        check(ones(model.sel) == 0 && model.park === 1'b1, $sformatf("sequencer not in reset %s", when));
        check(!model.trk1 && !model.trk2 && !model.share && !model.share_done, $sformatf("DC-loop switch closed %s", when));
        check(out == out, $sformatf("OUT is not a number %s", when));
    endtask

    // Release power-down and follow the wake-up to the end of its park
    task automatic model_wake(input int n_value, input int code_value);
        int undriven = 0;
        int parked = 0;
        real level = park_level(code_value);
        model_n = 14'(n_value);
        model_code = 4'(code_value);
        pd = 0;

        // Hold OUT undriven through the synchronizer, the loading clock and the settling
        while (driven !== 1'b1 && undriven < 100) begin
            model_clock();
            undriven++;
            if (undriven == 1) check(model.rstb === 1'b0, "reset left at the first rising edge after PD fell");
            if (undriven == 2) check(model.rstb === 1'b1, "reset not left at the second rising edge after PD fell");
            if (undriven >= 2) count_model_unknown("after reset");
            check(ones(model.sel) == 0, "the array moved while OUT is undriven");
            if (driven !== 1'b1) check(!model.trk1 && !model.trk2, "a CU tracks OUT while OUT is undriven");
        end
        check(undriven == 26, $sformatf("OUT first driven in clock %0d after PD fell, not 26", undriven));

        // Park OUT at VP while the array walks to index 32
        while (model.park === 1'b1 && parked < 100) begin
            check(driven === 1'b1, "OUT undriven during the wake-up park");
            check(near(out, level), $sformatf("OUT %.6f V in the wake-up park, not VP %.6f V", out, level));
            check(ones(model.sel) == ((parked < 32) ? parked : 32), $sformatf("index %0d in clock %0d of the wake-up park", ones(model.sel), parked));
            check(model.trk1 && model.trk2 && !model.share, "the CUs do not track OUT during the wake-up park");
            model_clock();
            parked++;
        end
        count_model_unknown("after the wake-up park");
        check(parked == 40, $sformatf("wake-up park lasted %0d clocks, not 40", parked));
        check(model.code_latched == 4'(code_value), "CODE was not taken from the pins at wake-up");

        model_position = 32;
        model_length = (n_value == 0) ? 1 : n_value;
        model_tracked = 0;
        model_dump_due = 0;
        model_shift = 0.0;
    endtask

    // Check one clock of a step against the plan's timing and the closed form
    // of OUT. The model's arithmetic is exact, so OUT is held to 10 uV, which
    // shows a sample taken one step off the crest or trough through the dump.
    task automatic check_model_step(input int c);
        int p = model_position;
        int k = index_of(p);
        real level = park_level(model.code_latched);
        real expected;

        // Remove alpha of the mean's shift at the dump, a clock after share
        // falls, and add the injection
        if (model_dump_due) begin
            model_dump_wait--;
            if (model_dump_wait == 0) begin
                model_shift = (1.0 - model.alpha) * model_shift + model.loop_injection;
                model_dump_due = 0;
            end
        end
        expected = level + model_shift + amplitude * $cos(3.14159265358979 * k / 64.0);

        check(driven === 1'b1 && model.park === 1'b0, $sformatf("OUT undriven or parked at p = %0d", p));
        check(thermometer(model.sel) && ones(model.sel) == k, $sformatf("index %0d, expected %0d (p = %0d)", ones(model.sel), k, p));
        check(near(out, expected), $sformatf("OUT %.6f V at p = %0d, expected %.6f V", out, p, expected));

        // Track from p = 96, hold CU1 at the end of the crest and CU2 at the end of the trough
        check(model.trk1 === (model_tracked && (p >= 96 || (p == 0 && c < model_length - 1))),
              $sformatf("trk1 is %b at p = %0d, clock %0d of the step", model.trk1, p, c));
        check(model.trk2 === (model_tracked && (p >= 96 || p < 64 || (p == 64 && c < model_length - 1))),
              $sformatf("trk2 is %b at p = %0d, clock %0d of the step", model.trk2, p, c));

        // Share at p = 65 the samples of this run, crest VP + A and trough VP - A
        check(model.share === (model_tracked && p == 65), $sformatf("share is %b at p = %0d", model.share, p));
        check(model.share_done === (model_tracked && ((p == 65 && c > 0) || (p == 66 && c == 0))),
              $sformatf("share_done is %b at p = %0d, clock %0d of the step", model.share_done, p, c));
        if (p == 65 && c == 0 && model.share) begin
            model_shares++;
            model_dump_due = 1;
            model_dump_wait = model_length + 1;
            check(near(model.sample_crest, level + model_shift + amplitude),
                  $sformatf("crest sample %.6f V, expected %.6f V", model.sample_crest, level + model_shift + amplitude));
            check(near(model.sample_trough, level + model_shift - amplitude),
                  $sformatf("trough sample %.6f V, expected %.6f V", model.sample_trough, level + model_shift - amplitude));
        end
    endtask

    // Step the model, taking a new N at each crest
    task automatic model_steps(input int steps);
        for (int step = 0; step < steps; step++) begin
            if (model_position == 96) model_tracked = 1;
            for (int c = 0; c < model_length; c++) begin
                check_model_step(c);
                model_clock();
            end
            model_position = (model_position + 1) % 128;
            if (model_position == 0) model_length = (model_n == 0) ? 1 : model_n;
        end
    endtask

    // Change CODE and follow its park at the next mean crossing
    task automatic model_code_change(input int code_value, input int crossing);
        int parked = 0;
        int old_code = model.code_latched;
        real old_level = park_level(old_code);
        real level = park_level(code_value);
        model_code = 4'(code_value);
        while (model_position != 32 && model_position != 96) model_steps(1);
        check(model_position == crossing, $sformatf("CODE change reached p = %0d, not p = %0d", model_position, crossing));
        while (parked < 8) begin
            check(model.park === 1'b1 && driven === 1'b1, $sformatf("no driven park in clock %0d after a CODE change", parked));
            check(ones(model.sel) == 32, $sformatf("CODE park at index %0d, not at the mean", ones(model.sel)));
            check(model.code_latched == 4'(code_value), "CODE not applied with its park");
            check(near(out, level), $sformatf("OUT %.6f V in the CODE park, not VP %.6f V", out, level));
            check(model.trk1 && model.trk2 && !model.share, "the CUs do not track OUT during the CODE park");
            model_clock();
            parked++;
        end
        check(near(out - old_level, 0.01 * (code_value - old_code)),
              $sformatf("OUT moved %.6f V from the old mean for CODE %0d to %0d, not 10 mV a code", out - old_level, old_code, code_value));
        model_tracked = 0;
        model_dump_due = 0;
        model_shift = 0.0;
    endtask

    // Raise PD in mid-period and check the power-down state within the clock
    task automatic model_power_down();
        pd = 1;
        #10 check_powered_down("10 ns after PD rose");
        count_model_unknown("in power-down");
        for (int c = 0; c < 3; c++) begin
            model_clock();
            check_powered_down("in power-down");
        end
    endtask

    initial begin
        $display("sequencer_tb: wake-up at N = 1, CODE 7");
        wake(1, 7);
        run_periods(2, 1);

        $display("sequencer_tb: wake-up at N = 3, CODE 15");
        wake(3, 15);
        run_periods(2, 3);

        $display("sequencer_tb: N = 0 acts as N = 1");
        wake(0, 0);
        run_periods(2, 0);

        $display("sequencer_tb: CODE step 7 to 8 while running");
        wake(1, 7);
        run_periods(1, 1);
        code_change(8);

        $display("sequencer_tb: CODE 7 to 8 and back with the bits landing on different edges");
        for (int lead = 0; lead <= 7; lead++) begin
            skewed_code(8, 7, 4'b1000, 4'b0111, lead);
            skewed_code(7, 8, 4'b1000, 4'b0111, lead);
            skewed_code(8, 7, 4'b0111, 4'b1000, lead);
            skewed_code(7, 8, 4'b0111, 4'b1000, lead);
        end
        skewed_code(8, 7, 4'b0001, 4'b1000, 5);
        skewed_code(7, 8, 4'b0001, 4'b1000, 6);
        skewed_code(8, 7, 4'b1000, 4'b0010, 7);

        $display("sequencer_tb: N 0x0FFF to 0x1000 with the bits landing on different edges");
        for (int lead = 0; lead <= 6; lead++) begin
            skewed_n(14'h0FFF, 14'h1000, 14'h1000, 14'h0FFF, lead);
            skewed_n(14'h0FFF, 14'h1000, 14'h0FFF, 14'h1000, lead);
        end
        skewed_n(14'h0FFF, 14'h1000, 14'h1000, 14'h003F, 3);
        skewed_n(14'h0FFF, 14'h1000, 14'h0FC0, 14'h1000, 7);

        $display("sequencer_tb: N and CODE unknown while running");
        wake(1, 7);
        unknown_pins(2, 9);

        $display("sequencer_tb: model in power-down from time zero");
        for (int c = 0; c < 4; c++) begin
            model_clock();
            check_powered_down("before the first release");
        end
        count_model_unknown("in power-down");
        amplitude = model_amplitude();
        check(amplitude > 0.198 && amplitude < 0.202, $sformatf("nominal amplitude %.6f V, not 200 mV within 1%%", amplitude));
        check(near(park_level(7), 0.55), $sformatf("nominal VP at CODE 7 is %.6f V, not 0.55 V", park_level(7)));

        $display("sequencer_tb: model wake-up at N = 1, CODE 7");
        model_wake(1, 7);

        $display("sequencer_tb: model period at N = 1 and the first DC-loop correction");
        model_steps(128 + 40);
        check(model_shares == 1, $sformatf("%0d shares in the first period at N = 1, not 1", model_shares));

        // Push 1 mV into OUT at each of three dumps, then let the loop take it out
        $display("sequencer_tb: model DC loop with 1 mV injected at three dumps");
        model.loop_injection = 1e-3;
        model_steps(3 * 128);
        check(near(model_shift, 1e-3 * (1.0 + 0.75 + 0.5625)), $sformatf("mean shifted %.6f V after three dumps, not 2.3125 mV", model_shift));
        model.loop_injection = 0.0;
        model_steps(2 * 128);

        $display("sequencer_tb: model period at N = 2, from the next crest");
        model_n = 14'd2;
        model_steps(56 + 128);

        $display("sequencer_tb: model period at N = 3, from the next crest");
        model_n = 14'd3;
        model_steps(128 + 128);

        $display("sequencer_tb: model CODE 7 to 8 at the mean crossing p = 96");
        model_steps(80);
        model_code_change(8, 96);
        model_steps(128 + 40);

        $display("sequencer_tb: model CODE 8 to 7 at the mean crossing p = 32");
        model_code_change(7, 32);
        model_steps(128 + 20);

        $display("sequencer_tb: model power-down in mid-period");
        model_power_down();

        $display("sequencer_tb: model wake-up at N = 0, which acts as N = 1");
        model_shares = 0;
        model_wake(0, 7);
        model_steps(128 + 40);
        check(model_shares == 1, $sformatf("%0d shares in the first period at N = 0, not 1", model_shares));

        check(windows > 0, "no share window closed");
        $display("sequencer_tb: %0d share windows followed edge by edge", windows);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
