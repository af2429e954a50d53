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
sigma is 1.13 %, from the kit's 10 % IS sigma on every instance and a 1.5 % rppd sigma.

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
near 0.92 V at 3.3 V and move with about a third of VCC, as the pin levels do. The divider carries 2.5 mA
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
