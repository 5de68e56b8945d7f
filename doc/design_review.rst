Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and the
locked rows and by arithmetic on the spiral model and the kit's corner files. Each finding below
names the case that fails, its severity, the fix and the run that shows it fixed. Severity is
high where a locked row fails, or passes falsely, as planned, and medium where a row is at risk or
a figure is measured wrongly. Runs are `signoff run signoff/alyto.toml` (CI) unless the line says
otherwise; figures are from the schematic until the core is drawn.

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
     - fixed: 0.063 uA at fast_hot
   * - R2
     - The sequencer's sleep current was invisible (d_cosim draws none) and its flops kept toggling
       on CLK32.
     - high
     - CLK32 is gated by PD at the sequencer's input, and the build fails unless CLK32 enters only
       an and2 gate. The pd bench runs the sequencer as its synthesised kit-cell netlist and prints
       the logic's share (pd.idd_logic_ua).
     - Row pd_current with the logic as kit cells and CLK32 running.
     - fixed: 0.063 uA in all, of which the logic 0.011 uA
   * - R3
     - The planned tail could not reach 0.8 V at the bottom of the band.
     - high
     - The tail follows the code. The bank's on-state Q came out at 45 rather than 25, so the tank
       resistance at code 31 is higher than budgeted and the tail was set to 0.94 to 1.58 mA to
       keep the swing at 1.3 V or less.
     - Row amplitude at codes 0, 16 and 31, every corner; row active_power at tt.
     - fixed: at least 1.087 V (slow_cold, code 31); 4.00 mW at tt
   * - R4
     - One bias resistor per unit node cost about 40% of the tank's parallel resistance.
     - high
     - The x nodes of a bit are joined, and so are its y nodes, each with one 100 kohm
       res_high_po.
     - Project rows bank_shunt (bank bench, code 0) and bank_q (codes 0, 16, 31); row amplitude
       at code 0, slow_hot.
     - fixed: 36.0 kohm and Q 36.0 at worst; amplitude at least 1.093 V at slow_hot over every code (make sweep)
   * - R5
     - Off bank switches saw about 2.5 V from gate to drain with their nodes biased at VDD.
     - medium
     - Off nodes are biased at a half-supply node made by a diode stack that draws nanoamps. A
       20 kohm gate resistor lets the on switches' gates follow the tank's common-mode ripple.
     - Project row device_voltage (core.vmax_dev_v at most 1.98 V, codes 0, 16, 31, every corner).
     - open: 2.000 V at fast_hot, code 31, in signoff/pending
   * - R6
     - The MIM corner (+19%/-17%) moved the band and the step beyond the plan.
     - high
     - No fixed MIM. The pair gives most of the fixed capacitance (176 um, about 390 fF per side
       with wiring), Cu is 12 fF and the off-to-on ratio 0.19.
     - Rows band_top and band_bottom at every corner; the recorded sweep `make sweep` for the
       step near 2.44 GHz.
     - fixed: code 0 at least 2.700 GHz (slow_hot), code 31 at most 2.229 GHz (fast_hot); every corner monotonic, largest step within 50 MHz of 2.44 GHz 22.6 MHz (slow_cold, make sweep)
   * - R7
     - A tail leg switched by CODE4 alone sat on the trim target.
     - medium
     - The code-tracking tail (base leg and five binary legs) replaces it. Amplitude and start-up
       rows run at codes 0, 16 and 31.
     - Rows trim and trim_mismatch at every corner; codes 15 and 16 in the recorded sweep. The
       comparison with the model waits for the model.
     - trim 15.3 MHz at worst (slow_hot), 9.1 MHz over 5 mismatch samples; codes 15 and 16 at 2.418 and 2.398 GHz at tt (make sweep); the model comparison is not built yet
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
     - report.json shows the core rows from the extracted netlist.
     - not built yet (the layout), listed in signoff/pending
   * - R11
     - The longest run's CPU time was not worked through.
     - medium
     - Benches save only the nodes that they measure. The planted fault aims at the AC bank bench.
       The core bench runs 150 ns and the wake bench both releases in one 536 ns run.
     - CI's log gives each check's time: the spec checks took 847 s on 8 cores, the planted fault 2 s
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
