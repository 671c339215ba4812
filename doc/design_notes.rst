Design notes
============

Each entry is a failure met while the first transistor cut was built, with its cause and its fix. Figures are schematic-level ngspice runs at tt unless stated.

Detector balance drifts with temperature
----------------------------------------

The detector's balance point moves by roughly 8 mV of well per kelvin. At tt it balances at a well of 0.20 V at 27 C, but near 0.04 V at 0 C and above 0.45 V at 85 C (detector alone, ideal PTAT currents). The cause is the kit's threshold temperature coefficients: a pfet_01v8 diode's gate voltage falls by 1.4 to 2.7 mV/K, a nfet_01v8 diode's by 0.3 to 1.1 mV/K, and the short P1 device adds its own large coefficient. A search over device lengths and current densities did not find a first-order cancellation, and the kit's binned kt1 values differ by at least 0.11 at every size. This is not fixed. The balance windows at ss_cold and ff_hot and the temperature window stay on the pending list, and a compensation term (for example a supra-PTAT current into P0) is the next step.

Regular pfet_01v8 threshold near 1 V
------------------------------------

A first detector sized for equal device lengths put P1 in deep subthreshold (VSG 0.71 V against a threshold of 0.96 V at L = 1 um), so DETECT sat at ground. The pfet_01v8 threshold falls to about 0.65 V at L = 0.15 um, so P0 and P1 are short devices and the balance is set by the width of P1. The lvt PMOS would balance more easily, but its corner shift at sf (-149 mV) does not track the regular device that the array uses, so it is not used in the detector.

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

Devices on nbias and pbias do not scale with width across the kit's model bins. A pfet_01v8 W = 8 um, L = 1 um on pbias carried 2.5 uA instead of 4 uA, and a nfet_01v8 W = 10 um carried 3 to 42 % more current per micron than W = 1 um. Every bias-critical copy is a repeated W = 1 um (NMOS) or W = 2 um (PMOS) unit device.

Bias core
---------

The beta multiplier's current first followed VDD by about 12 %/V, because a weak-inversion nfet_01v8 gains about 17 %/V of current with drain voltage even at L = 4 um. lvt NMOS cascodes and an L = 4 um lvt PMOS mirror bring this down to 1.7 % over 1.62 to 1.98 V. The zero-current state was not stable: with the injector off, leakage started the core about 17 us into a ramp, so a weak keeper holds the core off until the half-current detector sees it running. Without the keeper, the planted start-up fault would not fail. The first half-current detector read a node that the injector itself pulls, and released the start-up at 0.95 V of VDD. It now reads a copy from pbias.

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

Refresh empties the held well
-----------------------------

When EN rises after a hold, the switch closes with the output gate still parked near VDD and the Miller capacitor charged for OUT at VSS. The output stage then follows the charge on the capacitor and drags the well to about 0 V, a dip of about 200 mV, before the loop recovers in about 3.5 us. Holding the output gate at low impedance instead shares the capacitor's charge with the well (about 31 mV). The fix, a preset of the output gate and of OUT near the well before the switch closes, is not built, and the refresh_dip row is pending.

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

In signoff's runs every point of the balance sweep needed gmin stepping, and a mismatch sample took 20 to 70 s, although the same deck ran in 2 to 5 s from a shell. Parking the op-amp, whose output flipped at the balance point, did not remove the stepping, so the cause lies elsewhere and is not known. The op-amp is still parked in the balance bench, because it only loads DETECT there.
