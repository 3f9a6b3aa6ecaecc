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
XNF1   shift_p    ibias      vss        vss        sg13_hv_nmos w=24u l=2u ng=6                  ; 150 uA follower sinks
XNF2   shift_n    ibias      vss        vss        sg13_hv_nmos w=24u l=2u ng=6
XNP    pref       ibias      vss        vss        sg13_hv_nmos w=8u l=2u ng=2                   ; 50 uA into the tail reference
XPD    pref       pref       vcc        vcc        sg13_hv_pmos w=20u l=0.5u ng=4
XPT    tail       pref       vcc        vcc        sg13_hv_pmos w=160u l=0.5u ng=32              ; 400 uA, 0.78 V of drop at the slow corner

* cascode gates at a third of vdd
XRC1   vdd        cascode    vss                   rppd         w=0.5u l=54u b=0
XRC2   cascode    vss        vss                   rppd         w=0.5u l=27u b=0
XCC    cascode    vss                              cap_cmim     w=8u l=8u

*==============================================================================
* Input followers
*==============================================================================
* Two VBE down, so that the tail source keeps 0.8 to 1.2 V. Four separate
* instances of each device a side, because npn13G2 mismatch acts on each
* instance whatever its Nx.
XQF1   vcc        in_p       follow_p   vss        npn13G2      Nx=1 selft=0                      ; VCE 1.2 V at most
XQF2   vcc        in_p       follow_p   vss        npn13G2      Nx=1 selft=0
XQF3   vcc        in_p       follow_p   vss        npn13G2      Nx=1 selft=0
XQF4   vcc        in_p       follow_p   vss        npn13G2      Nx=1 selft=0
XQD1   follow_p   follow_p   shift_p    vss        npn13G2      Nx=1 selft=0
XQD2   follow_p   follow_p   shift_p    vss        npn13G2      Nx=1 selft=0
XQD3   follow_p   follow_p   shift_p    vss        npn13G2      Nx=1 selft=0
XQD4   follow_p   follow_p   shift_p    vss        npn13G2      Nx=1 selft=0
XQF5   vcc        in_n       follow_n   vss        npn13G2      Nx=1 selft=0
XQF6   vcc        in_n       follow_n   vss        npn13G2      Nx=1 selft=0
XQF7   vcc        in_n       follow_n   vss        npn13G2      Nx=1 selft=0
XQF8   vcc        in_n       follow_n   vss        npn13G2      Nx=1 selft=0
XQD5   follow_n   follow_n   shift_n    vss        npn13G2      Nx=1 selft=0
XQD6   follow_n   follow_n   shift_n    vss        npn13G2      Nx=1 selft=0
XQD7   follow_n   follow_n   shift_n    vss        npn13G2      Nx=1 selft=0
XQD8   follow_n   follow_n   shift_n    vss        npn13G2      Nx=1 selft=0

*==============================================================================
* pmos pair and cascodes into the 1.2 V domain
*==============================================================================
* The thin-oxide pair sits in its own well at the tail, so that no terminal
* pair sees more than 1 V.
XPA1   drain_p    shift_n    tail       tail       sg13_lv_pmos w=4u l=0.13u ng=2                ; two instances a side average the length spread
XPA2   drain_p    shift_n    tail       tail       sg13_lv_pmos w=4u l=0.13u ng=2
XPA3   drain_n    shift_p    tail       tail       sg13_lv_pmos w=4u l=0.13u ng=2
XPA4   drain_n    shift_p    tail       tail       sg13_lv_pmos w=4u l=0.13u ng=2

* keepers hold both cascodes on, so that neither source node collapses
XPK1   drain_p    pref       vcc        vcc        sg13_hv_pmos w=40u l=0.5u ng=8                ; 100 uA
XPK2   drain_n    pref       vcc        vcc        sg13_hv_pmos w=40u l=0.5u ng=8

XPC1   sense_p    cascode    drain_p    tail       sg13_hv_pmos w=20u l=0.45u ng=4               ; well at the tail, 1.6 V VSG at 500 uA
XPC2   sense_n    cascode    drain_n    tail       sg13_hv_pmos w=20u l=0.45u ng=4

*==============================================================================
* Sense loads
*==============================================================================
* The sinks take both nodes' mean current with their gates on the midpoint
* of the two 1.2 kohm loads, so that they hold the common mode at their own
* VGS and the signal currents cancel at that midpoint.
XNQ    nref_h     ibias      vss        vss        sg13_hv_nmos w=8u l=2u ng=2                   ; 50 uA
XPQ    nref_h     nref_h     vdd        vdd        sg13_lv_pmos w=8u l=1u ng=2
XPQ2   nref       nref_h     vdd        vdd        sg13_lv_pmos w=16u l=1u ng=4                  ; 100 uA
XNQ2   nref       nref       vss        vss        sg13_lv_nmos w=4u l=0.5u ng=2

XRL1   sense_p    mid        vss                   rppd         w=1u l=4.4u b=0                  ; 1.2 kohm, 0.25 V a side
XRL2   sense_n    mid        vss                   rppd         w=1u l=4.4u b=0
XNS1   sense_p    mid        vss        vss        sg13_lv_nmos w=10u l=0.75u ng=4               ; 300 uA, the keeper and half the tail, VGS near 0.65 V
XNS2   sense_n    mid        vss        vss        sg13_lv_nmos w=10u l=0.75u ng=4
XCT    mid        vss                              cap_cmim     w=10u l=10u

*==============================================================================
* Comparators
*==============================================================================
* Two mirror-loaded pairs with swapped inputs decide on the difference of the
* sense nodes, so that neither their common mode nor their swing moves the
* edge. Each output rises through its mirror and falls directly, and the
* cross-coupled stage after them averages the two.
XNC1   ctail_a    nref       vss        vss        sg13_lv_nmos w=8u l=0.5u ng=4                 ; 200 uA
XNA1   mir_a      sense_p    ctail_a    vss        sg13_lv_nmos w=4u l=0.26u ng=2                ; 0.26 um halves the length spread
XNA2   cmp_p      sense_n    ctail_a    vss        sg13_lv_nmos w=4u l=0.26u ng=2
XPA5   mir_a      mir_a      vdd        vdd        sg13_lv_pmos w=4u l=0.26u ng=2
XPA6   cmp_p      mir_a      vdd        vdd        sg13_lv_pmos w=4u l=0.26u ng=2

XNC2   ctail_b    nref       vss        vss        sg13_lv_nmos w=8u l=0.5u ng=4
XNB1   mir_b      sense_n    ctail_b    vss        sg13_lv_nmos w=4u l=0.26u ng=2
XNB2   cmp_n      sense_p    ctail_b    vss        sg13_lv_nmos w=4u l=0.26u ng=2
XPB5   mir_b      mir_b      vdd        vdd        sg13_lv_pmos w=4u l=0.26u ng=2
XPB6   cmp_n      mir_b      vdd        vdd        sg13_lv_pmos w=4u l=0.26u ng=2

*==============================================================================
* Differential inverter stages
*==============================================================================
XBN1   buf_p      cmp_n      vss        vss        sg13_lv_nmos w=1u l=0.13u ng=1                ; light load on the comparator
XBP1   buf_p      cmp_n      vdd        vdd        sg13_lv_pmos w=2.5u l=0.13u ng=1
XBN2   buf_n      cmp_p      vss        vss        sg13_lv_nmos w=1u l=0.13u ng=1
XBP2   buf_n      cmp_p      vdd        vdd        sg13_lv_pmos w=2.5u l=0.13u ng=1

XEN1   pre_n      buf_p      vss        vss        sg13_lv_nmos w=3u l=0.13u ng=2
XEP1   pre_n      buf_p      vdd        vdd        sg13_lv_pmos w=7.5u l=0.13u ng=2
XEN2   pre_p      buf_n      vss        vss        sg13_lv_nmos w=3u l=0.13u ng=2
XEP2   pre_p      buf_n      vdd        vdd        sg13_lv_pmos w=7.5u l=0.13u ng=2
XFN1   pre_p      pre_n      vss        vss        sg13_lv_nmos w=0.5u l=0.13u ng=1
XFP1   pre_p      pre_n      vdd        vdd        sg13_lv_pmos w=1.2u l=0.13u ng=1
XFN2   pre_n      pre_p      vss        vss        sg13_lv_nmos w=0.5u l=0.13u ng=1
XFP2   pre_n      pre_p      vdd        vdd        sg13_lv_pmos w=1.2u l=0.13u ng=1

*==============================================================================
* Output driver and its balancing dummy
*==============================================================================
XON    out        pre_n      vss        vss        sg13_lv_nmos w=8u l=0.13u ng=4                ; 100 fF at a fanout of 3
XOP    out        pre_n      vdd        vdd        sg13_lv_pmos w=20u l=0.13u ng=8
XDN    dummy      pre_p      vss        vss        sg13_lv_nmos w=8u l=0.13u ng=4
XDP    dummy      pre_p      vdd        vdd        sg13_lv_pmos w=20u l=0.13u ng=8

.ends cml2cmos
