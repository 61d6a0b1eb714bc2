# Clupix

Clupix is a hard-macro SiPM readout channel on IHP SG13G2 for a battery-powered scintillation
dosimeter. It takes the anode of a 100 pF SiPM, DC-coupled, and resolves single photoelectrons
(160 fC) with an output rise time under 20 ns; a leading-edge discriminator gives a `hit` in the
1.2 V logic domain. Between gain-calibration windows it sleeps: its supplies then draw under
1 uA, and the 10 uA reference keeps flowing into `iref`, so the host keeps its reference on. It
wakes within 2 us except at slow_hot, and the baseline drifts for tens of us after a wake-up
(Results). The analog path runs on sg13_hv devices at 3.0 to 3.6 V, the logic on 1.08 to
1.32 V, over -40 to 85 C.

Every block is transistors, the `rgc` input core is drawn (`layout/rgc.py`, on the kit's
PCells) and extracted, and the whole channel is simulated with its sequencer at four corners
with that core's extracted netlist. A Verilog-A model of the channel (`model/clupix.va`) takes
its parameters from block runs at each corner and is held to the transistors' 1-PE peak; the
sequencer has its own bench around that model, a reset test, and a routed layout from the
kit's stock OpenROAD flow. What is still missed is listed, with its figure, under Results.

## Block diagram

```
            AVDD 3.0-3.6 V (sg13_hv)                                        DVDD 1.08-1.32 V
 SiPM    +----------------+  tia_out  +------+  gout  +------+ disc  +------+ hit_raw +-----------+
 100 pF--| rgc            |---------->| gain |------->| disc |------>| lsdn |-------->| seq       |--> hit
 10 ohm  | main RGC       |  tia_ref  | RC f |   vth->|      |       |      |-------->|           |--> ready
   in -->| replica RGC    |---------->|      |        +------+       +------+  awake  |  clk rst_n|<-- clk, rst_n, en
         | sleep keeper   |                                             ^ pwr_a       |           |
         +----------------+                                  +------+   |             |           |
               ^ 10 uA lines                                  | lsup |<--+------------ | pwr, fast |
         +----------------+ <-- iref 10 uA                    +------+  pwr_a, fast_a +-----------+
         | bias (cascode  |
         | mirror bank)   |
         +----------------+
```

- `rgc` (ip/rgc.spice): the regulated common-gate input stage, DC-coupled to the anode, with a
  common-source booster; an rppd load R_D with a MIM C_D across it sets the transimpedance and
  the chain's middle pole. A quarter-scale replica gives `tia_ref`, which tracks the baseline.
  A sleep keeper holds `in` near its active level asleep.
- `gain` (ip/gain.spice): a source-degenerated NMOS pair with rppd loads; gain is a ratio of
  two rppd resistors.
- `disc` (ip/disc.spice): a PMOS-input preamplifier and a push-pull second stage with
  hysteresis sized from the noise; threshold from the `vth` pin.
- `bias` (ip/bias.spice): cascode mirror bank on the 10 uA `iref`, distributing 10 uA lines
  with power-down switches.
- `lsup`, `lsdn` (ip/lsup.spice, ip/lsdn.spice): level shifters between the domains.
- `seq` (rtl/seq.sv): the sequencer; it blanks `hit` until wake-up completes.
- `ip/clupix_afe.spice` (the analog top, with estimated wire loads in ip/wires.spice) and
  `ip/clupix.spice` (the macro, with the sequencer).

The technique that sets Clupix apart is its charge-preserving, gear-shifted wake-up: every bias
line that reaches the input node, the booster or the replica reference is RC-filtered far below
the signal band, and each filter resistor is shorted while the sequencer holds `fast` high
during wake-up; asleep, a keeper holds the 100 pF detector node near its active level, so no
large capacitor has to recharge.

## Pins

| pin | domain | dir | function |
|---|---|---|---|
| `in` | AVDD | in | SiPM anode; DC-coupled; sinks the photocurrent |
| `vth` | AVDD | in | discriminator level at `gout`; its source is referred to AVDD |
| `iref` | AVDD | in | 10 uA reference current into the chip, awake and asleep (the sleep keeper is biased from it), so the host keeps its reference on |
| `clk` | DVDD | in | 20 MHz clock |
| `rst_n` | DVDD | in | asynchronous reset, low active. **Hold it low until both AVDD and DVDD are in range**: `awake` is the analog side's acknowledge, and it can rise on a partly ramped AVDD |
| `en` | DVDD | in | wake request; low puts the channel to sleep |
| `hit` | DVDD | out | discriminator output, blanked until `ready` |
| `ready` | DVDD | out | wake-up done |
| `AVDD`, `AVSS`, `DVDD`, `DVSS` | | | supplies; AVSS and DVSS are separate pins |

## Results

Figures from `signoff run signoff/clupix.toml` (the CI command) in the CI run of commit 18ea9d4
on 2026-12-21 (`.ci/run` on a clean clone; `doc/runs.rst`), with the `rgc` core from its drawn
layout, extracted with capacitance only, and every other block from its schematic. CI prints the same table
from `build/signoff/clupix/spec/table.md`. "Worst" is the worst value over the corners the row
names (tt: tt, 3.3 V, 1.2 V, 27 C; slow_cold: ss, 3.0 V, 1.08 V, -40 C, wcs passives;
slow_hot: the same at 85 C; fast_hot: ff, 3.6 V, 1.32 V, 85 C, bcs passives).

| row | bench | limit | worst | at | from | status |
|---|---|---|---|---|---|---|
| snr_1pe: 1-PE peak over rms noise (.noise estimate, 10 kHz-1 GHz) | pe | >= 6 | 10.64 | fast_hot | extracted core | met |
| rise_1pe: rise time 10-90%, 1 PE | pe | <= 20 ns | 14.45 ns | slow_hot | extracted core | met |
| peak_1pe: 1-PE peak at gout | pe | 16 to 24 mV | 17.54 mV (21.44 at slow_cold) | fast_hot | extracted core | met |
| linearity, 1 to 50 PE | lin | <= 5% | 0.97% | tt | extracted core | met |
| wake_up: en to gout within 1 mV | wake | <= 2 us | not settled (3.6 mV off at 3.5 us) | slow_hot | extracted core | missed at slow_hot (pending); 1.43 to 1.79 us elsewhere; the baseline moves again after about 10 us (+2.2 to +12 mV at 25 us, `make wake-long`, pending) |
| pd_current, both supplies | pd | <= 2 uA | 0.691 uA | fast_hot | extracted core (sequencer as kit cells) | met |
| active_power, both supplies | power | <= 10 mW | 5.47 mW | tt | extracted core (sequencer as kit cells) | met |
| thr_error: threshold error, 3 sigma, 50 samples | thr | +-4 mV | -2.87 / +2.87 mV | tt | schematic (bias, disc) | met |
| rgc_stability: phase margin, main and replica loops | stab | >= 45 deg | 58.3 deg (replica 82.3) | slow_hot | extracted core | met |
| startup: later supply to gout within 1 mV, both orders, supplies ramped over 2 us | startup | <= 2 us | not settled (4.2 mV off) | slow_hot | extracted core | missed at slow_hot (pending); 1.38 to 1.50 us elsewhere; a much faster AVDD ramp after DVDD fails at slow_cold (the baseline still more than 1 mV off when `ready` rises) |
| function_typical: missed or extra hits, two sleep/wake cycles | cycle | 0 | 0 | tt | extracted core | met |
| function_corners: missed or extra hits, blanking and 1/2/10/50 PE | hits | 0 | 0 | every corner | extracted core | met |
| model_peak: the model's 1-PE peak against the channel's | model | <= 10% | 2.42% (1.76 at slow_cold) | fast_hot | model against the channel with the extracted core | met |
| logic_bench: failed checks of the sequencer around the model | seq | 0 | 0 | once | RTL (d_cosim) around the model | met |
| logic_reset: unknown outputs after reset | reset | 0 | 0 | once | RTL (Icarus) | met |
| flow_violations; setup / hold slack slow and fast, 5 % derates | flow | 0; >= 0 ns | 0; setup 9.07 / hold 0.336 ns slow, setup 9.63 / hold 0.112 ns fast | flow's slow and fast corners | routed layout (kit's OpenROAD flow) | met |
| snr_1pe_stretch (stretch) | pe | >= 10 | 12.98 | tt | extracted core | met |
| rise_1pe_stretch (stretch) | pe | <= 10 ns | 12.87 ns | tt | extracted core | missed (gates nothing) |

The project's own rows (same run): function_noise (hitsn, 0 errors at every corner), the
threshold line (vth_line_pulse at most 0.48 mV, vth_line_wake at most 0.006 mV, four corners),
rails_startup_avdd (0.28 V at most), rails_wake_dvdd and rails_startup_dvdd are met;
rails_wake_avdd (the disc's o3 0.44 to 0.58 V below AVSS at wake-up), startup_blanked (slow_hot)
and function_thresholds (2 to 3 of 5 pulses missed) are listed in `signoff/pending` with their
figures and attempts. The drawn core alone
(`signoff run signoff/rgc.toml`: DRC, LVS, capacitance extraction, and its two loops' phase
margin) is signed off in CI as well. The four planted faults (C_Cr left out, two M1 fingers
swapped, R_D drawn at half its length, `ready` after FAST_CYCLES) are each caught in CI. CI
(`bash .ci/run` on a clean clone, empty HOME) took 25 minutes 10 seconds on this machine's 8
cores. Block-level figures (the make targets outside CI) are in
`doc/runs.rst`; the datasheet is `doc/datasheet.rst`.

## Building and testing

The project needs, on PATH: `ngspice` (45, with d_cosim), `iverilog`/`vvp`, `yosys` (with
`read_slang`), `klayout` (it draws the core from `layout/rgc.py`), `openvaf` (it compiles the
model), `openroad` with the kit's stock ORFS flow under `$FLOW_HOME` (default /opt/orfs/flow;
the sequencer's flow bench), `make`, Python 3 with pytest and KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`, and
**`signoff`**, the sign-off command of this machine, which the project uses and does not
contain. `.ci/run` checks for each and installs pytest where it is missing.

The test command is

    make test

It builds everything from source (`make`: the sequencer's Icarus build and its kit-cell
netlist, the generated bench includes), runs the project's own tests (the sequencer's Icarus
bench, the scripts' unit tests, the drawn core's substrate ties), then `signoff run` on each configuration in `signoff/`. Only a
last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
listed, with its reason and best figure, in `signoff/pending`, which CI prints first.

While designing, one bench at one corner: `signoff sim signoff/clupix.toml pe --corner tt`
(or `make sim B=pe C=tt`). Longer runs are make targets whose last results are recorded in
`doc/runs.rst`.

## Files

`ip/` blocks and tops; `rtl/` the sequencer; `benches/` ngspice decks (one a locked bench, plus
the project's own); `signoff/` the configurations, the locked limits files (unchanged copies) and the
open items; `doc/` the datasheet, the design review, the design notes; `scripts/` and `mk/`
build helpers; `tests/` the scripts' tests and, under `tests/faults/`, the planted faults (patches that
`signoff run` applies to a copy: C_Cr left out, two M1 fingers swapped, R_D drawn at half its
length, `ready` rising after FAST_CYCLES); `model/` the channel's Verilog-A model, with its
block decks in `benches/model/`; `flow/` the sequencer's run through the kit's stock OpenROAD
flow (`flow/seq_flow.sh`, its settings, constraints and timing script); `layout/` the core's
layout script, its plot and the measure of its substrate ties (`layout/ties.py`). The cycle bench's seeded pulse train is written into `benches/cycle.sp` by
`scripts/gen_cycle.py`, and a unit test checks that the committed deck is its output.
