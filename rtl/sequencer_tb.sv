// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

    logic        phi1 = 0, phi2 = 0, rstb = 1;
    logic [13:0] n_pin = 14'd1;
    logic [3:0]  code_pin = 4'd7;
    logic [64:1] sel;
    logic        park, drive, trk1, trk2, share;
    logic [3:0]  code;

    int failures = 0;
    int unknown = 0;
    int clocks = 0;

    sequencer dut (.*);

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

    function automatic bit thermometer(input logic [64:1] bits);
        for (int i = 2; i <= 64; i++) if (bits[i] && !bits[i-1]) return 0;
        return 1;
    endfunction

    task automatic count_unknown(input string when);
        if ((^{sel, park, drive, trk1, trk2, share, code}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN output %s at clock %0d: sel %h park %b drive %b trk %b%b share %b code %b", when, clocks, sel, park, drive, trk1, trk2, share, code);
        end
    endtask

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
        #100 rstb = 1;

        // Hold OUT undriven while the bias and VDACQ settle
        while (!drive && settled < 100) begin
            check(park, "no park while OUT is undriven");
            check(ones(sel) == 0, "the array moved while OUT is undriven");
            if (settled >= 2) check(trk1 && trk2, "the CUs do not track OUT while OUT is undriven");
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
                check(trk1 == ((p >= 96 && tracked == 1) || (p == 0 && c < steps - 1)),
                      $sformatf("trk1 is %0b at p = %0d, clock %0d of the step", trk1, p, c));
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

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
