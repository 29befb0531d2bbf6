Rectifier standing output, attempt 2: units of equal capacitance
================================================================

The units were redrawn at 0.15/0.22 um, which keeps the input at 2.56 fF a
side with more gate area. Their lower gm/Id left the 450 mV limited waveform
short of switching the pairs, and the limited output fell from 84.4 to
80.7 mV at tt (rect bench). A 1.9 um output diode, a mirror of 10.5, brought
it back to 84.36 mV.

Over 16 samples at tt (rect_standing bench) the worst deviation of the
summed standing output fell only from 26.1 to 22.1 mV, and its sigma from
8.2 to 7.3 mV, while the -7 dBm output fell from 16.6 to 14.2 mV, which costs
sensitivity at the low end. The units were not kept.
