* receiver.spice
*------------------------------------------------------------------------------
* receiver.spice  cml2cmos delay, duty, rest state and power
*------------------------------------------------------------------------------
* Two receivers, as for clock and strobe, each fed at 1.6 GHz by its own npn13G2
* CML stage with the divider's 375 ohm loads and loaded by 100 fF. The bench's
* CML stages carry no mismatch (mm_ok=0), so the difference of the two delays
* is the receivers' own. The input stops for 20 ns low, runs, stops for 20 ns
* high, runs, and then the CML common mode steps down and back by 50 mV.

.include ../spice/bias.spice
.include ../spice/cml2cmos.spice

.param period  = 625p
.param first   = 100p                   ; first input rise
.param edge    = 20p
.param swing   = 0.15                   ; per side at the CML stage's bases
.param cmstep  = 0.05

*------------------------------------------------------------------------------
* supplies, one sense source a receiver
*------------------------------------------------------------------------------
vcc     vcc_pin 0       {vcc}
vdd     vdd_pin 0       {vdd}
rvcc    vcc_pin vcc     0.05
rvdd    vdd_pin vdd     0.05
cvcc    vcc     0       1n
cvdd    vdd     0       1n
vicc_a  vcc     vcc_a   0
vidd_a  vdd     vdd_a   0
vicc_b  vcc     vcc_b   0
vidd_b  vdd     vdd_b   0

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------
renable vdd     enable    1k
rrf     vdd     rf_enable 1k
xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias
.nodeset v(ib_vco)=1.5 v(ib_buffer)=1.5
* unused outputs rest near 1 V
rbv     ib_vco          0  20k
rbb     ib_buffer       0  20k
rbd     ib_divider      0  20k
rbf     ib_fll_divider  0  20k
rbc     ib_c2c_fll      0  20k
rbg     ib_gm           0  40k
rbp     ib_fll_pump     0  40k

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------
* run gates the clock, and hold sets the level it stops at. run falls and
* rises only while the clock sits at the hold level, so no edge is cut short.
vclock  clock   0       pulse(0 1 {first} {edge} {edge} {period/2-edge} {period})
vrun    run     0       pwl(0 1 5.5n 1 5.52n 0 25.5n 0 25.52n 1 30.2n 1 30.22n 0 50.8n 0 50.82n 1)
vhold   hold    0       pwl(0 0 30n 0 30.02n 1)
bdrive  drive   0       v = v(clock) * v(run) + v(hold) * (1 - v(run))

* base drive through 100 ohm
bbase_p base_s_p 0      v = {vcc} - 0.15 + {swing} * (2 * v(drive) - 1)
bbase_n base_s_n 0      v = {vcc} - 0.15 - {swing} * (2 * v(drive) - 1)
rbase_p base_s_p base_p 100
rbase_n base_s_n base_n 100

* common mode of the CML loads, down at 53.05 ns and back at 54.3 ns
vtop    vcc     top     pwl(0 0 53.05n 0 53.07n {cmstep} 54.3n {cmstep} 54.32n 0)

*------------------------------------------------------------------------------
* CML stages, the divider's output levels
*------------------------------------------------------------------------------
.subckt cml_source top vss base_p base_n out_p out_n
XQ1     out_n   base_p  tail    vss     npn13G2 Nx=1 selft=0 mm_ok=0
XQ2     out_p   base_n  tail    vss     npn13G2 Nx=1 selft=0 mm_ok=0
XRT     tail    vss     vss     rppd w=1u l=11.5u b=0 mm_ok=0        ; 0.8 mA
XRA     top     out_p   vss     rppd w=2u l=2.9u b=0 mm_ok=0         ; 375 ohm, 300 mV
XRB     top     out_n   vss     rppd w=2u l=2.9u b=0 mm_ok=0
XWA     out_p   vss     cparasitic c=10f
XWB     out_n   vss     cparasitic c=10f
.ends cml_source

xsrc_a  top 0 base_p base_n ina_p ina_n cml_source
xsrc_b  top 0 base_p base_n inb_p inb_n cml_source

*------------------------------------------------------------------------------
* receivers with 100 fF loads
*------------------------------------------------------------------------------
xrx_a   vcc_a vdd_a 0 ina_p ina_n out_a ib_c2c_clock  cml2cmos
xrx_b   vcc_b vdd_b 0 inb_p inb_n out_b ib_c2c_strobe cml2cmos
xcla    out_a   0       cap_cmim w=8u l=8u
xclb    out_b   0       cap_cmim w=8u l=8u

.control
set num_threads=1
option method=trap reltol=1e-4
* The step is left to the truncation error, capped at 20 ps, so that the
* static stretches cost few points.
save v(ina_p) v(ina_n) v(inb_p) v(inb_n) v(out_a) v(out_b)
save i(vicc_a) i(vidd_a) i(vicc_b) i(vidd_b) v(vcc_a) v(vdd_a)
tran 10p 56n 0 20p

* supply currents of receiver a over eight steady cycles
meas tran icc_a avg i(vicc_a) from=0.1n to=5.1n
meas tran idd_a avg i(vidd_a) from=0.1n to=5.1n
let rx_icc_ma   = 1e3 * icc_a
let rx_idd_ma   = 1e3 * idd_a
meas tran vcc_a avg v(vcc_a) from=0.1n to=5.1n
meas tran vdd_a avg v(vdd_a) from=0.1n to=5.1n
let rx_power_mw = 1e3 * (icc_a * vcc_a + idd_a * vdd_a)
echo "rx_icc_ma = $&rx_icc_ma"
echo "rx_idd_ma = $&rx_idd_ma"
echo "rx_power_mw = $&rx_power_mw"

* output levels at the end of each static input
meas tran rest_low  find v(out_a) at=25.4n
meas tran rest_high find v(out_a) at=50.7n
echo "rx_rest_low_v = $&rest_low"
echo "rx_rest_high_v = $&rest_high"

let in_a = v(ina_p) - v(ina_n)
let in_b = v(inb_p) - v(inb_n)
let out_a = v(out_a)
let out_b = v(out_b)
set wr_singlescale
set wr_vecnames
wrdata receiver_out.txt in_a out_a in_b out_b
.endc

.end
