Design review
=============

The plan was reviewed before design work, once more after a second reading, and again after the first transistor cut. Each table lists the failing case, how the design answers it, and the bench or row in ``signoff/pulley_bias.toml`` that covers it. Where the cover is not met or not built yet, the case also stands in ``signoff/pending``. The numbers of the first and third tables follow the review's own numbering.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - fs: an NMOS limit pair with its gates near 0.40 V conducts only once OUT passes about 0.55 V, so the upper limit cannot clamp
     - high
     - pb_ota's limit stage is a pfet_01v8_lvt pair comparing the well with VLIM, with a 24 uA tail (three times the first stage) and a dead zone. Its clamp current steers the first stage's tail and mirror (rows 25 and 30)
     - wake at fs (rail, wake_peak); limloop bench and the limit_margin row
   * - 2
     - A VLIM of 2/9 VDD is 0.36 V at 1.62 V and 0.44 V at 1.98 V
     - high
     - pb_vlim sums a PNP's Vbe and the PTAT current into res_high_po for a supply-independent 0.39 V
     - vlim row on the balance bench at every corner; crossings run
   * - 3
     - fs: a well regulating near 0.48 V passed the rail figure
     - high
     - rail_ok accepts a high rail only between 0.38 and 0.40 V, and every transient bench prints vpw_peak_v
     - rail row; wake_peak, startup_peak and refresh_peak rows
   * - 4
     - The balance point follows the bias current, temperature and supply
     - high
     - Detector redesigned (rows 17, 18, 27 and 28)
     - balance_tt, balance_ss_cold and balance_ff_hot rows; balance_temperature and balance_supply rows
   * - 5
     - ff_hot: a well at 0.30 V leaks about 370 nA and droops about 41 mV in 10 us
     - high
     - Droop is budgeted at the ff_hot well, which the balance_ff_hot row holds at 0.23 V or less
     - hold bench (hold_droop at ff_hot); balance_ff_hot row
   * - 6
     - A large k_det or a long switch puts the well pole below the crossover
     - high
     - k_det of -1.0 to -1.6 at tt, ss_cold and ff_hot, gm6 of 1.54 mS, switch W/L of 60 with R_on of 150 Ohm or less
     - loop bench at every corner and load (pm_deg, fc_khz, well_pole_khz); planted fault halved_output_current
   * - 7
     - ff_hot with EN low: the start-up branch feeds the clamped bias, 1 to 30 uA
     - high
     - The injector is in series with an en-gated switch and carries no current in power-down
     - supply bench (powerdown_current at ff_hot); planted faults startup_never_fires and startup_never_fires_function
   * - 8
     - Slew of 0.05 to 0.2 V/us makes the fs wake-up end near 5 us
     - high
     - Degenerated input pair (I_tail/Gm of 0.28 V), Cc of 10 pF, 0.8 V/us slew
     - wake bench at every corner; crossings run
   * - 9
     - sf and fs: the break inductor closes the DC loop on a railed point with no crossover
     - medium
     - The loop bench bisects a source in series with the inductor until the driven well sits within 0.2 mV of its target. The phase-margin code raises rather than returns a number when the gain never crosses 0 dB
     - loop bench at sf and fs; pytest cases with no crossing
   * - 10
     - fs: the limit loop's stability was never shown
     - medium
     - The limit stage senses a separate port (LIMS) so the bench can break it
     - limloop bench, limit_margin row
   * - 11
     - tt, 10 us ramp: the output PMOS conducts from 1.1 V of VDD and drives the well to 0.55 to 0.65 V
     - medium
     - pb_ota stays parked (output gate at VDD, OUT at VSS) until bias_ok, and the switch closes at bias_ok
     - startup bench, startup_peak row
   * - 12
     - tt: a parked output gate lifts OUT to 1.2 V through Cc, and the switch passes 88 mV onto the well
     - medium
     - OUT is parked at VSS. The refresh dip that remains is case 13
     - refresh bench (refresh_dip, refresh_peak)
   * - 13
     - Start-up figures passed a dead bias: t90 of 0, and no crossing at ss_cold
     - medium
     - t90_us is taken from the ramp's own crossing time and is not printed when the final current is below half its design value
     - startup bench; planted fault startup_never_fires must fail bias_startup
   * - 14
     - sf: wake_us undefined when the well never leaves its band; fs: the model had no clamp
     - medium
     - wake_us is 0 when VPW never leaves the 5 mV band. The model is not built yet
     - pytest flat-trace case; model row pending
   * - 15
     - Fast and hot at low supply was missing from the crossings
     - medium
     - Added to the crossing list
     - crossings run (``doc/crossings.rst``)
   * - 16
     - diode_pw2nd_05v5 stood for the p-well to deep n-well junction
     - low
     - The kit's diode_pw2dn is the right device, but its model gives a phantom 10 uS current in ngspice, so the bench leaves it out (design notes)
     - bench array netlist

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - fs at 1.98 V and 85 C: the well rails at 0.39 V and the array leaks about 3.5 uA, so 20 mV is lost in about 0.4 us
     - high
     - The hold bench also runs at fs, 1.98 V, 85 C. The hold bench prints hold_us, the time to 20 mV of droop. The row is out of reach while the well rails at VLIM (143 mV in 10 us), and it stays on the pending list
     - hold_droop_fs_hot row
   * - S2
     - On a supply ramp power-down waits for bias_ok, but bias_ok needs power-down released
     - high
     - pb_bias and the sense blocks start on EN through pb_ctl's block enable. pb_ota and the switch release at bias_ok, in the same order for an EN edge and a ramp
     - startup bench; wake bench
   * - S3
     - tt refresh: with the output gate at VDD the output PMOS is still off when the switch closes, and the 90 uA sink empties the held well
     - high
     - Fixed by the preset of row 19
     - refresh_dip and refresh_time rows at every corner

Review of the first transistor cut
----------------------------------

The first cut was read as netlists and waveforms at tt, with a few benches run at one corner each. Rows 27 to 31 came from a last reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - tt: the detector balanced at -0.033, 0.203 and 0.640 V at 0, 27 and 85 C, and at -0.064 and 0.477 V at ss and ff
     - high
     - pb_det was redesigned. N0 sits in a pocket of its own, P1 is driven by the N0 drop plus a tapped fraction of a matched PMOS drop, N1 by a tapped fraction of the P0 drop, so N and P pull DETECT equally hard. The tap ratios and the feed currents set the temperature term to the detector's own drift. The balance is 0.197, 0.199 and 0.197 V at 0, 27 and 85 C
     - balance_tt, balance_temperature, balance_ss_cold, balance_ff_hot rows; ss and ff at 1.8 V in the crossings run
   * - 18
     - tt, 30 samples: balance 0.115 to 0.305 V, 82% from a 0.7 by 0.15 um P1
     - high
     - The drop and output devices are large (pfet_01v8 at 100 by 0.35 um, nfet_01v8 at 125 by 0.25 um and 240 by 1 um), and the feed copies are degenerated by 0.22 to 0.45 V of res_high_po, so their matching is set by the resistors. 3 sigma of 30 samples is 0.188 to 0.210 V at tt
     - balance_tt row, 30 samples
   * - 19
     - tt: the parked output gate slewed 1.8 us before the well moved, and a refresh emptied the held well (201 mV dip)
     - high
     - pb_ctl now releases in the order bias_ok, preset, run, switch. During preset a gated follower of about 100 uA sets the output gate from a comparison of OUT with the held well, so OUT comes near the well from VDD's side, within the follower's offset, before the switch closes
     - wake, refresh_dip and refresh_time rows at every corner
   * - 20
     - tt with the start-up branch dead: residual 2.2 mV and, at sf, rail_ok and in_control of 1
     - high
     - Closed-loop figures are printed only when bias_ok was high while EN was last high
     - startup_never_fires fails bias_startup, and startup_never_fires_function fails function
   * - 21
     - The start-up keeper made the zero state stable, and the notes said it was there for the fault
     - high
     - Keeper removed. With the injector dead the core stays off for the whole 24 us run, so the fault is caught by the real t90 figure
     - bias_startup row and its fault
   * - 22
     - pytest passed with rail_ok reversed, the start-up current doubled and negated, and the hold bench reading EN's rising edge; abs() on currents
     - medium
     - Known-answer tests of every figure function on synthetic waveforms; currents keep their sign; as_printed carries its reason
     - tests/test_figures.py
   * - 23
     - The loop bench could print a margin at a point it never reached, and nothing looked at a 0.05 V well
     - medium
     - pm_deg only within 1 mV of the target, reached by bisection; a second run at a 0.05 V well
     - phase_margin and phase_margin_low_well rows
   * - 24
     - The longest hold was a straight-line extrapolation
     - medium
     - The hold bench holds for 100 us and prints hold_us, the time to 20 mV of droop
     - hold bench at ff_hot and at fs, 1.98 V, 85 C
   * - 25
     - fs ramp: the well sat 14 mV above VLIM until the ramp ended
     - medium
     - The limit stage steers the first stage's tail and mirror, and the op-amp runs about 0.6 us after bias_ok, once VLIM has settled. The well still overshoots to 0.413 V when it first reaches VLIM on the ramp
     - startup_peak row, pending
   * - 26
     - Each bench spent 45 s instantiating the array, and CI took 36 minutes
     - medium
     - Folded array, one cell for each stored value at m = 128, checked against the full one
     - ``make array-check`` (``doc/array_check.rst``); CI time
   * - 27
     - ff_hot: the windows did not add up, and VDD had no allocation
     - high
     - N0 sits in a p-well pocket tied to its source, so only N1 senses the driven well. The balance is 0.196 and 0.201 V at 1.62 and 1.98 V, and 0.181 to 0.220 V at ff_hot over 30 samples
     - balance_supply and balance_ff_hot rows
   * - 28
     - The temperature term was a spread, not a target
     - medium
     - The term was fitted to the detector's own balance at 0, 27 and 85 C. It comes from the tap ratios and the share of the feed currents that the taps draw, not from a separate PTAT-minus-ZTAT source, and no lvt device is used
     - balance_temperature row
   * - 29
     - A 1:10 replica could not preset in time, and raising OUT from the well dipped it
     - high
     - The preset follower sinks or sources about 100 uA at the output gate for the preset window, and OUT is raised from VDD by the output device itself
     - wake and refresh_dip rows
   * - 30
     - fs: the main pair and the ramp pushed 5 to 6 uA into the output gate, so OUT sat above VLIM
     - high
     - The clamp current now removes the first stage's tail current at its source. The limit stage senses OUT. Its clamp level still varies from 0.352 V (sf) to 0.388 V (fs)
     - startup_peak and limit_margin rows, pending
   * - 31
     - A bias_ok check at the end of the run would blank the hold and power-down rows
     - medium
     - bias_ok is sampled 10 ns before EN's last falling edge; pd_ua needs it low in its window
     - hold_droop and powerdown_current rows

Review of the layout
--------------------

The drawn cells pb_ota, pb_det and pb_hold were reviewed against the schematic rows once their extracted netlists ran in the whole circuit. Each case below names the figure that moved and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Devices up to 480 um wide lay outside the kit's widest model bin (7 to 100 um), and a 500 um resistor cannot be drawn straight
     - medium
     - The schematics list the drawn fingers and resistor segments, each segment shortened for its extra head. The tt balance moved from 0.199 to 0.205 V
     - LVS of each cell; balance rows
   * - L2
     - The first drawn detector loaded its internal nodes with 60 to 170 fF, and the refresh dip at ss_cold rose to 26.6 mV
     - high
     - Spines beside their pins and the detector's rows reordered. The dip is 0.28 mV at ss_cold
     - refresh_dip row, extracted
   * - L3
     - The 30 um hold switch injected 1.7 to 2.6 mV into the held well when it opened
     - high
     - A 22 um dummy on the held side, driven by a local inverter of hold_g
     - inject row of ``signoff/pb_hold.toml``
   * - L4
     - The input pair and the limit pair must match across the cell
     - medium
     - The input pair is drawn A B B A with dummies inside a closed p+ ring, the limit pair as two-finger groups A A B B B B A A in one well with end dummies, the degeneration segments A B B A, and the PMOS mirror as two fingers a side, A B B A (row 42)
     - residual row of ``signoff/pb_ota.toml``
   * - L5
     - N1 and N0 need wells apart from the substrate
     - high
     - N1 sits in one deep n-well pocket with its p-well tapped to PW, and N0 in a pocket of its own tapped to node a. Both rings are tied to VDD
     - LVS and DRC of pb_det
   * - L6
     - The clamp that pulls N1's gate to VSS at power-down couples 2.5 to 3.4 mV into the held well at ff_hot
     - low
     - Not mended. The hold droop stays within its limit (15.9 mV at ff_hot, extracted)
     - hold_droop row
   * - M1
     - A model whose wake-up matches only at tt can hide a wrong sequence or a wrong rail at the skew corners
     - high
     - The model is fitted at every corner from block simulations of the extracted cells, and its wake-up is compared with the core's under the same bench at every corner
     - model_agreement row (``model`` bench)
   * - M2
     - A halved output-stage current lowers the well pole, which the closed-loop rows alone may not show
     - medium
     - The ``model`` bench prints the fitted well pole and the loop bench prints the loop's well pole. The halved current is a planted fault
     - halved_output_current fault, caught by phase_margin at fs with 100 pF


Review of the drawn core
------------------------

The drawn core was reviewed once more before the second loop, against the specification's current row, a fast supply step and the honesty of each figure. Rows 32 to 46 follow the review's own numbering. Unless a row names another run, its figures come from ``signoff run signoff/pulley_bias.toml`` with pb_ota, pb_det and pb_hold extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - tt: pb_ota took 134.7 of 160.2 uA, 86.8 uA of it a class-A output held at its largest sink current, so a second loop of the same kind would pass 220 uA
     - high
     - Class-AB output: the first stage drives the gate of thirteen NMOS sink fingers, a 1:13 copy of the sink takes its share of a 4 uA feed, and what it leaves drives the PMOS output device through a 1:13 mirror, so source and sink share 26 uA at rest, a current set by the gm that the well pole needs. Local bias from 1:4 copies, a 14 uA limit tail. The active current is 98.7 uA at tt, and the well pole of the loop model is 3017 kHz or more at every corner
     - supply bench: active_current and the project row active_current_pwell_loop (at most 100 uA at tt); loop bench; model_well_pole row
   * - 33
     - tt: a fast fall of VDD dipped the settled well by well over 100 mV, because Cc held the output gate to OUT while the output device's source fell
     - high
     - Cc now runs from the sink's gate, which sits a threshold above VSS, to OUT through the nulling resistor, and the PMOS output gate hangs from VDD through its diode-connected mirror, so it follows a fast supply step. The 0.18 V step in 10 ns moves the well by +4.3 and -7.0 mV at tt and by +4.7 and -8.8 mV at ff_hot
     - supply_step bench: supply_step_rise and supply_step_fall rows at tt and ff_hot
   * - 34
     - tt and ss_cold with the hold switch never closing again: the refresh rows passed, because the droop is 3 mV and the detector's kick restores the well
     - high
     - The refresh bench pulls at least 30 mV out of the held well while EN is low (a bench-side current pulse, printed as disturb_mv), and refresh_us is printed only when the final well lies within 5 mV of the settled well before the hold and the loop is in control
     - refresh bench; planted fault switch_never_recloses (``tests/faults/switch_never_recloses.patch``), caught by refresh_time at every corner
   * - 35
     - tt with the switch's gate tied low: wake_us was 0 and met
     - medium
     - wake_us is printed only with in_control = 1
     - test_wake_out_of_regulation_is_not_in_control and test_wake_of_a_well_that_never_left_the_rail_prints_no_time in ``tests/test_figures.py``; startup_never_fires_function fault
   * - 36
     - The last value taken for a peak, a doubled tail in the slew fit, a doubled ripple limit or a moved current window left every test passing
     - medium
     - Known-answer tests on overshooting waveforms whose peak is not at their end, for each fit step of the model and for the supply windows
     - ``tests/test_figures.py``: the three peak tests (wake, startup, refresh), test_in_control_needs_ripple_under_1mv, test_supply_windows_sit_before_the_falling_edge_and_10us_after_it; ``tests/test_model.py``: test_sequence_times_kick_and_detector_start, the step fit tests, test_output_fit_returns_the_resistance_and_the_well_pole, test_preset_fit_is_taken_on_out_minus_the_well_within_its_span
   * - 37
     - The halved output current moved the fitted well pole and nothing asserted it
     - medium
     - A project row on the model's fitted well pole at every corner, at least 3000 kHz, and the model bench prints the model's settled-well error beside wake_error_pct
     - model_well_pole row; fault halved_output_current_model (the fitted pole falls to 1555 to 2363 kHz) beside halved_output_current (phase_margin, 47.5 deg at fs with 100 pF)
   * - 38
     - make wake failed on a fresh clone and rewrote a committed plot
     - medium
     - make wake draws the cells first and writes build/plots/wake_tt.png
     - make wake on a fresh clone
   * - 39
     - The datasheet could not be designed with
     - medium
     - Operating conditions, Using the generator, Views, Layout and Tracking sections in ``doc/datasheet.rst``
     - the datasheet
   * - 40
     - The detector sees a third to a half of the array's threshold shift
     - medium
     - A design choice: the detector's devices are long for 1 mV of mismatch, which the kit's size-scaled corners shift less than the bench cell's minimum devices. The datasheet gives the ratio from the tracking bench; the n-well loop is to restore the PMOS side
     - tracking bench (``signoff sim signoff/pulley_bias.toml tracking``, schematic pb_det)
   * - 41
     - Magic booked the Miller capacitor's met4 plate over met3 as 423 fF of wiring between drive and miller
     - low
     - The top plate is contacted through one met4 strip down the middle of the plate; the extracted drive-to-miller wiring is 24 fF beside the 14 pF device
     - pb_ota extracted netlist
   * - 42
     - The PMOS mirror was not common-centroid and the input pair had no ring
     - low
     - The mirror is drawn as two fingers a side, A B B A; the input pair sits in a closed p+ ring, and each detector pocket has a closed p+ ring in the substrate
     - DRC and LVS of pb_ota and pb_det; residual row of ``signoff/pb_ota.toml``
   * - 43
     - fs on the 10 us ramp: the well reached VLIM while VDD still ramped, and three limit-stage attempts gave 0.413 to 0.420 V
     - medium
     - bias_ok also waits for VDD above about 1.5 V, sensed by a PTAT-compensated PMOS threshold detector in pb_bias, so the preset, run and switch follow a supply that has nearly arrived; a floor on the sink's gate keeps the limit stage's recovery short on the ramp. pb_ota's start-up kick is now an NMOS driven from VDD, so the op-amp's bias is up about 50 ns after bias_ok instead of stalling at the PMOS kick's threshold through the preset (design notes). The well peaks at 0.387 V at fs on the ramp and at 0.387 V at fs, 1.98 V, 85 C, and bias_ok rises at 1.46 to 1.55 V
     - startup_peak row at every corner, bias_ok_supply row, bias_startup row; fs, 1.98 V, 85 C in ``make crossings``
   * - 44
     - The limit sense pair left weak inversion at ff_hot while its comment said weak inversion
     - low
     - The pair is now four 20 by 1 um lvt fingers a side with 5 kOhm of degeneration, sized for offset at the clamp, and its comment claims no region. The clamp still settles 43 mV below VLIM at sf
     - limloop bench at every corner; limit_margin pending at sf
   * - 45
     - The detector's reference copy ran at 0.11 V of drain at ss_cold, 16 % below the nbias diode
     - low
     - The reference diode closes through a follower, which lifts the unit's drain to within about 0.2 V of the diode's own
     - balance rows
   * - 46
     - A design note claimed that every bias copy is a unit, and the first bias_ok inverter drew 1.03 uA at ff_hot
     - low
     - The note now says which copies are units and which are local ratios. The inverter's pull-up is a long lvt PMOS, whose leakage at an input 80 mV below VDD is about 10 nA
     - design notes; supply bench at ff_hot (powerdown_current 0.57 uA)
   * - 47
     - Datasheet and README promised every die a 5 us wake, a VLIM rail within 0.40 V, and a preset meeting the held well
     - low
     - Narrowed to nominal devices, shared control near VLIM, and the follower's offset
     - no bench
