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
