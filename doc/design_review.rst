Design review
=============

The plan of the library had one design review before any design work, by
reviewers with no part in it. Every finding comes with a concrete case worked
through the plan at the worst corner, with real loads and mode changes, and the
plan now carries every fix. No requirement was eased. Findings 3 and 10 follow
from arithmetic and finding 5 from the flow's placement scripts. Findings 1, 2
and 9 come from reasoning, and findings 4, 6, 7 and 8 from runs that have not
been repeated in this project.

A second set of cases was taken later from reading the plan and the
specification. None of them was simulated.

Where a covering test does not exist yet, the table gives the key under which
it stands in the pending list. Keys that start with ``durable`` are rows of
``signoff``, and the others are project rows that ``signoff`` does not check.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 32 27

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bit holds 0 in all three copies and gets 1 written by PA alone in the
       non-redundant mode. When NRM falls, the stale copies B and C outvote A
       and the routing select returns to its old value. Mode bits clocked by
       the gated PB and PC could never let NRM fall.
     - serious
     - EN_BC gates CLKB and CLKC and is kept apart from NRM. To leave the
       mode, EN_BC rises, a full frame is written with all three pulses while
       NRM is still high, and NRM falls last. The mode register has its own
       strobe that is never gated, and the kit's clock gate
       (sg13g2_lgcp_1) takes the place of an AND cell.
     - ``durable:spec:cfgbit_modes`` at each skew tap and both corners. The
       block bench through the same sequence stands under ``durable:routed``.
   * - 2
     - One Liberty latch cannot model three copies that disagree. Under a
       ``legal`` rule the logic check may write 1 with PA alone and then lower
       NRM, after which the cell gives 0 where the model gives 1.
     - serious
     - dur_cfgbit_1 is driven by ``vectors`` that follow the mode sequences.
       Setup, hold and pulse width on PA, PB and PC are measured by our own
       bench, because ``signoff`` does not simulate constraints under
       ``vectors``.
     - ``durable:logic`` (``signoff run --only logic``) and
       ``bench:cfgbit_timing`` with its short tests.
   * - 3
     - With the flow platform's 0.48 um Metal1 pitch a 3.78 um row is 7.875
       pitches, so a pin sees eight vertical track phases. A 0.26 um pin bar
       that takes a Via1 landing at one phase takes none at the other seven,
       while a counter that moves the cell only in x still reports two.
     - serious
     - The block uses a copy of the platform with the technology LEF pitches
       (Metal1 0.42 um, so a row is 9 pitches, and Metal2 0.48 um) and a core
       origin on that grid. The counter takes its phases from the row origins
       and fails when the row height is not a whole number of pitches or an
       origin is off grid.
     - The layout procedures draw each signal pin to hold a Via1 landing on
       two Metal2 tracks at one Metal1 track (``tests/layout.test``). The
       counter cases (the 0.26 um bar at eight phases, a 0.48 um Metal1 pitch
       that must fail, every placed instance of the routed block) stand under
       ``access:counter``, and the floor under ``durable:spec:pin_access``.
   * - 4
     - A failed ``meas`` at ss prints an empty delay while ngspice still exits
       0. The empty string passes ``string is double`` and is compared as text
       in ``expr``, so the point meets its bounds and wins on delay.
     - serious
     - A point enters the archive only when every step exits 0 and every
       figure is present at both corners and passes
       ``string is double -strict``. A crash or watchdog time-out stops the
       run. An empty archive makes ``make size`` exit non-zero and leaves
       ``chosen.tcl`` unchanged.
     - ``sizer:loop``, with canned logs for an empty value, a failed measure,
       a missing corner, a tool past its watchdog and a grid with no feasible
       point.
   * - 5
     - ORFS calls ``remove_buffers`` in global placement, which deletes every
       cell whose Liberty function is a buffer. In dur_sbox that removes every
       dur_dfilt_1 and dur_rbuf_4 and shorts the skew taps together.
     - serious
     - Every dur_* instance and both clock gates are ``dont_touch`` in the
       block's floorplan hook.
     - ``block:instance_count`` (instances per master in the final database
       against the block netlist) and ``block:skew_taps`` (CLKB and CLKC at
       every tap on the routed netlist).
   * - 6
     - The loop chooses wn = 0.84 um while the CDL still says 0.74 um. netgen
       sees a 12.7% width difference against its 1% cutoff, so LVS and
       ``signoff extract`` fail. A stack order cannot be a ``.param`` at all.
     - serious
     - ``make`` builds each cell's CDL with the chosen values in its
       ``.param`` lines and the chosen one of the marked stack orders. This
       built CDL is the schematic that ``signoff`` compares against.
     - ``tests/cdl.test`` (the built CDL carries the values of
       ``chosen.tcl``, and a missing variable fails) and
       ``signoff run --only lvs`` in CI.
   * - 7
     - One ss session of dur_cfgbit_1 needs about 970 transients at 1.5 to
       2.8 s each, about 30 minutes. With measured costs CI came to about 95
       minutes on 2 cores, and ngspice used two threads by default.
     - serious
     - Budgets are kept in CPU minutes from measured runs. Tables are 5 by 5
       with the load range scaled by drive, constraints are 3 by 3 with six
       seeded bisection steps, and ``num_threads=1`` is set in the project's
       ``.spiceinit``. The proof search reuses the sweep's cached points and
       the pulse bench finds its threshold in one run. The 2-core total is 49
       minutes.
     - Every stage prints its run count and wall time, and CI is rerun under
       ``taskset -c 0,1`` (``char:budget``, ``proof:sweep``).
   * - 8
     - A drive-2 generator into 16 P pins and 50 fF at ss peaks at 0.81 V, and
       its 0.40 ns pulse writes no latch. Measured against an ideal 20 ps
       source, the margin still reads +185 ps.
     - serious
     - The narrowest writing pulse is found with the generated pulse's own
       measured edges, and P must reach at least 90% of vdd at the far latch.
     - ``durable:spec:pulse_margin`` and ``durable:spec:pulse_peak``, with a
       case at ss on the weak stand-in that must give a negative margin.
   * - 9
     - Thirty fixed-seed samples that all pass show only about 1.3 sigma. At
       a mean margin of 2 sigma a group fails 2.3% of the time, and all 30
       samples still pass about half the time.
     - moderate
     - A second row on the same figure requires the mean less three sigma to
       be at least 0.
     - ``durable:spec:pulse_margin_3sigma``
   * - 10
     - The collected charge per unit LET works out to 10.365 fC/um per
       MeV cm2/mg, not the 10.35 first stated.
     - moderate
     - The constant is computed from its parts and stated as 10.37.
     - ``study:seu``, a tcltest of the constant to 1e-3 with a case at
       2.33 g/cm3 that must differ.
   * - 11
     - Taking the load's CV^2 off every output transition makes the energy of
       a falling transition negative, because the supply does not charge the
       load on a fall.
     - moderate
     - CV^2 is subtracted on rising outputs only.
     - A hand calculation of an inverter's rise and fall energy against the
       characteriser, under ``views:liberty``.
   * - 12
     - The 16 configuration bits fill the 16 routing selects, which leaves
       the skew muxes with no stored select. The kit's 1 to 300 fF load range
       suits drive 1 only.
     - moderate
     - The mode register holds SKEW[1:0]. Load ranges scale with drive (to
       600 fF at drive 2 and 1.2 pF at drive 4).
     - ``block:instance_count``, and the Liberty index ranges in the writer's
       tests under ``views:liberty`` and ``durable:liberty``.

Second review
-------------

These cases concern parts that are not built yet: dur_cfgbit_1, the block
and its mode register, the benches and the two added cells. Every case holds
against the plan as it was written. Each is accepted and taken into the plan
(durablesizer architecture) as a rule for its part, and stands in the pending
list until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 3 28 8 29 20 12

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A bit holds 1 in the full hardened mode and a strike flips copy A. The
       voter masks it, but nothing repairs the copy. When NRM rises, Q follows
       copy A and falls to 0, so the routing changes with no write. The modes
       bench has no upset and cannot see this (section Modes of dur_cfgbit_1).
     - serious
     - Entering the non-redundant mode starts with a full three-pulse write
       with NRM low. NRM then rises with every pulse low, and EN_BC falls
       last. The modes bench gets a case that starts with copy A upset.
     - ``durable:spec:cfgbit_modes`` and ``bench:cfgbit_modes_upset``
     - accepted, not built yet
   * - 2
     - CLKB and CLKC share SKEW[1:0], and in the first block each C-element
       joins GCLK with one kit delay cell. The clocks arrive at 0, d and d
       instead of 0, d and 2d, so a transient on D shorter than d can write
       copies B and C wrong and the vote follows them (section Block).
     - serious
     - CLKC's delay filter is fed from CLKB's filter output, ahead of the
       clock gate, so CLKC lags GCLK by twice the skew. This holds in the
       first block too. The skew bench also checks CLKC against CLKB.
     - ``block:skew_taps``
     - accepted, not built yet
   * - 3
     - The request names dur_pdly_1 and dur_majnr_1, but the plan's cell
       table holds only nine cells and omits both (section Cells).
     - serious
     - Both become cells 10 and 11 of the second order, each with every view,
       and are added to the pending list and the budgets. dur_pdly_1 is used
       in the skew generator. dur_majnr_1 is used as the mode register's voter
       with its non-redundant input tied low, or as the block's voter.
     - ``durable:cells:dur_pdly_1`` and ``durable:cells:dur_majnr_1``
     - accepted, not built yet
   * - 4
     - The mode register has one SET filter and one pulse generator behind it.
       A single strike on that generator pulses all three copies of every mode
       bit at once, so the vote cannot mask it (section Block).
     - serious
     - Each of the three copies has its own dur_dfilt_1 and dur_pgen_2, all
       driven from MODE_WE.
     - ``block:mode_register``
     - accepted, not built yet
   * - 5
     - The pulse rows load dur_pgen_2 with 16 dur_plat_1 and lumped wire, but
       in the block it drives 16 dur_cfgbit_1 over routed wire. The pulse is
       never checked against the bits it has to write (section Specification
       rows).
     - moderate
     - A bench with dur_pgen_2, the routed P net's parasitics and 16 extracted
       dur_cfgbit_1, writing both data values, held to the pulse_margin limits
       at both corners and with mismatch.
     - ``bench:pulse_cfgbit_load``
     - accepted, not built yet
