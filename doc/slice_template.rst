Slice template
==============

Every cell in the library is a row cell of one fixed height. Cells abut left to right, and rows
stack in y with every other row flipped, so each VCC or VEE rail is shared by the two rows that meet
on it. The lower device row holds the current sources and the level-1 pairs, and the upper row holds
the level-0 pairs and the emitter followers. VB runs on its own Metal3 track low in the cell, over
the base pads of the lower row. Signals leave a slice only through its left and right edges.

The numbers live in ``crates/slicegen/src/template.rs``, and slicegen reads them for every cell it
draws. The pads, ties and spacing rules of each device kind live in that kind's own file under
``crates/slicegen/src/kinds/``. This page gives the reason for each one and the run or hand calculation that set it. A later
change to any of them is an architecture change and gets the same design review as the plan.

.. list-table:: The template
   :header-rows: 1
   :widths: 22 50 28

   * - Item
     - Value
     - Set by
   * - Site
     - ``cml_site``, 0.48 um wide and 30.24 um high
     - eight rows of the kit's CoreSite
   * - Routing grid
     - tracks at 0.24 + 0.48 k um in x and in y, 63 rows
     - site width
   * - Rails
     - Metal1, 1.80 um wide, centred on the bottom edge (VEE) and the top edge (VCC)
     - abutment run
   * - Rail twins
     - TopMetal1, 2.00 um wide, centred on each edge, not joined to the rail inside a cell
     - rail calculation
   * - Tap strip
     - Activ from 0.25 to 0.65 um and pSD from 0 to 0.80 um under VEE, with Cont at every grid
       column but the outer one on each side
     - abutment run
   * - Device ties
     - 9 Cont and a 0.32 um Metal1 strip on the lower bar of every npn13G2 tie ring, routed to VEE
     - LVS scouting, pitch study
   * - Lower device row
     - npn13G2 emitters at 7.44 um (grid row 15)
     - pitch study
   * - Upper device row
     - npn13G2 emitters at 18.00 um (grid row 37)
     - pitch study
   * - Bias track
     - VB on Metal3, 0.50 um wide, centred at 5.52 um (grid row 11), across the whole cell
     - pad positions
   * - Row limit
     - at most 33 tails and 536.16 um of VB track for one cml_bias_1
     - row limit study
   * - Cell pins
     - Metal2, 0.32 um by 1.28 um, on grid tracks
     - routing grid
   * - Slice-edge pins
     - Metal2 on the left and right edges, at the heights given under Pins
     - routing grid
   * - Device pitch in a row
     - 13 sites (6.24 um), or 15 sites and more
     - pitch study
   * - Narrowest cell and gap
     - 4 sites (1.92 um), so that a twin alone meets the 1.64 um TopMetal1 width (TM1.a)
     - kit DRC of 1-site and 2-site fillers
   * - Strap pitch
     - at most 25 sites (12.00 um)
     - rail calculation, strap case
   * - Vias per strap
     - 9 in each of Via1, Via2, Via3 and Via4, and 3 TopVia1
     - rail calculation, strap case
   * - Twin feed pitch
     - at most 16 straps (192.00 um)
     - rail calculation

Runs
----

Four kinds of evidence stand behind the table. The pitch study is ``flow/pitch_study.py``, run as

.. code-block:: sh

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/pitch_study.py -rd out=build/pitch

It draws each case with the kit's npn13G2 PCell (library SG13_dev, Nx = 1, not flattened). The
pads, tie contacts and tie strip of each device, and the VEE rail with its tap strip, come from
``slicegen geometry``, so they are the shapes that slicegen draws in a cell and not a copy of its
numbers. The study therefore needs the device cells that ``make devices`` writes. The first device
sits at grid column 7 (3.60 um), the leftmost column that keeps its pSD 0.20 um inside the cell.
Every tie is joined to the VEE rail, and the kit's ``run_drc.py`` runs on each case with
``--no_density --mp=1``. The script prints one line per case with the violations by rule and writes
the same table to ``build/pitch/pitch_study.txt``. A report that it cannot read, or one that disagrees with the exit
status of ``run_drc.py``, stops the script with an error. It also stops with an error when the
template's own cases (13 sites, the two rows and the strap) are not clean.

The abutment run is ``signoff run signoff/cml.toml --only drc,abutment`` on ``cml_buf_1`` and
``cml_latch_1``. Both cells were clean in the kit's DRC, and the abutment check found no violation
on 10 side-by-side junctions in 6 rows, with the rows flipped so that they share rails. This covers
the rails, the twins, the tap strip and the empty outer columns where cells meet.

The rail calculation below is a hand calculation from the ratings in the SG13G2 process
specification, Section 2.15. The row limit study is ``flow/row_limit_study.py``, an ngspice study
of rows on the extracted cml_bias_1 described under Row limit.

Rails, twins and taps
---------------------

VEE is at y = 0 and VCC at y = 30.24 um, and each rail is centred on its edge so that the flipped
row completes it. Each rail has a TopMetal1 twin on top of it. Inside a cell the twin is not joined
to the Metal1 rail. Both are labelled pins of the same net, and sign-off treats them as pieces that
the level above joins (``joined = ["VCC", "VEE"]``). We keep the via stack out of the cell because a
TopVia1 is 0.42 um square, needs 0.42 um of space and 0.42 um of TopMetal1 enclosure, so in a 2.00
um twin it must sit between 0.16 and 0.58 um from the edge on the cell's own side. The flipped row
puts its own via at the mirror position, 0.32 um away in y. That breaks the TopVia1 space wherever
the two cells' vias come near each other in x, and row placement cannot keep them apart. The block's
power grid joins rail and twin with via stacks at straps, which are sized below.

The tap strip runs under VEE in every cell. Its Activ stops 0.12 um inside each side, so abutted
strips are 0.24 um apart and clear the 0.21 um Activ space (Act.b). A Cont needs 0.07 um of Activ
around it, so the outer grid column on each side, 0.24 um from the edge, has none. The strip is never
broken. A resistor that stands on VEE keeps its EXTBlock 0.33 um above the strip's pSD, because
EXTBlock must keep 0.31 um from pSD (EXTB.c), and a Metal1 strap as wide as its head joins the head
to the rail. We used to break the strip beside such a resistor instead. In the abutment run with all
four cells, the broken strip of one row then met the strip of the flipped row with pSD corners less
than 0.31 um apart in x (pSD.b), and where two rows meet depends on placement, so no cell can avoid
it. A grid-row resistor that comes within 0.33 um of the strip still breaks it, and no cell places
one there.

Every npn13G2 also gets its own substrate tie in its own cell, with the Cont and the Metal1 strip on
the lower bar of its tie ring, 2.88 um below the emitter. The kit's PCell draws the ring without
contacts. In scouting before this study, an LVS run through sign-off on a single npn13G2 with a bare
ring left the substrate as a net of its own (``untied_substrate``), while the kit's DRC passed the
same layout. That scouting layout is not part of the project. The cells hold no NWell and no MOS, so
the kit's latch-up rules for MOS do not apply and no tap cell is needed.

Device rows and pitch
---------------------

The collector pads reach 2.56 um above an emitter and the base pads 2.08 um below it. The two rows
are 10.56 um apart, which leaves the routing channel between the lower row's collector pads and the
upper row's tie strips. Two npn13G2 in the two rows at the same x are clean in the pitch study (case
``rows``).

Substrate ties of neighbouring HBTs may overlap (SG13G2 layout rules, Section 6.1.3, rule npnG2.f),
and that sets the pitch in a row. The tie ring's Activ is 6.30 um wide and its pSD 6.70 um. The
pitch study placed two npn13G2 side by side in the lower row at these centre pitches. The table is
the output of its last run, with its geometry taken from slicegen and the strap case at 25 sites
(2 min 8 s on 8 cores that other runs shared). In that run the ``rows`` case and the strap case are
clean too. An earlier run with copied numbers and the first device at 4.80 um, off the grid, gave
the same pitch results.

.. list-table:: Two npn13G2 side by side (``flow/pitch_study.py``)
   :header-rows: 1
   :widths: 14 10 26 20 30

   * - Pitch (um)
     - Sites
     - Tie rings
     - Tie inside the other ring
     - Kit DRC
   * - 5.28
     - 11
     - overlap 1.02 um
     - yes
     - Act.b 1, Act.e 1, LU.d1 1
   * - 5.76
     - 12
     - overlap 0.54 um
     - yes
     - clean
   * - 6.24
     - 13
     - overlap 0.06 um
     - no
     - clean
   * - 6.30
     - off grid
     - touching
     - no
     - clean
   * - 6.50
     - off grid
     - 0.20 um apart
     - no
     - Act.b 4
   * - 6.72
     - 14
     - 0.42 um apart
     - no
     - pSD.b 1
   * - 7.20
     - 15
     - 0.90 um apart
     - no
     - clean

The failures follow from two rules. Separate rings must keep 0.21 um of Activ space, so pitches
between 6.30 and 6.51 um fail Act.b. Their pSD must keep 0.31 um, so pitches between 6.70 and 7.01
um fail pSD.b. On the site grid this rules out 14 sites alone, because its pSD rings are only 0.02
um apart. Below 13 sites a tie's Activ lies inside the other device's ring, between the ring and
TRANS. At 12 sites the deck passes, but the neighbour's pSD then reaches 0.04 um into TRANS, and we
did not run the kit's LVS on that case. We therefore use 13 sites, or 15 sites and more. At 11 sites
the merged ring also fails LU.d1, because part of it lies more than 6.00 um from a Cont.

Bias track
----------

VB runs on Metal3, 0.50 um wide, across the whole cell at 5.52 um. That puts it over the base pads
of the lower row, 1.92 um below the emitters, where every current source takes its base, so a drop
is one Via2 onto a Metal2 landing. No rail and no other net uses Metal3, so VB can only reach a
supply through a drawn via. The one exception is the via stacks of the capacitors in cml_bias_1,
whose Metal3 landings are 0.80 um squares that keep at least 0.24 um from the track (M3.e). Each row gets its own bias cell and its own VB net, so the track never
leaves its row (second review, case 4, in ``doc/design_review.rst``). In a routed block the signals
also use Metal3, but each VB net is a special net that the routers treat as fixed metal, so they keep
their spacing from the track and never connect to it.

Row limit
---------

One cml_bias_1 serves at most 33 tails, and its VB track may run at most 536.16 um from the bias
cell's left edge to the right-hand edge of the farthest cell with a tail. That is the bias cell,
60.96 um wide, and 33 cml_buf_1, our densest cell with one tail in 14.40 um. ``flow/vb_check.py``
holds every row of a block to both numbers.

Every tail draws its base current along the track, so VB falls from the bias cell outwards, and a
tail turns the drop at its tap into less current through its 250 ohm degeneration. The worst point
of the grid is slow, 3.04 V, 125 C. The tail at the pin carries 0.889 mA there, so the far tail may
lose only 39 uA before it leaves the 0.85 mA to 1.15 mA range of the tail bench.

We take the track at 125 C at every point of the grid. The SG13G2 process specification, Section
2.13, gives Metal3 a sheet resistance of 88 mohm (73 to 103 mohm) and a temperature coefficient of
3500 ppm/K from 27 C, which makes 118.2 mohm a square at 125 C, or 0.236 ohm per um of our 0.50 um
track. The highest sheet resistance of that table on a line 56 nm narrower than drawn (the least
DWMET3) has 1.318 times that resistance, and we call it the worst Metal3.

The model row is ``cml_row_limit`` in ``benches/row_limit.spice``, which ``flow/row_load.py``
writes. It takes the bias cell's drive at its left edge, runs 60.96 um of track across the bias
cell, and then taps a tail at the right-hand end of each 14.40 um cell. Its collectors share the
pair network of ``cml_row_load`` (doc/cells.rst, VB bias and row load). Both choices of position
put the tails farther out than a layout does, because XQ4 drives VB 13.2 um into the bias cell
(grid column 27) and a tail takes its base inside its cell. A tail's base current crosses the track
only up to its own tap, so the far tail loses most when every tail sits as far out as it can.
slicegen refuses a cell that draws more current per um than cml_buf_1 (Open points), so no cell has
a tail in less than 14.40 um. Within 536.16 um, then, no row of 33 tails or fewer puts its tails
farther out than the model row, and that row is the worst one the check lets through.

``python3 flow/row_limit_study.py`` runs the extracted cml_bias_1 with such rows of 30 to 44 tails
at every point of the locked grid (tt and slow, -40, 27 and 125 C, 3.04, 3.2 and 3.36 V), once with
the track at its 125 C resistance and once at the worst Metal3. Each run also has a tail at the
bias cell's pin, as the tail bench has, so the bias cell drives one tail more than the count. The
run on the tree of this change took 54 s on 2 cores, and slow, 3.04 V, 125 C was the worst point
at every count.

.. list-table:: Far tail at slow, 3.04 V, 125 C (``flow/row_limit_study.py``)
   :header-rows: 1
   :widths: 16 20 32 32

   * - Tails
     - Track (um)
     - Far tail, Metal3 at 125 C (mA)
     - Far tail, worst Metal3 (mA)
   * - 30
     - 492.96
     - 0.8658
     - 0.8585
   * - 33
     - 536.16
     - 0.8612
     - 0.8527
   * - 34
     - 550.56
     - 0.8596
     - 0.8507
   * - 39
     - 622.56
     - 0.8512
     - 0.8400
   * - 40
     - 636.96
     - 0.8494
     - 0.8378
   * - 44
     - 694.56
     - 0.8420
     - 0.8285

The limit is the largest count whose far tail keeps 0.851 mA at every point with the track at the
worst Metal3. So our margin is the whole spread of the kit's Metal3 resistance and line width, and
1 uA of the far tail on top, because moving the row's collectors onto the pair network alone
shifted the far tail by 0.2 uA. That count is 33, with 0.853 mA at slow, 3.04 V, 125 C. At the
typical 125 C resistance the same row keeps 0.861 mA there, and 39 tails would still keep
0.851 mA. Finding 15 of the design review saw 0.843 mA at 44 tails with the 48 um bias cell of its
time, and the study gives 0.842 mA with the present one. The study stops with an error when its
limit differs from ``LIMIT_TAILS`` in ``flow/row_load.py``, which the tail bench and
``flow/vb_check.py`` take it from. ``BIAS_CELL_UM`` there is the width of cml_bias_1, and a test
fails when the LEF differs, so a bias cell that grows again brings this study back.

The tail bench places the limit row on the extracted cml_bias_1 with a tail at its far tap and
holds that tail to the tail-current range at every point (``far_tail_current`` in
``signoff/cml.toml``, doc/cells.rst, Benches). Its worst figure is 0.861 mA at slow, 3.04 V, 125 C.

``flow/vb_check.py`` counts a row's tails from the cells' schematics, as the npn13G2 whose base is
on VB. That gives one in cml_buf_1, cml_bufef_1 and cml_latch_1 and none in the fillers, and a
later cell with two current sources counts two. The check measures the track from the bias cell's
left edge to the right-hand edge of the farthest cell with a tail, so a filler beyond it does not
count, and it fails a row past either number with the row, the bias cell, the count and the
length. The register of ``make block`` has at most 2 tails and 139.20 um of track a row.

Pins
----

Cell pins are Metal2 rectangles, 0.32 um by 1.28 um, on the grid tracks. A grid wire is 0.32 um wide
for one track and grows by 0.48 um for each extra track. Two nets never take neighbouring grid
cells, not even diagonally, and the outer columns of a cell stay empty so that abutted cells keep
their spacing.

A slice-edge pin carries the carry or the clock from one slice to the next. It sits only on the left
or right edge, because a pin on the top or bottom edge would meet the same pin of the flipped row.
We put these pins on Metal2, on grid rows of the channel between the device rows, one empty row
apart. Metal2 keeps them on the router's own layers and leaves Metal3 to VB alone.

.. list-table:: Slice-edge pins, in the cell's own (unflipped) coordinates
   :header-rows: 1
   :widths: 30 20 20

   * - Signal
     - Grid row
     - Centre (um)
   * - carry
     - 22
     - 10.80
   * - carry complement
     - 24
     - 11.76
   * - clock
     - 26
     - 12.72
   * - clock complement
     - 28
     - 13.68

Each pin is 0.32 um high and runs 0.88 um in from the edge, across the first two track columns.
These pins are the one exception to the empty outer columns. Facing pins of abutted slices touch and
join, so a carry output on the right edge of one slice meets the carry input on the left edge of the
next, and the clock passes through at the same heights on both edges. No cell places these pins yet.
The 4-bit slice of Release 3 is the first to use them, and the slice_edges deck checks that each
facing pair is an output against an input.

Rail current and straps
-----------------------

The kit's ratings hold at 105 C and the slow corner runs at 125 C, so we use half of each.

.. list-table:: Ratings used here (SG13G2 process specification, Section 2.15)
   :header-rows: 1
   :widths: 28 22 22 28

   * - Conductor
     - At 105 C
     - Used here
     - For our shapes
   * - Metal1
     - 1 mA/um
     - 0.5 mA/um
     - 0.90 mA for the 1.80 um rail
   * - TopMetal1
     - 15 mA/um
     - 7.5 mA/um
     - 15 mA for the 2.00 um twin
   * - Via1 to Via4
     - 0.4 mA
     - 0.2 mA
     - per via
   * - TopVia1
     - 1.4 mA
     - 0.7 mA
     - per via
   * - TopVia2
     - 10 mA
     - 5 mA
     - per via

The worst row that Release 3 builds is a bit row of the accumulator. It draws about 9 mA of tail
current, and the skew flip-flops of the second review (case 1) add about 6 mA, so we take 15 mA per
bit row. A shared rail serves two such rows.

We take a bit row as 205 um wide. That is the width 15 mA would need at the density of
``cml_buf_1``, our densest cell, with 1.051 mA in 14.40 um. Counting the cells gives more. An
AND, a sum of two XORs, a carry, the sum and carry latches and three flip-flops of two latches each
make twelve cells of about the latch's 27.84 um, or 334 um, and at one 1 mA tail each they account
for only about 12 of the 15 mA. A narrower row would need a cell denser than any we have, so 205 um
is on the safe side. On a shared rail that gives 30 mA over 205 um, or 0.146 mA per um.

Between two straps the device current flows along the Metal1 rail to the nearest strap, because the
twin is joined to the rail only there. The Metal1 rail alone carries 0.90 mA, which is less than two
``cml_buf_1`` facing each other across the rail. Its recipe gives 1.051 mA of VEE current
(``cells/cml_buf_1/recipe.toml``, the worst over the tt and slow models, 3.04 to 3.36 V and -40 to
125 C with VB from ``cml_bias_1``, reached with tt models at 3.36 V and 125 C), so the pair puts
0.146 mA per um on the rail. The segment next to a strap carries half the current drawn between two
straps, so the straps may be at most 2 x 0.90 / 0.146 = 12.3 um apart. We round down to 25 sites
(12.00 um), where a segment carries 0.88 mA. A strap then collects 1.75 mA, which needs 9 vias in
each of Via1 to Via4 (8.8 rounded up) and 3 TopVia1 (2.5 rounded up). The rail also runs past the
first and last straps of a row to its ends, so those straps must be no more than 12 sites (5.76 um)
from the ends. Until the bias cell replaced the ideal 1 mA fixture the buffer drew 1.015 mA, and the
straps could be 26 sites apart. The bias cell's tail current is 4% higher at 3.36 V and 125 C.

The twin carries the row current from the straps to the points where the block's grid feeds it from
above. At the bit row's 0.146 mA per um, a twin segment next to a feed stays within 15 mA if the
feeds are at most 2 x 15 / 0.146 = 205 um apart. We take every 16th strap (192.00 um), where a
segment carries 14.0 mA and a feed delivers 28.0 mA. A feed from TopMetal2 needs 6 TopVia2 for that.
The first and last feeds must be no more than 102 um from the row's ends. The Metal1 rail could not
do this job, since the twin carries more than 16 times its current.

The strap case of the pitch study draws one strap on a 12.00 um piece of shared rail, with 3 by 3
arrays of Via1 to Via4 (0.19 um vias, 0.22 um apart) on 1.11 um square landings of Metal2, Metal3
and Metal4, and a row of three TopVia1 at a 0.84 um pitch on a Metal5 landing of 2.30 um by 1.11 um.
It is clean in the kit's DRC. The Metal2 landing reaches 0.555 um from the edge, so Metal2 of any
other net must stay out of grid rows 0, 1, 61 and 62 for a strap to land at any x. The GDS of
``cml_buf_1`` and ``cml_latch_1`` has no other Metal2 there, because slicegen blocks Metal2 below
0.555 um from each edge for every net (``STRAP_KEEPOUT`` in ``template.rs``).

Power grid in a block
---------------------

``flow/block.tcl`` draws the grid of the calculation above in every block. At each strap a via stack
joins the Metal1 rail to its TopMetal1 twin, with the 3 by 3 arrays of Via1 to Via4 and the row of
three TopVia1 of the pitch study's strap case, and the straps stand at most 25 sites apart on every
rail, the outer ones 12 sites from the row ends. Above them a VEE and a VCC stripe of TopMetal2,
11.8 um wide, cross all rows, and each feeds every twin of its own net through six TopVia2 in a
row. The stripes sit at most 192 um apart and at most 102 um from the row ends, and they are the
block's supply pins. A stripe is wider than 5.0 um and runs over every row, which is more than
50.0 um in any block of two rows or more, so the VEE and VCC stripes of a pair stand 5.0 um apart
edge to edge (TM2.bR, SG13G2 layout rules, Section 5.25) and their centres 16.80 um apart.

The register of ``make block`` shows how the numbers come out. Its rows are 290 sites (139.20 um)
long, so straps stand at sites 12, 37 and so on to 262, plus one at 278, which is 12 sites from the
right end. The largest gap is 25 sites and the last one 16. The core is narrower than 192 um, so
one stripe of each net is enough. The pair is centred on the middle site edge, 69.60 um from the
left end, with each stripe 8.40 um to one side, which puts the VEE feed 61.20 um from the left end
and 78.00 um from the right. ``flow/grid_check.py`` reads the same figures back from the DEF
(largest strap gap 25 sites, end distance 12 sites, feed end distance 78.00 um), and it fails a
block that breaks any of them.

The kit's DRC deck checks TM2.bR as a separation between TopMetal2 and its part wider than 5.0 um,
with KLayout's shielding on. Where both lines are wide, each is in both inputs, and KLayout then
reports nothing between them. The kit's ``run_drc.py``, run on the register of commit 7914135 with
its stripes 4.20 um apart over 62.48 um, reported no TM2.bR. In a scratch KLayout run of the deck's
construction on two stripes 4.20 um apart over 62.48 um, the pair was reported when one stripe was
3.0 um wide and not when both were 11.8 um wide. With shielding off it was reported both times.
``flow/tm2_space.py`` runs the construction with shielding off on the block's GDS, as the last step
of ``make block``, and fails the block on any finding. On the register it finds 2 stripes, both wider than 5.0 um, and nothing
closer than 5.0 um. The M1.e, M1.f, Mn.e and Mn.f rules of the deck are built the same way. A
scratch KLayout run of them with shielding off found nothing on the register or on the GDS of any
cell at the change that moved the stripes apart, and no step of ``make`` repeats it.

pdngen does not draw the stacks. It puts vias only where stripes of two layers cross, and a rail
and its twin run on top of each other along the whole row, so a connection between them would either
fill the row with vias or need vertical stripes on Metal2 to Metal5 through the cells. The script
therefore places the stacks and the TopVia2 rows itself as fixed vias of the block. The Metal2
keep-out of ``STRAP_KEEPOUT`` is what lets a stack land at any x, so the straps need not follow
placement.

Timing of a block
-----------------

``flow/block.tcl`` also times the block at the typical corner, in the same OpenROAD session. It
reads ``lib/cml_tt.lib`` (3.2 V, 27 C, written by ``crates/charlib``) right after the LEF, so the
flow stops before anything is placed when the Liberty is missing or unreadable, when its units are
not ns and fF, when it has no cell for an instance of the netlist, or when no arc reaches an output
of such a cell. An input pin without arcs is allowed, because a Liberty may time a differential pair
on its true pin alone (``complementary_pin``), and the report lists every such pin. After routing,
OpenRCX extracts the routed wires with the platform's ``rcx_patterns.rules``, and OpenSTA reads them
back from ``build/block/cml_register.spef``, where every driver must be annotated. We use the routed
wires rather than ``estimate_parasitics -global_routing``, since the block is routed by then.

The clock is defined on CLK with a 50% duty cycle and propagated through ``cml_bufef_1``. CLK_N gets
no clock of its own, because OpenSTA has no differential clocks and an inverted second clock on
CLK_N would only double every register path and need clock groups. The A_N arcs of the clock buffer
are therefore not timed, which is right because charlib gives them exactly the delays of the A arcs
(both members of a pair switch together). Every input port, the clock too, has a 10 ps edge, about
that of a cml_buf_1 output at a fan-out of one. D, D_N, Q and Q_N get no input or output delays, so
their paths are reported as delays, not as checks. The two bias cells' VB pins are outputs in the
Liberty, and their nets are special nets that join by abutment, so OpenRCX extracts nothing for
them. Those two drivers may stay unannotated, and any other unannotated driver stops the flow.

In the register the master is transparent while CLK is low and the slave while CLK is high. Data
leaves the master when it opens on a falling edge of CLK and must reach the slave before the slave
closes on the next falling edge, one period later, less the setup time. The script finds every pair
of registers in which one drives the other, directly or through gates, and a pair without a
constrained path stops the flow. It then searches for the shortest period in 40 bisection steps
between 1 ps and 100 ns, puts the result on a 0.1 ps grid, and checks that every register path
closes at that period and fails 0.1 ps below it. The search runs twice, once as OpenSTA times
latches by default, where the slave may borrow time up to its closing edge, and once with
``set_max_time_borrow 0``, where data must reach the slave before it opens. A negative hold slack
stops the flow, because no period mends it. The three figures go on a ``block:`` line of the log,
which ``make block`` prints. The ``make block`` run of the change that took the latch's setup at
its heaviest load and with a real input gave

.. code-block:: text

   block: timing at cml_tt: register paths close at 0.0235 ns with time borrowing, 0.0235 ns without, hold slack 0.0026 ns (build/block/cml_register.timing.rpt)

so the register works up to 42.6 GHz at tt, with or without borrowing. This holds only for this
small block at tt, with no clock uncertainty and no skew between CLK and CLK_N.
``build/block/cml_register.timing.rpt`` holds the setup paths at both periods with their time
borrowing, the hold paths, the unconstrained input and output paths, the clock and its skew,
OpenSTA's constraint check, the table lookups of the clock tree and of the latches' clock arcs and
checks, the load of every signal net and the parasitic annotation.

The master's Q and Q_N both reach the slave. OpenSTA treats D, the latch's data pin, as a latch
input that may borrow, and D_N, whose setup_falling constraint charlib writes too, as a plain setup
against the closing edge. The D_N path binds in both searches. The table gives the arcs of the
three paths as the report of the same run gives them, each with the wire after it.

.. list-table:: Register path arcs at tt (ps, from build/block/cml_register.timing.rpt)
   :header-rows: 1
   :widths: 52 16 32

   * - Arc
     - Delay
     - Path
   * - CLK port to the clock buffer's A
     - 0.4
     - every path
   * - cml_bufef_1 A fall to Y fall, 22.0 fF
     - 6.7
     - master opens (on CLK_N), slave closes
   * - cml_bufef_1 A rise to Y rise, 22.0 fF
     - 5.0
     - slave opens
   * - cml_bufef_1 A fall to Y_N rise, 25.8 fF
     - 5.1
     - master opens (on CLK), hold
   * - clk_buf to the master's CLK_N and to the slave's CLK, clk_buf_n to the master's CLK
     - 1.2, 1.1 and 1.0
     -
   * - cml_latch_1 CLK_N fall to Q fall, 8.7 fF, and the wire m
     - 9.5 and 0.2
     - D, with borrowing
   * - cml_latch_1 CLK_N fall to Q_N rise, 13.4 fF, and the wire m_n
     - 9.1 and 0.8
     - D_N, binding
   * - cml_latch_1 CLK rise to Q rise, 8.7 fF
     - 8.1
     - hold
   * - setup of D_N and hold of D against the slave's closing edge
     - 13.4 and 4.1
     -

On the D_N path, data leaves at T/2 + 0.4 + 6.7 + 1.2 + 9.1 + 0.8 = T/2 + 18.2 ps and must arrive by
3T/2 + 0.4 + 6.7 + 1.1 - 13.4 = 3T/2 - 5.2 ps, so the sum puts T at 23.4 ps or more against 23.5 ps
reported. On the D path, the master's Q leaves at T/2 + 0.4 + 6.7 + 1.2 + 9.5 + 0.2 = T/2 + 18.0 ps
and must arrive by the slave's opening at T + 0.4 + 5.0 + 1.1 = T + 6.5 ps, which needs only
T = 2 x 11.5 = 23.0 ps, so borrowing gains nothing here. For hold, the master opens through Y_N and
its Q reaches the slave 0.4 + 5.1 + 1.0 + 8.1 + 0.2 = 14.8 ps after the falling edge, against
0.4 + 6.7 + 1.1 + 4.1 = 12.3 ps for the slave's closing and its hold, 2.5 ps of slack against
2.6 ps reported. The sums differ from the report only by the rounding of the 0.1 ps figures. A
swapped clock pin would show, because the opening and the closing arcs differ by 1.7 ps, and a setup
of half or twice 13.4 ps would give 16.7 ps or 36.8 ps.

Two lookups were also worked out from the Liberty's tables. The setup of D_N (rising, so the
latch's D falls) at 7.4 ps of clock slew and 16.5 ps of D_N slew lies between the entries at 5 ps and
60 ps of ``lib/cml_tt.lib`` (11.88 and 17.34 ps at 5 ps of clock, 19.69 and 27.11 ps at 60 ps),
which gives 13.38 ps, as reported. The master's CLK_N to Q fall at 7.5 ps of clock slew and 8.7 fF
lies between the entries at 5 ps and 10 ps and at 8 fF and 16 fF (9.18, 9.59, 10.92 and 11.21 ps),
which gives 9.5 ps, as reported. OpenSTA reduces the clock buffer's loads to an effective
capacitance because of the wires' resistance, so its A to Y fall of 6.7 ps lies under the 7.2 ps
that the table gives at 10.8 ps of slew for the whole 22.0 fF.

Open points
-----------

``template.rs`` does not hold the slice-edge pin heights, because no cell uses them yet. The 4-bit
slice takes them (``library:block:slice4`` in ``signoff/pending``). The strap figures live in
``flow/block.tcl``, which is the only place that draws them, and the pitch study draws its strap
case from its own copy of the same numbers. slicegen accepts
two npn13G2 in one row only at 13 sites or at 15 sites and more, and its test
``npn_pitch_of_13_or_15_sites_passes_and_12_or_14_fails`` holds that. The strap pitch above holds
only while no cell draws more VCC or VEE current per um of width than ``cml_buf_1``, so slicegen
refuses a denser cell and names this figure (1.051 mA in 14.40 um, ``RAIL_REFERENCE_MA`` in
``template.rs``). Its test ``rail_current_per_um_stops_just_past_cml_buf_1`` builds a cell just
under and just over the figure. ``cml_bufef_1`` draws 2.581 mA of VEE current in 37.44 um and
``cml_bias_1`` 2.833 mA in 60.96 um, so both are less dense than the buffer.

The block is timed at tt only, and the slow Liberty ``lib/cml_slow.lib`` is not read yet. OpenSTA
grounds the coupling capacitance that OpenRCX extracts, although the two wires of a pair switch in
opposite directions, so the coupling between them counts once where it should count about twice.
The skew between the two wires of a differential pair is not timed, since only CLK carries a clock.
