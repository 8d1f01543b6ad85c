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

PERFORMANCE_TABLE

Noise is an estimate, because ngspice devices are silent in transient and ngspice has no periodic noise
analysis. It is the ``.noise`` spectrum of the Gm stage with the injection cell, input-referred and
weighted by the 1 ms window from 1 Hz, plus the kTC noise of the capacitor resets and the comparator's
input noise at every fold decision.
