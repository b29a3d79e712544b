*-------------------------------------------------------------------------------
* sw_cm.spice   bottom-plate switches to VCMB
*-------------------------------------------------------------------------------
* The unit gives about 4.5 kohm at 0.8 V slow and cold, so each group settles
* with a time constant near 0.3 ns.

.subckt sw_cm_1 bot vcmb on vss
xn        bot        on        vcmb      vss   sg13_hv_nmos w=0.4u   l=0.45u  ng=1   ad=0.136p  as=0.136p  pd=1.48u    ps=1.48u
.ends sw_cm_1

.subckt sw_cm_4 bot vcmb on vss
xn        bot        on        vcmb      vss   sg13_hv_nmos w=1.6u   l=0.45u  ng=2   ad=0.408p  as=0.408p  pd=3.42u    ps=3.42u
.ends sw_cm_4

.subckt sw_cm_16 bot vcmb on vss
xn        bot        on        vcmb      vss   sg13_hv_nmos w=6.4u   l=0.45u  ng=8   ad=1.224p  as=1.224p  pd=10.26u   ps=10.26u
.ends sw_cm_16
