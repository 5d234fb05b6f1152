# INTREL

INTREL is a 10 GBd NRZ transmitter slice on IHP SG13G2. A 40-bit word at
250 MHz is serialised by a CMOS 40:8 stage, a half-rate npn13G2 CML 8:1 tree
and a three-tap CML driver with calibrated rppd terminations and a Serial ATA
style electrical idle, and leaves on two pads. The HBT stages run from vcc
(2.5 V) and the CMOS from vdd (1.2 V). Every block of the data path is
hand-written SPICE on the PDK's devices, one leaf cell a file in `cells/`.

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

| figure | value | source | run |
|---|---|---|---|
| long channel loss at 5 GHz | 14.27 dB | channel model | `benches/channel.py` |
| short channel loss at 5 GHz | 4.26 dB | channel model | `benches/channel.py` |

Every figure above names the bench that printed it. None comes from an
extracted layout yet, because no block is drawn.

The lane runs with fixed codes until the logic and the model set them.

| code | value |
|---|---|
| pre_code, main_code, post_code | 2, 40, 8 |
| term_code | 16 |
| dcc_code | 32 |

## Use

`signoff` is a tool that the project needs: it is installed on the
machine, and it judges every row of the specification. Only a last line of
SIGNOFF PASS is signed off. Rows not yet met are listed in `signoff/pending`
with their reasons, and `make test` prints that list.

Set-up and the two main commands, on a fresh machine with the PDK under
`$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the PATH:

```
make setup      # Python packages and this package, editable
make lane       # the transistor lane at the typical corner (CORNER=ss_hot for another)
make test       # unit tests, signoff run on every configuration, pending list
```

`bash .ci/run` installs what it uses and calls `make test`.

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
