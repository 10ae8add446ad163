* chopamp closed-loop gain with chopping

Xdut VINP VINM VOUTP VOUTM VDD 0 VCM IBIAS CLK HOLD PHASE chopamp

* supply and bias, IBIAS drawn from the VDD node
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* Differential input: a 10 mV kick for the operating point and the first half
* period, then 0 V for four chopping periods and +1 mV, -11.6 mV and +22.2 mV
* for three periods each, averaged over the last. The closed loop settles with
* a time constant of about 8 us at fs_hot, and two periods of settling left
* 0.7 mV of the kick at the 0 V level there, a gain 2 % low. A loop that has
* turned positive leaves the kick's unstable equilibrium at the first CLK edge
* and latches, where a start at 0 V could hold it. Each level starts 200 ns
* after a CLK rise, which its ph1 rise follows by 45 ns to 70 ns, so that its
* last period is whole.
VID VID 0 PWL(0 10m 13.7u 10m 13.75u 0 113.7u 0 113.75u 1m 188.7u 1m 188.75u -11.6m
+ 263.7u -11.6m 263.75u 22.2m)
EINP VINP VCM VID 0 0.5
EINM VINM VCM VID 0 -0.5

* loads
CLP VOUTP 0 10p
CLM VOUTM 0 10p

* Hold the divider in phase 1 for the operating point and release it before
* the first CLK edge, because a divider left free at DC sits at mid-rail.
VHOLD HOLD 0 PWL(0 {vdd} 0.5u {vdd} 0.51u 0)
VPHASE PHASE 0 0
* CLK at 80 kHz, written out edge by edge. A PULSE source drops the breakpoint
* at the end of some rising edges (the eighth, at 88.5 us, for this period), so
* the step across that edge is four times coarser, and there the divider
* skipped an edge at tt and ss_hot and an earlier run landed in the false state.
VCLK CLK 0 PWL(0 0
+ 1u 0 1.005u {vdd} 7.25u {vdd} 7.255u 0
+ 13.5u 0 13.505u {vdd} 19.75u {vdd} 19.755u 0
+ 26u 0 26.005u {vdd} 32.25u {vdd} 32.255u 0
+ 38.5u 0 38.505u {vdd} 44.75u {vdd} 44.755u 0
+ 51u 0 51.005u {vdd} 57.25u {vdd} 57.255u 0
+ 63.5u 0 63.505u {vdd} 69.75u {vdd} 69.755u 0
+ 76u 0 76.005u {vdd} 82.25u {vdd} 82.255u 0
+ 88.5u 0 88.505u {vdd} 94.75u {vdd} 94.755u 0
+ 101u 0 101.005u {vdd} 107.25u {vdd} 107.255u 0
+ 113.5u 0 113.505u {vdd} 119.75u {vdd} 119.755u 0
+ 126u 0 126.005u {vdd} 132.25u {vdd} 132.255u 0
+ 138.5u 0 138.505u {vdd} 144.75u {vdd} 144.755u 0
+ 151u 0 151.005u {vdd} 157.25u {vdd} 157.255u 0
+ 163.5u 0 163.505u {vdd} 169.75u {vdd} 169.755u 0
+ 176u 0 176.005u {vdd} 182.25u {vdd} 182.255u 0
+ 188.5u 0 188.505u {vdd} 194.75u {vdd} 194.755u 0
+ 201u 0 201.005u {vdd} 207.25u {vdd} 207.255u 0
+ 213.5u 0 213.505u {vdd} 219.75u {vdd} 219.755u 0
+ 226u 0 226.005u {vdd} 232.25u {vdd} 232.255u 0
+ 238.5u 0 238.505u {vdd} 244.75u {vdd} 244.755u 0
+ 251u 0 251.005u {vdd} 257.25u {vdd} 257.255u 0
+ 263.5u 0 263.505u {vdd} 269.75u {vdd} 269.755u 0
+ 276u 0 276.005u {vdd} 282.25u {vdd} 282.255u 0
+ 288.5u 0 288.505u {vdd} 294.75u {vdd} 294.755u 0
+ 301u 0 301.005u {vdd} 307.25u {vdd} 307.255u 0
+ 313.5u 0 313.505u {vdd} 319.75u {vdd} 319.755u 0
+ 326u 0 326.005u {vdd} 332.25u {vdd} 332.255u 0
+ 338.5u 0 338.505u {vdd} 344.75u {vdd} 344.755u 0)

* Start from the outputs and summing nodes at VCM and the inner nets at the
* tt operating point, so that the xhigh_po units stay out of their false state.
.nodeset v(VOUTP)={vdd/2} v(VOUTM)={vdd/2} v(xdut.SUMP)={vdd/2} v(xdut.SUMM)={vdd/2}
.include $ROOT/build/nodeset/chopamp.ns

* step control as in benches/offset.sp
.option trtol=1 chgtol=1e-13

* output off the ideal 100 times the input by more than 1 V: latched
BLATCH LATCH 0 V = abs(v(VOUTP, VOUTM) - 100 * v(VID))

.control
set wr_singlescale
set wr_vecnames

* End once a latched loop has shown it over the first whole period at 0 V,
* which ends at the ph1 rise near 63.55 us.
stop when time > 63.6u when time < 63.71u when v(latch) > 1
tran 10n 338.7u 0 1u

* record for benches/chopped.py
let vid = v(vid)
let vod = v(voutp) - v(voutm)
let vocm = (v(voutp) + v(voutm)) / 2
let sump = v(xdut.sump)
let summ = v(xdut.summ)
let ph1 = v(xdut.xota.ph1)
let ph1b = v(xdut.xota.ph1b)
let ph2 = v(xdut.xota.ph2)
let ph2b = v(xdut.xota.ph2b)
wrdata gain.txt v(vdd) v(vcm) v(clk) vid v(voutp) v(voutm) vod vocm sump summ ph1 ph1b ph2 ph2b

* run time and step count
rusage time
rusage tranpoints
.endc
.end
