* sampler.spice (behavioural)
*------------------------------------------------------------------------------
* sampler.spice  behavioural track and hold for loop bring-up only
*------------------------------------------------------------------------------
* Tracks the differential input while ref is high, holds while it is low.

.subckt sampler vdd vss vin_p vin_n ref hold_p hold_n
bin   in vss v = v(vin_p, vin_n)
s1    in held ref vss track
chold held vss 50f
bhp   hold_p vss v = 0.6 + 0.5 * v(held, vss)
bhn   hold_n vss v = 0.6 - 0.5 * v(held, vss)
.model track sw vt=0.6 vh=0.01 ron=100 roff=1e12
.ends sampler
