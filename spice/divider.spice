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
.subckt divider_latch vcc vss dp dn cp cn qp qn t vb ret lre=1.6u lrl=2u
XQ1   sa   cp   t    vss  npn13G2 Nx=1 selft=0
XQ2   sb   cn   t    vss  npn13G2 Nx=1 selft=0
XQ3   qn   dp   sa   vss  npn13G2 Nx=1 selft=0
XQ4   qp   dn   sa   vss  npn13G2 Nx=1 selft=0
XQ5   qn   qp   sb   vss  npn13G2 Nx=1 selft=0
XQ6   qp   qn   sb   vss  npn13G2 Nx=1 selft=0
XQ7   t    vb   e    vss  npn13G2 Nx=1 selft=0
XRE   e    ret  vss  rppd w=1u l={lre}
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
* Tail steering into one output, beside the clock pair
*------------------------------------------------------------------------------
* The steering base sits 150 mV above the clock high level when active, so it
* takes the whole tail. The cascode holds its collector below 1.5 V VCE.
.subckt divider_steer vcc vss q s t
XQ1   x    s    t    vss  npn13G2 Nx=1 selft=0
XQ2   q    vcc  x    vss  npn13G2 Nx=1 selft=0
.ends divider_steer

*------------------------------------------------------------------------------
* CML XOR, output common mode 150 mV below vcc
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
XRC   vcc  cm   vss  rppd w=2u l=2u                 ; common mode shift, 0.15 V at 0.6 mA
XRA   cm   yp   vss  rppd w=1u l=2u
XRB   cm   yn   vss  rppd w=1u l=2u
XWA   yp   vss  cparasitic c=3f
XWB   yn   vss  cparasitic c=3f
.ends divider_xor

*------------------------------------------------------------------------------
* Emitter follower pair
*------------------------------------------------------------------------------
.subckt divider_follow vcc vss ip in op on ret lef=13u
XQ1   vcc  ip   op   vss  npn13G2 Nx=1 selft=0
XQ2   vcc  in   on   vss  npn13G2 Nx=1 selft=0
XRA   op   ret  vss  rppd w=0.5u l={lef}
XRB   on   ret  vss  rppd w=0.5u l={lef}
XWA   op   vss  cparasitic c=3f
XWB   on   vss  cparasitic c=3f
.ends divider_follow

*------------------------------------------------------------------------------
* Clock follower pair, parked while run is low
*------------------------------------------------------------------------------
* With run low the n side carries only its bleed, so it sits about 0.2 V
* above the p side and every clock pair behind it is steered at DC. The
* dummy switch matches the on resistance of the two sides.
.subckt divider_clock vcc vdd vss ip in op on ret run lef=18u
XQ1   vcc  ip   op   vss  npn13G2 Nx=1 selft=0
XQ2   vcc  in   on   vss  npn13G2 Nx=1 selft=0
XRA   op   xa   vss  rppd w=0.5u l={lef}
XRB   on   xb   vss  rppd w=0.5u l={lef}
XMA   xa   vdd  ret  vss  sg13_hv_nmos w=10u l=0.45u ng=2 as=1.9p ad=1.7p ps=14.8u pd=12.4u
XMB   xb   run  ret  vss  sg13_hv_nmos w=10u l=0.45u ng=2 as=1.9p ad=1.7p ps=14.8u pd=12.4u
XRX   xb   ret  vss  rhigh w=0.5u l=60u             ; 15 uA while parked
XWA   op   vss  cparasitic c=3f
XWB   on   vss  cparasitic c=3f
.ends divider_clock

*------------------------------------------------------------------------------
* Divide-by-5 core
*------------------------------------------------------------------------------
* x = clock xnor q clocks the counter latch s1 and shows the spurious rising
* edge after each toggle. y = clock xor m clocks m2 and f, and f is the clear.
* The clear of s1 is released through a weak follower, so it outlasts the close
* of the spurious window by one gate delay.
.subckt divider_core vcc vdd vss ck_p ck_n q_p q_n vb hold pg_p ps_p pg_n ps_n off

* xor gates, 0.6 mA (slow table: 15 ps lower level with follower)
Xxx   vcc vss q_p q_n ck_p ck_n x_p x_n vb divider_xor
Xxy   vcc vss m_n m_p ck_p ck_n y_p y_n vb divider_xor
Xxf   vcc vss x_p x_n xe_p xe_n vss divider_follow lef=30u   ; 0.15 mA, one clock pair
Xyf   vcc vss y_p y_n ye_p ye_n vss divider_follow lef=18u   ; 0.25 mA, two clock pairs

* counter, 0.6 mA latches (slow table: 10 ps upper level)
Xs1   vcc vss xe_p xe_n s1_p s1_n ts1 vb divider_set
Xm2   vcc vss s1_p s1_n ye_n ye_p m2_p m2_n tm2 vb vss divider_latch
Xf    vcc vss m2_p m2_n ye_p ye_n f_p f_n tf vb vss divider_latch lrl=2.7u   ; 0.4 V swing for the steering margins
Xff   vcc vss f_p f_n fe_p fe_n vss divider_follow lef=18u

* clear of s1
XQc   vcc  f_p  clr  vss  npn13G2 Nx=1 selft=0
XRc   clr  vss  vss  rppd w=0.5u l=44u             ; 0.1 mA, slow release for hold margin
Xc1   vcc vss s1_p clr ts1 divider_steer

* hold forces f high
Xh1   vcc vss f_n hold tf divider_steer

* toggle stage, master 0.4 mA
Xtm   vcc vss q_n q_p fe_n fe_p m_p m_n ttm vbm vss divider_latch lre=2.4u lrl=3u
Xts   vcc vss m_p m_n fe_p fe_n q_p q_n tts vb vss divider_latch

* master preset
* The master tail is off while off is high, because the sinks cannot outrun
* the 0.4 mA latch at the typical and slow corners and the held latch is then
* bistable at DC. The sink gates must release after off falls.
XMT1  vbm  off  vb   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; base current only
XMT2  vbm  off  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRT   ttm  vss  vss  rhigh w=0.5u l=60u             ; keeps the idle pairs defined, 9 uA
XMP   m_p  pg_p ps_p vss  sg13_hv_nmos w=6u l=0.45u ng=2 as=1.14p ad=1.02p ps=9.52u pd=7.36u
XMN   m_n  pg_n ps_n vss  sg13_hv_nmos w=6u l=0.45u ng=2 as=1.14p ad=1.02p ps=9.52u pd=7.36u
XWQP  q_p  vss  cparasitic c=5f
XWQN  q_n  vss  cparasitic c=5f
.ends divider_core

*------------------------------------------------------------------------------
* Polarity selector, one of two pairs powered
*------------------------------------------------------------------------------
.subckt divider_select vcc vss ip in op on vb pass swap
XQ1   on   ip   ta   vss  npn13G2 Nx=1 selft=0
XQ2   op   in   ta   vss  npn13G2 Nx=1 selft=0
XQ3   op   ip   tb   vss  npn13G2 Nx=1 selft=0
XQ4   on   in   tb   vss  npn13G2 Nx=1 selft=0
XQ5   ta   vb   ea   vss  npn13G2 Nx=1 selft=0
XQ6   tb   vb   eb   vss  npn13G2 Nx=1 selft=0
XREA  ea   xa   vss  rppd w=1u l=1.1u               ; 0.8 mA
XREB  eb   xb   vss  rppd w=1u l=1.1u
XMA   xa   pass vss  vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=11.8u pd=9.36u
XMB   xb   swap vss  vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=11.8u pd=9.36u
XRXA  xa   vss  vss  rhigh w=0.5u l=40u             ; bleed of the unpowered side
XRXB  xb   vss  vss  rhigh w=0.5u l=40u
XRA   vcc  op   vss  rppd w=2u l=2.9u               ; 375 ohm, 300 mV
XRB   vcc  on   vss  rppd w=2u l=2.9u
XWA   op   vss  cparasitic c=10f
XWB   on   vss  cparasitic c=10f
.ends divider_select

*------------------------------------------------------------------------------
* Tap of the release chain, tail enabled through its base
*------------------------------------------------------------------------------
.subckt divider_tap vcc vss ip in hp hn base ret
XQ1   hp   ip   t    vss  npn13G2 Nx=1 selft=0
XQ2   hn   in   t    vss  npn13G2 Nx=1 selft=0
XQ3   t    base e    vss  npn13G2 Nx=1 selft=0
XRE   e    ret  vss  rppd w=1u l=3u                 ; 0.3 mA
XRP   base vss  vss  rhigh w=0.5u l=60u            ; off when its network is open
.ends divider_tap

*------------------------------------------------------------------------------
* Block
*------------------------------------------------------------------------------
.subckt divider vcc vdd vss clk_p clk_n reset release strobe_code0 strobe_code1
+ strobe_code2 strobe_code3 chain_enable clk_out_p clk_out_n strobe_p strobe_n ibias

*==============================================================================
* Bias
*==============================================================================
* two diodes over 0.3 V put ibias near 2 V, the follower drives every tail
XQB1  ibias ibias bm   vss  npn13G2 Nx=1 selft=0
XQB2  bm   bm   be   vss  npn13G2 Nx=1 selft=0
XRB1  be   vss  vss  rppd w=0.5u l=12u              ; 6 kohm
XQB3  vcc  ibias vb  vss  npn13G2 Nx=1 selft=0
XRB2  vb   vss  vss  rppd w=0.5u l=100u             ; 20 uA

*==============================================================================
* Clock followers
*==============================================================================
Xcfm  vcc vdd vss clk_p clk_n ckm_p ckm_n vss nrst divider_clock
Xcfc  vcc vdd vss clk_p clk_n ckc_p ckc_n vss nrst divider_clock
Xcfh  vcc vdd vss clk_p clk_n ckh_p ckh_n gnde nrst divider_clock
XWCP  clk_p vss cparasitic c=5f
XWCN  clk_n vss cparasitic c=5f

*==============================================================================
* Main divider and its selector twin
*==============================================================================
Xmain vcc vdd vss ckm_p ckm_n qm_p qm_n vb holdm rstd vss vss vss reset divider_core
Xtwin vcc vss qm_p qm_n clk_out_p clk_out_n vb vdd vss divider_select

* reset forces f high
XRM1  vcc  hmt  vss  rppd w=0.5u l=19u              ; 5 kohm
XRM2  hmt  hmx  vss  rppd w=0.5u l=77u              ; 20 kohm, 0.66 V down
XMM1  hmx  nrst vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQM   vcc  hmt  holdm vss npn13G2 Nx=1 selft=0
XRM3  holdm vss vss  rppd w=0.5u l=77u

*==============================================================================
* Strobe copy and its selector
*==============================================================================
Xcopy vcc vdd vss ckc_p ckc_n qc_p qc_n vb holdc nreld spa nreld spb nrel divider_core
Xsel  vcc vss qc_p qc_n strobe_p strobe_n vb na strobe_code0 divider_select

* held while release is low
XRS1  vcc  hst  vss  rppd w=0.5u l=19u
XRS2  hst  hsx  vss  rppd w=0.5u l=77u
XMS1  hsx  relok vss vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQS   vcc  hst  holdc vss npn13G2 Nx=1 selft=0
XQH   vcc  h_p  holdc vss npn13G2 Nx=1 selft=0
XRS3  holdc vss vss  rppd w=0.5u l=77u

*==============================================================================
* Release synchroniser, clocked by the main output
*==============================================================================
Xqf   vcc vss qm_p qm_n qe_p qe_n gnde divider_follow lef=30u

* request levels
XRD1  vcc  d_p  vss  rppd w=0.5u l=8u               ; 2 kohm over 18 kohm, 0.33 V
XRD2  d_p  dpx  vss  rppd w=0.5u l=69u
XMD1  dpx  nrel vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD3  vcc  d_n  vss  rppd w=0.5u l=8u
XRD4  d_n  dnx  vss  rppd w=0.5u l=69u
XMD2  dnx  relok vss vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* two flip-flops on the rising output edge, 0.3 mA latches
Xs1m  vcc vss d_p d_n qe_n qe_p a_p a_n st1 vb gnd0 divider_latch lre=3.2u lrl=4u
Xs1s  vcc vss a_p a_n qe_p qe_n b_p b_n st2 vb gnd0 divider_latch lre=3.2u lrl=4u
Xs2m  vcc vss b_p b_n qe_n qe_p c_p c_n st3 vb gnd0 divider_latch lre=3.2u lrl=4u
Xs2s  vcc vss c_p c_n qe_p qe_n g_p g_n st4 vb gnd0 divider_latch lre=3.2u lrl=4u

*==============================================================================
* Release chain, clocked by the 8 GHz input
*==============================================================================
* l0 and l1 retime the request, and each latch after adds half a cycle. Taps
* on the high-phase latches (l1, l3, l5) serve the copy preset to one master
* state, those on the low phase (l2, l4) the other, because the copy's
* release window moves by half a cycle with that state.
Xl0   vcc vss g_p g_n ckh_n ckh_p l0_p l0_n cl0 vb gnd0 divider_latch
Xl1   vcc vss l0_p l0_n ckh_p ckh_n l1_p l1_n cl1 vb gnd0 divider_latch
Xl2   vcc vss l1_p l1_n ckh_n ckh_p l2_p l2_n cl2 vb gnd0 divider_latch
Xl3   vcc vss l2_p l2_n ckh_p ckh_n l3_p l3_n cl3 vb gnd0 divider_latch
Xl4   vcc vss l3_p l3_n ckh_n ckh_p l4_p l4_n cl4 vb gnd0 divider_latch
Xl5   vcc vss l4_p l4_n ckh_p ckh_n l5_p l5_n cl5 vb gnd0 divider_latch

* tap selector, h_p high holds the copy
Xt1   vcc vss l1_p l1_n h_p h_n tb1 gnd0 divider_tap
Xt2   vcc vss l2_p l2_n h_p h_n tb2 gnd0 divider_tap
Xt3   vcc vss l3_p l3_n h_p h_n tb3 gnd0 divider_tap
Xt4   vcc vss l4_p l4_n h_p h_n tb4 gnd0 divider_tap
Xt5   vcc vss l5_p l5_n h_p h_n tb5 gnd0 divider_tap
XRH1  vcc  h_p  vss  rppd w=1u l=6.4u               ; 0.5 V swing at 0.3 mA
XRH2  vcc  h_n  vss  rppd w=1u l=6.4u

* keeps the copy released once the chain is off
XRK   h_p  hkx  vss  rppd w=0.5u l=31u              ; 8 kohm, 0.57 V down
XMK   hkx  keep vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* chain power
XMG0  gnd0 chain_enable vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.1p ps=26.8u pd=24.3u
XMGE  gnde chain_enable vss vss sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.4p ps=29.7u pd=24.8u
* bleeds keep the returns defined while the chain is off, for the DC solution
XRG0  gnd0 vss  vss  rhigh w=0.5u l=40u             ; 110 kohm
XRGE  gnde vss  vss  rhigh w=0.5u l=40u

*==============================================================================
* Copy master preset by tap
*==============================================================================
* taps 2 and 4 want the master high, taps 1, 3 and 5 low
XMA2  spa  tb2  vss  vss  sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.4p ps=29.7u pd=24.8u
XMA4  spa  tb4  vss  vss  sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.4p ps=29.7u pd=24.8u
XMB1  spb  tb1  vss  vss  sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.4p ps=29.7u pd=24.8u
XMB3  spb  tb3  vss  vss  sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.4p ps=29.7u pd=24.8u
XMB5  spb  tb5  vss  vss  sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.4p ps=29.7u pd=24.8u

*==============================================================================
* Tap decode
*==============================================================================
* Code k and k + 5 share a tap: r = 2, 8, 4, 0, 6 half-cycles on taps 1 to 5.
* Each network of lv pmos joins its tap base to vb while it conducts.
* tap 1: k = 2, 7
XP11  tb1  strobe_code2 p11  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP12  p11  nb           p12  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP13  p12  strobe_code0 vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP14  tb1  nc           p14  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP15  p14  nb           p15  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP16  p15  na           vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tap 2: k = 3, 8
XP21  tb2  strobe_code2 p21  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP22  p21  nb           p22  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP23  p22  na           vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP24  tb2  nd           p24  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP25  p24  strobe_code1 p25  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP26  p25  strobe_code0 vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tap 3: k = 4, 9
XP31  tb3  nc           p31  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP32  p31  strobe_code1 p32  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP33  p32  strobe_code0 vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP34  tb3  nd           p34  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP35  p34  strobe_code1 p35  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP36  p35  na           vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tap 4: k = 0, 5
XP41  tb4  strobe_code3 p41  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP42  p41  strobe_code2 p42  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP43  p42  strobe_code1 p43  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP44  p43  strobe_code0 vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP45  tb4  nc           p45  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP46  p45  strobe_code1 p46  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP47  p46  na           vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tap 5: k = 1, 6
XP51  tb5  strobe_code3 p51  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP52  p51  strobe_code2 p52  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP53  p52  strobe_code1 p53  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP54  p53  na           vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP55  tb5  nc           p55  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP56  p55  nb           p56  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP57  p56  strobe_code0 vb   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stack nodes between two open devices would float
XRQ11 p11 vss vss rhigh w=0.5u l=200u
XRQ12 p12 vss vss rhigh w=0.5u l=200u
XRQ14 p14 vss vss rhigh w=0.5u l=200u
XRQ15 p15 vss vss rhigh w=0.5u l=200u
XRQ21 p21 vss vss rhigh w=0.5u l=200u
XRQ22 p22 vss vss rhigh w=0.5u l=200u
XRQ24 p24 vss vss rhigh w=0.5u l=200u
XRQ25 p25 vss vss rhigh w=0.5u l=200u
XRQ31 p31 vss vss rhigh w=0.5u l=200u
XRQ32 p32 vss vss rhigh w=0.5u l=200u
XRQ34 p34 vss vss rhigh w=0.5u l=200u
XRQ35 p35 vss vss rhigh w=0.5u l=200u
XRQ41 p41 vss vss rhigh w=0.5u l=200u
XRQ42 p42 vss vss rhigh w=0.5u l=200u
XRQ43 p43 vss vss rhigh w=0.5u l=200u
XRQ45 p45 vss vss rhigh w=0.5u l=200u
XRQ46 p46 vss vss rhigh w=0.5u l=200u
XRQ51 p51 vss vss rhigh w=0.5u l=200u
XRQ52 p52 vss vss rhigh w=0.5u l=200u
XRQ53 p53 vss vss rhigh w=0.5u l=200u
XRQ55 p55 vss vss rhigh w=0.5u l=200u
XRQ56 p56 vss vss rhigh w=0.5u l=200u

*==============================================================================
* Control logic, 1.2 V
*==============================================================================
Xia   vdd vss strobe_code0 na divider_inv
Xib   vdd vss strobe_code1 nb divider_inv
Xic   vdd vss strobe_code2 nc divider_inv
Xid   vdd vss strobe_code3 nd divider_inv
Xir   vdd vss release relb divider_inv
Xis   vdd vss reset nrst divider_inv
Xid2  vdd vss nrst rstd divider_inv
Xno   vdd vss relb reset relok divider_nor2
Xin   vdd vss relok nrel divider_inv
Xir2  vdd vss nrel reld divider_inv
Xir3  vdd vss reld nreld divider_inv
Xnk   vdd vss nrel chain_enable keep divider_nor2
.ends divider

*------------------------------------------------------------------------------
* 1.2 V gates
*------------------------------------------------------------------------------
.subckt divider_inv vdd vss i o
XMN   o    i    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP   o    i    vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends divider_inv

.subckt divider_nor2 vdd vss i1 i2 o
XMN1  o    i1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2  o    i2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1  x    i1   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2  o    i2   x    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends divider_nor2
