Design review
=============

Reviewers who had no part in the plan worked cases through it before any cell was drawn, and the
plan was changed where a reviewer could show a failing case. The first table holds those findings
in our words. Each row gives the case that broke the plan, how serious it is, what we changed or
why we changed nothing, and the test or run that covers it. Where that test is not built yet, the
row names its key in ``signoff/pending``, so the gap stays visible until the test lands.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan assumed a VBE of 0.85 V. The kit model gives 0.94 V in the wcs model at -40 C,
       so a two-level stack needed 2.41 V from a lowest supply of 2.375 V. A latch at that supply
       put up to 0.65 V of forward VBC on its current source when cold, while the hot slow corner
       showed only 0.27 V and hid the problem.
     - High
     - VCC is 3.2 V with 5% tolerance, and the headroom rule takes every term at its worst case
       (Vmin(2) is 2.97 V against 3.04 V). Every one-level pair has a 900 ohm level shift above its
       current source. The soa and swing rows also run at -40 C and 125 C at both supply limits.
     - The soa and swing benches on the extracted cells over that grid (``doc/cells.rst``,
       Benches): the worst forward VBC is 0.354 V and the least swing 279.6 mV. The level-shift
       resistor ``XRS`` in ``cml_buf_1`` and ``cml_bufef_1``. Pending:
       ``library:deck:stack_depth``.
   * - 2
     - The reference current came from a resistor to VCC, so it followed VCC minus two VBE. The
       swing fell to 212 mV cold at the low supply and rose to 412 mV hot at the high supply, where
       the top pair reached 0.41 V forward VBC.
     - High
     - A bandgap-style voltage across rppd of the same kind as the loads sets the reference, and
       the swing must stay between 250 mV and 400 mV at every corner, temperature and supply. The
       bias cell must start by itself from a supply ramp.
     - ``cml_bias_1`` sets the tails from a bandgap-style voltage across rppd, and the
       ``swing_min`` and ``swing_max`` rows hold on the extracted cells with VB from it: 279.6 mV to
       314.8 mV over both corners, -40 to 125 C and 3.04 to 3.36 V. The tail bench starts the cell
       from both supply ramps at every point (``doc/cells.rst``, Benches).
   * - 3
     - Bit 0 had its carry output on the top edge. Bit 1, flipped in y to share the rail, showed
       its own carry output on the same edge, so two outputs were shorted and the next carry
       inputs floated. A deck that compares only pin offsets passes this.
     - High
     - Slice-edge pins sit on the left and right edges only, slices tile left to right, and a
       facing pair of edge pins must be an output against an input.
     - Pending: ``library:deck:slice_edges`` and ``library:fault:facing_outputs``.
   * - 4
     - When ``cml_bufef_1`` drove the D input of a latch, the upper emitters fell to 0.75 V and the
       conducting clock transistor saw 0.87 V forward VBC at 0.10 V VCE. The output still swung
       283 mV, so the datasheet delays would have looked plausible and been wrong.
     - High
     - A plain buffer ``cml_buf_1`` with level-0 outputs was added, and every input is driven from
       the buffer of its own level.
     - The swing and soa benches drive every level-0 input from ``cml_buf_1`` and every level-1
       input, the latch clocks, from ``cml_bufef_1``. There a latch's clock transistor reaches at
       most 0.144 V of forward VBC, and the worst forward VBC of any HBT is 0.354 V
       (``doc/cells.rst``, Benches). Pending: ``library:doc:datasheet`` and
       ``library:deck:stack_depth``.
   * - 5
     - Tails, emitter nodes and conducting collectors all carry 1 mA, while at the kit's ratings
       (1 mA/um for Metal1 and 2 mA/um for Metal2 at 105 C) a 0.16 um Metal1 wire carries 0.16 mA
       and a 0.32 um Metal2 track 0.64 mA. No deck, neither the kit's nor ours, looked at current
       density.
     - High
     - Each recipe holds the worst DC current of every net from an operating point at 3.36 V. The
       router sizes widths and via counts from the kit ratings halved for 125 C, and a deck checks
       the result.
     - The slicegen unit tests ``via_count_steps_at_rating`` and ``width_follows_current``
       (``crates/slicegen``) and the net currents in each recipe. Pending:
       ``library:deck:current_density`` and ``library:fault:one_track_1ma_net``.
   * - 6
     - The plan's step estimates added up to 224 core-minutes, which is 112 minutes on a 2-core
       machine against the 60 allowed. Characterisation alone was near 6,500 runs, and the
       critical-charge study of a whole slice was not counted.
     - High
     - The budget is 120 core-minutes. Each table is one ngspice session using ``alter``, delay
       grids are 4 by 4 with setup and hold at 2 by 2 points, and the critical-charge study uses
       one latch with its extracted neighbours.
     - The step times that ``.ci/run`` prints. Its run on a clean clone of commit 10af600 with an
       empty HOME, pinned to two cores with ``taskset -c 0,1``, took 2015 s of wall time, 34
       minutes: generator build 168 s, device PCells 5 s, the recipe current check 43 s, cells 1 s,
       extraction 5 s, characterisation by charlib at both corners 617 s, the routed block 121 s,
       tests 230 s and ``signoff run`` 825 s, of which the spec benches took all 825 s, logic 542 s
       and arcs 325 s in parallel. charlib's ngspice sessions took 7.5 core-minutes at tt and 12.2
       at slow. Two cores give at most 67 core-minutes in that time, against the budget of 120, and
       the critical-charge study and the decks are not built yet.
   * - 7
     - The 1.6 V collector-emitter limit is the typical BVCEO, and the specification's minimum is
       1.4 V. A one-level current source reached 1.41 V to 1.52 V.
     - Medium
     - No change to the limit, because no base in the library is fed from a high impedance and
       BVCEO is an open-base figure. The 1.4 V figure is printed as a stretch row that lists every
       device above it, and one-level cells carry the level shift of finding 1.
     - The ``vce_max`` and ``vce_bvceo_min`` rows on the soa bench. The binding row holds at
       1.518 V, and the stretch row is missed by the latches' current sources and five HBTs of
       ``cml_bias_1``, listed as ``library:stretch:vce_bvceo_min``.
   * - 8
     - The reference transistor of the bias cell had its collector at VB plus the helper's VBE,
       which is 1.65 V at tt and up to 1.77 V at -40 C.
     - Medium
     - About 300 ohm in series with the reference collector, and the soa bench runs on the bias
       cell as well. The cell as built has no diode-connected reference. Its reference XQ1 is fed
       through 2.25 kohm from a node one VBE above VB.
     - The soa bench on the extracted ``cml_bias_1``: XQ1 reaches at most 1.501 V (slow,
       3.04 V, -40 C), under 1.6 V and above the 1.4 V stretch figure.
   * - 9
     - The rail budget counted a single row, but two flipped rows share each rail. Two facing
       flip-flops already put 2.0 mA on a segment rated for 1.8 mA. That rating holds at 105 C
       while the slow corner runs at 125 C, and a full accumulator bit row needs 6 mA or more.
     - Medium
     - Both rails get a TopMetal1 twin, ratings are halved for 125 C, and the template study sets
       strap pitch and via count from the worst current of both rows.
     - The rail and strap calculation in ``doc/slice_template.rst``. The routed block
       ``cml_register`` of ``make block`` draws that grid, and ``flow/grid_check.py`` finds on its
       DEF 33 straps on 3 rails, at most 25 sites apart and 12 sites from the row ends, each with
       9 cuts of Via1 to Via4 and 3 TopVia1, and TopMetal2 feeds of six TopVia2 at most 71.36 um
       from the row ends. Sign-off's routed check passes DRC and LVS on its GDS. Both are from the
       clean-clone CI run of commit f660850. Pending: ``library:deck:current_density``.
   * - 10
     - In ``cml_xor2_1`` the two upper pairs drive Y and Y_N with crossed polarity, so their
       collector wiring cannot mirror about two axes without a short. The hold pair of the latch
       has the same problem.
     - Medium
     - Devices are exactly symmetric, and so is each pair's wiring up to the first via that leaves
       its window. Beyond that the complementary collector nets are compared by extracted
       capacitance, and a mismatch above 5% is listed.
     - Pending: ``library:deck:pair_symmetry``, ``library:fault:hbt_off_mirror`` and
       ``library:deck:collector_spacing``.
   * - 11
     - With one or two inputs high the majority output falls to a third of the swing, 100 mV or
       71 mV cold. A wcs pair steers only 92% of its tail at 100 mV and 27 C.
     - Medium
     - That output alone gets an 80 mV floor, the full swing keeps its upper limit, and a bench
       shows that the following latch resolves the reduced carry at the slice clock rate.
     - Pending: ``library:cell:cml_maj3_1`` and ``library:bench:carry_latch``.
   * - 12
     - A held latch at 1 mA flipped between 16 fC and 25 fC depending on node load. Striking the
       low node gave no upset up to 540 fC, so half the bisections would never decide, and an
       undecided result counts as a failure.
     - Medium
     - Each node is struck only while it is high, a node that survives 500 fC is reported as above
       that ceiling, and the target is 15 fC with the hand estimate (tail current times fall time)
       written beside it.
     - Pending: ``library:bench:qcrit`` and ``library:study:qcrit``.

Accumulator and bias cases
--------------------------

A second review worked four cases through the accumulator, its bias and the block. Cases 1, 2 and 4
concern parts that are not built yet, so each is held by rows in ``signoff/pending`` that carry the
rule it added. Case 3 is now covered by the tail bench. Cases 1 and 2 were run on a clock-level model of the slice, ``doc/studies/pipeline_phase.py``,
which has a bit for each column with its AND, sum latch and carry latch and treats each latch pair
as one register per clock. The figures below are what ``python3 doc/studies/pipeline_phase.py``
printed, and ``tests/test_pipeline_phase.py`` holds them as tests. The model is not the Release 3
bit-true model ``accmodel``.

.. list-table:: Accumulator and bias cases
   :header-rows: 1
   :widths: 3 20 44 11 22

   * - No.
     - Case
     - What we found
     - Status
     - Pending rows
   * - 1
     - Without skew flip-flops the four outputs of the slice never form one phase word.
     - The model gives the review's sequence 0, 3, 2, 1, 4 against the ideal 2, 3, 4, 5, 6 (start
       1, increment 1), and no single latency from 0 to 8 matches whole words. A per-bit compare
       passes with latency k on bit k while the increment is steady, which is how a wrong phase
       could pass, and fails once the increment changes or holds (64 clocks, seed 1). With k
       flip-flops ahead of bit k and 3-k after it, every word matches at latency 3, and an 8-bit
       chain skewed over its whole width matches at latency 7. That is three flip-flops per bit,
       and the template study's row current must include them.
     - Not built yet, listed
     - ``library:rule:phase_skew``, ``library:model:accmodel``, ``library:block:slice4``
   * - 2
     - The slice cannot be brought to a known phase after power-up.
     - Sum latches that power up at 0101 stay at 5 with the increment gated off, and with an
       increment of 3 the skewed slice stays 5 ahead of an ideal accumulator started at 0. A clear
       that gates the fed-back sum, the carry input and the increment brings all 512 sampled
       power-up states (seed 1) onto the ideal after 3 clocks. It must also gate the increment
       ahead of the skew flip-flops, otherwise their power-up contents reach the sum after the
       clear. Two clocks leave one such flip-flop in bit 3.
     - Not built yet, listed
     - ``library:rule:sync_clear``, ``library:model:accmodel``, ``library:block:slice4``
   * - 3
     - Bias start-up is never tested cold, where headroom is least.
     - The tail bench ramps the supply from 0 V in 1 ns and in 10 us with no initial condition at
       -40, 27 and 125 C and 3.04, 3.2 and 3.36 V at both corners, with a full row on VB, on the
       extracted cell. Every ramp settles (``startup_failures`` 0), and the soa and swing rows hold
       with VB from the same cell. The cell switches on at 2.85 V of supply at -40 C, only 0.17 V
       below the lowest supply.
     - Covered, with the start-up margin listed
     - ``library:stretch:bias_switch_on``
   * - 4
     - VB cannot reach every row of a block and stay inside its bias track.
     - The case follows from the plan as written. A slice spans several bit rows and bias_track
       allows no vertical VB wire between them. It affects the template. The template study keeps
       VB confined to its own row, and the plan is one bias cell per row with its own VB net, a
       filler cell for placement gaps, VB excluded from signal routing and bias_track run on the
       routed block. The routed block ``cml_register`` has two rows, each starting with its own
       cml_bias_1, with fillers in every gap. Each row's VB is a special net that the routers
       leave alone. In the clean-clone CI run of commit f660850, ``flow/vb_check.py`` found 17 VB
       pins on 2 nets in 2 rows, each net holding one bias cell and no wire, with the track
       unbroken along both rows. Sign-off's routed check passed DRC and LVS.
     - Covered by the routed block; the bias_track deck is still listed
     - ``library:deck:bias_track``

Rails, feeds and bias after the bias cell
-----------------------------------------

A later review of the slice template, the block flow and cml_bias_1 found four faults, numbered
13 to 16 as in the section "Review of the rails, feeds and bias after the bias cell" of the design
review of the architecture. Issues 14 and 15 repair them, and
until they land each stays in ``signoff/pending``.

.. list-table:: Rails, feeds and bias
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Straps are spaced for current spread evenly along a rail, but it enters at resistor heads.
       The two bias cells of cml_register put 2.99 mA on the shared VCC rail at one x, and the
       Metal1 piece to the next strap carries 1.85 mA against 0.90 mA.
     - High
     - A strap by every heavy tap, and a check that splits each tap's current between its nearest
       straps.
     - Pending: ``library:rule:strap_by_heavy_tap``.
   * - 14
     - The feed placement cannot build a row longer than 400 sites.
     - Medium
     - The feed count from the row width, and the end checks on the first and the last feed only.
     - Pending: issue 15, block runs with rows of 390, 400 and 428 sites.
   * - 15
     - The VB drop along a row has no limit. At slow, 3.04 V and 125 C the far tail falls to
       0.843 mA at 44 tails.
     - Medium
     - A stated largest number of tails and track length per bias cell, held on every block.
       33 tails and 536.16 um (doc/slice_template.rst, Row limit).
     - The tail bench's ``far_tail_current`` row at every point, and ``flow/vb_check.py`` with
       the cases ``count_past.def`` and ``length_past.def``.
   * - 16
     - VB oscillates at 6.8 GHz with extracted cells on its track, which the row load in the
       benches does not show.
     - High
     - 1 pF of kit MIM capacitor through 100 ohm from each of ``d`` and ``d2`` to VEE in
       cml_bias_1, which grew from 100 to 127 sites (doc/cells.rst, Stability of the bias loop).
       The row load was rebuilt to match the VB impedance of 32 real cells within a factor of 1.2
       and 15 degrees up to 20 GHz (``make rowload``).
     - The ``vb_damping`` and ``vb_ring`` rows of the stability and ringdown benches over four
       loads of extracted cells at every point, the case above among them, and the fault
       ``bias_no_compensation``, which takes the compensation out. Its own test
       (``tests/test_stability_figures.py``, FindingSixteenTest) must then find the case above
       past the 1 mV of ``vb_ring``.
       In ``signoff sim`` of both benches on this change the least damping is 0.639 (tt,
       3.04 V, -40 C, the cluster of latches of finding 17) against at least 0.4, and the largest
       ring 0.80 uV against 1 mV. Without the compensation the case above rings 182 mV peak to peak.

Review of the bias compensation
-------------------------------

The compensation of cml_bias_1, the stability and ringdown benches, the row limit and the rebuilt
row load change the bias scheme, so one reviewer who had no part in them worked cases through the
change. The reviewer read the change and wrote 361 short ngspice decks of its own on the extracted
cells (AC sweeps, supply steps and ramps, kicks of 2 fC and 200 fC, and a transient pole fit for
every AC figure it quoted). It found no fault of high or medium severity. On the cluster of finding
16 the damping stays at 0.68 to 0.81 with the capacitors cut to 8 um of width (about 0.3 pF) and
falls to 0.30 at 4 um. The least damping over 192 AC runs of sixteen loads, at both corners, -40, 27
and 125 C and 3.04 and 3.36 V, was 0.671, and 84 runs with the capacitors 10% low and the resistors
at both corners gave at least 0.666. VB followed a 50 mV step of VCC by at most 3.8 mV with 0.15 mV
of overshoot, where the uncompensated cell peaked at a gain of 1.02 from VCC to VB near 6 to 11 GHz.
The far tail at the limit matched the tail bench to 0.1 uA.

.. list-table:: Findings on the bias compensation
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The bench's loads did not hold the worst legal load. Eight cml_latch_1 on the pin at tt,
       -40 C, 3.04 V gave a damping of 0.671 at 20.3 GHz, and sixteen cml_buf_1 0.675, where the
       bench's least at that point was 0.758.
     - Low
     - A fifth load, the cluster of finding 16 built of cml_latch_1, in
       ``flow/stability_loads.py``. The docs no longer claim that the loads bound every row.
     - The ``vb_damping`` and ``vb_ring`` rows at load 5 over the locked grid (least damping
       0.639 at tt, 3.04 V, -40 C, and a ring of 0.80 uV at slow, 3.04 V, 125 C).
   * - 18
     - The ring row catches only a loop that keeps ringing. With the capacitors cut to 2 um of
       width (75 fF) and the cluster at tt, 3.2 V, 27 C, the damping is 0.092 at 6.26 GHz, and the
       ring 2 ns after the kick is 0.0044 mV, 220 times under the row.
     - Low
     - None to the ring row, which stays as the issue gives it. The damping row fails that loop.
     - ``tests/test_stability_figures.py`` runs the same weakness with the capacitors cut to
       1 um (damping 0.0909) and checks that ``vb_damping`` fails and ``vb_ring`` passes it.
   * - 19
     - At the commit the reviewer read, ``signoff/pending`` still listed the stability bench as
       not built, finding 16 stood as pending here, and ``doc/cells.rst`` had no hand calculation
       of the fix, its figures or its cost in settling.
     - Low
     - Done in the same change (doc/cells.rst, Stability of the bias loop). The reviewer measured
       VB within 1% 3.6 ns to 7.7 ns after a 1 ns ramp with real cells, against 1.35 ns for the
       uncompensated cell, of the same order as the 4.02 ns and 0.52 ns of the tail bench at tt.
     - The sign-off run of the change.

The reviewer did not run the 10 us supply ramps with real cells, the ring-down on the limit row at
the slow corner, the layout checks of the 127-site cell, the capacitor's voltage rating, the
``vb_check.py`` cases, ``row_load_match.py`` or the ``net_currents`` input checks, the fault patch,
a sign-off run or CI. Sign-off's drc, lvs, pex, lef, abutment and routed checks cover the layout, and
the rest is run by ``make check``.
