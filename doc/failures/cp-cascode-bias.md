# Pump mirrors starved at low codes

The first pump biased its wide-swing cascodes with a resistor in the reference branch, so that the mirror drop was the code current times the resistor. At code 10 the drop was about 40 mV and the UP and DN mirrors sat in deep triode, where a few mV of drain difference between reference and output moved the current by percents. The DC sweep gave about 7% UP/DN mismatch at code 10 at typical. Each cascode gate is now a diode fed by a quarter copy of the DAC current (xpbd with xnbq, xnbd with xpbq). This holds the mirror drops between about 0.07 and 0.3 V across codes 10 to 127.
