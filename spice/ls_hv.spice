*-------------------------------------------------------------------------------
* ls_hv.spice   latching level shifter to VDDH with guard
*-------------------------------------------------------------------------------
* out follows node ab through two inversions. Turning a switch off is a single
* nmos pull-down of ab, while turning it on waits for the weak latch pmos to
* lift ab, so the gates leave faster than they arrive and the shifter adds to
* the non-overlap made on the 1.2 V side. The latch is a full cross-coupled
* pair, so it holds either state with both inputs low and draws only leakage.

.subckt ls_hv in in_b out guard vddh vss

* input pull-downs
xnin      a          in        vss       vss   sg13_hv_nmos w=3u     l=0.45u  ng=1   ad=1.02p   as=1.02p   pd=6.68u    ps=6.68u  ; beats the latch pmos with only 1.08 V on its gate
xninb     ab         in_b      vss       vss   sg13_hv_nmos w=3u     l=0.45u  ng=1   ad=1.02p   as=1.02p   pd=6.68u    ps=6.68u
xguard    ab         guard     vss       vss   sg13_hv_nmos w=1u     l=0.45u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; off state while VDDA is absent

* latch
xpa       a          ab        vddh      vddh  sg13_hv_pmos w=0.3u   l=1u     ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; long and narrow, a quarter of the input pull-down
xpab      ab         a         vddh      vddh  sg13_hv_pmos w=0.3u   l=1u     ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xna       a          ab        vss       vss   sg13_hv_nmos w=0.3u   l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; keeps the low side from drifting while both inputs are low
xnab      ab         a         vss       vss   sg13_hv_nmos w=0.3u   l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* output, two inversions of ab
xp1       x1         ab        vddh      vddh  sg13_hv_pmos w=1.2u   l=0.4u   ng=1   ad=0.408p  as=0.408p  pd=3.08u    ps=3.08u  ; light load on ab to keep the turn-on short
xn1       x1         ab        vss       vss   sg13_hv_nmos w=0.6u   l=0.45u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xpout     out        x1        vddh      vddh  sg13_hv_pmos w=4u     l=0.4u   ng=2   ad=1.02p   as=1.02p   pd=7.02u    ps=7.02u  ; four sw_ref_16 gates of group 9 and the route
xnout     out        x1        vss       vss   sg13_hv_nmos w=2u     l=0.45u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u

.ends ls_hv
