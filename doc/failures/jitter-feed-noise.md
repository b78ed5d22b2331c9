# Jitter set by the noise of the ring's current feed

## Symptom

The first jitter estimates miss the device budget by a wide margin. They were made from the noise measurement of the schematic at the 985 MHz point of each corner (band 2 at 0.721 V at typical, band 1 at 0.749 V at slow), integrated from 10 kHz to 20 MHz through the linear loop with loop values set by hand rather than fitted by the model bench. At typical these values were pump code 31 at 23.25 uA, Kv 609 MHz/V from two ring-chain runs 40 mV apart, 9.34 kohm, 80 pF and 5.3 pF. At slow they were code 38 at 31.1 uA, Kv 489 MHz/V, 10.5 kohm, 88 pF and 5.83 pF. Both used the MASH's dithered sequence.

| Source | typ (ps rms) | slow (ps rms) |
|---|---|---|
| bias, vtoi and ring current source, referred to vctrl | 37.1 | 27.5 |
| modulator quantization | 18.1 | 19.9 |
| ring | 5.2 | 6.2 |
| filter resistor | 1.7 | 1.5 |
| pump | 1.1 | 1.1 |
| total | 41.6 | 34.6 |

The architecture budgets about 10 ps for all device noise. The ring alone is well inside its share, at -97.6 dBc/Hz at 1 MHz at typical and -95.4 dBc/Hz at slow.

## Cause

The current into the ring carries about 3.3e-11 A/rtHz of white noise at typical, which is 160 to 170 nV/rtHz referred to vctrl at 10 MHz and 210 nV/rtHz at 1 MHz at both corners. At 10 MHz about half of it comes from three devices that carry ivtoi: the bias's output mirrors xmpoc and xmpo, and the vtoi's reference diode xmb0. ivtoi sets the vtoi's 12 uA offset and 20 uA bleed, so its noise reaches ictl at full strength, and the ring's feed multiplies ictl by three into the rail. The loop removes this noise only inside its 0.85 MHz bandwidth. Above it the ring integrates the current noise straight into phase, as Kv^2 S_v / f^2.

## Fix

Not made yet. The feed noise must fall to about 50 nV/rtHz referred to vctrl above 0.3 MHz to bring the device share near its 10 ps budget. The candidate fixes are a low-pass filter on the vtoi's bias line (a cap_cmim on the ibias diode node, with a series rppd between it and the offset and bleed mirrors), so that ivtoi's noise is cut well below the loop bandwidth, and a smaller share of ictl taken from the offset current. The estimate must then be repeated with the model bench's fitted loop values.
