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

Figures from the transistor schematic (no layout exists yet), with estimated wire loads. The
transistor lane is wired and each block carries its data in order on its own testbench at every
corner (the selectors' settling misses 5% at slow), but the whole lane
does not work yet. At typical, slow and fast, ngspice stops on the c(1) tap's output device, whose
DAC is at code 0 in the short preset, before any symbol reaches the pads. At slow_cold the lane runs
and 54 of 128 symbols are wrong (signoff run at all four corners).

| Row of the specification | Limit | Result | Corners | Run | Source |
|---|---|---|---|---|---|
| PRBS13 through pads and short channel, symbol errors | 0, at least 127 symbols | 54 of 128 at slow_cold; typical, slow and fast stop before any symbol is sent | all four | `signoff run signoff/lane.toml`, bench lane | schematic |
| Smallest far-end eye, short preset, slow | ≥ 40 mV, ≥ 0.3 UI | closed at slow_cold (-0.5 mV, 0 UI, 128 symbols); slow stops as above | slow, slow_cold | bench lane | schematic |
| Line margin in the whole lane (plan budget 12 ps) | | 21.9 ps (line D1 lsb), largest output VCE 1.14 V | slow_cold | bench lane | schematic |
| Line margin to the reading windows (plan budget 12 ps) | | 21.9 ps smallest, D lines of all four lines | all four | benches/blocks/cmlser_tb.py (clock_buffer and mux4_cml alone) | schematic |
| Selectors and latch, symbols in order | | 0 errors in 64 symbols a selector | all four | benches/blocks/sel_tb.py | schematic |
| CMOS 4:1 and level shifters | | 0 errors in 320 samples | all four | benches/blocks/cmos_tb.spice | schematic |
| FIR code step, c(0) DAC | 2% ±1%, monotonic | 1.84 to 2.22% over codes 1 to 50, monotonic | all four | benches/blocks/out_tb.spice (DAC and output stage alone; the fir bench is not built) | schematic |
| Full swing, main tap at code 50 | 0.8 Vppd | 0.785 to 0.808 Vppd | all four | benches/blocks/out_tb.spice | schematic |
| Level mismatch after trim | ≥ 0.95 | not measured, trim ladder, comparator and rlm bench not built | | | |
| COM, long channel, DER 1e-4 | ≥ 3 dB | not measured, the model is not built | | | |
| Model against transistor eye | ≤ 20% | not measured, the model is not built | | | |
| Energy, long preset | ≤ 14 pJ/bit | not measured, the power bench is not built | | | |
| Return loss to 8 GHz (stretch) | ≥ 10 dB | 9.5 dB at 8 GHz at typical (8.0 at slow), estimated from the pad capacitance | all four | benches/blocks/out_tb.spice | schematic |
| Logic bench, reset test, flow slack | | not built | | | |

Every row that is not met, and every part not built, stands in signoff/pending with its reason.
The channels are the project's own RLGC models (doc/plots/channel_loss.png), 6.0 dB (short) and
16.0 dB (long) at 8 GHz; no compliance with any standard is claimed.

## Running

Two commands, each of which installs the Python packages it needs into `.venv` on first use:

| Command | What it does |
|---|---|
| `make lane` | the transistor lane at the typical corner: PRBS13 through pads and the short channel, printing symbols, symbol errors and the far-end eye, and writing doc/plots/eye_short_typical.png |
| `make check` | the tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` also installs the Debian packages it uses and then runs `make check`.

The project needs these tools on PATH: ngspice 45, and `signoff`, the project's sign-off command.
signoff runs the benches at the typical, slow, slow_cold and fast corners and holds every figure to
the specification's limits in signoff/lane.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which the check prints first.

The Python packages are those the specification names (numpy, scipy, scikit-rf, cocotb, gdstk),
with matplotlib for plots and pytest for tests.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf cell, and tx_slice.spice (generated by tx_slice.py) |
| benches/ | the lane bench and its measurement code, block testbenches in benches/blocks/ |
| model/ | the channel models and their ngspice fit |
| tables/ | the device tables (gm/ID, fT against current density) and their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | cell contract, datasheet, design review, failure notes, plots |
| tests/ | pytest tests, with inputs written here in tests/cases/ |
