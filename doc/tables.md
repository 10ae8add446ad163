# Device tables

Pirto sizes from device tables of `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5`, swept with ngspice on the kit's combined model
library. There is one table per device, process corner (tt, ss, ff, sf, fs)
and temperature (-40 C, 27 C, 125 C), 30 tables in all, plus one mismatch
table. They are committed under `tables/` and are read by `pirto.tables`.

## Looking up a device

```python
from pirto.tables import lookup, width_for, mismatch

gm = lookup("nfet_g5v0d10v5", "ss", -40, 2.0, "gm_s", vgs=1.2, vds=1.0, vsb=0.4, width_um=25)
point = width_for(100e-6, 12.0, "pfet_g5v0d10v5", "tt", 27, 4.0, vds=1.0)
sigma = mismatch("pfet_g5v0d10v5").sigma_pair_vth_v(point.width_um, 4.0)
```

Every bias is a source-referred magnitude in volts, for both devices: `vgs`
is |VGS|, `vds` is |VDS| and `vsb` is the reverse body bias |VSB|. Without
`width_um` the figure is that of the table width, 10 um. With it, currents,
conductances and capacitances scale with the width, and noise densities with
its inverse square root.

`width_for(gm_s, gm_id, ...)` finds the gate voltage at which the device
reaches `gm_id`, walking down from strong inversion, and the width that gives
`gm_s` there. It returns the width, VGS, ID and the gm/ID reached. It does not
go further below the threshold than 0.4 V, because there leakage sets the
current. A gm/ID that the device cannot reach in that range is refused with
the largest value found.

A request outside the grid, at a temperature other than the three of the
tables, for an unknown device or quantity, or from a missing, truncated or
garbled table fails with a `TableError` that names the table and the limit. A
table whose header names another kit than sky130A is refused.

## What a table holds

| Quantity | Unit | Meaning |
|---|---|---|
| `id_a` | A | drain current |
| `gm_s` | S | gate transconductance |
| `gds_s` | S | output conductance |
| `gmb_s` | S | body transconductance |
| `vth_v` | V | threshold as BSIM4 reports it, with body and drain bias |
| `vdsat_v` | V | saturation voltage |
| `cgg_f` | F | gate capacitance, intrinsic and both overlaps |
| `cgd_f` | F | gate-drain capacitance, intrinsic and overlap |
| `cdd_f` | F | drain capacitance, intrinsic, overlap and junction |
| `ft_hz` | Hz | gm_s / (2 pi cgg_f) |
| `noise_1k_v_rthz` | V/rtHz | input-referred noise density at 1 kHz, from .noise |
| `noise_40k_v_rthz` | V/rtHz | input-referred noise density at 40 kHz, from .noise |

The swept device is 10 um wide with one finger. Its source and drain are
given the diffusion of a single-finger layout, 0.29 um long (AD = AS =
2.9 um^2, PD = PS = 20.58 um), so that `cdd_f` includes a junction. BSIM4
reports the intrinsic capacitances and the overlaps apart, and the table sums
them. `tests/test_tables_kit.py` checks the sums against an ac run.

| Axis | Operating-point grid | Noise grid |
|---|---|---|
| length | 0.5, 0.6, 0.8, 1, 2, 4, 8 um | the same |
| VGS | 0 to 3.6 V in 25 mV steps | 0.2 to 3.6 V in 100 mV steps |
| VDS | 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2, 3, 3.6 V | 0.05, 0.2, 0.5, 1, 2, 3.6 V |
| VSB | 0, 0.5, 1, 1.5, 2 V | the same |

The lengths are the kit's bin edges for these devices, so no grid cell spans
two bins.

Each table is a compressed NumPy file. Its `header` entry is JSON that names
the generator, the ngspice version, the kit, its version and the model library
path, the corner, the temperature and the grid. The values are rounded to a
mantissa of 9 to 14 bits per quantity (14 for the threshold) and stored as
byte planes, which keeps the whole set at 18.2 MB.

## Interpolation

Between grid points a lookup interpolates linearly, on the logarithm for
quantities that span decades (currents, conductances, fT and noise). The
length axis is taken on its logarithm for the values and on 1/L for the
threshold, because the kit's parameters are linear in 1/L within a bin. The
body axis is taken on sqrt(0.9 V + VSB), on which the threshold is close to a
straight line.

A plain blend of neighbouring curves is poor for these devices, because their
body effect is strong. In a body sweep of the nfet in 125 mV steps (L 2 um, tt,
-40 C), a plain blend over 0.5 V steps read the current at fixed VGS up to
25 % off in moderate inversion. The lookup therefore reads each neighbouring curve at the same VGS - Vth as the point
asked for, and blends those. Near the ends of the gate axis, where a shifted
gate voltage would leave the grid, the curves are read unshifted.

An entry that is NaN in the table is never used: a lookup whose neighbours
hold one fails.

### Accuracy

`tests/test_tables_kit.py` compares one point that lies off the grid on every
axis (L 1.5 um, VGS 1.2125 V, VDS 0.87 V, VSB 0.25 V) with a direct ngspice
operating point and .noise. A run of the unit tests on the committed tables
printed:

| Device | Corner | gm/ID | ID | gm | Noise at 40 kHz | Vth |
|---|---|---|---|---|---|---|
| nfet | tt, -40 C | 7.7 | +2.19 % | +1.20 % | -1.52 % | -0.77 mV |
| nfet | ss, 125 C | 4.4 | +1.65 % | +0.92 % | -1.54 % | -0.56 mV |
| pfet | tt, -40 C | 21.5 | -7.04 % | -5.75 % | +7.91 % | -1.05 mV |
| pfet | ss, 125 C | 7.0 | -2.95 % | -0.71 % | +1.57 % | -1.46 mV |

The limits are 3 % for ID and gm and 10 % for the noise density. The pfet
at tt and -40 C misses them, and the test stands as a listed miss. In weak
inversion the pfet's reported threshold changes with length by more than its
current curve shifts, so aligning the curves along the length axis costs
accuracy there. No test holds `gds_s` to a limit. In comparisons made while
the grid was chosen, which are not committed, it read up to 16 % off at drain
voltages near the knee of saturation, where the drain grid is coarse.

## Noise

The noise tables come from `.noise` with the drain current read through a
1 Ohm transresistance, referred to the gate source. A density that ngspice
returns as NaN or as zero or negative is stored as NaN and counted in the
table header, with the grid point of each entry. The committed set holds 957
such entries, all in the nfet tables and all at 40 kHz. Every one is at VDS of
0.05 V and VGS of 2.6 V or more, at L of 2 um or less and mostly at 1 um or
less, which is the fully-on switch of the kit's noise hazard. `pirto
tables-summary` lists them by table.

## Mismatch

The mismatch table holds 200 fixed-seed samples of single devices at tt and
27 C, with the kit's mismatch section (`tt_mm`), for five sizes per device. A
first run reads the threshold, the current and gm of every sample at |VGS|
1.3 V and |VDS| 1.0 V. A second run of the same samples shifts each gate by
its own threshold shift, so that every sample sees the same overdrive, and the
spread of its current is the beta spread. Both spreads are fitted to Pelgrom
coefficients of a pair difference, sigma(dVth) = A_Vt / sqrt(W L), which is
the form of Design of a Thermocouple Signal Conditioner, Equation 3.20. A
single device has 1/sqrt(2) of it.

| Device | A_Vt | Fit residual | A_beta | Fit residual |
|---|---|---|---|---|
| nfet_g5v0d10v5 | 12.37 mV·um | 6.1 % | 0.122 %·um | 13.4 % |
| pfet_g5v0d10v5 | 16.58 mV·um | 2.6 % | 0.493 %·um | 2.5 % |

The kit gives both devices a threshold mismatch only (`sw_mm_vth0` of
8.2 mV·um for the nfet and 12.0 mV·um for the pfet, single device), which is
11.6 mV·um and 17.0 mV·um for a pair. The beta spread found is correlated with
the threshold shift at -0.998 or closer in every size. It is the model's
mobility following the threshold, not an independent term, so an offset
budget that adds it to the threshold term as independent counts it twice.

## Building the tables

```
make tables
```

runs `pirto tables`, which writes each ngspice run into its own folder under
`build/tables/runs/`, one thread per run, spread over every core (`--jobs N`
to choose). It prints a line per finished run. A run that fails, prints an
error or an unparsable line stops the build, and the message names its
folder. `--device`, `--corner`, `--temp` and `--lengths` build a slice, and
`--no-mismatch` leaves the mismatch runs out. The full build took 312 s on
8 cores in the run that made the committed tables.

The unit tests build one slice again (the nfet at ss and -40 C, lengths 0.5
and 4 um) and one mismatch size, and compare them with the committed tables.
`pirto tables-summary` prints the mismatch fits, the NaN noise entries and the
noise at 40 kHz of 100 um^2 devices at gm/ID of 15 and 20.
