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
     - CHAN_TYP_CPU
     - ``signoff sim signoff/kaoflux.toml chan --corner typical``, commit CHAN_COMMIT
   * - slow
     - CHAN_SLOW_CPU
     - ``signoff sim signoff/kaoflux.toml chan --corner slow``, commit CHAN_COMMIT
   * - fast
     - CHAN_FAST_CPU
     - ``signoff sim signoff/kaoflux.toml chan --corner fast``, commit CHAN_COMMIT

Every corner stays under the 25 minutes allowed for one whole-channel run, so the deck was not shortened. ``.ci/run`` prints its own wall time at the end.

Convergence
-----------

``make converge`` runs chan at the typical corner with gear at the default reltol and again with reltol = 1e-4, and prints the rate, count and wake-up figures of both.

CONVERGE_RESULT
