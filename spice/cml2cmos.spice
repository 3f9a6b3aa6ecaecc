* cml2cmos.spice
*------------------------------------------------------------------------------
* cml2cmos.spice  CML to 1.2 V CMOS clock receiver
*------------------------------------------------------------------------------

.subckt cml2cmos vcc vdd vss in_p in_n out ibias

* Self-heating is switched off in the npn13G2 devices (selft=0). At 0.2 mW it
* adds about 2 K, and with it operating points of larger decks fail to converge.

* Sizes are twice the first working set, as separate instances where the kit
* draws mismatch per instance (npn13G2 always, lv pmos in part). Larger set,
* latch and buffer stages load the first inverters and slowed their recovery.

*==============================================================================
* Input followers
*==============================================================================
XNB    ibias      ibias      vss        vss        sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 50 uA diode, 1.28 V at typical
XNF1   shift_p    ibias      vss        vss        sg13_hv_nmos w=16u l=1u ng=4                                         ; 400 uA, falling slew into the coupling cap
XNF2   shift_n    ibias      vss        vss        sg13_hv_nmos w=16u l=1u ng=4
XQF1a  vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0                                           ; VCE below 1.3 V at 3.465 V and -40 C
XQF1b  vcc        in_p       shift_p    vss        npn13G2      Nx=1 selft=0
XQF2a  vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0
XQF2b  vcc        in_n       shift_n    vss        npn13G2      Nx=1 selft=0
XW1    shift_p    vss                              cparasitic   c=10f                                                  ; MIM bottom plate
XW2    shift_n    vss                              cparasitic   c=10f

*==============================================================================
* Edge path
*==============================================================================
* Each input inverter is AC-coupled and held at its own trip point through a
* low resistance, so it settles inside a half period. Its output then rests at
* the trip point and pulses towards a rail at each input edge, static or
* running alike, and a latch keeps the level between edges.
XCC1   couple_p   shift_p                          cap_cmim     w=6.4u l=6.4u                                          ; 60 fF
XCC2   couple_n   shift_n                          cap_cmim     w=6.4u l=6.4u
XRB1   couple_p   amp_n      vss                   rppd         w=1u l=7.5u b=0                                        ; 2 kohm, recovery inside a half period
XRB2   couple_n   amp_p      vss                   rppd         w=1u l=7.5u b=0
XW3    couple_p   vss                              cparasitic   c=2f
XW4    couple_n   vss                              cparasitic   c=2f

* input inverters
XAN1   amp_n      couple_p   vss        vss        sg13_lv_nmos w=12u l=0.13u ng=12                                     ; drive sets the recovery at slow
XAP1a  amp_n      couple_p   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=6
XAP1b  amp_n      couple_p   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=6
XAN2   amp_p      couple_n   vss        vss        sg13_lv_nmos w=12u l=0.13u ng=12
XAP2a  amp_p      couple_n   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=6
XAP2b  amp_p      couple_n   vdd        vdd        sg13_lv_pmos w=12u l=0.13u ng=6

* The latch holds its level against the set inverters while their inputs rest
* at the trip point, and gives way only to a pulse.
XEN1   low        amp_p      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4                                       ; set, pull-down times the falling side
XEP1a  low        amp_p      vdd        vdd        sg13_lv_pmos w=6u l=0.13u ng=2
XEP1b  low        amp_p      vdd        vdd        sg13_lv_pmos w=6u l=0.13u ng=2
XEN2   high       amp_n      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4
XEP2a  high       amp_n      vdd        vdd        sg13_lv_pmos w=6u l=0.13u ng=2
XEP2b  high       amp_n      vdd        vdd        sg13_lv_pmos w=6u l=0.13u ng=2
XFN1   high       low        vss        vss        sg13_lv_nmos w=1.4u l=0.13u ng=4                                     ; latch, a quarter of the set stage
XFP1a  high       low        vdd        vdd        sg13_lv_pmos w=1.7u l=0.13u ng=2
XFP1b  high       low        vdd        vdd        sg13_lv_pmos w=1.7u l=0.13u ng=2
XFN2   low        high       vss        vss        sg13_lv_nmos w=1.4u l=0.13u ng=4
XFP2a  low        high       vdd        vdd        sg13_lv_pmos w=1.7u l=0.13u ng=2
XFP2b  low        high       vdd        vdd        sg13_lv_pmos w=1.7u l=0.13u ng=2

* buffers to the driver and the dummy
XBN1   pre_n      high       vss        vss        sg13_lv_nmos w=3u l=0.13u ng=2                                       ; keep the latch light
XBP1a  pre_n      high       vdd        vdd        sg13_lv_pmos w=3.5u l=0.13u ng=2
XBP1b  pre_n      high       vdd        vdd        sg13_lv_pmos w=3.5u l=0.13u ng=2
XBN2   pre_p      low        vss        vss        sg13_lv_nmos w=3u l=0.13u ng=2
XBP2a  pre_p      low        vdd        vdd        sg13_lv_pmos w=3.5u l=0.13u ng=2
XBP2b  pre_p      low        vdd        vdd        sg13_lv_pmos w=3.5u l=0.13u ng=2

* The rising follower times one latch node and the falling follower the other.
* This pair makes both nodes time each output edge, so the duty does not follow
* the follower sink current.
XGN1   pre_p      pre_n      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=2
XGP1   pre_p      pre_n      vdd        vdd        sg13_lv_pmos w=5u l=0.13u ng=2
XGN2   pre_n      pre_p      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=2
XGP2   pre_n      pre_p      vdd        vdd        sg13_lv_pmos w=5u l=0.13u ng=2

*==============================================================================
* Level path
*==============================================================================
* A slow DC-coupled pair pulls the latch towards the input's level. Running, its
* two sides are about equal and it does not move the edges. It sets the
* operating point at nominal, but is too weak to do so against mismatch.
XNT    level_tail ibias      vss        vss        sg13_hv_nmos w=0.4u l=1u ng=1                                       ; 10 uA
XQL1   level_n    shift_p    level_tail vss        npn13G2      Nx=1 selft=0
XQL2   level_p    shift_n    level_tail vss        npn13G2      Nx=1 selft=0
XRL1   vcc        level_n    vss                   rhigh        w=0.5u l=32u b=0                                        ; 90 kohm, 0.9 V swing
XRL2   vcc        level_p    vss                   rhigh        w=0.5u l=32u b=0
XIP1   sink_n     level_n    vcc        vcc        sg13_hv_pmos w=0.3u l=1u ng=1                                        ; a few uA into the 1.2 V domain
XIP2   sink_p     level_p    vcc        vcc        sg13_hv_pmos w=0.3u l=1u ng=1
XMD1   sink_n     sink_n     vss        vss        sg13_lv_nmos w=0.3u l=0.5u ng=1
XMM1   low        sink_n     vss        vss        sg13_lv_nmos w=0.3u l=0.5u ng=1
XMD2   sink_p     sink_p     vss        vss        sg13_lv_nmos w=0.3u l=0.5u ng=1
XMM2   high       sink_p     vss        vss        sg13_lv_nmos w=0.3u l=0.5u ng=1

*==============================================================================
* Output driver and its balancing dummy
*==============================================================================
XON    out        pre_n      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4                                       ; 100 fF in about 25 ps
XOP    out        pre_n      vdd        vdd        sg13_lv_pmos w=13u l=0.13u ng=4
XDN    dummy      pre_p      vss        vss        sg13_lv_nmos w=6u l=0.13u ng=4
XDP    dummy      pre_p      vdd        vdd        sg13_lv_pmos w=13u l=0.13u ng=4

.ends cml2cmos
