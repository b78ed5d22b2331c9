# Start-up branch left on in the running core

In the first sizing the start-up pull-up xms1 was 40 um long and xms2 sensed gn. The core then ran at 3.4 times its design current at typical, because gn sits only 0.25 to 0.3 V above vss in weak inversion and xms2 could not pull su below the threshold of xms3, which kept injecting about 0.5 to 1.9 uA. In the transient from a 1 us ramp the weak pull-up also left the core off until about 4 us, since gp rides up with vdd on its decoupling capacitor. xms2 now senses vnc, which lies about 0.25 V higher, and is four times wider, xms1 is 1 um long, and xms3 and xms5 pull gp and gc straight to vss. The core now starts during the ramp and su rests near 20 mV.
