# masthead-lna

masthead-lna is a 1.2 V low-noise amplifier macro for the mandatory UWB band (3168 to
4752 MHz) on IHP SG13G2. It is a single cascode with inductive source degeneration and an
interstage matching inductor between the common-source and common-gate devices. It takes
a 50 ohm antenna port and drives the mixer (50 ohm in parallel with 150 fF). Its bias
comes from the chip's 100 uA reference through a replica mirror, and the en pin powers it
down. No bias trim is applied.

```
                     vdd ------+------------+-----------+-------------+
                               |            |           |             |
                              Lout        Rdamp       Cdec1,2       Rdec
                               |            |           |             |
                               +-----+------+          vss         Cdec3,4
                                     |                                |
                                   drain2 ----| Cout |---- rfout     vss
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
                                    |            |
                                  Rfeed    Cex from g1 to source
                                    |            |
                                    vb           source --- Ls --- vss

 ibias --- M4 (gate on vcas) --- Rli --- M3 (gate on vb) --- Rls --- Msw (en) --- vss
   |                                       |
   +---- transmission gate (en), no DC ----+ vb
```

The core (transistors, resistors and capacitors) is placed between the four coils, which
are lumped models with a Q of 10 at 4 GHz. The antenna port carries the pad (40 fF, the
project's estimate for an 80 um TopMetal2 pad) and the kit's 2 kV ESD pair ahead of Lg.
Leaf cells are xschem schematics in `xschem/`, and the levels above them are SPICE in
`netlist/`. The datasheet, written for
the chip designer who places the macro, is `doc/datasheet.rst`. The design is described in
`doc/design.rst`, its review in `doc/design_review.rst` and the failures met on the way in
`doc/failures.rst`.

## Results

Figures are from the extracted core (capacitance only) with the kit's RF device model on
M1, M2 and the replica, and with the coil models, the pad and the ESD pair attached, from
one whole run of `signoff run signoff/lna.toml` (`make check`), except where the
source column says otherwise. Model figures come from the SystemVerilog model, whose
parameters the model bench takes from its own runs of the extracted core at the same
corner.

| Row | Limit | Typical (tt) | Worst, corner | Source |
| --- | --- | --- | --- | --- |
| S21, 3.2 to 4.7 GHz | at least 10 dB | 12.64 dB | 11.70 dB, ss_hot | extracted |
| NF, 3.168 to 4.752 GHz, from .noise | at most 4.5 dB | 1.80 dB | 2.17 dB, ss_hot | extracted |
| S11, 3.168 to 4.752 GHz | at most -8 dB | -9.69 dB | -9.64 dB, ss_hot | extracted |
| Rollett K, 0.1 to 12 GHz | above 1 | 1.36 | 1.30, ss_cold | extracted |
| \|delta\|, 0.1 to 12 GHz | below 1 | 0.992 | 0.994, ss_cold | extracted |
| S12, 1 to 8 GHz | at most -30 dB | -34.1 dB | -33.9 dB, ss_hot | extracted |
| S21 over mismatch (20 seeds, tt) | at least 10 dB | 12.45 to 12.90 dB | 12.45 dB, tt | extracted |
| S21 over mismatch (20 seeds, ss_hot, own row) | at least 10 dB | 11.55 to 11.92 dB | 11.55 dB, ss_hot | extracted |
| IIP3 at 4 GHz, tones 10 MHz apart, lesser sideband | at least -10 dBm | -4.97 dBm | (typical only) | extracted |
| Power, enabled | at most 10 mW | 7.55 mW | (typical only) | extracted |
| Transient gain at 4 GHz after enable | at least 10 dB | 16.05 dB | 14.99 dB, ss_hot | extracted |
| Enable to settled bias | at most 1000 ns | 284 ns | 422 ns, ss_cold | extracted |
| Current, disabled | at most 1 uA | 0.036 uA | 0.048 uA, ss_hot | extracted |
| M1 to M3 ratio against the drawn 64 (own row) | at most 5 % | 0.68 % | 1.99 %, ss_cold | extracted |
| ibias pin voltage (own row) | at most 0.8 V | 0.638 V | 0.713 V, ss_cold | extracted |
| M4 Vds - Vdsat (own row) | at least 0 V | 0.057 V | 0.033 V, ff_cold | extracted |
| \|gm1 Zd1\| in the band (own row) | at most 2 | 2.13, missed | 2.27, ff_cold, missed (signoff/pending) | extracted |
| Model S21 at 4 GHz against the transistors | at most 0.5 dB | 0.201 dB | 0.204 dB, ff_cold | model against extracted |
| Model S21 at 4 GHz (own row) | at least 10 dB | 16.32 dB | 15.25 dB, ss_hot | model |
| Model testbench checks missed (own row) | at most 0 | 0 | 0 | model |
| NF at 4 GHz (stretch) | at most 3.5 dB | 1.56 dB | (typical only) | extracted |
| Power, enabled (stretch) | at most 7 mW | 7.55 mW, missed | (typical only) | extracted |
| Core area (printed) | | 26,323 um2 (178.7 x 147.3 um) | | layout |

The drawn core has zero errors in the kit's DRC deck and matches its schematic in LVS
(`signoff run signoff/lna_core.toml`). The specification asks for IIP3 on the schematic;
the twotone bench runs on the extracted core, which holds the schematic and its wiring.

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C), with worst-case passives at the slow corners and best-case ones at
the fast corner. The design, its margins, the crossings between the corners, the spread
over mismatch and an RC extraction are in `doc/design.rst`.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| rfin | input | 50 ohm antenna port, no DC on it |
| rfout | output | to the mixer, DC blocked |
| en | input | 1.2 V CMOS, high enables |
| ibias | input | 100 uA sourced by the chip's reference into the macro |
| vdd | supply | 1.2 V (1.08 to 1.32 V) |
| vss | supply | ground |

The macro asks of the chip's reference that it hold 100 uA with the ibias pin at up to
0.8 V. With en low, the switch in the mirror's source opens and the reference delivers no
current, so the ibias pin rises to the reference's own supply. The macro has no clocked
logic. The en pin acts through an inverter and switches in lna_bias, so no logic bench or
timing flow applies.

## Layout

The core of transistors, bias, resistors and capacitors is drawn by `layout/lna_core.tcl`
in Magic, and `make layout` builds `build/layout/lna_core.gds` (no GDS is committed).
The coils stay outside the core. The vss bottom plates, guard rings and resistor rings
return through one vss grid on Metal5 and TopMetal1, with five vss pins on Metal5 at the
core's edges. `signoff/lna_core.toml` holds the core to zero errors in
the kit's DRC deck, an LVS match and the S21 row on the core alone, and
`signoff/lna.toml` simulates every row on the extracted core.

M1, M2, the replica M3 and the off fingers of M1's row are simulated with the kit's RF
variant (rfmode=1), finger by finger as extraction writes them, because the variant adds
its gate resistance once an instance. Magic does not pass rfmode, so `make extracted` runs
`signoff extract` and `scripts/rf_netlist.py` adds rfmode=1 to those fingers, which it
finds by their nets and counts against the drawn 64, 56, 1 and at least 2. It then joins
identical fingers on the same nets into one instance with the kit device's m, which is the
same circuit on a capacitance-only extraction (the kit scales mismatch by sqrt(m w l)) and
keeps the transient benches to minutes on the RF variant's non-quasi-static model. Both configurations sign the core off
on the result, `build/rf/lna_core.spice`, through the `extracted` key and the `core_netlist`
entry of `[vars]`, and every fault that changes the schematic or the layout rebuilds it.
`make layout-png` redraws the picture in `doc/lna_core_layout.png`.

## Model

`model/lna.sv` is a real-number complex-baseband model of the macro in SystemVerilog, for
chip-level simulation. It takes the complex envelope of the input around the centre of
one of the three 528 MHz sub-bands (3432, 3960 and 4488 MHz) and gives that of the
output, with each sub-band's gain, phase and group delay, input-referred noise from the
noise figure, a cubic from IIP3, and the enable's dead time and time constant. The
`model` bench simulates the extracted core at each corner, writes the model's parameters
(`lna_corner.svh`), runs the self-checking testbench `model/lna_tb.sv` in Icarus Verilog
and prints the difference between the model's S21 at 4 GHz and the transistors' as
`error_db`. `make model-params` keeps the parameter files of the four corners in
`build/model/`, and `model/lna_corner.sv` instantiates the model with the file of one
corner. How to use the model is in the datasheet.

## Benches

Every bench is a plain ngspice deck in `benches/`. The supply is fed through 0.5 ohm and
3 nH of lead, the reference is the output of a 1:1 PMOS mirror on a source at the supply
voltage, and en comes through 1 kohm. The load is 50 ohm in parallel with 150 fF.

| Bench | Analysis | Figures |
| --- | --- | --- |
| op | operating point and a short AC run | supply and reference currents, ibias pin voltage, M1 to M3 ratio, Vds of M1 and M2, gm1 Zd1 |
| sparam | .sp, 0.1 to 12 GHz in 4 MHz steps | S21, S11, S12, K, \|delta\|, Re{Zin}, input resonance and loop Q, supply current |
| noise | .noise across the band, source at 290 K, noiseless load | NF, share of each contributor group |
| twotone | transient, two tones at 3.995 and 4.005 GHz | IIP3 (the lesser of the two sidebands), IM3 slope |
| function | transient, en pulse with a -30 dBm tone at 4 GHz | gain, its difference from S21, settling, power, disabled current |
| devices (schematic) | operating point | gm, gm/gds, Cgs, Cgd, Vgs, Vth and Vds - Vdsat of each MOS, Miller capacitance |
| stability | .sp, 0.1 to 40 GHz | least K and mu, greatest \|delta\| from 1 GHz |
| model (command) | .sp, .noise at the sub-band centres, a 75 ns two-tone at 3.92 and 4.00 GHz, the enable transient, then the model in Icarus | model gain, group delay and NF per sub-band, IIP3, settling, testbench misses, error_db |
| model_gain (command) | .sp, then the model's small-signal checks | model S21 at 4 GHz, gain and group delay per sub-band |
| touchstone | .sp, 0.1 to 20 GHz, two 50 ohm ports and no mixer load | a Touchstone file per corner |
| hbm | transient, 100 pF at plus and minus 2 kV through 1.5 kohm into rfin, macro unpowered | peak \|Vgs\| of M1, peak \|Vds\| of M1 and M2, pad and vdd excursions |
| hbm_clamp, clamp_load (command) | the hbm deck, and an operating point, with a proposed clamp at g1 added to a copy of the extracted core | the hbm figures, and the clamp's capacitance and leakage at bias |

The devices bench reads devices by their schematic names, which extraction renumbers, so
it runs on the schematic only, from `mk/crossings.toml`, with the stability bench and the
crossing corners. Those runs stay outside CI.

Five slips are planted in copies of the project by `signoff run` and must each fail a
check: Ls typed ten times too large (`tests/faults/ls_tenfold.patch`, the s11 row), Li
typed ten times too large (`tests/faults/li_tenfold.patch`, the s21 row), Lout typed ten
times too large (`tests/faults/lout_tenfold.patch`, the model_s21 row, through the model's
parameters), the supply bypass left out of schematic and layout
(`tests/faults/no_supply_bypass.patch`, the k row), and the cuts to Ccas's top plate left
out of the layout (`tests/faults/layout_open_ccas.patch`, LVS of lna_core).

The RF figures are computed by the `rfmeasure` package (scikit-rf for K and |delta|), which
the benches' post scripts call. Its tests are in `tests/`.

## Commands

| Command | What it does |
| --- | --- |
| `make` | netlists the leaf cells, builds the layout and runs every bench at tt, ending with a table of the figures and a list of the rows missed at tt; it fails only when a run fails |
| `make check` | the test command: the pytest tests, `signoff run` on `signoff/lna.toml` and `signoff/lna_core.toml`, then the pending list |
| `make op` | the op bench on the extracted core and the devices bench on the schematic, at tt |
| `make layout` | the core's GDS in `build/layout/` |
| `make crossings` | op, sparam and noise at four crossings of the corners, with a table |
| `make mismatch` | the sparam bench over 20 mismatch seeds at tt, with the spread of S21, S11 and supply current |
| `make extracted` | `build/rf/lna_core.spice`, the extracted core with the RF variant on its RF fingers, which both configurations sign off on |
| `make rc` | S21, S11 and NF on an RC extraction beside the C-only one, and the wiring resistance of M1's and M2's paths |
| `make fringe` | sparam and noise at the four corners with the outer gate fringe put back on the RF fingers, with a table |
| `make rfmode-record` | the RF variant against the quasi-static one at the four corners, recorded in `doc/records/rfmode.txt` |
| `make hbm` | the HBM zap with and without the proposed gate clamp, recorded in `doc/records/hbm.txt` |
| `make stability` | K, mu and \|delta\| from 0.1 to 40 GHz at the four corners, and the reflections that the bench terminations see |
| `make tolerance` | every locked row with each coil at 0.95 and 1.05, 20 fF more on gate and drain2, the RC extraction and 20 seeds at ss_hot; rewrites the table in `doc/design.rst` |
| `make interstage` | S21 and NF with Li as designed and shorted |
| `make records` | stability, crossings, mismatch, rc, fringe and interstage, each kept in `doc/records/` |
| `make model-params` | the model bench at the four corners, keeping each `lna_corner.svh` in `build/model/` |
| `make p1db` | the model's output power against input power at 4 GHz to 1 dB compression, recorded in `doc/records/p1db.txt` (runs `make model-params` first when `build/model/` lacks a corner) |
| `make pulse` | a band group 1 pulse through the model, sub-band by sub-band, recorded in `doc/records/pulse.txt` |
| `make plots` | the benches behind the datasheet's plots, then the plots in `doc/` (installs matplotlib) |
| `make redraw-plots` | the plots again from the runs in `build/plots/` |
| `make touchstone` | `build/touchstone/lna_CORNER.s2p` at the four corners |
| `make datasheet-table` | the datasheet's table of figures from the last `make check` |

The table that `make` prints names each figure as bench.figure, in these units: `_db` in
dB, `_dbm` in dBm, `_ghz` in GHz, `_ma` and `_ua` in mA and uA, `_mw` in mW, `_ns` in ns,
`_ohm` in ohm, `_ff` in fF, `_ms` in mS, `_pct` in percent, and `_v`, `_vds` and
`_margin` in volts. k_min, delta_max, mu_min, mirror_ratio, gm1_zd1 and im3_slope have no
unit. The `share_*_pct` figures are each contributor group's part of the output noise at
4 GHz (and `_top_` at 4.752 GHz).

## Set-up

You need ngspice 45, xschem, Magic, netgen, Icarus Verilog 13 and KLayout with its Python
module (the `klayout` package), the IHP SG13G2 PDK, Python 3 with scikit-rf, NumPy, SciPy
and pytest, and `signoff`, the sign-off command installed on the machine. Set `PDK_ROOT`
to the folder that holds `ihp-sg13g2`; the make files stop with a message when it does
not. xschem needs a `.xschem` folder in `HOME`, which the make files create. `make plots`
installs matplotlib for its plots. `.ci/run` installs the Python packages and runs
`make`, then `make check`.

## Sign-off

`signoff` runs the benches at the typical, slow and fast corners and over mismatch, and
holds each figure to the locked rows in `signoff/lna.limits.toml` and
`signoff/lna_core.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`, which
lists every row not met and every part of the specification not built yet.
