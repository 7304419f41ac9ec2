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

The LNA core and the squarer are drawn (`layout/core.py`), and every figure below simulates their extraction (capacitance only) with the other blocks as schematics, from the release run `signoff run signoff/tsumi.toml --release` (see Release below). The two model rows come from the model bench of the same run at the five corners. The limits are those of the specification, and the rows marked as the project's are its own. The datasheet in [doc/datasheet.rst](doc/datasheet.rst) has each corner.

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

`signoff` is the project's sign-off command, and only a run whose last line reads SIGNOFF PASS is signed off. Other targets are `make layout` (the GDS of the drawn core), `make corners` (every small-signal, start-up and noise bench at the five corners), `make crossings` (the shortest benches, the decode and the estimate at the four crossings in `bench/crossings.toml`), `make model` (the model bench at tt), `make datasheet`, which runs those, a whole sign-off of every configuration and the noise, pulse and block power benches, and writes the datasheet's tables, and `make plots`, which runs the small-signal benches and the model at the five corners and the decode and block power benches at tt, and redraws the PNG plots in `doc/` (about 15 minutes, most of it the model's bit error rate curves in Icarus).

### Release

`signoff run --release` was run once on each configuration, on the working tree of the commit that brought `make plots` and the block power bench, and each ended with SIGNOFF PASS. The receiver that decode drives was moved into `bench/receiver_rig.spice` after those runs, so that the block power bench shares it; decode and block_power at tt gave the same figures before and after (`signoff sim signoff/tsumi.toml decode block_power --corner tt --samples 0`).

| Configuration | Verdict | Wall time | CPU time (user and system) |
|---|---|---|---|
| `signoff/tsumi.toml` | SIGNOFF PASS: spec 18 of 18, goals 2 of 2 (model_to_estimate 1.010), faults 3 of 3 | 22.8 min | 108.1 min |
| `signoff/lna_core.toml` | SIGNOFF PASS: spec 2 of 2, DRC and LVS; no fault is listed | 0.3 min | 0.4 min |
| `signoff/squarer.toml` | SIGNOFF PASS: spec 2 of 2, DRC and LVS, fault 1 of 1 | 1.5 min | 4.2 min |

The times were measured with `/usr/bin/time` around each release run on this machine's 8 cores, the two block configurations while the receiver's fault runs went on beside them. `make test`, and so `.ci/run`, prints the same three figures for each configuration it signs off. tsumi's time is about half its specification rows (11.8 min, most of it the mismatch samples and the model at five corners) and half its faults (11.0 min, most of it the model fault, which refits and searches the model at the five corners two at a time).

What still stands in `signoff/pending`, and why. It holds no row of the specification: every row is met, and the 2 mV stretch row of the model's sensitivity, which gates nothing, is missed and printed (3.51 mV at ss_hot). It holds three budgets of the plan, the project's own rows, which no sign-off check judges; the rows that they feed all hold. Each has at least three attempts recorded in `doc/failures.rst`, under the sections named below, with the analysis of what closing it would take:
- gain_spread_budget: the signal at the comparator at the clock edge for a 4 mV pulse spans -7.5 dB (ff_hot_low) to +6.8 dB (ff_cold) around tt, against 3 dB (recomputed from the sensitivity_estimate runs of the tsumi release run). Attempts: "Constant-gm core on short devices" (the spread grew), "Balun on the constant-gm current" (the balun's tail on the PTAT loop, kept; M1 on it lost 2 dB at ff_hot_low and was not kept), "Gain spread over the corners". Neither M1 in moderate inversion nor the weak-inversion baseband pairs keep gm times their load constant when the bias current follows the corner.
- offset_budget: the comparator's trip point over 16 samples at tt has a sigma of 2.5 mV about a mean of -2.9 mV (decode, offset_mv, the same release run), against a third of the 3.2 mV of noise at its input (detector_noise, sigma_uv, at tt). Attempts: "Comparator offset" (a 40 and a 48 um2 pair, longer cross-coupled devices, four times the latch area), "Comparator kick" (two ways of cancelling the kick, both worse), "Comparator offset against the noise". Closing it needs about three times the gain in front of the input coupling, or a larger pair with its speed cost, or a trim.
- baseband_headroom: the least Vds - Vdsat in the baseband is 56 mV at ff_hot_low (detector_noise, bb_headroom_mv, the `signoff sim` line of `make datasheet`), against 100 mV. Attempts: "Baseband headroom at ff_hot_low" (a shorter first pair with lower loads lost gain at every corner; DET raised, tails on the PTAT loop and higher first loads gave 124 mV before the squarer was drawn; 5.4 kOhm loads cost 0.4 mV of sensitivity at ff_hot_low).

These are misses of the plan's budgets, not rows of the specification, so the release verdict does not rest on them; whether any of them is marked out of reach is for the lock's owner.

Magic extracts every finger of a drawn transistor as its own device, which made one decode run about five times slower than on the schematic, so `make pex` folds parallel fingers into one kit device with m and mult (`layout/fingers.py`) and every configuration simulates that netlist, with all of Magic's wiring capacitance.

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
