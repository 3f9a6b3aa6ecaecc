* cml2cmos.spice
*------------------------------------------------------------------------------
* cml2cmos.spice  CML to 1.2 V CMOS clock receiver
*------------------------------------------------------------------------------

.subckt cml2cmos vcc vdd vss in_p in_n out ibias

* Self-heating is switched off in every npn13G2 (selft=0). At 0.2 mW it adds
* about 2 K, and with it operating points of larger decks fail to converge.
* Every device but the bias diode is drawn as two separate instances of one
* size. The kit's npn13G2 mismatch acts on each instance whatever its Nx, and
* its MOS mismatch falls with the total gate area.

*==============================================================================
* Input followers
*==============================================================================
XNB    ibias      ibias      vss        vss        sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 50 uA diode, 1.28 V at typical
XNF1a shift_p    ibias      vss        vss        sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 100 uA each, only the gain pair's bases
XNF1b shift_p    ibias      vss        vss        sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNF2a shift_n    ibias      vss        vss        sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNF2b shift_n    ibias      vss        vss        sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQF1a vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0                                           ; VCE below 1.3 V at 3.465 V and -40 C
XQF1b vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0
XQF2a vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0
XQF2b vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0
XW1    shift_p    vss                              cparasitic   c=10f
XW2    shift_n    vss                              cparasitic   c=10f

*==============================================================================
* Gain stage
*==============================================================================
* The pair steers its whole tail, so the first inverters see a large edge. The
* loads hang from a common drop, because with them at vcc the off side's VCE
* would pass 1.5 V at -40 C. The drop and the swing together set how far the
* on side's collector sits below its base. The tail is a resistor of the loads'
* kind, so swing and drop are ratios of like resistors times the tail's level.
* From a mirror they followed the bias current, and at slow the on side
* saturated.
XRTa  tail       vss        vss                   rppd         w=1u l=18.4u b=0                                       ; 0.35 mA each
XRTb  tail       vss        vss                   rppd         w=1u l=18.4u b=0
XQG1a gain_n     shift_p    tail       vss        npn13G2      Nx=1 selft=0
XQG1b gain_n     shift_p    tail       vss        npn13G2      Nx=1 selft=0
XQG2a gain_p     shift_n    tail       vss        npn13G2      Nx=1 selft=0
XQG2b gain_p     shift_n    tail       vss        npn13G2      Nx=1 selft=0
XRDa  vcc        load_top   vss                   rppd         w=2u l=8.8u b=0                                        ; common drop, 0.4 V
XRDb  vcc        load_top   vss                   rppd         w=2u l=8.8u b=0
XRL1a load_top   gain_n     vss                   rppd         w=1u l=8.2u b=0                                        ; 0.75 V swing
XRL1b load_top   gain_n     vss                   rppd         w=1u l=8.2u b=0
XRL2a load_top   gain_p     vss                   rppd         w=1u l=8.2u b=0
XRL2b load_top   gain_p     vss                   rppd         w=1u l=8.2u b=0
XW5    gain_p     vss                              cparasitic   c=10f                                                  ; MIM bottom plates
XW6    gain_n     vss                              cparasitic   c=10f

*==============================================================================
* Coupling into the 1.2 V domain
*==============================================================================
* The gain stage's outputs are AC-coupled, and each input inverter is biased at
* its own trip point through a high resistance from its own output, so the
* collectors' static level drops out. With static input every stage rests at
* its trip point. No cross-coupled pair joins the sides, because at that rest
* its loop gain was 3.3 and the operating point could settle on either side.
XCC1a couple_p   gain_p                           cap_cmim     w=5.5u l=5.5u                                          ; 45 fF each
XCC1b couple_p   gain_p                           cap_cmim     w=5.5u l=5.5u
XCC2a couple_n   gain_n                           cap_cmim     w=5.5u l=5.5u
XCC2b couple_n   gain_n                           cap_cmim     w=5.5u l=5.5u
XRB1a couple_p   amp_n      vss                   rhigh        w=0.5u l=36u b=0                                       ; 100 kohm each, settles after static input
XRB1b couple_p   amp_n      vss                   rhigh        w=0.5u l=36u b=0
XRB2a couple_n   amp_p      vss                   rhigh        w=0.5u l=36u b=0
XRB2b couple_n   amp_p      vss                   rhigh        w=0.5u l=36u b=0
* Each side's gate also takes the other side's first output, which has its
* polarity. At DC the caps open this loop, so the rest is unique, and in the
* running clock they pull the two sides' edges together and cut common mode.
XCX1a  couple_n   amp_n                            cap_cmim     w=1.6u l=1.6u                                          ; 4 fF each
XCX1b  couple_n   amp_n                            cap_cmim     w=1.6u l=1.6u
XCX2a  couple_p   amp_p                            cap_cmim     w=1.6u l=1.6u
XCX2b  couple_p   amp_p                            cap_cmim     w=1.6u l=1.6u
XW3    couple_p   vss                              cparasitic   c=4f
XW4    couple_n   vss                              cparasitic   c=4f

*==============================================================================
* Inverter stages
*==============================================================================
XAN1a amp_n      couple_p   vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XAN1b amp_n      couple_p   vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XAP1a amp_n      couple_p   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XAP1b amp_n      couple_p   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XAN2a amp_p      couple_n   vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XAN2b amp_p      couple_n   vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XAP2a amp_p      couple_n   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XAP2b amp_p      couple_n   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* P/N ratios of this stage and the driver set the duty at every corner.
* pre_p drives nothing and only gives amp_n the load of amp_p.
XEN1a pre_n      amp_p      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XEN1b pre_n      amp_p      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XEP1a pre_n      amp_p      vdd        vdd        sg13_lv_pmos w=14.5u l=0.13u ng=4 as=3.8425p ad=2.755p ps=23.87u pd=16.02u
XEP1b pre_n      amp_p      vdd        vdd        sg13_lv_pmos w=14.5u l=0.13u ng=4 as=3.8425p ad=2.755p ps=23.87u pd=16.02u
XEN2a pre_p      amp_n      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XEN2b pre_p      amp_n      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XEP2a pre_p      amp_n      vdd        vdd        sg13_lv_pmos w=14.5u l=0.13u ng=4 as=3.8425p ad=2.755p ps=23.87u pd=16.02u
XEP2b pre_p      amp_n      vdd        vdd        sg13_lv_pmos w=14.5u l=0.13u ng=4 as=3.8425p ad=2.755p ps=23.87u pd=16.02u

*==============================================================================
* Output driver
*==============================================================================
XONa  out        pre_n      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u ; 100 fF load
XONb  out        pre_n      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XOPa  out        pre_n      vdd        vdd        sg13_lv_pmos w=13u l=0.13u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u
XOPb  out        pre_n      vdd        vdd        sg13_lv_pmos w=13u l=0.13u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u

.ends cml2cmos
