# driver: the blocks bench's static idle check

The driver bench used to end with two operating points of the final-mux and driver deck, active and in idle, and printed the residual and the common-mode shift from them as blocks figures. No row read them: the idle rows read the idle bench.

In the clean-clone signoff run at commit 7091b5f, after the driver's bias gates and the main idle pair had changed, the idle operating point failed at ss_hot ("timestep too small", a NaN on the branch of a level-shift MIM, trouble named at the pre predriver's pair). It had converged at tt, ss_cold and ff_cold in the same run. A failed run voids the whole blocks bench at that corner, and with it every driver and model row there.

The idle bench had met the same fragility and starts from power-up in a transient instead (idle-short-bench.md), so the idle figures already come from a run that does not depend on this operating point. The static check was removed from the driver bench, which now runs six jobs.
