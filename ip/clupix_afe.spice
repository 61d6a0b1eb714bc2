* clupix_afe: the Clupix analog top (AVDD and DVDD domains, no logic).
*
* in -> rgc (main and replica regulated common-gate stages) -> tia_out/tia_ref -> gain -> gout
* -> disc (against vth) -> lsdn -> hit_raw. The sequencer's pwr and fast (DVDD logic) reach the
* AVDD domain through lsup; pwr_a returns through lsdn as awake, the analog side's acknowledge.
* The leaf blocks (rgc bias gain disc lsup lsdn) are separate files under ip/, which the
* sign-off configuration lists as cells; this level is included by the benches, with its
* estimated wire loads (ip/wires.spice).
*
.include wires.spice

.subckt clupix_afe in vth iref pwr fast hit_raw awake AVDD AVSS DVDD DVSS
* up shifters: pwr -> pwr_a/pwr_ab, fast -> fast_a/fast_ab (power up asleep without DVDD)
Xlsp pwr pwr_a pwr_ab DVDD DVSS AVDD AVSS lsup
Xlsf fast fast_a fast_ab DVDD DVSS AVDD AVSS lsup
* current reference distribution
Xbias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD AVSS bias
* signal path
Xrgc in tia_out tia_ref ip_rgcs in_rgcb ikeep fast_a fast_ab pwr_a pwr_ab AVDD AVSS rgc
Xgain tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD AVSS gain
Xdisc gout vth disc_out in_disc pwr_a pwr_ab AVDD AVSS disc
* down shifters: the discriminator and the acknowledge
Xlsh disc_out hit_raw DVDD DVSS lsdn
Xlsa pwr_a awake DVDD DVSS lsdn
* estimated wire loads
Xw in tia_out tia_ref gout disc_out ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc
+ pwr_a pwr_ab fast_a fast_ab AVSS wires
.ends clupix_afe
