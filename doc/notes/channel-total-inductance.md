# Internal inductance of the skin branches

The skin branches add internal inductance. Taking 0.40 nH/mm as the external inductance alone made the total 0.56 nH/mm and pushed the fitted C to 0.459 pF/mm. The series inductor is now chosen so that the total at 800 MHz is 0.40 nH/mm.
