| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| band search, gain trim and lock from preset codes to the assertion of locked, worst over N = 12 to 19 (model) | at most 5 |  | us |  |  |  | not measured |
| least closed-loop -3 dB bandwidth after trim over N = 12 to 19 (model) | at least 12 |  | MHz |  |  |  | not measured |
| largest closed-loop -3 dB bandwidth after trim over N = 12 to 19 (model) | at most 20 |  | MHz |  |  |  | not measured |
| least phase margin after trim over N = 12 to 19, sampling delay included (model) | at least 55 |  | deg |  |  |  | not measured |
| random jitter from 10 kHz to 100 MHz at 4.75 GHz, an estimate from simulated sensitivities and device noise (model) | at most 5 |  | ps |  |  |  | not measured |
| lowest control voltage, as a fraction of vdd, at which the search and trim leave lock, N = 12 to 19 with a detector error of 1.0% either sign (model) | at least 0.35 |  |  |  |  |  | not measured |
| highest control voltage, as a fraction of vdd, at which the search and trim leave lock, N = 12 to 19 with a detector error of 1.0% either sign (model) | at most 0.65 |  |  |  |  |  | not measured |
