# regfold

regfold is a 12-bit extended-counting ADC channel for the precision sensor input of a microcontroller
(bridges, thermocouples, silicon-diode sensors), built on SKY130 at 1.8 V. It reads a pseudo-differential
input in a ±16 mV or a ±64 mV range and resolves 7.8 uV in the narrow one. A current-reuse Gm stage turns
the input into a current of 8 to 136 nA, a PMOS under a five-transistor OTA injects it into one of two
4 pF MIM capacitors, and a comparator swaps the capacitors at every 0.5 V fold. The folds counted in a
1 ms window give the coarse result, and a single-slope conversion of the last capacitor's residue against
the bench ramp gives the fine one. A frame is 340 cycles of a 256 kHz clock (752.9 S/s).

The analog blocks are transistor-level SPICE on the SKY130 kit, and the sequencer is synthesisable
SystemVerilog. The core (the ping-pong integrator with its fold comparator and fold counter) is drawn by
a Magic script and simulated from its extraction. The technique follows *A low-power low-noise 14-bit
column-parallel extended-counting ADC ROIC for silicon-diode uncooled infrared focal plane arrays*,
Sections 2 and 3.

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

The figures below come from `signoff run signoff/regfold.toml` on this design, with the drawn core
simulated from its extracted netlist (parasitic capacitance) and the other blocks on their schematics
with estimated wire loads. Limits are the specification's unless marked as the project's own. Rows not
met stand in `signoff/pending`. The run ends SIGNOFF OPEN, with the INL rows and the flow rows open
because the INL sweep and the OpenROAD flow are not built yet.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| mid-scale code, transistors minus model | 0 LSB | +1 LSB | +1 LSB | ±3 LSB | conv |
| raw result at 0 V (transistors) | 2276 | 1730 | 2969 | | conv |
| power over a frame | 42.7 uW | 33.2 uW | 54.2 uW | 60 uW at tt | conv |
| highest capacitor voltage | 0.501 V | 0.501 V | 0.501 V | 0.7 V at ss | conv |
| charge lost per fold at 136 nA | 0.131% | 0.128% | 0.160% | 0.2% | fold |
| invalid Gray steps of the fold count | 0 | 0 | 0 | 0 (own) | fold |
| range gain ratio | 3.8725 | 3.8895 | 3.8403 | drift 1.5% (0.83%) | gm |
| Gm stage fit, ±16 mV, worst of common mode −50, 0, +50 mV | 0.30 LSB | 0.47 LSB | 0.36 LSB | 1 LSB (own) | gm |
| Gm stage fit, ±64 mV, same | 0.63 LSB | 0.81 LSB | 0.88 LSB | 1 LSB (own) | gm |
| input offset sigma before trim, 30 samples | 0.85 mV | 0.95 mV | 0.79 mV | 2 mV | offset |
| noise estimate, ±16 mV range, 0 V | 3.83 uVrms | 3.63 uVrms | 4.30 uVrms | 5 uVrms | model |
| noise estimate, ±16 mV range, +16 mV | 4.17 uVrms | 3.87 uVrms | 4.77 uVrms | | model |
| injection loop phase margin, 8 nA / 136 nA | 70.1 / 85.7° | 70.7 / 87.1° | 71.9 / 85.1° | 45° | bdi |
| residue trip spread, 0.02 to 0.48 V | 0.041 mV | 0.024 mV | 0.042 mV | 2 mV (own) | trip |
| logic testbench mismatches, unknown outputs after reset | 0, 0 | | | 0 | logic |

The offset sigma at ss and ff is from `signoff sim signoff/regfold.toml offset --corner C --samples 30`,
run once, because the sign-off run holds the offset row at tt only. The noise is an estimate (the
datasheet gives its method). It misses the stretch goal of 3 uVrms at every corner, which gates nothing.
The INL rows, the trim DAC and its search, and the logic's OpenROAD flow are not built yet.

The conversion bench (three ngspice runs and one frame of the whole channel with the logic in Icarus)
took 6 min 38 s of CPU at tt, 5 min 58 s at ss and 7 min 32 s at ff with the extracted core, one ngspice
thread each, measured by `/usr/bin/time` around `signoff sim signoff/regfold.toml conv --corner C`.

![one conversion frame at tt](doc/plots/frame.png)

The plot is drawn by `doc/plots/plot_frame.py` from the waveform that the conversion bench at tt leaves
in its run folder.

## Drawn core

`layout/core.tcl` draws `core` in Magic from the kit's device generators and standard cells, and
`make layout` writes `build/layout/core.gds`. C1 and C2 are eight 1 pF MIM units in a 2 x 4
common-centroid array inside a ring of dummies, with the integrate, sense, reset and dump switches beside
it. The comparator sits at one end with its input pair interdigitated between dummies, and the fold
counter, its switch drivers and the long-channel delay devices form one abutted row. Wires run on tracks
that the script assigns. Every port is labelled, and so are SENSE, both plates and the integrate switch
gates.

![the drawn core](doc/plots/core_layout.png)

The plot is drawn by `layout/plot_core.py` from the built GDS.

`signoff run signoff/core.toml` ends SIGNOFF PASS. The core measures 221.3 x 139.9 um (30956 um²), has
no DRC error in the kit's KLayout deck or in Magic's full rules, and matches its schematic in LVS. The
planted fault `tests/faults/mim_via.patch` leaves out the via of one MIM unit, and LVS fails on it. On the
extracted netlist the fold bench reads:

| corner | fold loss at 136 nA | fold delay | empty capacitor's start |
|---|---|---|---|
| tt | 0.131% | 19.6 ns | 7.9 mV |
| ss | 0.128% | 21.5 ns | 7.0 mV |
| ff | 0.160% | 20.9 ns | 9.5 mV |
| ss_lowcap (ss transistors, low capacitors) | 0.151% | 20.0 ns | 8.5 mV |

The limit is 0.2% at every corner. The fold bench drives X from kit PMOS mirrors with the junction of
the injection device, and reads the static trip from the core's own comparator at 8 nA.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges
allow, with the limits of the channel. The figures are from that run on this design. The fold column,
with the extracted core, is from `signoff sim benches/crossings.toml fold`, run again after the fold
bench took its drive from kit mirrors.

| crossing | gm fit ±16 / ±64 mV | range ratio | loop phase margin 8 / 136 nA | OUTB at +16 mV | trip spread, hysteresis | fold loss, delay |
|---|---|---|---|---|---|---|
| ss, −40 C, 1.62 V, common mode −50 mV | 0.47 / 0.75 LSB | 3.886 | 70.8 / 87.1° | 70.2 nA | 0.024 mV, 0.97 mV | 0.128%, 21.5 ns |
| ff, 125 C, 1.62 V | 0.52 / 0.98 LSB | 3.834 | 70.7 / 84.9° | 82.8 nA | 0.072 mV, 1.33 mV | 0.171%, 22.9 ns |
| ss, low resistors and capacitors | 275 / 280 LSB (unmet) | 3.862 | 68.1 / 86.2° | 52.4 nA | 0.032 mV, 0.93 mV | 0.151%, 20.0 ns |
| ff, high resistors and capacitors | 0.19 / 0.47 LSB | 3.872 | 73.5 / 86.0° | 96.7 nA | 0.134 mV, 1.29 mV | 0.136%, 22.6 ns |
| ff, 125 C, 1.98 V, common mode +50 mV | 0.31 / 0.81 LSB | 3.842 | 69.1 / 85.0° | 84.9 nA | 0.042 mV, 1.21 mV | 0.160%, 20.9 ns |

Every fold run counted its Gray steps with none invalid. With slow transistors and low resistors and
capacitors the Gm stage's I0 (62.7 nA) falls below its signal swing (74.6 nA at −16 mV), so the bottom
of both ranges clips until the trim DAC adds its current. With 20 nA from a bench source into OUTA the
same bench read 0.29 and 0.94 LSB. The case stands in `signoff/pending` under the trim DAC.

## Mismatch

Each run is one fixed-seed set of 30 samples on the schematics, run once.

| run | corner | result |
|---|---|---|
| input offset before trim (`offset`) | tt | sigma 0.85 mV, −2.06 to 1.61 mV |
| | ss | sigma 0.95 mV, −5.23 to −1.10 mV |
| | ff | sigma 0.79 mV, 0.74 to 4.13 mV |
| comparator trip (`trip`) | tt | hysteresis 0.96 to 3.55 mV, positive in every sample; trip spread over levels 0.009 to 0.227 mV; trip at the fold threshold −5.43 to 14.54 mV (sigma 3.99 mV) |
| B injection current at +16 mV (`outb`) | ss | 58.3 to 73.4 nA, every sample regulated |

The tt rows of `offset` and `trip` and the ss row of `outb` are rows of `signoff run`. In some samples
the comparator's offset at the fold threshold exceeds the empty capacitor's start (7.0 to 9.5 mV), and
its effect on the INL waits for the INL sweep (`signoff/pending`).

## Whole-channel records

Runs outside CI with `make records` (`signoff sim benches/records.toml BENCH --corner tt`), with the
extracted core, recorded once.

| run | raw result, transistors | model | difference |
|---|---|---|---|
| +15 mV, ±16 mV range | 4170 (code 3914) | 4170 | 0 LSB |
| −15 mV, ±16 mV range | 380 (code 124) | 380 | 0 LSB |
| +60 mV, ±64 mV range | 4098 | 4100 | −2 LSB |
| −60 mV, ±64 mV range | 180 (UNDER) | 186 | −6 LSB |
| 0 V, ±64 mV range | 2142 | 2145 | −3 LSB |
| 0 V, ±16 mV, then WIDE requested at cycle 130 (`conv_range_change`) | 2276, then 2142 | 2276, then 2145 | 0, then −3 LSB |

OUTB follows the signal at both ends, and the transfer is not cut. At −60 mV in the wide range the
integrator receives 5.9 nA before trim, below the 8 nA floor, and the first fold came about 32 us later
in the frame than the model's, while the injection loop started up. The model does not hold that delay,
and the trim DAC, not built yet, is to lift that current above the floor.

The change of range is applied at the next frame's clear, and the first frame in the wide range reads
exactly what a wide frame from the start reads (2142), so the switched Gm units settle within the clear.
Its first fold comes after 27.7 us of integration against 25.7 us in the narrow frame before it, close
to the ratio of the two fold periods (29.9 and 28.1 us). At 0 V the wide range reads 3 LSB below the
model. The channel's fold periods in the frame are about 0.17% longer than in the model's fold deck
(29.88 against 29.83 us), about the size of that difference, and the cause of that difference was not traced. It is
listed with the wide INL row in `signoff/pending`. The two-frame run took 11 min 52 s (705 s of CPU).

The analog frame alone (`frame_trap`, `frame_gear`), with bench sources in place of the logic, counted 36
Gray steps with one invalid under trapezoidal integration at the default tolerance, and 35 with none
under gear at `reltol=1e-4`. The design notes give the cause.

## Set-up

The project needs ngspice 45 with XSPICE and the Icarus `ivlng` library, Icarus Verilog, Magic with the
SKY130 kit under `$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`, which holds every
figure to the specification and runs the kit's DRC and LVS. Only a `SIGNOFF PASS` verdict of `signoff run`
is signed off. An open verdict lists the items of `signoff/pending`, which CI prints.

```
make layout      # the drawn core, build/layout/core.gds
make conv        # one conversion of the whole channel at tt, against the model
make test        # unit tests, the pending list and signoff run on both configurations
make crossings   # each block's shortest bench at the crossings
make records     # whole-channel runs outside CI
```

`make sim BENCH=fold CORNER=ss` runs any bench at one corner.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `spice/wires/` with the estimated wire loads of each block |
| `benches/` | ngspice testbenches, the conversion and model command benches, the logic bench, and the crossing and record configurations |
| `rtl/`, `tb/` | the sequencer, its self-checking testbench and the d_cosim wrapper |
| `model/` | the Python model and the reading of simulator output |
| `layout/` | the drawing script of the core and its plot |
| `signoff/` | the sign-off configurations of the channel and the core, their locked limits and the pending list |
| `tests/` | unit tests, their cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, the design review and the plots |
