Output stage
============

``ldd_out`` is, for now, the cascode output stage of the driver with its own bias. Each side has a
switching group and a cascode group of three npn13G2 with Nx = 10, which carry 1 mA per emitter at
30 mA. The switches share a tail that mirrors the current into the ISET pin with a gain of about 106.
OUTP is the laser output. Data high (INP above INN) turns the OUTP switch off, so the laser carries its
highest current, and the modulation amplitude (pin current with data high minus data low, the pin current
flowing out of the chip) is positive.

All sizes come from ``tats.sizing.output_stage.size``, and ``tats size`` prints the main ones.

Tail mirror
-----------

The reference is four npn13G2 with Nx = 1, each with its own rppd emitter resistor, and the tail is forty
npn13G2 with Nx = 10, so that the current density of reference and tail is the same at a gain of 100 and
the ΔVBE error vanishes. Both resistors have the same body length (5 um), so their head resistance is
the same fraction of each and their ratio holds over corners and temperature. The degeneration is 0.12 V
at ISET = 300 uA. The tail resistor is then trimmed so that the amplitude reaches 30 mA at slow_hot and
30 mA plus three sigma of mismatch at typical, each with 1 % of margin for the sizing model. The sizing's
sigma is 1.13 % (``tats size`` at commit 9243a10), from the kit's 10 % IS sigma on every instance and a
1.5 % rppd sigma.

Each tail and reference resistor has an own connection in series with it. On the emitter side a Metal2
link runs from its npn13G2's emitter plate to a pad over the rppd's upper head, with Via1 down to the
head. On the ground side a stack climbs from its lower head to the shared ground, the TopMetal1 riser for
a tail and the Metal4 Kelvin wire for a reference. The sizing plans each connection and trims the tail
resistor for the total emitter resistance of tail and reference (rppd plus connection), with the typical
sheet and cut resistances that ``tats.kit`` keeps from the kit's extraction rules.

The cut counts come from a resistance target. The cuts of each connection come to 0.6 % of its rppd,
shared evenly over its via levels. The tail's 149.06 Ω over its six levels (Via1 on the emitter side,
Via1 to Via4 and TopVia1 on the ground side) gives 0.149 Ω a level, so each of Via1 to Via4 gets 61 cuts
of 9 Ω and TopVia1 gets 15 cuts of 2.2 Ω. The reference's 1591.7 Ω over its four levels (Via1, and Via1
to Via3) gives 4 cuts a level. The fraction is the same on both sides because the resistance of a cut
spreads from 5 to 20 Ω over the process (9 Ω typical), and only equal fractions keep that spread out of
the ratio. The tail's 9.2 um heads hold three rows of 22 Via1 on each side, which is what sets 0.6 %.
The metal of each connection is planned in squares: the emitter plate, whose current enters evenly along
it and leaves at its end (Nx × 1.85 / (3 × 1.555) squares), and the link with its pad (4 squares for the
tail, 11 for the reference). The tail's plate, link and pad are doubled on Metal3 with Via2 all over
them, while the reference's link passes under the Metal3 base line and stays on Metal2.

``tats size`` at commit a8f2a7f gives 1.235 Ω for each tail connection (0.83 % of its rppd) and
10.003 Ω for each reference connection (0.63 %), a tail resistor of 149.06 Ω (149.39 Ω without the
connections) and a gain of 106.57. The netlist has no wire resistance, so the simulated amplitude is
that of the rppd alone, 31.384 mA at tt against 31.339 mA with the connections, 31.205 against
31.166 mA at slow_hot, and 31.481 against 31.428 mA at fast_cold. The cascode bound is judged at the
netlist's, higher, figure.

The connections do not follow the rppd over temperature. The metals' sheet resistance rises by 3400 to
3700 ppm/K (the SG13G2 Process Specification, section 2.13), the rppd body's by 170 ppm/K and its heads'
by −950 ppm/K, and the kit gives no coefficient for the cuts, neither in the process specification nor
in its extraction rules. ``connection_drift`` in ``tats.sizing.output_stage`` evaluates the mirror at
typical with the connections moved that way. The gain moves by +0.031 % at −40 °C and by −0.040 % at
125 °C with the cuts held at 9 Ω, and by +0.035 % and −0.044 % if the cuts rise as fast as the metals
(3500 ppm/K). At the high and low ends of the interconnect's spread (cuts at 20 and 5 Ω) it moves by
−0.009 % and +0.036 %. Because both sides hold the same fraction of cuts, the unknown coefficient of the
cuts nearly cancels, and most of what remains comes from the tail's larger fraction of metal.

A stacked beta helper would put two VBE across the reference, so the reference's collector is held by
a common-base npn13G2 instead. Its base sits one VBE plus 0.25 V above the base line, set by a diode and
a resistor fed from VCC, so the reference's VCE is about one VBE plus 0.25 V and the common-base device's
VCE is the driver's VGS less 0.25 V. ISET flows into the common-base device's collector, which drives
the gate of an hv NMOS follower (w = 200 um, 20 fingers) on VCC. The follower drives the base line,
which carries 5 pF to ground and a 1.8 mA pull-down, so that the dip of the switch node at each crossing
does not move the tail. A 2 pF capacitor on the ISET node sets the loop's dominant pole.

Cascode reference and replica
-----------------------------

VB comes from a divider on VCC with a diode (three emitters at 2.5 mA), so that the cascode emitters sit
near 0.92 V at 3.3 V and move with 0.39 of VCC, close to the pins' 0.47. The divider carries 2.5 mA
so that the cascodes' base current, which is largest at slow_hot, moves VB by under 30 mV. A 2 pF
capacitor holds VB. The replica is the same divider and diode form set 0.38 V lower, and its top node
VREP is the level of a switch base that is high. The pre-driver will take its output level from VREP, so
that the switch and tail VCE follow the cascode emitter over supply and temperature.

Keep-alive and VCCL
-------------------

Each cascode emitter has a 0.6 mA keep-alive sink (2 % of the 30 mA maximum), an Nx = 2 npn13G2 with
0.2 V of degeneration mirrored from a resistor-fed diode. It holds the off cascode's emitter and appears
as an offset of about 0.6 mA on both outputs. VCCL is a follower from a diode-and-resistor reference,
about 1 V below VCC, with a 0.3 mA load, brought out for the pre-driver's followers.

Collector snubbers
------------------

Each collector has a snubber to VCC, an rppd in series with a cap_cmim. Both come from the sizing
(``snubber_resistor`` and ``snubber_cap`` of the sized stage) and from the load's parameters alone. The
resistor is the load's high-frequency resistance RL, Rterm in parallel with Z0 (25 Ω), and the capacitor
is Lpkg/RL² (0.80 pF). The snubber and the bond wire into RL then form a constant-resistance network,
whose impedance is RL at every frequency, so the collector sees RL behind the pad capacitance and neither
peaks nor lags. ``tats size`` at commit 90052f5 gives 25.06 Ω (w = 10 um, l = 0.695 um) and 0.804 pF (23.095 um square).
The cascode bound (next section) is then checked with these values, and a stage that lacks its 5 %
margin at any corner is refused. The rppd's width is the larger of the choice (10 um) and what its heads
need for the largest RMS current that the bound's network puts through it, 3.41 mA at 1.3 times
(4.47 um).

The first build sized the capacitor as the least that kept the bound in its earlier form,
(BVCEO − Vsat)/(RL + 2·Lpkg/tI), which came to 2.19 pF (38.19 um square). That network is overdamped and
leaves a tail of about 100 ps on each edge of the pin current. ``python3 tests/cases/eye_slow_hot.py``
(schematic, the benches' 130 ps RC drive, at commit 90052f5) gave these figures.

.. list-table::
   :header-rows: 1

   * - Snubber
     - eye at slow_hot
     - rise / fall at slow_hot
     - cascode VCE at fast_cold
     - bound at fast_cold
   * - 25 Ω, 2.19 pF
     - 24.39 mA
     - 144.4 / 135.9 ps
     - 1.127 V
     - 45.36 mA
   * - 25 Ω, 0.80 pF
     - 30.19 mA
     - 90.0 / 83.2 ps
     - 1.146 V
     - 42.87 mA

With the 0.80 pF snubber a faster drive opens the eye at slow_hot a little further (30.76, 31.03 and
31.06 mA for 100, 80 and 60 ps, same run).

The snubbers are drawn over the collector buses, above the cascodes. Each cap runs from the axis
outward, its top plate (SNP or SNN) 1.64 um above the bus, and the Metal5 bottom plates of the two caps
meet on the axis. The rppd lies across between the cap and the output pad. A via stack on its inner head
feeds the cap's top plate on TopMetal1, and a via stack on its outer head lies under the output pad, so
the pad is centred 55.1 um from the axis, 7.6 um beyond the middle of the bus. The path from the bus
through the resistor to the edge of the top plate is about 21 um. A Metal5 strap along the top edge of
each cap runs out under the output pad, and on the OUTP side it meets the left VCC lane, which is
carried up to it. The OUTN side's strap ends at the same distance from the axis, so that both pads have
the same metal under them. The top bar of the substrate ring round the groups ties the resistors'
substrate, 2.6 um below them. Resistors, caps and via stacks are drawn from the sized values, so a cap
of another size is placed in the same way, with the pad further out for a larger one.

The resistors' via stacks, the top-plate feeds, the straps and the strap's via stack onto the lane are
sized for the output current (33.6 mA), which the sizing gives for SNP and SNN. The differential part of
the snubber current closes from one bottom plate to the other without entering the VCC wiring, so only
the sum of the two currents flows in the VCC lane. Its average is zero, as for any capacitor current,
and the lane keeps the width of its bias current. ``python3 tests/cases/snubber_current.py`` toggles the
switches at 2.5 Gb/s through a 130 ps RC stand-in for the pre-driver with ISET = 300 uA, on the
schematic, and gave the currents below at commit 90052f5. The bound's own figure for the RMS current, 3.41 mA, takes every bit as an
edge at the pair's steepest slope, and lies 14 to 22 % above the simulated one.

.. list-table::
   :header-rows: 1

   * - Current
     - tt
     - slow_hot
     - fast_cold
   * - each snubber, peak
     - −7.4 to 7.0 mA
     - −6.7 to 6.3 mA
     - −8.0 to 7.5 mA
   * - OUTP snubber, rms
     - 2.91 mA
     - 2.99 mA
     - 2.80 mA
   * - sum of the two, peak
     - −0.51 to 1.50 mA
     - −0.46 to 1.79 mA
     - −0.58 to 1.33 mA
   * - sum of the two, rms
     - 0.50 mA
     - 0.55 mA
     - 0.48 mA

Cascode bound
-------------

The cascode's VCE swings between Vsat, where it still conducts, and its off level, which must stay
under BVCEO. The reference paper bounds the modulation current by Imod < (BV − Vsat)/RL. On this chip the
collector does not see RL alone, so the tool uses

    Imod < (BVCEO − Vsat(J)) / Reff(tI),

where Reff is the peak-to-peak excursion of the collector node per ampere when the collector network is
driven by a current ramp, rising and then falling, at the switching pair's steepest slope.

``tats.bound.network`` holds the network in small signal, with VCC and ground both as ground: the pad
capacitance and the snubber at the collector, the bond wire into the back termination, the line as a
delay of ``tline`` in Branin's form, and at the far end the laser module (Rmatch, its 0.5 nH and 0.3 pF)
and the laser's small-signal resistance (``tats.laser.small_signal_resistance``). The laser is taken dark,
at its current while this side sinks the stage's current, and lit, at its current with the keep-alive
alone (2.77 Ω at 18.5 mA and 0.028 Ω at 35.6 mA at 3.465 V, evaluated at commit 90052f5), and the worse
of the two sets Reff. Both ends of
the line are stepped exactly with the matrix exponential of each end's state equations, with inputs
linear over each 0.5 ps step. The ramp rises, holds, falls and holds, and each hold lasts a number of
round trips of the line plus twenty of the network's slowest time constants. The round trips are tried
as 1, 2, 4, 8 and 16 until the collector lies within 0.5 % of its DC level at the end of each hold, and a
network that does not settle by then is refused. The far end's reflection sets the peak, about 350 ps
after the edge.

``tats.bound.edge`` gives the ramp. The differential drive rises as an RC edge of 130 ps from −0.3 V to
+0.3 V, and the fraction x of the tail in the side that turns on follows vd = VT·ln(x/(1 − x)) +
re·I·(2x − 1), where re is the emitter resistance of one side's three npn13G2 (the model's 7.13 Ω ×
4/Nx, with its corner factor and temperature exponent). The ramp is the current over the pair's steepest
slope (dI/dt), which for the logistic is 4·VT·τ/swing at tt without re. The pair's 20 to 80 % edge is
reported as tI.

``tats.bound.cascode`` checks the bound on the cascodes and snubbers that the netlist holds (every
npn13G2 whose collector is OUTP or OUTN, and an rppd from the output in series with a cap_cmim to VCC),
at each corner, with the modulation current raised by three sigma of mismatch. The current per emitter
is held to ICMAX first, on its own, and Vsat comes from the kit's table (``python3 -m
tats.characterise``), which refuses any current outside 0.25 to 3.5 mA rather than clamp it. A design
that breaks the bound is refused with the device, J, Vsat, tI, Reff, the laser state and the margin in
the message. ``tats netlist`` and ``tats build`` run the bound and the static check before they write
anything, and ``tats bound`` prints the figures or the refusal. A cascode group cut to one Nx = 1 device
(the fault ``shrunk_cascode``) carries 33 mA in one emitter and is refused through ICMAX, not through VCE,
and the fault entry ``shrunk_cascode_bound`` runs ``tats bound`` on the planted copy to show it.

``tats bound`` at commit 90052f5 gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Imod + 3σ
     - J
     - Vsat
     - tI
     - ramp
     - Reff (laser lit)
     - bound
   * - tt
     - 32.45 mA
     - 1.102 mA
     - 0.191 V
     - 47.6 ps
     - 69.6 ps
     - 28.36 Ω
     - 42.63 mA
   * - slow_hot
     - 32.27 mA
     - 1.096 mA
     - 0.235 V
     - 60.3 ps
     - 85.9 ps
     - 27.87 Ω
     - 41.80 mA
   * - fast_cold
     - 32.55 mA
     - 1.105 mA
     - 0.158 V
     - 37.5 ps
     - 55.6 ps
     - 28.97 Ω
     - 42.88 mA

Two comparisons in ``tests/test_network.py`` hold the network to simulation. The reference load with
the sized snubber and the lit laser, driven by the 55.5 ps ramp of fast_cold, gives 28.805 Ω from
``tats.bound.network`` and 28.805 Ω from an ngspice transient of the same linear network (at most 1 ps
steps). The block's schematic at fast_cold, with the eye bench's drive and load, moved the OUTP
collector by 0.9228 V from its least to its greatest value over the pattern, against the bound's
prediction of 32.55 mA × 28.97 Ω = 0.9429 V, 2.2 % above it. The test requires the prediction to lie
between the simulation and 1.3 times it. The hand cases of the same file give RL for a matched resistive
network, RL + 2·Lpkg/tI for the bare bond wire with a slow ramp (30.03 Ω against 30.00 Ω), and RL within
2 % for the constant-resistance snubber with ramps from 10 to 200 ps. The figures were printed by
``python3 -m pytest tests/test_network.py`` at commit 90052f5.

The prediction holds by the three sigma of mismatch in its current. Per ampere the block shows 29.41 Ω
(0.9228 V over its 31.38 mA), 1.5 % above the network's 28.97 Ω, so the network misses something of the
collector node, most likely the cascodes' own collector capacitance, which it leaves out. This is listed
under Known weaknesses.

Without the snubbers the network at fast_cold gives 38.6 Ω and a bound of 32.1 mA, just under
the 32.55 mA that the stage carries (``tats.bound.network`` with the snubber left out, evaluated at commit
90052f5 outside the tests). The check also refuses an output with no snubber outright.

The Vsat table is the DC characteristic with the model's self-heating, as every bench simulates it. On a
fast swing the device stays at the temperature it reached at VCE = 1 V. A probe with the self-heating
held at that temperature, made while the table was written and not committed, put Vsat 17 to 18 mV
higher at 1 mA per emitter, which would lower the bound by about 0.5 mA. The 5 % margin covers it.

Benches
-------

Every bench drives ``ldd_out`` with the reference load on each output: 0.15 pF of pad on the chip
side, 0.5 nH of bond wire, 50 Ω of back termination to its own source at VCC, a lossless 50 Ω line of
150 ps, and the laser module (45 Ω, 0.5 nH, 0.3 pF) with Tucker's laser model (design note Laser model)
at the far end. ``tats benches`` writes the load of both outputs as one fragment,
``benches/reference_load.inc`` from ``tats.benches.reference_load``, and every bench includes it with
``.include $ROOT/benches/reference_load.inc``. The decks add the laser bias, 10 mA from a bench current
source into each anode. A 0 V source in each bond wire gives the pin current, positive out of the chip,
and one in series with each laser (``Vlaser_p``, ``Vlaser_n``) gives the laser current. The node
``light_p`` carries the photon density S' of the laser at OUTP. The switch bases are driven by ideal
sources at VREP and 0.3 V below it, until the pre-driver drives them, and the ``breakdown`` and ``eye``
benches drive them through an R-C (see below).

The Tucker laser serves the DC benches as well, so the diode that stood in for the laser is gone from
every bench. ``imod`` and ``headroom`` converged with it at every corner, and the worst
``imod_full`` sample was 30.748 mA (tt sample 9) both with the diode (CI at commit 5f0ab57) and with the
laser (``signoff sim signoff/ldd.toml imod`` on the working tree before commit 3c7c3ac). The static check runs before the benches are written, so
``tats.bound.static`` puts the same load lines and the laser's library inline in its decks, and a test
holds them to the fragment. The static check's first run with the laser, at fast_cold, 3.465 V and
125 °C with the bias off, did not converge until the laser's B sources were bounded (design note Laser
model, section Clamps). With the laser, one step of the ``imod`` sweep at slow_hot needed more than 200
Newton iterations, past ngspice's default of 50 for a DC sweep step, and the run then stopped in gmin
stepping (CI at commit ea7db1f). The ``imod`` deck therefore sets ``itl2`` to 500. The other decks and
the static check keep the default, because with 500 the static check's sweeps took 82 s instead of 26 s
(``tats check`` at commit 28097a3).

``imod`` sweeps ISET from ``iset_max`` down to 0 in 20 steps with data low and high. The sweep ran upward
until the extracted stage with the 0.80 pF snubbers lost its operating point at 210 uA at slow_hot, with
data low (``signoff run`` on the working tree just before commit 90052f5, whose deck still swept upward). Run again in the
same folder, the downward sweep completed, while 40 upward steps and a higher ``itl1`` both stopped near
the same point, so the bench now sweeps downward, as ``headroom`` does. The figures did not move
(``imod_full`` 30.821 mA at tt sample 9, as at commit a8f2a7f, in CI at commit 90052f5). ``full_ma`` is the
amplitude at ``iset_max`` and ``zero_ma`` the absolute amplitude at ISET = 0, both at OUTP, and
``monotonic`` is 1 when the amplitude never falls as ISET rises.

``headroom`` takes the four static states (ISET at 0 and at ``iset_max``, data low and high) as one DC
sweep with every device current saved, and ``python3 -m tats.measure headroom`` computes the figures
from the run's folder. ``vce_min_v`` is the lowest VCE of an npn13G2 that carries at least 10 uA,
``vce_max_v`` the highest VCE of any. The measurement reads the list of npn13G2 from the netlist that
the run simulated, because the extracted netlist that ``signoff`` simulates names its devices afresh
(X81 and so on) and gives the tail emitters names of its own. A test checks that the list read from the
schematic is exactly the typed design's list of npn13G2, and the measurement refuses a cell that holds
instances of anything other than kit devices.

Levels
------

``tats.sizing.output_stage.levels`` gives the DC levels from the sizing's own equations. At ISET =
300 uA with data high they are as follows (evaluated at commit a8f2a7f):

.. list-table::
   :header-rows: 1

   * - Node
     - tt (3.3 V, 27 °C)
     - slow_hot (3.135 V, 125 °C)
     - fast_cold (3.465 V, −40 °C)
   * - VB
     - 1.794 V
     - 1.656 V
     - 1.897 V
   * - VREP (switch base, high)
     - 1.414 V
     - 1.316 V
     - 1.491 V
   * - cascode emitter, conducting side
     - 0.915 V
     - 0.837 V
     - 0.983 V
   * - switch emitters
     - 0.537 V
     - 0.499 V
     - 0.577 V
   * - tail emitter resistors
     - 0.117 V
     - 0.129 V
     - 0.106 V
   * - pin, conducting / off
     - 1.330 / 2.075 V
     - 1.251 / 1.997 V
     - 1.407 / 2.153 V

Measured figures
----------------

``signoff run signoff/ldd.toml`` at commit 9243a10, before the collector snubbers, passed lock, drc,
lvs, pex, lef and rebuilt for ``ldd_out`` (307.2 x 178.7 um, 54,884 um²) and ended ``SIGNOFF OPEN``,
with every open item on the pending list. The rows below were met on that extracted netlist
(capacitance only, as the kit's npn13G2 gets no wire resistance from Magic). With the snubbers,
``signoff run signoff/ldd.toml --only drc,lvs,pex,lef,rebuilt`` at commit a949482 passed for ``ldd_out``
of 307.2 x 206.5 um (63,439 um², 1,755 fF of wiring), and the rows have not been run on it yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - ``imod_full``
     - at least 30 mA
     - 31.25 mA; ten mismatch samples 30.88 to 32.03 mA
     - 31.04 mA
     - 31.33 mA
   * - ``imod_zero``
     - at most 0.3 mA
     - 7.1e-7 mA
     - 5.4e-5 mA
     - 8.5e-8 mA
   * - ``headroom_low``, −40 / 125 °C
     - at least 0.3 V
     - 0.380 / 0.381 V
     - 0.339 / 0.342 V
     - 0.410 / 0.368 V
   * - ``headroom_high``, −40 / 125 °C
     - at most 1.4 V
     - 1.096 / 1.002 V
     - 1.091 / 0.992 V
     - 1.103 / 1.004 V

The lowest headroom is that of the tail devices at slow_hot and −40 °C, and of the switches at
slow_hot and 125 °C. At fast_cold and 125 °C the conducting cascodes set it. The slow_hot and fast_cold
figures of ``imod_full`` come from the corner runs of the ``imod`` bench, which the row itself judges
only over its ten samples.

The ten samples have a mean of 31.34 mA and a sigma of 0.37 mA (1.18 %). The sizing's estimate of the
sigma is 1.13 %, and its amplitude at typical is 31.33 mA against the 31.25 mA that the bench measured.
``test_imod_matches_the_sizing_model`` holds the two within 2 %.

With the own connections in the sizing and the layout, ``signoff run signoff/ldd.toml --only
drc,lvs,pex,lef`` and ``--only rebuilt`` at commit a8f2a7f passed for ``ldd_out`` of 307.3 x 206.4 um
(63,429 um², 1,975 fF of wiring), and ``--only spec`` met every row that has a bench, in 87 s, with the
figures below. ``make`` stops at that commit because the density check refuses shapes outside the
mirror (see the weaknesses below), so the GDS was written by ``tats.layout.floorplan.write`` from the
same sources.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - ``imod_full``
     - at least 30 mA
     - 31.30 mA; ten mismatch samples 30.93 to 31.78 mA
     - 31.09 mA
     - 31.38 mA
   * - ``imod_zero``
     - at most 0.3 mA
     - 7.1e-7 mA
     - 5.4e-5 mA
     - 8.5e-8 mA
   * - ``vce``
     - at most 1.4 V
     - 1.085 V
     - 1.014 V
     - 1.142 V
   * - ``breakdown``
     - at most 1.0
     - 0.775
     - 0.725
     - 0.816
   * - ``headroom_low``, −40 / 125 °C
     - at least 0.3 V
     - 0.380 / 0.379 V
     - 0.339 / 0.342 V
     - 0.410 / 0.367 V
   * - ``headroom_high``, −40 / 125 °C
     - at most 1.4 V
     - 1.096 / 1.002 V
     - 1.091 / 0.992 V
     - 1.103 / 1.004 V

The ten samples have a mean of 31.26 mA and a sigma of 0.27 mA (0.86 %). The bench has no wire
resistance, so in silicon each figure of ``imod_full`` would be lower by the connections' 0.14 % and by
the check's −0.03 % below, which leaves the lowest sample at about 30.88 mA.

Every bench run took between 0.23 and 0.35 s of ngspice time on this machine, at every corner and
sample (timed by running each run folder's ``run.sp`` again with ``ngspice -b``). The ``spec`` check of
the whole run took 21 s, drc 10 s, lvs 5 s and pex 4 s.

With the 0.80 pF snubbers, ``signoff run signoff/ldd.toml`` in ``.ci/run`` on a clean clone at commit
90052f5 passed drc, lvs, pex, lef and rebuilt for ``ldd_out`` of 308.8 x 191.0 um (58,985 um², 1,952 fF
of wiring). The smaller snubber caps take 15.1 um off the height of commit 15c5d13 (308.8 x 206.1 um,
63,646 um², the bounding box of the GDS that ``make`` wrote at that commit). The static rows gave these figures (the ``vce`` and ``breakdown`` rows are in the section
Breakdown bench).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - ``imod_full``
     - at least 30 mA
     - 31.30 mA; ten mismatch samples 30.82 to 31.70 mA
     - 31.09 mA
     - 31.38 mA
   * - ``imod_zero``
     - at most 0.3 mA
     - 7.1e-7 mA
     - 5.6e-5 mA
     - 8.4e-8 mA
   * - ``headroom_low``, −40 / 125 °C
     - at least 0.3 V
     - 0.378 / 0.389 V
     - 0.339 / 0.345 V
     - 0.405 / 0.399 V
   * - ``headroom_high``, −40 / 125 °C
     - at most 1.4 V
     - 1.069 / 1.001 V
     - 1.063 / 0.992 V
     - 1.088 / 1.004 V

Static check
------------

``tats check`` compares every npn13G2 and hv MOS of ``ldd_out`` in every static state with the locked
breakdown limits, and ``tats netlist`` and ``tats build`` run the same check first and write nothing when
it fails. The operating points come from DC runs of the schematic at VCC = 3.135 V and 3.465 V, each at
−40 °C and 125 °C, under each of the three model sets (typ with tt, wcs with ss, bcs with ff), so
twelve runs, two at a time. Each run holds the eight static states: ISET at 0 and at ``iset_max``, data
low and high, and the laser bias on and off, with the benches' reference load and drive. ISET is swept
downward, because the step from 0 up to ``iset_max`` does not converge with the collector snubbers in
the netlist. Every point is matched to its state by the sweep values that the run saved, and a failed
run, a missing or garbled raw file, a missing vector or a device without results fails the check.

The worst figure of each quantity, from ``tats check`` at commit 102b076:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Worst
     - Device
     - State
     - Condition
   * - VCE
     - 1.4 V
     - 1.120 V
     - ``XQcas_n0``
     - ISET 300 uA, data low, bias on
     - wcs, ss, 3.465 V, −40 °C
   * - VCB
     - 3.8 V
     - 0.838 V
     - ``XQtail0``
     - ISET 0, data low, bias on
     - wcs, ss, 3.465 V, −40 °C
   * - reverse VBE
     - 1.0 V
     - −0.017 V (never reversed)
     - ``XQsw_n0``
     - ISET 0, data low, bias off
     - wcs, ss, 3.135 V, 125 °C
   * - IC per emitter
     - 3.5 mA
     - 1.067 mA
     - ``XQcas_p2``
     - ISET 300 uA, data low, bias off
     - bcs, ff, 3.465 V, −40 °C
   * - \|VDS\|
     - 5.3 V
     - 3.314 V
     - ``XMdrv``
     - ISET 0, data low, bias on
     - wcs, ss, 3.465 V, −40 °C
   * - \|VGS\|
     - 3.63 V
     - 1.092 V
     - ``XMdrv``
     - ISET 300 uA, data high, bias on
     - wcs, ss, 3.135 V, −40 °C
   * - \|VGD\|
     - 3.63 V
     - 2.604 V
     - ``XMdrv``
     - ISET 0, data low, bias on
     - wcs, ss, 3.465 V, −40 °C

The highest VCE is that of the off cascode on OUTN, at the slow model set with the highest supply and
the lowest temperature. The ``headroom`` rows do not reach that condition, since they run each corner at
its own supply, and its 1.120 V on the schematic lies 17 mV above their highest figure on the extracted
netlist.

The whole check took 6.7 to 7.9 s on this machine over four runs of ``tats check`` at commit 102b076
(7.1 to 8.4 s for the command), with two runs of ngspice at a time and 0.9 to 1.9 s for each run. Each run solves four operating points
from scratch, because ngspice sets its junctions afresh at every ``dc`` command and at every step of a
sweep's second source, and each takes about 300 Newton iterations with gmin stepping. The runs use
KLU, which was 2.5 times faster than the default solver here and gave the same node voltages within
0.5 mV at all twelve conditions. They set ngspice's ``num_threads`` to 1, because ngspice starts a
second thread whatever ``OMP_NUM_THREADS`` says.

Breakdown bench
---------------

``breakdown`` takes ``ldd_out`` at ISET = ``iset_max`` through the states that the burst enable will
produce, and checks every npn13G2 and hv MOS of the cell at every time point. The run starts disabled,
with data low (the OUTP switch on) and the laser bias off. At 1 ns the bias comes on and the pattern
01100101110100 starts at ``bitrate``, followed by eight ones and eight zeros. The driver is then
disabled again (data low, bias off), and the run ends 2 ns later, 15 ns in all at 2.5 Gb/s. Both
outputs carry the reference load, and both laser stand-ins are biased and switched alike.

The switch bases are driven as the pre-driver will drive them at its fastest. The data is a PWL of sharp
0/1 steps (1 ps) filtered by an ideal R-C of 130 ps (130 Ω and 1 pF). The B sources that set the bases
(INP = VREP − 0.3·(1 − d) and INN = VREP − 0.3·d, where d is the filtered data) draw no current from
the R-C, so they act as an ideal buffer and the base load does not change the time constant. The
``eye`` bench will take the same drive and the same load from ``tats.benches``.

The laser bias switches with a 100 ps edge rather than a step. It stands in for the bias-current DAC,
whose output cannot step, and the bench is there to judge the driver's own edges. A 1 ps edge gave the
same figures at fast_cold on the schematic (within 0.1 mV), so the edge hides no stress.

The deck sets its own time-step control: trapezoidal integration, which adds no numerical damping that
could hide an overshoot, reltol = 1e-4, abstol = 1e-12, vntol = 1e-6 and a maximum step of 5 ps. At
fast_cold on the schematic, maximum steps of 1 ps and 2 ps, gear integration and reltol = 1e-4 each
moved ``vce_max_v`` by less than 0.1 mV from reltol = 1e-3 (commit 8511bf5). With reltol = 1e-3 the
extracted stage with its snubbers stopped at slow_hot with a time step too small at 9.02 ns, in an OUTN
cascode, at commit fa07102. Re-running that deck with reltol = 1e-4, with gear integration, or
with a 2 ps maximum step completed, and reltol = 1e-4 moved the figures at tt and fast_cold by under
0.05 mV, so the deck takes it.

The bench runs its static states first. ``signoff`` runs it as a command, ``python3 -m
tats.breakdown_bench``, at each corner on the extracted cell. The command includes the corner's header
and the cell's netlist after the title of ``benches/breakdown_static.sp`` and runs it. That deck takes
every state that the transient holds as DC operating points: ISET at ``iset_max`` and at 0, each with
data low and high, once with the laser bias on and once with it off, eight states in all, with every
device current saved. ISET is swept downward, as in the ``headroom`` bench. When a static state already
takes a device past a limit (a stress ratio above 1), the command prints that stress and
``static_only = 1`` and runs no transient. A device driven that far can stop the simulator before the
transient gives any figure, which is what the lone Nx = 1 cascode of the fault ``shrunk_cascode`` did.
Otherwise it runs the transient deck ``benches/breakdown.sp`` to its end, prints ``static_only = 0`` and
takes each figure as the greater of the static states' and the transient's. The row
``breakdown_transient`` (``static_only`` at most 0) holds the clean design to running its transient at
every corner. The command exits non-zero, and prints no figure, when ngspice exits non-zero or prints an
error line, and when any figure cannot be read.

The transient deck saves every node voltage and device current (``.options savecurrents``) in the
binary raw file ``breakdown.raw``. The measurement (``tats.measure``) reads the netlist that the run
simulated (``run.sp`` and its includes), lists every npn13G2 and hv MOS of ``ldd_out`` with its nets and
Nx, reads the raw files with numpy and computes two figures. ``vce_max_v`` is the largest VCE of any
npn13G2 at any time or in any static state. VCE is read at the collector node, and the cascodes'
collectors are OUTP and OUTN, on the chip side of the bond wire. ``stress`` is the largest ratio of a
quantity below to its limit, over every device and every time point and state. ``static_vce_max_v`` and
``static_stress`` give the static states' own figures.

.. list-table::
   :header-rows: 1

   * - Device
     - Quantity
     - Limit
   * - npn13G2
     - VCE
     - ``bvceo``
   * - npn13G2
     - VCB
     - ``bvcbo``
   * - npn13G2
     - reverse VBE (VE − VB)
     - ``bvebo``
   * - npn13G2
     - collector current per emitter, \|IC\|/Nx
     - ``icmax_emitter``
   * - sg13_hv_nmos, sg13_hv_pmos
     - \|VDS\|
     - ``bvdss_hv``
   * - sg13_hv_nmos, sg13_hv_pmos
     - \|VGS\| and \|VGD\|
     - ``vgate_hv``

The limits are the corner's locked parameters, which ``signoff`` hands to the post step as
``SIGNOFF_BVCEO``, ``SIGNOFF_BVCBO``, ``SIGNOFF_BVEBO``, ``SIGNOFF_ICMAX_EMITTER``, ``SIGNOFF_BVDSS_HV``
and ``SIGNOFF_VGATE_HV``, and the code holds no copy of them. The step also writes
``breakdown_devices.txt`` (the transient) and ``breakdown_static.txt`` (the static states) in the run
folder. Their first two lines name the device, the quantity and the time or state that set each figure,
and the rest give every device's worst ratio of each quantity.
The measurement fails on an instance of anything other than a kit device, which could hide a
transistor, on an npn13G2 without an integer Nx, on a device whose voltages or collector current were
not saved, on a missing limit, on a raw file that is missing or garbled (its header, its byte count, a
value that is not finite, a time axis that falls), on a static file that does not hold its four states
and on a run that ends before the stimulus does.

``tests/test_breakdown.py`` runs the transient on the schematic at tt. It checks that the devices
measured are exactly the typed design's npn13G2 and hv MOS, that the stimulus holds the pattern, the time
constant and the bias switching, and that ``vce_max_v`` is within 0.5 % of the cascodes' largest VCE
from a second simulation, in which ngspice measures max(v(outp) − v(xdut.cep)) and max(v(outn) −
v(xdut.cen)) itself. Hand-made waveforms take each quantity just past and just under its limit, pick
the worst device and time from unequal values in both orders, and meet every refusal above. VCB cannot
pass BVCBO unless VCE or the reverse VBE has passed its own limit first (VCB = VCE + VEB, and 1.4 V +
1.0 V is less than 3.8 V), so for VCB the test checks the ratio alone. For the static states, hand-made
raw files put the worst state in either file, and a missing, garbled or incomplete file fails. With
ngspice stood in for, a static VCE 0.1 % past BVCEO runs no transient and one 0.1 % inside runs it. On
the schematic the static states of the clean design hold every limit at the three corners, and those
of a copy with ``shrunk_cascode`` planted exceed ICMAX in a cascode at the three corners.

The figures below come from ``signoff run signoff/ldd.toml`` in ``.ci/run`` on a clean clone at commit
90052f5, on the extracted netlist with the 0.80 pF snubbers. The last column repeats
the stage without snubbers, from the fault ``no_snubber`` of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vce_max_v``
     - ``stress``
     - ``static_vce_max_v``
     - ``vce_max_v`` without snubbers
   * - tt
     - 1.097 V
     - 0.784
     - 1.053 V
     - 1.129 V
   * - slow_hot
     - 1.063 V
     - 0.759
     - 0.992 V
     - 1.063 V
   * - fast_cold
     - 1.145 V
     - 0.818
     - 1.088 V
     - 1.249 V

At every corner both transient figures were set by the VCE of one OUTN cascode (the extracted device
``x87``) after a falling data edge. With the 2.19 pF snubbers of the first build, the same bench gave
1.082, 1.042 and 1.126 V (``signoff sim signoff/ldd.toml breakdown`` at commit 15c5d13), so the faster
edges of the constant-resistance snubber raise the peak VCE by 15 to 21 mV. Runs on the schematic at commit 8511bf5 found the next largest ratios
in the driver NMOS's \|VDS\| (0.44 to 0.48) and the cascodes' collector current per emitter (0.31 to
0.32, about 1.1 mA), and no npn13G2 with a reverse base-emitter voltage.

The command took 16.6 s at tt, 27.1 s at slow_hot and 16.4 s at fast_cold in that run, static states
included (the times from each run folder's first file to its last, with ``signoff`` running several
benches at a time on this 8-core machine). With the shrunk cascode planted it stopped after the static
states, in 3.7, 6.0 and 3.9 s. ngspice on this machine takes its thread count from its own
``num_threads`` variable and runs two threads whatever ``OMP_NUM_THREADS`` says, so every bench deck,
``tats.sim`` and ``signoff``'s own set-up set ``num_threads`` to 1.

Eye bench
---------

``eye`` sends the pattern 01100101110100 at ``bitrate`` through ``ldd_out`` at ISET = ``iset_max``, with
the reference load and the Tucker laser on both outputs and the laser bias on throughout. The switch
bases take the ``breakdown`` bench's drive, sharp data steps through the ideal 130 ps R-C, until the
pre-driver replaces it. The transient starts from the operating point with data low, so the pin current
at t = 0 is the settled zero. Data then goes high for 1 ns of settling, whose last 100 ps give the settled
one. The lead-in 00 (the pattern's last two bits, which precede it in a repeated stream) follows, then
the pattern, and the lead-out 01 (its first two bits), 8.2 ns in all at 2.5 Gb/s. The stimulus is
defined once in ``tats.stimulus``, and ``tats.benches.eye`` writes the deck from it. The deck takes the
``breakdown`` bench's time-step control (trapezoidal integration, reltol = 1e-4, a maximum step of
5 ps), saves the pin currents, the light of both lasers and the current of the VCC source, and writes
them to ``eye.raw``.

``python3 -m tats.measure eye`` reads that file and prints the figures below. Each rule is in
``tats.eye``, and ``tests/test_eye.py`` holds each against synthetic waveforms, one of them a trapezoid
whose figures are computed by hand in the test.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Definition
   * - eye centre
     - The mid level lies halfway between the settled one and zero. The pin current's crossings of it
       after the settling give the mean phase (a circular mean over the UI), and each bit's centre lies
       half a UI after it. The whole bits of latency come from matching the crossings to the transmitted
       transitions. Neither depends on the data's polarity.
   * - ``bit_errors``
     - Bits of the pattern whose pin current at the eye centre lies on the wrong side of the mid level,
       data high meaning a high current at OUTP, with no automatic inversion.
   * - ``eye_ma``
     - The least current of any one minus the greatest current of any zero within ±0.1 UI of the bits'
       eye centres.
   * - ``rise_ps``, ``fall_ps``
     - The slowest 20 to 80 % time of the pin current between the settled levels, over the pattern's
       rising and falling edges.
   * - ``jitter_ps``
     - The peak-to-peak spread of the pattern's mid-level crossings about their mean phase.
   * - ``supply_ma``
     - The current into the chip's VCC pin, averaged over the pattern. The termination and the ISET
       source have their own sources.
   * - ``light_one``, ``light_zero``, ``extinction_db``
     - The mean S' over the middle half of the final bit of the pattern's longest run of ones (bit 9),
       and of its longest runs of zeros (bits 4 and 13), each bit taken the pin current's latency plus
       the line's 150 ps late, and 10·log10 of their ratio. These are figures for the datasheet, and no
       row judges them.

The light is taken from the final bits of the longest runs because the laser's zero level lies well
below threshold. From the settled zero the laser turns on about 1.2 ns after the data at tt, so the
light is still rising at the end of the 1 ns settling, and at slow_hot the isolated one after 00 peaks
at about a quarter of the settled light.

The figures below come from ``signoff run signoff/ldd.toml`` in ``.ci/run`` on a clean clone at commit
90052f5, on the extracted ``ldd_out``. The mismatch samples run at tt. The figures
with the 2.19 pF snubbers of the first build, from ``signoff sim signoff/ldd.toml eye`` at commit
15c5d13, follow in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - tt, 5 samples
   * - ``bit_errors``
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - ``eye_ma`` (at least 25)
     - 31.24 (25.95)
     - 30.22 (24.35)
     - 31.26 (27.36)
     - 31.01 to 31.66 (25.67 to 26.20)
   * - ``rise_ps`` / ``fall_ps``
     - 73.9 / 65.7 (119.9 / 114.0)
     - 92.1 / 82.6 (146.5 / 135.0)
     - 61.2 / 53.2 (99.7 / 97.8)
     - 72.7 to 74.6 / 64.4 to 68.5
   * - ``jitter_ps`` (stretch, at most 20)
     - 10.7 (11.4)
     - 11.5 (13.1)
     - 10.3 (10.7)
     - 8.0 to 17.3 (8.5 to 19.1)
   * - ``supply_ma`` (stretch, at most 25)
     - 5.71
     - 4.99
     - 6.62
     - 5.68 to 5.70
   * - ``light_one`` / ``light_zero``
     - 17.84 / 0.134
     - 15.49 / 0.102
     - 20.16 / 0.196
     - 17.82 to 17.83 / 0.127 to 0.136
   * - ``extinction_db``
     - 21.3
     - 21.8
     - 20.1
     - 21.2 to 21.5

``signoff`` judges the ``eye`` row, which has mismatch samples, over its five samples at tt alone, and
its ``values.csv`` lists no corner for it, as it lists none for ``imod_full``. The specification asks every
row to hold at the three corners, so ``signoff/ldd.toml`` adds the rows ``eye_corners`` and
``imod_full_corners``, which judge the same figures at tt, slow_hot and fast_cold. ``eye_corners`` is met
at every corner.

Two figures were compared with a second calculation. The current into the VCC pin from DC operating
points of the schematic, ``python3 tests/cases/supply_dc.py`` at commit f071f15, is 5.710, 4.991 and
6.617 mA at tt, slow_hot and fast_cold with data low and high alike, against the eye's 5.711, 4.992 and
6.617 mA. The pin current's rise and fall are slower than the pair's own 20 to 80 % edge of the bound
(47.6, 60.3 and 37.5 ps), because the RC drive's slow tail, the cascode's delay and the collector
network all add to it. The bound does not use these figures, and it is compared with the collector's own
excursion instead (section Cascode bound).

In the run of the table the bench took 8.8 s at tt, 10.3 s at slow_hot and 8.8 s at fast_cold, and
7.9 to 13.8 s for the samples, post step included, with ``signoff`` running several benches at a time on
this 8-core machine (the times from each run folder's first file to its last).

.. image:: eye_tt.png
   :width: 100%

The picture shows the OUTP current eye at tt, folded over two UI about the measured eye centre with the
±0.1 UI window dashed, and the light 150 ps later. It was drawn by ``PYTHONPATH=src python3 -m
tats.eyeplot`` from the run folder of the CI run at commit 90052f5.

Eye at slow_hot
~~~~~~~~~~~~~~~

With the first build's 2.19 pF snubbers the eye at slow_hot was 24.35 mA, 0.65 mA short. Every bit was
right, and the opening was lost to a slow tail on both edges of the pin current (rise 146 ps, fall
135 ps). The network from the collector current to the bond-wire current had the snubber's zero at
Rs·Cs = 55 ps and a pole near (Rs + RL)·Cs = 110 ps, so about 0.44 of each step arrived with a time
constant of about 100 ps. A faster drive did not close the eye (24.92 mA on the schematic with a 60 ps
drive, ``python3 tests/cases/eye_slow_hot.py`` at commit 5b44c32). The earlier bound, which added
2·Lpkg/tI to RL as if the whole L·dI/dt of the bond wire appeared at the collector, refused any smaller
snubber.

A snubber of Lpkg/RL² with Rs = RL makes the collector's load a constant 25 Ω and passes the current to
the bond wire with one time constant of Rs·Cs = 20 ps. The bound now takes the collector network's own
response (section Cascode bound), which accepts it with 9.5 to 10.3 mA of room (``tats bound`` at commit
90052f5), and the eye at slow_hot
is 30.22 mA on the extracted stage, with the peak VCE at fast_cold raised from 1.126 to 1.145 V (tables
above).

Planted faults
--------------

Two faults are planted by ``signoff`` in a copy of the project, each a patch in ``tests/faults`` whose
first lines say that it is a deliberate test bug, rebuilt with ``make views``. Both patches also take
the cascode bound and the static check out of ``tats netlist``, because the tool refuses both designs
before it writes them (``tests/test_faults.py`` applies each patch to a copy and shows the bound refusing
it), and only then can the design reach the benches.

``shrunk_cascode`` cuts each cascode group to one npn13G2 with Nx = 1, which then carries the whole
output current in one emitter. To be drawn at all its lone cascode is strapped for 0.4 mA, and its
collector bus is drawn as wide as the switch group's, so that the pad and the snubber land on it.
``signoff`` plants it three times.

* Against ``breakdown`` it is caught by the static states. In the run of the tables above, the lone
  cascodes carried 3.9, 3.0 and 5.1 times ICMAX per emitter at tt, slow_hot and fast_cold with data low
  at ISET = 300 uA, and the bench ran no transient. Before the static states, all three transients had
  stopped with a time step too small in a lone cascode (tt at 1.58 ns, slow_hot at 12.69 ns, fast_cold
  at 1.32 ns, CI at commit ea7db1f), where the device runs away thermally in the model, and a run that
  stops gives no value.
* Against ``headroom_low`` it is caught: in CI at commit ea7db1f all six DC runs converged, with the
  lowest VCE of a conducting npn13G2 at 0.055 to 0.072 V against 0.3 V.
* As ``shrunk_cascode_bound`` the entry runs ``tats bound`` on the planted copy, which must exit non-zero
  and print "exceeds ICMAX". The tool refuses it through ICMAX, on current density, and not through VCE.

``no_snubber`` removes the collector snubbers. The ``vce`` row does not catch it, because with the
bench's 130 ps RC drive the cascode reaches only 1.249 V at fast_cold without them, against 1.145 V with
them (run of the tables above). The edge that the pre-driver will give, and its least time constant at
fast_cold, decide how much the snubbers are needed for VCE. The bench's drive is not made faster to
catch the fault, and the plant stands in ``signoff/pending`` with what its run measured.

Base line during switching
--------------------------

``python3 tests/cases/base_line_kick.py`` toggles the switches at 2.5 Gb/s through a 130 ps RC stand-in
for the pre-driver, with ISET = 300 uA and the reference load, on the schematic. The switches' common
emitter dips by about 95 mV at each crossing, and the base line moves by 13.5 mV peak to peak at tt
(893 to 907 mV), 13.9 mV at slow_hot and 13.7 mV at fast_cold. With 0.12 V of degeneration, 7 mV on the
base line moves the tail by about 5 % for the length of the kick. The figures were made at commit
2790549. On the extracted stage at tt, the four ones that follow a zero in the ``eye`` bench's pattern
sit within 0.06 mA of each other at their eye centres (−2.54 to −2.60 mA, CI at commit ea7db1f), so the
kick moves no bit against another of the same history.

Current density and ground return
---------------------------------

While ``tats layout`` draws ``ldd_out``, every wire, bus, pad, strap and via array that our code draws is
recorded with its net and the design current it was sized from, and every terminal bar of a PCell
(npn13G2 C, B and E, rppd heads, nmosHV strips, cmim plates) with the device current through it. The
map is written beside the GDS as ``build/gds/ldd_out.currents.json``. The check in
``tats.layout.density`` then reads the GDS and the map, finds every mapped shape in the GDS, and holds
it to the process specification's limits for 11 years at 105 °C (Metal1 1 mA/um, Metal2 to Metal5
2 mA/um, TopMetal1 15 mA/um, 0.4 mA a cut):

* a wire or bus carries its current across its width as measured on the GDS shape, each leg of a bent
  wire on its own;
* a via array holds at least one cut for every 0.4 mA, counted in the GDS. A via pad passes its current
  up or down through its cut arrays, so it is held by them and not by its width;
* a bar that carries more than its own width's rating either hands the current across its whole length to
  our own metal that covers it, or carries it in sections to the cuts of its strap and to our metal
  on it. A section between two taps carries at most half of the current that enters it (the current
  enters evenly along the bar), a section at an end of the bar all of it, and each must be within the
  bar's rating. The strap and its cuts are held as a bus and a via array of their own;
* every metal and cut shape in our own cells belongs to a map entry, and every cell of our own is named in
  the map.

A missing, empty or garbled map, or one that names a shape or cell that the GDS does not hold, fails
the check, and so does a ground return that cannot be solved.

Every net has its own design current from the sizing (``net_currents``), the largest DC current of its
branches with the 1.3 margin of the bias currents, and a net without one stops the layout. Two kinds of
net keep 1 mA, above their DC current. The switch bases (INN, INP) carry the pre-driver's charging current
at each edge, which the sizing does not model, on top of their 0.17 mA of base current. The reference
emitters (RE0 to RE3) carry 0.1 mA each, but the Kelvin wire is sized from their sum, and it has to stay
2 um wide. Sized from the references' own current it would narrow to Metal4's 0.2 um minimum, and its own
drop would move the gain by +1.58 %, past the budget below, as
``test_kelvin_wire_at_the_references_own_current_breaks_the_budget`` shows.

An rppd takes its current through its Metal1 heads, which the PCell draws 0.04 um narrower than the
resistor, so every resistor is at least as wide as its design current needs there. Three resistors of the
bias rows are widened for this, and the others keep the 1 um of the design choices. Their values keep
their equations, and their lengths follow from the values. The table gives the sizes that
``tats.sizing.output_stage.size`` returns at commit ce1edf6 (before) and at commit c7ad100 (now).

.. list-table::
   :header-rows: 1

   * - Resistor
     - Design current
     - Width and length before
     - Width and length now
     - Value before and now
   * - ``vbtop`` (VCC to VB)
     - 3.58 mA
     - 1 um x 2.015 um
     - 3.62 um x 7.97 um
     - 590.78 and 590.82 Ohm
   * - ``vbbottom`` (VD to GND)
     - 3.25 mA
     - 1 um x 1.165 um
     - 3.29 um x 4.43 um
     - 371.09 and 370.73 Ohm
   * - ``drvload`` (BL to GND)
     - 2.34 mA
     - 1 um x 1.665 um
     - 2.38 um x 4.32 um
     - 500.32 and 500.16 Ohm

The values move only by the rounding of the body length to the 5 nm grid, which is at most 0.65 Ohm at
1 um and 0.2 Ohm at 3.3 um, and ``test_bias_resistor_values_unchanged_by_their_widths`` holds every bias
resistor to its value at commit ce1edf6 within that rounding. ``vbbottom`` moves most, by 0.1 %, which
moves VB by under 1 mV. The snubber resistors are 10 um wide for their 7.18 mA RMS, and the sizing
would widen them too if their current needed more.

In a bias row, the Metal1 link from a resistor's lower head to its via pad covers the whole head and is as
tall as its current needs, so beside ``vbtop`` it is 3.58 um tall and runs over the lower part of the body.
The decoupling caps of VB and ISET in the top corners return on Metal5 from their bottom plates to the GND
lanes beside the mirror, passing under the lanes' jogs, and the lanes' design currents include the caps'
1 mA. A cap's current averages zero, and the base line, for example, moves by 13.5 mV at each crossing
(see Base line during switching), which is 68 fC into its 5 pF, so the figure is generous.
The substrate ring round the groups only ties the substrate, and no branch returns through its 0.64 um
Metal1 frame.

The ground return of the tail mirror is solved from the drawn metal. Each resistor's ground head
(``tail0`` to ``tail39``, ``ref0`` to ``ref3``) is followed up through its cuts. Metal that carries
the current of more than one resistor (the TopMetal1 risers, bus and pads on the tail side, the Metal4
Kelvin wire and the joint in the pad on the reference side) is solved on a 0.5 um grid, and each pad that
carries one resistor's current alone is one node. The bond pad (the TopMetal1 pad under the GND label)
is held at 0 V. Sheet and cut resistances are the typical figures that ``tats.kit`` keeps from the kit's
Magic extraction rules, which the kit's interconnect technology file repeats: 110 mOhm/sq on Metal1,
88 mOhm/sq on Metal2 to Metal5, 18 mOhm/sq on TopMetal1, 9 Ohm a cut of Via1 to Via4 and 2.2 Ohm a cut
of TopVia1. The mean potential of the tail grounds over that of the reference grounds moves the tail
current by −1/(Vdeg + VT), 0.686 % per mV at the 0.12 V of degeneration and 27 °C.

Each resistor's own connection (see the tail mirror above) is then solved apart, on both sides. On the
ground side its own pieces lie on a grid three cells across their narrowest part, the current enters
evenly along the foot, and the cuts that land on shared metal lead to a node held at 0 V. On the emitter
side every piece of the emitter net (the npn13G2's Metal2 plate, the link and the pads, with their
cuts) lies on such a grid, the current enters evenly along the plate, and the rppd's upper head is held
at 0 V. The mean potential over the foot and over the plate, divided by the current, is the resistance
of the connection. The drop of the tails' connections past the sizing's plan, less that of the
references', moves the tail current by −1/(Vdeg + VT) as above. A missing emitter plate or upper head,
or metal with no path to a node held at 0 V, fails the check. A network that repeats, as every tail's
own connection does, is solved once.

Both figures are judged against the same budget, a third of the sizing's 1 % model margin, 0.33 % of
gain. The margin has to cover three terms: the sizing model's own error against the bench (31.384
against 31.303 mA at typical, 0.26 %), the drop on the shared return, and the connections as drawn
against the plan, together with their drift over temperature and the interconnect's spread (at most
0.044 %, see the tail mirror). A third each keeps the three within the margin together.

``tats layout`` (from ``make``) at commit a8f2a7f gave the figures below. The check took 11.2 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - shapes held to a limit (wires, buses, straps, via arrays, bar sections)
     - 2970, and 1456 via pads held by their cuts
   * - worst wire, strap, via array, strap cuts of a bar
     - 1.00 of the limit each (sized to it)
   * - tail grounds over the bond pad
     - 0.511 to 2.223 mV, 1.457 mV on average
   * - reference grounds over the bond pad
     - 1.565 mV on average
   * - shared return, tail over reference
     - −0.108 mV, gain +0.074 % against a budget of 0.33 %
   * - own connection of each tail, drawn against planned
     - 1.292 Ohm (0.718 ground side, 0.574 emitter side) against 1.235 Ohm
   * - own connection of each reference, drawn against planned
     - 10.022 Ohm (6.768 ground side, 3.253 emitter side) against 10.003 Ohm
   * - own connections past the plan, tail over reference
     - +0.046 mV, gain −0.031 % against a budget of 0.33 %

Before the connections were planned (commit ce1edf6), each tail had 3 cuts on each of Via1 to Via4 and
4 of TopVia1 to its riser and 3 Via1 on its emitter side, behind a 0.42 um Metal2 wire, and each
reference had 4 cuts a level behind a 0.5 um wire 21 um long. Solved on both sides as above, those
connections came to 18.03 Ohm for each tail (12.70 on the ground side) and 12.49 Ohm for each reference,
and with none of it in the sizing they moved the gain by −9.55 %. The check of that commit, which
followed the ground side alone with each pad as one node, reported 12.6 and 6.8 Ohm and −6.75 %.

The Kelvin wire's own drop (0.3 mA along 2 um of Metal4) lifts the reference grounds by about as much
as the tail's shared metal lifts the tail grounds, so the shared error nearly cancels. A hand check in
``test_kelvin_section_of_ldd_out_by_hand``: the Kelvin section between ``ref2`` and ``ref3`` is
36.935 um long and 2.0 um wide and carries ``ref3``'s 75 uA, so it drops 0.088 × 36.935 / 2.0 × 75 uA
= 0.122 mV, and the check gives 0.122 mV.

Space beside wide lines
-----------------------

The kit's rules ask for more space beside a wide line over a long run: 0.22 um on Metal1 beside a line
wider than 0.3 um over a run of more than 1.0 um (M1.e), 0.24 um on Metal2 to Metal5 beside one wider
than 0.39 um over more than 1.0 um (Mn.e), and 0.6 um beside one wider than 10 um over more than 10 um
(M1.f, Mn.f). The kit's KLayout deck, which ``signoff`` runs, holds these rules but reports no breach of
them: it checks each metal against its own wide part with a two-layer separation. Its ``run_drc.py``
with its Metal1 table reported nothing for two 0.6 um Metal1 lines 0.215 um apart over 5 um (the lines
of case ``m1_space_short`` in ``tests/cases/wide_space.py``, run on 2026-12-24). Nor did it report any
breach in the ``ldd_out`` that ``make`` wrote at commit d839afc, with ``--no_density`` in deep mode and
with its metal tables in flat mode, where ``tats.layout.spacing.check`` finds 16 breaches of M1.e and 2
of M2.e.

So ``tats layout`` checks these rules itself on each GDS that it writes (``ldd_out``, ``swing_ref`` and
``cml_buf``), flattened, and refuses a layout that breaks one, with the rule, the count and the places in
the cell's um, and removes its GDS and current map. A breach is two edges of one merged metal closer than
the rule's space, measured by projection as the deck measures it, whose facing run along the part of
the metal wider than the rule's width (what is left after shrinking by half the width and growing back,
as in the deck) is longer than the rule's run. A notch within one polygon counts as a space. Its cases
in ``tests/cases/wide_space.py`` sit just inside and just past each space, width and run, with the wide
line on either side, and a missing or garbled GDS or an unknown cell fails the check.

The layout keeps these spaces as follows.

* In the tail mirror, each resistor's Metal1 pads end the wide space from the Metal1 of the tie rows
  above and below. The pads' edges are set from the tie rows' centres on the grid where the rows are
  drawn, and rounded away from the tie, and a via pad that already meets the metal's minimum width and
  area keeps its edges.
* In a bias row, an npn13G2's emitter line on Metal2 is as wide as its current needs, which for the
  cascode reference's ``vbdiode`` (3.26 mA, 1.63 um) is wider than the 1.555 um plate. The line is
  raised until it lies the wide space above the base strap, and the collector strap starts the wide space
  above the line. In the ``ldd_out`` that ``make`` wrote at commit 110aaab, ``vbdiode``'s line lies
  0.24 um from both straps, its centre 0.0125 um above the plate's, and its collector strap starts
  0.04 um above the bar's lower edge (read off the GDS with KLayout).

``make`` at commit 110aaab wrote the three cells with no breach of the ten rules, and the kit's
``run_drc.py --no_density`` on that ``ldd_out`` reported no violation. Commit 806e896 writes the same
GDS for all three cells (compared shape by shape with KLayout).

Known weaknesses
----------------

* The extraction is capacitance only, so no wire or via resistance is simulated, and the benches run
  the mirror without its own connections, 0.14 % above the amplitude that the sizing expects in
  silicon. The check above holds the drawn connections to the plan (−0.031 %) and the shared return
  (+0.074 %), at 27 °C with the typical figures. Their drift over temperature and over the
  interconnect's spread is the sizing's estimate, and the kit gives no temperature coefficient for the
  cuts, so that estimate takes none up to the metals' 3500 ppm/K. The cuts' own mismatch is not
  modelled either.
* The planned squares of each link and pad (4 for the tail, 11 for the reference) are estimates by hand
  of the drawn form. The check finds the tail's emitter side 0.08 Ohm above the plan, where the current
  crowds into the cuts near the link's end of the pad, and its ground side 0.02 Ohm below it, because the
  arrays round up to whole rows (63 cuts for the planned 61, 16 TopVia1 for 15).
* The own connections add capacitance to the emitter nodes, and the extracted wiring grew from 1,755 to
  1,975 fF.
* The ground return is solved at 27 °C with the kit's typical sheet resistances and the bond pad held at
  one potential. The shared return is solved with each resistor's own pieces as one node, and the own
  connections apart, with their landings on the shared metal as one node at 0 V.
* The switch bases' 1 mA is not computed, because the sizing has no figure for the switches' input
  capacitance, which sets the charging current at each edge.
* The p side's VCC lane takes both snubbers' current from the strap along the top of their caps down to
  the supply route, but its design current is the left column's supply current (2.5 mA), so the check
  judges it for that alone. The two snubbers switch in antiphase, so most of their current cancels in the
  joined plates, but the edge model gives no figure for what is left.
* ngspice warns once per run that a resistor on the common-base bias (VCC to CB) passed the r3_cmc
  model's vmax, which is 9.9e9 V by default, so the warning comes from an iteration on the way to the
  operating point at ISET = 0, not from the solution. The VBIC model also reports a NaN in its
  temperature limiting function once per run.
* The static check judges npn13G2 and hv MOS only. The breakdown table has no limit for rppd or
  cap_cmim, so their voltages are not checked.
* At ISET = 0 the loop that holds the reference is idle, and a step of ISET from 0 to 300 uA takes about
  12 ns to charge the ISET node before the tail current rises. ISET is a static setting, and the tail
  never switches, so no row depends on it.
* The ``breakdown`` bench's ``stress`` covers npn13G2 and hv MOS only. The rppd and cap_cmim devices,
  the collector snubbers among them, have no limit in the locked limits file.
* When several devices share the worst value, as the three devices of a cascode group do on the
  schematic, ``breakdown_devices.txt`` names the first of them in the netlist.
* ``signoff`` judges a row with mismatch samples over its samples at tt alone, so the ``eye`` and
  ``imod_full`` rows hold nothing at slow_hot and fast_cold. The project's ``eye_corners`` and
  ``imod_full_corners`` rows judge the same figures at the three corners.
* The ``eye`` bench's light figures are pattern figures, not settled ones. The laser's zero level lies
  far below threshold, its turn-on delay from a settled zero is about 1 ns at tt, and an isolated one
  after 00 lights only part way, so the optical eye depends strongly on the data's history.
* The cascode bound's network leaves out the devices' own capacitance on the collector node. At
  fast_cold the block's collector moved 29.41 Ω per ampere of its simulated amplitude against the
  network's 28.97 Ω, 1.5 % more (``python3 -m pytest tests/test_network.py`` at commit 90052f5), so the bound's prediction holds against the block only through the three
  sigma of mismatch in its current (2.2 % above the simulated excursion). More pad capacitance and a
  larger laser resistance both lower the network's figure, so neither explains the gap (probes of
  ``tats.bound.network`` at commit 90052f5, outside the tests). The bound drives isolated edges, and on
  the same linear network in ngspice, a probe outside the tests at commit 90052f5, edges one UI apart
  (0101) raised the excursion by 0.4 % (28.93 against 28.81 Ω at fast_cold), because the far end's
  reflection of one edge meets the next.
* The bound's ramp takes the pair's steepest slope under the bench's 130 ps RC drive. The pre-driver's
  own edge will replace that drive, and the bound must be computed again with it.
* The snubber's RMS current in the sizing takes every bit as an edge, which puts it 14 to 22 % above the
  simulated current of a 1010 pattern.
* The ``laser`` bench's figures do not change with the corner, since the laser runs at 27 °C, but it runs
  at all three corners, and each run spends most of its time on the driver's operating point.
