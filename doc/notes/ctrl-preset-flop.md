# Preset flip-flop on sign

sign must be 1 while en is low, so its flip-flop presets rather than resets. sg13g2_stdcell has no flip-flop with only an asynchronous preset, and the first mapping made it from a reset flip-flop with inverters on D and Q. sign then came from an sg13g2_inv_1 rather than from a flip-flop. That output cannot glitch, but it adds a gate delay on a switch control and breaks the rule that every control of the macro comes straight from a flip-flop.

scripts/kf_ctrl_set_map.v now maps every preset flip-flop to an sg13g2_dfrbp_1 that stores the complement, and takes the output from its Q_N pin. Enable flip-flops are first split into a multiplexer and a plain flip-flop (dfflegalize), since the map only matches plain preset flip-flops. The inverter on D is absorbed into the logic by abc, the netlist came out two cells smaller, and sign is driven by the flip-flop itself.
