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

Benches
-------

Both benches drive ``ldd_out`` with the reference load on each output: 0.15 pF of pad on the chip
side, 0.5 nH of bond wire, 50 Ω of back termination to its own source at VCC, a lossless 50 Ω line of
150 ps, and the laser module (45 Ω, 0.5 nH, 0.3 pF) with a diode of IS = 65.52 pA and N = 2 standing in
for the laser, biased with 10 mA. The switch bases are driven by ideal sources at VREP and 0.3 V below
it, until the pre-driver drives them. A 0 V source in each bond wire gives the pin current, positive out
of the chip.

``imod`` sweeps ISET from 0 to ``iset_max`` in 20 steps with data low and high. ``full_ma`` is the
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
300 uA with data high they are as follows (evaluated at commit 9243a10, whose sizing is unchanged since):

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
     - 1.331 / 2.075 V
     - 1.252 / 1.997 V
     - 1.408 / 2.153 V

Measured figures
----------------

``signoff run signoff/ldd.toml`` at commit 9243a10 passed lock, drc, lvs, pex, lef and rebuilt for
``ldd_out`` (307.2 x 178.7 um, 54,884 um²) and ended ``SIGNOFF OPEN``, with every open item on the
pending list. The rows below were met on the extracted netlist (capacitance only, as the kit's npn13G2
gets no wire resistance from Magic).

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

Every bench run took between 0.23 and 0.35 s of ngspice time on this machine, at every corner and
sample (timed by running each run folder's ``run.sp`` again with ``ngspice -b``). The ``spec`` check of
the whole run took 21 s, drc 10 s, lvs 5 s and pex 4 s.

Base line during switching
--------------------------

``python3 tests/cases/base_line_kick.py`` toggles the switches at 2.5 Gb/s through a 130 ps RC stand-in
for the pre-driver, with ISET = 300 uA and the reference load, on the schematic. The switches' common
emitter dips by about 95 mV at each crossing, and the base line moves by 13.5 mV peak to peak at tt
(893 to 907 mV), 13.9 mV at slow_hot and 13.7 mV at fast_cold. With 0.12 V of degeneration, 7 mV on the
base line moves the tail by about 5 % for the length of the kick. The ``eye`` row will judge whether the
5 pF and the 1.8 mA driver are enough. The figures were made at commit 2790549.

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

The ground return of the tail mirror is solved from the drawn metal. Each resistor's ground head
(``tail0`` to ``tail39``, ``ref0`` to ``ref3``) is followed up through its cuts. Metal that carries
the current of more than one resistor (the TopMetal1 risers, bus and pads on the tail side, the Metal4
Kelvin wire and the joint in the pad on the reference side) is solved on a 0.5 um grid, and each pad that
carries one resistor's current alone is one node. The bond pad (the TopMetal1 pad under the GND label)
is held at 0 V. Sheet and cut resistances are the typical figures of the kit's Magic extraction rules,
which the kit's interconnect technology file repeats: 110 mOhm/sq on Metal1, 88 mOhm/sq on Metal2 to
Metal5, 18 mOhm/sq on TopMetal1, 9 Ohm a cut of Via1 to Via4 and 2.2 Ohm a cut of TopVia1. The mean
potential of the tail grounds over that of the reference grounds moves the tail current by
−1/(Vdeg + VT), 0.686 % per mV at the 0.12 V of degeneration and 27 °C.

The budget is a third of the sizing's 1 % model margin, 0.33 % of gain. The margin has to cover the
sizing model's own error against the bench (31.33 against 31.25 mA, 0.26 %), this drop, and the terms
that the check does not judge (the metals' rise in resistance at 125 °C, which the kit's files do not
give, and the resistors' own connections below), so the drop may take no more than a third of it.

``tats layout`` at commit 8219bdc gave the figures below. The check took 3 to 6 s of the 8 s run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - shapes held to a limit (wires, buses, straps, via arrays, bar sections)
     - 3043, and 1306 via pads held by their cuts
   * - worst wire, strap, via array, strap cuts of a bar
     - 1.00 of the limit each (sized to it)
   * - worst bus and bar
     - 11.9 and 6.0 times the limit, see the weaknesses below
   * - tail grounds over the bond pad
     - 0.526 to 2.232 mV, 1.462 mV on average
   * - reference grounds over the bond pad
     - 1.563 mV on average
   * - shared return, tail over reference
     - −0.101 mV, gain +0.069 % against a budget of 0.33 %
   * - own connections, tail (12.6 Ohm) over reference (6.8 Ohm)
     - 9.85 mV, gain −6.75 %, not judged

The Kelvin wire's own drop (0.3 mA along 2 um of Metal4) lifts the reference grounds by about as much
as the tail's shared metal lifts the tail grounds, so the shared error nearly cancels. A hand check in
``test_kelvin_section_of_ldd_out_by_hand``: the Kelvin section between ``ref2`` and ``ref3`` is
36.915 um long and 2.0 um wide and carries ``ref3``'s 75 uA, so it drops 0.088 × 36.915 / 2.0 × 75 uA
= 0.122 mV, and the check gives 0.121 mV.

Known weaknesses
----------------

* The extraction is capacitance only, so no wire or via resistance is simulated. The check above
  computes the shared ground return (−0.101 mV, +0.069 % of gain), but each tail resistor's own
  connection from its ground head up to the TopMetal1 riser (3 cuts each of Via1 to Via4 and 4 of
  TopVia1) adds 12.6 Ohm to its 149 Ohm, and the emitter side another 3 Via1. The sizing
  leaves these out, so the tail current in silicon would be about 6.8 % below the figures above, under
  30 mA at typical. The check reports this figure but does not judge it; the sizing has to take the
  connections into the tail resistor, or the stacks have to be sized for resistance.
* ``ldd_out`` fails the current-density check, so ``tats layout`` refuses it and ``make`` stops. The
  rppd heads of ``vbtop``, ``vbbottom`` and ``drvload`` are 0.96 um long and carry 3.58, 3.25 and
  2.34 mA (2.4 to 3.7 times Metal1's rating), and the 0.3 um Metal1 tap beside ``vbtop``'s lower head
  carries 3.58 mA (11.9 times). These resistors are 1 um wide, so the sizing has to widen them. The
  Metal1 frame of the substrate ring round the groups is 0.64 um wide and carries the caps' 1 mA design
  current from their ground stacks to the group ground line (1.56 times). ``vbbottom``'s upper tap
  and its Via1 are sized for 1 mA, the default current of the net VD, not for the 3.25 mA it carries.
* The ground return is solved at 27 °C with the kit's typical sheet resistances, the bond pad held at one
  potential, and the sheet resistance of the pads of each resistor's own connection left out.
* ngspice warns once per run that a resistor on the common-base bias (VCC to CB) passed the r3_cmc
  model's vmax, which is 9.9e9 V by default, so the warning comes from an iteration on the way to the
  operating point at ISET = 0, not from the solution. The VBIC model also reports a NaN in its
  temperature limiting function once per run.
* At ISET = 0 the loop that holds the reference is idle, and a step of ISET from 0 to 300 uA takes about
  12 ns to charge the ISET node before the tail current rises. ISET is a static setting, and the tail
  never switches, so no row depends on it.
