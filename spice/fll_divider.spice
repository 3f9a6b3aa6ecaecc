* fll_divider.spice
*------------------------------------------------------------------------------
* fll_divider.spice  CML divide-by-5 for the frequency-locked helper
*------------------------------------------------------------------------------

.subckt fll_divider vcc vdd vss in_p in_n reset out_p out_n ibias

* Self-heating is switched off in every npn13G2 (selft=0). At 0.1 mW a device
* it adds about 1 K, and with it the operating point of the latch ring fails to
* converge in ngspice.

*==============================================================================
* Bias
*==============================================================================
XNB    ibias      ibias      bias_deg   vss        sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 50 uA, node near 1.45 V
XRB    bias_deg   vss        vss                   rppd         w=1u l=11.5u b=0                                       ; 0.15 V degeneration, as every tail
XNF    reference  ibias      ref_deg    vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XRF1   ref_deg    vss        vss                   rppd         w=1u l=4.5u b=0
XRF2   vcc        reference  vss                   rppd         w=1u l=4.6u b=0                                        ; half the latch swing below vcc

*==============================================================================
* Clock followers
*==============================================================================
* One follower pair drives all six clock pairs one VBE down, so every latch
* keeps to two levels.
XQK1   vcc        in_p       clock_p    vss        npn13G2      Nx=1 selft=0
XQK2   vcc        in_n       clock_n    vss        npn13G2      Nx=1 selft=0
XNK1   clock_p    ibias      clock_deg  vss        sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     ; 100 uA each into 40 fF of clock pairs
XNK2   clock_n    ibias      clock_deg  vss        sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRK    clock_deg  vss        vss                   rppd         w=2u l=5.5u b=0
XW1    clock_p    vss                              cparasitic   c=10f
XW2    clock_n    vss                              cparasitic   c=10f

*==============================================================================
* Counter
*==============================================================================
* The slaves shift q1 to q2 to q3 and the first stage loads NOR(q2, q3), so
* the state runs 000, 100, 110, 011, 001. Every latch has 120 uA on 2.5 kohm.
* stage 1 master, data NOR(q2, q3) against the half-swing reference
XQM1C1 m1_track   clock_n    m1_tail    vss        npn13G2      Nx=1 selft=0
XQM1C2 m1_hold    clock_p    m1_tail    vss        npn13G2      Nx=1 selft=0
XQM1D1 m1         q2         m1_track   vss        npn13G2      Nx=1 selft=0
XQM1D2 m1         q3         m1_track   vss        npn13G2      Nx=1 selft=0
XQM1D3 m1_b       reference  m1_track   vss        npn13G2      Nx=1 selft=0
XQM1H1 m1_b       m1         m1_hold    vss        npn13G2      Nx=1 selft=0
XQM1H2 m1         m1_b       m1_hold    vss        npn13G2      Nx=1 selft=0
XNM1   m1_tail    ibias      m1_deg     vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XBM1   m1_tail    vss        vss                   rhigh        w=0.5u l=150u b=0                                     ; defines the open tail in reset
XRM1E  m1_deg     m1_run     vss                   rppd         w=1u l=4.5u b=0
XMM1   m1_run     run        vss        vss        sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRM1A  vcc        m1         vss                   rppd         w=0.5u l=4.6u b=0
XRM1B  vcc        m1_b       vss                   rppd         w=0.5u l=4.6u b=0

* stage 1 slave
XQS1C1 s1_track   clock_p    s1_tail    vss        npn13G2      Nx=1 selft=0
XQS1C2 s1_hold    clock_n    s1_tail    vss        npn13G2      Nx=1 selft=0
XQS1D1 q1_b       m1         s1_track   vss        npn13G2      Nx=1 selft=0
XQS1D2 q1         m1_b       s1_track   vss        npn13G2      Nx=1 selft=0
XQS1H1 q1_b       q1         s1_hold    vss        npn13G2      Nx=1 selft=0
XQS1H2 q1         q1_b       s1_hold    vss        npn13G2      Nx=1 selft=0
XNS1   s1_tail    ibias      s1_deg     vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XBS1   s1_tail    vss        vss                   rhigh        w=0.5u l=150u b=0
XRS1E  s1_deg     s1_run     vss                   rppd         w=1u l=4.5u b=0
XMS1   s1_run     run        vss        vss        sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; 7 mV at 120 uA, off in reset
XRS1A  vcc        q1         vss                   rppd         w=0.5u l=4.6u b=0
XRS1B  vcc        q1_b       vss                   rppd         w=0.5u l=4.6u b=0

* stage 2 master
XQM2C1 m2_track   clock_n    m2_tail    vss        npn13G2      Nx=1 selft=0
XQM2C2 m2_hold    clock_p    m2_tail    vss        npn13G2      Nx=1 selft=0
XQM2D1 m2_b       q1         m2_track   vss        npn13G2      Nx=1 selft=0
XQM2D2 m2         q1_b       m2_track   vss        npn13G2      Nx=1 selft=0
XQM2H1 m2_b       m2         m2_hold    vss        npn13G2      Nx=1 selft=0
XQM2H2 m2         m2_b       m2_hold    vss        npn13G2      Nx=1 selft=0
XNM2   m2_tail    ibias      m2_deg     vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XBM2   m2_tail    vss        vss                   rhigh        w=0.5u l=150u b=0
XRM2E  m2_deg     m2_run     vss                   rppd         w=1u l=4.5u b=0
XMM2   m2_run     run        vss        vss        sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRM2A  vcc        m2         vss                   rppd         w=0.5u l=4.6u b=0
XRM2B  vcc        m2_b       vss                   rppd         w=0.5u l=4.6u b=0

* stage 2 slave
XQS2C1 s2_track   clock_p    s2_tail    vss        npn13G2      Nx=1 selft=0
XQS2C2 s2_hold    clock_n    s2_tail    vss        npn13G2      Nx=1 selft=0
XQS2D1 q2_b       m2         s2_track   vss        npn13G2      Nx=1 selft=0
XQS2D2 q2         m2_b       s2_track   vss        npn13G2      Nx=1 selft=0
XQS2H1 q2_b       q2         s2_hold    vss        npn13G2      Nx=1 selft=0
XQS2H2 q2         q2_b       s2_hold    vss        npn13G2      Nx=1 selft=0
XNS2   s2_tail    ibias      s2_deg     vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XBS2   s2_tail    vss        vss                   rhigh        w=0.5u l=150u b=0
XRS2E  s2_deg     s2_run     vss                   rppd         w=1u l=4.5u b=0
XMS2   s2_run     run        vss        vss        sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRS2A  vcc        q2         vss                   rppd         w=0.5u l=4.6u b=0
XRS2B  vcc        q2_b       vss                   rppd         w=0.5u l=4.6u b=0

* stage 3 master
XQM3C1 m3_track   clock_n    m3_tail    vss        npn13G2      Nx=1 selft=0
XQM3C2 m3_hold    clock_p    m3_tail    vss        npn13G2      Nx=1 selft=0
XQM3D1 m3_b       q2         m3_track   vss        npn13G2      Nx=1 selft=0
XQM3D2 m3         q2_b       m3_track   vss        npn13G2      Nx=1 selft=0
XQM3H1 m3_b       m3         m3_hold    vss        npn13G2      Nx=1 selft=0
XQM3H2 m3         m3_b       m3_hold    vss        npn13G2      Nx=1 selft=0
XNM3   m3_tail    ibias      m3_deg     vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XBM3   m3_tail    vss        vss                   rhigh        w=0.5u l=150u b=0
XRM3E  m3_deg     m3_run     vss                   rppd         w=1u l=4.5u b=0
XMM3   m3_run     run        vss        vss        sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRM3A  vcc        m3         vss                   rppd         w=0.5u l=4.6u b=0
XRM3B  vcc        m3_b       vss                   rppd         w=0.5u l=4.6u b=0

* stage 3 slave
XQS3C1 s3_track   clock_p    s3_tail    vss        npn13G2      Nx=1 selft=0
XQS3C2 s3_hold    clock_n    s3_tail    vss        npn13G2      Nx=1 selft=0
XQS3D1 q3_b       m3         s3_track   vss        npn13G2      Nx=1 selft=0
XQS3D2 q3         m3_b       s3_track   vss        npn13G2      Nx=1 selft=0
XQS3H1 q3_b       q3         s3_hold    vss        npn13G2      Nx=1 selft=0
XQS3H2 q3         q3_b       s3_hold    vss        npn13G2      Nx=1 selft=0
XNS3   s3_tail    ibias      s3_deg     vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XBS3   s3_tail    vss        vss                   rhigh        w=0.5u l=150u b=0
XRS3E  s3_deg     s3_run     vss                   rppd         w=1u l=4.5u b=0
XMS3   s3_run     run        vss        vss        sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRS3A  vcc        q3         vss                   rppd         w=0.5u l=4.6u b=0
XRS3B  vcc        q3_b       vss                   rppd         w=0.5u l=4.6u b=0
*==============================================================================
* Reset
*==============================================================================
* Reset switches every latch's tail off and mirrors 120 uA onto one output of
* each, so the slaves hold 000 and the masters the state it loads, and no
* clock pair carries current whatever the input's phase. The held output sits
* one swing below vcc. A reset current added beside a running latch would
* have to exceed it, and the output would then sit two swings down, where the
* hold pair's base-collector junction conducts at 105 C. The hv cascodes keep
* the thin-oxide switches below 0.8 V, and a bleed of a few uA defines each
* open tail. When released the count starts from 000 with the first stage
* loaded.
XMI1   run        reset      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; drives six tail switches
XMI2   run        reset      vdd        vdd        sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* masters, to the state the cleared slaves load: m1 high, m2 and m3 low
XNR4   m1_b       ibias      clear_4    vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XRR4   clear_4    switch_4   vss                   rppd         w=1u l=4.5u b=0
XMR4   switch_4   reset      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNR5   m2         ibias      clear_5    vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XRR5   clear_5    switch_5   vss                   rppd         w=1u l=4.5u b=0
XMR5   switch_5   reset      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNR6   m3         ibias      clear_6    vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XRR6   clear_6    switch_6   vss                   rppd         w=1u l=4.5u b=0
XMR6   switch_6   reset      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slaves, to 000
XNR1   q1         ibias      clear_1    vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u   ; 120 uA, one swing as every latch
XRR1   clear_1    switch_1   vss                   rppd         w=1u l=4.5u b=0                                        ; 0.15 V as every tail
XMR1   switch_1   reset      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNR2   q2         ibias      clear_2    vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XRR2   clear_2    switch_2   vss                   rppd         w=1u l=4.5u b=0
XMR2   switch_2   reset      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNR3   q3         ibias      clear_3    vss        sg13_hv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XRR3   clear_3    switch_3   vss                   rppd         w=1u l=4.5u b=0
XMR3   switch_3   reset      vss        vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*==============================================================================
* Output buffer
*==============================================================================
XQO1   out_n      q1         out_tail   vss        npn13G2      Nx=1 selft=0
XQO2   out_p      q1_b       out_tail   vss        npn13G2      Nx=1 selft=0
XNO    out_tail   ibias      out_deg    vss        sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; 200 uA on 1.5 kohm
XRO    out_deg    vss        vss                   rppd         w=2u l=5.5u b=0
XROA   vcc        out_p      vss                   rppd         w=1u l=5.5u b=0
XROB   vcc        out_n      vss                   rppd         w=1u l=5.5u b=0
XW3    out_p      vss                              cparasitic   c=5f
XW4    out_n      vss                              cparasitic   c=5f

.ends fll_divider

