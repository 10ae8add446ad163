* chopamp_ota loop gains in unity feedback, both static phases
* Loop gains follow the two-run double injection of Middlebrook and Tian
* ("Loop Gain Simulation", F. Wiedmann; "Striving for Small-Signal
* Stability", M. Tian et al.). Each probe is a 0 V source with a current
* source on its x side, where the loop signal enters. For a unit injection,
* Vx is the x-side voltage of the voltage run and Iy the probe current of the
* current run. Then T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = (1 - Vx) / Vx
* and Ti = Iy / (1 - Iy), is written as T = (Iy - Vx) / (Vx - Iy + 1), which
* stays finite for an ideal high-impedance x side (Iy = 1). A loop probed in
* two wires gets half of the unit injection in each, signed by its weight.

Xdut INP INM OUTP OUTM SENSEP SENSEN CM1OUT CM1IN VDD 0 VCM IBIAS CLK HOLD PHASE chopamp_ota

* supply and bias
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* loads
CLP OUTP 0 10p
CLM OUTM 0 10p

* differential probes, OUTP to INM and OUTM to INP
VFBP INM OUTP DC 0 AC 0
VFBM INP OUTM DC 0 AC 0
IFBP 0 INM DC 0 AC 0
IFBM 0 INP DC 0 AC 0

* common-mode probes in the sense wires
VSNP SENSEP OUTP DC 0 AC 0
VSNM SENSEN OUTM DC 0 AC 0
ISNP 0 SENSEP DC 0 AC 0
ISNM 0 SENSEN DC 0 AC 0

* stage-1 CMFB probe
VCM1 CM1IN CM1OUT DC 0 AC 0
ICM1 0 CM1IN DC 0 AC 0

* divider held, PHASE at 0 V until the gain of EPHASE is set to 1
VCLK CLK 0 0
VHOLD HOLD 0 {vdd}
EPHASE PHASE 0 VDD 0 0

* Start the inner nets at the solution of the run's corner if it is cold, else
* at the tt solution (doc/operating_point.md), and the outputs and summing nodes
* at VCM. From zero, the Newton steps can overshoot until an xhigh_po unit's
* voltage-dependent body overflows, or turns negative and holds a false
* solution with nodes outside the rails.
.include $ROOT/build/nodeset/chopamp_ota.ns
.nodeset v(OUTP)={vdd/2} v(OUTM)={vdd/2} v(INP)={vdd/2} v(INM)={vdd/2}

.control
* results of both phases, slot 2 * (loop - 1) + (phase - 1)
setplot new
set results = $curplot
set figures = ( pm_deg pm_cm_deg pm_cm1_deg )
let a0 = vector(2) * 0
let a0_ok = vector(2) * 0
let crossing = vector(6) * 0
let margin = vector(6) * 0
let found = vector(6) * 0
let rail = vector(2) * 0
let rail_ok = vector(2) * 0
let beyond = vector(2) * 0
let inside = vector(2) * 0

foreach phase 1 2
  * select the phase
  if $phase = 2
    alter ephase gain = 1
  end

  * outputs and summing nodes against the rails
  op
  let high = v(vdd)
  let out_p = v(outp)
  let out_m = v(outm)
  let sum_p = v(inp)
  let sum_m = v(inm)
  let levels = vector(4) * 0
  let levels[0] = out_p
  let levels[1] = out_m
  let levels[2] = sum_p
  let levels[3] = sum_m
  let excess = (abs(levels) + abs(levels - high) - high) / 2
  let {$results}.beyond[$phase - 1] = 1000 * vecmax(excess)
  let {$results}.inside[$phase - 1] = vecmin(excess le 0.3)
  echo "outp_phase{$phase}_v = $&out_p"
  echo "outm_phase{$phase}_v = $&out_m"
  echo "inp_phase{$phase}_v = $&sum_p"
  echo "inm_phase{$phase}_v = $&sum_m"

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

  * differential loop, voltage injection
  alter vfbp acmag = 0.5
  alter vfbm acmag = -0.5
  ac dec 50 0.1 1g
  set injected = $curplot
  alter vfbp acmag = 0
  alter vfbm acmag = 0

  * differential loop, current injection
  alter ifbp acmag = 0.5
  alter ifbm acmag = -0.5
  ac dec 50 0.1 1g
  alter ifbp acmag = 0
  alter ifbm acmag = 0
  let vx = {$injected}.v(inm) - {$injected}.v(inp)
  let iy = i(vfbp) - i(vfbm)
  let t = (iy - vx) / (vx - iy + 1)
  set differential = $curplot

  * common-mode loop, voltage injection
  alter vsnp acmag = 0.5
  alter vsnm acmag = 0.5
  ac dec 50 0.1 1g
  set injected = $curplot
  alter vsnp acmag = 0
  alter vsnm acmag = 0

  * common-mode loop, current injection
  alter isnp acmag = 0.5
  alter isnm acmag = 0.5
  ac dec 50 0.1 1g
  alter isnp acmag = 0
  alter isnm acmag = 0
  let vx = {$injected}.v(sensep) + {$injected}.v(sensen)
  let iy = i(vsnp) + i(vsnm)
  let t = (iy - vx) / (vx - iy + 1)
  set common = $curplot

  * stage-1 CMFB loop, voltage injection
  alter vcm1 acmag = 1
  ac dec 50 0.1 1g
  set injected = $curplot
  alter vcm1 acmag = 0

  * stage-1 CMFB loop, current injection
  alter icm1 acmag = 1
  ac dec 50 0.1 1g
  alter icm1 acmag = 0
  let vx = {$injected}.v(cm1in)
  let iy = i(vcm1)
  let t = (iy - vx) / (vx - iy + 1)
  set stage1 = $curplot

  * gain at 1 Hz, point 50 of the grid
  setplot $differential
  * A low-frequency doublet under mismatch can turn the phase past -90 deg at
  * 1 Hz, so the sign is judged by the phase window and not by the real part.
  let lag = 180 / pi * cph(t)
  let a0_ok = vecmin(mag(t) lt 1e300) * vecmin(mag(t) gt 0) * (lag[50] gt -175) * (lag[50] lt 45)
  let {$results}.a0_ok[$phase - 1] = a0_ok
  if a0_ok
    let {$results}.a0[$phase - 1] = db(t[50])
  end

  * first 0 dB crossing of each loop, interpolated in log frequency
  set loop_plots = ( $differential $common $stage1 )
  foreach loop 1 2 3
    setplot $loop_plots[$loop]
    let slot = 2 * ($loop - 1) + $phase - 1
    let finite = vecmin(mag(t) lt 1e300) * vecmin(mag(t) gt 0)
    let ok = 0
    if finite = 0
      echo "$figures[$loop] not printed: phase $phase, the loop gain is not finite"
    else
      let mag_db = db(t)
      let phase_deg = 180 / pi * cph(t)
      let freq = real(frequency)
      let last = length(t) - 1
      let above = mag_db ge 0
      let edge = above[0, last - 1] * (1 - above[1, last])
      let rank = vector(last) + (last + 1) * (1 - edge)
      let k = vecmin(rank)
      let upright = (phase_deg[0] gt -175) * (phase_deg[0] lt 45)
      let ok = upright * above[0] * (k lt last)
      if ok
        let r = mag_db[k] / (mag_db[k] - mag_db[k + 1])
        let {$results}.crossing[slot] = exp(ln(freq[k]) + r * ln(freq[k + 1] / freq[k]))
        let {$results}.margin[slot] = 180 + phase_deg[k] + r * (phase_deg[k + 1] - phase_deg[k])
      else
        * reason for a missing crossing
        if upright = 0
          echo "$figures[$loop] not printed: phase $phase, the loop gain at 0.1 Hz lags by 175 deg or more or leads by 45 deg or more, so its sign is wrong"
        else
          if above[0] = 0
            echo "$figures[$loop] not printed: phase $phase, the loop gain is below 0 dB at 0.1 Hz"
          else
            echo "$figures[$loop] not printed: phase $phase, no 0 dB crossing below 1 GHz"
          end
        end
      end
    end
    let {$results}.found[slot] = ok
  end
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
if true_point = 0
  foreach name a0_db ugf_hz pm_deg pm_cm_deg pm_cm1_deg phase_rail_mv
    echo "$name not printed: an output or summing node is more than 0.3 V outside the rails"
  end
else
  * worse of the two phases
  if vecmin(a0_ok) = 1
    let a0_min = vecmin(a0)
    echo "a0_db = $&a0_min"
  else
    echo "a0_db not printed: the differential loop gain at 1 Hz is not finite with the right sign in both phases"
  end
  if found[0] * found[1] = 1
    let ugf_min = vecmin(crossing[0, 1])
    echo "ugf_hz = $&ugf_min"
  else
    echo "ugf_hz not printed: no differential crossing in both phases"
  end
  foreach loop 1 2 3
    let slot = 2 * ($loop - 1)
    if found[slot] * found[slot + 1] = 1
      let margin_min = vecmin(margin[slot, slot + 1])
      echo "$figures[$loop] = $&margin_min"
    else
      echo "$figures[$loop] not printed: no crossing in both phases"
    end
  end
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
