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

Figures are on the schematic with estimated wire loads (no block is drawn yet). Each names the bench that
made it with `signoff sim signoff/regfold.toml BENCH --corner C` on this design; limits are the
specification's, and rows not met stand in `signoff/pending`.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| mid-scale code, transistors minus model | -1 LSB | 0 LSB | -11 LSB (unmet) | +-3 LSB | conv |
| raw result at 0 V (transistors) | 2295 | 1866 | 2848 | | conv |
| power over a frame | 25.9 uW | 18.6 uW | 32.2 uW | 60 uW at tt | conv |
| highest capacitor voltage | 0.500 V | 0.500 V | 0.500 V | 0.7 V at ss | conv |
| charge lost per fold at 136 nA | 0.110% | 0.147% | 0.134% | 0.2% | fold |
| range gain ratio | 3.9996 | 4.0006 | 3.9894 | drift 1.5% (0.26%) | gm |
| input offset sigma, 30 samples | 0.83 mV | | | 2 mV | offset |
| noise estimate, narrow range | 4.74 uVrms | 4.69 uVrms | 5.18 uVrms (unmet) | 5 uVrms | model |
| injection loop phase margin, 8 nA / 136 nA | 74.6 to 87 degrees over the corners | | | 45 degrees | bdi |
| logic testbench mismatches, unknown outputs after reset | 0, 0 | | | 0 | logic |

The INL rows, the trim DAC and search, the drawn core and the logic's OpenROAD flow are not built yet.
The conversion bench took 9 min 44 s at tt, 9 min 31 s at ss and 10 min 34 s at ff of CPU on this machine,
one ngspice thread each (a record, against a budget of 10 minutes at the slowest corner).

![one conversion frame at tt](doc/plots/frame.png)

The plot is drawn by `doc/plots/plot_frame.py` from the waveform that the conversion bench at tt leaves
in its run folder.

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
