# Settling run at the slow corner not settled after the FRAC step

With the pump code taken from the logic's table (band 1, INT 24, FRAC[15:14] 2, code 27) the settling run at slow holds lock without a slip, and its 16-cycle means span 8.5 ps over the 64 cycles before the FRAC step, but over the last 64 cycles of the run they still span 42 ps against 20 ps. After the step from 0.625 to 0.75 at 5 us the 16-cycle mean of the phase error falls from 1015 ps in the first block to 336 ps after 1.6 us and then creeps down by 10 to 25 ps a block, to 158 ps at 10 us, so the loop has not returned to its static offset 5 us after the step. Before the step it crept the same way, from 201 to 183 ps over the last four blocks. vctrl sits at 0.760 V, 30 mV under the window top.

The earlier run at slow with the code recomputed from the measured Kv (39) settled within the same 5 us, with spans of 6.3 and 4.9 ps. Code 27 gives about 0.69 times that pump current. The loop's slow settling tail agrees with the model's least unity-gain frequency of 0.689 MHz at slow in band 1 (the note on loop bandwidth at the slow corner), and the ten-cycle run at slow reads an effective pump current of 16.9 uA at code 27 against the 0.75 uA design unit (20.3 uA). Not fixed; the fixes listed in that note apply.
