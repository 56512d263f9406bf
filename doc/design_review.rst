Design review
=============

The plan of the channel was reviewed before design work began, by working concrete cases through
it at the worst corner with real loads. Every finding below has a fix in the plan and a test or run
that covers it. The last column names what runs today; a test that is not built yet is listed in
``signoff/pending``. Findings 8 to 12 come from a review of the first cut, in which every netlist,
the fixture, the decks and their measurement code were read and the settle and reset waveforms
were looked at in all three corners. Finding 13 came from a second review of the plan, and
finding 14 from a transient of the replica servo on its own after the replicas were drawn at 1:1.
The fixes of findings 9 and 14 were later replaced by those of findings 21 and 20.
Findings 20 to 26 come from a review of the signed-off channel, which read every netlist, deck,
measurement script, the model, the logic benches and the flow, read the waveforms of a CI run, ran
the servo loop on the extracted amplifier and tried mutations of the RTL and of the measurement
code on scratch copies.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - On a step from code 100 to 920 the level-shift nodes of A2 follow Y past the rails (about
       4.0 V on the PMOS gate, about -0.5 V on the NMOS gate). The refresh switches conduct, the
       stored level shift drifts over the line and the quiescent current of A2 grows several-fold.
     - serious
     - Y is clamped to its reset level plus or minus the quiescent gate drive less 0.15 V,
       referenced to the A2 replicas. Each refresh switch is of the type whose junctions stay
       reverse-biased on its node (PMOS on the PMOS gate, NMOS on the NMOS gate).
     - ``line`` bench at tt prints the quiescent current of A2 at the end of the second column and
       of a 52 us line of 2 V steps (it printed both level-shift nodes too until the amplifier
       was drawn, whose flat net names a saved vector cannot reach). ``slew.peak_ratio`` uses the larger quiescent current of
       before and after the steps.
   * - 2
     - A2's current imbalance during the reset flows through S1 and the 50 ohm of VCOM. With
       diode-connected replicas at 0.75 V drain voltage and DIBL alone, 4 uA to 7 uA give 0.6 mV to
       1.1 mV at the output, and replica mismatch pushes the 3-sigma sum past 5 mV.
     - serious
     - The refresh levels come from a replica stack of A2 whose midpoint is servoed to VCOM, so the
       replicas run at the output's reset drain voltages. S1 is 50 ohm or less.
     - ``dc`` bench at all three corners over 10 mismatch samples.
   * - 3
     - The load sits inside the loop, so the capacitor voltage settles as a second-order system
       with zeta = 0.5 sqrt(fc / 6.37 MHz), not as a slew followed by a single pole. Below a
       crossover of 15 MHz the capacitor overshoots by more than 20 mV, and OUT runs 0.3 V to 0.5 V
       past its final value, which clips near the rails at 3.0 V.
     - serious
     - Crossover of 16 MHz or more at ss_cold. A2 is sized for the OUT excursion at 3.0 V. The model
       describes the sample phase as this loop, with the bus pole, the current limit, clipping and
       the boost threshold.
     - ``settle`` bench, rising and falling, at every corner, and ``loop`` for the crossover and
       phase margin. The model agreement row is pending with the model.
   * - 4
     - At VDD = 3.6 V the level shifters, the switches on low taps and A2 see about 3.35 V across
       gate or drain, above the kit's 3.3 V rating.
     - serious
     - Every device whose gate swings over the whole supply has L of 0.6 um (NMOS) or 0.5 um
       (PMOS). The supply range stays as specified, and the datasheet states that these devices
       exceed the rating by up to 0.3 V above 3.3 V.
     - The ``settle`` bench prints the largest gate-source, gate-drain and drain-source voltage of
       each block at every corner, and row ``device_overvoltage`` holds the largest voltage
       between any two terminals of any MOS to VDD + 0.1 V. The design notes give the figures and
       the reason for each one above 3.3 V.
   * - 5
     - A folded cascode delivers no more than its folding current, so boosting the tail alone
       leaves Y slewing at about 25 uA and drives the input device into triode.
     - minor
     - As1 raises the folding sources together with the tail.
     - ``slew`` at tt and ``settle`` at every corner.
   * - 6
     - After the 1 us reset a 52 us line holds 170 columns of 300 ns, while a QVGA row has 240
       pixels of each colour.
     - minor
     - A channel serves up to 170 columns, so a row takes two channels per colour.
     - ``line`` runs 170 columns.
   * - 7
     - About 80 CPU minutes for the whole sign-off, about 45 minutes on two cores.
     - minor
     - Three codes share one deck per dc sample and every deck saves only what it measures. With
       the amplifier extracted the line bench took 1564 s and started 824 s into the video run,
       so the CI run of 82d2426 took 2582 s on 8 cores, over the 30-minute aim.
     - CI prints its wall time and core count, recorded in the README.
   * - 8
     - The function bench reads one error at every code, -1.08 mV at ff_hot, -0.36 mV at tt and
       +0.26 mV at ss_cold. It comes from the reset, and it takes a fifth of the limit before any
       mismatch. The dc stretch row misses by one sample at ff_hot.
     - serious
     - S_Y's NMOS and PMOS charges on R cancel only near tt. Half-size dummies of each type on R,
       driven in antiphase, take back each device's own share at every supply. In the drawn
       amplifier r couples to sy and syb alike, and the VSS track shields X and R from the boost
       drive, which had moved the offset by +0.6 mV.
     - ``function`` and ``dc`` at every corner, and ``make crossings``.
   * - 9
     - The current through S1 at the end of the reset reaches 8.4 uA in a mismatch sample, against
       the 4.5 uA of finding 2.
     - serious
     - Replicas at 1:1 instead of 1:10, drawn beside their output devices, and dummies against the
       refresh switches' charge. The schematic spreads wider than the drawn amplifier because the
       kit's 3 nm length offset is drawn once for each instance, and the schematic's devices are
       single instances of many fingers. ``make refresh-mc`` (300 samples a corner, A2's refresh
       path, split fingers as drawn, commit 6f7a80c) reads 3 sigma of 3.64 uA at ss_cold, 3.28 uA at
       tt and 2.88 uA at ff_hot.
     - ``dc`` at every corner over 10 samples prints ``s1_current_ua``.
   * - 10
     - As1's trip threshold spreads by 21 mV to 24 mV (3 sigma). A sample whose threshold sits near
       the residue of a step keeps boosting, and one whose threshold is high slows every step. No
       bench settled a mismatch sample.
     - minor
     - Settling is run on mismatch samples, and the bench prints A2's quiescent current before and
       after the steps.
     - Row ``settle_time_mismatch``: ``settle`` over 5 samples at ss_cold and ff_hot.
   * - 11
     - The crossover is set by A2's transconductance against the capacitance at Y and the load.
       With fast MOS and slow capacitors, or with the extracted wiring, it can fall below the
       16 MHz floor of finding 3.
     - minor
     - 16 MHz is kept as a floor in the crossings and on the extracted amplifier. The crossing of
       fast MOS with slow passives read 15.8 MHz with A1 at 6.25 uA, and A1's bias is now 7 uA
       (17.19 MHz there in ``make crossings`` at commit bb662be, extracted amplifier).
     - Row ``crossover_floor`` of ``loop`` (``loop.sample_fc_mhz``), on the extracted amplifier at
       every corner and in ``make crossings``.
   * - 12
     - The line bench's column-end error grows from 0.37 mV to 1.87 mV over the line, most of it
       the simulator's charge error on the held nodes.
     - minor
     - The drift came from Newton's voltage tolerance on the high-impedance held nodes and from
       the truncation tolerance that ngspice tightens in any deck with XSPICE devices. The transient
       benches now run with ``vntol=1e-8`` and ``set xtrtol=7``, which matches a run with tight
       tolerances and a 0.5 ns step within 3 uV a column, and takes about a third less time. The
       line reads 0.37 mV at worst in the CI run of b2ab37a (extracted amplifier), against 1.91 mV
       before.
     - ``line`` at tt.
   * - 13
     - The level shifters were only run with VDD and VDDC at the same end of their ranges. At slow,
       -20 C, VDD 3.6 V and VDDC 1.08 V the pull-down NMOS sees only 1.08 V on its gate against a
       PMOS with the full supply, and a shifter with a small margin at ss_cold does not flip.
     - serious
     - The level shifter is sized at slow and cold with VDD 3.6 V and VDDC 1.08 V.
     - Row ``shifter_flip_high_vdd_low_vddc`` of the ``shifter`` bench, at ss_cold with VDD 3.6 V
       and VDDC 1.08 V, each output into 3 pF: 7.03 ns against 10 ns at commit 4ae25a2, 3.75 ns
       before the cascodes and keepers
       (``signoff sim signoff/video.toml shifter --corner ss_cold --at vdd=3.6 --at vddc=1.08``,
       schematic).
   * - 14
     - With the refresh switches open, for most of each line, A2's replica servo oscillates: 415 mV
       p-p at 8 MHz on the replica midpoint at tt (extracted amplifier, 1:1 replicas), from three
       poles within its loop bandwidth. No bench saw it, since the loop settles again once the refresh
       closes.
     - serious
     - A zero in the loop capacitor's branch, a triode NMOS of about 35 to 40 kohm under the
       0.94 pF capacitor: 48 to 64 deg of phase margin in a schematic loop-gain run at tt, ss and
       ff with the switches open and closed. A doubled capacitor gave more margin but left the
       servo unsettled at the end of the first reset after a fast power-up at ss_cold.
     - A transient of the servo on the extracted amplifier at tt and ss_cold, with a kick on the
       midpoint and a step on VCOM, in both phases (a design run, not kept). ``dc`` and
       ``startup`` at every corner cover the servo's settling within the reset.
   * - 20
     - A2's replica servo, broken at the gate of its midpoint input on the extracted amplifier,
       crossed at 18.8 MHz with 34 deg of margin at ff_hot with the refresh open. The triode NMOS
       of finding 14 read 25.5 kohm to 29.8 kohm instead of 35 to 40 kohm, with its gate on VDD.
     - serious
     - The zero is 78 kohm of rppd in series with two 0.94 pF units, each input of the servo has
       208 kohm of rppd in its source and the tail is 0.9 uA, so the crossover comes down below the
       loop's fast poles; a PMOS from VCOM charges the servo node after power-up.
     - Row ``servo_phase_margin`` (bench ``servo_loop``, refresh open and closed) in
       ``signoff/amplifier.toml``, on the extracted amplifier at every corner; ``startup`` at every
       corner for the first reset.
   * - 21
     - slew.peak_ratio divided the peak by the VDDO current at code 512 alone. With A2's 1:1
       replica stack, its servo and its clamps, A2 stood at 110 uA or more, and the ratio was near
       20 against 30.
     - serious
     - The slew bench reads every current that A2 draws from VDD, VDDO, VSS and VSSO at rest, at
       each of its codes, prints each branch, and divides the peak above the standing current by
       the largest. A2 runs at 48 uA with 1:5 replicas, each split into halves at both ends of its
       output device's row, a 5.3 pF NMOS level-shift capacitor that keeps the standing current
       flat over the output range and a 600 um output PMOS.
     - Row ``peak_ratio`` of ``slew`` at tt; ``make refresh-mc`` for the S1 current that the smaller
       replicas leave (over its 4.5 uA budget, row ``s1-current`` of ``signoff/pending``), and
       ``dc`` at every corner over 10 samples.
   * - 22
     - At ff_hot every level shifter's xp1 held 4.01 V gate to drain and 3.95 V drain to source at
       each edge, kicked past the rail through its gate-drain capacitance.
     - serious
     - The shifter's pull-downs have NMOS cascodes with their gates on VDDC, keepers hold the
       cross-coupled nodes, and a capacitor at the input slows the edge that kicked them, within
       the 10 ns delay.
     - Row ``device_overvoltage`` of ``settle`` at every corner (the largest terminal-pair voltage of
       any MOS of the channel less VDD, at most 0.1 V), and rows ``shifter_delay`` and
       ``shifter_flip_high_vdd_low_vddc``.
   * - 23
     - With the reset branch no longer setting the wait state, the sequencer runs a reset and loads
       columns after a mid-line RST_N without any LINE. Both logic benches pulsed LINE 2 to 6
       clocks after each RST_N release, before the 17-clock countdown could show, so both printed
       zero.
     - serious
     - Both benches wait 25 clocks after each RST_N release before the next LINE. The mutant is
       the planted fault ``reset_wait``.
     - Rows ``logic_bench`` and ``logic_reset`` and the fault ``reset_wait`` on ``logic_bench``
       (367 failures and 144 unknown outputs on a scratch copy, none without the patch).
   * - 24
     - Every point of the range sweep met the error limit at every corner, so the range rows read
       the sweep's last targets (0.116 V and 2.884 V), not the output's reach.
     - serious
     - The sweep goes on in 25 mV steps out to each rail, the figure is the last point before the
       first miss, and a sweep that passes to its last point says so in its log.
     - Rows ``range_low`` and ``range_high`` at every corner.
   * - 25
     - Swapping the rising and falling steps in the model bench, driving the linearity probes on
       the wrong bus, subtracting the droop in the dc bench, taking the larger of the sourced and
       sunk peaks or cutting the flow's derate strings left every test passing, and the swapped
       edges also passed sign-off.
     - serious
     - Each of those paths has a test with a known answer in both orders: the edge rule and the
       model bench's step bookkeeping on a synthetic settle table, the linearity probes read
       through a model of the MDAC's switches, the dc sum with unequal errors and droops, the
       slew bench's smaller peak above the standing current, and the flow's derates read as
       numbers with an unconstrained slack refused.
     - pytest (tests/test_measurement_paths.py, tests/test_slew.py). Each mutation above fails at
       least one test on a scratch copy.
   * - 26
     - The README gave the line's first and last column errors from an earlier single run, and said
       that every other block stays below 3.4 V while the string's switches read 3.43 V.
     - minor
     - Every figure of the README is taken from the report of the run it names.
     - Reading the README against that run's report.
   * - 27
     - README and datasheet omitted the results' VCOM of 1.5 V, called both stretch rows met,
       and gave the column load as typical though the output oscillates open.
     - minor
     - VCOM named, stretch sentence narrowed, load required.
     - Reading both documents.
