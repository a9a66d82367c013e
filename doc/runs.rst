Recorded runs
=============

Run time of chan
----------------

chan simulates 5.05 us of the whole channel, 1,064 transistors of which 754 are the kit standard cells of kf_ctrl. It runs on one ngspice thread at the default reltol with method=gear, which the deck sets because the trapezoidal method stopped with 'timestep too small' during the up strobes (doc/notes/chan-timestep.md).

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
     - Run
   * - typical
     - 25 min 5 s
     - ``signoff sim signoff/kaoflux.toml chan --corner typical``, commit 2288ae2
   * - slow
     - 24 min 51 s
     - ``signoff sim signoff/kaoflux.toml chan --corner slow``, commit 2288ae2
   * - fast
     - 25 min 24 s
     - ``signoff sim signoff/kaoflux.toml chan --corner fast``, commit 2288ae2

The three runs shared the machine with two other simulations. The deck of commit 6904135, with 100 ns less of up strobes and a 0.5 ns step limit, took 21 min 27 s at typical with three simulations sharing the machine, and that of commit a498959 took 25 min 39 s with five. Raising the step limit from 0.5 ns to 1 ns (commit 2288ae2) did not shorten the run, since the step is set by the switching of kf_ctrl and the comparators on every clock edge. chan therefore sits at the 25-minute limit of one whole-channel run and is listed in ``signoff/pending`` until the deck or the logic is shortened. ``.ci/run`` prints its own wall time at the end. On this 8-core machine a whole run of commit cfca617 took 1,533 s, with 96 min of CPU in all.

Convergence
-----------

``make converge`` runs chan at the typical corner with gear at the default reltol and again with reltol = 1e-4, and prints the rate, count and wake-up figures of both.

The two runs below are of the chan deck of commit 2288ae2 at the typical corner. The run at the default reltol is ``signoff sim signoff/kaoflux.toml chan --corner typical``, and the one at reltol 1e-4 is the same run.sp with only the option line changed, as ``make converge`` does. The tighter run took 54 min 23 s of CPU against 25 min 5 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-3 (default)
     - reltol 1e-4
     - Change
   * - rate_error_pct
     - -0.141
     - -0.182
     - -0.041
   * - rate_error_dn_pct
     - 0.062
     - 0.135
     - 0.073
   * - rate_sign_diff_pct
     - 0.204
     - 0.318
     - 0.114
   * - count_error_pct
     - 0.074
     - 0.047
     - -0.027
   * - wake_us
     - 1.1295
     - 1.1295
     - 0.0000

The rate and count errors move by less than 0.1%, so CI runs at the default tolerance. The difference between the signs moves by 0.11%, which is small against its 1% limit but shows that the sign figures carry about 0.1% of simulator error.
