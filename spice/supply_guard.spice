*-------------------------------------------------------------------------------
* supply_guard.spice   switched driver supply and VDDA-absent guard
*-------------------------------------------------------------------------------

.subckt supply_guard vdda vddh vss drv_en vdrv guard

* driver supply switch
* The header is a thick-oxide pmos because a thin-oxide one of the same drive
* leaks about 0.4 uA into vdrv at fast_hot with its gate at VDDA. Its gate only
* swings between 0 and VDDA, and no level shifter is needed.
xpen      enable_b   drv_en    vdda      vdda  sg13_lv_pmos w=4u     l=0.13u  ng=2   ad=1.02p   as=1.02p   pd=7.02u    ps=7.02u
xnen      enable_b   drv_en    vss       vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xsw       vdrv       enable_b  vdda      vdda  sg13_hv_pmos w=1000u  l=0.4u   ng=100 ad=171.7p  as=171.7p  pd=1044.3u  ps=1044.3u  ; about 11 bbm switching together within 30 mV at slow_cold, 100 fingers is the PCell limit
xpd       vdrv       enable_b  vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; discharges vdrv in power-down so every ls_hv input sits at 0

* VDDA sense
* The pull-up is a diode-connected pmos over five pmos gated by VDDA. The
* diode takes about 0.8 V of the headroom, which leaves the stack little
* overdrive while VDDA is up and holds the static VDDH current to tens of nA
* with drawable devices. The stack strengthens as VDDA falls. Once the guard
* is up, xhold shorts the diode and VDDA must climb about 0.1 V past the trip
* level to release it.
xsense    sense      vdda      vss       vss   sg13_hv_nmos w=0.3u   l=1u     ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; trips near 0.6 V against the stack
xdrop     drop       drop      vddh      vddh  sg13_hv_pmos w=0.3u   l=10u    ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; longest drawable, for the largest drop
xhold     drop       present   vddh      vddh  sg13_hv_pmos w=0.3u   l=10u    ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xl1       tap1       vdda      drop      vddh  sg13_hv_pmos w=0.3u   l=10u    ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; five of the smallest W/L set the current
xl2       tap2       vdda      tap1      vddh  sg13_hv_pmos w=0.3u   l=10u    ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xl3       tap3       vdda      tap2      vddh  sg13_hv_pmos w=0.3u   l=10u    ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xl4       tap4       vdda      tap3      vddh  sg13_hv_pmos w=0.3u   l=10u    ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xl5       sense      vdda      tap4      vddh  sg13_hv_pmos w=0.3u   l=10u    ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
* Couple sense to VDDH so it follows a supply ramp that the stack is too weak to track.
xcramp    vddh       sense     cap_cmim w=5u l=5u

* guard driver
xp1       present    sense     vddh      vddh  sg13_hv_pmos w=0.3u   l=0.5u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; rated lengths for the full VDDH swing
xn1       present    sense     vss       vss   sg13_hv_nmos w=0.3u   l=0.6u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xp2       guard      present   vddh      vddh  sg13_hv_pmos w=2u     l=0.5u   ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u  ; about 90 ls_hv guard gates
xn2       guard      present   vss       vss   sg13_hv_nmos w=1u     l=0.6u   ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u

.ends supply_guard
