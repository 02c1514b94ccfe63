# hakea-probe

hakea-probe is a SKY130 hard macro for the tip of an intravascular microcatheter. It amplifies the
neural signal between two electrodes, turns it into the frequency of a carrier near 240 kHz, and
drives that carrier through a 5 pF MIM capacitor into tissue for body-coupled readout, under 45 uW
at 1.7 to 1.9 V and 20 to 50 C. A self-test sequencer measures each part's conversion gain at wafer
sort, because the receiver normalises by it.

```
 ELP,ELN ──► MUX ──► LNA (40 dB, 0.1 Hz .. 15 kHz) ──► GM (res_high_po) ──► VCO (3-stage) ──► TX buffer ──► 5 pF ──► TX
 VTEST ──► STEP divider 1000:1 ──┘ ▲      ▲ settle                                    │
                                  SEL[1:0] ◄── SEQUENCER ◄── CARRIER ◄─────────────────┘   (CLK, RSTN, TEST in; SDO, DONE out)
 IBIAS ──► BIAS mirror bank and power-on reset ──► LNA, GM, VCO, TX, SEQUENCER
```

The transconductor is what sets the design apart. The LNA output drives an NMOS pair whose sources
are joined by about 800 kOhm of `res_high_po`, so the current that starves the ring is set by that
resistor rather than by a weak-inversion control branch. The carrier is then linear in the signal
instead of exponential in it and in threshold.

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads, no layout yet), made by `signoff run signoff/hakea.toml` on this commit. The rows are those of
the specification, followed by the project's own rows. Rows not built yet are listed in
`signoff/pending`.

RESULTS_TABLE

## Blocks

| cell | contents |
|---|---|
| `hakea_mux` | four NMOS switch pairs (ELECTRODE, SHORT, STEP_POS, STEP_NEG) with kit-cell select decode, and pseudo-resistor holds on the electrodes |
| `hakea_step` | 1000:1 divider, 100 `res_high_po` units in series over 10 in parallel |
| `hakea_lna` | cascoded current-reuse OTA, 10 pF input and 100 fF feedback capacitors, current-biased pseudo-resistors, settle switches, CMFB sensed through pseudo-resistors and capacitors, 4 pF from each output to VSS |
| `hakea_gm` | degenerated NMOS pair with 1:3 output mirrors and a rest current |
| `hakea_vco` | 3-stage current-starved ring with 0.68 pF MIM nodes and a current-limited restorer |
| `hakea_tx` | tapered inverters into a 5 pF `cap_mim_m3_1` |
| `hakea_bias` | mirror bank from IBIAS, power-on reset, pad pulls |
| `hakea_core`, `hakea_top` | levels that only instantiate the cells above (and the sequencer in `hakea_top`) |
| `rtl/sequencer.sv` | self-test sequencer, run in ngspice through `d_cosim` with Verilator |

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V. VSS is also the tissue return and the input reference |
| ELP, ELN | in | electrodes, held at VSS inside the mux |
| TX | out | tissue side of the 5 pF coupling capacitor |
| IBIAS | in | 1 uA reference current sunk into the macro |
| VTEST | in | tester-forced 1.000 V in test mode |
| CLK | in | 32 MHz tester clock |
| RSTN | in | reset and LNA settle, active low, weak pull-up |
| TEST | in | test-mode request, weak pull-down |
| SDO, DONE | out | serial counts and end of sequence |

## Getting started

The project needs, on the machine: ngspice 45 with XSPICE, Verilator, Icarus Verilog, the SKY130A kit
under `$PDK_ROOT`, Python 3.11 with venv, and `signoff`, the project's sign-off command. Only a last
line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items.

```
make chain     # the whole chain at tt, electrode to tissue, printing its figures
make test      # unit tests, the RTL case, the d_cosim smoke test, and signoff run on every configuration
```

Both build what they need first: the Verilator library for `d_cosim` under `build/cosim/` and a
Python venv under `build/venv/`. CI runs `.ci/run`, which calls `make test` and prints
`signoff/pending` and its wall time.

These targets run what CI does not, and write their results to `runs/`, failures included:

| target | what it runs |
|---|---|
| `make selftest-corners` | the full two-period self-test at every corner |
| `make supply-transient` | a 22 ms whole-chain transient with 10 mV of 50 Hz ripple at tt, beside the supply bench's composed figure |
| `make gain-crossing` | the gain bench at ff, 1.7 V and 50 C, for the high-pass corner |

## Simulation notes

- Every simulation runs with `gmin=1e-18`. ngspice's default of 1 pS across each junction is
  larger than the conductance of the LNA's pseudo-resistors.
- The selftest deck limits the analog step to 10 ns, under half a clock period. With longer steps
  `d_cosim` lost input events and the counts were wrong.
- Benches that start from the operating point hold one ring node low in `.ic`, so the ring starts
  from one side instead of its balanced point.
- The supply figure is composed from `.ac` of the LNA at 50 Hz and the core's static slopes from
  short transients, with ten mismatch samples at each corner.

Design review findings and the failures met while building are kept in `doc/design_review.rst` and
`doc/failures.rst`.
