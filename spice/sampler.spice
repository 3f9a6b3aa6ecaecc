* sampler.spice
*------------------------------------------------------------------------------
* sampler.spice  bootstrapped track and hold for the phase detector
*------------------------------------------------------------------------------

.subckt sampler vdd vss vin_p vin_n ref hold_p hold_n

*------------------------------------------------------------------------------
* bias divider
*------------------------------------------------------------------------------

* 40 uA string, vboost 0.76 vdd, vcm 0.25 vdd
XR1    vdd     boost        vss          rppd w=1u l=27.7u b=0
XR2    boost   vcm          vss          rppd w=1u l=59.1u b=0
XR3    vcm     vss          vss          rppd w=1u l=28.9u b=0
XC1    boost   vss                       cap_cmim w=25u l=25u
XC2    vcm     vss                       cap_cmim w=18u l=18u

*------------------------------------------------------------------------------
* clock phases
*------------------------------------------------------------------------------

* track_b sets the sampling instant, so it is the only stage before the switch
XMI1   track_b ref          vss     vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMI2   track_b ref          vdd     vdd  sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMI3   delay   track_b      vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4   delay   track_b      vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI5   late_b  delay        vss     vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI6   late_b  delay        vdd     vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*------------------------------------------------------------------------------
* positive half
*------------------------------------------------------------------------------

* 181 fF coupling and 30 fF hold give about 0.58 of the input at the hold node
XCC1   vin_p   in_p                      cap_cmim w=11u l=11u
XRB1   in_p    vcm          vss          rppd w=1u l=5.5u b=0
XCH1   hold_p  vss                       cap_cmim w=4.5u l=4.5u
XCB1   top_p   bot_p                     cap_cmim w=6.3u l=6.3u

* 12 um switch for a track time constant near 5 ps
XMS1   in_p    gate_p       hold_p  vss  sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* Turns on just after the sample and takes back the switch charge that
* would pull the held common mode toward vss.
XMD1   hold_p  late_b       hold_p  vss  sg13_lv_nmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.874p ps=10.56u pd=5.36u
* small bootstrap input so the gate follows the level, not the carrier
XMB1   in_p    gate_p       bot_p   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2   top_p   track_b      gate_p  top_p sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMB3   boost   gate_p       top_p   top_p sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4   gate_p  track_b      vss     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* bottom plate released only after the gate has fallen
XMB5   bot_p   track_b      mid_p   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB6   mid_p   late_b       vss     vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*------------------------------------------------------------------------------
* negative half
*------------------------------------------------------------------------------

XCC2   vin_n   in_n                      cap_cmim w=11u l=11u
XRB2   in_n    vcm          vss          rppd w=1u l=5.5u b=0
XCH2   hold_n  vss                       cap_cmim w=4.5u l=4.5u
XCB2   top_n   bot_n                     cap_cmim w=6.3u l=6.3u

XMS2   in_n    gate_n       hold_n  vss  sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMD2   hold_n  late_b       hold_n  vss  sg13_lv_nmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.874p ps=10.56u pd=5.36u
XMB7   in_n    gate_n       bot_n   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB8   top_n   track_b      gate_n  top_n sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMB9   boost   gate_n       top_n   top_n sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB10  gate_n  track_b      vss     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMB11  bot_n   track_b      mid_n   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB12  mid_n   late_b       vss     vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------

XW1    in_p    vss                       cparasitic c=4f
XW2    in_n    vss                       cparasitic c=4f
XW3    hold_p  vss                       cparasitic c=3f
XW4    hold_n  vss                       cparasitic c=3f
XW5    top_p   vss                       cparasitic c=2f
XW6    top_n   vss                       cparasitic c=2f
XW7    track_b vss                       cparasitic c=5f
XW8    delay   vss                       cparasitic c=2f
XW9    late_b  vss                       cparasitic c=2f

.ends sampler
