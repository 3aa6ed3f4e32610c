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
Swing over 30 mismatch samples at tt          270 to 330 mV         binding, since the loop holds only the replica's swing and every stage carries the amplifier's offset and its own mismatch (R15)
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
Load island                     12.30 wide, 3.50 high, for a 0.3 by 9 um    the ring, NW.e1 (0.62), pSD.i1 (0.40) around the gate and M1.e to the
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
``rampart_buf_1``   20     Y = A, Y_N = !A. One pair (1 by 1 um), a tail (3.6 by 7.2 um), two loads (0.3 by 9 um)
``rampart_and2_1``  21     Y = A & B, Y_N = !(A & B). The B pair (0.3 by 12 um) on a tail, the A pair (1 by 1 um) on its B branch, two loads
``rampart_or2_1``   21     Y = A | B, Y_N = !(A | B). AND2's tree with every rail exchanged, drawn as its own cell: the B_N pair on a tail, the A pair on its B_N branch, two loads
``rampart_xor2_1``  21     Y = A ^ B, Y_N = !(A ^ B). The B pair on a tail, an A pair on each of its branches, crossed over to the outputs, two loads
``rampart_fa_1``    63     S = A ^ B ^ CI and CO = majority of A, B and CI, in three stages of XOR2's tree (see Cells of three stages)
``rampart_dlat_1``  21     Q follows D while CLK is high and holds while it is low. The CLK pair on a tail, the D pair and the cross-coupled hold pair on its branches, two loads
``rampart_dffr_1``  73     Q takes D at the rising edge of CLK, and RST high forces Q to 0 at once. A gate stage and two latches, each latch with a reset device (see Cells of three stages)
``rampart_bias``    136    the replica bias block: four replica copies, the amplifier, a 6.6 by 16.4 um VBP capacitor and its leakage twin (see Bias block)
``rampart_end``     2      row end, with via stacks that take VBN and VBP up to Metal4 straps
``rampart_fill_1``  1      filler, with a closed ring
==================  =====  ========================================================================

Cost of the mismatch sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage's tail and loads grew for the swing's spread under mismatch (design review P1 and P2). The table compares each cell at tt, 1.20 V, 27 C with the same cell before that change. Both columns come from ``make characterise``, the earlier ones from the cell table of the commit before the change and the later ones from ``doc/cells.rst``.

==================  ================  =============  =======================  ====================  ================  =============
Cell                Area before, um2  Area now, um2  Crossing FO4 before, ns  Crossing FO4 now, ns  Rate before, kHz  Rate now, kHz
==================  ================  =============  =======================  ====================  ================  =============
``rampart_buf_1``   254.0             362.9          614                      807                   95                115
``rampart_and2_1``  254.0             381.0          605                      801                   93                113
``rampart_xor2_1``  254.0             381.0          631                      832                   90                110
``rampart_dlat_1``  254.0             381.0          697                      894                   81                101
==================  ================  =============  =======================  ====================  ================  =============

The cells are 43 to 50% larger, and their crossing delay at fan-out 4 is about 30% longer, mostly from the larger island on each output, 17.0 fF instead of 12.8 fF in ``make islands``. The greatest toggle rate rose by about 20%. The design review of the resizing found that the longer loads, at their lower VBP, conduct more near VDD, which speeds the rising rail's settling, and no run here separates the two effects further. The bias block grew from 89 to 136 sites.

Two-level trees
~~~~~~~~~~~~~~~

AND2, OR2, XOR2 and the latch stack one pair on another. The lower pair sits on the tail and the upper pairs on its drains. The lower device's drain-source voltage is then the difference of the two pairs' gate-source voltages, so the lower pair is drawn weaker than the upper one, longer and narrower, never wider (R1). The upper pairs are BUF's 1 by 1 um devices, and the lower pair is 0.3 um wide.

``make sizing`` runs ``benches/sizing/sweep.py``, which sweeps the lower pair's length on the schematics inside the bias fixture, over every input state and both latch states. The table gives the least drain-source voltage of the conducting lower device, in units of UT at each corner's temperature. The four cells gave the same figures to two decimals, because the state that sets the least voltage is the same one in each.

=====================  =====  =====  =====  =====  =====  =====
Corner                 4 um   6 um   8 um   10 um  12 um  16 um
=====================  =====  =====  =====  =====  =====  =====
ss, 1.08 V, -40 C      2.87   4.07   4.91   5.56   6.10   6.99
ss, 1.08 V, 125 C      2.02   2.60   3.06   3.45   3.79   4.36
tt, 1.20 V, -40 C      2.96   4.17   5.01   5.66   6.20   7.09
tt, 1.20 V, 125 C      2.04   2.62   3.09   3.48   3.82   4.39
=====================  =====  =====  =====  =====  =====  =====

The lower pairs are 0.3 by 12 um. They keep 3.79 UT at ss, 125 C on the schematic, 0.79 UT above the limit of 3 UT, where 8 um would keep only 3.06 UT. The stack rows of the specification hold the same figure after extraction.

Cells of three stages
~~~~~~~~~~~~~~~~~~~~~

FA and DFFR are drawn and clean in DRC and LVS, and their benches, their Liberty arcs and their upset study are built, but they are not in the library of ``signoff/rampart.toml`` yet, because CI cannot yet sign them off within its time (``signoff/pending``). So ``make`` builds no netlist, view or routed block with them.

No tree is deeper than two levels, so the full adder and the flip-flop with reset take three stages each, every stage on its own tail. Each draws 30 nA and counts as three of the 64 stages that one bias block serves, so one bias block serves at most 21 of either (design review D7).

==================  =========================  ====================================================================================
Cell                Stage                      Tree
==================  =========================  ====================================================================================
``rampart_fa_1``    X = A ^ B                  XOR2's, the B pair on the tail
``rampart_fa_1``    S = X ^ CI                 XOR2's, the CI pair on the tail and X on the upper pairs
``rampart_fa_1``    CO = X ? CI : A            the X pair on the tail, the CI pair on its X branch and the A pair on its X_N branch
``rampart_dffr_1``  DM = D & !RST              AND2's, the RST_N pair on the tail, so that RST pulls DM low directly
``rampart_dffr_1``  master M, open at CLK low  DLAT's with the clock rails exchanged, and a reset device from the tail node to M
``rampart_dffr_1``  slave Q, open at CLK high  DLAT's, and a reset device from the tail node to Q
==================  =========================  ====================================================================================

A majority is no two-level tree, so the carry is a multiplexer on X. When A and B differ the carry is CI, and when they agree it is A. CO is not free of hazards. When A moves while B equals CI, A reaches the carry stage both directly and through X, and CO may move about 300 mV towards the other rail for a few hundred nanoseconds before it returns (design review D5). Do not drive a clock or a reset from CO.

The reset device sits beside the clock pair in each latch, an ``sg13_hv_nmos`` of 0.3 by 10 um with its gate on RST. It is a little stronger than one clock device, 0.3 by 12 um, so a holding latch regenerates to 0, while an open latch takes the gated data DM, which RST holds at 0. When RST is low its leakage lowers the high level of M and Q, which the row ``dffr_high`` bounds, so it is no shorter (design review D1). The plan's section on the reset and design review R16 explain why the slave's clock is not gated instead.

Each stage keeps the frame of its one-stage cell, 21 sites, so that the stages abut inside the cell as cells abut in a row, and FA is 63 sites wide. Each stage needs its two load islands side by side in the NWell band, and the band holds no more than two islands in 21 sites, so a narrower stage would need a smaller island. The reset device lies in the free left end of the latch's top lower row. At 10 um it needs five sites more than DLAT's frame, so each latch of DFFR is 26 sites wide and the cell is 73. The nets between stages, X and X_N, DM and DM_N, M and M_N, and the inputs that two stages share, rise from their pads through Via1, fall in Metal2 and run on Metal3 lanes between the lower rows and the pins. The lanes take the kit's Metal3 tracks from y = 1.89 to 4.83, and each port has one Metal1 pin. Every net between stages is the high-impedance output of a stage, so a long lane beside another pair's lane couples an edge into it. A pair's two rails therefore run side by side, and pairs that move together keep an empty track or the quiet RST between them. In the first drawing, with the lanes packed by span, A coupled 12.7 fF into X_N in Magic's extraction, and now 3.9 fF.

Ports
-----

==========  =========  ===============================================================
Port        Direction  Meaning
==========  =========  ===============================================================
A, A_N      input      the input pair, at the logic levels above
B, B_N      input      the second input pair of AND2, OR2, XOR2 and FA
CI, CI_N    input      the carry input pair of FA
D, D_N      input      the data pair of the latch and the flip-flop
CLK, CLK_N  input      the clock pair, the latch open while CLK is high, the flip-flop taking D at its rising edge
RST, RST_N  input      the flip-flop's reset pair, Q forced to 0 while RST is high
Y, Y_N      output     the output pair, Y_N the inverse of Y
S, S_N      output     FA's sum pair
CO, CO_N    output     FA's carry pair
Q, Q_N      output     the latch's and the flip-flop's output pair, Q_N the inverse of Q
VBN         input      the tail bias, an output of ``rampart_bias``, on the row's Metal2 track
VBP         input      the load bias, an output of ``rampart_bias``, on the row's Metal2 track
IREF        input      the bias block's 10 nA reference, drawn out of the block
VSWREF      input      the bias block's swing reference, one swing below VDD
VDD, VSS    inout      the rails
==========  =========  ===============================================================

Bias block
----------

``rampart_bias`` makes VBN and VBP for one row of up to 64 stages. Place one at the start of each row and feed it IREF and VSWREF. Every stage on the row then draws a copy of IREF and swings by VDD - VSWREF.

The block holds six parts. Their devices are named as in ``cells/rampart_bias.spice``.

==============  =====================================================================================
Devices         Role
==============  =====================================================================================
XM1 to XM3      IREF is drawn out of the PMOS diode XM1. Its copy XM2 feeds the NMOS diode XM3, of the stage tail's size, whose gate is VBN
XM4 to XM7      two long PMOS diodes, each on a sink from VBN. XM5 sets the cascode gates VPC, so that the folding sources keep about 6 UT, and XM7, of the folding sources' own size, sets their gate VPF. XM6 is drawn like the tail XM8, 3 by 12 um
XM8 to XM16     the folded-cascode amplifier in weak inversion (the companion paper by Moniruzzaman, Nipun and Roy, section 2.1). Its tail XM8, about 5 nA, feeds the NMOS pair XM9 and XM10 (4 by 12 um), which compares the replica's level REP with VSWREF. The folding sources XM11 and XM12 (1 by 16 um) carry as much as the tail each, the cascodes XM13 and XM14 fold into the output mirror XM15 and XM16 (1 by 24 um), and the output is VBP
XM17 to XM28    the replica, four copies of a BUF stage's conducting branch in parallel. Each copy has BUF's load (XM17 to XM20) in an island of its own on REP, its pair device (XM21 to XM24) with the gate on VDD, and its tail (XM25 to XM28)
XM29            the VBP capacitor, a 6.6 by 16.4 um PMOS in accumulation with its gate on VDD and its well on VBP, about 230 fF
leakage twin    an empty NWell island on MA, of the capacitor well's outline (193 um2), with no device. It is in the layout only
==============  =====================================================================================

The loop holds REP at VSWREF. If REP rises, the amplifier raises VBP, the loads conduct less, and REP falls again. VBP, with the capacitor, its well and the wiring, is the dominant pole with an empty row as well as with 64 stages (R2). IREF reaches VBN through the PMOS mirror XM1 and XM2, so IREF is a pin of its own and may come from any node that can sink 10 nA at the pin's voltage.

The loop holds the replica's swing, not each stage's, so every stage on the row carries the amplifier's offset and the replica's mismatch as well as its own (R15). The amplifier is therefore sized for matching. Each half of the pair carries about 2.7 nA at balance, as much as each cascode branch, so that an offset of a folding source reaches the input only twice over and one of the output mirror once. The folding sources and the mirror are long, which also takes them out of weak inversion and lowers their transconductance against the pair's. Their gate comes from XM7, a diode of their own length, because a source of another length than its diode delivers another current. The tail and the folding sources' sink XM6 are of one size and large, so that the tail stays near the current of each folding source and under mismatch never takes both folding nodes down, which would leave the amplifier in a second resting state with VBP at 0 V (design review B2). The four copies of the replica divide its mismatch by two. The study below gives each part's share. The amplifier's sinks mirror VBN from the diode XM3, which has the stage tail's size, so its currents are about half of those of the block before the stage was resized, every ratio unchanged (design review P5).

A strike that lowers VBP strengthens every load on the row at once, and the latches on the row lose their state once VBP falls by about 0.2 V. The capacitor XM29 holds VBP against such a strike, and the amplifier's 5 nA tail brings VBP back within microseconds. ``doc/hardening.rst`` gives the charge that VBP and the mirror's gate ``ma`` take.

The block needs no start-up circuit, because the loop has one resting state. If VBP is low, the loads pull REP up, the amplifier takes current from its output side, and VBP rises. If VBP is high, the replica's tails pull REP down and VBP falls. The start-up bench ramps VDD and IREF together from 0 V, which is the power-up case, and finds the swing inside its band at every corner.

The capacitor's well is 193 um2 of NWell on VBP, and at 125 C its junction leaks about half a nanoampere to the substrate. The amplifier's output must supply it, which without a counterpart holds REP about 6 mV above VSWREF at tt, 125 C. The leakage twin draws the same leakage from the mirror's gate MA, the other side of the output mirror, so that the two cancel (design review P3).

The block is 136 sites wide. The replica's four islands lie in the NWell band above their NMOS, each copy's tail and pair device below it, as in BUF. Right of the amplifier, the output mirror lies in two rows below the tracks and the VBN diode and the VPC sink above them. The pair, the island of the PMOS whose bulk is VDD, the capacitor's island and the leakage twin each reach across the tracks.

References
~~~~~~~~~~

You supply IREF and VSWREF from the node's reference circuits. Both are referred to the bias block's own VDD.

=========  =====================================================================================
Pin        What the node must supply
=========  =====================================================================================
IREF       a current of 10 nA drawn out of the pin to VSS. The pin sits 535 to 788 mV below VDD over the library's corners, so the sink must work with that much less than VDD across it
VSWREF     a voltage one swing, 300 mV, below VDD. It drives only the gate of XM10 and draws no current
=========  =====================================================================================

The swing follows VDD - VSWREF one for one and hardly depends on IREF. Each stage's current follows IREF one for one. The table gives BUF's swing with its input high, and its supply current, when IREF or VDD - VSWREF is 10% off. It was made by ``make references``, which runs ``signoff sim signoff/rampart.toml references`` on the extracted cells.

=================  ==============  ================  ================  =================  =================  ================  ================
Corner             Swing, mV       IREF -10%, mV     IREF +10%, mV     VSWREF -10%, mV    VSWREF +10%, mV    Current, nA       IREF -10%, nA
=================  ==============  ================  ================  =================  =================  ================  ================
tt, 1.20 V, 27 C   299.4           299.4             299.5             269.6              329.2              10.02             9.02
tt, 1.20 V, -40 C  299.6           299.5             299.6             269.7              329.3              9.98              8.99
tt, 1.20 V, 125 C  292.2           291.0             293.1             264.1              319.1              10.34             9.33
ss, 1.08 V, 27 C   299.5           299.4             299.6             269.7              329.3              9.97              8.98
ss, 1.08 V, -40 C  299.7           299.6             299.8             269.9              329.4              9.92              8.93
ss, 1.08 V, 125 C  291.9           290.7             292.9             263.9              318.6              10.31             9.31
=================  ==============  ================  ================  =================  =================  ================  ================

VSWREF -10% means that VDD - VSWREF is 270 mV, and +10% that it is 330 mV. A 10% error in VSWREF therefore takes the swing out of its 270 to 330 mV band at some corners, while a 10% error in IREF leaves it inside. If your VSWREF comes from a divider or a bandgap, hold VDD - VSWREF to about 3%.

At 125 C the swing is about 7 mV lower than at 27 C, as the table gives. The high rail of BUF sits that much below VDD, because its island leaks through a load that conducts little near zero source-drain voltage (R6). The well of the VBP capacitor leaks too, but the leakage twin on MA balances it, so REP stays at VSWREF (design review P3).

Measured performance
~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/bias.toml`` signs off the block alone on tt at 27 C and on ss, ff, sf and fs at -40 and 125 C. It gave these figures, each the least and greatest over the nine corners.

==========================================  ==============================  ======================================  =======================
Row                                         Limit                           Measured                                Worst corner
==========================================  ==============================  ======================================  =======================
Supply current, IREF aside                  at most 150 nA                  70.5 to 73.6 nA                         ff, 125 C
VDD - VBP                                   at least 300 mV                 411 to 681 mV                           ff, 125 C
Phase margin, no stages                     at least 45 degrees             64.6 to 73.4 degrees                    ff, -40 C
Phase margin, 64 stages                     at least 45 degrees             88.1 to 88.8 degrees                    ff, -40 C
Settling from power-up, 64 stages           at most 1000 us                 142 to 356 us                           ss, -40 C
==========================================  ==============================  ======================================  =======================

The loop bench breaks the loop at the replica loads' gates and takes the loop gain by Middlebrook's method, from one voltage and one current injection. The start-up bench ramps VDD and IREF from 0 V over 10 us and counts from the start of the ramp until a stage's swing stays inside 270 to 330 mV.

Swing under mismatch
~~~~~~~~~~~~~~~~~~~~

.. mismatch study begins

.. Written by python -m rampart.mismatch (make mismatch). Do not edit between the markers.

The replica loop holds the replica's swing, not each stage's, so the mismatch of the amplifier, the replica and the stage itself moves the swing of every stage on the row. ``make mismatch`` measures how far, and which devices cause it. It runs ``python -m rampart.mismatch`` on the netlists of ``make extracted``, with BUF in the bias fixture and the island diodes on, as the swing bench runs it, and with the kit's ``mos_tt_mismatch`` models. It made the tables below, at tt and 1.20 V, at 27, -40 and 125 C. After a change of the bias block or of BUF, run it again and commit the new tables.

Each Monte Carlo run draws 30 samples of the bias block with its own BUF, from seed 1, with BUF's input low and then high. ``all devices`` varies every device, and each other row varies one group alone, with the other devices nominal. The sigma is the greater of the two input states' sample standard deviations. A sample is outside when its swing in either state is outside 270 to 330 mV, the band of the swing rows. A swing of a few millivolts is a dead row, a stage that no longer switches. Every run uses the same seed, so a copy of a group is the same draw at every corner.

The linear estimate keeps every device nominal and moves one device's threshold at a time by one sigma either way. The share of a device is its sensitivity times its threshold sigma, and a group's estimate is the root of the sum of its devices' squared shares, in the input state where it is greater. It leaves out the mobility, width and length terms of the models, and a sample far from nominal, so a Monte Carlo sigma well above the estimate points to a swing that does not follow the thresholds linearly.

=================  =============  =======  =========  ============  =========  ============  =======
Corner             Group          Devices  Sigma, mV  Estimate, mV  Least, mV  Greatest, mV  Outside
=================  =============  =======  =========  ============  =========  ============  =======
tt, 1.20 V, 27 C   all devices    34       8.1        8.0           273.6      317.2         0
tt, 1.20 V, 27 C   amplifier      13       3.0        2.8           293.4      303.7         0
tt, 1.20 V, 27 C   replica        12       3.2        3.3           294.9      306.9         0
tt, 1.20 V, 27 C   VBP capacitor  1        0.0        0.0           299.5      299.5         0
tt, 1.20 V, 27 C   IREF mirror    3        0.0        0.0           299.4      299.5         0
tt, 1.20 V, 27 C   stage tail     1        5.1        5.0           291.0      310.6         0
tt, 1.20 V, 27 C   loads          2        4.6        4.4           290.2      309.3         0
tt, 1.20 V, 27 C   input pair     2        0.1        0.1           299.3      299.6         0
tt, 1.20 V, -40 C  all devices    34       8.9        8.6           272.0      318.9         0
tt, 1.20 V, -40 C  amplifier      13       2.9        2.7           293.7      303.6         0
tt, 1.20 V, -40 C  replica        12       3.5        3.6           294.9      307.9         0
tt, 1.20 V, -40 C  VBP capacitor  1        0.0        0.0           299.6      299.6         0
tt, 1.20 V, -40 C  IREF mirror    3        0.1        0.1           299.4      299.7         0
tt, 1.20 V, -40 C  stage tail     1        5.6        5.6           290.2      312.0         0
tt, 1.20 V, -40 C  loads          2        5.0        4.7           289.3      310.2         0
tt, 1.20 V, -40 C  input pair     2        0.0        0.0           299.5      299.6         0
tt, 1.20 V, 125 C  all devices    34       6.5        6.4           271.4      306.7         0
tt, 1.20 V, 125 C  amplifier      13       2.8        2.6           286.7      296.0         0
tt, 1.20 V, 125 C  replica        12       2.3        2.4           288.6      297.5         0
tt, 1.20 V, 125 C  VBP capacitor  1        0.0        0.0           292.2      292.2         0
tt, 1.20 V, 125 C  IREF mirror    3        0.6        0.7           290.8      293.5         0
tt, 1.20 V, 125 C  stage tail     1        3.9        3.9           285.7      300.7         0
tt, 1.20 V, 125 C  loads          2        3.8        3.5           285.1      299.9         0
tt, 1.20 V, 125 C  input pair     2        0.4        0.4           291.3      292.8         0
=================  =============  =======  =========  ============  =========  ============  =======

The dominant group, the single group of the largest Monte Carlo sigma, is the stage tail at every corner.

The second table gives each device's threshold sigma, the kit's ``sg13g2_hv_nmos_delvto_mm`` (7 mV um) or ``sg13g2_hv_pmos_delvto_mm`` (4.5 mV um) over the root of its gate area, and at each temperature its sensitivity, in mV of swing per mV of threshold, and its share in mV. A raised threshold makes the device conduct less. The sensitivity is the one of the input state where it is larger, and the share follows it. With every device nominal the swing is 299.5 mV at 27 C, 299.6 mV at -40 C and 292.2 mV at 125 C, with the input low and high alike unless two figures are given.

=============  ======  =============  =========  ======  =========  ======  =========  ======  =========
Cell           Device  Group          Sigma, mV  27 C    Share, mV  -40 C   Share, mV  125 C   Share, mV
=============  ======  =============  =========  ======  =========  ======  =========  ======  =========
rampart_bias   XM1     IREF mirror    3.18       +0.010  0.03       +0.016  0.05       +0.137  0.43
rampart_bias   XM2     IREF mirror    3.18       -0.010  0.03       -0.016  0.05       -0.137  0.44
rampart_bias   XM3     IREF mirror    1.37       +0.015  0.02       +0.025  0.03       +0.200  0.27
rampart_bias   XM4     amplifier      4.95       0.000   0.00       0.000   0.00       0.000   0.00
rampart_bias   XM5     amplifier      2.60       0.000   0.00       0.000   0.00       0.000   0.00
rampart_bias   XM6     amplifier      1.17       +0.001  0.00       -0.003  0.00       +0.004  0.00
rampart_bias   XM7     amplifier      1.12       -0.001  0.00       +0.002  0.00       -0.003  0.00
rampart_bias   XM8     amplifier      1.17       -0.001  0.00       +0.002  0.00       -0.004  0.00
rampart_bias   XM9     amplifier      1.01       -0.994  1.00       -0.994  1.00       -0.921  0.93
rampart_bias   XM10    amplifier      1.01       +0.994  1.00       +0.994  1.00       +0.921  0.93
rampart_bias   XM11    amplifier      1.12       +1.152  1.30       +1.099  1.24       +1.103  1.24
rampart_bias   XM12    amplifier      1.12       -1.151  1.29       -1.101  1.24       -1.100  1.24
rampart_bias   XM13    amplifier      4.50       +0.006  0.03       +0.013  0.06       +0.003  0.01
rampart_bias   XM14    amplifier      4.50       -0.006  0.03       -0.013  0.06       -0.003  0.01
rampart_bias   XM15    amplifier      1.43       -0.774  1.11       -0.728  1.04       -0.662  0.95
rampart_bias   XM16    amplifier      1.43       +0.775  1.11       +0.729  1.04       +0.662  0.95
rampart_bias   XM17    replica        2.74       -0.397  1.09       -0.427  1.17       -0.296  0.81
rampart_bias   XM18    replica        2.74       -0.397  1.09       -0.427  1.17       -0.296  0.81
rampart_bias   XM19    replica        2.74       -0.397  1.09       -0.427  1.17       -0.296  0.81
rampart_bias   XM20    replica        2.74       -0.397  1.09       -0.427  1.17       -0.296  0.81
rampart_bias   XM21    replica        7.00       0.000   0.00       +0.001  0.00       0.000   0.00
rampart_bias   XM22    replica        7.00       0.000   0.00       +0.001  0.00       0.000   0.00
rampart_bias   XM23    replica        7.00       0.000   0.00       +0.001  0.00       0.000   0.00
rampart_bias   XM24    replica        7.00       0.000   0.00       +0.001  0.00       0.000   0.00
rampart_bias   XM25    replica        1.37       +0.911  1.25       +1.007  1.38       +0.659  0.91
rampart_bias   XM26    replica        1.37       +0.911  1.25       +1.007  1.38       +0.659  0.91
rampart_bias   XM27    replica        1.37       +0.911  1.25       +1.007  1.38       +0.659  0.91
rampart_bias   XM28    replica        1.37       +0.911  1.25       +1.007  1.38       +0.659  0.91
rampart_bias   XM29    VBP capacitor  0.43       0.000   0.00       0.000   0.00       0.000   0.00
rampart_buf_1  XM1     input pair     7.00       -0.009  0.06       -0.004  0.03       -0.038  0.27
rampart_buf_1  XM2     input pair     7.00       -0.009  0.06       -0.004  0.03       -0.038  0.27
rampart_buf_1  XM3     stage tail     1.37       -3.659  5.03       -4.051  5.57       -2.835  3.90
rampart_buf_1  XM4     loads          2.74       +1.595  4.37       +1.718  4.70       +1.284  3.52
rampart_buf_1  XM5     loads          2.74       +1.595  4.37       +1.718  4.70       +1.284  3.52
=============  ======  =============  =========  ======  =========  ======  =========  ======  =========

The temperature columns hold the sensitivity. The devices are named as in ``cells/``. Devices of one group that the extraction cannot tell apart, such as the replica's four copies, are matched to their names in any order. ``build/mismatch/study.json`` holds every sample, every outside sample with its seed and copy, and the sensitivities in both input states.

An amplifier whose tail takes both folding sources' current has a second resting state, with VBP at 0 V (design review B2). The study draws 1000 samples of the bias block alone at each corner below, 10 decks of 100 copies from seeds 1 to 10, and reads the current of both cascode branches, XM13 and XM14, which falls to nothing when the tail starves one of them.

=================  =======  ==========  =========  =====================
Corner             Samples  Median, nA  Least, nA  Least in
=================  =======  ==========  =========  =====================
tt, 1.20 V, -40 C  1000     2.69        1.51       XM14, seed 6 copy c57
ss, 1.08 V, -40 C  1000     2.66        1.51       XM14, seed 6 copy c57
=================  =======  ==========  =========  =====================

The loop's phase margin moves with mismatch too. The study runs the sign-off's loop bench on 30 samples at each corner below, seeds 1 to 30, with the bias block and every BUF on its tracks drawn from the kit's mismatch models (design review B4). The limit is 45 degrees.

============================  ==============  =================  =================
Corner                        Least, degrees  Greatest, degrees  Seed of the least
============================  ==============  =================  =================
tt, 1.20 V, -40 C, no stage   62.4            67.4               17
ff, 1.20 V, -40 C, no stage   61.4            66.4               17
tt, 1.20 V, -40 C, 64 stages  87.4            88.5               22
ff, 1.20 V, -40 C, 64 stages  87.3            88.5               22
============================  ==============  =================  =================

.. mismatch study ends
