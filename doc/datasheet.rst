regfold datasheet
=================

regfold converts a pseudo-differential sensor input into a 12-bit code by folding integration. The input
current of a Gm stage is integrated on one of two 4 pF capacitors, the capacitors swap at every 0.5 V
fold, and a single-slope conversion of the last residue against a bench ramp resolves the fold into 64
steps. A frame is 340 cycles of a 256 kHz clock, 752.9 conversions a second.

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
   * - Clock
     - 256 kHz
   * - Ramp (VRAMP)
     - 0.5 V during integration, falling to 0 V over residue cycles 264 to 327

Pins
----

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
   * - FOLDS[2:0]
     - digital out
     - Gray fold count, parity selects the active capacitor
   * - COMP
     - digital out
     - comparator output
   * - CODE[11:0], RAW[12:0]
     - digital out (logic)
     - clamped code and unclamped raw result, ``raw = 64 * folds + fine`` and ``code = raw - 256``
   * - READY, OVER, UNDER
     - digital out (logic)
     - result valid for one cycle, over range, under range

Frame
-----

.. list-table::
   :header-rows: 1

   * - Cycles
     - Phase
     - Action
   * - 0 to 3
     - clear
     - both capacitors and the fold count reset, X dumped, a pending range change applied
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
current stops folding and reads code 0 with UNDER.

Performance
-----------

The figures come from the named benches at each corner (tt: 1.8 V, 27 C; ss: 1.62 V, -40 C, common mode
+50 mV; ff: 1.98 V, 125 C, common mode -50 mV), with the core simulated from its extracted layout and the
other blocks on their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Bench
   * - Gm, narrow range
     - 4.00 uS
     - 3.67 uS
     - 4.19 uS
     - gm
   * - Range gain ratio
     - 3.8725
     - 3.8895
     - 3.8403
     - gm
   * - Integrator current at 0 V
     - 72.1 nA
     - 61.6 nA
     - 83.1 nA
     - model
   * - Raw result at 0 V
     - 2276
     - 1730
     - 2969
     - conv
   * - Charge lost per fold at 136 nA
     - 0.131%
     - 0.128%
     - 0.160%
     - fold
   * - Power over a frame
     - 42.7 uW
     - 33.2 uW
     - 54.2 uW
     - conv
   * - Input-referred noise, narrow range, 0 V (estimate)
     - 3.83 uVrms
     - 3.63 uVrms
     - 4.30 uVrms
     - model
   * - Input-referred noise, narrow range, +16 mV (estimate)
     - 4.17 uVrms
     - 3.87 uVrms
     - 4.77 uVrms
     - model
   * - Input offset sigma before trim (30 samples)
     - 0.85 mV
     - 0.95 mV
     - 0.79 mV
     - offset
   * - Comparator hysteresis at the fold threshold
     - 1.07 mV
     - 0.97 mV
     - 1.21 mV
     - trip

The drawn core measures 221.3 x 139.9 um. Its fold loss on the extracted netlist is 0.131% at tt,
0.128% at ss, 0.160% at ff and 0.151% with slow transistors and low capacitors (fold bench of
``signoff/core.toml``).

The raw result at 0 V moves with I0 and the capacitor corners. The trim DAC and search that set it to mid
scale are not built yet, and neither is the INL sweep.

Noise is an estimate, because ngspice devices are silent in transient and ngspice has no periodic noise
analysis. It is the ``.noise`` spectrum of the Gm stage with the injection cell, input-referred and
weighted by the 1 ms window from 1 Hz, plus the kTC noise of the capacitor resets and the comparator's
input noise at the fold decisions. The comparator's noise below the fold rate shifts every fold's
threshold alike, so it is weighted through the window and scaled to the input by I/(Gm Vth). The rest
adds over the decisions as independent samples.
