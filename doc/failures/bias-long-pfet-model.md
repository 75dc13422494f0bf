# Long start-up pull-up fails the model check at ss

A 0.42 by 20 um pfet_01v8 was used as the weak start-up pull-up. At the ss corner ngspice stopped with "Fatal: Pclm is not positive" for that device's model bin, so the deck never ran. The pull-up is now 0.42 by 15 um, which falls in a bin that passes at every corner and still draws under 1 uA.
