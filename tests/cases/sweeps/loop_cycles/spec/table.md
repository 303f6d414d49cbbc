| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest reference-to-feedback skew over the last 16 reference cycles, N = 12 and 19, started from the preset tap and the calibration rules' codes with a phase error; from the settling run with behavioural oscillator and dividers fitted at the corner where the whole transistor run would exceed its CPU share, checked by ten transistor cycles started in lock (schematic) | at most 20 |  | ps |  |  |  | not measured |
| largest reference-to-feedback skew over the last 16 reference cycles, N = 12 and 19, started from the preset tap and the calibration rules' codes with a phase error; from the settling run with behavioural oscillator and dividers fitted at the corner where the whole transistor run would exceed its CPU share, checked by ten transistor cycles started in lock (schematic) | at most 20 |  | ps |  |  |  | not measured |
| reference spur at the output in lock, worst of N = 12 and 19, from a transistor run of the whole core (schematic) | at most -32 | -51.312 | dBc | ss temp=-40.0 | -51.312 | -51.312 | met on the schematic |
| reference spur at the output in lock, worst of N = 12 and 19, from a transistor run of the whole core (schematic) | at most -35 | -51.312 | dBc | ss temp=-40.0 | -51.312 | -51.312 | met on the schematic (stretch) |
| supply power in lock at 4.75 GHz with the outputs at the PHY load (schematic) | at most 16 | 2.4171 | mW | ss temp=-40.0 | 2.4171 | 2.4171 | met on the schematic |
| largest difference of the model's response to a reference phase step from the transistor loop's, over the transistor run that starts in lock, in percent of the step, worst of N = 12 and 19 (model against schematic) | at most 20 | 10.607 | % | ss temp=-40.0 | 10.607 | 10.607 | met on the schematic |
| change of the reference-to-feedback skew across the judged 16 cycles, worst of N = 12 and 19, showing the loop run has settled (schematic) | at most 2 |  | ps |  |  |  | not measured |
| reference cycles of the sixteen transistor cycles started in lock whose count of output cycles differs from N, N = 12 and 19 (schematic) | at most 0 | 0 |  | ss temp=-40.0 | 0 | 0 | met on the schematic |
| cycles of the eight transistor cycles after the phase step whose correction has the wrong sign, N = 12 and 19 (schematic) | at most 0 | 0 |  | ss temp=-40.0 | 0 | 0 | met on the schematic |
| difference of the model's first two cycle corrections from the transistors', in percent of the correction, worst of N = 12 and 19 (model against schematic) | at most 20 | 12.578 | % | ss temp=-40.0 | 12.578 | 12.578 | met on the schematic |
