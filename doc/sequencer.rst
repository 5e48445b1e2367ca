Training sequencer
==================

Every lane of ``rx_logic`` has its own sequencer (``rx_sequencer``), and all of them run on the host's 100 MHz clock, which keeps counting when a forwarded clock is lost. A lane's decisions arrive as ``dout[7:0]`` on its own 200 MHz clock. The gearbox packs two bytes into a 16-bit word with bit 0 the earliest, a FIFO with Gray-coded pointers and two-flop synchronisers carries the word into the host clock domain, and a self-synchronising PRBS7 checker predicts each bit from the received bits 6 and 7 before it. The checker counts the mismatches of a word, counts a word without a one as 16 errors, and declares lock after a run of clean words. The sequencer steps through the states below, measuring at each code setting after it has discarded the words still in flight.

Data path
---------

.. list-table::
   :header-rows: 1

   * - module
     - clock
     - function
   * - ``rx_gearbox``
     - lane
     - two bytes of ``dout`` into one word every second lane cycle
   * - ``rx_fifo``
     - lane, host
     - eight words, Gray pointers, sticky overflow flag, level in the host domain
   * - ``rx_clock_monitor``
     - lane, host
     - clock present while a lane-clock divider toggles within 16 host cycles
   * - ``prbs7_checker``
     - host
     - errors of each word, lock, restart input
   * - ``prbs7_generator``
     - host
     - 16 bits of PRBS7 a cycle (x^7 + x^6 + 1) for the far end
   * - ``rx_sequencer``
     - host
     - training, tracking and the code outputs
   * - ``rx_registers``
     - host
     - register bus for all lanes
   * - ``rx_logic``
     - both
     - 16 lanes and the registers

The code outputs of a lane are registers. The delay code leaves the sequencer in Gray code, because rx_dly synchronises it on the forwarded clock, and it moves by one step per host cycle at most, so a synchroniser never sees more than one bit change.

States
------

.. list-table::
   :header-rows: 1

   * - code
     - state
     - what it does
   * - 0
     - idle
     - after reset, adds up the checker's errors in ERRORS until CTRL is written
   * - 1
     - cal
     - offset calibration of the four slicers
   * - 2
     - ref
     - coarse threshold centring with ref_code
   * - 3
     - sweep
     - delay and h1 sweep and the pick, then one delay row at the centred h1
   * - 8
     - h1
     - h1 centring at the picked delay, and again at the trained delay
   * - 4
     - centre
     - fine threshold centring with a common trim offset
   * - 5
     - lock
     - wait for the checker's lock at the chosen codes
   * - 6
     - track
     - periodic probing of the eye's edges
   * - 7
     - fail
     - held until the next start

A write of CTRL with its start bit restarts training from any state and clears done, fail, timeout, lock and cal_fail.

Calibration
~~~~~~~~~~~

The calibration switch is on, h1 is at code 0 and force_en is set. With force_val at 1 the two hi slicers are calibrated together, phase a on the even bits of each word and phase b on the odd bits, and then the two lo slicers with force_val at 0. Each 6-bit trim is found by successive approximation from the top bit, with a majority of the decisions of ``CAL_WORDS`` words at each trial code. A slicer whose decisions lean to 1 needs its trip point raised, which is a higher code unless the trim polarity bit of CTRL is set. One more majority is taken at the final code. A slicer's cal_fail bit is set only when that code is 0 or 63 and the last majority still points beyond it, and any cal_fail ends training in the fail state.

Coarse centring
~~~~~~~~~~~~~~~

With the calibration switch off, force_en still set, force_val at 0 and h1 at code 0, each lo slicer decides against Vref alone. Because PRBS7 has as many ones as zeros and its ISI is symmetric about the mid level, the share of ones is near one half whenever Vref lies inside the eye's vertical opening, at any sampling phase. The sequencer counts the ones among the decisions of ``CAL_WORDS`` words at each of the eight ref codes, and takes the middle of the widest run of codes within ``REF_TOLERANCE`` ones of one half, the lower of two middles and the earliest of equal runs. Where no code comes that near, it takes the code nearest one half. This comes before the sweep, so that a mid level far from the default Vref can't close the eye in the whole sweep.

Sweep and pick
~~~~~~~~~~~~~~

The delay code first walks to 0. The sweep then visits every delay code at each h1 code from 0 to 31, upward on even h1 codes and downward on odd ones, so the delay code moves one step at a time and stays at its end code while h1 steps. Errors are counted at every point over the words per point of CTRL, without waiting for lock. An error-free run of delay codes is a candidate when errors bound it on both sides, so a run touching code 0 or 127 is never one.

A candidate wider than the run that gave the best so far, both as the sweep saw them, is measured again before the sweep goes on. The delay code walks back to the failing code below the candidate, steps upward through the run to the failing code above it with ``VERIFY_WORDS`` words at each code, and walks back to where the sweep left off. A run of this second pass counts only when codes that fail in the same pass bound it on both sides. Its widest run, the earliest of equal width, becomes the best when it is wider than the best so far. Between two eyes the closed band can be a single delay code wide, and a short point there often reads clean, which joins two eyes into one run whose centre lies in the closed band. The longer window sees that code's errors and splits the run. A bounding code that reads clean in the longer window, such as code 0 below an eye that goes on past it, leaves the run beside it without a bound.

The pick is the widest confirmed run, the earliest of equal width, and the h1 code where it was found. Many h1 codes give runs of the same width, so the pick tells little about the first post-cursor. The delay is set to the run's centre, and h1 is centred there as described below. The sweep then runs once more over every delay code at the centred h1 alone, where the eye is widest, and picks again by the same rules. Its run's centre becomes the trained delay, and the first failing codes either side are kept as the tracker's probes. The first post-cursor at the sampling instant falls as the delay moves later on the RC line, so h1 is centred once more at the trained delay and that centre is the trained h1. When that row holds no bounded run, the first pick's delay and its h1 stay.

H1 centring
~~~~~~~~~~~

h1 is centred vertically as the delay is centred horizontally. In the DFE the hi slicer decides after a 1 at Vref plus h1 and the lo slicer after a 0 at Vref minus h1, so a code passes while its tap lies within the half opening of the eye around the first post-cursor. The passing codes are centred on the post-cursor, and an offset of Vref from the mid level only narrows them. Each code is measured over ``VERIFY_WORDS`` words. The sequencer measures the picked code, steps h1 down until a code fails or code 0 passes, and then up from the pick until a code fails or code 31 passes. The trained h1 is the middle of the passing codes, the lower of two middles.

When the post-cursor is smaller than the half opening, code 0 passes and the lower edge lies below the DAC's range. It is then found in forced mode, where one slicer decides every bit. The bits after a 0 then meet the hi slicer's threshold h1 above Vref on an eye that the post-cursor has moved down, as a DFE tap of the opposite sign would place it. h1 code 0 lies half a step below zero, so forced code c stands for DFE code 1 - c. The sequencer steps h1 up from code 0 with force_val at 1 and then at 0, each until a code fails, and takes the lower of the two last passing codes. The forced slicer on the side to which Vref is off from the mid level fails first, as the DFE's own upper edge does, so the mirror of the lower code is the DFE's lower edge. A middle below code 0, from a negative post-cursor, becomes code 0.

When code 31 passes as well, the upper edge lies beyond the DAC's range and the middle of the passing codes falls low. Both edges then come in by the same amount when the four trip points move together toward the side of the eye that binds them. With Vref above the mid level the hi slicer binds both the DFE's upper edge and the forced edge, and with Vref below it the lo slicer does, so the forced slicer that failed first tells the side. The sequencer adds ``LEVEL_SHIFT`` trim steps of common offset toward that side and measures both edges again from the middle it found. It repeats this up to ``LEVEL_SHIFTS`` times while code 31 still passes and no trim would leave its range, takes the middle of the last pass, and returns the offset to zero. Forced edges cut alike at code 31 leave the side unknown, and the offset then rises, so the next pass tells it. When the middle of the last pass fails with the offset applied, the middle before it stays.

The first failing codes either side of the trained h1, the lower one possibly mirrored, are kept as the tracker's h1 probes. They are those of the first pass, without common offset. When the picked code itself fails over the longer window, the pick is kept and h1 is not tracked.

Fine centring
~~~~~~~~~~~~~

A common offset is added to the four calibrated trims, and each sum saturates at 0 and 63. At an h1 code ``CENTRE_RAISE`` above the trained h1, the offset is swept from the value that brings the lowest trim to 0 up to the value that brings the highest to 63, so no trim saturates inside the sweep. The widest error-free run of offsets is centred. When that run reaches either end of the sweep, a failing edge lies outside some slicer's trim range, and the sweep repeats at an h1 code ``CENTRE_STEP`` higher. A run still at an end with h1 at code 31, or no error-free offset at all, ends in the fail state. The first failing offsets either side are kept as the tracker's threshold probes.

Lock and tracking
~~~~~~~~~~~~~~~~~

At the trained delay and h1, the chosen ref_code and the centred offset, the checker is restarted after the discard and must lock within the lock time-out. Lock sets done and lock and enters tracking. Tracking waits ``TRACK_PERIOD_WORDS``, then takes a burst of measurements of ``TRACK_WORDS`` each. The delay code walks to the early probe and then to the late probe, and at the raised h1 the offset is set to its low probe and then its high probe. At the centred delay and offset h1 is then set to its upper probe and to its lower probe. A lower probe below code 0 is measured at its mirrored code in forced mode, once with force_val at 1 and once at 0, and the two counts are added. Each forced slicer puts at risk only the bits that follow one value, so together they match the bits at risk at the upper probe.

Each probe follows its own edge of the eye. After a clean burst it moves one step outward, and after a burst with errors one step inward, but never onto the centre. The centre then moves one step toward the middle of its two probes when that middle lies a step or more away. The delay probes never reach code 0 or 127. The offset probes stay within 63 steps of zero. The upper h1 probe stays at or below code 31 and the lower one at or above code -30, which is code 31 mirrored, and h1 moves only while neither h1 probe sits at that end of its range and stays within ``TRACK_H1_RANGE`` codes of its trained code. The raised h1 of the offset probes moves with h1. Every probe starts at the first failing code or offset either side of its trained run.

Probes held at a fixed distance from the centre, whose error counts are balanced, tell the centre's position only while they sit on the eye's edges. A probe inside a closed region counts errors near its largest, so the difference of two such counts is noise and the centre walks at random. An eye that is open over nearly a whole UI has closed bands only a few delay codes wide, in which both delay probes start, and an eye that shrinks, as the pulse does from 1.89 V and 0 C to 1.71 V and 105 C, leaves both offset probes and both h1 probes deep in the closed region. A probe that follows its edge stays on it in both cases.

The lane then locks again with the same time-out, so the sample follows the centre of the eye as the clock path, the mid level and the post-cursor drift. Tracking runs only while the track enable bit of CTRL is set.

Time-outs
~~~~~~~~~

Every state but idle and fail expects words. When no word reaches the sequencer within the watchdog count, for example when the forwarded clock stops, the lane enters the fail state with timeout set. This covers every measurement and walk of h1 centring and of a tracking burst, and every lock after a burst waits at most the lock time-out. The register bus runs on the host clock and stays readable.

Counts
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - unit
   * - discarded after every code change (``DISCARD_WORDS``)
     - 16
     - words
   * - per calibration and ref majority (``CAL_WORDS``)
     - 8
     - words
   * - per code of a candidate's second pass and of h1 centring (``VERIFY_WORDS``)
     - 64
     - words
   * - per sweep and centring point, CTRL default
     - 4
     - words
   * - watchdog (``WATCHDOG_CYCLES``)
     - 256
     - host cycles
   * - lock time-out (``LOCK_TIMEOUT_CYCLES``)
     - 4096
     - host cycles
   * - clean words in a row for the checker's lock (``LOCK_WORDS``)
     - 64
     - words
   * - between tracking bursts (``TRACK_PERIOD_WORDS``)
     - 512
     - words
   * - per tracking probe (``TRACK_WORDS``)
     - 32
     - words
   * - h1 tracking range either side of the trained code (``TRACK_H1_RANGE``)
     - 8
     - codes
   * - first h1 raise for centring (``CENTRE_RAISE``)
     - 1
     - codes
   * - further h1 raise (``CENTRE_STEP``)
     - 1
     - codes
   * - common offset of an h1 centring pass beyond code 31 (``LEVEL_SHIFT``)
     - 8
     - trim steps
   * - such passes at most (``LEVEL_SHIFTS``)
     - 3
     -
   * - ones from one half still counted as half (``REF_TOLERANCE``)
     - 8
     - decisions
   * - ref_code after reset (``REF_DEFAULT``), Vref at 0.165 vddl
     - 4
     -
   * - delay code after reset (``DELAY_START``)
     - 64
     -

The discard exceeds the latency from a code change to the checker, which the logic bench measures with the loop closed.

Registers
---------

The bus runs on the host clock. A write takes effect at the clock edge on which ``bus_write`` is high, and read data appears one cycle after the lane and address. Reads of TRIM and CODES return the codes the lane drives, and writes to them set the override codes.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - access
     - bits
   * - 0
     - CTRL
     - read, write
     - 0 start (reads 0), 1 override, 2 force_en, 3 force_val, 4 cal, 5 trim polarity, 6 track enable, 7 reserved (reads 0), 15 to 8 words per point
   * - 1
     - STATUS
     - read
     - 3 to 0 state, 4 done, 5 fail, 6 timeout, 7 lock, 8 clock present, 12 to 9 cal_fail (hi_a, lo_a, hi_b, lo_b)
   * - 2
     - FIFO
     - read
     - 3 to 0 level, 4 overflow
   * - 3
     - TRIM0
     - read, write
     - 5 to 0 trim_hi_a, 13 to 8 trim_lo_a
   * - 4
     - TRIM1
     - read, write
     - 5 to 0 trim_hi_b, 13 to 8 trim_lo_b
   * - 5
     - CODES0
     - read, write
     - 6 to 0 delay (binary), 12 to 8 h1, 15 to 13 ref_code
   * - 6
     - CODES1
     - read
     - 6 to 0 common offset (two's complement)
   * - 7
     - ERRORS
     - read
     - errors of the last window, or the sum while idle, saturating
   * - 8
     - WORDS
     - read
     - words read from the FIFO, modulo 65536

With override set, the lane drives the override codes and the CTRL bits force_en, force_val and cal in place of the sequencer's. The override delay code reaches rx_dly in one step, so the host must move it by one code per write.

Checks
------

The logic bench (``python3 -m logic.bench``) closes each lane's loop in Verilator and runs the reset test in Icarus. Sixteen lanes train on the model's module, built from tables of the typical corner, each lane with its own noise and jitter, its own clock skew and its own slicer offsets (``model.module``). The other cases need eyes, offsets and drifts that the bench sets at will, so they close their loops around a behavioural lane with the model's interface (``logic.stub``). They are sixteen lanes trained (among them an eye across delay code 0, a start in the closed part of the eye, a mid level 40 mV below Vref and an eye split at its middle code by errors once in 100 bits) with every h1 within 2 codes of the code that matches the lane's first post-cursor at its sampling instant, eight lanes whose first post-cursor runs from 1 to 25 mV on a main pulse too narrow to add to it and a ninth whose eye is so tall that code 31 passes, each with its trained h1 within one code of the code whose tap is half the post-cursor (code k sets a threshold offset of k - 1/2 DAC steps), offsets just inside and 5 steps beyond the trim range, an idle line, a stuck-high line, the forwarded clock stopped and restarted, every lane on its own clock phase with no word lost, and the code-change latency against the discard. A drift case trains one model lane on tables of typical devices at 1.89 V and 0 C, then moves it to tables at 1.71 V and 105 C in 40 interpolated steps while tracking runs, and judges the tracked codes by the errors they count and by the model's estimate at them, at most 1e-12. A lane counts as trained when it is done and locked, its delay lies in the middle half of the error-free run of delay codes around it (at least 3 codes either side of the middle), and the Gray code it drives decodes to the code in CODES0. ``make train LANES=16`` trains the lanes of the module built at ``CORNER`` and prints each lane's skew, offsets and codes. ``make logic-check`` trains two behavioural lanes in a few CPU minutes and fails when a lane is not centred on the delay code it drives.
