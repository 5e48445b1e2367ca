# Coarse reference code of the threshold DAC

## Design

The received mid level is set by the far die's driver, the trace and the near die's termination, and it can lie on either side of the DAC's 0.165 vddl. The 3-bit ref_code moves Vref both ways so that the four slicer trims keep their range for mismatch. Vref sits 35 units above vss on a string of unit poly resistors, and ref_code inserts a chosen length of further units between the top of the string and vddl. Inserting resistance scales the whole string, so Vref and the h1 step move together, as the received swing and its first post-cursor do. A shift of the taps is not possible, because the lowest tap sits only 4.5 units (12.7 mV at tt) above vss.

A chain of seven segments hangs from the top of the string. Its eight ends, ref_tap7 at the top of the string down to ref_tap0 at the far end of the chain, go to a three-level tree of NMOS pass switches, and the tree connects exactly one of them to vddl. Every code therefore carries the string current through three switches, 20 um wide, and the segments beyond the selected end carry none. The switches are NMOS alone, because every node they pass lies near vddl, where an NMOS gate has 1.2 V of drive and a PMOS gate only vddl, so a PMOS half would add capacitance and little conductance.

Vref goes with the inverse of the string's length, so the segments grow toward ref_tap0 to keep the steps nearly equal. The default code 4 inserts 61 units and leaves the string at 211 units, where the h1 rows are measured.

| ref_code | units inserted | Vref over vddl, resistors alone |
|---|---|---|
| 0 | 325 | 0.0737 |
| 1 | 212 | 0.0967 |
| 2 | 142 | 0.1199 |
| 3 | 95 | 0.1429 |
| 4 | 61 | 0.1659 |
| 5 | 36 | 0.1882 |
| 6 | 16 | 0.2108 |
| 7 | 0 | 0.2333 |

The three switches add about 0.8 unit at tt, which lowers every code slightly. The segment sizes are written in cells/rx_dac_schematic.py, which generates the schematic.

| port | direction | function |
|---|---|---|
| ref_code2 to ref_code0 | input, vdd levels | coarse Vref, one of eight segment ends, default 4 |

## Range

ref_code 0 must lie at or below the lowest received mid level over vddl, and ref_code 7 at or above the highest. The levels come from `benches/channel_level.sp` (`make block BENCH=channel_level CORNER=c`), which sends long runs of ones and zeros through tx_lane, pads, channel_3line and rx_term at one corner and takes half of the settled high level, and the skewed cases combine its DC path figures. Each is given against the receiver's vddl.

| far end | receiver | trace | mid level | over the receiver's vddl |
|---|---|---|---|---|
| tt | tt | 27 C | 104.1 mV | 0.173 |
| ss | ss | 105 C | 94.1 mV | 0.165 |
| ff | ff | 0 C | 109.4 mV | 0.174 |
| ss | ff | 105 C | 77.0 mV | 0.122 |
| ff | ss | 0 C | 131.9 mV | 0.231 |

ref_code_top holds code 7 at or above 0.231. ref_code_reach keeps the lowest code at or below 0.0749, the lowest mid level of the earlier flat line, which the RC line's 0.122 leaves well inside.

## Results

Vref from `signoff sim signoff/lane.toml h1_dac --corner c`, schematic, h1 code 0.

| ref_code | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|
| 0 | 44.14 | 41.90 | 46.37 |
| 1 | 57.89 | 54.95 | 60.82 |
| 2 | 71.73 | 68.08 | 75.38 |
| 3 | 85.44 | 81.09 | 89.81 |
| 4 | 99.16 | 94.10 | 104.24 |
| 5 | 112.43 | 106.68 | 118.21 |
| 6 | 125.91 | 119.45 | 132.41 |
| 7 | 139.28 | 132.11 | 146.48 |

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| Vref over vddl at ref_code 4 | 0.1653 | 0.1651 | 0.1655 | vref_default |
| largest ref_code step (mV) | 13.84 | 13.13 | 14.55 | ref_code_step |
| ref_codes whose Vref falls | 0 | 0 | 0 | ref_code_monotonic |
| Vref over vddl at ref_code 0 | 0.07356 | 0.07351 | 0.07360 | ref_code_reach |
| Vref over vddl at ref_code 7 | 0.2321 | 0.2318 | 0.2325 | ref_code_top |
| lowest h1 threshold (mV) | -1.42 | -1.34 | -1.49 | h1_low |
| highest h1 threshold (mV) | 86.41 | 82.00 | 90.84 | h1_high |
| largest h1 step (mV) | 2.83 | 2.69 | 2.98 | h1_step |
| h1 codes whose threshold falls | 0 | 0 | 0 | h1_monotonic |

The steps are largest at ff because vddl is 0.63 V there. Three mismatch samples at tt (`signoff sim signoff/lane.toml h1_dac --corner tt --samples 3`) put the largest step at 13.94 mV or less, ref_code 0 at 0.07384 vddl or less and ref_code 7 at 0.2322 vddl or more. The four crossings of benches/crossed_corners.toml are in the design note "Crossed corners".

## Earlier arrangement

The first ref_code inserted binary segments of 30, 68 and 170 units, each shorted by a switch while its bit was high. Its default code 7 shorted every segment, so the default was also the top, 0.165 vddl, and ref_code could only lower Vref. A faster far end than receiver raises the mid level above that top (design review, case K1), and the common trim offset would then have to supply the difference. Binary segments can't serve both ways, because equal resistance steps from 0.074 to 0.23 vddl make the top step more than twice the mean. The eight-way tree and graded segments replaced them.
