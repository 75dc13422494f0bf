# Standby current on the down mirror input

Node c was given its own 0.5 uA standby through an nfet sink copied from the standby replica, cancelled by an equal sink on node a. That took the offset at trim 0 to 10 to 31 ps at all corners but left trim 7 unchanged, and the idle current rose to 46 nA at ff and -40 C (0.71% of Icp at trim 0), because the standby reaches vctrl through xpd and xpd2 in subthreshold, whose drain voltages differ by about 0.4 V. The node c standby was removed, and the up and down jumps are balanced by the dummy widths alone.
