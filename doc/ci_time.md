# CI time

One whole `.ci/run` was timed on a fresh clone of commit c882eb6, with an empty
HOME and every process pinned to two cores:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run

| figure | value |
|---|---|
| wall time | 1 min 18 s |
| CPU time, user + system | 113.5 s + 3.4 s = 1.95 core-minutes |
| budget | 100 core-minutes |

The steps, as `.ci/run` prints them:

| step | wall time |
|---|---|
| make views (two netlists, two benches, two layouts) | 2 s |
| make test (81 tests) | 3 s |
| signoff run signoff/phaser.toml | 73 s |

Sign-off dominates, and within it two parts of about 36 s each: the recovery
bench on the extracted cells at three corners (six transients per corner, spec
check) and the planted fault, which rebuilds the views in a copy and runs the
same bench again (faults check). DRC, LVS and extraction of both conveyors take
7 s together. Nothing was installed in this run, because the machine has every
tool; an apt-get install would add its download time.

`make study` (about 10 minutes on seven cores) and `make characterise` (about
1 minute) are not part of CI.
