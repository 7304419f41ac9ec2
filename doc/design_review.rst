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
     - Bench detector_noise now; row sensitivity once the model exists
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
     - Row sensitivity (model not built yet)
   * - R7
     - The model's sensitivity would read optimistic, because it carried neither detector nor baseband noise, couplings or clock phase.
     - Serious
     - The model carries DET-REF and baseband noise spectra from .noise, the coupling and the fixed clock phase.
     - Rows sensitivity and model_match (model not built yet)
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
     - Row model_match (model not built yet)
   * - D1
     - ff_cold, 10 mV, 40 ones then 10 zeros: three cascaded 50 ns high-passes overshoot by about 12 mV after the ones, against a 15 mV threshold, so later zeros can read as ones. PRBS5 never has such a run.
     - Serious
     - The baseband is direct-coupled from DET/REF through both stages, so the comparator's input coupling is the only high-pass. A single first-order high-pass undershoots after a run of ones and never overshoots.
     - Row decode_long_ones at ff_cold
