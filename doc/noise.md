# Input noise

The noise bench (`benches/noise.sp`) measures the input-referred noise
density of `chopamp` with the choppers held still. HOLD is high and PHASE
selects each static phase in turn, so the density is that of the unchopped
amplifier in each phase, with its flicker noise in place. The bench runs
.noise from a differential source at the inputs to VOUTP - VOUTM on a linear
grid of 1 kHz steps from 1 kHz to 40 kHz, reads the grid points at 1 kHz and
40 kHz, and prints the worse phase at each frequency. The row `noise_40k`
reads `vn_40k_nv`.

| Figure | Unit | Content |
|---|---|---|
| vn_40k_nv, vn_1k_nv | nV/rtHz | total density of the worse phase, which the rows read |
| vn_40k_sim_nv, vn_1k_sim_nv | nV/rtHz | the .noise part of that phase |
| vn_40k_added_nv, vn_1k_added_nv | nV/rtHz | the added resistor part of that phase |
| r1_ohm, r2_ohm | Ohm | R1 and R2 of that phase, as measured |
| out_cm_mv | mV | output common mode from VCM, larger phase |
| rail_excess_mv | mV | farthest output or summing node outside the rails, larger phase (negative inside) |
| phase_rail_mv | mV | farthest phase line from its rail |
| temp_c | C | run temperature, used for 4kT |

Each figure also appears per phase (`vn_40k_phase1_nv`, `r1_phase2_ohm` and
so on). A phase is refused, and no total is printed, when a node lies more
than 300 mV outside the rails, when the output common mode is 100 mV or more
from VCM, when R1 or R2 is not finite and positive, when the grid has no point
at 1 kHz or 40 kHz, or when the density reads NaN, zero or negative. The last
case is the fully-on `nfet_g5v0d10v5` switch of the kit models.

## Added resistor part

The body of an xhigh_po unit is a voltage-dependent expression, which ngspice
treats as noiseless, so .noise lists only the head resistors of the feedback
network. The bench therefore adds the thermal noise of the bodies in power.
Both R1 units reach the input directly, and a unit of R2 reaches it with the
weight (R1/R2)^2, so all of R2 adds R1/R2 of the power of R1. The added
density is

    vn_added = sqrt(2 x 4kT R1 (1 + R1/R2))

with T the run temperature. R1 and R2 are read in the same phase from a 1 Hz
ac run, as the voltage across each resistor over the current of its input leg.
`tests/test_noise_bench.py` compares the added part with .noise of the same
amplifier stand-in around linear resistors of the measured values, at 125 C.
They agree within 0.003 % at 1 kHz and 40 kHz, while counting every unit
without its weight would read 125 nV/rtHz instead of 12.5 nV/rtHz.

ngspice does not apply the temperature coefficients of the kit's resistors to
xhigh_po, whose value is an equation, so R1 keeps nearly one value over
temperature within a resistor corner (4084.54 Ohm at ss_cold and 4075.16 Ohm
at ff_hot, both with high resistors). By the model card (body tc1 of
-1.47e-3 - 5e-7 times the sheet resistance, about -2.5e-3 per K, tc2 of
2.7e-6, tnom 25 C) R1 would be about 17 % higher at -40 C and 22 % lower at
125 C. The added part therefore reads about 8 % low at the cold corners and
13 % high at the hot corners. The figures below are as simulated.

## Results

Every locked corner was run once on the schematic, without mismatch. Both
phases printed the same values to five digits at every corner, so the table
gives one.

| Corner | temp_c | r1_ohm | r2_ohm | vn_40k_sim_nv | vn_40k_added_nv | vn_40k_nv | vn_1k_sim_nv | vn_1k_added_nv | vn_1k_nv | Run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 3554 | 355400 | 20.667 | 10.9088 | 23.3693 | 75.8486 | 10.9088 | 76.629 | 6.0 |
| ss_cold | -40 | 4084.54 | 408453 | 17.2448 | 10.3071 | 20.0903 | 66.1453 | 10.3071 | 66.9436 | 60.4 |
| ss_hot | 125 | 3014.47 | 301446 | 25.9338 | 11.5711 | 28.3981 | 87.6383 | 11.5711 | 88.3988 | 34.6 |
| ff_cold | -40 | 3020.78 | 302077 | 17.0463 | 8.86389 | 19.2132 | 66.8626 | 8.86389 | 67.4475 | 84.3 |
| ff_hot | 125 | 4075.16 | 407516 | 25.7642 | 13.4537 | 29.0654 | 88.5443 | 13.4537 | 89.5606 | 7.3 |
| sf_cold | -40 | 3021.26 | 302125 | 17.1342 | 8.86459 | 19.2915 | 66.437 | 8.86459 | 67.0258 | 56.8 |
| fs_hot | 125 | 4075.81 | 407581 | 26.0376 | 13.4548 | 29.3085 | 87.9542 | 13.4548 | 88.9774 | 11.7 |

The highest 40 kHz total is 29.31 nV/rtHz at fs_hot, against the row's
40 nV/rtHz. The output common mode stayed within 4.6 mV of VCM and every phase
line within 2.4 uV of its rail. The 1 kHz density is three to four times the
40 kHz one, as expected of the unchopped amplifier with its flicker noise.

The run times are the wall time of `signoff sim` for one corner on one core,
261 s for all seven. Each phase solves three operating points (op, ac and
.noise). At ss_cold, ff_cold and sf_cold every one of them falls back to gmin
stepping, and at ss_hot half of them do, so these corners take 6 to 14 times
as long as tt.

## Running the bench

You run one corner with

    signoff sim signoff/chopamp.toml noise --corner fs_hot

and the bench tests, which use the behavioural stand-in of `chopamp_ota` and
one kit run of the network, with

    .venv/bin/python -m pytest -v tests/test_noise_bench.py

The bench starts from `build/nodeset/chopamp.ns`, so `make build` must have
run first.
