tsumi datasheet
===============

tsumi receives randomly alternated on-off keyed Gaussian pulses at 4 GHz, 1.33 GHz wide, at 100 Mpps from a 50 Ohm antenna and delivers one bit per cycle of a 100 MHz clock. It is built on SKY130 for a 1.8 V supply. Every figure in this document comes from the schematic: transistor-level circuits with junction areas and estimated wire loads, before any layout.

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
     - 15
     -
     - mV
   * - CLK frequency
     -
     - 100
     -
     - MHz
   * - Rising CLK edge after the pulse centre at RFIN
     -
     - 1.1
     -
     - ns

The threshold and the clock phase were set once, at tt, from the simulated peak of the filtered pulse at the comparator input, and they are held at every corner and mismatch sample. The pulse_peak bench gives that peak with CLK held low: 1.20 ns after the pulse centre at tt, with a 533 ps window above 90%. The comparator's tail turns on about 50 ps after the CLK edge, so the sample falls about 1.15 ns after the pulse centre.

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

Mismatch samples are drawn at tt with fixed seeds, 16 of them.

Results
-------

The tables below are generated from the runs of ``make datasheet``: a whole ``signoff run signoff/tsumi.toml`` and the ``detector_noise`` and ``pulse_peak`` benches at the four corners. The figures are those that the benches print.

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
     - Time for the voltage across the reference resistor to stay within 10% of its final value, the later of a 1 us supply ramp and a start from zero current
   * - bit_errors
     - Bits of the pattern read wrong from DOUT, 1 ns before the next rising CLK edge
   * - eye_mv
     - Smallest margin of INP-INN against zero at the rising CLK edges, where INP-INN is the pulse less VTH
   * - offset_mv
     - VTH at which the comparator trips with no input, found by bisection after the pattern
   * - dout_delay_ns
     - Latest DOUT transition after a rising CLK edge
   * - power_mw
     - Mean power from VDD and VDDD over the pattern
   * - peak_ns, window_ps, height_mv
     - Time of the filtered pulse's peak at INP-INN after the pulse centre, its width above 90% of the peak, and its height, for one 5 mV pulse with CLK held low
   * - sigma_uv, noise_to_threshold
     - RMS noise at the comparator input from .noise, 1 MHz to 20 GHz at zero input, and its ratio to VTH
   * - det_sigma_uv, bb_input_uv, bb_gain_20mhz
     - DET-REF noise alone, the baseband's own noise referred to its input, and the baseband gain including the comparator coupling

.. include:: results.rst

Crossings
---------

The shortest benches were run once more where the specification's ranges cross: slow and cold, fast and hot at the lowest supply (ff_hot_low, 85 C, 1.62 V, low passives), and passives against transistors (ff_passives_high and ss_passives_low, 27 C, 1.8 V). The 5 mV rows hold at tt alone, so their misses at other corners are printed but are no fault. At ss_passives_low the receiver draws 9.0 mW, because the constant-gm currents rise as the resistors fall.

.. include:: crossings.rst

Curves
------

.. figure:: lna.png

   Gain, S11 and noise figure from the input port to the squarer input at the four corners (``make plots``). The band 3.5 to 4.5 GHz is shaded and the dashed lines are the limits.

.. figure:: decode.png

   The first 16 slots of the PRBS5 pattern at 5 mV and tt (``make plots``). Top: INP-INN, which is the pulse less VTH, with its value at each rising CLK edge. The spikes after each edge are the comparator's kick. Bottom: DOUT and the bit that was sent.

What the figures leave out
--------------------------

ngspice's devices are silent in a transient, so bit_errors, eye_mv and offset_mv carry no noise. The noise at the comparator input comes from ``.noise`` with the comparator held in reset, and it is an estimate for a clocked circuit. The receiver's model, which turns that noise into a sensitivity, is not built yet, and neither is the layout of the LNA core and the squarer. Both stand in ``signoff/pending``.
