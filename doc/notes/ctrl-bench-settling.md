# Comparator stand-in that settles too early

The first behavioural integrator used to check kf_ctrl added each packet 3 ns after the rising edge that starts the dump, before the comparator's falling-edge decision. The decision taken in the middle of a dump then already saw the settled output, so a sequencer that acted on that decision still passed every rate and sign check. A copy of the RTL with that fault gave 81 MHz of up strobes at 4 uA (code 1) in the corrected bench, where the design saturates at 50 MHz.

A bench for kf_ctrl must apply the packet after the falling edge of the dump period, so the mid-dump decision sees the output before the packet, and must run one window where the input current exceeds what 50 MHz of packets can return.
