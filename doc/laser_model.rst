Laser model
===========

The intrinsic laser of the reference load is Tucker's large-signal model in the circuit form of
"2.5 Gb/s Laser-Driver GaAs IC" (Section V, equations 8 and 9, Fig. 10), with the values that its
Table II gives for the Ortel SL-620. ``tats benches`` writes it from ``tats.laser`` as the subcircuit
``tucker_laser`` in ``benches/laser.inc``, with the ports ``anode`` and ``light``. The configuration's
``[spice] include`` brings it into every simulation, in signoff and in ``tats.sim.run`` alike, so that no
deck defines it.

Circuit form
------------

The rate equations, written for the spontaneous recombination current Isp = qvN/τn and the normalised
photon density S' = S/(Γ·Sn), become two node equations:

.. math::

   I_a = I_{sp} + \tau_n \frac{dI_{sp}}{dt} + G (I_{sp} - I_{om})(1 - \epsilon' S') S'

   C_{ph} \frac{dS'}{dt} + \frac{S'}{R_{ph}} = \beta I_{sp} + G (I_{sp} - I_{om})(1 - \epsilon' S') S'

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Element
     - Form
     - Role
   * - ``Djunction``
     - diode anode to ground, IS = 65.52 pA, N = 2, TT = τn, ``temp=27``
     - Isp + τn·dIsp/dt
   * - ``Bstim``
     - current anode to ground, G·(Isp − Iom)·(1 − ε'S')·S'
     - stimulated recombination
   * - ``Bphoton``
     - current into ``light``, β·Isp plus the stimulated term
     - photon generation
   * - ``Cph``, ``Rph``
     - ``light`` to ground
     - photon storage and loss

The voltage of ``light`` is S', so a bench prints the light as a node voltage. The B sources compute Isp
from the junction voltage, Is·(exp(V/2VT) − 1) with VT at 27 °C from ngspice's own constants. Sensing
the diode's current would add the τn·dIsp/dt term to Isp. The laser module is not on the die, so the
diode is held at 27 °C by its instance temperature and the B sources use no temperature, which leaves the
model the same at every corner.

Values
------

The circuit values follow from Table II with Sn = 10²⁰ m⁻³, as the paper chooses.

.. list-table::
   :header-rows: 1
   :widths: 14 30 22 18

   * - Value
     - Derivation
     - ``tats.laser.circuit``
     - Printed in the paper
   * - Cph
     - qv·Sn
     - 1.44 fF
     - 1.44 fF
   * - Rph
     - τp/(Sn·qv)
     - 1388.9 Ω
     - 1.39 kΩ
   * - G
     - Γ·g0·Sn·τn
     - 0.24031
     - 0.24
   * - Iom
     - qv·Nom/τn
     - 17.806 mA
     - 17.81 mA
   * - ε'
     - ε·Γ·Sn
     - 2.4548·10⁻³
     - 2.46·10⁻³
   * - Is
     - qv·4.55·10²⁴ A
     - 65.52 pA
     - 65.52 pA
   * - Ith
     - Iom + 1/(Rph·G), equation 11
     - 20.803 mA
     - 20.8 mA

Every value rounds to what the paper prints but ε', which rounds to 2.45·10⁻³. The test of this row
is a listed miss. The model uses the value computed from Table II.

Clamps
------

As written, the equations also hold a branch with a negative photon density. The design review (finding
14) saw the operating point settle there, at −0.021 at 26 mA, and a DC sweep downward from 50 mA stayed
on it. The model therefore takes S' into the stimulated term of both equations through a smooth clamp
at zero, S'c = (S' + √(S'² + d²))/2 with d = 10⁻⁶. The stimulated term then takes the sign of
Isp − Iom whatever S' is, so above transparency it can only add light and S' cannot settle below zero.
The price is a floor just below zero. At zero current the photon node settles where S'/Rph = −G·Iom·S'c, which gives
S' = −d·k/(2√(1 + k)) with k = Rph·G·Iom = 5.94, that is −1.13·10⁻⁶. Near threshold S' is 0.1 to 0.5,
five orders above d, so the clamp leaves the threshold and the small-signal response unchanged.

The compression factor 1 − ε'S' is clamped the same way, with a smoothing of 10⁻³. Past S' = 1/ε' = 407
it would turn absorption into gain, and the equations then hold a false solution with Isp = 0 and
ε'S' = 1 + 1/(Rph·G·Iom), that is S' = 476, which draws 0.34 A from the anode. A run of
``signoff sim signoff/ldd.toml laser`` on the working tree before commit 14f8ec3 settled there at
slow_hot on the upward sweep, with the anode at −3.4·10¹¹ V held by gmin. The highest S' of the
benches, 40 at 50 mA, leaves the factor at 0.90, where the clamp changes nothing.

The B sources take in only node voltages, each bounded far past any operating point. Isp runs on as a
straight line above 1.3 V of junction voltage (5.4 A), and S' is held within ±10⁴. Without these bounds,
Newton steps of the driver's gmin stepping overflowed the B sources, which voids the run.

Check
-----

The bench ``laser`` (``benches/laser.sp``, from ``tats.benches.laser_check``) sweeps the current of one
laser from 0 to 50 mA and back down in steps of 0.5 mA, the downward sweep starting from a fresh
operating point at 50 mA. Three more lasers are biased at 1.25, 1.75 and 2.25 times the equation 11
threshold and driven by AC currents, so that one operating point serves all three responses
S'(f)/Ia(f). The bench also holds ``ldd_out`` at ISET = ``iset_max`` with both outputs in the reference
load and ``tucker_laser`` as their lasers, with data high during the upward sweep and low during the
downward one. The sign-off tool judges only benches that hold a cell of the design, and this part puts
the model where the operating point went wrong in the review. ``python3 -m tats.laser check`` reads the files that
the deck writes and prints these figures:

``threshold_up_ma``, ``threshold_down_ma``
   The zero crossing of a least-squares straight line through S' against the current from 30 to 45 mA.
   The sweep is refused as never reaching threshold unless S' rises there, the line's rms residual is
   within 1 % of that rise, the crossing lies between the sweep's start and 30 mA, and S' rose from the
   start to the crossing at less than a tenth of the line's slope.

``light_min``
   The lowest S' of the swept laser and of both lasers in the reference load, over both sweeps.

``fn_125_ghz``, ``fn_175_ghz``, ``fn_225_ghz``
   The natural frequency of the two poles of the response, from a linear least-squares fit of
   H = K/(1 + a1·s + a2·s²) from 10 MHz to 20 GHz at 20 points a decade, as fn = 1/(2π·√a2). The
   response is refused as not second order if the fit is more than 1 % off anywhere in the band.

A missing, short or garbled file fails the check, and a refused figure is never printed. The paper
calls its Table II figures small-signal relaxation frequencies. The natural frequency is compared
because the peak of the response falls well below it where the damping is strong and vanishes at 2.25
times threshold (design review, finding 15).

The hand form of the natural frequency in ``tats.laser.natural_frequency`` linearises the two equations
about their static solution. With R = G·(Isp − Iom)·(1 − ε'S')·S', R_I = ∂R/∂Isp and R_S = ∂R/∂S',
the Jacobian of d(Isp, S')/dt has the determinant
det J = ((1 + R_I)/Rph − (1 − β)·R_S)/(τn·Cph), and fn = √(det J)/2π. Because a current source drives
the model, its response is exactly of second order, so the fit and the hand form agree closely.

Figures
-------

The check's figures come from ``signoff run signoff/ldd.toml`` at commit 8002af6, on the extracted
``ldd_out``. The three corners gave the same figures to the printed digits. The hand column holds
``tats.laser.threshold`` and ``tats.laser.natural_frequency`` at the same commit, and the clamp's floor
from the section Clamps.

.. list-table::
   :header-rows: 1
   :widths: 26 16 14 20 24

   * - Figure
     - Check
     - Hand form
     - Paper
     - Row limits
   * - Threshold, upward sweep
     - 20.763 mA
     - 20.803 mA (eq. 11)
     - 20.8 mA (eq. 11), 21 mA measured
     - 20.384 to 21.216 mA
   * - Threshold, downward sweep
     - 20.763 mA
     - 20.803 mA (eq. 11)
     - 20.8 mA (eq. 11), 21 mA measured
     - 20.384 to 21.216 mA
   * - Lowest S'
     - −1.127·10⁻⁶
     - −1.128·10⁻⁶
     - none given
     - at least −10⁻⁵
   * - fn at 1.25·Ith
     - 2.421 GHz
     - 2.421 GHz
     - 2.0 GHz
     - 1.5 to 2.5 GHz
   * - fn at 1.75·Ith
     - 4.104 GHz
     - 4.104 GHz
     - 4.0 GHz
     - 3.0 to 5.0 GHz
   * - fn at 2.25·Ith
     - 5.198 GHz
     - 5.198 GHz
     - 5.5 GHz
     - 4.125 to 6.875 GHz

The sweeps give a threshold 0.2 % below equation 11. The natural frequency at 1.25 times threshold is
21 % above Table II and the nearest to its limit.

In the same run the lasers of the reference load stayed on the physical branch at every corner. The lit
laser reached S' = 17.84 at tt, 15.50 at slow_hot and 20.16 at fast_cold, and the dark one, below
threshold, held 0.021, 0.013 and 0.043.
