* cml2cmos.spice
*------------------------------------------------------------------------------
* cml2cmos.spice  CML to 1.2 V CMOS clock receiver
*------------------------------------------------------------------------------

.subckt cml2cmos vcc vdd vss in_p in_n out ibias

* Self-heating is switched off in the npn13G2 devices (selft=0). At these
* currents it adds 1 to 2 K, and with it operating points of larger decks
* fail to converge.

*==============================================================================
* Bias
*==============================================================================
XNB    ibias      ibias      vss        vss        sg13_hv_nmos w=8u l=2u ng=2                   ; 50 uA diode
XNF1   shift_p    ibias      vss        vss        sg13_hv_nmos w=12.8u l=2u ng=4                ; 80 uA follower sinks
XNF2   shift_n    ibias      vss        vss        sg13_hv_nmos w=12.8u l=2u ng=4
XNP    pref       ibias      vss        vss        sg13_hv_nmos w=8u l=2u ng=2                   ; 50 uA into the tail reference
XPD    pref       pref       vcc        vcc        sg13_hv_pmos w=20u l=0.5u ng=4
XPT    tail       pref       vcc        vcc        sg13_hv_pmos w=120u l=0.5u ng=24              ; 300 uA, 0.35 V drop at the slow corner

* cascode gates at three quarters of vdd
XRC1   vdd        cascode    vss                   rppd         w=0.5u l=20u b=0
XRC2   cascode    vss        vss                   rppd         w=0.5u l=60u b=0
XCC    cascode    vss                              cap_cmim     w=8u l=8u

*==============================================================================
* Input followers
*==============================================================================
* Four separate instances a side, because npn13G2 mismatch acts on each
* instance whatever its Nx.
XQF1   vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0
XQF2   vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0
XQF3   vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0
XQF4   vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0
XQF5   vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0
XQF6   vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0
XQF7   vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0
XQF8   vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0

*==============================================================================
* pmos pair and cascodes into the 1.2 V domain
*==============================================================================
* The thin-oxide pair sits in its own well at the tail, so that no terminal
* pair sees more than about 0.7 V.
XPA1   drain_p    shift_n    tail       tail       sg13_lv_pmos w=4u l=0.13u ng=2
XPA2   drain_p    shift_n    tail       tail       sg13_lv_pmos w=4u l=0.13u ng=2
XPA3   drain_n    shift_p    tail       tail       sg13_lv_pmos w=4u l=0.13u ng=2
XPA4   drain_n    shift_p    tail       tail       sg13_lv_pmos w=4u l=0.13u ng=2

XPC1   sense_p    cascode    drain_p    vcc        sg13_hv_pmos w=8u l=0.45u ng=2
XPC2   sense_n    cascode    drain_n    vcc        sg13_hv_pmos w=8u l=0.45u ng=2

*==============================================================================
* Current comparators
*==============================================================================
* Each side's current is mirrored against half the tail's, so the comparator
* node slews up and down at the same 150 uA whatever the corner.
XPR    cref       cref       vdd        vdd        sg13_lv_pmos w=2u l=0.26u ng=1                ; 50 uA reference
XNR    cref       ibias      vss        vss        sg13_hv_nmos w=8u l=2u ng=2

XPB1   sense_p    cref       vdd        vdd        sg13_lv_pmos w=0.8u l=0.26u ng=1              ; 20 uA keeps the diode awake
XPB2   sense_n    cref       vdd        vdd        sg13_lv_pmos w=0.8u l=0.26u ng=1
XND1   sense_p    sense_p    vss        vss        sg13_lv_nmos w=3u l=0.26u ng=2
XND2   sense_n    sense_n    vss        vss        sg13_lv_nmos w=3u l=0.26u ng=2

XNM1   comp_n     sense_p    vss        vss        sg13_lv_nmos w=3u l=0.26u ng=2
XPM1   comp_n     cref       vdd        vdd        sg13_lv_pmos w=6.8u l=0.26u ng=4              ; 170 uA, half the tail plus the keeper
XNM2   comp_p     sense_n    vss        vss        sg13_lv_nmos w=3u l=0.26u ng=2
XPM2   comp_p     cref       vdd        vdd        sg13_lv_pmos w=6.8u l=0.26u ng=4

*==============================================================================
* Differential inverter stages
*==============================================================================
XAN1   amp_n      comp_p     vss        vss        sg13_lv_nmos w=1u l=0.13u ng=1
XAP1   amp_n      comp_p     vdd        vdd        sg13_lv_pmos w=2.5u l=0.13u ng=1
XAN2   amp_p      comp_n     vss        vss        sg13_lv_nmos w=1u l=0.13u ng=1
XAP2   amp_p      comp_n     vdd        vdd        sg13_lv_pmos w=2.5u l=0.13u ng=1

XEN1   pre_n      amp_p      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=2
XEP1   pre_n      amp_p      vdd        vdd        sg13_lv_pmos w=10u l=0.13u ng=4
XEN2   pre_p      amp_n      vss        vss        sg13_lv_nmos w=4u l=0.13u ng=2
XEP2   pre_p      amp_n      vdd        vdd        sg13_lv_pmos w=10u l=0.13u ng=4
XFN1   pre_p      pre_n      vss        vss        sg13_lv_nmos w=0.8u l=0.13u ng=1
XFP1   pre_p      pre_n      vdd        vdd        sg13_lv_pmos w=2u l=0.13u ng=1
XFN2   pre_n      pre_p      vss        vss        sg13_lv_nmos w=0.8u l=0.13u ng=1
XFP2   pre_n      pre_p      vdd        vdd        sg13_lv_pmos w=2u l=0.13u ng=1

*==============================================================================
* Output driver and its balancing dummy
*==============================================================================
XON    out        pre_n      vss        vss        sg13_lv_nmos w=8u l=0.13u ng=4                ; 100 fF at a fanout of 3
XOP    out        pre_n      vdd        vdd        sg13_lv_pmos w=20u l=0.13u ng=8
XDN    dummy      pre_p      vss        vss        sg13_lv_nmos w=8u l=0.13u ng=4
XDP    dummy      pre_p      vdd        vdd        sg13_lv_pmos w=20u l=0.13u ng=8

.ends cml2cmos
