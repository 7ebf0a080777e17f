# The OTA's input is not one capacitance

The model's summing-node capacitance Cp was first meant to come from the charge balance at the summing node in the OTA's block run. At tt that balance read 2.69 pF at 10 Hz, 2.13 pF at 25 kHz and 1.55 pF at 1 MHz.

**Cause.** The part that falls away follows the OTA's own pole at 18 kHz, so it is charge that moves with the output, not with the summing node. It acts like about 0.4 fF of extra feedback capacitance (0.1 % of the gain), and adds no lag of the main loop. By the model's own loop formula, Cp taken at 25 kHz would make the main loop 6 % slower and the model's 25 kHz phase about 0.04 deg too negative.

**Fix.** The bench reads Cp at 1 MHz, above the OTA's pole, where the input admittance is a capacitance. The 0.4 fF that acts on the gain is left out of the model, so its 25 kHz gain reads 0.07 % above the transistors' at every corner (9.929 against 9.922 at tt). The bench prints the block's own closed-loop gain and phase (ota_network_gain_25k, ota_network_phase_25k_deg) beside the model's, to show the split.
