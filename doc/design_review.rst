Design review
=============

Each fault in this table was found in the plan before design work, shown with a concrete failing case, and fixed in the plan or the design. Cases R1 to R10 come from the first reading of the plan and S1 and S2 from a second one. The last column names the deck, printed figure or recorded run that covers each case. A part that is not built yet keeps its case in ``signoff/pending``.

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
