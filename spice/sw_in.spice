*-------------------------------------------------------------------------------
* sw_in.spice   input transmission gates for the bottom plates
*-------------------------------------------------------------------------------
* The unit is 0.975 um of nmos and 0.975 um of pmos. The nmos carries the low
* end and sets the worst resistance near 1.6 V, where its overdrive collapses.
* The pmos only helps above about 1.3 V because of its back bias. The width is
* set by ss devices at 85 C with VDDH at 3.0 V, where sw_in_16 reads 382 ohm at
* 1.6 V against 400 ohm. The 9.6 um cell read 623 ohm there. A single finger
* loses more to narrow-width effects than the 1.3 um fingers of sw_in_16, so
* sw_in_1 takes 1.15 um of nmos to stay within sixteen times the sw_in_16
* limit. For ng > 1 the ng+1 diffusion strips are split evenly between drain
* and source.

.subckt sw_in_1 bot in on on_b vddh vss
xn        bot        on        in        vss   sg13_hv_nmos w=1.15u  l=0.45u  ng=1   ad=0.391p  as=0.391p  pd=2.98u    ps=2.98u  ; one unit, widened for the narrow-finger loss
xp        bot        on_b      in        vddh  sg13_hv_pmos w=1u     l=0.4u   ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
.ends sw_in_1

.subckt sw_in_4 bot in on on_b vddh vss
xn        bot        on        in        vss   sg13_hv_nmos w=3.9u   l=0.45u  ng=2   ad=0.9945p as=0.9945p pd=6.87u    ps=6.87u  ; four units
xp        bot        on_b      in        vddh  sg13_hv_pmos w=3.9u   l=0.4u   ng=2   ad=0.9945p as=0.9945p pd=6.87u    ps=6.87u
.ends sw_in_4

.subckt sw_in_16 bot in on on_b vddh vss
xn        bot        on        in        vss   sg13_hv_nmos w=15.6u  l=0.45u  ng=12  ad=2.873p  as=2.873p  pd=21.32u   ps=21.32u  ; sixteen units, 382 ohm at 1.6 V, ss and 85 C
xp        bot        on_b      in        vddh  sg13_hv_pmos w=15.6u  l=0.4u   ng=12  ad=2.873p  as=2.873p  pd=21.32u   ps=21.32u
.ends sw_in_16
