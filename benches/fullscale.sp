* chopamp full-scale incremental gain, both static phases

Xdut VINP VINM VOUTP VOUTM VDD 0 VCM IBIAS CLK HOLD PHASE chopamp

* supply and bias, IBIAS drawn from the VDD node
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* Input levels in one transient, phase 1 from 0 us and phase 2 from 165 us.
* Phase 1 holds 0 V for 30 us from its operating point, then -11.6 mV and
* +22.2 mV for 60 us each after a 5 us ramp. The input returns to 0 V over
* the 5 us before PHASE rises at 165 us, and phase 2 holds every level for
* 60 us, because its zero level settles from the +22.2 mV level of phase 1.
.param level_neg=-11.6m
.param level_pos=22.2m
VSTEP STEP 0 pwl(0 0 30u 0 35u 1 95u 1 100u 2 160u 2 165u 0 225u 0 230u 1 290u 1 295u 2 355u 2)
BIN VIN 0 V = pwl(v(STEP), 0, 0, 1, {level_neg}, 2, {level_pos})

* differential input about VCM
EINP VINP VCM VIN 0 0.5
EINM VINM VCM VIN 0 -0.5

* loads
CLP VOUTP 0 10p
CLM VOUTM 0 10p

* divider held, PHASE low for phase 1 and high for phase 2
VCLK CLK 0 0
VHOLD HOLD 0 {vdd}
VPHASE PHASE 0 pwl(0 0 165u 0 165.005u {vdd})

* Start the operating point with every inner net at the ss_cold solution in
* phase 1, the clock path included, and the outputs and summing nodes at VCM.
* From zero, Newton steps can carry an xhigh_po unit into the false state of
* its voltage-dependent body, with negative resistance. Without the clock path
* the held latches left Newton without a solution in every sample, and the
* dynamic gmin stepping that followed overflowed the body expression of an
* xhigh_po unit in some samples, an ngspice error that voids the run.
.include $ROOT/build/nodeset/chopamp_ss_cold.ns
.nodeset v(VOUTP)={vdd/2} v(VOUTM)={vdd/2} v(xdut.SUMP)={vdd/2} v(xdut.SUMM)={vdd/2}

* The levels are held in a transient rather than solved as DC points. At
* ss_cold with mismatch Newton fails at every level away from 0 on a singular
* xhigh_po body node, and the gmin and source stepping that follow overflow
* the body expression or end in its false state in some samples. The
* transient reaches each level in small steps from the operating point at 0,
* and phase 2 from the end of phase 1, because a start point serves one phase
* only.

* Gear integration, because the trapezoidal rule leaves a stiff node ringing
* from point to point after the phase switch, which a held level never damps:
* 216 uV on the stand-in's output at the phase-2 zero level.
.option method=gear

.control
tran 0.5u 355u 0 5u
set record = $curplot

* results of both phases, slot 2 * (phase - 1) + level - 1
setplot new
set results = $curplot
set levels = ( neg pos )
let gain = vector(4) * 0
let gain_ok = vector(4) * 0
let phase_ok = vector(2) * 0
let drift = vector(2) * 0
let excess = vector(2) * 0
let rail = vector(2) * 0
let rail_ok = vector(2) * 0
let settle = vector(2) * 0
setplot $record

* Times of each phase. The rail guard covers the whole phase. The output
* common mode and the phase lines are judged from 5 us after PHASE switches
* the choppers, whose edges kick the common mode by about 25 mV and leave
* the phase lines a few mV off their rails for a few us.
set phase_start = ( 0 165u )
set phase_stop = ( 165u 355u )
set steady_start = ( 0 170u )
set zero_end = ( 30u 225u )
set neg_end = ( 95u 290u )
set pos_end = ( 160u 355u )
set zero_early = ( 20u 215u )
set neg_early = ( 85u 280u )
set pos_early = ( 150u 345u )

let high = v(vdd)[0]
let input = v(vinp) - v(vinm)
let output = v(voutp) - v(voutm)

foreach phase 1 2
  let window = (time ge $phase_start[$phase]) * (time le $phase_stop[$phase])
  let steady = (time ge $steady_start[$phase]) * (time le $phase_stop[$phase])

  * output and summing nodes outside the rails, over the phase
  let outside = vector(8) * 0
  let outside[0] = vecmax((v(voutp) - high) * window)
  let outside[1] = vecmax(-v(voutp) * window)
  let outside[2] = vecmax((v(voutm) - high) * window)
  let outside[3] = vecmax(-v(voutm) * window)
  let outside[4] = vecmax((v(xdut.sump) - high) * window)
  let outside[5] = vecmax(-v(xdut.sump) * window)
  let outside[6] = vecmax((v(xdut.summ) - high) * window)
  let outside[7] = vecmax(-v(xdut.summ) * window)
  let excess_mv = 1000 * vecmax(outside)
  let {$results}.excess[$phase - 1] = excess_mv

  * output common mode against VCM, over the settled phase
  let drift_mv = 1000 * vecmax(abs((v(voutp) + v(voutm)) / 2 - v(vcm)) * steady)
  let {$results}.drift[$phase - 1] = drift_mv

  * Read every level at the end of its hold, and 10 us before it. The zero
  * level is held too, because an operating point that ngspice found only by
  * its transient fallback can be unsettled at t = 0, and phase 2 starts from
  * the end of phase 1.
  meas tran vin_zero find input at=$zero_end[$phase]
  meas tran vin_neg find input at=$neg_end[$phase]
  meas tran vin_pos find input at=$pos_end[$phase]
  meas tran vout_zero_early find output at=$zero_early[$phase]
  meas tran vout_zero_end find output at=$zero_end[$phase]
  meas tran vout_neg_early find output at=$neg_early[$phase]
  meas tran vout_neg_end find output at=$neg_end[$phase]
  meas tran vout_pos_early find output at=$pos_early[$phase]
  meas tran vout_pos_end find output at=$pos_end[$phase]
  let vin = vector(3) * 0
  let vin[0] = vin_zero
  let vin[1] = vin_neg
  let vin[2] = vin_pos
  let vout = vector(3) * 0
  let vout[0] = vout_zero_end
  let vout[1] = vout_neg_end
  let vout[2] = vout_pos_end

  * Check that the record holds the 0, -11.6 mV and +22.2 mV levels in that
  * order, so a missing level cannot be read twice.
  let swept = (abs(vin[0]) lt 1e-6) * (vin[1] lt 0) * (vin[2] gt 0)
  if swept = 0
    echo "gain_phase{$phase} not printed: the record does not hold the 0, -11.6 mV and +22.2 mV levels in that order"
  end

  * output drift over the last 10 us of each level
  let moved = vector(3) * 0
  let moved[0] = abs(vout_zero_end - vout_zero_early)
  let moved[1] = abs(vout_neg_end - vout_neg_early)
  let moved[2] = abs(vout_pos_end - vout_pos_early)
  let moved_uv = 1e6 * vecmax(moved)
  let {$results}.settle[$phase - 1] = moved_uv
  let settled = moved_uv le 1000
  if settled = 0
    echo "gain_phase{$phase} not printed: the output moved more than 1 mV over the last 10 us of a level"
  end

  * A point outside the rails is the false state of the xhigh_po body, and
  * one with its common mode 100 mV or more from VCM a false solution.
  let guarded = (excess_mv le 300) * (drift_mv lt 100) * vecmin(abs(output) lt 1e300)
  if guarded = 0
    echo "gain_phase{$phase} not printed: an output or summing node is more than 300 mV outside the rails, the output common mode is 100 mV or more from VCM, or an output is not finite"
  end
  let ok = swept * settled * guarded
  let {$results}.phase_ok[$phase - 1] = ok
  if ok
    let vout_zero = vout[0]
    echo "vout_phase{$phase}_zero_v = $&vout_zero"
  end

  * incremental gain of each level against the zero level
  foreach level 1 2
    let slot = 2 * ($phase - 1) + $level - 1
    let step = vout[$level] - vout[0]
    let incremental = step / vin[$level]
    if ok
      let vout_level = vout[$level]
      echo "vout_phase{$phase}_$levels[$level]_v = $&vout_level"
      let {$results}.gain[slot] = incremental
      echo "gain_phase{$phase}_$levels[$level] = $&incremental"
      if incremental gt 0
        let {$results}.gain_ok[slot] = 1
        let incremental_db = db(incremental)
        echo "gain_phase{$phase}_$levels[$level]_db = $&incremental_db"
      else
        echo "gain_phase{$phase}_$levels[$level]_db not printed: the incremental gain is zero or negative"
      end
    end
  end

  * phase lines against their rails, over the settled phase
  let first = 2 - $phase
  let second = $phase - 1
  let ph1 = v(xdut.xota.ph1)
  let ph1b = v(xdut.xota.ph1b)
  let ph2 = v(xdut.xota.ph2)
  let ph2b = v(xdut.xota.ph2b)
  let distance = vector(4) * 0
  let distance[0] = vecmax(abs(ph1 - high * first) * steady)
  let distance[1] = vecmax(abs(ph1b - high * second) * steady)
  let distance[2] = vecmax(abs(ph2 - high * second) * steady)
  let distance[3] = vecmax(abs(ph2b - high * first) * steady)
  let {$results}.rail[$phase - 1] = 1000 * vecmax(distance)
  let {$results}.rail_ok[$phase - 1] = vecmin(distance lt 1e300)
  meas tran ph1_zero find ph1 at=$zero_end[$phase]
  meas tran ph1b_zero find ph1b at=$zero_end[$phase]
  meas tran ph2_zero find ph2 at=$zero_end[$phase]
  meas tran ph2b_zero find ph2b at=$zero_end[$phase]
  echo "ph1_phase{$phase}_v = $&ph1_zero"
  echo "ph1b_phase{$phase}_v = $&ph1b_zero"
  echo "ph2_phase{$phase}_v = $&ph2_zero"
  echo "ph2b_phase{$phase}_v = $&ph2b_zero"
end

* larger of the two phases
setplot $results
let drift_max = vecmax(drift)
let excess_max = vecmax(excess)
echo "out_cm_mv = $&drift_max"
echo "rail_excess_mv = $&excess_max"
let settle_max = vecmax(settle)
echo "settle_uv = $&settle_max"
if vecmin(rail_ok) = 1
  let rail_max = vecmax(rail)
  echo "phase_rail_mv = $&rail_max"
else
  echo "phase_rail_mv not printed: a phase line is not finite"
end

* worst incremental gain, the one farthest from 40 dB
* A static phase with positive feedback sits at its unstable equilibrium,
* where the gain magnitude still reads 40 dB, so the sign decides.
if vecmin(phase_ok) = 0
  echo "fullscale_db not printed: a phase is refused, see its gain line"
else
  if vecmin(gain_ok) = 0
    echo "fullscale_db not printed: an incremental gain is zero or negative, so a phase has lost its negative feedback"
  else
    let gain_db = db(gain)
    let deviation = abs(gain_db - 40)
    let rank = vector(4) + 4 * (deviation lt vecmax(deviation))
    let worst = vecmin(rank)
    let fullscale = gain_db[worst]
    echo "fullscale_db = $&fullscale"
  end
end
rusage time
.endc
.end
