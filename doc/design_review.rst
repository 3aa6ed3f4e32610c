Design review
=============

This page lists the findings of the reviews of the plan, each with the case that failed, how serious it was, the change it made, and what covers it now. Where the part is not built yet, the cover is the row of ``signoff/pending`` that keeps it open.

First review
------------

The first review worked each case with short ngspice runs on the kit's hv models, Magic and the kit's KLayout deck, before any cell was drawn. Its full text is the plan's own "Design review of the architecture".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - AND2 with a lower pair 20 times wider, A = B = 1, ss, 1.08 V, 125 C: swing 262 mV and high level VDD - 34 mV
     - serious
     - no tree deeper than two levels, and the lower pair drawn weaker, never wider, until it keeps 3 UT at 125 C
     - the rows ``and2_stack``, ``xor2_stack`` and ``dlat_stack``, measured by the stack bench on the extracted cells at every corner, and the sizing sweep of ``make sizing``, which chose the lower pairs' length (``doc/spec.rst``)
   * - R2
     - the replica loop with 1 to 5 fF on VBP and no stages: phase margin 12 to 36 degrees
     - serious
     - a fixed 30 to 50 fF capacitor on VBP inside ``rampart_bias``
     - the rows ``loop_margin_empty``, ``loop_margin_full`` and ``startup`` in ``signoff/rampart.toml`` and ``signoff/bias.toml``, and ``tests/test_bench_runs.py``, which holds the loop bench's margin to the overshoot of a step
   * - R3
     - inputs driven 300 mV apart while outputs were accepted 240 mV apart, so a passing cell failed behind another
     - serious
     - inputs driven at exactly [VDD - 0.28, VDD - 0.02]
     - ``levels`` in ``signoff/rampart.toml``, used by the logic check of ``rampart_buf_1`` at all six corners inside the bias fixture
   * - R4
     - a BUF output crossed over at 3.4 fC for only about 0.5 us, and the crossing time fell again at high charge
     - serious
     - upset at the onset of a crossover or a stored change, charge bracketed on a log grid before bisection
     - ``rampart/hardening/upset.py`` and its table in ``doc/hardening.rst``, ``tests/test_upset.py`` (a pulse's integral against its charge, the critical charge of BUF's Y against its capacitance times its swing, a node with no upset reported as none), and ``make hardening-check`` in CI
   * - R5
     - moving a pair's halves in a built GDS cut the wiring, so LVS failed instead of the rule check
     - serious
     - the spacing fault is a generator patch with the wiring intact, the ring gap keeps its Metal1 strap
     - the ``[[fault]]`` entries ``ring_gap`` and ``pair_spacing`` of ``signoff/rampart.toml``, caught by ``python -m rampart.hardening.rulecheck``. That both damaged copies stay DRC- and LVS-clean was shown once with ``signoff run --only drc,lvs``, and no test repeats it yet, ``brief:test:damaged_copies_clean``
   * - R6
     - a 4.5 by 3.7 um island gave about 10 fF and 74 pA at 125 C, while Magic gave 0.17 fF
     - serious
     - 10 nA tails, each cell's ``extracted`` netlist adds its islands' capacitance, the swing bench adds the kit's diode
     - ``tests/test_extract.py`` (one island against a hand calculation and an ngspice run), the ``pex`` items of every drawn cell, and the row ``buf_high``, whose bench puts the kit's diode on every island
   * - R7
     - 0.3 by 1 um loads at 2 nA needed VBP within 75 mV of VDD on fast silicon at 125 C
     - serious
     - loads at least 0.3 by 4 um, 10 nA tails, and the bias block run on ff, sf and fs
     - the loads of ``cells/rampart_buf_1.spice`` (0.3 by 4 um, held by LVS), and the row ``vbp_headroom`` in ``signoff/rampart.toml`` and, on ff, sf and fs too, in ``signoff/bias.toml``
   * - R8
     - a 0.48 um site could not hold a closed ring in a one-site filler
     - serious
     - a site of 1.44 um
     - ``tests/test_rules.py::test_one_site_filler_holds_a_closed_ring``, and the ``drc`` and ``abutment`` items of ``rampart_fill_1``
   * - R9
     - the fixture's bias block shared the cell's VDD, so a cell's leakage read 3 to 30 times high
     - serious
     - the fixture's bias block on its own supply node, shared with the characteriser
     - the ``fixture`` of ``signoff/rampart.toml``, which the benches and the characteriser read too, the row ``stage_current``, and ``tests/test_characterise_runs.py``, which holds BUF's Liberty leakage to its tail current times VDD at every corner
   * - R10
     - about 10,700 ngspice runs, some 25 minutes of characterisation on 2 cores
     - serious
     - four loads per deck, one session per cell and corner, fixed search steps, stage times printed
     - the characteriser (``rampart/characterise/``), which prints the transients and wall time of each session in every CI log, and the stage times that ``.ci/run`` prints
   * - R11
     - the rise at fan-out 4 took 2.2 to 2.7 us against a fall of 0.8 us, so the formula overstated the rate tenfold
     - lesser
     - delays and rates measured, with the rail-crossing delay in the cell table
     - the cell table, ``doc/cells.rst``, generated by the characteriser with the rail-crossing delays and the toggle rates from measured settling
   * - R12
     - an island 0.90 um inside the edge failed NW.f1 against the 0.48 um ring under ThickGateOx
     - lesser
     - islands at least 1.10 um inside, and the thick-oxide variants of the NWell rules
     - ``tests/test_rules.py::test_thick_variants_taken`` and ``test_row_keeps_islands_clear_of_the_side_rings``, and the ``drc`` and ``abutment`` items
   * - R13
     - the CMOS-to-STSCL converter at 0 V input, ss, -40 C: tail at 5 mV and swing 216 mV
     - lesser
     - its own levels [0, VDD] and a reference at least VGS + 4 UT
     - ``brief:cell:rampart_tostscl_1``, pending
   * - R14
     - the first routed block needed the end cells and both converters
     - lesser
     - end and fill cells with the first cells, and STSCL pairs as the first block's ports
     - ``rampart_end`` and ``rampart_fill_1`` in the library, and the ``routed`` check of the routed block, which puts ``rampart_end`` at both ends of every row and fills the gaps with ``rampart_fill_1`` (``make block``)

Second review
-------------

The second review read the plan and the specification without simulating. Each case below held for the plan. Two of them were run on the extracted ``rampart_buf_1`` with a 10 nA mirror for VBN and VBP set for a 300 mV swing in place of the bias block, by ``make review`` (the decks are in ``benches/review/``):

- S1, ``s1_rails.sp`` at tt and 27 C, with 10 fF on Y and 100 fF on Y_N: Y reaches half swing 1.13 us after the input edge, when Y_N has fallen by only 84 mV, and the rails cross 0.50 us later.
- S3, ``s3_vbp_step.sp`` at tt and 125 C: the swing is 300 mV at VBP = 0.833 V and 27 mV with VBP 0.3 V lower.

When the review was held none of the parts that the cases name was built, so each rule was written into this page. S1's arcs and constraints and S3's strikes are now built, and what is still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Liberty functions name only A, so static timing never times A_N. A BUF with 10 fF on Y and 100 fF on Y_N reaches half swing on Y while Y_N has moved at most 30 mV, and an accepted clock edge stores the wrong bit.
     - serious
     - the characteriser writes arcs and constraints from every complementary input (A_N, D_N, CLK_N) with the opposite sense, so that the later rail bounds the crossing
     - the characteriser writes every arc of a true input again from its complement with the opposite sense, which the ``liberty`` check reads. The latch's setup and hold of D and D_N stand against the falling edge of CLK and the rising edge of CLK_N
   * - S2
     - the multiplier slice wired .A(x_n), .A_N(x_n) matches its Python reference in Icarus, passes LVS against the same netlist, and has no valid level in silicon
     - serious
     - the Icarus bench checks before each clock edge that every input pair is complementary, with a test in which one miswired rail must fail
     - ``brief:block:csdmul5``, pending
   * - S3
     - a 45 fC strike on the bias amplifier's output moves VBP by about 0.3 V, the swing of every stage on the row collapses for some 4 us, and every latch may restart wrong, while the upset study strikes only cell nodes
     - serious
     - the upset study strikes VBP, VBN and the bias block's internal nodes with holding latches of both values on the tracks, and the VBP capacitor and drive are sized from the result within the loop's limits
     - the strikes on every node of ``rampart_bias`` in ``doc/hardening.rst``, judged by latches holding each value on its tracks. The VBP capacitor and the amplifier's drive are sized from the result in the bias block's redesign, finding B1 below

Review of the plan for the grown set
------------------------------------

After the central cells, the bias block and the hardening study were built, the plan gained the sections on mismatch, reset, the converters, the views in a user's flow and the blocks, and its locked limits gained the rows of the grown set, with the mismatch rows made binding. One reviewer worked cases through the plan by reading. Its full text is the plan's own "Review of the plan for the grown set and the blocks". R16 to R19 concern parts that are not built yet, so their covers are rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - a 0.3 by 4 um bulk-drain load has a threshold sigma of 4.1 mV and moves the swing by 2.4 to 3.3 times that, so the stage's two loads gave 5.6 mV of swing sigma at 27 C and about twice that is expected at -40 C, most of a 10 mV budget
     - serious
     - the budget shared in numbers (amplifier about 4 mV, the three loads together about 6 mV, each tail 2 to 3 mV), a replica of several stage copies allowed, and larger loads sent through a design review
     - the binding rows ``swing_mismatch`` and ``swing_mismatch_most`` at each tt corner, and the mismatch study of ``make mismatch`` (``rampart/mismatch.py``), whose table in ``doc/spec.rst`` gives each group's sigma and each device's share at -40, 27 and 125 C. The stage's tail and loads were resized under P1
   * - R16
     - with Q = 1 and a 5 us RST pulse while CLK is high, a slave clocked by CLK & !RST stays closed and keeps 1
     - serious
     - the reset beside the clock pair in both latches, and the master's D gated as D & !RST
     - ``brief:cell:rampart_dffr_1``, pending
   * - R17
     - the slice's extracted bench over every word at eight corners came to about 160 core-minutes
     - serious
     - a 10 minute budget line for both blocks, a short list of words in ngspice and every word in Icarus
     - ``brief:block:ring7``, ``brief:block:csdmul5``, ``brief:signoff:ring7`` and ``brief:signoff:csdmul5``, pending
   * - R18
     - seven sg13g2_and2_1 with one input high form a ring of buffers, which has two stable states and no period
     - lesser
     - the AND2 ring closed through one sg13g2_inv_1, whose share comes from a ring of seven inverters
     - ``brief:report:kit_comparison``, pending
   * - R19
     - a block signed off on Magic's netlist alone misses about 6 fF and 70 pA at 125 C on every output
     - lesser
     - each merged block goes through the island script
     - ``brief:block:ring7`` and ``brief:block:csdmul5``, pending

Redesign of the bias block
--------------------------

The mismatch study and the upset study showed that the first bias block set the swing's spread and the row's weakest node. Its redesign went to one reviewer, who had the specification, the plan and the proposed schematic, and who worked cases with schematic-level ngspice runs on the kit's hv models. B1 is the case that started the redesign. B2 to B6 are the reviewer's findings. Where a finding changed the design, the change is in ``cells/rampart_bias.spice`` and its layout, and the cover was run on the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - the first bias block at tt with the kit's mismatch models (``make mismatch`` on that block): the swing of BUF had a sigma of 40 mV at 27 C and 86 mV at -40 C. One sigma of an output mirror device moved it by 17 to 20 mV and one of a folding source by 12 to 14 mV, since they carried eight times the input pair's current. At -40 C samples 3 and 18 swung 2 to 4 mV, a dead row, and in the amplifier-only run samples 0 and 13 held VBP at 50 to 70 mV. The sign-off's own sample 27 at -40 C swung 5 mV. A negative strike of 23 fC on VBP or on ``ma`` upset the latches on the tracks
     - serious
     - the amplifier's tail raised to a stage's current and its pair to 4 by 12 um, folding sources of twice each half's current at 1 by 16 um with a diode of their own length, a 1 by 24 um output mirror, four copies of the stage's conducting branch as the replica, and a 6.6 by 16.4 um VBP capacitor. The block grew from 32 to 89 sites
     - ``make mismatch``, whose table gives the amplifier 2.3 to 2.4 mV of swing sigma, the rows of ``signoff/bias.toml`` at nine corners and of ``signoff/rampart.toml`` at six, and the strikes on ``VBP`` and ``ma`` in ``doc/hardening.rst`` with the charge grid extended to 100 fC
   * - B2
     - the tail XM8 and the folding sources' sink XM6 were 1 by 2 um each, so their current ratio had a sigma of about 25% at -40 C. In 1000 samples at tt, -40 C two (seeds 138 and 389) let the tail take both folding sources' whole current: a cascode branch fell to 4 fA, the phase margin with no stage to 26.6 degrees and the settling with 64 stages to 945 us. With XM8's threshold 22 mV low the amplifier stayed dead from a forced start, VBP at 0 V and a swing of 3.8 mV
     - serious
     - XM6 and XM8 drawn alike at 3 by 12 um, so that their ratio moves by a few percent. In the review's own runs on the schematic, 500 samples at tt, -40 C and 200 at ss, -40 C then kept at least 2.2 nA in each cascode branch, against 5 nA nominal
     - the mismatch study, which reads both cascode branches in 1000 samples of the extracted block at tt and ss, -40 C and gives the least in ``doc/spec.rst``, the loop and start-up rows at nine corners, and ``tests/test_bias_layout.py``, which holds XM6 and XM8 to one size in the schematic, as LVS holds the layout to it
   * - B3
     - four copies of today's 1 by 2 um tail leave the replica's tails 6.9, 7.7 and 5.0 mV of swing sigma at 27, -40 and 125 C, against 2 to 3 mV for each tail, and the stage's own tail gives 12 to 16 mV
     - serious
     - the stage's tail and loads and the replica's copies are resized together in the second part of the mismatch work, so that the replica stays the stage's exact copy
     - P1, which resized the replica's copies with the stage, and the mismatch study, whose table gives the replica 3.2, 3.5 and 2.3 mV of the swing's sigma at 27, -40 and 125 C
   * - B4
     - the loop's phase margin with no stage fell to 48.6 degrees over 30 mismatch samples at ff, -40 C on the schematic, 3.6 degrees above the limit
     - lesser
     - the margin measured again on the extracted block, nominal at nine corners and over 30 mismatch samples at ff and tt, -40 C
     - the rows ``loop_margin_empty`` and ``loop_margin_full`` of ``signoff/bias.toml``, and the mismatch study, which runs the loop bench on 30 samples of the extracted block at tt and ff, -40 C and gives the least margins in ``doc/spec.rst``
   * - B5
     - the plan did not place the capacitor or state its well, whose leakage moves the swing at 125 C (343 pA for a 9.2 by 21.3 um well, about 3 mV of swing)
     - lesser
     - the capacitor drawn in an island of its own across the tracks, 193 um2 of NWell on VBP, whose diode the island script and the benches take from the GDS
     - the swing and high-level rows at 125 C, whose bench puts the kit's diode on every island of the drawn block
   * - B6
     - ``doc/spec.rst`` still gave the first block's device names, currents, capacitor and size
     - lesser
     - ``doc/spec.rst`` written again with the redesign, and its tables measured again
     - the bias block's section of ``doc/spec.rst``, with the run named under each table

Resizing of the stage for mismatch
----------------------------------

Part one's study left the stage's own tail and loads as the largest shares of the swing's spread. Their resizing changes the row template, the cells' widths and the replica, so it went to one reviewer, who had the specification and the plan of the change, and who worked cases with ngspice runs of its own on the kit's hv models. P1 to P4 are the cases that made the plan, each measured with ``make mismatch`` on the extracted cells before and after. The reviewer's findings follow them. Where a finding changed the design, the change is in ``cells/`` and the generators, and the cover was run on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - with part one's bias block, the stage's 1 by 2 um tail gave 14.4, 16.2 and 11.3 mV of the swing's sigma at tt, 27, -40 and 125 C and its 0.3 by 4 um loads 6.8, 7.4 and 5.5 mV. Over the sign-off's own 30 samples the least swing was 252.7 mV at -40 C and the greatest 349.2 mV, so ``swing_mismatch`` and ``swing_mismatch_most`` failed at every tt corner
     - serious
     - every stage tail 3.6 by 7.2 um and every load 0.3 by 9 um, in BUF, AND2, XOR2, DLAT and the replica's four copies, with the VBN diode XM3 of the tail's size. W/L of the tail stays 0.5, so VBN and the 1:1 mirror stay
     - the table of ``make mismatch`` in ``doc/spec.rst``, which now gives the stage tail 5.1, 5.6 and 3.9 mV, the loads 4.6, 5.0 and 3.8 mV and all devices 8.1, 8.9 and 6.5 mV, the rows ``swing_mismatch`` and ``swing_mismatch_most`` at each tt corner, and ``tests/test_bias_layout.py``, which holds the replica's tails and the VBN diode to the stage tail's size
   * - P2
     - a 0.3 by 9 um load needs a 12.30 um wide island, and two islands with their inset and spacing need 28.60 um, more than the 14 sites (20.16 um) of the cells
     - serious
     - the load island 12.30 by 3.50 um, the NWell band unchanged, BUF 20 sites, AND2, XOR2 and DLAT 21 sites, with the tail at the right end of the NMOS area, and the lower pair moved right so that its gates reach their pins beyond the fourth output track
     - the kit's DRC and LVS and the abutment check of ``signoff run``, the routed block, ``tests/test_tree_layout.py`` (widths, islands, pair spacing and pins) and the island capacitance of ``tests/test_extract.py`` against a hand calculation from the drawn area and perimeter
   * - P3
     - at tt, 125 C the nominal swing was 288.0 mV: REP sat 5.9 mV above VSWREF, because the amplifier's output must supply the junction leakage of the VBP capacitor's 193 um2 well, about half a nanoampere, and the high level was 5.8 mV below VDD
     - serious
     - an empty NWell island on MA of the capacitor well's outline, whose equal leakage on the other side of the output mirror cancels the offset. The nominal swing of ``make mismatch`` at tt, 125 C rose to 292.2 mV, the rest being the high level's 7.8 mV below VDD
     - the nominal swing of ``make mismatch`` at tt, 125 C (292.2 mV), the swing rows at 125 C, and ``tests/test_bias_layout.py``, which holds the twin's area and perimeter to the capacitor well's
   * - P4
     - the plan gives each tail 2 to 3 mV of the swing's sigma. At the tail's sensitivity of 4.1 mV per mV at tt, -40 C, 3 mV needs a threshold sigma of 0.74 mV, about 90 um2 of gate, and 2.5 mV about 130 um2, another 10 um or more of every cell
     - lesser
     - the tail kept at 26 um2, the area that the islands' width leaves room for, with a total sigma of 8.9 mV at -40 C, inside the plan's 10 mV
     - ``brief:study:tail_share``, pending
   * - P5
     - the VBN diode XM3 at the tail's 3.6 by 7.2 um instead of 1 by 2 um lowers VBN by 19 to 28 mV in the reviewer's rebuilt block, since a long device carries more current per W/L than a 2 um one. The amplifier's VBN sinks XM4, XM6 and XM8 then carry about half their former currents, and so do the folding sources and the cascode branches. ``make mismatch`` gives a median branch current of 2.69 nA at tt, -40 C, against 4.86 nA before
     - serious
     - the amplifier kept at about half its former currents, every ratio in it unchanged, so that B2's protection against the second resting state holds, and ``doc/spec.rst`` written with the new currents. Restoring them would take XM6 and XM8 to 6 by 12 um, which does not fit below the tracks, and cost about 10 degrees of phase margin with no stage in the reviewer's runs
     - the least cascode branch current over 1000 samples at tt and ss, -40 C (1.51 nA), the loop margins over 30 samples (61.4 degrees at least), the rows of ``signoff/bias.toml`` at nine corners, and the strikes on ``VBP`` and ``ma`` in ``doc/hardening.rst``
   * - P6
     - 64 tails of 26 um2 put about 2.3 pF of gate on VBN, which the 10 nA of IREF charges at about 4 mV per us. In the reviewer's start-up runs the row stayed dead until VBN reached about 0.5 V, and it settled in 156 to 270 us against 30 to 69 us before
     - lesser
     - accepted. The settling stays inside the 1000 us of the start-up row, which measures it with 64 stages at nine corners
     - the start-up row of ``signoff/bias.toml``, which gives 142 to 356 us over its nine corners, the longest at ss, -40 C. A start-up with IREF 10% low is not run, ``brief:study:startup_iref``, pending
   * - P7
     - the plan's figures came from extracted netlists with the sizes edited in, which kept the 7.30 um islands' diodes and capacitors. With 12.30 um islands the reviewer's nominal swing at tt, 125 C fell from 294.4 to 292.5 mV, and AND2's high level moved from 8.8 to 10.7 mV below VDD
     - serious
     - every figure of this page and of ``doc/spec.rst`` measured again on the drawn and extracted cells, whose islands the island script and the benches take from the GDS
     - ``make mismatch`` (nominal swing 292.2 mV at tt, 125 C) and the swing and high-level rows of ``signoff run``
   * - P8
     - the plan gave no run at tt, -40 C, where the loads' gain is largest, although the row is binding there
     - serious
     - ``make mismatch`` run at all three tt corners on the extracted cells
     - the study's table: sigma 8.9 mV at -40 C, least sample 272.0 mV, and the rows ``swing_mismatch`` and ``swing_mismatch_most``
   * - P9
     - Magic's extraction leaves wells out, so the plan did not say how the twin's diode and capacitance reach the netlists, and a 193 um2 junction on MA is a new target for a strike
     - lesser
     - the twin's ring carries the label MA, so the island script adds its capacitance to ``ma`` (32.9 fF) and the benches add its diode from the GDS. ``ma`` was already among the struck nodes
     - ``tests/test_bias_layout.py`` (the twin's area and perimeter), the built netlist of ``make islands``, and the row of ``ma`` in ``doc/hardening.rst``
   * - P10
     - by the plan's own sensitivities the replica's share is about 3.3 mV, not 2.9 mV, and 70 to 90 um2 of tail gate covers 3 mV at 27 C only
     - lesser
     - the shares taken from the study on the drawn cells, and P4's figures written for -40 C
     - the study's table, which gives the replica 3.2, 3.5 and 2.3 mV
   * - P11
     - the reviewer reads the kit's hv models as characterised up to 10 um of length. The 9 um load and the 7.2 um tail are inside it, but the 12 um lower pairs, the 16 and 24 um amplifier devices and the 16.4 um capacitor are not. The kit's model file sets no limit, and its documentation was not read here
     - lesser
     - none yet. The lengths predate this change
     - ``brief:check:model_length``, pending

The reviewer also ran, on its own decks and with no problem found, the high level at 125 C with the larger islands (BUF 7.4 mV and AND2 and XOR2 11.6 mV below VDD at ss, 125 C, against 8.7, 15.5 and 15.4 mV before, since the longer loads take 87 mV more gate drive and then conduct more near VDD than the larger islands leak), the tail's drain-source voltage (at least 11 UT at ss, -40 C and 10 UT at 125 C), the lower pair's headroom (3.79 UT at ss, 125 C, unchanged), VDD - VBP (410.7 to 681.6 mV) and the phase margin with 64 stages (81 to 84 degrees). It did not run its cases on the drawn or extracted cells, the loop under mismatch, strikes on VBP or on the twin, settling at sf and fs, or the cells not drawn yet.


Review of the full adder and the flip-flop with reset
-----------------------------------------------------

``rampart_fa_1`` and ``rampart_dffr_1`` are the project's own designs, since neither reference document draws a full adder or a reset at transistor level. Their plan went to one reviewer, who had the specification, the locked limits, the plan and the proposed schematics, and who worked cases with ngspice runs of its own on the schematics inside the bias fixture, with the kit's 43 um2 island diode on every load net. R16 is the plan's own finding on the reset. D1 to D8 are the reviewer's findings. Where a finding changed the design, the change is in ``cells/rampart_dffr_1.spice`` and ``rampart/layout/cells/dffr.py``, and the cover was run on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - with Q = 1 and a 5 us RST pulse while CLK is high, a slave clocked by CLK & !RST is closed and keeps 1, and so does the master
     - serious
     - a reset device beside the clock pair in both latches, and the master's D gated as D & !RST by a stage of AND2's tree
     - ``make reset`` (``python -m rampart.bench reset``) on the extracted cell at ss, 1.08 V, 125 C, with Q clocked to 1 and RST pulsed once with CLK held high and once held low, which ``tests/test_bench_runs.py`` runs in CI: Q fell in both, Q and Q_N stayed at least 293.3 mV apart in the second half of each pulse, and the first rising edge after each pulse was clean. The logic check of the sign-off holds DFFR to its Liberty clear at six corners
   * - D1
     - with the proposed 0.3 by 6 um reset devices, a latch that holds 1 against opposite data set M and Q to VDD - 20.27 mV at ss, 1.08 V, 125 C, past the row ``dffr_high``. Without the reset devices the level was VDD - 11.3 mV
     - serious
     - reset devices of 0.3 by 10 um, the longest that the kit offers, which leak 0.6 times as much. Each latch's frame is five sites wider than DLAT's, so DFFR is 73 sites
     - the rows ``dffr_high`` and ``dffr_swing_least`` at six corners, whose bench holds each latch at 1 against opposite data. On the extracted cell the high level is VDD - 16.1 mV at ss, 125 C and VDD - 14.6 mV at tt, 125 C, and the least swing 280.2 mV (``python -m rampart.bench swing --corner slow_1p08V_125C --cell rampart_dffr_1``)
   * - D2
     - the plan gave the reset device twice a clock device's strength "so that a holding latch regenerates to 0". A 0.3 by 6 um device still reset with 100 mV in series with its gate at tt, -40 C and ss, 125 C, and a 0.3 by 12 um device with 60 mV, while a 0.3 by 24 um device did not
     - minor
     - the schematic and ``doc/spec.rst`` state the trade of reset margin against the high level, and the device is a little stronger than a clock device, not twice
     - ``make reset`` on the nominal extracted cell. A reset bench under the kit's mismatch models is not built, ``brief:study:reset_mismatch``
   * - D3
     - RST falling 1.18 us or less before the rising CLK edge at ss, 125 C left Q at 0 for that cycle, and between 1.14 and 1.20 us Q and Q_N stayed within 200 mV of each other for up to 3.3 us after the edge
     - moderate
     - recovery and removal of RST against the rising CLK edge in every Liberty file, from the characteriser's search, and a fixed gap of 100 us between RST falling and the next edge in the reset bench
     - the recovery and removal tables of ``lib/``, which the sign-off's arcs check simulates at one grid point, where the cell must work, and 30% short of it, where it must be disturbed
   * - D4
     - at ss, 125 C the setup time of D is between 1.1 and 1.2 us, of which the gate stage takes 0.52 us
     - minor
     - setup and hold are characterised from the D pin, through the gate stage
     - the setup and hold tables of ``lib/``, simulated by the sign-off's arcs check
   * - D5
     - when A moves while B equals CI, CO should stand, but A reaches the carry stage both directly and through X. CO - CO_N moved from -290 mV to +8.7 mV for about 0.3 us at ss, 125 C, and to +22.9 mV at tt, 27 C
     - minor
     - ``doc/spec.rst`` states that CO is not free of hazards and must not drive a clock or a reset. A carry free of hazards, CO = CI ? (A | B) : (A & B), would cost a fourth stage
     - a bench of every single-input move with a bound on how far a standing output may move is not built, ``brief:test:fa_carry_hazard``
   * - D6
     - with RST high the reset device takes most of the tail, and the master's clock device kept 3.29 UT at ss, 125 C with the 0.3 by 6 um reset device
     - minor
     - the 10 um reset device of D1 leaves the clock branch more of the tail
     - the row ``dffr_stack``, whose bench takes every tail of the cell and the states with RST high. On the extracted cell it is 3.45 UT at ss, 125 C
   * - D7
     - FA and DFFR are three stages each, so one ``rampart_bias`` serves at most 21 of either, and the plan counted cells
     - minor
     - ``doc/spec.rst`` counts stages
     - no check sums the stages on one bias block in a placed block, ``brief:check:stages_per_bias``
   * - D8
     - the operating point left the slave at a half level, Q - Q_N at 4.5 mV, for 6 to 8 us
     - minor
     - the reset bench clocks Q to 1 before it pulses RST
     - ``make reset``

The reviewer also ran, with no problem found, all eight input states of FA at the six corners (swing 288.9 to 299.2 mV, high level no lower than VDD - 12.0 mV, stack at least 3.63 UT), FA's delays at ss, 125 C (CI to CO 488 ns, A to CO 1400 ns, B to CO 1463 ns), reset while CLK and D toggled at ss, 125 C, and removal from 1 us after the edge to the edge. It did not run the extracted cells, the kit's mismatch models, the hold time of D, delays with a fan-out, the ff, sf and fs corners, the supply-current rows, the bias block loaded with these cells, or recovery and setup away from ss, 125 C.

Found in use
------------

These findings came from reading the views in OpenSTA, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - DLAT's setup, characterised with 1 fF on Q, fell 1.35 to 1.41 us short at 64 fF
     - serious
     - setup tables indexed by each output's load, checked halfway between loads
     - rows ``dlat_setup_margin`` and ``dlat_setup_excess``
   * - U2
     - OpenSTA 3.1.0 kept DLAT's setup of 675.7 ns after 20 more BUF loads were connected to Q and Q_N in the same session, against 1762.4 ns in a new session, at tt, 27 C
     - moderate
     - the README tells you to set every load before the first report and to time again in a new session after a change
     - listed miss ``test_opensta_setup_follows_a_later_load``, and ``test_a_later_parasitics_file_moves_the_setup``
