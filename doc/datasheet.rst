tsumi datasheet
===============

tsumi receives randomly alternated on-off keyed Gaussian pulses at 4 GHz, 1.33 GHz wide, at 100 Mpps from a 50 Ohm antenna and delivers one bit per cycle of a 100 MHz clock. It is built on SKY130 for a 1.8 V supply. The LNA core and the squarer are drawn, and every transistor figure in this document simulates their extracted layout (capacitance only) with the baseband, comparator and bias as transistor-level schematics with junction areas and estimated wire loads. The specification's sensitivity comes from the receiver's real-number model, fitted at each corner to block runs of the same netlists.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD and VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - VTH, set once at tt and held
     -
     - 18
     -
     - mV
   * - CLK frequency
     -
     - 100
     -
     - MHz
   * - Rising CLKS edge after the pulse centre at RFIN, code held at 0, tt
     -
     - 1.1
     -
     - ns

The benches of the specification hold the clock phase line at code 0 and place CLK so that the comparator's clock CLKS rises 6.1 ns into the slot at tt, 1.1 ns after CLK, which is the line's delay there. That phase was set once, at tt, from the simulated peak of the filtered pulse at the comparator input. The pulse_peak bench gives that peak with the clock held low, 1.23 ns after the pulse centre at tt. The comparator's tail turns on about 50 ps after the CLKS edge, so the sample falls about 1.15 ns after the pulse centre. At the other corners CLKS moves with the line's delay (see Pulse synchronisation), where before it stayed put. VTH was set at tt from the noise at the comparator input and the spread of the comparator's trip point over 16 mismatch samples, so that the trip level of a part at 3 sigma of offset lies 3.5 sigma of noise above its zeros, which needs about 18.8 mV at ss_cold. The comparator integrates after its edge, so it decides on 87% of the level at the edge at ff_hot_low and 109% at ss_hot (sensitivity_estimate, decided_to_edge_4mv); edges 0.2 and 0.4 ns earlier or later each lose signal at ff_hot_low or at ss_hot (see the design failures, Sensitivity as decided at the weak corners), so the clock phase stays 6.1 ns into the slot at tt. The trip level of every sample lies at least 3.4 sigma of noise above its zero level at every sign-off corner (``signoff run signoff/tsumi.toml``, sensitivity_estimate, zero_margin_sigma, least at ss_hot).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8
     - 27
     - typical
   * - ss_hot
     - slow
     - 1.62
     - 85
     - high
   * - ss_cold
     - slow
     - 1.62
     - -20
     - high
   * - ff_cold
     - fast
     - 1.98
     - -20
     - low
   * - ff_hot_low
     - fast
     - 1.62
     - 85
     - low

Mismatch samples are drawn with fixed seeds, 16 of them, at tt and, for the sensitivity estimate, also at ss_hot, ff_hot_low and ss_cold.

Summary
-------

Every row of the three sign-off configurations, with the least, the typical and the greatest figure over the points that the row covers. Typical is the figure at tt, or the median where a row covers mismatch samples alone. A transistor row simulates the extracted LNA core and squarer (Magic's extraction, capacitance only, fingers folded) with the baseband, comparator and bias as schematics; a model row comes from the real-number model fitted to block runs of the same netlists. The limits are the specification's, and the rows that the specification does not name (decode_long_ones, the sensitivity estimates and comparator_delay) are the project's. The sensitivity rows are estimates, because ngspice's devices are silent in a transient and the noise comes from ``.noise`` (see Sensitivity estimate and Model).

.. include:: summary.rst

The summary above and the result tables below come from the sign-off run of the revision before pulse synchronisation, because the one whole sign-off run of this revision failed on five sync runs (see Pulse synchronisation and the README, Sign-off state). In that run one row of the project, the sensitivity estimate over 16 samples at the weak corners, was missed at ff_hot_low (4.12 mV, 3 of 16 samples above 4 mV); ``make sweeps`` now runs that estimate outside the sign-off, whose CI time it took past two hours. With the clock phase line two more rows of the project are missed: the receive power of one of the 16 samples at tt (8.04 mW) and five cases of rx_sync's testbench. Two budgets of the plan and one crossing are missed too. Each stands in the project's list of open items with its figure. No sign-off row of the specification stands on them.

CI's sign-off runs every row of the specification at every corner and over its samples. Of the project's rows it leaves to ``make sweeps`` (``bench/sweeps.toml``) readiness and synchronisation at the four corners other than tt, the sensitivity estimate over 16 samples at tt and at the weak corners, and decoding right after power-up, because the whole set took some 19 CPU hours and passed CI's two hours on 8 cores. The list of open items names each with the run that last measured it.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Figure
     - Run
   * - Spread of the signal at the comparator as decided, 4 mV pulse, around tt
     - within 3 dB
     - -7.1 to +6.6 dB
     - sensitivity_estimate, decided_4mv_mv, ``signoff run signoff/tsumi.toml``
   * - Comparator offset sigma against the noise at its input (3.4 mV at tt)
     - at most a third, 1.12 mV
     - 2.8 mV, mean -0.7 mV, 16 samples at tt
     - sensitivity_estimate, offset_mv and sigma_mv, ``signoff run signoff/tsumi.toml``

Results
-------

The tables below are written by ``doc/results.py``, with the commands of ``make datasheet``, from the sign-off run ``signoff run signoff/tsumi.toml`` and from the ``detector_noise``, ``pulse_peak`` and ``block_power`` benches at the five corners (the ``signoff sim`` line of ``make datasheet``). The figures are those that the benches print.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_min_db, gain_4g_db
     - Voltage gain from the matched input port (half the source EMF) to SQP-SQN, the lowest over 3.5 to 4.5 GHz and at 4 GHz
   * - s11_max_db, s11_4g_db
     - Input reflection at RFIN, the highest over 3.5 to 4.5 GHz and at 4 GHz
   * - nf_max_db, nf_4g_db
     - Noise figure to SQP-SQN referred to 290 K, from .noise
   * - mu_min
     - Lowest stability factor of the two-port from RFIN to LOUT, 0.1 to 20 GHz
   * - settle_us
     - Time for the voltage across each loop's reference resistor to stay within 10% of its final value, the latest of both loops after a 1 us supply ramp and after a start from zero current
   * - bit_errors
     - Bits of the pattern read wrong from DOUT, 1 ns before the next rising CLKS edge
   * - eye_mv
     - Smallest margin of INP-INN against zero at the rising CLKS edges, where INP-INN is the pulse less VTH
   * - offset_mv
     - VTH at which the comparator trips with no input, found by bisection after the pattern
   * - dout_delay_ns
     - Latest DOUT transition after a rising CLKS edge
   * - power_mw
     - Mean power from VDD and VDDD over the pattern
   * - peak_ns, window_ps, height_mv
     - Time of the filtered pulse's peak at INP-INN after the pulse centre, its width above 90% of the peak, and its height, for one 5 mV pulse with CLK held low
   * - sigma_uv, noise_to_threshold
     - RMS noise at the comparator input from .noise, 1 MHz to 20 GHz at zero input, and its ratio to VTH
   * - det_sigma_uv, bb_input_uv, bb_gain_20mhz
     - DET-REF noise alone, the baseband's own noise referred to its input, and the baseband gain including the comparator coupling
   * - bb_headroom_mv
     - The least Vds - Vdsat of the baseband's pairs and tails at the operating point
   * - sensitivity_mv
     - Peak input for a BER of 1e-3, solved from the levels at which the comparator decides single pulses, the noise and the part's own trip point (see below)
   * - sigma_mv, comparator_noise_mv
     - Noise at the comparator input from .noise with the comparator's own estimate added, and that estimate alone
   * - zero_margin_sigma
     - The trip level above the zero level, VTH less the trip point, in units of sigma_mv
   * - decided_4mv_mv, decided_to_edge_4mv
     - The signal of a 4 mV pulse as the comparator decides it, and its ratio to INP-INN at the clock edge
   * - overshoot_pct, bw_mhz, rise_ps
     - Step response of the baseband driven from the squarer and loaded by the comparator: overshoot beyond the settled value, -3 dB bandwidth and 10 to 90% rise time
   * - delay_1mv_ns, delay_100uv_ns
     - CLK to DOUT delay at 1 mV and 0.1 mV of overdrive, the worse of a rising and a falling DOUT
   * - sensitivity_mv, detector_error_db (model)
     - The model's peak input for a BER of 1e-3, and the model against the transistors on the filtered peak at INP-INN at 4 and 10 mV, the worse of the two
   * - noise_mv, model_noise_mv (model)
     - The ``.noise`` total at INP-INN with the comparator's own estimate, and the model's rms there over 4,000 empty slots
   * - cmp_aperture, decided_to_edge_4mv (model)
     - The comparator's aperture delay after the edge in seconds, fitted to the threshold search with a 4 mV pulse, and that pulse's decided level against the chain's level at the edge
   * - total_mw, lna_mw, squarer_mw, bbamp_mw, comparator_mw, bias_mw, clkphase_mw, split_error_pct
     - Mean power over the 10 mV pattern of the whole receiver and of each block from its own supply, and the blocks' sum against the total in percent
   * - delay0_ns, range_ns, step_max_ns, step_min_ns, high_min_ns
     - The clock phase line's delay from CLK to CLKS at code 0, that at code 63 less it, the largest and least step between neighbouring codes, and the shortest high time of CLKS, one clock pulse a code
   * - power_max_mw, power_code0_mw
     - The line's power from VDDD at 100 MHz with code 63 and with code 0
   * - runts, extra_edges, low_min_ns, codes_visited
     - With the code moved as rx_sync moves it: pulses of CLKS high or low under 2 ns, gaps between rising edges outside 7 to 13 ns, the shortest low time, and the codes that the run visited
   * - slots_to_lock, locked_code, latency_cycles
     - Slots from the first preamble pulse to LOCK, the code held at LOCK, and the CLK cycles from the cycle of a bit's CLKS edge to RXD
   * - bit_errors, eye_mv (sync)
     - Bits of RXD after LOCK that differ from the pattern, and INP-INN at each CLKS edge after LOCK signed by the bit, least over the bits
   * - failures, cases, worst_lock_slots
     - Failing and all cases of rx_sync's testbench, and the most slots to LOCK over the cases that lock
   * - setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, drc_violations, cells, area_um2, power_mw (logic)
     - rx_sync after the flow: worst slacks with the slow and the fast Liberty each loaded alone, the detailed route's DRC violations, the standard cells but fill and tap, their area, and the flow's power at the fast corner with its default activity

.. include:: results.rst

Sensitivity estimate
--------------------

The specification's sensitivity is judged on the receiver's model (below). The sensitivity_estimate bench stands beside it as an estimate on the transistors. One run sends single pulses of 1, 2, 3, 4, 6 and 8 mV, each after an empty slot, through the whole receiver with the clock running as in decode. The noise at INP-INN comes from .noise with CLK held low, and the comparator's own input noise is estimated as 4kT over the integral of its input pair's gm from the clock edge until its outputs leave reset.

The signal of each pulse is taken as the comparator decides it, not as INP-INN reads at the clock edge. In the same run, a threshold search with no input finds the VTH at which the part's comparator flips (its trip point), and a search with one pulse present finds the VTH at which that pulse is decided a one. The searches start at 4 mV and walk to the neighbouring amplitudes of 1, 2, 3 and 6 mV until the amplitudes searched reach 20% past the swing at which the BER crosses 1e-3 on both sides, taken in the deck as the trip level plus 2.9 times the noise from ``.noise``. The estimate interpolates between the two amplitudes on either side of the crossing alone, so it is the same as with every amplitude searched (2.4935 mV at tt both ways, in the clean-clone ``.ci/run`` of the commit that moved the weak corners' estimate out of CI and in ``signoff sim signoff/tsumi.toml sensitivity_estimate --corner tt`` with the walk). Each trial runs 22 ns with a 10 ps step limit and is decided at the second clock edge, after one empty slot. Each search bisects nine times for the trip point and eight times for a pulse, between half and one and a half times the level read at the edge. The signal s(A) is the second threshold less the trip point, and T - z is VTH less the trip point. The BER is then [Q((T - z)/sigma) + Q((s(A) - T)/sigma)]/2, with s(A) interpolated in A squared, and the estimate is the A at which it equals 1e-3. A search that ends on one of its bounds gives no figure, and so does a slot of the long run whose decision lies on the wrong side of its searched level by more than 2 mV and 10%. A run whose ngspice log shows an error, an aborted run or an operating point that fell back to a transient one gives no figure either. A slot whose level at the edge and decision disagree still gives a figure. The decided signal of a 4 mV pulse is 0.87 times its level at the edge at ff_hot_low, where the filtered pulse is falling while the comparator integrates, 0.97 times at tt and 1.09 times at ss_hot, where it is still rising.

ngspice's devices are silent in a transient, so the estimate rests on .noise and says nothing of noise that the clock folds. Single pulses leave out the droop of the 50 ns input coupling under a stream of ones.
Model
-----

``model/`` holds a real-number SystemVerilog model of ``tsumi_rx`` that Icarus runs, one module for each block, in the pulse's complex envelope about 4 GHz with a step of 100 ps. The ``model`` bench of ``signoff/tsumi.toml`` (``model/bench.py``) fits it at each corner to block runs of the same netlists that the other rows simulate:

.. list-table::
   :header-rows: 1

   * - Block
     - Model
     - Fitted to
   * - LNA and balun
     - Two complex poles in the envelope, stepped with a first-order hold
     - AC from the port to SQP-SQN with the squarer and baseband as its load, 2.2 to 5.8 GHz, weighted by the pulse's spectrum
   * - Squarer
     - Conversion of the mean square input with compression, through a pole whose time constant moves with DET-REF
     - SQP-SQN and DET-REF of single pulses of 2, 4, 6 and 10 mV through the whole receiver, with reltol at 1e-5
   * - Baseband and input coupling
     - Input-referred tanh limit, gain, a pole pair and a real pole, then the coupling's high-pass
     - AC and a DC sweep of the baseband with the comparator as its load, driven from an ideal DET-REF source
   * - Comparator
     - Decision on its input an aperture delay after the rising CLK edge (6.1 ns into the slot, as in decode), interpolated between steps, against VTH less the trip point, with its own noise
     - The trip point by a threshold search with no input; the aperture delay as the time after the edge at which the 4 mV pulse of the chain runs, with CLK held low, reaches the level that a threshold search with that pulse present decides on; 4kT over the integral of its input pair's gm
   * - Noise
     - Seeded Gaussian sequences through four pole-zero sections each
     - .noise of DET-REF, and of the baseband alone referred to DET-REF; the LNA's at 4 GHz, referred to the port, while a pulse is present

VTH is held at 18 mV. Random on-off keyed pulses of random polarity run through the model, and the sensitivity is found by bisection in log amplitude from 1.2 to 9.6 mV in five steps. A step stops at 20 errors, which puts its rate above 1e-3, or after 20,000 bits with fewer errors, which puts it below, so that about 20 errors decide each side of the crossing. The answer is the middle of the last bracket, within 3.3%. Before the search, the model runs 4,000 empty slots with its noise on, and the bench gives no figure unless the rms of INP-INN at the clock edges lies within 1 dB of the ``.noise`` total there. With the noise off, a pulse well above the threshold is decided a one and an empty slot a zero (``tests/test_model.py``). The bench gives no figure when a block run logs an error or an operating point that fell back to a transient one, when a fit does not converge, when the comparator's trip point lies at the end of its search, when the search with a pulse present ends on a bound, or when the chain's pulse never reaches the decided level within 1 ns of the edge.

The model's figures at the five corners are in the model table under Results, from ``signoff run signoff/tsumi.toml``: sensitivity_mv, detector_error_db, the ``.noise`` total at INP-INN with the comparator's estimate (noise_mv), the model's own rms there with no pulses (model_noise_mv), the fitted aperture delay (cmp_aperture: 348 ps at tt, 56 ps at ss_hot, 17 ps at ss_cold, 189 ps at ff_cold and 322 ps at ff_hot_low) and the decided level of the 4 mV pulse against its level at the edge (decided_to_edge_4mv).

.. figure:: ber.png

   Bit error rate of the model against the peak input at the matched port at the five corners, VTH at 18 mV (``make plots``). The amplitudes lie 10% apart. Each point stops at 50 errors or after 20,000 bits, with its own fixed seed, and a corner's curve stops after two points in a row without an error; a triangle is such a point, drawn at 1/20,000 as a bound. The dashed line is 1e-3 and the dotted line the specification's 4 mV.

The model is held to the transistors on the filtered peak at INP-INN for single pulses of 4 and 10 mV with CLK held low (``detector_error_db``, the worse of the two, row model_match), and to the sensitivity estimate by a goal on their ratio (0.89 to 1.12). The noise is an estimate, because it comes from ``.noise`` and the comparator's own noise is estimated from its input pair. The model carries what the estimate leaves out: the droop of the coupling under random data and the LNA's noise beating with the pulse.

Power of each block
-------------------

The block_power bench runs the 31-bit pattern of decode at 10 mV through two copies of the receiver: ``tsumi_rx`` as decode runs it, for its total, and its five blocks wired alike, each from its own ideal supply, so that each block's mean power over the pattern can be read (``make datasheet``, the block_power table under Results). split_error_pct is the sum of the blocks against the whole receiver's total, 0.08 to 0.14% over the five corners; the split copy's supplies are ideal, where the receiver's come through bond wires. At tt the LNA with its balun draws 5.46 mW of the 7.40 mW, the baseband 1.08 mW, the squarer 0.34 mW, the bias 0.33 mW and the clocked comparator with its clock buffer and latch 0.20 mW. The bias block's figure includes the reference currents that its PMOS mirrors source into the diodes of the LNA, the balun and the squarer (sized for 70, 50 and 10 uA), while the baseband's 20 uA reference is sunk by the bias block and so counts in the baseband.

Supply rejection
----------------

The squarer's signal pair takes its gates from SQP and SQN, whose balun loads hang from VDD, so supply ripple reaches DET through the balun's common mode. The replica pair's gates take the supply through a copy of the signal pair's gate network, coupled from VDD through 310 Ohm, which delays it as the balun's load delays SQP, and trimmed by 0.19 pF to VSS to the 0.91 of the ripple that reaches the balun's common mode. Ripple then reaches DET and REF alike, and no capacitance is added on SQP or SQN. Half the 105 pF of decoupling sits behind 4 Ohm, which damps the bond wire's resonance near 490 MHz with the rest and passes no supply current.

The supply_rejection bench drives the VDD pin through the 1 nH wire of decode from an AC source, with CLK held low and no input, and reads |INP-INN| per volt on the pin from 1 MHz to 1 GHz. It does the same for the VDDD pin. The table gives the figures at each corner from ``signoff run signoff/tsumi.toml``; the supply_rejection table under Results has them all.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 MHz (V/V)
     - 10 MHz
     - 100 MHz
     - 1 GHz
     - Peak, 1 MHz to 1 GHz
     - Peak at (MHz)
     - VDDD pin, peak
   * - tt
     - 0.29
     - 0.25
     - 0.124
     - 0.008
     - 0.49
     - 2.6
     - 0.007
   * - ss_hot
     - 0.45
     - 0.27
     - 0.126
     - 0.007
     - 0.63
     - 2.1
     - 0.009
   * - ss_cold
     - 0.44
     - 0.31
     - 0.186
     - 0.010
     - 0.66
     - 2.3
     - 0.004
   * - ff_cold
     - 0.19
     - 0.25
     - 0.098
     - 0.009
     - 0.41
     - 3.2
     - 0.007
   * - ff_hot_low
     - 0.14
     - 0.16
     - 0.056
     - 0.002
     - 0.27
     - 3.0
     - 0.027

The peak lies at 2 to 4 MHz at every corner, where the balun's bias filter moves its common mode and the replica's gates, filtered alike, do not follow it exactly. From 10 MHz to 1 GHz it is at most 0.34 V/V (ss_cold, near 310 MHz, where the bond wire rings with the decoupling), about the design target of 0.3 V/V. Over 16 mismatch samples at tt the peak is 0.44 to 0.54 V/V. At the four crossings of ``make crossings`` it is at most 0.78 V/V, and 0.89 V/V for the worst of 16 samples at ss_cold_high. The 31-bit pattern at 10 mV with 3 mV peak of 13 MHz ripple on the VDD pin decodes without error at tt, with an eye of 32.8 mV against 32.7 mV without ripple (decode_ripple).

.. figure:: supply.png

   |INP-INN| per volt on the VDD pin at the five corners (``make plots``). The dashed line is the row's limit and the dotted one the design target.

Power-up
--------

Three filters set the receiver's bias with 200 kOhm resistors: the squarer's gate bias filter and its two gate networks, and the balun's tail filter in the LNA core. They keep the bias circuits' noise out of the detector, and they take microseconds to charge. The bias block therefore opens a power-up window. A node is charged from VDD through 2.2 MOhm of poly onto 1 pF, held at VSS while the start-up node of either bias loop is high, and while it stays below the first inverter's threshold SETTLE is high and SETTLEB low. They close a low-Vt NMOS across the balun's tail filter and PMOS switches across the squarer's filter and gate resistors, so the filter capacitors charge from their references directly. When the node crosses the threshold, it is snapped to VDD, the window closes within about a nanosecond, and each switch leaves its capacitor at the settled bias. The switch across the tail filter has a dummy of half its width on the opposite edge, and the signal and replica gates each have a switch sized to their capacitance, so that the charge left behind is small and common to both pairs. The window draws no current once it is closed.

The readiness bench ramps both supplies from zero over 1 us through the bond wires, runs CLK from the start with no input, and reads INP-INN at each rising CLK edge. It prints the time from the end of the ramp until the reading stays within 1 mV of its settled value, which is the median of the last 0.5 us of a 6 us run, and gives no figure if the readings still spread by more than 0.25 mV there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ready after the ramp (us)
     - INP-INN from its settled value 2 us after the ramp (mV)
   * - tt
     - 1.22
     - +0.02
   * - ss_hot
     - 1.04
     - -0.06
   * - ss_cold
     - 1.71
     - -0.08
   * - ff_cold
     - 1.04
     - +0.03
   * - ff_hot_low
     - 0.92
     - +0.01

The window closes later where the poly is high, at the slow corners, whose references settle last. Ramps of 3 and 10 us, run on probe copies of the bench outside CI, gave 0.67 to 2.08 us and 0.38 to 2.10 us over the five corners, and the crossings gave at most 1.90 us (ss_cold_high). A 5 us ramp fails (a probe copy of the bench with an 11 us run, outside CI): at ss_cold INP-INN stays more than 1 mV from its settled value until 3.45 us after the ramp, at tt about 2.3 us, and at ss_cold it lies above zero from about 1 to 2.5 us after the ramp, so DOUT gives ones with no input. On that ramp the window's node crosses the first inverter's threshold with VDD near 1.2 V, before either bias loop carries its current, because the weak pull-ups cannot lift the start-up nodes above the hold NMOS's threshold at that supply, and the 200 kOhm filters then charge without their bypass. The 31-bit pattern at 10 mV whose first pulse arrives 2 us after a 1 us ramp decodes without error at tt (readiness_decode, eye 32.8 mV).

Pulse synchronisation
---------------------

The host's CLK has any phase against the pulses. ``clkphase`` delays it by the code PH[5:0] to CLKS, the comparator's clock, and ``rx_sync`` finds the code on a preamble of ones, holds it and hands the decided bits to the host on CLK.

The line is a tapped coarse line followed by a fine section. The coarse line has eight taps eight codes apart. The first is the input buffer, and each next one follows a step of two inverting RC cells, so that both clock edges pass one rising and one falling ramp and the duty cycle holds. Each cell drives a high-resistance poly resistor, which is linear, into a pair of gate capacitors. The gate oxide's capacitance falls at the slow corner while the poly's resistance rises, so the delay spans about 1.7 times over the corners, where a small MIM capacitor's would span 2.4 (see the design failures, Clock phase line). Each tap is buffered, and an eight-to-one pass-gate tree takes one. The fine section then adds four, two and one codes, each a gated leg of two RC cells or a gated buffer, and restores the edge after each stage. The upper half of the coarse line runs only from code 24 on, and the fine leg not chosen is gated off.

The code changes only right after a falling edge of CLKS, by at most two codes up or four down a cycle. The coarse line holds no code, and the fine section is under 2.5 ns long, so at that moment it holds no rising edge, and the two coarse taps concerned are both low. The output is held low for about twelve codes of the line after each falling edge while the new code settles, and no slot is discarded. The clkphase_steps bench moves the code as rx_sync does, with the logic's clock to output of 1.4 ns at the slow corner, up by two codes to the top and down by four, over the even and then the odd codes, and counts runts and added or lost edges of CLKS.

.. list-table:: clkphase_sweep and clkphase_steps, ``signoff sim signoff/tsumi.toml sync sync_long clkphase_sweep clkphase_steps`` at the five corners
   :header-rows: 1

   * - Corner
     - Delay at code 0 (ns)
     - Range, codes 0 to 63 (ns)
     - Largest step (ns)
     - Least step (ns)
     - Power at code 63 (mW)
     - Runts and added or lost edges
     - Shortest high and low of CLKS (ns)
   * - tt
     - 1.06
     - 13.00
     - 0.218
     - 0.201
     - 0.163
     - 0 and 0
     - 4.87 and 3.97
   * - ss_hot
     - 1.68
     - 16.89
     - 0.277
     - 0.216
     - 0.122
     - 0 and 0
     - 3.66 and 3.86
   * - ss_cold
     - 1.82
     - 17.79
     - 0.306
     - 0.183
     - 0.110
     - 0 and 0
     - 3.31 and 4.17
   * - ff_cold
     - 0.71
     - 10.33
     - 0.239
     - 0.150
     - 0.243
     - 0 and 0
     - 4.97 and 4.29
   * - ff_hot_low
     - 1.03
     - 11.33
     - 0.191
     - 0.155
     - 0.155
     - 0 and 0
     - 4.86 and 4.18

The benches of the specification hold PH at 0 and place CLK 1.1 ns before the CLKS edge that they want, about the line's delay at code 0 at tt, so CLKS rises 6.1 ns into the slot at tt as CLK did before. At the other corners CLKS then moves with the line's delay at code 0: +0.62 ns at ss_hot, +0.75 ns at ss_cold, -0.35 ns at ff_cold, -0.03 ns at ff_hot_low. The filtered pulse's peak moves by +0.24 ns at ss_hot, +0.14 ns at ss_cold, -0.19 ns at ff_cold and -0.11 ns at ff_hot_low (pulse_peak). The line draws 0.10 mW at code 0 at tt (clkphase_sweep, power_code0_mw), and the receive power at tt is 7.50 mW against 7.40 mW before the line (decode). Over the 16 mismatch samples at tt it spans 7.05 to 8.04 mW, so one sample exceeds the 8 mW of the project's row power_mismatch, which stands in the project's open items.

rx_sync runs its search on the falling edge of CLKS, where each decision is taken 5 ns after the comparator made it and belongs to the code held since the falling edge before. After reset it lets three slots fill the line, then decides one code each slot, 0, 2, 4 and on to 62. It tracks runs of codes decided a one, bridging one code decided a zero, and stops at the first run of at least two codes that closes and does not start at code 0. A run that starts at code 0 may be cut by the end of the range, so the search goes on to the next run and keeps the wider, or the later on a tie. If no code is decided a one by code 62, the search starts again and LOCK stays low. The code then moves to the centre of the kept run, by the line's step limits, two slots pass, and LOCK rises. Each decision is written on the falling edge of CLKS into a four-entry buffer whose write pointer advances on the rising edge of CLKS. At LOCK the CLK side takes the write pointer through two flip-flops and from then reads each entry 1.5 to 2.5 periods after it was written, so RXD carries the bit of the pulse whose CLKS edge falls in CLK cycle n after rising CLK edge n + 3, at every corner. The search needs at most 53 slots from the first preamble pulse in the testbench (below), and 55 in the sync bench at 0.7 ns at tt, where a run that starts at code 0 at 0.16 ns a code sends it to the top of the range and back. The preamble must already run when the search decides its first code, as in the sync bench, where it begins 2 slots after RSTN's release. A preamble that begins later, while the search is inside the window of good codes, cuts the run at its lower edge, the cut run is taken as complete, and LOCK can rise on a code that decides wrong, with RXD wrong after it; the testbench's late_preamble case fails on it (below).

.. list-table:: rx_sync ports
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - CLK
     - input
     - CLK
     - Host clock, 100 MHz
   * - RSTN
     - input
     - none
     - Asynchronous reset, active low; released into each domain through two flip-flops
   * - DOUT
     - input
     - CLKS
     - The comparator's decision, taken on the falling edge of CLKS
   * - CLKS
     - input
     - CLKS
     - The comparator's clock from clkphase
   * - PH[5:0]
     - output
     - CLKS
     - Code of the line, changed on the falling edge of CLKS
   * - LOCK
     - output
     - CLK
     - High once the code is held; RXD is valid after it if the preamble began in time (above)
   * - RXD
     - output
     - CLK
     - Decided bits, three cycles after the cycle of their CLKS edge

The self-checking testbench (``sh bench/rx_sync_tb.sh``, row rx_sync_testbench) drives the RTL with a behavioural receiver: a tapped line of 0.16 to 0.35 ns a code with the output blanking of clkphase, and a comparator that decides a one when CLKS rises within a window around the pulse, with noise and forced misses. Of its 28 cases, 23 pass: the window at each end of the range, narrow and wide windows, slow and fast lines at the four offsets, a missed pulse inside the window, a preamble that ends early, a reset during the search and rate offsets of 100 and 200 ppm. Five fail and stand in the project's open items: three noise cases count the data bits that the comparator's 1% of flips decided wrong as errors of RXD, which matched every decision; a 0.8 ns window at 0.35 ns a code is narrower than the search's two-code step can centre within a quarter of it; and a preamble that begins while the search is inside the window cuts the run at its lower edge (late_preamble).

The OpenROAD flow on sky130hd (``make logic``, bench logic) builds rx_sync in a 120 by 120 um die: worst setup slack 0.078 ns and hold slack 0.527 ns with the slow Liberty (ss, 100 C, 1.60 V) loaded alone, 0.832 ns and 0.125 ns with the fast one (ff, -40 C, 1.95 V), 0 DRC violations, 645 standard cells besides fill and tap in 5829 um2, and 3.46 mW in the flow's power report at the fast corner. The flow's power uses its default switching activity on every net and no simulation data, so it reads far above what the block draws at its real activity.

The sync bench runs the receiver with the extracted core beside rx_sync from its RTL in Icarus, through ngspice's d_cosim with 1.4 ns of clock to output on the logic's outputs, and a smooth clock with edges of about 100 ps. Reset is released after two slots, and a preamble of 64 ones begins at slot 4, followed by the 31-bit PRBS5. The bench prints the slots from the first preamble pulse to LOCK, the bit errors of RXD after LOCK at the latency that fits, and INP-INN at each CLKS edge after LOCK, signed by the bit (eye_mv). sync_long sends a 100-bit burst instead, the pulses 100 ppm slower than CLK.

.. list-table:: sync and sync_long, the same ``signoff sim`` run
   :header-rows: 1

   * - Corner, pulses after CLK, amplitude
     - Slots to LOCK
     - Code held
     - Bit errors after LOCK
     - Bits after LOCK
     - Eye (mV)
   * - ff_cold, 0.7 ns, 10 mV
     - 22
     - 8
     - 0
     - 76
     - 39.4
   * - ff_cold, 2.8 ns, 10 mV
     - 28
     - 21
     - 0
     - 70
     - 39.4
   * - ff_cold, 3.2 ns, 10 mV
     - 29
     - 23
     - 0
     - 69
     - 39.0
   * - ff_cold, 8.4 ns, 10 mV
     - 43
     - 54
     - 0
     - 54
     - 38.6
   * - ff_cold, 5.9 ns, 5 mV
     - 35
     - 38
     - 0
     - 62
     - 25.5
   * - ff_hot_low, 2.8 ns, 10 mV
     - 24
     - 16
     - 0
     - 74
     - 23.8
   * - ff_hot_low, 3.2 ns, 10 mV
     - 27
     - 19
     - 0
     - 71
     - 24.2
   * - ff_hot_low, 8.4 ns, 10 mV
     - 40
     - 48
     - 0
     - 57
     - 24.1
   * - ff_hot_low, 5.9 ns, 5 mV
     - 32
     - 33
     - 0
     - 65
     - 19.7
   * - ss_cold, 0.7 ns, 10 mV
     - 34
     - 37
     - 0
     - 64
     - 32.7
   * - ss_cold, 2.8 ns, 10 mV
     - 20
     - 8
     - 0
     - 78
     - 32.6
   * - ss_cold, 3.2 ns, 10 mV
     - 20
     - 9
     - 0
     - 78
     - 32.6
   * - ss_cold, 8.4 ns, 10 mV
     - 30
     - 29
     - 0
     - 68
     - 32.7
   * - ss_hot, 0.7 ns, 10 mV
     - 35
     - 40
     - 0
     - 63
     - 31.7
   * - ss_hot, 2.8 ns, 10 mV
     - 21
     - 10
     - 0
     - 77
     - 31.7
   * - ss_hot, 3.2 ns, 10 mV
     - 22
     - 12
     - 0
     - 76
     - 31.9
   * - ss_hot, 5.9 ns, 10 mV
     - 27
     - 22
     - 0
     - 70
     - 31.8
   * - ss_hot, 8.4 ns, 10 mV
     - 31
     - 31
     - 0
     - 67
     - 31.6
   * - ss_hot, 5.9 ns, 5 mV
     - 26
     - 21
     - 0
     - 71
     - 21.8
   * - tt, 0.7 ns, 10 mV
     - 55
     - 5
     - 0
     - 43
     - 34.9
   * - tt, 2.8 ns, 10 mV
     - 25
     - 15
     - 0
     - 73
     - 34.8
   * - tt, 3.2 ns, 10 mV
     - 26
     - 17
     - 0
     - 72
     - 34.8
   * - tt, 8.4 ns, 10 mV
     - 37
     - 42
     - 0
     - 60
     - 34.7
   * - tt, 5.9 ns, 5 mV
     - 31
     - 30
     - 0
     - 66
     - 23.3

The rows run each point once: four offsets at tt, 5 mV at 5.9 ns, and the 100 ppm burst at 3.2 ns, at tt, in CI, and two offsets (0.7 and 5.9 ns) at each of the other four corners in ``make sweeps``. The table holds the points that the ``signoff sim`` run had finished when this revision was written; the others (5.9 ns at 10 mV at tt, ss_cold, ff_cold and ff_hot_low, 0.7 ns at ff_hot_low, and the 100 ppm burst) were still running. The run also took 3.2 and 8.4 ns at the other corners, 5 mV at the other corners and 2.8 ns, which no row asks for now. Where CLKS rises in the cycle after the pulse's own (8.4 ns at ss_cold and ss_hot), RXD comes four cycles after the pulse's cycle and three after that of its CLKS edge, and no whole sign-off run of this revision has been made (see the README, Sign-off state). sync_eye holds the lock's margin at the comparator at 0.7 ns, where the window of good codes starts at code 0 at tt, so that the search has to go on past a run that starts at code 0. A lock on the first code of its run still decodes there, but INP-INN at its edges falls to about zero (the planted fault rx_sync_first_code, -2.5 mV, from a probe run of the patched RTL).

Offsets and mismatch
--------------------

The comparator's trip point over 16 samples at tt spreads from -5.6 to +5.3 mV (sensitivity_estimate, offset_mv), a sigma of 2.8 mV about a mean of -0.7 mV, against 3.4 mV of noise at its input. Every sample decodes the 10 mV pattern without error and draws 7.06 to 7.83 mW (decode, power_mw), and the sensitivity estimate over the same seeds lies between 2.30 and 2.78 mV (``signoff run signoff/tsumi.toml``, as are the figures below). At ss_hot it lies between 3.29 and 3.96 mV, at ss_cold between 2.77 and 3.59 mV and at ff_hot_low between 3.26 and 4.12 mV, where 3 of the 16 samples need more than 4 mV. The sign-off no longer runs the estimate over samples at any corner; ``make sweeps`` does, and its last figures stand in the list of open items. At ff_hot_low the trip point spreads with a sigma of 4.3 mV against 2.2 mV of noise, so the offset sets the worst parts there. The offset's sigma stays above the third of the noise that the plan asked for. The largest sources are the StrongARM's cross-coupled PMOS, its input pair and the baseband's first stage, through the way the baseband answers the comparator's kick (see the design failures, Comparator offset sources). The seeds are those of earlier revisions, but the power-up window and the replica's network added devices, so each seed now draws a different part.

Crossings
---------

The crossings below were run on the receiver before the clock phase line was added, and they were not repeated with it, so they clock the comparator from CLK at 6.1 ns into the slot at every crossing. The clock phase line's own bench at ff_passives_high (``signoff sim bench/crossings.toml clkphase_sweep --corner ff_passives_high``) gives steps over the 0.35 ns of the project's row at three coarse tap boundaries, the largest from code 31 to 32, which stands in the project's open items; its range, least step and power meet their rows there, and the line's benches at the other crossings were not run. The shortest benches, the decode and the sensitivity estimate were run once more where the specification's ranges cross (``make crossings``): passives against transistors at 27 C and 1.8 V (ff_passives_high and ss_passives_low), slow and hot at the lowest supply with low resistors (ss_hot_lowres) and slow and cold at the highest supply with high resistors (ss_cold_high). The 5 mV decode and the power rows hold at tt alone, so their figures at the crossings are printed but are no fault. Every row run by ``make crossings`` that applies at every corner holds at the four crossings. The sensitivity estimate is at most 3.06 mV there (ff_passives_high). At ss_cold_high, where the noise is highest, it lies between 1.91 and 2.40 mV over 15 of 16 samples, and the sixteenth, whose trip point lies at +5.8 mV, gives no estimate because its zeros alone exceed a BER of 1e-3 (listed in the project's open items). Supply rejection and readiness hold at the four crossings (at most 0.78 V/V, 0.89 V/V over 16 samples at ss_cold_high, and 1.90 us). The least baseband margin is 124 mV (ss_hot_lowres), and the receiver draws up to 9.35 mW at ss_passives_low, where the low resistors raise every bias current.

.. include:: crossings.rst

Layout
------

The drawn core is written by ``layout/core.py`` (``make layout``). Each cell is a stack of device rows with vertical metal3 trunks on its left, and every port is labelled on metal3 in the top cell. The squarer's signal and replica pairs share one row in common centroid with dummy fingers at both ends, the tails are interleaved a b b a, and the RC and coupling capacitors sit side by side. The signal pair's gate networks (the switches of gp and gn, the coupling capacitors and the bias resistors) sit next to the pairs, and the replica's capacitors and resistors above them, because every femtofarad on gp or gn costs about 0.045 dB of gain at 4 GHz (see the design failures, Gain lost to the squarer's redraw). The balun pair is interleaved a b b a with dummies, and M1 is drawn as nine groups of ten fingers with substrate ties between the groups and its gate contacted at both ends. The power-up switches are drawn with their gates contacted from below, the squarer's in n wells and the LNA core's with the low-Vt implant. Both cells are clean in KLayout's and Magic's DRC and match their schematics in LVS (``signoff run signoff/squarer.toml`` and ``signoff/lna_core.toml``). The squarer covers 16789 um2 and the LNA core 14750 um2 (their bounding boxes).

.. figure:: lna_core_layout.png

   The drawn LNA core, 69 by 213 um (``make plots``). From the bottom: the tail filter capacitor, the balun tail, the tail filter resistor, its power-up switch, the balun pair, the loads, the balun coupling capacitor, M2, the two rows of M1, the bias mirror, the gate bias resistor and the input capacitor.

.. figure:: squarer_layout.png

   The drawn squarer, 86 by 196 um (``make plots``). From the bottom: the RC capacitors, the tails, the signal and replica pairs, the power-up switches of gp and gn, the coupling capacitors, the other power-up switches, the signal pair's bias resistors, the replica's coupling capacitors and resistors, and the filter capacitor.

Curves
------

.. figure:: lna.png

   Gain, S11 and noise figure from the input port to the squarer input at the five corners, on the extracted LNA core and squarer (``make plots``). The band 3.5 to 4.5 GHz is shaded and the dashed lines are the limits.

.. figure:: stages.png

   One 10 mV pulse after four empty slots through each stage at tt (block_power bench, ``make plots``): the port voltage at RFIN, the balun's output at the squarer input, the detector output DET-REF, the baseband output, the comparator input INP-INN (the pulse less VTH) and DOUT with CLK in grey. The pulse is centred at 15 ns on this axis and the rising CLK edge that decides it is at 16.1 ns; the steps at the edges in BBP-BBN and INP-INN are the comparator's kick.

.. figure:: decode.png

   The first 16 slots of the PRBS5 pattern at 5 mV and tt (``make plots``). Top: INP-INN, which is the pulse less VTH, with its value at each rising CLK edge. The spikes after each edge are the comparator's kick. Bottom: DOUT and the bit that was sent.

What the figures leave out
--------------------------

The IP has no synthesised logic: the comparator's latch and clock buffer are transistor schematics in ``spice/comparator.spice``. So no OpenROAD flow is run, and there is no Liberty or timing view; DOUT's timing is the comparator_delay row and the signal interface of the README.

ngspice's devices are silent in a transient, so bit_errors, eye_mv and offset_mv carry no noise, and the sensitivity estimate takes its noise from ``.noise``. The model's noise comes from the same ``.noise`` runs, with the comparator's own noise estimated from its input pair, so the specification's sensitivity is an estimate too. The model takes the comparator's aperture as one delay fitted at one amplitude, and leaves out the kick, whose effect on the decision that delay carries only at 4 mV. The extraction is capacitance only, so the source and drain strips' resistance in the drawn core is not simulated. The power row holds at tt, where the receiver draws 7.40 mW; it draws 9.33 mW at ff_cold and 8.59 mW at ff_hot_low (decode, power_mw, ``signoff run signoff/tsumi.toml``), where the specification sets no limit.

The supply rejection comes from a small-signal run with CLK held low, so it leaves out the clocked comparator, whose ripple the ripple decode covers at one frequency. The power-up window serves power-up alone, and the readiness row covers a 1 us ramp (see Power-up for slower ones); it does not yet follow an enable input.
