Design review table
===================

This table lists the faults that the design review of the plan found in the
architecture, and the two cases that the second review of the plan raised
later, each with the test or run that covers it. Where a part is not built
yet, you will find the step of the order of work in the architecture that
will bring it and the row of ``signoff/pending`` that keeps it open. Rows 1 to
11 are numbered as in the design review of the plan, and rows S1 and S2 are the
cases of the second review, which were found by reading the plan and have not
been simulated.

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
       ``signoff run``, together with the floorplan checker (step 2). If LVS
       misses ``drop_tap``, that half stays pending with a ``tool:`` reason.
       Kept open by ``library:fault:drop_tap``,
       ``library:fault:source_past_bs`` and ``library:check:floorplan``.
     - not built yet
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
     - ``swap_p_ci_lvs`` against LVS (step 2). The ``carry_lead`` bench and
       row, with ``swap_p_ci_sim`` against that row (step 3). Kept open by
       ``library:fault:swap_p_ci_lvs``, ``library:fault:swap_p_ci_sim`` and
       ``cohard:spec:carry_lead``.
     - not built yet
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
     - The description parser's tests in ``make test``, which must reject a
       D net with an odd number of transistors and a strip that starts or
       ends on D. The strings of ``cohard_xor2_1`` and ``cohard_ao21_1`` and
       the checker's drain-spacing invariant come with step 2, and
       ``cohard_fa_1`` with step 3. Kept open by
       ``library:cell:cohard_xor2_1``, ``library:cell:cohard_ao21_1``,
       ``library:cell:cohard_fa_1`` and ``library:check:floorplan``.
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
       charge one per node and corner with 10 bisection steps. Budgets are set
       for 2 cores and measured with ``taskset -c 0,1`` on a clean clone.
     - ``reports/ci_time.md`` holds the 2-core stage times and commit of the
       current landing (tests, cell builds and signoff runs). The
       characterisation, block and study budgets can be measured only when
       steps 3 to 6 bring those stages. Kept open by ``cohard:liberty:*``,
       ``library:block:adder4``, ``library:study:energy`` and
       ``library:study:qcrit``.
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
     - drc and lvs of ``signoff run signoff/cohard_nr.toml`` in CI on
       ``cohard_inv_1_nr``, ``cohard_tap_1_nr`` and ``cohard_fill_1_nr``.
       The variants of later cells come with their own steps.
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
     - The resolver tests in ``make test`` at each limit's exact value
       (210 nm, 210 nm, 720 nm and 300 nm), and the template test that
       must stop on kit values one grid step too tall for the track count.
       The checker's ring-width cases at 300 nm and 295 nm of diffusion come
       with step 2. Kept open by ``library:check:floorplan``.
     - partly built
   * - 7
     - ``source_past_bs`` cannot keep DRC clean by moving the source.
     - ``bs_max_n`` equals Act.b, so a separate tap already sits exactly
       210 nm from its source. A minimum source is 0.34 um long, and moving
       its edge or its contact by 5 nm breaks Cnt.c or Cnt.f, so the fault
       would fail DRC as well as the checker.
     - medium
     - The patch moves the tap 5 nm away from its source instead.
       ``doc/rules.md`` states that a separate tap has no BS margin.
     - The ``source_past_bs`` fault and its test, which runs the patched copy
       through ``signoff run --only drc,lvs`` and expects both to pass while
       the checker fails (step 2). Kept open by
       ``library:fault:source_past_bs``. Every tap of ``cohard_inv_1`` is
       already a separate tap at exactly 210 nm, which the fault needs.
     - not built yet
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
     - The target stands. Restoring paths are sized from this budget in
       ``doc/floorplans.md``, and energy is also compared with the kit cell of
       matching drive.
     - ``cohard_inv_1`` is sized at 1.5 times ``sg13g2_inv_1`` for each
       restoring path. The critical-charge bench and its rows at both corners
       come with the hardening study (step 6), and the matching-drive energy
       comparison with the energy study (step 5). Kept open by
       ``cohard:spec:qcrit_*``, ``library:study:qcrit`` and
       ``library:study:energy``.
     - partly built
   * - 10
     - A Metal1-only power grid leaves VDD in pieces in the block.
     - Neighbouring rows are flipped and share only every second rail. With
       Metal1 follow-pins alone, a five-row core has three VDD rails that
       nothing joins and that carry no pin.
     - medium
     - Vertical straps join the Metal1 follow-pins and carry the VDD and VSS
       pins. Only the TopMetal ring is left out.
     - DRC and LVS of the routed ``adder4`` block in ``signoff run``, which
       comes with step 4. Kept open by ``library:block:adder4`` and
       ``cohard:routed:*``.
     - not built yet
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
     - The bench and the separate deck come with the hardening study
       (step 6). Kept open by ``library:study:qcrit`` and
       ``cohard:spec:qcrit_*``.
     - not built yet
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
     - Once Liberty exists, the arcs check of ``signoff run`` simulates pin
       capacitance, three leakage states and each pin's energy (less leakage
       and the load's CV\ :sup:`2`) again and allows a factor of 1.35, which a
       factor of 2 exceeds. The characteriser's own comparisons come with it
       (step 3). Kept open by ``cohard:liberty:*`` and ``cohard:arcs:*``,
       whose pending reason carries the rule.
     - not built yet
