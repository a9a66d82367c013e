Kaoflux datasheet
=================

Kaoflux converts the current from a dipole pickup coil into up and down strobes, one for each charge packet Qc that the channel sends back into its summing node. The count rate is I/Qc, 20 MHz at 1 uA and Qc = 50 fC. The core (kf_ota, Cint, the reset switch and kf_injector) is drawn, and every bench that holds it simulates its extracted netlist. The bias, the comparators, kf_io and the synthesised kf_ctrl are simulated from their schematics with junction areas and estimated wire loads, in ngspice on the IHP SG13G2 models. No figure comes from a model yet.

Operation
---------

With en low, the analog supply vdda is off behind the header in kf_bias, kf_ctrl is held in reset, the top plates of the injector hold the summing node at vcm and every strobe is low. After en rises it passes a synchroniser that acts only on two equal clean samples, so a pulse of en shorter than one clock changes nothing. pwr_on then rises and the integrator is held in reset (vout joined to iin through a resistive switch) for 64 clock periods while the bias and the OTA settle. rdy rises when the reset ends, and the first strobe follows after the first ramp from vcm to the edge of the window.

A positive input current makes vout fall. When vout is below vthl at a falling clock edge, kf_ctrl starts an up packet at the next rising edge: for one clock period the top plates of the selected Cinj units join the summing node while their bottom plates step from vrefp to vrefn, which removes Qc = Cinj (vrefp - vrefn) from the summing node. The top plates stay on the summing node for 2 ns to 4.5 ns of the next period, so the OTA settles the largest packet at the slow corner, and then return to vcm for the precharge. A down packet is the same with the bottom plates precharged on vrefn. The strobe is registered on the edge that starts the dump. Packets of one sign can follow every second clock (50 MHz), and a change of sign costs one more clock.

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
     - Deck
   * - Count rate error at +1 uA, 40 up strobes
     - -0.141%
     - 0.012%
     - -0.358%
     - chan
   * - Count rate error at -1 uA, down strobes
     - 0.062%
     - -0.032%
     - 0.313%
     - chan
   * - Count error, +1 uA then -1 uA
     - 0.074%
     - 0.233%
     - -0.111%
     - chan
   * - Input current measured in the coil branch, up and down
     - 999.9 nA, -1000.0 nA
     - 1000.0 nA, -1000.0 nA
     - 999.9 nA, -1000.1 nA
     - chan
   * - Replica packet at code 1, up and down
     - 50.08 fC, 49.93 fC
     - 54.97 fC, 54.88 fC
     - 45.13 fC, 45.06 fC
     - chan
   * - Replica Cint
     - 2.000 pF
     - 2.199 pF
     - 1.801 pF
     - chan
   * - Wake-up, en to the first valid count
     - 1.130 us
     - 1.170 us
     - 1.089 us
     - chan
   * - Power-down current, vdd and references
     - 13.1 nA
     - 4.8 nA
     - 140.2 nA
     - chan
   * - vdd current counting at 20 MHz
     - 0.623 mA
     - 0.414 mA
     - 0.920 mA
     - chan
   * - Count rate error at 2 uA (40 MHz)
     - -0.222%
     -
     -
     - rate40
   * - Packet asymmetry at code 1
     - 0.066%
     - -0.061%
     - 0.689%
     - asym
   * - Packet asymmetry, 10 mismatch samples
     - -0.356% to 0.689%
     - -0.384% to 0.668%
     - -0.239% to 1.198%
     - asym
   * - OTA input offset, 10 mismatch samples
     - -1.38 mV to 1.75 mV
     - -1.56 mV to 1.36 mV
     - -1.13 mV to 2.36 mV
     - asym
   * - Packet charge error, codes 1, 2, 4, 7, both signs, worst
     - -0.446%
     - -0.687%
     - -0.659%
     - qc
   * - Phase margin, integrator loop (dump, precharge)
     - 65.6, 65.2 deg
     - 68.1, 67.6 deg
     - 63.5, 63.1 deg
     - pm
   * - Unity-gain frequency of the integrator loop
     - 79.7 MHz
     - 67.8 MHz
     - 88.0 MHz
     - pm
   * - Phase margin, wake-up reset
     - 64.1 deg
     - 66.7 deg
     - 61.4 deg
     - pm
   * - OTA low-frequency gain
     - 55.5 dB
     - 54.2 dB
     - 56.2 dB
     - pm
   * - OTA supply current
     - 492 uA
     - 333 uA
     - 714 uA
     - asym
   * - Bias start-up after pwr_on
     - 0.090 us
     - 0.094 us
     - 0.082 us
     - startup
   * - OTA bias current
     - 19.8 uA
     - 13.2 uA
     - 29.2 uA
     - startup
   * - Header drop at full load
     - 17.1 mV
     - 18.9 mV
     - 18.7 mV
     - startup

The chan and rate40 figures are from commit 2288ae2, the others from commit 6904135 (asym and qc at the slow corner from commit ac5caa8), each printed by ``signoff sim`` on the schematic. The packet asymmetry misses its 1% limit in one fast mismatch sample and stays in ``signoff/pending`` (doc/notes/asym-fast-kickback.md).

The rate error is f Qc / I - 1 over the last 40 up strobes (or all down strobes after the first), with I measured in the coil branch and the input charge corrected by Cint times the change of vout over the same interval. Qc is the mean of one up and one down packet of a replica kf_injector in the same deck whose summing side is a bench source at vcm. The count error is the signed strobe count times Qc against the signed coil charge from the first to the last strobe, corrected the same way, over the gross coil charge. The power-down figure is the sum of the magnitudes of the currents into vdd and every reference pin with en low and no input, averaged from 200 ns to 290 ns of a transient. Wake-up is the time from en rising to the first strobe whose interval to the next lies within one clock period of Qc/I.

.. image:: plots/chan_typical.png

The plot, drawn by ``make plots`` (scripts/plot_chan.py) from chan at the typical corner of commit 2288ae2, shows vout and the strobes of chan at the typical corner: power-down, the reset after en rises, 40 up strobes at +1 uA and the down strobes after the input reverses.

Not yet shown
-------------

Layout, extraction, the real-number model with its nonlinearity sweep, the logic bench, the OpenROAD flow and the planted faults are not built yet, and the crossings outside CI have not been run. ``signoff/pending`` lists each of them and every figure that misses its limit.
