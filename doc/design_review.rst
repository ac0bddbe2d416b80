Design review
=============

The plan in Ennet architecture was reviewed once before any design work began.
The review's findings were merged into nine, numbered 1 to 9 below, and the plan
was fixed, so the fix column gives the plan as it now stands. A second review,
made by reading the plan only, added case R2-1, and two smaller points close the
table. The figures in the failing cases come from the reviewers' quick sweeps and
sketches, not from the design, and the design must confirm or refute each of
them. Steps are those of Ennet architecture, Order of work. Where a test or run
is still to come, its pending key is given, and you find it in the list that
``make test`` prints from ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 15 27 10 23 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - There is no VCM window at 1.2 V with the planned mirror sizing.
     - Loads at gm/ID of 5 or less need VSG of 0.72 to 0.77 V. The slack for
       pair and tail is 0 mV at tt and 27 °C, −67 mV at tt and 85 °C and
       −121 mV at ss and 85 °C. The hot corners bind.
     - Blocks the tuning and THD rows.
     - Loads, mirrors and tails at gm/ID of 10 or more at the top of the
       tuning range, and pairs at 12 to 18 at the nominal bias. Every device
       is sized first at ss and 85 °C, one VCM serves all corners, and
       PMOS-input pairs are compared.
     - Run on the schematic, and open. ``python3 -m ennet.design.headroom`` reads
       every margin at 11 corners, both ends of the tuning list and the
       nominal bias, with node z displaced by its swing
       (``doc/reports/headroom.md``). With one VCM of 0.70 V for all corners
       the least margin is 47 mV at the nominal bias (ff_hot, a gm2 flip
       diode), −37 mV at the top (ss_hot, the gm2 flip's PMOS copy) and
       −33 mV at the bottom (ff_hot, the IBIAS diode in weak inversion).
       ``doc/reports/headroom_attempts.md`` records three sizings. The loads,
       flips and tails are sized for gm/ID of 8 to 8.5 at the top rather
       than 10, and PMOS-input pairs were not compared. Key
       ``ennet:headroom``.
   * - 2
     - The tuning range needs 28 to 1 of bias at tt and about 72 to 1 over
       the corners, not 20 to 1.
     - At the nominal bias f0 is 0.76 MHz at ss and 85 °C with the large MIM
       corner and 1.30 MHz at ff and −20 °C with the small. A 20 to 1 list
       reaches only 1.51 MHz at ss_hot and 0.42 MHz at ff_cold.
     - Blocks the tuning row.
     - Pairs in moderate inversion, so that gm follows current (about 20 to
       30 to 1). The fixed bias list is derived from ss_hot and ff_cold with
       5 % margin.
     - On the schematic. The sizing script places the ends of its list by
       the ``ac`` bench on the schematic, 0.63 to 30.3 µA, a span of 48 to 1,
       because the pairs leave moderate inversion at the top. ``tune`` at 11
       corners reads f0_high of 2.095 MHz at ss_hot and f0_low of 0.238 MHz
       at ff_cold, both binding, and Q from 0.708 to 0.725 over the list
       (``doc/reports/schematic.md``). Not run yet on the extracted netlist.
       Keys ``khn:spec:tune_f0_low`` and ``khn:spec:tune_f0_high``.
   * - 3
     - Mirror poles at 10·f0 raise Q and split f0_lp from f0_bp.
     - One pole at 10·f0 in each stage, shared by all of its copies, gives
       f0_lp of 0.940 MHz, f0_bp of 1.058 MHz and Q of 0.787. Two such poles
       in each stage give 0.900 MHz, 1.104 MHz and Q of 0.921. PMOS mirrors
       of L = 4 µm (9.3 MHz) split the two by 14 %. A grid maximum reads
       f0_bp only to ±1.2 %.
     - Blocks the f0 and Q rows.
     - Mirror poles above 25·f0 at every bias and corner. The ``ac`` bench
       prints ``f0_split_pct`` and takes f0_bp from the interpolated −3 dB
       points, and ``tune`` prints ``f0_split_top_pct``.
     - In place now. The review first gave 0.914 MHz, 1.085 MHz and Q of
       0.855 for one pole, which was a calculation error in the review. It
       was found when the ``ac`` bench on the ideal model and a separate
       closed-form calculation of the same loop both gave 0.940 and
       1.058 MHz, and the review was corrected to these figures.
       ``tests/test_ac_method.py`` now runs the ``ac`` bench on the ideal
       model with no pole, with one and with two 10 MHz poles in each stage
       against the closed-form calculation (within 0.2 %), and holds that
       calculation to the corrected figures of the finding within 1 % for
       one and for two poles. Not run yet are ``ac`` and ``tune`` on the
       extracted netlist at tt and ff_hot with a split below 3 %, which come
       with step 5. Keys ``khn:spec:f0_lp``, ``khn:spec:f0_bp`` and
       ``khn:spec:q_bp``.
   * - 4
     - The noise budget counted only the LP copy.
     - Every copy inside the loop reaches LP at unity gain below f0. At gm/ID
       near 5 and L = 1 µm a sketch gave 10.7 nA rms at tt (10.3 to 10.9 nA
       over the corners), 9.7 nA of it flicker. L = 2 µm gives about 7 to
       8 nA.
     - Blocks the noise row.
     - L of about 2 µm on every mirror device at p, z and LP, and a budget of
       8 nA with flicker on its own line. Contributions per device are
       reported at design time and weighed against finding 3.
     - On the schematic. ``noise`` at 11 corners reads 8.52 to 9.23 nA rms
       (``doc/reports/schematic.md``), against the sizing report's estimate of
       7.5 to 7.8 nA, 5.2 nA of it flicker at tt, which leaves out the
       gate-induced noise. The row holds and the budget of 8 nA does not. The
       method check on a resistor and on a diode's shot noise is in
       ``tests/test_bench_methods.py``. Not run yet on the extracted netlist.
       Key ``khn:spec:lp_noise``.
   * - 5
     - The THD budget assumed strong loop suppression.
     - The gm2 pair's HD3 reaches LP scaled by 0.42 at 100 kHz. A 10 µA tail
       steering 5 µA has 1 % open-loop HD3. A sketch gave 1.38 % at tt and
       6.6 % at ss and 85 °C, where the tail left saturation.
     - Blocks the THD row.
     - C2 = 4·C1 and gm2 = 2·gm1, with the gm2 tail at 20 µA (four times the
       signal peak). The x copy into p and the LP copy are drawn alike.
     - On the schematic. The sizing puts the gm2 tail at 11.5 µA, and
       ``thd`` at 11 corners reads at most 0.67 % (ss_hot), against the
       sizing report's estimate of 0.72 % from the pair's 1.28 % open-loop
       HD3 at the swing of node z. The method check on a tanh
       transconductor is in ``tests/test_bench_methods.py``. Not run yet on
       the extracted netlist. Key ``khn:spec:lp_thd``.
   * - 6
     - The supply-current formula left out both flip branches.
     - The draw is 3.5·It1 + 3·It2 + IBIAS, which is 137.5 µA at gm/ID 8. A
       sketch drew 143 µA at tt, so the planned 40 µA of margin is really 7
       to 12 µA.
     - Costs margin on the supply row.
     - The corrected formula gives 105 µA at the starting point. No cascode
       branch is added unless it is budgeted.
     - On the schematic. The sizing counts 60.4 µA at IBIAS = 5.75 µA with
       the corrected formula, and ``supply`` reads 65.2 µA at tt, 8 % above
       the count, and 60.3 to 69.9 µA over the corners. Not run yet on the
       extracted netlist. Key ``khn:spec:idd``.
   * - 7
     - The ``supply`` bench could not run in ``signoff run``.
     - Device probes (``@n.xdut...[vdss]``) fail on the extracted netlist,
       where devices are renumbered. ngspice stops with "no such vector" and
       ``supply.idd_ua`` is missing at every corner.
     - Blocks the supply row in CI.
     - ``supply`` prints ``idd_ua`` from source currents only. Saturation
       margins are read at design time with ``signoff sim --schematic``.
     - On the schematic. ``supply`` reads source currents only, and
       ``signoff run signoff/khn.toml`` prints ``supply.idd_ua`` at 11 corners
       with no ngspice error. The extracted netlist comes with the layout
       (step 5). Key ``khn:spec:idd``.
   * - 8
     - The sensor configuration can never pass.
     - Every row of the sensor's limits is stretch. A trial configuration
       with one stretch row measured gave "no binding row is measured by a
       bench" and SIGNOFF FAIL.
     - Blocks release 2.
     - ``signoff/pts.toml`` adds the sensor's own binding rows (the oscillator
       starts and runs in a window at every corner, the PTAT reading rises
       with temperature, a supply bound holds). It is written only with the
       sensor's benches.
     - Not run yet. ``signoff run signoff/pts.toml`` must judge its spec
       group with no such error, which comes with the sensor (step 8,
       release 2). Key ``ennet:cell:pts_sensor``.
   * - 9
     - A row shown out of reach had no route to a release.
     - A configuration that redefines a locked row with ``out_of_reach`` is
       refused ("needs a name of its own").
     - Process risk.
     - A process rule. The analysis and three recorded attempts go to the
       review, where ``out_of_reach`` is added to the locked row and its
       limits stay unchanged.
     - No test, because the rule applies only when a row is shown out of
       reach. Then ``signoff validate`` runs on the changed limits file,
       followed by ``signoff run --release``.
   * - R2-1
     - The ``tune`` bench does not say which f0 it reports.
     - The plan allows mirror poles at 25·f0. Its figures for 10·f0, scaled
       to 25·f0, give about 0.96·f0 (LP) and 1.035·f0 (BP), a split of 7 %. At
       ss_hot and the top bias, an f0 taken from the BP sweep reads the
       budgeted 2.1 MHz, while the LP phase reaches −90° only near 1.95 MHz.
       ``f0_split_top_pct`` has no limit. These figures were scaled from the
       first figures of finding 3, which were in error, and were not
       simulated. The closed-form calculation of ``tests/test_ac_method.py``
       gives 0.974·f0 and 1.027·f0 for one pole at 25·f0 in each stage, a
       split of 5.3 %, so the case stands with a smaller split.
     - A failing design can pass the tuning row.
     - ``tune`` defines ``f0_high_mhz`` as the lower of the LP (phase −90°)
       and BP (centre) frequencies at the top bias, and ``f0_low_mhz`` as the
       higher of the two at the bottom bias. The tuning row then holds the
       harder definition.
     - Not run yet, because the ``tune`` bench is not built. It comes with
       step 3. The rule stands in the reasons of the pending rows
       ``khn:spec:tune_f0_low`` and ``khn:spec:tune_f0_high``, because the
       locked list takes no new row of the project's own.
   * - S1
     - The published model's f0 depends on the VT temperature.
     - f0 is 266.45 kHz with VT at 300.15 K and 266.6 kHz at 300 K.
     - Minor.
     - The test allows 0.5 %.
     - In place now. ``tests/test_published_model.py`` checks f0 within
       0.5 % of 266.6 kHz and Q within 0.5 % of 1.732.
   * - S2
     - A shell can carry another kit's name.
     - A shell on this machine can carry PDK=sky130A.
     - Minor.
     - Every script sets PDK=ihp-sg13g2 itself.
     - In place now. Every script of the first step sets it.

Transistor-level probe
----------------------

After the review a transistor-level probe of the plan was simulated at all 11
corners with ideal capacitors. Its five cases are below, each with the run of
the project's own sizing that covers it. That run is ``signoff run
signoff/khn.toml`` on the schematic, whose figures ``doc/reports/schematic.md``
gives at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - No.
     - Failing case
     - Fix
     - Run and what it shows on the project's sizing
   * - P1
     - Tails of 10 and 20 µA gave 11.5 to 11.8 nA of LP noise.
     - The bias scale is chosen between noise and THD.
     - ``noise`` at 11 corners. The sizing puts the gm2 tail at 11.5 µA and
       the gm1 tail at 5.75 µA, and the LP noise reads 8.52 to 9.23 nA rms,
       worst at ff_hot. It meets the row but misses the plan's budget of
       8 nA. The sizing report's trade table gives the scale.
   * - P2
     - PMOS mirrors of L = 2 µm split f0_lp and f0_bp to 0.945 and
       1.066 MHz, and even L = 1 µm split them by 5 %.
     - PMOS loads near 1 µm, NMOS flips near 2 µm, the nominal bias set on
       the mean of the two.
     - ``ac`` at tt and ``tune``. With PMOS loads of L = 0.8 µm and the
       capacitors set on the mean, f0 reads 0.978 MHz (LP) and 1.021 MHz
       (BP) at tt, a split of 4.3 %, over the plan's budget of 3 % but inside
       the f0 row. ``f0_split_pct`` is 3.7 to 5.1 % over the corners and
       ``f0_split_top_pct`` 4.8 to 6.6 %.
   * - P3
     - Uncascoded NMOS copies ran 26 to 30 % above their diodes and put
       about −10 µA of DC current on LP.
     - NMOS sinks cascoded, at no extra branch.
     - ``supply`` prints ``lp_dc_ua`` beside ``idd_ua``. Each flip is a
       cascoded mirror whose reference is a cascode diode stacked on the
       mirror diode, so it adds no branch, and LP carries −0.46 to +0.11 µA
       with no input over the corners.
   * - P4
     - THD was 0.64 % at tt, mostly HD2 (0.54 %), from flip copies at a VSD
       of 0.93 V against 0.42 V on their diodes.
     - Every copy held near the VDS of its diode.
     - ``thd`` prints HD2 and HD3. The stacked reference holds the flip
       copies about two gate voltages below VDD. HD2 reads 0.19 to 0.25 %
       and HD3 0.32 to 0.63 %, so HD3 dominates, and THD is at most 0.67 %
       (ss_hot).
   * - P5
     - At the bottom of the tuning range at ff and 85 °C the cascoded sinks
       sat 9 mV past VDSAT, in deep weak inversion.
     - The 50 mV rule stands.
     - Not run on the schematic yet. The sizing report's estimate from the
       gm/ID tables puts the sink and diode margin at −64 mV at ff and 85 °C
       at the bottom of the list. The headroom report over corners and
       tuning ends is to settle it. Key ``ennet:headroom``.

Reading of the floorplan and the hand-over work
-----------------------------------------------

Before the VDTA was drawn, the floorplan and the work on the layout and the
hand-over views were read once more against the first sizing's figures. The
cases below are those of that reading that the VDTA layout covers, each with its
run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - No.
     - Failing case
     - Fix
     - Run and what it shows
   * - L1
     - A block wire on Metal2 or Metal3 that crosses a pair or mirror shorts
       to the row's own gate strips or straps, and LVS fails. Routing round
       every row lengthens the diode-node wires instead.
     - Metal1 to Metal3 belong to the primitives. The VDTA wires on Metal4
       (vertical) and Metal5 (horizontal) over them, and on Metal1 and
       Metal3 only between a cell and the ring of its band.
     - ``signoff run signoff/khn.toml`` passes DRC, LVS and R-C extraction on
       ``vdta``, and ``make klayout-lvs`` matches it with the kit's KLayout
       LVS deck. The wiring refuses two nets closer than 0.21 um on Metal4
       or Metal5 (``tests/test_vdta_layout.py``).
   * - L2
     - The first sizing's split of 4.3 % at tt already misses the plan's
       3 % budget, which asks for mirror poles near 47·f0, so a layout read
       that triggered on the budget would send the search to the layout.
     - The budget stays at 3 %. The layout's own cost is judged by how much
       the split grows over the schematic's (0.5 points) and how much Q moves
       (2 %).
     - ``make vdta-read`` puts the extracted VDTA into the biquad and runs
       ``ac`` at tt, see ``doc/reports/vdta.md``. The split grows from 4.30
       to 4.44 % and Q by +0.18 %. A first lane table (the layout of commit
       bddaea0, read the same way), with each diode trunk 0.6 um from an
       output's trunk, gave 4.55 % and +0.39 %, and 9 fF from FA2 to XN
       alone. The diode lanes were moved 1.2 um clear of
       the outputs, which the layout test now holds. The split against the
       3 % budget is left to a later sizing study.
   * - L3
     - A Verilog-A model whose gm follows IBIAS by one exponent misses the
       ends of the tuning list, since the local slope falls as the pairs
       leave weak inversion.
     - gm1 of the model is tabulated in ln IBIAS through every point of the
       ``tune`` bench, and a pole on each stage and a resistance in series
       with C2 follow the bias from the same points.
     - ``make model-check`` runs ``ac`` on the model and on the extracted
       biquad at tt at the nominal bias and both ends of the list. The
       largest difference is 0.02 % (Q at the lowest bias), and the tests in
       ``tests/test_model.py`` fail a model moved 6 % in f0 and pass one moved
       4 %.
   * - L4
     - The sensitivity breakdown needs a prediction at the pair's own VDS,
       which the gm/ID tables do not hold, and operating-point probes work on
       the schematic only.
     - One more gm/ID sweep at the pair's own VDS and VSB, and the schematic
       and extracted S side by side, their difference charged to the layout.
     - ``make sensitivity`` writes ``doc/reports/sensitivity.md``. At tt the
       gap of 0.097 between the table's 0.790 and the extracted 0.694 falls
       mostly on the tails, which follow IBIAS at 0.927 (58 % of the gap),
       then on the excess phase (25 %), the pairs' own VDS and VSB (6 %),
       their gm against their tails (8 %) and the layout (3 %).
   * - L5
     - The datasheet's f0 against IBIAS and the model comparison at both ends
       of the list need figures that no bench printed, and no deck wrote
       curves.
     - The ``tune`` bench prints ``f0_lp_K``, ``f0_bp_K`` and ``q_K`` at each
       point. The ``ac`` and ``noise`` benches write their curves with
       ``wrdata`` into their run folders, read from one ``signoff sim
       --corner tt`` run of each.
     - ``make datasheet`` regenerates ``doc/datasheet.md`` and its plots in
       ``build/datasheet/`` and fails if any figure differs from the committed
       one by more than 1 % (``tests/test_datasheet.py``).

Reading after the extracted biquad
----------------------------------

After the biquad was signed off after extraction, the plan's remaining steps
were read against what ``signoff run`` already does and against the extracted
figures. Rows E1 to E5 of that reading are below, each with the run that covers
it. Rows E6 and E7 belong to the sensor work that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - No.
     - Failing case
     - Fix
     - Run and what it shows
   * - E1
     - Own LU.b and wide-metal spacing scripts would repeat rules that the
       kit's KLayout deck already executes in ``signoff``'s drc.
     - The two scripts left the plan and their pending rows were dropped;
       ring continuity stays the one own layout check.
     - The drc logs of ``signoff run signoff/khn.toml --only drc,lvs,pex`` at
       ea466d7 name LU.b, M1.e to M5.f, TM1.b, TM2.b and TM2.bR, and the
       README's list of layout rules cites them. DRC passes on both cells in
       ``signoff run signoff/khn.toml`` at bdd6e24.
   * - E2
     - The extracted biquad at ss_hot and 1.14 V read f0 at the top of the
       list 1.997 MHz and Q 0.662 (ea466d7): the top had no headroom.
     - The list cut from 48 to 1 to 27.7 to 1: pairs at gm/ID 20 at the
       ss_hot top, tails 8 um long, loads and cascodes 0.6 um long.
     - ``signoff sim signoff/khn.toml tune --corner ss_hot --at
       vdd=1.14,1.26`` on the extracted biquad at bdd6e24: f0 of BP at the
       top 2.083 MHz at 1.14 V and 2.182 MHz at 1.26 V, Q 0.669 to 0.709.
       ``make headroom`` at bdd6e24: least margin 52 mV at the top of the
       list (it was −37 mV), 48 mV at the nominal bias and −21 mV at the
       bottom (it was −33 mV); ``ennet:headroom`` stays pending (row E4).
   * - E3
     - Pairs at gm/ID ≥ 20 at the top of a short list are much wider, which
       costs THD, area or the split.
     - The pairs' gm/ID at the top is a variable of the sizing's second
       trade table (14 to 22), chosen at 20.
     - ``doc/reports/sizing.md`` (the sizing at 599aeac with the tree of
       bdd6e24): the pair is 9.7 um a finger at L = 0.6 um, THD estimate
       0.80 % at ss_hot. After extraction (``signoff run
       signoff/khn.toml`` at bdd6e24) THD is 0.885 % at ss_hot against the
       row's 1 %, the split at tt 1.24 % and the area row missed at
       91252 um² (``ennet:stretch:khn_area``).
   * - E4
     - A shorter span lifts the bottom of the list only logarithmically, so
       sizing alone moves the headroom miss from one end to the other.
     - Three attempts and an analysis in
       ``doc/reports/headroom_attempts.md``: at the ff_hot bottom the
       flips' diodes sit in weak inversion with VGS below the model's
       VDSAT, and a low-voltage cascode bias would need its gate node near
       0.36 V there, which a weak-inversion diode cannot give.
     - ``make headroom`` on all 99 points at bdd6e24: the bottom of the list
       reads −21 mV (Xvdta/Xflip2a diode, ff_hot), so ``ennet:headroom``
       stays pending with that figure.
   * - E5
     - Wire resistance in series with C2 cancels part of the f0 split, and
       a compacted floorplan moves exactly those wires, so the area work
       can undo row 1's margin under mismatch.
     - The split is held by design: a feed-forward capacitor of 415 fF
       from p to z puts a zero at gm1/Cff that follows the bias as the
       mirror poles do, the z and VSS spines are 1.5 um wide so that less
       of the lead comes from wire resistance, and the nominal IBIAS is
       trimmed by 1.008 on the extracted biquad so that f0_lp and f0_bp
       lie either side of 1 MHz. The mismatch study by device group found
       no one group that dominates, so no device was enlarged.
     - ``signoff run signoff/khn.toml`` at a5320fc: SIGNOFF PASS, f0_lp
       0.9993 MHz and f0_bp 1.0006 MHz at tt, a split of 0.12 % (1.92 %
       at f87e3e0), Q 0.706 at tt, tune_q_min 0.685 at ss_cold and
       tune_f0_high 2.101 MHz at ss_hot. The probes behind the capacitor
       and the spines are in the extracted split report, section The f0
       split and the feed-forward capacitor. The mismatch study
       (``python3 -m ennet.design.mismatch`` at a5320fc) gives the
       loads of the two stages, the bias mirror and the first flip each
       18 to 26 % of the f0_lp variance, which 40 samples do not tell
       apart. ``make yields JOBS=4`` at a5320fc: 300 of 300 samples of
       ``ac`` at tt hold both f0 inside 0.95 to 1.05 MHz (f0_lp 0.964 to
       1.032 MHz, σ/µ 1.16 %; f0_bp 0.965 to 1.034 MHz, σ/µ 1.19 %; 300
       of 300 at f87e3e0 with f0_lp 0.952 to 1.022 MHz).

Reading after the span redesign
-------------------------------

After the span redesign, the extracted biquad was measured on a clean clone
and the plan gained its area breakdown. Rows H1 to H3 and R3 of that reading
are below, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - No.
     - Failing case
     - Fix
     - Run and what it shows
   * - H1
     - 300 mismatch samples of ``thd`` at ss_hot read 0.80 to 1.07 %, 5 of
       them above the row's 1 %, since mismatch adds HD2 to the 0.85 % of
       HD3.
     - The count is reported beside the row and the compact layout must
       not raise it. The device whose mismatch dominates HD2 was not
       enlarged.
     - ``make yields JOBS=4`` at a5320fc (``signoff sim signoff/khn.toml
       thd --corner ss_hot --samples 300``): 297 of 300 samples at or
       under 1 %, THD 0.795 to 1.025 % (sample 142 the worst), against
       0.855 % without mismatch. On the layout of f87e3e0 it was 294 of
       300 (0.82 to 1.065 %), and 295 of 300 at 9cb6226. The finding
       stays open: three samples remain above the row.
   * - H2
     - The layout was 91252 um² against the stretch row's 60000: a ring of
       34 full-size dummy units, and a bias mirror in one row 152 um wide.
     - The bias mirror folded into eight common-centroid rows with the
       IBIAS diode at the centre and its 8 um gates kept, a dummy frame
       2.4 um wide in place of the ring, and the VDTA one column 41.0 by
       140.4 um beside an array of 273.2 by 147.0 um.
     - ``signoff run signoff/khn.toml`` at f87e3e0: SIGNOFF PASS with the
       area row met at 46922 um² (4 % above the aim of 45000), every
       binding row met after extraction at 11 corners and 40 samples, and
       the gm2 fault caught. The measured S at tt is 0.833 (0.832 before).
       ``ennet:stretch:khn_area`` left the pending list.
   * - H3
     - At the ff_hot bottom of the 27.7 to 1 list the flips' diodes sit at
       a VGS of 111 mV against a VDSAT of 132 mV, and no sizing or cascode
       bias reaches 50 mV there.
     - The headroom row stands with its best figure and the recorded
       attempts. Attempts 1, 2 and 3b now have their sizing files and one
       command each (Saturation margins: attempts, section Attempts for a
       span of about 20 to 1).
     - ``make headroom`` in ``.ci/run`` at 0c21381: −21 mV at the bottom
       of the list (Xvdta/Xflip2a diode, ff_hot), and −20 mV with the
       sizing of the feed-forward capacitor (``python3 -m
       ennet.design.headroom`` at a5320fc); ``ennet:headroom`` stays
       pending.
       The attempts' own runs at d889ac8 read −20, −21 and −18 mV there.
   * - R3
     - Placing the array over the VDTA leaves no layer for the VDTA's
       crossings, and a shield would short the HP bus to VSS.
     - Not needed for the row: the array stands beside the VDTA and no
       layer is shared over either outline. The array over the VDTA, with
       R3's layer plan, would take the box to about 40160 um² and was not
       drawn.
     - LVS (netgen in ``signoff`` and the kit's KLayout deck) and R-C
       extraction of the compacted biquad at f87e3e0 pass.

Reading of the fourth-order low-pass
------------------------------------

The low-pass is built on the schematic from two generated sections, and
rows L1 to L5 of the shared design review's reading of it are below, each
with the run that covers it. The low-pass has no layout yet, so every
figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - No.
     - Failing case
     - Fix
     - Run and what it shows
   * - L1
     - Each section's gm2 HD3 reaches LP weighted by about 3ω/(Q·ω0), and
       the two add in phase, so two sections of the biquad's gm2/gm1 read
       about 1.6 % THD at ss_hot, and the low-Q section carries about 70 %
       of it.
     - The sizing takes gm2/gm1 as an input. The low-Q section takes four
       units of every gm1 device in its gm2 stage (gm2/gm1 = 4, C1:C2 =
       10:135), and the high-Q section keeps the biquad's 2.
     - Three attempts at bd5c7c0 (the low-pass report, section Attempts
       for noise, distortion and supply): THD at ss_hot 1.467 % at
       gm2/gm1 = 2, 0.946 % at 3 and 0.782 % at 4. The attempts give the
       low-Q section 66 % of the HD3 at 2 and 32 % at 4, and that split
       predicts the third attempt within 1.9 %. ``signoff run
       signoff/lp4.toml`` at bd5c7c0: THD at most 0.782 % over the 11
       corners on the schematic.
   * - L2
     - With the low-Q section first, the high-Q section's noise reaches LP
       unfiltered, and a larger gm2 tail brings the noise to the row.
     - The high-Q section comes first. The noise is read at ff_cold beside
       THD at ss_hot on each attempt.
     - ``signoff run signoff/lp4.toml`` at bd5c7c0: LP noise 14.87 nA at
       ff_cold and 14.40 nA at tt, against the row's 15 nA and the plan's
       budget of 13.5 nA, which is not met. Attempt 3 (gm2/gm1 = 3) reads
       13.74 nA with THD 0.946 %. The largest input near f3 for 1 % THD
       is in the low-pass report, section Largest input near the
       cut-off.
   * - L3
     - Halving section 2's C2 moves f0 with Q, so a fault on the peaking
       row would not be caught.
     - The fault ``lp4_c_swap`` swaps the high-Q section's C1 and C2 unit
       counts (20:25 to 25:20), which keeps C1·C2 and raises its Q by
       1.25.
     - ``signoff run signoff/lp4.toml`` at bd5c7c0: the fault is caught by
       the peaking row on the schematic, 0.62 to 0.84 dB over the 11
       corners (0.84 dB at ff_cold), against the probe's 0.79 dB at tt.
   * - L4
     - f3 moves by about 0.6 times each section's Q error, and the Qs move
       over the tuning list, so the biquad's f0 margins do not carry over
       to f3.
     - Each calibration round of the sizing chooses the unit counts again
       for the Q that the bench reads, so each section's Q is centred at
       tt within the 2 % that the counts allow. The tuning row is judged
       on the cascade's f3.
     - ``python3 -m ennet.design.lp4_sections`` at bd5c7c0: the high-Q
       section's Q runs from −3.2 % (ss_hot, lowest bias) to +3.3 %
       (ff_cold, highest), the low-Q section's from 0.0 to +1.7 %. f3 is
       0.2362 MHz at the ff_cold bottom and 2.115 MHz at the ss_hot top,
       and peaking stays at or under 0.060 dB and the gain at f3/2 at or
       above −0.089 dB at every point. Q2 was not set high on purpose,
       since the top of the list keeps 0.115 MHz.
   * - L5
     - A resistor-degenerated gm2 pair changes gm2/gm1 fifteen-fold in
       gm·R over the list and fails the tuning rows.
     - No source resistor. gm2/gm1 is set by unit copies of the gm1 stage's
       own devices, so it holds at every bias.
     - ``signoff run signoff/lp4.toml`` at bd5c7c0: peaking at most
       0.060 dB and the gain at f3/2 at least −0.089 dB over the tuning
       list at all 11 corners.

Reading of the extracted low-pass in CI
---------------------------------------

The low-pass is signed off after R-C extraction in CI, and rows T1 and T2 of
the shared design review's reading of the extracted low-pass in CI are below,
each with the run that covers it. Rows T3 to T5 belong to the sensor and to
the pending list, and are taken up with the sensor. Row D1 is of the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - No.
     - Failing case
     - Fix
     - Run and what it shows
   * - T1
     - KLU, like the default solver, converges from its zero start only
       through gmin stepping, so a point converges by the circuit's grace,
       and the two solvers differ in the last printed digits.
     - Every bench runs through ``python3 -m ennet.opstart``. It solves the
       schematic at the run's corner, sample and nominal bias and starts the
       extracted netlist from a ``.nodeset`` of every net. A bench that sweeps
       the bias sweeps the extracted netlist itself from the nominal bias to
       both ends of its list (a DC sweep, each step from the one before) and
       starts every point from the sweep's voltages there. KLU takes a pivot
       threshold of 0.1 and every bench ``reltol=1e-5``. A fallback to gmin
       stepping is counted and printed as ``op_fallbacks``.
     - ``signoff run signoff/lp4.toml`` and ``signoff run signoff/khn.toml``
       by hand on the tree of the commit that brought this row, before it
       was committed, with ``-j 5`` and ``-j 3``: every operating point
       converged from its start (``op_fallbacks = 0``) in the 106 runs of
       each block (95 of the sign-off and 11 of its fault), the 99 points of
       the low-pass's ``tune`` list and the 121 of the biquad's among them,
       and no KLU run was run again (``klu_retries = 0`` in 84 of each).
       Both runs ended SIGNOFF PASS. The comparison with the default solver from zero at
       tt, sf_cold and ss_hot is in the extracted low-pass report, section
       The operating point on the extracted netlist.
   * - T2
     - The low-pass's R-C sign-off costs about 67 core-minutes with KLU on
       three benches only, and brings CI near its 60-minute limit.
     - The start above takes the operating point out of nearly every run,
       and KLU with its pivot threshold runs the THD transients too, so both
       blocks' ``ac``, ``response``, ``tune`` and ``thd`` take KLU and
       ``noise`` and ``supply`` the default solver.
     - ``.ci/run`` on a clean clone of 0a8b89d on two cores
       (``taskset -c 0,1``, an empty HOME): green in 1972 s (32.9
       minutes), with the low-pass's sign-off after extraction (spec 861
       s, faults 102 s) and the biquad's (spec 346 s, against 752 s at
       70910cd). The README gives each bench's share.
   * - D1
     - The datasheet did not say that every figure assumes an ideal,
       noiseless VCM, nor the bias at which the THD rows hold.
     - Both VCM pin rows and both THD rows say so.
     - No new bench or simulation.
