## Return inductance of the vss plane

Made up for the crossing study's tests.

The greatest is 43.9 pH, at stage_4db arm_a, under the 50 pH of design review case S1.
