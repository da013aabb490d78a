# Power cell taps slowed by their wiring

Each stagger tap is an rppd into a cmim between two hv inverters, so the tap spacing follows the capacitance on three nodes of the slice: the cmim node (`in` of the slice, `h_c1` and so on in the cell), the tap output (`a`) and the node that drives the next rppd (`b`). On the schematic these nodes carry devices alone. In a drawn cell they also carry their wiring, and every femtofarad there lengthens every tap.

## What was seen

The first cut of the drawn cell (from the open items list, Stage layout row) passed DRC and LVS, but its extracted taps were 1.25 to 3.13 ns apart and its dead time 4.7 to 10 ns, with 200 to 650 fF of wire on each tap net. The taps ran up to 1.5 mm to the shared NAND5 gates.

The first layouts on this branch showed the same mechanism with short taps. All figures are from `signoff sim signoff/power.toml power_driver --corner tt` on the extracted netlist.

| Layout (commit) | Wire on the cmim node | Wire on `a` | Tap spacing at tt |
|---|---|---|---|
| Blocks of unequal height, each port climbing about 100 um to one channel (8720315) | 205 fF | 49 fF | 1.84 to 2.06 ns |
| Blocks of equal height, tap stage at the slice top (9028f3b) | 58 fF | 37 fF | 0.97 to 1.04 ns |

The 0.5 ns tap of the driver was sized with a 1.2/2.8 um inverter on `a` and 5 kohm into 40 fF on the cmim node, so tens of femtofarads roughly double it.

## Fix

- The segment fingers are folded into rows inside each slice, and each slice holds its own tap, mux, first-tap buffer and segment, so the ten slices sit in one row at 91 um (high side) and 57 um (low side) pitch.
- Every slice copies its tap through a minimum inverter and a 4/8 um inverter before the long line to the shared NAND5 gates, so no tap net leaves its slice.
- The rppd that feeds the next slice sits at the slice's right edge, and the low-side slices are mirrored, so the net between two slices is a short hop on a top track with empty tracks beside it.
- The tap stage is two rows around one routing channel, with its cmim and rppd in the NMOS row, so no tap node needs a trunk.
- The tap is rebuilt so that wiring is a smaller share of each node: 150 fF cmim (10 x 10 um), 2.9 um rppd, 6/14 um and 16/32 um inverters. The chain into the first slice and the mux output are widened to match, and the dead-time rppd is shortened to 2 um because the first segment now sits behind two more inverters and a long wire.

The cmim node then carries 29 fF (high side) and 35 fF (low side) of wire, `a` about 45 fF and `b` about 20 fF, in the extraction of the sign-off run below.

## Result

Schematic of `power` (`signoff sim signoff/power.toml power_driver --schematic`, commit 33853b1):

| Corner | Shortest / longest tap (ns) | Dead time rising / falling (ns) |
|---|---|---|
| tt | 0.487 / 0.509 | 1.87 / 1.57 |
| ss_cold | 0.613 / 0.658 | 2.74 / 2.21 |
| ff_hot | 0.431 / 0.440 | 1.72 / 1.44 |

Extracted layout (`signoff run signoff/power.toml -j 2`, commit d04aa37, 37 minutes on 2 cores). DRC and LVS pass. The cell is 988.5 x 219.4 um (213,240 um2).

| Corner | Shortest / longest tap (ns) | Dead time rising / falling (ns) |
|---|---|---|
| tt | 0.534 / 0.577 | 7.45 / 4.26 |
| ss_cold | 0.680 / 0.752 | 10.33 / 6.11 |
| ff_hot | 0.471 / 0.497 | 6.89 / 3.71 |

The taps now meet 0.4 to 0.7 ns at tt and ff_hot, and miss the 0.7 ns maximum at ss_cold by 52 ps. The run ends SIGNOFF FAIL: at ss_cold the single-segment copy's low side does not turn on inside the measured window, so signoff voids that run and reports the stagger row as not measured there.

## Open: the middle block

The dead time is still 3.7 to 10.3 ns against 0.7 to 3 ns. The taps are no longer the cause. The logic of the middle block (pwm buffer, gate sense, go gates, dead delays, idle detectors) is routed across a 240 um wide block, so each of its outputs carries 90 to 190 fF of wire (162 fF on `gn5_off`, 160 fF on `pwm_v`, 177 fF on `l_go`), driven by gates of 0.6 to 1.2 um. The path from pwm to the first low-side tap takes 6.5 ns at tt, against 1.9 ns on the schematic.

Commit 4026340 makes the middle gates three times wider. Its schematic meets every row (`signoff sim signoff/power.toml power_driver --schematic --corner ...`):

| Corner | Shortest / longest tap (ns) | Dead time rising / falling (ns) |
|---|---|---|
| tt | 0.487 / 0.509 | 1.68 / 1.28 |
| ss_cold | 0.614 / 0.658 | 2.49 / 1.77 |
| ff_hot | 0.432 / 0.440 | 1.54 / 1.20 |

Its extracted layout (`signoff sim signoff/power.toml power_driver --corner ...`, DRC and LVS pass) halves the dead time but does not meet it. The ff_hot corner was not run.

| Corner | Shortest / longest tap (ns) | Dead time rising / falling (ns) |
|---|---|---|
| tt | 0.537 / 0.576 | 3.73 / 2.40 |
| ss_cold | 0.678 / 0.750 | 5.38 / 3.34 |

To close the dead time, draw the middle logic as compact groups, each beside the slice or sense it serves, rather than one wide block, and run the whole sign-off again.
