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

## Results

Every figure below is from the schematic (transistor level with estimated wire loads), not from an extracted layout, and was made by the sign-off run of 2026-12-23 through `.ci/run` in a fresh clone (`build/signoff/kolpa/report.json` and the run logs beside it). Output rows are untrimmed (code 16). Efficiency runs at the code that the calibration rule gives from the untrimmed frequency (15, 27 and 3 at tt, ss_cold and ff_hot, 10.1 MHz at typical). Every bench now runs to its end at every corner, with the step limits given in `doc/notes/time-step-collapse.md`.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output at 5 / 50 mA, 2.4 V in (V) | 1.176 to 1.224 | 1.201 / 1.191 | 1.202 / 1.193 | 1.200 / 1.189 |
| Output at 5 / 50 mA, 3.3 V in (V) | 1.176 to 1.224 | 1.200 / 1.193 | 1.200 / 1.194 | 1.199 / 1.192 |
| Output, 5 mismatch samples, both supplies (V) | 1.176 to 1.224 | 1.184 to 1.204 | | |
| Undershoot, 5 to 50 mA in 100 ns, 2.4 / 3.3 V (mV) | at most 25 | 8.8 / 6.4 | 8.1 / 5.2 | 9.7 / 7.5 |
| Efficiency at 30 mA, 3.0 V (%) | at least 70 | 78.1 | 77.9 | 77.3 |
| Controller current, 3.3 V, no load (mA) | at most 1 | 0.670 | | |
| Bounce ratio at 50 mA, worse edge (%) | at most 70 | 90.7 | 74.0 | 93.1 |
| Bounce ratio at 50 mA, rising / falling edge (%) | | 90.7 / 79.5 | 43.5 / 74.0 | 84.4 / 93.1 |
| Bounce ratio at no load, rising / falling edge (%) | | 54.7 / 95.4 | 58.0 / 100.9 | 39.3 / 81.9 |
| Error amplifier loop phase margin (deg) | at least 60 | 100.0 | 96.6 | 101.9 |
| Reference-current loop phase margin (deg) | at least 60 | 87.4 | 87.8 | 87.0 |
| Bias / sawtooth settling after the supply ramp (us) | at most 10 | 0 / 0 | 0 / 0 | 0 / 0 |
| Start-up branch current after settling (pA) | | 5.4 | 3.7 | 16.2 |
| Sawtooth bottom / top (V) | | 0.439 / 0.772 | 0.437 / 0.759 | 0.443 / 0.778 |
| Untrimmed sawtooth frequency (MHz) | | 10.25 | 8.63 | 12.56 |
| lx pulses without vlogic | 0 | 0 | 0 | 0 |
| Shortest dead time, en and stagger toggled (ns) | at least 0.7 | 1.40 | 1.91 | 1.31 |
| Stagger, shortest / longest tap (ns) | 0.4 to 0.7 | 0.505 / 0.539 | 0.652 / 0.693 | 0.434 / 0.482 |
| Dead time, rising / falling edge (ns) | 0.7 to 3 | 1.71 / 1.45 | 2.33 / 1.86 | 1.58 / 1.32 |

The settling figures of 0 us mean that the bias currents and the sawtooth period are within 5 % of their final values by the end of the 1 us ramp. The start-up waveforms show it at each corner: at tt the bias units reach 9.5 and 10.5 uA of their final 9.75 and 11.0 uA in the last 0.2 us of the ramp, and the sawtooth runs at its final 97.8 ns period from 99.8 us.

Rows of the model, the controller and the transistor calibration have no bench yet, and the drawn power cell does not exist yet, so efficiency and bounce are not yet on an extracted layout. `signoff/pending` lists each open row with its reason.

## Using it

The converter is the subcircuit `kolpa` in `cells/kolpa.sp`, with one leaf block a file beside it in `cells/`. The benches in `benches/` are plain ngspice decks that include the top level and the board model.

The pins are listed in `doc/datasheet.rst`. The die ground pin is named `vss` in every netlist, because ngspice joins a node called `gnd` to node 0 even as a subcircuit port.

Run the typical-corner benches and print their figures (about 25 minutes, set by the start-up run):

    make

`make` prints the table and then exits with the status of `signoff sim`, which is 1 while a row misses its limit. At present the bounce rows miss theirs, so `make` ends with an error. In a fresh clone on 2026-12-23, `make` ran every typical-corner bench to its end and exited with that error; the table printing after a miss was added afterwards and was checked only with a stand-in for `signoff`.

Run the tests, the measurement unit tests and the whole sign-off:

    make check

`make check` needs these tools on the PATH: `signoff` (the sign-off command, which runs every bench at every corner and judges each row), ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. `.ci/run` installs the Python packages into `build/venv`, prints the open items in `signoff/pending`, and runs `make check`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

One whole CI run takes about 45 minutes of wall time on this machine (8 cores). One steady run takes about 8 CPU minutes under the sign-off's parallel load, above the 5 minutes planned, because a 0.2 ns step limit is needed to keep Newton from running away (`doc/notes/time-step-collapse.md`). The start-up run takes about 25 CPU minutes, with a 0.15 ns limit, for the same reason.

## Documents

- `doc/design_review.rst` holds the findings of the plan's reviews, their fixes and the runs that cover them.
- `doc/notes/` holds one note for each design failure met so far, with its cause and fix.
- `doc/datasheet.rst` gives the pins, operating conditions and figures.
