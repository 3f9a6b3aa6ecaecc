* divider.spice
*------------------------------------------------------------------------------
* divider.spice  clock duty, strobe delay and clear margins
*------------------------------------------------------------------------------
* An 8 GHz tank-level sine drives vco_buffer through the tank's parallel
* resistance, and the divider outputs reach two cml2cmos receivers loaded by
* 100 fF each. All ten strobe codes run in one transient, one 4.5 ns slot
* each. The request of code k comes 0.5 ns plus (k mod 8) x 15.625 ps after
* the start of its slot.
* The operating point is solved from reset with no node held. The landed
* divider has no DC state of its own (the divide-by-2.5 loop passes the clock
* through an XOR with its own output), so at most corners and seeds ngspice
* falls back to its transient operating point, and the post script then
* refuses the run. The source starts at once.

.include ../spice/bias.spice
.include ../spice/vco_buffer.spice
.include ../spice/divider.spice
.include ../spice/cml2cmos.spice

.param tvco    = 125p
.param amp     = 0.3                        ; per side, 0.6 V differential tank swing
.param rtank   = 176                        ; per side, Q = 10 at 8 GHz on 0.35 nH
.param slot    = 4.5n
.param start   = 9n
.param low     = 0.5n                       ; release low before each request

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
Vvcc    vcc     0       {vcc}
Vvdd    vdd     0       {vdd}

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------
Ven     en_s    0       {vdd}
Ren     en_s    en      1k
xbias   vcc vdd 0 en en ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias
* unused outputs rest near 1 V
Rbv     ib_vco          0  20k
Rbf     ib_fll_divider  0  20k
Rbc     ib_c2c_fll      0  20k
Rbg     ib_gm           0  40k
Rbp     ib_fll_pump     0  40k

*------------------------------------------------------------------------------
* tank-level source and clock buffer
*------------------------------------------------------------------------------
Vtp     srcv_p  vcc     dc 0 sin(0 {amp} {1/tvco} 0 0 0)
Vtn     srcv_n  vcc     dc 0 sin(0 {amp} {1/tvco} 0 0 180)
Rtp     srcv_p  tank_p  {rtank}
Rtn     srcv_n  tank_n  {rtank}
xbuffer vcc 0 tank_p tank_n samp_p samp_n clk_p clk_n ib_buffer en vco_buffer
* sampler input, about 40 fF a side
xcsp    samp_p  0       cap_cmim w=5u l=5u
xcsn    samp_n  0       cap_cmim w=5u l=5u

*------------------------------------------------------------------------------
* controls, 1 kohm from sources at vdd
*------------------------------------------------------------------------------
Vrst    rst_s   0       pwl(0 {vdd} 1n {vdd} 1.05n 0)
Rrst    rst_s   reset   1k

* release drops at each slot start and rises at the request
Vrel    rel_s   0       pwl(0 0
+ {start+0*slot} 0 {start+0*slot+low+0*tvco/8} 0 {start+0*slot+low+50p+0*tvco/8} {vdd}
+ {start+1*slot} {vdd} {start+1*slot+0.05n} 0 {start+1*slot+low+1*tvco/8} 0 {start+1*slot+low+50p+1*tvco/8} {vdd}
+ {start+2*slot} {vdd} {start+2*slot+0.05n} 0 {start+2*slot+low+2*tvco/8} 0 {start+2*slot+low+50p+2*tvco/8} {vdd}
+ {start+3*slot} {vdd} {start+3*slot+0.05n} 0 {start+3*slot+low+3*tvco/8} 0 {start+3*slot+low+50p+3*tvco/8} {vdd}
+ {start+4*slot} {vdd} {start+4*slot+0.05n} 0 {start+4*slot+low+4*tvco/8} 0 {start+4*slot+low+50p+4*tvco/8} {vdd}
+ {start+5*slot} {vdd} {start+5*slot+0.05n} 0 {start+5*slot+low+5*tvco/8} 0 {start+5*slot+low+50p+5*tvco/8} {vdd}
+ {start+6*slot} {vdd} {start+6*slot+0.05n} 0 {start+6*slot+low+6*tvco/8} 0 {start+6*slot+low+50p+6*tvco/8} {vdd}
+ {start+7*slot} {vdd} {start+7*slot+0.05n} 0 {start+7*slot+low+7*tvco/8} 0 {start+7*slot+low+50p+7*tvco/8} {vdd}
+ {start+8*slot} {vdd} {start+8*slot+0.05n} 0 {start+8*slot+low+0*tvco/8} 0 {start+8*slot+low+50p+0*tvco/8} {vdd}
+ {start+9*slot} {vdd} {start+9*slot+0.05n} 0 {start+9*slot+low+1*tvco/8} 0 {start+9*slot+low+50p+1*tvco/8} {vdd})
Rrel    rel_s   release 1k

* chain powered throughout
Vchn    chn_s   0       {vdd}
Rchn    chn_s   chain_enable 1k

* code k in slot k, changed 0.1 ns after release drops
Vc0     c0_s    0       pwl(0 0
+ {start+1*slot+0.1n} 0 {start+1*slot+0.15n} {vdd} {start+2*slot+0.1n} {vdd} {start+2*slot+0.15n} 0
+ {start+3*slot+0.1n} 0 {start+3*slot+0.15n} {vdd} {start+4*slot+0.1n} {vdd} {start+4*slot+0.15n} 0
+ {start+5*slot+0.1n} 0 {start+5*slot+0.15n} {vdd} {start+6*slot+0.1n} {vdd} {start+6*slot+0.15n} 0
+ {start+7*slot+0.1n} 0 {start+7*slot+0.15n} {vdd} {start+8*slot+0.1n} {vdd} {start+8*slot+0.15n} 0
+ {start+9*slot+0.1n} 0 {start+9*slot+0.15n} {vdd})
Vc1     c1_s    0       pwl(0 0
+ {start+2*slot+0.1n} 0 {start+2*slot+0.15n} {vdd} {start+4*slot+0.1n} {vdd} {start+4*slot+0.15n} 0
+ {start+6*slot+0.1n} 0 {start+6*slot+0.15n} {vdd} {start+8*slot+0.1n} {vdd} {start+8*slot+0.15n} 0)
Vc2     c2_s    0       pwl(0 0
+ {start+4*slot+0.1n} 0 {start+4*slot+0.15n} {vdd} {start+8*slot+0.1n} {vdd} {start+8*slot+0.15n} 0)
Vc3     c3_s    0       pwl(0 0
+ {start+8*slot+0.1n} 0 {start+8*slot+0.15n} {vdd})
Rc0     c0_s    strobe_code0 1k
Rc1     c1_s    strobe_code1 1k
Rc2     c2_s    strobe_code2 1k
Rc3     c3_s    strobe_code3 1k

*------------------------------------------------------------------------------
* divider and receivers
*------------------------------------------------------------------------------
xdiv    vcc vdd 0 clk_p clk_n reset release strobe_code0 strobe_code1
+       strobe_code2 strobe_code3 chain_enable clk_cml_p clk_cml_n strobe_cml_p strobe_cml_n
+       ib_divider divider
xrclk   vcc vdd 0 clk_cml_p clk_cml_n clk_out ib_c2c_clock cml2cmos
xrstb   vcc vdd 0 strobe_cml_p strobe_cml_n strobe_out ib_c2c_strobe cml2cmos
* fll_divider input on the clock pair
xcfp    clk_cml_p  0    cap_cmim w=3u l=3u
xcfn    clk_cml_n  0    cap_cmim w=3u l=3u
* 100 fF loads
xclc    clk_out    0    cap_cmim w=8u l=8u
xcls    strobe_out 0    cap_cmim w=8u l=8u

.control
set num_threads=1
* At the default reltol, or with steps longer than 2.5 ps, npn13G2 devices
* of the core and the clock buffer stop the run with "timestep too small".
* The step is not a divisor of the event times: with 2.5 ps, steps land a
* rounding error short of a breakpoint and the run stops there.
option method=trap rshunt=1e10 reltol=1e-4
* only the vectors that bench/divider_post.sh reads
save v(clk_out) v(strobe_out) v(xdiv.xmain.clr) v(xdiv.xcopy.clr)
save v(xdiv.xmain.xe_p) v(xdiv.xmain.xe_n) v(xdiv.xcopy.xe_p) v(xdiv.xcopy.xe_n)
tran 2.47p 54n

* clear margins, main and copy: clear minus the high level of its clock follower
let xhm  = (v(xdiv.xmain.xe_p)+v(xdiv.xmain.xe_n))/2 + abs(v(xdiv.xmain.xe_p)-v(xdiv.xmain.xe_n))/2
let xhc  = (v(xdiv.xcopy.xe_p)+v(xdiv.xcopy.xe_n))/2 + abs(v(xdiv.xcopy.xe_p)-v(xdiv.xcopy.xe_n))/2
let clear_main = v(xdiv.xmain.clr) - xhm
let clear_copy = v(xdiv.xcopy.clr) - xhc
let x_main = v(xdiv.xmain.xe_p) - v(xdiv.xmain.xe_n)
let x_copy = v(xdiv.xcopy.xe_p) - v(xdiv.xcopy.xe_n)

set wr_singlescale
set wr_vecnames
wrdata divider_out.txt v(clk_out) v(strobe_out) clear_main clear_copy x_main x_copy
.endc

.end
