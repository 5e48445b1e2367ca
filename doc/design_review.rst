Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by reading and arithmetic. A second reading of the plan against the specification added the cases R1 to R4, a review of the first lane on transistors added G1 to G6, a review of the revised plan added H1 to H5, a review of the lane trained at three corners added J1 to J6, a review of the plan revised for them added K1 to K5, a review of the repaired lane added L1 to L8, and a review of the plan revised for them added M1 to M5. Each finding below is designed in or planned, and none eases a limit. A test or run named as not yet run belongs to a part that is not built, and the part stands in ``signoff/pending``. The runs that cover L1, L2, L7, L8 and M1 to M4 were made in the clean-clone run of b419abe and in the runs that the design notes name. L2 and L8 hold there. L1, L7, M1, M2 and M3 are not met on the extracted slicer pair, and M4's 10 % is not met, and each stands in ``signoff/pending`` with its figures.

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
     - logic bench, idle-line and stuck-high cases
   * - F2
     - A module clock taken from a lane's forwarded clock stops with that clock, and a delay-code jump can put a runt pulse into the divider.
     - high
     - The logic runs on the host's 100 MHz clock. rx_dly registers its code on its own input clock and the sequencer steps the code by one.
     - rx_dly_step bench, row delay_code_step at ss; logic bench case with the lane clock stopped and restarted
   * - F3
     - Without a table of offset against trim code the model's calibration converges on noise.
     - high
     - Slicer benches write offset at every trim code for the model.
     - model tests; the model's offset table from the offset deck at each trim code
   * - F4
     - The model had no clock path, and the channel alone moves the clock about 0.74 UI ahead of the data peak.
     - high
     - The model reads launch time and clock path per delay code. Each clock leg has its own 50 ohm termination.
     - the row sampling_agreement holds the lane's decision instant within 0.1 UI of the model's at the trained codes at tt, ss and ff (``sim lane``)
   * - F5
     - Waiting for checker lock at an unsearched delay code can time out before any sweep.
     - high
     - The sweep counts errors without lock, and lock is awaited only at the chosen codes.
     - logic bench case starting in the closed part of the eye
   * - F6
     - The far die sets the mid level and the near die sets Vref, so mixed corners leave about 21 mV of threshold error.
     - high
     - A common trim offset is swept and centred after the pick, and the model combines corners.
     - ``make ber FAR=ss`` with the receiver at tt (the far end ss with the receiver ff is not run yet); logic bench case with the mid level 40 mV off Vref
   * - F7
     - Both retiming latches open at once let the old select of one phase reach the other latch with about 20 ps of hold at ff.
     - high
     - Each latch is transparent only while its clock and the 80 ps delayed copy are both high.
     - lane bench prints ``latch_gap_ps``; slicer_timing bench at ff, row latch_hold
   * - F8
     - A 5-bit delay line can't give both the range at ff and 40 ps steps at ss.
     - medium
     - A wider code, see R1.
     - rx_dly bench, row delay_range
   * - F9
     - The successive approximation never measures trim code 0, so a slicer just inside and one far beyond the range look alike.
     - medium
     - One more majority at the final code decides cal_fail.
     - logic bench case with calibration beyond the trim range
   * - F10
     - An h1 range ending exactly at 0 mV fails on leakage of either sign, and a channel fitted to exactly 7 dB fails on fitting error.
     - medium
     - DAC code 0 gives h1 of minus half a step. The channel is fitted to 7.1 dB.
     - rows h1_low and channel_loss
   * - F11
     - Decisions from before a code change reach the sequencer after it and corrupt a majority.
     - medium
     - A fixed number of words is discarded after every code change.
     - logic bench prints ``latency_words`` against ``discard_words``
   * - F12
     - A 5-bit trim can't keep its step in range over supply.
     - medium
     - 6-bit offset-binary trim, step 1.5 to 3.0 mV at every corner.
     - slicer bench at every corner; slicer_offset bench, rows offset_trimmed and offset_untrimmed
   * - F13
     - A four-entry Gray FIFO from 200 MHz into 100 MHz drops words.
     - medium
     - Eight entries.
     - logic bench case with the FIFO over several clock phases
   * - F14
     - The stock flow stops at the first Liberty read with two timing corners.
     - low
     - The flow script sets the slow and fast Liberty files.
     - flow bench (not yet run)
   * - R1
     - A delay range of 1.5 UI at ff (940 ps) can cut every eye at the code ends: an eye of 0.7 UI needs 1 UI plus its width, so a good lane fails, or a wrong h1 that narrows the eye is picked.
     - high
     - rx_dly covers at least 2 UI (1250 ps) at ff with a 7-bit code, which keeps the steps at ss within 40 ps.
     - rx_dly bench, row delay_range at ff; rx_dly_codes bench, rows delay_codes_passed and delay_step_max at ss; logic bench case with an eye straddling code 0
   * - R2
     - With far end at ss and receiver at ff, threshold centring runs out of trim range on one side and centres 16 mV off.
     - high
     - The centring sweep runs at a raised h1 code that brings both failing edges inside every slicer's trim range, the trim sums saturate, and a missing edge ends in a fail.
     - logic bench case with the mid level 40 mV off Vref
   * - R3
     - A binary delay code crossing from the 100 MHz domain can be captured half-changed, so the delay jumps by half the range for a cycle.
     - high
     - The code arrives Gray-coded, passes a two-flop synchroniser on the delay line's own clock, and is decoded into the register that switches the loads.
     - rx_dly_step bench, row delay_code_step at ss
   * - R4
     - Supply and temperature drift after lock move the clock path, about 1 ns of CMOS delay, by about 100 ps against an eye of 94 ps each way.
     - high
     - The sequencer tracks after lock on periodic PRBS bursts and moves the delay code one step at a time (see H2).
     - clock_drift bench; logic bench drift case on the model, trained at 1.89 V and 0 C and run to 1.71 V and 105 C, with h1 centred in training and balanced in tracking (design note "h1 centring"); the case fails on the tables of the current cells (see ``signoff/pending``)
   * - G1
     - rx_dly delayed clka and clkb in two separate chains, which drifted 594 to 662 ps apart under mismatch and let both retiming latches open together in one sample of six.
     - high
     - The two lines are cross-coupled by an inverter pair at every node, so both clocks cross together.
     - clock_spacing, rx_dly_spacing and clock_receiver benches with mismatch samples, rows clock_spacing_low, clock_spacing_high, latch_gap, delay_spacing_low, delay_spacing_high, receiver_spacing_low and receiver_spacing_high; the receiver was widened so its spine holds 625 +- 15 ps in every sample, while the whole path still leaves it (design note "Clock receiver duty under mismatch")
   * - G2
     - The other phase's reset charge reaches the shared input during this phase's aperture, so calibration, which ties the inputs to their own thresholds, never sees the offset that the lane sees.
     - high
     - The input and reference switches are matched to the calibration switch, so the slicer's own kick returns alike in mission mode and in calibration, and shorter trim varactors keep the trim step. The other slicer of the phase still kicks the shared input as it decides, outside calibration (design note "Reset charge in the other phase's aperture").
     - slicer_offset bench through the lane's input network with both phases, row offset_trimmed; lane prints each slicer's mission-mode trip point
   * - G3
     - The trace's copper had no temperature term, so a lane trained cold and run hot was off centre.
     - medium
     - Every copper resistor of the channel carries 0.39 %/K, and tracking moves the common trim offset.
     - channel bench at every corner; logic bench drift case
   * - G4
     - The lane read its eye at the clock pin's crossing, before the slicer decides.
     - medium
     - The aperture delay is measured at each corner and the eye and sampling time are read at the decision instant.
     - slicer_aperture bench; measurement test with a known aperture; lane prints ``aperture_*_ps``
   * - G5
     - The channel's C was fitted to reach the loss, 31 ohm and 12.7 ps/mm, which no package has.
     - medium
     - L, C and their mutual terms come from one stripline cross-section and R_dc is refitted for 7.1 dB.
     - channel bench, rows channel_impedance, channel_delay and channel_loss
   * - G6
     - At ff the pulse was sent while the line still discharged, so the bench read a negative h0 and went on.
     - medium
     - The pulse follows a settled low state, and the measurement fails on a moving baseline, a non-positive h0 or a post-cursor above half of h0.
     - measurement tests for each failure; pulse figures printed at every corner
   * - H1
     - The latch closes at the other phase's edge, up to 15 ps early under mismatch, so a loop that meets the settle row can still miss the latch.
     - high
     - The latch's setup slack is printed with the other phase's edge 15 ps early and held above zero.
     - slicer_timing bench at ss with mismatch samples, row latch_setup
   * - H2
     - A tracker that moves only when a neighbouring code shows errors acts at the eye's edge.
     - high
     - Tracking probes both edges at the trained half-width and balances their error counts.
     - logic bench drift case
   * - H3
     - A physical trace needs so much flat loss that the mid level falls far below Vref.
     - medium
     - rx_dac gets a 3-bit ref_code that moves Vref coarsely, and the sequencer centres with it before the common trim offset.
     - h1_dac bench, rows vref_default, ref_code_step, ref_code_monotonic and ref_code_reach; logic bench case with the mid level 40 mV off
   * - H4
     - A clock table of 128 codes through the whole line costs more than the lane.
     - medium
     - One transient steps the codes.
     - model bench prints ``cpu_seconds``, row model_cpu
   * - H5
     - One deck holds one corner, so the dies can't sit at different corners.
     - low
     - The link is split at the pads and combined by FFT.
     - model bench, row model_pulse; ``make ber FAR=ss``
   * - J1
     - The channel was nearly flat (6.77 dB at 10 MHz, 7.10 dB at 800 MHz, pulse h1 0.31 mV at tt), so training picked h1 code 0 or 1 and no fault in the tap or the selection could fail the lane.
     - high
     - An RC-dominated fine line near 14 ohm whose loss rises with frequency, R_dc fitted for 7.1 dB at 800 MHz at tt. The 45 to 65 ohm row gives way to the ladder's impedance within 10 % of its cross-section's formula.
     - channel bench, rows channel_rolloff, channel_impedance and channel_delay; channel pulse check, row channel_h1; the lane at three corners
   * - J2
     - In slicer_timing at ss, mismatch sample 2, lo_a decided 1 on inputs 18.5 mV below its threshold. The bench had calibrated with one decision a step from a cold start while the thresholds settled.
     - high
     - Benches calibrate as the logic does, with settled thresholds and a short majority at every step and at the final code, and print each slicer's mission trip point, hysteresis and errors before selection.
     - slicer_timing at ss with 5 samples, row latch_setup; slicer_offset with 10 samples at each corner, row offset_trimmed
   * - J3
     - The logic bench's drift case failed on the model while the RTL tracked the same drift on the behavioural lane, and the bench checked h1 training only with 25 mV post-cursors.
     - high
     - Tracking bursts are logged at both probes, the cause is mended, and a case with small post-cursors checks the trained h1.
     - logic bench, drift case and the h1 case over post-cursors of 1 to 25 mV, row logic_bench
   * - J4
     - The estimator shifted jitter toward the nearest error point alone, so a hypothesis failing on both sides of the sampling instant lost one side (0.50 of the exact rate), and jitter was cut at 8 sigma.
     - medium
     - Jitter is shifted toward each error region as a mixture and integrated to 12 sigma.
     - model test, triangular pulse against its exact rate
   * - J5
     - A clean-clone CI run cost about 30,000 CPU seconds and took 72 to 93 minutes, most of it in nine builds of the model's tables and their stepped clock deck.
     - high
     - The clock table is held to 10 ps of the stepped deck and built cheaper, table decks run side by side, the offset search is cheaper, the tables and the training are built once a corner and shared by the benches, the longest single runs are split or run beside others, and the logic bench yields to the lanes' transients.
     - model_cpu printed at every corner; the clock table check outside CI; clean-clone CI time
   * - J6
     - A 1 % supply step at tt moved the clock path by 1.35 to 3.47 ps/mV, so about 2.5 mV rms of supply noise uses the whole 5 ps rms jitter that the model assumes.
     - medium
     - The sensitivity is printed and carried in the budget. A replica-locked bias for the line is planned once the specification is built.
     - clock_supply bench at tt
   * - K1
     - ref_code only lowered Vref, so on a 14 ohm line the highest mid level sat 34 mV above its top code and centring ran out of trim range.
     - high
     - ref_code moves Vref both ways about a middle default code at 0.165 vddl.
     - h1_dac bench, rows vref_default, ref_code_step, ref_code_reach and ref_code_top
   * - K2
     - The model's selection is behavioural, so no table carries a fault in rx_dfe_sel, and a trained h1 two codes off passes a lane whose right code is 2.
     - high
     - The lane counts selection errors, and training's h1 code must lie within one code of the pulse's h1 over two, taken one UI after the decision instant.
     - lane bench, row selection_errors; model bench, rows h1_trained and h1_trained_slow; rx_dfe_sel bench with the slicer pair driving the selectors, rows selector_errors and selector_forced_errors
   * - K3
     - Calibration with the logic's 64-decision majority at every step would cost about six times today's slicer_offset CPU.
     - high
     - Benches keep the logic's order and settling with a short majority, and a make target checks it against the long majority once.
     - slicer_offset CPU; the majority check outside CI
   * - K4
     - A model fault written into rx_slicer_pair reaches no bench once the pair is drawn.
     - high
     - The model's fault is the h1 tap's polarity swapped in rx_dac, a block that stays a schematic.
     - fault rx_dac_h1_polarity, aimed at row h1_trained_slow; on the model it moves the trained h1 6.4 codes below half the post-cursor at tt and 5.8 at ss
   * - K5
     - A replica-locked line holding its range at one period would sit exactly on the delay_range row at ff.
     - medium
     - Hold the range at 1.1 periods or more and state the lock's static error.
     - rx_dly bench, row delay_range at ff, once the second clock path is built
   * - L1
     - At ss each slicer tripped 6.7 to 19.2 mV lower after a 1 than after a 0 (slicer_offset, 10 samples). The latch-node reset NMOS was still discharging the previous winner at the next sampling edge, so the latch nodes started apart in favour of the last decision.
     - high
     - The latch-node reset NMOS is 1.68 um wide. slicer_offset prints each slicer's hysteresis for every sample, and a row of the project, slicer_memory, holds it within 5 mV in 10 samples at every corner on the extracted pair.
     - slicer_offset with 10 samples at tt, ss and ff on the extracted pair, row slicer_memory
   * - L2
     - The lane, model and logic benches shared tables and a training through a store under ``build/`` keyed by content, so a fault's copy read parts that it had not rebuilt, and model_cpu counted builds that its own bench had not run.
     - high
     - Each bench builds its own tables and trains its own lane in its own run folder, and nothing is kept between benches or runs. This takes back the sharing of J5.
     - a clean-clone CI run in which no bench reads another's files and no ``build/tables`` or ``build/training`` exists; the faults rerun on a clean build
   * - L3
     - One lane's logic, synthesised and sized at ss_100C_1v60 with a 5 % derate and no wires, missed the 100 MHz host clock by 1.94 ns over 28 levels from trim through the trim bounds' compare chain and level_room to offset.
     - high
     - The trim bounds, level_offset, level_room and the saturating sums are registered, and the FIFO's full flag comes from the Gray pointers. The flow hardens one lane's logic in CI, and a make target outside CI routes the 16-lane module and records its figures.
     - the logic's flow, rows flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast; the module top's route, recorded. Neither is built yet.
   * - L4
     - Every lane's PRBS generator had the same seed and enable, so all 16 lanes sent the same word in the same cycle, and the bench's harness fed each lane its own source and never took tx_word.
     - medium
     - A seed for each lane, and the harness takes the RTL's tx_word.
     - logic bench case in which the lanes' words differ and the harness carries tx_word, not built yet
   * - L5
     - Turning override on or off moved delay_gray by several bits at once, the runt-clock hazard of F2 and R3.
     - medium
     - The one-step walker also walks to and from the override code.
     - logic bench case that toggles override while the step checker watches delay_gray, not built yet
   * - L6
     - The fitted copper is 0.69 um thick, where an organic package has 2 to 15 um. The lane decides about 129 ps before the pulse's peak at tt, where h1 is about twice its value at the peak, and the pulse bench printed the cursors at the peak alone.
     - medium
     - The channel stays. The README and the channel note call 0.69 um an effective thickness that stands in for the package's loss, and give the same section with 2 um of copper and a strip narrowed to keep 7.1 dB. channel_pulse prints h0, h1 and h2 at the decision instant that training's rules pick on the pulse beside those at the peak.
     - channel and channel_pulse at tt with ``--at channel_thickness=2u``, and with ``--at channel_width=1.58u`` as well (channel note, section Copper of 2 um); channel_pulse at tt, ss and ff prints decision_offset_ps and decision_h0_mv to decision_h2_mv; measurement tests with a known decision instant and with closed eyes
   * - L7
     - At ss_cold the slicer loop settled in 633.9 ps, all of it in the latch's regeneration, and extraction will add to the latch nodes.
     - medium
     - The loop is closed on the schematic before the pair is drawn, with the lvt cross pair widened and a regeneration change of the designers' choice, with its energy.
     - slicer_timing at ss_cold on the extracted pair, recorded, with latch_setup counted to the instant the latch stops passing a new bit; row settle on the extracted pair at ss
   * - L8
     - The estimated wire loads were 1 by 1 um MIM devices, which would appear at LVS and which the extraction would count a second time.
     - medium
     - Wire loads are plain capacitors sized from a routing estimate for each node, stated beside it, and leave the slicer pair's schematic once it is drawn.
     - LVS of the drawn pair; slicer_timing on the extracted pair
   * - M1
     - At ss_cold the retiming latch closes 740.7 ps after the sampling edge and needs 74.4 to 97.4 ps of its slack for itself. With the extracted latch nodes about 74 ps would remain, and the lane would keep the old bit at 1.71 V and 0 C, where no CI row runs.
     - high
     - latch_setup counts slack to the instant the latch stops passing a new bit, so the latch's own setup is inside it. The slicer pair's loop keeps its layout allowance at ss_cold as at ss.
     - slicer_timing at ss_cold on the extracted pair with that slack above zero, recorded; row latch_setup at ss in CI
   * - M2
     - The trimmed offset was the mean of the trip points after a 0 and after a 1, so with 5 mV of hysteresis one trip point can lie 12.5 mV from the threshold while the offset row reads 10.
     - medium
     - The trimmed offset is the worse of the two trip points, held at 10 mV by the specification's row.
     - slicer_offset at every corner with its mismatch samples, row offset_trimmed
   * - M3
     - With the 0.84 um reset, 10 samples already reached 4.2 mV of hysteresis at tt and 4.5 mV at ff, where the nodes are fully reset, and L1's fix was measured without mismatch.
     - medium
     - The cause at tt and ff is found, and slicer_offset runs its 10 samples at every corner on the extracted pair before the row slicer_memory lands.
     - slicer_offset on the extracted pair, 10 samples at tt, ss and ff
   * - M4
     - Without the shared store a run on the slower machines costs about 29,800 to 30,900 CPU seconds, 62 to 64 minutes on 8 busy cores before the layout.
     - medium
     - The store goes (L2), and the CPU is paid for in the tables, whose clock part is three quarters of a build, so that the run's CPU on one machine rises by no more than 10 % for the removal.
     - clean-clone CI wall time and CPU before and after the removal, on one machine
   * - M5
     - rx_registers holds the 16-lane bus decode and read mux, which belong to no lane, so a flow that hardens only rx_lane never places, routes or times them, nor hold on the host clock across the lanes.
     - medium
     - CI hardens rx_lane and then the module top with 16 rx_lane abstracts and rx_registers, and the flow rows take the worse of the two.
     - the flow rows at the slow and fast corners for rx_lane and the module top, not built yet
   * - N1
     - The demux's phase a enables, decoded by a NOR from its counter, missed their setup at ss.
     - high
     - The enable is registered, the counter uses dfxtp flops, and da passes a delay gate.
     - row demux_errors at tt, ss and ff; make demux-timing
