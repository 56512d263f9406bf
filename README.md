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

RESULTS_TABLE

## Using it

Two commands do everything:

| command | what it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the channel over one 52 us line at typical, printing its figures |
| `make check` | runs the tests of the measurement code and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make plots` redraws the reset waveform in `doc/plots/reset.png` from the function bench.

The project needs these tools on the path: ngspice 45 with XSPICE and the Icarus co-simulation
library (`ivlng`), Icarus Verilog, Python 3 with numpy (the CI script installs scipy, matplotlib
and pytest), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
the benches against the specification. Only a run whose last line is SIGNOFF PASS is signed off.
A last line of SIGNOFF OPEN means every failing item is listed in `signoff/pending` with its
reason.

## Layout

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, with the reason for each size beside the device |
| `rtl/` | the sequencer (`sequencer.sv`) and its wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks, the shared fixture, their measurement code and the generated code vectors |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code |
| `doc/` | design review, design notes and plots |

Every transistor bench runs the whole channel: the string, the MDAC, the amplifier, the bias and
the 24 level shifters as transistors with the kit's models, and the sequencer's RTL under Icarus
through d_cosim. Each sequencer output reaches its level shifter through 1 kohm, the output
resistance of sg13g2_buf_2. Logic inputs are fed through 100 ohm with 1 ns edges, the references
through 50 ohm and the supplies through 1 ohm. Only the amplifier will be drawn; the rest stays
schematic with estimated wire loads.

## CI

`.ci/run` installs the Python packages, checks that the tools are present and runs `make check`.
It prints its wall time and the core count at the end.

CI_TIME
