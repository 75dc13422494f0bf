# Relock and logic bench with a preset wait of 70 cycles

Run: `signoff sim signoff/pll.toml blocks` at tt, ss_hot and ff_cold, and `signoff sim
signoff/pll.toml logic`, on commit "Step response plot of transistors against the model, lock
transient redrawn from the whole CI run", after the preset wait moved from 40 to 70 reference
cycles in the logic and the model. The blocks figures are from the loop model with parameters from
schematic netlists.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| relock_us, 500 to 800 MHz, to 20 ps | 1.610 | 1.870 | 1.330 |
| bandwidth_mhz, N = 5 / 6 / 7 / 8 | 4.108 / 2.761 / 2.947 / 3.324 | 3.330 / 3.745 / 3.770 / 4.370 | 4.141 / 3.534 / 4.282 / 4.250 |

The bandwidths equal those of the third CI run, since the wait only moves the relock. The logic
bench ran 19 cases with 0 failures and 0 unknown outputs after reset, and its calibration took
7,121 to 7,123 reference cycles at the three corners' parameter files.
