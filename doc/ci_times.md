# CI stage times

The run is `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 74a6c39,
with HOME an empty folder, pinned to two of the machine's eight cores. CPU is
user plus system time of the stage and its children, as bash's `time` printed
it. The plan's budgets are in core-minutes for two cores.

| stage | wall | CPU | budget |
|---|---|---|---|
| installs | 2 s | not measured | 3 min wall |
| build | 0.3 s | 0.3 s | 10 core-min with pytest |
| pytest (115 tests) | 8.7 s | 13.3 s | 10 core-min with build |
| `signoff run signoff/cells.toml` | 16.2 s | 30.7 s | 10 core-min |
| `signoff run signoff/lna24.toml` | 0.5 s | 0.6 s | 40 core-min |
| faults | none yet | | 30 core-min |

The packages were already installed on this machine, so the install stage
above only checked them. A separate `pip install -r requirements.txt` into an
empty virtual environment, with no pip cache, took 26 s wall on the same
machine.
