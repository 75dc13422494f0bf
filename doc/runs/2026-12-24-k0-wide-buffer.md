# Parameter files and K0 on the two-stage buffer

The two-stage phase buffer with its 5.6/3 um first stage loads each ring node more than the
three-stage buffer did, so the ring's tuning curves, and with them the model's parameter files,
changed. The files were made again from the blocks bench, K0 was chosen again from them, and the
start-up table and package includes were made again with their generators.

## Commands

On 60509e7 (main with the drawn 5.6/3 um buffer), after `make layout`, the four runs beside each
other:

```
make params CORNER=tt
make params CORNER=ss_hot
make params CORNER=ff_cold
signoff sim signoff/pll.toml blocks --corner ss_hot --at temp=-40 --out build/signoff/params-ss_cold
python3 bench/dev/k0_sweep.py model/params/tt.toml model/params/ss_hot.toml model/params/ff_cold.toml \
    tests/cases/params_ss_cold.toml --k0 66 68 ... 96
make startup
```

The ss, 1.71 V, -40 C run was copied to `tests/cases/params_ss_cold.toml` under its header line.

## K0 sweep (model, every code the logic can store at every rate)

| K0 | tt | ss_hot | ff_cold | ss, 1.71 V, -40 C |
|---|---|---|---|---|
| 66 | 2.27 to 4.11 MHz, 53.6 deg | 2.09 to 3.56, 53.5 | 1.83 to 3.39, 50.2 | 1.35 to 2.69, 53.8 |
| 70 | 2.87 to 4.11, 53.6 | 2.14 to 3.56, 53.5 | 1.83 to 3.45, 50.2 | 1.35 to 5.35, 47.3 |
| 74, 76 | 2.87 to 4.11, 53.6 | 2.14 to 3.77, 52.7 | 2.36 to 3.45, 53.2 | 1.35 to 5.35, 47.3 |
| 78, 80 | 2.87 to 4.96, 51.4 | 2.71 to 3.77, 52.7 | 2.36 to 3.45, 53.2 | 1.35 to 5.35, 47.3 |
| 86 to 90 | 3.49 to 4.96, 51.4 | 2.71 to 4.42, 50.2 | 2.36 to 4.38, 53.2 | 1.77 to 5.35, 47.3 |
| 92 | 3.49 to 5.75, 48.9 | 2.71 to 4.42, 50.2 | 2.36 to 4.38, 53.2 | 1.77 to 5.35, 47.3 |

K0 from 74 to 90 holds the bandwidth window and the 50 degree margin at the three signed corners.
K0 = 76 leaves the widest room there (2.14 to 4.11 MHz, 52.7 deg), but at ss, 1.71 V, -40 C it
stores trim 2 for 800 MHz (1.35 MHz), and the logic bench's case lock_settled_ss_cold then failed:
the lock flag rose 10 to 30 ns before the detector-input phase came within 20 ps of final, on the
three changes to 800 MHz (`signoff sim -j 1 signoff/pll.toml logic --corner tt`, 32 of 33 cases).
With K0 = 84 and with K0 = 90 that code is trim 3 (1.77 MHz), and the logic bench passed all 33
cases for both, each with its start-up table made again. K0 = 84 is kept: tt 3.49 to 4.96 MHz,
ss_hot 2.71 to 4.42 MHz with 50.2 deg, ff_cold 2.36 to 4.31 MHz. The top of tt and the margin of
ss_hot are thin. At ss, 1.71 V, -40 C no K0 holds the window (1.77 to 5.35 MHz, 47.3 deg at 84),
which stands with the other crossings in `signoff/pending`.

Nominal codes (band, trim) at K0 = 84:

| Corner | 500 MHz | 600 MHz | 700 MHz | 800 MHz |
|---|---|---|---|---|
| tt | 8, 2 | 10, 5 | 12, 2 | 13, 5 |
| ss_hot | 11, 3 | 13, 2 | 14, 4 | 15, 4 |
| ff_cold | 2, 3 | 5, 3 | 8, 3 | 10, 3 |

`bench/pump.py` takes the 800 MHz trims for its calibrated row (5, 4 and 3).

## Blocks bench figures of the same runs (K0 = 90, before the change)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco_f0_mhz | 800.415 | 800.789 | 800.878 |
| rj_rms_ps (estimate) | 2.551 | 2.899 | 2.452 |
| cp_zero_offset_ps | -43.231 | -50.298 | 8.696 |
| relock_us | 1.82, 1.84 | 2.31, 2.35 | 1.30, 1.30 |
