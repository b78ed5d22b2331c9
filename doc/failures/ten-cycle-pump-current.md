# Ten-cycle run judged against the nominal pump unit

The ten-cycle run of the lock bench holds the late-less-early pump charge to 0.5 to 1.5 times Icp x 2.4 ns, and took Icp as the table's code times the nominal unit of 0.75 uA. The bias gives a unit that follows the ring rail (the pump's switched-capacitor reference, R1), so the pump's current at its code differs from the nominal one by corner. While the ten-cycle run started the bias from its operating point, the bias was 20 to 30% low and the charge share read 0.82, 1.01 and 0.78 at typ, slow and fast (whole sign-off run of commit 34a32fc). Once the bias started in its running state (doc/failures/settle-bias-start.md), a scratch lock bench at slow read a share of 1.590 against the nominal 18 uA of code 24, over the 1.5 bound, with no wrong count and no slip.

The bias start run now ends by holding UP on for 0.45 us and then DN for 0.45 us against the held vctrl, and reads the pump's current into vctrl over the last ten reference periods of each, less the idle current before them. Icp is the mean of the UP and DN currents, and it also scales the modulator's own charge that the run takes out. At slow the pump gave 19.59 uA up and 19.85 uA down at code 24, and the same run's charge (68.5 fC) then reads a share of 1.448; at typ 20.62 and 20.75 uA (share 1.173), at fast 25.05 and 25.00 uA (share 1.070) (scratch lock bench runs at commit 2b7070f with this change, schematic). The share above 1 at slow comes from the pump's charge near zero lag, which rises about 1.35 times as fast as its DC current between -0.5 and 0.5 ns in a sweep of the pump with reltol 1e-4 (doc/failures/model-pump-charge.md). The margin to the 1.5 bound at slow is 3.5%; the same ten-cycle run at slow with reltol 1e-4 (a scratch rerun of the deck of the whole sign-off run of commit 4448d78) read 1.463, a margin of 2.5%. The whole sign-off run of commit c8de8b7 gave the same shares as the scratch runs.

The share is now judged by the row ten_cycle_charge_share within 0.8 to 1.2, the band that the pump's slope near lock must meet once the pump is linear. The lock decision keeps its own bounds of 0.5 to 1.5, since the share tells whether the pump acts, not whether the loop locks. The lock bench at commit 4cba93b read 1.165, 1.455 and 1.063 at typ, slow and fast, so the row fails at slow until the pump's charge near zero lag follows its DC current.
