// clupix: behavioural model of the Clupix analog top (clupix_afe), continuous time, no events.
//
//   input        i = (V(in) - V_in0) / R_in              the detector current, into `in`
//   front end    tau_t d(v_t)/dt + v_t = Z_T i             tia_out above its baseline
//   gain stage   tau_g d(v_g)/dt + v_g = S lim(A v_t / S)  gout above its baseline
//                lim(u) = sgn(u) tanh(|u|^n)^(1/n)        n = 1: tanh; larger n, a sharper knee
//   gout         = AVDD - w (AVDD - V_gout0) + w v_g      V_gout0 = AVDD - dV_gout (awake baseline)
//   comparator   d = (1 + tanh((V(gout) - V(vth) - V_off - h - r) / v_s)) / 2
//   hysteresis   tau_h dh/dt + h = -H d                  the falling trip lies H below the rising one
//   hold-off     tau_h dl/dt + l = d;  q follows l up with tau_h, down with tau_ho;
//                r = H_o pos(q - l) raises the rising trip after a hit, decaying with tau_ho
//                pos(x) = (x + sqrt(x^2 + e^2)) / 2, e = 1e-4: on the way up q lags l and r = 0
//   wake-up      tau_w dw/dt + w = p                     p = the pwr level (smooth), w the bias state
//   outputs      hit_raw = DVDD d w, awake = DVDD p       through R_out
//
// Parameters come from block runs at one corner (scripts/model_bench.py); the defaults are the
// typical values of the design.
//
// Internal nodes: tia (v_t), gout (absolute voltage), hy (h), dl (l), hq (q), wk (w). Each
// first-order state is a node driven by a 1 S conductance to its target, with tau as its
// capacitance; a bench reads gout as v(INSTANCE#gout).

`include "disciplines.vams"
`include "constants.vams"

module clupix(in, vth, iref, pwr, fast, hit_raw, awake, AVDD, AVSS, DVDD, DVSS);
    inout in, vth, iref, pwr, fast, hit_raw, awake, AVDD, AVSS, DVDD, DVSS;
    electrical in, vth, iref, pwr, fast, hit_raw, awake, AVDD, AVSS, DVDD, DVSS;
    electrical tia, gout, hy, dl, hq, wk;

    // input: R_in against the detector, about the awake level of `in` (above AVSS)
    parameter real r_in = 15 from (0:inf);          // ohm
    parameter real v_in0 = 0.7 from (0:inf);        // V
    // front end: transimpedance and its pole
    parameter real z_t = 2.5e3 from (0:inf);        // ohm
    parameter real tau_t = 5e-9 from (0:inf);       // s
    // gain stage: small-signal gain, pole, limit of the output swing, awake baseline below AVDD
    parameter real a_g = 3.4 from (0:inf);
    parameter real tau_g = 5e-9 from (0:inf);       // s
    parameter real swing = 2.8 from (0:inf);        // V
    parameter real sharp = 1 from [1:20];           // n of the limit
    parameter real dv_gout = 1.4 from (0:inf);      // V
    // comparator: width, rising-trip offset, hysteresis and the time constant of its state
    parameter real v_s = 0.5e-3 from (0:inf);       // V
    parameter real v_off = 0 from (-inf:inf);       // V
    parameter real hyst = 3e-3 from [0:inf);        // V
    parameter real tau_h = 2e-9 from (0:inf);       // s
    // re-trigger hold-off: its height at the falling edge and its decay
    parameter real h_ho = 0 from [0:inf);           // V
    parameter real tau_ho = 20e-9 from (0:inf);     // s
    // wake-up: time constant of the bias state
    parameter real tau_w = 0.3e-6 from (0:inf);     // s
    // pins: reference-current input, logic input threshold width, output resistance, supply
    parameter real r_iref = 100e3 from (0:inf);     // ohm: 10 uA at about 1 V
    parameter real v_lw = 0.05 from (0:inf);        // V: width of the logic inputs' smooth step
    parameter real r_out = 1e3 from (0:inf);        // ohm
    parameter real i_avdd = 1.43e-3 from [0:inf);   // A, awake
    parameter real i_dvdd = 0 from [0:inf);         // A, awake

    real i, p, d, vav, vdv, u, x, g, vg, r, k;

    analog begin
        vav = V(AVDD, AVSS);
        vdv = V(DVDD, DVSS);

        // detector current into `in`
        i = (V(in, AVSS) - v_in0) / r_in;
        I(in, AVSS) <+ i;

        // wake-up: pwr's level, then the bias state w
        p = 0.5 * (1 + tanh((V(pwr, DVSS) - 0.5 * vdv) / v_lw));
        I(wk, AVSS) <+ V(wk, AVSS) - p;
        I(wk, AVSS) <+ ddt(tau_w * V(wk, AVSS));

        // front end: v_t = Z_T i / (1 + s tau_t)
        I(tia, AVSS) <+ V(tia, AVSS) - z_t * i;
        I(tia, AVSS) <+ ddt(tau_t * V(tia, AVSS));

        // gain stage: A (1 + s tau_g)^-1 with a tanh limit at its swing, about its baseline;
        // lim(u) written as u g(x)^(1/n), g(x) = tanh(x)/x, x = |u|^n, smooth through u = 0
        u = a_g * V(tia, AVSS) / swing;
        x = pow(abs(u), sharp);
        if (x < 1e-3)
            g = 1 - x * x / 3;
        else
            g = tanh(x) / x;
        vg = swing * u * pow(g, 1 / sharp);
        I(gout, AVDD) <+ V(gout, AVDD) + V(wk, AVSS) * (dv_gout - vg);
        I(gout, AVDD) <+ ddt(tau_g * V(gout, AVDD));

        // comparator with hysteresis following its own output, and the hold-off after a hit
        x = V(hq, AVSS) - V(dl, AVSS);
        r = h_ho * 0.5 * (x + sqrt(x * x + 1e-8));
        d = 0.5 * (1 + tanh((V(gout, AVSS) - V(vth, AVSS) - v_off - V(hy, AVSS) - r) / v_s));
        I(hy, AVSS) <+ V(hy, AVSS) + hyst * d;
        I(hy, AVSS) <+ ddt(tau_h * V(hy, AVSS));
        I(dl, AVSS) <+ V(dl, AVSS) - d;
        I(dl, AVSS) <+ ddt(tau_h * V(dl, AVSS));
        // q: rate 1/tau_h while l lies above it, 1/tau_ho while below (a smooth switch of 10 %)
        k = 0.5 * (1 + tanh((V(dl, AVSS) - V(hq, AVSS)) / 0.1));
        I(hq, AVSS) <+ (V(hq, AVSS) - V(dl, AVSS)) * (k + (1 - k) * tau_h / tau_ho);
        I(hq, AVSS) <+ ddt(tau_h * V(hq, AVSS));

        // outputs at DVDD level, blanked asleep by the bias state
        I(hit_raw, DVSS) <+ (V(hit_raw, DVSS) - vdv * d * V(wk, AVSS)) / r_out;
        I(awake, DVSS) <+ (V(awake, DVSS) - vdv * p) / r_out;

        // inputs: iref's diode, the threshold and logic pins draw nothing
        I(iref, AVSS) <+ V(iref, AVSS) / r_iref;
        I(vth, AVSS) <+ 1e-12 * V(vth, AVSS);
        I(fast, DVSS) <+ 1e-12 * V(fast, DVSS);
        I(pwr, DVSS) <+ 1e-12 * V(pwr, DVSS);

        // supply currents: the awake share follows the bias state
        I(AVDD, AVSS) <+ i_avdd * V(wk, AVSS);
        I(DVDD, DVSS) <+ i_dvdd * p;
    end
endmodule
