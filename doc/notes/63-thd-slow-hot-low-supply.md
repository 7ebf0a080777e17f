# THD on slow devices at 85 C and 1.62 V

Slow devices at 85 C and the lowest supply are the other corner where the output stack is short of room, and no configured corner covers them. The thd bench was run there once, outside CI, with the same 20 fixed-seed samples as thd_low_supply_hot, on the schematic with the extracted OTA:

    signoff sim signoff/petacap.toml thd --corner slow_cold --at temp=85 --samples 20 -j 1 --out /tmp/runs/ota_thd_sshot_fix20

The corner is slow_cold with its temperature moved, so the devices are ss, the supply 1.62 V and the resistors and capacitors high. The run used the bias and CMFB divider of doc/notes/61-swing-under-mismatch.md and doc/notes/62-cmfb-tail-after-rail-reset.md. Its figures are given in the following table.

| Figure | Nominal devices | 20 samples |
|---|---|---|
| thd_dbc | -74.09 dBc | -75.67 to -70.74 dBc (worst: sample 11) |
| output_vpp | 1.2024 Vpp | 1.2022 to 1.2025 Vpp |
| out_offset_mv | 0.0 mV | -22.6 to +14.8 mV |
| drive_gain | 9.876 | 9.869 to 9.887 |

Every sample keeps more than 10 dB inside the specification's -60 dBc, so fast devices at 85 C and 1.62 V remain the binding case for the output swing.
