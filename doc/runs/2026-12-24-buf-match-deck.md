# Buffer match deck on the drawn ring

The ring stage of `bench/buf_match.sp` was still the half-size ring from before the ring was drawn,
and the corners of `signoff/buf.toml` held that ring's lock points (tt band 12 at 1.0005 V). The
stage now has the drawn ring's devices: ring inverters 12/6 um, latch inverters 6/7.5 um, the lvt
starving nfet 64/0.35 um and the 6 um floor nfet. Each node carries the gates that it drives in the
ring (18 um of pfet and 13.5 um of nfet), the bank capacitance of the bits left on by the corner's
band (cbank) and 56.2 fF of node wire. Every device has the ring's ad, as, pd and ps.

## Node wire

`signoff extract signoff/vco.toml pll_vco` (3.0 s, after `make layout`) wrote the extracted ring.
The sum of every capacitance on a node is 55.77 to 56.94 fF over n0 to n7, with a mean of 56.23 fF.
Of this, 18.24 fF on every node is to its own four bank plates and 15.3 to 19.9 fF to the other ring
nodes. The deck lumps the mean to ground on each node.

## Corners

The bands are the 800 MHz codes that the loop bench stored in the CI run of 16a609d
(`doc/runs/2026-12-24-ci-13.md`). The control voltage is the one that the phases bench's secant runs
find for 800 MHz in that band on the extracted ring and buffers. cbank is the kit MIM value of the
bits that are on (a band bit that is high removes its capacitor), with the corner's capacitor
parameters (2.0, 2.231 and 1.778 fF/um2 with 0.19, 0.35 and 0.03 fF/um of perimeter, metal3 width
offset included).

| Corner | Band | Bits on | cbank | vctl | Phases run |
|---|---|---|---|---|---|
| tt | 13 | 1 | 41.88 fF | 0.9055 V | 0.90552 V, 799.94 MHz |
| ss_hot | 15 | none | 0 | 0.8866 V | 0.88659 V, 799.97 MHz |
| ff_cold | 10 | 0 and 2 | 88.38 fF | 0.7938 V | 0.79378 V, 799.86 MHz |

The phases bench chooses its own band, the one nearest 800 MHz at vc_mid. That is band 13 at tt and
band 15 at ss_hot, as stored by the loop, but band 9 at ff_cold. The ff_cold voltage therefore comes
from a copy of the tree in which `bench/drift.py` returned band 10 from its band search.

```
taskset -c 4,5 signoff sim signoff/pll.toml phases --corner tt --samples 0 --out build/signoff/phases-tt
taskset -c 4,5 signoff sim signoff/pll.toml phases --corner ss_hot --samples 0 --out build/signoff/phases-ss_hot
taskset -c 4,5 signoff sim signoff/pll.toml phases --corner ff_cold --samples 0 --out build/signoff/phases-ff10
```

The first two ran on a3e2f56 and took 115.7 and 85.8 s, and the third took 99.7 s in the copy. The
phases bench reads neither file changed here. Without `--samples 0` the bench runs the 20 mismatch
samples of phase_spacing, also at ff_cold. The three runs gave spacing errors of 2.376, 3.356 and
1.648 ps (band 10 at ff_cold, where band 9 gave 1.347 ps in `doc/runs/2026-12-24-buf-match.md`).

## Sign-off

`taskset -c 4,5 signoff run signoff/buf.toml -j 2` on the tree of d9a3de0, after `make layout`, ended
in SIGNOFF FAIL after 7.3 s. The lock check passed (the configuration includes no locked limits file),
as did DRC, LVS, extraction and the fault stage. The row rise_fall_match is missed at ss_hot.

| Figure (ps, extracted buffer) | tt | ss_hot | ff_cold |
|---|---|---|---|
| buf_match_ps (row rise_fall_match, at most 2) | 0.63 | 3.82 | 1.14 |
| rising, falling delay | 107.07, 107.69 | 130.85, 127.02 | 92.02, 90.88 |
| stage node rising, falling edge, 20 to 80% | 109.9, 97.1 | 103.7, 97.2 | 110.5, 93.3 |
| output rising, falling edge, 20 to 80% | 55.5, 35.3 | 65.5, 47.0 | 54.5, 27.8 |
| previous deck, rising minus falling delay | -1.42 | 1.47 | -1.40 |

## The drawn ring's own buffers

The raw files of the three phases runs above hold every ring node and phase over eight cycles at 800
MHz, with the extracted ring and buffers and the kit's mux cells as load. Each delay below runs from a
node's crossing of half the supply to the next crossing of its phase in the same direction, averaged
over the cycles.

| Figure (ps, extracted ring and buffers) | tt | ss_hot | ff_cold |
|---|---|---|---|
| rising minus falling delay, mean of the eight buffers | -0.89 | 2.92 | 0.67 |
| range over the eight buffers | -1.07 to -0.65 | 2.42 to 3.27 | 0.52 to 0.82 |
| rising, falling delay, mean | 108.94, 109.83 | 133.78, 130.85 | 93.86, 93.19 |
| node rising, falling edge, 20 to 80% | 139.9, 107.2 | 142.4, 108.8 | 141.5, 105.5 |

The drawn ring's buffers miss 2 ps at ss_hot by themselves, so the miss is the buffer's and not the
deck's (`doc/failures/buf-rise-fall-ss-hot.md`). The deck reads 0.26, 0.90 and 0.47 ps above the ring
in rising minus falling delay. Its nodes rise 30 to 39 ps faster than the ring's and fall 10 to 12 ps
faster.

Two probes of the deck were run in scratch copies (`signoff sim -j 2` at the three corners) and not
kept. Input ramps with the ring's node edges (233 ps rising and 178 ps falling, 0 to 100%) left the
stage's rising edge at 108.7 ps and gave 0.02, 4.90 and 1.33 ps. With 80 fF of node wire in place of
56.2 fF, the deck gave -1.54, 3.76 and -0.07 ps. Neither brought the deck nearer the ring at every corner.

## Tests

`python3 -m pytest -q tests/test_buf_match.py` passed 4 tests.

## Not run

Mismatch was not simulated on the deck. The loop bench was not run, so the control voltages are the
phases bench's 800 MHz points with vctrl held, not a loop's settled vctrl.
