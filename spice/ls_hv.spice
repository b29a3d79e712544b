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
xnin      a          in        vss       vss   sg13_hv_nmos w=2u     l=0.6u   ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u  ; beats the latch pmos with only 1.08 V on its gate
xninb     ab         in_b      vss       vss   sg13_hv_nmos w=2u     l=0.6u   ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xguard    ab         guard     vss       vss   sg13_hv_nmos w=1u     l=0.6u   ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; off state while VDDA is absent

* latch
xpa       a          ab        vddh      vddh  sg13_hv_pmos w=0.4u   l=1u     ng=1   ad=0.136p  as=0.136p  pd=1.48u    ps=1.48u  ; long and narrow, a fifth of the input pull-down
xpab      ab         a         vddh      vddh  sg13_hv_pmos w=0.4u   l=1u     ng=1   ad=0.136p  as=0.136p  pd=1.48u    ps=1.48u
xna       a          ab        vss       vss   sg13_hv_nmos w=1.5u   l=0.6u   ng=1   ad=0.51p   as=0.51p   pd=3.68u    ps=3.68u  ; holds the low node against the input edges
xnab      ab         a         vss       vss   sg13_hv_nmos w=1.5u   l=0.6u   ng=1   ad=0.51p   as=0.51p   pd=3.68u    ps=3.68u

* output, two inversions of ab
xp1       x1         ab        vddh      vddh  sg13_hv_pmos w=1.5u   l=0.5u   ng=1   ad=0.51p   as=0.51p   pd=3.68u    ps=3.68u  ; light load on ab to keep the turn-on short
xn1       x1         ab        vss       vss   sg13_hv_nmos w=0.8u   l=0.6u   ng=1   ad=0.272p  as=0.272p  pd=2.28u    ps=2.28u
xpout     out        x1        vddh      vddh  sg13_hv_pmos w=5u     l=0.5u   ng=2   ad=1.275p  as=1.275p  pd=8.52u    ps=8.52u  ; four sw_ref_16 gates of group 9 and the route
xnout     out        x1        vss       vss   sg13_hv_nmos w=2.7u   l=0.6u   ng=1   ad=0.918p  as=0.918p  pd=6.08u    ps=6.08u

.ends ls_hv
