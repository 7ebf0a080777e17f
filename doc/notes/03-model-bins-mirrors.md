# Mirror ratios off by tens of percent

Current mirrors in stab_ota between a single 2 um PMOS finger and a 20-finger reference copied 40 to 50 % off, NMOS 15 % off.

**Cause.** SKY130's models are binned by finger width and length. The one-finger copy and the many-finger reference fell into different bins with different parameters.

**Fix.** Mirror fingers are 7 um wide, which keeps the one-finger and 25-finger devices in one bin and within 1 %.
