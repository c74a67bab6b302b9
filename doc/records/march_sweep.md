# March C- sweep in the model

| | |
|---|---|
| command | `make march-sweep PARAMS_DIR=tests/cases/model` |
| date | 2026-12-25 04:38 UTC |
| run at | commit 168cf6d |
| tables | `tests/cases/model`, commit 2b78852 |
| corner test | Test table for the model's own benches, in round values: not a measured corner |

Each point runs the self-test once in model/revlo_model.sv, VREF at VDDM - 0.15 V, 20 ns cycle. A point outside a table's supplies is reported as outside.

## Corner test

| VDDM (V) | 1.62 | 1.68 | 1.74 | 1.80 | 1.86 | 1.92 | 1.98 |
|---|---|---|---|---|---|---|---|
| 1.08 | pass | pass | pass | pass | pass | pass | pass |
| 1.11 | pass | pass | pass | pass | pass | pass | pass |
| 1.14 | pass | pass | pass | pass | pass | pass | pass |
| 1.17 | pass | pass | pass | pass | pass | pass | pass |
| 1.20 | pass | pass | pass | pass | pass | pass | pass |
| 1.23 | pass | pass | pass | pass | pass | pass | pass |
| 1.26 | pass | pass | pass | pass | pass | pass | pass |
| 1.29 | pass | pass | pass | pass | pass | pass | pass |
| 1.32 | pass | pass | pass | pass | pass | pass | pass |
| 1.35 | pass | pass | pass | pass | pass | pass | pass |
| 1.38 | pass | pass | pass | pass | pass | pass | pass |
| 1.41 | pass | pass | pass | pass | pass | pass | pass |
| 1.44 | pass | pass | pass | pass | pass | pass | pass |
| 1.47 | pass | pass | pass | pass | pass | pass | pass |
| 1.50 | pass | pass | pass | pass | pass | pass | pass |
| 1.53 | pass | pass | pass | pass | pass | pass | pass |
| 1.56 | pass | pass | pass | pass | pass | pass | pass |
| 1.59 | pass | pass | pass | pass | pass | pass | pass |
| 1.62 | pass | pass | pass | pass | pass | pass | pass |
| 1.65 | pass | pass | pass | pass | pass | pass | pass |
| 1.68 | pass | pass | pass | pass | pass | pass | pass |
| 1.71 | pass | pass | pass | pass | pass | pass | pass |
| 1.74 | pass | pass | pass | pass | pass | pass | pass |
| 1.77 | pass | pass | pass | pass | pass | pass | pass |
| 1.80 | pass | pass | pass | pass | pass | pass | pass |
| 1.83 | pass | pass | pass | pass | pass | pass | pass |
| 1.86 | pass | pass | pass | pass | pass | pass | pass |
| 1.89 | pass | pass | pass | pass | pass | pass | pass |

## Failures

None.
