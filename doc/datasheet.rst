pulley-bias datasheet
=====================

pulley-bias holds the isolated p-well of an SRAM array at the forward bias that cancels the die's NMOS-to-PMOS threshold skew. A Vth-drop detector, whose sensing NMOS (N1) sits in the driven well, sets DETECT at mid-supply when the die shows the typical skew. A two-stage Miller op-amp with a class-AB output compares DETECT with a half-supply reference and drives the well through an NMOS hold switch. Forward bias lowers the NMOS threshold and pulls DETECT down, so the loop settles where the detector sees the typical skew. At a die whose skew would need a well below 0 V, the well rails at 0 V. Near the top of the range the limit stage shares control with the loop, so a die whose skew needs a well near or above VLIM settles below VLIM, with DETECT more than 15 mV above mid-supply.

When EN falls, the hold switch opens first and the generator then powers down, so the well keeps its charge until the next refresh.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - 0 V and substrate
   * - EN
     - input
     - High runs the loop. Low opens the hold switch and powers down. CMOS levels
   * - VPW
     - output
     - Drive of the array's isolated p-well, 0 V to VLIM, 0.38 to 0.40 V for nominal devices. Device mismatch moves VLIM, so on some dies the well rails above 0.40 V

The array's deep n-well must be tied to VDD outside the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Note
   * - VDD
     - 1.62 to 1.98 V
     - The array's supply moves with VDD. bias_ok waits for VDD above 1.46 to 1.55 V (bias_ok_supply row), so the loop does not run below that
   * - Temperature
     - 0 to 85 C
     - ss_cold runs at 0 C and 1.62 V, ff_hot at 85 C and 1.98 V
   * - Well load
     - 20 to 100 pF plus the array
     - The loop bench runs 20, 50 and 100 pF; every other bench runs 50 pF plus the bench array
   * - Array on the well
     - the bench array: 256 six-transistor cells of the bench's bit cell, about 1.0 pF of well capacitance
     - Its junctions leak 1.1 nA at 0.2 V and 95 nA at 0.39 V at 27 C, and 53 nA and 6.4 uA at 85 C (``make array-check``, tt)

The hold figures hold for the bench array on 50 pF. The droop rate is the leakage into the well over the well's capacitance, so the longest hold scales as C_well / I_leak: a well of twice the capacitance holds twice as long, and an array that leaks four times as much (four times as many cells, at the same held well and temperature) holds a quarter as long. The array's junction leakage rises steeply with temperature and with the held well, so scale from the corner and temperature at which your array is held. The loop's own rows (phase margin, wake-up) hold for 20 to 100 pF of total well capacitance.

Operation
---------

On a rising EN the bias starts first, together with the reference, VLIM and the detector. When the bias core carries half its current and VDD is above about 1.5 V (bias_ok), the op-amp's output is preset by a gated follower, so that OUT comes near the held well, within the follower's offset, before the switch closes. The op-amp then runs, and the hold switch closes 22 to 32 ns later (the ``model`` bench's sequence simulation). The order is the same whether EN rises on its own or is tied to a ramping supply. On a falling EN the switch opens first and the blocks power down after a short delay in pb_ctl; no bench measures that delay.

pb_ota's local bias starts with a kick that pulls its PMOS diode down until a copy of it carries half its current, so the op-amp's currents are up about 50 ns after bias_ok, well inside the preset. The op-amp's first stage is an NMOS pair with degeneration. It drives the gate of the NMOS sink, which is also the Miller node; a 1:13 copy of the sink takes its share of a 4 uA feed, and what it leaves drives the PMOS output device through a 1:13 mirror, so source and sink share about 26 uA at rest. The PMOS gate hangs from VDD through that mirror, so it follows a fast supply step. A PMOS limit stage compares the well with VLIM and steers the first stage and a shunt out of OUT, so the well stops at or below VLIM on the high side.

Sources of the figures
----------------------

Every figure below names the run that printed it and its source:

- **extracted** figures come from ``signoff run signoff/pulley_bias.toml``, with pb_ota, pb_det and pb_hold simulated as netlists extracted from their layouts (capacitance only) and pb_bias, pb_vlim, pb_ref and pb_ctl as schematics with estimated wire loads. The load is the folded 16 by 16 array of the bench's 6T cell on the well and 50 pF. ``doc/results.rst`` gives every figure of every bench at every corner from that run.
- **schematic** figures come from the schematic netlists alone; only the tracking ratios are of this kind, from ``signoff sim signoff/pulley_bias.toml tracking``.
- **model** figures come from the Verilog-A model ``model/pulley_bias.va``, with its parameters fitted by the ``model`` bench at that corner from block simulations of the same netlists.

Signoff's own table labels every row "schematic" while any cell of the configuration is undrawn, although the three drawn cells ran extracted.

Wake-up timing
--------------

The time line runs from the EN midpoint. bias_ok, the end of the preset and the switch closing come from the ``model`` bench's sequence simulation (pb_ctl, pb_bias, pb_vlim, pb_ref and pb_det with the op-amp and switch as load, loop open, drawn cells extracted). Settled is the last time that the well lies more than 5 mV from its final value, from the ``wake`` bench with the well starting at 0 V (extracted).

.. list-table::
   :header-rows: 1

   * - Event (us after EN)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - bias_ok
     - 0.28
     - 0.46
     - 0.22
     - 0.28
     - 0.28
   * - Preset ends, op-amp runs
     - 0.99
     - 1.33
     - 0.83
     - 1.06
     - 0.92
   * - Hold switch closes
     - 1.01
     - 1.36
     - 0.85
     - 1.09
     - 0.94
   * - Well settled within 5 mV (wake_us)
     - 2.94
     - 4.46
     - 2.41
     - 0
     - 1.97

.. image:: wake_corners.png

At sf the well stays at 0 V and never leaves the 5 mV band, so wake_us is 0. At fs the well slews to VLIM and stops at 0.383 V, where the clamp holds it.

Using the generator
-------------------

- **Wake from a discharged well.** Hold EN high for at least the wake-up at your corner: 2.94 us at tt, 4.46 us at ss_cold, 2.41 us at ff_hot and 1.97 us at fs (``wake`` bench, extracted). The specification's bound is 5 us; for nominal devices 5 us of EN high covers every corner. With device mismatch some dies at 1.62 V do not settle within 5 us, so a product that must serve them holds EN high longer.
- **Refresh.** The refresh bench pulls the held well 41 to 46 mV low while EN is low and then raises EN; the well is back within 5 mV of its settled value 1.95 us after EN at tt, 2.75 us at ss_cold, 1.43 us at ff_hot, 1.10 us at sf and 1.26 us at fs (refresh_time, extracted). Hold EN high for at least 3 us for each refresh. The refresh_dip figures are for that pulled well; a refresh of a well near its settled value moves it by more before the loop restores it.
- **Longest EN low.** The hold bench gives the time to 20 mV of droop after EN falls, with the bench array on 50 pF: more than 101 us at tt, ss_cold and sf, 19.9 us at ff_hot, 14.2 us at fs, and 0.21 us at fs, 1.98 V, 85 C. Scale it by C_well / I_leak for your array (Operating conditions), and size the refresh interval from the worst die and temperature that your product must serve.
- **fs at 1.98 V and 85 C.** The well rails at VLIM and droops 133 mV in 10 us, so no useful hold exists there: keep EN high while the die may sit at that condition.
- **Supply.** The generator needs VDD above 1.62 V. On a rising supply bias_ok rises at 1.46 to 1.55 V (startup bench). A dip of VDD to 1.44 V, as the supply_step bench makes at ss_cold, drops bias_ok and stops the generator; no bench measures what follows, so after such a dip take EN low and high again for a full wake-up.

Longest hold between refreshes
------------------------------

The longest hold is the time for the well to droop by 20 mV with EN low (hold_us of the ``hold`` bench, which runs for 101 us after EN falls). The stretch row hold_every_corner runs the bench at every corner (extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Held well (V)
     - Droop in 10 us (mV)
     - Longest hold (us)
   * - tt
     - 0.195
     - 3.0
     - more than 101
   * - ss_cold
     - 0.203
     - 3.2
     - more than 101
   * - ff_hot
     - 0.203
     - 12.3
     - 19.9
   * - sf
     - 0.000
     - 1.9
     - more than 101
   * - fs
     - 0.383
     - 15.9
     - 14.2
   * - fs, 1.98 V, 85 C
     - 0.381
     - 133
     - 0.21

On the model (``make duty-cycle``, fitted at each condition), the well at ff_hot, 1.98 V and 85 C stays within 17.1 mV of its settled value through 1 ms of 16.0 us holds and 5 us refreshes, and the model's longest hold there is 20.0 us against the hold bench's 19.9 us. At fs, 1.98 V and 85 C no hold keeps the well within 20 mV, because the floating well droops another 36 mV between EN rising and the switch closing 0.97 us later.

The droop follows the array's junction leakage, which grows steeply with temperature and with the well's forward bias, so the hot corners and the corners that rail at VLIM hold the shortest. Size the refresh interval from the worst die that your product must serve, not from tt. ``doc/hold_temperature.rst`` gives the longest hold against temperature at each corner from the model (``make hold-temperature``). At 85 C it is 18.2 to 20.7 us at tt, ss_cold and ff_hot and 0.2 us at fs, and at 27 C more than 1 ms at tt and ss_cold, 891 us at ff_hot (where the well rises), 15.0 us at fs, and 663 us at sf, where the 0 V well rises 20 mV. ``doc/duty_cycle.rst`` gives a long record of hold and refresh.

Performance
-----------

Each figure is from ``signoff run signoff/pulley_bias.toml`` (extracted) unless the row says otherwise. Where a row names fewer corners, the others are blank.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - residual, 3 sigma of 30 samples (mV)
     - -3.5 to 9.8
     - -4.5 to 9.9
     - -1.8 to 10.6
     - 
     - 
     - 15 (stretch 6)
   * - rail (rail_ok)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - wakeup (us)
     - 2.94
     - 4.46
     - 2.41
     - 0
     - 1.97
     - 5
   * - phase_margin, 20 to 100 pF (deg)
     - 83.4 to 92.4
     - 85.9 to 93.2
     - 78.2 to 89.5
     - 89.5 to 91.7
     - 61.9 to 83.6
     - 50
   * - phase_margin_low_well, 0.05 V well (deg)
     - 85.5 to 92.5
     - 87.5 to 93.3
     - 81.7 to 90.0
     - 91.5 to 93.2
     - 66.0 to 84.1
     - 50
   * - limit_margin, 20 to 100 pF (deg)
     - 75.3 to 100.1
     - 83.9 to 109.0
     - 70.8 to 93.0
     - not measured
     - 66.9 to 90.9
     - 50
   * - Clamp level in the limit bench (V)
     - 0.380
     - 0.378
     - 0.381
     - 0.344
     - 0.384
     - 
   * - bias_startup, t90 (us)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
   * - bias_ok_supply, VDD at bias_ok on the ramp (V)
     - 1.51
     - 1.51
     - 1.52
     - 1.55
     - 1.46
     - 1.60
   * - startup_current (uA)
     - 11.9
     - 11.7
     - 13.1
     - 10.3
     - 13.7
     - 5 to 20
   * - startup_peak (V)
     - 0.195
     - 0.203
     - 0.205
     - 0.010
     - 0.387
     - 0.40
   * - hold_droop (mV)
     - 
     - 
     - 12.3
     - 
     - 
     - 20
   * - hold_droop_fs_hot, 1.98 V, 85 C (mV)
     - 
     - 
     - 
     - 
     - 133
     - 20
   * - active_current (uA)
     - 98.7
     - 
     - 138.5
     - 
     - 
     - 220; 100 for the p-well loop at tt
   * - powerdown_current (uA)
     - 0.013
     - 
     - 0.573
     - 
     - 
     - 1 at ff_hot
   * - supply_step_rise, well rise on a 0.18 V supply step (mV)
     - 4.3
     - 
     - 4.7
     - 
     - 
     - 20
   * - supply_step_fall, well fall on the same step (mV)
     - -7.0
     - 
     - -8.8
     - 
     - 
     - -20
   * - function_tt, settled well (V)
     - 0.195
     - 
     - 
     - 
     - 
     - 0.175 to 0.225
   * - function (in_control)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Settled well (V)
     - 0.195
     - 0.203
     - 0.203
     - 0.000
     - 0.383
     - 
   * - wake_peak (V)
     - 0.195
     - 0.203
     - 0.203
     - 0.004
     - 0.383
     - 0.40
   * - refresh_peak (V)
     - 0.195
     - 0.203
     - 0.203
     - 0.004
     - 0.394
     - 0.40
   * - refresh_dip (mV)
     - 0.09
     - 0.07
     - 0.29
     - 0.03
     - 0.57
     - 20
   * - refresh_time (us)
     - 1.95
     - 2.75
     - 1.43
     - 1.10
     - 1.26
     - 5
   * - balance_tt, ss_cold, ff_hot, 3 sigma of 30 samples (V)
     - 0.187 to 0.206
     - 0.188 to 0.225
     - 0.186 to 0.219
     - 
     - 
     - 0.175 to 0.225, 0.05 to 0.33, 0.05 to 0.23
   * - Detector balance, nominal (V)
     - 0.198
     - 0.206
     - 0.205
     - below 0
     - above 0.45
     - 
   * - k_det (V/V)
     - -1.46
     - -1.21
     - -1.77
     - -4.05
     - -0.43
     - 
   * - vlim, nominal devices (V)
     - 0.390
     - 0.385
     - 0.393
     - 0.387
     - 0.392
     - 0.38 to 0.40
   * - model_agreement, wake_error_pct (%)
     - 8.5
     - 4.8
     - -4.6
     - 0
     - -17.2
     - 15
   * - model_well_pole, fitted (kHz)
     - 3798
     - 3017
     - 4631
     - 3746
     - 3843
     - 3000

Device mismatch moves VLIM, so on some dies the well rails above 0.40 V. At tt the nominal balance is 0.190 and 0.203 V at 0 and 85 C (balance_temperature) and 0.195 and 0.200 V at 1.62 and 1.98 V (balance_supply), against 0.17 to 0.23 V. The supply step falls 0.18 V in 10 ns, stays low for 2 us and recovers in 10 ns, with the array's supply moving with VDD; the rows are judged at tt and ff_hot, where the well regulates.

.. image:: balance_temperature.png

.. image:: loop_gain.png

The stretch rows are printed and gate nothing. The residual's 6 mV row is missed at tt, ss_cold and ff_hot (9.8, 9.9 and 10.6 mV): the class-AB stage's floor and fold mirror add a few mV of systematic offset to a mismatch spread that the budget below puts at 6.7 mV. The read static noise margin of the bench cell (``snm`` bench, tt run, extracted) spreads 88.0 mV over tt, fs and sf with the loop and 126.7 mV with a fixed 0.2 V well, a ratio of 0.69 against 0.5. The well alone cannot do better, because at fs and sf it sits at its rails and the PMOS sets most of the spread (see the design notes).

Error budget
------------

``make budget`` predicts the residual from gm/ID before simulation. The simulated figures replace the prediction where a bench measures the same term.

.. list-table::
   :header-rows: 1

   * - Term
     - Predicted, 3 sigma (mV)
     - Simulated (mV)
     - Run
   * - Op-amp input pair, load mirror and fold mirror offset
     - 6.46 (root sum of squares of 1.59, 5.31 and 3.31)
     - -4.2 to 12.0 at tt, -5.2 to 12.4 at ss_cold
     - ``signoff run signoff/pb_ota.toml``, extracted
   * - REF divider mismatch
     - 1.60
     - in the residual below
     -
   * - Systematic terms (limit-stage leakage, finite gain, systematic offset)
     - 1.49
     - in the residual below
     -
   * - Total residual
     - 8.14
     - -3.5 to 9.8 at tt, -4.5 to 9.9 at ss_cold, -1.8 to 10.6 at ff_hot
     - ``signoff run signoff/pulley_bias.toml``, extracted

The simulated spread sits about 3 mV above the budget's centre (the op-amp alone about 4 mV), the systematic offset of the class-AB floor that the budget's 1 mV allowance does not cover. The detector's own mismatch moves the balance point instead of the residual. Its spread is 0.187 to 0.206 V at tt (balance_tt).

Tracking
--------

The ``tracking`` bench (``signoff sim signoff/pulley_bias.toml tracking``, pb_det's schematic devices and the bench cell's devices at their drawn sizes) finds each device's threshold at a constant current per square and prints its shift from tt at the same temperature and supply. The detector's N1 moves 0.40 times as much as the bench cell's pull-down at every corner, and its P1 0.21 to 0.35 times as much as the pull-up. Of the bench cell's NMOS-minus-PMOS skew the detector sees:

.. list-table::
   :header-rows: 1

   * - Ratio, detector shift over array shift
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - N1 over pull-down (ratio_n)
     - 0.40
     - 0.40
     - 0.40
     - 0.40
   * - P1 over pull-up (ratio_p)
     - 0.23
     - 0.21
     - 0.34
     - 0.35
   * - Skew, N1 minus P1 over pull-down minus pull-up (ratio_skew)
     - 0.09
     - 0.10
     - 0.36
     - 0.36

The kit scales each device's corner shift down with its size, and the detector's devices are long and wide for 1 mV of mismatch, so the loop cancels about a third of the array's skew at sf and fs. At ss_cold and ff_hot the kit moves both device types the same way, and the detector sees that common shift as a tenth of a skew. The planned n-well loop is to act on the PMOS side.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - Note
   * - SPICE, every cell
     - ``cells/pb_bias.spice``, ``pb_vlim``, ``pb_ref``, ``pb_det``, ``pb_ota``, ``pb_hold``, ``pb_ctl``, then ``pb_core`` and ``pulley_bias``
     - Hand-written subcircuits on the kit's devices, with the drawn fingers and resistor segments
   * - GDS, pb_ota
     - ``build/gds/pb_ota.gds`` from ``make gds``
     - 101.5 by 218.4 um, 22170 um2
   * - GDS, pb_det
     - ``build/gds/pb_det.gds``
     - 85.9 by 244.6 um, 21014 um2
   * - GDS, pb_hold
     - ``build/gds/pb_hold.gds``
     - 14.6 by 17.9 um, 262 um2
   * - Verilog-A model
     - ``model/pulley_bias.va`` and its model-view subcircuit ``model/pulley_bias.spice``
     - Compiled by ``make model``; parameters from the ``model`` bench at each corner
   * - Not provided yet
     - top-level GDS, LEF, Liberty
     - pb_bias, pb_vlim, pb_ref and pb_ctl are not drawn, so there is no top-level layout or abstract

The areas are the ones that ``signoff run`` prints for each drawn cell's own configuration (pb_ota.area_um2, pb_det.area_um2, pb_hold.area_um2). The GDS is built, not committed.

Layout
------

Each drawn cell passes DRC in Magic and the kit's KLayout deck and LVS against its schematic, and ends SIGNOFF PASS in its own configuration. The plots are written by ``make layout-plots`` from the GDS.

.. image:: layout_pb_ota.png

.. image:: layout_pb_det.png

.. image:: layout_pb_hold.png

The loop model
--------------

``model/pulley_bias.va`` has the same ports as pulley_bias, so a testbench drives either. It models the sequence (bias_ok, preset, run and the switch closing, as smooth functions of the time since EN rose), the detector as a table of DETECT minus REF at ten well voltages with a start-up pole, the reference, the op-amp as a Miller stage (unity-gain frequency, slew rate, output transconductance and the preset follower's lead) with pb_ota's class-AB output stage, the limit stage with its lag, the hold switch's on-resistance and the hold leakage of the switch and the detector's well, as a diode-like current fitted at 0.2 and 0.35 V. In the output stage the sink grows exponentially with the Miller node and the source carries what the sink's copy leaves of its feed, so the two share the source's cap at rest; the cap is the op-amp's output current into 0.2 V with its input far high. The ``model`` bench fits these parameters at each corner and runs the model and the core under the wake bench. The error is that of the model's wake-up against the core's, taken against 1 us where the core's wake-up is shorter than 1 us.

.. list-table::
   :header-rows: 1

   * - Figure (``model`` bench)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - Core wake-up, extracted (us)
     - 2.94
     - 4.46
     - 2.41
     - 0
     - 1.97
   * - Model wake-up (us)
     - 3.19
     - 4.68
     - 2.30
     - 0
     - 1.63
   * - wake_error_pct (%)
     - 8.5
     - 4.8
     - -4.6
     - 0
     - -17.2
   * - Settled well, model minus core (mV)
     - -1.1
     - -0.9
     - -0.7
     - 0.0
     - -1.6
   * - Well pole, fitted (kHz)
     - 3798
     - 3017
     - 4631
     - 3746
     - 3843
   * - Op-amp unity-gain frequency (kHz)
     - 266
     - 206
     - 345
     - 265
     - 266
   * - Slew rate (V/us)
     - 0.49
     - 0.27
     - 0.74
     - 0.29
     - 0.57

.. image:: model_wake.png

At fs the core's well stops about 10 mV short of the clamp and creeps the rest of the way for about 0.3 us while the first stage's idle load recovers through its quarter-unit bleeders; the model's first stage has no such memory, so the model is 17.2 % fast there and the model_agreement row is open. With the planted fault that halves the output-stage current (``tests/faults/halved_output_current.patch``), the fitted well pole falls to 1555 to 2363 kHz over the corners (1948 kHz at tt), which fails the model_well_pole row, and the loop bench gives 47.5 deg of phase margin at fs with 100 pF, which fails phase_margin; the fault check of ``signoff run signoff/pulley_bias.toml`` runs both.

Known limitations
-----------------

- At sf the clamp level lies 43 mV below VLIM, so the limit loop is not measured there (limit_margin, open).
- At fs, 1.98 V and 85 C the well rails at VLIM and droops 133 mV in 10 us (hold_droop_fs_hot, open).
- At fs the model's wake-up is 17.2 % faster than the core's (model_agreement, open).
- The wake-up at ss_cold is 4.46 us, within the 5 us row but slower than the class-A op-amp's 4.23 us, whose preset left OUT above the held well by accident (wakeup_ss_cold_class_ab, open).
- pb_bias, pb_vlim, pb_ref and pb_ctl are not drawn yet.
