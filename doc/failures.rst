Design failures
===============

Each entry is a failure met while designing, with its cause and the fix or the reason it is still open.

Trim gain differs between comparators
-------------------------------------

The trim bench at tt found the largest step 0.67 LSB (slice 15) and the smallest reach 73 mV (slice 0 downward), against 0.5 LSB and 90 mV.
The coarse ladder was graded for equal steps on one slice, on the assumption that every slice's threshold moves alike with Vcal.
It does not. The shift from M3 scales with the square of M2's overdrive at the switching point and with M2's share of the inverter's transconductance, so a slice that switches near 1.12 V trims about 1.6 times as far as one near 0.90 V over the same Vcal window.
Scaling the widths of a slice changes nothing to first order, so the spread cannot be sized away while M3 stays a copy of M2.
The taps are graded for equal steps on slice 8, with the mid tap and the step chosen to trade the largest step of any slice against the smallest reach at tt. Both rows stay missed at tt and open.

A DC sweep of lone first-stage inverters at tt (M3 a copy of M2 at L = 0.3 µm, the PMOS width set for each target at Vcal = 0.83 V) shows that the spread is not a plain scale factor.
Moving Vcal down to 0.71 V raises a slice near vcm by 147 mV and one near vcm + 0.22 V by 152 mV, but moving it up to 1.19 V lowers the first by only 60 mV and the second by 107 mV.
Above its mid code a slice approaches the threshold it would have with M3 shorted, and that limit lies closer for a slice that carries less current at its switching point.
So the lower slices' downward reach and the upper slices' largest step pull the mid tap in opposite directions, and no grading of the shared taps meets both while every M3 copies its M2.

Coarse ladder window does not follow the comparators over corners
-----------------------------------------------------------------

At ss (1.71 V, −40 C) the trim bench found a reach of only 29 mV and steps of at most 5 mV, with untrimmed errors near −52 mV at mid code, while at ff the largest step was 1.08 LSB.
The window's bottom is the replica diode's gate voltage at the ladder's own current, the ladder's current.
The comparators' current at their switching points falls far more from tt to ss cold than the ladder current does, so at ss the diode sits above the Vcal range in which M3 limits the slice current, and the whole window lies in M3's flat triode region.
The fix needs a ladder current that tracks the slice current, for example a self-biased replica inverter mirrored into the ladder, which brings a start-up row with it. The rows at ss and ff stay open.

xschem drops a leaf's parameters
--------------------------------

A leaf netlisted as the top cell with ``top_is_subckt`` has no parameters on its ``.subckt`` line, so the array's per-slice PMOS sizes were ignored.
The netlisting rule now appends the parameters of the cell's symbol template (xschem/subckt_parameters.py).

DC threshold sweeps were too slow with the trim muxes in the circuit
--------------------------------------------------------------------

One DC sweep of the array with its sixteen trim muxes took several minutes, and an operating point of the coarse ladder with the muxes about a minute, because Newton iterations start over on thousands of mostly idle devices.
Vcal is now taken once for every code from an operating point of the ladder loaded by one trim mux per code, and each slice, on its own input behind an offset source, is swept over 40 mV around the threshold that the sweep before it found.
Gates draw no DC current, so the mux's output voltage is the same whichever slice it drives.

vlnggen cannot build the cosimulation wrapper
---------------------------------------------

ngspice's vlnggen handles ports of at most 32 bits, and the wrapper's output vector has 93, so its compile fails while ngspice still exits 0.
rtl/Makefile.cosim repeats vlnggen's steps itself with the port tables written one 32-bit word at a time, and checks the generated port declarations.

The msb's trim search read the previous trial
---------------------------------------------

In the first whole-converter run at tt the msb's search ended near code 3 and the fine comparators were folded the wrong way during their own searches.
The early msb latch captures 0.7 ns after the falling edge that applies each trial code, when Vcal has barely started to move, so every decision the search read belonged to the trial before.
The msb slice's own latch now captures on the rising edge, like the fine slices', and feeds dec0 to the sequencer, while a separate early latch on the same gain-stage output drives only the fold select.
The msb and its dummy were also made four times wider, because the capacitor does not mind the load and the early latch leaves the comparator 0.7 ns.

The coarse ladder settled over hundreds of ns
---------------------------------------------

The taps were still moving by tens of mV 400 ns after enable, because every tap carried the first-level gates of sixteen trim muxes sized for fast Vcal settling (a 4 µm NMOS and a 20 µm PMOS each) and the ladder ran at 8 µA.
The first mux level is now near minimum size, and the ladder runs at 32 µA with a replica diode four trim devices wide, which keeps the window where it was.

The whole-converter transient took over 3 s per ns
--------------------------------------------------

The first system deck drove the inputs with a PWL of 0.2 ns points, and every PWL corner is a breakpoint after which ngspice restarts with small steps, so the run took 32 time points per ns.
The inputs are now a smooth source expression and the decks use the KLU solver, which together cut a 40 ns section from 137 s to about 35 s.

The sequencer was never loaded
------------------------------

d_cosim opens its library with the path as written, and a bare file name is searched on the library path rather than in the run folder, so the first transient ran with no sequencer and only printed a message.
The model now names ./sequencer.so, and the benches treat any such message as a failed run.

The first sign-off run lost every system transient to a missing vector
----------------------------------------------------------------------

The system deck saved only the nodes it plots, and the trim registers, which its measure statements read after the transient, were not among them, so all six runs failed after an hour each with "no such vector".
The trim registers are now saved as well, and a 60 ns copy of the deck with every measure moved inside it ran without error before the next full run.

valid read high at time zero
----------------------------

The cosimulated sequencer's outputs read 1 for about 0.2 ns before its first evaluation, so valid crossed mid-supply twice before power-down and the enable-to-valid measurement stopped with an error.
The measurement now looks for the rise of valid after enable only.

The DC thresholds came from another mismatch sample
---------------------------------------------------

The first system bench swept the thresholds on a separate deck of bare slices.
Mismatch is drawn device by device in the order in which the netlist is expanded, so those slices had other offsets than the converter that had calibrated itself, and INL after trim came out worse than before it.
The sweeps now run on the converter's own netlist, instantiated exactly as in the transient, with ideal sources holding the sequencer's outputs at the codes under test and forcing the bus and the MSB's capacitor node.
A run outside signoff must use its start-up file, because without ngbehavior=hsa the draws differ as well.

Power-down current of 120 µA
----------------------------

The system bench at tt drew 119 and 126 µA in power-down against 2 µA.
With the header open the taps can discharge only through the replica diode, which stops conducting near its own threshold, so Vcal fell from 0.83 V to only 0.64 V in 150 ns.
M3 stays on, and every inverter, whose input rests at the bus level near its threshold, draws its crowbar current.
A switch that pulls the top of the string to vss while the header is open would take every tap to vss through the string.
It is not fitted yet, because it also deepens the recovery that the wake row already misses.

Vcal takes about 250 ns to recover after wake
---------------------------------------------

At tt, 100 ns after en rose, slice 5's Vcal was still 46 mV below its calibrated 0.83 V, which is 3.2 LSB of threshold.
The taps in use carry the mux trees of the slices that select them, an estimated 1 pF in all, and recharge through tens of kΩ of string at 32 µA.
A string of lower resistance, or one kept near its level during power-down without drawing current, is needed together with the power-down fix above.

Thresholds after trim sit below their targets
---------------------------------------------

The DC thresholds at the sequencer's codes lie 0.2 to 1.0 LSB below their targets at tt, about 10 mV at the gate, where a SAR search should leave them up to one step above.
The search trims the decision latched at the end of the evaluation half cycle, and a slice whose input is a few mV above its DC threshold does not resolve in that time.
Charge injected on the bus when the fold switch closes shifts the clocked decision as well, and the two have not yet been told apart.
The spread of this offset between slices, with the 0.67 LSB trim step, gives one missing code at tt.

A replica header moved the trim window
--------------------------------------

The first replica loops had their sources behind a 8 µm header that also fed the followers, and it dropped 37 mV at tt.
Every replica's threshold fell with its supply, so each loop lowered its tap and every slice sat about 43 mV above its design point.
The followers now have a header of their own, and the replicas' header is 40 µm wide and drops under 5 mV.

The replica loops woke in 200 ns at ss cold
-------------------------------------------

With each loop's output parked at vss in power-down, the replica's PMOS had to charge the 0.1 pF compensation and the follower's gate from zero, which at ss cold took about 150 ns.
Parking the output at vdd made the taps overshoot, and they then fell only through the sink resistor.
The output is now parked at vref, close to its operating level at every corner, and each loop has twelve replica copies, which settle the taps within 1 mV in about 30 ns at tt from the power-down operating point.

The loops crossed over at 300 MHz
---------------------------------

With 0.1 pF on each loop's output the crossover was 240 to 300 MHz and the phase margin 29 to 40 degrees at tt, because the tap's own pole behind the follower sits near 150 MHz.
The compensation is now 0.4 pF, for 40 to 100 MHz and at least 62 degrees at tt.

The wake bench started from a state no circuit reaches
------------------------------------------------------

The first wake bench set every tap to zero and started the transient with uic, so every other node also started at zero and the supplies' first step kicked the taps to 0.9 V.
It now starts from the power-down operating point, in which the taps are at vss, as after a long sleep.

The lowest comparators drifted away from slice 8 over the corners
-----------------------------------------------------------------

With one ladder pinned by a replica of slice 8, the msb and comparators 1 to 3 sat 54 to 89 mV above their targets at ss and up to 39 mV below them at ff, and their steps reached 9.2 mV at ss.
Their thresholds lie near vcm, where the first stage's balance moves differently with the corners than at vcm + 110 mV.
They now trim on a second ladder pinned by a replica of slice 2, with references that run below vcm on a return string.

Two pins left a curvature that changes sign over the corners
------------------------------------------------------------

With the ladder pinned only at its ends, the steps rose with the code at ss cold, where the trim device runs near weak inversion, and fell with it at ff, where it runs in strong inversion, so no grading suited both.
A third replica loop now pins the middle code as well, which leaves each half with about a quarter of the curvature.

The low ladder's halves were unequal
------------------------------------

The low ladder's last pin was 17 units below its middle while the high ladder's was 16, so its upper half was 6% steeper and its steps reached 8.3 mV at ff.
The pin now sits 16 units below, 15 codes from the middle.

The sink resistors were under 5 kohm
------------------------------------

The sinks were drawn as 20 µm of res_high_po_1p41, taken for 12 kΩ, but that poly is about 230 Ω per µm, so each follower sourced about 100 µA and both ladders drew 0.57 mA at tt.
They are now 16 µm of res_high_po_0p35, about 17 kΩ.

The msb's wider devices fell in other model bins
------------------------------------------------

The msb was drawn as single fingers four times a fine slice's width, and the kit's narrow-width bins gave it another threshold and trim curve, 36 mV off at tt and 104 mV at ff.
It is now four fingers of a fine slice's devices.

The planted trim fault stopped working
--------------------------------------

The first planted trim fault swapped the labels of the trim mux's s3 and s4 input pins.
xschem writes a leaf's port list from its symbol and names the nets after the labels, so the swap renamed both ends alike and the netlist did not change; the trim bench gave the same 0.463 LSB with and without it.
The fault now wires the first-level switches of taps 3 and 4 to each other's tap, which the trim bench catches at tt with a largest step of 0.897 LSB.

Transmission-gate trim trees could not settle in a half clock
-------------------------------------------------------------

The 32:1 trim mux of lvt transmission gates took 18 ns at ss cold to settle within 0.1 mV after a select change from code 31 to 16, against the 5 ns that each trial of the search gives Vcal.
Near 0.95 V a 1/4 µm gate is 5.9 kΩ with about 2.6 fF per terminal, and five levels in series give about 45 times that product whatever the sizing (9.2 ns with 1/4 µm gates, 8.0 ns with 2/8 µm).
The tree is now built of native thick-oxide NMOS switches, which have no dead band in the window and settle in 2.7 ns at ss cold with 82 devices a mux instead of 140.

A native switch of 120 µm had no model
--------------------------------------

nfet_03v3_nvt at W = 120 µm with six fingers stopped the fine ladder's netlist with "could not find a valid modelname", because the kit's native bins end at a total width of 101 µm.
The fine ladder's top switch is 100 µm in five fingers.

Doubling the fine ladder's current unbalanced vcm
-------------------------------------------------

With the fine ladder at twice its current, to bring the reference path within 1 kΩ, the 50 Ω vref source became a larger share of the string, and the return string drew 3.2 µA more than the ladder supplied at tt.
The return units are 19.73 µm long instead of 19.32 µm, which leaves 0.33 µA at tt.

The first sample on the top fine tap was short at ss
----------------------------------------------------

With 40 µm switches at the fine mux's tap level, the first sample of tap 15 was 0.13 mV low at ss, while with an ideal source on the fine node it was settled.
The error scaled with that width (0.18, 0.13 and 0.02 mV for 20, 40 and 80 µm), and its mechanism was not found; the tap level is 80 µm.

Each fine slice's first stage began its decision far from its switching point
-----------------------------------------------------------------------------

The decision bench found the clocked decision 30 to 34 mV above the dc threshold at tt and 37 to 47 mV at ss, because the bus reset left each slice's first-stage output hundreds of mV from its gain stage's switching point and half a clock was too short to resolve from there.
A small switch now shorts each fine slice's first-stage output to its gain stage's output from phi_m until a buffer delay after the fold, which leaves 0.9 to 4.5 mV at tt.
The bootstrapped sampling switch's turn-off charge, 5.5 to 6.2 mV on Cs1, is cancelled by a 3 fF capacitor stepped after the switch opens, which leaves +1.4 mV at ss and −2.1 mV at ff because the capacitor's charge follows vdd and the switch's does not.

The decision bench's first dc sweep took 8 minutes
--------------------------------------------------

With the clock stopped, every point of a dc sweep of the whole forced array needed gmin stepping as the early latch and the fold logic flipped.
The bench sweeps lone slices sized as in the array, which gives the same thresholds in 8 s.

The decision bench's search stuck near its first step
-----------------------------------------------------

A slice's first decision in a block was made on the previous block's level, and the search then ran to the edge of its range.
Each block now begins with a settling cycle. With every Vcal at mid code the msb also sat above comparator 1 at ss, so the early latch folded Cs2 and the fine searches read vcm; the msb's Vcal now sets its threshold lowest outside its own blocks, as after its trim.

XSPICE devices set trtol to 1
-----------------------------

ngspice lowers the truncation tolerance from 7 to 1 in any deck that holds XSPICE devices and reports it once in the log, and .option trtol does not change it.
The system transient therefore took 16.7 time points per ns where 6.8 would do, and loosening trtol seemed to gain nothing.
The system deck sets xtrtol to 7, which less than halved the iterations. Against trtol 1 it moved one trim code at tt (comparator 4 of sample 1 ended one code lower) and the figures that follow from it.

Device bypass moved the wake and sleep figures
----------------------------------------------

.option bypass=1 saved 11 to 34% of the system transient at tt, but moved wake_error_lsb by 0.25 LSB, pd_current_ua by 1.5% and two ramp codes in sample 2, because slow tap recovery and leakage are what it skips. It is not used.

Every dc sweep of the converter began with a full operating point
-----------------------------------------------------------------

On the whole converter the first point of a dc sweep took about 1,300 Newton iterations, more than the sweep itself.
The msb's capacitor node now follows the bus through a bench source, so that one sweep a code set serves all sixteen comparators.

The trim bench took 27 minutes at ss cold
-----------------------------------------

The trim bench's dc sweeps of sixteen lone slices took about 400 Newton iterations a point at ss cold, where the slices' gain is highest.
Each slice's input is now held by a bench servo at the level where its gain stage's output crosses vdd/2, and one operating point a code set gives every threshold, within 0.06 mV of the sweep's, in 42 s.

The msb's decision followed earlier samples at ss
-------------------------------------------------

The msb tracks Cs1 with no reset, and at −40 C its first-stage output slews only 0.03 to 0.06 V/ns, so its decision followed the samples before it and, within about a millivolt of the early latch's threshold, the fold that the early latch had chosen.
The decision bench's search for it ran to the edge of its ±16 mV range, and the early latch's wrong folds spoiled the fine slices' searches in the same run.
The msb and its dummy are now preset like the fine slices, for two delay buffers after the output latch captures.

A fixed compensation capacitor did not follow the sampling switch
-----------------------------------------------------------------

A capacitor stepped to vdd injects a charge that follows vdd, while the bootstrapped switch's charge follows its threshold and mobility, so the pedestal on Cs1 went from +1.4 mV at ss to −1.8 mV at ff.
The 6 fF capacitor is now stepped by an nfet_01v8 follower of the switch's own type, which leaves −0.2 to −1.0 mV.

The preset leaves each fine slice at its gain stage's switching point, not its latch's
--------------------------------------------------------------------------------------

The preset sets each gain stage's output to that stage's own switching point, while the output latch decides at its input's switching point.
At ss, comparator 8's gain stage moved its output from 0.52 to only 0.88 V in 3 ns with 16 mV of overdrive, and the latch read the wrong side, so the clocked decision lies 12 mV above the dc threshold there.
A faster gain stage without a matching switching point gave −22.6 mV and was not kept. Presetting to the latch's switching point is still open.

The early latch read the msb's preset and not its sample
--------------------------------------------------------

Once the msb was held at its switching point through tracking, amp0 started each decision at its gain stage's switching point and had to reach the early latch's own within about 1.2 ns.
The decision bench found the early decision 8.0 mV below the dc threshold at tt and 5.8 mV at ff, and at ss its search ran to the edge of its 16 mV range.
The early latch now reads amp0 through an inverter of the msb's gain stage sizes, which switches where amp0 is held, and takes Q_N.
That leaves +0.7 mV at tt, +0.3 mV at ss and +1.3 mV at ff.

A second gain inverter in the fine slices did not help
------------------------------------------------------

An inverter of the gain stage's sizes between amp and the output latch, with the latch's Q_N as the decision, moved comparator 8's clocked decision from +30.3 to −11.5 mV at ss but from −1.5 to −13.5 mV at tt.
Its output is not preset, so it starts each decision from the gain stage's preset level amplified once more, and it is as slow as the gain stage at ss cold.
Four fingers of it gave −22.2 to +17.2 mV at ss, and a switch that also shorted its input to its output, so that it started at its own switching point, gave +14.8 to +37.8 mV, since the latch's switching point was then as far as before.

A dummy on amp did not take back the preset's release kick
----------------------------------------------------------

Releasing the preset pulls amp down by about 116 mV at ss in a lone slice, and amp has not recovered 3 ns later.
A dummy of half M6's width on amp, driven by preset_b like M9 on x, moved the clocked decisions at tt from −0.15, −1.48 and −3.00 mV (comparators 1, 8 and 15) to −3.9, −6.2 and −5.0 mV, and a dummy of M6's full width to −11.6, −12.2 and −7.9 mV.
At ss both left comparator 8's search at −22.9 mV, where it sticks at the same level with either size.
The kick is therefore not M6's channel charge alone, and the dummy was not kept. The fine slices' clocked offsets stay open with inl, dnl and missing_codes.

The system bench read the wake error at one point of the clock
--------------------------------------------------------------

The first wake measurement compared each Vcal 100 ns after wake with its value at a clock edge during the sine, and gave 2.77 and 3.47 LSB at tt and 4.42 and 4.59 LSB at ff.
The two points lay at different phases of the clock, and the slices' kickback moves Vcal by 5 to 43 mV peak to peak within a period, so the figure was mostly that ripple.
Each Vcal's mean over one clock period with the input at zero, 100 ns after wake against the last period before power-down, gives 0.07 to 0.18 LSB at every corner.

The high ladder's bottom loop was slow at ss cold
-------------------------------------------------

With 0.4 pF on every loop, the reference bench's error 80 ns after enable was 1.21 LSB at ss against 0.25, and in the system bench comparators 14 and 15 were still 2 mV of Vcal from their calibrated level 100 ns after wake.
The high ladder's bottom replica holds tap 0 in weak inversion at ss cold, where its loop crossed over at only 1.6 MHz while at tt it crossed at 39 MHz.
That loop alone now has 0.14 pF, which gives 4.5 MHz at ss and 0.17 LSB at 80 ns, and keeps 52 degrees of phase margin at ff, against 47 degrees with 0.11 pF.

Kickback moves Vcal within every clock period
---------------------------------------------

The trim mux's output is 10 to 23 kΩ with little more than M3's gate on it, and each first stage's swing couples back through that gate.
Over the system bench's sine the largest ripple of Vcal within a period was 5 to 13 mV on the fine comparators and 39 mV on the msb at tt, so each threshold moves with the input and with its own decision.
It is not fixed. A capacitor on each Vcal would hold it, but slows the trim mux's settling within the search's half clock, so the search would need longer trials.

DC thresholds of the whole array did not converge quickly
---------------------------------------------------------

The trim bench was to take its 32 codes from the extracted array rather than from lone slices.
A servo that held one selected slice's amp output at vdd/2 on the shared bus took 187 s for the sixteen slices of one code at tt, and eight of its sixteen operating points failed.
A dc sweep of the bus with the latches' clocks low took 260 Newton iterations a point at tt, because each latch's master follows an amp output through its transition, and at ss cold one sweep ran past ten minutes. With phi_l and phi_m high the masters hold, and the same sweep at ss cold took 1244 iterations for its 250 points.
The array bench uses that sweep, once, at mid code. Thirty-two such sweeps in every trim run would cost more than the CI's budget, so the trim bench still measures lone schematic slices. Capacitance-only extraction does not move a DC threshold, but the extracted devices carry their own mismatch draws, which the trim bench does not see.
For the crossing runs outside CI the array bench sweeps the bus at every code. With a 0.5 mV step the 32 sweeps at tt and 85 C ran past 49 minutes on one sample and were stopped. Splitting each fine comparator's input off the bus in a copy of the extraction and holding it with its own servo, as the trim bench holds lone slices, gave no operating point, since gmin and source stepping both failed on the whole array. Sweeping all sixteen split inputs together within 12 mV of their thresholds took 1.6 s a point, because every slice then sits in its high-gain region at once.
The bench now sweeps the shared bus at every code in 2 mV steps, as at mid code, and reads each threshold from a cubic through the four points about its crossing, which puts a test transition sharper than the step within 0.05 mV. At tt and 85 C and at ff and 1.71 V some slices lay above vcm + 0.35 V at codes 0 to 5, so the sweep at every code now reaches vcm + 0.5 V. Each sample then took about an hour on a loaded machine.
At ss and 1.89 V and at tt and −40 C the first code's sweep took 7 to 9 minutes, and the runs were stopped. Those two crossings stay open on the extraction.

The drawn fold selects were too slow for the preset release
-----------------------------------------------------------

On the first drawing of the array the system bench at tt, run outside CI, gave SNDR 22.95 and 19.68 dB, a worst code error of 3 and 4, INL 3.69 and 3.05 LSB, and clocked offsets that grew from about −10 mV on comparator 1 to 33 and 44 mV on comparator 15, with the msb's at 46 and 40 mV.
The decision bench on the same extraction, with nominal devices and ideal Vcal, put comparators 8 and 15 at +22.8 mV and beyond +29.5 mV, where the schematic gave −1.5 and −3.0 mV.
The fold and preset logic stands beside the msb, so that amp0 stays short, and s1, s1b, s2 and s2b run about 90 µm to the fold switches with 16 to 22 fF each. They came from an and2_1 each, and each inverse from an inv_1 after its select. With those four nets' wire capacitance removed from the extraction, the same bench gave +2.6 and +4.0 mV.
The same run showed 3.1 fF from phi_l onto vcal0 through the dummy's vcal track, 140 µm of met3 beside the clock rail. That track now runs on met4 6 µm above the row.

Three changes followed, each measured with the decision bench on the extraction at tt (`python3 -m gumflash.decision --array build/extracted/cmp_array.spice`).

1. Each select and its inverse now come from their own gate in parallel, an and2_4 and a nand2_2 for S1, an and2b_4 and a nand2b_2 for S2, so that s1b no longer waits on s1. The selects reach the switches 0.22 ns and their inverses 0.13 ns after phi_f. Comparators 1, 8 and 15 moved to −21.4, −11.5 and −0.8 mV, and the early latch read −10.0 mV. The preset of the fine comparators, an and2b_1 on fifteen preset switches and 120 µm of met3, was now the slow edge: it reached only 1.35 V, 0.7 ns after phi_f.
2. The fine preset now comes from an and2b_4. It stands at 1.76 V when the selects switch and falls within 0.3 ns. Comparators 1, 8 and 15 read +0.55, +7.6 and +10.2 mV. The system bench at tt on this extraction gave SNDR 23.84 and 27.75 dB, a worst code error of 3 and 2, INL 1.59 and 1.58 LSB, DNL 1.39 and 1.78 LSB and no missing code, with clocked offsets of 2.9 to 25.0 mV.
3. The msb's preset, an and2_1 on the msb's and the dummy's preset switches over 140 µm of met4, released the msb 0.3 ns late, so that the early latch read amp0 before it had moved. A buf_4 now drives it. The early latch moved from −10.0 to −4.0 mV and the msb read +0.39 mV.

What remains is the release of the fine comparators' preset. The preset rail on met3 crosses each comparator's input column, 2.8 fF onto the bus in all, and its falling edge knocks the bus down by about 20 mV, which the bus then recovers through S1 over about 0.5 ns. At the release the bus has also covered only 72% of its step, against 99% on the schematic, since the extracted bus carries 105 fF. Each comparator resolves from that moving bus. Its speed follows its trim, which is the likely reason that the clocked offsets spread from slice to slice; that has not been shown. Comparators 1, 8 and 15 stand at −0.16, +7.3 and +10.1 mV after the third change.
An ideal delay of 0.25 or 0.5 ns added to the release in a copy of the extracted netlist, outside the product, did not help: every decision ran to the edge of the bench's search, about 28 to 36 mV off, for a reason not found.

The extracted array does not convert at ss
------------------------------------------

The signoff run of signoff/gumflash.toml at revision 049c199, outside CI, put the system bench on the extracted array at every corner. At tt it gave SNDR 25.88 and 26.91 dB and at ff 30.10 and 28.88 dB, but at ss −9.52 and −3.84 dB, with worst code errors of 16 and 31 and a charge-sharing gain of 0.997 and −0.876 against 0.90 at tt.
The decision bench at ss on the same extraction put the msb at −28.1 mV and comparators 1, 8 and 15 at +29.1, +30.0 and +31.1 mV, at the edge of its search, with the sampling pedestal on Cs1 at −6.0, −31.8 and −46.1 mV at their levels, where the schematic gives −0.2 to +0.3 mV. The bootstrapped reference switch therefore no longer tracks Cs1 at ss cold on the drawn array, by more the higher the level.
A transient of the same bench at ss on the extraction, with the fine source 150 mV above vcm, shows why. When phi_sc rises, the bootstrap capacitor's top plate, charged to 1.71 V, shares its charge with the boost node and settles at 1.34 V, and boost stays between 1.32 and 1.41 V from 1.75 to 0.75 ns before the sampling edge, within 4.4 ns of tracking. xinput, whose gate is boost, then has about 0.35 V of gate drive over an input near 1.0 V, below its threshold at ss cold, so the bottom plate stays within 0.1 V of vss and the switch is not bootstrapped. It lifts only in the last nanosecond, and Cs1 moved from 100 to 104 mV over the phase instead of to 154 mV. The extraction adds about 10 fF of wire to the boost node (3.3 fF of it from phi_scb) and 7 fF across the capacitor's plates, against 133 fF of bootstrap capacitance.
The same transient on the schematic array shows phi_sc rising within 0.25 ns and boost reaching 2.34 V, while on the extraction phi_sc takes about 1.25 ns to rise. The drawn phase trunks along the array's bottom edge carry 42 to 58 fF of wire each, against the 40 fF of gates that clock_gen's nor2_4 was sized for, and phi_sc runs beside phi_scb, which falls as it rises.
With nor2_8 for phi_si and phi_sc in clock_gen, the decision bench at ss on the extraction put the pedestal on Cs1 at +0.8, −2.5 and −9.4 mV at comparators 1, 8 and 15, but those comparators still decided at the edge of its search, the msb at −24.2 mV and the early latch at −16.0 mV. At tt it moved little (the msb +1.03, the early latch −3.99, comparators 1, 8 and 15 at +0.29, +8.77 and +11.26 mV).
The phase trunks now run in the order phi_si, phi_sc, phi_sib, phi_scb, so that no phase lies beside its complement, and in each mode the pair between them is static. With that order and the nor2_8 drivers, the same bench at ss put the pedestal at +1.43, +0.10 and −3.54 mV, and both are in the product. The fine comparators, the msb and the early latch at ss still decide at the edge of the search, as on the schematic.
That pedestal is read at the end of tracking and hides how late the reference switch starts. A transient of the decision bench's deck at ss on the extraction at revision dc9453d, with the fine source stepping from vcm to 150 mV above it as phi_sc rises, shows boost taking 1 ns to reach 1.0 V and then stalling near 1.4 V, where the bootstrap capacitor's 133 fF shares its charge with about 31 fF on the boost node. The bottom plate stays within 0.14 V of vss for 2 ns, because xhold_n, a minimum device whose gate follows boost through the cascode, releases xground only slowly while xinput, half a micron wide, pulls against it. Cs1 starts to follow the source about 3 ns into the 4.5 ns phase and reaches it only as the phase closes.
In a copy of that extraction, outside the product, xhold_n at 2 µm let the bottom plate rise 1 ns earlier and Cs1 follow from about 2 ns into the phase, reaching the source 0.5 ns before the phase closed. Every sampling switch now has xhold_n and xconnect at 2 µm. On that drawing's extraction boost reaches 1.18 V 0.55 ns after phi_sc, Cs1 follows from about 1.5 ns into the phase and settles 1 ns before it closes, and the decision bench reads the pedestal at +2.0 to +2.8 mV at every corner and level, where it was −4.1 to +2.5 mV. The decisions themselves moved by under 0.4 mV.
What remains at ss is the fine comparators' own clocked offset, which on the schematic with the present preset gates also runs to the edge of the search (The decision that calibration trims, in the README). The sampling fix is stronger phase drivers or phase trunks apart from their complements, and more bootstrap capacitance against the boost node's load.
The same bench on a drawing with the first change only (parallel fold gates, the minimum preset gates) gave the msb at −24.2 mV and comparators 1, 8 and 15 at +15.5, +33.2 and +36.7 mV with pedestals of −2.8, −28.6 and −43.3 mV, so the preset drivers do not cause it.
On the schematic at ss the two preset drivers cost margin. With the first change only the decision bench gave the early latch at +0.33 mV and comparators 1, 8 and 15 at +12.4, +39.1 and +7.9 mV. With the msb's buf_4 added, the early latch moved to +16.0 mV, and with the fine preset's and2b_4 as well, comparators 1 and 15 moved to +32.8 and +40.2 mV. An and2b_2 for the fine preset gave +16.5 and +32.8 mV, and an and2_2 for the msb's preset the same +16.0 mV on the early latch. A sharper preset release kicks the slow gain stages at ss cold harder, while on the extraction at tt the minimum gates are too slow for their wire. Both drivers stay, because the product is the drawn array and they mend tt there.

The array bench's sweep stalls at tt and −40 C on one sample
------------------------------------------------------------

At the crossing runs outside CI the array bench met its row at ff and 1.71 V (63.21 and 70.65 mV), ss and 1.89 V (39.45 and 42.08 mV) and tt and 85 C (39.56 and 40.57 mV), and at tt and −40 C sample 1 gave 44.93 mV.
Sample 2's sweep at tt and −40 C ran past signoff's ten minutes twice, once on a machine loaded by CI and once alone, while the same sweep at ss and −40 C finishes in under a minute. Its cause is not found yet.

The fold switch settled the drawn bus too slowly
------------------------------------------------

A transient of the decision bench's deck on the extraction, with the fine source 150 mV above vcm, timed each edge after clk fell. At tt the fold select crossed half supply 0.22 ns after phi_f and the fine comparators' preset released 0.60 ns later, when the bus had covered 74% of its step. At ss the select came 0.63 ns after phi_f, the release 0.55 ns after that, and the bus had covered 39%. The fold switch, 4.5 kΩ at vcm at ss cold, was sized for the schematic's estimated bus and not for the 105 fF that the extraction carries.
Copies of the extracted netlist, outside the product, tried each suspect with the decision bench at tt, from comparators 1, 8 and 15 at +1.65, +7.89 and +10.62 mV:

.. list-table::
   :header-rows: 1

   * - Change to the copy
     - 1
     - 8
     - 15
   * - each fold switch device doubled
     - +0.15
     - +4.05
     - +4.27
   * - the 2.8 fF from the preset rail to the bus removed
     - −0.74
     - +4.14
     - +4.86
   * - both
     - −0.64
     - +2.69
     - +1.75
   * - both, and the 0.24 fF from the preset rail to each x removed
     - +16.61
     - +27.51
     - +13.38

The last row shows that the rail's coupling onto x now takes back part of the charge that M6 leaves there, so the rail cannot simply be moved away.
The preset rail on met4 inside the comparators cut its coupling to the bus to 1.03 fF, but put 9 fF between it and the msb's preset track on the same layer, and the bench moved to +2.78, +11.11 and +9.77 mV. It was not kept.
The fold and reset switches are now drawn at twice the finger width, 2.5 kΩ at vcm at ss cold for the fold switch, and the array is 2.5 µm taller. On that extraction the bench gives comparators 1, 8 and 15 at +1.03, +4.24 and +4.16 mV at tt and +9.06, +2.92 and +2.45 mV at ff, where they were +5.62, +2.44 and +5.62 mV, and the msb at ff moved from +10.75 to +13.98 mV. The switches' channels load the bus, and the charge-sharing gain in that bench fell from 0.892 to 0.875 at tt and from 0.869 to 0.844 at ff.


A gain stage matched to the output latch did not mend ss
--------------------------------------------------------

The output latch's D input drives an inverter of a pfet_01v8_hvt and an nfet_01v8, both 0.42 by 0.15 µm, while the gain stage is a pfet_01v8 and an nfet_01v8 of 0.42 by 0.5 µm, so their switching points part over the corners.
A trial outside the product made the fine comparators' gain stage a copy of that inverter, and the msb's M4 and the early inverter's pmos pfet_01v8_hvt at their own sizes.
On the schematic the decision bench at ss moved comparators 1 and 15 from +32.32 and +35.48 mV to −1.90 and +9.80 mV, but comparator 8, whose M3 is the narrowest, stayed at the edge of the search, and at tt comparators 1, 8 and 15 read +2.96, +0.87 and −0.90 mV. The trim bench at ss gave a largest step of 0.4985 LSB, against 0.4980 before.
On its extraction the early latch at tt ran to the edge of its search, and at ss one warm-up sample did not fold, so the trial was not taken in.
A transient of slice 8 on the extraction before the fold switches doubled, at ss, shows why the fine comparators stay slow there. With about 20 mV of overdrive its x moved 11 mV in the 2.4 ns between the preset's release and the latch clock, since M3 at 0.51 V of Vcal holds the first stage in weak inversion at ss cold.


The first sizing search for the new first stages diverged
---------------------------------------------------------

The per-slice fit of M1's length and M3's width to the trim window at tt, ss and ff first took full Newton steps on a finite-difference Jacobian, and it diverged on slices whose threshold turns sharply with M1's length near 0.4 µm.
A damped step, limited to 15% in either size, mends that, but comparators 10 to 15 then jumped to a second solution with M3 twice as wide, and comparator 15 later to a 1.32 µm wide M1 at the kit's shortest length.
gumflash/sizing.py now keeps a small pull towards the narrower M3 and bounds both sizes, and starts from the sizes of the previous search.

The low ladder's replica sat at its floor at ss
-----------------------------------------------

With comparator 2 at an M1 length of 0.48 µm and M3 7.45 µm wide, its threshold at code 31 (75 mV below vcm) lay so near the level where M3 no longer degenerates the first stage that the last code needed a Vcal step of 30 mV at ss cold, against 2.2 mV in the middle of the window, while tt and ff needed 7 and 4 mV.
No fixed grading of the ladder follows a curvature that changes so much over the corners.
The low ladder's replica, and so comparator 2, is now 0.85 µm long with M3 5.5 µm wide, which lowers its floor. The servo's Vcal steps, averaged over the three corners, then range from 0.93 to 1.25 times their mean, against 0.67 to 4.09 before.

Ladder grading from an ideal servo missed the trim steps
--------------------------------------------------------

Grading the coarse ladders from the Vcal steps that an ideal servo needed to move a lone replica along a straight window gave a largest step of 0.516 LSB at tt and 0.542 LSB at ff in the trim bench, on comparators 1 to 3 at code 31.
A replica loop holds the first stage's output at the follower's gate, a threshold voltage above its tap, rather than at the gain stage's switching point, so the pinned levels move with Vcal differently from the comparators' thresholds.
The weights are now corrected from the trim bench's own steps of every comparator on each ladder at tt, ss and ff (`python3 -m gumflash.sizing --grading`), and the largest step became 0.443, 0.446 and 0.465 LSB.

The drawing rounded M1's length
-------------------------------

M1 lengths of 0.425, 0.445 and 0.365 µm from the fit were drawn at 0.43, 0.45 and 0.37 µm, and LVS failed on the length.
At these lengths 5 nm moves a threshold by 3 to 5 mV, so each length is now on the 10 nm grid with M3's width refitted.
Comparator 15's M1 at 0.955 µm wide brought its well within 0.34 µm of the nmos diffusion (diff/tap.9), so it is 0.91 µm wide with M3 at 6.75 µm instead.

The resized first stages doubled the step's spread
--------------------------------------------------

Over ten mismatch samples at ss the trim step of each comparator spread by 4.0 to 7.6% (σ) at revision 1494c31, against 1.8 to 4.9% with the first drawing's comparators and a budget of 3%, and the smallest reach fell from 73.4 to 65.7 mV.
M3 is now 0.5 µm long, against 1 µm before, so that its gate stays small behind the trim mux, and σR/R of a device near its threshold grows as its length shrinks at the same resistance.
M3's length was not varied on its own, so this cause is inferred, and the step's spread stays open.

The system bench's dc sweeps stalled at ff
------------------------------------------

With the resized comparators the four dc sweeps of the system bench took 350 to 380 CPU-seconds at tt and ss but 1131 at ff on sample 2, and on sample 1 they ran past the bench's own limit of 20 minutes while other runs shared the machine, so that run gave no figures.
The log of sample 2's sweeps shows 93 points at which Newton's method failed and ngspice fell back to dynamic gmin stepping, against 12 at tt.
The limits of the sweeps and of the whole bench are now 45 and 120 minutes, which costs CPU time but no figure, and the cause of the failed points is not found yet.
