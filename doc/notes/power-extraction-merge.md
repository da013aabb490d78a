# Power cell bench slowed by single-finger devices

The drawn power cell's bench (`power_driver` in `signoff/power.toml`) took about 17 CPU minutes a corner on Magic's netlist, close to the 20 CPU minutes that any one sign-off run may take.

## Cause

Magic writes every drawn finger as its own device: 2,313 single-finger MOS and 5,832 capacitors for the power cell. The kit's MOS is a compiled PSP device, and its evaluation at every device and time point sets the run time, so the cost follows the number of MOS instances, not the number of fingers they model.

## Fix

`flow/merge_fingers.py` (`make merged`) reads Magic's netlist (`signoff extract signoff/power.toml power`, run with the `merged` entry of `[vars]` empty so that Magic's netlist is written) and writes `build/power_merged.spice`, in which each set of parallel fingers (same drain, gate, source and bulk nets, same model and length) is one device. Fingers drawn with drain and source swapped are parallel too, and their junction areas and perimeters go to the net they sit on. The width, the finger count (`ng`) and the junction areas and perimeters (`as`, `ad`, `ps`, `pd`) are summed; every capacitor, resistor and cmim is kept as written. The 2,313 fingers become 551 devices. In this cell every merged set has one finger width, so each device keeps its fingers' width. Per net, the summed gate width and junction area and perimeter equal those of Magic's netlist.

`signoff/power.toml` names the merged netlist with its `extracted` key, so the sign-off simulates it, checks that it matches the schematic and that it holds at least half of Magic's capacitance (it holds all of it). `make signoff` builds it after `make layout`.

## Result

`signoff sim signoff/power.toml power_driver --corner tt` on the extracted layout, Magic's netlist (configuration of commit f120567) against the merged netlist (commit 891efd3), on this machine with two other workers' runs beside it:

| Figure at tt (ns unless named) | Magic's netlist | Merged | Difference |
|---|---|---|---|
| Shortest / longest tap | 0.5365 / 0.5763 | 0.5344 / 0.5769 | -0.0021 / +0.0006 |
| Dead time rising / falling | 3.7315 / 2.3967 | 3.7141 / 2.3871 | -0.0174 / -0.0096 |
| Edge rising / falling | 8.2143 / 6.9702 | 8.1970 / 6.9637 | -0.0173 / -0.0065 |
| pwm to first gate, rising / falling | 9.4512 / 7.1023 | 9.4305 / 7.0973 | -0.0207 / -0.0050 |
| Dead time rising / falling, single-segment | 5.1424 / 4.1748 | 5.1206 / 4.1619 | -0.0218 / -0.0129 |
| Clamp level on / off (V) | 0.9342 / 1.4456 | 0.9339 / 1.4479 | |
| ngspice analysis time (s) | 977 | 239 | |
| CPU time of the signoff sim command (s) | 1,001 | 257 | |

The merged netlist runs four times faster. Its timing figures sit up to 0.022 ns (0.4 %) earlier. With equal finger widths and the same junctions, what remains is the model's treatment of one many-finger device against many single fingers; it was not traced further. The rows are judged far from that margin.

Whole run of the configuration on the merged netlist: `signoff run signoff/power.toml -j 2` at commit 3dda793 (after `make layout merged`), 8 minutes of wall time and 764 CPU seconds, DRC, LVS and extraction included. DRC, LVS and pex pass; the run ends SIGNOFF FAIL on `dead_time_rise` alone, which the drawn cell misses at every corner (`doc/notes/power-layout-taps.md`, open middle block). Extracted layout, merged netlist:

| Corner | Shortest / longest tap (ns) | Dead time rising / falling (ns) | Wall time of the run (s) |
|---|---|---|---|
| tt | 0.534 / 0.577 | 3.714 / 2.387 | 276 |
| ss_cold | 0.678 / 0.751 | 5.333 / 3.333 | 264 |
| ff_hot | 0.472 / 0.497 | 3.376 / 2.156 | 204 |

Against Magic's netlist in the CI run of commit 5e1ef7a (3.73 / 2.40, 5.38 / 3.34 and 3.39 / 2.17 ns), each figure is within 0.05 ns.
