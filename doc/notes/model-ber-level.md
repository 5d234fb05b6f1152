# model: the BER level of the statistical eye

The statistical eye's BER comparison could be set ten times too high or too low and every model test still passed. The only test with random jitter used 0.5 ps rms, where a tenfold BER moves the eye width by 0.0035 UI, inside that test's 0.01 UI tolerance. The tap search was tested only against pulses whose best codes had not been worked out.

Two known-answer tests now hold both (`tests/test_model.py`):

- A single one-UI rectangular cursor with 5 ps rms of random jitter and no DJ. With random data a crossing is an error only when the neighbouring bit differs, so the width at a BER b is 1 - 2 sigma Q^-1(2b) / UI: 0.3063 UI at 1e-12 and 0.3396 UI at 1e-11. The model gives 0.3025 and 0.3375 UI on its 0.25 ps phase grid, and 0.30625 UI at 1e-12 on a 0.125 ps grid. The textbook 1 - 2 sigma Q^-1(b) / UI (7.034 at 1e-12, 0.2966 UI) counts every bit as a transition and is not what the model computes.
- Rectangular tap pulses through a first-order lag whose tail falls to a quarter each UI. A post code p with main m cancels every cursor from the second post-cursor on when p = m / 4, which with 50 units is post 10 and main 40, and the noise-free eye there is 480 mV against 400 mV for the best code with the post tap of the tail's own sign (post 0).

Applied to a copy of `intrel/model.py`, a BER ten times too high or too low, a search that keeps the worst candidate and a post tap added with the wrong sign each fail these tests. The model itself was not changed for this, apart from the search being split out of `choose_taps` as `best_codes` so that a test can hand it far-end pulses of a known channel.
