* fll_pump.spice
*------------------------------------------------------------------------------
* fll_pump.spice  90 uA switched charge pump of the FLL
*------------------------------------------------------------------------------

.subckt fll_pump vdd vss up dn enable pump ibias

*==============================================================================
* gating
*==============================================================================
XUPG  up_on_b    up         enable     vdd   vss  sg13g2_nand2_1
XDNG  dn_on      dn         enable     vdd   vss  sg13g2_and2_1

*==============================================================================
* mirrors, 10 uA in, 90 uA out
*==============================================================================
* The FLL crossover is I R K_VCO / (2 pi N), so 82 to 95 uA into the 12.5 kohm
* zero resistor puts it at 2.5 to 3.1 MHz over the corners, with about 50
* degrees of phase margin. The wide pmos keeps the up current within 10% of
* its 0.6 V value up to vtune 0.9 V at 1.14 V and 105 C.
XMN0  ibias      ibias      vss        vss   sg13_lv_nmos w=4u   l=1u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   ; 10 uA diode, about 0.35 V
XMN1  sink       ibias      vss        vss   sg13_lv_nmos w=32u  l=1u ng=8  as=6.8p   ad=5.44p  ps=43.4u  pd=34.7u   ; 8x the diode
XMN3  mirror     ibias      vss        vss   sg13_lv_nmos w=16u  l=1u ng=4  as=3.4p   ad=2.72p  ps=22.8u  pd=18.72u  ; 40 uA into the pmos diode
XMP0  mirror     mirror     vdd        vdd   sg13_lv_pmos w=80u  l=1u ng=16 as=15.3p  ad=13.6p  ps=96.1u  pd=85.4u   ; 40 uA diode
XMP1  source     mirror     vdd        vdd   sg13_lv_pmos w=160u l=1u ng=32 as=28.9p  ad=27.2p  ps=182u   pd=171u    ; 2x the diode

*==============================================================================
* output switches
*==============================================================================
* The isolation switch of the filter adds up to 0.2 V to the pump node at
* mid-rail and 105 C, so the switches are kept wide enough to leave the
* source and sink in saturation at the ends of the vtune range.
XMP2  pump       up_on_b    source     vdd   sg13_lv_pmos w=8u  l=0.13u ng=4 as=2.04p ad=1.36p ps=14.0u pd=9.36u
XMN2  pump       dn_on      sink       vss   sg13_lv_nmos w=8u  l=0.13u ng=8 as=1.70p ad=1.36p ps=14.7u pd=11.4u
XW1   pump       vss        cparasitic c=10f

.ends fll_pump
