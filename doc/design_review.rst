Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and the
locked rows and by arithmetic on the spiral model and the kit's corner files. Each finding below
names the case that fails, its severity, the fix and the run that shows it fixed. Severity is
high where a locked row fails, or passes falsely, as planned, and medium where a row is at risk or
a figure is measured wrongly. Runs are `signoff run signoff/alyto.toml` (CI) unless the line says
otherwise. Since the core was drawn, CI runs every core row on its extraction, and a figure
from a schematic (the bank bench, the buffer and divider benches, the recorded sweep) says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 27 25 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - The power-down clamp on IBIAS sank the whole reference (about 21 uA with a reference fed
       from VDD).
     - high
     - A series nfet in alyto_bias opens IBIAS in power-down, and only VBN is clamped. The pd
       bench feeds IBIAS from a kit pfet mirror on the macro's VDD and counts its current.
     - Row pd_current (pd.idd_ua at fast_hot).
     - fixed: 0.067 uA at fast_hot
   * - R2
     - The sequencer's sleep current was invisible (d_cosim draws none) and its flops kept toggling
       on CLK32.
     - high
     - CLK32 is gated by PD at the sequencer's input, and the build fails unless CLK32 enters only
       an and2 gate. The pd bench runs the sequencer as its synthesised kit-cell netlist and prints
       the logic's share (pd.idd_logic_ua).
     - Row pd_current with the logic as kit cells and CLK32 running.
     - fixed: 0.067 uA in all, of which the logic 0.011 uA
   * - R3
     - The planned tail could not reach 0.8 V at the bottom of the band.
     - high
     - The tail follows the code. The bank's on-state Q came out at 45 rather than 25, so the tank
       resistance at code 31 is higher than budgeted and the tail was set to 0.94 to 1.58 mA to
       keep the swing at 1.3 V or less.
     - Row amplitude at codes 0, 16 and 31, every corner; row active_power at tt.
     - fixed: at least 1.028 V (slow_hot, code 31, extracted core); 4.53 mW at tt
   * - R4
     - One bias resistor per unit node cost about 40% of the tank's parallel resistance.
     - high
     - The x nodes of a bit are joined, and so are its y nodes, each with one 100 kohm
       res_high_po.
     - Project rows bank_shunt (bank bench, code 0) and bank_q (codes 0, 16, 31); row amplitude
       at code 0, slow_hot.
     - fixed on the schematic bank: 33.9 kohm and Q 34.4 at worst (CI); amplitude at least 1.093 V at slow_hot over every code (make sweep, schematic before the layout); the drawn bank is R20
   * - R5
     - Off bank switches saw about 2.5 V from gate to drain with their nodes biased at VDD.
     - medium
     - Off nodes are biased at a half-supply node made by a diode stack that draws nanoamps. A
       20 kohm gate resistor lets the on switches' gates follow the tank's common-mode ripple.
     - Project row device_voltage (core.vmax_dev_v at most 1.98 V, codes 0, 16, 31, every corner).
     - fixed by the on-state bias level of R19: 1.951 V at fast_hot, code 31, on the extracted core
   * - R6
     - The MIM corner (+19%/-17%) moved the band and the step beyond the plan.
     - high
     - No fixed MIM. The pair gives most of the fixed capacitance (176 um, about 390 fF per side
       with wiring), Cu is 12 fF and the off-to-on ratio 0.19.
     - Rows band_top and band_bottom at every corner; the recorded sweep `make sweep` for the
       step near 2.44 GHz.
     - fixed: code 0 at least 2.725 GHz (slow_hot), code 31 at most 2.179 GHz (fast_hot), both on the extracted core; every corner monotonic, largest step within 50 MHz of 2.44 GHz 22.6 MHz (slow_cold, make sweep, schematic before the layout)
   * - R7
     - A tail leg switched by CODE4 alone sat on the trim target.
     - medium
     - The code-tracking tail (base leg and five binary legs) replaces it. Amplitude and start-up
       rows run at codes 0, 16 and 31.
     - Rows trim and trim_mismatch at every corner; codes 15 and 16 in the recorded sweep. The
       comparison with the model waits for the model.
     - trim 18.8 MHz at worst (tt, extracted core), 17.8 MHz over 5 mismatch samples at tt; codes 15 and 16 at 2.418 and 2.398 GHz at tt (make sweep, schematic before the layout); the model comparison is not built yet
   * - R8
     - The model missed loads that move its frequency by more than 0.4%.
     - high
     - Describing-function block runs of the pair, tail and buffer, and the same tmax (4 ps) in
       core and model runs.
     - Row model_agreement.
     - not built yet (the model), listed in signoff/pending
   * - R9
     - One glitch edge could raise READY with a dead tank.
     - medium
     - The divider makes ACT at f/8 and the sequencer needs four ACT edges.
     - Project row ready_dead (the whole macro released with the reference off, READY below
       0.18 V for 450 ns, every corner). The sequencer's own bench comes with the logic issue.
     - fixed: READY at most 0.1 uV at every corner
   * - R10
     - The locked core rows must run on the extraction, not the schematic.
     - high
     - alyto_core gets its layout key in signoff/alyto.toml once drawn, and a configuration of
       kind analog holds its DRC and LVS.
     - report.json shows the core rows from the extracted netlist; signoff/alyto_core.toml holds
       the core's DRC, LVS and extraction and row tank_load.
     - fixed: alyto_core is drawn (layout/core.py), passes DRC and LVS, and every core row runs on
       its extraction (see R15 and R17)
   * - R11
     - The longest run's CPU time was not worked through.
     - medium
     - Benches save only the nodes that they measure. The planted fault aims at the AC bank bench.
       The core bench runs 150 ns and the wake bench both releases in one 536 ns run.
     - CI's log gives each check's time. With the extracted core the spec checks took 2054 s on 8
       cores (5078 s with a second CI run sharing them), and the planted faults 2 s and 4 s; the
       wake, dead and trim benches allow 60 minutes a run.
     - fixed

Changes to the plan since the review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - case worked through
     - test or run
   * - The top subcircuit brings the tank nodes out as TP and TN.
     - A bench can't connect the start-up seed to a node inside a subcircuit. The ports add only
       the pin capacitance of an unconnected wire, which the wire-load estimate on each tank node
       covers.
     - Every bench of the whole macro (wake, pd, dead) uses them.
   * - Tail 0.94 to 1.58 mA rather than 1.0 to 1.85 mA.
     - With the planned tail, code 31 swung 1.47 V at tt, beyond the 1.3 V that keeps every device
       within 1.98 V.
     - Rows amplitude and device_voltage.
   * - The buffer loads each tank node with about 9 fF rather than 15 fF.
     - The fixed capacitance is lower by about 6 fF per side, which raises code 0 by about 15 MHz.
     - Rows band_top and band_bottom.

Second review
-------------

A second reading of the plan found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 29 30

   * - case
     - failing case
     - severity
     - fix
     - test or run, status
   * - 2.1
     - A production tester can't know a die's corner, so a trim that uses the corner's own model
       parameters reports a better result than the tester would get.
     - medium
     - The trim uses one committed parameter (the effective inductance) at every corner and
       mismatch sample, and fits only the fixed capacitance and the unit step to the two measured
       codes.
     - Rows trim and trim_mismatch. Fixed.
   * - 2.2
     - The pd bench simulates the synthesised sequencer, but clock-tree and placement buffers in
       the routed block would switch on CLK32 throughout power-down (0.063 uA per fF at 1.98 V).
     - medium
     - The flow must place no buffer between the CLK32 pin and its and2 gate, and the pd bench
       must then simulate the routed netlist with CLK32's wire load.
     - Not built yet (the flow); listed in signoff/pending.

Third review
------------

The third reading ran each bench at crossings outside the four corners and read the circuit
against the next issues (R12 to R19). R20 and R21 were found while closing them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 29 20 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R12
     - No row showed the stability of the buffer's self-bias loop (first inverter and its
       40 kohm feedback resistor).
     - medium
     - Bench `buffer`: the loop's impedance matrix is taken with the loop closed, the resistor's
       series conductance is taken out of it, and Tian's two injections at the resistor give the
       loop gain with the loop's own impedances on both sides. The input sees the spiral and the
       tank's capacitance through the coupling capacitor; the output is loaded by the second
       stage, the output stage and the divider. The arithmetic is tested against the closed form
       of an ideal loop (tests/test_buffer_loop.py).
     - Locked row buffer_stability (buffer.pm_deg at least 60 degrees, every corner); the
       crossings record.
     - met: at least 83.3 degrees (slow_cold, crossover 110 MHz) at the corners in CI, 82.4 degrees
       at the crossings
   * - R13
     - The crossings were not run, and the band's edges are tightest there.
     - medium
     - `make crossings` runs the core (codes 0, 16, 31), wake (code 0), bank, buffer, divider
       and pd benches at six crossings and records every figure in runs/crossings/.
     - runs/crossings/, summed up in doc/corners.rst.
     - done: every row holds at every crossing; code 0 at least 2.710 GHz, code 31 at most
       2.232 GHz, amplitude at least 1.080 V, device voltage at most 1.949 V (extracted core)
   * - R14
     - At slow_cold the amplitude settled on a 50 ns time constant, so the core bench took its
       final value on a slope.
     - medium
     - A 1 us run found the slow node: tail leg 4's gate, charged to VBN through 1 um pass gates
       that are barely on at ss, -40 C and 1.62 V. The pass gates are now 4 um (nfet) and 8 um
       (pfet).
     - `make settle` (runs/settle_slow_cold.txt, extracted core, code 16).
     - fixed: 1.083 V at 150 ns against 1.084 V at 1 us (99.9%)
   * - R15
     - The drawn tank wiring could push code 0 under 2.60 GHz.
     - high
     - Estimate per tank side before drawing (doc/layout.rst), each device unit drawn and
       extracted first (`make units`), then the core. The first drawing (176 um pair) put
       450.6 fF a side on the tank at slow_hot; the pair was cut to 156 um.
     - Row tank_load in signoff/alyto_core.toml (core_ac, extracted, at most 440 fF), the
       planted fault pair_width_stale, `make tank-load` (runs/tank_load.txt), and band_top on
       the extracted core at every corner.
     - fixed: 414.4 fF at slow_hot extracted (354.4 fF schematic); code 0 at least 2.725 GHz
       (slow_hot, extracted)
   * - R16
     - The two-point trim picks one code off at slow_hot, because the committed code shape misses
       the deeper bow there.
     - medium
     - The trim is to fit the model's equations (next issue).
     - Rows trim and trim_mismatch; `make mismatch` at slow_hot and slow_cold.
     - on the extracted core slow_hot now picks the best code (1.3 MHz), but tt and fast_hot land
       18.8 and 17.4 MHz off, where the schematic's code shape mispredicts by 10 to 14 MHz; within
       the row, and the fit to the model comes with the model issue
   * - R17
     - Decks that measure/ writes probed inner nets by their hierarchical names, which do not
       exist in the flat extraction, so trim and pnoise would stop.
     - high
     - measure/corerun.py renames the probes of the bank's inner nets to the names of the flat
       extraction when the netlist's core is flat (tests/test_corerun.py, on a flat and a
       hierarchical case). The top cell labels TAIL, GATE0 to GATE4 and the bank's x0, y0, x4
       and y4 nets.
     - Rows trim and trim_mismatch, and the pnoise bench, on the extracted core at every corner.
     - fixed: trim (every corner and sample) and pnoise run on the extraction in CI, and the
       report's notes list alyto_core among no schematic cells
   * - R18
     - A model fault planted in the bank's schematic can't move the model once the core is
       drawn.
     - medium
     - The model fault goes in a block that stays schematic and feeds a model parameter.
     - The faults check, with the model (next issue).
     - not built yet, listed in signoff/pending (fault-model)
   * - R19
     - The remedy for device_voltage must not load the tank.
     - medium
     - The on-state bias lines sit 45 mV above VSS (a 10 uA mirror leg of VBN into a 4.5 kohm
       res_high_po), which takes the excess out of the DC level and adds no capacitance to the
       tank.
     - Row device_voltage at every corner; row bank_q at slow_hot.
     - fixed: 1.951 V at fast_hot, code 31 (extracted); bank Q 34.4 at slow_hot, code 31
   * - R20
     - The drawn bank shunts each tank side with about 17 kohm at code 0 (tt, bank alone
       extracted) against the 25 kohm of row bank_shunt, which the schematic bank meets at
       35.6 kohm. Each 110 um bias resistor extracts as an RC line whose input impedance at
       2.44 GHz does not depend on its length.
     - medium
     - Open: a shorter resistor of higher sheet resistance, or one isolated from the tank by a
       series element, would raise the shunt. The amplitude and start-up rows at code 0 run on
       the extracted core, with this loss, and hold.
     - Row bank_shunt on the bank bench (schematic); runs/tank_load.txt (rp_side_kohm of the
       extracted core, with the pair).
     - open, listed in signoff/pending (bank-shunt-drawn)
   * - R21
     - DIVI made two or three edges in the first 4 ns after release, before the tank swung: both
       buffer sides leave power-down from the same state, so both clocks were high and both
       divider latches transparent until the keepers resolved.
     - low
     - The divider's clock gates and latch resets take a delayed copy of PD (60 kohm and 200 fF,
       squared by two inverters), which frees the divider 8 to 16 ns after PD falls, before the
       tank swings (20 ns or more).
     - Divider bench (release_ns, every corner); wake bench at tt and the crossings' wake runs,
       DIVI edges before the tank's swing reaches 0.2 V; row ready_dead.
     - fixed: at most one DIVI edge, at the divider's own release, before the tank swings, at
       every crossing (doc/corners.rst)

Changes to the circuit in the third review
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - case worked through
     - test or run
   * - On-state bias lines 45 mV above VSS (R19).
     - The on switches held exactly VDD from gate to channel; 45 mV off the DC level costs about
       5% more on-resistance at slow_hot.
     - Rows device_voltage and bank_q.
   * - Tail legs' pass gates 4 um (nfet) and 8 um (pfet) (R14).
     - The leg gates charged through pass devices barely on at ss, -40 C and 1.62 V.
     - `make settle`.
   * - Pair 156 um rather than 176 um (R15).
     - The drawn core added more capacitance than estimated (Magic's top-plate fringe).
     - Rows tank_load, band_top and band_bottom on the extraction.
   * - The wire-load estimates left the core's schematic.
     - The extraction replaces them; the other blocks keep theirs.
     - Every core row on the extraction.
   * - Buffer in three inversions a side, the keepers on a small second stage, the output stage on
       a header of its own; divider clock-gate pfets 4 um and latches wn=2, wp=5.
     - The divider stopped at 3.4 GHz at slow_cold. CKP is now in phase with TP. The input stage
       and its load on the tank are unchanged.
     - Row divider_margin (divider bench, 3.4 GHz, every corner) and the crossings record; rows
       buffer_stability, active_power and pd_current.
   * - The divider's clock gates and latch resets take a delayed copy of PD (R21).
     - READY still counts ACT edges from the tank; the divider is free 8 to 16 ns after release,
       before the tank swings, and the delay adds 0.002 uA in power-down at fast_hot.
     - Rows ready_in_time, ready_after_settle, ready_dead and pd_current.
