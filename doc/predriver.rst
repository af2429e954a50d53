Selector and pre-driver
=======================

The 2:1 selector and the pre-driver take the data from on-chip CML levels (high at VCC, 300 mV swing) to the
output stage's switch bases. Both are sized by the tool (``tats.sizing.selector`` and
``tats.sizing.predriver``), and ``tats.sizing.driver`` joins them with the swing reference and the output
stage into one flat cell with the ports VCC, GND, ISET, D1P/D1N, D2P/D2N, SELP/SELN, OUTP and OUTN. ``tats
size`` prints their main values, and the values below are its output at commit 482286d. They are not yet part of the signed-off ``ldd_out`` (see the last section).

Selector
--------

The selector is a two-level series-gated gate. D1 and D2 drive the upper pairs, which share the loads, and
SEL drives the lower pair through two followers on VCC, whose bases sit at the VCC-side levels. SEL high
passes D1, and D1P above D1N takes QP high. The tail is a mirror of the swing reference's ISEL line and the
followers' sources of its ISB line, so the swing is a product of ratios as for the rest of the family. The
tail sits two VBE below VCC, so its degeneration is sized at 3.465 V and 125 °C and checked at 3.135 V and
−40 °C, as for the family's series-gated gate.

The tail follows from the load: the pre-driver's pair (Nx = 2), the two upper collectors on each output and
50 fF of wire, which is what the first extraction of the whole cell gave for the longer of the two outputs
(49 fF, in the extraction of the layout kept on the branch ``issue-15-ldd-out-whole``, commit 75f1ab5). For a
40 ps edge (a tenth of a bit) this gives 0.75 mA and 402 Ω, with Nx = 1 in every pair.

Pre-driver
----------

The pre-driver is a CML pair of the family (2 mA, Nx = 2, 151 Ω loads on VCC) driven directly by the
selector's loads, a level shift, and an emitter follower on each side that drives a switch base.

The switch bases must sit at VREP when high and a swing lower when low, where VREP is the output stage's
replica of its cascode reference. VCC − VREP − VBE varies from about 0.78 V at 3.135 V and −40 °C to 1.30 V at
3.465 V and 125 °C (by hand from the kit's VBE table and the VREP of the runs below), so no fixed shift can do it, and two followers from VCC cannot reach VREP at 3.135 V
and −40 °C at all. Each load node therefore feeds its follower's base through a resistor Rs, which a sink
pulls with a current Is that follows VCC − VREP − VBE:

* A diode and a resistor R from VCC feed the mirror node M, a copy of VREP's diode over a second R takes
  (VREP − VBE)/R out of it, and the mirror diode over Re keeps the rest. So Im·(R + Re) = VCC − VREP − VBE.
* The two sinks and a third for the rail copy Im. With Rs + RL = R + Re, the follower's base sits at VREP +
  VBE when its side is high, and the switch base at VREP.
* A diode in series with each sink keeps its VCE under BVCEO.

Is is 0.6 mA at 27 °C and 3.3 V. RL·Is (90 mV) comes off the pair's VCE with its side low, which at 125 °C is
a VBE less the swing, so the sizing refuses a shift current that leaves the pair less than 50 mV over the
headroom floor (``test_pair_headroom_refused_just_past_its_margin``).

The followers cannot take their collectors from VCC (2.4 V across them at 3.465 V and 125 °C) or from VCCL
(1.46 V), by the design review's own figures. Their rail VRAIL comes from a follower whose base hangs k = 0.25 of the same shift below VCC, from a
resistor fed by a fourth copy of Im through two diodes. VRAIL − VREP is then (1 − k)·(VCC − VREP − VBE),
0.59 V to 0.99 V in the operating points below, which keeps the followers between about 0.6 V and 1.3 V of VCE and
their VBC under 0.4 V at 3.135 V and −40 °C. By the equations the rail follower itself sees
k·(VCC − VREP − VBE) + VBE, about 1.14 V at every extreme. The plan's rail of about 0.9 V above VREP cannot be made at 3.135 V and −40 °C, where VCC
is only 1.72 V above VREP. The followers pull down into 707 Ω (2 mA with their side high), and a 2 pF
cap_cmim holds VRAIL.

Figures on the schematic
------------------------

``python3 tests/cases/predriver_schematic.py``, run at commit 482286d, runs the whole driver's schematic through its data inputs,
with a nodeset on the swing reference's PMOS gate lines (``driver.GATE_DROPS``). The operating points at the
four extremes of supply and temperature for each process put the switch base's high level within −13 mV and
+28 mV of VREP: −6 to −13 mV at −40 °C and 3.135 V, and +15 to +28 mV at 125 °C and 3.465 V. The error at
125 °C is mostly the sinks' base current taken from the mirror node, about 2 % of Im where beta is lowest.
The swing at the switch bases is 250 to 290 mV.

The pattern through D1 with SEL high, with the complement on D2 and 100 ps ramps at the inputs, gave at tt,
slow_hot and fast_cold:

===========  ===========  ========  =========  =========  ===========  ===========
Corner       Bit errors   Eye       Rise       Fall       Jitter       Supply
===========  ===========  ========  =========  =========  ===========  ===========
tt           0            30.82 mA  35.1 ps    23.8 ps    1.6 ps       16.3 mA
slow_hot     0            30.67 mA  45.0 ps    33.3 ps    2.9 ps       14.3 mA
fast_cold    0            30.81 mA  30.6 ps    22.6 ps    1.0 ps       18.8 mA
===========  ===========  ========  =========  =========  ===========  ===========

The fastest 20 to 80 % edge of the switch bases' difference in the same runs was 25.8, 42.9 and 17.5 ps, so
the pre-driver's fastest edge is at fast_cold, far faster than the 130 ps RC drive that the cascode bound
and the benches still assume. These runs use trap with the default tolerances and a 5 ps maximum step, and
no ``rshunt``.

What stops the cell
-------------------

With the swing reference, the selector and the pre-driver inside, the schematic's operating point converged
in only 34 of 48 runs (the four extremes for each process, each data and SEL level; the script above at commit
482286d). Every failure ends in
NaN in a swing-reference device. The rest of this paragraph comes from probes on the schematic at the
sizing of commit 482286d whose scripts are not kept in the repository. A bisection on the schematic showed that the output stage and the
pre-driver with the swing reference converge in every case tried, and that the selector brings the failures:
the reference with the selector alone, and no laser load, converged in 18 of 24. ``.options rshunt=1e9``
helps the DC sweeps (46 of 48 ramps of VCC from 1 V) but stops every transient with a time step too small in
the reference's Q1 or Q3, and a ramp of VCC inside the transient stops the same way when the reference
starts. Options of gmin and source stepping, KLU and ngspice's transient operating point did not close it
either. Until it converges everywhere, the benches through the data inputs cannot be signed off, and
``ldd_out`` stays the output stage alone. The whole cell's layout (the four blocks assembled, drc, lvs, pex
and lef clean) is kept on the branch ``issue-15-ldd-out-whole``.
