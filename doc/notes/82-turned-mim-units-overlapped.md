# Turned MIM units overlapped their neighbours

The first drawing of cap_array placed every unit by its bottom plate's edges, and turned units sideways where their top plate had to reach the gap on their right. KLayout then found 3,780 places of via3.1_b (a via3 longer than 0.2 um) and Magic found metal4 spacing errors in the shunt array, and LVS shorted every port of the cell together on the substrate's net. Magic's rule capm.11 (1.34 um from a MIM to unrelated metal3) also failed in 54 places where the bottom-plate tabs of one row came down next to the row below.

**Cause.** Magic places an instance by its boundary, and the kit's generator draws that boundary from the bottom plate's left edge to 0.2 um past the top plate, short of the bottom plate's contact strip on the right. A turned unit therefore landed 1.46 um to the left of its place, over its neighbour's contact strip. The tabs ended on buses that started 1.2 um into an 6.4 um channel, 1.05 um from the MIM below.

**Fix.** A turned unit is placed by its boundary's right edge (w/2 - 0.53 um from its centre). The channels are 8 um high with their first bus 1.8 um in. DRC (KLayout and Magic) and LVS of cap_array pass in `signoff run signoff/core.toml --only drc,lvs`.
