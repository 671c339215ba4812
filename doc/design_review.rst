Design review
=============

The plan was reviewed before design work, and a second reading of the plan added three more cases. The table lists each failing case, how the design answers it, and the bench or row in ``signoff/pulley_bias.toml`` that covers it. Where the cover is not built yet, the case also stands in ``signoff/pending``.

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
     - pb_ota's limit stage is a pfet_01v8_lvt pair comparing the well with VLIM, with matched drain loads, a 25 uA tail (about three times the first stage) and an 8 uA dead zone
     - wake at fs (rail, wake_peak); limloop bench and the limit_margin row
   * - 2
     - A VLIM of 2/9 VDD is 0.36 V at 1.62 V and 0.44 V at 1.98 V
     - high
     - pb_vlim sums a PNP's Vbe and the PTAT current into res_high_po for a supply-independent 0.39 V
     - vlim row on the balance bench at every corner; crossings not run yet
   * - 3
     - fs: a well regulating near 0.48 V passed the rail figure
     - high
     - rail_ok accepts a high rail only between 0.38 and 0.40 V, and every transient bench prints vpw_peak_v
     - rail row; wake_peak, startup_peak and refresh_peak rows
   * - 4
     - The balance point follows the bias current, temperature and supply
     - high
     - N0 and P0 run in weak inversion from PTAT currents. The temperature drift is not fixed (see the design notes)
     - balance_tt, balance_ss_cold and balance_ff_hot rows; the temperature window is not built yet
   * - 5
     - ff_hot: a well at 0.30 V leaks about 370 nA and droops about 41 mV in 10 us
     - high
     - Droop is budgeted at the ff_hot well, which the balance_ff_hot row holds at 0.23 V or less
     - hold bench (hold_droop at ff_hot); balance_ff_hot row
   * - 6
     - A large k_det or a long switch puts the well pole below the crossover
     - high
     - k_det near -1.35, gm6 of 1.54 mS, switch W/L of 60 with R_on of 150 Ohm or less
     - loop bench at every corner and load (pm_deg, fc_khz, k_det); the well pole is not printed yet
   * - 7
     - ff_hot with EN low: the start-up branch feeds the clamped bias, 1 to 30 uA
     - high
     - The injector is in series with an en-gated switch and carries no current in power-down
     - supply bench (powerdown_current at ff_hot); planted fault startup_never_fires
   * - 8
     - Slew of 0.05 to 0.2 V/us makes the fs wake-up end near 5 us
     - high
     - Degenerated input pair (I_tail/Gm of 0.28 V), Cc of 10 pF, 0.8 V/us slew
     - wake bench at every corner; crossings not run yet
   * - 9
     - sf and fs: the break inductor closes the DC loop on a railed point with no crossover
     - medium
     - The loop bench moves a source in series with the inductor until the driven well sits at 0.2 V. The phase-margin code raises rather than returns a number when the gain never crosses 0 dB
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
     - tt refresh: with the output gate at VDD the output PMOS is still off when the switch closes, and the 90 uA sink empties the held well
     - high
     - Still open. The dip is about 200 mV at tt. A preset of the output gate and of OUT before the switch closes is the planned fix
     - refresh_dip and refresh_time rows, pending
   * - 14
     - Start-up figures passed a dead bias: t90 of 0, and no crossing at ss_cold
     - medium
     - t90_us is taken from the ramp's own crossing time and is not printed when the final current is below half its design value
     - startup bench; planted fault startup_never_fires must fail bias_startup
   * - 15
     - sf: wake_us undefined when the well never leaves its band; fs: the model had no clamp
     - medium
     - wake_us is 0 when VPW never leaves the 5 mV band. The model is not built yet
     - pytest flat-trace case; model row pending
   * - 16
     - Fast and hot at low supply was missing from the crossings
     - medium
     - Added to the crossing list
     - crossings not run yet
   * - 17
     - diode_pw2nd_05v5 stood for the p-well to deep n-well junction
     - low
     - The kit's diode_pw2dn is the right device, but its model gives a phantom 10 uS current in ngspice, so the bench leaves it out (design notes)
     - bench array netlist
   * - 18
     - fs at 1.98 V and 85 C: the well rails at 0.39 V and the array leaks about 3.5 uA, so 20 mV is lost in about 0.4 us
     - high
     - The hold bench also runs at fs, 1.98 V, 85 C. The datasheet states the longest hold from the worst corner
     - hold_droop_fs_hot row
   * - 19
     - On a supply ramp power-down waits for bias_ok, but bias_ok needs power-down released
     - high
     - pb_bias and the sense blocks start on EN through pb_ctl's block enable. pb_ota and the switch release at bias_ok, in the same order for an EN edge and a ramp
     - startup bench; wake bench
