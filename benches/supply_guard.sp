* supply guard and ls_hv hold
*-------------------------------------------------------------------------------
* supply_guard.sp   driver supply, guard currents and ls_hv hold
*-------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ../spice/supply_guard.spice
.include ../spice/phase_drive.spice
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
vbit    bit_l    0  {vdd}
ven     en_l     0  pwl(0 {vdd} 100n {vdd} 100.1n 0)
xbtrk   trk      trk_l  vddd 0  sg13g2_buf_1
xbbit   bit      bit_l  vddd 0  sg13g2_buf_1
xben    drv_en   en_l   vddd 0  sg13g2_buf_1

* device under test, with the phase lines and one group
xguard  guard_vdda guard_vddh 0 drv_en vdrv guard  supply_guard
xphase  trk trk trk ref_en gin_hi ginb_hi gin_lo ginb_lo gcm_lo guard vdrv vddh 0  phase_drive
xbbm    ref_en bit p_on p_off n_on n_off vdrv 0  bbm
xlsp    p_on  p_off  g_p  guard vddh 0  ls_hv
xlsn    n_on  n_off  g_n  guard vddh 0  ls_hv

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
xcw_guard  guard    0  cparasitic c=150f
xcw_hi     gin_hi   0  cparasitic c=200f
xcw_hib    ginb_hi  0  cparasitic c=200f
xcw_lo     gin_lo   0  cparasitic c=120f
xcw_lob    ginb_lo  0  cparasitic c=120f
xcw_cm     gcm_lo   0  cparasitic c=100f
xcw_p      g_p      0  cparasitic c=60f
xcw_n      g_n      0  cparasitic c=60f

.save v(vdda) v(vdrv) v(guard) i(vguard_a) i(vguard_h) v(p_on) v(p_off) v(n_on) v(n_off)
+ v(xphase.phase) v(xphase.phase_b) v(xphase.lo_on) v(xphase.lo_off) v(xphase.cm_on) v(xphase.cm_off)
+ v(gin_hi) v(ginb_hi) v(gin_lo) v(ginb_lo) v(gcm_lo) v(g_p) v(g_n)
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
.meas tran inputs_v_hold    find par('max(max(max(abs(v(p_on)), abs(v(p_off))), max(abs(v(n_on)), abs(v(n_off)))), max(max(max(abs(v(xphase.phase)), abs(v(xphase.phase_b))), max(abs(v(xphase.lo_on)), abs(v(xphase.lo_off)))), max(abs(v(xphase.cm_on)), abs(v(xphase.cm_off)))))') at=350n
.meas tran g_p_v_hold       find v(g_p)     at=350n
.meas tran g_hi_v_hold      find v(gin_hi)  at=350n
.meas tran g_hib_v_hold     find v(ginb_hi) at=350n
.meas tran g_lo_v_hold      find v(gin_lo)  at=350n
.meas tran g_lob_v_hold     find v(ginb_lo) at=350n
.meas tran g_cm_v_hold      find v(gcm_lo)  at=350n
.meas tran g_n_v_hold       find v(g_n)     at=350n
.meas tran hold_ok param='(vdrv_v_hold < 0.1)*(inputs_v_hold < 0.3)*(guard_v_vdda_on < 0.1*vddh)*(g_p_v_hold > 0.9*vddh)*(g_hi_v_hold < 0.1*vddh)*(g_hib_v_hold > 0.9*vddh)*(g_lo_v_hold < 0.1*vddh)*(g_lob_v_hold > 0.9*vddh)*(g_cm_v_hold < 0.1*vddh)*(g_n_v_hold < 0.1*vddh)'

*-------------------------------------------------------------------------------
* VDDA at 0, VDDH up
*-------------------------------------------------------------------------------
.meas tran guard_v_vdda_off find v(guard)   at=19.9u
.meas tran g_p_v_off        find v(g_p)     at=19.9u
.meas tran g_hi_v_off       find v(gin_hi)  at=19.9u
.meas tran g_hib_v_off      find v(ginb_hi) at=19.9u
.meas tran g_lo_v_off       find v(gin_lo)  at=19.9u
.meas tran g_lob_v_off      find v(ginb_lo) at=19.9u
.meas tran g_cm_v_off       find v(gcm_lo)  at=19.9u
.meas tran g_n_v_off        find v(g_n)     at=19.9u
.meas tran t_guard          when v(guard)={vddh/2} rise=1
.meas tran guard_rise_us    param='(t_guard - 400n)*1e6'
.meas tran off_ok param='(guard_v_vdda_off > 0.9*vddh)*(g_p_v_off < 0.1*vddh)*(g_hi_v_off < 0.1*vddh)*(g_hib_v_off > 0.9*vddh)*(g_lo_v_off < 0.1*vddh)*(g_lob_v_off > 0.9*vddh)*(g_cm_v_off < 0.1*vddh)*(g_n_v_off < 0.1*vddh)'
