Layout of the small cells
=========================

``swing_ref`` and ``cml_buf`` are drawn by ``tats.layout.cell`` from their subcircuit and a placement
plan. The plan, in ``tats.layout.plans``, lists the rows of the cell from the bottom up, each as a list of
instance names, and the groups of devices that must match. Every device, its nets and its sizes are read
from the subcircuit, so a new sizing is drawn again with the same plan, and a device that the plan leaves
out, names twice or does not find in the subcircuit stops the layout. The pre-driver and the selector
will be drawn the same way.

Rows and wiring
---------------

Each row is a ``tats.layout.blocks.Row`` on its own ptap1 tie row, the one that ``ldd_out`` uses for its
bias. Every terminal that is not on GND comes up on a Metal2 stub to one Metal3 track a net above the
row, and ground terminals of resistors drop to the row's Metal1 rail over the ties. The ties are under
every row, so each hv MOS has a substrate tie within the 20 um of LU.b.

The hv PMOS (PCell ``pmosHV``) is drawn as the hv NMOS, with its gate contacts below the device and its
drain and source strips combed to Metal2 bars above and below. It brings its own well tie: an ntap1
1 um wide (NBL.a) along its right side, as tall as its Activ and 0.3 um outside the ThickGateOx (TGO.b),
in one NWell drawn over the PCell's and the tie's with 0.24 um around the tie (NW.e). The tie's Metal1
is the device's B terminal, which rises to the bulk's track like any other terminal. Its source stub
rises beyond the tie, clear of the drain bar.

A cap_cmim in a row brings its Metal5 plate (MINUS) out on a tab to the left and its TopMetal1 plate
(PLUS) on a tab to the right, each down a via stack to Metal2 beside the cap, 0.6 um clear of the
Metal5 plate.

Nets that reach more than one row, and every port, run on Metal4 lanes to the right of the rows, one
lane a net. Each row carries its track on Metal3 to the lane, and its ground rail on Metal1 to the GND
lane, with a via stack sized for the current. Each port is labelled on Metal4 at the top end of its
lane, and the LEF takes that lane as the port's pin.

Wires, via arrays and strap widths come from the design current of each net, as in ``ldd_out``.
No branch of ``swing_ref`` carries more than a mirror line (one PTAT and one CTAT copy), so every net
but the supplies takes the largest line current over the passive and npn13G2 corners from −40 °C to
125 °C, and VCC and GND take every PMOS copy and the start-up resistor at 3.465 V. ``cml_buf`` takes
its tail, follower and line currents at their highest over the same corners, and the whole tail in
either load. Both add the sizing's 1.3 margin. Once the GDS and its current map are written,
``tats.layout.density`` holds every wire, via array and PCell terminal bar of the cell to its current.
A cell that fails leaves no GDS behind. The IR-drop part of the check is only for the tail mirror of
``ldd_out``. ``tats layout`` then holds the cell, with ``tats.layout.spacing``, to the space beside
wide lines (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck holds but does not report, and a cell that
breaks it leaves no GDS either (see the design note on the output stage, section Space beside wide
lines).

Common-centroid placement
-------------------------

A matched group is a set of devices in one row that must stand symmetric about one vertical axis. Its
centre devices stand in the middle, and every other device has a partner of the same model and sizes
at its mirror position. The two devices of a pair see the same linear gradient with opposite sign, so
the mean of each kind of device sits on the axis, which is the common centroid of the group.

A row places its devices left to right, and each kind of device needs its own room beside it for stubs,
gate pads and resistor heads. To keep the row symmetric wherever its plan is, every device is given a
slot with the same margin on both sides of its outline, the larger of the room that it takes before and
after itself when drawn alone. Both devices of a pair take the larger of their two margins. A plan that
is symmetric by size therefore gives a row whose outlines are symmetric, whatever wiring each device
carries. Each row is then moved so that the axis of its first matched group lies on the axis of the
cell, and the groups of all rows stand on one vertical line.

Two checks hold this. Before drawing, each group must lie in one row, its centre devices must be the
middle ones of the group in that row, and the devices at mirrored places must agree in model and sizes.
After drawing, each device's PCell centre must have a device of its size at the mirror position and at
the same height, within 5 nm. A plan that breaks either stops the layout.

In ``swing_ref`` Q1 stands between the two halves of Q2, and the PTAT cascodes ca and cb stand about
c3, with the CTAT loop's cap z at the end of their row. The PMOS copies of PG (pa, pb, the CTAT loop's
z and one a line) and of PC (pc and one a line) share one row. The loop's pair pa, pb stands in the middle, and the remaining copies of each gate go
out in pairs, a PC pair and a PG pair in turn, so that both groups share the axis between pa and pb.
Each gate must then have an even number of copies. With an odd number of lines (three at present) pc
pairs with a line's CTAT copy, and the start-up sense k stands at the end of the row, outside the
groups. With an even number pc stands between pa and pb, and k joins the PG copies. The start-up
pull-up, a long PMOS, has a row of its own. Q3, the CTAT loop's copy of Q1, stands beside Q2b and is not
interleaved with Q1.

In ``cml_buf`` the reference diode r stands between the tail devices, with the follower sources sp and
sn outside them, and their emitter resistors lie in the same order in the row below. The pair p, n
stands between its loads lp, ln, with the followers fp, fn outside.

The tables show the plans as ``tats placement`` printed them at commit 47e228a, the top row first. A
row is drawn centred on the cell's axis, so its first and last devices are further out than the table
suggests.

``swing_ref``:

+-----------+-----------+--------+-----------+--------+---------+-----------+--------+-----------+--------+--------+
| pu        |           |        |           |        |         |           |        |           |        |        |
| p 1/10    |           |        |           |        |         |           |        |           |        |        |
+-----------+-----------+--------+-----------+--------+---------+-----------+--------+-----------+--------+--------+
| isb_p     | isb_c     | z      | pc        | pa     | pb      | ipre_c    | ipre_p | isel_c    | isel_p | k      |
| p 10/2    | p 25.11/2 | p 10/2 | p 25.11/2 | p 10/2 | p 10/2  | p 25.11/2 | p 10/2 | p 25.11/2 | p 10/2 | p 10/2 |
+-----------+-----------+--------+-----------+--------+---------+-----------+--------+-----------+--------+--------+
| cc        | ca        | c3     | cb        | kill   | kd      | st        | z      |           |        |        |
| n 25.11/2 | n 10/2    | n 10/2 | n 10/2    | n 8/2  | n 2/2   | n 1/2     | 603 fF |           |        |        |
+-----------+-----------+--------+-----------+--------+---------+-----------+--------+-----------+--------+--------+
| r1        | q2a       | q1     | q2b       | q3     | r2      |           |        |           |        |        |
| 2.15 kΩ   | Nx=4      | Nx=1   | Nx=4      | Nx=1   | 11.8 kΩ |           |        |           |        |        |
+-----------+-----------+--------+-----------+--------+---------+-----------+--------+-----------+--------+--------+

``cml_buf``:

+---------+----------+---------+---------+----------+------+
| fp      | lp       | p       | n       | ln       | fn   |
| Nx=1    | 0.857 kΩ | Nx=1    | Nx=1    | 0.857 kΩ | Nx=1 |
+---------+----------+---------+---------+----------+------+
| sp      | t0       | r       | t1      | sn       |      |
| Nx=4    | Nx=2     | Nx=1    | Nx=2    | Nx=4     |      |
+---------+----------+---------+---------+----------+------+
| sp      | t0       | r       | t1      | sn       |      |
| 4.09 kΩ | 8.17 kΩ  | 16.3 kΩ | 8.17 kΩ | 4.09 kΩ  |      |
+---------+----------+---------+---------+----------+------+

Sign-off
--------

``make views`` and ``signoff run signoff/ldd.toml --only drc,lvs,pex,lef,rebuilt`` at commit 47e228a passed
both cells with the figures below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Wiring
     - drc, lvs, pex, lef
   * - ``swing_ref``
     - 205.3 x 97.4 um
     - 19,990 um²
     - 529 fF
     - pass
   * - ``cml_buf``
     - 235.5 x 57.1 um
     - 13,442 um²
     - 311 fF
     - pass

Weaknesses
----------

- The rows draw straight rppd only, and a subcircuit with bends is refused. The start-up pull-up was
  first a 200 kΩ rppd, 389 um long, which set the cell's width to 443 um, and is now a PMOS.
- Every shared net takes a lane of its own, about 3.3 um of width each, and ``cml_buf`` has fifteen.
  Nets between neighbouring rows, such as the emitters over their resistors, could be joined directly.
- The devices of a pair are translated copies, not mirror images, so their own wiring differs in
  direction. The check compares the PCell outlines only.
- A gate whose copies cannot be paired, such as an odd number of tail devices in ``cml_buf``, stops
  the plan; there are no dummy devices.
