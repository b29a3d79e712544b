*-------------------------------------------------------------------------------
* vcm_buffer.spice   unity-gain VCM buffer for the DAC top plates
*-------------------------------------------------------------------------------
* The OTA has its feedback gate on its own port (fb) so that the bench can
* open the loop for AC on the same devices, and vcm_buffer closes it.
* Every path from vdda to vss runs through the thick-oxide foot switch, the
* only device that sees the full supply in power-down. A thin-oxide switch
* there leaks hundreds of nA at fast_hot, through the input pair whose gate
* stays at VCM. In power-down vcmb is parked at vdda, which leaves the output
* pmos with no drain-source voltage.
* Each input device is a stack of two nmos on one gate. The mirror node sits
* up to 0.25 V above or below VCMB over the corners, and the upper device
* takes that difference, so the lower pair sees nearly equal drains. A single
* longer device helps little, because the lv nmos intrinsic gain only rises
* from about 20 at 1 um to 40 at 8 um.
* The pair and the mirror are both ratioed 1:2, so the output sources twice
* the tail current while it slews the plates at wake. Keep the two ratios
* equal, or the offset returns.
* For ng > 1 the inner diffusion strips are shared, so ad = as = w*0.34u and
* pd = ps = w + ng*0.34u.

.subckt vcm_buffer vcm vcmb en boost vdda vss
xloop     vcm        vcmb      vcmb      en        boost     vdda      vss       vcm_buffer_open
.ends vcm_buffer

.subckt vcm_buffer_open vcm fb vcmb en boost vdda vss

* bias reference
xrbias_a  vdda       nbias_mid vss       rppd  w=0.5u l=700u b=0                                                                 ; two segments within the 1 mm PCell limit
xrbias_b  nbias_mid  nbias     vss       rppd  w=0.5u l=700u b=0                                                                 ; 0.72 Mohm in all, about 1.4 uA, rppd for its small spread
xdiode    nbias      nbias     foot      vss   sg13_lv_nmos w=1u     l=1u     ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u   ; mirror unit, long for matching

* tail
xtail     tail       nbias     foot      vss   sg13_lv_nmos w=6u     l=1u     ng=6   ad=2.04p   as=2.04p   pd=8.04u    ps=8.04u   ; 6 units, about 8.5 uA
xtailb    tail_b     nbias     foot      vss   sg13_lv_nmos w=16u    l=1u     ng=16  ad=5.44p   as=5.44p   pd=21.44u   ps=21.44u  ; 16 more units under boost, slews the plates at wake
xboost    tail       boost     tail_b    vss   sg13_lv_nmos w=4u     l=0.13u  ng=2   ad=1.36p   as=1.36p   pd=4.68u    ps=4.68u   ; drain switch, a few mV at full boost

* enable
xfoot     foot       en        vss       vss   sg13_hv_nmos w=10u    l=0.45u  ng=2   ad=1.7p    as=1.7p    pd=10.68u   ps=10.68u  ; thick oxide, 82 pA off at fast_hot, 10 mV drop at full boost
xpark     vcmb       en        vdda      vdda  sg13_lv_pmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u   ; parks vcmb at vdda in power-down

* input pair
xinp      stack_p    vcm       tail      vss   sg13_lv_nmos w=10u    l=1u     ng=2   ad=3.4p    as=3.4p    pd=10.68u   ps=10.68u  ; third of the tail, weak inversion, tail above its knee at slow_cold
xinn      stack_n    fb        tail      vss   sg13_lv_nmos w=20u    l=1u     ng=4   ad=6.8p    as=6.8p    pd=21.36u   ps=21.36u  ; twice xinp, matches the 1:2 mirror
xinp_top  mirror     vcm       stack_p   vss   sg13_lv_nmos w=80u    l=1u     ng=16  ad=27.2p   as=27.2p   pd=85.44u   ps=85.44u  ; 8 times wider, leaves the lower device 50 to 120 mV
xinn_top  vcmb       fb        stack_n   vss   sg13_lv_nmos w=160u   l=1u     ng=32  ad=54.4p   as=54.4p   pd=170.88u  ps=170.88u

* mirror load
xmirror   mirror     mirror    vdda      vdda  sg13_lv_pmos w=24u    l=1u     ng=6   ad=8.16p   as=8.16p   pd=26.04u   ps=26.04u  ; Vsg near vdda - VCM at typical, wide enough to keep the mirror node up at slow_cold
xout      vcmb       mirror    vdda      vdda  sg13_lv_pmos w=48u    l=1u     ng=12  ad=16.32p  as=16.32p  pd=52.08u   ps=52.08u  ; twice xmirror, sources twice the tail at wake

* output capacitor
xcc       vcmb       vss       cap_cmim w=36.5u l=36.5u                                                                          ; 2 pF, holds the light-load unity gain near 9 MHz, below the mirror pole

.ends vcm_buffer_open
