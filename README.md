# Alyto

Alyto is a 2.44 GHz LC oscillator hard macro for SKY130 radio chips. A cross-coupled NMOS pair
drives a tank made of two six-turn spirals and a 5-bit binary-weighted MIM bank. A production trim
picks the bank code that lands within 20 MHz of 2.44 GHz. The macro sleeps below 2 uA, and after
power-down is released a wake-up sequencer raises READY once the amplitude has settled, within
250 ns. The tank's Q (about 7) is set by substrate loss in the spirals, so the design work is
start-up margin and trim range.

The tail current tracks the bank code. A base leg and five binary legs are switched by the same
CODE bits as the bank, so the tail rises from 0.91 mA at code 0 to 1.54 mA at code 31 (tail bench,
tt) while the tank's parallel resistance falls. Amplitude, start-up margin and the pair's large-signal
capacitance then stay nearly flat across the band.

```
 IBIAS 20uA ──► alyto_bias ──VBN──► alyto_core (pair, code-tracking tail, 5-bit bank) ◄── CODE[4:0]
 PD ─────────►  (series switch,      TP ─┬─ spiral P1, P2 on VDD
                 VBN clamp, PDB) ─┐      TN ─┴─ spiral P1, P2 on VDD
                                  ▼          ▼
                        alyto_buffer (AC-coupled self-biased inverters) ──CKP/CKN──► alyto_div2 ──► DIVI, DIVQ (f/2)
                                                                                        └─► ACT (f/8)
 CLK32, PD, ACT ──► alyto_seq (SystemVerilog) ──► READY
```

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for every block |
| IBIAS | in | 20 uA reference; opened in power-down |
| PD | in | 1 = power down, asynchronous; high while VDD comes up |
| CLK32 | in | 32 MHz sequencer clock |
| CODE0 to CODE4 | in | bank code, static; 0 is the highest frequency |
| READY | out | high once the amplitude has settled and the tank is seen oscillating |
| CKP, CKN | out | buffered oscillation, rail to rail; CKP in phase with TP |
| DIVI, DIVQ | out | divide-by-two in quadrature, about 1.22 GHz; held reset for 8 to 16 ns after PD falls, valid once READY is high |
| TP, TN | test | tank nodes, brought out for benches (start-up seed, probing); left open in use |

## Results

Figures from `signoff run signoff/alyto.toml` and `signoff run signoff/alyto_core.toml` in CI
(`.ci/run` on a clean clone of commit 28f0336). The core rows run on the extracted core (Magic's
capacitance extraction of `layout/core.py`, with the bias, buffer, divider and sequencer on their
schematics); the bank rows run on the bank's schematic. Each row is the worst over the corners tt,
slow_cold, slow_hot and fast_hot unless the row names fewer. Phase noise is an estimate from .noise
in Leeson's form, not a periodic noise analysis. doc/datasheet.rst gives the typical figures too.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| spiral Q at 2.44 GHz (tank bench) | 7.029 to 7.171 | 7.084 | model file | spiral model |
| spiral self-resonance | 14.014 to 14.586 GHz | 14.27 GHz | model file | spiral model |
| differential amplitude, codes 0, 16, 31 | at least 0.8 V | 1.028 V | slow_hot, code 31 | extracted core |
| band top, code 0 | at least 2.60 GHz | 2.725 GHz | slow_hot | extracted core |
| band bottom, code 31 | at most 2.30 GHz | 2.179 GHz | fast_hot | extracted core |
| start-up to 90% amplitude | at most 250 ns | 45.7 ns | slow_cold, code 31 | extracted core |
| buffer loop phase margin | at least 60 degrees | 83.3 degrees | slow_cold | schematic |
| trim error, trim made at the corner | at most 20 MHz | 7.4 MHz | slow_cold | extracted core, trim on the model |
| trim error, 5 mismatch samples, trim made at the corner | at most 20 MHz | 12.4 MHz | tt, sample 3 | extracted core, trim on the model |
| model against the core, codes 0, 16, 31 | at most 0.4% | 0.172% | slow_cold, code 16 | Verilog-A model and extracted core |
| READY after release | at most 250 ns | 188.5 ns | slow_cold | extracted core, RTL co-simulated |
| READY after 90% amplitude | at least 0 ns | 152.5 ns | slow_cold | extracted core, RTL co-simulated |
| divided output at typical, code 12 | 1150 to 1300 MHz | 1220.6 MHz | tt | extracted core, RTL co-simulated |
| divide ratio | 1.998 to 2.002 | 2.000 | every corner | extracted core, RTL co-simulated |
| active power, code 12 | at most 7 mW | 4.46 mW | tt | extracted core, RTL co-simulated |
| power-down current | at most 2 uA | 0.072 uA | fast_hot | extracted core, sequencer as its routed kit cells |
| phase noise at 1 MHz (stretch) | at most -110 dBc/Hz | -110.8 dBc/Hz | tt | estimate from .noise, extracted core |
| phase noise at 1 MHz, low-frequency lines, code 12 (own row, pending) | at most -113 dBc/Hz | -82.4 dBc/Hz | tt | pushing from core runs and .noise of the tail, extracted core |
| sequencer's own bench | 0 failed checks | 0 of 425 | Icarus | RTL |
| unknown outputs after reset | 0 | 0 of 3200 samples | Icarus | RTL |
| setup slack, routed sequencer | at least 0 ns | 0.315 ns | slow Liberty, 5% derate | OpenROAD flow |
| hold slack, routed sequencer | at least 0 ns | 0.205 ns | fast Liberty, 5% derate | OpenROAD flow |
| routing and DRC violations | 0 | 0 | routed sequencer | OpenROAD flow |
| device voltage (own row) | at most 1.98 V | 1.951 V | fast_hot, code 31 | extracted core |
| bank Q (own row) | at least 25 | 34.4 | slow_hot, code 31 | schematic bank |
| off bank shunt resistance (own row) | at least 25 kohm | 33.9 kohm | fast_hot | schematic bank |
| READY with a dead tank (own row) | at most 0.18 V | 0.1 uV | fast_hot | extracted core, RTL co-simulated |
| divider at 3.4 GHz (own row) | 1.998 to 2.002 | 1.9996 | slow_hot | schematic buffer and divider |
| tail current per finger (own row) | 9 to 11 uA | 9.53 to 10.68 uA | slow_cold code 31, fast_hot code 0 | extracted core |
| core's load on the tank, code 0 (own row, alyto_core) | at most 440 fF | 414.4 fF | slow_hot | extracted core |

`signoff/alyto_core.toml` passes Magic's and KLayout's DRC and netgen's LVS of the drawn core (174
devices, 10 ports); its planted fault, the pair drawn at its old width, is caught by row
tank_load. Neither DRC runs the implants' enclosure of diffusion and tap (0.125 um, psd.5a for
psdm): tests/test_layout_implants.py measures it on the built core and finds none short. The
planted faults of signoff/alyto.toml are caught by their rows: the bank's bias lines shorted
(bank_shunt), the bias diode drawn at 0.15 um (tail_finger, which holds the model's tail
parameter) and the sequencer's flag set on the first ACT edge (logic_bench). `signoff/pending`
holds two items: the drawn bank's shunt resistance (about 17 kohm a side extracted, against the
25 kohm that the own row holds on the schematic bank) and row phase_noise_lf.

The phase noise at 1 MHz is set by the tail current's low-frequency noise through the frequency
pushing, not by the noise near the carrier that Leeson's form counts. The lfnoise bench measures
each low-frequency line in CI at tt and code 12, and the recorded impulse-sensitivity run
(`make isf`) gives the total, -82.4 dBc/Hz, with a white part of -114.2 dBc/Hz. The bias diode's
flicker, mirrored into the tail, sets it. doc/datasheet.rst lists the lines with their conditions,
and doc/failures.rst the design attempts toward the -113 dBc/Hz that row phase_noise_lf holds.

The trim fits the model's equations (doc/model.rst) to codes 0 and 31 with one committed typical
parameter set. The crossings, the 1 us settling run and the mismatch runs at slow_hot and slow_cold
are recorded in `runs/` and summed up in doc/corners.rst; the drawn core is described in
doc/layout.rst. The model's largest step near 2.44 GHz is 25.4 MHz at tt and 28.7 MHz at
slow_hot in CI, whose model bench drives code 12 besides codes 0, 16 and 31 (26.7 MHz at tt with
all seven extra codes in runs/model_typical.txt, a run of the earlier bench whose driven runs
settled 60 ns from the operating point); every corner's 32-code curve is monotonic.

## CI's time

`.ci/run` on a clean clone of commit 28f0336 beside ../shared, with an empty HOME and the 8 cores to
itself, took 46.9 minutes and 296 CPU minutes, user plus sys as bash's `time` gives them (`make
build` 2.4 and 2.6, `make test` 44.5 and 293.7). On the same machine, commit 3a7e396 took 57.7
minutes and 418 CPU minutes beside ../shared, and commit d4e4320 49.4 minutes and 356 CPU minutes
with nothing beside the clone. Before the first cut, commit 16d2210 took 75.5 minutes and 528 CPU
minutes on one machine and 53.5 and 367 on another, so machines differ by about 1.4 times, and two
runs on one machine here by about 15%.

The table is the one that `make test` printed in the run at 28f0336. tools/bench_times.py samples
/proc while signoff runs and charges each process's CPU time to its bench; "at tt" holds the runs at
tt without mismatch, which each bench's `minutes` comment in signoff/alyto.toml gives. A run that
several benches share is charged to the one that made it. Three such runs were charged to no bench
in this run (core_runs).

| bench | processes | CPU minutes | share | at tt |
|---|---|---|---|---|
| wake | 8 | 78.0 | 26.9% | 22.0 |
| trim | 25 | 70.7 | 24.4% | 4.9 |
| core | 24 | 48.8 | 16.8% | 12.6 |
| dead | 4 | 32.1 | 11.1% | 7.9 |
| model | 206 | 28.9 | 10.0% | 5.5 |
| core_runs | 3 | 13.7 | 4.7% | 0.0 |
| lfnoise | 10 | 11.8 | 4.1% | 11.8 |
| divider, flow, pd, tail, pnoise, bank, buffer, tank, seq, signoff's extraction of the core and the planted faults | 385 | 6.0 | 2.1% | 2.2 |
| all | 665 | 290.0 | 100% | 66.9 |

Each run of 150 ns of the extracted core is made once in a signoff run and read by every bench that
needs it (measure/corerun.py): the core bench's codes 0, 16 and 31 serve the trim's codes 0 and 31,
the model bench's three compared codes and the phase-noise estimate at code 16. CI now makes 31 such
runs, against 51 before: 12 for the core bench, the trim's verified code at each corner, and 3 for
each of the trim's 5 mismatch samples. A command bench starts its first ngspice run at once, on the
core that signoff gave it, and each further one only while fewer ngspice runs than cores are going
on the machine. The model bench's driven runs start from the core runs' bias state (doc/model.rst),
and the wake bench stops 219 ns after each release, where its figures' windows end.

A clean clone of commit 6278456 beside ../shared took 26.3 minutes and 160 CPU minutes on another
8-core machine (`make test` 24.8 and 158.3), whose benches took about half the CPU minutes of the
machine that ran clones of ff0b859 and 4a0a75b in 74.4 and 59.7 minutes, 465 and 390.5 CPU minutes
(wake 42.4 against 87.4 CPU minutes). On the slower machines CI is still above the about 200 CPU
minutes that it aims at, and a 2-core machine would need 150 to 195 minutes, over the 120-minute
limit. With 8 runs at once a core run takes about 5 CPU minutes in CI against 3.6 alone, because the
runs share the machine's memory bandwidth. The 150 ns core runs are read over their last 50 ns
because the tail legs' gates settle on a 20 to 30 ns time constant at slow_cold after the
oscillation starts; with every leg's gate on VBN and the legs switched in their drains (R26), those
windows should shrink, which has not been simulated yet. doc/failures.rst ("CI's time") lists the
attempts.

## Use

The project needs these tools on the PATH: ngspice 45, OpenVAF, Yosys (with read_slang),
Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen,
KLayout, python3 and make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` judges every figure against the specification; only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, `signoff/pending`.

- `make` builds everything (the Python environment, the co-simulated sequencer, the OpenROAD flow
  of the sequencer and its routed netlist as kit cells, the Verilog-A model, the drawn core's GDS)
  and runs the main job: the whole macro at typical, woken by its sequencer, printing its
  frequency, amplitude and READY time.
- `make test` runs what CI runs: the measurement tests, then `signoff run` on every configuration
  in `signoff/`, then prints `signoff/pending`.
- Runs outside CI, each recorded in `runs/` with the command that made it: `make crossings` (each
  block's shortest bench at six crossings, `runs/crossings/`), `make settle` (the core for 1 us at
  slow_cold), `make mismatch` (the trim's 5 mismatch samples at slow_hot and slow_cold),
  `make tank-load` (the core's load on the tank, extracted and schematic), `make units` (each drawn
  device alone through DRC, LVS and extraction), `make sweep` (every code at four corners),
  `make model-checks` (the model bench against the core at codes it is not driven at, with its time
  step halved, and without the buffer in its block runs), `make model-typical` (the trim's
  committed parameter set) and `make isf` (phase noise from the impulse sensitivity function at tt,
  code 12). doc/corners.rst, doc/layout.rst, doc/model.rst and doc/datasheet.rst sum them up.
- `python3 tools/datasheet_plots.py` redraws the datasheet's curves from the last `signoff run`.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | the blocks as SPICE subcircuits, the spiral model, the top `alyto`; `alyto_bank.sp` is generated by `gen_bank.py` |
| layout/ | the drawn core (`core.py`, klayout.db), its device units (`units.py`) and the plot of the drawing |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the core's Verilog-A model |
| flow/ | the OpenROAD flow's configuration, constraints and hooks for the sequencer |
| benches/ | ngspice decks of the benches, and the sequencer's SystemVerilog testbenches (benches/seq/) |
| measure/ | tank check, waveform figures, model bench and equations, trim and its committed parameters, phase-noise estimate, sequencer bench and flow scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, their cases, and the planted faults |
| tools/ | the sequencer's netlist writer, the code sweep, the generators of the trim's parameter set and the datasheet's curves, and the configurations of the recorded runs outside CI (crossings, the 1 us settling run) |
| runs/ | recorded runs outside CI, each generated by the make target named in its first line |
| doc/ | datasheet, design review table, design failures, the model, the drawn core, corners and crossings |
