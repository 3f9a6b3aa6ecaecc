* loop_filter.spice (behavioural)
*------------------------------------------------------------------------------
* loop_filter.spice  ideal loop filter for bring-up only
*------------------------------------------------------------------------------

.subckt loop_filter vdd vss pump vtune hold preset tap_select0 tap_select1 tap_select2
+ tap3 tap4 tap5 tap6 tap7 tap8 tap9
rjoin pump vtune 1
c1    vtune vss 1.5p
r2    vtune zero 10k
c2    zero vss 24p
.ends loop_filter
