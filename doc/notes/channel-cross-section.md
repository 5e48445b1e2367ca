# Package trace cross-section

The package trace is a fine copper strip centred between two return planes in a homogeneous dielectric, with one aggressor on each side. The strip is wide against the dielectric on either side, so its impedance is low and its series resistance large against its inductive reactance at 800 MHz. The line is therefore RC-dominated, and its loss rises with frequency. `spice/channel_3line.spice` computes every per-unit-length figure from the cross-section below, and `spice/channel_line.spice` uses the same cross-section for one strip alone.

The capacitance follows S. B. Cohn, "Problems in Strip Transmission Lines" (IRE Transactions on Microwave Theory and Techniques, March 1955), wide strip of finite thickness, valid for W/(b - t) above 0.35. It is the sum of two parallel plates and four fringing capacitances,

C = 4 e (W/(b - t) + C'f/e), with C'f/e = (2 r ln(r + 1) - (r - 1) ln(r^2 - 1))/pi and r = b/(b - t),

where b is the spacing of the planes and t the strip thickness. Because the dielectric is homogeneous, L times C is the permittivity over c squared, which gives the external inductance. The coupling coefficient follows S. B. Cohn, "Shielded Coupled-Strip Transmission Line" (IRE Transactions on Microwave Theory and Techniques, October 1955), even and odd mode impedances of zero-thickness strips, with the elliptic integral ratio in the closed form of W. Hilberg, "From Approximations to Exact Relations for Characteristic Impedances" (IEEE Transactions on Microwave Theory and Techniques, May 1969). The inductive and capacitive coupling coefficients are equal. The closed form of H. A. Wheeler, "Transmission-Line Properties of a Strip Line Between Parallel Planes" (IEEE Transactions on Microwave Theory and Techniques, November 1978), gives 13.81 ohm for the same section, 0.4 % below Cohn's, in a numpy evaluation made outside the project.

| cross-section | value |
|---|---|
| strip width | 12 um |
| strip thickness, effective, fitted | 0.6878 um |
| spacing to each neighbour, edge to edge | 6 um |
| dielectric from strip face to each plane | 2 um |
| permittivity at 800 MHz | 3.5 |
| loss tangent at 800 MHz | 0.02 |
| copper resistivity at 27 C | 1.771e-8 ohm m |
| copper temperature coefficient | 0.39 %/K |

The thickness is the one fitted figure. It sets R_dc so that the ladder's own ac analysis gives the victim 7.1 dB of loss at 800 MHz against 50 ohm at 27 C, with the aggressors terminated. The return planes are taken as lossless.

The fitted 0.6878 um is an effective thickness that stands in for the package's loss, not the copper of a package. An organic package's copper is 2 to 15 um thick. Section Copper of 2 um gives what the same cross-section does with real copper, where the line keeps little post-cursor for the DFE (design review, case L6).

| per mm, from the cross-section | value |
|---|---|
| impedance, lossless (cross-section formula) | 13.86 ohm |
| capacitance at 800 MHz | 0.450 pF |
| external inductance | 0.0865 nH |
| internal inductance of the strip, low frequency | 0.0060 nH |
| coupling coefficient to each neighbour | 0.0019 |
| R_dc at 27 C, from the effective thickness | 2.146 ohm |
| delay of the dielectric | 6.24 ps |

At 800 MHz the strip's R_dc is 4.6 times its inductive reactance, and the diffusion length sqrt(2/(omega R C)) is 20.3 mm, about the length of the trace. At 10 MHz the line is the divider of its 42.9 ohm against the two 50 ohm ends. The design review found 15 ohm to give 3.69 dB of rise from 10 MHz to 800 MHz and the rise to fail at 16 ohm. The 13.86 ohm section leaves margin on both the rise and h1.

## Ladder

Each of the twenty 1 mm sections lumps the series loss of each strip in two halves, the mutual inductance and the dielectric loss, and a lossless T line (rel=10) between the halves carries the rest of the self inductance and the bulk of the capacitance to ground. The strip's internal impedance is R_dc (kt/2) coth(kt/2), with k = (1 + j)/skin depth, and two R-L branches fit it. Every resistor carries copper's temperature coefficient about 27 C, so the trace follows the corner's temperature.

A section of 1 mm is a twentieth of the diffusion length at 800 MHz. A copy of the ladder with forty 0.5 mm sections, run outside the project, moves the loss at 800 MHz by -0.0025 dB, the loss at 10 MHz by less than 0.0001 dB and h1 at tt from 16.790 to 16.782 mV, both read outside signoff with the corner header of `simulation/spice.py`.

## Results

Figures from `signoff sim signoff/lane.toml channel --corner c` on the schematic. Impedance and delay are sqrt(L/C) and sqrt(LC) of the L and C that the bench extracts from the victim's open and short input impedances at 1 GHz, so they include the strip's internal inductance, which raises the ladder's impedance over the formula's by 3.6 %.

| corner | trace temperature | loss at 10 MHz | loss at 800 MHz | rise | impedance | over the formula | delay | pad capacitance |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 3.10 dB | 7.10 dB | 4.00 dB | 14.36 ohm | 1.036 | 6.45 ps/mm | 214 fF |
| ss | 105 C | 3.86 dB | 8.17 dB | 4.31 dB | 14.37 ohm | 1.037 | 6.45 ps/mm | 246 fF |
| ff | 0 C | 2.83 dB | 6.71 dB | 3.89 dB | 14.36 ohm | 1.036 | 6.45 ps/mm | 184 fF |

The pulse check (`signoff sim signoff/lane.toml channel_pulse --corner c`, schematic) sends one 625 ps bit of 0.6 V with 60 ps edges from a 50 ohm source through pads, trace, pad and rx_term, and samples at the received pulse's peak and at the decision instant below. It runs the bare trace between 50 ohm ends in the same deck, compares that transient with the inverse FFT of the trace's S21 times the source's spectrum over 4096 points of 5 ps, and fails when they differ by more than 1 % of the bare pulse's peak. Crosstalk is from both aggressors pulsed together with the victim held low, as one pulse at the victim's cursor and as the sum of every bit at its worst sign, at the cursor and at the worst phase of the UI. The deck costs about 115 CPU seconds a corner.

| corner | h-1 | h0 | h1 | h2 | crosstalk at the cursor | worst, at the cursor | worst over the UI | against the FFT |
|---|---|---|---|---|---|---|---|---|
| tt | 0.07 mV | 189.4 mV | 16.78 mV | 2.02 mV | 0.18 mV | 0.36 mV | 0.72 mV | 0.14 % |
| ss | 0.15 mV | 184.5 mV | 21.89 mV | 3.13 mV | 0.21 mV | 0.44 mV | 0.73 mV | 0.11 % |
| ff | 0.04 mV | 181.0 mV | 12.65 mV | 1.32 mV | 0.14 mV | 0.29 mV | 0.70 mV | 0.16 % |

The decision instant is the one that training's rules pick on this pulse alone (training sequencer, section Sweep and pick). Over every tap, the lowest first, the bench takes the widest run of open sampling instants. It sets the tap to half the first post-cursor at that run's middle, and the decision instant is the middle of the widest run at that tap. An instant is open when the noise-free eye of the worst pattern of the other cursors is open, with ideal slicers at the mid level plus and minus the tap after a 1 and a 0. Instants are searched 1 ps apart over one UI either side of the peak, and taps 0.1 mV apart. The pulse creeps up to its peak, so the eye's middle lies well before the peak, where the first post-cursor is about twice its value at the peak. Training centres h1 on that post-cursor.

| corner | decision instant against the peak | h0 there | h1 there | h2 there |
|---|---|---|---|---|
| tt | -207.0 ps | 168.5 mV | 35.46 mV | 3.96 mV |
| ss | -186.5 ps | 163.5 mV | 40.25 mV | 5.50 mV |
| ff | -220.0 ps | 162.0 mV | 30.02 mV | 2.81 mV |

The lane's own decision instant also depends on the far-end driver's pulse, the delay line's steps, the slicers' offsets, noise and jitter, none of which this bench has. The design review read the lane of the clean-clone run of b6e05c7 at tt deciding about 129 ps before its own pulse's peak, with h1 of 33.8 mV there (case L6). Requiring the eye to be open by 2 to 40 mV in place of any opening moves the bench's instant at tt by at most 2 ps (the bench's function on the record of the tt run, outside the project).

The coupling formula is for strips of zero thickness and leaves out the side walls. Their parallel-plate bound, e t/s per side, is under 1 % of the strip's capacitance, so the crosstalk stays well below the plan's budget even if it is understated.

## Copper of 2 um

The same cross-section with 2 um of copper, and a strip narrowed until it keeps 7.1 dB at 800 MHz with that copper, at tt on the schematic. The width is from a sweep of the channel bench (`signoff sim signoff/lane.toml channel --corner tt --at channel_thickness=2u --at channel_width=1.55u,1.58u,1.6u,1.62u`), which gives 7.19, 7.10, 7.04 and 6.99 dB. Both runs change the cross-section only through the parameters of `spice/channel_3line.spice`.

| section | width | loss at 10 MHz | loss at 800 MHz | rise | impedance, formula | impedance, ladder at 1 GHz | h0, h1, h2 at the peak | decision instant against the peak | h1 there |
|---|---|---|---|---|---|---|---|---|---|
| 2 um of copper | 12 um | 1.20 dB | 4.73 dB | 3.53 dB | 13.11 ohm | 14.46 ohm | 240.2, 17.10, 1.95 mV | -247.5 ps | 41.43 mV |
| 2 um of copper, narrowed | 1.58 um | 6.53 dB | 7.10 dB | 0.57 dB | 40.78 ohm | 50.37 ohm | 140.2, 0.57, 0.09 mV | -237.5 ps | 2.78 mV |

| section | commands |
|---|---|
| 2 um of copper | `signoff sim signoff/lane.toml channel --corner tt --at channel_thickness=2u`, `signoff sim signoff/lane.toml channel_pulse --corner tt --at channel_thickness=2u` |
| 2 um of copper, narrowed | `signoff sim signoff/lane.toml channel --corner tt --at channel_thickness=2u --at channel_width=1.58u`, `signoff sim signoff/lane.toml channel_pulse --corner tt --at channel_thickness=2u --at channel_width=1.58u` |

With real copper the 12 um strip loses too little to meet the specification's 7 dB. The strip that keeps the loss is nearly flat, its loss almost all the divider of its R_dc against the 50 ohm ends, and its pulse leaves the DFE almost nothing to cancel. So a physical 20 mm fine line at this rate needs little equalisation, and the effective thickness keeps the post-cursor that the DFE, its tap and its selection need to be exercised (design review, case J1). The narrow strip's internal inductance is about half its external inductance, so its ladder reads 24 % above the formula's impedance, outside the 10 % that the project's impedance row allows. Its crosstalk summed at the worst phase of the UI is 6.34 mV, about nine times the fitted section's.

## Received level

The received mid level is half the settled high level after 20 ns of ones, with the low level after 20 ns of zeros, from `benches/channel_level.sp` (`make block BENCH=channel_level CORNER=c`, schematic). The deck sends the bits through tx_lane, pads, channel_3line, pad and rx_term. It also measures the far end's Thevenin source through its pad into 50 and 100 ohm, the trace's DC resistance and the termination through its pad, so that cases with the dies and the trace at different corners are combined on the DC path as half of V_open R_term/(R_source + R_trace + R_term). The DC path reads 0.4 to 0.5 % above the long runs at the three corners.

| corner | far-end open voltage | far-end source | trace | termination | mid level, long runs | over vddl |
|---|---|---|---|---|---|---|
| tt | 591.8 mV | 48.9 ohm | 42.9 ohm | 50.2 ohm | 104.1 mV | 0.173 |
| ss | 557.7 mV | 57.2 ohm | 56.0 ohm | 58.1 ohm | 94.1 mV | 0.165 |
| ff | 627.0 mV | 41.6 ohm | 38.4 ohm | 43.1 ohm | 109.4 mV | 0.174 |

On the DC path, the far end at ff with the receiver at ss and the trace at 0 C gives the highest mid level, 131.9 mV or 0.231 of the receiver's vddl. The far end at ss with the receiver at ff and the trace at 105 C gives the lowest, 77.0 mV or 0.122 of the receiver's vddl.
