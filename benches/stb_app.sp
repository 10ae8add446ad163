* chopamp_ota loop gain at gain 100 with chopamp_rfb, both static phases
* The differential loop is probed in the two output wires between the opamp
* and the network, with the loop gain formed as in benches/stb.sp.

Xdut INP INM OUTP OUTM OUTP OUTM CM1 CM1 VDD 0 VCM IBIAS CLK HOLD PHASE chopamp_ota
Xrfb VINP VINM INP INM NETP NETM 0 chopamp_rfb

* supply and bias
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* inputs at VCM
VINP VINP VCM 0
VINM VINM VCM 0

* loads on the opamp side
CLP OUTP 0 10p
CLM OUTM 0 10p

* differential probes, opamp outputs to the network
VOUTP NETP OUTP DC 0 AC 0
VOUTM NETM OUTM DC 0 AC 0
IOUTP 0 NETP DC 0 AC 0
IOUTM 0 NETM DC 0 AC 0

* divider held, PHASE at 0 V until the gain of EPHASE is set to 1
VCLK CLK 0 0
VHOLD HOLD 0 {vdd}
EPHASE PHASE 0 VDD 0 0

* Start from the opamp's outputs and inputs at VCM and clamp them to the rails
* while the operating point is found. From zero, Newton steps carry these
* nodes far outside the supply, and the voltage-dependent bodies of the
* xhigh_po units in the network then turn singular or converge to a false
* solution. At the true operating point the diodes are reverse biased and
* carry femtoamperes. The inner nets of the opamp start at the solution of the
* run's corner if it is cold, else at the tt solution (doc/operating_point.md).
.include $ROOT/build/nodeset/chopamp_ota.ns
.nodeset v(OUTP)={vdd/2} v(OUTM)={vdd/2} v(INP)={vdd/2} v(INM)={vdd/2}

* Tie every node to ground through 1 TOhm. Nodes of the extracted network
* that only dummy units touch leave the matrix singular, and at sf_cold the
* phase-2 solution then fell through gmin stepping to a false point with no
* loop gain. 1 TOhm is four decades above the stage-1 output resistance.
.option rshunt=1e12

* Allow 1000 Newton iterations before gmin stepping. From the tt start point
* Newton can need more than 500 at ff_cold, and gmin stepping or the transient
* operating point that follows takes many times as long.
.option itl1=1000
.model clamp d is=1e-15 n=1
DCLAMP1 OUTP VDD clamp
DCLAMP2 0 OUTP clamp
DCLAMP3 OUTM VDD clamp
DCLAMP4 0 OUTM clamp
DCLAMP5 INP VDD clamp
DCLAMP6 0 INP clamp
DCLAMP7 INM VDD clamp
DCLAMP8 0 INM clamp

.control
* results of both phases
setplot new
set results = $curplot
let crossing = vector(2) * 0
let margin = vector(2) * 0
let found = vector(2) * 0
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
  alter voutp acmag = 0.5
  alter voutm acmag = -0.5
  ac dec 50 0.1 1g
  set injected = $curplot
  alter voutp acmag = 0
  alter voutm acmag = 0

  * differential loop, current injection
  alter ioutp acmag = 0.5
  alter ioutm acmag = -0.5
  ac dec 50 0.1 1g
  alter ioutp acmag = 0
  alter ioutm acmag = 0
  let vx = {$injected}.v(netp) - {$injected}.v(netm)
  let iy = i(voutp) - i(voutm)
  let t = (iy - vx) / (vx - iy + 1)

  * first 0 dB crossing, interpolated in log frequency
  let finite = vecmin(mag(t) lt 1e300) * vecmin(mag(t) gt 0)
  let ok = 0
  if finite = 0
    echo "pm_deg not printed: phase $phase, the loop gain is not finite"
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
      let {$results}.crossing[$phase - 1] = exp(ln(freq[k]) + r * ln(freq[k + 1] / freq[k]))
      let {$results}.margin[$phase - 1] = 180 + phase_deg[k] + r * (phase_deg[k + 1] - phase_deg[k])
    else
      * reason for a missing crossing
      if upright = 0
        echo "pm_deg not printed: phase $phase, the loop gain at 0.1 Hz lags by 175 deg or more or leads by 45 deg or more, so its sign is wrong"
      else
        if above[0] = 0
          echo "pm_deg not printed: phase $phase, the loop gain is below 0 dB at 0.1 Hz"
        else
          echo "pm_deg not printed: phase $phase, no 0 dB crossing below 1 GHz"
        end
      end
    end
  end
  let {$results}.found[$phase - 1] = ok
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
  foreach name pm_deg ugf_hz phase_rail_mv
    echo "$name not printed: an output or summing node is more than 0.3 V outside the rails"
  end
else
  * worse of the two phases
  if found[0] * found[1] = 1
    let margin_min = vecmin(margin)
    let ugf_min = vecmin(crossing)
    echo "pm_deg = $&margin_min"
    echo "ugf_hz = $&ugf_min"
  else
    echo "pm_deg not printed: no crossing in both phases"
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
