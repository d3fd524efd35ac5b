# LargeSpanPulser

LargeSpanPulser is an analog hard macro for IHP SG13G2. A four-cell current-starved ring
oscillator turns a reference current into four non-overlapping phases PH0 to PH3 and a 50%
clock CLK, for a switched-capacitor converter whose clock follows its load from 50 kHz to
5 MHz. Every bias current is a copy of IREF, so the supply power falls in proportion to the
frequency. The limits are the specification's, locked in `signoff/lsp.limits.toml`.

Each cell of the ring has two controlled inverters whose current sources sit next to the
output, so every edge is charged by its source over its whole length. The second inverter
and both regenerator inverters are gated by a signal of the previous cell that changes
before their own input does, so they break before they make and draw no crowbar current
however slow their input. One wave uses the n source of C1 and the p source of C2, and the
other wave the opposite pair, so the n to p current ratio cancels between the two pulses of
a phase.

```
IREF --> lsp_dac --IDAC--> lsp_bias --VBN, VBP--> lsp_ring (4 cells, loop gate, EN hold, reset)
TRIM ----^                    |  BIAS_OK --------------^          | A0..A3, R0..R3
                              v                                   v
                           REST <----------------------- lsp_pulse --> lsp_outbuf --> PH0..PH3, CLK
```

| block | form | function |
|---|---|---|
| lsp_dac | xschem | binary-weighted PMOS unit array as the diode of the output branch, a sense copy closing a loop on the IREF pin |
| lsp_bias | xschem | starving gate voltages VBN and VBP, fast start, BIAS_OK as a set-dominant latch cleared at power-up |
| lsp_ring | SPICE over xschem cells | lsp_cinv (C1), lsp_cinv_gated (C2), lsp_regen, lsp_delay, lsp_loop |
| lsp_pulse | SPICE over xschem cells | PH_k = A_k xor R_k, CLK from R0, blanked while BIAS_OK is low |
| lsp_outbuf | xschem | five buffers for 10 fF each |
| lsp_top | SPICE | the macro |

The xschem schematics are typed out by the generators in `xschem/gen/` and committed beside
them. The SPICE levels in `spice/` and the benches are hand-written.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, 0 C to 70 C |
| IREF | current sunk from the pin | about 29.5 nA per MHz at TRIM = 32, typical. The pin sits two gate drops below VDD, so the source needs compliance down to 0.3 V |
| EN | input | high runs the ring. Low stops it at rest once the wave in flight has finished |
| TRIM[5:0] | input | binary trim word, 32 is mid-scale |
| PH[3:0] | output, 10 fF | each phase pulses twice per CLK period, in the order PH0, PH1, PH2, PH3 |
| CLK | output, 10 fF | regenerated output of cell 0 |

## Results

Every figure below comes from the schematic (transistors with estimated wire loads; nothing
is drawn yet). The corner figures come from a clean-clone run of `.ci/run`, which took 31.8
minutes wall and 83.2 CPU minutes on 8 cores, over the 30 minutes that CI aims at because
the span run at ff stopped at the 30-minute limit. Since then `span` runs under `make long`
only, and the next clean-clone run of `.ci/run` took 11.0 minutes wall and 38.6 CPU minutes
with the same macro, rest, ten_khz and ring figures. The rest come from the run named beside them. Only SIGNOFF PASS from `signoff run`
signs anything off, and the run is not there yet: the rows that are not met or not built
stand in `signoff/pending`.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| order errors at 1 MHz (`macro.order_errors`) | 0 | 9 | 0 | 0 |
| supply power (`macro.power_uw`) | 1.50 uW | 0.94 uW | 2.45 uW | at most 1.5 uW at 1 MHz, tt |
| frequency at IREF = 29.5 nA, TRIM = 32 (`macro.f_mhz`) | 1.03 MHz | 0.81 MHz | 1.29 MHz | |
| start from power-up (`macro.start_pu_periods`) | 4.50 periods | no start | 4.95 periods | at most 3 |
| start from enable (`macro.start_en_periods`) | 0.09 periods | 0.20 periods | 0.09 periods | at most 3 |
| gated input edges not led by their gating signal (`macro.gating_errors`) | 0 | 3 | 0 | 0 |
| pulses while stopped for 1 ms (`rest.extra_pulses`) | 0 | no value | 0 | 0 |
| frequency at IREF = 260 nA (`span.f_high_mhz`) | 2.88 MHz | "timestep too small" | stopped at 30 min | at least 5 MHz |
| frequency at IREF = 1.2 nA (`span.f_low_khz`) | 124 kHz | "timestep too small" | stopped at 30 min | at most 50 kHz |
| frequency at IREF = 0.295 nA (`ten_khz.f_khz`) | 50.7 kHz | | | 10 kHz by the 1 MHz law |
| order errors over the last two periods there (`ten_khz.order_errors`) | 0 | | | 0 (stretch) |
| ring core alone, order errors (`ring.order_errors`, `signoff/lsp_ring.toml`) | 0 | 0 | 20 at 0.587 MHz | 0 |

At ss the ring does not start after power-up (BIAS_OK stays low until EN is cycled), so
every row judged at ss is missed there.

| figure | value | limit | run |
|---|---|---|---|
| worst pulse asymmetry, 1 MHz point (`sweep`) | 11.2% | at most 10% | sweep bench, tt |
| least gap between phases, 1 MHz point (`sweep.gap_ns`) | 30.7 ns | at least 2 ns | sweep bench, tt |
| crowbar over switched charge, 1 MHz point (`sweep.crowbar_pct`) | 0.78% | at most 5% | sweep bench, tt |
| energy per period at 1 MHz (`sweep.e_1m_pj`) | 1.45 pJ | | sweep bench, tt |
| frequency after the trim search, code 30 (`trim.freq_err_pct`) | 2.27% off 1 MHz | at most 3% | trim bench, tt, `signoff sim` |
| spread before trim, code 32 (`trim.spread_pct`) | 2.95% | printed | trim bench, tt, `signoff sim` |
| residual at 1.08 V and 1.32 V after trim at 1.2 V (`trim.supply_resid_pct`) | 12.7% | printed | trim bench, tt, `signoff sim` |
| trim DAC gain at code 32 (`dac.g32`) | 2.88 | | dac block bench, tt |
| trim DAC G(0) and G(63) over G(32) | 0.599 and 1.389 | at most 0.63, at least 1.37 | dac block bench, tt |
| trim DAC LSB and MSB carry step | 1.25% and 1.00 LSB | | dac block bench, tt |
| pulse former and buffers, energy a 1 MHz period with loads (`pulse.energy_pj`) | 0.254 pJ | | pulse block bench, tt |
| pulse former skew, A to R (`pulse.skew_ns`) | 0.148 ns | | pulse block bench, tt |

The sweep and trim figures come from `signoff run` before those benches moved to
`make long`. `doc/macro_phases_tt.png` shows the phases and CLK of the macro run at tt
(schematic): power-up, the two EN stops, the restart and the single period after the 20 ns
EN pulse.

## Use

Two commands do all the set-up on a fresh machine with the kit, ngspice, xschem and
`signoff` installed:

```
make macro        # the whole macro at typical: figures, and build/macro_phases.png
bash .ci/run      # installs what the tests use, then make test
```

`make test` builds the netlists from the generators, runs the Python tests, runs `signoff run`
on every configuration in `signoff/` and prints `signoff/pending`. It fails when a committed
schematic differs from its generator's output. `.ci/run` prints its wall and CPU time at the
end. The clean-clone run is given under Results.

`make long` runs the benches that one CI run cannot afford, `span`, `sweep` and `trim`, at
tt, ss and ff one after another, with `LSP_LONG_RUNS=1`. Without it these benches print why
they are not run and exit 1, so their rows fail plainly and stay in `signoff/pending`.

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Benches

| bench | form | what it does | time at tt |
|---|---|---|---|
| macro | deck | 1 MHz, VDD ramped with EN high, EN stopped in two slots, restart, one 20 ns EN pulse | 7 min |
| span | deck run by `benches/long.py` | TRIM = 32 at IREF of 260 nA, then 1.2 nA; `make long` only | about 18 min |
| sweep | command | secant search to 1 MHz, 5 MHz and 50 kHz in one ngspice process, asymmetry, gap, crowbar and energy at each; `make long` only | over 30 min |
| trim | command | the 6-bit successive-approximation search run on the transistors, then a check at the chosen code, and at 1.08 V and 1.32 V after a search at 1.2 V; `make long` only | about 28 min |
| ten_khz | deck | IREF for 10 kHz by the 1 MHz law | 9 min |
| rest | deck | EN low for 1 ms with the bias on, counting pulses | 1.3 min |
| ring | deck | lsp_ring alone in `signoff/lsp_ring.toml`, on kit-device diodes fed by bench currents, phases formed from A_k and R_k | 1.5 min |
| dac, bias, pulse | deck | block benches of the trim DAC, the bias and the pulse former with buffers; no row uses them, so `signoff run` leaves them out and `signoff sim` runs them | 2 s, 8 s, 66 s |

Until the real-number model and the SystemVerilog search exist, `trim` runs the search
directly on the transistors, in one ngspice run whose trim word is altered while it is
paused. The start must settle within 1%, and each trial code is read over the last three
of six periods at that code. Its count is the frequency times 512 us, as the tester-clock
count would be. This takes about 55 us of the whole macro, so it runs under `make long`
only, and its mismatch samples end with a plain message until the model can stand in. The
mismatch samples of `sweep` run 1 MHz and 5 MHz only and print their figures with the
suffix `_1m5m`.

The ring core has its own configuration of kind analog, `signoff/lsp_ring.toml`, with the
locked row `ring_function`. Its row fails as "no layout yet" until lsp_ring is drawn, and
the schematic is judged beside it.

Every transient runs with `reltol=1e-5` and `trtol=1`, because the kit's gate-current model
stops some runs with "timestep too small" at the default tolerances (see
`doc/failures.md`).

## Files

| folder | contents |
|---|---|
| xschem | leaf cells and symbols, and their generators in `gen/` |
| spice | lsp_cell, lsp_ring, lsp_pulse and lsp_top |
| benches | sign-off decks and command benches, block benches in `blocks/` |
| lsp | waveform measurements and bench drivers |
| tests | pytest, with `cases/` and `fixtures/` |
| signoff | lsp.toml, the locked lsp.limits.toml and pending |
| doc | design review, failure notes |
