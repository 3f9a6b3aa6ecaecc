* vco_buffer.spice
*------------------------------------------------------------------------------
* vco_buffer.spice  tank followers for the sampler and the divider
*------------------------------------------------------------------------------

.subckt vco_buffer vcc vss tank_p tank_n samp_p samp_n clk_p clk_n ibias enable

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------
* mirror diode, 50 uA
XMD     ibias   ibias   sd      vss     sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD     sd      vss     vss     rppd w=1u l=15u
XRF     ibias   ngate   vss     rppd w=0.5u l=20u
XCF     ngate   vss     cap_cmim w=21u l=21u

* limiter input bias, 50 uA across 5 kohm below vcc
XRB     vcc     vbase   vss     rppd w=1u l=19u
XCB     vbase   vcc     cap_cmim w=15u l=15u
XMB     vbase   ngate   sb      vss     sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSB    sb      sw      vss     rppd w=1u l=15u

*------------------------------------------------------------------------------
* sampler followers
*------------------------------------------------------------------------------
* 0.6 mA each, 12 x the diode
* Self-heating is off on every HBT of the block, because with it the bench
* operating point fails at 105 C.
XQSP    vcc     tank_p  samp_p  vss     npn13G2 Nx=2 selft=0
XQSN    vcc     tank_n  samp_n  vss     npn13G2 Nx=2 selft=0
XMSP    samp_p  ngate   ssp     vss     sg13_hv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
XMSN    samp_n  ngate   ssn     vss     sg13_hv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
XRSP    ssp     sw      vss     rppd w=12u l=15u
XRSN    ssn     sw      vss     rppd w=12u l=15u

*------------------------------------------------------------------------------
* divider followers
*------------------------------------------------------------------------------
* 0.35 mA each, 7 x the diode
XQFP    vcc     tank_p  fol_p   vss     npn13G2 Nx=1 selft=0
XQFN    vcc     tank_n  fol_n   vss     npn13G2 Nx=1 selft=0
XMFP    fol_p   ngate   sfp     vss     sg13_hv_nmos w=14u l=1u ng=7 as=2.96p ad=2.96p ps=19u pd=19u
XMFN    fol_n   ngate   sfn     vss     sg13_hv_nmos w=14u l=1u ng=7 as=2.96p ad=2.96p ps=19u pd=19u
XRFP    sfp     sw      vss     rppd w=7u l=15u
XRFN    sfn     sw      vss     rppd w=7u l=15u

*------------------------------------------------------------------------------
* CML limiter
*------------------------------------------------------------------------------
* The follower output is AC coupled and the pair bases sit 0.25 V below vcc,
* because a DC-coupled pair would see VCE near 2 VBE.
XCCP    fol_p   base_p  cap_cmim w=10u l=10u
XCCN    fol_n   base_n  cap_cmim w=10u l=10u
XRBP    vbase   base_p  vss     rppd w=0.5u l=19u
XRBN    vbase   base_n  vss     rppd w=0.5u l=19u

* 1 mA tail, 300 ohm loads, 300 mV swing (cml_typical 1000 uA row)
XQLP    clk_n   base_p  emit    vss     npn13G2 Nx=1 selft=0
XQLN    clk_p   base_n  emit    vss     npn13G2 Nx=1 selft=0
XRLP    vcc     clk_p   vss     rppd w=1u l=1.1u
XRLN    vcc     clk_n   vss     rppd w=1u l=1.1u
XMLT    emit    ngate   slt     vss     sg13_hv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
XRLT    slt     sw      vss     rppd w=20u l=15u

*------------------------------------------------------------------------------
* standby switch
*------------------------------------------------------------------------------
* ibias stays on through standby and only this switch follows enable. A
* mirror started from zero biased the followers 30 to 90 ns after a wake, and
* the tank's frequency followed their loading.
* 160 um, 12 mV at 3 mA
XMS     sw      enable  vss     vss     sg13_lv_nmos w=160u l=0.13u ng=32 as=34p ad=34p ps=200u pd=200u

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
XWTP    tank_p  vss     cparasitic c=5f
XWTN    tank_n  vss     cparasitic c=5f
XWSP    samp_p  vss     cparasitic c=8f
XWSN    samp_n  vss     cparasitic c=8f
XWCP    clk_p   vss     cparasitic c=10f
XWCN    clk_n   vss     cparasitic c=10f

.ends vco_buffer
