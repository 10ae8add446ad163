# CI time budget

CI runs `make test` on a clean clone: it installs the Python packages, runs
the unit tests, builds the netlists, start points and layout, checks the guard
ring, runs the whole sign-off, and then the stage-1 window check and the
prediction comparison. It must end within 60 minutes on two cores; the target
set for the chopped benches was 45 minutes.

## Sign-off, bench by bench

The figures below are from a whole `signoff run -v signoff/chopamp.toml` of
issue 16 on two cores (`taskset -c 0,1`, 45 min 49 s wall, 85 min 22 s of user
time). Other simulations ran on the other cores of the machine at the same
time. Thread minutes are the sums of the `Total analysis time` lines that each
deck prints; where a deck did not yet print one, they are estimated as twice
the wall time.

| Item | Runs | Wall on two cores (min) | Thread (min) |
|---|---|---|---|
| drc, lvs and pex of chopamp_rfb | | 1.0 | 1.0 |
| stb | 7 corners | 1.9 | 3.8 (estimated) |
| stb_app | 7 corners | 4.4 | 8.7 (estimated) |
| op | 7 corners | 0.8 | 1.6 (estimated) |
| noise | 7 corners | 2.3 | 4.3 |
| offset, 64 us | 30 samples at tt, 7 corners | 8.8 | 17.8 |
| gain, 339 us | 7 corners | 6.3 | 14.4 |
| rfb, on the extraction | 30 samples at tt, 7 corners | 3.5 | 7.0 (estimated) |
| startup, 90 us | 7 corners | 2.4 | 5.0 |
| fullscale | 30 samples at ss_cold | 9.5 | 18.1 |
| duty | 7 corners, two runs each | 0.5 | 0.6 |
| faults: opened_unit, halved_cm1 (stb at 7 corners), swapped_demodulator (gain at 7 corners, ending at 188.7 us) | 3, run side by side | 8.4 | about 12 |
| whole sign-off | | 45.8 | 85.4 |

The chopped transients cost about 0.35 s to 0.5 s of one thread per
microsecond of simulated time on the schematic, three quarters of it in the
xhigh_po units of the network. A sample of the fullscale bench costs 30 s to
45 s, because every DC point at ss_cold with mismatch falls back to gmin
stepping, whatever start point, sweep step or Newton limit is given (trials
in `doc/chopped.md`).

## The plan's table, measured

The plan's budget table lives in the architecture document, which this
repository does not hold. Its lines are given here with the measured minutes
of one thread from the run above.

| Item | Runs | Plan (min) | Measured (min) |
|---|---|---|---|
| install, unit tests, build, DRC, LVS, extraction | | 16 | CI_UNIT |
| static benches (op, stb, stb_app, noise), prediction check | 7 corners each | 12 | 18.4 |
| offset, 64 us runs | 30 samples at tt, 7 corners | 25 | 17.8 |
| gain, four levels | 7 corners | 14 | 14.4 |
| start-up, ending once settled | 7 corners | 5 | 5.0 |
| duty | 7 corners | 1.5 | 0.6 |
| fullscale, one DC sweep per phase | 30 samples at ss_cold | 10 | 18.1 |
| trnoise pair | tt | 12 | not built |
| faults | 3 | 6 | about 12 |

## Whole CI

CI_TOTAL

The 45-minute target is not met. The sign-off alone takes about 46 minutes on
two cores, and the fullscale bench (18 thread minutes against 10 planned) and
the faults (12 against 6) are the lines furthest over the plan. The levers
that were tried and kept are in `doc/chopped.md`: start points from the
operating point, a 1 us step with trtol of 1 and chgtol of 0.1 pC, and the
early end of a latched gain run. The offset bench could end at 51 us with the
window one period earlier, which saves about 3.5 thread minutes, but read
tt sample 1 at 8.63 uV against 9.18 uV from the 20 ns run, so it was not
taken. Start points for every corner, chosen in the deck from the kit's
corner parameters, would cut the cold-corner operating points of stb_app and
noise by about 5 thread minutes; they are not built.
