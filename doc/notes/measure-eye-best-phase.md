# Best phase of a flat-topped eye

On a waveform whose settled levels are flat, the eye opening is equal over a
range of phases, and `eye` reports the earliest of them as `best_phase`. A
unit test with skewed edges (rising edges 0.2 UI early) gave a best phase of
0.11 UI, at the start of the plateau, where a centred value of about 0.4 UI
had been expected. The height and the width are unaffected. The test now
accepts any phase of the plateau, and a separate test pins the tie rule.

A testbench that resamples such a noise-free record at `best_phase` for
`compare_bits` lands at the edge of the plateau, which is open but has no
margin against a small error in `start`. Records with ISI or ripple have a
single peak and are not affected.
