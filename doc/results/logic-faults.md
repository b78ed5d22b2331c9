# Logic bench against a pump table indexed by the registers

The pump table must be indexed by the running target, not by the INT and FRAC registers, which the tile may write for a later hop while the loop runs on the old ratio. tests/faults/pump_table_registers.patch plants that slip. It was applied to a copy of the tree of the commit that records this run (the stored reaches, the parameter files and pump table regenerated with them, and the settled frequency read over 32 cycles), the logic bench was built there with `make logic-bench` and run with `build/bin/logic_bench` on the committed parameter files.

| Run | Checks | Missed | Cases missed |
|---|---|---|---|
| as designed | 200 | 4 | down_hop_25pct_slow |
| with the slip | 200 | 7 | staged_write_keeps_pump, boost_saturates, down_hop_25pct_slow |

The misses that the slip adds, as printed:

```
case staged_write_keeps_pump
  MISS  pump code stays the table's 26 for the running 24.625
  MISS  ICP reads 18, the table's 26
case boost_saturates
  MISS  every boosted code is three times the table code, held at 127
```

The slip is not a [[fault]] entry of the sign-off, whose logic fault is the watchdog taken through its synchroniser. Its run is recorded here.
