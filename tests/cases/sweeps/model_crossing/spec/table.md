| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| band search, gain trim and lock from preset codes to the assertion of locked, worst over N = 12 to 19 (model) | at most 5 | 3.98 | us | ss temp=-40.0 | 3.98 | 3.98 | met on the schematic |
| least closed-loop -3 dB bandwidth after trim over N = 12 to 19 (model) | at least 12 | 13.858 | MHz | ss temp=-40.0 | 13.858 | 13.858 | met on the schematic |
| largest closed-loop -3 dB bandwidth after trim over N = 12 to 19 (model) | at most 20 | 15.479 | MHz | ss temp=-40.0 | 15.479 | 15.479 | met on the schematic |
| least phase margin after trim over N = 12 to 19, sampling delay included (model) | at least 55 | 64.943 | deg | ss temp=-40.0 | 64.943 | 64.943 | met on the schematic |
| random jitter from 10 kHz to 100 MHz at 4.75 GHz, an estimate from simulated sensitivities and device noise (model) | at most 5 | 1.3702 | ps | ss temp=-40.0 | 1.3702 | 1.3702 | met on the schematic |
| lowest control voltage, as a fraction of vdd, at which the search and trim leave lock, N = 12 to 19 with a detector error of 1.0% either sign (model) | at least 0.35 | 0.38971 |  | ss temp=-40.0 | 0.38971 | 0.38971 | met on the schematic |
| highest control voltage, as a fraction of vdd, at which the search and trim leave lock, N = 12 to 19 with a detector error of 1.0% either sign (model) | at most 0.65 | 0.59855 |  | ss temp=-40.0 | 0.59855 | 0.59855 | met on the schematic |
