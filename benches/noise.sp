* chopamp input noise, both static phases
* ngspice lists only the head resistors of an xhigh_po unit as noise sources,
* so the body noise of the feedback network is added to the .noise density:
* 2 x 4kT R1 (1 + R1/R2), with R1 and R2 measured in the same phase. A unit
* of R2 reaches the input with the weight (R1/R2)^2, so R2 adds only R1/R2 of
* the power of R1.

Xdut VINP VINM VOUTP VOUTM VDD 0 VCM IBIAS CLK HOLD PHASE chopamp

* supply and bias, IBIAS drawn from the VDD node
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
IBIAS VDD IBIAS 10u

* differential input about VCM, the noise input
VIND VIN 0 DC 0 AC 1
EINP VINP VCM VIN 0 0.5
EINM VINM VCM VIN 0 -0.5

* loads
CLP VOUTP 0 10p
CLM VOUTM 0 10p

* divider held, PHASE at 0 V until the gain of EPHASE is set to 1
VCLK CLK 0 0
VHOLD HOLD 0 {vdd}
EPHASE PHASE 0 VDD 0 0

* run temperature in degrees C, for 4kT
BTEMP TEMP 0 V = temper

* Start the inner nets at the tt solution, and the outputs and summing nodes
* at VCM. From zero, Newton steps can carry an xhigh_po unit into the false
* state of its voltage-dependent body, with negative resistance.
.include $ROOT/build/nodeset/chopamp.ns
.nodeset v(VOUTP)={vdd/2} v(VOUTM)={vdd/2} v(xdut.SUMP)={vdd/2} v(xdut.SUMM)={vdd/2}

.control
* results of both phases
setplot new
set results = $curplot
let phase_ok = vector(2) * 0
let drift = vector(2) * 0
let excess = vector(2) * 0
let rail = vector(2) * 0
let rail_ok = vector(2) * 0
let r1 = vector(2) * 0
let r2 = vector(2) * 0
let added = vector(2) * 0
let sim_40k = vector(2) * 0
let sim_1k = vector(2) * 0
let total_40k = vector(2) * 0
let total_1k = vector(2) * 0
let temp_c = 0
let boltzmann = 1.380649e-23

foreach phase 1 2
  * select the phase
  if $phase = 2
    alter ephase gain = 1
  end

  * operating point
  op
  let high = v(vdd)
  let {$results}.temp_c = v(temp)

  * output and summing nodes outside the rails
  let outside = vector(8) * 0
  let outside[0] = v(voutp) - high
  let outside[1] = -v(voutp)
  let outside[2] = v(voutm) - high
  let outside[3] = -v(voutm)
  let outside[4] = v(xdut.sump) - high
  let outside[5] = -v(xdut.sump)
  let outside[6] = v(xdut.summ) - high
  let outside[7] = -v(xdut.summ)
  let excess_mv = 1000 * vecmax(outside)
  let {$results}.excess[$phase - 1] = excess_mv

  * output common mode against VCM
  let drift_mv = 1000 * abs((v(voutp) + v(voutm)) / 2 - v(vcm))
  let {$results}.drift[$phase - 1] = drift_mv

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

  * A point outside the rails is the false state of the xhigh_po body, and
  * one with its common mode 100 mV or more from VCM a false solution.
  let {$results}.phase_ok[$phase - 1] = (excess_mv le 300) * (drift_mv lt 100)
  setplot $results
  if phase_ok[$phase - 1] = 0
    let excess_mv = excess[$phase - 1]
    let drift_mv = drift[$phase - 1]
    echo "vn_phase{$phase} not printed: a node is $&excess_mv mV outside the rails (limit 300 mV) or the output common mode is $&drift_mv mV from VCM (limit 100 mV)"
  end

  * feedback resistances at 1 Hz, from the current of each input leg
  * The opamp inputs draw no current, so R1 and R2 of a leg carry the same.
  if phase_ok[$phase - 1]
    ac lin 1 1 1
    let leg_p = -i(einp)
    let leg_m = -i(einm)
    let r1_p = real((v(vinp) - v(xdut.sump)) / leg_p)
    let r1_m = real((v(vinm) - v(xdut.summ)) / leg_m)
    let r2_p = real((v(xdut.sump) - v(voutm)) / leg_p)
    let r2_m = real((v(xdut.summ) - v(voutp)) / leg_m)
    let r1_phase = (r1_p + r1_m) / 2
    let r2_phase = (r2_p + r2_m) / 2
    let {$results}.r1[$phase - 1] = r1_phase
    let {$results}.r2[$phase - 1] = r2_phase
    let {$results}.phase_ok[$phase - 1] = (r1_phase gt 0) * (r1_phase lt 1e300) * (r2_phase gt 0) * (r2_phase lt 1e300)
    setplot $results
    if phase_ok[$phase - 1] = 0
      let r1_phase = r1[$phase - 1]
      let r2_phase = r2[$phase - 1]
      echo "vn_phase{$phase} not printed: R1 reads $&r1_phase Ohm and R2 $&r2_phase Ohm, which is not finite and positive"
    end
  end

  * input-referred density, grid points at 1 kHz and 40 kHz
  if phase_ok[$phase - 1]
    noise v(voutp, voutm) vind lin 40 1k 40k
    setplot previous
    let freq = real(frequency)
    let count = length(freq)
    let rank_1k = vector(count) + count * (abs(freq - 1e3) gt 1e-3)
    let rank_40k = vector(count) + count * (abs(freq - 40e3) gt 1e-3)
    let k_1k = vecmin(rank_1k)
    let k_40k = vecmin(rank_40k)
    let found = (k_1k lt count) * (k_40k lt count)
    let {$results}.phase_ok[$phase - 1] = found
    if found = 0
      echo "vn_phase{$phase} not printed: the noise grid has no point at 1 kHz or at 40 kHz"
    else
      * A fully-on nfet_g5v0d10v5 switch can read NaN or negative thermal noise.
      let density_1k = inoise_spectrum[k_1k]
      let density_40k = inoise_spectrum[k_40k]
      let finite = (density_1k gt 0) * (density_1k lt 1e300) * (density_40k gt 0) * (density_40k lt 1e300)
      let {$results}.phase_ok[$phase - 1] = finite
      let {$results}.sim_1k[$phase - 1] = 1e9 * density_1k
      let {$results}.sim_40k[$phase - 1] = 1e9 * density_40k
      if finite = 0
        echo "vn_phase{$phase} not printed: the .noise density reads $&density_1k V/rtHz at 1 kHz and $&density_40k V/rtHz at 40 kHz, which is NaN, zero, negative or not finite (fully-on switch hazard)"
      end
    end
    setplot $results
  end

  * body noise of both legs, added in power
  if phase_ok[$phase - 1]
    let kelvin = temp_c + 273.15
    let r1_phase = r1[$phase - 1]
    let r2_phase = r2[$phase - 1]
    let added_nv = 1e9 * sqrt(2 * 4 * boltzmann * kelvin * r1_phase * (1 + r1_phase / r2_phase))
    let sim_1k_nv = sim_1k[$phase - 1]
    let sim_40k_nv = sim_40k[$phase - 1]
    let total_1k_nv = sqrt(sim_1k_nv ^ 2 + added_nv ^ 2)
    let total_40k_nv = sqrt(sim_40k_nv ^ 2 + added_nv ^ 2)
    let added[$phase - 1] = added_nv
    let total_1k[$phase - 1] = total_1k_nv
    let total_40k[$phase - 1] = total_40k_nv
    echo "r1_phase{$phase}_ohm = $&r1_phase"
    echo "r2_phase{$phase}_ohm = $&r2_phase"
    echo "vn_40k_sim_phase{$phase}_nv = $&sim_40k_nv"
    echo "vn_40k_added_phase{$phase}_nv = $&added_nv"
    echo "vn_40k_phase{$phase}_nv = $&total_40k_nv"
    echo "vn_1k_sim_phase{$phase}_nv = $&sim_1k_nv"
    echo "vn_1k_added_phase{$phase}_nv = $&added_nv"
    echo "vn_1k_phase{$phase}_nv = $&total_1k_nv"
  end
end

* larger of the two phases
setplot $results
let drift_max = vecmax(drift)
let excess_max = vecmax(excess)
echo "out_cm_mv = $&drift_max"
echo "rail_excess_mv = $&excess_max"
echo "temp_c = $&temp_c"
if vecmin(rail_ok) = 1
  let rail_max = vecmax(rail)
  echo "phase_rail_mv = $&rail_max"
else
  echo "phase_rail_mv not printed: a phase line is not finite"
end

* worse phase at each frequency, with its parts
if vecmin(phase_ok) = 0
  echo "vn_40k_nv and vn_1k_nv not printed: a phase is refused, see its vn line"
else
  let worse = 1 * (total_40k[1] gt total_40k[0])
  let r1_ohm = r1[worse]
  let r2_ohm = r2[worse]
  let vn_40k_sim = sim_40k[worse]
  let vn_40k_added = added[worse]
  let vn_40k = total_40k[worse]
  echo "r1_ohm = $&r1_ohm"
  echo "r2_ohm = $&r2_ohm"
  echo "vn_40k_sim_nv = $&vn_40k_sim"
  echo "vn_40k_added_nv = $&vn_40k_added"
  echo "vn_40k_nv = $&vn_40k"
  let worse = 1 * (total_1k[1] gt total_1k[0])
  let vn_1k_sim = sim_1k[worse]
  let vn_1k_added = added[worse]
  let vn_1k = total_1k[worse]
  echo "vn_1k_sim_nv = $&vn_1k_sim"
  echo "vn_1k_added_nv = $&vn_1k_added"
  echo "vn_1k_nv = $&vn_1k"
end
rusage time
.endc
.end
