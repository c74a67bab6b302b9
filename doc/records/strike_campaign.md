# Strike campaign in the model

| | |
|---|---|
| command | `make strike-campaign PARAMS_DIR=../ci-clone/build/signoff/revlo/spec/model` |
| date | 2026-12-25 12:13 UTC |
| run at | commit 9a19b20 with uncommitted changes |
| tables | `../ci-clone/build/signoff/revlo/spec/model`, not in git; the folder of a sign-off run, newest table 2026-12-25 11:59 UTC |
| corner ff | model parameters from the block runs at corner ff |
| corner fs | model parameters from the block runs at corner fs |
| corner sf | model parameters from the block runs at corner sf |
| corner ss | model parameters from the block runs at corner ss |
| corner tt | model parameters from the block runs at corner tt |

Each strike hits a cell drawn by a Galois LFSR (x^32 + x^22 + x^2 + x + 1, seed 0x1D872B41): its word, bit, node and stored bit, with the word's other bits and the strike's time in the low phase drawn too. The word is written first, then struck, and read once the table's recovery time for that node and state has passed. The seven other words are read after it. VDDM is 1.14 V, VDDL 1.8 V and the cycle 20 ns.

## Corner ff

10000 strikes, 80000 reads, 0 errors in words not struck, 0 strikes refused by the model, 0 errors flagged by the model.

| node | stored bit | strikes | errors |
|---|---|---|---|
| qb1 | 0 | 1258 | 0 |
| qb1 | 1 | 1248 | 0 |
| qb2 | 0 | 1283 | 0 |
| qb2 | 1 | 1265 | 0 |
| a | 0 | 1278 | 0 |
| a | 1 | 1290 | 0 |
| b | 0 | 1155 | 0 |
| b | 1 | 1223 | 0 |

## Corner fs

10000 strikes, 80000 reads, 0 errors in words not struck, 0 strikes refused by the model, 0 errors flagged by the model.

| node | stored bit | strikes | errors |
|---|---|---|---|
| qb1 | 0 | 1258 | 0 |
| qb1 | 1 | 1248 | 0 |
| qb2 | 0 | 1283 | 0 |
| qb2 | 1 | 1265 | 0 |
| a | 0 | 1278 | 0 |
| a | 1 | 1290 | 0 |
| b | 0 | 1155 | 0 |
| b | 1 | 1223 | 0 |

## Corner sf

10000 strikes, 80000 reads, 0 errors in words not struck, 0 strikes refused by the model, 0 errors flagged by the model.

| node | stored bit | strikes | errors |
|---|---|---|---|
| qb1 | 0 | 1258 | 0 |
| qb1 | 1 | 1248 | 0 |
| qb2 | 0 | 1283 | 0 |
| qb2 | 1 | 1265 | 0 |
| a | 0 | 1278 | 0 |
| a | 1 | 1290 | 0 |
| b | 0 | 1155 | 0 |
| b | 1 | 1223 | 0 |

## Corner ss

10000 strikes, 80000 reads, 0 errors in words not struck, 0 strikes refused by the model, 0 errors flagged by the model.

| node | stored bit | strikes | errors |
|---|---|---|---|
| qb1 | 0 | 1258 | 0 |
| qb1 | 1 | 1248 | 0 |
| qb2 | 0 | 1283 | 0 |
| qb2 | 1 | 1265 | 0 |
| a | 0 | 1278 | 0 |
| a | 1 | 1290 | 0 |
| b | 0 | 1155 | 0 |
| b | 1 | 1223 | 0 |

## Corner tt

10000 strikes, 80000 reads, 0 errors in words not struck, 0 strikes refused by the model, 0 errors flagged by the model.

| node | stored bit | strikes | errors |
|---|---|---|---|
| qb1 | 0 | 1258 | 0 |
| qb1 | 1 | 1248 | 0 |
| qb2 | 0 | 1283 | 0 |
| qb2 | 1 | 1265 | 0 |
| a | 0 | 1278 | 0 |
| a | 1 | 1290 | 0 |
| b | 0 | 1155 | 0 |
| b | 1 | 1223 | 0 |

## Failures

None.
