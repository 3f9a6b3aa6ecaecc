* filter.spice
*------------------------------------------------------------------------------
* filter.spice  loop filter impedance at vtune, small signal
*------------------------------------------------------------------------------

.include common.spice

* isolation switch closed, preset open, as in lock
xfilter vdd 0 pump vtune 0 0 0 0 0 tap3 tap4 tap5 tap6 tap7 tap8 tap9 0 loop_filter

* The pump is a current source, so 1 A of AC into the pump node gives the
* transimpedance to vtune. The lock vtune comes through 1 Gohm.
ipump   0       pump    dc 0 ac 1
vlock   lock_src 0      {vtune_lock}
rlock   lock_src vtune  1g

.control
set num_threads=1
set wr_singlescale
option numdgt=12
op
ac dec 8 1k 1g
wrdata filter_ac.txt vr(vtune) vi(vtune)
quit
.endc
.end
