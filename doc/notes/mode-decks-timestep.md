# Mode decks at the slow corner

The first run of the mode decks at slow (`make modes-corners`, commit 0371b6d) stopped both of them in the wake-up: enable at 41 ns, still on the supply ramp, and overrange at 383 ns, in the 64-clock reset. Each ended on 'timestep too small' with a time step of 6.25e-22 s, and ngspice named the vcm ammeter node as the trouble. rate40, chan and the model bench's channel ran through the same wake-up at slow.

A cut of overrange to 0.6 us on the netlist of that run stopped at the same 382.936 ns with klu, with the default solver and with gmin at 1e-11. A step limit of 0.4 ns or 0.3 ns carried it through at about the same cost for each simulated microsecond, and 0.4 ns also carried enable through 0.2 us.

Fix: overrange and enable run at a 0.4 ns step limit. The figures at every corner in doc/runs.rst are from these decks.
