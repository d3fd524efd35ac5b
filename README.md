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
| IREF | current sunk from the pin | about 31 nA per MHz at TRIM = 32, typical. The pin sits two gate drops below VDD, so the source needs compliance down to 0.3 V |
| EN | input | high runs the ring. Low stops it at rest once the wave in flight has finished |
| TRIM[5:0] | input | binary trim word, 32 is mid-scale |
| PH[3:0] | output, 10 fF | each phase pulses twice per CLK period, in the order PH0, PH1, PH2, PH3 |
| CLK | output, 10 fF | regenerated output of cell 0 |

## Results

Every figure below comes from the schematic (transistors with estimated wire loads; nothing
is drawn yet) at typical (tt, 1.2 V, 27 C), from the run named beside it. Only SIGNOFF PASS
from `signoff run` signs anything off, and the run is not there yet: the rows that are not
met or not built stand in `signoff/pending`.

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the kit, ngspice, xschem and
`signoff` installed:

```
make macro        # the whole macro at typical: figures, and build/macro_phases.png
bash .ci/run      # installs what the tests use, then make test
```

`make test` builds the netlists from the generators, runs the Python tests, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`. It fails when
a committed schematic differs from its generator's output.

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Benches

| bench | form | what it does | time at tt |
|---|---|---|---|
| macro | deck | 1 MHz, VDD ramped with EN high, EN stopped in two slots, restart, one 20 ns EN pulse | BENCH_MACRO |
| span | deck | TRIM = 32 at IREF of 260 nA, then 1.2 nA | BENCH_SPAN |
| sweep | command | secant search to 1 MHz, 5 MHz and 50 kHz in one ngspice process, asymmetry, gap, crowbar and energy at each | BENCH_SWEEP |
| trim | command | the 6-bit successive-approximation search run on the transistors, then a check at the chosen code, and at 1.08 V and 1.32 V after a search at 1.2 V | BENCH_TRIM |
| ten_khz | deck | IREF for 10 kHz by the 1 MHz law | BENCH_TEN |
| rest | deck | EN low for 1 ms with the bias on, counting pulses | BENCH_REST |

Until the real-number model and the SystemVerilog search exist, `trim` runs the search
directly on the transistors. Each trial code is simulated until three periods agree within
0.5%, and its count is the frequency times 512 us, as the tester-clock count would be.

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
