# A2's loop over mismatch seeds

We ran the stability testbench with only A2's 10 uA cases (`STABILITY_CASES=a2_10u`), sourcing and sinking at the three tap levels and 0 to 16 columns, once for each of 30 mismatch seeds at tt and ss_3v6_m40. The runs are in build/booster_seeds, made at commit a366a22 on the extracted core with the schematic bias, trim DAC and switches. Every case is listed in doc/tables/booster_seeds.csv.

| corner | seeds | worst pm_deg | worst case |
|---|---|---|---|
| tt | 30 | 33.9 | seed 25, source at VDD/2, 16 columns |
| ss_3v6_m40 | 30 | 9.3 | seed 25, source at VDD/2, 16 columns |

## Failing seeds

A seed fails when any of its cases has less than 50 degrees.

| corner | seed | cases under the limit | least pm_deg |
|---|---|---|---|
| ss_3v6_m40 | 1 | 2 of 36 | 45.3 |
| ss_3v6_m40 | 4 | 1 of 36 | 47.6 |
| ss_3v6_m40 | 7 | 2 of 36 | 46.3 |
| ss_3v6_m40 | 8 | 1 of 36 | 49.4 |
| ss_3v6_m40 | 9 | 1 of 36 | 45.2 |
| ss_3v6_m40 | 10 | 1 of 36 | 46.0 |
| ss_3v6_m40 | 11 | 8 of 36 | 33.1 |
| ss_3v6_m40 | 12 | 5 of 36 | 39.1 |
| ss_3v6_m40 | 13 | 3 of 36 | 43.7 |
| ss_3v6_m40 | 15 | 7 of 36 | 33.3 |
| ss_3v6_m40 | 16 | 3 of 36 | 43.7 |
| ss_3v6_m40 | 17 | 13 of 36 | 21.7 |
| ss_3v6_m40 | 18 | 10 of 36 | 37.6 |
| ss_3v6_m40 | 19 | 11 of 36 | 22.8 |
| ss_3v6_m40 | 21 | 9 of 36 | 34.7 |
| ss_3v6_m40 | 22 | 4 of 36 | 38.6 |
| ss_3v6_m40 | 23 | 2 of 36 | 42.0 |
| ss_3v6_m40 | 24 | 12 of 36 | 29.1 |
| ss_3v6_m40 | 25 | 12 of 36 | 9.3 |
| ss_3v6_m40 | 26 | 8 of 36 | 37.8 |
| ss_3v6_m40 | 27 | 3 of 36 | 41.1 |
| ss_3v6_m40 | 28 | 3 of 36 | 44.0 |
| ss_3v6_m40 | 29 | 5 of 36 | 28.5 |
| ss_3v6_m40 | 30 | 6 of 36 | 33.3 |
| tt | 17 | 2 of 36 | 38.9 |
| tt | 19 | 1 of 36 | 46.2 |
| tt | 24 | 1 of 36 | 47.3 |
| tt | 25 | 6 of 36 | 33.9 |
| tt | 29 | 1 of 36 | 48.1 |
