* fll_pump.spice
*------------------------------------------------------------------------------
* fll_pump.spice  40 uA switched charge pump of the FLL
*------------------------------------------------------------------------------

.subckt fll_pump vdd vss up dn enable pump ibias

*==============================================================================
* gating
*==============================================================================
XUPG  up_on_b    up         enable     vdd   vss  sg13g2_nand2_1
XDNG  dn_on      dn         enable     vdd   vss  sg13g2_and2_1

*==============================================================================
* mirrors, 10 uA in, 40 uA out
*==============================================================================
* L = 1 um keeps the output resistance up across 0.25 to 0.95 V
XMN0  ibias      ibias      vss        vss   sg13_lv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; 10 uA diode, about 0.5 V
XMN1  sink       ibias      vss        vss   sg13_lv_nmos w=16u l=1u ng=4 as=3.4p  ad=2.72p ps=22.8u  pd=18.72u  ; 40 uA sink
XMN3  mirror     ibias      vss        vss   sg13_lv_nmos w=16u l=1u ng=4 as=3.4p  ad=2.72p ps=22.8u  pd=18.72u  ; 40 uA into the pmos diode
XMP0  mirror     mirror     vdd        vdd   sg13_lv_pmos w=40u l=1u ng=8 as=7.6p  ad=6.8p  ps=49.9u  pd=45.7u   ; 40 uA diode
XMP1  source     mirror     vdd        vdd   sg13_lv_pmos w=40u l=1u ng=8 as=7.6p  ad=6.8p  ps=49.9u  pd=45.7u   ; 40 uA source

*==============================================================================
* output switches
*==============================================================================
XMP2  pump       up_on_b    source     vdd   sg13_lv_pmos w=4u  l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2  pump       dn_on      sink       vss   sg13_lv_nmos w=2u  l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XW1   pump       vss        cparasitic c=10f

.ends fll_pump
