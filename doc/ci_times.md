# CI stage times

The run is `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 559cca9,
with HOME an empty folder and the locked specification beside the clone,
pinned to two of the machine's eight cores. CPU is user plus system time of
the stage and its children, as bash's `time` printed it. The plan's budgets
are in core-minutes for two cores. The whole run took 229 s wall and 311 s of
CPU.

| stage | wall | CPU | budget |
|---|---|---|---|
| installs | 2 s | not measured | 3 min wall |
| build (36 cells and the spiral model, then the extraction route on the 4 spiral test cells) | 11.9 s | 18.6 s | 10 core-min with the own checks and pytest |
| own checks (`make rules`, 80 checks and the bench current check) | 1.8 s | 1.9 s | 10 core-min with build and pytest |
| pytest (1211 tests and five listed misses) | 135.7 s | 155.2 s | 10 core-min with build and the own checks |
| `signoff run signoff/cells.toml`, its two faults included | 74.7 s | 130.3 s | 10 core-min, and 30 core-min for faults |
| `signoff run signoff/lna24.toml` | 0.8 s | 0.9 s | 40 core-min |

The faults of `signoff/cells.toml` took 38 s of the cells stage, as its
report line printed; each fault's `make build` runs the extraction route as
well. The route's Magic runs share the cores, one cell to a core. The
packages were already installed on this machine, so the install stage above
only checked them. A separate `pip install -r requirements.txt` into an
empty virtual environment, with no pip cache, took 26 s wall in step 1, and
the requirements have not changed since.
