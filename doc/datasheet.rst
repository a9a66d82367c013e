Kaoflux datasheet
=================

Kaoflux converts the current from a dipole pickup coil into up and down strobes, one for each charge packet Qc that the channel sends back into its summing node. The count rate is I/Qc, 20 MHz at 1 uA and Qc = 50 fC. The core (kf_ota, Cint, the reset switch and kf_injector) is drawn, and every bench that holds it simulates its extracted netlist. The bias, the comparators, kf_io and the synthesised kf_ctrl are simulated from their schematics with junction areas and estimated wire loads, in ngspice on the IHP SG13G2 models. The model rows come from the real-number model on parameters that the model bench takes from block runs at the same corner.

Operation
---------

With en low, the analog supply vdda is off behind the header in kf_bias, kf_ctrl is held in reset, the top plates of the injector hold the summing node at vcm and every strobe is low. After en rises it passes a synchroniser that acts only on two equal clean samples, so a pulse of en shorter than one clock changes nothing. pwr_on then rises and the integrator is held in reset (vout joined to iin through a resistive switch) for 64 clock periods while the bias and the OTA settle. rdy rises when the reset ends, and the first strobe follows after the first ramp from vcm to the edge of the window.

A positive input current makes vout fall. When vout is below vthl at a falling clock edge, kf_ctrl starts an up packet at the next rising edge: for one clock period the top plates of the selected Cinj units join the summing node while their bottom plates step from vrefp to vrefn, which removes Qc = Cinj (vrefp - vrefn) from the summing node. The top plates stay on the summing node for 2 ns to 4.5 ns of the next period, so the OTA settles the largest packet at the slow corner, and then return to vcm for the precharge. A down packet is the same with the bottom plates precharged on vrefn. The strobe is registered on the edge that starts the dump. Packets of one sign can follow every second clock (50 MHz), and a change of sign costs one more clock.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Level
     - Use
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
     - analog supply, always on; vdda behind the header in kf_bias feeds the OTA, comparators and bias core
   * - dvdd, dvss
     - supply
     - 1.08 V to 1.32 V
     - kf_ctrl and kf_io, within 0.1 V of vdd
   * - iin
     - analog in
     - vcm
     - summing node
   * - vcm
     - reference
     - 0.80 V
     - OTA reference, top-plate precharge level, coil return
   * - vrefp, vrefn
     - reference
     - 1.00 V, 0.20 V
     - bottom-plate levels
   * - vthh, vthl
     - reference
     - 0.85 V, 0.55 V
     - integrator output window
   * - clk
     - digital in
     - 100 MHz
     - comparators and kf_ctrl
   * - en
     - digital in
     - 
     - high converts, low powers the analog part down and resets the logic
   * - qsel[2:0]
     - digital in
     - 1 to 7
     - Qc = 50 fC times qsel, read at wake-up
   * - up, dn
     - digital out
     - one clock
     - retimed strobes, one per packet
   * - rdy
     - digital out
     - 
     - wake-up done

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd, dvdd
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs

References come through 50 Ohm from 1 nF decoupled sources: vcm 0.80 V, vrefp 1.00 V, vrefn 0.20 V, vthh 0.85 V, vthl 0.55 V. clk is 100 MHz and clk and en come through 50 Ohm with 100 ps edges. Outputs are loaded with 200 fF. The coil is an EMF in series with 1.6 kOhm and 10 MOhm, returning to the vcm source, and the input current is measured in the coil branch.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Netlist and run
   * - Count error, +1 uA then -1 uA (chan)
     - 0.164%
     - 0.149%
     - 0.081%
     - extracted core, CI of 072d798
   * - Rate error at +1 uA, 40 up strobes (chan)
     - -0.074%
     - -0.218%
     - -0.120%
     - extracted core, CI of 072d798
   * - Rate error at -1 uA, down strobes (chan)
     - 0.080%
     - 0.218%
     - 0.204%
     - extracted core, CI of 072d798
   * - Rate error at 2 uA, 40 MHz (rate40, end of overrange)
     - -0.141%
     - -0.028%
     - -0.401%
     - extracted core; typical CI of 072d798, slow and fast make modes-corners at 5bb9e52 (its own deck then)
   * - Wake-up, en to the first valid count (chan)
     - 1.159 us
     - 1.200 us
     - 1.129 us
     - extracted core, CI of 072d798
   * - Active supply current at 20 MHz (chan)
     - 0.767 mA
     - 
     - 
     - extracted core, CI of 072d798
   * - Power-down current, vdd and reference pins (chan)
     - 15.4 nA
     - 3.6 nA
     - 142.1 nA
     - extracted core, CI of 072d798
   * - Packet charge, code 1 up and down (chan_qc)
     - 50.04 fC, 50.01 fC
     - 54.88 fC, 54.90 fC
     - 45.17 fC, 45.17 fC
     - extracted core, CI of 072d798
   * - Asymmetry at code 1 (asym)
     - 0.177%
     - 0.068%
     - 0.339%
     - extracted core, CI of 072d798
   * - Asymmetry, 10 mismatch samples a corner (asym)
     - -0.87% to 0.67% over the 30 samples
     - 
     - 
     - extracted core, CI of 072d798
   * - Worst packet charge, codes 1 to 7 (qc)
     - -0.84%
     - -1.07%
     - -0.79%
     - extracted core, CI of 072d798
   * - Phase margin, integrator loop (pm)
     - 64.4 deg
     - 68.6 deg
     - 62.4 deg
     - extracted core, CI of 072d798
   * - Phase margin, reset loop (pm)
     - 63.0 deg
     - 67.2 deg
     - 60.0 deg
     - extracted core, CI of 072d798
   * - Least OTA gain over 0.5 V to 0.9 V (ota)
     - 80.2 dB
     - 79.6 dB
     - 68.9 dB
     - kf_ota and Cint, CI of 072d798
   * - Bias start from zero current (startup)
     - 0.089 us
     - 0.097 us
     - 0.086 us
     - kf_bias, CI of 072d798
   * - Model against transistors at +1 uA, 40 up strobes (chan)
     - 0.046%
     - 0.231%
     - 0.062%
     - model and extracted core, CI of 072d798
   * - Model nonlinearity, 10 nA to 1 uA, residue corrected, worse sign (model)
     - 0.070%
     - 0.035%
     - 0.104%
     - model, CI of 072d798
   * - Packet gain 20 ns and 50 ns after the previous packet (model)
     - 0.99994, 0.99993
     - 0.936, 1.00004
     - 1.00012, 1.00011
     - extracted core, CI of 072d798
   * - Summing-node leakage, mean over the window (model_leak)
     - 68 pA
     - 33 pA
     - 463 pA
     - extracted core, CI of 072d798
   * - Core area (make layout)
     - 31,395 um2
     - 
     - 
     - drawn core, CI of 072d798

The packet charge of a code-7 up packet at slow misses its 1% limit and stands in ``signoff/pending``, with the best figure of its attempts in doc/notes/injector-extracted-timing.md. The mode decks are described under Overrange and mode changes below.

.. image:: plots/qc_codes.png

The packet charge error of the qc bench at codes 1, 2, 4 and 7, up and down, against 50 fC a unit scaled by the corner's cap_cmim, with the 1% limits. scripts/plot_qc.py drew it (``make plots``) from the qc bench of the CI run of commit 072d798.

.. image:: plots/loop_gain.png

The loop gain of the pm bench at each corner, with the integrator loop in the dump (solid) and precharge (dashed) configurations and the reset loop (dotted). The phase is drawn plus 180 deg, so it reads as margin, and the dots mark the unity-gain frequency and phase margin that the deck prints. scripts/plot_loop.py drew it (``make plots``) from the pm bench of the CI run of commit 072d798.

The rate error is f Qc / I - 1 over the last 40 up strobes (or all down strobes after the first), with I measured in the coil branch and the input charge corrected by Cint times the change of vout over the same interval. Qc and Cint come from chan_qc, a kf_core of the same netlist beside each whole-channel deck, whose summing node is held at vcm by a metered source with vout held at the same level and its OTA powered. Qc is the mean of one up and one down packet. The count error is the signed strobe count times Qc against the signed coil charge from the first to the last strobe, corrected the same way, over the gross coil charge. The power-down figure is the sum of the magnitudes of the currents into vdd and every reference pin with en low, no input and the clock running, averaged over 200 ns of a run that starts from the power-down operating point, which is the state a long power-down settles to. Wake-up is the time from en rising to the first strobe whose interval to the next lies within one clock period of Qc/I.

The model's agreement is its residue-corrected rate error over the 40 up strobes of chan_run at +1 uA less that of the transistor channel, both against the Qc and Cint of chan_qc. chan runs the model's block decks beside chan_run and runs the model on the same input, enable time and clock phase up to the reversal. The sweep runs both signs, each with its own code-1 Qc, and its points are corrected by the integrator residue in the same way. The row takes the worse of the two signs. The model gives each packet a gain by its spacing from the one before, read by model_int and model_int_groups against a packet with no predecessor in 1 us. The summing-node leakage sets the fitted offset of the model (about -10 kHz for up and +10 kHz for down at fast, 4.6% of the reading at 10 nA), which the gain-and-offset fit takes out of the nonlinearity. doc/notes/model-design.md gives the model's equations and where each parameter comes from.

.. image:: plots/rate_sweep.png

The model's up count rate against the input from 10 nA to 1 uA at each corner, and the deviation of each point of both signs from its sign's fitted gain and offset in % of reading. scripts/plot_rate.py drew it (``make plots``) from the model bench of the CI run of commit 072d798. The fitted offset takes out the summing-node leakage. The largest deviations are at 10 nA, where the fitted offset weighs most: 0.07% above the fit at typical and 0.10% under it at fast. They follow from deviations of about 1e-4 of the packet gains at 50 ns and 100 ns, the resolution of model_int (doc/runs.rst), since the 1 uA point has the most leverage on the fit.

.. image:: plots/chan_typical.png

The plot shows vout of chan_run at the typical corner on the extracted core, with the window thresholds and the strobes: power-down, the reset after en rises, 48 up strobes at +1 uA, the last at the reversal, which the up rate leaves out, and 13 down strobes after the input reverses to -1 uA at 3.6 us. scripts/plot_chan.py drew it from chan at the typical corner of the CI run of commit 072d798.

Overrange and mode changes
--------------------------

Above full scale the channel fires a packet on every second clock, 50 MHz, and vout runs outside the window while the excess charge is held on Cint. Once the input falls back in range, the held charge is counted out at up to 50 MHz, so no packet is lost in the residue-corrected count. en is sampled by a synchroniser that needs two equal samples, so a pulse of en shorter than a clock, high or low, changes nothing. When en falls during a dump the dump and its strobe end normally, no strobe follows while en is low, and the next wake-up is a full one. qsel is read at wake-up only, and qsel = 0 counts as code 1.

The figures are from the overrange and enable decks of the rate40 bench on the whole channel with the extracted core: typical in the CI run of commit 072d798, slow and fast in ``make modes-corners`` at commit 5bb9e52, outside CI, when the 2 uA rate had a deck of its own and overrange ended at 2.5 us. The code figures are the residue-corrected packet charge over 50 fC, so they follow the corner's cap_cmim.

.. list-table::
   :header-rows: 1

   * - Case
     - Typical
     - Slow
     - Fast
   * - Strobes with no input through the wake-up
     - 0
     - 0
     - 0
   * - Strobe rate at 3 uA, code 1
     - 50.0 MHz
     - 50.0 MHz
     - 50.0 MHz
   * - Count error from the 3 uA episode to the end of the 1 uA run after it
     - 0.169%
     - **1.646%**
     - 0.069%
   * - Code with qsel = 0
     - 1.001
     - 1.100
     - 0.904
   * - Code after qsel moves from 1 to 2 while counting
     - 1.001
     - 1.100
     - 0.904
   * - Code after the next wake-up with qsel = 2
     - 1.999
     - 2.200
     - 1.805
   * - Strobe of the dump during which en falls
     - 10.08 ns
     - 10.12 ns
     - 10.06 ns
   * - Strobes while en is low
     - 0
     - 0
     - 0
   * - pwr_on after a 5 ns en pulse in power-down
     - 0
     - 0
     - 0
   * - Second wake-up, en to the first valid count at code 2
     - 1.152 us
     - 1.193 us
     - 1.122 us
   * - rdy drops after a 5 ns low en pulse while counting
     - 0
     - 0
     - 0

The count after overrange misses its 1% row at slow. Above full scale the packets follow every second clock, 20 ns apart, and at slow a packet that comes 20 ns after the one before carries 6.4% less charge than an isolated packet (packet_gain_20ns of the model bench), while every packet 30 ns or more after the one before is within 0.01%. Each short packet is still counted in full, so while the input is above full scale the count runs ahead of the input. The OTA has 20 ns to settle a 25 mV step, so its settling does not explain a loss of that size. The likely cause is the injector's precharge timing: at slow the top plates are held on the summing node 4.5 ns into the precharge period, which leaves about 1 ns of precharge between packets at 50 MHz (doc/notes/injector-extracted-timing.md). Which node fails to return to its precharge level has not been probed. The row is held at typical in CI, and the slow figure stands in ``signoff/pending``.

Noise
-----

The noise figures are an estimate from a .noise analysis, since ngspice has no periodic noise analysis and its devices make no noise in a transient. The analysis holds the extracted core in precharge between packets, with kf_bias, the comparators, the coil's 1.6 kOhm, the 10 MOhm input resistor and the references through 50 Ohm. The packet noise is the kT/C of the code-1 unit sampled twice, in precharge and at the end of the dump, sqrt(2kTC) at the corner's temperature and capacitance. The figures are from ``signoff sim signoff/kaoflux.toml noise --corner NAME`` at commit 83167f8 (doc/runs.rst).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Input current noise at 10 kHz
     - 0.044 pA/sqrt(Hz)
     - 0.040 pA/sqrt(Hz)
     - 0.049 pA/sqrt(Hz)
   * - Input current noise at 1 MHz
     - 0.39 pA/sqrt(Hz)
     - 0.38 pA/sqrt(Hz)
     - 0.41 pA/sqrt(Hz)
   * - Input current noise, 10 Hz to 10 MHz
     - 6.7 nA rms
     - 6.7 nA rms
     - 6.9 nA rms
   * - Charge noise of a code-1 packet
     - 142 e rms (455 ppm)
     - 137 e rms (399 ppm)
     - 147 e rms (524 ppm)

At low frequencies the 10 MOhm input resistor sets the input noise (40.7 fA/sqrt(Hz) at 27 C). Above about 100 kHz the noise rises in proportion to frequency, as the OTA's input voltage noise drives the capacitance on the summing node, so the band up to 10 MHz, half the 20 MHz count rate, is set by the OTA. The packet figure in ppm is against the corner's code-1 packet. The OTA noise sampled with each packet, the comparators' decision noise and clock jitter are not in these figures.

Layout
------

.. image:: plots/kf_core_layout.png

The drawn core (layout/kf_core.py, picture from scripts/plot_layout.py): decoupling capacitors and Cint in the left column, the Cinj array in a 3 by 3 common centroid with a ring of dummy units at the top, the injector's gate rows with shielded top-plate and bottom-plate routes in the middle, and the OTA at the bottom with its input pair, sources, cascodes and mirror interdigitated with dummies. DRC and LVS are run by ``signoff run signoff/core.toml``.

Conversion control
------------------

kf_ctrl passes every check of the logic bench around the real-number model and leaves no output unknown after eight clocks with en low (CI of 072d798). It runs at 100 MHz through the kit's stock OpenROAD flow with no routing or antenna violation, 3.235 ns of setup slack and 0.125 ns of hold slack over the slow and fast Liberty with a 5% derate (same run). doc/notes/model-design.md lists the checks.

Not yet shown
-------------

``signoff/pending`` lists each missing part and every figure that misses its limit.
