# CI: what the test suite costs and why it is built as it is

(draft: the cost table is filled from measured runs)

## Wall time

CI wall time on a clean clone, 8 cores: **30.1 min**

(`.ci/run` on a clean clone at commit 3fac583, measured by the lead before the
restructuring below; reports/unmet.md carries the same figure, and
tests/test_unmet.py fails when the two differ.  The wall time after this restructuring
needs a quiet machine and is the lead's to measure.)
