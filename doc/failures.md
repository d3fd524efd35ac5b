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

**VBN and VBP settle far slower than half a period (open).** The ring's starving gates are in moderate inversion from 1 MHz up, so VBN carries about 3.5 pF against a g_m of 1.7 uS, a pole of 2 us at 1 MHz. The frequency creeps for several periods after the fast start ends, and the power-up start takes about 5 periods against 3. More diode current or a buffer is needed.

**Bias flag open cases.** At ss and 260 nA the comparator never trips and BIAS_OK stays low. At ff and at 260 nA the flag rises before the currents are within 10%. With REST high, BIAS_OK clears when IREF is removed, but the fast start then sets it again with IREF still zero, because the window compares a ratio, and it chatters when IREF returns.

**No start after power-up at ss (open).** At ss, 1.08 V and 0 C the macro powers up with EN high, VBN settles within 1.1 us, but BIAS_OK never rises, so the ring stays in reset until EN is taken low and high again, after which it runs. The bias block's segments were changed from 2.4/8 um to the ring's 4.8/5 um devices after the block was tuned, and the comparators' currents moved with them. This has not been traced further.

**Compressed tuning span (open).** At typical the ring runs at 124 kHz with IREF = 1.2 nA and at 52 kHz with 0.295 nA, where the 1 MHz law gives 41 kHz and 10 kHz, so some current of about 2 nA referred to IREF adds to the reference in the DAC or the bias. At 260 nA it runs at only 2.88 MHz against about 8.8 MHz by the law. The span is therefore 23:1 against 100:1. Neither end has been traced yet.

**Ring current against the bias ratio depends on current.** The diode sits at VDS = VGS and the ring devices near VDD/2, so NMOS output conductance moves the ratio by +23% at 1.2 nA and -4% at 780 nA, and n against p by up to 22% at 1.2 nA.

**DAC below the leakage floor at ff and 1.2 nA (open).** Trim has no effect there and G(32) drops from 2.9 to 2.5.

## Simulation

**Transients stop with "timestep too small".** Ring runs at 50 kHz, and the whole macro at 1 MHz after about 11 us, stop with a time step of 1e-20 s, reported at VBN, VDD or the reset line. The same runs complete when the kit's MOS gate-current model is switched off in a private copy of the model cards (swigate = 0), and none of the usual options helped (gmin, rshunt, abstol, trap, maxord, bypass, klu). Every bench therefore runs with reltol = 1e-5 and trtol = 1, at about twice the run time. That completes the tt and ff runs, but the span and sweep runs at ss still stop at 93 us and 66 us (open).

**Output edges 15% too long with ngspice's default time-step control.** The pulse former's 10 fF edges read 0.294 ns against 0.252 ns with a 50 ps step. trtol = 1 is set for every run, and again after each reset, because reset clears it.

**A failed meas keeps its old value.** The pulse former's bench presets every time to -1 s and checks the order of the edges before it prints a figure.

**CI over its time.** A clean-clone run of `.ci/run` took 58 to 77 minutes on 8 cores and about 262 CPU minutes, and `sweep` and `trim` stopped at the 30-minute limit at tt, so they gave no value. The whole macro costs about 50 CPU seconds per simulated microsecond at 1 MHz, and each edge takes about 200 time points at `reltol = 1e-5` and `trtol = 1`, whatever the largest step. Looser tolerances were tried on a version of the macro with stacked starving sources: `reltol = 1e-4` and `chgtol = 1e-13` stop with "timestep too small" within 3 us, `trtol = 7` stops at 1.8 us, and a larger transient iteration limit (`itl4 = 50`) changes nothing. `sweep` and `trim` therefore print why they are not run and fail in CI, and `make long` runs them. The clean-clone run then took 31.8 minutes wall and 83.2 CPU minutes, with the span run at ff stopped at the 30-minute limit, so `span` moved to `make long` as well, and the next run took 11.0 minutes wall and 38.6 CPU minutes. The benches that moved still cannot run in CI (open).
