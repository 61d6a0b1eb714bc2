# model: design notes (the channel's Verilog-A model and its bench)

`model/clupix.va` is a continuous-time model of the analog top (`clupix_afe`, same ports) for
OpenVAF; `scripts/model_bench.py` is the command bench `model` that gives it its parameters from
block runs at the corner in hand and judges it against the channel's own 1-PE transient
(`model.peak_error_pct`, locked row model_peak, at most 10 %). Runs are ngspice runs through
`signoff sim` with the rgc core extracted from its layout (capacitance only) and every other
block from its schematic; figures of record are in `doc/runs.rst`.

## The model

| state | equation | parameters, from |
|---|---|---|
| input | i = (V(in) - V_in0) / R_in | V_in0, R_in: rgc run (op; Re of v(in)/i_rgc at 1 MHz) |
| front end | tau_t dv_t/dt + v_t = Z_T i | Z_T, tau_t: rgc run (v(tia_out)/i_rgc at 1 MHz, its -3 dB point) |
| gain stage | tau_g dv_g/dt + v_g = S lim(A v_t / S), lim(u) = tanh(\|u\|^n)^(1/n) sgn(u) | A, tau_g: gain run (AC at 1 MHz, -3 dB); S, n: fitted to its 1 to 200 PE steps; the baseline AVDD - dV_gout from its op |
| comparator | d = (1 + tanh((V(gout) - V(vth) - V_off - h) / v_s)) / 2 | V_off, v_s: disc run (DC sweep: 50 % crossing, 10-90 % span / 2 atanh 0.8) |
| hysteresis | tau_h dh/dt + h = -H d | H: disc run (rising minus falling trip, transient at 20 mV/us); tau_h 2 ns |
| hold-off | tau_h dl/dt + l = d; q follows l up with tau_h, down with tau_ho; the rising trip rises by H_o pos(q - l) | H_o, tau_ho: disc run (from out's fall to its next rise at 5 and 15 mV of overdrive, less the delay at 10 mV): tau_ho = (t5 - t15) / ln 3, H_o = 5 mV e^(t5/tau_ho) |
| wake-up | tau_w dw/dt + w = p(pwr) | tau_w: wake run (pwr_a's edge to 63 % of gout's way from sleep to awake) |

gout = AVDD - w (dV_gout - v_g), hit_raw = DVDD d w, awake = DVDD p, each output through 1 k.
gout is the model's internal node, which ngspice names `INSTANCE#gout` (`v(nx1#gout)`); no
port is needed. The rgc run measures the rgc loaded by the gain stage and the disc, with a
zero-volt probe between `in` and the rgc, so Z_T, R_in and tau_t are the block's own and the
100 pF detector, which the model's input sees through R_in, is not counted twice. The gain
and wake runs hold tia_out and tia_ref at the rgc run's levels from voltage sources, so the
rgc's output pole is not counted twice either.

## Design failures, with cause and fix

1. **A plain tanh limit could not follow the gain stage.** The stage is linear to 50 PE (0.45 %
   compression, tt) and then clips where gout reaches the PMOS sources' headroom below AVDD
   (1.34 V at tt, against 2.8 V from the tail's current limit alone): a tanh with S
   at the clipping level (1.34 V) gave 0.835 V for the 0.973 V step of 50 PE (14 % low); one
   fitted at 50 PE (S = 8.4 V) gave 1.96 V for the 1.29 V step of 100 PE. Fix: lim(u) =
   tanh(|u|^n)^(1/n), n = 1 being the tanh; S and n are fitted to the steps (tt: S = 1.318 V,
   n = 3.5), written as u g(x)^(1/n) with g(x) = tanh(x)/x so that its derivative stays finite
   through u = 0.
2. **The gain at DC is not the signal's.** The baseline servo (unity gain about 7 kHz) nulls a
   DC input, so A comes from the AC transfer at 1 MHz and the limit from 100 ns steps, never
   from a DC transfer.
3. **The disc's DC edge is sharper than the solver resolved.** At reltol 1e-4 gout moved in
   1 uV grains through the sweep and the 10-90 % span read 0 at slow_cold (v_s = 0, refused by
   the bench: model_peak not measured there) and 1 uV elsewhere. Fix: the DC sweeps run at
   reltol 1e-7, vntol 1e-10 (after the transient, which keeps the header's tolerances); out then
   jumps from 9 % to 90 % within one 0.25 uV step at slow_cold, so the step bounds the width
   and v_s = max(span, step) / 2.197 (0.11 to 0.46 uV; the comparator is ideal at any such
   width).
4. **The fine DC sweep missed the edge.** A coarse step of 50 uV put the interpolated trip up to
   50 uV from the edge, outside a window of 20 uV either side. Fix: 20 uV coarse steps and a
   window of 25 uV either side.
5. **Block figures echoed with four digits** (`$&` prints about four significant digits): the
   disc's trips are printed in uV and its span in nV.
6. **The model deck had no supplies.** It first ran without the corner header, so `{vdd}` was
   undefined ("Cannot compute substitute"). Fix: the header is included (models unused).
7. **A broken block was refused as a garbled one.** Under the fault rd_half_length the gain
   stage saturates (A = 0.33 at tt) and the first ranges (A from 0.5) stopped the bench. The
   ranges now hold only signs and magnitudes no block of this channel can reach, so the model
   follows a broken block, as it must to move with a circuit fault.
8. **The model counted a pulse's tail twice.** With noise sized from .noise (threshold scan,
   make model-thr, tt) the 0.5 PE run gave 31 hits for 30 pulses, the extra one 113 ns after a
   2 PE pulse: after the release the tail and the noise crossed the threshold again, where the
   disc's one-shot hold-off (MHO, about 150 ns) keeps the channel quiet. Fix: the hold-off as a
   continuous state (the table above), its height and decay fitted to the disc run's second
   trips. 30 / 20 / 10 hits at 0.5 / 1.5 / 2.5 PE then.
9. **The first hold-off switched the comparator back during each rise** (114 / 60 / 30 hits):
   it raised the trip by H_o q (1 - l), and on the way up q lags l, so the product reached a
   quarter of H_o (about 50 mV) mid-edge. Fix: H_o pos(q - l), zero while q lags.

10. **The channel's reference run had drifted from pe.** The bench judged the model against a
    copy of the pe deck (benches/model/chan.sp); when pe took rshunt 1e12 at -40 C (the R_D
    fault's slow_cold operating point), the copy did not, and the two benches' 1-PE peaks at
    slow_cold parted (21.43 against 21.439 mV). Fix: the bench runs benches/pe.sp itself and
    reads its peak_mv; the copy is gone. Run /tmp/lead7/m4 (signoff sim model, four corners,
    extracted core): peak_error_pct 2.137 / 1.758 / 1.898 / 2.423 %, the channel's peaks equal
    to pe's (19.374 / 21.439 / 20.71 / 17.539 mV); 321 CPU s for the four corners.

## Attempts on model_peak

1. **Tight tolerances for the disc's DC sweeps** (failure 3 above). Cause: the first run at
   the four corners (`signoff sim ... model --corner tt,slow_cold,slow_hot,fast_hot -j 2`,
   /tmp/model/m4, extracted core) met the row at tt, slow_hot and fast_hot (2.14 / 1.90 /
   2.42 %) and gave no figure at slow_cold, where the disc run's 10-90 % span read 0. Changed:
   benches/model/disc.sp sweeps at reltol 1e-7, vntol 1e-10; the script takes the sweep's step
   as the width where the edge is sharper. Judged by the same command, /tmp/model/m5, extracted
   core: 2.137 / 1.713 / 1.898 / 2.423 % at tt / slow_cold / slow_hot / fast_hot. Kept; the row
   passes (the same figures after the hold-off came in, /tmp/model/m7).

## The planted fault rd_half_length

`tests/faults/rd_half_length.patch`: the main stage's R_D (XRDa, XRDb) drawn at 19.2u in
place of 38.4u in `ip/rgc.spice` and `layout/rgc.py`; `[[fault]]` in `signoff/clupix.toml`
must fail spec:peak_1pe. R_D is then about 1.26 k, Z_T halves (1.256 k at tt, model bench's
rgc run) and tia_out rests 0.60 V above tia_ref (2.692 against 2.092 V), which saturates the
gain stage (gout 80 mV below AVDD, A = 0.33). The fault's run fails peak_1pe (1.12 to
1.29 mV; slow_cold had no value until pe took rshunt 1e12 at -40 C, `doc/notes/benches.md`
item 25). The model follows it, since its parameters come from the faulted blocks: its peak
falls with the channel's, and model.peak_error_pct reads 5.7 / 6.0 / 12.1 % at tt / slow_hot /
fast_hot (the model's one-pole gain stage near its limit at fast_hot; slow_cold's channel
operating point failed). Figures and runs: `doc/runs.rst`.

## CPU time

The model bench takes about 90 CPU seconds a corner (367 s for the four corners, two at a
time, 187 s of wall time; /tmp/model/m7, with the disc's hold-off steps), by the decks' log
times: the channel (then a copy of pe without its .noise; now pe itself) 23 to 29 s, disc 22 to 29 s, gain 17 to 31 s, wake 9 to 11 s, rgc 6 to 10 s, the
model about 1 s.
