Swing reference and CML gates
=============================

Every CML gate of the driver takes its tail current from a line of the swing reference ``swing_ref``, whose
current is Iref = VT·ln(n)/R1 + VBE/R2. A gate with load RL and tail k·Iref has the swing

   k·(RL/R1)·VT·ln(n) + k·(RL/R2)·VBE,

in which only the emitter ratio n, the mirror ratio k, rppd ratios and VBE remain. The sheet resistance of
rppd and its temperature coefficient cancel, which is what the diode-clamped loads of the reference paper
achieve with width ratios ("2.5 Gb/s Laser-Driver GaAs IC", Section II). The swing is 300 mV single-ended.
All sizes come from ``tats.sizing.swing_ref`` and ``tats.sizing.cml``.

Swing reference
---------------

The PTAT part comes from Q1 (Nx = 1) and Q2 (two devices of Nx = 4, so n = 8) with R1 in Q2's emitter, held
at equal currents by an hv PMOS mirror. A plain ΔVBE cell would put the collector of Q2 near VCC less one VGS,
about 2 V above its emitter, so both collectors are held one VBE above ground by a pair of hv NMOS whose gates
are joined at the drain of the one above Q1. No npn13G2 of the cell then sees more than a VBE across it.

The CTAT part is VBE/R2 with the VBE of Q3, a copy of Q1 that carries the PTAT current from a PMOS of the
same mirror. An hv NMOS follower drives R2 and Q3's base, its gate is Q3's collector node Z (held one VBE
above ground by a third NMOS on the joined gate line), and a diode-connected PMOS above the follower gives the
CTAT gate line. In design probes on the schematic (DC temperature sweeps at the typical corner, run by hand
and not kept as scripts) the loop held Q3's base at Q1's VBE to 0.1 mV from −40 °C to 125 °C. A first version that
copied Q1's VBE with an NMOS follower of the same gate line alone moved by 0.56 mV/K against Q1, because the
follower's VGS changes with a current that falls with temperature while the line's rises.

Each line is one PTAT and one CTAT PMOS copy, so every line carries Iref. The lines are IPRE (the
pre-driver's buffer), ISB (the buffer that drives the selector's SEL levels) and ISEL (the selector).

.. list-table:: Swing reference as sized (``tats.sizing.swing_ref.size``, printed by ``tats size`` at commit f8cc00d)
   :header-rows: 1

   * - Part
     - Value
   * - R1, for 25 µA of PTAT current
     - 2.15 kΩ (rppd 1 × 8.06 µm)
   * - R2, for zero temperature coefficient of the swing
     - 11.81 kΩ (rppd 1 × 45.4 µm), R2/R1 = 5.49
   * - dVBE/dT of Q1 at its PTAT current, from the kit's VBE table
     - −0.984 mV/K
   * - PTAT, CTAT and line current at 27 °C by the equations
     - 25.0, 62.8 and 87.8 µA
   * - PTAT and CTAT PMOS (hv, L = 2 µm)
     - W = 10 µm and 25.1 µm (3 fingers)
   * - CTAT loop compensation, Z to VCC
     - 603 fF (cap_cmim 20 × 20 µm)

R2/R1 comes from setting the derivative of the swing to zero at 27 °C,
R2/R1 = −(dVBE/dT) / ((k/q)·ln(n)), with dVBE/dT taken from the kit's VBE at −40, 27 and 125 °C and the
PTAT current's own VT/T. The equations then give −19 ppm/K for a swing whose load is rppd.

Start-up
~~~~~~~~

The loop also holds with no current, so an hv NMOS pulls the PMOS gate line down into Q1 while a long hv
PMOS (W/L = 1/10 µm, gate on GND, a few µA) holds its gate high. A PMOS copy of the PTAT current into an
NMOS diode drives the kill device that pulls that gate low once the loop runs. The kill senses the loop's
current on purpose. An earlier kill with its gate on the NMOS gate line was defeated at fast_cold: with the
loop off that line floated up to about 0.97 V, enough to turn the kill on, and a DC ramp of VCC ended in the
off state (a design probe on the schematic, run by hand and not kept as a script, like the other probe
figures of this section and the next). The pull-up was first a 200 kΩ rppd, 389 µm long, which set the width of the cell.

The ``startup`` bench ramps VCC from 0 to its value over 20 µs, holds it for 5 µs, and divides the line
current at the end by its level from a DC ramp of VCC in the same deck. Two things were needed before the
transient completed at every corner:

- The CTAT loop needs a cap from Z to VCC. Without it the transient stopped with "timestep too small"
  near VCC = 1.4 V at slow_hot (at 125 °C) and with the typical models at 27 °C, and a cap from Z to ground
  stopped in seven of nine cases of corner and temperature, because the PMOS drives Z from VCC. The first
  value, 152 fF, let the transient complete but left a phase margin of only 20° at fast_cold, so the cap is
  now 603 fF (see below).
- The bench integrates with gear and a 50 ns maximum step. With trapezoidal integration an earlier layout
  of the cell (commit cc174dc) stopped near 1.4 V at tt on the extracted netlist in ``signoff run``, in the Q2 halves, while a copy of the same
  deck with gear completed. Gear's damping cannot hide a failed start-up, since the figure is the level
  that the line settles to, and a run that stops gives no figure, which fails the row.

The ramp of ``ldd_out`` that stopped near VCC = 1.7 V in earlier probes was not repeated here: the
start-up bench holds the swing reference and three buffers only.

CTAT loop
~~~~~~~~~

The CTAT loop is a two-stage loop whose high-impedance node is Z. Its loop gain was measured with the loop
opened between Z and the follower's gate by 1 GH and driven there through 1 F, so that the operating point
stays closed (``PYTHONPATH=src python3 tests/cases/ctat_loop.py [fF]``, on the schematic, at commit 47e228a
with the cap as argument). The DC loop gain is about 75 dB.

.. list-table:: CTAT loop's crossover and phase margin
   :header-rows: 1

   * - Cap Z to VCC
     - tt
     - slow_hot
     - fast_cold
   * - 152 fF
     - 510 MHz, 29°
     - 405 MHz, 37°
     - 619 MHz, 20°
   * - 603 fF (as sized)
     - 165 MHz, 67°
     - 127 MHz, 71°
     - 208 MHz, 62°

``test_ctat_loop_keeps_45_degrees_of_phase_margin_at_every_corner`` holds the sized loop at 45° or more, and
the same measurement of the 152 fF loop falls under it.

Operating points
~~~~~~~~~~~~~~~~

A plain operating point of the reference with its loaded lines did not converge reliably: on the chain of
the reference and three buffers, ngspice's gmin and source stepping and its transient operating point each
failed at some of the twelve combinations of model corner, supply and temperature, and some runs settled in
a state with a third of the current. Every DC bench and the static check therefore reach their operating
points as the chip does, by a DC sweep of VCC from 0.3 V up to its value, and take the sweep's last point.
With a 1 GΩ shunt from every node to ground (``.options rshunt=1e9``, at most 3.5 nA on any node, under
0.02 % of the least branch current) the ramp converges at all twelve. The static check refuses a ramp that
ends anywhere but at the condition's VCC.

CML buffer
----------

The buffer ``cml_buf`` is an npn13G2 pair with rppd loads on VCC, a tail of two degenerated devices that
mirror the line through a diode-connected npn13G2 and its own rppd, and an emitter follower on each output.
Its ports are VCC, GND, IREF (the line), INP and INN, QP and QN (the loads) and OUTP and OUTN (the followers,
one VBE lower). INP high takes QP high.

The tail current comes from the load capacitance and the edge. A load RL with capacitance C moves 20 to 80 %
in ln(4)·RL·C, and RL = swing/Itail, so Itail ≥ ln(4)·swing·C/tedge. The load holds the pair's collector,
the follower's base and two gate inputs (fan-out 2), taken at 2.9 fF and 8.0 fF per emitter from an AC run of
the kit's npn13G2 at 1 mA, and 10 fF of wire. With tedge = 0.1 UI (40 ps) this gives 31.8 fF and 0.35 mA,
rounded up to 50 µA steps. The budget leaves out the layout's coupling capacitance. Each input and follower
output couples to the opposite collector, which acts as Miller capacitance at the next gate, so the extracted
buffer does not reach the 40 ps edge at fan-out 2. The 40 ps is a sizing target, not the edge of the laid-out
gate. The pair's Nx follows from 1 mA per emitter (Nx = 1).

RL is never an absolute value. The sizing sets RL/R1 = swing / (k·(VT·ln(n) + VBE·R1/R2)), with k the tail's
mirror ratio from the equations, and ``tats.sizing.cml.swing`` evaluates the swing from those ratios at any
corner and temperature (300.0 mV nominal, 298.4 mV at 80 °C, 298.8 and 302.1 mV at the wcs and bcs passives,
evaluated at commit 50b3a58 and unchanged since).

.. list-table:: CML buffer as sized (``tats.sizing.cml.size``, printed by ``tats size`` at commit f8cc00d)
   :header-rows: 1

   * - Part
     - Value
   * - Tail current, pair Nx
     - 0.35 mA, Nx = 1
   * - RL
     - 857 Ω (rppd 1 × 3.05 µm)
   * - Mirror: reference diode Nx = 1 over Rr, tail two Nx = 2 over Re each
     - Rr 16.3 kΩ, Re 8.17 kΩ, k = 3.99
   * - Degeneration across every tail and follower source
     - 1.43 V
   * - Followers: current, Nx, source Nx and Re
     - 0.35 mA, Nx = 1, source Nx = 4 over 4.09 kΩ

Levels and the three traps
~~~~~~~~~~~~~~~~~~~~~~~~~~

The levels decide the topology. A buffer's high level is VCC and its low level a swing lower, so a gate
driven from another gate has its pair's emitters one VBE below VCC, and the off transistor sees about one VBE.

- A follower's base sits at the VCC-side level, so its collector is on VCC. On VCCL, about 1 V lower, it would
  saturate. Its VCE is one VBE plus at most the swing.
- A pair driven from a follower with its loads on VCC would see two VBE across its off transistor (1.75 V at
  27 °C). The family therefore drives no such pair. The only gate input that takes follower levels is the lower
  pair of the series-gated selector, whose collectors are the upper pairs' emitters, one VBE below VCC.
- Every tail and follower source has its collector one VBE (the selector's lower tail two VBE) below VCC. Its
  degeneration is sized at 3.465 V and 125 °C, where VBE is smallest, for 0.1 V under BVCEO, and the sizing
  refuses it unless 0.1 V over the 0.3 V headroom floor remains at 3.135 V and −40 °C. The degeneration is
  k·Iref·Re, a ratio times the swing, so it stays constant over temperature and process. It is 1.43 V for the
  buffer and 0.70 V for the selector's lower tail.

The selector gate ``cml_sel`` (SP high passes D1) is sized from the same equations for the level table, and is
laid out with the selector later.

Level table
~~~~~~~~~~~

``tats netlist`` runs the static check on two chains of the family with the reference, at the four extremes
of supply and temperature under each of the three model sets, and writes ``netlists/cml_levels.csv``:

- ``gate_gate``: IPRE's buffer drives ISB's buffer, which drives ISEL's buffer (2 states);
- ``gate_follower_gate``: ISB's buffer drives the selector's lower pair through its followers, IPRE's
  buffer drives the upper pair D1, and D2 is held at a gate's levels (8 states). It also holds the lower
  level of the series-gated pair.

Every npn13G2 and hv MOS of the chains passes. The worst VCE is 1.297 V, a buffer's tail device at 3.465 V and
125 °C with wcs transistors, and the lowest VCE of a conducting npn13G2 is 0.4325 V, in the selector's upper
pair (``tats check`` at commit a3bc648). As a second calculation,
``test_level_table_tail_and_swing_by_the_equations`` holds the first buffer's tail node within 15 mV of VCC
less the pair's VBE from the kit's table, and its swing within 3 % of the sizing's equation, at all 24 points
of the gate-to-gate chain. The tail node agrees within 5 mV.

Benches and rows
----------------

The ``swing`` bench feeds three buffers in a chain from the reference's three lines, with a 0 V source in
the line of the first, and reaches each input state by a DC ramp of VCC. It prints the line current
``iref_ua`` and the first buffer's single-ended swing ``swing_mv``, the high level less the low level at its
loads from both input states. The ``startup`` bench is described above. The rows are the project's own,
with limits chosen for the gates' noise margin: the swing within 10 % of 300 mV, and the line current within
20 % of its 90 µA, which follows the rppd sheet resistance by design.

.. list-table:: Rows on the extracted cells (``signoff run signoff/ldd.toml`` in ``.ci/run`` at commits 047ca91 and 1cf142d, with equal figures)
   :header-rows: 1

   * - Row
     - Limits
     - tt
     - slow_hot
     - fast_cold
   * - ``swing_ref_current`` (µA)
     - 72 to 108
     - 90.05
     - 81.22
     - 100.13
   * - ``swing_ref_current_27_80`` (µA, 27 / 80 °C)
     - 72 to 108
     - 90.05 / 89.44
     - 82.29 / 81.81
     - 99.64 / 98.92
   * - ``swing_ref_startup``
     - 0.98 to 1.02
     - 1.00
     - 1.00
     - 1.00
   * - ``cml_swing`` (mV)
     - 270 to 330
     - 300.24
     - 288.56
     - 306.18
   * - ``cml_swing_27_80`` (mV, 27 / 80 °C)
     - 270 to 330
     - 300.24 / 297.76
     - 295.38 / 291.71
     - 304.35 / 302.62

Over 10 mismatch samples at tt the swing ran from 290.2 to 311.4 mV (σ 7.1 mV, 2.4 %) in ``.ci/run`` at commit
1cf142d, where the row ``cml_swing_mismatch`` was met. Before the CTAT loop's cap grew, ``signoff sim
signoff/ldd.toml swing --samples 10`` at commit a3bc648 gave 290.5 to 312.4 mV and a line current of 87.7 to
92.4 µA (σ 1.8 µA). The swing's own study against the paper's Table I, over process, the crossings of passives
against transistors, 27 to 80 °C and supply, is ``doc/swing_study.rst``.

Layout
------

Both cells are drawn from their Subcircuit and a placement plan through the kit's PCells, in rows on
ptap tie rows with one track a net (``tats.layout.cell``). The ΔVBE pair stands as Q2a, Q1, Q2b, so that
Q1 and Q2 share their centroid, and each buffer's mirror stands as sp, t0, r, t1, sn, with its emitter
resistors in the same order below. The PMOS of each mirror gate are placed in pairs about the loop's own
pair. ``doc/cells_layout.rst`` gives the plans, the two checks of their symmetry and the sign-off figures.

Weaknesses
----------

- The line current is about 2.5 % above the equation (90.0 against 87.8 µA at tt). The equation's VBE at
  25 µA is extrapolated from the kit's table at 75 µA and 1 mA (0.742 against 0.752 V simulated), and
  R1 carries 55.7 mV, not VT·ln(8) = 53.8 mV. The swing agrees within 0.2 %, partly because the mirror
  equation ignores the base currents that the tail and follower sources take from the line (about 1.6 %).
- Q3, whose VBE sets the CTAT part, stands beside Q2b and is not interleaved with Q1.
- The follower outputs are not compensated in temperature. Their levels move by −16 to −22 % of the swing
  from 27 to 80 °C with the followers' VBE, which the selector's lower pair sees as a shift of its
  common-mode input.
- The swing reference has no line for the output stage, whose tail is set by ISET from outside.
- The chains' states in the static check are known by their names only. A ramp's point carries no mark of
  its input state, so an alter of the wrong sense would go unseen by ``read_points``.
