# Bounce and plain benches: cost, step cap and the plain stage's stop

The bounce bench took about 13 CPU minutes a run (up to 16 transients of 0.93 us at a 0.2 ns step cap, two of its four cases at no load, which feed no row), and the plain bench stepped at 20 ps, so the two benches' figures were not read at the same step. Every figure here is from the schematic, made with `signoff sim signoff/kolpa.toml BENCH` on branch wip-bounce, and the CPU times are the user time of that command under `/usr/bin/time -v`, one ngspice run a command, with the machine shared by two other workers.

## Cost

| Change | Why it is safe |
|---|---|
| The no-load cases moved to the `bounce_noload` bench (`make bounce-noload`), which holds no row, so `signoff run` leaves it out | No row reads them |
| Five-segment mode starts its search at a widening fitted over the supply (10 ns at 3.0 V), single-segment mode at a fitted offset from what five-segment mode found, with a first slope of 3.5 mA a ns at 3.0 V scaled with the supply; each search stops at the first run within 1.5 mA | Only the number of runs changes: the window, the read period and the limit of four runs a mode stay |
| The plain bench runs five-segment mode and the plain stage in the same transients, each with its own board and search | The two circuits share only the ideal battery source and board ground |

Runs of commit 92552df (the tt bounce run on 35da61f, whose deck at tt is the same), schematic:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| bounce, CPU s (transients) | 240 (2) | 270 (2) | 272 (2) |
| plain, CPU s (transients) | 189 (1) | 158 (1) | 148 (1) |

Before, a bounce run at tt took 561 CPU s for its eight transients at 50 mA alone (commit f120567), and about 13 CPU minutes with the no-load cases. The first widenings are fitted to the widenings found at the three corners; a run whose first guess misses the window takes one or two more transients.

The lead of 0.53 us before the first PWM edge stays. The clamp reference settles 0.16 to 0.26 us after the 100 ns ramp, but the row that guards it (`clamp_reference_startup`, at most 0.43 us) is what keeps it settled before the first edge; a shorter lead needs that limit tightened first.

At no load, `make bounce-noload` (commit 78c93cb, schematic) took 1215 CPU s for the three corners together and read:

| Corner | Five-segment rise / fall (mV) | Single-segment rise / fall (mV) | Ratio rise / fall (%) | Plain stage rise / fall (mV) |
|---|---|---|---|---|
| tt | 86.53 / 72.55 | 142.62 / 96.26 | 60.7 / 75.4 | 56.69 / 51.52 |
| ss_cold | 34.06 / 40.44 | 105.52 / 85.55 | 32.3 / 47.3 | 56.70 / 55.73 |
| ff_hot | 110.38 / 43.39 | 152.79 / 160.56 | 72.2 / 27.0 | 60.14 / 43.88 |

## Step cap

Runs at tt (schematic, `--at stepcap=...` on the same deck):

| Cap, trtol | Five-segment rise / fall (mV) | Single-segment rise / fall (mV) | Plain bench: five-segment rise / fall, plain stage rise / fall (mV) | CPU s (transients), bounce / plain |
|---|---|---|---|---|
| 0.2 ns, 7 | 61.62 / 133.78 | 147.14 / 245.08 | stops at 0.5337 us | not timed (3) / |
| 0.1 ns, 7 | 63.16 / 132.24 | 147.13 / 239.92 | stops at 0.5336 us | 243 (3) / |
| 0.05 ns, 7 | 63.35 / 131.35 | 146.65 / 238.48 | stops at 0.5336 us | 413 (3) / |
| 0.04 ns, 7 | | | stops at 0.5336 us | |
| 0.02 ns, 7 | | | 63.41 / 131.26, 135.29 / 184.66 | / 341 (1) |
| 0.2 ns, 1 | 61.85 / 133.60 | 146.59 / 243.98 | | 171 (2) / |
| 0.1 ns, 1 | 63.31 / 132.09 | 146.77 / 240.36 | 63.31 / 132.06, 135.50 / 186.41 | 218 (2) / 148 (1) |
| 0.05 ns, 1 | 63.44 / 131.53 | 146.37 / 238.83 | 63.44 / 131.53, 135.30 / 184.95 | 332 (2) / 196 (1) |

The trtol 7 rows ran on commit ac915aa (the plain runs at 0.2, 0.05, 0.04 and 0.02 ns with the stop on an early end that 2065434 added) and the trtol 1 rows on 2065434, which differs only in trtol, that stop and where single-segment mode starts its search. From 0.2 to 0.1 ns the single-segment falling edge moves by 5.2 mV at trtol 7 and by 3.6 mV at trtol 1, so 0.2 ns does not qualify. From 0.1 to 0.05 ns at trtol 1 the largest move is 1.53 mV (single-segment falling edge) in the bounce bench and 1.46 mV (plain stage falling edge) in the plain bench. The five-segment figures of the two benches agree within 0.05 mV at the same cap. Before this change the bounce bench read 61.05 / 134.30 and 150.08 / 245.29 mV at 0.2 ns, and the plain bench 135.62 / 184.08 mV at 20 ps (commit f120567).

With the default trtol of 7, the plain stage stopped at its first hard turn-on (0.5336 us, "Timestep too small ... node p_lx") at caps of 0.2, 0.1, 0.05 and 0.04 ns once it shared a deck with the power path; at 20 ps it ran. This is the Newton run-away of the note "Runs that stop with a time step too small" (section Mechanism): the step at that event must be small. A trtol of 1 (`.option trtol=1` in the shared power path) cuts the step where the truncation error is high, at the edges, and leaves the quiet lead to the cap. With it the plain stage ran to its end at 0.1 and 0.05 ns at tt, and at 0.1 ns at ss_cold and ff_hot; at 0.2 ns it passed the first edges in a 0.58 us trial.

Fix: both benches include the power path with a 0.1 ns cap and trtol 1. Halving the cap to 0.05 ns moves every bounce figure by less than 2 mV, and 0.2 ns does not qualify.

## Pulse width and the ring

Each 20 ns window carries the ring of the previous edge, whose phase at the next edge moves with the pulse width, and the width also sets the mean inductor current. One run outside the sign-off, at tt with the 0.1 ns cap and trtol 1 (commit 2065434), reran each case once at the widening that its search had found (five-segment 10.0 ns, single-segment 7.8 ns, plain stage 4.5 ns) moved by 1 ns either way. Command: in a copy of the run folder's `run.sp` of `signoff sim signoff/kolpa.toml bounce --corner tt --samples 0 --at stepcap=0.1n` (and `plain`), the `.control` block became `alterparam staggered = S`, `alterparam dw = W` (and `dw_plain`), `reset`, `tran 20p 0.93u 0 $&stepcap` and a `wrdata` of the bench's columns, run with `ngspice -b` and `SPICE_USERINIT_DIR` set to that run's `spice` folder; the swings were read with `measure.bounce.edge_swings`. The same procedure at the found widening gave the bench's own bounce figures exactly.

| Widening | Five-segment rise / fall (mV) | Single-segment rise / fall (mV) | Ratio rise / fall (%) | Inductor five / single (mA) |
|---|---|---|---|---|
| found - 1 ns | 61.20 / 125.54 | 129.44 / 224.91 | 47.3 / 55.8 | 46.1 / 46.9 |
| found | 63.31 / 132.09 | 146.77 / 240.36 | 43.1 / 55.0 | 49.5 / 50.2 |
| found + 1 ns | 50.82 / 131.92 | 130.43 / 226.37 | 39.0 / 58.3 | 53.0 / 54.2 |

| Widening | Five-segment rise / fall (mV) | Plain stage rise / fall (mV) | Five over plain, rise / fall (%) | Inductor five / plain (mA) |
|---|---|---|---|---|
| found - 1 ns | 61.16 / 125.57 | 140.43 / 204.22 | 43.6 / 61.5 | 46.1 / 45.8 |
| found | 63.31 / 132.06 | 135.50 / 186.41 | 46.7 / 70.8 | 49.5 / 50.0 |
| found + 1 ns | 50.85 / 131.90 | 178.68 / 167.72 | 28.5 / 78.6 | 53.0 / 54.3 |

A shift of 1 ns moves the mean current by about 3.5 mA, more than twice the 1.5 mA window. The figures do not follow the current alone: the single-segment rising edge falls by 16 mV on both sides of the found width, the five-segment rising edge by 2 and 12 mV, and the plain stage's rising edge rises by 43 mV at +1 ns, while its falling edge falls steadily by about 18 mV a ns. The window allows about 0.4 ns either way, so the landing of a search alone can move the plain-stage falling ratio by about 3 points around its 70 % limit, and the single-segment rising edge by a few millivolts (the ss_cold run read 95.15 and 92.78 mV at widenings 0.07 ns apart, commits 35da61f and 92552df). The rows keep the search's landing; a narrower window, or figures averaged over widenings, is left open.

## Searches that do not converge

`measure.bounce` and `measure.plain` take the mean inductor current of each case over the read period from the waveform that the deck writes, and fail the run when it lies more than 1.5 mA from the load, so a search that used up its four runs is a failed run, not a figure (`measure/tests/test_bounce.py`, `measure/tests/test_plain.py`). A transient that stops before 0.93 us ends ngspice with exit status 1 at once, instead of searching on a cut waveform.
