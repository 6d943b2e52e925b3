===========================================
Note: lvt steering switches leaked at ff
===========================================

1. Failure
==========

The segmented trim DAC was first planned with pairs of pfet_01v8_lvt
switches between each element and the trim node or the dump. An off switch of
W 0.5 um, L 0.35 um leaks 143 nA at ff, 85 C with VSG at zero (9 LSB), and
2.9 uA when VDDD sits 0.36 V below VDDA. Standard-threshold PMOS switches do
not conduct 516 nA at ss, -40 C, where their VSG is only the trim node's
1.18 V. Both cases were worked out in the review of the changed plan.

2. Cause
========

The trim node sits only 0.44 to 0.58 V below VDDA, so a PMOS switch between
it and an element has either too little overdrive or too much leakage.

3. Fix
======

Each element is steered by a pair of NMOS switches whose gates swing VSS to
VDDA from a decoder on VDDA. The conducting switch is the element's cascode,
so every element drain sits at VDDA less one NMOS VGS whichever side it
steers to, and the off switch has its gate 0.7 V or more below its source.
