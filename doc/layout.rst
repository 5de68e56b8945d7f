Drawn core
==========

`alyto_core` (the pair, the code-tracking tail, the bit cells, the half-supply stack, the on-state
bias level and the MIM bank) is drawn by `layout/core.py` with klayout.db and written to
`build/gds/alyto_core.gds` by `make`. The devices are drawn from the kit's layer map and rules,
after the geometry of the kit's own Magic generators. Every device is checked by Magic's and
KLayout's DRC and matched by netgen in `signoff/alyto_core.toml`, and every locked core row
simulates Magic's C-only extraction of this drawing. Neither DRC runs the implants' enclosure of
diffusion and tap (0.125 um, psd.5a for psdm); `tests/test_layout_implants.py` measures it on the
built core.

.. image:: core_layout.png
   :width: 60%

The cell is 100.2 um by 128.8 um (made by `layout/plot.py` from the built GDS).

Floorplan
---------

- The bank sits on top. Each tank side is one met3 bottom-plate sheet with a 6 by 10 grid of
  capm plates, TP on the left and TN on the right as mirror images. The inner 4 by 8 sites hold the
  31 units and one centre dummy, and the outer ring is dummies whose top plates are tied to their
  own sheet (LVS drops them as shorted). Every bit but bit 0 is point-symmetric about the array's
  centre. The switches are stacked between the two sheets, one level per bit, and the bias
  resistors (five straight segments each, joined on li) run above the arrays.
- The pair is below the bank on its axis, turned 90 degrees: 32 two-finger units in ABBA order with
  a shorted dummy finger at each end. All of TP's drains and gates meet on one met1 bus on the left
  and all of TN's on the right, so nothing crosses. The sources rise to a met4 TAIL plate.
- TP and TN run from the pair to the bank on 2 um met5.
- The tail is two rows of 38 two-finger units, point-symmetric, with shorted dummies at the row
  ends. Bits 0 to 2 sit left of the pair and bits 3 and 4 right, with the stack and bias level at
  the right end. Gate and bias lines reach the bank through a met3 channel below it.
- Ports are labelled on metal in the top cell, and so are the inner nets that the core bench probes
  (TAIL, GATE0 to GATE4, and the bank's xbank_x0, xbank_y0, xbank_x4 and xbank_y4, named as the
  flat extraction names them).

Device units
------------

One unit of each drawn device (nfet finger, tail leg with dummies, pfet, MIM unit, res_high_po
straight and in two segments) was drawn and checked alone before the arrays: `make units` draws
them with `layout/units.py` and records DRC, LVS and the extracted netlists in
`runs/layout_units.txt`. The 0.35 um resistor comes back from Magic as
`sky130_fd_pr__res_high_po_0p35`, which LVS matches to the schematic's `res_high_po` at w=0.35.

Tank capacitance
----------------

The schematic at slow_hot ran code 0 at 2.700 GHz with its wire estimates (15 fF on each tank
node, 0.4 fF a unit on the x and y nodes). Without them the core put 388 fF on each tank side at
code 0 with the tail off (bench `core_ac`), and about 55 fF more would pull code 0 under 2.60 GHz.
The estimate per tank side before drawing, with the x and y wiring counted at 0.6 and TP to TN
coupling twice:

.. list-table::
   :header-rows: 1

   * - part
     - estimate
     - extracted (176 um pair)
   * - bank bottom plates and sheet to substrate
     - 16 fF
     - 24.8 fF to VSS, sheet and route together
   * - TP and TN route to the bank
     - 8 fF
     - 2.7 fF
   * - TP to TN, counted twice
     - 6 fF
     - 9.0 fF
   * - pair drains and cross-coupling
     - 8 fF
     - 13.7 fF to TAIL, plus the TP to TN share above
   * - x and y wiring and top-plate fringe, at 0.6
     - 10 fF
     - 47 fF to the x nodes, about 28 fF at 0.6
   * - total
     - 48 to 62 fF
     - 62.6 fF (core_ac, slow_hot)

Magic's top-plate fringe (about 0.54 fF a unit) was the part the estimate missed. With the 176 um
pair the drawn core put 450.6 fF on each side at slow_hot, over the 440 fF of row tank_load, so the
pair was cut to 156 um (32 fingers of 4.875 um). The drawn core now puts 414.4 fF on each side at
slow_hot, and code 0 runs at 2.725 GHz there on the extraction (`runs/tank_load.txt`; core bench,
slow_hot, code 0).

Known limits of the extraction
------------------------------

- The extraction is capacitance only. The pair's gates are contacted at one end of each finger
  (about 18 ohm a device) and the switch strips are li, and neither resistance is simulated.
- The bank's bias resistors are 110 um of res_high_po. The kit's model puts each resistor's body
  capacitance at its two ends, and the drawn resistor is five segments in series, so the
  extraction sees it as an RC line. At 2.44 GHz such a line's input impedance does not depend on
  its length, and the bank alone extracted shunts each tank side with about 17 kohm at code 0 (tt)
  against 35.6 kohm on the schematic. Row bank_shunt is held on the schematic bank; the extracted
  core's tank load is in `runs/tank_load.txt` (rp_side_kohm, with the pair).
