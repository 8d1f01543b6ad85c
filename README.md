# regfold

regfold is a 12-bit extended-counting ADC channel for the precision sensor input of a microcontroller
(bridges, thermocouples, silicon-diode sensors), built on SKY130 at 1.8 V. It reads a pseudo-differential
input in a ±16 mV or a ±64 mV range and resolves 7.8 uV in the narrow one. A current-reuse Gm stage turns
the input into a current of 8 to 136 nA, a PMOS under a five-transistor OTA injects it into one of two
4 pF MIM capacitors, and a comparator swaps the capacitors at every 0.5 V fold. The folds counted in a
1 ms window give the coarse result, and a single-slope conversion of the last capacitor's residue against
the bench ramp gives the fine one. A frame is 340 cycles of a 256 kHz clock (752.9 S/s).

The analog blocks are transistor-level SPICE on the SKY130 kit. The sequencer is synthesisable
SystemVerilog and goes through the kit's stock OpenROAD flow. A signed trim DAC into the Gm stage's output
and the level of the bench ramp set offset and gain, and a trim search finds both. The core (the
ping-pong integrator with its fold comparator and fold counter) is drawn by a Magic script and simulated
from its extraction. The technique follows *A low-power low-noise 14-bit
column-parallel extended-counting ADC ROIC for silicon-diode uncooled infrared focal plane arrays*,
Sections 2 and 3.

```
            WIDE                      VREF
              |                        |
 INP --+  gm_stage  OUTA --+--- bdi (A) ----- X ---+  core -----------------------------+
       |  LVT N and P pairs |                      |   integrator  C1, C2 ping-pong      |-- FOLDS[2:0] (Gray)
 INN --+  floating poly R   +--- trim_dac          |   comparator  (active cap - VRAMP)  |-- COMP
          separate tails         (TRIM[5:0])       +--- INTEGRATE  CLEAR ---------------+
          I0 into both outputs  OUTB -- bdi (B) -- VSS
 IBIAS -- bias -- tails, I0, trim units, OTA and comparator references, VREF
 CLK, RST_N -- logic (sequencer, synchronisers, fold and residue counters, trim register)
               -- CODE, RAW, READY, OVER, UNDER, BUSY
```

The datasheet, `doc/datasheet.rst`, describes the interface, the frame, the trim and every result with its
plots.

## Results

The figures come from `signoff run signoff/regfold.toml` and `signoff run signoff/core.toml` as run by
`.ci/run` on a fresh clone of this release. In `regfold` the drawn core is simulated from its extracted
netlist (parasitic capacitance) and the other blocks from their schematics with estimated wire loads. The
model rows take their block parameters from the same corner. Limits are the specification's unless
marked (own). `signoff/pending` is empty, and both runs end SIGNOFF PASS.

| figure | tt | ss | ff | limit | bench, source |
|---|---|---|---|---|---|
| mid-scale code, transistors minus model | 0 LSB | +1 LSB | +1 LSB | ±3 LSB | conv, whole circuit |
| raw result at 0 V, before trim | 2276 | 1730 | 2969 | | conv, whole circuit |
| power over a frame | 42.9 uW | 33.3 uW | 54.3 uW | 60 uW at tt | conv, whole circuit |
| highest capacitor voltage | 0.501 V | 0.501 V | 0.501 V | 0.7 V at ss | conv, whole circuit |
| INL, ±16 mV, end-point line | 1.40 LSB | 0.99 LSB | 1.75 LSB | 3 LSB (stretch 1.5) | model |
| INL, ±64 mV, end-point line | 1.59 LSB | 2.00 LSB | 2.25 LSB | 3 LSB (stretch 1.5) | model |
| noise estimate, ±16 mV, 0 V | 3.83 uVrms | 3.63 uVrms | 4.30 uVrms | 5 uVrms (stretch 3) | model |
| noise estimate, ±16 mV, +16 mV | 4.17 uVrms | 3.87 uVrms | 4.77 uVrms | | model |
| noise estimate at the trim code and VRAMP level, 0 V | 3.84 uVrms | 3.75 uVrms | 4.26 uVrms | 5 uVrms (own) | noise_trimmed, model |
| charge lost per fold at 136 nA | 0.138% | 0.133% | 0.174% | 0.2% | fold, extracted core |
| invalid Gray steps of the fold count | 0 | 0 | 0 | 0 (own) | fold, extracted core |
| range gain ratio | 3.8725 | 3.8895 | 3.8403 | drift 1.5% (0.83%) | gm, schematic |
| Gm stage fit, ±16 mV, worst of common mode −50, 0, +50 mV | 0.30 LSB | 0.47 LSB | 0.36 LSB | 1 LSB (own) | gm, schematic |
| Gm stage fit, ±64 mV, same | 0.63 LSB | 0.81 LSB | 0.88 LSB | 1 LSB (own) | gm, schematic |
| input offset sigma before trim, 30 samples | 0.85 mV | | | 2 mV | offset, schematic |
| injection loop phase margin, 8 / 136 nA | 69.7 / 85.7° | 70.3 / 87.0° | 71.5 / 85.0° | 45° | bdi, schematic |
| residue trip spread, 0.02 to 0.48 V | 0.041 mV | 0.024 mV | 0.042 mV | 2 mV (own) | trip, schematic |
| comparator hysteresis, 30 samples | 0.96 to 3.55 mV | | | 0.2 mV (own) | trip, schematic |
| OUTB current at +16 mV, 30 samples | | 58.3 to 73.4 nA | | 8 nA (own) | outb, schematic |
| trim step | 0.988 nA | 0.848 nA | 1.210 nA | 0.8 to 1.25 nA (own) | trim_dac, schematic |
| trim DNL | 0.008 LSB | 0.001 LSB | 0.019 LSB | 0.5 LSB (own) | trim_dac, schematic |
| trim DAC current into OUTA at code 0 | 0.0 pA | 0.0 pA | 1.3 pA | ±10 pA (own) | trim_dac, schematic |
| trim DAC noise at full positive code, input-referred | 0.43 uVrms | 0.41 uVrms | 0.49 uVrms | 1 uVrms (own) | trim_dac, schematic |
| trim code, VRAMP level, ±16 mV range | +1, 0.502 V | +6, 0.409 V | −5, 0.594 V | | trim, model and schematic |
| residual offset after trim, steps to the next code | +0.16 | +0.50 | −0.30 | ±0.5 (own) | trim, model and schematic |
| same, 30 samples | −0.48 to +0.47 | | | ±0.5 (own) | trim, model and schematic |
| codes at −16 / +16 mV after trim, OVER or UNDER | 28 / 4060, none | 18 / 4048, none | 43 / 4075, none | none (own) | trim, model and schematic |
| logic testbench mismatches, unknown outputs after reset | 0, 0 | | | 0 | logic, RTL in Icarus |
| flow violations, worst slack slow / fast with 5% derate | 0, 0.434 / 0.115 ns | | | 0, 0 ns | flow, routed netlist |

The model rows are estimates from block simulations at the corner: INL from a slow ramp across each
range on the raw result before trim, and noise from `.noise` of the Gm stage with flicker from 1 Hz plus
the kTC and comparator terms, because ngspice devices are silent in transient. The stretch rows (INL
1.5 LSB, noise 3 uVrms) gate nothing; the wide INL misses 1.5 LSB at every corner, the narrow INL at ff,
and the noise at every corner. The noise rows of the model are taken at trim code 0 and the trim DAC's
noise row at full positive code; negative codes switch in the sink and add more noise, which the row
`noise_trimmed` holds at the trim search's code. The trim rows are the narrow range's: each range needs
a trim of its own, found again when supply or temperature move. The datasheet gives the methods and the
design notes the causes.

The conversion bench (three ngspice runs and one frame of the whole channel with the logic in Icarus)
took 8 min 20 s at tt with one ngspice thread (`signoff sim signoff/regfold.toml conv --corner tt`).
The model bench took 10 min 48 s at tt alone on the machine (`signoff sim signoff/regfold.toml model --corner
tt`). In `signoff run`, with every core busy, the conversion bench took 20 to 22 minutes a corner and the model
bench about 15, so `signoff/regfold.toml` doubles every time-out (`patience = 2`).

![INL of both ranges at the three corners](doc/plots/inl.png)

## Drawn core

`layout/core.tcl` draws `core` in Magic from the kit's device generators and standard cells, and
`make layout` writes `build/layout/core.gds`. The core measures 221.3 x 139.9 um (30956 um²), has no DRC
error in the kit's KLayout deck or in Magic's full rules, and matches its schematic in LVS. `signoff run
signoff/core.toml` ends SIGNOFF PASS, with a fold loss on the extracted netlist of 0.138%, 0.133%,
0.174% and 0.156% at tt, ss, ff and slow transistors with low capacitors (limit 0.2%). The planted
fault `tests/faults/mim_via.patch` leaves out the via of one MIM unit, and LVS fails on it.

![the drawn core](doc/plots/core_layout.png)

## Set-up

The project needs ngspice 45 with XSPICE and the Icarus `ivlng` library, Icarus Verilog, Magic with the
SKY130 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` with Yosys, OpenROAD and
KLayout, Python 3 with the packages of `requirements.txt`, and the sign-off command `signoff`, which holds
every figure to the specification and runs the kit's DRC and LVS. Only a `SIGNOFF PASS` verdict of
`signoff run` is signed off. An open verdict lists the items of `signoff/pending`, which CI prints.
`.ci/run` installs the Python packages into `build/venv` and runs `make test`.

```
make layout         # the drawn core, build/layout/core.gds
make conv           # one conversion of the whole channel at tt, against the model
make test           # unit tests, the pending list and signoff run on both configurations
make flow           # the sequencer through the stock OpenROAD flow, and its layout plot
make crossings      # each block's shortest bench at the crossings
make records        # whole-channel runs outside CI
make model-records  # the model bench at tt, ss and ff into build/records/model
make datasheet      # the datasheet's plots from the records and the last sign-off run
make logic-cases    # the logic testbench's cases from the model
```

`make sim BENCH=fold CORNER=ss` runs any bench at one corner.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `spice/wires/` with the estimated wire loads of each block |
| `benches/` | ngspice testbenches, the command benches (conversion, model, trim search, logic, flow), and the crossing and record configurations |
| `rtl/`, `tb/` | the sequencer, its self-checking testbench and the d_cosim wrapper |
| `model/` | the Python model, the block runs that feed it, the trim search and the logic cases |
| `layout/` | the drawing script of the core and its plot |
| `flow/` | the OpenROAD flow script, its configuration and constraints, and the layout plot |
| `signoff/` | the sign-off configurations of the channel and the core, their locked limits and the pending list |
| `tests/` | unit tests, their cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, the design review and the plots with their scripts |
