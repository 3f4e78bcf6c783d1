=============================================
Drawn turning step: the skew bus beside early
=============================================

Symptom
=======

The first redraw of the turning step placed its inner buses in the order the
rows first met them, so the skew bus ran beside early's over the whole height
of the cell. The extraction held 5.04 fF from early to each skew node. The
range-turn bench at ss_cold and 1 mA, with every block's merged extraction
and a 10 ns step limit, counted one switch against RANGE: turned 4.9 T after
the rise, segment 5's switch closed 424 ns after RANGE fell and opened again
30 ns later. The bench's own 100 ns step limit counted none.

Cause
=====

A turn inside the break-before-make gap holds the skew node where it stands.
When the reversed slow ramp brings early back down, early's edge couples onto
the held node and pulls it toward LATE's threshold before the pull-up that
early turns on can take over. A rerun of the case with the nodes of step 5
saved, its turn 2 ns earlier, held the node at 0.809 V, and the node fell from
0.795 V to 0.708 V while early fell, just short of LATE's threshold. In the
counted run the node crossed it, LATE rose while early was still high, and
CLOSE pulsed.

Fix
===

The step's inner buses have fixed places in the layout script, with releaseb
between early and skew. The extraction then holds 2.08 fF from early to each
skew node, and 14.8 fF of wiring on the node in all, against the 14 fF that the
step's capacitor was cut for. In the same case the held node falls from
0.777 V to 0.739 V, and the 10 ns run counts no switch against RANGE at
ss_cold and 1 mA. The kick is smaller but not gone, so a turn that holds the
node within about 40 mV above LATE's threshold can still close the switch
briefly.
