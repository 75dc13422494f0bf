# Start-up timing from the model with the register-level logic

The figures below come from the loop model with the calibration logic at register level:
`rtl/pll_ctrl.sv` runs in Icarus Verilog 13 under cocotb 2.1 and is closed around the loop model by
the logic bench's harness (`tests/logic/harness.py`), one reference period at a time. The model's
parameters are the committed parameter files of the three corners, made by the blocks bench. No
noise is modelled. They were made on commit "Start-up timing from pll_ctrl closed around the loop
model: cold start, calibration of each rate and every rate change at the three corners" by

```
python3 tests/logic/startup.py --out build/package/startup --table build/package/startup.md --cases tests/cases/startup.toml
```

which took 51 s on one core for the three corners and also writes `tests/cases/startup.toml`, the
figures that the package testbench checks.

## Cold start and calibration

Times are in us and, in parentheses, in reference cycles (rising fref edges). The reset is released
half a period after an edge at the reset rate of 800 MHz, and cold start ends at the edge that
asserts lock. A rate's calibration runs from the edge that enters its band search to the edge that
enters the next rate's search, or hold after the last rate. The spans differ by one cycle where the
trim division takes one step less.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold start, reset release to lock at 800 MHz | 73.18 us (7318) | 73.47 us (7347) | 73.50 us (7350) |
| bias settling | 2.02 us (202) | 2.02 us (202) | 2.02 us (202) |
| calibration of 500 MHz | 17.29 us (1729) | 17.28 us (1728) | 17.29 us (1729) |
| calibration of 600 MHz | 17.29 us (1729) | 17.28 us (1728) | 17.29 us (1729) |
| calibration of 700 MHz | 17.29 us (1729) | 17.28 us (1728) | 17.29 us (1729) |
| calibration of 800 MHz | 17.29 us (1729) | 17.29 us (1729) | 17.29 us (1729) |
| calibration, reset release to the load of the reset rate | 71.18 us (7118) | 71.15 us (7115) | 71.18 us (7118) |
| codes (band, trim) at 500 / 600 / 700 / 800 MHz | 7, 3 / 9, 3 / 11, 3 / 13, 3 | 11, 2 / 13, 2 / 14, 2 / 15, 3 | 0, 3 / 4, 3 / 7, 3 / 9, 3 |

## Rate changes

Every ordered pair of rates was run once at each corner, in one sequence from lock at 800 MHz
(800, 500, 600, 700, 800, 600, 500, 700, 600, 800, 700, 500, 800 MHz) with 500 cycles in lock before
each write. A change is timed from the fref edge that samples cfg_we. The lock flag column ends at
the edge that asserts lock. The 20 ps column ends at the fref edge after the last detector offset
that lies more than 20 ps from its final value (the mean of the 20 offsets before the next write),
the settling that the relock row of the model measures.

| Rate change | tt lock flag | tt within 20 ps | ss_hot lock flag | ss_hot within 20 ps | ff_cold lock flag | ff_cold within 20 ps |
|---|---|---|---|---|---|---|
| 500 to 600 MHz | 2.00 us (200) | 2.27 us | 2.32 us (232) | 2.13 us | 2.00 us (200) | 1.42 us |
| 500 to 700 MHz | 2.32 us (232) | 2.26 us | 2.00 us (200) | 2.24 us | 2.32 us (232) | 1.50 us |
| 500 to 800 MHz | 2.32 us (232) | 1.69 us | 2.32 us (232) | 2.54 us | 2.32 us (232) | 1.49 us |
| 600 to 500 MHz | 2.32 us (232) | 1.86 us | 2.00 us (200) | 2.39 us | 2.32 us (232) | 1.84 us |
| 600 to 700 MHz | 2.00 us (200) | 2.15 us | 2.32 us (232) | 2.30 us | 2.32 us (232) | 1.50 us |
| 600 to 800 MHz | 2.32 us (232) | 1.91 us | 2.32 us (232) | 2.47 us | 2.00 us (200) | 1.48 us |
| 700 to 500 MHz | 2.00 us (200) | 1.70 us | 2.32 us (232) | 2.44 us | 2.00 us (200) | 1.76 us |
| 700 to 600 MHz | 2.32 us (232) | 2.28 us | 2.00 us (200) | 2.00 us | 2.32 us (232) | 1.85 us |
| 700 to 800 MHz | 2.32 us (232) | 1.80 us | 2.32 us (232) | 2.52 us | 2.00 us (200) | 1.47 us |
| 800 to 500 MHz | 2.32 us (232) | 1.92 us | 2.00 us (200) | 2.37 us | 2.00 us (200) | 1.46 us |
| 800 to 600 MHz | 2.32 us (232) | 2.32 us | 2.00 us (200) | 1.43 us | 2.32 us (232) | 1.82 us |
| 800 to 700 MHz | 2.00 us (200) | 2.20 us | 2.32 us (232) | 2.31 us | 2.00 us (200) | 1.45 us |

At tt the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 2.32 us (800 to 600 MHz).

At ss_hot the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 2.54 us (500 to 800 MHz).

At ff_cold the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 1.85 us (700 to 600 MHz).

The lock flag needs the reload, the 70-cycle preset and four clean 32-cycle windows, so it
follows a write after 200 cycles, or 232 when the first window after release still counts a slip.
The settling from 500 to 800 MHz (1.69, 2.54 and 1.49 us) equals the model's relock row at each
corner. Every stored code is the one that the model's own search gives, except band 9 for 600 MHz at
tt, where the model's search keeps band 10 and gives band 9 when one window counts one edge more. The
harness hands each fdiv edge to the logic one reference period after the model makes it, which
shifts no count.

## Package model against the table

The behavioural model of the package (`pkg/hebe_strobe.sv` with `pll_ctrl` inside) ran the example
testbench in Icarus Verilog 13, on commit "Behavioural model of the whole IP for integrators around
pll_ctrl, with its tt include generated from the parameter file, an example testbench checked
against the start-up table, and the start-up run record", by

```
iverilog -g2012 -Wall -Wno-timescale -I pkg -I rtl -o tb.vvp pkg/hebe_strobe.sv pkg/tb_hebe_strobe.sv
vvp -n tb.vvp
vvp -n tb.vvp +hebe_strobe_band_scale=0.65 +expect_cal_fail=8
```

At ss_hot and ff_cold the two includes were made by `pkg/generate.py CORNER --out build/package/corners`
and given to the same testbench by `-DHEBE_STROBE_PARAMS` and `-DHEBE_STROBE_TABLE`. Cycles are
counted as above, and the testbench reads the calibration spans inside `pll_ctrl`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold start, package against table | 7318 / 7318 | 7346 / 7347 | 7318 / 7350 |
| calibration, package against table | 7118 / 7118 | 7114 / 7115 | 7118 / 7118 |
| calibration of 800 MHz, package against table | 1729 / 1729 | 1728 / 1729 | 1729 / 1729 |
| 800 to 500, 500 to 600, 600 to 700, 700 to 800 MHz to lock | 232, 200, 200, 232 | 200, 232, 232, 232 | 200, 200, 232, 200 |
| the same in the table | 232, 200, 200, 232 | 200, 232, 232, 232 | 200, 200, 232, 200 |
| worst phase spacing error | 0.015 ps | 0.015 ps | 0.010 ps |
| verdict | PASS | FAIL | PASS |

At ss_hot the 800 MHz trim came out 2 where the table holds 3, so the testbench failed on the codes
in use at 800 MHz, and the calibration ran one cycle shorter for the smaller quotient. The model's
own search gives trim 3 and gives 2 when one of its counts reads one edge differently, so the
difference lies in the phase of the windows against the fdiv edges, which the harness hands to the
logic one period late and the package model does not. The ff_cold cold start locked
one window earlier than the table. Every other code and time matched. With the band scale of
0.65 at tt the testbench saw cal_fail set and no lock at 800 MHz for 2,000 cycles, and lock after
232, 200 and 264 cycles at 500, 600 and 700 MHz in bands 12, 14 and 15. The normal run took 13 s
for 88 us and the unreachable run 18 s for 124 us. A run with the scale of 0.65 and no expected
failure ended in FAIL with exit code 1.

## After the band choice at vc_ml

The tables above were made with the earlier band choice, which kept the nearer of the searched code and the code above by their vc_mid counts. The logic now counts the code above at vc_ml instead and keeps it when it reaches the target there, which saves one 64-cycle window and its preset for each rate. `make startup` on the commit that made this change gave the tables below (loop model with the register-level logic, 50 s for the three corners).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold start, reset release to lock at 800 MHz | 67.81 us (6781) | 68.10 us (6810) | 67.82 us (6782) |
| bias settling | 2.02 us (202) | 2.02 us (202) | 2.02 us (202) |
| calibration of 500 MHz | 15.94 us (1594) | 15.94 us (1594) | 15.95 us (1595) |
| calibration of 600 MHz | 15.95 us (1595) | 15.94 us (1594) | 15.95 us (1595) |
| calibration of 700 MHz | 15.95 us (1595) | 15.94 us (1594) | 15.95 us (1595) |
| calibration of 800 MHz | 15.95 us (1595) | 15.94 us (1594) | 15.95 us (1595) |
| calibration, reset release to the load of the reset rate | 65.81 us (6581) | 65.78 us (6578) | 65.82 us (6582) |
| codes (band, trim) at 500 / 600 / 700 / 800 MHz | 7, 2 / 10, 3 / 11, 3 / 13, 3 | 11, 2 / 13, 2 / 14, 2 / 15, 2 | 1, 3 / 5, 3 / 7, 3 / 9, 3 |

| Rate change | tt lock flag | tt within 20 ps | ss_hot lock flag | ss_hot within 20 ps | ff_cold lock flag | ff_cold within 20 ps |
|---|---|---|---|---|---|---|
| 500 to 600 MHz | 2.32 us (232) | 1.33 us | 2.32 us (232) | 2.13 us | 2.00 us (200) | 1.34 us |
| 500 to 700 MHz | 2.32 us (232) | 2.26 us | 2.00 us (200) | 2.24 us | 2.00 us (200) | 1.49 us |
| 500 to 800 MHz | 2.32 us (232) | 1.69 us | 2.32 us (232) | 2.44 us | 2.00 us (200) | 1.47 us |
| 600 to 500 MHz | 2.00 us (200) | 1.49 us | 2.00 us (200) | 2.39 us | 2.00 us (200) | 1.32 us |
| 600 to 700 MHz | 2.32 us (232) | 2.22 us | 2.32 us (232) | 2.30 us | 2.00 us (200) | 1.45 us |
| 600 to 800 MHz | 2.00 us (200) | 1.57 us | 2.32 us (232) | 2.39 us | 2.00 us (200) | 1.44 us |
| 700 to 500 MHz | 2.00 us (200) | 1.75 us | 2.32 us (232) | 2.44 us | 2.00 us (200) | 1.27 us |
| 700 to 600 MHz | 2.32 us (232) | 1.01 us | 2.00 us (200) | 2.00 us | 2.00 us (200) | 1.41 us |
| 700 to 800 MHz | 2.32 us (232) | 1.80 us | 2.32 us (232) | 2.43 us | 2.00 us (200) | 1.47 us |
| 800 to 500 MHz | 2.32 us (232) | 1.89 us | 2.00 us (200) | 2.37 us | 2.00 us (200) | 1.40 us |
| 800 to 600 MHz | 2.00 us (200) | 1.95 us | 2.00 us (200) | 1.43 us | 2.00 us (200) | 1.47 us |
| 800 to 700 MHz | 2.00 us (200) | 2.20 us | 2.32 us (232) | 2.31 us | 2.00 us (200) | 1.45 us |

At tt the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 2.26 us (500 to 700 MHz).

At ss_hot the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 2.44 us (700 to 500 MHz).

At ff_cold the lock flag followed a write after 2.00 to 2.00 us (200 to 200), and the slowest settling to 20 ps was 1.49 us (500 to 700 MHz).

The package model at tt, in the example testbench of the same commit, took 6813 cycles from reset to lock (table 6781, inside the 34-cycle tolerance), 6581 cycles of calibration (table 6581), 1594 to 1595 cycles for each rate, and 232 cycles from each write to lock (table 232). It locked 500 MHz with band 7 trim 3 (table 7, 2) and 600 MHz with band 10 trim 2 (table 10, 3): a 256-cycle gain window reads one edge more or less with the phase at its start, so the testbench now holds the trim within one code of the table and the band exactly. Its verdict was PASS. The other corners were not rerun in the package model.

## After the gain count beside the lock point

`make startup` at commit 92d0624 (model with the register-level logic, Icarus), after the gain count moved to
the side of vc_mid where the chosen band locks, over 512 cycles. The two longer gain windows add
about 512 cycles to each rate.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold start, reset release to lock at 800 MHz | 88.27 us (8827) | 88.62 us (8862) | 88.28 us (8828) |
| bias settling | 2.02 us (202) | 2.02 us (202) | 2.02 us (202) |
| calibration of 500 MHz | 21.06 us (2106) | 21.07 us (2107) | 21.06 us (2106) |
| calibration of 600 MHz | 21.06 us (2106) | 21.07 us (2107) | 21.06 us (2106) |
| calibration of 700 MHz | 21.07 us (2107) | 21.07 us (2107) | 21.06 us (2106) |
| calibration of 800 MHz | 21.06 us (2106) | 21.07 us (2107) | 21.08 us (2108) |
| calibration, reset release to the load of the reset rate | 86.27 us (8627) | 86.30 us (8630) | 86.28 us (8628) |
| codes (band, trim) at 500 / 600 / 700 / 800 MHz | 7, 2 / 10, 2 / 11, 3 / 13, 2 | 11, 3 / 13, 3 / 14, 3 / 15, 3 | 1, 2 / 5, 2 / 7, 2 / 9, 4 |

| Rate change | tt lock flag | tt within 20 ps | ss_hot lock flag | ss_hot within 20 ps | ff_cold lock flag | ff_cold within 20 ps |
|---|---|---|---|---|---|---|
| 500 to 600 MHz | 2.32 us (232) | 1.60 us | 2.32 us (232) | 2.07 us | 2.00 us (200) | 1.78 us |
| 500 to 700 MHz | 2.32 us (232) | 2.26 us | 2.00 us (200) | 2.42 us | 2.00 us (200) | 1.92 us |
| 500 to 800 MHz | 2.32 us (232) | 1.78 us | 2.32 us (232) | 2.54 us | 2.00 us (200) | 1.46 us |
| 600 to 500 MHz | 2.00 us (200) | 1.49 us | 2.00 us (200) | 2.41 us | 2.00 us (200) | 1.77 us |
| 600 to 700 MHz | 2.32 us (232) | 2.22 us | 2.32 us (232) | 2.52 us | 2.00 us (200) | 1.55 us |
| 600 to 800 MHz | 2.00 us (200) | 1.50 us | 2.32 us (232) | 2.47 us | 2.00 us (200) | 1.38 us |
| 700 to 500 MHz | 2.00 us (200) | 1.75 us | 2.32 us (232) | 2.47 us | 2.00 us (200) | 1.76 us |
| 700 to 600 MHz | 2.32 us (232) | 1.69 us | 2.00 us (200) | 1.91 us | 2.00 us (200) | 1.82 us |
| 700 to 800 MHz | 2.32 us (232) | 1.85 us | 2.32 us (232) | 2.52 us | 2.00 us (200) | 1.44 us |
| 800 to 500 MHz | 2.32 us (232) | 1.89 us | 2.00 us (200) | 2.39 us | 2.00 us (200) | 1.81 us |
| 800 to 600 MHz | 2.00 us (200) | 1.88 us | 2.00 us (200) | 1.18 us | 2.00 us (200) | 1.85 us |
| 800 to 700 MHz | 2.00 us (200) | 2.20 us | 2.32 us (232) | 2.52 us | 2.00 us (200) | 1.55 us |

At tt the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 2.26 us (500 to 700 MHz).

At ss_hot the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 2.54 us (500 to 800 MHz).

At ff_cold the lock flag followed a write after 2.00 to 2.00 us (200 to 200), and the slowest settling to 20 ps was 1.92 us (500 to 700 MHz).

The package model at tt, in the example testbench of commit db0d6dc, took 8627 cycles of
calibration (table 8627) and 2106 to 2107 cycles for each rate, and stored 700 MHz in band 12 trim 2,
another code the logic can store there (the table holds band 11 trim 3).

## After K0 = 66

`make startup` at commit 79ccc4e (model with the register-level logic, Icarus), with K0 = 66 and the
parameter files made again by the blocks bench at each corner, which now carry the pump's charge
delay and the measured preset gates. The package include was written again from the tt file. The
lock flag still follows a write after 200 to 232 cycles, while the phase settles within 20 ps after
up to 2.42 us at ss_hot, so the flag can still come before the phase has settled.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold start, reset release to lock at 800 MHz | 88.58 us (8858) | 88.26 us (8826) | 88.30 us (8830) |
| bias settling | 2.02 us (202) | 2.02 us (202) | 2.02 us (202) |
| calibration of 500 MHz | 21.06 us (2106) | 21.06 us (2106) | 21.06 us (2106) |
| calibration of 600 MHz | 21.06 us (2106) | 21.06 us (2106) | 21.08 us (2108) |
| calibration of 700 MHz | 21.06 us (2106) | 21.06 us (2106) | 21.07 us (2107) |
| calibration of 800 MHz | 21.06 us (2106) | 21.06 us (2106) | 21.07 us (2107) |
| calibration, reset release to the load of the reset rate | 86.26 us (8626) | 86.26 us (8626) | 86.30 us (8630) |
| codes (band, trim) at 500 / 600 / 700 / 800 MHz | 7, 2 / 10, 2 / 12, 2 / 13, 2 | 11, 2 / 13, 2 / 14, 2 / 15, 2 | 1, 2 / 4, 4 / 7, 3 / 9, 3 |

| Rate change | tt lock flag | tt within 20 ps | ss_hot lock flag | ss_hot within 20 ps | ff_cold lock flag | ff_cold within 20 ps |
|---|---|---|---|---|---|---|
| 500 to 600 MHz | 2.32 us (232) | 1.54 us | 2.00 us (200) | 2.08 us | 2.32 us (232) | 1.49 us |
| 500 to 700 MHz | 2.00 us (200) | 1.93 us | 2.00 us (200) | 2.21 us | 2.00 us (200) | 1.47 us |
| 500 to 800 MHz | 2.32 us (232) | 1.77 us | 2.32 us (232) | 2.42 us | 2.00 us (200) | 1.46 us |
| 600 to 500 MHz | 2.00 us (200) | 1.45 us | 2.00 us (200) | 2.38 us | 2.32 us (232) | 1.68 us |
| 600 to 700 MHz | 2.32 us (232) | 1.64 us | 2.32 us (232) | 2.27 us | 2.32 us (232) | 1.48 us |
| 600 to 800 MHz | 2.00 us (200) | 1.47 us | 2.32 us (232) | 2.38 us | 2.00 us (200) | 1.46 us |
| 700 to 500 MHz | 2.32 us (232) | 1.87 us | 2.32 us (232) | 2.40 us | 2.00 us (200) | 1.74 us |
| 700 to 600 MHz | 2.00 us (200) | 1.92 us | 2.00 us (200) | 1.87 us | 2.32 us (232) | 1.48 us |
| 700 to 800 MHz | 2.00 us (200) | 1.79 us | 2.32 us (232) | 2.40 us | 2.00 us (200) | 1.45 us |
| 800 to 500 MHz | 2.32 us (232) | 1.89 us | 2.00 us (200) | 2.34 us | 2.00 us (200) | 1.79 us |
| 800 to 600 MHz | 2.00 us (200) | 1.89 us | 2.00 us (200) | 1.24 us | 2.32 us (232) | 1.47 us |
| 800 to 700 MHz | 2.32 us (232) | 1.75 us | 2.32 us (232) | 2.27 us | 2.00 us (200) | 1.43 us |

At tt the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 1.93 us (500 to 700 MHz).

At ss_hot the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 2.42 us (500 to 800 MHz).

At ff_cold the lock flag followed a write after 2.00 to 2.32 us (200 to 232), and the slowest settling to 20 ps was 1.79 us (800 to 500 MHz).
