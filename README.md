# INTREL

INTREL is a 10 GBd NRZ transmitter slice on IHP SG13G2. A 40-bit word at
250 MHz is serialised by a CMOS 40:8 stage, a half-rate npn13G2 CML 8:1 tree
and a three-tap CML driver with calibrated rppd terminations and a Serial ATA
style electrical idle, and leaves on two pads. The HBT stages run from vcc
(2.5 V) and the CMOS from vdd (1.2 V). Every block of the data path is
hand-written SPICE on the PDK's devices, one leaf cell a file in `cells/`,
with junction areas and estimated wire loads.

```
 d[39:0] 250 MHz --> ser40to8 <-- ph[4:0] -- ring5 <-- cml2cmos <---------------------+
                        | 8 x 1.25 Gb/s CMOS                                          |
                     cmos2cml, rank 1 flip-flops, 8:4 (ck1g25) <-- div2 <-- div2 <----+-- ck5o
                     4:2 (ck2g5)                                                      |
                        | e, o at 5 Gb/s                                              |
 clk5 (50 ohm) --> tx_final: clock buffer with DCC, retiming latches, final muxes ----+
                        | pre, main, post at 10 Gb/s
                     predrv x3 --> driver (taps, cascodes, idle pairs, tail DACs) --> term, pad --> txp, txn
 ibias (50 ohm) --> bias (gate lines to every tail, switched by dp_en and mode_long)
```

## Results

All transistor figures are from schematic simulation in ngspice; no block is
drawn yet, so none is from an extracted layout. Each names the bench that
printed it, run at the locked corners by `signoff run signoff/intrel.toml`
or by hand with `--corner`.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source, run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 of 127 | 0 of 127 | run limit | 0 of 127 | 0 | schematic, `benches/lane.py` in `signoff run` |
| far-end eye height (mV) | 100.5 | 35.3 | run limit | 120.6 | at least 60 | schematic, `benches/lane.py` in `signoff run` |
| far-end eye width (UI) | 0.375 | 0.109 | run limit | 0.609 | at least 0.5 | schematic, `benches/lane.py` in `signoff run` |
| energy, long mode (pJ/bit) | 23.08 | | | | at most 34 | schematic, `benches/lane.py` in `signoff run` |
| energy, short mode (pJ/bit) | 18.07 | | | | at most 23 | schematic, `benches/lane.py`: 23.08 less the 50.1 mW saving of the final-mux and driver deck in both modes |
| swing, de-emphasis off (mVppd) | 855.2 | 769.5 | 818.4 | 924.8 | at least 700 | schematic, `benches/driver.py` |
| output impedance per side (ohm) | 51.47 | 52.08 | 51.96 | 50.42 | 45 to 55 | schematic, `benches/driver.py` |
| de-emphasis range (dB) | 0 to 7.62 | 0 to 7.26 | 0 to 7.52 | 0 to 7.72 | 0 to at least 6 | schematic, `benches/driver.py` |
| largest de-emphasis step (dB) | 0.742 | 0.635 | 0.713 | 0.768 | at most 1 | schematic, `benches/driver.py` |
| idle residual (mV) | 0.39 | 0.42 | 0.38 | 0.49 | at most 25 | schematic, `benches/idle.py` |
| idle common-mode shift (mV) | 16.07 | 9.88 | 14.32 | 22.15 | at most 40 | schematic, `benches/idle.py` |
| long channel loss at 5 GHz (dB) | 14.27 | | | | 14 to 14.5 | channel model, `benches/channel.py` |
| short channel loss at 5 GHz (dB) | 4.26 | | | | 4 to 4.5 | channel model, `benches/channel.py` |

The lane sends 127 PRBS7 bits a run after the dividers settle, and
ngspice's devices are noiseless in transient, so a clean run proves no error
rate.

The lane figures come from one `signoff run signoff/intrel.toml` on a clean
clone, whose lane run at the time had a 60-minute limit. The bench starts the
slice from power-up, holds the clock for 20 ns while the bias lines settle,
and then runs 44 ns with the clock (doc/notes/lane-operating-point.md). At
tt it cost 3,190 CPU seconds on one thread, 4.98 s a UI of the whole 64 ns
(`cpu_s_per_bit`), and ff_cold cost 3,321 s. ss_hot finished, and ss_cold
ran about 0.3 ns a minute and was stopped at the limit. The lane's limit is
now 80 minutes, which ss_cold will still not meet. The lane's cost is the first thing to
bring down. The smallest HBT Vce while data ran was 0.39 V at tt, 0.31 V at ss_hot
and 0.42 V at ff_cold.
`doc/datasheet.rst` has the rest, and `signoff/pending` lists every row not
yet met, with its reason. The tt eye is in `doc/plots/eye_long_tt.png`.

The logic and the Python model are not built yet, so the lane runs with
fixed codes:

| code | value | reason |
|---|---|---|
| pre_code, main_code, post_code | 2, 40, 8 | a first guess for the long channel's post-cursor |
| term_code | 13 | the code that `benches/driver.py` finds closest to 50 ohm at tt |
| dcc_code | 32 | zero offset |
| mode_long | high | |

## Use

`signoff` is a tool that the project needs. It is installed on the machine
and judges every row of the specification, and only a last line of
SIGNOFF PASS is signed off. Rows not yet met are listed in
`signoff/pending` with their reasons, and `make test` prints that list.

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice and `signoff` on
the PATH:

```
make setup      # Python packages, and this project as an editable package
make lane       # the transistor lane at tt (CORNER=ss_hot for another corner)
make test       # unit tests, signoff run on every configuration, pending list
```

`bash .ci/run` installs what it uses and calls `make test`. Longer runs are
make targets whose results are recorded under `build/results/`:
`make corners` runs the lane at every corner and `make reviews` runs the
design-review benches (`doc/design_review.rst`).

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | leaf cells, one subcircuit a file |
| `top/` | slice top level and the tree assembly |
| `channel/` | generated RLGC channel subcircuits (`python3 -m intrel.channel`) |
| `benches/` | testbenches, each runnable with `--corner` |
| `intrel/` | simulation helpers, measurement code, PRBS, channel model |
| `tests/` | unit tests |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `doc/` | block ports, design review, datasheet, design notes, plots |
