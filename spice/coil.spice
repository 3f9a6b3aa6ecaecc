* coil.spice
*------------------------------------------------------------------------------
* coil.spice  centre-tapped VCO coil, differential pi model
*------------------------------------------------------------------------------
* The kit has no inductor model, so this pi model is the one place where an
* ideal L, R and C are used. It is included by the decks, never listed as a cell.
* coil_scale is set per corner by the deck (1.0 typical, 1.02 slow, 0.98 fast).

.subckt coil coil_p coil_n centre

* series branch, one per half
* Q = 10 at 8 GHz and 27 C: R = 2 pi 8 GHz 0.35 nH / 10
* TopMetal2 resistance rises 3800 ppm/K (SG13G2 Process Specification, section 2.13)
Lp      coil_p   mid_p    {0.35n*coil_scale}
Rp      mid_p    centre   1.7593   tc1=3.8e-3
Ln      coil_n   mid_n    {0.35n*coil_scale}
Rn      mid_n    centre   1.7593   tc1=3.8e-3

* oxide capacitance, 20 fF an end
* The substrate side is returned to the centre tap, an AC ground.
Cp      coil_p   centre   20f
Cn      coil_n   centre   20f

.ends coil
