# CI time

One whole `.ci/run` was timed on a fresh clone of commit 6815617, with an empty
HOME and every process pinned to two cores:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run

| figure | value |
|---|---|
| wall time | 1 min 31 s |
| CPU time, user + system | 132.3 s + 4.6 s = 2.28 core-minutes |
| budget | 100 core-minutes |

The steps, as `.ci/run` prints them:

| step | wall time |
|---|---|
| make views (two netlists, two benches, two layouts) | 2 s |
| make test (157 tests) | 6 s |
| signoff run signoff/phaser.toml | 82 s |

Sign-off dominates, and within it two parts: the recovery bench on the
extracted cells at three corners (six transients per corner, spec check, 45 s)
and the planted fault, which rebuilds the views in a copy and runs the same
bench again (faults check, 36 s). DRC, LVS and extraction of both conveyors
take 12 s together. The tests now include small ngspice decks of ideal elements
(tests/checks.test), about 2 s. Nothing was installed in this run, because the
machine has every tool; an apt-get install would add its download time.

`make study` (71 minutes on seven cores for its 54 variants) and
`make characterise` (about 1 minute) are not part of CI.
