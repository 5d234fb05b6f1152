# logic: duty error from the detector offset

The duty loop settles on the code where dcc_out changes, so the detector's own offset is left in the
clock's duty. In `benches/logic.py` with the placeholder dcc_det sigma of 1 % of duty, the cases at
+3 and -3 sigma end with a duty error of up to 3.17 % (plant model at tt, 0.23 % a code), against the
2 % duty error budget at the final muxes after DCC. The loop itself lands on the code that the plant
predicts in every case.

No change was made to the logic, because the fix lies in the detector. Its offset sigma must stay under
about 0.6 % of duty for a 3 sigma error with one code step to fit in 2 %. The bench prints the figure
as duty_error_max_pct and takes the sigma from `--dcc-sigma`, so the measured value can replace the
placeholder.

With the measured sigmas of 20 fixed-seed mismatch samples of `benches/comparators.py` at tt (cal_cmp 0.40 % of resistance, dcc_det 0.24 % of duty), now the bench's defaults, the largest duty error over the +-3 sigma cases is 0.87 % (duty_error_max_pct, plant model at tt), inside the 2 % budget.
