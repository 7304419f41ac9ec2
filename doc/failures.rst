Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. Figures name the bench and corner that showed them. Before the blocks were joined, each was tried in trial benches of its own with ideal bias currents and stand-in loads. Those benches were not kept, and their figures are marked as trial figures.

LNA bias mirror ratio
---------------------

In a trial bench at tt, the first LNA bias used a 2.8 um diode against M1 in 10 um fingers and gave 171 times the reference at tt and 5.1 mA at ff_cold, where 100 times was meant. The narrow diode sat in another model bin, and M1 sees 0.9 to 1.1 V across it against the diode's 0.74 V. M1's fingers now match the diode's 3.1 um width, and the ratio is 90 so that the drain-induced barrier lowering brings the current to about 2.0 mA (1.87 to 2.40 mA over the corners).

LNA gain short of 28 dB
-----------------------

The first cut gave 26.3 dB at 4 GHz (lna_gain at tt, with ideal bias currents and an 80 fF stand-in for the squarer), because the tank peaked at 3.8 GHz and the balun adds only about 1 dB. The balun's 700 Ohm load and 120 fF have a pole near 1.9 GHz, so in band its gain is gm over the load capacitance and hardly moves with the load resistor. Rdq was raised from 510 to 750 Ohm and the coils retuned (Ld 8.2 nH, Lg 4.3 nH), which gives 28.2 dB.

Balun gate bias
---------------

LOUT sits about 50 mV below VDD because of the series resistance of Ld, so a balun gate DC-coupled to LOUT against a reference gate at VDD would have pushed most of the tail current into one side. The balun gate is AC-coupled from LOUT through a MIM capacitor and held at VDD by 20 kOhm of poly, so both gates sit at exactly VDD. This was found from the operating point before any AC run.

Squarer gate bias from a replica diode
--------------------------------------

A diode-connected replica stacked on the tail diode set DET at the tail's VGS (0.67 to 0.71 V) and the IBSQ pin near 1.35 V, which left the bias mirror too little room at 1.62 V (trial figures). A poly resistor above the tail mirror diode now sets VGSQ, and DET sits near 0.54 V.

Baseband headroom with regular-Vt PMOS
--------------------------------------

A regular-Vt PMOS input pair needs 0.72 V of source-gate voltage at tt and 0.96 V at ss_cold, which leaves no room for the tail at 1.62 V (trial figures). Both baseband input pairs use low-Vt PMOS devices.

Baseband gain and bandwidth in 0.6 mA
-------------------------------------

The first two-stage baseband gave 16.5 dB at 305 MHz (trial figure, tt). Stage gain is bounded by gm/Id times the IR drop that the headroom allows and by the output resistance of short PMOS devices. DET was raised to about 0.54 V for more drain room, stage 1 moved to L = 0.5 um, and cross-coupled 30 fF capacitors cancel most of the Miller load of stage 2, which gives a gain of 19.2 with a 257 MHz overall bandwidth at tt. A gain of 20 with both poles above 400 MHz does not fit in 0.6 mA with the comparator load (0.8 mA gave less gain, because gm/Id falls). In the receiver the filtered pulse therefore peaks 1.20 ns after the pulse centre at the comparator input (pulse_peak, tt), against 0.75 ns in the budget, with a 533 ps window above 90%, and the conversion at the comparator is 0.19 per volt against 0.3. The clock phase is set from the simulated peak, so the decode rows are not affected.

Detector noise over budget
--------------------------

The noise at the comparator input is 2.54 mV rms at tt (detector_noise), so VTH sits 5.9 sigma above it where the budget asked for 9. Referred back through the baseband, the squarer's share is 134 uV and the baseband's own is 90 uV, against 60 uV each in the budget. With ideal bias currents in the first detector_noise bench the squarer's share was 88 uV: its white floor is about 5.6 nV/rtHz at DET-REF, from the pairs' shot noise and the tails, and moving the tails to strong inversion gained only 7%. The rest comes from the balun's common-mode noise, which the signal pair passes to DET (see below). The baseband's share is mostly its load resistors. The noise sets the model's sensitivity, which is not built yet.

Squarer input capacitance
-------------------------

With the squarer as its real load the gain to SQP-SQN fell from 28.2 dB to 24.1 dB at 4 GHz (lna_gain, tt), because the balun's in-band gain is gm over its load capacitance and the squarer's inputs were 164 fF a side where 80 fF had been assumed. The four squarer devices went from 200 um to 100 um, which keeps them in weak inversion at 50 uA and brings the gain back to 27.1 dB.

Clock phase read from the kickback
----------------------------------

The first clock phase was taken from the largest excursion of INP-INN in each slot. That excursion is the comparator's kick after its decision, and it moved with the clock. The phase was set again from a decode run with CLK held low, in which the filtered pulse peaked 1.155 ns after the pulse centre at the comparator input, so the rising edge is placed 6.1 ns into each slot. That run was a trial copy of the decode deck and was not kept, so the pulse_peak bench now gives the same measurement for one pulse: 1.20 ns and a 533 ps window above 90% at tt.

Balun tail noise in the detector
--------------------------------

With the real bias the detector noise at the comparator input rose from 2.0 mV to 5.7 mV rms (detector_noise, tt). The balun tail mirror multiplied the noise of its one-finger diode and of the bias core by 25, and that noise is common mode at SQP and SQN. The signal pair of the squarer follows the common mode into DET, while the replica pair does not see it. A 200 kOhm and 1.7 pF filter on the tail gate brought it to 2.6 mV. What remains is mostly the tail device itself, whose noise is common mode too, and the squarer tails.

LNA bias mismatch
-----------------

With a one-finger diode setting the 2 mA LNA, the receive power of 16 mismatch samples spread from 5.7 to 7.9 mW (decode, tt), close to the 8 mW limit. The diode now has four fingers fed with 80 uA. With the faster comparator that followed, the spread is 5.8 to 7.2 mW.

Start-up that never turned off
------------------------------

In trial runs of the bias alone, the first start-up branch had a single long pull-up that was stronger than its detector, so the start-up node stayed at 1.73 V and its injector, connected between the loop's gates, held the currents a third low. A weaker stacked pull-up and a strong detector fixed that. At ss_cold the injector then conducted backwards, because the detector's gates sat in weak inversion, and the loop current fell 3.5 times at -20 C. Each loop now has its own start-up, whose injector pulls the PMOS gate to VSS and whose detector is a wide mirror of the loop's NMOS.

Bias core headroom
------------------

In trial runs, the first constant-gm core ran in moderate inversion (W/L = 2 with 10 kOhm), so its current moved strongly with corner and temperature. It now uses W/L = 0.5 and 19 kOhm for about 0.38 V of overdrive. With regular PMOS mirrors the core NMOS had only 0.2 V across it at ss_cold, so the mirrors are wide low-Vt devices. A 40 um PMOS has no model bin, so two 20 um devices are placed in series.

Comparator offset
-----------------

A 24 um2 input pair at L = 0.5 um gave 2.8 mV of offset sigma in a trial bench of the comparator alone (16 samples at tt), because the pair's effective AVT is 8 to 10 mV um here rather than the 5 to 6 mV um assumed, and the pair went to 40 um2. Longer cross-coupled devices made the offset worse (4.4 mV) and stayed at minimum length. In the receiver the trip point of 16 mismatch samples still spreads with a sigma of 3.2 mV (decode, tt, offset_mv), against a budget of VTH/6 = 2.5 mV. In trial benches about 2.1 mV of it is the comparator alone and 2.6 mV appears with the real baseband in front, so part of the excess comes from the way the baseband answers the comparator's common-mode kick. Four times the latch area changed nothing, and a 48 um2 pair gave 2.7 mV at the cost of speed. The miss stays open, because closing it needs a lower pair overdrive with its speed cost, or a trim. Every mismatch sample decodes without error.

Comparator too slow at the slow corners
---------------------------------------

DOUT settled 1.07 ns after the rising edge at ss_hot and 1.13 ns at ss_cold with 10 mV pulses (decode, dout_delay_ns), later than the 1 ns that the port table promises. The L = 1 um pair charged its drains slowly, and each decision's kick lifts the pair's gates by 0.3 to 0.4 V, which cuts its current. A short, wide pair (120 um at L = 0.25 um, 30 um2), a 40 um tail and a larger NOR latch and output inverter give 0.69 ns at ss_hot and 0.71 ns at ss_cold. A larger latch alone gave nothing, because the delay is set by how fast the pair charges its drains.

Comparator kick
---------------

After each decision the comparator's inputs move by about +0.5 and -0.8 V in common mode, and the BBP pin by as much (trial figures at tt, from a bench of the comparator alone). Capacitors from the inverted clock to INP and INN, meant to cancel the kick, drove the inputs 0.3 V below VSS during the decision, because the inverted clock falls before the tail turns on, and they raised the offset to 3.8 to 6.2 mV. Matched 100 fF capacitors from INP and INN to VSS raised the receiver's offset sigma from 3.2 to 3.7 mV, since the kick lowers the pair's overdrive and so adds gain ahead of the latch. Both were taken out. The differential part of the kick has settled to 0.02 mV by 5 ns after the edge, and the decode rows hold.

Gain spread over the corners
----------------------------

The gain at 4 GHz moves from 27.1 dB at tt to 23.7 dB at ss_cold and 29.5 dB at ff_cold (lna_gain), against a budget of 1.5 dB, and the baseband gain is 3.6 dB higher at ss_cold than at tt (detector_noise). The constant-gm currents span 0.69 to 1.5 times typical over the corners, and neither M1 in moderate inversion nor the weak-inversion baseband pairs keep gm times R constant the way the bias core does. The decode rows hold at every corner with this spread. It moves the input-referred threshold that the model's sensitivity row will judge, and it stays open until then. After the changes below and with the core drawn, the swing at the comparator at the clock edge for a 4 mV pulse spans 32 mV (ff_hot_low) to 168 mV (ff_cold) against 77 mV at tt (sensitivity_estimate, signoff run signoff/tsumi.toml), -7.5 and +6.8 dB against the 3 dB that the revised plan allows. That budget stays open, and the sensitivity rows hold.

Input-referred threshold above budget
-------------------------------------

With VTH held at 15 mV the receiver decodes every bit from 3.5 mV at tt but misses every one at 4 mV at ss_hot (decode with amp_mv 2 to 4, `signoff sim signoff/tsumi.toml decode --corner tt,ss_hot --samples 0 --at amp_mv=2,3,3.5,4`). The budget placed this threshold at 2.0 mV at tt and 2.9 mV at ss_hot. The chain in front of the comparator is about 8 dB short of its budget: the conversion at the comparator is 0.19 per volt against 0.3, the baseband gain with its coupling is 16 against 20, and the LNA gives 27 dB against 28 dB, which counts twice after squaring. VTH cannot simply move down, because the noise at the comparator input is 2.5 mV rms and the comparator's offset sigma is 3.2 mV. The decode rows hold, but the model's sensitivity row at the worst corner will not hold on this chain. More gain in front of the squarer or a quieter detector is needed before the model is fitted. The balun, baseband and threshold changes below bring the estimate to 3.42 mV at the worst corner.

Decoupling short of 100 pF
--------------------------

The first count of the supply decoupling took 8.5 pF for each 100 um by 10 um MOS capacitor and gave 117 pF on VDD. An AC run of one device at 1.8 V gives 7.9 pF, so the eleven devices and two 5 pF MIM capacitors held only 97 pF. A twelfth device brings VDD to 105 pF, and VDDD has 24 pF.

Pulse peak moves with the corner
--------------------------------

The filtered pulse peaks 1.20 ns after the pulse centre at tt, 1.41 ns at ss_hot, 1.36 ns at ss_cold and 1.03 ns at ff_cold (pulse_peak), so it moves by 210 ps where the budget allowed 150 ps. The clock edge placed for tt samples about 1.15 ns after the centre, which is at the opening of the 90% window at ss_hot (1.12 ns). The 10 mV rows hold at every corner. The 5 mV pattern, which is judged at tt alone, loses bits at ss_hot. The RC node and the baseband poles both slow down at the slow corners, and the PTAT tail holds only the first of them. This stays open with the input-referred threshold above. With the later chain the peak sits 1.04 ns after the pulse centre at ff_cold and 1.42 ns at ss_hot (pulse_peak), and the sensitivity estimate reads the comparator input at the clock edge, so the loss is inside its figures.

Constant-gm core on short devices
---------------------------------

The LNA gain moved -3.4 dB and +2.3 dB over the corners at 4 GHz (lna_gain), because neither M1 in moderate inversion nor the capacitively loaded balun keeps gm times its load when the current follows 1/(mu R^2). A constant-gm core built from L = 0.15 um devices at M1's current density, meant to make M1's gm follow 1/R, gave 26.9 dB at tt, 23.9 dB at ss_cold and 29.8 dB at ff_cold (trial copy of lna_gain with the bias core changed), so the spread grew to -3.0 and +2.9 dB. The short core's drain-induced barrier lowering at 1.2 V against 0.5 V across its diode sets its current more than its resistor does. The core was left in strong inversion at L = 2 um.

Balun on the constant-gm current
--------------------------------

The balun's gain is its gm over its load capacitance, so it fell 1.8 dB at ss_cold and rose 1.3 dB at ff_cold (trial probe of the LNA at the five corners). Doubling the balun tail to 1 mA raised the gain to the squarer by 3.5 dB at every corner for 0.9 mW. Feeding that tail from the PTAT loop, whose current goes as 1/R rather than 1/(mu R^2), raised the weakest crossing, ff_passives_high, from 26 to 32 mV at the comparator for a 4 mV pulse (pulse_peak at 4 mV, trial copy). Feeding M1 from the PTAT loop as well lost 2 dB at ff_hot_low (26.6 mV) and was not kept.

Baseband headroom at ff_hot_low
-------------------------------

At ff_hot_low the first baseband pair had 23 mV of Vds - Vdsat and the baseband gain fell to 8.3 (detector_noise), so a 4 mV pulse gave 11 mV at the comparator against 25 mV at tt. A first pair at L = 0.35 um with 25% lower loads lost gain at every corner (11.2 at tt, 4.4 at ff_hot_low), because the pairs' output resistance is what limits the gain. Three changes were kept. The squarer's gate bias resistor went from 34 to 49 um, so DET sits near 0.63 V instead of 0.50 V. The baseband tails moved to the PTAT loop. The first-stage loads rose to 4.8 kOhm, so that the second pair keeps its Vds. The least Vds - Vdsat in the baseband was then 124 mV at ff_hot_low and 186 mV at ss_hot (detector_noise, bb_headroom_mv). The smaller squarer pairs drawn later need more gate-source voltage, so DET sits lower, and the margin is now 56 mV at ff_hot_low and 169 mV at ss_hot (detector_noise in make datasheet), below the 100 mV that the second review asked for. The decode and sensitivity rows hold there. First-stage loads of 5.4 kOhm put the first pair back near triode at ff_hot_low and gave 3.84 mV of sensitivity there against 3.42 mV (sensitivity_estimate, trial copy). The squarer's bias resistor now lifts DET by about 80 mV at tt at the same current (see Sensitivity as decided at the weak corners), and the least margin is 124 mV at ff_hot_low and at the crossing ss_hot_lowres (detector_noise, the ``signoff sim`` line of ``make datasheet``, and ``make crossings``).

Threshold below the offset window
---------------------------------

With VTH at 15 mV, the zeros of the mismatch samples whose trip point sits +5.8 to +6.4 mV above nominal cleared it by only 2.5 to 2.9 sigma of noise. Two of 16 samples at ss_hot gave no sensitivity, because their zeros alone erred at 3.5e-3 (`signoff sim signoff/tsumi.toml sensitivity_estimate --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --at vth_mv=15,18,20` on the schematic, before the core was drawn). VTH is now 18 mV. In that run, 18 mV gives 3.42 mV at ff_hot_low as the worst corner and 3.74 mV as the worst of 16 samples at any corner. At 20 mV these rise to 3.56 and 3.87 mV.

Comparator offset against the noise
-----------------------------------

The trip point of 16 samples spreads with a sigma of 3.2 mV (sensitivity_estimate, tt), while the noise at the comparator input is 3.2 mV rms. The plan asks for an offset sigma at most a third of the noise, and for VTH at least 3.5 sigma of noise above the zero level of a part at 3 sigma of offset, which would need 20.7 mV. At that VTH a part at -3 sigma of offset would decide at 30 mV above its zeros at ff_hot_low, about the 33 mV that a 4 mV pulse gives there, so it would not reach 4 mV. The gain added in front of the comparator raised the noise there from 2.5 to 3.2 mV and left the offset unchanged. The 16 samples meet the sensitivity rows at VTH 18 mV, and the budget stays open. Closing it needs about three times the gain in front of the input coupling, or a larger comparator pair with its speed cost.

Comparator offset sources
-------------------------

A gate source on one device at a time, in a trial bench of the comparator behind the baseband at tt, ranked the sources of the trip point's spread. The cross-coupled PMOS moved the trip point by 0.31 mV per mV and, at 1.2 um2, gave 2.4 mV of sigma. The input pair gave 1.5 mV. The first pair and loads of the baseband gave 1.3 mV, because their output offset changes how the baseband outputs answer the 0.45 V common-mode kick at each decision. The NMOS latch gave 0.4 mV, and every other device, the coupling resistors and the coupling capacitors less than 0.1 mV each. The cross-coupled PMOS went from 8 to 16 um (2.4 um2), and the trip point of 16 samples then spread by 2.1 mV at tt and 2.5 mV at ff_hot_low, against 2.5 and 2.7 mV before, with 0.95 ns at ss_cold (trial runs of the trip search and comparator_delay). Wider devices (24 and 32 um) gave 0.99 and 1.02 ns at ss_cold, high-Vt devices 1.30 ns and L = 0.3 um 2.38 ns, and a 12 um tail or a 60 um2 pair gave 1.11 to 1.31 ns, all past the 1 ns row. 100 fF from INP and INN to VSS removed the baseband's share and sped the decision to 0.90 ns at ss_cold, but the baseband bandwidth fell from 269 to 214 MHz at tt and the sensitivity estimate rose from 3.47 to 4.18 mV at ss_hot (bb_stability, sensitivity_estimate), so those capacitors were taken out. The offset stays well above a third of the noise, because the 1 ns delay at ss_cold leaves no room for larger devices. A preamplifier or an offset-cancelling phase would change the block diagram and has not been tried.

Comparator delay at 0.1 mV
--------------------------

At 0.1 mV of overdrive, DOUT settles 1.15 ns after the rising CLK edge at ss_cold (comparator_delay), past the 1 ns that the port table promises. At 1 mV it takes 0.96 ns there. The port table now states the delay against overdrive, and a row holds the 1 mV figure at every corner.

Receive power at the fast corners
---------------------------------

The larger balun tail and the PTAT currents bring the receive power to 7.73 mW at tt, 9.73 mW at ff_cold and 8.99 mW at ff_hot_low (decode at 10 mV, signoff run signoff/tsumi.toml). The power row applies at tt alone.

Gain lost to the drawn core
---------------------------

With the extracted LNA core and squarer in place of their wire estimates, the gain to the squarer input fell by 2.5 dB at 4 GHz (lna_gain), and the sensitivity estimate rose to 4.79 mV at ss_hot and 4.61 mV at ff_hot_low (sensitivity_estimate on the extracted view). The balun's gain is its gm over its load capacitance. Extracting the squarer alone cost 2.0 dB of it and the LNA core alone 0.9 dB (trial probe of the balun's gain at tt). The squarer pairs' gates load SQP and SQN through 1 pF, and the coupling capacitors had their bottom plates on SQP and SQN. The bottom plates now sit on the gates, the four squarer devices went from 100 to 36 um, which keeps them near weak inversion at 50 uA, and the balun devices went from 30 to 44.4 um with their tail at 1.25 mA. The worst estimate is then 3.46 mV at ss_hot (signoff run signoff/tsumi.toml). With the balun unchanged, pairs of 50 um gave 4.01 mV at ss_hot and 3.98 mV at ff_hot_low, and pairs of 36 um 3.72 and 3.95 mV (trial copies on the extracted view). ff_hot_low moved only with the wider balun, to 3.43 mV. The balun tail at 1.25 mA brings the receive power to 7.73 mW at tt.

Input match of the drawn LNA core
---------------------------------

The drawn M1 puts about 64 fF from its gate to ground where 15 fF had been estimated, about half of it in the input capacitor's bottom plate and half in the gate contacts at both ends of the 90 fingers. S11 rose to -6.08 dB at ff_cold against the -6 dB limit (lna_s11 on the extracted view). Lg went from 4.3 to 4.0 nH, which gives -7.55 dB at the worst corner (ff_hot_low). The stability factor fell from 1.21 to 1.08 at ss_hot with the extracted view. It gives the same 1.08 with M1's fingers folded into one device (see CI time below), so the drop comes from the drawn wiring, and it still meets the limit of 1.

Decision level read at the clock edge
-------------------------------------

The sensitivity estimate reads INP-INN at the rising CLK edge. Where the filtered pulse peaks early (1.06 ns after the pulse centre at ff_hot_low against 1.21 ns at tt, pulse_peak), the pulse is already falling while the comparator integrates, so the edge reads high. One of 16 samples at ff_hot_low was decided a zero with its 4 mV pulse 2.9 mV above its trip level at the edge, and the bench's side check gave no figure (signoff run signoff/tsumi.toml, row sensitivity_estimate_mismatch_extremes). Weighting INP-INN by the input pair's gm over the integration window read every slot low instead, because the comparator's own kick moves INP-INN in that window (trial copy of the post script). Folding each transistor's fingers into one device (see CI time below) gives every device one mismatch draw in place of one a finger, so the 16 seeds at each corner now draw other parts. With those, all 32 samples give a figure, from 3.12 to 3.94 mV (signoff run signoff/tsumi.toml), and the row is met. The edge read itself is unchanged. A part whose pulse falls steeply through the edge can still be decided against its edge level, and the bench's side check will then refuse its figure again. Finding each pulse's decision level by a threshold search with the pulse present would remove that, at about nine times the bench's run time.

The estimate now finds each pulse's decision level by such a search, and the side check compares the long run's decisions with the searched levels instead (see Threshold search with a pulse present).

Second baseband stage at L = 0.5 um
-----------------------------------

A longer second pair, for more output resistance at ff_hot_low, cut the baseband bandwidth from 275 to 229 MHz at tt, raised the step overshoot at ss_cold to 13%, and made the estimate worse at every corner (3.83 mV at ss_hot, trial copy on the extracted view). The pair stayed at L = 0.35 um.

CI time with the extracted core
-------------------------------

The extracted LNA core simulates M1 finger by finger with its wiring, so one decode run takes about 3 minutes and one sensitivity run about 2.5 minutes against 25 and 16 seconds on the schematic. The whole run of signoff/tsumi.toml took 28.5 minutes of wall time and 221 CPU minutes on 8 cores, and a whole .ci/run on a clean clone 36.5 minutes and 267 CPU minutes, past the 30 minutes that CI aims at. The rows that cost most are locked (the decode at every corner and over 16 samples) or are a miss that stays in (the estimate over 16 samples at ss_hot and ff_hot_low), so the time could only come down with a faster extracted view. ``make pex`` now folds Magic's extraction with ``layout/fingers.py``: parallel fingers with the same nets and size become one kit device with m = N and mult = N, their junction areas averaged and every wiring capacitor kept, which takes the LNA core from 176 transistors to 9 and the squarer from 67 to 9. The kit divides its mismatch term by the square root of l w mult, so each folded device keeps the mismatch of its N fingers. At tt the folded netlist gives the same sensitivity estimate (2.398 mV both) and decode eye (34.48 against 34.55 mV) as the finger-by-finger one, and a unit test holds its supply current and 4 GHz gain to Magic's netlist within 0.1%, because ngspice can drop an m on a subcircuit. signoff checks the folded netlist against the schematic and Magic's capacitance in signoff/lna_core.toml and signoff/squarer.toml. A decode run now takes about 40 s and a sensitivity run about 26 s, and the whole run of signoff/tsumi.toml 6.0 minutes of wall time and 44 CPU minutes.

Model run time in Icarus
------------------------

The first cut of the model stepped every block at 50 ps and took 51 us of Icarus time a step, 30 s for 2,000 bits (trial run at tt), so a search with 20,000 bits a step would have run for more than half an hour a corner. Icarus spends about 0.5 us on each real statement and 3 us on each Gaussian draw. The step is now 100 ps, with the LNA's envelope stepped with a first-order hold so that a sampled Gaussian pulse is followed exactly between samples, and the LNA sits idle between pulses and draws its noise only while a pulse is present, because its noise alone moves DET by about a microvolt. A step then takes 31 us, and the model bench 6.8 minutes at tt (``signoff sim signoff/tsumi.toml model --corner tt``), of which about a minute is ngspice.

Baseband compression fitted about zero
--------------------------------------

The first fit of the baseband's limit took its small-signal slope from the three points of the DC sweep within 2 mV of zero and fitted the tanh over the whole sweep of 300 mV. That gave a limit of 0.119 V, and the model read 1.69 dB above the transistors at 10 mV (trial run at tt against the 1.5 dB of model_match). The slope now comes from the points within 10 mV and the tanh is fitted over the 80 mV that pulses reach at DET-REF, which gives 0.051 V and 0.85 dB.

Noise plots in ngspice
----------------------

ngspice named the first noise plot of the block runs noise2, after an operating point and two AC runs, so the deck's ``setplot noise1`` failed and no spectrum was written (trial run at tt). Each spectrum is now written from the plot before the integrated one that a noise run leaves current.

Baseband fitted on an ideal tail current
----------------------------------------

The model bench first drove the lone baseband, from which its gain and poles are fitted, with an ideal 20 uA tail reference. The receiver's tail is PTAT, so at ss_cold the lone baseband had more gain than the one in the receiver, and the model read 4.18 dB above the transistors at 10 mV (``signoff run signoff/tsumi.toml --release``, row model_match, stopped in its fault runs). The lone baseband now takes the tail current that the receiver's baseband draws at the same corner, which gives 1.28 dB at ss_cold (``signoff sim signoff/tsumi.toml model --corner ss_cold``).

Model bench read again
----------------------

A second reading of the model bench found three faults, none of which had moved a row. The test bench wrote each trace line before the blocks had stepped, so the traced INP-INN lagged its time stamp by one 100 ps step, and the filtered peak that model_match compares was read against a base level 100 ps late. The trace is now written once the step has settled, as the comparator reads it. The block runs fed the receiver from an ideal supply where decode and the sensitivity estimate feed it through 1 nH bond wires, and they now use the same wires. The model's noise was checked only through its fitted spectra, so a wrong scale in a noise source would have gone unseen; the bench now runs 4,000 empty slots with the noise on and gives no figure unless INP-INN at the clock edges lies within 1 dB of the ``.noise`` total (-0.07 dB at ss_cold in a trial run).

Noise fit stopped on its evaluation limit
-----------------------------------------

Reading the model bench again showed that no least-squares fit was checked for convergence. On the planted fault lna_bias_mirror_half at tt, the fit of the DET-REF noise spectrum stopped on scipy's default limit of 900 evaluations, unconverged, and the bench took its parameters as they stood (``signoff run signoff/tsumi.toml --release``, fault runs: 3.51 mV at tt, and 4.85 to 5.53 mV at ss_hot, ss_cold and ff_hot_low, where the fault was caught). Every fit of the clean circuit at the five corners had converged, in at most 693 evaluations (the fits rerun on the release run's block data). Each fit now fails the bench unless it converges, and the noise fit, with its nine free parameters, may take 5,000 evaluations. The faulted fit at tt then converges in 1,892, its spectrum error stays at 0.904 dB, and the model gives the same 3.51 mV (``signoff sim signoff/tsumi.toml model --corner tt`` on a copy with the fault patched). The clean fits stop where they stopped before, so their figures do not move.

Threshold search with a pulse present
-------------------------------------

The first search deck limited its step to 50 ps, as the trip search with no input had, and found a 4 mV pulse decided at 65.5 mV at tt against 74.1 mV with a 10 ps limit (``signoff sim signoff/tsumi.toml sensitivity_estimate --corner tt --samples 0`` on trial copies). The decision integrates the pulse over a few hundred picoseconds, which a 50 ps step does not resolve, and breakpoints from a source ticking over the pulse alone changed nothing. Every search now runs with a 10 ps limit. A search decided at the first clock edge after the operating point read the same pulse at 77.5 mV, 4% above a decision at the third edge, because no decision had kicked the coupling before it. A decision at the second edge, one empty slot after the first, reads within 0.8% of the third and costs a third less, so each trial now runs 22 ns.

Sensitivity as decided at the weak corners
------------------------------------------

With the decision level found by the comparator, the estimate over 16 samples spans 3.56 to 4.23 mV at ff_hot_low, with 6 of 16 above 4 mV, 3.04 to 3.75 mV at ss_hot and 2.55 to 3.35 mV at ss_cold (``signoff sim signoff/tsumi.toml sensitivity_estimate --corner ss_hot,ff_hot_low,ss_cold --samples 16``, on the receiver as it was before this entry). At ff_hot_low the comparator decides on 80 to 90% of the level at the clock edge, the noise there is 1.8 mV rms, and the trip points spread from -9.6 to +0.6 mV, so the offset, not the noise, sets the worst parts. Each attempt below ran the same command.

- The 16 um cross-coupled PMOS of Comparator offset sources: 3.57 to 4.25 mV at ff_hot_low, 5 of 16 above 4 mV, 3.04 to 3.72 at ss_hot and 2.55 to 3.35 at ss_cold.
- The same with the cut of Receive power over mismatch in its first form (65 uA for the LNA, a 12.5 uA squarer reference and wider PTAT mirrors): 3.58 to 4.34 mV at ff_hot_low, 3.27 to 4.04 at ss_hot and 2.86 to 3.76 at ss_cold. The trip points at ff_hot_low spread with a sigma of 3.4 mV.
- The 16 um PMOS, the squarer's bias resistor at 59 um in place of 49 um, which lifts DET by about 80 mV at tt at the same 10 uA (0.573 to 0.653 V, operating point of the decode deck at tt with the resistor at each length) and raises the least baseband margin at ff_hot_low from 56 to 124 mV (detector_noise), wider PTAT mirrors and 70 uA for the LNA: 3.33 to 4.13 mV at ff_hot_low, with 3 of 16 above 4 mV, 3.12 to 3.94 at ss_hot and 2.69 to 3.60 at ss_cold. This is the design now.

Two other levers were measured and not kept. Moving the clock edge to 5.7, 5.9, 6.3 or 6.5 ns into the slot, in place of 6.1 ns, lost signal at ss_hot or at ff_hot_low (nominal draw: 3.89, 3.65, 3.99 and 4.46 mV at ff_hot_low and 4.37, 3.84, 3.58 and 3.65 mV at ss_hot, against 3.70 and 3.60 mV at 6.1 ns, ``--at clk_edge=...``). A lower VTH helps the ones everywhere, and the estimates of the last attempt recomputed for VTH at 16 mV give 4.00 mV at ff_hot_low. But VTH must stay at least 3.5 sigma of noise above the zeros of a part at 3 sigma of offset, which needs 18.8 mV at ss_cold, so it stays at 18 mV. The worst sample at ff_hot_low stays above 4 mV, and the row is listed open with 4.13 mV. Closing it needs the offset at the comparator brought near the 1.8 mV of noise at ff_hot_low, which resizing cannot do within the 1 ns delay, or about 1 dB more signal at ff_hot_low, which the power row leaves no current for.

Receive power over mismatch
---------------------------

The receiver drew 7.73 mW at tt and 7.44 to 8.14 mW over 16 mismatch samples (decode), and one sample exceeded 8 mW. Most of the spread is M1, whose current spans 1.82 to 2.13 mA over the samples, from the 80 uA reference and the four-finger diode in the LNA core. Each current was first cut alone, with the estimate read at the clock edge at tt, ss_hot, ss_cold and ff_hot_low (trial copies of bias.spice and bbamp.spice, before the estimate took the comparator's decision):

- IBLNA at 70 uA: 7.32 mW, and 2.57, 3.77, 3.29 and 3.64 mV, against 2.40, 3.47, 3.02 and 3.43 mV before.
- IBBAL at 40 uA: 7.27 mW, and 2.70, 3.88, 3.46 and 3.75 mV.
- Both baseband tails at 225 uA: 7.47 mW, and 2.67, 3.84, 3.48 and 3.47 mV.
- One baseband tail at 250 uA: 7.64 mW, and 2.47 to 3.58 mV (second stage) or 2.50 to 3.59 mV (first stage).

M1 costs least, about 0.75 mV at ss_hot for each mW saved, against 0.9 for the balun and 1.3 for the baseband. More current in the first baseband stage put its pair near triode at ff_hot_low (4.52 mV there). A squarer reference of 15 uA raised DET by about 0.11 V and bought 0.18 mV at ss_hot and 0.30 mV at ff_hot_low, but pushed its PMOS source into triode at ss_hot and ff_hot_low. The squarer's bias resistor now lifts DET instead, at the same current, the PTAT mirrors are twice as wide for a lower Vdsat, and IBLNA is 70 uA, about 1.8 mA in M1 at tt. The receiver then draws 7.40 mW at tt and 7.16 to 7.76 mW over 16 samples (``signoff sim signoff/tsumi.toml decode --corner tt --samples 16``). The 0.3 mW of a delay line would leave the highest sample at 8.06 mW, so that budget is still short by about 0.1 mW.

Squarer reference near triode at ff_hot_low
-------------------------------------------

The squarer's bias resistor lifts the IBSQ node with DET, to 1.42 V at ff_hot_low, and leaves the PTAT mirror that sources it (mp7) 10 mV of Vds - Vdsat there and 56 mV at ss_hot, against 287 mV at tt (operating point of a probe deck through ``signoff sim``, not kept). Its current is then 1.84 times that of mp4 at ff_hot_low and 1.87 times at ss_hot, against 1.97 at tt, so the squarer's tails run about 7% short at ff_hot_low. Every row was simulated with this operating point and holds at ff_hot_low, apart from the listed estimate over samples. It is not mended yet: a lower Vdsat needs the PTAT mirror widened again, and the start-up row checked with its larger gate capacitance, or the reference taken from a cascoded source.

Estimate without a look at its log
----------------------------------

The estimate makes some 50 operating points and transients in one run, and each threshold trial reads the last DOUT of its transient. A trial whose operating point fell back to a transient one, or whose transient stopped short, would still leave a DOUT to read, and the post script did not read ngspice's log. No run of ``signoff run signoff/tsumi.toml`` showed either in its log, so no figure moves. The post script now refuses a run whose log shows an error, an aborted run or a transient operating point, with the same test as the model bench's block runs, which moved into ``measure/decode.py`` for both.

Detector level in the squarer's comments
----------------------------------------

The comment beside the squarer's bias resistor put DET near 0.73 V and the documents said the longer resistor lifts it by about 0.1 V. The operating point at tt gives 0.653 V, against 0.573 V with the resistor at its old length, a lift of 80 mV, and 0.76 V at ff_hot_low. The comment and the documents now give those figures.

Supply ripple at the detector
-----------------------------

The squarer's signal pair takes its gates from SQP and SQN, whose balun loads hang from VDD, while the replica pair's gates sat on a filter returned to VSS. Ripple on the VDD pin, through its 1 nH wire, reached INP-INN at 13.1 V/V at 10 MHz and 20.8 V/V at its peak near 476 MHz at tt, where the wire rings with the decoupling (supply_rejection at tt on the extracted receiver before this entry). DET-REF alone moved 0.73 V/V, and the baseband multiplies it by about 18. Each attempt below is ``signoff sim signoff/tsumi.toml supply_rejection --corner tt`` on a trial netlist, on the schematics unless said.

- The squarer's gate filter returned to VDD by a 1.7 pF MIM capacitor, as the plan suggested: 4.4 V/V at the peak and 1.2 V/V from 10 to 100 MHz. The replica's gates then follow VDD, but the common mode of SQP and SQN follows VDD at 0.91 only. The LNA's output node follows at 0.965, because M1's current moves with its drain through the cascode and drops across the coil's resistance, and above 16 MHz the balun's driven gate follows that node through its coupling capacitor while the other gate sits on VDD, so SQN moves at 0.83 and SQP at 1.01 (probe decks, ratios from an AC run at the five corners).
- A replica gate network that copies the signal pair's, 2 pF from VDD and 100 kOhm from the filter: 4.5 V/V, for the same reason.
- A resistive tap of the common mode of SQP and SQN, 2 kOhm a side, feeding the replica's coupling capacitors: 2.7 V/V at the peak and 0.13 V/V at 10 MHz. The tap's pole with the replica's gate leaves a phase error near the wire's resonance, and its thermal noise, about 4 nV per root hertz at 1 kOhm, would add about 1.4 mV rms at INP-INN against 3.4 mV there, so it was not kept.
- The copied network trimmed to the balun's common mode by 0.13 pF from the replica's gate to VSS, and REF given 0.61 pF against 0.45 pF on DET, so that REF lags DET as SQP lags VDD: 2.6 V/V, now at the wire's resonance. A 3 Ohm poly feed ahead of the decoupling then took the peak to 0.62 V/V at tt and 0.82 V/V at ss_cold on the extraction, 0.51 to 0.71 V/V over 16 samples. The review of the change found that unequal DET and REF capacitors turn any step common to both into signal, which burst mode's wake would make, so the lag moved into the replica's supply path (below).

The design now copies the signal pair's gate network for the replica, coupled from VDD through 310 Ohm, which delays it by about the 60 ps by which SQP lags VDD through the balun's load, and trims it with 0.19 pF to VSS to the share of the ripple that reaches the balun's common mode. DET and REF keep equal capacitors. The trims were set on the extraction. No capacitance is added on SQP or SQN.

The MOS decoupling capacitors had been drawn long for a series resistance that would damp the bond wire, but the kit's model gives a MOS capacitor no channel resistance, so lengthening them changed the peak by 7% (4.38 to 4.05 V/V); their comment now says so. The first damping fed the whole analog supply through 3 Ohm, which dropped 12 mV at 4 mA and cost signal at ff_hot_low, where the baseband's headroom is least (sensitivity estimate 3.71 mV against 3.66 mV, ``signoff sim ... --corner ff_hot_low --samples 0`` on each trial), and whose IR step at each wake the review of the change found a hazard for burst mode. With the replica's lag in place the peak barely depends on the damping (0.49 to 0.66 V/V over the five corners with the feed, with half the decoupling behind 4 Ohm, or with 103 pF more behind 3 Ohm), so half the decoupling now sits behind 4 Ohm and no supply current passes a resistor. The figures of the design are in the datasheet, Supply rejection. The peak lies at 2 to 4 MHz, where the balun's bias filter moves its common mode, and stays above the design target of 0.3 V/V there.

Readiness after power-up
------------------------

After a 1 us ramp of both supplies, INP-INN read at each clock edge came within 1 mV of its settled value 3.99 us after the ramp at tt (readiness at tt on the extracted receiver before this entry). The squarer's gate filter, 200 kOhm onto 1.7 pF and the gate networks behind it, charges with about 1 us from its 10 uA reference, and the balun's tail filter in the LNA core, 200 kOhm onto 1.7 pF, moves SQP and SQN by about 3.5 mV for each mV of its gate for a microsecond after the bias starts, which the signal pair's gates pass and the replica's do not. A 20 kOhm tail filter would settle fast but raised the noise at INP-INN from 3.39 to 4.71 mV rms at tt (detector_noise on a trial netlist), so the filters stay and are bypassed at power-up. Each attempt below ran the readiness bench or a probe copy of it through ``signoff sim``.

- The replica's gate network copied from the signal pair's, alone: 3.37 us at tt on the extraction.
- An NMOS switch across the balun's tail filter resistor, closed by an ideal window that ends 1.8 us after the start (schematics): 1.55 us at tt but 2.79 us at ss_cold, where the PTAT loop and the balun's reference node settle until about 1.85 us and the switch, its source near 0.85 V, has little overdrive.
- A window from a PTAT-mirror current onto a capacitor closed before 1.5 us at tt, because the start-up circuit pulls the mirror's gate low and the capacitor charges early.
- A window from 2.2 MOhm of poly onto 1 pF and two inverters, a low-Vt NMOS across the tail filter and PMOS switches across the squarer's filter and gate resistors: 0.49 to 1.23 us on the schematics, but 0.71 to 2.05 us on the extraction. The window's edge took some 200 ns, and in that slow regime the switches on the signal and replica gates left them 1.2 mV apart at ss_hot.
- The same without the switches on the gates: 2.21 us at ss_hot, because the balun's common mode, which falls about 0.5 V as the bias starts, reaches the signal pair's gates and not the replica's.

The design now snaps the window's node to VDD once it crosses the first inverter's threshold, so its edges take about a nanosecond and each switch splits its charge evenly. NMOS on the two start-up nodes hold the node at VSS while either node is high, the switch across the tail filter is 4 um wide with a 2 um dummy on the opposite edge, and the signal and replica gates each have their switch. The figures are in the datasheet, Power-up.

That hold fails on a 5 us ramp, which no bench had run between the 1 us of the readiness row and the probes at 3 and 10 us. At ss_cold the window's node crossed the threshold with VDD near 1.2 V, before either loop carried its current, because the weak pull-ups cannot lift the start-up nodes above an NMOS threshold at that supply, and readiness took 3.45 us (a probe copy of the readiness bench, outside CI). No fix has been made; the figures are in the datasheet, Power-up.

Offset figures named the wrong bench
------------------------------------

Reading the open items against a clean-clone run found that the offset budget's reason, the README and the datasheet read the comparator's trip point from decode, which prints no offset_mv; the sensitivity estimate prints it. They now name it, and the budgets' figures come from that run (sigma 2.9 mV at tt over 16 samples, gain spread -7.0 to +5.9 dB).

Gain lost to the squarer's redraw
---------------------------------

The first drawing of the changed squarer put the replica's coupling capacitors between the signal pair's and the bias resistors, and the power-up switches above everything, so the trunks of gp and gn ran the height of the cell. The gain from the input port to the squarer input fell by 0.8 dB at 4 GHz at tt (31.67 to 30.87 dB, lna_gain on the extraction), and the model's sensitivity at ff_hot_low rose to 4.26 mV, over the specification's 4 mV, in a working ``signoff run signoff/tsumi.toml``. Each femtofarad on gp or gn costs about 0.045 dB there, because the balun's in-band gain is its gm over the load at SQP and SQN, which the gates load through the 1 pF coupling capacitors. The drawing now keeps the signal pair's gate networks next to each other (pairs, the switches of gp and gn in a short row, coupling capacitors, the other switches, resistors) and puts the replica's capacitors and the filter capacitor above them. The replica's resistors also moved into a band of their own, so that no lane runs beside those of gp and gn. The gain at 4 GHz is now 31.47 dB at tt against 31.67 dB before the change (lna_gain, ``signoff run signoff/tsumi.toml``), and the switches on gp and gn with their wiring cost about 0.15 dB of that (gain decks on the extracted cells with and without them). They stay, because without them readiness took 3.1 us at ss_hot. The model's sensitivity is 3.74 mV at ff_hot_low again.

Clock phase line
----------------

The line must cover one period at the fastest corner in 63 steps of at most 0.35 ns at the slowest, so its delay may move by at most 2.2 times over the corners. Each attempt below ran the clkphase_sweep bench, or a probe deck of its cells, through ``signoff sim`` or ngspice at the corners named.

- A tapped line of 64 steps, each two inverters into 43 kOhm of xhigh poly, with a 64 to 1 tree of pass gates behind the taps: its 620 transistors and 142 resistors took 14 ms of ngspice per time step, against 1.8 ms for the whole receiver, so every receiver bench would have run about eight times longer. Its operating point also failed: the xhigh poly's model has a body resistance that rises with the voltage across it, and the solver settled on a state with internal nodes near 1e14 V.
- Eight coarse steps of eight codes, tapped, and a fine section of four, two and one codes behind the coarse multiplexer, on the linear high poly with 5 fF MIM capacitors: each coarse tap drove the pass-gate tree behind it, whose capacitance slowed the second cell of each step fourfold and shortened the clock's high time by 0.7 ns a coarse step. The taps are now buffered.
- The same, buffered: the range was 8.2 ns at ff_cold against 19.5 ns at ss_cold, 2.4 times. A 1.6 um MIM capacitor is mostly perimeter, and it spans 1.56 times over the corners against 1.25 for the poly (probe deck of one resistor and one capacitor at each corner). Larger MIM capacitors or smaller inverters changed the ratio by under 5%.
- Gate capacitors in place of the MIM: the gate oxide's capacitance falls at the slow corner as the poly's resistance rises, so the line spans 1.72 times (10.5 to 18.0 ns). The fine stages then added 0.17 to 0.26 ns a code, because each stage's delay depended on the edge that the stage before it passed on. Each fine stage is now restored by two inverters, and the steps lie within 5% of one another at tt.
- Moving the code as the logic does, right after each falling edge of CLKS, the output showed 8 runts at ss_hot. ngspice's d_cosim adds 1 ns to each output by default, so the code changed 1.96 ns after the edge, at the end of the blanking, and the multiplexer's settling leaked through. The co-simulator's delay is now 10 ps and the logic's clock to output is modelled in the wrapper (0.8 ns in clkphase_steps, 0.5 ns in sync). A clock from a pulse source also stopped those runs with a time step too small where a source corner met a co-simulator event, so the mixed-signal benches take a smooth clock with edges of about 100 ps.

- With the spec's benches holding the code at 0 and CLK placed 3.2 ns early, the line's delay at code 0 at tt, CLKS rose 1.6 ns late at ss_cold and 1.3 ns late at ss_hot, because that delay passed a coarse step and three fine legs of RC cells and moved with them. decode at 10 mV counted 16 errors at ss_cold, and at 5 mV 16 errors at ss_hot (decode at those corners through ``signoff sim``). Code 0 now passes no RC cell: the first coarse tap is the input buffer and each fine stage's short leg is a gated buffer, which brings the delay at code 0 to 1.06 ns at tt, and the steps were trimmed again. Every decode holds at every corner, but CLKS still comes 0.58 ns late at ss_cold and ss_hot, where the filtered peak comes 0.14 and 0.24 ns late, so the sensitivity estimate at ss_cold rose from 3.23 to 3.81 mV (sensitivity_estimate, ``signoff sim signoff/tsumi.toml sensitivity_estimate --corner ss_hot,ss_cold,ff_cold --samples 0``).

The figures of the design are in the datasheet, Pulse synchronisation.

Benches of the clock phase line that could read as met
------------------------------------------------------

The review of the change found two figures that a dead circuit could pass. clkphase_steps counted runts and odd gaps between edges only, so a stepper that never moved the code would have left every edge clean and both rows met; measure/clkphase_steps.py now gives no figure unless the run visits all 64 codes (tests/test_sync.py holds a case with the code held). clkphase_sweep filled its table of delays from ``vector(64)``, whose entries are 0 to 63, so a code that ngspice left unmeasured would have carried a delay of up to 63 s into the range; the table now starts at zero, which breaks the range and the steps instead. A signoff sim run of the sync benches also found that sync_long set its rate offset only in a ``.param`` line, which signoff refuses as a parameter the deck never uses; the rate offset and the clock offset now sit in the source lines.

Mixed-signal runs that stopped at a co-simulator event
------------------------------------------------------

The first whole sign-off run with the clock phase line (``.ci/run`` on a clean clone of the commit that mended the model's block runs) lost five of the ten sync runs to a time step too small, at offset 5.9 ns at tt, ss_cold, ff_cold and ff_hot_low and at 0.7 ns at ff_hot_low, each at a node of the comparator's latch about 1.4 ns after a rising clock edge late in the run, where the wrapper's delayed outputs fall due. Each attempt below ran the failed tt run at 5.9 ns from its own folder, or ``signoff sim signoff/tsumi.toml sync -j 8`` over all 13 sync runs with the clock phase line's static current mended.

- The 1.4 ns moved from the wrappers' Verilog into the co-simulation model's delay: the single run finished (31 slots to LOCK, no bit error), but over all runs 8 of 10 stopped, and clkphase_steps with the same change stopped at 3 of 5 corners. Reverted.
- A co-simulator delay of 100 ps, and Gear integration: the single run stopped at the same instant.
- A shunt of 1 GOhm at every node of the sync decks: 11 of 13 runs finish and meet their rows (22 to 55 slots to LOCK, no bit error, eye 34.4 mV at 0.7 ns at tt), but both runs at ff_hot_low still stop, at 480 and 871 ns.

The shunt stays, and the two rows that these runs feed stay listed as missed at ff_hot_low until the runs finish.

Static current in the clock phase line
--------------------------------------

Asleep and at every code below 24 the upper half of the coarse line is off, and its cells' outputs floated near mid-supply, so the five tap buffers behind them passed 9.4 uA each, 47 uA in all (operating point of clkphase alone at tt). While the clock runs, the cells' outputs are pulled low each cycle and the receive power barely moves (7.50 mW at tt before, 7.497 mW after, decode through ``signoff sim``), but with the clock held, as it will be asleep, the current stays. The buffers now sit on the upper half's header, and the line draws 7 nA with its clock held (the same deck).

Model block runs on the old receiver ports
------------------------------------------

The model bench instantiates tsumi_rx in its block runs, and its instance kept the ports from before the clock phase line, so the whole sign-off run of that change measured no model sensitivity and failed its goal and the LNA bias fault with it. The block runs now pass the phase code, CLKS and the clock lead of the other benches, the model bench has the clock phase line among its cells, and the comparator's noise is read at the edges of CLKS.

A decode that never read its log
--------------------------------

Reading the change back found that measure/decode.py, which serves decode, decode_long and readiness_decode, computed its figures from the waveform file alone. A run whose operating point had fallen back to a transient one, or whose transient stopped early but still wrote the points it had, would have been scored. It now reads ngspice's log as the other measures do and gives no figure on an error, an aborted run or a transient operating point (tests/test_decode.py holds the cases). No decode run of the whole sign-off run of the model's mended block runs shows any of these in its log.

CI past its two-hour limit with the clock phase line
----------------------------------------------------

CI's run of the commit that listed the clock phase line's step at ff_passives_high stopped at its limit of 7200 s inside the tsumi sign-off, after lna_core and squarer had passed. Nothing but documents had changed since the last run that passed, in 6552 s. The clock phase line brought 229 of the receiver's 333 transistors, and every receiver bench evaluates them at each time point: a sensitivity run, about 26 s before the threshold searches and the line, took 15 to 21 minutes of one core (clean-clone ``.ci/run`` of the commit that documented the 5 us ramp, on 8 cores, stopped in its sync runs after 4.2 hours). In that run the estimate's 69 runs took 21.2 of the 31.7 CPU hours spent, and the 48 over samples at ss_hot, ff_hot_low and ss_cold alone 15.2. That row, missed and listed, moved to ``make extremes``, so CI no longer runs it, and the list of open items keeps its figures. Probes of the estimate deck at tt gave no cheaper run that kept its figure: a maximum time step of 25 or 50 ps in place of 10 ps read the 1 mV pulse 6% and 12% low at its edge, and KLU in place of the default solver took the same time.

The clean-clone ``.ci/run`` of that change, on the same 8 cores, spent 153 minutes in the tsumi sign-off's spec check and ended it in error on time-outs, not on a row: four of the five model runs passed the bench's 20-minute time-out, and readiness_decode its 40 minutes, among seven other runs. The run was stopped in its faults. The model run at tt took 17.5 minutes beside one other run (``signoff sim signoff/tsumi.toml model --corner tt``), and readiness_decode, which simulates 3.3 us of the receiver at a 10 ps step, passed 40 minutes there too (``signoff sim signoff/tsumi.toml readiness_decode --corner tt``). Their time-outs are now 60 and 120 minutes, which end a hung run and judge nothing. The model's rows are the lock's and already come first; readiness_decode's row and sync_drift's, the other long single run, now lead the project's own rows in signoff/tsumi.toml, because the sign-off starts runs in the order of its rows and a long run started last ends the check alone. The spec check on these 8 cores still takes about 19 CPU hours and two and a half hours of wall time, so CI's limit holds only on a faster machine, like the one that passed in 6552 s; the estimate's 49 threshold searches, nine tenths of each of its runs (a probe at tt: 15 s each against 72 s for the long transient), are where more time would come from.

CI's runs of the time-out change and of the commit after it stopped at the limit too. CI runs on the 8 cores of the machine that made the change, so the sign-off has to fit there. Three changes followed. The estimate's searches now start at 4 mV and walk to the neighbouring amplitudes only until both sides of the swing at which the BER crosses 1e-3 are searched, since the estimate interpolates between those two alone: at tt 33 of the 49 transients gave the same 2.4935 mV in 10 minutes beside four other runs (``signoff sim signoff/tsumi.toml sensitivity_estimate --corner tt``). The model bench sweeps the baseband's compression in a deck of its own at the receiver's operating point. Inside the whole receiver the 301-point sweep took 230 s and read 2% low at a 30 mV input (0.604 V against 0.616 V, which an operating point at that input and a sweep in 30 mV steps in the same deck both gave); alone it takes 1 s and reads 0.616 V. The fitted limit and the model's figures at tt are unchanged (2.70365 mV and 0.751 dB, ``signoff sim signoff/tsumi.toml model --corner tt``, 12 minutes alone). Readiness and synchronisation at the four corners other than tt, the estimate over samples at tt, and decoding right after power-up moved to ``make sweeps``, and each stands in the list of open items with its last figures.

The clean-clone ``.ci/run`` of those changes here ended the tsumi spec check OPEN after 70 minutes, with only the listed rows missed and the estimate unchanged at every corner (1.69 to 3.81 mV). Its faults check then ran the five model runs of lna_bias_mirror_half one after another, 12 to 14 minutes each, because it runs a fault's rows one run at a time and every corner of a row even after one has failed it. The fault gave 3.99 mV at tt, within the row, and 6.29 mV at ss_hot, and the run was stopped in its third model run, 108 minutes after it began. The fault now fails a row of the project's own, sensitivity_ss_hot, the model's sensitivity at ss_hot alone, which the locked row also judges there. The readiness row and the sync rows now follow sync_drift at the head of the project's rows, because the sync runs had started last and ended the spec check alone.

Start-up fault patches stale after a comment edit
-------------------------------------------------

The commit that documented the 5 us ramp rewrote the power-up window's comment and the hold transistor's comment in the bias block, and the two start-up fault patches, which remove the hold with each start-up branch, no longer applied (``patch`` rejected one hunk of each). The faults check then failed with an error on both. No CI run reached the faults check between that commit and the clean-clone ``.ci/run`` of the change that moved the LNA bias fault to sensitivity_ss_hot, which showed it. Both patches were made again from the bias block as it stands, and each patched copy misses the start-up row (``signoff sim signoff/tsumi.toml startup`` on a patched copy): without the constant-gm loop's start-up no figure comes at four corners and 4.63 us at ff_hot_low, against 2 us, and without the PTAT loop's no figure comes at any corner.

Statements without their runs in the CI-time change
---------------------------------------------------

Reading the change again showed two statements that named no run or claimed one that was not made: the README gave the walked estimate's figure without its run, and the open item of the estimate over samples at tt spoke of 16 walked runs, which have not been made. Both now say what was run.
