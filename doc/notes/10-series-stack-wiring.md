# Stabilizer bias sinks gave 240 nA

The ibstab outputs sank 240 nA instead of 20 nA.

**Cause.** The twelve long units meant to be in series were each wired from their drain to vss, so they were in parallel.

**Fix.** Each unit's source is chained to the next unit's drain.
