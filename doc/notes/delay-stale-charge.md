# Stale charge on a binary carry

A binary carry swapped units in 31 stages while clock edges were in flight, and the newly connected capacitors held old charge, so pulses still came out 45 ps short. A registered count per stage now makes carries into bits 5 and 6 touch only two stages, and a carry into bit 4 stays within one step.
