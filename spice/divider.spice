* divider.spice
*------------------------------------------------------------------------------
* divider.spice  50% divide-by-5, strobe copy and release chain
*------------------------------------------------------------------------------
* Odd divider after "The Design of High Performance CMOS Odd Divider"
* (Gao and Li, Acta Electronica Sinica, 2004, sections 2 and 3).
* Gate delays quote tables/cml_slow.txt (slow corner, 300 mV swing).
* Self-heating is off on every HBT, as in vco_buffer, to keep the operating
* point solvable at 105 C.

*------------------------------------------------------------------------------
* CML latch, transparent while cp is high
*------------------------------------------------------------------------------
.subckt divider_latch vcc vss dp dn cp cn qp qn t vb lre=1.6u lrl=2u
XQ1   sa   cp   t    vss  npn13G2 Nx=1 selft=0
XQ2   sb   cn   t    vss  npn13G2 Nx=1 selft=0
XQ3   qn   dp   sa   vss  npn13G2 Nx=1 selft=0
XQ4   qp   dn   sa   vss  npn13G2 Nx=1 selft=0
XQ5   qn   qp   sb   vss  npn13G2 Nx=1 selft=0
XQ6   qp   qn   sb   vss  npn13G2 Nx=1 selft=0
XQ7   t    vb   e    vss  npn13G2 Nx=1 selft=0
XRE   e    vss  vss  rppd w=1u l={lre}
XRA   vcc  qp   vss  rppd w=1u l={lrl}
XRB   vcc  qn   vss  rppd w=1u l={lrl}
XWA   qp   vss  cparasitic c=3f
XWB   qn   vss  cparasitic c=3f
.ends divider_latch

*------------------------------------------------------------------------------
* CML latch with its input tied high
*------------------------------------------------------------------------------
.subckt divider_set vcc vss cp cn qp qn t vb lre=1.6u lrl=2u
XQ1   qn   cp   t    vss  npn13G2 Nx=1 selft=0
XQ2   sb   cn   t    vss  npn13G2 Nx=1 selft=0
XQ5   qn   qp   sb   vss  npn13G2 Nx=1 selft=0
XQ6   qp   qn   sb   vss  npn13G2 Nx=1 selft=0
XQ7   t    vb   e    vss  npn13G2 Nx=1 selft=0
XRE   e    vss  vss  rppd w=1u l={lre}
XRA   vcc  qp   vss  rppd w=1u l={lrl}
XRB   vcc  qn   vss  rppd w=1u l={lrl}
XWA   qp   vss  cparasitic c=3f
XWB   qn   vss  cparasitic c=3f
.ends divider_set

*------------------------------------------------------------------------------
* CML latch on a fixed hv nmos tail, 0.4 V swing
*------------------------------------------------------------------------------
* Its current comes from the mirror rail, set from vcc, so its swing follows
* the rppd and not the bias block's output, which spreads by 25% over the
* mismatch seeds at fast.
.subckt divider_latch_fixed vcc vss dp dn cp cn qp qn t vg
XQ1   sa   cp   t    vss  npn13G2 Nx=1 selft=0
XQ2   sb   cn   t    vss  npn13G2 Nx=1 selft=0
XQ3   qn   dp   sa   vss  npn13G2 Nx=1 selft=0
XQ4   qp   dn   sa   vss  npn13G2 Nx=1 selft=0
XQ5   qn   qp   sb   vss  npn13G2 Nx=1 selft=0
XQ6   qp   qn   sb   vss  npn13G2 Nx=1 selft=0
XMT   t    vg   s    vss  sg13_hv_nmos w=96u l=0.5u ng=48 as=20.64p ad=18.58p ps=151.7u pd=128.9u   ; 0.6 mA, 12 x the diode
XRS   s    vss  vss  rppd w=12u l=7.5u
XRA   vcc  qp   vss  rppd w=1u l=2.7u                  ; 675 ohm, 0.4 V
XRB   vcc  qn   vss  rppd w=1u l=2.7u
XWA   qp   vss  cparasitic c=3f
XWB   qn   vss  cparasitic c=3f
.ends divider_latch_fixed

*------------------------------------------------------------------------------
* CML latch of the release chain, hv nmos tail
*------------------------------------------------------------------------------
* The tail is a MOS so that an unpowered latch leaves no npn13G2 with a high
* VCE. Its gate stays at the mirror level and its return is switched.
.subckt divider_chain vcc vss dp dn cp cn qp qn vg ret
XQ1   sa   cp   t    vss  npn13G2 Nx=1 selft=0
XQ2   sb   cn   t    vss  npn13G2 Nx=1 selft=0
XQ3   qn   dp   sa   vss  npn13G2 Nx=1 selft=0
XQ4   qp   dn   sa   vss  npn13G2 Nx=1 selft=0
XQ5   qn   qp   sb   vss  npn13G2 Nx=1 selft=0
XQ6   qp   qn   sb   vss  npn13G2 Nx=1 selft=0
XMT   t    vg   s    vss  sg13_hv_nmos w=96u l=0.5u ng=48 as=20.64p ad=18.58p ps=151.7u pd=128.9u   ; 0.6 mA, 12 x the diode
XRS   s    ret  vss  rppd w=12u l=7.5u
XRA   vcc  qp   vss  rppd w=1u l=2u
XRB   vcc  qn   vss  rppd w=1u l=2u
XWA   qp   vss  cparasitic c=3f
XWB   qn   vss  cparasitic c=3f
.ends divider_chain

*------------------------------------------------------------------------------
* CML buffer on a rail one VBE below vcc, hv nmos tail
*------------------------------------------------------------------------------
* Its levels are those of a follower, so buffers chain without followers and
* no pair sees more than one VBE across it.
.subckt divider_buffer vcc vss ip in op on rail vg ret
XQ1   on   ip   t    vss  npn13G2 Nx=1 selft=0
XQ2   op   in   t    vss  npn13G2 Nx=1 selft=0
XMT   t    vg   s    vss  sg13_hv_nmos w=96u l=0.5u ng=48 as=20.64p ad=18.58p ps=151.7u pd=128.9u   ; 0.6 mA, as a chain latch
XRS   s    ret  vss  rppd w=12u l=7.5u
XRA   rail op   vss  rppd w=1u l=2u
XRB   rail on   vss  rppd w=1u l=2u
XWA   op   vss  cparasitic c=40f
XWB   on   vss  cparasitic c=40f
.ends divider_buffer

*------------------------------------------------------------------------------
* Tail steering into one output, beside the clock pair
*------------------------------------------------------------------------------
* The steering base sits 150 mV above the clock high level when active, so it
* takes the whole tail. The cascode keeps the collector below 1.5 V VCE, and
* its bleed keeps it there while the steer is off.
.subckt divider_steer vcc vss q s t vcas
XQ1   x    s    t    vss  npn13G2 Nx=1 selft=0
XQ2   q    vcas x    vss  npn13G2 Nx=1 selft=0
XRX   x    vss  vss  rhigh w=0.5u l=150u               ; about 6 uA
XWX   x    vss  cparasitic c=2f
.ends divider_steer

*------------------------------------------------------------------------------
* CML XOR
*------------------------------------------------------------------------------
.subckt divider_xor vcc vss ap an bp bn yp yn vb
XQ1   sa   bp   t    vss  npn13G2 Nx=1 selft=0
XQ2   sb   bn   t    vss  npn13G2 Nx=1 selft=0
XQ3   yn   ap   sa   vss  npn13G2 Nx=1 selft=0
XQ4   yp   an   sa   vss  npn13G2 Nx=1 selft=0
XQ5   yp   ap   sb   vss  npn13G2 Nx=1 selft=0
XQ6   yn   an   sb   vss  npn13G2 Nx=1 selft=0
XQ7   t    vb   e    vss  npn13G2 Nx=1 selft=0
XRE   e    vss  vss  rppd w=1u l=1.6u
XRA   vcc  yp   vss  rppd w=1u l=2u
XRB   vcc  yn   vss  rppd w=1u l=2u
XWA   yp   vss  cparasitic c=3f
XWB   yn   vss  cparasitic c=3f
.ends divider_xor

*------------------------------------------------------------------------------
* Emitter follower pair
*------------------------------------------------------------------------------
.subckt divider_follow vcc vss ip in op on lef=13u
XQ1   vcc  ip   op   vss  npn13G2 Nx=1 selft=0
XQ2   vcc  in   on   vss  npn13G2 Nx=1 selft=0
XRA   op   vss  vss  rppd w=0.5u l={lef}
XRB   on   vss  vss  rppd w=0.5u l={lef}
XWA   op   vss  cparasitic c=3f
XWB   on   vss  cparasitic c=3f
.ends divider_follow

*------------------------------------------------------------------------------
* Emitter follower pair with a 150 mV series drop
*------------------------------------------------------------------------------
.subckt divider_shift vcc vss ip in op on
XQ1   vcc  ip   ep   vss  npn13G2 Nx=1 selft=0
XQ2   vcc  in   en   vss  npn13G2 Nx=1 selft=0
XRP   ep   op   vss  rppd w=1u l=2.4u                  ; 600 ohm at 0.25 mA
XRN   en   on   vss  rppd w=1u l=2.4u
XRA   op   vss  vss  rppd w=0.5u l=17u
XRB   on   vss  vss  rppd w=0.5u l=17u
XWA   op   vss  cparasitic c=3f
XWB   on   vss  cparasitic c=3f
.ends divider_shift

*------------------------------------------------------------------------------
* Clock polarity stage, two pairs on shared loads
*------------------------------------------------------------------------------
* The pair whose return is switched to vss passes the clock, the other
* carries nothing. MOS tails, because these pairs sit one level down from vcc.
.subckt divider_polarity vcc vss ip in op on vg rs rx
XQ1   on   ip   ta   vss  npn13G2 Nx=1 selft=0
XQ2   op   in   ta   vss  npn13G2 Nx=1 selft=0
XQ3   op   ip   tb   vss  npn13G2 Nx=1 selft=0
XQ4   on   in   tb   vss  npn13G2 Nx=1 selft=0
XMA   ta   vg   sa   vss  sg13_hv_nmos w=128u l=0.5u ng=64 as=27.52p ad=24.77p ps=202.2u pd=171.9u   ; 0.8 mA
XMB   tb   vg   sb   vss  sg13_hv_nmos w=128u l=0.5u ng=64 as=27.52p ad=24.77p ps=202.2u pd=171.9u
XRSA  sa   ra   vss  rppd w=16u l=7.5u
XRSB  sb   rb   vss  rppd w=16u l=7.5u
XMSA  ra   rs   vss  vss  sg13_lv_nmos w=16u l=0.13u ng=4 as=3.4p ad=2.7p ps=22u pd=18u
XMSB  rb   rx   vss  vss  sg13_lv_nmos w=16u l=0.13u ng=4 as=3.4p ad=2.7p ps=22u pd=18u
XRBA  ra   vss  vss  rhigh w=0.5u l=40u                ; defines an open return
XRBB  rb   vss  vss  rhigh w=0.5u l=40u
XRA   vcc  op   vss  rppd w=2u l=2.9u                  ; 375 ohm, 300 mV
XRB   vcc  on   vss  rppd w=2u l=2.9u
XWA   op   vss  cparasitic c=10f
XWB   on   vss  cparasitic c=10f
.ends divider_polarity

*------------------------------------------------------------------------------
* Divide-by-5 core with its output buffer
*------------------------------------------------------------------------------
* x = clock xnor q clocks the counter latch s1 and shows the spurious rising
* edge after each toggle. y = clock xor m clocks m2 and f, and f is the clear.
* The clear of s1 is released through a weak follower, so it outlasts the close
* of the spurious window by one gate delay. force above the clock high level
* steers every latch to the preset state: s1 and m2 clear, f set, m and q low.
.subckt divider_core vcc vss cp cn out_p out_n qe_p qe_n force vb vcas vg

* clock followers, 0.25 mA
Xcf   vcc vss cp cn ck_p ck_n divider_follow lef=18u

* xor gates, 0.6 mA (slow table: 15 ps lower level with follower)
Xxx   vcc vss q_p q_n ck_p ck_n x_p x_n vb divider_xor
Xxy   vcc vss m_n m_p ck_p ck_n y_p y_n vb divider_xor
* The shift, not the xor's loads, takes the clock levels 150 mV under the
* preset level, so that no xor input pair saturates.
Xxf   vcc vss x_p x_n xe_p xe_n divider_shift
Xyf   vcc vss y_p y_n ye_p ye_n divider_shift

* counter, 0.6 mA latches (slow table: 10 ps upper level)
Xs1   vcc vss xe_p xe_n s1_p s1_n ts1 vb divider_set
Xm2   vcc vss s1_p s1_n ye_n ye_p m2_p m2_n tm2 vb divider_latch
Xf    vcc vss m2_p m2_n ye_p ye_n f_p f_n tf vg divider_latch_fixed   ; fixed swing for the clear margins
Xff   vcc vss f_p f_n fe_p fe_n divider_shift

* clear of s1
XQc   vcc  f_p  clr  vss  npn13G2 Nx=1 selft=0
XRc   clr  vss  vss  rppd w=0.5u l=44u                 ; 0.1 mA, slow release for hold margin
Xc1   vcc vss s1_p clr ts1 vcas divider_steer

* toggle stage, master 0.4 mA
Xtm   vcc vss q_n q_p fe_n fe_p m_p m_n ttm vb divider_latch lre=2.4u lrl=3u
Xts   vcc vss m_p m_n fe_p fe_n q_p q_n tts vb divider_latch

* preset
Xps1  vcc vss s1_p force ts1 vcas divider_steer
Xpm2  vcc vss m2_p force tm2 vcas divider_steer
Xpf   vcc vss f_n  force tf  vcas divider_steer
Xptm  vcc vss m_p  force ttm vcas divider_steer
Xpts  vcc vss q_p  force tts vcas divider_steer
XWQP  q_p  vss  cparasitic c=5f
XWQN  q_n  vss  cparasitic c=5f

* output follower and buffer, 0.8 mA into 375 ohm
Xof   vcc vss q_p q_n qe_p qe_n divider_shift
XQo1  out_n qe_p to   vss  npn13G2 Nx=1 selft=0
XQo2  out_p qe_n to   vss  npn13G2 Nx=1 selft=0
XQo3  to   vb   eo   vss  npn13G2 Nx=1 selft=0
XReo  eo   vss  vss  rppd w=1u l=1.1u
XRoa  vcc  out_p vss rppd w=2u l=2.9u
XRob  vcc  out_n vss rppd w=2u l=2.9u
XWoa  out_p vss cparasitic c=10f
XWob  out_n vss cparasitic c=10f
.ends divider_core

*------------------------------------------------------------------------------
* Preset level, vcc while on is low, 0.5 V down while it is high
*------------------------------------------------------------------------------
.subckt divider_level vcc vss lv vg on
XRL   vcc  lv   vss  rppd w=1u l=3.6u                  ; 0.9 kohm
XMS   lv   vg   s    vss  sg13_hv_nmos w=88u l=0.5u ng=44 as=18.92p ad=17.03p ps=139.0u pd=118.2u   ; 0.55 mA
XRS   s    r    vss  rppd w=11u l=7.5u
XMR   r    on   vss  vss  sg13_lv_nmos w=12u l=0.13u ng=3 as=2.6p ad=2.0p ps=17u pd=13u
XRB   r    vss  vss  rhigh w=0.5u l=40u                ; defines an open return
XWL   lv   vss  cparasitic c=3f
.ends divider_level

*------------------------------------------------------------------------------
* Block
*------------------------------------------------------------------------------
.subckt divider vcc vdd vss clk_p clk_n reset hold request strobe_code0 strobe_code1
+ strobe_code2 strobe_code3 chain_enable clk_out_p clk_out_n strobe_p strobe_n ibias

*==============================================================================
* Bias
*==============================================================================
* two diodes over 0.3 V put ibias near 2 V, the follower drives every npn tail
XQB1  ibias ibias bm   vss  npn13G2 Nx=1 selft=0
XQB2  bm   bm   be   vss  npn13G2 Nx=1 selft=0
XRB1  be   vss  vss  rppd w=0.5u l=12u                 ; 6 kohm
XQBD  vcc  vcc  bc   vss  npn13G2 Nx=1 selft=0           ; keeps XQB3 under 1.5 V VCE
XQB3  bc   ibias vb  vss  npn13G2 Nx=1 selft=0
XRB2  vb   vss  vss  rppd w=0.5u l=100u                ; 20 uA

* 0.5 mA diode of the MOS tails, set from vcc so that swing follows the rppd.
* Every switched tail gate charges from vgn, so it is stiff and decoupled,
* and the twin's gates are driven through the same inverters as the copy's.
XRG   vcc  vgn  vss  rppd w=1u l=15.5u                 ; 3.9 kohm
XMG   vgn  vgn  sg   vss  sg13_hv_nmos w=80u l=0.5u ng=40 as=17.20p ad=15.48p ps=126.4u pd=107.4u
XRGS  sg   vss  vss  rppd w=10u l=7.5u
XCG   vgn  vss  cap_cmim w=36u l=36u                   ; 2 pF

* steer cascode bases 0.2 V below vcc, so that neither an active steer
* nor its cascode is driven more than 0.3 V into saturation
XRV1  vcc  vcas vss  rppd w=1u l=4u                    ; 1 kohm
XRV2  vcas vss  vss  rppd w=0.5u l=30u                 ; 15 kohm
XCV   vcas vss  cap_cmim w=25u l=25u                   ; 1 pF

*==============================================================================
* Clock polarity stages
*==============================================================================
* The main's twin is fixed straight, so both clock paths carry the same gain,
* load and delay.
Xpm   vcc vss clk_p clk_n cm_p cm_n vgn vdd vss divider_polarity
Xpc   vcc vss clk_p clk_n cc_p cc_n vgn n0 strobe_code0 divider_polarity
XWCP  clk_p vss cparasitic c=5f
XWCN  clk_n vss cparasitic c=5f

*==============================================================================
* Main divider and strobe copy
*==============================================================================
Xmain vcc vss cm_p cm_n clk_out_p clk_out_n qm_p qm_n fm vb vcas vgn divider_core
Xcopy vcc vss cc_p cc_n strobe_p strobe_n qc_p qc_n fc vb vcas vgn divider_core

* FLL divider input on the clock output, its twin on the strobe output
XQD1  vcc  strobe_p dd_p vss npn13G2 Nx=1 selft=0
XQD2  vcc  strobe_n dd_n vss npn13G2 Nx=1 selft=0
XRD1  dd_p vss  vss  rppd w=0.5u l=90u                 ; 0.1 mA
XRD2  dd_n vss  vss  rppd w=0.5u l=90u
XWD1  dd_p vss  cparasitic c=50f                       ; its clock pairs and wire
XWD2  dd_n vss  cparasitic c=50f

* the release flip-flop's clock pairs on the main output, their twins on the
* copy's, with collectors one VBE below vcc as the latches' are
XQE1  dump qc_p ee1  vss  npn13G2 Nx=1 selft=0
XQE2  dump qc_n ee1  vss  npn13G2 Nx=1 selft=0
XQE3  dump qc_p ee2  vss  npn13G2 Nx=1 selft=0
XQE4  dump qc_n ee2  vss  npn13G2 Nx=1 selft=0
XRE1  ee1  vss  vss  rppd w=0.5u l=24u                 ; 0.3 mA
XRE2  ee2  vss  vss  rppd w=0.5u l=24u

*==============================================================================
* Presets
*==============================================================================
* reset forces the main divider
Xlr   vcc vss lrst vgn nrst divider_level
XQFM  vcc  lrst fm   vss  npn13G2 Nx=4 selft=0
XRFM  fm   vss  vss  rppd w=2u l=32u                   ; 0.6 mA, the density of the clock followers

* the release pulse or the hold forces the copy
Xlh   vcc vss lhold vgn nhold divider_level
XQFH  vcc  lhold fc  vss  npn13G2 Nx=4 selft=0
XQFP  vcc  ptap fc   vss  npn13G2 Nx=4 selft=0
XRFC  fc   vss  vss  rppd w=2u l=32u

*==============================================================================
* Release flip-flop, clocked by the main output
*==============================================================================
* request held from its rising edge until the next hold, so that a request
* shorter than an output period is still sampled
Xrq1  vdd vss hold reqb req divider_nor2
Xrq2  vdd vss request req reqb divider_nor2

* request levels, 0.3 V
XRD3  vcc  d_p  vss  rppd w=1u l=4u                    ; 1 kohm
XRD4  vcc  d_n  vss  rppd w=1u l=4u
XMD1  d_p  vgn  sd1  vss sg13_hv_nmos w=48u l=0.5u ng=24 as=10.32p ad=9.29p ps=75.8u pd=64.5u   ; 0.3 mA
XMD2  d_n  vgn  sd2  vss sg13_hv_nmos w=48u l=0.5u ng=24 as=10.32p ad=9.29p ps=75.8u pd=64.5u
XRSD1 sd1  rd1  vss  rppd w=6u l=7.5u
XRSD2 sd2  rd2  vss  rppd w=6u l=7.5u
XMR1  rd1  reqb vss  vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=1.7p ad=1.4p ps=11u pd=9u
XMR2  rd2  req  vss  vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=1.7p ad=1.4p ps=11u pd=9u
XRQ1  rd1  vss  vss  rhigh w=0.5u l=40u                ; define the open returns
XRQ2  rd2  vss  vss  rhigh w=0.5u l=40u

* g rises on the main output's rising edge, 0.3 mA latches
Xgm   vcc vss d_p d_n qm_n qm_p a_p a_n tg1 vb divider_latch lre=3.2u lrl=4u
Xgs   vcc vss a_p a_n qm_p qm_n g_p g_n tg2 vb divider_latch lre=3.2u lrl=4u

* The hold clears both latches, because a request left from the last code
* would otherwise pass the master and raise g as soon as the hold falls.
XQGH  vcc  lhold gh  vss  npn13G2 Nx=1 selft=0
XRGH  gh   vss  vss  rppd w=0.5u l=30u                 ; 0.15 mA
Xgc   vcc vss g_p gh tg2 vcas divider_steer
Xac   vcc vss a_p gh tg1 vcas divider_steer

*==============================================================================
* Release chain, clocked by the copy's clock
*==============================================================================
* The chain runs on the copy's polarity stage, so that the selected tap's
* edge keeps its place in the copy's release window on both clock
* polarities. Its first latch runs on the main's clock, so that g meets it
* at the same phase on both parities; on odd codes it is then transparent
* with the second, one half-cycle less.
XQH1  vcc  cc_p ch_p vss  npn13G2 Nx=1 selft=0
XQH2  vcc  cc_n ch_n vss  npn13G2 Nx=1 selft=0
XMH1  ch_p vgn  sh1  vss  sg13_hv_nmos w=48u l=0.5u ng=24 as=10.32p ad=9.29p ps=75.8u pd=64.5u   ; 0.3 mA
XMH2  ch_n vgn  sh2  vss  sg13_hv_nmos w=48u l=0.5u ng=24 as=10.32p ad=9.29p ps=75.8u pd=64.5u
XRSH1 sh1  rc   vss  rppd w=6u l=7.5u
XRSH2 sh2  rc   vss  rppd w=6u l=7.5u
XWH1  ch_p vss  cparasitic c=10f
XWH2  ch_n vss  cparasitic c=10f

* its twin on the main's clock, which also clocks the first latch
XQT1  vcc  cm_p mt_p vss  npn13G2 Nx=1 selft=0
XQT2  vcc  cm_n mt_n vss  npn13G2 Nx=1 selft=0
XMT1  mt_p vgn  st1  vss  sg13_hv_nmos w=48u l=0.5u ng=24 as=10.32p ad=9.29p ps=75.8u pd=64.5u
XMT2  mt_n vgn  st2  vss  sg13_hv_nmos w=48u l=0.5u ng=24 as=10.32p ad=9.29p ps=75.8u pd=64.5u
XRST1 st1  rc   vss  rppd w=6u l=7.5u
XRST2 st2  rc   vss  rppd w=6u l=7.5u
XWT1  mt_p vss  cparasitic c=10f
XWT2  mt_n vss  cparasitic c=10f

* Two buffers delay the first latch's clock by about 40 ps, so that g,
* which comes through the main output and the release flip-flop, reaches
* that latch near the middle of its window at every corner.
Xbd1  vcc vss mt_p mt_n dt_p dt_n drail vgn rc divider_buffer
Xbd2  vcc vss dt_p dt_n tw_p tw_n drail vgn rc divider_buffer
XQDR  vcc  vcc  drail vss  npn13G2 Nx=2 selft=0           ; 1.2 mA, constant while both run
XRDR  drail vss  vss  rhigh w=0.5u l=150u              ; defines it while the chain is off
XCDR  drail vss  cap_cmim w=10u l=10u                  ; 0.15 pF

* chain power, about 8 mA through the return switch. The switch opens about
* 0.5 ns after chain_enable falls, once the keepers hold the taps, because an
* unpowered latch puts both tap inputs at vcc within 20 ps.
Xce1  vdd vss chain_enable ce1 divider_inv
XRCE  ce1  ce2  vss  rppd w=0.5u l=20u                 ; 10 kohm
XCCE  ce2  vss  cap_cmim w=5u l=5u
Xce3  vdd vss ce2 ce3 divider_inv
Xce4  vdd vss chain_enable ce3 ce4 divider_nor2
Xce5  vdd vss ce4 chain_on divider_inv
XMC   rc   chain_on vss vss sg13_lv_nmos w=80u l=0.13u ng=16 as=17p ad=14p ps=110u pd=90u
XRBC  rc   vss  vss  rhigh w=0.5u l=40u                ; defines the open return

* One half-cycle a latch, taps after latches 12, 4, 6, 8 and 10. Tap 1 sits
* one output period after latch 2, because on the inverted clock latch 2 is
* transparent with the first and ended the pulse about 45 ps after g, too
* short to preset the copy.
Xl1   vcc vss g_p g_n tw_p tw_n l1_p l1_n vgn rc divider_chain
Xl2   vcc vss l1_p l1_n ch_n ch_p l2_p l2_n vgn rc divider_chain
Xl3   vcc vss l2_p l2_n ch_p ch_n l3_p l3_n vgn rc divider_chain
Xl4   vcc vss l3_p l3_n ch_n ch_p l4_p l4_n vgn rc divider_chain
Xl5   vcc vss l4_p l4_n ch_p ch_n l5_p l5_n vgn rc divider_chain
Xl6   vcc vss l5_p l5_n ch_n ch_p l6_p l6_n vgn rc divider_chain
Xl7   vcc vss l6_p l6_n ch_p ch_n l7_p l7_n vgn rc divider_chain
Xl8   vcc vss l7_p l7_n ch_n ch_p l8_p l8_n vgn rc divider_chain
Xl9   vcc vss l8_p l8_n ch_p ch_n l9_p l9_n vgn rc divider_chain
Xl10  vcc vss l9_p l9_n ch_n ch_p l10_p l10_n vgn rc divider_chain
Xl11  vcc vss l10_p l10_n ch_p ch_n l11_p l11_n vgn rc divider_chain
Xl12  vcc vss l11_p l11_n ch_n ch_p l12_p l12_n vgn rc divider_chain

*==============================================================================
* Release gate, pulse = g and not tap
*==============================================================================
* The pulse is pulled low by g low or by the selected tap high, each through
* its own pair on follower levels, so that no pair saturates with both pulls.
* Only the decoded tap's tail carries current. Each tap's keeper takes that
* tail while the chain is off, when the unpowered latches leave both tap
* inputs at vcc, so the pulse stays low.
Xt1   vcc vss l12_p l12_n ptap dump vgn on1 keep divider_tap
Xt2   vcc vss l4_p l4_n ptap dump vgn on2 keep divider_tap
Xt3   vcc vss l6_p l6_n ptap dump vgn on3 keep divider_tap
Xt4   vcc vss l8_p l8_n ptap dump vgn on4 keep divider_tap
Xt5   vcc vss l10_p l10_n ptap dump vgn on5 keep divider_tap

* g pair, 0.5 mA from the mirror rail as the taps' tails, so that g low pulls
* the pulse 0.45 V down whatever the bias block gives
Xgf   vcc vss g_p g_n gf_p gf_n divider_follow lef=30u
XQG1  dump gf_p tgp  vss  npn13G2 Nx=1 selft=0
XQG2  ptap gf_n tgp  vss  npn13G2 Nx=1 selft=0
XMGT  tgp  vgn  sgp  vss  sg13_hv_nmos w=80u l=0.5u ng=40 as=17.20p ad=15.48p ps=126.4u pd=107.4u
XRGT  sgp  vss  vss  rppd w=10u l=7.5u

* dump of the pairs' other sides, one VBE below vcc so that no pair sees
* more than 1.5 V VCE while its side is off
XQDL  vcc  vcc  dump vss  npn13G2 Nx=2 selft=0
XRDL  dump vss  vss  rhigh w=0.5u l=150u               ; defines it while nothing flows

* pulse load, 0.45 V a pull
XRP   vcc  ptap vss  rppd w=1u l=3.6u                  ; 0.9 kohm
XWP   ptap vss  cparasitic c=5f

* keeper level, one follower below vcc while the chain is off, 2.3 V down
* while it runs; it rises in about 0.3 ns. A follower, so that it tracks the
* tap followers' VBE and never drives a keeper into saturation.
XRK   vcc  kb   vss  rppd w=0.5u l=12u                 ; 6 kohm
XQKF  vcc  kb   keep vss  npn13G2 Nx=1 selft=0
XRKF  keep vss  vss  rppd w=0.5u l=30u                 ; 0.15 mA
XMK   kb   vgn  sk   vss  sg13_hv_nmos w=40u l=0.5u ng=20 as=8.6p ad=7.7p ps=63.2u pd=53.7u   ; 0.25 mA
XRSK  sk   rk   vss  rppd w=5u l=7.5u
XMKS  rk   chain_enable vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.7p ad=1.4p ps=11u pd=9u
XRKB  rk   vss  vss  rhigh w=0.5u l=40u                ; defines the open return

*==============================================================================
* Control logic, 1.2 V
*==============================================================================
Xn0   vdd vss strobe_code0 n0 divider_inv
Xn1   vdd vss strobe_code1 n1 divider_inv
Xn2   vdd vss strobe_code2 n2 divider_inv
Xn3   vdd vss strobe_code3 n3 divider_inv

* code predecode
Xp0   vdd vss strobe_code1 strobe_code0 p0 divider_nor2
Xp1   vdd vss strobe_code1 n0 p1 divider_nor2
Xp2   vdd vss n1 strobe_code0 p2 divider_nor2
Xp3   vdd vss n1 n0 p3 divider_nor2
Xq0   vdd vss strobe_code3 strobe_code2 q0 divider_nor2
Xq1   vdd vss strobe_code3 n2 q1 divider_nor2
Xq2   vdd vss n3 strobe_code2 q2 divider_nor2

* one-hot tap select: codes 5 and 6, 7 and 8, 9 and 0, 1 and 2, 3 and 4
Xs1   vdd vss q1 p1 q1 p2 sel1 divider_aoi22
Xs2   vdd vss q1 p3 q2 p0 sel2 divider_aoi22
Xs3   vdd vss q2 p1 q0 p0 sel3 divider_aoi22
Xs4   vdd vss q0 p1 q0 p2 sel4 divider_aoi22
Xs5   vdd vss q0 p3 q1 p0 sel5 divider_aoi22

* decode and control outputs
Xd1   vdd vss sel1 on1 divider_inv
Xd2   vdd vss sel2 on2 divider_inv
Xd3   vdd vss sel3 on3 divider_inv
Xd4   vdd vss sel4 on4 divider_inv
Xd5   vdd vss sel5 on5 divider_inv
Xdh   vdd vss hold nhold divider_inv
Xdr   vdd vss reset nrst divider_inv
.ends divider

*------------------------------------------------------------------------------
* Tap of the release gate
*------------------------------------------------------------------------------
* Shifts take the latch levels one VBE and 150 mV down, under the keeper
* level. With the tap high the tail pulls the pulse low, with it low the
* tail is dumped one VBE below vcc.
.subckt divider_tap vcc vss ip in pulse dump vg on keep
Xsf   vcc vss ip in fp fn divider_shift
XQ1   pulse fp  t    vss  npn13G2 Nx=1 selft=0
XQ2   dump fn   t    vss  npn13G2 Nx=1 selft=0
XQK   pulse keep t   vss  npn13G2 Nx=1 selft=0
XMT   t    vg   s    vss  sg13_hv_nmos w=80u l=0.5u ng=40 as=17.20p ad=15.48p ps=126.4u pd=107.4u   ; 0.5 mA
XRS   s    r    vss  rppd w=10u l=7.5u
XMR   r    on   vss  vss  sg13_lv_nmos w=12u l=0.13u ng=3 as=2.6p ad=2.0p ps=17u pd=13u
XRB   r    vss  vss  rhigh w=0.5u l=40u                ; defines an open return
XRT   t    vss  vss  rhigh w=0.5u l=150u               ; defines an unselected tap
.ends divider_tap

*------------------------------------------------------------------------------
* 1.2 V gates, supply vp
*------------------------------------------------------------------------------
* Each inner node of a series stack has a 0.4 Mohm bleed. With both of its
* devices off such a node rests on leakage alone, and those of the decode
* kept the operating point from converging at 105 C. A bleed takes about
* 3 uA while its node is high.
.subckt divider_inv vp vss i o
XMN   o    i    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP   o    i    vp   vp   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends divider_inv

.subckt divider_nor2 vp vss i1 i2 o
XMN1  o    i1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2  o    i2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1  x    i1   vp   vp   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2  o    i2   x    vp   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRX   x    vss  vss  rhigh w=0.5u l=150u               ; stack node bleed
.ends divider_nor2

* o = not (a1 b1 or a2 b2)
.subckt divider_aoi22 vp vss a1 b1 a2 b2 o
XMN1  o    a1   x1   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2  x1   b1   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3  o    a2   x2   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4  x2   b2   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1  y    a1   vp   vp   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2  y    b1   vp   vp   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3  o    a2   y    vp   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4  o    b2   y    vp   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRX1  x1   vss  vss  rhigh w=0.5u l=150u               ; stack node bleeds
XRX2  x2   vss  vss  rhigh w=0.5u l=150u
XRY   y    vss  vss  rhigh w=0.5u l=150u
.ends divider_aoi22
