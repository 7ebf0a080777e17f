# Output common mode of one sample in 100 beyond 50 mV

The 100-sample corner run after the THD repair (doc/corners.md, `make corners`, schematic leaves with the extracted OTA) reads the output common mode's shift from vocm as 2.9 to 50.55 mV at tt, mean 23.2 mV, and -12.3 to 43.0 mV at slow_cold. Sample 130002 at tt reads 50.55 mV, outside the project's row output_cm (-50 to 50 mV). CI runs that row on 20 fixed-seed samples a corner, where it is met.

**Cause.** The THD repair (doc/notes/61-swing-under-mismatch.md) shortened bias_gen's sink reference XR3 to 46 um. The folding sinks then run nearer their saturation edge and lose about 2 % of their current against the replica XM16, and the CMFB makes up the difference with a systematic shift of the output common mode: 22 mV at tt and 32.5 mV at fast_hot on nominal devices, against about 11 mV before. Mismatch spreads it with a sigma of 8.9 mV at tt.

**Not fixed.** Making XM16 2.4 % narrower brings the nominal shift at fast_hot to 7.9 mV, but the worst THD sample at ff, 1.62 V, 85 C then reads -63.5 dBc, 0.5 dB from the row thd_low_supply_hot (note 61). THD is the specification's row and the 50 mV is the project's own, not a limit of the specification, so the trade stands and the miss is printed here and in the README's open items. No limit is changed.
