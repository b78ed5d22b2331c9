# Crossings

The specification's three corners pair slow devices with the low supply and high temperature, and fast devices with the high supply and cold. The supply bench was also run once with fast devices at the low supply and high temperature, where the ring's rail source has the least headroom at the fastest rail current, by `make crossing-supply` (benches/crossing/supply.toml, corner fast_hot_low: ff, 1.14 V, 125 C, bcs passives).

| Bench | Crossing | Figure | Limit | Run |
|---|---|---|---|---|
| supply | fast_hot_low | supply_jitter 3.362 ps peak-to-peak at 986.1 MHz, vctrl 0.647 V | at most 5 ps | signoff sim at commit 758d18f with this configuration, schematic, 2.0 CPU minutes |

The other crossings (each block's shortest bench at slow and cold, at fast and hot with low supply, and passives against transistors) have not been run.
