* chopamp_ota chopping duty at CLK duty of 40 % and 60 %
* The divider toggles on the CLK rising edge only, so the duty of the phase
* lines must not follow CLK. The amplifier runs in unity feedback, because
* only its clock path matters here.

Xdut INP INM OUTP OUTM OUTP OUTM CM1 CM1 VDD 0 VCM IBIAS CLK HOLD PHASE chopamp_ota

* supply and bias
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* unity feedback
VFBP INM OUTP 0
VFBM INP OUTM 0

* loads
CLP OUTP 0 10p
CLM OUTM 0 10p

* Hold the divider in phase 1 for the operating point and release it before
* the first CLK edge. CLK is high for clk_on of its 12.5 us period, written
* out edge by edge as in benches/offset.sp.
.param clk_on=4.995u
VHOLD HOLD 0 PWL(0 {vdd} 0.5u {vdd} 0.51u 0)
VPHASE PHASE 0 0
VCLK CLK 0 PWL(0 0
+ 1u 0 1.005u {vdd} {1.005u + clk_on} {vdd} {1.01u + clk_on} 0
+ 13.5u 0 13.505u {vdd} {13.505u + clk_on} {vdd} {13.51u + clk_on} 0
+ 26u 0 26.005u {vdd} {26.005u + clk_on} {vdd} {26.01u + clk_on} 0
+ 38.5u 0 38.505u {vdd} {38.505u + clk_on} {vdd} {38.51u + clk_on} 0
+ 51u 0 51.005u {vdd} {51.005u + clk_on} {vdd} {51.01u + clk_on} 0
+ 63.5u 0 63.505u {vdd} {63.505u + clk_on} {vdd} {63.51u + clk_on} 0)

* Start from the outputs and inputs at VCM and the inner nets at the operating
* point of the run's corner if it is cold, else at the tt point
* (doc/operating_point.md).
.nodeset v(OUTP)={vdd/2} v(OUTM)={vdd/2} v(INP)={vdd/2} v(INM)={vdd/2}
.include $ROOT/build/nodeset/chopamp_ota.ns

* step control as in benches/offset.sp
.option trtol=1 chgtol=1e-13

.control
set wr_singlescale
set wr_vecnames

* each CLK duty, two chopping periods after the release
foreach duty 40 60
  if $duty = 60
    alterparam clk_on = 7.495u
    reset
  end
  tran 10n 64u 0 1u
  let sump = v(inp)
  let summ = v(inm)
  let voutp = v(outp)
  let voutm = v(outm)
  let vod = voutp - voutm
  let vocm = (voutp + voutm) / 2
  let ph1 = v(xdut.ph1)
  let ph1b = v(xdut.ph1b)
  let ph2 = v(xdut.ph2)
  let ph2b = v(xdut.ph2b)
  wrdata duty{$duty}.txt v(vdd) v(vcm) v(clk) voutp voutm vod vocm sump summ ph1 ph1b ph2 ph2b
end

* run time and step count
rusage time
rusage tranpoints
.endc
.end
