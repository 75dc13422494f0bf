# Current steered at the foot of the cascodes

Each source was first kept on and steered by complementary gates at the leg drain, either to its mirror cascode or to an equal cascode returning to vdda. The source of whichever cascode is switched off then floats up by about 0.2 V, and the off cascode keeps conducting while that node charges, so part of every pulse still went to the dummy side. The transfer fell to 0.55 to 0.93 of the DC current at trims 7 and 15, and trim 0 kept a fixed excess of about 2 fC a cycle, more than 150 ps of static offset. A one-unit bleed on the dummy cascode sources made no difference, so the steering was moved to the cascode drains.
