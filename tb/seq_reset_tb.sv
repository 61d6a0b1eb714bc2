`timescale 1ns / 10ps
// seq_reset_tb: reset test of the sequencer (Icarus, iverilog -g2012). Three copies of rtl/seq.sv,
// each from Icarus's unknown start (every flop and latch X), take rst_n low after time 0 (an
// edge, so that the asynchronous clears run) with the clock stopped low, stopped high, or running
// at 20 MHz; every input is known. Once rst_n has fallen, each output is sampled every 1 ns and
// at each of its changes, through the reset, its release (clock still stopped for the first two),
// the clock starting, a whole wake (awake 20 ns after pwr), en falling and the clock gating off.
// Each sample with an X or Z on pwr, fast, hit or ready counts one unknown (the first few are
// printed). Prints "unknowns = N" and exits non-zero when N > 0.
module seq_reset_tb;
    localparam real T = 50.0;  // 20 MHz

    int unknowns = 0;

    // one copy of the sequencer with its own clock mode: 0 stopped low, 1 stopped high, 2 running
    // until the release of reset (all three run from the release on)
    genvar m;
    for (m = 0; m < 3; m++) begin : c
        logic clk, rst_n = 1'b1, en = 1'b0, hit_raw = 1'b0, awake = 1'b0;
        logic run = (m == 2);
        logic pwr, fast, hit, ready;
        bit armed_x = 1'b0;

        seq dut (.*);

        initial clk = (m == 1);
        always #(T / 2) if (run) clk = ~clk;

        // the analog side: awake 20 ns after pwr
        always @(pwr) awake <= #20 (pwr === 1'b1);

        task automatic sample(input string when);
            // (^v) === 1'bx, not $isunknown: Icarus 13 gave $isunknown true on known outputs here
            if (armed_x && (^{pwr, fast, hit, ready}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("seq_reset_tb: clock %s: unknown output pwr fast hit ready = %b%b%b%b at %0.2f ns (%s)",
                             m == 0 ? "stopped low" : m == 1 ? "stopped high" : "running",
                             pwr, fast, hit, ready, $realtime, when);
            end
        endtask

        always #1 sample("sampled");
        always @(pwr or fast or hit or ready) #0.01 sample("changed");

        initial begin
            en = 1'b1;  // asleep-to-awake request pending through the reset: must not matter
            hit_raw = 1'b1;
            #0.5;
            rst_n = 1'b0;
            #0.01;
            armed_x = 1'b1;
            sample("rst_n fell");
            #400;
            en = 1'b0;
            hit_raw = 1'b0;
            #100;
            rst_n = 1'b1;  // released with the clock still stopped (modes 0 and 1)
            #300;
            run = 1'b1;  // the clock starts
            #(10 * T);
            en = 1'b1;  // a whole wake
            #3000;
            if (ready !== 1'b1) begin
                unknowns++;
                $display("seq_reset_tb: mode %0d: ready not up 3 us after en (%b)", m, ready);
            end
            hit_raw = 1'b1;
            #10;
            hit_raw = 1'b0;
            #200;
            en = 1'b0;
            #(10 * T);
            if ({pwr, fast, hit, ready} !== 4'b0) begin
                unknowns++;
                $display("seq_reset_tb: mode %0d: outputs %b%b%b%b, not 0, asleep after the wake", m, pwr, fast, hit, ready);
            end
        end
    end

    initial begin
        #6000;
        $display("unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "seq_reset_tb: %0d unknown samples", unknowns);
        $finish;
    end
endmodule
