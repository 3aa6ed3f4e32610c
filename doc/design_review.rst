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
     - the strikes on every node of ``rampart_bias`` in ``doc/hardening.rst``, judged by latches holding each value on its tracks. The VBP capacitor and the amplifier's drive are not sized from the result yet, ``brief:hardening:vbp_sizing``
