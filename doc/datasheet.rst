pulley-bias datasheet
=====================

pulley-bias holds the isolated p-well of an SRAM array at the forward bias that cancels the die's NMOS-to-PMOS threshold skew. A Vth-drop detector, whose sensing NMOS (N1) sits in the driven well, sets DETECT at mid-supply when the die shows the typical skew. A two-stage Miller op-amp compares DETECT with a half-supply reference and drives the well through an NMOS hold switch. Forward bias lowers the NMOS threshold and pulls DETECT down, so the loop settles where the detector sees the typical skew. At a die whose skew cannot be cancelled within the range, the well rails at 0 V or at VLIM, on the side that reduces the skew.

When EN falls, the hold switch opens at once and the generator powers down about 45 ns later, so the well keeps its charge until the next refresh.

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
     - Drive of the array's isolated p-well, 0 to 0.40 V

The array's deep n-well must be tied to VDD outside the IP.

Operation
---------

On a rising EN the bias starts first, together with the reference, VLIM and the detector. When the bias core carries half its current (bias_ok), the op-amp's output gate is preset by a gated follower, so that OUT meets the held well without drawing charge from it. The op-amp then runs, and the hold switch closes about 25 ns later. The order is the same whether EN rises on its own or is tied to a ramping supply. On a falling EN the switch opens first and the blocks power down about 45 ns later.

Sources of the figures
----------------------

Every figure below names the run that printed it and its source:

- **extracted** figures come from ``signoff run signoff/pulley_bias.toml``, with pb_ota, pb_det and pb_hold simulated as netlists extracted from their layouts (capacitance only) and pb_bias, pb_vlim, pb_ref and pb_ctl as schematics with estimated wire loads. The load is the folded 16 by 16 array of the bench's 6T cell on the well and 50 pF. ``doc/results.rst`` gives every figure of every bench at every corner from that run.
- **model** figures come from the Verilog-A model ``model/pulley_bias.va``, with its parameters fitted by the ``model`` bench at that corner from block simulations of the same netlists.

Signoff's own table labels every row "schematic" while any cell of the configuration is undrawn, although the three drawn cells ran extracted.

Wake-up timing
--------------

The time line runs from the EN midpoint. bias_ok, the end of the preset and the switch closing come from the ``model`` bench's sequence simulation (pb_ctl, pb_bias, pb_vlim, pb_ref and pb_det with the op-amp and switch as load, loop open). Settled is the last time that the well lies more than 5 mV from its final value, from the ``wake`` bench with the well starting at 0 V (extracted).

.. list-table::
   :header-rows: 1

   * - Event (us after EN)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - bias_ok
     - 0.15
     - 0.23
     - 0.12
     - 0.15
     - 0.16
   * - Preset ends, op-amp runs
     - 0.86
     - 1.10
     - 0.72
     - 0.93
     - 0.80
   * - Hold switch closes
     - 0.88
     - 1.13
     - 0.76
     - 0.96
     - 0.82
   * - Well settled within 5 mV (wake_us)
     - 2.65
     - 4.23
     - 1.79
     - 1.28
     - 1.50

.. image:: wake_corners.png

At sf the well stays at 0 V, and the wake-up is set by a 9 mV bump when the switch closes. At fs the well slews to VLIM and overshoots to 0.3997 V before the clamp holds it. A refresh from a held well settles within 1.3 us at every corner (``refresh`` bench, extracted).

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
     - 0.205
     - 2.9
     - more than 101
   * - ss_cold
     - 0.222
     - 3.1
     - more than 101
   * - ff_hot
     - 0.207
     - 15.9
     - 13.8
   * - sf
     - 0.000
     - 2.5
     - more than 101
   * - fs
     - 0.387
     - 19.9
     - 10.1
   * - fs, 1.98 V, 85 C
     - 0.385
     - 146
     - 0.15

On the model (``make duty-cycle``, fitted at each condition), the well at ff_hot, 1.98 V and 85 C stays within 17.1 mV of its settled value through 1 ms of 11.3 us holds and 5 us refreshes, and the model's longest hold there is 14.2 us against the hold bench's 13.8 us. At fs, 1.98 V and 85 C no hold keeps the well within 20 mV, because the floating well droops another 45 mV between EN rising and the switch closing 0.87 us later.

The droop follows the array's junction leakage, which grows steeply with temperature and with the well's forward bias, so the hot corners and the corners that rail at VLIM hold the shortest. Size the refresh interval from the worst die that your product must serve, not from tt. ``doc/hold_temperature.rst`` gives the longest hold against temperature at each corner from the model (``make hold-temperature``). At 85 C it is 14.2 to 15.0 us at tt, ss_cold and ff_hot and 0.2 us at fs, and at 27 C more than 1 ms except at fs (11.6 us) and sf, where the 0 V well rises 20 mV in 666 us. ``doc/duty_cycle.rst`` gives a long record of hold and refresh.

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
     - -3.8 to 6.6
     - -4.0 to 7.1
     - -3.8 to 6.0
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
     - 2.65
     - 4.23
     - 1.79
     - 1.28
     - 1.50
     - 5
   * - phase_margin, 20 to 100 pF (deg)
     - 80.7 to 91.6
     - 85.6 to 93.3
     - 73.7 to 88.0
     - 88.9 to 91.6
     - 59.3 to 83.2
     - 50
   * - phase_margin_low_well, 0.05 V well (deg)
     - 85.9 to 91.0
     - 88.3 to 92.1
     - 82.8 to 88.9
     - 91.1 to 92.3
     - 69.0 to 81.9
     - 50
   * - limit_margin, 20 to 100 pF (deg)
     - 68.8 to 91.6
     - 76.1 to 100.0
     - 64.2 to 81.8
     - not measured
     - 56.2 to 64.8
     - 50
   * - bias_startup, t90 (us)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
   * - startup_current (uA)
     - 11.9
     - 11.7
     - 13.1
     - 10.3
     - 13.7
     - 5 to 20
   * - startup_peak (V)
     - 0.244
     - 0.222
     - 0.260
     - 0.019
     - 0.420
     - 0.40
   * - hold_droop (mV)
     -
     -
     - 15.9
     -
     -
     - 20
   * - hold_droop_fs_hot, 1.98 V, 85 C (mV)
     -
     -
     -
     -
     - 146
     - 20
   * - active_current (uA)
     - 160.2
     -
     -
     -
     -
     - 220
   * - powerdown_current (uA)
     -
     -
     - 0.558
     -
     -
     - 1
   * - function_tt, settled well (V)
     - 0.205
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
     - 0.205
     - 0.222
     - 0.207
     - 0.000
     - 0.387
     -
   * - wake_peak (V)
     - 0.205
     - 0.222
     - 0.207
     - 0.009
     - 0.3997
     - 0.40
   * - refresh_peak (V)
     - 0.207
     - 0.223
     - 0.209
     - 0.009
     - 0.3997
     - 0.40
   * - refresh_dip (mV)
     - 0.12
     - 0.28
     - 0.34
     - 0.05
     - 0.69
     - 20
   * - refresh_time (us)
     - 0
     - 0
     - 0.77
     - 1.22
     - 0.87
     - 5
   * - balance_tt, ss_cold, ff_hot, 3 sigma of 30 samples (V)
     - 0.192 to 0.217
     - 0.201 to 0.247
     - 0.187 to 0.223
     -
     -
     - 0.175 to 0.225, 0.05 to 0.33, 0.05 to 0.23
   * - Detector balance, nominal (V)
     - 0.205
     - 0.223
     - 0.207
     - below 0
     - above 0.45
     -
   * - k_det (V/V)
     - -1.31
     - -1.02
     - -1.63
     - -3.56
     - -0.37
     -
   * - vlim (V)
     - 0.390
     - 0.385
     - 0.393
     - 0.387
     - 0.392
     - 0.38 to 0.40
   * - model_agreement, wake_error_pct (%)
     - 4.9
     - -2.1
     - 8.7
     - 12.7
     - -13.9
     - 15

A refresh time of 0 means that the well never left the 5 mV band. At tt the nominal balance is 0.203 and 0.204 V at 0 and 85 C (balance_temperature) and 0.203 and 0.208 V at 1.62 and 1.98 V (balance_supply), against 0.17 to 0.23 V. The active current is 221.8 uA at ff_hot, where no limit applies, and the power-down current is 0.005 uA at tt.

.. image:: balance_temperature.png

.. image:: loop_gain.png

The stretch rows are printed and gate nothing. The residual's 6 mV row is missed at tt and ss_cold (6.6 and 7.1 mV). The read static noise margin of the bench cell (``snm`` bench, tt run, extracted) spreads 87.5 mV over tt, fs and sf with the loop and 126.7 mV with a fixed 0.2 V well, a ratio of 0.69 against 0.5. The well alone cannot do better, because at fs and sf it sits at its rails and the PMOS sets most of the spread (see the design notes).

Error budget
------------

``make budget`` predicts the residual from gm/ID before simulation. The simulated figures replace the prediction where a bench measures the same term.

.. list-table::
   :header-rows: 1

   * - Term
     - Predicted, 3 sigma (mV)
     - Simulated (mV)
     - Run
   * - Op-amp input pair and mirror offset
     - 4.08 (root sum of squares of 1.59 and 3.76)
     - -3.5 to 5.9 at tt, -3.6 to 6.4 at ss_cold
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
     - 5.87
     - -3.8 to 6.6 at tt, -4.0 to 7.1 at ss_cold
     - ``signoff run signoff/pulley_bias.toml``, extracted

The detector's own mismatch moves the balance point instead of the residual. Its spread is 0.192 to 0.217 V at tt (balance_tt).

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
     - 2.65
     - 4.23
     - 1.79
     - 1.28
     - 1.50
   * - Model wake-up (us)
     - 2.78
     - 4.14
     - 1.95
     - 1.44
     - 1.29
   * - wake_error_pct (%)
     - 4.9
     - -2.1
     - 8.7
     - 12.7
     - -13.9
   * - Well pole, fitted (kHz)
     - 3886
     - 3424
     - 4473
     - 3870
     - 3900
   * - Op-amp unity-gain frequency (kHz)
     - 360
     - 282
     - 460
     - 360
     - 359
   * - Slew rate (V/us)
     - 0.97
     - 0.66
     - 1.43
     - 0.99
     - 0.94

.. image:: model_wake.png

At fs the limit stage brakes the core's well short of its final level, and the well creeps the rest of the way while the first stage recovers from slewing; the model's first stage has no such memory, so the model is fast there. With the planted fault that halves the output-stage current (``tests/faults/halved_output_current.patch``), the fitted well pole at tt falls from 3886 to 2052 kHz (``signoff sim signoff/pulley_bias.toml model --corner tt`` on a patched copy). On the same patched copy, ``signoff sim signoff/pulley_bias.toml loop --corner fs`` gives 44.1 deg of phase margin with 100 pF, and the fault check of ``signoff run signoff/pulley_bias.toml`` catches it.

Known limitations
-----------------

- On a supply ramp the well overshoots VLIM to 0.420 V at fs before it settles at 0.386 V (startup_peak).
- At sf the clamp level lies 35 mV below VLIM, so the limit loop is not measured there (limit_margin).
- At fs, 1.98 V and 85 C the well rails at VLIM and droops 146 mV in 10 us (hold_droop_fs_hot).
- pb_bias, pb_vlim, pb_ref and pb_ctl are not drawn yet.
