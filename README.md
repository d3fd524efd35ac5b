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
| lsp_dac | xschem | binary-weighted PMOS unit array as the diode of the output branch, a cascoded sense copy closing a loop on the IREF pin |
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
is drawn yet) at typical (tt, 1.2 V, 27 C), from the run named beside it. Only SIGNOFF PASS
from `signoff run` signs anything off, and the run is not there yet: the rows that are not
met or not built stand in `signoff/pending`.

| figure | value | limit | run |
|---|---|---|---|
| order errors at 1 MHz (`macro.order_errors`) | 0 | 0 | macro bench, tt |
| supply power at 1.03 MHz (`macro.power_uw`) | 1.50 uW | at most 1.5 uW at 1 MHz | macro bench, tt |
| frequency at IREF = 29.5 nA, TRIM = 32 (`macro.f_mhz`) | 1.03 MHz | | macro bench, tt |
| start from power-up (`macro.start_pu_periods`) | 4.50 periods | at most 3 | macro bench, tt |
| start from enable (`macro.start_en_periods`) | 0.09 periods | at most 3 | macro bench, tt |
| gated input edges not led by their gating signal (`macro.gating_errors`) | 0 | 0 | macro bench, tt |
| pulses while stopped for 1 ms (`rest.extra_pulses`) | 0 | 0 | rest bench, tt |
| worst pulse asymmetry, 1 MHz point (`sweep`) | 11.2% | at most 10% | sweep bench, tt |
| least gap between phases, 1 MHz point (`sweep.gap_ns`) | 30.7 ns | at least 2 ns | sweep bench, tt |
| crowbar over switched charge, 1 MHz point (`sweep.crowbar_pct`) | 0.78% | at most 5% | sweep bench, tt |
| energy per period at 1 MHz (`sweep.e_1m_pj`) | 1.45 pJ | | sweep bench, tt |
| frequency after the trim search, code 30 (`trim.freq_err_pct`) | 2.27% off 1 MHz | at most 3% | trim bench, tt, `signoff sim` |
| spread before trim, code 32 (`trim.spread_pct`) | 2.95% | printed | trim bench, tt, `signoff sim` |
| residual at 1.08 V and 1.32 V after trim at 1.2 V (`trim.supply_resid_pct`) | 12.7% | printed | trim bench, tt, `signoff sim` |
| frequency at IREF = 1.2 nA (`span.f_low_khz`) | 124 kHz | at most 50 kHz | span bench, tt |
| frequency at IREF = 260 nA (`span.f_high_mhz`) | 2.88 MHz | at least 5 MHz | span bench, tt |
| frequency at IREF = 0.295 nA (`ten_khz.f_khz`) | 52 kHz | 10 kHz by the 1 MHz law | ten_khz bench, tt |
| trim DAC gain at code 32 (`dac.g32`) | 2.83 | | dac block bench, tt |
| trim DAC G(0) and G(63) over G(32) | 0.590 and 1.397 | at most 0.63, at least 1.37 | dac block bench, tt |
| trim DAC LSB and MSB carry step | 1.28% and 1.00 LSB | | dac block bench, tt |
| spread of G(32) from 1.2 nA to 260 nA (`dac.g32_spread_pct`) | 3.0% | | dac block bench, tt |
| phase margin of the IREF pin loop (`bias_loop.phase_margin_deg`) | 59.3 degrees | at least 45 degrees | bias_loop bench, tt, `signoff sim` |
| I_DAC settling to 3% at 35 nA, power-up and x10 step (`dac_settle`) | 0.62 T and 1.17 T | | dac_settle block bench, tt |
| pulse former and buffers, energy a 1 MHz period with loads (`pulse.energy_pj`) | 0.254 pJ | | pulse block bench, tt |
| pulse former skew, A to R (`pulse.skew_ns`) | 0.148 ns | | pulse block bench, tt |

The figures come from `signoff run signoff/lsp.toml` as `.ci/run` runs it on a clean clone,
and the rest and ten_khz figures, where noted, from `signoff sim signoff/lsp.toml BENCH
--corner tt` on the same netlists. `doc/macro_phases_tt.png` shows the phases and CLK of the
macro run at tt (schematic): power-up, the two EN stops, the restart and the single period
after the 20 ns EN pulse. At ss the ring does not start after power-up
(BIAS_OK stays low until EN is cycled), so every row judged at ss is missed there. The current
state of every row is printed by `make test`, and `signoff/pending` gives the reason for each
row that is not met.

## Use

Two commands do all the set-up on a fresh machine with the kit, ngspice, xschem and
`signoff` installed:

```
make macro        # the whole macro at typical: figures, and build/macro_phases.png
bash .ci/run      # installs what the tests use, then make test
```

`make test` takes about an hour on 8 cores, most of it in the transistor-level `trim` and
`sweep` benches. It builds the netlists from the generators, runs the Python tests, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`. It fails when
a committed schematic differs from its generator's output.

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Benches

| bench | form | what it does | time at tt |
|---|---|---|---|
| macro | deck | 1 MHz, VDD ramped with EN high, EN stopped in two slots, restart, one 20 ns EN pulse | 7 min |
| span | deck | TRIM = 32 at IREF of 260 nA, then 1.2 nA | 9 min |
| sweep | command | secant search to 1 MHz, 5 MHz and 50 kHz in one ngspice process, asymmetry, gap, crowbar and energy at each | about 20 min |
| trim | command | the 6-bit successive-approximation search run on the transistors, then a check at the chosen code, and at 1.08 V and 1.32 V after a search at 1.2 V | about 20 min |
| ten_khz | deck | IREF for 10 kHz by the 1 MHz law | 9 min |
| rest | deck | EN low for 1 ms with the bias on, counting pulses | 1.3 min |
| bias_loop | deck | loop gain of the DAC's IREF pin loop by Middlebrook's double injection, at 1.2 nA and 260 nA and TRIM of 0, 32 and 63, on the reference mirror and on an ideal source | 8 s |
| dac, dac_settle, bias, pulse | deck | block benches of the trim DAC (gain, range, headroom, off currents; settling after power-up and a x10 IREF step), the bias and the pulse former with buffers; no row uses them, so `signoff run` leaves them out and `signoff sim` runs them | 6 s, 21 s, 8 s, 66 s |

The IREF loop of lsp_dac closes inside the cell, so `xschem/gen/lsp_dac.py` also writes the
same device list with the pin split from the gates it drives (`benches/lsp_dac_open.spice`),
and a copy of each device of the current path held off (`benches/blocks/lsp_dac_off.spice`).
bias_loop injects between the two halves of the pin, and the dac bench prints each device's
off current over its current at IREF = 1.2 nA. Both files are generated and committed.

Until the real-number model and the SystemVerilog search exist, `trim` runs the search
directly on the transistors, in one ngspice run whose trim word is altered while it is
paused. The start must settle within 1%, and each trial code is read over the last three
of six periods at that code. Its count is the frequency times 512 us, as the tester-clock
count would be. This takes about 55 us of the whole macro, so the search runs at the three
corners, and the mismatch samples of `trim` end with a plain message until the model can
stand in. The mismatch samples of `sweep` run 1 MHz and 5 MHz only and print their figures
with the suffix `_1m5m`.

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
