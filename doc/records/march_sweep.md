# March C- sweep in the model

| | |
|---|---|
| command | `make march-sweep PARAMS_DIR=../ci-clone/build/signoff/revlo/spec/model` |
| date | 2026-12-25 12:13 UTC |
| run at | commit 9a19b20 with uncommitted changes |
| tables | `../ci-clone/build/signoff/revlo/spec/model`, not in git; the folder of a sign-off run, newest table 2026-12-25 11:59 UTC |
| corner ff | model parameters from the block runs at corner ff |
| corner fs | model parameters from the block runs at corner fs |
| corner sf | model parameters from the block runs at corner sf |
| corner ss | model parameters from the block runs at corner ss |
| corner tt | model parameters from the block runs at corner tt |

Each point runs the self-test once in model/revlo_model.sv, VREF at VDDM - 0.15 V, 20 ns cycle. A point outside a table's supplies is reported as outside.

## Corner ff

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

## Corner fs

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

## Corner sf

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

## Corner ss

| VDDM (V) | 1.62 | 1.68 | 1.74 | 1.80 | 1.86 | 1.92 | 1.98 |
|---|---|---|---|---|---|---|---|
| 1.08 | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 |
| 1.11 | pass | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 | FAIL, FA 0 |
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

## Corner tt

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

In the order they fell:

| corner | VDDM (V) | VDDL (V) | result |
|---|---|---|---|
| ss | 1.08 | 1.62 | FAIL, FA 0 |
| ss | 1.08 | 1.68 | FAIL, FA 0 |
| ss | 1.08 | 1.74 | FAIL, FA 0 |
| ss | 1.08 | 1.80 | FAIL, FA 0 |
| ss | 1.08 | 1.86 | FAIL, FA 0 |
| ss | 1.08 | 1.92 | FAIL, FA 0 |
| ss | 1.08 | 1.98 | FAIL, FA 0 |
| ss | 1.11 | 1.68 | FAIL, FA 0 |
| ss | 1.11 | 1.74 | FAIL, FA 0 |
| ss | 1.11 | 1.80 | FAIL, FA 0 |
| ss | 1.11 | 1.86 | FAIL, FA 0 |
| ss | 1.11 | 1.92 | FAIL, FA 0 |
| ss | 1.11 | 1.98 | FAIL, FA 0 |
