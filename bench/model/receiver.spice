* receiver.spice
*------------------------------------------------------------------------------
* receiver.spice  cml2cmos gain and noise at its crossing point
*------------------------------------------------------------------------------

.include common.spice

* CML levels of the divider output through its 300 ohm loads, held at the
* crossing, where the output edge takes its noise
vin_p   src_p   0       dc {vcc - 0.15} ac 0.5
vin_n   src_n   0       dc {vcc - 0.15} ac 0.5 180
rin_p   src_p   in_p    300
rin_n   src_n   in_n    300
xc2c    vcc vdd 0 in_p in_n out ib_c2c_clock cml2cmos
XCOUT   out     0       cap_cmim w=8u l=8u

.control
set num_threads=1
set wr_singlescale
option numdgt=12
op
ac dec 10 1k 20g
wrdata receiver_ac.txt vm(out)
noise v(out) vnoise_in dec 10 1k 20g
setplot previous
wrdata receiver_noise.txt onoise_spectrum
quit
.endc
.end
