# tsumi

tsumi is a non-coherent IR-UWB pulse receiver IP for SKY130 at 1.8 V. It takes randomly alternated on-off keyed Gaussian pulses (4 GHz centre, 1.33 GHz wide, 100 Mpps) from a 50 Ohm antenna and delivers one data bit per cycle of a 100 MHz clock at any phase against the pulses: a delay line finds the phase on a preamble of ones, under the first logic of the IP. The aim is 4 mV peak sensitivity within 8 mW.

A plain squarer loses its conversion gain for small inputs, so receivers of this kind usually buy sensitivity with a 35 dB LNA. tsumi instead detects with a low-noise pseudo-energy detector: two source-coupled pairs in weak inversion, whose RC node integrates the squared pulse, so a single LNA stage and an active balun (about 32 dB at 4 GHz) are enough in front of it.

```
           Lg          lna_core (M1, M2 cascode, balun)                squarer
 RFIN ---coil---||--- M1 --- M2 --- LOUT --- balun ===== SQP/SQN ===||=== signal pair --- DET ---+
                      |             |                                       replica pair --- REF ---+
                   Ls coil       Ld coil || Rdq                                                     |
                                                                                                    |
     +------------------------------------------------------------------------------------------+
     |        bbamp                                      comparator
     +=== PMOS stage 1 === PMOS stage 2 === BBP/BBN ===||=== PMOS StrongARM --- NOR latch --- DOUT ---+
                                                     VTH --+             CLKS --+                      |
                                                                                 |                      |
 CLK --+--- clkphase: coarse line, 8 taps --- fine 4, 2, 1 --- blanking ---------+-- CLKS               |
       |                          ^ PH[5:0]                                      |                      |
       +--- rx_sync (SystemVerilog, sky130hd): sweep on CLKS, buffer, CLK side <-+----------------------+
                                                                                  --> LOCK, RXD

 bias: constant-gm reference with start-up for the LNA, a PTAT loop with start-up for the balun, baseband and squarer tails,
       and a power-up window (SETTLE, SETTLEB) that bypasses the balun's and the squarer's bias filters until they have settled
```

The squarer's replica pair takes the supply through a copy of the signal pair's gate network, coupled from VDD and trimmed to the balun's common mode, so supply ripple reaches DET and REF alike. The comparator inputs are AC-coupled from the baseband with a 50 ns time constant and biased to VSS and to VTH, so one fixed VTH is the same decision threshold at every corner. It is the only high-pass in the chain, because a single first-order high-pass undershoots after a run of ones and never overshoots.

## Key results

The LNA core and the squarer are drawn (`layout/core.py`), and every figure below simulates their extraction (capacitance only) with the other blocks as schematics (see Sign-off state below for the runs). The two model rows come from the model bench of the same run at the five corners. The limits are those of the specification, and the rows marked as the project's are its own. The datasheet in [doc/datasheet.rst](doc/datasheet.rst) has each corner.

| Parameter | Condition | Limit | Worst over corners | At |
|---|---|---|---|---|
| Bit errors, 31-bit PRBS5 | 10 mV peak, every corner | 0 | 0 | all |
| Bit errors, 16 mismatch samples | 10 mV peak | 0 | 0 | tt |
| Bit errors | 5 mV peak | 0 | 0 | tt |
| Bit errors, 40 ones then 10 zeros (project) | 10 mV peak | 0 | 0 | ff_cold |
| Receive power | 10 mV pattern, the clock phase line at code 0 | at most 8 mW | 7.50 mW | tt |
| Receive power, 16 mismatch samples (project) | 10 mV pattern | at most 8 mW | 8.04 mW, missed and listed | tt |
| Gain, input port to squarer input | 3.5 to 4.5 GHz | at least 10 dB | 27.2 dB | ss_cold |
| Noise figure | 3.5 to 4.5 GHz, 290 K | at most 6 dB | 4.84 dB | ss_hot |
| S11 | 3.5 to 4.5 GHz | at most -6 dB | -7.54 dB | ff_hot_low |
| Stability factor mu | 0.1 to 20 GHz | at least 1 | 1.08 | ss_hot |
| Baseband step overshoot | every corner | at most 20% | 6.8% | ss_cold |
| Baseband step overshoot, 16 mismatch samples | | at most 20% | 3.4% | tt |
| Bias start-up settling, both loops | 1 us ramp, and from zero current | at most 2 us | 1.44 us | ss_cold |
| Ready after power-up (project; tt in CI, the other corners `make sweeps`) | 1 us ramp of both supplies, INP-INN within 1 mV | at most 2 us | 1.71 us | ss_cold |
| Bit errors, first pulse 2 us after a 1 us supply ramp (project, `make sweeps`, not in CI) | 10 mV peak | 0 | 0 | tt |
| Supply rejection, VDD pin to INP-INN (project) | behind 1 nH, peak from 1 MHz to 1 GHz | at most 1 V/V | 0.66 V/V | ss_cold |
| Supply rejection, 16 mismatch samples (project) | | at most 1 V/V | 0.54 V/V | tt |
| Bit errors with supply ripple (project) | 10 mV peak, 3 mV of 13 MHz on VDD | 0 | 0 | tt |
| CLKS to DOUT at 1 mV overdrive (project) | | at most 1 ns | 0.95 ns | ss_cold |
| Clock phase line range, codes 0 to 63 (project) | one clock period at least | at least 10 ns | 10.33 ns | ff_cold |
| Clock phase line step between codes (project) | monotonic | at most 0.35 ns | 0.306 ns, least 0.150 ns | ss_cold |
| Clock phase line power (project) | 100 MHz, code 63 | at most 0.3 mW | 0.163 mW | tt |
| Runts and added or lost CLKS edges (project) | code moved as rx_sync moves it, every code | 0 | 0 | all |
| Slots from the first preamble pulse to LOCK (project; tt in CI, the other corners `make sweeps`) | 10 mV, see the datasheet for the points run | at most 64 | 55 | tt, 0.7 ns |
| Bit errors of RXD after LOCK (project; tt in CI, the other corners `make sweeps`) | 10 mV, the same points | 0 | 0 | all run |
| Bit errors of RXD after LOCK (project) | 5 mV, pulses 5.9 ns after CLK | 0 | 0 | tt |
| Eye at the comparator after LOCK (project) | 10 mV, window from code 0 | at least 15 mV | 34.9 mV | tt |
| rx_sync testbench (project) | 28 cases | 0 failures | 5 failures, listed | |
| rx_sync slack after the flow (project) | each Liberty corner alone | at least 0 ns | 0.078 ns setup | slow |
| rx_sync DRC violations after routing (project) | | 0 | 0 | |
| Sensitivity estimate, BER 1e-3 (project) | transistors, as the comparator decides, noise from .noise, the clock phase line at code 0 | at most 4 mV | 3.81 mV | ss_cold |
| Sensitivity estimate, 16 mismatch samples (project, `make sweeps`, not in CI) | | at most 4 mV | 2.78 mV | tt |
| Sensitivity estimate, 16 samples at ss_hot, ff_hot_low and ss_cold (project, `make sweeps`, not in CI) | | at most 4 mV | 4.12 mV, missed and listed | ff_hot_low |
| Sensitivity, BER 1e-3 (model) | worst corner | at most 4 mV | 3.74 mV | ss_hot and ff_hot_low |
| Model against transistors | filtered detector peak, 4 and 10 mV | within 1.5 dB | +1.10 dB | ss_cold |

The sensitivity estimate is not the specification's row, which the receiver's model judges. ngspice's devices are silent in a transient, so the estimate takes single pulses through the transistors and finds the level at which the comparator itself decides each one, by a threshold search with the pulse present against the same search on an empty slot. The noise comes from `.noise`, with the comparator's own noise estimated from its input pair. The model's comparator decides on its input an aperture delay after the clock edge, fitted at each corner to the same kind of search. Over the 16 samples at ff_hot_low, 3 of 16 parts need more than 4 mV as decided (worst 4.12 mV), because the comparator's trip point there spreads with a sigma of 4.3 mV against 2.2 mV rms of noise. The squarer's replica pair takes the supply as its signal pair does, and the bias block's power-up window bypasses the slow bias filters after power-up; the datasheet's Supply rejection and Power-up sections give each corner. `signoff/lna_core.toml` and `signoff/squarer.toml` hold the gain and the 10 mV decode with each drawn block, with DRC in KLayout and Magic and LVS on both cells.

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| RFIN | input | RF | 50 Ohm antenna input, DC-blocked inside |
| CLK | input | VDDD | 100 MHz clock, 1.8 V CMOS, at any phase against the pulses; clkphase delays it to CLKS |
| RSTN | input | VDDD | rx_sync's asynchronous reset, active low; the phase search starts when it is released, and the preamble must already run when the search decides its first code, as in the sync bench, where it begins 2 slots after the release. A preamble that begins later can raise LOCK on a code that decides wrong, with RXD wrong after it, a listed failing case |
| VTH | input | VSS | Decision threshold, 0 to 100 mV; no DC current; 18 mV, set once at tt |
| DOUT | output | VDDD | Comparator decision, valid from 1 ns after a rising CLKS edge until the next rising edge, for at least 1 mV of overdrive at the comparator input (0.95 ns at ss_cold, comparator_delay) |
| PH[5:0] | input | VDDD | Delay code of the clock phase line, from rx_sync; changed only right after a falling CLKS edge, by at most two codes up or four down |
| CLKS | output | VDDD | The comparator's clock, CLK delayed by 3.2 ns at code 0 and about 0.21 ns a code at tt, to rx_sync |
| LOCK | output | VDDD | From rx_sync, high once the phase is found, after which RXD is valid if the preamble began as RSTN asks; low from reset |
| RXD | output | VDDD | From rx_sync, the bit of the pulse whose CLKS edge falls in CLK cycle n, valid after rising CLK edge n + 3 |
| VDD | supply | | Analog supply, 1.62 to 1.98 V, 105 pF of decoupling inside, half of it behind 4 Ohm |
| VDDD | supply | | Comparator, latch and clock buffer supply, same voltage as VDD, 24 pF inside |
| VSS | ground | | |

## Use

The project needs the chip tools of its machine on PATH (ngspice 45 with its Icarus co-simulation, Icarus Verilog, Magic, Netgen, KLayout's Python as `$PYTHON_EXE`, OpenROAD-flow-scripts under `$FLOW_HOME`, and the `signoff` command), the SKY130 PDK under `$PDK_ROOT`, GNU make and Python 3 with `venv`. Two commands do all the set-up on a fresh machine. Each installs numpy, scipy, pytest and matplotlib into `.venv` and draws the core into `build/gds` first.

```
make        # the decode bench at tt (10 mV and 5 mV), then the detector noise estimate
make test   # the unit tests, then signoff run on every configuration in signoff/
```

`signoff` is the project's sign-off command, and only a run whose last line reads SIGNOFF PASS is signed off. Other targets are `make layout` (the GDS of the drawn core), `make cosim` (rx_sync and the clock phase line's stepper built for the mixed-signal benches), `make logic` (rx_sync through the OpenROAD flow on sky130hd, its GDS in `build/logic`), `make corners` (every small-signal, start-up and noise bench at the five corners), `make crossings` (the shortest benches, the decode and the estimate at the four crossings in `bench/crossings.toml`, and the estimate over 16 samples at ss_cold_high), `make sweeps` (the rows of `bench/sweeps.toml`, which CI does not run: the estimate over 16 samples at tt, ss_hot, ff_hot_low and ss_cold, readiness and synchronisation at the four corners other than tt, and decoding right after power-up; some 80 runs, about two hours on 8 cores), `make model` (the model bench at tt), `make datasheet`, which runs those, a whole sign-off of every configuration and the noise, pulse and block power benches, and writes the datasheet's tables, and `make plots`, which runs the small-signal benches and the model at the five corners and the decode and block power benches at tt, and redraws the PNG plots in `doc/` (about 15 minutes, most of it the model's bit error rate curves in Icarus).

### Sign-off state

The revision with pulse synchronisation has one whole sign-off run, `.ci/run` on a clean clone of the commit that mended the model's block runs, with an empty HOME. `signoff/lna_core.toml` and `signoff/squarer.toml` ended SIGNOFF PASS (5 s and 113 s of wall time) and `signoff/tsumi.toml` SIGNOFF FAIL after 124 minutes of wall time, which other simulations on the machine lengthened (95 minutes before). Its goals and faults passed. Its spec check failed because five of the ten sync runs stopped with a time step too small, and it met every other row but three listed ones (the receive power of one sample, the sensitivity estimate over samples at the weak corners, and rx_sync's testbench). The commit after it mends the clock phase line's static current with its clock held and gives the sync decks a 1 GOhm shunt, after which 11 of 13 sync runs finish and meet their rows and both runs at ff_hot_low still stop (`signoff sim signoff/tsumi.toml sync -j 8`). No whole run of that commit has been made. `make crossings` was not repeated with the line, so `doc/crossings.rst` holds the crossings of the receiver without it, and the key results above that synchronisation did not change come from the sign-off run of the revision before it. CI's run of the commit that listed the clock phase line's step at ff_passives_high stopped at its two-hour limit inside the tsumi sign-off, and so did the two runs after it, on 8 cores. The tsumi sign-off needed about 19 CPU hours, because every receiver run evaluates the clock phase line's 229 transistors with the receiver's 104 at a 10 ps step. CI now runs every row of the specification at every corner and over its samples, and the project's rows at every corner, except those listed in `signoff/pending` under keys beginning with sweeps_: readiness and synchronisation at the four corners other than tt, the estimate over 16 samples at tt, and decoding right after power-up. `make sweeps` runs those from `bench/sweeps.toml`. The estimate's searches now walk out from 4 mV and stop once the amplitudes on both sides of the crossing are searched, which gives the same figure from 33 of the 49 transients at tt (2.4935 mV, as before; `signoff sim signoff/tsumi.toml sensitivity_estimate --corner tt`) and the same at every corner (1.69 to 3.81 mV, the clean-clone `.ci/run` of that change), and the model sweeps the baseband's compression alone. A clean-clone `.ci/run` of those changes passed lna_core and squarer and ended the tsumi spec check OPEN after 70 minutes, on the listed rows alone, and its faults check ran the planted LNA bias fault's five model runs one after another, so that fault now fails the project's row sensitivity_ss_hot, the model's sensitivity at ss_hot alone (see the design failures, CI past its two-hour limit with the clock phase line).

What still stands in `signoff/pending`, and why. Of the specification, every row is met, and the 2 mV stretch row of the model's sensitivity, which gates nothing, is missed and printed (3.99 mV at ss_hot in the run above). The project's own rows listed are power_mismatch and rx_sync_testbench. With them stand the rows that `make sweeps` runs outside CI, among them the estimate over samples at the weak corners and synchronisation at ff_hot_low, both missed, two budgets of the plan and two crossings, each with its attempts or its cause recorded in `doc/failures.rst` or the datasheet under the sections named below:
- estimate_mismatch_extremes: over 16 samples at each of ss_hot, ss_cold and ff_hot_low the estimate as decided reaches 4.63 mV at ss_cold, and 16 of the 48 samples exceed 4 mV (the run above, and the same in a clean-clone `.ci/run` of the commit that documented the 5 us ramp). It was a row of `signoff/tsumi.toml` until its 48 runs, about 15 of the 32 CPU hours that the tsumi sign-off of that run spent before it was stopped, took CI past its two-hour limit; `make sweeps` now runs it, and CI does not; CLKS comes 0.6 to 0.75 ns late at the slow corners with the clock phase line. Attempts: "Sensitivity as decided at the weak corners" (larger cross-coupled devices, the first power cut, the raised detector level with the second power cut; the clock phase and VTH measured and not moved). The trip point at ff_hot_low spreads with a sigma of 4.2 mV against 2.2 mV rms of noise (the run above). Closing it needs an offset-cancelling comparator or a preamplifier, a change to the block diagram, or more signal at the weak corners, for which the power row leaves no current.
- power_mismatch: 8.03 mW at tt sample 15 against 8 mW (decode over 16 samples through `signoff sim`); no attempt to lower the power has been made yet.
- sweeps_sync_corners: both sync runs at ff_hot_low stop with a time step too small; attempts in "Mixed-signal runs that stopped at a co-simulator event". ss_hot, ss_cold and ff_cold lock in 22 to 37 slots with no bit error (the clean-clone `.ci/run` of the commit that moved the weak corners' estimate out of CI, when these were rows of the tsumi sign-off).
- sweeps_readiness_corners, sweeps_estimate_mismatch_tt and sweeps_readiness_decode: met when last run (readiness 0.91 to 1.68 us at the other four corners and the estimate 2.24 to 2.97 mV over 16 samples at tt, both in that run; no bit error after power-up in the earlier whole run above), and no longer run by CI.
- gain_spread_budget: the signal for a 4 mV pulse as the comparator decides it spans -7.0 dB (ff_hot_low and ss_cold) to +5.9 dB (ff_cold) around tt, against 3 dB (sensitivity_estimate in a clean-clone `.ci/run` of the commit that documented the 5 us ramp). Attempts: "Constant-gm core on short devices", "Balun on the constant-gm current", "Gain spread over the corners". Neither M1 in moderate inversion nor the weak-inversion baseband pairs keep gm times their load constant when the bias current follows the corner.
- offset_budget: the comparator's trip point over 16 samples at tt has a sigma of 2.9 mV about a mean of -0.7 mV (sensitivity_estimate, offset_mv, the same run), against a third of the 3.4 mV of noise at its input. Attempts: "Comparator offset", "Comparator kick", "Comparator offset against the noise", "Comparator offset sources" (the cross-coupled PMOS, the largest source, doubled; larger devices miss the 1 ns delay row).
- crossing_estimate_mismatch_ss_cold_high: at the crossing ss_cold_high, where the noise is highest (4.4 mV rms), 1 of 16 samples gives no estimate, because its trip point lies at +5.8 mV and its zeros alone exceed a BER of 1e-3; the other 15 give 1.91 to 2.40 mV (`make crossings`, datasheet, Crossings). It is the hazard of the offset budget above, met by a new draw: the power-up window and the replica's network added devices, so each seed draws a different part.
- crossing_clkphase_step_ff_passives_high: at the crossing ff_passives_high the clock phase line's step from code 31 to 32, at the boundary of the coarse taps, is 0.382 ns, and two other coarse boundaries also exceed the 0.35 ns of the project's row (`signoff sim bench/crossings.toml clkphase_sweep --corner ff_passives_high`; datasheet, Crossings). No attempt to mend it has been made yet, and the line's benches at the other crossings were not run.

The baseband headroom budget of the plan is now met: the least Vds - Vdsat in the baseband is 124 mV, at ff_hot_low, over the five corners (detector_noise, bb_headroom_mv, the `signoff sim` line of `make datasheet`), since the squarer's bias resistor lifts DET by about 80 mV at tt.

Magic extracts every finger of a drawn transistor as its own device, which made one decode run about five times slower than on the schematic, so `make pex` folds parallel fingers into one kit device with m and mult (`layout/fingers.py`) and every configuration simulates that netlist, with all of Magic's wiring capacitance.

## Contents

| Folder | What it holds |
|---|---|
| `spice/` | One subcircuit a file: the leaves `lna_core`, `squarer`, `bbamp`, `comparator`, `bias` and `clkphase`, the coils and `lna`, and the top `tsumi_rx` |
| `rtl/` | `rx_sync`, the synthesisable SystemVerilog of the phase search and the hand-over to CLK |
| `logic/` | The OpenROAD flow of `rx_sync` on sky130hd: its configuration, constraints, timing script and plot |
| `bench/` | Plain ngspice decks, one a measurement, the crossing corners, the rows too long for CI (`sweeps.toml`), and rx_sync's testbench and co-simulation wrappers |
| `layout/` | The klayout.db script that draws `lna_core` and `squarer`, and the folding of Magic's extraction |
| `measure/` | Python that turns the decode, sensitivity and readiness waveforms into figures |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the list of open items |
| `model/` | The real-number SystemVerilog model (one module a block, run by Icarus), its fits and the model bench |
| `xschem/` | The symbol of `tsumi_rx` |
| `tests/` | Unit tests of the measurement, folding and model code, their inputs in `tests/cases/`, and the planted faults |
| `doc/` | Datasheet, design review, design failures and plots |

## Placing the IP

`xschem/tsumi_rx.sym` places the receiver in an xschem schematic. Its pins are those of the signal interface, in the order of the subcircuit in `spice/tsumi_rx.spice`, which the netlist of the schematic above it must include together with the SKY130 models (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`). The input and load coils are models in `spice/coil.spice` and stay outside the drawn core. VTH is driven by a quiet DC source set once at 18 mV.

`rx_sync` is hardened from `rtl/rx_sync.sv` by the flow in `logic/` and placed beside the receiver on VDDD, with CLK to both, PH from it to the receiver and CLKS and DOUT back. Burst-mode power gating with a fast wake-up is planned beyond this receiver. After a 1 us ramp of both supplies the receiver is ready within 2 us (readiness, 1.71 us at ss_cold), and VTH's source and the host's CLK may run from the start. A 5 us ramp takes longer than 2 us at tt and at ss_cold, and DOUT gives ones with no input meanwhile (see the datasheet, Power-up).
