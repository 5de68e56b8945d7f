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
  than settling. The row stays open.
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
- **Bank Q of 23.8 at slow_hot, code 16.** The on-state switch resistance rises at ss, 85 C and
  1.62 V. The unit switch was widened from 3 to 4 um, which gives Q 36 there and raises the off-to-on
  ratio from 0.19 to 0.21 (0.24 at fast_hot, within the 0.25 budget).

Benches
-------

- **Start-up seed 10 times too small in the full bench.** The seed current had been sized on a bench
  with the core alone. Sized again on the core bench, with the buffer and divider on the tank and the
  seed's step at 50 ps, 12.5 uA rms gives 100 uV rms differential in the quiet tank.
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
- **The power-down deck took two minutes.** ngspice caps its step at the print step (20 ps). A 0.5 ns
  step brings it to about 20 s.
