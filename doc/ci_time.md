# CI time

One whole `.ci/run` was timed on a fresh clone of commit 7bcdbc7, with an empty
HOME and every process pinned to two cores:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run

| figure | value |
|---|---|
| wall time | 3 min 27 s |
| CPU time, user + system | 326.3 s + 10.7 s = 5.6 core-minutes |
| budget | 100 core-minutes |

The steps, as `.ci/run` prints them:

| step | wall time |
|---|---|
| make views (three netlists, five benches, three layouts) | 8 s |
| make test (309 tests) | 19 s |
| signoff run signoff/phaser.toml | 180 s |

Sign-off dominates, and within it two parts: the spec check (78 s), which runs
the ac, thd, step and loop benches on the extracted cells at three corners,
and the three planted faults (102 s), each of which rebuilds the views in a
copy and runs its row's bench again. DRC, LVS and extraction of the two
conveyors and the allpass core take 19 s together. Nothing was installed in
this run, because the machine has every tool; an apt-get install would add
its download time.

`make study` (71 minutes on seven cores for its first two passes) and
`make characterise` (about 2 minutes) are not part of CI.
