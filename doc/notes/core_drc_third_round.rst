DRC of the third-round core
===========================

The first clean extraction of the redrawn core failed DRC in both decks
(`signoff run signoff/core.toml --only drc`). Every finding came from the
script's own wiring, none from a kit generator, and each was fixed in
`layout/core.tcl`.

.. list-table:: Findings and fixes
   :header-rows: 1

   * - Rule
     - Cause
     - Fix
   * - m3.6 (metal3 area)
     - Via stacks from metal2 to metal4 onto the top plates of Ct, Csb and Cf
       left a 0.42 um metal3 pad with no wire on it.
     - A stack that passes through metal3 paints a 0.52 um metal3 pad.
   * - capm.11, capm.2b_a
     - The stack from the pin filter's gate track to the top plate of Cf, and
       the cg_out stack over Ct, sat 1.0 and 1.24 um from the bottom plates.
     - Cf sits 2.0 um above the gate track and Ct 2.0 um under the cg_out bus,
       with the cg_stage vdd track 2.5 um under Ct.
   * - li.3
     - The contacts that tie the Rdb ring to its rail over the top ended
       0.13 um from the ring's sides.
     - Ring ties keep their contacts 0.45 um inside the ring's ends.
   * - met1.2
     - The metal1 pad of a via on the g2 side of the 1 um nfet MYgn came
       within 0.11 um of its gate strap.
     - That column leaves sideways on metal1 to a via outside the ring, and
       every column tap has a 0.4 um pad.
   * - met2.2, met3.2, via2.1a_b
     - The core's vss drop ran 0.1 um beside the rail link of cs_stage, the
       cs_out drop 0.25 um beside an output bar, and the cg_stage vdd drop
       overlapped the via of its own pin.
     - The vss pin of cs_stage sits on the rail link, and each drop to the load
       array moves to a gap between two units at least 1 um from the via it
       leaves.
