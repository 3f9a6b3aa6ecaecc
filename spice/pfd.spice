* pfd.spice
*------------------------------------------------------------------------------
* pfd.spice  tristate PFD with inner and outer window flags
*------------------------------------------------------------------------------

.subckt pfd vdd vss ref div reset up dn inner outer

*==============================================================================
* Centring delay
*==============================================================================
* At lock the tank crosses one sampler delay after the reference's falling
* edge, and the divided edge reaches the PFD the chain's delay later (tank
* through vco_buffer, divider, fll_divider and cml2cmos), modulo one VCO
* period. The top level clocks the divider on the VCO's falling crossings,
* which takes up the half VCO period between the falling edge and the rising
* one that the PFD compares at 50% duty. The chain is mostly CML, and its
* delay moves by about a VCO period from slow to fast, so a fixed delay can't
* centre the windows at every corner: the reference passes a CMOS delay of
* 261 ps at typical (193 ps at fast, 357 ps at slow, pin to flip-flop clock,
* by-hand run) whose change with corner follows the chain's, so that the
* windows' centre at a steady offset stays within a few ps of the lock point
* (row pfd_lock_offset). An RC stage, whose spread at slow is smaller than
* the gates', and the inverter after it take 60 ps of it, which brings slow
* in line with the others.

* 131 ps at typical, the long-channel delay cell
XCD1  ref_d1     ref        vdd   vss  sg13g2_dlygate4sd1_1
XCD2  ref_d2     ref_d1     vdd   vss  sg13g2_inv_2
* 2.7 kohm into 4.7 fF and the next gate; a 0.1 um wider cap moves the
* centre by about 1.2 ps at typical, 1.1 ps at slow and 0.7 ps at fast
XCDR  ref_d2     ref_rc     vss   rhigh        w=0.5u l=1u b=0
XCDC  ref_rc     vss              cap_cmim     w=2.1u l=1.4u
XCD3  ref_d3     ref_rc     vdd   vss  sg13g2_inv_1
* smallest kit buffer into the flip-flop
XREF  ref_late   ref_d3     vdd   vss  sg13g2_buf_1
* fastest pair tried, 33 ps into the flip-flop at typical; it isolates the
* receiver's load from the flip-flop
XDV1  div_b      div        vdd   vss  sg13g2_inv_4
XDV2  div_late   div_b      vdd   vss  sg13g2_inv_4

*==============================================================================
* Phase-frequency detector
*==============================================================================
* The logic holds reset high until midway between reference edges after the
* dividers are released. Otherwise the up state left by standby, when the
* reference runs and the divided clock does not, turns the first small lead
* after wake into a full-period lag.
XUP   up         ref_late   vdd        clear_b    vdd   vss  sg13g2_dfrbpq_1
XDN   dn         div_late   vdd        clear_b    vdd   vss  sg13g2_dfrbpq_1

* reset delay, long enough for the window decisions to be captured first
XBOTH both       up         dn         vdd   vss  sg13g2_and2_1
XRD1  both_1     both       vdd   vss  sg13g2_inv_1
XRD2  both_2     both_1     vdd   vss  sg13g2_inv_1
XRD3  both_3     both_2     vdd   vss  sg13g2_inv_1
XRD4  both_4     both_3     vdd   vss  sg13g2_inv_1
XRD5  both_5     both_4     vdd   vss  sg13g2_inv_1
XRD6  both_6     both_5     vdd   vss  sg13g2_inv_1
XRD7  both_7     both_6     vdd   vss  sg13g2_inv_1
XRD8  both_late  both_7     vdd   vss  sg13g2_inv_1
XCLR  clear_b    both_late  reset      vdd   vss  sg13g2_nor2_1

*==============================================================================
* Window delays
*==============================================================================
* Both sides are buffered alike first, so that the up and dn loads do not
* enter the windows. The inner window is a slow inverter pair less a fast
* pair, and the outer window adds a second fast pair to the slow one, so the
* outer stays one fast pair above the inner at every corner. A buffer's input,
* three quarters of the smallest inverter's gate, loads each fast pair and
* narrows both windows by about 6 ps, to near 30 and 62.5 ps at typical.
XUB1  up_b       up         vdd   vss  sg13g2_inv_1
XUB2  up_0       up_b       vdd   vss  sg13g2_inv_2
XUF1  up_f1      up_0       vdd   vss  sg13g2_inv_2
XUF2  up_fast    up_f1      vdd   vss  sg13g2_inv_2
XUFL  up_f_load  up_f1      vdd   vss  sg13g2_buf_1
XUS1  up_s1      up_0       vdd   vss  sg13g2_inv_1
XUS2  up_inner   up_s1      vdd   vss  sg13g2_inv_1
XUL   up_load    up_s1      vdd   vss  sg13g2_inv_1
XUO1  up_o1      up_0       vdd   vss  sg13g2_inv_1
XUO2  up_o2      up_o1      vdd   vss  sg13g2_inv_2
XUO3  up_o3      up_o2      vdd   vss  sg13g2_inv_2
XUO4  up_outer   up_o3      vdd   vss  sg13g2_inv_2
XDB1  dn_b       dn         vdd   vss  sg13g2_inv_1
XDB2  dn_0       dn_b       vdd   vss  sg13g2_inv_2
XDF1  dn_f1      dn_0       vdd   vss  sg13g2_inv_2
XDF2  dn_fast    dn_f1      vdd   vss  sg13g2_inv_2
XDFL  dn_f_load  dn_f1      vdd   vss  sg13g2_buf_1
XDS1  dn_s1      dn_0       vdd   vss  sg13g2_inv_1
XDS2  dn_inner   dn_s1      vdd   vss  sg13g2_inv_1
XDL   dn_load    dn_s1      vdd   vss  sg13g2_inv_1
XDO1  dn_o1      dn_0       vdd   vss  sg13g2_inv_1
XDO2  dn_o2      dn_o1      vdd   vss  sg13g2_inv_2
XDO3  dn_o3      dn_o2      vdd   vss  sg13g2_inv_2
XDO4  dn_outer   dn_o3      vdd   vss  sg13g2_inv_2

*==============================================================================
* Arbiters
*==============================================================================
* Each NAND pair settles low on the side whose edge came first. A delayed up
* edge that still beats dn means a lead beyond the window, and likewise for
* lag, so the window is the inverter delay alone and no setup time enters.
XAL1  lead_i_b   up_inner   lead_i_x   vdd   vss  sg13g2_nand2_1
XAL2  lead_i_x   dn_fast    lead_i_b   vdd   vss  sg13g2_nand2_1
XAG1  lag_i_b    dn_inner   lag_i_x    vdd   vss  sg13g2_nand2_1
XAG2  lag_i_x    up_fast    lag_i_b    vdd   vss  sg13g2_nand2_1
XBL1  lead_o_b   up_outer   lead_o_x   vdd   vss  sg13g2_nand2_1
XBL2  lead_o_x   dn_fast    lead_o_b   vdd   vss  sg13g2_nand2_1
XBG1  lag_o_b    dn_outer   lag_o_x    vdd   vss  sg13g2_nand2_1
XBG2  lag_o_x    up_fast    lag_o_b    vdd   vss  sg13g2_nand2_1

*==============================================================================
* Flags
*==============================================================================
* Captured once a reference cycle as the PFD resets, before the arbiters are
* released, so the flags are steady levels through every reference edge. Each
* flop holds "inside" and the flag is its inverted output, so the reset reads
* as set until a comparison has completed.
XNI   inside_i   lead_i_b   lag_i_b    vdd   vss  sg13g2_and2_1
XNO   inside_o   lead_o_b   lag_o_b    vdd   vss  sg13g2_and2_1
XFI   held_i     inner      both_late  inside_i   reset_b    vdd   vss  sg13g2_dfrbp_1
XFO   held_o     outer      both_late  inside_o   reset_b    vdd   vss  sg13g2_dfrbp_1
XRB   reset_b    reset      vdd   vss  sg13g2_inv_1

.ends pfd
