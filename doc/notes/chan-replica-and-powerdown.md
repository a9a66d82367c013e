# Whole-channel figures at fast: the Qc replica and the power-down reading

In the CI run of commit 37fd434 the whole-channel rows failed at the fast corner on the extracted core: count_rate_1uA 10.53%, count_rate_down 10.93%, function_corners -1.238% and powerdown_current 842 nA, 652 nA of it into vcm. Typical gave 1309 nA of power-down current. Two bench faults explain all four figures. Neither is a fault of the channel.

## The Qc replica

The strobe counts are scaled by Qc from a replica kf_core in the same deck, its summing node on a source at vcm and its charge metered on 1 pF with a 1 GOhm leak. Its OTA was unpowered (vdda and ibias at 0 V).

- With the references held at their levels from time 0 and the supplies ramped, the operating point had sum_r at 0.8 V with vdd at 0 V. The p+ junctions of the injector's sum switches, in n-wells on vdd, were forward-biased. The meter started at -858,600 V, and its decay through the 1 GOhm leak gave qc_up_ff = -26,600 and qc_dn_ff = 26,700 at fast. Their mean was 50 fC.
- With the references ramped as well, the meter starts at zero. But the floating nodes of the unpowered OTA still fall by leakage, and they couple charge into the summing node through the input device's gate: 73.6 fC up and 34.3 fC down at fast, 70.0 fC and 42.9 fC at typical. The decay is close to logarithmic, so the mean of the two packets, taken 100 ns apart, still carries a bias of several fC.
- With the replica's OTA powered (vdda on the supply, 20 uA into ibias), no node floats: 45.17 fC and 45.17 fC at fast, 50.04 fC and 50.01 fC at typical, 54.88 fC and 54.90 fC at slow. The channel's packets at fast are 45.2 fC (bcs capacitors), so the 50 fC used before put the rate 10.7% high, which matches the failed rows.

These figures are from the replica deck alone, cut from the chan decks of commit 37fd434, at each corner with the extracted core.

Fix: the replica is the deck benches/chan_qc.sp, with its OTA powered and every source ramped from 0. scripts/chan_bench.py runs it beside each whole-channel deck (chan_up, chan_down, chan_pd, rate40, overrange, enable), and its qc and cint scale that run's counts. Each long deck also loses a second whole kf_core, which cost 35% of its CPU time: 610 s against 453 s for the first 1.4 us of chan_up at typical.

## The power-down reading

chan_down read the power-down current 150 ns to 240 ns after the supplies reached their levels. With the header off, vdda, the OTA's inner nodes and vout float and fall only by leakage, which is close to logarithmic in time. Cint and the input pair's gates couple that fall into iin and vcm, and iin is held at vcm by the top-plate switches.

In a copy of chan_down at fast that held en low for 2 us, with the references ramped, the vcm current was:

| window | vcm current |
|---|---|
| 200 ns to 290 ns | 2,661 nA |
| 1.0 us to 1.09 us | 483 nA |
| 1.9 us to 1.99 us | 92 nA |

It was still falling at the end. A 1 um clamp from vdda to vss in power-down gave 1,769 nA, 432 nA and 93 nA in the same windows, so a vdda clamp alone does not settle the reading: vout and the OTA's bias lines still float.

The architecture asks for the figure late in a settled transient. The deck benches/chan_pd.sp now starts from the operating point with every supply and reference up and en low, which is the state that a long power-down settles to. It then runs 300 ns with the clock running and averages the pin currents from 100 ns to 300 ns. It gives 142.1 nA at fast (83.8 nA into vdd, 56.1 nA into vcm), 15.4 nA at typical and 3.6 nA at slow, on the extracted core of commit 37fd434. The operating point solved at all three corners. chan_down now wakes at 103 ns, as chan_up does.

## vdda in power-down

The row powerdown_vdda_off holds vdda under 50 mV over the power-down run, to show that the current is read with the header off. The CI run of commit c417c3f gave 6.1 mV at typical, 3.5 mV at fast and 92.9 mV at slow. At slow the off header still leaks more than the vdda domain does, so the settled vdda sits at 93 mV. That is well below any threshold, but above the row.

Attempt 1: a 1 um sg13_lv_nmos clamp from vdda to vss, driven by the header's gate, held vdda at 2.5 mV at fast with the same 142 nA. At slow the operating point of chan_pd then failed ('timestep too small' at the initial time point, on a copy of the run's netlist), so the clamp was left out.

Attempt 2: a 0.15 um by 1 um clamp on the same gate. With the default solver the slow operating point failed in the same way, with the trouble reported at the vcm ammeter node. With ``.option klu``, which the long decks already use, it solved. Without the clamp, klu alone gave the same figures as the default solver at slow (92.93 mV and 3.5945 nA), so the solver does not move the reading. The runs of chan_pd beside the model bench's netlist of commit 0371b6d, with the clamp and klu:

| corner | vdda, mV | power-down current, nA |
|---|---|---|
| typical | 2.67 | 15.7 |
| slow | 2.21 | 4.19 |
| fast | 2.78 | 143.1 |

The clamp met the row in chan_pd, but the clean-clone CI run of commit 826c6d7, which held it, failed three other benches:

- pm at typical found no operating point (every stepping method and then the transient operating point failed). klu carried it at typical and slow but failed at fast, and a nodeset of vdda at vdd failed at typical.
- model_chan at slow stopped on a too-small time step at 173 ns, in the wake-up.
- asymmetry_mismatch read 1.284% in fast sample 6. The clamp is one more device in kf_bias, and the likely reason (not checked) is that the devices after it draw other mismatch values from the same fixed seeds, so the samples are no longer those of attempt 8 in doc/notes/asym-mismatch.md.

The clamp is therefore not in, and the row stands in signoff/pending at 92.9 mV. A further attempt has to be checked on the operating points of pm and the whole-channel decks at every corner, and on the mismatch run, before it is kept.
