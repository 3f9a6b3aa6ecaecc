* bias.spice
*------------------------------------------------------------------------------
* bias.spice  bandgap PTAT bias, constant-gm current, preset ladder
*------------------------------------------------------------------------------

.subckt bias vcc vdd vss enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+ ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+ tap3 tap4 tap5 tap6 tap7 tap8 tap9

*------------------------------------------------------------------------------
* Enable level shifters
*------------------------------------------------------------------------------
* Mirror shifters rather than latches keep the operating point unique, which
* the DC solution needs. rf_h is high only while enable and rf_enable are high.
xinv_en  en_b  enable              vdd vss  sg13g2_inv_1
xnand_rf rf_b  rf_enable enable    vdd vss  sg13g2_nand2_1

XLE1  len   enable     vss   vss  sg13_hv_nmos w=0.3u l=2u   ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XLE2  len   len        vcc   vcc  sg13_hv_pmos w=0.3u l=2u   ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XLE3  en_h  len        vcc   vcc  sg13_hv_pmos w=0.3u l=2u   ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XLE4  en_h  en_b       vss   vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

XLR1  lrf   rf_enable  lrs   vss  sg13_hv_nmos w=0.3u l=2u   ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XLR5  lrs   enable     vss   vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p  ps=1.3u pd=1.3u
XLR2  lrf   lrf        vcc   vcc  sg13_hv_pmos w=0.3u l=2u   ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XLR3  rf_h  lrf        vcc   vcc  sg13_hv_pmos w=0.3u l=2u   ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XLR4  rf_h  rf_b       vss   vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

*------------------------------------------------------------------------------
* PTAT core
*------------------------------------------------------------------------------
* 10 uA a branch from VT ln(8) across R1
* XNC2 holds the VCE of XQ2 near one VBE, 0.6 to 0.8 V at every corner.
XP1   pbias pbias      vcc   vcc  sg13_hv_pmos w=10u  l=2u   ng=2 as=1.7p  ad=1.7p  ps=12u  pd=12u
XP2   ncas  pbias      vcc   vcc  sg13_hv_pmos w=10u  l=2u   ng=2 as=1.7p  ad=1.7p  ps=12u  pd=12u
XNC1  ncas  ncas       base  vss  sg13_hv_nmos w=4u   l=1u   ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
XNC2  pbias ncas       coll  vss  sg13_hv_nmos w=4u   l=1u   ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
XR1   emit  vss        vss        rppd         w=1u   l=20.5u b=0

* Self-heating is off in the bias transistors, which dissipate microwatts.
XQ1   base  base       vss   vss  npn13G2 Nx=1 selft=0
XQ2   coll  base       emit  vss  npn13G2 Nx=8 selft=0

* disabled
XPOFF pbias en_h       vcc   vcc  sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XWB   pbias vss  cparasitic c=10f

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* start stays high until both the PTAT core and the constant-gm cell carry current
XMS1  start en_b       vdd   vdd  sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMS2  start nfll       stack vss  sg13_lv_nmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMS3  stack gmn        vss   vss  sg13_lv_nmos w=1u   l=1u   ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMS4  start en_b       vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* kicks, XMS5 sized to start the core within about 20 ns of the supply
XMS5  pbias start      vss   vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMS6  gmp   start      vss   vss  sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u

*------------------------------------------------------------------------------
* 3.3 V PTAT outputs
*------------------------------------------------------------------------------
* 100 uA master of its own, so that rf_enable never disturbs the core. Its
* current slews the 4 pF of output gates in about 40 ns after power-up.
XNM   mdrn  ncas       mq    vss  sg13_hv_nmos w=40u  l=1u   ng=10 as=7p   ad=7p   ps=50u  pd=50u
XQM   mq    mq         vss   vss  npn13G2 Nx=10 selft=0
XSY   pout  rf_h       mdrn  vss  sg13_hv_nmos w=20u  l=0.45u ng=4 as=3.8p ad=3.4p  ps=29.7u pd=24.8u
XPD2  pout  pout       vcc   vcc  sg13_hv_pmos w=100u l=2u   ng=20 as=17p  ad=17p  ps=120u pd=120u
XPRF  pout  rf_h       vcc   vcc  sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPOF  pout  en_h       vcc   vcc  sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XWP   pout  vss  cparasitic c=10f

* oscillator outputs, 50 uA each from the core
* They stay on through standby, so the VCO's and the buffer's mirror gates
* and the varactor reference hold their running levels and the tuning curve
* is back when their tail switches close.
XPO1  ib_vco         pbias vcc vcc sg13_hv_pmos w=50u l=2u ng=10 as=8.5p ad=8.5p ps=60u pd=60u
XPO2  ib_buffer      pbias vcc vcc sg13_hv_pmos w=50u l=2u ng=10 as=8.5p ad=8.5p ps=60u pd=60u

* 50 uA each, 0.47 master widths, within 1% for loads at 0.7 to 2.5 V
XPO3  ib_divider     pout vcc vcc sg13_hv_pmos w=47u l=2u ng=10 as=8.0p ad=8.0p ps=57u pd=57u
XPO4  ib_fll_divider pout vcc vcc sg13_hv_pmos w=47u l=2u ng=10 as=8.0p ad=8.0p ps=57u pd=57u
XPO5  ib_c2c_clock   pout vcc vcc sg13_hv_pmos w=47u l=2u ng=10 as=8.0p ad=8.0p ps=57u pd=57u
XPO6  ib_c2c_strobe  pout vcc vcc sg13_hv_pmos w=47u l=2u ng=10 as=8.0p ad=8.0p ps=57u pd=57u
XPO7  ib_c2c_fll     pout vcc vcc sg13_hv_pmos w=47u l=2u ng=10 as=8.0p ad=8.0p ps=57u pd=57u

* routes to the blocks
XW1   ib_vco         vss cparasitic c=30f
XW2   ib_buffer      vss cparasitic c=30f
XW3   ib_divider     vss cparasitic c=30f
XW4   ib_fll_divider vss cparasitic c=30f
XW5   ib_c2c_clock   vss cparasitic c=30f
XW6   ib_c2c_strobe  vss cparasitic c=30f
XW7   ib_c2c_fll     vss cparasitic c=30f

*------------------------------------------------------------------------------
* 1.2 V PTAT output
*------------------------------------------------------------------------------
XP4   nfll        pbias  vcc vcc  sg13_hv_pmos w=8.5u l=2u   ng=2 as=1.45p ad=1.45p ps=10.5u pd=10.5u
XN1   nfll        nfll   vss vss  sg13_lv_nmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
XN2   pfll        nfll   vss vss  sg13_lv_nmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
XP5   pfll        pfll   vdd vdd  sg13_lv_pmos w=8u   l=1u   ng=2 as=1.4p  ad=1.4p  ps=10u  pd=10u
XP6   ib_fll_pump pfll   vdd vdd  sg13_lv_pmos w=8u   l=1u   ng=2 as=1.4p  ad=1.4p  ps=10u  pd=10u
XW8   ib_fll_pump vss    cparasitic c=20f

* disabled
XN3   nfll        en_b   vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XP7   pfll        enable vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

*------------------------------------------------------------------------------
* Constant-gm cell
*------------------------------------------------------------------------------
* K = 4, gm of XG1 times RS within 0.92 to 1.05 over the corners
XG1   gmn   gmn        vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XG2   gmp   gmn        gms   vss  sg13_lv_nmos w=8u   l=2u   ng=4 as=1.4p  ad=1.4p  ps=12u  pd=12u
XRS   gms   vss        vss        rppd         w=1u   l=49u  b=0
XG3   gmp   gmp        vdd   vdd  sg13_lv_pmos w=8u   l=1u   ng=2 as=1.4p  ad=1.4p  ps=10u  pd=10u
XG4   gmn   gmp        vdd   vdd  sg13_lv_pmos w=8u   l=1u   ng=2 as=1.4p  ad=1.4p  ps=10u  pd=10u
XG5   ib_gm gmp        vdd   vdd  sg13_lv_pmos w=8u   l=1u   ng=2 as=1.4p  ad=1.4p  ps=10u  pd=10u
XW9   ib_gm vss  cparasitic c=20f

* disabled
XG6   gmp   enable     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XG7   gmn   en_b       vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

*------------------------------------------------------------------------------
* Ladder reference and follower
*------------------------------------------------------------------------------
* 20 uA PTAT into RA in parallel with RB plus a VBE gives a bandgap scaled to 0.9 V
XP3   fref  pbias      vcc   vcc  sg13_hv_pmos w=20u  l=2u   ng=4 as=3.4p  ad=3.4p  ps=24u  pd=24u
XRA   vref  vss        vss        rppd         w=0.5u l=238u b=0
XRB   vref  q3         vss        rppd         w=0.5u l=13.3u b=0
XQ3   q3    q3         vss   vss  npn13G2 Nx=1 selft=0

* XNF repeats the VGS of XNR in weak inversion. RB absorbs the PTAT part of
* the difference that comes from XNR carrying PTAT and XNF a flat current.
XNR   fref  fref       vref  vss  sg13_hv_nmos w=8u   l=1u   ng=2 as=1.4p  ad=1.4p  ps=10u  pd=10u
XNF   vdd   fref       tap9  vss  sg13_hv_nmos w=100u l=1u   ng=20 as=17p  ad=15p   ps=120u pd=110u
XCF   fref  vss        cap_cmim w=26u l=26u
XNFD  fref  en_b       vss   vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* string, 1 kohm a 0.1 V step, 100 uA from vdd
XL9   tap9  tap8       vss        rppd         w=2u   l=7.45u b=0
XL8   tap8  tap7       vss        rppd         w=2u   l=7.45u b=0
XL7   tap7  tap6       vss        rppd         w=2u   l=7.45u b=0
XL6   tap6  tap5       vss        rppd         w=2u   l=7.45u b=0
XL5   tap5  tap4       vss        rppd         w=2u   l=7.45u b=0
XL4   tap4  tap3       vss        rppd         w=2u   l=7.45u b=0
XL3   tap3  lad2       vss        rppd         w=2u   l=7.45u b=0
XL2   lad2  lad1       vss        rppd         w=2u   l=7.45u b=0
XL1   lad1  vss        vss        rppd         w=2u   l=7.45u b=0

* routes to the loop filter
XW13  tap3  vss  cparasitic c=20f
XW14  tap4  vss  cparasitic c=20f
XW15  tap5  vss  cparasitic c=20f
XW16  tap6  vss  cparasitic c=20f
XW17  tap7  vss  cparasitic c=20f
XW18  tap8  vss  cparasitic c=20f
XW19  tap9  vss  cparasitic c=20f
.ends bias
