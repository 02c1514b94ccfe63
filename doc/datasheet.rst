hakea-probe datasheet
=====================

hakea-probe is a single-channel neural front end in SKY130 for the tip of an intravascular
microcatheter. The signal between two electrodes is amplified by a capacitive-feedback LNA, turned
into a current by a transconductor degenerated with ``res_high_po``, and that current starves a
3-stage ring oscillator near 240 kHz. An inverter buffer drives the carrier through a 5 pF MIM
capacitor into tissue, where a body-coupled receiver reads the signal as frequency. The macro
draws about 37 uW at 1.8 V.

Because the degeneration resistor, not a transistor in weak inversion, sets the current into the
ring, the carrier is linear in the signal. Every mirror on the path of the rest current is
degenerated as well, because that current is about 10 000 times the signal current of 1 uV.
The LNA holds its outputs at 5/11 of the supply (0.82 V at 1.8 V) rather than at mid-supply, so
the transconductor's input pair keeps about 0.1 V from triode at sf and its tails as much from
their saturation edge at fs, at 1.7 V and 50 C.

A self-test sequencer, clocked by the tester at 32 MHz, puts a 1 mV step of either sign on the
LNA inputs and counts the carrier, so that each part's conversion gain is measured at wafer sort.
The receiver normalises by that gain.

::

 ELP,ELN --> MUX --> LNA --> GM (res_high_po) --> VCO (3 stages) --> TX buffer --> 5 pF --> TX
 VTEST --> 1000:1 divider --^                                   |
                    SEL[1:0] <-- SEQUENCER <-- carrier <--------+   (CLK, RSTN, TEST in; SDO, DONE out)
 IBIAS --> mirror bank and power-on reset --> every block

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V. VSS is also the tissue return and the input reference.
   * - ELP, ELN
     - in
     - Electrodes, held at VSS inside the macro by series NMOS biased from a current.
   * - TX
     - out
     - Tissue side of the 5 pF coupling capacitor.
   * - IBIAS
     - in
     - 1 uA reference current sunk into the macro.
   * - VTEST
     - in
     - Forced to 1.000 V by the tester in test mode. Open in the implant.
   * - CLK
     - in
     - 32 MHz tester clock, weak pull-down. Open in the implant.
   * - RSTN
     - in
     - Reset of the sequencer and settle of the LNA, active low, weak pull-up. Open in the implant.
   * - TEST
     - in
     - Test-mode request, weak pull-down. Open in the implant.
   * - SDO, DONE
     - out
     - Serial counts and end of sequence, low while TEST is low.

In the implant only VDD, VSS, ELP, ELN, TX and IBIAS are bonded. The pulls on the open pads hold
normal mode, and the power-on reset alone settles the chain, provided the supply rises from 0 V
within 10 ms (Operating conditions).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.7 to 1.9 V
     -
   * - Supply ramp
     - from 0 V to the final supply in at most 10 ms
     - a slower ramp fails, see below
   * - Temperature
     - 20 to 50 C
     -
   * - IBIAS
     - 1 uA, sunk
     - see below for its noise
   * - Electrode
     - 20 kOhm in series with 1 nF, each side
     - the gain depends on the capacitance, see below
   * - Tissue load
     - 1 nF in series with 2 kOhm from TX to VSS, 10 MOhm across the 1 nF
     -
   * - Test mode
     - VTEST 1.000 V, CLK 32 MHz, TEST high
     - wafer sort only

The 10 ms is the slowest ramp that the start-up benches run. The power-on reset waits for the
supply to stop rising only while VDD rises faster than the threshold of its slope detector (about
90 V/s, a ramp of about 20 ms to 1.8 V). On a slower ramp the reset can release SETTLE while the
supply still rises. The rest of the ramp then moves the LNA's bias and outputs while its input
gates, held by the pseudo-resistors, stay where they were settled, so the LNA is left off its bias
with its gain low. In the implant RSTN is open, so nothing settles the chain again.

IBIAS sets every current in the macro, and the conversion gain follows it. Its noise reaches the
input mostly through the transconductor's bias line, which is low-passed on chip. The chain noise
bench gives 0.020 uVrms at the input for the shot noise of 1 uA (0.57 pA/sqrt(Hz)) at tt in the
CI run below, so a reference with up to 20 pA/sqrt(Hz) of white noise between 300 Hz and 6 kHz
adds under 1 uVrms.

Results
-------

Every figure below comes from the CI run (``.ci/run``) on a clean clone of commit 5dd33a8 with an
empty HOME, which ended in SIGNOFF OPEN for the chain and SIGNOFF PASS for both drawn cells; the
commits after it change only the documents, the table's generator and its tests. Eight rows
fail: in some of their mismatch samples the operating point fell back to a transient one and the
bench gave no figure. Each of them is on the open items list, and the table gives the range of the
samples that did give a figure and counts those that did not. The status column is signoff's
verdict, and the view column says what each bench simulates. A blank corner is not run in CI:
the self-test at ss_cold and ff_hot is recorded by ``make selftest-corners`` (21.09, 18.72 and
22.95 Hz/uV at tt, ss_cold and ff_hot on df27d54), and the slow ramp by ``make startup-corners``
(0 us at both on df27d54); neither has been rerun on the present design. A row with settings of its own
names them beside its figure (a 10 ms ramp, IBIAS 1 ms late). The noise rows are ``.noise``
estimates. The sequencer's slacks and violation counts are the worse of the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) corners, routed on sky130hd at 32 MHz with a 5 % derate and
a fanout limit of 10.

.. include:: results.rst

Main curves
-----------

The curves below come from ``make datasheet-plots`` on the benches of 67d57c3, which runs the model
bench at tt, ss_cold and ff_hot and the noise bench at tt, and draws them with ``doc/plots.py``. In
order, they are the carrier against the input at the LNA (the core sweep, referred to the input by the LNA's gain at
1 kHz, with the model's fitted curve), the LNA's gain behind the electrode against frequency, the
input-referred noise density of the chain up to the ring's control node (the ring's references
add 0.55 uVrms more in the chain noise row), and the LNA's gain at 1 kHz against the electrode's
capacitance.

.. image:: carrier_curve.png
   :alt: carrier frequency against the LNA input, at three corners

.. image:: lna_gain.png
   :alt: LNA gain against frequency behind the electrode, at three corners

.. image:: input_noise.png
   :alt: input-referred noise density of the chain up to the ring's control node, at three corners

.. image:: electrode_gain.png
   :alt: LNA gain at 1 kHz against electrode capacitance, at tt

The drawn core is shown in ``hakea_gm_layout.png`` and ``hakea_vco_layout.png``.

.. image:: hakea_gm_layout.png
   :alt: layout of hakea_gm

.. image:: hakea_vco_layout.png
   :alt: layout of hakea_vco

Gain and electrode capacitance
------------------------------

The two 10 pF input capacitors of each LNA input form a divider with the electrode's own
capacitance, so the gain depends on the electrode. The test-mode bench at tt gives the LNA gain at
1 kHz as 97.73 from an ideal source and 95.79 behind 1 nF, each fitted to a transient tone
(``signoff sim`` of 2743ef9). The curve of gain against electrode capacitance comes from ``.ac``,
whose level can be 2 % off for this circuit, so it gives the shape only. The conversion gain
scales in the same ratio. Every gain figure in this datasheet assumes the 1 nF electrode of the
specification, and so does the factor K of the tester formula.

Receiver model
--------------

The model (``model/``) carries the chain's errors past the core to a receiver, so that its spike
figures cover what a receiver sees.

- The ring adds white frequency noise whose total over 300 Hz to 6 kHz is the chain noise
  estimate of the ring's references and starve devices (11.8 Hz rms at tt, 0.55 uVrms at the
  input).
- The body channel starts from the carrier's fundamental at the tissue load (5.58 mV at tt)
  and applies a flat loss of 30 dB. A flat loss is what the study that rebuilt the paper's chain
  as a model assumes (a study of Meimandi et al., "A 0.0025 mm2 CMOS neural front-end with
  VCO-based frequency encoding for body-coupled communication", IEEE Sensors Letters, 2026). The
  30 dB is our assumption, not a measured figure for this implant.
- White noise of 20 nV/sqrt(Hz), the study's assumption, is added at the receiver's input, ahead
  of a 100 to 600 kHz band-pass.
- Two receivers read the carrier. The zero-crossing receiver takes 1/period at each rising
  crossing, and the reciprocal counter counts a 32 MHz clock over each carrier period.
- Together the ring and receiver noise add 3.55 uVrms at the input at tt (3.60 with the
  reciprocal counter). Beyond about 36 dB
  of loss the carrier nears the FM threshold of the 500 kHz band and F1 falls fast (0.36 at
  40 dB at tt). The figures here come from the model bench at tt on a13ce4c.

The record's four units fire as their own Poisson trains (60, 50, 50 and 40 spikes a second,
refractory periods of 2 to 3 ms), so spikes of different units can overlap, and each unit's recall
is printed. F1 is detected at 4.5 sigma of the median absolute value in 300 Hz to 6 kHz and
matched within 0.6 ms.

.. image:: spike_f1.png
   :alt: spike F1 against the chain's input noise, zero-crossing and reciprocal receivers, at tt

The curve gives F1 at tt against the chain's input noise from 300 Hz to 6 kHz, with the ring noise,
the channel loss and the receiver noise held, each point the mean over three seeds. F1 is 0.97 up
to the specification's 5 uVrms, then 0.93 at 8, 0.87 at 10 and 0.82 at 12 uVrms, and the two
receivers agree within 0.01. The curve was drawn from a model bench run at tt before the LNA's
gain was fitted to a tone.

Normal operation
----------------

On a supply ramp of at most 10 ms (Operating conditions), the power-on reset holds the LNA's
settle switches closed and the sequencer in reset until the supply has stopped rising and a short
delay from a share of IBIAS has passed. The release comes
150 to 190 us after the end of a 10 ms ramp and 290 to 335 us after a 20 us ramp (start-up
benches at the three corners). The chain is then within 20 mV and 2 % of its operating point, at
most 18.8 us after the end of a 20 us ramp (``startup``).

RSTN low does the same as the power-on reset: it closes the settle switches, which tie each LNA
input gate to its output or bias line, and resets the sequencer. A tester can use it to settle the
chain at any time. In the implant RSTN is open and its pull-up keeps it high.

After an artefact of 20 mV at the electrodes the LNA outputs return within 10 mV of rest in
1.8 s at tt, 2.9 s at ss_cold and 1.4 s at ff_hot (``artefact_recovery`` in the CI run of
5dd33a8). The electrodes' hold
and the LNA's high-pass corner, below 2 Hz at every corner, set that time.

Tester procedure
----------------

The tester measures the conversion gain from four counts that the sequencer shifts out. The
steps are:

#. Connect VDD and VSS, sink 1 uA from IBIAS, force VTEST to 1.000 V, and run CLK at 32 MHz.
#. Raise TEST. Leave RSTN high, or pulse it low for at least one clock to restart the sequence.
#. Wait for the power-on reset after power-up (at most 1 ms). The sequencer then holds the mux in
   SHORT for 4 000 clocks, and alternates STEP_POS and STEP_NEG every 16 000 clocks for two step
   periods (1 kHz). In each half-period it skips 4 000 clocks, waits for the next rising carrier
   edge, and counts clocks until the 32nd rising edge after it.
#. Read SDO. The four 16-bit counts N1 to N4 (STEP_POS, STEP_NEG, STEP_POS, STEP_NEG) come MSB
   first, one bit each clock, launched on the rising edge of CLK. Sample SDO on the falling edge.
   The 64 bits fill the 64 clocks before DONE rises, which is about 68 070 clocks (2.13 ms) after
   the reset is released.
#. Compute each carrier frequency as f = 32 x 32 MHz / N and the gain as

   G = K (f1 - f2 + f3 - f4) / 2 / (2 x 0.999 mV)

   with the factor K below.
#. A count of 0xFFFF means that a half-period ended before the 32nd edge, a dead or slow carrier
   (below about 88 kHz). The part fails.
#. The part passes when G lies between 10 and 40 Hz/uV, the limits of the specification's
   conversion gain.
#. Lower TEST. The mux returns to the electrodes and SDO and DONE go low.

The step of 0.999 mV is VTEST over the 1001:1 divider. The constants of the formula are kept in
one file, which the SDO decoder of the benches reads too:

.. literalinclude:: ../meas/tester.toml
   :language: toml

K removes the known difference between the step and the electrode path. The step reaches the LNA
inputs from the divider's 1 kOhm, while a signal comes through the electrode's 1 nF, which loses
about 2% against the input capacitors, and the counts read the settled step, while the swept
gain is taken at 1 kHz. K is the same number for every part and every corner.
