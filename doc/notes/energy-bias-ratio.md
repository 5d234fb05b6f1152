# energy: bias line units

The bias cell feeds each line from a pMOS mirror of a reference branch into diode units of the same size as the tail units, at 100 uA a unit. The lines draw 4.8 mA of vdd and 1.86 mA of vcc at tt, and their unit count sets how fast they settle after power-up and after dp_en. Trials on copies of the cell took units off the lines and their references (results/attempts/energy-3.txt, energy-4.txt, energy-7.txt and energy-8.txt, schematic).

| trial | bias current at tt (vdd, vcc) | slowest line after power-up at ss_hot | switched lines after dp_en at ss_hot |
|---|---|---|---|
| cell as committed | 4.79, 1.86 mA | 16.45 ns bias bench, 17.37 ns drvbias | 9.67 ns |
| every line and reference halved, except nbl_drv, nbh_idle and nbh_tap | 2.81, 1.24 mA | 21.65 ns (nbh_clk), 20.20 ns drvbias (nbl_dp) | 13.66 ns |
| nbl_clk, nbl_dp and nbl_tap halved, lv_clock and lv_mirror at one unit | 2.92, 1.86 mA | 16.25 ns, 20.44 ns drvbias (nbl_dp) | 13.66 ns |
| nbl_dp at 12 and nbl_tap at 6 units, lv_mirror at one unit | 3.54, 1.86 mA | 16.25 ns, 22.56 ns drvbias (nbl_dp) | 11.52 ns |
| nbl_clk, nbl_dp and nbl_tap halved, lv_clock at one unit, lv_mirror at two | 3.02, 1.86 mA | 16.25 ns, 17.34 ns drvbias | 12.86 ns |

## Failures

nbh_clk with four units settled 21.65 ns after power-up at ss_hot. Its 0.4 mA feed slews the gates of 175 follower units and the line's 1 pF MIM, and the lane holds its clock for only 18 ns while the bias settles.

With lv_mirror at one unit, nbl_dp reached 1 % of its current 20.4 ns after power-up in drvbias at ss_hot, and 22.6 ns when the line kept twelve units. The reference's gate, which carries the feeds of both switched lines, sets that time, and a line with more units puts more gate on it.

## Result

The last trial keeps every line's unit current within 0.1 % at every corner and the power-up settling of the committed cell. nbl_dp then settles within 1 % 12.86 ns after dp_en at ss_hot where it took 9.47 ns, and the wake bench's data path is ready 11.19 ns after dp_en at ss_hot, with the driver's tail trim beside it (against 8.47 ns and the 20 ns row). The lane at ss_hot with both changes compared 127 bits with no error and a 127.0 mV eye. Its vdd current is 1.77 mA less at tt, 2.12 mW or 0.21 pJ/bit.

It is not in the cell. With it, the settling run from power-up at tt, which the lane and the power bench each make, took a NaN in the self-heating of the driver's post idle pair device xqiqn2 at 6.8 to 6.9 ns and stopped with a time step too small, in the power bench alone and with the tail trim, and in the tt lane with the tail trim (results/energy-cut3d-power-tt.txt, energy-kept-power-tt.txt, energy-kept-lane-tt.txt). The second trial, which differs only in a one-unit lv_mirror reference, ran through the same power bench. The same device has stopped power-up runs before (power-idle-start.md), and the cause of this stop was not found.
