Design failures
===============

Each failure met while building, with its cause and the fix that went in. The first cut comes
first, then the noise repair, the corners and the drawn core.

LNA
---

- **Output common mode and high-pass corner off in every simulation.** ngspice puts its default
  gmin of 1 pS across every junction, which is more than the conductance of the teraohm
  pseudo-resistors. At tt the high-pass read 1.74 Hz and the output common mode 1.02 V. Fixed by
  ``gmin=1e-18`` in the sign-off configuration's SPICE options, which every bench then uses.
- **Model bins end at L = 20 um.** A pseudo-resistor drawn at L = 40 um stopped ngspice. Fixed with
  series stacks of L = 20 um devices.
- **PMOS-input CMFB latched the outputs at VDD.** A long pfet needs 0.9 to 1.0 V of gate-source
  voltage, so a PMOS pair has no headroom with its gates at mid-supply. Fixed with an NMOS pair and a
  PMOS mirror into the tail diode.
- **Tail current 7.2 uA instead of 5 uA.** A W = 2 um diode mirrored into one W = 40 um finger
  carries the narrow-width effect as a ratio error. Fixed with unit fingers.
- **Pseudo-resistor replica out of headroom.** A diode stack below the reference put its sink in
  triode. Fixed by shifting up from the reference with a follower and then down through two diodes.
- **High-pass 1.2 to 1.5 Hz at ff_hot.** A netlist slip tied the pseudo-resistor wells to the gate
  node. Fixed by tying the wells to the output side.
- **Common-mode phase margin of 25 degrees.** With a 1:12 CMFB tail the tail-gate pole sat near the
  crossover. Fixed with a 1:6 ratio and 4 pF of MIM from each output to VSS.
- **Input noise 4.3 uVrms.** With 5 pF input capacitors the input devices' gate capacitance set a
  noise gain near 2. Fixed with Cin of 10 pF, Cf of 100 fF and wide, short PMOS inputs.
- **PMOS input near triode at ff_hot** after the widening. Fixed by resizing the bias diode.
- **Output common mode 57 mV above its reference at sf, 1.7 V and 50 C.** The CMFB steered only
  1.5 of the OTA's 8 uA, and at sf the 26-finger NMOS tail carried 6 % less than 26 times its
  single-finger reference (6 % more at fs), which the models give a many-finger device against the
  same count of single units. The CMFB pair then sat 73 % to one side, and the output common mode
  read 0.907 V against 0.85 V (0.88 to 0.95 V over ten mismatch samples). Two things followed. The
  transconductor's input pair reached the edge of triode at the ends of the core sweep (Vds at its
  Vdsat), so linearity read 1.25 % and up to 2.0 % with mismatch. The feedback
  pseudo-resistors, biased from the reference, ran faster, so the high-pass corner read 1.88 Hz and
  up to 4.09 Hz with mismatch (gain bench at sf, 1.7 V, 50 C on 564cc8d). Fixed by a CMFB that
  steers 3 uA from a 1 uA pair, with every ratioed device built from its reference's unit, and by
  a reference at 5/11 of the supply from eleven poly units. Mid-supply left the transconductor's
  pair 0.04 V from triode at sf at 1.7 V even with the common mode exact. On e3b1a0f the same
  point reads 0.777 V against 0.773 V, linearity 0.36 to 0.41 % and a high-pass corner of 1.29 to
  1.43 Hz over ten samples, and the common mode stays within 8 mV of the reference at every
  corner and at sf and fs at 1.7 and 1.9 V.
- **The LNA's .ac gain is only good to 2 %.** Its 1 kHz gain from ``.ac`` moved with the matrix
  solver (KLU, or the sparse solver with or without a pivot tolerance of 1e-30) by up to 2.2 % in
  one mismatch sample, and by 1 to 2 % from sample to sample where the operating points of the
  teraohm nodes agreed to microvolts. A transient tone of 10 uV at 1 kHz on four of twenty samples gave
  95.78 to 95.89, where KLU's ``.ac`` gave 93.99 to 96.58 over the twenty (schematic core at tt). The matrix at
  1 kHz holds the teraohm nodes with conductances of 1e-12 S and less beside millisiemens, while
  a transient adds C/dt to each. The gain that scales the core sweep, the test-mode bench's gains
  and the model's condition gains are now fitted to a tone (three periods, the last two fitted
  with a quadratic baseline). This also explains the two observations under Test mode. ``.ac``
  still gives the band's corners and the curve's shape, and ``.noise`` the noise rows, each with
  an error of this order.

Transconductor, ring and buffer
-------------------------------

- **Transconductor drew 3.7 uA.** Mirrors of W = 1 um against W = 8 um carried far more than their
  ratio. Fixed by building every mirror from identical 2 um fingers.
- **Ring did not start.** With equal PMOS and NMOS starve currents the balanced point has almost no
  loop gain, and all three nodes settled at 0.85 V. Fixed with NMOS starve devices at twice the
  PMOS current.
- **No headroom at 1.7 V.** A regular pfet needs 1.0 to 1.1 V of gate-source voltage at 0.25 to
  1 uA. Fixed with LVT PMOS for the diodes and mirrors.
- **Carrier at 366 kHz and TX at 5.9 uA** with 1 uA of rest current and 0.71 pF per node. Fixed
  with a rest current of 0.65 uA and 0.68 pF.
- **Core slope 181 Hz/mV** with 1:4 output mirrors. Fixed with 1:3 mirrors and the degeneration
  trimmed.
- **Conversion gain 24.1 Hz/uV at tt.** The slope had been centred on an assumed LNA gain of 80,
  and the simulated LNA gives 96.4 at 1 kHz. Fixed by lengthening the degeneration units from
  54.5 um to 66 um.

Mux, bias and power-on reset
----------------------------

- **Electrodes held at 0.47 V instead of VSS.** The PMOS halves of the transmission gates put a
  well junction to VDD on the electrode nodes, and their leakage lifted the pseudo-resistor hold.
  Fixed with NMOS-only switches, which carry the whole conduction near VSS anyway.
- **ngspice stalled at the first time point at ss.** An nfet of W = 0.42 um and L = 20 um (the TEST
  pull-down) sits on a model bin edge. Fixed with L = 16 um.
- **Supply level detector never tripped at 1.8 V.** Two stacked PMOS diodes drop about 0.87 V each
  at 25 nA. Fixed with one diode, which trips at 1.31 to 1.45 V over the corners.

Sequencer in d_cosim
--------------------

- **SEL read ELECTRODE in test mode with the clock stopped.** Verilator starts every flop at zero
  and sees no reset edge, so the SHORT reset value of the select register was never loaded. Fixed
  by decoding SEL from the state flops, whose all-zero value is the SHORT settle. That decode could
  pass through ELECTRODE or STEP_NEG after the flow recoded the states, so the select flops came
  back holding SEL ^ SHORT, whose all-zero value is SHORT too.
- **Self-test counts were garbage (31, 25615, ...).** With analog time steps of up to 100 ns, one
  step spanned several clock edges. A reduced deck with the real ring reproduced it in one minute.
  Fixed by a maximum step of 10 ns in the selftest deck, under half a clock period. Part of the
  cause was the tester's ``d_osc``, which works out its next edge only at an analog time point and
  so toggles at most once a step (964 and 33 919 counts at a 50 ns step). The clock is now a NOR
  gate that feeds back on itself through a 15.625 ns delay, held low by a ``d_source`` through the
  operating point. With that clock a 50 ns step still gave wrong counts in the first two halves
  (1929 and 35 071) once the drawn core had changed slightly, where it had given the right ones
  before. The deck therefore keeps the step under half a clock period, at 15 ns, so that no step
  holds two clock edges, and the self-test runs in 586 s against 852 s alone at tt.
- **vlnggen named the library after its first .v argument** and wrote a hidden ``.so`` from ``.sv``
  sources. Fixed by linking the wrapper as ``hakea_seq_cosim.v`` and passing ``-sv``.
- **eprvcd writes initial values before any time stamp,** which the decoder rejected. The decoder
  now takes them as time 0.
- **ngspice exits 0 when d_cosim cannot load its library.** The decoder fails instead, because no
  DONE rise is found, so the benches never pass on a missing library.

Benches
-------

- **CI ran every simulation one at a time.** The Makefile passed ``-j $(nproc)`` to signoff, and
  GNU nproc obeys the ``OMP_NUM_THREADS=1`` that the Makefile exports, so it printed 1. Fixed by
  leaving the core count to signoff, which takes every core by default.
- **Start-up read as never settled.** The reference carrier was the mean over a run from the
  operating point, which included the ring's first fast periods (536 kHz). Fixed by taking the
  median of the second half of the reference run.
- **Fixed voltages on the bias outputs forward-biased the drains at t = 0** in a ramp bench with
  ``uic``. Fixed by ramping them with VDD.
- **Operating points fell back silently.** No deck bench checked for ngspice's fallback to a
  transient operating point, which on the chain fixture with both electrodes driven left the LNA
  with a 50 Hz gain near 0.005. Every deck bench now runs ``meas.oplog`` on its log, and the command
  benches fail on the same note. Seeding the LNA's teraohm nodes from an operating point with SETTLE
  asserted took the old LNA to a solution in all ninety samples of ``make op-check`` (83 by plain
  Newton), but the resized LNA still falls back in ten of thirty samples at tt, one at ss_cold and
  one at ff_hot (``make op-check`` on e118b50). Seeding every node from the whole deck's
  operating point and solving with the sparse solver instead of KLU takes most of those to a
  solution, and the LNA band bench still fell back in three of thirty at tt. In the supply bench
  that second start stalled in its seed run for over ten minutes in six samples (CI run of
  e118b50), so the supply bench has none. It is not mended.
  Which solver the sign-off runs, and whether the seeded run agrees with a long transient from
  the settled state, are the next things to try.
- **The carrier bench's count ran past its record below 215 kHz.** Shortened to 120 us, it timed
  20 periods from the fifth rise, and at ff with res and cap high (205 kHz) the last rise lay
  outside it. It now times 12 periods in 140 us, which fit down to the 150 kHz limit.

Noise repair and corners
========================

Carrier edges and the gain bench
--------------------------------

- **A runt pulse counted as a carrier period.** At ff_hot with the LNA gain at 97.1 the +1 mV point
  of the core sweep read 295.6 kHz against 274.7 kHz at +0.75 mV, one edge too many in 20
  periods. The record showed the second stage of the first-cut restorer, whose pull-up was limited
  to 0.125 uA, rising slowly through the third stage's threshold. The third stage then switched
  fast, its gate-drain capacitance pulled the weakly driven node back by 0.2 V, and the third
  stage switched back, giving a 24 to 40 ns runt at the carrier. The ring nodes were clean. Fixed
  with a Schmitt trigger as the first stage, limited at both ends, so the slow edge meets
  hysteresis of about 1 V and the following stages see a 30 ns edge. The same case gives 56
  clean edges with it.
- **The Schmitt restorer stuck at one rail in two of ten mismatch samples.** At tt, samples 3
  and 10 of the gain bench read 0.20 and 0.31 for the shortest carrier period over the median.
  We first took it for chatter from the kick above, now onto the Schmitt output. The output was
  in fact flat for the whole record while N3 ran normally, and the period measure counted the
  microvolt noise on it as 4 to 25 extra edges a period. The Schmitt's feedback NMOS and input
  NMOS shared one node and the same 0.125 uA sink, both in weak inversion, so the feedback device
  followed R1 and the rising threshold sat within about 0.1 V of the ring's top (1.59 V against
  1.69 V in sample 3), and above it in sample 10. Fixed with a limited inverter (0.25 uA at each
  end) and a keeper from R2 limited to half of that. On the drawn cell R1 now crosses mid-supply
  at N3 of 0.86 to 1.32 V rising and 0.27 to 0.37 V falling over the three corners with
  mismatch, and the ten samples at tt read 0.977 to 0.984. The gain bench's sweep now also
  rejects a carrier record that swings less than 0.85 V, so a stuck output fails instead of
  reading as edges.
- **An LVT input put the restorer's threshold back near the rail.** With ``pfet_01v8_lvt`` as the
  new PMOS input, R1 fell at N3 of 1.61 to 1.71 V against a top of 1.81 V at ff_hot. A regular
  threshold device of the same size keeps the flip at least 0.45 V below the top there.
- **The supply bench lost its last period.** Shortening its transients to 100 us left too little
  record for 25 ring edges in some mismatch samples, and the failed measure kept its previous
  value, so the supply slope read up to 1.8e6 mV/V. Fixed by timing 15 periods in 110 us, and a
  period that is not measured now voids the figure.
- **Linearity was mostly the bench's own resolution.** The first cut's 0.55 % at tt came from
  edge times interpolated on the fast carrier, which scatter by tens of nanoseconds. Halving the
  time step moved the figure from 0.37 to 0.23 to 0.11 %, while the last ring node, whose edges
  are slow, gave 0.05 % at every step. Fixed by fitting the frequency over every edge of the ring
  node, and the gain, supply, start-up and noise benches all time the carrier there. The carrier
  itself is still recorded for its shortest period.
  At tt on the extracted core, halving the time step to 25 ns moves the linearity from 0.451 to
  0.453 % of span.
- **The sweep's cost.** A tighter reltol of 1e-4 on the carrier also resolved the linearity, but
  doubled the run, and switching the first chain's bias off to stop its ring left the operating
  point unsolved once the core's bias line had its filter. The gain and supply fixtures now end
  the first chain at the transconductor, whose control current runs into a fixed voltage, so only
  the driven core has a running ring.
- **Start-up read as unsettled at 1036 us** with reltol 3e-3 on the carrier, because the carrier's
  period-by-period figure scattered by 1 to 2 %. Timing it on the ring node fixed the figure, but
  the looser reltol did not shorten the 10 ms ramp (20 minutes at tt either way), so the default
  came back.

Transconductor and ring
-----------------------

- **Tails in triode at tt.** A 0.3 V drop on the tails' degeneration left them at 0.09 V across
  the device, because the pair's sources sit near 0.34 V at ss_cold. Fixed with the whole NMOS
  line at 0.17 V and an LVT input pair.
- **PMOS starve devices in triode at ss_cold.** A 0.37 V drop on the ring's PMOS references put
  ICTL at 0.60 V. Fixed with a 0.18 V drop.
- **Bias filter corner of 22 Hz at ff_hot.** The filter device at L = 8 um gave 1.9 GOhm there.
  Fixed with L = 16 um, at least 4 GOhm.
- **A false operating point in a hand-run deck.** Without the configuration's ``.spiceinit``
  (``ngbehavior=hsa``) ngspice found the LNA common mode at 0.61 V, which looked like large
  common-mode noise reaching ICTL. The sign-off runs show none.
- **The whole-chain estimate named ring devices by their schematic names,** so on the extracted
  ring, whose devices are renumbered, its reference and starve groups would have been empty.
  Fixed by finding each group by its nets in the simulated netlist, with a test that the
  schematic and the renumbered ring give the same figures.
- **The drawn ring ran 7.6 % slow** (233 kHz on the schematic, 216 kHz extracted, at 0.8 uA),
  from about 0.9 pF of wiring. Fixed by shrinking the node capacitors from 20 to 19 um square,
  which gives 243 kHz at rest on the extracted core at tt.

LNA bias and input hold
-----------------------

- **One supply sample at ss_cold lost the LNA's gain.** In mismatch sample 9 ngspice failed
  direct Newton, gmin stepping and source stepping on the whole supply deck and fell back to its
  10 us transient operating point, which is no DC solution. Currents at the replica stacks, the
  25-unit replica diode and the hold were off by nanoamperes, the LNA's teraohm nodes were left
  10 us into power-up, and the 50 Hz gain read 0.014 (52 149 mV/V). The same sample converges to
  the normal state without the second core, from any nodeset, with KLU, and at the end of an 8 s
  power-up transient, so the circuit has no second stable state. Fixed in the supply and gain
  benches by keeping the driven core's reference off for the operating point and AC runs, which
  keeps its free-running ring out of the DC problem. The gain bench had the same fallback in tt
  sample 9 (LNA gain 0.08 with KLU, 47 without). The 30 supply samples then give 4.9 to 7.4
  mV/V. Nearly every sample still needs true gmin stepping to converge.
- **The PMOS input gates settle slowly after power-up at ss_cold.** The 300 us settle pulse ends
  before they reach VBP (sample 1: 0.509 and 0.533 V against 0.557 V), and they recover with a
  time constant near 1000 s. The outputs still settle within the start-up rows' tolerance, so no
  row sees it, and it stays here as an open observation from the power-up transients of that
  investigation.
- **An LVT replica made the high-pass spread worse,** 0.04 to 6 Hz. At ff_hot the narrow LVT
  threshold is 0.26 V, the replica diodes sat at 5 mV across them and the loop stopped working.
  Fixed by going back to standard-threshold devices.
- **A replica follower at L = 2 um** raised the replica node to 1.63 V, so the current source
  above it had 74 mV across it and ran in triode at ss_cold, and the corner moved 1.7 times
  between 1.7 and 1.9 V. Fixed by keeping L = 0.5 um.
- **Mirrors of unlike widths** (W = 0.42 against W = 4 um) gave 2 to 5 times the intended current.
  Fixed with series and parallel stacks of identical devices.
- **The CMFB replica loaded the divider** with 2.4 to 4.7 nA. Fixed by taking VGPR from the
  buffered replica node.

Power-on reset
--------------

- **The slope detector held nothing.** PMOS copies whose width differs from the diode's do not
  follow W/L (W = 0.5, L = 3 um gave 26.7 nA where 6 nA was expected), so the threshold sat near
  7 nA, far above the 1.7 nA of a 10 ms ramp. Fixed with identical W = 1, L = 16 um units, 0.95
  to 1.11 nA at every corner and crossing. A W = 2 um device of the same length carries the same
  current as a W = 1 um one, a model-bin effect, so it is avoided.
- **Release after a fast ramp came too late,** 440 us at tt with three standing units against
  four and a 2 pF timing capacitor, which would have pushed the self-test past its record. Fixed
  with five units against six and 1.2 pF.
- **The delay started during a 10 ms ramp at sf.** At sf, 1.7 V 50 C and 1.9 V 20 C the carrier
  was still 3 to 5 % low 1.1 ms after the ramp (``make crossings`` on 96ec7e2). The slope
  detector's output only fell to 0.45 V there, where XMst already outpulled XMpu, so the delay
  started at 1.47 V and SETTLEB rose at 7.76 ms, before the ramp's end. The transconductor's bias
  filter then held NBF 8.5 mV under NB, which rose 11 mV more with the supply, and NBF follows only
  through 4 GOhm. Fixed by a buffer between the detector's output and XMst. Both points then
  settle by the end of the ramp (0 us, ``signoff sim`` of 67da0c5 at both).
- **A supply ramp slower than the slope detector's threshold leaves the LNA off its bias.** The
  detector holds the reset only while VDD rises faster than about 90 V/s, a ramp of about 20 ms to
  1.8 V. On a slower ramp the level detector alone releases SETTLE while the supply still rises,
  and the rest of the ramp moves VBP and the LNA outputs while the input gates stay where they were
  settled, so the gain stays low until RSTN settles the chain again, which nothing does in the
  implant. No project bench runs a ramp slower than 10 ms, and none was run for this note. Fixed in
  the documents: the datasheet's operating conditions ask for a ramp from 0 V of at most 10 ms,
  the slowest that the start-up benches run.

Layout
------

- **Magic exits 0 when a script error stops it,** so an old GDS survived and was checked. The
  make rule deletes the GDS first and fails on ``Error`` in the log.
- **The layout came out twice its size.** Without ``snap internal`` Magic takes box coordinates in
  lambda. The scripts set it first.
- **Via and metal rules.** A 0.26 um via1 failed via.5a and m2.5, so vias are 0.32 um. The
  generator leaves 0.05 um of metal1 between overlapping finger rings (m1.2), so each row gets a
  painted rail. Its lower gate contact on short devices is under the minimum metal1 area (m1.6)
  and is widened. Nwell patches short of the device wells left notches (nwell.2a).
- **The MIM generator shrank the filter capacitor.** It clamps w and l to 30 um with only a line
  on stderr, so the 40 um capacitor of ``hakea_gm`` was drawn 30 um square. Fixed by passing
  ``wmax 40 lmax 40``.
- **Vias under the MIM and too close to a gate riser** (capm.8, via2.4, m2.2) were moved.
- **The SETTLEB track broke the antenna rule.** It ran on metal3 from the port at the left edge to
  the gate of ``XMSW`` near x = 271 um, an effective ratio of 915 against 400 on a gate that holds
  the 4 GOhm bias-filter node. Fixed by a metal4 bridge 5 um before the gate.
- **Magic's antennacheck reported nothing.** Without ``antennacheck debug`` it says that it ran and
  prints no violation even where there is one. The check in ``make layout`` runs in debug mode, and
  also fails when its own start and end lines or the cell are missing.

Run time
--------

- **CI ran 43 minutes with the drawn core.** The sequencer's ``d_cosim`` device makes ngspice cut
  ``trtol`` from 7 to 1 for the whole circuit, and the extracted ring's finger devices add to every
  time point. The chain took 756 s at tt, the self-test over 20 minutes and the 10 ms ramp up to
  36 minutes on a loaded machine. Fixed by ``set xtrtol=7`` and the KLU solver for every bench:
  the chain at 253 s, the ramp at 656 s and the self-test at 841 s on a loaded machine, with the
  self-test's gain at 21.53 against 21.55 Hz/uV and the start-up rows unchanged.
- **The chain then stepped over the carrier edges.** At the looser ``trtol`` the simulator took
  100 ns steps across the tissue node's 10 ns edges, with trapezoidal ringing, and the demodulated
  periods scattered (``period_ratio_min`` 0.943, gain 20.70 Hz/uV). Fixed by a 20 ns step in the
  chain bench, which gives 20.945 Hz/uV against 20.953 at 10 ns and takes 495 s.
- **CI took 2899 s with the model and the test-mode bench in.** On fee0a6d every row passed,
  but the run was over the 30 minutes that CI aims at, and on 7eb8429 it took 252 CPU-minutes,
  more than a machine with two cores runs in 120 minutes. Most of it was transients longer than
  their figures need and core sweeps that carried the whole chain beside the swept core: a
  transient of the driven core alone costs about a third, because the chain's devices are solved
  at every time point even where nothing in them moves. Fixed by two decks for each such bench
  (the chain's operating point and ``.ac``, then the core alone at the chain's common mode and
  gain), shorter records, the self-test clock below and every start-up row on one bench. CI now
  takes 893 s and 69 CPU-minutes (``runs/ci_budget.txt``).
- **An analog CLK pad tripled the self-test.** With the tester clock driven through a dac_bridge
  onto an analog CLK node with a transistor pull-down, 0.4 ms of the self-test ran over 7 minutes
  against 123 s with the digital clock, before it was stopped. CLK therefore stays an event-driven
  node, and its pad pull-down is an XSPICE ``d_pulldown`` at the pad in ``hakea_top``, which a
  driven clock overrides. The normal-mode benches leave CLK, RSTN, TEST and VTEST open, as in the
  implant, and the carrier at rest stays at 242.99 kHz at tt.

Test mode
---------

- **SEL ramps collapsed in the testmode deck.** ngspice's ``$&`` prints six significant digits,
  so the 1 ns select ramps at millisecond times became a non-increasing PWL. The select times are
  passed as strings in the generated deck.
- **At ss_cold the LNA's .ac gain was 1.8 % below its transient gain.** From the same operating
  point and an ideal source, .ac gave 93.91 at 1 kHz and a 1 kHz tone in a transient 95.59, and the
  test-mode error read 2.0 % at ss_cold against 0.05 % elsewhere. It was put down to the operating
  point, but the .ac solve itself scatters by that much (LNA, the .ac gain above). The benches now
  take the 1 kHz gain from a tone.
- **The LNA's .ac gain moved with the rest of the deck** (96.44 at tt on the LNA fixture alone,
  96.29 beside a driven core, and a test-mode error of 1.33 % at ff_hot). Same cause and fix.
- **Test-mode error up to 2.53 % with mismatch.** The LNA's .ac gain at 1 kHz fell 0.5 to 2.6 %
  below its step gain in four samples at tt, which read as a sloped band. With the tone the ratio
  is 0.9774 to 0.9784 over ten samples, and the error 0.03 to 0.76 %, the rest coming from the
  step divider's own spread (0.990 to 1.003 mV). K is 0.9781 from the tone at tt.

Model
-----

- **The receiver made its own noise.** Crossing times interpolated on straight lines between the
  4 MHz samples of the carrier added about 4 uVrms at the input. The crossings are now placed on
  the analytic phase of the band-passed carrier, behind a steep band-pass that removes the
  720 kHz harmonic, and the receiver's own noise is about 0.01 uV.
- **Spikes set their own threshold.** With 200 units of about 1 ms in a quarter second the spikes
  fill most of the record, the median absolute value read 54 uV even without chain noise, and F1
  fell to 0.39 (0.87 at 100). The record holds 50 units, 200 a second over four units.
- **The LNA's gain scattered with the operating point.** At tt, runs at 1.75 to 1.85 V gave 96.40,
  95.81, 96.29, 95.03 and 95.70, and an operating point solved after earlier runs in the same deck
  was 1.3 % off. Each condition of the model's block decks now starts from a reset circuit. The
  scatter was the .ac solve's (LNA, the .ac gain), and each condition's gain now comes from a
  tone.
