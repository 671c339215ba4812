Design notes
============

Each entry is a failure met while the design was built, with its cause and its fix. Figures are schematic-level ngspice runs at tt unless stated.

Detector balance drifted with temperature and common shifts
------------------------------------------------------------

The first detector balanced at -0.033, 0.203 and 0.640 V of well at 0, 27 and 85 C, and at -0.064 and 0.477 V at ss and ff (1.8 V, 27 C). Its short P0 and P1 carried most of the drift and 82 % of the mismatch. The cause was a topology in which a short, minimum-area PMOS set the balance, with nothing to cancel the kit's own N-minus-P threshold drift.

The detector now uses long and wide devices throughout the drop and output paths. N0 sits in a p-well pocket tied to its source, so only N1 senses the driven well and VDD no longer reaches the balance through N0's body. P1's gate sees the N0 drop plus a resistor-tapped fraction (0.42) of the drop of a PMOS (Px) matched to P1, and N1's gate sees a tapped fraction (0.51) of the P0 drop, so that a common shift of both thresholds moves P1 and N1 by nearly the same amount. The tap currents are drawn from the PTAT feeds of N0 and P0, and the tap ratios and feed currents were fitted to the detector's own balance at 0, 27 and 85 C. The temperature term therefore comes from the taps and feeds and not from a separate PTAT-minus-ZTAT source. The balance is now 0.197, 0.199 and 0.197 V at 0, 27 and 85 C, 0.196 and 0.201 V at 1.62 and 1.98 V, 0.216 V at ss_cold and 0.201 V at ff_hot (balance bench, schematic, nominal).

Slow settling tail from N1's gate divider
-----------------------------------------

With the new detector the tt wake-up grew from 2.0 to 3.6 us and ss_cold to 5.9 us, and the loop showed more than 90 degrees of margin, the mark of a pole-zero doublet. The well couples into N1's gate through its gate-to-body capacitance, and the tap divider's 325 kOhm let that charge decay in about 0.5 us. Compensating the divider with MIM capacitors removed the doublet but slowed the detector's own start from power-down, and the tt wake-up rose to 10.5 us. The P0 branch was scaled by four instead (four feed units, four P0 devices, a quarter of the divider resistance), which keeps every ratio and leaves the balance within 1 mV. The wake-up was then 2.4 us at tt and 4.1 us at ss_cold, and is 2.6 and 4.1 us with the later run delay (``signoff run``, schematic).

Regular pfet_01v8 threshold near 1 V
------------------------------------

A first detector sized for equal device lengths put P1 in deep subthreshold (VSG 0.71 V against a threshold of 0.96 V at L = 1 um), so DETECT sat at ground. The pfet_01v8 threshold falls to about 0.65 V at L = 0.15 um, so the first cut used short P0 and P1 devices, whose mismatch and drift then set the balance. The redesign keeps the PMOS devices at L = 0.35 um and 35 um2 and gives P1 more drive through the Px tap instead. The lvt PMOS would balance more easily, but its corner shift at sf (-149 mV) does not track the regular device that the array uses, so it is not used in the detector.

Temperature cannot be changed from a control block
--------------------------------------------------

``option temp`` and ``set temp`` followed by ``reset`` inside a ``.control`` block left the temperature at 27 C in ngspice 45 with the kit's models, so early temperature sweeps showed no drift. Each temperature now runs as its own deck with ``.temp``, which is also how signoff sets its corners.

pw2dn junction gives a phantom current
--------------------------------------

``sky130_fd_pr__model__parasitic__diode_pw2dn`` with the array's area (1000 um2) drew about 10 uS from its anode to nowhere in ngspice: a 1 MOhm resistor beside it read no current, and the well leakage came out at 36 uA. The series-resistance term of the model (900e-12 scaled by area) is the cause, and setting it to zero in a scratch copy of the model removed the error. The bench array therefore leaves the junction out. Its 0.2 pF of reverse-biased capacitance is small beside the 50 pF well capacitor, and its reverse current is picoamperes.

Node names EN and en merged
---------------------------

pb_core named its block enable ``en`` beside the port ``EN``. SPICE node names ignore case, so the delayed enable from pb_ctl was shorted to the EN pin. On a falling EN the driver fought the bench's source and the power-down current read 368 uA. The internal nets are now ``block_en`` and ``block_en_b``, and pb_ctl's input is ``enable``.

Bias current against device width
---------------------------------

Devices on nbias and pbias do not scale with width across the kit's model bins. A pfet_01v8 W = 8 um, L = 1 um on pbias carried 2.5 uA instead of 4 uA, and a nfet_01v8 W = 10 um carried 3 to 42 % more current per micron than W = 1 um. Every current source taken directly from nbias or pbias in pb_det, pb_ota and pb_vlim is therefore a repeated unit of the output device it copies (nfet_01v8 W = 1 um, L = 1 um on nbias, pfet_01v8 W = 2 um, L = 1 um on pbias). Wider copies are made only from a local reference inside a block. pb_det's W = 8 um PMOS and W = 4 um NMOS copies repeat their own reference device at the same size, while pb_ota's L = 2 um sinks of W = 8 um and 20 um hang from a W = 8 um diode, and pb_bias's xm6 copies m1 at W = 10.8 um against 10 um, a width trimmed in simulation to carry Iu. The ratio of such a copy holds only as simulated, so you must rerun its block at every corner after a size change.

Bias core
---------

The beta multiplier's current first followed VDD by about 12 %/V, because a weak-inversion nfet_01v8 gains about 17 %/V of current with drain voltage even at L = 4 um. lvt NMOS cascodes and an L = 4 um lvt PMOS mirror bring this down to 1.7 % over 1.62 to 1.98 V. The first cut held the zero-current state with a weak keeper, so that the planted start-up fault would fail. That made the zero state stable for a design reason that did not exist, and the keeper was removed. With the injector tied off, the core now stays off through the whole 24 us start-up run at tt and sf, so the fault is still caught by the real t90 figure, and with the injector working t90_us is 0 at every corner. The first half-current detector read a node that the injector itself pulls, and released the start-up at 0.95 V of VDD. It now reads a copy from pbias.

VLIM at 0 C
-----------

The first pb_vlim starved its PNP at 0 C because the series resistor took most of the 2 Iu emitter current. Three units into the emitter, two injected at VLIM and a 770-square resistor give zero slope at tt. VLIM is printed by the balance bench at every corner, and ``make crossings`` records it at the crossings.

Op-amp
------

A pfet_01v8 mirror (VSG 1.36 V) put the input pair in triode and gave -9.8 mV of systematic offset. An lvt mirror (W = 8 um, L = 8 um) holds the mirror node at 0.92 V and the offset at +0.95 mV. A PMOS switch in the op-amp's bias feed could not pass a node at 0.7 to 0.9 V and was replaced by an NMOS switch.

Limit stage clamped 35 mV high
------------------------------

At fs and ff_hot, where DETECT sits far above REF, the well settled at 0.425 and 0.428 V, above the 0.40 V range (``signoff run``, schematic). The limit pair's two drains sat at very different voltages: the sense side went straight to VSS (0.85 V across it), while the VLIM side fed the clamp diode and had 0.32 V at tt and 0.17 V at fs, where it entered triode because the lvt PMOS is fast and the NMOS slow. The pair therefore needed a large input difference to steer. The sense side now drains into a diode that matches the clamp side, the clamp diodes are four times wider to lower their voltage, the fold gain is 2 instead of 3, and the tail is 12.5 units (25 uA) with no knee trim. Without the array the clamp then sits at 0.388 to 0.391 V at tt, fs and ff at 85 C. With the array the well rails at 0.389 V at fs and 0.387 V at ff_hot (wake bench, schematic), and the limit loop has 52 degrees of margin at tt with 100 pF (limloop bench). It had 47 degrees before.

The limit loop bench first held the detector well at 0 V. At sf and ss_cold the detector balances near -0.4 V, so DETECT stayed below REF, the limit never engaged and no crossover was found. The bench now holds the detector well at -0.8 V.

Refresh emptied the held well
-----------------------------

When EN rose after a hold, the switch closed with the output gate still parked near VDD and the Miller capacitor charged for OUT at VSS. The output stage followed the charge on the capacitor and dragged the well to about 0 V (201 mV at tt, 383 mV at fs). pb_ctl now releases the op-amp in four steps: bias_ok, a preset of about 0.6 us in which a gated follower sets the output gate so that OUT comes near the held well, within the follower's offset, run, and the hold switch about 25 ns after run. The refresh dip is now 0.8 mV or less at every corner (``signoff run``, schematic).

Limit loop bench without an operating point
-------------------------------------------

The limit loop bench broke the loop with a 1 MH inductor. At ss_cold with the new op-amp the operating point failed, ngspice fell back to a transient one, and the bench reported the well at 0.708 V. The bench now drives the limit stage's sense input from a source and bisects it until the well equals it, then runs the AC analysis with the loop open at that point.

Well overshoot on a supply ramp
-------------------------------

At fs on the 10 us ramp the well reaches VLIM at about 1 V/us while VDD is still rising, VLIM itself sits at 0.397 to 0.403 V, and the limit stage engages only after the well has passed it. The well peaked at 0.418 V and settled at 0.386 V. With the limit stage sensing OUT it peaks at 0.413 V. A smaller dead zone in the limit stage made the clamp engage earlier but moved the clamp level to 0.34 V at fs, so it was not kept. This is still open.

Refresh dip at the high rail, low supply and cold
-------------------------------------------------

The crossings run found a 20.7 mV refresh dip at fs, 1.62 V and 0 C, where the well is held near VLIM. The preset follower brings OUT to 0.388 V against a held well of 0.383 V, but once run is asserted the limit stage acts on OUT while it still senses the held well through the open switch. The limit loop is open for those 30 to 40 ns, and DETECT still lies 80 mV below REF because the detector has not settled, so OUT falls by 35 mV before the switch closes. VLIM also overshoots to 1.05 V when the bias starts and needs about 0.3 us to settle at this crossing. The limit stage now senses OUT, so its loop stays closed while the switch is open, and run waits about 0.6 us after bias_ok so that DETECT has settled. The dip at this crossing is 0.6 mV (refresh bench, schematic).

Array instantiation time
------------------------

Each of the array's 1536 kit MOSFET instances costs about 25 ms to set up in ngspice, so every bench with the array spent about 45 s before its first time step and CI took about 36 minutes. The benches now load a folded array, one cell for each stored value with its kit devices at m = 128, and the wake bench at tt takes about 4 s. ``make array-check`` compares the folded array with the full one and writes ``doc/array_check.rst``. The well current at 0.2 and 0.39 V and the well capacitance agree within 0.01 % at 27 and 85 C, and the tt wake-up is 3.4794 us with either array.

Figures printed for a dead generator
------------------------------------

With the start-up branch dead, the detector's resistive load idled DETECT at VDD/2, so the residual bench printed 2.2 mV at tt and the wake bench gave rail_ok and in_control at sf. Every closed-loop figure is now printed only when bias_ok was high while EN was last high (at the end of the run, or 10 ns before EN's falling edge in the hold, refresh and supply benches), and pd_ua only when bias_ok is low in its window. The balance bench prints its balance point only when bias_ok stays high over the whole sweep.

Loop bench off its operating point
----------------------------------

The loop bench moved its shift source with six linear steps and printed a margin wherever it stopped, and at a railed corner each step moved the shift by only the well error. It now bisects the shift over 24 operating points, prints pm_deg only when the driven well lies within 1 mV of its target, and runs a second time at a 0.05 V well (row phase_margin_low_well), where the output stage's sink leaves saturation.

Balance bench convergence
-------------------------

In signoff's runs every point of the balance sweep needed gmin stepping, and a mismatch sample took 20 to 70 s, although the same deck ran in 2 to 5 s from a shell. The shell runs had left out the kit's ``ngbehavior=hsa`` set-up, which also sets the 1 um scale, so they were not the same circuit. With the set-up that signoff writes, each point of the sweep takes about 380 Newton iterations with the whole sense chain and about 70 with pb_bias alone, whose node voltages do not move with the swept well at all; a single diode-connected nfet_01v8 takes 8. Raising itl2 to 200 and 500 only made each point slower, and rshunt = 1e12 removed the gmin stepping but not the iterations, so the cause is not known. The balance bench and the model's detector deck now sweep in 10 mV steps instead of 5 mV: over the 99 balance runs of one sign-off the interpolated balance moves at most 0.1 mV and k_det 0.1 %. With the model's independent block decks run side by side, ``signoff run signoff/pulley_bias.toml`` fell from 25.4 to 13.6 minutes on 8 cores. The op-amp is still parked in the balance bench, because it only loads DETECT there.

Wide devices and long resistors split for layout
------------------------------------------------

The schematic held single devices up to 480 um wide and resistors up to 500 um long. The kit's widest model bin ends at W = 100 um, and a drawn resistor is a row of straight segments, so the drawn cells now list the fingers and segments they contain: the output device as 24 fingers of 20 um, the sink as 9 of 20 um, the input pair as two fingers each in A B B A order, N1 as 12 fingers of 20 um, N0 as 5 of 25 um, and each 100 um PMOS of the detector as 4 fingers of 25 um. Each split resistor segment is shortened so that the string keeps its resistance with the extra head of every segment (0.98 um at W = 0.35 um, 1.07 um at 0.5 um and 1.23 um at 1.41 um). The nominal balance at tt moved from 0.199 to 0.205 V with the split devices (balance bench, schematic), which leaves every balance window met.

Detector start slowed by its wells and wires
--------------------------------------------

With the first drawn detector the refresh dip at ss_cold rose from 0.13 mV (schematic) to 26.6 mV, and to 16.4 mV at fs (refresh bench, extracted pb_det). The extracted netlist loaded the detector's internal nodes with 60 to 170 fF each, against the 5 to 10 fF of the schematic's wire estimates: the n-well of Px and the pocket of N0 on node a, and long met3 tracks and met4 spines that ran from every pin to a bus at the cell's right edge. The a and c nodes start at VDD in power-down and are discharged only by the N0 feed current, so DETECT had not settled when the op-amp started to run, 0.6 us after bias_ok, and the loop pulled the held well down. The spines now run beside the pins they serve, and the rows are ordered so that N0, Px, P1, P0 and N1 sit next to the dividers. Node a now carries 91 fF and c 35 fF, and the dip at ss_cold is 0.28 mV (refresh bench, extracted).

Charge injection of the hold switch
-----------------------------------

The 30 um hold switch dropped the held well by 1.7 to 2.6 mV when it opened (hold_switch bench, schematic), against the 1 mV that the plan allows. The fast gate edge from pb_ctl (about 0.3 ns) sends about 75 % of the channel charge into the 52 pF well rather than half of it, so a half-size dummy still left 1.0 mV at ff_hot. A 22 um dummy on the held side, whose gate is a local inverter of hold_g so that it turns on just after the switch turns off, leaves -0.25 to -0.09 mV (hold_switch bench, extracted pb_hold). The default reltol of 1e-3 read the 2.16 mV step as 1.85 mV, so the hold_switch bench sets reltol to 1e-5, where the figure no longer moves.

Well step at power-down
-----------------------

When EN falls, pb_det's clamp pulls N1's gate (t2) from about 0.36 V to VSS 30 to 100 ns after the switch opens, and the step couples into the held well through N1's gate-to-body capacitance. It moves the well by 2.5 to 3.4 mV at ff_hot and is part of the hold droop of the whole generator (schematic). It is not mended, because the hold droop stays within its limit.

Loop model fitting
------------------

The first model missed the core's wake-up by -36 % at tt and -100 % at sf (``model`` bench). Four causes were found and mended:

- The detector was a quadratic fitted around the balance point, which is far off at sf, where no balance exists and the curve bends sharply below 0.1 V. The model put the sf well at 12 mV instead of 0 V. The detector is now a table of DETECT minus REF at ten well voltages from the ``model`` bench's sweep.
- The detector's slow start after bias_ok (0.15 to 0.33 us) was modelled as a pole on DETECT, which also lagged every small-signal change of the well and made the model's loop ring at tt. The detector's small-signal response is about 10 ns (a 50 mV step of its well). The start is now a term that decays on its own, so that DETECT follows the well at once.
- The slew rate was solved from a small and a 0.3 V input step with a tanh first stage, which diverged, because the degenerated pair stays linear almost to its full tail current. The unity-gain frequency now comes from the op-amp's AC gain, and the tail current from the slope of a 0.6 V step.
- In preset the model held the output gate where the output stage balances in saturation, so OUT jumped by about a volt into its 1 pF node before the switch closed. The preset now sets the gate where the push equals the sink's current at the preset OUT, and the push falls exponentially with the gate, as in weak inversion. The model also carries the few millivolts that the detector's start couples into the well before the switch closes, which set the 9 mV bump and the 1.28 us wake-up at sf.

The first long records on the model held the ff_hot well for 20.6 us, against 13.8 us from the hold bench, because the model's hold leakage was fitted from the open switch alone. Most of the generator's own leakage comes from the powered-down detector, through N1's pocket, whose p-well is the array's. The hold leakage is now fitted from the switch and the detector together at 0.2 and 0.35 V as a diode-like current, and the model holds the ff_hot well for 14.2 us (``make duty-cycle``).

The model is fast at fs (-13.9 %), because the core's clamp engages late and rings once at VLIM, and the model's lagged clamp does not reproduce the overshoot. This is the same late clamp as the startup_peak row.

Loop gain below its first pole
------------------------------

The loop bench swept from 100 Hz, on the dominant pole (92 to 100 Hz at tt), so dc_gain_db read 3.5 dB low and a two-pole fit could not place the first pole inside the data. The sweep now starts at 1 Hz. The fitted well pole is the effective second pole of the loop gain, fitted up to 200 degrees of lag and at least to three times the frequency of 135 degrees.

Read margin spread of the well alone
------------------------------------

The read static noise margin of the bench cell falls about 0.10 mV for every millivolt of forward well bias. At a fixed 0.2 V well the fs and sf corners sit 58 mV above and 69 mV below tt. Cancelling that would need a well near 0.7 V at fs and near -0.9 V at sf, while the range ends at VLIM and 0 V, so the spread ratio is 0.69 (``snm`` bench) against the stretch row's 0.5, and about 0.68 even with a perfect clamp over the full range (scratch well sweeps of the same bench cell). Most of the skew corners' spread comes from the PMOS moving the inverter's trip point, which the p-well cannot reach. The second loop on the PMOS n-well is the natural fix. No design change was made.

Class-AB output stage
---------------------

The first class-AB cut compensated indirectly, through a common-gate device in the first stage, so that the output gate would follow VDD. The load range of 20 to 100 pF put the second pole, which scales with Cc over the first stage's own capacitance, against the common-gate device's gm over Cc. Every tail tried (2, 4, 5 and 8 uA) either rang at about 6 MHz with 4 dB of gain margin or cut the common-gate device off on a large step, which overshot the well to 0.62 to 0.69 V. The stage is now Miller-compensated onto the sink's gate, which sits a threshold above VSS, while the output device's gate hangs from VDD through its own mirror. The supply_step bench shows the output stage, bias and VLIM together moving the well by less than 5 mV.

The local PMOS bias started in about a microsecond at ss_cold, because one 1 uA unit had to pull the gates of every PMOS copy, about 2 pF, down by a volt. The first stage's tail was not running when the preset began, the preset follower left OUT 0.26 V above the held well, and the well overshot to 0.337 V (``wake`` at ss_cold, schematic). A start-up kick, which is on only while a two-unit copy of pgate is weaker than a quarter-unit sink, brings the wake-up at ss_cold from 3.17 to 1.93 us with no overshoot. Its PMOS pull-down later proved to stall at its own threshold at low supply and cold (Start-up kick stalled at its own threshold, below).

At fs the target lies above VLIM, the first stage is steered fully and the limit stage must reverse it. The well first overshot to 0.477 V in the wake-up. The delay was found in three places, each measured on the schematic at fs:

- The idle load of the first stage sat near VDD, and its large gate area took about 80 ns to come back. Smaller loads brought the peak to 0.420 V, but smaller NMOS fold devices took the residual to 18.8 mV (3-sigma, 30 samples at tt), so the loads are W = 2 um, L = 8 um and the fold devices W = 4 um, L = 8 um (residual -2.1 to 8.9 mV).
- The output device's gate, at L = 0.5 um, followed the mirror in about 30 ns. At L = 0.35 um with the same W/L the overshoot in the wake-up fell from 12 to 4 mV.
- On the supply ramp and in the refresh, the ramp asked for more current than the source's cap, the Miller node fell below the sink's threshold and took 100 ns to return (startup peak 0.431 V, refresh peak 0.405 V). A follower at half a unit now holds the Miller node near the sink's threshold, and Cc of 14 pF slows the ramp to 0.57 V/us. The floor costs about 3.5 mV of systematic offset, because its follower passes a little current at rest.

A shunt that copies eight times the clamp current straight out of OUT, and degeneration of the limit pair, start the braking before OUT reaches VLIM. The peaks at fs are now 0.383 V in the wake-up, 0.389 V on the supply ramp and 0.394 V in the refresh, with the clamp at 0.383 V (schematic, before the redraw).

A 1.9 pF capacitor on VLIM, added against the limit pair's coupling, slowed VLIM's settling after each EN edge by about 0.2 us, so the run began with VLIM still 10 to 20 mV high. It was removed.

The fitted well pole fell to 2816 kHz at ss_cold, where the PTAT bias runs the output stage at about 55 % of its tt current. Wider fingers did not help, because the devices already sit in weak inversion. A thirteenth finger on each side raises the pole to 3031 kHz, and the limit tail was cut from 16 to 14 uA to keep the active current at 98.0 uA at tt.

Supply step through the detector's divider
------------------------------------------

The first supply_step run moved the well by +38.9 and -23.8 mV at tt and +39.6 and -29.5 mV at ff_hot. The output stage, bias and VLIM together accounted for less than 5 mV. The rest came from pb_det: the k divider's capacitance to VSS held its tap while P1's source moved with VDD, so P1's drive swung by about 65 mV on each edge and DETECT with it. The divider now sits in an n-well tied to VDD, and the well moves by -2.9 mV at tt and -4.7 mV at ff_hot (schematic). With the drawn cells extracted it moves by +4.1 and -6.8 mV at tt and by +4.6 and -8.7 mV at ff_hot (``signoff run signoff/pulley_bias.toml``).

Limit loop at sf
----------------

The limit stage is proportional, so the clamp settles where its steering balances the first stage's push. In the limit bench the detector's well is held at -0.8 V. At fs that steers the first stage fully, but at sf DETECT sits only 56 mV above REF, the first stage pushes with about a fifth of its tail, and the clamp settles lower on the limit pair's knee. At sf the clamp holds the well 39 mV below VLIM on the schematic and 43 mV below it with the drawn cells extracted (0.344 V against 0.387 V), so the bench's 15 mV band is not reached and no margin is printed. The attempts, each on the schematic at fs and sf:

- Without the limit pair's degeneration the clamp sits 31 mV below VLIM at sf, and the refresh peak at fs rises to 0.398 V.
- With twice the steering gain the clamp levels at fs and sf lie 19 mV apart, but the limit loop's margin at fs with 50 pF falls to 49.4 deg and the refresh peak to 0.407 V.
- With four times the steering gain they lie 6 mV apart, but the clamp at fs falls to 0.346 V and would need a dead zone moved by more than the peak margin allows.

The row stays in ``signoff/pending``. The generator never reaches the clamp at sf in use, because the well rails at 0 V there.

Start-up kick stalled at its own threshold
------------------------------------------

Read from the refresh bench with OUT, preset, run and pgate saved (``signoff run signoff/pulley_bias.toml`` decks, drawn cells extracted), the preset follower did not settle OUT on the held well. At tt OUT swung between about 0 and 0.58 V through the preset window, at ff_hot it settled 35 mV above the held well, and the refresh overshot to 0.239 V against a settled 0.203 V. ``make crossings`` then found the refresh peaking at 0.447 V at fs, 1.62 V, 0 C and 0.419 V at ss_cold with low passives, and the supply ramp at 0.421 V at fs, 1.62 V, 0 C. Deleting the nulling resistor's switch from the extracted netlist left the swings in place.

The cause was pb_ota's local PMOS bias, not the follower. The kick that pulls pgate down at start was a PMOS with its source on pgate, so it stopped pulling once pgate fell to its own threshold: pgate stalled at 0.85 V at fs, 1.62 V, 0 C and needed 0.5 us of the 0.6 us preset to reach 0.49 V, while the follower's tail, the class-AB feed and the Miller node's floor, all copies of pgate, were still starting. Its sense sink hung from ngate, which was itself still rising, so the kick could also end early. The kick is now an NMOS driven from VDD through an inverter of kgate, and its sense sink is one nbias unit, which has settled at bias_ok. A first try with the sink at W = 2 um, L = 2 um on nbias carried about twice a unit, so kgate balanced near 1 V and the kick relaxed every 150 ns; at W = 1 um, L = 1 um, the unit of every nbias copy, pgate reaches its level in about 50 ns and kgate sits at VDD. On the same extracted decks OUT then meets the held well within a few mV at tt, at ss_cold with low passives and at fs, 1.62 V, 0 C. In ``make crossings`` the refresh peak at fs, 1.62 V, 0 C falls from 0.447 to 0.390 V, at ss_cold with low passives from 0.419 to 0.218 V, and the ramp peak at fs, 1.62 V, 0 C from 0.421 to 0.384 V. The wake-up at ss_cold grew from 4.09 to 4.46 us and the refresh there from 1.53 to 2.75 us, because the old preset had left OUT ahead of the well; the model, whose preset was always right, gives 4.68 us there. A shorter run delay (560 instead of 800 kOhm in pb_ctl) brought ss_cold to 4.32 us, but the tt wake-up grew to 2.99 us and the tt refresh dip to 8.9 mV, so it was reverted; the ss_cold wake-up stays in ``signoff/pending``.

Model fit at fs, 1.98 V and 85 C
--------------------------------

``make duty-cycle`` stopped at fs, 1.98 V, 85 C, because the model bench raised "no either crossing of 0.29": the 20 mV input step of the small-step deck left OUT at 0.254 V, since the limit stage already steers there, and the printed linear rate needs OUT to pass 0.21 and 0.29 V. That rate is a printed figure that no parameter uses, so the fit now prints it only where OUT passes both levels and says so on stderr where it does not; the fit then runs at that condition, and a known-answer test covers the short step.
