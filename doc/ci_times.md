# CI stage times

The run is `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 8935c35,
with HOME an empty folder and the locked specification beside the clone,
pinned to two of the machine's eight cores. CPU is user plus system time of
the stage and its children, as bash's `time` printed it. The plan's budgets
are in core-minutes for two cores. The whole run took 62 s wall.

| stage | wall | CPU | budget |
|---|---|---|---|
| installs | 1 s | not measured | 3 min wall |
| build (28 cells) | 0.6 s | 0.8 s | 10 core-min with the own checks and pytest |
| own checks (`make rules`) | 0.8 s | 0.9 s | 10 core-min with build and pytest |
| pytest (569 tests and one listed miss) | 22.4 s | 32.6 s | 10 core-min with build and the own checks |
| `signoff run signoff/cells.toml`, its two faults included | 35.6 s | 58.2 s | 10 core-min, and 30 core-min for faults |
| `signoff run signoff/lna24.toml` | 0.5 s | 0.6 s | 40 core-min |

The faults of `signoff/cells.toml` took 13 s of the cells stage, as its
report line printed. The packages were already installed on this machine, so
the install stage above only checked them. A separate
`pip install -r requirements.txt` into an empty virtual environment, with no
pip cache, took 26 s wall on the same machine in step 1, and the requirements
have not changed since.
