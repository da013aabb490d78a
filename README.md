# Kolpa

Kolpa is a 10 MHz synchronous buck converter IP for IHP SG13G2. It turns a 2.4 to 3.3 V cell rail into 1.2 V at up to 50 mA for the digital core of a wearable health patch. The high-side PMOS and the low-side NMOS are each split into five segments that switch 0.5 ns apart, and each high-side segment is held at a replica-biased current while it commutes, so gate charge and the inductor current move between the bond wires in five steps. This keeps the ground bounce that the patch's ECG front end sees below that of a single-switch stage. A static pin (`stagger`) drives all five segments together for comparison.

```
            vref        vref_ss                                   vin (1 nH)
             |             |                                         |
   trim ---> sawtooth      +--> error amp <--- fb (2:1 rppd) <--+    |
 saw_clk <-- (V-to-I, DAC,      + type-3                         |    v
             window cmp,           | verr                        | driver ---> stage ---+--> lx
             reset, shifter)       v                             | (dead time,  (5+5     |
                 | vsaw  ---> PWM comparator ---- pwm ---------> |  stagger,    segments |
                 +-------------------------------------------->  |  shifters)   + clamp) |
   bias (constant gm) ---> every analog block          en, stagger --^      decap 200 pF |
                                                                 |                        |
                                          vss (1 nH to board)    +------ 2.2 uH, 2.2 uF --+--> vout
```

The clamp reference of the high-side segments is vref over rppd, set inside the stage, so `vref` goes to the stage as well as to the sawtooth.

## Results

Every figure below is from the schematic (transistor level with estimated wire loads), made by the run named under the table. No figure comes from an extracted layout yet: the drawn power cell does not replace the schematic of the driver and the stage, because its extracted dead time is still too long, so the extracted column that the bounce and efficiency rows need is still empty. Output rows are untrimmed (code 16). Efficiency runs at the code that the calibration rule gives from the untrimmed frequency. Each output and efficiency figure is read from a run that starts at the operating point that a first run found (`doc/notes/steady-start-tail.md`). The plain single-switch stage (one 4200 um PMOS and one 1850 um NMOS with fast tapered drivers and no clamp, on the same board) is the comparison that single-segment mode can't flatter.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output at 5 / 50 mA, 2.4 V in (V) | 1.176 to 1.224 | 1.1998 / 1.1999 | 1.2005 / 1.1998 | 1.2001 / 1.1998 |
| Output at 5 / 50 mA, 3.3 V in (V) | 1.176 to 1.224 | 1.2012 / 1.2013 | 1.2001 / 1.2000 | 1.2013 / 1.2015 |
| Output drift beside those figures, largest (mV/us) | | 1.36 | 1.42 | 1.02 |
| Output, 5 mismatch samples, both supplies (V) | 1.176 to 1.224 | 1.1950 to 1.2023 | | |
| Output, 30 mismatch samples, 3.0 V, 5 and 50 mA (V) | 1.176 to 1.224 | 1.1916 to 1.2093 | | |
| Undershoot, 5 to 50 mA in 100 ns, 2.4 / 3.3 V (mV) | at most 25 | 10.6 / 8.2 | 9.9 / 7.0 | 12.1 / 9.7 |
| Efficiency at 30 mA, 3.0 V (%) | at least 70 | 75.2 | 75.2 | 74.3 |
| Controller current, 3.3 V, no load (mA) | at most 1 | 0.670 | | |
| Bounce ratio at 50 mA, worse edge (%) | at most 70 | 55.0 | 53.1 | 57.3 |
| Bounce ratio at 50 mA, rising / falling edge (%) | rising at most 70 | 43.1 / 55.0 | 53.1 / 51.4 | 57.3 / 54.3 |
| Bounce ratio, 5 mismatch samples (%) | at most 70 | 54.2 to 55.7 | | |
| Five-segment mode over the plain stage, rising / falling (%) | at most 70 each | 46.7 / **70.8** | 28.8 / 53.0 | 46.9 / **78.4** |
| Die ground, five-segment mode, 50 mA, rising / falling (mV) | | 63.3 / 132.1 | 49.3 / 96.3 | 85.6 / 139.9 |
| Die ground, single-segment mode, 50 mA, rising / falling (mV) | | 146.8 / 240.4 | 92.8 / 187.5 | 149.5 / 257.7 |
| Die ground, plain single-switch stage, 50 mA, rising / falling (mV) | | 135.5 / 186.4 | 171.2 / 181.7 | 182.4 / 178.4 |
| Bounce ratio at no load, rising / falling edge (%) | | 60.7 / 75.4 | 32.3 / 47.3 | 72.2 / 27.0 |
| Error amplifier loop phase margin (deg) | at least 60 | 100.0 | 96.6 | 101.9 |
| Reference-current loop phase margin (deg) | at least 60 | 87.4 | 87.8 | 87.0 |
| Clamp reference loop phase margin (deg) | at least 60 | 89.8 | 90.4 | 89.8 |
| Clamp current settling after a 100 ns ramp (us) | at most 0.43 | 0.20 | 0.26 | 0.16 |
| Bias / sawtooth settling after the supply ramp (us) | at most 10 | 0 / 0 | 0 / 0 | 0 / 0 |
| Start-up branch current after settling (pA) | | 6.3 | -16.6 | 51.6 |
| Sawtooth bottom / top (V) | | 0.440 / 0.771 | 0.438 / 0.760 | 0.443 / 0.776 |
| Untrimmed sawtooth frequency (MHz) | | 10.31 | 8.27 | 12.71 |
| lx pulses without vlogic | 0 | 0 | 0 | 0 |
| Shortest dead time, en and stagger toggled (ns) | at least 0.7 | 1.34 | 1.90 | 1.29 |
| Shortest dead time, vref or avin at 0 (ns) | at least 0.7 | 1.18 | 1.78 | 1.17 |
| Stagger, shortest / longest tap (ns) | 0.4 to 0.7 | 0.495 / 0.533 | 0.646 / 0.693 | 0.426 / 0.477 |
| Dead time, rising / falling edge (ns) | 0.7 to 3 | 1.74 / 1.44 | 2.77 / 2.00 | 1.58 / 1.33 |

Bold figures miss their limit; they are on the pending list (`bounce_plain_fall`), because about two fifths of the falling-edge current moves at segment 1's release (`falling_edge`).

Run: the sign-off through `.ci/run` in a fresh clone of commit 4d124a2 on 2026-12-24 (empty HOME, 8 cores), which ended SIGNOFF OPEN for `signoff/kolpa.toml` (23 of 35 rows met, the planted fault caught) and for `signoff/power.toml`, and exited 0 in 67 minutes. Every run of it reached its end. The no-load bounce row, which no row of the specification reads, comes from `make bounce-noload` in that clone afterwards. The row of 30 mismatch samples comes from `make mismatch` in a fresh clone of f55e39d (the same steady bench), run outside the sign-off: all 31 runs (the typical run and 30 samples at tt and 3.0 V) reached their end in 81 minutes on 8 cores (589 run-minutes); the 60 outputs have a mean of 1.2002 V and a standard deviation of 3.7 mV, and the worst samples are sample 10 (1.2093 V at 5 mA) and sample 26 (1.1916 V at 50 mA). Their drift reached 2.78 mV/us (sample 10 at 50 mA), and 12 of the 30 5 mA readings and 8 of the 30 50 mA readings are at or below 0.5 mV/us. In the same run the drift beside the mismatch samples' outputs reached 1.89 mV/us (`steady_equilibrium` in `signoff/pending`). After that run only documents changed: the README, the plots, the notes, the design review and the reasons in the pending list. A fresh-clone `.ci/run` of 67407c8, which holds those changes, exited 0 in 63 minutes with the same verdicts and the same value for every row (484.9 run-minutes in all, 278.8 of them steady). Fresh-clone `.ci/run`s of c4d8abb and of fb6b94e (the same benches and cells; empty HOME, 8 cores) exited 0 in 61 and 58 minutes on 2026-12-25 with the same verdicts and the same value for every row. A fresh-clone `.ci/run` of 33c19ad, whose changes after fb6b94e are documents alone, exited 0 in 68 minutes on 2026-12-25 with the same verdicts and the value of every row as in the table above; its CPU minutes are in the table below. On a machine about 1.5 times slower a run, a fresh-clone `.ci/run` of 9311ecb (the same benches) failed after 116 minutes on 2026-12-24, because every steady run and two start-up runs passed signoff's 30-minute time-out (`steady_run_time` in `signoff/pending`, `doc/notes/steady-bench-cost.md`).

The bounce bench reads the die ground in the fourth PWM period, after a search of the pulse width that holds the mean inductor current within 1.5 mA of the load (`doc/notes/bounce-bench-inductor-drift.md`). `doc/notes/bounce-five-steps.md` gives the clamp rework, the attempts and the clamp currents, and `doc/bounce_edges.png` shows lx and the five segment currents at both edges (decks of that CI run). The clamp currents do not yet meet the architecture's window at every corner (`clamp_window` in `signoff/pending`). At tt and ss_cold the turn-on clamp carries slightly less than the rising-edge current, so lx still rises at the first release there.

The settling figures of 0 us mean that the bias currents and the sawtooth period are within 5 % of their final values by the end of the 1 us ramp. In the ss_cold waveform of the CI run of a0a3774 the bias currents are within 1.3 % of their final values at the end of the ramp, and the first period after it is 119.3 ns against 120.9 ns.

Rows of the model, the controller and the transistor calibration have no bench yet. The drawn power cell (`layout/power.py`, `doc/power_layout.png`) passes DRC and LVS in `signoff/power.toml` in the same CI run, and its extracted netlist, with parallel fingers merged (`flow/merge_fingers.py`, `doc/notes/power-extraction-merge.md`), gives a rising dead time of 3.71 ns at tt, 5.33 ns at ss_cold and 3.38 ns at ff_hot against 0.7 to 3 ns (`dead_time_rise` in `signoff/pending`), so it does not replace the schematic of the driver and the stage yet. `doc/crossings.rst` records one run of each block's shortest bench at the crossings of the corners, the converter's loop gain by injection, a sweep of the PWM pulse width and the bounce at other dead times, with the misses found there. `signoff/pending` lists each open row and part with its reason.

## Using it

The converter is the subcircuit `kolpa` in `cells/kolpa.sp`, with one leaf block a file beside it in `cells/`. The benches in `benches/` are plain ngspice decks that include the top level and the board model.

The pins are listed in `doc/datasheet.rst`. The die ground pin is named `vss` in every netlist, because ngspice joins a node called `gnd` to node 0 even as a subcircuit port.

Run the typical-corner benches and print their figures (the steady, efficiency and start-up runs, about 15 to 20 CPU minutes each, set the time):

    make

`make` prints the table and then fails with the exit status of `signoff sim` (1) while a row misses its limit at tt. `make` ran in a fresh clone of commit 4acced9 (empty HOME, 8 cores, nothing else running) in 17 minutes on 2026-12-25 and printed its table; every run reached its end and every tt row is met on the schematic except `bounce_plain_fall` (70.8 % against 70, pending) and the two stretch goals, which gate nothing, so `signoff sim` exited 1 and `make` failed on that row.

Run the tests, the measurement unit tests and the whole sign-off:

    make check

`make check` ends with the exit status of `signoff run` (0 for PASS and OPEN, 1 for FAIL). It runs `signoff run` on `signoff/kolpa.toml` and on `signoff/power.toml` (after `make layout` has drawn the power cell and `make merged` has merged its extracted fingers), and fails if either fails. It needs these tools: `signoff` (the sign-off command, which runs every bench at every corner and judges each row, and runs DRC, LVS and extraction of the drawn cell), ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE`, and Python 3 with the packages in `requirements.txt`. `.ci/run` checks for the tools, installs the Python packages into `build/venv`, prints the open items in `signoff/pending`, and runs `make check`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Documents

- `doc/design_review.rst` holds the findings of the plan's reviews, their fixes and the runs that cover them.
- `doc/notes/` holds one note for each design failure met so far, with its cause and fix.
- `doc/datasheet.rst` gives the pins, operating conditions and figures.

## CPU time of the sign-off

The fresh-clone `.ci/run` of commit 33c19ad (empty HOME, 8 cores, 2026-12-25, in `../clean` beside `../shared`) exited 0 in 68 minutes of wall time, with SIGNOFF OPEN for both configurations: 65 minutes (3,898 s) for the spec check of `signoff/kolpa.toml`, with `signoff/power.toml` beside it. Each run below is one single-threaded process, and its minutes run from the command file that signoff writes first to the last file that the run writes, so they are its CPU time stretched by the 8 to 10 runs that shared the 8 cores (`python3 flow/cpu_table.py build/signoff/kolpa build/signoff/power` in that clone).

| Configuration | Bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|---|
| kolpa | bounce | 8 | 38.6 | 5.2 |
| kolpa | clamp_reference_loop | 3 | 0.3 | 0.1 |
| kolpa | clamp_reference_startup | 3 | 8.1 | 2.9 |
| kolpa | driver | 3 | 8.5 | 2.9 |
| kolpa | ea_loop | 3 | 0.0 | 0.0 |
| kolpa | efficiency | 3 | 40.4 | 13.7 |
| kolpa | fault driver | 3 | 8.1 | 2.8 |
| kolpa | idle | 1 | 5.5 | 5.5 |
| kolpa | iref_loop | 3 | 0.0 | 0.0 |
| kolpa | plain | 3 | 10.4 | 3.7 |
| kolpa | sequencing | 3 | 12.8 | 4.3 |
| kolpa | sequencing_reference | 3 | 13.3 | 4.5 |
| kolpa | startup | 3 | 35.6 | 13.6 |
| kolpa | steady | 16 | 331.5 | 24.9 |
| power | power_driver | 3 | 18.5 | 6.5 |
| all | | | 531.7 | |

The benches are those of the CI run of 4d124a2 (522.3 minutes, 67 minutes of wall time), whose steady runs, each stepped at 0.15 ns, cut the steady bench from the 404.9 minutes of the CI run of 9361aff; the spread between this run's 531.7 minutes and the 449.5 of the fresh-clone `.ci/run` of fb6b94e (58 minutes), and the 478.4 of c4d8abb (61 minutes), all with the same benches and the same figures on 2026-12-25, comes from the machine and its sharing, not from a change of the benches. The 30 minutes that the sign-off aims at, and CI's budget of 45, are not reached (`steady_run_time` in `signoff/pending`, with the three attempts in `doc/notes/steady-bench-cost.md`): 450 to 530 run-minutes come to about 56 to 66 minutes on 8 cores, and the same work on 2 cores would take four hours or more. The longest steady run took 19 to 25 minutes of the 30 that signoff allows a run, so a machine about 1.5 times slower a run fails the sign-off by time-out, as the fresh-clone `.ci/run` of 9311ecb did on 2026-12-24 (116 minutes, exit 2; `doc/notes/steady-bench-cost.md`).

Parts still to come, and what they will add (estimates, not runs):

- The drawn power cell in the converter benches: the driver bench takes 2.9 minutes on the schematic and the power cell's bench, with the same 290 ns and the same measures, 6.5 on the merged extraction (longest runs in the table above), so the steady, efficiency, bounce, plain and start-up benches that carry it would take up to about twice their present minutes.
- The real-number model and its command bench: seconds of logic simulation a corner; the agreement bench adds transistor runs of the converter at the typical corner, of the order of a steady run each.
- One full calibration on transistors: about 75 us of the sawtooth in ngspice with the controller co-simulated, of the order of the start-up run (15 minutes).
- The controller's flow script at the slow and fast corners: minutes of OpenROAD on a small block.
- Three more planted faults (model, layout, logic): each reruns the bench it guards.

