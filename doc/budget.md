# CI time budget

CI runs `make test` on a clean clone: it installs the Python packages, runs
the unit tests, builds the netlists, start points and layout, checks the guard
ring, runs the whole sign-off, and then the stage-1 window check and the
prediction comparison. It must end within 60 minutes on two cores, and the
chopped benches were given a target of 45 minutes.

## Measured run

The figures below are from `.ci/run` on a clean clone of the issue 16 commit
that added the chopped benches, on two cores (`taskset -c 0,1`, empty HOME).
`make test` took 2752 s (45 min 52 s). Thread time is the sum of the
`Total analysis time` lines that the decks print; wall time runs from the
first run of a bench to the end of its last.

| Step or bench | Runs | Wall on two cores (s) | Thread (s) |
|---|---|---|---|
| install | | 14 | |
| unit tests | 1111 passed, 4 listed misses | 337 | |
| build, with both start points | | 25 | |
| drc, lvs and pex of chopamp_rfb | | 30 | |
| stb | 7 corners | 80 | 140 |
| stb_app | 7 corners | 170 | 249 |
| op | 7 corners | 36 | 31 |
| noise | 7 corners | 117 | 180 |
| offset, 64 us | 30 samples at tt, 7 corners | 393 | 727 |
| gain, 339 us | 7 corners | 420 | 725 |
| rfb, on the extraction | 30 samples at tt, 7 corners | 189 | |
| startup, 90 us | 7 corners | 177 | 269 |
| fullscale | 30 samples at ss_cold | 628 | 1186 |
| duty | 7 corners, two runs each | 64 | 37 |
| all benches (signoff's spec check) | | 1859 | |
| faults, side by side | opened_unit, halved_cm1 (stb at 7 corners), swapped_demodulator (gain at 7 corners) | 489 | 611 |
| whole sign-off | | 2349 | |
| stage-1 window check and prediction | | 27 | |

A chopped transient costs 0.3 s to 0.4 s of one thread per microsecond of
simulated time on the schematic, three quarters of it in the xhigh_po units
of the network. A sample of the fullscale bench costs 30 s to 90 s, because
every level of its DC sweep at ss_cold with mismatch falls back to gmin
stepping (`doc/chopped.md`).

Two changes followed that run, both aimed at the faults and the build, which
set the critical path at its end. A latched gain run now ends at 113.7 us,
after its last period at 0 V, instead of 188.7 us: the swapped-demodulator
run at tt took 46 s instead of 64 s and still reads -200 dB. The two start
points are solved side by side, 14 s instead of 23 s. The CI run of the
final commit is given in the closing note of issue 16.

## The plan's table, measured

The plan's budget table lives in the architecture document, which this
repository does not hold. Its lines are given here with the measured minutes
of one thread from the run above.

| Item | Runs | Plan (min) | Measured (min) |
|---|---|---|---|
| install, unit tests, build, DRC, LVS, extraction | | 16 | about 12, from the wall times on two cores |
| static benches (op, stb, stb_app, noise), prediction check | 7 corners each | 12 | 10.1 |
| offset, 64 us runs | 30 samples at tt, 7 corners | 25 | 12.1 |
| gain, four levels | 7 corners | 14 | 12.1 |
| start-up, ending once settled | 7 corners | 5 | 4.5 |
| duty | 7 corners | 1.5 | 0.6 |
| fullscale, one DC sweep per phase | 30 samples at ss_cold | 10 | 19.8 |
| trnoise pair | tt | 12 | not built |
| faults | 3 | 6 | 10.2 |

The fullscale line is the one furthest over the plan. The levers that were
tried and kept are in `doc/chopped.md`: start points from the operating
point, a 1 us step with trtol of 1 and chgtol of 0.1 pC, and the early end
of a latched gain run. The offset bench could end at 51 us with the window
one period earlier, which saves about a fifth of its time, but it read tt
sample 1 at 8.63 uV against 9.18 uV from the 20 ns run, so it was not taken.
Start points for every corner, chosen in the deck from the kit's corner
parameters, could cut the cold-corner operating points of stb_app and noise;
they are not built.
