Design review
=============

The plan was reviewed before design by working concrete cases through it, and it was
corrected where a case failed. A second review of the corrected plan added cases C1 to C4.
The first circuit was then read as netlists and waveforms and measured (D1 to D7), the
plan's second version was reviewed by reading (V1 to V6), and the second version as built
was measured again (P1 and P2). The second circuit's review (E1 to E6) and the review of the third
version of the plan (W1 to W5) follow, with the runs made for them.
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
     - ``span`` in CI at every corner on the DAC, bias, start and ring (schematic, TRIM = 32): 5.85, 5.66 and 6.10 MHz at IREF_HIGH (350 nA), and 24.7 and 16.0 kHz at IREF_LOW (0.27 nA) at tt and ss. At ff the low point gives no value, because the regenerated outputs flip by leakage (E2). The extracted ring is not drawn yet.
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
     - ``macro.gating_errors`` counts every input edge of a gated stage that its gating signal did not lead the same way: 0 at tt and ff. At ss it counts 25 to 37 wiggles of C2's output across mid-supply while its regenerator trips (open).
   * - R6
     - EN falling mid-wave with a per-cell reset let up to three phases overlap.
     - serious
     - A set-dominant hold on A0 lets the wave in flight finish, and the ring stops at rest. The reset is used for BIAS_OK alone.
     - ``macro`` stops EN in two slots, restarts it and gives a 20 ns EN pulse, and counts every overlap in the whole run: 0 errors at tt, ss and ff (present circuit).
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
     - ``rest`` holds the ring stopped for 1 ms with the bias on and counts pulses (``rest_quiet``): 0 at tt, ss and ff.
   * - C2
     - BIAS_OK read as a live comparison blanks the outputs when IREF or TRIM steps, and read as a latch it misses the fast start after IREF is removed and restored.
     - serious
     - BIAS_OK is a set-dominant latch. It is cleared only when the comparison fails while REST is high, and it starts cleared at power-up.
     - BIAS_OK was replaced by lsp_start (D4). The removal of IREF with the ring stopped is case V5, open.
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
   * - P1
     - Second version as built: with the n source's twenty segments between the timed node and its switch, each rising edge charged the 19 inner nodes from the timed node, which cost about two thirds of the slot and took the macro to 1.92 uW at 0.97 MHz.
     - serious
     - The head segment stays at the timed node and the switches sit under it, with the other 19 segments on VSS. When the switch closes, the tail's nodes rise from near 0 V to their running profile (below about 80 mV), drawing a few fC through the head, about a tenth of the edge's charge and the same on both waves.
     - Ring bench at tt with 130 nA per diode: 2.34 MHz and 0.870 pJ a period against 0.987 MHz and 1.359 pJ. ``macro.power_uw`` 1.25 uW at 1.02 MHz at tt. ``ring.order_errors`` 0 at tt, ss and ff.
   * - P2
     - Second version as built: the release timer counted the DAC's power-up overshoot at tt and ff, and the aid was switched off at the release, so the lines kept the overshoot's level and the start took 4.0 periods at tt and 5.4 at ff.
     - serious
     - The aid ends on a second, slower timer, its level is matched to the running line within 0.3 mV, and a p switch keeps the DAC in regulation while it runs at ss.
     - ``macro`` start figures: 1.42, 1.89 and 1.84 periods at tt, ss and ff. The aid timer's trigger draws up to about 6 uA of crowbar current for a few us at ss after power-up (open, noted in ``doc/failures.md``).
   * - D1
     - Starving current over IREF is 30 at 1.2 nA, 21 at 29.5 nA and 15 at 260 nA, because G(32) follows the sense device's V_SD and the NMOS diode stack sits at V_DS = V_GS against ring devices at 0.6 V.
     - serious
     - Cascoded DAC, V_DS-matched mirrors, bias law within 5% at every corner.
     - ``law`` at every corner (present circuit): n starving current over IREF within 1.3% from 1.2 nA to 260 nA at tt, 13.8% at ss, and 53.7% at ff, where the DAC's own off current raises the 1.2 nA point (16.9 against 11.0). The p current falls 15% over the range at tt and ss. Both are printed, and the law is not yet within 5% at ss and ff.
   * - D2
     - Frequency over starving current falls from 3.4 kHz per nA at 36 nA to 0.74 at 3.9 uA, because the 4.8/5 um source's C_gs grows with current against a 36 fF timing node. With D1 the span is 124 kHz to 2.88 MHz.
     - serious
     - Sources in weak inversion at the 260 nA point at ss, law flat within 12% at each corner.
     - The n source's tail sits below the switches, so only its head segment's C_gs sees the switch node. ``span`` on the present circuit, plain runs of its deck outside CI: 4.83 MHz at 260 nA and about 72 kHz at 1.2 nA at tt (the 1.2 nA run stopped with "timestep too small" at 66 us), 67:1 against 100:1, so the law at the bottom is still too high.
   * - D3
     - The first circuit sits at 29.5 nA per MHz at typical, so a flat law still misses 50 kHz at ff with a +25% corner spread.
     - serious
     - 35 nA per MHz at typical, corner spread within -20% and +25%.
     - About 30 nA per MHz at tt (``macro.f_mhz`` 1.02 MHz at 30 nA). ``span`` at ss and ff: 4.71 MHz and about 63 kHz at ss, 5.07 MHz at ff, where the 1.2 nA run was stopped by hand after 2.5 hours without a record.
   * - D4
     - The BIAS_OK window comparator never rises at ss, the start takes 4.5 periods at tt because VBN carries 3.5 pF against 1.7 uS, and removing and restoring IREF makes the flag chatter.
     - serious
     - Current-timed start replica instead of the comparator, C / g_m at most 0.3 T.
     - lsp_start replaces the comparator. ``macro`` start figures (present circuit): 1.42 periods from power-up at tt, 1.89 at ss and 1.84 at ff, and 0.09 to 0.10 from enable.
   * - D5
     - Systematic asymmetry of 11.2% at 1 MHz with the real bias against 3.6% on ideal bias lines, from the source nodes kicking VBN and VBP.
     - serious
     - Sources in weak inversion, ripple printed, systematic asymmetry at most 3% at typical.
     - VBN ripple on the ring bench falls from 57.6 mV to 9.2 mV peak to peak with the tail below the switches. ``sweep`` at tt on the present circuit (``signoff sim`` with ``LSP_LONG_RUNS=1``, no mismatch): asymmetry 3.01% at 1.03 MHz with 6.6 mV of VBN ripple and 19.3 mV of VBP ripple, and 5.03% at 3.47 MHz (the 5 MHz search stopped there) with 9.3 mV and 42.7 mV. ss, ff and the samples are not run.
   * - D6
     - CI took 58 to 77 minutes on 8 cores (262 CPU minutes), with the macro at a fixed 2 ns step and the trim search on transistors at 28 minutes a corner.
     - serious
     - Largest step a share of the period, trim by characterisation and one verifying run, CI within 30 minutes on 8 cores and 120 CPU minutes.
     - ``span``, ``trim`` and ``steps`` run in CI on the frequency-setting blocks, about 84 CPU minutes over the three corners, and ``sweep`` and ``ten_khz`` under ``make long``. ``.ci/run`` prints its wall and CPU time (README).
   * - D7
     - The DAC's sense copy closes a loop on the IREF pin, and no run shows its stability.
     - moderate
     - Phase margin of at least 45 degrees at 1.2 nA and 260 nA at every corner, as the locked row ``bias_loop_stability``.
     - ``bias_loop`` at every corner with lsp_bias as the load, at the row's points of 1.2 nA, 30 nA and 260 nA: 65.5 degrees at tt, 54.6 at ss and 64.9 at ff (``signoff sim``). The ends of the pin's range are on their own row, ``bias_loop_range``: 31.7 degrees at 350 nA at ss and no value at 0.27 nA at ff (open).
   * - V1
     - At ff and 70 C a long-L NMOS passes about 14 nA with its gate at VSS, about the whole 50 kHz source current, in the ring and in every IREF-scaled bias leg.
     - serious
     - Every IREF-scaled NMOS passes at most 5% of its 1.2 nA current with its gate at VSS at ff, for example as series stacks of short segments.
     - ``law.leak_pct`` at ff, now judged at IREF_LOW (0.27 nA): 3.5% for the worst NMOS stack (``signoff sim``), against 2.0% at 1.2 nA before. Every n source and bias leg is a stack of twenty 0.25 um segments.
   * - V2
     - At 260 nA at ss and 5 MHz at tt the source's C_gs stays near 75 fF to 98 fF against a 40 fF node, and V1 forbids the W/L that would cut it.
     - serious
     - Size the sources from the kick they leave and from V1 together, or add a local filter capacitor or a clamp.
     - Tail of the n source below the switches: VBN ripple 9.2 mV peak to peak on the ring bench at 2.3 MHz at tt. The p source is one device. ``sweep`` at tt: the kick of one switch node is 16.8 mV on VBN and 17.4 mV on VBP at 1.03 MHz, and 19.8 mV and 24.0 mV at 3.47 MHz, against 1.23 pF and 0.75 pF of line at 1 MHz (open at the top).
   * - V3
     - The sensing level moves by 0.19 V over the IREF range, so K(1.2 nA) over K(1 MHz) is 1.3 to 1.65.
     - serious
     - Law budget set on both span rows at every corner, bias law may offset it.
     - ``span`` at every corner, plain runs outside CI: K is 34 kHz per nA at 30 nA and about 60 kHz per nA at 1.2 nA at tt, a ratio of 1.76 against the 1.3 to 1.65 of the finding, so span_low is missed at tt and ss (about 72 kHz and 63 kHz). The ring bench alone with scaled bench bias currents spans only 51:1 at tt (94.3 kHz to 4799 kHz), with f growing as the starving current to the power 0.71 to 0.74 over the whole range, because the regenerator's trip level on C2's output (0.19 V to 0.41 V) and C2's dip below VSS move with the current as well as C1's swing to C2 (0.31 V to 0.60 V). Bias diodes with a lower threshold than the sources expand the law only near the top (82:1 at best). The bias law does not offset the term yet (``doc/failures.md``).
   * - V4
     - The DNL-sized DAC gate line driven from IREF gives C / g_m of 0.3 T to 0.8 T, so power-up at 1 MHz at ff takes 2.1 to 2.4 periods before the release.
     - serious
     - C / g_m near 0.15 T per node, a buffered gate line or a start aid while RST is high.
     - A start aid drives both lines at eight times the g_m while AID is high, and AID falls on a second, slower timer once the DAC has settled from its power-up overshoot. ``macro`` start figures: 1.42, 1.89 and 1.84 periods at tt, ss and ff.
   * - V5
     - EN low, IREF removed and restored, EN high one period later restarts from collapsed lines without blanking.
     - moderate
     - lsp_start re-arms when the bias current stops.
     - Not met on the applied circuit. ``steps`` in CI: 0 order errors at every corner, start 7.46, 7.33 and 8.30 periods against 3. A re-arming lsp_start was built and measured but not applied (E5).
   * - V6
     - Scaling f(32) by G ignores the law's local slope of 0.88 to 0.92, so the prediction at ss and ff is 1.8% to 2.7% off.
     - moderate
     - f characterised at codes 16, 32 and 48 and interpolated in G.
     - ``trim`` characterises f at code 32 and at a second code and interpolates in G: 0.78%, 0.54% and 0.23% from 1 MHz at tt, ss and ff (codes 30, 33 and 10), in CI.
   * - E1
     - IREF removed at ff, 1.32 V and 70 C left 11.6 nA (n) and 19.2 nA (p) of starving current, about what 1.1 nA to 1.7 nA of IREF gives, mostly through MPPASS (58 squares of PMOS at V_SG near 0) and the start aid's off outputs, and ``law_leakage`` counted NMOS only.
     - serious
     - No off device on the path of I_dac, VBN or VBP passes more than 1% of its branch at IREF_LOW at ff. Aid outputs behind switches whose gates sit beyond both ends while the chain runs were built but taken back, because the macro then stopped at ss (``doc/failures.md``). The DAC was not changed: three separate-branch mirrors were tried (``doc/failures.md``) and none met the floor, the start and the power row together.
     - ``law`` at ff prints the starving currents with IREF removed and every off device over its branch at IREF_LOW. With the switched aid outputs: 10.6 nA (n) and 16.7 nA (p) with IREF removed, aid devices at most 0.19%, the DAC's off trim switch MPSW4 7.4%, and ``law.floor_pct`` 554% (open, ``signoff/pending``).
   * - E2
     - The ring's frequency grows as the 0.72 power of its current, so the 217:1 pin range of 1.2 nA to 260 nA gives only 51:1.
     - serious
     - The span is judged at the pin's IREF_LOW and IREF_HIGH. Runs of the ring alone at ss and ff set IREF_HIGH to 350 nA (5.25 MHz at ss needs about 316 nA). IREF_LOW stays 0.27 nA, because the ring at ff floors near 250 kHz at any current below about 3 nA (the regenerated outputs flip by leakage while gated).
     - ``span`` in CI on the DAC, bias, start and ring: 5.85, 5.66 and 6.10 MHz at 350 nA, and 24.7 and 16.0 kHz at 0.27 nA at tt and ss. At ff the low point gives no value (open). Pin voltage at 350 nA, ss and 1.08 V: 0.29 V (dac block bench).
   * - E3
     - span, sweep, trim, steps and ten_khz refused in CI for their cost, so only function, the starts, power and the loop's stability were checked there.
     - serious
     - span, trim and steps run on the DAC, bias, start and ring alone, with the pulse former's input gates as tap loads, from a bias settled with the ring stopped, reading a period once two agree within a stated spread. sweep and ten_khz stay under ``make long``.
     - ``trim`` in CI: 0.78%, 0.54% and 0.23% from 1 MHz at tt, ss and ff (codes 30, 33 and 10). ``steps.order_errors`` 0 at every corner. The three benches cost about 84 CPU minutes over the corners. ``.ci/run`` prints its times.
   * - E4
     - Power-up with a 20 us supply ramp took 5.05 periods at tt and 3.10 at ss.
     - serious
     - A reworked lsp_start (kept in the history, not applied) kept the aid on for longer, but the IREF pin's capacitance adds about a third to IREF while the supply ramps, so the ring runs 17% to 20% fast until the ramp ends. A start within three periods needs the DAC's output held while the supply ramps.
     - Reworked circuit, macro deck with a second, 20 us ramp (plain runs): 5.18, 3.21 and 5.48 periods at tt, ss and ff (open, ``start_20us_ramp`` in ``signoff/pending``). The applied circuit's macro bench still ramps in 1 us.
   * - E5
     - Without a re-arm the ring starts 6.14 periods after EN once IREF has been removed and restored.
     - moderate
     - lsp_start re-arms once the ring has rested with EN low for about 1.3 periods (rest timer on REST). Built and measured, not applied, because its macro bench needs ``chgtol=1e-16`` at 44 to 76 CPU minutes a corner.
     - ``steps`` in CI on the applied circuit: 7.46, 7.33 and 8.30 periods against 3 (open). The reworked circuit read 1.99 to 2.13 periods from enable on its macro bench and ignored EN glitches of 5 ns to 600 ns at tt.
   * - E6
     - With a 1 pF pad on IREF, the start from power-up misses three periods at every corner.
     - moderate
     - The pin table limits the start figures to about 100 fF on IREF.
     - Plain schematic macro runs with 1 pF.
   * - W1
     - A floor rule set with IREF removed forces every PMOS mirror device to at least 2 nA per square at 0.35 nA at ff, which does not fit the supply at ss and 400 nA.
     - serious
     - The floor is judged at IREF_LOW as the starving current over IREF within 10% of its value at 30 nA (row ``law_floor``), and the off devices at 1% each, printed at ff.
     - ``law.floor_pct`` 42.1%, 8.97% and 554% at tt, ss and ff (open). At tt the p half is high because lsp_start draws about 0.19 nA from VBP at IREF_LOW.
   * - W2
     - The aid's off outputs added about 1.3 nA at each n source and 2.0 nA at each p source at ff.
     - serious
     - Each aid output reaches its line through a switch whose gate sits beyond both of its ends while the chain runs, with the middle nodes parked.
     - ``law`` at ff, IREF_LOW: worst aid device 0.19% of its branch with the switched outputs, but the macro then stopped with "timestep too small" at ss, and the switches were taken back (open, ``doc/failures.md``).
   * - W3
     - At ff the ring's exponent of 0.664 needs about 0.27 nA for 47.5 kHz, and ss reaches only about 5.2 MHz at 300 nA.
     - serious
     - Both ends run on the ring alone at ss and ff before the pin's range is chosen.
     - Ring alone (plain runs, bench currents): ss 4649, 5088 and 6058 kHz at 260, 300 and 400 nA; ff 5059, 5538 and 6625 kHz. At ff the points of 0.25 nA to 3 nA run at 238 kHz to 294 kHz with the regenerated outputs flipping by leakage (``doc/failures.md``).
   * - W4
     - With every row in CI the run needs about 190 to 300 CPU minutes.
     - serious
     - CI budget of 30 minutes wall on 8 cores and 200 CPU minutes. Each core bench counts periods and gives up after a fixed count of time points.
     - ``.ci/run`` on a clean clone prints its times (README).
   * - W5
     - A re-arm that detects the loss of IREF cannot tell it from a legal step down to IREF_LOW.
     - serious
     - The reworked lsp_start re-arms on REST alone, with nothing that watches IREF.
     - Reworked circuit: no re-arm for EN glitches of 5 ns to 600 ns at tt, one period for a 20 ns EN pulse before the re-arm and none after it. Not applied (E5).
