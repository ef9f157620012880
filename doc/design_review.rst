Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each checked with the shortest simulation
that shows it; figures from ``signoff sim signoff/jortia.toml echo --corner slow_cold`` and the
``echo_pair_*`` rows of ``signoff run signoff/jortia.toml`` (schematic).

Case 1: a second echo soon after a strong first one
---------------------------------------------------

Held. An 80 uA, 5 ns pulse takes VS2 down by about 0.36 V, and VS2 comes back with the time
constant of the low edge of the capacitive-feedback band, A0 C2 Rbias1, about 5 us at the slow
corner, -40 C, 3.0 V: longer than the plan's 0.4-1.6 us. A second 80 uA echo 100 ns later starts with
VS2 still 0.35 V low, M2 leaves saturation (0.08 V across it at the peak) and its peak is 11-13 %
below the first. The project keeps the case as the row ``echo_pair_80ua`` (bench ``echo``, at most
2 %), which is open in signoff/pending: a recovery within 100 ns would need the band to start
near 1.6 MHz, against the cf_band row, and 0.35 V more headroom at 3.0 V is not in this
architecture. The ports now state the least spacing and charge (README, Ports): two echoes of up
to 0.2 pC each (40 uA, 5 ns) 100 ns apart hold 0.8 % (row ``echo_pair_40ua``); two full-scale
echoes need more than about 5 us between them.
