# Pfet mirror input squeezed at ff and 105 C

With a wide lvt input device (24 um) the pfet mirror input needed only 0.16 V of gate drive at the standby current at ff and 105 C. That voltage had to hold both the input device and its cascode, so both ran with under 0.1 V across them, the input and output stopped matching, and the idle current was 0.3% of Icp. The input and output devices are now 8 um wide, the cascodes are 1 um long, and the follower is narrow, which brings the idle current to 0.09% of Icp at that corner.
