# CI stage times

The run is `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 46c6162,
with HOME an empty folder and the locked specification beside the clone,
pinned to two of the machine's eight cores. CPU is user plus system time of
the stage and its children, as bash's `time` printed it. The plan's budgets
are in core-minutes for two cores. The whole run took 81 s wall.

| stage | wall | CPU | budget |
|---|---|---|---|
| installs | 2 s | not measured | 3 min wall |
| build (32 cells and the spiral model) | 0.8 s | 0.9 s | 10 core-min with the own checks and pytest |
| own checks (`make rules`, 68 checks) | 0.9 s | 1.0 s | 10 core-min with build and pytest |
| pytest (673 tests and one listed miss) | 41.4 s | 51.2 s | 10 core-min with build and the own checks |
| `signoff run signoff/cells.toml`, its two faults included | 35.8 s | 58.4 s | 10 core-min, and 30 core-min for faults |
| `signoff run signoff/lna24.toml` | 0.5 s | 0.6 s | 40 core-min |

The faults of `signoff/cells.toml` took 14 s of the cells stage, as its
report line printed. The packages were already installed on this machine, so
the install stage above only checked them. A separate
`pip install -r requirements.txt` into an empty virtual environment, with no
pip cache, took 26 s wall on the same machine in step 1, and the requirements
have not changed since.
