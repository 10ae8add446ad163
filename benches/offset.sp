* chopamp residual input offset with chopping

Xdut VINP VINM VOUTP VOUTM VDD 0 VCM IBIAS CLK HOLD PHASE chopamp

* supply and bias, IBIAS drawn from the VDD node
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* inputs at VCM
VINP VINP VCM 0
VINM VINM VCM 0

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
+ 63.5u 0 63.505u {vdd} 69.75u {vdd} 69.755u 0)

* Start from the outputs and summing nodes at VCM and the inner nets at the
* tt operating point. A start far from it can end in the false state of the
* xhigh_po units, which a transient never leaves.
.nodeset v(VOUTP)={vdd/2} v(VOUTM)={vdd/2} v(xdut.SUMP)={vdd/2} v(xdut.SUMM)={vdd/2}
.include $ROOT/build/nodeset/chopamp.ns

* A 1 us step with trtol of 1 and chgtol of 0.1 pC read the same offset as a
* 20 ns step within 0.02 uV. A looser truncation error let the divider skip
* an edge, which the edge check refuses.
.option trtol=1 chgtol=1e-13

.control
set wr_singlescale
set wr_vecnames

* two chopping periods to settle, one to average
tran 10n 64u 0 1u

* record for benches/chopped.py
let vod = v(voutp) - v(voutm)
let vocm = (v(voutp) + v(voutm)) / 2
let sump = v(xdut.sump)
let summ = v(xdut.summ)
let o1p = v(xdut.xota.o1p)
let o1m = v(xdut.xota.o1m)
let ph1 = v(xdut.xota.ph1)
let ph1b = v(xdut.xota.ph1b)
let ph2 = v(xdut.xota.ph2)
let ph2b = v(xdut.xota.ph2b)
wrdata offset.txt v(vdd) v(vcm) v(clk) v(voutp) v(voutm) vod vocm sump summ o1p o1m ph1 ph1b ph2 ph2b

* run time and step count
rusage time
rusage tranpoints
.endc
.end
