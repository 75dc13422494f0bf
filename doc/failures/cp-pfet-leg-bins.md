# Wide pfet legs in another model bin

The pfet down legs were first single lvt devices of 4, 8, 16 and 32 um with their trim switches between vdda and the leg source. At tt the always-on 4 um unit gave 4.9 uA, while the 32 um leg gave 4.1 uA a unit, so trim 15 delivered 66.4 uA down against 79.0 uA up. Splitting every leg into repeated 4 um devices brought trim 15 to 72.3 uA (10.8% mismatch). The switch drop still came off the gate drive, so the switches were moved to the leg drains, which gave 76.9 uA (4.7%) at tt and a worst mismatch of 9% over the window at ss and -40 C.
