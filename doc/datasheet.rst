Alyto datasheet
===============

Alyto is a 2.44 GHz LC oscillator hard macro for SKY130 radio chips. A cross-coupled NMOS pair with
a code-tracking tail drives two six-turn spirals and a 5-bit binary-weighted MIM bank. A buffer
gives rail-to-rail complementary outputs and a divider gives quadrature outputs at half the
frequency. The macro sleeps below 2 uA. When PD falls, the amplitude settles and READY rises within
250 ns. A production trim measures codes 0 and 31, fits the macro's Verilog-A model to them and
picks the code nearest 2.44 GHz. The error after trim holds for a trim made at the temperature and
supply where the macro then runs. CODE does not follow temperature or supply, so the frequency of a
code picked at one condition and held across the operating range moves with them (code 0 at ff:
2.710 GHz at 85 C and 1.62 V, 2.753 GHz at -40 C and 1.98 V, extracted core, `make crossings`,
runs/crossings/core.txt) and can miss 20 MHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, one supply for every block
   * - IBIAS
     - in
     - 20 uA reference current, sunk into the macro at about 0.7 V; opened in power-down
   * - PD
     - in
     - 1 = power down, asynchronous; high while VDD comes up
   * - CLK32
     - in
     - 32 MHz clock for the wake-up sequencer, gated inside by PD
   * - CODE0 to CODE4
     - in
     - bank code, static; code 0 is the highest frequency
   * - READY
     - out
     - high once the amplitude has settled and the tank is seen oscillating
   * - CKP, CKN
     - out
     - buffered oscillation, rail to rail, complementary; CKP in phase with TP
   * - DIVI, DIVQ
     - out
     - half the oscillation frequency, in quadrature; held reset for 8 to 16 ns after PD falls and
       valid once READY is high
   * - TP, TN
     - test
     - tank nodes; left open in use

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - process
     - sky130A tt, ss and ff, with resistors and MIM high or low
   * - reference
     - 20 uA from a pfet mirror on VDD
   * - output load
     - a sky130_fd_sc_hd inverter and 10 fF on each output
   * - tank
     - two spirals of the specification's seven-element model, outside the drawn core

Wake-up
-------

PD high holds the tail, the buffer and the divider off. PD alone resets the sequencer, so it must be
high while VDD comes up. Powered up with PD low, READY is undefined and can be high before the tank
oscillates. After PD falls the tank starts from its noise, the divider is released 8 to 16 ns later,
and READY rises on the fifth CLK32 edge after a two-flop synchroniser once the divider has given
four ACT edges (ACT is the oscillation divided by 8). A tank that never starts leaves READY low.

.. image:: datasheet_startup.png

The curve is the differential amplitude (peak of each half cycle) of the whole macro at tt,
code 12, and READY, from the wake bench in CI (extracted core, the sequencer co-simulated as RTL).
The bench raises PD again 219 ns after the release, and READY falls with it.

Performance
-----------

Every figure below comes from `signoff run signoff/alyto.toml` (and, for the core's load,
`signoff run signoff/alyto_core.toml`) in CI on commit 28f0336, where every row of the
specification passed. Typical is
the tt corner, worst the worst of tt, slow_cold (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V, 85 C)
and fast_hot (ff, 1.98 V, 85 C), with resistors and MIM high at the slow corners and low at the fast
one. The source says which netlist made the figure.

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 22 20

   * - figure
     - limit
     - typical
     - worst
     - source
   * - differential amplitude, peak, codes 0, 16, 31
     - at least 0.8 V
     - 1.137 to 1.167 V
     - 1.028 V (slow_hot, code 31)
     - extracted core, core bench
   * - frequency at code 0
     - at least 2.60 GHz
     - 2.747 GHz
     - 2.725 GHz (slow_hot)
     - extracted core, core bench
   * - frequency at code 31
     - at most 2.30 GHz
     - 2.127 GHz
     - 2.179 GHz (fast_hot)
     - extracted core, core bench
   * - start-up to 90% amplitude, codes 0, 16, 31
     - at most 250 ns
     - 24.6 to 41.7 ns
     - 45.7 ns (slow_cold, code 31)
     - extracted core, core bench
   * - error after trim, trim made at the corner
     - at most 20 MHz
     - 0.9 MHz (code 12)
     - 7.4 MHz (slow_cold, code 11)
     - extracted core, trim bench
   * - error after trim, 5 mismatch samples at tt, trim made at the corner
     - at most 20 MHz
     - 2.1 to 12.4 MHz
     - 12.4 MHz (sample 3)
     - extracted core, trim bench
   * - model frequency against the core, codes 0, 16, 31
     - at most 0.4%
     - 0.112%
     - 0.172% (slow_cold, code 16)
     - Verilog-A model and extracted core, model bench
   * - READY after PD falls
     - at most 250 ns
     - 188.4 ns
     - 188.5 ns (slow_cold)
     - extracted core, RTL co-simulated, wake bench
   * - READY after 90% amplitude
     - at least 0 ns
     - 154.5 ns
     - 152.5 ns (slow_cold)
     - extracted core, RTL co-simulated, wake bench
   * - DIVI frequency, code 12
     - 1150 to 1300 MHz
     - 1220.6 MHz
     - tt only
     - extracted core, RTL co-simulated, wake bench
   * - CKP over DIVI frequency
     - 1.998 to 2.002
     - 2.000
     - 2.000 (every corner)
     - extracted core, RTL co-simulated, wake bench
   * - active power, code 12
     - at most 7 mW
     - 4.46 mW
     - tt only
     - extracted core, RTL co-simulated, wake bench
   * - power-down current, CLK32 running
     - at most 2 uA
     - fast_hot only
     - 0.072 uA, of which the sequencer 0.017 uA (fast_hot)
     - extracted core, sequencer as its routed kit cells, pd bench
   * - phase noise at 1 MHz offset (stretch)
     - at most -110 dBc/Hz
     - -110.8 dBc/Hz, an estimate
     - tt only
     - estimate from .noise in Leeson's form, extracted core, pnoise bench
   * - phase noise at 1 MHz from the low-frequency lines, code 12 (not met)
     - at most -113 dBc/Hz
     - -82.4 dBc/Hz, an estimate
     - tt only
     - pushing from core runs and .noise of the tail, extracted core, lfnoise bench
   * - phase margin of the buffer's self-bias loop
     - at least 60 degrees
     - 91.8 degrees
     - 83.3 degrees (slow_cold)
     - schematic, buffer bench
   * - largest device voltage, codes 0, 16, 31
     - at most 1.98 V
     - 1.773 V
     - 1.951 V (fast_hot, code 31)
     - extracted core, core bench
   * - READY with the reference off, 450 ns
     - at most 0.18 V
     - 0.0 V
     - 0.1 uV (fast_hot)
     - extracted core, RTL co-simulated, dead bench
   * - divide ratio with a 3.4 GHz drive
     - 1.998 to 2.002
     - 2.000
     - 1.9996 (slow_hot)
     - schematic buffer and divider, divider bench
   * - tail current per finger, codes 0, 16, 31
     - 9 to 11 uA
     - 10.13 to 10.16 uA
     - 9.53 uA (slow_cold, code 31), 10.68 uA (fast_hot, code 0)
     - extracted core, tail bench
   * - bank Q at 2.44 GHz, codes 0, 16, 31
     - at least 25
     - 41.9 to 60.4
     - 34.4 (slow_hot, code 31)
     - schematic bank, bank bench
   * - bank shunt resistance per side, code 0
     - at least 25 kohm
     - 35.6 kohm
     - 33.9 kohm (fast_hot)
     - schematic bank, bank bench
   * - core's load on each tank node, code 0, tail off
     - at most 440 fF
     - 404.4 fF
     - 414.4 fF (slow_hot)
     - extracted core, core_ac bench (alyto_core)
   * - sequencer: failed checks of its own bench, unknown outputs after reset
     - 0 and 0
     - 0 of 425, 0 of 3200 samples
     - (no corner)
     - RTL in Icarus, seq bench
   * - routed sequencer: setup and hold slack with a 5% derate, violations
     - at least 0 ns, 0
     - (no typical)
     - 0.315 ns (slow), 0.205 ns (fast), 0 violations
     - OpenROAD flow, sky130_fd_sc_hd ss_n40C_1v60 and ff_n40C_1v95

The spiral model itself gives Q 7.084 at 2.44 GHz and self-resonates at 14.27 GHz (tank check).

Phase noise
-----------

The phase noise at 1 MHz offset is set today by the tail current's low-frequency noise, which the
frequency pushing turns into phase noise. The white part near the carrier is 30 dB lower. Three
figures are given, each from its own method. ngspice has no periodic noise analysis, so every one
is an estimate built from .noise and transient runs.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - figure at 1 MHz, tt, code 12 unless noted
     - dBc/Hz
     - method and run
   * - total
     - -82.4
     - impulse sensitivity function of the tank, the pair and the tail node at 16 phases, with
       noise densities from .noise (`make isf`, runs/isf_tt_code12.txt, extracted core)
   * - white part of it (tank loss -116.5, pair -118.7, tail near 2f -127.2)
     - -114.2
     - the same run
   * - low-frequency lines in all
     - -82.4
     - lfnoise bench in CI: pushing 202.7 MHz/mA from two core runs, tail noise split by .noise
       (extracted core)
   * - Leeson's form, code 16 (the specification's stretch row)
     - -110.8
     - pnoise bench in CI: noise factor from .noise at the balanced point, loaded Q from an AC run
       (extracted core); it leaves out the low-frequency lines

The low-frequency lines (lfnoise, CI) are listed below with the conditions that they assume. The
reference is the bench's kit pfet mirror (w 4, l 1) fed by a noiseless 20 uA, on the macro's own
supply. The supply carries 50 nV/rtHz at 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - line
     - dBc/Hz
     - density at 1 MHz
   * - bias diode's noise through VBN, mirrored into the tail
     - -82.7
     - 2.6e-19 A^2/Hz at the tail
   * - the bench's reference mirror
     - -95.1
     - 1.5e-20 A^2/Hz at the tail
   * - tail's own flicker noise
     - -100.7
     - 4.2e-21 A^2/Hz
   * - tail's own white noise
     - -109.0
     - 6.2e-22 A^2/Hz
   * - supply, 13.3 MHz/V of pushing
     - -126.5
     - (50 nV/rtHz)^2

The project's own row phase_noise_lf holds the low-frequency lines to -113 dBc/Hz, so that the
total meets -110 with the white part. It is not met, and it stands in signoff/pending.
doc/failures.rst records the design attempts so far.

The drawn bank's bias resistors shunt each tank side with about 17 kohm at code 0 after extraction
(tt, bank alone), against the 25 kohm that the bank_shunt figure holds on the schematic bank. The
amplitude and start-up figures above run on the extracted core with that loss. This item is open.

Frequency against code
----------------------

.. image:: datasheet_frequency.png

The lines are the Verilog-A model's 32-code curve at each corner, the circles the extracted core
at codes 0, 16 and 31 (model bench) and at the code that the trim picks (trim bench), all from CI.
Every curve falls monotonically, by at least 9.8 MHz a code and by at most 28.7 MHz near
2.44 GHz. Both plots are drawn by
tools/datasheet_plots.py from the run's folder.

Drawn core
----------

.. image:: core_layout.png

The pair, the code-tracking tail and the bank are drawn by layout/core.py (100.2 um by 128.8 um);
doc/layout.rst describes the floorplan and its extraction.
