# Driver: cascode window at the crossed corners

The driver's cascode bases sit a distance d below vcc, set by an rppd divider from vcc with part of its current from one 100 uA bias line unit (see driver-cascode-window.md). With one pad at vcc and the other at vcc - 0.6 V, the plan holds every npn13G2 at or under 1.2 V of Vce (the device is rated for 1.4 V), keeps its internal base-collector junction out of forward bias (the device limit is 0.3 V while data runs), and keeps the tail node between 0.4 and 0.75 V.

## Results

Every figure below is from the schematic, with the driver's tail-switch gate buffers, the predriver's cascode gate follower and the flat tx_final. benches/driver_op.py ran at both termination extremes through tools/crossed.py (results/crossed/driver_op-*.txt), at commit 13fd50b with uncommitted changes to the driver's output sense sources and the core-slot scheduler. Commit c731a94 holds those changes, and nothing in it that this bench uses differs from them.

| corner | largest Vce | largest internal Vbc | smallest Vce | tail node | CPU s |
|---|---|---|---|---|---|
| ss_cold_high | 1.228 V (xqcn1) | 0.266 V | 0.317 V | 0.627 to 0.718 V | 36 |
| ff_hot_low | 1.032 V | 0.305 V (xqcp1) | 0.240 V (xqcp1) | 0.673 to 0.783 V (tpost) | 47 |
| ff_passive_wcs | 1.133 V | 0.282 V | 0.294 V | 0.661 to 0.752 V (tpost) | 27 |
| ss_passive_bcs | 1.150 V | 0.284 V | 0.268 V | 0.606 to 0.714 V | 23 |

Against the run before the bias and predriver changes, every figure moved by 2 mV or less, except the smallest Vce, which fell from 0.255 to 0.240 V at ff_hot_low and from 0.310 to 0.294 V at ff_passive_wcs. The device names come from the bench's operating-point logs.

Four figures still miss:
- Vce of 1.228 V at ss_cold_high on xqcn1, the cascode whose pad is at vcc, against the plan's 1.2 V. The device's 1.4 V holds.
- Internal Vbc of 0.305 V at ff_hot_low on xqcp1, the conducting cascode, against 0.3 V.
- The post tail node at 0.783 V (ff_hot_low) and 0.752 V (ff_passive_wcs), against the plan's 0.75 V. Both are at post code 1, where the pair's current and so its Vbe are smallest.

benches/driver.py passes at every crossed corner (results/crossed/driver-*.txt, commit c731a94, the only uncommitted files being these results):

| corner | swing | edge | rout | de-emphasis, largest step | CPU s |
|---|---|---|---|---|---|
| ss_cold_high | 898 mVppd | 19.8 ps | 51.9 ohm | 0 to 7.81 dB, 0.79 dB | 105 |
| ff_hot_low | 838 mVppd | 21.6 ps | 51.2 ohm | 0 to 7.65 dB, 0.75 dB | 138 |
| ff_passive_wcs | 891 mVppd | 18.7 ps | 51.7 ohm | 0 to 7.73 dB, 0.77 dB | 102 |
| ss_passive_bcs | 843 mVppd | 22.5 ps | 51.3 ohm | 0 to 7.75 dB, 0.77 dB | 102 |

## Cause

The cascode base divider, the followers and their level shifts are as they were, so d and the tail node did not move. In the earlier run at the locked ss_cold corner the same bench gave 1.197 V and 0.293 V, so the sum of the two limits is used up to within about 10 mV at -40 C. At ss_cold_high the sum is the same (1.228 + 0.266 V) but d is about 30 mV larger, because the divider follows vcc and vcc is 250 mV higher. At ff_hot_low the opposite happens: vcc is 5 % low and the bcs rppd shrinks the part of d that follows the resistors, so d is too small and the conducting cascode nears saturation (Vce 0.240 V). The low Vbe at 105 C also lifts the tail node by the same amount.

## Proposed fix

The cascode base distance should not follow vcc. Feeding the whole divider from the bias line, so that d is a line current times rppd, removes the vcc term, which would put ss_cold_high on the ss_cold figures. Whether one d then also clears ff_hot_low, where the hot Vbe leaves more room, was not run. The tail bound at 105 C needs the follower and pair Vbe drops to be made up elsewhere, for example by a predriver common mode that falls with temperature. Both changes belong to the driver's owner and are not made here.
