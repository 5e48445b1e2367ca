# Training on the rebuilt tables

After the clock table was read one period after code 1 settles, `make ber TARGET=1e-12` built new tables at tt and ss and trained one lane on each.

At tt the lane trained (delay 31, h1 15, ref_code 3, trims 36). On the same tt tables the logic bench (`python3 -m logic.bench --tables build/run/model/ber-tt/tables.npz`) trained 11 of its 16 model lanes. Five ended in the fail state, two at delay code 89 (one of them with every trim saturated at 63 and a common offset of 34) and three near code 51. On the tables of an earlier tt run, made before the delay line was rebuilt, all 16 had trained.

At ss the sequencer picked delay code 69, which the model puts 142 ps after the pulse's peak, where its estimate is near 7e-3, and then timed out waiting for lock.

## Cause

The model's pulse at tt stands within 20 % of its peak for about 550 ps of the 625 ps UI, so the eye is open over most of the UI and the closed band between two eyes, where the sample passes from one bit to the next, is one or two delay codes wide at steps of 7 to 19.5 ps. The band lies about 125 ps after the peak, at the end of the pulse's flat top, at codes 10, 53, 89 and 125 at tt.

The sweep counts errors over 4 words a point. The trace case of the logic bench recorded every point of one lane's sweep. At tt the band was a single code in most h1 rows, with 1 to 63 errors, and a code with a few errors in one h1 row can read clean in another. When it reads clean, the two eyes beside it form one run of about 76 codes against 42 for a real eye, the pick takes it as the widest, and its centre lies next to the band (codes 51 and 52) or inside it (code 89). A lane at code 89 could not lock, and the lane whose trims saturated at 63 had swept its common offset at that code, where no offset is error-free, so the raise of h1 ran to code 31 and left the offset at the top of its sweep. At ss lane 0's sweep read code 70 clean at h1 codes 6 and 7 and joined the runs 45 to 69 and 71 to 93 into one of 49 codes, whose centre 69 is where lock timed out. LaneModel over 2048 bits a point puts the bands at the same codes at both corners. The tables made before the delay line was rebuilt were not traced.

## Fix

A candidate run is measured again with 64 words at each code, from the failing code below it to the failing code above it, and only runs that failing codes of this second pass bound on both sides are compared with the best ("Training sequencer", section "Sweep and pick"). The pass runs when the sweep sees a candidate wider than the run that gave the best so far, which made 16 behavioural lanes train in 160000 host cycles against 94000 before.

The logic bench's sixteen-lane case now holds a behavioural lane whose eye of about 70 codes has its middle code 68 wrong once in 100 bits, and the case split_eye passes only when that lane trains centred in one of the two halves. With the sequencer as it was, the same case picked code 69 and failed (`logic.train.simulate` of the lanes case alone on a copy of the tree).

## Results

One lane trained with `python3 -m logic.train --tables build/run/model/ber-CORNER/tables.npz --lanes 1`, and the logic bench ran with `python3 -m logic.bench --tables` on the same files. The sample time is LaneModel.margins at the trained codes, against the pulse's peak.

| tables | one lane, delay and h1 | sample time | bench, model lanes trained | bench cases failed |
|---|---|---|---|---|
| tt | 32 and 10 | -205 ps | 16 of 16 | 0 of 14 |
| ss | 27 and 12 | -191 ps | 16 of 16 | 0 of 14 |
| ff | 82 and 9 | -192 ps | not run | not run |

At ff the eye below the band at codes 53 to 57 reaches code 0, so the pick takes the next one.

The h1 codes above come from the pick before h1 centring. The design note "h1 centring" gives the codes that training finds on the same tables now.
