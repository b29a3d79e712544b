*-------------------------------------------------------------------------------
* sw_in.spice   input transmission gates for the bottom plates
*-------------------------------------------------------------------------------
* The unit is 0.6 um of nmos and 0.6 um of pmos. The nmos carries the low end
* and sets the worst resistance near 1.6 V, where its overdrive collapses, so it
* is four to five times wider than settling alone would need. The pmos only
* helps above about 1.3 V because of its back bias. At slow_cold sw_in_16 runs
* from 133 ohm at 0 V to 386 ohm at 1.6 V, and that spread distorts the lag of
* a full-scale 500 kHz input by 0.076 LSB on one side, inside 0.1 LSB. A
* single 0.6 um finger loses more to narrow-width effects than the 1.2 um
* fingers of sw_in_16, so sw_in_1 takes 0.7 um of nmos to keep its
* on-resistance at sixteen times that of sw_in_16. For ng > 1 the ng+1
* diffusion strips are split evenly between drain and source.

.subckt sw_in_1 bot in on on_b vddh vss
xn        bot        on        in        vss   sg13_hv_nmos w=0.7u   l=0.45u  ng=1   ad=0.238p  as=0.238p  pd=2.08u    ps=2.08u  ; one unit, widened for the narrow-finger loss
xp        bot        on_b      in        vddh  sg13_hv_pmos w=0.6u   l=0.4u   ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
.ends sw_in_1

.subckt sw_in_4 bot in on on_b vddh vss
xn        bot        on        in        vss   sg13_hv_nmos w=2.4u   l=0.45u  ng=2   ad=0.612p  as=0.612p  pd=4.62u    ps=4.62u  ; four units
xp        bot        on_b      in        vddh  sg13_hv_pmos w=2.4u   l=0.4u   ng=2   ad=0.612p  as=0.612p  pd=4.62u    ps=4.62u
.ends sw_in_4

.subckt sw_in_16 bot in on on_b vddh vss
xn        bot        on        in        vss   sg13_hv_nmos w=9.6u   l=0.45u  ng=8   ad=1.836p  as=1.836p  pd=13.86u   ps=13.86u  ; sixteen units, 386 ohm at 1.6 V slow and cold
xp        bot        on_b      in        vddh  sg13_hv_pmos w=9.6u   l=0.4u   ng=8   ad=1.836p  as=1.836p  pd=13.86u   ps=13.86u
.ends sw_in_16
