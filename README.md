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
loads, no layout yet). The table is from `signoff run signoff/hakea.toml` in CI (`.ci/run` on a
clean clone of commit a40bf42, which ended in SIGNOFF OPEN). The rows are those of the
specification, followed by the project's own rows. Everything not met or not built is listed in
`signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| input_noise | at most 5 uVrms | 3.288 | 3.133 | 3.459 | met |
| carrier_rest | 150 to 450 kHz | 241.9 | 231.0 | 257.2 | met on the schematic, layout not drawn |
| conversion_gain | 10 to 40 Hz/uV | 20.41 | 18.10 | 23.47 | met |
| linearity | at most 2 % | 0.546 | 0.301 | 0.300 | met |
| highpass_corner | at most 2 Hz | 0.104 | 0.024 | 0.393 | met |
| testmode_gain | at most 4 % | | | | not built (pending) |
| supply_sensitivity, 10 samples | at most 30 mV/V | 3.44 to 5.97 | 4.24 to 7.06 | 3.17 to 7.57 | met |
| normal_power | at most 45 uW | 33.82 | | | met |
| chain_function | 10 to 40 Hz/uV | 20.41 | 18.04 | 23.65 | met |
| selftest_function | 10 to 40 Hz/uV | 20.93 | 18.41 * | 24.19 * | met at tt |
| lna_stability | at least 45 deg | 90.7 | 90.8 | 92.4 | met |
| cmfb_stability | at least 45 deg | 64.6 | 53.2 | 69.9 | met |
| startup | at most 1000 us | 7.7 | 3.3 | 6.6 | met |
| model_agreement | at most 5 % | | | | not built (pending) |
| sequencer_bench, _reset, _setup, _hold, _routing | | | | | not built (pending) |
| input_noise_stretch | at most 3.5 uVrms | 3.288 | 3.133 | 3.459 | met (stretch) |
| spike_f1 | at least 0.9 | | | | not built (stretch) |
| startup_slow_ramp (own) | at most 1000 us | 1500 | 0 | 1500 | missed at tt and ff_hot (pending) |
| startup_late_ibias (own) | at most 1000 us | 78.3 | 88.2 | 70.8 | met |
| startup_with_mismatch (own), 3 samples | at most 1000 us | 7.6 to 8.7 | | | met |
| selftest_step_symmetry (own) | at most 5 % | 0.027 | | | met |

\* from `make selftest-corners` (`runs/selftest_corners.txt`), outside CI.

A start-up figure of 1500 us means that the outputs had not settled by the end of the record. Other
runs outside CI: the gain bench at ff, 1.7 V and 50 C gives a high-pass corner of 0.42 Hz
(`runs/gain_ff_1v7_50c.txt`), and the 22 ms transient with 50 Hz ripple gives 4.43 mV/V at tt
without mismatch, inside the 3.44 to 5.97 mV/V that the supply bench composes over its ten samples
(`runs/supply_transient.txt`).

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
