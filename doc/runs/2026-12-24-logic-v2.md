# Watchdog return and lock after a slip

Two rules of `rtl/pll_ctrl.sv` were changed. A return of the reference after the fdiv watchdog
tripped now reloads the stored codes of the rate in use under hold, even where that rate is stale
or failed, and a search starts only on a write (`doc/failures/logic-watchdog-return-search.md`).
A slip in lock is now followed by ten clean windows (3.2 us) before lock returns
(`doc/failures/logic-slip-return-window.md`). Every figure below is from the loop model with the
register-level logic (Icarus Verilog 13, cocotb 2.1) or from the OpenROAD flow on the routed
block. Nothing here was simulated on transistors. Every run was confined to two cores with
`taskset -c 6,7`, beside other work on the machine.

| Change | Commit |
|---|---|
| watchdog return reloads the codes in use; a slip in the window that spans a stop marks no rate stale; cases `reference_returns_stale` and `reference_returns_after_slip` | adfff79 |
| ten clean windows after a slip in lock; case `slip_relock_settled` | e22bf99 |

## Logic bench

```
taskset -c 6,7 signoff sim signoff/pll.toml logic --corner tt --out build/signoff/logic-v2
```

On commit e22bf99: 36 cases, 0 failures, 0 unknown outputs after reset, 268 s (the first 49 s
beside the unit tests below).

| Case | What it showed |
|---|---|
| reference_returns_stale | At 800 MHz with the tt, ss_hot and ff_cold files in turn, a monitor trip in lock set drift and made every rate stale, then fref stopped for 2 us. After its return band, trim and n_sel never changed, no count was taken, hold was released once, and lock came 336 cycles (3.36 us) after the return, with the phase within 20 ps after 1.86, 2.41 and 1.53 us. lol and drift stayed set and every rate stayed stale. The next write of 800 MHz searched it and stored the model's code (band 13 trim 5, band 15 trim 4, band 10 trim 3), then locked. |
| reference_returns_after_slip | tt, 700 MHz: one slip in lock not yet aged out, then fref stopped for 2 us with the lock window set to end on the second rising edge after the return. lol was set, lock came 3.36 us after the return (phase within 20 ps after 1.75 us), and no rate was stale. |
| slip_relock_settled | ss_hot, 500 MHz: vctrl and the filter's integrating node raised 0.35 V as a window started. The loop model slipped one cycle, lock fell 33 cycles after the kick and came back 3.20 us later, 3.53 us after the kick, with the phase within 20 ps after 2.46 us. lol stayed low and no rate was stale. |
| relock_slips | as before: one slip in lock twice, each aged out, then two slips set lol and marked 500 MHz stale |

The lock flag after a write is unchanged. The slowest settling of the detector-input phase to
20 ps on the nominal codes over every rate change, from the cases `lock_settled_*` of the same run:

| Parameter file | Slowest settling after the write | Lock flag | Least margin |
|---|---|---|---|
| tt | 1.83 us | 3.29 us | 1.46 us |
| ss_hot | 2.39 us | 3.29 us | 0.90 us |
| ff_cold | 1.99 us | 3.29 us | 1.30 us |
| ss, 1.71 V, -40 C | 2.64 us | 3.29 us | 0.65 us |

Ten clean windows after a slip are 3.2 us from the end of the slipped window, 0.56 us beyond the
slowest of these.

The cases `reference_returns_stale` and `slip_relock_settled` were also run on the logic of
a3e2f56 (a temporary copy of the file, not committed), and both failed there. In
`reference_returns_stale` at tt the band changed and the states SEARCH to GAIN_SIDE were visited
after the return, and no lock came within 2,000 cycles. In `slip_relock_settled` lock came back 1.28 us after it fell, 1.61 us after the kick, while
the phase came within 20 ps after 2.25 us. On the new logic with only the stale marking put back as
in a3e2f56, `reference_returns_after_slip` found 700 MHz stale.

## Start-up table

The two commands of `make startup` were run directly, without its package installation step:

```
taskset -c 6,7 python3 tests/logic/startup.py --out build/startup --table build/startup/table.md --cases tests/cases/startup.toml
taskset -c 6,7 python3 pkg/generate.py tt
```

They ran on the working tree that became e22bf99, whose logic differed only in comments, and took
96 s. `tests/cases/startup.toml` and the package includes came out unchanged: every rate change
locked 328 cycles after its write at every corner, and the slowest settling to 20 ps on the stored
codes was 1.83, 2.39 and 1.99 us at tt, ss_hot and ff_cold.

## Unit tests

```
taskset -c 6,7 python3 -m pytest -q tests/test_logicbench.py tests/test_package.py tests/test_model_calibration.py tests/test_startup.py
```

On commit e22bf99: 41 passed in 49 s. `tests/test_package.py` runs the package model's example
testbench, which holds the changed logic, in both its cases.

## Flow

```
taskset -c 6,7 signoff sim signoff/pll.toml flow --corner tt --out build/signoff/flow-v2
```

On commit e22bf99, 972 s in all (12.6 min of flow), with `NUM_CORES` from `nproc`, which gave 2
under taskset.

| Figure | Value |
|---|---|
| setup slack, slow corner | 0.1872 ns |
| hold slack, fast corner | 0.0867 ns |
| routing and antenna violations | 0 and 0 |
| registers and outputs proven equal to synthesis | 304, none unproven |
| cells, cell area, die | 2,407, 20,276 um2, 221.7 x 221.7 um |

The CI run of 16a609d gave 0.2904 ns of setup and 0.1841 ns of hold slack on the logic before
these changes (`doc/runs/2026-12-24-ci-13.md`).
