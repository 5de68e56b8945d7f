Verilog-A model
===============

The core's model, model/alyto_osc.va, is one differential element between the tank nodes. The two
spirals stay SPICE elements around it, as in every bench. Its current is

.. code-block:: text

   i = -(ktail * itail / 2) * tanh(v / vk) + g * v + d/dt((c + camp * A^2) * v)

   c = cfix + cpair + sum over bits (con_k if on, coff_k if off) + sum over pairs of bits in unlike states cx_jk
   g = gfix + gpair + sum over bits (gon_k if on, goff_k if off)

Driven by v = A sin(wt), its fundamental admittance is

.. code-block:: text

   Y(A) = g - ktail * G_tanh(A) + jw * (c + camp * A^2)

where A^2 is twice the mean square of v over 2 ns (an internal node), so the amplitude term adds
no harmonics of its own. With the spirals across it the oscillation sits where Y(A) plus the spirals' admittance is zero
(measure/model.py holds the same equations in Python). Every parameter comes from block runs of the
extracted core, with the bias, buffer and divider on their schematics, at the corner being judged.
None is taken from the core's frequency.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - parameter
     - meaning
     - block run
   * - cfix, gfix
     - fixed capacitance and loss with the tail off
     - AC at 2.44 GHz, PD high, every code
   * - con_k, coff_k, gon_k
     - each bit's capacitance on and off, and its loss on
     - the same AC; the split between on and off follows the schematic bank's off-to-on ratio
   * - cx_jk
     - coupling between the units of two bits, counted while the two bits differ
     - the same AC (10 terms)
   * - itail
     - tail current at the balanced operating point, per code
     - operating point of the tail bench's circuit, every code
   * - ktail, vk, gpair
     - swing current over itail, tanh voltage, loss with the tail on
     - driven runs at two amplitudes, and the small-signal admittance of the tail-on operating point
   * - cpair, camp
     - capacitance with the tail on less that with it off, and its rise with the swing
     - driven runs at two amplitudes

The driven runs hold a sine across the tank nodes with the spirals in place and read the
fundamental current into the core and buffer over 16 whole cycles. A drive started from the
operating point kicks the tail legs' gates through Cgd, and their pass gates pull them back to VBN
on a 30 ns time constant at slow_cold. Each driven run therefore starts its bias nodes where the core
run at the same code left them: VBN, the tail, the legs' gates, MID and its diodes, the on-state
level, and each bit's bias line, switch gate and switch channels, at their means over the core's
100 to 150 ns window. It then settles for 5 ns. At slow_cold, code 31, the first 16 cycles of such
a run read the capacitance and loss that a run from the operating point reads after 100 ns, within
the 0.1% and 1% by which that run's own windows scatter. Only the core's bias voltages enter this
way, never its frequency.

The rounds start at the balance of the committed typical set (measure/model_typical.json), and each
round drives codes 0, 16 and 31 at the balance point that the model takes from the last round,
until the points move by less than 0.1% in frequency and 1% in swing. The last round's runs set the
parameters, and code 12 is then driven once at its balance, each bit's bias nodes taken from the
core run where that bit is alike. `make model-typical`, whose set the trim uses, drives codes 4, 8,
10, 12, 14, 20 and 24 that way. Between driven codes the pair's terms follow the tail current.

Comparison with the core
------------------------

The model bench reads the core bench's own runs at codes 0, 16 and 31: 150 ns of the core released
from power-down at 10 ns and started by its noise seed, read over 100 to 150 ns. Within one signoff
run each of these runs is made once and shared by the core, trim, model and phase-noise benches
that ask for it (measure/corerun.py); it saves the bias nodes that the driven runs start from. The
model runs 45 ns across the two spirals and is read over its last 20 ns. Both use a time step of at most 4 ps, the core bench's own
(T/100 at 2.5 GHz), and the same zero-crossing count. Row model_agreement holds the largest error at
codes 0, 16 and 31 to 0.4% at every corner.

In CI (commit 28f0336) the largest error at codes 0, 16 and 31 was 0.112% at tt, 0.172% at
slow_cold, 0.162% at slow_hot and 0.066% at fast_hot, the model reading low at code 31 at tt,
slow_cold and slow_hot. The rounds settled in 1 (tt) to 3 (slow_cold, fast_hot) rounds, and the
core's frequency moved by at most 0.034% between the halves of its window (slow_cold). While the
model bench ran its own core, kicked from the operating point with the tail on from the start
(commit 3a7e396), the errors were 0.113%, 0.166%, 0.162% and 0.036%. The model's own transient runs
0.06 to 0.22% below its describing-function balance, because the pair's current is nearly square
and its harmonics pull the tank down. The core runs 0.05 to 0.29% below the balance of its driven
blocks, and 0.02% above it at slow_cold, code 16. With the driven runs settled for 60 ns from the operating
point instead (commit b2f1568), the errors were 0.122%, 0.349%, 0.150% and 0.084%.

The production trim (measure/trim.py) uses the same equations with one committed parameter set,
measure/model_typical.json, written by `make model-typical` from the model bench at tt. It fits two
of them to a die's codes 0 and 31: an offset on cfix and a scale on every bank capacitance.
