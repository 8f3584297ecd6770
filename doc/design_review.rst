Design review table
===================

This table lists the faults that the design reviews found, each with the fix
and the test or run that covers it. Rows 1 to 19 are numbered as in the design
review of the plan (rows 12 to 16 come from its review of the hardening
change, rows 17 to 19 from its review of the change that brought the
consensus carry, the held-output bench, the split of internal power over both
edges and the block with every cell). Rows S1 and S2 are the cases of a second review of the plan, which
were found by reading and have not been simulated. Rows R1 to R12 come from
the fresh review of the changes made while drawing cohard_xor2_1 and
cohard_ao21_1 (Metal2 jumpers, channel tracks, rail-side joins and the order
of the AO21 pull-up), described in ``doc/floorplans.md``. That reviewer saw
only the requirements and the plan, and simulated schematics in decks of its
own, which are not kept in the project. Rows C1 to C6 come from a review of
the project's own checks and readers on the library as landed after its first
cells, which ran the generator and the tests on copies with one defect each.
Row Q1 is the measurement of the hardening study. Rows H1 to H10 come from the
fresh review of that study, whose reviewer saw only the requirements, the plan
and the change as described, and simulated schematics in its own decks, which
are not kept in the project. Rows F1 to F8 come from the fresh review of
cohard_fa_1 and of the generator changes it needed (Metal2 along the contact
rows and over the bands, island growth). Its reviewer saw only the issue text,
the plan and the change as described, rebuilt the project in copies of its
own, simulated the schematic and the extracted netlist in decks of its own,
routed trial blocks in OpenROAD and read the LEF, none of which is kept in the
project. Rows L1 to L7 come from building the Liberty and Verilog views, the
carry-lead bench and the power check: from the characteriser's tests, from
the arcs check of ``signoff run``, from fine-step decks run against the
characteriser and from the power check's own deck. Rows V1 to V6 come from the
fresh review of that step, whose reviewer saw only the issue text, the plan and
the change as described, and simulated the extracted netlists in decks of its
own with steps down to 0.05 ps, which are not kept in the project. Rows B1 to B9
come from building the routed ``adder4`` block and its report: from the flow's
logs, from OpenSTA runs of ``block/report.tcl`` and from the second simulation
of ``block/spice.tcl`` in ngspice. Rows B10 to B17 come from the fresh review
of the block, whose reviewer saw only the issue text, the plan and the change
as described, and ran the flow at other core shapes, OpenSTA with a VCD of the
routed netlists and a grid without its Metal1 to Metal2 vias, in copies of its
own that are not kept in the project. Rows M1 to M5 are the findings of a
measurement of the landed ``cohard_fa_1`` made apart from the project's
benches, with two decks of its own, and rows M6 and M7 the part of the plan's
review of the consensus carry that concerns held outputs, whose reviewer
simulated the schematics in decks of its own. None of those decks is kept in
the project. Rows N1 to N10 come from the fresh review of the 52-site
consensus carry of ``cohard_fa_1``, whose reviewer saw only the issue text,
the plan and the change as described, and rebuilt and simulated the project
in a copy of its own, with decks that are not kept in the project. Row D1
comes from a review of the user documents of 59a01bf. Where a part is not
built yet, the row names the row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 25 28 8

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Layout faults planted in the description cannot be caught.
     - If ``drop_tap`` removed a B from the description, the build would
       either stop on the broken string and leave no layout to check, or draw
       the layout from the edited string, which the read-back string then
       matches. A description also holds no source position that
       ``source_past_bs`` could shift.
     - high
     - Both layout faults are patches to the generator. The declared string
       stays as it was, so the checker fails invariants 1 and 4.
     - The ``[[fault]]`` entries ``drop_tap`` and ``source_past_bs`` in
       ``signoff run``: the floorplan checker fails invariants 1 and 4 on the
       patched ``cohard_xor2_1`` and invariant 1 on the patched
       ``cohard_inv_1``. ``make test`` runs ``source_past_bs`` through
       ``signoff run --only drc,lvs``, which ends PARTIAL with drc and lvs
       passing, while the checker fails. LVS misses ``drop_tap``
       (``drop_tap_lvs``), which stays on the pending list as the ``tool:``
       row ``cohard:faults:drop_tap_lvs``.
     - built, LVS half open
   * - 2
     - Swapping P and CI is not reliably caught by simulation.
     - P and CI play the same part in the function, so the logic check cannot
       tell them apart. In the kit's ``sg13g2_a21o_1`` the two stacked inputs
       differ by 4.4 % at the table centre and by less than 5 % from 108 fF
       up, which the arcs tolerance of 5 % or 2 ps at one point accepts. A
       swap in the layout alone also fails LVS, and then arcs has no extracted
       netlist to use.
     - high
     - Two faults. ``swap_p_ci_lvs`` swaps the layout only and must fail LVS.
       ``swap_p_ci_sim`` swaps schematic and layout and must fail the
       ``carry_lead`` row, which requires CI to reach CO at least 5 % sooner
       than P at 18.6 ps and 1 fF on the CO rising edge.
     - ``swap_p_ci_lvs`` fails LVS in the ``faults`` check of ``signoff
       run``. The ``carry_lead`` bench (``char/carry_lead.tcl``) gives a lead
       of 8.58 % at tt and 8.37 % at the slow corner in ``signoff sim``, and
       ``swap_p_ci_sim`` turns it to -9.38 % and -9.13 %, which the
       ``faults`` check of ``signoff run`` reports as caught by
       ``spec:carry_lead``. ``make test`` builds the patched copy and runs
       ``signoff run --only drc,lvs`` on it, which passes LVS.
       ``make carry-check`` compares both delays with the Liberty tables at
       18.6 ps and 1 fF, within 5 %. In the CI run of cc9c405 they agreed
       within 0.25 % (tt, 73.54 ps and 67.24 ps) and 0.17 % (slow, 117.96 ps
       and 108.09 ps).
     - built
   * - 3
     - The AO21 pull-up cannot be drawn as legal strips.
     - A strip walks its band's transistor graph and may not end on D, so
       every D net needs an even number of transistors. With G in series and
       P parallel to CI, the middle pull-up node has three. Splitting G into
       two fingers mends the count, but with a minimum middle drain the two y
       drains end up 0.64 um apart, short of ``drain_space_min``.
     - high
     - The even-degree rule is part of the description grammar. The strings
       of ``cohard_xor2_1``, ``cohard_ao21_1`` and ``cohard_fa_1`` are worked
       out on paper against every limit in ``doc/floorplans.md`` before their
       descriptions are written, and the middle drain is drawn long enough.
     - The strings of ``cohard_xor2_1`` and ``cohard_ao21_1`` and their
       paper checks in ``doc/floorplans.md``. The floorplan checker measures
       the x drains of both cells at 720 nm (``reports/floorplan.md``), and
       its tests pass drains at exactly 720 nm and fail them at 715 nm. The
       description tests reject a D net with an odd number of transistors
       and a strip that starts or ends on D. ``cohard_fa_1`` comes with its
       own step, kept open by ``library:cell:cohard_fa_1``.
     - partly built
   * - 4
     - CI does not fit 60 minutes on 2 cores, and the studies ran twice.
     - The plan needed about 22,000 ngspice runs. These were 3,920 Liberty
       points, 8,064 critical-charge steps that ran once in ``make`` and
       again as signoff benches, and 600 energy windows, about 110
       CPU-minutes at 0.3 s each. Budgets written for 8 cores added up to 54
       minutes and grow to about 111 minutes on 2 cores.
     - high
     - The studies run only as ``[[bench]]`` commands in ``signoff run``.
       Liberty uses one ngspice process per cell and corner, and critical
       charge one per node and corner with 8 bisection steps. Budgets are set
       for 2 cores and measured with ``taskset -c 0,1`` on a clean clone.
     - ``reports/ci_time.md`` holds the 2-core stage times of a clean clone
       of the commit it names, with the critical-charge benches inside the
       signoff stage. The characterisation, block and energy budgets can be
       measured only when their steps bring those stages. Kept open by
       ``cohard:liberty:*``, ``library:block:adder4`` and
       ``library:study:energy``.
     - partly built
   * - 5
     - The unringed variant loses every tap.
     - If the strip-end B were drawn as part of the side ring band, leaving
       out the rings would leave ``cohard_inv_1_nr`` with no ptap1 or ntap1.
       Its NWell floats, LVS fails and ``signoff extract`` gives no netlist
       for the energy comparison.
     - medium
     - The generator draws every B as the strip's own tap in both variants.
       In the ringed cell a strip-end tap overlaps the ring's side band.
     - drc and lvs of ``signoff run signoff/cohard_nr.toml`` in CI on the
       unringed variants of all five cells drawn so far.
     - built
   * - 6
     - ``ring_width_min`` fails at its own limit.
     - In floating point ``Cnt_a + 2 Cnt_c`` comes to 0.30000000000000004,
       so a ring of exactly 0.300 um reads as too narrow. Measured on pSD
       instead of diffusion, a 0.31 um ptap ring holds only 0.25 um of
       diffusion, which cannot take a contact, yet it passes.
     - medium
     - Limits and measured distances are integers in nanometres on the 5 nm
       grid, and ring width is measured on diffusion. The resolver of
       ``rules/cohard.rules`` reads the kit's JSON values this way.
     - The resolver tests in ``make test`` at each limit's exact value, and
       the floorplan checker's tests, which pass a ring of exactly 300 nm of
       diffusion and fail one of 295 nm.
     - built
   * - 7
     - ``source_past_bs`` cannot keep DRC clean by moving the source.
     - ``bs_max_n`` equals Act.b, so a separate tap already sits exactly
       210 nm from its source. A minimum source is 0.34 um long, and moving
       its edge or its contact by 5 nm breaks Cnt.c or Cnt.f, so the fault
       would fail DRC as well as the checker.
     - medium
     - The patch moves the tap 5 nm away from its source instead.
       ``doc/rules.md`` states that a separate tap has no BS margin.
     - The ``source_past_bs`` fault in ``signoff run``, and its test in
       ``make test``, which runs the patched copy through ``signoff run
       --only drc,lvs`` and expects both to pass while the checker fails
       invariant 1 at 215 nm.
     - built
   * - 8
     - The template stack needs 12.6 tracks, not 13.6.
     - With the kit's spacings, Magic's pSD growth, the boundary-centred bands
       on half tracks and the inner edges on track lines, the stack is
       5.28 um. A 14-track template would waste 0.60 um, about 8 % of every
       cell's area.
     - medium
     - The template is 13 tracks (5.46 um). ``layout/template.tcl``
       recomputes the stack from the kit values at every build, writes every
       edge to ``doc/template.md`` and stops if 13 tracks no longer fit.
       With the inner band edges and the NWell edge snapped up to track
       lines and the pSD enclosure of PMOS gates (pSD.j), the script's stack
       needs exactly 5.46 um, so 13 tracks hold it with no spare room.
     - The template test in ``make test``, and drc and abutment of
       ``signoff run signoff/cohard.toml`` on ``cohard_inv_1``,
       ``cohard_tap_1`` and ``cohard_fill_1``.
     - built
   * - 9
     - The 20 fC target is out of reach for kit-sized cells.
     - A kit-sized inverter with a 4 fF load reaches about 17 fC at tt and
       15 fC at the slow corner, and stacks reach less. Every ``_1`` cell
       drawn at kit size would land on the pending list, and the energy ratio
       against the kit would mostly measure the widening.
     - medium
     - The target stands. The bench sizes every cell, and energy is also
       compared with the kit cell of matching drive.
     - The critical-charge rows of ``signoff run`` and ``reports/qcrit.md``.
       The energy comparison comes with the energy study
       (``library:study:energy``).
     - partly built
   * - 10
     - A Metal1-only power grid leaves VDD in pieces in the block.
     - Neighbouring rows are flipped and share only every second rail. With
       Metal1 follow-pins alone, a five-row core has three VDD rails that
       nothing joins and that carry no pin.
     - medium
     - Vertical straps join the Metal1 follow-pins and carry the VDD and VSS
       pins. Only the TopMetal ring is left out.
     - DRC and LVS of the routed ``adder4`` block in ``signoff run``, whose
       routed check passed on the block of ``make block`` (row B1).
     - built
   * - 11
     - Energy at the slow corner would be judged at 1.08 V.
     - The slow corner's own supply is 1.08 V. A plain energy row would be
       judged there at 0.81 times the 1.2 V figure that the energy report
       gives.
     - medium
     - Energy rows use ``at = {vdd = 1.2}``.
     - The locked energy rows carry ``at = {vdd = 1.2}``. The energy bench
       that feeds them comes with the energy study (step 5). Kept open by
       ``library:study:energy``.
     - partly built
   * - 12
     - The sizing widened the wrong device.
     - An NMOS-drain strike hits a high node, which the PMOS restores, and a
       PMOS-drain strike a low node, which the NMOS restores. Scaling both
       widths by one factor can't tell the two slopes apart (about 8 fC per
       um of PMOS and 13 fC per um of NMOS at the slow corner).
     - high
     - Name the devices that restore each state, confirm each width by
       varying it alone, and take the widths from the bench.
     - The sizing round in ``doc/floorplans.md``: every restoring device of
       the three cells widened alone in ``char/sizing.tcl`` runs of the
       bench at schematic level, then the chosen set in one run. The
       inverter's slopes came out at 6.7 fC per um of PMOS and 15 fC per um
       of NMOS. The critical-charge rows of ``signoff run`` at both corners
       hold the drawn cells.
     - built
   * - 13
     - Stacks blow up area and stall the work.
     - A two-device stack needs about twice the width per device, and a
       three-device stack six NMOS fingers, so a sizing loop until every node
       passes would hold up the full adder, Liberty and the block.
     - high
     - At most two devices in series in a restoring path, one sizing round
       per cell, widths and area written down before drawing, and misses
       listed with the cost of a further round.
     - ``doc/floorplans.md`` holds the round, the widths and the areas. Every
       restoring path keeps at most two devices in series. The cost showed
       up as the review foresaw: cohard_ao21_1 grew from 12 to 16 sites
       (41.93 um2) and cohard_xor2_1 from 14 to 21 sites (55.04 um2).
       Nodes under the target would be printed by CI and kept in
       ``signoff/pending``, and none is left.
     - built
   * - 14
     - A node that can't be upset passes as 128 fC.
     - A tie-high output has only a PMOS drain and stays high, so a bisection
       never flips it and settles at 128 fC.
     - medium
     - Strike a node only through the drains it has in each state, report
       'no upset' for a state with no such drain, and pass 128 fC only where
       the node moved towards the opposite rail.
     - ``char/qcrit.tcl`` strikes a node above 10 % of VDD through its NMOS
       drains and a node below 90 % through its PMOS drains, writes
       ``no_upset`` where the node has no such drain, and reports above
       128 fC only when the node moved half way to the opposite rail. Its
       tests in ``make test`` run stand-in nodes that are no upset, above
       128 fC, and unmoved (which must fail).
     - built
   * - 15
     - The hardening study has no budget of its own.
     - About 230 node and vector pairs at 10 steps and two corners are 4,600
       transients, about 16 minutes on 2 cores at schematic level.
     - medium
     - A 12-minute budget, strikes only in the states that a node's drains
       can upset, and 8 steps (0.5 fC).
     - ``reports/ci_time.md`` gives the stage times of the run that holds
       the study and the projection to the first release from the bench's
       own time per struck state.
     - built
   * - 16
     - The arcs check does not separate edges or all leakage states.
     - ``signoff`` compares energy only as rise plus fall and only three
       leakage states, so swapped rise and fall power tables or swapped
       leakage states pass.
     - medium
     - The characteriser checks each edge's energy and every leakage state
       once against a separately written simulation.
     - ``make power-check`` (``char/power_check.tcl`` and the separately
       written deck ``char/power_check_ao21_1.sp``, run in CI) compares all
       eight leakage states of ``cohard_ao21_1`` within 0.5 % and the rise
       and fall internal energy of each of its five arcs and side states at
       96.6 ps and 23.4 fF within 5 %, at both corners. The deck agreed
       within 1.3 %, while the rise to fall ratio is about 0.35, so swapped
       tables fail by a factor of about 3, as the case ``swapped_power.lib``
       in ``make test`` shows. The states ``G&!P&CI`` and ``G&P&!CI`` leak
       exactly the same, because with G high both ends of the NMOS stack sit
       at VSS, so a swap of those two cannot be seen. The check prints that
       pair in every run.
     - built, one pair of states cannot be told apart
   * - 17
     - A compared block report fails on every landing.
     - ``reports/block.md`` and ``reports/block_spice.txt`` print the commit
       of their run (``git rev-parse --short HEAD``). Committing them makes a
       new commit, so a rebuilt report in CI would name another commit and a
       ``[[rebuilt]]`` comparison would fail. ``make block`` also takes its
       thread count from ``nproc``, 2 in CI and 8 on a workstation.
     - high
     - The reports name their run by the commit that last touched the
       sources they read, and the compared run uses a fixed thread count.
     - Not built. The block reports are not compared yet, which the pending
       row ``library:block:adder4`` keeps open.
     - open
   * - 18
     - The flow deletes the structural buffers.
     - The platform sets ``REMOVE_ABC_BUFFERS = 1``, so the floorplan step
       runs ``remove_buffers``. On a copy with kit cells two
       ``sg13g2_buf_2`` on output ports were removed, and none once they were
       ``dont_touch``. The unbuffer move of ``repair_timing`` does the same
       on negative slack, and the platform names no tie cells.
     - high
     - Structural instances are ``dont_touch`` before the flow's removal and
       repair, the platform names ``cohard_tiehi`` and ``cohard_tielo`` as
       its tie cells, and the block check compares the routed cells with the
       structural netlist.
     - Not built. The library has no buffer or tie cell yet, which the
       pending rows ``library:cell:cohard_buf_2``, ``library:cell:cohard_tiehi``,
       ``library:cell:cohard_tielo`` and ``library:block:adder4`` keep open.
     - open
   * - 19
     - An equal split of the internal power would hide swapped tables.
     - With rise and fall set equal, the G arc of ``cohard_ao21_1`` at the
       power check's point (7.56 fJ rise, 22.50 fJ fall) becomes 15.03 fJ
       each, and every line of the per-edge power check fails against its
       deck. Once both edges are near equal, a swapped table also passes. The
       kit's rise to fall ratio ranges from 0.48 to 1.16 between cells.
     - medium
     - Each edge is the mean of the VDD and VSS energies over its window
       less half of C VDD^2, computed again in the power check's own deck.
       The swap test applies where the two edges differ by more than twice
       the tolerance, and the check says so.
     - Not built. The Liberty still books the whole cycle on the rising
       output, which the pending row ``library:study:energy`` keeps open.
     - open
   * - S1
     - A strike of the wrong polarity passes the critical-charge row and both
       of its cross-checks.
     - Suppose the bench reverses the current source for PMOS strikes only.
       On ``cohard_inv_1`` with its output low, the strike pushes the node
       below VSS instead of up, the output never crosses VDD/2 and the
       bisection ends at 128 fC. The row then reports the NMOS minimum (for
       example 21 fC) and passes, though the true PMOS value may be near
       16 fC. The integrated-charge check and the linear sweep use the same
       source, so both still agree.
     - high
     - The critical-charge bench must keep this rule. A separately written
       deck simulates one NMOS strike and one PMOS strike, the struck node
       must move toward the opposite rail, and both decks must find the same
       finite critical charge.
     - ``make second-opinion`` in CI runs ``char/strike_inv_1.sp``, written
       apart from the bench with plain current sources, on the netlist and
       header of the bench's tt run of cohard_inv_1. Each strike must move Y
       towards the opposite rail, its linear sweep must find the bench's
       charge within 0.5 fC, and the integrated charge must equal the set
       charge within 1 %. The bench's stand-in tests check both strike
       directions against charges known from C x VDD/2.
     - built
   * - S2
     - Liberty pin capacitance, internal power and leakage have no
       independent check.
     - The second-opinion table of the plan names no comparison for these
       figures, and the rebuilt check only compares the characteriser with
       another run of itself. If the characteriser
       wrote the whole VDD integral of ``cohard_inv_1`` driving 100 fF (about
       144 fJ of load energy and a few fJ inside the cell) as internal power,
       a power tool would count the load twice, while the energy bench's
       144 fJ test still passes. A pin capacitance off by a factor of 2 would
       skew loads and timing in every block that uses the cell.
     - medium
     - The characteriser must keep this rule. Pin capacitance, leakage and
       internal power each get one comparison with a hand calculation or a
       separate simulation that catches a factor of 2. Internal power
       excludes the energy delivered to the external load.
     - The arcs check of ``signoff run`` simulates pin capacitance, three
       leakage states and each pin's rise plus fall energy again and allows
       a factor of 1.35, which a factor of 2 exceeds. ``make power-check``
       compares every leakage state and each edge's energy of
       ``cohard_ao21_1`` with a separate deck. A test in ``make test`` runs
       the characteriser on ``cohard_inv_1`` and requires the rise energy at
       300 fF to stay under a tenth of C VDD\ :sup:`2`, so the load energy
       cannot sit in the internal power.
     - built
   * - R1
     - Putting G inside P and CI in the AO21 pull-up puts the carry lead at
       the 5 % bar.
     - The first drawing of ``cohard_ao21_1`` used VDD, P parallel to CI, x,
       then G split around n. With G on, as on every carry edge, x hangs on
       n and must be discharged with it. The reviewer's schematic decks gave
       a lead of 5.3 % at tt and 4.96 % at the slow corner, against 6.9 % and
       6.5 % for the architecture's order, VDD, G, x, then P parallel to CI.
     - high
     - The pull-up is back in the architecture's order, with the outer G
       finger joined to the inner one on a Metal2 jumper. Because the
       extracted lead also depends on how much CI couples onto n, the CI
       wire runs 320 nm from the n wire. A scratch ngspice deck on the
       extracted cell, written while drawing and not kept, gave 6.1 % at tt
       and 5.8 % at the slow corner after this change.
     - The ``carry_lead`` bench and row of the characterisation step. Kept
       open by ``cohard:spec:carry_lead``.
     - fixed, not yet measured by the project
   * - R2
     - A checker that reads nets from Metal1 alone fails the clean cells.
     - The n drains and the inverter input of ``cohard_ao21_1``, and A, B
       and t of ``cohard_xor2_1``, are joined only through Metal2 jumpers.
     - medium
     - The checker builds nets from contacts, Metal1, Via1 and Metal2.
     - ``reports/floorplan.md`` passes both cells, and a checker test removes
       the Via1 boxes of the n jumper of ``cohard_ao21_1`` and expects
       invariant 4 to fail.
     - built
   * - R3
     - A jumper that ends flush with its via box has three short Metal2
       sides.
     - A 200 nm Metal2 wire ending at a 200 nm Via1 box leaves 5 nm of Metal2
       on three sides of the cut, which M2.c1 does not allow.
     - medium
     - No change: the generator already runs the Metal2 45 nm past each via
       box, 50 nm past the cut, and puts the whole wire in the LEF
       obstruction.
     - drc and lef of ``signoff run`` on both cells.
     - no fault in the cells
   * - R4
     - Metal2 inside a cell meets the block's straps and pin access.
     - A Metal2 supply strap over ``cohard_ao21_1`` would short VDD to CI at
       the jumper, because the grid generator does not cut stripes around
       cell obstructions. The platform's Metal2 tracks run at a 0.42 um
       pitch from x = 0, not on site centres, and a pin crossed by jumpers
       has fewer access points.
     - medium
     - The block's straps go on a layer above Metal2 or over
       ``cohard_tap_1`` columns only, the generated platform sets the Metal2
       tracks to a 0.48 um pitch at a 0.24 um offset, and the block step
       checks that every pin has an access point.
     - The block's Metal2 straps run over the end cells only, the platform's
       ``make_tracks.tcl`` puts the vertical tracks on site centres, and
       ``block/check.tcl`` fails ``make block`` unless the router's
       pin-access step finds an access point for every cell pin of the
       block (35 of 35). Its tests hold a log with one pin short.
     - built
   * - R5
     - The sizing estimates are off, and the XOR output is the worst node.
     - The series-width model ignores the inverter gate on n and the
       filtering by the inverter, so the reviewer's decks gave 15 fC to
       22 fC on n where the slopes give 10 fC to 15 fC. Y of
       ``cohard_xor2_1`` drives the load directly and gave 11.9 fC to
       16.8 fC.
     - medium
     - The hardening study sized both cells from the bench, not from the
       slopes (``doc/floorplans.md``).
     - The critical-charge rows of both cells in ``signoff run``.
     - built
   * - R6
     - A via landing can come within M1.b of a wire on the next channel
       track.
     - A 290 nm landing box centred on a track reaches 155 nm from a 240 nm
       wire on the neighbouring track. The first ``cohard_ao21_1`` rework
       had exactly this case where the outer G finger lands next to the P
       jog.
     - medium
     - The generator lands each via with no box where the wire runs through
       it, else with a box along the wire, else with one across it,
       whichever keeps M1.b from other nets, and stops when none does.
     - The landing tests in ``make test``, and drc of ``signoff run`` on
       both cells.
     - built
   * - R7
     - Magic's LEF writer puts a port's jumper into its PIN.
     - ``lef write`` takes a port's whole connected geometry into the PIN.
     - low
     - No change: the project writes its own LEF, which puts every Metal2
       shape in the obstruction and pins only on Metal1.
     - lef of ``signoff run``.
     - no fault in the cells
   * - R8
     - The 315 nm rule for a middle ntap only holds for separate taps.
     - For a butted S B S the pSD gap is the island's length itself, so
       315 nm would leave pSD slivers.
     - low
     - No change: cohard draws only separate taps, and
       ``doc/floorplans.md`` states the rule for an island that stands Act.b
       from each source.
     - drc of ``signoff run`` on ``cohard_xor2_1`` and ``cohard_ao21_1``.
     - no fault in the cells
   * - R9
     - A P and CI swap in the PMOS strip alone passes LVS.
     - P and CI are in parallel in the PMOS network.
     - low
     - ``swap_p_ci_lvs`` renames P and CI in the whole layout, so the pin P
       drives the NMOS device next to n. The hand-written CDL follows the
       layout's series order.
     - The ``swap_p_ci_lvs`` fault, caught by lvs in ``signoff run``.
     - built
   * - R10
     - Strings written without their end taps break invariant 1 when read
       literally.
     - A string that starts on S has no tap for its first source.
     - low
     - The strings in ``doc/floorplans.md`` and the descriptions start and
       end on B, and ``drop_tap`` removes the middle NMOS tap of
       ``cohard_xor2_1``, whose two sources then have no tap.
     - The floorplan checker on every cell and the ``drop_tap`` fault.
     - built
   * - R11
     - The unringed channel must count the highest track a cell names.
     - A cell that uses only tracks 1 and 3 still needs three tracks.
     - low
     - The generator gives an unringed variant as many tracks as the highest
       one its description names, and places landings relative to the
       tracks.
     - The routing tests of the unringed variant in ``make test``, and drc of
       ``signoff run signoff/cohard_nr.toml``.
     - built
   * - R12
     - Channel wires over the inner ring bands leave no room for inner-band
       contacts in a wide cell.
     - Track lines 5 and 7 lie over the inner ptap and ntap bands, so no
       contact fits there where those tracks are used, and a wide
       ``cohard_fa_1`` could break LU.d.
     - low
     - No change for the cells drawn so far, which are at most 6.72 um wide
       and tie every ring point through the rail contacts. Check it on
       ``cohard_fa_1``.
     - drc of ``signoff run`` on each cell. ``cohard_fa_1`` comes with its
       own step (``library:cell:cohard_fa_1``).
     - open for cohard_fa_1
   * - Q1
     - The critical charge of the drawn cells, measured.
     - The bench's first runs on the extracted cells as first drawn gave, at
       the slow corner, 17.5 fC for cohard_inv_1, 16 fC for cohard_ao21_1
       (each the least charge that flipped, as the bench then reported) and
       no value for cohard_xor2_1, whose two NOR stack nodes j1 and j2 came
       out of the extraction without names.
     - high
     - One sizing round per cell (``doc/floorplans.md``). The NOR stacks of
       cohard_xor2_1 share one middle net j, so every drain net has a name.
     - The qcrit rows of ``signoff run`` at both corners, and
       ``reports/qcrit.md``, which gives every node at both corners and
       names the commit of its run. In the run of this change cohard_inv_1
       holds 20.5 fC, cohard_ao21_1 21 fC and cohard_xor2_1 20 fC at the
       slow corner (31 fC, 28.5 fC and 28.5 fC at tt).
     - built
   * - H1
     - A drain net that the netlist lacks could pass unstruck.
     - The reviewer renamed the stack node k of a cohard_xor2_1 schematic in
       its netlist. ngspice made a floating node at 0 V, k has no PMOS drain,
       and every state read no upset (simulated in the reviewer's own
       bench).
     - high
     - The bench stops unless every drain net is a terminal of a transistor
       in the netlist, so a net that is missing or held only by wiring
       capacitors fails.
     - The bench tests ``a drain net that the netlist lacks`` and ``a drain
       net that only a wiring capacitor touches`` in ``make test``.
     - built
   * - H2
     - A misnamed output could make every state pass as above 128 fC.
     - With the flip test pointed at a missing vector, ngspice warned and
       exited 0, no flip was seen and the moved node passed (simulated).
     - medium
     - The bench names the output nets itself, stops on any ngspice line
       that says a vector is not available or a measure failed, and stops
       when an output sits between 10 % and 90 % of VDD in any vector.
     - The bench tests of an output between the rails, of the output levels
       just inside and past 10 %, and of the log lines that ngspice prints
       for a missing vector.
     - built
   * - H3
     - The bench reported a charge that had flipped the cell.
     - The upper end of the last interval flips the output, so a node that
       upsets at exactly 20 fC passed the row.
     - medium
     - The bench reports the lower end, the largest charge that held. The
       critical charge lies within 0.5 fC above it, so a value of 20 fC
       means that 20 fC flipped nothing.
     - The stand-in tests: a threshold of 0.3 fC reports 0 fC and one of
       127.8 fC reports 127.5 fC. The second opinion compares the largest
       charge that held in its sweep.
     - built
   * - H4
     - cohard_xor2_1 might miss after extraction with the widths of run c4.
     - The reviewer's schematic with shared drains gave 19 fC to 20 fC for Y
       and t at the slow corner, against 21.5 fC without them.
     - medium
     - Measure the drawn cell with the bench on its extracted netlist.
     - The qcrit_xor2_1 row of ``signoff run``. The drawn cell holds
       exactly 20 fC on Y at the slow corner, high and low, so it meets the
       row with nothing to spare. A third finger for each input of the
       stack would add margin to Y low, at more area and input capacitance,
       and was not drawn.
     - built, no margin
   * - H5
     - CO high of cohard_ao21_1 had 0.5 fC of margin.
     - The first extracted cell gave 20.5 fC at the slow corner with the
       inverter PMOS at 2 x 1.04 um.
     - medium
     - The inverter PMOS is 2 x 1.08 um, as in cohard_inv_1, within the same
       16 sites.
     - The qcrit_ao21_1 row of ``signoff run`` and ``reports/qcrit.md``.
     - built
   * - H6
     - The extracted values had no named run.
     - Only schematic values were given for the redrawn cohard_inv_1, and
       the extracted table of cohard_ao21_1 named no run.
     - medium
     - ``reports/qcrit.md`` is written by ``make reports`` from a whole
       ``signoff run`` and names its commit.
     - ``reports/qcrit.md``.
     - built
   * - H7
     - The bench's time step was not stated.
     - A 10 ps largest step moved results up by one 0.5 fC step, and the
       injected charge integrated 2.7 % high (simulated).
     - low
     - Every transient runs with a largest step of 1 ps, and the 128 fC
       strike of every state is integrated in the same run, which stops the
       bench when it is more than 1 % off.
     - The bench tests of a strike integrating just past 1 % off, in both
       directions.
     - built
   * - H8
     - The energy cost of the sizing round was not stated.
     - The reviewer's schematic decks gave 12 %, 24 % and 37 % more energy
       per output edge for cohard_inv_1, cohard_ao21_1 and cohard_xor2_1.
     - medium
     - ``doc/floorplans.md`` states the cost next to the widths. The energy
       study measures it on the extracted cells.
     - The energy rows, with the energy study (``library:study:energy``).
     - open
   * - H9
     - The sizing record left out combined runs.
     - Runs c1 and c2 of cohard_ao21_1 and c1 to c3 of cohard_xor2_1 were not
       listed, and a series path gains more from both devices than the sum
       of each alone.
     - low
     - ``doc/floorplans.md`` lists every combined run and the series-path
       gain.
     - ``doc/floorplans.md``.
     - built
   * - H10
     - The second opinion covers only the inverter at tt.
     - Stack nodes, the 10 % and 90 % classification and the slow corner
       have no separately written check.
     - low
     - None in this change. The reviewer's own bench agreed within one step
       on the stack node m of cohard_ao21_1 at the slow corner, and on every
       state that it reproduced.
     - Not covered by a project test.
     - open
   * - C1
     - Nothing checked that a tap ties its well.
     - A generator that draws no ntap cut leaves the NWell of
       ``cohard_tap_1`` floating. Its extracted netlist is one wiring
       capacitor, so lvs and the supply rows still pass.
     - high
     - The floorplan checker reads a B only through a contact, so a tap
       without cuts cannot read back as B:VDD. The comment on the supply rows
       now says what the extracted netlist holds.
     - The ``[[fault]]`` ``untied_tap`` in ``signoff run``, which must make
       ``make floorplan`` say ``cohard_tap_1 FAIL (invariant 4)``.
     - built
   * - C2
     - No build step read the rules file.
     - With ``rules/cohard.rules`` replaced by junk, ``make views`` wrote
       every layout.
     - medium
     - Every ``make`` resolves the limits into ``build/limits.txt``, which
       every layout depends on, so a bad rules file stops the build first.
     - The build test of a garbled rules file in ``make test``.
     - built
   * - C3
     - Tests of the LEF's content judged what ``signoff`` already checks.
     - The size test compared a width computed from 480 nm with 480, so it
       could not fail.
     - low
     - The LEF parser and its tests were removed while drawing
       ``cohard_xor2_1``. The reader already refuses a port without a
       direction, and the writer now refuses a pin without Metal1. Both
       refusals are tested.
     - The LEF writer tests and the reader case ``bad_no_direction`` in
       ``make test``, and the lef and rebuilt checks
       of ``signoff run``.
     - built
   * - C4
     - The reader and generator accepted garbled input.
     - ``wire A {n 3} {p 3}`` and ``pin A {n 3}`` in an inverter put the Y
       drain under PIN A. A misspelt variant built the unringed view, and a
       missing variable ended Magic with status 0, which the Makefile's
       ``grep "^generate:"`` took as success.
     - high
     - The reader stops on a point of another net. The generator runs every
       step under one catch and exits with 1 on any error, Magic reads its
       input from ``/dev/null``, and the Makefile takes success from the
       generator's exit status alone.
     - The routing cases ``bad_wire_on_drain`` and ``bad_pin_on_drain`` and
       the build tests of the generator's exit status and of a failing
       generator in ``make test``.
     - built
   * - C5
     - Two supply-bench tests passed without ngspice.
     - The tests that expect a failure without the cell only looked for the
       word ngspice in the error.
     - medium
     - A test that needs a tool fails when it is missing, and those two tests
       require ngspice's own ``unknown subckt`` error.
     - The supply test with ngspice taken off the PATH in ``make test``.
     - built
   * - C6
     - The CI times named a commit five commits before the landing.
     - ``reports/ci_time.md`` timed an earlier commit than the one
       submitted.
     - low
     - Every submission times ``.ci/run`` on a clean clone of the commit it
       submits and names that commit.
     - ``reports/ci_time.md``.
     - built
   * - F1
     - The 20 fC target holds only at the 4 fF load of the specification.
     - With 1 fF on the outputs, the reviewer's bench gave S 19.5 fC, CO
       19 fC and sn 20 fC for the extracted cohard_fa_1 at the slow corner.
       A copy of the project's bench with a 1 fF load, run once with
       ``signoff sim`` on the extracted cells and not kept, gave 17.5 fC for
       cohard_inv_1, 18 fC for cohard_ao21_1 and 17.5 fC for cohard_xor2_1,
       so every cell shares it. 1 fF is the smallest load of the Liberty
       tables.
     - medium
     - None in this change. The locked rows define the target at 4 fF, and
       the datasheets must state that load.
     - Not covered by a test. The datasheets (``library:view:datasheets``)
       carry the note.
     - open
   * - F2
     - The topology was chosen on the schematic, where the wiring is missing.
     - The AOI22 carry beat the mirror carry by 2.5 fJ on the schematic, but
       the extracted cell has 34.9 fF of wiring, 10.2 fF of it on p, and its
       largest transition rises from 79.6 fJ to 90.9 fJ (the reviewer's deck:
       80.0 fJ and 91.3 fJ). With p's wiring cut to a third in an edited
       netlist, the reviewer found 76.9 fJ. The first extracted figure in
       ``doc/floorplans.md`` was 107.6 fJ, because that deck had dropped the
       extracted devices' ``pre_layout=0``, so the models added their own
       parasitics again.
     - medium
     - The carry was later replaced by the mirror form for its held output
       (row M1), which leaves p to the sum and cuts its wiring to 8.9 fF. A
       deck run on both extracted netlists for that change, not kept in the
       project, gave 87.4 fJ for the mirror carry's largest transition
       against 91.7 fJ for the AOI22 carry. ``doc/floorplans.md`` gives these
       figures.
     - The energy study (``library:study:energy``) on the extracted cells.
     - open
   * - F3
     - The hardening study may outgrow its budget.
     - The full adder costs about 4.8 s for each of its 72 struck states at
       each corner, against the 2 times the AO21's cost that
       ``reports/ci_time.md`` had assumed. On the extracted sn and S, a
       largest step of 5 ps gave the same results as 1 ps in a quarter of
       the time, and 10 ps moved them by 0.5 fC (the reviewer's bench).
     - medium
     - The CI run that ``reports/ci_time.md`` records measured the spec check
       at 628 s on 2 cores, under the 12 minutes. The bench's step is
       unchanged, because 5 ps was tried on two nodes only.
     - ``reports/ci_time.md``, measured at each landing.
     - built, budget tight
   * - F4
     - Pins lie off the site-centre pin tracks, and Metal2 covers most of the
       cell.
     - Of the 52 site-centre Metal2 tracks, only 3 cross cohard_fa_1 clear of
       obstructions. A, B, CI and CO are not centred on site centres, as
       ``doc/template.md`` asks, and a pin's own Metal2 is written as an
       obstruction. In OpenROAD trials, 4 and 16 cells still routed with no
       violation.
     - low
     - None in the cells. The block's tracks lie on site centres (row R4).
     - ``make block``: the router found an access point for every one of the
       35 cell pins, over the 12 placed patterns of cell and orientation, and
       detailed routing ended with no violation. Pins of cells in patterns
       that the block does not place are not covered.
     - built for the block
   * - F5
     - sn high has 1 fC of margin.
     - sn holds 21 fC at the slow corner with p = CI = 0, restored by the
       PMOS stack alone. The reviewer found 22 fC at -40 C, 24 fC and
       22.5 fC at the sf and fs corners, and 21 fC to 21.5 fC over 20
       mismatch samples.
     - low
     - None. A third p and CI PMOS pair would give 23.5 fC for 2.8 fJ more
       and about two sites (the reviewer's schematic).
     - The qcrit_fa_1 row of ``signoff run``.
     - built, 1 fC margin
   * - F6
     - The inputs load their drivers about twice as much as the kit's
       mapping.
     - Extracted at tt: A 13.9 fF, B 15.2 fF, CI 17.9 fF, against 8.3 fF,
       8.5 fF and 7.7 fF for two sg13g2_xor2_1, an sg13g2_a21o_1 and an
       sg13g2_and2_1. A carry CO = NAND2(NAND2(A, B), u) with 30 devices
       gave 79.3 fJ against 80.0 fJ at 4 fF and CI 8.1 fF, but its output
       is a NAND2 rather than an inverter.
     - low
     - None in this change. The Liberty pin capacitances state it: at tt
       A 15.1 fF, B 17.3 fF and CI 18.3 fF.
     - The capacitance items of the arcs check in ``signoff run``.
     - open
   * - F7
     - The height of a band jumper was not checked.
     - ``jumper cn {n 19} {n 29} -y 1300`` built without an error and shorted
       cn to A on Metal2, which only the sign-off's LVS and M2.b caught.
     - low
     - The generator stops when the via at the given height misses the
       height that both drain columns share.
     - The case ``bad_band_height`` in ``make test``.
     - built
   * - F8
     - Committed views were stale at landing.
     - a617f76 committed the LEF and floorplan report of the abandoned
       layout with two middle nets in the AOI22 pull-up, which the rebuilt
       check of ``signoff run`` failed on a clean clone.
     - low
     - 6cdd6fa copied the rebuilt views. Every change is run whole through
       ``.ci/run`` on a clean clone before it lands.
     - The rebuilt check in ``signoff run``.
     - built
   * - L1
     - The characteriser's output reader took impossible lines.
     - A point with an index past the table (i = 7, j = 7 or i = -1) or a
       fractional index was stored or truncated, a leakage state given twice
       was overwritten, an unknown state entered the mean, a garbled function
       stopped with a raw Tcl error, and the Verilog writer checked the size
       of one table row only. Found by the characteriser's tests.
     - medium
     - Indices must be whole numbers within the table, every state must be
       one of the cell's and appear once, and every row must match the
       index.
     - ``tests/liberty.tcl`` in ``make test``, with a case just past each
       table edge.
     - built
   * - L2
     - The load of the output that a sweep does not toggle depended on the
       order of the sweeps.
     - In 10 of the 24 sweeps of ``cohard_fa_1`` CO kept the load of the
       previous sweep. S moved by 2 fs between 1 fF and 300 fF on CO.
     - low
     - Every output carries the table load at every point.
     - The rebuilt Liberty, and the arcs check of ``signoff run``.
     - built
   * - L3
     - Leakage counted VDD only, while the arcs check counts every source.
     - With an input held high its driver feeds gate leakage. At tt
       ``cohard_inv_1`` with A high leaked 105 pW from VDD but 144 pW from
       all sources, and ``cohard_ao21_1`` with every input high 95 pW against
       186 pW. The arcs check still passed those items.
     - medium
     - Leakage is the power from VDD and from every input driver held high.
     - The leakage items of the arcs check, and the eight states of
       ``make power-check``, whose deck counts the drivers on its own.
     - built
   * - L4
     - The time step leaves about 1 ps of slew error at the fastest points.
     - Fine-step decks (0.5 ps to 1 ps, written for this check and not
       kept) against the characteriser: the worst slew differs by 1.07 ps on
       16.7 ps (``cohard_ao21_1`` at tt, 96.6 ps and 1 fF) and 0.93 ps on
       8.8 ps (``cohard_inv_1`` at tt, 18.6 ps and 1 fF), and delays by at
       most 1.3 %. The arcs tolerance is 5 % or 2 ps.
     - low
     - None. A base step of 3 ps in place of 6 ps would cost about 30 % more
       time on ``cohard_fa_1``, whose two runs set the stage time.
     - The delay and slew items of the arcs check in ``signoff run``.
     - open, within tolerance
   * - L5
     - The power tables scatter along the load axis.
     - The power check's reviewer found slow P rise_power reading 0.00539,
       0.00539, 0.00523 and 0.00546 pJ from 64.8 fF to 300 fF at 174 ps, a
       dip of 3 % at 180 fF, where the step grows with the load.
     - low
     - None. It stays within the 5 % of the power check.
     - ``make power-check``.
     - open, within tolerance
   * - L6
     - An input edge of ``cohard_fa_1`` that toggles S and CO has one
       supply energy.
     - Booking it under both outputs would count it twice in a power tool,
       and splitting it has no measured basis.
     - low
     - The whole energy is booked under S, which every input edge toggles,
       and CO has no internal power group. The Liberty header and the
       README say so.
     - The energy items of the arcs check, which compare each input's rise
       plus fall energy.
     - built
   * - L7
     - A fault against a specification row needs the row's passing value.
     - With ``swap_p_ci_sim``, the first fault against a specification row,
       ``signoff run --only faults`` ran every bench once more in a clean copy,
       the critical-charge study included, and took 1031 s with two
       cores. In the whole run of CI the faults check took 29 s, because
       the spec check had just run.
     - low
     - None. CI runs ``signoff run`` whole. When you run the faults check
       alone, expect the study's time again.
     - ``reports/ci_time.md``.
     - built
   * - V1
     - A delay group that allows several side states took the slew of the
       slowest one, which the arcs check may rank otherwise.
     - ``cohard_ao21_1`` G to CO rising at 2.51 ns and 1 fF (tt): side state
       ``!P&!CI`` gives 544.8 ps and 63.7 ps slew, ``!P&CI`` 543.2 ps and
       78.1 ps. The delays lie 0.3 % apart and the slews 23 %. A check that
       ranks the two states the other way compares 78 ps with the table's
       63.8 ps. The choice was also optimistic for STA: ``cohard_fa_1`` A to
       CO falling held 20.7 ps where the state ``B&!CI`` gives 62.5 ps.
     - medium
     - One timing group and one internal power group for each side state,
       as the kit does for ``sg13g2_a21o_1``, so every table comes from one
       simulation and OpenSTA takes the worst over the groups. The Verilog
       has one path for each group.
     - The arcs check of ``signoff run`` (278 items), and the test in
       ``make test`` that every group of the four cells allows exactly one
       side state.
     - built
   * - V2
     - The window closed before inner node p of ``cohard_fa_1`` had charged.
     - At tt, 18.6 ps and 1 fF, A rising with B and CI low: the window ended
       at 0.493 ns with p at 1.096 V, and the VDD energy was 32.04 fJ against
       35.00 fJ by 4 ns, 8.5 % missed. Other sweeps missed 6 % to 15 % at that
       point, ``cohard_ao21_1`` G rising 3.7 %.
     - medium
     - The window after the ramp starts at 1 ns plus 12 kOhm times the load
       in place of 0.4 ns, and the leakage after the input's midpoint is the
       final state's. Against windows of 4 ns plus the load term (decks
       written for this check and not kept), the large events of
       ``cohard_fa_1`` now read within 2.1 % at both corners. Small events
       (CI rising with A and B low, 0.5 fJ to 2 fJ) still read up to 0.2 fJ
       low, because a node that creeps up through a device near threshold
       draws a current that falls as 1/t. A window that grew until the
       charge converged was tried and dropped: it doubled the run time and
       never converged on that sweep.
     - ``make power-check``, whose 2.5 ns windows agree within 1.3 %.
     - built, small events up to 0.2 fJ low
   * - V3
     - ABC cannot map logic onto this cell set.
     - ``yosys synth; abc -liberty lib/cohard_typ_1p20V_25C.lib`` on
       ``y = a ^ b; z = a | (b & c)`` ends with ``ABC failed``, and
       ``map`` asks for an AND2 or NAND2. The kit's subset of the same three
       cells fails the same way, so the cause is the cell set.
     - medium
     - None in this step. A block must be written as a structural netlist of
       the library's cells, which Yosys reads without calling ABC. The README
       says so. A NAND2 or NOR2 would give ABC a basis.
     - The routed block, with its structural adder4.
     - open, a limit of the first release
   * - V4
     - The Verilog conditional paths had no default path.
     - In Icarus with ``-gspecify``, ``cohard_ao21_1`` with G low: P and CI
       fall together, no condition holds after the change, and CO falls with
       zero delay.
     - low
     - Each conditional pair has an ``ifnone`` path with the slowest rise and
       fall of its side states, as the kit's models have.
     - The test of ``slower`` in both orders and of the ``ifnone`` lines of
       the Verilog case in ``make test``, and the liberty check of
       ``signoff run``.
     - built
   * - V5
     - Input edges that toggle no output carry no energy.
     - ``cohard_ao21_1`` at tt, 96.6 ps and 23.4 fF: P toggling with G and CI
       high costs 1.56 fJ a cycle, CI with G and P low 1.17 fJ, G with P and
       CI high 0.59 fJ, against about 30 fJ for an output cycle.
     - low
     - None. The Liberty header and the README say that such edges carry no
       internal power.
     - Not covered.
     - open
   * - V6
     - The per-edge power check was neither run in CI nor recorded.
     - ``make power-check`` stood outside ``all`` and ``.ci/run`` while the
       review ran.
     - low
     - It runs in ``make`` and as a stage of ``.ci/run``, and this table
       gives its figures.
     - The ``power_check`` stage of ``.ci/run``.
     - built
   * - B1
     - The flow's repair and clock-tree steps stop on a library with no
       buffer.
     - Timing-driven global placement and ``repair_design`` stop with
       RSZ-0022 (no buffers found), and ``clock_tree_synthesis`` stops with
       RSZ-0110 although the only clock is virtual.
     - medium
     - The platform turns timing-driven placement off and lays
       ``block/platform/no_buffer.tcl`` over both steps as the flow's
       PRE_RESIZE and PRE_CTS hooks, so nothing is buffered or resized. The
       block report counts slew and capacitance violations, which are 0 at
       both corners. The cohard Liberty sets no fanout limit, so fanout is
       not checked.
     - ``make block`` and the block report of ``make block-check``, both in
       ``.ci/run``.
     - built, no buffering until cohard_buf_2
   * - B2
     - Taps every 20 um leave no room for cohard_fa_1.
     - With ``tapcell -distance 20`` the row segments between taps are
       narrower than cohard_fa_1 (24.96 um), and detailed placement failed
       on ``bit2`` (DPL-0036).
     - medium
     - The taps go on the tapcell checkerboard at 40 um. Every cell carries
       its own rings, so the taps and end cells close the rows and tie no
       well that a cell leaves open. Row ROW_1 of the block holds no tap
       between its end cells, which are 52.3 um apart.
     - ``make block``, and the routed check of ``signoff run``.
     - built
   * - B3
     - The kit's power grid does not fit a small core.
     - The kit platform's ``pdn.tcl`` stops with PDN-0185 on the behavioural
       adder4, whose 32 um core is narrower than its TopMetal1 straps and
       ring need.
     - low
     - The kit block uses ``block/adder4/kit_pdn.tcl``, the kit's Metal1
       follow-pins and TopMetal1 straps at a 16 um pitch without the ring.
       The grid does not change the core area that the report compares.
     - ``make block-kit`` in the ``block_check`` stage of ``.ci/run``.
     - built
   * - B4
     - The kit flow's port buffers overfill the kit core.
     - The flow added 14 sg13g2_buf_1 on the ports after the floorplan was
       sized, the core reached 98 % utilization and detailed placement
       failed.
     - low
     - Both blocks run without port buffers, so the two netlists hold only
       the adder's own cells.
     - ``make block-kit``.
     - built
   * - B5
     - The full adder's A and B arcs to CO are slow.
     - In the typical Liberty at 96.6 ps and 23.4 fF, cohard_fa_1's A to CO
       rise with !B&CI takes 0.449 ns, and B to CO with !A&CI 0.420 ns,
       against 0.141 ns from CI. The block's worst path therefore starts at
       a[0] (0.859 ns to s[3] at the typical corner).
     - medium
     - The mirror carry of row M3 drives cn from A and B directly.
     - ``make carry-ratio`` and the worst path in ``reports/block.md``, which
       now starts at b[0] (0.652 ns at the typical corner).
     - built
   * - B6
     - Vectorless power takes the inputs as independent.
     - OpenSTA's 254.4 uW for the cohard block, with every input at an
       activity of 0.5 per 2 ns, is 1.99 times the 127.6 uW that ngspice
       draws when the inputs change together at random on each clock edge,
       because transition densities add at every XOR. The fresh review fed
       OpenSTA a zero-delay VCD of 4000 such cycles and got 92.4 uW for
       cohard and 63.0 uW for the kit block, a ratio of 1.47 against the
       report's 1.60.
     - medium
     - The report states that its figure is the power of inputs that toggle
       one at a time and overstates inputs that change together. The second
       simulation judges OpenSTA against inputs that toggle one at a time
       (267.6 uW, ratio 0.95, within 25 %) and prints the synchronous case
       beside it, not judged. A power figure from a VCD is not built.
     - ``make block-check``, committed as ``reports/block_spice.txt``.
     - open for synchronous inputs
   * - B7
     - Bit 3 needs an AND gate that the first release lacks.
     - The generate term a3 & b3 has no cell of its own.
     - low
     - It is the complement of a NAND built from three cohard_inv_1 and a
       cohard_ao21_1 with P and CI tied, 81.2 um2 of cells. The second step's
       cells may replace it.
     - The exhaustive testbench of ``block/check.tcl`` in ``make test`` and
       ``make block``.
     - open under ``library:block:adder4``
   * - B8
     - The power sample of the second simulation is short.
     - Eight rounds of isolated toggles spread about 10 % over seeds 1 to 4
       (ratios 0.89 to 1.08).
     - low
     - The 25 % tolerance catches a factor of 2 either way, but not an error
       of 30 %.
     - The tolerance tests of ``tests/block_spice.tcl``.
     - open
   * - B9
     - The flow platform's kit Liberty is older than the kit's own.
     - The platform's sg13g2_stdcell Liberty files are revision 0.1.3 and
       differ in table values from revision 0.1.4 under ``$PDK_ROOT``.
     - low
     - The report times the kit block with the platform's copy, which its
       flow used, and names both revisions.
     - ``reports/block.md``.
     - built
   * - B10
     - The two cores end at different utilizations.
     - The flow rounds each core down to whole rows. The cohard core
       holds 55.7 % logic cells and the kit core 66.7 %, so the core ratio
       of 3.16 lies about 20 % above the logic-area ratio of 2.64. The die
       row compared a 2 um margin with the kit platform's 17.5 um.
     - medium
     - The report gives each core's utilization by logic cells, names the
       logic cell area as the density comparison, and leaves the die out.
     - The utilization in the figures test of ``tests/block_report.tcl``,
       worked as a hand calculation, and ``reports/block.md``.
     - built
   * - B11
     - Some reported figures have no second simulation.
     - The slow-corner delay of the cohard block and every figure of the kit
       block come from OpenSTA alone, and ``block/spice.tcl`` runs the
       typical corner only.
     - low
     - None. Delay and power are each compared with ngspice once, at the
       typical corner of the cohard block, and the kit figures come from the
       same OpenSTA runs with the kit's own Liberty.
     - ``make block-check``.
     - open
   * - B12
     - The straps sat 0.1 um off the end-cell centres.
     - pdngen's ``-offset`` places a strap's centre line, so the 0.2 um
       straps ran from 2.44 um to 2.64 um, left of the site centre at
       2.64 um. A strap wider than 0.28 um would have reached the next site.
     - low
     - The offsets are the site centres of the first and last site.
     - ``make block`` and the routed check of ``signoff run``.
     - built
   * - B13
     - Nothing failed on timing with the repair steps left out.
     - The block report printed slack and slew and capacitance violations
       but failed on none of them, so a later netlist could miss the clock
       and still pass ``make block`` and the routed check.
     - medium
     - ``block/check.tcl timing`` fails ``make block-check`` on negative
       slack or any slew or capacitance violation at either corner.
     - The timing cases of ``tests/block.tcl`` (slack -0.1 ps, one violation
       of each kind, missing and garbled figures) and the ``block_check``
       stage of ``.ci/run``.
     - built
   * - B14
     - The antenna check of the flow sees no gate area.
     - ``lef/cohard.lef`` holds no ANTENNAGATEAREA or ANTENNADIFFAREA, so
       the flow's 0 antenna violations check nothing. With gate areas from
       the schematics added in the review's own copy, the block and a
       126 um wide variant still gave 0.
     - low
     - None in this change. Antenna areas belong to the LEF writer.
     - Not covered.
     - open
   * - B15
     - The testbench printed a 4-bit expected sum.
     - With co stuck at 0 it printed "a=0 b=15 ci=1 gives 0, expected 0",
       although it counted the vector as failing.
     - low
     - The expected sum is held in a 5-bit register.
     - ``make test`` (the miswired adder of ``tests/block.tcl``).
     - built
   * - B16
     - The supply pins were hard to reach from a parent.
     - The 0.2 um Metal2 straps stopped inside the core, and Metal3 signals
       at the left edge crossed the VDD strap, so vias from above were
       blocked at those heights.
     - low
     - The straps run to the die edge, so each supply has a pin at the top
       and the bottom edge.
     - ``make block`` and the routed check of ``signoff run``.
     - built
   * - B17
     - The grid and the block were tried at one core shape only.
     - The review routed the block at utilization and aspect 25/1.0,
       20/0.2, 45/2.0 and 30/0.5 and in an explicit 55.1 um core. All
       routed, four passed the routed check, and the grid joined every rail.
       Without the Metal1 to Metal2 vias the flow stopped in its report step
       (PSM-0038) and the routed check failed LVS.
     - low
     - None needed. Only the committed shape runs in CI.
     - ``make block`` at the committed shape.
     - built
   * - M1
     - CO of ``cohard_fa_1`` falls to the far rail while its value holds.
     - With A falling while B and CI stay high, the extracted cell at tt
       (50 ps input, 4 fF on each output) took CO down to 0.15 V, under
       VDD/2 for 115 ps to 182 ps at tt and 165 ps to 294 ps at the slow
       corner. B falling with A and CI high did the same, and the unringed
       variant behaved alike.
     - high
     - The carry is the consensus form of the mirror adder, cn = !(A & B |
       CI & (A | B)), whose CI branch conducts before and after such an
       edge. The fault ``landed_carry`` brings the first carry back in a
       copy.
     - The ``hazard_fa_1`` row of ``signoff run`` at both corners
       (``reports/hazard.md``). The fault ``landed_carry`` fails that row in
       the ``faults`` check. In the run of 97331f2 B falling with A and CI
       high took CO 100.92 % of VDD from its rail at tt and 101.02 % at the
       slow corner, where the mirror carry moves it at most 0.665 %.
     - built
   * - M2
     - No check sees an output that holds its value.
     - The Liberty has no arc for an edge that leaves an output's logic value
       unchanged, so the full-swing glitch of M1 passed logic, arcs and the
       block's timing, and its energy was booked under S.
     - high
     - The bench ``char/hazard.tcl`` drives every input edge in every side
       state with a 50 ps ramp (0 to 100 % of the swing) and 4 fF on each
       output, and prints the largest excursion of a held output in percent
       of the corner's VDD for the locked rows ``hazard_ao21_1`` and
       ``hazard_fa_1``.
     - ``tests/hazard.tcl`` (excursions in both orders, 10.05 % marked and
       9.95 % not, a cell with no held edge, a missing, garbled or cut
       netlist, a garbled log and a failed ngspice run, each failing), the
       rows in ``signoff run``, and ``make hazard-check``, whose separately
       written deck ``char/hazard_fa_1.sp`` measures A falling with B and CI
       high on the fault's copy and must agree with the bench within 1 % of
       VDD. ``hazard_ha_1`` waits for its cell under
       ``cohard:spec:hazard_ha_1``.
     - built
   * - M3
     - A and B reach CO through three gates.
     - In the routed block the A to CO rise of ``cohard_fa_1`` with B low and
       CI high took 0.438 ns at 96.6 ps and 23.4 fF, against 0.124 ns from
       CI. It was half of the block's worst path, which was 1.58 times the
       kit block's.
     - medium
     - A and B drive the carry gate directly, as CI does.
     - ``make carry-ratio`` fails unless the worst A to CO and B to CO delays
       at 96.6 ps and 23.4 fF are within 1.5 times the worst CI to CO delay at
       both corners. The committed Liberty gives 1.03 and 1.08 at tt and 1.03
       and 1.07 at the slow corner. ``reports/block.md`` gives the new worst
       path, 0.652 ns at tt (1.20 times the kit block) and 1.028 ns at the
       slow corner (1.25 times).
     - built
   * - M4
     - The S fall power holds the energy of the CO dip.
     - The characteriser puts the swept table load on CO while it measures
       S. In the states A to S with B = CI = 1 and B to S with A = CI = 1 the
       S fall_power of the landed cell held the energy that recharges CO
       after its dip, 13 % to 53 % above a separate deck, growing with the
       load.
     - medium
     - The mirror carry holds CO in those states. The Liberty header states
       that every output carries the table's load, and the separately
       written deck ``char/power_check_fa_1.sp`` loads CO with 1 fF.
     - ``make power-check-fa`` compares both fall_power tables at 18.6 ps and
       96.6 ps and 1 fF, 23.4 fF, 108 fF and 300 fF at both corners within
       10 %. The mirror carry agrees within 0.8 % at all 32 points, with CO
       down by at most 10 mV. On the landed Liberty 22 of the 32 points
       failed, by up to 50 %, which ``tests/power_check_fa.tcl`` keeps as a
       case.
     - built
   * - M5
     - The full adder was compared with one kit mapping only.
     - ``doc/floorplans.md`` compared ``cohard_fa_1`` with the default ABC
       mapping (50.80 um2). ABC's area script maps a full adder onto two
       ``sg13g2_xor2_1``, ``sg13g2_a22oi_1`` and ``sg13g2_inv_1``, 45.36 um2
       by LEF size, so the cell is 3.00 times the smallest mapping found,
       not 2.68.
     - low
     - ``doc/floorplans.md`` gives both mappings with the Yosys commands that
       make them, their areas from the kit's LEF and both ratios, and states
       that both build the carry on an XOR of two inputs.
     - The two Yosys 0.69 commands in ``doc/floorplans.md``, run for this
       change and not in CI.
     - built
   * - M6
     - A schematic bench cannot see the glitch.
     - The landed carry's schematic held CO within 5.4 % of VDD. Only the
       drawn wiring on p (10.2 fF) made the dip a full swing.
     - high
     - The bench runs on the extracted netlist that ``signoff`` hands the
       command, as the spec rows do.
     - The ``hazard_*`` rows of ``signoff run``. On the landed carry the
       bench gave 5.5 % at tt and 3.5 % at the slow corner with ``signoff
       sim --schematic``, against 101 % on the extracted netlist.
     - built
   * - M7
     - The 10 % limit could be too loose or too tight.
     - The reviewer's own decks held CO of the consensus carry within 0.4 %
       of VDD at both corners and CO of ``cohard_ao21_1`` within 0.9 %,
       against 100 % for the landed carry, so the limit separates the two by
       a wide margin.
     - low
     - None needed. The limit of 10 % stands.
     - The rows ``hazard_ao21_1`` and ``hazard_fa_1`` of ``signoff run`` at
       both corners. In the run of 97331f2 the bench gave 0.385 % and 0.554 %
       for ``cohard_ao21_1`` and 0.475 % and 0.665 % for ``cohard_fa_1`` at tt
       and the slow corner.
     - built
   * - N1
     - The committed held-output report showed the landed carry failing.
     - ``reports/hazard.md`` came from a run on the bench's own branch, whose
       ``cohard_fa_1`` still had the AOI22 carry, and gave 100.919 % at tt and
       101.020 % at the slow corner. Row M1 named that file.
     - high
     - The report was written again from a ``signoff run`` of the merged
       cell (fed3486, the run of ed70854), and again from the run named in
       the report after the carry gained its second A and B fingers.
     - ``reports/hazard.md``. No ``[[rebuilt]]`` entry compares it with a
       rebuilt one, as for ``reports/qcrit.md``, because both are written
       from the bench runs after ``signoff run``.
     - built, report not compared
   * - N2
     - ``reports/qcrit.md`` still described the landed cell.
     - It had no node h and gave the AOI22 cell's g and cn, while the bench
       on the mirror carry gave g and cn 20 fC at the slow corner.
     - medium
     - The report is written again from the same run as ``reports/hazard.md``.
     - ``reports/qcrit.md``, not compared with a rebuilt one.
     - built, report not compared
   * - N3
     - CI to CO became about a quarter slower, and cn kept no margin.
     - At 96.6 ps and 23.4 fF the worst CI to CO delay rose from 155.27 ps to
       192.62 ps at tt and from 229.78 ps to 291.89 ps at the slow corner,
       because the CI branch's pull-up had single 1.12 um A and B fingers. In
       the routed block each CI to CO step took 0.176 ns to 0.180 ns against
       0.124 ns to 0.133 ns. The same fingers left cn and g at exactly 20 fC
       at the slow corner. The reviewer's deck with those two devices doubled
       in width gave 156.9 ps and 232.3 ps.
     - medium
     - A second A and a second B finger of 1.12 um join z to VDD (MP29, MP30,
       run m_final2), in a new PMOS run, at five more sites.
     - The bench on the extracted cell gives cn 23 fC and g 24.5 fC at the
       slow corner (``reports/qcrit.md``). ``make carry-ratio`` gives the
       worst CI to CO delay as 169.3 ps at tt and 256.6 ps at the slow
       corner, now a rise through the single A or B finger of the NMOS CI
       branch, still 9 % and 12 % above the landed carry. In the routed block
       each CI to CO step takes 0.155 ns to 0.156 ns at tt, against 0.124 ns
       to 0.133 ns with the landed carry. ``doc/floorplans.md`` states this
       and what a second NMOS finger would cost.
     - built, CI to CO 9 % to 12 % slower than the landed carry
   * - N4
     - The README described the landed cell as current.
     - The paragraph on ``make power-check-fa`` said the current
       ``cohard_fa_1`` failed it and ``make carry-ratio``, and the section on
       held outputs gave the landed cell's slowest settling time.
     - low
     - Both passages describe the mirror carry, and the settling time is
       taken from the run that the README names.
     - Reading the README against ``reports/hazard.md``.
     - built
   * - N5
     - The bench's 50 ps ramp is not the Liberty's 50 ps transition.
     - The bench ramps from 0 to 100 % of the swing in 50 ps (30 ps from 20 %
       to 80 %), while a Liberty transition of 50 ps is measured from 20 % to
       80 %, an 83.3 ps full ramp. With that slower ramp the reviewer found
       0.275 % instead of 0.462 % for the mirror carry at tt and 100.852 %
       instead of 100.919 % for the landed carry.
     - low
     - None. The bench keeps the faster, harsher edge and states it in its
       output, in ``reports/hazard.md`` and in the README. The wording of the
       locked rows is the lock's.
     - ``tests/hazard.tcl`` checks the deck's ramp.
     - open, stated
   * - N6
     - The bench did not check that the switched input moved.
     - No simulated edge of ``cohard_ao21_1`` toggles an output, so an edge
       whose PWL source ngspice ignored would read about 0 % and pass.
     - low
     - Every edge echoes the switched input's start and end, and the bench
       fails unless it starts and ends within 1 % of VDD of its rails.
     - The input cases of ``tests/hazard.tcl`` (an input that never moved, a
       missing, doubled or garbled input line).
     - built
   * - N7
     - Review row F2 quoted removed text.
     - Its fix column said the ranking held at schematic level only, which
       ``doc/floorplans.md`` no longer says.
     - low
     - Row F2 gives the extracted figures of the mirror carry.
     - Reading row F2 against ``doc/floorplans.md``.
     - built
   * - N8
     - The held-output report names the commit checked out when it is
       written, not the commit of the run.
     - ``make reports`` takes the commit from the working tree, so a report
       written after a later checkout can name the wrong run. ``make
       hazard-check`` also relies on where ``signoff`` keeps a fault's run,
       which its help does not describe.
     - low
     - None for the name, which ``reports/qcrit.md`` shares. ``make
       hazard-check`` fails with the missing path when the run is not there.
     - ``tests/hazard.tcl`` (a missing run folder).
     - open
   * - N9
     - The CI stage times were not measured again.
     - ``reports/ci_time.md`` came from aaa46f3, before the hazard benches,
       the fault ``landed_carry`` and three new stages.
     - low
     - ``reports/ci_time.md`` gives the 2-core times of a clean clone of the
       commit it names.
     - ``reports/ci_time.md``.
     - built
   * - N10
     - A figure just past the limit could print as within it.
     - ``worst_pct`` was printed with three decimals, so 10.0004 % would print
       as 10.000 and pass the row's max of 10.
     - low
     - The bench rounds the printed figure up, towards the larger excursion.
     - The rounding cases of ``tests/hazard.tcl`` (10.0004 % and 9.9996 %).
     - built
   * - D1
     - Wrong kit inverter size.
     - ``doc/floorplans.md`` gave ``sg13g2_inv_1`` 0.96 um, not the LEF's
       1.44 um.
     - low
     - The size is now the kit's LEF size.
     - Every kit cell size in ``README.md`` and ``doc/`` read against the LEF.
     - built
