* pfd_chain.spice
*------------------------------------------------------------------------------
* pfd_chain.spice  divided edge at the PFD with the tank at lock
*------------------------------------------------------------------------------

.include common.spice
.include pfd_chain_params.spice

*------------------------------------------------------------------------------
* tank-level sine at 25 x f_ref, at the phase the sampler holds at zero
*------------------------------------------------------------------------------

btank_p tank_src_p 0    v = tank_cm + tank_amplitude / 2 * sin(2 * pi * (f_tank * time + phase_lock))
btank_n tank_src_n 0    v = tank_cm - tank_amplitude / 2 * sin(2 * pi * (f_tank * time + phase_lock))
rtank_p tank_src_p tank_p {tank_r}
rtank_n tank_src_n tank_n {tank_r}
xbuffer vcc 0 tank_p tank_n samp_p samp_n clk_p clk_n ib_buffer rf_enable vco_buffer

*------------------------------------------------------------------------------
* reference, 320 MHz with 30 ps edges through 50 ohm, and the sampler
*------------------------------------------------------------------------------

vref    ref_src 0       pulse(0 {vdd} 0 30p 30p {0.5/f_ref - 30p} {1/f_ref})
rref    ref_src ref     50
xsampler vdd 0 samp_p samp_n ref hold_p hold_n sampler

*------------------------------------------------------------------------------
* divider chain, released from reset at t_release
*------------------------------------------------------------------------------

* Reset forces the main divider and the FLL divider; the copy is held, no
* release is requested and the chain is off, as through acquisition.
vreset  reset_src 0     pwl(0 {vdd} {t_release} {vdd} {t_release + 50p} 0)
rreset  reset_src div_reset 1k
vhold   hold_src 0      {vdd}
rhold   hold_src strobe_hold 1k
vlow    low_src 0       0
rrequest low_src request 1k
rcode0  low_src code0   1k
rcode1  low_src code1   1k
rcode2  low_src code2   1k
rcode3  low_src code3   1k
rchain  low_src chain_enable 1k

xdivider vcc vdd 0 clk_p clk_n div_reset strobe_hold request code0 code1 code2 code3
+        chain_enable clk_cml_p clk_cml_n strobe_cml_p strobe_cml_n ib_divider divider
xc2c_clock  vcc vdd 0 clk_cml_p clk_cml_n clk_out ib_c2c_clock cml2cmos
xc2c_strobe vcc vdd 0 strobe_cml_p strobe_cml_n strobe_out ib_c2c_strobe cml2cmos
XLCLK   clk_out 0       cap_cmim w=8u l=8u
XLSTR   strobe_out 0    cap_cmim w=8u l=8u

xfll_divider vcc vdd 0 clk_cml_p clk_cml_n div_reset fll_cml_p fll_cml_n ib_fll_divider fll_divider
xc2c_fll vcc vdd 0 fll_cml_p fll_cml_n fll_clock ib_c2c_fll cml2cmos

*------------------------------------------------------------------------------
* PFD and its loads, out of reset from the release on
*------------------------------------------------------------------------------

rpfdreset reset_src pfd_reset 1k
xpfd    vdd 0 ref fll_clock pfd_reset up dn inner outer pfd
vfllen  fllen_src 0     0
rfllen  fllen_src fll_enable 1k
xfll_pump vdd 0 up dn fll_enable fll_out ib_fll_pump fll_pump
vfll_lock fll_out 0     {vtune_lock}
xload_inner inner_b inner vdd 0 sg13g2_inv_1
xload_outer outer_b outer vdd 0 sg13g2_inv_1

* SPARSE stays, because the divider's many latches are the bulk of the matrix
.option method=trap
.tran 5p {t_stop} 0 10p

.control
set num_threads=1
set wr_singlescale
option numdgt=12
run
wrdata pfd_chain_tran.txt v(ref) v(fll_clock) v(inner) v(outer)
quit
.endc
.end
