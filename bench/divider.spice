* divider.spice
*------------------------------------------------------------------------------
* divider.spice  clock duty, strobe delay and release margins
*------------------------------------------------------------------------------
* An 8 GHz tank-level sine drives vco_buffer through the tank's parallel
* resistance, and the divider outputs reach two cml2cmos receivers loaded by
* 100 fF each. The run starts from reset with no node held. Each of the ten
* codes gets one slot, in which the stimulus follows the control logic: hold
* high, code change and chain on, hold low, request high, chain off once the
* copy runs. The request of code k comes k x 15.625 ps (T_vco/8) later in its
* slot, and odd codes drop it again after 0.4 ns, shorter than an output
* period.

.include ../spice/bias.spice
.include ../spice/vco_buffer.spice
.include ../spice/divider.spice
.include ../spice/cml2cmos.spice

.param tvco    = 125p
.param amp     = 0.3                        ; per side, 0.6 V differential tank swing
.param rtank   = 176                        ; per side, Q = 10 at 8 GHz on 0.35 nH
.param first   = 2.5n                       ; start of the slot of code 0
.param slot    = 3.4n
.param tr      = 50p                        ; control edges
.param thold   = 0.3n                       ; hold low, after the slot start
.param treq    = 0.35n                      ; request of code 0, after the slot start
.param step    = 15.625p                    ; request step, T_vco/8
.param tshort  = 0.4n                       ; short request
.param toff    = 1.97n                      ; chain off, after the slot start
.param warm    = 1n                         ; hold low until the slot of code 0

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
xbuffer vcc 0 tank_p tank_n samp_p samp_n clk_p clk_n ib_buffer vco_buffer
* sampler input, about 40 fF a side
xcsp    samp_p  0       cap_cmim w=5u l=5u
xcsn    samp_n  0       cap_cmim w=5u l=5u

*------------------------------------------------------------------------------
* controls, 1 kohm from sources at vdd
*------------------------------------------------------------------------------
Vrst    rst_s   0       pwl(0 {vdd} 0.5n {vdd} {0.5n+tr} 0)
Rrst    rst_s   reset   1k

* hold high at each slot start, low thold later. It is first let go from
* warm to the slot of code 0, so that the copy's receiver sees edges before
* the first release; held from power-up on, it needs about 4 ns to recover.
Vhold   hold_s  0       pwl(0 {vdd} {warm} {vdd} {warm+tr} 0 {first} 0 {first+tr} {vdd}
+ {first+0*slot+thold} {vdd} {first+0*slot+thold+tr} 0 {first+1*slot} 0 {first+1*slot+tr} {vdd}
+ {first+1*slot+thold} {vdd} {first+1*slot+thold+tr} 0 {first+2*slot} 0 {first+2*slot+tr} {vdd}
+ {first+2*slot+thold} {vdd} {first+2*slot+thold+tr} 0 {first+3*slot} 0 {first+3*slot+tr} {vdd}
+ {first+3*slot+thold} {vdd} {first+3*slot+thold+tr} 0 {first+4*slot} 0 {first+4*slot+tr} {vdd}
+ {first+4*slot+thold} {vdd} {first+4*slot+thold+tr} 0 {first+5*slot} 0 {first+5*slot+tr} {vdd}
+ {first+5*slot+thold} {vdd} {first+5*slot+thold+tr} 0 {first+6*slot} 0 {first+6*slot+tr} {vdd}
+ {first+6*slot+thold} {vdd} {first+6*slot+thold+tr} 0 {first+7*slot} 0 {first+7*slot+tr} {vdd}
+ {first+7*slot+thold} {vdd} {first+7*slot+thold+tr} 0 {first+8*slot} 0 {first+8*slot+tr} {vdd}
+ {first+8*slot+thold} {vdd} {first+8*slot+thold+tr} 0 {first+9*slot} 0 {first+9*slot+tr} {vdd}
+ {first+9*slot+thold} {vdd} {first+9*slot+thold+tr} 0)
Rhold   hold_s  hold    1k

* chain on at each slot start, off toff later
Vchn    chn_s   0       pwl(0 0
+ {first+0*slot} 0 {first+0*slot+tr} {vdd} {first+0*slot+toff} {vdd} {first+0*slot+toff+tr} 0
+ {first+1*slot} 0 {first+1*slot+tr} {vdd} {first+1*slot+toff} {vdd} {first+1*slot+toff+tr} 0
+ {first+2*slot} 0 {first+2*slot+tr} {vdd} {first+2*slot+toff} {vdd} {first+2*slot+toff+tr} 0
+ {first+3*slot} 0 {first+3*slot+tr} {vdd} {first+3*slot+toff} {vdd} {first+3*slot+toff+tr} 0
+ {first+4*slot} 0 {first+4*slot+tr} {vdd} {first+4*slot+toff} {vdd} {first+4*slot+toff+tr} 0
+ {first+5*slot} 0 {first+5*slot+tr} {vdd} {first+5*slot+toff} {vdd} {first+5*slot+toff+tr} 0
+ {first+6*slot} 0 {first+6*slot+tr} {vdd} {first+6*slot+toff} {vdd} {first+6*slot+toff+tr} 0
+ {first+7*slot} 0 {first+7*slot+tr} {vdd} {first+7*slot+toff} {vdd} {first+7*slot+toff+tr} 0
+ {first+8*slot} 0 {first+8*slot+tr} {vdd} {first+8*slot+toff} {vdd} {first+8*slot+toff+tr} 0
+ {first+9*slot} 0 {first+9*slot+tr} {vdd} {first+9*slot+toff} {vdd} {first+9*slot+toff+tr} 0)
Rchn    chn_s   chain_enable 1k

* request k x step after treq, long on even codes and short on odd ones
Vreq    req_s   0       pwl(0 0
+ {first+0*slot+treq+0*step} 0 {first+0*slot+treq+0*step+tr} {vdd} {first+1*slot} {vdd} {first+1*slot+tr} 0
+ {first+1*slot+treq+1*step} 0 {first+1*slot+treq+1*step+tr} {vdd} {first+1*slot+treq+1*step+tshort} {vdd} {first+1*slot+treq+1*step+tshort+tr} 0
+ {first+2*slot+treq+2*step} 0 {first+2*slot+treq+2*step+tr} {vdd} {first+3*slot} {vdd} {first+3*slot+tr} 0
+ {first+3*slot+treq+3*step} 0 {first+3*slot+treq+3*step+tr} {vdd} {first+3*slot+treq+3*step+tshort} {vdd} {first+3*slot+treq+3*step+tshort+tr} 0
+ {first+4*slot+treq+4*step} 0 {first+4*slot+treq+4*step+tr} {vdd} {first+5*slot} {vdd} {first+5*slot+tr} 0
+ {first+5*slot+treq+5*step} 0 {first+5*slot+treq+5*step+tr} {vdd} {first+5*slot+treq+5*step+tshort} {vdd} {first+5*slot+treq+5*step+tshort+tr} 0
+ {first+6*slot+treq+6*step} 0 {first+6*slot+treq+6*step+tr} {vdd} {first+7*slot} {vdd} {first+7*slot+tr} 0
+ {first+7*slot+treq+7*step} 0 {first+7*slot+treq+7*step+tr} {vdd} {first+7*slot+treq+7*step+tshort} {vdd} {first+7*slot+treq+7*step+tshort+tr} 0
+ {first+8*slot+treq+8*step} 0 {first+8*slot+treq+8*step+tr} {vdd} {first+9*slot} {vdd} {first+9*slot+tr} 0
+ {first+9*slot+treq+9*step} 0 {first+9*slot+treq+9*step+tr} {vdd} {first+9*slot+treq+9*step+tshort} {vdd} {first+9*slot+treq+9*step+tshort+tr} 0)
Rreq    req_s   request 1k

* code k in slot k, changed at the slot start
Vc0     c0_s    0       pwl(0 0
+ {first+1*slot} 0 {first+1*slot+tr} {vdd} {first+2*slot} {vdd} {first+2*slot+tr} 0
+ {first+3*slot} 0 {first+3*slot+tr} {vdd} {first+4*slot} {vdd} {first+4*slot+tr} 0
+ {first+5*slot} 0 {first+5*slot+tr} {vdd} {first+6*slot} {vdd} {first+6*slot+tr} 0
+ {first+7*slot} 0 {first+7*slot+tr} {vdd} {first+8*slot} {vdd} {first+8*slot+tr} 0
+ {first+9*slot} 0 {first+9*slot+tr} {vdd})
Vc1     c1_s    0       pwl(0 0
+ {first+2*slot} 0 {first+2*slot+tr} {vdd} {first+4*slot} {vdd} {first+4*slot+tr} 0
+ {first+6*slot} 0 {first+6*slot+tr} {vdd} {first+8*slot} {vdd} {first+8*slot+tr} 0)
Vc2     c2_s    0       pwl(0 0
+ {first+4*slot} 0 {first+4*slot+tr} {vdd} {first+8*slot} {vdd} {first+8*slot+tr} 0)
Vc3     c3_s    0       pwl(0 0
+ {first+8*slot} 0 {first+8*slot+tr} {vdd})
Rc0     c0_s    strobe_code0 1k
Rc1     c1_s    strobe_code1 1k
Rc2     c2_s    strobe_code2 1k
Rc3     c3_s    strobe_code3 1k

*------------------------------------------------------------------------------
* divider and receivers
*------------------------------------------------------------------------------
xdiv    vcc vdd 0 clk_p clk_n reset hold request strobe_code0 strobe_code1
+       strobe_code2 strobe_code3 chain_enable clk_cml_p clk_cml_n strobe_cml_p strobe_cml_n
+       ib_divider divider
xrclk   vcc vdd 0 clk_cml_p clk_cml_n clk_out ib_c2c_clock cml2cmos
xrstb   vcc vdd 0 strobe_cml_p strobe_cml_n strobe_out ib_c2c_strobe cml2cmos
* fll_divider input follower pair on the clock pair, as the divider's twin on
* the strobe pair
xqfp    vcc     clk_cml_p fll_p 0 npn13G2 Nx=1 selft=0
xqfn    vcc     clk_cml_n fll_n 0 npn13G2 Nx=1 selft=0
xrfp    fll_p   0       0       rppd w=0.5u l=90u
xrfn    fll_n   0       0       rppd w=0.5u l=90u
xwfp    fll_p   0       cparasitic c=50f
xwfn    fll_n   0       cparasitic c=50f
* 100 fF loads
xclc    clk_out    0    cap_cmim w=8u l=8u
xcls    strobe_out 0    cap_cmim w=8u l=8u

.control
set num_threads=1
option method=trap rshunt=1e8 reltol=1e-4 itl1=1000 itl6=1000
save v(clk_out) v(strobe_out) v(xdiv.xmain.clr) v(xdiv.xcopy.clr)
save v(xdiv.xmain.xe_p) v(xdiv.xmain.xe_n) v(xdiv.xcopy.xe_p) v(xdiv.xcopy.xe_n)
save v(xdiv.fc) v(xdiv.ptap) v(xdiv.g_p) v(xdiv.g_n) v(xdiv.ch_p) v(xdiv.ch_n) v(xdiv.tw_p) v(xdiv.tw_n)
save v(xdiv.l1_p) v(xdiv.l1_n) v(xdiv.l2_p) v(xdiv.l2_n) v(xdiv.l10_p) v(xdiv.l10_n)
save v(xdiv.qm_p) v(xdiv.qm_n) v(xdiv.qc_p) v(xdiv.qc_n) v(clk_cml_p) v(clk_cml_n) v(strobe_cml_p) v(strobe_cml_n)
tran 4.93p 36.5n

let xhm  = (v(xdiv.xmain.xe_p)+v(xdiv.xmain.xe_n))/2 + abs(v(xdiv.xmain.xe_p)-v(xdiv.xmain.xe_n))/2
let xhc  = (v(xdiv.xcopy.xe_p)+v(xdiv.xcopy.xe_n))/2 + abs(v(xdiv.xcopy.xe_p)-v(xdiv.xcopy.xe_n))/2
let clear_main = v(xdiv.xmain.clr) - xhm
let clear_copy = v(xdiv.xcopy.clr) - xhc
let x_main = v(xdiv.xmain.xe_p) - v(xdiv.xmain.xe_n)
let x_copy = v(xdiv.xcopy.xe_p) - v(xdiv.xcopy.xe_n)
let force_copy = v(xdiv.fc) - xhc
let g = v(xdiv.g_p) - v(xdiv.g_n)
let chain_clock = v(xdiv.ch_p) - v(xdiv.ch_n)
let first_clock = v(xdiv.tw_p) - v(xdiv.tw_n)
let latch1 = v(xdiv.l1_p) - v(xdiv.l1_n)
let latch2 = v(xdiv.l2_p) - v(xdiv.l2_n)
let latch10 = v(xdiv.l10_p) - v(xdiv.l10_n)
let main_cml = v(clk_cml_p) - v(clk_cml_n)
let copy_cml = v(strobe_cml_p) - v(strobe_cml_n)

* pulse low level against the copy's clock high level, late in each slot
let low_margin = 1
let k = 0
while k < 10
  let from = 2.5n + k * 3.4n + 2.05n
  let to = from + 1.3n
  meas tran force_high MAX force_copy from=$&from to=$&to
  if -force_high < low_margin
    let low_margin = -force_high
  end
  let k = k + 1
end
let low_margin_mv = low_margin * 1000
echo "release_low_margin_mv = $&low_margin_mv"

set wr_singlescale
set wr_vecnames
wrdata divider_out.txt v(clk_out) v(strobe_out) clear_main clear_copy x_main x_copy force_copy g chain_clock first_clock latch1 latch2 latch10 main_cml copy_cml
.endc

.end
