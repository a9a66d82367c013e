# Kaoflux

Kaoflux is a one-channel recycling-integrator current-to-frequency converter for IHP SG13G2, built for the B-train readout of a synchrotron. The voltage of a dipole pickup coil reaches the summing node through an off-chip 10 MOhm resistor and is integrated on a 2 pF Cint. Whenever the integrator output leaves the window between vthl and vthh, a charge packet Qc of 50 fC to 350 fC is sent into the summing node and one retimed up or dn strobe leaves the macro. The count rate is I/Qc, 20 MHz at 1 uA and 50 fC. The counter is off the macro.

Both packet signs use one binary-weighted cap_cmim Cinj array and one reference step (vrefp - vrefn = 0.8 V). The sign is chosen only by the level that the bottom plates hold during precharge, so capacitor and reference errors are common to both signs. The comparators decide on the falling clock edge and nothing else on the macro switches on it. The conversion control is synthesised onto sg13g2_stdcell and runs as the kit's transistors in every whole-channel bench.

```
 coil emf -- 1.6k -- 10M --+-- iin (2 pF pin)
    |                      |
   vcm        +--- Cint ---+---------------+
              |            |               |
              |  vcm --[+ kf_ota -]        |  top plates (PMOS switches)
              |            |               |
              +----- vout -+     kf_injector: Cinj 1/2/4 x 62.5 fF, bottom plates on vrefp/vrefn
                      |                       ^ dump, sign, csel[2:0]
         vthh -[kf_comparator]- cmp_hi        |
         vthl -[kf_comparator]- cmp_lo --> kf_ctrl (sg13g2_stdcell) --> kf_io --> up, dn, rdy
                      ^ clk                   | pwr_on, int_rst
                                      kf_bias (beta multiplier, start-up, vdd header) --> bias currents
```

## Results

Every figure is from the schematic (hand-written blocks with junction areas and estimated wire loads, kf_ctrl as the kit's transistors) in ngspice 45. None is extracted and none comes from the model, since neither exists yet. Each was printed by `signoff sim signoff/kaoflux.toml DECK --corner CORNER` at the commit named under the table, and CI's `signoff run` prints the same rows on every landing. A row marked pending is in `signoff/pending`.

| row | figure (deck) | limit | typical | slow | fast | status |
|---|---|---|---|---|---|---|
| function_typical, function_corners | count error, % (chan) | -1 to 1 | 0.074 | 0.233 | -0.111 | met |
| count_rate_1uA | rate error over 40 up strobes at 1 uA, % (chan) | -1 to 1 | -0.141 | 0.012 | -0.358 | met on the schematic; the extracted core is pending |
| count_rate_down | rate error over the down strobes at -1 uA, % (chan) | -1 to 1 | 0.062 | -0.032 | 0.313 | met |
| count_rate_sign_difference | down less up rate error, % (chan) | -1 to 1 | 0.204 | -0.044 | 0.671 | met |
| count_rate_2uA (stretch) | rate error at 2 uA, 40 MHz, % (rate40) | -1 to 1 | -0.222 | | | met, gates nothing |
| wake_up | en to the first valid count, us (chan) | 2 max | 1.130 | 1.170 | 1.089 | met |
| powerdown_current | vdd and reference pins, en low, nA (chan) | 200 max, fast | 13.1 | 4.8 | 140.2 | met |
| active_current | vdd while counting at 20 MHz, mA (chan) | 0.9 max, typical | 0.623 | 0.414 | 0.920 | met (held at typical only) |
| asymmetry | up against down packet at code 1, % (asym) | -1 to 1 | 0.066 | -0.061 | 0.689 | met on the schematic; the extracted core is pending |
| asymmetry_mismatch | the same, 10 fixed-seed samples, % (asym) | -1 to 1 | -0.356 to 0.689 | -0.384 to 0.668 | -0.239 to 1.198 | met at typical, where CI draws the samples; missed at fast in sample 6, pending as asymmetry-mismatch-fast |
| packet_charge_code1_up to _code7_down | packet charge at codes 1, 2, 4, 7 against 50 fC times the code, worst of eight, % (qc) | -1 to 1 | -0.446 | -0.687 | -0.659 | met |
| phase_margin | integrator loop, dump and precharge, deg (pm) | 55 min | 65.2 | 67.6 | 63.1 | met on the schematic; the extracted core is pending |
| phase_margin_reset | OTA in the wake-up reset, deg (pm) | 45 min | 64.1 | 66.7 | 61.4 | met on the schematic; the extracted core is pending |
| bias_startup | pwr_on to bias within 5%, us (startup) | 1 max | 0.090 | 0.094 | 0.082 | met |
| model_agreement, nonlinearity | model (model) | 1%, 0.5% | | | | not built, pending |
| logic_bench, logic_reset | logic bench and reset test (logic) | 0 | | | | not built, pending |
| flow_violations, flow_setup_slack, flow_hold_slack | OpenROAD flow on kf_ctrl (flow) | 0, 0 ns | | | | not built, pending |
| core_area (reported) | drawn kf_core, um2 | | | | | not drawn yet |

The chan and rate40 figures are from commit 2288ae2. Those of pm, startup, qc and asym are from commit 6904135, except asym and qc at the slow corner, which are from commit ac5caa8 after their operating-point hint was added. Each chan run also prints the input current measured in the coil branch beside its rate figures (999.9 nA and -1000.0 nA at typical), the replica packet (50.08 fC up and 49.93 fC down at typical) and the current of each pin in power-down.

## Pins

| pin | kind | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V | analog supply, always on; vdda behind the header in kf_bias feeds the OTA, comparators and bias core |
| dvdd, dvss | supply | 1.08 V to 1.32 V | kf_ctrl and kf_io, within 0.1 V of vdd |
| iin | analog in | vcm | summing node |
| vcm | reference | 0.80 V | OTA reference, top-plate precharge level, coil return |
| vrefp, vrefn | reference | 1.00 V, 0.20 V | bottom-plate levels |
| vthh, vthl | reference | 0.85 V, 0.55 V | integrator output window |
| clk | digital in | 100 MHz | comparators and kf_ctrl |
| en | digital in | | high converts, low powers the analog part down and resets the logic |
| qsel[2:0] | digital in | 1 to 7 | Qc = 50 fC times qsel, read at wake-up |
| up, dn | digital out | one clock | retimed strobes, one per packet |
| rdy | digital out | | wake-up done |

## Blocks

| block | file | content |
|---|---|---|
| kf_ota | cells/kf_ota.spice | Miller OTA with a folded-cascode first stage, NMOS input pair at vcm |
| kf_injector | cells/kf_injector.spice | Cinj array, PMOS top-plate switches with dummies, bottom-plate switches, local non-overlap generator |
| kf_core | cells/kf_core.spice, layout/kf_core.py | kf_ota, Cint, reset switch and kf_injector, drawn and extracted |
| kf_comparator | cells/kf_comparator.spice | NMOS preamplifier, isolating stage, StrongARM latch on the falling edge, SR latch |
| kf_bias | cells/kf_bias.spice | vdd header, beta multiplier with start-up, mirrored bias outputs |
| kf_io | cells/kf_io.spice | input buffers, strobe drivers, comparator level clamps |
| kf_ctrl | rtl/kf_ctrl.sv | enable synchroniser and filter, wake-up timer, packet sequencer, strobe registers |
| kf_channel | cells/kf_channel.spice | the whole channel |

## Use

The project needs ngspice 45, Yosys with read_slang, Magic, Netgen, KLayout's Python module (`PYTHON_EXE`), Python 3 with pytest, GNU make and the IHP SG13G2 kit under `PDK_ROOT`. It also needs `signoff`, the sign-off command of this workplace, which judges every figure against the specification. Only its last line, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | synthesises kf_ctrl to build/rtl/kf_ctrl.spice and draws the core to build/gds/kf_core.gds |
| `make sim` | runs the whole channel at the typical corner and prints its rate error, wake-up time and count error |
| `make check` | runs the project's own tests (the test command of CI) |
| `make crossings` | runs the shortest bench of each block at the crossings of the specification's ranges |
| `make modes-corners` | runs the mode decks (overrange, enable) at the slow and fast corners |
| `make converge` | runs chan at typical at the default tolerance and at reltol 1e-4 |
| `signoff run signoff/kaoflux.toml` | runs every bench at every corner and judges the rows |
| `signoff run signoff/core.toml` | DRC, LVS and the phase margin of the drawn core alone |
| `signoff sim signoff/kaoflux.toml BENCH --corner typical` | runs one bench at one corner |

CI (`.ci/run`) builds everything from source, runs `signoff run` on each configuration in signoff/, prints the pending list and calls `make check`.

## Documents

doc/datasheet.rst holds the figures and curves, doc/design_review.rst the reviews of the plan and of the first channel and how each case is covered, doc/runs.rst the recorded runs (CPU time, CI time, convergence, crossings), and doc/notes/ the design failures met on the way with their causes and fixes.
