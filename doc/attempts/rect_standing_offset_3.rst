Rectifier standing output, attempt 3: narrow gates on vcm
=========================================================

The narrow devices were taken off the signal, with their gates on the
common-mode level vcm, and drawn longer than the wide devices for area. The
reverse short-channel effect gave the longer device a lower threshold, which
broke the 10:1 split: the nominal standing output rose to 100 to 150 mV a
rectifier at tt, against 1.2 mV for the drawn cell. The cell also needed a
new port. It was not kept.

A longer cancelling mirror (4/4 um) was tried beside it. It lowered the wide
drain node, so drain-induced error raised the nominal standing output to 1.1
to 3.5 mV a rectifier and the input by 0.14 fF, while the mirror carries only
0.3 mV of the 3.2 mV sigma a rectifier.
