# chopamp_ota

`chopamp_ota` is the fully differential opamp of `chopamp`: a telescopic
first stage with three choppers, a folded-cascode second stage that carries
the class-AB bias of the third stage, and a class-AB common-source output.
Cm1 and Cm2 with Rm compensate it as a nested-Miller amplifier. Stage 1 has
its own common-mode loop on the load gates, and the output common mode is
held by a second loop that acts on the stage-2 fold sources. The netlist is
rendered from `netlist/chopamp_ota.spice.j2` and
`netlist/chopamp_clock.spice.j2` with the `[chopamp_ota]` tables of
`designs/chopamp/sizing.toml`, and `chopamp` from `netlist/chopamp.spice.j2`.

## Pins

| Pin | Direction | Use |
|---|---|---|
| INP, INM | input | opamp inputs; INP to OUTP is non-inverting |
| OUTP, OUTM | output | outputs, 10 pF each in every bench |
| SENSEP, SENSEN | input | output common-mode sense, tied to OUTP and OUTM in `chopamp` |
| CM1OUT | output | stage-1 CMFB output, a diode-connected load unit |
| CM1IN | input | gates of the stage-1 loads, tied to CM1OUT in `chopamp` |
| VDD, VSS | supply | 3.0 V to 3.6 V |
| VCM | input | output common-mode reference, VDD/2 |
| IBIAS | input | 10 uA sourced into the pin from VDD |
| CLK | input | 80 kHz clock, divided by two inside |
| HOLD, PHASE | input | HOLD high holds the divider in the phase that PHASE selects |

In `chopamp`, INP and INM are the summing nodes SUMP and SUMM of
`chopamp_rfb`, so each output returns to the input of the same sense through
R2, and SENSEP, SENSEN, CM1OUT and CM1IN are tied as the table says.

## Signal path

The input pair M1A and M1B (nfet) takes INP and INM through transmission
gates. In phase 1 (PH1 high) INP drives M1A, and in phase 2 it drives M1B.
The demodulator at the pair drains (d1a, d1b) swaps the drain currents back
into the n cascodes M2A and M2B, and the chopper at the load drains swaps the
p loads M4A and M4B under the p cascodes M3A and M3B. The stage-1 outputs are
o1m (side a, which falls as INP rises) and o1p. Only the pair and the loads
are chopped. The cascode offsets are not, so the cascodes are sized for
offset in the offset equations (not built yet).

Stage 2 is an nfet pair (M5P, M5M) folded into p sources at fp and fm. Each
fold source is three fixed bias units (MFSP) and one unit driven by the
output CMFB (MFCP). A p cascode (M6P) carries the branch current into node
ap, the floating class-AB pair (MFNP, MFPP) passes it to node bp, and an n
cascode (M7P) with a sink (M8P) closes the branch. The output devices M9P
(pfet, gate ap) and M10P (nfet, gate bp) form stage 3.

Cm1 runs from each stage-1 output to the output of the opposite sense (o1p to
OUTM, o1m to OUTP), because o1p reaches OUTP without inversion through stages
2 and 3. Cm2 is split into two halves per output, one to each output gate (ap
and bp), each in series with twice Rm, so the pair acts as Cm2 with Rm.

## Common-mode loops and bias

The stage-1 CMFB compares o1p and o1m with VREF1 in two nfet pairs. The
reference-side drains meet in a diode-connected load unit, whose gate is
CM1OUT. When the stage-1 common mode rises, that diode carries less current,
CM1OUT rises and the loads pass less current. The loads are four load units
against one in the diode, so the loop rests with the pairs balanced.

The output sense is a high_po resistor from each SENSE pin to node cms,
bypassed by a MIM capacitor. An nfet pair compares cms with VCM and drives
vcmfb from its diode load. When the output common mode rises, vcmfb falls and
the controlled fold sources push more current into ap and bp, which pulls the
outputs down. The sense is linear over the whole output span.

Every current is a whole number of 5 uA bias units (`[chopamp_ota.current]`),
mirrored from the IBIAS diode (nfet units of 10/4 um) and the vbp diode (pfet
units of 20/4 um). The p cascode gate vcasp is one p cascode unit under a
resistor drop from VDD, and the stage-2 n cascode gate vcasn2 one n cascode
unit over a drop to VSS, so the devices under the cascodes sit at about
0.45 V and 0.3 V. The stage-1 n cascode gate vcasn and the stage-1
common-mode reference vref1 are taps at 0.7 VDD and 0.6 VDD of a ladder of
ten xhigh_po units. With VCM at VDD/2 this keeps the pair's drain-source
voltage near 0.45 V at every corner, because the pair and the cascode
thresholds track. The class-AB gates are held by stacks of one output unit
under a replica of the floating device, each at one bias unit, so each
output device carries eight units (40 uA) at rest.

## Clock path

The clock path (`chopamp_clock`, 126 transistors) divides CLK by two and
drives the four phase lines ph1, ph1b, ph2 and ph2b. CLK passes two inverters
into a latch-clock generator of two cross-coupled NOR gates, each fed back
through two slow inverters, so that the master latch closes about 4 ns
before the slave opens and the other way round. Without that gap the toggle
loop raced through at the CLK edges. Both latches are static, made of pass
gates with clocked keepers and NAND gates. The NAND gates take an active-low
set (NAND of HOLD and PHASE) and reset (NAND of HOLD and not PHASE), one on
each side of every latch loop, so with HOLD high every loop has a forced node
whichever latch is closed, and the operating point is unique.

The non-overlapping generator gates Q and its complement with the delayed
opposite phase (NOR gates behind four inverters of L = 8 um). In each line
pair PHxB falls only after PHx is high and rises before PHx falls, so neither
polarity overlaps the other phase.

| Key | Value | Reason |
|---|---|---|
| `logic_length_um` | 0.5 | kit minimum; speed is no limit at 80 kHz |
| `logic_nfet_width_um`, `logic_pfet_width_um` | 1.0, 2.0 | small gates |
| `latch_gap_stages`, `latch_gap_length_um` | 2, 4.0 | gap between the latch clocks; CLK to Q 3.2 ns (ff_cold) to 7.7 ns (ss_hot) |
| `delay_stages`, `delay_length_um` | 4, 8.0 | dead time 23.5 ns (ff_cold), 37.4 ns (tt), 61.0 ns (ss_hot) |
| `delay_nfet_width_um`, `delay_pfet_width_um` | 0.42, 1.0 | the delay follows L squared, so minimum W saves gate charge |
| `buffer_nfet_width_um`, `buffer_pfet_width_um` | 1.0, 2.5 | taper from the NAND gate to the driver |
| `driver_nfet_width_um`, `driver_pfet_width_um`, `driver_fingers` | 1.5, 4.0, 2 | 10 % to 90 % edges of 2.2 ns to 4.9 ns into 1 pF |

`tests/test_clock.py` holds the divider with HOLD at every locked corner in
both phases and with CLK low and high (every line 0.00 mV from its rail),
runs it at 40 % and 60 % CLK duty at tt, ss_hot and ff_cold (|2D - 1| of Q at
most 1.25e-5, dead times equal within 0.8 %), and measures its current. Held
still it draws 0.0002 uA to 0.023 uA (ff_hot). Running at 80 kHz with 1 pF on
each line it draws 0.59 uA (ss_hot) to 0.72 uA (ff_cold), 1.23 to 1.26 times
4 C V f of the four lines. Those figures are from the test run of issue 8.

The test's planted bug ties the slave latch's set and reset to VDD. Its
operating point still lands on the rails, in phase 2 although PHASE selects
phase 1, so the test that expects the lines off their rails is a listed miss
(a strict xfail), and R13's mid-rail state is not reproduced by that bug.

## How the first sizing was chosen

The values below were chosen by hand with the device tables
(`pirto.tables`) and the nested-Miller routine (`pirto.nmc`). `pirto size`
has since replaced the stage-1 sizes, the input switches, Cm1, Cm2 and the
cascode drops, as `doc/sizing.md` describes. The tables below give the first
sizing and its reasons, and the next section gives what changed.

| Part | Size | Reason |
|---|---|---|
| input pair | nfet 4 x 40/2 um, 20 uA per side | An nfet pair leaves 0.37 V to 0.6 V for the tail at VCM = 1.5 V, where a pfet pair leaves 0.09 V at sf and -40 C. The tables give gm/ID 13.7 to 23.0 and 10.2 to 14.4 nV/rtHz per device at 40 kHz, worst at ss_hot, ff_hot and fs_hot. L = 2 um keeps flicker noise and offset down. |
| n and p cascodes | 4 x 10/1 um | gm/gds near 230 (n) and 100 (p) at 20 uA, low gate capacitance on the cascode nodes |
| loads | pfet 4 x 20/4 um | Vdsat 0.18 V to 0.26 V at 20 uA, under the 0.45 V drop |
| stage-2 pair | nfet 2 x 20/1 um, 10 uA per side | gm2 146 uS to 245 uS |
| output devices | nfet 8 x 5/0.5 um, pfet 8 x 12.5/0.5 um, 40 uA each | gm3 993 uS to 1548 uS, about 4 gm1 |
| Cm1 | 4 x 42/42 um MIM, 14.2 pF | The equation gives 11.0 pF to 12.0 pF over the corners. 10.5 pF gave 49.7 deg at tt, so Cm1 carries a margin factor of about 1.2. |
| Cm2 | 2 x 22/22 um MIM, 1.96 pF | The equation gives 2.9 pF to 3.2 pF. With Cm1 at 14.2 pF, Cm2 of 2.95 pF gave 61.0 deg at tt and 1.96 pF gave 69.3 deg, so Cm2 carries a factor of about 0.65. |
| Rm | high_po_0p69, 3.3 um, two branches of 2.08 kOhm | 1.04 kOhm per output against 1/gm3 of 650 Ohm to 1010 Ohm |
| input switches | nfet 20/0.5 um with pfet 40/0.5 um | Ron a few kOhm at mid-rail, so the pole with the pair's Cgg stays above 30 MHz |
| demodulator | nfet 10/2 um | L = 2 um for the .noise hazard of fully-on nfets; the switch screen passes at every corner |
| load chopper | pfet 10/1 um | gate drive of about 2.6 V |
| output sense | high_po_0p35, 10 x 54 um per side, with 15/15 um MIM | about 550 kOhm per side; xhigh_po is not used here because its voltage coefficient overflows while ngspice steps gmin, which voids the run |

The remaining values follow from the currents and headroom above.

| Part | Size | Reason |
|---|---|---|
| bias units | nfet 10/4 um, pfet 20/4 um, 5 uA each | long enough that every mirror tracks the IBIAS diode; every current is a whole number of units |
| stage-1 CMFB pairs | nfet 10/2 um, one unit of tail each | the stage-1 common-mode loop keeps 69 deg to 77 deg of margin in the stb bench |
| stage-2 cascodes | p cascode unit twice (10 uA), n sink cascode 2 x 10/1 um | same current density as the cascode bias diodes |
| floating class-AB pair | nfet 4/1 um, pfet 10/1 um at 5 uA | replicas of both sit in the gate stacks, so the output units carry the stack current |
| output CMFB | nfet pair 10/1 um on two units of tail, pfet diodes of one bias unit | each diode drives one controlled fold source of one unit, a range of plus or minus 5 uA per side |
| bias ladder | ten xhigh_po_0p35 units of 35 um, taps after three and four units | about 2.6 MOhm, which draws 1.28 uA at tt, with vcasn at 0.7 VDD and vref1 at 0.6 VDD |
| cascode drops | xhigh_po_0p35, 14 um (p side) and 8 um (n side) | about 0.45 V and 0.3 V at one bias unit |
| sense and ladder capacitors | MIM 15/15 um and 22/22 um | bypass the sense resistors and hold the ladder taps at high frequency |

The Cm1 and Cm2 trials were ac runs of the opamp in unity feedback with the
loop opened by a large inductor, at tt and ss_hot. They are not committed.

## The optimised sizing

`pirto size` (seed 1, 2000 evaluations) kept the pair and the input switches
and changed the following. The design equations put the residual offset of
the first sizing at 121 uV (3 sigma) at ss_hot, over the 50 uV limit, and
this is what the new values mend (finding F4 of `doc/design_review.rst`).

| Part | First sizing | Optimised |
|---|---|---|
| stage-1 tail | 8 units, 20 uA per side | 4 units, 10 uA per side |
| n cascodes | 4 x 10/1 um | 8 x 10/0.5 um |
| p cascodes | 4 x 10/1 um | 6 x 10/2 um |
| loads | 4 x 20/4 um | 2 x 20/4 um |
| Cm1 | 4 x 42/42 um, 14.2 pF | 3 x 42/42 um, 10.7 pF |
| n cascode drop | xhigh_po_0p35, 8 um | 10 um |

The p cascode unit is also the stage-2 cascode (two units) and the vcasp
diode, so those follow it.

## Results on the schematic

The whole signoff run of issue 9 gave these figures for the optimised sizing
on the schematic of `chopamp_ota` and `chopamp` (stb_app simulates the
extracted `chopamp_rfb`). The rows stay pending until the layouts exist.

| Row | Worst value | Corner |
|---|---|---|
| dc_gain | 125.8 dB | fs_hot |
| phase_margin | 73.4 deg | sf_cold |
| phase_margin_app | 88.6 deg | ss_cold |
| cm_phase_margin | 65.4 deg | sf_cold |
| cm1_phase_margin | 80.5 deg | sf_cold |
| supply_current | 255.6 uA | ff_hot |
| phase lines | 0.04 mV from the rails | stb |

## Operating point convergence

The three high-gain loops make the operating point hard to find from zero,
and ngspice needs gmin stepping at every corner. Two hazards follow.

* The body of an xhigh_po unit has a voltage coefficient whose resistance
  falls to zero at about 69 V across a 10 um unit. Newton steps from zero
  can push a node only connected through resistors that far, and the
  overflow is reported as an error ("out of range for ^"), which voids the
  run. The output sense therefore uses high_po, and every static bench
  starts from its outputs at VCM with `.nodeset`.
* A false solution exists. With mismatch seed 20 at tt the phase-1 point of
  the op bench has VOUTM at -0.77 V and SUMP at 4.69 V. The op bench prints
  the distance of the output common mode from VCM (`out_cm_mv`) and refuses
  to print `idd_ua` when it is 100 mV or more. This case stands in
  `signoff/pending` as `pirto:case:false_operating_point`.

The stb_app bench simulates the extracted `chopamp_rfb`, whose units and
wiring make the operating point harder still. It starts from its outputs and
inputs at VCM and clamps those four nets to the rails with bench diodes,
which are reverse biased at the true operating point. Without the clamps the
run at ff_hot found a false point with no loop gain at 0.1 Hz, and with a
nodeset on both sides of a probe source the matrix turned singular and the run
hung in the transient operating point that ngspice tries last. The dummy
units of the extracted network also leave nets that no driven node reaches,
and at sf_cold the phase-2 point of the optimised sizing then fell to a false
solution. The bench therefore ties every node to ground through 1 TOhm
(`.option rshunt=1e12`), which leaves the margin at tt unchanged to the
printed digit.
