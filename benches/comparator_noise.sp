*-------------------------------------------------------------------------------
* comparator_noise.sp   comparator input-referred noise estimate
*-------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ../spice/comparator.spice

*-------------------------------------------------------------------------------
* integration run on the real comparator
*-------------------------------------------------------------------------------
vvdda  vdda  0  {vdd}
vvddd  vddd  0  {vdd}
vclk   clk_in 0  pulse(0 {vdd} 2n 100p 100p 31.15n 62.5n)
xclk   clk clk_in vddd 0  sg13g2_buf_1
vinp   inp_src 0  0.6003
vinn   inn_src 0  0.5997
rinp   inp_src inp  1k
rinn   inn_src inn  1k
xctopp inp  0  cap_cmim w=49.7u l=49.7u
xctopn inn  0  cap_cmim w=49.7u l=49.7u
xcmp   inp inn clk outp outn vdda 0  comparator
xloadp bufp outp vddd 0  sg13g2_buf_1
xloadn bufn outn vddd 0  sg13g2_buf_1
.nodeset v(outp)=0 v(outn)=1

*-------------------------------------------------------------------------------
* input pair with the latch cut
*-------------------------------------------------------------------------------
* Same tail and pair as comparator.spice with clk held high. The drains sit on
* the mid-integration voltage through zero-volt senses, and two noiseless CCVS
* turn the pair's differential drain current into v(sense) at 1 V/A.
.subckt comparator_cut inp inn xp xn vdda vss
xtail  tail vdda vss  vss  sg13_lv_nmos w=1u    l=0.5u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xinp   xp   inp  tail vss  sg13_lv_nmos w=16u   l=0.5u  ng=8  ad=5.44p  as=5.44p  pd=18.72u ps=18.72u
xinn   xn   inn  tail vss  sg13_lv_nmos w=16u   l=0.5u  ng=8  ad=5.44p  as=5.44p  pd=18.72u ps=18.72u
.ends comparator_cut

vcutp  cutp  0  dc 0.6 ac 1
vcutn  cutn  0  dc 0.6
xcut   cutp cutn dxp dxn vdda 0  comparator_cut
vdrain drain 0  dc 1.0
vsensp drain dxp 0
vsensn drain dxn 0
hsensp sensp 0  vsensp 1
hsensn sensn 0  vsensn 1

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
* Integration ends when the latch outputs leave the rail (latch NMOS turn on).
* The drain voltage halfway through is applied to the cut copy, the white
* density is read at 100 MHz, and noise_mv = sqrt(S_id/gm^2/(2 t_int)) is only
* an estimate: it treats the integration as a boxcar of length t_int with fixed
* gm. S_id is the density of the differential drain current i(xp) - i(xn) and
* gm the single-device transconductance, d(i(xp) - i(xn))/d(v(inp) - v(inn)).
.control
save v(clk) v(xcmp.xp) v(xcmp.xn) v(xcmp.lp) v(xcmp.ln) v(vdda)
tran 5p 20n
meas tran supply find v(vdda) at=1n
let half_supply = supply/2
let edge_level  = supply*0.9
let xmean = (v(xcmp.xp)+v(xcmp.xn))/2
let lmean = (v(xcmp.lp)+v(xcmp.ln))/2
meas tran tclk when v(clk)=$&half_supply rise=1
meas tran tend when lmean=$&edge_level fall=1
let tint = tend - tclk
let tmid = tclk + tint/2
meas tran vmid find xmean at=$&tmid
alter vdrain dc = $&vmid
noise v(sensp,sensn) vcutp lin 1 100meg 100meg
setplot noise1
let sid = onoise_spectrum[0]^2
let gm  = onoise_spectrum[0]/inoise_spectrum[0]
let tint_ns  = tint*1e9
let noise_mv = inoise_spectrum[0]/sqrt(2*tint)*1e3
echo "vmid_v = $&vmid"
echo "sid_a2hz = $&sid"
echo "gm_s = $&gm"
echo "tint_ns = $&tint_ns"
echo "noise_mv = $&noise_mv"
.endc
