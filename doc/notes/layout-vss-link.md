# VSS reached through the substrate

LVS reported that LN1 reached the rest of its net only through the substrate. VSS was drawn by two calls of `draw::net`, each with its own Metal4 link, and the second call's trunk in channel 1 stopped 0.44 um short of the first call's trunk on the same track. The pull-downs' sources and the taps in channel 2 therefore met the other VSS only through the substrate.

`draw::net` links now name the channels they join, as in `{94.5 1 2}`, so one call draws every VSS trunk and each link reaches only the trunks it names.
