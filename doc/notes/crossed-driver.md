# Driver: cascode window at the crossed corners

The driver's cascode bases sit a distance d below vcc, set by an rppd divider from vcc with part of its current from one 100 uA bias line unit (see driver-cascode-window.md). With one pad at vcc and the other at vcc - 0.6 V, the plan holds every npn13G2 at or under 1.2 V of Vce, keeps its internal base-collector junction out of forward bias (the device limit is 0.3 V while data runs), and keeps the tail node between 0.4 and 0.75 V.

## Results

From benches/driver_op.py, schematic, at both termination extremes, run by tools/crossed.py (results/crossed/driver_op-*.txt):

| corner | largest Vce | largest internal Vbc | smallest Vce | tail node |
|---|---|---|---|---|
| ss_cold_high | 1.227 V | 0.266 V | 0.318 V | 0.628 to 0.718 V |
| ff_hot_low | 1.031 V | 0.304 V (xqcp1) | 0.255 V (xqcp1) | 0.674 to 0.783 V |
| ff_passive_wcs | 1.133 V | 0.282 V | 0.310 V | 0.662 to 0.752 V |
| ss_passive_bcs | 1.148 V | 0.284 V | 0.269 V | 0.609 to 0.714 V |

Three figures miss:
- Vce of 1.227 V at ss_cold_high, against the 1.2 V of the plan. The device limit of 1.4 V holds.
- Internal Vbc of 0.304 V at ff_hot_low in the conducting cascode, against 0.3 V.
- The tail node at 0.783 V (ff_hot_low) and 0.752 V (ff_passive_wcs), against the plan's 0.75 V.

## Cause

At the locked ss_cold corner the same bench gives 1.197 V and 0.293 V, so the sum of the two limits is used up to within about 10 mV at -40 C. At ss_cold_high the sum is the same (1.227 + 0.266 V) but d is about 30 mV larger, because the divider follows vcc and vcc is 250 mV higher. At ff_hot_low the opposite happens: vcc is 5 % low and the bcs rppd shrinks the part of d that follows the resistors, so d is too small and the conducting cascode nears saturation (Vce 0.255 V). The low Vbe at 105 C also lifts the tail node by the same amount.

## Proposed fix

The cascode base distance should not follow vcc. Feeding the whole divider from the bias line, so that d is a line current times rppd, removes the vcc term, which would put ss_cold_high on the ss_cold figures. Whether one d then also clears ff_hot_low, where the hot Vbe leaves more room, was not run. The tail bound at 105 C needs the follower and pair Vbe drops to be made up elsewhere, for example by a predriver common mode that falls with temperature. Both changes belong to the driver's owner and are not made here.
