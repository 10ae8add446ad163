# CI time budget

CI runs `make test` on a clean clone: it installs the Python packages, runs
the unit tests, builds the netlists, start points and layout, checks the guard
ring, runs the whole sign-off, and then the stage-1 window check and the
prediction comparison. It must end within 60 minutes on two cores, and the
chopped benches were given a target of 45 minutes.

## Measured run

The figures below are from `.ci/run` on a clean clone of the commit that
gave the opamp benches their per-corner start points (issue 16), on two
cores (`taskset -c 0,1`, empty HOME, the other cores of the machine idle).
`make test` took 2654 s (44 min 14 s). Thread time is the sum of the
`Total analysis time` lines that the decks print, and wall time runs from
the first run of a bench to the end of its last. The first CI run of issue
16, on the commit that added the chopped benches, is given beside it.

| Step or bench | Runs | Wall on two cores (s) | Thread (s) | First run, wall / thread (s) |
|---|---|---|---|---|
| install | | 16 | | 14 |
| start points | tt, ss_cold, ff_cold, sf_cold and the full-scale point | 20 | | |
| unit tests | 1127 passed, 5 listed misses | 334 | | 337 |
| drc, lvs and pex of chopamp_rfb | | 32 | | 30 |
| stb | 7 corners | 89 | 144 | 80 / 140 |
| stb_app | 7 corners | 40 | 52 | 170 / 249 |
| op | 7 corners | 25 | 37 | 36 / 31 |
| noise | 7 corners | 129 | 247 | 117 / 180 |
| offset, 64 us | 30 samples at tt, 7 corners | 480 | 904 | 393 / 727 |
| gain, 339 us | 7 corners | 427 | 743 | 420 / 725 |
| rfb, on the extraction | 30 samples at tt, 7 corners | 183 | | 189 |
| startup, 90 us | 7 corners | 170 | 256 | 177 / 269 |
| fullscale | 30 samples at ss_cold | 636 | 1210 | 628 / 1186 |
| duty | 7 corners, two runs each | 63 | 40 | 64 / 37 |
| all benches (signoff's spec check) | | 1915 | | 1859 |
| faults, side by side | opened_unit, halved_cm1 (stb at 7 corners, 138 s of thread), swapped_demodulator (gain at 7 corners, 316 s) | 346 | 455 | 489 / 611 |
| whole sign-off | | 2261 | | 2349 |
| stage-1 window check and prediction | | 22 | | 27 |

A chopped transient costs 0.3 s to 0.4 s of one thread per microsecond of
simulated time on the schematic, three quarters of it in the xhigh_po units
of the network (20 s of the 25 s of the offset run at tt went to loading the
matrix, with 2223 equations). A sample of the fullscale bench costs 30 s to
90 s, because every level of its DC sweep at ss_cold with mismatch falls back
to gmin stepping, about 1700 Newton iterations a level (`doc/chopped.md`).

The same benches ran up to 1.4 times slower when other jobs used the other
cores of the machine. A CI run of issue 16 made while other runs shared the
machine took 3004 s, with offset at 1011 s of thread time against 904 s here.

Two changes followed the run above. A latched gain run now ends at 63.6 us,
after its first whole period at 0 V, instead of 113.7 us: the
swapped-demodulator run at tt took 26 s instead of 46 s and still reads
-200 dB with `vout_zero_mv` of 3299.08. The unit tests run on one pytest
worker per core, each test file on one worker (`pytest-xdist`), which took
them from 334 s to 270 s on two cores. The CI run of the final commit is
given in the closing note of issue 16.

## The plan's table, measured

The plan's budget table lives in the architecture document, which this
repository does not hold. Its lines are given here with the measured minutes
of one thread from the run above.

| Item | Runs | Plan (min) | Measured (min) |
|---|---|---|---|
| install, unit tests, build, DRC, LVS, extraction | | 16 | about 13, twice the wall time on two cores |
| static benches (op, stb, stb_app, noise), prediction check | 7 corners each | 12 | 8.4 |
| offset, 64 us runs | 30 samples at tt, 7 corners | 25 | 15.1 |
| gain, four levels | 7 corners | 14 | 12.4 |
| start-up, ending once settled | 7 corners | 5 | 4.3 |
| duty | 7 corners | 1.5 | 0.7 |
| fullscale, one DC sweep per phase | 30 samples at ss_cold | 10 | 20.2 |
| trnoise pair | tt | 12 | not built |
| faults | 3 | 6 | 7.6, before the earlier end of a latched gain run |

The fullscale line is the one furthest over the plan. The levers that were
tried and kept are in `doc/chopped.md` and `doc/operating_point.md`: start
points from the operating point, per corner at the cold corners for the
benches of chopamp_ota, a 1 us step with trtol of 1 and chgtol of 0.1 pC,
and the early end of a latched gain run. The offset bench could end at 51 us
with the window one period earlier, which saves about a fifth of its time,
but it read tt sample 1 at 8.63 uV against 9.18 uV from the 20 ns run, so it
was not taken. For the fullscale bench, a shunt of 1 TOhm at every node
(`rshunt`) cut a sample by about a sixth but left 9 of the 30 samples in the
false state, finer sweep steps made every step fall back to gmin stepping
and took longer, KLU in place of the sparse solver failed every direct
solution of stb_app at ss_cold, and device bypass read a negative gain. None
was taken.
