sarcom video channel, 10 bits, IHP SG13G2
=========================================

The channel drives the columns of a QVGA LTPS LCD panel from a 10-bit code, one column every
300 ns, referenced to the panel's COM voltage. A 6-bit rppd string selects two adjacent taps, a
4-bit capacitor MDAC interpolates between them, and a slew-boosted class-AB amplifier settles the
500 ohm and 50 pF column load. A 1 us reset at the start of every 52 us line stores the first
stage's offset and references the feedback capacitor to COM, so the output depends on the string
and the capacitor ratio alone. A 1.2 V sequencer runs the reset and the columns, and 24 level
shifters drive the switches from it.

The output is inverting about code 512::

   VOUT = VCOM + (512 - code) (VRT - VRB) / 1024

With the string ends at 0.25 V and 2.75 V one LSB is 2.44 mV, and the output spans VCOM +/- 1.25 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - minimum
     - maximum
     - description
   * - VDD, VSS
     - supply
     - VDD
     - 3.0 V
     - 3.6 V
     - analog supply
   * - VDDO, VSSO
     - supply
     - VDD
     - 3.0 V
     - 3.6 V
     - output stage supply, tied to VDD and VSS outside the core
   * - VDDC
     - supply
     - VDDC
     - 1.08 V
     - 1.32 V
     - logic supply of the sequencer and the level shifters' inputs
   * - VRT
     - input
     - VDD
     - 2.75 V
     - 2.75 V
     - top of the string, fed through 50 ohm in every bench
   * - VRB
     - input
     - VDD
     - 0.25 V
     - 0.25 V
     - bottom of the string, fed through 50 ohm in every bench
   * - VCOM
     - input
     - VDD
     - 1.25 V
     - VDD - 1.25 V
     - panel COM reference, the output's zero; the range bench moves it over this span
   * - CLK
     - input
     - VDDC
     - 0 V
     - VDDC
     - 20 MHz clock
   * - RST_N
     - input
     - VDDC
     - 0 V
     - VDDC
     - asynchronous reset, active low
   * - LINE
     - input
     - VDDC
     - 0 V
     - VDDC
     - starts the line reset, sampled on CLK
   * - CODE[9:0]
     - input
     - VDDC
     - 0 V
     - VDDC
     - pixel code, loaded every six clocks from clock 20 after LINE
   * - OUT
     - output
     - VDD
     - 0.2 V
     - VDD - 0.2 V
     - column drive; the range rows give the reach measured beyond this span

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
   * - VDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - VDDC
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - column load, required
     - 500 ohm in series with 50 pF
     - 500 ohm in series with 50 pF
     -
   * - line period, reset, column period
     -
     - 52 us, 1 us, 300 ns
     -

The amplifier is stable with the column load connected and oscillates with OUT left open.

Electrical characteristics
--------------------------

The table gives each figure of the sign-off run at the three corners of the specification: ss_cold
(ss MOS, high passives, 3.0 V, -20 C), tt (3.3 V, 27 C) and ff_hot (ff MOS, low passives, 3.6 V,
85 C). Minimum and maximum are taken over every corner and mismatch sample that the row runs, with the
corner in brackets; typical is the figure at tt, the median of its samples where the row runs
samples, and a row that the specification states at tt alone has no minimum or maximum. The table
names the run that made it. The transistor benches hold VCOM at 1.5 V, except the range bench,
which moves it over the span of the pin table. The amplifier runs as its extracted layout
(capacitance only) in every transistor bench, the other blocks as schematics with estimated wire
loads. INL and DNL come from the model with each sample's simulated taps and capacitors.
``signoff`` labels its kind-models rows "on the schematic" whatever the cells, so the view column
here says which netlist the bench really simulated.

.. include:: characteristics.rst

The rows run on fixed-seed mismatch samples are given below corner by corner, with the mean, three
times the sample standard deviation about it and the worst sample.

.. include:: mismatch.rst

The limits are those of the specification: settling 250 ns, DC error 5 mV, output range 0.2 V to
VDD - 0.2 V at 3.0 V, phase margin 55 deg, peak current 1.5 mA and 30 times A2's quiescent
current, supply current 1.7 mA, INL 1 LSB and DNL 0.5 LSB, model settling within 15 % of the
transistors. The project's own rows add a sample-phase crossover of 16 MHz or more and a level
shifter delay of 10 ns or less. The transient benches run with SPICE's truncation tolerance and a
voltage tolerance of 10 nV, which keeps the simulator's charge error on the held nodes X and R
out of the line's column error (see the design notes, "Line drift and simulator tolerances").

The pictures below are drawn by ``make datasheet`` from the same sign-off run as the table, except
the layout, which is drawn from the built GDS.

Settling of the 2 V step at the three corners, extracted amplifier:

.. image:: plots/settling.png

Sample-phase loop gain at ss_cold, extracted amplifier:

.. image:: plots/loop_gain.png

INL and DNL of the worst linearity sample, model:

.. image:: plots/linearity.png

The line reset (function bench at tt, extracted amplifier):

.. image:: plots/reset.png

The amplifier's layout:

.. image:: plots/amplifier_layout.png

Supply and power
----------------

The supply current over a line of alternating codes 100 and 920 counts VDD, VDDO, VDDC and the
string current from VRT. The sequencer runs as RTL in that bench and draws nothing there, so its
share comes from the stock OpenROAD flow's power report at 20 MHz, given beside it in the table
below.

.. include:: power.rst

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
estimate from .noise. The reset leaves kT/C on X and on R, fixed for the line, and the amplifier adds
its own noise over the loop bandwidth. The model bench prints the total as model.noise_uv_rms.

.. include:: noise.rst

Changes from the published design
---------------------------------

The channel follows the segmented string, MDAC, per-line reset and slew-boosted amplifier of
"A 10b 75ns CMOS Scanning-Display-Driver System for QVGA LCDs" (the driver system and its
amplifier sections). Three things differ.

* Supply. The published driver runs from 5.3 V. The sg13_hv devices stop at 3.3 V, so the channel
  runs from 3.0 V to 3.6 V and the swing shrinks to 0.2 V from either rail at 3.0 V. The panel's
  COM and the string ends move with it.
* Columns. At 300 ns a column after the 1 us reset, one channel fills 170 columns of a 52 us line,
  so a 240-column QVGA row takes two channels per colour, 120 columns each.
* Settling. The specification asks for 250 ns into 500 ohm and 50 pF, with a 180 ns stretch goal.

Device voltages
---------------

The kit rates sg13_hv MOS at 3.3 V. Every device whose gate swings over the whole supply uses the
lengths of that rating (0.6 um NMOS, 0.5 um PMOS), and the supply range goes to 3.6 V, so above
3.3 V these devices exceed the rating by up to 0.3 V. No MOS in the channel sees more than
VDD + 0.1 V between any two of its terminals at any corner (row ``device_overvoltage``). The
largest such voltage is 55.2 mV above VDD at ff_hot, 50.2 mV at tt and 41.3 mV at ss_cold, on a
level shifter's cascode as its node dips below VSS (settle bench in the sign-off run of 883e2f9,
extracted amplifier), and 57.6 mV fast and hot at 3.0 V in the crossings of the ranges (commit
4ae25a2, the same shifter with the A2 of that commit). At ff_hot these
devices hold more than 3.3 V:

.. list-table::
   :header-rows: 1

   * - block and device
     - voltage
     - duration
   * - level shifter, cascode (gate on VDD), gate to source and to bulk
     - 3.66 V
     - the supply as long as the channel is powered, 55 mV more for about 1.5 ns in a 2.3 us run
   * - switch gates and their dummies (string, MDAC, S_Y, A2's refresh), gate to bulk
     - 3.63 V
     - the supply while the gate sits at the far rail
   * - As1, PMOS into the boost diode, drain to source
     - 3.62 V
     - 48 ns of a 2.3 us run
   * - A2, PMOS refresh dummy, gate to source and drain
     - 3.55 V
     - during falling steps

A local rail held at 3.3 V for the switch drivers is the remedy if a product needs the rating
held at 3.6 V.
