# A2's loop over mismatch seeds

We ran the stability testbench with only A2's 10 uA cases (`STABILITY_CASES=a2_10u`), sourcing and sinking at the three tap levels and 0 to 16 columns, once for each of 2 mismatch seeds at tt. The runs are in build/booster_seeds, made at commit 30fe398 on the extracted core with the schematic bias, trim DAC and switches. Every case is listed in doc/tables/booster_seeds.csv.

| corner | seeds | worst pm_deg | worst case |
|---|---|---|---|
| tt | 2 | 21.4 | seed 1, sink at VDD/2, 16 columns |

## Failing seeds

A seed fails when any of its cases has less than 50 degrees.

| corner | seed | cases under the limit | least pm_deg |
|---|---|---|---|
| tt | 1 | 17 of 36 | 21.4 |
| tt | 2 | 8 of 36 | 26.2 |
