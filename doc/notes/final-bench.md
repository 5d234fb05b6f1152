# tx_final alone: bench and loads

benches/final.py simulates tx_final by itself, with capacitors in place of
the blocks that it drives. The clock source (50 ohm, 25 ps edges), the
diode-connected bias units, the DCC code sources and the data sources are
those of benches/tx_final.py, whose deck is imported and split at its section
labels. Its predriver and ck5o stand-in sections are replaced by the
capacitors below. Under signoff the tx_final netlist comes from
$SIGNOFF_NETLIST, schematic or extracted. The bench refers only to the cell's
ports and to its internal nets select_pre, select_main and select_post
(x1.select_main_p and so on), never to a device, so an extracted netlist with
other device names and added capacitors runs unchanged.

The bench makes three duty runs (DCC codes 32, 0 and 63, 2.5 ns) side by
side, then two data runs (24 bit pairs each, launched 30 and 150 ps after the
ck5o edge, with the seed of tx_final.py) side by side. The mux outputs and the
select clock duty are settled by 1 ns, so the figures are taken from 1.2 ns.
From 1.5 ns to 4 ns the duty drifts by less than 0.1 % as the HBTs warm.

| figure | measure |
|---|---|
| duty_pct, duty_code0_pct, duty_code63_pct | duty of x1.select_main_p - x1.select_main_n at codes 32, 0 and 63 |
| duty_min_pct, duty_max_pct | lower and higher of codes 0 and 63 |
| mux_edge_ps | mean 20 to 80 % time of the main mux output, over transitions that follow two equal bits |
| mux_edge_max_ps | largest such time of the three mux outputs |
| final_errors, final_bits | bits of pre, main and post that differ from the sent stream at the best latency, and bits compared |
| segment_skew_ps | largest spread of the mean select clock edge times of the three segments |
| tx_final_vcc_ma, tx_final_vdd_ma | supply currents over whole periods, the clock source current into the input terminations taken out |
| ck5o_duty_pct, ck5o_phase_ps | duty and edge phase of ck5o at code 32 |

## Loads

Every load is a plain capacitor to ground on each side.

| nodes | capacitor a side | made of |
|---|---|---|
| pre, main, post | 137.2 fF | predriver input 127.2 fF, wire 10 fF (top/drive.spice) |
| ck5o | 33.15 fF | div2 and dcc_det inputs 3.15 fF, wire 20 fF (top/drive.spice) and 10 fF on ck5_p inside the tree (top/tree.spice) |

In the slice, ck5o drives the clock inputs of the tree's first div2 (one
emitter-follower base a side) and the 12 kohm input resistors of dcc_det.
benches/tx_final.py models it as two follower bases a side and 20 fF.

## Input capacitance

benches/input_cap.py drives each pair differentially at its operating point
(0.5 V ac on p, 0.5 V in antiphase on n) and takes Im(Y)/(2 pi f) at 5 GHz.
The predrivers are loaded and biased as in tx_final.py (driver followers,
15 fF on their outputs, bias units), and the ck5o load is the real div2 and
dcc_det, biased the same way. The figure a side is the admittance of one
input to its own half of the drive. A differential edge moves the two sides
in antiphase, so a capacitor to ground of that value on each side draws the
same current as the real input, including the Miller current that the other
half of the pair sets up. It is twice the differential capacitance. The pair
is also run at dc offsets from the middle of the swing (190 mV for the mux
outputs, 200 mV for ck5o) to the 20 and 80 % points and to the switched state.

Schematic, commit 05d206c with the new files not yet committed
(results/input-cap-tt.txt, results/input-cap-ss_cold.txt,
results/input-cap-ff_cold.txt):

| corner | predriver balanced | mean over 20 to 80 % | switched | ck5o load |
|---|---|---|---|---|
| tt | 127.2 fF | 90.3 fF | 46.0 fF | 3.15 fF |
| ss_cold | 146.8 fF | 96.2 fF | 51.2 fF | 3.26 fF |
| ff_cold | 129.2 fF | 78.6 fF | 39.2 fF | 2.86 fF |

The hand estimate in the script's docstring, from the kit's VBIC parameters,
is 146 fF for the predriver (42 fF base-emitter with the diffusion charge,
18.6 fF base-collector times a Miller factor of 5.6) and 3 fF for the ck5o
load. The tt figures are 0.87 and 1.05 times these.

The bench uses the balanced tt figure at every corner. A linear capacitor
cannot follow the predriver, whose Miller gain and diffusion charge fall as
it switches, so the bench was checked against tx_final.py, which holds the
real predrivers (schematic, the same cells, tx_final.py run by hand at each
corner):

| corner | final.py mean, largest of three muxes | tx_final.py mean, largest of main |
|---|---|---|
| tt | 21.21 ps, 22.2 ps | 18.49 ps, 19.1 ps |
| ss_hot | 25.09 ps, 26.3 ps | 24.71 ps, 25.6 ps |
| ss_cold | 22.00 ps, 23.4 ps | 20.33 ps, 21.0 ps |
| ff_cold | 19.24 ps, 20.2 ps | 13.90 ps, 14.4 ps |

In a run by hand with 90.3 fF (the 20 to 80 % mean at tt) the tt edge was 16.91 ps, faster than
the real predrivers, so that figure was not used. Interpolating between the
two tt runs, the real predriver loads the mux like about 104 fF. With the
balanced figure the bench is slower than the real predrivers at every corner,
by 0.4 ps at ss_hot up to 5.3 ps at ff_cold, where the pair switches over a
narrower input range. The ss_cold balanced figure (146.8 fF) would make
the tt edge about 2.3 ps slower still.

## Results

Schematic, commit 05d206c with benches/input_cap.py, benches/final.py and
tests/test_final.py not yet committed (results/final-schematic-*.txt):

| corner | duty at 0, 32, 63 | mux edge, largest | errors / bits | skew | vcc | CPU |
|---|---|---|---|---|---|---|
| tt | 42.60, 49.85, 56.62 % | 21.21 ps, 22.2 ps | 0 / 321 | 0.14 ps | 21.14 mA | 178 s |
| ss_hot | 41.28, 49.85, 57.91 % | 25.09 ps, 26.3 ps | 0 / 327 | 0.33 ps | 20.47 mA | 139 s |
| ss_cold | 43.51, 49.83, 55.77 % | 22.00 ps, 23.4 ps | 0 / 321 | 0.41 ps | 19.14 mA | 133 s |
| ff_cold | 43.63, 49.83, 55.59 % | 19.24 ps, 20.2 ps | 0 / 321 | 0.02 ps | 22.03 mA | 166 s |

The DCC range reaches below 44 % and above 55.5 % at every corner, so it
covers a 2 % duty error with more than 3.5 % to spare on each side.

## ss_hot edge over 25 ps

At ss_hot the main mux edge is 25.09 ps on average and 26.3 ps at most in
this bench, over the 25 ps edge budget. tx_final.py with the real predrivers
gives 24.71 ps and 25.6 ps, so the slow edge is in the design and not in the
bench's load. What was tried on the drawn block is in tx_final-layout.md.

## Into the real predrivers

With `--predrivers` the bench keeps the predriver section of tx_final.py,
with its followers and bias, on the mux outputs, and makes only the code-32
duty run, for the ck5o phase, and the two data runs. It was used by hand for
the attempts on the mux edge (tx_final-layout.md). The row final_edge_predrv
of signoff/intrel.toml reads the same edge from the blocks bench instead,
whose duty run at code 32 carries 20 bits a half-rate input through the
muxes into the real predrivers at no extra run.

The results above were made with 32 bit pairs a data run; the bench now
sends 24, to save CI time.

## Operating point at tt

At tt the duty runs at codes 0 and 63 did not reach their operating point:
the kit HBT's temperature limiting function received NaN, and gmin and
source stepping failed, as "tx_final at the crossed corners" (section
ss_passive_bcs: operating point) describes for that corner. The same deck cut to an operating point fails the same way.
tx_final.simulate retries such a run with `.options rshunt=1e9`, and both
runs then converged. The retry is reported on stderr and is counted in the
CPU times above.
