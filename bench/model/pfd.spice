* pfd.spice
*------------------------------------------------------------------------------
* pfd.spice  PFD window flags at steady offsets of the divided edge
*------------------------------------------------------------------------------

.include model_setup.spice
.include pfd_params.spice

* Supplies only: the FLL pump is here as the up and dn load, and its bias
* input is tied off, because the bias block's devices would double the cost
* of this run and the pump's currents are measured in the pump run.
vdd     vdd_pin 0       {vdd}
rvdd    vdd_pin vdd     0.05
cvdd    vdd     0       1n

* Reference-like edges of 30 ps through 50 ohm. pfd_params.spice holds the
* divided edge, each offset for two cycles, and the reset pulse before each
* offset (model_bench.py, pfd-source). The cycle is 2.4 ns rather than the
* reference's 3.125 ns to keep the run short; at typical and fast the two
* put the steady windows' centres within 0.7 ps of each other (by-hand runs
* on 5 and 2.5 ps grids), while with 1.6 ns the outer flag stayed clear
* beyond the window, because the centring delay leaves the comparison and
* reset too little of the cycle. Time steps above 10 ps move the arbiters'
* decisions by several ps.
vref    ref_src 0       pulse(0 {vdd} {1.25*t_ref} 30p 30p {t_ref/2 - 30p} {t_ref})
rref    ref_src ref     50
rdiv    div_src div     50

rreset  reset_src pfd_reset 1k

xpfd    vdd 0 ref div pfd_reset up dn inner outer pfd
vfllen  fllen_src 0     {vdd}
rfllen  fllen_src fll_enable 1k
xfll_pump vdd 0 up dn fll_enable fll_out 0 fll_pump
vfll_lock fll_out 0     {vtune_lock}

* flag inputs of the control logic
xload_inner inner_b inner vdd 0 sg13g2_inv_1
xload_outer outer_b outer vdd 0 sg13g2_inv_1

* SPARSE stays, because KLU gave the same waveforms in the same CPU time
.tran 5p {(cycles + 1.5)*t_ref} 0 10p

.control
set num_threads=1
set wr_singlescale
option numdgt=12
run
wrdata pfd_tran.txt v(inner) v(outer)
quit
.endc
.end
