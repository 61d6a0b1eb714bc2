* model/mpe: the model's 1-PE peak at gout (scripts/model_bench.py)
*
* The model (model/clupix.va, compiled into this run's folder) in place of the analog top, with
* the same bench SiPM, pins and logic sources as the pe bench (2 fF loads on its logic outputs);
* its parameters are those of this corner's block runs (the .model card, written by the script). gout is the model's internal node, reached as
* N1#gout (ngspice names an OSDI instance's internal nodes instance#node).
*   model_base   the model's gout baseline (V)
*   model_peak   its peak above it (V)
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
NX1 in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_m
Xs in cath sn sa sa sipm
Iph cath sn dc 0 EXP(0 3.2653u 100n 1n 100n 50n)
Xi iref AVDD irefpin
.param thlp=-1.4
Vthl thl 0 dc {thlp}
Xth vth AVDD thl 0 vthpin ofs=0
Vone one 0 dc 1
Vzero zero 0 dc 0
Xp pwr one DVDD logicpin
Xf fast zero DVDD logicpin
Cl1 hit_raw 0 2f
Cl2 awake 0 2f
.control
set num_threads=1
pre_osdi $OSDI
op
let base = v(nx1#gout)
set basev = $&base
let thl = base + 10m - v(avdd)
alterparam thlp = $&thl
reset
save v(nx1#gout)
tran 0.05n 400n 0 0.2n
let base = $basev
meas tran gmax max v(nx1#gout) from=100n to=300n
let model_base = base
let model_peak = gmax - base
echo "model_base = $&model_base"
echo "model_peak = $&model_peak"
.endc
.end
