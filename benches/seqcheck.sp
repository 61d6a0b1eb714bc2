* seqcheck: the sequencer's two SPICE flavours on one stimulus (a deck run directly, not a sign-off bench)
*
* Flavour A: ip/seq_cosim.spice (d_cosim running rtl/seq.sv in Icarus, kit buffers on the outputs).
* Flavour B: build/seq/seq_cells.spice (rtl/seq.sv synthesised to the kit's standard cells).
* Both subcircuits are named seq (the interface contract), so each is included inside a wrapper
* subcircuit of its own, where its definitions are local.
* Needs: make seq; ROOT set to the project's root in the environment (ngspice expands it in
* .include), the kit's .lib lines, .temp and .param dvdd for the corner put in front (the way
* signoff writes them), and the kit's .spiceinit beside the deck.
*
* Stimulus: clk 20 MHz, every logic input from a bench source with 1 ns edges through 100 ohm
* (one resistor per flavour). Outputs loaded by a kit sg13g2_buf_1 input each (pwr and fast stand
* for lsup's input). awake is a bench source that rises 20 ns after pwr is expected (the analog
* side's acknowledge) and falls 20 ns after pwr falls.
*   0 - 100 ns   rst_n low (every flop and the gate latch cleared)
*   0.5 - 1.5 us asleep, clock running at the pin: average DVDD current of flavour B (20 periods)
*   1.6125 us    en rises, in the clk-high phase (gate closed: it must open asynchronously)
*   1.78 us      awake rises (pwr expected at 1.76 us)
*   2.4 - 2.6 us hit_raw pulse while blanked: hit must stay low
*   3.7 - 4.2 us awake and ready, clock running through the gate: average DVDD current of B (10)
*   3.8 - 3.9 us hit_raw pulse after ready: hit must follow
*   4.3125 us    en falls: ready falls, pwr one clk period later; the gate closes
*   5.0 - 6.0 us asleep again: average DVDD current of B (20 periods)
* Every measure is checked to have found its event (each starts at -1, which a failed measure
* keeps); the deck prints seqcheck_failures, the count of failed checks.
.param dvdd=1.2
.param tck=50n
* the kit's cells at the top level too, for the bench's load buffers
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt seq_a clk rst_n en hit_raw awake pwr fast hit ready DVDD DVSS
.include $ROOT/build/seq/seq_cosim_local.spice
X1 clk rst_n en hit_raw awake pwr fast hit ready DVDD DVSS seq
.ends seq_a

.subckt seq_b clk rst_n en hit_raw awake pwr fast hit ready DVDD DVSS
.include $ROOT/build/seq/seq_cells.spice
X1 clk rst_n en hit_raw awake pwr fast hit ready DVDD DVSS seq
.ends seq_b

* supplies: one DVDD source per flavour, so that B's current is its own
VDDA dvdd_a 0 {dvdd}
VDDB dvdd_b 0 {dvdd}
VDDL dvdd_l 0 {dvdd}

* bench sources (1 ns edges)
VCLK clk_s 0 pulse(0 {dvdd} 10n 1n 1n {tck/2-1n} {tck})
VRST rst_s 0 pwl(0 0 100n 0 101n {dvdd})
VEN en_s 0 pwl(0 0 1.6125u 0 1.6135u {dvdd} 4.3125u {dvdd} 4.3135u 0)
VAW aw_s 0 pwl(0 0 1.78u 0 1.781u {dvdd} 4.48u {dvdd} 4.481u 0)
VHR hr_s 0 pwl(0 0 2.4u 0 2.401u {dvdd} 2.6u {dvdd} 2.601u 0 3.8u 0 3.801u {dvdd} 3.9u {dvdd} 3.901u 0)

* 100 ohm source impedance into each flavour
RCLKA clk_s clk_a 100
RRSTA rst_s rst_a 100
RENA en_s en_a 100
RAWA aw_s aw_a 100
RHRA hr_s hr_a 100
RCLKB clk_s clk_b 100
RRSTB rst_s rst_b 100
RENB en_s en_b 100
RAWB aw_s aw_b 100
RHRB hr_s hr_b 100

XA clk_a rst_a en_a hr_a aw_a pwr_a fast_a hit_a ready_a dvdd_a 0 seq_a
XB clk_b rst_b en_b hr_b aw_b pwr_b fast_b hit_b ready_b dvdd_b 0 seq_b

* loads: a kit buffer input on every output (supplied apart, so B's current is its own)
XLA1 lpa pwr_a dvdd_l 0 sg13g2_buf_1
XLA2 lfa fast_a dvdd_l 0 sg13g2_buf_1
XLA3 lha hit_a dvdd_l 0 sg13g2_buf_1
XLA4 lra ready_a dvdd_l 0 sg13g2_buf_1
XLB1 lpb pwr_b dvdd_l 0 sg13g2_buf_1
XLB2 lfb fast_b dvdd_l 0 sg13g2_buf_1
XLB3 lhb hit_b dvdd_l 0 sg13g2_buf_1
XLB4 lrb ready_b dvdd_l 0 sg13g2_buf_1

.control
set num_threads=1
save v(dvdd_a) v(clk_a) v(en_a) v(pwr_a) v(fast_a) v(hit_a) v(ready_a) v(pwr_b) v(fast_b) v(hit_b) v(ready_b) i(vddb)
tran 0.5n 6u
* the threshold from the supply node (the control language does not see .param)
let half = v(dvdd_a)[0]/2
let t_aw = 1.7805e-6
let fails = 0
* ---- every measured value starts at -1: a measure that finds nothing keeps it ----
let t_en = -1
let pwr_a_t = -1
let pwr_b_t = -1
let fastf_a_t = -1
let fastf_b_t = -1
let ready_a_t = -1
let ready_b_t = -1
let readyf_a_t = -1
let readyf_b_t = -1
let pwrf_a_t = -1
let pwrf_b_t = -1
let hit_a_blank = -1
let hit_b_blank = -1
let hit_a_on = -1
let hit_b_on = -1
let pwr_a_end = -1
let pwr_b_end = -1
let idd_sleep = 1
let idd_awake = 1
let idd_sleep2 = 1
* ---- wake timing, both flavours ----
meas tran t_en when v(en_a)=$&half rise=1
meas tran pwr_a_t when v(pwr_a)=$&half rise=1
meas tran pwr_b_t when v(pwr_b)=$&half rise=1
meas tran fastf_a_t when v(fast_a)=$&half fall=1
meas tran fastf_b_t when v(fast_b)=$&half fall=1
meas tran ready_a_t when v(ready_a)=$&half rise=1
meas tran ready_b_t when v(ready_b)=$&half rise=1
meas tran readyf_a_t when v(ready_a)=$&half fall=1
meas tran readyf_b_t when v(ready_b)=$&half fall=1
meas tran pwrf_a_t when v(pwr_a)=$&half fall=1
meas tran pwrf_b_t when v(pwr_b)=$&half fall=1
* ---- hit: blanked before ready, following hit_raw after; pwr low at the end ----
meas tran hit_a_blank max v(hit_a) from=2.3u to=2.8u
meas tran hit_b_blank max v(hit_b) from=2.3u to=2.8u
meas tran hit_a_on max v(hit_a) from=3.75u to=4.0u
meas tran hit_b_on max v(hit_b) from=3.75u to=4.0u
meas tran pwr_a_end max v(pwr_a) from=5u to=6u
meas tran pwr_b_end max v(pwr_b) from=5u to=6u
* ---- DVDD current of the kit-cell flavour (whole clk periods) ----
meas tran idd_sleep avg i(vddb) from=0.5u to=1.5u
meas tran idd_awake avg i(vddb) from=3.7u to=4.2u
meas tran idd_sleep2 avg i(vddb) from=5u to=6u
if t_en < 0 | pwr_a_t < 0 | pwr_b_t < 0 | fastf_a_t < 0 | fastf_b_t < 0 | ready_a_t < 0 | ready_b_t < 0
  echo FAIL: a wake edge was not found
  let fails = fails + 1
end
if readyf_a_t < 0 | readyf_b_t < 0 | pwrf_a_t < 0 | pwrf_b_t < 0
  echo FAIL: a sleep edge was not found
  let fails = fails + 1
end
if hit_a_blank < 0 | hit_b_blank < 0 | hit_a_on < 0 | hit_b_on < 0 | pwr_a_end < 0 | pwr_b_end < 0
  echo FAIL: a level measure found nothing
  let fails = fails + 1
end
if idd_sleep > -1e-12 | idd_awake > -1e-12 | idd_sleep2 > -1e-12
  echo FAIL: a current measure found nothing, or the supply sinks current
  let fails = fails + 1
end
let seqcheck_en_to_pwr_ns_cosim = (pwr_a_t - t_en)*1e9
let seqcheck_en_to_pwr_ns_cells = (pwr_b_t - t_en)*1e9
let seqcheck_awake_to_fast_fall_ns_cosim = (fastf_a_t - t_aw)*1e9
let seqcheck_awake_to_fast_fall_ns_cells = (fastf_b_t - t_aw)*1e9
let seqcheck_en_to_ready_us_cosim = (ready_a_t - t_en)*1e6
let seqcheck_en_to_ready_us_cells = (ready_b_t - t_en)*1e6
let seqcheck_awake_to_ready_us_cosim = (ready_a_t - t_aw)*1e6
let seqcheck_awake_to_ready_us_cells = (ready_b_t - t_aw)*1e6
let seqcheck_ready_to_pwr_fall_ns_cosim = (pwrf_a_t - readyf_a_t)*1e9
let seqcheck_ready_to_pwr_fall_ns_cells = (pwrf_b_t - readyf_b_t)*1e9
print seqcheck_en_to_pwr_ns_cosim seqcheck_en_to_pwr_ns_cells
print seqcheck_awake_to_fast_fall_ns_cosim seqcheck_awake_to_fast_fall_ns_cells
print seqcheck_en_to_ready_us_cosim seqcheck_en_to_ready_us_cells
print seqcheck_awake_to_ready_us_cosim seqcheck_awake_to_ready_us_cells
print seqcheck_ready_to_pwr_fall_ns_cosim seqcheck_ready_to_pwr_fall_ns_cells
if seqcheck_en_to_ready_us_cosim > 2.0 | seqcheck_en_to_ready_us_cells > 2.0
  echo FAIL: ready later than 2.0 us after en
  let fails = fails + 1
end
if seqcheck_awake_to_ready_us_cosim < 1.7 | seqcheck_awake_to_ready_us_cells < 1.7
  echo FAIL: ready earlier than 1.7 us after awake
  let fails = fails + 1
end
if abs(seqcheck_ready_to_pwr_fall_ns_cells - 50) > 5 | abs(seqcheck_ready_to_pwr_fall_ns_cosim - 50) > 5
  echo FAIL: pwr does not fall one clk period after ready
  let fails = fails + 1
end
if hit_a_blank > half | hit_b_blank > half
  echo FAIL: hit not blanked before ready
  let fails = fails + 1
end
if hit_a_on < half | hit_b_on < half
  echo FAIL: hit does not follow hit_raw after ready
  let fails = fails + 1
end
if pwr_a_end > half | pwr_b_end > half
  echo FAIL: pwr still high after sleep
  let fails = fails + 1
end
let seqcheck_idd_asleep_ua_cells = -idd_sleep*1e6
let seqcheck_idd_awake_ua_cells = -idd_awake*1e6
let seqcheck_idd_asleep2_ua_cells = -idd_sleep2*1e6
print seqcheck_idd_asleep_ua_cells seqcheck_idd_asleep2_ua_cells seqcheck_idd_awake_ua_cells
let seqcheck_failures = fails
print seqcheck_failures
.endc
.end
