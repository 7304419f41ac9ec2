Design review
=============

Before any circuit was drawn, the plan was checked against the specification and the locked limits by working concrete cases through it by hand, independently of its writing. Each finding below was shown with a failing case, and the plan was changed to carry its fix. No limit was eased. A second reading of the plan added D1, which was then simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typical corner, 5 mV pulses, VTH 12 mV. With the detector conversion taken at 1.5 per volt the ones reach only 8 to 11 mV at the comparator and all 16 are missed.
     - Serious
     - Conversion budgeted from the pulse area (0.3 per volt filtered), 28 dB in front of the squarer, 26 dB of baseband gain, VTH near 15 mV.
     - Row decode_5mv, bench detector_noise
   * - R2
     - Model BER at tt and ss_hot floors above 1e-3 at any VTH, because detector and baseband noise stood against a 0.4 mV detector signal.
     - Serious
     - More gain before the squarer, 100 uA squarer tails, noise budget lines for DET-REF and the baseband, VTH about 9 sigma above the noise.
     - Bench detector_noise; row sensitivity on the model
   * - R3
     - Every corner: a NAND latch behind a StrongARM whose outputs rest low reads every late zero as a one.
     - Serious
     - NOR SR latch; the decode bench reads DOUT 1 ns before the next rising edge.
     - Rows decode_10mv, decode_5mv
   * - R4
     - ss_hot: the detector loses 3 to 5 dB, and the input-referred threshold rises to 3.8 to 4.2 mV.
     - Serious
     - PTAT squarer tails hold the RC time constant, detector spread budgeted at 3.5 dB, typical threshold at 2.0 mV.
     - Row decode_10mv at every corner; row sensitivity at ss_hot
   * - R5
     - A reference stuck at zero current reads as settled, and a supply ramp can start the loop without the start-up branch.
     - Serious
     - Settling judged against the run's end value, no figure below half of typical, a second case forced to zero current by .ic, the voltage across the reference resistor read.
     - Row startup and the planted fault start_up_removed
   * - R6
     - The sensitivity estimate of 3.6 mV left out the BER margin, the fixed clock phase and the coupling droop, which give 4.0 to 4.4 mV.
     - Serious
     - Estimate carries all three, 3.5 mV against 4 mV.
     - Row sensitivity on the model, which carries the coupling's droop under random data and samples at the CLK edge
   * - R7
     - The model's sensitivity would read optimistic, because it carried neither detector nor baseband noise, couplings or clock phase.
     - Serious
     - The model carries DET-REF and baseband noise spectra from .noise, the coupling and the fixed clock phase.
     - Rows sensitivity and model_match; the model bench fits DET-REF and baseband noise from .noise
   * - R8
     - The bench supply (1 nH, 0.5 Ohm) rings between 3.6 and 9 GHz, and clock edges couple into LNAOUT comparable to a 5 mV pulse.
     - Moderate
     - 105 pF on VDD and 24 pF on VDDD inside tsumi_rx, a separate VDDD pin, the balun's reference gate AC-grounded to VDD.
     - Bench decode, which keeps the 1 nH models
   * - R9
     - A 600 ps window above 90% of the peak needs a 130 MHz baseband pole, and the RC corners move the peak by up to 250 ps.
     - Moderate
     - A 500 ps window, the peak held within 150 ps by the PTAT tail, the clock phase set once from the typical peak.
     - Row decode_10mv at every corner
   * - R10
     - ss_hot: a 0.3 mA baseband cannot drive the comparator input past 300 MHz.
     - Moderate
     - Two stages, 0.6 mA in all.
     - Rows decode_10mv and power
   * - R11
     - Sixteen mismatch samples would print nearly the same eye, because offsets in front of the comparator are AC-coupled out.
     - Moderate
     - offset_mv, the comparator's trip point found by bisecting VTH with no input.
     - Row decode_10mv_mismatch
   * - R12
     - The noise figure budget added decibels and left out Ls and the gate bias resistor.
     - Minor
     - Budget as a noise factor sum, M1 at 250 to 300 um, Lg near 5 nH.
     - Row noise_figure
   * - R13
     - The CPU table left out the planted faults' reruns.
     - Minor
     - About 20 minutes of CPU added to the estimate.
     - CI time
   * - R14
     - A 4 mV input gives under a millivolt at DET, near ngspice's default tolerance.
     - Minor
     - The model's block runs tighten reltol.
     - Row model_match; the model's block runs set reltol to 1e-5
   * - D1
     - ff_cold, 10 mV, 40 ones then 10 zeros: three cascaded 50 ns high-passes overshoot by about 12 mV after the ones, against a 15 mV threshold, so later zeros can read as ones. PRBS5 never has such a run.
     - Serious
     - The baseband is direct-coupled from DET/REF through both stages, so the comparator's input coupling is the only high-pass. A single first-order high-pass undershoots after a run of ones and never overshoots.
     - Row decode_long_ones at ff_cold


Review of the first receiver
----------------------------

The first transistor-level receiver was reviewed by simulation at the sign-off corners and at crossings, and the plan that followed was read again against the specification and the locked limits. Each finding was shown with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - ss_cold, VTH 15 mV: 4 mV pulses reach 11.8 mV at the comparator, because the gain to the squarer spreads 23.7 to 29.5 dB at 4 GHz and the square law doubles it, so the peak amplitude that clears the threshold is 5.5 mV.
     - Serious
     - Balun tail raised to 1.25 mA and fed, with the baseband tails, from the PTAT loop; DET raised to 0.63 V; VTH 18 mV. The estimate is 3.46 mV at the worst corner (ss_hot) on the extracted core. The 3 dB spread budget is still missed (-7.5 and +6.8 dB at the clock edge on the extracted core), see the failures.
     - Rows sensitivity_estimate at every corner (signoff run); make crossings at the four crossings
   * - R16
     - tt: the trip point of 16 samples spreads -5.1 to +6.0 mV, so a part at -3 sigma of offset sees false alarms near 1e-2 at any input.
     - Serious
     - VTH raised to 18 mV, where every sample clears its zeros by at least 4.2 sigma at tt and 3.6 sigma at ss_hot. The offset budget (sigma at most a third of the noise) is still missed, see the failures.
     - ``make sweeps``, row sensitivity_estimate_mismatch at tt, ss_hot, ff_hot_low and ss_cold, 16 samples each, outside CI, listed open
   * - R17
     - tt and ss_cold: with the PTAT start-up removed, startup still prints 1.10 us while the squarer's loop is dead.
     - Serious
     - startup prints a figure only when both loops settle in both cases and each ends above half its typical value (95 mV on the constant-gm resistor, 37 mV on the PTAT resistor).
     - Row startup and the planted fault ptat_start_up_removed
   * - R18
     - ff_hot_low: the first baseband pair has 21 mV of Vds - Vdsat and the 5 mV pattern loses its ones; at ss_hot_lowres the second tail is in triode.
     - Serious
     - DET raised, baseband tails on the PTAT loop, first-stage loads 4.8 kOhm. The least Vds - Vdsat in the baseband is 56 mV at ff_hot_low, after the squarer pairs shrank for the drawn core.
     - Rows decode_10mv and sensitivity_estimate at ff_hot_low; detector_noise (bb_headroom_mv) and decode at ss_hot_lowres in make crossings
   * - R19
     - ss_hot: the filtered peak comes 210 ps after the tt-placed edge reads it, so a peak-based estimate reads optimistic.
     - Moderate
     - The estimate reads INP-INN at the rising CLK edge placed as in decode.
     - Bench sensitivity_estimate
   * - R20
     - ss_cold: the comparator alone gives DOUT 1.17 to 1.20 ns after the edge at 0.07 mV of overdrive.
     - Moderate
     - A comparator bench with the baseband as source; a row holds the 1 mV delay to 1 ns, and the port table states 1.15 ns at 0.1 mV.
     - Row comparator_delay at every corner
   * - R21
     - The drawn core used poly resistor widths of 1 and 2 um, which the kit does not draw.
     - Moderate
     - Every poly resistor uses 0.35, 0.69 or 1.41 um, with its length set for the same value.
     - LVS of lna_core and squarer (signoff run of their configurations)
   * - R22
     - No bench showed the baseband's stability with its positive-feedback neutralisation.
     - Moderate
     - bb_stability steps the baseband from the squarer's own output, loaded by the comparator.
     - Rows bb_stability (every corner) and bb_stability_mismatch (16 samples)
   * - R23
     - A bench with no row never runs in CI, so baseband ringing and comparator delay would go unjudged.
     - Serious
     - Locked rows bb_stability and bb_stability_mismatch, and the project row comparator_delay.
     - signoff run signoff/tsumi.toml
   * - R24
     - ss_hot: 1.5 dB low LNA, 1.5 dB of 1/UT and 0.9 dB of clock phase spend 5.4 dB where 3 dB was budgeted.
     - Serious
     - The signal at the comparator at the clock edge is the budget that governs. It is still missed, and the estimate at every corner decides.
     - Rows sensitivity_estimate at every corner
   * - R25
     - The crossings that failed were defined nowhere, so the headroom work could not be run.
     - Serious
     - bench/crossings.toml defines ff_passives_high, ss_passives_low, ss_hot_lowres and ss_cold_high, and make crossings runs them.
     - make crossings (doc/crossings.rst)
   * - R26
     - A model fault judged on model_match cannot be caught, because the model is fitted again from the faulted circuit.
     - Moderate
     - The model fault will be judged on the sensitivity row.
     - Fault lna_bias_mirror_half (the LNA bias mirror with half its fingers) on row sensitivity_ss_hot, the model's sensitivity at ss_hot
   * - R27
     - Benches share no results, so the model cannot read the estimate, and the CPU table had grown.
     - Moderate
     - A goal will bound the model against the estimate; the CPU time of each configuration is in the README.
     - Goal model_to_estimate; CPU time of each configuration in the README
   * - R28
     - An analog configuration listing only its own drawn cell would load it with the other block bare.
     - Moderate
     - signoff/lna_core.toml and signoff/squarer.toml list both drawn cells with their layouts.
     - signoff run of both configurations


Review of the second revision
-----------------------------

The bias and threshold changes were given, with the specification alone, to a reviewer who had no part in them, who worked them by hand. Each finding below was shown with its numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - tt, VTH 15 mV: the sample with +6.27 mV of offset clears its zeros by 2.75 sigma, so its BER floor is 1.5e-3 at any input; two of 16 samples at ss_hot give no estimate.
     - Serious
     - VTH 18 mV, and the 16 samples also run at ss_hot and ff_hot_low. No VTH fits a part at 3 sigma of offset, see the failures.
     - ``make sweeps``, row sensitivity_estimate_mismatch, outside CI, listed open
   * - R30
     - Single pulses leave out the droop of the 50 ns input coupling under a stream, which lowers the ones by 10 to 31% of their peak.
     - Moderate
     - Not fixed in the estimate. The model carries the coupling and runs the bit stream, and a goal will bound it against the estimate within 1 dB.
     - Fault lna_bias_mirror_half (the LNA bias mirror with half its fingers) on row sensitivity_ss_hot, the model's sensitivity at ss_hot
   * - R31
     - The baseband gain spreads 8.6 to 24.4 over the corners, and at 85 C and 1.62 V the second pair is near triode.
     - Moderate
     - detector_noise prints the least Vds - Vdsat of the baseband, 56 mV at ff_hot_low, which misses the 100 mV asked for. The gain spread stays inside the open spread budget.
     - detector_noise at the five corners (make corners) and the crossings
   * - R32
     - A sample estimate of 1.86 mV sits below the 2.02 mV floor that tt's noise allows for the typical gain.
     - Moderate
     - No change. Each sample carries its own gain, noise and offset, which the bench prints, and the solver has a known-answer test with the threshold halfway up a 6.18 sigma swing.
     - tests/test_sensitivity.py
   * - R33
     - A start-up branch that stays on would still read as settled.
     - Moderate
     - Both start-up nodes end below 3 mV at the five corners in both cases (a copy of the startup bench with those nodes saved). No gate was added, because the planted faults remove those nodes.
     - That trial run; row startup
   * - R34
     - A comparator that never decides would let the threshold search end at its bound and read as a 3.1 mV estimate.
     - Minor
     - The post script fails when the trip point lies at the end of the search or a slot is decided on the wrong side of the trip level. The one level is read at the clock edge, not found by a search with the pulse present, which reads a few percent high at the fast corners.
     - tests/test_sensitivity.py; bench sensitivity_estimate
   * - R35
     - A dead baseband gives 0% overshoot.
     - Minor
     - bb_stability prints no figure unless the output step exceeds 5 mV (61 mV at tt).
     - Row bb_stability
   * - R36
     - A 0.1 mV overdrive set through VTH needs about 350 ns to settle on INN, and a latch that holds its state shows no edge.
     - Minor
     - comparator_delay presets each latch to the opposite decision by .ic and finds each chain's own trip point, so no settling run is needed, and a missing edge gives no figure.
     - Row comparator_delay
   * - R37
     - The static sum left little for the comparator's switching power.
     - Minor
     - No fault: decode sums VDD and VDDD, 7.27 mW at tt.
     - Row power

Review of the drawn receiver
----------------------------

The receiver with its core drawn was measured against its margins by simulation at the sign-off corners and over mismatch samples, each finding with its failing case. R38 to R42 are closed or listed below. R43 to R47 (layout repairs: M1's gate and source fed through narrow straps and single cuts, single cuts carrying up to twice the kit's current, every net routed through one channel function, dummies on islands of their own, no substrate ring around M1 or the squarer and no shield under the input capacitor) are open, for the burst-mode redraw of both cells, and so are the later findings on burst mode (R49 and R50). R51 and R52, on synchronisation, are closed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - One 4 mV pulse at ff_hot_low reads 31.6 mV above its zero level at the clock edge, but the comparator decides on 26.8 mV. The estimate read at the edge flatters the fast corners, and a sample whose slot 2.2 mV above its trip level at the edge was decided a zero gave no figure.
     - Serious
     - The estimate finds the threshold at which the comparator decides a one with each pulse present, against the same search on an empty slot, and a sample whose edge read and decision disagree gives a figure. The model's comparator decides on its input an aperture delay after the edge, fitted at each corner to such a search with a 4 mV pulse. The worst sample at ff_hot_low is 4.13 mV as decided (``signoff run signoff/tsumi.toml``), and that row is listed open (see the design failures, Sensitivity as decided at the weak corners).
     - tests/test_sensitivity.py and tests/test_model.py; rows sensitivity_estimate, sensitivity and model_match; ``make sweeps`` (sensitivity_estimate_mismatch), outside CI
   * - R39
     - Ripple on the VDD pin behind its 1 nH wire reached INP-INN at 13.1 V/V at 10 MHz and 20.8 V/V at its peak near 476 MHz at tt (supply_rejection on the extracted receiver before the change), because the signal pair's gates follow SQP and SQN while the replica's sat on a VSS-referred filter.
     - Serious
     - The replica's gate network copies the signal pair's, coupled from VDD through 310 Ohm that delays it as the balun's load delays SQP, and is trimmed to the balun's common mode (0.91 of VDD). Half the decoupling sits behind 4 Ohm, which damps the bond wire's resonance. A patch that returns the replica's network to VSS fails the row (fault replica_gates_on_vss). The figures are in the datasheet, Supply rejection; the design target of 0.3 V/V is not reached near 2 to 4 MHz (see the design failures, Supply ripple at the detector).
     - Rows supply_rejection, supply_rejection_mismatch and decode_ripple; fault replica_gates_on_vss
   * - R40
     - The estimate over samples ran at ss_hot and ff_hot_low, while the noise at the comparator is highest at ss_cold (3.5 mV rms) and at the crossing ss_cold_high.
     - Moderate
     - ss_cold joins the corners of the extremes row, and ``make crossings`` runs the estimate at ss_cold_high over 16 samples. The samples give 2.69 to 3.60 mV at ss_cold (``signoff run signoff/tsumi.toml``) and 1.87 to 2.42 mV at ss_cold_high (``make crossings``).
     - ``make sweeps``, outside CI, listed open; ``make crossings``, recorded in the crossings of the datasheet
   * - R41
     - Receive power passed on the nominal draw only: 7.73 mW nominal, 7.44 to 8.14 mW over the 16 decode samples at tt.
     - Moderate
     - A row on the 16 samples. IBLNA at 70 uA and the squarer's bias resistor in place of more squarer current give 7.40 mW nominal and 7.16 to 7.76 mW over the samples (``signoff run signoff/tsumi.toml``).
     - Row power_mismatch
   * - R42
     - INP-INN came within 1 mV of its settled value 3.99 us after a 1 us supply ramp at tt (readiness on the extracted receiver before the change).
     - Serious
     - A power-up window from the bias block closes switches across the balun's tail filter and the squarer's filter and gate resistors until about 1 us after the ramp at tt, later where the poly is high, and the replica's gate network, copied from the signal pair's, makes the filter's charge common to both pairs. The figures are in the datasheet, Power-up; the attempts are in the design failures, Readiness after power-up.
     - Row readiness (tt in CI, the other corners in ``make sweeps``); ``make sweeps``, row readiness_decode, outside CI

Review of the plan for margins, burst mode and synchronisation
--------------------------------------------------------------

The plan's own review of its revision after the drawn receiver (the plan's design review, Review of the plan for margins, burst mode and synchronisation) was worked by hand by one reviewer with no part in the plan. Of its findings, R48 concerns the supply rejection, and R51 and R52 the pulse synchronisation, both built. R49 and R50 concern burst mode and are open, for the work that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R48
     - A capacitive common-mode tap on SQP and SQN loads each side in full for the differential signal, and would cost 8 to 15 dB at the squarer's input.
     - Serious
     - No capacitance is added on SQP or SQN: the replica's gates take the supply through their own network from VDD. The gain row holds on the extraction at every corner (lna_core, ``signoff run signoff/lna_core.toml``) and the 5 mV decode counts no errors at tt (``signoff run signoff/tsumi.toml``).
     - Rows gain, decode_5mv and decode_10mv
   * - R51
     - A code's delay spans 1.7 times over the corners (clkphase_sweep, 10.3 to 17.8 ns of range), so no table from code to capture edge holds at every corner.
     - Serious
     - rx_sync registers DOUT on the falling edge of CLKS, which lies half a period inside DOUT's valid window at every corner, into a four-entry buffer whose write pointer advances on the rising edge of CLKS. At LOCK the CLK domain takes the write pointer through two flip-flops and reads each entry 1.5 to 2.5 periods after its write, so RXD carries each bit three CLK cycles after the cycle of its CLKS edge. The testbench's cases at 0.16, 0.25 and 0.35 ns a code and the sync rows decode without error (``sh bench/rx_sync_tb.sh``; sync at the five corners, ``signoff sim signoff/tsumi.toml sync sync_long clkphase_sweep clkphase_steps`` at the five corners).
     - Rows rx_sync_testbench, sync_decode (tt), sync_decode_tt, sync_decode_5mv and sync_drift; ``make sweeps``, row sync_decode_corners, outside CI
   * - R52
     - Taps longer than CLK's low time can be high while CLK is low, so a code changed while CLK is low can send a runt to the comparator.
     - Serious
     - The code changes only right after a falling edge of CLKS, and by at most two codes up or four down a cycle (rx_sync's sweep runs on that edge). The line is a tapped coarse line, which holds no code, followed by a fine section under 2.5 ns long, which is empty of rising edges at that moment. After each falling edge the output is held low for about eight codes of the line, long enough for the logic's clock to output, the select tree and a remnant of the old coarse tap, so no slot is discarded. clkphase_steps moves the code as rx_sync does, with 1.4 ns of clock to output, over every code, and counts no runt and no added or lost edge at any of the five corners (the same ``signoff sim`` run).
     - Rows clkphase_runts and clkphase_edges

Review of the supply rejection and power-up window
--------------------------------------------------

The change that built R39 and R42 adds the power-up window to the block diagram: the bias block drives SETTLE to the LNA core and SETTLEB to the squarer. Before it was built, one reviewer with no part in it read the specification, the plan and the change, worked the cases by hand with small ngspice runs of its own on the kit's devices, and reported the findings below against the change as first written (an RC window from the supply's start, 1 um switches, REF's capacitor larger than DET's for the lag, and a 3 Ohm feed for the analog supply). Each is covered by the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The window is timed from the supply's start, blind to the references: on a 3 us or 10 us ramp it would end before VDD is up, and a dip that stops the references would not re-arm it.
     - Serious
     - The window's node is held at VSS while the start-up node of either bias loop is high. Ramps of 3 and 10 us give 0.67 to 2.08 us and 0.38 to 2.10 us over the five corners (readiness probe decks with those ramps, ``signoff sim``), against 0.92 to 1.71 us for 1 us. A 5 us ramp is not covered: at ss_cold the start-up nodes cannot hold the node near 1.2 V of supply, so the window closes before the loops run and readiness takes 3.45 us (probe deck). A dip that leaves both loops running does not re-arm the window.
     - Row readiness (tt in CI, the other corners in ``make sweeps``); the ramp checks are recorded here and not run in CI
   * - C2
     - With REF's capacitor larger than DET's, a step common to both, such as burst mode's wake, would become signal at the comparator.
     - Serious
     - DET and REF have equal capacitors, and the lag sits in the replica's supply path (310 Ohm). The noise at INP-INN on the extraction is 3.36 mV rms at tt and 2.19 mV at ff_hot_low, against 3.40 and 2.19 mV before the change (detector_noise, the ``signoff sim`` line of ``make datasheet``); the resistor's own noise is lost in the change's other moves.
     - Rows supply_rejection, supply_rejection_mismatch and the sensitivity rows
   * - C3
     - A 3 Ohm feed for the whole analog supply makes each wake in burst mode a 12 to 14 mV supply step, which the 2 to 4 MHz rejection peak passes.
     - Moderate
     - Half the decoupling sits behind 4 Ohm in place of the feed, so no supply current passes a resistor. The peak moved from 0.49 to 0.65 V/V to 0.49 to 0.66 V/V over the five corners (supply_rejection, each form), and the sensitivity estimate at ff_hot_low improved from 3.71 to 3.66 mV with the headroom that the feed took.
     - Rows supply_rejection and sensitivity_estimate
   * - C4
     - The low-Vt switch across the tail filter has 67 to 350 kOhm at ss_cold with its source at 0.85 to 0.90 V, no faster than the resistor.
     - Moderate
     - The switch is 4 um wide, with a 2 um dummy. Readiness at ss_cold is 1.71 us.
     - Row readiness (tt in CI, the other corners in ``make sweeps``)
   * - C5
     - The window ignores EN, so a part powered up asleep would recharge its filters at the first wake.
     - Moderate
     - Open for burst mode, which must hold full reference current and its hold switches closed until the window ends.
     - Open, for the burst-mode rows
   * - C6
     - The trim's arithmetic gave 0.935, not 0.91, and each 10 fF on the replica's gate moves the figure by about 0.1 V/V.
     - Moderate
     - The trim, 0.19 pF, was set on the extraction with the gates' own load, and the 16 samples were run at ss_cold as well as at tt: 0.57 to 0.77 V/V at ss_cold (``signoff sim signoff/tsumi.toml supply_rejection --corner ss_cold --samples 16``) and 0.44 to 0.54 V/V at tt (``signoff run signoff/tsumi.toml``).
     - Row supply_rejection_mismatch
   * - C7
     - The tail switch leaves charge on the tail filter with no counterpart on the replica's side.
     - Minor
     - A dummy half the switch's width on the opposite edge, and sharp window edges. The readiness bench runs at least 3 us past the window's end.
     - Row readiness (tt in CI, the other corners in ``make sweeps``)
