# chopamp_rfb, the feedback network

`chopamp_rfb` sets the gain of `chopamp`. VINP reaches the summing node SUMP
through R1, and SUMP returns to OUTM through R2. The other half is the mirror
image, so the differential gain is +R2/R1 and the feedback factor is
R1/(R1 + R2). This is the configuration of Design of a Thermocouple Signal
Conditioner, Section 2.2.1 (Fig. 2.8). R1 is one unit and R2 is 100 units of
the same resistor in series, so the gain of +100 (40.00 dB) is set by a count
of identical units.

| Pin | Direction | Description |
|---|---|---|
| VINP, VINM | input | thermocouple input, -11.6 mV to +22.2 mV differential, with its common mode held at VCM; through R1 |
| SUMP, SUMM | inout | summing nodes, to the opamp inputs |
| OUTP, OUTM | inout | opamp outputs, through R2 |
| VSS | supply | guard ring, dummies and resistor bodies |

VINP and VINM reach the summing nodes through R1, so the opamp's input common
mode follows the common mode of the inputs; hold it at VCM, the common-mode
pin of `chopamp`. The gain figures are for a source of no resistance, and the
benches drive VINP and VINM from ideal sources. A source resistance Rs in each
leg adds to R1 and lowers the gain by 20 log10(1 + Rs/R1).

## Unit

Every unit is a `sky130_fd_pr__res_xhigh_po_5p73` of 5.73 um width. Its
length is the one design value of the network and is held in
`designs/chopamp/sizing.toml`.

| Quantity | Value | Source |
|---|---|---|
| unit length | 10 um | sizing |
| unit area W·L | 57.3 um^2 | sizing |
| R1 at tt, 27 C | 3557 Ohm | `pirto.rfb.unit_resistance_ohm`, and ngspice on the kit model in `tests/test_rfb_unit.py` |
| unit mismatch, 1 sigma | 21.5 Ohm (0.61 %) | `pirto.rfb.unit_sigma_ohm`; 20.9 Ohm over 300 instances in `tests/test_rfb_unit.py` |
| gain spread, 1 sigma | 0.053 dB | `pirto.rfb.gain_sigma_db` |
| R1 noise, both legs | 10.9 nV/rtHz at 27 C | `pirto.rfb.r1_noise_v_rthz` |

The kit's body mismatch of xhigh_po is 4.64 %·um/sqrt(W·L), and R1 is a
single unit, so R1 sets the gain spread. The length was chosen as the shortest
that keeps 3 sigma of gain spread under 0.16 dB while R1 stays near the middle
of the 2 kOhm to 5 kOhm window, because the thermal noise of R1 enters the
noise budget directly. A unit of 6 um would give 2.1 kOhm but 0.20 dB at
3 sigma.

## Array

The 202 active units stand in five rows of 43 columns, with the length of each
unit vertical.

| Columns | Content |
|---|---|
| 0 to 19 and 21 to 40 | R2 strings, interdigitated by column (even columns SUMP to OUTM, odd columns SUMM to OUTP) |
| 20 | R1 of each half in rows 1 and 3, dummies in rows 0, 2 and 4 |
| -1 and 41 | dummies at both ends of every row |

The two halves of the array are mirror images about column 20, so both R2
strings have their centroid in the middle of the array. The two R1 units sit
symmetrically about the same point. Each column of an R2 string holds five
units in series, joined by metal1 straps across the gaps between rows, and
neighbouring columns of the same string are joined alternately across the top
and bottom margins. Links of the SUMP string run in metal1 and those of the
SUMM string in metal2, because the links of the two strings cross. Metal3
carries the summing nodes and the pins.

The whole array sits in a closed ring of p-tap, contacted through li1 and
metal1 and labelled VSS. The dummies and the resistor bodies are tied to it.
`layout/rules/guard_ring.py` checks the ring on the built layout.

The summing nodes are labelled on the head of their R1 unit. Wire resistance
in the R1 path moves the gain directly, while the same wire in the R2 path is
divided by 100. In an earlier layout of issue 2, with the labels at the R2
end of the centre column and narrow lines, a signoff run with wire resistance
gave 30 values 0.037 dB lower than the run without it, about 15 Ohm added to
R1. The lines
that carry the R1 current are therefore wide, with via arrays over the unit
heads. When you place the cell in `chopamp`, land the opamp inputs on SUMP and
SUMM from metal4 over these labels.

## Building

```
make build/layout/chopamp_rfb.gds
signoff run signoff/chopamp.toml --only drc,lvs,pex
```

The generator `layout/chopamp_rfb.tcl` reads the parameters that
`pirto layout-params` writes from the sizing. It also writes
`build/layout/chopamp_rfb.links.tsv`, the position of every strap between
rows, which the `opened_unit` fault uses to cut one unit out of the SUMP
string.

## Results

The figures below are from `signoff run signoff/chopamp.toml` of issue 2,
with wire resistance extracted (`parasitics = "rc"`).

| Item | Result |
|---|---|
| DRC (KLayout deck and Magic full rules) | no violation |
| LVS | 215 devices and 7 ports match |
| area | 24316 um^2 (273.95 um x 88.68 um) |
| wiring | 659.1 fF |
| gain_mismatch, 30 samples at tt | 39.922 dB to 40.083 dB, limit 39.8 dB to 40.2 dB |
| opened_unit fault | caught by gain_mismatch, 45.96 dB to 46.13 dB |

The limit row holds every one of the 30 samples. Their spread of 0.161 dB
from least to greatest is close to the 3 sigma of the hand calculation.
