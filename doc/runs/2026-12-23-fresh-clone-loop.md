# The README's first command on a fresh clone

`git clone` of main at 4afc453 into an empty folder, then `make loop CORNER=tt` there, alone on
one thread beside other work. The make target installed the Python packages, drew
`build/layout/pll_cp.gds` and `build/layout/pll_pfd.gds` with Magic, and ran the loop bench at tt
on them. It exited with 0 after 14.1 minutes (loop_run_minutes 13.71).

| Figure | Value |
|---|---|
| locked | 1 |
| static_phase_error_ps | 43.675 |
| ref_spur_dbc | -70.8 |
| power_mw | 3.6534 |
| model_error_pct | 16 |
| stored code run | band 13, trim 2 |
| loop_devices | 1036 |

The figures equal those of the CI run of 2bf4a3f. Before 4afc453 the same command stopped at once,
because only `make test` drew the layouts that the loop bench extracts.
