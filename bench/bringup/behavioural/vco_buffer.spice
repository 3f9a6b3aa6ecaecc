* vco_buffer.spice (behavioural)
*------------------------------------------------------------------------------
* vco_buffer.spice  behavioural buffer for loop bring-up only
*------------------------------------------------------------------------------

.subckt vco_buffer vcc vss tank_p tank_n samp_p samp_n clk_p clk_n ibias enable
bsp samp_p vss v = v(tank_p, vss) - 0.9
bsn samp_n vss v = v(tank_n, vss) - 0.9
bcp clk_p vss v = v(vcc, vss) - 0.15 + 0.15 * tanh(20 * v(tank_p, tank_n))
bcn clk_n vss v = v(vcc, vss) - 0.15 - 0.15 * tanh(20 * v(tank_p, tank_n))
rbias ibias vss 20k
.ends vco_buffer
