# kf_channel real-number model

model/kf_channel.sv models the analog part of the channel in SystemVerilog with real numbers and instantiates the unchanged kf_ctrl RTL. It runs in Icarus (`iverilog -g2012`) and in Verilator (`verilator --binary`). Its parameters come from a text file, so that the model bench can later write them from the ngspice block runs at each corner.

## Ports

| port | direction | type | use |
|---|---|---|---|
| clk | in | logic | 100 MHz clock of the comparators and kf_ctrl |
| en | in | logic | as on the macro |
| qsel[2:0] | in | logic | charge code, read by kf_ctrl during the wake-up reset |
| iin | in | real | input current into the summing node, A |
| up, dn, rdy | out | logic | the outputs of kf_ctrl |
| vout | out | real | integrator output, V |

The file is named by the plusarg `+kf_params=FILE`, or else by the module parameter PARAMETERS. kf_ctrl's outputs and the comparator outputs are the nets pwr_on, int_rst, dump, sign, csel, cmp_hi and cmp_lo inside the model, where benches probe them.

## Equations

The input current, the packet current and the mode are constant between events, so the model steps vout exactly at every event: a falling clock edge, a change of iin, dump, int_rst or pwr_on.

| part | state update |
|---|---|
| integrator | dvout/dt = -(iin - i_leak - i_packet) / (cint (1 + 1/gain_a)), held within vout_min and vout_max |
| reset | while int_rst is high, vout relaxes to vcm + vos gain_a/(1 + gain_a) with the time constant reset_tau |
| power-down | while pwr_on is low, vout holds, no packet is applied and both comparator outputs are low |
| comparators | at each falling clock edge, cmp_hi = vout > vthh + cmp_hi_offset and cmp_lo = vout < vthl + cmp_lo_offset, seen cmp_delay later and held until the next falling edge |
| packets | a dump with sign 1 removes qc_up_N g(s) from the summing node and one with sign 0 adds qc_dn_N g(s), at a constant rate over the dump (one clock period), N being csel |

s is the time since the start of the previous packet. g is packet_gain_1 up to packet_spacing_1, linear between the points (packet_spacing_k, packet_gain_k), reaches 1 at packet_settled and stays 1 above it. The first packet after wake-up has g = 1. i_leak leaves the summing node, so it subtracts from iin. During the reset the input current flows through the reset switch and does not move vout.

## Parameter file

One parameter a line, its name and a plain number in SI units separated by blanks. Blank lines and lines that begin with # are skipped. Every name below must appear exactly once. A missing file, a missing, repeated or unknown name, a line that is not one name and one number, or a value outside its range stops the simulation with `$fatal`.

| name | unit | meaning |
|---|---|---|
| cint | F | integrating capacitor |
| gain_a | V/V | OTA gain |
| vos | V | OTA input offset |
| i_leak | A | leakage out of the summing node |
| vcm | V | summing-node reference |
| vthh, vthl | V | window thresholds |
| vout_min, vout_max | V | output swing of the OTA |
| reset_tau | s | settling time constant of vout in the wake-up reset |
| cmp_hi_offset, cmp_lo_offset | V | comparator offsets, added to vthh and vthl |
| cmp_delay | s | comparator decision delay after the falling edge |
| qc_up_1 to qc_up_7 | C | up packet charge at each code |
| qc_dn_1 to qc_dn_7 | C | down packet charge at each code |
| packet_spacing_1 to packet_spacing_3 | s | packet spacings of the gain table, rising |
| packet_gain_1 to packet_gain_3 | | packet gain at those spacings |
| packet_settled | s | spacing from which a packet has its full charge |

tests/cases/ideal.params is the ideal channel at 50 fC a code.

## Running

`make model` builds build/model/kf_run.vvp from model/kf_run.sv, which holds the model with a constant input current and raises en at 53 ns. It prints one line for each strobe, with its direction and time in seconds, and the strobe counts at the end.

    vvp -n build/model/kf_run.vvp +kf_params=tests/cases/ideal.params +current=1e-6 +qsel=1 +stop=5e-6

current is in A, stop in s and qsel is the code (defaults 1e-6, 5e-6 and 1). tests/test_model.py runs it for a rate of I/Qc within one count over 40 strobes at +1 uA and -1 uA, at code 4, with leakage, and for a missing file, a garbled line and a missing parameter, each of which must stop the run.

## Logic bench

tb/kf_logic_tb.sv runs the model with tb/kf_logic.params (the ideal channel with an 80 dB OTA and a 0.3 ns comparator) in Verilator. Each check prints `ok` or `miss` with its name, and the bench ends with `failures = N`.

| check | what it requires |
|---|---|
| powerdown_no_strobe | no strobe or packet in 1 us with en low and 1 uA in |
| wake_synchroniser | pwr_on on the 4th rising edge after en |
| wake_reset_start, wake_reset_length | int_rst on the 5th edge, high for 64 clocks |
| wake_rdy | rdy on the 69th edge, the one that ends int_rst |
| wake_reset_vout | vout within 1 mV of vcm at the end of the reset |
| wake_no_strobe, wake_code | no strobe before rdy, csel equal to qsel |
| up_rate, up_only | 40 up strobes at +1 uA within one count of I/Qc, no dn strobe |
| down_rate, down_only | the same for dn strobes at -1 uA |
| back_to_back_50MHz | at 4 uA, 20 up packets each two clocks after the one before |
| en_fall_full_strobe | en falls in the middle of a dump, and its strobe still lasts 10 ns |
| en_fall_last_packet | at most one packet after en falls, within two clocks |
| en_fall_power_down, en_fall_reset | pwr_on falls on the 4th edge, then every output is in its reset state |
| en_low_no_strobe | no strobe or packet in 2 us with en low and 1 uA in |
| qsel_wake_*, qsel_held, qsel_rate | wake-up at qsel 5, qsel moved to 2 after rdy, csel stays 5, rate at 250 fC |
| qsel_zero_wake_*, qsel_zero_rate | wake-up at qsel 0 gives csel 1 and the rate at 50 fC |
| strobe_per_packet, strobe_count | up and dn are high exactly with a dump of their sign, one strobe for each packet |
| dump_one_clock, sign_steady_in_dump | no dump lasts two clocks, sign never moves at the end of a dump |
| sign_change_one_clock | a packet of the other sign fires one edge after its request is first seen |
| same_sign_no_wait | a packet of the held sign fires on the edge that first sees its request |

tb/kf_reset_tb.sv runs kf_ctrl alone in Icarus. en, qsel, cmp_hi and cmp_lo start unknown, en goes low after 8 clocks while the others stay unknown, and after 8 more clocks the bench prints `unknown_outputs = N`, the number of output bits (pwr_on, int_rst, dump, sign, the three csel bits, up, dn, rdy) that are X or Z. en_meta, en_sync, en_prev and pwr_on have no reset and start unknown. pwr_on is known from the 4th rising edge with en low and the other outputs from the 5th, so the clock has to run while en is low, as doc/notes/ctrl-design.md states.

scripts/logic_bench.py builds and runs both in its work folder and prints `failures = N` and `unknown_outputs = N`. It is the bench logic of signoff/kaoflux.toml and `make logic`, and tests/test_logic_bench.py tests how it reads the two lines.

## Results

| row | figure | limit | value | run |
|---|---|---|---|---|
| logic_bench | logic.failures | 0 max | 0 | `signoff sim signoff/kaoflux.toml logic`, commit 2d9c791 |
| logic_reset | logic.unknown_outputs | 0 max | 0 | the same run |

## Parameters from the block runs

The command bench `model` (scripts/model_bench.py) runs these decks at the corner, side by side, on the same netlists as the other benches (kf_core extracted), and writes the parameter file from what they print. Nothing is carried over from another run.

| parameter | deck | how |
|---|---|---|
| qc_up_N, qc_dn_N | benches/model_qc.sp | one packet of each sign at each code on a kf_core whose summing node is held by a metered source |
| cint | benches/chan_qc.sp | charge of Cint at a 0.8 V step |
| packet_gain_1 to 3 | benches/model_int.sp | vout step of four code-1 packets at 20, 30 and 50 ns spacing over the step at 100 ns spacing, both signs averaged; packet_settled is 100 ns |
| vos | benches/model_int.sp | vout at the end of the reset, less vcm |
| i_leak | benches/model_leak.sp | current that holds the summing node at vcm with vout held at 0.55 V, 0.7 V and 0.85 V, the mean of the three |
| gain_a | benches/ota.sp | open-loop gain at vout = 0.7 V (gain_mid_db), schematic kf_ota |
| cmp_hi_offset, cmp_lo_offset, cmp_delay | benches/cmp.sp | offset of one comparator for both, and its decision delay at 10 mV overdrive |

vcm, vthh and vthl are the pin levels, vout_min and vout_max are 0.05 V and 0.1 V below vdd, and reset_tau is 50 ns, near the 20 kOhm reset switch times Cint.

The bench also runs its own transistor channel (benches/model_chan.sp with chan_qc.sp): the whole channel wakes at -1 uA and runs 40 down strobes. The input is negative because vout leaves the reset about 50 mV below vthh and 250 mV above vthl, so the first strobe comes 0.4 us sooner than at +1 uA, and en rises at 53 ns, as in the model, once the supplies are up. The run ends at 3.1 us, just after the 41st strobe at the slow corner. agreement_pct is the model's residue-corrected rate error over the last 40 down strobes at -1 uA less that of the transistor channel, both against I/Qc with the Qc of chan_qc, so it is the difference of the two count rates in percent. The up strobes at +1 uA are held by count_rate_1uA on the transistor channel of chan. The nonlinearity sweep runs the model at eight currents from 10 nA to 1 uA, log spaced, counting 2,500 strobes after 2 us at each, so one count is 0.04% of the reading. nonlinearity_pct is the largest deviation from a least-squares gain and offset in % of reading, and fit_qc_ff and fit_offset_khz are the fitted gain (as a charge) and offset.

Each sweep point is corrected by the integrator residue, as chan is: the model prints vout with every strobe, and the count between the first and last strobe after 2 us less Cint times the change of vout over the code-1 Qc is the number of packets that the input charge over that time stands for. Without the correction each point carried up to one packet of residue over its 2,500 strobes, about 0.04% of the reading, and the fit spread it over the other points: at slow the CI runs of commits 3386222 and 0bb8e65 gave 0.052% and 0.002%, because the 1 uA point moved by 0.006%. With it, the block runs of the typical corner of commit 72fea92 give 0.0017% against 0.017% before.
