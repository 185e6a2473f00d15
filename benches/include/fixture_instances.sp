* Mixer, loads and reference current placed on the standard nets
xmixer inp inn mixer
xloads outp outn loads
xref supply iref reference
