* vcm buffer loop gain, wake and supply current
*-------------------------------------------------------------------------------
* vcm.sp   VCM buffer phase margin, wake-up and supply current
*-------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ../spice/vcm_buffer.spice
.include ../spice/sw_top.spice
.include ../spice/sw_cm.spice

* supplies and reference
vvdda     vdda       0  {vdd}
vvdda_ac  vdda_ac    0  {vdd}
vvddd     vddd       0  {vdd}
vvddh     vddh       0  {vddh}
vref      ref        0  0.8
rref      ref        vcm     10k
xcref     vcm        0  cap_cmim w=81.6u l=81.6u
rref_ac   ref        vcm_ac  10k
xcref_ac  vcm_ac     0  cap_cmim w=81.6u l=81.6u

*-------------------------------------------------------------------------------
* wake-up and supply current
*-------------------------------------------------------------------------------
* Power-down to 1.5 us, wake with boost to 2.5 us, boost low from 2.5 us.
* The plates are open during power-down and close onto VCMB with en, as in
* the wake count. The 1 Gohm resistors stand for the junction leakage that
* discharges them over a long power-down, so the wake starts from 0 V.
* The enable has a DC value of vdd, which only the operating point of the AC
* analysis uses, so the open loops are solved with this buffer awake. Its
* floating power-down nodes otherwise stop that operating point from
* converging at slow_cold when the mirror is broken (vcm_no_margin).
ven_l     en_l       0  dc {vdd} pwl(0 0  1.5u 0  1.5001u {vdd})
vsample   sample     0  pwl(0 0  1.5u 0  1.5002u {vddh})
vboost_l  boost_l    0  pwl(0 0  1.5u 0  1.5001u {vdd}  2.5u {vdd}  2.5001u 0)
xben      en         en_l     vddd 0  sg13g2_buf_1
xbboost   boost      boost_l  vddd 0  sg13g2_buf_1

xdut      vcm vcmb en boost vdda 0  vcm_buffer
xcw       vcmb 0  cparasitic c=100f                                           ; estimated wire load

* top plates through sw_top, range B quarter bottom plates through sw_cm
xtop      top_p top_n vcmb sample 0  sw_top
xctop_p   top_p 0  cap_cmim w=49.7u l=49.7u
xctop_n   top_n 0  cap_cmim w=49.7u l=49.7u
xcm_p     bot_p vcmb sample 0  sw_cm_16
xcm_n     bot_n vcmb sample 0  sw_cm_16
xcbot_p   bot_p 0  cap_cmim w=24.5u l=24.5u
xcbot_n   bot_n 0  cap_cmim w=24.5u l=24.5u
rleak_tp  top_p 0  1g
rleak_tn  top_n 0  1g
rleak_bp  bot_p 0  1g
rleak_bn  bot_n 0  1g

*-------------------------------------------------------------------------------
* open loops, heavy and light load
*-------------------------------------------------------------------------------
* The inductor closes the loop at DC only, and the capacitor drives the
* feedback gate with the test signal, so loop gain = -v(vcmb_x)/v(fb_x).
* Heavy is the tracking state (sw_top on, boost high), light the bit trials
* (switches off, boost low). The far sides of the open switches sit on a
* source standing in for the floating plates, because floating nodes there
* stop the operating point from converging.
vinj      inj        0  dc 0 ac 1
ven_ac    en_ac      0  {vdd}
vplate    plate      0  0.8

xopen_h   vcm_ac fb_h vcmb_h en_ac en_ac vdda_ac 0  vcm_buffer_open
lfb_h     vcmb_h fb_h  1g
cinj_h    fb_h   inj   1
xcw_h     vcmb_h 0  cparasitic c=100f                                         ; estimated wire load
xtop_h    tp_h tn_h vcmb_h vddh 0  sw_top
xctp_h    tp_h 0  cap_cmim w=49.7u l=49.7u
xctn_h    tn_h 0  cap_cmim w=49.7u l=49.7u
xcmp_h    bp_h vcmb_h vddh 0  sw_cm_16
xcmn_h    bn_h vcmb_h vddh 0  sw_cm_16
xcbp_h    bp_h 0  cap_cmim w=24.5u l=24.5u
xcbn_h    bn_h 0  cap_cmim w=24.5u l=24.5u

xopen_l   vcm_ac fb_l vcmb_l en_ac 0 vdda_ac 0  vcm_buffer_open
lfb_l     vcmb_l fb_l  1g
cinj_l    fb_l   inj   1
xcw_l     vcmb_l 0  cparasitic c=100f                                         ; estimated wire load
xtop_l    plate plate vcmb_l 0 0  sw_top
xcmp_l    plate vcmb_l 0 0  sw_cm_16
xcmn_l    plate vcmb_l 0 0  sw_cm_16

*-------------------------------------------------------------------------------
* analyses
*-------------------------------------------------------------------------------
.control
save v(vcmb_h) v(fb_h) v(vcmb_l) v(fb_l) v(vcmb) v(vcm) v(en) v(vdda) i(vvdda)

* loop gain
ac dec 50 10k 10g
let loop_h = -v(vcmb_h)/v(fb_h)
let loop_l = -v(vcmb_l)/v(fb_l)
let gain_h = db(loop_h)
let gain_l = db(loop_l)
let phase_h = 180 + cph(loop_h)*180/pi
let phase_l = 180 + cph(loop_l)*180/pi
wrdata vcm_loop.txt gain_h phase_h gain_l phase_l
let crosses_h = (gain_h[0] gt 0) * (vecmin(gain_h) lt 0)
let crosses_l = (gain_l[0] gt 0) * (vecmin(gain_l) lt 0)
if crosses_h * crosses_l
  meas ac ugf_h when gain_h=0 fall=1
  meas ac ugf_l when gain_l=0 fall=1
  meas ac pm_h find phase_h at=ugf_h
  meas ac pm_l find phase_l at=ugf_l
  let pm = min(pm_h, pm_l)
  let ugf_mhz = ugf_l/1e6
  echo "phase_margin_deg = $&pm"
  echo "phase_margin_heavy_deg = $&pm_h"
  echo "phase_margin_light_deg = $&pm_l"
  echo "unity_gain_mhz = $&ugf_mhz"
else
  echo "note: a loop gain never crosses 0 dB, no phase margin"
end

* wake-up and currents
* The settling times are the last sample outside the 5 mV band before boost
* falls, so a buffer that never enters the band reads 1.0 us. settle_own_us
* takes the band around VCMB at the end of the wake and leaves out the
* systematic offset that settle_us includes.
tran 1n 3.5u
meas tran supply find v(vdda) at=10n
let half_supply = supply/2
meas tran t_en when v(en)=$&half_supply rise=1
let error = abs(v(vcmb) - v(vcm))
let late = (time gt t_en) * (time lt 2.5u) * (error gt 5m) * time
let settle_us = (vecmax(late) - t_en)*1e6
meas tran v_end find v(vcmb) at=2.45u
let drift = abs(v(vcmb) - v_end)
let late_own = (time gt t_en) * (time lt 2.5u) * (drift gt 5m) * time
let settle_own_us = (vecmax(late_own) - t_en)*1e6
meas tran i_pd  avg i(vvdda) from=1u   to=1.5u
meas tran i_on  avg i(vvdda) from=3u   to=3.5u
meas tran i_wake avg i(vvdda) from=2.3u to=2.5u
let pd_current_na = -i_pd*1e9
let supply_ua = -i_on*1e6
let boost_ua = -i_wake*1e6
meas tran v_idle  find v(vcmb) at=3.45u
meas tran v_ref   find v(vcm)  at=3.45u
let wake_offset_mv = (v_end - v_ref)*1e3
let offset_mv = (v_idle - v_ref)*1e3
echo "settle_us = $&settle_us"
echo "settle_own_us = $&settle_own_us"
echo "wake_offset_mv = $&wake_offset_mv"
echo "offset_mv = $&offset_mv"
echo "pd_current_na = $&pd_current_na"
echo "supply_ua = $&supply_ua"
echo "boost_ua = $&boost_ua"
.endc
