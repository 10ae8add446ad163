* chopamp input offset without chopping, both static phases
* The input-referred offset of each phase is the differential output over
* the noise gain 1 + R2/R1 = 101.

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

* divider held, PHASE at 0 V until the gain of EPHASE is set to 1
VCLK CLK 0 0
VHOLD HOLD 0 {vdd}
EPHASE PHASE 0 VDD 0 0

* Start the inner nets at the tt solution, and the outputs and summing nodes
* at VCM. From zero, the Newton steps can overshoot until an xhigh_po unit's
* voltage-dependent body overflows, or turns negative and holds a false
* solution with nodes outside the rails.
.include $ROOT/build/nodeset/chopamp.ns
.nodeset v(VOUTP)={vdd/2} v(VOUTM)={vdd/2} v(xdut.SUMP)={vdd/2} v(xdut.SUMM)={vdd/2}

.control
* results of both phases
setplot new
set results = $curplot
let drift = vector(2) * 0
let rail = vector(2) * 0
let rail_ok = vector(2) * 0
let beyond = vector(2) * 0
let inside = vector(2) * 0
let vos = vector(2) * 0

foreach phase 1 2
  * select the phase
  if $phase = 2
    alter ephase gain = 1
  end

  * operating point
  op
  let high = v(vdd)
  let drift_mv = 1000 * abs((v(voutp) + v(voutm)) / 2 - v(vcm))
  let {$results}.drift[$phase - 1] = drift_mv
  let {$results}.vos[$phase - 1] = 1e6 * (v(voutp) - v(voutm)) / 101

  * outputs and summing nodes against the rails
  let out_p = v(voutp)
  let out_m = v(voutm)
  let sum_p = v(xdut.sump)
  let sum_m = v(xdut.summ)
  let levels = vector(4) * 0
  let levels[0] = out_p
  let levels[1] = out_m
  let levels[2] = sum_p
  let levels[3] = sum_m
  let excess = (abs(levels) + abs(levels - high) - high) / 2
  let {$results}.beyond[$phase - 1] = 1000 * vecmax(excess)
  let {$results}.inside[$phase - 1] = vecmin(excess le 0.3)
  echo "voutp_phase{$phase}_v = $&out_p"
  echo "voutm_phase{$phase}_v = $&out_m"
  echo "sump_phase{$phase}_v = $&sum_p"
  echo "summ_phase{$phase}_v = $&sum_m"

  * phase lines against their rails
  let first = 2 - $phase
  let second = $phase - 1
  let ph1 = v(xdut.xota.ph1)
  let ph1b = v(xdut.xota.ph1b)
  let ph2 = v(xdut.xota.ph2)
  let ph2b = v(xdut.xota.ph2b)
  let distance = vector(4) * 0
  let distance[0] = abs(ph1 - high * first)
  let distance[1] = abs(ph1b - high * second)
  let distance[2] = abs(ph2 - high * second)
  let distance[3] = abs(ph2b - high * first)
  let {$results}.rail[$phase - 1] = 1000 * vecmax(distance)
  let {$results}.rail_ok[$phase - 1] = vecmin(distance lt 1e300)
  echo "ph1_phase{$phase}_v = $&ph1"
  echo "ph1b_phase{$phase}_v = $&ph1b"
  echo "ph2_phase{$phase}_v = $&ph2"
  echo "ph2b_phase{$phase}_v = $&ph2b"
end

* refuse a false solution
setplot $results
let true_point = vecmin(inside)
foreach phase 1 2
  if inside[$phase - 1] = 0
    let worst = beyond[$phase - 1]
    echo "run refused: phase $phase has an output or summing node $&worst mV outside the rails, more than 300 mV"
  end
end

* offset referred to the input
* A point with the output common mode 100 mV or more from VCM is a false
* solution, so its offset is not printed.
foreach phase 1 2
  let value = vos[$phase - 1]
  if true_point = 0
    echo "vos_ph{$phase}_uv not printed: an output or summing node is more than 0.3 V outside the rails"
  else
    if (drift[$phase - 1] lt 100) * (abs(value) lt 1e300) = 1
      echo "vos_ph{$phase}_uv = $&value"
    else
      echo "vos_ph{$phase}_uv not printed: the output common mode is 100 mV or more from VCM, or the outputs are not finite"
    end
  end
end

* larger of the two phases
let drift_max = vecmax(drift)
echo "out_cm_mv = $&drift_max"
if true_point = 0
  echo "phase_rail_mv not printed: an output or summing node is more than 0.3 V outside the rails"
else
  if vecmin(rail_ok) = 1
    let rail_max = vecmax(rail)
    echo "phase_rail_mv = $&rail_max"
  else
    echo "phase_rail_mv not printed: a phase line is not finite"
  end
end

* run time
rusage time
.endc
.end
