# CI time

One whole `.ci/run` was timed on a fresh clone of commit 5882091, with an empty
HOME and every process pinned to two cores:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run

| figure | value |
|---|---|
| wall time | 2 min 38 s |
| CPU time, user + system | 245.8 s + 12.7 s = 4.3 core-minutes |
| budget | 100 core-minutes |

The steps, as `.ci/run` prints them:

| step | wall time |
|---|---|
| make views (three netlists, six benches, three layouts) | 5 s |
| make test (432 tests) | 15 s |
| signoff run signoff/phaser.toml | 138 s |
| hand mismatch budget against the mc samples | 0 s |

Sign-off dominates, and within it two parts: the spec check (70 s), which runs
the ac, thd, step and loop benches on the extracted cells at three corners
and the mc bench over 30 mismatch samples at tt, and the three planted
faults (66 s), each of which rebuilds the views in a copy and runs its row's
bench again. DRC, LVS and extraction of the two conveyors and the allpass
core take 11 s together. On all eight cores the same run took 1 min 21 s. Nothing was installed in
this run, because the machine has every tool; an apt-get install would add
its download time.

`make study` (71 minutes on seven cores for its first two passes),
`make characterise` (about 1 minute) and the mismatch study of
Allpass core under mismatch (about 12 minutes on eight cores for the core variants) are
not part of CI.
