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
---------------------------------------------------------------------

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
