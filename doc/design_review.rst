Design review
=============

Each fault in this table was found in the plan before design work, shown with a concrete failing case, and fixed in the plan or the design. Cases R1 to R10 come from the first reading of the plan and S1 and S2 from a second one. Cases C1 to C4 come from the review of the first working channel, run on its schematic at the corners and crossings, and C5 to C7 were found while closing them. Cases D6 and D7 come from the review of the drawn core and the model; the other cases of that review (D1 to D5, D8) are circuit and layout work and stand in ``signoff/pending`` until they are built. The last column names the deck, printed figure or recorded run that covers each case. A part that is not built yet keeps its case in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The integrator has no DC feedback but Cint, so an open-loop AC run sees a railed second stage and reports a false margin or none.
     - Blocks phase_margin, can pass it falsely
     - A slow bench servo on the coil source holds vout at 0.7 V. The pm deck prints the operating-point vout and prints no margin when it lies outside 0.5 V to 0.9 V.
     - ``pm.vout_op``; rows phase_margin and phase_margin_reset
   * - R2
     - Equal up and down counts give a function figure of zero by construction, and a swap of up and dn leaves it unchanged.
     - Blocks function_typical and function_corners
     - Unequal +1 uA then -1 uA run, signed count from the first to the last strobe against the signed coil charge, corrected by Cint times the change of vout, over the gross coil charge.
     - ``chan.count_error_pct`` (tested on a swapped record in ``tests/test_chanmeas.py``); the planted logic fault that swaps up and dn is pending
   * - R3
     - The CPU estimate scaled only the logic. The whole channel at reltol 1e-4 takes about an hour, beyond the CI budget.
     - Blocks the CI time
     - CI runs at default tolerances. ``make converge`` runs chan once at typical with gear and reltol 1e-4 and compares the figures.
     - ``make converge``, recorded in ``doc/runs.rst`` (rate and count errors move by under 0.05%); CPU time of chan in ``doc/runs.rst``; ``.ci/run`` prints its own time
   * - R4
     - With a 0.6 V step and pair-only offset sizing, ten mismatch samples all pass with 23% probability, and the rate budget had no offset line.
     - Blocks asymmetry_mismatch
     - Vstep of 0.8 V (vrefn 0.2 V, Cu 62.5 fF). The whole OTA input offset is sized for 0.8 mV sigma. The rate budget carries 0.1% for offset.
     - Row asymmetry_mismatch (10 samples at typical in CI); ``asym.vos_mv`` prints each sample's offset; the same samples at the fast corner miss (``asymmetry-mismatch-fast`` in ``signoff/pending``)
   * - R5
     - A coil returned to vss gives an input current 17% low and a false input at zero dB/dt.
     - Blocks rows that take I as nominal
     - The coil returns to vcm. Every rate figure uses the current measured in the coil source.
     - ``chan.iin_up_na`` and ``chan.iin_dn_na`` beside the rate figures
   * - R6
     - In power-down the reference pins forward-bias PMOS junctions into the unpowered vdda, so current flows from the references while the vdd figure looks good.
     - Blocks powerdown_current as specified
     - Switch drivers and every PMOS well touching a pin sit on always-on vdd. The summing node is held at vcm. The figure sums the magnitudes of the currents into vdd and every reference pin.
     - Row powerdown_current at the fast corner; ``chan.idd_pd_*_na`` for each pin
   * - R7
     - At ss and ff with 1.08 V and 85 C the input pair keeps almost no drain-source margin above weak inversion, and the gain falls to about 50 dB.
     - Costs margin at the crossings
     - Header drop at most 20 mV at the slow corner, PMOS load at 0.45 V or less, pair drain-source voltage at least 130 mV.
     - ``make crossings`` (pending)
   * - R8
     - In wake-up reset the OTA drives the 2 pF pin at unity feedback with an estimated 14 to 31 degrees of margin, and ringing can start false strobes.
     - Costs margin, stability not shown
     - The pm deck also breaks the loop in the reset configuration, held to 45 degrees.
     - Row phase_margin_reset
   * - R9
     - With one assumed pole, settling at code 7 looked fine. A two-stage response at 60 degrees needs 9.7 ns for 0.2%.
     - Costs margin
     - Design point of about 70 degrees at the slow corner, 490 uA for the OTA at typical.
     - Rows packet_charge_code7_up and packet_charge_code7_down (qc deck, every corner); row active_current; ``make crossings`` (pending)
   * - R10
     - The header driver's pull-down NMOS at L = 0.5 um leaks 83 nA per um at the fast corner, so 2.4 um of it reaches the 200 nA row.
     - Costs margin
     - Every NMOS that is off on vdd in power-down is of minimum width at L = 0.13 um, or two in series.
     - Row powerdown_current at the fast corner
   * - S1
     - The rate row uses up strobes alone and the asymmetry deck fires isolated packets with bench controls, so a 6% loss on every down packet at full rate reads as 0.9% in the count figure and passes every row.
     - Blocks the sign symmetry at rate
     - The chan deck also computes the residue-corrected rate error from the down strobes alone.
     - Rows count_rate_down and count_rate_sign_difference (``chan.rate_error_dn_pct``, ``chan.rate_sign_diff_pct``) at every corner
   * - S2
     - Every transistor row runs at code 1 and Qc comes from a replica of the same injector, so swapped weights (code 2 delivering 200 fC) or an unsettled code 7 dump pass every row.
     - Blocks the packet size
     - The qc deck fires one 10 ns dump of each sign at codes 1, 2, 4 and 7 in kf_core and compares the delivered charge with 50 fC times the code, scaled by the corner's measured cap_cmim unit.
     - Rows packet_charge_code1_up to packet_charge_code7_down at every corner
   * - C1
     - The OTA gave 54 dB to 56 dB, least at the top of the window and at hot, low supply, so a code-1 down packet landed 1.049% short at ff, 1.08 V, 85 C, and the qc deck fired every packet near 0.80 V instead of from the window edges.
     - Blocks packet charge and asymmetry at the crossings
     - Folded-cascode first stage with the NMOS pair at vcm (64 dB or more at every corner and crossing), and qc fires down packets from 0.87 V and up packets from 0.53 V, as the channel does. The pin levels are unchanged.
     - Rows ota_gain_window and its three crossing rows (ota deck); packet_charge rows at every corner on the extracted core; ``make crossings``
   * - C2
     - The asymmetry reached 1.198% in fast mismatch sample 6. The OTA offset sigma was 1.02 mV at ss 85 C and comparator reset kickback added 0.32% at fast.
     - Blocks asymmetry_mismatch
     - Isolating stage and clocked dummies in kf_comparator (kickback 13 to 16 times smaller), offset sigma 0.8 mV to 0.9 mV, the OTA's systematic offset cancelled by a 1.75% mirror ratio, and the top-plate switches opened on a squared edge (doc/notes/asym-mismatch.md).
     - Row asymmetry_mismatch, 10 samples at every corner, on the extracted core; ``cmp.cmp_kick_mv``
   * - C3
     - With the start-up device removed, the startup deck still showed a start in 0.189 us, and start_ramp_ok was judged by no row.
     - Hides a dead start-up
     - A third kf_bias starts from its zero-current state with vdda up. start_us is printed only for cores that start from zero into the range of every corner.
     - Row bias_startup with the planted fault tests/faults/no_bias_startup.patch; row bias_start_during_ramp
   * - C4
     - chan took 25 CPU minutes and set the CI critical path at 1,170 s before the extracted core, 30 mismatch samples and the model were added.
     - Blocks the CI time
     - chan runs its decks side by side (40 up strobes, the reversal with the down strobes, power-down from its operating point, and the Qc replica). The figures keep their meaning.
     - CPU time of each deck and the CI wall time in doc/runs.rst
   * - C5
     - en reset kf_ctrl asynchronously, so a low pulse shorter than a clock restarted the wake-up and en falling in a dump cut its strobe short.
     - Loses counts and state on a glitch of en
     - en is synchronised, filtered over two clean samples, and resets the logic synchronously. No packet starts once en has been seen low.
     - Rows mode_en_fall_strobe, mode_en_low_strobes, mode_short_high and mode_short_low (enable deck)
   * - C6
     - On the first drawn core the Cinj top plates coupled up to 13 fF to their own and other bottom plates and gate nets (packets up to 20% large), and the late bottom-plate step left the largest packet 6.8% short at slow.
     - Blocks packet charge and rate on the extracted core
     - Shielded top-plate and bottom-plate routes, the unit trimmed for its drawn fringe, the top plates held on the summing node into the precharge period, and the OTA compensation set on the extracted core.
     - packet_charge, asymmetry and phase_margin rows on the extracted core; the planted layout fault tests/faults/cinj_unit_wrong_bit.patch
   * - C7
     - The Qc replica in the whole-channel decks had its OTA unpowered, so its floating nodes coupled charge into the metered summing node (a mean of 50 fC at fast, where the packets are 45.2 fC), and chan_down read the power-down current 150 ns after a supply ramp, while the vdda domain and vout were still falling (842 nA at fast). The rate rows failed at fast by 10.5%.
     - Blocks the rate and power-down rows at fast
     - The replica is its own deck (benches/chan_qc.sp) with its OTA powered and every source ramped from 0, run beside each whole-channel deck. The power-down figure comes from benches/chan_pd.sp, which starts from the settled power-down operating point (doc/notes/chan-replica-and-powerdown.md).
     - Rows count_rate_1uA, count_rate_down, function_corners and powerdown_current at every corner they name; ``chan.qc_up_ff`` and ``chan.qc_dn_ff`` printed
   * - D6
     - The nonlinearity row depended only on the packet-gain table, and the model's tests passed with the table removed. The table was a four-packet burst ratio applied to every packet, so it understated a per-packet deficit by a quarter. It was taken on the up sweep only, while the agreement ran the down path, and it stopped at 100 ns.
     - The model row could pass for the wrong reason
     - benches/model_int.sp reads each packet against one with no predecessor in 1 us, at 500, 200 and 100 ns one packet at a time, and benches/model_int_groups.sp at 50, 30 and 20 ns as four packets behind an opening packet of known gain, for both signs (scripts/model_bench.py, ``packet_gains``). The sweep runs both signs with their own Qc, and the worse of the two is the figure. The low comparator's offset enters with its sign, and the reset level is named as such (``reset_offset``).
     - Tests ``test_spacing_gain`` and ``test_each_sign_has_its_own_charge`` of the model, ``PacketGains`` of the bench; row nonlinearity on both signs with ``model.packet_gain_50ns`` printed; the planted fault below
   * - D7
     - The model bench ran its own whole channel (about 1,000 CPU seconds a corner), so a planted fault on a model row would have added about 18 minutes to CI, and no fault moved a model figure.
     - Blocked the model fault and the CI time
     - chan runs the model's block decks beside its whole-channel decks and runs the model on chan_run's input up to its reversal, so model_agreement_pct comes from chan. The model bench holds only block decks and the sweep.
     - Row model_agreement (``chan.model_agreement_pct``); row nonlinearity with the planted fault tests/faults/injector_vcm_switch_long.patch
