# Off-state leakage into the pump mirrors

At ff and 105 C the idle current reached -40 nA (0.7% of Icp at trim 0). The lvt pfet of the down transmission gate sat next to node c, within 50 mV of vdda, and leaked 45 nA into the down mirror. After that was cured, the lvt pfet copy of that mirror still leaked 30 nA at zero gate drive, because it is 40 um wide. The transmission gates now sit at the foot of the source cascodes, where the nodes stay below 0.4 V, and the down mirror uses regular-threshold pfets.
