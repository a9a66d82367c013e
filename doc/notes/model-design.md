# kf_channel real-number model

model/kf_channel.sv models the analog part of the channel in SystemVerilog with real numbers and instantiates the unchanged kf_ctrl RTL. It runs in Icarus (`iverilog -g2012`) and in Verilator (`verilator --binary`). Its parameters come from a text file, which the model bench and chan write from the ngspice block runs at their corner.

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
| reset | while int_rst is high, vout relaxes to vcm + reset_offset with the time constant reset_tau |
| power-down | while pwr_on is low, vout holds, no packet is applied and both comparator outputs are low |
| comparators | at each falling clock edge, cmp_hi = vout > vthh + cmp_hi_offset and cmp_lo = vout < vthl + cmp_lo_offset, seen cmp_delay later and held until the next falling edge |
| packets | a dump with sign 1 removes qc_up_N g(s) from the summing node and one with sign 0 adds qc_dn_N g(s), at a constant rate over the dump (one clock period), N being csel |

s is the time since the start of the previous packet. g is packet_gain_1 up to packet_spacing_1, linear between the six points (packet_spacing_k, packet_gain_k), reaches 1 at packet_settled and stays 1 above it. The first packet after wake-up has g = 1. i_leak leaves the summing node, so it subtracts from iin. During the reset the input current flows through the reset switch and does not move vout.

## Parameter file

One parameter a line, its name and a plain number in SI units separated by blanks. Blank lines and lines that begin with # are skipped. Every name below must appear exactly once. A missing file, a missing, repeated or unknown name, a line that is not one name and one number, or a value outside its range stops the simulation with `$fatal`.

| name | unit | meaning |
|---|---|---|
| cint | F | integrating capacitor |
| gain_a | V/V | OTA gain |
| reset_offset | V | vout at the end of the wake-up reset, less vcm |
| i_leak | A | leakage out of the summing node |
| vcm | V | summing-node reference |
| vthh, vthl | V | window thresholds |
| vout_min, vout_max | V | output swing of the OTA |
| reset_tau | s | settling time constant of vout in the wake-up reset |
| cmp_hi_offset, cmp_lo_offset | V | shifts of the trip points, added to vthh and vthl |
| cmp_delay | s | comparator decision delay after the falling edge |
| qc_up_1 to qc_up_7 | C | up packet charge at each code |
| qc_dn_1 to qc_dn_7 | C | down packet charge at each code |
| packet_spacing_1 to packet_spacing_6 | s | packet spacings of the gain table, rising |
| packet_gain_1 to packet_gain_6 | | charge of a packet at that spacing from the one before, against an isolated packet |
| packet_settled | s | spacing from which a packet has its full charge |

tests/cases/ideal.params is the ideal channel at 50 fC a code.

## Running

`make model` builds build/model/kf_run.vvp from model/kf_run.sv, which holds the model with a constant input current. It prints one line for each strobe, with its direction, time in seconds and vout, and the strobe counts at the end.

    vvp -n build/model/kf_run.vvp +kf_params=tests/cases/ideal.params +current=1e-6 +qsel=1 +stop=5e-6

| plusarg | unit | default | meaning |
|---|---|---|---|
| current | A | 1e-6 | input current |
| stop | s | 5e-6 | end of the run |
| qsel | | 1 | code |
| en_at | s | 53e-9 | time at which en rises |
| clock_start | s | 5e-9 | first rising clock edge, then every 10 ns |
| table | s | off | step of the waveform rows (`row time up dn vout`) |

tests/test_model.py runs it for a rate of I/Qc within one count over 40 strobes at +1 uA and -1 uA, at code 4 and with leakage. Two known answers test the packet table and the signs: with packets closer than 100 ns at 0.9 of 50 fC (tests/cases/short_spacing.params), 1 uA gives 22.22 MHz within 0.5%, and with a 55 fC down packet at code 1 (tests/cases/unequal_signs.params), +1 uA gives 20.0 MHz and -1 uA 18.18 MHz. A missing file, a garbled line and a missing parameter must each stop the run.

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
| qsel_two_wake_*, qsel_two_packet_code, qsel_two_rate | wake-up at qsel 2 gives csel 2, every packet after it carries csel 2, and 40 up strobes at +2 uA are within one count of I/100 fC |
| qsel_seven_wake_*, qsel_seven_packet_code, qsel_seven_rate | the same at qsel 7, +7 uA and 350 fC |
| strobe_per_packet, strobe_count | up and dn are high exactly with a dump of their sign, one strobe for each packet |
| dump_one_clock, sign_steady_in_dump | no dump lasts two clocks, sign never moves at the end of a dump |
| sign_change_one_clock | a packet of the other sign fires one edge after its request is first seen |
| same_sign_no_wait | a packet of the held sign fires on the edge that first sees its request |

tb/kf_reset_tb.sv runs kf_ctrl alone in Icarus. en, qsel, cmp_hi and cmp_lo start unknown, en goes low after 8 clocks while the others stay unknown, and after 8 more clocks the bench prints `unknown_outputs = N`, the number of output bits (pwr_on, int_rst, dump, sign, the three csel bits, up, dn, rdy) that are X or Z. en_meta, en_sync, en_prev and pwr_on have no reset and start unknown. pwr_on is known from the 4th rising edge with en low and the other outputs from the 5th, so the clock has to run while en is low, as doc/notes/ctrl-design.md states.

scripts/logic_bench.py builds and runs both in its work folder and prints `failures = N` and `unknown_outputs = N`. It is the bench logic of signoff/kaoflux.toml and `make logic`, and tests/test_logic_bench.py tests how it reads the two lines.

## Results

| row | figure | limit | value | run |
|---|---|---|---|---|
| logic_bench | logic.failures | 0 max | 0 | CI run of commit 072d798 |
| logic_reset | logic.unknown_outputs | 0 max | 0 | the same run |
| model_agreement | chan.model_agreement_pct | -1 to 1 | 0.046, 0.231, 0.062 (typical, slow, fast) | the same run |
| nonlinearity | model.nonlinearity_pct | 0.5 max | 0.070, 0.035, 0.104 | the same run |

With csel[1] forced to 0 in a copy of kf_ctrl.sv the logic bench gives failures = 6, all from the qsel 2 and qsel 7 checks. With the planted fault tests/faults/injector_vcm_switch_long.patch the same run gave nonlinearity_pct 39.7%, 22.7% and 44.4% at typical, slow and fast, and packet gains of 0.998, 0.996 and 0.999 at 50 ns.

## Parameters from the block runs

The model bench (`model`, scripts/model_bench.py) and chan (scripts/chan_bench.py) each run these decks at their corner, on the same netlists as the other benches (kf_core extracted), and write the parameter file from what they print. Nothing is carried over from another run or another bench.

| parameter | deck | how |
|---|---|---|
| qc_up_N, qc_dn_N | benches/model_qc.sp | one packet of each sign at each code on a kf_core whose summing node is held by a metered source |
| cint | benches/chan_qc.sp | charge of Cint at a 0.8 V step |
| packet_spacing_k, packet_gain_k | benches/model_int.sp, benches/model_int_groups.sp | per-packet charge at 20, 30, 50, 100, 200 and 500 ns from the packet before, against an isolated packet, both signs averaged (below); packet_settled is 1 us |
| reset_offset | benches/model_int.sp | vout 90 ns after the reset ends, less vcm |
| i_leak | benches/model_leak.sp | current that holds the summing node at vcm with vout held at 0.55 V, 0.7 V and 0.85 V, the mean of the three |
| gain_a | benches/ota.sp | open-loop gain at vout = 0.7 V (gain_mid_db), schematic kf_ota |
| cmp_hi_offset, cmp_lo_offset, cmp_delay | benches/model_cmp.sp | offset of one comparator from ramps of 0.4 mV a clock, and its decision delay at 10 mV overdrive |

vcm, vthh and vthl are the pin levels, vout_min and vout_max are 0.05 V and 0.1 V below vdd, and reset_tau is 50 ns, near the 20 kOhm reset switch times Cint.

model_cmp.sp measures the offset on inp, where the high comparator has vout, so cmp_hi_offset is that offset. The low comparator has vout on inn and trips at vthl less the offset, so cmp_lo_offset is its negative. cmp.sp, with its slower ramps, 1 mV overdrive, kickback and supply current, stays the comparator's own bench.

## Packet gain against spacing

model_int.sp and model_int_groups.sp fire code-1 packets on kf_core with the window comparators on vout and read vout with `find at=` 10 ns before a packet and 90 ns after it. In model_int.sp each sign first gets a packet with no predecessor in 1 us, the reference, with its sign set 300 ns or more before it, since a change of sign moves the bottom plates as a precharge does. Packets 500, 200 and 100 ns after the one before follow, each read alone, so their gains are their steps over the reference step. At 50, 30 and 20 ns a packet cannot be read alone, so model_int_groups.sp gives each sign a group: a packet, an opening packet 100 ns after it, and four more at the spacing, read from before the opening packet to 90 ns after the last. With g100 from the single packets, the per-packet gain at spacing s is

    g(s) = (group step / reference step - g100) / 4

Both decks start from the same reset, and signs alternate between groups so that vout stays between 0.63 V and 0.80 V, as it does over the single packets. The two decks run side by side, so the model bench takes about half as long as with one deck of 5 us. The model applies g to every packet by its spacing from the one before, which is what the decks measure. They run at a 0.5 ns step limit. At typical one deck of the same packets gave the same gains to 7e-5 at a 0.2 ns limit, and `make gains-tight` runs both decks at reltol 1e-4 at every corner (doc/runs.rst). doc/notes/model-int-reference.md gives the reason for the reference's timing and the deck split.

## Figures

chan gives model_agreement_pct. It runs the model on its own block decks at +1 uA with en at 103 ns and the first rising clock edge at 2 ns, as chan_up raises them, to 3.6 us, and reads the model's waveform rows with the same measure as chan_up: the residue-corrected rate error over the last 40 up strobes against I/Qc, with the Qc and Cint of chan_qc. model_agreement_pct is the model's rate error less chan_up's, so it is the difference of the two count rates in percent. chan also prints model_rate_error_pct and the packet gains, as model_packet_gain_20ns to _500ns.

The model bench gives nonlinearity_pct. It runs the model at eight currents from 10 nA to 1 uA, log spaced, in each sign, counting 2,500 strobes after 2 us at each, so one count is 0.04% of the reading. Each point is corrected by the integrator residue: the model prints vout with every strobe, and the count between the first and last strobe after 2 us, less the change of vout times Cint over that sign's code-1 Qc, is the number of packets that the input charge over that time stands for. For each sign the bench fits a least-squares gain and offset and takes the largest deviation from them in % of reading. nonlinearity_pct is the worse of the two signs, and fit_up_qc_ff, fit_dn_qc_ff, fit_up_offset_khz and fit_dn_offset_khz are the fitted gains (as a charge) and offsets. packet_gain_50ns, the gain at the 1 uA spacing, is printed with the rest of the table.

A deficit that is the same for every packet moves only the fitted gain, and a constant leakage only the fitted offset. The row moves when the packet depends on its spacing between 50 ns (1 uA) and about 5 us (10 nA), and the 1 uA point, which has the most leverage in the fit, then pulls the fitted offset, which weighs most at 10 nA. tests/faults/injector_vcm_switch_long.patch plants such a slip.
