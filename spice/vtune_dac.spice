* vtune_dac.spice
*------------------------------------------------------------------------------
* vtune_dac.spice  8-bit standby ladder and auto-zeroed comparator
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* switch and two-way selector
*------------------------------------------------------------------------------

* Transmission gate, because the tree carries 0.3 to 0.9 V at 1.14 V, where
* either device alone is off at one end. 1 um each for about 110 kohm at
* 0.6 V, slow process, 1.14 V and -40 C (scaled from a 0.3 um sweep).
.subckt vtune_dac_switch a b on off vdd vss
XMN  a  on   b  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP  a  off  b  vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vtune_dac_switch

.subckt vtune_dac_select in0 in1 out s sb vdd vss
x0  in0  out  sb  s   vdd vss  vtune_dac_switch
x1  in1  out  s   sb  vdd vss  vtune_dac_switch
.ends vtune_dac_select

*------------------------------------------------------------------------------
* ladder unit and plain strings
*------------------------------------------------------------------------------

* 750 ohm: 383 kohm from vdd to vss, 3.1 uA, and at most 96 kohm seen
* from a tap. At 105 C the tree's junctions leak about 20 nA net into the
* string, which bows it by about 1 mV near mid-scale, and the tree's
* capacitance on the string sets a settling tail of about 165 ns (slow
* corner). 1 kohm units took 238 reference cycles a bit at slow, more than
* the store search's 196, and the 3.9 kohm unit of the first sizing moved
* code 0 by 3 mV on that leakage.
.subckt vtune_dac_unit a b vss
XR   a  b  vss  rppd w=1u l=2.65u b=0
.ends vtune_dac_unit

.subckt vtune_dac_string2 a b vss
x0  a  m  vss  vtune_dac_unit
x1  m  b  vss  vtune_dac_unit
.ends vtune_dac_string2

.subckt vtune_dac_string4 a b vss
x0  a  m  vss  vtune_dac_string2
x1  m  b  vss  vtune_dac_string2
.ends vtune_dac_string4

.subckt vtune_dac_string8 a b vss
x0  a  m  vss  vtune_dac_string4
x1  m  b  vss  vtune_dac_string4
.ends vtune_dac_string8

.subckt vtune_dac_string16 a b vss
x0  a  m  vss  vtune_dac_string8
x1  m  b  vss  vtune_dac_string8
.ends vtune_dac_string16

.subckt vtune_dac_string32 a b vss
x0  a  m  vss  vtune_dac_string16
x1  m  b  vss  vtune_dac_string16
.ends vtune_dac_string32

.subckt vtune_dac_string64 a b vss
x0  a  m  vss  vtune_dac_string32
x1  m  b  vss  vtune_dac_string32
.ends vtune_dac_string64

* 127.5 units from a rail to an end tap, so that code 0 sits at vdd / 4
* and code 255 at 3 vdd / 4; the half unit is two units in parallel
.subckt vtune_dac_end rail tap vss
x64   rail n64  vss  vtune_dac_string64
x32   n64  n96  vss  vtune_dac_string32
x16   n96  n112 vss  vtune_dac_string16
x8    n112 n120 vss  vtune_dac_string8
x4    n120 n124 vss  vtune_dac_string4
x2    n124 n126 vss  vtune_dac_string2
x1    n126 n127 vss  vtune_dac_unit
xh0   n127 tap  vss  vtune_dac_unit
xh1   n127 tap  vss  vtune_dac_unit
.ends vtune_dac_end

*------------------------------------------------------------------------------
* full subtrees: 2^k units from low to high, taps at the low end of each
*------------------------------------------------------------------------------

.subckt vtune_dac_full1 low high out s0 sb0 vdd vss
x0   low  mid  vss  vtune_dac_unit
x1   mid  high vss  vtune_dac_unit
xs   low  mid  out  s0 sb0  vdd vss  vtune_dac_select
.ends vtune_dac_full1

.subckt vtune_dac_full2 low high out s0 sb0 s1 sb1 vdd vss
x0   low  mid  o0  s0 sb0  vdd vss  vtune_dac_full1
x1   mid  high o1  s0 sb0  vdd vss  vtune_dac_full1
xs   o0   o1   out s1 sb1  vdd vss  vtune_dac_select
.ends vtune_dac_full2

.subckt vtune_dac_full3 low high out s0 sb0 s1 sb1 s2 sb2 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1  vdd vss  vtune_dac_full2
x1   mid  high o1  s0 sb0 s1 sb1  vdd vss  vtune_dac_full2
xs   o0   o1   out s2 sb2  vdd vss  vtune_dac_select
.ends vtune_dac_full3

.subckt vtune_dac_full4 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2  vdd vss  vtune_dac_full3
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2  vdd vss  vtune_dac_full3
xs   o0   o1   out s3 sb3  vdd vss  vtune_dac_select
.ends vtune_dac_full4

.subckt vtune_dac_full5 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2 s3 sb3  vdd vss  vtune_dac_full4
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2 s3 sb3  vdd vss  vtune_dac_full4
xs   o0   o1   out s4 sb4  vdd vss  vtune_dac_select
.ends vtune_dac_full5

.subckt vtune_dac_full6 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4  vdd vss  vtune_dac_full5
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4  vdd vss  vtune_dac_full5
xs   o0   o1   out s5 sb5  vdd vss  vtune_dac_select
.ends vtune_dac_full6

.subckt vtune_dac_full7 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5 s6 sb6 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5  vdd vss  vtune_dac_full6
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5  vdd vss  vtune_dac_full6
xs   o0   o1   out s6 sb6  vdd vss  vtune_dac_select
.ends vtune_dac_full7

*------------------------------------------------------------------------------
* top subtrees: one unit short, so that the last tap is the high end itself
*------------------------------------------------------------------------------

.subckt vtune_dac_top1 low high out s0 sb0 vdd vss
x0   low  high vss  vtune_dac_unit
xs   low  high out  s0 sb0  vdd vss  vtune_dac_select
.ends vtune_dac_top1

.subckt vtune_dac_top2 low high out s0 sb0 s1 sb1 vdd vss
x0   low  mid  o0  s0 sb0  vdd vss  vtune_dac_full1
x1   mid  high o1  s0 sb0  vdd vss  vtune_dac_top1
xs   o0   o1   out s1 sb1  vdd vss  vtune_dac_select
.ends vtune_dac_top2

.subckt vtune_dac_top3 low high out s0 sb0 s1 sb1 s2 sb2 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1  vdd vss  vtune_dac_full2
x1   mid  high o1  s0 sb0 s1 sb1  vdd vss  vtune_dac_top2
xs   o0   o1   out s2 sb2  vdd vss  vtune_dac_select
.ends vtune_dac_top3

.subckt vtune_dac_top4 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2  vdd vss  vtune_dac_full3
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2  vdd vss  vtune_dac_top3
xs   o0   o1   out s3 sb3  vdd vss  vtune_dac_select
.ends vtune_dac_top4

.subckt vtune_dac_top5 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2 s3 sb3  vdd vss  vtune_dac_full4
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2 s3 sb3  vdd vss  vtune_dac_top4
xs   o0   o1   out s4 sb4  vdd vss  vtune_dac_select
.ends vtune_dac_top5

.subckt vtune_dac_top6 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4  vdd vss  vtune_dac_full5
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4  vdd vss  vtune_dac_top5
xs   o0   o1   out s5 sb5  vdd vss  vtune_dac_select
.ends vtune_dac_top6

.subckt vtune_dac_top7 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5 s6 sb6 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5  vdd vss  vtune_dac_full6
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5  vdd vss  vtune_dac_top6
xs   o0   o1   out s6 sb6  vdd vss  vtune_dac_select
.ends vtune_dac_top7

.subckt vtune_dac_top8 low high out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5 s6 sb6 s7 sb7 vdd vss
x0   low  mid  o0  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5 s6 sb6  vdd vss  vtune_dac_full7
x1   mid  high o1  s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5 s6 sb6  vdd vss  vtune_dac_top7
xs   o0   o1   out s7 sb7  vdd vss  vtune_dac_select
.ends vtune_dac_top8

*------------------------------------------------------------------------------
* gates
*------------------------------------------------------------------------------

.subckt vtune_dac_inverter a y vdd vss
XMN  y  a  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP  y  a  vdd  vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vtune_dac_inverter

* drives the 256 gates of the first tree level
.subckt vtune_dac_driver a y vdd vss
XMN  y  a  vss  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP  y  a  vdd  vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends vtune_dac_driver

.subckt vtune_dac_bit code s sb vdd vss
x0   code sb  vdd vss  vtune_dac_driver
x1   sb   s   vdd vss  vtune_dac_driver
.ends vtune_dac_bit

.subckt vtune_dac_pass a y vdd vss
XMN  y  vdd  a  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP  y  vss  a  vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vtune_dac_pass

.subckt vtune_dac_nor3 a b c y vdd vss
XMN1 y  a  vss vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 y  b  vss vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 y  c  vss vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 n1 a  vdd vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2 n2 b  n1  vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3 y  c  n2  vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends vtune_dac_nor3

.subckt vtune_dac_nand2 a b y vdd vss
XMN1 y  a  n   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 n  b  vss vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 y  a  vdd vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 y  b  vdd vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vtune_dac_nand2

.subckt vtune_dac_nor2 a b y vdd vss
XMN1 y  a  vss vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 y  b  vss vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 n  a  vdd vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2 y  b  n   vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends vtune_dac_nor2

*------------------------------------------------------------------------------
* comparator stage
*------------------------------------------------------------------------------

* Self-biased inverter, auto-zeroed at its own trip point, so that no input
* common-mode range is needed. Short and wide (about 80 uA a stage at the
* slow corner), so that the stages recover from the input switches' kick
* within the window at slow process and 105 C, where 1 um at 0.2 um length
* decided only at the window's edge. With enable low the reset is open and
* the input is pulled to vss, so the stage draws no current and no node
* floats.
.subckt vtune_dac_stage in out reset reset_b enable_b vdd vss ws=0.3u
XMN  out  in       vss  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP  out  in       vdd  vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD  in   enable_b vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* Reset switch of width ws, with half-size dummies on the floating input
* that take back its channel charge; without them the first stage alone
* stored -4 mV when its reset opened.
XMRN in   reset    out  vss  sg13_lv_nmos w={ws}   l=0.13u as={ws*3.4e-7}   ad={ws*3.4e-7}   ps={2*ws+6.8e-7} pd={2*ws+6.8e-7}
XMRP in   reset_b  out  vdd  sg13_lv_pmos w={ws}   l=0.13u as={ws*3.4e-7}   ad={ws*3.4e-7}   ps={2*ws+6.8e-7} pd={2*ws+6.8e-7}
XMQN in   reset_b  in   vss  sg13_lv_nmos w={ws/2} l=0.13u as={ws*1.7e-7}   ad={ws*1.7e-7}   ps={ws+6.8e-7}   pd={ws+6.8e-7}
XMQP in   reset    in   vdd  sg13_lv_pmos w={ws/2} l=0.13u as={ws*1.7e-7}   ad={ws*1.7e-7}   ps={ws+6.8e-7}   pd={ws+6.8e-7}
.ends vtune_dac_stage

*------------------------------------------------------------------------------
* vtune_dac
*------------------------------------------------------------------------------

.subckt vtune_dac vdd vss vtune dac_code0 dac_code1 dac_code2 dac_code3
+ dac_code4 dac_code5 dac_code6 dac_code7 dac_enable dac_zero compare out

*------------------------------------------------------------------------------
* ladder and tree
*------------------------------------------------------------------------------

* The ladder hangs from vdd, so every tap is a fixed fraction of the supply
* (0.3 to 0.9 V at 1.2 V, 2.35 mV steps) with no reference of its own to
* drift with temperature or npn13G2 mismatch. The store search compares
* vtune with the same tap that then holds the filter, on the same supply,
* so the ladder's level against any ideal cancels in the held voltage. The
* held error is one step, the comparator's offset, the drop of the hold
* path and the tap's drift between store and wake, which is the tree's
* junction leakage into the string, and any change of vdd itself.
xfoot  vss    code0    vss  vtune_dac_end
xhead  vdd    code255  vss  vtune_dac_end
xtree  code0  code255 out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 s5 sb5 s6 sb6 s7 sb7
+      vdd vss vtune_dac_top8

xbit0  dac_code0  s0 sb0  vdd vss  vtune_dac_bit
xbit1  dac_code1  s1 sb1  vdd vss  vtune_dac_bit
xbit2  dac_code2  s2 sb2  vdd vss  vtune_dac_bit
xbit3  dac_code3  s3 sb3  vdd vss  vtune_dac_bit
xbit4  dac_code4  s4 sb4  vdd vss  vtune_dac_bit
xbit5  dac_code5  s5 sb5  vdd vss  vtune_dac_bit
xbit6  dac_code6  s6 sb6  vdd vss  vtune_dac_bit
xbit7  dac_code7  s7 sb7  vdd vss  vtune_dac_bit

*------------------------------------------------------------------------------
* phase timing
*------------------------------------------------------------------------------

* The stage resets open one after another, each stage absorbing the kick of
* the one before, and the input moves to vtune only after the last. While
* disabled the plate stays on the ladder, so that no node floats.
xen    dac_enable en_b              vdd vss  vtune_dac_inverter
xr1b   dac_zero dac_enable reset1_b vdd vss  vtune_dac_nand2
xr1    reset1_b   reset1            vdd vss  vtune_dac_inverter
xr2b   reset1     reset2_b          vdd vss  vtune_dac_inverter
xr2    reset2_b   reset2            vdd vss  vtune_dac_inverter
xr3b   reset2     reset3_b          vdd vss  vtune_dac_inverter
xr3    reset3_b   reset3            vdd vss  vtune_dac_inverter
xr4b   reset3     late_b            vdd vss  vtune_dac_inverter
xr4    late_b     late              vdd vss  vtune_dac_inverter

* Sample the ladder while zeroing, vtune after. After the last reset the
* vtune switch closes two gate delays before the ladder switch opens, so
* that each switch's charge lands on a plate that the other holds; on the
* way back the vtune switch opens first.
xsmb   late en_b  sample_b          vdd vss  vtune_dac_nor2
xsm    sample_b   sample            vdd vss  vtune_dac_inverter
xlk    reset1 reset3 en_b  look_early  vdd vss  vtune_dac_nor3

* Each input switch gets its two gate phases through one inverter and one
* always-on pass gate, so that they cross together and the overlap charges
* of its two devices cancel on the plate.
xsd1   sample_b   drive_sample_b    vdd vss  vtune_dac_pass
xsd2   sample_b   drive_sample      vdd vss  vtune_dac_inverter
xlk1   look_early look              vdd vss  vtune_dac_pass
xlk2   look_early look_b            vdd vss  vtune_dac_inverter

*------------------------------------------------------------------------------
* input switches and coupling
*------------------------------------------------------------------------------

* 4 um each: about 30 kohm at 0.6 V, slow process, 1.14 V and -40 C, so
* the plate's 25 fF follows vtune with about 0.7 ns
xsd    out    plate  drive_sample drive_sample_b  vdd vss  vtune_dac_switch
XMCN   vtune  look   plate  vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCP   vtune  look_b plate  vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* half-size dummies on the plate take back the channel charge that the
* vtune switch moves onto it
XMDN   plate  look_b plate  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP   plate  look   plate  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 20 fF against about 12 fF at the first gate
XC1    g1     plate   cap_cmim w=3.65u l=3.65u
XC2    g2     d1      cap_cmim w=3.65u l=3.65u
XC3    g3     d2      cap_cmim w=3.65u l=3.65u

*------------------------------------------------------------------------------
* amplifier and output
*------------------------------------------------------------------------------

* The first stage keeps the 0.3 um reset of least charge. The later
* stages' resets are 1 um: at 0.3 um each stage, still in reset, rang for
* about 0.15 ns on the kick of the stage before and stored that ringing
* when its own reset opened, which put the fast corner's threshold 3.0 to
* 3.5 mV above the ladder; 2 um overshot to about -7 mV on their own charge.
xa1    g1  d1  reset1  reset1_b  en_b  vdd vss  vtune_dac_stage ws=0.3u
xa2    g2  d2  reset2  reset2_b  en_b  vdd vss  vtune_dac_stage ws=1u
xa3    g3  d3  reset3  reset3_b  en_b  vdd vss  vtune_dac_stage ws=1u

* high when vtune is above the ladder; low while zeroing and while disabled,
* so that only a decision ever raises it
xo1    d3  sample  decision  vdd vss  vtune_dac_nor2
xo2    decision  decision_b  vdd vss  vtune_dac_inverter
xo3    decision_b  compare   vdd vss  vtune_dac_driver

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------

XW1    out    vss  cparasitic c=20f
XW2    plate  vss  cparasitic c=3f
XW3    g1     vss  cparasitic c=1f
XW4    compare vss cparasitic c=5f

.ends vtune_dac
