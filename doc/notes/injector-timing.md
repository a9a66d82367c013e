# Bottom-plate delay

The first cut delayed the bottom plates behind the top-plate phases with a chain of weak-pull-up inverters, so that each edge of dump passed two slow rises. The chain took about 2.5 ns of the 10 ns dump at the typical corner before the bottom plates stepped, and the summing node was still 2 mV from its final level when the dump ended.

The bottom plates now follow a set-reset latch, set when the sum phase rises and reset when the vcm phase rises, with two inverters behind it. They step about 1 ns after dump rises, once the top plate is on the summing node, and step back only after the top plate is on vcm again.
