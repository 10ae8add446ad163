* chopamp operating point, both static phases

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
let idd = vector(2) * 0
let drift = vector(2) * 0
let rail = vector(2) * 0
let rail_ok = vector(2) * 0
let beyond = vector(2) * 0
let inside = vector(2) * 0

foreach phase 1 2
  * select the phase
  if $phase = 2
    alter ephase gain = 1
  end

  * operating point
  op
  let high = v(vdd)
  let {$results}.idd[$phase - 1] = -1e6 * i(vdd)
  let {$results}.drift[$phase - 1] = 1000 * abs((v(voutp) + v(voutm)) / 2 - v(vcm))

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

* larger of the two phases, from operating points with the output common mode
* held at VCM; a point that misses it is a false solution or a dead loop
let drift_max = vecmax(drift)
echo "out_cm_mv = $&drift_max"
if true_point = 0
  echo "idd_ua not printed: an output or summing node is more than 0.3 V outside the rails"
else
  if vecmin(idd lt 1e300) * vecmin(idd gt 0) * (drift_max lt 100) = 1
    let idd_max = vecmax(idd)
    echo "idd_ua = $&idd_max"
  else
    echo "idd_ua not printed: the supply current is not finite and positive, or the output common mode is 100 mV or more from VCM"
  end
end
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
