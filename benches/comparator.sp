*-------------------------------------------------------------------------------
* comparator.sp   comparator decision time, sign and energy
*-------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ../spice/comparator.spice

.param lsb_quarter = 0.6m
.param half        = {lsb_quarter/2}

* supplies
vvdda  vdda  0  {vdd}
vvddd  vddd  0  {vdd}
vvcm   vcm   0  0.6

* clock, 16 MHz, high = evaluate
vclk   clk_in 0  pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
xclk   clk clk_in vddd 0  sg13g2_buf_1

* top plates
* Each top plate is a 3.7 pF capacitor driven from its bottom plate and held at
* 0.6 V by a 10 Mohm bleed, so it floats during a decision as it will in the
* DAC. The bottom plates step between decisions while clk is low.
vbotp  botp_in 0  pwl(0 0  5n 0  5.1n {-half}  50n {-half}  50.1n {half}  115n {half}  115.1n {-half})
vbotn  botn_in 0  pwl(0 0  5n 0  5.1n {half}   50n {half}   50.1n {-half} 115n {-half} 115.1n {half})
rbotp  botp_in botp  1k
rbotn  botn_in botn  1k
xctopp inp  botp  cap_cmim w=49.7u l=49.7u
xctopn inn  botn  cap_cmim w=49.7u l=49.7u
rbleedp inp vcm  10meg
rbleedn inn vcm  10meg

* device under test
xdut   inp inn clk outp outn vdda 0  comparator

* next stage
xloadp bufp outp vddd 0  sg13g2_buf_1
xloadn bufn outn vddd 0  sg13g2_buf_1

.ic v(outp)=0 v(outn)=1

.save v(clk) v(outp) v(outn) v(inp) v(inn) i(vvdda)
.options method=gear reltol=1e-4
.tran 10p 200n

* cycle 1 at -0.6 mV leaves outn high, cycle 2 at +0.6 mV flips to outp,
* cycle 3 at -0.6 mV flips back
.meas tran tdp   trig v(clk) val={vdd/2} rise=2 targ v(outp) val={vdd/2} rise=1 td=70n
.meas tran tdn   trig v(clk) val={vdd/2} rise=3 targ v(outn) val={vdd/2} rise=1 td=130n
.meas tran decision_ns param='max(tdp, tdn)*1e9'
.meas tran vinmv find par('(v(inp)-v(inn))*1e3') at=70n
.meas tran p2 find v(outp) at=100n
.meas tran n2 find v(outn) at=100n
.meas tran p3 find v(outp) at=195n
.meas tran n3 find v(outn) at=195n
.meas tran sign_ok param='(p2 > vdd/2)*(n2 < vdd/2)*(n3 > vdd/2)*(p3 < vdd/2)'
.meas tran charge integ i(vvdda) from=72.5n to=197.5n
.meas tran energy_fj param='-charge*vdd/2*1e15'
