*-------------------------------------------------------------------------------
* phase_drive.spice   tracking phase lines and reference enable
*-------------------------------------------------------------------------------
* The tracking phase and the reference enable come out of a cross-coupled
* NOR pair whose feedback runs through slow-rise delays, so each rises only
* after the other has been low for the delay. The lower-group input and VCMB
* lines are interlocked the same way, because RANGE may change while the
* converter tracks during wake-up.
* Each delay is a long pmos into a MIM capacitor followed by a minimum
* inverter. An inverter of long devices kicks its own light output past the
* rails on fast input edges, and a weak NOR input is pulled about 0.4 V
* below ground by the channel charge of its wide pmos when the stack
* discharges. Moving the delayed inputs to the rail end instead leaves the
* stack node floating 0.2 V above vdrv.

.subckt phase_drive trk_hi trk_lo cm_lo ref_en gin_hi ginb_hi gin_lo ginb_lo gcm_lo guard vdrv vddh vss

*-------------------------------------------------------------------------------
* Non-overlap, 1.2 V side
*-------------------------------------------------------------------------------
* track complement
xptb      trk_b      trk_hi    vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u  ; minimum inverter, one gate load
xntb      trk_b      trk_hi    vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* phase = nor(trk_b, ref_late)
xpph1     sph        trk_b     vdrv      vdrv  sg13_lv_pmos w=1.2u   l=0.13u  ng=1   ad=0.408p  as=0.408p  pd=3.08u    ps=3.08u  ; pmos twice the nmos width, two in series
xpph2     phase      ref_late  sph       vdrv  sg13_lv_pmos w=1.2u   l=0.13u  ng=1   ad=0.408p  as=0.408p  pd=3.08u    ps=3.08u
xnph1     phase      trk_b     vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnph2     phase      ref_late  vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* reference enable = nor(trk_hi, phase_late)
xpre1     sre        trk_hi    vdrv      vdrv  sg13_lv_pmos w=1.2u   l=0.13u  ng=1   ad=0.408p  as=0.408p  pd=3.08u    ps=3.08u  ; as the phase NOR
xpre2     ref_i      phase_late sre      vdrv  sg13_lv_pmos w=1.2u   l=0.13u  ng=1   ad=0.408p  as=0.408p  pd=3.08u    ps=3.08u
xnre1     ref_i      trk_hi    vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xnre2     ref_i      phase_late vss      vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* reference enable buffer, eleven decoders and the route
xprb1     ref_b      ref_i     vdrv      vdrv  sg13_lv_pmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; first stage of the enable buffer
xnrb1     ref_b      ref_i     vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xprb2     ref_en     ref_b     vdrv      vdrv  sg13_lv_pmos w=4u     l=0.13u  ng=2   ad=0.68p   as=0.68p   pd=5.36u    ps=5.36u  ; eleven decoders of 2 gates each and 40 fF of route
xnrb2     ref_en     ref_b     vss       vss   sg13_lv_nmos w=2u     l=0.13u  ng=1   ad=0.68p   as=0.68p   pd=4.68u    ps=4.68u

* feedback delays
xpdr1     ref_d      ref_en    vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.3u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; slow rise into xcdr, short enough for the 6 ns driver delay at ss and 85 C
xndr1     ref_d      ref_en    vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; fast reset, the other edge has no timing role
xcdr      ref_d      vss       cap_cmim w=2.5u l=2.5u                                                                            ; 10 fF, holds the node within 0.15 V of the rails
xpdr2     ref_late   ref_d     vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u  ; minimum inverter, a stiff NOR input
xndr2     ref_late   ref_d     vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xpdp1     phase_d    phase     vdrv      vdrv  sg13_lv_pmos w=0.3u   l=1.3u   ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u  ; as the reference enable delay
xndp1     phase_d    phase     vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
xcdp      phase_d    vss       cap_cmim w=2.5u l=2.5u
xpdp2     phase_late phase_d   vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u
xndp2     phase_late phase_d   vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

*-------------------------------------------------------------------------------
* Line requests
*-------------------------------------------------------------------------------
* upper input line
xphb      phase_b    phase     vdrv      vdrv  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ad=0.204p  as=0.204p  pd=1.88u    ps=1.88u  ; ls_hv input gate only
xnhb      phase_b    phase     vss       vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* lower input line, lo_off = nand(phase, trk_lo, cm_off)
xplo1     lo_off     phase     vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u  ; NAND3 as in bbm, one ls_hv input
xplo2     lo_off     trk_lo    vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xplo3     lo_off     cm_off    vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xnlo1     lo_off     cm_off    slo1      vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; three in series, each wide
xnlo2     slo1       trk_lo    slo2      vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xnlo3     slo2       phase     vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xplon     lo_on      lo_off    vdrv      vdrv  sg13_lv_pmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u  ; ls_hv input gate and the route
xnlon     lo_on      lo_off    vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u

* VCMB line, cm_off = nand(phase, cm_lo, lo_off)
xpcm1     cm_off     phase     vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u  ; as the lower input line
xpcm2     cm_off     cm_lo     vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xpcm3     cm_off     lo_off    vdrv      vdrv  sg13_lv_pmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
xncm1     cm_off     lo_off    scm1      vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xncm2     scm1       cm_lo     scm2      vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xncm3     scm2       phase     vss       vss   sg13_lv_nmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xpcmn     cm_on      cm_off    vdrv      vdrv  sg13_lv_pmos w=1u     l=0.13u  ng=1   ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
xncmn     cm_on      cm_off    vss       vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1   ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u

*-------------------------------------------------------------------------------
* VDDH lines
*-------------------------------------------------------------------------------
xls_hi    phase      phase_b   gin_hi    guard     vddh      vss       ls_hv
xls_lo    lo_on      lo_off    gin_lo    guard     vddh      vss       ls_hv
xls_cm    cm_on      cm_off    gcm_lo    guard     vddh      vss       ls_hv

* pmos lines of the input transmission gates
xphib     ginb_hi    gin_hi    vddh      vddh  sg13_hv_pmos w=12.5u  l=0.5u   ng=2   ad=3.1875p as=3.1875p pd=19.77u   ps=19.77u  ; six sw_in_16 pmos gates and the route
xnhib     ginb_hi    gin_hi    vss       vss   sg13_hv_nmos w=6.7u   l=0.6u   ng=1   ad=2.278p  as=2.278p  pd=14.08u   ps=14.08u  ; half the pmos width, the input swing is symmetric
xplob     ginb_lo    gin_lo    vddh      vddh  sg13_hv_pmos w=6.3u   l=0.5u   ng=1   ad=2.142p  as=2.142p  pd=13.28u   ps=13.28u  ; the lower groups' 39 um of pmos gate and the route
xnlob     ginb_lo    gin_lo    vss       vss   sg13_hv_nmos w=3.4u   l=0.6u   ng=1   ad=1.156p  as=1.156p  pd=7.48u    ps=7.48u

.ends phase_drive
