# Transient step as a time-step cap

A .tran print step of 1 ps also caps ngspice's internal step at 1 ps, which made the demux bench take 3 minutes. A 10 ps step takes 1.6 minutes with the same result.
