masthead-lna datasheet
======================

masthead-lna is a low-noise amplifier macro for the mandatory UWB band (3168 to
4752 MHz, band group 1) on IHP SG13G2. It runs from 1.2 V and takes its bias from
the chip's 100 uA reference. It amplifies the antenna signal for the mixer of an
impulse-radio receiver with a noise figure of at most 1.80 dB and a gain of at
least 12.64 dB from 3200 to 4700 MHz at the typical corner. The circuit is a single
cascode with inductive source degeneration and an interstage matching inductor. The four coils (Lg, Ls, Li and
Lout) are placed outside the drawn core. No bias trim is applied: the bias is set by
the replica mirror alone, at every corner and mismatch sample reported here.

The macro contains no clocked logic. The en pin acts through an inverter and analog
switches in the bias block, so no logic bench, timing flow or logic fault applies.

Block diagram
-------------

::

                       vdd ----+------------+-----------+------------+
                               |            |           |            |
                              Lout        Rdamp       Cdec1,2      Rdec
                               |            |           |            |
                               +-----+------+          vss        Cdec3,4
                                     |                               |
                                   drain2 ----| Cout |---- rfout    vss
                                     |
                      vcas ------||  M2      (vcas: Rcas from vdd, Ccas to vss)
                                     |
                                   source2
                                     |
                                     Li
                                     |
                                   drain1
                                     |
   rfin --- Lg --- gate ---| Cin |--- g1 ----||  M1
                                     |           |
                                   Rfeed   Cex from g1 to source
                                     |           |
                                     vb         source --- Ls --- vss

   ibias --- M4 (gate on vcas) --- Rli --- M3 (gate on vb) --- Rls --- Msw (en) --- vss
     |                                       |
     +---- transmission gate (en), no DC ----+ vb

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - 50 ohm antenna port through Lg, no DC path to it
   * - rfout
     - output
     - to the mixer through Cout, DC blocked
   * - en
     - input
     - 1.2 V CMOS, high enables
   * - ibias
     - input
     - 100 uA sourced into the macro by the chip's reference
   * - vdd
     - supply
     - 1.2 V nominal
   * - vss
     - supply
     - ground

The ibias pin sits at about the gate-source voltage of the mirror device M3, from
0.601 V (ff_cold) to 0.713 V (ss_cold) over the corners (op bench, extracted). Your reference must hold
100 uA with the pin at up to 0.8 V, and the ibias_compliance row holds the macro to
that. With en low, the switch in the mirror's source opens, the reference delivers no
current, and the pin rises to the reference's own supply, so the reference must
tolerate an open load.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V (1.2 V nominal)
   * - Temperature
     - -40 to 85 C
   * - Reference into ibias
     - 100 uA, compliance to 0.8 V
   * - Source
     - 50 ohm
   * - Load
     - 50 ohm in parallel with 150 fF (the mixer)
   * - Coils, outside the core
     - Lg 4.26 nH, Ls 0.49 nH, Li 0.38 nH and Lout 5.98 nH, each with a Q of 10 at 4 GHz
   * - Antenna port
     - your 80 um pad (40 fF assumed) and the kit's diodevdd_2kv and diodevss_2kv ahead of Lg
   * - Supply lead
     - 0.5 ohm and 3 nH from the supply to vdd, the condition under which every figure
       holds (a longer lead: see Stability)
   * - Ground return
     - vss joined to the antenna's and the load's ground with no inductance between them,
       as in every figure; inductance in that return adds to Ls, carries the supply
       current and fails S11 and K

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C), with worst-case resistors and capacitors at the slow corners
and best-case ones at the fast corner. Every bench feeds the reference from a 1:1 PMOS
mirror on its own source at the supply voltage.

Figures
-------

Every figure in the table is judged by ``signoff`` against the specification's limit
(locked rows) or the macro's own limit (own rows). The table is written by ``make
datasheet-table`` from the values of the last ``make check``. Figures marked extracted come from the
drawn core, extracted with its capacitances, with the kit's RF device model on M1, M2 and
the replica, and with the coil models, the pad and the ESD pair attached. Figures
marked model come from the SystemVerilog model, whose parameters the model bench takes at
the same corner from its own ngspice runs of the extracted core. Stretch rows are printed
and gate nothing. Typical is the tt corner, and least and greatest are taken over every
corner (and every mismatch seed, where a row has them) of the run named in the last
column.

.. include:: datasheet_figures.rst

The stretch rows read as printed: NF at 4 GHz is 1.56 dB at tt (at most 3.5 dB,
met), supply power is 7.55 mW at tt (at most 7 mW, missed), and the core area is
printed. The power stretch row is missed because M1 runs at about 6.2 mA to hold S21 and
S11 with 1 dB of margin at the slow corners. The row stands in ``signoff/pending``.

The model rows compare the model with the transistors at each corner. The model holds
S21 flat within each sub-band at the value of the sub-band's centre, while the
transistors' S21 falls across a sub-band, so its S21 at 4 GHz reads 0.20 dB or less
from the transistors' (model row, sign-off run).

The plots below come from ``make plots`` on the present core (extracted, RF device model,
pad and ESD pair), and each names its run under it. The model's records
(``doc/records/p1db.txt`` and ``doc/records/pulse.txt``) come from ``make p1db`` and
``make pulse`` on the parameters of ``make model-params`` for the same core.

Gain and match
--------------

.. image:: sparams.png
   :alt: S21, S11 and S22 against frequency at the four corners

The plot shows the sparam bench at the four corners. S21 peaks below the band and falls
across it, by 5.6 to 6.3 dB from 3.2 to 4.7 GHz over the corners, so the gain
is least at the top of the band: 11.70 dB at ss_hot. The group delay varies by
221 ps or less across the band. S11 is at most -9.64 dB in the band.

The output is not a 50 ohm match. Cout and Lout are set for gain into the mixer's 50 ohm
and 150 fF, and S22 is -12.6 dB at 3168 MHz and -2.3 dB at 4752 MHz at tt. If your
mixer's input differs from that load, simulate the gain with the Touchstone files or the
transistors.

Noise
-----

.. image:: noise_figure.png
   :alt: Noise figure against frequency at the four corners

The noise bench runs .noise with the 50 ohm source at 290 K and a noiseless load. NF
rises toward the top of the band. It is 1.56 dB at 4 GHz and 1.80 dB at its worst
in the band at tt, and its worst value over the corners is 2.17 dB. The noise bench
prints each contributor's share of the output noise at 4 GHz and at 4.752 GHz, and
``doc/design.rst`` gives them as parts of F - 1.

Linearity
---------

.. image:: two_tone.png
   :alt: Fundamental and third-order products against input power, with the intercept

IIP3 is -4.97 dBm at tt, from the twotone bench (extracted, tones at 3.995 and 4.005 GHz,
-35 and -30 dBm per tone, the lesser of the two sidebands' intercepts through the -35 dBm
points).

The model's input P1dB at 4 GHz is -14.96 dBm at tt and -16.01 dBm at its lowest
(ss_cold), from its cubic, which follows the IIP3 that the model bench measures at each
corner (``make p1db``, recorded in ``doc/records/p1db.txt``). It is not the macro's P1dB:
the transistors compress at a lower input than that cubic, because drain2 swings about
vdd on Lout, and no bench runs the transistors in compression, so no P1dB of the macro
is given.

No largest input is rated. Before the gain is 1 dB compressed, drain2's swing takes M2
past the kit's 1.6 V device ratings (VGS_MAX and VDS_MAX of the LV MOS model card).

Stability
---------

.. image:: stability.png
   :alt: Rollett K and mu from 0.1 to 40 GHz at the four corners

From 0.1 to 12 GHz, Rollett's K is at least 1.30 and \|delta\| at most 0.994 at
every corner (sparam bench of the sign-off run, extracted), so the macro is
unconditionally stable there with the supply lead and ground return of Operating
conditions. The stability bench sweeps the same circuit to 40 GHz
(``make stability``, doc/records/stability.txt), where K and mu stay above 1 at every
corner with the RF device model, the pad and the ESD pair. K is least at 0.54 to
0.60 GHz over the corners, where the supply lead resonates with the on-chip bypass, and a
longer lead lowers K below 1 near its resonance. The coil models have no self-resonance,
so check the region above 12 GHz with your real coils.

Enable and power-down
---------------------

.. image:: enable.png
   :alt: Enable transient at the four corners

The function bench raises en at 20 ns through 1 kohm and lowers it at 1.32 us. The bias g1
settles within 1 % of its step in 284 ns at tt and at most 422 ns, against the
specification's 1000 ns. Supply power enabled is 7.55 mW at tt, and with en low the
current from the supply and the reference is at most 0.048 uA at the four corners
(sign-off run, extracted). That current is the transistors' leakage below threshold, and
it exceeds 0.048 uA at 85 C with typical or fast transistors, which none of the four
corners has.

The model's enable is a dead time followed by a first-order rise, fitted by the model bench
so that it settles to 1 % exactly when g1 does at the same corner.

ESD
---

The antenna port carries the kit's 2 kV ESD pair, but the macro as a whole does not hold a
2 kV human-body-model zap into rfin. ``make hbm`` (doc/records/hbm.txt) puts \|Vgs1\| at
20.8 V against the kit's 1.6 V limit, because Cin passes the pad's step to M1's gate. The HBM
class of the macro is therefore below 2 kV and is not yet established. Treat rfin as
ESD-sensitive until a gate clamp or a DC shunt coil is fitted.

Layout
------

.. image:: lna_core_layout.png
   :alt: Layout of the drawn core

The core measures 178.7 by 147.3 um (26,323 um2) and holds M1 and its replica M3 in one
row with dummies at both ends, M2, the bias block and the capacitors. It has zero errors
in the kit's DRC deck and matches its schematic in LVS (``signoff run
signoff/lna_core.toml``). The picture is drawn from ``build/layout/lna_core.gds`` by
``make layout-png``. The coils are placed outside the core, on the pins gate, source,
drain1, source2 and drain2.

Simulating with the model
-------------------------

``model/lna.sv`` (module ``lna``) is a real-number complex-baseband model for
chip-level simulation. Its inputs and outputs are the complex envelope (I and Q) around
the centre of one sub-band, sampled at 4.224 GS/s by the model itself. The input is the
incident voltage wave at the 50 ohm input (half the EMF of a 50 ohm source), and the
output is the voltage across the 50 ohm load, both in peak volts, so that a tone of
envelope amplitude A carries A^2/100 W and the small-signal gain equals S21.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - en
     - input logic
     - high enables; the output is exactly zero while it is low
   * - band
     - input logic [1:0]
     - sub-band 1, 2 or 3, centred at 3432, 3960 and 4488 MHz
   * - in_i, in_q
     - input real
     - input envelope, peak volts
   * - out_i, out_q
     - output real
     - output envelope, peak volts

Each sample, the model adds input-referred noise (variance 50 k T0 fs (F - 1) on each of
I and Q, from a seeded generator), applies the cubic y = x (1 - abs(x)^2 / A3^2) with
A3^2 = 100 ohm x 1 mW x 10^(IIP3/10), delays the result by the sub-band's group delay, and
multiplies it by the sub-band's gain and phase and by the enable envelope. An X on en or
a band outside 1 to 3 gives a zero output and an error message.

The parameters of a corner are written by the model bench into ``lna_corner.svh``, one
``localparam real`` line each. ``make model-params`` keeps the four corners' files in
``build/model/CORNER/``. The wrapper ``model/lna_corner.sv`` (module ``lna_corner``)
includes that file and passes every value to the model, so you instantiate it with the
same ports::

    lna_corner #(.SEED(1)) amplifier (
      .en(en), .band(band), .in_i(in_i), .in_q(in_q), .out_i(out_i), .out_q(out_q)
    );

Compile ``model/lna.sv`` and ``model/lna_corner.sv`` with ``iverilog -g2012 -I FOLDER``
(Icarus Verilog 13), where FOLDER holds the corner's ``lna_corner.svh``. If you keep the
parameters elsewhere, instantiate ``lna`` and pass them by name. The parameters at tt,
from ``make model-params`` (``signoff sim signoff/lna.toml model``, extracted), are:

.. list-table::
   :header-rows: 1

   * - Sub-band
     - Gain (dB)
     - Phase (deg)
     - Group delay (ps)
     - NF (dB)
   * - 1 (3432 MHz)
     - 18.46
     - 124.9
     - 325.7
     - 1.55
   * - 2 (3960 MHz)
     - 16.32
     - 74.5
     - 213.5
     - 1.56
   * - 3 (4488 MHz)
     - 13.67
     - 39.9
     - 157.6
     - 1.69

``make pulse`` runs a band group 1 pulse (Gaussian, 10 dB down at 3168 and 4752 MHz)
through the model sub-band by sub-band and checks each sub-band's delay against its
parameter (``doc/records/pulse.txt``).

Note these limits of the model. Gain is flat within a sub-band, so the model does not
show the tilt of S21 across a sub-band. Its noise is white only within
+-264 MHz of the centre, because the delay interpolator rolls it off outside. The cubic
is the same for every sub-band, and holds at its peak above abs(x)^2 = A3^2/3. The
transistors compress at a lower input than the cubic, so the model's P1dB is not the
macro's, and the model takes any input, while the macro rates no largest input (see
Linearity).

S-parameter files
-----------------

``make touchstone`` writes ``build/touchstone/lna_CORNER.s2p`` at the four corners: the
extracted macro with its coil models between two 50 ohm ports, with no mixer load,
enabled, on the benches' supply and reference, from 0.1 to 20 GHz in 10 MHz steps.
The files are not committed.
