# Processor time of the sign-off benches

Each bench of `signoff/pll.toml` was run once at tt with `signoff sim signoff/pll.toml BENCH --corner tt`
on the sources of a644c01, and the logic bench again on 2e7cd62. Each but the flow was pinned with `taskset` to
as many cores as it has workers, three or four benches at once on eight cores, under `/usr/bin/time`.
The processor time is user plus system time of the bench and every ngspice, Icarus, Yosys and
OpenROAD process under it. A run at `--corner tt` also runs the row's temperature ends (`at`) and its
mismatch samples, so the tt figure of a bench with two temperature ends covers two runs.

| Bench | Runs in the tt call | Wall | Processor time | Per run |
|---|---|---|---|---|
| blocks | 1 | 4.8 min (3 cores) | 13.5 min | 13.5 min |
| drift | 2 (-40 and 105 C) | 12.8 min (2 cores) | 25.0 min | 12.5 min |
| phases | 21 (20 samples and tt) | 28.0 min (2 cores) | 53.2 min | 2.5 min |
| loop | 1 | 14.5 min (4 cores) | 15.9 min | 15.9 min |
| bandhold | 1 | 11.3 min (1 core) | 11.2 min | 11.2 min |
| bands | 2 (-40 and 105 C) | 4.7 min (2 cores) | 9.1 min | 4.6 min |
| flow | 1 | 12.0 min (not pinned, about one core busy) | 12.1 min | 12.1 min |
| logic | 1 | 3.0 min (1 core) | 2.9 min | 2.9 min |
| vmon | 22 (20 samples and two ends) | 3.8 min (1 core) | 3.7 min | 0.2 min |
| pump | 2 (-40 and 105 C) | 1.4 min (2 cores) | 2.6 min | 1.3 min |
| latch | 2 | 0.5 min | 0.4 min | 0.2 min |
| preset | 2 | 0.2 min | 0.1 min | 0.04 min |

Inside one blocks run, the oscillator tables take 350 s of simulation (16 bands, a frequency guess
and seven plateaus each), the pump's pulse sweep and its two 600 ps steps 166 s, the three ring kick
runs of the noise estimate 122 s and the detector sweep and probes 68 s, of 811 s in 125 decks. A
drift run is one 3.1 us transient of the ring, its eight buffers and the mux loads at the 20 ps step
that 50 steps of a 1 GHz cycle give (153,646 points, 11 to 12 minutes). A phases run spends about
50 s on the band search and secant steps of the drift deck, and 110 s on the heavy deck with the
divider and 32 mux cells, at 14 to 19 ms a time point.

## What CI asks of eight cores

Scaled to the runs of a whole CI (three corners, both temperature ends where a row asks them, 20
samples at tt, and the fault stage):

| Bench | Runs in CI | Processor time |
|---|---|---|
| blocks | 3 rows, 6 faults (pump_output_narrow, filter_r1_short) | 40 and 81 min |
| drift | 6 | 75 min |
| phases | 23 | 58 min |
| loop | 3 | 48 min |
| bandhold | 3 | 34 min |
| bands | 6 rows, 6 faults (band_bank_swap) | 27 and 27 min |
| flow | 1 | 12 min |
| pump, vmon, latch, preset | 6, 26, 6, 6 | 14 min |
| logic | 1 row, 1 fault | 6 min |
| total | | about 424 min |

With the tt figures taken for every corner, these sum to about 424 processor-minutes, so eight
cores kept fully busy need about 53 minutes for the pll configuration alone (39 for the spec stage
and 14 for the faults), before setup, the four small configurations and the tests. CI under 45
minutes therefore needs at least a sixth less simulation. The order of the runs
can bring CI near that bound, as in the CI run of 2e7cd62 (`doc/runs/2026-12-24-ci-17.md`), and no
further.

The largest shares rest on the ring: the drift, phases, bands and band-hold runs and the blocks
bench's tuning tables simulate the drawn ring, whose nodes carry 56 fF of wire and whose devices were
doubled to keep its range, and the blocks bench runs six times in the fault stage, where the
pump_output_narrow fault is a listed miss that no bench of this configuration can catch. The folded
ring of the plan cuts the node wire to a quarter and lets the devices shrink again, which shortens
every ring run. The bench windows, time steps and sample counts stay as they are, since each is
part of what its row measures.
