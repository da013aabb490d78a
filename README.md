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

Every figure below is from the schematic (transistor level with estimated wire loads), made by the sign-off run through `.ci/run` in a fresh clone named under the table (`build/signoff/kolpa/report.json` and the run logs beside it). No figure comes from an extracted layout yet, because the power cell is not drawn, so the extracted column that the bounce and efficiency rows will need is still empty. Output rows are untrimmed (code 16). Efficiency runs at the code that the calibration rule gives from the untrimmed frequency.

The plain single-switch stage (one 4200 um PMOS and one 1850 um NMOS with fast tapered drivers and no clamp, on the same board) is the comparison that single-segment mode can't flatter. Its figures come from `signoff sim signoff/kolpa.toml plain` at the three corners, run on the same commit, because the sign-off runs only benches that hold a row.

TABLE

RUNLINE

The bounce bench reads the die ground in the fourth PWM period, after a search of the pulse width that holds the mean inductor current within 1.5 mA of the load (`doc/notes/bounce-bench-inductor-drift.md`). `doc/notes/bounce-five-steps.md` gives the clamp rework, the attempts and the clamp currents, and `doc/bounce_edges.png` shows lx and the five segment currents at both edges. The clamp currents do not yet meet the architecture's window at every corner (`clamp_window` in `signoff/pending`). At tt and ss_cold the turn-on clamp carries slightly less than the rising-edge current, so lx still rises at the first release there.

The settling figures of 0 us mean that the bias currents and the sawtooth period are within 5 % of their final values by the end of the 1 us ramp.

Rows of the model, the controller and the transistor calibration have no bench yet, and the drawn power cell does not exist yet. `signoff/pending` lists each open row and part with its reason.

## Using it

The converter is the subcircuit `kolpa` in `cells/kolpa.sp`, with one leaf block a file beside it in `cells/`. The benches in `benches/` are plain ngspice decks that include the top level and the board model.

The pins are listed in `doc/datasheet.rst`. The die ground pin is named `vss` in every netlist, because ngspice joins a node called `gnd` to node 0 even as a subcircuit port.

Run the typical-corner benches and print their figures (about 30 minutes, set by the start-up run):

    make

`make` prints the table and exits with the status of `signoff sim`, which is 1 while a row misses its limit at tt. Every tt row passed in the CI run named above, but `make` itself was not run on this commit.

Run the tests, the measurement unit tests and the whole sign-off:

    make check

`make check` ends with the exit status of `signoff run` (0 for PASS and OPEN, 1 for FAIL). It needs these tools on the PATH: `signoff` (the sign-off command, which runs every bench at every corner and judges each row), ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. `.ci/run` installs the Python packages into `build/venv`, prints the open items in `signoff/pending`, and runs `make check`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

One whole CI run takes about 45 minutes of wall time on this machine (8 cores). One steady run takes about 8 CPU minutes under the sign-off's parallel load, above the 5 minutes planned, because a 0.2 ns step limit is needed to keep Newton from running away (`doc/notes/time-step-collapse.md`). The start-up run takes about 25 CPU minutes, with a 0.15 ns limit, for the same reason.

## Documents

- `doc/design_review.rst` holds the findings of the plan's reviews, their fixes and the runs that cover them.
- `doc/notes/` holds one note for each design failure met so far, with its cause and fix.
- `doc/datasheet.rst` gives the pins, operating conditions and figures.
