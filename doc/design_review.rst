Design review
=============

The plan was reviewed before any circuit was drawn, from the specification, the locked
limits and the plan alone, with worked numeric cases and small linear models in Python and
no circuit simulation. A second review of the plan added case 10. The first cut, once
landed, was reviewed again by reading its files and running copies of its benches, which
added cases R1 to R11. The table gives, for each case, the fix that the design carries and
the run that covers it. Figures are from the extracted core, from the runs that
``doc/design.rst`` names, unless a bench or the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cgd1 feeds back through drain1, which Li makes inductive. The gate then sees a
       negative conductance, Re{Zin} falls to 10 to 30 ohm and S11 to -2 to -6 dB, and
       with Li resonating in the band Re{Zin} turns negative near 1.5 GHz at ff_cold.
     - serious
     - The Miller term enters the Re{Zin}, resonance and Q equations (doc/design.rst).
       Li is 0.45 nH and resonates with the M2 side of the interstage above 12 GHz.
       Re{Zin} is 36 to 41 ohm at the band edges and centre over the corners, and its
       least value from 0.1 to 12 GHz is 24 ohm (ff_cold), never negative. \|gm1 Zd1\| is
       1.47 to 1.90 in the band over the corners, within the bound of 2 (row miller).
     - s11 and k rows at every corner; the sparam bench prints rezin_3g168_ohm,
       rezin_4g_ohm, rezin_4g752_ohm and rezin_min_ohm; the op bench prints gm1 Zd1
   * - 2
     - A wide M1 does not give the input capacitance that was assumed, and the loop Q
       and Lg grow.
     - serious
     - M1 was sized from the kit's figures (devices bench, schematic: Cgs1 182 fF, Cgd1
       96 fF, gm1 59.1 mS at tt). A small gate-source cap_cmim (Cex) trims Ct, Cin is
       5 pF, more than ten times Ct, and Ls follows from Ct and gm1.
     - s11 row; the devices bench prints m1_cgs_ff, m1_cgd_ff and m1_gm_ms
   * - 3
     - A loop Q of 1.0 leaves 0.45 dB of S11 margin at tt and misses at ss_hot.
     - serious
     - The sparam bench gives a loaded Q of 0.80 to 0.88 over the corners. S11 is at
       most -8.66 dB at every corner and crossing, and the gain lost to the low Q is
       bought back with current (6.3 mA at tt).
     - s11 row at every corner; make crossings
   * - 4
     - With en low, a pull-down on vb sinks the 100 uA reference, so the disabled
       macro still takes 100 uA.
     - serious
     - The switch Msw in M3's source opens the reference path with en low, the
       transmission gate from ibias to vb opens, and a pull-down holds vb. off_ua is
       I(vdd) plus I(ibias) with the reference left on.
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
       Vds = Vgs2 with gm/gds near 15 at L 0.13 um.
     - moderate
     - M2 has L 0.2 um, at which the devices bench (schematic) gives gm2/gds2 of 17.7 at
       tt and 19.5 at ff_cold. S12 is at most -31.2 dB from 1 to 8 GHz over the
       corners and crossings (ff_hot_low).
     - s12 row at every corner; devices bench prints m2_gm_over_gds
   * - 7
     - A fault that leaves Li out moves S21 by only 1.2 to 1.9 dB, so no row fails and
       the fault entry itself fails.
     - moderate
     - Faults are unmistakable slips. Ls typed ten times too large fails the s11 row.
       Li typed ten times too large drops the transistors' S21 at 4 GHz by about 4 dB,
       and the model, whose parameters come from the same corner, fails the model_s21 row
       (at least 10 dB) at ss_hot and ss_cold.
     - the [[fault]] entries in signoff/lna.toml
   * - 8
     - Only S21 is locked on the core, so NF, S11, K, delta and S12 could pass on the
       schematic alone, and C-only extraction drops the wiring resistance.
     - moderate
     - lna_core is listed in signoff/lna.toml with its layout, so every row runs on the
       extracted core. ``make rc`` runs S21, S11 and NF on an RC extraction and prints the
       wiring resistance of M1's and M2's paths (doc/design.rst, RC extraction).
     - every row of signoff/lna.toml; make rc
   * - 9
     - Inductance in the bypass path of the cascode gate gives a negative resistance
       at the M2 source.
     - minor
     - Ccas (4.1 pF cap_cmim) sits over M2's gate bar, with its top plate brought down
       across the width of M2's row.
     - k row at every corner (K at least 2.06); make stability
   * - 10
     - Every bench drove vdd from an ideal source and no block bypassed vdd. With 3 nH of
       supply lead in series with Lout, the case estimated 1.7 dB less S21 at ss_hot,
       which no row would have seen.
     - serious
     - lna_cg holds a 20 pF cap_cmim bypass from vdd to vss, and every bench feeds vdd
       through 0.5 ohm and 3 nH (benches/supply.spice).
     - s21, k and function rows at every corner. The planted fault no_supply_bypass
       takes the bypass out of the schematic and the layout, and S21 at ss_hot then
       falls to 9.83 dB at ss_hot, under the s21 row (faults check of ``signoff run``).
   * - R1
     - Layout capacitance: 30 fF more on gate, g1 and drain2 put S21 at 9.81 dB at ss_hot,
       and 31 fF on g1 with 10 fF from g1 to drain1 and 30 fF on drain1 put S11 at
       -7.47 dB. Cin's bottom plate alone is about 31 fF on g1.
     - serious
     - The core is drawn and every row runs on its extraction. The drain-to-source
       coupling of M1 and M2 was cut from 72 and 45 fF to 31 and 15 fF. The coils, Cex,
       Cout and Rdamp were retuned on the extracted core. The least margins are
       0.53 dB on S21 and 0.66 dB on S11, at the slow corners, short of the 1 dB aimed
       at (doc/design.rst, Margins).
     - every row of signoff/lna.toml and signoff/lna_core.toml; make crossings
   * - R2
     - M3 is no replica: it runs at Vds = Vgs while M1 runs at vdd - Vgs2, so the ratio is
       61 to 72 against the drawn 82, and M1 has 0.14 V of Vds - Vdsat at 1.08 V.
     - serious
     - A replica cascode M4 on vcas holds M3's drain at M1's, and Rli and Rls copy the
       coils' DC drops. The ratio is 63.0 to 66.2 against the drawn 64, and M1 has 0.174
       to 0.178 V of Vds - Vdsat at 1.08 V (devices bench, schematic).
     - rows mirror and ibias_compliance at every corner; devices bench
   * - R3
     - The ibias pin sits at 0.80 to 0.87 V, so the bench's reference delivers 90 to 97 uA
       on its own 1.2 V and 78.5 uA at ss_hot when run from the supply.
     - serious
     - The switch left the reference path for M3's source, so the pin sits at about Vgs3,
       0.60 to 0.71 V. The bench's reference runs from the supply voltage and delivers
       93.9 to 99.7 uA, which the op bench prints (ibias_ua). The reference must hold
       100 uA with the pin at up to 0.8 V.
     - row ibias_compliance (at most 0.8 V) at every corner
   * - R4
     - as_printed on off_ua turns off signoff's guard against a negative or unit-slipped
       figure on the power_down row, with no reason.
     - serious
     - Removed.
     - power_down row
   * - R5
     - The function bench's 10 ps step reads the transient gain 0.44 dB below S21 at
       4 GHz.
     - moderate
     - The gain comes from a 25 ns run at a 2.5 ps step with en held high, and reads
       within 0.033 dB of the small-signal gain at every corner.
     - function bench, gain_vs_s21_db
   * - R6
     - The upper-band macro (6 to 10.6 GHz) is not in signoff/pending.
     - minor
     - Listed (upper_band).
     - signoff/pending
   * - R7
     - Machine paths in tracked files: a default PDK_ROOT in mk/xschem.mk and a fixed HOME
       in .ci/run.
     - minor
     - The make files fail with a plain message when PDK_ROOT does not hold the kit, and
       the fallback HOME is under build/.
     - .ci/run with an empty HOME
   * - R8
     - K's least value sits at the 12 GHz edge of the sweep, and the worst \|delta\|
       at 0.1 GHz, set by the DC blocks.
     - minor
     - ``make stability`` prints K and mu from 0.1 to 40 GHz and \|delta\| from 1 GHz up
       (doc/design.rst). K falls below 1 above about 30 GHz at the slow corners.
     - make stability
   * - R9
     - Document figures that no run printed (reactance swing, zero crossing, loop Q stated
       two ways), case 6 quoting gm2/gds2 at the wrong length, and wording that said a
       person did the review's work.
     - minor
     - The sparam bench prints the input resonance and loop Q (input_resonance_ghz,
       input_loop_q), and the documents quote runs.
     - sparam bench
   * - R10
     - IIP3 was the mean of the two sidebands, and the enable test took its column names
       from the code under test.
     - minor
     - IIP3 is the lower sideband's intercept, tested with unequal sidebands in both
       orders. The model's IIP3 is the lesser of the two sidebands' intercepts from its
       own two-tone, since its cubic is symmetric. The enable test reads the names from
       the deck's wrdata lines.
     - tests/test_linearity.py, tests/test_enable.py
   * - R11
     - README had no set-up section and no key to what ``make`` prints.
     - minor
     - Both added.
     - README

Review of the drawn core
------------------------

The drawn core was reviewed again as silicon: the device model, the antenna port, the
ground return, the replica and the margins under ordinary deviations. The review also
covered the revised plan (cases P3 to P8; P1, P2 and P5 concern the upper-band macro or its
coils). The fixes below were made on the drawn core and every figure is from the extracted
core with the RF variant, the pad and the ESD pair, from the runs that ``doc/design.rst``
names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every MIM bottom plate on vss returned through one Metal1 rail and single cuts to
       one small pin, about 13.6 ohm by hand, which put K under 1 near 0.55 GHz.
     - serious
     - A vss grid on Metal5 and TopMetal1 with via arrays, five vss pins on the core's
       edge, and Ccas returned to M2's ring. ``make rc`` (doc/records/rc.txt) reads 0 to 0.09 ohm
       from the bypass plates and Cvb to their nearest pin and 0.54 ohm from Ccas.
     - k and s12 rows; ``make rc``
   * - D2
     - The antenna port had no pad and no ESD pair, and with them S11 missed its row.
     - serious
     - netlist/lna.spice places a 40 fF pad estimate and the kit's diodevdd_2kv and
       diodevss_2kv at rfin in every bench, and the input loop is re-centred on them.
     - s11 and s21 rows at every corner
   * - D3
     - M1 and M2 ran on the quasi-static model, and the RF variant moved the input
       resonance from 4.05 to 4.39 GHz with S11 at -6.1 dB.
     - serious
     - ``make extracted`` writes the extracted core with rfmode=1 on every finger of M1,
       M2, M3 and the off fingers of M1's row, and both configurations sign off on it.
       ``make fringe`` puts the outer gate fringe back.
     - every row; ``make rfmode-record``, ``make fringe``
   * - D4
     - The S21 and S11 margins of 0.5 and 0.7 dB were used up by coil tolerance, wiring,
       mismatch at ss_hot and the RC extraction.
     - serious
     - A re-centre of the coils, Cex, Cout and Rdamp on the new core gives at least
       1 dB on both rows at every corner. ``make tolerance`` runs every locked row under
       each case.
     - ``make tolerance``; row s21_mismatch_ss_hot
   * - D5
     - M4 left saturation at 1.2 and 1.32 V, and M3 sat in its own diffusion island.
     - moderate
     - M3 is a finger of M1's continuous diffusion between isolation fingers. Mca holds
       vcas about a threshold above the ibias pin, and a PMOS restores vcas to vdd when
       the macro is disabled.
     - row replica_cascode (op.m4_vds_margin); mirror row
   * - D6
     - S21 fell 5 dB across the band.
     - moderate
     - ``make interstage`` runs Li as designed and shorted. The ripple stays above the
       2 dB aim, and Li at 0.38 nH holds \|gm1 Zd1\| above 2 at tt and ff_cold (row
       miller, in signoff/pending; doc/design.rst, Interstage and gain shape).
     - sparam bench (s21_ripple_db, group_delay_spread_ps); ``make interstage``
   * - D7
     - The design equations were in first-order form.
     - moderate
     - doc/design.rst gives the Miller-corrected forms with the bench's numbers.
     - sparam and devices benches
   * - D8
     - K fell under 1 above about 29 GHz at the slow corners.
     - moderate
     - With the RF variant, the pad and the ESD pair, ``make stability`` shows K and mu
       above 1 from 0.1 to 40 GHz at every corner, and prints the reflections that the
       bench's terminations see.
     - ``make stability``
   * - D9
     - The IIP3 row took the better sideband.
     - minor
     - IIP3 is the lesser sideband's intercept, tested with unequal sidebands in both
       orders.
     - tests/test_linearity.py; iip3 row
   * - D10
     - Document figures that no run printed (the tilt across a sub-band, the gain range,
       S22).
     - minor
     - The sparam bench prints the ripple, the group-delay spread, S22 at the band edges
       and S21 at 4.7 GHz, and the documents quote them.
     - sparam bench
   * - D11
     - The supply-bypass fault failed its S21 row by 0.17 dB.
     - minor
     - With the wider margin S21 holds without the bypass, so the fault is aimed at the k
       row, which the undamped supply lead breaks at every corner. The Li fault is now
       caught by the s21 row, and a new fault, Lout typed ten times too large, moves the
       model's S21.
     - the [[fault]] entries of signoff/lna.toml
   * - P3
     - A pre-mirror's legs cost at least 0.8 mA.
     - serious
     - No pre-mirror. The replica's leg is the reference's own current.
     - power row
   * - P4
     - The ESD pair protects the pad, not M1's gate.
     - serious
     - ``make hbm`` zaps rfin at 2 kV. The gate clamp tried there lowers \|Vgs1\| from
       20.8 to 5.6 V but adds about 50 fF on g1 and still misses the 1.6 V limit, so it
       is not fitted and the HBM class stays open (signoff/pending).
     - ``make hbm``; doc/records/hbm.txt
   * - P6
     - The kit's bondpad model is empty.
     - minor
     - An explicit 40 fF pad capacitance with its basis in netlist/lna.spice.
     - every bench
   * - P7
     - 1 dB of S11 margin with the input's spreads costs S21.
     - minor
     - The S21 margin came from Rdamp, Cout and Lout on the output side.
     - ``make tolerance``
   * - P8
     - M4's margin is about 2 Vgs - vdd, near zero at 1.32 V.
     - minor
     - As D5.
     - row replica_cascode at ff_cold
   * - D12
     - Four datasheet statements held only under the benches' conditions: disabled
       current, compression, supply lead, ground return.
     - minor
     - The datasheet states each condition and what fails outside it.
     - doc/datasheet.rst
