# CI time budget

CI runs `make test` on a clean clone: it installs the Python packages, runs
the unit tests, builds the netlists, start points and layout, checks the guard
ring, runs the whole sign-off, and then the stage-1 window check and the
prediction comparison. It must end within 60 minutes on two cores, and the
chopped benches were given a target of 45 minutes.

## Measured run

The figures below are from `.ci/run` on a clean clone of the commit that
holds the full-scale levels in a transient (issue 16, fa6f129), on two cores
(`taskset -c 0,1`, empty HOME, with other runs on the other cores of the
machine for part of the time). `make test` took 2224 s (37 min 4 s). Thread
time is the sum of the `Total analysis time` lines that the decks print, and
wall time runs from the first run of a bench to the end of its last. The CI
run of the commit before, which took the full-scale levels in a DC sweep, is
given beside it (b5b788c, 2732 s).

| Step or bench | Runs | Wall on two cores (s) | Thread (s) | DC sweep run, wall / thread (s) |
|---|---|---|---|---|
| install | | 20 | | 14 |
| start points | tt, ss_cold, ff_cold, sf_cold and the full-scale point | 26 | | 17 |
| unit tests | 1133 passed, 5 listed misses | 297 | | 281 |
| drc, lvs and pex of chopamp_rfb | | 20 | | |
| stb | 7 corners | 102 | 161 | |
| stb_app | 7 corners | 47 | 61 | |
| op | 7 corners | 27 | 39 | |
| noise | 7 corners | 133 | 246 | |
| offset, 64 us | 30 samples at tt, 7 corners | 492 | 930 | |
| gain | 7 corners | 477 | 835 | |
| rfb, on the extraction | 30 samples at tt, 7 corners | 233 | 2 | |
| startup, 90 us | 7 corners | 217 | 334 | |
| fullscale, held levels | 30 samples at ss_cold | 200 | 368 | 636 / 1306 |
| duty | 7 corners, two runs each | 52 | 43 | |
| all benches (signoff's spec check) | | 1610 | | 1956 |
| faults, side by side | opened_unit, halved_cm1 (stb at 7 corners), swapped_demodulator (gain at 7 corners, ending once latched) | 247 | 381 | 191 |
| whole sign-off | | 1858 | | |
| stage-1 window check and prediction | | 20 | | 19 |

The benches of the DC sweep run that are left blank ran 10 % to 33 % slower
in thread time than in the run of the commit before it, with the same decks,
so only the full-scale line is compared. After this run, the zero level of
the full-scale bench was given a 30 us hold of its own (design review V1),
which adds about a fifth to each sample; the CI run of the final commit is
given in the closing note of issue 16.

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
| install, unit tests, build, DRC, LVS, extraction | | 16 | about 12, twice the wall time on two cores |
| static benches (op, stb, stb_app, noise), prediction check | 7 corners each | 12 | 9.1 |
| offset, 64 us runs | 30 samples at tt, 7 corners | 25 | 15.5 |
| gain, four levels | 7 corners | 14 | 13.9 |
| start-up, ending once settled | 7 corners | 5 | 5.6 |
| duty | 7 corners | 1.5 | 0.7 |
| fullscale, held levels in one transient per phase | 30 samples at ss_cold | 10 | 6.1 |
| trnoise pair | tt | 12 | not built |
| faults | 3 | 6 | 6.4 |

The start-up and fault lines are slightly over the plan in this run, and
every other line is under it. The levers that were tried and kept are in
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
