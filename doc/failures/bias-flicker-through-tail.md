# Bias mirror flicker reaches every tail source

The plan gave the bias block's noise under 1 ps of jitter, because the tail
sources' gate line is filtered below 100 kHz. The jitter estimate of the
`model` bench gives 3.5 ps from the bias at tt (6.9 ps in all, against the
5 ps design target), and the first run of the estimate gave 4.8 ps
(`signoff sim signoff/ovesta.toml model --corner tt`, model estimate on
schematic block runs).

The noise is flicker of the bias block's mirror pair, which lies below the
filter's corner of about 58 kHz and so passes to every tail source, where
the ring's gain turns it into frequency noise that the loop suppresses only
above its integral corner. The filter cuts white noise, not this.

Not fixed. More area in the mirror pair, or a lower filter corner with the
settling that the sequencer already waits for, would cut it. The
specification's 10 ps row and its 8 ps stretch are met.
