# sarcom video channel

A 10-bit scanning video channel for the column driver of a QVGA LTPS LCD panel, on IHP SG13G2
with sg13_hv devices. A 6-bit resistor string and a 4-bit capacitor DAC set the pixel voltage,
and a slew-boosted class-AB amplifier drives it into the column load (500 ohm in series with
50 pF) within 250 ns, referenced to the panel's COM voltage. The load is required: the amplifier
is stable with it connected and oscillates with OUT left open. A 1 us reset at the start of every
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

## Design

| block | file | what it does |
|---|---|---|
| resistor string | `circuits/resistor_string.sp` | 64 rppd units of 136 ohm from VRB to VRT with two 8 x 8 tap matrices that put adjacent taps on VL and VH |
| MDAC | `circuits/mdac.sp` | 16 unit capacitors of 140 fF (8, 4, 2, 1 and a terminating 1) on X, switched between VL and VH by the 4 fine bits, Cfb of 16 units from X to OUT, and the reset switches S_X and S1 to VCOM |
| amplifier | `circuits/amplifier.sp`, `a1.sp`, `boost.sp`, `a2.sp`, `offset_store.sp` | A1, a folded cascode with NMOS inputs; As1, which boosts A1's tail and folding sources on a large step; A2, a push-pull output whose gates sit on level-shift capacitors refreshed from a replica stack servoed to VCOM; the offset store, 1 pF on R with the unity-gain switch S_Y |
| bias | `circuits/bias.sp` | constant-gm reference with one output for each of A1, As1 and A2 |
| level shifter | `circuits/level_shifter.sp` | 1.2 V to VDD, a cross-coupled PMOS latch on cascoded NMOS pull-downs with keepers, one for each of the sequencer's 24 outputs |
| sequencer | `rtl/sequencer.sv` | 1.2 V logic at 20 MHz: the 1 us reset after LINE (S_X, S_Y, S1, A2's refresh), then a new code every 300 ns |
| channel | `circuits/channel.sp` | the blocks wired together with estimated wire loads |

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 883e2f9
(`signoff run` on `signoff/video.toml` and `signoff/amplifier.toml`). The amplifier runs as its
extracted layout (capacitance only) in every transistor bench, and the other blocks run as
schematics with estimated wire loads. INL, DNL and the model's settling come from the Python
model in `model/`, fed with the simulated taps and capacitors of each sample and with block runs
of the extracted amplifier. The transistor benches hold VCOM at 1.5 V, except the range bench,
which moves it. The worst value over the corners is given, with the corner where it occurs. The
dc row covers 10 fixed-seed mismatch samples at each corner, the linearity rows 20, and the
settle-under-mismatch row 5 samples at ss_cold and ff_hot. Corners are tt (3.3 V, 27 C),
ss_cold (ss MOS, high passives, 3.0 V, -20 C) and ff_hot (ff MOS, low passives, 3.6 V, 85 C). The
datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the minimum, typical and maximum of each
row from the same run.

| row | limit | worst | corner | view | bench | run |
|---|---|---|---|---|---|---|
| settling of the 2 V step, codes 100 and 920, to 20 mV | 250 ns | 127.4 ns | ss_cold | extracted amplifier | settle | CI of 883e2f9 |
| the same step over 5 mismatch samples (own row) | 250 ns | 128.2 ns | ss_cold, sample 3 | extracted amplifier | settle | CI of 883e2f9 |
| video-to-COM error at codes 64, 512, 960 with hold droop | 5 mV | 1.32 mV | ff_hot, sample 1 | extracted amplifier | dc | CI of 883e2f9 |
| lowest output within the error limit, VDD 3.0 V | 0.2 V | 0.038 V | ss_cold | extracted amplifier | range | CI of 883e2f9 |
| highest output within the error limit, VDD 3.0 V | 2.8 V | 2.961 V | tt | extracted amplifier | range | CI of 883e2f9 |
| phase margin, sample phase, codes 64, 512, 960 | 55 deg | 71.5 deg | ff_hot | extracted amplifier | loop | CI of 883e2f9 |
| sample-phase crossover, lowest of the three codes (own row) | 16 MHz | 19.4 MHz | ss_cold | extracted amplifier | loop | CI of 883e2f9 |
| phase margin, A1 in unity gain during the reset | 55 deg | 85.5 deg | ff_hot | extracted amplifier | loop | CI of 883e2f9 |
| phase margin of the amplifier alone, panel load, feedback of one half (own row) | 55 deg | 60.6 deg | ss_cold | extracted amplifier | amp_loop | CI of 883e2f9 |
| phase margin of A2's replica servo, refresh open and closed (own row) | 55 deg | 77.5 deg | ff_hot, refresh open | extracted amplifier | servo_loop | CI of 883e2f9 |
| smaller of the sourced and sunk peaks, above the standing current | 1.5 mA | 2.31 mA | tt | extracted amplifier | slew | CI of 883e2f9 |
| peak current over all of A2's quiescent current | 30 | 30.8 | tt | extracted amplifier | slew | CI of 883e2f9 |
| supply current over a 52 us line | 1.7 mA | 0.665 mA | tt | extracted amplifier | line | CI of 883e2f9 |
| worst column-end error over a 52 us line | 5 mV | 0.509 mV | tt | extracted amplifier | line | CI of 883e2f9 |
| worst column-end error, 12 columns across segment edges | 5 mV | 0.270 mV | ff_hot | extracted amplifier | function | CI of 883e2f9 |
| first column after supply ramps of 1 us and 20 us | 5 mV | 0.207 mV | ff_hot | extracted amplifier | startup | CI of 883e2f9 |
| INL over all 1024 codes, endpoint line | 1 LSB | 0.326 LSB | ff_hot, sample 17 | model, schematic string and MDAC | linearity | CI of 883e2f9 |
| DNL over all 1024 codes | 0.5 LSB | 0.0157 LSB | ss_cold, sample 15 | model, schematic string and MDAC | linearity | CI of 883e2f9 |
| model settling time against the transistors | 15 % | 3.04 % | ff_hot | model and extracted amplifier | model | CI of 883e2f9 |
| largest terminal-pair voltage of any MOS less VDD (own row) | 0.1 V | 0.055 V | ff_hot | extracted amplifier, schematic shifters | settle | CI of 883e2f9 |
| level shifter delay into 3 pF (own row) | 10 ns | 7.21 ns | ss_cold | schematic | shifter | CI of 883e2f9 |
| the same at VDD 3.6 V, VDDC 1.08 V, ss_cold (own row) | 10 ns | 7.03 ns | ss_cold | schematic | shifter | CI of 883e2f9 |
| sequencer bench against its reference model | 0 failures | 0 | | RTL, Icarus | logic | CI of 883e2f9 |
| outputs unknown after the release of RST_N | 0 | 0 | | RTL, Icarus | logic | CI of 883e2f9 |
| routing violations after the stock OpenROAD flow | 0 | 0 | | routed sequencer | flow | CI of 883e2f9 |
| setup slack at 20 MHz, slow and fast corners, 5 % derate | 0 ns | 13.21 ns | worse of the two | routed sequencer | flow | CI of 883e2f9 |
| hold slack, the same corners | 0 ns | 0.208 ns | worse of the two | routed sequencer | flow | CI of 883e2f9 |
| the amplifier's DRC and LVS | 0 errors, match | 0 errors, match |  | drawn | signoff/amplifier.toml | CI of 883e2f9 |

`signoff` writes "met on the schematic" for the rows of a configuration of kind models whatever
netlist the cells come from; the view column above says which netlist each bench simulated.
`signoff/amplifier.toml` ended SIGNOFF PASS. `signoff/video.toml` ended SIGNOFF OPEN: every row
is met, and of the five planted faults four are caught (the sequencer that skips the wait after a
mid-line RST_N fails the logic bench 367 times) while the planned slip of S_X freed together with
S1 reads 0.44 mV at worst on the function bench, inside its 5 mV limit. That miss is listed in
`signoff/pending` with its reason.

The stretch rows read 127.4 ns against 180 ns and 1.32 mV against 2 mV, both met with VCOM at
1.5 V. The DC error's 2 mV stretch is missed at ff_hot with VCOM at the top of its range.

The supply current counts VDD, VDDO, VDDC and the string current from VRT. The sequencer runs as
RTL, which draws no current, so only the level shifters' share of the logic supply is in that
figure; the flow's power report gives the sequencer 47.2 uW at its slow corner (1.08 V, 125 C) and
71.9 uW at its fast corner (1.32 V, -40 C) at 20 MHz with default activity, and the datasheet puts
them side by side. The model bench estimates the output noise at 142 uV to 182 uV rms over the
corners, from .noise and kT/C; kT/C alone is an offset fixed for each line of 0.38 mV to 0.49 mV at
3 sigma.

The slew bench reads A2's standing current at each of its codes and divides the peak by the
largest: 75.1 uA at code 100 at tt (output branch 50.9 uA, replica stack and reference diodes
15.7 uA, clamps 5.8 uA, bias 1.7 uA, servo 0.9 uA). The settle bench compares A2's quiescent
current at the first and last column of each recurring code; it moves by 15 nA at most. The line's
column-end error reads 0.124 mV at the first column and 0.509 mV at the last. The range sweeps
go on toward the rails. At tt and ff_hot the low sweep met the error limit down to its last point
(0.014 V and 0.016 V), and at ss_cold it first missed at 0.013 V, so its reach is 0.038 V. The
high sweep first missed at 2.986 V at tt and 2.987 V at ss_cold (reach 2.961 V and 2.962 V), and
at ff_hot it met the limit up to its last point, 2.984 V.

No MOS of the channel sees more than VDD + 0.1 V between any two of its terminals: 55.2 mV at
worst, on a level shifter's cascode at ff_hot. Devices that hold the whole supply at 3.6 V are
beyond the kit's 3.3 V rating, and the datasheet lists them.

A2's replicas are 1:5 copies of its output devices, each drawn as two halves at the ends of its
output device's row. Over the 30 dc samples of this run the current through S1 at the end of the
reset reaches 5.05 uA (ff_hot). `make refresh-mc`, which simulates A2's refresh path alone over
300 fixed-seed samples a corner with the fingers split as drawn, reads 3 sigma of 5.81 uA at
ss_cold, 5.14 uA at tt and 4.41 uA at ff_hot (commit 982fa0a), over the plan's 4.5 uA budget at
two corners; the dc row, which that current feeds, is met. The S1 current stands in
`signoff/pending` with the replica ratios tried.

A2's replica servo gets its lead zero from 78 kohm of rppd in series with 1.9 pF, its inputs have
208 kohm source resistors that bring the crossover down to about 12 MHz, and a PMOS from VCOM
charges the servo node after power-up. doc/design_notes.rst tells the servo's story, the
peak-ratio redesign and the level shifter's overvoltage, and doc/design_review.rst lists every
finding of the reviews with the run that covers it.

`make crossings` ran the settle, loop, function, startup, shifter and dc benches at the six
crossings of the ranges on the extracted amplifier, on the nominal devices and two mismatch samples
each, at commit bb662be (an earlier design, with 1:1 replicas, the triode-NMOS zero and the first
level shifter). Every row held there; `doc/crossings.rst` holds every figure. CI does not repeat
that run, and it has not been repeated on the present design.

## Using it

Two commands do everything:

| command | what it does |
|---|---|
| `make` | builds the sequencer for co-simulation, the code vectors and the amplifier's layout, then runs the channel over one 52 us line at typical on the extracted amplifier (15 to 20 minutes on a free core) and prints its figures |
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
on metal in the schematic's order. It covers 44928 um2 (CI run of 883e2f9).
`signoff run signoff/amplifier.toml` checks DRC and LVS, extracts its capacitance and runs the loop benches of the amplifier alone and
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

`.ci/run` installs the Python packages, checks that the tools are present and runs `make check`,
the README's test command. It prints its wall time and the core count at the end. The fresh-clone
run of commit 883e2f9 took 1939 s on 8 cores, over the 30-minute aim: the line bench (17 minutes
in that run) starts only once the 30 dc samples and the range sweeps ahead of it in the rows have
been started, about 10 minutes into the video run. A second fresh-clone run, of
dbd098b (documents changed only), gave the same table in 2649 s, with every bench slower by about
the same factor (the line bench 25 minutes). The CI time is over its aim in both runs, and it is
open. doc/design_notes.rst ("CI wall time") keeps the times of earlier runs.
