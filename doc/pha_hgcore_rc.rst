Wire resistance of the drawn core
=================================

The drawn core (layout/pha_hgcore.tcl) runs vdd and vss as TopMetal2 bands, with their ports at the middle of the cell, and the currents of the input pairs (sp, sn, d1, d3, nb and fold) as TopMetal1 bands fed by columns of metal3 and metal4 spread along each device. The fold, d1 and d3 bands are 3 um high, and the cascodes xmc1 and xmc3 rise to them on two drain columns and one source column each, because these nets carry at most about 320 uA. VGH is a star at the middle of the split array's common end: the 20 B units meet on a TopMetal1 bus, and from its middle separate spokes run to the pmos gates, the nmos gates, the clamp's drain, the feedback network and the input capacitor's rppd resistors. The clamp current runs from xrs over xml to xmcl on TopMetal1 bands of its own (cls and lim), and the nmos tail xmnt is drawn as eight fingers with its drain bar strapped on metal3 and metal4 under five widened drain columns. The small nets of the class-ab source and the clamp driver (q, pb, vgf, fr, r, da, e and rp) run on metal5 lines just above their own group instead of rising to the routing channel. The sign-off extracts capacitance only, so the wiring's resistance is measured here once, from an rc extraction.

The figures below come from ``make layout-rc``, which runs::

    signoff sim layout/pha_hgcore_rc.toml rc --corner tt --out build/layout_rc

The configuration extracts the core with ``parasitics = "rc"`` (15,000 wire resistors, Magic's contact resistance included), and layout/rc_record.py solves the resistance of each net's wires and simulates the operating point of the rc netlist at tt in the high-gain loop of benches/stability_hg.inc (vgh 1.4006 V, sp 1.981 V, sn 0.627 V).

The figures were made by that command on the layout with 25 um fingers in both input pairs (2032.7 x 436.8 um), drawn by ``make layout``. Magic's extraction tables give gate poly, diffusion and the rppd heads' poly no sheet resistance, so the figures hold metal, vias and contacts only.

A path between two groups of terminals is given as the power that one ampere dissipates in the wires when it enters evenly at one group and leaves evenly at the other, which is the series resistance that the path adds. The terminals are where Magic places the devices, so each figure includes the contacts between a device's metal and that point.

.. list-table::
   :header-rows: 1
   :widths: 34 40 12 14

   * - path
     - from, to
     - bound
     - rc, tt
   * - common end of the split array
     - the 20 B units' vgh ends, the star
     - 2 ohm
     - 1.78 ohm
   * - gate path of the pmos pair (xm1)
     - the star, the 240 gate fingers of xm1 evenly
     - 2 ohm
     - 6.46 ohm
   * - gate path of the nmos pair (xm3)
     - the star, the 160 gate fingers of xm3 evenly
     - 2 ohm
     - 6.45 ohm
   * - cin
     - the four rppd ends, the 400 gate fingers of xci
     - 2 ohm
     - 3.67 ohm
   * - sp
     - the drain fingers of xmpt, the source fingers of xm1 and xm2
     - 2 ohm
     - 1.95 ohm
   * - sn
     - the drain fingers of xmnt, the source fingers of xm3 and xm4
     - 2 ohm
     - 3.36 ohm
   * - drop on vdd
     - the vdd port, the source of each device (largest)
     - 5 mV
     - 0.72 mV
   * - drop on vss
     - the vss port, the source of each device (largest)
     - 5 mV
     - 1.28 mV

The star to a single gate finger is given beside the gate paths for information. It is 47.2 ohm on average and 57.7 ohm at most for xm1, and 35.5 and 46.4 ohm for xm3. It is not the series resistance of the input device, because the fingers share the bars in parallel.

The common end, sp and both supplies hold their bounds. The gate paths, cin and sn do not.

The gate paths run through gate bars of metal3, each half of a 428 um (xm1) or 449 um (xm3) device long, a metal2 drop and a via to each finger. Because the gates draw no current, this resistance does not move the split between R_H and R_L, but it adds thermal noise at the input. The tap of each input device, where metal5 meets its bars, were widened to 6 um along the bars, because Magic counts 9 ohm for each via cut. That took the gate paths from 9.49 and 8.13 ohm to 6.46 and 5.09 ohm, when xm3 had 80 fingers of 50 um; its 160 fingers of 25 um, on bars twice as long, give the 6.45 ohm above. The bars themselves have not been changed, and the rest of the figure has not been split into its parts. About 40 ohm of each finger's own figure lies in the link at the finger (its drop, vias and gate contact), which the 240 or 160 fingers share in parallel.

In the extraction of the layout before the current limit was added, about 2.4 ohm of cin lay in four links near 12.5 ohm from one node to the four rppd terminals. Magic gives the heads' poly no resistance, so these links are the cut resistance of the heads' poly contacts (15 ohm a cut in Magic's table) and their via1 (9 ohm a cut), with the metal between them. The kit's rppd generator draws these cuts across the full width of each head, so more cuts need wider or more units. How much of this the rppd model's end resistance already holds has not been checked.

The strap on xmnt brought sn from 4.95 ohm to 3.56 ohm with four fingers and three drain columns. Eight fingers of 5 um give five drain columns and took sn to 3.40 ohm, and it reads 3.36 ohm with the 25 um fingers of xm3 and xm4. Sixteen fingers of 2.5 um failed DRC on metal2 spacing (M2.b, 15 places along the device), and the cause was not traced.

Wiring capacitance of the fold and the clamp driver
---------------------------------------------------

The clamp's 1000 MIP edge is sensitive to the wiring capacitance of the fold and of the clamp driver's nets. Each figure below is the sum of the capacitors that touch the net in build/layout/pha_hgcore_merged.spice, as written by ``make layout``, once for the layout of commit 18d9849 ("Draw the halved fold cascodes") and once for commit 4c5185b. Most of the fold's capacitance lay between the closely spaced fold and d1 or d3 columns of the cascodes. Most of what remains on d1, d3 and nb couples to sp, sn and vcm, which share the input quads with them, and the quads were not changed.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - net
     - 18d9849
     - 4c5185b
   * - fold
     - 644 fF
     - 303 fF
   * - nb
     - 1798 fF
     - 1779 fF
   * - d1
     - 1148 fF
     - 941 fF
   * - d3
     - 867 fF
     - 725 fF
   * - r
     - 94 fF
     - 28 fF
   * - da
     - 69 fF
     - 23 fF
   * - e
     - 92 fF
     - 25 fF
   * - q
     - 56 fF
     - 13 fF
   * - pb
     - 57 fF
     - 18 fF
   * - vgf
     - 92 fF
     - 26 fF
   * - fr
     - 80 fF
     - 26 fF
