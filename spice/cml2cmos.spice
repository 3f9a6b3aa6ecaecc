* cml2cmos.spice
*------------------------------------------------------------------------------
* cml2cmos.spice  CML to 1.2 V CMOS clock receiver
*------------------------------------------------------------------------------

.subckt cml2cmos vcc vdd vss in_p in_n out ibias

* Self-heating is switched off in the followers (selft=0). At 0.2 mW it adds
* about 2 K, and with it operating points of larger decks fail to converge.

*==============================================================================
* Input followers
*==============================================================================
XNB    ibias      ibias      vss        vss        sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 50 uA diode, 1.28 V at typical
XNF1   shift_p    ibias      vss        vss        sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; 200 uA, falling slew into the coupling cap
XNF2   shift_n    ibias      vss        vss        sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XQF1   vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0                                           ; VCE below 1.3 V at 3.465 V and -40 C
XQF2   vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0
XW1    shift_p    vss                              cparasitic   c=5f                                                   ; MIM bottom plate
XW2    shift_n    vss                              cparasitic   c=5f

*==============================================================================
* Coupling into the 1.2 V domain
*==============================================================================
* The 3.3 V levels are AC-coupled, and each input inverter is biased at its own
* trip point through a high resistance from its own output. Its threshold
* mismatch and the common mode of the follower then drop out of the timing.
* The bias settles in about 10 ns after the clock starts.
XCC1   couple_p   shift_p                          cap_cmim     w=5.5u l=5.5u                                          ; 45 fF, 0.75 of the swing reaches the gate
XCC2   couple_n   shift_n                          cap_cmim     w=5.5u l=5.5u
XRB1   couple_p   amp_n      vss                   rhigh        w=0.5u l=72u b=0                                       ; 200 kohm
XRB2   couple_n   amp_p      vss                   rhigh        w=0.5u l=72u b=0
XW3    couple_p   vss                              cparasitic   c=2f
XW4    couple_n   vss                              cparasitic   c=2f

*==============================================================================
* Differential inverter stages
*==============================================================================
XAN1   amp_n      couple_p   vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XAP1   amp_n      couple_p   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XAN2   amp_p      couple_n   vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XAP2   amp_p      couple_n   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* P/N ratios of this stage and the driver set the duty at every corner
XEN1   pre_n      amp_p      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XEP1   pre_n      amp_p      vdd        vdd        sg13_lv_pmos w=11.5u l=0.13u ng=4 as=3.048p ad=2.185p ps=19.37u pd=13.02u
XEN2   pre_p      amp_n      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XEP2   pre_p      amp_n      vdd        vdd        sg13_lv_pmos w=11.5u l=0.13u ng=4 as=3.048p ad=2.185p ps=19.37u pd=13.02u
XFN1   pre_p      pre_n      vss        vss        sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFP1   pre_p      pre_n      vdd        vdd        sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XFN2   pre_n      pre_p      vss        vss        sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFP2   pre_n      pre_p      vdd        vdd        sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

*==============================================================================
* Output driver and its balancing dummy
*==============================================================================
XON    out        pre_n      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u ; 100 fF in about 25 ps
XOP    out        pre_n      vdd        vdd        sg13_lv_pmos w=13u l=0.13u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u
XDN    dummy      pre_p      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XDP    dummy      pre_p      vdd        vdd        sg13_lv_pmos w=13u l=0.13u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u

.ends cml2cmos

