# Codes read during a tracking burst

The logic bench read each lane's codes at a fixed time after the last lane finished training, with tracking still on. During a burst a lane drives the probe codes, the delay at the early or late probe and the offset at the low or high probe, and CODES0, TRIM0 and TRIM1 return them. When the second pass over sweep candidates made training longer, the bench read probe codes from some lanes (`python3 -m logic.bench --tables build/run/model/ber-tt/tables.npz`). The drift case read delay code 51, four codes above the trained code although the clock path had lengthened by 200 ps, and counted 7 errors in 65536 bits there. Two behavioural lanes of the sixteen-lane case read common offsets of 14 and -13, at which the bench found no error-free run around the delay.

The bench now clears the track enable bit of every lane and waits 2000 host cycles, longer than a burst and the lock after it, before it reads the codes. The lanes then hold their centre codes.
