Design failures
===============

Each note gives what failed, the cause and the fix. Every figure is from the schematic.
The first two notes quote the sizing runs: a flat copy of the schematic with the same kit
devices and an ideal 100 uA reference, run directly with ngspice at each corner outside the
project's benches, to which the wire loads were added during the search. The others quote
the bench or run that they name.

Plan sizes miss gain and match
------------------------------

The first cut from the budget (M1 of 55 fingers of 2.5 um, Cex 0.38 pF, Ls 0.55 nH, Lg 3.16 nH,
Li 1.2 nH, Lout 3 nH) gave S21 of 9.5 dB and S11 of -7.2 dB at 4.7 GHz at tt, and
7.8 dB and -5.7 dB at ss_hot. Re{Zin} sat at 26 to 34 ohm across the band.

The cause was the Miller capacitance of M1. Cgd1 is 58 fF of overlap at that width and
gm1 Zd1 is close to 2, so the gate saw about 0.67 pF in place of 0.5 pF. Vgs1/Vs fell and
Re{Zin} fell with it. The mirror also gave 1:47 and not 1:55, because M3 sits at
0.66 V drain-source and M1 at 0.47 V, so M1 carried 4.7 mA.

The sizes were then found by a search over the four corners that maximised the least
margin of S21, S11, S12, K and power at once. M1 became 82 fingers of 2.8 um with Cgs1
supplying most of Ct, Cex shrank to 0.08 pF, and the current rose to 6.4 mA. The output
match moved to a higher R2 (Cout 0.42 pF, Lout 4.73 nH) so that the output tank lifts the
top of the band.

Supply lead costs gain
----------------------

In the sizing runs at the early sizes, 3 nH and 0.5 ohm of supply lead with a 10 pF
bypass took 1.1 dB off S21 at 3.2 GHz at tt, against a supply with no lead inductance,
because Lout returned through the bypass and the lead. The bypass was raised to 20 pF
(two 82 x 82 um cap_cmim), which cut the loss to 0.5 dB in the same runs.

Source resistor not at 290 K
----------------------------

The noise bench first set ``temp=16.85`` on the source resistor. In ngspice 45 this
instance parameter acts as an offset from the nominal temperature in .noise, so the
source made noise at 317 K, and the noise bench at tt read NF about 0.2 dB high at the
sizes of that time. The bench now sets ``dtemp`` from the circuit temperature in its
control block (16.85 C less ``$temp``), and the post script checks from the device shares
that the source is at 290 K.

Two-tone record too short
-------------------------

The two-tone bench first settled for 40 ns with a 10 ps step. Its IM3 products stood only
17 dB above the spectrum floor, and the post script rejected the record. The internal step
is now 2.5 ps against the 10 ps output step, because ``linearize`` flattened the tones by
0.35 dB when the two were equal, and the record settles for 150 ns before its 200 ns
window.

The levels also moved from -30 and -25 dBm per tone to -35 and -30 dBm. Once the current
was raised, the IM3 slope between -30 and -25 dBm read 3.5 at tt and 3.8 at ff_cold, so
the upper level was past the weakly nonlinear range and the post script's slope check
(3 within 0.5) failed. At -40 dBm the IM3 product moved by 1 dB between a 2.5 ps and a
1.25 ps step, so that level was too close to the floor.

Bias feed resistance
--------------------

The rhigh feed drawn 1 x 7.4 um gave 11.1 kohm in a DC run of lna_bias at tt, because
the kit narrows rhigh by 0.04 um on each side and adds about 161 ohm of heads. It is
1 x 6.66 um (10.0 kohm).

Mirror ratio set by the drain voltage
-------------------------------------

The first cut's M3 was diode-connected, so it ran at Vds = Vgs3 (0.61 to 0.71 V), while
M1 ran at vcas less Vgs2 (0.32 V at ss_cold, 0.61 V at ff_cold). With gm1/gds1 of 12 to
21, the op bench gave an M1 to M3 ratio of 61 to 72 against the drawn 82 at the four
corners, and M1 carried 5.6 to 7.0 mA. The coil models also lift M1's source by the
DC drop across Ls and hold drain1 below source2 by the drop across Li, each about 10 mV,
which alone is several percent of mirror error.

The bias is now a replica: a cascode M4 with its gate on vcas holds M3's drain at
V(drain1), and two short rppd resistors (Rli, Rls) copy the coils' DC drops at the mirror
ratio. The first replica, with M4 at M2's current density, read 83.9 to 84.7 against 82,
because M4 runs at a lower Vds than M2. M4 was widened (now 1.5 times M2's width for its
current).

Exact mirror overran headroom and power
---------------------------------------

Once the mirror was exact at 82:1, M1 carried 82 times the delivered current, 7.5 to
8.3 mA. The op bench gave M1 only 0.071 V of Vds - Vdsat at ss_hot, and the function
bench gave 9.75 mW at tt, 0.25 mW under the row. M1 is now 64 fingers of 3.6 um (the
same width) with M3 one finger of 3.6 um, so the ratio is 64:1. M2 was widened from
140 to 179.2 um to lower Vgs2, which sets M1's drain at vdd - Vgs2. The devices bench
(schematic) now gives M1 0.166 to 0.173 V of Vds - Vdsat at 1.08 V.

Reference pin left the reference no compliance
----------------------------------------------

The first cut passed the reference current through a transmission gate, which dropped
0.15 to 0.2 V because its NMOS was nearly off at the slow corners. The ibias pin sat at
0.80 to 0.87 V, and the bench's PMOS reference run from the macro's supply delivered only
78.5 uA at ss_hot. The switch that opens the reference path is now an NMOS in M3's source,
driven by en with a full gate drive, and the transmission gate only joins the pin to vb,
where it carries no DC. The op bench gives a pin voltage of 0.60 to 0.71 V.

Transient gain read low
-----------------------

The function bench read the gain at 4 GHz 0.44 dB below S21 at 4 GHz at tt (14.45 against
14.89 dB on the first cut's schematic), because gear with a 10 ps internal step damps the
tone. The gain is now taken with a fine internal step, and the bench prints its difference
from the small-signal gain of the same circuit (gain_vs_s21_db).

Function bench too slow on the extracted core
---------------------------------------------

The extracted core holds every finger as its own device, and the function bench's 1.2 us
transient with the tone on ran over 15 minutes at one corner: gear held its step near
8 ps even with a 20 ps limit (200 ns took 106 s at tt). The gain now comes from a 25 ns
run at a 2.5 ps step with en held high from time zero, and the enable run carries no tone,
at steps up to 200 ps. The bench takes about 50 s a corner (``signoff sim signoff/lna.toml
function``, extracted).

Start-up read short
-------------------

The function bench took the settled bias as the mean of a late window that had not quite
reached its final value, so settle_ns read short, and its 800 ns pulse could not show a
settling time above about 750 ns against the 1000 ns row. The settled value is now the
enabled operating point, taken from the gain run, the pulse lasts 1.3 us, and the bias must
stay within 1 % for its last 100 ns. A check for a bias that never moves tested for an
exactly zero band and could not fire, and now asks for a step of at least 10 mV.

Benches blind to the extracted core
-----------------------------------

signoff renumbers the devices of the extracted core, so the op bench's device probes
(@n.xdut.xcore.xcs.xm1...) all failed and the mirror rows went unmeasured, and the noise
post stopped on "devices that match no group". The op bench now reads only node voltages
and the currents of the coil models and the reference, and the device figures moved to a
bench that runs on the schematic (devices). The noise post places each extracted device
by its nets in the run's netlist.

Layout capacitance took the gain and match
------------------------------------------

The first drawing of the core, extracted, put 76 fF on g1 (10 fF estimated, most of it
Cin's bottom plate), 72 fF between drain1 and source and 45 fF between drain2 and
source2. The last two came from the MOS generator's full-length Metal1 and Metal2 strips
on every source and drain. The drain2 to source2 capacitance bypasses the cascode: in a
run of the extracted core without it, Rollett K at 12 GHz rose from 1.07 to 2.1 at
ss_cold and S21 by 0.25 dB. M1 and M2 now have their drain and source vias at opposite
ends of the fingers, drain straps on Metal4, and contacts over 75 % (M1) and 60 % (M2) of
each finger, which leaves 29 and 15 fF. The coils, Cex, Cout and Rdamp were then retuned
on the extracted core.

Wiring resistance took 0.7 dB
-----------------------------

The first RC extraction (``make rc``) gave S21 0.7 dB under the C-only figure, 9.91 dB at
ss_hot against the 10 dB row. Its wiring resistance from each pin to all the fingers was
2.13 ohm on drain1, 1.13 on source2, 1.60 on drain2, 1.61 from Cin to M1's gates and
0.51 on source. drain1 and source2 sit in the interstage, where the impedance is about
1/gm2, so each ohm there costs gain. The drain1 strap now runs on Metal5 and TopMetal1
with its pin at the middle of the row, g1 reaches the gates through Metal3 and Metal4
sheets, and source2 and drain2 carry Metal5 over Metal4. The straps added about 8 fF to
drain1 and 4 fF to source2, which cost 0.15 dB of C-only S21 before the coils were
retuned.

Two traps were met on the way. A Metal5 bar over drain2 reached Cout's Metal5 plate and
shorted drain2 to rfout (LVS). A strap covered by vias from end to end extracted as if the
upper metal were not there (drain2 stayed at 1.60 ohm); cut into blocks, the same strap
gave 1.29 ohm.

Supply lead resonance
---------------------

On the extracted core, the 3 nH supply lead of the benches and the 20 pF bypass resonate
near 0.6 GHz, where the gain rises and K fell to 1.05 to 1.17 at the slow and fast
crossings. Half of the bypass (Cdec3 and Cdec4) now returns through Rdec, about 10 ohm
in series, which damps the resonance. K is at least 2.0 at every corner and crossing
(sparam bench, extracted).

Drawing the core
----------------

These failures were met while drawing and were each fixed before the core passed:

* The Metal2 source bus of M1 ran under the dummies' vss strips, which shorted source to
  vss (pex).
* A via2 0.19 um tall on a 0.29 um gate bar drew no cut, which left g1 and vcas open
  (LVS). Such vias are now 0.20 um tall.
* Magic's box for an rppd or rhigh instance is 0.28 um larger than the drawn body on each
  side, so the first resistor heads were missed. Head positions are now computed from the
  cell origin.
* With 3.6 um fingers, M1's guard ring lay over its gate bars (22 DRC rules and a
  substrate short in LVS). Each ring's top now follows its row's gate.
* Lone gate bars and small via pads broke the minimum metal area (M2.d, M3.d, M4.d).
* A 20 um Cout left no room for the drain2 tap below M2's drain bar. The tap now rises on
  Metal4 over Cout.

Coil values in the model bench's decks
--------------------------------------

The model bench writes its own decks, which include signoff's header, the extracted core
and ``netlist/lna.spice`` in that order. ``signoff sim ... --at lna_li=4.5n`` puts the
value in the header, but ``netlist/lna.spice`` defines the coil parameters again and
ngspice kept the later value, so the transistors' S21 at 4 GHz read 13.86 dB with Li at
either value (model bench at tt, extracted). Each deck now repeats the header's ``.param``
lines after the includes, and the same run reads 9.96 dB at tt with Li at 4.5 nH.

Fractional delay of the model
-----------------------------

A four-tap (cubic) Lagrange interpolator missed the group delay by up to 1.02 ps for
delays under one sample (about 80 ps at 4.224 GS/s), where the taps cannot be centred on
the delay (checked with NumPy on the interpolator's response over +-264 MHz). The model
uses six taps, with a worst error of 0.23 ps and 0.0005 dB over the same span.

Model testbench figures
-----------------------

These were met in Icarus on the test parameters (``tests/cases/lna_corner_typical.svh``)
and fixed before the bench ran on the extracted core:

* Settling read 0.04 ns early, because the final amplitude was taken only 11.5 time
  constants after en rose, which moved the 1 % threshold. The window now runs to
  ln(1e7) time constants after the dead time.
* The noise figure scattered by up to 0.066 dB over 8192 samples. The record is now
  16384 samples, and NF is read within +-264 MHz, because the interpolator damps the
  white input noise outside the sub-band.
* A full run took 15.6 s, because automatic tasks and a modulo-indexed tap loop are slow
  in vvp. Static tasks, a doubled history buffer and unrolled taps bring it to 8 to 10 s.
* The recombined UWB pulse was first compared with the whole input pulse, whose skirts
  outside 3168 to 4752 MHz the sub-band slices drop. It is compared with the recombined
  input slices.

Model gain within a sub-band
----------------------------

The model holds S21 flat within each 528 MHz sub-band, at the value of the sub-band's
centre, while the transistors' S21 falls by about 1.2 dB across sub-band 2. Its S21 at
4 GHz (3.96 GHz plus 40 MHz) therefore reads 0.13 dB above the transistors' at every
corner, within the 0.5 dB of the model row. With Li typed ten times too large, the slope
is steeper and the model reads about 0.33 dB high, so that fault fails the model_s21 row
at ss_hot (9.73 dB) and ss_cold (9.88 dB) but not at tt (10.29 dB) or ff_cold
(10.68 dB), where the transistors read 9.96 and 10.34 dB (model_gain bench with
``--at lna_li=4.5n``, extracted).

RF variant and pad detune the input
-----------------------------------

With rfmode=1 on every extracted finger and the pad and ESD pair at rfin, the input
resonance moved from 4.05 to 4.39 GHz (tt) and S11 rose to -6.10 dB at tt and -5.86 dB at
ss_hot (``make rfmode-record``, doc/records/rfmode.txt). The RF variant leaves the outer
gate fringe to extraction, which Magic does not extract inside a device, so M1's gate
carried less capacitance than on the quasi-static model. The input loop was re-centred on
the RF netlist with the pad (Lg 3.47 to 4.26 nH), and Cex, Cout, Rdamp and Lout were moved
at the same time for gain.

Replica cascode out of saturation
---------------------------------

M4, with its gate on vcas at vdd and its drain at the ibias pin, had Vds - Vdsat of -0.135
V at tt and -0.25 V at ff_cold (devices bench, schematic). Its drain sits at Vgs3 while its
gate follows the supply, so no size keeps it saturated above about 1.1 V. A clamp (Mca)
now holds vcas about a threshold above the ibias pin, and M4 keeps +0.033 V or more at
every corner and supply.

Disabled current read on a charging tail
----------------------------------------

With Rcas at 100 kohm for the clamp, Ccas recharged to vdd in about 410 ns after en fell,
and the function bench, which reads the disabled current 300 to 380 ns after en falls,
read 1.39 uA at ff_cold against the 1 uA row. A 1 um PMOS (Mpu) with its gate on en now
pulls vcas to vdd while the macro is disabled.

Larger Ls breaks the mirror
---------------------------

A search that weighed the gain ripple found 3.7 dB of ripple with 1.1 dB of margin at Ls
of 0.75 nH, against about 6 dB at 0.5 nH. With Ls at 0.75 nH the op bench gave a mirror
error of 4.4 to 5.8 % (``signoff sim signoff/lna.toml op --at lna_ls=0.75n``), because Ls's
larger DC drop lifts M1's source while Rls still copies the old one. Rls could not be
lengthened where it is drawn, above Mca, so Ls stays near 0.5 nH and the ripple aim is not
met (Interstage and gain shape).

Faults no longer caught
-----------------------

On the re-centred core, Li typed ten times too large moved the model's S21 at 4 GHz by
under 1 dB (14.2 dB at ss_hot), so the model_s21 row no longer caught it, and without the
supply bypass S21 held at 10.36 dB at ss_hot. The Li fault now fails the s21 row (S21 7.99
dB at ss_hot), the missing bypass fails the k row (K -0.91 at ff_cold), and Lout typed ten
times too large (S21 at 4 GHz 1.9 dB) is the fault that moves the model.

RF variant slows the transients
-------------------------------

With every finger of M1 and M2 an instance of its own on the RF variant, whose
non-quasi-static charge adds nodes to every device, the function bench ran for more than
30 minutes at ss_cold and hit signoff's time-out, against under a minute before. The RF
netlist step now joins identical fingers on the same nets with the kit device's m, which
gives the same small-signal figures, and the function bench takes about 2 minutes a corner.

Main command stopped on a missed row
------------------------------------

``make`` stopped at the op bench at tt and printed no table, because signoff sim exits 1 on a
missed row (miller, listed in signoff/pending) as it does on a failed run, and CI ran only
``make check``, so nothing showed it. ``make`` now keeps each bench's exit status, prints the
figures and the missed rows, and fails only for a failed run; CI runs it before ``make check``.
