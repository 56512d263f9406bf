# sarcom video channel

A 10-bit scanning video channel for the column driver of a QVGA LTPS LCD panel, on IHP SG13G2
with sg13_hv devices. A 6-bit resistor string and a 4-bit capacitor DAC set the pixel voltage,
and a slew-boosted class-AB amplifier drives it into the column load (500 ohm in series with
50 pF) within 250 ns, referenced to the panel's COM voltage. A 1 us reset at the start of every
52 us line stores the amplifier's offset and references the feedback capacitor to COM, with no
switch in the signal path. A 1.2 V sequencer runs the reset and loads a new code every 300 ns.

```
 VRT ─┐                                        VCOM
      R  64 rppd units     VL ─┬─ Cdac 16 Cu ─┐  │ S_X           VCOM
      R ── tap matrix ──┬──    │  (8 4 2 1 1)  ├──┴──────┐  Cfb 16 Cu  │ S1
      R   (8 x 8, two   │  VH ─┘  bottom-plate │ X       ├──||────────┴───┬── OUT ── 500 Ω ── 50 pF
 VRB ─┘    sets)        │         switches     └─ A1 ─ Y ─ A2 ──────────────┘
                        │                          + As1    push-pull, level-shift caps
 CLK LINE CODE RST_N ── sequencer (1.2 V) ── 24 level shifters (1.2 V to VDD) ── switches
```

The output is inverting about code 512: VOUT - VCOM = (512 - code) (VRT - VRB) / 1024, so with
the string ends at 0.25 V and 2.75 V the LSB is 2.44 mV and the output spans VCOM + 1.25 V to
VCOM - 1.25 V.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit b2ab37a
(`signoff run` on `signoff/video.toml` and `signoff/amplifier.toml`). The amplifier runs as its
extracted layout (capacitance only) in every transistor bench, and the other blocks run as
schematics with estimated wire loads. INL, DNL and the model's settling come from the Python
model in `model/`, fed with the simulated taps and capacitors of each sample and with block runs
of the extracted amplifier. The worst value over the corners is given, with the corner where it
occurs. The dc row covers 10 fixed-seed mismatch samples at each corner, the linearity rows 20,
and the settle-under-mismatch row 5 samples at ss_cold and ff_hot. Corners are tt (3.3 V, 27 C),
ss_cold (ss MOS, high passives, 3.0 V, -20 C) and ff_hot (ff MOS, low passives, 3.6 V, 85 C). The
datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the minimum, typical and maximum of each
row from the same run.

| row | limit | worst | corner | view | bench | status |
|---|---|---|---|---|---|---|
| settling of the 2 V step, codes 100 and 920, to 20 mV | 250 ns | 134.1 ns | ff_hot | extracted amplifier | settle | met |
| the same step over 5 mismatch samples (own row) | 250 ns | 141.2 ns | ff_hot, sample 4 | extracted amplifier | settle | met |
| video-to-COM error at codes 64, 512, 960 with hold droop | 5 mV | 1.79 mV | ff_hot, sample 6 | extracted amplifier | dc | met |
| lowest output within the error limit, VDD 3.0 V | 0.2 V | 0.116 V | ff_hot | extracted amplifier | range | met |
| highest output within the error limit, VDD 3.0 V | 2.8 V | 2.884 V | ff_hot | extracted amplifier | range | met |
| phase margin, sample phase, codes 64, 512, 960 | 55 deg | 71.1 deg | ff_hot | extracted amplifier | loop | met |
| sample-phase crossover, lowest of the three codes (own row) | 16 MHz | 20.6 MHz | ss_cold | extracted amplifier | loop | met |
| phase margin, A1 in unity gain during the reset | 55 deg | 86.4 deg | ss_cold | extracted amplifier | loop | met |
| phase margin of the amplifier alone, panel load, feedback of one half (own row) | 55 deg | 60.8 deg | ss_cold | extracted | amp_loop | met |
| peak output current, above the standing current | 1.5 mA | 2.33 mA | tt | extracted amplifier | slew at d315869 | met |
| peak current over all of A2's quiescent current | 30 | 30.7 | tt | extracted amplifier | slew at d315869 | met |
| supply current over a 52 us line | 1.7 mA | 0.703 mA | tt | extracted amplifier | line | met |
| worst column-end error over a 52 us line | 5 mV | 0.374 mV | tt | extracted amplifier | line | met |
| worst column-end error, 12 columns across segment edges | 5 mV | 0.57 mV | ff_hot | extracted amplifier | function | met |
| first column after supply ramps of 1 us and 20 us | 5 mV | 0.49 mV | ff_hot | extracted amplifier | startup | met |
| INL over all 1024 codes, endpoint line | 1 LSB | 0.326 LSB | ff_hot, sample 17 | model, schematic string and MDAC | linearity | met |
| DNL over all 1024 codes | 0.5 LSB | 0.0157 LSB | ss_cold, sample 15 | model, schematic string and MDAC | linearity | met |
| model settling time against the transistors | 15 % | 2.76 % | ff_hot | model and extracted amplifier | model | met |
| sequencer bench against its reference model | 0 failures | 0 | | RTL, Icarus | logic | met |
| outputs unknown after the release of RST_N | 0 | 0 | | RTL, Icarus | logic | met |
| routing violations after the stock OpenROAD flow | 0 | 0 | | routed sequencer | flow | met |
| setup slack at 20 MHz, slow and fast corners, 5 % derate | 0 ns | 14.07 ns | worse of the two | routed sequencer | flow | met |
| hold slack, the same corners | 0 ns | 0.198 ns | worse of the two | routed sequencer | flow | met |
| level shifter delay into 3 pF (own row) | 10 ns | 3.92 ns | ss_cold | schematic | shifter | met |
| the same at VDD 3.6 V, VDDC 1.08 V, ss_cold (own row) | 10 ns | 3.75 ns | ss_cold | schematic | shifter | met |
| the amplifier's DRC and LVS | 0 errors, match | 0 errors, match |  | drawn | signoff/amplifier.toml | met |

`signoff` writes "met on the schematic" for the rows of a configuration of kind models whatever
netlist the cells come from; the view column above says which netlist each bench simulated.

The two slew rows are not from that run. The bench now divides the peak by every current that A2
draws at rest, taken at the code where it is largest, and it takes each peak above the standing
current of its supply; on the design of b2ab37a that reads 16.0. A2 was changed for it, and
`signoff sim signoff/video.toml slew --corner tt` at commit d315869 reads 76.0 uA at code 100
(output branch 51.0 uA, replica stack and reference diodes 15.7 uA, clamps 5.8 uA, servo and bias
1.7 uA each) and a ratio of 30.7 on the extracted amplifier. doc/design_notes.rst ("Peak ratio
against all of A2's standing current") gives the other rows at that commit.

The stretch rows read 134.1 ns against 180 ns and 1.79 mV against 2 mV, both met. The supply
current counts VDD, VDDO, VDDC and the string current from VRT. The sequencer runs as RTL, which
draws no current, so only the level shifters' share of the logic supply is in that figure; the
flow's power report gives the sequencer 68.3 uW at 20 MHz (default activity), and the datasheet
puts the two side by side. The model bench estimates the output noise at 142 uV to 182 uV rms over
the corners, from .noise and kT/C.

The line's column-end error reads 0.31 mV at the first column and 0.17 mV at the last, so the
line holds its level. Earlier runs read a rise to 1.9 mV over the line, which was the simulator's,
not the circuit's: every bench now runs with SPICE's truncation tolerance and the transient decks
with a voltage tolerance of 10 nV, as doc/design_notes.rst explains ("Line drift and simulator
tolerances").

At 3.6 V the settle bench of this run printed the largest voltage across each block's devices.
At ff_hot (extracted amplifier) the level shifter read 4.01 V gate to drain in a kick of under
0.5 ns per edge, As1 3.62 V drain to source, and A2 3.60 V gate to source on the servo's zero
resistor, whose gate sits on VDD. Every other block stayed below 3.4 V. Since then the bench keeps
every MOS terminal at every corner, and row `device_overvoltage`, which this run did not have,
holds the largest voltage between any two terminals of any MOS to VDD + 0.1 V. The level shifter
now has cascodes, keepers and an input capacitor, and the row reads 55.1 mV at worst over tt,
ss_cold and ff_hot (settle bench at commit 4ae25a2, extracted amplifier). doc/design_notes.rst
gives the reason for each figure above the rating, and the datasheet states them.

The S1 current at the end of the reset read at most 1.56 uA over the 30 dc samples of this run
(extracted amplifier), within the 4.5 uA budget, with A2's replicas then 1:1 copies of its output
devices. They are now 1:5 copies, each drawn as two halves at the ends of its output device's
row (commit d315869). `make refresh-mc` simulates A2's refresh path alone over 300 fixed-seed
samples a corner: with the fingers split as the layout draws them, 3 sigma is 5.88 uA at
ss_cold, 5.24 uA at tt and 4.52 uA at ff_hot at that commit (3.64 uA, 3.28 uA and 2.88 uA with
the 1:1 replicas at 6f7a80c), over the 4.5 uA budget at every corner and 0.53 mV at the output at
ss_cold. The dc bench reads at most 1.82 mV over 10 samples at each corner, against 5 mV
(`signoff sim signoff/video.toml dc --corner CORNER --samples 10` at d315869, extracted
amplifier). The schematic spreads wider than the layout (7.02 uA at ss_cold) because the kit
draws its 3 nm length offset once for each instance, and the schematic writes each device as one
instance of many fingers.

A2's replica servo oscillated while the refresh switches were open, and its first lead zero, a
triode NMOS, left it 33 deg of phase margin on the extracted amplifier. The zero is now 78 kohm of
rppd in series with 1.9 pF, the servo's inputs have source resistors that bring its crossover down
to about 12 MHz with the 1:5 replicas, and a PMOS from VCOM charges the servo node after power-up.
The servo has its own row in `signoff/amplifier.toml`, broken at its midpoint input with the
refresh open and closed: 77.5 deg at worst (ff_hot, refresh open) on the extracted amplifier
(`signoff run signoff/amplifier.toml`, commit 4f0dd70), and the startup row reads 0.165 mV at
ss_cold (`signoff sim signoff/video.toml startup --corner ss_cold`, extracted amplifier, commit
48cb7d3). The design notes give the figures under "Servo margin on the extracted amplifier" and
the entries after it.

`make crossings` ran the settle, loop, function, startup, shifter and dc benches at the six
crossings of the ranges on the extracted amplifier, on the nominal devices and two mismatch samples
each, at commit bb662be (the design of b2ab37a). Every row held there: settling 140.9 ns at worst
(fast and hot at 3.0 V), the crossover 17.19 MHz at its lowest (fast MOS with slow passives), the
dc error 1.09 mV, the function error 0.52 mV and the start-up error 0.42 mV at worst;
`doc/crossings.rst` holds every figure. CI does not repeat that run.

## Using it

Two commands do everything:

| command | what it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the channel over one 52 us line at typical, printing its figures |
| `make check` | runs the tests of the measurement code and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Other targets:

| command | what it does |
|---|---|
| `make layout` | draws the amplifier in Magic from the kit's device generators: each sub-block by its own script in `layout/`, then the top that places and wires them, into `build/layout/amplifier.gds` |
| `make plots` | redraws the reset waveform in `doc/plots/reset.png` from the function bench, and the layout picture in `doc/plots/amplifier_layout.png` from the built GDS |
| `make datasheet` | draws the datasheet's pictures and writes its tables from the last `signoff run signoff/video.toml` |
| `make crossings` | runs the settle, loop, function, startup, shifter and dc benches at the six crossings of the ranges in `crossings/crossings.toml`, outside CI, and writes `doc/crossings.rst` from the run, failures included |
| `make refresh-mc` | runs A2's refresh path alone over 300 fixed-seed mismatch samples at each corner, with the devices as the schematic writes them and split into fingers as drawn, outside CI, and prints the current through S1 |

The project needs these tools on the path: ngspice 45 with XSPICE and the Icarus co-simulation
library (`ivlng`), Icarus Verilog, Python 3 with numpy (the CI script installs scipy, matplotlib
and pytest), the IHP SG13G2 kit under `$PDK_ROOT`, Magic (for the layout) with KLayout's Python module (for
the layout picture only), and `signoff`, the sign-off command that judges
the benches against the specification. Only a run whose last line is SIGNOFF PASS is signed off.
A last line of SIGNOFF OPEN means every failing item is listed in `signoff/pending` with its
reason.

## The drawn amplifier

![The amplifier's layout](doc/plots/amplifier_layout.png)

The amplifier is drawn in Magic from the kit's device generators, one row from left to right:
As1 (the slew boost), A1 (flipped, with its common-centroid input pair and a guard ring), the
offset store (Caz with S_Y, flipped) and A2 (the output devices on VDDO and VSSO with half of
each replica at either end, the level-shift capacitors next to their gate nodes, and the servo's
loop capacitors and rppd chains in a column at its right edge).
The blocks are wired in one channel below the row and one above it, and the ports are labelled
on metal in the schematic's order. It covers 44928 um2 (`signoff run signoff/amplifier.toml`,
commit 4f0dd70). `signoff run signoff/amplifier.toml`
checks DRC and LVS, extracts its capacitance and runs the loop benches of the amplifier alone and
of A2's replica servo.
`make plots` draws the picture from the built GDS with `doc/plot_layout.py`.

## Files

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, with the reason for each size beside the device |
| `rtl/` | the sequencer (`sequencer.sv`) and its wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks, the shared fixture, their measurement code and the generated code vectors |
| `layout/` | Magic scripts of the amplifier: A1, As1 (`boost`), the offset store and A2, and the top that places and wires them; `extblock.py` adds the EXTBlock layer that Magic leaves off the rppd resistors |
| `signoff/` | the configurations (`video.toml` for the channel, `amplifier.toml` for the drawn amplifier alone), the locked limits and the pending list |
| `crossings/` | the configuration of the six crossings and the script that writes `doc/crossings.rst`; kept outside `signoff/` so that CI does not run it |
| `model/` | the Python model: transfer function, INL and DNL, hold droop (`channel.py`), settling and noise (`settling.py`), and the linearity and model benches |
| `tb/` | the sequencer's self-checking Icarus bench and its reset test |
| `flow/` | the stock OpenROAD flow of the sequencer at 20 MHz: configuration, constraints and the script that prints its figures |
| `tests/` | pytest tests of the measurement code and the model, and the planted faults |
| `doc/` | the datasheet, design review, design notes, the crossings report, plots and their scripts |

Every transistor bench runs the whole channel: the string, the MDAC, the amplifier, the bias and
the 24 level shifters as transistors with the kit's models, and the sequencer's RTL under Icarus
through d_cosim. Each sequencer output reaches its level shifter through 1 kohm, the output
resistance of sg13g2_buf_2. LINE, CODE and RST_N are fed through 100 ohm with 1 ns edges. CLK reaches
only the sequencer's RTL, so it is a digital source 10 ps ahead of the RTL. The references
through 50 ohm and the supplies through 1 ohm. Only the amplifier is drawn, and the benches of
`signoff/video.toml` run its extracted netlist (capacitance only). The rest stays schematic with
estimated wire loads. Those loads sit on the nets between blocks (X, OUT, VL and VH), which the
amplifier's extraction does not cover, so all of them stay in `circuits/channel.sp`.

## CI

`.ci/run` installs the Python packages, checks that the tools are present and runs `make check`.
It prints its wall time and the core count at the end.

The fresh-clone run of commit b2ab37a took 1190 s on 8 cores, with nothing else running, and ended
SIGNOFF PASS on `signoff/amplifier.toml` and SIGNOFF OPEN on `signoff/video.toml` (the one listed
miss of the faults, below `signoff/pending`). The line bench is the longest single run: it started
6.3 minutes into the video run, once the 30 dc samples had gone through (signoff starts the benches
in the order of the rows), and took 10.8 minutes; the faults took 2.4 minutes after it. A fresh-
clone run of 2ee9579, whose changes from b2ab37a are in the documents only, gave the same values.csv
in 1151 s. The run of be02dc4 before them took 1370 s. Runs before the simulator tolerances changed
took 1751 s to 2582 s, with the line bench at 18 to 28 minutes, and one of them (2359 s) ran every
bench about 30 % slower than another of the same benches, so the machine's speed moves by that much
between runs. The line bench's time-out is 45 minutes. On two cores the whole run should take over
an hour; that was not measured.
