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

Testbench stand-in off by a thousand
   The testbench's analog stand-in first scaled the capacitance as if pF V/nA were 1000 ns, where it is
   1e6 ns, so 72 nA gave 20,930 folds. The stand-in now takes 4e6 nA ns per volt, and its cases agree with
   the model (``tests/test_logic_cases.py``).

START request lost after a one-clock START
   A START request in cycle 0 came right after a one-clock START that had just begun the frame, so START
   was never sampled low between them and no rising edge was seen. A request is a rising edge by design,
   so the cases were reordered, the case generator refuses pulses that join, and the testbench reports
   them as an error.

Stand-in and model apart by the residue delay
   The stand-in's comparator also rises a delay late on the falling residue ramp, so a case read 2558 in
   the testbench against 2557 in the model. The generator gives the model the same condition as a residue
   offset of the delay times the ramp's slope (40 uV at 20 ns); the model itself was not changed.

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

N tails out of room at the low common mode
   At ss, -40 C and 1.62 V with the input common mode 50 mV low, the N pair's sources sat near 0.29 V
   and the three-high N tail stacks ran out of room: the gm bench read a wide end-point error of
   31.8 LSB, a narrow one of 8.4 LSB and 91 nA on X at 0 V (``--at vcm_offset=-0.05``). The N tails are
   now two-high stacks at twice the width with 170 mV of degeneration, and the N pair's well is biased
   from its own diode (VWN), slightly forward at the cold corner (0.67 V at ss, -40 C), which lowers the
   pair's threshold. The same case reads 0.47 LSB narrow and 0.75 LSB wide from the best-fit line
   (row ``gm_fit_narrow`` and ``gm_fit_wide``).

N pair drain room at the high common mode
   At ff, 125 C with the common mode 50 mV high the N pair's sources sat near 0.74 V, and VREF at
   0.878 V left the pair no drain room: 2.0 LSB narrow and 3.4 LSB wide (gm bench,
   ``--at vcm_offset=0.05``). VREF is now half the supply from two equal long NMOS stacks (0.81, 0.90
   and 0.99 V at ss, tt and ff), and VWN is reverse biased when hot (0.39 V at ff, 125 C). The case
   reads 0.31 LSB narrow and 0.81 LSB wide.

N pair junctions forward at the hot, low supply crossing
   The first VWN sat at 0.47 V at ff, 125 C and 1.62 V, where the N pair's sources are lowest, so the
   source junctions to the well conducted 3 to 230 pA along the transfer and the wide fit read
   1.53 LSB (gm bench at the crossing ``ff_low_supply``). A weaker VWN diode brought it to 1.22 LSB;
   VREF at 0.72 V and 16 nA more standing current read 1.37 LSB each. The Gm stage as committed reads
   0.98 LSB there (``make crossings``), within the Gm stage's 1 LSB share with little to spare. Which of
   the later changes moved it from 1.22 LSB was not traced.

Injection loop gain at 8 nA when hot
   At ff, 125 C the bdi loop gain at 8 nA was 27 dB. A longer injection device (w = 2, l = 4) was tried
   first: its gate fell to 0.09 V at ss, which put the OTA's load in triode and let OUTA move by 3.6 mV.
   The OTA's input pair is now w = 2, l = 8 with its well on VDD, and the loop gain at 8 nA at ff reads
   37.7 dB (bdi bench). The phase margin reads 70.1 to 71.9 degrees at 8 nA and 85.1 to 87.1 at 136 nA
   over tt, ss and ff.

Short reference resistor lost to its contact heads
   A short poly reference resistor lost about 4% of its value to the resistance of its contact heads,
   which moved I0 by 18 nA. The reference resistors are ten long units in parallel.

P reference noise
   The Gm stage's P reference at one tail's current gave 2.7 uVrms of the Gm stage's noise at ff. It now
   runs at 5 uA, five tails, which gives 1.35 uVrms and costs about 8 uW, most of the rise in the
   channel's power from 33.7 to 42.3 uW at tt (conversion bench).

OUTB dry under mismatch
   OUTB carried one I0 and gave up 60.3 of its 65.8 nA at +16 mV at ss, so in three of 30 mismatch
   samples the B injection lost regulation and the upper half of the transfer came out 75 to 83 LSB
   short. A second I0 unit now feeds OUTB alone, which is dumped and sets no figure: 58.3 to 73.4 nA in
   30 samples at ss (outb bench, row ``outb_current_samples``).

Slow, low resistor crossing clips before trim
   At ss with low resistors and capacitors (``ss_low_rc``) the untrimmed I0 is 62.7 nA against a signal
   swing of 74.6 nA, so the transfer clips and the gm fit reads 275 LSB narrow and 280 LSB wide. With
   20 nA into OUTA from a bench source standing in for the offset trim it reads 0.29 and 0.94 LSB. The
   case stands in ``signoff/pending`` until the trim DAC is built.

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

Residue trip bent by a triode input pair
   At ff the comparator tripped 20.5 mV early on the falling ramp at a 0.25 V residue, against -0.5 mV
   at the 0.5 V threshold. The first stage's diode loads held its drains near 0.45 V, and at ff, 125 C
   the PMOS pair's source-gate voltage of about 0.12 V put it in triode for inputs below about 0.33 V,
   where the first stage lost its gain and the later stages' offset reached the input. Poly loads of
   133 kOhm now hold the drains near 0.27 V and a level-shifting PMOS second stage follows. The trip
   bench reads spreads of tens of microvolts over 0.02 to 0.48 V at every corner (row
   ``trip_spread``).

Flicker from the first stage's diode loads
   The comparator's 18 uV/rtHz at 1 Hz came from the first stage's LVT diode loads of 1 um², not from
   its input pair. The poly loads add no flicker noise, and the comparator deck reads 6.8 uV/rtHz at 1 Hz
   at tt, the rest from the second stage's devices.

Input pair area against the fold loss
   A first-stage pair of 40 um² a side, chosen for flicker, loaded SENSE with its gate and well
   capacitance: at ss_lowcap the fold bench read 20.4 ns and 0.155%, and the empty capacitor started at
   11.1 mV. Half the area, four units of w = 5, l = 1 a side, reads 18.3 ns, 0.141% and 7.6 mV on the
   schematic. Second-stage inputs of 2/0.5 in place of 4/1 took the 34 mV/us delay at ss from 16.6 to
   14.4 ns (comparator deck).

One trip comparator for every level
   The trip deck first held one comparator copy at each level, so under mismatch it measured the copies'
   offsets against each other (spreads of 2.4 to 18.7 mV in 30 samples). One comparator now visits every
   level in turn, and each ramp starts 30 mV above its level and ends 30 mV below it, because an ff
   sample with 18.8 mV of offset never tripped at 0.02 V on a shorter ramp.

Drawn wiring on the output group
   The first drawing of the comparator put 5 to 13 fF on each inner node, and the extracted core read
   0.209% of fold loss at tt (31.1 ns), against 0.107% without the wiring. At ss_lowcap the delay moves
   by about 1 ns per fF on the drive node, 0.5 on outb, 0.15 on the amplifier, mid and latch nodes, and
   0.05 on the first stage's outputs. A compact redraw of the output group brought the extracted core to
   0.1995% at ss_lowcap (26.4 ns), met with no margin. At ss, -40 C and 1.62 V both devices of the first
   output inverter are near threshold at the switching point of the slowly rising drive node. The output
   group was sized again on a scratch bench of the fast fold alone with the extracted wiring loads
   (0.186% at ss_lowcap for the old group): sense devices of 1.2 um gave 0.197%, mirror devices of 1 and
   4 um 0.208% and 0.203%, an output PMOS of 2 um 0.198%, steering switches of 1.5 um 0.180%, an LVT
   NMOS in the first inverter 0.186%, both inverter devices in LVT 0.179%. The sense devices and the
   first inverter in LVT with the mid stage's cross-coupled loads at 0.42 um gave 0.158%. On the
   extracted core that group read 0.137, 0.132, 0.159 and 0.156% at tt, ss, ff and ss_lowcap (fold
   bench of ``signoff/core.toml``), and 0.131, 0.128, 0.160 and 0.151% once that bench took its drive
   from kit mirrors (``signoff run signoff/core.toml``).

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
   The fold bench then read the static trip from the core's own comparator at the top of the 8 nA ramp,
   on the reasoning that the decision delay moves that peak by well under a microvolt. That reasoning
   took the ramp as 2 uV/us, where 8 nA on 4.1 pF is 2 mV/us. The model's fold-delay deck on the core's
   schematic reads 28.8 ns at 8 nA and a peak 58 uV above the trip on a 0.2 mV/us ramp
   (``signoff sim`` of ``benches/decks/fold_delay.sp`` at tt), so the fold loss was read about 0.01%
   low. The slow channel now folds once at 8 nA and once at 4 nA, and the static trip is taken straight
   back from the two peaks to no slope. On the extracted core at tt the 8 nA peak stands 30 uV above
   that trip, and the fold loss reads 0.138% against 0.131% before
   (``signoff sim signoff/core.toml fold --corner tt``).

Second frame ran against a ramp at zero
   The first run of two frames across a change of WIDE crawled at the start of the second frame, with
   COMP toggling at about 40 MHz and the fold count following it. The bench's ramp was written for one
   frame and stayed at 0 V after the first residue window, so the second frame's fold threshold was
   ground and every swap tripped the comparator again. The ramp is now a periodic pulse that returns to
   0.5 V over 100 ns at the end of each frame, during the next frame's clear. A single frame is
   unchanged.

Capacitors unequal in the drawn core
   C2's top plate runs further than C1's, so the drawn capacitors differ by 5.8 fF (4.1018 and
   4.1076 pF at tt, conversion bench), and the fold periods alternate (28.087 and 28.124 us at tt in the
   conversion frame). The model with one capacitor read the conversion 2 LSB off at tt. A model that
   alternates the two capacitors read 3 LSB off: the conversion bench still took the carried
   capacitance as C2's total less the charge of a fold that C1 had integrated, so it came out 5.8 fF
   high and the model started each capacitor 0.7 mV too high. The fold deck now reads both capacitors
   and the fold charge of the same capacitor from one transient, driven through the Gm stage at the
   channel's own current, and the model alternates them fold by fold. The conversion bench reads 0, +1
   and +1 LSB at tt, ss and ff on the extracted core.

Model
-----

Comparator fault hidden behind the later stages
   The planted fault first cut only the first-stage tail of the comparator to a tenth (one 1.6 um
   device in place of four 4 um units). The model's fold-delay deck at tt then read 20.7 ns at 136 nA
   against 18.2 ns, and the narrow INL did not move (1.01 LSB against 1.05, best-fit line, model bench on
   a patched copy). The first stage drives only the small gates of the level shift, so the fold delay is
   set by the later stages, whose tail runs from the same reference. The fault now draws all six tail
   devices at l=20 in place of l=2, so both tails carry a tenth of their current. The delay becomes
   77.2 ns at 136 nA and 95.7 ns at 8 nA, and the narrow INL reads 4.65 LSB at tt (limit 3).

Static trip beyond its ramp under the fault
   The first sign-off run of the comparator fault stopped at ss, because the fault's trip lay 3.4 mV above
   the threshold and the fold-delay deck's static ramp ended 3 mV above it, so no figure came and the
   fault did not count as caught. The static ramp now spans +-30 mV at the same 0.2 mV/us within the
   deck's 310 us, and the patched copy trips at all three corners
   (``signoff sim`` of the deck on a patched copy at tt, ss and ff).

INL line
   Against the best-fit line the narrow INL at tt read 1.05 LSB, and 3.09 LSB with the comparator fault,
   which fails the row by too little to show the fault at every corner. Against the end points it reads
   1.36 and 4.65 LSB. The trim sets the gain from the ends of the narrow range, so INL is taken from
   the end-point line in the model bench, the datasheet and the records. The Gm stage's own rows
   (``gm_fit_narrow``, ``gm_fit_wide``) keep their best-fit line, because they bound that block's share
   and no trim acts on it alone.

Sawtooth at every fold
   The INL of both ranges carries a step of about 0.75 LSB at every fold. The empty capacitor starts at
   the carried level (7 mV at tt), and the fine count starts from zero, so the code after each fold is
   about a quarter of an LSB wide. A residue ramp that ends at the carried level would remove the step,
   at the cost of a ramp shape that follows the corner. It was not done, and the step is the larger part
   of the wide range's miss of the stretch row.

Chain DC sweeps need gmin stepping at every point
   The first transfer deck swept the Gm stage and both injection cells over 129 inputs and five
   capacitor levels, and ngspice fell back to dynamic gmin stepping at 636 of the 645 points, so the narrow
   sweep alone took 131 s. The transfer is smooth to well under a microvolt between 1 mV points, so the
   deck now takes 33 inputs in each range at three capacitor levels (the middles of three equal parts of
   the swing), and the model interpolates straight between them.

Trim DAC
--------

Binary weights from fingers drifted over corners
   Weights made as one device with more fingers gave a DNL of 1.3 LSB at ss, because the kit computes the
   corner's threshold shift from the device's total width. Every weight is now repeated unit instances,
   and the DNL reads 0.01 to 0.03 LSB at the three corners (bench ``trim_dac``).

Sign step from a plain mirror
   A plain NMOS mirror for the 32-unit sink, with its diode and output at different drain voltages, made
   the step at the sign carry 2% large (0.67 LSB). With a short standard cascode (l=0.15) the higher
   threshold put the mirror stacks in triode and the step came out 15% off. The columns now have an LVT
   cascode (w=4, l=2) on the shared gate, which holds the stack drains of the diode and of every output
   column within 3 mV of each other (0.32 to 0.43 V over tt, ss and ff in a scratch operating point at
   code -16, with the strong-inversion stacks described below).

Leakage of the bit switches at 125 C
   Five p+ switch drains on OUTA leaked 29 pA at ff. Transmission gates, whose equal n+ and p+ drain areas
   cancel, leave 1.3 pA (bench ``trim_dac`` at ff). The bench sets gmin to 1e-15, because the default
   1e-12 alone read as 3.6 pA at tt.

Sign-carry step under mismatch
   With source units of two 0.42 x 20 um LVT devices in series, one of 30 mismatch samples of the trim
   search at tt had a step of 1.41 nA between codes -1 and 0 against 1.0 nA elsewhere, and its residual
   offset came out 0.71 steps (``signoff sim signoff/regfold.toml trim --corner tt --samples 30``). The
   sink of the sign bit is mirrored from eight units and faces the sum of the 31 others, so the unit
   mismatch adds up at that carry. The units are now two strings of four such devices (67 um2 a unit,
   four times the area at the same W/L), and the DAC bench reads a step of 0.988, 0.848 and 1.211 nA
   with a DNL of 0.03 LSB or less at tt, ss and ff.

Residual offset against the mean step
   With the larger units, 3 of the 30 samples still read a residual offset of up to 0.511 mean steps
   (``signoff sim signoff/regfold.toml trim --corner tt --samples 30``). The search keeps the code nearest
   to mid-scale, so the residual reaches half of the step that the DAC actually takes there, and that
   step is the mean step times one plus the DNL at that code (0.03 LSB at most on the nominal corners).
   The raw result is also an integer, 0.03 steps wide. Against the mean step the row could not hold for
   every sample with any real DAC. The row's figure is now the distance of mid-scale from the trimmed
   result in steps to the next code towards it, which stays within half a step where the search is
   right and the DAC monotonic there, and the mean-step figure is still printed
   (``residual_mean_steps``).

Range ends that clip at code 0
   At the crossing of slow transistors with low resistors and capacitors the search first placed 0 V
   at mid-scale with the ends read at code 0 and shifted by the DAC's current, and +16 mV read OVER
   (codes 209 and 4095, ``signoff sim benches/crossings.toml trim --corner ss_low_rc``). The bottom of the
   range clips at code 0, where I0 (62.7 nA) is below the signal swing, so it takes no shifted current.
   The search now reads both ends again at the code it is about to keep, and moves on until the best
   code lies inside the codes simulated around it. The same crossing then read code 26 (+22.9 nA), a
   VRAMP level of 0.659 V and codes 42 and 4075 with neither flag.

Search against two comparators
   The trim search first took the fold delay as the fold run's peak less the trip bench's rising trip.
   Under mismatch those are two draws of the comparator, and 14 of 30 samples gave a peak below the trip
   and stopped. The search now takes the fold run's own peak as the fold level and the trip bench only for
   the residue offsets, whose level dependence is what it measures.

Sink noise at negative codes
   At fast transistors with high resistors and capacitors (``ff_high_rc``) the trim search takes code
   -16 and VRAMP 0.371 V, and the noise estimate at that setting read 5.33 uVrms against the
   specification's 5 uVrms (``signoff sim`` of bench ``noise_trimmed`` at ``ff_high_rc`` on the previous
   trim DAC). At code -5, the trim at ff, it read 4.55 uVrms. Every noise row had been taken at code 0,
   where the sign bit's sink is off OUTA. The sink was eight units into a 1:4 mirror of two w=4, l=20
   devices a column in weak inversion, so the diode column's flicker reached OUTA four times over. In
   scratch ``.noise`` runs of the chain at that crossing and code, with the contribution of every device
   written out (not kept), the trim DAC gave 2.24 uV of the chain's 4.80 uV, of which the diode column
   alone gave 1.76 uV. Three changes were tried there, each by its trim DAC share:

   - 32 units into four diode columns, a 1:1 mirror with the same columns: 1.39 uV, for 24 nA more
     supply.
   - The same 1:4 mirror with twice the stack area (four w=4, l=20 devices a column): 1.90 uV.
   - Columns in strong inversion at about the same area, w=0.42 in stacks of eight to sixteen l=20
     devices, with 8 to 32 units on the diode side: 0.87 to 1.42 uV, but no operating point at ss,
     -40 C with that width, even for one column fed by an ideal 8 nA.

   The sink is now sixteen units into two diode columns, a 1:2 mirror, and every column is a stack of
   twelve w=0.6, l=20 devices (w/l of 1/400, strong inversion) under the LVT cascode: 1.18 uV in the
   same scratch run, 78 nA of supply at tt. The estimate at ``ff_high_rc`` reads 4.98 uVrms and at ff
   4.26 uVrms (bench ``noise_trimmed``). What is left above 4.8 uVrms there is the Gm stage with its
   references and the comparator at the lower VRAMP level, which no change to the sink reaches. The bench
   takes the fold capacitance from the fold run and the trimmed level as the threshold, which reads
   about 0.1 uVrms above an estimate at 4 pF and 0.5 V.

Logic flow
----------

Metal 3 spacing at the core edge
   With the stock 1 um core margin KLayout found 12 m3.2 violations at six places on the right edge, where
   the last metal 4 strap's via stack came 25 nm below the metal 3 output pins, and routing took 3 min
   49 s while the router reported none. ``CORE_MARGIN`` is 2 um in ``flow/config.mk``, and the bench
   ``flow`` now reads zero violations in every report, with routing in 38 s.

Drawn core
----------

Plate capacitance from the MIM top contacts
   A full-cover contact on each MIM unit's top plate with metal4 straps gave 252 fF from plate1 to VSS,
   because the metal4 over the metal3 sheet (84 aF/um²) is not shielded by the MIM top plate. Each unit
   now takes a 1 x 4 um contact patch at the edge facing its track, the shield strips were removed, and
   the metal3 sheet is slotted under each track: 36.7 and 42.4 fF on the two plates (extraction).

Fold decision slowed by the channel wiring
   The parity net ran 100 um and carried 40 fF, and COMP to the integrate switch's opening took 2.87 ns
   against 1.45 ns on the schematic (fold delay 19.15 to 20.79 ns at tt). The first delay stage sits
   left of the cell row, the clock cells next to COMP, parity beside the drivers, the flops mirrored,
   the decision nets on the lowest tracks and the track pitch at 0.9 um: parity 23 fF, 2.53 ns.

Guard rings of unequal devices
   A 0.42/4 dump device next to a 0.42/2 switch broke licon.2 in both decks, because abutted rings of
   different heights leave contacts too close. Devices abut only when they are the same size, and stand
   0.45 to 0.6 um apart otherwise.

Rings joined only through the well
   Neighbouring guard rings first met only through the well beneath them. They are now joined by a
   metal1 rail with contacts.

Short gates under the metal1 minimum area
   Metal1 pads on short gate contacts broke m1.6 (minimum area). Their metal1 is grown to the minimum
   area.

pre_a shorted to pre_b through a gate contact
   A gate contact of the level-shifting pair shorted the first stage's two outputs, which LVS caught.
   Each output is now contacted at its own drain.

Fold bench refused on the extracted core
   The core's analog configuration judged ``fold_loss_extracted`` as met on the schematic only, because
   the fold bench drove X through the schematic ``bdi`` and took the static trip from two schematic
   comparators, and a row is judged on the extracted netlist only where every cell of its deck is drawn.
   The bench now drives X from kit pfet mirrors whose output device has the injection device's drain
   junction, and takes the static trip from the core's own comparator at 8 nA. At tt the extracted core
   read 0.1314% and 19.6 ns (``signoff sim signoff/core.toml fold --corner tt``) against 0.1367% and
   20.4 ns with ``bdi`` and the separate comparators. The injection loop cannot move X within a
   fold's 20 ns, so a mirror with the same junction loads X alike.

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


   The same two records were run again at tt on the extracted core with the comparator's LVT output group
   (``signoff sim benches/records.toml frame_trap frame_gear --corner tt``). Trapezoidal integration at
   the default ``reltol`` gave 36 Gray steps with one invalid, at 643.199 us, where COMP stood at 0.22 V
   and the count clock at 7 mV, so again no clock edge reached the flop. Gear at ``reltol=1e-4`` gave 35
   steps with none invalid. The circuit was not changed.

Model bench past its time-out
   With the trim DAC's new sink the first ``signoff run`` stopped the model bench at tt after its
   15 minutes, while eight runs shared the machine and the conversion bench took 20 to 22 minutes a
   corner. The chain's DC decks solve every point through dynamic gmin stepping, which the injection loop
   forces (it does not happen with the injection cells replaced by sources, and neither ``itl2``,
   ``abstol``, ``vntol`` nor the pivot tolerances removed it), and the sink's twelve-device stacks and
   eight more units made those decks about 40% slower (narrow transfer at tt 222 against 158 s, alone on
   the machine). The circuit was kept for its noise, and ``signoff/regfold.toml`` doubles every time-out
   with ``patience = 2``.
