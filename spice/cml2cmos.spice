* cml2cmos.spice
*------------------------------------------------------------------------------
* cml2cmos.spice  CML to 1.2 V CMOS clock receiver
*------------------------------------------------------------------------------

.subckt cml2cmos vcc vdd vss in_p in_n out ibias

* Self-heating is switched off in the bipolar devices (selft=0), because with
* it operating points of larger decks fail to converge.

*==============================================================================
* Current mirror from ibias
*==============================================================================
XNB    ibias      ibias      vss        vss        sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 47 uA diode
XNI1   fin_p      ibias      vss        vss        sg13_hv_nmos w=6u l=1u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u         ; 140 uA
XNI2   fin_n      ibias      vss        vss        sg13_hv_nmos w=6u l=1u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
XNT    tail       ibias      vss        vss        sg13_hv_nmos w=40u l=1u ng=8 as=7.6p ad=6.8p ps=49.9u pd=44.3u         ; 0.94 mA, rejects input common mode
XNS1   shift_p    ibias      vss        vss        sg13_hv_nmos w=10u l=1u ng=2 as=2.12p ad=1.92p ps=13.8u pd=12.6u       ; 235 uA, falling slew
XNS2   shift_n    ibias      vss        vss        sg13_hv_nmos w=10u l=1u ng=2 as=2.12p ad=1.92p ps=13.8u pd=12.6u

*==============================================================================
* Input followers, four instances a side
*==============================================================================
XQI1   vcc        in_p       fin_p      vss        npn13G2      Nx=1 selft=0                                               ; mismatch averages over instances
XQI2   vcc        in_p       fin_p      vss        npn13G2      Nx=1 selft=0
XQI3   vcc        in_p       fin_p      vss        npn13G2      Nx=1 selft=0
XQI4   vcc        in_p       fin_p      vss        npn13G2      Nx=1 selft=0
XQI5   vcc        in_n       fin_n      vss        npn13G2      Nx=1 selft=0
XQI6   vcc        in_n       fin_n      vss        npn13G2      Nx=1 selft=0
XQI7   vcc        in_n       fin_n      vss        npn13G2      Nx=1 selft=0
XQI8   vcc        in_n       fin_n      vss        npn13G2      Nx=1 selft=0

*==============================================================================
* Gain stage
*==============================================================================
* The pair and the followers after it see up to 1.9 V of VCE, within the 2.2 V
* of npn13G2v.
XQA1   coll_n     fin_p      tail       vss        npn13G2v     Nx=1 selft=0
XQA2   coll_n     fin_p      tail       vss        npn13G2v     Nx=1 selft=0
XQA3   coll_p     fin_n      tail       vss        npn13G2v     Nx=1 selft=0
XQA4   coll_p     fin_n      tail       vss        npn13G2v     Nx=1 selft=0
XRL1   vcc        coll_p     vss                   rppd         w=3u l=10.2u b=0                                          ; 900 ohm, 0.85 V swing
XRL2   vcc        coll_n     vss                   rppd         w=3u l=10.2u b=0

*==============================================================================
* Followers and diode shift
*==============================================================================
XQF1   vcc        coll_p     emit_p     vss        npn13G2v     Nx=1 selft=0
XQF2   vcc        coll_p     emit_p     vss        npn13G2v     Nx=1 selft=0
XQF3   vcc        coll_n     emit_n     vss        npn13G2v     Nx=1 selft=0
XQF4   vcc        coll_n     emit_n     vss        npn13G2v     Nx=1 selft=0
XQD1   emit_p     emit_p     shift_p    vss        npn13G2      Nx=1 selft=0                                               ; one VBE less to divide
XQD2   emit_p     emit_p     shift_p    vss        npn13G2      Nx=1 selft=0
XQD3   emit_n     emit_n     shift_n    vss        npn13G2      Nx=1 selft=0
XQD4   emit_n     emit_n     shift_n    vss        npn13G2      Nx=1 selft=0

*==============================================================================
* Compensated divider into the 1.2 V domain
*==============================================================================
* R1 C1 equals R2 C2, where C2 is the gate's own load, so that static and
* running inputs see one division.
XR11   shift_p    gate_p     vss                   rppd         w=1.5u l=20.4u b=0                                        ; 3.6 kohm
XR12   shift_n    gate_n     vss                   rppd         w=1.5u l=20.4u b=0
XC11   shift_p    gate_p                           cap_cmim     w=5.5u l=5.5u                                             ; 45 fF
XC12   shift_n    gate_n                           cap_cmim     w=5.5u l=5.5u
XR21   gate_p     control    vss                   rppd         w=1.5u l=13.6u b=0                                        ; 2.4 kohm
XR22   gate_n     control    vss                   rppd         w=1.5u l=13.6u b=0
XC3    control    vss                              cap_cmim     w=20u l=20u                                               ; 0.6 pF

*==============================================================================
* Common-mode loop
*==============================================================================
XRS1   gate_p     sense      vss                   rppd         w=0.5u l=76u b=0                                          ; 40 kohm
XRS2   gate_n     sense      vss                   rppd         w=0.5u l=76u b=0
XRN    trip       trip       vss        vss        sg13_lv_nmos w=2u l=0.13u ng=2 as=0.53p ad=0.38p ps=4.06u pd=2.76u       ; replica of the first inverter at half size
XRP    trip       trip       vdd        vdd        sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.14p ps=10.06u pd=6.76u
XMA1   mirror     sense      ctail      vss        sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u       ; offset below 3 mV
XMA2   ctl        trip       ctail      vss        sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
XMP1   mirror     mirror     vdd        vdd        sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2   ctl        mirror     vdd        vdd        sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRT    ctail      vss        vss                   rppd         w=0.5u l=20u b=0                                          ; about 20 uA
XCC    ctl        vss                              cap_cmim     w=20u l=20u                                               ; dominant pole
XMS    control    ctl        vss        vss        sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.7p ps=12.9u pd=11.4u         ; sinks both dividers

*==============================================================================
* Differential inverter stages
*==============================================================================
XAN1   amp_n      gate_p     vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XAP1   amp_n      gate_p     vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XAN2   amp_p      gate_n     vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XAP2   amp_p      gate_n     vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

XEN1   pre_n      amp_p      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XEP1   pre_n      amp_p      vdd        vdd        sg13_lv_pmos w=11.5u l=0.13u ng=4 as=3.048p ad=2.185p ps=19.37u pd=13.02u
XEN2   pre_p      amp_n      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XEP2   pre_p      amp_n      vdd        vdd        sg13_lv_pmos w=11.5u l=0.13u ng=4 as=3.048p ad=2.185p ps=19.37u pd=13.02u
XFN1   pre_p      pre_n      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=2 as=0.53p ad=0.38p ps=4.06u pd=2.76u       ; averages the two sides
XFP1   pre_p      pre_n      vdd        vdd        sg13_lv_pmos w=5u l=0.13u ng=2 as=1.33p ad=0.95p ps=8.06u pd=5.26u
XFN2   pre_n      pre_p      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=2 as=0.53p ad=0.38p ps=4.06u pd=2.76u
XFP2   pre_n      pre_p      vdd        vdd        sg13_lv_pmos w=5u l=0.13u ng=2 as=1.33p ad=0.95p ps=8.06u pd=5.26u

*==============================================================================
* Output driver and its balancing dummy
*==============================================================================
XON    out        pre_n      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u     ; 100 fF in about 25 ps
XOP    out        pre_n      vdd        vdd        sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u     ; rise equals fall
XDN    dummy      pre_p      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XDP    dummy      pre_p      vdd        vdd        sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.ends cml2cmos
