*-------------------------------------------------------------------------------
* sw_top.spice   top-plate reset and shorting switch
*-------------------------------------------------------------------------------
* Each device is about 900 ohm at 0.8 V slow and cold, a 3.3 ns time constant
* on 3.7 pF against 250 ns of tracking. The width is kept small because the
* channel charge lands on the top plates at the sampling instant. The three
* devices are equal, so the shorting switch injects the same charge into both
* sides. Top plates down to -0.2 V only forward bias the drain junction by
* 0.2 V, and the gate at 0 V keeps the channel off across the whole range.

.subckt sw_top top_p top_n vcmb on vss
xp        top_p      on        vcmb      vss   sg13_hv_nmos w=2u     l=0.45u  ng=2   ad=0.51p   as=0.51p   pd=4.02u    ps=4.02u  ; top_p to VCMB
xn        top_n      on        vcmb      vss   sg13_hv_nmos w=2u     l=0.45u  ng=2   ad=0.51p   as=0.51p   pd=4.02u    ps=4.02u  ; top_n to VCMB
xshort    top_p      on        top_n     vss   sg13_hv_nmos w=2u     l=0.45u  ng=2   ad=0.51p   as=0.51p   pd=4.02u    ps=4.02u  ; equalizes the two sides before the sampling instant
.ends sw_top
