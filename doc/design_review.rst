Design review
=============

The plan was reviewed before design by working concrete cases through it, and it was
corrected where a case failed. A second review of the corrected plan added cases C1 to C4.
Each row gives the case, its severity, the fix and the run that covers it, with its result
on the schematic at typical unless a corner is named. Runs that have not been made yet are
marked so and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The span at TRIM = 32 missed 5 MHz at ss and 50 kHz at ff with the first frequency law and its 5.7 ns fixed part per slot.
     - serious
     - Starved delay stage, so the fixed part is the regenerator and XOR only. IREF range of 1.2 nA to 260 nA with about 30 nA per MHz.
     - ``span`` at every corner on the schematic: 124 kHz and 2.88 MHz at tt, both missed, and no start at ss. The extracted ring is not drawn yet.
   * - R2
     - Sweep points scaled from the 1 MHz run landed at 52 kHz and 3.9 MHz, so the top of the range was never measured.
     - serious
     - ``sweep`` finds each point by a secant on the measured period in one ngspice process and fails when it ends more than 3% off.
     - ``tests/test_search.py`` on a synthetic law with a fixed delay, from both sides. ``sweep`` prints the frequency reached: 1.02 MHz at tt, but the search stops near 2.3 MHz and 140 kHz, so it fails there as intended.
   * - R3
     - Minimum-size sensing devices and 14 um2 starving devices gave an asymmetry sigma of about 5%.
     - serious
     - Starving devices of 24 um2 (n) and 14.4 um2 (p), sensing inputs of C2 and of the first regenerator inverter of 0.4 um2.
     - ``asymmetry_mc`` at 10 seeds, at 1 MHz only for now: 8.3% to 12.1%, with 11.2% already at tt without mismatch, so the systematic part dominates. The diagnostic run with mismatch on the sensing devices alone has not been made.
   * - R4
     - The second regenerator inverter after a gated one saw a 57 ns edge at 50 kHz and cost 0.55 pJ a period in crowbar.
     - serious
     - Both regenerator inverters are gated, and a gated feedback inverter snaps the first node once the second moves.
     - ``energy_ratio`` at ff, not measured yet because 50 kHz is not reached. The regenerator's own charge per edge at 50 kHz and ff is not printed yet. ``sweep.crowbar_pct`` of the controlled inverters is 0.78% at tt.
   * - R5
     - With cell 1's taps, cell 0's C2 stayed gated off after reset and the ring never started.
     - serious
     - Cell 0 takes the opposite-polarity outputs of cell 3, combined with the enable hold and the reset.
     - ``macro.gating_errors`` counts every input edge of a gated stage that its gating signal did not lead the same way: 0 at tt.
   * - R6
     - EN falling mid-wave with a per-cell reset let up to three phases overlap.
     - serious
     - A set-dominant hold on A0 lets the wave in flight finish, and the ring stops at rest. The reset is used for BIAS_OK alone.
     - ``macro`` stops EN in two slots, restarts it and gives a 20 ns EN pulse, and counts every overlap in the whole run: 0 errors at tt.
   * - R7
     - An LSB of 0.95% did not cover a 30% slow spread, and the search truncated.
     - serious
     - LSB of about 1.2%, G(0) at most 0.63 and G(63) at least 1.37 of G(32). The search keeps a bit while the count is at most 515.
     - ``tests/test_search.py`` with f(32) of 0.73 and 1.58 MHz and an MSB step. ``benches/blocks/dac.sp`` at tt, ss and ff.
   * - R8
     - Block decks and the macro draw mismatch in different orders, so a model fitted on one does not describe the other.
     - serious
     - Fitting and verification runs share one ngspice process on lsp_top, stepping IREF and TRIM by alterparam and reset.
     - ``trim`` prints the frequency at the chosen code from its search and from a later read in the same process: 1.0057 and 1.0227 MHz at tt. The 1.7% difference comes from reading each code after six periods, before the bias has settled.
   * - R9
     - A long-L delay stage and two pulses per phase put the total at 1.52 uW.
     - serious
     - Starved delay stage on a small node, pulse former within 0.27 uW.
     - ``macro.power_uw`` at tt. Charge by group at 1 MHz from a ring-only run during design: C1 52 fC, C2 63 fC, regenerator 40 fC and delay stage 25 fC per cell and period.
   * - C1
     - With EN low for a long time, cell 0's C2 and first regenerator node floated while its gating already announced a rising wave, so leakage could start a wave while disabled.
     - serious
     - Cell 0's gating takes the enable hold (REST) and the reset, so at rest it matches A0 low and every node has a driven path to a rail.
     - ``rest`` holds the ring stopped for 1 ms with the bias on and counts pulses (``rest_quiet``): 0 at tt.
   * - C2
     - BIAS_OK read as a live comparison blanks the outputs when IREF or TRIM steps, and read as a latch it misses the fast start after IREF is removed and restored.
     - serious
     - BIAS_OK is a set-dominant latch. It is cleared only when the comparison fails while REST is high, and it starts cleared at power-up.
     - ``benches/blocks/bias.sp`` steps IREF and TRIM with REST low: no glitch at tt, ss and ff. Removing and restoring IREF with REST high still chatters, so the case stays open.
   * - C3
     - The span, energy and asymmetry rows could pass on the schematic ring although they are set on the extracted ring.
     - serious
     - The rows stay pending until lsp_ring is drawn and judged in a configuration of kind analog with its extracted netlist.
     - Not built yet.
   * - C4
     - Start-up counted in whole periods let a start of 3.9 periods pass a limit of 3.
     - serious
     - The start figures are the elapsed time over the final period, unrounded.
     - ``tests/test_measure.py`` and ``tests/test_macro.py`` read a start of 3.25 periods as 3.25.
