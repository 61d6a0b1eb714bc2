`timescale 1ns / 1ps
// seq_tb: self-checking Icarus bench of the sequencer (iverilog -g2012).
// Sequences: reset; asleep with the clock running at the pin (no gated edge, no flop moving);
// wake with en rising while the clock is stopped at its gate (en in the clk-high and the clk-low
// phase); awake arriving late; hit_raw high across the WAKE_CYCLES point; hit_raw stuck high
// through the whole wake-up, and high from before the WAKE_CYCLES point until past the limit;
// hit_raw rising just before ready; en dropping (ready falls, pwr one cycle later, clock stops);
// an en glitch asleep; awake lost while awake; rst_n mid-wake.
// The analog side is a delay from pwr to awake. Ends with "seq_tb: N passed, M failed" and
// exits non-zero on a failure. With GATES defined it runs the routed netlist (kit cell models).
module seq_tb;
    localparam int FAST = 21, WAKE = 34, LIMIT = 52;  // the RTL's defaults
    localparam real T = 50.0;  // 20 MHz

    logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, hit_raw = 1'b0, awake = 1'b0;
    logic pwr, fast, hit, ready;

`ifdef GATES
    // the routed netlist (flow/seq_flow.sh): built with the RTL's default counts, its count's bits
    // separate nets
    seq dut (.*);
    wire [5:0] dut_cnt = {dut.\cnt[5] , dut.\cnt[4] , dut.\cnt[3] , dut.\cnt[2] , dut.\cnt[1] , dut.\cnt[0] };
`else
    seq #(.FAST_CYCLES(FAST), .WAKE_CYCLES(WAKE), .LIMIT_CYCLES(LIMIT)) dut (.*);
    wire [$bits(dut.cnt)-1:0] dut_cnt = dut.cnt;
`endif

    always #(T / 2) clk = ~clk;

    // analog side: awake follows pwr after 20 ns; hold_awake keeps it low (AVDD missing)
    real aw_delay = 20.0;
    bit hold_awake = 1'b0;
    always @(pwr or hold_awake) begin
        if (!pwr || hold_awake) awake <= #(aw_delay) 1'b0;
        else awake <= #(aw_delay) 1'b1;
    end

    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // edge times
    realtime t_en, t_pwr_r, t_pwr_f, t_fast_r, t_fast_f, t_ready_r, t_ready_f, t_aw_r;
    always @(posedge en) t_en = $realtime;
    always @(posedge pwr) t_pwr_r = $realtime;
    always @(negedge pwr) t_pwr_f = $realtime;
    always @(posedge fast) t_fast_r = $realtime;
    always @(negedge fast) t_fast_f = $realtime;
    always @(posedge ready) t_ready_r = $realtime;
    always @(negedge ready) t_ready_f = $realtime;
    always @(posedge awake) t_aw_r = $realtime;

    // activity of the gated clock and of every flop while asleep
    int gclk_edges = 0, flop_moves = 0;
    always @(posedge dut.gclk) gclk_edges++;
    always @(dut.en_m or dut.aw_m or dut.hr_m or dut_cnt or dut.g) flop_moves++;

    // no unknown output once reset has been applied
    bit watch_x = 1'b0;
    always @(pwr or fast or hit or ready or clk)
        if (watch_x && (^{pwr, fast, hit, ready}) === 1'bx) check(0, $sformatf("unknown output %b%b%b%b", pwr, fast, hit, ready));

    // every rising edge of hit is counted, and the time of the last one kept
    realtime t_hit_r;
    always @(posedge hit) t_hit_r = $realtime;
    int hits = 0;
    always @(posedge hit) hits++;

    task automatic at_phase(input real after_rise);  // wait for a clk rising edge, then after_rise ns
        @(posedge clk);
        #(after_rise);
    endtask

    task automatic sleep_quiet(input string what);  // 1 us asleep: nothing may move
        int g0, f0;
        g0 = gclk_edges;
        f0 = flop_moves;
        #1000;
        check(gclk_edges == g0, {what, ": gated clock toggles asleep"});
        check(flop_moves == f0, {what, ": a flop or the gate latch moves asleep"});
        check({pwr, fast, hit, ready} == 4'b0, {what, ": outputs not all 0 asleep"});
    endtask

    task automatic wait_ready(input real limit_ns, input string what);
        fork
            begin
                wait (ready === 1'b1);
            end
            begin
                #(limit_ns);
            end
        join_any
        disable fork;
        check(ready === 1'b1, {what, ": ready never rose"});
    endtask

    task automatic check_wake(input string what);  // timing of one wake from t_en
        check(t_pwr_r > t_en && t_pwr_r - t_en <= 3 * T + 1, $sformatf("%s: en -> pwr %0.1f ns (max 150)", what, t_pwr_r - t_en));
        check(t_fast_r == t_pwr_r, {what, ": fast did not rise with pwr"});
        check(t_fast_f - t_aw_r > (FAST + 1) * T && t_fast_f - t_aw_r <= (FAST + 2) * T + 1,
              $sformatf("%s: awake -> fast fall %0.1f ns", what, t_fast_f - t_aw_r));
        check(t_ready_r - t_aw_r >= 1700.0, $sformatf("%s: awake -> ready %0.1f ns (min 1700)", what, t_ready_r - t_aw_r));
    endtask

    task automatic drop_en(input string what);
        int g0;
        at_phase(12.0);
        en = 1'b0;
        wait (ready === 1'b0);
        wait (pwr === 1'b0);
        #0.01;  // let the edge-time monitors run first
        check(t_pwr_f - t_ready_f > T - 1 && t_pwr_f - t_ready_f < T + 1, $sformatf("%s: ready -> pwr fall %0.1f ns (T)", what, t_pwr_f - t_ready_f));
        #(3 * T);
        g0 = gclk_edges;
        check(dut.g === 1'b0, {what, ": gate still open 3 cycles after pwr fell"});
        check({dut.en_m, dut.en_s, dut.aw_m, dut.aw_s, dut.hr_m, dut.hr_s} === 6'b0, {what, ": synchronisers not in reset"});
        sleep_quiet({what, " (after)"});
    endtask

    realtime t_drop, t_hr_f, d_ready, t_hr_r;
    int h0;

    initial begin
        // ---- reset, with every input high (rst_n falls after time 0, so that its edge is seen) ----
        $timeformat(-9, 1, " ns", 10);
        en = 1'b1;
        hit_raw = 1'b1;
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check({pwr, fast, hit, ready} === 4'b0, "rst_n low: outputs not 0");
        watch_x = 1'b1;
        #500;
        check({pwr, fast, hit, ready} === 4'b0, "rst_n low with en high: outputs not 0");
        en = 1'b0;
        hit_raw = 1'b0;
        #300;
        at_phase(20.0);
        rst_n = 1'b1;
        #200;
        sleep_quiet("asleep after reset");

        // ---- wake: en rises in the clk-high phase with the gate closed ----
        at_phase(10.0);
        en = 1'b1;
        wait_ready(3000, "wake 1");
        check(t_ready_r - t_en <= 2000.0, $sformatf("wake 1: en -> ready %0.1f ns (max 2000)", t_ready_r - t_en));
        check_wake("wake 1");
        d_ready = t_ready_r - t_en;
        $display("seq_tb: wake 1: en->pwr %0.1f ns, awake->fast fall %0.1f ns, en->ready %0.1f ns, awake->ready %0.1f ns",
                 t_pwr_r - t_en, t_fast_f - t_aw_r, t_ready_r - t_en, t_ready_r - t_aw_r);
        // hit follows hit_raw with no clock once ready
        #300;
        hit_raw = 1'b1;
        #0.001;
        check(hit === 1'b1, "hit does not follow hit_raw combinationally");
        #7;
        hit_raw = 1'b0;
        #0.001;
        check(hit === 1'b0, "hit does not fall with hit_raw");
        #300;

        // ---- en drops ----
        drop_en("sleep 1");

        // ---- wake: en rises in the clk-low phase; awake arrives 5 us late (AVDD missing) ----
        hold_awake = 1'b1;
        at_phase(35.0);
        en = 1'b1;
        #5000;
        check(pwr === 1'b1 && fast === 1'b1 && ready === 1'b0, "late awake: pwr/fast/ready not 1/1/0 while awake is missing");
        check(dut_cnt == 0, "late awake: counts started without awake");
        hold_awake = 1'b0;
        wait_ready(2500, "late awake");
        check_wake("late awake");
        check(t_ready_r - t_aw_r <= (WAKE + 2) * T + 1, $sformatf("late awake: awake -> ready %0.1f ns (max %0.0f)", t_ready_r - t_aw_r, (WAKE + 2) * T));
        $display("seq_tb: late awake: en->pwr %0.1f ns, awake->ready %0.1f ns", t_pwr_r - t_en, t_ready_r - t_aw_r);
        #500;

        // ---- awake lost while awake: ready drops, fast back, counts restart ----
        hold_awake = 1'b1;
        #(4 * T);
        check(ready === 1'b0 && fast === 1'b1 && pwr === 1'b1, "awake lost: ready/fast/pwr not 0/1/1");
        hold_awake = 1'b0;
        wait_ready(2500, "awake back");
        check(t_ready_r - t_aw_r >= 1700.0, $sformatf("awake back: awake -> ready %0.1f ns", t_ready_r - t_aw_r));
        #300;
        drop_en("sleep 2");

        // ---- wake with hit_raw high across the WAKE_CYCLES point ----
        at_phase(10.0);
        en = 1'b1;
        h0 = hits;
        #1500;
        hit_raw = 1'b1;
        #800;  // 2.3 us after en: past the point where ready would rise
        check(ready === 1'b0, "hit_raw high: ready rose under a pulse");
        at_phase(5.0);
        hit_raw = 1'b0;
        t_hr_f = $realtime;
        wait_ready(500, "after hit_raw fell");
        check(t_ready_r - t_hr_f > 2 * T && t_ready_r - t_hr_f <= 3 * T + 1,
              $sformatf("ready %0.1f ns after hit_raw fell (2T..3T)", t_ready_r - t_hr_f));
        check(hits == h0, "a hit was made by ready rising under hit_raw");
        #300;

        drop_en("sleep 3");

        // ---- hit_raw stuck high from before en: ready rises on the limit, no hit until it falls ----
        hit_raw = 1'b1;
        at_phase(10.0);
        en = 1'b1;
        h0 = hits;
        wait_ready(3200, "hit_raw stuck high");
        check(t_ready_r - t_en <= 3000.0, $sformatf("hit_raw stuck high: en -> ready %0.1f ns (max 3000)", t_ready_r - t_en));
        check(t_ready_r - t_en > (LIMIT + 3) * T, $sformatf("hit_raw stuck high: ready %0.1f ns after en, before the limit", t_ready_r - t_en));
        $display("seq_tb: hit_raw stuck high: en->ready %0.1f ns", t_ready_r - t_en);
        #500;
        check(hit === 1'b0 && hits == h0, "hit_raw stuck high: hit rose while hit_raw never fell");
        hit_raw = 1'b0;
        #0.001;
        check(hit === 1'b0, "hit_raw stuck high: hit high after hit_raw fell");
        #100;
        hit_raw = 1'b1;
        #0.001;
        check(hit === 1'b1, "hit_raw stuck high: hit does not follow the next pulse");
        check(hits == h0 + 1, "hit_raw stuck high: not one hit for the next pulse");
        #7;
        hit_raw = 1'b0;
        #300;
        drop_en("sleep 4");

        // ---- hit_raw high from before the WAKE_CYCLES point until past the limit, then low ----
        at_phase(10.0);
        en = 1'b1;
        h0 = hits;
        #1500;
        hit_raw = 1'b1;
        wait_ready(1700, "hit_raw high past the limit");
        check(t_ready_r - t_en <= 3000.0, $sformatf("hit_raw high past the limit: en -> ready %0.1f ns (max 3000)", t_ready_r - t_en));
        #400;
        check(hits == h0, "hit_raw high past the limit: a hit timed by ready");
        at_phase(5.0);
        hit_raw = 1'b0;
        #200;
        t_hr_r = $realtime;
        hit_raw = 1'b1;
        #0.001;
        check(hits == h0 + 1 && t_hit_r == t_hr_r, "hit_raw high past the limit: the next pulse gives no hit on its own edge");
        #7;
        hit_raw = 1'b0;
        #300;
        drop_en("sleep 5");

        // ---- hit_raw rising 20 ns before the edge that raises ready (still low at the
        //      synchroniser's last sample): ready rises, and that pulse gives no hit ----
        at_phase(10.0);
        en = 1'b1;
        h0 = hits;
        #(d_ready - 20.0);
        check(ready === 1'b0, "late pulse: ready already up before its expected edge");
        hit_raw = 1'b1;
        wait_ready(200, "late pulse");
        #100;
        check(hits == h0, "late pulse: a hit timed by ready");
        hit_raw = 1'b0;
        #100;
        t_hr_r = $realtime;
        hit_raw = 1'b1;
        #0.001;
        check(hits == h0 + 1 && t_hit_r == t_hr_r, "late pulse: the next pulse gives no hit on its own edge");
        #7;
        hit_raw = 1'b0;
        #300;
        drop_en("sleep 6");

        // ---- an en glitch of 10 ns in the clk-low phase asleep does not wake ----
        at_phase(30.0);
        en = 1'b1;
        #10;
        en = 1'b0;
        #(4 * T);
        check(pwr === 1'b0, "en glitch asleep woke the channel");
        sleep_quiet("after en glitch");

        // ---- rst_n during the wake: all outputs 0 at once, then a fresh wake ----
        at_phase(10.0);
        en = 1'b1;
        #600;
        check(pwr === 1'b1 && fast === 1'b1, "before reset: pwr/fast not up");
        #3;
        rst_n = 1'b0;
        #0.001;
        check({pwr, fast, hit, ready} === 4'b0, "rst_n mid-wake: outputs not 0 at once");
        #200;
        check({pwr, fast, hit, ready} === 4'b0 && dut.g === 1'b0, "rst_n held: outputs or gate not 0");
        at_phase(30.0);
        rst_n = 1'b1;
        t_en = $realtime;  // the wake restarts from the release of reset
        wait_ready(3000, "after reset");
        check(t_ready_r - t_en <= 2000.0, $sformatf("after reset: release -> ready %0.1f ns", t_ready_r - t_en));
        check_wake("after reset");
        #200;
        drop_en("sleep 7");

        $display("seq_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL: time-out");
        $display("seq_tb: %0d passed, %0d failed", passed, failed + 1);
        $fatal(1);
    end
endmodule
