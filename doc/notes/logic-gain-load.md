# dtc_cal: preset gain lost, and a ratio of zero after reset

Two faults of the first dtc_cal showed in the logic bench as a G/N that jumped to 520 and then to
190 while the sequencer was still in bias settle.

The sequencer asked for the preset gain by toggling a request. The request crossed into div_clk
through two flip-flops and was served only when the arithmetic engine was idle, which it is for one
cycle in about thirty. When software disabled and enabled the loop within a few reference cycles,
the two toggles cancelled and the preset was never loaded. The request is now a level: trim mode
3 (preset) keeps G/N equal to the preset over N while the sequencer prepares, and the offset load
of the foreground trim is raised inside the div_clk domain when the foreground mode arrives.

The sequencer's ratio target and the band search's ratio reset to zero. For one cycle after reset,
and again as the search started, the handshake sent N = 0 across, the modulator loaded it and the
rescale divided by zero. The target now resets to the register's reset ratio, and the band search
presents the programmed ratio whenever it is not measuring.
