==============================================
Wiring on ydn delays the extracted booster
==============================================

Symptom
=======

The boost_delay row of ``signoff/chevlo_comp.toml`` (at most 20 ns) is met on
the schematic and missed on the first drawing of the new booster. The
extracted cell gave 20.49 ns to 22.51 ns over the four corners in the full
run of that configuration, against 17.22 ns to 19.23 ns on the schematic.

Cause
=====

ydn, the gate line of the pull-down output mirror (xd4 and the xd5 units),
rests at 0 V and must charge to the nfet threshold from the excess of the
copy xd2 over the dead-zone sink xd3. Every femtofarad of wiring on it adds to
that charge. The table below comes from copies of the extracted netlist of the
final drawing with one group of wiring capacitors removed, each run on the
boost bench at ss_hot with ``signoff sim`` and the copy set as the cell's
extracted netlist.

.. list-table::
   :header-rows: 1

   * - Netlist
     - boost_delay
   * - extracted, as drawn
     - 21.27 ns
   * - without ydn to VSS (16.5 fF)
     - 20.56 ns
   * - without ydn to VIN (10.8 fF)
     - 20.81 ns
   * - without ydn to vbb (2.7 fF)
     - 20.99 ns
   * - without ydn to sdn (2.2 fF)
     - 21.12 ns
   * - without any wiring on ydn (33.6 fF)
     - 19.49 ns
   * - without any wiring on sdn (117 fF)
     - 21.12 ns
   * - schematic
     - 19.23 ns

Wiring on ydn costs about 0.05 ns a femtofarad. Its coupling to vbb costs
twice that, because the charge it couples also raises the gate of the
dead-zone sink. The sense node hardly matters, because the sense diode and
its 2 pF hold it. Note that most of the wiring on sdn (86 fF to VSNS) is the
met4 of the top plates over the met3 bottom plates, which Magic's extraction
rules count at 84 aF/um2 beside the MIM devices themselves. That is 43 fF to
46 fF a 22 um unit, on sup and on the Miller units as well.

Fix
===

The layout script now keeps the booster's inner nodes (sdn, sup, ydn, yup,
vbb and vbp) quiet. Their tracks take the places next to their rows, with
another track between two of them where the channel has one, and 0.6 um to
the next track. Their buses stand 1.2 um from the next, and a supply bus
separates each sense node from its copy output and that from the biases. No
two of them face each other across a diffusion break, and a break beside one
is 1 um wide. Each output group sits between its reference group and its
sense group, so that the buses of ydn and yup span only the three groups that
use them.

The table below gives boost_delay on the schematic and on both drawings, from
``signoff sim`` of the boost bench at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - First drawing
     - Final drawing
   * - tt
     - 18.01 ns
     - 21.42 ns
     - 20.09 ns
   * - ss_cold
     - 18.38 ns
     - 21.83 ns
     - 20.55 ns
   * - ss_hot
     - 19.23 ns
     - 22.51 ns
     - 21.27 ns
   * - ff_hot
     - 17.22 ns
     - 20.49 ns
     - 19.14 ns

The row is still missed at tt, ss_cold and ss_hot. With no wiring at all on
ydn it would give 19.49 ns at ss_hot, so the rest of the margin must come
from the booster itself. One drawing choice remains. The copy xd2 sits on
both sides of the sense diode xd1, as Chevlo architecture, section 8.4 asks
for the booster mirrors, so each of its two fingers has a drain strip of its
own on ydn, where the schematic counts one shared strip. Drawn with both
fingers on one shared drain beside xd1 (rows ``dummy xd2 xd2 xd1 dummy`` and
``dummy xu2 xu2 xu1 dummy``), the cell gave 19.66 ns at tt, 20.10 ns at
ss_cold, 20.82 ns at ss_hot and 18.76 ns at ff_hot, and stayed clean in drc
and lvs. That drawing was not kept, because it gives up the interdigitation.
