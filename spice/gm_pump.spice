* gm_pump.spice
*------------------------------------------------------------------------------
* gm_pump.spice  held-input transconductor for the phase detector
*------------------------------------------------------------------------------

.subckt gm_pump vdd vss hold_p hold_n ref enable code0 code1 code2 code3 pump ibias

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------

* The core stays biased while enable is low and only the output is cut off,
* so the 96 to 161 kohm network and the mirror gates need not recharge on
* enable.
* 10 uA in, pin near 0.45 V
XMN1   ibias   ibias        vss     vss  sg13_lv_nmos w=2.5u l=2u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
XMN2   pbias   ibias        vss     vss  sg13_lv_nmos w=3u l=2u ng=6 as=0.72p ad=0.57p ps=6.88u pd=5.28u
XMP1   pbias   pbias        vdd     vdd  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cascode bias near 0.43 V
XMP3   vcas    pbias        vdd     vdd  sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3   vcas    vcas         vss     vss  sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable inverter
XMI9   en_b    enable       vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI10  en_b    enable       vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* input isolation
*------------------------------------------------------------------------------

XMI1   ref_b   ref          vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2   ref_b   ref          vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The pair gates take the held value while ref is low and keep it while the
* sampler tracks, so the pair never sees the carrier and its current is the
* held value times gm for the whole reference period.
* minimum switches keep their charge on the gate nodes near 10 mV
XMS1   hold_p  ref_b        gate_p  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2   hold_n  ref_b        gate_n  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* While ref is low the gates and the sampler hold caps form an island with
* no DC path, which the operating point cannot solve. Long pmos near
* threshold tie it weakly to vcas, too weakly to droop the held value.
XMK1   vcas    vss          gate_p  vdd  sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK2   vcas    vss          gate_n  vdd  sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

*------------------------------------------------------------------------------
* degenerated pair
*------------------------------------------------------------------------------

* 12 uA a side, 30 % modulation at 0.4 V held on code 15
XMP4   src_p   pbias        vdd     vdd  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5   src_n   pbias        vdd     vdd  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* weak inversion keeps 2/gm near 6 kohm of the 99 to 134 kohm degeneration
XMP6   load_p  gate_p       src_p   vdd  sg13_lv_pmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMP7   load_n  gate_n       src_n   vdd  sg13_lv_pmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XR1    src_p   seg_a0       vss          rppd w=0.5u l=96u b=0
XR2    seg_a0  seg_a1       vss          rppd w=0.5u l=12u b=0
XR3    seg_a1  mid          vss          rppd w=0.5u l=22.5u b=0
XR6    mid     seg_b1       vss          rppd w=0.5u l=22.5u b=0
XR7    seg_b1  seg_b0       vss          rppd w=0.5u l=12u b=0
XR8    seg_b0  src_n        vss          rppd w=0.5u l=96u b=0

* Codes 0 and 1 short series segments, code 2 narrows the load diodes and
* code 3 adds output mirrors. Series resistance alone can't follow a ninth
* of an octave over three bits. Every code lies within 1.5 % of
* 1.31 uS x 2^((code - 7.5)/9) at typical, and of that corner's own centre
* at slow and fast (held input stepped by 0.1 V into the lock vtune, as
* the model bench does).
XMP9   seg_a0  code_b0      seg_a1  vdd  sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMP10  seg_a1  code_b1      mid     vdd  sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMP12  seg_b0  code_b0      seg_b1  vdd  sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMP13  seg_b1  code_b1      mid     vdd  sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

*------------------------------------------------------------------------------
* code inverters
*------------------------------------------------------------------------------

XMI3   code_b0 code0        vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4   code_b0 code0        vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI5   code_b1 code1        vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI6   code_b1 code1        vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI7   code_b2 code2        vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI8   code_b2 code2        vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* pair loads and mirrors
*------------------------------------------------------------------------------

* Diodes 84/7 times the mirrors scale the pump gm, 116/7 with code 2 low,
* which centres the loop bandwidth between the kept bands' extremes.
* Mirrors and diodes share 0.5 um fingers, so the ratios hold at every
* corner. Both steps come out about 1.5 % short of their finger ratios, so
* the added diode and mirror are sized from the sweep.
XMN4   load_p  load_p       vss     vss  sg13_lv_nmos w=42u l=2u ng=84 as=8.17p ad=7.98p ps=75.68u pd=73.92u
XMN5   load_n  load_n       vss     vss  sg13_lv_nmos w=42u l=2u ng=84 as=8.17p ad=7.98p ps=75.68u pd=73.92u
* The added diode is switched in its drain. While unused it sinks from vdd,
* so its gate load stays that of a saturated device and the pole on the
* diodes stays near 72 MHz (61 MHz with the drain left floating).
XMN20  load_p  code_b2      wide_p  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN21  load_n  code_b2      wide_n  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP24  wide_p  code_b2      vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP25  wide_n  code_b2      vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN22  wide_p  load_p       vss     vss  sg13_lv_nmos w=16u l=2u ng=32 as=3.23p ad=3.04p ps=29.92u pd=28.16u
XMN23  wide_n  load_n       vss     vss  sg13_lv_nmos w=16u l=2u ng=32 as=3.23p ad=3.04p ps=29.92u pd=28.16u
* 7/106 mirrors, code 3 adds 0.85 of them
XMN6   up_c    load_p       vss     vss  sg13_lv_nmos w=3.5u l=2u ng=7 as=0.76p ad=0.76p ps=7.04u pd=7.04u
XMN7   down_c  load_n       vss     vss  sg13_lv_nmos w=3.5u l=2u ng=7 as=0.76p ad=0.76p ps=7.04u pd=7.04u
XMN8   up_3    load_p       vss     vss  sg13_lv_nmos w=3.09u l=2u ng=6 as=0.78p ad=0.59p ps=7.16u pd=5.37u
XMN9   down_3  load_n       vss     vss  sg13_lv_nmos w=3.09u l=2u ng=6 as=0.78p ad=0.59p ps=7.16u pd=5.37u
XMN10  up_c    code3        up_3    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN11  down_c  code3        down_3  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Both mirror drains sit one cascode below vcas, so the two sides keep the
* same ratio and the sink reaches down to 0.25 V.
XMN18  up      vcas         up_c    vss  sg13_lv_nmos w=9u l=2u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
XMN19  sink_d  vcas         down_c  vss  sg13_lv_nmos w=9u l=2u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u

*------------------------------------------------------------------------------
* output
*------------------------------------------------------------------------------

* Small hv pmos keep the pump's response near 4 ns at 1.2 uA (held input
* to pump current 3 dB down at 45 MHz at typical on code 7, 44 to 56 MHz
* over the codes).
XMH1   up      up           vdd     vdd  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMH2   source  up           vdd     vdd  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The enable switches sit in the drains, so no mirror gate moves while
* disabled. Near either rail the switch drain lifts off pump by itself and
* leaves both current sources in saturation.
XMP16  source  en_b         pump    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN12  sink_d  enable       pump    vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sink parked on vdd while disabled, so down_c and vcas stay put
XMP18  sink_d  enable       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends gm_pump
