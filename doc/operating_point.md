# Operating point of the static benches

The static benches (op, offset_static, gm, stb and stb_app) solve a DC
operating point in each static phase before they measure. The body of an
xhigh_po unit in the kit model loses resistance as the voltage across it
rises and turns negative at high voltage, so a Newton step that overshoots can
end in a false solution with units at tens of volts acting as sources and the
outputs beyond the supply. Every static bench therefore starts from a
solution of `chopamp`, which `make build` writes to `build/nodeset`, with its
outputs and summing nodes set to VCM by `.nodeset`. A run with any output or
summing node more than 0.3 V outside the rails is refused.

## Start points per corner

`pirto nodeset` solves the schematic of `chopamp` with HOLD high in phase 1
at tt from the outputs and summing nodes alone, and then, from the tt
solution, at every locked corner colder than 0 C (ss_cold, ff_cold and
sf_cold), each with the kit header that signoff writes for the corner
(process, resistors and capacitors). It writes three files:

| File | Benches | Point |
|---|---|---|
| `chopamp_ota.ns` | stb, stb_app, gm, duty (chopamp_ota) | the run's own corner at ss_cold, ff_cold and sf_cold; tt elsewhere |
| `chopamp.ns` | op, offset_static, noise, offset, gain (chopamp) | tt |
| `chopamp_ss_cold.ns` | fullscale | ss_cold with nominal resistors and capacitors, from the outputs and summing nodes alone, with the clock path in phase 1 |

Each line of `chopamp_ota.ns` is a sum over the start corners of a selector
parameter times the net's fraction of vdd. A selector is 1 when the kit
parameters of the run match its corner: the threshold shift of the 5 V nfet
(`sw_vth0_sky130_fd_pr__nfet_g5v0d10v5`, 0, 0.02, -0.02, -0.045 and
0.045 V for tt, ss, ff, sf and fs), the xhigh_po sheet resistance
(`sw_sky130_fd_pr__res_xhigh_po_rs`, 1700, 2000 and 2300 Ohm for low,
nominal and high) and vdd. The tt selector is 1 minus the others, so tt, the
hot corners and a run at any other setting start from the tt point.
`tests/test_nodeset.py` runs the selectors in ngspice on the header of every
locked corner and of a corner that is none of them.

The rule comes from a whole `signoff run` of a first version of this
change, which gave every bench and every locked corner its own start, on
six cores of this machine with two more cores busy, against the whole run of
the CI of the commit before it on two cores (sums of the ngspice analysis
times; the loaded run read the benches whose start did not change, offset and
gain, about 1.4 times slower):

| Bench and corner | tt start (CI run) | own start (loaded run) |
|---|---|---|
| stb_app, ss_cold | 202 s | 23 s |
| stb_app, sf_cold | 73 s | 9 s |
| stb, ss_cold and sf_cold | 22 s and 26 s | 19 s and 22 s |
| noise, ss_cold | 64 s | 46 s |
| op, ss_cold and sf_cold | 12 s each | 3 s and 2 s |
| noise, fs_hot | 11 s | 37 s |
| op, fs_hot | 3 s | 12 s |

At fs_hot the op and noise benches needed gmin stepping from their own point,
even with the nodeset at the full printed precision of the solution, where
the tt point solved directly, so the hot corners keep the tt start.

The benches of chopamp keep files of one point, without parameters, because
adding parameter lines to a deck changes the mismatch draw of a seed. With
only the seven selector `.param` lines added to the deck of the full-scale
sample 12 at ss_cold, and its start point left as it was, the gain read
99.35 where it had read 100.17, and phase 2 of that copy was refused in the
false state. In the first version's run the offset samples at tt were other
samples (offset_3sigma 6.47 uV against 9.68 uV), three full-scale samples
were void against one, and the swapped-demodulator fault at ss_cold latched
with VOUTM at 3.321 V, 0.32 V above VDD, which the rail guard refused (the
fault was still caught). The mismatch rows of chopamp keep their samples in
this change: offset, gain, noise and op include the same tt file as before,
and fullscale the same ss_cold file. From an ss_cold point solved with the
corner's high resistors and capacitors, 28 of the 30 full-scale samples read
(`signoff sim signoff/chopamp.toml fullscale --corner ss_cold --samples 30`
on six cores, 279 s): sample 14 read 39.9665 dB, and samples 15 and 28 were
refused in the false state, where the point with nominal ones leaves only
sample 14 refused. So the fullscale file keeps the nominal point. These
runs took the levels in the DC sweep that the bench used then; the bench
now holds them in a transient (`doc/chopped.md`).

## Start points and guard

| Bench | Start points | Guarded nodes |
|---|---|---|
| op | `build/nodeset/chopamp.ns` | VOUTP, VOUTM, xdut.SUMP, xdut.SUMM |
| offset_static | `build/nodeset/chopamp.ns` | VOUTP, VOUTM, xdut.SUMP, xdut.SUMM |
| gm | `build/nodeset/chopamp_ota.ns` | OUTP, OUTM, which are also the opamp inputs |
| stb | `build/nodeset/chopamp_ota.ns` | OUTP, OUTM and the opamp inputs INP, INM in the feedback |
| stb_app | `build/nodeset/chopamp_ota.ns` | OUTP, OUTM and the summing nodes INP, INM |

Each bench prints the guarded levels of both phases (`outp_phase2_v`, for
example). A refused run prints a line such as

    run refused: phase 2 has an output or summing node 787.944 mV outside the rails, more than 300 mV

and leaves the figures of the bench unprinted, so each row on it fails. Only
the guarded levels, the phase-line levels and, in op, offset_static and gm,
`out_cm_mv` are still printed, and no row reads them. You must run
`make build` before a bench, because signoff stops with an error when the
start-point file is missing.

stb_app also sets `.option itl1=1000`. From the tt start point Newton can
need more than 500 iterations at ff_cold, and the gmin stepping or transient
operating point that follows a failed direct solution takes several times as
long (see below).

## Figures at tt

Each bench was run on two cores with
`signoff sim signoff/chopamp.toml BENCH --corner tt`, gm and offset_static
with `--schematic`. The outputs read 1.6522 V in both phases and the
summing nodes 1.65 V (1.6522 V in stb, where the probes tie them to the
outputs), so no run was refused.

| Bench | Figures as printed | Wall time |
|---|---|---|
| op | idd_ua = 233.84, out_cm_mv = 2.2048, phase_rail_mv = 1.3049e-05 | 3.1 s |
| offset_static | vos_ph1_uv = 6.2982e-06, vos_ph2_uv = 1.7827e-06, out_cm_mv = 2.2048 | 3.4 s |
| gm | gm_pair_unit_phase1_us = 48.947, id_pair_unit_phase1_ua = 2.4842, gm_pair2_unit_phase1_us = 96.095, gm_out_p_unit_phase1_us = 103.54, gm_out_n_unit_phase1_us = 106.12, equal in phase 2 | 1.9 s |
| stb | a0_db = 129.3, ugf_hz = 3.0345e+06, pm_deg = 74.406, pm_cm_deg = 70.303, pm_cm1_deg = 82.354, phase_rail_mv = 0.017097 | 16.0 s |
| stb_app | pm_deg = 88.95, ugf_hz = 28904, phase_rail_mv = 2.7515e-05 | 15.2 s (51.0 s without `itl1`) |

## stb_app at every corner

stb_app was run at each locked corner on the netlist that `make build` writes
and on a copy in which drain and source of `XM2A_1` are exchanged. `XM2A_1`
is the first of the eight units of the stage-1 n cascode on side a (drain
o1m, source s2a, gate vcasn). The device is symmetric and both diffusions
have the same area and perimeter, so the edit leaves the circuit as it was
and changes only the path that Newton takes from the start point. Every run
found the true point, and the two netlists agree in every figure to the
printed digits (OUTM in phase 2 at ff_cold differs by 0.1 mV).

| Corner | pm_deg | OUTP and OUTM, both phases | Method | Time, built / swapped | Time without `itl1`, built / swapped |
|---|---|---|---|---|---|
| tt | 88.95 | 1.6522 V | direct | 12.5 s / 12.5 s | 46.4 s / 10.7 s |
| ss_cold | 88.588 | 1.5041 V | gmin stepping | 231.3 s / 108.2 s | 209.4 s / 217.2 s |
| ss_hot | 89.258 | 1.5016 V | direct | 11.9 s / 11.4 s | 11.0 s / 10.5 s |
| ff_cold | 88.839 | 1.8024 V to 1.8025 V | direct | 13.6 s / 23.8 s | 50.1 s / 229.9 s |
| ff_hot | 89.073 | 1.7998 V | direct | 10.9 s / 10.8 s | 11.4 s / 10.6 s |
| sf_cold | 88.862 | 1.5046 V | gmin stepping | 84.6 s / 77.6 s | 64.6 s / 45.9 s |
| fs_hot | 89.094 | 1.5008 V | direct | 12.8 s / 11.2 s | 11.7 s / 10.5 s |

Each time is that of one signoff run with `-j 1`, two runs at a time on
two cores. Each phase solves three operating points, because each of the two
AC analyses solves its own. Without `itl1` the built netlist needed gmin
stepping in phase 1 at tt and in phase 2 at ff_cold, and the transient
operating point at ss_cold. The swapped netlist reached the true point at
ff_cold only through the transient operating point, in all six solutions.
With `itl1` every direct solution at tt, ff_cold, the hot corners and in
every mismatch sample converged. At ss_cold and sf_cold (3.0 V, -40 C) the
direct solution still fails, on the built netlist even with 5000
iterations, and gmin stepping finds the true point.

## stb_app under mismatch at tt

| Run | Samples on the true point | pm_deg | OUTP and OUTM, both phases | Wall time, 31 runs |
|---|---|---|---|---|
| built netlist, without `itl1` | 30 of 30 | 88.933 to 88.967 | 1.548 V to 1.7528 V | 289.5 s |
| built netlist | 30 of 30 | 88.933 to 88.967 | 1.548 V to 1.7528 V | 115 s |
| swapped netlist | 30 of 30 | 88.933 to 88.967 | 1.548 V to 1.7528 V | 118 s |
| without the start points, without `itl1` | 28 of 30 | 88.933 to 88.967 in the 28 | samples 2 and 9 refused | 862 s |

The command was
`signoff sim signoff/chopamp.toml stb_app --corner tt --samples 30`. The last
row is a deliberate test copy of the bench without the include of
`chopamp_ota.ns`. Its samples 2 and 9 reach the false point in phase 2, and
the guard refuses both.

| Sample | OUTP, phase 2 | OUTM, phase 2 | Refusal |
|---|---|---|---|
| 2 | 4.06672 V | 0.000249204 V | 787.944 mV outside the rails |
| 9 | 0.000252224 V | 4.05562 V | 783.488 mV outside the rails |

With the start points, samples 2 and 9 read 88.952 deg and 88.9376 deg.
Without `itl1`, sample 9 still needed the transient operating point in
phase 1.

## Electrically identical netlists

A bench must give the same figures on every netlist of the same circuit,
because an extraction changes the netlist far more than any of these edits.
`tests/cases/identical/copies.py` writes three copies of the built netlists
under `build/identical/`, each a deliberate edit that changes no circuit and
keeps the kit devices in their order, so that a seed draws the same mismatch
sample:

| Copy | Edit |
|---|---|
| xmcpd | drain and source of XMCPD (the p-cascode bias diode) exchanged |
| cascodes | drain and source exchanged in all 28 units of the stage-1 n and p cascodes |
| split | the summing nodes and outputs between chopamp_ota and chopamp_rfb each joined through a 0 V source |

Lines of kit devices in another order draw another sample: with the lines of
R1 and the first R2 unit exchanged, the rfb bench read 39.9149 dB to
40.004 dB over three samples at tt against 39.94 dB to 39.962 dB. Exchanging
the lines of identical parallel units changed no figure to the printed
digits at any corner, so it is not among the copies.

To run a bench on a copy, make a copy of the project folder and put the
copy's netlists in its `build/netlist`:

```
python3 tests/cases/identical/copies.py            # all three, from build/netlist
signoff sim signoff/chopamp.toml startup -j 2      # in the project copy
```

### Start-up

On the bench as it was (one run, HOLD low, 200 ns step), the XMCPD copy was
refused at ss_cold (voutp 2.076 V at 3.114 us with VDD at 0.934 V), the
cascode copy was refused at ss_cold and void at sf_cold (an ngspice overflow
of the xhigh_po body expression), and the XMCPD copy read 9.826 us at sf_cold
against 10.017 us. Three causes were found.

The divider powers up in a state that the ramp does not decide, and the
netlist's form decided it: at ff_cold and sf_cold the copies powered up in
the other phase than the built netlist, and at sf_cold the two states settle
0.2 us apart. The bench now sets the state with HOLD and PHASE until 12 us
and runs once from each state (`doc/chopped.md`).

The false state begins with one accepted time point. In the XMCPD run at
ss_cold, the point 0.4 ns after 3.11294 us has the inner nodes of 38 units of
both R2 strings, the 16 units next to the outputs on each side, at -1.5 kV
and +1.5 kV in turn, about 3 kV across each unit, where the body
resistance of a 10 um unit is negative (its factor
1.1228 - 0.1228 sqrt(1 + (1.304 V / 9.94)^2) changes sign at about 69 V).
Newton reached that solution within the 10 iterations of a time point
(itl4 of 50 changed no figure), and the step control accepted it: its
tolerance grows with the capacitor currents of the jump itself, so a jump is
accepted once the step is under about 2 trtol reltol, 0.2 %, of the step
before it (0.4 ns after steps of up to 200 ns here). The runs that left the
true path did so at about 0.95 V of VDD at ss_cold and 2.36 V at ff_cold,
where the output stage turns on, and, at steps of 100 ns and 50 ns, within
30 ns of a chopper edge. A smaller step stiffens the 10 pF outputs against
the first Newton iterate (2C/h is 100 uS at 200 ns and 1 mS at 20 ns).

| Maximum step, both power-up phases, 4 netlists x 7 corners | Corners refused |
|---|---|
| 200 ns | 3: built and XMCPD at ss_cold (3.1 us to 3.3 us), split at ff_cold (6.5 us) |
| 100 ns | 3: cascodes at ss_cold (3.2 us), built at sf_cold (26.0 us), split at fs_hot (44.9 us) |
| 50 ns | 2: built at ff_cold (38.5 us), XMCPD at ff_cold (a record whose time did not increase) |
| 200 ns with trtol 7 | 14 |
| 200 ns with itl4 50 | the same as at 200 ns |
| 20 ns, kept | none |

These runs went side by side on eight cores with more runs than cores, and
a few more did not finish in the 5 minutes that the bench allowed then (one
at 100 ns, three at 50 ns); they are not counted above.

Gear integration was slower than any of these and was stopped, and a
capacitance of 1 fF on every node (`cshunt`) moved settle_us at tt from
9.878 us to 10.101 us, so it changes the circuit, and it still refused ss_cold.

The third cause is the figure. At ss_cold the common mode overshoots after
the ramp, and its 1 us mean peaks at 19.90 mV on the split copy and 20.01 mV
on the built netlist, against the 20 mV band, so settle_us reads 11.383 us
or 11.572 us. The records differ by 0.2 mV at most. This is the one
difference left, and it stands in `signoff/pending`
(`pirto:case:identical_startup_ss_cold`).

settle_us of the bench as it is now, the later of the two power-up phases
(`signoff sim signoff/chopamp.toml startup -j 2` in each project copy, run
side by side on eight cores):

| Corner | built | xmcpd | cascodes | split |
|---|---|---|---|---|
| tt | 9.878 | 9.878 | 9.878 | 9.878 |
| ss_cold | 11.572 | 11.572 | 11.572 | 11.383 |
| ss_hot | 9.266 | 9.266 | 9.266 | 9.266 |
| ff_cold | 9.306 | 9.306 | 9.306 | 9.306 |
| ff_hot | 9.409 | 9.409 | 9.409 | 9.409 |
| sf_cold | 10.014 | 10.014 | 10.014 | 10.014 |
| fs_hot | 10.490 | 10.490 | 10.490 | 10.490 |

The two power-up phases read within 0.03 us of each other at every corner.
Against the bench as it was, the figures moved by up to 0.19 us (ss_cold,
11.385 us before), because of the held divider, the smaller step and the
shorter record together.

### Full scale

On the bench as it was, every sample needed dynamic gmin stepping in phase
1, because the held latches of the clock path started at 0 V, and that
stepping overflowed the xhigh_po body expression in sample 10 of the XMCPD
copy (with and without itl1 of 1000) and in samples 2 and 7 of the cascode
copy (with itl1 of 1000). With the clock path in the start point, phase 1
solves directly in every sample. Source stepping in place of gmin stepping
(`gminsteps=0`) was void in 3 to 5 of the first 13 samples and slower. Both
phases now run in one transient (`doc/chopped.md`).

`signoff sim signoff/chopamp.toml fullscale --corner ss_cold --samples 30
-j 2` on each project copy: every sample of every copy reads the same
fullscale_db as the built netlist to 0.00001 dB, and within 0.0002 dB of the
bench as it was (39.9196 dB to 40.0581 dB). No sample needs gmin stepping,
and none is void. The built netlist ran on two cores (`taskset -c 0,1`,
107 s), the copies side by side on six others.

| Netlist | fullscale_db, 30 samples | Thread time (s) |
|---|---|---|
| built | 39.9195 to 40.0581 | 184 |
| xmcpd | 39.9195 to 40.0581 | 186 |
| cascodes | 39.9195 to 40.0581 | 180 |
| split | 39.9195 to 40.0581 | 185 |

### Offset and gain on the XMCPD copy

`signoff sim signoff/chopamp.toml offset --corner ss_cold,sf_cold --samples 5
-j 3`, and the same for gain, on the built netlist and on the XMCPD copy,
side by side on six cores. Both benches start from the tt point at these
corners (`chopamp.ns`), and neither was changed here.

| Bench and run | built | xmcpd |
|---|---|---|
| offset, ss_cold and sf_cold nominal, vos_uv | -1.6e-6 and -2.8e-7 | -1.2e-6 and -1.3e-6 |
| offset, 9 of the 10 samples, vos_uv | -2.784 to 8.548 | the same within 0.000002 |
| offset, sf_cold sample 3, vos_uv | -0.710 | -0.826 |
| gain, ss_cold and sf_cold nominal, gain_db | 39.99987 and 39.99996 | the same |
| gain, ss_cold samples 1 to 5 and sf_cold 2 to 5, gain_db | 39.9451 to 40.0187 | the same within 0.0000001 dB |
| gain, gain_lin of sf_cold sample 3 and ss_cold sample 5 | 100.0031 and 99.3721 | 99.9918 and 99.3710 |
| gain, sf_cold sample 1 | refused, voutp at -0.907 V at 0 us | 40.0188 dB |

Three figures still differ. The offset of sf_cold sample 3 moves by
0.12 uV, gain_lin (taken from the +1 mV level) by 0.011 % and 0.001 %, and
sf_cold sample 1 of the gain bench starts in the false state on the built
netlist only. The last is the loss at the cold corners that the crossing run
(`pirto:run:crossing`) is to mend with start points of each corner. All
three stand in `signoff/pending` (`pirto:case:identical_offset_gain`).

## Tests

`tests/test_rail_guard.py` runs op, stb and stb_app on the behavioural
stand-in with a linear feedback network and no kit models. A planted input
offset puts the worse output 290 mV or 310 mV outside the rails, in phase 1
with OUTP the worse output or in phase 2 with OUTM the worse. The other phase
sits at 250 mV. A planted input common mode puts the summing nodes of op and
stb_app 290 mV or 310 mV above VDD. The test checks every level against its
aim within 1 mV, and that the figures are printed at 290 mV and refused at
310 mV in exactly the phase that is past. A level that reads NaN must be
refused in both phases, and a misnamed summing node must void the run. The
file runs in about 1 s on two cores, and `tests/test_op_guard.py`, which
uses the kit network, in 7 s to 12 s.

`tests/test_identical_copies.py` checks the three copies (the marked first
lines, the device order, a refused asymmetric device, a missing netlist) and
runs the start-up bench at ss_cold on the built netlist and on the XMCPD copy
side by side, with the kit models, and requires the same settle_us of each
power-up phase within 1 %.
