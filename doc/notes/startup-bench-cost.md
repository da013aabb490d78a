# Start-up bench too slow and too lightly loaded

The start-up bench took about 27 CPU minutes a corner, more than the 20 that any one sign-off run may take, and it loaded the bias and the sawtooth less than the converter does.

## Causes

- The bench held two copies of bias and sawtooth in one 106.5 us run at a 0.15 ns step cap (about 710,000 points): the fast-ramp copy sat at 0 V for 99 us so that both ramps ended at 100 us. Every point evaluates every MOS of both copies.
- The bias lines carried about 25 um2 of gate, against about 250 um2 in the converter (the error amplifier's tail and gain stage, the PWM comparator, the clamp reference's tail). `vsaw` carried one hard-on PMOS in place of the PWM comparator's input pair with its tail and the 20 fF wire of the top level.

## Fix

- One copy of the circuit, two transients in one deck: a 1 us ramp run for 7.5 us, then `alterparam tramp = 100u`, `reset` and a 100 us ramp run for 106.5 us. `measure/startup.py` reads each run against its own ramp end and final window (the last microsecond of each run) and takes the worse of the two for each settling row and the start-up branch current; the frequency is the slow run's, as before. Settling criterion (5 %) and resolution (0.1 us) are unchanged.
- `vsaw` drives the real PWM comparator (`cells/pwm_comparator.sp`) with the top level's 20 fF wire on `vsaw` and on `pwm`, and the driver's pwm input inverter. `verr` sits at 0.6 V, inside the ramp at every corner, so the comparator fires in every period and kicks `vsaw` and `pbias` as in regulation.
- The bias lines carry, besides the sawtooth and the comparator themselves, gates of the same size and type as the error amplifier's tail (32/1 um) and gain stage (120/1 um) on `pbias` and the clamp reference's tail (4/1 um) on `nbias`, with drain and source on the gate's reference rail so that each channel loads its line with its whole gate area.
- The step cap rose from 0.15 to 0.25 ns. It is a margin found by trial, like the others in `doc/notes/time-step-collapse.md`, and it does not grow monotonically: at ff_hot the run stopped at 0.3 ns (76.9 us of the slow ramp, time step too small, node named vref) and at 0.2 ns (93.4 us), and ran to its end at 0.25 ns, as did tt and ss_cold.

## Runs

Schematic, `signoff sim signoff/kolpa.toml startup --corner CORNER --samples 0` on the bench of commit 3dda793, run with the cap named before the cap was set (the 0.25 ns runs are that commit as it stands). CPU seconds are those of each ngspice run, on this machine with two other workers' runs beside it.

| Run | Cap (ns) | CPU (s), fast + slow run | Result |
|---|---|---|---|
| tt | 0.15 | 80 + 930 (1,010 for the command) | to its end |
| ss_cold | 0.15 | 66 + 897 | to its end |
| ff_hot | 0.15 | 75 + 1,017 | to its end |
| ff_hot | 0.3 | | stops at 76.9 us of the slow ramp |
| ff_hot | 0.2 | | stops at 93.4 us of the slow ramp |
| ff_hot | 0.25 | 53 + 654 (707 for the command) | to its end |
| tt | 0.25 | 50 + 599 | to its end |
| ss_cold | 0.25 | 44 + 537 | to its end |

Figures (bias / sawtooth settling in us, start-up branch current in pA, sawtooth bottom / top in V, untrimmed frequency in MHz). The old bench's figures are those of the CI run of commit 5e1ef7a.

| Corner | Old bench, 0.15 ns | New bench, 0.15 ns | New bench, 0.25 ns |
|---|---|---|---|
| tt | 0 / 0, 5.5, 0.439 / 0.772, 10.24 | 0 / 0, -5.2, 0.4389 / 0.7711, 10.232 | 0 / 0, 6.3, 0.4398 / 0.7710, 10.309 |
| ss_cold | 0 / 0, 3.7, 0.437 / 0.759, 8.27 | 0 / 0, 7.9, 0.4373 / 0.7593, 8.2606 | 0 / 0, -16.6, 0.4379 / 0.7596, 8.2725 |
| ff_hot | 0 / 0, 12.7, 0.443 / 0.778, 12.62 | 0 / 0, 1.7, 0.4429 / 0.7768, 12.641 | 0 / 0, 51.6, 0.4431 / 0.7763, 12.713 |

At tt the bias currents are within 0.5 % of their final values in the first 0.2 us after the 1 us ramp and within 0.1 % after the 100 us ramp, and the first sawtooth periods after either ramp are within 0.5 % of the final one (0.15 ns run).

Two figures move with the step cap rather than the circuit. The untrimmed frequency reads higher at 0.25 ns than at 0.15 ns: by 0.75 % at tt (10.309 against 10.232 MHz), 0.14 % at ss_cold and 0.57 % at ff_hot, most likely because the comparator and reset delays are resolved on a coarser grid (not traced); the settling rows are judged against a 5 % band and do not move. The start-up branch current is a few nanovolts across 5 kohm, at the solver's noise floor, so its sign and size change with the cap; it shows only that the branch is off.
