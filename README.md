# tsumi

tsumi is a non-coherent IR-UWB pulse receiver IP for SKY130 at 1.8 V. It takes randomly alternated on-off keyed Gaussian pulses (4 GHz centre, 1.33 GHz wide, 100 Mpps) from a 50 Ohm antenna and delivers one data bit per cycle of a 100 MHz clock that the host aligns to the pulses. The aim is 4 mV peak sensitivity within 8 mW.

A plain squarer loses its conversion gain for small inputs, so receivers of this kind usually buy sensitivity with a 35 dB LNA. tsumi instead detects with a low-noise pseudo-energy detector: two source-coupled pairs in weak inversion, whose RC node integrates the squared pulse, so a single LNA stage and an active balun (about 27 dB) are enough in front of it.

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

 bias: constant-gm reference with start-up for the LNA, balun and baseband, and a PTAT loop for the squarer tails
```

The comparator inputs are AC-coupled from the baseband with a 50 ns time constant and biased to VSS and to VTH, so one fixed VTH is the same decision threshold at every corner. It is the only high-pass in the chain, because a single first-order high-pass undershoots after a run of ones and never overshoots.

## Key results

Every figure below comes from the schematic (transistor level, with junction areas and estimated wire loads, no layout yet), from `signoff run signoff/tsumi.toml` except where a bench is named. The limits are those of the specification. The datasheet in [doc/datasheet.rst](doc/datasheet.rst) has each corner.

| Parameter | Condition | Limit | Worst over corners | At |
|---|---|---|---|---|
| Bit errors, 31-bit PRBS5 | 10 mV peak, every corner | 0 | 0 | all |
| Bit errors, 16 mismatch samples | 10 mV peak | 0 | 0 | tt |
| Bit errors | 5 mV peak | 0 | 0 | tt |
| Bit errors, 40 ones then 10 zeros | 10 mV peak | 0 | 0 | ff_cold |
| Receive power | 10 mV pattern | at most 8 mW | 6.38 mW | tt |
| Gain, input port to squarer input | 3.5 to 4.5 GHz | at least 10 dB | 22.2 dB | ss_cold |
| Noise figure | 3.5 to 4.5 GHz, 290 K | at most 6 dB | 4.48 dB | ss_hot |
| S11 | 3.5 to 4.5 GHz | at most -6 dB | -8.67 dB | ss_cold |
| Stability factor mu | 0.1 to 20 GHz | at least 1 | 1.20 | ss_hot |
| Bias start-up settling | 1 us ramp, and from zero current | at most 2 us | 1.26 us | ss_hot |
| Sensitivity, BER 1e-3 (model) | worst corner | at most 4 mV | not built yet | |
| Model against transistors | filtered detector peak | within 1.5 dB | not built yet | |

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| RFIN | input | RF | 50 Ohm antenna input, DC-blocked inside |
| CLK | input | VDDD | 100 MHz sampling clock, 1.8 V CMOS; the comparator samples on the rising edge |
| VTH | input | VSS | Decision threshold, 0 to 100 mV; no DC current; 15 mV, set once at tt |
| DOUT | output | VDDD | Received bit, valid from 1 ns after a rising CLK edge until the next rising edge (0.71 ns at worst, ss_cold, from the decode bench) |
| VDD | supply | | Analog supply, 1.62 to 1.98 V, 105 pF of decoupling inside |
| VDDD | supply | | Comparator, latch and clock buffer supply, same voltage as VDD, 24 pF inside |
| VSS | ground | | |

## Use

The project needs the chip tools of its machine on PATH (ngspice 45 and the `signoff` command), the SKY130 PDK under `$PDK_ROOT`, GNU make and Python 3 with `venv`. Two commands do all the set-up on a fresh machine. Each installs numpy, pytest and matplotlib into `.venv` first.

```
make        # the decode bench at tt (10 mV and 5 mV), then the detector noise estimate
make test   # the unit tests, then signoff run on every configuration in signoff/
```

`signoff` is the project's sign-off command, and only a run whose last line reads SIGNOFF PASS is signed off. Today the run ends with SIGNOFF OPEN, because the rows and parts listed in `signoff/pending` are not built yet: the receiver's real-number model with its rows, the drawn LNA core and squarer, and the planted faults that go with them. Other targets are `make corners` (every small-signal and start-up bench at the four corners), `make crossings` (the shortest benches at slow and cold, fast and hot at 1.62 V, and passives against transistors), `make datasheet`, which runs those and a whole sign-off and writes the datasheet's result tables, and `make plots`, which redraws the PNG plots in `doc/`.

## Contents

| Folder | What it holds |
|---|---|
| `spice/` | One subcircuit a file: the leaves `lna_core`, `squarer`, `bbamp`, `comparator` and `bias`, the coils and `lna`, and the top `tsumi_rx` |
| `bench/` | Plain ngspice decks, one a measurement, and the crossing corners |
| `measure/` | Python that turns the decode waveforms into figures |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the list of open items |
| `tests/` | Unit tests of the measurement code and the planted faults |
| `doc/` | Datasheet, design review, design failures and plots |

Pulse synchronisation and burst-mode power gating with a fast wake-up are planned beyond this receiver.
