Design review
=============

The findings below come from four rounds of review of the plan by readers
with no part in it, the first before any design work. Every finding comes with a concrete
case worked through the plan at the worst corner, with real loads and mode
changes, and the plan (durablesizer architecture) now carries every fix. No
requirement was eased. A failing case is given as it stood against the plan
of its round, and the fix is the rule as the plan now states it.

Where the covering test or run does not exist yet, the table gives the key
under which it stands in the pending list. Keys that start with ``durable``
are checks and rows of ``signoff``, and the others are parts of the project
that ``signoff`` does not check.

First review
------------

Findings 3 and 10 follow from arithmetic and finding 5 from the flow's
placement scripts. Findings 1, 2 and 9 come from reasoning, and findings 4, 6,
7 and 8 from runs that have not been repeated in this project.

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
     - ``durable:spec:cfgbit_modes`` (benches/cfgbit_modes.sp) at skews of
       0, 250, 500 and 750 ps at tt and ss. The block bench through the same
       sequence stands under ``durable:routed``.
   * - 2
     - One Liberty latch cannot model three copies that disagree. Under a
       ``legal`` rule the logic check may write 1 with PA alone and then lower
       NRM, after which the cell gives 0 where the model gives 1.
     - serious
     - dur_cfgbit_1 is driven by ``vectors`` that follow the mode sequences.
       Setup, hold and pulse width on PA, PB and PC are measured by our own
       bench, because ``signoff`` does not simulate constraints under
       ``vectors``.
     - ``signoff run --only logic`` drives dur_cfgbit_1 through the mode
       vectors of the sign-off configuration at tt and ss. ``make timing``
       (benches/cfgbit_timing) measures the constraints on PA, PB and PC,
       with its tests in ``tests/cfgbit_timing.test``, and CI runs it before
       the Liberty, which carries its values.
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
     - ``durable:spec:pin_access`` (the access bench over every cell's LEF).
       Cases access-2.1 (the 0.26 um bar at the eight phases of a 0.48 um
       pitch), access-2.2 and access-8.2 (the flow platform's tracks must
       fail) and access-2.4 to access-2.6 (row origins off the grid) of
       ``tests/access.test``. The count over every placed instance of the
       routed block stands under ``block:dur_sbox``.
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
     - ``tests/evaluate.test``: canned ngspice logs with an empty value, a
       failed measurement and a log that stops before its measurements
       (evaluate-2.2 to evaluate-2.4), a missing corner and an empty figure
       (evaluate-3.1, evaluate-3.2), and ngspice past its watchdog or
       aborted (evaluate-2.5, evaluate-2.9). Case loop-3.1 of
       ``tests/loop.test`` runs a grid with no feasible point, and loop-3.2 a
       tool error that stops the run.
   * - 5
     - ORFS calls ``remove_buffers`` in global placement, which deletes every
       cell whose Liberty function is a buffer. In dur_sbox that removes every
       dur_dfilt_1 and dur_rbuf_4 and shorts the skew taps together.
     - serious
     - Every dur_* instance and both clock gates are ``dont_touch`` in the
       block's floorplan hook.
     - ``block:instance_count`` (instances per master in the final database
       against the block netlist) and ``durable:spec:skew_lag`` (CLKB and
       CLKC at every tap).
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
       ``taskset -c 0,1``. Characterisation prints its transients and CPU
       time in every run. The proof stages stand under ``proof:dur_maj3_1``
       and ``proof:dur_rmux2_1``, and the one-thread setting of the sizing
       loop under ``sizer:spiceinit``.
   * - 8
     - A drive-2 generator into 16 P pins and 50 fF at ss peaks at 0.81 V, and
       its 0.40 ns pulse writes no latch. Measured against an ideal 20 ps
       source, the margin still reads +185 ps.
     - serious
     - The narrowest writing pulse is found with the generated pulse's own
       measured edges, and P must reach at least 90% of vdd at the far latch.
     - ``durable:spec:pulse_margin`` and ``durable:spec:pulse_peak``
       (benches/pulse.sp). A copy of the extracted dur_pgen_2 with the long
       devices of its delay chain shortened from 1.05 to 0.55 um peaked at
       61% of vdd at ss and gave a margin of -71.1 ps.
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
     - Case char-9.3 of ``tests/char.test`` compares rise and fall energy
       with C V^2 by hand.
   * - 12
     - The 16 configuration bits fill the 16 routing selects, which leaves
       the skew muxes with no stored select. The kit's 1 to 300 fF load range
       suits drive 1 only.
     - moderate
     - The mode register holds SKEW[1:0]. Load ranges scale with drive (to
       600 fF at drive 2 and 1.2 pF at drive 4).
     - ``block:instance_count``, and case views-3.2 of ``tests/views.test``
       for the load ranges at drive 1 and 2.

Second review
-------------

These cases were taken from a reading of the plan and the request. None of
them was simulated. They concern parts that are not built yet: dur_cfgbit_1,
the block and its mode register, the benches and the two added cells. Every
case held against the plan as it was then written, and each fix is now a rule
for its part. The third review changed the fixes of findings 14 and 17.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 32 27

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A bit holds 1 in the full hardened mode and a strike flips copy A. The
       voter masks it, but nothing repairs the copy. When NRM rises, Q follows
       copy A and falls to 0, so the routing changes with no write. The modes
       bench had no upset and could not see this (durablesizer architecture,
       section Modes of dur_cfgbit_1).
     - serious
     - Entering the non-redundant mode starts with a full three-pulse write
       while NRM is low. NRM then rises with every pulse low, and EN_BC falls
       last. One pass of the modes bench starts with copy A upset before the
       entry.
     - ``durable:spec:cfgbit_modes``. Its upset runs strike copy A with
       1 pC before the entry and are judged only when copy A has flipped. A
       copy of the bench with the strike moved after the entry write gave
       four stale events, one at each skew.
   * - 14
     - CLKB and CLKC share SKEW[1:0], and in the first block each C-element
       joins GCLK with one kit delay cell. The clocks arrive at 0, d and d
       instead of 0, d and 2d, so a transient on D shorter than d during a
       write is sampled by copies B and C alike and wins the vote
       (durablesizer architecture, section Block).
     - serious
     - CLKC has two stages of its own in series on GCLK, and CLKB has one. The
       clocks arrive at 0, d and 2d and share only GCLK. The first block is
       built the same way with kit delay cells. This replaces the earlier fix
       that fed CLKC's stage from CLKB's (finding 18). The skew bench checks
       CLKC against CLKB as well as CLKB against GCLK.
     - ``durable:spec:skew_lag``, and the same bench at every tap on the
       routed netlist under ``durable:routed``.
   * - 15
     - The request names dur_pdly_1 and dur_majnr_1, but the plan's cell
       table held nine cells and omitted both, so sign-off could pass with two
       deliverables missing (durablesizer architecture, section Cells).
     - serious
     - Both are second-order cells with every view, and the budgets count
       eleven cells. dur_pdly_1 sets the delay of each skew stage, and
       dur_majnr_1 votes the block's four discrete bits.
     - ``library:dur_pdly_1`` and ``library:dur_majnr_1``, the tap steps
       under ``durable:spec:pdly_step``, and the block's instance count under
       ``block:instance_count``.
   * - 16
     - The mode register has one SET filter and one pulse generator behind
       its 12 latches. A single strike there pulses all three copies of every
       mode bit at once and writes the idle data, which the vote cannot mask
       (durablesizer architecture, section Block).
     - serious
     - Each of the three copies has its own SET filter and pulse generator,
       all driven from MODE_WE. In the first block a filter is a kit delay
       cell joined with its input in a dur_celem_1, and dur_dfilt_1 takes its
       place once that cell exists.
     - ``durable:spec:mode_strike``
   * - 17
     - The pulse rows load dur_pgen_2 with 16 dur_plat_1 and lumped wire, but
       in the block it writes the latches inside dur_cfgbit_1 over routed
       wire. A pulse that writes dur_plat_1 with 5 ps to spare can miss the
       latch in dur_cfgbit_1 (durablesizer architecture, section
       Specification rows).
     - moderate
     - The pulse rows load each generator as in the block, built from
       extracted cells with the P net's wire. A configuration generator drives
       12 dur_cfgbit_1 PA pins and 4 dur_plat_1 (16 dur_cfgbit_1 in the first
       block), and a mode register generator drives 4 dur_plat_1. The margin
       is the least over every latch type and both data values (finding 20).
     - ``durable:spec:pulse_margin``, ``durable:spec:pulse_margin_3sigma``
       and ``durable:spec:pulse_peak`` (benches/pulse.sp), with 16 extracted
       dur_cfgbit_1 and 50 fF and 200 ohm of wire on the configuration
       generator, and 4 dur_plat_1 on the mode register generator. The
       routed net replaces the lumped wire under ``block:dur_sbox``.

Third review
------------

These cases were worked through the changed block and rows after the second
review's fixes had gone into the plan. Findings 18, 20 and 21 come from
reasoning. Finding 19 rests on two timing runs of a widening-pulse train over
kit latches.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 32 27

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - With CLKC taken from CLKB's stage, a strike on that stage's C-element
       output while GCLK is low holds it high for longer than a tap delay.
       Copy B's generator fires, CLKC's stage follows d later, and copies B
       and C of every bit are written with whatever CFG_D holds.
     - serious
     - CLKC has two stages of its own on GCLK, so the clocks arrive at 0, d
       and 2d and share only GCLK.
     - ``durable:spec:clock_strike``, with 1 pC strikes on the output of
       every skew stage, clock gate and pulse generator.
   * - 19
     - A widening-pulse train of 82 ns took 49 s over 16 kit latches and
       244 s over 64. Sixteen dur_cfgbit_1 come to about 1,000 devices, and
       the 32 runs of the pulse rows cost about 17 CPU minutes against 3.4 in
       the budget.
     - serious
     - The pulse bench has its own budget line of 12 CPU minutes. Its train
       starts just below the width measured by the cfgbit_timing bench and
       alternates D. The stage is measured at the first CI that
       characterises.
     - The stage's printed run count and wall time, and the CI rerun under
       ``taskset -c 0,1``. The bench stands under
       ``budget:pulse_bench`` (14.3 CPU minutes against 12). The train starts
       from the write delay measured in the same run.
   * - 20
     - The block's pulse generators also write stand-alone dur_plat_1 (the
       discrete bits and the mode register). These come from a separate
       sizing run and may need a wider pulse than the latch inside
       dur_cfgbit_1.
     - moderate
     - The pulse rows load each generator as in the block and take the least
       margin over every latch type, both data values and the mode register's
       load.
     - ``durable:spec:pulse_margin``, ``durable:spec:pulse_margin_3sigma``
       and ``durable:spec:pulse_peak``
   * - 21
     - Nothing keeps the three copies of a discrete bit apart. The placer
       pulls them together, and copies facing each other across a shared rail
       can be about 1.4 um apart, closer than inside dur_cfgbit_1.
     - moderate
     - The floorplan hook places the copies in three regions, so storage
       nodes of different copies are at least 10 um apart.
     - ``block:copy_spacing``, the least distance between storage nodes of
       different copies on the routed database.

Two points were left to the design rather than raised as findings. Tap 0 of
the skew generator is not zero skew, because the selector, the C-element and
the clock gate add delay, and the plan now says so. The wait between a write
and the fall of NRM is not stated yet.

Fourth review
-------------

These cases follow the flow from the sizing loop to the ``rebuilt`` check,
from a reading of the plan, the signoff manual and the code that had landed.
Findings 24, 25, 26 and 29 were shown by runs of Magic, run_drc.py, netgen and
ngspice. Findings 22, 23, 27 and 28 come from reading.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 32 27

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - ``make`` wrote the views into the committed lef/, lib/ and verilog/.
       After a size run whose views were not committed, CI overwrote them and
       ``rebuilt`` compared each file with itself.
     - serious
     - The writers write only under build/, and ``signoff`` judges the build
       copies. ``make views`` copies them to the committed folders, and
       ``[[rebuilt]]`` pairs each committed family with its build copy.
     - ``durable:rebuilt``, which pairs the committed Magic scripts, lef/,
       lib/ and verilog/ with their build copies, and case lef-8.2 of
       ``tests/lef.test``, which changes one line of a committed LEF and
       expects ``rebuilt`` to fail.
   * - 23
     - The proof could not fail. Widths change delay and energy but not area
       or access, so most of a 12-point grid lies on the front. A search that
       visits every point, or an archive that keeps every point, passes.
     - serious
     - The proof computes the sweep's front with its own dominance test. Its
       grid holds a finger count that makes some points dominated, and the
       search's budget is smaller than the grid. The search's choice is also
       compared with the choice rule applied to the sweep's front.
     - ``proof:broken_variants`` (a search that returns its first point and
       an archive that keeps dominated points must both fail),
       ``proof:dur_maj3_1`` and ``proof:dur_rmux2_1``. The archive's own
       cases are in ``tests/pareto.test``. The committed sweep of dur_maj3_1
       has 12 points of which 3 are on the front, and every nf = 2 point is
       dominated.
   * - 24
     - With default options run_drc.py fails the kit's own sg13g2_mux2_1 on
       the whole-chip density rules, so every point would be rejected. It
       exits 1 both for violations and for a run that wrote nothing.
     - serious
     - The loop runs ``run_drc.py --no_density --mp=1`` and reads the
       verdict from the merged ``.lyrdb``. A missing or unreadable database
       stops the run.
     - ``tests/drc.test``: canned databases with no item, one item and
       several rules (drc-1.1 to drc-1.3), missing, empty and truncated ones
       that must stop the run (drc-2.*), an exit status that disagrees with
       the database (drc-3.9, drc-3.10), and live runs on dur_maj3_1 (clean)
       and on two Metal1 shapes 0.1 um apart (M1.b) in drc-5.1 and
       drc-5.2.
   * - 25
     - Magic run in a used folder loads the old cell and paints over it. In a
       planted fault's build the cut layout is drawn over the clean one, LVS
       fails, and the fault counts as not caught.
     - serious
     - The old views of the cell are deleted before Magic runs, and the
       generated script starts from an empty cell.
     - layout/draw.tcl deletes the cell's ``.mag``, ``.ext``, ``.gds`` and
       ``.lef`` before Magic runs, and cases layout-9.1 to layout-9.3 of
       ``tests/layout.test`` check it.
   * - 26
     - netgen printed "Circuits match uniquely" with a 12.7% property error
       and exited 0. It also exits 0 on a real mismatch.
     - moderate
     - A point passes LVS only on a unique match with no property error and
       no pin mismatch. The exit status is never the verdict.
     - ``tests/lvs.test``: canned netgen reports that are clean, carry a
       12.7% width error, miss a device, miss or swap a port, and widths
       just inside and just past the 1% cutoff (lvs-1.*), reports that must
       stop the run (lvs-3.*), and live runs of every built cell through the
       Magic extraction (lvs-7.1 to lvs-7.5).
   * - 27
     - The via-blocked fault only raises counts, so the pin_access row (at
       least 2) cannot catch it.
     - moderate
     - The counter's tcltest uses a fixture pin whose blocked crossing leaves
       exactly one free track. It counts 1 on clean code and 2 with the
       fault.
     - The faults via_blocked and via_blocked_by_pin of the sign-off
       configuration, caught by cases access-1.1 (OBS blocker) and
       access-1.3 (another pin's Metal2) of ``tests/access.test``.
   * - 28
     - ``.gitignore`` holds ``*.log``, so ``cells/NAME/loop.log``, a
       requested output, is left out of every commit.
     - moderate
     - ``!cells/*/loop.log`` is added to ``.gitignore``.
     - ``tests/cells.test`` checks that every cell with a committed
       ``chosen.tcl`` also has its ``loop.log``. Its cases fail until the
       sizing loop exists (``sizer:loop``) and stand as listed misses under
       ``tests:cells:*``.
   * - 29
     - ngspice reads ``.spiceinit`` only from its working folder and HOME.
       Runs in build subfolders under an empty HOME lose the OSDI models and
       the one-thread setting.
     - moderate
     - The runner copies the project's ``.spiceinit`` into every run folder.
     - Case char-9.1 of ``tests/char.test`` (a session in a build
       subfolder with an empty HOME) and evaluate-6.5 of
       ``tests/evaluate.test`` (every evaluation folder gets the project's
       ``.spiceinit``).

Fifth review
------------

These cases come from a trial of the library in a small routed block, from
runs of its Liberty files and LEF against the kit's own cells, and from
reruns of its benches on the extracted netlists. Findings 30 to 34 come from
reading the plan and the work items drawn from those runs, and findings 35 to
37 from the runs themselves.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 32 27

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Both broken variants of the proof pass. A product of figures never
       prefers a dominated point over the one that dominates it, so an
       archive that keeps dominated points still returns the clean choice,
       and a search that returns the grid's centre passes whenever the centre
       is on the front.
     - serious
     - The proof compares the sweep's archive and the search's archive with
       fronts of its own, and asserts that the search's starting point is
       dominated on the sweep.
     - ``proof:broken_variants`` and ``proof:dur_maj3_1``
   * - 31
     - dur_pgen_2's loop bound was a window on pulse width at tt. A point of
       431 ps passes it and wins on energy times area, but its pulse peaks at
       87.4% of vdd and fails pulse_peak. Re-sizing dur_cfgbit_1 afterwards
       changes the generator's load without re-sizing it.
     - serious
     - Every specification row that can run on one point is a loop bound at
       both corners. Rows with samples run on archive members in the order
       of the choice rule before anything is committed. Loads are sized
       first and their chosen points are part of the generator's cache key.
     - ``sizer:row_bounds`` and ``sizer:sample_rows``. The evaluation
       refuses dur_pgen_2, dur_celem_1 and dur_cfgbit_1 until their rows
       can be run on one point (evaluate-6.3), and the committed point of
       dur_pgen_2 (delay gate 1.15 um) passes ``durable:spec:pulse_peak`` in
       CI.
   * - 32
     - The three mode register copies of EN_BC share D and one voter, and
       the placer pulls them together. Facing across a shared VSS rail their
       storage diffusions are about 1 um apart. One strike that flips two of
       them stops CLKB and CLKC with NRM low, after which every frame is
       outvoted. The spacing test measured dur_cfgbit_1 instances of
       different bits instead.
     - serious
     - Mode register copies get three regions 10 um apart, as discrete bits
       do. The spacing test measures storage nodes of different copies of
       the same voted bit, with a case just under 10 um that must fail.
     - ``block:copy_spacing``
   * - 33
     - A pin that holds its net's Metal2 no longer blocks the crossings of
       other pins, so a crossing 0.1 um from dur_cfgbit_1's D strap was
       counted. The via-blocked fixture blocked only with OBS.
     - serious
     - Every Metal2 and Via1 shape of another net blocks, pin or OBS. A
       second fixture is blocked by another pin's Metal2. The counter reads
       the block's tracks and rows once the block exists.
     - Cases access-1.3 to access-1.6 of ``tests/access.test`` (another
       pin's Metal2, a power pin's Metal2 and another net's Via1 block, the
       pin's own Metal2 does not), and the fault via_blocked_by_pin. The
       block's tracks and rows stand under ``block:dur_sbox``.
   * - 34
     - The evaluation cache was keyed on the cell's sources, the template
       and the point, so a change under layout/, extract/ or access/, or in
       the PDK, left stale figures in the loop log.
     - serious
     - The key is a digest of every file and tool version that an
       evaluation reads, and never of the search or archive code.
     - Cases cache-1.4 (an edit under layout/ changes the key) and
       cache-1.7 (edits to the archive and search code do not) of
       ``tests/cache.test``.
   * - 35
     - The platform's power grid drops a via stack onto each rail where a
       TopMetal1 stripe crosses it, with a Metal2 landing of 1.93 by 0.29 um
       centred on the rail. In the trial block it overlapped the lower
       Metal2 bar of dur_cfgbit_1 (a short to VSS that DRC cannot see) and
       came 0.195 um from the upper bar (eight M2.b errors).
     - serious
     - The template states a Metal2 and Via1 keep-out band 0.43 um deep
       along each row edge (half the rail width plus M2.b), and the layout
       procedures refuse Metal2 and Via1 inside it.
     - Cases template-1.9 and template-2.5 of ``tests/template.test`` (the
       band's depth, from unequal inputs in both orders), layout-9.1 to
       layout-9.9 of ``tests/layout.test`` (Metal2 and Via1 at each edge of
       the band and 5 nm inside it). dur_cfgbit_1 is redrawn with its nearest
       Metal2 0.43 um from a row edge (0.12 um before). The routed block
       stands under ``durable:routed``.
   * - 36
     - Yosys stops on dur_celem_1's statetable (``Can't resolve wire name
       IQ``) and ``abc -liberty`` cannot read either Liberty file, so the
       library cannot be synthesised.
     - serious
     - dur_celem_1 is written as a Liberty latch group. A test reads both
       files as the flow's synthesis does and with OpenSTA.
     - Cases synthesis-1.1 to synthesis-4.6 of ``tests/synthesis.test``.
       The plan's latch form (X's function IQ) gives OpenSTA warning 1121
       and times A to X at zero (synthesis-4.4), so X's function is the
       next state, A&B or IQ with A or B, beside the latch group
       (synthesis-3.3). Plain ``read_liberty`` still stops on dur_pgen_2,
       whose P has no function: ``views:liberty_synthesis`` and the listed
       misses synthesis-2.1 and synthesis-2.2.
   * - 37
     - Figures that cannot be right reached the Liberty files (three-state
       delays of dur_cfgbit_1 down to -1.1 ns, negative input energies per
       cycle), and two benches could not fail as written: the pulse train's
       first-pulse check never fires because D is not at its rail through
       the first slot, and seu_masked's flip count is judged by nothing.
     - serious
     - The characteriser stops on a negative delay or per-cycle energy.
       A bench withholds a figure that its run could not have failed.
     - Rows 38 to 43 below.

Review of the figures
---------------------

The characteriser was run unchanged on the kit's own sg13g2_mux2_1 and
sg13g2_dlhq_1 schematics at tt and compared with the kit's typical Liberty,
the committed Liberty files were screened for signs, and the benches were
rerun on the extracted netlists. Rows 38 to 43 are the faults these runs
found. Each is one part of finding 37.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 32 27

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - dur_cfgbit_1 had negative delays in both Liberty files. The RE to RB
       disable went from +17 ps to -1062 ps across the slews at tt, timed by
       the output's current into a source at mid rail, and the enable fall
       reached -107 ps at 2507 ps and 1 fF, because RE drove the readback's
       nMOS directly and a slow edge turned it on before its 50% point.
     - serious
     - The characteriser stops on a negative delay, transition or energy per
       cycle, naming the cell, arc and index point. A disable is timed as the
       kit's tables are, from the input's 50% point until the output's
       current into the other rail falls to 10%. RE now reaches the
       readback through two inverters, the first near a balanced threshold.
     - Cases char-6.1 to char-6.14 (canned results just past zero, and zero)
       and char-7.1 (an own three-state inverter, positive at every slew) of
       ``tests/char.test``, char-7.2 (the kit's sg13g2_ebufn_2 against its
       typical tables at 1263 ps), char-7.3 (dur_cfgbit_1's RE to RB delays
       from the build), and screen-4.1 of ``tests/screen.test`` on the
       committed files.
   * - 39
     - Input pin energies that could not be right: 0.069 fJ at tt and
       -0.29 fJ at ss for D of dur_cfgbit_1, against 3.0 to 3.7 fJ in
       signoff's run, and rise plus fall below zero at some points on A of
       dur_maj3_1 and dur_celem_1 and on D of dur_plat_1.
     - serious
     - One method for every input pin. In cells with clock pins a write
       comes before each measured edge, so no stack node floats at a value
       left from an earlier run, the supply's charge is integrated by the
       simulator, and leakage is taken from the leakage run's states before
       and after the edge.
     - Case char-8.1 (an input switching 20 fF against C V^2 by hand) of
       ``tests/char.test``, signoff's energy items for D, and screen-4.1.
   * - 40
     - dur_celem_1's X fall energy grew from 13.9 fJ at 1 fF to 39.9 fJ at
       300 fF. The keeper, driven by X, held state low at about 42 uA for as
       long as a heavy load kept X high, which accounted for 25.1 of the
       25.9 fJ of growth.
     - moderate
     - The keeper is gated by A and B (a conventional static C-element), so
       each half conducts only while X and an input agree. The cell grew
       from 7 to 8 sites.
     - Case screen-4.2 of ``tests/screen.test`` (fall energy within 15%
       from the lightest to the heaviest load in both files), the celem_hold
       row, and the fault celem_feedback_cut.
   * - 41
     - Minimum pulse widths of P on dur_plat_1 of 0.457 and 1.075 ns at 516
       and 1263 ps slew. A pulse narrower than its ramp was a plateau at
       width over ramp of vdd, which never reaches 50% below half the ramp.
     - serious
     - A narrow pulse is a triangle of the stated slope whose width at 50%
       is the gap.
     - Cases char-10.1 and char-10.2 (the pulse's shape) and char-10.3
       (dur_plat_1's width at 516 ps against benches/cfgbit_timing) of
       ``tests/char.test``.
   * - 42
     - dur_cfgbit_1's vectors raised PA, PB and PC together, so its only
       rising pulse step rewrote two copies and no per-pin energy could be
       compared with it. The skewed clocks never raise them together.
     - moderate
     - The vectors step PA, PB and PC one at a time, each overlapping the
       next, and the pulse arcs are PB and PC to Q and RB, as these steps
       move them.
     - signoff's logic and arcs checks on the new vectors, and the rows for
       the energies of PB and PC in ``signoff/pending``.
   * - 43
     - Benches that could not fail. pulse.sp ramped D through its first
       slot, so the check on a train whose first pulse already writes never
       fired (a train started at 253 ps printed a margin of 219.2 ps), and
       its pulses reached the rail where the generated pulse peaks at 92%.
       seu_masked did not judge its flip count, cfgbit_modes tried each
       case with one stored value, and celem_hold one disagreement.
     - serious
     - D holds its first value from time 0, the train peaks at the
       generated peak and starts at 0.9 of the width that
       benches/cfgbit_timing measures. seu_masked withholds its figure unless
       every strike flipped the copy it struck. cfgbit_modes runs both values
       in both cases, and celem_hold both disagreements each way.
     - Cases benches-3.1 to benches-3.7 (a start of 253 ps is withheld),
       benches-4.1 and benches-4.2 (a 10 fC strike is withheld),
       benches-5.1, benches-5.2 and benches-6.1 to benches-6.3 of
       ``tests/benches.test``.

Review of the views for a routed block
--------------------------------------

A small block of the library's cells was taken through the ORFS flow of the
ihp-sg13g2 platform. Of its three faults, the synthesis one is row 36 and the
power grid one row 35. The third follows.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 32 27

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - The LEF carried no antenna data, which the router's antenna repair
       reads, and a pin held only the Metal1 shape its label sits on. Pin D
       of dur_cfgbit_1 held one of its four Metal1 bars (0.2667 of
       0.7758 um2), the other three, joined through Via1 and Metal2, going
       to OBS. No LEF was committed.
     - serious
     - A pin holds every Metal1 and Metal2 shape and Via1 cut of the wire
       its label sits on. Inputs carry ANTENNAGATEAREA and outputs
       ANTENNADIFFAREA from the GDS, as the kit's LEF writes them.
       ``make views`` copies the LEF into lef/, which ``rebuilt`` pairs with
       the build.
     - Cases lef-6.1 to lef-6.4 (a pin whose net spans two Metal1 bars),
       lef-7.1 and lef-7.6 (antenna areas against hand sums), lef-7.5 (the
       kit's own cells against the kit's LEF) and lef-8.2 (one changed line
       of a committed LEF fails ``rebuilt``) of ``tests/lef.test``.

Constraint tables
-----------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 32 27

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - PC setup, D falling, tt, 18.6 ps: Liberty 59.1 ps, but a copy holding 1 needs 62.4 ps.
     - moderate
     - Races run from held and flipped copies, worse kept; bisection to 0.25 ps.
     - held-setup-pc, measure-histories (``tests/cfgbit_timing.test``)
   * - 46
     - No document gave the 1 fF output load of the constraint tables, and a heavier load on Q moves dur_plat_1's hold later at slow P edges.
     - moderate
     - README and the cfgbit_timing README state the load.
     - No test, the change is to documents alone.
