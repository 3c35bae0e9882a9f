Wire resistance of the drawn core
=================================

The drawn core (layout/pha_hgcore.tcl) runs vdd and vss as TopMetal2 bands, with their ports at the middle of the cell, and the currents of the input pairs (sp, sn, d1, d3, nb and fold) as TopMetal1 bands fed by columns of metal3 and metal4 spread along each device. VGH is a star at the middle of the split array's common end: the 20 B units meet on a TopMetal1 bus, and from its middle separate spokes run to the pmos gates, the nmos gates, the clamp's drain, the feedback network and the input capacitor's rppd resistors. The sign-off extracts capacitance only, so the wiring's resistance is measured here once, from an rc extraction.

The figures below come from ``make layout-rc``, which runs::

    signoff sim layout/pha_hgcore_rc.toml rc --corner tt --out build/layout_rc

The configuration extracts the core with ``parasitics = "rc"`` (14,800 wire resistors, Magic's contact resistance included), and layout/rc_record.py solves the resistance of each net's wires and simulates the operating point of the rc netlist at tt in the high-gain loop of benches/stability_hg.inc (vgh 1.4005 V, sp 1.980 V, sn 0.628 V).

A path between two groups of terminals is given as the power that one ampere dissipates in the wires when it enters evenly at one group and leaves evenly at the other, which is the series resistance that the path adds. The terminals are where Magic places the devices, so each figure includes the contacts, diffusion or poly between a device's metal and that point.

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
   * - vgh to the pmos gates (xm1)
     - the star, each gate finger (mean, largest)
     - 2 ohm
     - 51.2, 61.4 ohm
   * - vgh to the nmos gates (xm3)
     - the star, each gate finger (mean, largest)
     - 2 ohm
     - 34.8, 40.5 ohm
   * - cin
     - the four rppd ends, the 400 gate fingers of xci
     - 2 ohm
     - 3.63 ohm
   * - sp
     - the drain fingers of xmpt, the source fingers of xm1 and xm2
     - 2 ohm
     - 1.96 ohm
   * - sn
     - the drain fingers of xmnt, the source fingers of xm3 and xm4
     - 2 ohm
     - 4.95 ohm
   * - drop on vdd
     - the vdd port, the source of each device (largest, xmpt)
     - 5 mV
     - 0.58 mV
   * - drop on vss
     - the vss port, the source of each device (largest, xmnt)
     - 5 mV
     - 2.04 mV

The common end, sp and both supplies hold their bounds. Three paths do not.

The gate paths run through gate bars of metal3, each half of a 428 um (xm1) or 228 um (xm3) device long, a metal2 drop and a via to each finger, and the gate poly to the finger's terminal. Because the gates draw no current, this resistance does not move the split between R_H and R_L, but it adds thermal noise at the input. The figure has not been split into its parts.

Of the 3.63 ohm of cin, 2.4 ohm lies in four links of 12.5 ohm from one node to the four rppd terminals, and the rest in the wiring to the gate capacitors. Whether those links are the vias into the rppd heads or the heads themselves has not been separated.

Of the 4.95 ohm of sn, 2.9 ohm lies in three links of 17.4 ohm from one node to the drain terminals of xmnt, and xmnt has four fingers only, so its three drain columns carry the whole 640 uA tail current. More columns need a wider xmnt or a strap over it.
