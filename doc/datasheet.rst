regfold datasheet
=================

regfold converts a pseudo-differential sensor input into a 12-bit code by folding integration. A
current-reuse Gm stage turns the input into a current of 8 to 136 nA, a PMOS under a five-transistor OTA
injects it into one of two 4 pF MIM capacitors, and the capacitors swap at every 0.5 V fold. The folds
counted in a 1 ms window give the coarse result, and a single-slope conversion of the last residue against
the bench ramp resolves the fold into 64 steps. A frame is 340 cycles of a 256 kHz clock (752.9
conversions a second). The channel is built on SKY130 at 1.8 V. The analog blocks are transistor-level
SPICE, the sequencer is synthesisable SystemVerilog, and the core (the ping-pong integrator with its
comparator and fold counter) is drawn.

::

              WIDE                      VREF
                |                        |
   INP --+  gm_stage  OUTA ---+-- bdi (A) ----- X ---+  core -----------------------------+
         |  LVT N and P pairs |                      |   integrator  C1, C2 ping-pong      |-- FOLDS[2:0] (Gray)
   INN --+  floating poly R   +-- trim_dac           |   comparator  (active cap - VRAMP)  |-- COMP
            separate tails      (TRIM[5:0])          +--- INTEGRATE  CLEAR ---------------+
            I0 into both outputs  OUTB -- bdi (B) -- VSS
   IBIAS -- bias -- tails, I0, trim units, OTA and comparator references, VREF
   CLK, RST_N -- logic (sequencer, synchronisers, fold and residue counters, trim register)
                 -- CODE, RAW, READY, OVER, UNDER, BUSY

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply (VDD)
     - 1.62 V to 1.98 V, 1.8 V typical
   * - Temperature
     - -40 C to 125 C
   * - Input common mode
     - VDD/2 +-50 mV
   * - Input range
     - +-16 mV (WIDE low) or +-64 mV (WIDE high)
   * - Bias current (IBIAS)
     - 1 uA into the pin
   * - Clock (CLK)
     - 256 kHz
   * - Ramp (VRAMP)
     - the trimmed level during integration (the narrow range's levels are 0.41 to 0.59 V at the three
       corners). COMP is sampled at the rising CLK edges that begin cycles 264 to 327. At the k-th of
       them (k = 0 to 63) VRAMP must have settled at (64 - k)/64 of its level, so a stepped ramp changes
       between those edges, not on them.

Analog top
----------

The analog top ``regfold`` (``spice/regfold.spice``) takes its digital inputs through two kit inverters
each.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - analog in
     - sensor input
   * - IBIAS
     - analog in
     - bias current
   * - VRAMP
     - analog in
     - fold threshold and residue ramp
   * - WIDE, INTEGRATE, CLEAR
     - digital in
     - range, integration window and reset, from the sequencer
   * - TRIM5 to TRIM0
     - digital in
     - offset trim code from the sequencer, two's complement
   * - FOLDS2 to FOLDS0
     - digital out
     - Gray fold count, parity selects the active capacitor
   * - COMP
     - digital out
     - comparator output

Logic interface
---------------

The sequencer ``regfold_logic`` (``rtl/regfold_logic.sv``) samples every input on the rising edge of CLK.
FOLDS and COMP are asynchronous and pass through two-flop synchronisers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - conversion clock, 256 kHz
   * - rst_n
     - in
     - 1
     - synchronous reset, active low, with the clock running
   * - folds
     - in
     - 3
     - Gray fold count from the core
   * - comp
     - in
     - 1
     - comparator output from the core
   * - wide_request
     - in
     - 1
     - range for the next frame (1 for +-64 mV)
   * - trim_request
     - in
     - 6
     - offset trim code for the next frame, two's complement, -32 to +31, 1 nA into OUTA a code
   * - single
     - in
     - 1
     - 1 for single-conversion mode, 0 for continuous frames
   * - start
     - in
     - 1
     - frame request in single-conversion mode, on its rising edge
   * - code
     - out
     - 12
     - raw - 256, clamped to 0 to 4095
   * - raw
     - out
     - 13
     - 64 x folds + fine, unclamped up to 8191
   * - ready
     - out
     - 1
     - high for one clock (cycle 330) when a result is loaded
   * - over
     - out
     - 1
     - fold count saturated at 127, or raw above 4351
   * - under
     - out
     - 1
     - raw below 256
   * - wide
     - out
     - 1
     - range applied to the Gm stage, held for a frame
   * - trim
     - out
     - 6
     - code applied to the trim DAC, held for a frame
   * - busy
     - out
     - 1
     - a frame is running, low only while idle in single-conversion mode
   * - integrate
     - out
     - 1
     - integration window, cycles 4 to 259
   * - clear
     - out
     - 1
     - capacitors held empty, cycles 0 to 3 and while idle

Frame
-----

.. list-table::
   :header-rows: 1

   * - Cycles
     - Phase
     - Action
   * - 0 to 3
     - clear
     - both capacitors and the fold count reset, X dumped, WIDE and TRIM taken from their requests
   * - 4 to 259
     - integrate
     - 1 ms of integration, folds counted through two-flop synchronisers
   * - 260 to 263
     - settle
     - counter frozen, X dumped, the last fold reaches the logic
   * - 264 to 329
     - residue
     - VRAMP falls, the synchronised COMP is counted over 64 samples taken two cycles late
   * - 330 to 339
     - readout
     - result loaded, READY asserted for one cycle

The fold counter is a 3-bit Gray count in the core. The logic adds the Gray difference of successive
samples, so it follows up to seven folds a clock, and it saturates at 127 folds with OVER. A negative input
current stops folding and reads code 0 with UNDER. A fold whose crossing lands within the comparator delay
before INTEGRATE falls is not swapped, and it reads as 64 in ``fine``, which gives the same result.

In continuous mode (SINGLE low) frames follow each other. In single-conversion mode the channel idles with
CLEAR asserted and INTEGRATE low until a request. A request is a rising edge of START, which must be
sampled low on one clock edge and high on the next, so a pulse of one clock or longer asks for exactly one
frame. The edge that samples the rise begins cycle 0, and WIDE and TRIM are taken at that edge. READY is
asserted in cycle 330 and the channel returns to idle after cycle 339. A request during a frame is kept
and starts the next frame directly after cycle 339, and several requests in one frame give one further
frame. START is ignored in continuous mode, and a START held high through reset is not a request. The
channel leaves reset idle in single-conversion mode.

The first frame after power-up, or after IBIAS is applied, is discarded, because the bias currents, VREF
and the injection loop start from rest while it integrates. No bench of this release simulates the
start-up, so no shorter wait is given.

Trim
----

The trim DAC (``spice/trim_dac.spice``) adds code x 1 nA into OUTA, from -32 to +31 nA. Its 47 source
units are strings of long LVT PMOS devices on the VBP reference with a shared poly degeneration, so the
step follows I0 over the corners. Bits 0 to 4 steer 1 to 16 units to OUTA or to VSS through transmission
gates, so every unit stays on. The sign bit steers a 32-unit NMOS sink to OUTA or to VDD. The sink is
mirrored 1:2 from sixteen source units through cascoded columns whose long stacks run in strong
inversion, which keeps their flicker noise low at negative codes. The equal n+ and p+ drains of the
transmission gates keep the leakage into OUTA at 125 C near 1 pA.

The gain is set by the VRAMP level, because the fold charge is the capacitance times the threshold and the
residue ramp starts from the same level. The trim search (``benches/trim.py``) finds both settings from
block simulations at the operating corner:

1. The chain with the DAC is simulated at -16, 0 and +16 mV at code 0, and at 0 V at the end codes, which
   give the step.
2. The VRAMP level is scaled until +-16 mV spans 4032 raw counts (half a fold spare at each end of the
   code range), with the fold peak, capacitors, carried charge, leakage and residue trips of the same run
   in the model.
3. The code that puts 0 V nearest to raw 2304 (code 2048) is taken for a straight DAC, the codes within
   three of it are simulated, and the nearest of those is kept. The level is found again for that code.

The search prints the residual offset (the input that reads code 2048) in trim steps, and the codes at
+-16 mV with their flags.

Each range has its own trim code and VRAMP level, found by the same steps over its own span (+-64 mV for
the wide range). The narrow range's settings can leave the bottom of the wide range reading UNDER. The
search of this release runs the narrow range only, and every trim figure in this datasheet is the narrow
range's.

A trim holds at the supply and temperature at which it was found. It is found again when either moves,
because the front end's offset and gain move with both.

Results
-------

The figures come from ``signoff run signoff/regfold.toml`` and ``signoff run signoff/core.toml`` of this
release (see the README for the run), at tt (1.8 V, 27 C), ss (1.62 V, -40 C, common mode +50 mV) and ff
(1.98 V, 125 C, common mode -50 mV). The source column says whether a figure comes from the model with
block parameters simulated at the corner, from the schematics with estimated wire loads, or from the
extracted layout of the core. Limits marked (own) are rows of the project's own.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
     - bench, source
   * - mid-scale code, transistors minus model
     - 0 LSB
     - +1 LSB
     - +1 LSB
     - ±3 LSB
     - conv, whole circuit
   * - raw result at 0 V, before trim
     - 2276
     - 1730
     - 2969
     -  
     - conv, whole circuit
   * - power over a frame
     - 42.9 uW
     - 33.3 uW
     - 54.3 uW
     - 60 uW at tt
     - conv, whole circuit
   * - highest capacitor voltage
     - 0.501 V
     - 0.501 V
     - 0.501 V
     - 0.7 V at ss
     - conv, whole circuit
   * - INL, ±16 mV, end-point line
     - 1.40 LSB
     - 0.99 LSB
     - 1.75 LSB
     - 3 LSB (stretch 1.5)
     - model
   * - INL, ±64 mV, end-point line
     - 1.59 LSB
     - 2.00 LSB
     - 2.25 LSB
     - 3 LSB (stretch 1.5)
     - model
   * - noise estimate, ±16 mV, 0 V
     - 3.83 uVrms
     - 3.63 uVrms
     - 4.30 uVrms
     - 5 uVrms (stretch 3)
     - model
   * - noise estimate, ±16 mV, +16 mV
     - 4.17 uVrms
     - 3.87 uVrms
     - 4.77 uVrms
     -  
     - model
   * - noise estimate at the trim code and VRAMP level, ±16 mV, 0 V
     - 3.84 uVrms
     - 3.75 uVrms
     - 4.26 uVrms
     - 5 uVrms (own)
     - noise_trimmed, model
   * - charge lost per fold at 136 nA
     - 0.138%
     - 0.133%
     - 0.174%
     - 0.2%
     - fold, extracted core
   * - invalid Gray steps of the fold count
     - 0
     - 0
     - 0
     - 0 (own)
     - fold, extracted core
   * - range gain ratio
     - 3.8725
     - 3.8895
     - 3.8403
     - drift 1.5% (0.83%)
     - gm, schematic
   * - Gm stage fit, ±16 mV, worst of common mode −50, 0, +50 mV
     - 0.30 LSB
     - 0.47 LSB
     - 0.36 LSB
     - 1 LSB (own)
     - gm, schematic
   * - Gm stage fit, ±64 mV, same
     - 0.63 LSB
     - 0.81 LSB
     - 0.88 LSB
     - 1 LSB (own)
     - gm, schematic
   * - input offset sigma before trim, 30 samples
     - 0.85 mV
     -  
     -  
     - 2 mV
     - offset, schematic
   * - injection loop phase margin, 8 / 136 nA
     - 69.7 / 85.7°
     - 70.3 / 87.0°
     - 71.5 / 85.0°
     - 45°
     - bdi, schematic
   * - residue trip spread, 0.02 to 0.48 V
     - 0.041 mV
     - 0.024 mV
     - 0.042 mV
     - 2 mV (own)
     - trip, schematic
   * - comparator hysteresis, 30 samples
     - 0.96 to 3.55 mV
     -  
     -  
     - 0.2 mV (own)
     - trip, schematic
   * - OUTB current at +16 mV, 30 samples
     -  
     - 58.3 to 73.4 nA
     -  
     - 8 nA (own)
     - outb, schematic
   * - trim step
     - 0.988 nA
     - 0.848 nA
     - 1.210 nA
     - 0.8 to 1.25 nA (own)
     - trim_dac, schematic
   * - trim DNL
     - 0.008 LSB
     - 0.001 LSB
     - 0.019 LSB
     - 0.5 LSB (own)
     - trim_dac, schematic
   * - trim DAC current into OUTA at code 0
     - 0.0 pA
     - 0.0 pA
     - 1.3 pA
     - ±10 pA (own)
     - trim_dac, schematic
   * - trim DAC noise at full positive code, input-referred
     - 0.43 uVrms
     - 0.41 uVrms
     - 0.49 uVrms
     - 1 uVrms (own)
     - trim_dac, schematic
   * - trim code, VRAMP level, ±16 mV range
     - +1, 0.502 V
     - +6, 0.409 V
     - -5, 0.594 V
     -  
     - trim, model and schematic
   * - residual offset after trim, steps to the next code
     - +0.16
     - +0.50
     - -0.30
     - ±0.5 (own)
     - trim, model and schematic
   * - same, 30 samples
     - -0.48 to +0.47
     -  
     -  
     - ±0.5 (own)
     - trim, model and schematic
   * - codes at −16 / +16 mV after trim, OVER or UNDER
     - 28 / 4060, none
     - 18 / 4048, none
     - 43 / 4075, none
     - none (own)
     - trim, model and schematic
   * - logic testbench mismatches, unknown outputs after reset
     - 0, 0
     -  
     -  
     - 0
     - logic, RTL in Icarus
   * - flow violations, worst slack slow / fast with 5% derate
     - 0, 0.434 / 0.115 ns
     -  
     -  
     - 0, 0 ns
     - flow, routed netlist

Linearity
---------

INL is measured in the model with a slow ramp across each range, eight samples a code, on the raw result
before trim. The code transition levels come from the ramp histogram, and INL is taken from the line
through the end points, because the trim sets offset and gain from the ends of the range. The model takes
the Gm stage's DC transfer with both injection cells and the trim DAC at code 0 (33 inputs a range at
three capacitor levels), the fold delay at 8, 40 and 136 nA from the core's schematic against a static
trip read at 0.2 mV/us, the capacitors, carried charge, leakage and hold step of the extracted core, and
the comparator's residue trip at five levels.

.. image:: plots/transfer.png

.. image:: plots/inl.png

Each fold leaves a step of about 0.75 LSB, because the empty capacitor starts at the carried level
(7 to 9.5 mV) while the fine count starts from zero. The bow comes from the fold loss, which grows with
the square of the current. The plots are drawn by ``doc/plots/plot_model.py`` from the model bench's
run folders of the release run at tt, ss and ff; ``make datasheet`` draws them again from
``make model-records``. The noise, fold and trip plots below come from the same folders.

Noise
-----

Noise is an estimate, because ngspice devices are silent in transient and ngspice has no periodic noise
analysis. It is the ``.noise`` spectrum of the Gm stage with the injection cell and the trim DAC at code
0, input-referred and weighted by the 1 ms window from 1 Hz, plus the kTC noise of the capacitor resets
and the comparator's input noise at the fold decisions. The comparator's noise below the fold rate shifts
every fold's threshold alike, so it is weighted through the window and scaled to the input by
I/(Gm Vth). The rest adds over the decisions as independent samples. The trim DAC at full positive code
adds 0.43 uVrms at tt, 0.41 at ss and 0.49 at ff in quadrature (bench ``trim_dac``). Negative codes
switch in the sink and add more noise. The row ``noise`` and the table below are taken at code 0; the
row ``noise_trimmed`` further down is taken at the trim search's code.

The terms at each corner, from the model bench of the release run (limit 5 uVrms at 0 V):

.. list-table::
   :header-rows: 1

   * - term, input-referred
     - tt, 0 V
     - tt, +16 mV
     - ss, 0 V
     - ss, +16 mV
     - ff, 0 V
     - ff, +16 mV
   * - Gm stage, injection cell and trim DAC at code 0, through the window from 1 Hz
     - 3.48 uV
     - 3.49 uV
     - 3.40 uV
     - 3.41 uV
     - 3.76 uV
     - 3.77 uV
   * - kTC of the capacitor resets
     - 0.20 uV
     - 0.27 uV
     - 0.17 uV
     - 0.24 uV
     - 0.23 uV
     - 0.31 uV
   * - comparator, below the fold rate (coherent over the folds)
     - 0.54 uV
     - 1.01 uV
     - 0.39 uV
     - 0.76 uV
     - 0.77 uV
     - 1.39 uV
   * - comparator, above the fold rate (independent decisions)
     - 1.48 uV
     - 2.02 uV
     - 1.19 uV
     - 1.65 uV
     - 1.92 uV
     - 2.57 uV
   * - total
     - 3.83 uVrms
     - 4.17 uVrms
     - 3.63 uVrms
     - 3.87 uVrms
     - 4.30 uVrms
     - 4.77 uVrms

.. image:: plots/noise.png

With the trim in place the estimate is taken again at the code and VRAMP level that the trim search finds
(bench ``noise_trimmed``). The chain's spectrum then holds the DAC at that code, with its sink at negative
codes, and the fold charge is the fold run's capacitance times the trimmed level, which sets the number
of resets and decisions and the comparator's factor I/(Gm Vth). The comparator's spectrum is the one
taken at the 0.5 V threshold. From the release run:

.. list-table::
   :header-rows: 1

   * - corner
     - trim code, VRAMP
     - Gm stage with the DAC at the code
     - total, 0 V
     - total, +16 mV
   * - tt
     - +1, 0.502 V
     - 3.48 uV
     - 3.84 uVrms
     - 4.18 uVrms
   * - ss
     - +6, 0.409 V
     - 3.41 uV
     - 3.75 uVrms
     - 4.08 uVrms
   * - ff
     - -5, 0.594 V
     - 3.89 uV
     - 4.26 uVrms
     - 4.62 uVrms

At ff the code -5 switches in the sink, and the Gm stage's term rises from 3.76 uV at code 0 to 3.89 uV.
The row ``noise_trimmed`` holds the total at 0 V to 5 uVrms. The crossings below carry the same figure.

Fold loss and delay
-------------------

.. image:: plots/fold.png

The plot is drawn by ``doc/plots/plot_fold.py`` from the model bench's fold-delay deck (core schematic)
at each corner. The fold bench reads the loss on the extracted core as ``(Vpeak(136 nA) - Vtrip) / Vtrip``,
with the static trip taken from the peaks of one fold at 8 nA and one at 4 nA, straight back to no slope.

Comparator trip against level
-----------------------------

.. image:: plots/trip.png

One conversion frame
--------------------

.. image:: plots/frame.png

The plot is drawn by ``doc/plots/plot_frame.py`` from the waveform that the conversion bench of the
release run leaves at tt.

Drawn core
----------

``layout/core.tcl`` draws ``core`` in Magic from the kit's device generators and standard cells. C1 and
C2 are eight 1 pF MIM units in a 2 x 4 common-centroid array inside a ring of dummies, with the
integrate, sense, reset and dump switches beside it. The comparator sits at one end with its input pair
interdigitated between dummies, and the fold counter, its switch drivers and the long-channel delay
devices form one abutted row. The core measures 221.3 x 139.9 um (30956 um2), has no DRC error in the
kit's KLayout deck or in Magic's full rules, and matches its schematic in LVS. The planted fault
``tests/faults/mim_via.patch`` leaves out the via of one MIM unit, and LVS fails on it.

.. image:: plots/core_layout.png

On the extracted netlist the fold bench of ``signoff/core.toml`` reads (limit 0.2% at every corner):

.. list-table::
   :header-rows: 1

   * - corner
     - fold loss at 136 nA
     - fold delay
     - empty capacitor's start
   * - tt
     - 0.138%
     - 20.6 ns
     - 7.9 mV
   * - ss
     - 0.133%
     - 22.3 ns
     - 7.0 mV
   * - ff
     - 0.174%
     - 22.8 ns
     - 9.5 mV
   * - ss_lowcap (ss transistors, low capacitors)
     - 0.156%
     - 20.7 ns
     - 8.5 mV

Logic implementation
--------------------

The sequencer goes through the stock OpenROAD flow for sky130hd (``flow/run.sh``, ``flow/config.mk``)
with CORNERS slow and fast, a hold margin of 0.1 ns and a 5% derate. The bench ``flow`` times the routed
block once with each corner's Liberty alone. The kit's slow Liberty for these cells is 1.60 V at 100 C and
its fast one 1.95 V at -40 C, the nearest the kit has to the specified range.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - routing DRC, antenna and KLayout DRC violations, slew, capacitance and fanout
     - 0
   * - worst setup or hold slack, slow Liberty (1.60 V, 100 C), 5% derate
     - 0.434 ns (hold)
   * - worst setup or hold slack, fast Liberty (1.95 V, -40 C), 5% derate
     - 0.115 ns (hold)
   * - cells
     - 376 (75 flip-flops), plus 111 tap and 843 filler cells
   * - die
     - 99.9 x 99.9 um, 46% of the core used

The asynchronous FOLDS and COMP inputs keep their setup bound against the clock and have no hold
check, because they change at any time and the second synchroniser flop absorbs metastability.

.. image:: plots/logic_layout.png

Verification
------------

Each row has its bench in ``benches/``. Command benches (``conv``, ``model``, ``trim``, ``logic``,
``flow``) run their decks through the header and netlist that ``signoff`` gives them. The planted faults
are:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that must fail
   * - ``tests/faults/comparator_tail.patch``: the six comparator tail devices at l=20 in place of l=2
     - ``inl_narrow`` (4.65 LSB at tt, model bench on a patched copy)
   * - ``tests/faults/ota_compensation.patch``: the OTA compensation capacitor left out
     - ``ota_pm``
   * - ``tests/faults/residue_latency.patch``: the residue sampled without the synchroniser latency
     - ``logic_failures``
   * - ``tests/faults/mim_via.patch``: the via of one MIM unit left out of the layout
     - LVS of ``signoff/core.toml``

The logic testbench takes its cases from the model (``tests/cases/logic_cases.txt``, written by
``python3 -m model.logic_cases``). They include a fold just before INTEGRATE falls, residues at the
threshold and at zero, the synchroniser latency, overload above the Gm stage's largest current, a negative
current, range and trim changes, and single-conversion mode.

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench once at the crossings that the specification's ranges
allow, with the limits of the channel.

.. list-table::
   :header-rows: 1

   * - crossing
     - gm fit +-16 / +-64 mV
     - range ratio
     - loop phase margin 8 / 136 nA
     - OUTB at +16 mV
     - trip spread, hysteresis
     - fold loss, delay
     - trim step, DNL
     - trim code, VRAMP, codes at -16 / +16 mV
     - noise at the trim code, 0 / +16 mV
   * - ss, -40 C, 1.62 V, common mode -50 mV
     - 0.47 / 0.75 LSB
     - 3.886
     - 70.8 / 87.1 deg
     - 70.2 nA
     - 0.024 mV, 0.97 mV
     - 0.133%, 22.4 ns
     - 0.848 nA, 0.001 LSB
     - +3, 0.410 V, 32 / 4063
     - 3.75 / 4.07 uVrms
   * - ff, 125 C, 1.62 V
     - 0.52 / 0.98 LSB
     - 3.834
     - 70.7 / 84.9 deg
     - 82.8 nA
     - 0.072 mV, 1.33 mV
     - 0.184%, 24.6 ns
     - 1.207 nA, 0.020 LSB
     - -2, 0.586 V, 50 / 4082
     - 4.32 / 4.70 uVrms
   * - ss, low resistors and capacitors
     - 275 / 280 LSB at code 0
     - 3.862
     - 68.1 / 86.2 deg
     - 52.4 nA
     - 0.032 mV, 0.93 mV
     - 0.157%, 20.7 ns
     - 0.878 nA, 0.001 LSB
     - +26, 0.659 V, 42 / 4075
     - 3.26 / 3.47 uVrms
   * - ff, high resistors and capacitors
     - 0.19 / 0.47 LSB
     - 3.872
     - 73.5 / 86.0 deg
     - 96.7 nA
     - 0.134 mV, 1.29 mV
     - 0.148%, 24.7 ns
     - 1.127 nA, 0.021 LSB
     - -16, 0.371 V, 41 / 4071
     - 4.98 / 5.51 uVrms
   * - ff, 125 C, 1.98 V, common mode +50 mV
     - 0.31 / 0.81 LSB
     - 3.842
     - 69.1 / 85.0 deg
     - 84.9 nA
     - 0.042 mV, 1.21 mV
     - 0.174%, 22.8 ns
     - 1.211 nA, 0.019 LSB
     - -4, 0.595 V, 24 / 4057
     - 4.23 / 4.59 uVrms

The trim DAC, trim and noise columns are from ``signoff sim benches/crossings.toml trim_dac trim
noise_trimmed`` with the present trim DAC, and every trim left both ends of the range without a flag.
The noise at +16 mV is printed and not held to a limit. It exceeds 5 uVrms with fast transistors and high
resistors and capacitors. The fold column is from ``signoff sim benches/crossings.toml fold`` of the
previous release (the fold bench holds no trim DAC), and every fold run counted its Gray steps with none
invalid. The other columns are from the run before the trim DAC was added to the benches, and were not
run again. With slow transistors and low resistors and capacitors, I0 (62.7 nA) falls below the signal
swing (74.6 nA at -16 mV), so the bottom of both ranges clips at trim code 0. The trim search takes code
+26 there. The Gm stage's fit was not run with that code; with 20 nA from a bench
source into OUTA the gm bench read 0.29 and 0.94 LSB.

Mismatch
~~~~~~~~

Each run is one fixed-seed set of 30 samples. The tt rows of ``offset``, ``trip`` and ``trim`` and the ss
row of ``outb`` are rows of ``signoff run``. The offset at ss and ff is from
``signoff sim signoff/regfold.toml offset --corner C --samples 30``, run once before the trim DAC was
added; at code 0 the DAC leaves the tt offset unchanged (0.8545 mV before and after).

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - result
   * - input offset before trim (``offset``)
     - tt
     - sigma 0.85 mV, -2.06 to 1.61 mV
   * -  
     - ss
     - sigma 0.95 mV, -5.23 to -1.10 mV
   * -  
     - ff
     - sigma 0.79 mV, 0.74 to 4.13 mV
   * - comparator trip (``trip``)
     - tt
     - hysteresis 0.96 to 3.55 mV; trip spread over levels 0.009 to 0.227 mV; trip at the fold threshold -5.43 to 14.54 mV (sigma 3.99 mV)
   * - B injection current at +16 mV (``outb``)
     - ss
     - 58.3 to 73.4 nA, every sample regulated
   * - trim search (``trim``)
     - tt
     - trim codes -6 to +8, VRAMP 0.491 to 0.507 V, residual -0.48 to +0.47 steps to the next code (-0.48 to +0.48 mean steps), codes at -16 mV 18 to 48 and at +16 mV 4049 to 4078, no flag

The comparator's offset shifts the fold threshold and every residue decision alike, so it scales the
gain, which the trim takes out. It also widens or narrows the first code after each fold by the offset
over the fine step (about 1.3 LSB for a 10 mV offset). The INL rows are judged at the corners without
mismatch, and the INL under mismatch was not run.

Whole-channel records
~~~~~~~~~~~~~~~~~~~~~

Runs outside CI with ``make records`` (``signoff sim benches/records.toml BENCH --corner tt``), with the
extracted core, recorded once before the trim DAC was added to the top. They were not run again.

.. list-table::
   :header-rows: 1

   * - run
     - raw result, transistors
     - model
     - difference
   * - +15 mV, +-16 mV range
     - 4170 (code 3914)
     - 4170
     - 0 LSB
   * - -15 mV, +-16 mV range
     - 380 (code 124)
     - 380
     - 0 LSB
   * - +60 mV, +-64 mV range
     - 4098
     - 4100
     - -2 LSB
   * - -60 mV, +-64 mV range
     - 180 (UNDER)
     - 186
     - -6 LSB
   * - 0 V, +-64 mV range
     - 2142
     - 2145
     - -3 LSB
   * - 0 V, +-16 mV, then WIDE requested at cycle 130 (``conv_range_change``)
     - 2276, then 2142
     - 2276, then 2145
     - 0, then -3 LSB

OUTB follows the signal at both ends, and the transfer is not cut. At -60 mV in the wide range the
integrator receives 5.9 nA before trim, below the 8 nA floor, and the first fold came about 32 us later
in the frame than the model's while the injection loop started up. The model does not hold that delay.
The change of range is applied at the next frame's clear, and the first wide frame reads exactly what a
wide frame from the start reads. At 0 V the wide range reads 3 LSB below the model, with the channel's
fold periods in the frame about 0.17% longer than in the model's fold deck (29.88 against 29.83 us). The
cause of that difference was not traced.

The analog frame alone (``frame_trap``, ``frame_gear``), with bench sources in place of the logic,
counted 36 Gray steps with one invalid under trapezoidal integration at the default tolerance, and 35 with
none under gear at ``reltol=1e-4``, which every deck that simulates folds uses.

Limitations
-----------

- The stretch rows are missed: the wide INL at every corner (1.59 to 2.25 LSB against 1.5), the narrow INL
  at ff (1.75 LSB), and the noise at every corner (3.63 to 4.30 uVrms against 3 uVrms). The step of about
  0.75 LSB at every fold, from the carried start of the empty capacitor, is the larger part of the INL
  miss. The design notes give the causes.
- The empty capacitor starts at 7 to 9.5 mV, against 2 mV in the plan's budget for the fine count against
  the fold. Its effect is in the model and in the INL rows.
- Noise is an estimate from ``.noise`` and the window, not a transient measurement.
- At the trim code, the noise estimate at +16 mV reads 5.51 uVrms with fast transistors and high resistors
  and capacitors, where the trim takes code -16 and VRAMP 0.371 V. The row ``noise_trimmed`` holds the
  figure at 0 V (4.98 uVrms there), like the row ``noise``.
- The logic's Liberty corners stop at 1.60 V and 100 C (slow) and 1.95 V and -40 C (fast), the kit's
  nearest to the specified range.
- The wide range at 0 V reads 3 LSB below the model in the whole-channel record, cause not traced.
- The trap-integration frame shows one flop upset with no clock edge at the default tolerance; the benches
  use gear with ``reltol=1e-4``.
- The VRAMP level after trim spans 0.41 to 0.66 V over the corners and crossings; the capacitor swing
  stays under 0.7 V.
