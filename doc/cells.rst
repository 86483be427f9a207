Cells
=====

cml_buf_1 and cml_latch_1 are the first two drive-1 cells. Each one steers a 1.0 mA tail between
two 300 ohm rppd loads, so an output swings 300 mV below VCC at the typical corner. The tail comes
from one npn13G2 with Nx = 1 whose base sits on VB and whose emitter has 250 ohm of rppd
degeneration to VEE. The schematics in ``cells/NAME/NAME.spice`` are written as source, never taken from a
layout, and use the kit's subcircuits directly. The Verilog model beside each schematic has the same signal ports in
the same order and carries no timing.

Supply, levels and devices
--------------------------

VCC is 3.2 V and must work from 3.04 V to 3.36 V. VEE is 0 V and is also the p-substrate, so the
substrate terminal of every npn13G2 and the body terminal of every rppd go to VEE. A level-0 signal
is high at VCC and low at VCC - 0.3 V. A level-1 signal is one VBE lower, as an emitter follower
would give it. A pair driven at level 0 is the top pair of its cell, and the pair below it is driven
at level 1. Our runs drive level-0 inputs between VCC - 0.3 V and VCC, and level-1 inputs between
VCC - 1.15 V and VCC - 0.85 V. The 0.85 V stands for a follower's VBE at 1 mA, which the runs
below put at 0.88 V at tt (3.2 V, 27 C) and 0.82 V at the slow corner (3.04 V, 125 C), taken as D
minus ``track`` in the latch.

Every single-ended output must stay between 250 mV and 400 mV of swing. Every HBT must stay at or
below 1.6 V collector-emitter, 0.40 V forward base-collector and 1.0 V reverse base-emitter.

Every resistor is a straight rppd 1.8 um wide, because 1 mA needs at least 1.7 um. Its typical
value is

    R = 260 ohm * l / (w + 12 nm) + 2 * 35 ohm um / w

The kit's ``rppd`` subcircuit adds 6 nm to w, and its r3_cmc model then adds its own ``xw`` of 6 nm
again, so the body sees w + 12 nm. The second term is the head resistance ``rzspec / w`` at each
end, which is 19.4 ohm per end at this width. We rounded each length to the 5 nm grid.

========= ============== ========= =============
Instance  Role           l (um)    R, typical
========= ============== ========= =============
XR1, XR2  load           1.82      300.0 ohm
XRE       degeneration   1.47      249.8 ohm
XRS       level shift    6.00      899.8 ohm
========= ============== ========= =============

With only w + 6 nm in the body term the same targets would give 1.815, 1.465 and 5.98 um, which are
0.3% low by the formula above. The buffer's run below agrees with the formula, since it puts
0.9045 V across XRS at a tail current of 1.005 mA, which is 900 ohm.

Headroom
--------

A stack of N series-gated levels needs

    Vmin(N) = dV + N * VBE + VCS

with every term at its worst case. dV is the 0.30 V swing and VBE is 0.94 V (wcs model, 1 mA,
-40 C). VCS is the 0.25 V across the degeneration plus 0.54 V, the least collector-emitter voltage
that keeps the current source's forward VBC at or below 0.40 V. That gives Vmin(1) = 2.03 V and
Vmin(2) = 2.97 V, and both fit under the lowest supply. The buffer has one level and would leave its
current source about 1 V more than it needs, so XRS takes 0.90 V of that surplus at 1 mA.

cml_buf_1
---------

The buffer is one emitter-coupled pair with level-0 inputs and level-0 outputs (Y = A). XQ1 takes A
and pulls Y_N down, and XQ2 takes A_N and pulls Y down. The pair's emitters (net ``pair``) feed the
level shift XRS, which ends on the current source's collector (net ``tail``). The current source XQ3
has its emitter on net ``degen``, with XRE to VEE.

====== ========= ======= ===================================
Port   Direction Level   Function
====== ========= ======= ===================================
A      input     0       data
A_N    input     0       complement of A
Y      output    0       equals A
Y_N    output    0       equals A_N
VB     input             current source bias
VCC    supply
VEE    supply            ground and substrate
====== ========= ======= ===================================

For the hand calculation we take VBE = 0.88 V at 1 mA and 27 C, and A high at 3.2 V. XQ1 then
carries the tail, so Y_N sits one swing below VCC, the pair's emitters sit one VBE below A, and the
tail node sits 0.90 V lower again. The fixture puts VB one VBE plus 0.25 V above VEE, and the
current source copies that drop onto its own degeneration. XQ1 has its base 0.30 V above its
collector, which is the price of driving a top pair at level 0. XQ2 is off, with 0.88 V from
collector to emitter.

The ngspice column comes from ``python3 flow/net_currents.py --report --vcc 3.2 cml_buf_1`` (tt
models, 27 C, A high).

============================== ======== ========
Figure                         Hand     ngspice
============================== ======== ========
Y                              3.20 V   3.2000 V
Y_N                            2.90 V   2.8989 V
pair                           2.32 V   2.3195 V
tail                           1.42 V   1.4150 V
degen                          0.25 V   0.2515 V
VB                             1.13 V   1.1268 V
drop across XRS                0.90 V   0.9045 V
XQ3 collector-emitter          1.17 V   1.163 V
XQ3 forward base-collector     -0.29 V  -0.288 V
XQ1 forward base-collector     0.30 V   0.301 V
XQ3 collector current          0.997 mA 1.005 mA
============================== ======== ========

The current source is closest to saturation with the slow models at 3.04 V and -40 C. The hand calculation
puts the pair's emitters 0.94 V below VCC, XRS is about 10% high and drops 0.99 V, and VB rises to
1.215 V. The source is left with 0.84 V from collector to emitter and about 0.1 V of forward VBC,
where ngspice gives 0.851 V and 0.091 V. That is well inside the limit.

cml_latch_1
-----------

The latch is a D latch that is transparent while CLK is high. D drives the data pair XQ1 and XQ2,
whose emitters share net ``track``. The outputs drive the cross-coupled hold pair XQ3 and XQ4, whose
emitters share net ``hold``. The clock pair below them sends the tail to ``track`` through XQ5 while
CLK is high and to ``hold`` through XQ6 while CLK is low. XQ7 is the current source on net ``tail``
with XRE below it on ``degen``. The cell has two levels and no level shift.

====== ========= ======= ===================================
Port   Direction Level   Function
====== ========= ======= ===================================
D      input     0       data
D_N    input     0       complement of D
CLK    input     1       transparent while high
CLK_N  input     1       complement of CLK
Q      output    0       follows D while CLK is high
Q_N    output    0       follows D_N while CLK is high
VB     input             current source bias
VCC    supply
VEE    supply            ground and substrate
====== ========= ======= ===================================

The hand figures use the same CLK drive as our runs. With CLK and D high, ``track`` sits one VBE
below D and ``tail`` one VBE below CLK. The idle pair on ``hold`` only carries what leaks through
the off clock transistor, whose base is 0.30 V lower than that of XQ5, so its current is smaller by
exp(0.30 V / VT) and its VBE smaller by 0.30 V. The on clock transistor XQ5 ends up with its base
0.03 V above its collector.

The ngspice column comes from ``python3 flow/net_currents.py --report --vcc 3.2 cml_latch_1`` (tt
models, 27 C, CLK and D high).

============================== ======== ========
Figure                         Hand     ngspice
============================== ======== ========
Q                              3.20 V   3.2000 V
Q_N                            2.90 V   2.8989 V
track                          2.32 V   2.3195 V
hold                           2.62 V   2.6218 V
tail                           1.47 V   1.4718 V
degen                          0.25 V   0.2519 V
VB                             1.13 V   1.1268 V
XQ7 collector-emitter          1.22 V   1.220 V
XQ7 forward base-collector     -0.34 V  -0.345 V
XQ1 forward base-collector     0.30 V   0.301 V
XQ5 forward base-collector     0.03 V   0.030 V
XQ7 collector current          0.997 mA 1.007 mA
============================== ======== ========

A transient at tt shows that the latch holds while CLK is low and follows D while CLK is high. The
deck below drives CLK at 1 GHz and changes D in both phases. We ran it as
``PDK=ihp-sg13g2 ngspice -b latch_tran.cir`` in a scratch folder that held the kit's ``.spiceinit``
and links named ``cells`` and ``tests`` to the project's folders.

.. code-block:: spice

   cml_latch_1 transient at tt, CLK 1 GHz
   .lib cornerHBT.lib hbt_typ
   .lib cornerRES.lib res_typ
   .lib cornerCAP.lib cap_typ
   .include cells/cml_latch_1/cml_latch_1.spice
   .include tests/cases/vb_fixture.spice
   Vsupply VCC 0 3.2
   Vground VEE 0 0
   Vclk CLK 0 pulse(2.05 2.35 0.2n 20p 20p 480p 1n)
   Vclk_n CLK_N 0 pulse(2.35 2.05 0.2n 20p 20p 480p 1n)
   Vd D 0 pwl(0 3.2 0.9n 3.2 0.92n 2.9 1.45n 2.9 1.47n 3.2 2.9n 3.2 2.92n 2.9 3.9n 2.9 3.92n 3.2)
   Vd_n D_N 0 pwl(0 2.9 0.9n 2.9 0.92n 3.2 1.45n 3.2 1.47n 2.9 2.9n 2.9 2.92n 3.2 3.9n 3.2 3.92n 2.9)
   Xcell D D_N CLK CLK_N Q Q_N VB VCC VEE cml_latch_1
   .control
   set num_threads=1
   tran 1p 5n
   let dq = v(q) - v(q_n)
   foreach t 0.65n 1.15n 1.40n 1.70n 3.15n 3.40n 4.15n 4.40n
     meas tran dq_at find dq at=$t
   end
   .endc
   .end

The measurements give these values of Q - Q_N.

======= ======= ======= ===========
Time    CLK     D       Q - Q_N
======= ======= ======= ===========
0.65 ns high    1       +301 mV
1.15 ns low     0       +301 mV
1.40 ns high    0       -302 mV
1.70 ns high    1       +301 mV
3.15 ns low     0       +301 mV
3.40 ns high    0       -302 mV
4.15 ns low     1       -300 mV
4.40 ns high    1       +302 mV
======= ======= ======= ===========

VB fixture
----------

Until cml_bias_1 exists, every run takes VB from ``tests/cases/vb_fixture.spice``. It pushes an
ideal 1 mA from VCC into a diode-connected npn13G2 whose emitter has the same 250 ohm rppd as XRE.
The fixture is testbench material and never goes into a cell.

In the hand calculation the cell's source copies the reference, less the base currents of both transistors. Each
base takes under 2 uA at this current (the VB entry of the recipes rounds it to 0.002 mA), which
leaves about 0.997 mA. ngspice gives 1.005 mA in the buffer and 1.007 mA in the latch at tt. The
excess comes from the kit's self-heating model, because the source runs at a higher
collector-emitter voltage than the diode and so runs a few kelvin warmer. The same run with
``selft=0`` added to every npn13G2 line of the buffer and the fixture, in a scratch copy of the
tree, gave 0.997 mA.

Checks over corners
-------------------

Every row below comes from a run of

.. code-block:: sh

   python3 flow/net_currents.py --report --corner CORNER --vcc VCC --temp TEMP cml_buf_1 cml_latch_1

Each figure is the worst over all devices and static input states of the cell. The swing is the same
on both outputs. A negative reverse VBE means that no base-emitter junction is reverse biased. We
ran all 18 combinations of corner, temperature (-40, 27 and 125 C) and supply (3.04, 3.2 and
3.36 V). The table shows both corners at their own supply and temperature, the cold runs at both
supply limits, and the run with the highest collector-emitter voltage.

========== ====== ====== ============= ======= ======== ========== ========= ===========
Corner     VCC    Temp   Cell          Swing   Tail     Worst VCE  Worst     Worst
                                                                   fwd VBC   reverse VBE
========== ====== ====== ============= ======= ======== ========== ========= ===========
tt         3.2 V  27 C   cml_buf_1     301 mV  1.005 mA 1.163 V    0.301 V   -0.580 V
tt         3.2 V  27 C   cml_latch_1   301 mV  1.007 mA 1.220 V    0.301 V   -0.277 V
slow       3.04 V 125 C  cml_buf_1     324 mV  0.994 mA 0.954 V    0.325 V   -0.519 V
slow       3.04 V 125 C  cml_latch_1   324 mV  0.998 mA 1.150 V    0.324 V   -0.192 V
tt         3.04 V -40 C  cml_buf_1     300 mV  0.999 mA 0.966 V    0.300 V   -0.630 V
tt         3.04 V -40 C  cml_latch_1   300 mV  1.001 mA 1.150 V    0.300 V   -0.328 V
tt         3.36 V -40 C  cml_buf_1     302 mV  1.009 mA 1.275 V    0.302 V   -0.630 V
tt         3.36 V -40 C  cml_latch_1   303 mV  1.010 mA 1.328 V    0.303 V   -0.326 V
slow       3.04 V -40 C  cml_buf_1     324 mV  0.995 mA 0.945 V    0.324 V   -0.645 V
slow       3.04 V -40 C  cml_latch_1   324 mV  0.998 mA 1.150 V    0.324 V   -0.319 V
slow       3.36 V -40 C  cml_buf_1     326 mV  1.003 mA 1.161 V    0.326 V   -0.645 V
slow       3.36 V -40 C  cml_latch_1   327 mV  1.006 mA 1.293 V    0.327 V   -0.316 V
tt         3.36 V 125 C  cml_latch_1   304 mV  1.014 mA 1.456 V    0.304 V   -0.195 V
========== ====== ====== ============= ======= ======== ========== ========= ===========

Every figure of all 18 runs is inside its limit. The swing ranges from 300 mV to 327 mV, and the
highest forward VBC is always the on transistor of the top pair. The highest collector-emitter
voltage of all is the latch's current source XQ7 at 3.36 V and 125 C, which goes above the 1.4 V
stretch goal with both model sets. The buffer stays below the stretch goal.

Two things are not covered by these runs. The level-1 drive is fixed, while a real follower's VBE
follows temperature. Taking it from the same runs, it reaches 0.945 V with slow models at -40 C and
0.80 V with tt models at 125 C. The latch's tail node would then sit up to 0.095 V lower when cold,
where XQ7's forward VBC would reach about 0.06 V, and up to 0.05 V higher when hot, which puts XQ7
near 1.50 V at 3.36 V. The off clock transistor's 1.150 V is the drive offset plus the swing, so it
follows the driver too. These runs are also unloaded, and the soa and swing benches will repeat them
with real drivers, loads and the bias cell.

Net currents
------------

Each cell's ``recipe.toml`` ends in a ``[net_ma]`` table that holds the worst DC current of every
net in mA, which the router uses to size wires and vias. ``python3 flow/net_currents.py`` (one cell
by name, or every cell under ``cells/``) runs an ngspice operating point of the schematic at 3.36 V
with the tt and the slow models at -40, 27 and 125 C, with the VB fixture, in every static input
state, and keeps each net's largest current over all of them. The VB fixture stands in for
cml_bias_1 until that cell exists. ``--table`` prints each net at every condition. In the current
recipes the tail, degeneration and supply nets peak with tt models at 125 C, and the input and VB
nets (base currents) with slow models at 125 C. The latch has six static states. It is transparent with D high or low, or it holds either value with D high or low. A held
state is written first with CLK high, and a DC sweep then lowers CLK and changes D, so that each
point starts from the one before.

The testbench places a 0 V source in series with every device terminal. The figure for a net is half
the sum of the absolute currents of all terminals on it, and for a port the pin counts as one more
terminal. The worst state is kept. For example, the tail that leaves XR2 for the collector of XQ2 is
counted once on net Y. On VEE the tail enters from XRE and leaves through the pin, and because the
pin counts as a terminal it is counted once there too. Each figure is rounded up to the next
microampere, and to at least 1 uA, so that a recipe never understates a current and slicegen, which
refuses a current that is not positive, always gets one. ``python3 flow/net_currents.py --check`` runs the same
simulations, writes nothing and fails, naming the cell and the net, when a committed table differs
from the run. Every make target that draws a cell runs it first, so ``make`` stops before any GDS
is written from an out-of-date recipe. The script refuses to write anything when a
schematic or the fixture is missing, when ngspice reports an error, when a figure is missing or
unreadable, when the currents on an internal net do not add up to zero, or when a state does not
settle to the output that it should hold.