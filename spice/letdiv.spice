* letdiv.spice
*------------------------------------------------------------------------------
* letdiv.spice  top level of the letdiv clock IP
*------------------------------------------------------------------------------

.subckt letdiv vcc vdd vss ref
+ band0 band1 band2 band3 gm_code0 gm_code1 gm_code2 gm_code3
+ strobe_code0 strobe_code1 strobe_code2 strobe_code3
+ enable rf_enable div_reset release chain_enable gm_enable fll_enable pfd_reset
+ hold preset tap_select0 tap_select1 tap_select2
+ clk_out strobe_out up dn inner outer vtune

* bias and preset ladder
xbias vcc vdd vss enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+ ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+ tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias

* oscillator
xcoil coil_p coil_n vcc coil
xvco vcc vss coil_p coil_n vtune band0 band1 band2 band3 ib_vco rf_enable vco
xbuffer vcc vss coil_p coil_n samp_p samp_n clk_p clk_n ib_buffer rf_enable vco_buffer

* clock and strobe: the divider counts the VCO's falling crossings, half a
* VCO period after its rising ones, so that the divided edge carries the
* half period by which the sampler's falling-edge hold follows the rising
* reference edge that the PFD compares (pfd.spice, centring delay)
xdivider vcc vdd vss clk_n clk_p div_reset release
+ strobe_code0 strobe_code1 strobe_code2 strobe_code3 chain_enable
+ clk_cml_p clk_cml_n strobe_cml_p strobe_cml_n ib_divider divider
xc2c_clock vcc vdd vss clk_cml_p clk_cml_n clk_out ib_c2c_clock cml2cmos
xc2c_strobe vcc vdd vss strobe_cml_p strobe_cml_n strobe_out ib_c2c_strobe cml2cmos

* frequency-locked helper
xfll_divider vcc vdd vss clk_cml_p clk_cml_n div_reset fll_cml_p fll_cml_n ib_fll_divider fll_divider
xc2c_fll vcc vdd vss fll_cml_p fll_cml_n fll_clock ib_c2c_fll cml2cmos
xpfd vdd vss ref fll_clock pfd_reset up dn inner outer pfd
xfll_pump vdd vss up dn fll_enable pump ib_fll_pump fll_pump

* sub-sampling path
xsampler vdd vss samp_p samp_n ref hold_p hold_n sampler
xgm_pump vdd vss hold_p hold_n ref gm_enable gm_code0 gm_code1 gm_code2 gm_code3 pump ib_gm gm_pump
* vtune_dac is not placed here yet: its 255-cell switch tree would triple the
* cost of every whole-deck time step. Until a segmented ladder takes its
* place, the filter's DAC input repeats tap6.
xfilter vdd vss pump vtune hold preset tap_select0 tap_select1 tap_select2
+ tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap6 loop_filter
.ends letdiv
