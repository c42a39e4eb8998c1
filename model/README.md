# Split model

The model predicts the bitline split at sense enable for every trim code and mismatch draw, and whether each read of a word and its complement passes. Its parameters come from block runs at each corner (the `model` bench) and are kept in `model/parameters/CORNER.toml`, one file a corner, written by `model/record.py`. The equations and the origin of each parameter are in the model note.

## Use

Run from the project root with `model` importable (the repository root on `sys.path`).

```python
import model

parameters = model.load_parameters("model/parameters/ss_1p08V_m40C.toml")
parts = model.draw_parts(parameters, 1000, seed=1)
reads = model.passes(parameters, parts, word=0xFFFF)
part_pass = model.part_passes(reads)
fused = model.pick(model.first_pass(part_pass))
```

| name | returns |
|---|---|
| `model.CODES`, `model.COLUMNS` | 8 trim codes, 16 columns |
| `load_parameters(path)` | a `Parameters`; raises `ParameterError` on a missing, garbled or out-of-range file |
| `Parameters(...)` | the fields of the table below, checked on construction |
| `split_mv(parameters, code, current_ua, value=None)` | split at SAE in mV on the falling side, as an array broadcast over `code` and `current_ua`; `value` is 0 (read on BL) or 1 (read on BLB) and defaults to `parameters.slow_value` |
| `draw_parts(parameters, count, seed=1)` | `Parts` with `currents_ua` of shape (count, 16, 2), the read current of each column's cell for value 0 and 1, and `offsets_mv` of shape (count, 16), each amplifier's flip point (BL less BLB) |
| `passes(parameters, parts, word=0xFFFF)` | bool array (count, 8, 2, 16): part, code, read (0 the word, 1 its complement), column |
| `part_passes(reads)` | bool array (count, 8): every column and both reads pass |
| `first_pass(part_pass)` | int array (count,): first passing code, -1 where none passes |
| `pick(first)` | int array: first pass plus one, -1 for a part with no pass or a first pass at code 7 (flagged) |
| `nominal_code(parameters, count=1000, seed=1, word=0xFFFF)` | (first pass, picked code) of the median part of a fixed-seed population, (-1, -1) if it never passes |

Every read is of a freshly written value, as in the access bench, so the model keeps no state between reads. The same seed always gives the same parts.

## Parameters

| field | unit | meaning |
|---|---|---|
| `corner` | | corner name of the run |
| `vdd_v` | V | supply |
| `sae_ps` | ps | SAE at half VDD for codes 0 to 7, from the row pulse start (RDP at half VDD) |
| `start_ps` | ps | start of the slow bitline's fall, same origin |
| `ramp_ps` | ps | time over which the read current rises from 0 to its settled value after the start |
| `read_current_ua` | uA | settled read current of the slow side, nominal |
| `read_sigma_ua` | uA | its mismatch sigma |
| `bitline_ff` | fF | effective capacitance of the falling bitline with its partner floating |
| `imbalance_mv` | mV | BL less BLB after the precharge is released, before any cell pulls |
| `slow_value` | | 0 if the read of a 0 (on BL) is the slower, 1 if the read of a 1 (on BLB) is |
| `sense_sigma_mv` | mV | sense amplifier offset sigma |

A file may also hold a `[run]` table that names the run it came from. Any other key fails.

## Making the parameters

```sh
signoff sim signoff/sram16x16.toml model --corner ss_1p08V_m40C -j 1 --out build/int/model/ss_1p08V_m40C
python3 model/record.py build/int/model/ss_1p08V_m40C
python3 model/plot.py
```

`model/plot.py` reads the five run folders under `build/int/model/` (or under the folder given with `--runs`) and draws `doc/model_split.png`. It needs matplotlib.
