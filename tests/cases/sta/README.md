# Broken sta reports

Both files are cut from one output of the run script that `sta::write` makes
for the hd buf_4 at tt_025C_1v80 with one grid point (60 ps input transition,
7 fF at ld0) and a lumped load, as OpenSTA 3.1.0 printed it.

| File | Change to the output |
|---|---|
| `garbled.txt` | the arrival at drv/X in the first report reads `1,072e-10` (line 34) |
| `truncated.txt` | the output ends after line 120, inside the third report |

`tests/sta.rs` parses both against the same setup, and both must fail with
the line of the marker whose report is broken.
