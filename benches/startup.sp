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

* CLK at 80 kHz from the first edge at 1 us, its high level following VDD.
* The edges are written out as in benches/offset.sp.
VTICK TICK 0 PWL(0 0
+ 1u 0 1.005u 1 7.25u 1 7.255u 0
+ 13.5u 0 13.505u 1 19.75u 1 19.755u 0
+ 26u 0 26.005u 1 32.25u 1 32.255u 0
+ 38.5u 0 38.505u 1 44.75u 1 44.755u 0
+ 51u 0 51.005u 1 57.25u 1 57.255u 0
+ 63.5u 0 63.505u 1 69.75u 1 69.755u 0
+ 76u 0 76.005u 1)
BCLK CLK 0 V = v(TICK) * v(VDD)

* The divider powers up in a state that the ramp leaves undecided, so each
* run sets it with HOLD and PHASE and releases HOLD at 12 us, after the ramp
* and before the first CLK rise that the logic sees (13.5 us). HOLD and PHASE
* follow VDD. PHASE is left as it is after the release, where it has no effect.
VHOLDON HOLDON 0 PWL(0 1 12u 1 12.005u 0)
BHOLD HOLD 0 V = v(HOLDON) * v(VDD)
EPHASE PHASE 0 VDD 0 0

* Step control as in benches/offset.sp, at a 20 ns maximum step. At 200 ns
* the runs of electrically identical netlists left the true path at about
* 0.95 V of VDD at ss_cold and at 2.36 V at ff_cold, with the units of the R2
* strings next to the outputs at up to 3 kV in the first false point
* (doc/operating_point.md).
.option trtol=1 chgtol=1e-13

.control
set wr_singlescale
set wr_vecnames

set stops = ( 80u 66u )
foreach phase 1 2
  * select the power-up phase
  if $phase = 2
    alter ephase gain = 1
  end

  * Ramp, then at least two whole chopping periods after settling: ph1 rises
  * at 26 us, 51 us and 76 us after a power-up in phase 1, and at 13.5 us,
  * 38.5 us and 63.5 us after one in phase 2.
  tran 10n $stops[$phase] 0 20n

  * record for benches/chopped.py
  let vod = v(voutp) - v(voutm)
  let vocm = (v(voutp) + v(voutm)) / 2
  let sump = v(xdut.sump)
  let summ = v(xdut.summ)
  let ph1 = v(xdut.xota.ph1)
  let ph1b = v(xdut.xota.ph1b)
  let ph2 = v(xdut.xota.ph2)
  let ph2b = v(xdut.xota.ph2b)
  wrdata startup_phase{$phase}.txt v(vdd) v(vcm) v(clk) v(voutp) v(voutm) vod vocm sump summ ph1 ph1b ph2 ph2b
end

* run time and step count
rusage time
rusage tranpoints
.endc
.end
