# Mismatch in the ring and buffers exceeds the phase spacing limit

The ring and the phase buffers were sized for speed and equal loading, with every device at 0.15 um length, and the spacing had been judged only without mismatch (0.004 ps at ss_hot). The phases bench at 800 MHz, with four whole mux4_1 cells on every phase and 20 fixed-seed mismatch samples at tt, gave a worst spacing error of 9.727 ps against the 8 ps limit, a mean of 6.24 ps, and four samples beyond the limit. The three corners without mismatch gave 0.019 ps at most.

The error is random. Over the samples, the ring-node spacing deviates by 1.6 to 1.8 ps (one standard deviation) and each buffer's delay by 1.06 ps on rising phase edges and 1.60 ps on falling ones. The falling edge of a phase is pulled down by the buffer's 1.5 um nfet, which matches worst of the devices on the path, and 14 of the 20 worst cases fell on falling edges.

No fix is in the design yet. In plain ngspice runs of the two worst samples with their own mismatch draws, doubling the buffer's output nfet to 3 um brought the worst spacing from 9.69 to 6.01 ps and from 8.62 to 6.18 ps, at 3 to 3.2% lower frequency, because the ring node carries the wider gate. Doubling both output devices gave 5.88 and 6.34 ps at 6.2 to 6.8% lower frequency. With the nfet doubled, the same runs over all 20 samples gave 6.870 ps at worst and 5.18 ps on average, none beyond 8 ps, judged against a period over 8 at 774 to 778 MHz. The fastest band at ss_hot reaches 885.3 MHz at 105 C, so the nfet alone leaves room for 800 MHz, but the band, latch, drift and loop benches and the 20 samples must be run again with it.
