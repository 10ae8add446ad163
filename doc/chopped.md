# Chopped operation of chopamp

The chopped benches run `chopamp` with CLK at 80 kHz, so the choppers run at
40 kHz from the divider, and they measure the rows that need the clock. Each
deck writes a record with `wrdata`, and `benches/chopped.py` reads it after the
run (signoff's `post`), checks it and prints the figures as `name = value`. A
run that the script refuses prints `BENCH refused: reason` and no figure, so
its row fails.

| Bench | Circuit | Run | Figures |
|---|---|---|---|
| offset | chopamp, inputs at VCM, HOLD released at 0.51 us | 64 us, the last whole ph1 period (38.5 us to 63.5 us) averaged | `vos_uv` (output over 100), `cm1_v`, `ripple_mv`, `out_cm_mv` |
| gain | chopamp, a 10 mV kick, then 0 V for four chopping periods and +1 mV, -11.6 mV and +22.2 mV for three each | 339 us, the last period of each level averaged; ends at 63.6 us once a latched loop has shown it over the first whole period at 0 V | `gain_lin`, `gain_db`, `gain_small`, `gain_low`, `gain_high`, the level outputs, `latched` |
| startup | chopamp, VDD, IBIAS and VCM ramped from 0 in 10 us, CLK high level following VDD, the divider set by HOLD and PHASE until 12 us | two 80 us runs at a 20 ns step, one from each power-up phase | `settle_us` (the later), and per run `settle_us`, `settle_cm_us`, `settle_dm_us`, `final_vod_mv`, `cm_spike_mv` with the suffix `_phase1` or `_phase2` |
| duty | chopamp_ota in unity feedback, CLK high for 40 % and then 60 % of its period | two 64 us runs | `duty_error` (the larger), `duty_40`, `duty_60`, the ph1 and ph2 high times |

All four print `phase_edges` and `edge_error_pct`, and each deck logs its
analysis time and step count (`rusage`).

## Figures

`vos_uv` is the mean differential output over one whole chopping period,
from a rise of ph1 to the next, divided by 100. `gain_lin` is the signed gain
from the 0 V level to the +1 mV level. `gain_db` is the gain from the 0 V level
to whichever of the +1 mV, -11.6 mV and +22.2 mV levels lies farthest from
40 dB. A zero or negative gain reads -200 dB, so a loop that has turned
positive fails its row with a number rather than a crash. A run that ends
early must be latched at its end, more than 1 V from 100 times the input;
one that ended after the 0 V level prints `gain_db = -200` and no `gain_lin`.

Each start-up run measures two times from the start of the ramp:
the last time that the output common mode, averaged over the preceding 1 us,
is more than 20 mV from VCM, and the end of the last chopping period whose
mean differential output is more than 10 mV from the mean of the final period.
The average is needed because each chopping edge kicks the common mode for
about 4 ns (26 mV at tt, 40 mV at ss_hot) in the settled state as well; the
largest kick after settling is printed as `cm_spike_mv`. A final differential
output of more than 100 mV is refused, because with the inputs at VCM only a
latched amplifier gives it, and a latched output would otherwise be its own
final value. The record must hold two whole periods after `settle_us`.
`settle_us` is the later of the two times, and the bench prints the later of
the two runs.

The divider powers up in a state that the ramp does not decide. Left free,
it landed in phase 1 or phase 2 by the rounding of the netlist's form, and
at sf_cold the two states settle 0.2 us apart (10.017 us and 9.826 us on
electrically identical netlists, `doc/operating_point.md`). Each run
therefore holds HOLD high with PHASE set until 12 us, after the ramp and
before the first CLK rise that the logic sees at 13.5 us, and the post
script refuses a run whose phase lines at the end of the ramp are more than
10 % of VDD from the selected state. In use the divider holds its power-up
state until that rise as well, so the held state changes only which of the
two states is simulated.

`duty_error` is |2D - 1|, where D is the high time of ph1 over the high times
of ph1 and ph2 in the last whole period. The divider toggles on the CLK rising
edge, so D should not follow the CLK duty.

## Guards

Every record is checked before any figure is read:

- Outputs and summing nodes stay within 0.3 V of the rails, against the
  instantaneous VDD. A node beyond that is the false state of the xhigh_po
  units (design review R24).
- Each of ph1, ph1b, ph2 and ph2b toggles once within 250 ns (1 % of the
  chopping period) after each CLK rise, and edges two apart are 25 us apart
  within 1 %. A rise too close to the end of the record may account for one
  edge of each line and no more.
- The output common mode in an averaging window is within 100 mV of VCM.
- The record exists, parses, is finite and its time increases.

The tests are in `tests/test_chopped.py` (synthetic records, every limit from
both sides) and `tests/test_transient_guards.py` (two copies of the offset
deck with the kit: one with a step setting that skips a divider edge, one
started in the false state). The static benches refuse a false state in
their own control blocks (`tests/test_rail_guard.py`).

## Start points and step control

Every bench starts from a nodeset of the inner nets at the tt operating point
(`build/nodeset/chopamp.ns`, written by `pirto nodeset`; duty on chopamp_ota
starts from the point of its own corner at the cold corners, see
`doc/operating_point.md`) and of the outputs and summing nodes at VCM. The operating point of chopamp then takes 0.3 s
at tt instead of about 9 s of gmin stepping.

The transients run with trtol of 1 and chgtol of 0.1 pC at a maximum step of
1 us (start-up at 20 ns). Each was compared at tt with a run of the same deck
at a 20 ns maximum step with the default tolerances:

| Bench | Figure | Bench setting | 20 ns reference | Thread time (s) |
|---|---|---|---|---|
| offset, tt sample 1 | vos_uv | 9.196 | 9.179 | 25 against 54 |
| gain | gain_db | 39.99966 | 39.99966 | 116 against 231 |
| gain | gain_lin | 99.99729 | 99.99724 | |
| startup, at the 200 ns step it then had | settle_us | 9.789 | 9.878 | 46 against 103 |
| duty | duty_error | 3.5e-5 | 2.7e-5 | 13 against 16 |

The duty figure resolves the ph1 and ph2 high times to about 1 ns in 12.5 us,
so readings near 3e-5 say only that the error is well under the 1e-3 limit.

CLK is written out edge by edge as a PWL source. A PULSE source of this
period drops the breakpoint at the end of its eighth rising edge (88.5 us),
so the first step after that edge is 2 ns instead of 0.5 ns. At that edge the
divider skipped a toggle in gain runs at tt and ss_hot, even at chgtol of
1 fC, and a longer run had earlier landed in the false state at a later edge.
The edge check refused each of these runs.

The start-up bench runs at a 20 ns maximum step. With 1 us, ss_cold and
sf_cold left the ramp at about 0.9 V of VDD in a state with both outputs near
-0.85 V and the summing nodes near -1.1 V, which the rail guard refused. At
200 ns the clean netlist held the true path, but electrically identical
copies of it did not, at ss_cold, sf_cold and ff_cold (`doc/operating_point.md`).
Clamp diodes at the outputs and summing nodes avoided that state but made
the ff_cold run several times slower, and with a 100 Ohm series resistance
they held the outputs at 0 V.

The gain levels last three periods because the closed loop settles with a
time constant of about 8 us at fs_hot. With two periods per level, 0.7 mV of
the kick was left at the 0 V level there and the gain read 39.799 dB.

## Full scale at ss_cold

The static `fullscale` bench bounds the ripple envelope of the chopped output
at ss_cold (design review R26). With HOLD high and the clock stopped, both
phases run in one transient from the operating point of phase 1 at 0 V.
Phase 1 holds the input at 0 V until 30 us, ramps it in 5 us to -11.6 mV and
holds it until 95 us, then ramps to +22.2 mV and holds until 160 us. The
input returns to 0 V by 165 us, where PHASE rises, and phase 2 holds 0 V,
-11.6 mV and +22.2 mV for 60 us each, until 225 us, 290 us and 355 us. The
output is read at the end of every hold. The incremental gains against the
0 V reading of the same phase give `fullscale_db`, the one farthest from
40 dB over both phases and both levels.

Besides the rail, common-mode and sign guards of the static benches, the
bench refuses a phase whose output moved more than 1 mV over the last 10 us
of any hold (`settle_uv`, the largest over both phases), and one whose
record does not hold the three levels in order. The zero level is held as
well, because an operating point that ngspice finds only by its transient
fallback can be unsettled at t = 0 (design review V1), and phase 2 settles
from the +22.2 mV level of phase 1. The closed loop settles with a time
constant of about 5 us at ss_cold, and the 30 samples moved 186 uV to 298 uV
over those 10 us (25 uV to 45 uV with the trapezoidal rule). The rail guard covers each whole phase, and the common
mode and the phase lines are judged from 5 us after PHASE has switched the
choppers, whose edges kick the common mode by about 25 mV.
`tests/test_fullscale_bench.py` kicks the output common mode of the
behavioural stand-in by 116 mV for 1 us, ending 0.1 us before 170 us (the
figures are printed) and starting 0.1 us after it (phase 2 is refused).

The operating point starts from `chopamp_ss_cold.ns`, which holds every inner
net of the ss_cold point including the clock path in phase 1. Without the
clock path, the direct Newton solution of phase 1 failed in every sample and
ngspice fell back to dynamic gmin stepping, which overflowed the xhigh_po body
expression in up to two samples of 30 on electrically identical netlists (an
ngspice error, so the run was void). A start point serves one
phase only, which is why phase 2 is reached by switching PHASE in the
transient rather than by an operating point of its own. The transient uses
Gear integration, because the trapezoidal rule left the behavioural
stand-in's output ringing from point to point at the phase-2 zero level.

The levels were first taken in one DC sweep per phase. At ss_cold with
mismatch, Newton stopped at every level away from 0 on a singular matrix at
an xhigh_po body node, so every level fell back to gmin stepping, at 32 s to
60 s of one thread a sample. A start from the ss_cold operating point, a
start with the level's output voltages, a sweep in quarter steps, separate
operating points per level, 400 Newton iterations, more or fewer gmin steps
and a 1 TOhm shunt on every node were tried on sample 1, and none converged
directly. The convergence aids themselves failed in a few samples:

| Setting | Samples lost | Thread minutes for 30 |
|---|---|---|
| gmin stepping after Newton | 3 (9, 10, 23), ngspice error: overflow in the xhigh_po body expression | 30 |
| source stepping (`gminsteps=0`) | 4 (6, 21, 23, 29), the same overflow | 32 |
| clamp diodes at the outputs and summing nodes | 3 of the first 11, the same overflow | not finished |
| clamps and `noopiter itl2=20` | 1 of the first 15, the same overflow | not finished |
| `noopiter itl2=20` | 1 (14), phase 2 in the false state, refused | 18 to 22 |
| ngspice's transient operating point at each level (`optran 1 0 0 100n 50u 0`), samples 1 and 14 only | none | 0.6 a sample |
| the same with a 30 us or 20 us run | sample 1 in the false state (30 us), 39.80 dB against 40.02 dB (20 us) | |
| held levels in one transient per phase, kept | none | 7.9 |

With the held levels, the 30 samples read 39.9196 dB to 40.0581 dB against
39.8 dB to 40.2 dB, and the 29 that the DC sweep measured agree with their
sweep values within 0.0001 dB (`signoff sim signoff/chopamp.toml fullscale
--corner ss_cold --schematic --samples 30` on six cores, 375 s of thread
time in all, with the zero level read at t = 0; 476 s with the 30 us hold
at 0 V, which reads the same values within 0.0001 dB). Sample 14 reads
39.9665 dB.
