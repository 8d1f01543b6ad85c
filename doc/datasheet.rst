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
     - the trimmed level (0.41 to 0.59 V) during integration, falling to 1/64 of it over residue cycles
       264 to 327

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

Trim
----

The trim DAC (``spice/trim_dac.spice``) adds code x 1 nA into OUTA, from -32 to +31 nA. Its 39 source
units are strings of long LVT PMOS devices on the VBP reference with a shared poly degeneration, so the
step follows I0 over the corners. Bits 0 to 4 steer 1 to 16 units to OUTA or to VSS through transmission
gates, so every unit stays on. The sign bit steers a 32-unit NMOS sink, mirrored from eight source units
through cascoded columns, to OUTA or to VDD. The equal n+ and p+ drains of the transmission gates keep
the leakage into OUTA at 125 C near 1 pA.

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

Results
-------

The figures come from ``signoff run signoff/regfold.toml`` and ``signoff run signoff/core.toml`` of this
release (see the README for the run), at tt (1.8 V, 27 C), ss (1.62 V, -40 C, common mode +50 mV) and ff
(1.98 V, 125 C, common mode -50 mV). The source column says whether a figure comes from the model with
block parameters simulated at the corner, from the schematics with estimated wire loads, or from the
extracted layout of the core. Limits marked (own) are rows of the project's own.

RESULTS_TABLE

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
the square of the current. The plots are drawn by ``doc/plots/plot_model.py`` from ``make model-records``.

Noise
-----

Noise is an estimate, because ngspice devices are silent in transient and ngspice has no periodic noise
analysis. It is the ``.noise`` spectrum of the Gm stage with the injection cell and the trim DAC at code
0, input-referred and weighted by the 1 ms window from 1 Hz, plus the kTC noise of the capacitor resets
and the comparator's input noise at the fold decisions. The comparator's noise below the fold rate shifts
every fold's threshold alike, so it is weighted through the window and scaled to the input by
I/(Gm Vth). The rest adds over the decisions as independent samples. The trim DAC at full code adds
NOISE_DAC in quadrature (bench ``trim_dac``).

NOISE_TABLE

.. image:: plots/noise.png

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

The plot is drawn by ``doc/plots/plot_frame.py`` from the waveform that the conversion bench leaves at
tt.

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

CORE_TABLE

Logic implementation
--------------------

The sequencer goes through the stock OpenROAD flow for sky130hd (``flow/run.sh``, ``flow/config.mk``)
with CORNERS slow and fast, a hold margin of 0.1 ns and a 5% derate. The bench ``flow`` times the routed
block once with each corner's Liberty alone. The kit's slow Liberty for these cells is 1.60 V at 100 C and
its fast one 1.95 V at -40 C, the nearest the kit has to the specified range.

FLOW_TABLE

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

Limitations
-----------

LIMITATIONS
