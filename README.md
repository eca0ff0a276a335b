# masthead-lna

masthead-lna is a 1.2 V low-noise amplifier macro for the mandatory UWB band (3168 to
4752 MHz) on IHP SG13G2. It is a single cascode with inductive source degeneration and an
interstage matching inductor between the common-source and common-gate devices. It takes
a 50 ohm antenna port and drives the mixer (50 ohm in parallel with 150 fF). Its bias
comes from the chip's 100 uA reference through a replica mirror, and the en pin powers it
down. No bias trim is applied.

```
                     vdd ------+------------+-----------+
                               |            |           |
                              Lout        Rdamp       Cdec
                               |            |           |
                               +-----+------+          vss
                                     |
                                   drain2 ----| Cout |---- rfout
                                     |
                      vcas ------||  M2      (vcas: Rcas from vdd, Ccas to vss)
                                     |
                                   source2
                                     |
                                     Li
                                     |
                                   drain1
                                     |
 rfin --- Lg --- gate ---| Cin |--- g1 -----||  M1
                                  |   |          |
                              Rfeed   +-- Cex -- source
                                  |              |
 ibias --- switch (en) --- M3 (vb)               Ls
                                                 |
                                                vss
```

The core (transistors, resistors and capacitors) is placed between the four coils, which
are lumped models with a Q of 10 at 4 GHz. Leaf cells are xschem schematics in
`xschem/`, and the levels above them are SPICE in `netlist/`. The design is described in
`doc/design.rst`, its review in `doc/design_review.rst` and the failures met on the way in
`doc/failures.rst`.

## Results

Figures are from the schematic with estimated wire loads, from one whole run of
`signoff run signoff/lna.toml` (`make check`). The core is not drawn yet, so no figure
comes from an extracted layout, and the SystemVerilog model does not exist yet.

| Row | Limit | Typical (tt) | Worst, corner | Source |
| --- | --- | --- | --- | --- |
| S21, 3.2 to 4.7 GHz | at least 10 dB | 12.0 dB | 10.8 dB, ss_hot | schematic |
| NF, 3.168 to 4.752 GHz, from .noise | at most 4.5 dB | 1.69 dB | 2.13 dB, ss_hot | schematic |
| S11, 3.168 to 4.752 GHz | at most -8 dB | -9.3 dB | -9.1 dB, ff_cold | schematic |
| Rollett K, 0.1 to 12 GHz | above 1 | 2.10 | 2.05, ff_cold | schematic |
| \|delta\|, 0.1 to 12 GHz | below 1 | 0.992 | 0.994, ss_cold | schematic |
| S12, 1 to 8 GHz | at most -30 dB | -32.8 dB | -32.4 dB, ff_cold | schematic |
| S21 over mismatch (20 seeds) | at least 10 dB | 11.8 to 12.2 dB | 11.8 dB, tt | schematic |
| IIP3 at 4 GHz, tones 10 MHz apart | at least -10 dBm | -2.9 dBm | (typical only) | schematic |
| Power, enabled | at most 10 mW | 7.8 mW | (typical only) | schematic |
| Transient gain at 4 GHz after enable | at least 10 dB | 14.4 dB | 13.2 dB, ss_hot | schematic |
| Enable to settled bias | at most 1000 ns | 285 ns | 430 ns, ss_cold | schematic |
| Current, disabled | at most 1 uA | 0.035 uA | 0.053 uA, ss_hot | schematic |
| Model S21 at 4 GHz against the transistors | at most 0.5 dB | not built | | |
| NF at 4 GHz (stretch) | at most 3.5 dB | 1.45 dB | (typical only) | schematic |
| Power, enabled (stretch) | at most 7 mW | 7.8 mW, missed | (typical only) | schematic |
| Core area (printed) | | not drawn | | |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C), with worst-case passives at the slow corners and best-case ones at
the fast corner. The typical column is also what `make` prints.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| rfin | input | 50 ohm antenna port, no DC on it |
| rfout | output | to the mixer, DC blocked |
| en | input | 1.2 V CMOS, high enables |
| ibias | input | 100 uA sourced by the chip's reference into the macro |
| vdd | supply | 1.2 V (1.08 to 1.32 V) |
| vss | supply | ground |

With en low, the series switch opens and the reference delivers no current, so the ibias
pin rises to the reference's own supply. The macro has no clocked logic. The en pin acts
through an inverter and switches in lna_bias, so no logic bench or timing flow applies.

## Benches

Every bench is a plain ngspice deck in `benches/`. The supply is fed through 0.5 ohm and
3 nH of lead, the reference is the output of a 1:1 PMOS mirror on its own 1.2 V, and en
comes through 1 kohm. The load is 50 ohm in parallel with 150 fF.

| Bench | Analysis | Figures |
| --- | --- | --- |
| op | operating point and a short AC run | gm, gm/gds, Cgs, Cgd, Vgs, Vds of M1 and M2, gm1 Zd1 and the Miller capacitance |
| sparam | .sp, 0.1 to 12 GHz in 4 MHz steps | S21, S11, S12, K, \|delta\|, Re{Zin} |
| noise | .noise across the band, source at 290 K, noiseless load | NF, share of each contributor group |
| twotone | transient, two tones at 3.995 and 4.005 GHz | IIP3, IM3 slope |
| function | transient, en pulse with a -30 dBm tone at 4 GHz | gain, settling, power, disabled current |

Two slips are planted in copies of the project by `signoff run` and must each fail a row:
Ls typed ten times too large (`tests/faults/ls_tenfold.patch`, the s11 row) and the supply
bypass left out (`tests/faults/no_supply_bypass.patch`, the s21 row).

The RF figures are computed by the `rfmeasure` package (scikit-rf for K and |delta|), which
the benches' post scripts call. Its tests are in `tests/`.

## Commands

| Command | What it does |
| --- | --- |
| `make` | netlists the leaf cells and runs every bench at the typical corner, ending with a table of the figures |
| `make check` | the test command: the pytest tests, `signoff run signoff/lna.toml`, then the pending list |
| `make op` | prints the operating point at the typical corner |

## Tools

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
scikit-rf, NumPy, SciPy and pytest, and `signoff`, the sign-off command installed on the
machine. `signoff` runs the benches at the typical, slow and fast corners and over
mismatch, and holds each figure to the locked rows in `signoff/lna.limits.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed stands in `signoff/pending`, which lists every row not met and every part of the
specification not built yet. `.ci/run` installs the Python packages and runs `make check`.
