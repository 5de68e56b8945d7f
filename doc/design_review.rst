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
     - fixed: 0.072 uA at fast_hot
   * - R2
     - The sequencer's sleep current was invisible (d_cosim draws none) and its flops kept toggling
       on CLK32.
     - high
     - CLK32 is gated by PD at the sequencer's input, and the build fails unless CLK32 enters only
       an and2 gate, on the synthesised and on the routed netlist. The pd bench runs the sequencer
       as its routed kit-cell netlist (2.2) and prints the logic's share (pd.idd_logic_ua).
     - Row pd_current with the logic as kit cells and CLK32 running.
     - fixed: 0.072 uA in all, of which the logic 0.017 uA (routed)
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
     - band fixed: code 0 at least 2.725 GHz (slow_hot), code 31 at most 2.179 GHz (fast_hot), both
       on the extracted core. The step is over its budget: the model bench in CI puts the largest
       step within 2.30 to 2.60 GHz at 26.7 MHz (tt), 29.1 (slow_cold), 29.4 (slow_hot) and 22.9 MHz
       (fast_hot), every corner monotonic, against the 24 MHz planned (22.6 MHz in make sweep,
       schematic before the layout). The trim rows hold with it (R22)
   * - R7
     - A tail leg switched by CODE4 alone sat on the trim target.
     - medium
     - The code-tracking tail (base leg and five binary legs) replaces it. Amplitude and start-up
       rows run at codes 0, 16 and 31.
     - Rows trim and trim_mismatch at every corner; codes 15 and 16 in the recorded sweep; the
       model bench, whose pair terms are driven at codes 14 and 16 among others.
     - trim 7.4 MHz at worst (slow_cold) and 12.4 MHz over 5 mismatch samples at tt (extracted
       core, CI); codes 15 and 16 at 2.418 and 2.398 GHz at tt (make sweep, schematic before the
       layout); the model within 0.349% of the extracted core at codes 0, 16 and 31 at every corner
   * - R8
     - The model missed loads that move its frequency by more than 0.4%.
     - high
     - Describing-function block runs of the pair, tail and buffer through the spirals, iterated to
       the model's own balance point at each compared code, and the same tmax (3 ps, T/100 up to
       3.3 GHz) in core and model runs (doc/model.rst).
     - Row model_agreement (model bench, every corner); `make model-checks` (runs/model_tmax.txt,
       runs/model_no_buffer.txt, runs/model_check_codes.txt).
     - met: 0.122% (tt), 0.349% (slow_cold), 0.150% (slow_hot), 0.084% (fast_hot), CI at
       b2f1568. Two
       checks were run on an earlier version of the bench (the amplitude term on the
       instantaneous voltage, 10 ns driven runs, no extra codes): halving tmax moved the core by
       0.02% and the model by 0.07% at tt (runs/model_tmax.txt), and leaving the buffer out of the
       block runs gave 0.10% at tt (runs/model_no_buffer.txt), so on this design the buffer's
       capacitance and its loss offset through the amplitude term, and that check does not exceed
       0.4% as the finding expected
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
       The core bench runs 150 ns and the wake bench both releases in one 474 ns run.
     - CI's log gives each check's time. With the extracted core the spec checks took 2054 s on 8
       cores (5078 s with a second CI run sharing them), and the planted faults 2 s and 4 s; the
       wake, dead and trim benches allow 60 minutes a run. The model bench (about 50 CPU minutes
       a corner, three ngspice runs at a time) took the spec checks to 5810 s, on 8 cores shared
       for most of that time with a recorded model run and a second CI run.
     - open: CI is over its 30-minute aim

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
     - The trim uses one committed parameter set (measure/model_typical.json, the model bench at
       tt) at every corner and mismatch sample, and fits only an offset on the fixed capacitance and
       a scale on the bank to the two measured codes.
     - Rows trim and trim_mismatch. Fixed.
   * - 2.2
     - The pd bench simulates the synthesised sequencer, but clock-tree and placement buffers in
       the routed block would switch on CLK32 throughout power-down (0.063 uA per fF at 1.98 V).
     - medium
     - The flow must place no buffer between the CLK32 pin and its and2 gate, and the pd bench
       must then simulate the routed netlist with CLK32's wire load.
     - Fixed. The flow (measure/flow.py, flow/) fails unless CLK32's only loads on the routed
       design are and2 pins, and the pd bench simulates the routed netlist (taps, decaps and fill
       included) with every net's SPEF capacitance, CLK32's 1.96 fF among them: 0.072 uA at
       fast_hot, of which the sequencer 0.017 uA (CI).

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
     - The trim fits the model's equations (measure/trim.py): one committed typical parameter set
       from the model bench at tt, with an offset on the fixed capacitance and a scale on the bank
       fitted to codes 0 and 31.
     - Rows trim and trim_mismatch; `make mismatch` at slow_hot and slow_cold.
     - fixed: trim 0.9 MHz (tt), 7.4 MHz (slow_cold), 1.3 MHz (slow_hot), 1.0 MHz (fast_hot)
       and 2.1 to 12.4 MHz over the tt samples (CI); slow_hot and slow_cold samples 1.0 to 16.9 MHz
       (`make mismatch`, see R22)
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
     - The model fault goes in a block that stays schematic and feeds a model parameter: the bias
       diode drawn at 0.15 um rather than the tail's 0.5 um (tests/faults/bias_diode_short.patch).
       The model takes its tail current per code from the tail bench's circuit, and project row
       tail_finger holds that current at 9 to 11 uA a finger.
     - The faults check: fault bias_diode_short must fail row tail_finger.
     - fixed: the fault moves the tail current to 6.46 uA a finger at tt (row 9 to 11 uA), and the
       faults check in CI catches it; without it the row reads 9.53 to 10.68 uA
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

Fourth review
-------------

The model, the trim on its equations, the sequencer's own bench, the flow and the routed pd bench
were read by one more reader, given the specification, the plan and the new files, with the model
bench's recorded runs at each corner. Its findings, R22 to R25, were worked through here.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 29 20 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R22
     - The trim on the first model picked the wrong code at the slow corners. After the two-point
       fit its prediction was 10 to 14 MHz off at the codes it picks (slow_hot code 10, 2.4277 GHz
       predicted against 2.4413 GHz on the core), more than half a step.
     - high
     - The model's middle codes are driven (R23), and the committed parameter set is written again
       from the model bench at tt.
     - Rows trim and trim_mismatch at every corner; `make mismatch` at slow_hot and slow_cold.
     - fixed: every sample within 20 MHz at slow_hot and slow_cold, 16.9 MHz at worst (slow_hot
       sample 3, `make mismatch`); the prediction at the picked code is 3.5 to 7.1 MHz below the core
   * - R23
     - model_agreement checks only the codes at which the pair's terms are taken. Between them
       those terms followed the tail current, but they are not linear in it (11.9, 3.8 and 3.7 fF
       at codes 0, 16 and 31, slow_cold), and the model's balance was 0.65% from the core at
       code 11 (slow_cold), unseen by any row.
     - medium
     - After the last round, codes 4, 8, 10, 12, 14, 20 and 24 (code 12 alone in CI) are driven
       at one amplitude, taking their amplitude and tail terms from the neighbouring codes.
     - `make model-checks`: the model bench against the core at codes 9, 11 and 13, which are not
       driven, at every corner (runs/model_check_codes.txt).
     - fixed: at codes 9, 11 and 13 the model was within 0.18% of the core at tt, slow_hot and
       fast_hot and 0.15% at slow_cold (codes 11 and 13). That run was made with the amplitude term
       still on the instantaneous voltage; it stopped on a name clash in the bench's printing (since
       mended) after its block and model runs, whose records were read again offline. A second run
       with the mended bench was stopped to leave the cores to CI, so runs/ holds no record of
       this check yet
   * - R24
     - At slow_cold the bench read windows that had not settled. The kicked core drifted 0.12% over
       30 to 60 ns, and the 10 ns driven runs saw the tail legs' gates still high after the drive's
       onset, so the model's swing was 6% above the core's at code 31.
     - medium
     - The model is compared with the core bench's own 150 ns runs, read over 100 to 150 ns, and
       the bench prints the core's drift between the window's halves (core_drift_pct). The driven
       runs start from those runs' bias state at the same code and settle for 5 ns. A last round
       settled 60 ns from the operating point stood here first, and still read the loss 1.2% off
       at slow_cold.
     - Row model_agreement at slow_cold.
     - fixed: 0.172% at slow_cold, code 16 (CI at 28f0336), against 0.348% with the 60 ns round
       and 0.498% with the unsettled windows; the core's drift between the halves of its window is
       0.034% at slow_cold
   * - R25
     - A recorded mismatch deck rerun by hand gave another frequency (2.4156 against 2.4390 GHz,
       slow_hot sample 2, code 10), so the three runs of one trim sample might draw different dies.
     - low
     - None needed. The rerun lacked signoff's ngspice start-up file. Run again with it, the same
       deck gives 2.4390 GHz and 1.081 V, as recorded.
     - The deck of build/records/mismatch at slow_hot sample 2, code 10, run with signoff's
       start-up file.
     - not a fault

Review of the next phase
------------------------

The built macro was run again on a fresh clone and read, and the plan for the work beyond the
specification (the phase noise as the field measures it, the other blocks drawn, the calibration
loop, the whole macro) was given with the specification and the built design to a fresh reader.
R26 to R30 are that reader's. R31 came from a second phase-noise method run at review, the impulse
sensitivity function on the extracted core, and R32 to R36 from one more reader of the plan's
answer to it. The phase-noise work carries R30 to R35 and R26's circuit change. R27, R29 and R36
go with the calibration mode, and R28 with the drawn bias, buffer and divider. R37 came from reading
the datasheet against the sequencer's reset and the crossings record, and R38 from a run of a
KLayout deck with the implant rules on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 29 20 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R26
     - A tail leg switched at its gate takes its gate charge from VBN, so a code step while
       oscillating (12 to 16, 15 to 16, 0 to 31) drops VBN by 0.2 to 0.35 V at slow_cold and the
       oscillation collapses.
     - high
     - Every leg's gate stays on VBN and a series nfet in each leg's drain, driven by its bit,
       switches it. It is drawn once, with the tail that the phase-noise budget needs.
     - Code-step runs on the extracted core at slow_cold and fast_hot (calibration mode).
     - open: not built. The tail that meets the budget is not chosen yet (doc/failures.rst,
       attempts at the low-frequency budget), and the drain switches are drawn with it
   * - R27
     - A bit that turns off re-biases its x and y nodes from MID, which runs on nanoamps, so the
       frequency reads 3 to 6 MHz low for microseconds after a step.
     - high
     - MID driven by a few microamps while calibrating, off in power-down.
     - Recorded runs of the bias, tail and bank stepped through a search's codes.
     - open: calibration mode
   * - R28
     - The plan spent 50 fF a side on drawing that band_top has only 26 fF for at the worst
       crossing (ff, 85 C, 1.62 V).
     - high
     - 26 fF a side for all further drawing: 10 for the buffer's input and wiring, 10 for the top
       wiring, 6 held back; more is paid for with a narrower pair.
     - The buffer's own row; band_top on the extraction at every corner and crossing.
     - open: drawn bias, buffer and divider
   * - R29
     - A step target below the band's average step is out of reach, and a 4 MHz count leaves the
       loop no margin at slow_hot.
     - medium
     - No step target. The last comparison counts over 128 CLK32 cycles, and the loop's bench
       reads tables from the extraction.
     - `make sweep` on the extraction at four corners and three crossings, recorded.
     - open: calibration mode
   * - R30
     - CI ran 70 to 85 minutes on 8 cores (596 CPU minutes at review), and a closed-loop
       co-simulation would add hours.
     - high
     - The model bench starts its rounds from the committed typical set's balance, stops them at
       0.1%, and drives one extra code in CI (all seven in `make model-typical`). Its driven runs
       start from the core runs' bias state and settle 5 ns, with no 60 ns round, and it runs at
       the core bench's 4 ps step. Each 150 ns core run is made once in a signoff run and read by
       every bench that needs it (31 runs in CI, against 51). Command benches start further
       ngspice runs only on free cores. Transient benches run on KLU, and the wake bench at a T/70
       step up to 219 ns after each release. Long runs stay recorded make targets.
     - CI's time and each bench's CPU minutes, sampled from /proc, in CI's log and the README.
     - partly fixed: 46.9 minutes and 296 CPU minutes on 8 cores at 28f0336 beside ../shared,
       against 57.7 and 418 at 3a7e396 on the same machine, 75.5 and 528 at 16d2210 on one
       machine, and an aim of 45 and about 200. The 150 ns core runs wait for R26 to shrink, and
       doc/failures.rst lists the attempts
   * - R31
     - The Leeson estimate misses the tail's low-frequency noise through the pushing, which sets
       the phase noise at 1 MHz (about -83 dBc/Hz at review).
     - high
     - Bench lfnoise in CI at tt and code 12 prints each line (pushing from two core runs, the tail
       current's noise split by .noise, the supply pushing), and its own row holds their sum. The
       recorded ISF run (`make isf`) gives the total and cross-checks the lines.
     - Row phase_noise_lf; runs/isf_tt_code12.txt.
     - measured: -82.4 dBc/Hz (lfnoise, extracted core); the row is pending
   * - R32
     - The levers as first planned could not reach the budget: the tail's own white noise through
       the pushing already spends it, and the reference and the supply were left out.
     - high
     - The budget is written as lines, each printed by lfnoise: tail white, tail flicker, VBN
       path, the bench's reference, the supply at 50 nV/rtHz (and the filter's resistor once
       there is one).
     - lfnoise at tt, code 12.
     - measured: tail white -109.0, flicker -100.7, VBN path -82.7, reference -95.1, supply -126.5
       dBc/Hz; four design attempts in doc/failures.rst, none built
   * - R33
     - A smaller pair with fixed MIM in its place has no band margin to spend.
     - high
     - Pair capacitance goes without replacement only as far as code 31 allows at the ss, -40 C,
       1.62 V, passives-low crossing; at most about 10 fF into MIM; pushing measured on the
       schematic first.
     - Pushing runs on candidate pairs; the band at every corner and crossing on the extraction.
     - measured on the schematic: 130 and 110 um pairs push as much at the same code; with MIM in
       their place they gain 0.4 and 1.1 dB for 47 and 83 fF, beyond the 10 fF. Not taken
   * - R34
     - A VBN filter that is only bypassed still charges its capacitor from the 20 uA reference, so
       wake-up and READY fail or pass falsely.
     - high
     - A charge path of its own, the bypass closed until VBN is within 0.3 mV, the clamp on the
       capacitor's side.
     - Recorded wake runs of 2 to 3 us at slow_cold, tt and fast_hot.
     - open: with the diode at 20 uA, VBN was 54, 184 and 17 mV off when the bypass opened at 170 ns
       (tt, slow_cold, fast_hot). A filter diode at 200 uA with a two-step bypass brings it within
       0.16 mV at all three on the schematic (doc/failures.rst, attempt 5); not built, and the
       recorded wake runs are not made
   * - R35
     - A CI bench that adds the flicker line to the Leeson white part fails when the budget is met,
       and both estimates ran at code 16.
     - high
     - The low-frequency lines get their own row at code 12; the total comes from the recorded ISF
       run at code 12; the Leeson figure keeps its own name for the stretch row.
     - Rows phase_noise and phase_noise_lf; runs/isf_tt_code12.txt.
     - fixed: lfnoise and the ISF run work at code 12; the stretch row keeps its Leeson figure
   * - R36
     - Code steps kick a filtered VBN, and the kick decays over the filter's time constant.
     - high
     - The bypass is a control that the loop closes for each code step and its wait.
     - Code-step runs with the filter at tt and slow_cold.
     - open: calibration mode, once the filter is built
   * - R37
     - A code trimmed at one condition and held across temperature and supply can miss 20 MHz; PD
       low while VDD comes up can give READY before the tank oscillates.
     - medium
     - The datasheet and README state both conditions.
     - runs/crossings/core.txt; the RTL's reset.
     - documented
   * - R38
     - The VSS rail tap of the bit cells and the bias block ran to the cell's edge with its psdm,
       so at the four ends of the two rows of cells psdm enclosed the tap by 0.025 um against the
       0.125 um of psd.5a, a rule that neither sign-off DRC runs.
     - high
     - The rail tap's psdm reaches 0.125 um past the tap on every side.
     - tests/test_layout_implants.py, on the built core and on a copy with the old drawing.
     - fixed
