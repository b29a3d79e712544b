*-------------------------------------------------------------------------------
* bbm.spice   VREFP and VREFN requests of one capacitor group
*-------------------------------------------------------------------------------
* Each request gate takes a slow copy of the other's off state as an input,
* so a request rises only some time after the other has fallen. The copy
* locks at once and releases through a long pmos into a MIM capacitor. ls_hv
* then lifts a gate more slowly than it pulls one down, which adds to the
* gate non-overlap. With vdrv gone every output sits at 0 V and each ls_hv
* holds its state.
* A long pmos alone on the slow node would dump its channel charge into it
* on every request edge and push it about 0.58 V past vdrv or below ground,
* beyond the 1.6 V thin-oxide limit. The capacitor holds it within 0.12 V.

.subckt bbm ref_en bit p_on p_off n_on n_off vdrv vss

* bit complement
xpbit     bit_b      bit       vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u  ; minimum inverter, three gate loads
xnbit     bit_b      bit       vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* slow copies of the off states
xpfp      p_free     p_on      vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.3u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; releases about 1.5 ns after the request falls at typical
xnfp      p_free     p_on      vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; locks in about 0.15 ns at typical
xcfp      p_free     vss       cap_cmim w=3u l=3u                                                                                ; 14 fF, about four times the gate load it drives
xpfn      n_free     n_on      vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.3u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnfn      n_free     n_on      vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xcfn      n_free     vss       cap_cmim w=3u l=3u

* VREFP request, p_off = nand(ref_en, bit, n_free)
xpp1      p_off      ref_en    vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u  ; NAND3 pull-ups, one each
xpp2      p_off      bit       vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xpp3      p_off      n_free    vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xnp1      p_off      n_free    sp1       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; three in series, each wide
xnp2      sp1        bit       sp2       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xnp3      sp2        ref_en    vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpponb    p_on       p_off     vdrv      vdrv  sg13_lv_pmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; ls_hv input gate and the route
xnponb    p_on       p_off     vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u

* VREFN request, n_off = nand(ref_en, bit_b, p_free)
xpn1      n_off      ref_en    vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u  ; as the VREFP request
xpn2      n_off      bit_b     vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xpn3      n_off      p_free    vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xnn1      n_off      p_free    sn1       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; three in series, each wide
xnn2      sn1        bit_b     sn2       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xnn3      sn2        ref_en    vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpnonb    n_on       n_off     vdrv      vdrv  sg13_lv_pmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xnnonb    n_on       n_off     vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u

.ends bbm
