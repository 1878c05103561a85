Supply short in the bleed array
===============================

The first extraction of the third-round core refused to match with "the ports
vdd and vss are shorted". A flat extraction of cs_stage alone showed MB, MBR
and MYgp with their bodies on vss, so the short sat in cs_stage on the vdd
side of the bleed.

The guard ring of the Rdb array is tied to a vss rail over its top, and the
first drawing linked that rail to the vss rail above Rg2 with a via stack from
metal1 to metal3. The metal2 pad of that stack landed on the vdd track that
runs over the same rail to the top ends of the Rdb units.

The link is now a plain metal1 strap from the Rdb rail up to the Rg2 rail, which
crosses the vdd track on another layer. The core then matched its schematic
(`signoff extract signoff/core.toml senbal_core`).
