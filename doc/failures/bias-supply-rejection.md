# Bias outputs following the supply

The first complete bias moved ivtoi by 0.32% and icpref by 0.27% peak-to-peak for 10 mV at 20 MHz, against a 0.05% limit. An AC run from vdd, with the switched capacitor replaced by its 142 kohm equivalent, separated the causes. The cascode gates vpc and vpcs were high enough that the output mirrors xmpo and xmpoi ran with under 0.1 V across them, close to triode, so their drain voltage moved their current. The integrator of the replica loop was referenced to a node that only loosely followed vdd, and the gates gp and gc had 5 pF of decoupling. The output cascodes now take their own low gate lines (vpco, vpcs), the integrator drives a grounded NMOS trim device through a cascode, gp, gc and pgsc have 20 pF each to vdd, and xrcp sits over an n-well tied to vdd. In that AC run the figures became 0.037% for ivtoi and 0.034% for icpref at typical. A remaining floor is the drain capacitance of the output cascodes to their n-well, which injects the ripple straight into the load, so those devices are kept at 1.5 um. The bench reads 0.043% at typical and 0.036% at slow, but icpref still moves 0.067% at fast, where the AC run gives only 0.038%, so the rest comes from the switched operation and is open.
