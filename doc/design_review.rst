Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by reading and arithmetic. A second reading of the plan against the specification added the cases R1 to R4. Each finding below is designed in or planned, and none eases a limit. A test or run named as not yet run belongs to a part that is not built, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - An idle or stuck-low line makes every decision 0, which a self-synchronising PRBS7 checker predicts from 0, so training ends done with no errors counted.
     - high
     - The checker counts a 16-bit word without a one as 16 errors and never locks on it.
     - logic bench, idle-line and stuck-high cases (not yet run)
   * - F2
     - A module clock taken from a lane's forwarded clock stops with that clock, and a delay-code jump can put a runt pulse into the divider.
     - high
     - The logic runs on the host's 100 MHz clock. rx_dly registers its code on its own input clock and the sequencer steps the code by one.
     - rx_dly_step bench, row delay_code_step at ss; logic bench with the lane clock stopped (not yet run)
   * - F3
     - Without a table of offset against trim code the model's calibration converges on noise.
     - high
     - Slicer benches write offset at every trim code for the model.
     - model test of trims against the bench's zero crossing (not yet run)
   * - F4
     - The model had no clock path, and the channel alone moves the clock about 0.74 UI ahead of the data peak.
     - high
     - The model reads launch time and clock path per delay code. Each clock leg has its own 50 ohm termination.
     - lane bench prints ``sample_offset_ps``; model comparison within 0.1 UI (not yet run)
   * - F5
     - Waiting for checker lock at an unsearched delay code can time out before any sweep.
     - high
     - The sweep counts errors without lock, and lock is awaited only at the chosen codes.
     - logic bench case starting in the closed part of the eye (not yet run)
   * - F6
     - The far die sets the mid level and the near die sets Vref, so mixed corners leave about 21 mV of threshold error.
     - high
     - A common trim offset is swept and centred after the pick, and the model combines corners.
     - ``make ber`` at mixed corners; logic bench with a 20 mV mid-level error (not yet run)
   * - F7
     - Both retiming latches open at once let the old select of one phase reach the other latch with about 20 ps of hold at ff.
     - high
     - Each latch is transparent only while its clock and the 80 ps delayed copy are both high.
     - lane bench prints ``latch_gap_ps``; slicer_timing bench at ff (not yet run)
   * - F8
     - A 5-bit delay line can't give both the range at ff and 40 ps steps at ss.
     - medium
     - A wider code, see R1.
     - rx_dly bench, row delay_range
   * - F9
     - The successive approximation never measures trim code 0, so a slicer just inside and one far beyond the range look alike.
     - medium
     - One more majority at the final code decides cal_fail.
     - logic bench at both ends of the trim range (not yet run)
   * - F10
     - An h1 range ending exactly at 0 mV fails on leakage of either sign, and a channel fitted to exactly 7 dB fails on fitting error.
     - medium
     - DAC code 0 gives h1 of minus half a step. The channel is fitted to 7.1 dB.
     - rows h1_low and channel_loss
   * - F11
     - Decisions from before a code change reach the sequencer after it and corrupt a majority.
     - medium
     - A fixed number of words is discarded after every code change.
     - logic bench with latency printed (not yet run)
   * - F12
     - A 5-bit trim can't keep its step in range over supply.
     - medium
     - 6-bit offset-binary trim, step 1.5 to 3.0 mV at every corner.
     - slicer bench at every corner; slicer_offset bench (not yet run)
   * - F13
     - A four-entry Gray FIFO from 200 MHz into 100 MHz drops words.
     - medium
     - Eight entries.
     - logic bench over clock phases (not yet run)
   * - F14
     - The stock flow stops at the first Liberty read with two timing corners.
     - low
     - The flow script sets the slow and fast Liberty files.
     - flow bench (not yet run)
   * - R1
     - A delay range of 1.5 UI at ff (940 ps) can cut every eye at the code ends: an eye of 0.7 UI needs 1 UI plus its width, so a good lane fails, or a wrong h1 that narrows the eye is picked.
     - high
     - rx_dly covers at least 2 UI (1250 ps) at ff with a 7-bit code, which keeps the steps at ss within 40 ps.
     - rx_dly bench, row delay_range at ff; the steps at ss hold only up to code 64 in the first cut
   * - R2
     - With far end at ss and receiver at ff, threshold centring runs out of trim range on one side and centres 16 mV off.
     - high
     - The centring sweep runs at a raised h1 code that brings both failing edges inside every slicer's trim range, the trim sums saturate, and a missing edge ends in a fail.
     - logic bench with a mid-level error beyond one side of the range (not yet run)
   * - R3
     - A binary delay code crossing from the 100 MHz domain can be captured half-changed, so the delay jumps by half the range for a cycle.
     - high
     - The code arrives Gray-coded, passes a two-flop synchroniser on the delay line's own clock, and is decoded into the register that switches the loads.
     - rx_dly_step bench, row delay_code_step at ss
   * - R4
     - Supply and temperature drift after lock move the clock path, about 1 ns of CMOS delay, by about 100 ps against an eye of 94 ps each way.
     - high
     - The sequencer gets a tracking state that moves the delay code one step at a time on periodic PRBS bursts.
     - clock_drift bench, which shows the case on the first-cut clock path; model run trained at one supply and temperature end and run at the other (not yet run)
