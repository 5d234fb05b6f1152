# power: the window ran one word short

The first run of `benches/power.py` at tt (work tree on commit 4423961, a two-word window) failed with "wclk rose 3 times after the clock started, 4 needed" after 198 CPU s.

The word source raises done at a fixed count of wclk rises, and the run stops there. wclk also rose once at 0.93 ns, while vdd ramped and before the clock started, as the lane bench already notes. The word source counted that rise, so done came one word before the window closed.

The bench now asks the word source for done one word after the window's last rise, counting the rise in the ramp (`done_word` is the idle exit word plus one plus the window's words). At a corner where wclk does not rise during the ramp, the run goes on for one more word, which costs about 30 CPU s. The window itself is found from the recorded idle and wclk, never from the word count.
