* chopamp full-scale incremental gain, both static phases

Xdut VINP VINM VOUTP VOUTM VDD 0 VCM IBIAS CLK HOLD PHASE chopamp

* supply and bias, IBIAS drawn from the VDD node
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* input levels of the sweep, at steps 0, 1 and 2 of VSTEP
.param level_neg=-11.6m
.param level_pos=22.2m
VSTEP STEP 0 0
BIN VIN 0 V = pwl(v(STEP), 0, 0, 1, {level_neg}, 2, {level_pos})

* differential input about VCM
EINP VINP VCM VIN 0 0.5
EINM VINM VCM VIN 0 -0.5

* loads
CLP VOUTP 0 10p
CLM VOUTM 0 10p

* divider held, PHASE at 0 V until the gain of EPHASE is set to 1
VCLK CLK 0 0
VHOLD HOLD 0 {vdd}
EPHASE PHASE 0 VDD 0 0

* Start the first point of each sweep with the inner nets at the ss_cold
* solution, where the row runs, and the outputs and summing nodes at VCM. From
* zero, Newton steps can carry an xhigh_po unit into the false state of its
* voltage-dependent body, with negative resistance. The tt start took twice as
* long at ss_cold.
.include $ROOT/build/nodeset/chopamp_ss_cold.ns
.nodeset v(VOUTP)={vdd/2} v(VOUTM)={vdd/2} v(xdut.SUMP)={vdd/2} v(xdut.SUMM)={vdd/2}

* At ss_cold with mismatch every level falls back to gmin stepping, so Newton
* is skipped there. Over the 30 samples this took 18 thread minutes against 30
* without it, and lost one sample to the false state (sample 14, phase 2)
* where plain gmin stepping lost three and source stepping four to an
* overflow of the xhigh_po body expression, which ngspice reports as an error.
.option noopiter itl2=20

.control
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

foreach phase 1 2
  * select the phase
  if $phase = 2
    alter ephase gain = 1
  end

  * input at 0, then at each level from the last solution
  dc vstep 0 2 1

  * output and summing nodes outside the rails, at every level
  let high = v(vdd)[0]
  let outside = vector(8) * 0
  let outside[0] = vecmax(v(voutp)) - high
  let outside[1] = -vecmin(v(voutp))
  let outside[2] = vecmax(v(voutm)) - high
  let outside[3] = -vecmin(v(voutm))
  let outside[4] = vecmax(v(xdut.sump)) - high
  let outside[5] = -vecmin(v(xdut.sump))
  let outside[6] = vecmax(v(xdut.summ)) - high
  let outside[7] = -vecmin(v(xdut.summ))
  let excess_mv = 1000 * vecmax(outside)
  let {$results}.excess[$phase - 1] = excess_mv

  * output common mode against VCM, at every level
  let drift_mv = 1000 * vecmax(abs((v(voutp) + v(voutm)) / 2 - v(vcm)))
  let {$results}.drift[$phase - 1] = drift_mv

  * Check that the sweep holds the 0, -11.6 mV and +22.2 mV levels in that
  * order. ngspice reads an index past the end as the last point, with a
  * warning only, so a short sweep would repeat a level.
  let vin = v(vinp) - v(vinm)
  let swept = length(vin) eq 3
  if swept
    let swept = (abs(vin[0]) lt 1e-6) * (vin[1] lt 0) * (vin[2] gt 0)
  end
  if swept = 0
    echo "gain_phase{$phase} not printed: the sweep does not hold the 0, -11.6 mV and +22.2 mV levels in that order"
  end

  * A point outside the rails is the false state of the xhigh_po body, and
  * one with its common mode 100 mV or more from VCM a false solution.
  let vout = v(voutp) - v(voutm)
  let guarded = (excess_mv le 300) * (drift_mv lt 100) * vecmin(abs(vout) lt 1e300)
  if guarded = 0
    echo "gain_phase{$phase} not printed: an output or summing node is more than 300 mV outside the rails, the output common mode is 100 mV or more from VCM, or an output is not finite"
  end
  let ok = swept * guarded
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

  * phase lines against their rails, at every level
  let first = 2 - $phase
  let second = $phase - 1
  let ph1 = v(xdut.xota.ph1)
  let ph1b = v(xdut.xota.ph1b)
  let ph2 = v(xdut.xota.ph2)
  let ph2b = v(xdut.xota.ph2b)
  let distance = vector(4) * 0
  let distance[0] = vecmax(abs(ph1 - high * first))
  let distance[1] = vecmax(abs(ph1b - high * second))
  let distance[2] = vecmax(abs(ph2 - high * second))
  let distance[3] = vecmax(abs(ph2b - high * first))
  let {$results}.rail[$phase - 1] = 1000 * vecmax(distance)
  let {$results}.rail_ok[$phase - 1] = vecmin(distance lt 1e300)
  let ph1_zero = ph1[0]
  let ph1b_zero = ph1b[0]
  let ph2_zero = ph2[0]
  let ph2b_zero = ph2b[0]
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
