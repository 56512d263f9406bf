Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix. Figures
are from schematic simulations unless an entry says that the amplifier was extracted, as it is in
every bench since it was drawn. Figures in the block sections (amplifier, string and MDAC, bias
and level shifter) without a named bench come from block decks run while each block was designed,
which are not kept in the repository. Figures that a bench of ``signoff/video.toml`` made name
that bench.

Amplifier
---------

Replica servo offset
   The first replica servo (NMOS inputs, PMOS mirror) left the replica midpoint 16 mV above VCOM.
   Its mirror diode and its output sat 1.8 V apart, which made a systematic offset. A PMOS-input
   servo with an NMOS mirror puts both nodes near 0.8 V, and the midpoint error fell to 0.5 mV.

As1 threshold too high
   The first As1 tripped at 0.3 V instead of 0.1 V and gave only 20 uA of boost, because its
   selectors and offset pair ran in strong inversion and their drops did not cancel. Every selector
   device now runs in weak inversion (10 um / 1 um at 1 uA), and the threshold current trips the
   boost at about 93 mV.

As1 threshold spread
   A 30-seed mismatch run gave a 3-sigma trip spread of about 50 mV against the 30 mV budget. The
   trip point moves by about 4.5 times the relative error of the threshold-to-tail current ratio,
   and the bias mirrors were 1 um long. With 4 um mirrors the spread is 21 mV to 24 mV (3 sigma).

Floating boost diode at ss_cold
   The operating point failed at ss_cold with NaN on A1's mirror. The tail boost diode carries no
   current at rest and floated on femtoampere leakage at -20 C. A 40 nA bleed to VSS holds it.

S_Y charge on R
   With equal devices in S_Y the first transient put 1.2 mV on R, which reaches the output doubled
   (-2.4 mV at every code). A PMOS 2.5 times the NMOS makes their charges nearly cancel, and R
   now moves by -0.28 mV at tt.

Peak current short of 1.5 mA
   The first A2 sourced 1.47 mA, because Y reached the low clamp before the PMOS gate had enough
   drive. The PMOS went from 400 um to 560 um with a 4 pF level-shift capacitor and the low clamp
   was lowered by about 0.1 V, which gives 2.16 mA (``slew`` at tt).

High clamp leaking at ff_hot
   At ff_hot the high clamp leaked 0.2 uA to 0.45 uA at the normal Y level, which cut A1's gain
   to about 30 and gave a code-dependent error of +-1 mV. Its gate was raised by about 0.1 V. The
   leak is now 20 nA to 50 nA, and the gate nodes at ff_hot reach 0.10 V and VDD - 0.05 V, so
   they stay inside the rails but not 0.15 V inside.

GL late after power-up at ss_cold
   The start-up bench at ss_cold read the first column 16.7 mV high after the 1 us ramp and
   3.37 mV high after the 20 us ramp. The low clamp gate GL charges from 0 V on its follower
   current alone, 0.25 uA into 0.34 pF or about 0.8 V/us, and at ss_cold the bias comes up about
   1 us later than at tt. GL was still climbing 0.28 V through the first column and pulled the
   held R up 8.8 mV through the follower's gate capacitance, which the output shows doubled. The
   follower now runs at 1 uA with a device four times wider, which keeps its density and so GL's
   level, and GL settles 0.7 us before S_Y opens (0.16 mV and 0.26 mV after the two ramps,
   ``signoff sim signoff/video.toml startup --corner ss_cold``, schematic).

Offset at fast and hot
   The function bench read the same error at every code: -1.06 mV at ff_hot, -0.40 mV at tt and
   +0.25 mV at ss_cold. We read X, R and OUT through the reset of a short copy of the function
   bench (reset and first column) at the three corners. S_X moved X by -0.14 mV at ff_hot, but R
   followed it through A1 in unity gain, so its two effects on the output cancelled. S_Y moved R
   by -0.38 mV at ff_hot, -0.17 mV at tt and +0.06 mV at ss_cold, which the output shows doubled.
   Its NMOS charge grows with VDD while its PMOS charge does not, so the 2.5:1 ratio cancels at tt
   only. Half-size dummies of each type on R, driven in antiphase, now take back each device's
   own share. The error at code 512 after the reset is -0.10 mV (tt), -0.04 mV (ss_cold) and
   -0.08 mV (ff_hot) in that copy, and the function bench reads -0.16 mV, -0.14 mV and -0.24 mV
   (``signoff sim signoff/video.toml function``, schematic).

S1 current from replica mismatch
   The dc bench printed up to 8.4 uA through S1 at the end of the reset over 10 samples, against
   the 4.5 uA budget. During the refresh the imbalance in a sample is set by the mismatch of each
   replica against its output device, and both run near weak inversion, where a millivolt of
   threshold is about 2.5 % of current. Two changes were made. First, the replicas run at 1:2
   instead of 1:10, with the same 10 um fingers (five times the area): the worst sample at
   ss_cold fell to 5.7 uA (``dc`` at ss_cold, 10 samples). Second, half-size dummies on both gate
   nodes take back the refresh switches' charge, which removed a step of about +1 uA at the
   refresh opening. The current at the moment S_X opens, when Cfb takes its charge, differs from
   the printed one (20 ns after S_Y opens) by less than 1 uA.
   The worst samples are now -5.3 uA (ss_cold) and -7.4 uA (ff_hot), 0.7 mV at the output at
   most, and the worst dc error is 1.50 mV (``dc`` at ss_cold and ff_hot, 10 samples each,
   schematic). A replica cannot match an output device better than its area allows, so the
   budget needs the output devices themselves in the servo loop, with S1 open while the servo
   settles. That changes the reset sequence and is left open.

   On the drawn amplifier, with A1 at 7 uA, CI's dc bench read at most 1.9 uA over 30 samples
   (extracted), while the schematic read up to 5.35 uA at ss_cold over 10 samples
   (``signoff sim signoff/video.toml dc --corner ss_cold --samples 10 --schematic``).
   The cause is the kit's mismatch model. It draws a device's threshold and mobility offsets with
   a sigma scaled by its whole area, but its width and length offsets with a fixed 3 nm sigma for
   each instance. The schematic writes each output device and replica as one instance of 20 to 56
   fingers, and the extraction gives each finger its own instance, so only the extracted view
   averages the length offset over the fingers. At L = 0.5 um the hv PMOS loses 1.4 % of its
   current per 3 nm of length at 50 uA, and the NMOS at L = 0.6 um 0.2 % (a two-device design deck
   at ss and -20 C, not kept). ``make refresh-mc`` runs A2's refresh path alone, with OUT held at
   VCOM through S1, over 300 fixed-seed samples a corner in both forms of the schematic's devices:
   sigma 1.78, 1.87 and 1.68 uA lumped against 1.33, 1.49 and 1.16 uA split (tt, ss_cold, ff_hot).
   The split view is the one the layout has. By a hand estimate from the slopes of the same design
   deck, the NMOS threshold term is about seven eighths of its variance. Split, 3 sigma about the
   mean is 4.09 uA (tt), 4.57 uA (ss_cold) and 3.56 uA (ff_hot), so ss_cold is 1.5 % over the 4.5
   uA budget. Through S1's 39.8 ohm and VCOM's 50 ohm that is 0.41 mV, under the 0.45 mV that the
   DC budget gives this line.

   The replicas were then made 1:1 copies of the output devices (20 and 56 fingers of 10 um), drawn in
   the same orientation, the PMOS replica in the row above xpout over the same span and the NMOS
   replica beside xnout. A2 grew from 91.8 um to 100.9 um in width and the amplifier to 36320 um2.
   ``make refresh-mc`` at commit 6f7a80c reads 3 sigma of 3.28 uA (tt), 3.64 uA (ss_cold) and
   2.88 uA (ff_hot) split, within the budget at every corner (lumped 4.92 uA at ss_cold). The
   replicas draw another 25 uA from VDD during the whole line, which the supply current row
   absorbs.

   The peak-ratio redesign took the replicas down to 1:5 (4 and 12 fingers of 10 um), each split
   into two halves at the two ends of its output device's row, so that a linear gradient moves a
   replica as it moves its output device. The dc bench at ss_cold now reads the S1 current at the
   end of the reset between -1.55 uA and +5.35 uA over 10 samples, against -1.79 uA to +1.90 uA
   with the 1:1 replicas before the merge (``signoff sim signoff/video.toml dc --corner ss_cold
   --samples 10``, extracted amplifier, commit 9d35b2e, and a scratch copy of 6e1f612). Sample 4
   is over the 4.5 uA budget, and its dc error is 1.24 mV, within the row.

   ``make refresh-mc`` at commit d315869, before the merge with the servo, reads 3 sigma of
   5.24 uA (tt), 5.88 uA (ss_cold) and 4.52 uA (ff_hot) split (lumped 7.02 uA at ss_cold), over the
   4.5 uA budget at every corner. Through S1 and VCOM's 50 ohm that is 0.53 mV at ss_cold, against
   the 0.45 mV line of the DC budget. The dc bench over 10 samples read at most 4.13 uA through S1
   at ss_cold, 4.53 uA at ff_hot and 4.08 uA at tt at that commit, with a worst error of 1.61 mV,
   1.82 mV and 1.66 mV against the 5 mV limit (``signoff sim signoff/video.toml dc --corner CORNER
   --samples 10``, extracted amplifier).

   After the merge with the servo, whose source resistors now sit on the refresh path too,
   ``make refresh-mc`` at commit 982fa0a reads 3 sigma of 5.14 uA (tt), 5.81 uA (ss_cold) and
   4.41 uA (ff_hot) split (lumped 6.87 uA at ss_cold). The dc bench at tt reads at most 5.72 uA
   through S1 over 10 samples and a worst error of 1.45 mV (``signoff sim signoff/video.toml dc
   --corner tt --samples 10``, extracted amplifier, commit 89d1ba7). The S1 current stays in
   ``signoff/pending`` as over its budget: the 1:1 replicas that met it cost the peak ratio.

Replica servo oscillating between resets
   A transient of A2's replica servo on the extracted amplifier, with the refresh switches open
   as they are for most of each line, showed the servo in a steady oscillation: the replica
   midpoint swung 310 mV p-p at 10.9 MHz with the 1:2 replicas and 415 mV p-p at 8.0 MHz with the
   1:1 ones, at tt, and VBP 14 mV and 19 mV p-p. With the switches closed the same loop settled.
   No bench saw it, because VBP reaches the output gates only through the open refresh switch,
   and the loop settles again once the refresh closes, well before S1 opens. The loop has three
   poles within its bandwidth: the servo's output node on its capacitor near 10 kHz, the replica
   midpoint near 1.5 MHz and the VBP diode near 8 MHz, which leave no phase at the crossover. A
   schematic loop-gain run (the loop broken at the servo's input) read -1 deg of phase margin at
   9.4 MHz at tt with the switches open, and 12 deg with them closed. A larger capacitor alone
   does not help (10 pF gave 27 deg).

   The loop capacitor then got a zero: the 0.94 pF unit in series with an NMOS in triode (1 um by
   8 um, gate on VDD, meant as 35 to 40 kohm) to VSS. The schematic loop-gain run read 48 to 49 deg
   with the switches open and 60 to 64 deg with them closed, at tt, ss and ff, with the crossover
   at 9 to 16 MHz. On the extracted amplifier a 5 uA, 20 ns kick into the midpoint then settled to
   1 mV within 0.10 us with the switches open and 0.11 us with them closed, and a 10 mV step on
   VCOM within 0.17 us, at tt and ss_cold, and no oscillation remained. The amplifier's own phase
   margin row was unchanged (60.8 deg at ss_cold), and the amplifier covered 36713 um2. That zero
   fell short on the extracted amplifier and is now an rppd (see "Servo margin on the extracted
   amplifier").

Start-up with the servo's lead zero
   At commit be02dc4 the lead zero sat under a servo capacitor of 1.88 pF (two units) with a 1 um
   by 6 um triode NMOS, which gave 65 to 79 deg of servo phase margin. The servo amplifier's 1 uA
   tail slewed that capacitor at about 0.66 V/us. After a 1 us supply ramp at ss_cold the bias
   comes up last, the servo node left 0 V only at about 1.9 us, and at the end of the first
   refresh (3.0 us) it was still 0.1 V short of its level, with the replica midpoint near 0 V. The
   first column of that line read 3.82 mV against 0.25 mV before the change (row ``startup``, CI
   run of be02dc4, extracted amplifier). A 2 uA tail brought it back to 0.26 mV, but with it the
   amplifier bench's operating point at tt fell to a railed state (R at 0.21 V, OUT at 3.15 V)
   after gmin and source stepping failed. The capacitor went back to the single 0.94 pF unit, with
   a longer triode NMOS for the zero, and the fast ramp at ss_cold read 0.28 mV (CI run of
   b2ab37a, extracted amplifier). "Servo start-up with a slower loop" below tells how the present
   servo gets through the first reset.

Servo margin on the extracted amplifier
   The ``servo_loop`` bench of ``signoff/amplifier.toml`` breaks the servo at the gate of its
   midpoint input. It copies the amplifier's netlist with that gate moved to a net of its own (the
   device is found by its nets, and anything but exactly one such device stops the bench) and
   drives the gate from the midpoint through a source that injects first a voltage and then a
   current. With the refresh open it runs the sample-phase set-up of ``amp_loop``. With the
   refresh closed it runs the reset, in which S_Y, S_X and S1 are closed too. On the extracted
   amplifier of 446a5c2 it read 37.5 deg at 16.4 MHz (tt), 41.0 deg at 13.8 MHz (ss_cold) and
   32.8 deg at 19.5 MHz (ff_hot) with the refresh open, and 54.0, 56.0 and 50.4 deg with it closed
   (this bench, with the input's source net set to the old ``stail``, on that netlist). The triode
   NMOS read 25.5 kohm at ss_cold and 29.8 kohm at ff_hot instead of 35 to 40 kohm, because its
   gate sat on VDD, and it held the whole supply gate to source.

   The crossover sat too close to the loop's fast poles: the VBP diode (xpref's 93 uS into about
   0.6 pF of replica gate, near 24 MHz at tt), the servo's mirror and the servo node behind the
   zero resistor. A larger zero resistor only moved the crossover up. An rppd of 80 um in place of
   the NMOS gave 31 deg at 21 MHz and one of 120 um 15 deg at 26 MHz (tt, refresh open, scratch
   edits of the same netlist). Above the zero the loop gain is the servo's transconductance times
   the zero resistor times the replicas' own gain, so the crossover has to come down through the
   transconductance while the zero moves below it. Each input of the servo now has 208 kohm of rppd
   in its source and the tail is halved to 0.9 uA, which takes each input from 14 uS to about 3 uS,
   and the zero is 78 kohm of rppd in series with two 0.94 pF units, which puts it near 1.1 MHz.
   The resistor sits on the servo side and the capacitors' bottom plates on VSS, so the plates'
   parasitics no longer load the servo node. The row reads 84.4 deg at 6.9 MHz (tt), 86.6 deg at
   6.5 MHz (ss_cold) and 82.6 deg at 7.3 MHz (ff_hot) with the refresh open, and 92.8, 98.4 and
   87.5 deg with it closed, at 4.3 to 4.7 MHz (``signoff run signoff/amplifier.toml``, extracted
   amplifier, commit 8f37ef8).

Servo zero with smaller replicas
   Replicas at 1:4 or 1:10 of the output devices were tried on the schematic, with xnrep, xprep,
   xpref and xnref scaled together and the bias output that feeds xnref scaled with them (scratch
   edits, not kept). The servo's sink then carries a tenth of its current, and its
   transconductance falls less than the midpoint's capacitance, so the crossover rises by about
   1.7 times. With a 52 kohm zero (four fingers) the closed refresh at 1:10 read 54.5 deg at
   ff_hot. With 78 kohm the worst is 66.5 deg at 1:10 and 70.4 deg at 1:4 (both ff_hot), against
   76.6 deg at 1:1 (``servo_loop`` on the edited schematic netlists, commit 8f37ef8). Leaving
   xnref at its size gives 66.9 deg at 1:10.

   The peak-ratio redesign then put the replicas at 1:5 with xpref at a quarter of its size and
   xnref as before, and the merged A2 keeps them with the 78 kohm zero. On the extracted amplifier
   the row reads 78.4 deg at 11.9 MHz (tt), 79.4 deg at 11.5 MHz (ss_cold) and 77.5 deg at
   12.4 MHz (ff_hot) with the refresh open, and 86.2, 93.7 and 79.5 deg at 3.6 to 3.8 MHz with it
   closed (``signoff run signoff/amplifier.toml``, commit 4f0dd70, and ``signoff sim
   signoff/amplifier.toml servo_loop`` at each corner, commit b1b8984). The open crossover rose
   from about 7 MHz at 1:1 by the 1.7 times that the trials predicted.

Servo start-up with a slower loop
   The crossover and the zero fix the ratio of the servo's tail current to its capacitor, so the
   servo slews its capacitor at about 0.4 V/us, and after a 1 us supply ramp at ss_cold the bias
   comes up only 0.9 us before the first refresh opens. Without help the servo node reached 0.39 V
   of its 0.86 V by then and the first column read 3.73 mV (``startup`` at ss_cold, schematic with
   the servo edited in, scratch run). A PMOS from VCOM to the servo node, gate on the midpoint, now
   conducts while the midpoint is a threshold below VCOM, which happens only at power-up. A first
   version fed the capacitor's own node and overshot: the servo node rose to 1.27 V, the midpoint
   went to the rail and the first column read 23 mV. Fed into the servo node, the start-up current
   also drops across the zero resistor, which lifts the midpoint and turns the PMOS off in time.
   The servo node settles about 0.8 us after the bias comes up, and VBP is within 0.4 mV of its
   final value when the refresh opens at 2.90 us. The row reads 0.33 mV after the fast ramp and
   0.04 mV after the slow one at ss_cold (``signoff sim signoff/video.toml startup --corner
   ss_cold``, extracted amplifier, commit 8f37ef8), against 0.28 mV in the CI run of b2ab37a. With
   the 52 kohm zero it read 0.25 mV (commit 7871780), since the capacitor finished charging sooner.
   A start-up PMOS twice as wide, or a tail of 1.35 uA, left it at 0.33 mV and 0.32 mV (scratch
   edits of the extracted netlist), because the last part is the zero's own slow settling rather
   than the slew.

Start-up bench stopped in the ramp
   With the merged A2 the start-up bench at ss_cold stopped at 0.797 us, inside the 1 us supply
   ramp, with a timestep too small on VDD, on the extracted amplifier and on the schematic alike
   (``signoff sim signoff/video.toml startup --corner ss_cold``, with and without
   ``--schematic``, commit 4f0dd70). At that moment VDD is at 2.4 V and draws a burst of 1 mA to
   3 mA for a few nanoseconds as the circuit comes alive. A copy of the deck with A2 as it was
   before the merge shows the same burst and runs through it, and the bench at commit 6e1f612 reads
   0.319 mV at ss_cold (extracted amplifier, a scratch copy of that commit). The merged A2 differs
   there mostly in its output PMOS: the refresh switch charges a larger gate node, so the gate lags
   VBP by 0.34 V instead of 0.22 V and xpout drives 3.8 mA into S1 during the ramp instead of 1.2
   mA to 1.6 mA, until the switch catches up. The same deck with ngspice's default truncation
   tolerance (without ``xtrtol=7``) also runs through, so the stop is the integrator's and not a
   fault of the circuit (scratch runs of the schematic deck, saving A2's nodes). The start-up deck
   now takes 1 ns steps at most, as the dc deck does. The row reads 0.165 mV after the fast ramp and
   0.020 mV after the slow one at ss_cold, and 0.235 mV and 0.013 mV at tt (``signoff sim
   signoff/video.toml startup`` at each corner, extracted amplifier, commit 48cb7d3). Each corner
   took about 8 minutes, against about 4.5 minutes for the bench of 6e1f612 with 2 ns steps, with
   other runs on the machine in both cases.

Operating point of the dc samples
   The dc bench at ss_cold lost three of its ten samples at the operating point. Gmin and source
   stepping failed and ngspice fell back on a transient start: samples 1 and 7 stopped there, and
   sample 4 ran on from a railed loop and read 1082.6 mV at codes 64 and 960 (``signoff sim
   signoff/video.toml dc --corner ss_cold --samples 10``, extracted amplifier, commit 48cb7d3).
   The bench at commit 6e1f612, before the merge, loses its sample 7 the same way (1082.45 mV, a
   scratch copy of that commit), so the hazard is older than the merge. ngspice's singular-matrix
   warnings named internal nodes of rppd resistors, one of them in the servo's chains, and a
   device of A1. A nodeset of the servo midpoint at VCOM, in the fixture that every channel deck
   includes, mended samples 1 and 4 (0.567 mV and 1.239 mV), but sample 7 still failed (the same
   command on 48cb7d3 with the nodeset added).
   Nodesets of further A2 nodes made it converge or fail by turns, so they were not kept. Its
   operating point converged with the sparse solver in place of KLU, at 7.8 minutes for the
   sample against about 2 minutes, and with a shunt of 1 Tohm to 100 Tohm on every node
   (ngspice's ``rshunt``). The fixture now sets 10 Tohm, which takes at most 0.4 pA from a node and
   moves R by about 8 uV over a 52 us line, and the leakage deck, which sets the droop, has no
   shunt. All ten samples then converge directly and read 1.53 mV at worst (sample 7), within
   the 5 mV row and the 2 mV stretch row (the same command, commit 9d35b2e). The dc bench also
   counts a transient start of the operating point as a failure, so a railed loop can no longer
   print a figure.

Servo offset with source resistors
   The source resistors refer the mirror's mismatch to the input about three times over, the
   ratio of the mirror's transconductance to that of the degenerated pair. With 1 um by 1 um
   mirror devices the midpoint sat 26 mV from VCOM at one sigma over 12 mismatch samples at tt,
   against 5.8 mV before the change (the reset state of the servo bench, schematic, scratch
   deck). With 2 um by 4 um devices it is 9.0 mV over 16 samples. Through the output devices'
   18 uS of drain conductance that is 0.16 uA of S1 current at one sigma, small beside the 4.5 uA
   budget.

Servo loop bench operating point
   On the schematic at ss_cold the bench's operating point fell back on ngspice's transient start
   after gmin and source stepping failed. A nodeset of the midpoint at VCOM, the level the servo
   exists to hold, lets it converge directly. The bench counts a transient start as a failure.

Servo loop bench and the gate's load
   The first bench injected a voltage only. With the replicas at 1:10 the midpoint's capacitance
   is no longer large beside the servo input's gate, and the voltage ratio kept a floor of about
   -8 dB up to 1 GHz, the ratio of the two capacitances, so the gain seemed to cross one a second
   time. The bench now also injects a current and combines the two runs (Middlebrook's method),
   which takes the gate's loading out. At 1:1 the two agree within 0.3 deg.

Peak ratio against all of A2's standing current
   The slew bench divided the peak by the VDDO current at code 512, 51.4 uA at tt, for a ratio of
   43.0 (CI run of b2ab37a, extracted amplifier). That is the output branch alone at one code. A2
   also runs its replica stack, its servo and its clamp and bias branches from VDD, and its
   output branch stands higher at code 100. The bench is now a command bench,
   ``benches/slew.py``, which writes its own deck with the drain current of every finger of the
   devices it counts saved. It divides by the sum of A2's branches at rest in the column where that sum is largest
   (the last 20 ns of each column of the codes 512, 100, 920, 100 and 512), and it takes each
   peak above the standing current of its own supply at the end of the column before the step.
   On the design of 446a5c2 it read 135.5 uA at code 100 and a ratio of 16.0
   (``signoff sim signoff/video.toml slew --corner tt`` at commit 4fdb96a, extracted amplifier).

   .. list-table::
      :header-rows: 1

      * - part
        - devices counted
        - 446a5c2
        - d315869
      * - output
        - xpout, xrn
        - 65.1 uA
        - 51.0 uA
      * - replica
        - xprep, xnref, xpref
        - 60.6 uA
        - 15.7 uA
      * - servo
        - xtail
        - 1.8 uA
        - 1.7 uA
      * - clamp
        - xch, xcl, xga, xgs, xfs
        - 6.1 uA
        - 5.8 uA
      * - bias
        - xpb
        - 1.8 uA
        - 1.7 uA
      * - all of A2, at code 100
        -
        - 135.5 uA
        - 76.0 uA
      * - peak, the smaller of sourced and sunk
        -
        - 2.17 mA
        - 2.33 mA
      * - ratio
        -
        - 16.0
        - 30.7

   A device is counted when its drain or source sits on VDD, VDDO, VBN (where the bias block
   feeds A2's reference current) or Y (where the clamps take A1's current). The devices that
   return those currents, such as xnout, xnrep, xsink and xgk, are left out, so that no current
   is counted twice. The bench stops when a device of ``circuits/a2.sp`` takes current from one
   of those nets without a part in its table or is not a MOS, when an extracted MOS on a net that
   only A2 uses matches no device of A2 by model, length, gate, bulk and channel nets, and when
   the fingers found for a device differ from its schematic width by more than 1 %. At every
   column the output part must also agree with the VDDO pin within 1 % and 0.1 uA, since VDDO
   feeds xpout alone. A new device of A2 on one of those nets therefore needs its part in the
   bench before the bench runs again.

Standing current rising with the output
   On the extracted amplifier of 446a5c2 the output branch stood at 65.1 uA at code 100 (OUT at
   2.5 V), 51.4 uA at code 512 and 38.8 uA at code 920, against 59.0 uA, 51.1 uA and 42.4 uA on
   the schematic (slew bench at tt). Both gate nodes are held, so each moves with OUT through its
   own device's gate-drain capacitance, and the stage settles where the two currents are equal.
   The extracted NMOS, one instance a finger, reads 71 fF from drain to gate at 50 uA against
   48 fF for the schematic's one instance of 20 fingers, while the PMOS reads 93 fF in both (an
   AC run of the two forms at tt, not kept). On a 1.6 pF node the NMOS gate moved with OUT about
   2.5 times as much as the PMOS gate on its 4 pF node, on top of the NMOS's larger drain-induced
   barrier lowering. The NMOS capacitor is now 5.3 pF, and the output branch stands at
   48.7 uA, 51.0 uA and 45.8 uA at codes 512, 100 and 920 (slew at tt, commit d315869, extracted
   amplifier).

   A capacitor of about 130 fF from OUT to the PMOS gate evens the two nodes as well, at a
   thirtieth of the area, but it adds Miller capacitance at Y: on an edited copy of the extracted
   netlist the crossover at code 960 at ss_cold fell from 18.99 MHz to 16.15 MHz, so it was not
   used.

Peak ratio of 30
   With the new denominator the ratio was 16.0. The replicas went from 1:1 to 1:5, which takes the
   replica stack from 51.0 uA to 9.7 uA and the VBP diode from 4.6 uA to 1.0 uA. A2's
   standing current went from 51 uA to 48 uA at code 512 (xnref 27.5 um instead of 26 um). The
   output PMOS went from 560 um to 600 um with its capacitor from 4 pF to 4.2 pF, and the low
   clamp from two fingers to one, so that Y clamps about 10 mV lower; both give more sourced
   current within the clamped swing. The attempts on the way were run by the slew bench at tt on
   edited copies of the extracted netlist of 446a5c2 (not kept), and the last on the first drawn
   version:

   .. list-table::
      :header-rows: 1

      * - change
        - A2 at rest
        - peak
        - ratio
      * - 1:4 replicas, NMOS capacitor 3.2 pF
        - 85.6 uA
        - 2.17 mA
        - 25.4
      * - the same with a 720 um output PMOS on 5.2 pF
        - 86.3 uA
        - 2.34 mA
        - 27.2
      * - 1:10 replicas, NMOS capacitor 3.2 pF
        - 75.8 uA
        - 2.16 mA
        - 28.5
      * - 1:4 replicas, 5.4 pF, 720 um PMOS, one-finger clamp, 45 uA at rest
        - 75.7 uA
        - 2.43 mA
        - 32.2
      * - 1:5 replicas, 5.3 pF, 600 um PMOS, one-finger clamp, 45 uA at rest (drawn, a4855dd)
        - 72.7 uA
        - 2.33 mA
        - 32.1

   The sourced peak is the smaller one, and it grows less than the PMOS's width, because Y stops
   at the low clamp and the PMOS gate follows Y through its capacitor divider. The 720 um PMOS
   gave 8 % more peak for 29 % more width. The first drawn version (commit a4855dd) ran A2 at
   45 uA and read 32.1, but its crossover at code 960 in the crossing of ff MOS with wcs
   passives was 15.54 MHz against the 16 MHz floor (``signoff sim crossings/crossings.toml loop
   --corner fast_mos_slow_passives``, extracted amplifier), in part because OUT's metal4 link
   added 14 fF onto Y under the capacitor plates (see "Replica halves at the ends of the output
   rows"). At 48 uA,
   with the link moved, the crossing reads 16.23 MHz there and 16.73 MHz slow and hot, the
   ratio 30.7 and the crossover at ss_cold 19.49 MHz (loop bench, commit d315869, extracted
   amplifier). Halving the PMOS bias diode's current by its width or its length was tried too:
   the narrower or longer diode needs more gate drive for its current, so its mirrors rose from
   1.74 uA to 2.1 uA and 2.3 uA and A2's total went up, and it was dropped.

   The NMOS gate node's lowest point at ff_hot fell from 0.13 V to 0.045 V above VSS, because it
   follows Y more closely on 5.3 pF (settle bench at ff_hot, saved nodes, commits 446a5c2 and
   d315869, extracted amplifier). It stays inside the rails, so the refresh switch's junction stays
   reverse-biased, but the 0.15 V margin of the plan is gone there. The PMOS gate node peaks at
   3.52 V at ff_hot, 3.55 V before.

Replica servo with the 1:5 replicas
   The smaller replicas take capacitance off the servo's nodes and current out of its output.
   With the servo loop broken at its midpoint input by an L-C tee, in the loop bench's sample
   phase at code 512 with the refresh switches open (an AC run on the extracted amplifier, not
   kept), the nodes and the loop read:

   .. list-table::
      :header-rows: 1

      * - figure
        - 446a5c2
        - d315869
      * - capacitance of mid at 100 MHz, tt
        - 377 fF
        - 104 fF
      * - capacitance of vbp at 100 MHz, tt
        - 759 fF
        - 172 fF
      * - replica stack current, tt
        - 51.0 uA
        - 9.7 uA
      * - VBP diode and sink current, tt
        - 4.6 uA
        - 1.0 uA
      * - loop gain at 1 kHz, tt
        - 4116
        - 6409
      * - crossover and margin, tt
        - 16.4 MHz, 37.5 deg
        - 24.3 MHz, 20.9 deg
      * - crossover and margin, ss_cold
        - 13.8 MHz, 41.1 deg
        - 20.7 MHz, 26.7 deg
      * - crossover and margin, ff_hot
        - 19.6 MHz, 32.8 deg
        - 28.6 MHz, 13.8 deg
      * - margin with the refresh switches closed, tt
        - 54.0 deg
        - 52.8 deg

   The sink now carries about 1 uA, deep in weak inversion, so its transconductance over that of
   the VBP diode is about 1.6 times what it was, and the whole loop gain rises by that much. The
   lead zero must be tuned again for these figures. Restoring the diode's 56 um gave back the DC
   gain but not the margin (21 deg at ff_hot), because the smaller nodes now put the crossover
   higher. No bench of the channel saw a change: VBP reaches the output gates only through the
   closed refresh switch, where the loop keeps its margin.

MIM units above the generator's limit
   The kit's cap_cmim generator draws at most 30 um a side, and A2's level-shift capacitors were
   one 52 um and one 32.5 um square. Each is now four equal units (26 um and 16.25 um), which adds
   1 % of perimeter capacitance.

Output NMOS bulk
   A2's output NMOS had its bulk on VSSO. In the drawn amplifier the p-substrate under it is
   tied to VSS, and two nets that tap the substrate are one net in extraction. Its bulk is now
   VSS, which is what the silicon gives. VSSO and VSS differ only by the IR drop of the output
   current, so the body effect is negligible.

String and MDAC
---------------

Tap switches slow and hot
   Tap switches of 4 um / 12 um gave 2.66 kohm tap to bus at ss_cold but 3.16 kohm slow and hot at
   3.0 V, because mid-range taps lose the overdrive of both devices when hot. They are 4.5 um /
   13.5 um, which gives 2.39 kohm at ss_cold and 2.82 kohm slow and hot.

S1 resistance
   S1 of 130 um / 80 um gave 60 ohm at 1.5 V at ss_cold, because at 1.5 V the PMOS carries little
   and the NMOS sets the value. It is 200 um / 110 um, 39.8 ohm at ss_cold and 50.0 ohm slow and
   hot.

Bias and level shifter
----------------------

Bias current low
   The first bias cut gave 4.05 uA instead of 5 uA at tt, because the 1:4 device sits above the
   resistor with body effect and the rppd head resistance was left out of the hand estimate. The
   resistor was shortened from 124 um to 109 um.

Level shifter kick at ff_hot
   In the first shifter the 12 um pull-downs took the input pin directly, with the sequencer's
   50 ps edge behind 1 kohm. When the input fell, the pull-down's gate-drain capacitance drove its
   drain (node a) to -0.37 V, because the pull-down was off before the other side had fallen and
   turned the cross-coupled PMOS on, so nothing held the node. On the rising input the same
   capacitance lifted a 0.16 V above VDD, and the complement inverter's own Miller dip took inb to
   -0.2 V while b sat at VDD. The settle bench read 4.01 V gate to drain on xp1 at ff_hot (CI run
   of b2ab37a, extracted amplifier). With the present bench the shifter of 446a5c2 puts the
   largest terminal pair 413 mV, 422 mV and 382 mV above VDD at ff_hot, tt and ss_cold
   (``signoff sim signoff/video.toml settle --corner tt,ss_cold,ff_hot --samples 0``, extracted
   amplifier).

   Four changes keep every node within about 60 mV of the rails. An NMOS cascode with its gate on
   VDD sits on each pull-down, so a pull-down that turns on lifts only the cascode node, which
   rests a threshold below VDD, and no longer the latch node. A 1 um keeper on each cascode node,
   gated by the other side, holds the released side at VSS until the other side falls. 154 fF on
   the input makes a 0.2 ns edge with the sequencer cell's 1 kohm, and 25 fF on inb slows the
   complement alike, so the pull-downs' turn-off no longer pulls the cascode nodes far below VSS.
   The keepers fight the latch's regeneration, so the loads went from 0.5 um to 0.7 um long to
   keep the flip at VDDC 0.95 V, slow, -20 C and VDD 3.6 V (21 ns there, outside the VDDC range).

   At commit 4ae25a2 the settle bench reads 55.1 mV, 50.2 mV and 40.7 mV at ff_hot, tt and
   ss_cold, 55.7 mV at worst over the 5 mismatch samples at ff_hot and 41.5 mV over those at
   ss_cold (``signoff sim signoff/video.toml settle --corner CORNER``, extracted amplifier), each
   time gate to source on a cascode as its node dips below VSS. The delay into 3 pF grew from
   3.92 ns to 7.21 ns at ss_cold and from 3.75 ns to 7.03 ns at ss_cold with VDD 3.6 V and VDDC
   1.08 V (shifter bench, schematic). The 2 V step settles within 1 ns of before (129.8 ns against
   129.4 ns at ss_cold, 134.9 ns against 134.1 ns at ff_hot).

   Attempts that failed, each in a block deck of the shifter alone (schematic, the same input
   drive and 3 pF loads) unless a bench is named:

   * cap_cmim of 55 fF, 104 fF and 204 fF on a and b. The kick fell to -0.18 V, -0.12 V and
     -0.07 V at ff_hot, but the delay grew to 6.3 ns, 8.3 ns and 12.3 ns at ss_cold, and inb still
     dipped below VSS with b at VDD, 0.16 V beyond the supply on xn2.
   * A gated cascode on the pull-downs, from the first design. It cut the kick to -0.09 V but
     stopped the shifter flipping at VDDC 0.95 V in the slow and cold crossing.
   * Skewed VDDC buffers that turn each pull-down on fast and off slowly, so that the other side
     falls first: 70 mV to 100 mV beyond the supply and 6.4 ns to 10.7 ns at ss_cold, with the
     margin resting on the ratio of two delays.
   * Each pull-down gate from a NAND of the input and the other side's buffer, so that it turns
     off only once the other side has fallen. The NAND's PMOS pulled the gates 0.1 V to 0.17 V
     below VSS through its gate-drain capacitance while the drains sat at VDD.
   * Keepers on a and b alone, with the pin still on the pull-down gate: the 50 ps edge drove a to
     -0.18 V at ff_hot past a 1 um keeper. Keepers of 4 um held it, but left the latch at
     a = 2.1 V at VDDC 0.95 V, slow, -20 C and VDD 3.6 V.
   * Keepers on a and b with a 12.8 kohm rppd in the input (commit 9d86821): 49 mV to 54 mV at
     the three corners in the settle bench, 6.34 ns at ss_cold, but the channel's operating point
     then failed ("timestep too small" before the first step) in the settle bench at the crossing
     of slow MOS, -20 C, VDD 3.6 V and VDDC 1.08 V, and on sample 3 of slow MOS with bcs passives
     at 3.0 V and -20 C (``signoff sim crossings/crossings.toml shifter settle``). The operating
     point alone, run on the settle deck at those slow and cold points for the nominal devices and
     fixed seeds, failed 4 times in 32 with that shifter, 3 in 44 with an NMOS in place of the
     rppd, 3 in 44 with the rppd and no keepers, and 6 in 41 with a VDDC inverter pair in place of
     the RC. The shifter of 446a5c2 failed none of 56, the present one none of 41. The failures are
     solver's: KLU reports singular pivots, most often at the internal nodes of the string's rppd
     units, and the first failing point solved once those units were plain resistors, or with the
     Sparse solver, which takes 40 % longer over the run. Which part of each addition upsets the
     homotopy was not found. The present shifter keeps the first design's input path, the pin on
     the pull-down gate and on the inverter, and shapes the edge with a capacitor alone. Its 41
     clean points do not prove the operating point safe, so a bench that stops before its first
     step at a slow and cold point should be read with this entry in mind. With it, the function
     bench at the three corners and the dc bench's 10 samples at ss_cold ran to their end
     (0.41 mV and 1.51 mV at worst, commit 480fe72, extracted amplifier).
   * Cascodes with keepers and no input capacitor: 77 mV to 112 mV at the fast corners with
     keepers of 1 um to 3 um, because the sharp edge still pulls the cascode node below VSS as a
     pull-down turns off. Keepers of 4 um gave 67 mV, but the delay reached 9.26 ns slow and hot.

Device voltages
   The settle bench keeps every MOS terminal node of the channel at every corner. The list of
   nodes is generated from the schematics by ``make codes``. It costs 2 % of the run time at tt,
   where saving every node costs 4.5 % and writes a 108 MB node file (the tt deck of commit
   bb04162, run by hand). The post script prints the largest gate-source, gate-drain and
   drain-source voltage of each block's MOS (``vmax_BLOCK_PAIR_v``) and the largest voltage
   between any two terminals of any MOS, bulk included, less VDD (``overvoltage_v``), with the
   device, the pair and the time. A node missing from the run, or a missing node file, fails the
   bench. Row ``device_overvoltage`` holds that figure to 0.1 V at every corner.

   In the six crossings of the ranges (``signoff sim crossings/crossings.toml shifter settle``, a
   few crossings at a time, commit 4ae25a2, extracted amplifier, nominal devices and 5 mismatch
   samples each) the figure reads 57.6 mV at worst on the nominal devices and 58.5 mV over the
   samples, both fast and hot at 3.0 V. The shifter's delay there reads 7.91 ns at worst (slow and
   hot) and 7.46 ns with VDD 3.6 V and VDDC 1.08 V, and the 2 V step settles within 145.4 ns.

   Several devices stay above the kit's 3.3 V rating at 3.6 V, within the supply and the row.
   These figures are from the settle bench at ff_hot at commit 4ae25a2 (extracted amplifier).

   * The level shifters' cascodes, 3.66 V gate to source while a cascode node dips 55 mV below VSS
     as its pull-down turns off, for about 1.5 ns in the 2.3 us run. Their gates sit on VDD, so
     they hold the whole supply gate to bulk for as long as the channel is powered, and every
     shifter device that is off holds it across its channel.
   * Every switch gate (string, MDAC, S_Y and A2's refresh switches) and every dummy beside one
     holds the whole supply gate to bulk while its gate sits at the far rail, up to 3.63 V while
     its shifter's output passes VDD on an edge.
   * As1, 3.62 V drain to source on the PMOS copy into the tail boost diode (xon), because the
     boost node dips 15 mV below VSS during the steps, for 48 ns of the run.
   * A2's servo zero resistor (xrz) has its gate on VDD and its source on VSS, so it holds the
     whole supply, 3.60 V gate to source and 3.61 V gate to drain, for as long as the channel is
     powered, as a switch gate that is on does.

   The largest voltage of any other kind stays at 3.44 V or less (the string's PMOS tap switches
   3.44 V gate to source, A2's output PMOS 3.23 V drain to source, A1 3.21 V drain to bulk, the
   bias 3.07 V drain to bulk).

Amplifier layout
----------------

The amplifier is drawn by layout/amplifier.tcl, which reads the GDS of four blocks, each drawn by
its own script from the kit's generators (layout/a1.tcl, boost.tcl, offset_store.tcl, a2.tcl),
places them in one row and wires them in a channel below and a channel above the row. Each block
passes DRC and LVS on its own, and the amplifier passes both whole
(``signoff run signoff/amplifier.toml``).

Via3 on a block's own via stack
   The first top placed its via3 on the whole pin of each block. The offset store keeps a via
   stack from its capacitor under its r pin, and the two sets of cuts merged into odd shapes that
   failed V3.a, V3.b1 and M4.c1. Each pin now gets a 2 um metal3 landing outside its block, and
   the via3 sits on the landing.

Crossover with the drawn wiring
   With the first top, the loop bench at ss_cold read a crossover of 15.7 MHz at code 960 on the
   extracted amplifier, against 17.4 MHz on the schematic and the 16 MHz floor. Extraction put
   204 fF of wiring on Y, 139 fF on A2's PMOS gate (83 fF of it to VDDO under the gate strap and
   28 fF to OUT) and 65 fF on the NMOS gate. Y ran through both channels and a riser, about
   320 um of wire. A1 and the offset store are now flipped, so that A1's output, S_Y and A2's
   input meet on one short track below the row. Y fell to 179 fF and the crossover rose to
   16.05 MHz, still without margin, because most of Y's load is inside the blocks (59 fF to VSS,
   mostly under the level-shift capacitors' bottom plates). A1's bias then went from 5 uA to
   6.25 uA, which scales its tail and folding currents by 5:4 and gives 18.9 MHz with 72 degrees
   (``signoff sim signoff/video.toml loop settle --corner ss_cold``, extracted amplifier).

Crossover with fast MOS and slow passives
   The first ``make crossings`` read a crossover of 15.8 MHz at code 960 in the crossing of ff
   MOS with wcs passives at 3.6 V and 85 C, on the extracted amplifier, the only crossing below
   the 16 MHz floor. The bias is constant-gm, so A1's transconductance falls as 1/R when the
   resistors are slow, while the capacitance at Y and the load rise with the capacitors: both
   passives at their slow end give the lowest crossover whatever the transistors do. A1's bias
   went from 6.25 uA to 7 uA (bias output 5.6 um instead of 5 um). The crossover there is
   17.18 MHz with 71.4 degrees
   (``signoff sim crossings/crossings.toml loop --corner fast_mos_slow_passives``, extracted
   amplifier), and 17.17 MHz in ``make crossings`` of 2d5afea (17.19 MHz in that of bb662be). A
   row of ``signoff/video.toml`` cannot choose the passives apart from its corners, and a fourth
   corner would run every row there, so this case is kept by ``make crossings`` alone, outside CI.

Replica halves at the ends of the output rows
   Each 1:5 replica is drawn as two halves, one at either end of its output device's row, so the
   two halves' centroid is the output device's and a linear gradient in any direction shifts
   both alike. The PMOS row holds 6, 60 and 6 fingers on three wells (vdd, vddo, vdd, 1.9 um
   apart), and the NMOS row 2, 20 and 2 fingers. Each half takes its drains down to a mid track
   under the row and its gates to a vbp or vbn track. The VBP diode sits over xprep_b and the VBN
   diode over xnrep_a. The NMOS capacitor has six units in three columns, the two left
   columns short below the band to clear the servo capacitor, and A2 is now 140.8 um wide
   (103.96 um before). The amplifier covers 41471 um2 (``signoff run signoff/amplifier.toml``).

   The replica halves sit between xpout and xnout, so OUT crosses them on metal4. The first run
   of that link lay under the upper row of Y's bottom plates and put 20.4 fF from OUT onto Y
   (6.6 fF before), which the loop sees as Miller capacitance. In the band between the capacitor
   rows it is 12.2 fF (extracted netlist at d315869).

Offset of the drawn amplifier
   With the amplifier as first drawn (A1 at 7 uA), the function bench at tt read +0.45 mV at
   code 512 and 1.56 mV at its worst column on the extracted amplifier, against -0.16 mV and
   0.30 mV on the schematic (``signoff sim signoff/video.toml function --corner tt``, with and
   without ``--schematic``), and the crossings read +0.37 mV to +0.53 mV at code 512. X, R, Y and
   the boost nodes were saved in copies of the two runs, which are not kept. Two causes showed.

   First, S_Y's opening left R 0.20 mV high on the extracted amplifier and 0.10 mV low on the
   schematic. The offset store's wiring coupled r to syb by 0.277 fF and to sy by 0.166 fF, and
   the two swing oppositely by VDD, so the difference put about 0.37 fC on R. With the two
   couplings set equal in a copy of the extracted netlist, R ended at -0.26 mV, as on the
   schematic. Extracting the store alone with its gate lines cut apart showed most of the excess
   in the r bar over the NMOS dummy's gate, next to its gate contact. The bar now runs on over
   half of the switch NMOS's gate as well, and sy takes the gate line nearer the row: r couples
   0.250 fF to sy and 0.256 fF to syb.

   Second, R crept up by 0.6 mV over the twelve columns, mostly at the large steps. With every
   coupling on R moved to VSS in a copy of the netlist the creep was gone. In the top channel
   the R track ran beside the boostn track (1.17 fF) and X beside both boost tracks, and As1's
   outputs settle only slowly after a boost: boostn rose from 0 V to about 0.5 V over the
   columns and carried R with it. The boost tracks now sit next to the blocks, and the VSS track
   lies between them and X and R: r couples 0.015 fF to boostn and 0.11 fF to boostp.

   The function bench now reads -0.17 mV (tt), -0.16 mV (ss_cold) and -0.21 mV (ff_hot) at code
   512, and 0.57 mV, 0.32 mV and 0.78 mV at the worst column
   (``signoff sim signoff/video.toml function`` at each corner, extracted amplifier).

Servo resistors in A2
   The servo's 38 rppd fingers (0.5 um by 25 um, drawn by the kit's generator with ``bar 0`` and
   no vias on their ends) sit in two rows in a new column at A2's right edge, the lower row under
   the second loop capacitor unit, and are joined in series on Metal1. Their ends reach the pair
   on four Metal2 lines and drop to the chains on Metal3. Magic writes rppd without the EXTBlock
   layer (111/0), without which neither the kit's DRC deck nor Magic's GDS reader finds the
   resistor, so ``make layout`` runs ``layout/extblock.py`` on every GDS it writes. It draws the
   layer 0.18 um around each resistor's poly. A2 grew from 104.0 um to 128.2 um in width and the
   amplifier to 39846 um2 (``signoff run signoff/amplifier.toml``, commit 8f37ef8).

Servo tail off the bias line
   The 0.9 uA tail was first drawn 1 um wide where the 2 um one had been, which put its lower gate
   contact 0.5 um above the Metal2 line that joins the gates of the PMOS bias mirror, and LVS
   found pbias in two pieces. The tail now sits 0.5 um lower, so its gate meets the line.

Servo column beside the split replicas
   The servo's rppd column and the peak-ratio redesign of A2 (replica halves at both ends of each
   output row, a third column of NMOS level-shift capacitors) were drawn apart from the same A2.
   Merged line by line, the scripts placed the servo's upper resistor row across the output row,
   its second loop capacitor over the NMOS capacitor array, and the start-up PMOS's gate riser
   across the vbn line under the output row. LVS found the ib4 port shorted to the substrate and
   DRC reported 16 rules (``signoff run signoff/amplifier.toml --only drc,lvs`` on the plain
   merge). The servo column now starts 0.6 um right of the NMOS array, with the same resistor and
   capacitor geometry as before. The metal6 line from the zero resistor to both loop capacitors
   runs at y = 13.5 um, below the array's lower right unit, and the start-up PMOS reaches the
   midpoint track on metal3. A2 is 167.6 um by 75 um (140.8 um wide without the servo column), and
   the amplifier covers 44928 um2. DRC, LVS and both loop rows pass (``signoff run
   signoff/amplifier.toml``, commit 4f0dd70). The script now draws with the shared helpers of
   layout/common.tcl, and the GDS of A2 and of the amplifier is unchanged on every layer.

Faults of the reset order
   The planned slip, S_X freed together with S1, is not caught by the function bench. The worst
   column reads 0.31 mV (tt), 0.28 mV (ss_cold) and 0.42 mV (ff_hot) on the schematic amplifier,
   and 0.58 mV, 0.45 mV and 0.64 mV on the extracted one in CI (0.41 mV, 0.43 mV and 0.43 mV in
   the CI run of b2ab37a, with the 1:1 replicas and the new tolerances), because the drop across S1
   that Cfb keeps is only the imbalance current times 40 ohm. The nearest slips of the channel's
   switch order were tried on the function bench, all on the schematic amplifier with the dummies
   on R: S1 freed with the refresh, two clocks early (3.27 mV tt, 2.05 mV ss_cold, 4.08 mV
   ff_hot); S_Y freed with S1 (1.03 mV tt, 1.48 mV ff_hot); S_Y and S1 exchanged (1.62 mV tt,
   2.24 mV ff_hot). The refresh in antiphase leaves A2's gates without a DC path and the operating
   point fails, which is no catch. Every switch slip stays inside the 5 mV limit, because each
   switch carries little charge or current by the time it opens. The slip that the function bench
   catches is in the sequencer: the forced mid-scale code released with the refresh, so the bottom
   plates take the input code while S_X still holds X (1217 mV at tt). Both stay as planted
   faults, the first as a listed miss.

Channel and testbenches
-----------------------

Operating point with the sequencer
   The first channel benches stopped at the operating point with NaN on every supply node. The
   RTL's outputs read 0 through d_cosim while the operating point is solved, so S_X, S_Y, S1 and
   the refresh switches were open and X, R and the gate nodes of A2 had no DC path. The fixture
   now holds the six inputs that RST_N drives high at VDDC through a bench switch until 1 ns, by
   when the RTL is in its reset state.

Operating point with reltol
   ``reltol=1e-4`` alone made the operating point of the static channel fail, where the default
   converged. The decks use Gear integration with KLU and the default tolerances. KLU gave the same
   settling time as the sparse solver (128.32 ns) in 40 s instead of 58 s.

Loop bench DC paths
   The first loop bench pinned R and X through 1 Tohm and found R at 0.1 V, with a loop gain of
   0.02, because picoamperes of switch leakage beat 1 Tohm. The DC paths are 1 Gohm, whose poles
   lie below 200 Hz, far under the 1 kHz start of the sweep.

d_cosim bit order
   d_cosim maps the first node of a vector to its top bit, so the packed sequencer ports were
   reversed in the first test. The wrapper now puts CLK in the top bit and the benches list it
   first.

Range bench moved VCOM inside a column
   The first range run showed every point off by about 50 mV, because VCOM stepped to the next
   line's level 100 ns before the next LINE, which fell inside the previous column with lines
   27 clocks apart. Lines are now 28 clocks apart and VCOM steps between the column end and the
   next LINE. A test of the vector generator checks that window.

Start-up bench with two transients
   The first start-up deck ran the two supply ramps as two transients with ``reset`` between them.
   d_cosim could not start the RTL again after the reset and reported no ports. Both ramps now run
   in one transient, with a power-down of 2 us between them and RST_N held low while the
   supplies move.

Line bench on the extracted amplifier
   With the amplifier extracted, the line bench at tt ran past its 30-minute time-out while
   every core was busy (``signoff sim signoff/video.toml line --corner tt``); on the schematic
   it took about 21 minutes. The function bench, the same circuit over 4.7 us, took 138 s
   extracted against 107 s on the schematic. The time-out is now 45 minutes, and the CI run of
   82d2426 took 1564 s for it.

   The bench also saved A2's two gate nodes by their schematic names, xchan.xamp.xa2.gn and gp.
   In the extracted amplifier they are flat nets, and ``signoff`` renames such names only in a
   deck that instantiates the drawn cell itself (as the loop bench does), not inside xchan. A
   voltage-controlled source on the two nodes, tried in their place, left them floating and the
   operating point failed in the first CI run of this layout. The bench now saves neither, and
   A2's quiescent current at the end of the second and the last column shows the drift of the
   stored level shift.

CI wall time and the analog clock
   Two fresh-clone CI runs of the drawn amplifier took 2582 s and 2301 s on 8 cores, over the
   30-minute aim. ``signoff`` starts its jobs in the order of the rows, so the line bench (about
   22 minutes on one core) only started once the 30 dc samples had gone through, 7.8 minutes in,
   and the faults ran after it. Its timesteps showed where the time went: 438 points a column, of
   which about 60 sat at the corners of the analog clock pulse. That pulse reached nothing but the
   bridge into the sequencer's RTL, so the fixture now gives CLK as a digital source with the
   bridge's 10 ps delay. The line bench at tt then took 18.0 minutes instead of 21.7, the function
   bench at ff_hot 86 s, and the dc bench at tt 74 s; the line figures moved from 2.04 to 1.91 mV
   and stayed at 0.677 mA. A clock with no delay at all stopped the line bench with a timestep
   too small at 1.40 us, where CLK and the sequencer's outputs fell on the same instant. A 5 ns
   maximum step on top saved another 15 % but raised the line's end-of-line error from 2.02 to
   2.67 mV, all of it integration error, so the step stays at 2 ns.

CI wall time of the signed-off channel
   The fresh-clone CI run of commit b2ab37a took 1190 s on 8 cores with nothing else running. The
   line bench started 6.3 minutes into the video run, once the 30 dc samples had gone through, and
   took 10.8 minutes; the faults took 2.4 minutes after it. A run of 2ee9579, whose changes from
   b2ab37a were in the documents only, gave the same values.csv in 1151 s, and the run of be02dc4
   before them took 1370 s. Runs before the simulator tolerances changed took 1751 s to 2582 s,
   with the line bench at 18 to 28 minutes, and one of them (2359 s) ran every bench about 30 %
   slower than another of the same benches, so the machine's speed moves by that much between
   runs.

CI wall time of the repaired channel
   The fresh-clone CI run of commit 883e2f9 took 1939 s on 8 cores, over the 30-minute aim. The
   video run's rows took 1613 s and its faults 287 s. The line bench started 9.8 minutes into the
   video run, after the 30 dc samples (about 140 s each: 115 s of transient at 1 ns steps and three
   leakage operating points) and the three range sweeps, and took 17.1 minutes. The faults of the
   reset order ran the function bench at 80 s to 200 s a corner, two corners at a time. Run alone
   with one other line beside it, the line bench took 1150 s, against 896 s for the design of
   b2ab37a in the same conditions (``signoff sim signoff/video.toml line --corner tt`` on both
   trees, at the same time): it takes 11 % more time points and each point costs about 15 % more.
   Which devices add the points and the cost was not traced beyond the level shifter (below). The b2ab37a tree took 648 s for its line bench in its own CI run, so the machine ran
   about 1.4 times slower on this day. The function bench at tt read 81.5 s with the earlier level
   shifter against 90.6 s with the present one (scratch copies of 883e2f9, three runs at once).
   The fresh-clone run of dbd098b, whose changes from 883e2f9 were in the documents only, gave the
   same table in 2649 s: each dc sample took about 170 s and the line bench 25 minutes, so the
   whole run was about 1.4 times slower again. No change that shortens the line or the dc samples
   without touching their figures was found in this work: the dc deck's 1 ns step keeps a sample
   from stopping at the step into code 960, and the line's 2 ns step keeps its integration error
   down (the entries above).

   KLU in place of the sparse solver for the dc bench's leakage operating points cut them from
   48 s to 17 s a sample, but moved the leakage into X from 0.76 pA to 1.64 pA at ff_hot sample 1,
   the same at every code. With the absolute current tolerance at 1 fA instead of 1 pA each
   solver kept its own figure to five digits (the code-64 deck of that sample run by hand), so the
   two reach different operating points of the held channel rather than differing in tolerance.
   The sparse solver was kept, and the droop (0.105 mV against 0.086 mV with KLU) stays small beside
   the 5 mV row either way; which operating point is the physical one was not settled.

Line drift and simulator tolerances
   Over the 170 columns of the line bench at tt the column-end error moved from -0.37 mV to
   +1.87 mV, with X and R creeping up together. A 30-column copy of the bench at tt traced it to
   the simulator rather than to the circuit. The drift of R fell from 5.2 uV to 0.45 uV per
   column, and that of the error from 8.4 uV to 0.35 uV, once ``chgtol=1e-17 abstol=1e-14
   vntol=1e-8`` and a 0.5 ns maximum step were set, at 2.2 times the run time. The kit's sg13_hv
   model has no gate current, and the switch leakage is far too small to matter.

   Two settings together remove the drift and make every bench faster. First, ngspice lowers
   trtol from 7 to 1 in any deck that holds an XSPICE device, and every channel bench holds the
   sequencer's bridges, so the step was cut by a truncation limit seven times tighter than
   SPICE's default. ``set xtrtol=7`` puts the default back. Second, X and R are high-impedance
   nodes, and Newton stops on them once they move by less than vntol (1 uV) plus the relative
   tolerance in one iteration; the residue it leaves is what accumulated over the line. With
   ``vntol=1e-8`` it is gone. xtrtol is set for every bench in the ``[spice]`` table of
   ``signoff/video.toml``, and vntol in the ``.option`` line of each transient deck that holds X
   and R (line, function, dc, range, settle, slew and startup). With vntol in the
   ``[spice]`` table, the model bench's loop-gain deck lost its operating point at ss_cold in the
   CI run of 4eeeb6e: gmin and source stepping both failed on the 1 Gohm paths that hold A2's
   gates, and the transient operating point stopped with a timestep too small. The same deck
   solves in 23 s without the option and fails after 2 min 23 s with it. The deck runs only AC,
   so it keeps the default vntol.

   On the first 30 columns of the line at tt, with the extracted amplifier, four runs side by
   side gave:

   .. list-table::
      :header-rows: 1

      * - setting
        - run time
        - accepted steps
        - drift, code 100 columns
        - drift, code 920 columns
      * - default (trtol 1)
        - 227 s
        - 11623
        - +9.4 uV a column
        - +6.6 uV a column
      * - xtrtol 7, vntol 1e-8
        - 155 s
        - 7809
        - +1.1 uV a column
        - -2.2 uV a column
      * - tight reference (trtol 1, chgtol, abstol, vntol, 0.5 ns)
        - 653 s
        - 36550
        - -0.1 uV a column
        - +0.9 uV a column

   xtrtol 7 alone took the same 7809 steps but kept the drift (+14 uV a column), and vntol 1e-7
   was not enough (+13.6 uV). The function bench at ff_hot reads 0.79 mV with the new setting,
   0.70 mV with the old one and 0.76 mV with the tight reference, in 62 s against 95 s; no code
   differs from the reference by more than 0.18 mV. The whole line bench at tt now reads 0.56 mV
   (0.31 mV at the first column, 0.17 mV at the last) instead of 1.91 mV, and 0.677 mA as before,
   in 12.6 minutes of processor time against about 18 minutes
   (``signoff sim signoff/video.toml line --corner tt``, with other runs on the machine).

Range sweep out to the rails
   The range rows read where the sweep ended (0.1 V inside each rail), not where the output
   stopped meeting the error limit, because every point passed. The sweep now goes on in 25 mV
   steps from 0.3 V inside each rail to the rail itself, and the figure is the last point before
   the first miss; a sweep whose last point still passes says so in its log. The first run of the
   longer sweep stopped at ss_cold with a timestep too small at 13.551 us, the refresh opening of
   the tenth line, and did so again with the sweep ending 25 mV short of the rail and with the two
   halves swapped (``signoff sim signoff/video.toml range --corner ss_cold``, extracted amplifier,
   three scratch copies). The timing files then gave every event with four digits, so past 10 us
   each clock and code edge was rounded to the nanosecond and fell half a nanosecond off its
   place. With seven digits the same sweep ran through: at ss_cold the high side reached its last
   point, 2.987 V, within 0.54 mV, and the low side missed only at its last point, 13 mV above
   ground, so the reach is 0.038 V; at ff_hot at 3.0 V both sides passed out to 16 mV from the
   rails (1.05 mV at worst). The targets sit 13 mV inside the rails at the last point because
   they follow the string ends, which sag through their 50 ohm.

Y at a column end in the leakage deck
   The dc bench's leakage deck held Y at R, as if A2's input sat exactly at its reset level at a
   column end. It does not: A2 carries no load current there, but its output devices need a
   slightly different gate drive to balance away from COM, so Y ends 34 mV below R at code 64,
   0.8 mV above it at code 512 and 38 mV above it at code 960 (``dc`` at tt, extracted amplifier).
   The first-column run now saves Y and R, and each code's leakage is solved with Y held where
   that run leaves it. R's leakage moved by less than 0.1 %, so the droop (0.06 mV at 85 C) is
   unchanged.

Model bench without the settle deck's saves
   Once the settle deck included the generated list of every MOS terminal to save
   (benches/codes/settle_saves.sp, for the device voltages), the model bench's copy of that deck
   stopped at once in its run folder, which holds no codes/ directory, and the model_settling row
   gave no value at any corner (the fresh-clone CI run of main after the level shifter's merge).
   The model needs the output and the supply currents only, so its copy drops that include, and a
   test builds the model bench's decks from the present benches and checks that each include names
   a file that exists. The row then read 1.38 % at tt (``signoff sim signoff/video.toml model
   --corner tt``, extracted amplifier with the other blocks as schematics, the tree of commit
   982fa0a).

Layout build order
   The make rule of the amplifier's GDS did not list the offset store's GDS, so a clean build
   stopped when the top script read offset_store.pins. The rule now lists all four blocks.

Sequencer
---------

Reset release untimed
   With RST_N timed as an ordinary input, the stock flow at 20 MHz reported a recovery miss of
   5.1 ns on the falling-edge register of S1. Until the first LINE every register reloads its own
   reset value at each clock, so a release of RST_N close to an edge cannot upset the state, and
   flow/constraint.sdc gives RST_N a false path. A reset synchroniser in the RTL is the remedy if
   the sequencer ever has to leave reset straight into a line.

Logic benches after RST_N
   Both logic benches pulsed LINE 2 to 6 clocks after every release of RST_N. A sequencer that
   forgets its wait state in the reset branch starts a reset countdown by itself after a
   mid-line RST_N and opens the refresh 17 clocks later, which those benches never reached, so
   they printed no failure. Both now wait 25 clocks after each release before the next LINE, and
   that mutant is the planted fault ``reset_wait``: the logic bench reads 367 failures and the
   reset test 144 unknown outputs with it, none without it.

Unconstrained slack and the derates
   The flow script took any number as a slack, so an unconstrained check, which OpenSTA reports as
   1e30 ns, would have passed, and it checked the derates by their text alone. It now refuses a
   slack of a million nanoseconds or more and reads the early and late derates as numbers, which
   must be 5 % or more.

Density rules of the routed sequencer
   The flow's own KLayout check of the routed sequencer (``make drc`` of the stock flow) reports
   15 errors, all of them chip-level density rules (metal, fill and gate-poly density) that a
   134 um block cannot meet on its own; the flow's fill cleared only the two top-metal ones.
   ``flow.violations`` therefore counts the detailed router's violations and the antenna check,
   not those density rules, which belong to the chip's assembly.

Reset waveform
--------------

The function bench at tt (``signoff sim signoff/video.toml function --corner tt``, schematic) was
read through the reset and the first three columns, and ``make plots`` draws it into
``doc/plots/reset.png``. It was read before and after the change to the low-clamp reference, and
the values below agree to 0.01 mV. All times below count from the clock edge that samples LINE.
The committed picture and the values below are from that schematic run. Since the amplifier is
drawn, the same command runs its extracted netlist, and ``make plots`` draws that run; its
differences at the reset are in "Offset of the drawn amplifier" above.

Up to 850 ns S_X holds X at 1.5000 V and A1 follows in unity gain, so R sits 0.09 mV below X
(A1's own offset) and Y equals R. OUT and the load capacitor sit at VCOM under S1. When the
refresh opens at 850 ns, R kicks by 1.5 mV and X by 0.7 mV, and both settle back to within
0.06 mV of their earlier values, since A1 is still in unity gain. S_X opens at 900 ns and moves X
by less than 1 mV for a few nanoseconds. S_Y opens at 950 ns and leaves R 0.23 mV lower than
before (its charge injection). S1 opens at 975 ns and its channel charge kicks OUT down to 1.32 V
for about 3 ns, which pulls X down by 143 mV through Cfb. X is free by then, so its charge is
kept and the loop pulls OUT and X back within 5 ns. The load capacitor dips by 3.7 mV behind its
500 ohm and is back within 0.3 mV of COM 35 ns later. From then on the loop holds X at R plus the
offset, so X ends the first column at 1499.77 mV, 0.25 mV below its reset value, and the output
at code 512 reads 0.37 mV low, twice the shift of X as the capacitor ratio predicts.

The second column (code 511) crosses from segment 32 to segment 31 and drives a spike of several
tens of millivolts onto X while the buses change taps. It settles well within the column and the
error at its end is the same -0.37 mV. The third column steps to code 15 (2.70 V). Y dips by
about 0.4 V while A2 sources the load current and comes back to 42 mV below its reset level,
which is the gate drive that A2's two devices need at an output of 2.7 V.

Open points
-----------

Bias current over corners
   The constant-gm reference keeps the consumers' gm within 7 % but its current moves from
   23.8 uA (ss_cold) to 39.9 uA (ff_hot) in all, against the 30 uA budget at tt.

Loop bench quiescent point
   The loop bench sets A2's gates through DC paths at exactly the reset shift from Y, at every
   code. In the channel the held gates move with OUT through their capacitors, so A2 idles at
   38.5 uA with OUT at 0.5 V and at about 65 uA with OUT at 2.5 V (the model bench's DC curves at
   tt, extracted amplifier; the line bench reads 38.6 uA at 0.5 V). The phase margin at codes 64
   and 960 is therefore judged at a quiescent point that differs from the one the line runs at.

Model settling at ff_hot
   The model bench's falling step at ff_hot reads 3 % slower than the transistors (137.8 against
   133.8 ns), because the model's A2 sinks at most 1.68 mA where the transistors reach 2.20 mA.
   The high clamp's dynamics or the NMOS gate's non-linear capacitance may account for it; it is
   within the 15 % limit and was not pursued. A hard edge in the model's boost drive first stalled
   its solver at ff_hot, and rounding that edge mended it.

DC bench time step
   With the clock a digital event, the last edge that cuts ngspice's step is the bridge's 50 ps
   ramp of each sequencer output, so the step has grown to about a nanosecond when the level
   shifters flip and A2 starts the step into the first column. In the whole sign-off run at
   commit faa669a, dc's tt sample 5 stopped there with "timestep too small" at 3.80 us, at the
   step into the first column of code 960. The dc deck now limits the step to 1 ns (2 ns before):
   the same sample then runs to its end, 83 s against about 69 s, and the 10 samples at tt read
   1.67 mV at worst (``signoff sim signoff/video.toml dc --corner tt --samples 10``). The other
   benches kept 2 ns and ran to their end in that run.
