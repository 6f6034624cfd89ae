# ingtapdriver

ingtapdriver is a 16 GBd PAM4 (32 Gb/s) transmitter slice for a network switch port, on IHP
SG13G2. The CML data path and the output stage are npn13G2 at 2.5 V (vcc), and the serialiser's
front end is sg13_lv CMOS at 1.2 V (vdd). A five-tap FIR, c(-3) to c(1), is made by rotating the
inputs of quarter-rate selectors, so every tap reads a line that is stable over its whole window.
One design drives a short host channel (short preset, 60% swing) and a long backplane (long
preset, full swing).

```
 d[127:0], 250 MHz      32 lines, 1 GHz       8 lines, 4 GHz            16 GBd
 ----------------> mux4_cmos (x32) -> level_shifter (x32) -> mux4_cml (x8) -> D lines --+
   select_gen        static flip-flops    CMOS to CML          framed by clk1g          |
                                                                  latch_cml (x8) -> L lines
 ck0, ck90 (4 GHz) -> clock_buffer: window clocks w0..w3, retiming clocks, framing   |
                                                                                    v
             selector (x8), selector_main (main tap, own clock buffer) = pre-drivers
             -> tap_output (x5) with tail_dac (x5) -> output_network -> padp/padn
```

## Results

Figures from the transistor schematic (nothing is laid out yet) with estimated wire loads, or from
the link model where the table says so. A model figure is an estimate, which assumes the noise and
jitter of the specification (SNR_TX 33 dB, eta_0 8.2e-9 V²/GHz, sigma_RJ 0.01 UI, A_DD 0.02 UI)
and no crosstalk. A short transistor run proves no low error rate, so the symbol counts are given.

| Row of the specification | Limit | Result | Run | Source |
|---|---|---|---|---|
| PRBS13 through pads and short channel, typical | 0 errors | 0 errors in 128 symbols | `python3 benches/lane.py --corner typical` | schematic |
| PRBS13, other corners | 0 errors, 127 symbols or more | 0 in 128 at slow_cold and fast; at slow ngspice stops 141 ps after the clocks start | `benches/lane.py --corner C` | schematic |
| Smallest far-end eye, short preset, slow | ≥ 40 mV, ≥ 0.3 UI | slow_cold 32.2 mV, 0.363 UI; slow not run through (typical 28.0 mV, 0.312 UI; fast 28.1 mV, 0.312 UI) | as above | schematic |
| Line margin to the reading windows (plan budget 12 ps) | | 23.1 ps typical, 17.2 ps slow_cold, 28.8 ps fast | as above | schematic |
| Largest output-stage VCE (kit limit 1.6 V) | | 1.263 V typical, 1.332 V slow_cold, 1.270 V fast | as above | schematic |
| FIR code step, every code of every tap | 2% ±1%, monotonic | 1.84 to 2.22% at the four corners, 1.65 to 2.36% over 5 mismatch samples at typical, no reversal | `signoff sim signoff/lane.toml fir` | schematic |
| COM, long channel, DER 1e-4 | ≥ 3 dB | 11.95 dB typical, 12.09 dB fast, 11.94 dB slow_cold; slow stops | `python3 benches/model.py --corner C` | model estimate |
| Level mismatch after trim | ≥ 0.95 | 0.9863 to 0.9996 at the four corners, no mismatch; mismatch samples not run, and the bench is not in signoff yet (cost) | `python3 benches/rlm.py --corner C` | schematic |
| Model against transistor eye | ≤ 20% | not compared by the lane yet | | |
| Energy, long preset | ≤ 14 pJ/bit | not measured, the power bench is not built | | |
| Logic bench | 0 failures, time-out on an untrimmable part, no unknown output after reset | 0 failures, time-out raised, 0 unknown outputs | `python3 benches/logic.py` | RTL in Icarus |
| Return loss to 8 GHz (stretch) | ≥ 10 dB | 9.5 dB at 8 GHz at typical, 8.0 dB at slow, estimated from the pad capacitance | benches/blocks/out_tb.spice | schematic |

The lane figures come from single standalone runs of `benches/lane.py` at each corner, made with the
same decks that `signoff run` uses. One lane run costs about 28 CPU minutes (1651 s at typical). The far-end eye at
typical is in doc/plots/eye_short_typical.png. Every row that is not met, and every part not built,
stands in signoff/pending with its measured figure and reason. The channels are the project's own
RLGC models (doc/plots/channel_loss.png, from `python3 -m model.channel plot --out doc/plots/channel_loss.png`), 6.0 dB (short) and
16.0 dB (long) at 8 GHz, and no compliance with any standard is claimed.

## Running

Each command installs the Python packages it needs into `.venv` on first use.

| Command | What it does |
|---|---|
| `make lane` | the transistor lane at the typical corner: PRBS13 through pads and the short channel, printing symbols, symbol errors and the far-end eye, and writing doc/plots/eye_short_typical.png |
| `make test` | the tests only |
| `make logic` | the logic's cocotb bench in Icarus |
| `make check` | the tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian packages it uses and then runs `make check`.

The project needs these tools on PATH: ngspice 45, Icarus Verilog, and `signoff`, the project's
sign-off command. signoff runs the benches at the typical, slow, slow_cold and fast corners and
holds every figure to the specification's limits in signoff/lane.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which the check prints first.

The Python packages are those the specification names (numpy, scipy, scikit-rf, cocotb, gdstk),
with matplotlib for plots and pytest for tests.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf cell, and tx_slice.spice (generated by tx_slice.py) |
| rtl/ | tx_logic and its modules (SystemVerilog) |
| benches/ | the lane, fir, rlm, model and logic benches with their measurement code, block testbenches in benches/blocks/ |
| model/ | the channel models and their ngspice fit, the link model and its block simulations |
| tables/ | the device tables (gm/ID, fT against current density) and their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | cell contract, datasheet, design review, failure notes, plots |
| tests/ | pytest tests, with inputs written here in tests/cases/ |
