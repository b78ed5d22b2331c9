# Sizing tables

The sweep program runs ngspice on sg13_lv_nmos and sg13_lv_pmos at the typ, slow and fast corners and writes the sizing tables in tables/. The gm/ID tables (gmid_nmos_<corner>.tsv, gmid_pmos_<corner>.tsv) hold current density, gm/ID, gds/ID and gm/gds for W = 1 um at four lengths, with gm and gds taken by central differences of 5 mV over DC sweeps. The inverter tables give 50% delays and 10 to 90% transition times of an inverter driven by a like inverter, and the ring3 tables give the frequency of a three-stage ring of the same inverter with the load on every stage. Every ngspice line must be recognised and every measure found, otherwise the program exits non-zero and writes no table.

    g++ -std=c++17 -O2 -o sweep tools/sweep/sweep.cpp
    PDK_ROOT=/opt/pdk ./sweep WORK_DIR tables [typ slow fast]

The unit test is built with `g++ -std=c++17 -O2 -I tools/sweep -o test_sweep tests/test_sweep.cpp`.
