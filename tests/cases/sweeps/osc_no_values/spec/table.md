| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, slowest band at the bottom of the control window 0.3 to 0.7 of vdd (schematic) | at most 3 |  | GHz |  |  |  | not measured |
| highest frequency reached, fastest band at the top of the control window 0.3 to 0.7 of vdd (schematic) | at least 4.75 |  | GHz |  |  |  | not measured |
| least overlap of adjacent bands over the control window: shared span over the narrower band's span (schematic) | at least 15 |  | % |  |  |  | not measured |
| runs that fail to start from either static state of the ring, start pulsed and released, seeds 1 to 5 (schematic) | at most 0 |  |  |  |  |  | not measured |
| worst deviation of the local tuning slope from its mean over the region where lock can fall, 0.35 to 0.65 of vdd, each N's band (schematic) | at most 12 |  | % |  |  |  | not measured |
