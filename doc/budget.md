# CI time budget

CI runs `make test` on a clean clone: it installs the Python packages, runs
the unit tests, builds the netlists, start points and layout, checks the guard
ring, runs the whole sign-off, and then the stage-1 window check and the
prediction comparison. It must end within 60 minutes on two cores, and the
chopped benches were given a target of 45 minutes.

## Measured run

The figures below are from `.ci/run` on a clean clone of the commit that
runs the start-up from both power-up phases at a 20 ns step and the
full-scale phases in one transient (issue 29, dbd4321), on two cores
(`taskset -c 0,1`, empty HOME, no other job of the session running).
`make test` took 1852 s (30 min 52 s). Thread time is the sum of the
`Total analysis time` lines that the decks print. The CI run of the commit
before (issue 16, 4b13500, 2574 s) is given beside it. That run shared the
machine with other jobs, and the benches whose decks did not change took
1.5 to 2 times longer in it, so only the changed lines compare.

| Step or bench | Runs | This run, thread (s) | Issue 16 run, thread (s) |
|---|---|---|---|
| install | | 15 wall | 14 wall |
| start points | tt, ss_cold, ff_cold, sf_cold and the full-scale point | 10 wall | 17 wall |
| unit tests | 1156 passed, 6 listed misses | 426 wall | 320 wall |
| stb | 7 corners | 84 | 160 |
| stb_app | 7 corners | 31 | 68 |
| op | 7 corners | 32 | 45 |
| noise | 7 corners | 132 | 224 |
| offset, 64 us | 30 samples at tt, 7 corners | 614 | 1125 |
| gain | 7 corners | 567 | 1032 |
| rfb, on the extraction | 30 samples at tt, 7 corners | 2 | 2 |
| startup, 80 us and 66 us at a 20 ns step | 7 corners, two power-up phases each | 736 | 382 (one 90 us run at 200 ns) |
| fullscale, both phases in one transient | 30 samples at ss_cold | 87 | 486 (two transients, gmin stepping in phase 1) |
| duty | 7 corners, two runs each | 28 | 58 |
| all benches (signoff's spec check) | | 1228 wall | 1908 wall |
| faults | halved_cm1, swapped_demodulator, opened_unit | 223, 158 wall | 249, 287 wall |
| whole sign-off | | 1386 wall | 2196 wall |
| stage-1 window check and prediction | | 13 wall | 24 wall |

Scaled by the benches whose decks did not change (0.53 to 0.59 of their
time in the run before), the start-up now costs about 3.5 times as much as
before and the full-scale bench about a third.
In a run on two cores alone (`signoff sim signoff/chopamp.toml startup -j 2`,
with runs of the session on the other six cores), the start-up took 10 min
21 s of wall time and 1198 s of thread time with 80 us records in both
phases; the phase-2 record is now 66 us. The unit tests grew by the start-up
of the built netlist and of the XMCPD copy at ss_cold
(`tests/test_identical_copies.py`), which run side by side on one worker.

A chopped transient costs 0.3 s to 0.4 s of one thread per microsecond of
simulated time on the schematic, three quarters of it in the xhigh_po units
of the network. A held full-scale level costs far less, because the clock is
stopped and the step grows to 5 us once the level has settled.

## The plan's table, measured

The plan's budget table lives in the architecture document, which this
repository does not hold. Its lines are given here with the measured minutes
of one thread from the run above.

| Item | Runs | Plan (min) | Measured (min) |
|---|---|---|---|
| install, unit tests, build, DRC, LVS, extraction | | 16 | about 16, twice the wall time on two cores |
| static benches (op, stb, stb_app, noise), prediction check | 7 corners each | 12 | 4.9 |
| offset, 64 us runs | 30 samples at tt, 7 corners | 25 | 10.2 |
| gain, four levels | 7 corners | 14 | 9.5 |
| start-up, two power-up phases at a 20 ns step | 7 corners | 5 | 12.3 |
| duty | 7 corners | 1.5 | 0.5 |
| fullscale, both phases in one transient | 30 samples at ss_cold | 10 | 1.5 |
| trnoise pair | tt | 12 | not built |
| faults | 3 | 6 | 3.7 |

The start-up line is over the plan, because it runs both power-up phases
at a 20 ns step (design review F18 and F19), and every other line is under
it. The machine ran this CI faster than the one before, so the lines that
did not change read lower than there. The levers that were tried and kept are in
`doc/chopped.md` and `doc/operating_point.md`: start points from the
operating point, per corner at the cold corners for the benches of
chopamp_ota, a 1 us step with trtol of 1 and chgtol of 0.1 pC, the early end
of a latched gain run, and the full-scale levels held in a transient instead
of solved in a DC sweep. The offset bench could end at 51 us
with the window one period earlier, which saves about a fifth of its time,
but it read tt sample 1 at 8.63 uV against 9.18 uV from the 20 ns run, so it
was not taken. For the fullscale bench in its DC sweep, a shunt of 1 TOhm at every node
(`rshunt`) cut a sample by about a sixth but left 9 of the 30 samples in the
false state, finer sweep steps made every step fall back to gmin stepping
and took longer, KLU in place of the sparse solver failed every direct
solution of stb_app at ss_cold, and device bypass read a negative gain. None
was taken.
