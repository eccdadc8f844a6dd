// SOAVE-STIM real-number model

`timescale 1ns / 1ps

module soave_stim_model (
    input  logic        clk,
    input  logic        pd,
    input  logic [13:0] n,
    input  logic [3:0]  code,
    output real         out,
    output logic        driven
);

    localparam real NON_OVERLAP = 5.0;
    localparam int CELLS = 64;

    // Parameters from the block simulations
    real weight [1:CELLS];
    real vg_capacitance;
    real feedback_capacitance;
    real gain;
    real v_low;
    real v_high;
    real offset;
    real alpha;
    real loop_injection;
    real drift;
    real dac_base;
    real dac_step;
    real hold_offset;
    bit  ready = 0;

    // Stop on a parameter file that does not name every value exactly once
    task automatic read_parameters();
        string path, line, name, extra;
        string names [$];
        bit seen [$];
        real values [$];
        real value;
        int file, got, found, line_number;

        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "soave_stim_model: +model_params=PATH is missing");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "soave_stim_model: cannot open %s", path);

        for (int i = 1; i <= CELLS; i++) names.push_back($sformatf("weight_%0d", i));
        names.push_back("vg_capacitance");
        names.push_back("feedback_capacitance");
        names.push_back("gain");
        names.push_back("v_low");
        names.push_back("v_high");
        names.push_back("offset");
        names.push_back("alpha");
        names.push_back("loop_injection");
        names.push_back("drift");
        names.push_back("dac_base");
        names.push_back("dac_step");
        names.push_back("hold_offset");
        foreach (names[i]) begin
            seen.push_back(0);
            values.push_back(0.0);
        end

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;

            // Cut the comment
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            end

            // Take one name and one number
            name = "";
            extra = "";
            got = $sscanf(line, "%s %f %s", name, value, extra);
            if (got <= 0 && name == "") continue;
            if (got != 2 || value != value)
                $fatal(1, "soave_stim_model: %s line %0d is not a name and a number: %s", path, line_number, line);

            // Look the name up
            found = -1;
            foreach (names[i]) if (names[i] == name) found = i;
            if (found < 0) $fatal(1, "soave_stim_model: %s line %0d names unknown parameter %s", path, line_number, name);
            if (seen[found]) $fatal(1, "soave_stim_model: %s line %0d sets %s a second time", path, line_number, name);
            seen[found] = 1;
            values[found] = value;
        end
        $fclose(file);

        foreach (names[i]) if (!seen[i]) $fatal(1, "soave_stim_model: %s does not set %s", path, names[i]);

        // Store the values in the order of their names
        for (int i = 1; i <= CELLS; i++) weight[i] = values[i - 1];
        vg_capacitance = values[CELLS];
        feedback_capacitance = values[CELLS + 1];
        gain = values[CELLS + 2];
        v_low = values[CELLS + 3];
        v_high = values[CELLS + 4];
        offset = values[CELLS + 5];
        alpha = values[CELLS + 6];
        loop_injection = values[CELLS + 7];
        drift = values[CELLS + 8];
        dac_base = values[CELLS + 9];
        dac_step = values[CELLS + 10];
        hold_offset = values[CELLS + 11];
        if (feedback_capacitance <= 0 || gain <= 0)
            $fatal(1, "soave_stim_model: %s needs a positive feedback_capacitance and gain", path);
    endtask

    initial begin
        read_parameters();
        ready = 1;
    end

    // Two-phase clock, stopped in power-down
    logic phi1, phi2;
    assign #(NON_OVERLAP, 0) phi1 = clk && !pd;
    assign #(NON_OVERLAP, 0) phi2 = !clk && !pd;

    // Reset synchronizer, always on
    logic sync_first, sync_second, rstb;
    always @(posedge clk or posedge pd) begin
        if (pd) {sync_second, sync_first} <= 2'b00;
        else {sync_second, sync_first} <= {sync_first, 1'b1};
    end

    // Delay the reset by 1 ps. A bench that holds PD high from time zero then
    // gives the sequencer's flops, already waiting, a falling edge of rstb.
    assign #0.001 rstb = sync_second && !pd;

    // Sequencer
    logic [64:1] sel;
    logic        park, drive, trk1, trk2, share, share_done;
    logic [3:0]  code_latched;

    sequencer sequencer_core (
        .phi1(phi1),
        .phi2(phi2),
        .rstb(rstb),
        .n_pin(n),
        .code_pin(code),
        .sel(sel),
        .park(park),
        .drive(drive),
        .trk1(trk1),
        .trk2(trk2),
        .share(share),
        .trk1_late(),
        .trk2_late(),
        .share_late(),
        .share_done(share_done),
        .code(code_latched)
    );

    // Leave trk1_late, trk2_late and share_late open. They only time
    // dc_loop's OUT-side switches and the share against the samples, which
    // stay on the phi2 edges of trk1 and trk2. The circuit dumps as CT
    // returns to VG at the phi2 edge where share_done falls, a clock after
    // share falls, and the model dumps on that edge too.

    assign driven = drive && !pd;

    // Reference levels
    function automatic real top_plate(input logic bit_value);
        return (bit_value === 1'b1) ? v_high : v_low;
    endfunction

    function automatic real vdacq(input logic [3:0] code_value);
        return dac_base + dac_step * code_value;
    endfunction

    // Capacitance on VG and the output step per unit of top-plate charge
    function automatic real total_capacitance();
        real total = feedback_capacitance + vg_capacitance;
        for (int i = 1; i <= CELLS; i++) total += weight[i];
        return total;
    endfunction

    function automatic real step_per_charge();
        return 1.0 / (feedback_capacitance + total_capacitance() / gain);
    endfunction

    // Analog state
    real         vp = 0.0;
    real         sample_crest = 0.0;
    real         sample_trough = 0.0;
    real         sample_mean = 0.0;
    real         last_moment = 0.0;
    bit          holding = 0;
    int          index = 0;
    logic [64:1] sel_before = '0;
    logic [3:0]  code_before = 'x;
    logic        trk1_before = 0, trk2_before = 0, share_before = 0, share_done_before = 0;

    initial out = 0.0;

    // Update OUT at every event that moves charge or a switch. While OUT is
    // undriven it keeps its last driven value (0 V before the first drive).
    always @(clk or pd or sel or park or drive or code_latched or trk1 or trk2 or share or share_done) begin
        if (ready) begin
            real dq_top, vp_new;

            // Ramp OUT by the drift over the hold since the last event
            if (holding) out += drift * ($realtime - last_moment) * 1e-9;
            last_moment = $realtime;
            holding = driven === 1'b1 && park === 1'b0;

            // Move OUT by the top-plate charge of a sel change, dOUT = -dQtop / (CF + Ctotal / gain)
            if (sel !== sel_before) begin
                dq_top = 0.0;
                for (int i = 1; i <= CELLS; i++)
                    if (sel[i] !== sel_before[i]) dq_top += weight[i] * (top_plate(sel[i]) - top_plate(sel_before[i]));
                if (holding) out -= dq_top * step_per_charge();
                sel_before = sel;
                index = 0;
                for (int i = 1; i <= CELLS; i++) index += (sel[i] === 1'b1);
            end

            // Move VP with the latched CODE. In hold the charge on VG makes
            // OUT move by Ctotal / (CF + Ctotal / gain) times the step.
            if (code_latched !== code_before) begin
                vp_new = vdacq(code_latched) + offset;
                if (holding) out += total_capacitance() * (vp_new - vp) * step_per_charge();
                vp = vp_new;
                code_before = code_latched;
            end

            // Follow VP in park, unity gain through the park switch
            if (driven === 1'b1 && park === 1'b1) out = vp;

            // Hold the crest sample in CU1 and the trough sample in CU2
            if (trk1_before === 1'b1 && trk1 === 1'b0) sample_crest = out;
            if (trk2_before === 1'b1 && trk2 === 1'b0) sample_trough = out;

            // Take the mean of both samples at share
            if (share_before !== 1'b1 && share === 1'b1) sample_mean = (sample_crest + sample_trough) / 2.0;

            // Dump CT into VG as share_done ends. CT took VG's level in hold,
            // which sits hold_offset above VDACQ where park holds VG offset
            // above it, since the park boost moves the OTA's offset.
            if (share_done_before === 1'b1 && share_done === 1'b0 && holding)
                out += -alpha * (sample_mean - (vp - offset + hold_offset)) + loop_injection;

            trk1_before = trk1;
            trk2_before = trk2;
            share_before = share;
            share_done_before = share_done;
        end
    end

endmodule
