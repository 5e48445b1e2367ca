# Internal inductance of the strip

The skin branches carry the strip's internal inductance, mu0 t/(12 W) at low frequency, 0.0060 nH/mm at the effective thickness of 0.6878 um that stands in for the package's loss (design note "Package trace cross-section"). It adds to the 0.0865 nH/mm of external inductance that the cross-section gives, so the ladder's L at 1 GHz is about 0.093 nH/mm, its delay 6.45 ps/mm rather than the dielectric's 6.24 ps/mm, and its impedance 3.6 % above the formula's. L times C matches the permittivity for the external part alone, which is what the cross-section's formulas give. The project's impedance row therefore holds the ladder to its formula within 10 %, not to the formula exactly.
