# tsumi

tsumi is a non-coherent IR-UWB pulse receiver IP for SKY130 at 1.8 V. It takes randomly alternated on-off keyed Gaussian pulses (4 GHz centre, 1.33 GHz wide, 100 Mpps) from a 50 Ohm antenna and delivers one data bit per cycle of a 100 MHz clock that the host aligns to the pulses. The aim is 4 mV peak sensitivity within 8 mW.

A plain squarer loses its conversion gain for small inputs, so receivers of this kind usually buy sensitivity with a 35 dB LNA. tsumi instead detects with a low-noise pseudo-energy detector: two source-coupled pairs in weak inversion, whose RC node integrates the squared pulse, so a single LNA stage and an active balun (about 32 dB at 4 GHz) are enough in front of it.

```
           Lg          lna_core (M1, M2 cascode, balun)                squarer
 RFIN ---coil---||--- M1 --- M2 --- LOUT --- balun ===== SQP/SQN ===||=== signal pair --- DET ---+
                      |             |                                       replica pair --- REF ---+
                   Ls coil       Ld coil || Rdq                                                     |
                                                                                                    |
     +------------------------------------------------------------------------------------------+
     |        bbamp                                      comparator
     +=== PMOS stage 1 === PMOS stage 2 === BBP/BBN ===||=== PMOS StrongARM --- NOR latch --- DOUT
                                                     VTH --+              CLK --+

 bias: constant-gm reference with start-up for the LNA, and a PTAT loop with start-up for the balun, baseband and squarer tails
```

The comparator inputs are AC-coupled from the baseband with a 50 ns time constant and biased to VSS and to VTH, so one fixed VTH is the same decision threshold at every corner. It is the only high-pass in the chain, because a single first-order high-pass undershoots after a run of ones and never overshoots.

## Key results

The LNA core and the squarer are drawn (`layout/core.py`), and every figure below simulates their extraction (capacitance only) with the other blocks as schematics, from `signoff run signoff/tsumi.toml` unless a configuration is named. The two model rows come from `signoff sim signoff/tsumi.toml model` at the five corners. The limits are those of the specification, and the rows marked as the project's are its own. The datasheet in [doc/datasheet.rst](doc/datasheet.rst) has each corner.

| Parameter | Condition | Limit | Worst over corners | At |
|---|---|---|---|---|
| Bit errors, 31-bit PRBS5 | 10 mV peak, every corner | 0 | 0 | all |
| Bit errors, 16 mismatch samples | 10 mV peak | 0 | 0 | tt |
| Bit errors | 5 mV peak | 0 | 0 | tt |
| Bit errors, 40 ones then 10 zeros (project) | 10 mV peak | 0 | 0 | ff_cold |
| Receive power | 10 mV pattern | at most 8 mW | 7.73 mW | tt |
| Gain, input port to squarer input | 3.5 to 4.5 GHz | at least 10 dB | 28.1 dB | ss_cold |
| Noise figure | 3.5 to 4.5 GHz, 290 K | at most 6 dB | 4.58 dB | ss_hot |
| S11 | 3.5 to 4.5 GHz | at most -6 dB | -7.55 dB | ff_hot_low |
| Stability factor mu | 0.1 to 20 GHz | at least 1 | 1.08 | ss_hot |
| Baseband step overshoot | every corner | at most 20% | 6.7% | ss_cold |
| Baseband step overshoot, 16 mismatch samples | | at most 20% | 3.1% | tt |
| Bias start-up settling, both loops | 1 us ramp, and from zero current | at most 2 us | 1.39 us | ss_cold |
| CLK to DOUT at 1 mV overdrive (project) | | at most 1 ns | 0.96 ns | ss_cold |
| Sensitivity estimate, BER 1e-3 (project) | transistors, noise from .noise | at most 4 mV | 3.47 mV | ss_hot |
| Sensitivity estimate, 16 mismatch samples (project) | | at most 4 mV | 2.66 mV | tt |
| Sensitivity estimate, 16 samples at ss_hot and ff_hot_low (project) | | at most 4 mV | 3.94 mV | ss_hot |
| Sensitivity, BER 1e-3 (model) | worst corner | at most 4 mV | 3.51 mV | ss_hot, ff_hot_low |
| Model against transistors | filtered detector peak, 4 and 10 mV | within 1.5 dB | +1.28 dB | ss_cold |

The sensitivity estimate is not the specification's row, which the receiver's model will judge. ngspice's devices are silent in a transient, so the estimate takes single pulses through the transistors, reads the comparator input at the clock edge, and takes the noise from `.noise` with the comparator's own noise estimated from its input pair. `signoff/lna_core.toml` and `signoff/squarer.toml` hold the gain and the 10 mV decode with each drawn block, with DRC in KLayout and Magic and LVS on both cells.

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| RFIN | input | RF | 50 Ohm antenna input, DC-blocked inside |
| CLK | input | VDDD | 100 MHz sampling clock, 1.8 V CMOS; the comparator samples on the rising edge |
| VTH | input | VSS | Decision threshold, 0 to 100 mV; no DC current; 18 mV, set once at tt |
| DOUT | output | VDDD | Received bit, valid from 1 ns after a rising CLK edge until the next rising edge, for at least 1 mV of overdrive at the comparator input (0.96 ns at ss_cold); at 0.1 mV it settles 1.15 ns after the edge at ss_cold (comparator_delay) |
| VDD | supply | | Analog supply, 1.62 to 1.98 V, 105 pF of decoupling inside |
| VDDD | supply | | Comparator, latch and clock buffer supply, same voltage as VDD, 24 pF inside |
| VSS | ground | | |

## Use

The project needs the chip tools of its machine on PATH (ngspice 45, Magic, Netgen, KLayout's Python as `$PYTHON_EXE`, and the `signoff` command), the SKY130 PDK under `$PDK_ROOT`, GNU make and Python 3 with `venv`. Two commands do all the set-up on a fresh machine. Each installs numpy, scipy, pytest and matplotlib into `.venv` and draws the core into `build/gds` first.

```
make        # the decode bench at tt (10 mV and 5 mV), then the detector noise estimate
make test   # the unit tests, then signoff run on every configuration in signoff/
```

`signoff` is the project's sign-off command, and only a run whose last line reads SIGNOFF PASS is signed off. All three configurations end with SIGNOFF PASS in the last clean-clone run of `.ci/run`. That is a sign-off of the specification's rows and the project's rows that signoff judges, not of the whole plan, because `signoff/pending` names three budgets of the plan that the design still misses, with their figures: the spread of the signal at the comparator, the comparator's offset against the noise, and the baseband's saturation margin at ff_hot_low. No sign-off check stands on them, and the rows that they feed hold. The 2 mV stretch row of the model's sensitivity is missed and printed. A `signoff run --release` of `signoff/tsumi.toml` was stopped in its fault runs, so no release verdict is recorded. Other targets are `make layout` (the GDS of the drawn core), `make corners` (every small-signal, start-up and noise bench at the five corners), `make crossings` (the shortest benches, the decode and the estimate at the four crossings in `bench/crossings.toml`), `make model` (the model bench at tt), `make datasheet`, which runs those and a whole sign-off and writes the datasheet's result tables, and `make plots`, which redraws the PNG plots in `doc/`.

Magic extracts every finger of a drawn transistor as its own device, which made one decode run about five times slower than on the schematic, so `make pex` folds parallel fingers into one kit device with m and mult (`layout/fingers.py`) and every configuration simulates that netlist, with all of Magic's wiring capacitance. A whole run of `signoff/tsumi.toml` without the model then took 6.0 minutes of wall time and 44 CPU minutes on 8 cores. The model bench adds 5 to 7 minutes a corner, most of it the Icarus search, and its planted fault runs it again at the five corners, two at a time. A whole `.ci/run` on a clean clone of the commit that brought the model took 25.3 minutes of wall time and 111 CPU minutes; the CPU time of each configuration was not measured apart.

## Contents

| Folder | What it holds |
|---|---|
| `spice/` | One subcircuit a file: the leaves `lna_core`, `squarer`, `bbamp`, `comparator` and `bias`, the coils and `lna`, and the top `tsumi_rx` |
| `bench/` | Plain ngspice decks, one a measurement, and the crossing corners |
| `layout/` | The klayout.db script that draws `lna_core` and `squarer`, and the folding of Magic's extraction |
| `measure/` | Python that turns the decode and sensitivity waveforms into figures |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the list of open items |
| `model/` | The real-number SystemVerilog model (one module a block, run by Icarus), its fits and the model bench |
| `xschem/` | The symbol of `tsumi_rx` |
| `tests/` | Unit tests of the measurement, folding and model code, their inputs in `tests/cases/`, and the planted faults |
| `doc/` | Datasheet, design review, design failures and plots |

## Placing the IP

`xschem/tsumi_rx.sym` places the receiver in an xschem schematic. Its pins are those of the signal interface, in the order of the subcircuit in `spice/tsumi_rx.spice`, which the netlist of the schematic above it must include together with the SKY130 models (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`). The input and load coils are models in `spice/coil.spice` and stay outside the drawn core. VTH is driven by a quiet DC source set once at 18 mV.

Pulse synchronisation and burst-mode power gating with a fast wake-up are planned beyond this receiver.
