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

kf_core (kf_ota, Cint, the reset switch and kf_injector) is drawn by layout/kf_core.py, is DRC and LVS clean, and every bench that holds it simulates its extracted netlist (signoff/kaoflux.toml lists it with its layout). kf_bias, kf_comparator, kf_io and the synthesised kf_ctrl are simulated from their schematics with junction areas and estimated wire loads, as the kit's transistors, in ngspice 45. The model rows come from the real-number model model/kf_channel.sv, run in Icarus (chan) and Verilator (the model bench's sweep) on parameters that each bench takes from its own block runs at the same corner. The column "netlist, run" says what each figure saw.

Every figure below is from the clean-clone CI run of commit 072d798 (`CI=true` with an empty HOME, 1,744 s, SIGNOFF OPEN), read from its run folders, unless the row names another run. The CI run of commit 6fb7f0c (1,799 s) gave the same figures to the printed digits. The slow and fast figures of the mode rows and of count_rate_2uA are from `make modes-corners` at commit 5bb9e52, outside CI, when the 2 uA rate had a deck of its own. A row marked pending is in `signoff/pending`.

| row | figure (bench) | limit | typical | slow | fast | netlist, run |
|---|---|---|---|---|---|---|
| function_typical, function_corners | count error over 47 up and 13 down strobes at typical, % (chan) | -1 to 1 | 0.164 | 0.149 | 0.081 | extracted core, CI of 072d798 |
| count_rate_1uA | rate error over 40 up strobes at 1 uA, % (chan) | -1 to 1 | -0.074 | -0.218 | -0.120 | extracted core, CI of 072d798 |
| count_rate_down, count_rate_sign_difference | down rate error, down less up, % (chan) | -1 to 1 | 0.080, 0.155 | 0.218, 0.437 | 0.204, 0.324 | extracted core, CI of 072d798 |
| wake_up | en to the first valid count, us (chan) | 2 max | 1.159 | 1.200 | 1.129 | extracted core, CI of 072d798 |
| active_current | vdd while counting at 20 MHz, mA (chan) | 0.9 max, typical | 0.767 | | | extracted core, CI of 072d798 |
| powerdown_current | vdd and reference pins, en low, settled, nA (chan) | 200 max, fast | 15.4 | 3.6 | 142.1 | extracted core, CI of 072d798 |
| powerdown_vdda_off (own row) | vdda over the power-down run, mV (chan) | 50 max | 6.1 | **92.9** | 3.5 | extracted core, CI of 072d798; slow pending |
| mode rows (overrange, enable) | no input 0 strobes; 50.0 MHz above full scale; count error after it, %; code at qsel 0, code held while counting, code 2 at the next wake-up; strobe when en falls, ns; no strobe while en is low; no wake on a 5 ns pulse; wake-up again, us; no reset on a 5 ns low pulse (rate40) | see signoff/kaoflux.toml | all met: 0, 50.0, 0.169, 1.001, 1.001, 1.999, 10.08, 0, 0, 1.152, 0 | **count error 1.646** (pending), others met: 0, 50.0, 1.100, 1.100, 2.200, 10.12, 0, 0, 1.193, 0 | all met: 0, 50.0, 0.069, 0.904, 0.904, 1.805, 10.06, 0, 0, 1.122, 0 | extracted core; typical CI of 072d798, slow and fast `make modes-corners` at 5bb9e52 |
| asymmetry | up against down packet at code 1, % (asym) | -1 to 1 | 0.177 | 0.068 | 0.339 | extracted core, CI of 072d798 |
| asymmetry_mismatch | the same, 10 fixed-seed samples at each corner, % (asym) | -1 to 1 | -0.87 to 0.67 over the 30 samples | | | extracted core, CI of 072d798 |
| packet_charge_code1_up to _code7_down | packet charge against 50 fC times the code, worst of eight, % (qc) | -1 to 1 | -0.836 | **-1.067** (code 7 up) | -0.787 | extracted core, CI of 072d798; code 7 up at slow is pending |
| phase_margin | integrator loop, dump and precharge, deg (pm) | 55 min | 64.4 | 68.6 | 62.4 | extracted core, CI of 072d798 |
| phase_margin_reset | OTA in the wake-up reset, deg (pm) | 45 min | 63.0 | 67.2 | 60.0 | extracted core, CI of 072d798 |
| phase_margin (core configuration) | the drawn core alone, bias at 0.85 to 1.15 times kf_bias's, deg (pm_core) | 55 min | met at every corner | | | extracted core, CI of 072d798 (`signoff run signoff/core.toml`) |
| ota_gain_window and three crossing rows | least OTA gain over vout 0.5 V to 0.9 V, dB (ota) | 60 min | 80.2 | 79.6 | 68.9 | kf_ota and Cint, CI of 072d798; 73.0, 64.4 and 82.3 dB at the crossings |
| bias_startup | start from zero current, and after release, us (startup) | 1 max | 0.089 | 0.097 | 0.086 | schematic (kf_bias), CI of 072d798 |
| bias_start_during_ramp | core enabled during a 100 us ramp settles (startup) | 1 | 1 | 1 | 1 | as above |
| count_rate_2uA (stretch) | rate error at 2 uA, 40 MHz, % (rate40, the last 40 strobes of overrange) | -1 to 1 | -0.141 | -0.028 | -0.401 | extracted core; typical CI of 072d798, slow and fast `make modes-corners` at 5bb9e52 (its own deck) |
| model_agreement | model rate error less transistor rate error at +1 uA over the 40 up strobes of chan_run, % (chan) | -1 to 1 | 0.046 | 0.231 | 0.062 | model on chan's block runs of the extracted core, against chan_run, CI of 072d798 |
| nonlinearity | largest deviation from a fitted gain and offset, 10 nA to 1 uA, residue corrected, worse of the two signs, % of reading (model) | 0.5 max | 0.070 | 0.035 | 0.104 | model, CI of 072d798; fitted Qc 50.04 / 50.01, 54.88 / 54.90 and 45.18 / 45.18 fC (up / down), offset -1.5 / 1.2, -0.5 / 0.7 and -10.0 / 10.5 kHz |
| packet gain (model, no row) | charge of a code-1 packet 20 ns and 50 ns after the one before, against an isolated packet (model) | | 0.99994, 0.99993 | **0.936**, 1.00004 | 1.00012, 1.00011 | model_int and model_int_groups on the extracted core, CI of 072d798; the 20 ns figure at slow is review case D2 in `signoff/pending` |
| logic_bench | failed checks of the logic bench around the model (logic) | 0 max | 0 | | | kf_ctrl RTL in Verilator, CI of 072d798 |
| logic_reset | kf_ctrl outputs still unknown after 8 clocks with en low (logic) | 0 max | 0 | | | kf_ctrl RTL in Icarus, CI of 072d798 |
| flow_violations | routing and antenna violations of kf_ctrl after the stock OpenROAD flow (flow) | 0 max | 0 | | | CI of 072d798 |
| flow_setup_slack, flow_hold_slack | worst slack at 100 MHz with a 5% derate over the slow and fast Liberty, ns (flow) | 0 min | 3.235, 0.125 | | | CI of 072d798 |
| noise (estimate, no row) | input current noise at 1 MHz, pA/rtHz; rms from 10 Hz to 10 MHz, nA; kT/C noise of a code-1 packet, e rms (noise) | none | 0.39, 6.7, 142 | 0.38, 6.7, 137 | 0.41, 6.9, 147 | an estimate from .noise on the extracted core held in precharge, since ngspice has no periodic noise analysis; `signoff sim signoff/kaoflux.toml noise` at commit 83167f8 (doc/runs.rst) |
| core_area (reported) | bounding box of the drawn core, um2 | | 31,395 | | | `make layout`, CI of 072d798 |

The planted faults tests/faults/no_bias_startup.patch (bias_startup), tests/faults/up_dn_swapped.patch (logic_bench), tests/faults/injector_vcm_switch_long.patch (nonlinearity, a vcm switch of bit 0 drawn 2.4 um long) and, in the core configuration, tests/faults/cinj_unit_wrong_bit.patch (LVS) were each caught in the same run. The noise estimate from .noise is in doc/datasheet.rst.

The packet charges are referred to the unit capacitor of each corner (cap_cmim at wcs and bcs), and the drawn unit is trimmed for its plate fringe (doc/notes/injector-unit-fringe.md). The crossings outside CI are in doc/runs.rst; one of them misses (code-4 and code-7 down packets at -1.09% and -1.02% with typical transistors and passives at wcs) and stands in `signoff/pending`.

![kf_core layout](doc/plots/kf_core_layout.png)

The drawn core, from `make doc/plots/kf_core_layout.png` (scripts/plot_layout.py). The decoupling capacitors of vrefp, vrefn and vcm and Cint stand in the left column, the Cinj array with its ring of dummies at the top, the injector's gate rows in the middle, and the OTA rows at the bottom with the compensation capacitor beside the second stage.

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
| kf_channel model | model/kf_channel.sv | real-number model of the analog part around the kf_ctrl RTL, parameters from a text file (doc/notes/model-design.md) |

## Use

The project needs ngspice 45, Yosys with read_slang, Magic, Netgen, Icarus Verilog, Verilator, KLayout's Python module (`PYTHON_EXE`), Python 3 with pytest, GNU make, the IHP SG13G2 kit under `PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME`. It also needs `signoff`, the sign-off command of this workplace, which judges every figure against the specification. Only its last line, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | synthesises kf_ctrl to build/rtl/kf_ctrl.spice, draws the core to build/gds/kf_core.gds and builds the model runner |
| `make sim` | runs the whole channel at the typical corner and prints its rate error, wake-up time and count error |
| `make check` | runs the project's own tests (the test command of CI) |
| `make model` | builds the model runner (a constant input current) to build/model/kf_run.vvp; `signoff sim signoff/kaoflux.toml model` runs the model bench |
| `make logic` | runs the logic bench around the model and the reset test of kf_ctrl |
| `make crossings` | runs the shortest bench of each block at the crossings of the specification's ranges |
| `make modes-corners` | runs rate40 (overrange, which ends on 40 strobes at 2 uA, and enable) at the slow and fast corners |
| `make gains-tight` | runs model_int and model_int_groups at reltol 1e-4 at every corner and prints the packet gains |
| `make plots RUN=...` | draws the datasheet's plots from the spec folder of a signoff run (needs matplotlib) |
| `make converge` | runs chan at typical at the default tolerance and at reltol 1e-4 |
| `make flow` | takes kf_ctrl through the stock OpenROAD flow at the slow and fast corners and prints its violations and worst slacks |
| `signoff run signoff/kaoflux.toml` | runs every bench at every corner and judges the rows |
| `signoff run signoff/core.toml` | DRC, LVS and the phase margin of the drawn core alone |
| `signoff sim signoff/kaoflux.toml BENCH --corner typical` | runs one bench at one corner |

CI (`.ci/run`) builds everything from source, runs `signoff run` on each configuration in signoff/ side by side at niceness 19 and prints their logs in turn, prints the pending list, calls `make check` and prints its wall and CPU time. The whole-channel decks that set the run's length (chan_run, overrange and enable) go back to niceness 0, and every command bench runs at most a quarter of nproc decks at a time (`KAOFLUX_WORKERS` overrides it).

## Documents

doc/datasheet.rst holds the figures and curves, doc/design_review.rst the reviews of the plan and of the first channel and how each case is covered, doc/runs.rst the recorded runs (CPU time, CI time, convergence, crossings), and doc/notes/ the design failures met on the way with their causes and fixes.
