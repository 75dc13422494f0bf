# Logic bench, first runs

`signoff sim signoff/pll.toml logic --corner tt` ran `rtl/pll_ctrl.sv` in Icarus Verilog 13 with cocotb 2.1,
closed around the loop model. No corner parameter file existed yet, so every case used the synthetic loop
of `tests/cases/logic_params.toml` or a variant of it (bands 6.5% apart, tuning of plus or minus 10% about
vc_mid, preset time constant 60 ns). K0 was 100 in the logic and in the model's calibration.

| Figure | Value |
|---|---|
| cases run | 16 |
| failures | 0 |
| reset_unknowns | 0 |
| run time | 96 s |
| calibration, reset release to the load of the programmed rate | 5922 cycles (59.2 us) |
| lock flagged after a write, hold and preset included | 169 to 204 cycles |
| 500 to 800 MHz with the stored code, write to lock flag | 204 cycles |
| lol after fref stopped (watchdog) | 20 reference periods |
| lol with fdiv 0.5% fast after lock | 312 cycles |
| lol with fdiv 2% slow after lock | 88 cycles |

Three stored codes differed from the model's nominal search (N = 6 in the lowest-band case, N = 5 and 6 in
the highest-band case) and each lay in the set that the model gives when
any of its counts reads one edge more, as a window of the logic does depending on its phase. The testbench
accepts these and logs them.

## Checks of the testbench

| Run | Result |
|---|---|
| band search fault patched into a copy of the committed tree, `python3 bench/logic.py` | failures = 14 of 16 cases, exit code 0, reset_unknowns = 0 |
| reset of the trim register removed in a copy, reset case alone | 357 unknown outputs counted |
| start-up case on a copy with `tests/cases/model_params.toml` as the tt file, K0 = 100 in the logic against 130 in the model | trims one step off at every rate, case failed |
| the same with K0 = 130 in the logic | passed, every rate locked |

## Rerun with K0 = 130

The model's calibration moved K0 to 130, and the logic's default followed. The same command again ran 16
cases with failures = 0 and reset_unknowns = 0 in 87 s. Calibration took 5926 cycles (59.3 us), and every
rate of the synthetic loop kept trim 5. The highest-band case kept band 7 (trim 6) for N = 5 and band 10
for N = 6 against the model's nominal 8 and 11, each reachable by one count of window phase.

## Rerun with the corner parameter files and K0 = 101

With `model/params/tt.toml`, `ss_hot.toml` and `ff_cold.toml` written by the blocks bench from schematic
netlists, and K0 = 101 in the model and the logic, the same command ran 19 cases with failures = 0 and
reset_unknowns = 0 in 106 s. Every rate calibrated and locked at each corner.

| Corner | Calibration | N = 5 | N = 6 | N = 7 | N = 8 |
|---|---|---|---|---|---|
| tt | 5922 cycles | band 7, trim 4 | band 9, trim 4 | band 11, trim 4 | band 12, trim 4 |
| ss_hot | 5920 cycles | band 11, trim 3 | band 13, trim 3 | band 14, trim 4 | band 15, trim 4 |
| ff_cold | 5925 cycles | band 0, trim 5 | band 4, trim 4 | band 6, trim 5 | band 9, trim 5 |

Two codes differed from the model's nominal search (tt N = 8, band 12 against 13; ff_cold N = 7, band 6
against 7), each reachable by one count of window phase. Lock was flagged 171 to 203 cycles after
calibration ended or after each write, hold and preset included.
