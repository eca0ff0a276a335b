Design review
=============

The plan was reviewed before any circuit was drawn, from the specification, the locked
limits and the plan alone, by hand calculation and small linear models. A second review
of the plan added case 10. The table gives, for each case, the fix that the first cut
carries and the run that covers it. Figures are from the schematic with estimated wire
loads, from ``signoff run signoff/lna.toml`` unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix in the first cut
     - Covered by
   * - 1
     - Cgd1 feeds back through drain1, which Li makes inductive. The gate then sees a
       negative conductance, Re{Zin} falls to 10 to 30 ohm and S11 to -2 to -6 dB, and
       with Li resonating in the band Re{Zin} turns negative near 1.5 GHz at ff_cold.
     - serious
     - The Miller term enters the Re{Zin}, resonance and Q equations (doc/design.rst).
       Li is 0.9 nH and resonates with the M2 side of the interstage near 11 GHz, well
       above the band. Re{Zin} is 43 to 51 ohm at the band edges and centre over the corners,
       and its least value from 0.1 to 12 GHz is 25 ohm (ff_cold), never negative.
       The bound of 2 on |gm1 Zd1| that this fix sets is not met: the op bench gives 2.3 to 2.5 in
       the band at tt and up to 2.9 at ff_cold (pending row miller_bound).
     - s11 and k rows at every corner; the sparam bench prints rezin_3g168_ohm,
       rezin_4g_ohm, rezin_4g752_ohm and rezin_min_ohm; the op bench prints gm1 Zd1
   * - 2
     - A wide M1 does not give the input capacitance that was assumed, and the loop Q
       and Lg grow.
     - serious
     - M1 was sized from the kit's figures (op bench: Cgs1 183 fF, Cgd1 97 fF, gm1
       59 mS at tt). A small gate-source cap_cmim (Cex) trims Ct, Cin is 5 pF, more
       than ten times Ct, and Ls follows from Ct and gm1.
     - s11 row; the op bench prints m1_cgs_ff, m1_cgd_ff and m1_gm_ms
   * - 3
     - A loop Q of 1.0 leaves 0.45 dB of S11 margin at tt and misses at ss_hot.
     - serious
     - The loop Q taken from the reactance slope across the band is 0.74. S11 is at
       most -9.1 dB at every corner, and the gain lost to the low Q is bought back
       with current (6.4 mA).
     - s11 row at every corner; crossing runs (pending)
   * - 4
     - With en low, a pull-down on vb sinks the 100 uA reference, so the disabled
       macro still takes 100 uA.
     - serious
     - A transmission gate in series from ibias to M3 opens with en low, and a
       pull-down holds vb. off_ua is I(vdd) plus I(ibias) with the reference left on.
     - power_down row at every corner (function bench)
   * - 5
     - The noise table used four times the drain-noise term and gave only 4 GHz
       typical. Scaled to 4.752 GHz at ss_hot, NF came near 4.5 dB.
     - moderate
     - NF is taken from .noise over the whole band at every corner, with the source
       resistor held at 290 K. The noise bench prints each contributor group's share.
     - nf row at every corner; noise bench shares
   * - 6
     - The S12 budget left out the output conductance of M2, which runs at
       Vds = Vgs2 with gm/gds near 15.
     - moderate
     - gm2/gds2 is 18 at tt and 20 at ff_cold with L 0.13 um, so M2 got L 0.2 um as
       the review's fix asks. S12 is at most -32.4 dB from 1 to 8 GHz (ff_cold).
     - s12 row at ff_cold; op bench prints m2_gm_over_gds
   * - 7
     - A fault that leaves Li out moves S21 by only 1.2 to 1.9 dB, so no row fails and
       the fault entry itself fails.
     - moderate
     - Faults are unmistakable slips. Ls typed ten times too large is planted and fails
       the s11 row. Li typed ten times too large waits for the model (pending).
     - the [[fault]] entries in signoff/lna.toml
   * - 8
     - Only S21 is locked on the core, so NF, S11, K, delta and S12 could pass on the
       schematic alone, and C-only extraction drops the wiring resistance.
     - moderate
     - Not covered yet. Once drawn, lna_core is listed in signoff/lna.toml with its
       layout key so every row runs on the extracted netlist, and one RC run bounds
       the wiring resistance.
     - pending rows layout_core and rc_extraction
   * - 9
     - Inductance in the bypass path of the cascode gate gives a negative resistance
       at the M2 source.
     - minor
     - Ccas (4 pF cap_cmim) sits at the M2 gate. The short, wide connection is a layout
       rule for the core.
     - k row at ff_cold (K at least 2.0); layout_core (pending)
   * - 10
     - Every bench drove vdd from an ideal source and no block bypassed vdd. With 3 nH of
       supply lead in series with Lout, the case estimated 1.7 dB less S21 at ss_hot,
       which no row would have seen.
     - serious
     - lna_cg holds a 20 pF cap_cmim bypass from vdd to vss beside the Lout and Rdamp
       return, and every bench feeds vdd through 0.5 ohm and 3 nH (benches/supply.spice).
     - s21, k and function rows at every corner. The case held: with the bypass left
       out, S21 falls to 9.3 dB at ss_hot (schematic, the faults check of
       ``signoff run``), and the planted fault no_supply_bypass keeps that case in the
       s21 row.
