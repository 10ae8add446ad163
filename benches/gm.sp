* chopamp_ota unit transconductances in unity feedback, both static phases
* Each figure is the gm of the first instance of a device, so the parallel
* count from the sizing gives the side total. Devices are renumbered by
* extraction, so this deck runs only on the schematic.

Xdut OUTM OUTP OUTP OUTM OUTP OUTM CM1 CM1 VDD 0 VCM IBIAS CLK HOLD PHASE chopamp_ota

* supply and bias
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* loads
CLP OUTP 0 10p
CLM OUTM 0 10p

* divider held, PHASE at 0 V until the gain of EPHASE is set to 1
VCLK CLK 0 0
VHOLD HOLD 0 {vdd}
EPHASE PHASE 0 VDD 0 0

* Start the inner nets at the solution of the run's corner if it is cold, else
* at the tt solution (doc/operating_point.md), and the outputs, which are also
* the summing nodes, at VCM. From zero, the Newton steps can overshoot until
* an xhigh_po unit's voltage-dependent body overflows, or turns negative and
* holds a false solution with nodes outside the rails.
.include $ROOT/build/nodeset/chopamp_ota.ns
.nodeset v(OUTP)={vdd/2} v(OUTM)={vdd/2}

.control
* results of both phases
setplot new
set results = $curplot
let drift = vector(2) * 0
let rail = vector(2) * 0
let rail_ok = vector(2) * 0
let beyond = vector(2) * 0
let inside = vector(2) * 0
let gm_pair = vector(2) * 0
let id_pair = vector(2) * 0
let vds_pair = vector(2) * 0
let vsb_pair = vector(2) * 0
let gm_pair2 = vector(2) * 0
let gm_out_p = vector(2) * 0
let gm_out_n = vector(2) * 0

foreach phase 1 2
  * select the phase
  if $phase = 2
    alter ephase gain = 1
  end

  * operating point
  op
  let high = v(vdd)
  let drift_mv = 1000 * abs((v(outp) + v(outm)) / 2 - v(vcm))
  let {$results}.drift[$phase - 1] = drift_mv

  * outputs against the rails
  let out_p = v(outp)
  let out_m = v(outm)
  let levels = vector(2) * 0
  let levels[0] = out_p
  let levels[1] = out_m
  let excess = (abs(levels) + abs(levels - high) - high) / 2
  let {$results}.beyond[$phase - 1] = 1000 * vecmax(excess)
  let {$results}.inside[$phase - 1] = vecmin(excess le 0.3)
  echo "outp_phase{$phase}_v = $&out_p"
  echo "outm_phase{$phase}_v = $&out_m"

  * unit values, pfet in n convention
  let {$results}.gm_pair[$phase - 1] = 1e6 * @m.xdut.xm1a_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
  let {$results}.id_pair[$phase - 1] = 1e6 * @m.xdut.xm1a_1.msky130_fd_pr__nfet_g5v0d10v5[id]
  let {$results}.vds_pair[$phase - 1] = v(xdut.d1a) - v(xdut.t1)
  let {$results}.vsb_pair[$phase - 1] = v(xdut.t1)
  let {$results}.gm_pair2[$phase - 1] = 1e6 * @m.xdut.xm5p_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
  let {$results}.gm_out_p[$phase - 1] = 1e6 * @m.xdut.xm9p_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
  let {$results}.gm_out_n[$phase - 1] = 1e6 * @m.xdut.xm10p_1.msky130_fd_pr__nfet_g5v0d10v5[gm]

  * phase lines against their rails
  let first = 2 - $phase
  let second = $phase - 1
  let ph1 = v(xdut.ph1)
  let ph1b = v(xdut.ph1b)
  let ph2 = v(xdut.ph2)
  let ph2b = v(xdut.ph2b)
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
    echo "run refused: phase $phase has an output $&worst mV outside the rails, more than 300 mV"
  end
end

* unit values of each phase
* A point with the output common mode 100 mV or more from VCM is a false
* solution, so its values are not printed.
foreach phase 1 2
  if true_point = 0
    echo "gm values not printed: phase $phase, an output is more than 0.3 V outside the rails"
  else
    if drift[$phase - 1] lt 100
      let slot = $phase - 1
      let value = gm_pair[slot]
      echo "gm_pair_unit_phase{$phase}_us = $&value"
      let value = id_pair[slot]
      echo "id_pair_unit_phase{$phase}_ua = $&value"
      let value = vds_pair[slot]
      echo "vds_pair_phase{$phase}_v = $&value"
      let value = vsb_pair[slot]
      echo "vsb_pair_phase{$phase}_v = $&value"
      let value = gm_pair2[slot]
      echo "gm_pair2_unit_phase{$phase}_us = $&value"
      let value = gm_out_p[slot]
      echo "gm_out_p_unit_phase{$phase}_us = $&value"
      let value = gm_out_n[slot]
      echo "gm_out_n_unit_phase{$phase}_us = $&value"
    else
      echo "gm values not printed: phase $phase, the output common mode is 100 mV or more from VCM"
    end
  end
end

* larger of the two phases
let drift_max = vecmax(drift)
echo "out_cm_mv = $&drift_max"
if true_point = 0
  echo "phase_rail_mv not printed: an output is more than 0.3 V outside the rails"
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
