* Backward Euler for every converter deck. Under trapezoidal and second-order gear
* integration, runs stopped with 'timestep too small' at switching events, and small
* changes moved the stops; backward Euler is the one setting under which none has
* stopped (design notes, converter simulation). The first step of tran comes from the
* configuration's first_step, so that the robustness run can change it everywhere.
.option method=gear maxord=1
* KLU orders the converter's matrix with far less fill-in than Sparse 1.3 at slow_cold.
* Block benches with .noise keep Sparse, because KLU breaks .noise.
.option klu
