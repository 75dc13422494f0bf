# Fourth whole CI run

Run: `.ci/run` in a fresh clone of commit "Tuning curves redrawn with the repaired bank", beside a
read-only copy of `../shared`, with an empty HOME and CI=true, on eight cores with nothing else
running. It took 39 minutes (pytest 123 passed, the spec rows 27 minutes, the three planted faults
12 minutes) and ended SIGNOFF OPEN with exit 0: every failed item stands in `signoff/pending`.

Every figure equals the one recorded for the third CI run (`doc/runs/2026-12-22-ci-3.md`) except
the relock times, which equal those of `doc/runs/2026-12-22-relock.md` (1.61, 1.87 and 1.33 us at
tt, ss_hot and ff_cold), because only the preset wait changed in between. The three faults were
caught again. The loop runs took 17.3 to 17.8 minutes each inside this run.
