*-------------------------------------------------------------------------------
* bbm.spice   break-before-make decoder for one capacitor group
*-------------------------------------------------------------------------------
* An enable may rise only when the delayed off outputs of the other three
* switches are all high. The delay covers the extra time ls_hv needs to pull a
* gate down compared with lifting one. Every output loses its supply with
* vdrv, which leaves both inputs of each ls_hv low so it holds.

.subckt bbm trk cm bit in_on in_off cm_on cm_off p_on p_off n_on n_off vdrv vss

* reference requests, only while neither trk nor cm
xpbit     bit_b      bit       vdrv      vdrv  sg13_lv_pmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xnbit     bit_b      bit       vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xpp1      s1_p       trk       vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u  ; three in series
xpp2      s2_p       cm        s1_p      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xpp3      request_p  bit_b     s2_p      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnp1      request_p  trk       vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xnp2      request_p  cm        vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xnp3      request_p  bit_b     vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u

xpn1      s1_n       trk       vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xpn2      s2_n       cm        s1_n      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xpn3      request_n  bit       s2_n      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnn1      request_n  trk       vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xnn2      request_n  cm        vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xnn3      request_n  bit       vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u

* input enable
xns0_in   set_in     free_n    m1_in     vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u  ; four in series, each wide
xns1_in   m1_in      free_p    m2_in     vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns2_in   m2_in      free_cm   m3_in     vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns3_in   m3_in      trk       vss       vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xps0_in   set_in     trk       vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps1_in   set_in     free_cm   vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps2_in   set_in     free_p    vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps3_in   set_in     free_n    vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xpon_in   in_on      set_in    vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u  ; ls_hv input gate and the route
xnon_in   in_on      set_in    vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpoff_in  in_off     in_on     vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnoff_in  in_off     in_on     vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpd1_in   delay_in   in_off    vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.2u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; delay stage, long channel
xnd1_in   delay_in   in_off    vss       vss   sg13_lv_nmos w=0.15u  l=1.2u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xpd2_in   free_in    delay_in  vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.2u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnd2_in   free_in    delay_in  vss       vss   sg13_lv_nmos w=0.15u  l=1.2u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u

* VCMB enable
xns0_cm   set_cm     free_n    m1_cm     vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns1_cm   m1_cm      free_p    m2_cm     vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns2_cm   m2_cm      free_in   m3_cm     vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns3_cm   m3_cm      cm        vss       vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xps0_cm   set_cm     cm        vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps1_cm   set_cm     free_in   vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps2_cm   set_cm     free_p    vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps3_cm   set_cm     free_n    vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xpon_cm   cm_on      set_cm    vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnon_cm   cm_on      set_cm    vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpoff_cm  cm_off     cm_on     vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnoff_cm  cm_off     cm_on     vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpd1_cm   delay_cm   cm_off    vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.2u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnd1_cm   delay_cm   cm_off    vss       vss   sg13_lv_nmos w=0.15u  l=1.2u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xpd2_cm   free_cm    delay_cm  vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.2u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnd2_cm   free_cm    delay_cm  vss       vss   sg13_lv_nmos w=0.15u  l=1.2u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u

* VREFP enable
xns0_p    set_p      free_n    m1_p      vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns1_p    m1_p       free_cm   m2_p      vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns2_p    m2_p       free_in   m3_p      vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns3_p    m3_p       request_p vss       vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xps0_p    set_p      request_p vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps1_p    set_p      free_in   vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps2_p    set_p      free_cm   vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps3_p    set_p      free_n    vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xpon_p    p_on       set_p     vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnon_p    p_on       set_p     vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpoff_p   p_off      p_on      vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnoff_p   p_off      p_on      vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpd1_p    delay_p    p_off     vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.2u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnd1_p    delay_p    p_off     vss       vss   sg13_lv_nmos w=0.15u  l=1.2u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xpd2_p    free_p     delay_p   vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.2u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnd2_p    free_p     delay_p   vss       vss   sg13_lv_nmos w=0.15u  l=1.2u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u

* VREFN enable
xns0_n    set_n      free_p    m1_n      vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns1_n    m1_n       free_cm   m2_n      vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns2_n    m2_n       free_in   m3_n      vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xns3_n    m3_n       request_n vss       vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xps0_n    set_n      request_n vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps1_n    set_n      free_in   vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps2_n    set_n      free_cm   vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xps3_n    set_n      free_p    vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xpon_n    n_on       set_n     vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnon_n    n_on       set_n     vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpoff_n   n_off      n_on      vdrv      vdrv  sg13_lv_pmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u
xnoff_n   n_off      n_on      vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpd1_n    delay_n    n_off     vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.2u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnd1_n    delay_n    n_off     vss       vss   sg13_lv_nmos w=0.15u  l=1.2u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u
xpd2_n    free_n     delay_n   vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.2u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnd2_n    free_n     delay_n   vss       vss   sg13_lv_nmos w=0.15u  l=1.2u   ng=1   ad=0.051p  as=0.051p  pd=0.98u    ps=0.98u

.ends bbm
