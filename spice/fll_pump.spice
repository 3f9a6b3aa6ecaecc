* fll_pump.spice
*------------------------------------------------------------------------------
* fll_pump.spice  current-steering charge pump of the frequency loop
*------------------------------------------------------------------------------

.subckt fll_pump vdd vss up dn enable pump ibias

*==============================================================================
* Bias
*==============================================================================
* Every mirror device works at the same 0.15 V drain level under its own
* cascode, so up and dn follow the reference alike over the whole range.
XMB    bias_d     ibias      vss        vss        sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; 10 uA diode through its cascode
XMBC   ibias      cas_n      bias_d     vss        sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMS    sink       ibias      vss        vss        sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 40 uA for dn
XMR    mirror_d   ibias      vss        vss        sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 40 uA into the pmos diode
XMRC   source_g   cas_n      mirror_d   vss        sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XPD    diode_d    source_g   vdd        vdd        sg13_lv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XPDC   source_g   source_k   diode_d    vdd        sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XPS    source     source_g   vdd        vdd        sg13_lv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u    ; 40 uA for up

* cascode levels for the switch gates, one switch VGS beyond 0.15 V
XPC    cas_n      source_g   vdd        vdd        sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u        ; 10 uA
XNC1   cas_n      cas_n      mid_n      vss        sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; quarter of the dn switch
XRN    mid_n      vss        vss                   rppd         w=0.5u l=27u b=0                                       ; 15 kohm, 0.15 V on the sink
XNK    source_k   ibias      vss        vss        sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; 10 uA
XPK1   source_k   source_k   mid_p      vdd        sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; quarter of the up switch
XRP    vdd        mid_p      vss                   rppd         w=0.5u l=27u b=0                                       ; 0.15 V on the source
XCN    cas_n      vss                              cap_cmim     w=15u l=15u                                            ; 0.34 pF, the switch gates draw from it
XCP    source_k   vdd                              cap_cmim     w=15u l=15u

*==============================================================================
* Steering switches
*==============================================================================
* The dump side is a matched cascode driven to the same level, so the source
* and sink nodes stay put when the current is steered.
XPU    pump       up_off     source     vdd        sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XPV    vss        up_dump    source     vdd        sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XNU    pump       dn_on      sink       vss        sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XNV    vdd        dn_dump    sink       vss        sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

*==============================================================================
* Switch drive
*==============================================================================
* The pump-side switches are driven only to the cascode levels, so when on
* they act as cascodes and hold the currents flat over the output range.
XGF    up_idle    up         enable     vdd        vss        sg13g2_nand2_1
XGV    up_on      up_idle    vdd        vss        sg13g2_inv_2
XUP    up_off     up_on      vdd        vdd        sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XUN    up_off     up_on      source_k   vss        sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XVP    up_dump    up_idle    vdd        vdd        sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XVN    up_dump    up_idle    source_k   vss        sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XGD    dn_off     dn         enable     vdd        vss        sg13g2_nand2_1
XGE    dn_full    dn_off     vdd        vss        sg13g2_inv_2
XEP    cas_n      dn_full    dn_on      vss        sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; passes the cascode level
XEN    dn_on      dn_off     vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWP    cas_n      dn_off     dn_dump    vss        sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XWN    dn_dump    dn_full    vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends fll_pump

