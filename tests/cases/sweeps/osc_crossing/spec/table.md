| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, slowest band at the bottom of the control window 0.3 to 0.7 of vdd (schematic) | at most 3 | 3.2146 | GHz | ss temp=-40.0 | 3.2146 | 3.2146 | missed on the schematic |
| highest frequency reached, fastest band at the top of the control window 0.3 to 0.7 of vdd (schematic) | at least 4.75 | 5.0213 | GHz | ss temp=-40.0 | 5.0213 | 5.0213 | met on the schematic |
| least overlap of adjacent bands over the control window: shared span over the narrower band's span (schematic) | at least 15 | 58.331 | % | ss temp=-40.0 | 58.331 | 58.331 | met on the schematic |
| runs that fail to start from either static state of the ring, start pulsed and released, seeds 1 to 5 (schematic) | at most 0 | 1 |  | ss temp=-40.0 | 1 | 1 | missed on the schematic |
| worst deviation of the local tuning slope from its mean over the region where lock can fall, 0.35 to 0.65 of vdd, each N's band (schematic) | at most 12 | 10.513 | % | ss temp=-40.0 | 10.513 | 10.513 | met on the schematic |
