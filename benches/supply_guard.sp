* supply guard and ls_hv hold
*-------------------------------------------------------------------------------
* supply_guard.sp   driver supply, guard currents and ls_hv hold
*-------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ../spice/supply_guard.spice
.include ../spice/bbm.spice
.include ../spice/ls_hv.spice

* supplies
* The driver supply is switched off at 100 ns with VDDA still up. VDDA and
* VDDD then fall to 0 over 1 us from 400 ns while VDDH stays up, and the run
* goes on long enough for the weak sense pull-up to lift the guard. The
* supply pins of the guard go through ammeters.
vvdda   vdda     0  pwl(0 {vdd} 400n {vdd} 1.4u 0)
vvddd   vddd     0  pwl(0 {vdd} 400n {vdd} 1.4u 0)
vvddh   vddh     0  {vddh}
vguard_a  vdda  guard_vdda  0
vguard_h  vddh  guard_vddh  0

* requests, VREFP on
vtrk    trk_l    0  0
vcm     cm_l     0  0
vbit    bit_l    0  {vdd}
ven     en_l     0  pwl(0 {vdd} 100n {vdd} 100.1n 0)
xbtrk   trk      trk_l  vddd 0  sg13g2_buf_1
xbcm    cm       cm_l   vddd 0  sg13g2_buf_1
xbbit   bit      bit_l  vddd 0  sg13g2_buf_1
xben    drv_en   en_l   vddd 0  sg13g2_buf_1

* device under test, with the decoder and shifters of one group
xguard  guard_vdda guard_vddh 0 drv_en vdrv guard  supply_guard
xbbm    trk cm bit in_on in_off cm_on cm_off p_on p_off n_on n_off vdrv 0  bbm
xlsin   in_on in_off g_in g_in_b guard vddh 0  ls_hv
xlscm   cm_on cm_off g_cm g_cm_b guard vddh 0  ls_hv
xlsp    p_on  p_off  g_p  g_p_b  guard vddh 0  ls_hv
xlsn    n_on  n_off  g_n  g_n_b  guard vddh 0  ls_hv

* load step on vdrv
* Ten gates switch together at 40 ns, each drawing about the charge and peak
* current of one bbm on a tracking edge.
vstep   step_l   0  pwl(0 {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd})
xbstep  step     step_l  vddd 0  sg13g2_buf_8
xstep0  load0  step  vdrv 0  sg13g2_inv_1
xstep1  load1  step  vdrv 0  sg13g2_inv_1
xstep2  load2  step  vdrv 0  sg13g2_inv_1
xstep3  load3  step  vdrv 0  sg13g2_inv_1
xstep4  load4  step  vdrv 0  sg13g2_inv_1
xstep5  load5  step  vdrv 0  sg13g2_inv_1
xstep6  load6  step  vdrv 0  sg13g2_inv_1
xstep7  load7  step  vdrv 0  sg13g2_inv_1
xstep8  load8  step  vdrv 0  sg13g2_inv_1
xstep9  load9  step  vdrv 0  sg13g2_inv_1
xcload0 load0  0  cparasitic c=100f
xcload1 load1  0  cparasitic c=100f
xcload2 load2  0  cparasitic c=100f
xcload3 load3  0  cparasitic c=100f
xcload4 load4  0  cparasitic c=100f
xcload5 load5  0  cparasitic c=100f
xcload6 load6  0  cparasitic c=100f
xcload7 load7  0  cparasitic c=100f
xcload8 load8  0  cparasitic c=100f
xcload9 load9  0  cparasitic c=100f

* loads, estimated wire and gate load
* The guard net also reaches the other ls_hv of the macro.
xcw_guard  guard   0  cparasitic c=150f
xcw_in     g_in    0  cparasitic c=80f
xcw_in_b   g_in_b  0  cparasitic c=80f
xcw_cm     g_cm    0  cparasitic c=60f
xcw_cm_b   g_cm_b  0  cparasitic c=20f
xcw_p      g_p     0  cparasitic c=60f
xcw_p_b    g_p_b   0  cparasitic c=20f
xcw_n      g_n     0  cparasitic c=60f
xcw_n_b    g_n_b   0  cparasitic c=20f

.save v(vdda) v(vdrv) v(guard) i(vguard_a) i(vguard_h) v(in_on) v(in_off) v(p_on) v(p_off) v(n_on) v(n_off)
+ v(cm_on) v(cm_off) v(g_in) v(g_in_b) v(g_cm) v(g_p) v(g_p_b) v(g_n) v(g_cm_b) v(g_n_b)
.options method=gear reltol=1e-4
.tran 1n 20u

*-------------------------------------------------------------------------------
* driver supply under the load step
*-------------------------------------------------------------------------------
.meas tran vdrv_v_step_min  min v(vdrv)  from=40n to=70n
.meas tran vdrv_droop_mv    param='(vdd - vdrv_v_step_min)*1e3'

*-------------------------------------------------------------------------------
* guard supply currents in power-down, VDDA up
*-------------------------------------------------------------------------------
.meas tran pd_vdda_avg      avg i(vguard_a)  from=300n to=390n
.meas tran guard_vddh_avg   avg i(vguard_h)  from=300n to=390n
.meas tran pd_vdda_na       param='pd_vdda_avg*1e9'
.meas tran guard_vddh_na    param='guard_vddh_avg*1e9'

*-------------------------------------------------------------------------------
* hold with the driver supply off, VDDA up
*-------------------------------------------------------------------------------
.meas tran guard_v_vdda_on  find v(guard)  at=350n
.meas tran vdrv_v_hold      find v(vdrv)   at=350n
* With vdrv gone the bbm outputs float near 0 V, within about 0.1 V either
* side, so an input counts as low below 0.3 V, clear of the hv nmos threshold.
.meas tran inputs_v_hold    find par('max(max(max(abs(v(in_on)), abs(v(in_off))), max(abs(v(p_on)), abs(v(p_off)))), max(max(abs(v(n_on)), abs(v(n_off))), max(abs(v(cm_on)), abs(v(cm_off)))))') at=350n
.meas tran g_p_v_hold       find v(g_p)    at=350n
.meas tran g_p_b_v_hold     find v(g_p_b)  at=350n
.meas tran g_in_v_hold      find v(g_in)   at=350n
.meas tran g_in_b_v_hold    find v(g_in_b) at=350n
.meas tran g_cm_v_hold      find v(g_cm)   at=350n
.meas tran g_n_v_hold       find v(g_n)    at=350n
.meas tran hold_ok param='(vdrv_v_hold < 0.1)*(inputs_v_hold < 0.3)*(guard_v_vdda_on < 0.1*vddh)*(g_p_v_hold > 0.9*vddh)*(g_p_b_v_hold < 0.1*vddh)*(g_in_v_hold < 0.1*vddh)*(g_in_b_v_hold > 0.9*vddh)*(g_cm_v_hold < 0.1*vddh)*(g_n_v_hold < 0.1*vddh)'

*-------------------------------------------------------------------------------
* VDDA at 0, VDDH up
*-------------------------------------------------------------------------------
.meas tran guard_v_vdda_off find v(guard)  at=19.9u
.meas tran g_p_v_off        find v(g_p)    at=19.9u
.meas tran g_p_b_v_off      find v(g_p_b)  at=19.9u
.meas tran g_in_v_off       find v(g_in)   at=19.9u
.meas tran g_in_b_v_off     find v(g_in_b) at=19.9u
.meas tran g_cm_v_off       find v(g_cm)   at=19.9u
.meas tran g_n_v_off        find v(g_n)    at=19.9u
.meas tran g_cm_b_v_off     find v(g_cm_b) at=19.9u
.meas tran g_n_b_v_off      find v(g_n_b)  at=19.9u
.meas tran t_guard          when v(guard)={vddh/2} rise=1
.meas tran guard_rise_us    param='(t_guard - 400n)*1e6'
.meas tran off_ok param='(guard_v_vdda_off > 0.9*vddh)*(g_p_v_off < 0.1*vddh)*(g_p_b_v_off > 0.9*vddh)*(g_in_v_off < 0.1*vddh)*(g_in_b_v_off > 0.9*vddh)*(g_cm_v_off < 0.1*vddh)*(g_n_v_off < 0.1*vddh)*(g_cm_b_v_off > 0.9*vddh)*(g_n_b_v_off > 0.9*vddh)'
