# kf_ctrl conversion control

kf_ctrl sequences wake-up and fires the charge packets of the channel. It is written in rtl/kf_ctrl.sv and synthesised onto sg13g2_stdcell, and the whole channel simulates the result as the kit's transistors. It contains an enable synchroniser, a wake-up timer, the code register and a packet sequencer. Every flip-flop is clocked on the rising edge of clk. en is sampled by a synchroniser, and the rest of the logic is reset synchronously while the filtered enable (pwr_on) is low. Every output comes straight from a flip-flop, so no output can glitch and nothing on the macro switches on the falling edge.

## Ports

| port | direction | use |
|---|---|---|
| clk | in | 100 MHz clock, shared with the comparators |
| en | in | high converts, low powers down and resets the logic after two clean samples (buffered by kf_io) |
| qsel[2:0] | in | charge code, read during the wake-up reset |
| cmp_hi | in | integrator output above vthh, asks for a down packet |
| cmp_lo | in | integrator output below vthl, asks for an up packet |
| pwr_on | out | analog part powered |
| int_rst | out | integrator reset switch closed |
| dump | out | dump period (top plates on the summing node) |
| sign | out | 1 for an up packet, 0 for a down packet |
| csel[2:0] | out | code held for the injector |
| up, dn | out | one-clock strobes, one per packet |
| rdy | out | wake-up done |

In the SPICE netlist the buses are written bit by bit (qsel0 qsel1 qsel2, csel0 csel1 csel2) and dvdd and dvss follow rdy.

## Registers

| register | bits | reset value | function |
|---|---|---|---|
| en_meta | 1 | none | first synchroniser stage of en |
| en_sync | 1 | none | second synchroniser stage |
| en_prev | 1 | none | en_sync one clock earlier |
| pwr_on | 1 | 0 | set when en_sync and en_prev are both 1, cleared when both are 0 |
| int_rst | 1 | 0 | wake-up reset in progress |
| wake_count | 6 | 0 | clocks of wake-up reset |
| rdy | 1 | 0 | wake-up done |
| csel | 3 | 0 | charge code |
| dump | 1 | 0 | dump period, and the whole sequencer state |
| up, dn | 2 | 0 | strobes |
| sign | 1 | 1 | packet polarity and precharge level |

That is 19 flip-flops against a limit of 24. The synchroniser stages have no reset; they take the level of en within three clocks.

## Wake-up

The edge after en rises sets en_meta, the next en_sync and the one after en_prev. The fourth edge sets pwr_on and the fifth int_rst. int_rst stays high for 64 clock periods while the bias and OTA settle with vout joined to iin, and csel follows qsel on every one of those edges (code 0 is taken as 1). On the edge that clears int_rst, rdy is set and the sequencer starts. rdy is therefore set on the 69th rising edge after en rises, 0.68 us to 0.69 us later at 100 MHz.

## Packets

The comparators decide on the falling edge and their SR latches hold the result, so cmp_hi and cmp_lo are sampled directly at the next rising edge. A retiming flip-flop there would cost one clock per packet and keep back-to-back packets from reaching 50 MHz. At each rising edge, with rdy set and dump clear, the sequencer acts on the inputs as follows.

| cmp_hi | cmp_lo | requested sign | action at this edge |
|---|---|---|---|
| 0 | 0 | none | stay in precharge |
| 1 | 1 | none | stay in precharge |
| 0 | 1 | 1 (up) | dump and up if sign = 1, otherwise set sign = 1 and precharge |
| 1 | 0 | 0 (down) | dump and dn if sign = 0, otherwise clear sign and precharge |

When dump is set, the next edge always clears it and ignores the inputs, because that result was decided in the middle of the dump. The period after every dump is therefore a precharge on the same level, and packets of one sign can fire on every second edge (50 MHz). A change of sign happens on an edge that starts a precharge on the new level, and the request is evaluated again one edge later, so sign never moves while dump is high. Idle and precharge behave the same at the next edge, so the dump flip-flop is the whole state of the sequencer. up and dn are registered on the edge that starts the dump and are high for exactly that period.

## Power-down

pwr_on falls on the fourth rising edge after en falls, once en_sync and en_prev are both 0, and on the next edge int_rst, dump, up, dn, rdy and csel are cleared and sign is set. No packet starts once en_sync is 0, so the last strobe can be registered on the second edge after en falls and none later, and a packet already in its dump period finishes with its full strobe. kf_bias and kf_injector take the power-down state from pwr_on.

A pulse of en shorter than one clock period is seen by at most one synchroniser sample, so it never finds en_sync and en_prev equal to its level. A high pulse in power-down leaves pwr_on low, and a low pulse while counting only holds back the next packet for one clock (the comparator still asks for it at the following edge), so neither changes the state of the channel. Before this filter, en reset every flip-flop asynchronously: a low pulse of any length restarted the wake-up, and en falling in a dump cut the strobe short (the enable bench, rows mode_short_low and mode_en_fall_strobe).

## Timing

cmp_hi and cmp_lo have half a clock period, less the comparator and kf_io delays, to reach the flip-flops through at most three gates. A comparator that resolves slowly enough to move its output near the rising edge could leave dump and its strobe in different states. The half period is long against the regeneration time constant of a StrongARM latch (tens of picoseconds), so this case is not covered further.

en is asynchronous to clk. Only en_meta samples it, and en_sync resolves any metastability of en_meta within a clock period before anything else uses it. The kf_ctrl logic needs the clock running while en is low to reach its reset state, which the bench and the readout chip both provide.

## Synthesis

`make` runs scripts/synth.tcl in Yosys and writes build/rtl/kf_ctrl.v (the mapped Verilog) and build/rtl/kf_ctrl.spice. Yosys runs with TMPDIR=/tmp because abc hangs with a long temporary path. The mapping uses the Liberty file sg13g2_stdcell_typ_1p20V_25C. Constants go through sg13g2_tiehi and sg13g2_tielo, and a buffer is inserted wherever two ports would share a net.

scripts/mapped_to_spice.py writes the SPICE subcircuit from the mapped Verilog. It takes the pin order of every cell from the kit's SPICE library and the pin directions from the kit's Verilog models, ties VDD and VSS to dvdd and dvss, names bus bits without brackets (csel[0] becomes csel0) and gives each unconnected output its own net. It stops with an error on a constant, an escaped name, a cell that is not in the kit, an unconnected input or more than 24 flip-flops, and prints the flip-flop, cell and transistor counts. Its tests are in tests/test_mapped_to_spice.py.

## Results

The counts below are of the filtered enable (``make synth``). The delays, currents and CPU times were measured on the earlier netlist with asynchronous reset (754 transistors) and were not run again.


| figure | value | source |
|---|---|---|
| flip-flops | 19 sg13g2_dfrbpq_1 with reset tied off | mapped netlist |
| logic cells | 44, plus 1 sg13g2_tiehi | mapped netlist |
| transistors | 866 | kit SPICE cells |
| clock to dump, up, dn, sign | 0.29 ns to 0.37 ns (slow), 0.19 ns to 0.24 ns (typical), 0.14 ns to 0.17 ns (fast) | transistors, 10 fF loads |
| dvdd current | 33 uA averaged over the packet sequence, 28 uA with en low and clk running | transistors, typical |
| CPU time | 148 s per simulated microsecond with a 0.1 ns step limit, 69 s with 1 ns | ngspice 45, typical, one thread, default tolerances |

The RTL and the mapped netlist (kit Verilog models) were simulated in Icarus with a behavioural integrator and comparator at codes 0, 1, 5 and 7. Wake-up, up and down packets at 20 MHz and 50 MHz, saturation at 50 MHz, sign changes and power-down gave the same output on every clock in both.

build/rtl/kf_ctrl.spice was simulated as transistors for 1.3 us at the typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C) corners, with clk and en through 50 Ohm with 100 ps edges and a fixed comparator pattern switching between 0 V and 1.2 V at every corner (step limit 0.1 ns at typical and 1 ns at all three). The outputs matched the Icarus run of the mapped netlist on all 129 clocks at each corner, and no output left its rail by more than 40 mV between transitions. These transistor runs are not part of the project's benches. Timing is signed off by static timing analysis instead: the flow bench (flow/run.sh, `make flow`) takes kf_ctrl through the kit's stock OpenROAD flow and times it at the slow and fast Liberty corners at 100 MHz with a 5% derate, and the rows flow_setup_slack and flow_hold_slack hold its worst slacks at 0 or more (3.235 ns setup, 0.125 ns hold, doc/runs.rst). That analysis times the flow's own placed and routed netlist, not build/rtl/kf_ctrl.spice, which Yosys maps without placement for the whole-channel decks.
