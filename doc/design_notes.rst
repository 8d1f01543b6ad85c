Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix. Figures name
the run that made them.

Logic
-----

Two-bit fold count aliases in overload
   With the plan's 2-bit Gray count, the logic testbench's short overload (12 cycles at I0 plus two
   tail currents of 0.8 uA inside a mid-scale frame) read raw 3892 and code 3636 with OVER low, against
   an expected raw of 4660. Four folds in one clock read as none. The cause is the overload current,
   which is two tail currents and not one. The core and the logic now use a 3-bit Gray count, which
   reads up to seven folds a clock, and the same case reads raw 4660 with OVER. Run: the testbench in
   ``tb/regfold_logic_tb.sv`` with the count cut to two bits in a scratch copy, then as committed.

Logic clock counted twice through the bridges
   At ff the conversion bench read -11 LSB, because INTEGRATE fell after 255 cycles. ``adc_bridge`` gives
   the unknown state while its input lies inside its threshold band, and Icarus takes 0 to x and x to 1
   as two rising edges, so a clock edge with a time point inside the band advanced the sequencer twice.
   The d_cosim wrapper now reads every input as high only when it is a clean 1 (``=== 1'b1``). The test
   ``tests/test_cosim_clock.py`` drives the sequencer through the same bridge model with 200 ns clock
   edges. INTEGRATE is high for 256 cycles with the wrapper and for 128 with the inputs read plainly.
   The conversion bench at ff then read -1 LSB (raw 2858 against the model's 2859, before the
   comparator and Gm stage repairs of this section).

Gm stage and bias
-----------------

Wide-range P tail high at ff
   An LVT PMOS with its gate pulled to VDD still leaked about 9 nA at ff and 125 C, so the switched-off
   P tail column left the wide-range tail 5% high. The switched column is now cut at its supply end by a
   standard-threshold PMOS.

Switch noise on the tail gates
   A transmission gate between VBP and the switched P column's gates added 9% of the white noise with
   its own thermal noise. The gate path was removed, and the column gates sit on VBP directly.

VREF stack moved the wrong way
   A longer diode stack raised VREF instead of lowering it, because the current per square rose. VREF
   now comes from one long NMOS diode biased near its zero temperature coefficient, with poly in series,
   so the resistor corners push it up at ss and down at ff.

P degeneration switch too resistive
   The PMOS degeneration switch reached about 3 kOhm at one corner, 0.8% of a unit, against 0.1%,
   because of body effect at the P string's voltage. The switches are now transmission gates (PMOS
   w = 200 um with NMOS w = 20 um).

Noise contributions missing from the breakdown
   ngspice gives per-device noise vectors only with ``pts_per_summary``, names the resistor terms
   ``onoise_r.*``, and a ``save`` line empties the noise plot. The noise deck has no save line, and the
   breakdown reads the resistor terms too.

Control-language values across analyses
   ``alter`` does not take a brace expression such as ``{vdd}``, and vectors of one DC plot are not
   visible after the next analysis. Values are read from vectors and carried across analyses with
   ``set``.

Comparator
----------

Hysteresis lost in the latch
   A latch with a 4% width ratio showed no hysteresis, because at L = 0.5 um the channel-length
   modulation of the cross-coupled device cancelled the ratio. The ratio was raised to 1.43 at
   L = 0.15 um and checked with a slow-ramp transient.

DC sweeps read the wrong trip
   DC sweeps reported the falling trip as the rising one and lost the hysteresis, because gmin stepping
   reset the latch at each step. Trip and hysteresis are taken from 0.1 mV/us transient ramps.

First comparator too slow
   The first comparator took 85 ns from the trip, because the standard-threshold PMOS latch nodes swung
   0.9 V and one mirror gain stage was too weak. A second boosted preamp stage, an NMOS latch at minimum
   length and LVT PMOS brought it to 16.7 ns at tt (comparator bench).

Edge counting slipped without hysteresis
   The comparator bench counted OUT edges, and at ff, where the first cut has no hysteresis, the count
   slipped. Every measurement now has its own time window.

Hysteresis switch kickback stalled the ff edge
   At ff the output edge stalled for about 12 ns, because the gate overlap of each hysteresis steering
   switch kicked its first-stage node by about 1 mV against the new decision just as OUT began to move.
   Shorted copies of the steering switches (Xneut_a, Xneut_b), driven from the opposite output, put
   twice that overlap on the other node, so the net kick now helps the edge. They must stay exactly the
   size of the steering switches. The 34 mV/us delay at ff fell from 25.5 to 13.9 ns (comparator bench).

Comparator decision noise
   The first comparator's input-referred noise of 619 uV at tt, added at each of the 37 decisions of a
   frame, gave 3.77 uVrms at the input and took the noise estimate to 5.45 uVrms (model bench). The
   noise is set by the first stage's output nodes, so the input pair was widened from 10 um to 40 um,
   whose drain and overlap capacitance narrows the first stage's noise bandwidth. The bench reads
   433 uV at tt, 396 uV at ss and 494 uV at ff. A shorter pair (l = 0.5 um) meant to cut the input RC lost
   gain and moved the trip by 1.2 mV through output conductance, so the pair stays at l = 1 um.

Scratch runs differed from signoff's
   Plain ngspice runs of a deck that signoff generated gave other figures (ff preamp gain 4.10 against
   3.78), because signoff's start-up file sets the hsa compatibility mode, ``ng_nomodcheck`` and
   ``norefvalue``. Scratch runs point ``SPICE_USERINIT_DIR`` at a folder with the same start-up file.

Injection
---------

Breaking the loop without an ideal element
   A series source at the injection gate would put an ideal element inside the cell. The OTA output
   reaches the gate through a short poly link, and the testbench injects a floating AC current across it
   (equal to a series source of one volt) and a shunt current for the second injection of Tian's method.
   The link resistance is measured in the same run with a DC current around the link. The method gave
   the known answer on a loop in a scratch deck.

Range ratio drifted at ff
   The first Gm stage switched ranges by dividing the tail currents by four. The pairs then ran at a
   quarter of the current density in the wide range, so their gm followed the inversion level, and at
   ff, 125 C the P pair lost its drain room at VREF. The ratio moved by 4.2% (gm bench, scratch copy).
   Three further attempts with drain switches, wider pairs and lower VREF at ff gave 7.5%, 0.34% with
   a starved slow corner, and 0.28% with 300 fF on OUTA. Each pair is now four units, and the wide
   range switches three of them off at their sources, so the remaining unit runs at the narrow range's
   current density and its gm scales exactly with the tail current. The ratio moves by 0.26% (gm bench
   at tt, ss and ff).

Mid-rail drain switches did not conduct
   PMOS switches in the drains at about 0.9 V with their body at VDD had no overdrive, so the switched
   N units carried no current. The units are switched at their sources, near the rails.

P tail room at the slow corner
   Constant-density switching removed the 36 mV lower Vsg of the wide range, so the P tail at ss lost
   its room and the wide end-point error reached 13.7 LSB. The P pair's well is biased from VW, one LVT
   threshold below VDD. It is slightly forward biased at ss, -40 C (0.27 V), which lowers the threshold,
   and reverse biased at the hot corners, which keeps the pair out of triode. This departs from the
   plan's bulk tied to source for the P pair.

OUTA capacitance from a wide P pair
   Widening the P pair for headroom raised OUTA to 100 to 750 fF, because the channel joins the drain in
   triode at ff. The pair stays at 100 um, with two fingers sharing each drain.

Finger count moved currents in the hsa mode
   signoff runs ngspice in the hsa compatibility mode, in which nf on the tail columns and references
   moved the currents by about 0.5% (X current -4 nA), against 1 nA in plain mode. Ratio-critical devices
   have no nf, and scratch decks carry ``set ngbehavior=hsa``.

Tail current against the reference drain voltage
   The P tail current at the corners is set by its output resistance against the reference diode's drain
   voltage, not by triode. The tails and references are two-high stacks with 80 mV of degeneration, and
   I0 is scaled so that X carries 72 nA at tt. The residue of the error is -8.6% at ss and +9.9% at ff,
   within the trim range.

Comparator hysteresis across corners
   Hysteresis from a latch width ratio swung from 7.4 mV at ss to none at ff, because the ratio on
   minimum-length devices moves with channel-length modulation and the input-referred value divides by
   the preamp gain. A steered copy of about 19 nA from VBCMP into the first-stage loads now sets it,
   1.3 to 2.1 mV over the corners (comparator bench).

Comparator offset from the output mirror
   The diode and the pull device of the output mirror sat at different drain voltages with short
   channels, which gave +1.5 mV of systematic offset. Matched, longer devices brought it to about
   0.25 mV.

Comparator idle current
   The output mirror conducted while OUT was low, which is most of the time. The mirror side was swapped
   and a second inverter added, so the static current flows only with OUT high. The idle current fell
   from 10.5 to 5.9 uA at tt.

Integrator and core
-------------------

Delay cell refused at the cold corner
   ``sky130_fd_sc_hd__dlygate4sd3_1`` stopped ngspice with a fatal model check at ss, -40 C, because its
   pfet_01v8_hvt size bin has negative Dsub and Pclm there. The swap delays are long-channel inverters
   into MOS capacitor loads, followed by kit inverters, about 2.5 ns a stage at tt.

First count after reset lost at the cold corner
   At ss, -40 C the first clock edge after reset did not toggle a ``dfrtp_1``, because charge sharing on
   the 1.3 ns edge from ``and2_1`` flipped a node of its master latch, and the plate ran away to 1.4 V.
   A ``clkbuf_4`` drives the counter clocks, and the same case counts.

Charge injection read as negative loss
   Reading Vpeak at the opening edge of the integrate switch included that switch's own charge
   injection of about -1 mV, which made the loss -0.12%. Vpeak is the plate maximum in a window that
   ends just after the opening edge.

SENSE is not fully emptied by the reset switch
   SENSE dumps into the new 4 pF plate first (a 4.5 mV bump), and the plate drains through its reset
   switch with a 90 ns time constant, so little of it leaves in the 8 ns window before the reset opens.
   The new capacitor starts at 5.3 mV at tt and 9.2 mV at ff (fold bench), against 2 mV in the plan. A
   lower-resistance reset switch would cost about 8 pA of leakage, and a longer gap lets X drop by up to
   0.36 V. The start voltage is in the model through the carried capacitance, which the conversion bench
   measures.

Leakage at 125 C
   An all-NMOS switch set would leak about 64 pA at ff, 125 C, about 8 pA per 0.42 um junction plus
   channel leakage. The PMOS halves of the transmission gates return about 9 pA each, and the hold bench
   reads 41.5 pA at ff, under the 50 pA budget.

Trip ramp too fast for 8 nA
   A 0.15 mV/us ramp read a trip about 45 uV above the one the core's comparator shows on the 8 nA ramp,
   so the 8 nA crossing was never found. The static trip uses a 13 uV/us ramp.

Simulation
----------

Fold decisions stepped over
   With time steps of 50 ns to 1 us, ngspice stepped over the comparator's decision at some folds. The
   count then went 001 to 000 instead of 011, or one fold gave six counts, and the 136 nA delay at ss
   read 4.4 ns in one run and 15 ns in another that differed only in its stop time. Gear integration,
   reltol 1e-4 and trtol 1 did not make it robust. The benches that simulate folds now carry a timestep
   guard (``benches/step_probe.spice``): a digital oscillator that reads the comparator input against the
   ramp without loading it, and whose edges are breakpoints every 50 ns from 30 mV below the threshold
   and every 5 ns from 2.5 mV below to 5 mV above. Runs with steps of 100 ns to 200 ns then agree within
   0.01 mV in Vpeak, and 13 folds of the whole channel give a valid Gray sequence. A narrower window with
   10 ns breakpoints still lost a count.

A fold lockout flop made counting worse
   COMP rang at some folds, so one fold clocked the Gray counter two or three times (logic bench log of
   the conversion bench: steps of three folds in one clock at tt, and 78 folds counted for 44 at ff). A
   flop set by COMP and cleared by its own delayed output was tried as a lockout. In simulation that
   flop and the counter flops then changed state without a clock edge, and the conversion bench counted
   45 folds for 35 at tt and missed a fold at ss (the capacitor reached 1.03 V). The lockout was removed,
   and the ringing was cured at its cause in the comparator (the kickback note above).

Trapezoidal ringing flipped counter flops
   With the timestep guard in place, the whole channel still counted some folds two or three times at
   tt, and a frame of the analog blocks alone, driven by bench sources in place of the logic, showed 45
   Gray transitions for 35 folds, ten of them within 1 ns of another. At those instants a counter flop
   changed state without a clock edge while COMP was still below 0.3 V, which points at ringing of the
   trapezoidal rule on the flop's internal nodes. The same frame with gear integration gave 35
   transitions, every one a single Gray step. With the logic and its bridges attached, gear alone still
   let one fold at tt count three times (code error 126 LSB). With 20 kOhm and 50 fF between the core's
   outputs and the logic's bridges, ff read -1 LSB and tt still 126 LSB, and gear with ``reltol=1e-4``
   gave -1 LSB at tt, 0 at ss and -11 at ff (conversion bench). Whether the input network itself helps
   was not separated from the change of time steps. The benches that simulate folds use gear, and the
   conversion decks also the tighter tolerance. The flop that changed state without a clock edge is
   traced in the note on loose time steps below.

Counter flops upset by loose time steps
   A frame of the analog blocks alone at tt, driven by bench sources in place of the logic
   (``frame_trap`` and ``frame_gear`` in ``benches/records.toml``), showed that the counter flops that
   changed state without a clock edge were upset by the simulator and not by the clock. With the default
   ``reltol`` of 1e-3, trapezoidal integration gave 39 Gray steps for 35 folds (4 invalid) and gear gave
   41 (7 invalid). At each upset a storage node of a flop's slave latch crossed the rail in one step of
   about 0.2 ns while the flop's clock nodes stayed at their rails, COMP was still below 10 mV and the
   count clock within 10 mV of ground. So no runt or slow clock reached the flops, and the circuit was
   not changed. The kit's netlists of the standard cells carry no junction areas, so the latch nodes hold
   only gate and overlap capacitance, and a time step of a few hundred picoseconds across the
   comparator's decision lets Newton settle such a node in its other state. With ``reltol=1e-4`` both
   methods gave 35 steps with none invalid. The fold bench now counts invalid Gray steps (row
   ``fold_gray_steps``, limit zero) at every corner, and the decks that simulate folds keep
   ``reltol=1e-4``.

