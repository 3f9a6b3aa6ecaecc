* vco.spice
*------------------------------------------------------------------------------
* vco.spice  8 GHz npn13G2 LC VCO core with 4-bit MIM bank
*------------------------------------------------------------------------------

.subckt vco vcc vss coil_p coil_n vtune band0 band1 band2 band3 ibias enable

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------
* mirror diode, ibias near 1.5 V
XMD     ibias   ibias   sd      vss     sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD     sd      vss     vss     rppd w=1u l=15u

* tail gate filter
* 1.2 pF, about four times the tail's gate, so the tail switch's step at a
* wake moves ngate little. The pole stays near 12 MHz.
XRF     ibias   ngate   vss     rppd w=0.5u l=20u
XCF     ngate   vss     cap_cmim w=28u l=28u

* tail, 54 x the diode, 2.7 mA
* hv device because its drain sits one VBE below vcc
XMT     tail    ngate   st      vss     sg13_hv_nmos w=108u l=1u ng=54 as=21.1p ad=20.5p ps=133u pd=129u
XRT     st      sw      vss     rppd w=10u l=1.9u
XMS     sw      enable  vss     vss     sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

* varactor gate reference
* ibias stays on through standby and only the tail switch follows enable,
* because the mean below settles through 0.16 Mohm over microseconds.
* Two shunt references on 9 uA PTAT mirrors are averaged: a 1.3 x VBE
* multiplier, flat over process, and a 2.85 x VGS multiplier on an lv nmos, which
* follows the varactor threshold over process. The mean moves with about 1.4
* times the threshold and falls about 1.4 mV/K, so the steepest part of the
* varactor curve stays near 0.6 V at every corner and the coil's loss, which
* pulls the frequency down when hot, is offset. At 0.92 to 0.98 V over the corners
* it keeps the gate peak at 1.27 V or less on the bands that hold 8 GHz, but
* the top bands at the fast corner reach 1.37 V at 0.9 V.
XMR     pref    ibias   rs      vss     sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRR     rs      vss     vss     rppd w=0.5u l=40u
XMP1    pref    pref    vcc     vcc     sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2    vbe     pref    vcc     vcc     sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3    vth     pref    vcc     vcc     sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VBE multiplier
XQV     vbe     vbb     vss     vss     npn13G2 Nx=1 selft=0
XRV2    vbe     vbb     vss     rhigh w=0.5u l=22u
XRV1    vbb     vss     vss     rhigh w=0.5u l=74u

* VGS multiplier, same length as the varactor, -0.45 mV/K a VGS
XNV     vth     vgv     vss     vss     sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRV4    vth     vgv     vss     rhigh w=0.5u l=277u
XRV3    vgv     vss     vss     rhigh w=0.5u l=150u

* mean of the two, 0.32 Mohm each way
XRA     vbe     vavg    vss     rhigh w=0.5u l=100u
XRB     vth     vavg    vss     rhigh w=0.5u l=100u
XCR     vavg    vss     cap_cmim w=20u l=20u

* gate reference buffer
* The varactor gates draw charge from vref when the tank starts, which the
* mean's 0.16 Mohm would return only over a microsecond, so a unity-gain
* follower drives vref and it settles with the gate resistors.
* 36 uA tail, 4 x the mirror
XMP4    btail   pref    vcc     vcc     sg13_hv_pmos w=16u l=1u ng=4 as=3.4p ad=3.4p ps=22u pd=22u
* The pair's well is on vcc. Tied to the tail, it stalled the supply ramp of
* the loop bench's check run at fast.
XBI1    bda     vavg    btail   vcc     sg13_hv_pmos w=20u l=1u ng=4 as=4.2p ad=4.2p ps=26u pd=26u
XBI2    vref    vref    btail   vcc     sg13_hv_pmos w=20u l=1u ng=4 as=4.2p ad=4.2p ps=26u pd=26u
* long load, offset -0.5 to 2.4 mV over the corners and crossings
XBL1    bda     bda     vss     vss     sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL2    vref    bda     vss     vss     sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 pF, without which a gate kick rings on the follower's output
XCB     vref    vss     cap_cmim w=26u l=26u

*------------------------------------------------------------------------------
* core
*------------------------------------------------------------------------------
* Self-heating is off on every HBT of the block, because with it the bench
* operating point fails at 105 C. A core device dissipates about 1.3 mW (4 K).
* VCE is one VBE, 0.77 to 0.89 V over the corners
XQ1     coil_p  coil_n  tail    vss     npn13G2 Nx=4 selft=0
XQ2     coil_n  coil_p  tail    vss     npn13G2 Nx=4 selft=0

*------------------------------------------------------------------------------
* varactor
*------------------------------------------------------------------------------
* 0.94 pF coupling, so the thin gate never sees the vcc level of the tank
XCVP    coil_p  gate_p  cap_cmim w=25u l=25u
XCVN    coil_n  gate_n  cap_cmim w=25u l=25u
XRVP    vref    gate_p  vss     rppd w=0.5u l=40u
XRVN    vref    gate_n  vss     rppd w=0.5u l=40u

* six 10 um devices a side, each with its own gate contact for Q near 10
* Six give 0.4 to 0.8 V enough span at the lowest band of the slow corner.
XV1P    vtune   gate_p  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV2P    vtune   gate_p  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV3P    vtune   gate_p  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV4P    vtune   gate_p  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV5P    vtune   gate_p  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV6P    vtune   gate_p  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV1N    vtune   gate_n  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV2N    vtune   gate_n  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV3N    vtune   gate_n  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV4N    vtune   gate_n  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV5N    vtune   gate_n  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1
XV6N    vtune   gate_n  vtune   vss     sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u rfmode=1

*------------------------------------------------------------------------------
* switched bank
*------------------------------------------------------------------------------
* The switch gates sit at enable and the band bit lifts the source and drain,
* so a high bit turns its units off without an inverter.

* bit 0, 27 fF a side
XC0P    coil_p  x0p     cap_cmim w=4.28u l=4.28u
XC0N    coil_n  x0n     cap_cmim w=4.28u l=4.28u
XM0     x0p     g0      x0n     vss     sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u rfmode=1
XR0P    band0   x0p     vss     rppd w=0.5u l=60u
XR0N    band0   x0n     vss     rppd w=0.5u l=60u
XR0G    enable  g0      vss     rppd w=0.5u l=20u

* bit 1
XC1P    coil_p  x1p     cap_cmim w=6.04u l=6.04u
XC1N    coil_n  x1n     cap_cmim w=6.04u l=6.04u
XM1     x1p     g1      x1n     vss     sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u rfmode=1
XR1P    band1   x1p     vss     rppd w=0.5u l=60u
XR1N    band1   x1n     vss     rppd w=0.5u l=60u
XR1G    enable  g1      vss     rppd w=0.5u l=20u

* bit 2
XC2P    coil_p  x2p     cap_cmim w=8.54u l=8.54u
XC2N    coil_n  x2n     cap_cmim w=8.54u l=8.54u
XM2     x2p     g2      x2n     vss     sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u rfmode=1
XR2P    band2   x2p     vss     rppd w=0.5u l=60u
XR2N    band2   x2n     vss     rppd w=0.5u l=60u
XR2G    enable  g2      vss     rppd w=0.5u l=20u

* bit 3
XC3P    coil_p  x3p     cap_cmim w=12.1u l=12.1u
XC3N    coil_n  x3n     cap_cmim w=12.1u l=12.1u
XM3     x3p     g3      x3n     vss     sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u rfmode=1
XR3P    band3   x3p     vss     rppd w=0.5u l=60u
XR3N    band3   x3n     vss     rppd w=0.5u l=60u
XR3G    enable  g3      vss     rppd w=0.5u l=20u

*------------------------------------------------------------------------------
* fixed capacitance
*------------------------------------------------------------------------------
* 0.70 pF a side sets the top band near 8.77 GHz
XCXP    coil_p  vss     cap_cmim w=21.6u l=21.6u
XCXN    coil_n  vss     cap_cmim w=21.6u l=21.6u

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
XWCP    coil_p  vss     cparasitic c=10f
XWCN    coil_n  vss     cparasitic c=10f
XWVT    vtune   vss     cparasitic c=5f

.ends vco
