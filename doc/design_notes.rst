Design notes
============

Each note records a failure met while building the column, its cause and the fix. Figures come from
``signoff sim`` runs of the schematic unless a note says a block-level deck made them.

VPP path
--------

en_hv coupled up by the pulse edge
   On a block-level deck at ss_cold, the floating ``en_hv`` node reached 0.25 V at the pulse edge.
   The plan's long P3 (L = 5 um, 1.5 um2 of gate) and 10 um wide N3 and N4 coupled the pad edge onto
   it through their overlap. We cut P3 to L = 1 um and N3 and N4 to 2 um, which leaves 0.12 to 0.16 V.

vpp_col lifted through P4's junction
   At ff_hot (block level) ``vpp_col`` reached 0.14 V during the pulse, charged through the drain
   junction of P4 into its pad-tied n-well. A 2.4 pF cmim decoupling ``vpp_col`` brings it to 0.04 V.

Access gates switching at both edges of the pulse
   In the whole-column pulse bench at tt with VDD held at 0.7 V, the cells carried 3.06 uA although
   ``vpp_col`` stayed at 0.04 V. With ``prog``, ``pgm`` and the rows held high, every access gate
   was on before the pulse. ``trig_fast`` switched them off at the rising edge and, when it died with
   the pad, back on at 144 ns; each edge injected charge into the floating ``wlp`` nodes. A weaker
   row-gate pull-down cut only the first spike (to 0.84 uA). We now hold ``wle`` and ``ready`` low
   until ``trig_b`` has charged (an inverter from vdd with its gate on ``trig_b``), so the access
   gates never switch during the pulse; the cell current is 0.079 uA.
