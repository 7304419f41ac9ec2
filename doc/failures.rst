Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. Figures name the bench and corner that showed them.

LNA bias mirror ratio
---------------------

The first LNA bias used a 2.8 um diode against M1 in 10 um fingers and gave 171 times the reference at tt and 5.1 mA at ff_cold, where 100 times was meant. The narrow diode sat in another model bin, and M1 sees 0.9 to 1.1 V across it against the diode's 0.74 V. M1's fingers now match the diode's 3.1 um width, and the ratio is 90 so that the drain-induced barrier lowering brings the current to about 2.0 mA (1.87 to 2.40 mA over the corners).

LNA gain short of 28 dB
-----------------------

The first cut gave 26.3 dB at 4 GHz (lna_gain, tt), because the tank peaked at 3.8 GHz and the balun adds only about 1 dB. The balun's 700 Ohm load and 120 fF have a pole near 1.9 GHz, so in band its gain is gm over the load capacitance and hardly moves with the load resistor. Rdq was raised from 510 to 750 Ohm and the coils retuned (Ld 8.2 nH, Lg 4.3 nH), which gives 28.2 dB.

Balun gate bias
---------------

LOUT sits about 50 mV below VDD because of the series resistance of Ld, so a balun gate DC-coupled to LOUT against a reference gate at VDD would have pushed most of the tail current into one side. The balun gate is AC-coupled from LOUT through a MIM capacitor and held at VDD by 20 kOhm of poly, so both gates sit at exactly VDD. This was found from the operating point before any AC run.

Squarer gate bias from a replica diode
--------------------------------------

A diode-connected replica stacked on the tail diode set DET at the tail's VGS (0.67 to 0.71 V) and the IBSQ pin near 1.35 V, which left the bias mirror too little room at 1.62 V. A poly resistor above the tail mirror diode now sets VGSQ, and DET sits near 0.54 V.

Baseband headroom with regular-Vt PMOS
--------------------------------------

A regular-Vt PMOS input pair needs 0.72 V of source-gate voltage at tt and 0.96 V at ss_cold, which leaves no room for the tail at 1.62 V. Both baseband input pairs use low-Vt PMOS devices.

Baseband gain and bandwidth in 0.6 mA
-------------------------------------

The first two-stage baseband gave 16.5 dB at 305 MHz. Stage gain is bounded by gm/Id times the IR drop that the headroom allows and by the output resistance of short PMOS devices. DET was raised to about 0.54 V for more drain room, stage 1 moved to L = 0.5 um, and cross-coupled 30 fF capacitors cancel most of the Miller load of stage 2, which gives a gain of 19.2 with a 257 MHz overall bandwidth at tt. A gain of 20 with both poles above 400 MHz does not fit in 0.6 mA with the comparator load (0.8 mA gave less gain, because gm/Id falls). The filtered pulse therefore peaks about 1.2 ns after the pulse centre with a 680 ps window above 90%, against 0.75 ns and 500 ps in the budget, and the conversion at the comparator is 0.19 per volt against 0.3. The clock phase is set from the simulated peak, so the decode rows are not affected.

Detector noise over budget
--------------------------

detector_noise at tt gives 1.95 mV rms at the comparator input. Referred back through the baseband the squarer's share is 88 uV and the baseband's 79 uV, against 60 uV each in the budget, so VTH sits 7.7 sigma above the noise instead of 9. The squarer's white floor is about 5.6 nV/rtHz at DET-REF, from the pairs' shot noise and the tails, and the baseband's share is mostly its load resistors. Moving the tails to strong inversion gained only 7%. The noise sets the model's sensitivity, which is not built yet.
