Design failures
===============

Each entry is a failure met while the blocks were designed and simulated, with its cause and the fix.
Figures are from schematic runs at the corner named.

Core
----

- **Half-supply reference sat at 0.56 V.** A stack of four long pfet diodes was meant to hold the
  off bank bias near VDD/2. Its femtoamp-to-picoamp current was below the leakage of the bias-line
  switches. We replaced it with an nfet stack whose upper two devices are stronger to offset their
  body effect. The node now sits at 0.81 V (tt), 0.92 V (ff) and 0.75 V (slow_hot).
- **Code 0 ran at 3.02 GHz with a 120 um pair.** The pair is most of the fixed tank capacitance and
  was too small. A 176 um pair brings code 0 to 2.735 GHz at tt.
- **Code 31 swung 1.47 V with the planned 1.0 to 1.96 mA tail.** The bank's on-state Q came out at
  45 rather than the 25 that was budgeted, so the tank's parallel resistance at code 31 is higher
  than planned. The tail was cut to 90 base fingers and a 2-finger LSB (0.94 to 1.58 mA), which holds
  the amplitude between 1.10 and 1.28 V at every code and corner that was run.
- **On bank switches saw 2.034 V at fast_hot, code 31.** The tank's common-mode ripple at twice the
  oscillation frequency reaches the switch channels through Cu while the gate is held at
  VDD = 1.98 V. A 20 kohm res_high_po between the bit driver and the bank gates lets the gate
  follow, which brought it to 2.009 V. Longer gate resistors, a 2 pF tail capacitor, isolating the
  tail mirror and a w=6 l=0.3 switch did not bring it under 1.98 V. With the 4 um switch it reads
  2.000 V, and a 400 ns run shows the same value from 50 ns on, so it is the steady state rather
  than settling. The fifth attempt took the excess out of the DC level. The on-state bias lines now
  sit 45 mV above VSS, set by a 10 uA mirror leg of VBN into a 4.5 kohm res_high_po (off in
  power-down with VBN). The on switches then hold 1.950 V at fast_hot, code 31 (core bench,
  schematic without wire estimates) and 1.951 V on the extracted core. The bank's Q at slow_hot,
  code 31 fell from 36.0 to 34.4.
- **Half the tail current at slow_cold.** The first bias block carried the 20 uA reference through
  a series nfet into the mirror diode. Its source sat at VBN (about 0.8 V), so at ss, -40 C and
  1.62 V its VGS was short of the body-raised threshold and the diode starved. The amplitude fell to
  0.53 V at code 31 (run: `signoff run`, core bench, schematic) and READY never rose. The switch now
  closes the diode's gate loop (drain on IBIAS, gate on VBN through an nfet and pfet pass gate), so
  no current flows through it once VBN has settled. Code 16 at slow_cold then swings 1.10 V.
- **Power-down current of 1.36 uA at fast_hot.** The bit drivers' and bias inverter's pfets were
  0.15 um long and sit off with the whole supply across them in power-down. At ff and 85 C the kit's
  0.15 um pfet leaks about 57 nA per um against 1.4 nA per um at 0.18 um. Every such pfet is now
  0.18 um long, and the pd bench reads 0.063 uA.
- **Amplitude still rising 150 ns after release at slow_cold.** A 1 us run of the core at code 16
  (schematic) read 1.02 V at 30 ns, 1.12 V at 100 ns and 1.16 V from 400 ns on, with the supply
  current rising from 1.07 to 1.28 mA on the same slope while VBN was settled within 2 mV by
  40 ns. The slow node was the gate of tail leg 4. At ss, -40 C and 1.62 V, VBN (0.81 V) leaves
  the leg's 1 um pass nfet below its body-raised threshold and the 1 um pass pfet barely on, so
  the leg's 0.4 pF gate took about 200 ns to reach VBN. The pass devices are now 4 um (nfet) and
  8 um (pfet). The 1 us run of the extracted core at slow_cold, code 16 (`make settle`,
  `runs/settle_slow_cold.txt`) then reads 1.077 V at 100 ns, 1.083 V at 150 ns and 1.084 V from
  250 ns to 1 us, so the core bench's window (100 to 150 ns) holds 99.9% of the final amplitude; the
  leg's gate is within 4 mV of its final value at 100 ns.
- **Bank Q of 23.8 at slow_hot, code 16.** The on-state switch resistance rises at ss, 85 C and
  1.62 V. The unit switch was widened from 3 to 4 um, which gives Q 36 there and raises the off-to-on
  ratio from 0.19 to 0.21 (0.24 at fast_hot, within the 0.25 budget).

Layout
------

- **The first pair put 63 fF on each tank node.** Both gate buses ran under the pair, crossed by
  33 source stubs, and met1 covered every source and drain. The pair was turned 90 degrees so that
  every TP connection meets on one side and every TN connection on the other, the strips became
  li, and the sources rise to a met4 TAIL plate. TP then carried 25 fF from the pair.
- **Switch strips coupled x to y.** Full-length met1 on the bank switches' strips coupled each x
  node to its y node by 0.64 fF a finger, and code 0 read 122.8 fF per side on the bank alone. The
  strips are now li with a met1 pad at their middle, at 0.31 fF a finger (108.6 fF per side).
- **Metal on the bias resistors' inner nodes.** Long met2 links between resistor segments put
  1.4 to 5.2 fF behind about 18 kohm and pulled the bank's shunt resistance down to 14.4 kohm per
  side. Inner joins are now li only, which gives 17.0 kohm.
- **The drawn core loaded the tank by 62.6 fF per side** against the 55 fF that code 0 at
  slow_hot could take, because Magic's top-plate fringe on the MIM units (about 0.54 fF a unit)
  and the pair's gate-to-source fringe were larger than estimated. Row tank_load read 450.6 fF
  against 440 fF. The pair was cut from 176 to 156 um, which gives 414.4 fF and 2.725 GHz at code
  0, slow_hot, on the extraction.
- **Magic refused a MIM contact.** A via4 on a dummy's top plate cut the via3 region into slivers
  narrower than 0.32 um. met5 now lands on a met4 bar below the lower dummy row.
- **Nets shorted in the first top cell.** MID, LOW and VBN met where a VBN loop-back was placed at
  a fixed x that lay inside the bias block, and CODE3's via stack touched LOW's met4 jog. Buses are
  now placed from the cells' real edges.
- **Rule fixes met while drawing:** npc.2 (one npc strip per row side), implant gaps between
  islands (one nsdm and one psdm over all islands), licon.7 (0.42 um taps), met1 and met3 minimum
  area on gate and stack pads, nwell spacing between abutting bit cells (nwell now runs the cell's
  width), LU.2 at the pair's centre (ties along its long sides), poly.9 between a resistor and a
  tap, and met4 spacing between the MID and LOW jogs.
- **psd.5a at the ends of the VSS rail tap.** The bit cells' and the bias block's substrate tie
  runs to the cell's edge so that it joins the next cell's, and its psdm stopped at the same
  edge. At the four ends of the two rows of cells the tap was enclosed by 0.025 um of psdm
  against 0.125 um. Neither Magic nor the kit's KLayout deck runs this rule, so the sign-off DRC
  passed. The psdm now reaches 0.125 um past the tap on every side; the extracted netlist is the
  same to the byte. tests/test_layout_implants.py measures the implants' enclosure of diffusion
  and tap on the built core, and finds the four ends on a copy with the old drawing.

Benches
-------

- **Start-up seed 10 times too small in the full bench.** The seed current had been sized on a bench
  with the core alone. Sized again on the core bench, with the buffer and divider on the tank and the
  seed's step at 50 ps, 12.5 uA rms gives 100 uV rms differential in the quiet tank.
- **A seed that stopped after start-up added time points.** A seeded PWL seed that ended 30 ns
  after release was meant to spare the core and wake runs the 50 ps steps of trrandom once the tank
  swings. In a core run it added 5% more points, since trrandom's steps had not cut the 4 ps step
  there and the PWL's corners did. It also stopped one run with "timestep too small" at a corner
  that lay one rounding error from another breakpoint. trrandom stays in every seeded deck.
- **Device bypass moved the figures it was meant to keep.** ngspice's bypass took a tenth off a
  core run, but it moved the trim's verified frequency at tt by 0.5 MHz (error 1.4 against 0.9 MHz)
  and the wake bench's time to 90% amplitude from 32.7 to 33.6 ns, and the dead bench took 64% more
  time points with it. No deck uses it.
- **ngspice rejected `all` as a vector name** in a `.control` block. It is reserved. The vector was
  renamed.
- **`.meas` with `par()` found no vector** in the core bench, because `.save` keeps only named nodes
  and the expression's internal vectors are not among them. The stress measures were moved into
  `.control`, where they work on saved vectors.

- **Active power measured as failed.** The wake bench computed power with a `.meas` expression
  that named `vdd`. ngspice evaluates the measures a second time at the end of the `.control` run,
  when `vdd` also names the supply node's vector, and the second evaluation failed. The power is now
  taken from the supply current in the post script.

Trim
----

- **The trim picked a code 23 MHz from 2.44 GHz at slow_hot.** The first trim took the tank as an
  ideal 6.84 nH with a capacitance linear in code. The real curve bows, so the prediction in the
  middle of the band was up to 15 MHz high and the trim picked the code next to the best one
  (run: `signoff run`, trim bench, schematic, before the bias fix). The trim now maps frequency to
  tank capacitance through the spiral model and follows a committed code shape taken from the
  typical 32-code sweep, with only the two end capacitances fitted. Replayed on the recorded sweep it
  picks the best code at tt, slow_cold and fast_hot, and at slow_hot still one code off (15.3 MHz
  against the best 4.8 MHz), because the bow there is deeper than at tt.

Buffer and divider
------------------

- **Buffer outputs latched at slow_cold.** The first inverter had a gain of about 1, so the
  cross-coupled keepers held CKP and CKN. Both inverters and the coupling capacitor were enlarged,
  and so was the header, which had dropped 60 mV.
- **Power-down leakage of 1.75 uA at fast_hot.** The kit's 0.15 um pfet leaks about 57 nA per um at
  ff and 85 C. The header is 0.2 um long and every divider pfet that can sit off in power-down is
  0.18 um.
- **I/Q phase of 86.8 degrees.** DIVI also clocked the divide-by-4 stage. Every latch node now drives
  a small inverter, with matching dummy gates on the Q side, which gives about 92 degrees.
- **An nfet-write latch failed to divide at 3.3 GHz (tt).** Its rising edge relied on a pfet alone.
  The C2MOS latch was restored.
- **The divider stopped at 3.4 GHz at slow_cold.** The divider bench drives the buffer through
  1 kohm per side at 1.2 times the highest code-0 frequency of any corner or crossing. At ss,
  -40 C and 1.62 V the divided output never completed 20 cycles (`signoff sim tools/crossings.toml
  divider --corner slow_cold`, schematic); the old buffer with the new divider failed the same way.
  Two causes: the buffer's output inverters also carried the cross-coupled keepers, which slowed
  every edge they drove, and the latches' clock-gate pfets (2 um, 0.18 um long) rose slower than
  their nfets fell. The buffer now has three inversions a side: the first stage as before, a small
  second stage that carries the keepers, and an output stage with a supply header of its own. The
  clock-gate pfets are 4 um and the latches wn=2, wp=5. The divider then divides at 3.4 GHz at every
  corner and crossing (row divider_margin, `make crossings`).
- **DIVI toggled at release, before the tank swung.** The crossings' wake runs showed two or three
  DIVI edges within 4 ns of PD falling, about 20 ns before the tank swung. Both buffer sides leave
  power-down from the same state, so CKP and CKN both rise and both latches are transparent until
  the keepers resolve (the divider bench with its drive set to zero, tt: both clocks at VDD for
  2 ns after release and apart by 8 ns). A stronger keeper on one side did not help: both clocks
  still sat high for 2.6 ns and DIVI rose twice. The divider now takes a delayed copy of PD (60 kohm
  and 200 fF, squared by two inverters) for its clock gates and latch resets, which frees it 8.2 to
  16.0 ns after PD falls (divider bench, release_ns, fast_hot to slow_cold). The wake bench at tt
  then shows no DIVI edge before the tank swings at either release, and READY comes at 188.4 ns
  as before.

Model
-----

- **The model ran 7.7% above the core at tt, code 0.** The amplitude term was written as a charge
  camp v^3/3 while the parameters were taken for a describing-function rise of 3/4 camp A^2,
  which needs a charge camp v^3. The model's swing and frequency followed its own balance only once
  the charge was camp v^3 (model bench, tt: 2.7475 against the core's 2.7480 GHz). The term now
  follows the swing's mean square over 2 ns instead of the instantaneous voltage, which adds no
  harmonics and brought the model 0.03 to 0.06% closer to the core at tt.
- **The extracted bank is not the sum of its bits.** With the tail off, code 31 reads 12 fF
  (differential) less than the sum of the five bits measured one at a time, and a fit of one term a
  bit leaves 3.1 fF at worst over the 32 codes (0.5% of frequency). Units of different bits sit side
  by side in the common-centroid array, so their x and y wiring couples, and that coupling counts
  only while the two bits are in different states. The model has a coupling term for each pair of
  bits, fitted with the bits over every code with the tail off, which leaves 0.10 fF at worst.
- **The pair's swing current exceeds what the DC tail allows.** At tt, code 0 the driven pair
  gave 0.886 mA of fundamental current at both 0.94 and 1.10 V, where a hard-switched 0.914 mA tail
  gives at most 0.58 mA. The tail node's capacitance carries current at twice the oscillation
  frequency, so the pair switches more than the tail's DC value. The model scales the tail current
  by ktail (1.1 to 1.7), taken with vk and the loss from the driven runs and the small-signal
  admittance of the tail-on operating point.
- **The tail-current run stopped at slow_cold.** Its operating point, with the buffer and divider
  in the deck, failed gmin and source stepping and fell back to a transient operating point, which
  ran on for minutes. The tail currents now come from the tail bench's circuit (bias and core, tank
  nodes tied together), whose operating point converges at every corner.
- **The model read 0.50% low at slow_cold, code 31.** A drive's onset shifts the tail node, and Cgd
  carries the step onto the tail legs' gates, which their pass gates pull back to VBN on a 20 ns
  time constant at ss, -40 C and 1.62 V (leg 4 sat 17 mV above VBN at 1 ns and 0.6 mV at 95 ns).
  The 10 ns driven runs saw a tail current 5% high, and the model's swing and capacitance with it.
  The core's own runs moved the same way, so they now run 150 ns and are read over 100 to 150 ns,
  as in the core bench. The rounds that find the operating point keep 10 ns, and a last round
  settled for 60 ns sets the parameters.
- **The settled round was not settled.** At slow_cold, code 31, a run driven from the operating
  point still read its loss 1.2% off at 60 ns against its value at 100 to 140 ns, with leg 4's gate
  2 mV above VBN on a 30 ns time constant. That round also cost 7 runs of 66 ns a corner. The driven
  runs now start their bias nodes at the means of the core run at the same code and settle for
  5 ns. Their first 16 cycles then read the capacitance and loss of the 140 ns run within its own
  window-to-window scatter (0.1% and 1%), and the 60 ns round is gone.

Phase noise
-----------

- **The Leeson estimate left out the tail's low-frequency noise.** The stretch row's -110.8 dBc/Hz
  counts the noise near the carrier only. The tail current's noise at 1 MHz moves the frequency
  through the pushing (203 MHz/mA at tt, code 12, extracted core), and the bias diode's flicker,
  mirrored 61 times into the tail, sets it. The lfnoise bench now measures this line by line in CI
  and reads -82.4 dBc/Hz (row phase_noise_lf, at most -113, pending). The recorded ISF run agrees
  within 0.01 dB on each line.
- **The supply line read 1167 MHz/V.** The bench's reference mirror has its diode on its own supply
  and its output on VDD, so moving VDD alone moved IBIAS by about 10% for 20 mV. An on-chip reference
  mirror shares the macro's supply, so the lfnoise bench moves the reference's supply with VDD and
  the spirals' taps. The pushing is then 13.3 MHz/V, -126.5 dBc/Hz at 50 nV/rtHz.
- **The model bench's rounds did not settle at tt.** Started from the committed typical set's
  balance, the rounds alternated between two points 0.06% apart at code 16 and never met the 0.05%
  test. The 10 ns rounds do not resolve the frequency better than about 0.1% (the settled last round
  moves it by up to 0.4% at slow_cold), so they now stop at 0.1%.

Attempts at the low-frequency budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lines must sum to -113 dBc/Hz or lower at tt, code 12. The noise lines of every attempt below
were simulated on the schematic core at tt, code 12 (2.588 GHz there, pushing 236 MHz/mA), with
.noise of the tail bench's circuit and two pushing runs each; headroom and wake-up were run at the
corners named. None is built, and row phase_noise_lf stays pending at -82.4
dBc/Hz on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 32 10 10 10 10 10 18

   * - attempt
     - tail white
     - tail flicker
     - VBN path
     - reference
     - total
     - cost
   * - today's tail (w 2, l 0.5 fingers)
     - -107.7
     - -99.3
     - -81.4
     - -94.6
     - -81.1
     -
   * - 1: source degeneration, 0.2 V (10 kohm a finger pair)
     - -114.7
     - -111.0
     - -92.2
     - -93.5
     - -89.8
     - 0.19 V of tail headroom at slow_cold
   * - 2: longer tail (w 4, l 1 fingers)
     - -108.0
     - -104.7
     - (in total)
     - (in total)
     - -85.0
     - none measured
   * - 3: pair of 110 um with 82.8 fF of MIM a side
     - pushing 215 MHz/mA, 1.1 dB below the 156 um pair at the same frequency
     -
     -
     -
     -
     - without the MIM, code 31 at the ss, -40 C, 1.62 V, passives-low crossing reaches only about
       2.40 GHz (estimated from the extraction)
   * - 4: 0.3 V degeneration on w 4, l 1 fingers, and a 4 Mohm, 10 pF low-pass on VBN with a bypass
     - -116.6
     - -120.1
     - -124.4
     - -145.8
     - -114.3 (filter resistor -127.5)
     - wake-up fails, see below

- Degeneration cuts the tail's own noise and the VBN path, but not the bench's reference, which
  it passes on at the same ratio. The budget needs a filter on VBN.
- A narrower pair does not lower the pushing at the same code, because the frequency rises with it.
  The fixed MIM that holds the frequency buys 0.4 to 1.1 dB, less than R33's 10 fF allows.
- Attempt 4 meets the budget on noise but not at wake-up. With the bypass closed, VBN settles at
  the degenerated diode's C/gm, hundreds of ns with 10 pF. When the bypass opened 170 ns after
  release, VBN was 54 mV (tt), 184 mV (slow_cold) and 17 mV (fast_hot) from its final value,
  against 0.3 mV. A diode run at ten times the reference through an internal mirror settles ten
  times faster (0.8, 12 and 0.8 mV) with the same noise, but that mirror runs out of headroom at
  slow_cold (7.6 uA a finger).
- Attempt 5 keeps the filter's wake-up inside the bias block and works at tt, slow_cold and
  fast_hot on the schematic (bias and core in the tank, codes 12 and 31, no buffer, divider or
  sequencer). Its devices are listed below. VBN is within 1 mV of its final value 77 to 86 ns after
  release and within 0.16 mV once the last bypass opens (114 to 180 ns after release over the three
  corners, ahead of READY at 188 ns). A 30 ns power-down leaves 0.6 to 1.5 mV on the capacitor, and
  the block draws 72.5 nA in power-down at fast_hot. The tail current is 9.65 to 10.81 uA a finger.
  With today's tail its noise lines add to -98.6 dBc/Hz, the filter resistor alone at -111.2,
  because leakage into VBN through the tail legs' off pass gates (0.44 nA at fast_hot, code 0)
  limits the resistor to about 0.6 Mohm. With attempt 4's degenerated w 4, l 1 tail the lines add to
  -114.2 dBc/Hz with attempt 4's pushing (245 MHz/mA, not measured again), which meets the budget
  on the schematic; that tail's wake-up was not run.

  .. list-table::
     :header-rows: 1
     :widths: 22 38 40

     * - device
       - size
       - job
     * - diode on IBIAS
       - nfet w 2, l 4, 2 fingers
       - takes the 20 uA reference
     * - mirror
       - nfet w 2, l 4, 4 fingers; pfet_01v8_lvt l 2, w 32 and w 160
       - 200 uA into the filter diode
     * - filter diode
       - nfet w 2, l 0.5, 20 fingers (tail fingers)
       - VBN's value, settled ten times faster than at 20 uA
     * - filter
       - res_high_po w 0.35, 0.6 Mohm; nfet_01v8_lvt gate w 291, l 10 (about 25 pF)
       - low-pass between the filter diode and the tail
     * - fast charge
       - pfet w 20 with 600 ohm, for a 19 to 34 ns timer after release
       - about 1.5 mA into the filter diode's node
     * - bypass
       - lvt nfet w 40 and pfet w 40 (well on the diode's node), dummies w 28; then lvt nfet and
         pfet w 8, opened about 40 ns later
       - closed at wake-up by res_high_po and MIM timers and by a new input for the calibration
         loop; the second, small bypass takes away the charge that the large one leaves
     * - clamp
       - two nfets w 4, l 0.15 in series, the midpoint held at the diode's node when awake
       - empties the capacitor in power-down without leaking into VBN when awake

  It adds 240 uA (0.43 mW at 1.8 V). Not run: the wake bench with the buffer, divider and
  sequencer, the 2 to 3 us READY runs, mismatch, code steps under the bypass input, and the
  degenerated tail's wake-up (its VBN of about 1.08 V leaves the lvt bypass 0.57 V of gate drive at
  slow_cold). The next step is the tail with less noise, drawn with its legs switched in their
  drains (R26), and this bias block with it.

Sequencer
---------

- **vlnggen wrote its library as `.so`.** It takes the output name only from a source ending in `.v`.
  It now runs in a fresh folder and the library is renamed.
- **Yosys reported READY undriven.** The kit cells were unknown black boxes until the Liberty was read
  with `read_liberty -lib` before synthesis.
- **One PD inverter per flop.** The flop mapping inverted the reset at every flop (11 `clkinv`). An
  `opt` pass after `dfflibmap` shares one.
- **The clock gate switched in power-down.** ABC chose `nor2b_1` for the CLK32 gate, whose internal
  inverter toggles at 32 MHz with PD asserted: 0.118 uA at ff, 85 C, 1.98 V. `nor2b` is excluded from
  mapping and the build fails unless CLK32 enters only `and2` cells. The netlist then draws 0.0064 uA.
- **The ACT paths closed with 0.14 ns at the slow corner.** The flow repairs to zero slack by
  default, which left the ACT counter's paths at 0.14 ns with the 5% derate (ss, -40 C, 1.60 V). A
  setup margin of 0.3 ns in the flow's repair gives 0.315 ns.
- **The stock fill had no decaps.** The sky130hd platform fills with fill cells alone. Decaps now
  fill gaps of three sites or more, and the pd bench counts their leakage with the routed netlist.
- **The power-down deck took two minutes.** ngspice caps its step at the print step (20 ps). A 0.5 ns
  step brings it to about 20 s.

CI's time
---------

CI must run in 45 minutes or less on 8 cores and in about 200 CPU minutes, so that a 2-core machine
finishes inside the 120-minute limit. The attempts below are recorded; the aim is not met yet.

- **Attempt 1: benches on free cores and a warm-started model bench (commit d4e4320).** Command
  benches started their extra ngspice runs only on free cores, the model bench's driven runs started
  from the core runs' bias state, and the wake bench stopped where its last window ends. CI took
  49.4 minutes and 356 CPU minutes with nothing beside the clone, and 57.7 and 418 beside
  ../shared (commit 3a7e396), against 75.5 and 528 before.
- **Attempt 2: core runs shared, but not with the core bench (commit 7f6c140).** The core, trim,
  model and phase-noise benches were to share each 150 ns core run within a signoff run. signoff
  puts the core bench's code into its header as `.param code=N`, so its runs were named apart from
  the trim's and the model's, and CI made 43 runs of 150 ns instead of 31. Every run also saved the
  model's 32 bias nodes, which cost 13% more CPU time a run (243 against 215 s at tt, code 16, two
  runs on the machine). CI took 62.0 minutes and 411 CPU minutes beside ../shared.
- **Attempt 3: core runs shared by every bench (commit 28f0336).** The runs leave the header's own
  code line out of their name, and only codes 0, 16 and 31 save the bias nodes. CI made 31 runs of
  150 ns and took 46.9 minutes and 296 CPU minutes beside ../shared, with every row's figure as at
  commit 7f6c140. A core run still takes about 5 CPU minutes in CI against 3.6 with two runs on the
  machine, since 8 runs at once share the memory bandwidth, so a 2-core machine would need about
  150 minutes. What remains waits for shorter core windows, which the tail's gates allow only once
  every leg's gate stays on VBN (R26).
- **A coarser start-up seed was not taken.** Holding each trrandom value for 200 ps instead of
  50 ps, at the same noise density near 2.44 GHz (9.35 against 12.5 uA), took 16% of the time
  points out of a 60 ns slice of the wake bench at tt and moved its time to 90% amplitude by
  0.06 ns. In the dead bench it added 4% more points, because with the tank quiet the seed's jumps
  and not its breakpoints set the step. One seed stays in every deck.
