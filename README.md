# LargeSpanPulser

LargeSpanPulser is an analog hard macro for IHP SG13G2. A four-cell current-starved ring
oscillator turns a reference current into four non-overlapping phases PH0 to PH3 and a 50%
clock CLK, for a switched-capacitor converter whose clock follows its load from 50 kHz to
5 MHz. Every bias current is a copy of IREF, so the supply power falls in proportion to the
frequency. The limits are the specification's, locked in `signoff/lsp.limits.toml` and
`signoff/lsp_ring.limits.toml`.

Each cell of the ring has two controlled inverters whose current sources sit between their
switches and the timed node, so every edge is charged by its source over its whole length.
The n source is a series stack of twenty short segments, which keeps its off current at ff
and 70 C below 5% of its current at the bottom of the range. Only its head segment sits
above the switches. The other nineteen sit below them on VSS, so they neither take charge
from the timed node on each edge nor kick the gate line VBN. The second inverter and both
regenerator inverters are gated by a signal of the previous cell that changes before their
own input does, so they break before they make. One wave uses the n source of C1 and the p
source of C2, and the other wave the opposite pair, so the n to p current ratio cancels
between the two pulses of a phase.

```
IREF --> lsp_dac --IDAC--> lsp_bias --VBN, VBP--> lsp_ring (4 cells, loop gate, EN hold) <-- EN
TRIM ----^                   ^   |                   ^        | A0..A3, R0..R3
                         AID |   | VBP               | RUN    v
                             +-- lsp_start ----------+---> lsp_pulse --> lsp_outbuf --> PH0..PH3, CLK
```

| block | form | function |
|---|---|---|
| lsp_dac | xschem, generated | binary-weighted PMOS unit array as the diode of the output branch, with a cascoded sense copy closing a loop on the IREF pin |
| lsp_bias | xschem | VBN and VBP from stacked n diodes and a p diode, each source carrying 4 IDAC, and a start aid that drives VBN and VBP at eight and seven times the g_m while AID is high |
| lsp_start | xschem | current-timed start: RUN rises when a replica of the ring's p source has charged a MIM node past a Schmitt trigger, and AID falls when a weaker replica has charged a second one |
| lsp_ring | SPICE over xschem cells | lsp_cinv (C1), lsp_cinv_gated (C2), lsp_regen, lsp_delay, lsp_loop |
| lsp_pulse | SPICE over xschem cells | PH_k = A_k xor R_k, CLK from R0, blanked while RUN is low |
| lsp_outbuf | xschem, generated | five buffers for 10 fF each |
| lsp_top | SPICE | the macro |

lsp_bias and lsp_start are hand-written schematics. The ring cells, the stacks, the DAC, the
pulse former and the buffers are typed out by the generators in `xschem/gen/` and committed
beside them. The SPICE levels in `spice/` and the benches are hand-written.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, 0 C to 70 C |
| IREF | current sunk from the pin | IREF_LOW = 0.27 nA to IREF_HIGH = 350 nA, about 30 nA for 1 MHz at TRIM = 32, typical. The pin sits two gate drops below VDD, 0.29 V at IREF_HIGH, ss and 1.08 V (dac block bench, schematic), so the source needs compliance down to 0.29 V. The start figures hold for a source that puts about 100 fF on the pin, as in the benches. With a 1 pF pad on IREF the start from power-up misses three periods at every corner, because the pin then charges slowly from 0 V while I_DAC runs several times its final value |
| EN | input | high runs the ring. Low stops it at rest once the wave in flight has finished |
| TRIM[5:0] | input | binary trim word, 32 is mid-scale |
| PH[3:0] | output, 10 fF | each phase pulses twice per CLK period, in the order PH0, PH1, PH2, PH3 |
| CLK | output, 10 fF | regenerated output of cell 0 |

After power-up the ring is held at rest until lsp_start releases RUN, at 1 MHz about half a
period after VDD reaches 90% at tt, 1.9 periods at ss and at once at ff, where the replica
runs hard during the supply ramp. The three-period start holds for a 1 us supply ramp, and
after a 20 us ramp the start misses three periods. The bias stays on while EN is low. For
zero power, EN is taken low first and IREF removed after it, and IREF returns before EN
rises. lsp_start does not re-arm when IREF is removed, so the lines then come back through
their own settling, which takes several periods.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads; nothing
is drawn yet). Only SIGNOFF PASS from `signoff run` signs anything off, and the run is not
there yet: the rows that are not met or not built stand in `signoff/pending` with their
reasons.

The corner figures come from the clean-clone run of `.ci/run` on commit 6269389 (both configurations SIGNOFF OPEN, exit 0, 30.0 minutes wall and 146.6 CPU minutes on 8 cores, with `signoff run` taking the two configurations one after the other). With the two side by side, a clean-clone run of 57f455f took 28.7 minutes wall and 158.2 CPU minutes.
The law and bias_loop figures at tt and ss and the law figures at ff come from `signoff sim`
runs of the same circuit.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| order errors at 1 MHz (`macro.order_errors`) | 0 | 0 | 0 | 0 |
| supply power (`macro.power_uw`) | 1.25 uW | 6.62 uW | 1.92 uW | at most 1.5 uW at 1 MHz, tt |
| frequency at IREF = 30 nA, TRIM = 32 (`macro.f_mhz`) | 1.02 MHz | 0.99 MHz | 1.21 MHz | |
| start from power-up, 1 us supply ramp (`macro.start_pu_periods`) | 1.42 periods | 1.89 periods | 1.84 periods | at most 3 |
| start from enable (`macro.start_en_periods`) | 0.09 periods | 0.09 periods | 0.10 periods | at most 3 |
| gated input edges not led by their gating signal (`macro.gating_errors`) | 0 | 37 | 0 | 0 |
| pulses while stopped for 1 ms (`rest.extra_pulses`) | 0 | 0 | 0 | 0 |
| worst gate-at-VSS current of an IREF-scaled NMOS stack over its current at IREF_LOW (`law.leak_pct`) | 0.39% | 0.011% | 3.3% | at most 5% at ff |
| starving current over IREF at IREF_LOW against 30 nA (`law.floor_pct`) | 45.1% | 9.1% | 638% | at most 10% |
| IREF points where lsp_start leaves its run state (`law.run_state_misses`) | 0 | 0 | 0 | 0 |
| phase margin of the IREF pin loop at 1.2 nA, 30 nA and 260 nA (`bias_loop.phase_margin_deg`) | 65.8 degrees | 53.4 degrees | 65.1 degrees | at least 45 degrees |
| the same at IREF_LOW and IREF_HIGH (`bias_loop.range_margin_deg`) | 65.9 degrees | 30.9 degrees | no value | at least 45 degrees |
| ring core alone, order errors (`ring.order_errors`, `signoff/lsp_ring.toml`) | 0 at 1.02 MHz | 0 at 0.99 MHz | 0 at 1.21 MHz | 0 |
| frequency at IREF_HIGH = 350 nA (`span.f_high_mhz`) | 5.85 MHz | 5.66 MHz | 6.10 MHz | at least 5 MHz |
| frequency at IREF_LOW = 0.27 nA (`span.f_low_khz`) | 24.7 kHz | 16.0 kHz | no value | at most 50 kHz |
| error from 1 MHz after the search (`trim.freq_err_pct`) | 0.78% (code 30) | 0.54% (code 33) | 0.23% (code 10) | at most 3% |
| distance from 1 MHz at TRIM = 32 (`trim.spread_pct`) | 2.26% | 0.66% | 22.5% | printed |
| worst distance at 1.08 V and 1.32 V after a search at 1.2 V (`trim.supply_resid_pct`) | 2.67% | 2.93% | 0.97% | printed |
| order errors over the steps (`steps.order_errors`) | 0 | 0 | 0 | 0 |
| start from EN after IREF was removed and restored (`steps.start_periods`) | 7.46 periods | 7.33 periods | 8.30 periods | at most 3 |

The macro's power at ss is read while the start aid is still on (it ends near 16 us at ss),
and includes the crowbar current of the aid timer's trigger noted in `doc/failures.md`. span,
trim and steps simulate the DAC, bias, start and ring with the pulse former's input gates on
the taps, and read the frequency on R0. At ff the span's low point gives no value, because
the ring's regenerated outputs flip by leakage below about 3 nA of IREF (`doc/failures.md`).
The floor at IREF_LOW is set by the DAC, whose unit array passes about 1.3 nA with V_SG = 0
at ff, so I_DAC is about 3 nA at 0.27 nA. The start after IREF returns misses three periods
because lsp_start does not re-arm.

Runs of the ring alone on its bench bias currents, scaled from IREF as at the 1 MHz point
(plain ngspice runs on the sign-off netlists), set the pin's range:

| IREF point | 260 nA | 300 nA | 400 nA |
|---|---|---|---|
| ss | 4649 kHz | 5088 kHz | 6058 kHz |
| ff | 5059 kHz | 5538 kHz | 6625 kHz |

5.25 MHz at ss needs about 316 nA, so IREF_HIGH is 350 nA. At ff the points of 0.25 nA to
3 nA run at 238 kHz to 294 kHz, set by leakage and not by IREF, so no IREF_LOW within 0.25 nA
to 0.4 nA reaches 47.5 kHz there with the present ring cells, and IREF_LOW stays at 0.27 nA.

| figure | value | limit | run |
|---|---|---|---|
| trim DAC gain at code 32 (`dac.g32`) | 2.83 | | dac block bench, tt, `signoff sim` |
| trim DAC G(0) and G(63) over G(32) | 0.590 and 1.397 | at most 0.63, at least 1.37 | dac block bench, tt, `signoff sim` |
| trim DAC LSB and MSB carry step | 1.28% and 1.00 LSB | | dac block bench, tt, `signoff sim` |
| trim DAC G(0), G(63) and LSB at IREF_LOW | 0.770, 1.211 and 0.70% | at most 0.63, at least 1.37 | dac block bench, tt, `signoff sim` |
| IREF pin at IREF_HIGH, ss and 1.08 V | 0.29 V | | dac block bench, ss, `signoff sim` |
| I_DAC settling to 3% at 35 nA, power-up and x10 step (`dac_settle`) | 0.62 T and 1.17 T | | dac_settle block bench, tt, `signoff sim` |
| RUN and the end of AID after VDD reaches 90%, IREF 20 nA (`bias`) | 0.98 us and 33.2 us | | bias block bench, tt, `signoff sim` |
| pulse former and buffers, energy a 1 MHz period with loads (`pulse.energy_pj`) | 0.254 pJ | | pulse block bench, tt, `signoff sim` |
| pulse former skew, A to R (`pulse.skew_ns`) | 0.148 ns | | pulse block bench, tt, `signoff sim` |

The sweep was run on the present circuit outside CI at tt, with `signoff sim` and
`LSP_LONG_RUNS=1`, before the span, trim and steps benches moved to the frequency-setting
blocks.

| figure | tt | limit | run |
|---|---|---|---|
| asymmetry at 1.03 MHz and at 3.47 MHz (`sweep`) | 3.01% and 5.03% | at most 10% | sweep bench |
| gap at 1.03 MHz and at 3.47 MHz | 27.0 ns and 7.46 ns | at least 2 ns | sweep bench |
| crowbar at 1.03 MHz and at 3.47 MHz | 0.54% and 0.30% | at most 5% | sweep bench |
| VBN and VBP ripple at 1.03 MHz | 6.6 mV and 19.3 mV | printed | sweep bench |
| kick of one switch node on VBN and VBP at 1.03 MHz | 16.8 mV and 17.4 mV | printed | sweep bench |

The sweep's search for 5 MHz stopped at 3.47 MHz, more than 3% off, and its 50 kHz point
stopped with "timestep too small", so the bench exits 1 and the sweep rows stay pending.

`doc/macro_phases_tt.png` shows the phases and CLK of the macro bench at tt (schematic, a
plain ngspice run of the sign-off netlists): power-up, the two EN stops, the restart and the
single period after the 20 ns EN pulse.

## Use

Two commands do all the set-up on a fresh machine with the kit, ngspice, xschem and
`signoff` installed:

```
make macro        # the whole macro at typical: figures, and build/macro_phases.png
bash .ci/run      # installs what the tests use, then make test
```

`make test` builds the netlists from the generators, runs the Python tests, runs `signoff run`
on every configuration in `signoff/` side by side, prints their reports and `signoff/pending`. It fails when a committed
schematic differs from its generator's output. `.ci/run` prints its wall and CPU time at the
end.

`make long` runs the benches that one CI run cannot afford, `sweep` at tt, ss and ff and
`ten_khz` at tt, one after another, with `LSP_LONG_RUNS=1`. Without it these benches print
why they are not run and exit 1, so their rows fail plainly and stay in `signoff/pending`.

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Benches

| bench | form | what it does |
|---|---|---|
| macro | deck | 1 MHz, VDD ramped with EN high, EN stopped in two slots, restart, one 20 ns EN pulse |
| rest | deck | EN low for 1 ms with the bias on, counting pulses |
| law | deck | bias chain and C1 and C2 copies from IREF_LOW to IREF_HIGH and with IREF removed, each point a two-period transient from lsp_start's run state; starving current over IREF, the floor at IREF_LOW against 30 nA, every IREF-scaled NMOS stack's current with its gate at VSS over its current at IREF_LOW, and every off device's current over its branch at IREF_LOW |
| bias_loop | deck | loop gain of the DAC's IREF pin loop by Middlebrook's double injection, at IREF_LOW, 1.2 nA, 30 nA, 260 nA and IREF_HIGH and TRIM of 0, 32 and 63, with lsp_bias as the load |
| ring | deck | lsp_ring alone in `signoff/lsp_ring.toml`, on kit-device diodes fed by bench currents, phases formed from A_k and R_k |
| span | command on the DAC, bias, start and ring | TRIM = 32 at IREF_HIGH and IREF_LOW, each from a bias settled with EN low, read once two periods agree within 1%; about 5 to 10 CPU minutes a corner |
| steps | command on the same blocks | TRIM from 0 to 32 while running, IREF removed for 20 us and restored with EN low, then EN high, IREF from 30 nA to 150 nA while running, phases formed from A_k and R_k; about 9 CPU minutes a corner |
| sweep | command | secant search to 1 MHz, 5 MHz and 50 kHz in one ngspice process, asymmetry, gap, crowbar, energy, kick and ripple at each; `make long` only |
| trim | command on the same blocks | DAC gains from held codes, f at code 32 and at the code that a slope of 0.9 predicts, the search on that characterisation, the verifying read, and the chosen code at the other supplies; about 9 to 12 CPU minutes a corner |
| ten_khz | deck run by `benches/long.py` | IREF for 10 kHz by the 1 MHz law; `make long` only |
| dac, dac_settle, bias, pulse | deck | block benches; no row uses them, so `signoff run` leaves them out and `signoff sim` runs them |

Every transient runs with `reltol=1e-5` and `trtol=1`, because looser runs stop with
"timestep too small" in the snaps of the regenerators and delay stages. The span, trim and
steps benches simulate only the DAC, bias, start and ring, with the pulse former's input
gates as the taps' loads, at about 30 CPU seconds a period. They run without `chgtol`, which
triples the cost of a period, and a run that stops in a snap is repeated with a shorter
largest step. The whole macro costs about 42 CPU seconds a 1 MHz period, so sweep and
ten_khz stay out of CI.

## Files

| folder | contents |
|---|---|
| xschem | leaf cells and symbols, and their generators in `gen/` |
| spice | lsp_cell, lsp_ring, lsp_pulse and lsp_top |
| benches | sign-off decks and command benches, block benches in `blocks/` |
| lsp | waveform measurements and bench drivers |
| tests | pytest, with `cases/` and `fixtures/` |
| signoff | lsp.toml and lsp_ring.toml, the locked limits files and pending |
| doc | design review, failure notes, phase plot |
