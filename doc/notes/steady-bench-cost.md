# Cost of the steady and efficiency benches

The steady bench of commit 3c7d148 is in the product since commit 3fb34f9, with its first run capped at 0.15 ns (attempt two below), and every run since at 0.15 ns (attempt two-b). The efficiency rework of commit b743aa4 is not, because it read ff_hot before its operating point had settled (below), so the efficiency bench is still the one of 59699d7. The 30 minutes that the sign-off aims at, and the 45 of the whole budget, are still not reached; attempt three below shows why the step cap and the tolerances are no lever.

The steady bench took about 20 CPU minutes a run (16 runs in the sign-off) and the efficiency bench about 14. The cost is the devices' evaluation at each time point, and the step caps (0.2 and 0.15 ns) set most points, about 9,000 a microsecond of the whole converter, so a run's CPU time follows the microseconds it simulates: about 2.8 CPU minutes a microsecond at tt on this machine while two other workers share it.

## What changed

- Every steady run held the converter for 0.9 us, because the bias and the sawtooth settle slowly after the 100 ns supply ramp. Two causes were found in runs outside the sign-off (tt, 3.3 V, schematic): the bias lines settle with a time constant of about 0.12 us (pbias still 21 mV off at 0.4 us, 0.8 mV at 0.8 us), and the sawtooth's first whole period ends only at 0.34 us, because its threshold ladder and clamp level come up late and the reset latch clamps the ramp capacitor low meanwhile. Until then the PWM output sits high, and a release before that point throws C2 off its state (n2 jumped by 30 mV at a 0.3 us release).
- Fix at the bench: the first (5 mA) run holds until 0.5 us and reads its averages 0.6 to 1.0 us after the release. It also measures the bias lines' running levels, and the two later runs hold pbias and nbias there (bench-only sources `bpbias` and `bnbias`) from the end of the supply ramp to their own release at 0.5 us.
- The first run starts from a closer estimate of verr (14 mV below the old one). The old estimate was 14 mV above the 5 mA balance at tt, and the kick at the release left the first run's average verr 3 mV high (0.54836 against 0.5451 V at tt, 3.3 V), which set most of the 0.77 mV/us of drift in the second run.
- Windows: 0.5 us (0.6 to 1.1 us) for each output, where 0.8 us were read. The load step comes at 1.1 us instead of 2.0 us. The undershoot is still read over the same 1.4 us after the step, and the post-step verr over the same 0.8 to 1.4 us.
- Simulated time per steady run: 1.5 + 2.5 + 1.1 = 5.1 us instead of 1.9 + 3.4 + 2.0 = 7.3 us.
- Efficiency: the same bias holds in its last run, which lasts 1.1 us (window 0.5 to 1.1 us, six periods) instead of 2.0 us; the finding run lasts 1.2 us instead of 1.5 us; the untrimmed-frequency run stops at 1.3 us instead of 1.5 us, after the same second to eighth rising edges. Simulated time 3.6 us instead of 5.0 us.

## Runs

All from the schematic, `signoff sim signoff/kolpa.toml steady --corner C --at vdd=V --samples 0`, one run a core with at most three of this work's runs at a time on the shared machine; CPU seconds of the ngspice process. Before: commit f120567 (tt) and, where marked, the CI run of 5e1ef7a in the README. After: commit 3c7d148.

| Run | CPU before (s) | CPU after (s) | Output 5 / 50 mA before (V) | after (V) | Drift 5 / 50 mA before (mV/us) | after (mV/us) | Undershoot before / after (mV) |
|---|---|---|---|---|---|---|---|
| tt 3.3 V | 1293 | 839 | 1.20104 / 1.20003 | 1.20097 / 1.20128 | 0.77 / 0.22 | 0.26 / 1.34 | 7.54 / 8.18 |
| ss_cold 2.4 V | about 1200 (README) | 673 | 1.2010 / 1.1999 (CI) | 1.20049 / 1.19975 | | 0.31 / 0.17 | 9.4 (CI) / 9.89 |
| ff_hot 3.3 V | about 1200 (README) | 897 | 1.2008 / 1.2004 (CI) | 1.20133 / 1.20151 | | 0.47 / 0.64 | 8.4 (CI) / 9.78 |

The other runs of commit 3c7d148's steady bench (`--corner tt --at vdd=2.4 --samples 2`, `--corner tt --at vdd=3.3 --samples 2`, `--corner ss_cold --at vdd=3.3`, `--corner ff_hot --at vdd=2.4`; the before figures are the CI run of 5e1ef7a in the README):

| Run | CPU (s) | Output 5 / 50 mA (V) | Drift 5 / 50 mA (mV/us) | Undershoot (mV) | Before: output, undershoot |
|---|---|---|---|---|---|
| tt 2.4 V | 787 | 1.19985 / 1.19989 | 0.29 / 0.75 | 10.58 | 1.2015 / 1.2004, 10.3 |
| ss_cold 3.3 V | 876 | 1.20006 / 1.19995 | 1.45 / 0.87 | 7.03 | 1.2006 / 1.2002, 6.7 |
| ff_hot 2.4 V | 870 | 1.20010 / 1.19981 | 0.21 / 1.04 | 12.05 | 1.2012 / 1.1998, 11.2 |
| tt 2.4 V, sample 1 | 765 | 1.19496 / 1.19504 | 0.40 / 1.37 | 11.25 | |
| tt 2.4 V, sample 2 | 789 | 1.19803 / 1.19766 | 1.25 / 0.09 | 9.67 | |
| tt 3.3 V, sample 1 | 1005 | 1.19634 / 1.19636 | 1.23 / 1.65 | 8.89 | |
| tt 3.3 V, sample 2 | stopped | | | | |

The tt 3.3 V run repeated in the sample command gave the same figures in 987 s.

In sample 2 at tt, 3.3 V, the first (5 mA) run stopped with a time step too small at 1.0988 us, at node vref: the Newton run-away of doc/notes/time-step-collapse.md, moved into this run by the new timing. The run fails, so this bench is not yet fit to replace the old one. The cure that note gives is a smaller cap in the stopping run (0.15 ns, as in the efficiency and start-up benches), which costs about a third more points in that run and has to be qualified on every run again.

Attempt two caps the first run at 0.15 ns. With it, `signoff sim signoff/kolpa.toml steady --corner tt --at vdd=3.3 --samples 2 -j 3` (the bench of 3c7d148 with that cap, as committed in 3fb34f9, schematic, eight runs sharing the 8 cores) ran all three runs to their end: outputs 1.2012 / 1.2010 V at tt (drift 0.48 / 1.10 mV/us), 1.1964 / 1.1965 V in sample 1 (1.23 / 1.81 mV/us) and 1.1988 / 1.1986 V in sample 2 (0.44 / 0.29 mV/us), undershoot 8.22 mV at tt, 15.8 minutes for the longest run. The whole sign-off then qualifies it on all 16 runs.

It did not: in the sign-off of commit 3fb34f9's bench (the CI of 998cf51, which ended SIGNOFF FAIL on its spec check, and a fresh-clone `.ci/run` of 998cf51, stopped after 16 minutes), the ss_cold 3.3 V run stopped with a time step too small at 1.8127 us of its second run, which still stepped at 0.2 ns; in attempt one the same run had reached its end. Attempt two-b caps all three runs at 0.15 ns, as the efficiency bench is. In the fresh-clone `.ci/run` of 4d124a2 (schematic, 8 cores) all 16 runs reached their end, each in 16.6 to 21.6 minutes with eight to ten runs sharing the cores, 305.7 minutes in all against 404.9 for the bench of 59699d7 in the CI run of 9361aff; the CI took 67 minutes where that one took 79. Outputs 1.1998 to 1.2015 V over the corners and 1.1950 to 1.2023 V in the samples, undershoot 7.0 to 12.1 mV, drift up to 1.42 mV/us over the corners and 1.89 in the samples.

Every other run of attempt one reached its end, with no time step too small, and every figure is inside its limit. The CPU time fell from about 1,290 s to 670 to 900 s a run (about 35 %), not to the 360 s aimed at: the undershoot alone needs 1.4 us after the step at the 0.2 ns cap (about 4 CPU minutes), and each run still finds its own operating point. The 5 mA drift is below 0.5 mV/us in most runs; the 50 mA drift, set by verr read 0.8 to 1.4 us after the step while the output still sags, is above it in most runs, as are the 5 mA drifts at ss_cold 3.3 V and in sample 2. The undershoot reads 0.3 to 1.4 mV more than before at each corner, because it is the sag at the end of its window (below) and depends on the state before the step.

Efficiency, commit b743aa4 (holds until 0.5 us in both enabled runs, as the first try with 0.3 us holds and a window from 0.5 us read 74.09 % with 1.9 mV/us of drift at tt), `signoff sim signoff/kolpa.toml efficiency --corner tt,ss_cold,ff_hot --samples 0 -j 3`, against f120567 at tt (828 s, 75.16 %, 0.04 mV/us, 10.2501 MHz untrimmed, code 15) and the README for the others (75.25 and 74.30 %):

| Corner | CPU (s) | Efficiency (%) | Drift (mV/us) | Untrimmed (MHz), code |
|---|---|---|---|---|
| tt | 704 | 75.00 | 0.29 | 10.268, 15 |
| ss_cold | 692 | 75.33 | 0.06 | 8.655, 27 |
| ff_hot | 662 | 73.69 | 0.80 | 12.550, 3 |

Every run reached its end. The ff_hot drift is above 0.5 mV/us, and its mean inductor current (28.5 mA against the 30 mA load) shows the point not yet settled, so its 0.6 points below the README figure are not a loss of the circuit. The untrimmed frequency moves by 0.2 % at tt with the shorter run, with the same code.

## Attempt three: step cap and tolerances

Runs at tt, 3.3 V, of the bench of 3c7d148, eight runs sharing the 8 cores (schematic); the ff_hot 3.3 V runs of the two tolerance rows took 14.7 and 14.3 minutes and ran to their end:

| Change | tt run (min) | Points in the step run | Output 5 / 50 mA at tt (V) | Undershoot at tt (mV) |
|---|---|---|---|---|
| none (first run at 0.15 ns) | 15.2 | 22,954 | 1.2012 / 1.2010 | 8.22 |
| vntol 1e-4, abstol 1e-9 | 13.7 | | 1.2011 / 1.2013 | 8.20 |
| cap 0.25 ns | 14.5 | 21,098 | 1.2012 / 1.2012 | 8.25 |
| cap 0.25 ns, vntol 1e-4, abstol 1e-9 | 12.7 | | 1.2010 / 1.2013 | 8.20 |

A larger cap saves little, because most points are not at the cap: the step run of 2.5 us holds 21,098 points at 0.25 ns, of which at most 10,000 are set by the cap, and the rest lie at the switching edges and in the 251 MHz ring of the bond wires and the decoupling that follows each edge for about 37 ns. A looser Newton tolerance saves about 10 % and a 0.25 ns cap about 5 %, neither enough to bring the 16 runs near the budget, and each would have to be qualified on every run against the Newton run-away. They were not taken. The cost is the whole converter's 630 MOS at about 8,000 points a microsecond; fewer devices in the driver's single-segment path (the power cell's next schematic) and a shorter read after the load step are the levers left.

## Tried and dropped

- A bench conductance across R2 during the first microsecond, to speed up the 60 kHz tail: the loop became sluggish and the output kept moving by 1 mV/us after its removal.
- A 0.3 us hold with the sawtooth's reference-current amplifier held at its running level as well: at ss_cold 2.4 V a switching period went missing at the release and the drift reached 2.6 mV/us.
- Holding the amplifier's n2 node too: no change in the drift (0.7 mV/us either way at tt, 3.3 V).
- Measuring the duty error with the loop open (output and verr held, inductor free, ngspice `stop`/`resume`): the verr found was 6 to 10 mV off the closed loop's, because the sawtooth had not yet settled and verr carries ripple in the closed loop. The first stop of such a run also prints "Too many iterations without convergence" although the run goes on.

## Found on the way

- The undershoot is not a trough. In the tt 3.3 V run of f120567 the output still falls at the end of the 1.4 us read after the step (minimum at 3.358 us of 3.4 us, falling by 0.3 mV per 0.1 us), because C2 has to move verr by about 28 mV through R2. The figure is the sag 1.4 us after the step, and the real minimum lies later and deeper (by a few mV from the slope). The window is kept as it was, so the check is not weakened, but the figure depends on the window and on the state before the step.
- In a mismatch run ngspice's `$rndseed` is the same (1) as in the corner run, so a deck cannot tell a sample run from a corner run; skipping the load step in the sample runs needs a command bench.

## Sign-off on a slower machine

A fresh-clone `.ci/run` of commit 9311ecb (the benches of 4d124a2; empty HOME, 8 cores) ran on another machine of this workplace, an 8-core virtual AMD EPYC at 2.0 GHz, on 2026-12-24 from 22:58 to 00:54 (116 minutes), and exited 2. The unit tests passed (125), the planted fault was caught and `signoff/power.toml` ended SIGNOFF OPEN as before (its DRC took 810 s there against 366 s in the CI of 998cf51), but the spec check of `signoff/kolpa.toml` ended in ERROR after 6,630 s (17 of 35 items) and the verdict was SIGNOFF FAIL: all 16 steady runs and the start-up runs at tt and ff_hot passed signoff's time-out of 30 minutes a run ("ngspice had not finished after 30 minutes"). The benches that finished gave the same figures as the CI run of 4d124a2 (efficiency 75.16 / 75.25 / 74.30 %, bounce ratio 55.0 / 53.1 / 57.3 %, the same dead times). Each bench's minutes there were about twice those of the CI run of 4d124a2 (bounce 82.2 against 43.2, efficiency 85.5 against 46.1, driver 19.3 against 8.8, sequencing 32.1 against 13.9; `python3 flow/cpu_table.py`).

The same single run, `signoff sim signoff/kolpa.toml driver --corner tt` on commit 9311ecb with nothing else running, took 215.7 CPU seconds on that machine and 140.9 on the machine of 2026-12-25 (schematic, the same figures: dead time 1.743 / 1.444 ns, taps 0.495 to 0.533 ns). So a machine about 1.5 times slower a run, with ten sign-off workers sharing its 8 cores, stretches every steady run past 30 minutes, and the whole sign-off to about 125 minutes of wall time even without the time-outs, past CI's hard limit of 120. The sign-off is not robust to such a machine until its cost is cut by about half (`steady_run_time` in `signoff/pending`); no time-out is raised, because that would leave the same runs as long and the whole as far past 120 minutes.

## Where a time point's CPU goes

A profile of the steady run at tt and 3.3 V (the deck of the fresh-clone `.ci/run` of c4d8abb, its first 150 s under `perf record` at 200 Hz, run outside the sign-off, schematic) puts 47 % of the samples in the PSP model's evaluation (`eval_0` of `psp103.osdi`), 13 % in the `pow`, `log` and `exp` that it calls, and 5 % in its Jacobian and right-hand-side loads: about two thirds of a point's time is MOS evaluation, and most of the rest is ngspice's own code (the sparse matrix). The cost of a point therefore follows the number of MOS instances. In that deck's netlist they are: stage 255 (each of the five high-side segments 43, with its clamp, sinks and pull-ups; the five low-side segments 5 each; the clamp reference 11; 4 others), driver 232, sawtooth 74, error amplifier 14, PWM comparator 11, bias 7, type-3 network 1, and the bench's eight logic buffers 32, about 626 in all. The high-side segments' clamp circuits and the driver's single-segment path (118 of its 232) are the two large shares; both belong to the power cell's circuit, which the next issue finishes.
