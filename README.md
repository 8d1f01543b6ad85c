# regfold

regfold is a 12-bit extended-counting ADC channel for the precision sensor input of a microcontroller
(bridges, thermocouples, silicon-diode sensors), built on SKY130 at 1.8 V. It reads a pseudo-differential
input in a ±16 mV or a ±64 mV range and resolves 7.8 uV in the narrow one. A current-reuse Gm stage turns
the input into a current of 8 to 136 nA, a PMOS under a five-transistor OTA injects it into one of two
4 pF MIM capacitors, and a comparator swaps the capacitors at every 0.5 V fold. The folds counted in a
1 ms window give the coarse result, and a single-slope conversion of the last capacitor's residue against
the bench ramp gives the fine one. A frame is 340 cycles of a 256 kHz clock (752.9 S/s).

The analog blocks are transistor-level SPICE on the SKY130 kit, and the sequencer is synthesisable
SystemVerilog. The technique follows *A low-power low-noise 14-bit column-parallel extended-counting ADC
ROIC for silicon-diode uncooled infrared focal plane arrays*, Sections 2 and 3.

```
            WIDE                      VREF
              |                        |
 INP --+  gm_stage  OUTA ------ bdi (A) ----- X ---+  core -----------------------------+
       |  LVT N and P pairs                        |   integrator  C1, C2 ping-pong      |-- FOLDS[2:0] (Gray)
 INN --+  floating poly R  OUTB -- bdi (B) -- VSS  |   comparator  (active cap - VRAMP)  |-- COMP
          separate tails, I0 into both outputs     +--- INTEGRATE  CLEAR ---------------+
 IBIAS -- bias -- tails, I0, OTA and comparator references, VREF
 CLK, RST_N -- logic (sequencer, synchronisers, fold and residue counters) -- CODE, RAW, READY, OVER, UNDER
```

## Results

RESULTS_TABLE

## Set-up

The project needs ngspice 45 with XSPICE and the Icarus `ivlng` library, Icarus Verilog, the SKY130 kit under
`$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`, which holds every figure to the
specification. Only a `SIGNOFF PASS` verdict of `signoff run` is signed off. An open verdict lists the items
of `signoff/pending`, which CI prints.

```
make conv        # one conversion of the whole channel at tt, against the model
make test        # unit tests, the pending list and signoff run on signoff/regfold.toml
```

`make sim BENCH=fold CORNER=ss` runs any bench at one corner.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `spice/wires/` with the estimated wire loads of each block |
| `benches/` | ngspice testbenches, the conversion and model command benches, the logic bench |
| `rtl/`, `tb/` | the sequencer, its self-checking testbench and the d_cosim wrapper |
| `model/` | the Python model and the reading of simulator output |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes and the design review |
