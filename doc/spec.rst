Specification
=============

This page gives the operating point of scl-rampart, the limits it is signed off against with the reason for each, and the row template that every cell is drawn on. The limits themselves live in ``signoff/rampart.limits.toml``, which is locked. Where this page repeats a number from that file, the file is the one that counts.

Design
------

Every signal is a pair of rails, for example ``A`` and ``A_N``. A stage steers one tail current between two loads. The rail on the conducting side sits one swing below VDD and the other rail sits near VDD. Inversion is an exchange of rails, so every cell gives both outputs.

Each load is an ``sg13_hv_pmos`` with its gate on ``VBP`` and its bulk tied to its drain (the reference thesis, "Understanding sub-threshold source coupled logic for ultra-low power application", section 5.2). Because each load needs its own well, it sits in an NWell island of its own, closed by an ntap1 ring on the output net. Each tail is an ``sg13_hv_nmos`` with its gate on ``VBN``. The replica-bias block ``rampart_bias`` sets ``VBN`` from a 10 nA reference and moves ``VBP`` until a replica stage swings by the reference swing (the companion paper by Moniruzzaman, Nipun and Roy, section 2.1).

Operating point
---------------

=========================  ==============================================  ==========================================
Quantity                   Value                                           Where it is stated
=========================  ==============================================  ==========================================
Supply VDD                 1.20 V at tt, 1.08 V at ss                      the corners of the locked limits
Tail current of a stage    10 nA                                           ``rampart.rules.TAIL_CURRENT``
Nominal swing              300 mV                                          ``rampart.rules.SWING``
Low level                  at most VDD - 0.28 V                            ``levels`` in ``signoff/rampart.toml``
High level                 at least VDD - 0.02 V                           ``levels`` in ``signoff/rampart.toml``
Stages on one bias block   64 at most                                      the loop rows of the locked limits
=========================  ==============================================  ==========================================

The sign-off drives every input at exactly the accepted output levels, VDD - 0.28 V and VDD - 0.02 V, so a cell that passes also passes behind another cell that passes (design finding R3).

Corners
-------

The library is signed off at tt with VDD at 1.20 V and at ss with VDD at 1.08 V, each at -40, 27 and 125 C, with the hv models of ``cornerMOShv``. The bias block is also run on ff, sf and fs at -40 and 125 C, because the loop's range is hardest on fast PMOS when hot.

Limits and their reasons
------------------------

============================================  ====================  =================================================================
Row                                           Limit                 Reason
============================================  ====================  =================================================================
Swing of each central logic cell              270 to 330 mV         4 n UT is 195 mV at 125 C, so 270 mV keeps the next pair fully switched with margin, and 330 mV keeps the loads out of strong conduction
High level with the island diodes, at 125 C   at least VDD - 20 mV  the island's leakage must not pull the high rail into the band that the next stage reads (R6)
Drain-source voltage of the lower device      at least 3 UT         below about 3 UT the lower device leaves saturation and the stack starves (R1)
Supply current of one stage                   8 to 12 nA            the tail is mirrored 1:1 from 10 nA, and a stage's current is the library's power figure
Bias block's own current, IREF aside          at most 150 nA        the bias block serves up to 64 stages, so it costs at most a quarter of a full row
VDD - VBP                                     at least 0.30 V       a folded-cascode output stops about 0.27 V below VDD (R7)
Phase margin with 0 and with 64 stages        at least 45 degrees   the loop must settle without ringing with an empty and a full row (R2)
Settling from power-up                        at most 1 ms          slow control logic may start 1 ms after its supply
Swing over 30 mismatch samples at tt          270 to 330 mV         a stretch goal, printed and not gating
============================================  ====================  =================================================================

Row template
------------

A row is one site high. Every cell is a whole number of sites wide, and cells abut on both sides and in both flips. Coordinates are from the cell's lower left corner, in um. The kit's values come from its own rule file through ``rampart/rules.py``, which takes the thick-oxide variant wherever the kit has two (R12). The numbers below are those of the rule table as built by ``python -m rampart.layout``.

==============================  ==========================================  =====================================================================
Feature                         Value                                       Reason
==============================  ==========================================  =====================================================================
Site ``rampart_site``           1.44 wide, 12.60 high                       three Metal2 pitches, the least that holds a closed ring (R8), and thirty Metal1 pitches
Substrate ring                  ptap1, 0.48 wide, on the left, right and    a closed ring in a one-site filler leaves a hole of 0.48, more than Act.b, and abutted rings merge
                                bottom edges
Top side of the ring            ptap1 from 11.54 to 12.02                   its VSS strap keeps M1.e (0.22) from the VDD rail
Ring contacts                   at a pitch of 0.34, strapped in Metal1      within the hardening rule's 1.0 um
VSS rail                        Metal1, 0.96 wide, centred on the bottom    it straps the bottom side of the ring and of the flipped row below
                                edge
VDD rail                        Metal1, 0.72 wide, centred on the top edge  it lands the loads' VDD vias at y = 12.385, where the flipped row's vias keep V1.b
ThickGateOx                     the cell grown by 0.27 on every side        TGO.a holds the edge rings, and the oxide merges with every neighbour
pSD                             over the ring, 0.03 beyond its active,      pSD.c1, so pSD meets the neighbour's at the side and bottom edges
                                from -0.03 to 12.05 at the side edges
VBN track                       Metal2, 0.40 wide, centred at y = 6.05      below the NWell band, so that no load's source or gate crosses it
VBP track                       Metal2, 0.40 wide, centred at y = 6.72      0.27 above VBN, more than M2.e (0.24) for wide lines
NWell band                      from y = 7.42 to 10.92                      NW.f1 (0.62) below the top ring, and one load island high
Load island                     7.30 wide, 3.50 high, for a 0.3 by 4 um     the ring, NW.e1 (0.62), pSD.i1 (0.40) around the gate and M1.e to the
                                load                                        gate contact
Island inset                    at least 1.10 from the side edges           the 0.48 ring and NW.f1 (0.62), so abutted islands keep more than NW.b1
Island spacing                  at least 1.80                               NW.b1, since the islands of one cell are on different nets
Pins                            Metal1 pads at least 0.32 wide, centred on  the router reaches them through Metal2 below the tracks, or Metal3
                                a Metal2 track, below y = 5.50
Metal2 routing tracks           x = 0.24 + 0.48 k                           half a pitch from the cell edge, so that flipped and abutted cells agree
==============================  ==========================================  =====================================================================

Hardening rules
---------------

================================  ======================================================================================
Rule                              Value
================================  ======================================================================================
Guard-ring width                  at least 0.48 um of ptap1 or ntap1 active
Ring continuity                   one closed ptap1 loop around every device, one closed ntap1 loop in each island, with contacts at a pitch of at most 1.0 um, strapped in Metal1
Pair spacing                      the drain diffusions of the two halves of a differential pair at least 2.0 um apart
================================  ======================================================================================

``make rulecheck``, which ``make test`` also runs, checks every drawn cell against these rules with ``python -m rampart.hardening.rulecheck``. It reads each GDS alone and prints the least width of each ring and the drain spacing of each differential pair, but it does not measure the contact pitch.

The rules make an upset less likely but do not measure it. ``make hardening`` does, with the upset study of ``python -m rampart.hardening.upset``. It strikes every node of the central cells and of the bias block with a charge pulse, finds the least charge that upsets each, and writes the table of ``doc/hardening.rst``.

Cells
-----

==================  =====  ========================================================================
Cell                Sites  Content
==================  =====  ========================================================================
``rampart_buf_1``   14     Y = A, Y_N = !A. One pair (1 by 1 um), a tail (1 by 2 um), two loads (0.3 by 4 um)
``rampart_and2_1``  14     Y = A & B, Y_N = !(A & B). The B pair (0.3 by 12 um) on a tail, the A pair (1 by 1 um) on its B branch, two loads
``rampart_xor2_1``  14     Y = A ^ B, Y_N = !(A ^ B). The B pair on a tail, an A pair on each of its branches, crossed over to the outputs, two loads
``rampart_dlat_1``  14     Q follows D while CLK is high and holds while it is low. The CLK pair on a tail, the D pair and the cross-coupled hold pair on its branches, two loads
``rampart_bias``    32     the replica bias block. Its VDD island and its 2 by 9 um VBP capacitor lie below the tracks, and its replica load and NMOS lie above them
``rampart_end``     2      row end, with via stacks that take VBN and VBP up to Metal4 straps
``rampart_fill_1``  1      filler, with a closed ring
==================  =====  ========================================================================

Two-level trees
~~~~~~~~~~~~~~~

AND2, XOR2 and the latch stack one pair on another. The lower pair sits on the tail and the upper pairs on its drains. The lower device's drain-source voltage is then the difference of the two pairs' gate-source voltages, so the lower pair is drawn weaker than the upper one, longer and narrower, never wider (R1). The upper pairs are BUF's 1 by 1 um devices, and the lower pair is 0.3 um wide.

``make sizing`` runs ``benches/sizing/sweep.py``, which sweeps the lower pair's length on the schematics inside the bias fixture, over every input state and both latch states. The table gives the least drain-source voltage of the conducting lower device, in units of UT at each corner's temperature. The three cells gave the same figures to two decimals, because the state that sets the least voltage is the same one in each.

=====================  =====  =====  =====  =====  =====  =====
Corner                 4 um   6 um   8 um   10 um  12 um  16 um
=====================  =====  =====  =====  =====  =====  =====
ss, 1.08 V, -40 C      2.86   4.05   4.87   5.51   6.04   6.92
ss, 1.08 V, 125 C      2.02   2.60   3.06   3.45   3.79   4.36
tt, 1.20 V, -40 C      2.95   4.15   4.99   5.63   6.17   7.05
tt, 1.20 V, 125 C      2.05   2.63   3.10   3.49   3.82   4.40
=====================  =====  =====  =====  =====  =====  =====

The lower pairs are 0.3 by 12 um. They keep 3.79 UT at ss, 125 C on the schematic, 0.79 UT above the limit of 3 UT, where 8 um would keep only 3.06 UT. The stack rows of the specification hold the same figure after extraction.

Ports
-----

==========  =========  ===============================================================
Port        Direction  Meaning
==========  =========  ===============================================================
A, A_N      input      the input pair, at the logic levels above
B, B_N      input      the second input pair of AND2 and XOR2
D, D_N      input      the data pair of the latch
CLK, CLK_N  input      the clock pair of the latch, open while CLK is high
Y, Y_N      output     the output pair, Y_N the inverse of Y
Q, Q_N      output     the latch's output pair, Q_N the inverse of Q
VBN         input      the tail bias, an output of ``rampart_bias``, on the row's Metal2 track
VBP         input      the load bias, an output of ``rampart_bias``, on the row's Metal2 track
IREF        input      the bias block's 10 nA reference, drawn out of the block
VSWREF      input      the bias block's swing reference, one swing below VDD
VDD, VSS    inout      the rails
==========  =========  ===============================================================

Bias block
----------

``rampart_bias`` makes VBN and VBP for one row of up to 64 stages. Place one at the start of each row and feed it IREF and VSWREF. Every stage on the row then draws a copy of IREF and swings by VDD - VSWREF.

The block holds four parts. Their devices are named as in ``cells/rampart_bias.spice``.

==============  =====================================================================================
Devices         Role
==============  =====================================================================================
XM1 to XM3      IREF is drawn out of the PMOS diode XM1. Its copy XM2 feeds the NMOS diode XM3, whose gate is VBN
XM4, XM5        a long PMOS diode on a 10 nA sink sets the cascode gates, so that the folding sources keep about 4 UT
XM6 to XM14     the folded-cascode amplifier in weak inversion (the companion paper by Moniruzzaman, Nipun and Roy, section 2.1). Its NMOS pair compares the replica's level REP with VSWREF, and its output is VBP
XM15 to XM17    the replica of one conducting BUF branch, with its load in an island of its own on REP
XM18            the VBP capacitor, a PMOS in accumulation with its gate on VDD and its well on VBP, about 38 fF
==============  =====================================================================================

The loop holds REP at VSWREF. If REP rises, the amplifier raises VBP, the loads conduct less, and REP falls again. The amplifier's tail runs at about a quarter of a stage's current, so its transconductance is low. VBP, with the capacitor, its well and the wiring, is then the dominant pole with an empty row as well as with 64 stages (R2). IREF reaches VBN through the PMOS mirror XM1 and XM2, so IREF is a pin of its own and may come from any node that can sink 10 nA at the pin's voltage.

The block needs no start-up circuit, because the loop has one resting state. If VBP is low, the loads pull REP up, the amplifier takes current from its output side, and VBP rises. If VBP is high, the replica's tail pulls REP down and VBP falls. The start-up bench ramps VDD and IREF together from 0 V, which is the power-up case, and finds the swing inside its band at every corner.

References
~~~~~~~~~~

You supply IREF and VSWREF from the node's reference circuits. Both are referred to the bias block's own VDD.

=========  =====================================================================================
Pin        What the node must supply
=========  =====================================================================================
IREF       a current of 10 nA drawn out of the pin to VSS. The pin sits 535 to 788 mV below VDD over the library's corners, so the sink must work with that much less than VDD across it
VSWREF     a voltage one swing, 300 mV, below VDD. It drives only the gate of XM8 and draws no current
=========  =====================================================================================

The swing follows VDD - VSWREF one for one and hardly depends on IREF. Each stage's current follows IREF one for one. The table gives BUF's swing with its input high, and its supply current, when IREF or VDD - VSWREF is 10% off. It was made by ``make references``, which runs ``signoff sim signoff/rampart.toml references`` on the extracted cells.

=================  ==============  ================  ================  =================  =================  ================  ================
Corner             Swing, mV       IREF -10%, mV     IREF +10%, mV     VSWREF -10%, mV    VSWREF +10%, mV    Current, nA       IREF -10%, nA
=================  ==============  ================  ================  =================  =================  ================  ================
tt, 1.20 V, 27 C   297.5           297.4             297.7             268.0              326.9              10.03             9.03
tt, 1.20 V, -40 C  298.6           298.4             298.9             269.2              327.8              9.89              8.91
tt, 1.20 V, 125 C  284.5           282.9             285.7             257.0              310.4              10.36             9.34
ss, 1.08 V, 27 C   299.3           299.1             299.5             269.8              328.6              9.87              8.89
ss, 1.08 V, -40 C  301.3           301.0             301.6             272.0              330.4              9.66              8.71
ss, 1.08 V, 125 C  284.9           283.2             286.2             257.6              310.4              10.24             9.24
=================  ==============  ================  ================  =================  =================  ================  ================

VSWREF -10% means that VDD - VSWREF is 270 mV, and +10% that it is 330 mV. A 10% error in VSWREF therefore takes the swing out of its 270 to 330 mV band at some corners, while a 10% error in IREF leaves it inside. If your VSWREF comes from a divider or a bandgap, hold VDD - VSWREF to about 3%.

At 125 C the swing is 13 mV lower than at 27 C. Two leakages cause most of it. The well of the VBP capacitor leaks 169 pA to the substrate at tt, 125 C, and the amplifier can deliver that only with its inputs 4.5 mV apart, so REP sits above VSWREF. The high rail of BUF sits 7.6 mV below VDD, because its island leaks through a load that conducts little near zero source-drain voltage (R6).

Measured performance
~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/bias.toml`` signs off the block alone on tt at 27 C and on ss, ff, sf and fs at -40 and 125 C. It gave these figures, each the least and greatest over the nine corners.

==========================================  ==============================  ======================================  =======================
Row                                         Limit                           Measured                                Worst corner
==========================================  ==============================  ======================================  =======================
Supply current, IREF aside                  at most 150 nA                  48.9 to 50.8 nA                         ff, 125 C
VDD - VBP                                   at least 300 mV                 331 to 625 mV                           ff, 125 C
Phase margin, no stages                     at least 45 degrees             77.3 to 80.9 degrees                    ff, -40 C
Phase margin, 64 stages                     at least 45 degrees             89.7 to 90.0 degrees                    tt, 27 C
Settling from power-up, 64 stages           at most 1000 us                 10.6 to 148 us                          ss, -40 C
==========================================  ==============================  ======================================  =======================

The loop bench breaks the loop at the replica load's gate and takes the loop gain by Middlebrook's method, from one voltage and one current injection. The start-up bench ramps VDD and IREF from 0 V over 10 us and counts from the start of the ramp until a stage's swing stays inside 270 to 330 mV.
