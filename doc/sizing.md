# Sizing chopamp_ota

Pirto sizes `chopamp_ota` in three steps. It solves the operating point of
the opamp from the device tables, turns that point into predicted figures
with the design equations, and searches the design variables with
differential evolution until every binding row holds with a guard band at
every corner. The winner is written to `designs/chopamp/sizing.toml`, which
drives the netlist, and the benches then check it.

```
.venv/bin/python -m pirto predict               # predicted figures at every locked corner
.venv/bin/python -m pirto size --workers 7      # search, then rewrite designs/chopamp/sizing.toml
.venv/bin/python -m pirto compare prediction    # predicted gm, ugf and margin against ngspice
.venv/bin/python -m pirto compare offset        # offset equation against 30 unchopped samples
```

## Operating point

`pirto/opamp.py` walks the circuit of `netlist/chopamp_ota.spice.j2` with
the outputs and inputs at VCM. Each device is placed at the current that
its mirror gives it, and its gate voltage is found in the tables by Newton
steps on the logarithm of the current. The node voltages follow from the
bias network:

| Node | Set by |
|---|---|
| vcasn, vref1 | the ladder taps, 0.7 VDD and 0.6 VDD |
| stage-1 output o1 | the stage-1 common-mode loop, at vref1 |
| vcasp, vcasn2 | one bias unit through the cascode drop resistor and one cascode diode |
| pair drains, cascode sources | the cascode gate less its VGS, plus the switch drop |
| output gates | the output devices at their class-AB current |

The class-AB current comes from the replica diodes. The gate voltage of a
replica at its stack current is applied to one output unit at a drain
voltage of VDD/2, which carries finding F3 of `doc/design_review.rst`. The
n and p outputs give slightly different currents, and their geometric mean
is used. Poly resistors use the kit's sheet resistance at the corner's
resistor setting (xhigh_po 1700, 2000 and 2300 Ohm per square). Table
corners exist at -40 C, 27 C and 125 C only, and any other temperature is
refused.

## Design equations

| Module | Figures | Source |
|---|---|---|
| `pirto/nmc.py` | unity-gain frequency, phase margin and loop gain at 1 Hz of the three-stage model, with the poles of the input switches, both cascode nodes and the folded node | Design of a Thermocouple Signal Conditioner, Section 3.1.1 |
| `pirto/offset.py` | unchopped offset sigma, and the residual with chopping term by term | the same thesis, Equations 3.21 and 3.22, Sections 4.3.2 and 4.3.2.1 |
| `pirto/noise.py` | input-referred density at 40 kHz and 1 kHz | tables, 4kT R1 and 4kT Ron |
| `pirto/headroom.py` | saturation margin of every device, the stage-1 output window and the output swing with ripple | pin table of the plan |
| `pirto/gain.py` | DC open-loop gain, closed-loop gain and its error, and the 3 sigma spread of the network | stage gm/gds, `pirto/rfb.py` |

The unchopped offset adds the pair, the loads and both cascode pairs with the
weights of Equation 3.21. The residual offset keeps what no chopper reaches:

* the threshold mismatch of each cascode pair, referred through the gds of
  the device below it (the output held, so the cascode's own gds does not
  add to the weight as it does in Equation 3.21, which reads 1.5 to 4.4
  times higher for these devices);
* the Ron mismatch of the demodulator and the load chopper carrying the
  side current, referred the same way;
* the charge-injection mismatch of the input chopper at twice the chopping
  frequency, into R1 || R2;
* the duty term, |2D - 1| = dt f_chop for an edge mismatch dt of 3 ns, times
  the unchopped offset.

The noise density adds both halves of the pair, the loads weighted by
(gm_load/gm1)^2, the cascodes with the weight of Equation 3.21, 2 x 4kT R1
and 2 x 4kT Ron of the input transmission gates. It leaves out R2, the
switches under the cascodes and stage 2.

The dc_gain row reads the loop gain at 1 Hz, which lies above the dominant
pole, so the optimiser holds the 1 Hz value of the nested-Miller model.
`pirto/gain.py` gives the DC value for the closed-loop error.

## Optimiser

`pirto size` searches 15 discrete variables with SciPy differential
evolution (`best1bin`, deferred updating, Latin-hypercube start, no
polishing). Each candidate is scored at 22 corners: the 15 table corners
at 3.0 V with the low capacitors and resistors, and the 7 locked corners.
A candidate that misses a row at any corner scores above every feasible
one. A feasible candidate scores its supply current at ff, 125 C and 3.6 V
plus 1e-5 uA per um^2 of drawn area, so area only decides between equal
currents.

| Variable | Choices |
|---|---|
| stage-1 tail | 4 to 12 units of 5 uA |
| pair, 40 um fingers | 2, 4, 6, 8 fingers, L 1, 2, 4 um |
| loads, 20 um fingers | 2, 4, 6, 8 fingers, L 2, 4, 8 um |
| n and p cascodes, 10 um fingers | 2 to 16 fingers, L 0.5, 1, 2, 4 um |
| input switches | nfet 10, 20, 40 um; pfet 20, 40, 80 um |
| Cm1, 42/42 um MIM | 2 to 8 |
| Cm2, 22/22 um MIM | 2, 4, 6 |
| cascode drops, xhigh_po_0p35 | p side 10 to 26 um, n side 4 to 12 um |

| Row | Limit | Guard band | Optimiser holds |
|---|---|---|---|
| dc_gain | 100 dB | 10 dB | 110 dB at 1 Hz |
| phase_margin | 55 deg | 7 deg | 62 deg |
| supply_current | 400 uA | 40 uA | 360 uA |
| noise_40k | 40 nV/rtHz | 5 nV/rtHz | 35 nV/rtHz |
| offset_3sigma | 50 uV | 25 uV | 25 uV residual at 3 sigma |
| closed_loop_gain | 39.8 dB to 40.2 dB | 0.1 dB | 39.9 dB to 40.1 dB |
| headroom | 0 mV | 50 mV | 50 mV in every device, the window and the swing |

The common-mode loops and the application loop are not modelled, so their
rows are held by the benches alone. The other variables of the sizing
(stage 2, the output stage, the clock and the bias) keep the values of the
first sizing in `doc/chopamp_ota.md`.

The population and the generations follow from the evaluation count. A run
makes exactly population x (generations + 1) evaluations, and it fails if
SciPy makes any other number or finds no feasible candidate. The written
file starts with two lines that name the seed and the count, and its
`[size]` tables hold the run record and the predicted figures at every
corner. A rerun with the same seed on that file writes the same bytes.

## Prediction against simulation

`pirto compare prediction` runs `benches/gm.sp` with `signoff sim
--schematic` at every locked corner and reads the unity-gain frequency and
phase margin of each corner from the stb runs of a whole signoff run. A
figure whose ratio of predicted to simulated lies more than 15 % from 1
fails the check. For the committed sizing, after the signoff run of
issue 9, it printed:

| Corner | gm1 (uS) | gm2 (uS) | gm3 (uS) | ugf (MHz) | pm (deg) |
|---|---|---|---|---|---|
| tt | 196.2 / 195.8 (1.002) | 191.2 / 192.2 (0.995) | 1629 / 1677 (0.971) | 3.006 / 3.035 (0.991) | 73.01 / 74.41 (0.981) |
| ss_cold | 246.1 / 244.2 (1.008) | 238.7 / 239.4 (0.997) | 1795 / 1697 (1.058) | 3.387 / 3.41 (0.993) | 72.84 / 74.31 (0.980) |
| ss_hot | 148.3 / 147.7 (1.004) | 144.8 / 145.4 (0.996) | 1217 / 1261 (0.965) | 2.57 / 2.6 (0.989) | 72.32 / 73.6 (0.983) |
| ff_cold | 252.7 / 252.3 (1.001) | 245.8 / 246.4 (0.998) | 2173 / 2262 (0.961) | 4.35 / 4.437 (0.980) | 71.93 / 73.9 (0.973) |
| ff_hot | 151.4 / 151.7 (0.998) | 148.1 / 149.3 (0.992) | 1439 / 1549 (0.929) | 2.063 / 2.069 (0.997) | 74.32 / 75.15 (0.989) |
| sf_cold | 248.5 / 246.8 (1.007) | 240.8 / 241.9 (0.996) | 1885 / 1765 (1.068) | 4.314 / 4.423 (0.975) | 71.43 / 73.39 (0.973) |
| fs_hot | 148.2 / 147.2 (1.007) | 144.8 / 145.2 (0.997) | 1260 / 1298 (0.971) | 2.032 / 2.023 (1.004) | 74.11 / 74.7 (0.992) |

Each cell gives predicted / simulated (ratio). The worst is gm3 at ff_hot,
0.929. The output current behind gm3 is the geometric mean of what the two
replicas give, and the spread of gm3 (0.929 to 1.068) is the widest of the
five figures.

`pirto compare offset` runs `benches/offset_static.sp` (HOLD high, inputs at
VCM, both phases) with 30 mismatch samples at tt. For the committed sizing
the unchopped sigma is 906.0 uV in each phase against 891.6 uV predicted
(ratio 0.984). Half the sum of the two phases is the offset that chopping
leaves, short of charge injection and the duty error. Its sigma is 3.00 uV
over the 30 samples against 3.90 uV from the cascode and switch terms, so
the held-output weight of the cascode terms reads 30 % high at tt, where the
weight of Equation 3.21 would read higher still. Neither comparison gates
anything. The supply current of the operating point, 229.8 uA at tt, is
1.7 % under the op bench (233.8 uA), and `tests/test_ota_benches.py` holds
it within 5 %.

## The committed run

`pirto size --seed 1 --evaluations 2000 --workers 7` made 1980 evaluations
(90 members, 21 generations) of 1979 distinct candidates in 4 min 4 s, or
24.7 min of CPU time, on an 8-core machine. The winner predicts 243.0 uA at
ff, 125 C and 3.6 V and has 15192 um^2 of devices and capacitors, against
263.0 uA and 18800 um^2 for the first sizing, which missed the offset row
at ss_hot. A second run with the same seed on the written file gave the
same bytes. `doc/chopamp_ota.md` lists the values that changed.

| Corner | Residual 3 sigma (uV) | Largest term (uV) | Unchopped sigma (uV) | Noise at 40 kHz (nV/rtHz) | Least headroom (mV) |
|---|---|---|---|---|---|
| tt | 11.7 | pcascode Vt 9.5 | 892 | 23.9 | 164 |
| ss_cold | 10.1 | ncascode Vt 7.4 | 857 | 20.6 | 186 |
| ss_hot | 23.6 | pcascode Vt 21.4 | 938 | 29.0 | 64 |
| ff_cold | 10.5 | pcascode Vt 9.2 | 855 | 20.0 | 146 |
| ff_hot | 14.4 | pcascode Vt 12.7 | 943 | 29.6 | 130 |
| sf_cold | 11.4 | pcascode Vt 9.6 | 853 | 19.4 | 146 |
| fs_hot | 16.6 | pcascode Vt 13.1 | 950 | 29.4 | 132 |

These are `pirto predict` figures at the locked corners. The Ron, charge and
duty terms stay under 1.4 uV at 3 sigma at every corner.
