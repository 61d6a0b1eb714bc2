`timescale 1ns / 10ps
// seq: wake-up sequencer of the Clupix channel (DVDD domain, sg13g2 standard cells).
// The timescale is for Icarus inside ngspice (d_cosim, ivlng): its precision is the shim's tick,
// and the shim reports "Error: time reversal" when ngspice rejects a step that took the Verilog
// side more than one tick ahead; with 1 ps ticks that happened at most output edges (by 2 to 8 ps).
//
// Sequence, on the gated clock gclk (edges E1, E2, ... after en rises):
//   en rises (asynchronously)  -> the gate opens in the next clk-low phase; E1 is the first clk
//                                 rising edge after that (0 to 1 clk period after en)
//   E2: en_s = 1 (two-flop synchroniser); E3: pwr = 1, fast = 1
//   awake rises (pwr_a back through lsdn, some ns after pwr); Ea = first edge after it,
//   Ea+1: aw_s = 1; Ea+1+k: cnt = k; fast = 0 at cnt = FAST_CYCLES; ready = 1 at the first edge
//   from cnt = WAKE_CYCLES on where the synchronised hit_raw is low, and at cnt = LIMIT_CYCLES
//   in any case (a discriminator held high must not stall the wake-up).
//   hit = hit_raw & armed: armed is a latch, cleared while ready = 0, set while ready = 1 and
//   hit_raw = 0. A pulse that is high when ready rises gives no hit; the next one does, with its
//   own leading edge (no hit is timed by ready or by the clock).
//   en falls -> en_s = 0 two edges later: ready = 0, fast = 0; pwr = 0 one edge after that;
//   then nothing requests the clock, the synchronisers go back into reset and the gate closes.
//   awake falling while en is high restarts the counts (ready = 0, fast = 1): the analog side has
//   lost its bias and must settle again.
//
// Default counts, clock 20 MHz (T = 50 ns), awake some ns after pwr (so Ea = E4):
//   awake -> ready = (WAKE_CYCLES + 1) T + (0 .. T]   = 1.75 .. 1.80 us for 34: >= the 1.7 us the
//                                                        analog side needs after awake
//   en -> ready   = (0 .. T] + (WAKE_CYCLES + 4) T    = 1.90 .. 1.95 us for 34: <= 2.0 us
//   (one more T where a synchroniser flop resolves late; 35 would reach 2.0 us at the start of that
//   range, so 34 is the largest count that keeps 50 ns of margin.)
//   en -> ready, hit_raw high throughout = (0 .. T] + (LIMIT_CYCLES + 4) T = 2.80 .. 2.85 us for
//   52, 2.90 us with a late synchroniser: within 3 us of en whatever hit_raw does.
//   awake -> fast = 0 = (FAST_CYCLES + 1) T + (0 .. T] = 1.10 .. 1.15 us for 21: the filter
//   resistors stay shorted until the bias lines and the gain stage have reached their awake
//   levels (a 1.1 to 1.2 us fast phase from pwr; the wake-up block bench settles gout within
//   1 mV 1.18 to 1.36 us after pwr over the four corners), and the charge the switches leave on
//   the lines when they open is cancelled by their dummies.
//
// Clock gate. Asleep the clock keeps running at the pin, and the power-down current of the DVDD
// side must stay near its leakage: the kit Liberty (fast, 1.32 V) gives a gated sg13g2_lgcp_1 or
// a latch about 0.018 to 0.025 pJ a clk cycle of internal energy, 0.3 to 0.4 uA at 20 MHz, by
// itself. So no clocked cell may see clk asleep. The gate is written here as a latch whose own
// enable is gated:
//   gclk = clk & g;  g is a latch of req = en | pwr, transparent while clk is low AND (req | g).
// Asleep req = g = 0, so the latch is opaque and clk reaches only one input of two simple gates
// (the AND of gclk and the NOR of the latch enable), whose outputs stay still: no internal node
// toggles. g changes only while clk is low, so gclk has no glitch (the same rule as an ICG); the
// term g in the enable keeps the latch transparent for the one clk-low phase that closes the gate
// after req falls. A rising en needs no clock: it makes the latch transparent at the next clk-low
// phase. Yosys maps the latch to sg13g2_dlhrq_1 and the gates to kit cells.
// Residual: en rising within the latch's setup window before a clk rising edge, while asleep, can
// leave g metastable for that edge (any ICG with an asynchronous enable shares this); the flops it
// clocks are the synchronisers' first stage and state that is still idle.
//
// Reset: rst_n low (asynchronous) clears every flop and both latches: all outputs 0.
module seq #(
    parameter int FAST_CYCLES = 21,  // gclk edges with awake seen until fast = 0 (1 .. WAKE_CYCLES-1)
    parameter int WAKE_CYCLES = 34,  // gclk edges with awake seen until ready may rise
    parameter int LIMIT_CYCLES = 52  // gclk edges with awake seen until ready rises in any case
) (
    input  logic clk,      // 20 MHz, free running
    input  logic rst_n,    // asynchronous reset, low active
    input  logic en,       // wake request, asynchronous
    input  logic hit_raw,  // discriminator through lsdn, asynchronous
    input  logic awake,    // pwr_a back through lsdn: the analog side's acknowledge, asynchronous
    output logic pwr,      // to lsup: analog blocks powered
    output logic fast,     // to lsup: filter resistors shorted (gear-shifted wake-up)
    output logic hit,      // hit_raw blanked until armed (combinational: keeps the leading edge)
    output logic ready     // wake-up done
);
    localparam int CW = $clog2(LIMIT_CYCLES + 1);

    // ---- clock gate ----
    logic req, gate_le, g, gclk;
    assign req     = en | pwr;
    assign gate_le = ~clk & (req | g);
    always_latch begin
        if (!rst_n) g <= 1'b0;
        else if (gate_le) g <= req;
    end
    assign gclk = clk & g;

    // ---- synchronisers, held in reset while nothing requests the clock ----
    logic sync_rst_n;
    assign sync_rst_n = rst_n & req;

    logic en_m, en_s, aw_m, aw_s, hr_m, hr_s;
    always_ff @(posedge gclk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            {en_m, en_s} <= 2'b00;
            {aw_m, aw_s} <= 2'b00;
            {hr_m, hr_s} <= 2'b00;
        end else begin
            {en_m, en_s} <= {en, en_m};
            {aw_m, aw_s} <= {awake, aw_m};
            {hr_m, hr_s} <= {hit_raw, hr_m};
        end
    end

    // ---- wake sequence ----
    logic [CW-1:0] cnt, cnt_next;
    logic pwr_q, fast_q, ready_q;
    assign cnt_next = (cnt == CW'(LIMIT_CYCLES)) ? cnt : cnt + 1'b1;  // saturates at LIMIT_CYCLES

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            cnt <= '0;
            pwr_q <= 1'b0;
            fast_q <= 1'b0;
            ready_q <= 1'b0;
        end else if (!en_s) begin
            // shut down: ready (and fast) now, pwr on the edge after ready has fallen
            cnt <= '0;
            fast_q <= 1'b0;
            ready_q <= 1'b0;
            pwr_q <= pwr_q & ready_q;
        end else begin
            pwr_q <= 1'b1;
            if (!aw_s) begin
                // the counts wait for awake (and restart if it is lost)
                cnt <= '0;
                fast_q <= 1'b1;
                ready_q <= 1'b0;
            end else begin
                cnt <= cnt_next;
                fast_q <= cnt_next < CW'(FAST_CYCLES);
                ready_q <= ready_q | (cnt_next >= CW'(WAKE_CYCLES) && !hr_s)
                                   | (cnt_next == CW'(LIMIT_CYCLES));
            end
        end
    end

    // ---- hit blanking: armed once hit_raw has been low with ready up ----
    // The latch's data is en_s, which is high whenever ready is (and falls an edge before it): a
    // constant 1 there let synthesis turn the reset into logic on the data and the enable, which
    // races when ready rises under a high hit_raw; with en_s it maps onto a latch with a reset.
    logic arm_rst_n, armed;
    assign arm_rst_n = rst_n & ready_q;
    always_latch begin
        if (!arm_rst_n) armed <= 1'b0;
        else if (!hit_raw) armed <= en_s;
    end

    assign pwr = pwr_q;
    assign fast = fast_q;
    assign ready = ready_q;
    assign hit = hit_raw & armed;
endmodule
