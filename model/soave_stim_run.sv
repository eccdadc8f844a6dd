// SOAVE-STIM model run

`timescale 1ns / 1ps

module soave_stim_run;

    localparam real CLOCK_PERIOD = 781.25;
    localparam real RELEASE = 2000.0;

    logic        clk = 0;
    logic        pd;
    logic [13:0] n;
    logic [3:0]  code;
    real         out;
    logic        driven;

    soave_stim_model model (.*);

    // Read an integer plusarg, or take its default
    function automatic int plusarg(input string name, input int fallback, input bit needed, input int low, input int high);
        string text, extra;
        int value;
        if (!$value$plusargs({name, "=%s"}, text)) begin
            if (needed) $fatal(1, "soave_stim_run: +%s= is missing", name);
            return fallback;
        end
        extra = "";
        if ($sscanf(text, "%d%s", value, extra) != 1 || value < low || value > high)
            $fatal(1, "soave_stim_run: +%s=%s is no integer from %0d to %0d", name, text, low, high);
        return value;
    endfunction

    // 1.28 MHz clock
    always #(CLOCK_PERIOD / 2) clk = !clk;

    initial begin
        string path;
        int file, clocks, every;

        n = 14'(plusarg("n", 1, 0, 0, 16383));
        code = 4'(plusarg("code", 7, 0, 0, 15));
        clocks = plusarg("clocks", 0, 1, 1, 1 << 30);
        every = plusarg("every", 1, 0, 1, 16383);
        if (!$value$plusargs("model_record=%s", path)) $fatal(1, "soave_stim_run: +model_record=PATH is missing");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "soave_stim_run: cannot write %s", path);

        // Write the state at the falling edge of every clock, or of every
        // clock of the given count, after the step. The line is written 1 ns
        // later, once the model has taken that edge, and before phi2 moves
        // the DC loop's switches. A count of N keeps long runs short.
        fork
            forever begin
                repeat (every) @(negedge clk);
                #1 $fdisplay(file, "%.3f %.9f %0d %0d %0d", $realtime - 1.0, out, driven, model.park, model.index);
            end
        join_none

        // Hold power-down, release it and run the clocks asked for
        pd = 1;
        #(RELEASE) pd = 0;
        #(clocks * CLOCK_PERIOD);
        $fclose(file);
        $display("soave_stim_run: N = %0d, CODE %0d, %0d clocks written to %s", n, code, clocks, path);
        $finish(0);
    end

endmodule
