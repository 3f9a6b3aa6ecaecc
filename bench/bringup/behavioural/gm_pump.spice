* gm_pump.spice (behavioural)
*------------------------------------------------------------------------------
* gm_pump.spice  behavioural transconductor for loop bring-up only
*------------------------------------------------------------------------------
* Current into pump is -gm (hold_p - hold_n) while ref is low and enable high.

.subckt gm_pump vdd vss hold_p hold_n ref enable code0 code1 code2 code3 pump ibias
.param gm=3.3e-6
bout vss pump i = -gm * v(hold_p, hold_n) * 0.5 * (1 - tanh(40 * (v(ref, vss) - 0.6))) * 0.5 * (1 + tanh(40 * (v(enable, vss) - 0.6)))
rbias ibias vss 50k
.ends gm_pump
