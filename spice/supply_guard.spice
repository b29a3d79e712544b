*-------------------------------------------------------------------------------
* supply_guard.spice   switched driver supply and VDDA-absent guard
*-------------------------------------------------------------------------------

.subckt supply_guard vdda vddh vss drv_en vdrv guard

* driver supply switch
xpen      enable_b   drv_en    vdda      vdda  sg13_lv_pmos w=4u     l=0.13u  ng=2   ad=1.02p   as=1.02p   pd=7.02u    ps=7.02u
xnen      enable_b   drv_en    vss       vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xsw       vdrv       enable_b  vdda      vdda  sg13_lv_pmos w=120u   l=0.13u  ng=24  ad=21.25p  as=21.25p  pd=133.5u   ps=133.5u  ; peak current of 22 bbm switching together at small droop
xpd       vdrv       enable_b  vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; discharges vdrv in power-down so every ls_hv input sits at 0

* VDDA sense
* The pull-up is a 600 um long pmos stack, about 30 nA whatever the corner, and
* it is the only static path from VDDH while VDDA is up.
xsense    sense      vdda      vss       vss   sg13_hv_nmos w=0.3u   l=1u     ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; trips near 0.6 V against the stack
xl1       l1         vss       vddh      vddh  sg13_hv_pmos w=0.15u  l=100u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xl2       l2         vss       l1        vddh  sg13_hv_pmos w=0.15u  l=100u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xl3       l3         vss       l2        vddh  sg13_hv_pmos w=0.15u  l=100u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xl4       l4         vss       l3        vddh  sg13_hv_pmos w=0.15u  l=100u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xl5       l5         vss       l4        vddh  sg13_hv_pmos w=0.15u  l=100u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xl6       sense      vss       l5        vddh  sg13_hv_pmos w=0.15u  l=100u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
* Couple sense to VDDH so it follows a supply ramp that the stack is too weak to track.
xcramp   vddh     sense    cap_cmim w=5u l=5u

* guard driver
xp1       present    sense     vddh      vddh  sg13_hv_pmos w=0.3u   l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xn1       present    sense     vss       vss   sg13_hv_nmos w=0.3u   l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xp2       guard      present   vddh      vddh  sg13_hv_pmos w=2u     l=0.4u   ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u  ; about 90 ls_hv guard gates
xn2       guard      present   vss       vss   sg13_hv_nmos w=1u     l=0.45u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u

.ends supply_guard
