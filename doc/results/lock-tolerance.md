# Lock bench at a tighter tolerance

The lock bench's settling and ten-cycle runs integrate with ngspice's default reltol of 1e-3. `make lock-tolerance CORNER=...` (benches/lock/tolerance.toml) runs both again at 1e-4 after the default runs, from the same bias start and probe, and prints the second set with the prefix tight_. It does not run the model comparison, so the model rows are not measured in it. The runs below were made at commit ab7173b, the commit of the CI run, at all three corners in one signoff sim (schematic).

| Figure | typ, default | typ, 1e-4 | slow, default | slow, 1e-4 | fast, default | fast, 1e-4 |
|---|---|---|---|---|---|---|
| settling run locked | 1 | 1 | 1 | 1 | 1 | 1 |
| static phase offset (ps) | -0.5 | 2.6 | -1.6 | -1.3 | 16.5 | 27.3 |
| 16-cycle span before the step / at the end (ps) | 1.34 / 0.10 | 0.65 / 0.01 | 8.35 / 0.58 | 6.05 / 0.19 | 0.46 / 0.16 | 2.47 / 0.35 |
| ten-cycle run: wrong counts, charge share of Icp x 2.4 ns | 0, 1.070 | 0, 1.078 | 0, 1.153 | 0, 1.166 | 0, 1.043 | 0, 1.035 |
| settling run CPU minutes | 6.50 | 10.49 | 6.52 | 9.99 | 6.66 | 10.98 |

Every corner locks by both runs at both tolerances, and every figure that a row judges stays inside its limit: the static offset within 50 ps and the charge share within 0.8 to 1.2. The largest move is the static offset at fast, 10.8 ps, a fifth of its limit. Before the pump was made linear, the same rerun at slow had moved the offset by 10 ps on a 148 ps offset, and the pump sweep had read its UP charge up to 36% high at the default tolerance (doc/failures/model-pump-charge.md).
