*-------------------------------------------------------------------------------
* sw_ref.spice   bottom-plate switches to VREFP and VREFN
*-------------------------------------------------------------------------------
* The unit gives about 6.3 kohm at 1.2 V slow and cold, so Ron x C of every
* group stays near 0.4 ns against the 1 ns limit. Both switches are nmos,
* which still has 1.8 V of gate drive at VREFP.

.subckt sw_ref_1 bot vrefp vrefn onp onn vss
xp        bot        onp       vrefp     vss   sg13_hv_nmos w=0.4u   l=0.45u  ng=1   ad=0.136p  as=0.136p  pd=1.48u    ps=1.48u
xn        bot        onn       vrefn     vss   sg13_hv_nmos w=0.4u   l=0.45u  ng=1   ad=0.136p  as=0.136p  pd=1.48u    ps=1.48u
.ends sw_ref_1

.subckt sw_ref_4 bot vrefp vrefn onp onn vss
xp        bot        onp       vrefp     vss   sg13_hv_nmos w=1.6u   l=0.45u  ng=2   ad=0.408p  as=0.408p  pd=3.42u    ps=3.42u
xn        bot        onn       vrefn     vss   sg13_hv_nmos w=1.6u   l=0.45u  ng=2   ad=0.408p  as=0.408p  pd=3.42u    ps=3.42u
.ends sw_ref_4

.subckt sw_ref_16 bot vrefp vrefn onp onn vss
xp        bot        onp       vrefp     vss   sg13_hv_nmos w=6.4u   l=0.45u  ng=8   ad=1.224p  as=1.224p  pd=10.26u   ps=10.26u
xn        bot        onn       vrefn     vss   sg13_hv_nmos w=6.4u   l=0.45u  ng=8   ad=1.224p  as=1.224p  pd=10.26u   ps=10.26u
.ends sw_ref_16
