# Output common mode beyond 50 mV on the drawn leaves' mismatch draw

The first whole `signoff run signoff/petacap.toml` with every leaf drawn failed the project's row output_cm (-50 to 50 mV, 20 samples a corner): sample 5 read 54.8 mV at tt, 50.6 mV at slow_cold and 63.9 mV at fast_hot, and the other 57 samples at most 42.7 mV. With the OTA alone drawn, the same seeds had read at most 44.6 mV.

**Cause.** The systematic shift of doc/notes/72-output-cm-shift-one-sample.md, 22 mV at tt and 32.5 mV at fast_hot, leaves under two sigma of mismatch to the row. The extracted netlists hold their devices in another order than the schematics, so a seed draws another die from the same spread, and sample 5 is now one at about three sigma.

**Fix.** The sink replica XM16 in bias_gen is 2.4 % narrower (16 um fingers in place of 16.4 um, in the schematic and the layout), the trim that note 72 set aside. The nominal shift at fast_hot is then 6.9 mV, and 20 samples at fast_hot read -7.6 to 29.0 mV (ac bench, `--samples 20`, every leaf drawn). The THD row does not pay for it on these draws: thd_low_supply_hot reads -70.5 to -66.1 dBc on 20 samples at ff, 1.62 V, 85 C (thd bench, `--samples 20`), against -72.0 to -65.6 dBc before the trim. A second trial that also raised vocm to 0.583 vdd, to keep the output common mode where it was, read -68.5 to -65.1 dBc and was not taken.
