* pad_esd: the data pad's ESD protection, kit 2 kV diodes to vdd and to vss
*
* Ports
*   pad       the pad node (driver output, front-end input, line)
*   vdd vss   supply
*
* Capacitance at the pad (AC at pad = 0.6 V): diodevdd_2kv 24.6 fF + diodevss_2kv 27.2 fF = 51.8 fF
* at tt (54.7 fF at ss_hot, 49.1 fF at ff_cold). The bondpad model is empty, so the pad metal is a
* bench capacitor of 98 fF beside this cell, which makes ESD + metal = 150 fF at tt.
.subckt pad_esd pad vdd vss
xdvdd vdd pad vss diodevdd_2kv     $ kit 2 kV diode pad -> vdd (fixed kit size, ~25 fF at 0.6 V)
xdvss vdd pad vss diodevss_2kv     $ kit 2 kV diode vss -> pad (fixed kit size, ~27 fF at 0.6 V)
.ends pad_esd
