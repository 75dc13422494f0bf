# Drift monitor offset against its kick on vctrl

A 3-sigma input offset of 3 mV needs about 1 mV of sigma from each comparator. The kit's mismatch
model gives 5.46 mV um of threshold sigma a device for the lvt nfet and 3.36 mV um for the regular
nfet, so the low pair needs about 150 um2 a device and the high pair 80 to 100 um2, against 8 and
6 um2 today. These gates sit on vctrl, and their charge swings as the pair crosses over. Three
resized comparators were tried, each run through the vmon bench at tt and 27 C:

- Pairs of 30/5 (lvt) and 20/4, hysteresis as a small current switched onto the first stage so that
  no tap moves. The load between the windows rose from 32 to 362 fF, the kick read up to 8.4 fC (4.7 mV
  over C2), and the trips on the 0.1 V/us survey came 18 to 34 mV late, so the slow
  passes started past the trip. The reference device's gate-drain overlap, multiplied by the first
  stage's gain, loads the 77 kohm tap, which dipped by 8.7 mV on the bench's fast approach and was
  still 0.9 mV low after 0.5 us.
- Pairs of 32/1 (lvt) and 24/1, mirrors 4/8, the ladder's hysteresis cut to 0.0009 of vdda. The
  offset over 20 samples fell to 1.30 and 0.88 mV of sigma (3.90 and 2.65 mV at three sigma, means
  0.73 and 1.30 mV), but the kick rose to 0.16 to 0.20 mV and the hysteresis read 2.3 to 2.7 mV.
- Pairs of 30/5 (lvt) and 24/4 behind cascodes biased from the monitor's ladder, with the current
  hysteresis. The offset of 13 valid samples was 0.77 and 0.73 mV of sigma (means -0.57 and 1.80 mV),
  but the load was 704 fF, the kick 1.3 to 4.3 mV, the hysteresis 3.9 to 6.8 mV, and 7 of 20 samples
  failed the bench because their survey trips fell outside its window. Clamping the first-stage
  output, so that the reference-side cascode stays saturated, held the tap still but left kicks of
  0.4 to 2.2 fC and 828 fF of load. Pairs of 300/0.5 (lvt) and 180/0.5 in that circuit, which hold
  far less channel charge, gave kicks of 0.2 to 2.3 fC and 914 fF, and 1 pF of MIM on each tap left
  1.4 to 1.6 fC.

The kick and the offset move together in a continuous comparator on vctrl, because the offset
falls only as the square root of the gate area that vctrl must charge. The monitor therefore keeps
its 8 and 6 um2 pairs, and only its hysteresis segments were cut to 1.5 mV. An offset of 3 mV at
three sigma needs an offset that is trimmed or sampled away (for example trimmed at calibration, or
auto-zeroed from fref), or input devices whose gate charge follows vctrl, and each of these needs
ports or wells that the cell does not have yet.
