# Kick bench time step above 600 nA

The model bench runs the kick deck at seven input levels. At tt the run at 632 nA stopped at 4.201 us, one step after `sel_in` closes, with "timestep too small" (trouble reported at the LSB-scale source). The 600 nA run stopped at the same point, while 2 nA to 200 nA and 2 uA ran through.

The deck allowed a largest step of 20 ns. With 10 ns the 632 nA run completes, and so do the same deck with `rshunt = 1e14` or with trapezoidal integration, so the stop was the solver's step control at the switch edge and not the circuit. The deck now takes at most 10 ns a step. The 2 nA kick at tt reads 0.040 LSB with the old step and 0.041 LSB with the new one.
