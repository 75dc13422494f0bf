# Fixed cascode gate for the pfet mirror

The pfet mirror input first had a wide-swing cascode with its gate at a fixed voltage from a weak diode. A voltage high enough to keep the input cascode in saturation at the 0.5 uA standby current starved the mirror at 80 uA: node a fell to ground and trim 15 gave 17 uA instead of 80. A voltage low enough for 80 uA left the input cascode in triode at standby and the idle current at 0.5% of Icp. The cascode gate now follows node a through an nfet_01v8_lvt source follower, so the gate moves with the mirror current.
