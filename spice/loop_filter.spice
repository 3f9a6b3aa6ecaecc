* loop_filter.spice
*------------------------------------------------------------------------------
* loop_filter.spice  loop filter with isolation and preset switches
*------------------------------------------------------------------------------

.subckt loop_filter vdd vss pump vtune hold preset tap_select0 tap_select1 tap_select2
+ tap3 tap4 tap5 tap6 tap7 tap8 tap9 dac

*------------------------------------------------------------------------------
* filter
*------------------------------------------------------------------------------

* Shunt 1.5 pF at vtune, 12.5 kohm in series with 12.2 pF to ground. The zero
* near 1 MHz sits at 0.35 to 0.4 of the loop's crossover and the FLL's, so that
* neither loop keeps a slow tail on the integrating capacitor after a wake.
* The shunt stays at 1.5 pF, because it alone sets the ripple at the
* reference from the pump's charge each cycle.
XC1    vtune   vss                       cap_cmim w=31.6u l=31.6u   ; 1.5 pF shunt
XR1    vtune   zero         vss          rppd w=1u l=48.1u b=0      ; 12.5 kohm zero resistor
XC2    zero    vss                       cap_cmim w=45u l=45u       ; 4 x 3.05 pF in series with R
XC3    zero    vss                       cap_cmim w=45u l=45u
XC4    zero    vss                       cap_cmim w=45u l=45u
XC5    zero    vss                       cap_cmim w=45u l=45u

*------------------------------------------------------------------------------
* control inverters
*------------------------------------------------------------------------------

XMI1   hold_b  hold         vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2   hold_b  hold         vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3   pre_b   preset       vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4   pre_b   preset       vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI5   sel_b0  tap_select0  vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI6   sel_b0  tap_select0  vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI7   sel_b1  tap_select1  vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI8   sel_b1  tap_select1  vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI9   sel_b2  tap_select2  vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI10  sel_b2  tap_select2  vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* isolation switch
*------------------------------------------------------------------------------

* Drain diffusions face vtune, because the pmos junction leaks about
* 100 pA/um2 at 105 C. Sized for 30 mV at 40 uA near either rail.
XMN1   vtune   hold_b       pump    vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMP1   vtune   hold         pump    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* The pump node is parked on tap6 in standby, so that the open switch sees
* at most 0.3 V and both of its devices stay reverse-biased.
XMN2   pump    hold         tap6    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2   pump    hold_b       tap6    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*------------------------------------------------------------------------------
* tap tree, first level
*------------------------------------------------------------------------------

* nmos below 0.6 V, pmos above, both at 0.5 and 0.6 V
XMN3   low_a   sel_b0       tap3    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4   low_a   tap_select0  tap4    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5   mid_a   sel_b0       tap5    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3   mid_a   tap_select0  tap5    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN6   mid_a   tap_select0  tap6    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4   mid_a   sel_b0       tap6    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5   high_a  tap_select0  tap7    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6   high_a  sel_b0       tap8    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP7   top_a   tap_select0  tap9    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Code 7 is the standby DAC, anywhere from 0.3 to 0.9 V, so it passes a full
* transmission gate here and the high branch gains nmos below.
XMN11  top_a   tap_select0  dac     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP14  top_a   sel_b0       dac     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*------------------------------------------------------------------------------
* tap tree, second and third levels
*------------------------------------------------------------------------------

XMN7   low_b   sel_b1       low_a   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN8   low_b   tap_select1  mid_a   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8   low_b   sel_b1       mid_a   vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP9   high_b  tap_select1  high_a  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP10  high_b  sel_b1       top_a   vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN12  high_b  tap_select1  top_a   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN9   tap     sel_b2       low_b   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP11  tap     tap_select2  low_b   vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP12  tap     sel_b2       high_b  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN13  tap     tap_select2  high_b  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* preset switch
*------------------------------------------------------------------------------

* small for leakage, 0.66 us to 90% of a 0.6 V step at the slow corner
XMN10  vtune   preset       tap     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP13  vtune   pre_b        tap     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------

XW1    vtune   vss                       cparasitic c=10f
XW2    pump    vss                       cparasitic c=10f

.ends loop_filter
