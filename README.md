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

Every figure below is from the schematic (transistor level with estimated wire loads), made by the runs named under the table. No figure comes from an extracted layout yet: the drawn power cell does not replace the schematic of the driver and the stage, because its extracted dead time is still too long, so the extracted column that the bounce and efficiency rows need is still empty. Output rows are untrimmed (code 16). Efficiency runs at the code that the calibration rule gives from the untrimmed frequency. Each output and efficiency figure is read from a run that starts at the operating point that a first run found (`doc/notes/steady-start-tail.md`).

The plain single-switch stage (one 4200 um PMOS and one 1850 um NMOS with fast tapered drivers and no clamp, on the same board) is the comparison that single-segment mode can't flatter. Its figures come from `signoff sim signoff/kolpa.toml plain` at the three corners, because the sign-off runs only benches that hold a row.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output at 5 / 50 mA, 2.4 V in (V) | 1.176 to 1.224 | 1.2015 / 1.2004 | 1.2010 / 1.1999 | 1.2012 / 1.1998 |
| Output at 5 / 50 mA, 3.3 V in (V) | 1.176 to 1.224 | 1.2010 / 1.2000 | 1.2006 / 1.2002 | 1.2008 / 1.2004 |
| Output drift beside those figures, largest (mV/us) | | 0.77 | 0.72 | 1.03 |
| Output, 5 mismatch samples, both supplies (V) | 1.176 to 1.224 | 1.1952 to 1.2034 | | |
| Undershoot, 5 to 50 mA in 100 ns, 2.4 / 3.3 V (mV) | at most 25 | 10.3 / 7.5 | 9.4 / 6.7 | 11.2 / 8.4 |
| Efficiency at 30 mA, 3.0 V (%) | at least 70 | 75.2 | 75.3 | 74.3 |
| Controller current, 3.3 V, no load (mA) | at most 1 | 0.670 | | |
| Bounce ratio at 50 mA, worse edge (%) | at most 70 | 54.8 | 48.1 | 56.5 |
| Bounce ratio at 50 mA, rising / falling edge (%) | rising at most 70 | 40.7 / 54.8 | 43.5 / 48.1 | 56.5 / 54.7 |
| Bounce ratio, 5 mismatch samples (%) | at most 70 | 53.5 to 55.2 | | |
| Die ground, five-segment mode, 50 mA, rising / falling (mV) | | 61.1 / 134.3 | 46.6 / 92.1 | 87.4 / 146.0 |
| Die ground, single-segment mode, 50 mA, rising / falling (mV) | | 150.1 / 245.3 | 107.2 / 191.4 | 154.7 / 267.1 |
| Die ground, plain single-switch stage, 50 mA, rising / falling (mV) | | 135.6 / 184.1 | 180.1 / 174.4 | 188.2 / 198.9 |
| Five-segment over plain stage, rising / falling (%) | | 45 / 73 | 26 / 53 | 46 / 73 |
| Bounce ratio at no load, rising / falling edge (%) | | 64.2 / 71.1 | 34.7 / 45.8 | 69.6 / 27.0 |
| Error amplifier loop phase margin (deg) | at least 60 | 100.0 | 96.6 | 101.9 |
| Reference-current loop phase margin (deg) | at least 60 | 87.4 | 87.8 | 87.0 |
| Clamp reference loop phase margin (deg) | at least 60 | 89.8 | 90.4 | 89.8 |
| Clamp current settling after a 100 ns ramp (us) | at most 0.43 | 0.20 | 0.26 | 0.16 |
| Bias / sawtooth settling after the supply ramp (us) | at most 10 | 0 / 0 | 0 / 0 | 0 / 0 |
| Start-up branch current after settling (pA) | | 5.5 | 3.7 | 12.7 |
| Sawtooth bottom / top (V) | | 0.439 / 0.772 | 0.437 / 0.759 | 0.443 / 0.778 |
| Untrimmed sawtooth frequency (MHz) | | 10.24 | 8.27 | 12.62 |
| lx pulses without vlogic | 0 | 0 | 0 | 0 |
| Shortest dead time, en and stagger toggled (ns) | at least 0.7 | 1.34 | 1.90 | 1.29 |
| Shortest dead time, vref or avin at 0 (ns) | at least 0.7 | 1.18 | 1.78 | 1.17 |
| Stagger, shortest / longest tap (ns) | 0.4 to 0.7 | 0.495 / 0.533 | 0.646 / 0.693 | 0.426 / 0.477 |
| Dead time, rising / falling edge (ns) | 0.7 to 3 | 1.74 / 1.44 | 2.77 / 2.00 | 1.58 / 1.33 |

Runs: the sign-off through `.ci/run` in a fresh clone of commit 5e1ef7a on 2026-12-23 and 24, except where named here. In that run the efficiency run at tt stopped with a time step too small at 1.86 us of its last pass, so the sign-off ended SIGNOFF FAIL on that run alone. The efficiency bench now steps at 0.15 ns, and its row comes from `signoff sim signoff/kolpa.toml efficiency --corner tt,ss_cold,ff_hot` with that step, where every corner ran to its end (75.16, 75.25 and 74.30 %). No whole CI run of that change fitted in the session. The plain-stage rows come from `signoff sim signoff/kolpa.toml plain` on commit 3f4e08e, whose plain bench is unchanged since. In the CI run the drift beside the mismatch samples' outputs reached 2.05 mV/us.

The bounce bench reads the die ground in the fourth PWM period, after a search of the pulse width that holds the mean inductor current within 1.5 mA of the load (`doc/notes/bounce-bench-inductor-drift.md`). `doc/notes/bounce-five-steps.md` gives the clamp rework, the attempts and the clamp currents, and `doc/bounce_edges.png` shows lx and the five segment currents at both edges. The clamp currents do not yet meet the architecture's window at every corner (`clamp_window` in `signoff/pending`). At tt and ss_cold the turn-on clamp carries slightly less than the rising-edge current, so lx still rises at the first release there.

The settling figures of 0 us mean that the bias currents and the sawtooth period are within 5 % of their final values by the end of the 1 us ramp. In the ss_cold waveform of the CI run of a0a3774 the bias currents are within 1.3 % of their final values at the end of the ramp, and the first period after it is 119.3 ns against 120.9 ns.

Rows of the model, the controller and the transistor calibration have no bench yet. The drawn power cell (`layout/power.py`, `doc/power_layout.png`) ended SIGNOFF PASS in `signoff/power.toml` in the CI run of 5e1ef7a (no DRC error, LVS match, extracted shortest tap 0.470 to 0.678 ns). Its extracted dead time is still too long (3.73 / 2.40 ns at tt, 5.38 / 3.34 ns at ss_cold, 3.39 / 2.17 ns at ff_hot, rising / falling, against 0.7 to 3 ns), so it does not replace the schematic of the driver and the stage yet. `doc/crossings.rst` records one run of each block's shortest bench at the crossings of the corners, the converter's loop gain by injection, a sweep of the PWM pulse width and the bounce at other dead times, with the misses found there. `signoff/pending` lists each open row and part with its reason.

## Using it

The converter is the subcircuit `kolpa` in `cells/kolpa.sp`, with one leaf block a file beside it in `cells/`. The benches in `benches/` are plain ngspice decks that include the top level and the board model.

The pins are listed in `doc/datasheet.rst`. The die ground pin is named `vss` in every netlist, because ngspice joins a node called `gnd` to node 0 even as a subcircuit port.

Run the typical-corner benches and print their figures (the start-up run, about 27 CPU minutes, sets the time):

    make

`make` prints the table and exits with the status of `signoff sim`, which is 1 while a row misses its limit at tt. `make` ran in a fresh clone of commit 59699d7, exited 0 and printed its table, with every tt row met on the schematic (stretch rows aside).

Run the tests, the measurement unit tests and the whole sign-off:

    make check

`make check` ends with the exit status of `signoff run` (0 for PASS and OPEN, 1 for FAIL). It runs `signoff run` on `signoff/kolpa.toml` and on `signoff/power.toml` (after `make layout` has drawn the power cell), and fails if either fails. It needs these tools: `signoff` (the sign-off command, which runs every bench at every corner and judges each row, and runs DRC, LVS and extraction of the drawn cell), ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE`, and Python 3 with the packages in `requirements.txt`. `.ci/run` installs the Python packages into `build/venv`, prints the open items in `signoff/pending`, and runs `make check`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

The CI run of 5e1ef7a took about 104 minutes of wall time on this machine (8 cores), against the 30 minutes aimed at: about 88 for `signoff/kolpa.toml` and 16 for `signoff/power.toml`. Each steady load is now read from its own run after a run that finds its operating point, and the step limits that keep Newton from running away set most of the time points (`doc/notes/time-step-collapse.md`). A steady run takes about 20 CPU minutes and a start-up run about 27.

## Documents

- `doc/design_review.rst` holds the findings of the plan's reviews, their fixes and the runs that cover them.
- `doc/notes/` holds one note for each design failure met so far, with its cause and fix.
- `doc/datasheet.rst` gives the pins, operating conditions and figures.

## CPU time of the sign-off

The fresh-clone `.ci/run` of commit 9361aff (empty HOME, 8 cores) exited 0 in 79 minutes of wall time, with SIGNOFF OPEN for both configurations. Each run below is one single-threaded process, and its minutes run from the command file that signoff writes first to the last file that the run writes, so they are its CPU time stretched by the 8 to 10 runs that shared the 8 cores (`python3 flow/cpu_table.py build/signoff/kolpa build/signoff/power` in that clone).

| Configuration | Bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|---|
| kolpa | bounce | 8 | 42.3 | 6.1 |
| kolpa | clamp_reference_loop | 3 | 0.3 | 0.1 |
| kolpa | clamp_reference_startup | 3 | 7.9 | 3.1 |
| kolpa | driver | 3 | 8.2 | 2.8 |
| kolpa | ea_loop | 3 | 0.1 | 0.0 |
| kolpa | efficiency | 3 | 45.9 | 15.7 |
| kolpa | fault driver | 3 | 8.2 | 2.9 |
| kolpa | idle | 1 | 6.8 | 6.8 |
| kolpa | iref_loop | 3 | 0.1 | 0.0 |
| kolpa | plain | 3 | 9.9 | 3.5 |
| kolpa | sequencing | 3 | 13.8 | 5.2 |
| kolpa | sequencing_reference | 3 | 13.4 | 4.6 |
| kolpa | startup | 3 | 38.5 | 14.1 |
| kolpa | steady | 16 | 404.9 | 28.4 |
| power | power_driver | 3 | 17.6 | 6.4 |
| all | | | 617.7 | |

The 30 minutes aimed at are not reached (`steady_run_time` in `signoff/pending`).
