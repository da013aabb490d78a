# Steady figures read on a tail

The steady bench precharged the output to 1.2 V and verr to an estimate, then stepped the load at 2 us and read 50 mA between 3.2 and 4 us. The 50 mA figures sat about 10 mV below the 5 mA ones (1.189 V at tt and 2.4 V), and a mismatch sample run for 16 us settled at the same level at both loads. The loop has no load regulation to speak of. The readings were taken on the tail that the 60 kHz zeros of the type-3 network leave when C2 starts away from its own state.

Two start-up events put C2 off its state, even with a good estimate of verr:

- The amplifier's tail rises with the supply and couples through the input pair into `inn`, which sits 12 to 17 mV high for the first 300 ns. The amplifier throws verr from 0.1 to 1.0 V meanwhile, and C2 follows.
- The sawtooth's valley moves by about 12 mV over its first 0.9 us, so the verr that the loop needs moves too.

Fix: the bench now holds verr and `inn` (bench-only current sources of 1 S) together with the inductor end until 0.9 us, and takes its precharge from the circuit itself. A first run at 5 mA measures verr and `inn`, a second starts from those values, reads 5 mA and steps the load, and a third starts from the verr and `inn` measured after the step and reads 50 mA. The output target is twice `inn`, because the divider's ratio at the operating point is 2.0004. The efficiency bench finds its 30 mA point the same way, with its holds released at 300 ns.

| Run at tt, schematic | 2.4 V, 5 / 50 mA (V) | 3.3 V, 5 / 50 mA (V) | Drift, largest (mV/us) |
|---|---|---|---|
| Before (CI of 13951b3) | 1.201 / 1.189 | 1.200 / 1.191 | not held |
| Found operating point, no holds | 1.1987 / 1.1994 | 1.1986 / 1.1982 | 4.1 |
| Holds released at 300 ns | 1.2018 / 1.2015 | 1.2007 / 1.2001 | 1.42 |
| Holds released at 0.9 us | 1.2015 / 1.2004 | 1.2010 / 1.2002 | 0.84 |

The runs are `signoff sim signoff/kolpa.toml steady --corner tt --samples 0` on the working tree before the commit that adds this note. The drift is still above the 0.5 mV/us aimed at. The estimate of verr after the load step is read 0.8 to 1.4 us after the step, and it differs from the final verr by a few millivolts. A second pass at each load would close it, at the cost of another 2 us of simulation a run.

The efficiency run at tt with the found point reads 75.1 %, with 0.05 mV/us of drift and a mean inductor current of 30.1 mA against the 30 mA load.
