# Charge amplifier: finger width of sg13_lv devices

**Seen.** A first input pair drawn as one finger of 40 um (W/L = 80) needed about 0.6 V of VSG at 10 uA, more than a finger of 10 um at the same W/L. At ss and 1.08 V that left no headroom for the tail source.

**Cause.** In the kit's PSP models the drain current per micron collapses once a single finger is wider than about 10 um. At VSG = 0.5 V and L = 1 um, a PMOS gives 1.04 uA/um at W = 10 um, 0.81 uA/um at 20 um, 0.087 uA/um at 40 um and 0.012 uA/um at 80 um. NMOS devices behave the same way. With the same total width split into fingers (W = 40 um, ng = 4) the current per micron is the 10 um value again.

**Fix.** Every device in segcal_csa and segcal_follower keeps W/ng at or below 10 um. For ng above 1 the junction areas and perimeters follow the kit's own multi-finger formulas, with the source on the outer strips.
