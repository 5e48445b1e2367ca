# Trim step grown by the wider tail

The 40 um tail that speeds the decision raised the trim step at tt from 2.14 to 2.58 mV (`slicer`, schematic), which would put the fast corner above the 3.0 mV limit. The varactors, including the fixed and dummy units on the other node, were made 0.19 um long instead of 0.2 um, which scales the step and keeps code 32 at the centre. At 0.18 um the ss range above code 32 fell to 45.8 mV.

The wider input switches of the note on reset charge in the other phase's aperture later raised the step at ff to 3.16 mV, and the varactors are now 0.17 um long (figures in that note).
