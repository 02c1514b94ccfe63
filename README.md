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

The core (`hakea_gm`, `hakea_vco`) is drawn, and every chain bench below simulates its
capacitance-only extraction with the other cells as schematics (transistors with junction areas
and estimated wire loads). The noise rows are `.noise` estimates. Unless the last column says
otherwise, a figure comes from `.ci/run` on a clean clone of commit da9785b, which was stopped
after 52 minutes with the slow-ramp start-up and the noise bench still running, so that run
gave no verdict. The later commits change the supply bench's period window, the time limits of
three benches and documents. Everything not met or not built is listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| input_noise | at most 5 uVrms | 3.290 | 3.135 | 3.475 | schematic, `.noise` |
| carrier_rest | 150 to 450 kHz | 243.0 | 238.7 | 252.0 | extracted core |
| conversion_gain | 10 to 40 Hz/uV | 21.05 | 18.69 | 22.83 | extracted core |
| linearity | at most 2 % | 0.451 | 0.135 | 0.519 | extracted core |
| highpass_corner | at most 2 Hz | 1.32 | 1.20 | 1.65 | schematic LNA and hold |
| testmode_gain | at most 4 % | | | | not built (pending) |
| supply_sensitivity, 10 samples | at most 30 mV/V | 5.94 to 6.66 | 6.53 to 7.60, and 52 149 in sample 9 | 4.77 to 5.71 | extracted core, `signoff sim` of the bench as committed, missed at ss_cold (pending) |
| normal_power | at most 45 uW | 35.39 | | | extracted core |
| chain_function | 10 to 40 Hz/uV | 20.85 | 18.67 | 22.82 | extracted core |
| selftest_function | 10 to 40 Hz/uV | 21.55 | | | extracted core and RTL |
| lna_stability | at least 45 deg | 90.7 | 90.7 | 91.9 | schematic |
| cmfb_stability | at least 45 deg | 71.0 | 66.0 | 72.2 | schematic |
| startup | at most 1000 us | 9.4 | 18.2 | 6.7 | extracted core |
| model_agreement | at most 5 % | | | | not built (pending) |
| sequencer_bench, _reset, _setup, _hold, _routing | | | | | not built (pending) |
| input_noise_stretch | at most 3.5 uVrms | 3.290 | 3.135 | 3.475 | met (stretch) |
| spike_f1 | at least 0.9 | | | | not built (stretch) |
| chain_noise (own) | at most 5 uVrms | 3.43 | 3.28 | 3.65 | extracted core, `.noise` estimate, `signoff sim` of the bench as in 99eb0b4 |
| artefact_recovery (own) | at most 10 s | 1.78 | 3.64 | 1.13 | schematic mux and LNA, no ring |
| startup_slow_ramp (own) | at most 1000 us | 0 | 0 * | 0 * | tt: extracted core, `signoff sim` at reltol 3e-3 |
| startup_late_ibias (own) | at most 1000 us | 90.9 | 102.7 | 83.6 | extracted core |
| startup_with_mismatch (own), 3 samples | at most 1000 us | 10.6 to 12.9 | | | extracted core |
| selftest_step_symmetry (own) | at most 5 % | 0.119 | | | extracted core and RTL |
| conversion_gain_mismatch (own), 10 samples | 10 to 40 Hz/uV | 20.23 to 21.86 | | | extracted core |
| carrier_rest_mismatch (own), 10 samples | 150 to 450 kHz | 226.1 to 266.5 | | | extracted core |
| linearity_mismatch (own), 10 samples | at most 2 % | 0.395 to 0.466 | | | extracted core |
| carrier_edges_mismatch (own), 10 samples | at least 0.8 | 0.20 to 0.991 | | | extracted core, missed in samples 3 and 10 (pending) |
| vco_carrier (`hakea_vco`) | 150 to 450 kHz | 238.4 | 243.4 | 238.7 | extracted cell, 0.8 uA control, `signoff run` |
| gm_slope (`hakea_gm`) | 0.50 to 0.80 nA/mV | 0.626 | 0.572 | 0.699 | extracted cell, `signoff run` |

\* from the start-up bench's runs on the schematic core with the default reltol, before the
core was drawn. The ss_cold and ff_hot runs of `make startup-corners` on the drawn core timed
out at 30 minutes on a fully loaded machine, as `runs/startup_slow_corners.txt` records. The
bench now has 60 minutes.

Both drawn cells end in SIGNOFF PASS in their own configurations: zero DRC errors in KLayout's
deck and Magic, an LVS match and the extraction (`hakea_vco` 34 958 um2, `hakea_gm` 43 712 um2).
The planted layout fault (the ring's NMOS reference bar tied to VDD) is caught by LVS. The
layouts are in `doc/hakea_vco_layout.png` and `doc/hakea_gm_layout.png`.

The whole-chain noise was 9.6 uVrms at tt (10.1 at ss_cold, 9.2 at ff_hot) in the first cut.
It now splits at tt into the LNA 3.30, the transconductor 0.72, the ring 0.64 (its references
0.56) and IBIAS 0.02 uVrms. The ring's own jitter, from seeded sources sized by `.noise`, gives
0.65 uVrms at tt on the schematic with the node capacitors at 20 um (`runs/ring_jitter.txt`,
made before they shrank to 19 um).

Every row holds at the four crossings (`runs/crossings.txt`): conversion gain 14.2 to 30.9 Hz/uV,
carrier 205 to 294 kHz, linearity at most 0.57 %, high-pass corner at most 1.69 Hz (ff, 1.7 V,
50 C), artefact recovery at most 4.2 s. The self-test corners and the 22 ms supply transient in
`runs/` are still those of the first cut.

## Blocks

| cell | contents |
|---|---|
| `hakea_mux` | four NMOS switch pairs (ELECTRODE, SHORT, STEP_POS, STEP_NEG) with kit-cell select decode, and pseudo-resistor holds on the deselected electrodes |
| `hakea_step` | 1000:1 divider, 100 `res_high_po` units in series over 10 in parallel |
| `hakea_lna` | cascoded current-reuse OTA, 10 pF input and 100 fF feedback capacitors, pseudo-resistors biased from a translinear replica of identical devices, an input hold of series NMOS biased from a current (about 1.2 Hz with the 1 nF electrode), settle switches, CMFB sensed through pseudo-resistors and capacitors, 4 pF from each output to VSS |
| `hakea_gm` | degenerated LVT NMOS pair with 1:3 output mirrors and a rest current, every mirror degenerated by `res_high_po`, and a bias line low-passed by a long-L device into a 40 um MIM, shorted during reset (drawn) |
| `hakea_vco` | 3-stage current-starved ring with MIM nodes, degenerated starve devices and references, and a Schmitt-trigger restorer limited to 0.125 uA at both ends (drawn) |
| `hakea_tx` | tapered inverters into a 5 pF `cap_mim_m3_1` |
| `hakea_bias` | mirror bank from IBIAS, power-on reset that waits for the supply to stop rising (slope detector, then a delay from a share of IBIAS), pad pulls |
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
| `make crossings` | each block's shortest bench at ss 1.9 V 20 C, ff 1.7 V 50 C, ss with resistors and capacitors low, and ff with them high (`runs/crossings.toml`) |
| `make startup-corners` | the 10 ms ramp start-up at ss_cold and ff_hot (CI runs it at tt) |
| `make ring-jitter` | the ring's period jitter from seeded `trrandom` sources sized by `.noise`, on the schematic |

`make layout` draws `hakea_gm` and `hakea_vco` into `build/layout/` with one Magic script each in
`layout/`, and `make layout-png` renders them into `doc/`. Each drawn cell has its own
configuration (`signoff/hakea_gm.toml`, `signoff/hakea_vco.toml`), and the chain's configuration
simulates their extraction.

## Simulation notes

- Every simulation runs with `gmin=1e-18`. ngspice's default of 1 pS across each junction is
  larger than the conductance of the LNA's pseudo-resistors.
- The selftest deck limits the analog step to 10 ns, under half a clock period. With longer steps
  `d_cosim` lost input events and the counts were wrong.
- Benches that start from the operating point hold one ring node low in `.ic`, so the ring starts
  from one side instead of its balanced point.
- The supply figure is composed from `.ac` of the LNA at 50 Hz and the core's static slopes from
  short transients, with ten mismatch samples at each corner.
- Carrier frequencies are timed on the ring's last node (`xvco.n3`), whose slow edges give exact
  crossing times at any step. The carrier itself is recorded for `period_ratio_min`, the shortest
  period over the median, which shows a runt or a double edge.
- The gain and supply fixtures end the first chain at the transconductor, whose control current
  runs into a fixed voltage, so only the swept core's ring runs in their transients.
- The chain's whole-input noise (`chain_noise`) finds the ring's own devices by their nets in the
  simulated netlist, because the extraction renumbers them. The ring nets are labelled in the
  layout for that reason.

Design review findings and the failures met while building are kept in `doc/design_review.rst` and
`doc/failures.rst`.
