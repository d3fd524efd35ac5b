# Design failures

Each entry gives what failed, its cause and the fix. Entries without a fix are open and stand in `signoff/pending` as well.

## Ring

**Period twice the plan's slot, and ring energy over budget.** The first cell with 30 fF MIM timing capacitors ran at a 277 ns slot against 125 ns at 0.38 uA, and the ring alone drew 1.34 uW at 1 MHz. The starving devices that the asymmetry budget needs (24 um2 n, 14 um2 p) and the 0.4 um2 sensing inputs already put about 35 fF on each timing node, so the plan's 40 fF node was nearer 65 fF. The MIM capacitor was cut to 6 fF, the starving devices were reshaped at the same area (n 4.8/5 um, p 6/2.4 um) so that they carry 0.55 uA at 1 MHz without leaving moderate inversion, and the p sensing input was brought back to 0.4 um2. The ring now takes about 0.88 pJ a period.

**Delay stage stuck after the first wave.** The snap feedback of the delay stage was gated by the same signal as its inverter, so the enabled feedback half held the delay node at its old level and the ring stopped after cell 0. A feedback inverter's gate must follow its own input's polarity, which for the delay stage is the stage's input R. Fixed.

**Crowbar in the second regenerator inverter.** At 1 MHz the regenerator drew 68 fC a period per cell, most of it while its slow first node crossed the second inverter's threshold. The second inverter is now gated by the cell's C2 gating signal, which has its input's polarity and leads it.

**Runt pulse on PH0 and CLK after power-up.** With enable high during power-up, cell 0's gating already announced a rising wave, so the second regenerator inverter had no enabled half that could drive R0. R0 floated, the feedback pulled Y0 down as soon as the reset let go, and a runt pulse came out. The cell 0 gating now also takes the reset, so cell 0 sits exactly in its rest state while BIAS_OK is low and every node is driven.

**NMOS rest devices leaked ten times more than intended.** A rest NMOS of L = 0.5 um was chosen for low leakage, but this kit's NMOS off current rises with L (0.30 nA at L = 0.13 um against 3.26 nA at L = 0.5 um, W = 0.3 um, ff, 1.32 V, 70 C). The rest NMOS is now minimum size.

**Pulse asymmetry about 11% in the whole macro (open).** With the real bias block, the sweep bench reads 11.2% at 1 MHz, 10.4% at 2.3 MHz and about 20% near 60 to 140 kHz at tt, and 8.3% to 12.1% at 1 MHz over the mismatch samples, against the ring's 3.6% on ideal bias lines. The limit is 10%. The difference from the ring alone has not been traced; the bias lines' settling and their kicks are the first suspects.

**The sweep cannot reach 5 MHz or 50 kHz (open).** At tt the secant search stops at about 2.3 MHz at the top and about 60 to 140 kHz at the bottom, the same compression as the span bench shows.

**Systematic pulse asymmetry of about 3.6% on ideal bias lines (open).** C2's p half starts only once its input is about 0.95 V below VDD, because the p switches in series with a weak-inversion source must drop almost nothing before the source carries its current. The n half starts at 0.6 V. The regenerator's thresholds are not equal to C2's, so the two pulses of a phase differ. The figure is insensitive to the n to p current ratio (3.4% to 3.8% for a ratio of 1.25 to 2), so the cancellation of the current ratio works and the residue comes from the thresholds. The limit is 10%, with mismatch still to be added.

## Bias and trim DAC

**DAC on the IREF diode settled too slowly.** With the 63 unit array of 2.4 um2 devices on the IREF diode, C/g_m was 0.6 us at 33 nA, 1.2 times half a period. The unit array is now the diode of the output branch, which carries three times IREF, and a sense copy closes a loop on the IREF pin. The pin therefore sits about two gate drops below VDD (0.31 V at ss and 260 nA), so the reference source needs compliance down to 0.3 V.

**NMOS-mirror DAC swamped by leakage at ff.** A first DAC compared currents through an NMOS mirror. At ff and 70 C, NMOS leakage of 10 to 70 nA per square at zero gate voltage tripled G at 1.2 nA. The loop now has no NMOS.

**Slow comparators sat mid-rail.** Sub-nA comparator branches were too slow and drew crowbar current in the flag logic. They get a start-time current boost, series PMOS units and hysteresis.

**VBN and VBP settle far slower than half a period.** The ring's starving gates are in moderate inversion from 1 MHz up, so VBN carries about 3.5 pF against a g_m of 1.7 uS, a pole of 2 us at 1 MHz. The frequency creeps for several periods after the fast start ends, and the power-up start takes about 5 periods against 3. The present circuit holds the start aid on until the DAC has settled (see the aid timer below). In the run state the lines still settle with C / g_m of about 1.3 T, which matters after an IREF step while the ring runs.

**Bias flag open cases (first circuit).** At ss and 260 nA the comparator never trips and BIAS_OK stays low. At ff and at 260 nA the flag rises before the currents are within 10%. With REST high, BIAS_OK clears when IREF is removed, but the fast start then sets it again with IREF still zero, because the window compares a ratio, and it chatters when IREF returns.

**No start after power-up at ss.** At ss, 1.08 V and 0 C the macro powers up with EN high, VBN settles within 1.1 us, but BIAS_OK never rises, so the ring stays in reset until EN is taken low and high again, after which it runs. The bias block's segments were changed from 2.4/8 um to the ring's 4.8/5 um devices after the block was tuned, and the comparators' currents moved with them. BIAS_OK was replaced by lsp_start, a current-timed release, and the present circuit starts at ss in 1.89 periods (macro bench, schematic).

**Compressed tuning span (first circuit).** At typical the ring runs at 124 kHz with IREF = 1.2 nA and at 52 kHz with 0.295 nA, where the 1 MHz law gives 41 kHz and 10 kHz, so some current of about 2 nA referred to IREF adds to the reference in the DAC or the bias. At 260 nA it runs at only 2.88 MHz against about 8.8 MHz by the law. The span is therefore 23:1 against 100:1. Neither end has been traced yet.

**Ring current against the bias ratio depends on current.** The diode sits at VDS = VGS and the ring devices near VDD/2, so NMOS output conductance moves the ratio by +23% at 1.2 nA and -4% at 780 nA, and n against p by up to 22% at 1.2 nA.

**Sense copy at a different V_SD from the unit array.** The sense copy drained straight into the pin, two gate drops below VDD, while the array sits at V_SD = V_SG, so G(32) moved with IREF (2.79 at 1.2 nA against 2.88 at 33 nA at tt, with the bias block's 20-segment input diode as load). The copy now drains into the pin through MPCAS, a diode-connected PMOS whose gate is the pin like that of MPPASS and which runs at MPPASS's current density, so the sense drain sits at the gate line. G(32) now holds within 0.8% from 1.2 nA to 260 nA at ss and 3.0% at tt (dac block bench, schematic).

**G(63) short of 1.37 G(32) after the cascode.** With 26 fixed fingers G(63) over G(32) was 1.366 at ff and 33 nA and 1.365 at tt and 1.65 nA. The fixed part now has 25 fingers, which gives 1.375 and 1.373 at those points, with G(32) at 2.83 instead of 2.89 at tt. MPPASS and MPCAS were widened to 29 and 10 fingers, which leaves the pin 0.317 V at ss and 260 nA against at least 0.3 V.

**Pin loop settles in about 1 T at 35 nA and 2 T at 260 nA (open).** I_DAC settles to 3% in 0.62 T to 0.63 T after power-up and 1.1 T to 1.17 T after a x10 step of IREF at 35 nA, and in 1.9 T to 3.0 T at 260 nA (dac_settle block bench at tt, ss and ff, T taken from the measured pin current). The loop's crossover is 13 kHz to 72 kHz at 1.2 nA and 1.9 MHz to 2.2 MHz at 260 nA, so its time constant is 0.4 T to 0.55 T against the 0.15 T of the budget. The pin carries the reference's 100 fF wire, the two 5 um MIM capacitors and the gates of MPPASS and MPCAS, and the loop's transconductance is at most that of the sense copy at IREF. Without the MIM capacitors the phase margin falls to 52 degrees and the settling does not improve, because the steps then ring. A buffered gate line at a few times IREF would be faster but does not fit the power budget.

**DAC below the leakage floor at ff and low IREF (open).** At ff and 70 C an sg13_lv PMOS passes about 0.1 nA per square with V_SG = 0, whatever its length, and a stack of short segments passes about the same, unlike the NMOS. Each device of the current path passes 32% (unit array) to 129% (MPCAS) of its current at IREF = 1.2 nA when held off (`dac.off_*_pct` at ff) against 5%. The gate line then sits only 40 mV to 50 mV below VDD, and the off trim bits pass most of their current through their switches, so G(32) is 3.93 at 1.2 nA and 3.50 at 1.65 nA against 2.83 at 33 nA, and G(0) over G(32) is 0.88 at 1.65 nA. At ff G(32) is within 3% of its 33 nA value only from about 7 nA up, and the trim range meets 0.63 and 1.37 only from about 30 nA up. Meeting 5% would need about ten times less W/L in every device, which puts each gate drop near 0.48 V at ss and 260 nA. The array and the bias block's input diode (0.53 V there) would then take the whole 1.08 V, with nothing left for MPPASS or for the source at the pin.

**Reference mirror of the benches off its nominal current.** The NMOS mirror of W/L 1 um/2 um that the harness uses as the IREF source delivers 51 nA when asked for 35 nA at tt (41 nA at ss, 62 nA at ff), and 2.2 nA for 1.2 nA at tt (1.8 nA at ss, 6.9 nA at ff), as printed by bias_loop and dac_settle. Every harness run therefore sits above its nominal IREF, most of all at the low end and at ff. The output device sits at the pin voltage (0.7 V at 35 nA and tt) while the diode sits near its threshold, and at ff the output device leaks. The benches now draw IREF from a bench current source whose compliance ends near 0 V (1 - exp(-V/20 mV)), with 1 Tohm and the pin's 100 fF beside it, and the bias_loop bench reads the pin current equal to IREF within 0.1% at every point.

**Gate current of the trim switches.** An on switch has its gate at VSS and its channel near VDD, so it tunnels about 40 pA per um2 of gate at tt. Trial switches of 0.6 um by 4 um per unit drew 3.2 nA of gate current from the gate line at IREF = 1.2 nA (tt), and G(32) fell to 0.3. Switches of 0.15 um by 0.5 um bring the spread of G(32) at tt down to 0.9%, but leak twice as much when off, which takes G(63) over G(32) at ff and 33 nA down to 1.362. The switches stay at 0.15 um by 1 um, and G(32) is 3% low at 1.2 nA at tt.

## Simulation

**Transients stop with "timestep too small".** Ring runs at 50 kHz, and the whole macro at 1 MHz after about 11 us, stop with a time step of 1e-20 s, reported at VBN, VDD or the reset line. None of the usual options helped (gmin, rshunt, abstol, trap, maxord, bypass, klu). Every bench therefore runs with reltol = 1e-5 and trtol = 1, at about twice the run time. That completes the tt and ff runs, but the span and sweep runs at ss still stop at 93 us and 66 us (open). An earlier note put this down to the kit's MOS gate-current model. Later runs do not support that: the kit's MOS cards as installed return no gate current (10 um by 10 um NMOS and PMOS with 1.2 V across the oxide read below 1e-15 A at tt and ff), and the whole macro with swigate = 0 on every MOS in a private copy of the cards stopped at the same time with exactly the same iteration count as with the kit's cards (reltol = 1e-4, 2.31 us, 27,956 iterations). The notes here that put a current down to gate tunnelling (the trim switches, the re-arm's memory) were written from earlier runs and have not been rechecked against this. See the note on the stops at the delay stage's snap below.

**Output edges 15% too long with ngspice's default time-step control.** The pulse former's 10 fF edges read 0.294 ns against 0.252 ns with a 50 ps step. trtol = 1 is set for every run, and again after each reset, because reset clears it.

**A failed meas keeps its old value.** The pulse former's bench presets every time to -1 s and checks the order of the edges before it prints a figure.

**No operating point of the whole macro.** An `op` of lsp_top with EN low fails at tt in gmin stepping, source stepping and the transient operating point ("timestep too small", trouble with node vdd), with the present circuit and with that of commit 8731f4b alike. The trim bench therefore reads the DAC gain in a transient with the ring stopped. Each code is held for eight periods of 1 MHz, and the bench fails if the current still moves by more than 0.1% between the last two quarters of a hold. On the present circuit three periods left the current at code 63 moving 0.42% at tt, and five periods 0.12% at ff, after the step from code 32, whose tail settles over several microseconds.

**Trim holds stopped at ss and tt.** With the hold transient's largest step at a twentieth of a hold (0.25 us to 0.4 us), the DAC holds with the ring stopped ended with "timestep too small" at 3.0 us and 25.9 us at ss and at 14.1 us at tt, while the start circuit was still settling. The holds now run at the macro's T/200 step, and the trim bench then completed at tt, ss and ff.

**Sweep stopped at its second point.** After the harness's reference became a behavioural source, the sweep's `alter iref` found no such device, so every sweep run stopped on its first change of IREF (tt, `signoff sim` with `LSP_LONG_RUNS=1`). The harness now takes the current from the source viset, which a paused run alters, and a test checks that every source the paused runs alter exists in the deck.

**Trim DAC read at ten codes, not 64.** Holding all 64 codes for 1.5 us each took 130 s of the 4 minutes a corner that the trim bench may use, and the last quarter of each hold still moved by up to 0.13%. The bench now holds code 0, each bit alone, 63, 31 and 47. The bit steps add up to 0.31% more than G(63) at tt, because the array gives a little less than the sum of its parts. G at every code is therefore built as a linear sum of bit units less a square term, solved so that the held codes come out exact, and the bench fails if the built gains miss code 31 or 47 by more than 0.3% (a quarter of an LSB). At tt the built gains are within 0.05% of the held codes 31 and 47, and the holds take about half a minute.

**Macro transients cost ten times their budget (open).** With the ring running at 1 MHz at tt the whole macro takes about 2 CPU minutes per microsecond: 12,600 timepoints in the first 2.5 us, with a median step of 33 ps once the ring runs, against about 300 timepoints a period in the budget. At 260 nA (about 5 MHz) it takes about 3.5 CPU minutes per microsecond, and at 1.2 nA the first 10 us took 8.6 CPU minutes (32,000 timepoints). The macro deck (20.5 us) did not finish in 24.4 CPU minutes, and the 10 kHz deck and the trim bench were stopped by the 30-minute time-out at tt. The circuit of commit 8731f4b takes about 50 s per microsecond at 1 MHz. With `reltol=1e-4` the run stops at 1.19 us with "timestep too small" at node vdd, and `trtol=7` saves only about a quarter of the time (51 s against 67 s from 1.0 us to 1.5 us). The largest step of T/200 is not what limits these runs. With the present circuit the macro deck takes 12 to 15 CPU minutes a corner (20.5 us at about 1 MHz, 44,000 to 62,000 time points), and the ring core alone about 20 s per microsecond. Plain runs of the macro and of the ring bench outside the sign-off tool tried `reltol` of 1e-4 and 1e-3 (with `trtol` 1 and 7), `reltol=1e-5` with `trtol` of 7, 30 and 100, `abstol=1e-10`, `gmin=1e-10`, a 10 pF capacitor on the supply node, an ideal supply source, trapezoidal integration and `bypass=1`. Every looser setting stopped with "timestep too small" within 3 us, at node vdd or at VBN, and `bypass` saved nothing. The ring bench at `reltol=1e-4` did complete 6 us with 2.1 times fewer time points, but the macro at that setting stopped at RUN's release. A later check of that claim on the present ring bench at `reltol=1e-3` found the run with swigate = 0 on every MOS identical to the run on the kit's cards (both stopped at 2.087 us after 465 time points), so the gate-current switch does not change these runs. The kit's models are used as they are, so every bench keeps `reltol=1e-5` and `trtol=1`.

**Stops at the regenerative snaps (open).** Every stop examined on the present circuit comes in the middle of a snap of a gated feedback loop: the regenerator's Y falling while its R starts to rise (ring bench at `reltol=1e-3`, 2.09 us), or the delay stage's output starting to rise through its subthreshold pull-up while its delay node still sits at 0.9 V (ring bench at 1.2 nA, 26.7 us, and the steps deck at 28.6 us, 20 us after IREF stepped down to 1.65 nA). The accepted step before the stop is a few ns, and no step down to 1e-19 s converges. The time of the stop moves with any change of options or netlist but the stop does not go away: on the steps deck at tt, trapezoidal integration stopped at 9.9 us, `vntol=1e-5` at 56 us, `abstol=1e-14` at 97 us, `rshunt=1e12` at 98 us, an ideal supply source in place of the 1 ohm supply resistor and the kit's MIM capacitor without its 55 mOhm series resistor (a private copy) both at 28.6 us. A 0.5 fF wire load on every inner node of the gated stacks did not move the stop of the ring bench at `reltol=1e-3`. The same ring run at 1.2 nA completed its 100 us with the ideal supply source. With `chgtol=1e-16`, which brings the charge of the fF nodes under the time-step control (the default 1e-14 C is 10 mV on 1 fF), the steps deck completed all 259 us at tt in 101 CPU minutes, about twice the cost. The span and steps decks now set it. The other benches keep the default, because the macro deck at 1e-15 took 1.8 times as long (4 us in 239 s against 131 s) and CI cannot afford it.
## Bias chain and start

**Mirror ratios set by width ran the ring sources 1.6 times too hot.** The kit's current per um at a fixed gate voltage depends on the finger width. A 20-segment stack of 0.25 um segments passes 0.64 nA/um at W = 0.45 um and 1.17 nA/um at W = 4.8 um (tt, V_GS = 0.2 V, V_DS = 0.6 V), and the ratio drifts from 1.8 to 1.4 between V_GS = 0.2 V and 0.5 V. With the 0.45 um diode and 4.8 um sources each source carried 17 times I_DAC instead of 10.7 times, and the macro ran near 6 MHz at the old IREF. The ring's n sources are now four fingers of 1.2 um and its p sources four fingers of 1.5 um, the n diode is one 0.6 um finger and the p diode one 0.75 um finger, so every ratio is a count of fingers (8). At tt near 1 MHz a source carries 8.6 times I_DAC (plain deck of DAC, bias and start on a merged ring load).

**RST released during the DAC's power-up overshoot.** I_DAC peaks at about 1.4 uA, fifteen times its settled value, 1 us into the power-up and settles by about 1.3 us. The start aid copied the overshoot onto VBN and VBP, and the release timer counted its charge (four times the charge of a whole release), so RST fell at 1.05 us with VBN 40 mV high. After the release the line settles only through the one n diode, with C / g_m of about 0.6 us at 1 MHz. The timer's gate now follows VBP through a 0.15/40 um PMOS onto an 8 um MIM tied to VDD, and the n aid has eight diodes against four. RST then falls 1.2 us after VDD reaches 90% at tt with the n current within 9% of its final value (plain deck of DAC, bias and start on a merged ring load, 29 nA). The filter's resistance rises at ss, where the release comes at about 3.1 us after 90% (macro at ss). The PMOS well is now tied to VBP, which moves the release to 2.5 us after 90% at ss and 0.9 us at tt in the same plain deck, with the n current 19% high at the release at tt.

**Start from power-up over three periods.** The macro reaches 4.30 periods at tt and 3.64 at ss against at most 3 (macro bench, schematic, IREF 29 nA, timer without the VBP well tie). At tt the periods after the release are 1.33, 1.17, 1.10 and 1.07 us before the first stop and 1.03 us at the end, because the mean of VBN creeps up by 25 mV over about 4 us once the ring runs and its edges shift the line's mean level. From the creep of the periods, the lines' C / g_m after the release is about 1.4 T, since the diodes carry only I_DAC. Meeting 0.15 T would take about ten times the diode current, which the power row does not allow. With the well of the timer's filter tied to VBP, ss reaches 3.93 periods: RST falls 2.5 us after 90%, the first periods are 8% short (1.12 us against 1.22 us) and converge over five periods. At ff (timer without the well tie) RST falls at 1.08 us, inside the DAC's overshoot, and the period creeps from 0.45 us to 0.80 us over eight periods, which gives 4.30 periods. Start from enable is 2.34 periods at tt and 2.27 at ss, and 3.41 at ff, where the line is still creeping when EN rises. The present circuit keeps the start aid on after the release until a second timer expires, so the lines follow the DAC as it settles, and starts in 1.42 periods at tt, 1.89 at ss and 1.84 at ff, with 0.09 to 0.10 periods from enable (macro bench, schematic, IREF 30 nA).

**Source kicks on VBN are larger than n U_T.** A ring source stack has 181 fF to 184 fF of C_gs towards its switch node, the switch node swings about 0.5 V, and VBN carries about 2.25 pF, so each edge moves VBN by about 41 mV at 260 nA at ss and 43 mV at 5 MHz at tt (operating point and small-signal capacitances of the ring source and the line in a plain deck). In the macro at tt near 1 MHz VBN carries 42 mV to 51 mV peak to peak and VBP 31 mV to 41 mV. A local filter capacitor would have to be about ten times the line's capacitance. The n source now has its head segment at the timed node and its other 19 segments below the switches, so only the head's source floats while the switch is off, and the tail's gate capacitance sees almost no swing. On the ring bench at tt with 130 nA in each bias diode, VBN carries 9.2 mV peak to peak against 57.6 mV with the whole stack above the switch. The p source is still one device between its switch and the timed node, and VBP carries 30 mV to 40 mV peak to peak there (open).

**Re-arm misses a slow removal of IREF.** The fall detector compares the present bias current with a memory of VBN (M, about 2 us) and re-arms when the present current falls below half. After IREF is stopped, I_DAC decays over more than 20 us, slower than the memory, both with the harness's mirror and with the bias block bench's source through 10 Mohm. RST therefore stays low during a 20 us removal (rearm and again are not printed by the bias block bench at tt), and the lines return through their own slow settling. A faster memory draws current from VBN while it follows a rise, and a memory node with less capacitance is pumped by the supply ramp through the gates of its resistors. The re-arm was taken out of lsp_start, together with the memory, because of this fault and the two below (gate current into VBN, and the run-state fault at ff). A detector that compares the bias current with a memory of it cannot tell a removal of IREF from a step of IREF from 165 nA to 1.65 nA at ff, where the DAC's off current is close to its output at 1.2 nA. Without the re-arm, the start from EN after IREF has been removed rests on the lines' own settling (open, `steps_start` in `signoff/pending`).

**Transient stalled at the Schmitt trigger on K.** The drop line had no wire load, and its regenerative switch stopped ngspice with a time step of 1e-20 s. A 2 fF wire load on DROP removes the stall.

**Fall detector balanced at rest.** With the present branch at I_DAC / 2 and two diode copies in series as the remembered branch, both sides carried I_DAC / 2 and K drifted to its threshold during steady running. The remembered branch is now four copies in series (I_DAC / 4).

**Supply power over 1.5 uW at 1 MHz.** The macro draws 1.92 uW at 0.97 MHz at tt (macro bench, schematic, IREF 29 nA). The bias chain takes about 7.4 IREF (pin, n diode, p branch and the fall detector's I_DAC / 4), about 0.3 uW, and the ring, pulse former and buffers take about 1.7 pJ a period. With the n sources' tail below the switches (see the next note and the ring note) the ring runs 2.4 times faster on the same source current, the sources carry 4 I_DAC instead of 8, and the macro draws 1.25 uW at 1.02 MHz at tt (macro bench, schematic, IREF 30 nA).
## Bias law, loop and steps benches

**Trim DAC out of regulation behind lsp_bias at the top of the range.** The DAC's output has to reach VBN plus the drop across MNRUN of lsp_bias. At ss and 260 nA with TRIM = 32 that is 0.74 V (VBN 0.54 V and 0.19 V across MNRUN), above the unit array's gate line, so G(32) falls to 0.59 and the pin collapses. With the harness mirror as the source the pin loop's gain is below 1 at every code at 260 nA (3.7e-4 at TRIM = 0) and at TRIM = 63 at 35 nA. At tt the same happens at TRIM = 63 and 260 nA, where the pin falls to 0.18 V with an ideal source and the mirror's loop gain is 0.034. `bias_loop.phase_margin_deg` therefore has no value at tt and ss, while ff gives 60.6 degrees (bias_loop bench, schematic). A PMOS array cannot pull its output above its own gate line, so the input of lsp_bias has to come down. At ss and 260 nA VBN sits at 0.55 V, where MNRUN's gate drive of 0.53 V barely turns it on, even at 2.4 um. A p half, MPRUN, gated by AID, now carries IDAC with a few mV of drop, and the bias_loop bench reads G(32) of 2.83 at 260 nA at ss and a phase margin of at least 53 degrees at every corner.

**G(32) over the IREF range.** With lsp_bias as the load and an ideal source, G(32) is printed by the bias_loop bench (schematic):

| corner | 1.2 nA | 35 nA | 260 nA |
|---|---|---|---|
| tt | 2.742 | 2.830 | 2.823 |
| ss | 2.822 | 2.844 | 0.585 |
| ff | 3.914 | 2.829 | 2.814 |

The ss value at 260 nA is the headroom fault above, and the ff value at 1.2 nA is the leakage floor of the DAC described earlier.

**Gate current of lsp_start's memory devices lifts VBN.** The four 0.15 um by 40 um NMOS between VBN and the memory node M have their gates at VDD, and each tunnels about 1.1 nA into its channel at tt. About 4.4 nA reaches VBN, more than the DAC's 3.3 nA at IREF = 1.2 nA, so the input diode of lsp_bias carries 7.7 nA there and the starving current over IREF rises at the bottom of the range (law bench, table below). At ff the law bench finds lsp_start leaving its run state within two periods at 1.2, 3 and 10 nA: K falls, DROP rises and RST is asserted (`law.run_state_misses` = 3), so the ring would be held in reset there. The likely cause is the same current, which holds M above VBN so that the memory pair outruns the present-current copy. That link was inferred from an operating point and not isolated by a run. The memory and the re-arm were removed. The law bench now reads the n starving current over IREF within 1.3% from 1.2 nA to 260 nA at tt, and no run-state miss at tt, ss or ff.

**Starving current over IREF.** The n and p source currents of C1 over IREF at TRIM = 32, with the output held at mid-supply, from the law bench (schematic) on the circuit with the re-arm. A dash is a point at which lsp_start left its run state.

| corner | half | 1.2 nA | 3 nA | 10 nA | 35 nA | 100 nA | 260 nA |
|---|---|---|---|---|---|---|---|
| tt | n | 118.1 | 73.9 | 52.6 | 43.8 | 38.9 | 34.9 |
| tt | p | 115.2 | 70.9 | 48.3 | 37.6 | 31.8 | 27.7 |
| ss | n | 89.5 | 77.8 | 64.7 | 52.7 | 26.3 | 10.1 |
| ss | p | 46.2 | 42.0 | 36.9 | 31.4 | 15.9 | 6.09 |
| ff | n | - | - | - | 44.4 | 35.7 | 32.0 |
| ff | p | - | - | - | 47.9 | 36.0 | 30.6 |

The gate current above accounts for most of the rise below 35 nA at tt. The fall above 35 nA at ss is the DAC losing regulation behind lsp_bias. The leakage floor itself is met, with `law.leak_pct` of 0.033% at tt, 0.0044% at ss and 1.1% at ff (C2's n source at ff).

With the memory removed, the n diode at two fingers and MPRUN in lsp_bias, the same bench reads (schematic, present circuit):

| corner | half | 1.2 nA | 3 nA | 10 nA | 35 nA | 100 nA | 260 nA |
|---|---|---|---|---|---|---|---|
| tt | n | 11.99 | 12.08 | 12.10 | 12.09 | 12.05 | 11.94 |
| tt | p | 11.44 | 10.87 | 10.63 | 10.50 | 10.28 | 9.91 |
| ss | n | 14.43 | 14.34 | 14.07 | 13.62 | 13.17 | 12.68 |
| ss | p | 11.23 | 11.12 | 10.99 | 10.71 | 10.30 | 9.74 |
| ff | n | 16.87 | 12.39 | 11.08 | 10.98 | 11.12 | 11.24 |
| ff | p | 22.48 | 14.14 | 11.04 | 10.34 | 10.16 | 9.95 |

The rise at ff below 10 nA is the DAC's own leakage floor, noted above (open). `law.leak_pct` is 0.077% at tt, 0.0022% at ss and 2.0% at ff, and `law.run_state_misses` is 0 at every corner.

**Operating points of the law bench.** The copy of the memory pair has a node between two stacks that conducts almost nothing at ss, and every operating point failed until that node got a nodeset. At ff no operating point holds lsp_start in its run state at low IREF, so each point is a transient of two periods from initial conditions on the latches, read at its start and checked at its end. The gate current of the ring cells' switch devices ends in the VSS pin that measures the n source, about 2 nA at ff, and first read C2 at 4.0% instead of 1.1%. The switch gates are now fed through their own zero sources and that current is subtracted.

**Words compared in ngspice control loops.** `if $point eq 35n` is true when point holds 1n2, so the loop bench first ran its 1.2 nA point at 260 nA. Its loop now runs on numbers.

**Steps bench far over its time budget (open).** The macro needs about 4300 time points a period while it runs near 1.4 MHz, against the 200 that a largest step of T/200 would give, so the steps run cannot fit 4 minutes a corner. At tt the first 10 us took 923 s and 59220 time points at the project's reltol of 1e-5, and with reltol relaxed to 1e-4 the run stopped with "timestep too small" at node vdd at 10.57 us, 2.6 us after IREF stepped down to 1.65 nA. At ff the first 10 us took 1125 s and 71478 time points. No corner has completed the run, so `steps.order_errors` and `steps.start_periods` have no value. Over the part that was simulated at tt and ff (power-up to 10 us, plain ngspice runs of the bench's netlist outside the sign-off tool, read with the bench's measurement) no two phases overlapped and the steady window after power-up held no order fault. The CLK period at 8 us was 0.734 us at tt and 0.599 us at ff, with IREF_1MHZ through the harness mirror. The ff run went on past 250 us. About 10 us after IREF stepped down to 1.65 nA, lsp_start asserted RST and held the ring stopped for the rest of the 1.65 nA segment, with VBN at 0.28 V. RST fell again when IREF stepped up to 165 nA at 108 us, and rose again in the second 1.65 nA segment. After IREF returned to IREF_1MHZ at 210 us RST stayed high, so the ring did not run through the TRIM steps, and no CLK edge followed 112.6 us until EN rose at 251 us. The plain ff run completed all 259 us in 2621 s of analysis time, and the bench's measurement reads 2573 order errors (nearly all pulses missing while RST was high) and a start of 7.41 periods from that EN rise. This is the run-state fault of lsp_start that the law bench finds at ff and low IREF, seen in the macro. The re-arm behind that fault is gone. On the present circuit the bench at tt (`signoff sim` with `LSP_LONG_RUNS=1`) stopped with "timestep too small" at node vdd at 28.6 us, 20 us after IREF stepped down to 1.65 nA, so neither steps figure has a value. Up to there no two phases overlapped, and the CLK period slewed from 0.98 us to 6.3 us as the lines followed the step down. With `chgtol=1e-16`, now set in the steps deck, the run at tt completes all 259 us in 101 CPU minutes (a plain ngspice run of the deck on the sign-off netlists, read with the bench's measurement). It reads 96.4 kHz at 1.65 nA, 2.35 MHz at 165 nA, 689 kHz at TRIM = 0 and 983 kHz back at 32, and reports no overlap. `steps.order_errors` is 31: one for the window after IREF returned from 1.65 nA to 30 nA at 210 us, where the ring ran fewer than 4.5 periods in 5 us while the lines recharged, and 30 in the window that starts 3.6 periods after EN rose at 251 us. There the period was still shortening, PH1 came about 80 ns after the slot that the clock gave, the check counted it missing and the 29 pulses after it as misordered, although the phases came in order. `steps.start_periods` is 6.14 against at most 3. Both come from the missing re-arm: the ring starts on lines that are still settling after IREF was removed. At ss the same run (6037 s of analysis) reads 15 order errors and a start of 6.04 periods, again with no overlap: one for the window after IREF returned, and 14 in the window at TRIM = 0, where the period was still lengthening after the trim step (664 kHz at TRIM = 0 against 974 kHz at 32), so the check counted five pulses missing and nine misordered. The same run at ff was stopped by hand after 2.9 hours of CPU time, before it had written its record.

## Present circuit

**Ring energy spent in the n stacks' inner nodes.** With the twenty-segment n source between the timed node and its switch, every rising edge charged the stack's 19 inner nodes and the switch node from the timed node to about VBN plus a few n U_T, and the p source supplied that charge as well. It cost about 0.05 pJ a period in each C1 and C2 and made up about two thirds of the slot, so the macro drew 1.92 uW at 0.97 MHz. The n source of C1, C2 and the delay stage now keeps its first segment at the timed node and places the switches under it, with the other 19 segments on VSS. The source still sits between its switch and the timed node, so each edge is still charged by it, but only the head's source node floats. On the ring bench at tt with 130 nA into each bias diode the ring runs at 2.34 MHz instead of 0.987 MHz and takes 0.870 pJ a period instead of 1.359 pJ, and VBN carries 9.2 mV peak to peak instead of 57.6 mV (plain runs of the ring bench's deck). The n diode of lsp_bias went from one finger to two, so each source carries 4 I_DAC, and IREF for 1 MHz is 30 nA.

**DAC out of regulation while the start aid ran at ss.** While AID is high, IDAC is steered to the replica diode through two series NMOS switches. At ss they dropped 0.26 V, the DAC's output sat at its gate line (0.74 V) and I_DAC was 155 nA instead of 85 nA, so the aid set both lines for almost twice the final current and the ring slowed down over five periods after the release (5.40 periods from power-up at ss, macro bench). A p switch, MPSTART, now joins IDAC to the replica while AID is high, and the aid's lines at ss sit within 1 mV of their running level.

**Aid level above the running line.** After the n diode went to two fingers the aid's fourteen diode fingers held VBN 1.5 mV above its running level at tt and 2.1 mV at ff, about 5% of current, so the ring's period stepped when the aid ended. With fifteen fingers of 0.58 um the difference is 0.09 mV at tt, 0.26 mV at ss and 0.22 mV at ff (operating points of the DAC and lsp_bias with AID held high and low).

**Release inside the DAC's power-up overshoot.** I_DAC overshoots to about seven times its final value as the supply ramps and settles within about 1.5 us at tt. With the aid switched off at the release, the release came at 1.40 us at tt, 2.75 us at ss and 0.92 us at ff, and the lines kept the overshoot's level and crept back with C / g_m of about 1.3 T, giving 4.0 periods from power-up at tt and 5.4 at ff (macro bench). A larger release capacitor did not help at ff, where the replica runs at nearly its final current from the start of the ramp. The aid now ends on a second, slower timer (CA, charged by a replica of a fifth of the width at twice the length), at about 2.6 us at ff, 9 us at tt and 16 us at ss (a bench of the DAC, lsp_bias and lsp_start on a merged ring load), while RUN is still released by the first timer.

**Crowbar current of the aid timer's trigger (open).** CA crosses mid-supply over several microseconds, and the trigger's stages draw crowbar current all that time, rising to about 6 uA at ss before the aid ends (macro bench at ss, 12 us to 16 us). It flows only once after power-up, for a time that scales with the period, and the power row at tt is read after it. A pull-up limited to a bias copy of about IDAC / 10, with a capacitor lifting AID with the supply, removed the current but lowered the trigger's threshold, so the aid ended at 1.1 us at ff, and with a weaker timer AID hovered and the lines collapsed. That version was dropped.

**Gating count at ss from wiggles of C2's output (open).** At ss the gating check counts 25 to 37 edges in cells 0 to 2. Each is a wiggle of a few mV across mid-supply on C2's output, about 2 ns long, while its regenerator trips, and the check counts every crossing of mid-supply as an input edge. The regenerator's outputs switch once at each of them.

**Rest bench stopped at ss with a 2 ns first step.** The rest deck at ss stopped with "timestep too small" at node vdd 2.6 us into the run with a `tran` step of 2 ns, and completed with the macro's T/200 of 5 ns.

**Tuning span short of 100:1 (open).** With the present circuit the span deck at TRIM = 32 reads 4.83 MHz at 260 nA at tt, 4.71 MHz at ss and 5.07 MHz at ff, against at least 5 MHz. At 1.2 nA the last whole CLK period before the run stopped with "timestep too small" at node vdd was 13.8 us at tt (about 72 kHz, at 66 us of 160 us) and 15.8 us at ss (about 63 kHz and still slowing, at 43 us), against at most 50 kHz (plain ngspice runs of the span deck on the sign-off netlists). The 1.2 nA run at ff was stopped by hand after 2.5 hours of CPU time, before it had written its record. A second ff run with `chgtol=1e-16` read 5.07 MHz at 260 nA again, and its 1.2 nA part was stopped by hand after 36 minutes, again without a record. K at 1.2 nA is 1.76 times K at 30 nA at tt, more than the sensing level's move alone was expected to give, and the n starving current over IREF is flat there, so the rise comes from the ring's own law at low current. The top is 3.5% short at tt, where the p starving current over IREF falls 15% from 35 nA to 260 nA. This is the first attempt on the present circuit.

**The ring core carries the compression of the law (open).** Plain runs of the ring bench's deck at tt, with its bench bias currents scaled from the 1 MHz point (85 nA into the n diode for 30 nA of IREF), give 94.3 kHz, 1020 kHz and 4799 kHz at the points of 1.2 nA, 30 nA and 260 nA, a span of 51:1 against 216:1 for a proportional law. The ring's frequency grows as the starving current to the power 0.74 from the bottom point to the middle and 0.71 from the middle to the top, so the compression is spread over the whole range and is not confined to the bottom. At ss the middle and top points read 987.6 kHz and 4649 kHz, and at ff 1206 kHz and 5059 kHz. The waveforms of cell 1 at tt show three swings that grow with the current. C1's output falls from VDD by 0.31 V, 0.44 V and 0.60 V before C2's output starts to rise. C2's output first dips by 0.05 V, 0.075 V and 0.13 V below VSS through its input device's gate-drain capacitance, and the regenerator trips when it reaches 0.19 V, 0.29 V and 0.41 V, so C2's output swings 0.24 V, 0.37 V and 0.54 V. The plan counted only the first of these (0.19 V over the range), and took the regenerator's trip level as fixed near mid-supply. Two changes of the bias diodes were tried on the ring bench and not applied. With the n and p diodes' fingers as wide as the sources' (1.2 um and 1.5 um, the p diode at twice the length), the points read 91.85 kHz, 997 kHz and 4670 kHz, the same 51:1, so the diodes' finger width is not the cause. An n diode of 0.5 um segments, whose threshold is lower than that of the sources' 0.25 um segments, with VBP taken from an n copy of VBN as in lsp_bias, read 28.1 kHz (one period), 265 kHz and 2300 kHz at half the diode current (82:1), and 34.9 kHz, 270 kHz and 2296 kHz with half its width at a quarter of the current (66:1). 0.35 um segments read 487 kHz and 3219 kHz at the middle and top points (the bottom run stopped with "timestep too small"). The threshold difference expands the law only where the diode leaves weak inversion, near the top, while the ring compresses it over the whole range. Meeting both span rows with 5% margin needs a starving current that grows as about IREF to the power 1.2 over the whole range, or C2 and regenerator trip levels that do not move with the current.


**The ring core floors near 250 kHz at ff (open).** The ring bench's deck was run alone at ss and ff with its bench bias currents scaled from IREF as at the 1 MHz point (85 nA into the n diode for 30 nA), at the points of 0.25, 0.35 and 1.2 nA and of 260, 300 and 400 nA (plain ngspice runs on the sign-off netlists, the low points with `chgtol=1e-16` and the bias set by the operating point before the release). At the top the ring reads 4649 kHz, 5088 kHz and 6058 kHz at ss and 5059 kHz, 5538 kHz and 6625 kHz at ff, so 5.25 MHz at ss needs about 316 nA, and IREF_HIGH is 350 nA. At ff the bottom is not reached at all. At the 0.25 nA, 0.35 nA and 1.2 nA points the first wave's slot is about 0.45 us, 0.47 us and 0.14 us, the frequency about 260 kHz, 265 kHz and 238 kHz, and after one or two waves the regenerated outputs R_k start to oscillate among themselves with a period of 25 ns to 70 ns while every A_k stands still. The points of 3 nA and 10 nA run at 294 kHz and 592 kHz, and 30 nA at 1206 kHz. The waveforms of cell 0 show the cause. While C2's output is still at its low level, the regenerator's output R drifts up from VSS at about 0.4 V/us and flips long before C2's output reaches its trip level. Its gating has already disabled the n half that holds R low, and the p half's device, whose gate Y is still high, passes its off current (about 0.1 nA a square at ff and 70 C) into a node of a few fF. The regenerator's snap feedback then completes the flip. At 1 MHz the node floats for about 0.1 us and moves a few mV, but below about 10 nA at ff it floats for microseconds, so the ring's slot is set by this leakage and not by the timed nodes. No IREF in the lock's window of 0.25 nA to 0.4 nA gives 47.5 kHz at ff with the present cells, and IREF_LOW stays at 0.27 nA. The gated stages of the ring need a holding path for the nodes that their gating leaves floating, for example a weak ungated copy of the output inverter driven from Y, before span_low can be met at ff. A trial copy of the cells with a weak ungated inverter (0.15 um by 2 um each way) holding R from Y in the regenerator, and OUT from D in the delay stage, lengthened the first slot at 0.35 nA to about 1.2 us, but R of the next cell still drifted up before its timed edge and the ring lost its order after one wave, so Y, which the same gating leaves floating, needs a holding path too. That trial was not applied. The low points at ss were not completed (the first runs from a supply ramp had not settled their bench bias in the run's time).

### Leakage floor and the pin's range

**The start aid's off outputs on VBN and VBP (open).** MPAIDOUT sat on VBN with its gate parked at VDD, XPAID on VBP with its gate parked at VSS, MPAIDSW between VBP and a drain held at VDD by MPAIDDIODEP, and the switch pairs MNSTART and MNAID with both ends near VSS. Each was off with V_GS or V_SG near zero. A version of lsp_bias (commit 9c3f0a5) had every one of them meet its line through a switch whose gate is beyond both of its ends while the chain runs: MPAIDOUT through the p switch MPPOSW with PO pulled down (MNPODOWN), XPAID through the n switch MNPASW with NP pulled up (MPNPUP), MPAIDSW through a second p switch MPAIDSW2 with the node between them pulled down (MNMDOWN), and the middle nodes of the two n pairs lifted to VDD (MPSRUP, MPASUP). In the law bench at IREF_LOW (0.27 nA) at ff the worst of them read 0.19% of its branch's current (MNSTART1 and MNAID1 on I_DAC), and MPPOSW, MNPASW and MPAIDSW2 below 0.01%. The macro bench at tt kept its figures (0 order errors, 1.2524 uW, start 1.42 periods), but in the clean-clone CI run of c74a59b the macro at ss stopped with "timestep too small" at node vdd at 4.21 us, so `function` and the start rows had no value there. That version was taken back, and the law bench reads the aid's outputs of the applied lsp_bias (MPAIDOUT, XPAID and MPAIDSW) at IREF_LOW.

**The DAC out of regulation at IREF_LOW (open).** The present DAC cannot reach the pin's low end. In the law bench at ff it gives 3.02 nA of I_DAC at IREF_LOW (0.27 nA) instead of about 0.77 nA, and the starving currents over IREF read 45.5 (n) and 67.3 (p) against 10.9 and 10.3 at 30 nA, a floor figure of 554%. Its unit array (0.6 um by 4 um a unit, 12 squares at TRIM = 32) passes about 1.3 nA at ff with V_SG = 0, so the array's diode node sits within a few mV of VDD and MPPASS, whose gate can rise no higher than VDD, cannot pinch off. The off trim switches MPSW0 to MPSW4, whose units float up to VDD, add 14 pA to 225 pA each (0.47% to 7.4% of I_DAC). The dac block bench at IREF_LOW reads G(0), G(63) and the LSB as 0.770, 1.211 and 0.70% of G(32) at tt, against at most 0.63, at least 1.37 and about 1.2%, and at ff the currents are not even ordered. bias_loop finds no loop gain above 1 at IREF_LOW at ff (0.28 to 0.33 at 1 Hz) and 31.7 degrees at IREF_HIGH (350 nA), ss and TRIM = 63, where the dac block bench leaves MPPASS 0.049 V, against 54.6 degrees at 260 nA.

The three attempts below were simulated as netlists beside the project on lsp_stack_diode loads, with operating points, sweeps and a power-up transient from a 1 us supply ramp with a bench source as in the macro harness. None was applied. Each puts the output copies in their own branch, so the pin sits one gate drop below VDD, and each uses units of 0.15 um by 16 um (2.4 um2), narrow enough that the array at V_SG = 0 passes about 0.15 nA at ff, well under I_DAC at IREF_LOW.

**Plain mirror, reference diode at the pin (first attempt).** A reference of W/L 0.26, a fixed part of 48 units and the 63 switched units, each bit steered to IDAC or to a VSS dump by p switches of 0.15 um by 0.5 um a unit. G(0), G(63) and the LSB hold at 0.60, 1.387 and 1.25% of G(32) from 0.25 nA to 300 nA at every corner, G(32) stays within 1.3% over the range at tt and ss, and the pin sits at 0.52 V at 300 nA, ss and 1.08 V. At ff G(32) reads 3.90 at 0.25 nA, 2.98 at 1.25 nA and 2.87 at 30 nA. The reference runs at V_SD = V_SG = 65 mV there, 2.2 U_T, and the copies' gate-drain overlaps, whose drains sit near VBN, draw about 46 pA of tunnelling current from the pin, about 4 pA a micron of drain edge. The gate line carries the whole array and is charged by IREF alone, so I_DAC settles to 3% 4.78 us after the start of the ramp at 30 nA and tt, against 1.72 us for the present DAC on the same load.

**Follower-buffered reference (second attempt).** The reference's drain at the pin and the gate line driven from the pin by a PMOS follower (0.5 um by 2 um, with a 1 um by 1 um diode pulling the line up) saturates the reference, but G(32) still reads 3.29 at 0.25 nA at ff against 2.86 at 30 nA, and the pin falls to -0.18 V at 300 nA, ss and 1.08 V, since the follower adds its own gate drop. A follower whose drop is large enough at ff and IREF_LOW is too large at ss and IREF_HIGH, because both grow with the logarithm of the current and with the threshold.

**Regulated mirror (third attempt).** A sense copy of 28 units drains into the pin, and the pin drives a p common source whose current an n stack pair mirrors into the sink of a small diode on the gate line, so the pin is held one gate drop (the common source's) below VDD and the sense runs saturated. The pin sits at 0.37 V at 300 nA, ss and 1.08 V. At ff and 0.27 nA the output at TRIM = 63 is 1.32 nA against 1.07 nA expected (+23%). The 32 units of the MSB pass 0.337 nA in their channels but their switch passes 0.390 nA, so the tunnelling current of the units' gate-drain overlaps, now fed by the line's diode, adds about 16% to the output, and the units at V_SD = 1.2 V carry about 8% more than the sense at 0.13 V. Without compensation the loop rings (the gate line, 0.67 pF, is a second pole near the pin's), and keeping it at 45 degrees needs either a pin capacitance that makes the loop as slow as the plain mirror or a line driver of several times IREF, against the 0.25 uW left in the power row at tt.

**What the floor needs.** The array's gate line is charged by IREF alone unless current beyond I_DAC is spent on it, the units' drains near VBN draw gate current in proportion to their total drain edge (about 12 um for 2.4 um2 units at this density), and every diode on the line sits near 2 U_T at ff and IREF_LOW. A DAC that meets the floor, the start and the power row together was not found. Per-bit cascodes biased near the pin's level would remove the gate current and the V_SD difference, at the cost of a low-impedance bias node, but not the settling.

**p starving current high at IREF_LOW (open, partly outside this block).** With the aid's outputs fixed, the law bench reads the p starving current over IREF at IREF_LOW as 14.95 against 10.52 at 30 nA at tt, while the n half reads 11.20 against 12.09. With 0.77 nA forced into lsp_bias and lsp_start attached as in lsp_top, the p diode MPDIODE carries 0.60 nA at tt and 1.68 nA at ff while the p copy XPCOPY sinks 0.41 nA and 0.67 nA, so lsp_start draws about 0.19 nA (tt) and 1.0 nA (ff) from VBP. Its filter device MPFILT (0.15 um by 40 um, gate at VSS, channel and well on VBP) alone passes 0.095 nA and 0.50 nA, most likely gate tunnelling through its 6 um2 of oxide, which sees about 1 V (not separated from its well current here). At ff XPCOPY itself carries 0.67 nA against the n diode's 0.77 nA, where half is expected. The n diode runs at V_DS = VBN there, and the copy at about 1.2 V.

### Start for slow ramps and re-arm

**A re-arming lsp_start, measured and not applied (open).** A rework of lsp_start (commits ec3155f to b3da944, kept in the history by the merge c77fc62) clears its release timer through a rest timer on REST once the ring has been at rest with EN low for about 1.3 periods, and adds an enable aid timer that counts from each release. On its macro bench (plain runs with the sign-off headers) it keeps 0 order errors, power 1.249 uW at tt, starts of 1.46, 1.94 and 1.89 periods from a 1 us supply ramp and 1.99, 2.02 and 2.13 periods from enable at tt, ss and ff, and gives one period for a 20 ns EN pulse before the re-arm and none after it. EN glitches of 5 ns to 600 ns at tt neither re-armed it nor cut a pulse. It was not applied, because the start after a 20 us supply ramp misses three periods at every corner and because its macro bench needs `chgtol=1e-16` at 44 to 76 CPU minutes a corner, which the CI budget cannot hold with span, trim and steps. The notes below were measured on that rework, which they call the reworked circuit.

**End of the start aid kicks the lines (open, lsp_bias).** When AID falls, the aid diode stack XAIDDIODE keeps its gate on VBN while its drain is switched off, and its channel draws about 9 fC from VBN as it collapses. With a 1 ns fall of AID on the bias block bench at tt (30 nA, ring load merged at mid-supply), the n starving current dips by 7.5% and recovers with the run-state time constant of about 1 us, while the p current spikes up to 1.4 times for less than 0.1 us. A private copy of lsp_bias with the aid stack diode-connected on its switched node (gate and drain on AN) removed the gate charge, leaving a kick of +3.6% with 19 fingers, but the aid level then moves with the drop across MNAID1 and MNAID2 (17.5% high with 15 fingers, 3.9% low with 19). In the whole macro the kick moves the period by 1% to 2%. A slower fall of AID is worse, because the series switches of lsp_bias are then half off together: a 200 ns fall dropped the n current by 30%.

**Start of the aid collapses VBN at an enable (open, lsp_bias).** While the ring runs, MNPARK holds the replica line VR at VSS. When AID rises, IDAC has to charge VR and the gates hung on it before MPAIDOUT conducts, while the fifteen aid fingers already sink current from VBN. On the bias block bench at tt the n current fell to 9% of its value within 0.8 us of AID rising and recovered about 1.6 us after. In the macro the first period after an enable is 28% long at tt and 37% long at ss, which sets the start from enable near 2 periods.

**Short aid timer ended inside the DAC's power-up overshoot.** A single aid timer of about two periods, started at power-up and again at each enable, ended 0.37 us after VDD reached 90% at tt, because its replica counted the DAC's overshoot. The lines then crept with the run-state time constant, and the start from power-up took 4.35 periods (macro at tt, plain run). Counting from the release did not help at ff, where the overshoot runs the replica at 2.8 times its current. A second filter on the aid timer's gate (0.15/40 um PMOS with 11 um by 11 um to VDD) delayed the release to 3.5 T after the bias current reached 90% at ss. The reworked circuit keeps the power-up aid timer as it was and adds a separate enable aid timer, cleared by the re-arm, which counts from each release.

**Start after a 20 us supply ramp over three periods (open).** The macro bench's second run ramps VDD over 20 us with EN high. The start from VDD reaching 90% reads 5.18 periods at tt, 3.21 at ss and 5.48 at ff against at most 3 (plain runs of the macro deck with the sign-off headers, reworked circuit). While the supply ramps, the IREF pin follows VDD at two gate drops below it, and the pin's capacitance (the bench's 100 fF wire and the DAC's capacitors) draws C dV/dt beside IREF, about a third of 30 nA at 54 mV/us to 66 mV/us. The DAC copies the sum, so the ring runs 17% to 20% fast until the ramp ends (815 ns against 1008 ns at ss, 709 ns to 817 ns against 974 ns at tt). At ss the power-up aid was still on when the ramp ended, and the period settled within one period of the end. At tt and ff it had ended at 19.2 us and 11.7 us, and the lines crept back with the run-state time constant over five periods. Three circuits were tried: a single short aid timer (above), the reworked circuit, and the reworked circuit with the power-up aid timer counting from the release, which at tt still ended the aid at 19.4 us (the replica runs fast during the ramp) and read 5.18 periods again. A start within three periods after a slow ramp needs the DAC's output to stay within 3% while the supply ramps, which lsp_start cannot give, and an aid that lasts past the end of the ramp. A 100 us ramp was not run on the macro: it would take about two CPU hours with the ring released near 0.65 V.

**Macro runs stopped with "timestep too small".** The macro deck on the reworked circuit stopped at 8.93 us at tt (the re-arm, with the aid switching off) and at 5.0 us at ss (ring running, no event). With `chgtol=1e-16` both runs went through, at about twice the cost: the macro bench took 60, 44 and 76 CPU minutes at tt, ss and ff. The rest bench stopped the same way at 5.94 us at tt, at its re-arm, and needed `chgtol=1e-16` as well.

**Completion check of the bias block bench read the linearized time.** The bench tested its last time point after `linearize`, which fills in to the requested stop, so a run cut short by "timestep too small" still printed figures. The end is now read before `linearize`, on the applied circuit too. With the reworked circuit the bench also needed `chgtol=1e-16`, without which it stopped at the pin when the enable aid ended.

### Span, trim and steps on the frequency-setting blocks

**Charge tolerance triples the cost of a period.** With `chgtol=1e-16` the DAC, bias, start and ring take about 7300 time points a period at 1 MHz against 2400 without it, and 72 against 35 CPU s a period at 0.27 nA (plain runs of the core at tt). Both runs at 0.27 nA completed and read the same periods within 0.1%, so the span, trim and steps benches run without it.

**No operating point of the core at some trim codes.** An `op` of the core with EN low converges in about 3 s at codes 0, 2, 16 and 32 at tt and lands in the run state, but at code 1 it fails after 110 s, ending in a failed transient operating point. The trim bench therefore still holds its ten codes in turn in the transient from power-up.

**Corners of an altered source are not breakpoints.** ngspice sets breakpoints for the corners of a PWL or pulse source only when a transient starts. A source altered while the run is paused keeps its new corners as values alone (a test circuit stepped from 1.75 us to 2.16 us over a 1 ns edge altered in at 2.0 us), so an EN edge altered in at a pause fell inside a step of up to T/200. At 0.27 nA (tt) the span's run stopped with "timestep too small" at node vdd on the step after EN was altered, at the same time with and without `chgtol=1e-16`, and the steps run stopped the same way at its EN rise 1 us after IREF returned. A ramp from the pause to a pause of its own at the ramp's end passed at tt, but at ss the trim run then crawled on the 2 ns of EN's ramp for several CPU minutes without reaching its end, in two runs that were stopped by hand. A paused run now sets each new level at the pause, and an RC in each bench driver gives the edge (2 ns for EN and the trim word, 20 ns for IREF, 100 ns for the supply). The span bench sets EN's rise before the transient starts, where its corners are breakpoints.

**Stop at the release of RUN at ss and 0.27 nA.** The span's low point at ss stopped with "timestep too small" at node vdd at 3.27 us, where lsp_start releases RUN, with a largest step of T/200 (148.6 ns). A plain run of the same circuit with 148.3 ns passed that point, so whether a run stops there turns on its step history. The same point with `chgtol=1e-16` had not reached 31 us after 11 CPU minutes and was stopped by hand. A run that stops this way is now made again in a new process with its largest step at 0.8 and then 0.64 of T/200. At 0.8 the point at ss passed the release and stopped the same way 2.5 periods after EN rose, and at 0.64 it completed.

**Span's low point has no frequency at ff (open).** At ff, 1.32 V and 70 C with IREF of 0.27 nA, the span's low point settles with the ring stopped in about 90 CPU s, but once EN rises the run takes about 3000 time points a microsecond, against about 2700 for a whole period at tt. A first run spent over eight CPU minutes without reaching 2.3 periods of the law's guess and was stopped by hand. The bench now gives a read up once it has taken more than 10,000 time points for each period run, and at ff it gave the point up after 23,703 points in 0.23 periods (`signoff sim` of the span bench, 420 CPU s for the point), so `span.f_low_khz` has no value at ff. Plain runs of the ring bench's deck at ff with bench currents for 0.25 nA, 0.35 nA and 1.2 nA show the cause: the regenerator outputs drift up by leakage while they are gated and flip early (a first wave of about 260 kHz), and then the R nodes chatter at 25 ns to 70 ns, so no IREF from 0.25 nA to 0.4 nA gives 47.5 kHz at ff with the present ring cells. IREF_LOW stays 0.27 nA and IREF_HIGH is 350 nA, where ss reaches 5.66 MHz.
