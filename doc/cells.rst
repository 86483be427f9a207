Cells
=====

The library has four cells and six fillers so far. cml_buf_1, cml_bufef_1 and cml_latch_1 are
drive-1 logic cells. Each one steers a 1.0 mA tail between two 300 ohm rppd loads, so an output
swings 300 mV below VCC at the typical corner. The tail comes from one npn13G2 with Nx = 1 whose
base sits on VB and whose emitter has 250 ohm of rppd degeneration to VEE. cml_bias_1 sets VB for
every tail of its row. The schematics in ``cells/NAME/NAME.spice`` are written as source, never
taken from a layout, and use the kit's subcircuits directly. The Verilog model beside each schematic
has the same signal ports in the same order. Its function is written as source, and its specify block
by charlib from the typical Liberty (Liberty and Verilog timing, below).

Supply, levels and devices
--------------------------

VCC is 3.2 V and must work from 3.04 V to 3.36 V. VEE is 0 V and is also the p-substrate, so the
substrate terminal of every npn13G2 and the body terminal of every rppd go to VEE. A level-0 signal
is high at VCC and low at VCC - 0.3 V. A level-1 signal is one VBE lower, as an emitter follower
would give it. A pair driven at level 0 is the top pair of its cell, and the pair below it is driven
at level 1. cml_buf_1 drives level-0 inputs and cml_bufef_1 drives level-1 inputs. The operating
points of ``flow/net_currents.py`` use fixed levels instead: level-0 inputs between VCC - 0.3 V
and VCC, and level-1 inputs between VCC - 1.15 V and VCC - 0.85 V. The 0.85 V stands for a
follower's VBE. The benches below drive every input from the buffer of its level.

Every single-ended output must stay between 250 mV and 400 mV of swing. Every HBT must stay at or
below 1.6 V collector-emitter, 0.40 V forward base-collector and 1.0 V reverse base-emitter.

Every resistor is a straight rppd at least 1.7 um wide for each mA of its worst current, so the
1 mA resistors of the logic cells are 1.8 um wide. Its typical value is

    R = 260 ohm * l / (w + 12 nm) + 2 * 35 ohm um / w

The kit's ``rppd`` subcircuit adds 6 nm to w, and its r3_cmc model then adds its own ``xw`` of 6 nm
again, so the body sees w + 12 nm. The second term is the head resistance ``rzspec / w`` at each
end, which is 19.4 ohm per end at 1.8 um. We rounded each length to the 5 nm grid.

========= ============== ========= =============
Instance  Role           l (um)    R, typical
========= ============== ========= =============
XR1, XR2  load           1.82      300.0 ohm
XRE       degeneration   1.47      249.8 ohm
XRS       level shift    6.00      899.8 ohm
========= ============== ========= =============

With only w + 6 nm in the body term the same targets would give 1.815, 1.465 and 5.98 um, which are
0.3% low by the formula above. The buffer's run below agrees with the formula, since it puts
0.908 V across XRS at a tail current of 1.009 mA, which is 900 ohm.

Headroom
--------

A stack of N series-gated levels needs

    Vmin(N) = dV + N * VBE + VCS

with every term at its worst case. dV is the 0.30 V swing and VBE is 0.94 V (wcs model, 1 mA,
-40 C). VCS is the 0.25 V across the degeneration plus 0.54 V, the least collector-emitter voltage
that keeps the current source's forward VBC at or below 0.40 V. That gives Vmin(1) = 2.03 V and
Vmin(2) = 2.97 V, and both fit under the lowest supply. The buffer has one level and would leave its
current source about 1 V more than it needs, so XRS takes 0.90 V of that surplus at 1 mA.

cml_bias_1
----------

A tail carries (VB - VBE) / 250 ohm, and an output swings that current times its 300 ohm load. For
the swing to stay put over supply, temperature and the resistor corner, VB must sit one tail VBE
above a voltage that is flat in temperature and scales with rppd, so that the two resistors cancel.
cml_bias_1 makes that voltage across XRE and puts one VBE of its own reference transistor XQ1 on
top of it. Every tail in the row copies the same drop onto its own degeneration.

XQ1 and XQ2 form a Brokaw-style core. The error amplifier XQ5 and XQ6 holds their collectors at
the same voltage, and because XRL2 is four times XRL1, XQ1 then carries four times the current of
XQ2. Their VBE differ by VT ln 4, which stands across XR3, so both currents are proportional to
absolute temperature (PTAT). XRE carries both of them and the current of XRT, which is XQ1's VBE
over 700 ohm and falls with temperature. Their sum across XRE is the bandgap-style voltage, about
0.32 V. The amplifier's output ``d`` drives the beta helper XQ4, whose emitter is VB, so the base
currents of the row come from VCC through XQ4 and not from the core.

Three choices keep every transistor inside the limits between 3.04 V and 3.36 V and from -40 C to
125 C. The core hangs from ``d``, one VBE above VB, and not from VCC, so its collector voltages
follow VB and not the supply, and XQ1 stays below 1.5 V from collector to emitter. The supply
changes only the current in XRD, which XQ6 takes up. The collector of XQ5 sits on ``d2``, which
the diode-connected XQ3 holds one VBE above VB, so XQ5 neither saturates when cold nor sees more
than 1.4 V when hot. What XRD2 supplies beyond XQ5's current flows into VB through XQ3. The helper's
collector sits on the divider XRC4 and XRB, which follows the supply less than a single resistor
would, so XQ4 keeps its collector above its base at 3.04 V and below 1.6 V of VCE at 3.36 V.
Finding 8 of the design review asked for about 300 ohm in the reference collector of a
diode-connected reference. Here XQ1's collector is fed through the 2.25 kohm XRL1 from ``d``, which
does that job.

The cell has no start-up circuit. With no current in the core both core collectors sit at ``d``
and the amplifier is balanced. Half its tail current then flows through XRD, and with XRA = XRD / 2
that holds ``d`` near (VCC + VBE) / 2, so VB sits near (VCC - VBE) / 2. The core conducts, and the
loop takes over, once that is about one VBE, at a supply of about three VBE. The tail bench below
ramps the supply with no initial condition and finds the cell running at every point of the grid.
On the 10 us ramp the core switches on at 2.86 V of supply at -40 C (2.88 V slow), only 0.16 V
below the lowest supply. That margin is thin, and it is listed in ``signoff/pending``
(``library:stretch:bias_switch_on``). A larger XRA or a smaller XRD would lower the switch-on
supply, at the cost of more current from the supply in XRD.

====== ========= ===================================
Port   Direction Function
====== ========= ===================================
VB     output    bias of the row's current sources, on the bias track
VCC    supply
VEE    supply    ground and substrate
====== ========= ===================================

========= ======================================= ======= ======== ============
Instance  Role                                    w (um)  l (um)   typical
========= ======================================= ======= ======== ============
XQ1       reference, 0.2 mA
XQ2       PTAT transistor, 0.05 mA
XQ3       clamp diode for XQ5's collector
XQ4       beta helper, drives VB
XQ5, XQ6  error amplifier
XR3       carries the VBE difference of the core  0.5     1.135    716 ohm
XRL1      XQ1's collector load                    0.7     5.890    2251 ohm
XRL2      XQ2's collector load                    0.5     17.445   8999 ohm
XRE       the bandgap-style voltage               3.0     2.300    221.9 ohm
XRT       VBE of XQ1 into XRE                     2.2     5.685    700 ohm
XRA       amplifier tail                          1.2     6.255    1400 ohm
XRD       amplifier load, node ``d``              1.0     10.625   2800 ohm
XRD2      feed of node ``d2``                     1.4     11.675   2200 ohm
XRC4      helper collector, from VCC              3.4     7.605    600 ohm
XRB       helper collector, to VEE                1.6     18.330   3000 ohm
XRZ1      zero of ``d2``'s compensation           2.0     0.5      99.6 ohm
XC1       MIM capacitor from ``dz2`` to VEE       26.5    25.0     0.998 pF
XRZ2      zero of ``d``'s compensation            2.0     0.5      99.6 ohm
XC2       MIM capacitor from ``dz`` to VEE        26.5    25.0     0.998 pF
========= ======================================= ======= ======== ============

The widths follow the rule above from the worst terminal currents in ``cells/cml_bias_1/recipe.toml``
(1.903 mA in XRC4, 1.449 mA in XRE, 1.243 mA in XRT). The cell draws at most 2.862 mA from VCC
(tt, 3.36 V, -40 C), so it is less dense than cml_buf_1. Each capacitor is 0.998 pF by the kit's
cmim model at the typical corner (1.5 fF/um2 over 662.5 um2 and 40 aF/um over 103 um of edge), and
10% more at the slow corner's cap_wcs. Each reaches its node through a 99.6 ohm rppd (XRZ1, XRZ2),
which puts a zero at 1.6 GHz into that node's compensation. Neither branch carries DC current, so
the operating point and the recipe's net currents are those of the cell without them.

The two capacitors set the cell's width. It was 100 sites (48.00 um, 1451.5 um2) and is now 127
sites (60.96 by 30.24 um, 1843.4 um2). XC1 and XC2 stand side by side over the devices, each
centred in the cell's height, with its Metal5 bottom plate from 2.02 to 28.22 um and its TopMetal1
top plate from 3.15 to 27.09 um, 2.15 um clear of the rail twins. The bottom plates are on VEE and
the top plates on ``dz2`` and ``dz``, so the VEE plates lie between the two nodes and the VB track. A
TopMetal1 strap 1.64 um high takes each top plate to a TopVia1 on a Metal5 landing 0.30 um left of
its bottom plate. Under the landing a stack of 2 by 2 vias in each of Via4, Via3 and Via2 comes down
to a Metal2 pad at grid rows 8 and 9, below the bias track and 0.24 um or more from it in Metal3.
Three columns to the right, a second stack under the bottom plate brings VEE down to its own pad,
and the router joins both pads to their nets. The landings stand at columns 3 and 66 of the recipe.
In the LEF the capacitors' metal from Metal3 up is all obstruction, VEE's plates and stacks too, so
the block's grid meets VEE only at the rails and twins.

The series resistors XRZ1 and XRZ2 did not change the cell's size. They lie under the capacitors
at grid row 3, between the tap strip and the lower device row, with the ``dz2`` or ``dz`` head on
top. XRZ1 stands at column 3, right under its capacitor's landing, and XRZ2 at column 58, eight
columns left of its landing, so each ``dz`` wire is a few tracks long. The ``d2`` head reaches XQ3 up
column 1, and the ``d`` head reaches XRL2 along Metal1 over XRE and XRA. The typical value of
99.6 ohm is the kit's rppd model at res_typ and 27 C (106.1 ohm at res_wcs), from an operating
point of one rppd. In the extraction of ``make extract`` on the change that added them,
``build/extracted/cml_bias_1.spice`` has both resistors as rppd with w = 2u and l = 0.5u, from
``d2`` to ``dz2`` and from ``d`` to ``dz``, and both capacitors as cap_cmim with w = 26.5u and
l = 25u from ``dz2`` and ``dz`` to VEE. VB couples 0.96 fF to ``d`` and 0.17 fF to ``dz``, 0.69 fF
to ``d2`` and 0.12 fF to ``dz2``, and 13.7 fF to VEE.

Hand calculation
~~~~~~~~~~~~~~~~

The hand figures take each VBE from a DC sweep of one npn13G2 at 1.2 V collector-emitter, tt models,
which we ran in a scratch folder with the kit's ``.spiceinit``:

.. code-block:: spice

   vbe of npn13G2 against collector current, VCE 1.2 V
   .lib cornerHBT.lib hbt_typ
   Vc c 0 1.2
   Vb b 0 0.8
   XQ c b 0 0 npn13G2 Nx=1
   .control
   set num_threads=1
   foreach t -40 27 125
   set temp=$t
   dc Vb 0.6 1.1 0.0005
   let ic = -i(vc)
   meas dc vbe200u find v(b) when ic=200u
   meas dc vbe1m find v(b) when ic=1m
   end
   .endc
   .end

It gives 0.811 V at 0.2 mA and 0.875 V at 1 mA at 27 C, and 0.870 V and 0.925 V at -40 C. The
difference is 22 mV more than VT ln 5, which is the drop across the model's emitter resistance.
The core current follows from the VBE difference, I2 = VT ln 4 / XR3 and I1 = 4 I2. XRT carries
VBE1 / XRT. The voltage across XRE is XRE (I1 + I2 + VBE1 / XRT), VB adds VBE1, and a tail carries
(VB - VBE at 1 mA) / 249.8 ohm. The swing is that current through a 300 ohm load. The ngspice column
comes from ``python3 flow/net_currents.py --report [--corner CORNER --vcc VCC --temp TEMP]
cml_bias_1 cml_buf_1 cml_latch_1``, with a full row on VB. Its currents are read from the node
voltages and the resistor values above.

=========================== ========= ========= ========= ========= ========= =========
Figure                      tt, 3.2 V, 27 C               tt, 3.04 V, -40 C
--------------------------- ----------------------------- -----------------------------
\                           Hand      ngspice             Hand      ngspice
=========================== ========= ========= ========= ========= ========= =========
XQ2 current, I2             0.050 mA  0.055 mA            0.039 mA  0.039 mA
XQ1 current, I1             0.200 mA  0.209 mA            0.156 mA  0.142 mA
VBE of XQ1                  0.811 V   0.812 V             0.864 V   0.861 V
XRT current                 1.159 mA  1.160 mA            1.234 mA  1.230 mA
voltage across XRE          0.313 V   0.316 V             0.317 V   0.314 V
VB                          1.124 V   1.128 V             1.181 V   1.175 V
tail current                0.996 mA  1.009 mA            1.024 mA  0.994 mA
swing of a 300 ohm load     299 mV    302 mV              307 mV    298 mV
=========================== ========= ========= ========= ========= ========= =========

The tail currents of the ngspice column are those of cml_buf_1 at 27 C and cml_latch_1 at -40 C.
In the run XQ1 carries 3.8 and 3.6 times the current of XQ2 instead of 4, because the amplifier
needs a few tens of millivolts between its inputs to take up XRD's current, so the core is not
held exactly at balance.

At 3.04 V and -40 C the cell has the least headroom. ``d`` sits at VB plus XQ4's VBE, 1.18 V +
0.94 V = 2.12 V (ngspice 2.117 V), which leaves XRD 0.92 V. XQ1's collector is ``d`` less
0.156 mA times XRL1, 1.77 V (ngspice 1.799 V), so XQ1 has 1.45 V from collector to emitter (ngspice
1.485 V, and 1.496 V with slow models) against the 1.6 V limit. The helper's collector sits at
3.04 V x 3000 / 3600 less its 1.25 mA times 500 ohm, 1.91 V (ngspice 1.906 V), so its base is
0.21 V above its collector (ngspice 0.211 V, 0.245 V slow) against the 0.40 V limit. In the latch,
the current source keeps 1.013 V from collector to emitter with 0.087 V of reverse VBC.

Stability of the bias loop
~~~~~~~~~~~~~~~~~~~~~~~~~~

The helper XQ4 is an emitter follower with its base on ``d``, and ``d`` has XRD's 2.80 kohm behind
it. Above its beta corner a follower passes its base resistance to the emitter divided by a current
gain that falls as fT / f, so its output looks like 1/gm in series with an inductance L = R / (2 pi
fT). At XQ4's 1.26 mA, gm is 48.7 mS and fT is 330 GHz. We took fT from an AC run of one npn13G2 at
1.2 V collector-emitter and 1.46 mA, tt models, 27 C, where the current gain times the frequency was
3.30e11 Hz from 10 to 30 GHz. That gives 20.5 ohm and 1.35 nH. The failing case of design review
finding 16, eight cml_buf_1 on the pin and four more 60 ohm along the track, puts 12 x 10.8 fF of VB
pin capacitance (``lib/cml_tt.lib``) and 22.1 fF of the bias cell's own track on VB, 151 fF in all.
Follower and load then resonate at 1 / (2 pi sqrt(1.35 nH x 151 fF)) = 11.1 GHz. The 20.5 ohm would
damp that, but the loop behind the follower adds phase there. In a scratch run of
``benches/stability.sp`` with the capacitors taken out of the extracted cell (tt, 3.2 V, 27 C, the
same load) the pole pair lies at 10.2 GHz with a damping of -0.16, so VB rings up until the tails
limit it.

The compensation gives ``d`` and ``d2`` each 1 pF to VEE through 100 ohm (XRZ2 and XC2, XRZ1 and
XC1). Above 1 / (2 pi x 2.80 kohm x 1 pF) = 57 MHz the capacitor and not XRD sets the follower's
base impedance, and the inductance becomes a resistance of 1 / (2 pi fT C) = 0.48 ohm in series with
1/gm. Above 1 / (2 pi x 100 ohm x 1 pF) = 1.6 GHz the base sees the 100 ohm instead, and the
follower shows 100 ohm / (2 pi fT) = 48 pH. With 151 fF that resonates at 59 GHz with a damping of
(20.5 ohm / 2) x sqrt(151 fF / 48 pH) = 0.58, far above the loop's band. ``d2`` needs the same,
because the diode-connected XQ3 is a second follower from ``d2`` onto VB. The resistor matters. With
the capacitors alone, ``signoff sim signoff/cml.toml stability`` gave a least damping of 0.353 (tt,
3.36 V, 27 C, on a limit row of 40 tails, as the bench then had). We then added an ideal resistor in
series with each capacitor of that extracted cell and ran the deck at the six weakest points in a
scratch folder. The least damping was 0.59 with 50 ohm, 0.96 with 100 ohm and 0.55 with 200 ohm,
where the follower's own peak comes back at 10 to 16 GHz. A 1.5 pF capacitor without a resistor gave
0.51 at four of them. A capacitor on VB itself makes things worse, because it resonates with the
follower's inductance. In our first scratch runs, 1 pF from VB to VEE on the uncompensated cell
moved the damping of finding 16's case from -0.05 to -0.20 (by the phase slope at the peak, which
the bench used before the pole fit).

One bias cell serves at most 33 tails on 536.16 um of track (doc/slice_template.rst, Row limit), and
the stability bench's limit row is that row. What is left is the loop's own resonance near 1 GHz
and the follower's peak, now well damped, at 13 to 20 GHz. The figures below come from ``signoff sim
signoff/cml.toml stability`` and ``signoff sim signoff/cml.toml ringdown`` on the tree of this
change, 90 and 72 runs with every one measured, the fifth load in a second run of each. The least
damping of each load was 0.740 (one cml_buf_1 on the pin, 1.08 GHz), 0.758 (the case of finding 16,
13.1 GHz), 1.178 (the limit row, 1.21 GHz), 0.761 (the bare limit track, 19.4 GHz) and 0.639 (the
cluster of latches, 17.3 GHz). These loads do not bound every row: the reviewer of this change
found 0.675 with sixteen cml_buf_1 on the pin (design review, finding 17).

=========================================== ================= ===================================
Figure                                      Row               Worst
=========================================== ================= ===================================
least damping of a fitted pole pair         at least 0.4      0.639 at 17.3 GHz, tt, 3.04 V,
                                                              -40 C, cluster of cml_latch_1
ring at the pin or far end, 2.0 ns to       at most 1 mV      0.80 uV, slow, 3.04 V, 125 C,
2.5 ns after a 2 fC kick                                      cluster of cml_latch_1
=========================================== ================= ===================================

The two benches took 12.3 core-minutes in those runs and the full sign-off run, on 8 cores shared
with other runs (from the start and end times of each run's files): 6.2 for the 90 AC runs and 6.1
for the 72 transients. The tail bench on the longest row took 33.1 core-minutes in the same
sign-off run.

The kick moves VB by 7.7 mV to 15.9 mV, and 2 ns later every load is within a microvolt. What
remains at slow, 3.04 V and 125 C is about the same for all four loads, so it is the slow drift of
the operating point after the kick and not a ring. Without the compensation the case of finding 16
rings with 182 mV peak to peak in the same window (``signoff sim signoff/cml.toml ringdown`` at tt,
3.2 V, 27 C, on the cell before it had the capacitors), and the fault ``bias_no_compensation`` holds
that. It removes the capacitors and resistors with a patch, rebuilds the cell and runs this case
alone in ``tests/test_stability_figures.py``, which gave 183.4 mV on the patched copy of this change. The
whole vb_ring row cannot stand in there, because the uncompensated cell's operating point at tt,
3.2 V and -40 C meets a singular matrix in gmin stepping, and a run with that warning gives no
value.

The damping from the AC fit was compared once with a ring-down in a transient run
(``tests/test_stability_figures.py``). The compensated cell rings for less than a period, so the
test cuts both capacitors to 1 um of width, where one cml_buf_1 on the pin gives a damping of 0.0909
at 8.64 GHz by AC. The decay of the extrema of VB after the kick gives 0.0932 at 8.55 GHz. The test
fails past a factor of 1.25 in damping or 5% in frequency.

The compensation costs area and settling. The cell grew from 100 to 127 sites (1451.5 um2 to 1843.4
um2). In the tail bench's 1 ns supply ramp at tt, 3.2 V and 27 C, VB and the tail came within 1% of
their final values 0.52 ns after the ramp with the cell before the change and 4.02 ns after it with
the compensated cell,
which is about R C of ``d``. Within 0.1% both take 27 ns, which is self-heating. The supply at which
the cell switches on during the 10 us ramp rose by 5 to 9 mV.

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
tail node sits 0.90 V lower again. cml_bias_1 puts VB one VBE plus 0.25 V above VEE, and the
current source copies that drop onto its own degeneration. XQ1 has its base 0.30 V above its
collector, which is the price of driving a top pair at level 0. XQ2 is off, with 0.88 V from
collector to emitter.

The ngspice column comes from ``python3 flow/net_currents.py --report --vcc 3.2 cml_buf_1`` (tt
models, 27 C, A high).

============================== ======== ========
Figure                         Hand     ngspice
============================== ======== ========
Y                              3.20 V   3.2000 V
Y_N                            2.90 V   2.8977 V
pair                           2.32 V   2.3193 V
tail                           1.42 V   1.4113 V
degen                          0.25 V   0.2525 V
VB                             1.13 V   1.1281 V
drop across XRS                0.90 V   0.9080 V
XQ3 collector-emitter          1.17 V   1.159 V
XQ3 forward base-collector     -0.29 V  -0.283 V
XQ1 forward base-collector     0.30 V   0.302 V
XQ3 collector current          0.996 mA 1.009 mA
============================== ======== ========

The hand figure of the tail current is that of the cml_bias_1 section above.

The current source is closest to saturation with the slow models at 3.04 V and -40 C. The hand
calculation puts the pair's emitters 0.94 V below VCC. There cml_bias_1 gives 0.904 mA and VB at
1.182 V (``--report --corner slow --vcc 3.04 --temp -40``), and XRS, about 10% high, drops 0.90 V.
The source is left with 0.96 V from collector to emitter and 0.02 V of reverse VBC, where ngspice
gives 0.971 V and -0.034 V. That is well inside the limit.

cml_bufef_1
-----------

The buffer with emitter-follower outputs takes level-0 inputs and gives level-1 outputs (Y = A). It
drives every level-1 input, such as the clock pair of cml_latch_1, and long wires. The switching
pair is that of cml_buf_1, with the same net names (``pair``, ``tail``, ``degen``), the same
300 ohm loads XR1 and XR2, the 900 ohm level shift XRS and the current source XQ3 with XRE. The
pair's collectors are ``out_n`` (XQ1, base A) and ``out`` (XQ2, base A_N). Two followers, XQ4 on
``out_n`` and XQ5 on ``out``, have their collectors on VCC and give Y_N and Y one VBE lower. Each
follower pulls down to VEE through its own rppd, XR3 for Y_N and XR4 for Y. A current source in
place of a pull-down resistor would see over 2 V from collector to emitter.

====== ========= ======= ===================================
Port   Direction Level   Function
====== ========= ======= ===================================
A      input     0       data
A_N    input     0       complement of A
Y      output    1       equals A
Y_N    output    1       equals A_N
VB     input             current source bias
VCC    supply
VEE    supply            ground and substrate
====== ========= ======= ===================================

A follower charges its load through its own emitter, so a rising output is fast at any current. A
falling output turns the follower off, and the load then discharges through the pull-down alone. We
set the follower current from that fall into 30 fF, which stands for a latch clock pair and some
wire. The table compares three pull-downs at tt, 3.2 V and 27 C, with the 20% to 80% edges of Y.
It comes from a scratch deck of the schematic with ideal inputs (20 ps edges), the ideal VB fixture
and a capacitor on each output, so wiring is not included.

========== ========= ============ ============ ============= =============
Current    XR4 l     Rise, 30 fF  Fall, 30 fF  Rise, 100 fF  Fall, 100 fF
========== ========= ============ ============ ============= =============
0.50 mA    26.95 um  6.4 ps       12.6 ps      9.3 ps        40.8 ps
0.75 mA    17.80 um  6.2 ps       8.2 ps       8.9 ps        26.9 ps
1.00 mA    13.28 um  6.2 ps       6.5 ps       8.7 ps        20.1 ps
========== ========= ============ ============ ============= =============

We chose 0.75 mA. At 0.50 mA the fall into 30 fF takes twice as long as the rise, and 1.00 mA saves
only 1.7 ps there but adds 0.5 mA to each rail, which costs about 15 sites of width under the rail
density rule. As a hand check, the 176 mV from 20% to 80% of the swing at 0.75 mA into 30 fF take
7.0 ps, and ngspice gives 8.2 ps, because the load also holds the follower's own capacitance and
the pull-down current falls with Y. The pull-downs XR3 and XR4 carry at most 0.813 mA, so they are
1.5 um wide and 17.80 um long, 3107.5 ohm. The cell draws at most 2.575 mA from VCC and 2.581 mA
into VEE (tt, 3.36 V, 125 C), so it is 78 sites wide.

For the hand calculation the pair works exactly as in cml_buf_1, so ``out`` sits at VCC and
``out_n`` one swing below it when A is high. A follower's VBE is 0.875 V at 1 mA (the sweep of the
cml_bias_1 section) less VT ln(1 mA / I), which is 0.868 V at 0.75 mA and 0.864 V at 0.65 mA. Y is
then 2.33 V and draws 0.75 mA through XR4, and Y_N 2.04 V and 0.66 mA through XR3. A follower's
collector-emitter voltage is its output's distance below VCC. The ngspice column comes from
``python3 flow/net_currents.py --report --vcc 3.2 cml_bufef_1`` (tt, 27 C, A high, VB from
cml_bias_1).

============================== ======== ========
Figure                         Hand     ngspice
============================== ======== ========
out                            3.20 V   3.1997 V
out_n                          2.90 V   2.8974 V
Y                              2.33 V   2.3368 V
Y_N                            2.04 V   2.0427 V
swing of Y                     297 mV   294 mV
XQ5 collector-emitter          0.87 V   0.863 V
XQ4 collector-emitter          1.16 V   1.157 V
XQ3 collector current          0.996 mA 1.009 mA
============================== ======== ========

In ngspice the followers' VBE is about 10 mV below the hand figure, mostly from self-heating, which
the sweep at 1.2 V of VCE does not share. The table of the benches below gives the output levels and
the followers' collector-emitter voltage and current at every point of the grid, on the extracted
cell driven by cml_buf_1 and loaded by a latch clock pair.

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
Q_N                            2.90 V   2.8977 V
track                          2.32 V   2.3193 V
hold                           2.62 V   2.6215 V
tail                           1.47 V   1.4716 V
degen                          0.25 V   0.2530 V
VB                             1.13 V   1.1281 V
XQ7 collector-emitter          1.22 V   1.219 V
XQ7 forward base-collector     -0.34 V  -0.344 V
XQ1 forward base-collector     0.30 V   0.302 V
XQ5 forward base-collector     0.03 V   0.031 V
XQ7 collector current          0.996 mA 1.011 mA
============================== ======== ========

A transient at tt shows that the latch holds while CLK is low and follows D while CLK is high. The
deck below drives CLK at 1 GHz and changes D in both phases. We ran it as
``PDK=ihp-sg13g2 ngspice -b latch_tran.cir`` in a scratch folder that held the kit's ``.spiceinit``
and links named ``cells`` and ``tests`` to the project's folders. That run came before cml_bias_1
and takes VB from the ideal 1 mA fixture ``tests/cases/vb_fixture.spice``, which is kept for it.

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

Fillers
-------

The fillers close the gaps that placement leaves in a row of a routed block. They hold no device.
Each one has the frame of every other cell, so that the Metal1 rails, their TopMetal1 twins, the
Metal3 VB track and the tap strip run on across a gap.

=========== ===== ========== ===========
Cell        Sites Width (um) Tap Conts
=========== ===== ========== ===========
cml_fill_4  4     1.92       2
cml_fill_5  5     2.40       3
cml_fill_6  6     2.88       4
cml_fill_7  7     3.36       5
cml_fill_8  8     3.84       6
cml_fill_16 16    7.68       14
=========== ===== ========== ===========

The narrowest filler is four sites wide, because a cell's TopMetal1 twin spans the cell and must be
at least 1.64 um wide (TM1.a). At one or two sites the kit's DRC fails on the twin of the cell
alone, although the twins of a row merge and the abutment check is clean, and leaving the twin out
would leave a gap in the row's twin under the 1.64 um TopMetal1 space (TM1.b). slicegen therefore
refuses any cell under four sites. With widths of 4 to 8 sites every gap of four sites or more can
be filled, and cml_fill_16 keeps the count down in long gaps. A gap of one to three sites cannot
be filled, so a block must leave none: ``flow/block.tcl`` makes every gap and row end either zero
or at least four sites wide.

The schematic of a filler is a ``.subckt`` with the ports VB, VCC and VEE and nothing inside, in
the order of cml_bias_1. Its recipe gives only ``sites``, and its Verilog model is an empty module.
slicegen routes nothing in a filler, because every net there has a single terminal, and it writes
the LEF macro as ``CLASS CORE SPACER``. VB is a pin on the Metal3 track alone, with ``USE ANALOG``
as in the other cells.

``flow/net_currents.py`` runs no simulation for a cell without devices and leaves its recipe as it
is. It fails when such a recipe holds the marker line, ``[net_ma]`` or ``[terminal_ma]``. In
``signoff/cml.toml`` every filler has ``fixture = ""`` and a ``reason`` in place of logic, and the
original check does not compare cells that hold no device with the kit's cells.

VB bias and row load
--------------------

Every run of a cell takes VB from cml_bias_1 with the load of a whole row on it, as a cell sees VB
in a real row. ``benches/row_load.spice`` (written by ``flow/row_load.py``) holds the subcircuit
``cml_row_load``: 32 current sources like those of our cells along the RC ladder of a 640 um Metal3
VB track, with 3.52 ohm and 1.37 fF a segment from the kit's Magic extraction figures for Metal3.
The operating points of ``flow/net_currents.py`` place the schematic of cml_bias_1 and one row
load beside the cell. Sign-off places the extracted cml_bias_1 and the same row load around each
logic cell (``fixture`` and ``[spice] include`` in ``signoff/cml.toml``), and so do the benches
below, except the tail bench.

A tail loads VB mostly through its base-collector capacitance. The 250 ohm degeneration
bootstraps the base-emitter capacitance, while the base-collector capacitance appears multiplied
by the gain from base to collector, which depends on what the collector sees. In cml_buf_1 and
cml_bufef_1 the collector drives the emitters of the pair through the 6 um rppd. Because VB moves every tail at once, the 32 collectors of the row load
share one such path at 32 times the size: the same rppd with ``m=32``, and four npn13G2 Nx=8 from
VCC as diodes, which stand for the conducting pair transistors at 1 mA an emitter. The collectors
sit at 1.422 V at tt, 3.2 V, 27 C and at 1.359 V at slow, 3.04 V, 125 C.

``flow/row_load_match.py`` checks the row load against a row of real cells. It puts 32 extracted
cells on the resistance of the same track, one on each tap: 11 cml_buf_1, 11 cml_latch_1
(transparent) and 10 cml_bufef_1 in turn, with static legal inputs at the levels of
``signoff/cml.toml``. That row has no track capacitance of its own, because every extracted cell
holds the capacitance of the VB Metal3 over its width. VB comes from the extracted cml_bias_1 with
a row load on it, and an ideal copy of it drives each row through an AC source from 100 kHz to
20 GHz. The check fails when the row load's impedance lies more than a factor of 1.2 either way
from the real row's, or more than 15 degrees from it in phase, at any frequency. The run of
``python3 flow/row_load_match.py`` (``make rowload``) gives:

==================== =================================== ==================================
Condition            Row load's \|Z\| over real row's     Row load's phase less real row's
==================== =================================== ==================================
tt, 3.2 V, 27 C      0.955 to 1.008 (worst at 6.3 GHz)   +6.5 degrees at 20 GHz
slow, 3.04 V, 125 C  0.952 to 1.024 (worst at 4.5 GHz)   +6.8 degrees at 20 GHz
==================== =================================== ==================================

The real row takes 52.51 uA from VB at tt (the row load 52.44 uA), and its tails' collectors
lie between 1.412 V and 1.472 V. The previous row load, whose collectors shared one node held by
56 ohm from VCC, fails the same run (``--row-load`` on ``benches/row_load.spice`` of commit
e060ab0): its impedance falls to 0.655 of the real row's at 0.89 GHz at tt and to 0.725 at 1.26 GHz
at slow. That node gave each tail a collector load of 32 x 56 ohm, so too much Miller capacitance.

The row load stands for a mixed row, and a row of one kind falls outside the margin. With
``--order cml_latch_1`` the row load's impedance is 0.62 of the real row's at 1.26 GHz at tt (0.63
at slow) and 18.3 degrees off at 15.9 GHz, because the latch's tail drives the clock pair's
emitters directly and shows VB little Miller capacitance. With ``--order cml_bufef_1`` it is 1.22
times the real row's at 0.80 GHz at tt (1.19 at slow), from the longer VB Metal3 of that cell,
and with ``--order cml_buf_1`` 1.07 times. A bench that must hold for such rows loads VB with the
real cells instead.

The tail bench does not use the row load. It takes the longest row that one bias cell serves,
``cml_row_limit`` in ``benches/row_limit.spice`` from the same generator. It holds 32 current
sources and a far tap for a 33rd along 536.16 um of Metal3 at its 125 C resistance, 60.96 um across
the bias cell and then 14.40 um a tail, as dense as cml_buf_1 (doc/slice_template.rst, Row limit).
Its collectors share the network of the row load.

A self-biased reference also has a state in which no current flows, so every run of
``flow/net_currents.py`` must see VB at 0.9 V or more. Over its 18 conditions and every state of
the four cells, VB lies between 1.039 V and 1.193 V in the run of ``python3 flow/net_currents.py
--check cml_bias_1 cml_buf_1 cml_bufef_1 cml_latch_1``. In the run of ``python3
flow/net_currents.py --report cml_bias_1`` VB is 1.1281 V at tt, 3.2 V and 27 C, and the row takes
0.0524 mA of base current from it.

Benches
-------

Seven plain ngspice decks in ``benches/`` judge the tail, the levels, the bias loop and the toggle
rate. Sign-off runs each of them on the extracted cells at both corners, all but toggle also at -40,
27 and 125 C by 3.04, 3.2 and 3.36 V, with VB from the extracted cml_bias_1 and a full row load on
it (the stability and ringdown decks put rows of extracted cells there instead), and judges their
figures against the rows of ``signoff/cml.toml`` and ``signoff/cml.limits.toml``. Each deck writes
its raw values to a file in its run folder, and a small script (``benches/tail.py``,
``benches/worst.py``, ``benches/stability.py`` or ``benches/toggle.py``) picks the figure and fails
on a missing, garbled or unexpected value or on an ngspice error.

============ ======================================================================================
Bench        What it does
============ ======================================================================================
tail         cml_bias_1 with the longest row, one more tail at the pin and the row's last tail at
             its far end, each with its collector held by a source. An operating point at 1.4 V
             gives both tail currents, a DC sweep of the pin tail's collector the output
             resistance over 1.10 V to 1.75 V, and two supply ramps from 0 V (1 ns and 10 us,
             ``uic``) the start-up. A ramp fails when VB or the pin tail is more than 1% off the
             operating point 50 ns after the ramp, ten thermal time constants of an npn13G2.
steering     Share of the tail on the side whose base is 250 mV higher, from collector currents,
             for cml_buf_1's pair at level 0 and cml_latch_1's clock pair at level 1, both signs.
swing        Single-ended swing of cml_buf_1, cml_bufef_1 and cml_latch_1 (transparent), each
             input driven by the buffer of its level, each output loaded by one input of its kind.
soa          Every HBT of every cell in the deck, drivers and loads included, written from the
             schematics by ``flow/soa_bench.py``. A transient holds each legal state of the latch
             (transparent with D high and low, holding either value while D changes) for 50 ns
             and reads it at the end, and a 3.3 ns transient toggles D and CLK at 1 GHz.
stability    cml_bias_1 with one of five loads of extracted cells on VB: a cml_buf_1 on the pin,
             eight cml_buf_1 on the pin and four more 60 ohm along (design review finding 16), the
             limit row of 33 cells with the three kinds in turn, the bare limit track with a
             cml_latch_1 at its far end, and the cluster of finding 16 built of cml_latch_1. An AC
             current into the pin gives the port impedance, and a pole pair fitted within a factor
             of 1.5 around each peak of it gives the damping.
ringdown     The same loads but the limit row, with a 2 fC kick into the pin at 100 ps. VB is
             judged at the pin and at the far end from 2.0 ns to 2.5 ns after the kick.
toggle       Highest input frequency at which each output of cml_buf_1, cml_bufef_1 and the
             transparent cml_latch_1 still swings 250 mV, at the two corners only (Toggle rate).
============ ======================================================================================

The figures come from ``signoff run signoff/cml.toml`` on the tree of the change that added the
stability bench, whose table is ``build/signoff/cml/spec/table.md`` (spec took 21 min on 8 cores
shared with other runs). That change also put the tail bench on the longest row, which added the
far tail, and rebuilt the row load, which moved the switch-on supply from 2.865 V and the worst
collector-emitter and forward VBC figures by 1 mV and 2 mV. Every binding row holds at every point.

=================== ============ ======================== ====================== ================
Figure              Worst        Where                    Limit                  Device
=================== ============ ======================== ====================== ================
start-up failures   0            every point              at most 0
tail current        0.889 mA     slow, 3.04 V, 125 C      0.85 mA to 1.15 mA
tail current        1.042 mA     tt, 3.36 V, 125 C        0.85 mA to 1.15 mA
far tail current    0.861 mA     slow, 3.04 V, 125 C      0.85 mA to 1.15 mA
far tail current    1.024 mA     tt, 3.36 V, -40 C        0.85 mA to 1.15 mA
output resistance   29.8 kohm    tt, 3.36 V, 125 C        at least 20 kohm
switch-on supply    2.877 V      slow, 3.04 V, -40 C      2.74 V, stretch        cml_bias_1
steered share       99.74%       slow, 3.36 V, 125 C      at least 99%
least swing         279.6 mV     slow, 3.04 V, 125 C      at least 250 mV
greatest swing      314.8 mV     tt, 3.36 V, 125 C        at most 400 mV
collector-emitter   1.517 V      tt, 3.36 V, 125 C        1.6 V; 1.4 V stretch   load latch XQ7
forward VBC         0.352 V      tt, 3.36 V, -40 C        at most 0.40 V         clock driver XQ1
reverse VBE         -0.177 V     tt, 3.36 V, 125 C        at most 1.0 V          latch XQ4
collector current   1.41 mA      tt, 3.36 V, -40 C        at most 3.5 mA         load latch XQ5
=================== ============ ======================== ====================== ================

The worst soa figures all fall in the toggling transient. A negative reverse VBE means that no
junction is reverse biased anywhere. The 1.4 V stretch figure is missed at 9 of the 18 points,
by the current source XQ7 of both latches (at most 1.516 V in cml_latch_1) and by XQ1, XQ2, XQ4,
XQ5 and XQ6 of cml_bias_1 (at most 1.501 V, XQ1, slow, 3.04 V, -40 C). At 125 C the follower of the
level-1 driver puts CLK's high level 0.79 V below VCC, 0.06 V above the fixed drive of
``flow/net_currents.py``, so the latch's tail node and XQ7's collector sit that much higher than in
its operating points.

The outputs of cml_bufef_1 in the soa bench, with A high, at every point of the grid. A level is
given as its distance below VCC, which is also the collector-emitter voltage of the follower that
drives it, and the currents are those of the followers of the high and the low output.

====== ====== ====== ========== ========= ======= ============ ============
Corner VCC    Temp   Y high     Y_N low   Swing   Follower,    Follower,
                     below VCC  below VCC         high output  low output
====== ====== ====== ========== ========= ======= ============ ============
tt     3.04 V -40 C  0.911 V    1.201 V   290 mV  0.691 mA     0.596 mA
tt     3.04 V 27 C   0.860 V    1.146 V   286 mV  0.702 mA     0.609 mA
tt     3.04 V 125 C  0.779 V    1.062 V   283 mV  0.715 mA     0.623 mA
tt     3.2 V  -40 C  0.914 V    1.210 V   296 mV  0.742 mA     0.645 mA
tt     3.2 V  27 C   0.863 V    1.157 V   294 mV  0.752 mA     0.656 mA
tt     3.2 V  125 C  0.783 V    1.077 V   294 mV  0.764 mA     0.669 mA
tt     3.36 V -40 C  0.917 V    1.219 V   302 mV  0.793 mA     0.694 mA
tt     3.36 V 27 C   0.867 V    1.168 V   301 mV  0.803 mA     0.704 mA
tt     3.36 V 125 C  0.787 V    1.092 V   305 mV  0.814 mA     0.715 mA
slow   3.04 V -40 C  0.919 V    1.205 V   286 mV  0.627 mA     0.541 mA
slow   3.04 V 27 C   0.869 V    1.152 V   283 mV  0.637 mA     0.552 mA
slow   3.04 V 125 C  0.790 V    1.069 V   280 mV  0.648 mA     0.564 mA
slow   3.2 V  -40 C  0.922 V    1.215 V   293 mV  0.674 mA     0.586 mA
slow   3.2 V  27 C   0.872 V    1.164 V   291 mV  0.683 mA     0.595 mA
slow   3.2 V  125 C  0.794 V    1.085 V   291 mV  0.693 mA     0.605 mA
slow   3.36 V -40 C  0.925 V    1.224 V   299 mV  0.720 mA     0.630 mA
slow   3.36 V 27 C   0.876 V    1.175 V   299 mV  0.728 mA     0.638 mA
slow   3.36 V 125 C  0.797 V    1.100 V   302 mV  0.738 mA     0.647 mA
====== ====== ====== ========== ========= ======= ============ ============

Hand checks
~~~~~~~~~~~

Steering. A pair whose bases are 250 mV apart leaves exp(-250 mV / VT) of its tail on the off side,
0.006% at 27 C and 0.07% at 125 C. The conducting transistor's emitter resistance takes about
22 mV of the 250 mV at 1 mA (the VBE sweep of the cml_bias_1 section), which raises that to 0.015%
and 0.13%. The bench leaves 0.027% (tt, 3.2 V, 27 C) and 0.26% at worst (slow, 3.36 V, 125 C) off,
within a factor of two of the hand figure, with the bench higher.

Output resistance. The tail bench's schematic run (``signoff sim`` of the tail bench with
``--schematic`` on a scratch copy of this configuration) compared ro (1 + gm RE) with the same
deck with the reference tail's self-heating off. ro is 724 kohm, from a sweep of one npn13G2
without self-heating at 1 mA and 1.10 V to 1.20 V, and gm is 16.0 mS, because the model's emitter
resistance and high injection cut it from Ic / VT. With RE = 249.8 ohm that gives 3.6 Mohm against
3.34 Mohm in the deck. Self-heating sets the figure. A higher collector voltage heats the tail by
Rth Ic = 11.5 K per volt, which lowers its VBE by 0.86 mV per kelvin, and the emitter loop turns
that into current, an output resistance of (RE + 1/gm) / (Ic Rth 0.86 mV/K) = 31.7 kohm. Both in
parallel give 31.4 kohm, against 31.8 kohm from the extracted cells at tt, 3.2 V and 27 C. Both
terms raise the current with the collector voltage, as the sweep does, so a swapped sign would show
as a negative resistance.

Tail current. The cml_bias_1 section derives the tail current from the reference voltage across
XRE, 0.996 mA at tt, 3.2 V and 27 C and 1.024 mA at 3.04 V and -40 C. The tail bench gives
1.009 mA and 0.998 mA there.

Far tail. At slow, 3.04 V and 125 C the tail bench puts VB at 1.0486 V on the pin and 1.0387 V at
the far tap. We swept one tail in a scratch folder with the kit's ``.spiceinit``:

.. code-block:: spice

   base current of one tail at slow, 125 C
   .lib cornerHBT.lib hbt_wcs
   .lib cornerRES.lib res_wcs
   .temp 125
   Vc c 0 1.4
   Vb b 0 1.04
   XQ c b e 0 npn13G2 Nx=1
   XR e 0 0 rppd w=1.8u l=1.47u b=0
   .control
   set num_threads=1
   dc Vb 1.030 1.050 0.001
   let ic = -i(vc)
   let ib = -i(vb)
   print ic ib
   .endc
   .end

It gives 4.13 uA of base current at 1.04 V and 2.85 uA of collector current per mV of base. Tail k
of the row draws its base current across the 60.96 um in the bias cell and k steps of 14.40 um, so
the 33 tails load the track like 60.96 x 33 + 14.40 x (1 + 2 + ... + 33) = 10090 um of it, 2385
ohm at 0.236 ohm per um. At about 4.2 uA a tail that is 10.0 mV, against 9.9 mV in the bench, and
10.0 mV x 2.85 uA/mV takes 28.5 uA from the far tail, 0.889 - 0.029 = 0.860 mA against 0.861 mA.
The track at its 27 C resistance would drop a quarter less, and half the tails would drop less
than a third as much.

Toggle rate
~~~~~~~~~~~

The deck ``benches/toggle.sp`` finds the highest input frequency at which a cell's outputs
still swing 250 mV single-ended. It measures cml_buf_1, cml_bufef_1 and cml_latch_1, each placed as
in the swing bench. The input is driven by the buffer of its level, each output is loaded by one
input of its own kind, and VB comes from the extracted cml_bias_1 with the row load. An ideal sine
from VCC - 0.3 V to VCC drives that buffer, so the cell sees the waveform that a cell of the library
gives at that rate. The latch can only be measured transparent here, with CLK held high by its own
cml_bufef_1. The divide-by-two limit of a flip-flop comes with cml_dff_1.

The search runs in one ngspice session and takes the cells in turn. For each cell it bisects 5 GHz
to 160 GHz on a log scale in eight steps, which leaves a bracket of 1.4%. Every step is a transient
of eight cycles at 100 points a cycle, started from the operating point with the input balanced.
That point has about the transistor temperatures of steady toggling, and self-heating takes some
5 ns to settle. A step passes when both outputs swing at least 250 mV (each on its own swing) in
each of the last three cycles. ``benches/toggle.py`` replays the bisection from the file that the
deck writes and prints the highest frequency that passed, with the swings there and at the step that
failed above it. Like the other bench scripts it fails on a missing, garbled or unexpected value
and on an ngspice error. It also fails the run when a step ran at a frequency that the bisection does
not ask for, when the last three cycles of an output differ by more than 2 mV, when the bracket ends
wider than 2% or when no step passed. A cell that passes every step is printed at the highest
frequency tried and labelled as a ceiling.

Sign-off runs the bench at the two corners only, tt at 3.2 V and 27 C and slow at 3.04 V and 125 C.
The rows are stretch rows at the slice clock, at least 40 GHz at tt and 30 GHz at slow. The figures
come from ``signoff run signoff/cml.toml --only spec`` on the tree of this change
(``build/signoff/cml/spec/table.md``, 6 min 47 s for the whole group on 8 cores). The bench took
3 min 28 s at tt and 4 min 14 s at slow on one core each, with the other benches running beside it.

=========== ====== =========== ================= ======================== ============
Cell        Corner Toggle rate Swing there (Y_N) Y_N at the failed step   Target
=========== ====== =========== ================= ======================== ============
cml_buf_1   tt     44.82 GHz   250.1 mV          247.8 mV at 45.43 GHz    40 GHz, met
cml_buf_1   slow   29.46 GHz   251.2 mV          249.5 mV at 29.86 GHz    30 GHz, missed
cml_bufef_1 tt     62.87 GHz   252.6 mV          249.0 mV at 63.73 GHz    40 GHz, met
cml_bufef_1 slow   41.32 GHz   251.2 mV          248.1 mV at 41.88 GHz    30 GHz, met
cml_latch_1 tt     21.29 GHz   251.6 mV          249.9 mV at 21.58 GHz    40 GHz, missed
cml_latch_1 slow   14.57 GHz   250.3 mV          248.9 mV at 14.77 GHz    30 GHz, missed
=========== ====== =========== ================= ======================== ============

The three misses stand in ``signoff/pending``. The buffer misses 30 GHz at slow by less than the
bracket. At 29.86 GHz a scratch run of the bench's slow deck with 48 cycles at 400 points a cycle
gives 249.9 mV on Y_N, and 249.3 mV at 30.0 GHz, so the miss is not an artefact of the run length
or the time step. The same finer runs read 0.3 mV to 0.9 mV more than the bench at every figure of
the table that was repeated (cml_buf_1 at both corners, cml_bufef_1 and cml_latch_1 at tt), so the
bench errs on the low side, by 0.25 GHz at most. The latch reaches only half the buffer's rate
because its outputs also carry the hold pair and three times the wiring capacitance, as the hand
check shows.

Hand check. A pair that switches hard puts a square wave of current into its 300 ohm loads. With
a single pole tau = R C at the output, the swing at period T is V0 tanh(T / 4 tau), so 250 mV out
of the 301.7 mV of the swing bench (tt, 3.2 V, 27 C) needs T = 4.73 tau. For Y of cml_buf_1 at tt,
C adds up from the extracted wiring and the junction capacitances of npn13G2 at the balanced
operating point, 0.5 mA in each transistor. We read the latter with ``show`` after an operating
point of the bench's tt deck (the ``run.sp`` that sign-off wrote) in a scratch folder. A
base-collector capacitance counts twice where its other side moves the opposite way.

=================================================== ========
Part of the capacitance on Y of cml_buf_1           C
=================================================== ========
wiring of Y in the extracted cml_buf_1              2.3 fF
XQ2 base-collector, 2 x (0.39 + 0.90 fF)            2.6 fF
XQ2 collector-substrate                             0.9 fF
base-emitter of XQ1 in the load buffer              6.2 fF
base-collector of XQ1 in the load buffer, twice     2.6 fF
wiring of A in the extracted load buffer            0.7 fF
total                                               15.3 fF
=================================================== ========

tau is then 300 ohm x 15.3 fF = 4.6 ps and T is 21.7 ps, so the hand estimate is 46.0 GHz against
44.82 GHz from the bench. The fan-out of one is 9.5 fF of the 15.3 fF. The same sum for Q of
cml_latch_1 gives 29.0 fF, with 7.5 fF of wiring (1.3 fF from Q to Q_N, counted twice) and 8.5 fF
from the hold pair XQ3 and XQ4, and so 24.3 GHz against 21.29 GHz.

Liberty and Verilog timing
--------------------------

``crates/charlib`` characterises every logic cell on the netlist that ``signoff extract`` writes
(``build/extracted/NAME.spice``) and writes ``lib/cml_tt.lib`` (tt, 3.2 V, 27 C) and
``lib/cml_slow.lib`` (slow, 3.04 V, 125 C, wcs models). ``make lib`` runs it for both corners into
``build/lib``, and ``make views`` copies the result over the committed files. The corners, the
fixture, the legal input pairs and the drive levels come from ``signoff/cml.toml`` and its locked
limits, so charlib and sign-off simulate the same thing. ``cells/charlib.toml`` holds what only
charlib needs: the table grids and each cell's function. cml_bias_1 and the fillers appear with
area and pins only. The capacitance of their VB pins is the extracted wiring on it.

The fixture around every cell is the extracted cml_bias_1 with a full row load on VB. Both draw
from a supply of their own (``VCC_FIXTURE``), so the VCC current of a run is that of the cell alone
and its leakage is not that of the whole row.

How a figure is measured
~~~~~~~~~~~~~~~~~~~~~~~~

Each input is driven between the levels of its pair in ``signoff/cml.toml``. Level-0 inputs swing
from VCC - 0.3 V to VCC, and level-1 inputs from VCC - 1.15 V to VCC - 0.85 V at both corners. The
edge has the shape of a cml_buf_1 output at fan-out one, given in ``[models] waveform`` so that
sign-off drives its own runs with the same edge. It is scaled so that 20% to 80% of the swing takes
the table's slew. Delay is taken from the input's 50% point to the output's, and transition from
20% to 80%, each on the signal's own swing from its first to its last value in the run. The tables
are 4 slews (5, 10, 25 and 60 ps) by 4 loads (2, 8, 16 and 30 fF). Every table is one ngspice
session in pipe mode, on one thread, in its own folder under ``build/charlib/CORNER/CELL``, and each
point is a transient from the operating point with the sources changed by ``alter``. Any error line
of ngspice, a short or garbled data file, or an output that never crosses a threshold stops the run,
and no Liberty file is left behind.

============== ==================================================================================
Figure         Definition
============== ==================================================================================
combinational  Both members of a pair switch together, so A and A_N give the same table. Where a
arcs           side input could hold a state that changes the delay, every legal side state is
               run and each entry is the slowest of them.
latch D to Q   With CLK high, the latch is a buffer from D to Q.
latch CLK to Q The latch closes on the old value, D changes, and the table's edge opens it. CLK
               gives a rising_edge arc and CLK_N a falling_edge arc.
setup          The least time from D's 50% point to the closing edge of CLK at which Q still takes
               the new value with its delay from D at most 10% over that of the open latch at the
               same load. The larger of two runs: 30 fF, the max_capacitance, on Q and Q_N, and one
               cml_buf_1 input on them (Setup and hold against the load, below).
hold           The least time from the closing edge to D's 50% point at which Q strays at most 10% of
               its swing toward the new value, compared with a run in which D never moves. That run
               carries the same feedthrough of the closing edge (about 55 mV on Q), which is not a
               disturbance by the data. Taken with 2 fF on Q and Q_N.
capacitance    Charge into the pin during its own edge and 20 ps after, less a base current that
               moves in a straight line from its value before to its value after, over the swing.
               The mean of both edges in every legal side state, at 10 ps and 2 fF.
VB capacitance Charge into VB over a 10 mV step, the same way.
leakage        Power from VCC and the input sources in every legal state, after the cell has
               settled there. cell_leakage_power is the mean of the states.
energy         Energy from VCC during the edge and 150 ps after, less the steady power. Half of it
               goes to each output of the pair. There is no load term (below).
============== ==================================================================================

The edge was taken from a scratch run of four cml_buf_1 in a chain, at tt with VB from the
extracted bias cell and row load, driven by a 30 ps ramp. Both edges of the third buffer's output
were put on a time axis in units of their own 20% to 80% time and averaged, which gave 5.0 ps and
8.7 ps for the two edges and these points (time in slews, share of the swing): 0 and 0, 0.8 and
0.1, 1 and 0.2, 1.4 and 0.5, 2 and 0.8, 2.35 and 0.9, 3.1 and 0.98, 3.6 and 1. The first and the
last point carry the slow tails of the edge that a straight ramp would lack.

Setup and hold are found by halving a bracket from -60 ps to +140 ps nine times, to 0.4 ps, at 5 ps
and 60 ps of clock and data slew. The low end must fail and the high end must work, or charlib
stops. The constraint grid is 2 by 2 because each point takes twelve transients, and setup takes
each point twice (Setup and hold against the load, below).

The Verilog model of each logic cell gets a ``timescale`` and a specify block from
``lib/cml_tt.lib`` (``charlib verilog``). A path delay is the table entry at the second slew and
load, 10 ps and 8 fF, which is close to a fan-out of one (an input takes 7 to 10 fF, and a
cml_buf_1 output at fan-out one has a 5 ps to 9 ps edge). Setup and hold are the entries at 5 ps
on both pins, as ``$setuphold`` against the falling edge of CLK.

Figures
~~~~~~~

The figures below are read from ``lib/cml_tt.lib`` and ``lib/cml_slow.lib`` as ``make lib`` wrote
them on the tree of this change, at 10 ps and 8 fF. A Y or Q delay is the same from either pin of
the pair. The edges are the rising and the falling transition of the output, in ps.

=========== ============ ========== ========== ========== ========== ============ ============
Cell        Arc          Rise, tt   Fall, tt   Rise, slow Fall, slow Edges, tt    Edges, slow
=========== ============ ========== ========== ========== ========== ============ ============
cml_buf_1   A to Y       4.16 ps    4.72 ps    4.95 ps    5.61 ps    8.1, 5.8 ps  9.2, 6.5 ps
cml_bufef_1 A to Y       4.09 ps    5.13 ps    5.23 ps    6.43 ps    6.6, 5.0 ps  7.7, 5.9 ps
cml_latch_1 D to Q       7.70 ps    7.06 ps    9.24 ps    8.39 ps    14.0, 10.7   16.4, 12.4
cml_latch_1 CLK to Q     8.00 ps    9.58 ps    9.99 ps    12.36 ps   14.8, 9.6    17.9, 11.3
=========== ============ ========== ========== ========== ========== ============ ============

============= ========== ========== ============= ============= ================ ================
Cell          Input, tt  Input,     VB, tt        Leakage, tt   Setup, tt        Hold, tt
                         slow                                   (D rise, fall)   (D rise, fall)
============= ========== ========== ============= ============= ================ ================
cml_buf_1     8.18 fF    9.43 fF    11.17 fF      3.229 mW
cml_bufef_1   9.64 fF    10.88 fF   12.84 fF      7.739 mW
cml_latch_1   D 6.66 fF, D 7.56 fF, 6.68 fF       3.234 mW      9.14, 11.88 ps   2.89, 3.28 ps
              CLK 7.63   CLK 8.79
============= ========== ========== ============= ============= ================ ================

D_N takes 2 fF more than D (8.72 fF at tt) because its wire is longer. Hold grows with the clock's
slew: at 60 ps of CLK and 5 ps of D it is 16.2 ps and 19.7 ps at tt, where setup is 8.75 ps and
19.7 ps. At slow, setup at 5 ps is 10.31 ps and 13.05 ps, and hold 2.89 ps and 4.06 ps. The slow
corner adds about 20% to every delay.

The two ``make lib`` runs of the change that added the fanout run took 12.6 core-minutes at tt and
17.1 at slow (16 sessions each, the sum of the sessions' times in
``build/charlib/CORNER/sessions.txt``, on an 8-core machine that also ran other work). The latch's
six constraint tables take 70% of that, and the two fanout runs of setup 3.1 and 4.1 of the
core-minutes.

Setup and hold against the load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A constraint table has no load axis, so the latch's setup and hold must hold at every load that the
Liberty allows on Q and Q_N, from one input to the max_capacitance of 30 fF. Q and Q_N are the
nodes that the hold pair regenerates: the more load they carry, the longer the latch needs to take
new data, so setup grows with the load and hold shrinks. charlib takes setup twice, with 30 fF on Q
and Q_N and with one cml_buf_1 input on them and no capacitor (``fanout`` in ``cells/charlib.toml``;
the buffer's own outputs carry 8 fF), and writes the larger of the two at each entry. It takes hold
with 2 fF, lighter than any real net (one input alone is 6.7 fF or more).

The second setup run is there because a real input does not load Q as a capacitor does. At 60 ps of
clock and data slew with D falling, one cml_buf_1 input needs 26.88 ps of setup at tt, where 16 fF
needs 21.41 ps and 30 fF 23.12 ps (32.50, 27.97 and 28.59 ps at slow). In a scratch run of the
deck of ``flow/latch_setup.py`` at that entry, the open latch was 1.2 ps faster with the buffer than
with 10 fF (10.28 ps against 11.49 ps),
while Q's delay with the clock closing 22 ps to 27 ps after D was 11.55 ps to 11.30 ps, falling by
only 0.05 ps for each ps of setup. The 10% push-out (11.31 ps) is therefore met only at 27 ps, where
10 fF meets its own (12.64 ps) before 22 ps.

``flow/latch_setup.py`` takes both figures again with its own deck, edge and code, and fails when
the Liberty is short of a figure by more than 2 ps or 5% of it, whichever is larger.
``tests/test_latch_setup.py`` runs it at both corners on the 5 ps entry with one input and with
30 fF, and on the 60 ps entry of D falling with one input. At 30 fF and on that entry the Liberty's
figure is charlib's own, and the two agree within 0.25 ps. A run of the script over all four
entries with one input, 16 fF and 30 fF on the committed Liberty files (``--slews all --load cell
--load 16 --load max``) found no figure of the Liberty more than 0.07 ps short of the simulated one
(the hold of D falling at 60 ps with one input at tt, 13.05 ps against 13.12 ps). The 5 ps entry
gave, in ps:

====== ============== ============= ============= ============ ============
Corner Load           Setup, D rise Setup, D fall Hold, D rise Hold, D fall
====== ============== ============= ============= ============ ============
tt     one input      5.04          6.80          2.50         3.09
tt     16 fF          6.21          9.14          1.33         1.52
tt     30 fF          9.14          11.88         0.55         0.55
tt     Liberty        9.14          11.88         2.89         3.28
slow   one input      6.60          7.97          2.70         3.87
slow   16 fF          7.38          10.12         1.72         2.50
slow   30 fF          10.31         13.05         0.94         1.33
slow   Liberty        10.31         13.05         2.89         4.06
====== ============== ============= ============= ============ ============

The price is pessimism at light loads: with one input, the 5 ps setup of the Liberty is 4.1 ps and
5.1 ps longer than the latch needs at tt, and 3.7 ps and 5.1 ps at slow.

Sign-off
~~~~~~~~

``signoff run`` reads both Liberty files (check ``liberty``) and simulates one point of every
table again (check ``arcs``). Every delay, transition, setup, hold and leakage item passes at both
corners. For the latch's setup at 5 ps, ``signoff run signoff/cml.toml --only arcs`` on the change
that added the fanout run found the cell working at the table's figure plus 2 ps and disturbed at
70% of it (at tt, 11.14 ps and 6.40 ps for D rising, 13.88 ps and 8.32 ps for D falling). Two kinds of item stay open, each with a row in ``signoff/pending`` whose reason starts with
'tool:'.

Energy. Sign-off takes the load of a rising output as charged from VCC and subtracts C VCC squared,
20.5 fJ for 2 fF at 3.2 V, so its figure for a rise and a fall of cml_buf_1 is -41.2 fJ. In a CML
gate the tail current does not change when the outputs switch. The load of the rising output is
charged through its resistor while the falling side's load discharges into the tail, and the
supply gives only the difference. We write the supply's own energy beyond the steady power, with no
load term. It is below 1 fJ, a small difference of two integrals of about 645 fJ each, and a
timing tool that adds C V squared for the load will overstate the dynamic power of these cells.

Capacitance at the slow corner. Sign-off takes the charge of its whole run less the final current
times the run's length. An HBT input draws a DC base current once its transistor is on (4 uA for A
of cml_buf_1 at slow, 1.5 uA at tt), and the self-heating of the transistor moves it for
nanoseconds, so that count is short by the base current over the time before the edge. On
sign-off's own deck of cml_buf_1 at slow, our integral over the edge gives 9.7 fF where sign-off
reports 6.23 fF. At tt the gap stays inside sign-off's factor of 1.35, and at slow it does not for
the inputs of the buffers. The latch's clock pair fell outside it too until the row load was
rebuilt, and in the sign-off run of that change it passes.

In place of these items, ``tests/test_liberty_figures.py`` runs a second simulation of cml_buf_1 at
tt with a straight 33 ps ramp and ngspice's own integrals, not charlib's edge and code. It holds the
capacitance of A in ``lib/cml_tt.lib`` to within 10% of the second simulation (8.18 fF against
8.27 fF for the rising and 8.27 fF for the falling edge) and the edge energy to within 0.5 fJ
(-0.25 fJ against 0.006 fJ).

Hand checks
~~~~~~~~~~~

Delay against load. A rising Y of cml_buf_1 is its 300 ohm load resistor charging the load, so the
delay should grow by 0.69 R_L C_L over the unloaded figure. From 2 fF to 30 fF at 5 ps and tt, the
hand figure is 2.42 ps + 0.69 x 300 ohm x 28 fF = 8.22 ps, and the table gives 8.02 ps. The falling
Y is pulled by the transistor with the charge of its emitter node on top, so it is faster than the
RC figure, 3.02 ps + 5.80 ps = 8.82 ps against 7.94 ps in the table.

Input capacitance. When A rises, XQ1's base rises 0.3 V while its emitter stays at the pair node,
so its base-emitter junction takes 0.3 V, and the base-collector junction 0.6 V because Y_N falls.
Integrating the model's cbe, and its cbc with cbep, over the DC path from A low to A high (an
operating point every 10 mV of A with A_N mirrored and VB at 1.128 V, tt, 27 C) gives 1.085 fC and
0.784 fC, which is 6.23 fF over the 0.3 V swing. The extracted wiring of A adds 0.74 fF: 0.47 fF to
VEE, 0.21 fF to the pair node, and twice the 0.03 fF to nets that move against it. The hand figure
of 6.97 fF lies 15% under charlib's 8.18 fF. The transient charge is larger because the pair node
dips while both transistors conduct.

VB capacitance. The tail transistor's collector sees the 900 ohm level shift and the pair above it,
about 926 ohm, and its emitter the 250 ohm degeneration, so a step on VB moves the tail node 3.25
times as far the other way. Its base-collector capacitance (cbc 0.37 fF and cbep 0.86 fF at the
operating point) then counts 4.25 times, 5.23 fF. The base-emitter capacitance of 8.82 fF counts only
for the 12% of the step that the emitter does not follow, 1.08 fF, and the wiring on VB for
2.04 fF. The hand figure is 8.35 fF. An AC run of the extracted cml_buf_1 with VB from an ideal source
gives 10.77 fF, and charlib 11.17 fF.

Leakage. A CML cell draws its tail current from VCC in every state. cml_buf_1 draws 1.009 mA at tt
(Benches), 3.229 mW, which is the Liberty figure. cml_bufef_1 adds its followers' 0.752 mA and
0.656 mA (soa bench, tt, 3.2 V, 27 C), 2.417 mA or 7.734 mW against 7.739 mW.

Net currents
------------

Each cell's ``recipe.toml`` ends in two generated tables. ``[net_ma]`` holds the worst DC current
of every net and ``[terminal_ma]`` that of every device terminal but the substrate, both in mA.
slicegen sizes the wire and the vias of the branch to a terminal by the terminal's own figure, and
where a recipe has none, by the net's figure bounded by the net at the device's other end. Before
the terminal table, the branch from VCC to a follower's collector was sized for the whole VCC
current of cml_bufef_1 (2.5 mA), which no wire from the rail could carry to a collector pad.

``python3 flow/net_currents.py`` (cells by name, or every cell under ``cells/``) runs the schematic
in every static input state at 18 conditions: tt and slow models, -40, 27 and 125 C, and 3.04,
3.2 and 3.36 V. Each figure is the largest over all of them. The latch has six static states. It is
transparent with D high or low, or it holds either value with D high or low. cml_bias_1 has one.
The testbench is the cell with a 0 V source in series with every device terminal, VB from the bias
cell and the row load, and the inputs driven at their levels below VCC. The figure for a net is
half the sum of the absolute currents of all terminals on it, and for a port the pin counts as one
more terminal. For example, the tail that leaves XR2 for the collector of XQ2 is counted once on
net Y. On VEE the tail enters from XRE and leaves through the pin, so it is counted once there too.
In the bias cell the row's base currents leave VB through the pin. Each figure is rounded up to the
next microampere, and to at least 1 uA, so that a recipe never understates a current and slicegen,
which refuses a current that is not positive, always gets one.

Each state runs in one ngspice process with one thread, which goes through all 18 conditions. The
deck loads the tt sections of the kit's cornerHBT, cornerRES and cornerCAP libraries, and reaches
the slow corner by setting every parameter of the hbt_wcs, res_wcs and cap_wcs sections with
``alterparam`` and reloading the circuit with ``reset``. The reset drops the temperature, so it is
set again before every analysis. Each temperature is one DC sweep, which first takes the inputs
through the state's sequence at 3.04 V and then raises VCC to 3.2 V and 3.36 V in 16 mV steps, so
that every point starts from the one before. A held state of the latch is written first with CLK
high, and the sweep then lowers CLK and changes D. We use sweeps because with the bias cell in the
testbench ngspice needs gmin stepping and hundreds of iterations for a solution from scratch. Every
condition of every session agreed with a session of that condition alone within 2.6 uV and 4 nA in
a scratch comparison that called the script's own functions, which is not among the tests.

In the current recipes the tail, degeneration and supply nets of the logic cells peak with tt
models at 3.36 V and 125 C (1.051 mA of VEE in cml_buf_1, 1.055 mA in cml_latch_1 and 2.581 mA in
cml_bufef_1), and their input and VB nets (base currents, 0.005 mA) with slow models at 125 C.
cml_bias_1 draws its most from VCC, 2.862 mA, with tt models at 3.36 V and -40 C. ``--table``
prints each net at every condition and names the condition of its worst. As a hand check of one
terminal figure, XRC4 carries (3.04 V - 1.906 V) / 600 ohm = 1.89 mA at tt, 3.04 V and -40 C,
with the helper's collector voltage of the cml_bias_1 section, and its recipe figure is 1.903 mA.

``python3 flow/net_currents.py --check`` runs the same simulations, writes nothing and fails,
naming the cell and the net or terminal, when a committed table differs from the run. Every make
target that draws a cell runs it first, so ``make`` stops before any GDS is written from an
out-of-date recipe. ``--report`` prints node voltages and device figures at one condition, by
default tt, 3.2 V and 27 C. It refuses, before any simulation, a ``--temp`` outside -40 C to 125 C,
the range over which the SG13G2 Process Specification (section 1.2, Process Control) extracts
its temperature coefficients, and a ``--vcc`` that is not a finite value above 0 V and at most
4 V. The script refuses to write anything when the schematic of the cell or
of the bias cell, the row load or a recipe it must compare with is missing or garbled, or when
ngspice reports an error. It also refuses when a figure is missing or unreadable, when ngspice ran
at another temperature or VCC than the condition asks for, when the currents on an internal net do
not add up to zero, when a state does not settle to the output that it should hold, or when VB is
below 0.9 V.
