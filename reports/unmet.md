# Figures not yet met

One row per target that the last committed measurement does not reach.  A row leaves
this list when its figure is met (`tests/test_unmet.py` fails while a met row stays;
`umpassadder.unmet.update_row` rewrites a measured value and drops a met row).
`make release` refuses to tag while the list holds a row.  `.ci/run` prints it at the end
of every run.  Targets and measured values are written `<op> <number> <unit>` /
`<number> <unit>` with the same unit.

| figure | target | measured | command | source |
|---|---|---|---|---|
| slice simulation wall time, csa4_hybrid at tt, 8 cores | <= 60 s | 191.8 s | `umpassadder sim csa4_hybrid --corners tt` (repeated by `make run`: README "Simulation speed") | issue 12 |
| CI wall time on a clean clone, 8 cores | <= 15 min | 20.5 min | `.ci/run` on a clean clone | issue 12 |
| umpa_inv_x1 area | <= 6.5 um^2 | 7.62 um^2 | `umpassadder density` (run by `make run`) | issue 10 |
| umpa_n2 area | <= 23 um^2 | 30.47 um^2 | `umpassadder density` (run by `make run`) | issue 10 |
| mean area per transistor, logic cells | <= 4.0 um^2/T | 4.12 um^2/T | `umpassadder density` (run by `make run`) | issue 10 |
| mirror4 slice area | <= 340 um^2 | 484.1 um^2 | `umpassadder build mirror4` (also `make run` build table) | issue 10 |
| csa4_hybrid slice area | <= 900 um^2 | 1350.0 um^2 | `umpassadder build csa4 --style hybrid` (also `make run` build table) | issue 10 |
