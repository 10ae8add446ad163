* chopamp start-up from a supply ramp, clock running

Xdut VINP VINM VOUTP VOUTM VDD 0 VCM IBIAS CLK HOLD PHASE chopamp

* supply ramped from 0 V in 10 us, with the bias current and VCM following it
VDD VDD 0 PWL(0 0 10u {vdd})
EVCM VCM 0 VDD 0 0.5
IBIAS VDD IBIAS PWL(0 0 10u 10u)

* inputs at VCM
VINP VINP VCM 0
VINM VINM VCM 0

* loads
CLP VOUTP 0 10p
CLM VOUTM 0 10p

* CLK at 80 kHz from the first edge at 1 us, its high level following VDD,
* and HOLD and PHASE tied low as in use. The edges are written out as in
* benches/offset.sp.
VTICK TICK 0 PWL(0 0
+ 1u 0 1.005u 1 7.25u 1 7.255u 0
+ 13.5u 0 13.505u 1 19.75u 1 19.755u 0
+ 26u 0 26.005u 1 32.25u 1 32.255u 0
+ 38.5u 0 38.505u 1 44.75u 1 44.755u 0
+ 51u 0 51.005u 1 57.25u 1 57.255u 0
+ 63.5u 0 63.505u 1 69.75u 1 69.755u 0
+ 76u 0 76.005u 1 82.25u 1 82.255u 0
+ 88.5u 0 88.505u 1 94.75u 1 94.755u 0)
BCLK CLK 0 V = v(TICK) * v(VDD)
VHOLD HOLD 0 0
VPHASE PHASE 0 0

* step control as in benches/offset.sp
.option trtol=1 chgtol=1e-13

.control
set wr_singlescale
set wr_vecnames

* Ramp, then at least two whole chopping periods after settling. With a 1 us
* step, ss_cold and sf_cold left the ramp at about 0.9 V of VDD in a false
* state with the outputs near -0.85 V and the summing nodes near -1.1 V; a
* 200 ns step holds the true path.
tran 10n 90u 0 200n

* record for benches/chopped.py
let vod = v(voutp) - v(voutm)
let vocm = (v(voutp) + v(voutm)) / 2
let sump = v(xdut.sump)
let summ = v(xdut.summ)
let ph1 = v(xdut.xota.ph1)
let ph1b = v(xdut.xota.ph1b)
let ph2 = v(xdut.xota.ph2)
let ph2b = v(xdut.xota.ph2b)
wrdata startup.txt v(vdd) v(vcm) v(clk) v(voutp) v(voutm) vod vocm sump summ ph1 ph1b ph2 ph2b

* run time and step count
rusage time
rusage tranpoints
.endc
.end
