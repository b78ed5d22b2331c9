# Clock-gate rise limited clk_out duty

After the driver was widened to 8 um and 16 um to shorten the chain, clk_out ran at 56% duty at the slow corner with the project's ring at 985 MHz, while c2 ahead of the gate sat at 51%. The gate's c2 pmos was still 3 um, against a series nmos pair of 4 um each, so g rose about 45 ps slower than it fell into the larger driver. The late rise of g delays the falling edge of clk_out and stretches its high time. The c2 pmos is now 6 um and the enable pmos, which only holds g high while the clock is gated, is 1 um. Duty at clk_out is now 49.2 to 50.1% over bands 0 and 7 at the window ends at all three corners.
